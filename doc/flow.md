# Flow and its cost

`make signoff` renders the netlists from designs/cpldo.toml, writes the Magic Tcl of every laid-out cell and runs Magic to write its GDS, then runs `signoff run signoff/cpldo.toml` and the project's own comparison of extracted and schematic figures (`make compare`). `make test` runs the tests. Both create `.venv` when it is missing.

| Step | Command | Output |
|---|---|---|
| netlist | `ocaps netlist designs/cpldo.toml` | build/netlist/cpldo_pass.spice |
| layout | `layout/pass.py`, then `magic -dnull -noconsole` on the Tcl | build/layout/cpldo_pass.tcl, build/gds/cpldo_pass.gds |
| own extraction | `signoff extract signoff/passrc.toml cpldo_pass`, then `python -m ocaps.reduce` | build/extracted/cpldo_pass.spice, build/reduced/cpldo_pass.spice |
| sign-off | `signoff run signoff/cpldo.toml` | build/signoff/cpldo/report.json, spec/values.csv |
| comparison | `signoff sim signoff/cpldo.toml pass --schematic` and `signoff sim signoff/passrc.toml pass`, then `ocaps compare-pass` and `ocaps compare-reduced` | build/pass/compare.md, build/pass/reduced.md |
| ratio | `make ratio`, the dc bench at tt on the schematic and with MP replaced by the own extraction, `python -m ocaps.ratio` | build/ratio/ratio.md |
| stress step | `make stress-step`, the stress bench at its step and at a half and a quarter of it, `python -m ocaps.stressstep` | build/stress_step/report.md |
| cost | `make cost`, the transient of benches/pass_tran.sp with KLU and again with the default solver | build/cost/run.log, build/cost/sparse.out |
| loop gain | `make loopgain`, `python -m ocaps.loopgain` on cpldo_core with VCP held at every corner and both loads | build/regulator/loopgain/loopgain.md |
| state | `make state`, `signoff sim` of the settle bench, then `python -m ocaps.state` | benches/state/cpldo.ic (committed) |
| pump (design time, not in CI) | `make pump`, `signoff sim --schematic` of pump_alone, pump_loop and pump_start at the three corners, of pump_loop at ss, -40 °C with 1.98 V in and of cco, then `python -m ocaps.pumpreport` | build/pump/sim, build/pump/crossing, build/pump/cco, build/pump/report.md |

`make signoff` ends by printing the last line of the signoff run again, after the comparison, so the verdict is the last thing it shows. `SIGNOFF PASS` is the only verdict that signs off. `SIGNOFF OPEN` exits 0, because every item that failed is on signoff/pending, so CI passes on it too and prints the pending list, then the verdict once more.

The Python packages are installed with the versions in constraints.txt, which `make constraints` writes from the tested `.venv`.

## Simulator

Every simulation uses ngspice's KLU solver, set for all of them by `options = "klu"` in the [spice] table of signoff/cpldo.toml. A run of the pass bench with KLU on 2026-12-22 (`signoff run` and `signoff sim --schematic`) gave the same VGS at 1 mA and 10 mA and the same gate capacitance as the run without it, to the last printed digit (1 µV), at every corner on both netlists.

The cost of a time step was measured with `make cost` on 2026-12-22 at tt. benches/pass_tran.sp steps the gate of the extracted pass array (200 MOSFETs, 4,245 resistors) by 130 mV at 12 MHz for 2 µs with a 1 ns step, 2,293 time points. It is a design-time bench, and no row reads it, so `signoff run` skips it. It ran on signoff's own extraction then, and `make cost` now runs it on the own extraction that signoff/cpldo.toml names, which holds 4 devices and 13 resistors.

| Solver | Transient analysis time | Per time step |
|---|---:|---:|
| KLU | 7.14 s | 3.1 ms |
| default sparse | 30.7 s | 13.4 ms |

## Cost of a pump cycle

The cost of a pump cycle in the design-time benches of the pump half is given in "Pump half of the regulator", Cost. The whole `make pump` of 2026-12-22, with the cco bench, took 254 s of wall time and 796 s of CPU on the 8-core machine.

