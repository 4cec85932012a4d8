# phase generator, drawn with the kit's device generators, every wire placed in this script
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/phases.tcl

set lmin 0.13
set ldelay 0.28
set track 0.5
set width 33.0
set height 94.21

# shared lines at the right edge, as the row of slices carries them
set y_vdd 4.0
set y_vss 22.5
set y_stb 37.54
set y_pd 55.2
set y_phi1eb 60.3
set y_phi1 90.7
set y_phi2 92.7

load phases -silent
box 0 0 0 0
snap internal

source layout/draw.tcl

# via cuts over an area, with both metals around it
proc via_area {n x1 y1 x2 y2} {
    rect metal$n [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal[expr {$n + 1}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via$n $x1 $y1 $x2 $y2
}

# supply stack from metal3 to topmetal1 (top 6) or topmetal2 (top 7): nine via3 and via4 cuts,
# four topvia1 cuts, and four topvia2 cuts on a 3.9 um pad
proc power_stack {x y top {pad 2.1}} {
    rect metal3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    via_area 3 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    via_area 4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect via5 [expr {$x - 0.73}] [expr {$y - 0.73}] [expr {$x + 0.73}] [expr {$y + 0.73}]
    set h [expr {$pad / 2.0}]
    rect metal6 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$top == 7} {
        rect via6 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# driver row: each column is an inverter, pmos above nmos, both aligned on the gap between them.
# The gate bars of both devices are joined by a metal1 link through the gap; the output is
# metal3 over the inner halves of both devices, the supplies metal3 over the outer halves,
# down to the vss rail and up to the vdd rail.
set rail_vss_y 62.7
set rail_vdd_y 86.7
set rail_h 1.6
set n_top [expr {$rail_vss_y + $rail_h / 2.0 + 0.2 + 8.0 + 1.18}]
set p_bottom [expr {$n_top + 1.4}]
set y_lo [expr {$n_top + 0.3}]
set y_hi [expr {$y_lo + 0.55}]
set column_gap 1.0

proc column {name x pw pnf nw nnf {foot VSS}} {
    global lmin n_top p_bottom column fixed rail_vss_y rail_vdd_y rail_h
    set nh [expr {$nw + 1.18}]
    place ${name}_n sg13_lv_nmos $x [expr {$n_top - $nh}] w $nw l $lmin nf $nnf guard 1 \
        gtc 0 gbc 0 glc 1 grc 1 topc 1 botc 1 viagate 0 full_metal 0 conn_gates 1
    place ${name}_p sg13_lv_pmos $x $p_bottom w $pw l $lmin nf $pnf guard 1 \
        gtc 0 gbc 0 glc 1 grc 1 topc 1 botc 1 viagate 0 full_metal 0 conn_gates 1
    set nf [expr {max($pnf, $nnf)}]
    set x1 [expr {$x + $nf * 0.51 + 1.02}]
    set ycn [expr {$n_top - 0.59 - $nw / 2.0}]
    set ycp [expr {$p_bottom + 0.59 + $pw / 2.0}]
    set column($name) [list $x $x1 $ycn $ycp $nnf $pnf]

    # sources to the supplies, drains to the output
    foreach {dev nfing yc w side} [list n $nnf $ycn $nw -1 p $pnf $ycp $pw 1] {
        for {set k 0} {$k <= $nfing} {incr k} {
            set xs [expr {$x + 0.51 + $k * 0.51}]
            set outer [expr {$k % 2 == 0}]
            set far [expr {$yc + $side * ($w / 2.0 - 0.09)}]
            set near [expr {$yc + $side * 0.2}]
            if {!$outer} {
                set far [expr {$yc - $side * ($w / 2.0 - 0.09)}]
                set near [expr {$yc - $side * 0.2}]
            }
            rect via2 [expr {$xs - 0.1}] [expr {min($far, $near)}] [expr {$xs + 0.1}] [expr {max($far, $near)}]
        }
    }

    # supply and output regions, the sources of a footed nmos kept clear of the vss rail
    # the regions are wide lines side by side over the whole column, so they keep 0.25 um apart
    # (M3.e: 0.24 um beside a line wider than 0.39 um over a run of more than 1 um)
    set half_gap 0.125
    set foot_y [expr {$foot eq "VSS" ? $rail_vss_y : $rail_vss_y + $rail_h / 2.0 + 0.5}]
    rect metal3 $x $foot_y $x1 [expr {$ycn - $half_gap}]
    rect metal3 $x [expr {$ycn + $half_gap}] $x1 [expr {$ycp - $half_gap}]
    rect metal3 $x [expr {$ycp + $half_gap}] $x1 $rail_vdd_y

    # gate bars lengthened past the end strips, for the metal1 area of single fingers
    foreach {nfing yb} [list $nnf [expr {$n_top - 0.37}] $nnf [expr {$ycn - $nw / 2.0 - 0.22}] \
                            $pnf [expr {$p_bottom + 0.37}] $pnf [expr {$ycp + $pw / 2.0 + 0.22}]] {
        rect metal1 [expr {$x + 0.38}] [expr {$yb - 0.08}] [expr {$x + 0.64 + $nfing * 0.51}] [expr {$yb + 0.08}]
    }

    # wells to the supplies at the left ring
    foreach y [list [expr {$ycn - $nw / 4.0}] [expr {$ycp + $pw / 4.0}]] {
        via 1 $x $y
        # a footed nmos takes its well tie down to the rail instead
        if {$y < $ycn && $foot ne "VSS"} {
            vwire metal2 $x $y $rail_vss_y
            via 2 $x $rail_vss_y
            continue
        }
        via 2 $x $y
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# link x of a column: first strip, or the last strip that both devices share
proc link_x {name side} {
    global column
    lassign $column($name) x x1 ycn ycp nnf pnf
    set k [expr {$side eq "right" ? min($nnf, $pnf) : 0}]
    return [expr {$x + 0.51 + $k * 0.51}]
}

proc gate_link {name side} {
    global column n_top p_bottom
    set xl [link_x $name $side]
    rect metal1 [expr {$xl - 0.13}] [expr {$n_top - 0.45}] [expr {$xl + 0.13}] [expr {$p_bottom + 0.45}]
    return $xl
}

# pmos w, nf and nmos w, nf of each column, left to right
set columns {
    stb     8.0 4  6.0 2
    net17  10.0 1  4.0 1
    phi1eb  9.6 5  8.0 2
    phi1_1  8.0 2  8.0 2
    phi1   10.0 8  7.5 4
    phi2    9.6 5  5.0 2
    phi2_1  8.0 1  6.0 1
    phi2e   6.0 1  6.0 1
}

# the phi1_1 column is the upper half of a nand, whose lower nmos stands in row 5 below the rail
set feet {phi1_1 phi1_foot}
set x 1.0
foreach {name pw pnf nw nnf} $columns {
    column $name $x $pw $pnf $nw $nnf [expr {[dict exists $feet $name] ? [dict get $feet $name] : "VSS"}]
    set x [expr {[lindex $column($name) 1] + $column_gap}]
}

# one well over all the pmos of the row
set p_top [expr {$p_bottom + 10.0 + 1.18}]
rect nwell 0.54 [expr {$p_bottom - 0.46}] [expr {[lindex $column(phi2e) 1] + 0.46}] [expr {$p_top + 0.46}]

# rails
rect metal3 0.6 [expr {$rail_vss_y - $rail_h / 2.0}] [expr {$width - 2.5}] [expr {$rail_vss_y + $rail_h / 2.0}]
rect metal3 0.6 [expr {$rail_vdd_y - $rail_h / 2.0}] [expr {$width - 2.5}] [expr {$rail_vdd_y + $rail_h / 2.0}]

# gate links, inputs on metal1 below the gap's middle, predriver outputs on metal2 above it
foreach {name side} {stb right net17 left phi1eb right phi1_1 left phi1 left phi2 right phi2_1 left phi2e left} {
    set link($name) [gate_link $name $side]
}
proc gap_x {left right} {
    global column column_gap
    return [expr {[lindex $column($left) 1] + $column_gap / 2.0}]
}
set in_net16 [gap_x net17 phi1eb]
set in_phi1_seed [gap_x phi1eb phi1_1]
set in_clk_int_b [gap_x phi1_1 phi1]
set in_net7 [gap_x phi2 phi2_1]
foreach x [list $in_net16 $in_phi1_seed $in_clk_int_b $in_net7] {
    stack $x $y_lo 1 4
}
hwire metal1 $y_lo $in_net16 $link(net17) 0.16
hwire metal1 $y_lo $link(phi1eb) $in_phi1_seed 0.16
hwire metal1 $y_lo $in_clk_int_b $link(phi1_1) 0.16
hwire metal1 $y_lo $in_net7 $link(phi2_1) 0.16
foreach {from to} [list net17 stb phi1_1 phi1 phi2_1 phi2 phi2_1 phi2e] {
    set xo [expr {[lindex $column($from) 1] - 0.51}]
    via 2 $xo $y_hi
    hwire metal2 $y_hi $xo $link($to)
    via 1 $link($to) $y_hi
}

# output risers: via3 over the output region, metal4 to the line's height
proc out_riser {name x1 x2 y_to} {
    global column
    lassign $column($name) cx0 cx1 ycn ycp
    via_area 3 [expr {$x1 + 0.05}] [expr {$ycn + 0.35}] [expr {$x2 - 0.05}] [expr {$ycp - 0.35}]
    rect metal4 $x1 [expr {min($ycn + 0.3, $y_to - 0.75)}] $x2 [expr {max($ycp - 0.3, $y_to + 0.75)}]
}
proc line_end {x1 x2 y} {
    via_area 4 [expr {$x1 + 0.05}] [expr {$y - 0.6}] [expr {$x2 - 0.05}] [expr {$y + 0.6}]
}

# phi1 and phi2 up to their metal5 lines over the row
set x_phi1 [expr {[link_x phi1 left] + 1.04}]
out_riser phi1 $x_phi1 [expr {$x_phi1 + 2.0}] $y_phi1
line_end $x_phi1 [expr {$x_phi1 + 2.0}] $y_phi1
rect metal5 $x_phi1 [expr {$y_phi1 - 0.75}] $width [expr {$y_phi1 + 0.75}]
set x_phi2 [expr {[lindex $column(phi2) 0] + 1.05}]
out_riser phi2 $x_phi2 [expr {$x_phi2 + 1.5}] $y_phi2
line_end $x_phi2 [expr {$x_phi2 + 1.5}] $y_phi2
rect metal5 $x_phi2 [expr {$y_phi2 - 0.75}] $width [expr {$y_phi2 + 0.75}]

# phi1eb and stb down, along metal5, and onto topmetal1 near the edge
proc topmetal_end {x1 x2 y} {
    rect metal5 [expr {$x1 - 0.1}] [expr {$y - 0.75}] [expr {$x2 + 0.1}] [expr {$y + 0.75}]
    rect via5 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}
set x_phi1eb [expr {[lindex $column(phi1eb) 1] - 1.56}]
out_riser phi1eb $x_phi1eb [expr {$x_phi1eb + 1.0}] $y_phi1eb
line_end $x_phi1eb [expr {$x_phi1eb + 1.0}] $y_phi1eb
rect metal5 $x_phi1eb [expr {$y_phi1eb - 0.75}] [expr {$width - 1.0}] [expr {$y_phi1eb + 0.75}]
topmetal_end [expr {$width - 3.4}] [expr {$width - 1.3}] $y_phi1eb
rect metal6 [expr {$width - 3.72}] [expr {$y_phi1eb - 0.82}] $width [expr {$y_phi1eb + 0.82}]
set x_stb 2.6
out_riser stb $x_stb [expr {$x_stb + 1.0}] $y_stb
line_end $x_stb [expr {$x_stb + 1.0}] $y_stb
rect metal5 $x_stb [expr {$y_stb - 0.75}] 12.8 [expr {$y_stb + 0.75}]
topmetal_end 10.5 12.6 $y_stb
rect metal6 10.18 [expr {$y_stb - 0.82}] $width [expr {$y_stb + 0.82}]

# supplies of the row: vss rail to a topmetal2 strap, vdd rail to a topmetal1 strap;
# stacks stand clear of the metal4 risers that cross the rails
foreach x {16.0 18.0 20.0 22.0} {
    power_stack $x $rail_vss_y 7 3.9
}
foreach x {2.0 6.5 9.0 11.5 14.0 20.5 25.5 28.5} {
    power_stack $x $rail_vdd_y 6
}
rect metal7 5.5 [expr {$rail_vss_y - 1.95}] 24.45 [expr {$rail_vss_y + 1.95}]
rect metal6 0.4 [expr {$rail_vdd_y - 1.3}] 31.0 [expr {$rail_vdd_y + 1.3}]

# straps to the row's: vdd on topmetal2 at the bottom, up the left side on topmetal1;
# vss on topmetal2 above it, up to the drivers' rail
rect metal7 0 [expr {$y_vdd - 3.0}] $width [expr {$y_vdd + 3.0}]
rect metal7 0 [expr {$y_vss - 3.0}] $width [expr {$y_vss + 3.0}]
rect metal6 0.4 [expr {$y_vdd - 3.0}] 4.4 [expr {$rail_vdd_y + 1.3}]
rect via6 0.4 [expr {$y_vdd - 3.0}] 4.4 [expr {$y_vdd + 3.0}]
rect metal7 5.5 [expr {$y_vss - 3.0}] 10.5 [expr {$rail_vss_y + 1.95}]

# logic rows: nmos and pmos side by side in each row, strips down to a channel below, gates
# up to a channel above. Tracks are packed: nets whose taps do not overlap share a height.
proc plan_row {x entries} {
    global plan
    set out {}
    set prev_type ""
    set prev_narrow 0
    foreach entry $entries {
        lassign $entry name type w l nf gates strips
        set narrow [expr {$w < 0.8}]
        set sides 0
        if {$prev_type eq ""} {
            set sides 1
        } elseif {$type ne $prev_type} {
            set x [expr {$x + 1.4}]
            set sides 1
        } elseif {$narrow || $prev_narrow} {
            set x [expr {$x + 0.6}]
            set sides 1
        }
        set plan($name) [list $x $w $l $nf $gates $strips $type $sides]
        lappend out $name
        set x [expr {$x + $nf * ($l + 0.38) + 1.02}]
        set prev_type $type
        set prev_narrow $narrow
    }
    return $out
}

proc claim {ch net x} {
    global claims
    dict lappend claims($ch) $net $x
}

proc claim_row {names gch sch} {
    global plan
    foreach name $names {
        lassign $plan($name) x w l nf gates strips
        set pitch [expr {$l + 0.38}]
        set k 0
        foreach net $gates {
            if {$net ne "-"} { claim $gch $net [expr {$x + 0.51 + ($k + 0.5) * $pitch}] }
            incr k
        }
        set k 0
        foreach net $strips {
            if {$net ne "-"} { claim $sch $net [expr {$x + 0.51 + $k * $pitch}] }
            incr k
        }
    }
}

# left-edge packing from y0 up; returns the net heights and the next free height.
# Nets in order take the lowest tracks, one each and bottom first, before the rest are packed.
proc pack {ch y0 {order {}}} {
    global claims track
    set spans {}
    dict for {net xs} $claims($ch) {
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [expr {max([tcl::mathfunc::max {*}$xs], $lo + 0.6)}]
        lappend spans [list $net $lo $hi]
    }
    set ends {}
    set heights [dict create]
    foreach net $order {
        set k [lsearch -index 0 $spans $net]
        lappend ends [lindex $spans $k 2]
        dict set heights $net [expr {$y0 + ([llength $ends] - 1) * $track}]
        set spans [lreplace $spans $k $k]
    }
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.55 > $lo} { incr t }
        if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
        dict set heights $net [expr {$y0 + $t * $track}]
    }
    return [list $heights [expr {$y0 + [llength $ends] * $track}]]
}

proc build_row {names y gy sy} {
    global plan
    foreach name $names {
        lassign $plan($name) x w l nf gates strips type sides
        mos $name sg13_lv_$type $x $y $w $l $nf $sides
        wire_mos $name $l $gates $strips $gy $sy
        # the middle strips of the narrow long-channel pairs are widened over the gates for the metal1 area
        if {$w < 0.39 && $nf > 1} {
            global fixed
            lassign $fixed($name) fx0 fy0 fx1 fy1
            set yc [expr {($fy0 + $fy1) / 2.0}]
            for {set k 1} {$k < $nf} {incr k} {
                set xs [expr {$fx0 + 0.51 + $k * ($l + 0.38)}]
                rect metal1 [expr {$xs - 0.23}] [expr {$yc - 0.105}] [expr {$xs + 0.23}] [expr {$yc + 0.105}]
            }
        }
    }
}

# one well over the first group of a row's pmos, so that devices of different heights leave no notch
proc row_well {names y} {
    global plan
    set x0 {}
    foreach name $names {
        lassign $plan($name) x w l nf gates strips type
        if {$type ne "pmos"} {
            if {$x0 ne ""} { break }
            continue
        }
        if {$x0 eq ""} { set x0 $x }
        set x1 [expr {$x + $nf * ($l + 0.38) + 1.02}]
    }
    rect nwell [expr {$x0 - 0.46}] [expr {$y - 0.46}] [expr {$x1 + 0.46}] [expr {$y + [row_height $names] + 0.46}]
}

proc row_height {names} {
    global plan
    set h 0
    foreach name $names {
        set h [expr {max($h, [lindex $plan($name) 1] + 1.18)}]
    }
    return $h
}

# input gate, power-down buffers
set row1 [plan_row 0.8 {
    {N1 nmos 2.0 0.13 1 {PD} {pdb_int VSS}}
    {N34 nmos 4.0 0.13 4 {CLK pdb_int pdb_int CLK} {clk_nand net1 VSS net1 clk_nand}}
    {N7 nmos 0.5 0.13 1 {clk_nand} {clk_nand_b VSS}}
    {N83 nmos 1.0 0.13 1 {pdb_int} {PDC VSS}}
    {N77 nmos 0.5 0.13 2 {pdb_int pdb_int} {pdb_1 VSS rstb_1}}
    {N79 nmos 1.5 0.13 1 {pdb_1} {PDB VSS}}
    {N75 nmos 0.5 0.13 1 {rstb_1} {RSTB VSS}}
    {P2 pmos 4.0 0.13 1 {PD} {pdb_int VDD}}
    {P6 pmos 6.0 0.13 1 {CLK} {VDD clk_nand}}
    {P5 pmos 2.0 0.13 1 {pdb_int} {clk_nand VDD}}
    {P8 pmos 1.0 0.13 1 {clk_nand} {clk_nand_b VDD}}
    {P84 pmos 4.0 0.13 1 {pdb_int} {PDC VDD}}
    {P78 pmos 1.0 0.13 2 {pdb_int pdb_int} {pdb_1 VDD rstb_1}}
    {P80 pmos 3.0 0.13 1 {pdb_1} {PDB VDD}}
    {P76 pmos 1.0 0.13 1 {rstb_1} {RSTB VDD}}
}]

# release latch
set row2 [plan_row 0.8 {
    {N911 nmos 0.5 0.13 2 {pdb_int enable_1} {enable_1 VSS enable_2}}
    {N1315 nmos 0.5 0.13 2 {enable_2 enable_3} {enable_3 VSS enable_late}}
    {N17 nmos 0.5 0.13 1 {clk_nand} {enable_late latch_q}}
    {N19 nmos 0.5 0.13 1 {latch_q} {latch_qb VSS}}
    {N23 nmos 0.3 0.13 1 {clk_nand_b} {latch_q net3}}
    {N24 nmos 0.3 0.13 1 {latch_qb} {net3 VSS}}
    {P1012 pmos 1.0 0.13 2 {pdb_int enable_1} {enable_1 VDD enable_2}}
    {P1416 pmos 1.0 0.13 2 {enable_2 enable_3} {enable_3 VDD enable_late}}
    {P18 pmos 0.5 0.13 1 {clk_nand_b} {enable_late latch_q}}
    {P20 pmos 1.0 0.13 1 {latch_q} {latch_qb VDD}}
    {P22 pmos 0.3 0.13 1 {clk_nand} {latch_q net2}}
    {P21 pmos 0.3 0.13 1 {latch_qb} {net2 VDD}}
}]

# strobe delay line: seven inverters, each a pmos over its nmos with the gates joined in the gap
# and the drains joined by metal2, every stage wired to the next inside the gap, because the
# long-channel stages are weak and a channel track would double their load. It runs from right to left.
set delay_step [expr {$ldelay + 0.38}]
set delay_pitch [expr {$delay_step + 1.02 + 0.6}]
set delay_x0 [expr {10.2 + 6 * $delay_pitch}]
set x_clk_int 26.7
set x_net14 9.8
proc delay_claims {} {
    global delay_x0 delay_pitch delay_step
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$delay_x0 - $k * $delay_pitch}]
        claim ch2s VSS [expr {$x + 0.51 + $delay_step}]
        claim ch3g VDD [expr {$x + 0.51 + $delay_step}]
    }
    claim ch3g VDD [expr {$delay_x0 - 6 * $delay_pitch}]
}
proc delay_line {y} {
    global delay_x0 delay_pitch delay_step fixed h x_clk_int x_net14 ldelay
    set y_mid [expr {$y + 2.25}]
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$delay_x0 - $k * $delay_pitch}]
        set xd [expr {$x + 0.51}]
        set xg [expr {$xd + $delay_step / 2.0}]
        set xs [expr {$xd + $delay_step}]
        mos D${k}n sg13_lv_nmos $x $y 0.3 $ldelay 1
        mos D${k}p sg13_lv_pmos $x [expr {$y + 3.0}] 0.6 $ldelay 1
        # gates joined through the gap, landing beside the source strip
        rect metal1 [expr {$xg - 0.13}] [expr {$y + 1.03}] [expr {$xg + 0.13}] [expr {$y + 3.45}]
        rect metal1 [expr {$xg - 0.13}] [expr {$y_mid - 0.145}] [expr {$xs - 0.02}] [expr {$y_mid + 0.145}]
        via 1 [expr {$xs - 0.15}] $y_mid
        # the unused outer gate contacts are stretched over the bare ring for the metal1 area
        rect metal1 [expr {$xg - 0.13}] $y [expr {$xg + 0.13}] [expr {$y + 0.45}]
        rect metal1 [expr {$xg - 0.13}] [expr {$y + 4.33}] [expr {$xg + 0.13}] [expr {$y + 4.78}]
        # drains on the left strip, sources on the right one
        rect metal2 [expr {$xd - 0.1}] [expr {$y + 0.595}] [expr {$xd + 0.1}] [expr {$y + 4.16}]
        vwire metal2 $xs [expr {$y + 0.74}] [dict get $h(ch2s) VSS]
        via 2 $xs [dict get $h(ch2s) VSS]
        tap VSS [dict get $h(ch2s) VSS] $xs
        vwire metal2 $xs [expr {$y + 3.89}] [dict get $h(ch3g) VDD]
        via 2 $xs [dict get $h(ch3g) VDD]
        tap VDD [dict get $h(ch3g) VDD] $xs
        # output to the next stage's gate
        set x_to [expr {$k < 6 ? $xs - $delay_pitch - 0.15 : $x_net14}]
        hwire metal2 $y_mid $xd $x_to
    }
    hwire metal2 $y_mid $x_clk_int [expr {$delay_x0 + 0.51 + $delay_step - 0.15}]
    stack $x_clk_int $y_mid 2 4
    stack $x_net14 $y_mid 2 4
    set x_end [expr {$delay_x0 - 6 * $delay_pitch}]
    rect nwell [expr {$x_end - 0.46}] [expr {$y + 2.54}] [expr {$delay_x0 + $delay_step + 1.48}] [expr {$y + 5.24}]
    bulk D6p VDD [dict get $h(ch3g) VDD]
    return $y_mid
}

