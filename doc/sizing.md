# Sizing study

This report is written by `katrim/sizing.py` (`make sizing`) from the figures it saves in `doc/sizing_runs.json`, and all three are committed. Do not edit it by hand. Each figure names the run that made it. A run is one ngspice deck in `build/sizing/RUN/`, written by the study from the probe comparator of `katrim/probes/comparator.py` and run in batch with one thread. The decks are plain SPICE on the kit's models. The trim capacitors, the plate wiring and the fixed wiring loads are ideal capacitors in them, every transistor is a kit device, and none of these decks is a signed-off block.

## Design

The probe comparator is the revised plan's double-tail design. A two-inverter clock buffer drives the preamp's tail, resets and equalizers. The input pair integrates on its drains, drain_p and drain_n, which an nfet from the supply resets to a threshold below it, and a stacked cross-coupled nfet pair on those drains regenerates onto dp and dn, which pfets reset to the supply. Equalizers join the two input drains and join dp to dn during reset. The latch has its tail pfets, gated by dp and dn, next to its outputs and its cross-coupled pfets at the supply. Each output is pulled up through one inverter from its own latch output and pulled down through two from the other, and a weak cross-coupled pair holds both through the reset phase. Each output carries 25.0 fF.

Each input drain carries a six-bit bank of 2^k units of 0.75 fF, each unit's plate with 0.45 fF of wiring to vss as the drawn capacitor array extracts it, over one nfet switch of 2^k fingers of 0.42/0.15 um. The side is decoded before the banks, so a positive code loads the p side and a negative one the n side. A pulse started by the clock's falling edge, from an odd chain of inverters on the first clock inverter's output, returns each deselected plate to vss through 12.5 % of its bit's own fingers, and at least one, through a NAND of the inverted decode and the inverted pulse. The chain hangs on the clock path whatever the code. Every inner node carries 2 fF of wiring, and each bank's top plate 2.2 fF more, the drawn array's load besides its plates.

The study departs from the plan in the places below. All but the fifth come from probe runs made on copies of this probe while the study was set up, which are not part of `make sizing`, and each of those was kept because the plan's form failed a target there.

- The input drains have an 8 um nfet equalizer, gated by the first clock inverter's output, beside the 4 um pfet one. At ss_cold the drains reset to about 0.75 V, where the pfet barely conducts. Without the nfet, a full-scale decision left 0.13 mV in the next one at ss_cold, and the trim transfer turned back at the carries from 15 to 16 and from 31 to 32.

- Each output's pull-down nfet is gated through a second inverter instead of by the other latch output itself. Gated directly, the held output's Miller charge favoured the last decision, 0.11 mV at ss_hot.

- The stacked pair is 6/0.15 um, not 2/0.15 um. The referral runs below put its offset at the input at about 0.4 of its own, not the plan's 0.1 to 0.15, because the input pair builds only about 1.5 times the input on its drains before the stacked pair takes over. With 2/0.15 um the whole preamp's sigma was about 12 mV at ss_cold, three times what the trim range covers. Larger pairs (8/0.15, 4/0.3 and 8/0.3 um) cut it further but took 1045 to 1216 ps at ss_cold.

- The latch's reset nfets are 1 um. With 0.42 um they did not clear the latch outputs within the reset phase at ss_hot, which left 0.2 mV of memory there.

- The largest bits reset their plates through an eighth of their own fingers, four for bit 5, where the plan takes one finger a bit, to give a plate of 32 units a shorter settling time within the shortest pulse, at the fast corners. One finger a bit was not run on these sizes. The pulse runs below show the plates repeating from cycle to cycle.

