flash4 function, every code centre at 200 MS/s
.include spice/slice.spice
.include spice/core.spice
.include build/encoder/encoder.spice
.include spice/flash4.spice
.include benches/fixture/pins.spice
.include benches/fixture/outputs.spice

.param lsb={(vrefp-vrefn)/8} tp={1/fclk}
.csparam tstop={20/fclk}
.func vp(code) {vcm+(code-7.5)*lsb/2}
.func vn(code) {vcm-(code-7.5)*lsb/2}

* two cycles at code 8, then codes 0 to 15, one a cycle; each step follows the previous sample
vinp_src vinp_drive 0 pwl(0 {vp(8)}
+ {1*tp+0.4n} {vp(8)} {1*tp+0.5n} {vp(8)}
+ {2*tp+0.4n} {vp(8)} {2*tp+0.5n} {vp(0)}
+ {3*tp+0.4n} {vp(0)} {3*tp+0.5n} {vp(1)}
+ {4*tp+0.4n} {vp(1)} {4*tp+0.5n} {vp(2)}
+ {5*tp+0.4n} {vp(2)} {5*tp+0.5n} {vp(3)}
+ {6*tp+0.4n} {vp(3)} {6*tp+0.5n} {vp(4)}
+ {7*tp+0.4n} {vp(4)} {7*tp+0.5n} {vp(5)}
+ {8*tp+0.4n} {vp(5)} {8*tp+0.5n} {vp(6)}
+ {9*tp+0.4n} {vp(6)} {9*tp+0.5n} {vp(7)}
+ {10*tp+0.4n} {vp(7)} {10*tp+0.5n} {vp(8)}
+ {11*tp+0.4n} {vp(8)} {11*tp+0.5n} {vp(9)}
+ {12*tp+0.4n} {vp(9)} {12*tp+0.5n} {vp(10)}
+ {13*tp+0.4n} {vp(10)} {13*tp+0.5n} {vp(11)}
+ {14*tp+0.4n} {vp(11)} {14*tp+0.5n} {vp(12)}
+ {15*tp+0.4n} {vp(12)} {15*tp+0.5n} {vp(13)}
+ {16*tp+0.4n} {vp(13)} {16*tp+0.5n} {vp(14)}
+ {17*tp+0.4n} {vp(14)} {17*tp+0.5n} {vp(15)}
+ )
vinn_src vinn_drive 0 pwl(0 {vn(8)}
+ {1*tp+0.4n} {vn(8)} {1*tp+0.5n} {vn(8)}
+ {2*tp+0.4n} {vn(8)} {2*tp+0.5n} {vn(0)}
+ {3*tp+0.4n} {vn(0)} {3*tp+0.5n} {vn(1)}
+ {4*tp+0.4n} {vn(1)} {4*tp+0.5n} {vn(2)}
+ {5*tp+0.4n} {vn(2)} {5*tp+0.5n} {vn(3)}
+ {6*tp+0.4n} {vn(3)} {6*tp+0.5n} {vn(4)}
+ {7*tp+0.4n} {vn(4)} {7*tp+0.5n} {vn(5)}
+ {8*tp+0.4n} {vn(5)} {8*tp+0.5n} {vn(6)}
+ {9*tp+0.4n} {vn(6)} {9*tp+0.5n} {vn(7)}
+ {10*tp+0.4n} {vn(7)} {10*tp+0.5n} {vn(8)}
+ {11*tp+0.4n} {vn(8)} {11*tp+0.5n} {vn(9)}
+ {12*tp+0.4n} {vn(9)} {12*tp+0.5n} {vn(10)}
+ {13*tp+0.4n} {vn(10)} {13*tp+0.5n} {vn(11)}
+ {14*tp+0.4n} {vn(11)} {14*tp+0.5n} {vn(12)}
+ {15*tp+0.4n} {vn(12)} {15*tp+0.5n} {vn(13)}
+ {16*tp+0.4n} {vn(13)} {16*tp+0.5n} {vn(14)}
+ {17*tp+0.4n} {vn(14)} {17*tp+0.5n} {vn(15)}
+ )
* the benches drive each input through 50 ohm; make records runs it with rsource=200 as well
.param rsource=50
rinp vinp_drive vinp {rsource}
rinn vinn_drive vinn {rsource}
vpd_in pd_in 0 0

xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd d3 d2 d1 d0 flash4

.control
save v(vinp_drive) v(vinn_drive) v(vinp) v(vinn) v(d3) v(d2) v(d1) v(d0)
* tmax of 1 ns, so that the output step does not cap the internal step
tran 100p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vinp_drive) v(vinn_drive) v(vinp) v(vinn) v(d3) v(d2) v(d1) v(d0)
.endc
.end