# released clock, phi1 seed, phi2 and strobe gates
set row4 [plan_row 0.8 {
    {N31 nmos 3.5 0.13 4 {clk_int clk_int clk_int clk_int} {phi1_seed VSS phi1_seed VSS phi1_seed}}
    {N32 nmos 6.0 0.13 1 {phi2e} {phi1_seed VSS}}
    {N2728 nmos 3.0 0.13 2 {latch_qb clk_nand} {clk_int VSS clk_int}}
    {N4142 nmos 2.0 0.13 2 {latch_qb clk_nand} {net7 VSS net7}}
    {N6364 nmos 2.0 0.13 2 {net14 clk_nand} {net16 VSS net16}}
    {P6162 pmos 4.0 0.13 2 {net14 clk_nand} {VDD - net16}}
    {P2930 pmos 7.0 0.13 4 {clk_int phi2e phi2e clk_int} {VDD net5 phi1_seed net5 VDD}}
    {P25 pmos 8.0 0.13 1 {latch_qb} {VDD net4}}
    {P26 pmos 7.0 0.13 2 {clk_nand clk_nand} {clk_int net4 clk_int}}
    {P3940 pmos 4.0 0.13 2 {latch_qb clk_nand} {VDD - net7}}
    {N6971 nmos 1.0 0.13 2 {clk_int net18} {net18 VSS RCLK}}
    {P7072 pmos 2.0 0.13 2 {clk_int net18} {net18 VDD RCLK}}
}]

