# Detector layout procedures

# Coordinates are in um. A device cell's origin is its gate centre.

set ::rail_width 0.48
set ::track_width 0.26

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return "[format %.3f [on_grid $value]]um"
}

# Paint rectangles and wires

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Paint a Manhattan path through x y points
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Paint vias with their metal pads

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place devices

# Draw a transistor cell with the kit's generator, gate contacts at both
# ends, and place it with its gate centre at x y.
proc device {type w l x y} {
    set name [string map {. p} "det_${type}_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        file delete -force $name.mag
        load $name
        set parameters [sky130::sky130_fd_pr__${type}_defaults]
        dict set parameters w $w
        dict set parameters l $l
        dict set parameters nf 1
        dict set parameters guard 0
        dict set parameters topc 1
        dict set parameters botc 1
        sky130::sky130_fd_pr__${type}_draw $parameters
        save $name
        load $::layout_cell
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0

    set gate_half [expr {max(0.145, $l / 2.0 - 0.02)}]

    # Fill the gate pads out to the metal1 minimum area.
    foreach sign {1 -1} {
        set edge [expr {$y + $sign * ($w / 2.0 + 0.16)}]
        rect metal1 [expr {$x - $gate_half}] $edge [expr {$x + $gate_half}] [expr {$edge + $sign * 0.3}]
    }

    set stub [expr {$gate_half + 0.225}]
    return [dict create type $type x $x y $y \
        left_stub [expr {$x - $stub}] right_stub [expr {$x + $stub}] \
        gate_top [expr {$y + $w / 2.0 + 0.275}] gate_bottom [expr {$y - $w / 2.0 - 0.275}]]
}

# Run a contact along its stub line, clear of the gate pad
proc sd_stub {device side y} {
    set x [dict get $device ${side}_stub]
    set from [dict get $device y]
    rect metal1 [expr {$x - 0.085}] [expr {min($from, $y)}] [expr {$x + 0.085}] [expr {max($from, $y)}]
    return $x
}

# Run a gate from its top or bottom pad
proc gate_stub {device end y} {
    set x [dict get $device x]
    set from [dict get $device gate_$end]
    rect metal1 [expr {$x - 0.085}] [expr {min($from, $y)}] [expr {$x + 0.085}] [expr {max($from, $y)}]
    return $x
}

# Join a terminal to a metal2 track
proc sd_track {device side y} {
    via1 [sd_stub $device $side $y] $y
    return [dict get $device ${side}_stub]
}

proc gate_track {device end y} {
    via1 [gate_stub $device $end $y] $y
    return [dict get $device x]
}

# Join an nmos contact or gate to the pmos above
proc straight {nmos pmos side} {
    set x [dict get $nmos ${side}_stub]
    rect metal1 [expr {$x - 0.085}] [dict get $nmos y] [expr {$x + 0.085}] [dict get $pmos y]
}

proc common_gate {nmos pmos} {
    gate_stub $nmos top [dict get $pmos gate_bottom]
}

proc track {y x0 x1} {
    path metal2 $::track_width [list $x0 $y $x1 $y]
}

# Draw rails, taps and wells

# Draw vss along the bottom and vdd along the top, each over taps
proc rails {x0 x1 height} {
    set top $height
    rect metal1 $x0 0 $x1 $::rail_width
    rect metal1 $x0 [expr {$top - $::rail_width}] $x1 $top

    rect psubdiff [expr {$x0 + 0.2}] 0.03 [expr {$x1 - 0.2}] 0.45
    rect psubdiffcont [expr {$x0 + 0.35}] 0.155 [expr {$x1 - 0.35}] 0.325
    rect locali [expr {$x0 + 0.27}] 0.155 [expr {$x1 - 0.27}] 0.325
    rect viali [expr {$x0 + 0.4}] 0.155 [expr {$x1 - 0.4}] 0.325

    rect nsubdiff [expr {$x0 + 0.2}] [expr {$top - 0.45}] [expr {$x1 - 0.2}] [expr {$top - 0.03}]
    rect nsubdiffcont [expr {$x0 + 0.35}] [expr {$top - 0.325}] [expr {$x1 - 0.35}] [expr {$top - 0.155}]
    rect locali [expr {$x0 + 0.27}] [expr {$top - 0.325}] [expr {$x1 - 0.27}] [expr {$top - 0.155}]
    rect viali [expr {$x0 + 0.4}] [expr {$top - 0.325}] [expr {$x1 - 0.4}] [expr {$top - 0.155}]
}

proc well {x0 y0 x1 y1} {
    rect nwell $x0 $y0 $x1 $y1
}

# Run a contact straight to its rail
proc to_rail {device side height} {
    set x [dict get $device ${side}_stub]
    if {[string match *nfet* [dict get $device type]]} {
        rect metal1 [expr {$x - 0.085}] 0.2 [expr {$x + 0.085}] [dict get $device y]
    } else {
        rect metal1 [expr {$x - 0.085}] [dict get $device y] [expr {$x + 0.085}] [expr {$height - 0.2}]
    }
}

# Start a cell afresh

proc start_cell {name} {
    set ::layout_cell $name
    file delete -force $name.mag
    load $name
}

# Label a pin and note its centre

proc pin {name layer x0 y0 x1 y1 index} {
    set ::pin_center($::layout_cell,$name) [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell: DRC errors $errors"
    save $cell
}

# Set the row template

set ::cell_height 8.0
set ::well_bottom 4.0

# Centre a device on the nmos base or under the pmos top
proc nmos_y {w} {
    return [expr {1.1 + $w / 2.0}]
}

proc pmos_y {w} {
    return [expr {$::cell_height - 1.1 - $w / 2.0}]
}
