#!/usr/bin/env tclsh
# Device sizes of the front end from the design choices, written once for schematics and layout.

namespace eval sizing {}

proc sizing::fail {message} {
    return -code error -errorcode SIZING "sizing: $message"
}

proc sizing::number {value what} {
    if {![string is double -strict $value]} {
        fail "$what is not a number: '$value'"
    }
    return $value
}

proc sizing::device {kind w l} {
    set w [number $w "$kind width"]
    set l [number $l "$kind length"]
    if {$w < 0.35 || ($w < 0.42 && $kind ne "res_xhigh_po_0p35")} { fail "$kind width $w um is under the kit's 0.42 um" }
    switch -- $kind {
        nfet_01v8_lvt {
            if {$l < 0.15} { fail "nfet_01v8_lvt length $l um is under 0.15 um" }
            if {$l > 20} { fail "nfet_01v8_lvt length $l um is over the model's 20 um" }
        }
        pfet_01v8_lvt {
            if {$l < 0.35} { fail "pfet_01v8_lvt length $l um is under 0.35 um" }
            if {$l > 20} { fail "pfet_01v8_lvt length $l um is over the model's 20 um" }
        }
        nfet_03v3_nvt {
            if {$l ni {0.5 0.6 0.8}} { fail "nfet_03v3_nvt length $l um has no model bin (0.5, 0.6 or 0.8 um)" }
        }
        res_xhigh_po_0p35 {
            if {$w != 0.35} { fail "res_xhigh_po_0p35 width $w um is not 0.35 um" }
            if {$l < 0.5} { fail "res_xhigh_po_0p35 length $l um is under 0.5 um" }
        }
        cap_mim_m3_1 {
            if {$w < 2 || $l < 2} { fail "cap_mim_m3_1 side of $w by $l um is under the kit's 2 um" }
            if {$w > 30 || $l > 30} { fail "cap_mim_m3_1 side of $w by $l um is over 30 um" }
        }
        default { fail "unknown device kind '$kind'" }
    }
    # The resistor generator draws its body on the 10 nm grid.
    if {$kind eq "res_xhigh_po_0p35"} {
        return [dict create kind $kind w $w l [expr {round($l * 100.0) / 100.0}]]
    }
    return [dict create kind $kind w [round5 $w] l [round5 $l]]
}