# lower half of the phi1_1 nand and the inverter of the released clock, between row 4 and the driver row
set row5 [plan_row 8.3 {
    {N95 nmos 2.4 0.13 10 {phi2_rc phi2_rc phi2_rc phi2_rc phi2_rc phi2_rc phi2_rc phi2_rc phi2_rc phi2_rc}
        {VSS phi1_foot VSS phi1_foot VSS phi1_foot VSS phi1_foot VSS phi1_foot VSS}}
    {N94 nmos 2.0 0.13 4 {clk_int clk_int clk_int clk_int} {VSS clk_int_b VSS clk_int_b VSS}}
    {P93 pmos 2.0 0.13 3 {clk_int clk_int clk_int} {clk_int_b VDD clk_int_b VDD}}
    {P96 pmos 2.4 0.13 5 {phi2_rc phi2_rc phi2_rc phi2_rc phi2_rc} {VDD phi1_1 VDD phi1_1 VDD phi1_1}}
}]

# channels from the bottom up: ch0 under row 1, then each row's gates and the next row's strips
set channels {ch0 ch1g ch1s ch2g ch2s ch3g ch3s ch4g ch5s ch5g}
foreach ch $channels { set claims($ch) [dict create] }
claim_row $row1 ch1g ch0
claim_row $row2 ch2g ch1s
delay_claims
claim_row $row4 ch4g ch3s
claim_row $row5 ch5g ch5s

