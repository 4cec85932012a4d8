# bias mirror, drawn with the kit's device generators, every wire placed in this script
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl

# device sizes: one unit is an output of 10 uA, five units make the diode for the pin's 50 uA
set unit_w 1.25
set unit_l 0.25
set lmin 0.13
# switches: the pass pair joins pin and gate line fast at release, the pull-up and the clamp
# only hold static nodes in power-down
set pass_w 2.0
set pullup_w 0.5
set clamp_w 1.0

# pin pitch along the top edge, wider than the unit pitch so that each output needs one short jog
set pin_pitch 2.2
set track 0.5

load bias -silent
box 0 0 0 0
snap internal

source layout/draw.tcl

# unit order in the mirror row: d for the diode, k for output k, in the row's position order;
# the diode units sit at the centre and near the quarter points, so the diode's centroid is
# within 0.1 unit of the outputs'
set order {1 15 d 2 14 3 d 13 4 d 12 5 11 d 6 10 7 d 9 8}

set left 1.8
set riser_x [expr {$left - 1.0}]

# bottom tracks: supply and power-down lines, far from the gate line
set bottom [channel 1.3 {VSS PD PDB}]

# power-down switches: gates drop to the bottom tracks, diffusions rise to the channel
set row_n_y [expr {[dict get $bottom PDB] + 1.1}]
set x [row [expr {$left - 0.6}] $row_n_y [list \
    [list MPULL sg13_lv_pmos $pullup_w $lmin 1] \
    [list MPASSP sg13_lv_pmos $pass_w $lmin 1]]]
row [expr {$x + 1.2}] $row_n_y [list \
    [list MPASSN sg13_lv_nmos $pass_w $lmin 1] \
    [list MCLAMP sg13_lv_nmos $clamp_w $lmin 1]]

# channel between the rows: the pin's line below the gate line
set channel_y [expr {[top_of {MPULL MPASSP MPASSN MCLAMP}] + 0.65}]
set middle [channel $channel_y {IBIAS gate} 0.6]

# mirror row: a dummy at each end, every unit in one orientation
set row_m_y [expr {[dict get $middle gate] + 0.45}]
set entries [list [list DUMMYL sg13_lv_pmos $unit_w $unit_l 1]]
set units {}
set k 0
foreach u $order {
    set name [expr {$u eq "d" ? "MD$k" : "MO$u"}]
    lappend entries [list $name sg13_lv_pmos $unit_w $unit_l 1]
    lappend units $name
    incr k
}
lappend entries [list DUMMYR sg13_lv_pmos $unit_w $unit_l 1]
set right [row $left $row_m_y $entries]

# tracks over and above the mirror: vdd strap over the devices, then the pin's line and the jogs
set vdd_lo [expr {$row_m_y + 0.7}]
set vdd_hi [expr {$row_m_y + 1.7}]
set top [channel [expr {$row_m_y + 2.45}] {IBIAS jog}]
set height [expr {[dict get $top jog] + 0.8}]
set width [expr {$right + 1.0}]

# gate pins of a switch drop to a bottom track; the unused top contact is stretched for the metal1 area rule
proc gate_down {name net y} {
    global fixed
    lassign $fixed($name) x0 y0 x1 y1
    set xg [expr {$x0 + 0.765}]
    rect metal1 [expr {$xg - 0.13}] [expr {$y1 - 0.45}] [expr {$xg + 0.13}] $y1
    set yv [expr {$y0 - 0.45}]
    rect metal1 [expr {$xg - 0.105}] $yv [expr {$xg + 0.105}] [expr {$y0 + 0.45}]
    via 1 $xg $yv
    vwire metal2 $xg $yv $y
    via 2 $xg $y
    tap $net $y $xg
}

proc strip_up {name k net y} {
    global fixed lmin
    lassign $fixed($name) x0 y0 x1 y1
    set xs [expr {$x0 + 0.51 + $k * ($lmin + 0.38)}]
    vwire metal2 $xs [expr {($y0 + $y1) / 2.0}] $y
    via 2 $xs $y
    tap $net $y $xs
}

