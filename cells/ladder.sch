v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VREFN}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=VSS}
C {opin.sym} -200 -320 0 0 {name=p5 lab=T1}
C {opin.sym} -200 -300 0 0 {name=p6 lab=T2}
C {opin.sym} -200 -280 0 0 {name=p7 lab=T3}
C {opin.sym} -200 -260 0 0 {name=p8 lab=T4}
C {opin.sym} -200 -240 0 0 {name=p9 lab=T5}
C {opin.sym} -200 -220 0 0 {name=p10 lab=T6}
C {opin.sym} -200 -200 0 0 {name=p11 lab=T7}
C {opin.sym} -200 -180 0 0 {name=p12 lab=T8}
C {opin.sym} -200 -160 0 0 {name=p13 lab=T9}
C {opin.sym} -200 -140 0 0 {name=p14 lab=T10}
C {opin.sym} -200 -120 0 0 {name=p15 lab=T11}
C {opin.sym} -200 -100 0 0 {name=p16 lab=T12}
C {opin.sym} -200 -80 0 0 {name=p17 lab=T13}
C {opin.sym} -200 -60 0 0 {name=p18 lab=T14}
C {opin.sym} -200 -40 0 0 {name=p19 lab=T15}
C {sg13g2_pr/rsil.sym} 200 200 0 0 {name=R1 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l1 lab=VREFP}
C {lab_pin.sym} 200 230 0 1 {name=l2 lab=T15}
T {about 56 ohm, 0.9 kohm in all} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 460 200 0 0 {name=R2 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 170 0 1 {name=l3 lab=T15}
C {lab_pin.sym} 460 230 0 1 {name=l4 lab=T14}
C {sg13g2_pr/rsil.sym} 720 200 0 0 {name=R3 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 1 {name=l5 lab=T14}
C {lab_pin.sym} 720 230 0 1 {name=l6 lab=T13}
C {sg13g2_pr/rsil.sym} 980 200 0 0 {name=R4 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 170 0 1 {name=l7 lab=T13}
C {lab_pin.sym} 980 230 0 1 {name=l8 lab=T12}
C {sg13g2_pr/rsil.sym} 1240 200 0 0 {name=R5 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 170 0 1 {name=l9 lab=T12}
C {lab_pin.sym} 1240 230 0 1 {name=l10 lab=T11}
C {sg13g2_pr/rsil.sym} 1500 200 0 0 {name=R6 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l11 lab=T11}
C {lab_pin.sym} 1500 230 0 1 {name=l12 lab=T10}
C {sg13g2_pr/rsil.sym} 1760 200 0 0 {name=R7 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 170 0 1 {name=l13 lab=T10}
C {lab_pin.sym} 1760 230 0 1 {name=l14 lab=T9}
C {sg13g2_pr/rsil.sym} 2020 200 0 0 {name=R8 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 170 0 1 {name=l15 lab=T9}
C {lab_pin.sym} 2020 230 0 1 {name=l16 lab=T8}
C {sg13g2_pr/rsil.sym} 200 360 0 0 {name=R9 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 330 0 1 {name=l17 lab=T8}
C {lab_pin.sym} 200 390 0 1 {name=l18 lab=T7}
C {sg13g2_pr/rsil.sym} 460 360 0 0 {name=R10 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 330 0 1 {name=l19 lab=T7}
C {lab_pin.sym} 460 390 0 1 {name=l20 lab=T6}
C {sg13g2_pr/rsil.sym} 720 360 0 0 {name=R11 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 330 0 1 {name=l21 lab=T6}
C {lab_pin.sym} 720 390 0 1 {name=l22 lab=T5}
C {sg13g2_pr/rsil.sym} 980 360 0 0 {name=R12 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 330 0 1 {name=l23 lab=T5}
C {lab_pin.sym} 980 390 0 1 {name=l24 lab=T4}
C {sg13g2_pr/rsil.sym} 1240 360 0 0 {name=R13 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 330 0 1 {name=l25 lab=T4}
C {lab_pin.sym} 1240 390 0 1 {name=l26 lab=T3}
C {sg13g2_pr/rsil.sym} 1500 360 0 0 {name=R14 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 330 0 1 {name=l27 lab=T3}
C {lab_pin.sym} 1500 390 0 1 {name=l28 lab=T2}
C {sg13g2_pr/rsil.sym} 1760 360 0 0 {name=R15 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 330 0 1 {name=l29 lab=T2}
C {lab_pin.sym} 1760 390 0 1 {name=l30 lab=T1}
C {sg13g2_pr/rsil.sym} 2020 360 0 0 {name=R16 w=2u l=14.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 330 0 1 {name=l31 lab=T1}
C {lab_pin.sym} 2020 390 0 1 {name=l32 lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 220 520 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 220 490 0 1 {name=l35 lab=bottom}
C {lab_pin.sym} 220 550 0 1 {name=l36 lab=VREFN}
T {under 1% of the string at slow, source at vrefn so vgs is negative when off} 140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 520 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 460 490 0 1 {name=l37 lab=VREFP}
C {lab_pin.sym} 460 550 0 1 {name=l38 lab=VSS}
T {1.35 pf} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l39 lab=bottom}
C {lab_pin.sym} 720 550 0 1 {name=l40 lab=VSS}
T {drawn by cells/draw/ladder.py, edit the script and not this file} -200 -480 0 0 0.3 0.3 {}