# wells: one tie for each row's nmos and one for its pmos
set wells {N1 P2 N911 P1012 N31 P6162 P7072 N95 P93}
set well_ch {ch0 ch0 ch1s ch1s ch3s ch3s ch3s ch5s ch5s}
foreach name $wells ch $well_ch {
    claim $ch [expr {[lindex $plan($name) 6] eq "nmos" ? "VSS" : "VDD"}] [lindex $plan($name) 0]
}

# metal4 links between channels, each at its own x where their heights overlap
set x_vdd_bus 1.5
set x_vss_bus 8.0
set x_pdb 4.56
# latch_qb's riser stands clear of clk_nand's, since the two cross the same channels
set links {
    clk_nand 13.0 {ch0 ch1g ch2g ch4g}
    latch_qb 18.0 {ch1s ch2g ch4g}
    pdb_int 10.2 {ch0 ch1g ch2g}
    clk_nand_b 14.2 {ch0 ch2g}
    pdb_1 15.6 {ch0 ch1g}
    rstb_1 16.2 {ch0 ch1g}
    enable_1 2.3 {ch1s ch2g}
    enable_2 3.0 {ch1s ch2g}
    enable_3 5.3 {ch1s ch2g}
    latch_q 9.2 {ch1s ch2g}
    net18 27.2 {ch3s ch4g}
}
foreach {net x chs} $links {
    foreach ch $chs { claim $ch $net $x }
}
foreach {net x} [list clk_int $x_clk_int net14 $x_net14] {
    foreach ch {ch3s ch4g} { claim $ch $net $x }
}
set vdd_chs {ch0 ch1g ch1s ch3g ch3s}
set vss_chs {ch0 ch1s ch2s ch3s}
foreach ch $vdd_chs { claim $ch VDD $x_vdd_bus }
foreach ch $vss_chs { claim $ch VSS $x_vss_bus }

