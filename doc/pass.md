# Pass device MP (`cpldo_pass`)

MP is the source follower of the regulator: 200 fingers of nfet_01v8_lvt, W 10 µm and L 0.5 µm each, 2,000 µm in all, as designs/cpldo.toml gives them. The fingers sit in one deep n-well. The p-well inside it is tied to VOUT, so MP has no body effect, and the deep n-well is tied to VIN.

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

The generator draws fingers of 0.3 µm and longer. Below that the kit's generator staggers the gate contacts and widens the finger pitch to 0.48 µm, which the straps and gate bars here do not follow, so it refuses such a design point with one line. A probe on 2026-12-22 at L 0.15 µm failed drc and lvs, while L 0.3 µm with 200 fingers and L 0.5 µm with 100 fingers passed both (`signoff run --only drc,lvs` on copies of the design point). Shorter fingers are on the pending list.

The cell measures 62.7 µm by 56.6 µm, 3,550 µm² (the area figure of the signoff run below).

The straps are sized for 10 mA. A source strap carries 2.5 mA on 4.35 µm of metal 2, and the VOUT bus carries 5 mA each way from its label at mid-height. With 0.125 Ω per square, the mean drop from the VOUT label to the sources is 0.95 mV along the straps and 0.83 mV along the bus, 1.8 mV in all (`Pass.strap_drop_mv`). The drain side drops as much, which moves VGS only through the output conductance. The extracted VGS at 10 mA lies 3.1 to 3.2 mV above the schematic's, so contacts, local interconnect and via 1 add about 1.4 mV to the hand figure of the straps.

## Bench

benches/pass.sp holds the drain at the corner's VIN and the source at 1.2 V, sweeps the gate from 1.45 to 2.1 V in 2 mV steps and finds the gate voltage for 1 mA and for 10 mA. At the 10 mA point it runs an AC analysis at 1 MHz with drain and source held and prints the gate capacitance. signoff runs it on the extracted netlist at every corner through three stretch rows, which print and gate nothing.

The own check `ocaps compare-pass` (`make compare`) reads VGS at 10 mA from the signoff run and from `signoff sim signoff/cpldo.toml pass --schematic`, and fails when the two differ by more than 10 mV at any corner.

The table is the output of `make compare` after `signoff run signoff/cpldo.toml` (signoff 1.6c) of 2026-12-22 on the design point of this commit.

| Corner | Schematic (V) | Extracted (V) | Difference (mV) |
|---|---:|---:|---:|
| tt | 0.630706 | 0.633858 | +3.152 |
| ss_cold | 0.686935 | 0.690105 | +3.170 |
| ff_hot | 0.567578 | 0.570717 | +3.139 |

Worst corner ss_cold at +3.170 mV, limit 10 mV: PASS

The same runs gave these figures.

| Corner | VGS at 1 mA, schematic (V) | VGS at 1 mA, extracted (V) | Gate capacitance, schematic (pF) | Gate capacitance, extracted (pF) |
|---|---:|---:|---:|---:|
| tt | 0.5004 | 0.5007 | 5.98 | 6.10 |
| ss_cold | 0.5735 | 0.5738 | 6.12 | 6.21 |
| ff_hot | 0.4110 | 0.4113 | 5.86 | 6.00 |

The VGS of the schematic agree within 2.5 mV with the table in the section First-cut sizing of "OCAPS architecture" (0.500 and 0.631 V at tt, 0.571 and 0.685 V at ss and -40 °C, 0.413 and 0.570 V at ff and 125 °C).

## Gate capacitance against a hand calculation

In saturation the gate sees two thirds of the oxide capacitance of the channel and the overlap capacitance on both sides. `ocaps.handcalc` reads the parameters of the kit's tt model card for the bin that holds L 0.5 µm and W 10 µm.

| Part | Value |
|---|---|
| Cox = 3.9 ε0 / 4.148 nm | 8.325 fF/µm² |
| Weff = W - 2 dwc | 9.948 µm |
| Leff = L - 2 dlc | 0.4758 µm |
| intrinsic, 200 × 2/3 × Cox × Weff × Leff | 5.254 pF |
| overlap, 200 × (cgso + cgdo + 2 cf) × Weff | 0.952 pF |
| total | 6.206 pF |

The schematic bench gives 5.98 pF at tt, 3.6 % below the hand figure, and the extraction adds about 0.1 pF of wiring. The test tests/test_handcalc.py repeats this comparison with its own ngspice run and fails outside ±25 %, which catches a factor of 2.

Finding B1 of "Design review of the charge-pump regulator plan" took 4.8 pF for Cgs and Cgb at ff_hot. Less the overlap to the drain (0.48 pF), the bench gives 5.4 pF at ff_hot and 5.5 to 5.6 pF at the other corners for Cgs and Cgb at 10 mA, about 12 % more than the review assumed, which the undershoot budget of the regulator must carry.
