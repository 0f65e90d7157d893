# Current-starved delay line layout

set here [file dirname [file normalize [info script]]]
source [file join $here detector_procs.tcl]
file mkdir [file join $here .. build layout]
cd [file join $here .. build layout]

# Take a taller row for the 3.5 um pmos and five channel tracks.
set ::cell_height 10.8
set ::well_bottom 5.0

start_cell det_delay
set height $::cell_height
set pmos_top [expr {$height - 1.1}]

# Set the channel track heights
set bias_y 3.55
set trim_b_y 4.0
set mid_y 4.45
set trim_t_y 4.9
set pbias_y 5.35

# Set the band track heights, on contacts only
set starve_n_y 1.3
set switch_n_y 1.7
set starve_p_y [expr {$pmos_top - 0.2}]
set switch_p_y [expr {$pmos_top - 0.6}]

# Place a column at the next free x, either device may be empty
set next_x 0.2
proc extent {l} {
    return [expr {max($l / 2.0 + 0.29, max(0.145, $l / 2.0 - 0.02) + 0.355)}]
}
proc column {nmos pmos} {
    set half 0
    foreach spec [list $nmos $pmos] {
        if {$spec ne ""} {set half [expr {max($half, [extent [lindex $spec 1]])}]}
    }
    set x [expr {$::next_x + $half}]
    set ::next_x [expr {$x + $half + 0.2}]
    set placed {}
    if {$nmos ne ""} {
        lassign $nmos w l
        lappend placed [device nfet_01v8 $w $l $x [nmos_y $w]]
    } else {
        lappend placed {}
    }
    if {$pmos ne ""} {
        lassign $pmos w l
        lappend placed [device pfet_01v8 $w $l $x [pmos_y $w]]
    } else {
        lappend placed {}
    }
    return $placed
}
proc spec {w l} {
    return [list $w $l]
}

# Join a device's source and drain
proc joined {device} {
    path metal1 0.17 [list [dict get $device left_stub] [dict get $device y] [dict get $device right_stub] [dict get $device y]]
}

# Draw the two fixed output stages
lassign [column [spec 1.26 0.15] [spec 3.5 0.15]] mo3 mo4
lassign [column [spec 0.42 0.15] [spec 0.84 0.15]] mo1 mo2
foreach {nmos pmos} [list $mo3 $mo4 $mo1 $mo2] {
    to_rail $nmos left $height
    to_rail $pmos left $height
    common_gate $nmos $pmos
    straight $nmos $pmos right
}
set output_x [dict get $mo3 right_stub]
via1 $output_x $bias_y
via1 [dict get $mo3 x] $trim_b_y
via1 [dict get $mo1 right_stub] $trim_b_y
track $trim_b_y [dict get $mo3 x] [dict get $mo1 right_stub]

# Draw the output and starved inverters
lassign [column [spec 1.26 0.15] [spec 3.5 0.15]] m3 m4
to_rail $m3 left $height
to_rail $m4 left $height
common_gate $m3 $m4
straight $m3 $m4 right
set mid_start [dict get $m3 x]
via1 [dict get $m3 x] $mid_y
via1 [dict get $mo1 x] $trim_t_y
via1 [dict get $m3 right_stub] $trim_t_y
track $trim_t_y [dict get $mo1 x] [dict get $m3 right_stub]

lassign [column [spec 1.5 0.15] [spec 3.5 0.15]] m2 m1
common_gate $m2 $m1
straight $m2 $m1 right
via1 [dict get $m2 right_stub] $mid_y
sd_track $m2 left $starve_n_y
sd_track $m1 left $starve_p_y
set starve_start [dict get $m2 left_stub]
set input_x [dict get $m2 x]
via1 $input_x $bias_y

