# comparator slice, drawn with the kit's device generators, every wire placed in this script
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl

# device sizes (w per finger, as the generators take it)
set cin_w 7.0
set cin_l 7.0
set sw_in_w 3.0
set sw_in_nf 3
set sw_ref_w 2.0
set sw_ref_nf 3
set sw_az_w 2.0
set rload_w 1.0
set rload_l 27.0
set rload_segments 3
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
set set_n_w 1.5
set set_p_w 2.0
set sr_n_w 2.0
set sr_p_w 4.0
set drv_p_w 2.0
set drv_n_w 2.5

set lmin 0.13
set track 0.5
set width 23.8

load slice -silent
box 0 0 0 0
snap internal

source layout/draw.tcl

# auto-zero switch: the outer strip rises to the gate node, the inner strip drops to the
# output, and the gate leaves from its bottom contact, stepped under the outer strip
proc az_switch {name side gate_y outer_net outer_y inner_net inner_y} {
    global fixed devw
    lassign $fixed($name) fx0 fy0 fx1 fy1
    set ys [expr {($fy0 + $fy1) / 2.0}]
    set xg [expr {$fx0 + 0.765}]
    set outer [expr {$side eq "left" ? $fx0 + 0.51 : $fx0 + 1.02}]
    set inner [expr {$side eq "left" ? $fx0 + 1.02 : $fx0 + 0.51}]
    set yg [expr {$ys + $devw($name) / 2.0 + 0.22}]
    set yb [expr {2 * $ys - $yg}]
    set yv [expr {$fy0 - 0.45}]
    rect metal1 [expr {$xg - 0.13}] [expr {$yg - 0.08}] [expr {$xg + 0.13}] $fy1
    rect metal1 [expr {$xg - 0.105}] $yv [expr {$xg + 0.105}] [expr {$yb + 0.08}]
    rect metal1 [expr {min($xg, $outer) - 0.13}] [expr {$yv - 0.145}] [expr {max($xg, $outer) + 0.13}] [expr {$yv + 0.145}]
    via 1 $outer $yv
    vwire metal2 $outer $yv $gate_y
    via 2 $outer $gate_y
    tap PHI1EB $gate_y $outer
    vwire metal2 $outer $ys $outer_y
    via 2 $outer $outer_y
    tap $outer_net $outer_y $outer
    if {$inner_net ne "-"} {
        vwire metal2 $inner $ys $inner_y
        via 2 $inner $inner_y
        tap $inner_net $inner_y $inner
    }
}

# riser columns at the edges: each input, the bias line and PD have only static neighbours, so no
# phase edge couples into the sample or the tail current
# PD is held low only by a logic cell and runs beside IB, so a VSS shield keeps STB off it
set bus_pitch 0.6
set bus_x [dict create]
foreach net {VINP VSS PHI1 PHI2 PHI1EB} k {0 1 2 3 4} {
    dict set bus_x $net [expr {0.35 + $k * $bus_pitch}]
}
foreach net {VINN VDD IB PD shield STB} k {0 1 2 3 4 5} {
    dict set bus_x $net [expr {$width - 0.35 - $k * $bus_pitch}]
}
set left 3.6
set xc [expr {$width / 2.0}]

# latch pmos: reset, cross pair, set inverters, sr latch, driver
set c_strips [channel 0.3 {VDD outn outp x1 x2 setp setn q qb T}]
set row_c_y [expr {[dict get $c_strips T] + 1.3}]
set row_c {LRPA LXP LRPB LSP LQP12 LQP34 LDP}
row $left $row_c_y [list \
    [list LRPA sg13_lv_pmos $reset_w $lmin 2] \
    [list LXP sg13_lv_pmos $cross_p_w $cross_l 2] \
    [list LRPB sg13_lv_pmos $reset_w $lmin 2] \
    [list LSP sg13_lv_pmos $set_p_w $lmin 2] \
    [list LQP12 sg13_lv_pmos $sr_p_w $lmin 2] \
    [list LQP34 sg13_lv_pmos $sr_p_w $lmin 2] \
    [list LDP sg13_lv_pmos $drv_p_w $lmin 1]]
