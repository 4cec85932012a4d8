v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 280 -130 280 -130 -10 {}
T {@symname} -120 285 0 0 0.3 0.3 {}
T {@name} -120 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 4 -150 10 -130 10 {}
T {VDD} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=VINP dir=in}
L 4 -150 50 -130 50 {}
T {VINP} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=VINN dir=in}
L 4 -150 70 -130 70 {}
T {VINN} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=REFP dir=in}
L 4 -150 90 -130 90 {}
T {REFP} -125 84 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=REFN dir=in}
L 4 -150 110 -130 110 {}
T {REFN} -125 104 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=PHI1 dir=in}
L 4 -150 130 -130 130 {}
T {PHI1} -125 124 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=PHI2 dir=in}
L 4 -150 150 -130 150 {}
T {PHI2} -125 144 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=PHI1EB dir=in}
L 4 -150 170 -130 170 {}
T {PHI1EB} -125 164 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=GP dir=inout}
L 4 -150 190 -130 190 {}
T {GP} -125 184 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=GN dir=inout}
L 4 -150 210 -130 210 {}
T {GN} -125 204 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=DP dir=inout}
L 4 -150 230 -130 230 {}
T {DP} -125 224 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=DN dir=inout}
L 4 -150 250 -130 250 {}
T {DN} -125 244 0 0 0.2 0.2 {}
