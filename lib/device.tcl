# Gate contacts of the generator stay off (topc 0 botc 0): the cell is then
# symmetric about its origin, and the source and drain columns can run down
# in metal1 past the gate to their metal2 straps, even columns to the
# source strap and odd columns to the drain strap.  ends can bring either
# set out otherwise: {pads ?y?} stops at a via on each column with no
# strap, {tie y} runs the metal1 down to a tap at y, and none leaves the
# columns as they are.  ends may also give contact windows (ml::mos_body);
# the device is then drawn here, not by the kit, and has no cell.
proc ml::mos {kind w l nf x y {ends {}}} {
    set finger [finger_width $w $nf]
    if {[dict exists $ends windows]} {
        mos_body $kind $finger $l $nf $x $y [dict get $ends windows]
        set name {}
    } else {
        set name [kit_cell $kind [list w $finger l $l nf $nf] \
            {m 1 guard 0 topc 0 botc 0 viasrc 100 viadrn 100 viagate 0 full_metal 1}]
        box values 0 0 0 0
        getcell $name child 0 0 parent [um $x] [um $y]
    }

    set pitch [expr {$l + 0.29}]
    set half [expr {$finger / 2.0}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [snap [expr {$left + $k * $pitch}]]
    }

    # gate bar
    set first [expr {[lindex $columns 0] + 0.145}]
    set last [expr {[lindex $columns end] - 0.145}]
    if {$last - $first < 0.33} {
        set middle [expr {($first + $last) / 2.0}]
        set first [expr {$middle - 0.165}]
        set last [expr {$middle + 0.165}]
    }
    set top [expr {$y + $half}]
    rect poly [list $first [expr {$top + 0.13}] $last [expr {$top + 0.49}]]
    rect li [list $first [expr {$top + 0.24}] $last [expr {$top + 0.41}]]
    rect m1 [list [expr {$first + 0.02}] [expr {$top + 0.21}] [expr {$last - 0.02}] [expr {$top + 0.44}]]
    rect mcon [list [expr {$first + 0.08}] [expr {$top + 0.24}] [expr {$last - 0.08}] [expr {$top + 0.41}]]
    rect pc [list [expr {$first + 0.08}] [expr {$top + 0.24}] [expr {$last - 0.08}] [expr {$top + 0.41}]]
    set gx [expr {$last - 0.18}]
    set gy [expr {$top + 0.34}]
    via1 $gx $gy
    set right [expr {[lindex $columns end] + 0.145}]
    set gate [list [expr {$gx - 0.16}] [expr {$gy - 0.13}] [expr {max($right, $gx + 0.16)}] [expr {$gy + 0.13}]]
    rect m2 $gate

    # source and drain straps
    set bottom [expr {$y - $half}]
    set levels [dict create source [expr {$bottom - 0.4}] drain [expr {$bottom - 1.1}]]
    set result [dict create gate $gate cell $name bottom $bottom top $top]
    foreach end {source drain} first {0 1} {
        set spec [expr {[dict exists $ends $end] ? [dict get $ends $end] : "strap"}]
        lassign $spec mode level
        if {$level eq ""} {
            set level [dict get $levels $end]
        }
        set own {}
        for {set k $first} {$k < [llength $columns]} {incr k 2} {
            lappend own [lindex $columns $k]
        }
        dict set result columns $end $own
        dict set result $end {}
        switch -- $mode {
            strap - pads {
                foreach column $own {
                    rect m1 [list [expr {$column - 0.115}] [expr {$level - 0.16}] [expr {$column + 0.115}] $bottom]
                    via1 $column $level
                }
                if {$mode eq "strap"} {
                    set strap [list [expr {[lindex $own 0] - 0.16}] [expr {$level - 0.13}] \
                                    [expr {[lindex $own end] + 0.16}] [expr {$level + 0.13}]]
                    rect m2 $strap
                    dict set result $end $strap
                }
            }
            tie {
                foreach column $own {
                    rect m1 [list [expr {$column - 0.115}] $level [expr {$column + 0.115}] $bottom]
                }
            }
            none {}
            default {
                error "ml::mos: unknown way out '$mode' for the $end columns"
            }
        }
        dict set result levels $end $level
    }

    set extent [list [expr {[lindex $columns 0] - 0.145}] [expr {[dict get $levels drain] - 0.16}] \
                     [expr {max($right, [lindex $gate 2])}] [expr {$top + 0.5}]]
    dict set result bbox $extent
    return $result
}

