# A sky130_fd_pr__cap_mim_m3_1 from the kit's generator, w along x and l
# along y, with the lower-left corner of its extent at -at.  The bottom
# plate is the metal3 under the whole extent and comes up to metal4 on the
# generator's strip at the right end; the top plate is the metal4 over the
# body.  Nothing but empty ground may lie under the body: the KLayout deck
# flags any edge of diffusion, poly, li, metal1 or well inside it and any
# metal2 near it, and Magic keeps unrelated metal3 1.34 um away.
proc ml::capacitor {args} {
    set o [options ml::capacitor {
        {w number {2 30}}
        {l number {2 30}}
        {at point {} {0 0}}
        {kit kit {} sky130A}
    } $args]
    dict with o {}
    foreach side {w l} {
        set value [set $side]
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            fail ml::capacitor "-$side $value um is off the 10 nm grid"
        }
    }

    # The generator centres the body 0.73 um left of the cell origin, in
    # metal3 that reaches 0.93 um past it at either end and 0.2 um above
    # and below.
    lassign $at x y
    set cx [snap [expr {$x + $w / 2.0 + 0.93}]]
    set cy [snap [expr {$y + $l / 2.0 + 0.2}]]
    set name [kit_cell cap_mim_m3_1 [list w $w l $l] {nx 1 ny 1 m 1}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $cx] [um $cy]

    set half [expr {$l / 2.0}]
    set top [list [expr {$cx - $w / 2.0 - 0.535}] [expr {$cy - $half + 0.195}] \
                  [expr {$cx + $w / 2.0 - 0.925}] [expr {$cy + $half - 0.195}]]
    set bottom [list [expr {$cx + $w / 2.0 + 0.43}] [expr {$cy - $half - 0.14}] \
                     [expr {$cx + $w / 2.0 + 0.91}] [expr {$cy + $half + 0.14}]]
    set extent [list $x $y [expr {$x + $w + 1.86}] [expr {$y + $l + 0.4}]]
    return [dict create top $top bottom $bottom bbox $extent cell $name]
}
