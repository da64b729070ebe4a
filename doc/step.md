# The load step

The undershoot row holds VOUT within 80 mV of its level when the load rises from 1 to 10 mA in 100 ns with the block's own 100 pF on VOUT. MP follows NG within about a nanosecond, so VOUT is NG less the gate-source voltage of MP at the load of the moment, and the undershoot is what NG fails to rise while that voltage grows by 130 to 160 mV. NG rises by the charge that the second stage delivers into it, which comes from VCP through the pull-up MU and RG while the sink M7 lets go.

## Benches

| Bench | Deck | Use | Stimulus |
|---|---|---|---|
| step | benches/step.sp | sign-off, specification row undershoot and the project's stretch row release_overshoot | from the settled state at 1 mA, the load rises to 10 mA from 2.5 to 2.6 µs and falls back to 1 mA from 8 to 8.1 µs, 10 µs in all, then 8 µs with the load held at 1 mA |
| step_held | benches/step_held.sp | design time | the same deck with VCP held by a source at the mean of its settle run (`vcp_settled` of the state table), while the pump still drives the node |

Both decks use Gear integration and a largest step of 1 ns, and the post script `python -m ocaps.regbench step` reads both raw files. The step starts where the load current, read through the 0 V source Vload, first leaves 1 mA by more than 1 % of the 9 mA swing, 1 ns after the ramp begins. The release starts where the load, after the final window, first leaves 10 mA by more than 1 % of the swing. The run with no step must hold the load within that band, and a run in which no step or no release is found fails. The recovery is read up to the end of the final window, so the release does not move it.

| Figure | Meaning |
|---|---|
| undershoot_mv | the time mean of VOUT over the 2 µs before the step start less its lowest value within the 5 µs after it |
| undershoot_at_ns | the time of that lowest value after the step start |
| noload_mv | the same figure over the same windows in the run with no step, which is the share of the pump ripple |
| vout_final_v | the mean of VOUT over the whole CCO periods from 7 to 8 µs |
| recovery_us | the time from the step start until VOUT enters vout_final_v ± 24 mV for the last time |
| q_ng_pc | the charge into NG from the step start until the recovery: the currents of the units of MU and of RG, less that of M7 |
| vcp_drop_mv | the undershoot figure read on VCP |
| mu_peak_ua | the largest current of MU into NG within the 5 µs after the step start |
| overshoot_mv | the highest value of VOUT within the 1.5 µs after the release start less its time mean over the 2 µs before it |
| overshoot_at_ns | the time of that highest value after the release start |

ngspice gives the BSIM4 drain current of a kit MOSFET with a sign that does not follow its direction, so the currents of MU and M7 are signed by their terminal voltages. RG's current is that of its end resistor on the side of NG. q_ng_pc counts channel currents only and leaves out the junction and overlap currents of the drains of MU and M7. It reads the devices by their schematic names, and the post script takes the number of MU's units from the netlist of the run and fails when the raw file lacks any of them. The lowest point of VOUT includes a trough of the pump ripple, and the step is placed at one point of the pump cycle.

## What sets the undershoot

With NG held, a step of the load lowers VOUT by the change of VGS of MP. C2 and the gate of MP share the charge that NG holds, so with no charge Q delivered into NG the undershoot is ΔVGS·(1 + Cgs/C2), and each charge delivered takes Q/C2 off it. A smaller C2 therefore needs less charge for the same undershoot, and the runs below bear this out, while removing C2 altogether leaves NG to follow VOUT through Cgs and raises the undershoot at every corner.

CR returns to VOUT, so VCP falls with VOUT during the step, and the headroom of MU, VCP - NG, is VCP - VOUT less VGS of MP less the sag of VCP - VOUT, whatever the undershoot. At ff_hot the pump holds VCP only 0.70 V above VOUT, and VGS of MP at 10 mA is 0.57 V (L 0.5 µm), so MU and RG run out of headroom within the edge. In the first design VCP fell below NG at the end of the edge at ff_hot, where the undershoot was largest (see Attempts). Every change that helps ff_hot either lowers the charge that NG needs, raises the current that MU delivers early in the edge, or keeps VCP from sagging.

## Attempts

Each attempt was rendered from a copy of designs/cpldo.toml, settled by the settle bench at every corner, and run through the step and dc benches on the schematic (`signoff sim signoff/cpldo.toml step dc --schematic --samples 0`, 2026-12-23). The undershoot is that of the step bench's post script. Where its vectors were missing from an early version of the deck (the first design and the first three rows) or the final window held fewer than four clock periods (the rows with nfet input switches at ff_hot), the same windows were read from the raw file by a short script. iq is iq_ua of the dc bench.

