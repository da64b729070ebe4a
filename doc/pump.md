# Pump half of the regulator

The pump half makes VCP, the supply of the gate of MP, about 1 V above VOUT. It is the cell cpldo_pump_half, which holds four cells: the pre-regulator cpldo_prereg makes the rail VDDP from VIN, the current-controlled ring oscillator cpldo_cco drives the two clock phases, the one-stage pump cpldo_pump lifts VCP to nearly 2 VDDP, and the feedback string cpldo_string senses VCP - VOUT and slows the oscillator as VCP rises. All four are rendered by `ocaps netlist` from designs/cpldo.toml through the templates of the same names, and every device is a kit device.

## Ports

| Cell | Port | Description |
|---|---|---|
| cpldo_pump_half | VIN, VREF, VCP, VOUT, VSS | input, 0.6 V reference, pump output, regulated output, ground |
| cpldo_prereg | VIN, VREF, VDDP, VSS | VDDP is the rail of the oscillator, drivers and pump |
| cpldo_cco | VDDP, NS, CKA, CKB, GKA, GKB, VSS | NS takes the sensed current, CKA and CKB drive the flying capacitors, GKA and GKB the gates of the input switches |
| cpldo_pump | VDDP, CKA, CKB, GKA, GKB, VCP, VOUT, VSS | CR returns to VOUT |
| cpldo_string | VCP, VOUT, NS | the sensed current leaves at NS |

## Circuit

**Pre-regulator.** A pfet_01v8_lvt pass device (W 20 µm, L 0.35 µm) runs from VIN to VDDP, and its gate is pulled down by 4 MΩ in two halves, so VDDP follows VIN from the start of the ramp. A one-stage symmetric amplifier with a pfet_01v8_lvt pair at VREF and a 2 µA tail compares VDDP through a 900 kΩ and 600 kΩ divider with VREF, which sets VDDP at 1.50 V. Its pull-up mirror is 1.25 times its pull-down, so that the balanced amplifier already holds the pass gate near 1 V against the pull-down resistors. A 1 pF MIM from the pass gate to VDDP compensates the loop, and 18 nfet_01v8 gate capacitors of 20 µm by 20 µm (about 60 pF) hold VDDP against the charge that each clock edge draws.

**Oscillator.** A resistor of 2.36 MΩ from VDDP into an nfet diode sets the bias. A pfet source delivers Ib0, 13 times that bias, into the control node. A mirror of the sensed current at NS pulls current out of it, and the remainder flows into an nfet diode whose share, with a small fixed floor, starves the five inverters of the ring. A sensed current above Ib0 only pulls the control node to ground, so the ring falls back to its floor. The ring's inverters are nfet_01v8_lvt and pfet_01v8_lvt devices of L 0.5 µm. Buffers make two opposite phases, and drivers of nfet W 1.6 µm and pfet W 5 µm drive the flying capacitors. The input switches take their gates from separate drivers whose low rail VLO is a 752 kΩ and 100 kΩ divider from VDDP with 2 pF to VSS, about 0.18 V.

**Pump.** Two 4 pF MIM flying capacitors on opposite phases feed VCP through cross-coupled pfet_01v8 output switches (W 10 µm, L 0.15 µm) and are recharged from VDDP through pfet_01v8 input switches of the same size, gated from the VLO drivers. Each switch sits in its own n-well, which two cross-gated pfet_01v8_lvt selectors (W 3 µm, L 0.35 µm) tie to the higher of the switch's two terminals. CR, 40 pF, runs from VCP to VOUT. Because CR returns to VOUT, VCP sags during a load step by the charge that the pull-up MU draws over CR, and 40 pF halves that sag against 20 pF.

**String.** MF1 (pfet_01v8_lvt, W 2 µm, L 0.35 µm, source and n-well at VCP), one nfet_01v8_lvt diode (W 2 µm, L 0.5 µm, p-well at its source) and RF3 (150 kΩ, body at VOUT) run from VCP to VOUT. MF2 mirrors the current of MF1 one to one, and MF3, with its gate at VOUT, hands it down to NS.

## Departures from the architecture

