fdc_frontend
============

``fdc_frontend`` is the charge-balance front end of the delta-sigma PLL frequency-to-digital converter. It integrates, on the integrating node vint, the difference between a positive current I_p, switched on while ``up`` is high, and a negative current I_n, switched on while ``dn`` is high. This release holds the two switched current sources and their bias. The integrating capacitor, the reference ladder and the two comparators follow, and with them the pins ``strobe_msb``, ``strobe_lsb``, ``msb`` and ``lsb``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V analog supply, 1.08 V at the low-supply corners
   * - ibias
     - input
     - 5 uA reference current into the pin. The pin sits at least 0.2 V below vdd at every corner (0.43 V below at ss, -40 °C, 1.08 V), so a bias generator with 0.2 V of compliance can drive it.
   * - up
     - input
     - I_p flows into vint while high
   * - dn
     - input
     - I_n flows out of vint while high
   * - vint
     - analog
     - integrating node, brought out so that benches can force and sweep it

Operation
---------

Both sources follow the cascode-with-clamp arrangement that *A ΔΣ PLL for 14b 50kSample/s Frequency-to-Digital Conversion of a 10MHz FM Signal* (ISSCC 1998) gives for its negative current source, and I_n now switches its cascode gate as well.

For I_n, four 20/20 um NMOS units M1 sink 20 uA into the node mid. A shield cascode M3 (40/0.5 um, gate vcn) sits between mid and the switching node sn, so that mid, which carries M1's large drain capacitance, moves little when the source switches. The cascode M2 (20/0.5 um) connects sn to vint. Its gate gn is at the line vcs while I_n is on and at vss while it is off, so M2 is off whatever sn and vint do, and I_n leaks 2 nA or less into vint while off (schematic runs at the seven corners).

While ``dn`` is low, a PMOS steering source MS (85/4 um) feeds sn through the clamp CL and the switch SW, so M1 keeps its current and sn stays just above M2's on-level. CL (92/0.5 um) is an NMOS follower with its gate on vcs and its drain on MS. SW (8/0.15 um NMOS) passes CL's current from CL's source q into sn. While I_n is on, SW is off, so nothing that is stored on the steering side reaches sn, and the clamp feeds sn a few nanoamps at most. A dummy of half SW's width, with both ends on sn and its gate driven opposite to SW's, takes back most of the charge that SW's gate edge puts on sn. MS takes its gate voltage from vbp through a 200 kohm resistor in fdc_bias (pin vbs of fdc_bias), because its gate charge moves with every I_n edge and would otherwise kick the gate line of the I_p mirror.

The two switches are sequenced inside the cell. dn passes three inverters (a, b, c). gn is a NAND of a and c whose pull-ups run from vcs, SW's gate is c itself, and the dummy's gate is an inverter of c. At turn-on gn therefore rises two gate delays before SW opens, and at turn-off SW closes one gate delay before gn falls.

Each cascode gate comes from a replica of the device it biases, standing on a high-resistance poly resistor that carries 2.5 uA (MCB for vcn, MCS for vcs). The resistors (20 um for vcn, 26 um for vcs) put mid about 0.3 V above vss or more, clear of M1's triode region at 85 °C. vcs is not taken from its replica directly. A two-stage buffer (NMOS pair, PMOS mirror, 60/0.5 um PMOS pass device, 6 uA sink, 1 pF MIM Miller capacitor, 5 pF of MOS decoupling) copies the replica level onto vcs, because each turn-on takes M2's gate charge from that line. At ss, -40 °C, 1.08 V, vcs comes within about 75 mV of vdd and the replica's feed runs in triode. I_p is unchanged in this release. Its cascode gate is fixed, and a native clamp on its own replica line holds the steering sink's drain.

Measured figures
----------------

