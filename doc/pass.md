# Pass device MP (`cpldo_pass`)

MP is the source follower of the regulator: 200 fingers of nfet_01v8_lvt, W 10 µm and L 0.3 µm each, 2,000 µm in all, as designs/cpldo.toml gives them. L 0.3 µm is the shortest finger that the layout generator draws, and it is chosen because the undershoot row needs the least gate charge (see "The load step", Attempts). The fingers sit in one deep n-well. The p-well inside it is tied to VOUT, so MP has no body effect, and the deep n-well is tied to VIN.

| Port | Net in the regulator | Layer of the label |
|---|---|---|
| VIN | drain, deep n-well and its n-tap ring | metal 2 |
| NG | gate | metal 1 |
| VOUT | source, isolated p-well and its p-tap ring | metal 2 |
| VSS | substrate ring | metal 1 |

## Layout

layout/pass.py writes the Magic Tcl. The fingers are drawn by Magic's sky130 device generator in 4 rows of 50, each row without a guard ring of its own. Everything else is drawn by the generator script.

- Each row has a metal 2 source strap over the lower half of its fingers and a drain strap over the upper half, with via 1 on every source or drain stripe. The source straps run left into a VOUT bus and the drain straps right into a VIN bus, both of metal 2 and 6 µm wide.
- The gate contacts at both ends of every finger are joined by metal 1 bars, one below the array, one above it and one between each pair of rows, which run left into a metal 1 gate bus under the VOUT bus.
- A p-tap strip between each pair of rows keeps every n-diffusion within 15 µm of a tap in the deep n-well, which the kit's latch-up rule asks for.
- The p-tap ring (VOUT) lies inside the deep n-well, the n-tap ring (VIN) on its edge with the kit's n-well ring, and the substrate ring (VSS) outside. Each ring is closed, carries a metal 1 ring over its local interconnect, and is reached from its bus by via 1 where the bus crosses it.

The generator draws fingers of 0.3 µm and longer, and 2.22 µm and wider. Below that the kit's generator staggers the gate contacts and widens the finger pitch to 0.48 µm, which the straps and gate bars here do not follow, so it refuses such a design point with one line. A probe on 2026-12-22 at L 0.15 µm failed drc and lvs, while L 0.3 µm with 200 fingers and L 0.5 µm with 100 fingers passed both (`signoff run --only drc,lvs` on copies of the design point of that day, which had L 0.5 µm). Shorter fingers are pending as miss:layout:pass_short_l. On a finger narrower than 2.22 µm the source and drain straps are too low for the 0.26 µm via 1 box that the kit's `via1_draw` accepts. The kit then skips the via with only a message, which leaves the straps open, so lvs fails while drc passes, and the build fails on that message as well. With 200 fingers of L 0.5 µm, drc and lvs passed at W 2.22 µm and 2.23 µm and lvs failed at 2.21 µm (`signoff run --only drc,lvs` on copies of the design point, 2026-12-22). This probe was not repeated at L 0.3 µm.

The cell measures 52.7 µm by 56.6 µm, 2,983 µm² (the area figure of the signoff run below, `make signoff` of 2026-12-23). In the same run drc, lvs and pex of the cell pass, and lvs matches 200 devices and 4 ports.

The straps are sized for 10 mA. A source strap carries 2.5 mA on 4.35 µm of metal 2 along a row of 29.79 µm, and the VOUT bus carries 5 mA each way from its label at mid-height. With 0.125 Ω per square, the mean drop from the VOUT label to the sources is 0.71 mV along the straps and 0.83 mV along the bus, 1.54 mV in all (`Pass.strap_drop_mv`, printed by layout/pass.py in `make signoff` of 2026-12-23). The drain side drops as much, which moves VGS only through the output conductance. In signoff's own extraction VGS at 10 mA lies 2.87 to 2.89 mV above the schematic's (`signoff sim signoff/passrc.toml pass` in `make compare` of the same run), so contacts, local interconnect and via 1 add about 1.3 mV to the hand figure of the straps. The own extraction reads the same to 1 µV (see Own extraction).

## Own extraction

