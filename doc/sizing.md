# Sizing study

This report is written by `katrim/sizing.py` (`make sizing`) from the figures it saves in `doc/sizing_runs.json`, and all three are committed. Do not edit it by hand. Each figure names the run that made it. A run is one ngspice deck in `build/sizing/RUN/`, written by the study from the probe comparator of `katrim/probes/comparator.py` and run in batch with one thread. The decks are plain SPICE on the kit's models. The trim capacitors, the plate wiring and the fixed wiring loads are ideal capacitors in them, every transistor is a kit device, and none of these decks is a signed-off block.

## Design

The probe comparator is the revised plan's double-tail design. A two-inverter clock buffer drives the preamp's tail, resets and equalizers. The input pair integrates on its drains, drain_p and drain_n, which an nfet from the supply resets to a threshold below it, and a stacked cross-coupled nfet pair on those drains regenerates onto dp and dn, which pfets reset to the supply. Equalizers join the two input drains and join dp to dn during reset. The latch has its tail pfets, gated by dp and dn, next to its outputs and its cross-coupled pfets at the supply. Each output is pulled up through one inverter from its own latch output and pulled down through two from the other, and a weak cross-coupled pair holds both through the reset phase. Each output carries 25.0 fF.

Each input drain carries a six-bit bank of 2^k units of 0.77 fF, each unit's plate with 0.45 fF of wiring to vss as the drawn capacitor array extracts it, over one nfet switch of 2^k fingers of 0.42/0.15 um. The side is decoded before the banks, so a positive code loads the p side and a negative one the n side. A pulse started by the clock's falling edge, from an odd chain of inverters on the first clock inverter's output, returns each deselected plate to vss through 12.5 % of its bit's own fingers, and at least one. One line carries the pulse to the reset fingers of bits 3 to 5 in both banks (CR21). A selected bit's other fingers hold its plate on vss, so the pulse on its reset fingers changes nothing there. The reset fingers of bits 0 to 2 take a NAND of the inverted decode and the inverted pulse, which keeps them on while the bit is selected. The chain, the line and the NANDs hang on the clock path whatever the code.

Nets that run between stages carry 2 fF of wiring each, the plate-reset line that many for each bank, and nets that stay inside one stage (the pulse chain, the latch's middle nodes, the drive inverters' outputs) 0.5 fF. Each bank's top plate carries 2.2 fF more, the drawn array's load besides its plates. The first revised study put the routed figure on every inner node, and the attempts below give what that estimate costs.

The study departs from the plan in the places below. The NANDs of bits 1 and 2 rest on the study's own runs, and the others on probe runs made on copies of this probe while the study was set up, which are not part of `make sizing`. Each was kept because the plan's form failed a target there.

- The input drains have an nfet equalizer of 8 um, gated by the first clock inverter's output, beside the 2 um pfet one. At ss_cold the drains reset to about 0.75 V, where the pfet barely conducts. Without the nfet, a full-scale decision left 0.13 mV in the next one at ss_cold, and the trim transfer turned back at the carries from 15 to 16 and from 31 to 32. With a 4 um nfet the range at ss_cold fell from 20 to 13 mV in probe runs, because the more heavily loaded drain then resets lower and starts its fall ahead.

- Each output's pull-down nfet is gated through a second inverter instead of by the other latch output itself. Gated directly, the held output's Miller charge favoured the last decision, 0.11 mV at ss_hot.

- The stacked pair is 6/0.15 um, not 2/0.15 um. The referral runs below put its offset at the input at about 0.4 of its own, not the plan's 0.1 to 0.15, because the input pair builds only about 1.5 times the input on its drains before the stacked pair takes over. With 2/0.15 um the whole preamp's sigma was about 12 mV at ss_cold, three times what the trim range covers. Larger pairs (8/0.15, 4/0.3 and 8/0.3 um) cut it further but took 1045 to 1216 ps at ss_cold.

- The latch's reset nfets are 1 um. With 0.42 um they did not clear the latch outputs within the reset phase at ss_hot, which left 0.2 mV of memory there.

- The largest bits reset their plates through an eighth of their own fingers, four for bit 5, where the plan takes one finger a bit, to give a plate of 32 units a shorter settling time within the shortest pulse, at the fast corners. In probe runs on these sizes, one finger a bit saved 9 uW at ff_hot but left 0.11 mV of memory at ss_hot and the bit 5 plate 0.25 V above vss at ff_hot as the evaluation started.

- Bits 1 and 2 keep their NANDs, where the reviewer's proposal put every bit but bit 0 on the line. A selected bit on the line has its reset finger off during the evaluation, which leaves bit 1 with half of its fingers on and bit 2 with three quarters, and their plates then follow the drain's fall less closely. The long-line runs (`long_line_trip_ff_hot_code_K`) put the line on bits 1 to 5, and the step from 7 to 8 at ff_hot came out 0.909 mV against 0.742 mV for the first step. With the NANDs on bits 0 to 2 the same steps are 0.724 and 0.742 mV.