set c_gates [channel [expr {[top_of $row_c] + 0.9}] {outp outn STB setn setp q qb}]
wire_mos LRPA $lmin {STB STB} {x1 VDD outn} $c_gates $c_strips
wire_mos LXP $cross_l {outp outn} {outn VDD outp} $c_gates $c_strips
wire_mos LRPB $lmin {STB STB} {outp VDD x2} $c_gates $c_strips
wire_mos LSP $lmin {outn outp} {setp VDD setn} $c_gates $c_strips
wire_mos LQP12 $lmin {setn qb} {VDD - q} $c_gates $c_strips
wire_mos LQP34 $lmin {setp q} {VDD - qb} $c_gates $c_strips
wire_mos LDP $lmin {qb} {T VDD} $c_gates $c_strips
bulk LRPA VDD [dict get $c_strips VDD]

# latch nmos: cross pair, set inverters, sr latch, driver
set b_strips [channel [expr {[dict get $c_gates qb] + $track}] {x1 x2 outn outp setp setn q qb T VSS}]
set row_b_y [expr {[dict get $b_strips VSS] + 1.1}]
set row_b {LXN1 LXN2 LSN1 LSN2 LQN12 LQN34 LDN}
row $left $row_b_y [list \
    [list LXN1 sg13_lv_nmos $cross_n_w $cross_l $cross_n_nf] \
    [list LXN2 sg13_lv_nmos $cross_n_w $cross_l $cross_n_nf] \
    [list LSN1 sg13_lv_nmos $set_n_w $lmin 1] \
    [list LSN2 sg13_lv_nmos $set_n_w $lmin 1] \
    [list LQN12 sg13_lv_nmos $sr_n_w $lmin 2] \
    [list LQN34 sg13_lv_nmos $sr_n_w $lmin 2] \
    [list LDN sg13_lv_nmos $drv_n_w $lmin 1]]
set b_gates [channel [expr {[top_of $row_b] + 0.9}] {outp outn setn setp q qb}]
wire_mos LXN1 $cross_l {outp outp} {outn x1 outn} $b_gates $b_strips
wire_mos LXN2 $cross_l {outn outn} {outp x2 outp} $b_gates $b_strips
wire_mos LSN1 $lmin {outn} {setp VSS} $b_gates $b_strips
wire_mos LSN2 $lmin {outp} {VSS setn} $b_gates $b_strips
wire_mos LQN12 $lmin {setn qb} {VSS q VSS} $b_gates $b_strips
wire_mos LQN34 $lmin {setp q} {VSS qb VSS} $b_gates $b_strips
wire_mos LDN $lmin {qb} {T VSS} $b_gates $b_strips
bulk LXN1 VSS [dict get $b_strips VSS]

# latch input pair, interdigitated with end dummies, and foot
set a_strips [channel [expr {[dict get $b_gates qb] + $track}] {VSS common x1 x2}]
set row_a_y [expr {[dict get $a_strips x2] + 1.1}]
set pair_gates {dummy}
set pair_strips {common common}
foreach u [split [string range "ABBAABBAABBAABBAABBA" 0 [expr {2 * $in_units - 1}]] ""] {
    if {$u eq "A"} { lappend pair_gates DP DP; lappend pair_strips x1 common } \
    else { lappend pair_gates DN DN; lappend pair_strips x2 common }
}
lappend pair_gates dummy
lappend pair_strips common
row $left $row_a_y [list \
    [list LPAIR sg13_lv_nmos $in_w $in_l [expr {4 * $in_units + 2}]] \
    [list LFOOT sg13_lv_nmos $foot_w $lmin 1]]
set a_gates [channel [expr {[top_of {LPAIR LFOOT}] + 0.9}] {STB VSS DP VSS1 DN VSS2 VDD} 0.6]
wire_mos LPAIR $in_l $pair_gates $pair_strips $a_gates $a_strips
wire_mos LFOOT $lmin {STB} {common VSS} $a_gates $a_strips
bulk LPAIR VSS [dict get $a_strips VSS]

