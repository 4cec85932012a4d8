v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 320 -130 320 -130 -10 {}
T {@symname} -120 325 0 0 0.3 0.3 {}
T {@name} -120 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 4 -150 10 -130 10 {}
T {VDD} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=IBIAS dir=inout}
L 4 -150 50 -130 50 {}
T {IBIAS} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=PD dir=in}
L 4 -150 70 -130 70 {}
T {PD} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=PDB dir=in}
L 4 -150 90 -130 90 {}
T {PDB} -125 84 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=IB1 dir=out}
L 4 130 10 150 10 {}
T {IB1} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=IB2 dir=out}
L 4 130 30 150 30 {}
T {IB2} 125 24 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=IB3 dir=out}
L 4 130 50 150 50 {}
T {IB3} 125 44 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=IB4 dir=out}
L 4 130 70 150 70 {}
T {IB4} 125 64 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=IB5 dir=out}
L 4 130 90 150 90 {}
T {IB5} 125 84 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=IB6 dir=out}
L 4 130 110 150 110 {}
T {IB6} 125 104 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=IB7 dir=out}
L 4 130 130 150 130 {}
T {IB7} 125 124 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=IB8 dir=out}
L 4 130 150 150 150 {}
T {IB8} 125 144 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=IB9 dir=out}
L 4 130 170 150 170 {}
T {IB9} 125 164 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=IB10 dir=out}
L 4 130 190 150 190 {}
T {IB10} 125 184 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=IB11 dir=out}
L 4 130 210 150 210 {}
T {IB11} 125 204 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=IB12 dir=out}
L 4 130 230 150 230 {}
T {IB12} 125 224 0 1 0.2 0.2 {}
B 5 147.5 247.5 152.5 252.5 {name=IB13 dir=out}
L 4 130 250 150 250 {}
T {IB13} 125 244 0 1 0.2 0.2 {}
B 5 147.5 267.5 152.5 272.5 {name=IB14 dir=out}
L 4 130 270 150 270 {}
T {IB14} 125 264 0 1 0.2 0.2 {}
B 5 147.5 287.5 152.5 292.5 {name=IB15 dir=out}
L 4 130 290 150 290 {}
T {IB15} 125 284 0 1 0.2 0.2 {}