## Cost of the first cell

The figures below come from one run on 2026-12-22 of `signoff run signoff/cpldo.toml` (signoff 1.6c) without KLU, with the cell `cpldo_pass` as the only layout, timed with GNU time on an 8-core machine. The drc, lvs and pex steps were also timed alone with `--only`. CPU time counts every process that the step started.

| Step | Wall time | CPU time |
|---|---|---|
| whole run | 28.4 s | 74.5 s |
| drc (KLayout deck and Magic full rules) | 6.0 s | 10.4 s |
| lvs (Magic extraction, netgen) | 2.4 s | 3.1 s |
| pex (Magic RC extraction) | 9.5 s | 10.2 s |
| spec (pass bench, three corners side by side) | 28 s (as the run reports it) | about 51 s, the rest of the whole run |

The extracted netlist of `cpldo_pass` holds 200 MOSFETs, 4,245 resistors and 20 capacitors, against 200 MOSFETs in the schematic.

One ngspice run of benches/pass.sp on that netlist at tt took 16.2 to 17.6 s of CPU (two runs, one thread). Reading the models took 0.14 to 0.22 s of it, reading the models and the netlist 0.54 to 0.76 s, and reading them with one operating point 1.3 s. Nearly all of the rest is the DC sweep of 326 points, about 48 ms a point, which the resistor network of the extraction dominates. signoff uses the kit's continuous model files, which load far faster than the 11.2 s a run that finding B4 of "Design review of the charge-pump regulator plan" took for sky130.lib.spice, so the fixed cost of a bench is about 1 s and the budget of a transient bench is set by the cost per time step of the extracted netlist.

With KLU, the whole `signoff run` took 11.3 s of wall time and 26.4 s of CPU on 2026-12-22 (GNU time, the same machine), against 28.4 s and 74.5 s without it.

`bash .ci/run` on a clean clone of commit fbc0965, with its processes held to two cores (`taskset -c 0,1`), an empty HOME and no stdin, took 52.3 s of wall time and 65.6 s of CPU on 2026-12-22, the creation of `.venv` and the pip installs included.

With the pump half and `make pump` added, `bash .ci/run` on a clean clone of commit 0848878, held to two cores (`taskset -c 0,1`) with an empty HOME and no stdin, took 713 s of wall time and 1,016 s of CPU on 2026-12-22, well inside the 60 minutes of the CI budget in "OCAPS architecture", Budgets. The tests took about 80 s of it, and `make pump` (pump_alone, pump_loop and pump_start at three corners, the crossing and the cco bench, about 700 s of ngspice analysis) took most of the rest. An earlier run of commit ea7542c, before the cco bench, took 522 s.

## Cost of the regulator benches

The regulator's schematic (cpldo, 169 kit devices with MP as one instance of 200 fingers) is simulated with one ngspice thread a run. Each bench below was timed at tt on 2026-12-23 by GNU time around `signoff sim signoff/cpldo.toml BENCH --corner tt --schematic --samples 0 -j 1` (the pass bench without `--schematic`), one run alone on one core of the 8-core machine, so the CPU time includes signoff's start and the post script.

| Bench | Runs in `signoff run` | Simulated time, largest step | CPU a run at tt | Newton iterations |
|---|---:|---|---:|---:|
| pass | 3 | a DC sweep of 326 points and one AC point, on the own extraction | 2.7 s | |
| dc | 43 (3 corners and 40 mismatch samples) | 8.8 µs, 2 ns | 15.6 s | 29,800 |
| start | 3 | 16 µs, 2 ns | 20.6 s | 41,736 |
| stress | 3, which overstress and overstress_corners share | 2 × 20 µs, 0.5 ns | 123.3 s | 130,987 in the second transient |
| step | 3, and 3 for each of the faults pass_half and c2_removed_undershoot | 10 µs with the step and the release, and 8 µs with no step, 1 ns | 38.4 s | 39,380 in the second transient |
| psr_lf | 3 | 102 µs from the 10 mA state, 1 ns | 222.9 s | 420,053 (tt in `make psr-ac`) |
| psr_hf | 3, and 3 for the fault c2_removed | 12 µs from the 10 mA state, 1 ns | 27.3 s | 50,344 (tt in `make psr-ac`) |
| loop | 3, and 3 for the fault miller_quarter | 7 µs at 1 mA and 7 µs at 10 mA, 1 ns | 47.8 s | |
| psr_hf_held (`make psr-ac` only) | 0 | as psr_hf | about 27 s | |
| settle_10ma (`make state` only) | 0 | 40 µs, 1 ns | about 80 s | |
| settle (`make state` only) | 0 | 40 µs, 1 ns | about 80 s (before the cut, not timed again) | |
| dc_crossing (`make crossings` only) | 0 | 61.5 µs, 1 ns | 13 runs in 1,673 s of CPU on the 8-core machine (its `signoff sim` command of `make crossings`, 2026-12-23) | |

