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
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=DP}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=tail}
T {gm/id near 15 at 50 ua, gain held down by gds} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 480 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 480 170 0 1 {name=l7 lab=DN}
C {lab_pin.sym} 480 230 0 1 {name=l8 lab=tail}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R1 w=1e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 720 230 0 1 {name=l10 lab=DP}
T {about 6 kohm, 0.28 v drop at slow} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=R2 w=1e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 170 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 980 230 0 1 {name=l12 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M3 l=0.13u w=3.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 1260 200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1260 170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1260 230 0 1 {name=l16 lab=VSS}
T {seven diode fingers, 100 ua at the tail's own vds} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1520 200 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1520 170 0 1 {name=l19 lab=copy}
C {lab_pin.sym} 1520 230 0 1 {name=l20 lab=VSS}
T {10 ua, one tail finger} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 200 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 1780 200 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1780 170 0 1 {name=l23 lab=IB}
C {lab_pin.sym} 1780 230 0 1 {name=l24 lab=copy}
T {holds the diode drain near 0.1 v} 1700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 200 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 2040 200 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2040 170 0 1 {name=l27 lab=IB}
C {lab_pin.sym} 2040 230 0 1 {name=l28 lab=VSS}
T {pulls the tail gate low in power-down} 1960 240 0 0 0.2 0.2 {}
T {drawn by cells/draw/comparator.py, edit the script and not this file} -200 -480 0 0 0.3 0.3 {}