# vdd shield between clk_nand and pdb_int, as long as clk_nand's track
set x_shield 23.5
claim ch1g VDD $x_shield

# lines leaving the logic: pins at the left and bottom edges, inputs of the driver row
claim ch1g PD 0.1
claim ch1g CLK 0.1
claim ch0 PDB $x_pdb
set x_rstb 30.4
set x_rclk 31.0
set x_pdc 32.2
set x_phi2e 29.2
claim ch0 RSTB $x_rstb
claim ch3s RCLK $x_rclk
claim ch0 PDC $x_pdc
claim ch3s net16 $in_net16
claim ch3s phi1_seed $in_phi1_seed
claim ch3s net7 $in_net7
claim ch4g phi2e $x_phi2e

# row 5's lines up to the driver row
set x_phi1_foot 12.5
set x_phi1_1 13.4
set x_vdd_row5 26.2
set x_phi2_1 27.3
claim ch5s phi1_foot $x_phi1_foot
claim ch5s phi1_1 $x_phi1_1
claim ch5s clk_int_b $in_clk_int_b
claim ch5s VDD $x_vdd_row5
claim ch5g clk_int $x_clk_int
claim ch5g phi2_rc $x_phi2_1

# fixed track order where static control nets meet clock lines. The enable chain, latch_q and the
# pins keep static neighbours, because a clock edge coupled into them reaches the release latch's
# data input through its open gate. pdb_int is shielded from clk_nand by a vdd track, and latch_qb,
# which a 0.5 um nmos holds, lies next to clk_nand_b or net14 rather than clk_nand.
set track_order {
    ch1g {CLK clk_nand VDD pdb_int PD pdb_1 rstb_1}
    ch1s {VSS latch_q enable_1 enable_2 enable_3 enable_late VDD}
    ch2g {latch_q enable_1 enable_2 enable_3 pdb_int latch_qb clk_nand_b clk_nand}
    ch4g {clk_int phi2e clk_nand net14 latch_qb}
}

