Design review
=============

This table keeps the findings of the design review of the Katrim plan and
what the project does about each. A finding names the failing case, its
severity, the fix or the reason for none, and the test or run that covers
it. Where the covering part is not built yet, the row names the part that
will carry the test, and that part stands on ``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - DR1
     - A bit switch in series with a side switch leaves a partly connected
       plate. The differential step falls from about 35 aF to 8 aF, or,
       with the side device next to the plate, +0 and -0 differ by about
       20 mV and the transfer is not monotonic.
     - high
     - The side is decoded before the banks (trim[k] AND trim_sign, and
       trim[k] AND NOT trim_sign), one switch a bit, its width scaled with
       the bit weight. The unit is sized in an AC deck of all four unit
       states.
     - ``tests/test_trim_unit.py`` holds the step of the four-state deck
       to Cu Cu/(Cu+Cp) and shows the series form's three off states
       apart. The first sizing study's runs unit_tt, unit_ff_hot and
       unit_ss_cold (commit c3e7167) gave a step of 184 aF decoded against
       85 aF in series at tt. The new study's unit runs give an effective
       unit of 351 aF decoded against 206 aF in series at tt
       (``doc/sizing.md``). The trim bench on the pre-layout netlist gives
       a DNL of 0.21 to 0.26 steps and ranges of 23.3 to 41.3 mV a side
       over the five corners (``doc/benches.rst``, Trim bench).
   * - DR2
     - The 734 ps decision time of the core alone grows by about 100 ps
       of clock buffer and 40 ps per fF of bank load at ss_cold, to 960
       to 1090 ps before wiring.
     - high
     - Budget ss_cold with clock buffer, SR latch, bank and wiring, scale
       pair and tail to hold C/I, and take the stacked cross-coupled pair
       if needed. The target is 750 ps after extraction.
     - The first sizing study's runs decision_ss_cold_code_0 and
       decision_ss_cold_code_63 (commit c3e7167) put the probe at 1407 and
       1576 ps at ss_cold with the clock buffer, the bank, 2 fF a node and
       25 fF on each output, and the row was a risk. The new study's
       decision runs give 900 ps at code zero and 951 ps at codes 63 and
       -63 at ss_cold. The slower is 5 % inside the 1000 ps limit and
       27 % over the 750 ps target before extraction (CR22).
       ``doc/sizing.md`` splits the decision at code zero by stage. The
       decision bench (``benches/decision.spice``) runs the comparator
       with its clock buffer, output stage and 25 fF on each output at
       codes zero and full scale of each sign. It gives 867.0 ps at
       ss_cold on the schematic and 960.7 ps on the pre-layout netlist,
       which adds the extracted array (``doc/comparator.rst``). The row on
       the extracted netlist waits for the layout.
   * - DR3
     - Noise was budgeted from the wrong term. The input pair's channel
       noise integrated onto dp and dn, about 4kT gamma/(A C), gives 590
       uV at 27 °C and 680 uV at 125 °C with 10 fF outputs.
     - high
     - Size C from noise, A C of at least 110 fF at 125 °C for the limit
       and about 220 fF for the 350 uV target.
     - The first sizing study's runs input, preamp and node at tt,
       ss_hot and ff_hot (commit c3e7167) gave 135 to 179 uV from the gain
       of plain integration (A C of 458 fF at ff_hot). The new study's
       runs input_CORNER and preamp_CORNER give 139 to 258 uV for the
       input pair at the five corners, and 154 to 286 uV with the stacked
       pair's bound added. It takes the noise as 4kT gamma/(gm t) and
       prints no A C. ``test_noise_against_a_hand_value`` in
       ``tests/test_sizing.py`` checks the formula. The noise bench
       (``doc/benches.rst``) judges the row at every corner on the
       schematic. It gives 232 to 342 uV at four corners and 503 +- 66 uV
       at ff_hot, at the limit, where T_int on the schematic is 95 ps
       against the study's 130 ps. ``tests/test_noise.py`` holds the
       bench's density at tt to the input pair's 8 kT gamma/gm and its
       prediction to 4kT gamma/(A C) with A C = gm T_int.
   * - DR4
     - Overdrive applied about zero meets a trip point that 0.05 fF of
       imbalance moves by 1 mV. A single-row ABBA pair gives one device
       two drain diffusions and the other one, about 13 mV.
     - high
     - Each bench bisects its own trip point. The input pair is a two-row
       ABBA over BAAB common centroid whose drain wiring is ordered so
       that both drains see equal metal.
     - ``tests/test_extracted.py`` compares the extracted wiring and
       junction capacitance of drain_a and drain_b of pair_w4_l0p15 and
       pair_w8_l0p5 within 1%. The decision bench bisects its own trip
       point at each code and applies the 1 mV about it
       (``benches/decision.spice``, ``doc/comparator.rst``). The tau bench
       bisects its trip point after a full-scale cycle of each sign and
       applies its overdrives beyond it (``doc/benches.rst``).
   * - DR5
     - Magic extracts no device from metal fingers and signoff refuses
       ideal capacitors, so LVS and the schematic cannot see the trim
       bank. A lifted via on the MSB plates passes LVS.
     - high
     - A ratio check on the extracted netlist holds the plate coupling at
       1:2:4:8:16:32, pre-layout simulation uses the extracted capacitor
       array cell, and the MSB fault cuts the bit switch, which netgen
       sees.
     - ``make ratios`` in CI: the capacitor ratio check and the bank DNL
       check on the extracted test arrays, with their tests. The
       ``msb_plate_stubs_lifted`` fault passes LVS and fails the ratio
       check. ``make prelayout`` places the extracted array in the
       comparator's pre-layout netlist and refuses one whose ports differ
       from the schematic's (``tests/test_prelayout.py``). Every bench now
       runs on the pre-layout netlist, whose switch fingers are merged
       into one device with m each, so the trim, offset and calib benches
       see the plates. The checks on the extracted comparator and the
       MSB switch fault are not built yet (CR15, row
       katrim:fault:msb_switch_open).
   * - DR6
     - Shrinking the latch tail pfets from 2 to 0.42 um adds 112 to 157 ps
       at ss_cold, so a design at its 750 ps target still passes the
       1000 ps row under the fault.
     - high
     - Name the tail devices in the schematic, keep the fault against the
       decision row, and add a goal on decision.t_dec_ps at the design
       target.
     - The schematic names the tail devices XMlatch_tail_p and
       XMlatch_tail_n (``tests/test_comparator_schematic.py``). The two
       latch-tail fault entries are not built yet (row
       katrim:fault:latch_tail_shrunk).
   * - DR7
     - One switch a unit and the full noise and trim counts at five
       corners came to about 105 minutes of CI on two cores.
     - high
     - One switch a bit, the full noise count only at tt, trim bisections
       started near the previous code, and the first extracted netlist
       timed before the counts are fixed.
     - The CI log's time per step, kept in the README's verification
       section at each landing. The decision and power benches' times per
       corner on the schematic and on the pre-layout netlist are in
       ``doc/comparator.rst``. The trim bench's chained searches take
       about 1550 cycles a corner, 20 to 32 minutes at ss_cold, and a
       calib sample about 35 cycles (``doc/benches.rst``).
   * - DR8
     - With 5 sigma a side and no systematic offset, losing bit 5 leaves
       2.46 sigma, so 40 samples catch the opened MSB switch with only
       about 24% probability.
     - medium
     - The patch cuts the shared bit-5 switch of one bank, and goals on
       trim.range_pos_mv and trim.range_neg_mv fail at every corner
       under the cut. trim_cover stays and is listed as a miss where the
       seeds do not catch it.
     - The range goals hold the trim bench's ranges at 1.33 to 1.46 times
       the sizing report's least ranges. The MSB fault entries against
       lvs, the range goals and trim_cover are not built yet (row
       katrim:fault:msb_switch_open).
   * - DR9
     - A search that keeps the last code before the flip and a sweep that
       keeps the smallest residual disagree by one code in about half the
       samples.
     - medium
     - Both use the last code before the decision flips. The residual
       budget is one step plus DNL, so the step target is 0.6 mV.
     - The first sizing study's runs trip_CORNER_code_1, _63 and _-63
       (commit c3e7167) gave a largest first step of 0.58 mV at ff_hot and
       a mean step of 0.47 mV there. The new study's trip runs
       trip_CORNER_code_K give a first step of 0.649 mV and a mean step of
       0.582 mV at ff_hot. Its largest step, 0.687 mV from code 7 to 8 at
       ff_hot, is above the 0.6 mV target (``doc/sizing.md``).
       proof_calibration on five samples and unit tests of the search on
       monotonic and non-monotonic synthetic transfers are not built yet.
   * - DR10
     - Device parameters are renumbered on the extracted netlist, and the
       metastability figure needs results from other benches.
     - medium
     - Take gm and C from node-level small-signal runs at the held
       metastable point, and compute p_err in the tau deck itself.
     - proof_tau, met at tt on the schematic with a ratio of 0.774 in the
       run of ``make tau-figures``, and ``tests/test_tau.py``, which runs
       the bench's own small-signal lines on two cross-coupled
       transconductances of known C/gm against a hand calculation.
   * - DR11
     - p_err below 1e-9 at ss_cold needs the 1 mV decision under about
       420 ps with tau near 37 ps, which the first design will not reach.
     - medium
     - The target is 1e-9 at tt and the fast corners. The stretch row is
       printed unmet where it misses.
     - The metastability row at every corner, met at ff_hot and ff_cold
       and missed at tt (4.9e-9), ss_hot and ss_cold (2.5e-3) on the
       schematic in the run of ``make tau-figures`` (``doc/benches.rst``).

