* fdc_isrc_p stand-in: a mirror, a cascode, and an off switch that leaks between the clamped steering node and the switching node
.subckt fdc_isrc_p vdd vss vbp vcp vclp vbn up vint
* mirror, off only with vbp at vdd
Bmirror vdd snp i = {mirror_current} * (v(vdd, vbp) > 0.1 ? 1 : 0)

* cascode, 1 ohm with vcp at vss and 1 Mohm at its bias
Bcascode snp vint i = v(snp, vint) * (v(vcp, vss) < 0.1 ? 1 : 1e-6)

* steering node at the clamp level
Bclamp ns vss v = v(vclp, vss) - {clamp_drop}

* switch, leaking while up is high and steering while it is low
Bswitch ns snp i = v(ns, snp) * {switch_leakage} * (v(up, vss) > v(vdd, vss) / 2 ? 1 : 1e4)
.ends