The figures come from a sign-off run of commit f667f45 on the extracted netlist of the layout (``signoff run signoff/fdc_frontend.toml``, in a clean worktree of this repository). The 1.08 V rows are 40 mismatch samples with fixed seeds at each of the two corners. The istep figures are split by edge from that run's logs. The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 26 12

   * - Figure
     - Limit
     - Corners
     - Measured
     - Status
   * - Row 1: I_n over the window
     - 16 uA to 24 uA
     - five 1.2 V corners
     - 19.02 uA (ff_hot) to 19.69 uA
     - met
   * - Row 2: settling to 1 %, dn rising
     - 6 ns
     - five 1.2 V corners
     - 3.56 ns (ff_cold) to 6.05 ns (ff_hot)
     - not met at ff_hot
   * - Row 2: settling, dn falling
     - 6 ns
     - five 1.2 V corners
     - 1.95 ns (ff_cold) to 3.16 ns
     - met
   * - Row 2: settling, up rising and falling
     - 6 ns
     - five 1.2 V corners
     - 3.75 ns to 8.85 ns (up rising, ff_hot)
     - not met at ss_hot and ff_hot
   * - Row 2: overshoot
     - 2 %
     - five 1.2 V corners, every edge
     - 0.96 % (dn falling, ss_cold)
     - met
   * - Row 6: I_n, 40 samples each
     - 16 uA to 24 uA
     - ss at -40 °C and 85 °C, 1.08 V
     - 18.26 uA to 20.29 uA
     - met
   * - Row 6: settling, dn rising
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - 4.81 ns to 5.92 ns, 6.99 ns to 8.44 ns
     - not met at 85 °C
   * - Row 6: settling, dn falling
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - 4.01 ns to 4.34 ns, 3.98 ns to 4.20 ns
     - met
   * - Row 6: settling, up edges
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - up to 4.49 ns, up to 7.41 ns
     - not met at 85 °C
   * - Row 6: overshoot, 40 samples each
     - 2 %
     - ss at -40 °C and 85 °C, 1.08 V
     - 0.40 % (dn rising, ss_1v08_cold sample 19)
     - met
   * - I_p over the window
     - 8 uA to 12 uA
     - all seven corners, 40 samples at 1.08 V
     - 9.40 uA to 9.86 uA
     - met
   * - Off-state current into vint
     - ±0.2 uA
     - five 1.2 V corners
     - 0.10 uA to 0.71 uA (ss_hot)
     - not met
   * -
     -
     - 40 samples at 1.08 V
     - -0.57 uA to 1.37 uA (ss_1v08_hot)
     - not met
   * - ibias below vdd
     - at least 0.2 V
     - all seven corners, 40 samples at 1.08 V
     - 0.424 V (ss_1v08_cold)
     - met
   * - Area
     - 20,000 um² (stretch)
     - bounding box
     - 31,303 um²
     - not met (stretch)

Some of the same netlists were run again with a 0 V source between the I_p cascode's drains and vint, so that I_n's own edges could be read apart (the row figures above are of the whole block): the five 1.2 V corners and four of the 1.08 V samples, among them the slowest at each temperature. I_n alone turns on in 3.58 ns to 5.67 ns at four of the 1.2 V corners and in 6.12 ns at ff_hot, and in 5.92 ns and 8.50 ns in the slowest samples at -40 °C and 85 °C, 1.08 V. It turns off in 1.96 ns to 3.17 ns at 1.2 V and in 4.14 ns or less at 1.08 V, and its overshoot stays under 1 %. A full split of the earlier run of commit e62ca25 (vcn resistor 17 um) put every I_n turn-off at 1.08 V within 4.34 ns.

The hot turn-on is set by mid, M1's drain. When SW opens, sn falls to its on-level, and the shield passes part of that step to mid, more so at 1.08 V where the shield runs in triode. mid then recovers through M1's large drain capacitance, and the dip of vcs under M2's gate charge, 8 mV to 16 mV, adds to the step. At -40 °C, 1.08 V, SW has only about 20 mV of drive over its threshold, so its drop follows its own mismatch (*Design review findings*, finding 26). With the vcn resistor at 17 um that gave 2.9 % to 6.0 % overshoot in 3 of the 40 samples. At 20 um the worst of the 40 is 0.40 %.

The off-state current is all the present I_p source's, whose cascode gate is still fixed. The I_p edges and their corner spread are those of the unchanged I_p source.

The compliance bench also prints ``clamp_n_ua`` and ``clamp_p_ua``, which bound the clamp currents into the switching nodes while their sources are on (positive into the node):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Figure
     - Measured
     - Note
   * - clamp_n_ua
     - 0.02 nA to 0.03 uA, except 0.96 uA at ff_hot
     - the supply current of a copy of fdc_isrc_n with dn high, so it includes the leakage of the sequencing logic. At ff, 85 °C that leakage dominates. A schematic reading found 4 nA to 6 nA through the switch into sn while I_n is on.
   * - clamp_p_ua
     - at most 3.1 nA
     - a copy of fdc_isrc_p with its mirror off, its vint pin held at the switching node's on-level

Notes on the figures:

- settle_ns is the time from the 50 % point of the control edge at the block's pin until the current into vint stays within 1 % of the step of its value at the end of a 25 ns window. overshoot_pct is the excursion past that value, in the direction of the step, as a share of the step. istep runs three dn pulses (25 ns) and up pulses (12.5 ns) at the 50 ns carry interval before the measured edges.
- The off-state current is the current into vint with both sources off, at five points of the window.
