* fdc_frontend stand-in: first-order switched currents, and an I_p bias line that sags with every dn pulse
.subckt fdc_frontend vdd vss ibias up dn vint
Rbias ibias vss 80k

* bias line: sags by sag_per_pulse for every 25 ns of dn high, and recovers far slower than the run
Csag sag vss 1p
Rsag sag vss 1T
Bsag vss sag i = 1p * {sag_per_pulse} / 25n * v(dn, vss) / v(vdd, vss)

* dn path: fixed delay, then I_n follows with tau_n
Edn dn_drive vss dn vss 1
Tdn dn_drive vss dn_late vss z0=50 td={delay}
Rdn dn_late vss 50
Cn n_state vss 1p
Bn_state vss n_state i = 1p * (v(dn_late, vss) / v(vdd, vss) - v(n_state, vss)) / {tau_n}
Bn vint vss i = 20u * v(n_state, vss)

* up path: fixed delay, then I_p follows with tau_p, stretched by the sag
Eup up_drive vss up vss 1
Tup up_drive vss up_late vss z0=50 td={delay}
Rup up_late vss 50
Cp p_state vss 1p
Bp_state vss p_state i = 1p * (v(up_late, vss) / v(vdd, vss) - v(p_state, vss)) / ({tau_p} * (1 + v(sag, vss)))
Bp vdd vint i = 10u * v(p_state, vss)
.ends