# Draw the four trim bits
set varactor_length {0.3 0.6 1.2 2.4}
set switch_n {{0.42} {0.84} {1.68} {1.68 1.68}}
set switch_p {{0.84} {1.68} {3.36} {3.36 3.36}}
set unit_start ""
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [column [spec 0.84 0.15] [spec 0.84 0.15]] ni pi
    to_rail $ni left $height
    to_rail $pi left $height
    common_gate $ni $pi
    straight $ni $pi right
    via1 [dict get $ni x] $trim_t_y
    set trim_x($bit) [dict get $ni x]
    via1 [dict get $ni right_stub] $trim_b_y
    set trim_b_start [dict get $ni right_stub]

    lassign [column [spec 0.84 0.15] [spec 0.84 0.15]] nj pj
    to_rail $nj left $height
    to_rail $pj left $height
    common_gate $nj $pj
    straight $nj $pj right
    via1 [dict get $nj x] $trim_b_y
    via1 [dict get $nj right_stub] $trim_t_y
    set trim_t_start [dict get $nj right_stub]

    set length [lindex $varactor_length $bit]
    lassign [column [spec 0.42 $length] [spec 0.42 $length]] nv pv
    common_gate $nv $pv
    joined $nv
    joined $pv
    via1 [dict get $nv x] $mid_y
    set mid_end [dict get $nv x]
    sd_track $nv right $trim_b_y
    sd_track $pv right $trim_t_y

    set switch_start ""
    foreach wn [lindex $switch_n $bit] wp [lindex $switch_p $bit] {
        lassign [column [spec $wn 0.15] [spec $wp 0.15]] ns ps
        gate_track $ns top $trim_b_y
        gate_track $ps bottom $trim_t_y
        sd_track $ns left $starve_n_y
        sd_track $ps left $starve_p_y
        if {$wn >= 0.84} {
            sd_track $ns right $switch_n_y
        }
        sd_track $ps right $switch_p_y
        if {$switch_start eq ""} {
            set switch_start [dict get $ns right_stub]
        }
    }
    track $trim_b_y $trim_b_start [dict get $ns x]
    track $trim_t_y $trim_t_start [dict get $ns x]

    for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
        lassign [column [spec 1.33 1] [spec 2.93 1]] nu pu
        if {$unit_start eq ""} {set unit_start [dict get $nu x]}
        gate_track $nu top $bias_y
        gate_track $pu bottom $pbias_y
        to_rail $nu right $height
        to_rail $pu right $height
        if {$bit == 0} {
            # Join the small switch straight to its single unit, whose
            # contacts are too short for two band tracks.
            path metal1 0.17 [list [dict get $ns right_stub] [dict get $ns y] [dict get $nu left_stub] [dict get $ns y]]
        } else {
            sd_track $nu left $switch_n_y
        }
        sd_track $pu left $switch_p_y
        set switch_end [dict get $nu left_stub]
    }
    if {$bit > 0} {
        track $switch_n_y $switch_start $switch_end
    }
    track $switch_p_y $switch_start $switch_end
}

# Draw the fixed current, five units a side
for {set unit 0} {$unit < 5} {incr unit} {
    lassign [column [spec 1.33 1] [spec 2.93 1]] nf pf
    gate_track $nf top $bias_y
    gate_track $pf bottom $pbias_y
    to_rail $nf right $height
    to_rail $pf right $height
    sd_track $nf left $starve_n_y
    sd_track $pf left $starve_p_y
}
track $starve_n_y $starve_start [dict get $nf left_stub]
track $starve_p_y $starve_start [dict get $pf left_stub]

# Draw the bias diodes
lassign [column [spec 0.42 1] [spec 1.26 1]] mb1 mb3
to_rail $mb1 right $height
to_rail $mb3 right $height
gate_track $mb1 top $bias_y
sd_track $mb1 left $bias_y
gate_track $mb3 bottom $pbias_y
sd_track $mb3 left $pbias_y
lassign [column [spec 0.42 1] ""] mb2 unused
to_rail $mb2 right $height
gate_track $mb2 top $bias_y
sd_track $mb2 left $pbias_y
set bias_x [dict get $mb2 x]
track $bias_y $unit_start $bias_x
track $pbias_y $unit_start [dict get $mb2 left_stub]
track $mid_y $mid_start $mid_end

# Draw rails and well
set width [expr {ceil(($next_x + 0.2) * 10) / 10.0}]
rails 0 $width $height
well 0 $::well_bottom $width [expr {$height + 0.2}]
puts "det_delay: width $width"

# Label the pins
pin a metal2 [expr {$input_x - 0.25}] [expr {$bias_y - 0.13}] [expr {$input_x + 0.25}] [expr {$bias_y + 0.13}] 1
pin bias metal2 [expr {$bias_x - 0.25}] [expr {$bias_y - 0.13}] [expr {$bias_x + 0.25}] [expr {$bias_y + 0.13}] 2
foreach bit {3 2 1 0} index {3 4 5 6} {
    set x $trim_x($bit)
    pin trim$bit metal2 [expr {$x - 0.25}] [expr {$trim_t_y - 0.13}] [expr {$x + 0.25}] [expr {$trim_t_y + 0.13}] $index
}
pin y metal2 [expr {$output_x - 0.25}] [expr {$bias_y - 0.13}] [expr {$output_x + 0.25}] [expr {$bias_y + 0.13}] 7
pin vdd metal1 0 [expr {$height - $::rail_width}] $width $height 8
pin vss metal1 0 0 $width $::rail_width 9

finish det_delay
if {![info exists ::detector_top]} {quit -noprompt}
