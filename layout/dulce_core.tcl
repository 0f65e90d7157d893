# Detector and charge pump core

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/pump_procs.tcl
cd $root/build/layout
box values 0 0 0 0

start_cell dulce_core

# Place a built cell with its origin at a point
proc place {cell instance x y} {
    box values [to_grid $x] [to_grid $y] [to_grid $x] [to_grid $y]
    getcell $cell child 0 0 parent [to_grid $x] [to_grid $y]
    identify $instance
}

# Label a port of the core on a pad of its own metal
proc edge_port {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Stack vias from metal1 to metal4 in a 2 by 2 array
proc supply_stack {x y} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    foreach dx {-0.3 0.3} {
        foreach dy {-0.3 0.3} {
            via1 [expr {$x + $dx}] [expr {$y + $dy}]
            via2 [expr {$x + $dx}] [expr {$y + $dy}]
            via3 [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

# Set the floorplan
# The detector's XOR pins are centred over the pump's switch pins, so the
# six wires fan in as mirror images about x = 0.
set pin_end 141.0
set levels {142.0 142.8 143.6 144.4 145.2}
set detector_x -29.47
set detector_y [expr {[lindex $levels end] + 2.0}]
set detector_top [expr {$detector_y + 32.0}]
set west -35.98
place dulce_pump xpump 0 0
place dulce_detector xdet $detector_x $detector_y

# Fan the XOR outputs in to the switch inputs on metal3
# Every wire takes 8.15 um across, the offset of the outer pair. The inner
# two pairs first step outward and then come back in on a lower level, so
# that all six have the same length. The levels are nested so that no wire
# crosses another.
set fan {
    xor1   11.32 -10 {}
    xor1_b 17.62 -6  {2 1}
    xor2   26.32 -2  {4 3}
}
set across 8.15
foreach {net detector_pin pump_pin turn} $fan {
    foreach side {-1 1} {
        set top_x [expr {$side * -($detector_x + $detector_pin)}]
        set bottom_x [expr {$side * -$pump_pin}]
        if {$side > 0} {
            set net [dict get {xor1 xor3_b xor1_b xor3 xor2 xor2_b} $net]
        }
        if {$turn eq ""} {
            set low [lindex $levels 0]
            set points [list $top_x $detector_y $top_x $low $bottom_x $low $bottom_x $pin_end]
        } else {
            lassign $turn high_index low_index
            set high [lindex $levels $high_index]
            set low [lindex $levels $low_index]
            set step [expr {($across - abs($bottom_x - $top_x)) / 2.0}]
            set turn_x [expr {$top_x + ($top_x < 0 ? -$step : $step)}]
            set points [list $top_x $detector_y $top_x $high $turn_x $high $turn_x $low \
                $bottom_x $low $bottom_x $pin_end]
        }
        draw_path metal3 0.3 {*}$points
        set length 0
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            if {$x2 eq ""} break
            set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
        }
        puts [format "dulce_core: %s, %.2f um from the detector pin to the pump pin" $net $length]
    }
}

# Shield the pump from the detector's clocks with vss on metal4
# The strip runs along the detector's south edge from the west edge of the
# core, between the clock inputs and tree above and the pump's bias lines and
# vctrl below. Each XOR wire crosses it once on its straight run. The strip
# also joins the detector's vss strap to the pump, whose vss comes no higher
# than the buffer's lane at y 85.22, so a metal3 riser drops to that lane over
# the buffer, where metal3 and metal4 are free.
set shield_y [expr {$detector_y - 1.0}]
set vss_x 60.0
set vss_lane 85.22
rect metal4 $west [expr {$shield_y - 0.5}] [expr {$vss_x + 0.5}] [expr {$shield_y + 0.5}]
rect metal1 $detector_x [expr {$shield_y - 0.6}] [expr {$detector_x + 1.0}] [expr {$detector_y + 1.0}]
supply_stack [expr {$detector_x + 0.5}] $shield_y
draw_path metal3 1.0 $vss_x $vss_lane $vss_x $shield_y
foreach dx {-0.3 0.3} {
    via2 [expr {$vss_x + $dx}] $vss_lane
    via3 [expr {$vss_x + $dx}] $shield_y
}

# Join the detector's vdd strap to the pump's vdd lane over the buffer
set vdd_y [expr {$detector_y + 9.5}]
set vdd_x 63.0
set vdd_lane 121.2
rect metal1 [expr {$detector_x + 78.4}] [expr {$vdd_y - 0.5}] [expr {$detector_x + 83.0}] [expr {$vdd_y + 0.5}]
supply_stack [expr {$detector_x + 82.3}] $vdd_y
rect metal4 [expr {$detector_x + 81.8}] [expr {$vdd_y - 0.5}] [expr {$vdd_x + 0.5}] [expr {$vdd_y + 0.5}]
draw_path metal3 1.0 $vdd_x $vdd_lane $vdd_x $vdd_y
foreach dx {-0.3 0.3} {
    via2 [expr {$vdd_x + $dx}] $vdd_lane
    via3 [expr {$vdd_x + $dx}] $vdd_y
}

# Bring retimed data up to the north edge
set data_x [expr {$detector_x + 80.4}]
set data_y [expr {$detector_y + 10.5}]
draw_path metal2 0.3 [expr {$detector_x + 79.0}] $data_y $data_x $data_y
via2 $data_x $data_y
draw_path metal3 0.3 $data_x $data_y $data_x $detector_top

# Bring the clock inputs out to the west edge on metal4
foreach {net level} {clock 13.5 clock_b 14.5} {
    set y [expr {$detector_y + $level}]
    draw_path metal4 0.3 [expr {$west + 0.15}] $y [expr {$detector_x + 0.2}] $y
}

# Label the ports in the order of the schematic
set index 1
foreach {name layer x y} [list \
    vdd metal3 0.5 0 vss metal3 2.0 0 \
    data_in metal3 [expr {$detector_x + 3.85}] $detector_top \
    clock metal4 $west [expr {$detector_y + 13.5}] clock_b metal4 $west [expr {$detector_y + 14.5}] \
    vctrl metal3 3.5 0 bias_pump metal3 5.0 0 bias_buffer metal3 6.5 0 \
    bias_delay metal3 [expr {$detector_x + 75.915}] $detector_top \
    delay_trim3 metal3 [expr {$detector_x + 41.33}] $detector_top \
    delay_trim2 metal3 [expr {$detector_x + 28.18}] $detector_top \
    delay_trim1 metal3 [expr {$detector_x + 19.37}] $detector_top \
    delay_trim0 metal3 [expr {$detector_x + 12.7}] $detector_top \
    pump_trim3 metal3 8.0 0 pump_trim2 metal3 9.5 0 pump_trim1 metal3 11.0 0 pump_trim0 metal3 12.5 0 \
    data_out metal3 $data_x $detector_top] {
    if {$layer eq "metal4"} {
        edge_port $name $index $layer $x [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    } elseif {$y == 0} {
        edge_port $name $index $layer [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    } else {
        edge_port $name $index $layer [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] $y
    }
    incr index
}

# Label the sampling nets where the benches probe them
rect metal4 [expr {$detector_x + 13.65}] [expr {$detector_y + 13.55}] [expr {$detector_x + 14.15}] [expr {$detector_y + 13.85}]
label sample_clock c metal4
rect metal2 [expr {$detector_x + 5.52}] [expr {$detector_y + 19.67}] [expr {$detector_x + 6.02}] [expr {$detector_y + 19.93}]
label sample_data c metal2

save dulce_core
select top cell
lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
puts [format "dulce_core: %.3f by %.3f um, from (%.3f, %.3f) to (%.3f, %.3f)" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
check_drc dulce_core
quit -noprompt
