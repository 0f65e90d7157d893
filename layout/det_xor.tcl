# Complementary XOR layout

set here [file dirname [file normalize [info script]]]
source [file join $here detector_procs.tcl]
file mkdir [file join $here .. build layout]
cd [file join $here .. build layout]

# Take a taller row than the other cells for the mux tracks.
set ::cell_height 8.4

start_cell det_xor
set height $::cell_height
set width 15.0

# Draw rails and well
rails 0 $width $height
well 0 $::well_bottom $width [expr {$height + 0.2}]

# Draw the input inverters, each ahead of its own inverter and pass gate
set m21 [device nfet_01v8 1 0.15 0.9 [nmos_y 1]]
set m22 [device pfet_01v8 1.68 0.15 0.9 [pmos_y 1.68]]
set m3 [device nfet_01v8 0.64 0.15 2.1 [nmos_y 0.64]]
set m4 [device pfet_01v8 1.5 0.15 2.1 [pmos_y 1.5]]
set m1 [device nfet_01v8 0.42 0.15 3.3 [nmos_y 0.42]]
set m2 [device pfet_01v8 0.42 0.15 3.3 [pmos_y 0.42]]
set m23 [device nfet_01v8 1 0.15 4.5 [nmos_y 1]]
set m24 [device pfet_01v8 1.68 0.15 4.5 [pmos_y 1.68]]
set m7 [device nfet_01v8 0.84 0.15 5.7 [nmos_y 0.84]]
set m8 [device pfet_01v8 1.68 0.15 5.7 [pmos_y 1.68]]
set m5 [device nfet_01v8 0.84 0.15 6.9 [nmos_y 0.84]]
set m6 [device pfet_01v8 0.84 0.15 6.9 [pmos_y 0.84]]
foreach {nmos pmos} [list $m21 $m22 $m3 $m4 $m23 $m24 $m7 $m8] {
    to_rail $nmos left $height
    to_rail $pmos left $height
    common_gate $nmos $pmos
    straight $nmos $pmos right
}
foreach {nmos pmos} [list $m1 $m2 $m5 $m6] {
    straight $nmos $pmos left
    straight $nmos $pmos right
}

# Draw output inverters either side of the mux
set m17 [device nfet_01v8 1.1 0.15 8.1 [nmos_y 1.1]]
set m18 [device pfet_01v8 1.68 0.15 8.1 [pmos_y 1.68]]
set m19 [device nfet_01v8 1.1 0.15 14.1 [nmos_y 1.1]]
set m20 [device pfet_01v8 1.68 0.15 14.1 [pmos_y 1.68]]
foreach {nmos pmos} [list $m17 $m18 $m19 $m20] {
    to_rail $nmos left $height
    to_rail $pmos left $height
    common_gate $nmos $pmos
    straight $nmos $pmos right
}

# Draw the XNOR and XOR muxes, drains facing
set m9 [device nfet_01v8 0.84 0.15 9.3 [nmos_y 0.84]]
set m12 [device pfet_01v8 1.26 0.15 9.3 [pmos_y 1.26]]
set m11 [device nfet_01v8 0.84 0.15 10.5 [nmos_y 0.84]]
set m10 [device pfet_01v8 1.26 0.15 10.5 [pmos_y 1.26]]
set m13 [device nfet_01v8 0.84 0.15 11.7 [nmos_y 0.84]]
set m16 [device pfet_01v8 1.26 0.15 11.7 [pmos_y 1.26]]
set m15 [device nfet_01v8 0.84 0.15 12.9 [nmos_y 0.84]]
set m14 [device pfet_01v8 1.26 0.15 12.9 [pmos_y 1.26]]
foreach {nmos pmos side} [list $m9 $m12 right $m11 $m10 left $m13 $m16 right $m15 $m14 left] {
    common_gate $nmos $pmos
    straight $nmos $pmos $side
}

