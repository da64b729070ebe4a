Design review of the charge-pump regulator
==========================================

The regulator cpldo is an nfet_01v8_lvt source follower whose gate is fed from a closed-loop charge pump, after "A Wide Input Voltage Range, High PSR Low-Dropout Regulator with a Closed-Loop Charge Pump for Sensor Front-End Circuits", whose equations the rows cite by number. Each row below is a fault found in the plan of the regulator, with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. The findings are given in full in "Design review of the charge-pump regulator plan", and a test or run that is not in the repository is marked as not built.

First review
------------

The first review took one kind of failure at a time across the whole plan. Simulation figures come from short ngspice decks written for the review.

Limits and mode changes
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run and its status
   * - L1
     - VDDP came from an nfet follower on VIN with its gate at VCP. At power-up VCP = 0 held VDDP at 0 and neither the CCO nor the pump could start, and that zero state was stable at every corner.
     - blocking
     - VDDP is made by a pre-regulator whose pfet_01v8_lvt pass device from VIN has its gate pulled down by default. VDDP follows VIN from the start of the ramp until the amplifier holds it at its set point (1.70 V in the plan, 1.50 V in the design point), which must happen before VIN passes 1.75 V at ff_hot.
     - The start bench (benches/start.sp) in `signoff sim signoff/cpldo.toml dc start stress --schematic` of 2026-12-23: the regulator starts on its own at tt, ss_cold and ff_hot, VOUT is within 24 mV of its final value when the ramp ends (startup_us 0) and ends at 1.2006, 1.2008 and 1.2007 V. The stress bench scans the pre-regulator from t = 0 with the rest of the regulator (largest pair of any device 1.794, 1.760 and 1.774 V). Met on the schematic. VOUT overshoots to 1.278 V at ff_hot during the ramp, pending as miss:start:ramp_overshoot.
   * - L2
     - With N = 2 from VDDP = 1.75 V at ff_hot, the middle flying node swings to nearly 3 VDDP and the second switch blocks about 2 VDDP less a drop, 2.2 V or more. VCP alone reaches 2.07 to 2.22 V with the drop across RG.
     - blocking
     - A one-stage pump (N = 1) with two branches on opposite phases, cross-coupled pfet_01v8 output switches and input switches gated by their own clock. Every pair in the pump is then bounded by VDDP, at most 1.75 V, and the multiplication falls from 3 to 2, which frees about 18 µA.
     - The stress bench on the schematic at ff_hot with every pump node saved, its node levels compared with the model's equation 9 (order of work, steps 2 and 3). Not built, pending as cpldo:spec:overstress. The pump alone in benches/pump_alone.sp (`make pump` of 2026-12-22): flying-node peak 2.613, 2.692 and 2.458 V, reverse charge through the input switches 2.50, 1.57 and 3.41 pC a cycle, largest pair 1.710, 1.717 and 1.672 V at tt, ss_cold and ff_hot. The pairs are met. The reverse charge at the top frequency stays, and the architecture's fallback was tried and recorded in doc/pump.md.
   * - L3
     - The undershoot budget charged only C2 by 80 mV (0.8 pC), while NG must also carry the gate charge of MP (about 0.8 pC across 157 mV of VGS at ff_hot) and CM·Δ(NG - X), 1.6 to 1.9 pC within 100 ns. With 12 to 15 µA of pull-up through RG the first cut undershoots by 99 mV or more.
     - serious
     - The model keeps the whole charge budget. The second stage is push-pull, and the charge comes from VCP through the pull-up MU during the step instead of from standing current (B1 and C2).
     - The step bench (benches/step.sp) in `signoff run signoff/cpldo.toml` of 2026-12-23: q_ng_pc 0.99, 0.83 and 1.27 pC at tt, ss_cold and ff_hot, with undershoots of 50.2, 40.8 and 72.1 mV. At tt q_ng_pc (0.992 pC) agreed within 3 % with a hand budget of C2, the gate charge of MP and CM (1.025 pC) in tests/test_regulator_hand.py. Met on the schematic, the layout item pending as cpldo:spec:undershoot. The model's charge budget (order of work, step 3) is not built.
   * - L4
     - NG rests at 1.77 V at ff_hot and 10 mA, rises further in the step and follows VCP during the ramp while M6 is off, which puts more than 1.8 V across a single M6 and across C2 to VSS, missed by a scan that starts after the ramp. At ss_cold NG reaches 1.89 V, more than at the fast corner on this branch.
     - serious
     - M6 is cascoded by M7, whose gate is at VOUT and which sits in deep n-well with its p-well at its source. C2 is two MIM capacitors in series with the midpoint held at VOUT, about 1 V each. The stress scan covers every MOSFET, resistor and capacitor from t = 0, and the crossing runs add ss, -40 °C at 1.98 V in.
     - The stress bench (benches/stress.sp) from t = 0 with starts into 1 mA and into 10 mA and both load steps, in `signoff sim signoff/cpldo.toml dc start stress --schematic` of 2026-12-23: largest pair of any device 1.774 V at ff_hot, and 1.794 V at tt and 1.760 V at ss_cold in the project's own row overstress_corners. M7 held at most 1.41 V, MUC 1.54 V, each half of C2 at most 0.99 V (ss_cold, start into 10 mA). Met on the schematic, the layout item pending as cpldo:spec:overstress. The crossing at ss, -40 °C and 1.98 V is given in doc/regulator.md, and the other crossings stay pending as unbuilt:study:crossings.
   * - L5
     - With r = 2 and the mirror diode shorted, the remaining diode clamps VCP at VOUT plus one diode drop at the full pump current, 1.9 to 2.5 V. No pair then exceeds 1.8 V and the overstress bench passes with the fault planted.
     - serious
     - The string is the mirror-input diode MF1 (O2), r diodes and the series resistor RF3 of equation 4, and the fault shorts MF1. RF3 was to leave the string unable to hold VCP - VOUT below 1.8 V, but R3.2 showed that the pump cannot reach that, and the runaway is no longer claimed.
     - The layout fault diode_short_stress (order of work, step 5) is not built, pending as unbuilt:fault:diode_short_stress. The schematic-level MF1-short run in tests/test_pump_fault.py, recorded in doc/pump.md, passes: at ff_hot VCP settled at 2.096 V and VCP - VOUT at 0.896 V, and the largest pair was 1.632 V, so no pair passes 1.8 V and the layout fault stays open with that analysis.

