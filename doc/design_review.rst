Design review findings
======================

The regulator cpldo is an nfet_01v8_lvt source follower whose gate is fed from a closed-loop Dickson pump, after "A Wide Input Voltage Range, High PSR Low-Dropout Regulator with a Closed-Loop Charge Pump for Sensor Front-End Circuits", whose equations the rows cite by number. The findings are grouped below by the block they concern, each with its present status.

The L, O, B, C and R rows are given in full in "Design review of the charge-pump regulator plan", the L rows in its section Limits, errors and mode changes, the O rows in Ordinary operation, the B rows in Budgets, the C rows in Checks of the fixes, and the R rows in Second review, Third round and Fourth round. The E rows come from a review of the own extraction of the pass array ("Pass device MP", Own extraction), whose cases were worked on copies of the project, with a strap narrowed, a via left out and the planted short, and are kept as tests where a test is named. The P rows come from a review of the pump half as first drawn, with VDDP at 1.55 V and trapezoidal integration, and the A rows from a review of the amplifier and the whole regulator schematic as first drawn, with the n-wells of both input pairs at VIN and VCP held ideally in the AC run. Their cases were worked in short ngspice decks that are not kept in the repository, so their figures are left out here. The start bench, the 40 mismatch samples, the stress bench at tt and at ss_cold with 1.62 V, and a start into a fixed 10 mA were not run for the amplifier's findings.

A status is met, with the run that shows it, pending, with its key in signoff/pending, not built, or not reproduced where the case rests on a run that is not in the repository. Every schematic item that is met stays pending until the regulator's layout is built. The figures themselves are given in the cell documents, which the rows cite by title and section.

Pre-regulator
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - VDDP came from an nfet follower on VIN with its gate at VCP, so at power-up VCP = 0 held VDDP at 0 and neither the oscillator nor the pump could start. The zero state was stable at every corner.
     - blocking
     - A pre-regulator whose pfet_01v8_lvt pass device from VIN has its gate pulled down by default, so VDDP follows VIN from the start of the ramp until the amplifier takes over.
     - The start bench at the three corners, pump_start, and the stress bench, which scans the pre-regulator from t = 0.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23 (startup_us and max_pair_v in "The regulator", Figures) and in pump_start of `make pump` of 2026-12-23 ("Pump half of the regulator", Figures). Pending as cpldo:spec:overstress.
   * - P1
     - With VDDP set at 1.55 V and VIN ramping from 0 in 10 µs, the pre-regulator took over late, and VDDP and the inverters of the oscillator passed 1.8 V during the ramp.
     - blocking
     - VDDP is set at 1.50 V, so the amplifier takes over well before VIN reaches 1.75 V. pump_start judges VDDP and scans every device of the pump half over the whole run.
     - pump_start at the three corners, and the stress bench at ss, -40 °C with 1.98 V in.
     - Met at the three corners in pump_start of `make pump` of 2026-12-23 ("Pump half of the regulator", Figures). At ss, -40 °C with 1.98 V in, the stress bench passes 1.8 V in the oscillator during the ramp, before the pre-regulator takes over, pending as miss:pump:crossing_start_pair.
   * - P10
     - VDDP rose above its set point as the load on VCP fell, most at ff_hot with no load.
     - minor
     - VDDP is set at 1.50 V.
     - pump_loop.
     - Not reproduced. pump_loop runs with 20 µA only ("Pump half of the regulator", Figures), and no run with no load exists.

