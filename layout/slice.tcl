# comparator slice, drawn with the kit's device generators and routed by hand
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl

# device sizes (w per finger, as the generators take it)
set cin_w 7.0
set cin_l 7.0
set sw_in_w 3.0
set sw_in_nf 3
set sw_ref_w 2.0
set sw_az_w 2.0
set rload_w 1.0
set rload_l 27.0
set pair_w 2.25
set pair_units 2
set tail_w 0.5
set tail_nf 7
set mirror_w 0.5
set diode_w 0.5
set diode_l 0.5
set pd_w 0.5
set in_w 2.0
set in_l 0.26
set in_units 5
set foot_w 4.0
set cross_n_w 2.5
set cross_n_nf 2
set cross_p_w 2.0
set cross_l 0.26
set reset_w 1.0
set set_n_w 0.3
set set_p_w 0.5
set sr_n_w 0.4
set sr_p_w 1.0
set drv_p_w 1.5
set drv_n_w 0.8

set lmin 0.13
set track 0.5
set width 27.0

load slice -silent
box 0 0 0 0
snap internal

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - 0.1}] [expr {$y - $h}] [expr {max($x1,$x2) + 0.1}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - 0.1}] [expr {$x + $h}] [expr {max($y1,$y2) + 0.1}]
}

# cut with the lower metal stretched vertically and the upper one horizontally
proc via {n x y} {
    set lower [lindex {x metal1 metal2 metal3 metal4} $n]
    set upper [lindex {x metal2 metal3 metal4 metal5} $n]
    if {$n == 1} {
        rect $lower [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    } else {
        rect $lower [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
    rect $upper [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# placement: x y is the lower left corner of the device's guard ring centre line
proc place {name type x y args} {
    global fixed
    box $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set b [box values]
    set fixed($name) [list [expr {[lindex $b 0] + 0.46}] [expr {[lindex $b 1] + 0.46}] \
                          [expr {[lindex $b 2] - 0.46}] [expr {[lindex $b 3] - 0.46}]]
    select clear
}

proc mos {name type x y w l nf {sides 1}} {
    global devw fixed
    set devw($name) $w
    set narrow [expr {$w < 0.39}]
    if {$narrow} { set sides 0 }
    set right [expr {$w >= 0.8 || !$narrow}]
    place $name $type $x $y w $w l $l nf $nf guard 1 gtc 0 gbc 0 glc $sides grc $right \
        topc 1 botc 1 viagate 0 full_metal 0
    if {$w >= 0.8} { return }

    # short strip contacts miss the metal1 area rule: they are stretched along the strip,
    # or on the narrowest devices outwards
    lassign $fixed($name) x0 y0 x1 y1
    set yc [expr {($y0 + $y1) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0 - 0.045}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0 + 0.51 + $k * $pitch}]
        if {$narrow && ($k == 0 || $k == $nf)} {
            set left [expr {$k == 0 ? $xs - 0.31 : $xs - 0.15}]
            set right [expr {$k == $nf ? $xs + 0.31 : $xs + 0.15}]
            rect metal1 $left [expr {$yc - 0.105}] $right [expr {$yc + 0.105}]
        } else {
            rect metal1 [expr {$xs - 0.15}] [expr {$yc - $half}] [expr {$xs + 0.15}] [expr {$yc + $half}]
        }
    }
}

proc ring_width {name} {
    global fixed
    return [expr {[lindex $fixed($name) 2] - [lindex $fixed($name) 0]}]
}

# net wiring: gates rise to tracks above the device, strips drop to tracks below;
# every via2 is recorded so that each track is drawn once across all its taps
proc tap {net y x} {
    global taps
    lappend taps([list $net $y]) $x
}

proc wire_mos {name l gates strips gy sy} {
    global fixed
    set pitch [expr {$l + 0.38}]
    global devw
    lassign $fixed($name) fx0 fy0 fx1 fy1
    set x0 [expr {$fx0 + 0.51}]
    set ys [expr {($fy0 + $fy1) / 2.0}]
    set yg [expr {$ys + $devw($name) / 2.0 + 0.22}]
    set yv [expr {[lindex $fixed($name) 3] + 0.45}]
    set k 0
    foreach net $gates {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        if {$net eq "dummy"} {
            # dummy finger at an end: gate tied to the outer strip, which carries the inner one's net
            set xs [expr {$k == 0 ? $x - $pitch / 2.0 : $x + $pitch / 2.0}]
            rect metal1 [expr {$xs - 0.15}] $ys [expr {$xs + 0.15}] [expr {$yg + 0.08}]
            rect metal1 $xs [expr {$yg - 0.08}] [expr {$x + ($k == 0 ? 0.13 : -0.13)}] [expr {$yg + 0.08}]
            set yb [expr {2 * $ys - $yg}]
            rect metal1 [expr {$x - 0.13}] [lindex $fixed($name) 1] [expr {$x + 0.13}] [expr {$yb + 0.08}]
        } elseif {$net ne "-"} {
            rect metal1 [expr {$x - 0.105}] [expr {$yg - 0.08}] [expr {$x + 0.105}] $yv
            # the unused bottom contact is stretched down over the bare ring to reach the metal1 area rule
            set yb [expr {2 * $ys - $yg}]
            rect metal1 [expr {$x - 0.13}] [lindex $fixed($name) 1] [expr {$x + 0.13}] [expr {$yb + 0.08}]
            via 1 $x $yv
            set y [dict get $gy $net]
            vwire metal2 $x $yv $y
            via 2 $x $y
            tap $net $y $x
        }
        incr k
    }
    set k 0
    foreach net $strips {
        set x [expr {$x0 + $k * $pitch}]
        if {$net ne "-"} {
            set y [dict get $sy $net]
            vwire metal2 $x $ys $y
            via 2 $x $y
            tap $net $y $x
        }
        incr k
    }
}

# a vertical metal4 line that joins the tracks of its net at the given heights
proc riser {net x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    vwire metal4 $x $lo $hi
    foreach y $ys {
        via 3 $x $y
        tap $net $y $x
    }
}

proc draw_tracks {} {
    global taps
    foreach key [array names taps] {
        lassign $key net y
        set xs $taps($key)
        hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# tracks of a channel, from the bottom up
proc channel {y0 nets} {
    global track
    set d [dict create]
    set k 0
    foreach net $nets {
        dict set d $net [expr {$y0 + $k * $track}]
        incr k
    }
    return $d
}

proc bulk {name net y {side left} {drop 0}} {
    global fixed
    lassign $fixed($name) x0 y0 x1 y1
    set xb [expr {$side eq "left" ? $x0 : $x1}]
    set yc [expr {($y0 + $y1) / 2.0 + $drop}]
    via 1 $xb $yc
    vwire metal2 $xb $yc $y
    via 2 $xb $y
    tap $net $y $xb
}

# a row of devices abutted ring to ring; each entry is name type w l nf
proc row {x y entries} {
    global fixed
    set sides 1
    set was_narrow 0
    foreach entry $entries {
        lassign $entry name type w l nf
        # narrow devices stand apart from their neighbours, each in its own ring
        set narrow [expr {$w < 0.8}]
        if {$narrow || $was_narrow} {
            set x [expr {$x + 0.6}]
            set sides 1
        }
        mos $name $type $x $y $w $l $nf $sides
        set x [lindex $fixed($name) 2]
        set sides 0
        set was_narrow $narrow
    }
    return $x
}

proc top_of {names} {
    global fixed
    set t {}
    foreach n $names { lappend t [lindex $fixed($n) 3] }
    return [tcl::mathfunc::max {*}$t]
}

proc repeat {n item} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $item }
    return $out
}

# edge buses
set bus_x [dict create VINP 0.4 PHI1 0.9 PHI2 1.4 VSS 1.9 \
    VDD [expr {$width - 2.9}] STB [expr {$width - 2.4}] PHI1EB [expr {$width - 1.9}] \
    PD [expr {$width - 1.4}] IB [expr {$width - 0.9}] VINN [expr {$width - 0.4}]]
set left 2.6

# latch input pair and foot
set ch_a [channel 0.3 {VSS common x1 x2}]
set row_a_y 2.5
set pair_order {}
foreach u [split [string range "ABBAABBAABBAABBAABBA" 0 [expr {2 * $in_units - 1}]] ""] { lappend pair_order $u }
set pair_gates {dummy}
set pair_strips {common common}
foreach u $pair_order {
    if {$u eq "A"} { lappend pair_gates DP DP; lappend pair_strips x1 common } \
    else { lappend pair_gates DN DN; lappend pair_strips x2 common }
}
lappend pair_gates dummy
lappend pair_strips common
set x [row [expr {$left + 1.0}] $row_a_y [list \
    [list LFOOT sg13_lv_nmos $foot_w $lmin 1] \
    [list LPAIR sg13_lv_nmos $in_w $in_l [expr {4 * $in_units + 2}]]]]
set ab_gates [channel [expr {[top_of {LFOOT LPAIR}] + 0.9}] {STB DP DN}]
wire_mos LFOOT $lmin {STB} {common VSS} $ab_gates $ch_a
wire_mos LPAIR $in_l $pair_gates $pair_strips $ab_gates $ch_a
bulk LFOOT VSS [dict get $ch_a VSS]

# cross-coupled nmos, sr latch and driver nmos
set ab_strips [channel [expr {[dict get $ab_gates DN] + $track}] {x1 x2 outn outp setp setn q qb T VSS}]
set row_b_y [expr {[dict get $ab_strips VSS] + 1.1}]
row [expr {$left + 1.0}] $row_b_y [list \
    [list LXN1 sg13_lv_nmos $cross_n_w $cross_l $cross_n_nf] \
    [list LXN2 sg13_lv_nmos $cross_n_w $cross_l $cross_n_nf] \
    [list LSN1 sg13_lv_nmos $set_n_w $lmin 1] \
    [list LSN2 sg13_lv_nmos $set_n_w $lmin 1] \
    [list LQN1 sg13_lv_nmos $sr_n_w $lmin 1] \
    [list LQN2 sg13_lv_nmos $sr_n_w $lmin 1] \
    [list LQN3 sg13_lv_nmos $sr_n_w $lmin 1] \
    [list LQN4 sg13_lv_nmos $sr_n_w $lmin 1] \
    [list LDN sg13_lv_nmos $drv_n_w $lmin 1]]
set row_b {LXN1 LXN2 LSN1 LSN2 LQN1 LQN2 LQN3 LQN4 LDN}
set bc_gates [channel [expr {[top_of $row_b] + 0.9}] {outp outn setn setp q qb}]
wire_mos LXN1 $cross_l {outp outp} {outn x1 outn} $bc_gates $ab_strips
wire_mos LXN2 $cross_l {outn outn} {outp x2 outp} $bc_gates $ab_strips
wire_mos LSN1 $lmin {outn} {setp VSS} $bc_gates $ab_strips
wire_mos LSN2 $lmin {outp} {setn VSS} $bc_gates $ab_strips
wire_mos LQN1 $lmin {setn} {q VSS} $bc_gates $ab_strips
wire_mos LQN2 $lmin {qb} {q VSS} $bc_gates $ab_strips
wire_mos LQN3 $lmin {setp} {qb VSS} $bc_gates $ab_strips
wire_mos LQN4 $lmin {q} {qb VSS} $bc_gates $ab_strips
wire_mos LDN $lmin {qb} {T VSS} $bc_gates $ab_strips
bulk LXN1 VSS [dict get $ab_strips VSS]

# latch pmos
set bc_strips [channel [expr {[dict get $bc_gates qb] + $track}] {outn outp x1 x2 setp setn sq q sqb qb T VDD}]
set row_c_y [expr {[dict get $bc_strips VDD] + 1.3}]
set row_c {LXP1 LXP2 LRP1 LRP2 LRP3 LRP4 LSP1 LSP2 LQP1 LQP2 LQP3 LQP4 LDP}
row [expr {$left + 1.0}] $row_c_y [list \
    [list LXP1 sg13_lv_pmos $cross_p_w $cross_l 1] \
    [list LXP2 sg13_lv_pmos $cross_p_w $cross_l 1] \
    [list LRP1 sg13_lv_pmos $reset_w $lmin 1] \
    [list LRP2 sg13_lv_pmos $reset_w $lmin 1] \
    [list LRP3 sg13_lv_pmos $reset_w $lmin 1] \
    [list LRP4 sg13_lv_pmos $reset_w $lmin 1] \
    [list LSP1 sg13_lv_pmos $set_p_w $lmin 1] \
    [list LSP2 sg13_lv_pmos $set_p_w $lmin 1] \
    [list LQP1 sg13_lv_pmos $sr_p_w $lmin 1] \
    [list LQP2 sg13_lv_pmos $sr_p_w $lmin 1] \
    [list LQP3 sg13_lv_pmos $sr_p_w $lmin 1] \
    [list LQP4 sg13_lv_pmos $sr_p_w $lmin 1] \
    [list LDP sg13_lv_pmos $drv_p_w $lmin 1]]
set cd_gates [channel [expr {[top_of $row_c] + 1.2}] {outp outn STB setn setp q qb}]
wire_mos LXP1 $cross_l {outp} {outn VDD} $cd_gates $bc_strips
wire_mos LXP2 $cross_l {outn} {outp VDD} $cd_gates $bc_strips
wire_mos LRP1 $lmin {STB} {outn VDD} $cd_gates $bc_strips
wire_mos LRP2 $lmin {STB} {outp VDD} $cd_gates $bc_strips
wire_mos LRP3 $lmin {STB} {x1 VDD} $cd_gates $bc_strips
wire_mos LRP4 $lmin {STB} {x2 VDD} $cd_gates $bc_strips
wire_mos LSP1 $lmin {outn} {setp VDD} $cd_gates $bc_strips
wire_mos LSP2 $lmin {outp} {setn VDD} $cd_gates $bc_strips
wire_mos LQP1 $lmin {setn} {sq VDD} $cd_gates $bc_strips
wire_mos LQP2 $lmin {qb} {q sq} $cd_gates $bc_strips
wire_mos LQP3 $lmin {setp} {sqb VDD} $cd_gates $bc_strips
wire_mos LQP4 $lmin {q} {qb sqb} $cd_gates $bc_strips
wire_mos LDP $lmin {qb} {T VDD} $cd_gates $bc_strips
bulk LXP1 VDD [dict get $bc_strips VDD]

# preamp row: tail, pair with cascodes, bias
set cd_strips [channel [expr {[dict get $cd_gates qb] + $track}] {VSS tail cp cn DP DN copy IB}]
set row_d_y [expr {[dict get $cd_strips IB] + 1.1}]
set xc [expr {$width / 2.0}]
set pair_nf [expr {8 * $pair_units + 2}]
set pair_x [expr {$xc - ($pair_nf * ($lmin + 0.38) + 1.02) / 2.0}]
set tail_x [expr {$pair_x - ($tail_nf * ($lmin + 0.38) + 1.02) - 1.2}]
row $tail_x $row_d_y [list \
    [list PTAIL sg13_lv_nmos $tail_w $lmin $tail_nf] \
    [list PPAIR sg13_lv_nmos $pair_w $lmin $pair_nf] \
    [list PMIR sg13_lv_nmos $mirror_w $lmin 1] \
    [list PDIO sg13_lv_nmos $diode_w $diode_l 1] \
    [list PPD sg13_lv_nmos $pd_w $lmin 1]]
set row_d {PTAIL PPAIR PMIR PDIO PPD}
set de_gates [channel [expr {[top_of $row_d] + 0.9}] {IB PD VDD GP GN VSS VDDR}]
set pair_gates {dummy}
set pair_strips {tail tail}
foreach u [lrange {A B B A A B B A} 0 [expr {2 * $pair_units - 1}]] {
    if {$u eq "A"} { lappend pair_gates GP VDD VDD GP; lappend pair_strips cp DP cp tail } \
    else { lappend pair_gates GN VDD VDD GN; lappend pair_strips cn DN cn tail }
}
lappend pair_gates dummy
lappend pair_strips tail
set tail_strips {}
for {set k 0} {$k <= $tail_nf} {incr k} { lappend tail_strips [expr {$k % 2 ? "VSS" : "tail"}] }
wire_mos PTAIL $lmin [repeat $tail_nf IB] $tail_strips $de_gates $cd_strips
wire_mos PPAIR $lmin $pair_gates $pair_strips $de_gates $cd_strips
wire_mos PMIR $lmin {IB} {copy VSS} $de_gates $cd_strips
wire_mos PDIO $diode_l {IB} {IB copy} $de_gates $cd_strips
wire_mos PPD $lmin {PD} {IB VSS} $de_gates $cd_strips
bulk PPAIR VSS [dict get $cd_strips VSS] right [expr {$pair_w / 2.0 - 0.2}]

# load resistors, centred on the slice
set res_y [expr {[dict get $de_gates VSS] + 0.8}]
set res_x [expr {$xc - 1.8}]
place RLOAD rppd $res_x $res_y w $rload_w l $rload_l nx 2 bar 0
lassign $fixed(RLOAD) rx0 ry0 rx1 ry1
set res_p [expr {$rx0 + 1.06}]
set res_n [expr {$rx0 + 2.54}]
set res_bottom [expr {$ry0 + 0.75}]
set res_top [expr {$ry1 - 0.75}]
foreach x [list $res_p $res_n] {
    vwire metal2 $x $res_bottom [dict get $de_gates VDDR]
    via 2 $x [dict get $de_gates VDDR]
    tap VDD [dict get $de_gates VDDR] $x
}
bulk RLOAD VSS [dict get $de_gates VSS]

# sampler channel and row
set e_strips [channel [expr {$res_top + 0.3}] {DP GP fp REF VIN VSS VDD}]
foreach {p n} {DP DN GP GN fp fn REF REFN VIN VINN} { dict set e_strips $n [dict get $e_strips $p] }
dict set e_strips REFP [dict get $e_strips REF]
dict set e_strips VINP [dict get $e_strips VIN]
vwire metal2 $res_p $res_top [dict get $e_strips DP]
via 2 $res_p [dict get $e_strips DP]
tap DP [dict get $e_strips DP] $res_p
vwire metal2 $res_n $res_top [dict get $e_strips DN]
via 2 $res_n [dict get $e_strips DN]
tap DN [dict get $e_strips DN] $res_n

set row_e_y [expr {[dict get $e_strips VDD] + 1.3}]
set e_left [expr {$left + 0.6}]
set x [row $e_left $row_e_y [list \
    [list SINP sg13_lv_nmos $sw_in_w $lmin $sw_in_nf] \
    [list SREFP sg13_lv_nmos $sw_ref_w $lmin 1]]]
mos SAZP sg13_lv_pmos [expr {$x + 1.2}] $row_e_y $sw_az_w $lmin 1
set az_width [ring_width SAZP]
mos SAZN sg13_lv_pmos [expr {$width - $x - 1.2 - $az_width}] $row_e_y $sw_az_w $lmin 1
set in_width [ring_width SINP]
set ref_width [ring_width SREFP]
mos SREFN sg13_lv_nmos [expr {$width - $e_left - $in_width - $ref_width}] $row_e_y $sw_ref_w $lmin 1
mos SINN sg13_lv_nmos [expr {$width - $e_left - $in_width}] $row_e_y $sw_in_w $lmin $sw_in_nf 0
set row_e {SINP SREFP SAZP SAZN SREFN SINN}
set top_gates [channel [expr {[top_of $row_e] + 0.9}] {PHI1 PHI2 PHI1EB}]
set in_strips_p {}
set in_strips_n {}
for {set k 0} {$k <= $sw_in_nf} {incr k} {
    lappend in_strips_p [expr {$k % 2 ? "fp" : "VINP"}]
    lappend in_strips_n [expr {($sw_in_nf - $k) % 2 ? "fn" : "VINN"}]
}
wire_mos SINP $lmin [repeat $sw_in_nf PHI1] $in_strips_p $top_gates $e_strips
wire_mos SREFP $lmin {PHI2} {REFP fp} $top_gates $e_strips
wire_mos SAZP $lmin {PHI1EB} {DP GP} $top_gates $e_strips
wire_mos SAZN $lmin {PHI1EB} {GN DN} $top_gates $e_strips
wire_mos SREFN $lmin {PHI2} {fn REFN} $top_gates $e_strips
wire_mos SINN $lmin [repeat $sw_in_nf PHI1] $in_strips_n $top_gates $e_strips
bulk SINP VSS [dict get $e_strips VSS]
bulk SINN VSS [dict get $e_strips VSS]
bulk SAZP VDD [dict get $e_strips VDD]
bulk SAZN VDD [dict get $e_strips VDD]

# input capacitors under the sampler row, mirrored about the centre line
set cap_y [expr {[dict get $e_strips DP] - 2.2 - $cin_l - 1.2}]
set cap_gap 2.2
place CINP cap_cmim [expr {$xc - $cap_gap - $cin_w - 1.2}] $cap_y w $cin_w l $cin_l
place CINN cap_cmim [expr {$xc + $cap_gap}] $cap_y w $cin_w l $cin_l

proc cap_wiring {cap top bottom xg xf} {
    global fixed e_strips de_gates
    lassign [lmap v $fixed($cap) d {-0.46 -0.46 0.46 0.46} {expr {$v + $d}}] cx0 cy0 cx1 cy1
    # top plate: TopMetal1 tab out of the top edge onto a Metal5 island
    set yi [expr {$cy1 + 0.9}]
    rect metal6 [expr {$xg - 0.82}] [expr {$cy1 - 2.0}] [expr {$xg + 0.82}] [expr {$yi + 0.75}]
    rect metal5 [expr {$xg - 0.35}] [expr {$yi - 0.35}] [expr {$xg + 0.35}] [expr {$yi + 0.35}]
    rect via5 [expr {$xg - 0.31}] [expr {$yi - 0.31}] [expr {$xg + 0.31}] [expr {$yi + 0.31}]
    via 4 $xg $yi
    riser $top $xg [list [dict get $de_gates $top] [dict get $e_strips $top]]
    # bottom plate
    set yf [expr {($cy0 + $cy1) / 2.0}]
    set ye [dict get $e_strips $bottom]
    via 4 $xf $yf
    vwire metal4 $xf $yf $ye
    via 3 $xf $ye
    tap $bottom $ye $xf
}
lassign $fixed(CINP) cx0 cy0 cx1 cy1
cap_wiring CINP GP fp [expr {$cx1 - 2.4}] [expr {($cx0 + $cx1) / 2.0}]
lassign $fixed(CINN) cx0 cy0 cx1 cy1
cap_wiring CINN GN fn [expr {$cx0 + 2.4}] [expr {($cx0 + $cx1) / 2.0}]

# vertical links between channels
set height [expr {[dict get $top_gates PHI1EB] + 0.8}]
set links {
    x1 {ch_a ab_strips bc_strips}
    x2 {ch_a ab_strips bc_strips}
    outn {ab_strips bc_gates bc_strips cd_gates}
    outp {ab_strips bc_gates bc_strips cd_gates}
    setp {ab_strips bc_gates bc_strips cd_gates}
    setn {ab_strips bc_gates bc_strips cd_gates}
    q {ab_strips bc_gates bc_strips cd_gates}
    qb {ab_strips bc_gates bc_strips cd_gates}
    T {ab_strips bc_strips}
}
set link_x [expr {$left + 1.5}]
foreach {net channels} $links {
    set ys {}
    foreach ch $channels { lappend ys [dict get [set $ch] $net] }
    riser $net $link_x $ys
    set link_x [expr {$link_x + 1.0}]
}
riser DP [expr {$xc - 0.3}] [list [dict get $ab_gates DP] [dict get $cd_strips DP] [dict get $e_strips DP]]
riser DN [expr {$xc + 0.3}] [list [dict get $ab_gates DN] [dict get $cd_strips DN] [dict get $e_strips DN]]

# buses through the slice
set bus_tracks {
    VINP {e_strips} VINN {e_strips} PHI1 {top_gates} PHI2 {top_gates} PHI1EB {top_gates}
    STB {ab_gates cd_gates} IB {cd_strips de_gates} PD {de_gates}
    VSS {ch_a ab_strips cd_strips de_gates e_strips} VDD {bc_strips de_gates e_strips}
}
dict for {net channels} $bus_tracks {
    set x [dict get $bus_x $net]
    vwire metal4 $x 0.1 [expr {$height - 0.1}]
    foreach ch $channels {
        set y [dict get [set $ch] $net]
        via 3 $x $y
        tap $net $y $x
    }
}

via 3 [dict get $bus_x VDD] [dict get $de_gates VDDR]
tap VDD [dict get $de_gates VDDR] [dict get $bus_x VDD]

# ports at the edges
tap REFP [dict get $e_strips REFP] 0.1
tap REFN [dict get $e_strips REFN] [expr {$width - 0.1}]
tap T [dict get $ab_strips T] [expr {$width - 0.1}]

draw_tracks

proc port_label {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}
set index 1
foreach net {VDD VSS VINP VINN REFP REFN PHI1 PHI2 PHI1EB STB IB PD T} {
    if {[dict exists $bus_x $net]} {
        set x [dict get $bus_x $net]
        port_label $net metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2 $index
    } elseif {$net eq "REFP"} {
        set y [dict get $e_strips REFP]
        port_label $net metal3 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}] $index
    } else {
        set y [expr {$net eq "REFN" ? [dict get $e_strips REFN] : [dict get $ab_strips T]}]
        port_label $net metal3 [expr {$width - 0.2}] [expr {$y - 0.1}] $width [expr {$y + 0.1}] $index
    }
    incr index
}

select top cell
gds write build/layout/slice_magic.gds
quit -noprompt
