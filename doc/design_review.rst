Design review findings
======================

The architecture of the front end was reviewed once before any design work, and the review found twelve faults in it. A second reading of the architecture added four cases. After the first cells were measured, the architecture's switched sources were rewritten with switched cascode gates and read again, which gave findings 13 to 17. The I_n source built from it was then changed once more (a shield cascode under the switching node, a clamp of the cascode's own kind on the buffered gate line), and that change had a reading of its own, findings 18 to 25. Moving the I_n switch to the clamp's source had another, findings 26 to 32. This page keeps, for each of them, the case that fails, how severe it is, what was changed, and the test or run that now covers it. Where the covering test belongs to a later step of the work, the step is named.

Status words: *covered* means a check in this repository runs the case on every sign-off run, *open* means the case is measured but not met, and *later* means the part that the case tests is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each 750 fC I_n pulse took the integrating node 0.2 V below the sampled window, to about 0.3 V, where the cascode cannot turn off.
     - high
     - The window is the continuous swing, V_t2 - 7 to V_t2 + 3.5 LSB, with C_int = 6.25 pF and V_LSB = vdd/48.
     - covered: the compliance bench forces vint at five points of that window and the istep bench at its bottom, middle and top, at every corner (rows 1, 2 and 6).
   * - 2
     - A bare StrongARM latch needs 15 ns to 24 ns to resolve 1 mV at ss, -40 °C, against a 6.25 ns half clock.
     - high
     - A static preamplifier ahead of each latch, the lsb strobe one clock after the msb strobe, decoupled ladder taps.
     - later: step 4 (integrator and ADC), comparator bench.
   * - 3
     - The row 3 mismatch budget did not close, and row 3 was held at tt only.
     - high
     - Units sized against the kit's threshold coefficients; the sigma form of row 3 at all five 1.2 V corners, the error form at tt.
     - partly: the sizing table prints the budget (0.48 % against the 0.35 % target, 0.5 % limit). The ratio bench is step 2.
   * - 4
     - A quartered cascode may not fail row 1 or row 2.
     - high
     - The fault is worked through the hand equations and kept as a fault entry; if it survives it is listed, and the design is not weakened.
     - covered: fault ``cascode_quartered``. It survives, see below.
   * - 5
     - Bias branches run out of headroom at ss, -40 °C, 1.08 V.
     - medium
     - Every branch has a headroom line in the sizing table; the PMOS mirror input is fed by an uncascoded NMOS unit.
     - covered: ``tclsh sizing/sizing.tcl build``. Three bias branches are still short by the hand equations, see below.
   * - 6
     - A loop gain of 1 can reach the edge of the stable range.
     - medium
     - g = 0.8 nominal, 0.68 to 1.05 with I_p within 5 %.
     - later: step 5 (loop model over current, cap corner and supply).
   * - 7
     - The sign-off run does not fit 60 minutes on 2 cores.
     - medium
     - Timed benches, short istep windows, CI prints the elapsed time.
     - covered: CI prints the sign-off time. The whole sign-off run with its faults took 920 s on 8 cores (CI on commit a0355d7, with the istep preamble), against 380 s before the preamble (commit e3be41b).
   * - 8
     - Removing the clamp gives delay rather than overshoot, and the bias line recovers slowly.
     - medium
     - The clamp fault is aimed at the row 2 figure that the hand analysis shows to fail, which is overshoot here, see below. The kick is kept below 0.5 % by the gate capacitance on the bias line.
     - covered: fault ``clamp_removed`` and the kick line of the sizing table (0.08 %).
   * - 9
     - At exactly 10.0 MHz the loop pattern depends on the x phase.
     - medium
     - Benches and the model start x at 0.37 T_clk; no file expects y = 0.
     - later: step 5 and 6.
   * - 10
     - The phase detector and the quiet window of the ADC were wrong.
     - medium
     - XOR of two toggle flip-flops; cases with τ over half the period and with x within one clock of carry.
     - later: step 5.
   * - 11
     - Register-file word lines were enabled before the address was decoded.
     - medium
     - Address and data latches transparent while their clock is low; word lines gated by the clock.
     - later: step 7 and 8.
   * - 12
     - The register-file test clocks did not match clk_n.
     - medium
     - 25 ns clocks high for 12.5 ns in the binding test, 50 ns in the 0.9 V stretch row.
     - later: step 8.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - What was done
     - Status
   * - 1
     - The register file is never run with mismatch, so its low-voltage yield is unknown.
     - The pattern test will add 40 fixed-seed mismatch samples at both 1.08 V corners with no bit error allowed. The rule stands in the pending row of the register file.
     - later: step 8.
   * - 2
     - No row limits I_p over the window, or the off-state current of either source.
     - The compliance bench prints ip_ua and off_ua at every point. The configuration holds I_p to 8 uA to 12 uA and the off-state current to ±0.2 uA, at every corner and in the 1.08 V samples.
     - partly: the locked specification now holds both as rows. With I_n's cascode gate switched, I_p reads 9.42 uA to 9.92 uA everywhere (met), and the off-state current, 0.71 uA at the 1.2 V corners and 1.32 uA in the 1.08 V samples, is the unchanged I_p source's leak (open until its gate is switched).
   * - 3
     - Write enable is not latched, and a pattern that writes in every cycle never tests it.
     - we will be latched like the address, and the pattern test will change the write inputs just after wclk rises and include idle cycles whose rows must keep their data. The rule stands in the pending row of the register file.
     - later: step 8.
   * - 4
     - The ideal ibias source hides a pin voltage that a real bias generator cannot drive.
     - The port table states that ibias stays at least 0.2 V below vdd, and the compliance bench prints the margin. The configuration holds it at every corner and in the 1.08 V samples.
     - covered: rows ibias_headroom and low_supply_ibias_headroom.