# a strip tied to the guard ring beside it
proc strip_to_ring {name side} {
    global fixed
    lassign $fixed($name) x0 y0 x1 y1
    set yc [expr {($y0 + $y1) / 2.0}]
    if {$side eq "left"} {
        rect metal1 [expr {$x0 - 0.08}] [expr {$yc - 0.105}] [expr {$x0 + 0.66}] [expr {$yc + 0.105}]
    } else {
        rect metal1 [expr {$x1 - 0.66}] [expr {$yc - 0.105}] [expr {$x1 + 0.08}] [expr {$yc + 0.105}]
    }
}

gate_down MPULL PDB [dict get $bottom PDB]
gate_down MPASSP PD [dict get $bottom PD]
gate_down MPASSN PDB [dict get $bottom PDB]
gate_down MCLAMP PD [dict get $bottom PD]
strip_to_ring MPULL left
strip_up MPULL 1 gate [dict get $middle gate]
strip_up MPASSP 0 gate [dict get $middle gate]
strip_up MPASSP 1 IBIAS [dict get $middle IBIAS]
strip_up MPASSN 0 IBIAS [dict get $middle IBIAS]
strip_up MPASSN 1 gate [dict get $middle gate]
strip_up MCLAMP 0 IBIAS [dict get $middle IBIAS]
strip_to_ring MCLAMP right
bulk MPASSN VSS [dict get $bottom VSS]

# the two pmos rings joined, and tied to the mirror's vdd strap; the pull-up's source strip
# keeps the generator's small metal2 pad, which is stretched for the area rule
lassign $fixed(MPULL) px0 py0 px1 py1
lassign $fixed(MPASSP) qx0 qy0 qx1 qy1
set ylink [expr {($py0 + $py1) / 2.0}]
vwire metal2 [expr {$px0 + 0.51}] [expr {$ylink - 0.3}] [expr {$ylink + 0.3}]
rect metal1 [expr {$px1 - 0.08}] [expr {$ylink - 0.105}] [expr {$qx0 + 0.08}] [expr {$ylink + 0.105}]
via 1 $px0 $ylink
vwire metal2 $px0 $ylink [expr {$row_m_y + 1.2}]

# mirror units: gate from the bottom contact to the gate line, source to the strap, drain up
proc unit {name gate_net drain_net drain_y} {
    global fixed vdd_lo vdd_hi
    lassign $fixed($name) x0 y0 x1 y1
    set xs [expr {$x0 + 0.51}]
    set xg [expr {$x0 + 0.825}]
    set xd [expr {$x0 + 1.14}]
    if {$gate_net eq "VDD"} {
        # dummy: gate tied to its drain over the top contact
        rect metal1 [expr {$xg - 0.13}] [expr {$y0 + 1.98}] [expr {$xd + 0.15}] [expr {$y0 + 2.14}]
        rect metal1 [expr {$xd - 0.15}] [expr {$y0 + 1.7}] [expr {$xd + 0.15}] [expr {$y0 + 2.14}]
        rect metal1 [expr {$xg - 0.13}] $y0 [expr {$xg + 0.13}] [expr {$y0 + 0.45}]
    } else {
        rect metal1 [expr {$xg - 0.13}] [expr {$y0 + 1.98}] [expr {$xg + 0.13}] $y1
        set yv [expr {$y0 - 0.45}]
        rect metal1 [expr {$xg - 0.105}] $yv [expr {$xg + 0.105}] [expr {$y0 + 0.45}]
        via 1 $xg $yv
        via 2 $xg $yv
        # the via stack's metal2 runs on under the ring, for the area rule
        rect metal2 [expr {$xg - 0.1}] [expr {$yv - 0.145}] [expr {$xg + 0.1}] [expr {$y0 + 0.2}]
        tap gate $yv $xg
    }
    foreach y [list [expr {$vdd_lo + 0.25}] [expr {$vdd_hi - 0.25}]] {
        via 2 $xs $y
        if {$drain_net eq "VDD"} { via 2 $xd $y }
    }
    if {$drain_net ne "VDD"} {
        vwire metal2 $xd [expr {$y0 + 1.2}] $drain_y
        via 2 $xd $drain_y
    }
    return $xd
}

