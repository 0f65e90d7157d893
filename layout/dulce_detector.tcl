# Triwave detector layout

set ::detector_top 1
set layout_dir [file dirname [file normalize [info script]]]

# Draw each leaf cell once
foreach leaf {det_input_buffer det_clock_buffer det_output_buffer det_tspc det_xor det_delay} {
    puts "drawing $leaf"
    source [file join $layout_dir $leaf.tcl]
}

start_cell dulce_detector

# Place an instance with its origin at x y
proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    set ::origin($name) [list $x $y]
    set ::cell_of($name) $cell
}

# Find an instance pin's centre
proc at {name pin} {
    lassign $::origin($name) x0 y0
    lassign $::pin_center($::cell_of($name),$pin) dx dy
    return [list [on_grid [expr {$x0 + $dx}]] [on_grid [expr {$y0 + $dy}]]]
}

# Run a pin on metal3 to a track or to any height
proc drop {name pin level} {
    lassign [at $name $pin] x y
    via2 $x $y
    path metal3 0.3 [list $x $y $x $level]
    via2 $x $level
    return $x
}

proc riser {name pin level} {
    lassign [at $name $pin] x y
    via2 $x $y
    path metal3 0.3 [list $x $y $x $level]
    return $x
}

# Stack a pin up to metal4 for the clock wiring
proc clock_stack {name pin} {
    lassign [at $name $pin] x y
    via2 $x $y
    via3 $x $y
    return [list $x $y]
}

proc m2_track {level xs} {
    set xs [lsort -real $xs]
    path metal2 0.3 [list [lindex $xs 0] $level [lindex $xs end] $level]
}

# Place the XOR row on the pump edge, the flip-flops, then the delay line
set left 3.0
set row_a 0.0
set row_b 11.0
set row_c 21.0
set top 32.0

foreach index {1 2 3 4} {
    place det_xor xxor$index [expr {$left + 15.0 * ($index - 1)}] $row_a
}
set x $left
foreach {cell name} {det_clock_buffer xclock_b_buffer det_clock_buffer xclock_buffer
                     det_tspc xff1 det_output_buffer xdata_out det_tspc xff2
                     det_output_buffer xdummy_q2 det_tspc xff3 det_output_buffer xdummy_q3 det_tspc xff4} {
    place $cell $name $x $row_b
    set x [expr {$x + ($cell eq "det_tspc" ? 7.8 : 4.2)}]
}
set row_b_end $x
place det_input_buffer xdata_buffer $left $row_c
place det_delay xdelay [expr {$left + 4.2}] $row_c
set row_c_end [expr {$left + 4.2 + 70.0}]
set row_a_end [expr {$left + 4 * 15.0}]
set right [expr {$row_c_end + 2.0}]

# Strap vss on the west side and vdd on the east
rect metal1 0 0 1.0 [expr {$row_c + $::rail_width}]
foreach row [list $row_a $row_b $row_c] {
    rect metal1 0 $row 1.0 [expr {$row + $::rail_width}]
    rect metal1 0 $row $left [expr {$row + $::rail_width}]
}
rect metal1 [expr {$right - 1.0}] [expr {8.4 - $::rail_width}] $right [expr {$row_c + 10.8}]
foreach {row_top row_end} [list 8.4 $row_a_end [expr {$row_b + 8.0}] $row_b_end [expr {$row_c + 10.8}] $row_c_end] {
    rect metal1 $row_end [expr {$row_top - $::rail_width}] $right $row_top
}

# The input buffer is shorter than the delay line, so carry the delay's
# vdd rail over it and down to the buffer's rail.
set delay_top [expr {$row_c + 10.8}]
rect metal1 $left [expr {$delay_top - $::rail_width}] [expr {$left + 4.2}] $delay_top
rect metal1 $left [expr {$row_c + 8.0 - $::rail_width}] [expr {$left + $::rail_width}] $delay_top

# Route the channel between the XOR and flip-flop rows
set q2_level 9.0
set q1_level 9.8
set out_level 10.5

set xs {}
lappend xs [drop xxor1 a $q1_level] [drop xxor2 a $q1_level]
lappend xs [drop xff1 q $q1_level] [drop xdata_out a $q1_level] [drop xff2 d $q1_level]
m2_track $q1_level $xs

set xs {}
lappend xs [drop xxor2 b $q2_level] [drop xxor3 b $q2_level]
lappend xs [drop xff2 q $q2_level] [drop xdummy_q2 a $q2_level] [drop xff3 d $q2_level]
m2_track $q2_level $xs

set xs {}
lappend xs [drop xxor3 a $q1_level] [drop xxor4 a $q1_level]
lappend xs [drop xff3 q $q1_level] [drop xdummy_q3 a $q1_level] [drop xff4 d $q1_level]
m2_track $q1_level $xs