Switched cascode gates
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With the architecture's fixed-gate cascode, I_n turn-on took 6.3 ns in the worst sample at ss, 85 °C, 1.08 V, and I_p about twice as long, because the switching node falls its gap with the time constant C_sn n U_T / I.
     - high
     - M2's gate is switched, and a shield cascode M3 now sits between M1 and the switching node, so that M1's drain (with its 1 pF to 3 pF near saturation) no longer moves. The sizing table budgets the settling in time at ss, 85 °C, 1.08 V and prints the limit it puts on C_sn and on the node swing.
     - covered for I_n: istep at every corner and sample, and the settling lines of ``sizing/sizing.tcl``. I_p: step 2 of the work (next issue).
   * - 14
     - A clamp that follows the switching node keeps feeding it while the source is on, 4 % to 10 % of I_p at a 30 mV gap.
     - high
     - The I_n clamp sits behind the steering switch. Its remaining feed is the switch's off leakage, which a 4/0.35 um switch let reach 0.5 uA at ff, 85 °C, so the switch is 8/0.7 um.
     - covered: the compliance bench prints ``clamp_n_ua`` and ``clamp_p_ua`` at five points of the window.
   * - 15
     - M2's gate charge is a standing load on its gate line, which a replica alone lets sag by 17 mV to 63 mV, and the old istep never saw it.
     - medium
     - vcs is driven by a two-stage buffer with a Miller MIM capacitor, and istep runs three dn and up pulses at the 4 T_clk carry interval before its measured edges.
     - covered: istep's preamble, and the buffer lines of the sizing table.
   * - 16
     - One edge for both switches leaves the node a few millivolts low, which gives tens of percent of overshoot.
     - medium
     - Sequencing inside the cell: gn is a NAND of the delayed control lines on vcs, the steering switch a NOR on vdd, so gn rises two gate delays before the steering goes and falls two gate delays after it returns.
     - covered: istep overshoot at every corner and sample, and the sequencing lines of the sizing table.
   * - 17
     - The clamp fault accepted a settling failure where the specification names overshoot.
     - low
     - Without the I_n clamp, M1 drains the switching node while I_n is off, and M2 refills it from vint at the next turn-on, so the fault is aimed at row 2 overshoot.
     - covered: fault ``clamp_removed``.

Reading of the shielded I_n source
----------------------------------

