Benches
=======

The comparator's benches are xschem testbenches in ``xschem/benches/``.
``make benches`` netlists each to a deck in ``benches/``, which is
committed, and signoff runs the committed deck at every locked corner with
the comparator's netlist in place of the symbol. The decision and power
benches are described with the schematic in ``doc/comparator.rst``. This
manual covers the noise bench.

Noise bench
-----------

The noise bench measures the comparator's input-referred noise from the
probability that it decides high near its trip point, as the plan's noise
method sets out. One ngspice run at each corner finds the trip point, the
preamp's integration time and its input-referred noise density, sizes two
trnoise sources from that density and counts decisions at six input
levels. ``katrim.noise`` then fits a normal distribution to the counts as
signoff's post step. The fitted sigma is ``noise.vn_uv`` (row noise), and
its ratio to the noise that the density predicts is ``noise.fit_ratio``
(row proof_noise, judged at tt).

Deck
~~~~

The testbench holds two circuits. The comparator under test, ``xdut``,
sits at trim code zero with 25 fF on each output. Its inputs are the
common mode ``vdd/2`` plus and minus half of ``difference``, each through
its own trnoise source, which stays silent until the sizing step. Its
clock comes through a behavioural source that selects either the
decision bench's two-cycle trial clock or a 500 MHz pulse. The second circuit,
``xstatic``, is a copy of the preamp alone with its clock held high. Its
inputs are driven differentially from ``vstatic``, and dp and dn are fed
from voltage sources through inductors.

The control block runs these steps.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - step
     - what it does
   * - trip point
     - Bisects the trip point with the noise off, as the decision bench
       does at code zero: two cycles a trial, twelve steps from -72 to
       +80 mV, which leaves 37 uV, and a check a millivolt either side.
   * - integration time
     - Runs one trial 1 mV above the trip point. T_int runs from the
       buffered clock's second rising edge at half the supply to the
       moment the leading latch output has risen by a tenth of the
       supply, the sizing study's definition. dp and dn are read halfway
       between the two.
   * - density
     - Holds ``xstatic``'s dp and dn at those two levels through 1e9 H
       and runs ``noise`` from ``vstatic`` to v(dp, dn) at 20 points a
       decade from 1 kHz to 1/T_int. The flat density S is the least
       input-referred density in that band, and the spectrum is written to
       ``noise_spectrum.txt``.
   * - sizing
     - Sets the trnoise step NT to the clock period divided by the least
       odd count that keeps it within T_int/10, and each source's
       amplitude to sqrt(S/2/(2 NT)), since each source carries half of
       the differential density.
   * - decisions
     - Switches to the 500 MHz clock and runs one transient at each of
       six levels, the trip point plus -1.5, -0.9, -0.3, 0.3, 0.9 and
       1.5 times the predicted sigma sqrt(S/(2 T_int)). Each decision is
       read from outp and outn 1.95 ns after its rising edge, where the
       output stage holds it, and the first decision after the clock
       starts is left out. A decision whose outputs are less than half the
       supply apart counts as unresolved.
   * - fit
     - ``python3 -m katrim.noise`` reads the run's log and spectrum, fits
       P(high) = Phi((level - offset)/sigma) by maximum likelihood to the
       resolved decisions, and prints the figures below.

The inductors are 1 uH in the transients and 1e9 H only for the noise
analysis, because the large value stops ngspice at the first time step.
No multiple of the noise step falls on a clock breakpoint, since a trnoise
breakpoint that meets a clock breakpoint stops the transient with a time
step too small.

Counts
~~~~~~

At tt, where proof_noise is judged, each level takes 167 decisions, 1002
in all. The other corners take 40 a level, 240 in all, which is enough to
tell the noise row from its 500 uV limit where the noise is well below
it. With levels at plus and minus 0.3, 0.9 and 1.5 sigma, the expected
Fisher information leaves a relative error of about 1.70/sqrt(N) on
sigma, 5.4 % at tt and 11 % at the other corners, and ``katrim.noise``
prints the error of each fit as ``noise.vn_error_uv``.

