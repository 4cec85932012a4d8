channel resistance of the auto-zero and ladder switches against their gate voltage, for doc/switch_order.py
.include corner.spice

* channels at the auto-zero level and at tap 8, as the floorplan bench finds them at the sampling edge at fast
.param az_level=0.93 tap_level=0.25
.csparam vdd_v={vdd}

* one gate sweep for both: the 2 um PMOS auto-zero switch and the ladder switch's three 2 um fingers,
* each with 1 mV across its channel
vgate gate 0 0
vnwell nwell 0 {vdd}
vaz_hi az_hi 0 {az_level+1m}
vaz_lo az_lo 0 {az_level}
xaz az_hi gate az_lo nwell sg13_lv_pmos w=2u l=0.13u
vlad_hi lad_hi 0 {tap_level+1m}
vlad_lo lad_lo 0 {tap_level}
xlad1 lad_hi gate lad_lo 0 sg13_lv_nmos w=2u l=0.13u
xlad2 lad_hi gate lad_lo 0 sg13_lv_nmos w=2u l=0.13u
xlad3 lad_hi gate lad_lo 0 sg13_lv_nmos w=2u l=0.13u

.control
set num_threads=1
dc vgate 0 $&vdd_v 2m
let r_az = 1m/abs(i(vaz_hi))
let r_ladder = 1m/abs(i(vlad_hi))
set wr_singlescale
set wr_vecnames
wrdata curves.txt r_az r_ladder
.endc
.end
