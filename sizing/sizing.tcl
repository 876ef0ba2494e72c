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
                 shield_n cascode_n cascode_p offset_shield offset_n offset_p steer_gate_n clamp_ratio_p switch_n switch_p
                 dummy_n clamp_n clamp_p decap decap_buffer gate_up_n gate_down_n inverter delay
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
    foreach key {offset_shield offset_n offset_p steer_gate_n clamp_ratio_p} {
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
        sw switch_n nfet_01v8_lvt   swp switch_p pfet_01v8_lvt   dm dummy_n nfet_01v8_lvt
        cl clamp_n nfet_01v8_lvt   clp clamp_p nfet_03v3_nvt
        ccn decap nfet_01v8_lvt   ccs decap_buffer nfet_01v8_lvt   ccr decap nfet_01v8_lvt
        ccp decap pfet_01v8_lvt   cclp decap pfet_01v8_lvt
        gpu gate_up_n pfet_01v8_lvt   gpd gate_down_n nfet_01v8_lvt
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

    # The I_n steering source takes vbp through a resistor, so that its gate charge, which moves
    # as the source swings in and out of triode, stays off the I_p mirror's gate.
    dict set s rms [device res_xhigh_po_0p35 0.35 $steer_gate_n]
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
        settle_s 6e-9
        settle_fraction 0.01
        gap_sigmas 3
        buffer_conductance_s 0.5e-3
        carry_interval_s 50e-9
        sag_v 0.002
        supply_added_a 10e-6
        # The front end is already past its 20,000 um2 stretch area, so this change has no room to grow.
        area_added_um2 0
    }

    # fdc_bias and fdc_isrc_n as they were before the switched cascode gate, for the supply and area changes
    variable previous {
        n0 {kind nfet_01v8_lvt w 20 l 20 count 1}
        nf {kind nfet_01v8_lvt w 20 l 20 count 1}
        p0 {kind pfet_01v8_lvt w 85 l 20 count 1}
        pcb {kind pfet_01v8_lvt w 42.5 l 20 count 1}
        mcb {kind nfet_01v8_lvt w 0.42 l 0.5 count 1}
        rcb {kind res_xhigh_po_0p35 w 0.35 l 14.7 count 1}
        pcl {kind pfet_01v8_lvt w 42.5 l 20 count 1}
        ncr {kind nfet_03v3_nvt w 0.5 l 0.8 count 1}
        rcl {kind res_xhigh_po_0p35 w 0.35 l 24.3 count 1}
        rcbp {kind res_xhigh_po_0p35 w 0.35 l 16.5 count 1}
        mcbp {kind pfet_01v8_lvt w 10 l 0.5 count 1}
        ncbp {kind nfet_01v8_lvt w 10 l 20 count 1}
        rclp {kind res_xhigh_po_0p35 w 0.35 l 24.75 count 1}
        nsk {kind nfet_01v8_lvt w 20 l 20 count 1}
        ncrp {kind nfet_03v3_nvt w 0.5 l 0.8 count 1}
        psf {kind pfet_01v8_lvt w 42.5 l 20 count 1}
        ccn {kind nfet_01v8_lvt w 10 l 20 count 1}
        ccl {kind nfet_01v8_lvt w 10 l 20 count 1}
        ccp {kind pfet_01v8_lvt w 10 l 20 count 1}
        cclp {kind pfet_01v8_lvt w 10 l 20 count 1}
        m1 {kind nfet_01v8_lvt w 80 l 20 count 1}
        m2 {kind nfet_01v8_lvt w 20 l 0.5 count 1}
        ms {kind pfet_01v8_lvt w 85 l 4 count 1}
        sw {kind pfet_01v8_lvt w 4 l 0.35 count 1}
        cl {kind nfet_03v3_nvt w 4 l 0.8 count 1}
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

# Gate voltage given back per volt of drain voltage at constant current, which is gds/gm,
# from the drain rows of a corner, interpolated in length like the model.
proc sizing::drain_slope {corner kind l} {
    set rows [get [get $corner drain corner] $kind "corner drain"]
    set points {}
    foreach row $rows {
        if {[llength $row] != 7} { fail "$kind drain row '$row' needs seven numbers" }
        lassign $row length w id vds_low vgs_low vds_high vgs_high
        foreach name {length w id vds_low vgs_low vds_high vgs_high} {
            number [set $name] "$kind drain $name"
        }
        if {$vds_high <= $vds_low} { fail "$kind drain row at L $length has its drain voltages out of order" }
        lappend points [list $length [expr {($vgs_low - $vgs_high) / ($vds_high - $vds_low)}]]
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] first
    lassign [lindex $points end] last
    if {$l < $first || $l > $last} {
        fail "$kind length $l um is outside the drain rows' $first to $last um"
    }
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower l0 s0
        lassign $upper l1 s1
        if {$l >= $l0 && $l <= $l1} {
            return [expr {$s0 + ($l - $l0) / double($l1 - $l0) * ($s1 - $s0)}]
        }
    }
    return [lindex $points 0 1]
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

# Saturation current at a given gate voltage, the inverse of operating.
proc sizing::drive_current {model device vgs} {
    dict with model {}
    set x [expr {($vgs - $vt0) / (2.0 * $n * $ut)}]
    set softplus [expr {$x > 30 ? $x : log(1.0 + exp($x))}]
    return [expr {$ispec * [dict get $device w] / [dict get $device l] * $softplus ** 2}]
}

# Level of a replica diode on its offset resistor, fed by a mirror device from vdd. When the
# replica needs more than the feed leaves it, the feed falls out of saturation and its current
# drops, by the reverse term of the charge-based model, until its drain meets the replica's
# level. Returns that current and level.
proc sizing::replica_level {feed_model feed current replica_model replica resistance vdd} {
    set specific [expr {[dict get $feed_model ispec] * [dict get $feed w] / [dict get $feed l]}]
    set forward [expr {log(exp(sqrt($current / $specific)) - 1.0)}]
    set ut [dict get $feed_model ut]
    set low 0.0
    set high $vdd
    for {set step 0} {$step < 60} {incr step} {
        set drop [expr {0.5 * ($low + $high)}]
        set x [expr {$forward - $drop / (2.0 * $ut)}]
        set reverse [expr {$specific * ($x > 30 ? $x : log(1.0 + exp($x))) ** 2}]
        set id [expr {max($current - $reverse, 1e-15)}]
        set level [expr {[dict get [operating $replica_model $replica $id] vgs] \
            + $id * $resistance * (1.0 + [dict get $replica_model body])}]
        if {$vdd - $drop > $level} {
            set low $drop
        } else {
            set high $drop
        }
    }
    return [dict create current $id level $level]
}

# Output conductance that the reverse current of the charge-based model adds near the
# edge of saturation, at a drain-source voltage vds.
proc sizing::edge_conductance {model device id vds} {
    dict with model {}
    set specific [expr {$ispec * [dict get $device w] / [dict get $device l]}]
    set u [expr {(exp(sqrt($id / $specific)) - 1.0) * exp(-$vds / (2.0 * $ut))}]
    return [expr {$specific * log(1.0 + $u) * $u / ((1.0 + $u) * $ut)}]
}

# Source of a follower, counted from the device's own rail.
proc sizing::follower {gate vgs body} {
    return [expr {($gate - $vgs) / (1.0 + $body)}]
}

# Source of a follower whose vgs was measured as a diode and whose drain now sits at drain.
# Every volt of drain under the diode's own takes slope more gate voltage.
proc sizing::drained_follower {gate vgs body slope drain} {
    return [expr {($gate - (1.0 + $slope) * $vgs + $slope * $drain) / (1.0 + $body + $slope)}]
}

# Drop across an NMOS switch in deep triode, gate at gate, passing id from a node at level. Its
# source sits the drop d lower, which lifts its drive over threshold to A + (1 + body) d with
# A = gate - vt0 - (1 + body) level, so d solves (1 + body) d^2 + A d = id / (mu W/L).
proc sizing::switch_drop {model device id gate level} {
    dict with model {}
    set mobility [expr {$ispec / (2.0 * $n * $ut ** 2)}]
    set load [expr {$id / ($mobility * [dict get $device w] / [dict get $device l])}]
    set reach [expr {$gate - $vt0 - (1.0 + $body) * $level}]
    return [expr {(-$reach + sqrt($reach ** 2 + 4.0 * (1.0 + $body) * $load)) / (2.0 * (1.0 + $body))}]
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

# capacitances in F

proc sizing::gate_capacitance {kit device} {
    set cgd [get [get $kit cgd_ff_um kit] [dict get $device kind] "kit cgd_ff_um"]
    set w [dict get $device w]
    return [expr {([get $kit cox_ff_um2 kit] * $w * [dict get $device l] + 2.0 * $cgd * $w) * 1e-15}]
}

proc sizing::overlap_capacitance {kit device} {
    set cgd [get [get $kit cgd_ff_um kit] [dict get $device kind] "kit cgd_ff_um"]
    return [expr {$cgd * [dict get $device w] * 1e-15}]
}

proc sizing::oxide_capacitance {kit device} {
    return [expr {[get $kit cox_ff_um2 kit] * [dict get $device w] * [dict get $device l] * 1e-15}]
}

proc sizing::channel_capacitance {kit device} {
    return [expr {2.0 / 3.0 * [oxide_capacitance $kit $device]}]
}

# Gate-drain capacitance at a drain-source voltage vds: Meyer's partition with the source and
# drain charges of the charge-based model, so that it grows near the edge of saturation.
proc sizing::drain_capacitance {kit model device id vds} {
    dict with model {}
    set specific [expr {$ispec * [dict get $device w] / [dict get $device l]}]
    set u [expr {(exp(sqrt($id / $specific)) - 1.0) * exp(-$vds / (2.0 * $ut))}]
    set forward [expr {sqrt(0.25 + $id / $specific) - 0.5}]
    set reverse [expr {sqrt(0.25 + log(1.0 + $u) ** 2) - 0.5}]
    set share [expr {1.0 - ($forward / ($forward + $reverse)) ** 2}]
    return [expr {2.0 / 3.0 * [oxide_capacitance $kit $device] * $share + [overlap_capacitance $kit $device]}]
}

# settling of the switching node

# The node starts swing above its final level and falls through a source conductance of
# I/slope, so the current error is e^(x) - 1 with x = swing/slope, decaying as e^(-t/tau).
# Within the fraction f of the final current means e^(x) - 1 under 1/(1 - f) - 1.
proc sizing::settle_band {fraction} {
    return [expr {1.0 / (1.0 - $fraction) - 1.0}]
}

proc sizing::node_time {tau swing slope fraction} {
    set start [expr {exp($swing / $slope) - 1.0}]
    set band [settle_band $fraction]
    if {$start <= $band} { return 0.0 }
    return [expr {$tau * log($start / $band)}]
}

proc sizing::largest_node_capacitance {time current swing slope fraction} {
    set start [expr {exp($swing / $slope) - 1.0}]
    set band [settle_band $fraction]
    if {$time <= 0} { return 0.0 }
    if {$start <= $band} { return Inf }
    return [expr {$time * $current / ($slope * log($start / $band))}]
}

proc sizing::largest_swing {time tau slope fraction} {
    if {$time <= 0} { return 0.0 }
    return [expr {$slope * log(1.0 + [settle_band $fraction] * exp($time / $tau))}]
}

# A first-order error that starts at error (a share of the current) and decays with tau.
proc sizing::tail_time {tau error fraction} {
    if {$error <= $fraction} { return 0.0 }
    return [expr {$tau * log($error / $fraction)}]
}

# picking

proc sizing::least {items key} {
    set best {}
    foreach item $items {
        if {$best eq "" || [dict get $item $key] < [dict get $best $key]} { set best $item }
    }
    return $best
}

proc sizing::greatest {items key} {
    set best {}
    foreach item $items {
        if {$best eq "" || [dict get $item $key] > [dict get $best $key]} { set best $item }
    }
    return $best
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
    set rooms [lmap row $rows {
        if {[dict get $row sense] ne "room"} continue
        dict merge $row [dict create margin [expr {[dict get $row value] - [dict get $row limit]}]]
    }]
    return [least $rooms margin]
}

proc sizing::ratio {device} {
    return [expr {[dict get $device w] / [dict get $device l]}]
}

# Instances of each size in the given schematic templates.
proc sizing::instances {templates} {
    set counts {}
    foreach template $templates {
        set f [open $template]
        set text [read $f]
        close $f
        foreach line [split $text \n] {
            foreach name [lsort -unique [regexp -all -inline {@[a-z0-9]+\.} $line]] {
                dict incr counts [string range $name 1 end-1]
            }
        }
    }
    return $counts
}

# Currents, operating points and bias levels of the block at one corner.
proc sizing::bias {sizes design corner kit} {
    set vdd [number [get $corner vdd corner] "corner vdd"]
    set iref [expr {[number [dict get $design ibias_ua] ibias_ua] * 1e-6}]

    # branch currents from the mirror ratios
    foreach name {n0 nf nsk m1 ncbp msp bt bs} {
        dict set current $name [expr {$iref * [ratio [dict get $sizes $name]] / [ratio [dict get $sizes n0]]}]
    }
    set ip0 [dict get $current nf]
    foreach name {p0 m1p pcb pcs psf ms} {
        dict set current $name [expr {$ip0 * [ratio [dict get $sizes $name]] / [ratio [dict get $sizes p0]]}]
    }
    set in [dict get $current m1]
    set ip [dict get $current m1p]
    dict set current m2 $in
    dict set current m3 $in
    dict set current cl $in
    dict set current sw $in
    dict set current m2p $ip
    dict set current swp $ip
    dict set current clp [expr {max([dict get $current msp] - $ip, 0.0)}]
    dict set current mcb [dict get $current pcb]
    dict set current mcs [dict get $current pcs]
    dict set current mcbp [dict get $current ncbp]
    dict set current ncrp [dict get $current psf]
    dict set current bin [expr {[dict get $current bt] / 2.0}]
    dict set current bld [expr {[dict get $current bt] / 2.0}]
    dict set current bp [dict get $current bs]

    # operating points; the logic devices get a model only
    dict for {name id} $current {
        set device [dict get $sizes $name]
        dict set model $name [model $corner [dict get $device kind] [dict get $device l]]
        dict set op $name [operating [dict get $model $name] $device $id]
    }
    dict set op reference [operating [dict get $model p0] [dict get $sizes p0] $iref]
    foreach name {ivn ivp dln dlp gpu gpd} {
        set device [dict get $sizes $name]
        dict set model $name [model $corner [dict get $device kind] [dict get $device l]]
    }

    # Each bias level is a replica standing on an offset resistor, so the switching nodes
    # sit a set drop from their rail whatever the thresholds do.
    set sheet [get $kit res_xhigh_ohm_sq kit]
    foreach name {rcb rcs rcbp rclp} {
        set resistance($name) [expr {$sheet * [dict get $sizes $name l] / [dict get $sizes $name w]}]
    }
    set drop_rcb [expr {[dict get $current pcb] * $resistance(rcb)}]
    set drop_rcs [expr {[dict get $current pcs] * $resistance(rcs)}]
    set drop_rcbp [expr {[dict get $current ncbp] * $resistance(rcbp)}]
    set drop_rclp [expr {([dict get $current nsk] - [dict get $current psf]) * $resistance(rclp)}]
    set vcn [expr {[dict get $op mcb vgs] + $drop_rcb * (1.0 + [dict get $model mcb body])}]
    set replica [replica_level [dict get $model pcs] [dict get $sizes pcs] [dict get $current pcs] \
        [dict get $model mcs] [dict get $sizes mcs] $resistance(rcs) $vdd]
    set vcs [dict get $replica level]
    dict set current mcs [dict get $replica current]
    dict set op mcs [operating [dict get $model mcs] [dict get $sizes mcs] [dict get $replica current]]
    set vcp [expr {$vdd - [dict get $op mcbp vgs] - $drop_rcbp * (1.0 + [dict get $model mcbp body])}]
    set tclp [expr {$vdd - $drop_rclp}]
    set vclp [expr {$tclp + [dict get $op ncrp vgs] + [dict get $model ncrp body] * $tclp}]
    set mid [follower $vcn [dict get $op m3 vgs] [dict get $model m3 body]]
    set on_p [expr {$vdd - [follower [expr {$vdd - $vcp}] [dict get $op m2p vgs] [dict get $model m2p body]]}]
    set clamp_p [follower $vclp [dict get $op clp vgs] [dict get $model clp body]]

    foreach name {m2 m3 cl bin bld} {
        dict set slope $name [drain_slope $corner [dict get $sizes $name kind] [dict get $sizes $name l]]
    }

    # CL follows vcs from its diode gate voltage, corrected for its drain, which the steering
    # source holds just under vdd. SW, on with its gate at vdd and its source on sn, drops CL's
    # current between q and sn.
    set steer [expr {$vdd - [dict get $op ms vdsat]}]
    set q [drained_follower $vcs [dict get $op cl vgs] [dict get $model cl body] [dict get $slope cl] $steer]
    set drop_sw [switch_drop [dict get $model sw] [dict get $sizes sw] $in $vdd $q]
    set off [expr {$q - $drop_sw}]
    set excess_sw [expr {$vdd - [dict get $model sw vt0] - (1.0 + [dict get $model sw body]) * $off}]

    return [dict create vdd $vdd ut [thermal_voltage [get $corner temp corner]] \
        bottom [expr {$vdd * (26 - 7) / 48.0}] top [expr {$vdd * (26 + 3.5) / 48.0}] \
        current $current model $model op $op \
        vcn $vcn vcs $vcs vcp $vcp vclp $vclp drop_rclp $drop_rclp mid $mid on_p $on_p clamp_p $clamp_p \
        q $q drop_sw $drop_sw excess_sw $excess_sw off $off slope $slope]
}

# On-level of the switching node with vint at vint.
proc sizing::on_level {state vint} {
    dict with state {}
    return [drained_follower $vcs [dict get $op m2 vgs] [dict get $model m2 body] [dict get $slope m2] $vint]
}

# The n U_T of the node terms. M2 runs in moderate inversion and the node moves its source, not
# its gate, so we take 1 / (gm/Id (1 + body)) at its on current, which is n U_T / (1 + body) in
# weak inversion.
proc sizing::node_slope {state} {
    dict with state {}
    return [expr {1.0 / ([dict get $op m2 gm_id] * (1.0 + [dict get $model m2 body]))}]
}

# Gap of the clamp level over the on-level, and its sigma from the threshold mismatch of M2 and
# CL and, through SW's drop, which moves by drop / (its gate drive over threshold) per volt of
# threshold, of SW.
proc sizing::gap {state vint} {
    return [expr {[dict get $state off] - [on_level $state $vint]}]
}

proc sizing::gap_sigma {state sizes kit} {
    set avt [get [get $kit avt_mv_um kit] nfet_01v8_lvt "kit avt_mv_um"]
    set m2 [dict get $sizes m2]
    set cl [dict get $sizes cl]
    set sw [dict get $sizes sw]
    set pair [expr {$avt * 1e-3 * sqrt(1.0 / ([dict get $m2 w] * [dict get $m2 l]) + 1.0 / ([dict get $cl w] * [dict get $cl l]))}]
    set switch [expr {$avt * 1e-3 / sqrt([dict get $sw w] * [dict get $sw l]) \
        * [dict get $state drop_sw] / [dict get $state excess_sw]}]
    return [expr {sqrt(($pair / (1.0 + [dict get $state model m2 body])) ** 2 + $switch ** 2)}]
}

# While M2 and CL both conduct, I_n spreads over (1 + k) times M2's width, and CL takes its
# k/(1 + k) share of whatever part of the gap its drain and mismatch give it.
proc sizing::overlap_swing {state sizes gap} {
    dict with state {}
    set in [dict get $current m2]
    set m2 [dict get $sizes m2]
    set k [expr {[ratio [dict get $sizes cl]] / [ratio $m2]}]
    set body [dict get $model m2 body]
    set alone [dict get $op m2 vgs]
    set shared [dict get [operating [dict get $model m2] $m2 [expr {$in / (1.0 + $k)}]] vgs]
    set widened [dict get [operating [dict get $model m2] $m2 [expr {$in / $k}]] vgs]
    set density [expr {($alone - $widened) / (1.0 + $body)}]
    return [expr {($alone - $shared) / (1.0 + $body) + $k / (1.0 + $k) * ($gap - $density)}]
}

# Switching node and shield node capacitances with I_n on and vint at the window bottom, gate
# shares only. SW is off and hangs on sn by its overlap; the dummy is on, so its whole channel
# and both overlaps do. Junctions and wiring come with the extraction.
proc sizing::node_capacitance {state sizes kit} {
    dict with state {}
    set m3 [dict get $sizes m3]
    set vds [expr {[on_level $state $bottom] - $mid}]
    return [expr {[channel_capacitance $kit [dict get $sizes m2]] + [overlap_capacitance $kit [dict get $sizes m2]] \
        + [overlap_capacitance $kit [dict get $sizes sw]] \
        + [oxide_capacitance $kit [dict get $sizes dm]] + 2.0 * [overlap_capacitance $kit [dict get $sizes dm]] \
        + [drain_capacitance $kit [dict get $model m3] $m3 [dict get $current m3] $vds]}]
}

proc sizing::shield_capacitance {state sizes kit} {
    dict with state {}
    set m1 [dict get $sizes m1]
    return [expr {[channel_capacitance $kit [dict get $sizes m3]] + [overlap_capacitance $kit [dict get $sizes m3]] \
        + [drain_capacitance $kit [dict get $model m1] $m1 [dict get $current m1] $mid]}]
}

# Edges of the sequencing logic at one corner. Every node is charged by its driver's
# saturation current at full gate drive, and a series pair gives half of one device's. c drives
# SW's gate directly, and the dummy's gate through an inverter of the input inverter's size.
proc sizing::switching {state sizes kit} {
    dict with state {}
    foreach name {ivn ivp dln dlp gpu gpd m2 sw} {
        set $name [dict get $sizes $name]
    }
    set gate_a [expr {[gate_capacitance $kit $dlp] + [gate_capacitance $kit $dln] + [gate_capacitance $kit $gpu] \
        + [gate_capacitance $kit $gpd] + [overlap_capacitance $kit $ivp] + [overlap_capacitance $kit $ivn]}]
    set gate_b [expr {[gate_capacitance $kit $dlp] + [gate_capacitance $kit $dln] \
        + [overlap_capacitance $kit $dlp] + [overlap_capacitance $kit $dln]}]
    set gate_c [expr {[gate_capacitance $kit $gpu] + [gate_capacitance $kit $gpd] + [gate_capacitance $kit $sw] \
        + [gate_capacitance $kit $ivp] + [gate_capacitance $kit $ivn] \
        + [overlap_capacitance $kit $dlp] + [overlap_capacitance $kit $dln]}]
    set gate_gn [expr {[gate_capacitance $kit $m2] + 2.0 * [overlap_capacitance $kit $gpu] + [overlap_capacitance $kit $gpd]}]

    foreach name {ivn ivp dln dlp gpd} {
        set drive($name) [drive_current [dict get $model $name] [set $name] $vdd]
    }

    # The gn pull-ups hang from vcs with their well on vdd.
    set drive(gpu) [drive_current [dict get $model gpu] $gpu [expr {$vcs - [dict get $model gpu body] * ($vdd - $vcs)}]]

    set a_fall [expr {$gate_a * $vdd / (2.0 * $drive(ivn))}]
    set a_rise [expr {$gate_a * $vdd / (2.0 * $drive(ivp))}]
    set b_rise [expr {$gate_b * $vdd / (2.0 * $drive(dlp))}]
    set b_fall [expr {$gate_b * $vdd / (2.0 * $drive(dln))}]
    set c_fall [expr {$gate_c * $vdd / (2.0 * $drive(dln))}]
    set c_rise [expr {$gate_c * $vdd / (2.0 * $drive(dlp))}]
    set gn_fall [expr {$gate_gn * $vcs / 2.0 / ($drive(gpd) / 2.0)}]

    # A whole edge counts from a's midpoint, and its driver is fully on only once a has
    # finished its own swing, about its half-swing delay later. SW opens as c falls through
    # its midpoint at turn-on, and closes as c rises through it at turn-off, before gn falls.
    set gn_rise [expr {$a_fall + $gate_gn * $vcs / $drive(gpu)}]

    return [dict create input $a_fall gate_edge $gn_rise on_delay [expr {$b_rise + $c_fall}] \
        steer_edge [expr {$b_fall + $c_rise}] off_delay [expr {$b_fall + $c_rise + $gn_fall}]]
}

# M3's conductances with I_n on and vint at the window bottom, where its drain is lowest.
proc sizing::shield {state sizes} {
    dict with state {}
    set in [dict get $current m3]
    set gm [expr {[dict get $op m3 gm_id] * $in}]
    set vds [expr {[on_level $state $bottom] - $mid}]
    set gds [expr {$gm * [dict get $slope m3] + [edge_conductance [dict get $model m3] [dict get $sizes m3] $in $vds]}]
    return [dict create gm $gm gds $gds source [expr {$gm * (1.0 + [dict get $model m3 body])}] vds $vds]
}

# Turn-on settling of I_n: the control edges up to the steering edge, the node falling the
# overlap swing through M2, and the tail of mid, which sn moves through M3's output
# conductance and which then recovers through M3's source.
proc sizing::settling {state sizes kit swing} {
    variable limits
    set fraction [dict get $limits settle_fraction]
    set timing [switching $state $sizes $kit]
    set edge [expr {[dict get $timing input] + [dict get $timing on_delay]}]

    set in [dict get $state current m2]
    set slope [node_slope $state]
    set capacitance [node_capacitance $state $sizes $kit]
    set tau [expr {$capacitance * $slope / $in}]
    set node [node_time $tau $swing $slope $fraction]

    # vcs gives up M2's gate charge at the gate edge, and sn follows it down with the swing.
    set dip [expr {[gate_capacitance $kit [dict get $sizes m2]] * [dict get $state vcs] \
        / [gate_capacitance $kit [dict get $sizes ccs]]}]
    set shield [shield $state $sizes]
    set moved [expr {$swing + $dip / (1.0 + [dict get $state model m2 body])}]
    set error [expr {$moved * [dict get $shield gds] / $in}]
    set shield_tau [expr {[shield_capacitance $state $sizes $kit] / [dict get $shield source]}]
    set tail [tail_time $shield_tau $error $fraction]

    return [dict create edge $edge node $node tail $tail total [expr {$edge + $node + $tail}] \
        tau $tau slope $slope capacitance $capacitance current $in dip $dip shield_tau $shield_tau shield_error $error]
}

# Output conductance of the vcs buffer: the pass device's gm times the first stage's gain.
# The pair's drain be sits a pass gate voltage under vdd, close to the pair's own source.
proc sizing::buffer_conductance {state sizes} {
    dict with state {}
    set gm_pair [expr {[dict get $op bin gm_id] * [dict get $current bin]}]
    set gm_load [expr {[dict get $op bld gm_id] * [dict get $current bld]}]
    set be [expr {$vdd - [dict get $op bp vgs]}]
    set pair [follower $vcs [dict get $op bin vgs] [dict get $model bin body]]
    set edge_pair [edge_conductance [dict get $model bin] [dict get $sizes bin] [dict get $current bin] [expr {$be - $pair}]]
    set edge_load [edge_conductance [dict get $model bld] [dict get $sizes bld] [dict get $current bld] [expr {$vdd - $be}]]
    set output [expr {$gm_pair * [dict get $slope bin] + $edge_pair + $gm_load * [dict get $slope bld] + $edge_load}]
    return [expr {[dict get $op bp gm_id] * [dict get $current bp] * $gm_pair / $output}]
}

proc sizing::same_device {a b} {
    expr {[dict get $a kind] eq [dict get $b kind] && [dict get $a w] == [dict get $b w] && [dict get $a l] == [dict get $b l]}
}

# Gate area (W L, the MIM's plate included) of what was added less what was removed.
proc sizing::area_change {sizes counts previous} {
    set area 0.0
    dict for {name count} $counts {
        set device [get $sizes $name sizes]
        if {[dict exists $previous $name] && [same_device $device [dict get $previous $name]] \
            && [dict get $previous $name count] == $count} continue
        set area [expr {$area + $count * [dict get $device w] * [dict get $device l]}]
    }
    dict for {name device} $previous {
        if {[dict exists $counts $name] && [same_device $device [dict get $sizes $name]] \
            && [dict get $device count] == [dict get $counts $name]} continue
        set area [expr {$area - [dict get $device count] * [dict get $device w] * [dict get $device l]}]
    }
    return $area
}

proc sizing::figures {sizes design cold hot kit counts} {
    variable limits
    variable previous
    set state [bias $sizes $design $cold $kit]
    set heated [bias $sizes $design $hot $kit]
    dict with state {}
    set vdsat {}
    dict for {name point} $op { dict set vdsat $name [dict get $point vdsat] }
    set on [on_level $state $bottom]
    set sigmas [dict get $limits gap_sigmas]
    set fraction [dict get $limits settle_fraction]

    set rows {}

    # mirror overdrives
    foreach name {n0 nf m1 ncbp nsk msp bt bs p0 m1p pcb pcs psf ms} {
        lappend rows [row "overdrive [string toupper $name]" [dict get $op $name overdrive] \
            [dict get $limits overdrive_v] V floor]
    }

    # headroom at the low supply
    # The I_p switch runs near threshold with its gate on vss, so its row is gate drive
    # against the drive that carries M1P's current with the source lifted off the well.
    set drive_swp [expr {[dict get $op swp vgs] + [dict get $model swp body] * ($vdd - $clamp_p)}]
    set pair [follower $vcs [dict get $op bin vgs] [dict get $model bin body]]
    foreach {name available needed} [list \
        "headroom N0 + reference" $vdd [list [dict get $op n0 vgs] [dict get $vdsat reference]] \
        "headroom NF + P0" $vdd [list [dict get $op p0 vgs] [dict get $vdsat nf]] \
        "headroom PCB + MCB + RCB" $vdd [list $vcn [dict get $vdsat pcb]] \
        "headroom PCS + MCS + RCS" $vdd [list $vcs [dict get $vdsat pcs]] \
        "headroom RCBP + MCBP + NCBP" $vdd [list [expr {$vdd - $vcp}] [dict get $vdsat ncbp]] \
        "headroom RCLP + NSK" $vdd [list $drop_rclp [dict get $vdsat nsk]] \
        "headroom PSF + NCRP" $vdd [list $vclp [dict get $vdsat psf]] \
        "headroom I_n stack" $bottom [list [dict get $vdsat m1] [dict get $vdsat m3] [dict get $vdsat m2]] \
        "headroom I_p stack" [expr {$vdd - $top}] [list [dict get $vdsat m1p] [dict get $vdsat m2p]] \
        "headroom I_p steering" $clamp_p [list [dict get $vdsat msp]] \
        "drive of the I_p switch" $clamp_p [list $drive_swp] \
        "headroom M1 under M3" $mid [list [dict get $vdsat m1]] \
        "headroom M3" [expr {$on - $mid}] [list [dict get $vdsat m3]] \
        "headroom MS + CL + SW" [expr {$vdd - $off}] [list [dict get $vdsat ms] [dict get $vdsat cl] $drop_sw] \
        "headroom GPU on vcs" $vcs [list [dict get $model gpu vt0] [expr {[dict get $model gpu body] * ($vdd - $vcs)}] \
            [dict get $limits overdrive_v]] \
        "headroom BIN + BT" $vcs [list [dict get $op bin vgs] [expr {(1.0 + [dict get $model bin body]) * [dict get $vdsat bt]}]] \
        "headroom BLD + BIN" [expr {$vdd - $pair}] [list [dict get $op bld vgs] [dict get $vdsat bin]] \
        "headroom BP gate + BIN" [expr {$vdd - $pair}] [list [dict get $op bp vgs] [dict get $vdsat bin]] \
        "headroom BP" [expr {$vdd - $vcs}] [list [dict get $vdsat bp]] \
        "headroom BS" $vcs [list [dict get $vdsat bs]] \
    ] {
        lappend rows [row $name $available [tcl::mathop::+ {*}$needed] V room]
    }

    # mismatch at the cold corner
    set avt [get $kit avt_mv_um kit]
    set unit_n [dict get $sizes n0]
    set unit_p [dict get $sizes p0]
    set sigma_n [unit_sigma [get $avt nfet_01v8_lvt "kit avt_mv_um"] [dict get $unit_n w] [dict get $unit_n l] [dict get $op n0 gm_id]]
    set sigma_p [unit_sigma [get $avt pfet_01v8_lvt "kit avt_mv_um"] [dict get $unit_p w] [dict get $unit_p l] [dict get $op p0 gm_id]]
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
    lappend rows [row "I_n clamp level" $off $bottom V ceiling]
    lappend rows [row "I_p clamp level" $clamp_p $top V floor]

    # M3 passes a share of the swing of sn on to mid, M1's drain, which kicks vbn through M1's Cgd.
    set swing [overlap_swing $state $sizes [gap $state $bottom]]
    set shield [shield $state $sizes]
    set cgd [overlap_capacitance $kit [dict get $sizes m1]]
    set area 0.0
    foreach name {n0 nf nsk ncbp m1 msp bt bs} {
        set area [expr {$area + [dict get $sizes $name w] * [dict get $sizes $name l]}]
    }
    set cbias [expr {[get $kit cox_ff_um2 kit] * $area * 1e-15}]
    lappend rows [row "kick of I_n onto vbn" [kick [dict get $op m1 gm_id] $cgd \
        [expr {$swing * [dict get $shield gds] / [dict get $shield source]}] $cbias] [dict get $limits kick] % ceiling]

    # clamp gap against its mismatch
    set cases {}
    foreach {where point} [list "-40 C" $state "85 C" $heated] {
        set sigma [gap_sigma $point $sizes $kit]
        foreach edge {bottom top} {
            set value [gap $point [dict get $point $edge]]
            lappend cases [dict create where "$where, vint at $edge" gap $value sigma $sigma \
                margin [expr {$value - $sigmas * $sigma}]]
        }
    }
    set least [least $cases margin]
    lappend rows [row "clamp gap over 3 sigma, [dict get $least where]" [dict get $least gap] \
        [expr {$sigmas * [dict get $least sigma]}] mV floor]

    # settling at ss, 85 C, 1.08 V
    set gap_hot [gap $heated [dict get $heated bottom]]
    set swing_hot [overlap_swing $heated $sizes $gap_hot]
    set settle [settling $heated $sizes $kit $swing_hot]
    set budget [dict get $limits settle_s]
    set left [expr {$budget - [dict get $settle edge] - [dict get $settle tail]}]
    set spread [overlap_swing $heated $sizes [expr {$gap_hot + $sigmas * [gap_sigma $heated $sizes $kit]}]]
    lappend rows [row "settling of I_n at 85 C" [dict get $settle total] $budget ns ceiling]
    lappend rows [row "C_sn at 85 C" [dict get $settle capacitance] [largest_node_capacitance $left \
        [dict get $settle current] $swing_hot [dict get $settle slope] $fraction] pF ceiling]
    lappend rows [row "swing of sn at gap + 3 sigma" $spread \
        [largest_swing $left [dict get $settle tau] [dict get $settle slope] $fraction] mV ceiling]

    # sequencing at the slowest corner
    set timings [list [dict merge [switching $state $sizes $kit] {where "-40 C"}] \
        [dict merge [switching $heated $sizes $kit] {where "85 C"}]]
    set slowest [least [lmap timing $timings {dict merge $timing \
        [dict create margin [expr {[dict get $timing on_delay] - [dict get $timing gate_edge]}]]}] margin]
    lappend rows [row "sequencing delay at turn-on, [dict get $slowest where]" [dict get $slowest on_delay] \
        [dict get $slowest gate_edge] ns floor]
    set slowest [least [lmap timing $timings {dict merge $timing \
        [dict create margin [expr {[dict get $timing off_delay] - [dict get $timing steer_edge]}]]}] margin]
    lappend rows [row "sequencing delay at turn-off, [dict get $slowest where]" [dict get $slowest off_delay] \
        [dict get $slowest steer_edge] ns floor]

    # vcs buffer under the gate charge of M2
    set loads {}
    foreach {where point} [list "-40 C" $state "85 C" $heated] {
        set charge [expr {[gate_capacitance $kit [dict get $sizes m2]] * [dict get $point vcs]}]
        set conductance [buffer_conductance $point $sizes]
        lappend loads [dict create where $where conductance $conductance \
            sag [expr {$charge / [dict get $limits carry_interval_s] / $conductance}]]
    }
    set weakest [least $loads conductance]
    lappend rows [row "output conductance of vcs, [dict get $weakest where]" [dict get $weakest conductance] \
        [dict get $limits buffer_conductance_s] mS floor]
    set deepest [greatest $loads sag]
    lappend rows [row "sag of vcs at 50 ns, [dict get $deepest where]" [dict get $deepest sag] \
        [dict get $limits sag_v] mV ceiling]

    # supply and area against the design before the switched cascode gate
    set removed [expr {[dict get $current nf] * [ratio [dict get $previous pcl]] / [ratio [dict get $sizes p0]]}]
    set added [expr {[dict get $current bt] + [dict get $current bs] + [dict get $current pcs] - $removed}]
    lappend rows [row "supply current added" $added [dict get $limits supply_added_a] uA ceiling]
    lappend rows [row "area added" [area_change $sizes $counts $previous] [dict get $limits area_added_um2] um2 ceiling]
    return $rows
}

proc sizing::table {rows} {
    set scales {V 1.0 mV 1e3 % 100.0 ns 1e9 pF 1e12 mS 1e3 uA 1e6 um2 1.0}
    set lines {}
    foreach row $rows {
        set unit [dict get $row unit]
        set scale [dict get $scales $unit]
        set relation [dict get {room "needs" floor ">=" ceiling "<="} [dict get $row sense]]
        set value [format "%.3f %s" [expr {$scale * [dict get $row value]}] $unit]
        set limit [format "%s %.3f %s" $relation [expr {$scale * [dict get $row limit]}] $unit]
        lappend lines [format "%-44s %12s  %-16s %s" [dict get $row name] $value $limit [dict get $row status]]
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

    foreach corner {ss_1v08_cold ss_1v08_hot} {
        if {![dict exists $corners $corner]} { sizing::fail "devices.tcl has no corner $corner" }
    }
    set counts [sizing::instances [list [file join $root sch fdc_bias.spice.in] [file join $root sch fdc_isrc_n.spice.in]]]
    puts "sizing at ss_1v08_cold, rows marked 85 C at ss_1v08_hot"
    puts [sizing::table [sizing::figures $sizes $design [dict get $corners ss_1v08_cold] \
        [dict get $corners ss_1v08_hot] $kit $counts]]
}
