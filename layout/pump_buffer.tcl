# Dump node buffer

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/pump_procs.tcl
file mkdir $root/build/layout
cd $root/build/layout
box values 0 0 0 0

# Set the total width, length and drawn fingers of each device, and the capacitor sides
set sizes {
    MB1 {2 1 1}     MB2 {2 1 1}     MB3 {4 1 1}     MB4 {4 1 1}
    MB5 {0.42 1.2 1} MB6 {2 1 1}    MB7 {0.42 1.2 1}
    MTN {6 1 2}     MTP {12 1 2}    MN1 {8 0.5 2}   MN2 {8 0.5 2}
    MLA {2 0.5 1}   MLB {2 0.5 1}   MOA {12 0.5 2}  MOAC {24 1 4}
    MOB {12 0.5 2}  MOBC {24 1 4}   MMN {12 0.5 2}  MMNC {12 0.5 2}
    MOC {12 0.5 2}  MOCC {12 0.5 2} MP1 {16 0.5 4}  MP2 {16 0.5 4}
    MLD {2 0.5 1}   MLE {2 0.5 1}   MOD {12 0.5 2}  MODC {12 0.5 2}
    MOE {12 0.5 2}  MOEC {12 0.5 2} MMP {12 0.5 2}  MMPC {24 1 4}
    MOF {12 0.5 2}  MOFC {24 1 4}   MHA {1 2 1}     MHB {1 2 1}
    MHM {1 2 1}     MHC {1 2 1}     MHD {1 2 1}     MHE {1 2 1}
    MHN {1 2 1}     MHF {1 2 1}     MH {8 2 2}      MHP {28 1 4}
}
set c1_side 44
set ch_side 28

# List the kind, drain, gate and source of each device
set wiring {
    MB1 n {bias_buffer bias_buffer vss}  MB2 n {pbias bias_buffer vss}
    MB3 plvt {pbias pbias vdd}           MB4 plvt {vbnc pbias vdd}
    MB5 n {vbnc vbnc vss}                MB6 n {vbpc bias_buffer vss}
    MB7 plvt {vbpc vbpc vdd}             MTN n {tailn bias_buffer vss}
    MTP plvt {tailp pbias vdd}           MN1 nlvt {loada inp tailn}
    MN2 nlvt {loadb inn tailn}           MLA plvt {loada loada vdd}
    MLB plvt {loadb loadb vdd}           MOA plvt {srca loada vdd}
    MOAC plvt {out vbpc srca}            MOB plvt {srcb loadb vdd}
    MOBC plvt {mirn vbpc srcb}           MMN n {mirnx mirn vss}
    MMNC n {mirn vbnc mirnx}             MOC n {sinkc mirn vss}
    MOCC n {out vbnc sinkc}              MP1 plvt {loadd inp tailp}
    MP2 plvt {loade inn tailp}           MLD n {loadd loadd vss}
    MLE n {loade loade vss}              MOD n {sinkd loadd vss}
    MODC n {out vbnc sinkd}              MOE n {sinke loade vss}
    MOEC n {mirp vbnc sinke}             MMP plvt {mirpx mirp vdd}
    MMPC plvt {mirp vbpc mirpx}          MOF plvt {srcf mirp vdd}
    MOFC plvt {out vbpc srcf}            MHA plvt {hold loadb vdd}
    MHB plvt {mirh loada vdd}            MHM n {mirh mirh vss}
    MHC n {hold mirh vss}                MHD n {hold loade vss}
    MHE n {mirph loadd vss}              MHN plvt {mirph mirph vdd}
    MHF plvt {hold mirph vdd}            MH n {out hold vss}
    MHP plvt {out pbias vdd}
}

# Order the rows from the top, the first two in the well
set rows {
    {MB3 MB4 MB7 MTP MP1 MP2 MLA MLB MHA MHB MHN MHF}
    {MOA MOAC MOB MOBC MMP MMPC MOF MOFC MHP}
    {MB1 MB2 MB5 MB6 MTN MN1 MN2 MLD MLE MHM MHC MHD MHE MH}
    {MMN MMNC MOC MOCC MOD MODC MOE MOEC}
}

