# Noise window

The noise bench's fit exceeds the prediction sqrt(S/(2 T_int)) at every corner, by 33 % at tt. This study asks where in the cycle the input noise acts, and which preamp devices make up the static density S. It reads the run folders that `make noise-figures` leaves in `build/noise/signoff/spec/noise/` and runs two kinds of deck made from each run's own `run.sp`.

## Running it

    make noise-figures JOBS=5
    python3 studies/noise_window/noise_window.py build/noise/signoff/spec/noise --jobs 6

The runs go to `build/studies/noise_window/`, one folder each, and each runs ngspice on one thread with the kit's binning mode set in its own `.spiceinit`.

## Device shares

The first deck holds the static preamp at the run's own mid-integration levels and runs a noise analysis over 0.2/T_int to 1/T_int, printing each device's input-referred noise integrated over that band. The table gives each stage's share of the squared total. The devices' shares add up to the total within 1 %, which the script checks.

| stage | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| input pair | 93.2 % | 91.9 % | 94.1 % | 90.5 % | 93.4 % |
| stacked pair | 6.8 % | 8.1 % | 5.7 % | 9.4 % | 6.6 % |
| tail | 0.0 % | 0.0 % | 0.2 % | 0.0 % | 0.0 % |

The resets and equalizers are off in the evaluation state and add nothing.

## Windows

The second deck is the bench at tt with each trnoise source switched into its input only inside one window of every 2 ns period, through a behavioural source that multiplies the noise by a pulse. The windows are taken from the run's own edges: the buffered clock's rising edge at half the supply and the leading latch output at a tenth of the supply. Each window runs 50 decisions at each of the bench's six levels, which are still spaced by the prediction for the whole noise.

| window, from the period's start (the clock rises at 1 ns) | start (ns) | width (ns) | noise (uV rms) |
|---|---|---|---|
| reset phase | 0.008 | 0.991 | under 30, no decision changed |
| clock edge to the buffered clock edge | 1.000 | 0.078 | 51 +- 7 |
| first half of T_int | 1.079 | 0.078 | 340 +- 38 |
| second half of T_int | 1.157 | 0.078 | under 30, no decision changed |
| latch trip to the falling edge | 1.236 | 0.771 | under 30, no decision changed |
| whole period, the bench's own run | | | 342 +- 21 |

A window that changed no decision leaves every level at plus or minus 77 uV deciding one way 50 times in 50, which puts its noise under about 30 uV. The input noise acts almost entirely in the first half of T_int, from the buffered clock edge to the moment the bench reads dp and dn. The decision is set by then, long before the leading latch output has risen by a tenth of the supply, which is where T_int ends. The sizing study's gain runs put the stacked pair's take-over at about the same time, 68.6 ps after the buffered edge at tt on its probe, against 79.7 ps for half of this T_int. Noise in that half alone gives the whole 342 uV. Over the first half the boxcar prediction is sqrt(S/T_int) = 364 uV, and the fit is 0.94 of it.

## Run time

The five noise analyses take about 40 s each. The five window runs took about 13 minutes each at tt, eight runs at a time on an 8-core machine.
