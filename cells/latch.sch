v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {longer than minimum
for matching} -70 -85 0 0 0.2 0.2 {}
T {precharge while stb is low} -540 -10 0 0 0.2 0.2 {}
T {largest offset term
of the latch} -70 95 0 0 0.2 0.2 {}
T {wide for gm ahead of the cross pair} -540 215 0 0 0.2 0.2 {}
T {no static current
in reset} -125 262 0 0 0.2 0.2 {}
T {equal loads on both outputs
whatever the stored state} 470 375 0 0 0.2 0.2 {}
T {sr latch holds through auto-zero;
sized for its drawn wiring at slow} 800 375 0 0 0.2 0.2 {}
T {drives the encoder input and wire} 1570 375 0 0 0.2 0.2 {}
N -560 -100 -340 -100 {lab=VDD}
N -340 -100 -150 -100 {lab=VDD}
N -150 -100 150 -100 {lab=VDD}
N 150 -100 340 -100 {lab=VDD}
N 340 -100 500 -100 {lab=VDD}
N 500 -100 660 -100 {lab=VDD}
N 660 -100 840 -100 {lab=VDD}
N 840 -100 1280 -100 {lab=VDD}
N 1280 -100 1660 -100 {lab=VDD}
N -560 360 -140 360 {lab=VSS}
N -140 360 0 360 {lab=VSS}
N 0 360 140 360 {lab=VSS}
N 140 360 500 360 {lab=VSS}
N 500 360 660 360 {lab=VSS}
N 660 360 840 360 {lab=VSS}
N 840 360 1040 360 {lab=VSS}
N 1040 360 1280 360 {lab=VSS}
N 1280 360 1480 360 {lab=VSS}
N 1480 360 1660 360 {lab=VSS}
N -150 -70 -150 -100 {lab=VDD}
N -150 -40 -160 -40 {lab=VDD}
N -160 -40 -160 -70 {lab=VDD}
N -160 -70 -150 -70 {lab=VDD}
N 150 -70 150 -100 {lab=VDD}
N 150 -40 160 -40 {lab=VDD}
N 160 -40 160 -70 {lab=VDD}
N 160 -70 150 -70 {lab=VDD}
N -340 -70 -340 -100 {lab=VDD}
N -340 -40 -330 -40 {lab=VDD}
N -330 -40 -330 -70 {lab=VDD}
N -330 -70 -340 -70 {lab=VDD}
N 340 -70 340 -100 {lab=VDD}
N 340 -40 330 -40 {lab=VDD}
N 330 -40 330 -70 {lab=VDD}
N 330 -70 340 -70 {lab=VDD}
N -150 -10 -150 20 {lab=outn}
N -150 20 -150 40 {lab=outn}
N -150 40 -150 50 {lab=outn}
N -340 -10 -340 20 {lab=outn}
N -340 20 -150 20 {lab=outn}
N 150 -10 150 0 {lab=outp}
N 150 0 150 20 {lab=outp}
N 150 20 150 50 {lab=outp}
N 340 -10 340 20 {lab=outp}
N 340 20 150 20 {lab=outp}
N 340 20 460 20 {lab=outp}
N -110 -40 -110 0 {lab=outp}
N -110 0 -110 80 {lab=outp}
N -110 0 150 0 {lab=outp}
N 110 -40 110 40 {lab=outn}
N 110 40 110 80 {lab=outn}
N 110 40 -150 40 {lab=outn}
N -150 110 -150 140 {lab=x1}
N -150 140 -150 170 {lab=x1}
N -340 140 -220 140 {lab=x1}
N -220 140 -150 140 {lab=x1}
N 150 110 150 140 {lab=x2}
N 150 140 150 170 {lab=x2}
N 340 140 220 140 {lab=x2}
N 220 140 150 140 {lab=x2}
N -340 110 -330 110 {lab=VDD}
N -330 110 -330 80 {lab=VDD}
N -330 80 -340 80 {lab=VDD}
N -340 80 -340 60 {lab=VDD}
N 340 110 330 110 {lab=VDD}
N 330 110 330 80 {lab=VDD}
N 330 80 340 80 {lab=VDD}
N 340 80 340 60 {lab=VDD}
N -380 -40 -400 -40 {lab=STB}
N 380 -40 400 -40 {lab=STB}
N -380 110 -400 110 {lab=STB}
N 380 110 400 110 {lab=STB}
N -150 80 -160 80 {lab=VSS}
N -160 80 -160 130 {lab=VSS}
N 150 80 160 80 {lab=VSS}
N 160 80 160 130 {lab=VSS}
N -560 200 -190 200 {lab=INP}
N -560 420 220 420 {lab=INN}
N 220 420 220 200 {lab=INN}
N 220 200 190 200 {lab=INN}
N -150 230 -150 250 {lab=common}
N -150 250 -80 250 {lab=common}
N -80 250 0 250 {lab=common}
N 0 250 150 250 {lab=common}
N 150 250 150 230 {lab=common}
N 0 250 0 270 {lab=common}
N -150 200 -140 200 {lab=VSS}
N -140 200 -140 360 {lab=VSS}
N 150 200 140 200 {lab=VSS}
N 140 200 140 360 {lab=VSS}
N -560 300 -40 300 {lab=STB}
N 0 300 10 300 {lab=VSS}
N 10 300 10 330 {lab=VSS}
N 10 330 0 330 {lab=VSS}
N 0 330 0 360 {lab=VSS}
N 460 -40 460 20 {lab=outp}
N 460 20 460 300 {lab=outp}
N 500 -10 500 120 {lab=setn}
N 500 120 500 270 {lab=setn}
N 500 -70 500 -100 {lab=VDD}
N 500 -40 510 -40 {lab=VDD}
N 510 -40 510 -70 {lab=VDD}
N 510 -70 500 -70 {lab=VDD}
N 500 330 500 360 {lab=VSS}
N 500 300 510 300 {lab=VSS}
N 510 300 510 330 {lab=VSS}
N 510 330 500 330 {lab=VSS}
N 620 -40 600 -40 {lab=outn}
N 600 -40 600 160 {lab=outn}
N 600 160 600 300 {lab=outn}
N 600 300 620 300 {lab=outn}
N 600 160 580 160 {lab=outn}
N 660 -10 660 180 {lab=setp}
N 660 180 660 270 {lab=setp}
N 660 180 700 180 {lab=setp}
N 660 -70 660 -100 {lab=VDD}
N 660 -40 670 -40 {lab=VDD}
N 670 -40 670 -70 {lab=VDD}
N 670 -70 660 -70 {lab=VDD}
N 660 330 660 360 {lab=VSS}
N 660 300 670 300 {lab=VSS}
N 670 300 670 330 {lab=VSS}
N 670 330 660 330 {lab=VSS}
N 500 120 560 120 {lab=setn}
N 560 120 740 120 {lab=setn}
N 800 -40 740 -40 {lab=setn}
N 740 -40 740 120 {lab=setn}
N 740 120 740 300 {lab=setn}
N 740 300 800 300 {lab=setn}
N 840 -70 840 -100 {lab=VDD}
N 840 -40 850 -40 {lab=VDD}
N 850 -40 850 -70 {lab=VDD}
N 850 -70 840 -70 {lab=VDD}
N 840 -10 840 10 {lab=sq}
N 840 10 840 30 {lab=sq}
N 840 60 850 60 {lab=VDD}
N 850 60 850 -40 {lab=VDD}
N 800 60 790 60 {lab=qb}
N 840 90 840 220 {lab=q}
N 840 220 840 270 {lab=q}
N 840 220 940 220 {lab=q}
N 940 220 1040 220 {lab=q}
N 1040 220 1040 270 {lab=q}
N 840 330 840 360 {lab=VSS}
N 840 300 850 300 {lab=VSS}
N 850 300 850 330 {lab=VSS}
N 850 330 840 330 {lab=VSS}
N 1040 330 1040 360 {lab=VSS}
N 1040 300 1030 300 {lab=VSS}
N 1030 300 1030 330 {lab=VSS}
N 1030 330 1040 330 {lab=VSS}
N 1080 300 1090 300 {lab=qb}
N 1240 -40 1180 -40 {lab=setp}
N 1180 -40 1180 180 {lab=setp}
N 1180 180 1180 300 {lab=setp}
N 1180 300 1240 300 {lab=setp}
N 1180 180 1160 180 {lab=setp}
N 1280 -70 1280 -100 {lab=VDD}
N 1280 -40 1290 -40 {lab=VDD}
N 1290 -40 1290 -70 {lab=VDD}
N 1290 -70 1280 -70 {lab=VDD}
N 1280 -10 1280 10 {lab=sqb}
N 1280 10 1280 30 {lab=sqb}
N 1280 60 1290 60 {lab=VDD}
N 1290 60 1290 -40 {lab=VDD}
N 1240 60 1230 60 {lab=q}
N 1280 90 1280 220 {lab=qb}
N 1280 220 1280 270 {lab=qb}
N 1280 220 1380 220 {lab=qb}
N 1380 220 1480 220 {lab=qb}
N 1480 220 1480 270 {lab=qb}
N 1480 220 1600 220 {lab=qb}
N 1280 330 1280 360 {lab=VSS}
N 1280 300 1290 300 {lab=VSS}
N 1290 300 1290 330 {lab=VSS}
N 1290 330 1280 330 {lab=VSS}
N 1480 330 1480 360 {lab=VSS}
N 1480 300 1470 300 {lab=VSS}
N 1470 300 1470 330 {lab=VSS}
N 1470 330 1480 330 {lab=VSS}
N 1520 300 1530 300 {lab=q}
N 1620 -40 1600 -40 {lab=qb}
N 1600 -40 1600 220 {lab=qb}
N 1600 220 1600 300 {lab=qb}
N 1600 300 1620 300 {lab=qb}
N 1660 -70 1660 -100 {lab=VDD}
N 1660 -40 1670 -40 {lab=VDD}
N 1670 -40 1670 -70 {lab=VDD}
N 1670 -70 1660 -70 {lab=VDD}
N 1660 -10 1660 120 {lab=T}
N 1660 120 1660 270 {lab=T}
N 1660 120 1760 120 {lab=T}
N 1660 330 1660 360 {lab=VSS}
N 1660 300 1670 300 {lab=VSS}
N 1670 300 1670 330 {lab=VSS}
N 1670 330 1660 330 {lab=VSS}
C {iopin.sym} -560 -100 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 360 0 1 {name=p2 lab=VSS}
C {ipin.sym} -560 200 0 0 {name=p3 lab=INP}
C {ipin.sym} -560 420 0 0 {name=p4 lab=INN}
C {ipin.sym} -560 300 0 0 {name=p5 lab=STB}
C {opin.sym} 1760 120 0 0 {name=p6 lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 200 0 0 {name=M1 l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 200 0 1 {name=M2 l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 80 0 1 {name=M4 l=0.26u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 80 0 0 {name=M5 l=0.26u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -130 -40 0 1 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 -40 0 0 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -40 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -40 0 1 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 110 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 110 0 1 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -40 0 0 {name=M13 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -40 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -40 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 60 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 300 0 0 {name=M18 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 300 0 1 {name=M19 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -40 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M22 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 1 {name=M23 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -40 0 0 {name=M24 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=M25 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -40 0 0 {name=l1 lab=STB}
C {lab_pin.sym} 400 -40 0 1 {name=l2 lab=STB}
C {lab_pin.sym} -400 110 0 0 {name=l3 lab=STB}
C {lab_pin.sym} 400 110 0 1 {name=l4 lab=STB}
C {lab_pin.sym} -340 60 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 340 60 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -160 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 160 130 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 580 160 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 700 180 0 1 {name=l10 lab=setp}
C {lab_pin.sym} 1160 180 0 0 {name=l11 lab=setp}
C {lab_pin.sym} 790 60 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 1090 300 0 1 {name=l15 lab=qb}
C {lab_pin.sym} 1230 60 0 0 {name=l16 lab=q}
C {lab_pin.sym} 1530 300 0 1 {name=l17 lab=q}
C {lab_wire.sym} -80 250 0 0 {name=l18 lab=common}
C {lab_wire.sym} -220 140 0 0 {name=l19 lab=x1}
C {lab_wire.sym} 220 140 0 1 {name=l20 lab=x2}
C {lab_wire.sym} 840 10 0 0 {name=l21 lab=sq}
C {lab_wire.sym} 1280 10 0 0 {name=l22 lab=sqb}
C {lab_wire.sym} 940 220 0 0 {name=l23 lab=q}
C {lab_wire.sym} -150 20 0 0 {name=l24 lab=outn}
C {lab_wire.sym} 150 20 0 1 {name=l25 lab=outp}
C {lab_wire.sym} 560 120 0 0 {name=l26 lab=setn}
C {lab_wire.sym} 1380 220 0 0 {name=l27 lab=qb}
