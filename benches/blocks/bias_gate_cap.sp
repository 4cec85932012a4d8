bias gate line capacitance from the operating point
.include corner.spice
.include build/xschem/bias.spice

vvdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

iin ibias 0 dc 50u

xbias vdd 0 ibias pd pdb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 bias

* slice diodes
xmd1 ib1 ib1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd3 ib3 ib3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd4 ib4 ib4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd5 ib5 ib5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd6 ib6 ib6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd7 ib7 ib7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd8 ib8 ib8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd9 ib9 ib9 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd10 ib10 ib10 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd11 ib11 ib11 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd12 ib12 ib12 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd13 ib13 ib13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd14 ib14 ib14 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmd15 ib15 ib15 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
op

* gate charge of the diode and the fifteen outputs, overlaps included
let gate_ff = 0
let gate_ff = gate_ff + @n.xbias.xm1.nsg13_lv_pmos[cgg] + @n.xbias.xm1.nsg13_lv_pmos[cgsol] + @n.xbias.xm1.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm6.nsg13_lv_pmos[cgg] + @n.xbias.xm6.nsg13_lv_pmos[cgsol] + @n.xbias.xm6.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm7.nsg13_lv_pmos[cgg] + @n.xbias.xm7.nsg13_lv_pmos[cgsol] + @n.xbias.xm7.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm8.nsg13_lv_pmos[cgg] + @n.xbias.xm8.nsg13_lv_pmos[cgsol] + @n.xbias.xm8.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm9.nsg13_lv_pmos[cgg] + @n.xbias.xm9.nsg13_lv_pmos[cgsol] + @n.xbias.xm9.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm10.nsg13_lv_pmos[cgg] + @n.xbias.xm10.nsg13_lv_pmos[cgsol] + @n.xbias.xm10.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm11.nsg13_lv_pmos[cgg] + @n.xbias.xm11.nsg13_lv_pmos[cgsol] + @n.xbias.xm11.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm12.nsg13_lv_pmos[cgg] + @n.xbias.xm12.nsg13_lv_pmos[cgsol] + @n.xbias.xm12.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm13.nsg13_lv_pmos[cgg] + @n.xbias.xm13.nsg13_lv_pmos[cgsol] + @n.xbias.xm13.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm14.nsg13_lv_pmos[cgg] + @n.xbias.xm14.nsg13_lv_pmos[cgsol] + @n.xbias.xm14.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm15.nsg13_lv_pmos[cgg] + @n.xbias.xm15.nsg13_lv_pmos[cgsol] + @n.xbias.xm15.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm16.nsg13_lv_pmos[cgg] + @n.xbias.xm16.nsg13_lv_pmos[cgsol] + @n.xbias.xm16.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm17.nsg13_lv_pmos[cgg] + @n.xbias.xm17.nsg13_lv_pmos[cgsol] + @n.xbias.xm17.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm18.nsg13_lv_pmos[cgg] + @n.xbias.xm18.nsg13_lv_pmos[cgsol] + @n.xbias.xm18.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm19.nsg13_lv_pmos[cgg] + @n.xbias.xm19.nsg13_lv_pmos[cgsol] + @n.xbias.xm19.nsg13_lv_pmos[cgdol]
let gate_ff = gate_ff + @n.xbias.xm20.nsg13_lv_pmos[cgg] + @n.xbias.xm20.nsg13_lv_pmos[cgsol] + @n.xbias.xm20.nsg13_lv_pmos[cgdol]

* switch junctions on the line and its 10 fF of wire
let junction_ff = @n.xbias.xm2.nsg13_lv_nmos[css] + @n.xbias.xm3.nsg13_lv_pmos[css] + @n.xbias.xm4.nsg13_lv_pmos[cdd]
let line_cap_ff = (gate_ff + junction_ff)*1e15 + 10
let gate_ff = gate_ff*1e15
echo "gate_ff = $&gate_ff"
echo "line_cap_ff = $&line_cap_ff"
.endc

.end
