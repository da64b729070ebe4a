# The regulator

The cell cpldo is the whole regulator. An nfet_01v8_lvt source follower MP passes the load current from VIN to VOUT, and its gate NG is fed from the pump output VCP through RG. A two-stage error amplifier compares VREF with SENSE through a divider, and its push-pull second stage holds NG: a cascoded nfet sink pulls NG down, and a pfet MU from VCP pulls it up when VOUT falls. The pump half (see "Pump half of the regulator") makes VCP about 1 V above VOUT. Every cell is rendered by `ocaps netlist` from designs/cpldo.toml through the templates of the same names, and every device of the rendered netlist is a kit device. Each device or group of devices is a section of the design point with its device and size, so that no size is written into a template. A MOSFET section gives `fingers` where it is one instance with that many fingers (MP, nf = 200 in cpldo_core) and `units` where it is that many repeated instances of the same size (the ratios of the bias, the drive and MU), and a template refuses a section of the other kind.

| Cell | Contents |
|---|---|
| cpldo | cpldo_core and cpldo_pump_half |
| cpldo_core | MP, cpldo_amp and CL, with VCP as a port, so that design runs can hold VCP by a source |
| cpldo_amp | divider, bias, first stage, second stage, pull-up drive, CM and RM, RG and C2 |
| cpldo_pump_half | pre-regulator, oscillator, pump and feedback string |
| cpldo_pass | MP as 200 repeated fingers, for the layout of the pass array |

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V, reached from 0 V in 10 µs or more | input, the drains of MP and the deep n-well of MP. The start and stress benches ramp VIN in 10 µs. A 1 µs ramp fails the overstress row at ff, 125 °C with 1.98 V in |
| VOUT | output | 1.2 V | regulated output, 1 to 10 mA, with CL of 100 pF inside the block |
| SENSE | input | tied to VOUT | top of the divider, which draws 1 µA, so a source between VOUT and SENSE can inject the loop-gain probe |
| VREF | input | 0.6 V from a low-impedance (buffered) source, as in every bench | reference, VOUT is 2 × VREF. Through 10 kΩ, psr_1m fails at ff, 125 °C with 1.62 V in |
| VSS | ground | 0 V | ground and substrate |

## Circuit

**Pass device and output.** MP is an nfet_01v8_lvt of 200 fingers of W 10 µm and L 0.3 µm with its p-well at VOUT. L is the shortest that the pass layout draws, because the gate charge of MP is what the load step pays for (see "The load step", Attempts). In cpldo_core it is one instance with nf = 200, which costs half the analysis time of 200 repeated fingers in a transient. Against the repeated fingers at L 0.5 µm, its gate-source voltage at 1 and 10 mA differed by at most 0.5 mV at the three corners and its gate capacitance at 10 mA was equal (5.98 pF at tt), while its drain junction capacitance to the p-well is 0.55 pF lower. That comparison was not repeated at L 0.3 µm. CL is one 100 pF MIM from VOUT to VSS.

**Divider.** R1 and R2 are 600 kΩ each (res_xhigh_po, W 0.7 µm), so the divider draws 1 µA. Their width is set by mismatch, because the kit gives res_xhigh_po a mismatch of 4.64 % over the square root of its area in µm², and at W 0.35 µm and 120 kΩ that figure puts about 16 mV of sigma on VOUT from the divider alone, against the sigma of the 40 samples of the dc bench with that divider given in Figures. CF, 0.3 pF of MIM across R1, cancels the pole that the gate capacitance of M1 makes with the 300 kΩ of the divider (see Loop gain with VCP held).

**Bias.** VREF across RB (600 kΩ) sets the reference current of 1 µA. A one-stage amplifier (pfet_01v8_lvt pair W 1 µm, L 4 µm, nfet mirror) holds the top of RB at VREF through the follower MB, an nfet_01v8_lvt in its own p-well at its source. The amplifier's tail is a 750 kΩ resistor from VIN on an n-well at VIN, so the bias needs no start-up circuit. The pfet diode MBP (W 2 µm, L 2 µm) mirrors the current into every pfet tail, and MBQ and the nfet diode MBN make the reference of the nfet sinks. Every ratio is built of repeated units of MBP or MBN.

**First stage.** M1 (gate at FB) and M2 (gate at VREF) are pfet_01v8_lvt of W 40 µm and L 2 µm in an n-well at their tail, fed by M5 (four units, about 4 µA). The mirror M3 and M4 (nfet_01v8, W 6 µm, L 4 µm) has its diode on the side of M1, so X, at the drain of M2, rises when VOUT rises.

**Second stage.** M6 (gate at X) and its cascode M7 (gate at VOUT, p-well at its own source in deep n-well) sink current from NG, each nfet_01v8 of W 20 µm and L 0.5 µm. RG (20 kΩ, res_xhigh_po on an n-well at VOUT) feeds NG from VCP, and the standing current of M6 is the current of RG and MU. C2 is two 10 pF MIMs in series from NG to VSS with the midpoint held at VOUT through 2 MΩ, 5 pF in all. Within a load step NG needs less charge with a smaller C2 (see "The load step", What sets the undershoot). CM is two 2 pF MIMs in series from NG with the midpoint held at VOUT through 2 MΩ, followed by RM (15 kΩ) to X.