# Draw the devices
set models {n sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt plvt sky130_fd_pr__pfet_01v8_lvt}
set connections {}
foreach {instance kind nets} $wiring {
    dict set connections $instance $nets
    lassign [dict get $sizes $instance] width length fingers
    make_device pump_buffer_[string tolower $instance] [dict get $models $kind] \
        [expr {double($width) / $fingers}] $length $fingers
}
make_capacitor pump_buffer_c1 [expr {$c1_side / 2.0}]
make_capacitor pump_buffer_ch $ch_side

start_cell pump_buffer

# Find the nets each channel carries
proc strip_net {nets index} {
    lassign $nets drain gate source
    return [expr {$index % 2 ? $drain : $source}]
}
set count [llength $rows]
for {set r 0} {$r <= $count} {incr r} {
    set from_above($r) {}
    set from_below($r) {}
}
for {set r 0} {$r < $count} {incr r} {
    foreach instance [lindex $rows $r] {
        set nets [dict get $connections $instance]
        set fingers [lindex [dict get $sizes $instance] 2]
        lappend from_below($r) [lindex $nets 1]
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend from_above([expr {$r + 1}]) [strip_net $nets $i]
        }
    }
}
set rails {vdd vdd vss vss}
for {set r 1} {$r <= $count} {incr r} {
    lappend from_above($r) [lindex $rails [expr {$r - 1}]]
}

# Place rows and channels from the bottom up
set gap 0.8
set y 0.5
set placed {}
set ruled {}
for {set r $count} {$r >= 0} {incr r -1} {
    set below [lsort -unique $from_below($r)]
    set above [lsort -unique $from_above($r)]
    channel_tracks gates$r $y $below
    set y [expr {$y + 0.6 * [llength $below]}]
    if {$r > 0} {
        lappend ruled $r [expr {$y + 0.3}]
        set y [expr {$y + 0.6}]
    }
    channel_tracks strips$r $y $above
    set y [expr {$y + 0.6 * [llength $above] + 0.5}]
    if {$r == 0} break
    set specs {}
    set reach 0
    set height 0
    foreach instance [lindex $rows [expr {$r - 1}]] {
        set cell pump_buffer_[string tolower $instance]
        lappend specs $instance $cell
        lassign [reach_about_middle $cell] down up
        set reach [expr {max($reach, $down)}]
        set height [expr {max($height, $up)}]
    }
    set row_y($r) [expr {$y + $reach}]
    set x 1.5
    foreach {instance cell} $specs {
        lassign [dict get $terminals($cell) bbox] x1 - x2
        dict set placed $instance [place_centred $cell $instance [expr {$x - $x1}] $row_y($r)]
        set x [expr {$x - $x1 + $x2 + $gap}]
    }
    set row_bottom($r) $y
    set y [expr {$row_y($r) + $height + 0.8}]
    set row_top($r) $y
}
lassign [extent $placed] px1 py1 px2 py2

# Wire every device
for {set r 0} {$r < $count} {incr r} {
    foreach instance [lindex $rows $r] {
        set terms [dict get $placed $instance]
        set nets [dict get $connections $instance]
        set fingers [lindex [dict get $sizes $instance] 2]
        lift $terms gates$r [lindex $nets 1]
        for {set i 0} {$i <= $fingers} {incr i} {
            drop $terms $i strips[expr {$r + 1}] [strip_net $nets $i]
        }
    }
}

# Tap each row at its left end and along the channel below it
set right [expr {$px2 + 1.0}]
for {set r 1} {$r <= $count} {incr r} {
    set kind [expr {$r <= 2 ? "n" : "p"}]
    set rail [lindex $rails [expr {$r - 1}]]
    tap_column $kind 0.5 [expr {$row_bottom($r) + 0.3}] [expr {$row_top($r) - 1.2}] strips$r $rail
}
foreach {r ty} $ruled {
    if {$r == 2} continue
    set kind [expr {$r < 2 ? "n" : "p"}]
    set rail [lindex $rails [expr {$r - 1}]]
    tap_rule $kind 0.25 $right $ty
    mcon $right $ty
    rect metal1 [expr {$right - 0.15}] $ty [expr {$right + 0.15}] [track_y strips$r $rail]
    reach strips$r $rail $right
}
rect nwell -0.5 [expr {$row_bottom(2) - 0.8}] [expr {$right + 0.6}] [expr {$row_top(1) + 1.0}]

