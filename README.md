# Katrim

Katrim is a trimmable clocked comparator for the front end of a dithered, oversampled 1-bit ADC, and the Python library of analog layout primitives that the comparator is built from. It is drawn on SKY130 with only the nfet_01v8 and pfet_01v8 devices and runs from a 1.8 V supply. Every transistor is placed by one of the project's own generators, which call Magic's sky130 device generators and draw their own wiring. No kit cell or macro is copied.

The library holds all six kinds of primitive that the comparator is built from: the common-centroid input pair, the cross-coupled latch pair in its inverter and device forms, the pfet reset switch set, the nfet switch, the guard rings and the binary-weighted finger capacitor array of the trim bank, each at two or more sizes (`doc/primitives.rst`). The sizing study (`katrim/sizing.py`, `doc/sizing.md`) settled the revised topology and its sizes. The comparator's schematic is drawn from them in xschem, stage by stage, and the decision and power benches run on it at every corner (`doc/comparator.rst`). On the schematic the decision rows are met. Power is more than its limit at every corner. The lock marks the power row out of reach in this topology, because the switched capacitance that the decision time and the trim coverage need draws more than the 300 uW limit at ff_hot on the input drains, clock nets and outputs alone. The three attempts behind that mark are recorded in the lock and in `doc/sizing.md` (Attempts at the power row), and the row stays on the pending list, printed as unmet with its best figure. The pre-layout netlist, which adds the extracted capacitor array, meets the decision limit at ss_cold with 4 % in hand before any other wiring, with its inputs driven from ideal sources, and misses it at ss_cold when each input is driven through 1 kOhm, the kickback row's source. The noise bench fits the comparator's decision probability near its trip point with trnoise sources sized from a noise analysis of the preamp, which leave out the noise of the resets, the equalizers and the regeneration, so the figure is a lower bound (`doc/benches.rst`). On the schematic, in the run of `make noise-figures`, the noise is within its limit at four corners and at it at ff_hot, and the fit comes out a third above the noise analysis's prediction at tt. Each run is a fresh draw, and CI's draws have fallen above the limit at ss_hot and ff_hot. The tau bench measures the regeneration time constant from the decision time against overdrive and from small-signal runs of the latch held at its metastable point, and from the first it gives the probability of a metastable decision. On the schematic the two agree within proof_tau's bounds at tt, and the metastability stretch row is met at the fast corners and missed at tt, ss_hot and ss_cold. The overdrive recovery bench finds at most 1.5 uV of memory after a full-scale decision, and the kickback bench finds 37 to 67 mV of disturbance at the inputs behind 1 kOhm, far above the 5 mV of its stretch row. Those figures were taken on the schematic. Every bench now runs on the pre-layout netlist, because the schematic alone has no trim capacitance. The offset, trim and calib benches search trip points one clock cycle at a time in a trial harness driven from Python (`doc/benches.rst`). The trim transfer is monotonic at every corner with a DNL of 0.21 to 0.26 steps, and its ranges meet the sizing report's targets, but its largest step, 0.826 mV at ff_hot, misses the 0.75 mV step target, and a smaller unit that met it left one of trim_cover's 40 samples uncovered (`doc/comparator.rst`). The calib bench judges trim_cover on 40 samples at three corners, and `make mc` runs it on 500 samples at every corner (`doc/monte_carlo.md`). The layout and the other benches are still open and are listed in `signoff/pending`.

## Set-up

On a fresh machine two commands do all the set-up.

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source into build/ and runs sign-off |
| `make test` | builds the layouts and netlists it needs and runs the tests with pytest |

`make` also runs `make checks`: the guard-ring rule on every test cell, and the capacitor ratio and bank DNL checks on the extracted capacitor arrays, which LVS cannot judge because it does not see metal fingers. Each ends with a PASS or FAIL line per cell and fails the make on a FAIL.

`make prelayout` writes the comparator's pre-layout netlist, the schematic with the extracted capacitor array in each trim bank. Every bench runs on it, since the schematic alone has no trim capacitance.

`make noise-figures JOBS=5` runs the noise bench at every corner and the power bench at tt with `signoff sim`, and writes their figures to `doc/noise_runs.json`, which the benches manual quotes and which is committed. It takes about 35 minutes, most of it the typical corner's 1002 noisy decisions.

