# Review cases

This folder holds short probes of five cases that a reviewer raised after reading only the Katrim plan (architecture.md). Each probe is one small block at one corner on the kit's models, or a calculation in Python with numpy. None of them simulates the comparator as a whole, so the results say whether a case holds, not what the finished design will do.

## Running the probes

Every command runs from the top of the repository. The decks default to tt at 27 °C and 1.8 V, except `sr_latch_load.spice`, which is written for ss at -40 °C and 1.62 V. Each runs single-threaded, with no random sources.

The decks give the kit's library as `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. ngspice does not expand environment variables in a `.lib` line, so the decks are always run through `corners.py`, which puts in the folder named by PDK_ROOT, or /opt/pdk when PDK_ROOT is unset. If the library file is not there, the runner stops before starting ngspice and names the path it looked for.

`corners.py` runs a deck at a named corner. It writes a temporary copy with the kit path filled in and the `.lib` section, the `.temp` line and the `supply` parameter replaced, runs `ngspice -b` on it in a temporary folder and collects every `name = value` line the deck prints. It stops with ngspice's output when ngspice fails or when the deck prints no figures. Run on its own as `python3 studies/review_cases/corners.py DECK [CORNER]`, it prints the figures one per line. Without a corner it fills in only the kit path and runs the deck at the corner written in it.

The ss models warn of a negative Eta0, and ngspice writes those warnings to bsim4v5.out in its working directory. That is the runner's temporary folder, so the file is removed with it and never reaches the repository.

| corner | model section | temperature | supply |
|---|---|---|---|
| tt | tt | 27 °C | 1.8 V |
| ss_cold | ss | -40 °C | 1.62 V |
| ff_hot | ff | 125 °C | 1.98 V |
| ff_cold | ff | -40 °C | 1.98 V |

| case | files | command | run time | holds for the plan |
|---|---|---|---|---|
| 1 trim step over corners | trim_gm.spice, trim_gm.py | `python3 studies/review_cases/trim_gm.py` | 21 s | yes |
| 2 floating trim plates | floating_plate.spice, floating_plate.py | `python3 studies/review_cases/floating_plate.py` | 48 s | yes at ff_hot, no at tt |
| 3 dither amplitude | dither_amplitude.py | `python3 studies/review_cases/dither_amplitude.py` | under 1 s | yes |
| 4 calibration under noise | calibration_noise.py | `python3 studies/review_cases/calibration_noise.py` | under 1 s | yes |
| 5 SR latch output load | sr_latch_load.spice | `python3 studies/review_cases/corners.py studies/review_cases/sr_latch_load.spice` | 6 s | yes, and worse than estimated |

## 1 Trim step and range over corners

The input-referred shift from a capacitance difference dC on a preamp output is about (I/gm)·dC/C, where I and gm belong to one input device. If dC/C stays fixed, the trim step and range scale with I/gm.

The deck holds the 4/0.15 um nfet_01v8 pair with both gates at vdd/2 and both drains 0.3 V below the supply, roughly half way through integration. The tail is one nfet_01v8 of 0.76/0.15 um with its gate at the supply, as the buffered clock drives it during evaluation. That width gives about 100 uA at tt, and the same device is kept at every corner, so the tail current moves with the corner as it would in the block. A DC operating point gives Id and gm of one input device.

| corner | tail current (uA) | source node (mV) | Id/gm (mV) | gm/Id (1/V) | Id/gm against tt | step (mV) | range (mV) |
|---|---|---|---|---|---|---|---|
| tt | 101.5 | 128 | 72.4 | 13.81 | 1.000 | 0.600 | 37.8 |
| ss_cold | 32.6 | 40 | 49.8 | 20.07 | 0.688 | 0.413 | 26.0 |
| ff_hot | 179.3 | 247 | 97.6 | 10.25 | 1.347 | 0.808 | 50.9 |
| ff_cold | 227.4 | 192 | 70.8 | 14.12 | 0.978 | 0.587 | 37.0 |

The case holds. With a clocked tail, the trim step and range spread by about a factor of two between ss_cold and ff_hot. At ff_hot the step alone leaves less than 0.2 mV of the 1 mV residual budget for DNL. At ss_cold the range shrinks well below the 43.5 mV that five times the plan's 8.7 mV sigma for this pair asks for, a figure that the tt range already misses. The trim range and step targets therefore have to be set at the corners that bound them, ss_cold for range and ff_hot for step, not at tt.

The scaling assumes that dC/C does not change with corner. The real shift is set during a transient in which I and gm change as dp and dn fall, and C includes device capacitance that moves with the corner. Only the DC point was simulated.

## 2 Unselected trim plates

