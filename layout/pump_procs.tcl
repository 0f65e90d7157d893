# Pump drawing procedures

# Snap to the 5 nm grid and give microns explicitly
# Magic reads plain numbers in its current snap units, so every coordinate carries its unit.
proc to_grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

# Read box values back in internal units of 5 nm
snap internal

# Paint a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box values [to_grid [expr {min($x1, $x2)}]] [to_grid [expr {min($y1, $y2)}]] \
        [to_grid [expr {max($x1, $x2)}]] [to_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a Manhattan path through a list of points
proc draw_path {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Draw contacts and vias centred on a point
proc mcon {x y} {
    rect locali [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a tapped strip of substrate or well contact with metal1 over it
proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion $x1 $y1 $x2 $y2
    set inset 0.165
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.12}] [expr {$y1 + $inset}] [expr {$x2 - 0.12}] [expr {$y2 - $inset}]
    } else {
        rect $contact [expr {$x1 + $inset}] [expr {$y1 + 0.12}] [expr {$x2 - $inset}] [expr {$y2 - 0.12}]
    }
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 + $inset}] [expr {$x2 - 0.3}] [expr {$y2 - $inset}]
    } else {
        rect mcon [expr {$x1 + $inset}] [expr {$y1 + 0.3}] [expr {$x2 - $inset}] [expr {$y2 - 0.3}]
    }
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Start a cell of its own, dropping any earlier copy
proc start_cell {cell} {
    global tracks spines
    array unset tracks
    array unset spines
    file delete -force $cell.mag
    load $cell
    box values 0 0 0 0
}

# Lay out the tracks of a channel from the bottom up at a fixed pitch
proc channel_tracks {name y nets {pitch 0.6}} {
    global tracks
    foreach net $nets {
        if {$net ne "-"} { set tracks($name,$net) [list $y {}] }
        set y [expr {$y + $pitch}]
    }
}

proc track_y {name net} {
    global tracks
    return [lindex $tracks($name,$net) 0]
}

# Note a via on a track
proc reach {name net x} {
    global tracks
    lassign $tracks($name,$net) y xs
    lappend xs $x
    set tracks($name,$net) [list $y $xs]
    via1 $x $y
}

# Run a source or drain strip down to a track
proc drop {terms index name net} {
    lassign [lindex [dict get $terms strips] $index] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [track_y $name $net]
    rect metal1 $x1 $y $x2 [expr {$y1 + 0.1}]
    reach $name $net $x
}

# Join the gate contacts and run them up to a track
proc lift {terms name net {offset 0}} {
    set gates [dict get $terms gates]
    lassign [lindex $gates 0] x1 y1
    lassign [lindex $gates end] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0 + $offset}]
    set y [track_y $name $net]
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y
    reach $name $net $x
}

# Tie gate, source and drain of a dummy together
proc short {terms} {
    set gates [dict get $terms gates]
    lassign [lindex $gates 0] - y1 - y2
    lassign [lindex [dict get $terms strips] 0] x1 - - top
    lassign [lindex [dict get $terms strips] end] - - x2
    rect metal1 $x1 $y1 $x2 $y2
    foreach strip [dict get $terms strips] {
        lassign $strip sx1 - sx2 sy2
        rect metal1 $sx1 [expr {$sy2 - 0.1}] $sx2 $y2
    }
}

# Draw a column of substrate or well taps and run it to a track
proc tap_column {kind x y1 y2 name net} {
    tap_strip $kind [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    set y [track_y $name $net]
    if {$y < $y1} {
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y1 + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y2 - 0.1}] [expr {$x + 0.15}] $y
    }
    reach $name $net $x
}

# Set the x of a net's vertical spine on metal3
proc set_spine {net x} {
    global spines
    set spines($net) $x
}

# Draw every track on metal2 out to its spine, and the spines on metal3
proc finish_tracks {} {
    global tracks spines
    array set span {}
    foreach key [array names tracks] {
        lassign [split $key ,] name net
        lassign $tracks($key) y xs
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set left [lindex $xs 0]
        set right [lindex $xs end]
        if {[info exists spines($net)]} {
            set left [expr {min($left, $spines($net))}]
            set right [expr {max($right, $spines($net))}]
            via2 $spines($net) $y
            lappend span($net) $y
        }
        draw_path metal2 0.3 $left $y $right $y
    }
    foreach net [array names span] {
        set ys [lsort -real $span($net)]
        draw_path metal3 0.3 $spines($net) [lindex $ys 0] $spines($net) [lindex $ys end]
    }
}

# Count and print the DRC errors of the cell being edited
proc check_drc {cell} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$cell: $count DRC errors"
    if {$count > 0} {
        for {set i 0} {$i < min($count, 40)} {incr i} {
            drc find
            set where [lmap value [box values] {expr {$value * 0.005}}]
            puts "  at $where: [string trim [drc why]]"
        }
    }
    return $count
}

