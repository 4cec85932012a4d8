v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=GP}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=GN}
C {opin.sym} -200 -320 0 0 {name=p5 lab=DP}
C {opin.sym} -200 -300 0 0 {name=p6 lab=DN}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=IB}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=cp}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=tail}
T {gm/id near 15 at 50 ua} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 480 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 480 170 0 1 {name=l7 lab=cn}
C {lab_pin.sym} 480 230 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M7 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 740 200 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 740 170 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 740 230 0 1 {name=l12 lab=cp}
T {cascode on vdd keeps miller off the gate} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M8 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 200 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1000 200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1000 170 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 1000 230 0 1 {name=l16 lab=cn}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=R1 w=1e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1240 230 0 1 {name=l18 lab=DP}
T {about 7 kohm, 0.30 v drop at slow} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R2 w=1e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1500 230 0 1 {name=l20 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=M3 l=0.13u w=3.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 200 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 1780 200 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1780 170 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1780 230 0 1 {name=l24 lab=VSS}
T {seven diode fingers, 100 ua at the tail's own vds} 1700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 200 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 2040 200 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2040 170 0 1 {name=l27 lab=copy}
C {lab_pin.sym} 2040 230 0 1 {name=l28 lab=VSS}
T {10 ua, one tail finger} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 220 360 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 220 330 0 1 {name=l31 lab=IB}
C {lab_pin.sym} 220 390 0 1 {name=l32 lab=copy}
T {holds the diode drain near 0.1 v} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 360 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 360 0 0 {name=l33 lab=PD}
C {lab_pin.sym} 480 360 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 480 330 0 1 {name=l35 lab=IB}
C {lab_pin.sym} 480 390 0 1 {name=l36 lab=VSS}
T {pulls the tail gate low in power-down} 400 400 0 0 0.2 0.2 {}
T {drawn by cells/draw/comparator.py, edit the script and not this file} -200 -480 0 0 0.3 0.3 {}
