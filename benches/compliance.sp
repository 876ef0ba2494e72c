* compliance: source currents and clamp currents at five points of the integrating-node window
Xdut vdd 0 ibias up dn vint fdc_frontend
Vdd vdd 0 {vdd}
Iref 0 ibias 5u
Vint vint 0 {vdd*19/48}
Vup up 0 0
Vdn dn 0 0

* Copies of the bias and of each switched source, held with the source on, give the clamp
* currents. An extracted netlist has no device currents to probe, so each copy brings its clamp
* current out at a terminal of its own.
Xcopy_bias vdd 0 copy_ibias copy_vbp copy_vcn copy_vcs copy_vcp copy_vclp copy_vbs fdc_bias
Icopy_ref 0 copy_ibias 5u

* I_n copy on its own supply, dn tied high. Its switch between the clamp and sn is off, so
* whatever this supply still delivers (the clamp current leaking through the switch, logic
* leakage) bounds the clamp current.
Vn_supply vdd n_supply 0
Xcopy_n n_supply 0 copy_ibias copy_vcn copy_vcs copy_vbs vdd n_vint fdc_isrc_n
En_vint n_vint 0 vint 0 1

* I_p copy, up tied high. No supply pin of this cell can bound its clamp current, because vdd
* also carries I_p and the whole current of the steering sink. Instead the mirror is off (vbp at
* vdd) and the cascode fully on (vcp at 0), and the vint pin holds the switching node at the
* DUT's level with up high. The switch and clamp then see the DUT's voltages, and the current out
* of the pin is what they put into the node plus the mirror's off leakage.
Xcopy_p vdd 0 vdd 0 copy_vclp copy_ibias vdd p_node fdc_isrc_p
Vp_node p_node 0 {vdd*3/4}

.control
set num_threads=1
echo "clamp_n_ua and clamp_p_ua are positive into the switching node"
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* window from V_t2 - 7 LSB to V_t2 + 3.5 LSB in steps of 2.625 LSB
foreach lsb 19 21.625 24.25 26.875 29.5
  let level = $supply * $lsb / 48
  alter vint dc = $&level

  alter vdn dc = $supply
  alter vup dc = 0
  op
  let sink = -i(vint) * 1e6
  echo "in_ua = $&sink"
  let headroom = v(vdd) - v(ibias)
  echo "ibias_headroom_v = $&headroom"
  let clamp_n = i(vn_supply) * 1e6
  echo "clamp_n_ua = $&clamp_n"

  alter vdn dc = 0
  alter vup dc = $supply
  op
  let source = i(vint) * 1e6
  echo "ip_ua = $&source"

  * I_p copy: its switching node to the DUT's, then the current out of its vint pin
  let p_level = v(xdut.xp.snp)
  alter vp_node dc = $&p_level
  op
  let clamp_p = i(vp_node) * 1e6
  echo "clamp_p_ua = $&clamp_p"

  alter vup dc = 0
  op
  let leak = i(vint) * 1e6
  echo "off_ua = $&leak"
end
.endc
.end
