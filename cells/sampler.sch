v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tracking tau under 150 ps at slow} -740 -160 0 0 0.2 0.2 {}
T {6 um restores the far plate from the
input switch kick well before STB} -740 140 0 0 0.2 0.2 {}
T {75 ff with fringe,
top plate at the gate} -470 125 0 0 0.2 0.2 {}
T {loop pole well above
the output pole} -440 -190 0 0 0.2 0.2 {}
N -760 -300 -270 -300 {lab=VDD}
N -270 -300 270 -300 {lab=VDD}
N -760 200 -530 200 {lab=VSS}
N -530 200 530 200 {lab=VSS}
N -760 -120 -540 -120 {lab=VINP}
N -540 -120 -540 -90 {lab=VINP}
N -760 -60 -580 -60 {lab=PHI1}
N -760 60 -580 60 {lab=PHI2}
N -760 120 -540 120 {lab=REFP}
N -540 120 -540 90 {lab=REFP}
N -540 -30 -540 0 {lab=fp}
N -540 0 -540 30 {lab=fp}
N -540 0 -480 0 {lab=fp}
N -480 0 -430 0 {lab=fp}
N -540 -60 -530 -60 {lab=VSS}
N -530 -60 -530 60 {lab=VSS}
N -540 60 -530 60 {lab=VSS}
N -530 60 -530 200 {lab=VSS}
N -370 0 -260 0 {lab=GP}
N -260 0 -260 -70 {lab=GP}
N -260 0 -110 0 {lab=GP}
N -260 -130 -260 -200 {lab=DP}
N -260 -200 -110 -200 {lab=DP}
N -260 -100 -270 -100 {lab=VDD}
N -270 -100 -270 -300 {lab=VDD}
N -220 -100 0 -100 {lab=PHI1EB}
N 0 -100 220 -100 {lab=PHI1EB}
N 0 -100 0 -180 {lab=PHI1EB}
N 760 -120 540 -120 {lab=VINN}
N 540 -120 540 -90 {lab=VINN}
N 760 -60 580 -60 {lab=PHI1}
N 760 60 580 60 {lab=PHI2}
N 760 120 540 120 {lab=REFN}
N 540 120 540 90 {lab=REFN}
N 540 -30 540 0 {lab=fn}
N 540 0 540 30 {lab=fn}
N 540 0 480 0 {lab=fn}
N 480 0 430 0 {lab=fn}
N 540 -60 530 -60 {lab=VSS}
N 530 -60 530 60 {lab=VSS}
N 540 60 530 60 {lab=VSS}
N 530 60 530 200 {lab=VSS}
N 370 0 260 0 {lab=GN}
N 260 0 260 -70 {lab=GN}
N 260 0 110 0 {lab=GN}
N 260 -130 260 -200 {lab=DN}
N 260 -200 110 -200 {lab=DN}
N 260 -100 270 -100 {lab=VDD}
N 270 -100 270 -300 {lab=VDD}
C {iopin.sym} -760 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -760 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -760 -120 0 0 {name=p3 lab=VINP}
C {ipin.sym} 760 -120 0 1 {name=p4 lab=VINN}
C {ipin.sym} -760 120 0 0 {name=p5 lab=REFP}
C {ipin.sym} 760 120 0 1 {name=p6 lab=REFN}
C {ipin.sym} -760 -60 0 0 {name=p7 lab=PHI1}
C {ipin.sym} -760 60 0 0 {name=p8 lab=PHI2}
C {ipin.sym} 0 -180 1 0 {name=p9 lab=PHI1EB}
C {iopin.sym} -110 0 0 0 {name=p10 lab=GP}
C {iopin.sym} 110 0 0 1 {name=p11 lab=GN}
C {iopin.sym} -110 -200 0 0 {name=p12 lab=DP}
C {iopin.sym} 110 -200 0 1 {name=p13 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -60 0 0 {name=M1 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 60 2 1 {name=M2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 0 1 0 {name=C1 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -100 0 1 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -60 0 1 {name=M4 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 2 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 3 1 {name=C2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -60 0 1 {name=l1 lab=PHI1}
C {lab_pin.sym} 760 60 0 1 {name=l2 lab=PHI2}
C {lab_wire.sym} -480 0 0 0 {name=l3 lab=fp}
C {lab_wire.sym} 480 0 0 1 {name=l4 lab=fn}
