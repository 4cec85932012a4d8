v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=VINP}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=VINN}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=REFP}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=REFN}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=PHI1}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=PHI2}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=PHI1EB}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=GP}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=GN}
C {iopin.sym} -200 -180 0 0 {name=p12 lab=DP}
C {iopin.sym} -200 -160 0 0 {name=p13 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=PHI1}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=VINP}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=fp}
T {tracking tau under 150 ps at slow} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 0 {name=l5 lab=PHI2}
C {lab_pin.sym} 480 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 480 170 0 1 {name=l7 lab=REFP}
C {lab_pin.sym} 480 230 0 1 {name=l8 lab=fp}
T {settles within the compare phase} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=C1 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l9 lab=GP}
C {lab_pin.sym} 720 230 0 1 {name=l10 lab=fp}
T {75 ff with fringe, top plate at the gate} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 200 0 0 {name=l11 lab=PHI1EB}
C {lab_pin.sym} 1000 200 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1000 170 0 1 {name=l13 lab=DP}
C {lab_pin.sym} 1000 230 0 1 {name=l14 lab=GP}
T {loop pole well above the output pole} 920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M4 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l15 lab=PHI1}
C {lab_pin.sym} 1260 200 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1260 170 0 1 {name=l17 lab=VINN}
C {lab_pin.sym} 1260 230 0 1 {name=l18 lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l19 lab=PHI2}
C {lab_pin.sym} 1520 200 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=REFN}
C {lab_pin.sym} 1520 230 0 1 {name=l22 lab=fn}
C {sg13g2_pr/cap_cmim.sym} 1760 200 0 0 {name=C2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 1 {name=l23 lab=GN}
C {lab_pin.sym} 1760 230 0 1 {name=l24 lab=fn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 200 0 0 {name=l25 lab=PHI1EB}
C {lab_pin.sym} 2040 200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 2040 170 0 1 {name=l27 lab=DN}
C {lab_pin.sym} 2040 230 0 1 {name=l28 lab=GN}
T {drawn by cells/draw/comparator.py, edit the script and not this file} -200 -480 0 0 0.3 0.3 {}
