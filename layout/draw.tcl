# drawing helpers shared by the layout scripts; each script sets track before it uses channel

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
        set x1 [tcl::mathfunc::min {*}$taps($key)]
        set x2 [expr {max([tcl::mathfunc::max {*}$taps($key)], $x1 + 0.6)}]
        hwire metal3 $y $x1 $x2
    }
}

# tracks of a channel, from the bottom up
proc channel {y0 nets {pitch 0}} {
    global track
    if {$pitch == 0} { set pitch $track }
    set d [dict create]
    set k 0
    foreach net $nets {
        dict set d $net [expr {$y0 + $k * $pitch}]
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

proc port_label {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

# via stack at one point from metal lo up to metal hi (1 to 7, metal6 and metal7 being the top metals);
# the pads meet the area rule of the lower metals and the width rules of the top ones, and cuts
# above 1 draws that many by that many cuts in each via up to via5, for a supply's current
proc stack {x y lo hi {cuts 1}} {
    for {set n $lo} {$n < $hi} {incr n} {
        if {$n <= 4} {
            set v [expr {0.1 + ($cuts - 1) * 0.21}]
            set pad [expr {$v + 0.11}]
            set lower [expr {$n == $lo ? max($pad, 0.26) : $pad}]
            rect metal$n [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
            rect metal[expr {$n + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            rect via$n [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
        } elseif {$n == 5} {
            set v [expr {0.31 + ($cuts - 1) * 0.42}]
            set top [expr {max($v + 0.32, 0.82)}]
            rect metal5 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
            rect metal6 [expr {$x - $top}] [expr {$y - $top}] [expr {$x + $top}] [expr {$y + $top}]
            rect via5 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
        } else {
            set top [expr {$cuts > 1 ? max(1.0, 0.31 + ($cuts - 1) * 0.42 + 0.32) : 1.0}]
            rect metal6 [expr {$x - $top}] [expr {$y - $top}] [expr {$x + $top}] [expr {$y + $top}]
            rect metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        }
    }
}
