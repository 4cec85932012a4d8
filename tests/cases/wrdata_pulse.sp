pulse into an rc load, written by wrdata
v1 a 0 pulse(0 1.2 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
c1 b 0 1p

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 4n
wrdata wrdata_pulse.txt v(a) v(b) i(v1)
.endc

.end
