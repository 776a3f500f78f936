Benches
=======

The comparator's benches are xschem testbenches in ``xschem/benches/``.
``make benches`` netlists each to a deck in ``benches/``, which is
committed, and signoff runs the committed deck at every locked corner with
the comparator's netlist in place of the symbol. That netlist is the
pre-layout netlist, which carries the extracted capacitor array in each
trim bank (``doc/comparator.rst``). The noise, tau, recovery and kickback
results below were taken on the schematic before the benches moved to it,
and each names its run. The decision and power benches are described with
the schematic in ``doc/comparator.rst``. This manual covers the noise,
tau, overdrive recovery and kickback benches, and the offset, trim and
calib benches with the trial harness that they share.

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

The trnoise sources sit at the comparator's inputs only. The static
density holds each preamp device's noise at the mid-integration bias
only, where the stacked pair makes up 6 to 9 % of it. The noise that the
resets and equalizers leave on the input drains and on dp and dn as they
open, and the stacked pair's and the latch's noise while they
regenerate, are not in it, so vn_uv is a lower bound on the comparator's
input-referred noise. Sources on the stacked pair itself would be ideal
elements inside the block. The trnoise sources are white, so flicker
noise below the corners above is not in the transients.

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

Tau bench
---------

The tau bench measures the comparator's regeneration time constant in two
ways and the probability of a metastable decision, as the plan's tau
bench and design review DR10 and DR11 set out. One ngspice run at each
corner holds the latch and the stacked pair at their metastable points
for C/gm, bisects the trip point after a full-scale cycle of each sign,
and times the decision at twelve overdrives beyond it. ``katrim.tau``
then fits the decision time against ln(overdrive) as signoff's post step.
The fit's ratio to the latch's C/gm is ``tau.ratio`` (row proof_tau, at
tt), and the error probability is ``tau.p_err`` (stretch row
metastability, at every corner).

Deck
~~~~

The comparator ``xdut`` sits at trim code zero with 25 fF on each output,
driven by the decision bench's sources and two-cycle clock, whose second
rising edge comes at 3 ns and which stays high after it. The clock passes
through ``vlift``, a source in series that is 0 V in the transients and
raises the clock to the supply for the small-signal runs. The hold
network joins the comparator's inner nets through resistors of 1 TOhm,
which the small-signal runs alter to 1 mOhm.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - element
     - nets
     - use
   * - ``rhold_p``, ``rhold_n``, ``vhold``
     - dp, dn to 0 V
     - hold both latch tails fully on for the latch run
   * - ``rfeed_p``, ``rfeed_n``, ``lfeed_p``, ``lfeed_n``, ``vfeed``
     - dp, dn to vdd - 0.3 V
     - set dp and dn for the stacked pair's run through inductors of
       1e6 H, which are open at the test frequency
   * - ``rground_p``, ``rground_n``, ``cground_p``, ``cground_n``
     - drain_p, drain_n to ground
     - ground the input drains at the test frequency through 1 uF
   * - ``iinject_p``, ``iinject_n``
     - xp, xn
     - 1 A at 100 MHz into xp and out of xn in the latch run
   * - ``iinject_dp``, ``iinject_dn``
     - dp, dn
     - the same into dp and out of dn in the stacked pair's run

In each small-signal run half the differential admittance at the driven
pair of nets is -gm + jwC, so gm, C and C/gm come from node voltages
alone, and the deck works on an extracted netlist whose devices are
renumbered, as long as the six nets keep their names. A ``.nodeset`` at
half the supply on xp and xn starts the latch run at its metastable
point, and ``katrim.tau`` fails the run when the held latch settles more
than 50 mV apart.

The inductors are 1 uH outside the stacked pair's run, each in series
with its 1 TOhm resistor, because a large inductor in a transient stops
ngspice at its first time step. The 1 uF capacitors sit beyond their
resistors from the drains for the same reason, so that no large
capacitance joins a node of the comparator in the transients.

Each sense of overdrive has its own trip point. The bisection runs 20
steps between -72 and 80 mV with two cycles a trial, the first at full
scale of the other sign, which is the cycle that comes before that
sense's sweep. The memory of the full-scale cycle is then part of the
trip point and not of the overdrive. The two trip points lie 1.2 uV
apart at ff_hot and within 0.3 uV of each other elsewhere, against a
smallest overdrive of 10 uV.
A trial is read from the latch outputs at 3 ns after the edge, or at 6 ns
when they have not parted by then, and the decision bench's nudge and
error exits follow. Trials take time steps of up to 20 ps and the sweep
10 ps, which halves the bench's time against steps of 10 and 5 ps. That
first form of the bench (commit 35d7369, whose ``doc/tau_runs.json``
holds its figures) gave a tau 0.4 % higher at tt and 4 % higher at
ff_hot, the same p_err at ss_cold and ss_hot, and trip points 2.5 uV
either side of zero at ff_hot, so a trip point or memory below a few
microvolts depends on the time step.