- A bisection trial is two cycles long, the first at the same input. The nfet reset charges the input drains in weak inversion and does not settle in one reset phase, so a trial started from the operating point put the trip point at full code 2.5 mV away from where repeated decisions put it at ss_cold. A trial is read after a 6 ns evaluation, only once the latch outputs are more than half the supply apart, and a trial that has not resolved stops the run (DR18).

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
| inner_equalizer_width | 4 |
| inner_equalizer_n_width | 8 |
| reset_width | 1 |
| outer_equalizer_width | 2 |
| latch_tail_width | 6 |
| latch_p_width | 6 |
| latch_n_width | 1 |
| latch_n_length | 0.15 |
| latch_reset_width | 1 |
| clock_first_n_width | 3 |
| clock_first_p_width | 6 |
| clock_second_n_width | 4 |
| clock_second_p_width | 8 |
| drive_inverter_n_width | 2 |
| drive_inverter_p_width | 4 |
| drive_buffer_n_width | 2 |
| drive_buffer_p_width | 4 |
| output_n_width | 3 |
| output_p_width | 8 |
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
| unit_cap | 0.75 |
| unit_plate_cap | 0.45 |
| switch_width | 0.42 |
| switch_length | 0.15 |
| reset_share | 0.125 |
| wiring_cap | 2 |
| bank_top_cap | 2.2 |
| load_cap | 25.0 |
| bank_node | drain |

## Preamp

The bias runs (`input_CORNER`) hold dp and dn 0.3 V below the supply with the tail on and the inputs at the common mode, and the input drains settle where the stacked pair carries the input pair's current. gamma is the input device's drain current noise at 1 GHz over 4kT gm. The gain runs (`preamp_CORNER`) clock two cycles with +1 mV at code zero and measure the second. The stacked pair takes over when the common mode of dp and dn has fallen by a tenth of the supply, and the latch when its leading output has risen by a tenth. The integration time runs from the buffered clock to the latch's take-over. The drain gain is the difference on the input drains at the stacked pair's take-over over the input, and A the difference on dp and dn at the latch's. The capacitances come from AC runs at the bias point (`node_CORNER`), bank and wiring included.

| corner | drain reset (mV) | drain at bias (mV) | Id (uA) | gm (uS) | Id/gm (mV) | stacked gm (uS) | gamma | integration (ps) | drain gain | A | C drain (fF) | C dp (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1001 | 481 | 389 | 3314 | 117 | 2329 | 1.51 | 218 | 1.36 | 255 | 59.1 | 16.0 |
| ss_hot | 803 | 386 | 194 | 1890 | 102 | 1449 | 1.62 | 356 | 1.49 | 140 | 63.7 | 16.6 |
| ss_cold | 749 | 384 | 118 | 1894 | 62.1 | 1460 | 1.55 | 547 | 1.62 | 539 | 61.8 | 15.6 |
| ff_hot | 1267 | 593 | 683 | 3639 | 188 | 2508 | 1.44 | 131 | 1.15 | 71.6 | 56.0 | 17.7 |
| ff_cold | 1203 | 580 | 751 | 5368 | 140 | 3266 | 1.4 | 129 | 1.12 | 251 | 55.0 | 16.1 |

## Regeneration and clock period

Two pairs regenerate in turn. The tau runs hold each at a metastable point and inject a differential AC current at its two nodes. Half the differential admittance is -g + jwC, and tau = C/g. The latch runs (`tau_latch_CORNER`) hold dp and dn at 0 V, so both latch tails are fully on. The stacked pair's runs (`tau_stacked_CORNER`) feed dp and dn 0.3 V below the supply through inductors and ground the input drains at the test frequency through large capacitors, with the tail on. Only node voltages are read.

Each pair's period is T_CLK = 2 (tau ln(VDD/V_XY0) + the other stages' delays). For the stacked pair V_XY0 is the drain difference at its take-over for 1 mV, and the other stages are the buffer, the integration up to that take-over and the path from dn at half supply to the later output. For the latch V_XY0 is A times 1 mV, at most half the supply, and the other stages are the buffer, the integration and the path from the latch output at half supply to the later output. The delays come from the gain runs and from the decision runs at code zero, and the last column is twice the decision time, the period that the decision runs imply.

