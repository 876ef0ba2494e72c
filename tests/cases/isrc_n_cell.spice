* fdc_isrc_n stand-in: the supply carries clamp leakage while dn is high and the steering current while it is low
.subckt fdc_isrc_n vdd vss vbn vcn vcs vbp dn vint
Bclamp vdd vss i = ({clamp_n_current} + {clamp_n_slope} * (v(vint, vss) - {law_centre})) * v(dn, vss) / v(vdd, vss)
Bsteer vdd vss i = {steering_current} * (1 - v(dn, vss) / v(vdd, vss))
.ends