Ordinary operation
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run and its status
   * - O1
     - At ss_cold and 10 mA, NG = 1.2 + 0.681 = 1.88 V and VCP needs 2.24 to 2.33 V, while equation 2 with diode-connected pfet_01v8 switches (\|VGS\| 0.93 V) and N = 2 from 1.62 V gives 2.07 V unloaded and about 1.5 V at 17 µA. A gate drive of 0 to VDDP cannot hold the input switch off with its node at 2 VDDP, and a 0.93 V switch drop forward-biases the source junction.
     - blocking
     - The gated one-stage pump of L2, whose open-loop output is close to 2 VDDP. The input switch stays off only while its node peaks below VDDP + \|VTH\|, which the slowed clock edges and a strong output switch must hold. Cross-coupled nfet input switches in an isolated p-well are the fallback.
     - The pump alone in benches/pump_alone.sp at ss_cold with VDDP at 1.55 V, 20 µA into a 1.2 V source and the CCO at its top frequency, where VCP must reach at least 2.4 V, and at ff_hot for the largest terminal pair (`make pump` of 2026-12-22): VCP 2.536 V at ss_cold, largest pair 1.672 V at ff_hot. Met.
   * - O2
     - The diode nearest VOUT has its source at 1.2 V, so its mirror output needs a drain above about 1.3 V, while the CCO bias node sits at VDDP - 0.62 V (0.93 to 1.0 V) at ss_cold. The mirror then carries nothing, the CCO runs at its top frequency and VCP climbs to its open-loop value, where equations 9 and 10 do not hold.
     - blocking
     - The current is sensed at the top of the string. MF1 (a pfet_01v8_lvt diode with source and n-well at VCP) feeds the mirror MF2, cascoded by MF3 with its gate at VOUT, which delivers the current into the CCO control on VDDP. Every pair of MF1 to MF3 stays near 1.2 V or below.
     - The model of equation 9 against ngspice (order of work, step 3) is not built, pending as unbuilt:model:pump_frequency. Pump, CCO and string with VOUT held at 1.2 V at ss_cold in benches/pump_loop.sp, which prints VCP - VOUT against the drop of the string and the CCO frequency against equation 9 (`make pump` of 2026-12-22): at ss_cold VCP - VOUT 1.225 V with 0.77 µA in the string, and the CCO at 8.37 MHz against 9.90 MHz from equation 9 (doc/pump.md). The loop regulates below its top frequency at every corner, but its set point spreads across corners (P3).
   * - O3
     - A linear model of the first cut at 10 mA with VCP held gave psr_1m of -43.8 dB with C2 and -44.9 dB without it, and 61° against 89° of phase margin, because above the dominant pole M6 looks like a diode of about 315 µS at NG against 63 µS for C2 at 1 MHz. Removing C2 improved both rows, so c2_removed could not fail psr_1m.
     - serious
     - None for psr_1m, because no sound placement of C2 changes it (C1). C2 stays at NG, where it holds NG in the load step. The entry c2_removed is written as the specification states it and is expected to stay a listed miss with this analysis, while c2_removed_undershoot plants the same patch and fails spec:undershoot. psr_1m is met through the pump path, where VCP may follow VIN by at most about -12 dB at 1 MHz at ss_cold.
     - An AC run with VCP held and the psr benches (benches/psr_lf.sp and benches/psr_hf.sp), each with and without C2 at every corner, and the entry c2_removed. Not built, pending as cpldo:spec:psr_1m and unbuilt:fault:c2_removed. The entry c2_removed_undershoot (tests/faults/c2_removed.patch) is caught on the schematic in `signoff run signoff/cpldo.toml` of 2026-12-23: the planted copy undershoots by 86.4 mV at ff_hot (78.2 and 77.7 mV at tt and ss_cold), against 72.1 mV without the fault (doc/step.md).
   * - O4
     - Equation 10 with the first cut gave 0.2 to 0.39 V of ripple at VCP and 5.6 to 11 mV at VOUT, whose trough adds to an undershoot figure already near 80 mV. The CCO band of 2 to 20 MHz overlapped the loop tones, and a ripple line two bins from a 5 mV tone leaks 0.9 to 1.8 mV into it with a rectangular window, about 10 to 20° of phase error.
     - serious
     - A ripple budget of 5 mV at VOUT is carved out of the undershoot, with CR and the flying capacitors sized by equations 9 and 10. The dc bench prints the ripple at VCP and VOUT and the step bench its reading with no step. The loop bench uses a Hann window over three periods of the lowest tone, keeps its tones away from the measured CCO frequency and its harmonics, and repeats at two amplitudes.
     - The step bench (benches/step.sp) in `signoff run signoff/cpldo.toml` of 2026-12-23 reads the undershoot figure with no step (noload_mv) as 2.7, 2.4 and 2.9 mV at tt, ss_cold and ff_hot, and with VCP held below 3 µV, so that share of the 72.1 mV at ff_hot is the pump ripple. The ripple at VOUT misses its 5 mV budget in the dc bench, pending as miss:dc:ripple_vout. The loop bench (benches/loop.sp) against an AC loop gain with VCP held is not built, pending as unbuilt:model:pump_ripple, cpldo:spec:pm_1ma and cpldo:spec:pm_10ma.
   * - O5
     - A linear drift D across one period leaks \|D\|/π into the 10 kHz bin, so 50 µV of drift alone reads as -50 dB on a 5 mV tone (limit 15.8 µV at VOUT), against -85.6 dB in the linear model, and a 20 mV move of VCP reads -48.5 dB. The drift can also cancel part of the tone and give a false pass.
     - serious
     - The psr bench fits both tones by least squares with an offset, a slope and a square term over one whole 10 kHz period, which is all the time budget of B4 allows. It prints the trend (trend_uv) and fails when the trend exceeds a bound stated in the bench. The settling time comes from the measured time constant of the pump loop.
     - A unit test of the tone fit on a synthetic 15.8 µV tone plus a 50 µV ramp in both signs, which must return -50 ± 0.5 dB, and the psr bench (benches/psr.sp) at tt against an AC run with VCP held, built with the regulator schematic and its measurements (order of work, step 2). Not built, pending as cpldo:spec:psr_10k.

