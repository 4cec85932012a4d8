v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=PD}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=PDB}
C {opin.sym} -200 -300 0 0 {name=p6 lab=IB1}
C {opin.sym} -200 -280 0 0 {name=p7 lab=IB2}
C {opin.sym} -200 -260 0 0 {name=p8 lab=IB3}
C {opin.sym} -200 -240 0 0 {name=p9 lab=IB4}
C {opin.sym} -200 -220 0 0 {name=p10 lab=IB5}
C {opin.sym} -200 -200 0 0 {name=p11 lab=IB6}
C {opin.sym} -200 -180 0 0 {name=p12 lab=IB7}
C {opin.sym} -200 -160 0 0 {name=p13 lab=IB8}
C {opin.sym} -200 -140 0 0 {name=p14 lab=IB9}
C {opin.sym} -200 -120 0 0 {name=p15 lab=IB10}
C {opin.sym} -200 -100 0 0 {name=p16 lab=IB11}
C {opin.sym} -200 -80 0 0 {name=p17 lab=IB12}
C {opin.sym} -200 -60 0 0 {name=p18 lab=IB13}
C {opin.sym} -200 -40 0 0 {name=p19 lab=IB14}
C {opin.sym} -200 -20 0 0 {name=p20 lab=IB15}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=0.25u w=6.25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=IBIAS}
T {five units of 1.25u/0.25u for 50 ua, small gate line} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 480 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 480 170 0 1 {name=l7 lab=IBIAS}
C {lab_pin.sym} 480 230 0 1 {name=l8 lab=gate}
T {opens the diode in power-down} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l9 lab=PD}
C {lab_pin.sym} 740 200 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 740 170 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 740 230 0 1 {name=l12 lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 200 0 0 {name=l13 lab=PDB}
C {lab_pin.sym} 1000 200 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1000 170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1000 230 0 1 {name=l16 lab=gate}
T {gate line to vdd} 920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 1260 200 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1260 170 0 1 {name=l19 lab=IBIAS}
C {lab_pin.sym} 1260 230 0 1 {name=l20 lab=VSS}
T {pin to vss, so the sink starves} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M6 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 1520 200 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1520 170 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 230 0 1 {name=l24 lab=IB1}
T {10 ua into the slice diode} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=M7 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 200 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 1780 200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1780 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1780 230 0 1 {name=l28 lab=IB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M8 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 200 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 2040 200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2040 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2040 230 0 1 {name=l32 lab=IB3}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=M9 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 220 360 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 220 390 0 1 {name=l36 lab=IB4}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 360 0 0 {name=M10 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 360 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 480 360 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 480 330 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 480 390 0 1 {name=l40 lab=IB5}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=M11 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 360 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 740 360 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 740 330 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 740 390 0 1 {name=l44 lab=IB6}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 360 0 0 {name=M12 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 360 0 0 {name=l45 lab=gate}
C {lab_pin.sym} 1000 360 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1000 330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1000 390 0 1 {name=l48 lab=IB7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 360 0 0 {name=M13 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 360 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 1260 360 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1260 330 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1260 390 0 1 {name=l52 lab=IB8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=M14 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 360 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 1520 360 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1520 390 0 1 {name=l56 lab=IB9}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 360 0 0 {name=M15 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 360 0 0 {name=l57 lab=gate}
C {lab_pin.sym} 1780 360 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1780 330 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 390 0 1 {name=l60 lab=IB10}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 360 0 0 {name=M16 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 360 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 2040 360 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2040 330 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2040 390 0 1 {name=l64 lab=IB11}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M17 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 220 520 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 220 490 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 220 550 0 1 {name=l68 lab=IB12}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 520 0 0 {name=M18 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 520 0 0 {name=l69 lab=gate}
C {lab_pin.sym} 480 520 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 480 490 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 480 550 0 1 {name=l72 lab=IB13}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=M19 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l73 lab=gate}
C {lab_pin.sym} 740 520 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 740 490 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 740 550 0 1 {name=l76 lab=IB14}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 520 0 0 {name=M20 l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 520 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 1000 520 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1000 490 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1000 550 0 1 {name=l80 lab=IB15}
C {sg13g2_pr/cap_cpara.sym} 1240 520 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 490 0 1 {name=l81 lab=gate}
C {lab_pin.sym} 1240 550 0 1 {name=l82 lab=VSS}
T {gate line wire} 1180 560 0 0 0.2 0.2 {}
T {drawn by cells/draw/bias.py, edit the script and not this file} -200 -480 0 0 0.3 0.3 {}
