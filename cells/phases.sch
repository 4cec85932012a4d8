v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=PD}
C {opin.sym} -200 -320 0 0 {name=p5 lab=PDB}
C {opin.sym} -200 -300 0 0 {name=p6 lab=PHI1}
C {opin.sym} -200 -280 0 0 {name=p7 lab=PHI2}
C {opin.sym} -200 -260 0 0 {name=p8 lab=PHI1EB}
C {opin.sym} -200 -240 0 0 {name=p9 lab=STB}
C {opin.sym} -200 -220 0 0 {name=p10 lab=RCLK}
C {opin.sym} -200 -200 0 0 {name=p11 lab=RSTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=pdb_int}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 480 200 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 480 170 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 480 230 0 1 {name=l8 lab=pdb_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l9 lab=pdb_int}
C {lab_pin.sym} 740 200 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 740 170 0 1 {name=l11 lab=clk_nand}
C {lab_pin.sym} 740 230 0 1 {name=l12 lab=clk_nand_mid}
T {clk on the nmos next to vss, so nothing moves in power-down} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 200 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 1000 200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1000 170 0 1 {name=l15 lab=clk_nand_mid}
C {lab_pin.sym} 1000 230 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l17 lab=pdb_int}
C {lab_pin.sym} 1260 200 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1260 170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1260 230 0 1 {name=l20 lab=clk_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 1520 200 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1520 170 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 230 0 1 {name=l24 lab=clk_nand}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 200 0 0 {name=l25 lab=clk_nand}
C {lab_pin.sym} 1780 200 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1780 170 0 1 {name=l27 lab=clk_nand_b}
C {lab_pin.sym} 1780 230 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 200 0 0 {name=l29 lab=clk_nand}
C {lab_pin.sym} 2040 200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2040 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2040 230 0 1 {name=l32 lab=clk_nand_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l33 lab=pdb_int}
C {lab_pin.sym} 220 360 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=enable_1}
C {lab_pin.sym} 220 390 0 1 {name=l36 lab=VSS}
T {reaches the latch after the nand has closed it} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 360 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 360 0 0 {name=l37 lab=pdb_int}
C {lab_pin.sym} 480 360 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 480 330 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 480 390 0 1 {name=l40 lab=enable_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 360 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 360 0 0 {name=l41 lab=enable_1}
C {lab_pin.sym} 740 360 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 740 330 0 1 {name=l43 lab=enable_2}
C {lab_pin.sym} 740 390 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 360 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 360 0 0 {name=l45 lab=enable_1}
C {lab_pin.sym} 1000 360 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1000 330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1000 390 0 1 {name=l48 lab=enable_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 360 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 360 0 0 {name=l49 lab=enable_2}
C {lab_pin.sym} 1260 360 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1260 330 0 1 {name=l51 lab=enable_3}
C {lab_pin.sym} 1260 390 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 360 0 0 {name=l53 lab=enable_2}
C {lab_pin.sym} 1520 360 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1520 390 0 1 {name=l56 lab=enable_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 360 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 360 0 0 {name=l57 lab=enable_3}
C {lab_pin.sym} 1780 360 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1780 330 0 1 {name=l59 lab=enable_late}
C {lab_pin.sym} 1780 390 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 360 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 360 0 0 {name=l61 lab=enable_3}
C {lab_pin.sym} 2040 360 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2040 330 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2040 390 0 1 {name=l64 lab=enable_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l65 lab=clk_nand}
C {lab_pin.sym} 220 520 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 220 490 0 1 {name=l67 lab=enable_late}
C {lab_pin.sym} 220 550 0 1 {name=l68 lab=latch_q}
T {open while clk is low} 140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 520 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 520 0 0 {name=l69 lab=clk_nand_b}
C {lab_pin.sym} 480 520 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 480 490 0 1 {name=l71 lab=latch_q}
C {lab_pin.sym} 480 550 0 1 {name=l72 lab=enable_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l73 lab=latch_q}
C {lab_pin.sym} 740 520 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 740 490 0 1 {name=l75 lab=latch_qb}
C {lab_pin.sym} 740 550 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 520 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 520 0 0 {name=l77 lab=latch_q}
C {lab_pin.sym} 1000 520 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1000 490 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1000 550 0 1 {name=l80 lab=latch_qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 520 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 0 {name=l81 lab=latch_qb}
C {lab_pin.sym} 1260 520 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1260 490 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1260 550 0 1 {name=l84 lab=latch_hold_p}
T {clocked feedback} 1180 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 520 0 0 {name=l85 lab=clk_nand}
C {lab_pin.sym} 1520 520 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1520 490 0 1 {name=l87 lab=latch_hold_p}
C {lab_pin.sym} 1520 550 0 1 {name=l88 lab=latch_q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 520 0 0 {name=l89 lab=clk_nand_b}
C {lab_pin.sym} 1780 520 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1780 490 0 1 {name=l91 lab=latch_q}
C {lab_pin.sym} 1780 550 0 1 {name=l92 lab=latch_hold_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 520 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 520 0 0 {name=l93 lab=latch_qb}
C {lab_pin.sym} 2040 520 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2040 490 0 1 {name=l95 lab=latch_hold_n}
C {lab_pin.sym} 2040 550 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=M25 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 680 0 0 {name=l97 lab=latch_qb}
C {lab_pin.sym} 220 680 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 220 650 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 220 710 0 1 {name=l100 lab=clk_int_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 680 0 0 {name=M26 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 680 0 0 {name=l101 lab=clk_nand}
C {lab_pin.sym} 480 680 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 480 650 0 1 {name=l103 lab=clk_int_mid}
C {lab_pin.sym} 480 710 0 1 {name=l104 lab=clk_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 680 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 680 0 0 {name=l105 lab=latch_qb}
C {lab_pin.sym} 740 680 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 740 650 0 1 {name=l107 lab=clk_int}
C {lab_pin.sym} 740 710 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 680 0 0 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 680 0 0 {name=l109 lab=clk_nand}
C {lab_pin.sym} 1000 680 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1000 650 0 1 {name=l111 lab=clk_int}
C {lab_pin.sym} 1000 710 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 680 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 680 0 0 {name=l113 lab=PHI2}
C {lab_pin.sym} 1260 680 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1260 650 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1260 710 0 1 {name=l116 lab=phi1_seed_mid}
T {phi2 feedback sets the non-overlap} 1180 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 680 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 680 0 0 {name=l117 lab=clk_int}
C {lab_pin.sym} 1520 680 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1520 650 0 1 {name=l119 lab=phi1_seed_mid}
C {lab_pin.sym} 1520 710 0 1 {name=l120 lab=phi1_seed}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 680 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 680 0 0 {name=l121 lab=PHI2}
C {lab_pin.sym} 1780 680 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1780 650 0 1 {name=l123 lab=phi1_seed}
C {lab_pin.sym} 1780 710 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 680 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 680 0 0 {name=l125 lab=clk_int}
C {lab_pin.sym} 2040 680 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 2040 650 0 1 {name=l127 lab=phi1_seed}
C {lab_pin.sym} 2040 710 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 840 0 0 {name=M33 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 840 0 0 {name=l129 lab=phi1_seed}
C {lab_pin.sym} 220 840 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 220 810 0 1 {name=l131 lab=PHI1EB}
C {lab_pin.sym} 220 870 0 1 {name=l132 lab=VSS}
T {pmos sized for the sampling edge} 140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 840 0 0 {name=M34 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 840 0 0 {name=l133 lab=phi1_seed}
C {lab_pin.sym} 480 840 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 480 810 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 480 870 0 1 {name=l136 lab=PHI1EB}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 840 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 840 0 0 {name=l137 lab=phi1_seed}
C {lab_pin.sym} 740 840 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 740 810 0 1 {name=l139 lab=phi1_1}
C {lab_pin.sym} 740 870 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 840 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 840 0 0 {name=l141 lab=phi1_seed}
C {lab_pin.sym} 1000 840 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1000 810 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1000 870 0 1 {name=l144 lab=phi1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 840 0 0 {name=M37 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 840 0 0 {name=l145 lab=phi1_1}
C {lab_pin.sym} 1260 840 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1260 810 0 1 {name=l147 lab=PHI1}
C {lab_pin.sym} 1260 870 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 840 0 0 {name=M38 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 840 0 0 {name=l149 lab=phi1_1}
C {lab_pin.sym} 1520 840 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1520 810 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1520 870 0 1 {name=l152 lab=PHI1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 840 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 840 0 0 {name=l153 lab=PHI1}
C {lab_pin.sym} 1780 840 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1780 810 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1780 870 0 1 {name=l156 lab=phi2_seed_mid}
T {ends on clk_nand to save two stages} 1700 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 840 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 840 0 0 {name=l157 lab=clk_nand}
C {lab_pin.sym} 2040 840 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 2040 810 0 1 {name=l159 lab=phi2_seed_mid}
C {lab_pin.sym} 2040 870 0 1 {name=l160 lab=phi2_seed}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l161 lab=PHI1}
C {lab_pin.sym} 220 1000 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 220 970 0 1 {name=l163 lab=phi2_seed}
C {lab_pin.sym} 220 1030 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1000 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1000 0 0 {name=l165 lab=clk_nand}
C {lab_pin.sym} 480 1000 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 480 970 0 1 {name=l167 lab=phi2_seed}
C {lab_pin.sym} 480 1030 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1000 0 0 {name=l169 lab=phi2_seed}
C {lab_pin.sym} 740 1000 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 740 970 0 1 {name=l171 lab=phi2_1}
C {lab_pin.sym} 740 1030 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1000 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1000 0 0 {name=l173 lab=phi2_seed}
C {lab_pin.sym} 1000 1000 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 1000 970 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1000 1030 0 1 {name=l176 lab=phi2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 0 {name=M45 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1000 0 0 {name=l177 lab=phi2_1}
C {lab_pin.sym} 1260 1000 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1260 970 0 1 {name=l179 lab=PHI2}
C {lab_pin.sym} 1260 1030 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M46 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l181 lab=phi2_1}
C {lab_pin.sym} 1520 1000 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 1520 970 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1520 1030 0 1 {name=l184 lab=PHI2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1000 0 0 {name=M47 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1000 0 0 {name=l185 lab=clk_int}
C {lab_pin.sym} 1780 1000 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1780 970 0 1 {name=l187 lab=strobe_1}
C {lab_pin.sym} 1780 1030 0 1 {name=l188 lab=VSS}
T {long channel, so the delay tracks the corner} 1700 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1000 0 0 {name=M48 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1000 0 0 {name=l189 lab=clk_int}
C {lab_pin.sym} 2040 1000 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 2040 970 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 2040 1030 0 1 {name=l192 lab=strobe_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=M49 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1160 0 0 {name=l193 lab=strobe_1}
C {lab_pin.sym} 220 1160 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 220 1130 0 1 {name=l195 lab=strobe_2}
C {lab_pin.sym} 220 1190 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1160 0 0 {name=M50 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 0 {name=l197 lab=strobe_1}
C {lab_pin.sym} 480 1160 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 480 1130 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 480 1190 0 1 {name=l200 lab=strobe_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1160 0 0 {name=M51 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1160 0 0 {name=l201 lab=strobe_2}
C {lab_pin.sym} 740 1160 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 740 1130 0 1 {name=l203 lab=strobe_3}
C {lab_pin.sym} 740 1190 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1160 0 0 {name=M52 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1160 0 0 {name=l205 lab=strobe_2}
C {lab_pin.sym} 1000 1160 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 1000 1130 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1000 1190 0 1 {name=l208 lab=strobe_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1160 0 0 {name=M53 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1160 0 0 {name=l209 lab=strobe_3}
C {lab_pin.sym} 1260 1160 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1260 1130 0 1 {name=l211 lab=strobe_4}
C {lab_pin.sym} 1260 1190 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1160 0 0 {name=M54 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1160 0 0 {name=l213 lab=strobe_3}
C {lab_pin.sym} 1520 1160 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 1520 1130 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1520 1190 0 1 {name=l216 lab=strobe_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1160 0 0 {name=M55 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1160 0 0 {name=l217 lab=strobe_4}
C {lab_pin.sym} 1780 1160 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1780 1130 0 1 {name=l219 lab=strobe_5}
C {lab_pin.sym} 1780 1190 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1160 0 0 {name=M56 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1160 0 0 {name=l221 lab=strobe_4}
C {lab_pin.sym} 2040 1160 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 2040 1130 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2040 1190 0 1 {name=l224 lab=strobe_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1320 0 0 {name=M57 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1320 0 0 {name=l225 lab=strobe_5}
C {lab_pin.sym} 220 1320 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 220 1290 0 1 {name=l227 lab=strobe_6}
C {lab_pin.sym} 220 1350 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1320 0 0 {name=M58 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1320 0 0 {name=l229 lab=strobe_5}
C {lab_pin.sym} 480 1320 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 480 1290 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 480 1350 0 1 {name=l232 lab=strobe_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1320 0 0 {name=M59 l=0.36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1320 0 0 {name=l233 lab=strobe_6}
C {lab_pin.sym} 740 1320 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 740 1290 0 1 {name=l235 lab=strobe_late_b}
C {lab_pin.sym} 740 1350 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1320 0 0 {name=M60 l=0.36u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1320 0 0 {name=l237 lab=strobe_6}
C {lab_pin.sym} 1000 1320 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 1000 1290 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1000 1350 0 1 {name=l240 lab=strobe_late_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1320 0 0 {name=M61 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 0 {name=l241 lab=strobe_late_b}
C {lab_pin.sym} 1260 1320 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 1260 1290 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1260 1350 0 1 {name=l244 lab=stb_seed_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1320 0 0 {name=M62 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1320 0 0 {name=l245 lab=clk_nand}
C {lab_pin.sym} 1520 1320 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 1520 1290 0 1 {name=l247 lab=stb_seed_mid}
C {lab_pin.sym} 1520 1350 0 1 {name=l248 lab=stb_seed}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1320 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1320 0 0 {name=l249 lab=strobe_late_b}
C {lab_pin.sym} 1780 1320 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 1780 1290 0 1 {name=l251 lab=stb_seed}
C {lab_pin.sym} 1780 1350 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1320 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1320 0 0 {name=l253 lab=clk_nand}
C {lab_pin.sym} 2040 1320 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 2040 1290 0 1 {name=l255 lab=stb_seed}
C {lab_pin.sym} 2040 1350 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1480 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1480 0 0 {name=l257 lab=stb_seed}
C {lab_pin.sym} 220 1480 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 220 1450 0 1 {name=l259 lab=stb_1}
C {lab_pin.sym} 220 1510 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1480 0 0 {name=M66 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1480 0 0 {name=l261 lab=stb_seed}
C {lab_pin.sym} 480 1480 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} 480 1450 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 480 1510 0 1 {name=l264 lab=stb_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1480 0 0 {name=M67 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1480 0 0 {name=l265 lab=stb_1}
C {lab_pin.sym} 740 1480 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 740 1450 0 1 {name=l267 lab=STB}
C {lab_pin.sym} 740 1510 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1480 0 0 {name=M68 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1480 0 0 {name=l269 lab=stb_1}
C {lab_pin.sym} 1000 1480 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 1000 1450 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1000 1510 0 1 {name=l272 lab=STB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1480 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1480 0 0 {name=l273 lab=clk_int}
C {lab_pin.sym} 1260 1480 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 1260 1450 0 1 {name=l275 lab=rclk_1}
C {lab_pin.sym} 1260 1510 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1480 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1480 0 0 {name=l277 lab=clk_int}
C {lab_pin.sym} 1520 1480 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} 1520 1450 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 1520 1510 0 1 {name=l280 lab=rclk_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1480 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1480 0 0 {name=l281 lab=rclk_1}
C {lab_pin.sym} 1780 1480 0 1 {name=l282 lab=VSS}
C {lab_pin.sym} 1780 1450 0 1 {name=l283 lab=RCLK}
C {lab_pin.sym} 1780 1510 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1480 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1480 0 0 {name=l285 lab=rclk_1}
C {lab_pin.sym} 2040 1480 0 1 {name=l286 lab=VDD}
C {lab_pin.sym} 2040 1450 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 2040 1510 0 1 {name=l288 lab=RCLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1640 0 0 {name=l289 lab=pdb_int}
C {lab_pin.sym} 220 1640 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} 220 1610 0 1 {name=l291 lab=rstb_1}
C {lab_pin.sym} 220 1670 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1640 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1640 0 0 {name=l293 lab=pdb_int}
C {lab_pin.sym} 480 1640 0 1 {name=l294 lab=VDD}
C {lab_pin.sym} 480 1610 0 1 {name=l295 lab=VDD}
C {lab_pin.sym} 480 1670 0 1 {name=l296 lab=rstb_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1640 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1640 0 0 {name=l297 lab=rstb_1}
C {lab_pin.sym} 740 1640 0 1 {name=l298 lab=VSS}
C {lab_pin.sym} 740 1610 0 1 {name=l299 lab=RSTB}
C {lab_pin.sym} 740 1670 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1640 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1640 0 0 {name=l301 lab=rstb_1}
C {lab_pin.sym} 1000 1640 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 1000 1610 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 1000 1670 0 1 {name=l304 lab=RSTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1640 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1640 0 0 {name=l305 lab=pdb_int}
C {lab_pin.sym} 1260 1640 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 1260 1610 0 1 {name=l307 lab=pdb_1}
C {lab_pin.sym} 1260 1670 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1640 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1640 0 0 {name=l309 lab=pdb_int}
C {lab_pin.sym} 1520 1640 0 1 {name=l310 lab=VDD}
C {lab_pin.sym} 1520 1610 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 1520 1670 0 1 {name=l312 lab=pdb_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1640 0 0 {name=M79 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1640 0 0 {name=l313 lab=pdb_1}
C {lab_pin.sym} 1780 1640 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 1780 1610 0 1 {name=l315 lab=PDB}
C {lab_pin.sym} 1780 1670 0 1 {name=l316 lab=VSS}
T {drives the ladder switch gate} 1700 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1640 0 0 {name=M80 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1640 0 0 {name=l317 lab=pdb_1}
C {lab_pin.sym} 2040 1640 0 1 {name=l318 lab=VDD}
C {lab_pin.sym} 2040 1610 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 2040 1670 0 1 {name=l320 lab=PDB}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=Cphi1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l321 lab=PHI1}
C {lab_pin.sym} 200 1830 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 1800 0 0 {name=Cphi2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 460 1770 0 1 {name=l323 lab=PHI2}
C {lab_pin.sym} 460 1830 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1800 0 0 {name=Cphi1eb model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l325 lab=PHI1EB}
C {lab_pin.sym} 720 1830 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1800 0 0 {name=Cstb model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l327 lab=STB}
C {lab_pin.sym} 980 1830 0 1 {name=l328 lab=VSS}
T {drawn by cells/draw/phases.py, edit the script and not this file} -200 -480 0 0 0.3 0.3 {}