| Attempt | Change from the first design | Undershoot tt, ss_cold, ff_hot (mV) | iq tt, ss_cold, ff_hot (µA) |
|---|---|---|---|
| first design | MP L 0.5 µm, C2 two 20 pF, CR 20 pF, drive pair 40 µm against 80 µm, M12 two units | 67.0, 53.1, 108.8 | 121.0, 109.5, 127.3 |
| 1 | MU ten units | 60.2, 47.8, 97.5 | 128.5, 114.0, 140.0 |
| 2 | CR 40 pF | 68.3, 53.0, 104.0 | 121.0, 109.5, 127.3 |
| 3 | MP L 0.35 µm | 59.8, 46.3, 95.9 | 120.9, 109.3, 127.6 |
| 4 | MP 400 fingers | 75.3, 59.2, 108.9 | 122.9, 110.9, 130.4 |
| 5 | C2 two 10 pF | 63.5, 51.9, 100.1 | 121.0, 109.5, 127.3 |
| 6 | C2 removed | 85.5, 64.4, 114.6 | 121.0, 109.6, 127.3 |
| 7 | nfet_01v8 input switches of W 5 µm, cross-coupled, in a p-well at VDDP | 63.5, 50.3, 90.6 | 110.8, 104.2, not read |
| 8 | drive pair two units of 20 µm against five, M12 four units | 62.0, 50.1, 97.9 | 120.9, 109.0, 131.2 |
| 9 | 8 with MU ten units | 57.3, 41.5, 109.2 | 128.5, 113.1, 145.6 |
| 10 | 3, 5, 8 and 2 | 53.7, 40.8, 75.4 | 120.9, 108.7, 131.5 |
| 11 | 7, 3 and 8 | 52.5, 42.4, 76.7 | 110.7, 103.2, 117.2 |
| 12 | 7, 3, 8 and 5 | 52.9, 40.4, 70.4 | 110.6, 103.2, 117.2 |
| 13 | 7, 3, 8 and MU ten units | 49.2, 38.3, 67.3 | 119.5, 108.1, 133.5 |
| 14 | 10 with MP L 0.3 µm | 50.2, 40.8, 72.1 | 120.6, 108.3, 131.3 |
| 15 | 10 with C2 two 8 pF | 52.4, 39.3, 74.5 | 120.9, 108.7, 131.5 |
| 16 | 10 with MU seven units | 53.8, 37.8, 75.5 | 124.0, 110.3, 137.8 |
| 17 | 14 with CR 20 pF | 51.0, 39.2, 75.3 | 120.6, 108.4, 131.2 |
| 18 | 14 with the nfet input switches of 7 | 44.7, 38.7, 68.9 | 110.3, 102.7, 116.9 |

No single change reached 80 mV at ff_hot. More units of MU (1, 9 and 16) raise its resting current, which VCP supplies, so the pump at ff_hot sags further and the gain is lost there while iq grows. A wider MP (4) lowers the change of VGS but adds more gate charge than it saves. The nfet input switches (7) stop the input switches from leaking back and raise VCP at ff_hot by about 0.11 V at lower iq, but they slow the CCO at ff_hot to 4.7 MHz, below what the dc and step windows need for their whole periods, and with the other changes of 14 they gain only 3 mV (18). The design takes 14: MP L 0.3 µm, C2 as two 10 pF MIMs, CR 40 pF, the drive pair as two units of W 20 µm on FB against five on VREF, and M12 as four units, so that MU's drive has nearly twice the gain of the first design while MU rests at 6.9, 4.8 and 12.6 µA at tt, ss_cold and ff_hot (7.0, 5.3 and 10.3 µA before). CR of 40 pF is worth 3 mV at ff_hot (17), and its area is what the smaller C2 gives back.

## Figures

The figures below are the step bench's in `signoff run signoff/cpldo.toml` of 2026-12-23 on the committed design, on the schematic, and the held figures are from `signoff sim signoff/cpldo.toml step_held --schematic` of the same day.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| undershoot_mv | 50.2 mV | 40.8 mV | 72.1 mV | specification row undershoot, at most 80 mV |
| undershoot_at_ns | 20.5 ns | 18.5 ns | 99.1 ns | |
| noload_mv | 2.7 mV | 2.4 mV | 2.9 mV | |
| recovery_us | 0.142 µs | 0.111 µs | 0.189 µs | |
| q_ng_pc | 0.99 pC | 0.83 pC | 1.27 pC | |
| vcp_drop_mv | 77.4 mV | 60.0 mV | 108.9 mV | |
| mu_peak_ua | 21.3 µA | 17.2 µA | 27.3 µA | |
| overshoot_mv | 76.4 mV | 59.8 mV | 98.5 mV | the project's stretch row release_overshoot, no limit |
| overshoot_at_ns | 107.9 ns | 101.5 ns | 104.5 ns | |
| undershoot_mv, VCP held | 48.2 mV | 38.1 mV | 66.4 mV | |
| q_ng_pc, VCP held | 0.99 pC | 0.84 pC | 1.26 pC | |

With VCP held the undershoot is 2.0, 2.7 and 5.7 mV lower, which is the share of the pump's sag, largest at ff_hot where the headroom is least. The rest is the loop's. With VCP held the run with no step reads no ripple (below 3 µV), so the 2.4 to 2.9 mV of noload_mv is the pump ripple at VOUT. At ff_hot VOUT is lowest at the end of the edge, when MU is short of headroom, and at the other corners within the first 20 ns.