signoff signs the cell off on the project's own extraction, which signoff/cpldo.toml names with `extracted = "build/reduced/cpldo_pass.spice"`. `make build` writes it: `signoff extract signoff/passrc.toml cpldo_pass` gives signoff's own RC extraction (build/extracted/cpldo_pass.spice, 200 fingers, 4,430 resistors and 20 capacitors), and `python -m ocaps.reduce` reduces it. With every finger drawing the same current, one solve of each net's resistor network gives the drop from the port to every finger's drain, gate, source and body. A terminal node that two fingers share draws the current of both. The fingers are sorted by their source drop and split into four groups of 50. Each group becomes one kit device of the finger's W and L with `m` = 50 and `mult` = 50 (the kit's convention for parallel fingers, whose mismatch term scales with `mult`), and each of its terminals reaches its port through one resistor that gives the group the mean drop of its fingers. The bodies carry no current, but they sit on the network that carries the sources' current, 1.24 mV from VOUT at 10 mA in the committed drawing. They therefore share one node at their mean drop, reached from VOUT through one resistor, and the sources of each group hang below that node. The drain and source areas of a finger follow their nets, whichever way round the extraction wrote them, and every capacitor keeps its value between the ports of its two nets. The result holds 4 devices, 13 resistors and 5 capacitors. signoff's pex accepts it: it matches the schematic's 200 devices and 4 ports and holds 1,212 fF of wiring (`make signoff` of 2026-12-23).

The reduction keeps the drop of each group at equal finger currents. It leaves out how the current shifts towards the fingers with the smaller drop, and it lumps the gate network and the bodies, so it holds the DC figures of the pass bench and not the distributed gate resistance at high frequency (12 to 14 ohm a group, as a lumped resistor).

`make compare` holds the own extraction to signoff's: `signoff sim signoff/passrc.toml pass` runs the pass bench on signoff's extraction, and `ocaps compare-reduced` fails when VGS at 1 mA or 10 mA differs by more than 0.5 mV at any corner, or when the strap drop (extracted less schematic VGS at 10 mA) of the own extraction lies outside 0.9 to 1.1 of signoff's. The table is from `make signoff` of 2026-12-23, whose `make compare` writes it to build/pass/reduced.md.

| Corner | Reduced less signoff's at 1 mA (mV) | At 10 mA (mV) | Strap drop, reduced over signoff's |
|---|---:|---:|---:|
| tt | +0.000 | +0.000 | 1.000 |
| ss_cold | +0.000 | +0.000 | 1.000 |
| ff_hot | +0.000 | +0.000 | 1.000 |

Own extraction against signoff's, VGS within 0.5 mV and strap drop within 0.9 to 1.1 of it: PASS

### Attempts at the extracted cost

The cost of the extracted array inside the regulator is measured by `make ratio`: the dc bench at tt runs twice, on the schematic and with MP replaced by the extracted array, each ngspice alone on one core, and the CPU time of each run over its Newton iterations gives the ratio. The budget is twice the schematic ("OCAPS architecture", Budgets). Every attempt below was made on 2026-12-23 with the dc bench as now committed (8.8 µs, 2 ns).

| Attempt | Devices | Resistors | Ratio | VGS at 1 mA and 10 mA against signoff's extraction of the committed drawing |
|---|---:|---:|---:|---|
| 1. signoff's extraction of the committed drawing, 200 fingers of 10 µm | 200 | 4,430 | 7.32 (0.45 ms a Newton iteration on the schematic, 3.57 ms extracted) | itself |
| 2. signoff's extraction of 80 fingers of 25 µm, on a copy of the design point | 80 | 2,377 | 2.49 | not comparable, a different design point. Its extracted less schematic VGS at 10 mA was 2.69, 2.71 and 2.68 mV at tt, ss_cold and ff_hot |
| 3. Magic's own RC extraction with coarser thresholds | 200 | 11,002 to 33,031 before any reduction | not run | not run |
| 4. the own extraction above, signoff's network reduced to four groups | 4 | 13 | 0.98 and 0.99 in two runs | equal to 1 µV at 1 mA and 10 mA at every corner |

