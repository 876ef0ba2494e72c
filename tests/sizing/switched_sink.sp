* switched_sink: vcs buffer conductance, sequencing edges and I_n turn-on settling at ss, 85 C, 1.08 V
* Run from a folder that holds fdc_bias.spice and fdc_isrc_n.spice and a .spiceinit that sets
* ngbehavior=hsa and ng_nomodcheck.
* ss with high resistors and capacitors, as the sign-off corner ss_1v08_hot, and gear, as the
* sign-off runs: trapezoidal integration rings at vint after each edge.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.include fdc_bias.spice
.include fdc_isrc_n.spice
.option seed=1 method=gear reltol=1e-4
.temp 85

Vdd vdd 0 1.08
Iref 0 ibias 5u
Xbias vdd 0 ibias vbp vcn vcs vcp vclp vbs fdc_bias
Xn vdd 0 ibias vcn vcs vbs dn vint fdc_isrc_n
Vint vint 0 0.4275
Vdn dn 0 PWL(0 0 20n 0 20.1n 1.08 45n 1.08 45.1n 0)
Iload vcs 0 0

.control
set num_threads=1

* output conductance: vcs moved by a 1 uA load
op
let vcs_idle = v(vcs)
set idle = "$&vcs_idle"
alter iload dc = 1u
op
let conductance = 1u / ($idle - v(vcs))
echo "conductance = $&conductance"
alter iload dc = 0
let gate_half = 0.5 * $idle
set half = "$&gate_half"

tran 5p 60n
let iv = i(vint)
meas tran final avg iv from=43n to=44.9n
meas tran a_fall when v(xn.a)=0.54 fall=1
meas tran c_fall when v(xn.c)=0.54 fall=1 from=20n
meas tran a_rise when v(xn.a)=0.54 rise=1 from=45n
meas tran gn_fall when v(xn.gn)=$half fall=1 from=45n
let outside = abs(iv - final) - 0.01 * abs(final)
meas tran last when outside=0 cross=last from=20.05n to=44.9n

* edges from the 50 % points of dn and a
let on_delay = c_fall - a_fall
let off_delay = gn_fall - a_rise
let settle = last - 20.05n
echo "on_delay = $&on_delay"
echo "off_delay = $&off_delay"
echo "settle = $&settle"
.endc
.end
