Design review of the charge-pump regulator
==========================================

Each row is a fault found in the plan of the regulator, with its failing case, its severity, the fix and the test or run that covers it. The rows of the first review (L1 to L5, O1 to O5, B1 to B4 and the checks C1 to C3) come with the pump, oscillator and feedback string, and the table stays on the pending list until they are in.

Second review
-------------

These cases were found by reading the plan and the specification. No part that they concern is built yet, so none was simulated. Each rule below binds the part when it is built, and each case stands on the pending list until its test runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Test and status
   * - R2.1
     - An input switch of the pump has its n-well on its flying node. When the clock falls, the node and the well are pulled towards 0.5 V while the other p+ terminal stays at VDDP, so the p+ to n-well junction can be forward-biased until the channel recharges the node. The MOSFET model has only the junction diode and credits its current to the pump, while on silicon much of it goes to the substrate through the vertical PNP. The overstress row does not see it, because the forward voltage is below 1.8 V. The output switches face the same on the rising edge.
     - serious
     - The stress bench reports the largest forward voltage across the p+ to n-well junction of every pump switch, and it must stay at or below 0.3 V at every corner. The clock edges or the clock swing are shaped to meet it.
     - Stress bench with the pump. Not built, pending as miss:pump:well_forward_bias.
   * - R2.2
     - When VIN ramps into a 10 mA load, FB stays below VREF until VOUT reaches 1.2 V, so the first stage holds X near 0 V while NG rises to 1.2 + 0.685 = 1.89 V at ss and -40 °C. CM with RM then holds about 1.89 V, more with any overshoot of NG, which breaks the 1.8 V limit during start-up. The plan assumed that X is lowest in the load step, and the start bench runs at 1 mA only.
     - serious
     - CM is split into two MIM capacitors in series with a held midpoint, as C2 is, or X is clamped from below. The stress bench adds a start into 10 mA at ss, -40 °C and 1.98 V in.
     - Stress bench with a 10 mA start. Not built, pending as miss:amplifier:cm_start_10ma.
   * - R2.3
     - The iq row names no load. The standing current of M6 is (VCP - NG)/RG and falls as the load rises, because NG rises by the VGS difference of MP (157 mV at ff_hot). Across 20 kΩ that is 7.9 µA less from VCP and about 16 µA less from VIN through the pump, so a figure taken at 10 mA can pass while the current at 1 mA exceeds 150 µA.
     - serious
     - iq_ua is the larger of the values at 1 mA and at 10 mA, each averaged over whole CCO periods.
     - dc bench, with a unit test of the figure that picks the larger value in both orders. Not built, pending as miss:dc:iq_both_loads.
