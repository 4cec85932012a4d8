v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 170 -130 170 -130 -10 {}
T {@symname} -120 175 0 0 0.3 0.3 {}
T {@name} -120 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 4 -150 10 -130 10 {}
T {VDD} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=CLK dir=in}
L 4 -150 50 -130 50 {}
T {CLK} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=PD dir=in}
L 4 -150 70 -130 70 {}
T {PD} -125 64 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=PDB dir=out}
L 4 130 10 150 10 {}
T {PDB} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=PHI1 dir=out}
L 4 130 30 150 30 {}
T {PHI1} 125 24 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=PHI2 dir=out}
L 4 130 50 150 50 {}
T {PHI2} 125 44 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=PHI1EB dir=out}
L 4 130 70 150 70 {}
T {PHI1EB} 125 64 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=STB dir=out}
L 4 130 90 150 90 {}
T {STB} 125 84 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=RCLK dir=out}
L 4 130 110 150 110 {}
T {RCLK} 125 104 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=RSTB dir=out}
L 4 130 130 150 130 {}
T {RSTB} 125 124 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=PDC dir=out}
L 4 130 150 150 150 {}
T {PDC} 125 144 0 1 0.2 0.2 {}
