package require tcltest
namespace import -force ::tcltest::*

proc refused {pattern args} {
    if {![catch {uplevel 1 $args} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    return refused
}

proc microns {values} {
    lmap value $values {format %.3f $value}
}

# ml::guard_ring

set ring {-type p -box {0 0 5 5}}

test guard_ring-missing-type {} -body {
    refused {ml::guard_ring: -type is missing} ml::guard_ring -box {0 0 5 5}
} -result refused

test guard_ring-missing-box {} -body {
    refused {ml::guard_ring: -box is missing} ml::guard_ring -type n
} -result refused

test guard_ring-unknown-type {} -body {
    refused {ml::guard_ring: -type 'x' is unknown*} ml::guard_ring -type x -box {0 0 5 5}
} -result refused

test guard_ring-garbled-width {} -body {
    refused {ml::guard_ring: -width is not a number: 'wide'} ml::guard_ring {*}$ring -width wide
} -result refused

test guard_ring-garbled-box {} -body {
    refused {ml::guard_ring: -box is not a list of numbers*} ml::guard_ring -type p -box {0 0 five 5}
} -result refused

test guard_ring-short-box {} -body {
    refused {ml::guard_ring: -box needs four numbers*} ml::guard_ring -type p -box {0 0 5}
} -result refused

test guard_ring-width-under {} -body {
    refused {ml::guard_ring: -width 0.40 is out of range*} ml::guard_ring {*}$ring -width 0.40
} -result refused

test guard_ring-width-over {} -body {
    refused {ml::guard_ring: -width 10.01 is out of range*} ml::guard_ring {*}$ring -width 10.01
} -result refused

test guard_ring-box-small {} -body {
    refused {ml::guard_ring: -box * is out of range*} ml::guard_ring -type p -box {0 0 0.99 5}
} -result refused

test guard_ring-bad-net {} -body {
    refused {ml::guard_ring: -net '1vss' is not a net name} ml::guard_ring {*}$ring -net 1vss
} -result refused

test guard_ring-unknown-option {} -body {
    refused {ml::guard_ring: unknown option '-colour'*} ml::guard_ring {*}$ring -colour red
} -result refused

test guard_ring-nokit {} -body {
    refused {ml::guard_ring: -kit 'nokit' is not supported*} ml::guard_ring {*}$ring -kit nokit
} -result refused

test guard_ring-good-p {} -body {
    set drawn [ml::guard_ring -type p -box {0 0 5 5} -width 0.41]
    list [dict get $drawn net] [microns [dict get $drawn outer]] [llength [dict get $drawn metal]]
} -result {vss {-0.410 -0.410 5.410 5.410} 4}

test guard_ring-good-n {} -body {
    set drawn [ml::guard_ring -type n -box {10 0 20 8} -width 10 -net vddx -kit sky130A]
    list [dict get $drawn net] [microns [dict get $drawn bbox]]
} -result {vddx {-0.180 -10.180 30.180 18.180}}

# ml::cascode_pair

set pair {-type n -w 4 -l 1 -wc 2 -lc 0.5}

test cascode_pair-missing-w {} -body {
    refused {ml::cascode_pair: -w is missing} ml::cascode_pair -type n -l 1 -wc 2 -lc 0.5
} -result refused

test cascode_pair-missing-lc {} -body {
    refused {ml::cascode_pair: -lc is missing} ml::cascode_pair -type n -w 4 -l 1 -wc 2
} -result refused

test cascode_pair-unknown-type {} -body {
    refused {ml::cascode_pair: -type 'q' is unknown*} ml::cascode_pair {*}$pair -type q
} -result refused

test cascode_pair-garbled-l {} -body {
    refused {ml::cascode_pair: -l is not a number: '1u'} ml::cascode_pair {*}$pair -l 1u
} -result refused

test cascode_pair-garbled-nf {} -body {
    refused {ml::cascode_pair: -nf is not a whole number: '2.5'} ml::cascode_pair {*}$pair -nf 2.5
} -result refused

test cascode_pair-garbled-at {} -body {
    refused {ml::cascode_pair: -at is not a number pair*} ml::cascode_pair {*}$pair -at {x 0}
} -result refused

test cascode_pair-w-under {} -body {
    refused {ml::cascode_pair: -w 0.41 is out of range*} ml::cascode_pair {*}$pair -w 0.41
} -result refused

test cascode_pair-finger-under {} -body {
    refused {ml::cascode_pair: -w 0.82 um over 2 finger(s) is out of range*} ml::cascode_pair {*}$pair -w 0.82 -nf 2
} -result refused

test cascode_pair-w-over {} -body {
    refused {ml::cascode_pair: -wc 2000.01 is out of range*} ml::cascode_pair {*}$pair -wc 2000.01
} -result refused

test cascode_pair-at-over {} -body {
    refused {ml::cascode_pair: -at 10000.01 0 is out of range*} ml::cascode_pair {*}$pair -at {10000.01 0}
} -result refused

test cascode_pair-l-under-n {} -body {
    refused {ml::cascode_pair: -l 0.14 is out of range*} ml::cascode_pair {*}$pair -l 0.14
} -result refused

test cascode_pair-l-under-p {} -body {
    refused {ml::cascode_pair: -lc 0.34 um is out of range for pfet_01v8_lvt*} ml::cascode_pair {*}$pair -type p -lc 0.34
} -result refused

test cascode_pair-l-over {} -body {
    refused {ml::cascode_pair: -l 20.01 is out of range*} ml::cascode_pair {*}$pair -l 20.01
} -result refused

test cascode_pair-nf-under {} -body {
    refused {ml::cascode_pair: -nf 0 is out of range*} ml::cascode_pair {*}$pair -nf 0
} -result refused

test cascode_pair-nfc-over {} -body {
    refused {ml::cascode_pair: -nfc 101 is out of range*} ml::cascode_pair {*}$pair -nfc 101
} -result refused

test cascode_pair-short-fingers {} -body {
    refused {ml::cascode_pair: -lc 0.25 um is under 0.26 um, which needs -nfc 1} ml::cascode_pair {*}$pair -lc 0.25 -nfc 2 -wc 4
} -result refused

test cascode_pair-nokit {} -body {
    refused {ml::cascode_pair: -kit 'nokit' is not supported*} ml::cascode_pair {*}$pair -kit nokit
} -result refused

test cascode_pair-good-n {} -body {
    set drawn [ml::cascode_pair {*}$pair -nf 2 -at {0 20}]
    set keys [lsort [dict keys $drawn]]
    list $keys [llength [dict get $drawn body]] [expr {[lindex [dict get $drawn gate] 1] > 20}]
} -result {{bbox body cascode_gate drain gate mid source stack} 4 1}

test cascode_pair-good-p {} -body {
    set drawn [ml::cascode_pair -type p -w 3 -l 0.35 -wc 3 -lc 0.35 -nfc 3 -ring 0 -at {40 20}]
    dict get $drawn body
} -result {}

# ml::resistor

test resistor-missing-l {} -body {
    refused {ml::resistor: -l is missing} ml::resistor -at {0 0}
} -result refused

test resistor-garbled-l {} -body {
    refused {ml::resistor: -l is not a number: '14u'} ml::resistor -l 14u
} -result refused

test resistor-l-under {} -body {
    refused {ml::resistor: -l 0.49 is out of range*} ml::resistor -l 0.49
} -result refused

test resistor-off-grid {} -body {
    refused {ml::resistor: -l 14.705 um is off the 10 nm grid} ml::resistor -l 14.705
} -result refused

test resistor-unknown-option {} -body {
    refused {ml::resistor: unknown option '-w'*} ml::resistor -l 14.7 -w 0.35
} -result refused

test resistor-nokit {} -body {
    refused {ml::resistor: -kit 'nokit' is not supported*} ml::resistor -l 14.7 -kit nokit
} -result refused

test resistor-good {} -body {
    set drawn [ml::resistor -l 14.7 -at {0 -40}]
    lassign [dict get $drawn bbox] x0 y0 x1 y1
    list [microns [list $x0 $y0 $x1]] [expr {[lindex [dict get $drawn a] 2] == $x1}] \
        [expr {[lindex [dict get $drawn a] 1] < [lindex [dict get $drawn b] 1]}]
} -result {{0.000 -40.000 19.060} 1 1}

# ml::capacitor

test capacitor-missing-l {} -body {
    refused {ml::capacitor: -l is missing} ml::capacitor -w 12
} -result refused

test capacitor-garbled-w {} -body {
    refused {ml::capacitor: -w is not a number: '12u'} ml::capacitor -w 12u -l 12
} -result refused

test capacitor-w-under {} -body {
    refused {ml::capacitor: -w 1.99 is out of range*} ml::capacitor -w 1.99 -l 12
} -result refused

test capacitor-l-over {} -body {
    refused {ml::capacitor: -l 30.01 is out of range*} ml::capacitor -w 12 -l 30.01
} -result refused

test capacitor-off-grid {} -body {
    refused {ml::capacitor: -l 12.005 um is off the 10 nm grid} ml::capacitor -w 12 -l 12.005
} -result refused

test capacitor-nokit {} -body {
    refused {ml::capacitor: -kit 'nokit' is not supported*} ml::capacitor -w 12 -l 12 -kit nokit
} -result refused

test capacitor-good {} -body {
    set drawn [ml::capacitor -w 12 -l 6 -at {-40 -40}]
    lassign [dict get $drawn top] x0 y0 x1 y1
    lassign [dict get $drawn bottom] u0
    list [microns [dict get $drawn bbox]] [expr {$x1 < $u0}] [microns [list [expr {$y1 - $y0}]]]
} -result {{-40.000 -40.000 -26.140 -33.600} 1 5.610}

# ml::fingers

set clamp_size {cl {kind nfet_01v8_lvt w 23.0 l 0.5}}

test fingers-grid {} -body {
    lmap widest {5 6} {dict get [ml::fingers $clamp_size cl $widest] nf}
} -result {5 4}

# 23 um over 6 or 8 fingers is off the 10 nm grid
test fingers-even {} -body {
    lmap widest {5 6} {dict get [ml::fingers $clamp_size cl $widest 1] nf}
} -result {10 4}

# ml::mos

test mos-ends {} -body {
    set drawn [ml::mos_at nfet_01v8_lvt {w 4 l 1 nf 4} 0 -80 {source {tie -81} drain pads}]
    list [dict get $drawn source] [dict get $drawn drain] \
        [llength [dict get $drawn columns source]] [llength [dict get $drawn columns drain]] \
        [microns [dict get $drawn levels source]]
} -result {{} {} 3 2 -81.000}

test mos-pads-level {} -body {
    set drawn [ml::mos_at nfet_01v8_lvt {w 2 l 0.5 nf 1} 10 -80 {drain {pads -82}}]
    list [llength [dict get $drawn source]] [microns [dict get $drawn levels drain]]
} -result {4 -82.000}

test mos-unknown-end {} -body {
    refused {ml::mos: unknown way out 'loop' for the drain columns} \
        ml::mos_at nfet_01v8_lvt {w 2 l 1 nf 1} 20 -80 {drain loop}
} -result refused

test mos-windows {} -body {
    set drawn [ml::mos_at pfet_01v8_lvt {w 8 l 1 nf 2} 30 -80 {windows {drain {bottom top}}}]
    list [dict get $drawn cell] [llength [dict get $drawn source]] [llength [dict get $drawn drain]]
} -result {{} 4 4}

# The generator's own names for these two are one hash.
test kit_cell-hash-collision {} -body {
    set names [lmap size {{w 51 l 0.5 nf 6} {w 2 l 0.5 nf 4}} x {60 70} {
        dict get [ml::mos_at nfet_01v8_lvt $size $x -80] cell
    }]
    set hashes [lmap finger {8.5 0.5} nf {6 4} {
        magic::get_gencell_hash [magic::gencell_defaults sky130_fd_pr__nfet_01v8_lvt sky130 \
            [dict create w $finger l 0.5 nf $nf m 1 guard 0 topc 0 botc 0 viasrc 100 viadrn 100 viagate 0 full_metal 1]]
    }]
    list $names [llength [lsort -unique $hashes]] [ml::kit_cell nfet_01v8_lvt {w 8.5 l 0.5 nf 6}]
} -result {{sky130_fd_pr__nfet_01v8_lvt_w8p5_l0p5_nf6 sky130_fd_pr__nfet_01v8_lvt_w0p5_l0p5_nf4} 1 sky130_fd_pr__nfet_01v8_lvt_w8p5_l0p5_nf6}

test mos_body-no-drawing {} -body {
    refused {ml::mos_body: no drawing for nfet_03v3_nvt} \
        ml::mos_body nfet_03v3_nvt 2 0.5 2 40 -80 {drain bottom}
} -result refused

test mos_body-bad-window {} -body {
    refused {ml::mos_body: no window at 'middle'} \
        ml::mos_body nfet_01v8_lvt 2 0.5 2 50 -80 {drain middle}
} -result refused

# ml::orders

test orders-local-inner {} -body {
    list [ml::orders {g vss sn} {local sn} vss] \
        [ml::orders {g sn q} {local {sn ps q}} {}] \
        [ml::orders {g q ps} {local {sn ps q}} {}]
} -result {{{g vss sn}} {{g q sn}} {{g q ps}}}

test orders-ring-source {} -body {
    list [ml::orders {g d vss} {} vss] [llength [ml::orders {g d s} {} {}]]
} -result {{{g vss d}} 2}

# ml::shelves

test shelves-fold {} -body {
    set shelves [ml::shelves {{nfet_01v8_lvt {w 40 l 20 nf 4} g vss d}} 42]
    lmap shelf $shelves {lmap piece $shelf {dict get $piece size nf}}
} -result {2 2}

test shelves-lift {} -body {
    set shelves [ml::shelves {
        {nfet_01v8_lvt {w 2 l 1 nf 1} a vss b}
        {nfet_01v8_lvt {w 2 l 1 nf 1} a vss c}
        {nfet_01v8_lvt {w 2 l 1 nf 1} e vss c}
    } 20]
    lmap piece [lindex $shelves 0] {list [format %.2f [dict get $piece dy]] [dict get $piece nets]}
} -result {{0.00 {a vss b}} {0.70 {a c vss}} {1.40 {e vss c}}}

test shelves-tracks {} -body {
    set shelves [ml::shelves {
        {nfet_01v8_lvt {w 1 l 0.15 nf 1} a vss b}
        {nfet_01v8_lvt {w 1 l 0.15 nf 1} b vss c}
        {nfet_01v8_lvt {w 1 l 0.15 nf 1} c d e}
    } 20 {tie vss tracks 1}]
    lmap piece [lindex $shelves 0] {
        list [format %.2f [dict get $piece dy]] [dict get $piece tracks]
    }
} -result {{1.40 {drain 0.86}} {2.10 {drain -0.54}} {2.80 {drain -1.94 source -2.64}}}

test shelves-tracks-resistor {} -body {
    refused {ml::group: a shelf on tracks takes no resistor} \
        ml::shelves {{resistor {l 16.5} a b}} 30 {tracks 1}
} -result refused

test piece_shape-resistor-end {} -body {
    format %.2f [dict get [ml::piece_shape {kind resistor size {l 16.5} nets {a b}}] width]
} -result 20.98

test shelves-too-narrow {} -body {
    refused {ml::group: a piece of resistor does not fit*} ml::shelves {{resistor {l 16.5} a b}} 10
} -result refused

test stack-shares-taps {} -body {
    lmap w {40 52} {
        set stack [ml::stack [ml::shelves [list [list nfet_01v8_lvt [list w $w l 1 nf 4] g vss d]] 3]]
        list [llength [dict get $stack bottoms]] [llength [dict get $stack rows]]
    }
} -result {{2 0} {2 1}}

test stack-resistors-take-no-taps {} -body {
    set shelves [ml::shelves {
        {nfet_01v8_lvt {w 40 l 1 nf 4} g vss d}
        {resistor {l 16.5} a b}
        {resistor {l 16.5} c e}
    } 25]
    set stack [ml::stack $shelves]
    list [llength [dict get $stack bottoms]] [llength [dict get $stack rows]]
} -result {3 0}

# ml::trunks

test trunks-metal4 {} -body {
    set drawn [ml::trunks {{be {-20 -200.2 -19.4 -199.8} m4} {vss {-3 -201.13 -0.4 -200.87}}} {vss be} 0 -202 -198 vss]
    list [microns [dict get $drawn be]] [microns [dict get $drawn vss]]
} -result {{0.800 -200.200 1.200 -199.200} {0.000 -202.000 0.400 -198.000}}

test trunks-metal4-across {} -body {
    refused {ml::trunks: a metal4 wire of net 'be' does not end left of its trunk} \
        ml::trunks {{be {-20 -210.2 1.2 -209.8} m4}} {vss be} 0 -212 -208 vss
} -result refused

# ml::group

test group-internal-net {} -body {
    set drawn [ml::group p 0 -120 20 {
        {pfet_01v8_lvt {w 2 l 0.35 nf 1} dn ps q}
        {pfet_01v8_lvt {w 8 l 1 nf 2} vbp vdd ps}
    } sky130A left {local {ps q} internal ps tie 1}]
    lsort [lmap terminal [dict get $drawn terminals] {lindex $terminal 0}]
} -result {dn q vbp vdd}

test group-internal-net-apart {} -body {
    set drawn [ml::group p 40 -120 20 {
        {pfet_01v8_lvt {w 2 l 0.35 nf 1} dn ps q}
        {pfet_01v8_lvt {w 4 l 1 nf 2} vbp q ps}
    } sky130A left {local {q ps} internal ps}]
    llength [lsearch -all -index 0 [dict get $drawn terminals] ps]
} -result 2

# ml::mirror_rows

test mirror_rows-one-mid-strap {} -body {
    set drawn [ml::mirror_rows n 0 -160 7.2 {nfet_01v8_lvt {w 12 l 1 nf 6}} \
        {nfet_01v8_lvt {w 2 l 0.5 nf 1}} {vbn vss sn vcn vint} sky130A]
    set nets [lmap terminal [dict get $drawn terminals] {lindex $terminal 0}]
    list [llength [lsearch -all -exact $nets sn]] [llength [lsearch -all -exact $nets vbn]] \
        [llength [lsearch -all -exact $nets vint]]
} -result {1 2 1}

# room for three fingers a row, so rows of two
test mirror_rows-even-rows {} -body {
    set drawn [ml::mirror_rows n 20 -160 6 {nfet_01v8_lvt {w 12 l 1 nf 6}} \
        {nfet_01v8_lvt {w 2 l 0.5 nf 1}} {vbn vss sn vcn vint} sky130A]
    set nets [lmap terminal [dict get $drawn terminals] {lindex $terminal 0}]
    llength [lsearch -all -exact $nets vbn]
} -result 3

test mirror_rows-rows-of-one {} -body {
    refused {ml::mirror_rows: two fingers of nfet_01v8_lvt do not fit beside the cascode on a row 4.0 um wide} \
        ml::mirror_rows n 40 -160 4.0 {nfet_01v8_lvt {w 4 l 1 nf 2}} \
        {nfet_01v8_lvt {w 2 l 0.5 nf 1}} {vbn vss sn vcn vint} sky130A
} -result refused

# ml::switched_source

set small_n {
    -polarity n -mirror {w 4 l 1 nf 2} -cascode {w 2 l 0.5} -steer {w 2 l 0.5}
    -switch {w 1 l 0.35} -clamp {w 1 l 0.5}
}
set small_p {
    -polarity p -mirror {w 4 l 1 nf 2} -cascode {w 2 l 0.5} -steer {w 2 l 0.5}
    -switch {w 2 l 0.35} -clamp {w 1 l 0.8}
}

test switched_source-missing-polarity {} -body {
    refused {ml::switched_source: -polarity is missing} ml::switched_source {*}[lrange $small_n 2 end]
} -result refused

test switched_source-missing-mirror {} -body {
    refused {ml::switched_source: -mirror is missing} ml::switched_source -polarity n
} -result refused

test switched_source-missing-clamp-p {} -body {
    refused {ml::switched_source: -clamp is missing} ml::switched_source {*}[lrange $small_p 0 end-2]
} -result refused

test switched_source-unknown-polarity {} -body {
    refused {ml::switched_source: -polarity 'x' is unknown*} ml::switched_source {*}$small_n -polarity x
} -result refused

test switched_source-garbled-mirror {} -body {
    refused {ml::switched_source: -mirror width is not a number: 'wide'} \
        ml::switched_source {*}$small_n -mirror {w wide l 1}
} -result refused

test switched_source-garbled-size {} -body {
    refused {ml::switched_source: -steer needs a size*} ml::switched_source {*}$small_n -steer {w 2 l}
} -result refused

test switched_source-unknown-field {} -body {
    refused {ml::switched_source: -steer has an unknown field 'm'*} ml::switched_source {*}$small_n -steer {w 2 l 1 m 2}
} -result refused

test switched_source-switch-length-under {} -body {
    refused {ml::switched_source: -switch length 0.34 um is out of range for pfet_01v8_lvt*} \
        ml::switched_source {*}$small_n -switch {w 1 l 0.34}
} -result refused

test switched_source-clamp-length-under {} -body {
    refused {ml::switched_source: -clamp length 0.49 um is out of range for nfet_03v3_nvt*} \
        ml::switched_source {*}$small_n -clamp {w 1 l 0.49}
} -result refused

test switched_source-clamp-no-bin {} -body {
    refused {ml::switched_source: -clamp length 0.7 um has no nfet_03v3_nvt model bin*} \
        ml::switched_source {*}$small_n -clamp {w 1 l 0.7}
} -result refused

test switched_source-mirror-width-under {} -body {
    refused {ml::switched_source: -mirror width 0.41 um over 1 finger(s) is out of range*} \
        ml::switched_source {*}$small_n -mirror {w 0.41 l 1}
} -result refused

test switched_source-p-switch-length-under {} -body {
    refused {ml::switched_source: -switch length 0.15 um is out of range for pfet_01v8_lvt*} \
        ml::switched_source {*}$small_p -switch {w 1 l 0.15}
} -result refused

test switched_source-no-inverter {} -body {
    refused {ml::switched_source: unknown option '-invp'*} ml::switched_source {*}$small_p -invp {w 1 l 0.35}
} -result refused

test switched_source-nokit {} -body {
    refused {ml::switched_source: -kit 'nokit' is not supported*} ml::switched_source {*}$small_n -kit nokit
} -result refused

test switched_source-good-n {} -body {
    set drawn [ml::switched_source {*}$small_n -at {0 60}]
    list [dict get $drawn ports] [lsort [dict keys [dict get $drawn trunks]]]
} -result {{vdd vss vbn vcn vcln vbp dn vint} {dn q sn vbn vbp vcln vcn vdd vint vss}}

test switched_source-left-under {} -body {
    refused {ml::switched_source: -left 4.9 is out of range*} ml::switched_source {*}$small_n -left 4.9
} -result refused

test switched_source-split-garbled {} -body {
    refused {ml::switched_source: -split is not a whole number: 'half'} ml::switched_source {*}$small_n -split half
} -result refused

test switched_source-slot-missing {} -body {
    refused {ml::trunks: no trunk for net 'q'} \
        ml::switched_source {*}$small_n -at {0 120} -slots {vdd vss vbn vcn vcln vbp dn vint sn ps}
} -result refused

test switched_source-narrow {} -body {
    refused {ml::mirror_rows: a finger of nfet_01v8_lvt does not fit beside the cascode on a row 5.0 um wide} \
        ml::switched_source {*}$small_n -at {0 140} -left 5 -mirror {w 4 l 5}
} -result refused

test switched_source-split-none {} -body {
    refused {ml::switched_source: -split 0 is out of range (1 to 100)} ml::switched_source {*}$small_n -split 0
} -result refused

test switched_source-split {} -body {
    set drawn [ml::switched_source {*}$small_n -at {0 160} -split 1 -left 5 -right 5 \
        -slots {vss {} vint vdd vbn vcn vcln vbp dn sn ps q}]
    lassign [dict get $drawn trunks vss] x0 -> x1
    lassign [dict get $drawn trunks vint] v0
    list [microns [list $x0 $x1 $v0]] [expr {[lindex [dict get $drawn bbox] 0] < 0}]
} -result {{0.000 0.400 1.600} 1}

test switched_source-rise {} -body {
    set drawn [ml::switched_source {*}$small_n -at {0 200} -split 1 -rise 5]
    lassign [dict get $drawn outline] -> left -> right
    format %.3f [expr {[lindex $right 1] - [lindex $left 1]}]
} -result 5.000

test switched_source-good-p {} -body {
    set drawn [ml::switched_source {*}$small_p -at {60 60}]
    list [dict get $drawn ports] [lsort [dict keys [dict get $drawn trunks]]]
} -result {{vdd vss vbp vcp vclp vbn up vint} {ns snp up vbn vbp vclp vcp vdd vint vss}}

# the switched cascode gate and the shield

set logic {
    -inverter_p {w 1 l 0.35} -inverter_n {w 0.42 l 0.15} -delay_p {w 1 l 1} -delay_n {w 0.42 l 1}
    -gate_up {w 2 l 0.35} -gate_down {w 1 l 0.15}
}
set switched_n [concat [lreplace $small_n end end {w 2 l 0.5}] $logic [list -dummy {w 0.5 l 0.35}]]
set switched_p [concat [lreplace $small_p end end {w 1 l 0.5}] $logic [list -dummy {w 1 l 0.35}]]

test switched_source-logic-missing {} -body {
    refused {ml::switched_source: -dummy is missing (a switched cascode gate takes -dummy, -inverter_p, *)} \
        ml::switched_source {*}$small_n -inverter_p {w 1 l 0.35}
} -result refused

test switched_source-logic-one-short {} -body {
    refused {ml::switched_source: -gate_down is missing*} \
        ml::switched_source {*}$small_n {*}[lrange $logic 0 end-2] -dummy {w 0.5 l 0.35}
} -result refused

test switched_source-dummy-missing {} -body {
    refused {ml::switched_source: -dummy is missing (a switched cascode gate takes -dummy, -inverter_p, -inverter_n, -delay_p, -delay_n, -gate_up, -gate_down)} \
        ml::switched_source {*}$small_n {*}$logic
} -result refused

test switched_source-dummy-garbled {} -body {
    refused {ml::switched_source: -dummy width is not a number: 'half'} \
        ml::switched_source {*}$switched_n -dummy {w half l 0.35}
} -result refused

test switched_source-dummy-length-under-n {} -body {
    refused {ml::switched_source: -dummy length 0.14 um is out of range for nfet_01v8_lvt*} \
        ml::switched_source {*}$switched_n -dummy {w 0.5 l 0.14}
} -result refused

test switched_source-dummy-length-under-p {} -body {
    refused {ml::switched_source: -dummy length 0.34 um is out of range for pfet_01v8_lvt*} \
        ml::switched_source {*}$switched_p -dummy {w 1 l 0.34}
} -result refused

test switched_source-no-steering-logic {} -body {
    refused {ml::switched_source: unknown option '-steer_up'*} \
        ml::switched_source {*}$switched_n -steer_up {w 2 l 0.35}
} -result refused

test switched_source-shield-garbled {} -body {
    refused {ml::switched_source: -shield width is not a number: 'wide'} \
        ml::switched_source {*}$switched_n -shield {w wide l 4}
} -result refused

test switched_source-gate-up-garbled {} -body {
    refused {ml::switched_source: -gate_up needs a size*} ml::switched_source {*}$switched_n -gate_up {w 2 l}
} -result refused

test switched_source-delay-n-garbled {} -body {
    refused {ml::switched_source: -delay_n finger count is not a whole number: 'two'} \
        ml::switched_source {*}$switched_n -delay_n {w 0.42 l 1 nf two}
} -result refused

test switched_source-gate-down-length-under {} -body {
    refused {ml::switched_source: -gate_down length 0.14 um is out of range for nfet_01v8_lvt*} \
        ml::switched_source {*}$switched_n -gate_down {w 1 l 0.14}
} -result refused

test switched_source-inverter-p-width-under {} -body {
    refused {ml::switched_source: -inverter_p width 0.41 um over 1 finger(s) is out of range*} \
        ml::switched_source {*}$switched_n -inverter_p {w 0.41 l 0.35}
} -result refused

test switched_source-delay-p-length-over {} -body {
    refused {ml::switched_source: -delay_p length 20.01 um is out of range for pfet_01v8_lvt*} \
        ml::switched_source {*}$switched_n -delay_p {w 1 l 20.01}
} -result refused

test switched_source-shield-length-under {} -body {
    refused {ml::switched_source: -shield length 0.14 um is out of range for nfet_01v8_lvt*} \
        ml::switched_source {*}$switched_n -shield {w 4 l 0.14}
} -result refused

test switched_source-switched-clamp-is-lvt {} -body {
    refused {ml::switched_source: -clamp length 0.14 um is out of range for nfet_01v8_lvt*} \
        ml::switched_source {*}$switched_n -clamp {w 1 l 0.14}
} -result refused

test switched_source-switched-p-clamp-is-lvt {} -body {
    refused {ml::switched_source: -clamp length 0.34 um is out of range for pfet_01v8_lvt*} \
        ml::switched_source {*}$switched_p -clamp {w 1 l 0.34}
} -result refused

test switched_source-switched-n-switch-is-n {} -body {
    refused {ml::switched_source: -switch length 0.14 um is out of range for nfet_01v8_lvt*} \
        ml::switched_source {*}$switched_n -switch {w 1 l 0.14}
} -result refused

test switched_source-switched-p-switch-is-p {} -body {
    refused {ml::switched_source: -switch length 0.34 um is out of range for pfet_01v8_lvt*} \
        ml::switched_source {*}$switched_p -switch {w 2 l 0.34}
} -result refused

test switched_source-shield-split {} -body {
    refused {ml::switched_source: -split 1 leaves mirror fingers off the rows*} \
        ml::switched_source {*}$switched_n -shield {w 4 l 1} -split 1
} -result refused

test switched_source-switched-nokit {} -body {
    refused {ml::switched_source: -kit 'nokit' is not supported*} \
        ml::switched_source {*}$switched_n -shield {w 4 l 1} -kit nokit
} -result refused

test switched_source-good-switched-n {} -body {
    set drawn [ml::switched_source {*}$switched_n -shield {w 4 l 1} -at {0 260}]
    list [dict get $drawn ports] [lsort [dict keys [dict get $drawn trunks]]]
} -result {{vdd vss vbn vcn vcs vbp dn vint} {a b c dn gn ps sd sn vbn vbp vcn vcs vdd vint vss}}

test switched_source-good-switched-p {} -body {
    set drawn [ml::switched_source {*}$switched_p -at {60 260}]
    list [dict get $drawn ports] [lsort [dict keys [dict get $drawn trunks]]]
} -result {{vdd vss vbp vcp vcsp vbn up vint} {a b c gp ns sd snp up vbn vbp vcp vcsp vdd vint vss}}

# The switch and the clamp lead the n group, so q stays between them where
# they share a shelf and takes a trunk where they do not.
test switched_source-clamp-node-apart {} -body {
    lmap right {100 5} x {0 60} {
        set drawn [ml::switched_source {*}$switched_n -shield {w 4 l 1} -clamp {w 8 l 4 nf 2} \
            -right $right -at [list $x 340]]
        dict exists [dict get $drawn trunks] q
    }
} -result {0 1}
