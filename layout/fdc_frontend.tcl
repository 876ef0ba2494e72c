lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mystic_lattice

ml::run [info script] fdc_frontend {
    # Subcells go up one after another on one line of trunks, each as low
    # as its outline allows, so that they interlock and a net that two
    # cells share continues in metal3 on its own slot.  A rect of the
    # outline keeps 1.3 um, over the kit's 1.27 um between two n wells,
    # from every rect placed before it that it overlaps in x within the
    # same distance.
    set placed {}
    set taken {}
    foreach cell {fdc_bias fdc_isrc_n fdc_isrc_p} {
        set view [ml::subcell $root $cell]
        set rects [lmap rect [dict values [dict get $view outline]] {
            if {[llength $rect] != 4} continue
            set rect
        }]
        if {![llength $rects]} {
            set rects [list [dict get $view bbox]]
        }
        set dy [expr {-[lindex [dict get $view bbox] 1]}]
        if {[llength $taken]} {
            set dy -1e9
            foreach rect $rects {
                lassign $rect x0 y0 x1
                foreach other $taken {
                    lassign $other u0 -> u1 v1
                    if {$x0 < $u1 + 1.3 && $u0 < $x1 + 1.3} {
                        set dy [expr {max($dy, $v1 + 1.3 - $y0)}]
                    }
                }
            }
        }
        set dy [ml::snap $dy]
        box values 0 0 0 0
        getcell $cell child 0 0 parent 0 [ml::um $dy]
        dict set placed $cell [dict create dy $dy pins [dict get $view pins] routes [dict get $view routes]]
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            lappend taken [list $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]]
        }
    }

    # top net: subcell ports it joins
    set nets {
        vdd   {fdc_bias vdd fdc_isrc_n vdd fdc_isrc_p vdd}
        vss   {fdc_bias vss fdc_isrc_n vss fdc_isrc_p vss}
        ibias {fdc_bias ibias fdc_isrc_n vbn fdc_isrc_p vbn}
        up    {fdc_isrc_p up}
        dn    {fdc_isrc_n dn}
        vint  {fdc_isrc_n vint fdc_isrc_p vint}
        vbp   {fdc_bias vbp fdc_isrc_p vbp}
        vbs   {fdc_bias vbs fdc_isrc_n vbp}
        vcn   {fdc_bias vcn fdc_isrc_n vcn}
        vcs   {fdc_bias vcs fdc_isrc_n vcs}
        vcp   {fdc_bias vcp fdc_isrc_p vcp}
        vclp  {fdc_bias vclp fdc_isrc_p vclp}
    }

    # one metal3 line over the trunks of each net
    set ports {vdd vss ibias up dn vint}
    set lines {}
    foreach {net joined} $nets {
        set rects {}
        foreach {cell port} $joined {
            set view [dict get $placed $cell]
            lassign [lindex [dict get $view pins $port] 1] px0 py0 px1 py1
            set dy [dict get $view dy]
            lappend rects [list $px0 [expr {$py0 + $dy}] $px1 [expr {$py1 + $dy}]]
        }
        set line [ml::union {*}$rects]
        foreach rect $rects {
            if {[lindex $rect 0] != [lindex $line 0] || [lindex $rect 2] != [lindex $line 2]} {
                error "the trunks of $net are not on one slot in [dict keys $placed]"
            }
        }
        ml::rect m3 $line
        lappend lines $net $line
        if {$net in $ports} {
            ml::pin $net m3 $line [expr {[lsearch $ports $net] + 1}]
        }
    }

    # The slot lists are matched by hand, so check that no two nets meet
    # on a slot: the lines above and the trunks of the cells' inner nets
    # keep 0.3 um apart wherever they share one.
    set ported {}
    foreach {net joined} $nets {
        foreach {cell port} $joined {
            dict set ported $cell $port $net
        }
    }
    dict for {cell view} $placed {
        foreach {net rect} [dict get $view routes] {
            if {![dict exists $ported $cell $net]} {
                lassign $rect x0 y0 x1 y1
                set dy [dict get $view dy]
                lappend lines $cell/$net [list $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]]
            }
        }
    }
    foreach {net rect} $lines {
        lassign $rect x0 y0 -> y1
        foreach {other span} $lines {
            lassign $span u0 v0 -> v1
            if {$net ne $other && abs($x0 - $u0) < 0.01 && $y0 < $v1 + 0.3 && $v0 < $y1 + 0.3} {
                error "$net and $other meet on the slot at x = $x0 um"
            }
        }
    }
}