The shield cascode, the clamp on vcs and the vcs buffer change the architecture's switched source, so the change was read once more by a reviewer who had only the specification and the changed design. The reviewer ran the schematic netlists of fdc_bias and fdc_isrc_n on the kit's models at the seven corners, 40 mismatch samples at the 1.08 V corners, and reasoned the rest by hand. Findings 18 to 25 are that reading. The figures in the second column are the reviewer's, on the design as it then stood (CL 20/0.5, vcs sink 12/20, pass device 20/0.5, pair 1/2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 18
     - Turn-on settling at ss, 85 °C, 1.08 V, window bottom failed in 2 of 40 samples (6.32 ns, 6.25 ns). The time tracked the shield's saturation margin (27 mV to 30 mV in the failing samples), because sn's swing pushes mid through a near-triode shield and mid recovers slowly through M1's drain capacitance.
     - high
     - The replica drops were moved so that sn sits higher and mid no lower, the vcs sink was doubled and the buffer pair enlarged.
     - open: with the levels as they now stand (sn was later moved 15 mV lower again, for the turn-off overshoot), the schematic worst of 20 samples there is 7.00 ns without the I_p source. The sign-off figures are in *fdc_frontend*, section *Measured figures*.
   * - 19
     - At 1.08 V the stack M1 + M3 + M2 does not fit the 0.428 V window bottom over mismatch: M2 runs 4 mV to 24 mV below its saturation voltage in every sample at 85 °C.
     - high
     - Accepted for M2, whose current is set by M1 and the shield. I_n stays within row 6 (17.9 uA to 19.7 uA in the reviewer's runs).
     - open: a vcn that tracks M1's saturation voltage, from a replica of M1 under a replica of M3, is proposed for the ratio-bench step.
   * - 20
     - At ff, 85 °C, 1.2 V, mid sits 0.164 V to 0.184 V, below M1's saturation voltage, so I_n follows mid's spread and its sigma over the mean reaches 0.79 %, against 0.5 % for row 3.
     - high
     - Not fixed here. RCB's drop falls at the low-resistance corner while M1 needs more drain voltage when hot.
     - later: step 3 (ratio bench, row 3) with the tracking vcn of finding 19.
   * - 21
     - The vcs buffer is stable (54° to 77° of phase margin) but slow (unity gain near 1 MHz). Each turn-on dips vcs by 9 mV, and at ss, -40 °C, 1.08 V its output conductance was 0.42 mS, under the architecture's 0.5 mS, because PCS and the pass device ran out of headroom.
     - medium
     - The pass device is 60/0.5 and the sink 6 uA. The output conductance is now 0.72 mS at ss, -40 °C, 1.08 V and 0.61 mS or more at every other corner (schematic, 2 uA step load).
     - partly: the recovery time is unchanged, and the sizing table's hand value of the conductance at that corner reads low because its vcs estimate ignores PCS in triode.
   * - 22
     - Each I_n edge moves the steering source's gate charge through vbp (60 fC, vbp up 1.9 mV to 3.4 mV), which moves I_p by +12 % for 5 ns after I_n turns on and -33 % for 1.5 ns after it turns off.
     - medium
     - Not fixed here. A schematic run with the I_p source's gates behind large resistors settled the dn edges in 3.4 ns to 4.8 ns at the hot corners, against 5.6 ns to 8.6 ns with them connected, so the same path also slows the dn edges.
     - covered for the I_n edges: the steering source takes vbp through a resistor (section *Steering gate behind a resistor*). The I_p source's own steering sink is unchanged, for the I_p step.
   * - 23
     - The clamp-removal patch no longer applied, and the quartered-cascode patch only with fuzz.
     - medium
     - Both patches redone for the new netlists and layouts.
     - covered: faults ``clamp_removed`` and ``cascode_quartered``.
   * - 24
     - The sizing table had no term for the mid kick, and it flagged a gap sign and a sequencing margin that did not fail in simulation, because the overlap lift keeps sn above its on-level when the steering leaves.
     - low
     - The settling line counts mid's recovery through the shield.
     - partly: the gap and sequencing lines stay as hand checks of the architecture's rules.
   * - 25
     - Cost: 4 uA more supply current and 1,470 um² more gate and MIM area, on a front end already past its area stretch row.
     - low
     - The sink doubling brings the supply current to 7 uA more than before (sizing table).
     - noted: the area row is printed as a stretch row.

What the simulations changed
----------------------------

The switched sources were simulated at schematic level with the kit's models at the seven corners of the specification, and then signed off after extraction. The following numbers of the architecture turned out wrong, and the design changed where they did. Figures are from ngspice runs of the istep and compliance decks on the schematic netlists unless a sign-off run is named.

Two capacitances on the switching node set the settling time, the mirror's own drain capacitance and the wiring. M1 of the I_n source is four 20/20 um units, sized for row 3. Near the edge of saturation its intrinsic drain capacitance is large: at ss, -40 °C, 80/20 um at 20 uA has 1.0 pF at a drain voltage of 0.2 V, 0.35 pF at 0.27 V and 0.07 pF at 0.4 V, and more at 85 °C. The switching node then settles with a time constant of C/gm of the cascode, about 1 ns to 2.5 ns, where the architecture counted 0.5 ns for the node and 1 ns for the cascode. The same capacitance, through its Cgd of about -0.3 pF at 0.27 V, is what kicks the bias line. The wiring came to light after extraction. The first layout ran every net, the switching nodes included, on full-height trunks, which put 102 fF on the I_p switching node and 50 fF on the I_n one, and the istep bench at tt settled in up to 8.6 ns with up to 30 % overshoot. Routing the switching nodes locally brought them to 28 fF and 19 fF and the tt settling to 5.8 ns with no overshoot.

The window bottom limits the on-state switching node. In weak inversion the off-state current of M2, as a share of its on current, is about exp(-(V_bottom - V_sn,on)/(n U_T)), whatever the width of M2. At 1.08 V the window bottom is 0.428 V, so a switching node much above 0.25 V leaves more than 1 % of I_n flowing while the source is off at 85 °C. With vcn taken from a diode, as first drawn, the switching node rose from 0.27 V at -40 °C to 0.39 V at 85 °C and the off-state current reached 4 uA. Every cascode and clamp gate is now taken from a replica of its device standing on a high-resistance poly resistor, which puts the switching nodes a fixed drop from their rail at every corner.

The two requirements meet at 85 °C. Settling wants the mirror's drain high, and the off-state current wants it low. These arrangements were tried, and the figures below are the I_n turn-on settling at schematic level:

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Arrangement
     - Result
   * - vcn from a diode
     - 3.5 ns to 6.2 ns, but the switching node rose to 0.39 V at 85 °C and the off-state current reached 4 uA
   * - a second cascode between M1 and the switching node
     - needs 0.1 V more than the window bottom leaves; its source node carries M1's drain capacitance, moved by about 10 mV and settled in 12 ns to 20 ns
   * - replica of M2 on a resistor, node at 0.27 V
     - 6.4 ns at tt, 7.3 ns to 9.6 ns at 85 °C
   * - the same, node at 0.32 V, clamp at 1.35 times the offset
     - 3.5 ns to 5.8 ns except at ss, 85 °C, which took 6.7 ns to 8.6 ns
   * - kept: the replica drawn at minimum width, about six times M2's current density, on a 14.7 um resistor
     - 3.0 ns to 5.3 ns at every 1.2 V corner, 4.2 ns to 4.4 ns at ss, -40 °C, 1.08 V and 6.7 ns to 6.8 ns at ss, 85 °C, 1.08 V

In the arrangement kept, the replica's extra gate voltage, n U_T ln 6, adds a share to the on-state drop that grows with temperature, which is where the mirror's drain capacitance needs the extra drain voltage most. Shorter mirror units would have less drain capacitance, but by the sizing equations a 10/10 um unit gives a ratio sigma of about 0.75 %, 1.5 times the row 3 limit. Row 6 stays open at ss, 85 °C, 1.08 V for this reason, and the off-state current there reaches about 2.4 uA at the window bottom.

The clamp must sit just inside the window edge, and the first clamp could not. When the clamp held the switching node above vint, the node passed above vint each time I_n turned off, and the steering excess flowed backwards into vint for a nanosecond (7 % to 32 % of the step at the window bottom). The clamp gate is now a native replica of the clamp on its own 24.3 um resistor, so the two native gate voltages cancel and the clamped node sits a resistor drop above vss, 0.46 V to 0.51 V at the seven corners. That is within about 30 mV of the 0.475 V window bottom at 1.2 V and above the 0.428 V bottom at 1.08 V, and the turn-off overshoot fell to 0.3 % or less, because the node now passes vint only by a few tens of millivolts.

The I_p source dipped below vint when it turned off. Its steering sink's drain collapsed to vss while the switch was open, and on closing, the charge it shared pulled the switching node from 0.91 V to 0.49 V in 100 ps, below the window, so that vint lost up to twice the step. The native clamp now holds the sink's drain at the clamp level while I_p is on, the switch is a PMOS device driven by up directly (its NMOS predecessor had too little drive at 0.76 V), and the inverter and the clamp's own switch are gone. The I_p edges settle in 2.2 ns to 5.2 ns with no overshoot.

The kit's native device has models only at lengths of 0.5 um, 0.6 um and 0.8 um, and its gate voltage moves strongly with process and temperature (for a 4/0.8 um device at 20 uA, 0.19 V to 0.30 V across the corners). Each native clamp is therefore paired with a native replica at the same current density, so that the two gate voltages cancel.

Three bias branches have less headroom than their devices need at ss, -40 °C, 1.08 V by the hand equations: the PMOS source that feeds the vcn replica, the NMOS sink of the vcp replica and the PMOS source that feeds the vclp replica. They run slightly in triode there, which moves the switching-node levels by a few tens of millivolts without moving any row. The same equations put the I_p clamp level 40 mV under the 0.664 V window top and the gate drive of the I_p switch 55 mV short there. The extracted runs at that corner show no I_p overshoot, so both are left as printed.

Switched cascode gate on I_n
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With M2's gate switched to vss while I_n is off, M2 is off whatever sn and vint do, and I_n's off-state current fell from microamps to about 0.5 pA at every corner. Turn-on settling then rests on how far sn moves and on what it carries. The arrangements below were tried in that order. The figures are I_n turn-on settling from schematic runs of the istep window (dn pulses of 25 ns at a 50 ns interval, the last one measured) on the kit's models, over the seven corners and the bottom, middle and top of the window, with fdc_bias and fdc_isrc_n alone unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Arrangement
     - Result
   * - M1 drains into sn as in the architecture, clamp of M2's kind on the cascode line at 1.5 times its width
     - 9.6 ns to 21 ns. M1's drain capacitance near saturation is 0.95 pF at 0.3 V and 3.4 pF at 0.2 V (tt, from an ac run of the 80/20 um device), so the node term alone fills the budget.
   * - a shield cascode of 80/4 um between M1 and sn
     - 13 ns to 21 ns. The long shield has too little drain voltage and brings its own capacitance near saturation onto sn.
   * - shield of 40/0.5 um, clamp of M2's size, 4/0.35 um steering switch
     - 3.4 ns to 5.0 ns, except 13.5 ns at ff, 85 °C, where 0.5 uA of the steering switch's off leakage ran through the clamp into sn while I_n was on
   * - the same with an 8/0.7 um steering switch
     - 3.3 ns to 5.1 ns, the leakage 18 nA at ff, 85 °C
   * - the same with the present I_p source connected
     - 5.6 ns to 8.6 ns at the hot corners: each I_n edge moves vbp and vbn, which moves the present I_p source (finding 22)
   * - kept: clamp at 1.15 times M2 for a gap over three sigma, replica drops moved to give the shield more drain voltage, vcs pass device 60/0.5 um and sink 6 uA
     - 3.3 ns to 5.2 ns over the corners, worst of 20 samples at ss, 85 °C, 1.08 V, window bottom 6.08 ns; turn-off 1.0 ns to 2.3 ns; overshoot under 1 %. With the wider logic and sn 15 mV lower (below), 3.6 ns to 5.8 ns, turn-off 0.7 ns to 1.5 ns, and 7.00 ns in the worst of 20 samples

The schematic netlists carry no junction capacitance, and the layout changed the picture. On the extracted netlist the sequencing logic first opened the steering switch 4 ns after dn at tt, because its small devices drove 20 fF to 30 fF of wiring each, so the logic was widened (2 ns). The I_n turn-on then still took 7.2 ns to 11.3 ns over the 1.2 V corners: the clamp's drain q, charged near vdd while I_n is off, empties through the clamp into sn for about 3 ns after the switch opens. At the turn-off the same node and ps recharge through the clamp, which lifted sn towards vint and gave 5.2 % overshoot at ss, 85 °C at the window bottom, so the on-level was moved 15 mV lower (RCS 20 um). A shorter steering source (21/1 um) cut that overshoot to 1.3 % but gave the unchanged I_p source 4.3 % overshoot at its turn-off, so it was not kept. These figures are from ``signoff sim`` runs of istep on the extracted layout.

Switch at the clamp's source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clamp's drain charge cannot reach sn if the switch sits between the clamp's source and sn instead of between the steering source and the clamp's drain. CL then takes the steering current at its drain on ps, and an NMOS switch SW passes it from CL's source q into sn. While I_n is on, SW is off, q floats up towards vcs less CL's threshold, and nothing that is stored on ps or q reaches sn. Switching CL's gate was not tried, because CL's gate capacitance (tens of fF) would have coupled its whole gate swing into sn.

The arrangements below were tried on the extracted netlist of the previous layout (commit c0bf822), edited by hand for each trial. Added devices carried estimated junctions and the wiring of the old nodes was kept. The figures are from istep runs at the five 1.2 V corners and two 1.08 V samples. Unless noted, they are the I_n turn-on (dn rising) of the whole block, which includes the I_p source's response. These trial runs left out the HSPICE compatibility mode that the sign-off runs set, which changes how the kit's mismatch parameters are drawn. The 1.2 V figures agree with sign-off runs of the same netlists to within about 0.1 ns, but the two 1.08 V samples are other mismatch draws than the sign-off's, so the 1.08 V figures in this table only compare the trials with each other.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Arrangement
     - Result
   * - SW 2/0.15 um at CL's source, its gate from a NAND of dn and b
     - 1.7 ns to 4.9 ns at 1.2 V, but 5 % to 33 % overshoot there and up to 62 % at 1.08 V. SW's triode drop (35 mV at tt, 90 mV at ss, -40 °C, 1.08 V) put the clamp level under the on-level, and SW opened before gn had reached vcs.
   * - the same with a copy of SW in the vcs replica
     - no better. The copy raises vcs, and with it M2's gate and the on-level, as much as the clamp level. The gap is M2's gate voltage less CL's less SW's drop, whatever the replica does. vcs reached 0.995 V at ss, -40 °C, 1.08 V.
   * - SW 4/0.15 um, gate from a NAND of b and the inverse of c
     - overshoot 0.07 % to 16 %. SW's gate edge took 20 mV to 35 mV off sn within 0.25 ns, and M2 passed that charge into vint as a spike.
   * - plus a dummy of half SW's width on sn, gate from an inverter of SW's gate
     - 13 % to 7.5 % at ss, -40 °C, but still 14 % at 1.08 V
   * - CL two to four times wider for a larger gap, SW 8/0.15 um, dummy 4/0.15 um
     - overshoot 0.1 % or less at 1.2 V. At -40 °C, 1.08 V it was 4.5 % to 6.5 % with CL twice as wide and under 0.1 % with four times. Settling 9 ns to 12 ns at 85 °C. With a 0 V source separating the I_p cascode's drain current, I_n itself crept by 3 % to 4 % over 10 ns: the shield runs in triode, so about a third of sn's step reached mid, which recovered through M1's drain capacitance. The rest was the I_p source's off-state current, moved by 0.17 uA for about 20 ns by the kick on vbp.
   * - offsets RCB 17 um and RCS 26 um (from 11 um and 20 um)
     - mid rose from 0.18 V to 0.27 V at ff, 85 °C and from 0.23 V to 0.35 V at ss, 85 °C, clear of M1's triode region, and I_n alone settled in 5.5 ns to 5.9 ns at the hot 1.2 V corners
   * - gn pull-ups 8/0.35 um (from 4/0.35 um)
     - gn reaches vcs sooner, and the overshoot at -40 °C, 1.08 V fell from 4.5 % to 0.2 %
   * - SW's gate on c itself, the dummy's on an inverter of c
     - I_n alone 0.3 ns to 0.5 ns sooner at every corner. A NAND of dn and b was as fast, but its sharp rising edge gave 15 % to 23 % overshoot at the turn-off.
   * - the above with CL 92/0.5 um
     - I_n alone 3.2 ns to 5.8 ns at the 1.2 V corners, 4.5 ns to 4.7 ns in the two samples at -40 °C, 1.08 V and 7.3 ns to 7.4 ns in those at 85 °C, overshoot under 0.8 %
   * - kept: the above, the steering gate resistor (below) and RCB 20 um, run with the sign-off's settings on the sign-off netlists of commit e62ca25 with RCB changed
     - whole block 3.56 ns to 6.05 ns at the 1.2 V corners (6.05 ns at ff, 85 °C, against 6.50 ns with RCB 17 um), and in the three samples at -40 °C, 1.08 V that overshot by 2.9 % to 6.0 %, 0.37 % to 0.39 %. RCB 19 um and 21 um gave 6.08 ns and 6.09 ns at ff, 85 °C and 23 um 6.30 ns. At 85 °C, 1.08 V the turn-on stayed at 8.4 ns.

On the redrawn layout, with the steering gate resistor below, the sign-off run's own netlists were run again with a 0 V source separating the I_p cascode's drain current, so that I_n's edges could be read apart. The figures are in *fdc_frontend*, section *Measured figures*.

Steering gate behind a resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The steering source MS (85/4 um) swings between saturation and deep triode with each I_n edge, and its channel charge moved vbp, the gate line of the I_p mirror (finding 22). With the switch at CL's source, ps rises to vdd while I_n is on and falls back over about 15 ns after the turn-off, and the I_p source's off-state current followed vbp, by up to 0.3 uA. MS now takes vbp through a 200 kohm resistor in fdc_bias (port vbs), so that its gate charge moves its own gate, by some tens of millivolts, and reaches vbp only averaged over the resistor and MS's 2.9 pF of gate. MS's current is set by M1 while the clamp conducts and is not needed while I_n is on, so its gate may move. In the sign-off runs before and after the resistor (commits fbf55ef and e62ca25, 40 samples at each 1.08 V corner), the I_n turn-off at the hot 1.2 V corners went from 8.5 ns to 9.0 ns to 2.3 ns to 3.2 ns and at ss, 85 °C, 1.08 V from 8.7 ns to 12.7 ns to 4.0 ns to 4.2 ns, and the turn-on at ff, 85 °C from 8.0 ns to 6.5 ns and at ss, 85 °C, 1.08 V from 8.3 ns to 10.5 ns to 6.9 ns to 8.5 ns. An ideal 1 Mohm in place of the 200 kohm gave the same figures in a trial run.

Turn-on at 85 °C, 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 85 °C, 1.08 V and the window bottom (vint 0.428 V) the three NMOS devices of I_n do not all fit. In the on-state operating points of the sign-off netlists of commit 592641a (``.op`` with dn held high), the drain voltage less the model's saturation voltage is +121 mV for M1, -62 mV for the shield M3 and -31 mV for M2 at that corner, and M3 is also in triode at ss, -40 °C, 1.08 V (-36 mV), ss, 85 °C (-44 mV) and ss, -40 °C (-17 mV). With M3 in triode, mid follows sn and the two nodes settle as one, through M2. The tail of the turn-on is then set by M1's drain capacitance, which the kit's model makes a steep function of M1's drain voltage. For one 80/20 um device at 20 uA, ss, 85 °C, its drain capacitance is 2.23 pF at 0.2 V, 0.62 pF at 0.3 V, 0.31 pF at 0.35 V, 0.17 pF at 0.4 V and 0.06 pF at 0.5 V (``.op`` of the device alone). mid sits at 0.326 V there, so its capacitance is about 0.48 pF with the shield's, against the 0.15 pF of the sizing code's shield capacitance at its hand level of 0.368 V. This is why the sizing row for settling at 85 °C read 4.15 ns on commit 592641a while the sign-off runs gave 7.0 ns to 8.4 ns. The sizing code's drain capacitance has not been corrected for this yet, so that row still reads optimistic (4.66 ns on commit 01d5516). The charge that sn and mid must give up at the turn-on comes from the gap (22 mV at that corner, moving mid 12 mV) and from the gate edge of M2, which lifts sn by about 30 mV through M2's channel before SW opens.

The attempts below were made in this order, on the sign-off netlists of commit 592641a edited for each trial, with the sign-off's simulator settings and a 0 V source separating the I_p cascode's drain current, so that the figures are I_n's own. The 85 °C, 1.08 V figure is the first mismatch sample of the sign-off draw, whose I_n turn-on was 7.71 ns before any change (the whole block's 40 samples ran 6.99 ns to 8.44 ns in the sign-off run of commit f667f45).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - a dummy on sn whose gate is the inverse of gn (an inverter from vcs), to take back M2's channel charge, 6/0.5 um to 20/0.5 um
     - 85 °C, 1.08 V: 7.23 ns, 6.51 ns (14 um) and 5.51 ns (20 um). The overshoot at the turn-on rose with it, to 10 % at -40 °C, 1.08 V with 14 um, and to 12 % and 26 % at the two corners run with 20 um (85 °C, 1.08 V and ff, 85 °C), because the kick it cancels is nearly the same at every corner while the gap it adds to is not. Not kept.
   * - SW three to six times wider with CL narrower, to shrink the spread of SW's drop
     - the gap's spread over the corners and the window fell from -18 mV to +72 mV to -12 mV to +22 mV (SW four times wider, CL a quarter), but the turn-on then overshot by 3 % to 38 % at every corner and took 8.7 ns at 85 °C, 1.08 V: SW's own gate charge, four times larger, and the dummy's, driven one inverter later. Not kept.
   * - M2 wider, with CL wider to keep the gap (M2 30/0.5 um and CL 120/0.5 um, or 40/0.5 um and 184/0.5 um)
     - trial: 6.57 ns and 6.29 ns, 5.45 ns at ff, 85 °C, overshoot under 0.7 %. Drawn (M2 in 8 fingers, CL in 20) and run with ``signoff sim`` on the extracted layout, 8 samples at each 1.08 V corner: 6.73 ns to 7.25 ns at 85 °C, 1.08 V and 6.41 ns at ff, 85 °C, worse than on the old layout, because the longer sn wiring added more than the wider devices gained. Not kept.
   * - a shield with drain voltage to spare: vcn and vcs lower (RCB 12 um to 15 um, RCS 18 um to 21 um)
     - M3 left triode at most corners, but mid came down to where M1's drain capacitance rises, and with RCB 12 um M1 entered triode at ff, 85 °C: 10 ns to 13 ns at ff, 85 °C and 8.8 ns to 10.7 ns at 85 °C, 1.08 V. Not kept.
   * - an ideal vcs (1 nF added), to weigh the dip of vcs
     - 7.56 ns instead of 7.71 ns, and 6.03 ns with M2 and CL wider as above. The dip is not what limits.
   * - CL's gate switched instead of its source: CL's gate on c, c's inverter powered from vcs, CL's source on sn, SW and DM removed, CL 18/0.5 um or 25/0.5 um (M2's current density)
     - the gap is M2's gate voltage less CL's, with no switch drop in it, and with 25 um runs 6 mV to 32 mV over the seven corners and the window, against -18 mV to +72 mV now. The turn-on settled in 2.3 ns to 5.7 ns with 18 um (5.69 ns at 85 °C, 1.08 V) and in up to 6.25 ns with 25 um, but CL's gate edge coupled into sn and gave 7 % to 33 % overshoot at the 1.2 V corners. A dummy of 8/0.5 um on sn driven from b brought the overshoot to 1.3 % or less and the settling back to 8.2 ns. This changes the architecture's clamp and would need its own review.
   * - vcn and vcs higher (RCB 32 um, RCS 60 um, from 20 um and 26 um), so that mid sits where M1's drain capacitance is small
     - mid 0.34 V to 0.43 V at the window bottom in the trial's operating points; M3 and M2 run as switches there. Drawn (fdc_bias's resistor shelf 66 um wide, area 33,169 um2) and run with ``signoff sim`` on the extracted layout, 8 samples at each 1.08 V corner: I_n turn-on 5.66 ns to 6.02 ns at 85 °C, 1.08 V, 3.04 ns to 4.59 ns at the 1.2 V corners (3.94 ns at ff, 85 °C), but 4.2 % and 4.6 % overshoot in 2 of the 8 samples at -40 °C, 1.08 V, where SW's drop put the clamp 33 mV under the on-level in the trial's operating point, and 1.69 % at the turn-off at ff, -40 °C. With CL 1.5 times wider (trials on those netlists, at the 1.2 V corners, the two samples that overshot and two at 85 °C) the -40 °C overshoot was 1.36 % to 1.54 % and the 85 °C turn-on 5.91 ns to 6.02 ns, with RCS 52 um as well 0.73 % to 0.91 % and 6.08 ns to 6.19 ns, and in both the turn-off at ff, -40 °C reached 1.94 % to 1.95 %. In these runs the turn-off overshoot came from sn: gn fell while SW was still closing, sn dipped, and as the clamp lifted it back, M2's overlap passed the rebound into vint.
   * - the above with CL 184/0.5 um, gn's pull-downs 1.4/0.15 um (from 2/0.15 um) and RCS 66 um
     - the weaker pull-downs let gn fall only after SW has closed (finding 29), which took the turn-off overshoot at ff, -40 °C from 1.69 % (CL 92/0.5 um) and 1.95 % (CL 138/0.5 um) to 0.57 % (pull-downs of 1/0.15 um gave 0.06 % but a turn-off of 5.55 ns at 85 °C, 1.08 V), and CL twice as wide lifts the clamp level at -40 °C, 1.08 V. RCS 72 um was 0.07 ns faster at 85 °C, 1.08 V, but the sizing row for vcs's output conductance at ss, -40 °C, 1.08 V then reads 0.497 mS against the 0.5 mS of finding 15, and 0.520 mS with 66 um. A wider M2 (25/0.5 um) gained 0.4 ns more at 85 °C but overshot by 3.7 % to 9.9 % at -40 °C, 1.08 V, and 1.5 times more CL on top of that slowed the 1.08 V turn-on to 7.8 ns or more. Kept; its sign-off figures are below.

