* fdc_frontend stand-in with the law of law_dut.spice but no I_p switching node to probe
.subckt fdc_frontend vdd vss ibias up dn vint
Rbias ibias vss {bias_resistance}

Bn vint vss i = ({sink_current} + {sink_slope} * (v(vint, vss) - {law_centre})) * v(dn, vss) / v(vdd, vss)
Bp vdd vint i = ({source_current} + {source_slope} * (v(vint, vss) - {law_centre})) * v(up, vss) / v(vdd, vss)

Rleak vint leak_node {leak_resistance}
Vleak leak_node vss {leak_target}
.ends