The first design missed the row at ff_hot by 29 mV (see Attempts). The study of that design with VCP held stiff at several levels ("OCAPS architecture", Loop) reached 80 mV at ff_hot only with VCP at least 1.1 V above VOUT, which the pump does not hold there. The built design meets the row with 7.9 mV to spare at ff_hot. The pull-up still delivers far less than the 1 mS of VOUT error within 20 ns that "OCAPS architecture", Loop, took from its study with an ideal pull-up. At ff_hot MU peaks at 27 µA for 71 mV of error, where a pull-up of 1 mS would give 50 µA, but the smaller charge that NG needs makes up for it.

## Load release

When the load falls back from 10 to 1 mA in 100 ns, MP must give up 9 mA of current at once while NG is still at its 10 mA level, so VOUT rises until the sink M7 pulls NG down by the change of VGS of MP. The step bench reads this as overshoot_mv, printed under the stretch row release_overshoot, which has no limit in the specification. In `signoff run signoff/cpldo.toml` of 2026-12-23 VOUT peaked at 1.277, 1.261 and 1.299 V at tt, ss_cold and ff_hot (see Figures), each at the end of the fall of the load, and dc_crossing read up to 113 mV at the crossings (see "The regulator", Crossings). The overshoot is larger than the undershoot at every corner. The pull-up MU has a drive that lifts it in the step, and the sink M7 has none, but no run has yet shown how much of the difference that accounts for.

tests/test_regulator_hand.py runs the step bench at tt and compares overshoot_mv with ngspice's own meas of the largest VOUT from 8 to 10 µs less its mean from 6 to 8 µs on the same run. Both read 76.374 mV in the pytest run of 2026-12-23, and the test asserts 2 %.

## Charge budget

The charge into NG was compared at tt with a charge budget in tests/test_regulator_hand.py, on a run of the step bench made by the test with X saved as well (2026-12-23, the committed design). The budget multiplies the capacitances at NG by the rises of NG, VOUT and X in that run between the step start and the recovery, over which NG rose by 95 mV. It is C2 (5 pF) times the rise of NG, the gate charge of MP with the capacitances of `ocaps.handcalc` (Cgs and Cgb times the rise of VGS, and Cgd times the rise of NG), and CM (1 pF) times the rise of NG less X. Within the step the midpoints of C2 and CM hold their charge, so each pair acts as its series value.

| Share | Budget |
|---|---|
| C2 | 0.473 pC |
| gate of MP | 0.451 pC |
| CM | 0.101 pC |
| sum | 1.025 pC |
| q_ng_pc of the bench | 0.992 pC |

The bench reads 3 % below the budget, and the test asserts agreement within a factor of 1.5. The same test file compares noload_mv (2.679 mV) with the mean less the trough of VOUT over the whole periods of the dc bench's window at 1 mA (2.770 mV, ripple 10.10 mV peak to peak, in the pytest run of 2026-12-23 with the dc bench of 8.8 µs), within a factor of 1.5, and asserts that it lies below that ripple.

## Cost

The cost of the step bench in `signoff run`, with its runs and those of the faults, is given in "Flow and its cost", Cost of the regulator benches, with the time of the whole signoff run and of CI. A run of the held bench took 34 to 49 s in `signoff sim` of 2026-12-23 with three runs side by side while other simulations ran.

## Faults

Both faults of the undershoot row are entries of signoff/cpldo.toml, each planted by a patch in tests/faults and caught on the schematic by `signoff run` of 2026-12-23.

| Entry | Patch | Undershoot tt, ss_cold, ff_hot | Caught |
|---|---|---|---|
| pass_half | MP with 100 fingers in designs/cpldo.toml | 49.9, 39.4, 88.3 mV | yes, at ff_hot |
| c2_removed_undershoot | C2 taken out of the amplifier's template, and its midpoint out of the state table | 78.2, 77.7, 86.4 mV | yes, at ff_hot |

Half of MP carries half the gate charge, but its VGS at 10 mA at ff_hot is higher, and MU runs out of headroom sooner. Without C2, NG follows VOUT through the gate of MP, and the ripple at VOUT rises to 5.0 to 8.5 mV (noload_mv). The build of c2_removed_undershoot drops the .ic lines of C2's midpoint from the state table, because ngspice under signoff stops on an .ic line whose node the netlist lacks. At tt and ss_cold the planted copy stays within the row (78.2 and 77.7 mV), so c2_removed_undershoot is caught at ff_hot alone, by 6.4 mV.

## Limits of the bench

- q_ng_pc and mu_peak_ua read the currents of MU, M7 and RG by their schematic instance names. An extracted netlist renumbers devices, so those two figures need another way in once the regulator is laid out.
- The step and the release are each placed at one point of the pump cycle. A step at another phase moves the lowest point by a part of the ripple, and the phase was not swept.
- The lowest point includes the trough of the pump ripple, which noload_mv gives.
