* fdc_isrc_n stand-in with vdd left out of the port list
.subckt fdc_isrc_n vss vbn vcn vcs vbp dn vint
Bsink vint vss i = 20u * v(dn, vss) / 1.2
.ends