Cases of the second plan review
-------------------------------

A second review read the plan and the specification without simulating.
Each case was then run as the shortest probe that shows it, one block at
one corner or a calculation, in ``studies/review_cases/``, whose README
gives each command and its full results. All five cases hold for the plan
as it stood, and the plan was changed for each. The change and the part
that carries it are given below. None of those parts is built yet, so
each stays on ``signoff/pending`` until it is built with its covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - id
     - failing case
     - severity
     - change of plan
     - covered by
   * - R1
     - Trim cover and residual are judged at tt only, yet the trim step and
       range scale with I/gm of the input pair. With a clocked tail, I/gm
       at ss_cold is 0.69 of tt and at ff_hot 1.35 of tt, so a 0.6 mV step
       and 37.8 mV range at tt become 0.81 mV at ff_hot and 26.0 mV at
       ss_cold (``trim_gm.py``).
     - high
     - The lock now judges trim_cover and residual on 40 mismatch samples
       at tt, ss_cold and ff_hot. The bank is sized for the smallest range
       and the largest step over the five corners, and step and ranges
       are judged at every corner. ``make mc`` runs 500 samples at every
       corner with the same benches.
     - The trim_cover and residual rows at the three corners, the sizing
       study (``doc/sizing.md``), the trim bench's goals on both ranges at
       every corner and ``make mc`` (``doc/monte_carlo.md``). The step
       misses the 0.75 mV target at ff_hot and ff_cold on the pre-layout
       netlist, and its goal waits (row katrim:bench:trim_transfer).
   * - R2
     - An unselected plate floats. At ff_hot each fall of dp drives it
       below ground, the off switch conducts, and the plate climbs over
       thousands of cycles. The off-state load of one unit falls by 0.39
       aF by cycle 200 and by 0.61 aF by cycle 2000, still moving, which is
       25 to 38 aF over 63 units, or 0.5 to 0.8 mV at full code. At tt the
       load does not move (``floating_plate.py``).
     - medium
     - The sizing study compares the trip point one cycle after a code is
       set with the trip point after many cycles. Below 0.1 mV apart the
       plates float and the report says why. Otherwise each deselected
       plate is returned to vss while the clock is low through one of its
       bit's own switch fingers (DR12).
     - The first sizing study (commit c3e7167) bisected no settled trip
       point. Its plate run plate_ff_hot put the drift at about 10 mV at
       full code, converted with its measured sensitivity, so the plates
       were reset (DR12). The new study does not rerun the plate drift.
       The plate reset is part of its design, and its pulse runs
       pulse_CORNER show the plates of bits 0 and 5 repeating from cycle
       to cycle, with the largest move over two cycles 0.62 mV at ss_cold
       (doc/sizing.md). The trim bench compares each full code's trip
       point after 100 cycles there with the first three cycles after the
       code is set from the opposite full code. The first cycle lies
       0.017 to 0.169 mV off, over the 0.1 mV target at ff_hot only, and
       the second and third within 0.035 mV (``doc/benches.rst``, Trim
       bench). The calibration routine covers the row as well (row
       katrim:step:calibration).
   * - R3
     - The trim bank cannot carry the planned dither. A 2:1 dither at 200
       mV full scale needs 400 mV, while 63 steps of 0.6 mV give 37.8 mV,
       and 22.8 mV at most remain about a trim code of +25
       (``dither_amplitude.py``). The reference thesis (Millimeter-Wave
       Digital Beamforming using Low-Resolution ADCs, sections 3.2.2 and
       3.2.3 and chapter 5) reached only 14.6 mV of range on its own bank
       and names the limited dither amplitude as the cause of residual
       harmonics.
     - high
     - The next release scales the dither to the headroom that the
       sample's offset code leaves, so the sum never clips (DR16). The
       behavioural model runs its sweeps with the dither limited to the
       bank's measured headroom at ss_cold, so the cost of the limit is
       known. A dither path of larger amplitude is a change of the
       architecture with its own review. The first layout keeps floor
       space beside the input pair for it and adds no load to dp and dn.
     - The dither adder and the behavioural ADC model of the next release,
       and the comparator layout (rows katrim:release:dither_adder,
       katrim:release:adc_model and katrim:block:comparator_layout).
   * - R4
     - The search takes one noiseless decision per trial. With noise of
       350 uV rms per decision, 2.6% of samples end above 1 mV (65% chance
       that one of 40 does), and 7.1% at 500 uV. A majority of 9 decisions
       gives 0.01% and 0.24% (``calibration_noise.py``).
     - high
     - Each trial is a majority over an odd number of decisions, chosen
       from the measured noise and step so that the residual row holds in
       at least 99.9% of samples, and the datasheet states the count. The
       signoff decks are noiseless and take one decision a trial. A Python
       model of the noisy search gives the residual distribution, and a
       noisy calibration run at tt on one or two samples checks it.
     - The calibration routine, its model and the noisy run (row
       katrim:step:calibration).
   * - R5
     - No output load is stated, so the decision time would be signed off
       with open outputs. An SR latch of minimum NAND gates at ss_cold
       adds 576 ps to outp and 1246 ps to outn with 25 fF on each output
       (``sr_latch_load.spice``), more than the 340 ps the review
       estimated.
     - high
     - Each output may carry up to 25 fF, and every bench loads both
       outputs with it. An inverter on each NAND output drives the pin, so
       the load stays outside the NAND loop, and NAND and inverter are
       sized as a tapered chain. The decision time is taken at the later
       of the two outputs (DR13).
     - The decision and power benches load both outputs with 25 fF, and
       the decision bench times the later output. Both rows are judged on
       the comparator's schematic at every corner (``doc/comparator.rst``,
       rows comparator:spec:decision and comparator:spec:power).

Findings of the review of the changed plan
------------------------------------------

