# Pump bias references

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/pump_procs.tcl
file mkdir $root/build/layout
cd $root/build/layout
box values 0 0 0 0

# Draw the devices
make_device pump_bias_p14 sky130_fd_pr__pfet_01v8 7 2 2
make_device pump_bias_p4 sky130_fd_pr__pfet_01v8 4 0.5 1
make_device pump_bias_p084 sky130_fd_pr__pfet_01v8 0.84 1 1
make_device pump_bias_n4 sky130_fd_pr__nfet_01v8 4 2 1
make_device pump_bias_n2 sky130_fd_pr__nfet_01v8 2 0.5 1
make_device pump_bias_n042 sky130_fd_pr__nfet_01v8 0.42 1.6 1

start_cell pump_bias

# Place the PMOS row over the NMOS row
set gap 0.8
set p [place_row {MP4 pump_bias_p14 MP5 pump_bias_p14 MP11 pump_bias_p14 MP12 pump_bias_p4 MP8 pump_bias_p084} 1.5 14 $gap]
set n [place_row {MN3 pump_bias_n4 MN1 pump_bias_n4 MN9 pump_bias_n4 MN7 pump_bias_n4 MN2 pump_bias_n2 MN10 pump_bias_n2 MN6 pump_bias_n042} 1.5 4 $gap]
lassign [extent $p] px1 py1 px2 py2
lassign [extent $n] nx1 ny1 nx2 ny2
set right [expr {max($px2, $nx2) + 1.0}]

# Set out the channels
channel_tracks above [expr {$py2 + 0.6}] {nstart vbpc vbp}
channel_tracks gates [expr {$ny2 + 0.6}] {bias_pump vbnc}
channel_tracks drains [expr {$ny2 + 1.8}] {vdd nstart vbnc vbpc pref vbp}
channel_tracks below [expr {$ny1 - 5.4}] {vss nref bias_pump nstart vbnc vbpc ncopy vbp}
set index 0
foreach net {vss vdd bias_pump vbnc vbp vbpc nstart} {
    set_spine $net [expr {$right + 0.6 + 0.8 * $index}]
    incr index
}

# Wire the PMOS row
foreach {instance gate} {MP4 nstart MP5 nstart MP11 vbp MP12 vbpc MP8 vbpc} {
    lift [dict get $p $instance] above $gate
}
foreach {instance index net} {
    MP4 0 vdd MP4 1 nstart MP4 2 vdd
    MP5 0 vdd MP5 1 vbnc MP5 2 vdd
    MP11 0 vdd MP11 1 pref MP11 2 vdd
    MP12 0 pref MP12 1 vbp
    MP8 0 vdd MP8 1 vbpc
} {
    drop [dict get $p $instance] $index drains $net
}

# Wire the NMOS row
foreach {instance gate} {MN3 bias_pump MN1 bias_pump MN9 bias_pump MN7 bias_pump MN2 vbnc MN10 vbnc MN6 vbnc} {
    lift [dict get $n $instance] gates $gate
}
foreach {instance index net} {
    MN3 0 vss MN3 1 nstart
    MN1 0 vss MN1 1 nref
    MN9 0 vss MN9 1 ncopy
    MN7 0 vss MN7 1 vbpc
    MN2 0 nref MN2 1 bias_pump
    MN10 0 ncopy MN10 1 vbp
    MN6 0 vss MN6 1 vbnc
} {
    drop [dict get $n $instance] $index below $net
}

# Tap the well and the substrate at both ends of each row
foreach x [list 0.5 [expr {$right - 0.4}]] {
    tap_column n $x [expr {$py1 + 0.5}] [expr {$py2 - 0.8}] drains vdd
    tap_column p $x [expr {$ny1 + 0.3}] [expr {$ny2 - 0.3}] below vss
}
rect nwell -0.3 [expr {$py1 - 0.3}] [expr {$right + 0.4}] [expr {$py2 + 0.2}]

finish_tracks

# Label the ports on their spines
set top [expr {[track_y above vbp] + 1.0}]
foreach net {vss vdd bias_pump vbnc vbp vbpc} {
    set x $spines($net)
    draw_path metal3 0.3 $x [track_y below vss] $x $top
    port_label $net metal3 [expr {$x - 0.15}] [expr {$top - 0.6}] [expr {$x + 0.15}] $top
}

save pump_bias
check_drc pump_bias
quit -noprompt
