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
     - I_p flows into vint while high. The settling figures hold for edges of 100 ps at the pin, as the benches drive them.
   * - dn
     - input
     - I_n flows out of vint while high. The settling figures hold for edges of 100 ps at the pin, as the benches drive them.
   * - vint
     - analog
     - integrating node, brought out so that benches can force and sweep it

Operation
---------

Both sources follow the cascode-with-clamp arrangement that *A ΔΣ PLL for 14b 50kSample/s Frequency-to-Digital Conversion of a 10MHz FM Signal* (ISSCC 1998) gives for its negative current source, and I_n now switches its cascode gate as well.

For I_n, four 20/20 um NMOS units M1 sink 20 uA into the node mid. A shield cascode M3 (40/0.5 um, gate vcn) sits between mid and the switching node sn, so that mid, which carries M1's large drain capacitance, moves little when the source switches. The cascode M2 (20/0.5 um) connects sn to vint. Its gate gn is at the line vcs while I_n is on and at vss while it is off, so M2 is off whatever sn and vint do, and I_n leaks 2 nA or less into vint while off (schematic runs at the seven corners).

While ``dn`` is low, a PMOS steering source MS (85/4 um) feeds sn through the clamp CL and the switch SW, so M1 keeps its current and sn stays just above M2's on-level. CL (184/0.5 um) is an NMOS follower with its gate on vcs and its drain on MS. SW (8/0.15 um NMOS) passes CL's current from CL's source q into sn. While I_n is on, SW is off, so nothing that is stored on the steering side reaches sn, and the clamp feeds sn a few nanoamps at most. A dummy of half SW's width, with both ends on sn and its gate driven opposite to SW's, takes back most of the charge that SW's gate edge puts on sn. MS takes its gate voltage from vbp through a 200 kohm resistor in fdc_bias (pin vbs of fdc_bias), because its gate charge moves with every I_n edge and would otherwise kick the gate line of the I_p mirror.

The two switches are sequenced inside the cell. dn passes three inverters (a, b, c). gn is a NAND of a and c whose pull-ups run from vcs, SW's gate is c itself, and the dummy's gate is an inverter of c. At turn-on gn therefore rises two gate delays before SW opens, and at turn-off SW closes one gate delay before gn falls. gn's pull-downs (1.4/0.15 um) are kept weak, so that gn lets go of M2 only after SW has closed.

Each cascode gate comes from a replica of the device it biases, standing on a high-resistance poly resistor that carries 2.5 uA (MCB for vcn, MCS for vcs). The resistors (32 um for vcn, 66 um for vcs) put mid about 0.34 V above vss or more, where M1's drain capacitance is small; at the bottom of the window at 1.08 V this leaves M3 and M2 running as switches, and the shield cascodes only higher in the window. vcs is not taken from its replica directly. A two-stage buffer (NMOS pair, PMOS mirror, 60/0.5 um PMOS pass device, 6 uA sink, 1 pF MIM Miller capacitor, 5 pF of MOS decoupling) copies the replica level onto vcs, because each turn-on takes M2's gate charge from that line. At ss, -40 °C, 1.08 V, vcs comes within about 20 mV of vdd by the hand equations, and both the replica's feed and the buffer's pass device run in triode there. I_p is unchanged in this release. Its cascode gate is fixed, and a native clamp on its own replica line holds the steering sink's drain.

Measured figures
----------------