A review of the plan as changed for R1 to R5 worked concrete cases with
small decks at tt, ss_cold and ff_hot and with a Python model of the noisy
search. Its five findings are below. None of the covering parts is built
yet, and each stays on ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - DR12
     - An extra reset finger on each bit gives bit k 2^k + 1 fingers. With
       0.1 fF units at tt, the unit step falls from 21.8 aF at bit 5 to
       11.4 aF at bit 0, the step from code 31 to 32 is 3.9 times the mean
       (DNL +2.9), and at ff_hot the steps at codes 8, 16 and 32 reach
       1.05 to 2.3 mV. A finger gated by the buffered clock alone would
       also conduct during evaluation.
     - high
     - Plates float if the trip points one cycle and many cycles after a
       code differ by less than 0.1 mV. Otherwise the reset goes through
       one of the bit's own 2^k fingers, gated by (trim[k] AND side) OR
       clock low, which falls before the tail turns on. The unit deck
       gains the reset state.
     - The first sizing study's plate run plate_ff_hot (commit c3e7167)
       found the bank's off-state load drifting by 3.6 fF over 2000
       cycles at ff_hot, about 10 mV at full code, so the plates were
       reset through one finger a bit. That study converted the drift to
       millivolts with its measured sensitivity and did not bisect a
       settled trip point, and its unit deck had no reset state. The new
       study does not rerun the plate drift. Its plates reset through an
       eighth of each bit's fingers, and at least one, during a pulse
       started by the clock's falling edge, and its pulse runs
       pulse_CORNER show the plates of bits 0 and 5 repeating from cycle
       to cycle. Its unit runs unit_CORNER give the four states and still
       no reset state. The trim bench's DNL at every corner is 0.21 to
       0.26 steps, within the trim_dnl row, and its steps at the carries
       stay positive (``doc/benches.rst``, Trim bench).
   * - DR13
     - Through a 1/2 um inverter into 25 fF, a minimum NAND loop at
       ss_cold reaches its outputs in 243 and 343 ps instead of 106 and
       171 ps on 2 fF. The decision estimate grows from about 1040 ps to
       about 1200 ps, and a bench that takes the first of the two
       crossings reads about 100 ps early.
     - high
     - NAND and inverter are a tapered chain inside the ss_cold budget,
       the decision time is taken at the later output, the stacked
       cross-coupled pair and a larger tail are weighed before the
       schematic is drawn, and the planned 2 fF of load margin on dp and
       dn is dropped.
     - The sizing report's ss_cold budget with the output stage, and the
       decision bench, which times the later output. The ss_cold decision
       takes 867.0 ps on the schematic and 960.7 ps on the pre-layout
       netlist (``doc/comparator.rst``, row comparator:spec:decision).
   * - DR14
     - The lines of the time budget added up to exactly 60 minutes before
       installation. A noise model fed with each sample's whole trim
       transfer needs about 770 cycles a sample, about 2.8 CPU hours for
       40 samples at one corner, and a majority of 7 to 15 noisy
       decisions a trial makes a calibration 3 to 4 times slower a cycle.
     - high
     - The signoff decks are noiseless and take one decision a trial. The
       model takes step and DNL from the trim bench and each sample's
       offsets at the found code and its two neighbours. The noisy check
       runs on one or two samples at tt. Benches get 80 CPU minutes, 40
       minutes on two cores, which leaves about 10 minutes of the hour.
     - The README's time per step at each landing, and the calibration
       model (row katrim:step:calibration).
   * - DR15
     - With decisions alternating, one output rises every cycle, so the
       two 25 fF loads draw 49 uW at ff_cold. The noise-sized preamp adds
       about 55 uW, the bank's off-state load about 20 uW and a plate
       reset 35 to 50 uW, about 280 uW in all against the 300 uW limit.
     - medium
     - Every line is carried in the power budget, and the preamp and clock
       path are sized with all of them in place.
     - The sizing report's power estimate, and the power bench with both
       loads at every corner (``doc/sizing.md``, ``doc/comparator.rst``,
       row comparator:spec:power).
   * - DR16
     - A zero-mean 6-bit dither (-32 to +31) on an offset code of +50
       clips on 18 of its 64 values and moves the mean code by 2.7 codes,
       1.6 mV at ff_hot, above the 1 mV residual. At ss_cold the bank
       spans about 19 mV each side, not the 38 mV of ff_hot.
     - medium
     - The dither is scaled to the headroom that the offset code leaves,
       so the sum never clips, and the model's limited-dither sweeps use
       the ss_cold headroom.
     - The adder's tests and the behavioural model's sweeps in the next
       release (rows katrim:release:dither_adder and
       katrim:release:adc_model).

Findings of the review of the sizing study
------------------------------------------

