* fdc_bias stand-in: the reference pin on a resistor and fixed bias lines
.subckt fdc_bias vdd vss ibias vbp vcn vcs vcp vclp vbs
Rref ibias vss 80k
Vbp vdd vbp 0.5
Vbs vbs vbp 0
Vcn vcn vss 0.7
Vcs vcs vss 0.9
Vcp vcp vss 0.5
Vclp vclp vss {clamp_gate}
.ends