- A bisection trial is two cycles long, the first at the same input. The nfet reset charges the input drains in weak inversion and does not settle in one reset phase, so a trial started from the operating point put the trip point at full code 2.5 mV away from where repeated decisions put it at ss_cold. A trial is read after a 6 ns evaluation, only once the latch outputs are more than half the supply apart. A trial that has not resolved runs once more 1 uV higher, because within about 20 nV of its trip point the latch at ss_cold takes longer than the evaluation to resolve, and a trial still unresolved then stops the run (DR18). One of the direct runs at ss_cold landed that close in a study run before the second try was added.

### Sizes

Widths and lengths in um, capacitances in fF.

| size | value |
|---|---|
| input_width | 24.0 |
| input_length | 0.35 |
| input_fingers | 6 |
| tail_width | 16.0 |
| tail_fingers | 16 |
| stacked_width | 6 |
| stacked_length | 0.15 |
| drain_reset_width | 1 |
| inner_equalizer_width | 2 |
| inner_equalizer_n_width | 8 |
| reset_width | 1 |
| outer_equalizer_width | 2 |
| latch_tail_width | 4 |
| latch_p_width | 4 |
| latch_n_width | 1 |
| latch_n_length | 0.15 |
| latch_reset_width | 1 |
| clock_first_n_width | 3 |
| clock_first_p_width | 6 |
| clock_second_n_width | 4 |
| clock_second_p_width | 8 |
| drive_inverter_n_width | 0.84 |
| drive_inverter_p_width | 1.68 |
| drive_buffer_n_width | 0.42 |
| drive_buffer_p_width | 0.84 |
| output_n_width | 1.5 |
| output_p_width | 4 |
| hold_n_width | 0.42 |
| hold_p_width | 0.42 |
| hold_length | 0.5 |
| pulse_stages | 3 |
| pulse_n_width | 0.42 |
| pulse_p_width | 0.84 |
| pulse_length | 0.3 |
| plate_gate_n_width | 0.42 |
| plate_gate_p_width | 0.42 |
| plate_gate_length | 0.15 |
| unit_cap | 0.77 |
| unit_plate_cap | 0.45 |
| switch_width | 0.42 |
| switch_length | 0.15 |
| reset_share | 0.125 |
| plate_drive | line |
| line_from_bit | 3 |
| pulse_driver_n_width | 0.84 |
| pulse_driver_p_width | 1.68 |
| stop_width | 0 |
| stop_gate_n_width | 0.42 |
| stop_gate_p_width | 0.84 |
| wiring_cap | 2 |
| local_wiring_cap | 0.5 |
| bank_top_cap | 2.2 |
| load_cap | 25.0 |
| bank_node | drain |

## Preamp

The bias runs (`input_CORNER`) hold dp and dn 0.3 V below the supply with the tail on and the inputs at the common mode, and the input drains settle where the stacked pair carries the input pair's current. gamma is the input device's drain current noise at 1 GHz over 4kT gm. The gain runs (`preamp_CORNER`) clock two cycles with +1 mV at code zero and measure the second. The stacked pair takes over when the common mode of dp and dn has fallen by a tenth of the supply, and the latch when its leading output has risen by a tenth. The integration time runs from the buffered clock to the latch's take-over. The drain gain is the difference on the input drains at the stacked pair's take-over over the input, and A the difference on dp and dn at the latch's. The capacitances come from AC runs at the bias point (`node_CORNER`), bank and wiring included.

| corner | drain reset (mV) | drain at bias (mV) | Id (uA) | gm (uS) | Id/gm (mV) | stacked gm (uS) | gamma | integration (ps) | drain gain | A | C drain (fF) | C dp (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1007 | 481 | 389 | 3314 | 117 | 2329 | 1.51 | 213 | 1.41 | 259 | 58.6 | 14.6 |
| ss_hot | 813 | 386 | 194 | 1890 | 102 | 1449 | 1.62 | 348 | 1.49 | 140 | 63.0 | 15.0 |
| ss_cold | 752 | 384 | 118 | 1894 | 62.1 | 1460 | 1.55 | 534 | 1.65 | 527 | 61.3 | 14.3 |
| ff_hot | 1274 | 593 | 683 | 3639 | 188 | 2508 | 1.44 | 130 | 1.21 | 78.8 | 55.5 | 15.5 |
| ff_cold | 1207 | 580 | 751 | 5368 | 140 | 3266 | 1.4 | 126 | 1.2 | 267 | 54.6 | 14.5 |

## Regeneration and clock period

Two pairs regenerate in turn. The tau runs hold each at a metastable point and inject a differential AC current at its two nodes. Half the differential admittance is -g + jwC, and tau = C/g. The latch runs (`tau_latch_CORNER`) hold dp and dn at 0 V, so both latch tails are fully on. The stacked pair's runs (`tau_stacked_CORNER`) feed dp and dn 0.3 V below the supply through inductors and ground the input drains at the test frequency through large capacitors, with the tail on. Only node voltages are read.

Each pair's period is T_CLK = 2 (tau ln(VDD/V_XY0) + the other stages' delays). For the stacked pair V_XY0 is the drain difference at its take-over for 1 mV, and the other stages are the buffer, the integration up to that take-over and the path from dn at half supply to the later output. For the latch V_XY0 is A times 1 mV, at most half the supply, and the other stages are the buffer, the integration and the path from the latch output at half supply to the later output. The delays come from the gain runs and from the decision runs at code zero, and the last column is twice the decision time, the period that the decision runs imply.

