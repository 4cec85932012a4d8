.subckt macro a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
