# Data input buffer layout

set here [file dirname [file normalize [info script]]]
source [file join $here detector_procs.tcl]
file mkdir [file join $here .. build layout]
cd [file join $here .. build layout]

start_cell det_input_buffer
set height $::cell_height
set width 4.2

# Draw rails and well
rails 0 $width $height
well 0 $::well_bottom $width [expr {$height + 0.2}]

# Draw the first stage
set m1 [device nfet_01v8 0.64 0.15 0.9 [nmos_y 0.64]]
set m2 [device pfet_01v8 1.28 0.15 0.9 [pmos_y 1.28]]
to_rail $m1 left $height
to_rail $m2 left $height
gate_stub $m1 top [dict get $m2 gate_bottom]
rect metal1 1.185 [dict get $m1 y] 1.355 [dict get $m2 y]

# Draw the output stage, pmos in two halves
set m3 [device nfet_01v8 1.26 0.15 2.1 [nmos_y 1.26]]
set m4a [device pfet_01v8 1.26 0.15 2.1 [pmos_y 1.26]]
set m4b [device pfet_01v8 1.26 0.15 3.3 [pmos_y 1.26]]
to_rail $m3 left $height
to_rail $m4a left $height
to_rail $m4b right $height
gate_stub $m3 top [dict get $m4a gate_bottom]
rect metal1 2.385 [dict get $m3 y] 2.555 [dict get $m4a y]
path metal1 0.17 [list [dict get $m4a right_stub] [dict get $m4a y] [dict get $m4b left_stub] [dict get $m4b y]]

# Wire the middle node
set mid_y 4.0
via1 [dict get $m1 right_stub] $mid_y
via1 2.1 $mid_y
gate_track $m4b bottom $mid_y
track $mid_y [dict get $m1 right_stub] 3.3

# Label the pins
via1 0.9 3.5
pin a metal2 0.6 3.37 1.1 3.63 1
via1 [dict get $m3 right_stub] 3.5
pin y metal2 2.27 3.37 2.77 3.63 2
pin vdd metal1 0 [expr {$height - $::rail_width}] $width $height 3
pin vss metal1 0 0 $width $::rail_width 4

finish det_input_buffer
if {![info exists ::detector_top]} {quit -noprompt}
