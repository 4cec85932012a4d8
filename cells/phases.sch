v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdb_int on the nmos next to vss, so the
clock's swing never reaches its gate} 160 375 0 0 0.2 0.2 {}
T {reaches the latch after
the nand has closed it} 980 375 0 0 0.2 0.2 {}
T {open while clk is low} 1680 375 0 0 0.2 0.2 {}
T {clocked feedback} 2440 375 0 0 0.2 0.2 {}
T {phi2e, a copy of phi2 ahead of its line,
holds phi1eb low until phi2 falls. it rises after
clk_int, so it sits next to the output: the inner
node is then drained, never left floating at vdd} 120 895 0 0 0.2 0.2 {}
T {pmos sized for the sampling edge
into the column's bus wiring} 1300 895 0 0 0.2 0.2 {}
T {48 um pmos: phi2 closes the ladder
switches before phi1 falls} 2300 900 0 0 0.2 0.2 {}
T {80 um pmos lifts the 1 pf phi1 line
within the non-overlap} 720 480 0 0 0.2 0.2 {}
T {upper half of the phi1 nand,
its lower half below} 560 895 0 0 0.2 0.2 {}
T {phi2_1 reaches the nand through the resistor. an rc delay
spreads over the corners far less than a gate's, so it carries
the gap from phi2's fall to phi1's rise. 12 um pmos, so the
input trips near vdd/2} 880 2455 0 0 0.2 0.2 {}
T {released clock inverted, so phi1 still
falls two stages after clk_int} 320 2455 0 0 0.2 0.2 {}
T {released clock, not phi1: the ladder switch
closes as the input switch opens, after phi1eb} 1680 895 0 0 0.2 0.2 {}
T {long channel, so the delay tracks the corner} 180 1415 0 0 0.2 0.2 {}
T {6 um nmos holds phi2e at vss
while the phi1 nor's output falls} 2800 860 0 0 0.2 0.2 {}
T {drives the ladder switch gate} 1080 1935 0 0 0.2 0.2 {}
T {the pin's only gate, strong enough
that no clock edge lifts pdb_int} 120 1935 0 0 0.2 0.2 {}
T {power-down for the column and bias. 1 um nmos:
a slow fall, so the tail lines are not
pulled below vss through the bus coupling} 1880 1935 0 0 0.2 0.2 {}
N 40 0 3100 0 {lab=VDD}
N 40 360 3100 360 {lab=VSS}
N 220 80 220 0 {lab=VDD}
N 420 80 420 0 {lab=VDD}
N 220 110 220 190 {lab=clk_nand}
N 220 150 420 150 {lab=clk_nand}
N 420 110 420 150 {lab=clk_nand}
N 220 250 220 270 {lab=clk_nand_mid}
N 220 300 220 360 {lab=VSS}
N 220 220 230 220 {lab=VSS}
N 230 220 230 300 {lab=VSS}
N 230 300 220 300 {lab=VSS}
N 100 150 180 150 {lab=pdb_int}
N 180 80 180 150 {lab=pdb_int}
N 60 300 140 300 {lab=CLK}
N 140 220 180 220 {lab=CLK}
N 140 300 140 20 {lab=CLK}
N 140 20 360 20 {lab=CLK}
N 360 20 360 80 {lab=CLK}
N 360 80 380 80 {lab=CLK}
N 420 150 520 150 {lab=clk_nand}
N 520 150 600 150 {lab=clk_nand}
N 640 80 640 0 {lab=VDD}
N 640 280 640 360 {lab=VSS}
N 640 110 640 250 {lab=clk_nand_b}
N 600 80 600 280 {lab=clk_nand}
N 640 180 720 180 {lab=clk_nand_b}
N 940 180 980 180 {lab=pdb_int}
N 1020 80 1020 0 {lab=VDD}
N 1020 280 1020 360 {lab=VSS}
N 1020 110 1020 250 {lab=enable_1}
N 980 80 980 280 {lab=pdb_int}
N 1020 180 1140 180 {lab=enable_1}
N 1180 80 1180 0 {lab=VDD}
N 1180 280 1180 360 {lab=VSS}
N 1180 110 1180 250 {lab=enable_2}
N 1140 80 1140 280 {lab=enable_1}
N 1180 180 1300 180 {lab=enable_2}
N 1340 80 1340 0 {lab=VDD}
N 1340 280 1340 360 {lab=VSS}
N 1340 110 1340 250 {lab=enable_3}
N 1300 80 1300 280 {lab=enable_2}
N 1340 180 1460 180 {lab=enable_3}
N 1500 80 1500 0 {lab=VDD}
N 1500 280 1500 360 {lab=VSS}
N 1500 110 1500 250 {lab=enable_late}
N 1460 80 1460 280 {lab=enable_3}
N 1500 120 1720 120 {lab=enable_late}
N 1720 120 1720 150 {lab=enable_late}
N 1720 120 2080 120 {lab=enable_late}
N 2080 120 2080 150 {lab=enable_late}
N 1720 210 1720 230 {lab=latch_q}
N 1720 230 1900 230 {lab=latch_q}
N 1900 230 2080 230 {lab=latch_q}
N 2080 210 2080 230 {lab=latch_q}
N 1620 180 1680 180 {lab=clk_nand}
N 1980 180 2040 180 {lab=clk_nand_b}
N 1720 180 1730 180 {lab=VSS}
N 1730 180 1730 360 {lab=VSS}
N 2080 180 2090 180 {lab=VDD}
N 2090 180 2090 0 {lab=VDD}
N 2080 230 2240 230 {lab=latch_q}
N 2240 80 2240 280 {lab=latch_q}
N 2280 80 2280 0 {lab=VDD}
N 2280 280 2280 360 {lab=VSS}
N 2280 110 2280 250 {lab=latch_qb}
N 2280 180 2360 180 {lab=latch_qb}
N 2360 180 2440 180 {lab=latch_qb}
N 2440 50 2440 310 {lab=latch_qb}
N 2440 50 2480 50 {lab=latch_qb}
N 2440 310 2480 310 {lab=latch_qb}
N 2400 130 2480 130 {lab=clk_nand}
N 2400 230 2480 230 {lab=clk_nand_b}
N 2520 50 2520 0 {lab=VDD}
N 2520 80 2520 100 {lab=latch_hold_p}
N 2520 160 2520 200 {lab=latch_q}
N 2520 260 2520 280 {lab=latch_hold_n}
N 2520 310 2520 360 {lab=VSS}
N 2520 130 2530 130 {lab=VDD}
N 2530 130 2530 50 {lab=VDD}
N 2530 50 2520 50 {lab=VDD}
N 2520 230 2530 230 {lab=VSS}
N 2530 230 2530 310 {lab=VSS}
N 2530 310 2520 310 {lab=VSS}
N 2520 180 2600 180 {lab=latch_q}
N 2700 60 2780 60 {lab=latch_qb}
N 2740 60 2740 340 {lab=latch_qb}
N 2740 340 2960 340 {lab=latch_qb}
N 2960 340 2960 280 {lab=latch_qb}
N 2960 280 2980 280 {lab=latch_qb}
N 2700 140 2780 140 {lab=clk_nand}
N 2780 140 2780 280 {lab=clk_nand}
N 2820 60 2820 0 {lab=VDD}
N 2820 140 2830 140 {lab=VDD}
N 2830 140 2830 60 {lab=VDD}
N 2830 60 2820 60 {lab=VDD}
N 2820 90 2820 110 {lab=clk_int_mid}
N 2820 170 2820 250 {lab=clk_int}
N 2820 210 3020 210 {lab=clk_int}
N 3020 210 3020 250 {lab=clk_int}
N 2820 280 2820 360 {lab=VSS}
N 3020 280 3020 360 {lab=VSS}
N 3020 210 3100 210 {lab=clk_int}
N 100 520 2600 520 {lab=VDD}
N 100 880 2600 880 {lab=VSS}
N 100 580 180 580 {lab=clk_int}
N 140 580 140 860 {lab=clk_int}
N 140 860 360 860 {lab=clk_int}
N 360 860 360 800 {lab=clk_int}
N 360 800 380 800 {lab=clk_int}
N 100 660 180 660 {lab=phi2e}
N 180 660 180 800 {lab=phi2e}
N 220 580 220 520 {lab=VDD}
N 220 660 230 660 {lab=VDD}
N 230 660 230 580 {lab=VDD}
N 230 580 220 580 {lab=VDD}
N 220 610 220 630 {lab=phi1_seed_mid}
N 220 690 220 770 {lab=phi1_seed}
N 220 730 420 730 {lab=phi1_seed}
N 420 730 420 770 {lab=phi1_seed}
N 220 800 220 880 {lab=VSS}
N 420 800 420 880 {lab=VSS}
N 420 730 520 730 {lab=phi1_seed}
N 570 730 620 730 {lab=clk_int_b}
N 660 600 660 520 {lab=VDD}
N 660 800 700 800 {lab=VSS}
N 660 830 660 850 {lab=phi1_foot}
N 660 850 700 850 {lab=phi1_foot}
N 660 630 660 770 {lab=phi1_1}
N 620 600 620 800 {lab=phi1_seed}
N 660 730 780 730 {lab=phi1_1}
N 820 600 820 520 {lab=VDD}
N 820 800 820 880 {lab=VSS}
N 820 630 820 770 {lab=PHI1}
N 780 600 780 800 {lab=phi1_1}
N 820 730 1040 730 {lab=PHI1}
N 1220 730 1300 730 {lab=phi1_seed}
N 1340 600 1340 520 {lab=VDD}
N 1340 800 1340 880 {lab=VSS}
N 1340 630 1340 770 {lab=PHI1EB}
N 1300 600 1300 800 {lab=phi1_seed}
N 1340 730 1520 730 {lab=PHI1EB}
N 1660 580 1740 580 {lab=latch_qb}
N 1700 580 1700 860 {lab=latch_qb}
N 1700 860 1920 860 {lab=latch_qb}
N 1920 860 1920 800 {lab=latch_qb}
N 1920 800 1940 800 {lab=latch_qb}
N 1660 660 1740 660 {lab=clk_nand}
N 1740 660 1740 800 {lab=clk_nand}
N 1780 580 1780 520 {lab=VDD}
N 1780 660 1790 660 {lab=VDD}
N 1790 660 1790 580 {lab=VDD}
N 1790 580 1780 580 {lab=VDD}
N 1780 610 1780 630 {lab=phi2_seed_mid}
N 1780 690 1780 770 {lab=phi2_seed}
N 1780 730 1980 730 {lab=phi2_seed}
N 1980 730 1980 770 {lab=phi2_seed}
N 1780 800 1780 880 {lab=VSS}
N 1980 800 1980 880 {lab=VSS}
N 1980 730 2180 730 {lab=phi2_seed}
N 2220 600 2220 520 {lab=VDD}
N 2220 800 2220 880 {lab=VSS}
N 2220 630 2220 770 {lab=phi2_1}
N 2180 600 2180 800 {lab=phi2_seed}
N 2220 730 2340 730 {lab=phi2_1}
N 2380 600 2380 520 {lab=VDD}
N 2380 800 2380 880 {lab=VSS}
N 2380 630 2380 770 {lab=PHI2}
N 2340 600 2340 800 {lab=phi2_1}
N 2380 730 2600 730 {lab=PHI2}
N 2600 520 2780 520 {lab=VDD}
N 2600 880 2780 880 {lab=VSS}
N 2780 600 2780 520 {lab=VDD}
N 2780 800 2780 880 {lab=VSS}
N 2780 630 2780 770 {lab=phi2e}
N 2740 600 2740 800 {lab=phi2_1}
N 2700 700 2740 700 {lab=phi2_1}
N 2780 700 2860 700 {lab=phi2e}
N 100 1040 2280 1040 {lab=VDD}
N 100 1400 2280 1400 {lab=VSS}
N 100 1220 180 1220 {lab=clk_int}
N 220 1120 220 1040 {lab=VDD}
N 220 1320 220 1400 {lab=VSS}
N 220 1150 220 1290 {lab=strobe_1}
N 180 1120 180 1320 {lab=clk_int}
N 220 1220 340 1220 {lab=strobe_1}
N 380 1120 380 1040 {lab=VDD}
N 380 1320 380 1400 {lab=VSS}
N 380 1150 380 1290 {lab=strobe_2}
N 340 1120 340 1320 {lab=strobe_1}
N 380 1220 500 1220 {lab=strobe_2}
N 540 1120 540 1040 {lab=VDD}
N 540 1320 540 1400 {lab=VSS}
N 540 1150 540 1290 {lab=strobe_3}
N 500 1120 500 1320 {lab=strobe_2}
N 540 1220 660 1220 {lab=strobe_3}
N 700 1120 700 1040 {lab=VDD}
N 700 1320 700 1400 {lab=VSS}
N 700 1150 700 1290 {lab=strobe_4}
N 660 1120 660 1320 {lab=strobe_3}
N 700 1220 820 1220 {lab=strobe_4}
N 860 1120 860 1040 {lab=VDD}
N 860 1320 860 1400 {lab=VSS}
N 860 1150 860 1290 {lab=strobe_5}
N 820 1120 820 1320 {lab=strobe_4}
N 860 1220 980 1220 {lab=strobe_5}
N 1020 1120 1020 1040 {lab=VDD}
N 1020 1320 1020 1400 {lab=VSS}
N 1020 1150 1020 1290 {lab=strobe_6}
N 980 1120 980 1320 {lab=strobe_5}
N 1020 1220 1140 1220 {lab=strobe_6}
N 1180 1120 1180 1040 {lab=VDD}
N 1180 1320 1180 1400 {lab=VSS}
N 1180 1150 1180 1290 {lab=strobe_late_b}
N 1140 1120 1140 1320 {lab=strobe_6}
N 1180 1220 1400 1220 {lab=strobe_late_b}
N 1400 1100 1440 1100 {lab=strobe_late_b}
N 1400 1100 1400 1380 {lab=strobe_late_b}
N 1400 1380 1620 1380 {lab=strobe_late_b}
N 1620 1380 1620 1320 {lab=strobe_late_b}
N 1620 1320 1640 1320 {lab=strobe_late_b}
N 1340 1180 1440 1180 {lab=clk_nand}
N 1440 1180 1440 1320 {lab=clk_nand}
N 1480 1100 1480 1040 {lab=VDD}
N 1480 1180 1490 1180 {lab=VDD}
N 1490 1180 1490 1100 {lab=VDD}
N 1490 1100 1480 1100 {lab=VDD}
N 1480 1130 1480 1150 {lab=stb_seed_mid}
N 1480 1210 1480 1290 {lab=stb_seed}
N 1480 1250 1680 1250 {lab=stb_seed}
N 1680 1250 1680 1290 {lab=stb_seed}
N 1480 1320 1480 1400 {lab=VSS}
N 1680 1320 1680 1400 {lab=VSS}
N 1680 1250 1880 1250 {lab=stb_seed}
N 1920 1120 1920 1040 {lab=VDD}
N 1920 1320 1920 1400 {lab=VSS}
N 1920 1150 1920 1290 {lab=stb_1}
N 1880 1120 1880 1320 {lab=stb_seed}
N 1920 1220 2040 1220 {lab=stb_1}
N 2080 1120 2080 1040 {lab=VDD}
N 2080 1320 2080 1400 {lab=VSS}
N 2080 1150 2080 1290 {lab=STB}
N 2040 1120 2040 1320 {lab=stb_1}
N 2080 1220 2280 1220 {lab=STB}
N 100 1560 2160 1560 {lab=VDD}
N 100 1920 2160 1920 {lab=VSS}
N 1920 1740 1980 1740 {lab=pdb_int}
N 2020 1640 2020 1560 {lab=VDD}
N 2020 1840 2020 1920 {lab=VSS}
N 2020 1670 2020 1810 {lab=PDC}
N 1980 1640 1980 1840 {lab=pdb_int}
N 2020 1740 2140 1740 {lab=PDC}
N 100 1740 180 1740 {lab=PD}
N 220 1640 220 1560 {lab=VDD}
N 220 1840 220 1920 {lab=VSS}
N 220 1670 220 1810 {lab=pdb_int}
N 180 1640 180 1840 {lab=PD}
N 220 1740 320 1740 {lab=pdb_int}
N 320 1740 420 1740 {lab=pdb_int}
N 460 1640 460 1560 {lab=VDD}
N 460 1840 460 1920 {lab=VSS}
N 460 1670 460 1810 {lab=rstb_1}
N 420 1640 420 1840 {lab=pdb_int}
N 460 1740 580 1740 {lab=rstb_1}
N 620 1640 620 1560 {lab=VDD}
N 620 1840 620 1920 {lab=VSS}
N 620 1670 620 1810 {lab=RSTB}
N 580 1640 580 1840 {lab=rstb_1}
N 620 1740 700 1740 {lab=RSTB}
N 860 1740 920 1740 {lab=pdb_int}
N 960 1640 960 1560 {lab=VDD}
N 960 1840 960 1920 {lab=VSS}
N 960 1670 960 1810 {lab=pdb_1}
N 920 1640 920 1840 {lab=pdb_int}
N 960 1740 1080 1740 {lab=pdb_1}
N 1120 1640 1120 1560 {lab=VDD}
N 1120 1840 1120 1920 {lab=VSS}
N 1120 1670 1120 1810 {lab=PDB}
N 1080 1640 1080 1840 {lab=pdb_1}
N 1120 1740 1200 1740 {lab=PDB}
N 1360 1740 1420 1740 {lab=clk_int}
N 1460 1640 1460 1560 {lab=VDD}
N 1460 1840 1460 1920 {lab=VSS}
N 1460 1670 1460 1810 {lab=rclk_1}
N 1420 1640 1420 1840 {lab=clk_int}
N 1460 1740 1580 1740 {lab=rclk_1}
N 1620 1640 1620 1560 {lab=VDD}
N 1620 1840 1620 1920 {lab=VSS}
N 1620 1670 1620 1810 {lab=RCLK}
N 1580 1640 1580 1840 {lab=rclk_1}
N 1620 1740 1700 1740 {lab=RCLK}
N 100 2080 1400 2080 {lab=VDD}
N 100 2440 1400 2440 {lab=VSS}
N 340 2260 420 2260 {lab=clk_int}
N 460 2160 460 2080 {lab=VDD}
N 460 2360 460 2440 {lab=VSS}
N 460 2190 460 2330 {lab=clk_int_b}
N 420 2160 420 2360 {lab=clk_int}
N 460 2260 580 2260 {lab=clk_int_b}
N 700 2200 840 2200 {lab=phi2_1}
N 840 2260 900 2260 {lab=phi2_rc}
N 900 2160 980 2160 {lab=phi2_rc}
N 900 2160 900 2360 {lab=phi2_rc}
N 900 2360 980 2360 {lab=phi2_rc}
N 1020 2360 1020 2440 {lab=VSS}
N 1020 2330 1020 2290 {lab=phi1_foot}
N 1020 2290 1100 2290 {lab=phi1_foot}
N 1020 2160 1020 2080 {lab=VDD}
N 1020 2190 1020 2230 {lab=phi1_1}
N 1020 2230 1100 2230 {lab=phi1_1}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 360 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 300 0 0 {name=p3 lab=CLK}
C {ipin.sym} 100 1740 0 0 {name=p4 lab=PD}
C {opin.sym} 1200 1740 0 0 {name=p5 lab=PDB}
C {opin.sym} 1040 730 0 0 {name=p6 lab=PHI1}
C {opin.sym} 2600 730 0 0 {name=p7 lab=PHI2}
C {opin.sym} 1520 730 0 0 {name=p8 lab=PHI1EB}
C {opin.sym} 2280 1220 0 0 {name=p9 lab=STB}
C {opin.sym} 1700 1740 0 0 {name=p10 lab=RCLK}
C {opin.sym} 700 1740 0 0 {name=p11 lab=RSTB}
C {opin.sym} 2140 1740 0 0 {name=p12 lab=PDC}
C {lab_pin.sym} 100 150 0 0 {name=l1 lab=pdb_int}
C {lab_pin.sym} 180 300 0 0 {name=l32 lab=pdb_int}
C {lab_wire.sym} 520 150 0 0 {name=l2 lab=clk_nand}
C {lab_pin.sym} 720 180 0 1 {name=l3 lab=clk_nand_b}
C {lab_pin.sym} 940 180 0 0 {name=l4 lab=pdb_int}
C {lab_pin.sym} 1620 180 0 0 {name=l5 lab=clk_nand}
C {lab_pin.sym} 1980 180 0 0 {name=l6 lab=clk_nand_b}
C {lab_wire.sym} 1900 230 0 0 {name=l7 lab=latch_q}
C {lab_wire.sym} 2360 180 0 0 {name=l8 lab=latch_qb}
C {lab_pin.sym} 2400 130 0 0 {name=l9 lab=clk_nand}
C {lab_pin.sym} 2400 230 0 0 {name=l10 lab=clk_nand_b}
C {lab_pin.sym} 2600 180 0 1 {name=l11 lab=latch_q}
C {lab_pin.sym} 2700 60 0 0 {name=l12 lab=latch_qb}
C {lab_pin.sym} 2700 140 0 0 {name=l13 lab=clk_nand}
C {lab_pin.sym} 3100 210 0 1 {name=l14 lab=clk_int}
C {lab_pin.sym} 100 520 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 100 880 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 100 580 0 0 {name=l17 lab=clk_int}
C {lab_pin.sym} 100 660 0 0 {name=l18 lab=phi2e}
C {lab_wire.sym} 520 730 0 0 {name=l19 lab=phi1_seed}
C {lab_pin.sym} 1220 730 0 0 {name=l20 lab=phi1_seed}
C {lab_pin.sym} 1660 580 0 0 {name=l21 lab=latch_qb}
C {lab_pin.sym} 1660 660 0 0 {name=l22 lab=clk_nand}
C {lab_pin.sym} 100 1040 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 100 1400 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 100 1220 0 0 {name=l25 lab=clk_int}
C {lab_pin.sym} 1340 1180 0 0 {name=l26 lab=clk_nand}
C {lab_pin.sym} 100 1560 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 100 1920 0 0 {name=l28 lab=VSS}
C {lab_wire.sym} 320 1740 0 0 {name=l29 lab=pdb_int}
C {lab_pin.sym} 860 1740 0 0 {name=l30 lab=pdb_int}
C {lab_pin.sym} 1360 1740 0 0 {name=l31 lab=clk_int}
C {lab_pin.sym} 1920 1740 0 0 {name=l33 lab=pdb_int}
C {lab_wire.sym} 1080 180 0 0 {name=l34 lab=enable_1}
C {lab_wire.sym} 1240 180 0 0 {name=l35 lab=enable_2}
C {lab_wire.sym} 1400 180 0 0 {name=l36 lab=enable_3}
C {lab_wire.sym} 1600 120 0 0 {name=l37 lab=enable_late}
C {lab_wire.sym} 520 1740 0 0 {name=l38 lab=rstb_1}
C {lab_wire.sym} 1020 1740 0 0 {name=l39 lab=pdb_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1840 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1640 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 280 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 80 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 280 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 80 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 280 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 80 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 280 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 80 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 280 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 80 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 180 2 1 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 280 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 80 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 50 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 130 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 230 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 310 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 60 0 0 {name=M25 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 140 0 0 {name=M26 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 280 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 280 0 0 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=M29 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=M30 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M31 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M32 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=M33 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 600 0 0 {name=M34 l=0.13u w=48u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M35 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M36 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M37 l=0.13u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M38 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 580 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 660 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 800 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=M43 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=M44 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 800 0 0 {name=M45 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 600 0 0 {name=M81 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 800 0 0 {name=M82 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 700 0 0 {name=l81 lab=phi2_1}
C {lab_pin.sym} 2860 700 0 1 {name=l82 lab=phi2e}
C {lab_wire.sym} 2280 730 0 0 {name=l83 lab=phi2_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 600 0 0 {name=M46 l=0.13u w=48u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1320 0 0 {name=M47 l=0.28u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=M48 l=0.28u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1320 0 0 {name=M49 l=0.28u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 0 {name=M50 l=0.28u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M51 l=0.28u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=M52 l=0.28u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1320 0 0 {name=M53 l=0.28u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1120 0 0 {name=M54 l=0.28u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1320 0 0 {name=M55 l=0.28u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1120 0 0 {name=M56 l=0.28u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=M57 l=0.28u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1120 0 0 {name=M58 l=0.28u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1320 0 0 {name=M59 l=0.28u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1120 0 0 {name=M60 l=0.28u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1100 0 0 {name=M61 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1180 0 0 {name=M62 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1320 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1320 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1320 0 0 {name=M65 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1120 0 0 {name=M66 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1320 0 0 {name=M67 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1120 0 0 {name=M68 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1840 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1640 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1840 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1640 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1840 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1640 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1840 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1640 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1840 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1640 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=M79 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1640 0 0 {name=M80 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1840 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1640 0 0 {name=M84 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 730 0 0 {name=l40 lab=clk_int_b}
C {lab_pin.sym} 700 800 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 700 850 0 1 {name=l42 lab=phi1_foot}
C {lab_wire.sym} 720 730 0 0 {name=l43 lab=phi1_1}
C {lab_pin.sym} 100 2080 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 100 2440 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 340 2260 0 0 {name=l46 lab=clk_int}
C {lab_pin.sym} 580 2260 0 1 {name=l47 lab=clk_int_b}
C {lab_pin.sym} 700 2200 0 0 {name=l48 lab=phi2_1}
C {lab_pin.sym} 1100 2290 0 1 {name=l49 lab=phi1_foot}
C {lab_pin.sym} 1100 2230 0 1 {name=l50 lab=phi1_1}
C {lab_wire.sym} 870 2260 0 0 {name=l51 lab=phi2_rc}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2160 0 0 {name=M93 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2360 0 0 {name=M94 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2360 0 0 {name=M95 l=0.13u w=24u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2160 0 0 {name=M96 l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 2230 0 0 {name=R1 w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
