proc ml::switched_source {args} {
    set logic {dummy inverter_p inverter_n delay_p delay_n gate_up gate_down}
    set spec {
        {polarity choice {n p}}
        {mirror raw {}}
        {shield raw {} {}}
        {cascode raw {}}
        {steer raw {}}
        {switch raw {}}
        {clamp raw {}}
    }
    foreach role $logic {
        lappend spec [list $role raw {} {}]
    }
    lappend spec \
        {at point {} {0 0}} \
        {left number {5 1000} 100} \
        {right number {5 1000} 100} \
        {split integer {1 100} 100} \
        {rise number {-1000 1000} 0} \
        {slots raw {} {}} \
        {kit kit {} sky130A}
    set o [options ml::switched_source $spec $args]
    set polarity [dict get $o polarity]
    set kit [dict get $o kit]

    # The logic roles come all together.  With them the cascode gate is
    # switched, and either polarity takes the same steering branch, mirrored:
    # the clamp, a follower on the switched gate's line, takes the steering
    # current from its drain and passes it from its source q through the
    # switch into the switching node.  c, the last of the delay chain, and
    # its inverse sd drive the switch and the dummy, one each, so that the
    # dummy's gate moves against the switch's.  The dummy has both ends on
    # the switching node and takes back most of the charge that the switch's
    # gate edge puts there.
    set given [lmap role $logic {if {[dict get $o $role] eq ""} continue; set role}]
    set switched [expr {[llength $given] > 0}]
    if {$switched} {
        foreach role $logic {
            if {$role ni $given} {
                fail ml::switched_source "-$role is missing (a switched cascode gate takes -[join $logic {, -}])"
            }
        }
    }
    set shielded [expr {[dict get $o shield] ne ""}]

    # role: kind, gate, source and drain of each device
    if {$polarity eq "n"} {
        set mirror_kind nfet_01v8_lvt
        lassign {vbn vss sn vcn} bias rail node line
        if {$switched} {
            set gate gn
            set roles {
                clamp      {{nfet_01v8_lvt vcs q ps}}
                steer      {{pfet_01v8_lvt vbp vdd ps}}
                switch     {{nfet_01v8_lvt c sn q}}
                dummy      {{nfet_01v8_lvt sd sn sn}}
                inverter_p {{pfet_01v8_lvt dn vdd a} {pfet_01v8_lvt c vdd sd}}
                inverter_n {{nfet_01v8_lvt dn vss a} {nfet_01v8_lvt c vss sd}}
                delay_p    {{pfet_01v8_lvt a vdd b} {pfet_01v8_lvt b vdd c}}
                delay_n    {{nfet_01v8_lvt a vss b} {nfet_01v8_lvt b vss c}}
                gate_up    {{pfet_01v8_lvt a vcs gn} {pfet_01v8_lvt c vcs gn}}
                gate_down  {{nfet_01v8_lvt a gx gn} {nfet_01v8_lvt c vss gx}}
            }
            set ports {vdd vss vbn vcn vcs vbp dn vint}
            set inner {sn ps q gn a b c gx sd}
        } else {
            set gate vcn
            set roles {
                clamp  {{nfet_03v3_nvt vcln sn q}}
                steer  {{pfet_01v8_lvt vbp vdd ps}}
                switch {{pfet_01v8_lvt dn ps q}}
            }
            set ports {vdd vss vbn vcn vcln vbp dn vint}
            set inner {sn ps q}
        }
    } else {
        set mirror_kind pfet_01v8_lvt
        lassign {vbp vdd snp vcp} bias rail node line
        if {$switched} {
            set gate gp
            set roles {
                clamp      {{pfet_01v8_lvt vcsp q ns}}
                steer      {{nfet_01v8_lvt vbn vss ns}}
                switch     {{pfet_01v8_lvt sd snp q}}
                dummy      {{pfet_01v8_lvt c snp snp}}
                inverter_p {{pfet_01v8_lvt up vdd a} {pfet_01v8_lvt c vdd sd}}
                inverter_n {{nfet_01v8_lvt up vss a} {nfet_01v8_lvt c vss sd}}
                delay_p    {{pfet_01v8_lvt a vdd b} {pfet_01v8_lvt b vdd c}}
                delay_n    {{nfet_01v8_lvt a vss b} {nfet_01v8_lvt b vss c}}
                gate_up    {{pfet_01v8_lvt a gx gp} {pfet_01v8_lvt c vdd gx}}
                gate_down  {{nfet_01v8_lvt a vcsp gp} {nfet_01v8_lvt c vcsp gp}}
            }
            set ports {vdd vss vbp vcp vcsp vbn up vint}
            set inner {snp ns q gp a b c gx sd}
        } else {
            set gate vcp
            set roles {
                switch {{pfet_01v8_lvt up snp ns}}
                steer  {{nfet_01v8_lvt vbn vss ns}}
                clamp  {{nfet_03v3_nvt vclp ns vdd}}
            }
            set ports {vdd vss vbp vcp vclp vbn up vint}
            set inner {snp ns}
        }
    }
    if {$shielded} {
        set inner [linsert $inner 0 mid]
    }

    # sizes of every role
    set sizes {}
    foreach role {mirror cascode} {
        dict set sizes $role [check_size ml::switched_source $role $mirror_kind [dict get $o $role]]
    }
    if {$shielded} {
        dict set sizes shield [check_size ml::switched_source shield $mirror_kind [dict get $o shield]]
    }
    dict for {role devices} $roles {
        if {[dict get $o $role] eq ""} {
            fail ml::switched_source "-$role is missing"
        }
        set kind [lindex $devices 0 0]
        dict set sizes $role [check_size ml::switched_source $role $kind [dict get $o $role]]
    }

    # The first split fingers of the mirror go left of the trunks on rows,
    # with the shield, or else the cascode, beside them; the rest of the
    # mirror and the roles go right of them, stacked, in a group of each
    # type.  A shielded mirror stays whole on the rows, so that mid never
    # leaves them.
    set other [expr {$polarity eq "n" ? "p" : "n"}]
    set mirror [dict get $sizes mirror]
    set nf [dict get $mirror nf]
    set finger [finger_width [dict get $mirror w] $nf]
    set split [expr {min([dict get $o split], $nf)}]
    if {$shielded && $split < $nf} {
        fail ml::switched_source "-split $split leaves mirror fingers off the rows, which a shielded mirror cannot do"
    }
    if {$shielded} {
        set beside [list $mirror_kind [dict get $sizes shield]]
        set row_nets [list $bias $rail mid $line $node]
    } else {
        set beside [list $mirror_kind [dict get $sizes cascode]]
        set row_nets [list $bias $rail $node $gate vint]
    }

    # Mirror and steering source drains sit in saturation and take contact
    # windows, as the cascode's drain does in ml::mirror_rows; the switch,
    # the clamp and every source on a local net keep full contacts.
    set right [dict create $polarity {} $other {}]
    if {$split < $nf} {
        dict lappend right $polarity [list $mirror_kind \
            [dict create w [expr {$finger * ($nf - $split)}] l [dict get $mirror l] nf [expr {$nf - $split}]] \
            $bias $rail $node bottom]
    }
    set leads {}
    if {$shielded && !$switched} {
        dict lappend right $polarity [list $mirror_kind [dict get $sizes cascode] $gate $node vint]
    }
    dict for {role devices} $roles {
        foreach device $devices {
            lassign $device kind gate_net source_net drain_net
            set item [list $kind [dict get $sizes $role] $gate_net $source_net $drain_net]
            if {$role eq "steer"} {
                lappend item bottom
            }
            if {$switched && $role in {dummy switch clamp steer}} {
                dict set leads $role $item
            } else {
                dict lappend right [string index $kind 0] $item
            }
        }
    }
    if {$shielded && $switched} {
        dict set leads cascode [list $mirror_kind [dict get $sizes cascode] $gate $node vint]
    }

    # Devices with more local nets go first, next to the trunks, and of
    # those the narrower first.  On tracks the devices of the current path
    # lead instead, in the order of the current path: the cascode, the dummy
    # and the switch, which share sn, then the clamp, which shares q with the
    # switch, and the steering device, which shares the steering node with
    # the clamp.  sn and q then start on the bottom shelves whatever the
    # widths.  The logic
    # follows, tallest first, so that the short devices fill the shelves
    # after it.
    dict for {group items} $right {
        set counted [lmap item $items {
            set size [lindex $item 1]
            list [llength [lmap net [lrange $item 3 4] {if {$net ni $inner} continue; set net}]] \
                [mos_width [dict get $size l] [dict get $size nf]] $item \
                [finger_width [dict get $size w] [dict get $size nf]]
        }]
        if {$switched} {
            set counted [lsort -real -decreasing -index 3 $counted]
        } else {
            set counted [lsort -real -index 1 $counted]
            set counted [lsort -integer -decreasing -index 0 $counted]
        }
        set first [lmap role {cascode dummy switch clamp steer} {
            if {![dict exists $leads $role] || [string index [lindex [dict get $leads $role] 0] 0] ne $group} continue
            dict get $leads $role
        }]
        dict set right $group [concat $first [lmap entry $counted {lindex $entry 2}]]
    }

    # where each local net has devices
    set places {}
    foreach net $row_nets {
        if {$net in $inner} {
            dict set places $net left
        }
    }
    dict for {group items} $right {
        foreach item $items {
            foreach net [lrange $item 3 4] {
                if {$net in $inner && (![dict exists $places $net] || $group ni [dict get $places $net])} {
                    dict lappend places $net $group
                }
            }
        }
    }

    set slots [dict get $o slots]
    if {![llength $slots]} {
        set slots [concat $ports [lmap net $inner {if {$net eq "mid"} continue; set net}]]
    }
    # Groups either side of the trunks, which start at -at; the column right
    # of them starts rise above the left one.
    lassign [dict get $o at] x y
    set terminals {}
    set drawn [mirror_rows $polarity [expr {$x - 0.4}] $y [dict get $o left] \
        [list $mirror_kind [dict create w [expr {$finger * $split}] l [dict get $mirror l] nf $split]] \
        $beside $row_nets $kit]
    foreach terminal [dict get $drawn terminals] {
        if {[lindex $terminal 0] ne "mid"} {
            lappend terminals $terminal
        }
    }
    set outline [dict create left [dict get $drawn bbox] right {}]
    set spine [expr {$x + [llength $slots] * 0.8 + 0.4}]
    set level [expr {$y + [dict get $o rise]}]
    dict for {group items} $right {
        if {[llength $items]} {
            set internal [lmap net $inner {
                if {![dict exists $places $net] || [dict get $places $net] ne [list $group]} continue
                set net
            }]
            set routing [dict create local $inner internal $internal tie 1 tracks $switched]
            set drawn [group $group $spine $level [dict get $o right] $items $kit left $routing]
            lappend terminals {*}[dict get $drawn terminals]
            dict set outline right [union [dict get $outline right] [dict get $drawn bbox]]
            set level [expr {[lindex [dict get $drawn bbox] 3] + 1.0}]
        }
    }

    lassign [union {*}[dict values $outline]] x0 y0 x1 y1
    set trunks [trunks $terminals $slots $x $y0 $y1 $ports]
    set bbox [union [list $x0 $y0 $x1 $y1] {*}[dict values $trunks]]
    return [dict create trunks $trunks ports $ports bbox $bbox outline $outline]
}

