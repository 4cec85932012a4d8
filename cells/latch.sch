v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=STB}
C {opin.sym} -200 -300 0 0 {name=p6 lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=common}
T {wide for gm ahead of the cross pair} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2 l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 480 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 480 170 0 1 {name=l7 lab=x2}
C {lab_pin.sym} 480 230 0 1 {name=l8 lab=common}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l9 lab=STB}
C {lab_pin.sym} 740 200 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 740 170 0 1 {name=l11 lab=common}
C {lab_pin.sym} 740 230 0 1 {name=l12 lab=VSS}
T {no static current in reset} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M4 l=0.26u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 200 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1000 200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1000 170 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 1000 230 0 1 {name=l16 lab=x1}
T {largest offset term of the latch} 920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M5 l=0.26u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1260 200 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1260 170 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1260 230 0 1 {name=l20 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1520 200 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1520 170 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 230 0 1 {name=l24 lab=outn}
T {longer than minimum for matching} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 200 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1780 200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1780 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1780 230 0 1 {name=l28 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 200 0 0 {name=l29 lab=STB}
C {lab_pin.sym} 2040 200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2040 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2040 230 0 1 {name=l32 lab=outn}
T {precharge while stb is low} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l33 lab=STB}
C {lab_pin.sym} 220 360 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 220 390 0 1 {name=l36 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 360 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 360 0 0 {name=l37 lab=STB}
C {lab_pin.sym} 480 360 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 480 330 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 480 390 0 1 {name=l40 lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 360 0 0 {name=l41 lab=STB}
C {lab_pin.sym} 740 360 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 740 330 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 740 390 0 1 {name=l44 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 360 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 360 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1000 360 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1000 330 0 1 {name=l47 lab=setp}
C {lab_pin.sym} 1000 390 0 1 {name=l48 lab=VSS}
T {equal loads on both outputs whatever the stored state} 920 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 360 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 360 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 1260 360 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1260 330 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1260 390 0 1 {name=l52 lab=setp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 360 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1520 360 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=setn}
C {lab_pin.sym} 1520 390 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 360 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 360 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1780 360 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1780 330 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 390 0 1 {name=l60 lab=setn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 360 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 360 0 0 {name=l61 lab=setn}
C {lab_pin.sym} 2040 360 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2040 330 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2040 390 0 1 {name=l64 lab=sq}
T {sr latch holds through auto-zero} 1960 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 220 520 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 220 490 0 1 {name=l67 lab=sq}
C {lab_pin.sym} 220 550 0 1 {name=l68 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 520 0 0 {name=l69 lab=setn}
C {lab_pin.sym} 480 520 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 480 490 0 1 {name=l71 lab=q}
C {lab_pin.sym} 480 550 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 740 520 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 740 490 0 1 {name=l75 lab=q}
C {lab_pin.sym} 740 550 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 520 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 520 0 0 {name=l77 lab=setp}
C {lab_pin.sym} 1000 520 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1000 490 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1000 550 0 1 {name=l80 lab=sqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 520 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1260 520 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1260 490 0 1 {name=l83 lab=sqb}
C {lab_pin.sym} 1260 550 0 1 {name=l84 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 520 0 0 {name=l85 lab=setp}
C {lab_pin.sym} 1520 520 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1520 490 0 1 {name=l87 lab=qb}
C {lab_pin.sym} 1520 550 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 520 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1780 520 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1780 490 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 1780 550 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 520 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 520 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 2040 520 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2040 490 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2040 550 0 1 {name=l96 lab=T}
T {drives the encoder input and wire} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 680 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 220 680 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l99 lab=T}
C {lab_pin.sym} 220 710 0 1 {name=l100 lab=VSS}
T {drawn by cells/draw/comparator.py, edit the script and not this file} -200 -480 0 0 0.3 0.3 {}