# heights
lassign [pack ch0 0.6] h(ch0) next
set row_y(1) [expr {$next - $track + 1.1}]
set rows {1 row1 ch1g ch1s 2 row2 ch2g ch2s 3 - ch3g ch3s 4 row4 ch4g ch5s 5 row5 ch5g -}
foreach {k names gch sch} $rows {
    set top [expr {$row_y($k) + ($k == 3 ? 4.78 : [row_height [set $names]])}]
    set order [expr {[dict exists $track_order $gch] ? [dict get $track_order $gch] : {}}]
    lassign [pack $gch [expr {$top + 0.9}] $order] h($gch) next
    if {$sch ne "-"} {
        set order [expr {[dict exists $track_order $sch] ? [dict get $track_order $sch] : {}}]
        lassign [pack $sch $next $order] h($sch) next
        set row_y([expr {$k + 1}]) [expr {$next - $track + 1.1}]
    }
}
puts "LOGIC top track [expr {$next - $track}]"

build_row $row1 $row_y(1) $h(ch1g) $h(ch0)
build_row $row2 $row_y(2) $h(ch2g) $h(ch1s)
set y_delay [delay_line $row_y(3)]
build_row $row4 $row_y(4) $h(ch4g) $h(ch3s)
build_row $row5 $row_y(5) $h(ch5g) $h(ch5s)
foreach k {1 4 5} { row_well [set row$k] $row_y($k) }
foreach name $wells ch $well_ch {
    set net [expr {[lindex $plan($name) 6] eq "nmos" ? "VSS" : "VDD"}]
    bulk $name $net [dict get $h($ch) $net]
}
foreach {net x chs} $links {
    set ys {}
    foreach ch $chs { lappend ys [dict get $h($ch) $net] }
    riser $net $x $ys
}