# Mirror fingers on rows of one width, their drains lined up column over
# column, and the cascode at the right end of the bottom row; x is the right
# edge and y the bottom of the group, nets are the gate, source, mid node,
# cascode gate and drain.  The bottom row's drain strap is the one strap of
# the mid node: it runs on under the cascode to the right edge, and each row
# above reaches the row below through a metal2 link at each drain column,
# down over the gate bar onto a contact window at the column's top.
# Sources over a tap run straight down to it.
proc ml::mirror_rows {type x y width mirror cascode nets kit} {
    lassign $nets gate source mid cascode_gate drain
    lassign $mirror kind size
    lassign $cascode cascode_kind cascode_size
    set l [dict get $size l]
    set finger [finger_width [dict get $size w] [dict get $size nf]]
    set cascode_finger [finger_width [dict get $cascode_size w] [dict get $cascode_size nf]]
    set cascode_width [mos_width [dict get $cascode_size l] [dict get $cascode_size nf]]
    set per_row [expr {int(floor(($width - $cascode_width - 0.6 - 0.29) / ($l + 0.29) + 1e-9))}]
    if {$per_row < 1} {
        error "ml::mirror_rows: a finger of $kind does not fit beside the cascode on a row $width um wide"
    }

    # A row under another holds an even count.  An odd row ends on a drain
    # column, right under its own gate strap, which the link from the row
    # above would then cross.
    if {$per_row < [dict get $size nf]} {
        set per_row [expr {$per_row - $per_row % 2}]
        if {$per_row < 2} {
            error "ml::mirror_rows: two fingers of $kind do not fit beside the cascode on a row $width um wide"
        }
    }
    set counts {}
    for {set remaining [dict get $size nf]} {$remaining > 0} {incr remaining -$per_row} {
        lappend counts [expr {min($remaining, $per_row)}]
    }

    # The cascode's drain strap keeps 2.1 um from the mid strap, and every
    # strap 0.7 um from the mirror's gate strap.
    set height [expr {$finger + 1.76}]
    set gate_level [expr {$finger + 1.6}]
    set dy 1.4
    while {1} {
        set clear 1
        foreach level [list [expr {$dy + 0.86}] [expr {$dy + $cascode_finger + 1.6}]] {
            if {abs($level - $gate_level) < 0.7 - 1e-6} {
                set clear 0
            }
        }
        if {$clear} break
        set dy [expr {$dy + 0.05}]
    }
    set dy [snap $dy]

    # rows and tap rows
    set shelves {}
    foreach count $counts {
        lappend shelves [list [dict create dy 0 height $height diffusion [list 1.26 [expr {1.26 + $finger}]]]]
    }
    lset shelves 0 end+1 [dict create dy $dy height [expr {$cascode_finger + 1.76}] \
        diffusion [list 1.26 [expr {1.26 + $cascode_finger}]]]
    set stack [stack $shelves]
    set row_width [mos_width $l [lindex $counts 0]]
    set content [expr {$row_width + 0.6 + $cascode_width}]

    # The ring keeps 1 um below the rows instead of 0.4 um, clear of the
    # mid strap, which runs close to the ring over the whole row.
    set margin [expr {$type eq "p" ? 1.08 : 0.9}]
    set left [snap [expr {$x - $margin - $content}]]
    set right [expr {$left + $content}]
    set bottom [expr {$y + $margin + 0.6}]

    # mirror rows
    set terminals {}
    set rows {}
    foreach count $counts level [dict get $stack bottoms] {
        set tap {}
        if {![llength $rows]} {
            set tap [expr {$bottom - 1.25}]
        }
        foreach row [dict get $stack rows] {
            if {$row < $level && $row > $level - 1.6} {
                set tap [expr {$bottom + $row + 0.25}]
            }
        }
        set windows [expr {[llength $rows] < [llength $counts] - 1 ? {bottom top} : {bottom}}]
        set ends [dict create source [expr {[llength $tap] ? [list tie $tap] : "strap"}] \
            drain [expr {[llength $rows] ? "pads" : "strap"}] windows [dict create drain $windows]]
        set piece [dict create w [expr {$finger * $count}] l $l nf $count]
        set drawn [mos_at $kind $piece $left [snap [expr {$bottom + $level}]] $ends]
        foreach end {gate source drain} net [list $gate $source $mid] {
            if {[llength [dict get $drawn $end]]} {
                lappend terminals [list $net [dict get $drawn $end]]
            }
        }

        # links down to the row below
        if {[llength $rows]} {
            set below [lindex $rows end]
            set low [expr {[dict get $below top] - 0.3}]
            set high [dict get $drawn levels drain]
            foreach column [dict get $drawn columns drain] {
                via1 $column $low
                rect m2 [list [expr {$column - 0.13}] [expr {$low - 0.13}] [expr {$column + 0.13}] [expr {$high + 0.13}]]
            }
        }
        lappend rows $drawn
    }

    # Cascode, its mid columns down onto the bottom row's drain strap; its
    # drain columns take windows, which keeps them off the mid columns.
    set bus [dict get [lindex $rows 0] levels drain]
    set drawn [mos_at $cascode_kind $cascode_size [expr {$left + $row_width + 0.6}] \
        [snap [expr {$bottom + $dy}]] [dict create drain [list pads $bus] windows {source bottom}]]
    lappend terminals [list $cascode_gate [dict get $drawn gate]] [list $drain [dict get $drawn source]]

    # straps run on to the right edge
    set straps {}
    foreach terminal $terminals {
        lassign $terminal net rect
        lassign $rect x0 y0 -> y1
        set rect [list $x0 $y0 $right $y1]
        rect m2 $rect
        lappend straps [list $net $rect]
    }

    set box [list [expr {$left - 0.4}] [expr {$bottom - 1.0}] [expr {$right + 0.4}] \
                  [expr {$bottom + [dict get $stack height] + 0.4}]]
    set ring [guard_ring -type [expr {$type eq "n" ? "p" : "n"}] -box $box -kit $kit]
    lassign $box x0 -> x1
    foreach row [dict get $stack rows] {
        set row [expr {$bottom + $row}]
        tap_bar [expr {$type eq "n" ? "p" : "n"}] [list $x0 $row $x1 [snap [expr {$row + 0.5}]]] 0.1
    }
    lappend straps [list [dict get $ring net] [ring_terminal $ring right]]
    return [dict create terminals $straps ring $ring bbox [dict get $ring bbox]]
}
