* fdc_isrc_p stand-in with vint left out of the port list
.subckt fdc_isrc_p vdd vss vbp vcp vclp vbn up
Bmirror vdd snp i = 10u * (v(vdd, vbp) > 0.1 ? 1 : 0)
Rsnp snp vss 100k
.ends