The stress bench at 0.2 ns and 24 µs took 307 to 327 s of analysis time a run, the dc bench at 1 ns and 14 µs 35 to 44 s, and the start bench at 1 ns and 30 µs 51 to 58 s (`signoff sim` of 2026-12-23, eight runs side by side, analysis time as ngspice reports it), before the cuts of "The regulator", Bench settings. A pump cycle of the whole schematic costs about 0.25 s of analysis time at a 1 ns largest step, and about 0.8 s at 0.2 ns. With the 200 fingers of MP as repeated instances a 30 µs transient at 0.2 ns took 386 s against 191 s, because the evaluation of the devices dominates (275 s of matrix load time of 386 s).

`make signoff` of 2026-12-23 with the cut benches and the own extraction of the pass array took 441 s of wall time and 1,950 s of CPU on six cores of the 8-core machine (GNU time, `taskset -c 2-7`).

With the benches cut, the own extraction of the pass array and `make pump` out of CI, `bash .ci/run` on a clean clone of commit 09bbd18, held to two cores (`taskset -c 0,1`) with an empty HOME, no stdin and CI=true, took 1,011 s of wall time (16 min 51 s) and 1,717 s of CPU on 2026-12-23, within the 25 minutes asked of it and the 60 minutes of the CI budget. The tests took 196 s, the spec step of `signoff run` 614 s and the faults 132 s, while the machine's other six cores ran design-time simulations.

With the psr_lf, psr_hf and loop benches and the faults c2_removed and miller_quarter added, `bash .ci/run` on a clean clone of commit a930931 (the psr benches) took 1,638 s of wall time (27 min 18 s) and 2,887 s of CPU, and on a clean clone of commit 100af72 (with the loop bench) 1,716 s (28 min 36 s) and 3,049 s of CPU on 2026-12-23, each held to two cores (`taskset -c 0,1`) with an empty HOME, no stdin and CI=true, within the 60 minutes of the CI budget. In the second the tests took 229 s, the spec step of `signoff run` 1,171 s and the faults 246 s. CI now runs more than the 25 minutes that the bench cuts reached, because psr_lf alone costs about 670 s of CPU.

## Ledger

The ledger prices a whole `signoff run signoff/cpldo.toml` of the finished design, with the faults, against the 5,400 CPU seconds of "OCAPS architecture", Budgets. It has a row for every bench that signoff runs or will run for a row of the specification, stretch rows included, and for every fault that the specification names. Rows with a committed deck are priced from the runs of the table above, and the rest are estimates until their decks exist: line, noise and the neighbour blocks at guesses, and the layout faults. A fault is priced as the bench of the row that it re-runs. The extracted column multiplies the schematic by 1.133, the largest ratio that `make ratio` measured for the own extraction of the pass array in its runs of 2026-12-23 ("Pass device MP", Own extraction), and holds until the rest of the regulator is laid out.