**Pull-up drive.** A second pfet_01v8_lvt pair, M8 (two units of W 20 µm, L 1 µm, gate at FB) and M9 (five such units, gate at VREF), shares a tail of eight units (about 8 µA) in an n-well at the tail. MSUB (two units of MBN, about 2 µA) takes a fixed current from the drain of M8, and the remainder flows into the nfet diode M11, which is mirrored four to one by M12. M12 pulls this current through the cascode MUC (nfet_01v8, gate at VOUT, p-well at its own source) out of the pfet diode MUD (W 4 µm, L 0.5 µm, n-well at VCP), and MU (five units of MUD) delivers five times that current from VCP into NG. Because M9 is two and a half times as wide as M8, M8 rests at about two sevenths of the tail (2.3 µA), a little above the fixed current, so MU rests at a few µA and could grow to 120 µA if M8 took the whole tail. The ratio of 2 to 5 with the mirror gain of 20 gives the drive nearly twice the gain of the first design's 1 to 2 with a gain of 10 at about the same resting current. Every device of MU's branch has its well at VCP or its own source, and no device connects VCP or NG to VSS directly.

## Benches

The sign-off benches of the regulator are plain decks in benches/ that signoff runs on the cell cpldo. While the cell has no layout, `signoff run` holds the schematic to each row in the item ROW/schematic. Every deck uses Gear integration. The post script `python -m ocaps.regbench BENCH` reads the raw files and prints the figures, with the measures of ocaps.measure.regulator and the device scan of ocaps.measure.stress.

| Bench | Stimulus | Largest step | Figures |
|---|---|---|---|
| dc | VIN at the corner's supply from a settled state at 1 mA, the load steps to 10 mA at 4 µs, 8.8 µs in all | 2 ns | vout_1ma, vout_10ma, iq_1ma_ua, iq_10ma_ua, iq_ua, load_reg_mv_ma, ripple_vcp_mv, ripple_vout_mv, f_cco_1ma_mhz, f_cco_10ma_mhz, f_cco_mhz, vcp_1ma_v, vcp_10ma_v and the settling drifts |
| start | VIN ramps from 0 in 10 µs into 1 mA, 16 µs in all | 2 ns | startup_us, vout_final_v, vout_peak_v |
| stress | two transients of 20 µs in one run: VIN ramps from 0 in 10 µs into 1 mA, the load steps to 10 mA at 15 µs and back at 17.5 µs; then the same from a start into 10 mA with the steps to 1 mA and back; every node saved | 0.5 ns | max_pair_v from t = 0 over both transients, max_forward_v in the steady windows (13 to 15 µs), max_forward_start_v over the whole of both |
| psr_lf | from the settled state at 10 mA, VIN at the corner's supply with 20 mV at 10 kHz, 102 µs | 3 ns | psr_10k_db, psr_10k_deg, the fit's residual and trend_uv, fitted over the one whole period from 2 to 102 µs |
| psr_hf | from the settled state at 10 mA, VIN at the corner's supply with 20 mV at 1 MHz, 12 µs | 1 ns | psr_1m_db, psr_1m_deg, the residual and f_cco_mhz, fitted over the ten whole periods from 2 to 12 µs |
| loop | from the settled state at each load, 1 mA and then 10 mA in one deck, ten tones of 4 mV from 0.5 to 20 MHz between SENSE and VOUT, 7 µs each | 1 ns | pm_1ma_deg, pm_10ma_deg, ugf_1ma_khz, ugf_10ma_khz, the CCO frequency at each load, fitted from 1 to 7 µs (see Loop bench) |
| step | from the settled state at 1 mA the load rises to 10 mA in 100 ns at 2.5 µs and falls back to 1 mA in 100 ns at 8 µs, 10 µs in all, then 8 µs with no step | 1 ns | undershoot_mv, undershoot_at_ns, noload_mv, vout_final_v, recovery_us, q_ng_pc, vcp_drop_mv, mu_peak_ua, overshoot_mv, overshoot_at_ns (see "The load step", Benches) |
| settle | VIN ramps from 0 in 10 µs into 1 mA, 40 µs in all, every node saved | 1 ns | none; `make state` writes its last time point into benches/state/cpldo.ic, with the mean of VCP over the last 2 µs as `vcp_settled` for the held step bench and the loop gain |
| settle_10ma | the same into 10 mA | 1 ns | none; `make state` writes its last time point into benches/state/cpldo_10ma.ic |
| dc_crossing | design time only: VIN ramps from 0 in 10 µs into 1 mA, the regulator settles until 40 µs, then the windows of the dc bench at 1 mA (40.5 to 45 µs) and, after a step to 10 mA at 45 µs, at 10 mA (53 to 59 µs), and the load falls back to 1 mA in 100 ns at 59 µs, 61.5 µs in all | 1 ns | the figures of the dc bench, overshoot_mv and overshoot_at_ns |