`make tau-figures JOBS=3` runs the tau bench at every corner with `signoff sim`, writes its figures and sweeps to `doc/tau_runs.json` and draws the sweeps into `doc/tau_curves.svg`. Both are committed and quoted in the benches manual. It takes about 6 minutes.

`make trim-figures JOBS=5` runs the trim bench at every corner and writes each corner's transfer and figures to `doc/trim_runs.json`, which the benches manual quotes.

`make mc JOBS=8` runs the calib bench on 500 mismatch samples at every corner (`SAMPLES=N` for another count) and writes `doc/mc_runs.json`, the report `doc/monte_carlo.md` and its histograms `doc/mc_histograms.svg`, with the time the runs took. It is not part of CI. `python3 -m katrim.mc --report` writes the report and the drawing again from the committed figures.

`make sizing` reruns the sizing study. It is not part of `make`, because it takes about 16 minutes on eight cores (`make sizing JOBS=8`) and rewrites the committed `doc/sizing.md`, `doc/sizing_runs.json` and `katrim/sizing_result.toml`. `python -m katrim.sizing --report-only` writes the report and the result again from the committed figures. Its tests run with `make test`.

`make` ends with the sign-off verdict. Only a last line of `SIGNOFF PASS` is signed off. While items of the specification are still on the pending list, the verdict is `SIGNOFF OPEN`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command: DRC, LVS, extraction and the specification's rows (`signoff help`) |
| Magic | device generation and layout, through its sky130 device generators |
| xschem | the schematics and testbenches, netlisted in batch for LVS, for simulation and as the bench decks |
| Netgen, KLayout | called by `signoff` for LVS and DRC |
| ngspice | simulation of benches and of the tests' small decks |
| the sky130A kit | found under `$PDK_ROOT` (default /opt/pdk) |
| Python 3.11 | with numpy, scipy, pytest and klayout, all installed from PyPI |

`.ci/run` installs the Python packages and the Debian packages it uses, checks that the other tools are on the path, runs `make test`, rebuilds every layout and netlist from source, runs `make checks` and then `signoff run signoff/comparator.toml` whole. It then prints the pending list.

## Repository

| folder | contents |
|---|---|
| katrim/ | the Python package: primitives, the list of test cells, the build driver, checks, the sizing study and its probe decks, the pre-layout netlist and the benches' post steps |
| xschem/ | schematics of the test cells, the comparator's stages and symbols in comparator/, and the testbenches in benches/ |
| benches/ | the decision, power, noise, tau, overdrive recovery and kickback decks and the trial harness of the offset, trim and calib benches, netlisted by xschem and committed |
| signoff/ | comparator.toml, the copied limits and the pending list |
| studies/ | probe decks and scripts behind design-review findings |
| tests/ | pytest tests, with cases/ written here, fixtures/ taken from elsewhere and faults/ |
| doc/ | primitives manual, comparator schematic, benches manual, sizing report, the noise and tau benches' figures, the tau bench's drawing and the design review table |

## Verification

The times below were taken on an 8-core machine, with the build limited to two workers as on a 2-core CI machine. Design review DR7 and DR14 ask for them at each landing. `make test` runs the tests as two pytest processes, one for the sizing study's tests (`test_sizing.py`, `test_offset.py` and `test_trim_unit.py`, which run the input pair's Monte Carlo at three sizes, short runs of the whole preamp's offset and of the direct Monte Carlo, the trim unit and plate decks, the tau method on a latch of known tau and one decision run on the committed sizes) and one for the rest, so that it stays within the five minutes that the budget gives to build and pytest. The sizing group is the longer one.

| step | time |
|---|---|
| `make test`, with the layouts and netlists it builds | 251 s |
| build of the seventeen test cells, their netlists, the comparator's netlist and the bench decks | 15 s |
| `make checks` (guard-ring rule, extraction of the three arrays, ratio and bank DNL checks) | 34 s |
| `make prelayout` (extraction of the array and the pre-layout netlist) | 17 s |
| `signoff run` (lock, rebuilt decks, DRC, LVS, extraction, specification, goal, the two faults) | about 1510 s |
| whole `.ci/run`, package installs included, building on all eight cores as CI does | 1727 s |
| `make noise-figures JOBS=5`, not part of CI | about 34 min |
| `make tau-figures JOBS=5`, not part of CI | about 2 min |
| `make trim-figures JOBS=5`, not part of CI, beside eight other runs | 32 min |
| `make mc JOBS=8`, not part of CI, 2500 samples, its first hour beside other runs | 122 min |
| `make sizing JOBS=8`, not part of CI | 938 s |