Pump and oscillator
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L2
     - With N = 2 from VDDP = 1.75 V at ff_hot, the middle flying node swings to nearly 3 VDDP, and the second switch blocks about 2 VDDP less a drop, 2.2 V or more.
     - blocking
     - A one-stage pump (N = 1) with two branches on opposite phases, cross-coupled pfet_01v8 output switches and input switches gated by their own clock, so that every pair in the pump is bounded by VDDP.
     - pump_alone, which prints the flying-node peak and the reverse charge, and the stress bench with every pump node saved, compared with the node levels of the model.
     - The pairs are met in `make pump` of 2026-12-23 and in the stress bench of `signoff run signoff/cpldo.toml` of 2026-12-23. The input switches still carry charge back at the top frequency ("Pump half of the regulator", Figures). The model's node levels are not built.
   * - O1
     - At ss_cold and 10 mA VCP must reach about 2.3 V, while equation 2 gives about 2.07 V unloaded for the two-stage pump with diode-connected pfet_01v8 switches, and a gate drive of 0 to VDDP cannot hold the input switch off with its node at 2 VDDP.
     - blocking
     - The gated one-stage pump of L2, whose open-loop output is close to 2 VDDP. Cross-coupled nfet input switches in an isolated p-well are the fallback.
     - pump_alone at ss_cold with VDDP at 1.55 V, 20 µA into 1.2 V and the CCO at its top frequency must give VCP of at least 2.4 V, and at ff_hot it prints the largest pair.
     - Met in `make pump` of 2026-12-23 ("Pump half of the regulator", Figures, where the fallback is recorded as well).
   * - C3
     - A pump-alone check of the fix with ideal 12 MHz clocks reached the VCP that ss_cold needs only with 4 pF flying capacitors, and the pair between the two flying nodes passed 1.8 V at tt with VDDP at 1.70 V.
     - serious (little margin on the flying-node pair)
     - Flying capacitors of 4 pF, with VDDP and the clock edges chosen for the flying-node pair.
     - pump_alone at ss_cold and ff_hot, and the stress bench at tt as well as ff_hot.
     - Met in `make pump` of 2026-12-23 and at the three corners in the stress bench of `signoff run signoff/cpldo.toml` of 2026-12-23 (row overstress_corners). Pending as cpldo:spec:overstress_corners.
   * - R2.1
     - With the n-well of an input switch on its flying node, the falling clock forward-biases its p+ to n-well junction every cycle. The model credits that current to the pump, while on silicon it goes largely to the substrate.
     - serious
     - Two cross-gated pfet_01v8_lvt selectors in the well of each switch tie it to the higher terminal. The forward voltage must stay at or below 0.3 V at every corner in steady operation (rule of "OCAPS architecture", Pump).
     - The device scan of the pump benches and of the stress bench (max_forward_v).
     - Met in `make pump` of 2026-12-23 ("Pump half of the regulator", Figures) and in the stress bench of `signoff run signoff/cpldo.toml` of 2026-12-23 ("The regulator", Figures).
   * - R3.1
     - The selectors stop conducting below their threshold, so the well of an input switch floats above VDDP through the low phase while its gate is at 0 V, and the gate-to-well pair passed 1.8 V at tt and at ss, -40 °C with 1.98 V in.
     - serious
     - The input switches take their gates from separate drivers on a low rail VLO of about 0.2 V.
     - The device scan of all six pairs of every device of the pump half in pump_loop at the three corners and at ss, -40 °C with 1.98 V in.
     - Met in `make pump` of 2026-12-23 ("Pump half of the regulator", Figures).
   * - P2
     - With trapezoidal integration the gate drivers and clock buffers passed 1.8 V in steady operation, and the largest pair moved from one 0.5 µs window to the next, because the method rings after the sub-ns edges.
     - serious
     - The pump benches use Gear with a 0.2 ns largest step, and VDDP is set at 1.50 V.
     - pump_loop at the three corners, and pump_loop at tt with 1, 0.2 and 0.1 ns steps.
     - Met in `make pump` of 2026-12-23, with the runs at other steps in "Pump half of the regulator", Figures. The step of the stress bench is R4.5.
   * - O4
     - The trough of the pump ripple adds to the undershoot figure, and a CCO band of 2 to 20 MHz overlapped the loop tones, where a ripple line near a tone leaks into it with a rectangular window.
     - serious
     - A ripple budget of 5 mV at VOUT ("OCAPS architecture", Budgets), with CR and the flying capacitors sized by equations 9 and 10. The dc bench prints the ripple, the step bench its reading with no step, and the loop bench fits the CCO harmonics beside its tones.
     - ripple_vcp_mv and ripple_vout_mv of the dc bench, noload_mv of the step bench, and the loop bench against the AC loop gain with VCP held.
     - noload_mv is read in `signoff run signoff/cpldo.toml` of 2026-12-23 ("The load step", Figures). The ripple at VOUT misses the budget, pending as miss:dc:ripple_vout. The loop bench fits the CCO's first three harmonics beside its tones and fails when a tone lies within 0.5 MHz of one of them (tests/test_loop_bench.py, and `make loop-ac` of 2026-12-23 at every corner, "The regulator", Loop bench). Equation 10 against ngspice is pending as unbuilt:model:pump_ripple.
   * - B2
     - The pump area of 5,000 µm² left at most 3.4 pF of reservoir, for which equation 10 gives far more than 5 mV of ripple at VOUT.
     - serious
     - As O4, with CR in the area budget. CR is 40 pF.
     - The dc bench's ripple against equation 10, and the step bench with the pump and with VCP held.
     - The step bench and the held bench are read in `signoff run signoff/cpldo.toml` and `signoff sim signoff/cpldo.toml step_held --schematic` of 2026-12-23 ("The load step", Figures). The ripple at VOUT is pending as miss:dc:ripple_vout and equation 10 as unbuilt:model:pump_ripple.
   * - P6
     - VIN draws far more than the pump's own twice its load, beyond the 25 µA that the iq budget of "OCAPS architecture", Budgets, plans for the pre-regulator, oscillator and drivers, and also with no load.
     - serious
     - None yet. Ib0, the VLO divider and the pump's switching at no load (P5) are cut with the regulator's iq budget.
     - pump_loop at the three corners, and iq_ua of the dc bench.
     - Pending as miss:pump:overhead_current ("Pump half of the regulator", Figures). The regulator's iq is met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23, pending as cpldo:spec:iq, and its spread over mismatch is pending as miss:dc:iq_mismatch.
   * - P9
     - Three devices of the oscillator's bias had no junction areas, and the 2 µm devices of the string carried the areas of 5 µm devices.
     - minor
     - The templates give every MOSFET ad, as, pd and ps from its own width.
     - test_diffusion_of_a_finger in tests/test_netlist.py.
     - Met, `bash .ci/run` on a clean clone of commit f157222 of 2026-12-23, which runs `make test`.