The sweep takes 12 overdrives from 10 uV to 10 mV, spaced evenly on a
log scale. Each point is a full-scale cycle of the other sign and then
the overdrive beyond its sense's trip point, so that both outputs change.
The deck prints the second rising clock edge and the last crossing of
half the supply by each output. A point whose outputs have not parted
with its sense 3 ns after the edge runs again to 8 ns, and one that has
not parted then stops the run.

Fit
~~~

``katrim.tau`` takes each point's decision time from the clock edge to
the later of the two crossings (DR13). It fits a straight line of
decision time against ln(overdrive) on the three smallest overdrives and
takes in the next point while the slope to it stays within 15 % of the
fitted tau, so the curved part at large overdrive, where the preamp's own
delay sets the time, is left out. This fixes the fit's range before
proof_tau is judged (CR7), and the fit always starts at the smallest
overdrives, where the latch governs if it governs anywhere (DR27).

Each segment of the sweep is also set against the two C/gm values on a
log scale. The handover is the first segment whose slope lies nearer the
stacked pair's C/gm than the latch's, and it is the sweep's largest
overdrive when the latch's is nearer all through.

The metastable overdrive V_m is where the decision time reaches half a
period, 1 ns. Where the sweep reaches 1 ns it is interpolated in
ln(overdrive) between the two points about it, and below the sweep it
comes from the fitted line. An input uniform over plus and minus 200 mV
falls between the two senses' V_m with the probability
p_err = (V_m+ + V_m-) / 400 mV.

The ratio is the fitted tau over the latch's C/gm, taken for the sense
whose ratio lies farther from 1 on a log scale. The post step fails, and
the run gives no figure, when a figure is missing or not a number, when
ngspice reported an error, when an output's last crossing is not after
the clock edge, when fewer than three points are left, when the decision
time does not fall with overdrive at the smallest overdrives, when the
decision time at 10 mV is above half a period, or when a held pair shows
no negative conductance.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - figure
     - unit
     - meaning
   * - ratio
     - ratio
     - fitted tau over the latch's C/gm (row proof_tau)
   * - p_err
     - probability
     - (V_m+ + V_m-) / 400 mV (stretch row metastability)
   * - tau_ps, fit_low_uv, fit_high_uv
     - ps, uV
     - the fit of the sense behind the ratio and its range
   * - tau_positive_ps, tau_negative_ps
     - ps
     - each sense's fitted tau, with its intercept at 1 uV, range and
       number of points
   * - metastable_positive_uv, metastable_negative_uv
     - uV
     - each sense's V_m
   * - handover_positive_uv, handover_negative_uv
     - uV
     - where the slope comes nearer the stacked pair's C/gm
   * - latch_cg_ps, stacked_cg_ps
     - ps
     - C/gm of the held latch and the held stacked pair, with their gm,
       C and held levels printed by the deck
   * - trip_positive_uv, trip_negative_uv
     - uV
     - trip point after full scale of the other sign, for each sense

Results
~~~~~~~

The figures below come from ``make tau-figures JOBS=3`` on the
schematic, which runs the bench at the five corners with ``signoff sim``,
writes them to ``doc/tau_runs.json`` with ``python3 -m katrim.tau
--collect`` and draws the sweeps with ``--plot``. The runs had a core
each of an 8-core machine that other runs shared, and the time is from
the run's deck to the end of its log. The table gives the positive
sense. The two senses agree within 0.2 % in tau at every corner but
ss_cold, where they differ by 4 %.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 9 14 8 10 10 10 9

   * - corner
     - latch C/gm (ps)
     - stacked C/gm (ps)
     - tau (ps)
     - fit range (uV)
     - ratio
     - handover (uV)
     - V_m (uV)
     - p_err
     - time (s)
   * - tt
     - 49.4
     - 10.5
     - 38.2
     - 10 to 2848
     - 0.774
     - 10000
     - 0.00097
     - 4.87e-09
     - 69
   * - ss_hot
     - 82.2
     - 16.0
     - 52.6
     - 10 to 5337
     - 0.640
     - 10000
     - 4.1
     - 2.05e-05
     - 65
   * - ss_cold
     - 539.2
     - 15.3
     - 375.6
     - 10 to 231
     - 0.697
     - 3899
     - 494
     - 2.47e-03
     - 81
   * - ff_hot
     - 35.4
     - 10.6
     - 17.5
     - 10 to 1520
     - 0.493
     - 14
     - 5.23e-14
     - 2.54e-19
     - 64
   * - ff_cold
     - 29.0
     - 8.0
     - 22.3
     - 10 to 2848
     - 0.769
     - 7305
     - 5.42e-11
     - 2.75e-16
     - 84