foreach {net x} [list clk_int $x_clk_int net14 $x_net14] {
    riser $net $x [list [dict get $h(ch3s) $net] [dict get $h(ch4g) $net]]
    vwire metal4 $x $y_delay [dict get $h(ch3s) $net]
}
riser clk_int $x_clk_int [list [dict get $h(ch4g) clk_int] [dict get $h(ch5g) clk_int]]

# row 5's vss straight up to the drivers' rail
set y [dict get $h(ch5s) VSS]
vwire metal2 [lindex $plan(N95) 0] $y $rail_vss_y
via 2 [lindex $plan(N95) 0] $rail_vss_y

# supply buses of the logic, tied to the straps above them
foreach {net x top} [list VDD $x_vdd_bus 6 VSS $x_vss_bus 7] {
    set ys {}
    foreach ch [expr {$net eq "VDD" ? $vdd_chs : $vss_chs}] { lappend ys [dict get $h($ch) $net] }
    riser $net $x $ys
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    vwire metal4 $x $lo $hi 0.4
    set stacks [expr {$net eq "VDD" ? {4.0 12.0 20.0 30.0 45.0} : {22.5 28.0 45.0 52.0}}]
    foreach y $stacks {
        if {$y > $lo && $y < $hi} { stack $x $y 4 $top }
    }
}

# driver inputs up from the logic
foreach {net x} [list net16 $in_net16 phi1_seed $in_phi1_seed net7 $in_net7] {
    set y [dict get $h(ch3s) $net]
    riser $net $x [list $y]
    vwire metal4 $x $y $y_lo
}
set y [dict get $h(ch5s) clk_int_b]
riser clk_int_b $in_clk_int_b [list $y]
vwire metal4 $in_clk_int_b $y $y_lo
lassign $column(phi1_1) cx0 cx1 ycn ycp
foreach {net x y_to} [list phi1_foot $x_phi1_foot [expr {$rail_vss_y + $rail_h / 2.0 + 1.0}] phi1_1 $x_phi1_1 [expr {$ycn + 0.7}]] {
    set y [dict get $h(ch5s) $net]
    riser $net $x [list $y]
    vwire metal4 $x $y $y_to
    via 3 $x $y_to
}
lassign $column(phi2_1) cx0 cx1 ycn ycp
set y [dict get $h(ch5s) VDD]
riser VDD $x_vdd_row5 [list $y]
vwire metal4 $x_vdd_row5 $y [expr {$ycp + 1.1}]
via 3 $x_vdd_row5 [expr {$ycp + 1.1}]