trnoise draws a new sequence in every run whatever the seed. Two runs of a
lone trnoise source of 1 mV with ``setseed 5`` gave rms values of 0.851
and 0.841 mV, and ``set rndseed`` made no difference either. Each run of the
bench is therefore a fresh draw, and its figures scatter by the error
above. Two signoff runs of the bench at ss_cold gave 191.9 uV and
232.4 uV, for example, against errors of 21 and 29 uV. The ``.ci/run`` on
commit c48e730 drew 307.9 uV at tt with a ratio of 1.20, 402.3 uV at
ss_hot, 155.5 uV at ss_cold, 486.7 uV at ff_hot and 377.6 uV at ff_cold,
against the figures in the results below.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - figure
     - unit
     - meaning
   * - vn_uv
     - uV rms
     - sigma of the probit fit (row noise)
   * - vn_error_uv
     - uV rms
     - its standard error from the expected Fisher information
   * - fit_ratio
     - ratio
     - vn_uv over sqrt(S/(2 T_int)) (row proof_noise)
   * - offset_uv
     - uV
     - fitted trip point less the bisected one
   * - corner_mhz
     - MHz
     - where the density squared falls through twice S
   * - decisions
     - count
     - resolved decisions in the fit
   * - density_nv
     - nV/sqrt(Hz)
     - the flat input-referred density S
   * - integration_ps
     - ps
     - T_int
   * - prediction_uv
     - uV rms
     - sqrt(S/(2 T_int))
   * - noise_step_ps, amplitude_uv
     - ps, uV
     - NT and each source's rms amplitude
   * - dp_middle_mv, dn_middle_mv
     - mV
     - the levels that hold the static preamp
   * - level_uv_K, high_K, low_K
     - uV, count
     - each level about the trip point and its decisions
   * - unresolved
     - count
     - decisions left out of the fit

The post step fails, and the run gives no figure, when a figure is
missing or not a number, when the levels' counts do not add up, when more
than 5 % of the decisions are unresolved, when the deck's prediction and
the one computed from S and T_int differ, when every decision went one
way, when no level decided both ways, or when a lower level decides high
more often than a higher one by more than three standard errors.

Results
~~~~~~~

The figures below come from ``make noise-figures`` on the schematic, which
runs the bench at the five corners with ``signoff sim`` and writes them to
``doc/noise_runs.json`` with ``python3 -m katrim.noise --collect``. The
runs had a core each of an 8-core machine, five at a time, and the time
is from the run's deck to the end of its log.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 10 12 16 10 10 10

   * - corner
     - S (nV/sqrt(Hz))
     - flicker corner (MHz)
     - T_int (ps)
     - NT (ps)
     - predicted (uV)
     - fitted (uV)
     - ratio
     - decisions
     - time (min)
   * - tt
     - 4.60
     - 33.6
     - 159.4
     - 15.7
     - 257.4
     - 341.9 +- 21.2
     - 1.33
     - 1002
     - 32.6
   * - ss_hot
     - 7.21
     - 11.6
     - 256.1
     - 25.3
     - 318.6
     - 341.1 +- 38.4
     - 1.07
     - 240
     - 7.7
   * - ss_cold
     - 5.26
     - 23.6
     - 419.7
     - 40.8
     - 181.5
     - 232.4 +- 29.0
     - 1.28
     - 235
     - 6.6
   * - ff_hot
     - 5.01
     - 35.2
     - 95.5
     - 9.5
     - 362.3
     - 503.4 +- 65.6
     - 1.39
     - 240
     - 12.6
   * - ff_cold
     - 3.08
     - 76.0
     - 95.2
     - 9.5
     - 223.2
     - 259.6 +- 30.4
     - 1.16
     - 240
     - 13.6

At ss_cold 5 of the 240 decisions had not resolved when they were read,
1.95 ns after their clock edge. A decision stays unresolved when its
input, noise included, lies so close to the trip point that the latch
has not decided by the clock's falling edge. Such inputs fall on both
sides of the trip point alike, so leaving them out moves the fit little
against its error.

The noise row is at its limit at ff_hot, 503 +- 66 uV against 500 uV,
and met with margin at the other corners. The prediction from the density
is already 362 uV there, above the 350 uV design target, because T_int at
ff_hot is 95 ps on the schematic against 130 ps in the sizing study's
probe. No count that the time budget allows can settle a corner whose
noise lies this close to the limit, so the row stays on the pending list
with this figure.

proof_noise is 1.33 +- 0.08 at tt, at its upper bound. The fit exceeds
the prediction at every corner, by 7 to 39 %. The window study below
shows why: the comparator does not weight the input evenly over T_int.

Energy and noise
~~~~~~~~~~~~~~~~

At tt the power bench gives 421.2 uW at 500 MHz on the schematic, in the
run that ``make noise-figures`` makes with ``signoff sim``, or 842 fJ a
decision. With 341.9 uV of noise the energy per decision times the noise
variance is 98.5 fJ mV^2.

Checks of the method
~~~~~~~~~~~~~~~~~~~~

