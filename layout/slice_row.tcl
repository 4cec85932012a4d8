# three slices abutted as the core's row places them, so drc and lvs see the seams between tiles
# run from the project root after layout/slice.tcl has written build/layout/slice.gds

set pitch 23.8
set count 3

gds read build/layout/slice.gds
load slice_row -silent
box 0 0 0 0
snap internal
source layout/draw.tcl

for {set k 0} {$k < $count} {incr k} {
    box [expr {$k * $pitch}] 0 [expr {$k * $pitch}] 0
    getcell slice child ll parent ll
}

# shared lines labelled at the row's left end, per-slice pins on each slice's own edge
set index 1
foreach {net layer y} {VDD metal7 4.0 VSS metal7 22.5 STB metal6 37.54 PD metal5 55.2 PHI1EB metal6 60.3
                       VINP metal5 85.6 VINN metal5 87.6 PHI1 metal5 90.7 PHI2 metal5 92.7} {
    port_label $net $layer 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}] $index
    incr index
}
set height 94.21
for {set k 0} {$k < $count} {incr k} {
    set x0 [expr {$k * $pitch}]
    foreach {net x y} [list REFP 3.3 $height REFN 20.5 $height IB 22.25 0.2 T 12.6 0.2] {
        port_label $net[expr {$k + 1}] metal4 [expr {$x0 + $x - 0.1}] [expr {$y - 0.2}] [expr {$x0 + $x + 0.1}] $y $index
        incr index
    }
}

select top cell
gds write build/layout/slice_row_magic.gds
quit -noprompt