# gap resistor, phi2_1 in at the bottom and phi2_rc out at the top. An rc delay spreads over the
# corners far less than a gate's, so it carries most of the time from phi2's fall to phi1's rise.
set r_gap_l 4.5
set ry [expr {[tcl::mathfunc::min {*}[dict values $h(ch5s)]] - 0.2}]
place RGAP rppd [expr {$x_phi2_1 - 0.81}] $ry w 0.5 l $r_gap_l bar 0
lassign $fixed(RGAP) rx0 ry0 rx1 ry1
stack $x_phi2_1 [expr {$ry0 + 0.75}] 2 4
vwire metal4 $x_phi2_1 [expr {$ry0 + 0.75}] [expr {$ycn + 0.7}]
via 3 $x_phi2_1 [expr {$ycn + 0.7}]
set y [dict get $h(ch5g) phi2_rc]
vwire metal2 $x_phi2_1 [expr {$ry1 - 0.75}] $y
via 2 $x_phi2_1 $y
tap phi2_rc $y $x_phi2_1

# the resistor's ring up to the vss rail
via 1 $rx0 [expr {$ry1 - 1.5}]
vwire metal2 $rx0 [expr {$ry1 - 1.5}] $rail_vss_y
via 2 $rx0 $rail_vss_y

set y [dict get $h(ch4g) phi2e]
lassign $column(phi2e) cx0 cx1 ycn ycp
via_area 3 [expr {$x_phi2e - 0.15}] [expr {$ycn + 0.35}] [expr {$x_phi2e + 0.15}] [expr {$ycp - 0.35}]
riser phi2e $x_phi2e [list $y]
vwire metal4 $x_phi2e $y [expr {$ycp - 0.3}] 0.4

# pins at the bottom edge, and the power-down lines
foreach {net x ch} [list PDB $x_pdb ch0 RSTB $x_rstb ch0 RCLK $x_rclk ch3s PDC $x_pdc ch0] {
    set y [dict get $h($ch) $net]
    riser $net $x [list $y]
    vwire metal4 $x 0.1 $y
}
vwire metal4 $x_pdb 0.1 [expr {$height - 0.1}]
vwire metal4 $x_pdc 0.1 $y_pd
via 4 $x_pdc $y_pd
rect metal5 [expr {$x_pdc - 0.3}] [expr {$y_pd - 0.5}] $width [expr {$y_pd + 0.5}]

# the inputs' tracks run on to the left edge
foreach net {CLK PD} {
    tap $net [dict get $h(ch1g) $net] 0.1
}
tap VDD [dict get $h(ch1g) VDD] $x_shield

draw_tracks

# ports: shared lines on the right edge, inputs on the left, lines to the bias and encoder at the bottom
set ports [list \
    VDD metal7 [list [expr {$width - 0.2}] [expr {$y_vdd - 3.0}] $width [expr {$y_vdd + 3.0}]] \
    VSS metal7 [list [expr {$width - 0.2}] [expr {$y_vss - 3.0}] $width [expr {$y_vss + 3.0}]] \
    CLK metal3 [list 0 [expr {[dict get $h(ch1g) CLK] - 0.1}] 0.2 [expr {[dict get $h(ch1g) CLK] + 0.1}]] \
    PD metal3 [list 0 [expr {[dict get $h(ch1g) PD] - 0.1}] 0.2 [expr {[dict get $h(ch1g) PD] + 0.1}]] \
    PDB metal4 [list [expr {$x_pdb - 0.1}] 0 [expr {$x_pdb + 0.1}] 0.2] \
    PHI1 metal5 [list [expr {$width - 0.2}] [expr {$y_phi1 - 0.75}] $width [expr {$y_phi1 + 0.75}]] \
    PHI2 metal5 [list [expr {$width - 0.2}] [expr {$y_phi2 - 0.75}] $width [expr {$y_phi2 + 0.75}]] \
    PHI1EB metal6 [list [expr {$width - 0.2}] [expr {$y_phi1eb - 0.82}] $width [expr {$y_phi1eb + 0.82}]] \
    STB metal6 [list [expr {$width - 0.2}] [expr {$y_stb - 0.82}] $width [expr {$y_stb + 0.82}]] \
    RCLK metal4 [list [expr {$x_rclk - 0.1}] 0 [expr {$x_rclk + 0.1}] 0.2] \
    RSTB metal4 [list [expr {$x_rstb - 0.1}] 0 [expr {$x_rstb + 0.1}] 0.2] \
    PDC metal4 [list [expr {$x_pdc - 0.1}] 0 [expr {$x_pdc + 0.1}] 0.2]]
set index 1
foreach {net layer area} $ports {
    port_label $net $layer {*}$area $index
    incr index
}

# second pins of the same nets: pdb toward the ladder's switch, pdc onto the column's power-down line
port_label PDB metal4 [expr {$x_pdb - 0.1}] [expr {$height - 0.2}] [expr {$x_pdb + 0.1}] $height 5
port_label PDC metal5 [expr {$width - 0.2}] [expr {$y_pd - 0.5}] $width [expr {$y_pd + 0.5}] 12

select top cell
gds write build/layout/phases_magic.gds
quit -noprompt