The dc bench averages every figure over the whole CCO periods of a window, at least 20, found from the rising edges of the first ring stage through half the mean VDDP. The windows are 0.5 to 4 µs at 1 mA and 4.6 to 8.8 µs at 10 mA. The 10 mA window begins 0.6 µs after the step, while VOUT still settles, so vout_10ma and load_reg_mv_ma include the remaining settling (review finding R4.7): against the 14 µs bench it moves vout_10ma by 0.15 to 0.25 mV, about 0.02 to 0.03 mV/mA of load_reg, as large as load_reg itself (see Cost). load_reg is therefore read as a stretch figure that includes the settling and does not resolve the load regulation; it gates nothing. Its settling test splits the whole periods of each window into a first and a last quarter and fails when the mean of VOUT moves by more than 1 mV, or the mean of VCP by more than 10 mV, between them. iq_ua is the larger of the values at 1 mA and 10 mA, and each is the VIN current less the load current, read through a 0 V source in series with the load. The start bench takes the final value of VOUT as its mean over the whole periods from 14 to 16 µs, which must pass the same settling test, and startup_us is the time from the end of the ramp until VOUT enters the band of 24 mV about that value for the last time. In the start and stress benches the load is a current times tanh(VOUT/0.1 V), so that an idle output is not pulled below ground. The stress bench finds its operating point by gmin stepping (`.option noopiter`), because the plain Newton start from zero can settle on a second solution that the kit's model of res_xhigh_po allows, in which the voltage coefficient makes the body of the short RG negative at about 48 V across it and NG sits near 4.6 V with VIN at 0. Its post script fails a run in which VOUT, VCP, NG or VDDP starts more than 0.1 V outside the voltages of VIN and VREF at t = 0. Every post script fails a run whose ngspice log shows an .ic line that was ignored for a node the netlist lacks, because ngspice only warns and then starts from an unsettled state (review finding R4.3).

The dc bench starts from a settled state, because the pump loop needs about 30 µs to settle from a VIN ramp. benches/state/cpldo.ic holds an .ic line for every node of the regulator with one value for each corner, chosen by the supply parameter vdd, and ngspice holds the nodes there for the operating point and then releases them (no uic). `make state` writes the table from the settle bench and records the digest of the netlist it belongs to, and a test fails when the committed table was made from another netlist. The table is picked by the supply alone, so a crossing of the specification's ranges does not start settled from it, and the dc bench then fails its settling test. The crossings are run with dc_crossing instead, which settles from its own ramp and applies the same settling test. The settle runs of `make state` of 2026-12-23, averaged over the whole periods from 34 to 40 µs, gave VOUT of 1.20062, 1.20083 and 1.20100 V and iq of 120.57, 108.34 and 131.25 µA at tt, ss_cold and ff_hot, against 1.20064, 1.20084 and 1.20104 V and 120.34, 107.99 and 131.18 µA in the 1 mA window of the dc bench that starts from their state (`signoff run` of 2026-12-23).

## Figures

All figures are schematic figures from `signoff run signoff/cpldo.toml` of 2026-12-23 (its `make signoff`) on the design with MP at L 0.3 µm, C2 of 5 pF, CR of 40 pF and the drive chosen in "The load step", Attempts, with the benches as cut in Bench settings. The figures of the step bench are given in "The load step", Figures.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| vout_1ma | 1.2006 V | 1.2008 V | 1.2010 V | specification row vout_1ma, 1.176 to 1.224 V |
| vout_10ma | 1.2010 V | 1.2012 V | 1.2009 V | specification row vout_10ma, 1.176 to 1.224 V |
| iq_1ma_ua | 120.3 µA | 108.0 µA | 131.2 µA | |
| iq_10ma_ua | 112.8 µA | 103.2 µA | 118.6 µA | |
| iq_ua | 120.3 µA | 108.0 µA | 131.2 µA | specification row iq, at most 150 µA |
| load_reg_mv_ma | -0.042 mV/mA | -0.035 mV/mA | 0.014 mV/mA | specification row load_reg, stretch |
| ripple_vcp_mv | 47.1 mV | 39.0 mV | 59.7 mV | |
| ripple_vout_mv | 10.1 mV | 8.3 mV | 12.7 mV | pump ripple budget of "OCAPS architecture", Budgets, 5 mV, missed |
| f_cco_mhz at 1 mA and 10 mA | 8.24, 7.70 MHz | 9.45, 9.11 MHz | 6.20, 5.56 MHz | CCO range of "OCAPS architecture", Pump, 2 to 12 MHz |
| vcp_1ma_v, vcp_10ma_v | 2.146, 2.191 V | 2.306, 2.346 V | 1.901, 1.950 V | |
| startup_us | 0 | 0 | 0 | specification row startup, stretch |
| vout_peak_v during the ramp | 1.210 V | 1.207 V | 1.277 V | |
| max_pair_v | 1.783 V | 1.808 V | 1.774 V | specification row overstress at ff_hot, at most 1.8 V, and the project's row overstress_corners at every corner, at most 1.7723 V (see Stress step) |
| max_forward_v, steady | 0.202 V | 0.221 V | 0.219 V | junction rule of "OCAPS architecture", Pump, at most 0.3 V |
| max_forward_start_v | 0.353 V | 0.384 V | 0.252 V | |

The cut benches moved the ripple too, which the comparison of Bench settings does not bound. ripple_vout_mv read 9.9, 8.1 and 12.5 mV and ripple_vcp_mv 42.4, 35.5 and 59.3 mV with the 14 µs bench at 1 ns, and the largest pair read 1.792, 1.768 and 1.774 V with the stress bench at 0.2 ns (`signoff run` and `signoff sim` of 2026-12-23 before the cut).

The 40 mismatch samples at tt gave VOUT a sigma of 5.1 mV at 1 mA and at 10 mA, so the mean less and plus 3 sigma spans 1.1865 to 1.2172 V and 1.1869 to 1.2177 V. The first design gave 4.38 and 4.41 mV, and before the divider was widened and M1 and M2 were enlarged, the same samples gave 21 mV. In those samples iq ran from 99.4 to 151.3 µA (mean 122.9 µA, sigma 10.1 µA) and the CCO from 6.3 to 12.1 MHz, because the mismatch of the string, of its mirror and of the pull-up drive moves the pump loop. One sample passed the 150 µA of the specification row iq, and the spread is pending as miss:dc:iq_mismatch.

