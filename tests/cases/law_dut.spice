* fdc_frontend stand-in: static currents that are linear in v(vint), and a leak towards leak_target
.subckt fdc_frontend vdd vss ibias up dn vint
Rbias ibias vss {bias_resistance}

Bn vint vss i = ({sink_current} + {sink_slope} * (v(vint, vss) - {law_centre})) * v(dn, vss) / v(vdd, vss)
Bp vdd vint i = ({source_current} + {source_slope} * (v(vint, vss) - {law_centre})) * v(up, vss) / v(vdd, vss)

Rleak vint leak_node {leak_resistance}
Vleak leak_node vss {leak_target}

* I_p switching node, as the schematic names it (xp.snp)
Xp vdd vss up vint law_isrc_p
.ends

* switching node at vint while up is low, snp_rise above it while up is high
.subckt law_isrc_p vdd vss up vint
Bsnp snp vss v = v(vint, vss) + {snp_rise} * v(up, vss) / v(vdd, vss)
.ends
