# Pump sink arm with trim

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/pump_procs.tcl
file mkdir $root/build/layout
cd $root/build/layout
box values 0 0 0 0

# Draw the devices
make_device pump_sink_trim sky130_fd_pr__nfet_01v8 2.5 2 4
make_device pump_sink_trim_dummy sky130_fd_pr__nfet_01v8 2.5 2 1
make_device pump_sink_unit sky130_fd_pr__nfet_01v8 3.95 2 1
make_device pump_sink_bit3 sky130_fd_pr__nfet_01v8 2 0.15 1
make_device pump_sink_bit sky130_fd_pr__nfet_01v8 1 0.15 1
make_device pump_sink_cascode sky130_fd_pr__nfet_01v8 5 0.5 4
make_device pump_sink_switch sky130_fd_pr__nfet_01v8_lvt 4 0.15 1

start_cell pump_sink

# Arrange the trim units in rows mirrored about x = 0
# A unit is four series segments in one diffusion, and its three inner strips stay unwired.
set rows {
    {3 2 0 2 3}
    {2 1 3 1 2}
    {3 3 3 3 3}
}
lassign [dict get $terminals(pump_sink_trim) bbox] tx1 - tx2
set trim_pitch [expr {$tx2 - $tx1 + 0.8}]
lassign [dict get $terminals(pump_sink_trim_dummy) bbox] dx1 - dx2
set dummy_x [expr {2.5 * $trim_pitch + 0.8 - $dx1 - 0.4}]
lassign [reach_about_middle pump_sink_trim] trim_below trim_above
lassign [dict get $terminals(pump_sink_unit) bbox] fx1 - fx2
set unit_pitch [expr {$fx2 - $fx1 + 0.8}]
set edge [expr {$dummy_x + $dx2 + 1.2}]

# Build upwards from the lowest channel
set y 0.5
set channels {}
set trim {}
for {set r 2} {$r >= 0} {incr r -1} {
    set nets {}
    foreach bit [lindex $rows $r] { if {"bit$bit" ni $nets} { lappend nets bit$bit } }
    set nets [concat {vss} [lsort -decreasing $nets]]
    channel_tracks under$r $y $nets
    lappend channels under$r
    set y [expr {$y + 0.6 * [llength $nets] + 0.4 + $trim_below}]
    set k -2
    foreach bit [lindex $rows $r] {
        dict set trim T$r$k [list $bit [place_centred pump_sink_trim MT${r}_[expr {$k + 2}] [expr {$k * $trim_pitch}] $y]]
        incr k
    }
    foreach side {-1 1} {
        dict set trim D$r$side [list dummy [place_centred pump_sink_trim_dummy MD${r}_[expr {($side + 1) / 2}] [expr {$side * $dummy_x}] $y]]
    }
    set y [expr {$y + $trim_above + 0.8}]
    channel_tracks gates$r $y {vbn}
    set y [expr {$y + 1.4}]
}

# Place the fixed units, bit switches and cascode under one drain bus
channel_tracks under_units $y {vss bit3 bit2 bit1 bit0 nsteer}
set reach 0
foreach cell {pump_sink_unit pump_sink_bit pump_sink_bit3 pump_sink_cascode} {
    set reach [expr {max($reach, [lindex [reach_about_middle $cell] 0])}]
}
set bus_y [expr {$y + 0.6 * 5 + 0.8 + $reach}]
set units {}
for {set j 0} {$j < 9} {incr j} {
    dict set units MU$j [place_centred pump_sink_unit MU[expr {$j + 1}] [expr {($j - 4) * $unit_pitch}] $bus_y]
}
foreach side {-1 1} {
    dict set units MD$side [place_centred pump_sink_unit MDU[expr {($side + 1) / 2}] [expr {$side * 5 * $unit_pitch}] $bus_y]
}
set x [expr {-5.5 * $unit_pitch - 1.2}]
foreach {instance cell} {MS0 pump_sink_bit MS1 pump_sink_bit MS2 pump_sink_bit MS3 pump_sink_bit3} {
    lassign [dict get $terminals($cell) bbox] bx1 - bx2
    set x [expr {$x - $bx2}]
    dict set units $instance [place_centred $cell $instance $x $bus_y]
    set x [expr {$x + $bx1 - 1.0}]
}
lassign [dict get $terminals(pump_sink_cascode) bbox] bx1 - bx2
dict set units MC [place_centred pump_sink_cascode MC [expr {5.5 * $unit_pitch + 1.2 - $bx1}] $bus_y]
lassign [extent $units] ux1 uy1 ux2 uy2
set y [expr {$uy2 + 0.8}]
channel_tracks over_units $y {vbn trim3 trim2 trim1 trim0 vbnc}
set y [expr {$y + 0.6 * 6 + 0.4}]
channel_tracks over_units_drains $y {nsteer vctrl dump vss}
set y [expr {$y + 0.6 * 4 + 0.6}]

# Place the steering switches on top
lassign [reach_about_middle pump_sink_switch] switch_below switch_above
set switch_y [expr {$y + $switch_below}]
set switches [dict create \
    MW1 [place_centred pump_sink_switch MW1 -3.0 $switch_y] \
    MW2 [place_centred pump_sink_switch MW2 3.0 $switch_y]]