# load resistors, each in series segments side by side, p on the left
set res_y [expr {[dict get $a_gates VDD] + 0.9}]
set res_x [expr {$xc - 4.76}]
place RLOAD rppd $res_x $res_y w $rload_w l [expr {$rload_l / $rload_segments}] nx [expr {2 * $rload_segments}] bar 0
lassign $fixed(RLOAD) rx0 ry0 rx1 ry1
set res_bottom [expr {$ry0 + 0.75}]
set res_top [expr {$ry1 - 0.75}]
set res_xs {}
for {set k 0} {$k < 2 * $rload_segments} {incr k} { lappend res_xs [expr {$rx0 + 1.06 + $k * 1.48}] }
proc res_link {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
}
lassign $res_xs r0 r1 r2 r3 r4 r5
res_link $r0 $r1 $res_bottom
res_link $r1 $r2 $res_top
res_link $r3 $r4 $res_top
res_link $r4 $r5 $res_bottom
res_link $r2 $r3 $res_bottom
set y_vdd [dict get $a_gates VDD]
vwire metal2 $xc $res_bottom $y_vdd
via 2 $xc $y_vdd
tap VDD $y_vdd $xc
bulk RLOAD VSS [dict get $a_gates VSS2]

# tail and bias row
set t_strips [channel [expr {$ry1 + 0.9}] {VSS tail copy IB}]
set row_t_y [expr {[dict get $t_strips IB] + 1.1}]
set row_t {PTAIL PMIR PDIO PPD}
row [expr {$xc - 5.4}] $row_t_y [list \
    [list PTAIL sg13_lv_nmos $tail_w $lmin $tail_nf] \
    [list PMIR sg13_lv_nmos $mirror_w $lmin 1] \
    [list PDIO sg13_lv_nmos $diode_w $diode_l 1] \
    [list PPD sg13_lv_nmos $pd_w $lmin 1]]

# preamp output channel
set p_strips [channel [expr {[top_of $row_t] + 0.9}] {IB PD PHI1EB VSS DP VSS1 DN VSS2 tail cn cp} 0.6]

# IB and PD drop closer to the row so that a VSS track fits under PHI1EB; 0.46 um is the
# least pitch that clears a via3 pad beside the next track
set y_phase [dict get $p_strips PHI1EB]
dict set p_strips VSS3 [expr {$y_phase - 0.48}]
dict set p_strips PD [expr {$y_phase - 0.94}]
dict set p_strips IB [expr {$y_phase - 1.4}]
set tail_strips {}
for {set k 0} {$k <= $tail_nf} {incr k} { lappend tail_strips [expr {$k % 2 ? "VSS" : "tail"}] }
wire_mos PTAIL $lmin [repeat $tail_nf IB] $tail_strips $p_strips $t_strips
wire_mos PMIR $lmin {IB} {copy VSS} $p_strips $t_strips
wire_mos PDIO $diode_l {IB} {IB copy} $p_strips $t_strips
wire_mos PPD $lmin {PD} {IB VSS} $p_strips $t_strips
bulk PTAIL VSS [dict get $t_strips VSS]

# the IB gate risers are too short for the metal2 area rule, so each runs on below its via1
set ib_xs $taps([list IB [dict get $p_strips IB]])
set y_rise [expr {[top_of $row_t] + 0.45}]
foreach x $ib_xs {
    rect metal2 [expr {$x - 0.1}] [expr {$y_rise - 0.35}] [expr {$x + 0.1}] $y_rise
}

# the shield under PHI1EB starts just left of IB, to keep the phase line's load down
tap VSS3 [dict get $p_strips VSS3] [expr {[tcl::mathfunc::min {*}$ib_xs] - 0.6}]