.. figure:: tau_curves.svg

   Decision time against overdrive on the schematic, positive sense, one
   curve a corner, with each fit dashed over its range
   (``doc/tau_runs.json``).

At tt the fit runs from 10 uV to 2.85 mV, and its slope of 38.2 ps is
0.77 of the latch's C/gm, within the 0.7 to 1.43 of proof_tau. The slope
lies below the latch's C/gm at every corner, by 23 to 51 %. The held
latch has both tails fully on, while in a decision the latch takes over
as dp and dn fall, and the stacked pair keeps amplifying through the
tails. At ff_hot the slope of 17.5 ps lies nearer the stacked pair's
10.6 ps than the latch's 35.4 ps on a log scale from the smallest
overdrive on, so there the stacked pair sets the regeneration over the
whole sweep. At ss_cold the slope still steepens towards the smallest
overdrives, and 376 ps over 10 to 231 uV is 0.70 of the latch's 539 ps.

The hold network stays in the transients at 1 TOhm. At 1 mV the sweep,
interpolated in ln(overdrive), gives 470.7 ps at tt against 471.9 ps for
the overdrive recovery bench's 1 mV decision after full scale, which has
no hold network, and the two agree within 1.1 ps at every corner but
ss_cold, where the curve is steepest and they differ by 5.1 ps.

The metastability row is met at the fast corners and missed at tt,
ss_hot and ss_cold, as DR11, CR6 and CR29 expected. At ss_cold the
decision time passes 1 ns at 494 uV, inside the sweep, so p_err there is
measured and not extrapolated.

Checks of the method
~~~~~~~~~~~~~~~~~~~~

``tests/test_tau.py`` holds the method to these checks.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - check
     - result
   * - synthetic decision times t = t0 - tau ln(V), the later output
       rising or falling, both senses
     - tau recovered to 1e-9, and all 12 points in the fit
   * - the same with the slope halved beyond 500 uV
     - the fit stops below 500 uV with tau unchanged
   * - a next slope 14 % and 16 % off the fitted tau
     - taken in and left out
   * - p_err at one point below the sweep, by hand
     - 650 ps at 10 uV and 40 ps reach 1 ns at 1.5846e-3 uV, and
       p_err = 7.923e-9
   * - p_err at one point inside the sweep, by hand
     - 1100 ps at 10 uV and 60 ps cross 1 ns at 52.94 uV, and
       p_err = 2.647e-4
   * - the bench's own small-signal lines on two cross-coupled
       transconductances of 100 uS with 10 fF and 1 GOhm each
     - gm 99.999 uS, C 10 fF and C/gm 100.001 ps, as by hand
   * - the worse ratio of the two senses, both orders
     - the sense farther from 1 on a log scale
   * - fewer than three points, a rising slope, a missing or garbled
       figure, an ngspice error, an output that does not cross after the
       edge, a resolved latch or a pair without negative conductance, no
       point within half a period
     - each fails and gives no figure

Bench time
~~~~~~~~~~

The five corners take 6.1 CPU minutes, from 64 s at ff_hot to
84 s at ff_cold. The small-signal runs take a few seconds. The two
bisections take 48 trials, the most of the time, and the sweep 24 points.

Overdrive recovery bench
------------------------

The overdrive recovery bench measures how far a full-scale decision of
one sign holds back the next decision of the other sign, at trim code
zero. One ngspice run at each corner bisects the trip point and then, in
each order, searches the smallest overdrive of the other sign that is
decided correctly within half a period of the full-scale cycle before it.
``katrim.recovery`` judges every trial again from what the deck printed
and gives ``recovery.vod_uv``, the worse of the two orders. A second
search without the half-period limit gives ``recovery.memory_uv``, which
the project's goal holds at the sizing report's memory target of 0.1 mV.

Deck
~~~~

The circuit is the decision bench's. The comparator ``xdut`` sits at trim
code zero with 25 fF on each output, its inputs come from ``binp`` and
``binn`` with the full-scale cycle in ``vbefore`` and the trial in
``vafter``, and the two-cycle clock has its second rising edge at 3 ns and
stays high after it.

The trip point is bisected in 20 steps with two cycles a trial, the first
at the trial's own input, to about 0.15 uV. The nudge of an unresolved
trial is 0.1 uV, within that resolution. Every transient of the run takes
the same largest step of 20 ps, because at ff_hot the trip point moved by
0.6 uV between steps of 10 and 20 ps, more than the searches resolve.

Each order is a full-scale cycle of 200 mV and then the overdrive of the
other sign about the trip point. The half-period search tries 10 mV and
0.05 uV first and then bisects ln(overdrive) in 14 steps. A trial passes
when both outputs cross half the supply within 1 ns of the second rising
clock edge and end more than half the supply apart with the sense of the
overdrive. The memory search asks only for the right sense 4 ns after
the edge, and it bisects the bracket that the half-period search's trials
leave, down to the same width. Two more transients of each sense time
the 1 mV decision after a full-scale cycle and after a 1 mV cycle of the
other sign.