In the sign-off run of commit 01d5516 (extracted, 40 samples at each 1.08 V corner), read apart with a 0 V source on the I_p cascode's drains in all 85 istep netlists, I_n turns on in 3.02 ns to 4.59 ns at the 1.2 V corners (3.91 ns at ff, 85 °C, against 6.12 ns before), in 4.58 ns to 5.25 ns at -40 °C, 1.08 V and in 5.57 ns to 6.11 ns at 85 °C, 1.08 V (6.99 ns to 8.50 ns before), where samples 17, 33 and 12 take 6.03 ns, 6.10 ns and 6.11 ns. It turns off in 5.08 ns or less, and no I_n edge overshoots by more than 0.84 %. Row 6 therefore still misses for I_n in 3 of the 40 samples at 85 °C, by up to 0.11 ns, besides the I_p edges.

The kept arrangement moves no device and no connection of the reviewed one: the bias lines sit higher, CL is wider and gn's pull-downs are narrower. At ss, 85 °C, 1.08 V mid now sits about 0.36 V above vss at the window bottom (0.363 V in the on-state operating point of the slowest sample of the sign-off run of commit 01d5516), where M1's drain capacitance is about half of what it was, and M3 and M2 run as switches there; the shield works as a cascode only higher in the window and at 1.2 V. The costs are in the sizing table: vcs comes within about 20 mV of vdd at ss, -40 °C, 1.08 V by the hand equations, where the buffer's pass device has 19 mV against 88 mV of saturation voltage and the hand output conductance is 0.520 mS; the sag row reads 3.8 mV against the 2 mV that the sizing code asks, because CL's gate charge now loads vcs twice as much; and the resistor shelf of fdc_bias is 72 um wide for RCS, which brings the area to 34,093 um2. SW's drop is still in the clamp level, so the gap still spreads with SW's drive (findings 26 and 28). A clamp level without a switch drop, which the gate-switched clamp above gives, changes the architecture's clamp, so it goes with the arrangement that the I_p source needs in the next step, with a fresh reviewer's reading first.

