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
B 5 -152.5 7.5 -147.5 12.5 {name=VREFP dir=inout}
L 4 -150 10 -130 10 {}
T {VREFP} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VREFN dir=inout}
L 4 -150 30 -130 30 {}
T {VREFN} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=EN dir=in}
L 4 -150 50 -130 50 {}
T {EN} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=VSS dir=inout}
L 4 -150 70 -130 70 {}
T {VSS} -125 64 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=T1 dir=out}
L 4 130 10 150 10 {}
T {T1} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=T2 dir=out}
L 4 130 30 150 30 {}
T {T2} 125 24 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=T3 dir=out}
L 4 130 50 150 50 {}
T {T3} 125 44 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=T4 dir=out}
L 4 130 70 150 70 {}
T {T4} 125 64 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=T5 dir=out}
L 4 130 90 150 90 {}
T {T5} 125 84 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=T6 dir=out}
L 4 130 110 150 110 {}
T {T6} 125 104 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=T7 dir=out}
L 4 130 130 150 130 {}
T {T7} 125 124 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=T8 dir=out}
L 4 130 150 150 150 {}
T {T8} 125 144 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=T9 dir=out}
L 4 130 170 150 170 {}
T {T9} 125 164 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=T10 dir=out}
L 4 130 190 150 190 {}
T {T10} 125 184 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=T11 dir=out}
L 4 130 210 150 210 {}
T {T11} 125 204 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=T12 dir=out}
L 4 130 230 150 230 {}
T {T12} 125 224 0 1 0.2 0.2 {}
B 5 147.5 247.5 152.5 252.5 {name=T13 dir=out}
L 4 130 250 150 250 {}
T {T13} 125 244 0 1 0.2 0.2 {}
B 5 147.5 267.5 152.5 272.5 {name=T14 dir=out}
L 4 130 270 150 270 {}
T {T14} 125 264 0 1 0.2 0.2 {}
B 5 147.5 287.5 152.5 292.5 {name=T15 dir=out}
L 4 130 290 150 290 {}
T {T15} 125 284 0 1 0.2 0.2 {}
