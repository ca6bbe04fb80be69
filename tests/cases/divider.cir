pulse into a resistive divider, written with wrdata
v1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
r2 b 0 1k
vx b c 0
r3 c 0 1meg
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 4n
wrdata divider.txt v(a) v(b) i(v1) i(vx)
.endc
.end