| Item | Architecture | Built | Reason |
|---|---|---|---|
| VDDP | 1.70 V | 1.50 V | The clock and gate nodes overshoot their rails by 0.2 to 0.25 V at the edges, which are below 1 ns while a flying node is not yet loaded by a switch. With VDDP at 1.55 V the gate drivers still passed 1.8 V in pump_loop at ss_cold and ff_hot with trapezoidal integration (finding P2 of "Design review findings") |
| VDDP decoupling | none | 18 nfet_01v8 gate capacitors, about 60 pF | Each edge draws several pC from VDDP, and the pass device is a current source at that speed. With 10 pF of MIM VDDP moved by 0.2 to 0.4 V peak to peak in the design runs, which were not kept |
| VLO rail | a driver with a low level near 0.2 V | a divider from VDDP with 2 pF of MIM | Without the capacitor the gate charge lifted VLO to 1.0 V at each edge, the input switch stayed weak and the flying node dipped 1.3 V below VDDP |
| Ring inverters | not stated | nfet_01v8_lvt and pfet_01v8_lvt | With nfet_01v8 and pfet_01v8 the top frequency was 6.1 MHz at ss_cold against 12.3 MHz at ff_hot, too low for VCP at ss_cold. The top frequency with lvt devices is that of pump_alone in Figures |
| String | MF1 W 5 µm, RF3 50 kΩ, about 5 µA | MF1 and the diode W 2 µm, RF3 150 kΩ, 0.8 to 1.3 µA | RF3 carries more of the drop at ff_hot, where the diodes drop least. The string does not yet track MP, pending as miss:pump:vcp_tracking |

## Benches

The three design-time benches are plain decks in benches/ that `make pump` runs through `signoff sim --schematic` at tt, ss_cold and ff_hot, one ngspice thread a run, with Gear integration and a 0.2 ns largest step. The post script `python -m ocaps.pumpbench` reads each run's raw file and netlist and prints its figures, and `python -m ocaps.pumpreport` writes build/pump/report.md with every check. `make pump` also runs pump_loop at ss, -40 °C with 1.98 V in (the crossing). None of these benches has a specification row, so `signoff run` leaves them out, and CI no longer runs `make pump`. The regulator's benches hold the figures of pump_loop and pump_start in the whole regulator at every corner: the dc bench prints the CCO frequency, VCP and its ripple at 1 mA and 10 mA, and the stress bench the largest terminal pair of every device, the steady forward voltage of every junction and the forward voltage over the whole start (see "The regulator", Benches). VDDP's mean and peak, the VIN current of the pump half alone, and all of pump_alone (VCP at the top frequency with 20 µA, the flying node and the reverse charge) and of the cco bench (the frequency against the sensed current) are held by no regulator bench, and they stay design-time checks of `make pump`.

| Bench | Circuit | Stimulus | Window of steady operation |
|---|---|---|---|
| pump_alone | cpldo_cco and cpldo_pump, the string left out, so the CCO runs at its top frequency | VDDP forced to 1.55 V at ss_cold and 1.60 V elsewhere, VOUT 1.2 V, 20 µA from VCP to VOUT, VCP set to 2.3 V at t = 0 | 6 to 8 µs |
| pump_loop | cpldo_pump_half | VIN at the corner's supply, VREF 0.6 V, VOUT 1.2 V, 20 µA from VCP beside the string, VCP set to 2.2 V at t = 0 | 12 to 14 µs |
| pump_start | cpldo_pump_half | VIN and VOUT ramp from 0 in 10 µs, VREF 0.6 V, 20 µA from VCP once VCP is above VOUT, ramped with VIN | 27.5 to 29.5 µs |
| cco | cpldo_cco alone | VDDP at 1.52 V, a sensed current of 0, 2, 4 and 20 µA into NS | rising edges 3 to 7 of the phase ahead of the drivers, in four runs |

In an earlier run a fixed 20 µA sink in pump_start pulled the idle VCP to -2.5 V before the pump ran and produced false pairs of 2.8 V, so the load there flows only once VCP is 0.3 V above VOUT. Every figure below is taken over whole periods of the oscillator phase ahead of the clock drivers, because the flying capacitors kick the clock nodes at each edge. The largest terminal pair covers every kit device of the run, over the window in pump_alone and pump_loop and over the whole run in pump_start. The forward voltage covers the p+ to n-well junctions of the pump's switches and selectors in the window, and the figure over the whole run is printed beside it.

## Figures

The figures of this section come from `make pump` of 2026-12-23, run on the design point with CR of 40 pF (build/pump/report.md), except those of the fallback and of the integration step, which name their own runs. Each check in that report was met, 47 of 47.

