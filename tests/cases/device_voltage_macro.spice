* an inverter driving a stacked nand, inside a macro
.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter

.subckt block a b y vdd vss
xinv a abar vdd vss inverter
xtop y abar mid vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
xbottom mid b vss vss sg13_lv_nmos w=1u l=0.13u
xres y vdd vss rppd w=1u l=10u
.ends block

.subckt macro a b y vdd vss
xblock a b y vdd vss block
.ends macro