The first sizing study (commit c3e7167) took the stacked cross-coupled
pair, reversed the order of the two pfets in each half of the latch, added
a plate reset, and set the bank's unit. A review of the changed plan was
given the specification, the plan and a list of those changes with the
study's first figures, and no code. It rebuilt the core in its own probe
decks without the SR latch and ran six of them at tt, ss_cold and ff_hot.
Its findings, with the figures it reported, are below. Each fix was then
run in that study, whose figures in the last columns came from its
committed runs (``git show fbeee24:doc/sizing.md``). The study has since
been rebuilt on the revised topology (``doc/sizing.md``), and each row
gives the new study's figure beside the first where the new study has one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - CR1
     - One decision moved the next. With the same input in both cycles, every
       input from +0.5 to +2.0 mV decided negative at tt, and the edge of
       the wrong band was at 2.4 mV at tt and 7.8 mV at ss_cold. The
       decision bench's other-sign order hides it.
     - high
     - The first sizing study's probe (commit c3e7167) confirmed it, with
       a constant +1 mV deciding alternately high and low. The input
       drains and the loaded dp and dn did not return to one level within
       the reset phase. That probe gave the input drains 1 um reset pfets
       and an equalizing pfet, and dp and dn an equalizing pfet. Weaker
       input-drain resets were faster at ss_cold but left up to 15 mV of
       memory there. The new study resets the input drains through an
       nfet from the supply and adds an 8 um nfet equalizer beside the
       4 um pfet one (DR21).
     - The first sizing study's runs memory_CORNER, which bisected the
       trip point with a full-scale cycle of each sign before every
       trial, gave at most 0.1 mV between the two. The new study's runs
       memory_CORNER_code_K give 0 mV at code zero at every corner and at
       most 0.019 mV at full code at ss_cold and ff_hot, about the 19 uV
       width at which its bisections end. In both studies the decision
       runs' repeated-sign copies decide correctly at every corner. The
       decision bench repeats the sign too and counts those cycles in its
       wrong figure, which is 0 at every corner on the schematic and on
       the pre-layout netlist (``doc/comparator.rst``).
   * - CR2
     - The decision row fails on the first sizing study's own figures, and
       the 978 ps that chose the candidate came from a bank of 0.15 fF
       units.
     - high
     - The first sizing study's final runs (commit c3e7167) timed the
       chosen bank and plate reset at 1407 ps at code zero and 1576 ps at
       full code at ss_cold. Its second evaluation was stretched so that a
       decision slower than half a period was still timed, and its report
       said so. The row stayed a risk. The new study's decision runs give
       900 ps at code zero and 951 ps at codes 63 and -63 at ss_cold, with
       the second evaluation two nanoseconds long. The slower is 5 % inside
       the 1000 ps limit (CR22).
     - The decision bench gives 867.0 ps at ss_cold on the schematic and
       960.7 ps on the pre-layout netlist (``doc/comparator.rst``). The
       row on the extracted netlist waits for the layout (row
       comparator:spec:decision).
   * - CR3
     - At 1.98 V and 500 MHz, 300 uW pays for about 153 fF of full-swing
       charge a cycle. Clock, logic and output lines take 225 uW, the
       preamp 251 uW, and the half-size candidate still drew 341 uW.
     - high
     - No fix within this plan. The first sizing study's final runs
       (commit c3e7167) gave 517 uW at ff_cold and 583 uW at ff_hot at
       code +63. The new study's power runs power_CORNER_code_K give
       744 uW at ff_cold and 842 uW at ff_hot at code zero, the worse
       code, split by supply line in ``doc/sizing.md``. Reaching the limit
       needs a change of the plan or of the lock, which the sizing study
       cannot make, and the row stays a risk (DR24, CR21).
     - The power bench gives 572.3 uW at ff_hot on the schematic and
       672.8 uW on the pre-layout netlist (``doc/comparator.rst``, row
       comparator:spec:power).
   * - CR4
     - The first step exceeded the mean step at every corner, a DNL of +0.43
       to +0.69 at code 1, and the unit was set from a predicted step.
     - medium
     - The first sizing study (commit c3e7167) still set the unit from the
       sensitivity at the steepest corner, because its smallest range had
       only 24 % in hand. Its report gave the simulated first and mean
       steps at every corner and the ratio to the prediction. With its
       final bank the first step at ss_cold was negative, so the transfer
       was not monotonic there. In the new study the first step at ss_cold
       is 0.353 mV, and the steps at the carries at ss_cold and ff_hot are
       positive. The first step still exceeds the mean step at every
       corner, 0.501 against 0.441 mV at tt, and the unit runs put the
       mean step at 0.798 to 0.869 of the prediction. The smallest range,
       19.2 mV at ss_cold, has 2 % in hand over the coverage target
       (CR25).
     - The trim bench's DNL at every corner, 0.21 to 0.26 steps, and the
       trim_dnl row (``doc/benches.rst``, Trim bench).
   * - CR5
     - 4kT gamma/(A C) with the transient A of a regenerating preamp
       understates the noise, and trnoise at the input gates alone misses
       the stacked pair's own noise.
     - medium
     - The first sizing study (commit c3e7167) carried the noise from the
       gain of plain integration, gm times the integration time over C,
       135 to 179 uV at tt, ss_hot and ff_hot, and printed the transient
       figure beside it as a lower bound. The new study keeps the gain of
       plain integration, which gives 139 to 258 uV for the input pair at
       the five corners. It adds a bound of 66.3 to 124 uV on the stacked
       pair's own noise referred to the input, carries 154 to 286 uV in
       all, and prints no transient figure (CR27).
     - The noise bench places trnoise at the inputs with the whole
       preamp's input-referred density from a noise analysis at
       mid-integration, which holds the stacked pair's noise at that bias
       (6 to 9 % of it at the five corners in ``studies/noise_window``) but
       not while it regenerates, so the second half of the finding is only
       partly covered (``doc/benches.rst``, Departures and limits). Sources
       on the stacked pair itself would put ideal elements inside the
       block. The fitted noise exceeds the density's prediction by 7 to
       39 % (``doc/benches.rst``), which bears out the first half of the
       finding.
   * - CR6
     - p_err is about 5e-3 at ss_cold and about 8e-6 at tt, so the target
       of 1e-9 at tt and the fast corners is not reachable.
     - medium
     - No change. The metastability row is a stretch row and is printed
       unmet where it misses.
     - The metastability row, which the tau bench measures
       (``doc/benches.rst``).
   * - CR7
     - The tau from the slope depends on the overdrive range of the fit,
       58 ps from 10 to 30 uV and 37 ps from 1 to 10 mV at tt, against
       58 ps from C/g.
     - low
     - The tau bench fixes its fit range before proof_tau is judged.
     - The tau bench fits from the three smallest overdrives and stops
       where the slope moves 15 % from the fit. At tt the fit runs from
       10 uV to 2.85 mV with 38.2 ps (``doc/benches.rst``). proof_tau
       waits for the layout (row comparator:spec:proof_tau).
   * - CR8
     - A plate-reset gate driven from the clock pin loads the pin with more
       than one inverter, and one reset finger a bit puts its switching
       charge on plates that are not binary weighted.
     - medium
     - The first sizing study's probe (commit c3e7167) drove the reset
       fingers from the first clock inverter's output, standing in for a
       pass gate on each bit, so the pin kept one inverter input and the
       fingers opened before the tail turned on. Driving every finger
       instead started the reset phase half a nanosecond late at ss_cold.
       The non-binary charge stayed, and the first step at ss_cold was
       negative. The new study drives the fingers from a pulse started by
       the clock's falling edge, through an eighth of each bit's fingers
       and at least one, and its pulse runs put the bit-5 gate's fall 155
       to 608 ps before the rising edge (DR23). Its first step at ss_cold
       is 0.353 mV.
     - The trim bench's DNL at every corner, 0.21 to 0.26 steps, and the
       trim_dnl row (``doc/benches.rst``, Trim bench).
   * - CR9
     - The Monte Carlo covers the input pair only. A 10 mV shift on one
       stacked gate moved the trip point about 0.9 mV at tt, which would
       take the offset sigma from 1.4 to about 1.7 mV.
     - medium
     - The first sizing study (commit c3e7167) kept the input-pair Monte
       Carlo that the issue asks for, whose run offset_tt_mm gave the
       1.4 mV sigma, and reported the cover margin for it alone. The new
       study's offset runs offset_CORNER draw both pairs, with the stacked
       pair referred to the input by the runs raised_CORNER and
       lowered_CORNER, and give a whole sigma of 3.9 mV at tt and 3.97 mV
       at ss_cold. Its direct runs direct_CORNER_seed_K of 40 whole
       comparators give 4.11 and 4.2 mV, and the coverage target takes the
       larger (DR20, CR25). The Monte Carlo bench draws mismatch in the
       whole comparator.
     - trim_cover at tt, ss_cold and ff_hot on 40 samples, and ``make mc``
       on 500 at every corner (``doc/monte_carlo.md``).
   * - CR10
     - The latch-tail fault leans on a goal at 750 ps, which the design does
       not meet.
     - medium
     - The sizing result gives, at every corner, a decision goal of 1.1
       times the probe's figure, which the schematic's bench sets again
       from its own.
     - The latch-tail fault entry (row katrim:fault:latch_tail_shrunk).
   * - CR11
     - Kickback was not simulated. Each input device has about 135 fF of
       gate, and the input drains finish about 1.8 V apart.
     - medium
     - No change in the first sizing study (commit c3e7167), which ran no
       kickback deck. The new study runs none either (CR28).
     - The kickback bench and stretch row, missed at every corner on the
       schematic with 37 to 67 mV, worst at ff_cold and full scale
       (``doc/benches.rst``).

Findings of the review of the drawn trim bank
---------------------------------------------