# Read a saved cell's metal1 into terminals
proc terminals_of {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set unit 0.01
    set layer ""
    set shapes {}
    set all {}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set r [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            if {$layer eq "metal1"} { lappend shapes $r }
            if {$layer ni {checkpaint metal1}} { lappend all $r }
        }
    }

    # Merge touching rectangles
    set merged {}
    foreach r $shapes {
        set keep {}
        foreach m $merged {
            lassign $r a1 b1 a2 b2
            lassign $m c1 d1 c2 d2
            if {$a1 <= $c2 + 1e-6 && $c1 <= $a2 + 1e-6 && $b1 <= $d2 + 1e-6 && $d1 <= $b2 + 1e-6} {
                set r [list [expr {min($a1, $c1)}] [expr {min($b1, $d1)}] [expr {max($a2, $c2)}] [expr {max($b2, $d2)}]]
            } else {
                lappend keep $m
            }
        }
        set merged [concat $keep [list $r]]
    }

    # Sort strips and gate contacts
    set strips {}
    set gates {}
    foreach m $merged {
        lassign $m x1 y1 x2 y2
        if {$y2 - $y1 > 1.5 * ($x2 - $x1)} { lappend strips $m } else { lappend gates $m }
    }
    set strips [lsort -real -index 0 $strips]
    set gates [lsort -real -index 0 $gates]
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach r [concat $all $merged] {
        lassign $r x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]; set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]; set by2 [expr {max($by2, $y2)}]
    }
    return [dict create strips $strips gates $gates bbox [list $bx1 $by1 $bx2 $by2]]
}

# Draw a device as its own cell and keep its terminals
proc make_device {name model w l nf args} {
    global terminals
    file delete -force $name.mag
    load $name
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    foreach {key value} $args { dict set p $key $value }
    sky130::${model}_draw $p
    save $name
    set terminals($name) [terminals_of $name.mag]
}

# Shift a list of rectangles
proc shifted {rects dx dy} {
    set out {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend out [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $out
}

# Place a device cell with its origin at a point and return its terminals there
proc place_device {cell instance x y} {
    global terminals
    box values [to_grid $x] [to_grid $y] [to_grid $x] [to_grid $y]
    getcell $cell child 0 0 parent [to_grid $x] [to_grid $y]
    identify $instance
    set t $terminals($cell)
    return [dict create strips [shifted [dict get $t strips] $x $y] gates [shifted [dict get $t gates] $x $y] \
        bbox [lindex [shifted [list [dict get $t bbox]] $x $y] 0]]
}

# Place device cells left to right with a gap between their boxes
proc place_row {specs x y gap} {
    global terminals
    set placed {}
    foreach {instance cell} $specs {
        lassign [dict get $terminals($cell) bbox] x1 - x2
        set at [expr {$x - $x1}]
        dict set placed $instance [place_device $cell $instance $at $y]
        set x [expr {$at + $x2 + $gap}]
    }
    return $placed
}

# Measure the box around placed devices
proc extent {placed} {
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    dict for {instance terms} $placed {
        foreach r [concat [list [dict get $terms bbox]] [dict get $terms gates]] {
            lassign $r x1 y1 x2 y2
            set bx1 [expr {min($bx1, $x1)}]; set by1 [expr {min($by1, $y1)}]
            set bx2 [expr {max($bx2, $x2)}]; set by2 [expr {max($by2, $y2)}]
        }
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# Remove a placed instance
proc delete_instance {instance} {
    select cell $instance
    delete
}

# Measure a device cell below and above the middle of its strips
proc reach_about_middle {cell} {
    global terminals
    set t $terminals($cell)
    lassign [lindex [dict get $t strips] 0] - sy1 - sy2
    set middle [expr {($sy1 + $sy2) / 2.0}]
    lassign [dict get $t bbox] - by1 - by2
    foreach gate [dict get $t gates] { set by2 [expr {max($by2, [lindex $gate 3])}] }
    return [list [expr {$middle - $by1}] [expr {$by2 - $middle}] $middle]
}

# Place a device with the middle of its strips at a point
proc place_centred {cell instance x y} {
    lassign [reach_about_middle $cell] - - middle
    return [place_device $cell $instance $x [expr {$y - $middle}]]
}

# Run a ruled substrate or well tap along a channel in local interconnect only
proc tap_rule {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Read a saved capacitor cell's bottom plate and top plate boxes
proc plates_of {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set unit 0.01
    set layer ""
    set bottom {1e9 1e9 -1e9 -1e9}
    set top {1e9 1e9 -1e9 -1e9}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "metal3"} { set name bottom } elseif {$layer eq "mimcapcontact"} { set name top } else continue
            lassign [set $name] bx1 by1 bx2 by2
            set $name [list [expr {min($bx1, $x1 * $unit)}] [expr {min($by1, $y1 * $unit)}] \
                [expr {max($bx2, $x2 * $unit)}] [expr {max($by2, $y2 * $unit)}]]
        }
    }
    return [dict create bottom $bottom top $top]
}

# Draw a MIM capacitor as its own cell and keep its plates
proc make_capacitor {name side} {
    global plates
    file delete -force $name.mag
    load $name
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $name
    set plates($name) [plates_of $name.mag]
}

# Read the port labels of a saved cell as name and box
proc ports_of {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set unit 0.01
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer x1 y1 x2 y2 name]} {
            dict set found $name [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $found
}