| corner | stacked gm (uS) | stacked C (fF) | stacked tau (ps) | V_XY0 (mV) | T_CLK (ps) | latch gm (uS) | latch C (fF) | latch tau (ps) | V_XY0 (mV) | T_CLK (ps) | twice the decision (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2099 | 24.7 | 11.7 | 1.36 | 899 | 580 | 39.0 | 67.2 | 255 | 1081 | 959 |
| ss_hot | 1345 | 24.7 | 18.3 | 1.49 | 1341 | 386 | 41.2 | 107 | 140 | 1798 | 1528 |
| ss_cold | 1357 | 23.8 | 17.6 | 1.62 | 1463 | 37.7 | 31.1 | 825 | 539 | 3421 | 1800 |
| ff_hot | 2201 | 26.3 | 12.0 | 1.15 | 746 | 849 | 41.2 | 48.5 | 71.6 | 917 | 716 |
| ff_cold | 2829 | 25.1 | 8.86 | 1.12 | 637 | 925 | 37.0 | 40.0 | 251 | 701 | 632 |

The stacked pair's gates have full overdrive while dp and dn are still high, so its tau is short at every corner. At ss_cold the latch sits below threshold at its metastable point, and its tau is several hundred picoseconds. There the period formula with the latch's tau overstates the period, because dp and dn are already far apart when the latch takes over, and the decision runs follow the stacked pair instead. The tau bench's fit of the latch's tau must therefore use the smallest overdrives only (DR27).

## Offset

The offset runs (`offset_CORNER`) put 200 copies of the preamp's two pairs in one deck on the corner's mismatch models with seed 1. Each copy holds its input drains at the level the bias run found and finds the input difference that balances the input pair's drain currents, and the gate difference that balances its stacked pair's currents with their sources at that level. The referral runs (`raised_CORNER` and `lowered_CORNER`) bisect the trip point with the p side's stacked gate 5 mV above and below dn, and the move over the span is the stacked pair's referral to the input. Each sample's whole offset is its input pair's offset plus its stacked pair's, referred.

| corner | drain held at (mV) | input pair sigma (mV) | stacked pair sigma (mV) | referral | stacked share at the input (mV) | whole sigma (mV) | mean (mV) | largest (mV) | expected largest of 40 (mV) | expected largest of 500 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 481 | 2.02 | 7.82 | -0.4 | 3.15 | 3.9 | -0.19 | 10.0 | 9.47 | 12.6 |
| ss_cold | 384 | 2.02 | 7.71 | -0.42 | 3.23 | 3.97 | -0.19 | 10.2 | 9.64 | 12.9 |
| ff_hot | 593 | 2.05 | 7.95 | -0.4 | 3.19 | 3.95 | -0.19 | 10.2 | 9.6 | 12.8 |

As a second method, the direct runs (`direct_CORNER_seed_K`) bisect the trip point of 40 whole probe comparators at tt and at ss_cold on the mismatch models, 4 to a deck with seeds from 101, every device drawing its own mismatch. A sigma from 40 samples carries a statistical error of about 11.3 %.

| corner | direct sigma (mV) | from the two pairs (mV) | ratio | direct mean (mV) | direct largest (mV) |
|---|---|---|---|---|---|
| tt | 4.11 | 3.9 | 1.05 | -0.58 | 10.5 |
| ss_cold | 4.2 | 3.97 | 1.06 | -0.64 | 11.0 |

## Noise

The input pair's noise integrated on its drains is 4kT gamma/(A C) with A = gm t/C the gain of plain integration, so 4kT gamma/(gm t), with gm from the bias run and t the integration time of the gain run. The stacked pair's own noise is bounded the same way from its gm at the bias point and the same time, with the input device's gamma, and referred to the input by the referral of the offset runs. The two add in power. The regeneration of the stacked pair amplifies its own noise as much as the signal, so no credit is taken for it. The noise bench places both.

| corner | temperature (°C) | input pair (uV rms) | stacked pair bound (uV rms) | total (uV rms) | to the limit | to the target |
|---|---|---|---|---|---|---|
| tt | 27.0 | 186 | 89.3 | 206 | +59 % | +41 % |
| ss_hot | 125 | 230 | 113 | 256 | +49 % | +27 % |
| ss_cold | -40.0 | 139 | 66.3 | 154 | +69 % | +56 % |
| ff_hot | 125 | 258 | 124 | 286 | +43 % | +18 % |
| ff_cold | -40.0 | 162 | 82.3 | 181 | +64 % | +48 % |

## Trim bank

The trip runs (`trip_CORNER_code_K`) bisect the trip point at signed codes, each trial two cycles at the same input, and the decision runs give code zero's. At every corner they run codes +-1 and +-63, and at ss_cold and ff_hot, where the range is least and the step greatest, also both codes of the carries below, where the count of deselected reset fingers jumps. A step is the move of the trip point away from code zero, so a negative step is a transfer that turns back. The sensitivity runs (`extra_CORNER`) add 1 fF on drain_p at code zero.

| corner | sensitivity (mV/fF) | step +1 (mV) | step -1 (mV) | mean step (mV) | range + (mV) | range - (mV) |
|---|---|---|---|---|---|---|
| tt | 1.52 | 0.501 | 0.501 | 0.441 | 27.8 | 27.8 |
| ss_hot | 1.19 | 0.371 | 0.371 | 0.336 | 21.2 | 21.2 |
| ss_cold | 1.02 | 0.353 | 0.353 | 0.305 | 19.2 | 19.2 |
| ff_hot | 2.02 | 0.649 | 0.649 | 0.582 | 36.6 | 36.6 |
| ff_cold | 1.87 | 0.631 | 0.631 | 0.557 | 35.1 | 35.1 |

| carry | ss_cold + (mV) | ss_cold - (mV) | ff_hot + (mV) | ff_hot - (mV) |
|---|---|---|---|---|
| 7 to 8 | 0.315 | 0.315 | 0.687 | 0.687 |
| 15 to 16 | 0.334 | 0.334 | 0.649 | 0.649 |
| 31 to 32 | 0.39 | 0.371 | 0.612 | 0.612 |
| 47 to 48 | 0.315 | 0.297 | 0.575 | 0.575 |
| 55 to 56 | 0.278 | 0.278 | 0.557 | 0.557 |

The largest step is 0.687 mV (ff_hot step 8 positive), against the 0.6 mV target, and the least 0.278 mV (ss_cold step 56 positive). The least range is 19.2 mV at ss_cold. The coverage target at ss_cold is 4.5 times the whole preamp's sigma there, the larger of the two methods below (4.2 mV from the direct runs), plus the probe's systematic trip point at code zero (0.0015 mV), 18.9 mV, a margin of +2 %. The probe is symmetric, so its systematic trip point is close to zero, and the layout's comes from the extracted comparator. A sigma from 40 samples carries about 11.3 % of statistical error, more than this margin.

As a second method, the unit runs (`unit_CORNER`) give the load of one unit in the four states with the top node 0.3 V below the supply, and the sensitivity times the effective unit predicts the mean step. The last column is the effective unit with a bit switch and a side switch in series, which the plan rules out (DR1).

| corner | selected (aF) | deselected (aF) | effective unit (aF) | predicted step (mV) | mean step (mV) | ratio | in series (aF) |
|---|---|---|---|---|---|---|---|
| tt | 750 | 399 | 351 | 0.534 | 0.441 | 0.826 | 206 |
| ff_hot | 750 | 390 | 360 | 0.728 | 0.582 | 0.798 | 214 |
| ss_cold | 750 | 406 | 344 | 0.351 | 0.305 | 0.869 | 201 |

### Plate reset

The pulse runs (`pulse_CORNER`) clock 6 cycles with decisions alternating at code zero. The pulse starts after the clock's falling edge, and the reset finger's gate of bit 5 must fall before the rising edge, so that the drain resets and the equalizers clear what the fingers leave as they open (DR23). The plates of bits 0 and 5 are read just before each rising edge from the second on, and the table gives the last reads. Their levels alternate with the decisions, so the last column compares each level with the one two cycles later, leaving out the first read, which follows the cycle that started from the operating point.

| corner | pulse start after the falling edge (ps) | pulse width (ps) | gate falls before the rising edge (ps) | bit 0 plate (mV) | bit 5 plate (mV) | largest move over two cycles (mV) |
|---|---|---|---|---|---|---|
| tt | 139 | 309 | 447 | -41.8 | 48.2 | 0.19 |
| ss_hot | 202 | 427 | 195 | -72.5 | 13.5 | 0.45 |
| ss_cold | 185 | 486 | 155 | -87.1 | -2.23 | 0.62 |
| ff_hot | 119 | 232 | 573 | 1.84 | 105 | 0.004 |
| ff_cold | 101 | 225 | 608 | -25.1 | 72.5 | 0.023 |

Bit 0's plate sits below vss because its one finger leaves its channel charge on it as it opens. That charge is the same every cycle, and the drain's share of it is cleared while the drain reset is still on.

### Bank placement

The plan puts the banks on the input drains, where the statement of work's preamp outputs would be dp and dn (DR17). The placement runs (`placement_decision_ss_cold`, `placement_trip_CORNER` and `placement_extra_CORNER`) repeat the decision run at ss_cold and the sensitivity runs at ss_cold and ff_hot with the same banks on dp and dn.

| banks on | decision at ss_cold, code zero (ps) | sensitivity at ss_cold (mV/fF) | sensitivity at ff_hot (mV/fF) | spread, ff_hot over ss_cold |
|---|---|---|---|---|
| input drains | 900 | 1.02 | 2.02 | 1.98 |
| dp and dn | 1418 | 0.946 | 2.89 | 3.06 |

## Decision time at ss_cold

The decision runs (`decision_CORNER_code_K`, at codes 0, 63 and -63 at every corner) bisect the trip point at the code, then apply full scale of one sign and 1 mV of the other about it, in both orders, with the second evaluation two nanoseconds long. The decision time runs from the clock edge at 50 % to the later of the two outputs at 50 %, whichever switches last. The stages below are from the order that ends with the n side winning, at code zero.

| node reaches 50 % | after the clock edge (ps) | stage (ps) |
|---|---|---|
| buffered clock | 96.1 | 96.1 |
| dn at half supply | 513 | 417 |
| latch output at half supply | 740 | 227 |
| drive inverter | 805 | 64.7 |
| first output | 874 | 69.5 |
| later output | 900 | 25.8 |

| code | decision time at ss_cold (ps) | to the 1000 ps limit | to the 750 ps target | buffered clock edge (ps) |
|---|---|---|---|---|
| 0 | 900 | +10 % | -20 % | 96.12 |
| 63 | 951 | +5 % | -27 % | 96.22 |
| -63 | 951 | +5 % | -27 % | 96.21 |

The buffered clock edge moves by 0.10 ps between the codes, because the plate-reset pulse and its gates load the clock path by the same amount at every code (DR22). The decision runs at the other corners (`decision_CORNER_code_K`) give the times below.

| corner | code 0 (ps) | code 63 (ps) | code -63 (ps) | wrong, other sign |
|---|---|---|---|---|
| tt | 479 | 494 | 494 | 0 |
| ss_hot | 764 | 793 | 793 | 0 |
| ss_cold | 900 | 951 | 951 | 0 |
| ff_hot | 358 | 370 | 370 | 0 |
| ff_cold | 316 | 328 | 328 | 0 |

## Memory and wrong decisions

The memory runs (`memory_CORNER_code_K`) bisect the trip point with the first cycle of each trial at full scale of one sign and the second at the trial's input. The memory is the trip point after positive full scale less the one after negative full scale, at code zero at every corner and at full code at ss_cold and ff_hot. The decision runs at codes 0, 63 and -63 also repeat the sign of the full-scale cycle in two more copies, and the wrong columns count over the three codes.

| corner | code | trip after +full scale (mV) | trip after -full scale (mV) | memory (mV) | wrong, other sign | wrong, same sign |
|---|---|---|---|---|---|---|
| tt | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ss_hot | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ss_cold | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ff_hot | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ff_cold | 0 | -0.00049 | -0.00049 | 0 | 0 | 0 |
| ss_cold | 63 | 19.3 | 19.3 | -0.019 |  |  |
| ff_hot | 63 | 36.7 | 36.6 | 0.019 |  |  |

The largest memory is 0.019 mV (ss_cold code 63) against the plan's 0.1 mV. The bisections end at a width of about 19 uV, which bounds how finely the memory is resolved.

## Power

The power runs (`power_CORNER_code_K`) clock 17 cycles at 500 MHz with the input a full-scale square wave, so the decisions alternate, with 25 fF on each output, and average each supply line over the last 16. The plate line feeds the pulse chain and the plate-reset NANDs, and the logic line the drive inverters.

| corner | code | clock (uW) | preamp (uW) | latch (uW) | logic (uW) | plate (uW) | output (uW) | total (uW) |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 0 | 161 | 289 | 66.4 | 79.2 | 171 | 75.4 | 842 |
| ff_hot | 63 | 161 | 308 | 67.0 | 79.3 | 117 | 75.4 | 808 |
| ff_cold | 0 | 148 | 250 | 48.7 | 67.2 | 158 | 72.3 | 744 |
| ff_cold | 63 | 148 | 273 | 48.6 | 67.2 | 110 | 72.3 | 719 |

| corner | worse code | total (uW) | to the 300 uW limit | to the 280 uW target |
|---|---|---|---|---|
| ff_hot | 0 | 842 | -181 % | -201 % |
| ff_cold | 0 | 744 | -148 % | -166 % |

With the decisions alternating, one output rises every cycle, so the two loads take C V^2 f from the output line. The rest of that line is the drive devices' and the holding pair's own charge and crossover current.

| corner | output line at code zero (uW) | 25 fF by C V^2 f (uW) |
|---|---|---|
| ff_hot | 75.4 | 49.0 |
| ff_cold | 72.3 | 49.0 |

Power is far above its limit. The next issue rebuilds the budget line by line and adds a self-timed stop of the preamp (DR24).

## Area

The area is estimated, not drawn. The probe's devices add up to 271 um of width, and the test cells of the primitives take 12 um2 per um of width with their taps and local wiring. The two banks hold 94.5 fF, taken at the 0.0457 fF/um2 of the drawn array. Guard rings and routing are taken as 0.33 on top.

| part | area (um2) |
|---|---|
| devices | 3251 |
| capacitor arrays | 2070 |
| with rings and routing | 7094 |
| to the 10000 um2 limit | +29 % |
| to the 5000 um2 target | -42 % |

## Binding rows

| row | limit | estimate | margin |
|---|---|---|---|
| decision | 1000 ps | 951 ps at ss_cold, code_-63 | +5 % |
| decision_correct | 0 | 0 wrong of the 1 mV decisions at codes 0, 63 and -63 |  |
| noise | 500 uV | 286 uV at ff_hot | +43 % |
| power | 300 uW | 842 uW at ff_hot | -181 % |
| trim_cover | 0 mV | 0.304 mV for a 4.5-sigma sample at ss_cold | +2 % |
| residual | 1.0 mV | 0.687 mV largest step (ff_hot step 8 positive), DNL not estimated | +31 % |
| area | 10000 um2 | 7094 um2 estimated | +29 % |

A row with a negative margin is a risk carried into the schematic.

## Targets for later goals

`katrim/sizing_result.toml` holds the chosen sizes, the design targets and, for each corner, goals that the probe meets: a decision time 1.1 times the probe's at its slowest code, rounded up to 10 ps and never above the limit, and 0.75 of each trim range. Cutting the MSB switch of one bank halves that bank's range, which the range goal fails at every corner (DR8). The next issue sets the decision goal again from one combined ss_cold deck with the power trades in place (DR26).

| corner | decision time at most (ps) | range + at least (mV) | range - at least (mV) |
|---|---|---|---|
| tt | 550 | 20.8 | 20.8 |
| ss_hot | 880 | 15.9 | 15.9 |
| ss_cold | 1000 | 14.4 | 14.4 |
| ff_hot | 410 | 27.5 | 27.5 |
| ff_cold | 370 | 26.3 | 26.3 |
