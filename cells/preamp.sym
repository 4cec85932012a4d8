v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 140 -130 140 -130 -10 {}
T {@symname} -120 145 0 0 0.3 0.3 {}
T {@name} -120 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 4 -150 10 -130 10 {}
T {VDD} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=GP dir=in}
L 4 -150 50 -130 50 {}
T {GP} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=GN dir=in}
L 4 -150 70 -130 70 {}
T {GN} -125 64 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=DP dir=out}
L 4 130 10 150 10 {}
T {DP} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=DN dir=out}
L 4 130 30 150 30 {}
T {DN} 125 24 0 1 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=IB dir=inout}
L 4 -150 90 -130 90 {}
T {IB} -125 84 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=PD dir=in}
L 4 -150 110 -130 110 {}
T {PD} -125 104 0 0 0.2 0.2 {}