| Bench or fault | Runs | Simulated time, largest step | CPU a run, schematic (s) | Schematic, all runs (s) | Extracted, all runs (s) |
|---|---:|---|---:|---:|---:|
| pass (cpldo_pass, three stretch rows) | 3 | a DC sweep and one AC point | 2.7, on the own extraction | 8 | 8 |
| dc (vout, iq, load_reg and the mismatch rows) | 43 | 8.8 µs, 2 ns | 15.6 | 671 | 760 |
| start (startup) | 3 | 16 µs, 2 ns | 20.6 | 62 | 70 |
| stress (overstress, overstress_corners) | 3 | 2 × 20 µs, 0.5 ns | 123.3 | 370 | 419 |
| step (undershoot, release_overshoot) | 3 | 10 µs and 8 µs, 1 ns | 38.4 | 115 | 131 |
| psr_lf | 3 | 102 µs from the 10 mA state, 1 ns | 222.9 | 669 | 758 |
| psr_hf | 3 | 12 µs from the 10 mA state, 1 ns | 27.3 | 82 | 93 |
| loop (pm_1ma, pm_10ma) | 3 | both loads from their own states, 6 µs each after 1 µs, all tones at once, 1 ns | 47.8 | 143 | 162 |
| line (stretch), estimate | 3 | not designed | 40 | 120 | 136 |
| noise (stretch), estimate | 3 | not designed | 10 | 30 | 34 |
| pga and att (stretch, neighbour blocks), estimate | 6 | not designed | 10 | 60 | 68 |
| fault pass_half, the step bench | 3 | as step | 38.4 | 115 | 131 |
| fault c2_removed_undershoot, the step bench | 3 | as step | 38.4 | 115 | 131 |
| fault miller_quarter, the loop bench | 3 | as loop | 47.8 | 143 | 162 |
| fault c2_removed, the psr_hf bench | 3 | as psr_hf | 27.3 | 82 | 93 |
| fault diode_short_stress, the stress bench at ff_hot, and the re-extraction of its planted layout, estimate | 1 | as stress | 123.3 | 123 | 190 |
| drc, lvs and pex of cpldo_pass | | | | 10 | 10 |
| drc, lvs and pex of cpldo, fault diode_short_lvs and the tool faults, estimate of "OCAPS architecture", Budgets | | | | | 500 |
| total | | | | 2,918 | 3,854 |

The total lies within 5,400 CPU seconds with 1,546 s to spare, and about 800 s of it are estimates. psr_lf and loop cost more than the 160 and 40 CPU seconds a run that "OCAPS architecture", Budgets, allows them, psr_lf because coarser steps failed ("The regulator", Supply rejection), pending as miss:cost:psr_lf and miss:cost:loop. The cost of the estimated rows is checked as each deck lands.

`bash .ci/run` on a clean clone of commit e9e5331, which added the regulator's benches to `signoff run` and `make loopgain` to CI, held to two cores (`taskset -c 0,1`) with an empty HOME and no stdin, took 1,953 s of wall time (32 min 33 s) and 3,471 s of CPU on 2026-12-23, within the 60 minutes of the CI budget. The tests took 138 s, the spec step of `signoff run` 1,300 s, and `make pump` most of the rest.

With the step bench and the faults pass_half and c2_removed_undershoot added, and the tests of the step bench and its comparisons with a second computation, `bash .ci/run` on a clean clone of commit f157222, held to two cores (`taskset -c 0,1`) with an empty HOME, no stdin and CI=true, took 2,087 s of wall time (34 min 47 s) and 3,702 s of CPU on 2026-12-23, within the 60 minutes of the CI budget. The tests took 153 s, the spec step of `signoff run` 1,313 s, the faults 96 s, and `make pump` most of the rest. `make signoff` of the same day on the 8-core machine took 545 s of wall time and 2,749 s of CPU (GNU time).

With the release of the load in the step bench, the stress bench on gmin stepping and the tests of the review's planted errors, `bash .ci/run` on a clean clone of commit f2dffa8, held to two cores (`taskset -c 0,1`) with an empty HOME, no stdin and CI=true, took 2,066 s of wall time (34 min 26 s) and 3,668 s of CPU on 2026-12-23, within the 60 minutes of the CI budget. The tests took 155 s, the spec step of `signoff run` 1,285 s, the faults 122 s, and `make pump` most of the rest.