The deck prints each trial on one line with its search, sense, both
inputs, the clock edge, the output difference held from the first cycle,
both outputs' crossings (``none`` where an output does not cross, so no
measure fails) and its own verdict.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - figure
     - unit
     - meaning
   * - vod_uv
     - uV
     - smallest overdrive decided correctly within half a period, worse
       of the two orders
   * - vod_positive_uv, vod_negative_uv
     - uV
     - the same for a positive overdrive after negative full scale, and
       the other way round
   * - memory_uv, memory_positive_uv, memory_negative_uv
     - uV
     - smallest overdrive decided with the right sense at all (project
       goal at 100 uV)
   * - t_full_ps, t_full_positive_ps, t_full_negative_ps
     - ps
     - 1 mV decision time after a full-scale cycle of the other sign
   * - t_small_ps, t_small_positive_ps, t_small_negative_ps
     - ps
     - 1 mV decision time after a 1 mV cycle of the other sign
   * - trip_uv, trials
     - uV, count
     - bisected trip point and the number of trial lines

A figure whose search passed at its lower end is printed as 0.05 uV with
a line saying that it lies at or below that end. The post step pools each
order's full-scale trials from both searches and the 1 mV timing, and
fails, giving no figure, on a garbled or missing trial line, an ngspice
error, a crossing that is missing where the deck judged the trial passed,
a verdict that differs from its own, a passing trial below a failing one,
a failing upper end or a search that stops short of its resolution.

Results
~~~~~~~

The figures below come from ``signoff sim signoff/comparator.toml
recovery kickback --schematic -j 5`` on the schematic, five runs at a time
on an 8-core machine that other runs shared. The time is from the run's
deck to the end of its log.

.. list-table::
   :header-rows: 1
   :widths: 12 11 16 16 12 12 12 9

   * - corner
     - trip (uV)
     - vod + / - (uV)
     - memory + / - (uV)
     - t_full (ps)
     - t_small (ps)
     - trials
     - time (s)
   * - tt
     - -0.057
     - 0.05 / 0.05
     - 0.05 / 0.05
     - 471.9
     - 471.9
     - 8
     - 32
   * - ss_hot
     - 0.088
     - 3.89 / 4.07
     - 0.05 / 0.05
     - 712.8
     - 712.7
     - 36
     - 57
   * - ss_cold
     - 0.018
     - 482.1 / 482.1
     - 0.86 / 0.90
     - 863.4
     - 863.5
     - 62
     - 91
   * - ff_hot
     - 1.972
     - 0.05 / 1.49
     - 0.05 / 1.49
     - 344.4
     - 344.4
     - 22
     - 44
   * - ff_cold
     - 0.088
     - 0.05 / 0.05
     - 0.05 / 0.05
     - 319.4
     - 319.4
     - 8
     - 38

The memory after a full-scale cycle is 1.5 uV or less at every corner,
far inside the 0.1 mV target, and the 1 mV decision time after full scale
equals the one after a 1 mV cycle within 0.1 ps. At tt and the fast
corners the smallest overdrive decided within half a period is set by
that memory. At ss_cold the decision time itself reaches 1 ns at 482 uV,
so ``vod_uv`` there is a measure of speed and not of memory, which is why
the goal bounds ``memory_uv``. A goal at 0.1 mV on ``vod_uv`` would fail
the design at ss_cold, where the tau bench puts the same crossing at
494 uV from its own trip points and sweep.

Figures below 1 to 2 uV bound the memory rather than measure it. They
depend on the time step and on the trip point's resolution, and at ff_hot
steps of 10 ps gave both orders at the lower end where 20 ps gives
1.49 uV in one.

Checks of the method
~~~~~~~~~~~~~~~~~~~~

``tests/test_recovery.py`` holds the method to these checks.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - check
     - result
   * - trials from a bisection against t(V) = t(1 mV) - tau ln((V - h) /
       1 mV) with unequal memories in the two orders, one case set by
       speed and one by the lower end
     - the smallest overdrive of each order to the search's resolution
       and the worse of the two, in both orders
   * - the committed deck on a behavioural comparator with 20 uV of
       memory and outputs driven through 8 kOhm into the bench's 25 fF
     - both figures 20 +- 0.2 uV, and the decision time
       0.693 x 8 kOhm x 25 fF = 138.6 ps within 5 ps, the 20 ps step's
       error on the stand-in's abrupt switching
   * - a trial at 999.9 ps and one at 1000.1 ps
     - the first passes and the second fails
   * - a missing crossing the deck judged passed, a garbled or missing
       line, a run cut short, an ngspice error, a non-monotonic set, a
       failing upper end, a search that stops short, a wrong verdict, an
       output held delayed by 1 ns or stuck
     - each fails and gives no figure

Bench time
~~~~~~~~~~