The largest pair of the stress bench lies in the oscillator of the pump half at every corner, on the drain-to-body pair of an input-switch gate driver during the VIN ramp, GBN in the start into 1 mA at tt and into 10 mA at ff_hot, and GAN in the start into 10 mA at ss_cold. Within the amplifier of the first design, the largest pairs at ss_cold were 1.54 V on MUC, 1.41 V on M7 and 1.22 V on RG to its n-well, and each half of CM held at most 0.67 V and each half of C2 at most 0.99 V in the start into 10 mA. These were not read again on the present design. The crossing at ss, -40 °C with 1.98 V in (`signoff sim signoff/cpldo.toml stress --schematic --corner ss_cold --at vdd=1.98` of 2026-12-23, not run in CI) read 1.841 V on the drain-to-body pair of a gate buffer of the oscillator at 8.8 µs of the ramp, where VDDP peaked at 1.67 V with VIN at 1.73 V before the pre-regulator took over, and the crossing is pending as miss:pump:crossing_start_pair. The largest forward voltage in steady operation is that of a pump switch at tt and ff_hot and of a gate driver of the oscillator at ss_cold. During start-up the output switch of the pump reaches 0.35 V at tt and 0.38 V at ss_cold.

startup_us is 0 at every corner, because VOUT follows the ramp and is within 24 mV of its final value when the ramp ends. VOUT overshoots during the ramp, by 76 mV at ff_hot, while the bias has not yet brought the top of RB to VREF, and the overshoot is pending as miss:start:ramp_overshoot.

Two figures were compared with a second computation in tests/test_regulator_hand.py, on the dc bench at tt, in its pytest run of 2026-12-23 on the committed design and bench. iq_1ma_ua (120.34 µA) agreed within 0.5 % with a sum of branch currents from two simulations (120.91 µA): the VIN current of cpldo_core in an operating-point simulation with VCP held at the bench's vcp_1ma_v, less the load, plus the VIN current of the pump half alone in a 4 µs transient from the same settled state, loaded by what the core draws from VCP, less the string current that returns into VOUT (15.44 + 105.92 - 0.46 µA, with 30.24 µA drawn from VCP). f_cco_10ma_mhz (7.6990 MHz) agreed within 0.06 % with 20 periods counted by ngspice's own meas between the first and the 21st rising edge after the 10 mA window opens at 4.6 µs (7.7036 MHz). The test asserts 10 % and 1 %. The same file compares the step bench's q_ng_pc and noload_mv with a charge budget and with the dc bench's ripple (see "The load step", Charge budget).

## Crossings

The specification binds its rows at tt, ss_cold and ff_hot. `make crossings` runs the regulator at crossings of the specification's ranges outside CI, with the corners of signoff/crossings.toml: slow and cold with 1.98 V in, fast and hot with 1.62 V in, sf and fs at both extremes, and the resistors and capacitors high and low against the transistors at both extremes. It runs dc_crossing at these and at the three corners, the stress bench at the ten crossings, and the dc bench at ff_hot on the 40 mismatch seeds. The figures below are from the three `signoff sim` commands of `make crossings`, each run on its own on 2026-12-23 on the committed design, on the schematic. The stress figures are from a second run of its stress command, after the bench took gmin stepping for its operating point. The mismatch draw at ff_hot and the stress runs were made with the dc and stress benches as they were before the cuts of Bench settings (14 µs at 1 ns, and two transients of 24 µs at 0.2 ns), and they were not repeated.

| Crossing | Process | VIN | Temperature | Resistors, capacitors | vout_1ma | vout_10ma | iq_ua | f_cco_mhz | ripple_vout_mv | overshoot_mv | max_pair_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical | 1.2006 V | 1.2006 V | 120.6 µA | 8.30 MHz | 9.9 mV | 78.6 mV | |
| ss_cold | ss | 1.62 V | -40 °C | typical | 1.2008 V | 1.2009 V | 108.3 µA | 9.52 MHz | 8.1 mV | 60.4 mV | |
| ff_hot | ff | 1.98 V | 125 °C | typical | 1.2010 V | 1.2004 V | 131.3 µA | 6.22 MHz | 12.5 mV | 98.4 mV | |
| ss_cold_high | ss | 1.98 V | -40 °C | typical | 1.2008 V | 1.2008 V | 112.3 µA | 9.59 MHz | 8.5 mV | 57.4 mV | 1.831 V |
| ff_hot_low | ff | 1.62 V | 125 °C | typical | 1.2009 V | 1.2003 V | 123.9 µA | 6.16 MHz | 11.5 mV | 102.3 mV | 1.661 V |
| sf_cold | sf | 1.62 V | -40 °C | typical | 1.2009 V | 1.2010 V | 118.9 µA | 11.25 MHz | 7.8 mV | 61.5 mV | 1.759 V |
| sf_hot | sf | 1.98 V | 125 °C | typical | 1.2008 V | 1.2008 V | 155.2 µA | 10.60 MHz | 9.2 mV | 97.6 mV | 1.742 V |
| fs_cold | fs | 1.62 V | -40 °C | typical | 1.2005 V | 1.2005 V | 92.5 µA | 6.31 MHz | 8.6 mV | 62.4 mV | 1.771 V |
| fs_hot | fs | 1.98 V | 125 °C | typical | 1.2055 V | 1.2000 V | 126.5 µA | 5.68 MHz | 21.8 mV | 113.2 mV | 1.785 V |
| ss_cold_rc_low | ss | 1.62 V | -40 °C | low | 1.2007 V | 1.2007 V | 120.8 µA | 11.66 MHz | 8.4 mV | 53.3 mV | 1.746 V |
| ss_cold_rc_high | ss | 1.62 V | -40 °C | high | 1.2009 V | 1.2010 V | 98.8 µA | 7.95 MHz | 7.7 mV | 63.3 mV | 1.764 V |
| ff_hot_rc_low | ff | 1.98 V | 125 °C | low | 1.2010 V | 1.2003 V | 151.3 µA | 8.13 MHz | 12.8 mV | 97.3 mV | 1.736 V |
| ff_hot_rc_high | ff | 1.98 V | 125 °C | high | 1.2010 V | 1.2005 V | 116.0 µA | 4.88 MHz | 12.2 mV | 104.3 mV | 1.808 V |