The capacitor array was drawn and extracted on the landing that completed
the primitives library (``doc/primitives.rst``). It departs from the plan:
each bit is one run of units over its own switch instead of a
common-centroid order, the dummy ring is kept clear of the plates, and
two checks on the extracted array stand in for LVS on the plates. A review
of the changed plan was given the specification, the plan and a list of
those changes with the first extracted figures, for the array in one row,
and no code. It ran no deck. Its findings are below. The array was then
folded into two rows about one spine (CR14), and the figures in the last
columns come from ``make checks`` on the folded array.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - CR12
     - The open plate carries 0.75 to 0.78 fF a unit against the 0.50 fF the
       first sizing study (commit c3e7167) assumed, so the load step is
       0.152 fF against 0.192 fF. Scaling that study's smallest range
       (8.83 mV at ss_cold) by that ratio gives 6.99 mV against a need of
       7.13 mV.
     - high
     - Not fixed on this landing. The folded array carries 0.75 to 0.83 fF
       a unit. The comparator's pre-layout netlist places the extracted
       array, so its trim bench sees the drawn load. If the range falls
       short there, the unit grows (finger length 0.79 um gives about
       0.45 fF) or the plate wiring shrinks. The new sizing study does not
       print the plate's whole capacitance. It takes a 0.75 fF unit with
       0.45 fF of plate wiring, as the drawn array extracts it, and its
       unit runs give an effective unit of 344 to 360 aF. Its smallest
       range is 19.2 mV at ss_cold against a coverage target of 18.9 mV
       (CR25).
     - The comparator's pre-layout netlist places caparray_l1p525, drawn
       for the study's 0.77 fF unit, whose plates carry 0.76 to 0.84 fF a
       unit. Its decision bench puts the trip points at full code at
       +23.91 and -23.92 mV at ss_cold, against the study's coverage need
       of 19.2 mV (``doc/comparator.rst``). The trim bench puts the ranges
       at 23.30 mV a side at ss_cold (``doc/benches.rst``).
   * - CR13
     - Magic extracts each switch finger as its own device, 63 a bank and
       126 a comparator, where the plan's time budget counted one device a
       bit. Decks with one switch a unit ran ten times slower a cycle in
       the plan's review.
     - high
     - Not fixed on this landing. signoff extracts the layout itself and
       writes one device a finger, which the project does not set. The
       benches are to be timed on the extracted netlist before their
       decision counts are fixed, as DR7 asks.
     - The decision and power benches are timed on the schematic and on
       the pre-layout netlist, which holds the extracted array's 126
       switch devices (``doc/comparator.rst``). The pre-layout netlist now
       merges each bank's fingers into one device a gate, which halves the
       benches' time and leaves the power figure unchanged. The extracted
       comparator is not timed yet (row katrim:block:comparator_layout).
   * - CR14
     - The array in one row, 75 um long, carried 4.77 fF from the top plate
       to vss, mostly from the open edge of its spine, against 2 fF of
       wiring on dp in the first sizing study's probe (commit c3e7167).
       About 40 ps a fF at ss_cold.
     - high
     - The runs are folded into two rows about one spine, the MSB below and
       the other bits above. The top plate's load besides its plates fell
       to 2.20 fF and the area from 670 to 581 um2. The bank DNL check
       reports that load. The new sizing study puts 2.2 fF on each bank's
       top plate, on the input drains, besides the 2 fF of wiring on every
       inner node. The decision row is re-run on the comparator.
     - ``make checks`` (bank DNL report). The array drawn for the 0.77 fF
       unit carries 3.39 fF on its top plate besides its plates. With it
       the pre-layout netlist takes 960.7 ps at ss_cold, about 5 ps more
       than with the study's 2.2 fF (``doc/comparator.rst``, row
       comparator:spec:decision).
   * - CR15
     - Both checks run on the array cell. They do not see a top plate left
       off dp or dn, unequal banks (0.05 fF between dp and dn is about
       1 mV), a floating dummy ring, or a plate found by its label only. The
       sources land on the tap ring, so a cut of the MSB switch from vss
       must be placed where the substrate does not join it again.
     - medium
     - The checks are to run on the extracted comparator from the nodes
       that carry the banks, now the input drains (DR17),
       with the two banks held equal, and the plate-lift fault beside the
       switch cut.
     - Rows katrim:block:comparator_layout and
       katrim:fault:msb_switch_open.
   * - CR16
     - The ratio check's tolerance, 0.0417 unit of coupling, moves the load
       step by about 0.068 step a bit at this plate load, not 0.042.
     - low
     - The bank DNL check holds the DNL in steps directly, so the ratio
       check stays a check of structure and its documentation says so. The
       dummy ring's share to a plate now counts the plate wiring the sizing
       took, which is the physics the check's comment gives.
     - ``tests/test_capacitor_ratio.py`` and ``tests/test_bank_dnl.py``.
   * - CR17
     - Dropping the common-centroid order leaves gradients uncancelled. A 1 %
       linear gradient end to end was estimated to move the worst DNL by
       about 0.10 step, and a 1 % bowl by about 0.22 step.
     - low
     - No change. The common-centroid form was at +2.05 steps from its
       routing. The upper row's order is the one least moved by a linear
       gradient, and the residual row keeps margin at a step of about
       0.2 mV.
     - The trim bench's DNL at every corner, 0.21 to 0.26 steps on the
       pre-layout netlist, whose array is drawn without the common
       centroid (``doc/benches.rst``).
   * - CR18
     - The plate reset finger was not drawn, so the figures were
       provisional. Its charge lands on the smallest plates hardest, and on
       dp and dn if its gate falls after the preamp reset releases them.
     - medium
     - The last finger of each run now has its own reset gate, on a track
       that reaches only that finger, and the figures above are with it.
       The timing of its gate belongs to the comparator.
     - ``make checks``. The comparator's schematic gates the reset
       fingers from the plate-reset pulse inside the reset phase
       (``doc/comparator.rst``). The trim bench's settling searches put
       the first cycle after a full code is set 0.017 to 0.169 mV from the
       settled trip point, most at ff_hot (``doc/benches.rst``).
   * - CR19
     - The ring side under the drains has no metal1, so the sources return
       through local interconnect along the row. Extraction without
       resistance does not show it.
     - low
     - No change on this landing. The plates settle through it during the
       reset phase. By an estimate at about 13 ohms a square, the middle of
       a 40 um row sits below 1 kOhm from the ring's metal1 corners, a few
       picoseconds with a bit's plate.
     - Not covered yet (row katrim:block:comparator_layout).
   * - CR20
     - The plan still says common-centroid order and one switch device a
       bit, and the first sizing study (commit c3e7167) took 0.14 fF of
       plate wiring.
     - low
     - The plan is the shared document, which the project does not edit.
       Its departures are recorded here and in ``doc/primitives.rst``. The
       new sizing study takes 0.45 fF of plate wiring a unit, as the drawn
       array extracts it.
     - This table.

Findings of the review of the revised plan
------------------------------------------