Budgets
~~~~~~~

The area (about 80,000 to 83,000 µm² without overlap) and the quiescent current of the first cut (118 to 124 µA at ss_cold and 1 mA) were found to close.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run and its status
   * - B1
     - The 200 fingers of MP carry 4.8 pF of Cgs and Cgb to VOUT, and with an ideal pump at ff_hot the step read 73 mV of undershoot with M6 cut off at once, 108 mV with a 50 ns fall and 138 mV with 100 ns. Holding 80 mV took about 37 µA of standing M6 current, or 163 µA of quiescent current through a pump multiplication of 3.
     - blocking
     - The second stage is push-pull (C2), the pump multiplication is 2 (N = 1), and the optimiser sweeps L of MP to trade gate charge against output resistance. The model carries the charge and iq budgets with Cgs and Cgb of MP and the coupling of CM from X.
     - MP is now drawn at L 0.3 µm, where its gate capacitance at 10 mA is 3.87 to 3.97 pF over the corners (pass bench in `make compare` of 2026-12-23), and tests/test_handcalc.py, which checks the simulated gate capacitance at tt against a hand calculation, passes. In `signoff run signoff/cpldo.toml` of 2026-12-23 the step bench reads 50.2, 40.8 and 72.1 mV of undershoot at tt, ss_cold and ff_hot with the push-pull stage, and the dc bench 120.6, 108.3 and 131.3 µA of iq. Met on the schematic, the layout items pending as cpldo:spec:undershoot and cpldo:spec:iq. The model's undershoot (order of work, step 3) is not built.
   * - B2
     - The pump area of 5,000 µm² left at most 3.4 pF of reservoir, which by equation 10 gives 0.7 to 1.0 V of ripple at VCP and 9 to 18 mV at VOUT after a 336 kHz filter pole.
     - serious
     - As O4, with CR of 20 pF in the area budget and the total of the MIM capacitors stated.
     - CR is now 40 pF. The step bench in `signoff run signoff/cpldo.toml` of 2026-12-23 and the held bench (benches/step_held.sp, `signoff sim signoff/cpldo.toml step_held --schematic` of 2026-12-23) read 50.2 against 48.2 mV at tt, 40.8 against 38.1 mV at ss_cold and 72.1 against 66.4 mV at ff_hot, so the pump's sag costs 2 to 6 mV. The dc bench prints the ripple at VCP and VOUT. The model of equation 10 against it (order of work, step 3) is not built, pending as unbuilt:model:pump_ripple.
   * - B3
     - At ff_hot VCP = 1.77 V + 12 to 15 µA × 30 kΩ = 2.13 to 2.22 V, which the VDDP follower, the top feedback diode and the upper pump switches each referenced to ground, and M6 with C2 held NG at 1.77 V at rest and about 1.81 V after the overshoot of the step. The nominal design therefore failed the overstress row, and diode_short_stress could not turn a pass into a fail.
     - blocking
     - The follower is removed (L1), the top of the string is MF1 with its n-well at VCP (O2), every nfet whose drain can exceed 1.8 V sits in deep n-well with its p-well at its source, and the pump switches take their gates from flying nodes and clocks within VDDP of their sources (L2). M6 is cascoded and C2 is split (L4). The model prints the worst pair of every device.
     - The stress bench on the schematic in `signoff sim signoff/cpldo.toml dc start stress --schematic` of 2026-12-23: 1.774 V at ff_hot, in the oscillator of the pump half, and no amplifier device above 1.54 V. Met on the schematic, the layout item pending as cpldo:spec:overstress. The model's table of device voltages (order of work, step 3) is not built.
   * - B4
     - The budget took 11.2 s of CPU per run to read sky130.lib.spice and 50 to 62 ms per pump cycle with the 200-finger pass array, which put the psr bench (about 130 µs, 2,600 cycles at 20 MHz) at 141 to 172 s against 2 minutes. About 72 runs came to 76 to 98 CPU minutes against 100 before the extracted netlist grows.
     - serious
     - The CCO is capped near 12 MHz, each bench is budgeted as f_max × simulated time × the measured cost per cycle plus the fixed cost of a run, and the optimiser treats f_max as a constraint. The budgets are stated for 2 cores, at 90 CPU seconds a bench on average and 100 CPU minutes for the whole run, and R3.3 lowers the first.
     - doc/flow.md records a fixed cost of about 1 s a bench, because signoff reads the kit's continuous model files (0.14 to 0.22 s of a pass bench run), and 3.1 ms a transient time step with KLU against 13.4 ms with the default solver on the extracted pass array (benches/pass_tran.sp). The cost per pump cycle and the timed psr bench at ss_cold need the pump schematic and the extracted regulator (order of work, steps 2 and 5). Not built.