The limits are those of the specification rows vout_1ma, vout_10ma (1.176 to 1.224 V), iq (at most 150 µA) and overstress (at most 1.8 V), and the pump ripple budget of "OCAPS architecture", Budgets (5 mV). At tt, ss_cold and ff_hot dc_crossing agrees with the dc bench that starts from the state table within 0.1 mV and 0.1 µA at 1 mA (see Figures), so the state table is settled. At 10 mA VOUT reads up to 0.3 mV lower than in the dc bench, whose 10 mA window begins 3 µs after the step against 8 µs here. Every crossing settled within the settling test of the dc bench.

iq passes 150 µA at two crossings, sf and 125 °C with 1.98 V in (155.2 µA) and ff and 125 °C with 1.98 V in and low resistors and capacitors (151.3 µA), pending as miss:dc:iq_crossings. The same 40 mismatch seeds at ff_hot gave iq a mean of 133.5 µA and a sigma of 10.5 µA, a mean plus 3 sigma of 165.0 µA, with two samples above 150 µA (largest 162.4 µA), and the CCO reached at most 9.03 MHz. This is pending with the draw at tt as miss:dc:iq_mismatch. VOUT at those seeds spanned 1.1871 to 1.2175 V at 1 mA as the mean less and plus 3 sigma.

Two crossings pass 1.8 V, both on the drain-to-body pair of the input-switch gate driver GBN of the oscillator during the ramp of the start into 10 mA, before the pre-regulator takes over VDDP: 1.831 V at 8.6 µs at ss, -40 °C with 1.98 V in, and 1.808 V at 9.4 µs at ff, 125 °C with 1.98 V in and high resistors and capacitors. They are pending as miss:pump:crossing_start_pair. Every other crossing stays at or below 1.785 V.

The first crossing run of the stress bench, with plain Newton for its operating point, started the start into 10 mA at ff, 125 °C with high resistors and capacitors from a solution with NG at 4.63 V while VIN was 0, which no source supports, and then read 5.51 V across M7. In that solution the two internal nodes of RG sat at -21.7 and +26.3 V, where the voltage coefficient of the kit's res_xhigh_po model turns the body negative. It appears only with the kit's model checks turned off, as signoff runs ngspice, and gmin stepping avoids it at every corner of the crossing run. The stress bench now takes `.option noopiter`, which left tt and ss_cold unchanged and moved ff_hot by 3 mV (see Figures), and its post script fails a start outside the sources (see Benches). The table gives the stress figures of the rerun.

At fs and 125 °C with 1.98 V in, VOUT sits 5.5 mV higher at 1 mA than at 10 mA and its ripple is 21.8 mV, the largest of all crossings. The overshoot of VOUT after the release of the load from 10 to 1 mA is 53 to 113 mV across the crossings, largest at fs and 125 °C. It is a stretch figure of the step bench (see "The load step", Load release).

## Loop gain with VCP held

`make loopgain` runs an AC analysis of cpldo_core at every corner and both loads, with the loop broken by a voltage source between VOUT and SENSE, T = -V(VOUT)/V(SENSE). VCP's level is held through 1 H at `vcp_settled` of the state table for the corner's supply, and at AC the pump is its output resistance 1/(2 f Cfly), with f the loop frequency `cco_loop_mhz` of the design point (6 MHz) and Cfly of 4 pF (20.8 kΩ), and with CR of the design point (40 pF) to VOUT. All of these are read from designs/cpldo.toml and benches/state/cpldo.ic. Holding VCP ideally overstated the margin at ff_hot (finding A4 of "Design review findings"). The figures below are from `make loopgain` of 2026-12-23 on the design with MP at L 0.3 µm, C2 of 5 pF and CR of 40 pF.

| Corner | Load | DC gain | Unity-gain frequency | Phase margin | Gain margin |
|---|---|---|---|---|---|
| tt | 1 mA | 51.8 dB | 4.76 MHz | 104.3° | 12.2 dB |
| tt | 10 mA | 50.2 dB | 5.14 MHz | 109.3° | 17.2 dB |
| ss_cold | 1 mA | 53.8 dB | 5.37 MHz | 103.1° | 12.9 dB |
| ss_cold | 10 mA | 52.6 dB | 5.54 MHz | 108.4° | 18.8 dB |
| ff_hot | 1 mA | 42.4 dB | 3.75 MHz | 106.4° | 12.8 dB |
| ff_hot | 10 mA | 39.1 dB | 3.42 MHz | 110.4° | 18.7 dB |