Reading of the switch at the clamp's source
-------------------------------------------

Moving the switch to the clamp's source, the dummy and the sequencing from c change the architecture's switched source, so the change was read by a reviewer who had only the specification and the changed design. The reviewer ran the schematic netlists of fdc_bias and fdc_isrc_n (two 25 ns dn pulses, gear, 2 ps step) at the seven corners and the bottom, middle and top of the window, ten mismatch samples at the 1.08 V corners, and some cases with junction areas of 0.29 um per um of width. The steering gate resistor was added after this reading. The figures in the second column are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 26
     - SW's drop sets the gap between the clamp level and the on-level, and it runs from 10 mV at ff, -40 °C to 79 mV at ss, -40 °C, 1.08 V, where SW has 23 mV of drive over threshold. The gap then runs from -22 mV to +71 mV over the corners, and from -8 mV to -33 mV over mismatch at ss, -40 °C, 1.08 V, where 4 of 10 samples overshoot by more than 2 % at the window top (2.8 % to 6.8 %). Widening SW to 32 um made it worse (8.7 %).
     - high
     - Take SW's drop out of the clamp level, either with a clamp line whose replica holds a copy of SW, or with a native switch. A native SW (nfet_03v3_nvt 4/0.5 um, dummy of half its width) was tried on the extracted netlist and gave 40 % to 49 % overshoot at the turn-off at every 1.2 V corner, so it was not kept. A clamp line above vcs has no room at 1.08 V, where vcs is already within 75 mV of vdd.
     - partly: in the sign-off run on commit e62ca25, 3 of the 40 samples at ss, -40 °C, 1.08 V overshot at the I_n turn-on (2.9 %, 4.6 % and 6.0 %), I_n's own by the split of the current. A clamp twice as wide (184/0.5 um) brought those three to 0.5 %, 1.5 % and 3.2 % in a trial run and slowed the turn-on at ff, 85 °C by 0.2 ns, and 5 pF more on vcs made them worse (5.5 % to 8.3 %), so neither was kept. With the vcn resistor at 20 um (mid higher) the sign-off run on commit f667f45 puts the worst of the 40 samples at 0.40 %. SW still runs near its threshold there, so the margin rests on mid's level rather than on SW.
   * - 27
     - While I_n is on, q floats up by 0.14 V to 0.25 V and CL's gate charge returns to vcs, which lifts gn, sn and mid for the first nanoseconds. With CL's gate on an ideal line the overshoot at ss, -40 °C, 1.08 V, window top, fell from 1.53 % to 0.42 % and the settling from 2.4 ns to 1.1 ns. At the turn-off q's charge empties into sn (SW peaks at 40 uA to 100 uA).
     - medium
     - Hold q still, by steering the clamp current into a node at the on-level while I_n is on, or give CL its own line.
     - open
   * - 28
     - The dummy's cancellation depends on the corner. Without DM the overshoot at ss, -40 °C, 1.08 V, window top, rises from 1.53 % to 9.0 %. At that corner DM hardly forms a channel, sd lags c by one inverter, and SW's gate charge goes mostly to sn, so half of SW's width is too little there.
     - medium
     - Drive SW and DM from stages of matched delay, and check again on the extracted netlist.
     - open
   * - 29
     - At the turn-off gn starts to fall as c passes about 0.45 V, but SW conducts only once c is above sn by a threshold, about 1.0 V at ss, -40 °C, 1.08 V. sn dips 40 mV to 80 mV and vint sees a spike of 30 uA to 59 uA, though the turn-off still settles within 1.7 ns. The sizing table's turn-off row cannot show this, because its margin is the fall time of gn alone.
     - medium
     - Delay the gate of GNC by one stage.
     - partly: gn's pull-downs are now 1.4/0.15 um, so gn falls after SW has closed; the turn-off overshoot at ff, -40 °C fell from 1.95 % to 0.57 % in trial runs (section Turn-on at 85 °C, 1.08 V). GNC's gate is still c.
   * - 30
     - At the turn-on gn reaches 90 % only 20 ps to 80 ps before c's midpoint (ff, -40 °C), and SW opens near the top of c's edge. No collapse of sn was seen, and the sizing row for this delay reads short.
     - low
     - Add a stage or strengthen the pull-down of c.
     - open
   * - 31
     - Each turn-on dips vcs by 8 mV to 12 mV at every corner, mostly M2's gate charge, where the sizing table gives only the 1.3 mV average sag. At ss, -40 °C, 1.08 V the buffer's pass device has 72 mV across it against a saturation voltage of 55 mV.
     - low
     - None yet. The dip is part of every measured edge.
     - noted
   * - 32
     - The sizing test's simulation ran with trapezoidal integration, which rings at vint after each edge, and with the nominal resistors of the kit's ss section, where the sign-off corner has high ones.
     - low
     - The deck now takes the sign-off corner's model files and gear.
     - covered: ``tests/sizing/switched_sink.sp``