# widths and lengths on the 5 nm grid
proc sizing::round5 {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc sizing::sizes {design} {
    foreach key {ibias_ua in_units ip_units unit_n unit_p branch_share steer_n_ratio steer_p_ratio steer_l
                 shield_n cascode_n cascode_p offset_shield offset_n offset_p clamp_ratio_p switch_n switch_p
                 clamp_n clamp_p decap gate_up_n gate_down_n steer_up_n steer_down_n inverter delay
                 buffer_tail buffer_pair buffer_load buffer_pass buffer_sink buffer_miller} {
        if {![dict exists $design $key]} { fail "design choice '$key' is missing" }
    }
    set un [dict get $design unit_n]
    set up [dict get $design unit_p]
    set wn [number [dict get $un w] "unit_n width"]
    set ln [number [dict get $un l] "unit_n length"]
    set wp [number [dict get $up w] "unit_p width"]
    set lp [number [dict get $up l] "unit_p length"]
    set share [number [dict get $design branch_share] branch_share]
    set sl [number [dict get $design steer_l] steer_l]
    set nin [number [dict get $design in_units] in_units]
    set nip [number [dict get $design ip_units] ip_units]
    set kn [number [dict get $design steer_n_ratio] steer_n_ratio]
    set kp [number [dict get $design steer_p_ratio] steer_p_ratio]
    foreach key {offset_shield offset_n offset_p clamp_ratio_p} {
        set $key [number [dict get $design $key] $key]
    }

    # mirrors in whole units
    dict set s n0 [device nfet_01v8_lvt $wn $ln]
    dict set s nf [device nfet_01v8_lvt $wn $ln]
    dict set s nsk [device nfet_01v8_lvt $wn $ln]
    dict set s p0 [device pfet_01v8_lvt $wp $lp]
    dict set s m1 [device nfet_01v8_lvt [expr {$nin * $wn}] $ln]
    dict set s m1p [device pfet_01v8_lvt [expr {$nip * $wp}] $lp]

    # bias branches at a share of a unit
    foreach name {pcb pcs psf} {
        dict set s $name [device pfet_01v8_lvt [expr {$share * $wp}] $lp]
    }
    dict set s ncbp [device nfet_01v8_lvt [expr {$share * $wn}] $ln]

    # steering devices keep W/L of their share of units at a shorter length
    dict set s ms [device pfet_01v8_lvt [expr {$kn * $nin * $wp / $lp * $sl}] $sl]
    dict set s msp [device nfet_01v8_lvt [expr {$kp * $nip * $wn / $ln * $sl}] $sl]

    foreach {name key kind} {
        m3 shield_n nfet_01v8_lvt
        m2 cascode_n nfet_01v8_lvt   m2p cascode_p pfet_01v8_lvt
        sw switch_n pfet_01v8_lvt   swp switch_p pfet_01v8_lvt
        cl clamp_n nfet_01v8_lvt   clp clamp_p nfet_03v3_nvt
        ccn decap nfet_01v8_lvt   ccs decap nfet_01v8_lvt   ccr decap nfet_01v8_lvt
        ccp decap pfet_01v8_lvt   cclp decap pfet_01v8_lvt
        gpu gate_up_n pfet_01v8_lvt   gpd gate_down_n nfet_01v8_lvt
        spu steer_up_n pfet_01v8_lvt   spd steer_down_n nfet_01v8_lvt
        bt buffer_tail nfet_01v8_lvt   bin buffer_pair nfet_01v8_lvt   bld buffer_load pfet_01v8_lvt
        bp buffer_pass pfet_01v8_lvt   bs buffer_sink nfet_01v8_lvt   cc buffer_miller cap_mim_m3_1
    } {
        set d [dict get $design $key]
        dict set s $name [device $kind [dict get $d w] [dict get $d l]]
    }
    foreach {name key part kind} {
        ivn inverter n nfet_01v8_lvt   ivp inverter p pfet_01v8_lvt
        dln delay n nfet_01v8_lvt   dlp delay p pfet_01v8_lvt
    } {
        set d [dict get $design $key $part]
        dict set s $name [device $kind [dict get $d w] [dict get $d l]]
    }

    # Replicas run at the density of the device they copy, so their widths follow the
    # branch current over the current of that device in its clamped or conducting state.
    set branch [expr {$share * [number [dict get $design ibias_ua] ibias_ua]}]
    set in [expr {$nin * [dict get $design ibias_ua]}]
    set ip [expr {$nip * [dict get $design ibias_ua]}]
    set excess_p [expr {($kp - 1.0) * $ip}]
    set m2 [dict get $s m2]
    set m2p [dict get $s m2p]
    set clp [dict get $s clp]
    set m3 [dict get $s m3]
    dict set s mcb [device nfet_01v8_lvt [expr {[dict get $m3 w] * $branch / $in}] [dict get $m3 l]]
    dict set s mcs [device nfet_01v8_lvt [expr {[dict get $m2 w] * $branch / $in}] [dict get $m2 l]]
    dict set s mcbp [device pfet_01v8_lvt [expr {[dict get $m2p w] * $branch / $ip}] [dict get $m2p l]]
    dict set s ncrp [device nfet_03v3_nvt [expr {[dict get $clp w] * $branch / $excess_p}] [dict get $clp l]]

    # offset resistors; the I_p clamp one is longer by the clamp ratio
    dict set s rcb [device res_xhigh_po_0p35 0.35 $offset_shield]
    dict set s rcs [device res_xhigh_po_0p35 0.35 $offset_n]
    dict set s rcbp [device res_xhigh_po_0p35 0.35 $offset_p]
    dict set s rclp [device res_xhigh_po_0p35 0.35 [expr {$clamp_ratio_p * $offset_p}]]
    return $s
}

proc sizing::write_sizes {sizes path} {
    set f [open $path w]
    puts $f "# Generated by sizing/sizing.tcl from sizing/design.tcl; do not edit."
    puts $f "set sizes \{"
    foreach name [lsort [dict keys $sizes]] {
        puts $f "    $name \{[dict get $sizes $name]\}"
    }
    puts $f "\}"
    close $f
}

proc sizing::render {sizes template path} {
    set f [open $template]
    set text [read $f]
    close $f
    set out ""
    set rest $text
    while {[regexp -indices {@([a-z0-9]+)\.([wl])@} $rest whole name field]} {
        set n [string range $rest {*}$name]
        set k [string range $rest {*}$field]
        if {![dict exists $sizes $n]} { fail "[file tail $template] names unknown device '$n'" }
        append out [string range $rest 0 [expr {[lindex $whole 0] - 1}]] [dict get $sizes $n $k]
        set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
    }
    append out $rest
    if {[regexp {@[^@\s]*@} $out token]} { fail "[file tail $template] has a token that names no size: $token" }
    set f [open $path w]
    puts -nonewline $f "* Generated by sizing/sizing.tcl from [file tail $template]; do not edit.\n$out"
    close $f
}

# hand equations

namespace eval sizing {
    variable boltzmann_v 8.617333e-5
    variable lift 0.4
    variable limits {
        overdrive_v 0.1
        kick 0.005
        ratio_sigma_target 0.0035
        ratio_sigma_limit 0.005
    }
}

proc sizing::thermal_voltage {temp} {
    variable boltzmann_v
    return [expr {$boltzmann_v * ($temp + 273.15)}]
}

proc sizing::get {data key what} {
    if {![dict exists $data $key]} { fail "$what has no '$key'" }
    return [dict get $data $key]
}

# One measured row read through the charge-based (EKV) model: slope factor from the
# weak-inversion gm/Id, inversion coefficient from gm/Id at the working current, then the
# specific current per square and the threshold that reproduce the row.
proc sizing::fit {row ut what} {
    if {[llength $row] != 7} { fail "$what row '$row' needs seven numbers" }
    lassign $row l w id vgs gm_id weak_gm_id lifted
    foreach name {l w id vgs gm_id weak_gm_id lifted} {
        number [set $name] "$what $name"
    }
    if {$gm_id <= 0 || $weak_gm_id <= $gm_id} { fail "$what row at L $l has gm/Id $gm_id not under its weak-inversion $weak_gm_id" }
    set n [expr {1.0 / ($ut * $weak_gm_id)}]
    set ic [expr {((2.0 / ($n * $ut * $gm_id) - 1.0) ** 2 - 1.0) / 4.0}]
    set vt0 [expr {$vgs - 2.0 * $n * $ut * log(exp(sqrt($ic)) - 1.0)}]
    variable lift
    return [dict create l $l n $n ispec [expr {$id / ($ic * $w / $l)}] vt0 $vt0 \
        body [expr {($lifted - $vgs) / $lift}] ut $ut]
}

# Model of one device kind and length at a corner, interpolated in length between measured rows.
proc sizing::model {corner kind l} {
    set ut [thermal_voltage [number [get $corner temp corner] "corner temp"]]
    set rows [lsort -real -index 0 [get $corner $kind corner]]
    set fits [lmap row $rows {fit $row $ut $kind}]
    set first [lindex $fits 0]
    set last [lindex $fits end]
    if {$l < [dict get $first l] || $l > [dict get $last l]} {
        fail "$kind length $l um is outside the measured [dict get $first l] to [dict get $last l] um"
    }
    foreach lower [lrange $fits 0 end-1] upper [lrange $fits 1 end] {
        set l0 [dict get $lower l]
        set l1 [dict get $upper l]
        if {$l >= $l0 && $l <= $l1} {
            set t [expr {double($l - $l0) / ($l1 - $l0)}]
            set model [dict create l $l ut $ut]
            foreach key {n ispec vt0 body} {
                set a [dict get $lower $key]
                dict set model $key [expr {$a + $t * ([dict get $upper $key] - $a)}]
            }
            return $model
        }
    }

    # a single measured length
    return $first
}

# Operating point of a device in saturation with its source on the body.
proc sizing::operating {model device id} {
    dict with model {}
    set ic [expr {$id / ($ispec * [dict get $device w] / [dict get $device l])}]
    set overdrive [expr {2.0 * $n * $ut * log(exp(sqrt($ic)) - 1.0)}]
    set gm_id [expr {2.0 / ($n * $ut * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
    return [dict create ic $ic overdrive $overdrive vgs [expr {$vt0 + $overdrive}] \
        gm_id $gm_id vdsat [expr {2.0 / $gm_id}]]
}

# Source of a follower, counted from the device's own rail.
proc sizing::follower {gate vgs body} {
    return [expr {($gate - $vgs) / (1.0 + $body)}]
}

# Drop across a switch in deep triode; a switch whose drive is under threshold takes everything.
proc sizing::switch_drop {model device id drive source} {
    dict with model {}
    set excess [expr {$drive - $vt0 - $body * $source}]
    if {$excess <= 0} { return Inf }
    set mobility [expr {$ispec / (2.0 * $n * $ut ** 2)}]
    return [expr {$id / ($mobility * [dict get $device w] / [dict get $device l] * $excess)}]
}

proc sizing::unit_sigma {avt_mv_um w l gm_id} {
    return [expr {$gm_id * $avt_mv_um * 1e-3 / sqrt($w * $l)}]
}

proc sizing::ratio_sigma {sigma_n in_units sigma_p ip_units} {
    return [expr {sqrt($sigma_n ** 2 * (1.0 + 1.0 / $in_units) + $sigma_p ** 2 * (1.0 + 1.0 / $ip_units))}]
}

proc sizing::kick {gm_id cgd swing cbias} {
    return [expr {$gm_id * $cgd * $swing / $cbias}]
}

# figure rows

proc sizing::row {name value limit unit sense} {
    switch -- $sense {
        room   { set status [expr {$value >= $limit ? "ok" : "short"}] }
        floor  { set status [expr {$value >= $limit ? "ok" : "short"}] }
        ceiling { set status [expr {$value <= $limit ? "ok" : "over"}] }
        default { fail "row '$name' has no sense '$sense'" }
    }
    return [dict create name $name value $value limit $limit unit $unit sense $sense status $status]
}

proc sizing::tightest {rows} {
    set worst {}
    foreach row $rows {
        if {[dict get $row sense] ne "room"} continue
        set margin [expr {[dict get $row value] - [dict get $row limit]}]
        if {$worst eq "" || $margin < [dict get $worst margin]} {
            set worst [dict merge $row [dict create margin $margin]]
        }
    }
    return $worst
}

proc sizing::ratio {device} {
    return [expr {[dict get $device w] / [dict get $device l]}]
}

proc sizing::figures {sizes design corner kit} {
    variable limits
    set vdd [number [get $corner vdd corner] "corner vdd"]
    set bottom [expr {$vdd * (26 - 7) / 48.0}]
    set top [expr {$vdd * (26 + 3.5) / 48.0}]

    # branch currents from the mirror ratios
    set iref [expr {[number [dict get $design ibias_ua] ibias_ua] * 1e-6}]
    foreach name {n0 nf nsk m1 ncbp msp} {
        set current($name) [expr {$iref * [ratio [dict get $sizes $name]] / [ratio [dict get $sizes n0]]}]
    }
    set ip0 $current(nf)
    foreach name {p0 m1p pcb pcs psf ms} {
        set current($name) [expr {$ip0 * [ratio [dict get $sizes $name]] / [ratio [dict get $sizes p0]]}]
    }
    set current(m2) $current(m1)
    set current(sw) $current(m1)
    set current(m2p) $current(m1p)
    set current(swp) $current(m1p)
    set current(clp) [expr {max($current(msp) - $current(m1p), 0.0)}]
    set current(mcb) $current(pcb)
    set current(mcs) $current(pcs)
    set current(mcbp) $current(ncbp)
    set current(ncrp) $current(psf)
    set current(reference) $iref

    # operating points
    foreach name [array names current] {
        if {$name eq "reference"} continue
        set device [dict get $sizes $name]
        set model($name) [model $corner [dict get $device kind] [dict get $device l]]
        set op($name) [operating $model($name) $device $current($name)]
    }
    set op(reference) [operating $model(p0) [dict get $sizes p0] $iref]

    # Each bias level is a replica standing on an offset resistor, so the switching nodes
    # sit at the offset (on) and at the clamp offset (off) whatever the thresholds do.
    set sheet [get $kit res_xhigh_ohm_sq kit]
    foreach name {rcb rcs rcbp rclp} {
        set resistance($name) [expr {$sheet * [dict get $sizes $name l] / [dict get $sizes $name w]}]
    }
    set drop_rcb [expr {$current(pcb) * $resistance(rcb)}]
    set drop_rcs [expr {$current(pcs) * $resistance(rcs)}]
    set drop_rcbp [expr {$current(ncbp) * $resistance(rcbp)}]
    set drop_rclp [expr {($current(nsk) - $current(psf)) * $resistance(rclp)}]
    set vcn [expr {[dict get $op(mcb) vgs] + $drop_rcb * (1.0 + [dict get $model(mcb) body])}]
    set vcs [expr {[dict get $op(mcs) vgs] + $drop_rcs * (1.0 + [dict get $model(mcs) body])}]
    set vcp [expr {$vdd - [dict get $op(mcbp) vgs] - $drop_rcbp * (1.0 + [dict get $model(mcbp) body])}]
    set tclp [expr {$vdd - $drop_rclp}]
    set vclp [expr {$tclp + [dict get $op(ncrp) vgs] + [dict get $model(ncrp) body] * $tclp}]
    set on [follower $vcs [dict get $op(m2) vgs] [dict get $model(m2) body]]
    set clamp $on
    set on_p [expr {$vdd - [follower [expr {$vdd - $vcp}] [dict get $op(m2p) vgs] [dict get $model(m2p) body]]}]
    set clamp_p [follower $vclp [dict get $op(clp) vgs] [dict get $model(clp) body]]

    set rows {}

    # mirror overdrives
    foreach name {n0 nf m1 ncbp nsk msp p0 m1p pcb pcs psf ms} {
        lappend rows [row "overdrive [string toupper $name]" [dict get $op($name) overdrive] \
            [dict get $limits overdrive_v] V floor]
    }

    # headroom at the low supply
    set vdsat {}
    foreach name [array names op] { dict set vdsat $name [dict get $op($name) vdsat] }
    set ps [expr {$vdd - [dict get $vdsat ms]}]
    set drop_sw [switch_drop $model(sw) [dict get $sizes sw] $current(sw) $ps [dict get $vdsat ms]]
    # The I_p switch runs near threshold with its gate on vss, so its row is gate drive
    # against the drive that carries M1P's current with the source lifted off the well.
    set drive_swp [expr {[dict get $op(swp) vgs] + [dict get $model(swp) body] * ($vdd - $clamp_p)}]
    foreach {name available needed} [list \
        "headroom N0 + reference" $vdd [list [dict get $op(n0) vgs] [dict get $vdsat reference]] \
        "headroom NF + P0" $vdd [list [dict get $op(p0) vgs] [dict get $vdsat nf]] \
        "headroom PCB + MCB + RCB" $vdd [list $vcn [dict get $vdsat pcb]] \
        "headroom PCS + MCS + RCS" $vdd [list $vcs [dict get $vdsat pcs]] \
        "headroom RCBP + MCBP + NCBP" $vdd [list [expr {$vdd - $vcp}] [dict get $vdsat ncbp]] \
        "headroom RCLP + NSK" $vdd [list $drop_rclp [dict get $vdsat nsk]] \
        "headroom PSF + NCRP" $vdd [list $vclp [dict get $vdsat psf]] \
        "headroom I_n stack" $bottom [list [dict get $vdsat m1] [dict get $vdsat m2]] \
        "headroom I_p stack" [expr {$vdd - $top}] [list [dict get $vdsat m1p] [dict get $vdsat m2p]] \
        "headroom I_n steering" [expr {$vdd - $clamp}] [list [dict get $vdsat ms] $drop_sw] \
        "headroom I_p steering" $clamp_p [list [dict get $vdsat msp]] \
        "drive of the I_p switch" $clamp_p [list $drive_swp] \
    ] {
        lappend rows [row $name $available [tcl::mathop::+ {*}$needed] V room]
    }

    # mismatch at the cold corner
    set avt [get $kit avt_mv_um kit]
    set unit_n [dict get $sizes n0]
    set unit_p [dict get $sizes p0]
    set sigma_n [unit_sigma [get $avt nfet_01v8_lvt "kit avt_mv_um"] [dict get $unit_n w] [dict get $unit_n l] [dict get $op(n0) gm_id]]
    set sigma_p [unit_sigma [get $avt pfet_01v8_lvt "kit avt_mv_um"] [dict get $unit_p w] [dict get $unit_p l] [dict get $op(p0) gm_id]]
    set in_units [dict get $design in_units]
    set ip_units [dict get $design ip_units]
    set target [dict get $limits ratio_sigma_target]
    set total [ratio_sigma $sigma_n $in_units $sigma_p $ip_units]

    # Each unit gets an even half of the target variance.
    lappend rows [row "sigma N unit" $sigma_n [expr {$target / sqrt(2.0 * (1.0 + 1.0 / $in_units))}] % ceiling]
    lappend rows [row "sigma P unit" $sigma_p [expr {$target / sqrt(2.0 * (1.0 + 1.0 / $ip_units))}] % ceiling]
    lappend rows [row "sigma I_p/I_n, target" $total $target % ceiling]
    lappend rows [row "sigma I_p/I_n, limit" $total [dict get $limits ratio_sigma_limit] % ceiling]

    # switching nodes against the window
    lappend rows [row "I_n clamp level" $clamp $bottom V ceiling]
    lappend rows [row "I_p clamp level" $clamp_p $top V floor]
    set cgd [expr {[get [get $kit cgd_ff_um kit] nfet_01v8_lvt "kit cgd_ff_um"] * [dict get $sizes m1 w]}]
    set area 0.0
    foreach name {n0 nf nsk ncbp m1 msp} {
        set area [expr {$area + [dict get $sizes $name w] * [dict get $sizes $name l]}]
    }
    set cbias [expr {[get $kit cox_ff_um2 kit] * $area}]
    lappend rows [row "kick of I_n onto vbn" [kick [dict get $op(m1) gm_id] $cgd [expr {$clamp - $on}] $cbias] \
        [dict get $limits kick] % ceiling]
    return $rows
}

proc sizing::table {rows} {
    set lines {}
    foreach row $rows {
        set scale [expr {[dict get $row unit] eq "%" ? 100.0 : 1.0}]
        set unit [dict get $row unit]
        set relation [dict get {room "needs" floor ">=" ceiling "<="} [dict get $row sense]]
        if {[dict get $row sense] eq "room"} {
            set value [format "%.3f %s" [dict get $row value] $unit]
        } else {
            set value [format "%.3f %s" [expr {$scale * [dict get $row value]}] $unit]
        }
        set limit [format "%s %.3f %s" $relation [expr {$scale * [dict get $row limit]}] $unit]
        lappend lines [format "%-26s %11s  %-14s %s" [dict get $row name] $value $limit [dict get $row status]]
    }
    set worst [tightest $rows]
    if {$worst ne ""} {
        lappend lines [format "tightest: %s, %+.3f V" [dict get $worst name] [dict get $worst margin]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "sizing.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [lindex $argv 0]
    if {$out eq ""} { set out build }
    source [file join $root sizing design.tcl]
    source [file join $root sizing test_cells.tcl]
    source [file join $root sizing devices.tcl]
    set sizes [sizing::sizes $design]
    dict for {name size} $test_sizes {
        if {[dict exists $sizes $name]} { sizing::fail "test device '$name' shadows a block device" }
        dict set sizes $name [sizing::device [dict get $size kind] [dict get $size w] [dict get $size l]]
    }
    file mkdir $out/sch
    sizing::write_sizes $sizes $out/sizes.tcl
    foreach template [glob [file join $root sch *.spice.in]] {
        sizing::render $sizes $template $out/sch/[file rootname [file tail $template]]
    }

    set corner ss_1v08_cold
    if {![dict exists $corners $corner]} { sizing::fail "devices.tcl has no corner $corner" }
    puts "sizing at $corner"
    puts [sizing::table [sizing::figures $sizes $design [dict get $corners $corner] $kit]]
}