| Run | CCO MHz | VCP V | VCP - VOUT V | VCP ripple mV | VDDP mean, peak V | Largest pair V | Forward V, window (run) |
|---|---|---|---|---|---|---|---|
| pump_alone tt | 11.49 | 2.447 | | 23.5 | 1.60 forced | 1.708 | 0.222 (0.271) |
| pump_alone ss_cold | 11.00 | 2.537 | | 18.5 | 1.55 forced | 1.681 | 0.105 (0.284) |
| pump_alone ff_hot | 11.71 | 2.228 | | 32.6 | 1.60 forced | 1.672 | 0.250 (0.264) |
| pump_loop tt | 7.05 | 2.240 | 1.040 | 32.0 | 1.524, 1.558 | 1.668 | 0.218 (0.256) |
| pump_loop ss_cold | 8.35 | 2.426 | 1.226 | 24.7 | 1.514, 1.538 | 1.698 | 0.109 (0.269) |
| pump_loop ff_hot | 5.30 | 1.969 | 0.769 | 48.3 | 1.546, 1.595 | 1.692 | 0.229 (0.233) |
| pump_loop crossing | 8.34 | 2.430 | 1.230 | 24.7 | 1.517, 1.542 | 1.698 | 0.110 (0.269) |
| pump_start tt | 7.05 | 2.241 | 1.041 | 32.0 | 1.524, 1.558 | 1.780 | 0.225 (0.348) |
| pump_start ss_cold | 8.35 | 2.426 | 1.226 | 24.8 | 1.514, 1.538 | 1.770 | 0.110 (0.371) |
| pump_start ff_hot | 5.30 | 1.969 | 0.769 | 48.3 | 1.546, 1.595 | 1.781 | 0.228 (0.247) |

VIN draws 87.5, 77.0 and 97.7 µA in pump_loop at tt, ss_cold and ff_hot, and 78.7 µA in the crossing, of which the pump takes about twice the 21.5 to 22.6 µA it delivers. In pump_alone at ss_cold, with VDDP at 1.55 V and the CCO at its top frequency, 20 µA leaves VCP above the 2.4 V that ss_cold needs (finding O1 of "Design review of the charge-pump regulator plan"). The closed loop settles below the top frequency at every corner. In pump_start VDDP follows VIN to within 17 to 37 mV at VIN = 1.5 V, reaches 1.692 V (tt) and 1.666 V (ff_hot) when VIN passes 1.75 V, and peaks at 1.702, 1.608 and 1.735 V. VCP - VOUT stays at or below 1.204, 1.298 and 0.965 V through the start, and the pump starts at every corner. The pump's junctions are forward-biased by at most 0.250 V in steady operation, which meets the 0.3 V rule of "OCAPS architecture", Pump, at every corner. During the ramp the output switches reach 0.348 V at tt and 0.371 V at ss_cold.

**Oscillator.** The cco bench gave these frequencies against the sensed current, with VDDP at 1.52 V (the same `make pump` run). With no sensed current the ring runs at its top frequency, at or below 11.42 MHz at every corner. A sensed current above Ib0 leaves only the floor, 1.49 to 2.93 MHz.

| Corner | 0 µA | 2 µA | 4 µA | 20 µA |
|---|---|---|---|---|
| tt | 11.23 MHz | 6.22 MHz | 2.12 MHz | 2.12 MHz |
| ss_cold | 10.82 MHz | 5.66 MHz | 2.93 MHz | 2.93 MHz |
| ff_hot | 11.42 MHz | 6.83 MHz | 2.40 MHz | 1.49 MHz |

**Flying node and reverse charge.** In pump_alone the flying node peaks at 2.617 V (tt), 2.676 V (ss_cold) and 2.463 V (ff_hot), and the input switches carry 2.49, 1.56 and 3.38 pC a cycle back from the flying node to VDDP. There VCP sits above VDDP + |VTH| at the top frequency, so the input switch, whose gate is at VDDP in that phase, conducts backwards. The channel current that ngspice gives for a kit MOSFET does not change sign with its direction, so pumpbench signs it by the two terminal voltages.

**The architecture's fallback.** Cross-coupled nfet_01v8 input switches in a p-well at VDDP, each gated by the other flying node, were tried in pump_alone and pump_loop on a copy of the rendered netlist (not committed), with CR of 20 pF. In pump_alone they left VCP at 2.951, 2.859 and 2.920 V at tt, ss_cold and ff_hot and carried 0.081, 0.042 and 0.165 pC a cycle backwards, with every pair at or below 1.762 V and every junction at or below 0.267 V. In pump_loop they gave VCP - VOUT of 1.213, 1.391 and 0.927 V, pairs at or below 1.769 V and junctions at or below 0.178 V. The fallback needs no gate drivers and no VLO rail, and it holds more VCP at ff_hot, where VCP is shortest. The sizing of the load step tried them in the whole regulator (see "The load step", Attempts), and the committed design keeps the planned pfet input switches.