The deck drives dp with a plain pulse at 500 MHz. It sits at the supply for 1 ns, falls to 0.2 V in 200 ps, holds there until 1.95 ns and rises back in 50 ps. A 0.1 fF unit capacitor couples dp to a plate with 0.4 fF to ground. The plate's nfet_01v8 switch (0.42/0.15 um) has gate, source and body at 0 V, so it is off. The switch carries its drain diffusion (0.12 um² and 1.42 um of perimeter) so that its junction leakage is modelled. Its junction and overlap capacitance add to the ideal 0.4 fF, and the plate has about 0.8 fF to ground in all. The plate starts at 0 V from the operating point.

The charge that dp delivers to the unit during its fall follows from the plate's own swing, Cu·(ΔV_dp − ΔV_plate). The equivalent load is that charge divided by the dp swing, 1.6 V at tt and 1.78 V at ff_hot. The figures are taken over the 200 ps fall and over the whole evaluation up to 1.95 ns. Both corners ran 2000 cycles, which contain the 200 cycles the case asks for.

The plate is a floating node, and at ngspice's default tolerances the Newton residual moved its charge by about 0.7 mV per cycle at tt, more than the leakage does. The deck therefore runs with reltol 1e-6, abstol 1e-15 and chgtol 1e-20. A copy of the deck with reltol 1e-7 gave the same plate levels at ff_hot to within 0.01 mV over the first 50 cycles.

| cycle | tt plate at cycle start (mV) | tt charge in fall (aC) | tt load over evaluation (aF) | ff_hot plate at cycle start (mV) | ff_hot plate after fall (mV) | ff_hot charge in fall (aC) | ff_hot load over fall (aF) | ff_hot load over evaluation (aF) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.00 | 142.67 | 89.173 | 0.00 | -196.20 | 158.38 | 88.978 | 89.065 |
| 10 | 0.17 | 142.67 | 89.173 | 13.31 | -183.70 | 158.31 | 88.941 | 89.005 |
| 50 | 0.26 | 142.67 | 89.173 | 46.13 | -153.03 | 158.10 | 88.820 | 88.851 |
| 200 | 0.59 | 142.67 | 89.172 | 90.48 | -111.53 | 157.82 | 88.660 | 88.672 |
| 500 | 1.22 | 142.67 | 89.171 | 121.40 | -82.41 | 157.63 | 88.559 | 88.565 |
| 1000 | 2.26 | 142.66 | 89.168 | 142.06 | -62.88 | 157.52 | 88.496 | 88.500 |
| 2000 | 4.22 | 142.66 | 89.164 | 157.21 | -48.51 | 157.44 | 88.451 | 88.455 |

At tt the off-state load does not drift. Over 2000 cycles it moves by 0.01 aF per unit.

At ff_hot it does. Each time dp falls, the plate is pushed below ground, and the off switch then conducts in reverse and pulls it partly back. While dp is high the plate sits above ground, where the switch leaks far less. The plate therefore climbs from cycle to cycle, and as it climbs its junction capacitance falls and it recovers less during evaluation. Most of the change is in the capacitance, as the load over the fall alone shows. The plate had not settled after 2000 cycles (4 us).

| ff_hot drift from cycle 1 | per unit (aF) | over 63 units (aF) | at the plan's 0.05 fF per mV (mV) | share of the unit step |
|---|---|---|---|---|
| to cycle 200 | -0.393 | -24.8 | 0.50 | 3.6 % |
| to cycle 2000 | -0.610 | -38.4 | 0.77 | 5.6 % |

The unit step here is the full 100 aF of a selected unit less the 89.07 aF of an unselected one. At trim code k the two banks differ by k unselected units, so the drift between dp and dn grows with the code and is largest at full code. There it is of the order of one 0.6 mV step and half to three quarters of the 1 mV residual budget, taking the plan's statement that 0.05 fF of imbalance is about 1 mV. At ff_hot a trim code found from a fresh start can therefore differ by about one step, at full code, from the one the block needs once the plates have settled, which takes longer than the 2000 cycles simulated here. Giving the unselected plates a defined DC level would remove the drift, but that was not simulated.

## 3 Dither amplitude

A 2:1 dither-to-signal ratio at the plan's 200 mV full scale needs a dither amplitude of 400 mV, taking amplitude in the same measure as the 200 mV peak signal. With 63 codes per sign, that takes a step of 6.35 mV.

A trim code of +25 leaves room for a dither that is symmetric about it. If the adder can carry the code through zero into the other sign, 38 codes remain each way. If it works on the 6-bit magnitude alone, 25 codes remain each way.

| step (mV) | amplitude at code 0 (mV) | ratio to signal | left about +25, signed (mV) | ratio | left about +25, magnitude only (mV) | ratio |
|---|---|---|---|---|---|---|
| 0.6 | 37.8 | 0.189 | 22.8 | 0.114 | 15.0 | 0.075 |
| 1.0 | 63.0 | 0.315 | 38.0 | 0.190 | 25.0 | 0.125 |

