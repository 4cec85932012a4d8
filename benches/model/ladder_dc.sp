ladder taps at dc, references through their 5 ohm sources, power-down switch closed by the phases cell
.include benches/fixture/pins.spice

vpd_in pd_in 0 0
xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases
xladder vrefp vrefn pdb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder

.control
set num_threads=1
op
let k = 1
while k <= 15
  let volts = v(tap$&k)
  echo "tap$&k = $&volts"
  let k = k + 1
end
let enable = v(pdb)
echo "enable_v = $&enable"
.endc
.end
