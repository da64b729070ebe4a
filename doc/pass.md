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

The straps are sized for 10 mA. A source strap carries 2.5 mA on 4.35 µm of metal 2 along a row of 29.79 µm, and the VOUT bus carries 5 mA each way from its label at mid-height. With 0.125 Ω per square, the mean drop from the VOUT label to the sources is 0.71 mV along the straps and 0.83 mV along the bus, 1.54 mV in all (`Pass.strap_drop_mv`, printed by layout/pass.py in `make signoff` of 2026-12-23). The drain side drops as much, which moves VGS only through the output conductance. The extracted VGS at 10 mA lies 2.87 to 2.89 mV above the schematic's in the same run, so contacts, local interconnect and via 1 add about 1.3 mV to the hand figure of the straps.

## Bench

benches/pass.sp holds the drain at the corner's VIN and the source at 1.2 V, sweeps the gate from 1.45 to 2.1 V in 2 mV steps and finds the gate voltage for 1 mA and for 10 mA. At the 10 mA point it runs an AC analysis at 1 MHz with drain and source held and prints the gate capacitance. signoff runs it on the extracted netlist at every corner through three stretch rows, which print and gate nothing.

The own check `ocaps compare-pass` (`make compare`) reads VGS at 1 mA and 10 mA from the signoff run and from `signoff sim signoff/cpldo.toml pass --schematic`. It refuses figures written before designs/cpldo.toml last changed, and it fails when any of these holds at any corner:

- the extracted and schematic VGS at 10 mA differ by more than 10 mV;
- the extracted-minus-schematic VGS at 1 mA is not between 0.08 and 0.12 of that at 10 mA, because a resistive drop scales with the current;
- the hand strap drop at 10 mA is not between 0.4 and 1.0 of the extracted-minus-schematic VGS at 10 mA, because the hand figure counts the metal 2 straps and bus only and must lie below the extracted drop, while the contacts, local interconnect and via 1 are taken to add at most 1.5 times it. A hand figure off by a factor of 2 either way fails.

The tables are the output of `make signoff` (signoff 1.6c, with KLU) of 2026-12-23 on the design point with MP at L 0.3 µm, which runs `make compare` and writes the first two to build/pass/compare.md.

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