# Gates, diffusion and contacts of nf fingers centred at x y, as the kit's
# generator lays them out.  windows maps source (even columns) or drain
# (odd columns) to the ends, bottom or top, where those columns keep
# contacts, each one cut long; the rest of each such column is bare
# diffusion, which keeps its local interconnect and metal1 away from the
# gates and the columns on either side.  Only for terminals that sit in
# saturation: the current then runs along up to the whole column in
# diffusion.
proc ml::mos_body {kind finger l nf x y windows} {
    switch -- $kind {
        pfet_01v8_lvt { lassign {pdiff pdiffc pmoslvt} diffusion contact gate }
        nfet_01v8_lvt { lassign {ndiff ndiffc nmoslvt} diffusion contact gate }
        default { error "ml::mos_body: no drawing for $kind" }
    }
    set pitch [expr {$l + 0.29}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    set bottom [expr {$y - $finger / 2.0}]
    set top [expr {$y + $finger / 2.0}]
    set width [mos_width $l $nf]
    rect $diffusion [list [expr {$left - 0.145}] $bottom [expr {$left - 0.145 + $width}] $top]
    if {$kind eq "pfet_01v8_lvt"} {
        rect nwell [grow [list [expr {$left - 0.145}] $bottom [expr {$left - 0.145 + $width}] $top] 0.18]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x0 [expr {$left + $k * $pitch + 0.145}]
        set x1 [expr {$x0 + $l}]
        rect poly [list $x0 $top $x1 [expr {$top + 0.13}]]
        rect poly [list $x0 [expr {$bottom - 0.13}] $x1 $bottom]
        rect $gate [list $x0 $bottom $x1 $top]
    }

    # contacts, full height or in windows
    for {set k 0} {$k <= $nf} {incr k} {
        set column [snap [expr {$left + $k * $pitch}]]
        set spans [list [list [expr {$bottom + 0.06}] [expr {$top - 0.06}]]]
        set end [expr {$k % 2 ? "drain" : "source"}]
        if {[dict exists $windows $end]} {
            set spans {}
            foreach place [dict get $windows $end] {
                switch -- $place {
                    bottom { lappend spans [list [expr {$bottom + 0.06}] [expr {$bottom + 0.42}]] }
                    top    { lappend spans [list [expr {$top - 0.42}] [expr {$top - 0.06}]] }
                    default { error "ml::mos_body: no window at '$place'" }
                }
            }
        }
        foreach span $spans {
            lassign $span low high
            rect $contact [list [expr {$column - 0.085}] $low [expr {$column + 0.085}] $high]
            rect li [list [expr {$column - 0.085}] [expr {$low - 0.08}] [expr {$column + 0.085}] [expr {$high + 0.08}]]
            rect mcon [list [expr {$column - 0.085}] $low [expr {$column + 0.085}] $high]
            rect m1 [list [expr {$column - 0.115}] [expr {$low - 0.06}] [expr {$column + 0.115}] [expr {$high + 0.06}]]
        }
    }
}

# Height of a device drawn by ml::mos, from its lowest strap to its gate bar.
proc ml::mos_height {w nf} {
    return [expr {[finger_width $w $nf] + 1.76}]
}

proc ml::mos_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Place ml::mos with the lower-left corner of its extent at x y.
proc ml::mos_at {kind size x y {ends {}}} {
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set finger [finger_width $w $nf]
    set cx [snap [expr {$x + [mos_width $l $nf] / 2.0}]]
    set cy [snap [expr {$y + 1.26 + $finger / 2.0}]]
    return [mos $kind $w $l $nf $cx $cy $ends]
}

# Bring each terminal strap out to a vertical metal3 trunk of its net, one
# slot every 0.8 um from x; an empty name leaves its slot free.  A strap that
# ends left of its trunk comes over in metal2.  One that starts right of it
# climbs to metal4 at its left end, so that groups on both sides of the
# trunks can use the same heights.  A terminal {net rect m4} is a metal4
# wire that ends left of its trunk and drops onto it.  Trunks of the nets
# in full run from y0 to y1, the others only along their own straps.
proc ml::trunks {terminals nets x y0 y1 {full *}} {
    variable routes
    set slots {}
    set k 0
    foreach net $nets {
        if {$net ne ""} {
            dict set slots $net [snap [expr {$x + 0.2 + $k * 0.8}]]
        }
        incr k
    }

    set levels {}
    foreach terminal $terminals {
        lassign $terminal net rect layer
        if {![dict exists $slots $net]} {
            error "ml::trunks: no trunk for net '$net'"
        }
        set tx [dict get $slots $net]
        lassign $rect x0 ry0 x1 ry1
        set ty [snap [expr {($ry0 + $ry1) / 2.0}]]
        if {$layer eq "m4"} {
            if {$x1 > $tx - 0.2} {
                error "ml::trunks: a metal4 wire of net '$net' does not end left of its trunk"
            }
            rect m4 [list $x1 [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]]
            via3 $tx $ty
        } elseif {$x1 <= $tx} {
            rect m2 [list $x1 [expr {$ty - 0.13}] [expr {$tx + 0.185}] [expr {$ty + 0.13}]]
            via2 $tx $ty
        } elseif {$x0 >= $tx} {
            set sx [snap [expr {$x0 + 0.2}]]
            via2 $sx $ty
            via3 $sx $ty
            rect m3 [list [expr {$sx - 0.2}] [expr {$ty - 0.2}] [expr {$sx + 0.5}] [expr {$ty + 0.2}]]
            rect m4 [list [expr {$tx - 0.2}] [expr {$ty - 0.2}] $sx [expr {$ty + 0.2}]]
            via3 $tx $ty
        } else {
            error "ml::trunks: a strap of net '$net' lies across its trunk"
        }
        dict lappend levels $net $ty
    }

    set result {}
    dict for {net tx} $slots {
        if {$full eq "*" || $net in $full} {
            set low $y0
            set high $y1
        } elseif {[dict exists $levels $net]} {
            set low [expr {[tcl::mathfunc::min {*}[dict get $levels $net]] - 0.2}]
            set high [expr {max([tcl::mathfunc::max {*}[dict get $levels $net]] + 0.2, $low + 1.0)}]
        } else {
            continue
        }
        set rect [list [expr {$tx - 0.2}] $low [expr {$tx + 0.2}] $high]
        rect m3 $rect
        dict set result $net $rect
        lappend routes $net $rect
    }
    return $result
}

# A metal2 stub on the bottom side of a guard ring, at its right or left end.
proc ml::ring_terminal {ring {side right}} {
    lassign [dict get $ring sides bottom] x0 y0 x1 y1
    set y [snap [expr {($y0 + $y1) / 2.0}]]
    if {$side eq "right"} {
        set x [snap [expr {$x1 - 0.4}]]
        set stub [list [expr {$x - 0.16}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]]
    } else {
        set x [snap [expr {$x0 + 0.4}]]
        set stub [list $x0 [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]]
    }
    via1 $x $y
    rect m2 $stub
    return $stub
}

# Tap diffusion, li and metal1 over rect, with a contact strip down its
# middle that stops inset short of either end.
proc ml::tap_bar {type rect inset} {
    if {$type eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    rect $tap $rect
    rect li $rect
    rect m1 $rect
    lassign $rect x0 y0 x1 y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set middle [snap [expr {($y0 + $y1) / 2.0}]]
        set strip [list [expr {$x0 + $inset}] [expr {$middle - 0.085}] [expr {$x1 - $inset}] [expr {$middle + 0.085}]]
    } else {
        set middle [snap [expr {($x0 + $x1) / 2.0}]]
        set strip [list [expr {$middle - 0.085}] [expr {$y0 + $inset}] [expr {$middle + 0.085}] [expr {$y1 - $inset}]]
    }
    rect $contact $strip
    rect mcon $strip
}

# Shape of one piece on a shelf: its width, height, spacing to neighbours,
# strap levels {net offset ...} and diffusion span above its bottom.
proc ml::piece_shape {piece} {
    if {[dict get $piece kind] eq "resistor"} {
        # Resistors side by side keep 1.4 um apart, which holds the implant
        # the kit grows around each body 0.84 um from the next.  Each also
        # takes 0.12 um more at its right end, so that one that ends a shelf
        # keeps its implant 0.38 um (psdm.1) from the tap implant of the
        # ring.
        lassign [dict get $piece nets] a b
        set l [dict get $piece size l]
        set width [expr {2 * ([snap [expr {($l - 0.16) / 2.0}]] + 2.26) + 0.12}]
        return [dict create width $width height 1.16 space 1.4 \
            levels [list $a 0.16 $b 0.86] diffusion {}]
    }
    lassign [dict get $piece nets] gate source drain
    set l [dict get $piece size l]
    set nf [dict get $piece size nf]
    set finger [finger_width [dict get $piece size w] $nf]
    set space [expr {[string match *_03v3_* [dict get $piece kind]] ? 1.2 : 0.6}]
    set levels [list $drain 0.16 $source 0.86 $gate [expr {$finger + 1.6}]]
    if {[dict exists $piece tracked]} {
        set levels [lrange $levels 4 5]
    } elseif {[dict exists $piece tied]} {
        set levels [lreplace $levels 2 3]
    }
    return [dict create width [mos_width $l $nf] height [expr {$finger + 1.76}] space $space \
        levels $levels diffusion [list 1.26 [expr {1.26 + $finger}]]]
}

# Source and drain orders worth trying for a piece.  A local net goes on
# the odd columns, which are the fewer when nf is even and whose strap lies
# lowest; of two local nets the one earlier in routing's local list wins.
# A source on the ring net stays on the even columns when it can be tied.
proc ml::orders {nets routing tied} {
    lassign $nets gate source drain
    set swapped [list $gate $drain $source]
    set local [expr {[dict exists $routing local] ? [dict get $routing local] : {}}]
    set rank [lmap net [list $source $drain] {
        expr {$net in $local ? [lsearch -exact $local $net] : 1000}
    }]
    lassign $rank source_rank drain_rank
    if {$source_rank < $drain_rank} {
        return [list $swapped]
    }
    if {$drain_rank < 1000} {
        return [list $nets]
    }
    if {$tied ne ""} {
        if {$source eq $tied} {
            return [list $nets]
        }
        if {$drain eq $tied} {
            return [list $swapped]
        }
    }
    return [expr {$swapped eq $nets ? [list $nets] : [list $nets $swapped]}]
}

# Fill shelves of the given width from left to right with the items, in
# order; a device goes on over the next shelf with the fingers that do not
# fit.  Each piece is lifted above the shelf bottom until its straps keep
# 0.7 um from the straps of other nets on the shelf, since every strap runs
# on past its neighbours to the edge of the group.  routing is described at
# ml::group.
proc ml::shelves {items width {routing {}}} {
    set tie [expr {[dict exists $routing tie] ? [dict get $routing tie] : ""}]
    set tracked [expr {[dict exists $routing tracks] && [dict get $routing tracks]}]
    set shelves {}
    set shelf {}
    set used 0
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "resistor"} {
            lassign $item -> size a b
            set remaining 1
        } else {
            lassign $item -> size gate source drain windows
            set remaining [dict get $size nf]
            set finger [finger_width [dict get $size w] $remaining]
            set l [dict get $size l]
        }
        while {$remaining > 0} {
            if {$kind eq "resistor"} {
                set piece [dict create kind resistor size $size nets [list $a $b]]
                set count 1
            } else {
                set piece [dict create kind $kind nets [list $gate $source $drain] \
                    size [dict create w $finger l $l nf 1]]
                if {[llength $windows]} {
                    dict set piece windows $windows
                }
                if {$tracked} {
                    dict set piece tracked 1
                }
            }
            set start 0
            if {[llength $shelf]} {
                set space [dict get [piece_shape $piece] space]
                set start [expr {$used + max($space, [dict get [lindex $shelf end] space])}]
            }
            if {$kind ne "resistor"} {
                set count [expr {min($remaining, int(floor(($width - $start - 0.29) / ($l + 0.29) + 1e-9)))}]
                if {$count > 1} {
                    dict set piece size [dict create w [expr {$finger * $count}] l $l nf $count]
                }
            }
            set shape [piece_shape $piece]
            if {$count < 1 || $start + [dict get $shape width] > $width} {
                if {![llength $shelf]} {
                    error "ml::group: a piece of $kind does not fit on a shelf $width um wide"
                }
                lappend shelves [expr {$tracked ? [tracks $shelf] : $shelf}]
                set shelf {}
                set used 0
                continue
            }
            # source and drain change places only if that lifts the piece less
            set best {}
            set nets [dict get $piece nets]
            set tied [expr {[llength $shelves] ? "" : $tie}]
            if {$kind eq "resistor"} {
                set swapped [lreverse $nets]
                set trials [expr {$swapped eq $nets ? [list $nets] : [list $nets $swapped]}]
            } else {
                set trials [orders $nets $routing $tied]
            }
            foreach order $trials {
                set trial [dict replace $piece nets $order]
                if {$kind ne "resistor" && $tied ne "" && [lindex $order 1] eq $tied} {
                    dict set trial tied 1
                }
                set shape [piece_shape $trial]
                set dy [lift $shelf $shape]
                if {![llength $best] || $dy < [dict get $best dy]} {
                    set best [dict merge $trial $shape [dict create x $start dy $dy]]
                }
            }
            lappend shelf $best
            set used [expr {$start + [dict get $shape width]}]
            incr remaining -$count
        }
    }
    if {[llength $shelf]} {
        lappend shelves [expr {$tracked ? [tracks $shelf] : $shelf}]
    }
    return $shelves
}