# Place the capacitors under the rows
# The left half of C1 is mirrored, so the bottom plate contacts face outwards and
# the top plates join across the middle.
set unit [dict get $plates(pump_buffer_c1) bottom]
set unit_width [expr {[lindex $unit 2] - [lindex $unit 0] + 0.6}]
set unit_height [expr {[lindex $unit 3] - [lindex $unit 1] + 0.6}]
set c1_x [expr {1.0 + $unit_width}]
set c1_y [expr {-4.0 - $unit_height}]
foreach {name dx dy orient} {C1A -1 -1 h C1B 1 -1 0 C1C -1 1 h C1D 1 1 0} {
    set x [expr {$c1_x + $dx * $unit_width / 2.0}]
    set y [expr {$c1_y + $dy * $unit_height / 2.0}]
    box values [to_grid $x] [to_grid $y] [to_grid $x] [to_grid $y]
    getcell pump_buffer_c1 $orient child 0 0 parent [to_grid $x] [to_grid $y]
    identify $name
}
lassign [dict get $plates(pump_buffer_c1) top] tx1 ty1 tx2 ty2
set tx1 [expr {$tx1 - 0.005}]
set ty1 [expr {$ty1 - 0.005}]
set tx2 [expr {$tx2 + 0.005}]
set ty2 [expr {$ty2 + 0.005}]

# Join the C1 bottom plates and top plates across the gaps
rect metal3 [expr {$c1_x - 0.4}] [expr {$c1_y - $unit_height + 0.3}] [expr {$c1_x + 0.4}] [expr {$c1_y + $unit_height - 0.3}]
rect metal3 [expr {$c1_x - $unit_width + 0.3}] [expr {$c1_y - 0.4}] [expr {$c1_x + $unit_width - 0.3}] [expr {$c1_y + 0.4}]
foreach dy {-1 1} {
    set y [expr {$c1_y + $dy * $unit_height / 2.0}]
    rect metal4 [expr {$c1_x - $unit_width / 2.0 - $tx1}] [expr {$y + $ty1}] [expr {$c1_x + $unit_width / 2.0 + $tx1}] [expr {$y + $ty2}]
}
foreach dx {-1 1} {
    set x [expr {$c1_x + $dx * $unit_width / 2.0}]
    set inner [expr {$dx < 0 ? -$tx2 : $tx1}]
    set outer [expr {$dx < 0 ? -$tx1 : $tx2}]
    rect metal4 [expr {$x + min($inner, $outer)}] [expr {$c1_y - $unit_height / 2.0 + $ty2}] [expr {$x + max($inner, $outer)}] [expr {$c1_y + $unit_height / 2.0 + $ty1}]
}

# Place CH beside C1
lassign [dict get $plates(pump_buffer_ch) bottom] hx1 hy1 hx2 hy2
set ch_x [expr {$c1_x + $unit_width + 2.0 - $hx1}]
set ch_y [expr {$c1_y - $unit_height + 0.2 - $hy1}]
box values [to_grid $ch_x] [to_grid $ch_y] [to_grid $ch_x] [to_grid $ch_y]
getcell pump_buffer_ch child 0 0 parent [to_grid $ch_x] [to_grid $ch_y]
identify CH
lassign [dict get $plates(pump_buffer_ch) top] hpx1 hpy1 hpx2 hpy2

