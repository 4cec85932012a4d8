# reference ladder, drawn with the kit's device generators, every wire placed in this script
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ladder.tcl
# x is the row's own: 0 at the left edge of slice position 0, the tap pins straight above the slice pins

# rsil units of 2 um x 14.5 um (about 56 ohm); the end ones keep the schematic's shortened lengths
set unit_w 2.0
set unit_l 14.5
set top_l 13.0
set bottom_l 11.4

# power-down switch, 120 um in eight fingers: the widest finger that fits the strip's 20 um
set switch_w 15.0
set switch_nf 8

# decoupling, 900 um2 at each end as in the schematic, in five 30 um x 6 um units each:
# 6 um fits the strip over the string with room to the sense lines, and the generator's
# largest side is 30 um
set cap_w 30.0
set cap_l 6.0
set cap_units 5

# left edge of the cell, over the 33 um wide phases block
set edge -33.0

# units run along x at one pitch with a dummy at each end; the right dummy ends inside the row
set pitch 20.6
set first 18.6
set yc 5.0
set y_low 2.0
set y_high 8.0
set sense_w 1.0
set pin_w 0.6

load ladder -silent
box 0 0 0 0
snap internal

source layout/draw.tcl

# via area for an nx by ny array of cuts centred on x y, a little over size so that Magic fits
# every cut in it
proc cuts {layer x y nx ny} {
    switch $layer {
        via5 { lassign {0.42 0.42 0.1} size space border }
        via6 { lassign {0.9 1.06 0.5} size space border }
        default {
            set size 0.19
            set space [expr {$nx >= 4 && $ny >= 4 ? 0.29 : 0.22}]
            set border 0.005
        }
    }
    set hx [expr {($nx * $size + ($nx - 1) * $space) / 2.0 + $border + 0.01}]
    set hy [expr {($ny * $size + ($ny - 1) * $space) / 2.0 + $border + 0.01}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc pad {layer x y hx {hy ""}} {
    if {$hy eq ""} { set hy $hx }
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# low-resistance stack from metal3 up to metal hi (6 or 7) for the string's current
proc power_stack {x y hi} {
    cuts via3 $x $y 4 4
    pad metal4 $x $y 0.95
    cuts via4 $x $y 4 4
    pad metal5 $x $y 1.15
    cuts via5 $x $y 3 3
    if {$hi == 6} {
        pad metal6 $x $y 1.47
        return
    }
    pad metal6 $x $y 1.93
    cuts via6 $x $y 2 2
    pad metal7 $x $y 1.93
}

# one rsil unit along x, its right contact row at xr; returns the left contact row.
# The ring stands 0.12 um further out than the generator's own, for the EXTBlock to pSD space.
proc unit {name l xr y} {
    global unit_w
    set cx [expr {$xr - $l / 2.0 - 0.2}]
    set x0 [expr {$cx - $l / 2.0 - 1.03}]
    box $x0 [expr {$y - 1.68}] $x0 [expr {$y - 1.68}]
    magic::gencell sg13g2::rsil $name w $unit_w l $l bar 0 guard 1 res_diff_spacing 0.6 end_spacing 0.6
    select cell $name
    clockwise 90
    set b [box values]
    if {abs([lindex $b 0] - ($x0 - 0.46)) > 0.01 || abs([lindex $b 1] - ($y - 2.14)) > 0.01} {
        error "unit $name placed at $b"
    }
    select clear
    return [expr {$xr - $l - 0.4}]
}

# widened metal2 over a contact row and its metal3 landing
proc head {x y} {
    pad metal2 $x $y 0.45 0.93
    cuts via2 $x $y 2 4
    pad metal3 $x $y 1.0 0.95
}

# string in folded order: from the left, segment 1, 16, 2, 15, ... 8, 9, each joined to the next
# of its own half over the unit between them, so taps k and 16 - k leave within the pair of slices
# that use them and no join is longer than two units; segment 1 is the one at VREFN
set order {}
for {set j 1} {$j <= 8} {incr j} { lappend order $j [expr {17 - $j}] }

# nets at each unit's ends; in the lower half the left end is the lower tap, in the upper half the higher
set heads [dict create]
set i 0
foreach s $order {
    set l [expr {$s == 1 ? $bottom_l : ($s == 16 ? $top_l : $unit_l)}]
    set xr [expr {$first + $i * $pitch + $unit_l / 2.0 + 0.2}]
    set xl [unit R$s $l $xr $yc]
    if {$s == 1} {
        set left bottom
    } elseif {$s == 16} {
        set left VREFP
    } elseif {$s <= 8} {
        set left T[expr {$s - 1}]
    } else {
        set left T$s
    }
    set right T[expr {$s <= 8 ? $s : $s - 1}]
    dict lappend heads $left $xl
    dict lappend heads $right $xr
    incr i
}

# dummies at both ends, contacts tied to their own ring
foreach name {RDL RDR} k {-1 16} {
    set xr [expr {$first + $k * $pitch + $unit_l / 2.0 + 0.2}]
    set xl [unit $name $unit_l $xr $yc]
    rect metal1 [expr {$xl - 0.83}] [expr {$yc - 0.5}] $xl [expr {$yc + 0.5}]
    rect metal1 $xr [expr {$yc - 0.5}] [expr {$xr + 0.83}] [expr {$yc + 0.5}]
}
set string_left [expr {$first - $pitch - 8.28}]
set string_right [expr {$first + 16 * $pitch + 8.28}]

# joins: every join between units has the same shape, a 2 um metal3 path between two contact rows,
# so each segment carries the same wiring; taps 1 to 8 run under the string and 9 to 15 over it
for {set t 1} {$t <= 15} {incr t} {
    lassign [lsort -real [dict get $heads T$t]] xa xb
    set y [expr {$t <= 8 ? $y_low : $y_high}]
    foreach x [list $xa $xb] {
        head $x $yc
        rect metal3 [expr {$x - 1.0}] [expr {min($y, $yc) - 1.0}] [expr {$x + 1.0}] [expr {max($y, $yc) + 1.0}]
    }
    rect metal3 [expr {$xa - 1.0}] [expr {$y - 1.0}] [expr {$xb + 1.0}] [expr {$y + 1.0}]
}

# rings tied together along both sides of the string
foreach y [list [expr {$yc - 1.68}] [expr {$yc + 1.68}]] {
    rect metal1 $string_left [expr {$y - 0.15}] $string_right [expr {$y + 0.15}]
}

# tap pins on the bottom edge: slice s at position p takes tap s on its REFP side (x + 3.3)
# and tap 16 - s on its REFN side (x + 20.5)
set slices {1 15 2 14 3 13 4 12 5 11 6 10 7 9 8}
set pins [dict create]
set p 0
foreach s $slices {
    dict lappend pins $s [expr {23.8 * $p + 3.3}]
    dict lappend pins [expr {16 - $s}] [expr {23.8 * $p + 20.5}]
    incr p
}
# pins of taps 8 to 15 rise to the sense lines over the string
set all_pins {}
set high_pins {}
dict for {t xs} $pins {
    lappend all_pins {*}$xs
    if {$t >= 8} { lappend high_pins {*}$xs }
}

# each tap's pins hang on one sense line, which meets the current-carrying join only at its middle,
# so both slices of a pair see the same point of the string; sense lines on metal5, 1 um wide
proc clear_of {x xs} {
    foreach p $xs { if {abs($x - $p) < 1.3} { return 0 } }
    return 1
}
for {set t 1} {$t <= 15} {incr t} {
    lassign [lsort -real [dict get $heads T$t]] xa xb
    set mid [expr {($xa + $xb) / 2.0}]
    set own [dict get $pins $t]
    set others {}
    foreach x [expr {$t >= 9 ? $high_pins : $all_pins}] {
        if {$x ni $own} { lappend others $x }
    }
    foreach d {0 1.5 -1.5 3 -3} {
        set xd [expr {$mid + $d}]
        if {[clear_of $xd $others]} { break }
    }
    foreach x $own {
        if {abs($xd - $x) < 1.3} { set xd $x }
    }
    set link_y [expr {$t <= 8 ? $y_low : $y_high}]
    set sense_y [expr {$t <= 7 ? $y_low : $y_high}]
    cuts via3 $xd $link_y 1 2
    rect metal4 [expr {$xd - 0.3}] [expr {min($link_y, $sense_y) - 0.6}] [expr {$xd + 0.3}] [expr {max($link_y, $sense_y) + 0.6}]
    cuts via4 $xd $sense_y 1 2
    set xs [concat $own $xd]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect metal5 [expr {$x1 - 0.5}] [expr {$sense_y - $sense_w / 2.0}] [expr {$x2 + 0.5}] [expr {$sense_y + $sense_w / 2.0}]
    foreach x $own {
        rect metal4 [expr {$x - $pin_w / 2.0}] 0 [expr {$x + $pin_w / 2.0}] [expr {$sense_y + 0.6}]
        cuts via4 $x $sense_y 1 2
    }
}

# power-down switch left of the string, source strips to VREFN, drain strips to the string's foot
set strip_pitch [expr {0.13 + 0.38}]
set ring_w [expr {$switch_nf * $strip_pitch + 1.02}]
place MSW sg13_lv_nmos [expr {$string_left - 1.84 - $ring_w}] 0.5 w $switch_w l 0.13 nf $switch_nf \
    guard 1 topc 1 botc 1 conn_gates 1 full_metal 1
lassign $fixed(MSW) sx0 sy0 sx1 sy1
set sxc [expr {($sx0 + $sx1) / 2.0}]
set syc [expr {($sy0 + $sy1) / 2.0}]
set y_source 12.0
set y_vss 8.0
for {set k 0} {$k <= $switch_nf} {incr k} {
    set x [expr {$sxc + ($k - $switch_nf / 2.0) * $strip_pitch}]
    if {$k % 2} {
        cuts via2 $x $y_source 1 5
    } else {
        cuts via2 $x [expr {$y_low + 0.6}] 1 6
    }
}
set strips_x0 [expr {$sxc - $switch_nf / 2.0 * $strip_pitch - 0.25}]
set strips_x1 [expr {$sxc + $switch_nf / 2.0 * $strip_pitch + 0.25}]
rect metal3 $strips_x0 [expr {$y_source - 1.5}] $strips_x1 [expr {$y_source + 1.5}]

# string foot to the drain strips on a 4 um metal3 line, as short as the floorplan allows
set foot [dict get $heads bottom]
head $foot $yc
rect metal3 [expr {$foot - 1.0}] [expr {$y_low - 1.7}] [expr {$foot + 1.0}] [expr {$yc + 0.95}]
rect metal3 $strips_x0 [expr {$y_low - 1.7}] [expr {$foot + 1.0}] [expr {$y_low + 2.3}]

# rings of the switch and the string joined
foreach y [list [expr {$yc - 1.68}] [expr {$yc + 1.68}]] {
    rect metal1 $sx1 [expr {$y - 0.15}] $string_left [expr {$y + 0.15}]
}

# gate bar out to the left and down to the EN pin
set x_en [expr {$sx0 - 1.5}]
set y_gate [expr {$syc + 7.72}]
rect metal2 $x_en [expr {$y_gate - 0.1}] [expr {$sxc - 2.0}] [expr {$y_gate + 0.1}]
pad metal2 $x_en $y_gate 0.25
via 2 $x_en $y_gate
pad metal3 $x_en $y_gate 0.25
via 3 $x_en $y_gate
rect metal4 [expr {$x_en - $pin_w / 2.0}] 0 [expr {$x_en + $pin_w / 2.0}] [expr {$y_gate + 0.25}]

# decoupling in one row of units over the string, C2's five from the string's left end and C1's
# five after them, so the left end holds only the switch and the pins. The plates cover no tap wire,
# and they stand 4.2 um above the metal5 sense lines because the extraction still couples the sense
# lines and joins below a plate to it: at most 0.43 fF on each of taps 9 to 15 and none on taps 1
# to 8, against 0.76 fF on taps 11 to 15 with four 7.5 um units 2.7 um above the lines.
set cap_y 12.7
set cap_gap 1.0
set plate_w [expr {$cap_w + 1.2}]
set cap_top [expr {$cap_y + $cap_l + 1.2}]
set x $string_left
foreach group {C2 C1} {
    set cap_x0($group) $x
    for {set k 0} {$k < $cap_units} {incr k} {
        box $x $cap_y $x $cap_y
        magic::gencell sg13g2::cap_cmim $group[string index ABCDE $k] w $cap_w l $cap_l
        if {$k > 0} {
            # top plates of neighbouring units joined over their seam
            rect metal6 [expr {$x - 0.8}] [expr {$cap_y + 0.8}] [expr {$x + 0.8}] [expr {$cap_top - 0.8}]
        }
        set x [expr {$x + $plate_w}]
    }
    set cap_x1($group) $x
    set x [expr {$x + $cap_gap}]
}
rect metal5 $cap_x1(C2) $cap_y $cap_x0(C1) $cap_top

# C2's top plates straight down to the string's foot, left of the first sense line
power_stack $foot $yc 6
rect metal6 [expr {$foot - 1.47}] [expr {$yc - 1.47}] [expr {$foot + 1.47}] [expr {$cap_y + 2.0}]

# VSS: switch ring up to a metal5 band along the top of the left end, which the plates continue
stack [expr {$sx0 - 0.2}] $y_vss 1 5
rect metal5 [expr {$sx0 - 0.6}] [expr {$y_vss - 0.4}] [expr {$sx0 + 0.2}] 15.4
rect metal5 $edge 15.0 $string_left $cap_top

# references on TopMetal2 from the left edge, 4.8 um wide, because they carry the string's current
power_stack $sxc $y_source 7
rect metal7 $edge [expr {$y_source - 2.4}] [expr {$sxc + 1.93}] [expr {$y_source + 2.4}]
set top [dict get $heads VREFP]
head $top $yc
power_stack $top $yc 7
rect metal7 $edge [expr {$yc - 2.4}] [expr {$top + 1.93}] [expr {$yc + 2.4}]

# VREFP rises left of the sense lines to a TopMetal2 lane over the plates, which reaches C1's units
set lane_y [expr {($cap_y + $cap_top) / 2.0}]
set riser_x [expr {$string_left + 4.0}]
rect metal7 [expr {$riser_x - 2.5}] $yc [expr {$riser_x + 2.5}] [expr {$lane_y + 2.5}]
rect metal7 [expr {$riser_x - 2.5}] [expr {$lane_y - 2.5}] [expr {$cap_x1(C1) - 0.8}] [expr {$lane_y + 2.5}]
for {set k 0} {$k < $cap_units} {incr k} {
    cuts via6 [expr {$cap_x0(C1) + ($k + 0.5) * $plate_w}] $lane_y 12 2
}

# ports
port_label VREFP metal7 $edge [expr {$yc - 2.4}] [expr {$edge + 1.0}] [expr {$yc + 2.4}] 1
port_label VREFN metal7 $edge [expr {$y_source - 2.4}] [expr {$edge + 1.0}] [expr {$y_source + 2.4}] 2
port_label EN metal4 [expr {$x_en - $pin_w / 2.0}] 0 [expr {$x_en + $pin_w / 2.0}] 0.3 3
port_label VSS metal5 $edge 15.0 [expr {$edge + 0.5}] 19.0 4
dict for {t xs} $pins {
    foreach x $xs {
        port_label T$t metal4 [expr {$x - $pin_w / 2.0}] 0 [expr {$x + $pin_w / 2.0}] 0.3 [expr {$t + 4}]
    }
}

select top cell
gds write build/layout/ladder_magic.gds
quit -noprompt