The reviewer found the off-state current of I_n at 2 nA or less, 4 nA to 6 nA through SW while I_n is on, MS's saturated current at 26.7 uA to 27.7 uA against M1's 19.6 uA, I_n at 19.55 uA to 19.87 uA and ibias 0.43 V or more under vdd, all within their rows.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - Hand analysis
     - Result
   * - clamp_removed
     - The patch removes the I_n clamp CL. Nothing then holds sn while I_n is off, because M2's gate is at vss, so M1 drains sn through the shield towards vss. At the next turn-on M2 refills sn and mid from vint, about C_sn times the on-level within a nanosecond, a current spike far past the final value. The fault is aimed at row 2 overshoot at the I_n turn-on. A single-corner istep run at tt read 653 % to 669 % on the patched copy against 0.006 % on the design.
     - caught: the overshoot row fails on the patched copy and passes on the design (sign-off run in CI on commit a0355d7).
   * - cascode_quartered
     - The patch draws M2 of I_n at a quarter of its width and leaves the replicas and the clamp at full width. M2 then needs n U_T ln 4, about 45 mV, more gate voltage, so while I_n is on sn sits that much under the clamp level, and its swing when the steering leaves grows from n U_T ln 2 to n U_T ln 5. I_n itself is set by M1 and the shield and hardly moves. A single-corner istep run at tt settled the I_n turn-on in 13.7 ns to 14.2 ns on the patched copy against 9.6 ns to 10.1 ns on the same layout. The fault is aimed at row 2 settling.
     - not caught: row 2 settling still misses its limit on the design as built, since commit 01d5516 only through the unchanged I_p edges, so the fault cannot turn it from pass to fail. Listed in the open items.