Feedback string and pump loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - O2
     - A sensing mirror at the bottom of the string needs a drain above about 1.3 V, while the CCO bias node sits below 1 V at ss_cold, so the mirror carries nothing, the CCO runs at its top frequency and the pump loop does not regulate.
     - blocking
     - The current is sensed at the top of the string. MF1, with source and n-well at VCP, feeds the mirror MF2, cascoded by MF3 with its gate at VOUT, which delivers the current into the CCO control on VDDP.
     - pump_loop with VOUT held at 1.2 V prints VCP - VOUT and the CCO frequency, compared with equation 9.
     - The loop regulates below its top frequency at every corner in `make pump` of 2026-12-23 ("Pump half of the regulator", Figures and Equations 9 and 10). The model of equation 9 is pending as unbuilt:model:pump_frequency, and the spread of the set point as miss:pump:vcp_tracking (P3).
   * - P3
     - The string holds VCP - VOUT far higher at ss_cold than at ff_hot, a spread several times that of VGS of MP, so at ff_hot and 10 mA RG and MU have little headroom, while at ss_cold RG carries twice the planned current. The string runs near 1 µA, where its diodes spread widely.
     - serious, blocking for the regulator at ff_hot
     - None yet. The string's current, the length of MF1 and the share of RF3 in the drop are sized with the regulator by the model and the optimiser.
     - pump_loop at the three corners.
     - Pending as miss:pump:vcp_tracking ("Pump half of the regulator", Figures).
   * - P4
     - At ff_hot MF2 leaks with no gate drive, so the sensed current is about twice the string current.
     - serious
     - None yet. Longer MF1 and MF2 and equal drain voltages on both are sized with P3.
     - None yet.
     - Pending as miss:pump:mirror_leakage.
   * - P5
     - VCP falls steeply with the load at ss_cold, and with no load the sensed current stays below Ib0, so the pump keeps switching with nothing drawn and equation 9 does not hold.
     - serious
     - None yet. The loop gain (mirror ratio, transconductance of the string, Ib0 against the string current) is set with P3.
     - None yet.
     - Pending as miss:pump:loop_gain.
   * - R4.6
     - The set point added the headroom of MU on top of a need that already held the drop across RG, which set the target about 0.3 V too high and would put VCP at ss_cold beyond what the pump reaches there.
     - minor
     - The need is VGS of MP at 10 mA, plus the VCP - NG that MU needs at its peak current, plus the sag Q/CR, within what the pump reaches at ss_cold ("OCAPS architecture", Pump).
     - The step bench's VCP and NG at ff_hot, and pump_alone at ss_cold.
     - Pending with the set point of the string as miss:pump:vcp_tracking. The undershoot row is met at ff_hot on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23, where VCP drops by 108.9 mV in the step (vcp_drop_mv), and the step bench prints no NG. At ss_cold the dc bench of the same run holds VCP at 2.345 V at 10 mA, below the 2.537 V of pump_alone at its top frequency in `make pump` of 2026-12-23.
   * - L5
     - With r = 2 and the mirror diode shorted, the remaining diode clamps VCP about one diode drop above VOUT, so no pair exceeds 1.8 V and the overstress bench passes with the fault planted.
     - serious
     - The string is MF1, r diodes and RF3 of equation 4, and the fault shorts MF1. A runaway of VCP is no longer claimed (R3.2).
     - The schematic run with MF1 shorted in tests/test_pump_fault.py, then the layout fault diode_short_stress.
     - Pending as unbuilt:fault:diode_short_stress. The schematic run finds no pair above 1.8 V ("Pump half of the regulator", MF1 shorted), so the entry is expected to stay a listed miss.
   * - R3.2
     - With MF1 shorted, the pump alone at ff_hot with the load of the fault stayed far below the VOUT + 1.8 V = 3.0 V that would overstress a pair, so the fault may not fail the overstress row.
     - serious
     - No design change. If the run with MF1 shorted shows no pair above 1.8 V, diode_short_stress is written as the specification states it and stays a listed miss with this analysis.
     - pump_loop at ff_hot with MF1 shorted, in tests/test_pump_fault.py.
     - Met on the schematic, `bash .ci/run` on a clean clone of commit f157222 of 2026-12-23, which runs `make test` ("Pump half of the regulator", MF1 shorted). The layout fault is pending as unbuilt:fault:diode_short_stress.

