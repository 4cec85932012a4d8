v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 120 -130 120 -130 -10 {}
T {@symname} -120 125 0 0 0.3 0.3 {}
T {@name} -120 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 4 -150 10 -130 10 {}
T {VDD} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=INP dir=in}
L 4 -150 50 -130 50 {}
T {INP} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=INN dir=in}
L 4 -150 70 -130 70 {}
T {INN} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=STB dir=in}
L 4 -150 90 -130 90 {}
T {STB} -125 84 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=T dir=out}
L 4 130 10 150 10 {}
T {T} 125 4 0 1 0.2 0.2 {}