``tests/test_noise.py`` holds the method to these checks.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - check
     - result
   * - a lone trnoise source sized by the bench's own two lines for
       4.6 nV/sqrt(Hz), 159 ps and a 2 ns period
     - NT divides the period an odd number of times and is within T_int/10,
       and the samples' variance and their density below 1/(2 NT) agree
       with S/(4 NT) and S/2 within 10 %
   * - prediction at one point
     - sqrt((4.6 nV)^2/(2 x 159 ps)) = 258.0 uV
   * - density at tt against the input pair's thermal noise
     - S is 1.0 to 1.6 times 8 kT gamma/gm, with gm and gamma from the
       sizing study's bias run at tt, and the prediction equals
       4kT gamma/(A C) with A C = gm T_int
   * - probit fit on synthetic decisions, offsets of both signs
     - sigma within three of its errors, and the scatter over 40 seeds
       matches the error
   * - one-sided data, a single level, a falling or turning curve, a
       level without decisions, missing or garbled figures, too many
       unresolved decisions
     - each fails and gives no figure

At tt the density is 1.40 times the input pair's own thermal noise,
(4.60 nV)^2 against 8 kT gamma/gm = (3.88 nV)^2 with the sizing study's
gm of 3.31 mS and gamma of 1.51. That bias run holds dp 0.3 V below the
supply, where the bench holds it at 1.33 V, so the two points differ a
little.

Where the noise acts
~~~~~~~~~~~~~~~~~~~~

``studies/noise_window/noise_window.py`` takes the run folders of ``make
noise-figures`` and asks two questions of them. It breaks the static
density into the preamp's devices with a noise analysis over 0.2/T_int to
1/T_int, and it reruns the bench at tt with the noise switched into the
inputs only inside one window of every period, 50 decisions a level.

.. list-table:: Share of the static density by device
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - device
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - input pair
     - 93.2 %
     - 91.9 %
     - 94.1 %
     - 90.5 %
     - 93.4 %
   * - stacked pair
     - 6.8 %
     - 8.1 %
     - 5.7 %
     - 9.4 %
     - 6.6 %

.. list-table:: Noise switched in over one window of each period at tt
   :header-rows: 1
   :widths: 46 18 36

   * - window
     - width (ns)
     - noise (uV rms)
   * - reset phase
     - 0.991
     - under 30, no decision changed
   * - clock edge to the buffered clock edge
     - 0.078
     - 51 +- 7
   * - first half of T_int
     - 0.078
     - 340 +- 38
   * - second half of T_int
     - 0.078
     - under 30, no decision changed
   * - latch trip to the falling edge
     - 0.771
     - under 30, no decision changed

The noise acts almost entirely in the first half of T_int. The decision
is set by the time the bench reads dp and dn, well before the leading
latch output has risen by a tenth of the supply, which is where T_int
ends. The sizing study's gain runs put the stacked pair's take-over at
about that time, 68.6 ps after the buffered edge at tt on its probe,
against 79.7 ps for half of this T_int. Noise in the first half
alone gives the whole 342 uV, against 364 uV for sqrt(S/T_int), the
prediction over that half. The bench keeps the sizing study's T_int, so
proof_noise stays at its bound, and an integration time that ends where
the stacked pair takes over is the likely fix to the method.

Departures and limits
~~~~~~~~~~~~~~~~~~~~~

The trnoise sources sit at the comparator's inputs only. The stacked
pair's own noise reaches them through the static density, which holds
every preamp device's noise referred to the input at mid-integration,
and makes up 6 to 9 % of it. Sources on the stacked pair itself would be
ideal elements inside the block. The latch's noise is not in the
density, and the trnoise sources are white, so flicker noise below the
corners above is not in the transients.

The static circuit is the schematic's ``preamp`` subcircuit. The
extracted comparator will need that cell kept in its netlist, or another
way to hold dp and dn, before the bench can run on it.

Consecutive decisions at one level follow each other without a pause, so
each carries the memory of the one before. The sizing study's memory runs
put it at 0.02 mV or less at code zero, small against the noise.

Bench time
~~~~~~~~~~

The five corners take 73 CPU minutes, of which tt takes 33. The plan's
time budget gives the noise bench 20 CPU minutes. Each run spends about
half a minute on the bisection, the integration trial and the noise
analysis, and then 1.5 to 3.2 s a noisy cycle, the most at the fast
corners, where T_int/10 sets a noise step of 9.5 ps. In ``signoff run`` the bench at tt is the longest run,
and it sets the time of the specification check.