# preamp pair with cascodes, common centroid, auto-zero switches at its sides
set row_p_y [expr {[dict get $p_strips cp] + 1.1}]
set pair_nf [expr {8 * $pair_units + 2}]
set pair_span [expr {$pair_nf * ($lmin + 0.38) + 1.02}]
set pair_x [expr {$xc - $pair_span / 2.0}]
set az_gap 1.6
mos PPAIR sg13_lv_nmos $pair_x $row_p_y $pair_w $lmin $pair_nf
mos SAZP sg13_lv_pmos [expr {$pair_x - $az_gap - 1.53}] $row_p_y $sw_az_w $lmin 1
mos SAZN sg13_lv_pmos [expr {$pair_x + $pair_span + $az_gap}] $row_p_y $sw_az_w $lmin 1
set g_gates [channel [expr {[top_of {PPAIR SAZP}] + 0.9}] {VDD GP VSS GN VSS1} 0.8]
set pair_gates {dummy}
set pair_strips {tail tail}
foreach u [lrange {A B B A A B B A} 0 [expr {2 * $pair_units - 1}]] {
    if {$u eq "A"} { lappend pair_gates GP VDD VDD GP; lappend pair_strips cp DP cp tail } \
    else { lappend pair_gates GN VDD VDD GN; lappend pair_strips cn DN cn tail }
}
lappend pair_gates dummy
lappend pair_strips tail
wire_mos PPAIR $lmin $pair_gates $pair_strips $g_gates $p_strips
bulk PPAIR VSS [dict get $p_strips VSS2] right [expr {$pair_w / 2.0 - 0.2}]
az_switch SAZP left [dict get $p_strips PHI1EB] GP [dict get $g_gates GP] DP [dict get $p_strips DP]
az_switch SAZN right [dict get $p_strips PHI1EB] GN [dict get $g_gates GN] DN [dict get $p_strips DN]
bulk SAZP VDD [dict get $g_gates VDD] right
bulk SAZN VDD [dict get $g_gates VDD] left

# gate nodes drawn to the same span on both sides
set gp_xs $taps([list GP [dict get $g_gates GP]])
set gn_xs $taps([list GN [dict get $g_gates GN]])
tap GP [dict get $g_gates GP] [expr {2 * $xc - [tcl::mathfunc::min {*}$gn_xs]}]
tap GN [dict get $g_gates GN] [expr {2 * $xc - [tcl::mathfunc::max {*}$gp_xs]}]

# outputs: resistor heads to both channels
set dp_x [expr {$r0}]
set dn_x [expr {$r5}]
foreach {net x} [list DP $dp_x DN $dn_x] {
    via 2 $x $res_top
    via 3 $x $res_top
    rect metal3 [expr {$x - 0.145}] [expr {$res_top - 0.3}] [expr {$x + 0.145}] [expr {$res_top + 0.3}]
    riser $net $x [list [dict get $a_gates $net] [dict get $p_strips $net] $res_top]
}
riser tail $xc [list [dict get $t_strips tail] [dict get $p_strips tail]]

# input capacitors mirrored about the centre line, top plates down to the gate channel
set cap_gap 1.2
set cap_y [expr {[dict get $g_gates VSS1] + 2.4}]
place CINP cap_cmim [expr {$xc - $cap_gap / 2.0 - $cin_w - 0.74}] $cap_y w $cin_w l $cin_l
place CINN cap_cmim [expr {$xc + $cap_gap / 2.0 + 0.28}] $cap_y w $cin_w l $cin_l

proc cap_wiring {cap top xg yt} {
    global fixed
    lassign [lmap v $fixed($cap) d {-0.46 -0.46 0.46 0.46} {expr {$v + $d}}] cx0 cy0 cx1 cy1
    set yi [expr {$cy0 - 0.9}]
    rect metal6 [expr {$xg - 0.82}] [expr {$yi - 0.75}] [expr {$xg + 0.82}] [expr {$cy0 + 1.2}]
    rect metal5 [expr {$xg - 0.35}] [expr {$yi - 0.35}] [expr {$xg + 0.35}] [expr {$yi + 0.35}]
    rect via5 [expr {$xg - 0.31}] [expr {$yi - 0.31}] [expr {$xg + 0.31}] [expr {$yi + 0.31}]
    via 4 $xg $yi
    vwire metal4 $xg $yt $yi
    via 3 $xg $yt
    tap $top $yt $xg
}
proc plate_wiring {cap bottom ye} {
    global fixed
    lassign [lmap v $fixed($cap) d {-0.46 -0.46 0.46 0.46} {expr {$v + $d}}] cx0 cy0 cx1 cy1
    set xf [expr {($cx0 + $cx1) / 2.0}]
    set yf [expr {($cy0 + $cy1) / 2.0}]
    via 4 $xf $yf
    vwire metal4 $xf $yf $ye
    via 3 $xf $ye
    tap $bottom $ye $xf
}
cap_wiring CINP GP [expr {$xc - 3.6}] [dict get $g_gates GP]
cap_wiring CINN GN [expr {$xc + 3.6}] [dict get $g_gates GN]