**Integration and step.** These runs were made with CR of 20 pF. With the trapezoidal method the largest pair in pump_loop moved between 1.70 and 1.82 V from one 0.5 µs window to the next, because the method rings after the sub-ns edges. With Gear, pump_loop at tt gave the same VCP to 0.1 mV with largest steps of 1, 0.2 and 0.1 ns, largest pairs of 1.672, 1.665 and 1.681 V and forward voltages of 0.204, 0.221 and 0.230 V, so the benches use Gear and 0.2 ns.

## Equations 9 and 10

Equation 9 of the paper gives the frequency of a closed-loop pump, f = N·I / (C·((N + 1)(VDDP - VTH) - VCP)), and equation 10 its ripple, VR = C·((N + 1)(VDDP - VTH) - VCP) / (N·CR). Here N = 1, C = 4 pF and CR = 40 pF. VTH stands for the drop across a switch, taken as 0.03 V: at the end of each phase the input switch leaves the flying node 1 to 3 mV below VDDP and the output switch 25 to 30 mV above VCP in the pump_loop runs of 2026-12-22, made with CR of 20 pF. I is the current drawn from VCP, the 20 µA load plus the string and its mirror (twice the string current). VDDP, VCP, I and the columns of pump_loop are those of `make pump` of 2026-12-23.

| Corner | I µA | (N+1)(VDDP - VTH) - VCP V | Equation 9 MHz | pump_loop MHz | Equation 10 mV | pump_loop mV |
|---|---|---|---|---|---|---|
| tt | 22.34 | 0.747 | 7.47 | 7.05 | 75 | 32.0 |
| ss_cold | 21.54 | 0.543 | 9.93 | 8.35 | 54 | 24.7 |
| ff_hot | 22.65 | 1.063 | 5.32 | 5.30 | 106 | 48.3 |

Equation 9 agrees within 19 %. Equation 10 overstates the ripple by 2.2 to 2.3 times, because in this pump each branch delivers its charge in its own half period, and half of it (37, 27 and 53 mV) lies within 20 % of the runs. The model is to replace this calculation, and its comparison with ngspice is pending as unbuilt:model:pump_frequency and unbuilt:model:pump_ripple.

## MF1 shorted

tests/test_pump_fault.py renders a copy of the templates in which MF1 is shorted (its drain and gate joined to VCP) and runs pump_loop at ff_hot. No current then reaches the mirror, and the CCO runs at its top frequency for that VDDP, 9.32 MHz. VCP settles at 2.096 V, VCP - VOUT at 0.896 V, and the largest terminal pair of any device is 1.632 V (a gate driver of the input switches). No pair passes 1.8 V, as finding R3.2 of "Design review of the charge-pump regulator plan" predicted: the pump's output at its top frequency with this load, not the string, limits VCP. These figures were found with CR of 20 pF. The test renders the current design, so it now runs with CR of 40 pF and asserts the same figures within 0.05 V. The layout fault diode_short_stress stays open with this analysis.

## Cost

The analysis time of one ngspice transient on the schematic of the pump half (111 kit devices), as `rusage` reports it in each run's log of the same `make pump` run (one thread), is given below. The largest step of 0.2 ns sets the number of time points, so the cost of a pump cycle grows as the frequency falls.

| Bench | Simulated | Time points | Analysis s (tt, ss_cold, ff_hot) | ms a time point | s a pump cycle at tt |
|---|---|---|---|---|---|
| pump_alone | 8 µs | about 41,400 | 40.2, 41.5, 40.9 | 0.97 to 1.00 | 0.44 |
| pump_loop | 14 µs | 71,100 to 71,800 | 106.6, 101.0, 98.2 | 1.38 to 1.49 | 1.08 |
| pump_start | 30 µs | 151,900 to 152,800 | 167.0, 157.3, 132.9 | 0.88 to 1.10 | about 0.79 |

The crossing, which ran after the three benches had finished, took 58.5 s against 101.0 s for pump_loop at ss_cold with nearly the same number of time points, so the times in the table include the load of the machine during that run.

In `make pump` of 2026-12-22, made with CR of 20 pF, pump_loop at tt took 57.6 s for 99 cycles, 0.58 s a cycle (0.81 ms a time point), pump_alone at tt 0.22 s a cycle and pump_start about 0.59 s. With a 1 ns largest step pump_loop at tt took 18.3 s for 15,411 time points, 0.18 s a cycle, in a separate run of the same day. Both are far above the 50 to 62 ms a cycle that finding B4 of "Design review of the charge-pump regulator plan" took for the pump with the pass array, and the miss is pending as miss:pump:cycle_cost.