The figures come from a sign-off run of commit 01d5516 on the extracted netlist of the layout (``signoff run signoff/fdc_frontend.toml``, in a working copy whose design and layout files were those of that commit). The 1.08 V rows are 40 mismatch samples with fixed seeds at each of the two corners. The istep figures are split by edge from that run's logs. The limits are the specification's.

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
     - 19.14 uA (ss_hot) to 19.77 uA
     - met
   * - Row 2: settling to 1 %, dn rising
     - 6 ns
     - five 1.2 V corners
     - 2.84 ns (ff_cold) to 4.52 ns (ss_hot)
     - met
   * - Row 2: settling, dn falling
     - 6 ns
     - five 1.2 V corners
     - 2.22 ns (ff_cold) to 3.76 ns (ss_hot)
     - met
   * - Row 2: settling, up rising and falling
     - 6 ns
     - five 1.2 V corners
     - 3.67 ns to 8.84 ns (up rising, ff_hot)
     - not met at ss_hot and ff_hot
   * - Row 2: overshoot
     - 2 %
     - five 1.2 V corners, every edge
     - 0.67 % (dn rising, ss_cold)
     - met
   * - Row 6: I_n, 40 samples each
     - 16 uA to 24 uA
     - ss at -40 °C and 85 °C, 1.08 V
     - 18.31 uA to 20.59 uA
     - met
   * - Row 6: settling, dn rising
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - 4.26 ns to 5.24 ns, 4.12 ns to 6.05 ns
     - not met at 85 °C (sample 12)
   * - Row 6: settling, dn falling
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - 4.57 ns to 5.08 ns, 4.61 ns to 5.05 ns
     - met
   * - Row 6: settling, up edges
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - up to 4.46 ns, up to 7.45 ns
     - not met at 85 °C
   * - Row 6: overshoot, 40 samples each
     - 2 %
     - ss at -40 °C and 85 °C, 1.08 V
     - 0.88 % (dn rising, ss_1v08_hot sample 7)
     - met
   * - I_p over the window
     - 8 uA to 12 uA
     - all seven corners, 40 samples at 1.08 V
     - 9.44 uA to 9.87 uA
     - met
   * - Off-state current into vint
     - ±0.2 uA
     - five 1.2 V corners
     - 0.10 uA to 0.71 uA (ss_hot)
     - not met
   * -
     -
     - 40 samples at 1.08 V
     - -0.81 uA to 1.42 uA (ss_1v08_hot)
     - not met
   * - ibias below vdd
     - at least 0.2 V
     - all seven corners, 40 samples at 1.08 V
     - 0.425 V (ss_1v08_cold)
     - met
   * - Area
     - 20,000 um² (stretch)
     - bounding box
     - 34,093 um²
     - not met (stretch)

All 85 netlists of the istep rows of that run were run again with a 0 V source between the I_p cascode's drains and vint, so that I_n's own edges could be read apart (the row figures above are of the whole block). I_n alone turns on in 3.02 ns to 4.59 ns at the 1.2 V corners, in 4.58 ns to 5.25 ns over the 40 samples at -40 °C, 1.08 V and in 5.57 ns to 6.11 ns over the 40 at 85 °C, 1.08 V, where 3 samples take more than 6 ns (6.03 ns, 6.10 ns and 6.11 ns, samples 17, 33 and 12). It turns off in 2.25 ns to 3.78 ns at 1.2 V and in 5.08 ns or less at 1.08 V, and its overshoot is 0.84 % or less.

The hot turn-on is set by mid, M1's drain. When SW opens, sn falls to its on-level, and at the bottom of the window at 1.08 V, where M3 and M2 run as switches, mid follows it. mid then settles through M1's drain capacitance, which the kit's model makes steep below about 0.4 V of drain (0.62 pF at 0.3 V and 0.17 pF at 0.4 V for one 80/20 um device at ss, 85 °C). The vcn and vcs resistors therefore put mid high, 0.363 V in the slowest sample at 85 °C, 1.08 V (0.33 V before). The dip of vcs under M2's gate charge adds little: an ideal vcs saved 0.15 ns in a trial run. The attempts are in *Design review findings*, section *Turn-on at 85 °C, 1.08 V*. At -40 °C, 1.08 V, SW has little drive over its threshold, so its drop, and with it the clamp level, follows its own mismatch (*Design review findings*, finding 26); the clamp, now 184/0.5 um, keeps the worst turn-on overshoot there at 0.80 %.

The off-state current is all the present I_p source's, whose cascode gate is still fixed. The I_p edges and their corner spread are those of the unchanged I_p source.

The compliance bench also prints ``clamp_n_ua`` and ``clamp_p_ua``, which bound the clamp currents into the switching nodes while their sources are on (positive into the node):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Figure
     - Measured
     - Note
   * - clamp_n_ua
     - 0.04 nA to 0.03 uA, except 0.96 uA at ff_hot
     - the supply current of a copy of fdc_isrc_n with dn high, so it includes the leakage of the sequencing logic. At ff, 85 °C that leakage dominates. A schematic reading found 4 nA to 6 nA through the switch into sn while I_n is on.
   * - clamp_p_ua
     - at most 3.1 nA
     - a copy of fdc_isrc_p with its mirror off, its vint pin held at the switching node's on-level

Notes on the figures:

- settle_ns is the time from the 50 % point of the control edge at the block's pin until the current into vint stays within 1 % of the step of its value at the end of a 25 ns window. overshoot_pct is the excursion past that value, in the direction of the step, as a share of the step. istep runs three dn pulses (25 ns) and up pulses (12.5 ns) at the 50 ns carry interval before the measured edges.
- The off-state current is the current into vint with both sources off, at five points of the window.