The case holds. The planned bank gives less than a tenth of the 2:1 amplitude at a 0.6 mV step and under a third at a 1 mV step, and a trim code eats into that. A step large enough for 2:1 is more than six times the 1 mV residual budget, so one bank cannot serve as both the trim and a 2:1 dither.

The thesis "Millimeter-Wave Digital Beamforming using Low-Resolution ADCs" chose the 2:1 ratio in its behavioural model (chapter 2, section 2.1), where the dither amplitude was swept against the signal. Its silicon did not reach that ratio. Section 3.2.2 reports that the C-bank, which also injected the dither, spanned a "maximum and minimum offset tuning range of 14.6 mV and 0.65 mV" with 6 bits, and notes that more dither amplitude means more load on the pre-amplifier. Section 3.2.3 applies a 6-bit LFSR sequence to that C-bank through a 6-bit adder that also carries the static offset. Chapter 5 attributes harmonics that stayed above the noise floor to "the limited amplitude of the dithering sequence". The plan's next release can reproduce the thesis' 2:1 sweeps in a behavioural model, but not on this trim bank.

## 4 Calibration under noise

The script draws 10000 offsets uniform over ±30 mV with a fixed seed and runs the plan's search on each. The trim is ideal and linear with a 0.6 mV step. Each decision adds independent Gaussian input-referred noise, and a trial takes the majority of 1, 5, 9 or 15 decisions. The search decides the sign at code 0, then tries the magnitude bits from the MSB and keeps a bit when the decision does not flip. The result is the last code before the decision flips. The residual is the exact offset left at that code.

| noise (uV rms) | decisions per trial | fraction above 1 mV | chance that at least one of 40 samples is above 1 mV | 99th percentile (mV) | largest (mV) |
|---|---|---|---|---|---|
| 0 | 1, 5, 9, 15 | 0 | 0 | 0.594 | 0.600 |
| 350 | 1 | 0.0262 | 0.654 | 1.121 | 1.641 |
| 350 | 5 | 0.0015 | 0.058 | 0.875 | 1.190 |
| 350 | 9 | 0.0001 | 0.004 | 0.779 | 1.002 |
| 350 | 15 | 0 | 0 | 0.726 | 0.924 |
| 500 | 1 | 0.0712 | 0.948 | 1.433 | 2.312 |
| 500 | 5 | 0.0111 | 0.360 | 1.010 | 1.393 |
| 500 | 9 | 0.0024 | 0.092 | 0.905 | 1.178 |
| 500 | 15 | 0.0003 | 0.012 | 0.820 | 1.043 |

The case holds. With one decision per trial, the 40-sample signoff run is more likely than not to show a residual above 1 mV at the 350 uV noise target, and almost certain to at the 500 uV limit. A majority of 9 decisions brings that chance below 1 % at the noise target, and a majority of 15 brings it near 1 % at the limit. Each extra decision costs one clock cycle per trial.

## 5 SR latch output load

The deck builds the NAND SR latch from two-input NAND gates with two parallel 0.42/0.15 um pfet_01v8 and two stacked 0.42/0.15 um nfet_01v8. Ideal set and reset inputs with 50 ps edges first reset the latch and then set it. The deck measures the delay from the 50 % point of the falling set input to the 50 % point of outp rising and of outn falling. The load is the same on both outputs.

| load on each output (fF) | set to outp (ps) | added (ps) | set to outn (ps) | added (ps) |
|---|---|---|---|---|
| 0 | 65.9 | | 129.5 | |
| 10 | 298.4 | 232.5 | 630.8 | 501.3 |
| 25 | 641.5 | 575.6 | 1375.8 | 1246.3 |

The case holds, and the reviewer's 340 ps estimate for 25 fF is low. With minimum devices at ss_cold, the output that rises directly gains about 580 ps, and the complementary output, which waits for it through the other gate, gains more than twice that. Added to the core's decision time from the plan's probe decks, either output misses the 1000 ps decision limit at 25 fF. The SR latch needs buffers on its outputs, or larger devices, before any load of this size.

## What was not simulated

The comparator was not simulated in any of these cases. Case 1 is a DC point of the input pair and tail alone, and the trim transfer over the corners was not run. Case 2 covers one unit and its switch with an ideal dp pulse at tt and ff_hot only. It does not cover the ss corners, ff_cold, wider switches of the higher bits, a dp waveform from the real preamp, or the settled state at ff_hot. Its conversion to millivolts uses the plan's 0.05 fF per mV rather than a simulated sensitivity. Case 3 is arithmetic on the plan and the thesis. Case 4 uses an ideal, linear trim without DNL, and it takes the residual exactly instead of by the noisy bisection that the calib bench uses. Case 5 ran at ss_cold only, without wiring and without the inverters that drive the SR latch in the block.