Checks of the fixes
-------------------

The fixes were tried in an ngspice model of the loop with real MP, M6 and M7 at each corner, an ideal first stage (50 µS, CM 1 pF, RM 5 kΩ) and VCP from an ideal source. C1 and C2 replaced fixes that failed there, and C3 comes from a separate run of the pump alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run and its status
   * - C1
     - With C2 (40 pF) from a filter node F to VOUT and RN (13 kΩ) from F to NG, a 1 to 10 mA step at tt drove VOUT from 1.205 V to below 0 V within 200 ns, because F and NG followed VOUT down and VGS of MP could not rise. The small-signal model had shown 76 to 88° of margin, so only the transient reveals the fault.
     - blocking
     - C2 is back at NG to VSS, as in the reference design, built as two MIM capacitors in series for the voltage limit.
     - The step bench (benches/step.sp) at every corner in `signoff run signoff/cpldo.toml` of 2026-12-23: VOUT recovers within 0.11 to 0.19 µs, and the undershoot is at most 72.1 mV. The fault c2_removed_undershoot is caught at ff_hot (86.4 mV). Met on the schematic, the layout item pending as cpldo:spec:undershoot.
   * - C2
     - With C2 at NG, RG of 20 kΩ and 15 to 25 µA of standing current, the step read 68 to 107 mV of undershoot at ss_cold and 106 to 150 mV at ff_hot, and a larger C2 made it worse. Removing C2 moved psr_1m by less than 1 dB, as O3 predicts, and raised the undershoot at tt from 91 to 107 mV.
     - blocking
     - A push-pull second stage with the pull-up MU from VCP. An ideal pull-up of 1 mA/V of VOUT error limited at 50 µA read 42 mV at ff_hot and 34 mV at ss_cold in the same transient. The drive of MU must reach about 1 mS within about 20 ns ("OCAPS architecture", section Loop).
     - The step bench in `signoff run signoff/cpldo.toml` of 2026-12-23: MU peaks at 21.3, 17.2 and 27.3 µA at tt, ss_cold and ff_hot, and the undershoot is 50.2, 40.8 and 72.1 mV. The drive reaches far less than 1 mS within 20 ns, and the row is met because NG needs less charge with C2 of 5 pF and MP at L 0.3 µm (doc/step.md, with the attempts). The stress bench in the same run covers MU and its level shift (largest pair of any device 1.771 V at ff_hot). Met on the schematic, the layout items pending as cpldo:spec:undershoot and cpldo:spec:overstress. The model's charge budget (order of work, step 3) is not built.
   * - C3
     - The pump alone with pfet_01v8 switches (W 10 µm, L 0.15 µm), ideal 12 MHz clocks and 20 µA of load gave VCP of 2.51 V at ss_cold with VDDP at 1.55 V and 4 pF flying capacitors, and only 2.04 V with 2 pF. The pair between the two flying nodes reached 1.70 V at ff_hot and 1.81 V at tt with VDDP at 1.70 V, because the low node dips below VDDP at the clock edge.
     - serious (little margin on the flying-node pair)
     - Flying capacitors of 4 pF in the first cut, with VDDP and the clock edge rate chosen for the flying-node pair.
     - The stress bench at tt as well as ff_hot during design (order of work, step 2). Not built, pending as cpldo:spec:overstress. The pump alone in benches/pump_alone.sp (`make pump` of 2026-12-22): VCP 2.536 V at ss_cold with VDDP at 1.55 V, and every pair at or below 1.717 V at the three corners. Met.

