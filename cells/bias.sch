v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five units of 1.25u/0.25u
for 50 ua, small gate line} 40 -60 0 0 0.2 0.2 {}
T {opens the diode in power-down} -460 80 0 0 0.2 0.2 {}
T {gate line to vdd} -340 -60 0 0 0.2 0.2 {}
T {pin to vss, so the sink starves} 80 110 0 0 0.2 0.2 {}
T {10 ua into the slice diode} 240 95 0 0 0.2 0.2 {}
N -560 -200 -380 -200 {lab=VDD}
N -380 -200 -90 -200 {lab=VDD}
N -90 -200 20 -200 {lab=VDD}
N 20 -200 320 -200 {lab=VDD}
N 320 -200 460 -200 {lab=VDD}
N 460 -200 600 -200 {lab=VDD}
N 600 -200 740 -200 {lab=VDD}
N 740 -200 880 -200 {lab=VDD}
N 880 -200 1020 -200 {lab=VDD}
N 1020 -200 1160 -200 {lab=VDD}
N 1160 -200 1300 -200 {lab=VDD}
N 1300 -200 1440 -200 {lab=VDD}
N 1440 -200 1580 -200 {lab=VDD}
N 1580 -200 1720 -200 {lab=VDD}
N 1720 -200 1860 -200 {lab=VDD}
N 1860 -200 2000 -200 {lab=VDD}
N 2000 -200 2140 -200 {lab=VDD}
N 2140 -200 2280 -200 {lab=VDD}
N -560 200 -250 200 {lab=VSS}
N -250 200 -20 200 {lab=VSS}
N -380 -130 -380 -200 {lab=VDD}
N -380 -100 -380 -130 {lab=VDD}
N 20 -130 20 -200 {lab=VDD}
N 20 -100 20 -130 {lab=VDD}
N -100 10 -90 10 {lab=VDD}
N -90 10 -90 -200 {lab=VDD}
N -260 10 -250 10 {lab=VSS}
N -250 10 -250 200 {lab=VSS}
N -20 120 -20 150 {lab=VSS}
N -20 150 -20 200 {lab=VSS}
N -560 -100 -480 -100 {lab=PDB}
N -480 -100 -420 -100 {lab=PDB}
N -480 -100 -480 10 {lab=PDB}
N -480 10 -300 10 {lab=PDB}
N -560 120 -160 120 {lab=PD}
N -160 120 -60 120 {lab=PD}
N -160 120 -160 10 {lab=PD}
N -160 10 -140 10 {lab=PD}
N -560 60 -260 60 {lab=IBIAS}
N -260 40 -260 60 {lab=IBIAS}
N -260 60 -100 60 {lab=IBIAS}
N -100 40 -100 60 {lab=IBIAS}
N -100 60 -20 60 {lab=IBIAS}
N -20 60 20 60 {lab=IBIAS}
N -20 60 -20 90 {lab=IBIAS}
N 20 -70 20 60 {lab=IBIAS}
N -380 -70 -380 -20 {lab=gate}
N -380 -20 -260 -20 {lab=gate}
N -260 -20 -100 -20 {lab=gate}
N -100 -20 -20 -20 {lab=gate}
N -20 -100 -20 -20 {lab=gate}
N -20 -20 100 -20 {lab=gate}
N 100 -20 280 -20 {lab=gate}
N 280 -20 420 -20 {lab=gate}
N 420 -20 560 -20 {lab=gate}
N 560 -20 700 -20 {lab=gate}
N 700 -20 840 -20 {lab=gate}
N 840 -20 980 -20 {lab=gate}
N 980 -20 1120 -20 {lab=gate}
N 1120 -20 1260 -20 {lab=gate}
N 1260 -20 1400 -20 {lab=gate}
N 1400 -20 1540 -20 {lab=gate}
N 1540 -20 1680 -20 {lab=gate}
N 1680 -20 1820 -20 {lab=gate}
N 1820 -20 1960 -20 {lab=gate}
N 1960 -20 2100 -20 {lab=gate}
N 2100 -20 2240 -20 {lab=gate}
N 280 -100 280 -20 {lab=gate}
N 320 -130 320 -200 {lab=VDD}
N 320 -100 320 -130 {lab=VDD}
N 320 -70 320 60 {lab=IB1}
N 320 60 350 60 {lab=IB1}
N 420 -100 420 -20 {lab=gate}
N 460 -130 460 -200 {lab=VDD}
N 460 -100 460 -130 {lab=VDD}
N 460 -70 460 60 {lab=IB2}
N 460 60 490 60 {lab=IB2}
N 560 -100 560 -20 {lab=gate}
N 600 -130 600 -200 {lab=VDD}
N 600 -100 600 -130 {lab=VDD}
N 600 -70 600 60 {lab=IB3}
N 600 60 630 60 {lab=IB3}
N 700 -100 700 -20 {lab=gate}
N 740 -130 740 -200 {lab=VDD}
N 740 -100 740 -130 {lab=VDD}
N 740 -70 740 60 {lab=IB4}
N 740 60 770 60 {lab=IB4}
N 840 -100 840 -20 {lab=gate}
N 880 -130 880 -200 {lab=VDD}
N 880 -100 880 -130 {lab=VDD}
N 880 -70 880 60 {lab=IB5}
N 880 60 910 60 {lab=IB5}
N 980 -100 980 -20 {lab=gate}
N 1020 -130 1020 -200 {lab=VDD}
N 1020 -100 1020 -130 {lab=VDD}
N 1020 -70 1020 60 {lab=IB6}
N 1020 60 1050 60 {lab=IB6}
N 1120 -100 1120 -20 {lab=gate}
N 1160 -130 1160 -200 {lab=VDD}
N 1160 -100 1160 -130 {lab=VDD}
N 1160 -70 1160 60 {lab=IB7}
N 1160 60 1190 60 {lab=IB7}
N 1260 -100 1260 -20 {lab=gate}
N 1300 -130 1300 -200 {lab=VDD}
N 1300 -100 1300 -130 {lab=VDD}
N 1300 -70 1300 60 {lab=IB8}
N 1300 60 1330 60 {lab=IB8}
N 1400 -100 1400 -20 {lab=gate}
N 1440 -130 1440 -200 {lab=VDD}
N 1440 -100 1440 -130 {lab=VDD}
N 1440 -70 1440 60 {lab=IB9}
N 1440 60 1470 60 {lab=IB9}
N 1540 -100 1540 -20 {lab=gate}
N 1580 -130 1580 -200 {lab=VDD}
N 1580 -100 1580 -130 {lab=VDD}
N 1580 -70 1580 60 {lab=IB10}
N 1580 60 1610 60 {lab=IB10}
N 1680 -100 1680 -20 {lab=gate}
N 1720 -130 1720 -200 {lab=VDD}
N 1720 -100 1720 -130 {lab=VDD}
N 1720 -70 1720 60 {lab=IB11}
N 1720 60 1750 60 {lab=IB11}
N 1820 -100 1820 -20 {lab=gate}
N 1860 -130 1860 -200 {lab=VDD}
N 1860 -100 1860 -130 {lab=VDD}
N 1860 -70 1860 60 {lab=IB12}
N 1860 60 1890 60 {lab=IB12}
N 1960 -100 1960 -20 {lab=gate}
N 2000 -130 2000 -200 {lab=VDD}
N 2000 -100 2000 -130 {lab=VDD}
N 2000 -70 2000 60 {lab=IB13}
N 2000 60 2030 60 {lab=IB13}
N 2100 -100 2100 -20 {lab=gate}
N 2140 -130 2140 -200 {lab=VDD}
N 2140 -100 2140 -130 {lab=VDD}
N 2140 -70 2140 60 {lab=IB14}
N 2140 60 2170 60 {lab=IB14}
N 2240 -100 2240 -20 {lab=gate}
N 2280 -130 2280 -200 {lab=VDD}
N 2280 -100 2280 -130 {lab=VDD}
N 2280 -70 2280 60 {lab=IB15}
N 2280 60 2310 60 {lab=IB15}
C {iopin.sym} -560 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} -560 60 0 1 {name=p3 lab=IBIAS}
C {ipin.sym} -560 120 0 0 {name=p4 lab=PD}
C {ipin.sym} -560 -100 0 0 {name=p5 lab=PDB}
C {opin.sym} 350 60 0 0 {name=p6 lab=IB1}
C {opin.sym} 490 60 0 0 {name=p7 lab=IB2}
C {opin.sym} 630 60 0 0 {name=p8 lab=IB3}
C {opin.sym} 770 60 0 0 {name=p9 lab=IB4}
C {opin.sym} 910 60 0 0 {name=p10 lab=IB5}
C {opin.sym} 1050 60 0 0 {name=p11 lab=IB6}
C {opin.sym} 1190 60 0 0 {name=p12 lab=IB7}
C {opin.sym} 1330 60 0 0 {name=p13 lab=IB8}
C {opin.sym} 1470 60 0 0 {name=p14 lab=IB9}
C {opin.sym} 1610 60 0 0 {name=p15 lab=IB10}
C {opin.sym} 1750 60 0 0 {name=p16 lab=IB11}
C {opin.sym} 1890 60 0 0 {name=p17 lab=IB12}
C {opin.sym} 2030 60 0 0 {name=p18 lab=IB13}
C {opin.sym} 2170 60 0 0 {name=p19 lab=IB14}
C {opin.sym} 2310 60 0 0 {name=p20 lab=IB15}
C {lab_wire.sym} 100 -20 0 0 {name=l1 lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.25u w=6.25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 10 2 1 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 10 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 120 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M6 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 0 {name=M7 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=M8 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -100 0 0 {name=M9 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 0 0 {name=M10 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M11 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -100 0 0 {name=M12 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -100 0 0 {name=M13 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -100 0 0 {name=M14 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=M15 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=M16 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -100 0 0 {name=M17 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -100 0 0 {name=M18 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -100 0 0 {name=M19 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -100 0 0 {name=M20 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
