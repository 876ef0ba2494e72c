package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing sizing.tcl]
source [file join $root sizing design.tcl]
source [file join $root sizing devices.tcl]

proc refused {pattern args} {
    if {![catch {uplevel 1 $args} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    return refused
}

proc near {value expected {tolerance 0.005}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value is not within [expr {100 * $tolerance}] % of $expected"
}

proc figure {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no figure '$name'"
}

# fixture corners
#
# Every kind behaves as one round device: slope factor 1.5, body slope 0.1. At -40 C (thermal
# voltage 25 mV) NMOS has a threshold of 0.4 V at 1.25 uA per square and PMOS 0.45 V at 5/17 uA
# per square, so both units sit at inversion coefficient 4; native: 0.05 V, 1 uA per square.
# The hot corner has a thermal voltage of 30 mV and thresholds 50 mV lower. The rows are what a
# diode measurement of such a device would read, at W = L and inversion coefficient 4. Drain rows
# give back 20 mV (NMOS, 25 mV hot) and 50 mV (PMOS) of gate voltage per volt of drain.

proc measured_row {l n vt0 ispec body {ut 0.025}} {
    set ic 4.0
    set gm_id [expr {2.0 / ($n * $ut * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
    set vgs [expr {$vt0 + 2.0 * $n * $ut * log(exp(sqrt($ic)) - 1.0)}]
    return [list $l $l [expr {$ic * $ispec}] $vgs $gm_id [expr {1.0 / ($n * $ut)}] [expr {$vgs + 0.4 * $body}]]
}

proc fixture_kind {n vt0 ispec body lengths {ut 0.025}} {
    lmap l $lengths {measured_row $l $n $vt0 $ispec $body $ut}
}

proc drain_rows {slope lengths} {
    lmap l $lengths {list $l 1 1e-6 0.2 0.5 0.6 [expr {0.5 - 0.4 * $slope}]}
}

proc fixture_corner {ut shift slope_n} {
    dict create \
        vdd 1.08 \
        temp [expr {$ut / 8.617333e-5 - 273.15}] \
        nfet_01v8_lvt [fixture_kind 1.5 [expr {0.4 - $shift}] 1.25e-6 0.1 {0.15 20} $ut] \
        pfet_01v8_lvt [fixture_kind 1.5 [expr {0.45 - $shift}] [expr {5e-6 / 17}] 0.1 {0.35 20} $ut] \
        nfet_03v3_nvt [fixture_kind 1.5 0.05 1e-6 0.1 {0.5 0.8} $ut] \
        drain [dict create nfet_01v8_lvt [drain_rows $slope_n {0.15 20}] pfet_01v8_lvt [drain_rows 0.05 {0.35 20}]]
}

set fixture [fixture_corner 0.025 0 0.02]
set fixture_hot [fixture_corner 0.030 0.05 0.025]
set fixture_kit {
    cox_ff_um2 8.3
    cgd_ff_um {nfet_01v8_lvt 0.25 pfet_01v8_lvt 0.25}
    avt_mv_um {nfet_01v8_lvt 5.456 pfet_01v8_lvt 10.89}
    res_xhigh_ohm_sq 2000
}

# The fixture design and its instance counts are held here, so that the hand figures below stay
# put while sizing/design.tcl is tuned.
set fixture_design {
    ibias_ua        5
    in_units        4
    ip_units        2
    unit_n          {w 20 l 20}
    unit_p          {w 85 l 20}
    branch_share    0.5
    steer_n_ratio   1.25
    steer_p_ratio   1.5
    steer_l         4
    shield_n        {w 80 l 4}
    cascode_n       {w 10 l 0.5}
    cascode_p       {w 40 l 0.5}
    offset_shield   11
    offset_n        17.5
    offset_p        16.5
    steer_gate_n    35
    clamp_ratio_p   1.5
    switch_n        {w 2 l 0.15}
    dummy_n         {w 1 l 0.15}
    switch_p        {w 10 l 0.35}
    clamp_n         {w 10 l 0.5}
    clamp_p         {w 1 l 0.8}
    decap           {w 10 l 20}
    decap_buffer    {w 10 l 20}
    gate_up_n       {w 2 l 0.35}
    gate_down_n     {w 1 l 0.15}
    inverter        {n {w 0.42 l 0.15} p {w 1 l 0.35}}
    delay           {n {w 0.42 l 1} p {w 1 l 1}}
    buffer_tail     {w 4 l 20}
    buffer_pair     {w 1 l 2}
    buffer_load     {w 8 l 1}
    buffer_pass     {w 20 l 0.5}
    buffer_sink     {w 12 l 20}
    buffer_miller   {w 12 l 12}
}
set fixture_counts {
    n0 1 nf 1 p0 1 pcb 1 mcb 1 rcb 1 pcs 1 mcs 1 rcs 1 bt 1 bin 2 bld 2 bp 1 bs 1 cc 1 rcbp 1 mcbp 1
    ncbp 1 rclp 1 nsk 1 ncrp 1 psf 1 ccn 1 ccs 1 ccr 1 ccp 1 cclp 1 m1 1 m3 1 m2 1 ms 1 cl 1 sw 1 dm 1
    ivp 2 ivn 2 dlp 2 dln 2 gpu 2 gpd 2
}
set sizes [sizing::sizes $fixture_design]
set rows [sizing::figures $sizes $fixture_design $fixture $fixture_hot $fixture_kit $fixture_counts]
set cold [sizing::bias $sizes $fixture_design $fixture $fixture_kit]
set hot [sizing::bias $sizes $fixture_design $fixture_hot $fixture_kit]

# Status of a row rebuilt with its value one displayed digit either side of its own limit.
proc past {row direction} {
    set scale [dict get {V 1.0 mV 1e3 % 100.0 ns 1e9 pF 1e12 mS 1e3 uA 1e6 um2 1.0} [dict get $row unit]]
    set value [expr {[dict get $row limit] + $direction * 0.001 / $scale}]
    dict get [sizing::row [dict get $row name] $value [dict get $row limit] [dict get $row unit] [dict get $row sense]] status
}

# device limits

foreach {name kind w l what value} {
    pfet-short pfet_01v8_lvt 1 0.34 length 0.34
    nfet-short nfet_01v8_lvt 1 0.14 length 0.14
    nfet-long nfet_01v8_lvt 1 20.01 length 20.01
    pfet-long pfet_01v8_lvt 1 20.01 length 20.01
    narrow nfet_01v8_lvt 0.41 1 width 0.41
    native-bin nfet_03v3_nvt 1 0.7 length 0.7
    resistor-short res_xhigh_po_0p35 0.35 0.49 length 0.49
    resistor-wide res_xhigh_po_0p35 0.4 1 width 0.4
} {
    test device-refuses-$name {} -body {
        refused "sizing: $kind $what $value um *" sizing::device $kind $w $l
    } -result refused
}

foreach {name kind w l} {
    pfet-short pfet_01v8_lvt 1 0.35
    nfet-short nfet_01v8_lvt 1 0.15
    nfet-long nfet_01v8_lvt 1 20
    pfet-long pfet_01v8_lvt 1 20
    narrow nfet_01v8_lvt 0.42 1
    native-bin nfet_03v3_nvt 1 0.8
    resistor res_xhigh_po_0p35 0.35 0.5
} {
    test device-accepts-$name {} -body {
        dict get [sizing::device $kind $w $l] l
    } -result [expr {double($l)}]
}

test resistor-on-10nm-grid {} -body {
    # 15.7 * 1.548 = 24.3036 um, which the 5 nm grid would keep as 24.305 um
    dict get [sizing::device res_xhigh_po_0p35 0.35 [expr {15.7 * 1.548}]] l
} -result 24.3

test device-unknown-kind {} -body {
    refused {sizing: unknown device kind 'nfet_05v0_nvt'} sizing::device nfet_05v0_nvt 1 1
} -result refused

# bad input

test design-missing-key {} -body {
    refused {sizing: design choice 'steer_l' is missing} sizing::sizes [dict remove $fixture_design steer_l]
} -result refused

test design-missing-dummy {} -body {
    refused {sizing: design choice 'dummy_n' is missing} sizing::sizes [dict remove $fixture_design dummy_n]
} -result refused

test switch-n-length {} -body {
    # an nfet, so its floor is 0.15 um where a pfet would need 0.35 um
    list [refused {sizing: nfet_01v8_lvt length 0.14 um is under 0.15 um} \
            sizing::sizes [dict replace $fixture_design switch_n {w 2 l 0.14}]] \
        [dict get [sizing::sizes [dict replace $fixture_design switch_n {w 2 l 0.15}]] sw kind]
} -result {refused nfet_01v8_lvt}

test design-garbled-value {} -body {
    refused {sizing: unit_n width is not a number: 'twenty'} \
        sizing::sizes [dict replace $fixture_design unit_n {w twenty l 20}]
} -result refused

test template-unknown-device {} -setup {
    set template [makeFile "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=@mx.w@ l=@mx.l@" stray.spice.in]
} -body {
    refused {sizing: stray.spice.in names unknown device 'mx'} \
        sizing::render $sizes $template [file join [temporaryDirectory] stray.spice]
} -cleanup {
    removeFile stray.spice.in
} -result refused

test corner-missing-kind {} -body {
    refused {sizing: corner has no 'nfet_03v3_nvt'} \
        sizing::model [dict remove $fixture nfet_03v3_nvt] nfet_03v3_nvt 0.8
} -result refused

test corner-garbled-row {} -body {
    refused {sizing: nfet_01v8_lvt vgs is not a number: 'high'} \
        sizing::model [dict replace $fixture nfet_01v8_lvt {{20 20 5e-6 high 11.3 35.7 0.72}}] nfet_01v8_lvt 20
} -result refused

test corner-length-outside {} -body {
    refused {sizing: nfet_03v3_nvt length 0.9 um is outside the measured 0.5 to 0.8 um} \
        sizing::model $fixture nfet_03v3_nvt 0.9
} -result refused

# fit and model

test fit-recovers-fixture {} -body {
    set model [sizing::model $fixture pfet_01v8_lvt 4]
    lmap key {n vt0 ispec body} {near [dict get $model $key] [dict get {n 1.5 vt0 0.45 ispec 2.941176e-7 body 0.1} $key]}
} -result {near near near near}

test model-interpolates-either-order {} -body {
    # thresholds 0.50 V at L 1 and 0.60 V at L 3: 0.55 V at L 2, rows listed both ways
    set rising [list [measured_row 1 1.5 0.50 1e-6 0.1] [measured_row 3 1.5 0.60 1e-6 0.1]]
    set up [dict get [sizing::model [dict replace $fixture nfet_01v8_lvt $rising] nfet_01v8_lvt 2] vt0]
    set down [dict get [sizing::model [dict replace $fixture nfet_01v8_lvt [lreverse $rising]] nfet_01v8_lvt 2] vt0]
    list [near $up 0.55] [near $down 0.55]
} -result {near near}

# overdrive

test overdrive-m1 {} -body {
    # M1 80/20 at 20 uA: IC = 20 / (1.25 * 4) = 4
    # Vov = 2 n Ut ln(e^sqrt(IC) - 1) = 0.075 * ln(e^2 - 1) = 0.075 * 1.85459 = 0.13909 V
    near [dict get [figure $rows "overdrive M1"] value] 0.13909
} -result near

test overdrive-floor {} -body {
    list [dict get [sizing::row a 0.1 0.1 V floor] status] [dict get [sizing::row b 0.099 0.1 V floor] status]
} -result {ok short}

# headroom

test headroom-in-stack {} -body {
    # available: window bottom 1.08 * 19/48 = 0.4275 V
    # Vdsat = n Ut (1 + sqrt(1 + 4 IC)): M1 80/20 at IC 4 is 0.0375 * 5.12311 = 0.19212 V,
    # M3 80/4 and M2 10/0.5 at 20 uA are at IC 0.8, 0.0375 * 3.04939 = 0.11435 V each; needed 0.42082 V
    set row [figure $rows "headroom I_n stack"]
    list [near [dict get $row value] 0.4275] [near [dict get $row limit] 0.42082] [dict get $row status]
} -result {near near ok}

test headroom-m3 {} -body {
    # mid: MCB 10/4 runs at M3's density, so mid sits at the RCB drop, 2.5 uA * 2000 * 11/0.35 = 0.15714 V
    # on-level at the bottom: (vcs - 1.02 * 0.42766 + 0.02 * 0.4275) / 1.12 = 0.24553 V (see clamp-level)
    # available 0.08839 V against M3's 0.11435 V
    set row [figure $rows "headroom M3"]
    list [near [dict get $row value] 0.08839] [near [dict get $row limit] 0.11435] [dict get $row status]
} -result {near near short}

test headroom-buffer {} -body {
    # BIN 1/2 at 0.5 uA: IC 0.8, Vgs 0.42766 V; BT 4/20 at 1 uA: IC 4, Vdsat 0.19212 V
    # pair row: vcs 0.70266 V against 0.42766 + 1.1 * 0.19212 = 0.63899 V
    # pass row: vdd - vcs = 0.37734 V against BP 20/0.5 at 3 uA (IC 0.255, 0.0375 * 2.42128 = 0.09080 V)
    set pair [figure $rows "headroom BIN + BT"]
    set pass [figure $rows "headroom BP"]
    list [near [dict get $pair value] 0.70266] [near [dict get $pair limit] 0.63899] \
        [near [dict get $pass value] 0.37734] [near [dict get $pass limit] 0.09080]
} -result {near near near near}

test headroom-steering {} -body {
    # available: vdd - clamp level 0.24823 V (see clamp-level) = 0.83177 V
    # needed: MS 0.19212 V, CL 10/0.5 at IC 0.8 0.11435 V and SW's drop 5.5289 mV, 0.31200 V
    set row [figure $rows "headroom MS + CL + SW"]
    list [near [dict get $row value] 0.83177] [near [dict get $row limit] 0.31200] [dict get $row status]
} -result {near near ok}

test headroom-short {} -body {
    list [dict get [sizing::row a 0.30 0.30 V room] status] [dict get [sizing::row b 0.29 0.30 V room] status]
} -result {ok short}

test headroom-new-devices-past {} -body {
    lmap name {"headroom M1 under M3" "headroom M3" "headroom MS + CL + SW" "headroom GPU on vcs"
               "headroom BIN + BT" "headroom BLD + BIN" "headroom BP gate + BIN" "headroom BP" "headroom BS"} {
        list [past [figure $rows $name] -1] [past [figure $rows $name] 1]
    }
} -result [lrepeat 9 {short ok}]

test tightest-either-order {} -body {
    set wide [sizing::row wide 1.0 0.5 V room]
    set tight [sizing::row tight 0.4 0.5 V room]
    set budget [sizing::row budget 0.9 0.1 % ceiling]
    list [dict get [sizing::tightest [list $wide $tight $budget]] name] \
        [dict get [sizing::tightest [list $budget $tight $wide]] name]
} -result {tight tight}

test least-and-greatest-either-order {} -body {
    set low {where a margin -0.2}
    set high {where b margin 0.3}
    list [dict get [sizing::least [list $low $high] margin] where] [dict get [sizing::least [list $high $low] margin] where] \
        [dict get [sizing::greatest [list $low $high] margin] where] [dict get [sizing::greatest [list $high $low] margin] where]
} -result {a a b b}

# mismatch

test sigma-units-and-ratio {} -body {
    # gm/Id at IC 4: 2 / (0.0375 * 5.12311) = 10.4104 for both units
    # N: 10.4104 * 5.456 mV um / sqrt(20 * 20) um = 0.28399 %
    # P: 10.4104 * 10.89 mV um / sqrt(85 * 20) um = 0.27496 %
    # ratio: sqrt(0.28399^2 * 1.25 + 0.27496^2 * 1.5) = 0.46284 %
    list [near [dict get [figure $rows "sigma N unit"] value] 0.0028399] \
        [near [dict get [figure $rows "sigma P unit"] value] 0.0027496] \
        [near [dict get [figure $rows "sigma I_p/I_n, limit"] value] 0.0046284] \
        [dict get [figure $rows "sigma I_p/I_n, target"] status]
} -result {near near near over}

test sigma-over-limit {} -body {
    list [dict get [sizing::row a 0.005 0.005 % ceiling] status] [dict get [sizing::row b 0.00501 0.005 % ceiling] status]
} -result {ok over}

# replica level

set feed_model [sizing::model $fixture pfet_01v8_lvt 20]
set replica_model [sizing::model $fixture nfet_01v8_lvt 0.5]

test replica-level-feed-saturated {} -body {
    # MCS 1.25/0.5 at 2.5 uA on RCS 100 kohm: 0.42766 + 0.25 * 1.1 = 0.70266 V (see clamp-level)
    # PCS 42.5/20 keeps 1.08 - 0.70266 = 0.37734 V; with S = 5/17 uA * 2.125 = 0.625 uA and
    # x_f = ln(e^2 - 1) = 1.85459, its reverse term is 0.625 uA * ln(1 + e^(1.85459 - 7.54687))^2 = 7.1 pA
    set result [sizing::replica_level $feed_model [dict get $sizes pcs] 2.5e-6 $replica_model [dict get $sizes mcs] 100e3 1.08]
    list [near [dict get $result level] 0.70266] [near [dict get $result current] 2.5e-6 0.001]
} -result {near near}

test replica-level-feed-out-of-saturation {} -body {
    # offset_n 45: RCS 257.14 kohm, so at 2.5 uA the replica would need 0.42766 + 2.5 uA * 282.86 kohm
    # = 1.13480 V, past vdd. PCS then carries 2.5 uA - 0.625 uA * ln(1 + e^(1.85459 - V_sd / 50 mV))^2.
    # V_sd 79 mV: x 0.27459, reverse 0.625 uA * 0.83984^2 = 0.44083 uA, I 2.05917 uA; MCS at IC 0.65894
    # has Vgs 0.4 + 0.075 * ln(1.25184) = 0.41685 V, level 0.41685 + 0.58245 = 0.99930 V, 1.702 mV under 1.00100 V
    # V_sd 80 mV: x 0.25459, reverse 0.625 uA * 0.82852^2 = 0.42903 uA, I 2.07097 uA; MCS at IC 0.66271
    # has Vgs 0.4 + 0.075 * ln(1.25708) = 0.41716 V, level 0.41716 + 0.58579 = 1.00295 V, 2.948 mV over 1.00000 V
    # secant: V_sd = 79 + 1.702 / 4.650 = 79.366 mV, I 2.06349 uA, level 1.08 - 0.079366 = 1.00063 V
    # A reverse term twice as large would settle at 2.0001 uA and 0.98100 V.
    set result [sizing::replica_level $feed_model [dict get $sizes pcs] 2.5e-6 $replica_model [dict get $sizes mcs] \
        [expr {2000 * 45 / 0.35}] 1.08]
    list [near [dict get $result level] 1.00063] [near [dict get $result current] 2.06349e-6 0.001]
} -result {near near}

test replica-level-garbled-current {} -body {
    refused {*non-numeric*} sizing::replica_level $feed_model [dict get $sizes pcs] lots \
        $replica_model [dict get $sizes mcs] 100e3 1.08
} -result refused

test replica-level-model-missing-key {} -body {
    refused {*"body"*} sizing::replica_level $feed_model [dict get $sizes pcs] 2.5e-6 \
        [dict remove $replica_model body] [dict get $sizes mcs] 100e3 1.08
} -result refused

# clamp level and gap

test clamp-level {} -body {
    # vcs: MCS 1.25/0.5 at 2.5 uA, IC 0.8, Vgs = 0.4 + 0.075 * ln(e^0.89443 - 1) = 0.42766 V,
    # on RCS 2000 * 17.5/0.35 = 100 kohm (0.25 V): 0.42766 + 0.25 * 1.1 = 0.70266 V
    # q: CL 10/0.5 at 20 uA, IC 0.8, Vgs 0.42766 V, drain at vdd - MS's 0.19212 V = 0.88788 V, slope 0.02:
    # (0.70266 - 1.02 * 0.42766 + 0.02 * 0.88788) / 1.12 = 0.25375 V
    # SW 2/0.15 in triode: mu Cox = 1.25 uA / (2 * 1.5 * (25 mV)^2) = 666.67 uA/V^2, 8.8889 mA/V^2 over
    # 13.333 squares; its drive over threshold is 1.08 - 0.4 - 1.1 * (q - drop) = 0.40087 + 1.1 drop, so
    # drop (0.40087 + 1.1 drop) = 20 uA / 8.8889 mA/V^2 = 2.25 mV V, drop = 5.5289 mV (drive 0.40695 V)
    # clamp level 0.25375 - 0.00553 = 0.24823 V, under 0.4275 V
    set row [figure $rows "I_n clamp level"]
    list [near [dict get $row value] 0.24823] [near [dict get $row limit] 0.4275] [dict get $row status] \
        [near [dict get $cold drop_sw] 0.0055289] [near [dict get $cold excess_sw] 0.40695]
} -result {near near ok near near}

test clamp-level-switch-short-of-drive {} -body {
    # offset_n 24.5: RCS 140 kohm drops 0.35 V, vcs = 0.42766 + 1.1 * 0.35 = 0.81266 V, which leaves PCS
    # 0.26734 V, where its reverse term is 0.625 uA * ln(1 + e^(1.85459 - 5.34687))^2 = 0.56 nA (0.02 %)
    # q = (0.81266 - 1.02 * 0.42766 + 0.02 * 0.88788) / 1.12 = 0.35197 V
    # SW 0.5/1 has 666.67 uA/V^2 * 0.5 = 333.33 uA/V^2. At sn = q its drive over threshold is
    # 0.68 - 1.1 * 0.35197 = 0.29283 V, which carries 20 uA only with a 0.20489 V drop, so sn sits lower:
    # drop (0.29283 + 1.1 drop) = 20 uA / 333.33 uA/V^2 = 0.06 V^2,
    # drop = (sqrt(0.29283^2 + 4.4 * 0.06) - 0.29283) / 2.2 = (0.59140 - 0.29283) / 2.2 = 0.13571 V
    # clamp level 0.35197 - 0.13571 = 0.21626 V, drive 0.29283 + 1.1 * 0.13571 = 0.44211 V
    set choice [dict replace $fixture_design offset_n 24.5 switch_n {w 0.5 l 1}]
    set state [sizing::bias [sizing::sizes $choice] $choice $fixture $fixture_kit]
    list [near [dict get $state current mcs] 2.5e-6 0.001] [near [dict get $state vcs] 0.81266] \
        [near [dict get $state drop_sw] 0.13571] [near [dict get $state off] 0.21626] \
        [near [dict get $state excess_sw] 0.44211]
} -result {near near near near near}

test clamp-level-p {} -body {
    # RCLP (2000 ohm * 1.5 * 16.5 / 0.35 = 141.43 kohm) carries NSK 5 uA less PSF 2.5 uA: 0.35357 V, so its foot is at 0.72643 V
    # vclp: NCRP 0.5/0.8 at 2.5 uA, IC 4: 0.72643 + 0.18909 + 0.1 * 0.72643 = 0.98817 V
    # CLP 1/0.8 at MSP 15 uA less M1P 10 uA, IC 4: (0.98817 - 0.18909) / 1.1 = 0.72643 V, over 0.66375 V
    set row [figure $rows "I_p clamp level"]
    list [near [dict get $row value] 0.72643] [near [dict get $row limit] 0.66375] [dict get $row status]
} -result {near near ok}

test clamp-gap-and-sigma {} -body {
    # -40 C: on-level at the bottom (0.70266 - 0.43621 + 0.02 * 0.4275) / 1.12 = 0.24553 V, gap 2.6922 mV
    # sigma: M2 and CL 5.456 mV um * sqrt(1/5 + 1/5) / 1.1 = 3.1370 mV; SW 5.456 mV um / sqrt(0.3) um
    # = 9.9612 mV times 5.5289 / 406.95 is 0.13533 mV; sqrt(3.1370^2 + 0.13533^2) = 3.1399 mV
    # SW's share moves the total by only 0.09 %, so the sigma is held to 0.02 %.
    list [near [sizing::gap $cold 0.4275] 0.0026922] [near [sizing::gap_sigma $cold $sizes $fixture_kit] 0.0031399 0.0002]
} -result {near near}

test clamp-gap-sigma-switch-share {} -body {
    # SW dropping 50 mV on 100 mV of drive: 9.9612 mV * 0.5 = 4.9806 mV, sqrt(3.1370^2 + 4.9806^2) = 5.8862 mV
    near [sizing::gap_sigma [dict replace $cold drop_sw 0.05 excess_sw 0.1] $sizes $fixture_kit] 0.0058862
} -result near

test clamp-gap-row {} -body {
    # -40 C, window top: on-level (0.26645 + 0.02 * 0.66375) / 1.12 = 0.24975 V, gap -1.5265 mV
    # 85 C: vcs 0.65819 V, CL Vgs 0.38319 V, drain at 1.08 - 0.23054 = 0.84946 V, slope 0.025:
    # q = (0.65819 - 1.025 * 0.38319 + 0.025 * 0.84946) / 1.125 = 0.25481 V; SW mu Cox 462.96 uA/V^2,
    # drop (0.44971 + 1.1 drop) = 3.24 mV V, drop 7.0819 mV on 0.45750 V, clamp level 0.24772 V;
    # on-level at the top (0.26542 + 0.025 * 0.66375) / 1.125 = 0.25068 V, gap -2.9550 mV
    # sigma at 85 C: SW 9.9612 mV * 7.0819 / 457.50 = 0.15420 mV, total 3.1408 mV, 3 sigma 9.4223 mV
    # margins at the top: -1.5265 - 9.4197 = -10.946 mV at -40 C, -2.9550 - 9.4223 = -12.377 mV at 85 C
    set row [figure $rows "clamp gap over 3 sigma, 85 C, vint at top"]
    list [near [dict get $row value] -0.0029550] [near [dict get $row limit] 0.0094223] [dict get $row status] \
        [past $row -1] [past $row 1]
} -result {near near short short ok}

# kick

test kick-of-in {} -body {
    # swing: M2 alone at 20 uA has Vgs 0.42766 V, shared with CL at 10 uA (IC 0.4) 0.39060 V,
    # (0.42766 - 0.39060) / 1.1 + 2.6922 mV / 2 = 35.032 mV
    # M3 at the bottom: gm = 17.4898 * 20 uA = 349.80 uS, Vds 0.24553 - 0.15714 = 0.08839 V,
    # edge: u = 1.44596 * e^(-0.08839/0.05) = 0.24678, 25 uA * ln(1.24678) * 0.24678 / (1.24678 * 0.025) = 43.67 uS
    # gds = 349.80 * 0.02 + 43.67 = 50.67 uS; mid moves 35.032 mV * 50.67 / (1.1 * 349.80) = 4.6132 mV
    # vbn gates N0, NF, NSK, NCBP, M1, MSP, BT, BS: 3368 um^2 at 8.3 fF/um^2 = 27954 fF
    # 10.4104 * (0.25 * 80 fF) * 4.6132 mV / 27954 fF = 0.0034360 %
    near [dict get [figure $rows "kick of I_n onto vbn"] value] 3.4360e-5
} -result near

test kick-equation {} -body {
    # 11.3 * 20 fF * 0.31 V / 21978.4 fF = 0.31877 %
    near [sizing::kick 11.3 20 0.31 21978.4] 0.0031877
} -result near

# settling at 85 C

test node-time-equation {} -body {
    # x0 = 30/40 = 0.75, (e^0.75 - 1) / 0.010101 = 110.61, 0.2 ns * ln(110.61) = 0.94121 ns
    near [sizing::node_time 0.2e-9 0.030 0.040 0.01] 0.94121e-9
} -result near

test node-time-inside-band {} -body {
    # e^(0.0004/0.04) - 1 = 0.01005 is already inside 0.010101
    sizing::node_time 0.2e-9 0.0004 0.040 0.01
} -result 0.0

test largest-node-capacitance {} -body {
    # 1 ns * 20 uA / (40 mV * ln(110.61)) = 0.10625 pF, and a node of that size takes exactly 1 ns
    set capacitance [sizing::largest_node_capacitance 1e-9 20e-6 0.030 0.040 0.01]
    list [near $capacitance 0.10625e-12] [near [sizing::node_time [expr {$capacitance * 0.040 / 20e-6}] 0.030 0.040 0.01] 1e-9]
} -result {near near}

test largest-swing {} -body {
    # 40 mV * ln(1 + 0.010101 * e^(1/0.2)) = 40 mV * ln(2.49914) = 36.638 mV
    set swing [sizing::largest_swing 1e-9 0.2e-9 0.040 0.01]
    list [near $swing 0.036638] [near [sizing::node_time 0.2e-9 $swing 0.040 0.01] 1e-9]
} -result {near near}

test largest-past-limit {} -body {
    # no time left: nothing fits
    list [sizing::largest_node_capacitance -1e-9 20e-6 0.030 0.040 0.01] [sizing::largest_swing 0 0.2e-9 0.040 0.01]
} -result {0.0 0.0}

test tail-equation {} -body {
    # 5 ns * ln(0.04 / 0.01) = 6.9315 ns; an error already inside the band leaves no tail
    list [near [sizing::tail_time 5e-9 0.04 0.01] 6.9315e-9] [sizing::tail_time 5e-9 0.009 0.01]
} -result {near 0.0}

test settling-at-85 {} -body {
    # edge: a falls in 0.05020 ns, then b and c take 0.67179 ns (see sequencing-point): 0.72199 ns
    # node: M2 at IC 0.8 and Ut 30 mV has gm/Id 14.5749, slope 1 / (14.5749 * 1.1) = 62.374 mV
    # C_sn: M2 27.667 + 2.5, SW's overlap 0.5, the dummy 1.245 + 2 * 0.25, M3's drain at 0.08829 V
    # (q_f 0.52470, q_r 0.07635, so 1770.67 * (1 - (0.52470 / 0.60105)^2) + 20 = 441.27) fF, 473.68 fF in all
    # swing: (0.38319 - 0.33872) / 1.1 + 2.2950 mV / 2 = 41.571 mV (gap at the bottom 0.24772 - 0.24543 V)
    # tau = 473.68 fF * 62.374 mV / 20 uA = 1.4773 ns; x0 = 0.66648, node 1.4773 ns * ln(0.94736 / 0.010101) = 6.7084 ns
    # tail: dip 46.5 fF * 0.65819 V / 1665 fF = 18.382 mV, sn moves 41.571 + 18.382 / 1.1 = 58.281 mV;
    # M3: gm 291.50 uS, edge 59.54 uS, gds 291.50 * 0.025 + 59.54 = 66.83 uS, error 0.19474;
    # C_mid: M3 1770.67 + 20, M1's drain at 0.15714 V (q_f 1.56155, q_r 0.12938) 1322.97, 3113.64 fF
    # over 320.65 uS is 9.7105 ns, tail 9.7105 ns * ln(19.474) = 28.831 ns; total 36.262 ns
    set swing [sizing::overlap_swing $hot $sizes [sizing::gap $hot [dict get $hot bottom]]]
    set settle [sizing::settling $hot $sizes $fixture_kit $swing]
    set row [figure $rows "settling of I_n at 85 C"]
    list [near $swing 0.041571] [near [dict get $settle edge] 0.72199e-9] [near [dict get $settle capacitance] 473.68e-15] \
        [near [dict get $settle node] 6.7084e-9] [near [dict get $settle tail] 28.831e-9] [near [dict get $row value] 36.262e-9] \
        [dict get $row status]
} -result {near near near near near near over}

test settling-past-limit {} -body {
    lmap name {"settling of I_n at 85 C" "C_sn at 85 C" "swing of sn at gap + 3 sigma"} {
        list [past [figure $rows $name] -1] [past [figure $rows $name] 1]
    }
} -result [lrepeat 3 {ok over}]

test settling-budget-limit {} -setup {
    set saved $sizing::limits
} -body {
    # The same figures against a budget just over and just under their own total.
    set total [dict get [figure $rows "settling of I_n at 85 C"] value]
    set status {}
    foreach factor {1.001 0.999} {
        dict set sizing::limits settle_s [expr {$total * $factor}]
        lappend status [dict get [figure [sizing::figures $sizes $fixture_design $fixture $fixture_hot $fixture_kit $fixture_counts] \
            "settling of I_n at 85 C"] status]
    }
    set status
} -cleanup {
    set sizing::limits $saved
} -result {ok over}

test settling-limits-with-room {} -setup {
    set saved $sizing::limits
} -body {
    # With 50 ns to spend, the C_sn and swing limits leave exactly the rest for the node:
    # 50 - 0.72199 - 28.831 = 20.447 ns, and the 473.68 fF node then fits
    dict set sizing::limits settle_s 50e-9
    set figures [sizing::figures $sizes $fixture_design $fixture $fixture_hot $fixture_kit $fixture_counts]
    set capacitance [dict get [figure $figures "C_sn at 85 C"] limit]
    set swing [dict get [figure $figures "swing of sn at gap + 3 sigma"] limit]
    list [near [sizing::node_time [expr {$capacitance * 0.062374 / 20e-6}] 0.041571 0.062374 0.01] 20.447e-9] \
        [near [sizing::node_time 1.4773e-9 $swing 0.062374 0.01] 20.447e-9] \
        [dict get [figure $figures "C_sn at 85 C"] status]
} -cleanup {
    set sizing::limits $saved
} -result {near near ok}

test swing-of-gap-spread {} -body {
    # 41.571 mV at the nominal gap, and CL takes half of the 3 sigma (9.4223 mV): 46.282 mV
    set row [figure $rows "swing of sn at gap + 3 sigma"]
    list [near [dict get $row value] 0.046282] [dict get $row limit]
} -result {near 0.0}

# sequencing

test sequencing-point {} -body {
    # 85 C: b rises through DLP 1/1 (16.792 uA at 1.08 V) with 12.851 fF, 0.41325 ns;
    # c carries GPU 6.81, GPD 1.745, SW 2/0.15 3.49, IDP 3.405, IDN 0.7329 and the DLP and DLN
    # overlaps 0.355 fF, 16.538 fF, and falls through DLN 0.42/1 (34.542 uA) in 0.25854 ns: 0.67179 ns
    # gn: a carries DLP 8.8, DLN 3.696, GPU 6.81, GPD 1.745 and the IAP and IAN overlaps 0.355 fF,
    # 21.406 fF, and falls through IAN 0.42/0.15 (230.28 uA) in 0.05020 ns; GPU at 0.65819 - 0.1 * 0.42181 V
    # gives 10.394 uA for 47.75 fF * 0.65819 V: 3.0236 ns, 3.0738 ns in all
    set timing [sizing::switching $hot $sizes $fixture_kit]
    list [near [dict get $timing on_delay] 0.67179e-9] [near [dict get $timing gate_edge] 3.0738e-9] \
        [near [dict get $timing input] 0.05020e-9]
} -result {near near near}

test sequencing-rows {} -body {
    # turn-on: -40 C has b 0.33437 + c 0.20692 = 0.54129 ns against a 0.04017 + gn 2.3397 = 2.3799 ns,
    # margin -1.8386 ns; 85 C has -2.4020 ns (see sequencing-point), the least
    # turn-off: SW closes as c rises, so the margin is gn's fall through GPD 1/0.15, 47.75 fF * 0.70266 V
    # / 685.05 uA = 0.048977 ns at -40 C and 47.75 fF * 0.65819 V / 548.29 uA = 0.057321 ns at 85 C
    # -40 C: b falls through DLN (43.158 uA) in 0.16079 ns, c rises through DLP (20.754 uA) in
    # 0.43030 ns, steering edge 0.59109 ns, off delay 0.64007 ns
    set on [figure $rows "sequencing delay at turn-on, 85 C"]
    set off [figure $rows "sequencing delay at turn-off, -40 C"]
    list [dict get $on status] [near [dict get $on value] 0.67179e-9] [near [dict get $on limit] 3.0738e-9] \
        [past $on -1] [past $on 1] [near [dict get $off value] 0.64007e-9] \
        [near [dict get $off limit] 0.59109e-9] [past $off -1] [past $off 1]
} -result {short near near short ok near near short ok}

# vcs buffer

test buffer-conductance {} -body {
    # 85 C: BIN gm 14.5749 * 0.5 uA = 7.2874 uS, BLD 8/1 at 0.5 uA (IC 0.2125) gm 9.4156 uS
    # be = 1.08 - 0.36219 = 0.71781 V, pair source (0.65819 - 0.38) / 1.1 = 0.25290 V, both far from the edge
    # gain 7.2874 / (7.2874 * 0.025 + 9.4156 * 0.05 + 0.0002) = 11.158;
    # BP 20/0.5 at 3 uA: gm 55.068 uS, so 0.61443 mS
    near [sizing::buffer_conductance $hot $sizes] 0.61443e-3
} -result near

test buffer-rows {} -body {
    # sag at 85 C: 46.5 fF * 0.65819 V / 50 ns = 0.61212 uA over 0.61443 mS = 0.99623 mV;
    # -40 C has 0.78108 mS and 0.83663 mV
    set conductance [figure $rows "output conductance of vcs, 85 C"]
    set sag [figure $rows "sag of vcs at 50 ns, 85 C"]
    list [near [dict get $sag value] 0.99623e-3] [dict get $conductance status] [dict get $sag status] \
        [past $conductance -1] [past $conductance 1] [past $sag -1] [past $sag 1]
} -result {near ok ok short ok ok over}

# supply and area

test supply-added {} -body {
    # BT 1 uA, BS 3 uA, PCS 2.5 uA, less the removed PCL 2.5 uA
    set row [figure $rows "supply current added"]
    list [near [dict get $row value] 4e-6] [past $row -1] [past $row 1]
} -result {near ok over}

test area-added {} -body {
    # added: PCS 850, MCS 0.625, RCS 6.125, BT 80, BIN 2 * 2, BLD 2 * 8, BP 10, BS 240, CC 144,
    # CCS 200, CCR 200, MCB 40, RCB 3.85, M3 320, M2 5, CL 5, SW 0.3, DM 0.15 and the logic
    # (IVP 2 * 0.35, IVN 2 * 0.063, DLP 2, DLN 0.84, GPU 1.4, GPD 0.3) 5.366, 2130.416 um^2
    # removed: PCL 850, NCR 0.4, RCL 8.505, CCL 200, CL 3.2, M2 10, MCB 0.21, RCB 5.145 and the
    # old pfet SW 1.4, 1078.86 um^2
    set row [figure $rows "area added"]
    list [near [dict get $row value] 1051.556] [past $row -1] [past $row 1]
} -result {near ok over}

test area-unchanged {} -body {
    sizing::area_change {ma {kind nfet_01v8_lvt w 2.0 l 1.0}} {ma 2} {ma {kind nfet_01v8_lvt w 2 l 1 count 2}}
} -result 0.0

test area-counts-instances {} -body {
    # two instances of a 2/1 device grow to three
    sizing::area_change {ma {kind nfet_01v8_lvt w 2 l 1}} {ma 3} {ma {kind nfet_01v8_lvt w 2 l 1 count 2}}
} -result 2.0

test instances-of-templates {} -setup {
    set template [makeFile "XA a b c d sky130_fd_pr__nfet_01v8_lvt w=@ma.w@ l=@ma.l@\nXB a b c d sky130_fd_pr__nfet_01v8_lvt w=@ma.w@ l=@ma.l@\nXR a b c sky130_fd_pr__res_xhigh_po_0p35 l=@rb.l@" counted.spice.in]
} -body {
    sizing::instances [list $template]
} -cleanup {
    removeFile counted.spice.in
} -result {ma 2 rb 1}

# refused inputs

test drain-row-garbled {} -body {
    refused {sizing: nfet_01v8_lvt drain vgs_high is not a number: 'low'} \
        sizing::drain_slope [dict replace $fixture drain {nfet_01v8_lvt {{0.5 10 2e-5 0.2 0.64 0.6 low}}}] nfet_01v8_lvt 0.5
} -result refused

test drain-row-short {} -body {
    refused {sizing: nfet_01v8_lvt drain row '0.5 10 2e-5 0.2 0.64' needs seven numbers} \
        sizing::drain_slope [dict replace $fixture drain {nfet_01v8_lvt {{0.5 10 2e-5 0.2 0.64}}}] nfet_01v8_lvt 0.5
} -result refused

test drain-row-reversed {} -body {
    refused {sizing: nfet_01v8_lvt drain row at L 0.5 has its drain voltages out of order} \
        sizing::drain_slope [dict replace $fixture drain {nfet_01v8_lvt {{0.5 10 2e-5 0.6 0.63 0.2 0.64}}}] nfet_01v8_lvt 0.5
} -result refused

test drain-rows-missing {} -body {
    refused {sizing: corner has no 'drain'} \
        sizing::figures $sizes $fixture_design $fixture [dict remove $fixture_hot drain] $fixture_kit $fixture_counts
} -result refused

test drain-kind-unknown {} -body {
    refused {sizing: corner drain has no 'nokit'} sizing::drain_slope $fixture nokit 0.5
} -result refused

test drain-length-outside {} -body {
    refused {sizing: pfet_01v8_lvt length 0.3 um is outside the drain rows' 0.35 to 20 um} \
        sizing::drain_slope $fixture pfet_01v8_lvt 0.3
} -result refused

test hot-corner-missing-vdd {} -body {
    refused {sizing: corner has no 'vdd'} \
        sizing::figures $sizes $fixture_design $fixture [dict remove $fixture_hot vdd] $fixture_kit $fixture_counts
} -result refused

test counts-unknown-device {} -body {
    refused {sizing: sizes has no 'mx'} sizing::area_change $sizes {mx 1} {}
} -result refused

test kit-unknown {} -body {
    refused {sizing: unknown device kind 'nokit'} sizing::device nokit 1 1
} -result refused

# the project's own corners

set live_sizes [sizing::sizes $design]
set live_counts [sizing::instances [list [file join $root sch fdc_bias.spice.in] [file join $root sch fdc_isrc_n.spice.in]]]

test real-corner-complete {} -body {
    set real [sizing::figures $live_sizes $design [dict get $corners ss_1v08_cold] [dict get $corners ss_1v08_hot] $kit $live_counts]
    list [llength $real] [lsort -unique [lmap row $real {expr {[dict get $row status] in {ok short over}}}]]
} -result {51 1}

test real-corner-unit-point {} -body {
    # the N unit row reproduces its measurement, gm/Id 11.26 and Vgs 0.654 V
    set model [sizing::model [dict get $corners ss_1v08_cold] nfet_01v8_lvt 20]
    set op [sizing::operating $model {w 20 l 20} 5e-6]
    list [near [dict get $op gm_id] 11.2648 0.001] [near [dict get $op vgs] 0.654271 0.001]
} -result {near near}

test real-hot-corner-point {} -body {
    # the hot M2 row: 20/0.5 at 20 uA reads gm/Id 17.63 and Vgs 0.526 V at 85 C
    set model [sizing::model [dict get $corners ss_1v08_hot] nfet_01v8_lvt 0.5]
    set op [sizing::operating $model {w 20 l 0.5} 20e-6]
    list [near [dict get $op gm_id] 17.6311 0.001] [near [dict get $op vgs] 0.526283 0.001] \
        [near [dict get $model ut] [expr {8.617333e-5 * 358.15}] 0.0001]
} -result {near near near}

# against the kit's models

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]
    && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]

proc simulate_sink {sizes} {
    set folder [file join [temporaryDirectory] switched_sink]
    file delete -force $folder
    file mkdir $folder
    foreach cell {fdc_bias fdc_isrc_n} {
        sizing::render $sizes [file join $::root sch $cell.spice.in] [file join $folder $cell.spice]
    }
    set f [open [file join $folder .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck"
    close $f
    file copy [file join $::root tests sizing switched_sink.sp] $folder
    set log [exec sh -c "cd '$folder' && ngspice -b switched_sink.sp 2>&1"]
    file delete -force $folder
    set values {}
    foreach key {conductance on_delay off_delay settle} {
        if {![regexp -line "^$key = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "switched_sink.sp printed no $key"
        }
        dict set values $key $value
    }
    return $values
}

test simulated-sink {ngspice} -setup {
    set simulated [simulate_sink $live_sizes]
    set model [sizing::bias $live_sizes $design [dict get $corners ss_1v08_hot] $kit]
} -body {
    # ss, 85 C, 1.08 V, vint at the window bottom; each hand figure within 35 % of the simulation
    set swing [sizing::overlap_swing $model $live_sizes [sizing::gap $model [dict get $model bottom]]]
    set timing [sizing::switching $model $live_sizes $kit]
    list [near [sizing::buffer_conductance $model $live_sizes] [dict get $simulated conductance] 0.35] \
        [near [dict get $timing on_delay] [dict get $simulated on_delay] 0.35] \
        [near [dict get $timing off_delay] [dict get $simulated off_delay] 0.35] \
        [near [dict get [sizing::settling $model $live_sizes $kit $swing] total] [dict get $simulated settle] 0.35]
} -result {near near near near}