Amplifier and second stage
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L3
     - The undershoot budget charged only C2, while NG must also carry the gate charge of MP and CM·Δ(NG - X) within the 100 ns edge, so the pull-up through RG of the first cut undershot well beyond 80 mV.
     - serious
     - The model keeps the whole charge budget, and the push-pull second stage draws the charge from VCP through MU during the step (B1, C2).
     - q_ng_pc of the step bench at every corner, compared with the model's charge budget.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23, pending as cpldo:spec:undershoot. q_ng_pc agrees at tt with a charge budget of C2, the gate of MP and CM ("The load step", Charge budget). The model's charge budget is not built.
   * - L4
     - NG rests near 1.8 V at ff_hot with 10 mA, rises further in the step and follows VCP during the ramp while M6 is off, which puts more than 1.8 V across a single M6 and across C2 to VSS. NG is highest at ss_cold, and a scan that starts after the ramp misses it.
     - serious
     - M6 is cascoded by M7, whose gate is at VOUT and which sits in deep n-well with its p-well at its source. C2 is two MIM capacitors in series with the midpoint held at VOUT. The stress scan covers every device from t = 0.
     - The stress bench from t = 0 at the three corners, and at the ten crossings of `make crossings`.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23 ("The regulator", Figures), pending as cpldo:spec:overstress and cpldo:spec:overstress_corners. The crossings of `make crossings` of 2026-12-23 ("The regulator", Crossings) have their largest pair in the oscillator, and two pass 1.8 V there during the ramp, pending as miss:pump:crossing_start_pair.
   * - B3
     - VCP near 2.2 V at ff_hot was referenced to ground by the VDDP follower, the top feedback diode and the upper pump switches, and M6 with C2 held NG near 1.8 V, so the nominal design failed the overstress row and diode_short_stress could not turn a pass into a fail.
     - blocking
     - The follower is removed (L1), the top of the string is MF1 with its n-well at VCP (O2), every nfet whose drain can exceed 1.8 V sits in deep n-well with its p-well at its source, the pump switches take their gates within VDDP of their sources (L2), and M6 is cascoded and C2 split (L4).
     - The stress bench at ff_hot, compared with the model's table of device voltages.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23, pending as cpldo:spec:overstress. The model's table is not built.
   * - C1
     - With C2 from a filter node to VOUT, a 1 to 10 mA step drove VOUT toward 0 V, because the filter node and NG followed VOUT down. Only the transient shows it.
     - blocking
     - C2 is back at NG to VSS, as two MIM capacitors in series.
     - The step bench at every corner, and the fault c2_removed_undershoot.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23, with c2_removed_undershoot caught at ff_hot ("The load step", Figures and Faults). Pending as cpldo:spec:undershoot.
   * - C2
     - With C2 at NG and a pull-up through RG alone, the step missed 80 mV at ss_cold and ff_hot, and a larger C2 made it worse.
     - blocking
     - A push-pull second stage with the pull-up MU from VCP, whose drive must reach about 1 mS of VOUT error within about 20 ns ("OCAPS architecture", Loop).
     - The step bench at every corner against the model's charge budget, and the stress bench on MU and its level shift.
     - The undershoot row is met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23, pending as cpldo:spec:undershoot, but the drive falls far short of 1 mS, pending as miss:amplifier:pullup_gain ("The load step", Figures). The model's charge budget is not built.
   * - O3
     - In a linear model of the first cut, removing C2 improved both psr_1m and the phase margin, because above the dominant pole M6 presents a far larger admittance at NG than C2, so c2_removed could not fail psr_1m.
     - serious
     - None for psr_1m. C2 stays at NG for the load step, c2_removed is written as the specification states it and is expected to stay a listed miss, and c2_removed_undershoot plants the same patch and fails spec:undershoot.
     - An AC run with VCP held and the psr benches, each with and without C2, and the entries c2_removed and c2_removed_undershoot.
     - As expected. c2_removed_undershoot is met, caught at ff_hot in `signoff run signoff/cpldo.toml` of 2026-12-23 ("The load step", Faults). c2_removed is entered and not caught: a copy with the patch read psr_1m within 1.2 dB of the design at every corner, pending as cpldo:faults:c2_removed ("The regulator", Supply rejection). The AC run with VCP held agrees with psr_hf_held within 1.3 dB and 3° (`make psr-ac` of 2026-12-23). The AC run without C2 was not made.
   * - R2.2
     - At ss_cold with a 10 mA load, X sits near 0 V until VOUT reaches 1.2 V while NG rises near 1.9 V, which put more than 1.8 V across CM. The start bench ran at 1 mA only.
     - serious
     - CM is two MIM capacitors of twice its value in series with the midpoint held at VOUT through 2 MΩ, and the stress bench starts into 10 mA as well as into 1 mA.
     - The stress bench with both start loads at every corner.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23 ("The regulator", Figures), pending as cpldo:spec:overstress_corners.
   * - R3.4
     - The plan quoted more phase margin for the first cut than its own linear model gave, and the gate capacitance of M1 at FB took ff_hot below 60°.
     - serious
     - CM and RM are derived again with the poles of the first stage, and the amplifier is designed for at least 60° in an AC run with VCP held before the loop bench exists.
     - `make loopgain` at every corner and both loads, and later the loop bench.
     - Met at design time in `make loopgain` of 2026-12-23 ("The regulator", Loop gain with VCP held). The loop bench is not built, pending as cpldo:spec:pm_1ma and cpldo:spec:pm_10ma.
   * - A4
     - With VCP held ideally the AC run overstated the phase margin, because CR returns VCP to VOUT and VCP follows VOUT at MHz. With CR and the pump's output resistance the margin at ff_hot and 10 mA fell below the 60° target of R3.4.
     - serious
     - The AC run holds the level of VCP through 1 H, with the pump's output resistance and CR at AC.
     - `make loopgain`.
     - Met at design time in `make loopgain` of 2026-12-23 ("The regulator", Loop gain with VCP held). The loop bench is pending as cpldo:spec:pm_1ma and cpldo:spec:pm_10ma.
   * - A1
     - M9 had its drain at VSS and its n-well at VIN, so its drain junction held VIN, close to 2 V at ff_hot, and the drain of M8 rested near VSS with the same well.
     - blocking
     - The n-wells of M1, M2, M8 and M9 are at their tails, M9 returns into an nfet diode, and the bias tail resistor lies on an n-well at VIN.
     - The stress bench at every corner.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23, where the largest pair lies in the oscillator ("The regulator", Figures).
   * - A2
     - The drive of MU was dead, because the fixed subtraction exceeded the current of the pair through unequal mirror ratios, so MU carried almost nothing at rest or in the step.
     - blocking
     - Every ratio of the drive is built of repeated units, and M8 rests a little above the fixed current, so MU rests at a few µA and grows with the error ("The regulator", Circuit).
     - mu_peak_ua of the step bench, and test_ratios_of_the_drive_are_repeated_units in tests/test_netlist.py.
     - MU rests and rises in the step bench of `signoff run signoff/cpldo.toml` of 2026-12-23 ("The load step", Figures), but its gain is below the 1 mS of "OCAPS architecture", Loop, pending as miss:amplifier:pullup_gain.
   * - A3
     - With the n-wells of the pairs at VIN, the body effect moved the tail with VIN and the gate capacitance of M1 and M8 carried it into FB, so VOUT/VIN with VCP held missed both psr rows at ff_hot and 10 mA.
     - blocking
     - The n-wells of the pairs are at their tails (A1).
     - The psr_lf and psr_hf benches.
     - Not built, pending as cpldo:spec:psr_10k and cpldo:spec:psr_1m. The AC check of the fix made in the review is not reproduced on the committed design.
   * - A6
     - VOUT overshoots at ff_hot during the ramp, before the bias holds VREF across RB, and the start bench measured only from the end of the ramp.
     - minor
     - The start bench prints vout_peak_v, the highest VOUT of the run.
     - The start bench at every corner.
     - Pending as miss:start:ramp_overshoot (vout_peak_v in "The regulator", Figures, from `signoff run signoff/cpldo.toml` of 2026-12-23).
   * - A8
     - The bias sits a few percent low at ff_hot, a systematic offset of the bias amplifier.
     - minor
     - None. Every current of the amplifier scales with it, and no row depends on the absolute bias.
     - None.
     - Not reproduced.