# Tie the pass gates to vdd and vss
set tie_high 3.0
set tie_low 4.8
sd_track $m4 left $tie_high
gate_track $m1 top $tie_high
gate_track $m5 top $tie_high
track $tie_high [dict get $m4 left_stub] 6.9
sd_track $m7 left $tie_low
gate_track $m2 bottom $tie_low
gate_track $m6 bottom $tie_low
track $tie_low 3.3 6.9

# Wire the inverted inputs to their inverters and pass gates
set input_y 3.45
via1 [dict get $m21 right_stub] $input_y
via1 2.1 $input_y
via1 [dict get $m1 left_stub] $input_y
track $input_y [dict get $m21 right_stub] [dict get $m1 left_stub]
via1 [dict get $m23 right_stub] $input_y
via1 5.7 $input_y
via1 [dict get $m5 left_stub] $input_y
track $input_y [dict get $m23 right_stub] [dict get $m5 left_stub]

# Route a_true and a_comp to the mux gates
set a_true_y 3.9
via1 [dict get $m1 right_stub] $a_true_y
via1 9.3 $a_true_y
via1 11.7 $a_true_y
track $a_true_y [dict get $m1 right_stub] 11.7
set a_comp_y 4.35
via1 [dict get $m3 right_stub] $a_comp_y
via1 10.5 $a_comp_y
via1 12.9 $a_comp_y
track $a_comp_y [dict get $m3 right_stub] 12.9

# Route b_true and b_comp in the device bands
set b_true_n 1.3
sd_track $m5 right $b_true_n
sd_track $m9 left $b_true_n
sd_track $m15 right $b_true_n
track $b_true_n [dict get $m5 right_stub] [dict get $m15 right_stub]
set b_comp_n 1.7
sd_track $m7 right $b_comp_n
sd_track $m11 right $b_comp_n
sd_track $m13 left $b_comp_n
track $b_comp_n [dict get $m7 right_stub] [dict get $m13 left_stub]
set b_true_p 6.7
sd_track $m6 right $b_true_p
sd_track $m10 right $b_true_p
sd_track $m16 left $b_true_p
track $b_true_p [dict get $m6 right_stub] [dict get $m16 left_stub]
set b_comp_p 7.1
sd_track $m8 right $b_comp_p
sd_track $m12 left $b_comp_p
sd_track $m14 right $b_comp_p
track $b_comp_p [dict get $m8 right_stub] [dict get $m14 right_stub]

# Route the mux outputs to the inverters
via1 8.1 $input_y
via1 [dict get $m9 right_stub] $input_y
via1 [dict get $m11 left_stub] $input_y
track $input_y 8.1 [dict get $m11 left_stub]
via1 [dict get $m13 right_stub] $input_y
via1 [dict get $m15 left_stub] $input_y
via1 14.1 $input_y
track $input_y [dict get $m13 right_stub] 14.1

# Label the pins, outputs half a cell apart on equal stubs
via1 0.9 3.9
pin a metal2 0.65 3.77 1.15 4.03 1
via1 4.5 2.55
pin b metal2 4.25 2.42 4.75 2.68 2
set output_y $tie_high
set y_x [expr {[dict get $m17 right_stub] - 0.15}]
set y_b_x [expr {[dict get $m19 right_stub] + 0.15}]
via1 [dict get $m17 right_stub] $output_y
track $output_y $y_x [dict get $m17 right_stub]
pin y metal2 [expr {$y_x - 0.25}] 2.87 [expr {$y_x + 0.25}] 3.13 3
via1 [dict get $m19 right_stub] $output_y
track $output_y [dict get $m19 right_stub] $y_b_x
pin y_b metal2 [expr {$y_b_x - 0.25}] 2.87 [expr {$y_b_x + 0.25}] 3.13 4
pin vdd metal1 0 [expr {$height - $::rail_width}] $width $height 5
pin vss metal1 0 0 $width $::rail_width 6

finish det_xor
if {![info exists ::detector_top]} {quit -noprompt}
