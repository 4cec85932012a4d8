v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 7 kohm, 0.30 v drop at slow} -700 -385 0 0 0.2 0.2 {}
T {cascode on vdd keeps
miller off the gate} -700 -250 0 0 0.2 0.2 {}
T {gm/id near 15 at 50 ua} -700 -130 0 0 0.2 0.2 {}
T {seven diode fingers,
100 ua at the tail's
own vds} 30 90 0 0 0.2 0.2 {}
T {holds the diode drain near 0.1 v} -470 -85 0 0 0.2 0.2 {}
T {10 ua, one tail finger} -350 95 0 0 0.2 0.2 {}
T {pulls the tail gate
low in power-down} -790 90 0 0 0.2 0.2 {}
N -800 -440 -340 -440 {lab=VDD}
N -340 -440 -200 -440 {lab=VDD}
N -200 -440 200 -440 {lab=VDD}
N 200 -440 340 -440 {lab=VDD}
N -200 -440 -200 -400 {lab=VDD}
N 200 -440 200 -400 {lab=VDD}
N -240 -220 -340 -220 {lab=VDD}
N -340 -220 -340 -440 {lab=VDD}
N 240 -220 340 -220 {lab=VDD}
N 340 -220 340 -440 {lab=VDD}
N -200 -340 -200 -300 {lab=DP}
N -200 -300 -200 -250 {lab=DP}
N -200 -300 -100 -300 {lab=DP}
N 200 -340 200 -300 {lab=DN}
N 200 -300 200 -250 {lab=DN}
N 200 -300 100 -300 {lab=DN}
N -200 -190 -200 -160 {lab=cp}
N -200 -160 -200 -130 {lab=cp}
N 200 -190 200 -160 {lab=cn}
N 200 -160 200 -130 {lab=cn}
N -800 -100 -240 -100 {lab=GP}
N 800 -100 240 -100 {lab=GN}
N -200 -70 -200 -30 {lab=tail}
N -200 -30 -100 -30 {lab=tail}
N -100 -30 0 -30 {lab=tail}
N 0 -30 200 -30 {lab=tail}
N 200 -30 200 -70 {lab=tail}
N 0 -30 0 30 {lab=tail}
N -200 -220 -190 -220 {lab=VSS}
N -190 -220 -190 -100 {lab=VSS}
N -200 -100 -190 -100 {lab=VSS}
N -190 -100 -190 160 {lab=VSS}
N 200 -220 190 -220 {lab=VSS}
N 190 -220 190 -100 {lab=VSS}
N 200 -100 190 -100 {lab=VSS}
N 190 -100 190 160 {lab=VSS}
N 0 60 10 60 {lab=VSS}
N 10 60 10 90 {lab=VSS}
N 10 90 0 90 {lab=VSS}
N 0 90 0 160 {lab=VSS}
N -800 -50 -620 -50 {lab=IB}
N -620 -50 -480 -50 {lab=IB}
N -480 -50 -420 -50 {lab=IB}
N -420 -50 -300 -50 {lab=IB}
N -300 -50 -300 60 {lab=IB}
N -300 60 -40 60 {lab=IB}
N -420 -50 -420 -30 {lab=IB}
N -460 0 -480 0 {lab=IB}
N -480 0 -480 -50 {lab=IB}
N -480 0 -480 100 {lab=IB}
N -480 100 -460 100 {lab=IB}
N -420 30 -420 50 {lab=copy}
N -420 50 -420 70 {lab=copy}
N -420 0 -410 0 {lab=VSS}
N -410 0 -410 100 {lab=VSS}
N -420 100 -410 100 {lab=VSS}
N -410 100 -410 130 {lab=VSS}
N -410 130 -420 130 {lab=VSS}
N -420 130 -420 160 {lab=VSS}
N -620 30 -620 -50 {lab=IB}
N -800 60 -660 60 {lab=PD}
N -620 60 -610 60 {lab=VSS}
N -610 60 -610 90 {lab=VSS}
N -610 90 -620 90 {lab=VSS}
N -620 90 -620 160 {lab=VSS}
N -800 160 -620 160 {lab=VSS}
N -620 160 -420 160 {lab=VSS}
N -420 160 -190 160 {lab=VSS}
N -190 160 0 160 {lab=VSS}
N 0 160 190 160 {lab=VSS}
C {iopin.sym} -800 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -800 -100 0 0 {name=p3 lab=GP}
C {ipin.sym} 800 -100 0 1 {name=p4 lab=GN}
C {opin.sym} -100 -300 0 0 {name=p5 lab=DP}
C {opin.sym} 100 -300 0 1 {name=p6 lab=DN}
C {iopin.sym} -800 -50 0 1 {name=p7 lab=IB}
C {ipin.sym} -800 60 0 0 {name=p8 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -100 0 0 {name=M1 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=M2 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -220 0 0 {name=M7 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -220 0 1 {name=M8 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 -370 0 1 {name=R1 w=1e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -370 0 0 {name=R2 w=1e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=M3 l=0.13u w=3.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 0 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 60 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -200 -160 0 0 {name=l1 lab=cp}
C {lab_wire.sym} 200 -160 0 1 {name=l2 lab=cn}
C {lab_wire.sym} -100 -30 0 0 {name=l3 lab=tail}
C {lab_wire.sym} -420 50 0 0 {name=l4 lab=copy}
