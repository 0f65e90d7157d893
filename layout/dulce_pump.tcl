# Three-arm charge pump

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/pump_procs.tcl
cd $root/build/layout
box values 0 0 0 0

# Read the leaf cells' ports
foreach cell {pump_bias pump_source pump_sink pump_buffer} {
    set ports($cell) [ports_of $cell.mag]
}

start_cell dulce_pump

# Place a leaf cell and return its ports in pump coordinates
proc place_leaf {cell instance x y {orient 0}} {
    global ports
    box values [to_grid $x] [to_grid $y] [to_grid $x] [to_grid $y]
    getcell $cell $orient child 0 0 parent [to_grid $x] [to_grid $y]
    identify $instance
    set placed {}
    dict for {name rect} $ports($cell) {
        lassign $rect x1 y1 x2 y2
        if {$orient eq "180"} {
            lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
        }
        dict set placed $name [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $placed
}

# Stack the arms over the sink on the matching axis x = 0, bias and buffer beside them
set bias_y 14.37
set sink_y 45.85
set arms_y 114.33
set bias [place_leaf pump_bias xbias -30.7 $bias_y]
set sink [place_leaf pump_sink xsink 0 $sink_y]
set arm1 [place_leaf pump_source xarm1 0 $arms_y]
set arm3 [place_leaf pump_source xarm3 0 $arms_y 180]
set buffer [place_leaf pump_buffer xbuffer 44.5 60.65]

# Set out the routing channels on metal4
proc routing {name y nets} {
    global lanes
    foreach net $nets {
        set lanes($name,$net) [list $y {}]
        set y [expr {$y + 0.8}]
    }
}
routing bottom 1.5 {vss vdd vctrl dump bias_buffer bias_pump pump_trim3 pump_trim2 pump_trim1 pump_trim0}
routing lower 36.5 {vss vdd bias_pump vbnc vbp vbpc pump_trim3 pump_trim2 pump_trim1 pump_trim0}
routing upper 94.5 {vdd vbp vbpc vctrl dump}

# Drop a metal3 line from a point to a channel lane and note it there
proc hook {name net x y} {
    global lanes
    lassign $lanes($name,$net) lane xs
    draw_path metal3 0.3 $x $y $x $lane
    via3 $x $lane
    lappend xs $x
    set lanes($name,$net) [list $lane $xs]
}

proc middle {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Hook the leaf ports to the channels
foreach {port net} {vss vss vdd vdd bias_pump bias_pump vbnc vbnc vbp vbp vbpc vbpc} {
    lassign [middle [dict get $bias $port]] x y
    hook lower $net $x $y
}
foreach {port net} {vbn bias_pump vbnc vbnc trim3 pump_trim3 trim2 pump_trim2 trim1 pump_trim1 trim0 pump_trim0 vss vss} {
    lassign [middle [dict get $sink $port]] x y
    hook lower $net $x $y
}
foreach port {vctrl dump} {
    lassign [middle [dict get $sink $port]] x y
    hook upper $port $x $y
}
foreach arm {arm1 arm3} {
    foreach port {vdd vbp vbpc vctrl dump} {
        lassign [middle [dict get [set $arm] $port]] x y
        hook upper $port $x $y
    }
}
foreach {port net} {vss vss vdd vdd bias_buffer bias_buffer inp vctrl inn dump out dump} {
    lassign [middle [dict get $buffer $port]] x y
    hook bottom $net $x $y
}

# Rise between the sink and the buffer from channel to channel
set x 31.5
foreach {net names} {
    vdd {bottom lower upper} vss {bottom lower} vctrl {bottom upper} dump {bottom upper}
    bias_pump {bottom lower} pump_trim3 {bottom lower} pump_trim2 {bottom lower}
    pump_trim1 {bottom lower} pump_trim0 {bottom lower} vbp {lower upper} vbpc {lower upper}
} {
    set ys [lmap name $names {lindex $lanes($name,$net) 0}]
    draw_path metal3 0.3 $x [lindex $ys 0] $x [lindex $ys end]
    foreach name $names {
        via3 $x [lindex $lanes($name,$net) 0]
        lset lanes($name,$net) 1 end+1 $x
    }
    set x [expr {$x + 0.9}]
}

# Bring the supply, bias and trim pins out on the bottom edge
set x 0.5
foreach net {vdd vss vctrl bias_pump bias_buffer pump_trim3 pump_trim2 pump_trim1 pump_trim0} {
    hook bottom $net $x 0
    port_label $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    set x [expr {$x + 1.5}]
}

# Draw the channel lanes
foreach key [array names lanes] {
    lassign $lanes($key) y xs
    if {[llength $xs] < 2} continue
    set xs [lsort -real $xs]
    draw_path metal4 0.3 [lindex $xs 0] $y [lindex $xs end] $y
}

# Fan the switch inputs in to evenly spaced pins on the top edge
# Each wire runs up on metal3 and across on metal4 at heights of its own. The
# shorter ones first run away from their pin and back, so that all six match
# the longest in length.
set top 141.0
set pitch 4.0
set starts [list \
    up1 [dict get $arm1 up] up1_b [dict get $arm1 up_b] down [dict get $sink down] \
    down_b [dict get $sink down_b] up3 [dict get $arm3 up] up3_b [dict get $arm3 up_b]]
set index 0
set longest 0
foreach {net rect} $starts {
    lassign $rect x1 y1 x2 y2
    set start($net) [list [expr {($x1 + $x2) / 2.0}] [expr {$net in {up3 up3_b} ? $y1 : $y2}]]
    set pin($net) [expr {($index - 2.5) * $pitch}]
    lassign $start($net) x y
    set direct($net) [expr {$top - $y + abs($pin($net) - $x)}]
    set longest [expr {max($longest, $direct($net))}]
    incr index
}
set index 0
foreach {net rect} $starts {
    lassign $start($net) x y
    set away [expr {$pin($net) > $x ? -1 : 1}]
    set far [expr {$x + $away * ($longest - $direct($net)) / 2.0}]
    set low [expr {130.5 + 1.6 * $index}]
    set high [expr {$low + 0.8}]
    if {abs($far - $x) < 0.5} {
        set far $x
        draw_path metal3 0.3 $x $y $x $high
    } else {
        draw_path metal3 0.3 $x $y $x $low
        via3 $x $low
        draw_path metal4 0.3 $x $low $far $low
        via3 $far $low
        draw_path metal3 0.3 $far $low $far $high
    }
    via3 $far $high
    draw_path metal4 0.3 $far $high $pin($net) $high
    via3 $pin($net) $high
    draw_path metal3 0.3 $pin($net) $high $pin($net) $top
    port_label $net metal3 [expr {$pin($net) - 0.15}] [expr {$top - 0.6}] [expr {$pin($net) + 0.15}] $top
    set length [expr {$top - $y + abs($far - $x) + abs($pin($net) - $far)}]
    puts [format "%s: pin at x %.2f, %.2f um of wire to its switch port" $net $pin($net) $length]
    incr index
}

save dulce_pump
select top cell
puts "dulce_pump: [lmap value [box values] {expr {$value * 0.005}}]"
check_drc dulce_pump
quit -noprompt
