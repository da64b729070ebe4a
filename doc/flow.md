# Flow and its cost

`make signoff` renders the netlists from designs/cpldo.toml, writes the Magic Tcl of every laid-out cell and runs Magic to write its GDS, then runs `signoff run signoff/cpldo.toml` and the project's own comparison of extracted and schematic figures (`make compare`). `make test` runs the tests. Both create `.venv` when it is missing.

| Step | Command | Output |
|---|---|---|
| netlist | `ocaps netlist designs/cpldo.toml` | build/netlist/cpldo_pass.spice |
| layout | `layout/pass.py`, then `magic -dnull -noconsole` on the Tcl | build/layout/cpldo_pass.tcl, build/gds/cpldo_pass.gds |
| sign-off | `signoff run signoff/cpldo.toml` | build/signoff/cpldo/report.json, spec/values.csv |
| comparison | `signoff sim signoff/cpldo.toml pass --schematic`, then `ocaps compare-pass` | build/pass/compare.md |

## Cost of the first cell

The figures below come from one run on 2026-12-22 of `signoff run signoff/cpldo.toml` (signoff 1.6c) with the cell `cpldo_pass` as the only layout, timed with GNU time on an 8-core machine. The drc, lvs and pex steps were also timed alone with `--only`. CPU time counts every process that the step started.

| Step | Wall time | CPU time |
|---|---|---|
| whole run | 28.4 s | 74.5 s |
| drc (KLayout deck and Magic full rules) | 6.0 s | 10.4 s |
| lvs (Magic extraction, netgen) | 2.4 s | 3.1 s |
| pex (Magic RC extraction) | 9.5 s | 10.2 s |
| spec (pass bench, three corners side by side) | 28 s (as the run reports it) | about 51 s, the rest of the whole run |

The extracted netlist of `cpldo_pass` holds 200 MOSFETs, 4,245 resistors and 20 capacitors, against 200 MOSFETs in the schematic.

One ngspice run of benches/pass.sp on that netlist at tt took 16.2 to 17.6 s of CPU (two runs, one thread). Reading the models took 0.14 to 0.22 s of it, reading the models and the netlist 0.54 to 0.76 s, and reading them with one operating point 1.3 s. Nearly all of the rest is the DC sweep of 326 points, about 48 ms a point, which the resistor network of the extraction dominates. signoff uses the kit's continuous model files, which load far faster than the 11 s that the architecture's budget assumed for sky130.lib.spice, so the fixed cost of a bench is about 1 s and the budget of a transient bench is set by the cost per time step of the extracted netlist.
