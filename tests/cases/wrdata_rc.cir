wrdata reference table for the measure tests
V1 a 0 PULSE(0 1.8 0 1n 1n 4n 10n)
R1 a b 1k
C1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 20n
wrdata wrdata_rc.txt v(a) v(b) i(V1)
.endc
.end