CM and RM were derived again with the first stage's own poles in the AC run, with VCP held ideally and the pull-up drive still without standing current. The loop gain-bandwidth k·gm1/CM, with k = 0.5, gm1 near 50 µS at 2 µA and CM of 1 pF, is about 4 MHz, and the follower and CL bring the crossover to 2 to 3 MHz. The gate capacitance of M1 (W 40 µm, L 2 µm) with the 300 kΩ of the divider put a pole near the crossover, and without CF the margin was 42°. CF of 0.5 pF gave 59° at ff_hot, 0.3 pF gave 63°, and with CF of 0.3 pF RM of 5, 10, 15, 20 and 30 kΩ gave 63, 67, 70, 73 and 79° at ff_hot and 10 mA. RM of 15 kΩ was chosen, which put the zero of CM below the crossover without a doublet far below it. The pull-up drive, which carries a standing current, adds a path from FB to NG that bypasses CM. With the first design (MP at L 0.5 µm, C2 of 10 pF, CR of 20 pF, the drive at half its gain) `make loopgain` of 2026-12-23 gave a margin of 86.7 to 93.4° and the gain margin 18.8 to 27.5 dB. The smaller C2 and gate capacitance of MP and the stronger drive raised the crossover to 3.4 to 5.5 MHz, the phase there above 90°, and lowered the gain margin to 12.2 dB at tt and 1 mA.

## Loop bench

The loop bench (benches/loop.sp) measures the loop gain in the whole regulator with the pump running. Ten sources in series between SENSE and VOUT inject 4 mV each at 0.5, 1, 2, 3, 4, 5, 7, 10.5, 14 and 20 MHz at once, every tone a whole number of periods in the window from 1 to 7 µs. The deck runs 7 µs at 1 mA and then, after `alterparam` and `reset`, 7 µs at 10 mA, each from its own settled state: benches/state/cpldo_loads.ic, which `make state` writes from the two state tables, picks the values of each node by the load parameter. The post script measures the CCO frequency over the window, fails when a tone lies within 0.5 MHz of the CCO or of its second or third harmonic, and fits V(SENSE) and V(VOUT) with the tones, the three harmonics and the trend. T = -V(VOUT)/V(SENSE) at each tone, the crossover is interpolated on log frequency and log magnitude, and the margin on the unwrapped phase. It prints pm_1ma_deg, pm_10ma_deg, ugf_1ma_khz, ugf_10ma_khz and the CCO frequency at each load. At the three corners of the specification the CCO comes closest at ff_hot and 10 mA, 0.59 MHz above the 5 MHz tone. The figures are from `make loop-ac` of 2026-12-23.

| Corner | pm_1ma_deg | ugf_1ma_khz | pm_10ma_deg | ugf_10ma_khz | CCO at 1 mA and 10 mA | Limit |
|---|---|---|---|---|---|---|
| tt | 102.3° | 4765 kHz | 108.9° | 4988 kHz | 8.30, 7.75 MHz |  |
| ss_cold | 101.1° | 5104 kHz | 106.8° | 5374 kHz | 9.53, 9.19 MHz |  |
| ff_hot | 104.9° | 3782 kHz | 111.8° | 3710 kHz | 6.22, 5.59 MHz | specification rows pm_1ma and pm_10ma, at least 55° |

`make loop-ac` runs the bench at the three corners and again at tt with 2 mV a tone, and `python -m ocaps.loopcompare` holds it to `make loopgain` at every tone, and the two amplitudes to each other. The table is from `make loop-ac` of 2026-12-23 (build/loop/compare.md). The bench agrees with the AC analysis within 1.3 dB and 2.0° at every corner and load, and the two amplitudes within 0.20 dB and 1.0°. The pump, which the AC analysis holds, shifts the loop gain little, unlike the supply rejection at 1 MHz (see Supply rejection).

| Corner | Load | Phase margin, bench and AC (°) | Unity-gain frequency, bench and AC (MHz) | Largest gap of abs(T) at a tone (dB) | Within 3.5 dB and 10° |
|---|---|---|---|---|---|
| ff_hot | 1 mA | 104.9, 106.4 | 3.78, 3.75 | -0.26 at 10.5 MHz | yes |
| ff_hot | 10 mA | 111.8, 110.4 | 3.71, 3.42 | +1.22 at 20 MHz | yes |
| ss_cold | 1 mA | 101.1, 103.1 | 5.10, 5.37 | -0.59 at 14 MHz | yes |
| ss_cold | 10 mA | 106.8, 108.4 | 5.37, 5.54 | -0.32 at 14 MHz | yes |
| tt | 1 mA | 102.3, 104.3 | 4.77, 4.76 | -0.35 at 14 MHz | yes |
| tt | 10 mA | 108.9, 109.3 | 4.99, 5.14 | -0.14 at 7 MHz | yes |

The fault miller_quarter draws CM at a quarter of its size (tests/faults/miller_quarter.patch on designs/cpldo.toml). A copy of the project with the patch read pm_1ma of 31.8 to 38.7° and pm_10ma of 49.9 to 56.9° with the crossover at 8.4 to 12.9 MHz (`signoff sim signoff/cpldo.toml loop --schematic` in the copy, 2026-12-23), so its entry fails spec:pm_1ma/schematic, and `signoff run` of 2026-12-23 (`make signoff`) caught it.

## Departures from the architecture

