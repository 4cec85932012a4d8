v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=STB}
C {opin.sym} -300 -300 0 0 {name=p6 lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=common}
T {4 um2 for offset} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 520 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=x2}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=common}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=STB}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=common}
C {lab_pin.sym} 820 30 0 1 {name=l12 lab=VSS}
T {no static current in reset} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1120 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1120 -30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 1120 30 0 1 {name=l16 lab=x1}
T {longer than minimum for matching} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1420 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1420 30 0 1 {name=l20 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1720 0 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1720 30 0 1 {name=l24 lab=outn}
T {longer than minimum for matching} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 220 200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 220 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l28 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l29 lab=STB}
C {lab_pin.sym} 520 200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 520 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 520 230 0 1 {name=l32 lab=outn}
T {precharge while stb is low} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=STB}
C {lab_pin.sym} 820 200 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l36 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l37 lab=STB}
C {lab_pin.sym} 1120 200 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1120 170 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1120 230 0 1 {name=l40 lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l41 lab=STB}
C {lab_pin.sym} 1420 200 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1420 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1420 230 0 1 {name=l44 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1720 200 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1720 170 0 1 {name=l47 lab=setp}
C {lab_pin.sym} 1720 230 0 1 {name=l48 lab=VSS}
T {equal loads on both outputs whatever the stored state} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 220 400 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 220 370 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 220 430 0 1 {name=l52 lab=setp}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 520 400 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 520 370 0 1 {name=l55 lab=setn}
C {lab_pin.sym} 520 430 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 820 400 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 820 370 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 430 0 1 {name=l60 lab=setn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l61 lab=setn}
C {lab_pin.sym} 1120 400 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1120 370 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1120 430 0 1 {name=l64 lab=sq}
T {sr latch holds through auto-zero} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1420 400 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1420 370 0 1 {name=l67 lab=sq}
C {lab_pin.sym} 1420 430 0 1 {name=l68 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l69 lab=setn}
C {lab_pin.sym} 1720 400 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1720 370 0 1 {name=l71 lab=q}
C {lab_pin.sym} 1720 430 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 220 600 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 220 570 0 1 {name=l75 lab=q}
C {lab_pin.sym} 220 630 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l77 lab=setp}
C {lab_pin.sym} 520 600 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 520 570 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 520 630 0 1 {name=l80 lab=sqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l81 lab=q}
C {lab_pin.sym} 820 600 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 820 570 0 1 {name=l83 lab=sqb}
C {lab_pin.sym} 820 630 0 1 {name=l84 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l85 lab=setp}
C {lab_pin.sym} 1120 600 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1120 570 0 1 {name=l87 lab=qb}
C {lab_pin.sym} 1120 630 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1420 600 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1420 570 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 1420 630 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1720 600 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1720 570 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1720 630 0 1 {name=l96 lab=T}
T {drives the encoder input and wire} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 220 800 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 220 770 0 1 {name=l99 lab=T}
C {lab_pin.sym} 220 830 0 1 {name=l100 lab=VSS}
