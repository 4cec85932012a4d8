flash4 wake from the DC power-down state at four phases of the clock
.include spice/slice.spice
.include spice/core.spice
.include build/encoder/encoder.spice
.include spice/flash4.spice
.include benches/fixture/pins.spice
.include benches/fixture/outputs.spice

.param lsb={(vrefp-vrefn)/8} release=5.2n
.csparam tper={1/fclk}

* four releases 1.25 ns apart after the first rising edge; with edge_sweep=1 (make records), thirteen
* releases 25 ps apart through the second rising edge, 150 ps either side of it at the pin
.param edge_sweep=0
.csparam first_release={edge_sweep ? 2/fclk-150p : 1/fclk+0.2n}
.csparam release_step={edge_sweep ? 25p : 1.25n}
.csparam releases={edge_sweep ? 13 : 4}
* eight codes after a wake of up to 25 ns
.csparam record={25n+8/fclk}

* code 10, neither end of the range nor the cleared code
vinp_src vinp_drive 0 {vcm+2.5*lsb/2}
vinn_src vinn_drive 0 {vcm-2.5*lsb/2}
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50
vpd_in pd_in 0 pwl(0 {vdd} {release-50p} {vdd} {release+50p} 0)

xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd d3 d2 d1 d0 flash4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "releases $&releases"
let phase = 0
while phase < releases
  let release_at = first_release + phase*release_step
  let stop = release_at + record
  alterparam release = $&release_at
  reset
  save v(clk) v(pd) v(vinp_drive) v(vinn_drive) v(d3) v(d2) v(d1) v(d0)
* tmax of 1 ns, so that the output step does not cap the internal step
  tran 100p $&stop 0 1n
  wrdata wake$&phase v(clk) v(pd) v(vinp_drive) v(vinn_drive) v(d3) v(d2) v(d1) v(d0)
  echo "release $&phase $&release_at"
  destroy all
  let phase = phase + 1
end
.endc
.end