| Item | Architecture | Built | Reason |
|---|---|---|---|
| R1, R2 | 120 kΩ each | 600 kΩ each, W 0.7 µm, with CF of 0.3 pF across R1 | the mismatch of the resistors set the sigma of VOUT (see Circuit), and CF cancels the pole of M1's gate at FB |
| M1, M2 | W 20 µm, L 1 µm | W 40 µm, L 2 µm, n-well at the tail | mismatch, and a drain near VSS put VIN across the drain junction with the n-well at VIN |
| M3, M4 | W 4 µm, L 2 µm | W 6 µm, L 4 µm | mismatch |
| RM | 5 kΩ | 15 kΩ | phase margin with the first stage's own poles |
| Bias | referenced to VREF | an amplifier holding VREF across 600 kΩ, biased from a resistor to VIN | no start-up circuit is needed |
| MU's drive | a small pair on FB and VREF mirrored up, near cut-off at rest | a pair of 2 to 5 units, less a fixed current, mirrored up 20 to 1 | MU rests at a few µA and the drive has the gain that the undershoot row needs (see "The load step", Attempts) |
| MP | L 0.5 µm, swept from 0.3 to 0.5 µm by the optimiser | L 0.3 µm | the least gate charge for the undershoot row |
| C2 | 10 pF, two 20 pF MIMs in series | 5 pF, two 10 pF MIMs in series | NG needs less charge in the load step |
| CR | 20 pF | 40 pF | VCP sags less in the load step, and the smaller C2 gives back the area |
| MP in cpldo | 200 fingers | one instance with nf = 200 | half the analysis time, the same VGS and gate capacitance |
| dc bench | VIN ramps in 10 µs | starts from a settled state at the corner's supply | the pump loop needs about 30 µs to settle from a VIN ramp |

## Supply rejection

