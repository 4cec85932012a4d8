v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 56 ohm, 0.9 kohm in all} 140 -20 0 0 0.2 0.2 {}
T {end segment 5 ohm short,
for the 5 ohm vrefp source} 140 -120 0 0 0.2 0.2 {}
T {end segment 11 ohm short, for the
5 ohm vrefn source and the switch} 140 1530 0 0 0.2 0.2 {}
T {1.35 pf} -250 -65 0 0 0.2 0.2 {}
T {under 1% of the string at slow,
source at vrefn so vgs is negative when off} -340 1500 0 0 0.2 0.2 {}
N -300 -100 -160 -100 {lab=VREFP}
N -160 -100 0 -100 {lab=VREFP}
N 0 -100 0 -30 {lab=VREFP}
N -160 -100 -160 -70 {lab=VREFP}
N -160 -10 -160 20 {lab=VSS}
N -160 20 -200 20 {lab=VSS}
N 0 30 0 50 {lab=T15}
N 0 50 0 70 {lab=T15}
N 0 50 300 50 {lab=T15}
N 0 130 0 150 {lab=T14}
N 0 150 0 170 {lab=T14}
N 0 150 300 150 {lab=T14}
N 0 230 0 250 {lab=T13}
N 0 250 0 270 {lab=T13}
N 0 250 300 250 {lab=T13}
N 0 330 0 350 {lab=T12}
N 0 350 0 370 {lab=T12}
N 0 350 300 350 {lab=T12}
N 0 430 0 450 {lab=T11}
N 0 450 0 470 {lab=T11}
N 0 450 300 450 {lab=T11}
N 0 530 0 550 {lab=T10}
N 0 550 0 570 {lab=T10}
N 0 550 300 550 {lab=T10}
N 0 630 0 650 {lab=T9}
N 0 650 0 670 {lab=T9}
N 0 650 300 650 {lab=T9}
N 0 730 0 750 {lab=T8}
N 0 750 0 770 {lab=T8}
N 0 750 300 750 {lab=T8}
N 0 830 0 850 {lab=T7}
N 0 850 0 870 {lab=T7}
N 0 850 300 850 {lab=T7}
N 0 930 0 950 {lab=T6}
N 0 950 0 970 {lab=T6}
N 0 950 300 950 {lab=T6}
N 0 1030 0 1050 {lab=T5}
N 0 1050 0 1070 {lab=T5}
N 0 1050 300 1050 {lab=T5}
N 0 1130 0 1150 {lab=T4}
N 0 1150 0 1170 {lab=T4}
N 0 1150 300 1150 {lab=T4}
N 0 1230 0 1250 {lab=T3}
N 0 1250 0 1270 {lab=T3}
N 0 1250 300 1250 {lab=T3}
N 0 1330 0 1350 {lab=T2}
N 0 1350 0 1370 {lab=T2}
N 0 1350 300 1350 {lab=T2}
N 0 1430 0 1450 {lab=T1}
N 0 1450 0 1470 {lab=T1}
N 0 1450 300 1450 {lab=T1}
N 0 1530 0 1560 {lab=bottom}
N 0 1560 0 1570 {lab=bottom}
N 0 1560 200 1560 {lab=bottom}
N 200 1560 500 1560 {lab=bottom}
N 500 1560 500 1570 {lab=bottom}
N -300 1600 -40 1600 {lab=EN}
N 0 1630 0 1660 {lab=VREFN}
N 0 1660 -300 1660 {lab=VREFN}
N 0 1600 10 1600 {lab=VSS}
N 10 1600 10 1700 {lab=VSS}
N 10 1700 500 1700 {lab=VSS}
N 500 1630 500 1700 {lab=VSS}
N 500 1700 600 1700 {lab=VSS}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=VREFP}
C {iopin.sym} -300 1660 0 1 {name=p2 lab=VREFN}
C {ipin.sym} -300 1600 0 0 {name=p3 lab=EN}
C {iopin.sym} 600 1700 0 0 {name=p4 lab=VSS}
C {opin.sym} 300 1450 0 0 {name=p5 lab=T1}
C {opin.sym} 300 1350 0 0 {name=p6 lab=T2}
C {opin.sym} 300 1250 0 0 {name=p7 lab=T3}
C {opin.sym} 300 1150 0 0 {name=p8 lab=T4}
C {opin.sym} 300 1050 0 0 {name=p9 lab=T5}
C {opin.sym} 300 950 0 0 {name=p10 lab=T6}
C {opin.sym} 300 850 0 0 {name=p11 lab=T7}
C {opin.sym} 300 750 0 0 {name=p12 lab=T8}
C {opin.sym} 300 650 0 0 {name=p13 lab=T9}
C {opin.sym} 300 550 0 0 {name=p14 lab=T10}
C {opin.sym} 300 450 0 0 {name=p15 lab=T11}
C {opin.sym} 300 350 0 0 {name=p16 lab=T12}
C {opin.sym} 300 250 0 0 {name=p17 lab=T13}
C {opin.sym} 300 150 0 0 {name=p18 lab=T14}
C {opin.sym} 300 50 0 0 {name=p19 lab=T15}
C {lab_pin.sym} -200 20 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 200 1560 0 0 {name=l2 lab=bottom}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=2u l=13u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=R2 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=R3 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R4 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=R5 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 500 0 0 {name=R6 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=R7 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 700 0 0 {name=R8 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=R9 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=R10 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=R11 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 1100 0 0 {name=R12 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 1200 0 0 {name=R13 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 1300 0 0 {name=R14 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 1400 0 0 {name=R15 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 1500 0 0 {name=R16 w=2u l=11.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1600 0 0 {name=M1 l=0.13u w=120u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -160 -40 0 0 {name=C1 model=cap_cmim w=30u l=6u m=5 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 1600 0 0 {name=C2 model=cap_cmim w=30u l=6u m=5 spiceprefix=X}
