.subckt macro a y vdd vss
xmystery a y vdd vss nokit_inverter
.ends macro
