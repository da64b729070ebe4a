# OCAPS

OCAPS sizes analog blocks on the SKY130 1.8 V devices by closing the loop between hand equations and batch ngspice runs. Its first block is `cpldo`, a low-dropout regulator for 1.62 to 1.98 V in and 1.2 V out, whose pass device is an nfet_01v8_lvt source follower with its gate fed from a closed-loop charge pump, after "A Wide Input Voltage Range, High PSR Low-Dropout Regulator with a Closed-Loop Charge Pump for Sensor Front-End Circuits" (Niu, Lai and Wang).

## Set-up and use

Two commands do all the set-up on a fresh machine. Each creates the virtual environment in `.venv` when it is missing.

| Command | What it does |
|---|---|
| `make signoff` | builds every netlist and layout from source, runs `signoff run signoff/cpldo.toml`, then the project's own comparison of extracted and schematic figures |
| `make test` | runs the tests |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending. Both exit 0, so CI passes on either, while `SIGNOFF FAIL` or `SIGNOFF ERROR` fails it. `make signoff` prints the verdict line again as its last line, after the comparison, and CI ends with it, after the pending list. No release is cut while the verdict is OPEN.

Smaller targets are `make netlist`, `make layout`, `make build`, `make compare` (which needs a signoff run on the current design point and refuses older figures, and holds the pass array's own extraction to signoff's), `make cost` (the cost of a transient time step, with and without KLU), `make pump` (the design-time benches of the pump half and its oscillator at every corner and the crossing at ss, -40 °C with 1.98 V in, tabulated and checked in build/pump/report.md, see "Pump half of the regulator"), `make loopgain` (the design-time AC loop gain of the amplifier with VCP held, in build/regulator/loopgain/loopgain.md), `make state` (the settled states at 1 mA and 10 mA that the dc, step, psr and loop benches start from, benches/state/cpldo.ic, benches/state/cpldo_10ma.ic and the two combined by the load in benches/state/cpldo_loads.ic, which must be made again after every change of the regulator's netlist, see "The regulator", Benches), `make psr-ac` (the psr benches against an AC analysis with VCP held, and psr_lf at tt against the same run less a run with no tone, see "The regulator", Supply rejection), `make loop-ac` (the loop bench against `make loopgain` at every corner and load, and at a second amplitude, see "The regulator", Loop bench), `make step-held` (the design-time step bench with VCP held, see "The load step", Benches), `make ratio` (the CPU a Newton iteration of the dc bench at tt with MP replaced by the extracted pass array, against the schematic, see "Pass device MP", Own extraction), `make stress-step` (the stress bench at a half and a quarter of its step, for the step error of the largest pair, see "The regulator", Stress step) and `make crossings` (the dc and stress benches at crossings of the specification's ranges from signoff/crossings.toml, and the dc bench at ff_hot on the 40 mismatch seeds, see "The regulator", Crossings). CI runs `make loopgain` too. `make pump` left CI when the regulator's benches came to hold its figures in the whole regulator (see "Pump half of the regulator", Benches).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command (DRC, LVS, extraction, benches at every corner, lock and faults); it must be on PATH |
| ngspice 45 | every simulation |
| Magic 8.3 with the sky130A PDK under `$PDK_ROOT` | layout generation, extraction |
| Netgen, KLayout | used by `signoff` for LVS and DRC |
| Python 3.11 | the `ocaps` package, with numpy, scipy, optuna, jinja2, spicelib and matplotlib from PyPI |
| GNU make | the commands above |

The machine provides ngspice, Magic, Netgen, KLayout, the PDK and `signoff`. `make` installs the Python packages into `.venv`, at the versions in constraints.txt, which `make constraints` writes from a tested `.venv`. Creating `.venv` needs ensurepip, which Debian ships in python3.11-venv, and CI installs that package when it is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ocaps/` | the Python package: design-point reader, netlist renderer, own checks, command line |
| `designs/` | design points, `cpldo.toml` |
| `templates/` | Jinja2 SPICE templates of every cell |
| `layout/` | layout generators that write Magic Tcl |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | `cpldo.toml`, the locked limits `cpldo.limits.toml`, the pending list, and the design-time configurations that `signoff run` never reads: `crossings.toml` (corners), `stress_step.toml` (finer steps of the stress bench) and `passrc.toml` (the pass cell on signoff's own extraction) |
| `doc/` | the cell documents, "Flow and its cost" and the table "Design review findings" |
| `tests/` | pytest tests, with their own inputs in `tests/cases` and the planted faults in `tests/faults` |

## Cells

| Cell | State | Notes |
|---|---|---|
| `cpldo_pass` | laid out, DRC and LVS through `signoff`, signed off on the project's own reduction of signoff's RC extraction | the pass device MP, see "Pass device MP" |
| `cpldo_pump_half` | schematic, with its cells `cpldo_prereg`, `cpldo_cco`, `cpldo_pump` and `cpldo_string` | pre-regulator, oscillator, pump and feedback string, see "Pump half of the regulator" |
| `cpldo_amp`, `cpldo_core` | schematic | error amplifier, pull-up drive, RG and C2, and with MP and CL the core that design runs drive with VCP held, see "The regulator" |
| `cpldo` | schematic, whose items of the dc, start, stress, step, psr_lf, psr_hf and loop benches are met on the schematic except overstress_corners at its bar tightened by the step error, and no layout yet | the whole regulator, see "The regulator" and, for the load step, "The load step" |