Probe runs on copies of the project's first sizing study changed the plan
one stage at a time, and the shared design review records what they found
as DR17 to DR22. One reviewer, given the statement of work and the revised
plan, found DR23 to DR27 by hand calculation. The sizing study was then
rebuilt on the revised topology (``doc/sizing.md``), and the figures in the
last columns come from its committed runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - DR17
     - The bank's off-state load on dp and dn, which gate the latch tails,
       delayed the latch output at ss_cold to 871 ps from the buffered
       clock against 485 ps with the bank on the input drains, and spread
       the trim sensitivity by 3.3 between ss_cold and ff_hot.
     - high
     - The banks sit on the input pair's drains, as in the reference
       thesis. This departs from the statement of work's preamp outputs.
     - The placement runs of the sizing study: 900 ps at ss_cold at code
       zero with the banks on the drains against 1418 ps on dp and dn, and
       a sensitivity spread of 1.98 against 3.06. The comparator's
       schematic puts both banks on the input drains, which
       ``tests/test_comparator_schematic.py`` checks.
   * - DR18
     - The first sizing read each bisection trial 50 ps before the end of
       a one-cycle evaluation, before the latch had resolved at ss_cold,
       and put the trip point at code zero at +0.111 mV.
     - high
     - ``katrim.probes.comparator.bisection`` reads a trial only after a
       6 ns evaluation and only once the latch outputs are more than half
       the supply apart, and stops the run with exit code 3 otherwise. A
       trip point at either end of the search stops it as well. Each
       trial is two cycles, the first at the same input, because the
       input drains' nfet reset does not settle in one reset phase.
     - ``tests/test_probe_decks.py`` runs the bisection on behavioural
       latches that resolve, never resolve, resolve only after the read
       and trip outside the search. Every trip point of the study comes
       from it. The decision bench bisects in its control block in the
       same way, and ``tests/test_benches.py`` runs it on behavioural
       comparators that resolve, never resolve, do not switch or are not
       monotonic. The offset, trim and calib benches read each trial only
       once the latch outputs are half the supply apart, and run a trial
       that has not resolved again 1 uV higher and then stop
       (``tests/test_trials.py``).
   * - DR19
     - The decision time was taken from fixed outputs, right only while
       the falling output switches first. A NOR latch read 1303 ps against
       a true 1434 ps.
     - high
     - ``katrim.probes.comparator.later_crossing`` measures both outputs'
       crossings after the clock edge and takes the later, whichever it
       is. A missing crossing fails the run.
     - ``tests/test_probe_decks.py`` holds it on synthetic outputs with
       the rising output last, the falling output last, both port orders,
       a missing crossing and a crossing before the edge. The decision
       runs report the two outputs 25.8 ps apart at ss_cold.
   * - DR20
     - The offset run drew mismatch in the input pair alone, with its
       drains 0.3 V below the supply, and left out the stacked pair.
     - high
     - ``katrim.probes.offset.preamp_offsets`` draws both pairs in one run
       of 200 samples with seed 1, the input drains at the level the bias
       run finds, each sweep 10 Pelgrom sigmas wide. The stacked pair's
       referral to the input comes from two trip runs with its gate 5 mV
       above and below dn, and a direct transient Monte Carlo of 40 whole
       comparators at tt and ss_cold checks the result. The referral came
       out at 0.40 to 0.42, not the plan's 0.1 to 0.15, so the stacked pair
       grew from 2/0.15 to 6/0.15 um, which brought the whole preamp's
       sigma at ss_cold from about 12 mV to 3.97 mV.
     - ``tests/test_offset.py`` (a missing or garbled sample fails, the
       same run without the stacked pair's mismatch gives a smaller sigma,
       a hand value of the combination in both signs). The direct runs
       agree with the two-pair runs within 6 %, inside their 11 % of
       statistical error. The calib bench draws mismatch in the whole
       comparator (``doc/monte_carlo.md``).
   * - DR21
     - The first sizing left 0.097 mV between the trip points after
       full-scale decisions of either sign at ss_hot, and stronger clock
       drives raised it to 0.276 mV.
     - high
     - Equalizers join the input drains and dp to dn during reset. The
       study added an nfet equalizer on the input drains, 1 um latch reset
       nfets and a second inverter before each output's pull-down, each
       after a probe run that left 0.11 to 0.2 mV of memory without it.
     - The memory runs: at most 0.02 mV at every corner at code zero and
       at full code at ss_cold and ff_hot, and no wrong decision in either
       order or with the sign repeated. The decision bench's wrong count
       is 0 at every corner on the schematic and on the pre-layout netlist
       (``doc/comparator.rst``).
   * - DR22
     - Plate-reset fingers on the first clock inverter loaded it by the
       number of deselected bits, and the buffered clock edge moved from
       139.5 ps at code zero to 126.6 ps at full code.
     - medium
     - The pulse chain and all twelve plate-reset NANDs hang on the first
       clock inverter's output at every code, and the code only sets the
       NANDs' other input.
     - ``tests/test_sizing.py`` holds every device gated by a clock or
       pulse net equal at codes 0, 1, 21, 63 and -63, which the first
       sizing's probe fails. The decision runs at ss_cold put the buffered
       edge within 0.10 ps at codes 0, 63 and -63.
   * - DR23
     - A plate-reset finger that opens as the evaluation starts leaves its
       charge on a floating plate once a deselected bit, so the step from
       31 to 32 loses four kicks and turns negative at ss_cold.
     - high
     - The fingers take a pulse started by the clock's falling edge from
       an odd inverter chain, and their gates fall 155 to 608 ps before
       the rising edge, while the drain resets and equalizers are still
       on. A probe run with a 0.5 um chain, whose gates fell into the
       evaluation at the slow corners, gave a step of -0.96 mV from 15 to
       16 at ss_cold.
     - The pulse runs, and the trip runs at ss_cold and ff_hot, where the
       steps from 7 to 8, 15 to 16, 31 to 32, 47 to 48 and 55 to 56 of
       both signs are positive. The trim bench measures all 126 steps at
       every corner, and the project goal on the least step holds it above
       zero. The least step is 0.298 mV at ss_cold.
   * - DR24
     - The fastest combination drew about 470 uW at ff_hot, and the
       coverage target leaves 10 to 35 uW for the tail gate, resets,
       buffer and latch.
     - high
     - Not fixed. The sizing study rebuilt the budget line by line and
       recorded three attempts, the self-timed stop among them, and none
       meets the limit. The lock now marks the power row out of reach in
       this topology (DR32).
     - The budget and attempts of ``doc/sizing.md``, 704 uW at ff_hot for
       the chosen sizes, and row comparator:spec:power.
   * - DR25
     - Twelve plate-reset drives toggle at code zero against six at full
       code, so code zero can draw 8 to 41 uW more.
     - medium
     - The power runs take the worse of code zero and full code, as the
       revised lock does.
     - ``tests/test_sizing.py`` picks the worse code with unequal values
       in both orders. The power runs give 842 uW at code zero against
       808 uW at full code at ff_hot. The power bench runs code zero and
       full scale of each sign and prints the worst. On the pre-layout
       netlist at ff_hot full code is the worse by 6.5 uW
       (``doc/comparator.rst``).
   * - DR26
     - 715 ps was the fastest combination before extraction, not one deck,
       and the power trades add 75 to 165 ps, so a latch-tail goal at the
       750 ps target would fail the design without the fault.
     - medium
     - Not fixed on this landing. The next issue runs one ss_cold deck
       with the chosen trades and sets the goals from it.
     - Rows katrim:fault:latch_tail_shrunk and comparator:spec:decision.
   * - DR27
     - The stacked pair regenerates before the latch does, so the period
       formula with the latch's tau alone and the slope of the whole
       overdrive sweep describe different pairs.
     - medium
     - The study computes C/gm of both pairs at held metastable points
       and a period for each with the other stages' measured delays.
     - The regeneration table of ``doc/sizing.md`` and the period's hand
       value in ``tests/test_sizing.py``. At ss_cold the latch's tau is
       825 ps and the stacked pair's 17.6 ps. The tau bench fits over the
       smallest overdrives and prints where the slope comes nearer the
       stacked pair's C/gm (``doc/benches.rst``).

Findings of the review of the revised topology
----------------------------------------------