Pass device
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - The 200 fingers of MP carry their Cgs and Cgb to VOUT, and with the sink of the first cut, holding the undershoot took so much standing current in M6 that iq passed 150 µA through a pump multiplication of 3.
     - blocking
     - The second stage is push-pull (C2), the pump multiplication is 2 (N = 1), and the length of MP trades gate charge against output resistance. MP is drawn at L 0.3 µm.
     - The step bench at ff_hot against the model's undershoot, and iq at 1 mA.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23 ("The load step", Figures, and "The regulator", Figures), pending as cpldo:spec:undershoot and cpldo:spec:iq. The gate capacitance at L 0.3 µm is in "Pass device MP", Bench (`make signoff` of 2026-12-23). The model and the sweep of L are not built, pending as unbuilt:tool:optimiser, and lengths below 0.3 µm as miss:layout:pass_short_l.
   * - R4.2
     - The 200 separate fingers of the extracted pass array double a transient, and its strap network on VOUT adds to every time step, so the extracted regulator costs far more than twice the schematic a Newton iteration.
     - blocking
     - The ratio is brought to at most 2 before the psr and loop benches land, by a pass array drawn for few fragments and, where needed, the project's own RC extraction with coarser thresholds, each compared with signoff's extraction on the pass bench.
     - The dc bench at tt with the extracted pass array inside the regulator, its ratio recorded in "Flow and its cost", and VGS of the pass bench on both extractions.
     - Met at tt, `make ratio` of 2026-12-23: signoff's extraction of the committed drawing costs 7.32 times the schematic, and the project's own extraction, signoff's network reduced to four groups of fingers, 0.98 and 0.99 times in two runs, and 1.13 times before finding E1 was mended. The own extraction is held to signoff's on the pass bench by `make compare` ("Pass device MP", Own extraction). The 8.9 times of "Design review of the charge-pump regulator plan" rests on a run that is not in the repository, so it is not reproduced.
   * - E1
     - The own extraction tied the bodies of MP to the VOUT port, while in signoff's extraction they sit 1.24 mV up the source network at 10 mA. The extra reverse bias put VGS at 10 mA 0.21 to 0.22 mV above signoff's and the strap drop at 1.07 to 1.08 of it.
     - serious
     - The bodies share one node at their mean drop, reached from VOUT through one resistor, and each group's sources hang below it.
     - tests/test_reduce.py (bodies at the near source, bodies beyond the sources), and `make compare` at every corner.
     - Met, `make signoff` of 2026-12-23 ("Pass device MP", Own extraction).
   * - E2
     - Fingers that share a terminal node drew one share of current at that node, not one for each finger, which gives 1.5 ohm in place of 2 and 1 ohm in a hand case of two fingers on one node and one on another.
     - minor
     - Each finger draws its share at its node, so a shared node draws the current of every finger on it.
     - tests/test_reduce.py, the shared terminal case.
     - Met in the pytest run of 2026-12-23. The committed drawing has no shared terminal node.
   * - E3
     - The diffusion areas were summed as the extraction wrote them, although half the fingers have their drain on VOUT, which put 295.8 µm² of drain on VIN against 290.0 µm².
     - minor
     - The areas and perimeters of a finger follow their nets.
     - tests/test_reduce.py, the swapped drain and source case.
     - Met in the pytest run of 2026-12-23.
   * - E4
     - `ocaps compare-reduced` passed on figures older than the reduced netlist after its resistors were edited in a copy of the project.
     - minor
     - The command refuses figures older than the reduced netlist or signoff's extraction.
     - tests/test_compare.py, the case of figures older than the reduced netlist.
     - Met in the pytest run of 2026-12-23.
   * - E5
     - signoff's pex accepts the reduced netlist with one finger missing (m = 49 in one group), within its size tolerance of 1 %, and the test counted only the groups.
     - minor
     - The test of the committed array asserts that the m of the groups add up to the fingers of signoff's extraction and of the design point.
     - tests/test_reduce.py, test_reduced_array_matches_the_schematic.
     - Met in the pytest run of 2026-12-23.
   * - E6
     - The test of the planted short applied its patch to the project copy that the test of the committed array shares, so a change of order would judge the committed array on a shorted layout.
     - minor
     - Each of the two tests builds its own copy.
     - tests/test_reduce.py.
     - Met in the pytest run of 2026-12-23.