# sampler switches above the capacitors, p on the left
lassign $fixed(CINP) cx0 cy0 cx1 cy1
set s_strips [channel [expr {$cy1 + 0.46 + 0.9}] {VSS fp REF VIN}]
foreach {p n} {fp fn REF REFN VIN VINN} { dict set s_strips $n [dict get $s_strips $p] }
dict set s_strips REFP [dict get $s_strips REF]
dict set s_strips VINP [dict get $s_strips VIN]
plate_wiring CINP fp [dict get $s_strips fp]
plate_wiring CINN fn [dict get $s_strips fn]
set row_s_y [expr {[dict get $s_strips VIN] + 1.1}]
set x [row $left $row_s_y [list \
    [list SINP sg13_lv_nmos $sw_in_w $lmin $sw_in_nf] \
    [list SREFP sg13_lv_nmos $sw_ref_w $lmin $sw_ref_nf]]]
set in_width [ring_width SINP]
set ref_width [ring_width SREFP]
mos SREFN sg13_lv_nmos [expr {$width - $left - $in_width - $ref_width}] $row_s_y $sw_ref_w $lmin $sw_ref_nf
mos SINN sg13_lv_nmos [expr {$width - $left - $in_width}] $row_s_y $sw_in_w $lmin $sw_in_nf 0
set row_s {SINP SREFP SREFN SINN}
set top_gates [channel [expr {[top_of $row_s] + 0.9}] {PHI1 PHI2}]
set in_strips_p {}
set in_strips_n {}
for {set k 0} {$k <= $sw_in_nf} {incr k} {
    lappend in_strips_p [expr {$k % 2 ? "fp" : "VINP"}]
    lappend in_strips_n [expr {($sw_in_nf - $k) % 2 ? "fn" : "VINN"}]
}
set ref_strips_p {}
set ref_strips_n {}
for {set k 0} {$k <= $sw_ref_nf} {incr k} {
    lappend ref_strips_p [expr {$k % 2 ? "fp" : "REFP"}]
    lappend ref_strips_n [expr {($sw_ref_nf - $k) % 2 ? "fn" : "REFN"}]
}
wire_mos SINP $lmin [repeat $sw_in_nf PHI1] $in_strips_p $top_gates $s_strips
wire_mos SREFP $lmin [repeat $sw_ref_nf PHI2] $ref_strips_p $top_gates $s_strips
wire_mos SREFN $lmin [repeat $sw_ref_nf PHI2] $ref_strips_n $top_gates $s_strips
wire_mos SINN $lmin [repeat $sw_in_nf PHI1] $in_strips_n $top_gates $s_strips
bulk SINP VSS [dict get $s_strips VSS]
bulk SINN VSS [dict get $s_strips VSS] right

# latch links between channels
set links {
    x1 {a_strips b_strips c_strips}
    x2 {a_strips b_strips c_strips}
    outn {b_strips b_gates c_gates c_strips}
    outp {b_strips b_gates c_gates c_strips}
    setp {b_strips b_gates c_gates c_strips}
    setn {b_strips b_gates c_gates c_strips}
    q {b_strips b_gates c_gates c_strips}
    qb {b_strips b_gates c_gates c_strips}
    T {b_strips c_strips}
}
set link_x [expr {$left + 1.0}]
foreach {net channels} $links {
    if {$net eq "T"} { set t_link $link_x }
    set ys {}
    foreach ch $channels { lappend ys [dict get [set $ch] $net] }
    riser $net $link_x $ys
    set link_x [expr {$link_x + 1.0}]
}