The sizing study departed from the revised plan in the equalizer on the
input drains, the output stage's pull-down, the plate-reset drive, the
stacked pair's size and the bisection's trial. One reviewer was given the
specification, the plan, its review and a list of those changes with the
study's figures, and no code. It rebuilt the clock buffer and pulse chain
and the core without banks or output stage in its own decks, ran them at
the five corners and at two points off the specified ones, and worked the
rest by hand. Its figures below are from its own decks, whose unstated
sizes it assumed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - CR21
     - Power is 842 uW at ff_hot against the 300 uW limit. The plate reset
       alone takes 171 uW, about 87 fF switched a cycle, most of it
       wiring.
     - high
     - Taken in part. One line now carries the pulse to the reset fingers
       of bits 3 to 5 of both banks, and bits 0 to 2 keep their NANDs,
       because with bits 1 and 2 on the line the step from 7 to 8 at
       ff_hot came out 0.909 mV against 0.742 mV for the first step
       (RV13). The plate line draws 127 uW at code zero at ff_hot, and
       the whole probe 704 uW. A bank with pfet switches to vdd and no
       pulse would save about 120 uW, but its plates settle only by
       leakage and it was rejected (DR28). The lock marks the power row
       out of reach after the study's three attempts (DR32).
     - Budget at ff_hot and the attempts of ``doc/sizing.md``, whose
       closing paragraph is written from the attempts' figures, and row
       comparator:spec:power.
   * - CR22
     - The decision at ss_cold is 951 ps at full code before extraction,
       49 ps under the limit, where about 1.2 fF on dp and dn uses up the
       margin. The reviewer's core took 716 ps to the latch outputs with
       the 6/0.15 um stacked pair against 623 ps with 2/0.15 um.
     - high
     - The combined ss_cold deck of the power trades takes 985 ps at
       code -63, and the decision goal at ss_cold sits at the 1000 ps
       limit, which the latch-tail fault's 1315 ps fails. The 6/0.15 um
       stacked pair is kept, since the coverage margin is 11 % with it.
       The decision row on the extracted netlist judges the rest.
     - Decision and goals sections of ``doc/sizing.md`` and rows
       comparator:spec:decision and katrim:block:comparator_layout.
   * - CR23
     - The bit-5 reset gate falls 155 ps before the rising edge at
       ss_cold. A slowdown of 13 to 18 % in the chain, such as extracted
       wiring on it and on the gate lines, puts the finger's opening at
       the edge, where DR23 returns.
     - medium
     - No change in the study. The pulsed bank stays, since the
       unpulsed pfet form leaves the plates floating (DR28), so the
       margin is reported at every corner and the layout must re-run it
       with extracted wiring.
     - The pulse runs of ``doc/sizing.md`` and row
       katrim:block:comparator_layout.
   * - CR24
     - Only the carries from 15 to 16 and 31 to 32 were reported. The
       count of deselected reset fingers also jumps at 3 to 4, 7 to 8, 47
       to 48 and 55 to 56, where the step is smaller.
     - medium
     - The trip runs at ss_cold and ff_hot now include the carries from
       7 to 8, 47 to 48 and 55 to 56 of both signs. The trim bench runs
       all 126 steps.
     - The carry table of ``doc/sizing.md`` and the trim bench, whose
       least step over all 126 is 0.298 mV at ss_cold (``doc/benches.rst``).
   * - CR25
     - The coverage margin used the two-pair sigma only. The direct runs'
       4.2 mV makes the target 18.9 mV against a 19.2 mV range, inside the
       11 % statistical error of 40 samples, with the layout's systematic
       offset still to come.
     - medium
     - The coverage target takes the larger sigma of the two methods. The
       unit rose to 0.77 fF under the plan's 0.75 mV step target, which
       the residual budget allows with a majority of 53 (RV12), and the
       least range is now 21.3 mV against a 19.2 mV target.
     - The trim section of ``doc/sizing.md``, trim_cover on 40 samples at
       three corners and ``make mc`` (``doc/monte_carlo.md``). The
       pre-layout netlist's least range is 23.3 mV at ss_cold. A 14 %
       smaller unit, tried to meet the step target, missed trim_cover on
       one of the 40 samples (``doc/comparator.rst``, Unit and step
       target).
   * - CR26
     - The reviewer's core gave a referral of -0.38 for 6/0.15 um and
       -0.58 for 2/0.15 um, and a hand estimate of about 0.4, so the
       plan's 0.1 to 0.15 is wrong and the referral depends on the size.
     - low
     - The plan is the shared document and is not edited here. The
       report gives the referral at each corner for the chosen size.
     - The offset section of ``doc/sizing.md``.
   * - CR27
     - With the measured referral the stacked pair's noise is about four
       times the plan's share, about 210 uV at 125 °C by the reviewer's
       estimate, and trnoise on the input pair alone would not see it.
     - medium
     - The study bounds it at 66 to 124 uV and adds it to the input
       pair's. The noise bench's density holds it, referred to the input
       at mid-integration, where it makes up 6 to 9 % of the density
       (CR5).
     - The noise section of ``doc/sizing.md``, the noise bench and the
       device shares of ``studies/noise_window``.
   * - CR28
     - Kickback behind 1 kOhm reached 25 mV at tt and 32 mV at ff_cold in
       the reviewer's core for 1 mV after full scale, against the 5 mV
       stretch row, mostly through the input pair's gate-drain overlap.
     - low
     - No change. The study ran no kickback deck. The row is stretch and
       is to be printed unmet where it misses. A self-timed stop limits
       the drain swing and is to be measured for kickback.
     - The kickback bench, which measures 52.2 mV at tt and 66.6 mV at
       ff_cold on the schematic, both at full scale
       (``doc/benches.rst``).
   * - CR29
     - With a tau near 37 ps at ss_cold, p_err is about 1e-3 at a 951 ps
       decision, far above 1e-9.
     - low
     - No change. The plan already expects the stretch row to miss at
       ss_cold.
     - The metastability row, missed at ss_cold with 2.5e-3 on the
       schematic (``doc/benches.rst``).
   * - CR30
     - The benches' bisection is not bound to two cycles a trial, and on
       silicon the first decision after the clock starts can be off by up
       to about 2.5 mV, which the memory figure does not cover.
     - medium
     - The probe's bisection, which the benches are to take, runs two
       cycles a trial. The bench rows and the datasheet row now say so.
       The offset, trim and calib benches run all their trials in one
       transient in the trial harness instead, so the clock never stops
       and no trial is the first decision after it starts.
     - The trial harness (``doc/benches.rst``) and rows
       katrim:step:calibration and katrim:view:datasheet.
   * - CR31
     - No failure found in the output stage. Each latch output now drives
       one inverter input whatever the held state, and the losing latch
       output rose at most 0.36 V at 1 mV. The stage costs about 30 ps.
     - low
     - No change.
     - The decision runs' stage table in ``doc/sizing.md``.

Findings of the review of the power trades
------------------------------------------