Second review
-------------

These cases were found in the plan and the specification after the fixes of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run and its status
   * - R2.1
     - With the n-well of an input switch on its flying node, the falling clock forward-biases its p+ to n-well junction at VDDP until the channel recharges the node, and the model credits to the pump a current that on silicon goes largely to the substrate. A pump-alone run gave 0.83 V on the input switch and 0.37 V on the output switch at ff_hot with 3 ns edges, and about 0.35 to 0.95 V in every case with slower edges.
     - serious
     - Two cross-gated pfet_01v8_lvt selectors in the well of each switch tie it to the higher terminal, which held the forward voltage at or below 0.17 V at unchanged VCP. The forward voltage must stay at or below 0.3 V at every corner in steady operation.
     - The rule is pending as miss:pump:well_forward_bias, and max_forward_v of the stress bench (order of work, step 2) is not built. The device scan in benches/pump_alone.sp, pump_loop.sp and pump_start.sp (`make pump` of 2026-12-22): at most 0.261 V in steady operation at every corner (pump_alone at ff_hot), 0.224 V in pump_loop and 0.226 V in pump_start, and 0.318 V during the ramp. Met, and miss:pump:well_forward_bias left the pending list.
   * - R2.2
     - At ss_cold with a 10 mA load, X sits near 0 V until VOUT reaches 1.2 V while NG rises to 1.89 V, which puts 1.89 V across CM. The start bench ran at 1 mA only.
     - serious
     - CM is two MIM capacitors of twice its value in series, with the midpoint held at VOUT through at least 2 MΩ, which moved the crossover by less than 0.3 % and the phase by less than 0.3° in the linear loop model. The third review found at most about 1.2 V on each half in a 10 mA start at ss_cold. The stress bench starts into 10 mA as well as into 1 mA.
     - The stress bench with both start loads at every corner in `signoff sim signoff/cpldo.toml dc start stress --schematic` of 2026-12-23: each half of CM held at most 0.67 V, at ss_cold in the start into 10 mA. Met on the schematic, and miss:amplifier:cm_start_10ma left the pending list.
   * - R2.3
     - The standing current of M6 falls as the load rises, because NG rises by the VGS difference of MP (157 mV at ff_hot). An iq taken at 10 mA can then pass while the current at 1 mA exceeds 150 µA.
     - serious
     - iq_ua is the larger of the values at 1 mA and at 10 mA, each averaged over whole CCO periods.
     - The dc bench (benches/dc.sp) and ocaps.regbench in `signoff sim signoff/cpldo.toml dc start stress --schematic` of 2026-12-23: iq_ua 121.0, 109.5 and 127.3 µA at tt, ss_cold and ff_hot, each the value at 1 mA, against 112.2, 103.6 and 114.0 µA at 10 mA. The larger-of-two rule is tested in both orders in tests/test_regulator_measure.py and tests/test_regbench.py, and iq at tt agreed within 0.3 % with a hand sum of branch currents (tests/test_regulator_hand.py). Met on the schematic, and miss:dc:iq_both_loads left the pending list.

Third review
------------

