# TSPC flip-flop layout

set here [file dirname [file normalize [info script]]]
source [file join $here detector_procs.tcl]
file mkdir [file join $here .. build layout]
cd [file join $here .. build layout]

start_cell det_tspc
set height $::cell_height
set width 7.8

# Draw rails and well
rails 0 $width $height
well 0 $::well_bottom $width [expr {$height + 0.2}]

# Draw the input latch
set m1 [device pfet_01v8 1 0.15 0.9 [pmos_y 1]]
set m3 [device nfet_01v8 0.42 0.15 0.9 [nmos_y 0.42]]
set m2 [device pfet_01v8 1 0.15 2.1 [pmos_y 1]]
set m6 [device nfet_01v8 1 0.15 2.1 [nmos_y 1]]
to_rail $m1 left $height
to_rail $m3 left $height
to_rail $m6 left $height
gate_stub $m3 top [dict get $m1 gate_bottom]
gate_stub $m6 top [dict get $m2 gate_bottom]
path metal1 0.17 [list [dict get $m1 right_stub] [dict get $m1 y] [dict get $m2 left_stub] [dict get $m2 y]]

# Draw the precharge stage
set m4 [device pfet_01v8 0.84 0.15 3.3 [pmos_y 0.84]]
set m5 [device nfet_01v8 1 0.15 3.3 [nmos_y 1]]
to_rail $m4 left $height
path metal1 0.17 [list [dict get $m6 right_stub] [dict get $m6 y] [dict get $m5 left_stub] [dict get $m5 y]]
rect metal1 3.585 [dict get $m5 y] 3.755 [dict get $m4 y]

# Draw the output latch
set m7 [device pfet_01v8 1.5 0.15 4.5 [pmos_y 1.5]]
set m9 [device nfet_01v8 0.84 0.15 4.5 [nmos_y 0.84]]
set m8 [device nfet_01v8 0.84 0.15 5.7 [nmos_y 0.84]]
to_rail $m7 left $height
to_rail $m9 left $height
gate_stub $m9 top [dict get $m7 gate_bottom]
path metal1 0.17 [list [dict get $m9 right_stub] [dict get $m9 y] [dict get $m8 left_stub] [dict get $m8 y]]

# Draw the output inverter
set m10 [device nfet_01v8 1 0.15 6.9 [nmos_y 1]]
set m11 [device pfet_01v8 1.68 0.15 6.9 [pmos_y 1.68]]
to_rail $m10 left $height
to_rail $m11 left $height
gate_stub $m10 top [dict get $m11 gate_bottom]
rect metal1 7.185 [dict get $m10 y] 7.355 [dict get $m11 y]

# Wire latch node x
set x_y 3.0
sd_track $m3 right $x_y
sd_track $m2 right $x_y
gate_track $m5 top $x_y
track $x_y [dict get $m3 right_stub] 3.3

# Wire precharged node y
set y_y 3.6
via1 3.67 $y_y
via1 4.5 $y_y
track $y_y 3.67 4.5

# Wire inverted output qb
set qb_y 3.0
sd_track $m7 right $qb_y
sd_track $m8 right $qb_y
via1 6.9 $qb_y
track $qb_y [dict get $m7 right_stub] 6.9

# Wire the clock
set clock_y 4.2
via1 2.1 $clock_y
gate_track $m4 bottom $clock_y
gate_track $m8 top $clock_y
track $clock_y 2.1 5.7

# Label the pins
via1 0.9 3.6
pin d metal2 0.65 3.47 1.15 3.73 1
pin clock metal2 2.0 4.07 2.5 4.33 2
via1 7.27 3.6
pin q metal2 7.02 3.47 7.52 3.73 3
pin vdd metal1 0 [expr {$height - $::rail_width}] $width $height 4
pin vss metal1 0 0 $width $::rail_width 5

finish det_tspc
if {![info exists ::detector_top]} {quit -noprompt}