The sizing study took up the power row (``doc/sizing.md``, Power and
Attempts at the power row). It put the reset fingers of the upper bits on
one plate-reset line, tried a self-timed stop of the preamp and left it
out, shrank the output stage, the latch and the inner pfet equalizer,
split the wiring estimate between routed nets and nets inside a stage,
raised the step target to 0.75 mV with a majority count for the
calibration, and recorded three attempts. One reviewer was given the
specification, the plan and a description of those changes with the
probe figures known at the time, and no code. It ran no deck. Its
findings are below, and the figures in the last two columns come from the
committed runs of ``make sizing``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - RV12
     - The raised step closes the residual sum only with almost no DNL.
       With 290 uV of noise a majority of 21 leaves about 5 uV for DNL,
       and the raise gains nothing unless the input pair shrinks.
     - high
     - The study now measures the DNL as the largest distance of any
       step from its corner's mean, 0.102 mV, and takes the least odd
       majority that closes the sum, 53, which goes to the calibration
       in ``katrim/sizing_result.toml``. The sum is then 0.998 mV. The
       raise is kept because the ss_cold range is only about 29 times
       the largest ff_hot step, so no unit gives both 19.2 mV of range
       and a 0.6 mV step. The reviewer's point that the yield per sample
       needs a z nearer 3.3 than 3.09 is left to the calibration's noisy
       model, which sets the count.
     - Trim section of ``doc/sizing.md``, the tests of the noise error
       and the majority count in ``tests/test_sizing.py``, and row
       katrim:step:calibration.
   * - RV13
     - The reset fingers that open on floating plates do not add up to a
       binary count, and the halved inner pfet equalizer may no longer
       clear their kicks, which would show as DNL at the carries and as
       memory.
     - high
     - Measured. The carries at ss_cold and ff_hot stay within 0.1 mV of
       their corner's mean step and positive, and the memory is at most
       0.056 mV, at full code at ss_cold. A 4 um inner pfet equalizer
       cut the ss_cold range to 19.9 mV in probe runs and did not speed
       the decision. The runs did find a DNL from the line itself, which
       left a selected bit 1 or 2 with its reset finger off, and bits 0
       to 2 keep their NANDs for it.
     - Carry and memory tables and the long-line runs of
       ``doc/sizing.md``, and the trim bench's 126 steps at every corner
       (``doc/benches.rst``).
   * - RV14
     - The ss_cold decision has about 2 % in hand before extraction. The
       worst code must be quoted, and the 0.5 fF on nets inside a stage
       joins cells that are generated apart.
     - high
     - The study quotes the slowest of codes 0, 63 and -63, 985 ps at
       -63. With 2 fF on the nets inside a stage the decision is
       1029 ps, over the limit, so the layout must place each drive
       inverter and buffer beside the device it drives and the pulse
       chain in one cell. The decision row on the extracted netlist
       judges it.
     - Attempts table of ``doc/sizing.md`` and rows
       comparator:spec:decision and katrim:block:comparator_layout.
   * - RV15
     - The lines do not add up to the total, and with the bank's
       off-state load rising as the plates go below ground, full code
       may now be the worse code.
     - high
     - The budget table charges each switched node to its line and
       leaves 3 to 27 uW a line unexplained at ff_hot, most of it on the
       clock and preamp lines. Full code and code zero now differ by
       1 uW at ff_hot (703 against 704 uW) and full code is the worse
       one at ff_cold. The plate wiring of 0.45 fF a unit is the drawn
       array's and is left to the layout. The power row is out of reach
       in this topology (DR32), and its best figure is to come from the
       extracted netlist.
     - Budget at ff_hot in ``doc/sizing.md``, the hand calculation of
       the clock line in ``tests/test_budget.py``, and row
       comparator:spec:power.
   * - RV16
     - The pulse may be a runt at ff_hot, where a 32-unit plate then does
       not settle, and a plate that drifts over thousands of cycles was
       not checked.
     - medium
     - The pulse runs give 171 ps of pulse width at ff_hot with the last
       reset gate falling 654 ps before the rising edge, and the plate
       levels repeat within 0.03 mV from cycle to cycle there. No run
       covers thousands of cycles, which is left to the trim bench on
       the layout. A plate that is reset in every reset phase has no
       slow drift to settle, which is why the pulsed form was kept over
       the pfet bank with floating plates (DR28).
     - Plate reset table of ``doc/sizing.md``, the trim bench's settling
       searches after 100 cycles at each full code (``doc/benches.rst``)
       and row katrim:block:comparator_layout.
   * - RV17
     - The metastability stretch row misses by about six orders at
       ss_cold.
     - medium
     - No change. CR29 already records the miss.
     - The metastability row, missed at ss_cold with 2.5e-3 on the
       schematic (``doc/benches.rst``).
   * - RV18
     - Leaving out the self-timed stop departs from the plan, which calls
       it part of the design.
     - medium
     - The plan is the shared document and is not edited here. Attempt 1
       carries the stop, with no memory and no wrong decision at any
       corner, and shows it adds 47.5 uW on the logic line against
       9.6 uW saved on the preamp line and 157 ps at ss_cold, because
       the input drains have fallen to 230 mV or less before the latch
       has risen by a tenth of the supply. The lock names it as the
       first of the three attempts on the power row.
     - Self-timed stop section of ``doc/sizing.md``.
   * - RV19
     - The one plate-reset line serves both banks, so it crosses the
       symmetry axis, where it adds capacitance and may couple unequally
       into the drains.
     - low
     - The layout must route it on the axis away from the input pair
       with symmetric branches, and the power row on the extracted
       netlist counts its capacitance.
     - Row katrim:block:comparator_layout.

Findings of the review of the bank and power change
---------------------------------------------------

A change to the plan replaced the pulsed plate reset by pfet switches
from the plates to vdd, with a bleeder on each plate, and spent the
decision time it freed on a smaller front end. It was measured on copies
of the sizing study's probe and reviewed by one reviewer with the
requirements, the lock, the plan, the change and the sizing report. The
change was withdrawn. The plan keeps the pulsed nfet bank, and the lock
now marks the power row out of reach with the sizing study's three
attempts. The failing cases below are the shared design review's, from
its own probe runs, which this project has not repeated. The last two
columns say what the project does and which of its tests or runs carry
each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - DR28
     - A pfet bank with no pulse leaves each deselected plate floating,
       and leakage settles it over about 150 cycles at ff_hot, 1500 at
       ss_hot and about a millisecond at ss_cold, moving the full-code
       trip point by 0.2 to 0.5 mV. A long-channel bleeder that settles
       the 1.4 fF bit-0 plate within 20 ns hangs about 31 fF of channel on
       it, which leaves bit 0 with 5 % of its weight, the range at
       ss_cold at about 12.5 mV against 19.2 mV needed and the step from
       31 to 32 at about 20 mean steps. A bleeder made of an off device
       keeps the weights but takes 115 ns to 1.3 ms to settle.
     - high
     - The bank keeps the pulsed nfet form of the schematic, in which
       each deselected plate goes back to vss through an eighth of its
       own switch fingers in every reset phase.
     - The pulse runs of ``doc/sizing.md`` (Plate reset), whose plate
       levels move by at most 1.4 mV over two cycles at ss_cold and
       0.025 mV at ff_hot. The trim bench's ranges and all 126 steps at
       every corner (``doc/benches.rst``).
   * - DR29
     - With plates that settle by leakage, every bench would need a
       warm-up after each code change. 64 cycles cost about 30 times the
       two-cycle trial that follows them, and the calibration, its proof
       and the trim bench would take about 750 CPU minutes a landing,
       where the plan's time budget gives all benches 80.
     - high
     - No warm-up. The pulsed bank defines each plate within one reset
       phase, so the benches change the code and go on with two cycles a
       trial.
     - The bench times per corner in ``doc/comparator.rst``, on the
       schematic and on the pre-layout netlist. The timing of the benches
       on the first extracted comparator, which sets their counts (DR7),
       waits for the layout (row katrim:block:comparator_layout).
   * - DR30
     - The largest step of 0.742 mV, the DNL of 0.102 mV and the noise
       error of a majority of 53, 0.154 mV, already sum to 0.998 mV, so a
       drift allowance for settling plates would take the residual over
       its 1 mV limit.
     - medium
     - No drift term, because the pulsed bank does not drift. The
       calibration takes the sizing study's majority of at least 53
       decisions a trial, and its noisy model of the search sets the
       final count.
     - The residual budget in the trim section of ``doc/sizing.md`` and
       ``tests/test_sizing.py``. The calibration's model with noise and
       its noisy run at tt are not built yet (row
       katrim:step:calibration).
   * - DR31
     - The bank levers freed 34 ps on the probe, and the pre-layout
       netlist already takes 961 ps at ss_cold. The range at ss_cold meets
       the coverage need only down to a front-end scale of about 0.9,
       worth about 35 uW, and a front end small enough for 450 uW would
       take the probe to about 1060 ps.
     - high
     - The front end is not scaled. The decision margin at ss_cold is
       kept for the layout's wiring.
     - The decision bench at ss_cold, 960.7 ps on the pre-layout netlist
       (``doc/comparator.rst``). The same bench on the extracted netlist
       and the calibration bench's coverage at ss_cold are not built yet
       (rows comparator:spec:decision and comparator:spec:trim_cover).
   * - DR32
     - The out-of-reach mark is a key of the power row in the locked
       limits file. The project's copy must equal the lock, so the
       project could not add it, and the change had dropped the sentence
       that keeps the unmet row on the pending list.
     - medium
     - The lock carries the mark on the power row with the three
       attempts, and the project's copy was taken from it unchanged. The
       power row stays on ``signoff/pending`` with its best figures and
       the three attempts, and the sizing report's closing paragraph on
       power is written from the attempts' figures.
     - signoff's lock check, which passes on this copy, and its spec
       group, which keeps the power row open on its pending row. The
       closing paragraph's tests in ``tests/test_sizing.py``.
