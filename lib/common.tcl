namespace eval ml {
    variable kits {sky130A}
    variable grid 0.005
    variable pins {}
    variable outline {}
    variable routes {}

    # device kinds drawn by the primitives
    variable kinds {
        nfet_01v8_lvt {lmin 0.15 lmax 20 bins {}}
        pfet_01v8_lvt {lmin 0.35 lmax 20 bins {}}
        nfet_03v3_nvt {lmin 0.5 lmax 0.8 bins {0.5 0.6 0.8}}
    }
}

# argument checks

proc ml::fail {command message} {
    return -code error -errorcode [list ML ARGUMENT] "$command: $message"
}

proc ml::is_number {value} {
    return [string is double -strict $value]
}

# Parse "-name value" pairs against a spec of {name type limits ?default?}.
# An entry without a default is required.
proc ml::options {command spec arguments} {
    if {[llength $arguments] % 2} {
        fail $command "options come in -name value pairs, got an odd count"
    }
    set known {}
    foreach entry $spec {
        dict set known [lindex $entry 0] $entry
    }
    set given {}
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $known $name]} {
            fail $command "unknown option '$key' (known: -[join [dict keys $known] {, -}])"
        }
        dict set given $name $value
    }

    set values {}
    foreach entry $spec {
        lassign $entry name type limits
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
        } elseif {[llength $entry] > 3} {
            set value [lindex $entry 3]
        } else {
            fail $command "-$name is missing"
        }
        dict set values $name [check_value $command $name $type $limits $value]
    }
    return $values
}

proc ml::check_value {command name type limits value} {
    switch -- $type {
        number {
            if {![is_number $value]} {
                fail $command "-$name is not a number: '$value'"
            }
            lassign $limits low high
            if {$value < $low || $value > $high} {
                fail $command "-$name $value is out of range ($low to $high)"
            }
            return [expr {double($value)}]
        }
        integer {
            if {![string is entier -strict $value]} {
                fail $command "-$name is not a whole number: '$value'"
            }
            lassign $limits low high
            if {$value < $low || $value > $high} {
                fail $command "-$name $value is out of range ($low to $high)"
            }
            return [expr {int($value)}]
        }
        choice {
            if {$value ni $limits} {
                fail $command "-$name '$value' is unknown (one of: [join $limits {, }])"
            }
            return $value
        }
        point {
            if {[catch {llength $value} count] || $count != 2} {
                fail $command "-$name needs two numbers {x y}: '$value'"
            }
            foreach coordinate $value {
                if {![is_number $coordinate]} {
                    fail $command "-$name is not a number pair: '$value'"
                }
                if {abs($coordinate) > 10000} {
                    fail $command "-$name $value is out of range (within 10000 um of the origin)"
                }
            }
            return [lmap coordinate $value {snap $coordinate}]
        }
        box {
            if {[catch {llength $value} count] || $count != 4} {
                fail $command "-$name needs four numbers {x0 y0 x1 y1}: '$value'"
            }
            foreach coordinate $value {
                if {![is_number $coordinate]} {
                    fail $command "-$name is not a list of numbers: '$value'"
                }
                if {abs($coordinate) > 10000} {
                    fail $command "-$name $value is out of range (within 10000 um of the origin)"
                }
            }
            lassign $value x0 y0 x1 y1
            lassign $limits smallest
            if {$x1 - $x0 < $smallest || $y1 - $y0 < $smallest} {
                fail $command "-$name $value is out of range (each side at least $smallest um, x0 < x1, y0 < y1)"
            }
            return [lmap coordinate $value {snap $coordinate}]
        }
        net {
            if {$value ne "" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                fail $command "-$name '$value' is not a net name"
            }
            return $value
        }
        kit {
            variable kits
            if {$value ni $kits} {
                fail $command "-$name '$value' is not supported (only [join $kits {, }])"
            }
            return $value
        }
        raw {
            return $value
        }
        default {
            error "ml::options: no check for type '$type'"
        }
    }
}

