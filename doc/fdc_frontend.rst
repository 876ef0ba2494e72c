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

Each cascode gate comes from a replica of the device it biases, standing on a high-resistance poly resistor that carries 2.5 uA (MCB for vcn, MCS for vcs). The resistors (17 um for vcn, 26 um for vcs) put mid about 0.3 V above vss, clear of M1's triode region at 85 °C. vcs is not taken from its replica directly. A two-stage buffer (NMOS pair, PMOS mirror, 60/0.5 um PMOS pass device, 6 uA sink, 1 pF MIM Miller capacitor, 5 pF of MOS decoupling) copies the replica level onto vcs, because each turn-on takes M2's gate charge from that line. At ss, -40 °C, 1.08 V, vcs comes within about 75 mV of vdd and the replica's feed runs in triode. I_p is unchanged in this release. Its cascode gate is fixed, and a native clamp on its own replica line holds the steering sink's drain.

Measured figures
----------------

The figures come from the sign-off run that ``.ci/run`` made on a clean clone of commit a0355d7, on the extracted netlist of the layout (``signoff run signoff/fdc_frontend.toml``). The 1.08 V rows are 40 mismatch samples with fixed seeds at each of the two corners. The istep figures are split by edge from that run's logs. The limits are the specification's.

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
     - 17.53 uA (ff_hot) to 19.23 uA
     - met
   * - Row 2: settling to 1 %, dn rising
     - 6 ns
     - five 1.2 V corners
     - 7.21 ns (ss_cold) to 11.29 ns (ff_hot)
     - not met
   * - Row 2: settling, dn falling
     - 6 ns
     - five 1.2 V corners
     - 1.69 ns (ff_cold) to 5.90 ns (ss_hot)
     - met
   * - Row 2: settling, up rising and falling
     - 6 ns
     - five 1.2 V corners
     - 3.76 ns to 8.93 ns (up rising, ff_hot)
     - not met at ss_hot and ff_hot
   * - Row 2: overshoot
     - 2 %
     - five 1.2 V corners, every edge
     - 0.60 % (dn falling, ff_cold)
     - met
   * - Row 6: I_n, 40 samples each
     - 16 uA to 24 uA
     - ss at -40 °C and 85 °C, 1.08 V
     - 17.87 uA to 19.91 uA
     - met
   * - Row 6: settling, dn rising
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - 9.55 ns, 14.18 ns
     - not met
   * - Row 6: settling, dn falling
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - 3.86 ns, 8.53 ns
     - not met at 85 °C
   * - Row 6: settling, up edges
     - 6 ns
     - ss_1v08_cold, ss_1v08_hot
     - 4.49 ns, 7.50 ns
     - not met at 85 °C
   * - Row 6: overshoot, 40 samples each
     - 2 %
     - ss at -40 °C and 85 °C, 1.08 V
     - 0.04 %
     - met
   * - I_p over the window
     - 8 uA to 12 uA
     - all seven corners, 40 samples at 1.08 V
     - 9.42 uA to 9.92 uA
     - met
   * - Off-state current into vint
     - ±0.2 uA
     - five 1.2 V corners
     - 0.10 uA to 0.71 uA (ss_hot)
     - not met
   * -
     -
     - 40 samples at 1.08 V
     - -0.57 uA to 1.32 uA (ss_1v08_hot)
     - not met
   * - ibias below vdd
     - at least 0.2 V
     - all seven corners, 40 samples at 1.08 V
     - 0.424 V (ss_1v08_cold)
     - met
   * - Area
     - 20,000 um² (stretch)
     - bounding box
     - 29,693 um²
     - not met (stretch)

The I_n turn-on misses its limit everywhere on the layout, while the schematic of fdc_bias and fdc_isrc_n alone settles in 3.6 ns to 5.8 ns over the corners (7.0 ns in the worst of 20 samples at ss, 85 °C, 1.08 V). The difference is the drain of the clamp, q, and the steering node ps. Both carry junction and wiring capacitance after extraction (q about 16 fF of wiring plus the drains of SW and CL). While I_n is off, q sits near vdd. When the steering switch opens, CL keeps conducting until q has fallen to sn, so q's charge flows into sn for about 3 ns and I_n stays near 45 % of its value that long. When the switch closes again, ps and q recharge from vdd and the surge lifts sn towards vint while M2 is still on. At the window bottom this gave 5 % overshoot at the I_n turn-off at ss, 85 °C until the on-level of sn was moved 15 mV lower. Switching CL's gate together with the steering switch, so that q keeps its charge, is the next change to try.

The off-state current is all the present I_p source's, whose cascode gate is still fixed. I_n's share is about 0.5 pA in schematic runs. The I_p edges and their corner spread are those of the unchanged I_p source, which also moves with each I_n edge through vbp (*Design review findings*, finding 22).

The compliance bench also prints ``clamp_n_ua`` and ``clamp_p_ua``, which bound the clamp currents into the switching nodes while their sources are on (positive into the node):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Figure
     - Measured
     - Note
   * - clamp_n_ua
     - 0.01 nA to 0.02 uA, except 0.98 uA at ff_hot
     - the supply current of a copy of fdc_isrc_n with dn high, so it includes the leakage of the sequencing logic. At ff, 85 °C that leakage dominates; the steering switch's own leakage into sn was 18 nA there in a schematic run.
   * - clamp_p_ua
     - at most 3.1 nA
     - a copy of fdc_isrc_p with its mirror off, its vint pin held at the switching node's on-level

Notes on the figures:

- settle_ns is the time from the 50 % point of the control edge at the block's pin until the current into vint stays within 1 % of the step of its value at the end of a 25 ns window. overshoot_pct is the excursion past that value, in the direction of the step, as a share of the step. istep runs three dn pulses (25 ns) and up pulses (12.5 ns) at the 50 ns carry interval before the measured edges.
- The off-state current is the current into vint with both sources off, at five points of the window.