# Merge the XOR4 and FF3 drops, whose pads almost touch
path metal3 0.5 [list [lindex [at xxor4 a] 0] $q1_level [lindex [at xff3 q] 0] $q1_level]

# Route retimed data to the east edge
set x [drop xdata_out y $out_level]
m2_track $out_level [list $x $right]
pin data_out metal2 [expr {$right - 0.5}] [expr {$out_level - 0.15}] $right [expr {$out_level + 0.15}] 17

# Tie dummy XOR input b to its vss rail
set x [riser xxor4 b 0.24]
via2 $x 0.24
via1 $x 0.24

# Route the channel between the flip-flop and delay rows
set data_level 19.8
set delayed_level 20.4
set corridor 2.0

set xs {}
lappend xs [drop xdata_buffer y $data_level] [drop xdelay a $data_level] [drop xff1 d $data_level]
m2_track $data_level $xs
set x [lindex [lsort -real $xs] 0]
box [um $x] [um [expr {$data_level - 0.13}]] [um [expr {$x + 0.5}]] [um [expr {$data_level + 0.13}]]
label sample_data c metal2

# Route delayed data down the west corridor
set x [drop xdelay y $delayed_level]
m2_track $delayed_level [list $corridor $x]
via2 $corridor $delayed_level
path metal3 0.3 [list $corridor $delayed_level $corridor $q2_level]
via2 $corridor $q2_level
set x [drop xxor1 b $q2_level]
m2_track $q2_level [list $corridor $x]

# Bring the clocks in from the west on metal4
set clock_b_in [clock_stack xclock_b_buffer a]
set clock_in [clock_stack xclock_buffer a]
path metal4 0.3 [list 0 [lindex $clock_b_in 1] {*}$clock_b_in]
set clock_low [expr {[lindex $clock_in 1] - 1.0}]
path metal4 0.3 [list 0 $clock_low [lindex $clock_in 0] $clock_low {*}$clock_in]
pin clock_b metal4 0 [expr {[lindex $clock_b_in 1] - 0.15}] 0.5 [expr {[lindex $clock_b_in 1] + 0.15}] 5
pin clock metal4 0 [expr {$clock_low - 0.15}] 0.5 [expr {$clock_low + 0.15}] 4

# Run sample_clock below the flip-flop clock pins and sample_clock_b above
set source [clock_stack xclock_buffer y]
set level [expr {[lindex $source 1] - 0.8}]
set ends {}
foreach name {xff1 xff3} {
    set sink [clock_stack $name clock]
    path metal4 0.3 [list [lindex $sink 0] $level {*}$sink]
    lappend ends [lindex $sink 0]
}
path metal4 0.3 [list {*}$source [lindex $source 0] $level [lindex $ends end] $level]
box [um [lindex $ends 0]] [um [expr {$level - 0.15}]] [um [expr {[lindex $ends 0] + 0.5}]] [um [expr {$level + 0.15}]]
label sample_clock c metal4

set source [clock_stack xclock_b_buffer y]
set level [expr {[lindex $source 1] + 1.7}]
set ends {}
foreach name {xff2 xff4} {
    set sink [clock_stack $name clock]
    path metal4 0.3 [list [lindex $sink 0] $level {*}$sink]
    lappend ends [lindex $sink 0]
}
path metal4 0.3 [list {*}$source [lindex $source 0] $level [lindex $ends end] $level]
box [um [lindex $ends 0]] [um [expr {$level - 0.15}]] [um [expr {[lindex $ends 0] + 0.5}]] [um [expr {$level + 0.15}]]
label sample_clock_b c metal4

# Bring inputs in from the north edge
foreach {name pin port index} {xdata_buffer a data_in 3 xdelay bias bias_delay 6 xdelay trim3 delay_trim3 7
                               xdelay trim2 delay_trim2 8 xdelay trim1 delay_trim1 9 xdelay trim0 delay_trim0 10} {
    set x [riser $name $pin $top]
    pin $port metal3 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top $index
}

# Run the XOR outputs to the pump edge
set index 11
foreach name {xxor1 xxor2 xxor3} {
    foreach {pin port} [list y [string range $name 1 end] y_b [string range $name 1 end]_b] {
        set x [riser $name $pin 0]
        pin $port metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3 $index
        puts "dulce_detector: $port at x $x"
        incr index
    }
}

# Label the supplies
pin vdd metal1 [expr {$right - 1.0}] 9.0 $right 10.0 1
pin vss metal1 0 2.0 1.0 3.0 2

finish dulce_detector
puts "dulce_detector: [expr {$right}] by $top um"
quit -noprompt