The build, `make checks` and `make prelayout` rows are from the landing of issue 5, since those steps did not change. `make test` was timed on commit c48e730 on its own, and in the `.ci/run` on afc434d its two groups took 111 s and 178 s side by side. The `signoff run` figure is the sum of its checks' times, and the `.ci/run` figure the whole run, in the `.ci/run` on afc434d.

`signoff run` runs the decision, power, noise, tau, overdrive recovery and kickback benches at the five corners in parallel. The table gives each bench's time per corner on the schematic, from the deck to the end of its log, with the run that each row comes from. Each run had a core of an 8-core machine, five or three at a time, and the machine was shared with other runs in some of them.

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | all five | run |
|---|---|---|---|---|---|---|---|
| decision | 106 s | 108 s | 123 s | 108 s | 121 s | 9.4 min | `doc/comparator.rst`, Bench times |
| power | 64 s | 65 s | 64 s | 63 s | 69 s | 5.4 min | `doc/comparator.rst`, Bench times |
| noise | 32.6 min | 7.7 min | 6.6 min | 12.6 min | 13.6 min | 73.1 min | `make noise-figures JOBS=5` |
| tau | 69 s | 65 s | 81 s | 64 s | 84 s | 6.1 min | `make tau-figures JOBS=5` |
| overdrive recovery | 32 s | 57 s | 91 s | 44 s | 38 s | 4.4 min | `signoff sim` of recovery and kickback, `-j 5` |
| kickback | 55 s | 58 s | 64 s | 58 s | 71 s | 5.1 min | the same run |
| trim | 23.8 min | 26.2 min | 31.9 min | 20.7 min | 21.8 min | 124 min | `make trim-figures JOBS=5`, beside eight Monte Carlo runs |
| calib, one sample | 29.4 s | 25.0 s | 25.5 s | 18.4 s | 17.2 s | | medians of `make mc JOBS=8` |

Before this issue, the benches took about 104 CPU minutes in all. The plan's budget gives 20 to the decision, power, tau, recovery and kickback benches together, which take about 30, and 20 to the noise bench, which takes 73. On this machine the noise bench's run at tt, 33 minutes alone, sets the time of the specification check, and the other runs finish beside it. On the plan's 2-core machine the benches would take about 52 minutes, which with the build, the tests and the layout checks would not fit the hour. The trim bench adds about 1550 cycles a corner, some 20 minutes at ss_cold when it has a core to itself, and the calib bench's 120 samples at about 20 s each add some 40 CPU minutes, and as many again for the half-width input fault, which runs trim_cover's samples on its own copy. The trim bench's times in the table were taken with the machine shared by thirteen runs on eight cores. The calib medians at tt include a stretch when other runs shared the machine. The offset bench takes about 20 cycles a corner.

The last `signoff run`, in the `.ci/run` on afc434d, ended in `SIGNOFF OPEN`. The lock check passed, the six committed bench decks equal the ones netlisted from their testbenches, DRC, LVS and extraction passed on all seventeen cells, the goal on the memory after full scale passed with 1.49 uV at worst, and both faults were caught (a guard ring left open on one side by the guard-ring rule, and the MSB plate fingers lifted off their switch by the capacitor ratio check, while LVS still matched). On the comparator's schematic the decision and decision_correct rows are met at all five corners and the power row is missed at all five. proof_tau is met at tt with 0.774. The stretch rows are printed: kickback missed at all five corners, 66.6 mV at ff_cold, and metastability missed at tt, ss_hot and ss_cold, 2.5e-3 there. In that run's trnoise draw the noise row was missed at ss_hot and ff_hot, 555.2 and 577.3 uV, and met at the other three, and proof_noise came out 1.25 at tt. The draws at the corners of 240 decisions scatter more than the fit's stated error, since the run of `make noise-figures` gave 341 and 503 uV there. Both rows stay open on the pending list, for the layout and because a draw can fall on either side of their bounds. The rows that wait for the layout or for other benches are open there too.