set y [expr {$switch_y + $switch_above + 0.8}]
channel_tracks top $y {down down_b}
set top_y [expr {$y + 1.2}]

# Wire the trim rows
dict for {key entry} $trim {
    lassign $entry bit terms
    set r [string index $key 1]
    if {$bit eq "dummy"} {
        short $terms
        drop $terms 0 under$r vss
        continue
    }
    lift $terms gates$r vbn
    set x [lindex [dict get $terms bbox] 0]
    if {$x > 0} {
        drop $terms 0 under$r vss
        drop $terms 4 under$r bit$bit
    } else {
        drop $terms 0 under$r bit$bit
        drop $terms 4 under$r vss
    }
}

# Wire the unit row and its drain bus
set bus_xs {}
for {set j 0} {$j < 9} {incr j} {
    set terms [dict get $units MU$j]
    lift $terms over_units vbn
    set drain [expr {$j > 4 ? 0 : 1}]
    drop $terms [expr {1 - $drain}] under_units vss
    lappend bus_xs [lindex [dict get $terms strips] $drain]
}
foreach side {-1 1} {
    set terms [dict get $units MD$side]
    short $terms
    drop $terms 0 under_units vss
}
foreach {instance trim_net} {MS0 trim0 MS1 trim1 MS2 trim2 MS3 trim3} {
    set terms [dict get $units $instance]
    lift $terms over_units $trim_net
    lappend bus_xs [lindex [dict get $terms strips] 0]
    drop $terms 1 under_units bit[string index $instance 2]
}
set terms [dict get $units MC]
lift $terms over_units vbnc
foreach index {0 2 4} { lappend bus_xs [lindex [dict get $terms strips] $index] }
foreach index {1 3} { drop $terms $index under_units nsteer }
set bus_left 1e9
set bus_right -1e9
foreach strip $bus_xs {
    lassign $strip x1 - x2
    set x [expr {($x1 + $x2) / 2.0}]
    via1 $x $bus_y
    set bus_left [expr {min($bus_left, $x)}]
    set bus_right [expr {max($bus_right, $x)}]
}

# Wire the steering switches
lift [dict get $switches MW1] top down
lift [dict get $switches MW2] top down_b
drop [dict get $switches MW1] 0 over_units_drains vctrl
drop [dict get $switches MW1] 1 over_units_drains nsteer
drop [dict get $switches MW2] 0 over_units_drains nsteer
drop [dict get $switches MW2] 1 over_units_drains dump

# Tap the substrate along every channel and at the row ends
foreach name $channels {
    set ty [expr {[track_y $name vss] - 0.6}]
    tap_rule p [expr {-$edge}] $edge $ty
    foreach x [list [expr {-$edge}] $edge] {
        mcon $x $ty
        rect metal1 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] [track_y $name vss]
        reach $name vss $x
    }
}
set ty [expr {[track_y under_units vss] - 0.6}]
tap_rule p [expr {-$edge}] $edge $ty
foreach x [list [expr {-$edge}] $edge] {
    mcon $x $ty
    rect metal1 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] [track_y under_units vss]
    reach under_units vss $x
}
set ty [expr {$switch_y - 0.5}]
foreach x {-6.0 6.0} {
    tap_column p $x [expr {$ty - 1.0}] [expr {$ty + 1.0}] over_units_drains vss
}

# Set the spines, ports on the left and inner nets on the right
set index 0
foreach net {vbn vbnc trim3 trim2 trim1 trim0 vctrl dump} {
    set_spine $net [expr {$ux1 - 1.0 - 0.8 * $index}]
    incr index
}
set index 0
foreach net {vss bit3 bit2 bit1 bit0 nsteer} {
    set_spine $net [expr {$ux2 + 1.0 + 0.8 * $index}]
    incr index
}
draw_path metal2 0.3 $bus_left $bus_y $bus_right $bus_y
finish_tracks

# Label the loop ports at the top of their spines
foreach net {vctrl dump} {
    set x $spines($net)
    set y [lindex [lsort -real [lmap key [array names tracks *,$net] {lindex $tracks($key) 0}]] end]
    port_label $net metal3 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] $y
}

# Run the bias, trim and ground spines down to the bottom edge and label them there
foreach net {vbn vbnc trim3 trim2 trim1 trim0 vss} {
    set x $spines($net)
    set y [lindex [lsort -real [lmap key [array names tracks *,$net] {lindex $tracks($key) 0}]] 0]
    draw_path metal3 0.3 $x -0.2 $x $y
    port_label $net metal3 [expr {$x - 0.15}] -0.35 [expr {$x + 0.15}] 0.25
}

# Bring the steering inputs up to the top edge over their switches
foreach {instance net} {MW1 down MW2 down_b} {
    set x [lindex $tracks(top,$net) 1 0]
    via2 $x [track_y top $net]
    draw_path metal3 0.3 $x [track_y top $net] $x $top_y
    port_label $net metal3 [expr {$x - 0.15}] [expr {$top_y - 0.6}] [expr {$x + 0.15}] $top_y
}

save pump_sink
check_drc pump_sink
quit -noprompt
