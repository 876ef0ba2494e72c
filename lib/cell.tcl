# cell scripts

# Size of one device from the sizing dict, as {w W l L nf N}.
proc ml::size {sizes name {nf 1}} {
    if {![dict exists $sizes $name]} {
        error "no size for device '$name' in build/sizes.tcl"
    }
    set device [dict get $sizes $name]
    return [dict create w [dict get $device w] l [dict get $device l] nf $nf]
}

# Finger count that keeps each finger at most the given width and on the
# 10 nm grid.  With even set the count is even, so that a local net on the
# odd columns (ml::orders) never takes an end column.
proc ml::fingers {sizes name widest {even 0}} {
    set w [dict get $sizes $name w]
    set nf [expr {max(1, int(ceil($w / $widest - 1e-9)))}]
    set step 1
    if {$even} {
        set nf [expr {$nf + $nf % 2}]
        set step 2
    }
    while {abs([finger_width $w $nf] * $nf - $w) > 0.001 && $nf < 100} {
        incr nf $step
    }
    return [size $sizes $name $nf]
}

proc ml::kind {sizes name} {
    return [dict get $sizes $name kind]
}

# Draw a cell from a layout script and write build/mag/CELL.mag and
# build/gds/CELL.gds; root is the repository root.  The script may set
# ml::outline to the extents of its columns and of any other block, as
# named rects {left rect right rect ...}, for the cell above to interlock
# them with its neighbours.  ml::routes collects the trunks that ml::trunks
# draws, {net rect ...}, for the cell above to check that no two nets meet
# on one slot.
proc ml::build {root cell body} {
    file mkdir [file join $root build mag] [file join $root build gds]
    cd [file join $root build mag]
    file delete $cell.mag
    load $cell -silent
    select top cell
    variable pins {}
    variable outline {}
    variable routes {}
    uplevel #0 $body
    select top cell
    writeall force
    gds write [file join $root build gds $cell.gds]

    # ports and extent for the level above
    units internal
    set bbox [lmap value [box values] {expr {$value * 0.005}}]
    set file [open $cell.pins w]
    puts $file [list bbox $bbox pins $pins outline $outline routes $routes]
    close $file
}

# Build a subcell with its own layout script in a separate Magic run and
# read back its ports and extent.
proc ml::subcell {root cell} {
    global env
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $root layout $cell.tcl]
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script 2>@1} output]} {
        error "building $cell failed:\n[join [lrange [split $output \n] end-20 end] \n]"
    }
    set file [open [file join $root build mag $cell.pins]]
    set result [read $file]
    close $file
    return $result
}

# Run a layout script of the repository; the common body of every cell script.
proc ml::run {script cell body} {
    set root [file dirname [file dirname [file normalize $script]]]
    if {[catch {
        uplevel #0 [list set root $root]
        uplevel #0 [list source [file join $root build sizes.tcl]]
        build $root $cell $body
    } message]} {
        puts stderr "$cell: $message"
        puts stderr $::errorInfo
        exit 1
    }
    exit 0
}
