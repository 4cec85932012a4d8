flash4 steps, each comparator decides 0.5 LSB from its transition right after full scale on the same side
.include spice/slice.spice
.include spice/core.spice
.include build/encoder/encoder.spice
.include spice/flash4.spice
.include benches/fixture/pins.spice
.include benches/fixture/outputs.spice

.param lsb={(vrefp-vrefn)/8} tp={1/fclk}
.csparam tstop={60/fclk}
.func vp(code) {vcm+(code-7.5)*lsb/2}
.func vn(code) {vcm-(code-7.5)*lsb/2}

* 58 samples at code centres, every one checked:
* codes 0 to 14 each right after a code-0 sample (0 0 1 0 2 ... 0 14), the code below each transition after full scale below it,
* then codes 15 down to 1 each right after a code-15 sample (15 15 14 15 13 ... 15 1), the code above each transition after full scale above it;
* each step follows the previous sample
vinp_src vinp_drive 0 pwl(0 {vp(0)}
+ {1*tp+0.4n} {vp(0)} {1*tp+0.5n} {vp(0)}
+ {2*tp+0.4n} {vp(0)} {2*tp+0.5n} {vp(1)}
+ {3*tp+0.4n} {vp(1)} {3*tp+0.5n} {vp(0)}
+ {4*tp+0.4n} {vp(0)} {4*tp+0.5n} {vp(2)}
+ {5*tp+0.4n} {vp(2)} {5*tp+0.5n} {vp(0)}
+ {6*tp+0.4n} {vp(0)} {6*tp+0.5n} {vp(3)}
+ {7*tp+0.4n} {vp(3)} {7*tp+0.5n} {vp(0)}
+ {8*tp+0.4n} {vp(0)} {8*tp+0.5n} {vp(4)}
+ {9*tp+0.4n} {vp(4)} {9*tp+0.5n} {vp(0)}
+ {10*tp+0.4n} {vp(0)} {10*tp+0.5n} {vp(5)}
+ {11*tp+0.4n} {vp(5)} {11*tp+0.5n} {vp(0)}
+ {12*tp+0.4n} {vp(0)} {12*tp+0.5n} {vp(6)}
+ {13*tp+0.4n} {vp(6)} {13*tp+0.5n} {vp(0)}
+ {14*tp+0.4n} {vp(0)} {14*tp+0.5n} {vp(7)}
+ {15*tp+0.4n} {vp(7)} {15*tp+0.5n} {vp(0)}
+ {16*tp+0.4n} {vp(0)} {16*tp+0.5n} {vp(8)}
+ {17*tp+0.4n} {vp(8)} {17*tp+0.5n} {vp(0)}
+ {18*tp+0.4n} {vp(0)} {18*tp+0.5n} {vp(9)}
+ {19*tp+0.4n} {vp(9)} {19*tp+0.5n} {vp(0)}
+ {20*tp+0.4n} {vp(0)} {20*tp+0.5n} {vp(10)}
+ {21*tp+0.4n} {vp(10)} {21*tp+0.5n} {vp(0)}
+ {22*tp+0.4n} {vp(0)} {22*tp+0.5n} {vp(11)}
+ {23*tp+0.4n} {vp(11)} {23*tp+0.5n} {vp(0)}
+ {24*tp+0.4n} {vp(0)} {24*tp+0.5n} {vp(12)}
+ {25*tp+0.4n} {vp(12)} {25*tp+0.5n} {vp(0)}
+ {26*tp+0.4n} {vp(0)} {26*tp+0.5n} {vp(13)}
+ {27*tp+0.4n} {vp(13)} {27*tp+0.5n} {vp(0)}
+ {28*tp+0.4n} {vp(0)} {28*tp+0.5n} {vp(14)}
+ {29*tp+0.4n} {vp(14)} {29*tp+0.5n} {vp(15)}
+ {30*tp+0.4n} {vp(15)} {30*tp+0.5n} {vp(15)}
+ {31*tp+0.4n} {vp(15)} {31*tp+0.5n} {vp(14)}
+ {32*tp+0.4n} {vp(14)} {32*tp+0.5n} {vp(15)}
+ {33*tp+0.4n} {vp(15)} {33*tp+0.5n} {vp(13)}
+ {34*tp+0.4n} {vp(13)} {34*tp+0.5n} {vp(15)}
+ {35*tp+0.4n} {vp(15)} {35*tp+0.5n} {vp(12)}
+ {36*tp+0.4n} {vp(12)} {36*tp+0.5n} {vp(15)}
+ {37*tp+0.4n} {vp(15)} {37*tp+0.5n} {vp(11)}
+ {38*tp+0.4n} {vp(11)} {38*tp+0.5n} {vp(15)}
+ {39*tp+0.4n} {vp(15)} {39*tp+0.5n} {vp(10)}
+ {40*tp+0.4n} {vp(10)} {40*tp+0.5n} {vp(15)}
+ {41*tp+0.4n} {vp(15)} {41*tp+0.5n} {vp(9)}
+ {42*tp+0.4n} {vp(9)} {42*tp+0.5n} {vp(15)}
+ {43*tp+0.4n} {vp(15)} {43*tp+0.5n} {vp(8)}
+ {44*tp+0.4n} {vp(8)} {44*tp+0.5n} {vp(15)}
+ {45*tp+0.4n} {vp(15)} {45*tp+0.5n} {vp(7)}
+ {46*tp+0.4n} {vp(7)} {46*tp+0.5n} {vp(15)}
+ {47*tp+0.4n} {vp(15)} {47*tp+0.5n} {vp(6)}
+ {48*tp+0.4n} {vp(6)} {48*tp+0.5n} {vp(15)}
+ {49*tp+0.4n} {vp(15)} {49*tp+0.5n} {vp(5)}
+ {50*tp+0.4n} {vp(5)} {50*tp+0.5n} {vp(15)}
+ {51*tp+0.4n} {vp(15)} {51*tp+0.5n} {vp(4)}
+ {52*tp+0.4n} {vp(4)} {52*tp+0.5n} {vp(15)}
+ {53*tp+0.4n} {vp(15)} {53*tp+0.5n} {vp(3)}
+ {54*tp+0.4n} {vp(3)} {54*tp+0.5n} {vp(15)}
+ {55*tp+0.4n} {vp(15)} {55*tp+0.5n} {vp(2)}
+ {56*tp+0.4n} {vp(2)} {56*tp+0.5n} {vp(15)}
+ {57*tp+0.4n} {vp(15)} {57*tp+0.5n} {vp(1)}
+ )
vinn_src vinn_drive 0 pwl(0 {vn(0)}
+ {1*tp+0.4n} {vn(0)} {1*tp+0.5n} {vn(0)}
+ {2*tp+0.4n} {vn(0)} {2*tp+0.5n} {vn(1)}
+ {3*tp+0.4n} {vn(1)} {3*tp+0.5n} {vn(0)}
+ {4*tp+0.4n} {vn(0)} {4*tp+0.5n} {vn(2)}
+ {5*tp+0.4n} {vn(2)} {5*tp+0.5n} {vn(0)}
+ {6*tp+0.4n} {vn(0)} {6*tp+0.5n} {vn(3)}
+ {7*tp+0.4n} {vn(3)} {7*tp+0.5n} {vn(0)}
+ {8*tp+0.4n} {vn(0)} {8*tp+0.5n} {vn(4)}
+ {9*tp+0.4n} {vn(4)} {9*tp+0.5n} {vn(0)}
+ {10*tp+0.4n} {vn(0)} {10*tp+0.5n} {vn(5)}
+ {11*tp+0.4n} {vn(5)} {11*tp+0.5n} {vn(0)}
+ {12*tp+0.4n} {vn(0)} {12*tp+0.5n} {vn(6)}
+ {13*tp+0.4n} {vn(6)} {13*tp+0.5n} {vn(0)}
+ {14*tp+0.4n} {vn(0)} {14*tp+0.5n} {vn(7)}
+ {15*tp+0.4n} {vn(7)} {15*tp+0.5n} {vn(0)}
+ {16*tp+0.4n} {vn(0)} {16*tp+0.5n} {vn(8)}
+ {17*tp+0.4n} {vn(8)} {17*tp+0.5n} {vn(0)}
+ {18*tp+0.4n} {vn(0)} {18*tp+0.5n} {vn(9)}
+ {19*tp+0.4n} {vn(9)} {19*tp+0.5n} {vn(0)}
+ {20*tp+0.4n} {vn(0)} {20*tp+0.5n} {vn(10)}
+ {21*tp+0.4n} {vn(10)} {21*tp+0.5n} {vn(0)}
+ {22*tp+0.4n} {vn(0)} {22*tp+0.5n} {vn(11)}
+ {23*tp+0.4n} {vn(11)} {23*tp+0.5n} {vn(0)}
+ {24*tp+0.4n} {vn(0)} {24*tp+0.5n} {vn(12)}
+ {25*tp+0.4n} {vn(12)} {25*tp+0.5n} {vn(0)}
+ {26*tp+0.4n} {vn(0)} {26*tp+0.5n} {vn(13)}
+ {27*tp+0.4n} {vn(13)} {27*tp+0.5n} {vn(0)}
+ {28*tp+0.4n} {vn(0)} {28*tp+0.5n} {vn(14)}
+ {29*tp+0.4n} {vn(14)} {29*tp+0.5n} {vn(15)}
+ {30*tp+0.4n} {vn(15)} {30*tp+0.5n} {vn(15)}
+ {31*tp+0.4n} {vn(15)} {31*tp+0.5n} {vn(14)}
+ {32*tp+0.4n} {vn(14)} {32*tp+0.5n} {vn(15)}
+ {33*tp+0.4n} {vn(15)} {33*tp+0.5n} {vn(13)}
+ {34*tp+0.4n} {vn(13)} {34*tp+0.5n} {vn(15)}
+ {35*tp+0.4n} {vn(15)} {35*tp+0.5n} {vn(12)}
+ {36*tp+0.4n} {vn(12)} {36*tp+0.5n} {vn(15)}
+ {37*tp+0.4n} {vn(15)} {37*tp+0.5n} {vn(11)}
+ {38*tp+0.4n} {vn(11)} {38*tp+0.5n} {vn(15)}
+ {39*tp+0.4n} {vn(15)} {39*tp+0.5n} {vn(10)}
+ {40*tp+0.4n} {vn(10)} {40*tp+0.5n} {vn(15)}
+ {41*tp+0.4n} {vn(15)} {41*tp+0.5n} {vn(9)}
+ {42*tp+0.4n} {vn(9)} {42*tp+0.5n} {vn(15)}
+ {43*tp+0.4n} {vn(15)} {43*tp+0.5n} {vn(8)}
+ {44*tp+0.4n} {vn(8)} {44*tp+0.5n} {vn(15)}
+ {45*tp+0.4n} {vn(15)} {45*tp+0.5n} {vn(7)}
+ {46*tp+0.4n} {vn(7)} {46*tp+0.5n} {vn(15)}
+ {47*tp+0.4n} {vn(15)} {47*tp+0.5n} {vn(6)}
+ {48*tp+0.4n} {vn(6)} {48*tp+0.5n} {vn(15)}
+ {49*tp+0.4n} {vn(15)} {49*tp+0.5n} {vn(5)}
+ {50*tp+0.4n} {vn(5)} {50*tp+0.5n} {vn(15)}
+ {51*tp+0.4n} {vn(15)} {51*tp+0.5n} {vn(4)}
+ {52*tp+0.4n} {vn(4)} {52*tp+0.5n} {vn(15)}
+ {53*tp+0.4n} {vn(15)} {53*tp+0.5n} {vn(3)}
+ {54*tp+0.4n} {vn(3)} {54*tp+0.5n} {vn(15)}
+ {55*tp+0.4n} {vn(15)} {55*tp+0.5n} {vn(2)}
+ {56*tp+0.4n} {vn(2)} {56*tp+0.5n} {vn(15)}
+ {57*tp+0.4n} {vn(15)} {57*tp+0.5n} {vn(1)}
+ )
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50
vpd_in pd_in 0 0

xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd d3 d2 d1 d0 flash4

.control
set num_threads=1
save v(vinp_drive) v(vinn_drive) v(vinp) v(vinn) v(d3) v(d2) v(d1) v(d0)
* tmax of 1 ns, so that the output step does not cap the internal step
tran 100p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vinp_drive) v(vinn_drive) v(vinp) v(vinn) v(d3) v(d2) v(d1) v(d0)
.endc
.end