# Run the load nodes' spines over the rows
# The diode-load nodes set the buffer's non-dominant poles, so each spine is placed where its
# tracks are shortest rather than out at the east edge. The core's supply risers cross the cell
# on metal3 (vss at x 15.5 from y 24.6, vdd at x 18.5 from y 60.6), so the spines keep clear of them.
set keepouts {{14.5 16.5 24.0} {17.5 19.5 59.9}}
set inner {}
foreach net {loada loadb loadd loade} {
    # span of each track and height of the spine
    set spans {}
    set ys {}
    foreach key [array names tracks *,$net] {
        lassign $tracks($key) y xs
        set xs [lsort -real $xs]
        lappend spans [list [lindex $xs 0] [lindex $xs end]]
        lappend ys $y
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]

    # shortest tracks clear of the risers and the other spines
    set best ""
    for {set step 30} {$step * 0.05 <= $px2} {incr step} {
        set x [expr {$step * 0.05}]
        set clear 1
        foreach keepout $keepouts {
            lassign $keepout x1 x2 y1
            if {$x > $x1 && $x < $x2 && $high > $y1} { set clear 0 }
        }
        foreach spine $inner {
            lassign $spine sx sy1 sy2
            if {abs($x - $sx) < 0.8 && $low < $sy2 && $sy1 < $high} { set clear 0 }
        }
        if {!$clear} continue
        set length 0
        foreach span $spans {
            lassign $span a b
            set length [expr {$length + max(0, $a - $x) + max(0, $x - $b)}]
        }
        if {$best eq "" || $length < $least - 1e-6} {
            set best $x
            set least $length
        }
    }
    set_spine $net $best
    lappend inner [list $best $low $high]
    puts [format "pump_buffer: %s spine at x %.2f, %.1f um of track beside its devices" $net $best $least]
}

# Set the other spines right of the rows and capacitors
set spine_x [expr {max($right, $ch_x + $hx2) + 2.0}]
set index 0
foreach net {vss out hold vdd bias_buffer inp inn} {
    set_spine $net [expr {$spine_x + 0.8 * $index}]
    incr index
}
foreach net [lsort -unique [concat {*}[lmap r [array names from_below] {set from_below($r)}] {*}[lmap r [array names from_above] {set from_above($r)}]]] {
    if {![info exists spines($net)]} {
        set used 0
        foreach key [array names tracks *,$net] { incr used }
        if {$used > 1} {
            set_spine $net [expr {$spine_x + 0.8 * $index}]
            incr index
        }
    }
}
finish_tracks

# Wire the capacitors to their spines
proc lowest_track {net} {
    global tracks
    return [lindex [lsort -real [lmap key [array names tracks *,$net] {lindex $tracks($key) 0}]] 0]
}
set c1_top [expr {$c1_y + $unit_height / 2.0 + $ty2}]
set c1_tap [expr {$c1_x + $unit_width / 2.0 + ($tx1 + $tx2) / 2.0}]
draw_path metal4 0.6 $c1_tap [expr {$c1_top + 0.3}] $c1_tap [expr {$c1_top + 1.5}] $spines(out) [expr {$c1_top + 1.5}]
via3 $spines(out) [expr {$c1_top + 1.5}]
draw_path metal3 0.3 $spines(out) [expr {$c1_top + 1.5}] $spines(out) [lowest_track out]
set ch_top [expr {$ch_y + $hpy2 + 0.005}]
set ch_tap [expr {$ch_x + ($hpx1 + $hpx2) / 2.0}]
draw_path metal4 0.6 $ch_tap [expr {$ch_top + 0.3}] $ch_tap [expr {$ch_top + 1.0}] $spines(hold) [expr {$ch_top + 1.0}]
via3 $spines(hold) [expr {$ch_top + 1.0}]
draw_path metal3 0.3 $spines(hold) [expr {$ch_top + 1.0}] $spines(hold) [lowest_track hold]
rect metal3 [expr {$c1_x + $unit_width - 0.4}] [expr {$ch_y + $hy1}] [expr {$ch_x + $hx1 + 0.1}] [expr {$ch_y + $hy2}]
rect metal3 [expr {$ch_x + $hx2 - 0.1}] [expr {$ch_y - 0.5}] [expr {$spines(vss) + 0.15}] [expr {$ch_y + 0.5}]
draw_path metal3 0.3 $spines(vss) $ch_y $spines(vss) [lowest_track vss]

# Run the port spines down to the bottom edge and label them there
set bottom [expr {$c1_y - $unit_height}]
foreach net {vss vdd bias_buffer inp inn out} {
    set x $spines($net)
    draw_path metal3 0.3 $x $bottom $x [lowest_track $net]
    port_label $net metal3 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$bottom + 0.45}]
}

save pump_buffer
check_drc pump_buffer
quit -noprompt