Attempt 2 ran `make ratio` and the pass bench in a copy of the project whose design point had 80 fingers of 25 µm (100 fingers of 20 µm gave 2,765 resistors and 100 devices and was not simulated). Fingers wider than about 28 µm would put the middle of a finger more than 15 µm from the p-tap strips between the rows, which the kit's latch-up rule forbids, so wider fingers alone cannot reach a ratio of 2. Attempt 3 ran Magic with signoff's script and `extresist tolerance` of 1, 10 and 100 (33,031 resistors each) or `extresist threshold` of 1, 5 and 20 ohm (14,488, 13,842 and 11,002), before any reduction, against 34,751 with signoff's settings. None came near the 4,430 that signoff simulates after its own reduction, so none was simulated. The decks of attempts 2 and 3 are not committed. Attempt 4 is the committed lever. `make ratio` of 2026-12-23 gave 29,800 Newton iterations in 14.62 s of CPU on the schematic and 28,912 in 13.82 s with the own extraction, 0.490 and 0.478 ms an iteration, a ratio of 0.98, and a second run 0.99. An earlier run of the same day, with the bodies of the groups tied to VOUT itself, gave 1.13 (0.509 and 0.577 ms), and the ledger of "Flow and its cost" is priced at that larger figure. The spread between such runs, about 10 %, is that of a shared machine. That earlier form put VGS at 10 mA 0.21 to 0.22 mV above signoff's extraction and the strap drop at 1.07 to 1.08 of it, because the bodies sit 1.24 mV up the source network at 10 mA and not at VOUT. With the bodies on their own node the two extractions agree to 1 µV, so the grouping of the fingers costs no accuracy in the pass bench.

The pass cell's schematic draws MP as 200 fingers of one device each, while the regulator's netlist writes MP as one instance with nf = 200. With the continuous models the two forms differ: the reduction written as one device with nf = 200 read VGS at 1 mA 0.72 mV below the four groups with m at ss_cold and 0.69 mV above them at ff_hot (the pass bench through a copy of signoff/cpldo.toml that named the reduction, with nf in place of m, on 2026-12-23, not committed). That is why the groups use m and mult rather than nf. Whether the regulator's netlist should write MP the same way is not settled yet.

## Bench

benches/pass.sp holds the drain at the corner's VIN and the source at 1.2 V, sweeps the gate from 1.45 to 2.1 V in 2 mV steps and finds the gate voltage for 1 mA and for 10 mA. At the 10 mA point it runs an AC analysis at 1 MHz with drain and source held and prints the gate capacitance. signoff runs it on the extracted netlist at every corner through three stretch rows, which print and gate nothing.

The own check `ocaps compare-pass` (`make compare`) reads VGS at 1 mA and 10 mA from the signoff run and from `signoff sim signoff/cpldo.toml pass --schematic`. It refuses figures written before designs/cpldo.toml last changed, and it fails when any of these holds at any corner:

- the extracted and schematic VGS at 10 mA differ by more than 10 mV;
- the extracted-minus-schematic VGS at 1 mA is not between 0.08 and 0.12 of that at 10 mA, because a resistive drop scales with the current;
- the hand strap drop at 10 mA is not between 0.4 and 1.0 of the extracted-minus-schematic VGS at 10 mA, because the hand figure counts the metal 2 straps and bus only and must lie below the extracted drop, while the contacts, local interconnect and via 1 are taken to add at most 1.5 times it. A hand figure off by a factor of 2 either way fails.

The extracted figures of the signoff run are those of the own extraction (see Own extraction). The tables are the output of `make signoff` (signoff 1.6c, with KLU) of 2026-12-23 on the design point with MP at L 0.3 µm, which runs `make compare` and writes them to build/pass/compare.md.

| Corner | Schematic (V) | Extracted (V) | Difference (mV) |
|---|---:|---:|---:|
| tt | 0.624644 | 0.627523 | +2.879 |
| ss_cold | 0.687842 | 0.690736 | +2.894 |
| ff_hot | 0.555230 | 0.558098 | +2.868 |

Worst corner ss_cold at +2.894 mV, limit 10 mV: PASS

| Corner | Extracted less schematic at 1 mA (mV) | At 10 mA (mV) | Ratio | Hand drop over the 10 mA figure |
|---|---:|---:|---:|---:|
| tt | +0.288 | +2.879 | 0.100 | 0.536 |
| ss_cold | +0.294 | +2.894 | 0.102 | 0.533 |
| ff_hot | +0.290 | +2.868 | 0.101 | 0.538 |

Source drop, ratio within 0.08 to 0.12, hand figure 1.542 mV within 0.4 to 1.0 of the 10 mA figure: PASS

The same runs gave these figures.

| Corner | VGS at 1 mA, schematic (V) | VGS at 1 mA, extracted (V) | Gate capacitance, schematic (pF) | Gate capacitance, extracted (pF) |
|---|---:|---:|---:|---:|
| tt | 0.5066 | 0.5069 | 3.91 | 4.01 |
| ss_cold | 0.5858 | 0.5861 | 3.97 | 4.05 |
| ff_hot | 0.4098 | 0.4101 | 3.87 | 3.99 |