The five corners take 4.4 CPU minutes, from 32 s at tt to 91 s at
ss_cold, where the slow decisions need the memory search and the long
reads. The trip point's bisection takes 24 to 35 transients of each run.

Kickback bench
--------------

The kickback bench measures how far the comparator disturbs its own
inputs when each is driven through 1 kOhm. One ngspice run at each corner
bisects the trip point with the resistors in place, holds each of eight
levels of each sign about it for three periods of a 500 MHz clock, and
writes the disturbance at the inputs over the second period.
``katrim.kickback`` takes the peaks as signoff's post step. The worst
differential peak is ``kickback.v_mv`` (stretch row kickback, 5 mV, with
the plan's target of 2 mV), and the worst common-mode peak is printed
beside it.

Deck
~~~~

The comparator ``xdut`` sits at trim code zero with 25 fF on each output,
as in the decision bench. ``binp`` and ``binn`` drive ``source_p`` and
``source_n`` at the common mode ``vdd/2`` plus and minus half the
difference, and ``rsource_p`` and ``rsource_n`` of 1 kOhm join them to
``inp`` and ``inn``. The clock comes through ``bclock``, which selects the
decision bench's two-cycle trial clock or a 500 MHz pulse, as in the noise
bench.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - step
     - what it does
   * - trip point
     - Bisects the trip point as the decision bench does at code zero,
       with two cycles a trial and twenty steps from -72 to 80 mV, which
       leaves 0.15 uV, and a check a millivolt either side. Trials take
       time steps of up to 40 ps.
   * - levels
     - Switches to the 500 MHz clock and runs one 6 ns transient at each
       of 1, 2, 5, 10, 20, 50, 100 and 200 mV above and below the trip
       point, the input held from the start, with time steps of up to
       10 ps.
   * - decision check
     - Reads outp - outn at 4.9 ns, where the output stage holds the
       decision of the second rising edge, and stops the run unless it is
       more than half the supply apart with the sense of the level.
   * - disturbance
     - Writes the differential disturbance (v(inp) - v(inn)) -
       (v(source_p) - v(source_n)) and the common-mode disturbance
       (v(inp) + v(inn))/2 - (v(source_p) + v(source_n))/2 from 2.88 to
       4.92 ns with ``cutout`` and ``wrdata``, one file a level and sign,
       on the simulator's own points. The window from 2.9 to 4.9 ns holds
       the rising clock edge at 3 ns and the falling one at 4 ns.
   * - peaks
     - ``python3 -m katrim.kickback`` takes the largest magnitude of each
       disturbance over the window and the worst over all files.

The input does not step, so the settling of the 1 kOhm sources into the
input capacitance does not count, and what the files hold is the charge
that the comparator itself draws.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - figure
     - unit
     - meaning
   * - v_mv
     - mV
     - worst differential peak over all levels and signs (row kickback)
   * - common_mv
     - mV
     - worst common-mode peak
   * - worst_level_mv, common_level_mv
     - mV
     - the signed level at which each worst falls
   * - v_mv_plus_L, v_mv_minus_L
     - mV
     - differential peak at level L mV above or below the trip point
   * - common_mv_plus_L, common_mv_minus_L
     - mV
     - common-mode peak at that level
   * - trip_uv, files
     - uV, count
     - bisected trip point and the files written, two a level

The post step fails, and the run gives no figure, when a figure is
missing or not a number, when the levels differ from the eight above,
when a file is missing, unreadable or stray, holds a line that is not four
finite numbers, has times that do not rise or that differ between its two
vectors, does not cover the window, or has a step in the window longer
than the transient's largest.

Results
~~~~~~~

The figures below come from the same ``signoff sim`` run as the recovery
bench's above.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 16 14 14 14

   * - corner
     - trip (uV)
     - v_mv
     - worst level (mV)
     - at 1 mV (mV)
     - common_mv
     - time (s)
   * - tt
     - -0.06
     - 52.2
     - 200
     - 5.2
     - 167.8
     - 55
   * - ss_hot
     - -0.06
     - 37.2
     - 200
     - 2.7
     - 128.1
     - 58
   * - ss_cold
     - 0.05
     - 45.3
     - 200
     - 5.9
     - 100.8
     - 64
   * - ff_hot
     - 1.68
     - 56.8
     - 200
     - 3.7
     - 237.1
     - 58
   * - ff_cold
     - 0.09
     - 66.6
     - 200
     - 7.2
     - 237.4
     - 71

The differential peak in mV at each level, the larger of the two signs,
is below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - level (mV)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 1
     - 5.18
     - 2.67
     - 5.94
     - 3.73
     - 7.21
   * - 2
     - 9.34
     - 5.09
     - 9.60
     - 7.21
     - 12.80
   * - 5
     - 17.43
     - 10.54
     - 13.21
     - 15.24
     - 23.07
   * - 10
     - 23.69
     - 15.34
     - 13.60
     - 24.01
     - 30.48
   * - 20
     - 24.73
     - 17.57
     - 11.48
     - 31.33
     - 30.81
   * - 50
     - 11.53
     - 8.73
     - 8.34
     - 23.96
     - 15.06
   * - 100
     - 23.94
     - 17.29
     - 19.11
     - 26.65
     - 29.99
   * - 200
     - 52.17
     - 37.22
     - 45.27
     - 56.80
     - 66.60

The row is missed at every corner, by 7 to 13 times, and the fast cold
corner is worst. The worst falls at full scale at every corner, and even
at 1 mV the disturbance is 2.7 to 7.2 mV. The common-mode disturbance is
100 to 237 mV. At full scale it peaks 90 to 140 ps after the rising clock
edge, when the buffered clock turns the preamp's tail on and the input
pair's sources fall, except at ff_cold, where the peak after the falling
edge is the larger. The differential peak comes 90 to 150 ps after the
rising edge at every corner. It follows how unevenly the pair shares the
charge, so it grows with the level. Review cases CR11 and CR28 expected
the kickback through the input pair's gate-drain overlap, and the design
has no input switch or neutralisation to hold it back. The schematic is
symmetric, and the two signs agree within 0.013 mV.

Checks of the method
~~~~~~~~~~~~~~~~~~~~

``tests/test_kickback.py`` runs the committed deck on a behavioural
comparator whose inputs are capacitors only. 0.2 fF from the clock into
100 fF behind 1 kOhm, with the clock's 50 ps ramp, gives
7.2 uA x 1 kOhm x (1 - exp(-0.5)) = 2.833 mV by hand, and the bench
gives 2.834 mV, with half of it in the common mode. The tests also take
peaks of each sign in both orders, the worst level in both orders, and
fail on each of the faults the post step names above. The time steps were
chosen in runs made while the bench was set up, which were not kept.
There, peaks with steps of 10 ps came within 1.7 % of those with 1 ps at
tt and ff_cold at 1 and 200 mV, and trials with steps of 40 ps found the
trip point within the search's resolution of those with 10 ps at tt and
ss_cold.

Bench time
~~~~~~~~~~

The five corners take 5.1 CPU minutes in the run above, whose five runs
shared the machine with the recovery bench's.

Trial harness
-------------

The offset, trim and calib benches search trip points one clock cycle at
a time, and each search chooses its next input from the decisions before
it. They run the trial harness ``benches/trials.spice``, netlisted from
``xschem/benches/trials.sch``, as signoff ``command`` benches. The
harness holds the comparator ``xdut`` with 25 fF on each output, the input
difference ``vdifference`` about a common mode of vdd/2, the seven trim
sources, and a clock made from the level ``vclockset`` through 1 kOhm and
25 fF, so that its edges take about 55 ps from 10 to 90 %. ``bapart``
gives the distance between the latch outputs xp and xn.

``katrim.trials`` writes the corner's header, the comparator's netlist
and the harness into one deck in the run folder, starts ngspice in pipe
mode and feeds it one block of commands a cycle. A cycle sets the input,
holds the clock low for 1 ns, raises it, and runs until the latch outputs
are more than half the supply apart or 6 ns have passed, and then reads
the sign of xp minus xn and lowers the clock. A trial that has not
resolved runs again 1 uV higher, and a second one that does not resolve
stops the bench (DR18). A new code is set while the clock is low, at the
start of the next reset phase. Four cycles at full scale of alternating
sign come before the first trial.

All trials of a run belong to one transient, so the clock never stops and
no trial is the first decision after the clock starts (CR30). The run keeps
its mismatch sample throughout. A trial costs one cycle, about 1.5 to 3 ns
of simulated time, where the decision bench's two-cycle trials from the
operating point take 4.5 ns each.

A search tries both ends of its window first and moves an end outward by
doubling steps, up to twelve times, until the two ends decide low and
high, and then bisects down to its resolution. A chained search may
presume its ends, and it tries them only when its result lands on one.
Code zero's trip point is also tried 1 mV either side, and a transfer
that does not decide low below and high above it stops the bench. A check
that decides the wrong way is tried twice more and the majority counts.
In the ``.ci/run`` on c740122, one check under the half-width input fault,
at ff_hot, decided high 1 mV below a trip point that trials 0.5 and 2 mV
below had put low, and the bench stopped on that sample, so the fault
was not caught. Run again with the majority, the sample gave a cover of
-51.8 mV.

The harness decides a little differently from run to run. At ff_hot and
code +63, repeated searches in one run, after other trials, spread by
about 55 uV, and trials 5 to 40 uV from a settled trip point decided the
wrong way in some cycles. The trip point itself moved by about 80 uV when
ngspice's tolerance reltol went from 1e-3 to 1e-4 and 1e-5. These runs
were made while the harness was set up and were not kept. The harness
keeps ngspice's default tolerances and a largest step of 10 ps, as the
other benches do.

Offset bench
------------

The offset bench gives ``offset.vos_mv``, the trip point at trim code zero
on the nominal sample, at every corner. It searches a window of +-16 mV to
a resolution of 4 uV and tries the result 1 mV either side. No row of the
specification reads it, and the calib bench gives the same figure for
each mismatch sample.

Trim bench
----------

The trim bench measures the trip point at every signed code from -63 to
+63 on the nominal sample at every corner, and gives the step, the ranges
and the DNL of that transfer.

Method
~~~~~~

Code zero is searched over +-20 mV to 2 uV and checked 1 mV either side.
The codes from +1 to +63 are then searched in turn, and after them the
codes from -1 to -63. Each search starts from a window of two steps
beside the previous code's trip point, the step being the one just
measured (0.6 mV before the first), and bisects to a 64th of that window.
Its ends are presumed, since the trip point moves by about a step a code.
A result that lands on an end is searched again with its ends tried, so a
negative step is measured and not hidden.

Each result is tried a 16th of the window to either side, at least
40 uV. A first run of the bench, without this check, gave one code at
ff_hot whose trip point lay 0.27 mV below its neighbours' line, and a
search of that code alone, after ten cycles there, put it back on the
line. The second of its trials had decided high a quarter of a step below
the trip point. A result that fails the check is searched again over a
window three times as wide with both ends tried, and the count of such
codes is printed. A wrong decision in the last trials of a search moves
the result by less than the check's margin, and that case is a listed
miss in ``tests/test_trim.py``.

After the transfer, the bench holds each full code for 100 cycles and
searches its settled trip point. It then searches the trip point of the
first, second and third cycle after the code is set from the opposite
full code, where every plate was in the other state, with each trial run
again from the opposite code (R2). Last, code zero is searched again to
show how well the run repeats itself.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - figure
     - unit
     - meaning
   * - step_mv
     - mV
     - largest step, the move of the trip point from one code to the next
       higher one (project goal at 0.75 mV)
   * - least_step_mv
     - mV
     - least step, negative where the transfer turns back (project goal
       above zero, DR23)
   * - mean_step_mv
     - mV
     - the move from -63 to +63 over 126
   * - dnl_lsb
     - steps
     - largest magnitude of a step over the mean step less one (row
       trim_dnl)
   * - range_pos_mv, range_neg_mv
     - mV
     - the move from code zero to +63 and from -63 to code zero
   * - range_pos_ratio, range_neg_ratio
     - ratio
     - each range over the sizing report's least range at the corner
       (project goals at 1)
   * - settle_mv
     - mV
     - largest move of a full code's trip point in its first three cycles
       from its settled trip point (project stretch row at 0.1 mV)
   * - repeat_mv
     - mV
     - move of code zero's trip point between the start and the end of
       the run
   * - vos_mv
     - mV
     - trip point at code zero
   * - searched_again
     - codes
     - codes whose first search failed its check

The bench writes every code's trip point and the settling searches to
``trim_trips.txt`` in its run folder. ``make trim-figures`` runs the bench
at every corner and gathers those files into ``doc/trim_runs.json``.

Results
~~~~~~~

The figures below come from ``make trim-figures JOBS=5`` on the
pre-layout netlist, five runs at a time on an 8-core machine that a
Monte Carlo run shared, and are kept in ``doc/trim_runs.json``. Steps and
ranges are in mV, the DNL in steps.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 11 11 10 10

   * - corner
     - largest step
     - least step
     - mean step
     - DNL
     - range +
     - range -
     - settle
     - again
   * - tt
     - 0.628
     - 0.408
     - 0.511
     - 0.228
     - 32.21
     - 32.21
     - 0.048
     - 0
   * - ss_hot
     - 0.480
     - 0.306
     - 0.390
     - 0.231
     - 24.56
     - 24.55
     - 0.063
     - 1
   * - ss_cold
     - 0.448
     - 0.298
     - 0.370
     - 0.211
     - 23.30
     - 23.30
     - 0.036
     - 2
   * - ff_hot
     - 0.826
     - 0.519
     - 0.656
     - 0.260
     - 41.32
     - 41.30
     - 0.169
     - 0
   * - ff_cold
     - 0.805
     - 0.507
     - 0.644
     - 0.249
     - 40.60
     - 40.56
     - 0.017
     - 0

The transfer is monotonic at every corner, and the DNL stays within the
trim_dnl row's 0.5 step and the plan's 0.25 step target except at
ff_hot. Small codes of either sign take the largest steps and the full
codes the least, since each selected unit adds to the drain's load and
lowers the sensitivity. The largest step is about 1.27 times the mean at
every corner, where the sizing report's trip runs gave 1.13 at ff_hot
(0.742 against 0.659 mV). The largest step misses the plan's 0.75 mV target at
ff_hot and ff_cold, which the configuration prints without a goal
(``doc/comparator.rst``, Unit and step target). The ranges are 1.33 to
1.46 times the sizing report's least ranges, and the same on both sides
within 0.04 mV, since the nominal sample is symmetric.

The settling figure is the first cycle after the full code is set every
time. At ff_hot that cycle puts the trip point of +63 0.169 mV below its
settled 41.29 mV, over the 0.1 mV target, and at the other corners the
first cycle lies 0.017 to 0.063 mV off. The second and third cycles lie
within 0.035 mV at every corner. A full code set from the opposite one
changes the state of all twelve bit switches at once, and the calibration
changes fewer of them a step. The code zero search at the end of each run
came within 1 uV of the first, and two of the 127 searches at ss_cold,
one at ss_hot and none at the other corners failed their check and were
searched again.

Checks of the method
~~~~~~~~~~~~~~~~~~~~

``tests/test_trim.py`` computes the figures on synthetic transfers: a
perfect binary one, one with unequal steps on the two signs, one with a
code that does not move, one that turns back, and unequal steps in both
orders where the largest step and worst DNL are picked. It runs the chain
of searches on a model with a dip at the carry from 31 to 32 and on one
that decides wrongly once, and fails on a garbled, doubled or missing
line of the trips file. ``tests/test_trials.py`` runs the searches on
models with offsets far outside their windows, and the harness itself in
ngspice on a behavioural comparator with a known trip point and step, on
one whose latch never resolves and on a netlist ngspice refuses.

As a hand calculation, the sizing report's sensitivity at tt, 1.651 mV/fF,
times the effective unit Cu Cu / (Cu + Cp) of the extracted array,
0.455 fF, gives 0.750 mV against the bench's mean step of 0.511 mV, a
ratio of 0.68. The extracted capacitors leave out the bit switch's
junction and overlap at the plate, about 0.32 fF by the difference
between the plate load of the sizing report's unit runs at tt (0.854 fF)
and the extracted wiring's (0.537 fF). With it the effective unit is
0.365 fF and the ratio 0.85, near the sizing report's 0.81 from its unit
runs. The test holds the ratio between 0.55 and 1.1.

Bench time
~~~~~~~~~~

Each corner runs about 1550 cycles: about 1080 for the transfer, 400 for
the settling searches and the rest for code zero. In the run above, which
shared the machine with eight Monte Carlo runs, the corners took 21 to
32 minutes, ss_cold the longest. An earlier run that shared it with three
runs took 19 minutes at ss_cold, which was not kept.

Calib bench
-----------

The calib bench gives, for each mismatch sample, the untrimmed offset and
``calib.cover_mv``, the trim range in the direction of the offset less
the offset's magnitude (row trim_cover). signoff runs it on 40 samples at
tt, ss_cold and ff_hot, and ``make mc`` on 500 at every corner. The
successive-approximation search and the residual follow with the
calibration routine.

The offset is searched as on the offset bench. The bench then sets the
full code of the sign that moves the trip point toward zero, -63 for a
positive offset, and searches its trip point from a window that runs
60 mV from the offset in that direction, to 4 uV. The range is the move
between the two trip points, and the cover is the range less the
offset's magnitude, so a sample whose full-code trip point has crossed
zero is covered, by the distance past zero.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - figure
     - unit
     - meaning
   * - vos_mv
     - mV
     - trip point at code zero
   * - cover_mv
     - mV
     - range toward zero less the offset's magnitude (row trim_cover)
   * - range_mv
     - mV
     - move of the trip point from code zero to the full code
   * - trip_full_mv, code_full
     - mV, code
     - trip point at the full code and that code

Results
~~~~~~~

The first 40 samples of ``make mc`` at tt, ss_cold and ff_hot are the
samples that signoff judges trim_cover on, with the same seeds on the
same netlist. The table gives their least cover. Sample 30 holds the
largest offset at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 18 18 18

   * - corner
     - sample
     - offset (mV)
     - range toward zero (mV)
     - least cover (mV)
     - offset sigma of the 40 (mV)
   * - tt
     - 30
     - -16.51
     - 28.64
     - 12.12
     - 4.51
   * - ss_cold
     - 30
     - -18.38
     - 18.73
     - 0.35
     - 4.94
   * - ff_hot
     - 30
     - -15.23
     - 38.05
     - 22.82
     - 4.14

Every sample is covered, and sample 30 at ss_cold by only 0.35 mV. Its
range toward zero, 18.73 mV, is 4.6 mV less than the nominal sample's
23.30 mV from the trim bench, because the range of a sample shrinks as its
offset grows. ``doc/monte_carlo.md`` gives the 500 samples of each corner.

A calib sample takes about 37 cycles: four of warm-up, 17 for the offset
with its two checks and one more for each widening of its window, and 16
for the full code.