Benches and flow
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R2.3
     - The standing current of M6 falls as the load rises, so an iq taken at 10 mA can pass while the current at 1 mA exceeds 150 µA.
     - serious
     - iq_ua is the larger of the values at 1 mA and at 10 mA, each averaged over whole CCO periods.
     - The dc bench, the larger-of-two rule in both orders in tests/test_regulator_measure.py and tests/test_regbench.py, and iq at tt against a sum of branch currents from two simulations in tests/test_regulator_hand.py.
     - Met on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23 ("The regulator", Figures), pending as cpldo:spec:iq.
   * - A7
     - The start into 10 mA ramped its load with time, so at ss_cold the regulator started into less than 10 mA.
     - minor
     - The loads of the start and stress benches are the full current times tanh(VOUT/0.1 V) from t = 0.
     - The start and stress benches.
     - Met in `signoff run signoff/cpldo.toml` of 2026-12-23.
   * - A9
     - benches/state/cpldo.ic picks its state by the supply alone, so a tt run at 1.98 V starts from the state of ff_hot.
     - minor
     - None. The state is only a start, and the settling test of the dc bench decides whether the window is settled.
     - The settling test of ocaps.regbench, tested in tests/test_regbench.py.
     - Met, `bash .ci/run` on a clean clone of commit f157222 of 2026-12-23, which runs `make test`.
   * - O5
     - A linear drift across one 10 kHz period leaks into the fundamental bin, so tens of µV of settling drift read as about -50 dB on a 5 mV tone and can also cancel part of the tone.
     - serious
     - The psr_lf bench fits its tone by least squares with an offset, a slope and a square term over one whole period, prints the trend (trend_uv) and fails when it exceeds a bound stated in the bench.
     - A unit test of the fit on a synthetic tone plus a ramp of both signs, and psr_lf at tt against an AC run with VCP held.
     - Not built, pending as cpldo:spec:psr_10k.
   * - R3.5
     - After a measurement named like a node, ngspice reads v(node) as the new scalar, so a bench would compare against a constant without notice.
     - minor
     - No measurement takes the name of a node, and the device scan refuses a vector that a measurement has overwritten.
     - The node-name cases of the device scan in tests/test_stress.py.
     - Met, `bash .ci/run` on a clean clone of commit f157222 of 2026-12-23, which runs `make test`.
   * - P7
     - The ideal 20 µA sink of pump_start pulled the idle VCP below ground before the pump ran, which gave false pairs above 1.8 V and false forward junctions.
     - minor (bench)
     - The load in pump_start flows only once VCP is 0.3 V above VOUT and ramps with VIN.
     - pump_start.
     - Met in `make pump` of 2026-12-23.
   * - B4
     - The first budget put the psr bench beyond its 2 minutes at a 20 MHz CCO, through the time to read the models and the cost of a pump cycle with the pass array, and the whole run near 100 CPU minutes before extraction.
     - serious
     - The CCO is capped near 12 MHz, each bench is budgeted from its simulated time and measured cost, the optimiser treats f_max as a constraint, and the budgets are stated for 2 cores.
     - The psr bench timed at ss_cold on the first extracted netlist, and a whole signoff run timed.
     - The CCO stays within 12 MHz at the three corners in `signoff run signoff/cpldo.toml` of 2026-12-23 ("The regulator", Figures). The fixed cost of a bench and the cost of a time step are measured in "Flow and its cost", Simulator and Cost of the first cell. The psr bench and the extracted regulator are not built, pending as cpldo:spec:psr_10k and unbuilt:cell:cpldo_layout.
   * - P8
     - A pump cycle of pump_loop on the schematic with a 0.2 ns largest step cost many times what the budget of B4 assumed a cycle with the pass array.
     - serious
     - The cost is measured and recorded, and the step and the windows of the sign-off benches are chosen with the regulator.
     - The cost of each pump bench in "Pump half of the regulator", Cost.
     - Pending as miss:pump:cycle_cost.
   * - A5
     - The stress bench with a 0.2 ns largest step over two transients of 24 µs costs several times the average run.
     - serious
     - The 0.2 ns step was kept at first, because the pairs at the clock edges depend on the step and the integration method. The bench now runs two transients of 20 µs at 0.5 ns, and its step error tightens the overstress bar (R4.5).
     - The cost of each bench and of the whole signoff run in "Flow and its cost".
     - Met on the schematic, the ledger in "Flow and its cost", Ledger, priced from runs of 2026-12-23.
   * - R3.3
     - About 75 runs at 90 s came to more than the 100 CPU minutes of the run budget, and on 2 cores to more than the 60 minutes of CI.
     - serious
     - An average of 70 CPU seconds a run for about 80 runs, benches that start from a committed settled state where they can, both stress starts in one run, and CI timed on two cores.
     - "Flow and its cost" records the run count, the cost of each bench and the time of .ci/run on two cores.
     - Met on the schematic, `make signoff` of 2026-12-23 and `bash .ci/run` on a clean clone of commit f157222 of 2026-12-23 ("Flow and its cost", Cost of the regulator benches). The extracted netlist is R4.2, and the missing rows of the ledger are R4.4.
   * - R4.4
     - The ledger left out runs that signoff makes (the stretch rows, the pass bench at three corners, the extraction of each planted layout, the overhead of each run), and priced the stress row from a transient that had not been run.
     - serious
     - One ledger row for every bench that signoff runs and every fault with its extraction, each priced from a run of its own deck.
     - The ledger against the CPU time of the signoff run that CI makes.
     - Met, "Flow and its cost", Ledger: one row for every bench that signoff runs and every fault that the specification names, priced from runs of 2026-12-23 where the deck exists and marked as estimates where it does not (psr_lf, psr_hf, loop, the faults on them and the layout faults).
   * - R4.1
     - Tones from 100 kHz over three periods of the lowest tone, at two loads and two amplitudes, cost many times the ledger's price of the loop bench, and miller_quarter runs it again at three corners.
     - blocking
     - All tones in one run from 0.5 MHz with the CCO harmonics fitted beside them, each load from its own settled state, the second amplitude a design-time check only, and the bench priced from one run at tt before the ledger relies on it.
     - The loop bench's row in the ledger, priced from its own run, and its comparison with the AC loop gain.
     - Met on the schematic. The loop bench runs all ten tones at once from 0.5 MHz, each load from its own state in one deck, with the CCO's harmonics fitted beside the tones, at 33 s of CPU a run at tt ("Flow and its cost", Ledger). It agrees with `make loopgain` within 1.3 dB and 2.0° at every corner and load, and a second amplitude is checked at tt only (`make loop-ac` of 2026-12-23, "The regulator", Loop bench). The layout items stay pending as cpldo:spec:pm_1ma and cpldo:spec:pm_10ma.
   * - R4.3
     - Under a planted layout fault signoff reaches only the nets labelled in the top cell, while nearly every .ic line of the state table names an inner net. ngspice only warns about such a line and runs on, so a fault would be judged on a start-up transient of a pump that needs about 30 µs to settle.
     - serious
     - The layout labels in the top cell every net that a state table or deck names, `make state` writes nets only, and every post script fails when the log shows an ignored .ic line.
     - A test that the extracted netlist of a planted copy holds every node of the state tables, and a test of a post script on a log with an ignored .ic line.
     - In part. Every post script of ocaps.regbench and ocaps.pumpbench fails on a log with an ignored .ic line (tests/test_runlog.py, with a log that ngspice wrote for a missing node), and `make state` writes the nets of the regulator only, for both tables. The builds of the faults c2_removed and c2_removed_undershoot delete the lines of the midpoint of C2 from the state tables so that their runs start (their [[fault]] entries in signoff/cpldo.toml). The regulator's layout is not built, so its labels and the test of a planted copy's extracted netlist are not built either.
   * - R4.5
     - pump_loop at tt read its largest pair at 1, 0.2 and 0.1 ns without converging in one direction ("Pump half of the regulator", Figures), so 0.2 ns is no converged reference, and an error of that size could hide a pair above 1.8 V in the stress bench at tt.
     - serious
     - The step error of max_pair_v is found at every corner at half and a quarter of the sign-off step around the peak, and the project's configuration tightens overstress and overstress_corners by it through [limits].
     - The step-error runs in "The regulator", and the tightened bars in signoff/cpldo.toml.
     - Run, and pending. `make stress-step` of 2026-12-23 found a step error of 27.7 mV at ss_cold ("The regulator", Stress step), and overstress_corners in signoff/cpldo.toml is tightened to 1.7723 V at every corner, where the schematic misses (cpldo:spec:overstress_corners/schematic). signoff's [limits] takes no bar of a specification row, so overstress keeps 1.8 V, with a 'tool:' reason in cpldo:spec:overstress.
   * - R4.7
     - A dc bench shortened to 8.8 µs moves vout_10ma by about as much as the whole change from 1 to 10 mA, so load_reg no longer resolves the load regulation.
     - minor
     - load_reg is read as the stretch figure that includes the remaining settling, or from a later window, and the document says which.
     - load_reg of the shortened bench against the committed 14 µs run at one corner.
     - Met. The dc bench runs 8.8 µs with its 10 mA window from 4.6 µs, and "The regulator", Benches, says that load_reg includes the remaining settling, which moved vout_10ma by 0.15 to 0.25 mV against the 14 µs bench over the three corners and 40 samples ("The regulator", Bench settings).