The table of VGS in "OCAPS architecture", First-cut sizing, was made at L 0.5 µm, and the schematic at L 0.5 µm agreed with it within 2.5 mV (`make signoff` of 2026-12-22). At L 0.3 µm the VGS of the schematic at 1 mA and 10 mA differ from it by +6.6 and -6.4 mV at tt, +14.8 and +2.8 mV at ss_cold and -3.2 and -14.8 mV at ff_hot.

## Gate capacitance against a hand calculation

In saturation the gate sees two thirds of the oxide capacitance of the channel and the overlap capacitance on both sides. `ocaps.handcalc` reads the parameters of the kit's tt model card for the bin that holds L 0.3 µm and W 10 µm (sky130_fd_pr__nfet_01v8_lvt__model.5). It refuses a bin whose geometry terms (xl, xw, llc, lwc, wlc and the like) are not at their neutral values, and a parameter whose mismatch term is not of the kit's own form. The figures hold at tt only. Those below are the hand figures of tests/test_handcalc.py in its pytest run of 2026-12-23.

| Part | Value |
|---|---|
| Cox = 3.9 ε0 / 4.148 nm | 8.325 fF/µm² |
| Weff = W - 2 dwc | 9.948 µm |
| Leff = L - 2 dlc | 0.2758 µm |
| intrinsic, 200 × 2/3 × Cox × Weff × Leff | 3.045 pF |
| overlap, 200 × (cgso + cgdo + 2 cf) × Weff | 0.952 pF |
| drain overlap, 200 × (cgdo + cf) × Weff | 0.476 pF |
| total | 3.997 pF |

The sign-off benches run the kit's continuous models, not the tt card, and ngspice takes nlowvt_model.6 for this device. tests/test_handcalc.py checks with ngspice's own `showmod` that at tt both give the same toxe, epsrox, dlc, dwc, cgso, cgdo and cf, for one finger at L 0.3 µm (model.5) and at L 0.5 µm (model.4). At the other corners the continuous models scale cgso and cgdo by the corner's oxide ratio.

The same test file simulates MP at 10 mA at tt with the continuous models of the sign-off header and drives first the gate and then the drain at 1 MHz. At 10 mA the gate sits at 1.825 V, 25 mV above the drain, and MP runs in moderate inversion (VGS - VTH about 0.08 V, 0.624 V less 0.545 V). The hand figure leaves out Cgb, the charge-centroid reduction of Cox and the bias-dependent overlap (cgsl, cgdl), and takes two thirds for Cgs. The low Cgs outweighs the rest, so ngspice lies 2.3 % below the hand total, and only cgsl and cgdl, at most 0.092 pF or 2.3 % of the total, can lift it above the hand figure. The parts of the operating point were read at L 0.5 µm only (2026-12-22), where ngspice put the intrinsic Cgs and Cgd 16 % below the two-thirds figure, Cgb at 0.54 pF and cgsl and cgdl at 0.09 pF. The gate capacitance must therefore lie between 0.90 and 1.02 of the hand total, and the drain capacitance between 1.00 and 1.15 of the drain overlap, because cgdl raises the drain figure at this bias and the intrinsic Cgd of saturation adds 0.5 %. The table below is from the same pytest run.

| Figure | ngspice | Hand | Ratio | Band |
|---|---:|---:|---:|---|
| gate capacitance | 3.906 pF | 3.997 pF | 0.977 | 0.90 to 1.02 |
| drain capacitance | 0.5195 pF | 0.4761 pF | 1.091 | 1.00 to 1.15 |

A missing or doubled overlap term, or 1/2 in place of 2/3, takes the gate ratio to 1.28, 0.79 or 1.21, and a doubled drain overlap takes the drain ratio to 0.55, so each fails. The gate band holds near this bias only. With far fewer fingers at the same 10 mA the ratio passed 1.0 at L 0.5 µm (2026-12-22), and the band must then be worked out again.

Finding B1 of "Design review of the charge-pump regulator plan", Budgets, took 4.8 pF for Cgs and Cgb at ff_hot with MP at L 0.5 µm, where the bench less the overlap to the drain gave 5.4 pF (`make signoff` of 2026-12-22). At L 0.3 µm the gate capacitance of the schematic bench less the overlap to the drain (0.48 pF) gives 3.4 pF at ff_hot and tt and 3.5 pF at ss_cold for Cgs and Cgb at 10 mA (`make signoff` of 2026-12-23), about 29 % less than the finding assumed. The undershoot with this gate charge is given in "The load step", Figures.
