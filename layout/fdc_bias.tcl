lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mystic_lattice

ml::run [info script] fdc_bias {
    # Each mirror family keeps one finger width, 8.5 um for p0, pcb, pcs, psf
    # and the I_p mirror and 10 um for n0, nf, ncbp, nsk and the I_n mirror,
    # so that every mirror ratio is a ratio of finger counts.
    # device: widest finger, gate, source, drain; resistor: -, its two ends
    set pmos {
        p0   8.5 vbp  vdd  vbp
        pcb  8.5 vbp  vdd  vcn
        pcs  8.5 vbp  vdd  vcr
        psf  8.5 vbp  vdd  vclp
        ccp  10  vcp  vdd  vdd
        cclp 10  vclp vdd  vdd
        mcbp 5   vcp  rcbp vcp
        bld  4   bd   vdd  be
        bld  4   bd   vdd  bd
        bp   5   be   vdd  vcs
    }
    # The resistors and the small devices take the bottom shelves right of
    # the trunks, which keeps their inner nets low (see the slots below),
    # and the native rides on the end of the shelf of small devices.
    set nmos {
        rcb  -   rcb   vss  {}
        rcs  -   rcs   vss  {}
        rcbp -   vdd   rcbp {}
        rclp -   vdd   rclp {}
        rms  -   vbp   vbs  {}
        bs   12  ibias vss  vcs
        mcb  5   vcn   rcb  vcn
        mcs  10  vcr   rcs  vcr
        bin  10  vcr   bt   be
        bin  10  vcs   bt   bd
        ncrp 10  vclp  rclp vclp
        ncbp 10  ibias vss  vcp
        nsk  10  ibias vss  rclp
        n0   10  ibias vss  ibias
        nf   10  ibias vss  vbp
    }
    # The buffer tail rides with the decaps, which keeps the right column
    # about as low as the left one.
    set bottom {
        ccn  10  vcn   vss  vss
        ccs  10  vcs   vss  vss
        ccr  10  vcr   vss  vss
        bt   10  ibias vss  bt
    }

    # Trunk slots are shared by the cells of fdc_frontend, which interlocks
    # them on one line of trunks.  Nets the cells share keep one slot.  The
    # inner nets of fdc_bias share slots with those of fdc_isrc_p, which
    # never comes level with it.  Those that end low in fdc_bias also share
    # with the inner nets of fdc_isrc_n, whose trunks start above them; be,
    # bd and rcbp reach the top shelf of the p devices and keep slots of
    # their own.  fdc_frontend stops the build if two nets meet on a slot.
    # vint runs between vss and vdd, and the control nets up and dn take the
    # slots after vdd, which the groups right of the trunks reach without
    # passing vint; no group left of the trunks carries one of them in
    # fdc_frontend.
    set slots {vbp ibias vcn vcs vcp vclp rcb rcs rclp vcr bt {} {} vss {} vdd be {} bd rcbp vbs}
    set groups {}
    foreach {type devices} [list p $pmos n $nmos b $bottom] {
        set items {}
        foreach {name widest gate source drain} $devices {
            if {$widest eq "-"} {
                lappend items [list resistor [dict get $sizes $name] $gate $source]
            } else {
                lappend items [list [ml::kind $sizes $name] [ml::fingers $sizes $name $widest] $gate $source $drain]
            }
        }
        dict set groups $type $items
    }

    # The decaps and bt left of the trunks with the p devices over them,
    # the resistors and the other n devices right of them
    set lower [ml::group n -0.4 0 125 [dict get $groups b] sky130A right]
    set top [expr {[lindex [dict get $lower bbox] 3] + 1.0}]
    set left [ml::group p -0.4 $top 130 [dict get $groups p] sky130A right]
    # The right column's shelves take RCS, the longest resistor, in one
    # piece, rounded up to whole micrometres with one to spare.
    set rcs [ml::piece_shape [dict create kind resistor size [dict get $sizes rcs] nets {rcs vss}]]
    set shelf [expr {max(45.0, ceil([dict get $rcs width]) + 1.0)}]
    set right [ml::group n [expr {[llength $slots] * 0.8 + 0.4}] 0 $shelf [dict get $groups n] sky130A left]
    set column [ml::union [dict get $left bbox] [dict get $lower bbox]]

    # The Miller capacitor is taller than the decaps and nothing may lie
    # under its body, so it goes on top of the p devices at their left end.
    # fdc_frontend sets it beside the mirror rows of fdc_isrc_n, which are
    # narrower than the columns of this cell.
    set size [dict get $sizes cc]
    lassign $column x0 -> -> y1
    set miller [ml::capacitor -w [dict get $size w] -l [dict get $size l] -at [list $x0 [expr {$y1 + 1.5}]]]

    # The plates come down in metal4 and over the p devices to the trunks,
    # at heights that the metal4 of the groups right of the trunks leaves
    # free: the bottom plate (vcs) from the generator's strip, the top plate
    # (be) from under the body and below vcs, which keeps it clear of the
    # strip.  Both stay under the top of the p devices and of the right
    # column, where the cell above starts its own metal4.
    set terminals [concat [dict get $left terminals] [dict get $lower terminals] [dict get $right terminals]]
    set busy [lmap terminal [dict get $right terminals] {
        lassign $terminal net rect
        list [lsearch $slots $net] [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
    }]
    lassign [dict get $miller bottom] bx0 by0 bx1 by1
    lassign [dict get $miller top] tx0 ty0 tx1 ty1
    set y [expr {min($y1, [lindex [dict get $right bbox] 3]) - 0.6}]
    foreach net {vcs be} {
        set slot [lsearch $slots $net]
        set y [ml::snap $y]
        while {[llength [lmap entry $busy {
            lassign $entry other level
            if {$other > $slot || abs($level - $y) >= 0.7} continue
            set entry
        }]]} {
            set y [ml::snap [expr {$y - 0.05}]]
        }
        if {$net eq "vcs"} {
            ml::rect m4 [list $bx0 [expr {$y - 0.2}] $bx1 $by0]
            ml::rect m4 [list $bx0 [expr {$y - 0.2}] [expr {$bx1 + 0.6}] [expr {$y + 0.2}]]
        } else {
            set stub [expr {$tx1 - 1.0}]
            ml::rect m4 [list [expr {$stub - 0.2}] [expr {$y - 0.2}] [expr {$stub + 0.2}] $ty0]
            ml::rect m4 [list [expr {$stub - 0.2}] [expr {$y - 0.2}] [expr {$bx1 + 0.6}] [expr {$y + 0.2}]]
        }
        lappend terminals [list $net [list $bx1 [expr {$y - 0.2}] [expr {$bx1 + 0.6}] [expr {$y + 0.2}]] m4]
        set y [expr {$y - 0.7}]
    }

    set ml::outline [dict create left $column right [dict get $right bbox] miller [dict get $miller bbox]]

    # trunks and ports
    lassign [ml::union $column [dict get $right bbox]] x0 y0 x1 y1
    set ports {vdd vss ibias vbp vcn vcs vcp vclp vbs}
    set trunks [ml::trunks $terminals $slots 0 $y0 $y1 $ports]
    set index 0
    foreach net $ports {
        ml::pin $net m3 [dict get $trunks $net] [incr index]
    }
}