| corner | stacked gm (uS) | stacked C (fF) | stacked tau (ps) | V_XY0 (mV) | T_CLK (ps) | latch gm (uS) | latch C (fF) | latch tau (ps) | V_XY0 (mV) | T_CLK (ps) | twice the decision (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2099 | 23.2 | 11.1 | 1.41 | 948 | 478 | 25.1 | 52.6 | 259 | 1075 | 1009 |
| ss_hot | 1345 | 23.2 | 17.2 | 1.49 | 1420 | 321 | 28.2 | 87.7 | 140 | 1789 | 1607 |
| ss_cold | 1357 | 22.6 | 16.6 | 1.65 | 1540 | 33.8 | 20.5 | 606 | 527 | 3042 | 1878 |
| ff_hot | 2201 | 24.3 | 11.0 | 1.21 | 773 | 718 | 26.5 | 36.9 | 78.8 | 875 | 751 |
| ff_cold | 2829 | 23.5 | 8.3 | 1.2 | 669 | 765 | 23.4 | 30.6 | 267 | 698 | 668 |

The stacked pair's gates have full overdrive while dp and dn are still high, so its tau is short at every corner. At ss_cold the latch sits below threshold at its metastable point, and its tau is several hundred picoseconds. There the period formula with the latch's tau overstates the period, because dp and dn are already far apart when the latch takes over, and the decision runs follow the stacked pair instead. The tau bench's fit of the latch's tau must therefore use the smallest overdrives only (DR27).

## Offset

The offset runs (`offset_CORNER`) put 200 copies of the preamp's two pairs in one deck on the corner's mismatch models with seed 1. Each copy holds its input drains at the level the bias run found and finds the input difference that balances the input pair's drain currents, and the gate difference that balances its stacked pair's currents with their sources at that level. The referral runs (`raised_CORNER` and `lowered_CORNER`) bisect the trip point with the p side's stacked gate 5 mV above and below dn, and the move over the span is the stacked pair's referral to the input. Each sample's whole offset is its input pair's offset plus its stacked pair's, referred.

| corner | drain held at (mV) | input pair sigma (mV) | stacked pair sigma (mV) | referral | stacked share at the input (mV) | whole sigma (mV) | mean (mV) | largest (mV) | expected largest of 40 (mV) | expected largest of 500 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 481 | 2.02 | 7.82 | -0.43 | 3.38 | 4.1 | -0.2 | 10.4 | 9.96 | 13.3 |
| ss_cold | 384 | 2.02 | 7.71 | -0.46 | 3.58 | 4.27 | -0.21 | 10.8 | 10.4 | 13.8 |
| ff_hot | 593 | 2.05 | 7.95 | -0.42 | 3.33 | 4.08 | -0.2 | 10.4 | 9.9 | 13.2 |

As a second method, the direct runs (`direct_CORNER_seed_K`) bisect the trip point of 40 whole probe comparators at tt and at ss_cold on the mismatch models, 4 to a deck with seeds from 101, every device drawing its own mismatch. A sigma from 40 samples carries a statistical error of about 11.3 %.

| corner | direct sigma (mV) | from the two pairs (mV) | ratio | direct mean (mV) | direct largest (mV) |
|---|---|---|---|---|---|
| tt | 3.93 | 4.1 | 0.959 | 0.28 | 7.85 |
| ss_cold | 4.21 | 4.27 | 0.987 | 0.33 | 8.01 |

## Noise

The input pair's noise integrated on its drains is 4kT gamma/(A C) with A = gm t/C the gain of plain integration, so 4kT gamma/(gm t), with gm from the bias run and t the integration time of the gain run. The stacked pair's own noise is bounded the same way from its gm at the bias point and the same time, with the input device's gamma, and referred to the input by the referral of the offset runs. The two add in power. The regeneration of the stacked pair amplifies its own noise as much as the signal, so no credit is taken for it. The noise bench places both.

| corner | temperature (°C) | input pair (uV rms) | stacked pair bound (uV rms) | total (uV rms) | to the limit | to the target |
|---|---|---|---|---|---|---|
| tt | 27.0 | 188 | 97.0 | 212 | +58 % | +40 % |
| ss_hot | 125 | 233 | 124 | 263 | +47 % | +25 % |
| ss_cold | -40.0 | 140 | 74.2 | 159 | +68 % | +55 % |
| ff_hot | 125 | 259 | 131 | 290 | +42 % | +17 % |
| ff_cold | -40.0 | 164 | 87.5 | 185 | +63 % | +47 % |

## Trim bank

The trip runs (`trip_CORNER_code_K`) bisect the trip point at signed codes, each trial two cycles at the same input, and the decision runs give code zero's. At every corner they run codes +-1 and +-63, and at ss_cold and ff_hot, where the range is least and the step greatest, also both codes of the carries below, where the count of deselected reset fingers jumps. A step is the move of the trip point away from code zero, so a negative step is a transfer that turns back. The sensitivity runs (`extra_CORNER`) add 1 fF on drain_p at code zero.

| corner | sensitivity (mV/fF) | step +1 (mV) | step -1 (mV) | mean step (mV) | range + (mV) | range - (mV) |
|---|---|---|---|---|---|---|
| tt | 1.65 | 0.557 | 0.557 | 0.49 | 30.9 | 30.9 |
| ss_hot | 1.3 | 0.427 | 0.427 | 0.372 | 23.5 | 23.5 |
| ss_cold | 1.09 | 0.371 | 0.39 | 0.338 | 21.3 | 21.3 |
| ff_hot | 2.25 | 0.742 | 0.742 | 0.659 | 41.5 | 41.5 |
| ff_cold | 2.04 | 0.724 | 0.724 | 0.622 | 39.2 | 39.2 |

| carry | ss_cold + (mV) | ss_cold - (mV) | ff_hot + (mV) | ff_hot - (mV) |
|---|---|---|---|---|
| 7 to 8 | 0.371 | 0.371 | 0.724 | 0.705 |
| 15 to 16 | 0.371 | 0.353 | 0.686 | 0.687 |
| 31 to 32 | 0.334 | 0.334 | 0.649 | 0.649 |
| 47 to 48 | 0.315 | 0.316 | 0.594 | 0.594 |
| 55 to 56 | 0.315 | 0.315 | 0.575 | 0.575 |

The largest step is 0.742 mV (ff_hot step negative), against the plan's 0.6 mV target. The plan lets the target rise to 0.75 mV where the largest step, its DNL and the calibration's noise error stay under the residual limit. The DNL here is the largest distance of any step from its corner's mean step, 0.102 mV (ff_cold step positive). The noise error is 3.09 times the sigma of a majority vote, sqrt(pi/2) sigma/sqrt(N) for N decisions, with the noisiest hot corner's 290 uV. With the plan's majority of 15 it is 0.29 mV, and the sum is 1.13 mV against 1.0 mV. A majority of 53 brings the error to 0.154 mV and the sum to 0.998 mV, so the step target is 0.75 mV with at least that majority, which the calibration routine takes.

The least step is 0.315 mV (ss_cold step 48 positive). The least range is 21.3 mV at ss_cold. The coverage target at ss_cold is 4.5 times the whole preamp's sigma there, the larger of the two methods below (4.27 mV from the offset runs), plus the probe's systematic trip point at code zero (0.0015 mV), 19.2 mV, a margin of +11 %. The probe is symmetric, so its systematic trip point is close to zero, and the layout's comes from the extracted comparator. A sigma from 40 samples carries about 11.3 % of statistical error, more than this margin.

As a second method, the unit runs (`unit_CORNER`) give the load of one unit in the four states with the top node 0.3 V below the supply, and the sensitivity times the effective unit predicts the mean step. The last column is the effective unit with a bit switch and a side switch in series, which the plan rules out (DR1).

| corner | selected (aF) | deselected (aF) | effective unit (aF) | predicted step (mV) | mean step (mV) | ratio | in series (aF) |
|---|---|---|---|---|---|---|---|
| tt | 770 | 405 | 365 | 0.603 | 0.49 | 0.812 | 216 |
| ff_hot | 770 | 395 | 375 | 0.842 | 0.659 | 0.783 | 223 |
| ss_cold | 770 | 412 | 358 | 0.392 | 0.338 | 0.862 | 210 |

### Plate reset

The pulse runs (`pulse_CORNER`) clock 6 cycles with decisions alternating at code zero. The pulse starts after the clock's falling edge, and every reset finger's gate must fall before the rising edge, so that the drain resets and the equalizers clear what the fingers leave as they open (DR23). The plates of bits 0 and 5 are read just before each rising edge from the second on, and the table gives the last reads. Their levels alternate with the decisions, so the last column compares each level with the one two cycles later, leaving out the first read, which follows the cycle that started from the operating point.

| corner | pulse start after the falling edge (ps) | pulse width (ps) | last gate falls before the rising edge (ps) | bit 0 plate (mV) | bit 5 plate (mV) | largest move over two cycles (mV) |
|---|---|---|---|---|---|---|
| tt | 128 | 228 | 558 | -16.7 | 80.7 | 0.5 |
| ss_hot | 184 | 313 | 373 | -44.0 | 50.9 | 1.2 |
| ss_cold | 173 | 359 | 340 | -67.2 | 20.0 | 1.4 |
| ff_hot | 108 | 171 | 654 | 44.3 | 158 | 0.025 |
| ff_cold | 93.2 | 167 | 682 | 8.34 | 112 | 0.13 |

Bit 0's plate sits below vss because its one finger leaves its channel charge on it as it opens. That charge is the same every cycle, and the drain's share of it is cleared while the drain reset is still on.

### Bank placement

The plan puts the banks on the input drains, where the statement of work's preamp outputs would be dp and dn (DR17). The placement runs (`placement_decision_ss_cold`, `placement_trip_CORNER` and `placement_extra_CORNER`) repeat the decision run at ss_cold and the sensitivity runs at ss_cold and ff_hot with the same banks on dp and dn.

| banks on | decision at ss_cold, code zero (ps) | sensitivity at ss_cold (mV/fF) | sensitivity at ff_hot (mV/fF) | spread, ff_hot over ss_cold |
|---|---|---|---|---|
| input drains | 939 | 1.09 | 2.25 | 2.05 |
| dp and dn | 1469 | 0.983 | 3.12 | 3.17 |

## Decision time at ss_cold

The decision runs (`decision_CORNER_code_K`, at codes 0, 63 and -63 at every corner) bisect the trip point at the code, then apply full scale of one sign and 1 mV of the other about it, in both orders, with the second evaluation two nanoseconds long. The decision time runs from the clock edge at 50 % to the later of the two outputs at 50 %, whichever switches last. The stages below are from the order that ends with the n side winning, at code zero.

| node reaches 50 % | after the clock edge (ps) | stage (ps) |
|---|---|---|
| buffered clock | 95.0 | 95.0 |
| dn at half supply | 501 | 406 |
| latch output at half supply | 727 | 226 |
| drive inverter | 795 | 67.3 |
| first output | 902 | 108 |
| later output | 939 | 36.7 |

| code | decision time at ss_cold (ps) | to the 1000 ps limit | to the 750 ps target | buffered clock edge (ps) |
|---|---|---|---|---|
| 0 | 939 | +6 % | -25 % | 94.97 |
| 63 | 985 | +2 % | -31 % | 95.07 |
| -63 | 985 | +1 % | -31 % | 95.06 |

The buffered clock edge moves by 0.09 ps between the codes, because the plate-reset pulse and its gates load the clock path by the same amount at every code (DR22). The decision runs at the other corners (`decision_CORNER_code_K`) give the times below.

| corner | code 0 (ps) | code 63 (ps) | code -63 (ps) | wrong, other sign |
|---|---|---|---|---|
| tt | 504 | 522 | 523 | 0 |
| ss_hot | 803 | 834 | 834 | 0 |
| ss_cold | 939 | 985 | 985 | 0 |
| ff_hot | 376 | 389 | 389 | 0 |
| ff_cold | 334 | 346 | 346 | 0 |

## Memory and wrong decisions

The memory runs (`memory_CORNER_code_K`) bisect the trip point with the first cycle of each trial at full scale of one sign and the second at the trial's input. The memory is the trip point after positive full scale less the one after negative full scale, at code zero at every corner and at full code at ss_cold and ff_hot. The decision runs at codes 0, 63 and -63 also repeat the sign of the full-scale cycle in two more copies, and the wrong columns count over the three codes.

| corner | code | trip after +full scale (mV) | trip after -full scale (mV) | memory (mV) | wrong, other sign | wrong, same sign |
|---|---|---|---|---|---|---|
| tt | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ss_hot | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ss_cold | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ff_hot | 0 | 0.018 | -0.019 | 0.037 | 0 | 0 |
| ff_cold | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ss_cold | 63 | 21.2 | 21.2 | 0.056 |  |  |
| ff_hot | 63 | 41.5 | 41.5 | 0.019 |  |  |

The largest memory is 0.056 mV (ss_cold code 63) against the plan's 0.1 mV. The bisections end at a width of about 19 uV, which bounds how finely the memory is resolved.

## Power

The power runs (`power_CORNER_code_K`) clock 17 cycles at 500 MHz with the input a full-scale square wave, so the decisions alternate, with 25 fF on each output, and average each supply line over the last 16. The plate line feeds the pulse chain, the plate-reset line and the low bits' NANDs, and the logic line the drive inverters.

| corner | code | clock (uW) | preamp (uW) | latch (uW) | logic (uW) | plate (uW) | output (uW) | total (uW) |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 0 | 157 | 278 | 44.7 | 28.1 | 127 | 69.2 | 704 |
| ff_hot | 63 | 158 | 299 | 45.2 | 28.2 | 103 | 69.2 | 703 |
| ff_cold | 0 | 144 | 242 | 32.3 | 24.5 | 117 | 68.6 | 629 |
| ff_cold | 63 | 144 | 267 | 32.2 | 24.5 | 96.0 | 68.6 | 633 |

| corner | worse code | total (uW) | to the 300 uW limit | to the 280 uW target |
|---|---|---|---|---|
| ff_hot | 0 | 704 | -135 % | -151 % |
| ff_cold | 63 | 633 | -111 % | -126 % |

With the decisions alternating, one output rises every cycle, so the two loads take C V^2 f from the output line.

| corner | output line at code zero (uW) | 25 fF by C V^2 f (uW) |
|---|---|---|
| ff_hot | 69.2 | 49.0 |
| ff_cold | 68.6 | 49.0 |

### Budget at ff_hot

The budget runs (`budget_ff_hot_code_K`) take each switched node's capacitance and its rise per cycle and charge C dV V f to the line that raises it. The capacitance is the imaginary part of the node's admittance at 100 GHz, where the on-resistance of a reset or a pair in triode no longer joins the node to its neighbours, taken as the mean of two operating points, the clock low and the clock high with the latch decided. The rise is the largest upward move within each cycle from one rising clock edge to the next, averaged over 15 cycles of the power run's input, and the same run measures the lines. At that frequency a selected unit behind its switch looks like a deselected one, so the row of selected units adds the difference of the unit run's selected and deselected loads (`unit_ff_hot`) for each selected unit. What is left over is crossover current, leakage and what the mean of two operating points misses of a node's capacitance along its swing.

| node | line | C, clock low (fF) | C, decided (fF) | rise (V) | code 0 (uW) | code 63 (uW) |
|---|---|---|---|---|---|---|
| clock_bar | clock | 34.1 | 34.3 | 2.07 | 70.1 | 70.1 |
| clock_buffered | clock | 30.8 | 39.7 | 2.08 | 72.5 | 72.5 |
| dn | preamp | 16.4 | 15.0 | 1.35 | 21.1 | 21.1 |
| dp | preamp | 16.7 | 16.8 | 1.27 | 21.0 | 21.0 |
| drain_n | preamp | 50.5 | 90.1 | 1.28 | 88.8 | 87.7 |
| drain_p | preamp | 50.3 | 90.3 | 1.28 | 88.7 | 93.3 |
| latch_middle_n | latch | 8.33 | 4.34 | 0.448 | 2.81 | 2.82 |
| latch_middle_p | latch | 8.33 | 8.36 | 0.461 | 3.81 | 3.72 |
| outn | output | 31.0 | 31.3 | 1.12 | 34.6 | 34.6 |
| outp | output | 32.6 | 33.0 | 0.986 | 32.0 | 32.0 |
| plate_gate_n0 | plate | 3.5 | 3.5 | 1.99 | 6.9 | 6.95 |
| plate_gate_n1 | plate | 3.51 | 3.51 | 1.99 | 6.91 | 6.97 |
| plate_gate_n2 | plate | 3.51 | 3.51 | 1.99 | 6.92 | 6.97 |
| plate_gate_p0 | plate | 3.5 | 3.5 | 1.99 | 6.9 | 0.221 |
| plate_gate_p1 | plate | 3.51 | 3.51 | 1.99 | 6.91 | 0.222 |
| plate_gate_p2 | plate | 3.51 | 3.51 | 1.99 | 6.92 | 0.223 |
| plate_nand_n0_mid | plate | 1.1 | 1.1 | 0.248 | 0.27 | 0.281 |
| plate_nand_n1_mid | plate | 1.1 | 1.1 | 0.248 | 0.27 | 0.281 |
| plate_nand_n2_mid | plate | 1.1 | 1.1 | 0.248 | 0.27 | 0.281 |
| plate_nand_p0_mid | plate | 1.1 | 1.1 | 0.248 | 0.27 | 0.205 |
| plate_nand_p1_mid | plate | 1.1 | 1.1 | 0.248 | 0.27 | 0.205 |
| plate_nand_p2_mid | plate | 1.1 | 1.1 | 0.248 | 0.27 | 0.205 |
| plate_pulse | plate | 10.9 | 10.9 | 1.96 | 21.1 | 21.3 |
| pulse_bar | plate | 11.9 | 12.0 | 1.88 | 22.4 | 21.2 |
| pulse_chain1 | plate | 3.86 | 3.91 | 2.31 | 8.9 | 8.9 |
| pulse_chain2 | plate | 3.69 | 3.74 | 2.1 | 7.74 | 7.74 |
| pulse_delayed | plate | 3.38 | 3.13 | 2.18 | 7.03 | 7.02 |
| pulse_nand_mid | plate | 1.82 | 1.01 | 1.81 | 2.52 | 2.52 |
| source | preamp | 38.8 | 84.7 | 0.517 | 31.6 | 31.6 |
| xn | latch | 14.1 | 14.4 | 1.13 | 15.9 | 15.8 |
| xn_bar | logic | 7.58 | 7.59 | 1.07 | 8.02 | 8.01 |
| xn_buffered | logic | 2.68 | 2.68 | 1.11 | 2.95 | 2.95 |
| xp | latch | 14.0 | 15.1 | 0.997 | 14.4 | 14.3 |
| xp_bar | logic | 6.71 | 8.79 | 0.936 | 7.18 | 7.17 |
| xp_buffered | logic | 2.68 | 3.9 | 0.973 | 3.17 | 3.17 |
| selected units on drain_p | preamp | 0 | 0 | 1.28 | 0 | 29.4 |

| line | budget, code 0 (uW) | measured, code 0 (uW) | left over, code 0 (uW) | budget, code 63 (uW) | measured, code 63 (uW) | left over, code 63 (uW) |
|---|---|---|---|---|---|---|
| clock | 143 | 157 | 14.8 | 143 | 158 | 14.9 |
| preamp | 251 | 278 | 26.6 | 284 | 299 | 15.3 |
| latch | 36.9 | 44.7 | 7.76 | 36.7 | 45.2 | 8.53 |
| logic | 21.3 | 28.1 | 6.79 | 21.3 | 28.2 | 6.85 |
| plate | 113 | 127 | 14.1 | 91.7 | 103 | 11.6 |
| output | 66.6 | 69.2 | 2.57 | 66.6 | 69.2 | 2.59 |

| nodes | code 0 (uW) | code 63 (uW) | share of the measured total at code 63 |
|---|---|---|---|
| input drains with their banks | 178 | 210 | 30 % |
| clock buffer outputs, tail, reset and equalizer gates | 143 | 143 | 20 % |
| plate-reset pulse, line and NANDs | 113 | 91.7 | 13 % |
| outputs with 25 fF each | 66.6 | 66.6 | 9 % |
| dp and dn | 42.1 | 42.1 | 6 % |
| latch | 36.9 | 36.7 | 5 % |
| tail source | 31.6 | 31.6 | 4 % |
| drive inverters and buffers | 21.3 | 21.3 | 3 % |

The input drains with their banks take the largest part. Between code zero and full code they differ by 32.9 uW, the selected bank's units in place of their off-state load. Every switched node falls its full swing each cycle, the input drains from a threshold below the supply to ground before the latch has finished, so a node's share follows its capacitance, and the trades below only scale capacitances.

## Attempts at the power row

Each attempt changes the sizes of the first revised study, which the first row repeats. Each runs the power deck at ff_hot at codes 0 and 63 (`ATTEMPT_power_ff_hot_code_K`) and the decision deck at ss_cold at codes 0, 63 and -63 (`ATTEMPT_decision_ss_cold_code_K`), and the chosen attempt's figures are the study's own runs. The last row puts the routed wiring figure back on the nets inside a stage of the chosen sizes.

| attempt | worse code | power at ff_hot (uW) | clock (uW) | preamp (uW) | latch (uW) | logic (uW) | plate (uW) | output (uW) | slowest decision at ss_cold (ps) | code | wrong |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first revision | 0 | 844 | 161 | 290 | 66.5 | 79.2 | 171 | 75.4 | 955 | -63 | 0 |
| plate line | 0 | 789 | 161 | 286 | 65.8 | 73.4 | 127 | 75.2 | 934 | 63 | 0 |
| attempt 1 | 0 | 829 | 160 | 277 | 69.1 | 121 | 127 | 75.1 | 1091 | 63 | 0 |
| attempt 2 | 0 | 704 | 157 | 278 | 44.7 | 28.1 | 127 | 69.2 | 985 | -63 | 0 |
| attempt 3 | 0 | 655 | 128 | 259 | 44.3 | 28.1 | 127 | 69.2 | 1080 | -63 | 0 |
| local wiring | 0 | 727 | 157 | 281 | 45.4 | 34.0 | 139 | 70.2 | 1029 | -63 | 0 |

| attempt | sizes changed from the first revised study |
|---|---|
| first revision | none |
| plate line | plate_drive gate to line, local_wiring_cap 2.0 to 0.5 |
| attempt 1 | plate_drive gate to line, stop_width 0.0 to 16.0, local_wiring_cap 2.0 to 0.5 |
| attempt 2 | inner_equalizer_width 4.0 to 2.0, latch_tail_width 6.0 to 4.0, latch_p_width 6.0 to 4.0, drive_inverter_n_width 2.0 to 0.84, drive_inverter_p_width 4.0 to 1.68, drive_buffer_n_width 2.0 to 0.42, drive_buffer_p_width 4.0 to 0.84, output_n_width 3.0 to 1.5, output_p_width 8.0 to 4.0, plate_drive gate to line, local_wiring_cap 2.0 to 0.5 |
| attempt 3 | input_length 0.35 to 0.25, tail_width 16.0 to 12.0, tail_fingers 16 to 12, inner_equalizer_width 4.0 to 2.0, latch_tail_width 6.0 to 4.0, latch_p_width 6.0 to 4.0, clock_first_n_width 3.0 to 2.0, clock_first_p_width 6.0 to 4.0, clock_second_n_width 4.0 to 3.0, clock_second_p_width 8.0 to 6.0, drive_inverter_n_width 2.0 to 0.84, drive_inverter_p_width 4.0 to 1.68, drive_buffer_n_width 2.0 to 0.42, drive_buffer_p_width 4.0 to 0.84, output_n_width 3.0 to 1.5, output_p_width 8.0 to 4.0, plate_drive gate to line, local_wiring_cap 2.0 to 0.5 |
| local wiring | inner_equalizer_width 4.0 to 2.0, latch_tail_width 6.0 to 4.0, latch_p_width 6.0 to 4.0, drive_inverter_n_width 2.0 to 0.84, drive_inverter_p_width 4.0 to 1.68, drive_buffer_n_width 2.0 to 0.42, drive_buffer_p_width 4.0 to 0.84, output_n_width 3.0 to 1.5, output_p_width 8.0 to 4.0, plate_drive gate to line |

The plate line row takes the shared plate-reset line and the estimate of wiring inside a stage on the first revised sizes, and draws 789 uW. Attempt 1 adds the plan's self-timed stop of the preamp to it, a 16.0 um nfet in series with the tail, gated by a NOR of the latch outputs. It draws 829 uW and takes 1091 ps. Attempt 2, the chosen sizes, leaves the stop out and spends the decision time on a smaller output stage and latch and a 2 um inner pfet equalizer. It draws 704 uW and takes 985 ps against the 1000 ps limit. Attempt 3 adds a smaller tail and clock buffer and a shorter input pair, and draws 655 uW but takes 1080 ps. With the routed wiring figure on every net the chosen sizes draw 727 uW, so 23.5 uW of the 140 uW saved since the first revision is the estimate and not the design.

### Self-timed stop

The stop runs (`attempt_1_memory_CORNER_code_0` and `attempt_1_decision_CORNER_code_0`) check attempt 1 at every corner.

| corner | memory (mV) | decision at code zero (ps) | wrong |
|---|---|---|---|
| tt | 0 | 529 | 0 |
| ss_hot | 0 | 873 | 0 |
| ss_cold | 0 | 1037 | 0 |
| ff_hot | 0 | 394 | 0 |
| ff_cold | 0 | 342 | 0 |

The input drains have fallen to 230 mV or less (ff_hot) by the time the latch output has risen by a tenth of the supply (the gain runs' `drain_at_trip_mv`), so a stop saves only the end of their fall and the losing side's fall on dp and dn. Against the plate line row at the worse code, the stop changes the preamp line by -9.64 uW and the logic line by 47.5 uW, because its series device has to be as wide as the tail to keep the evaluation current and its gate swings every cycle. The chosen sizes leave it out.

Every switched node falls most of its swing every cycle, so the floor of this topology at the chosen speed is its switched capacitance, about 1.96 uW a femtofarad of full swing at ff_hot. The input drains with their banks take 181 uW at full code, the clock nets 143 uW and the outputs 66.6 uW, 390 uW together against the 300 uW limit. The coverage target sizes the banks from the whole preamp's offset, which the stacked pair dominates, and the input pair's width sets both the drains' capacitance and the speed.

The power row is out of reach in this topology. None of the three attempts that the lock records meets the 300 uW limit. Attempt 1, the self-timed stop of the preamp, draws 829 uW at ff_hot and takes 1091 ps at ss_cold, over the 1000 ps decision limit. Attempt 2, the chosen sizes, draws 704 uW at ff_hot and takes 985 ps at ss_cold. Attempt 3, the chosen sizes with a smaller tail and clock buffer and a shorter input pair, draws 655 uW at ff_hot and takes 1080 ps at ss_cold, over the 1000 ps decision limit. Attempt 3 draws the least and is 118 % over the power limit. The row stays on the pending list, printed as unmet with its best figure, and the limit stays as it is.

## Area

The area is estimated, not drawn. The probe's devices add up to 226 um of width, and the test cells of the primitives take 12 um2 per um of width with their taps and local wiring. The two banks hold 97.0 fF, taken at the 0.0457 fF/um2 of the drawn array. Guard rings and routing are taken as 0.33 on top.

| part | area (um2) |
|---|---|
| devices | 2711 |
| capacitor arrays | 2125 |
| with rings and routing | 6447 |
| to the 10000 um2 limit | +36 % |
| to the 5000 um2 target | -29 % |

## Binding rows

| row | limit | estimate | margin |
|---|---|---|---|
| decision | 1000 ps | 985 ps at ss_cold, code_-63 | +1 % |
| decision_correct | 0 | 0 wrong of the 1 mV decisions at codes 0, 63 and -63 |  |
| noise | 500 uV | 290 uV at ff_hot | +42 % |
| power | 300 uW | 704 uW at ff_hot | -135 % |
| trim_cover | 0 mV | 2.09 mV for a 4.5-sigma sample at ss_cold | +11 % |
| residual | 1.0 mV | 0.998 mV, the largest step (ff_hot step negative), DNL and noise error of a majority of 53 | +0 % |
| area | 10000 um2 | 6447 um2 estimated | +36 % |

A row with a negative margin is a risk carried into the schematic.

## Targets for later goals

`katrim/sizing_result.toml` holds the chosen sizes, the design targets and, for each corner, goals that the probe meets: a decision time 1.1 times the probe's at its slowest code, rounded up to 10 ps and never above the limit, and 0.75 of each trim range. Cutting the MSB switch of one bank halves that bank's range, which the range goal fails at every corner (DR8).

At ss_cold the decision runs at codes 0, 63 and -63 are the combined deck of the chosen trades with the estimated wiring in place (DR26), and their slowest, 985 ps, puts the goal at 1000 ps. The latch-tail fault's run (`fault_latch_tail_ss_cold`) repeats the decision run at code zero with both latch tail pfets at 0.42 um, and takes 1315 ps, so the goal fails it.

| corner | decision time at most (ps) | range + at least (mV) | range - at least (mV) |
|---|---|---|---|
| tt | 580 | 23.1 | 23.1 |
| ss_hot | 920 | 17.6 | 17.6 |
| ss_cold | 1000 | 16.0 | 16.0 |
| ff_hot | 430 | 31.1 | 31.1 |
| ff_cold | 390 | 29.4 | 29.4 |