psr_lf and psr_hf start from the state settled at 10 mA (benches/state/cpldo_10ma.ic, written by `make state` from the settle_10ma bench) with the load at 10 mA from t = 0, so the fit reads the tone and not the settling after a load step. Each post script fits VIN and VOUT by weighted least squares (ocaps.measure.tone, trapezoid weights on ngspice's own time points) over whole periods of the tone, with an offset, a slope and a square term beside it. psr_lf fails when the fitted drift of VOUT over its window passes the bound that the deck writes (`.param trend_bound_uv=50`). psr_hf measures the CCO frequency over its window from the same edges as the dc bench and fits its first three harmonics beside the tone. The figures are from `make psr-ac` of 2026-12-23, whose `signoff sim` runs both benches at the three corners, and `signoff run` of the same day read the same.

| Corner | psr_10k_db | trend_uv | psr_1m_db | f_cco_mhz at 10 mA | Limit |
|---|---|---|---|---|---|
| tt | -76.6 dB | 6.7 µV | -40.0 dB | 7.75 MHz | |
| ss_cold | -70.0 dB | 20.1 µV | -48.3 dB | 9.19 MHz | |
| ff_hot | -74.2 dB | -10.2 µV | -33.4 dB | 5.58 MHz | specification rows psr_10k, at most -50 dB, and psr_1m, at most -30 dB |

Both rows are met at every corner on the schematic. psr_1m has 3.4 dB of margin at ff_hot, where the bench-cost study of the plan, from a state at 1 mA and with the design of that day, had read -29 dB.

At 10 kHz the tone at VOUT is 3 to 6 µV against 0.5 to 1.7 mV rms of pump ripple that the fit leaves, so psr_lf needs a 1 ns step. With larger steps the runs were not usable: at 4 ns the run at tt and at 5 ns that at ss_cold stopped on a time step too small at the oscillator's bias node, at 2 ns the run at ss_cold jumped to a state with VCP at 5.3 V and VDDP above VIN (pending as miss:psr:false_solution, and failed by the trend bound), and at 3 ns the runs completed but read psr_10k 2.3 dB below and 7.2 dB above the AC analysis at tt and ff_hot, and the run with no tone stopped on a time step too small (design-time copies of the deck, not committed). At 1 ns every corner completed. A run at 1 ns costs more than the 160 CPU seconds that "OCAPS architecture", Budgets, allows psr_lf (see "Flow and its cost", Ledger), pending as miss:cost:psr_lf.

### Second simulation

`python -m ocaps.psrac` (in `make psr-ac`) runs an AC analysis of cpldo_core at 10 mA with VCP held, as `make loopgain` does, with the unit AC source on VIN and SENSE tied to VOUT. VCP is held at vcp_settled of the 10 mA state through 1 H, and the pump is its output resistance 1/(2·f·Cfly) to AC ground with CR to VOUT. The bench psr_hf_held is psr_hf with VCP held by a source at the same voltage, and it must agree with the AC analysis within 3.5 dB and 10° at every corner. The table is from `make psr-ac` of 2026-12-23 (build/regulator/psr_ac/psr_ac.md).

| Corner | Bench | Frequency | AC with VCP held (dB, °) | Transient (dB, °) | Difference (dB, °) | Within 3.5 dB and 10° |
|---|---|---|---|---|---|---|
| tt | psr_lf | 10 kHz | -78.8, -162 | -76.6, -148 | +2.2, +14 | no |
| tt | psr_hf | 1000 kHz | -43.0, 108 | -40.0, 37 | +3.0, -72 | no |
| tt | psr_hf_held | 1000 kHz | -43.0, 108 | -43.7, 107 | -0.7, -1 | yes |
| ss_cold | psr_lf | 10 kHz | -70.1, -159 | -70.0, -145 | +0.1, +13 | no |
| ss_cold | psr_hf | 1000 kHz | -42.2, 141 | -48.3, 48 | -6.1, -92 | no |
| ss_cold | psr_hf_held | 1000 kHz | -42.2, 141 | -43.2, 140 | -0.9, -0 | yes |
| ff_hot | psr_lf | 10 kHz | -72.5, -163 | -74.2, 72 | -1.7, -125 | no |
| ff_hot | psr_hf | 1000 kHz | -39.7, 102 | -33.4, 23 | +6.3, -79 | no |
| ff_hot | psr_hf_held | 1000 kHz | -39.7, 102 | -41.0, 100 | -1.3, -3 | yes |

psr_hf_held agrees with the AC analysis within 1.3 dB and 3° at every corner. psr_hf differs from both, because the supply also reaches NG through the pre-regulator, the pump, VCP and RG, which the held analysis leaves out. That path improves psr_1m by 5.1 dB at ss_cold and worsens it by 3.7 dB at tt and by 7.6 dB at ff_hot, where it sets the figure. At 10 kHz the magnitudes agree within 2.2 dB, and the phase of a tone of a few microvolts under the ripple is not resolved at ff_hot. `python -m ocaps.psrref` reruns psr_lf at tt with no tone and fits the difference of the two runs, which removes what they share. It read -78.77 dB against -76.56 dB from the direct fit, 2.21 dB apart, within the 3 dB asked of it, and against -78.8 dB from the AC analysis.

### C2 removed

The fault c2_removed takes C2 out of the amplifier's template, and its build removes the lines of C2's midpoint from both state tables. The planted copy read psr_1m of -40.0, -49.5 and -33.3 dB at tt, ss_cold and ff_hot (the faults step of `signoff run signoff/cpldo.toml` in `make signoff` of 2026-12-23), within 1.2 dB of the design, so spec:psr_1m does not catch it, as review finding O3 expected. The fault stays pending as cpldo:faults:c2_removed, and the design is not weakened to catch it. Its residual ripple at VOUT rose from 0.42 to 1.41 mV rms at tt, because C2 also filters the pump ripple into NG.

## Bench settings

The dc, start and stress benches were cut to the shortest runs and the largest steps that keep their figures, after the bench-cost study of the plan. Each cut was compared with the committed bench it replaced at tt, ss_cold and ff_hot, and the dc bench on the 40 mismatch samples as well. The old figures are those of `.ci/run` on a clean clone of commit 61ec75d of 2026-12-23, the new ones those of `signoff sim signoff/cpldo.toml dc --schematic` (three corners and 40 samples) with the raw files of the same runs read again after the 1 mA window was moved to 0.5 µs (2026-12-23).

| Bench | Before | After | Change of the figures |
|---|---|---|---|
| dc | 14 µs, 1 ns, step at 5 µs, windows 0.5 to 5 and 8 to 14 µs | 8.8 µs, 2 ns, step at 4 µs, windows 0.5 to 4 and 4.6 to 8.8 µs | vout_1ma -0.02 to +0.03 mV, vout_10ma +0.15 to +0.25 mV, iq_ua -0.54 to -0.09 µA over the 3 corners and 40 samples |
| start | 30 µs, 1 ns, final window 28 to 30 µs | 16 µs, 2 ns, final window 14 to 16 µs | startup_us 0 at every corner in both, vout_peak_v within 0.35 mV, vout_final_v within 0.41 mV |
| stress | 2 × 24 µs, 0.2 ns, steps at 16 and 20 µs | 2 × 20 µs, 0.5 ns, steps at 15 and 17.5 µs | see Stress step below |

The dc bench of the cost study opened its 1 mA window at 0.2 µs. On the mismatch samples, which start from the state table of the typical corner, 6 of 40 then failed the settling test of VCP or VOUT, while all 43 runs passed it from 0.5 µs, so the window opens at 0.5 µs. The start bench at 16 µs and 2 ns took 38,700 to 42,500 Newton iterations against 120,900 to 139,300 for 30 µs and 1 ns (a design-time run of copies of the deck with the other stop and step, with the final window moved with them, not committed). Its final window still holds at least 10 CCO periods at ff_hot and passes the settling test at every corner.

## Stress step

The largest pair of the stress bench depends on the time step, and not in one direction, because the peaks fall on clock edges during the VIN ramp. `make stress-step` runs the stress bench at its sign-off step of 0.5 ns and at a half and a quarter of it at the three corners, and `python -m ocaps.stressstep` takes the step error of each corner as the largest change of max_pair_v at either finer step, in either direction. The table is from `make stress-step` of 2026-12-23 (build/stress_step/report.md).

| Corner | Sign-off step (V) | Half step (V) | Quarter step (V) | Step error (mV) |
|---|---:|---:|---:|---:|
| ff_hot | 1.77398 | 1.77294 | 1.77719 | 3.21 |
| ss_cold | 1.80781 | 1.78013 | 1.78182 | 27.68 |
| tt | 1.78346 | 1.76860 | 1.79043 | 14.86 |

Every peak lies on the drain-to-body pair of a gate driver of the oscillator (GBN, at ss_cold with 0.5 ns GAN) between 9.0 and 10.5 µs, during the VIN ramp and before the pre-regulator holds VDDP, and never on the load steps. Cutting the transients from 24 to 20 µs therefore keeps every peak. The largest step error, 27.7 mV at ss_cold, is not a numerical error that shrinks with the step. The three steps put the clock edges at different points of the ramp, so the peak samples a spread that the circuit has too. The bar of the overstress rows is tightened by it to 1.7723 V in the project's row overstress_corners, which holds every corner and so ff_hot as well. signoff's [limits] takes no bar of a specification row, so the row overstress keeps 1.8 V. With the tightened bar the schematic misses at every corner, and ss_cold passes 1.8 V itself (see Figures), pending as cpldo:spec:overstress_corners/schematic.

## Cost

The cost of each regulator bench, of the whole signoff run and of CI is given in "Flow and its cost", Cost of the regulator benches.
