# A straight sky130_fd_pr__res_xhigh_po_0p35 from the kit's generator, laid
# along x with the lower-left corner of its extent at -at.  The left end
# comes out on a metal2 strap below the body and the right end on one level
# with it, both running to the right edge of the extent.  The extent keeps
# the body 0.48 um from any diffusion drawn 0.4 um outside it.
proc ml::resistor {args} {
    set o [options ml::resistor {
        {l number {0.5 1000}}
        {at point {} {0 0}}
        {kit kit {} sky130A}
    } $args]
    dict with o {}
    if {abs($l * 100 - round($l * 100)) > 1e-6} {
        fail ml::resistor "-l $l um is off the 10 nm grid"
    }

    # The generator's body is l - 0.16 long, between end contacts of 2.16 um.
    set body [snap [expr {($l - 0.16) / 2.0}]]
    set half [expr {$body + 2.16}]
    lassign $at x y
    set cx [snap [expr {$x + 0.1 + $half}]]
    set cy [snap [expr {$y + 0.86}]]
    set name [kit_cell res_xhigh_po_0p35 [list l $l] {w 0.35 m 1 nx 1 guard 0 full_metal 1 vias 1}]
    box values 0 0 0 0
    getcell $name 90 child 0 0 parent [um $cx] [um $cy]

    # end straps
    set xa [expr {$cx - $body - 1.08}]
    set xb [expr {$cx + $body + 1.08}]
    set ya [expr {$cy - 0.7}]
    set right [expr {$cx + $half + 0.1}]
    rect m1 [list [expr {$xa - 0.13}] [expr {$ya - 0.16}] [expr {$xa + 0.13}] $cy]
    via1 $xa $ya
    via1 $xb $cy
    set a [list [expr {$xa - 0.16}] [expr {$ya - 0.13}] $right [expr {$ya + 0.13}]]
    set b [list [expr {$xb - 0.16}] [expr {$cy - 0.13}] $right [expr {$cy + 0.13}]]
    rect m2 $a
    rect m2 $b

    set extent [list $x [expr {$ya - 0.16}] $right [expr {$cy + 0.3}]]
    return [dict create a $a b $b bbox $extent cell $name]
}
