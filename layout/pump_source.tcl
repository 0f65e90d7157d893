# Pump source arm

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/pump_procs.tcl
file mkdir $root/build/layout
cd $root/build/layout
box values 0 0 0 0

# Draw the devices
make_device pump_source_unit sky130_fd_pr__pfet_01v8 8.75 2 2
make_device pump_source_cascode sky130_fd_pr__pfet_01v8 5 0.5 4
make_device pump_source_switch sky130_fd_pr__pfet_01v8_lvt 4 0.35 1

start_cell pump_source

# Size the array around the origin
# The other arm is this cell turned 180 degrees about the origin, so it fills
# the empty slots and every channel holds its tracks at mirrored offsets.
lassign [dict get $terminals(pump_source_unit) bbox] ux1 uy1 ux2 uy2
set pitch [expr {$ux2 - $ux1 + 0.8}]
set half [expr {max($uy2, -$uy1)}]
set row [expr {2.6 + $half}]
set upper [expr {$row + $half + 2.0}]

# Place the current source units and the end dummies
set units {}
foreach {instance column side} {MP1A 0 1 MP1B 3 1 MP1C 1 -1 MP1D 2 -1 MD1 -1 1 MD2 4 1} {
    dict set units $instance [place_device pump_source_unit $instance \
        [expr {($column - 1.5) * $pitch}] [expr {$side * $row}]]
}
set left [expr {-2.5 * $pitch + $ux1}]
set right [expr {2.5 * $pitch + $ux2}]

# Set out the array channels
channel_tracks top $upper {vbp}
channel_tracks middle -0.6 {vbp}
channel_tracks middle_drains 1.2 {vdd nsource}
channel_tracks bottom [expr {-$upper + 0.6}] {vdd nsource}

# Wire the units
foreach instance {MP1A MP1B} {
    set terms [dict get $units $instance]
    lift $terms top vbp
    drop $terms 0 middle_drains vdd
    drop $terms 1 middle_drains nsource
    drop $terms 2 middle_drains vdd
}
foreach instance {MP1C MP1D} {
    set terms [dict get $units $instance]
    lift $terms middle vbp
    drop $terms 0 bottom vdd
    drop $terms 1 bottom nsource
    drop $terms 2 bottom vdd
}
foreach instance {MD1 MD2} {
    set terms [dict get $units $instance]
    short $terms
    drop $terms 0 middle_drains vdd
}

# Tap the well beside both rows
set tap_x [expr {$left - 0.8}]
tap_column n $tap_x [expr {$row + $uy1 + 0.5}] [expr {$row + $uy2 - 1.0}] middle_drains vdd
tap_column n $tap_x [expr {-$row + $uy1 + 0.5}] [expr {-$row + $uy2 - 1.0}] bottom vdd

# Run a well tap along the middle channel under the metal1 crossings
# The strip is symmetric about the origin, so the turned copy lies exactly on it.
rect nsubdiff $tap_x -0.25 [expr {-$tap_x}] 0.25
rect nsubdiffcont [expr {$tap_x + 0.12}] -0.085 [expr {-$tap_x - 0.12}] 0.085
rect locali $tap_x -0.25 [expr {-$tap_x}] 0.25
mcon $tap_x 0
rect metal1 [expr {$tap_x - 0.15}] 0 [expr {$tap_x + 0.15}] [track_y middle_drains vdd]

# Set the spines left of the array
set index 0
foreach net {nsource vdd vbp vctrl dump vbpc up_b up} {
    set_spine $net [expr {$tap_x - 1.0 - 0.8 * $index}]
    incr index
}
set spine_left [expr {$tap_x - 1.0 - 0.8 * ($index - 1)}]

# Place the cascode and switches left of the spines
set switches [place_row {MP2 pump_source_cascode MP3 pump_source_switch MP4 pump_source_switch} 0 0 1.0]
lassign [extent $switches] sx1 sy1 sx2 sy2
set shift [expr {$spine_left - 1.0 - $sx2}]
foreach instance {MP2 MP3 MP4} {
    delete_instance $instance
}
set switches [place_row {MP2 pump_source_cascode MP3 pump_source_switch MP4 pump_source_switch} $shift 0 1.0]
lassign [extent $switches] sx1 sy1 sx2 sy2

# Wire the cascode and switches
channel_tracks gates [expr {$sy2 + 0.6}] {vbpc up_b up}
channel_tracks drains [expr {$sy1 - 3.6}] {dump vctrl nsteer nsource vdd}
lift [dict get $switches MP2] gates vbpc
lift [dict get $switches MP3] gates up_b
lift [dict get $switches MP4] gates up
foreach {instance index net} {
    MP2 0 nsource MP2 1 nsteer MP2 2 nsource MP2 3 nsteer MP2 4 nsource
    MP3 0 vctrl MP3 1 nsteer
    MP4 0 dump MP4 1 nsteer
} {
    drop [dict get $switches $instance] $index drains $net
}
tap_column n [expr {$sx1 - 0.8}] [expr {$sy1 + 0.5}] [expr {$sy2 - 1.0}] drains vdd

finish_tracks

# Label the ports on their spines
foreach net {vdd vbp vctrl dump vbpc up_b up} {
    set x $spines($net)
    set y [lindex [lsort -real [lmap key [array names tracks *,$net] {lindex $tracks($key) 0}]] end]
    port_label $net metal3 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] $y
}

# Cover the cell with one well
rect nwell [expr {$sx1 - 1.5}] [expr {-$upper - 0.5}] [expr {0.6 - $tap_x}] [expr {$upper + 0.5}]

save pump_source
check_drc pump_source
quit -noprompt