# With routing's tracks set, the source and drain straps of a shelf lie on
# tracks under it, 0.7 um apart and one a net, which every piece reaches
# down its own columns; only the gate straps then lift pieces.  The pieces
# rise by what the tracks below the first two need.
proc ml::tracks {shelf} {
    set nets {}
    foreach piece $shelf {
        if {[dict get $piece kind] eq "resistor"} {
            error "ml::group: a shelf on tracks takes no resistor"
        }
        lassign [dict get $piece nets] -> source drain
        foreach end {drain source} net [list $drain $source] {
            if {!($end eq "source" && [dict exists $piece tied]) && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set base [snap [expr {max(0.0, 0.7 * ([llength $nets] - 2))}]]
    lmap piece $shelf {
        set dy [snap [expr {[dict get $piece dy] + $base}]]
        lassign [dict get $piece nets] -> source drain
        set levels {}
        foreach end {drain source} net [list $drain $source] {
            if {$end eq "source" && [dict exists $piece tied]} continue
            set offset [snap [expr {$base + 0.86 - 0.7 * [lsearch -exact $nets $net] - $dy}]]
            dict set piece tracks $end $offset
            lappend levels $net $offset
        }
        dict set piece levels [concat $levels [dict get $piece levels]]
        dict set piece dy $dy
        set piece
    }
}

proc ml::lift {shelf shape} {
    set dy 0.0
    while {1} {
        set clear 1
        foreach other $shelf {
            foreach {net offset} [dict get $shape levels] {
                foreach {theirs level} [dict get $other levels] {
                    set gap [expr {abs($dy + $offset - [dict get $other dy] - $level)}]
                    if {$gap < 0.7 - 1e-6 && !($net eq $theirs && $gap < 1e-6)} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} {
            return $dy
        }
        set dy [expr {$dy + 0.05}]
    }
}

# Heights of the shelves above the bottom of the group's content, and the
# tap rows between them.  Neighbouring shelves share a tap row where every
# diffusion stays within 14 um of a tap, inside the kit's 15 um latch-up
# distance.  A shelf of resistors alone has no diffusion: it needs no tap,
# and the shelf under it keeps the tap below.
proc ml::stack {shelves} {
    set level 0.0
    set below 1
    set bottoms {}
    set rows {}
    set count [llength $shelves]
    for {set i 0} {$i < $count} {incr i} {
        lappend bottoms $level
        lassign [reach [lindex $shelves $i]] top up -> bare
        set top [expr {$level + $top}]
        if {$i == $count - 1} {
            set level $top
            break
        }
        lassign [reach [lindex $shelves [expr {$i + 1}]]] -> -> down next_bare
        if {$bare} {
            set share 1
        } elseif {!$below || $up + 0.85 > 14.0} {
            set share 0
        } else {
            set share [expr {$next_bare || $down + 0.85 <= 14.0}]
        }
        if {$share} {
            set level [snap [expr {$top + 0.5}]]
            set below 0
        } else {
            lappend rows [snap [expr {$top + 0.4}]]
            set level [snap [expr {$top + 1.5}]]
            set below 1
        }
    }
    return [dict create bottoms $bottoms rows $rows height $level]
}

# Height of a shelf, how far its diffusion reaches up from the shelf bottom
# and down from the shelf top, and whether it has no diffusion at all.
proc ml::reach {shelf} {
    set top 0
    set up 0
    set low {}
    foreach piece $shelf {
        set dy [dict get $piece dy]
        set top [expr {max($top, $dy + [dict get $piece height])}]
        if {[llength [dict get $piece diffusion]]} {
            lassign [dict get $piece diffusion] lo hi
            set up [expr {max($up, $dy + $hi)}]
            lappend low [expr {$dy + $lo}]
        }
    }
    set down [expr {[llength $low] ? $top - [tcl::mathfunc::min {*}$low] : 0}]
    return [list $top $up $down [expr {![llength $low]}]]
}

# Width and height of a group from ml::group, without drawing it.
proc ml::group_size {type width items {routing {}}} {
    set shelves [shelves $items $width $routing]
    set margin [expr {$type eq "p" ? 1.08 : 0.9}]
    set content 0
    foreach shelf $shelves {
        set last [lindex $shelf end]
        set content [expr {max($content, [dict get $last x] + [dict get $last width])}]
    }
    return [list [expr {$content + 2 * $margin}] [expr {[dict get [stack $shelves] height] + 2 * $margin}]]
}

# Devices of one type on shelves at most width wide, with a guard ring
# around.  side is where the straps leave the group: right, with x the right
# edge of the group, or left, with x its left edge; y is its bottom.  An item
# is {kind size gate source drain ?windows?} or {resistor size end end};
# windows (ml::mos_body) apply when the drain columns carry a local net.
# routing may name local nets, which go on the odd columns (ml::orders);
# internal nets, local nets with every device in this group, whose straps
# join between their own columns and do not leave the group when they lie
# level; and tie, true to run sources on the ring's net straight down to
# the ring from the bottom shelf.
proc ml::group {type x y width items kit {side right} {routing {}}} {
    set ring_type [expr {$type eq "n" ? "p" : "n"}]
    set margin [expr {$ring_type eq "n" ? 1.08 : 0.9}]
    if {[dict exists $routing tie]} {
        dict set routing tie [expr {[dict get $routing tie] ? ($ring_type eq "p" ? "vss" : "vdd") : ""}]
    }
    set shelves [shelves $items $width $routing]
    set content 0
    foreach shelf $shelves {
        set last [lindex $shelf end]
        set content [expr {max($content, [dict get $last x] + [dict get $last width])}]
    }
    if {$side eq "right"} {
        set left [snap [expr {$x - $margin - $content}]]
    } else {
        set left [snap [expr {$x + $margin}]]
    }
    set right [expr {$left + $content}]
    set bottom [expr {$y + $margin}]
    set stack [stack $shelves]

    # internal nets whose straps all lie at one height
    set local [expr {[dict exists $routing local] ? [dict get $routing local] : {}}]
    set internal [expr {[dict exists $routing internal] ? [dict get $routing internal] : {}}]
    set heights {}
    foreach shelf $shelves level [dict get $stack bottoms] {
        foreach piece $shelf {
            set py [snap [expr {$bottom + $level + [dict get $piece dy]}]]
            foreach {net offset} [dict get $piece levels] {
                if {$net in $internal} {
                    dict lappend heights $net [snap [expr {$py + $offset}]]
                }
            }
        }
    }
    set joined [lmap net [dict keys $heights] {
        if {[llength [lsort -unique -real [dict get $heights $net]]] != 1} continue
        set net
    }]

    set straps {}
    set spans {}
    set rails {}
    foreach shelf $shelves level [dict get $stack bottoms] {
        foreach piece $shelf {
            set px [expr {$left + [dict get $piece x]}]
            set py [snap [expr {$bottom + $level + [dict get $piece dy]}]]
            if {[dict get $piece kind] eq "resistor"} {
                set drawn [resistor -l [dict get $piece size l] -at [list $px $py] -kit $kit]
                set ends {a b}
            } else {
                lassign [dict get $piece nets] -> source drain
                set way {}
                if {[dict exists $piece tied]} {
                    dict set way source [list tie [expr {$bottom - 0.65}]]
                }
                foreach end {source drain} net [list $source $drain] {
                    set track {}
                    if {[dict exists $piece tracks $end]} {
                        set track [snap [expr {$py + [dict get $piece tracks $end]}]]
                    }
                    if {$net in $joined} {
                        dict set way $end [list pads {*}$track]
                    } elseif {$track ne ""} {
                        dict set way $end [list strap $track]
                    }
                }
                if {[dict exists $piece windows] && $drain in $local} {
                    dict set way windows [dict create drain [dict get $piece windows]]
                }
                set drawn [mos_at [dict get $piece kind] [dict get $piece size] $px $py $way]
                set ends {gate source drain}
                foreach end {source drain} net [list $source $drain] {
                    if {$net in $joined} {
                        dict lappend spans $net {*}[dict get $drawn columns $end]
                        dict set rails $net [dict get $drawn levels $end]
                    }
                }
            }
            foreach net [dict get $piece nets] end $ends {
                if {[llength [dict get $drawn $end]]} {
                    lappend straps [list $net [dict get $drawn $end]]
                }
            }
        }
    }

    # joined internal nets stay between their own columns
    foreach net $joined {
        set columns [lsort -real [dict get $spans $net]]
        set level [dict get $rails $net]
        rect m2 [list [expr {[lindex $columns 0] - 0.16}] [expr {$level - 0.13}] \
                      [expr {[lindex $columns end] + 0.16}] [expr {$level + 0.13}]]
    }

    # straps run on to the edge of the group
    set terminals {}
    foreach strap $straps {
        lassign $strap net rect
        lassign $rect x0 y0 x1 y1
        set rect [expr {$side eq "right" ? [list $x0 $y0 $right $y1] : [list $left $y0 $x1 $y1]}]
        rect m2 $rect
        lappend terminals [list $net $rect]
    }

    set box [grow [list $left $bottom $right [expr {$bottom + [dict get $stack height]}]] 0.4]
    set ring [guard_ring -type $ring_type -box $box -kit $kit]
    lassign $box x0 -> x1
    foreach row [dict get $stack rows] {
        set row [expr {$bottom + $row}]
        tap_bar $ring_type [list $x0 $row $x1 [snap [expr {$row + 0.5}]]] 0.1
    }
    lappend terminals [list [dict get $ring net] [ring_terminal $ring $side]]
    return [dict create terminals $terminals ring $ring bbox [dict get $ring bbox]]
}