# A device size {w W l L ?nf N?}; limits is the device kind.
proc ml::check_size {command name kind value} {
    if {[catch {dict size $value}] || ![dict exists $value w] || ![dict exists $value l]} {
        fail $command "-$name needs a size {w W l L ?nf N?}: '$value'"
    }
    dict for {key field} $value {
        if {$key ni {w l nf}} {
            fail $command "-$name has an unknown field '$key' (w, l, nf)"
        }
    }
    set nf [expr {[dict exists $value nf] ? [dict get $value nf] : 1}]
    set w [dict get $value w]
    set l [dict get $value l]
    if {![is_number $w]} { fail $command "-$name width is not a number: '$w'" }
    if {![is_number $l]} { fail $command "-$name length is not a number: '$l'" }
    if {![string is entier -strict $nf]} { fail $command "-$name finger count is not a whole number: '$nf'" }
    check_device $command $kind $w $l $nf [list "-$name width" "-$name length" "-$name fingers"]
    return [dict create w [expr {double($w)}] l [expr {double($l)}] nf [expr {int($nf)}]]
}

proc ml::check_device {command kind w l nf {names {-w -l -nf}}} {
    variable kinds
    lassign $names wname lname nfname
    set rule [dict get $kinds $kind]
    if {$nf < 1 || $nf > 100} {
        fail $command "$nfname $nf is out of range (1 to 100)"
    }
    set lmin [dict get $rule lmin]
    set lmax [dict get $rule lmax]
    if {$l < $lmin || $l > $lmax} {
        fail $command "$lname $l um is out of range for $kind ($lmin to $lmax um)"
    }
    if {abs($l * 100 - round($l * 100)) > 1e-6} {
        fail $command "$lname $l um is off the 10 nm grid"
    }
    set bins [dict get $rule bins]
    if {[llength $bins] && [lsearch -exact -real $bins $l] < 0} {
        fail $command "$lname $l um has no $kind model bin ([join $bins {, }] um)"
    }
    if {$nf > 1 && $l < 0.26} {
        fail $command "$lname $l um is under 0.26 um, which needs $nfname 1"
    }
    set finger [expr {$w / $nf}]
    if {$finger < 0.42 || $finger > 100} {
        fail $command "$wname $w um over $nf finger(s) is out of range (0.42 to 100 um a finger)"
    }
    if {abs([finger_width $w $nf] * $nf - $w) > 0.005 * $w} {
        fail $command "$wname $w um does not split into $nf fingers on the 10 nm grid"
    }
}

# geometry

proc ml::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ml::um {value} {
    return [format %.3fum [snap $value]]
}

proc ml::finger_width {w nf} {
    return [expr {round(double($w) / $nf * 100.0) / 100.0}]
}

proc ml::rect {layer rect} {
    box values {*}[lmap value $rect {um $value}]
    paint $layer
}

proc ml::union {args} {
    set boxes [lmap rect $args {if {[llength $rect] == 4} {set rect} else continue}]
    set result [lindex $boxes 0]
    foreach rect [lrange $boxes 1 end] {
        lassign $result x0 y0 x1 y1
        lassign $rect a0 b0 a1 b1
        set result [list [expr {min($x0, $a0)}] [expr {min($y0, $b0)}] \
                         [expr {max($x1, $a1)}] [expr {max($y1, $b1)}]]
    }
    return $result
}

proc ml::grow {rect amount} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

proc ml::center {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# via1 centred at x y, its metal1 landing stretched vertically and metal2 horizontally
proc ml::via1 {x y} {
    rect m1 [list [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]]
    rect m2 [list [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]]
    rect via1 [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

proc ml::via2 {x y} {
    rect m2 [list [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]]
    rect m3 [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    rect via2 [list [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}

proc ml::via3 {x y} {
    rect m3 [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    rect m4 [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    rect via3 [list [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
}

# A kit device from the kit's generator, in a cell named after the device
# and the parameters given in named.  Use this instead of the generator's
# own name, which is a 30-bit hash of the parameters: two different devices
# drawn in separate Magic runs into build/mag can get the same hash, and the
# one written last then stands in for both when a cell above reads them back.
proc ml::kit_cell {device named {fixed {}}} {
    set name sky130_fd_pr__$device
    foreach {key value} $named {
        append name _$key[string map {. p - m} [format %g $value]]
    }
    if {[cellname list exists $name] eq "0"} {
        set made [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$named {*}$fixed]
        cellname rename $made $name
    }
    return $name
}

proc ml::pin {net layer rect {port 0}} {
    variable pins
    box values {*}[lmap value $rect {um $value}]
    label $net c $layer
    if {$port > 0} {
        port make $port
        dict set pins $net [list $layer [lmap value $rect {snap $value}]]
    }
}