# lines across the slice, abutting the neighbours' at both edges: supplies on topmetal2 for the
# row's latch current, the sampling edge and the strobe on topmetal1, the rest on metal5
set height [expr {[dict get $top_gates PHI2] + 0.8}]
set lines {
    VDD    {metal7 4.0 6.0}
    VSS    {metal7 22.5 6.0}
    STB    {metal6 37.54 1.64}
    PD     {metal5 55.2 1.0}
    PHI1EB {metal6 60.3 1.64}
    VINP   {metal5 85.6 1.5}
    VINN   {metal5 87.6 1.5}
    shield {metal5 89.15 0.6}
    PHI1   {metal5 90.7 1.5}
    PHI2   {metal5 92.7 1.5}
}
dict for {net line} $lines {
    lassign $line layer y w
    rect $layer 0 [expr {$y - $w / 2.0}] $width [expr {$y + $w / 2.0}]
}

# inputs and phases keep a VSS line between them, so no phase edge reaches one input alone
# risers from each net's tracks up or down to its line; IB leaves at the bottom edge
set bus_tracks {
    VINP {s_strips VINP} VINN {s_strips VINN} PHI1 {top_gates PHI1} PHI2 {top_gates PHI2}
    PHI1EB {p_strips PHI1EB} STB {a_gates STB c_gates STB} IB {p_strips IB t_strips IB} PD {p_strips PD}
    VSS {a_strips VSS b_strips VSS a_gates VSS a_gates VSS1 a_gates VSS2 t_strips VSS
         p_strips VSS p_strips VSS1 p_strips VSS2 g_gates VSS g_gates VSS1 s_strips VSS}
    VDD {c_strips VDD a_gates VDD g_gates VDD}
    shield {a_gates VSS a_gates VSS1 a_gates VSS2 p_strips VSS p_strips VSS1 p_strips VSS2
            g_gates VSS g_gates VSS1 p_strips VSS3}
}
set riser_line {VINP VINP VINN VINN PHI1 PHI1 PHI2 PHI2 PHI1EB PHI1EB STB STB PD PD VSS shield}
dict for {net pairs} $bus_tracks {
    set x [dict get $bus_x $net]
    set ys {}
    foreach {ch key} $pairs {
        set y [dict get [set $ch] $key]
        lappend ys $y
        via 3 $x $y
        tap $key $y $x
    }
    if {$net eq "IB"} { lappend ys 0.1 }
    # the shield runs on down between STB and IB, which leaves the slice at its bottom edge
    if {$net eq "shield"} { lappend ys [dict get $c_gates STB] }
    if {[dict exists $riser_line $net]} {
        lassign [dict get $lines [dict get $riser_line $net]] layer y
        lappend ys $y
        if {$layer eq "metal5"} { via 4 $x $y } else { stack $x $y 4 6 }
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# supply straps reach the latch's own tracks through short risers clear of the edge
foreach x {14.5 18.5} {
    set y_vdd [dict get $c_strips VDD]
    vwire metal4 $x $y_vdd 4.0
    via 3 $x $y_vdd
    tap VDD $y_vdd $x
    stack $x 4.0 4 7 2
    set y_vss [dict get $b_strips VSS]
    vwire metal4 $x $y_vss 22.5
    via 3 $x $y_vss
    tap VSS $y_vss $x
    stack $x 22.5 4 7 2
}

# per-slice pins on the top and bottom edges, away from the neighbours
set pins [dict create REFP {3.3 top} REFN {20.5 top} T [list $t_link bottom] IB [list [dict get $bus_x IB] bottom]]
foreach net {REFP REFN} {
    set x [lindex [dict get $pins $net] 0]
    set y [dict get $s_strips $net]
    vwire metal4 $x $y [expr {$height - 0.1}]
    via 3 $x $y
    tap $net $y $x
}
vwire metal4 $t_link 0.1 [dict get $c_strips T]

draw_tracks

set index 1
foreach net {VDD VSS VINP VINN REFP REFN PHI1 PHI2 PHI1EB STB IB PD T} {
    if {[dict exists $pins $net]} {
        lassign [dict get $pins $net] x edge
        set y [expr {$edge eq "top" ? $height : 0.2}]
        port_label $net metal4 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y $index
    } else {
        lassign [dict get $lines $net] layer y
        port_label $net $layer 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}] $index
    }
    incr index
}

select top cell
gds write build/layout/slice_magic.gds
quit -noprompt