# every guard ring junction of the mirror on the strap; 1 um of metal3, fed from the top metal
# at five points, keeps the sources within a few uV of each other at 200 uA
set junctions [list $left]
foreach name [concat DUMMYL $units DUMMYR] { lappend junctions [lindex $fixed($name) 2] }
foreach x $junctions {
    foreach y [list [expr {$vdd_lo + 0.25}] [expr {$vdd_hi - 0.25}]] {
        via 1 $x $y
        via 2 $x $y
    }
    vwire metal2 $x [expr {$vdd_lo + 0.25}] [expr {$vdd_hi - 0.25}]
}
rect metal3 [expr {$left - 0.2}] $vdd_lo [expr {$right + 0.2}] $vdd_hi

unit DUMMYL VDD VDD 0
unit DUMMYR VDD VDD 0
set drains [dict create]
foreach name $units {
    if {[string match MD* $name]} {
        set xd [unit $name gate IBIAS [dict get $top IBIAS]]
        tap IBIAS [dict get $top IBIAS] $xd
    } else {
        dict set drains [string range $name 2 end] [unit $name gate IB [dict get $top jog]]
    }
}

# outputs: one jog each to an even pitch, then straight up to the top edge
set outputs [lsearch -all -inline -not $order d]
set mean 0.0
dict for {k xd} $drains { set mean [expr {$mean + $xd / 15.0}] }
set y_jog [dict get $top jog]
set pins [dict create]
set p 0
foreach k $outputs {
    set xp [expr {$mean + ($p - 7) * $pin_pitch}]
    set xd [dict get $drains $k]
    # short jogs are stretched to meet the metal3 area rule
    set xm [expr {($xd + $xp) / 2.0}]
    set reach [expr {max(abs($xd - $xp) / 2.0, 0.3)}]
    hwire metal3 $y_jog [expr {$xm - $reach}] [expr {$xm + $reach}]
    via 3 $xp $y_jog
    vwire metal4 $xp $y_jog [expr {$height - 0.1}]
    dict set pins $k $xp
    incr p
}

# the pin's line: mirror diodes and switches joined at the left, then down to the bottom edge
tap IBIAS [dict get $top IBIAS] $riser_x
tap IBIAS [dict get $middle IBIAS] $riser_x
vwire metal4 $riser_x 0.1 [dict get $top IBIAS]
via 3 $riser_x [dict get $top IBIAS]
via 3 $riser_x [dict get $middle IBIAS]

# power-down lines enter at the left edge
tap PD [dict get $bottom PD] 0.1
tap PDB [dict get $bottom PDB] 0.1

set vss_x [expr {[lindex $fixed(MCLAMP) 2] + 2.0}]
tap VSS [dict get $bottom VSS] $vss_x

draw_tracks

# supplies on top metal: vdd over the mirror, vss over the bottom tracks
stack $vss_x [dict get $bottom VSS] 3 7
set vdd_y [expr {($vdd_lo + $vdd_hi) / 2.0}]
foreach j {3 7 11 15 19} {
    stack [lindex $junctions $j] $vdd_y 3 7
}
rect metal7 0 [expr {[dict get $bottom VSS] - 1.0}] $width [expr {[dict get $bottom VSS] + 1.4}]
rect metal7 0 [expr {$row_m_y + 0.2}] $width [expr {$height - 1.0}]

# ports
set index 1
port_label VDD metal7 0 [expr {$row_m_y + 0.2}] 1.0 [expr {$height - 1.0}] $index
incr index
port_label VSS metal7 0 [expr {[dict get $bottom VSS] - 1.0}] 1.0 [expr {[dict get $bottom VSS] + 1.4}] $index
incr index
port_label IBIAS metal4 [expr {$riser_x - 0.1}] 0 [expr {$riser_x + 0.1}] 0.2 $index
incr index
foreach net {PD PDB} {
    set y [dict get $bottom $net]
    port_label $net metal3 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}] $index
    incr index
}
for {set k 1} {$k <= 15} {incr k} {
    set xp [dict get $pins $k]
    port_label IB$k metal4 [expr {$xp - 0.1}] [expr {$height - 0.2}] [expr {$xp + 0.1}] $height $index
    incr index
}

puts "bias: [format %.2f $width] x [format %.2f $height] um"
dict for {k xp} $pins { puts "pin IB$k x [format %.3f $xp]" }

select top cell
gds write build/layout/bias_magic.gds
quit -noprompt