The third review covered the fixes of R2.1 to R2.3 and the shorter length range of MP. The split CM, the iq over both loads, MP at L 0.3 µm (psr_1m of -42.9 to -43.5 dB, phase within 1°) and start-up from VCP = 0 with the selectors (VCP of 2.27 to 2.63 V with the string as the load) were found sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run and its status
   * - R3.1
     - The selectors stop conducting below their threshold, so the well of an input switch floats 0.15 to 0.25 V above VDDP through the low phase while its gate is at 0 V. The gate-to-well pair read 1.85 V at tt and 1.88 to 1.94 V at ss, -40 °C with 1.98 V in.
     - serious
     - The input switches take their gate drive from a separate clock driver whose low level is about 0.2 V, and the edges are about 10 ns. With 12 MHz clocks every pump pair stayed at or below 1.64 V and the forward voltage at or below 0.07 V at the three corners. At 4 and 6 MHz every pair stayed at or below 1.76 V, but the forward voltage of the output switch reached 0.24 to 0.37 V at ss, -40 °C.
     - The device scan over all six pairs of every device of the pump half in benches/pump_loop.sp (`make pump` of 2026-12-22): 1.665, 1.701 and 1.691 V at tt, ss_cold and ff_hot and 1.687 V at ss, -40 °C with 1.98 V in, with VDDP at 1.50 V (doc/pump.md). Met.
   * - R3.2
     - With MF1 shorted, the pump alone at ff_hot with the load of the fault (RG into NG, the remaining diode and RF3) gave VCP of 2.06 to 2.17 V, at most 1.2 V above VOUT in any case tried. VCP - VOUT = 1.8 V needs 3.0 V, which the pump cannot reach.
     - serious
     - No design change, because the design is not weakened to catch a fault, and the runaway of L5 is withdrawn. If the MF1-short run shows no pair above 1.8 V, diode_short_stress is written as the specification states it and stays a listed miss with this analysis.
     - The layout fault diode_short_stress (order of work, step 5) is not built, pending as unbuilt:fault:diode_short_stress. The schematic-level MF1-short run in tests/test_pump_fault.py, recorded in doc/pump.md, passes: at ff_hot VCP settled at 2.096 V and VCP - VOUT at 0.896 V, and the largest pair was 1.632 V, so no pair passes 1.8 V and the layout fault stays open with that analysis.
   * - R3.3
     - About 75 runs at 90 s came to 112 CPU minutes against 100, before the second stress start and the second loop amplitude are added. On 2 cores that is about 71 minutes of CI against 60.
     - serious
     - An average of 70 CPU seconds a run for about 80 runs, with the dc bench (43 runs) near 40 s. Benches start from a committed settled state where they can, both stress starts share one run where the time allows, and CI is timed with its processes held to two cores.
     - doc/flow.md records the CPU time of one run of each regulator bench (dc 35 to 44 s, start 51 to 58 s, stress about 320 s for both transients), the run count and the time of the whole signoff run (545 s of wall time and 41.5 CPU minutes on 8 cores), and the time of .ci/run held to two cores (32 min 33 s on a clean clone of commit e9e5331). Met. The dc bench starts from the committed state table benches/state/cpldo.ic, and both stress starts share one run.
   * - R3.4
     - The plan quoted 76 to 88° of phase margin for the first cut, but its own linear model with C2 as the series pair gave 58 to 65°, and the gate capacitance of M1 at FB took ff_hot to 56°.
     - serious
     - The figures are corrected, CM and RM are derived again with the poles of the first stage in the model, and the amplifier is designed for at least 60° in an AC run with VCP held before the loop bench exists.
     - The AC run of cpldo_core with VCP held (`make loopgain` of 2026-12-23, with CR and the pump's output resistance at AC): 86.7 to 93.4° at every corner and both loads, lowest at ff_hot and 10 mA, after CM, RM and CF were derived again (doc/regulator.md). Met at design time. The loop bench is not built, pending as cpldo:spec:pm_1ma and cpldo:spec:pm_10ma.
   * - R3.5
     - After ``meas tran vcp avg v(vcp)`` ngspice reads v(vcp) as the new scalar, and a study therefore compared junction voltages against the mean of VCP. The error there was at most 9 mV, but in a bench the same naming would compare against a constant without notice.
     - minor
     - No measurement takes the name of a node, and the study is corrected.
     - The node-name case of the device scan in tests/test_stress.py passes. ngspice writes the measured scalar into the node's vector when the meas comes before the write, and the scan refuses such a vector.


Review of the pump half
-----------------------

One reviewer with the requirements and the plan reviewed the pump half as drawn, with VDDP set at 1.55 V and trapezoidal integration, and worked cases through it with hand calculations and short ngspice runs of the reviewer's own (not kept in the repository). The rows give the figures the reviewer reported and the status after the changes. The reviewer found sound: VDDP before the takeover (1.720 to 1.723 V when VIN passes 1.75 V), the start of the pump at every corner with VCP - VOUT at most 1.52 V, the pump's junctions in steady operation (at most 0.184 V), the crossing at ss, -40 °C with 1.98 V in, VLO near 0.2 V, the resistor and capacitor values and the area on paper.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run and its status
   * - P1
     - VIN ramping from 0 in 10 µs into 20 µA: the pre-regulator took over late, VDDP peaked at 1.790 V at ff_hot and the CCO's inverters reached 1.971 V (xcco.xpb d-g), 1.932 V at tt and 1.922 V at ss, -40 °C with 1.98 V in.
     - blocking
     - VDDP is set at 1.50 V, so the amplifier takes over near VIN = 1.53 V, well before 1.75 V, and pump_start judges VDDP throughout and scans every device of the pump half over the whole run.
     - benches/pump_start.sp (`make pump` of 2026-12-22): VDDP peaked at 1.702, 1.609 and 1.735 V, and the largest pair of any device over the whole run was 1.763, 1.761 and 1.782 V at tt, ss_cold and ff_hot. Met.
   * - P2
     - In steady operation the gate drivers and clock buffers reached 1.814 to 1.832 V, and the figure moved between 1.70 and 1.82 V from one 0.5 µs window to the next, because the trapezoidal method rings after the sub-ns edges. Gear read 1.750 V for the same case.
     - serious
     - The pump benches use Gear with a 0.2 ns largest step, and VDDP is set at 1.50 V.
     - benches/pump_loop.sp (`make pump` of 2026-12-22): 1.665, 1.701 and 1.691 V. pump_loop at tt with 1, 0.2 and 0.1 ns steps gave 1.672, 1.665 and 1.681 V (doc/pump.md). Met.
   * - P3
     - VCP - VOUT is 1.27, 1.09 and 0.81 V at ss_cold, tt and ff_hot with 20 µA, a 0.46 V spread against 0.115 V of MP's VGS. At ff_hot and 10 mA NG at 1.77 V leaves 0.24 V across RG, at most 12 µA, and at ss_cold and 1 mA RG carries twice the planned current. The string runs at 1 µA, where MF1's drop spreads by 0.42 V.
     - serious, blocking for the regulator at ff_hot
     - None yet. The string's current, MF1's length and RF3's share of the drop are sized with the regulator, against NG at 10 mA and the iq row, by the model and the optimiser.
     - benches/pump_loop.sp (`make pump` of 2026-12-22): 1.225, 1.039 and 0.766 V. Pending as miss:pump:vcp_tracking.
   * - P4
     - At ff_hot MF2 conducts 0.80 µA with no gate drive and 0.66 V across it, so the sensed current was 2.06 times the string current, against 1.21 at ss_cold.
     - serious
     - None yet. Longer MF1 and MF2 and equal drain voltages on both are sized with P3.
     - Pending as miss:pump:mirror_leakage.
   * - P5
     - VCP fell by 0.32 V from 0 to 40 µA at ss_cold (2.594 to 2.271 V), and with no load the sensed current stayed below Ib0, so the pump kept switching at 3.5 to 6.5 MHz with nothing drawn and equation 9 did not hold.
     - serious
     - None yet. The loop gain (mirror ratio, string transconductance, Ib0 against the string current) is set with P3.
     - Pending as miss:pump:loop_gain.
   * - P6
     - VIN draws 80, 90 and 100 µA at 20 µA of load, 37 to 57 µA beyond the pump's own twice its load, against 25 µA planned for the pre-regulator, oscillator and drivers, and 51 to 63 µA with no load. The reviewer's projection for the regulator at 1 mA was 126 to 135 µA against the 150 µA limit.
     - serious
     - None yet. Ib0, the VLO divider and the pump's switching at no load (P5) are cut with the regulator's iq budget.
     - benches/pump_loop.sp (`make pump` of 2026-12-22): 77, 88 and 98 µA at ss_cold, tt and ff_hot with 20 µA of load. Pending as miss:pump:overhead_current, beside cpldo:spec:iq.
   * - P7
     - The ideal 20 µA sink of the start bench pulled the idle VCP to -1.8 to -2.7 V before the pump ran, which gave false pairs of 2.2 to 3.8 V and false forward junctions of 0.6 to 0.9 V.
     - minor (bench)
     - The load in pump_start flows only once VCP is 0.3 V above VOUT and ramps with VIN.
     - benches/pump_start.sp. Met.
   * - P8
     - A 14 µs pump_loop with a 0.2 ns largest step took 70,000 steps and 55 to 63 s of CPU, about 0.58 s a pump cycle on the schematic alone, against 50 to 62 ms a cycle in the budget of finding B4.
     - serious
     - The cost is measured and recorded in doc/pump.md and doc/flow.md. With a 1 ns largest step pump_loop gave the same VCP to 0.1 mV at 0.18 s a cycle. The step and the windows of the sign-off benches are chosen with the regulator.
     - doc/pump.md (`make pump` of 2026-12-22): 0.58 s a cycle in pump_loop at tt. Pending as miss:pump:cycle_cost.
   * - P9
     - Three devices of the oscillator's bias had no junction areas, and the string's 2 µm devices carried the areas of 5 µm devices.
     - minor
     - The templates give every MOSFET ad, as, pd and ps from its own width.
     - tests/test_netlist.py (test_diffusion_of_a_finger, and every rendered device carries them). Met.
   * - P10
     - VDDP rose above its set point as the load fell, to 1.624 V at ff_hot with no load (peak 1.670 V).
     - minor
     - VDDP is set at 1.50 V.
     - benches/pump_loop.sp with 20 µA (`make pump` of 2026-12-22): mean 1.546 V, peak 1.594 V at ff_hot. Not rerun with no load.



Review of the amplifier
-----------------------

One reviewer with the requirements and the plan reviewed the error amplifier and the whole regulator schematic as first drawn, with the n-wells of both input pairs at VIN, MU's drive subtracting more than the pair's resting current and the AC run holding VCP ideally. The reviewer worked cases through it with hand calculations and ngspice runs of the reviewer's own (not kept in the repository). The rows give the figures the reviewer reported and the status after the changes, from `signoff sim signoff/cpldo.toml dc start stress --schematic` and `make loopgain` of 2026-12-23. The reviewer found sound: MU and its drive neither latch NG high nor fight M6 in the ramp or the steps, the bias starts without help, VOUT stays within 2.4 mV from 0.5 to 40 mA at DC with NG at most 2.01 V (ss_cold, 40 mA), vout_10ma and iq at every corner, every amplifier junction at or below 0.03 V forward, and MP as one nf = 200 instance against 200 fingers (equal phase margin and supply rejection to 0.01 dB). The reviewer did not run the start bench, the 40 mismatch samples, the stress bench at tt and at ss_cold with 1.62 V, or a start into a fixed 10 mA.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run and its status
   * - A1
     - M9 had its drain at VSS and its n-well at VIN, 1.980 V across the drain junction once VIN is 1.98 V, and M8's drain rested at 30 to 60 mV, 1.92 to 1.96 V. The stress bench at ff_hot read 1.98 V, and at tt the M9 pair sat at 1.80 V.
     - blocking
     - The n-wells of M1, M2, M8 and M9 are at their tails, M9 returns into an nfet diode, and the bias tail resistor lies on an n-well at VIN.
     - The stress bench: 1.774 V at ff_hot, 1.794 V at tt and 1.760 V at ss_cold, none in the amplifier. Met on the schematic.
   * - A2
     - MU's drive was dead. The subtraction exceeded the pair's current by the unequal ratios of W 2 µm and W 8 µm mirrors in the kit model, so M11 carried nothing at rest and MU stayed at 2 to 3 µA in a 1 to 10 mA step. The step read 90, 69 and 146 mV of undershoot at tt, ss_cold and ff_hot, and MU gave at most 12 µA with VOUT 280 mV low.
     - blocking
     - Every ratio of the drive is built of repeated units, M9 is twice M8 so that M8 rests at a third of an 8 µA tail, just above the 2 µA subtraction, and M12 and MU mirror 2 and 5 to 1. MU rests at 5 to 11 µA and reaches 60 µA with the pair switched.
     - A DC sweep of VOUT with NG and VCP held (2026-12-23, not kept): MU gave 7.2, 5.5 and 10.8 µA at rest and 34, 33 and 33 µA with VOUT 200 mV low at tt, ss_cold and ff_hot, about 0.13 mS of VOUT error. The gain is far below the 1 mS that the undershoot budget asks for, pending as miss:amplifier:pullup_gain, and the step bench is not built, pending as cpldo:spec:undershoot.
   * - A3
     - With the n-wells of the pairs at VIN the body effect moved the tail with VIN, and the gate capacitance of M1 and M8 carried it into FB behind 300 kΩ. With VCP held, VOUT/VIN read -47.3 dB at 10 kHz and -11.3 dB at 1 MHz at ff_hot and 10 mA, against -50 and -30 dB.
     - blocking
     - The n-wells of the pairs are at their tails (A1). The reviewer's check with that change read -75.7 dB and -37.4 dB at ff_hot and -73.7 dB and -43.2 dB at ss_cold.
     - The psr bench is not built, pending as cpldo:spec:psr_10k and cpldo:spec:psr_1m. The reviewer's check was not repeated on the committed design.
   * - A4
     - With VCP held ideally the AC run overstated the phase margin. CR returns VCP to VOUT, so VCP follows VOUT at MHz, and with CR and the pump's output resistance the margin at ff_hot and 10 mA fell to 59.0 to 61.6°, below the 60° design target.
     - serious
     - The AC run holds VCP's level through 1 H, with the pump's output resistance (20 kΩ) and CR (20 pF) at AC.
     - `make loopgain`: 86.7 to 93.4° at every corner and both loads with the drive's standing current. Met at design time, the loop bench pending as cpldo:spec:pm_1ma and cpldo:spec:pm_10ma.
   * - A5
     - The stress bench costs 270 to 290 s of CPU a corner with a 0.2 ns largest step over two transients of 24 µs, about four times the average run, and writes about 0.9 GB of raw files a corner.
     - serious
     - The 0.2 ns step is kept, because the pump benches showed that the pairs at the clock edges depend on the step and the integration method. The average over all runs stays within 70 s.
     - doc/flow.md gives the cost of each bench, the whole signoff run and CI on two cores.
   * - A6
     - VOUT overshoots to 1.262 V at ff_hot near 6.5 µs of the ramp, before the bias holds VREF across RB, and the start bench measured only from the end of the ramp.
     - minor
     - The start bench prints vout_peak_v, the highest VOUT of the run.
     - The start bench: 1.208, 1.206 and 1.278 V at tt, ss_cold and ff_hot. Not met, pending as miss:start:ramp_overshoot.
   * - A7
     - The start into 10 mA ramped its load with time, so at ss_cold the regulator started into about 7 mA.
     - minor
     - The loads of the start and stress benches are the full current times tanh(VOUT/0.1 V) from t = 0.
     - The stress and start benches as committed.
   * - A8
     - The bias sits 3.5 % low at ff_hot, with the top of RB at 0.579 V, a systematic offset of the bias amplifier.
     - minor
     - None. Every current of the amplifier scales with it, and no row depends on the absolute bias.
     - Recorded here only.
   * - A9
     - benches/state/cpldo.ic picks its state by the supply alone, so a tt run at 1.98 V starts from the state of ff_hot.
     - minor
     - None. The state is only a start, and the settling test of the dc bench decides whether the window is settled.
     - The settling test of ocaps.regbench, tested in tests/test_regbench.py.
