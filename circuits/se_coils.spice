* sonedge output matching network, coils with Q = 10 at 7 GHz
.subckt se_coils drain mid vpa
l1 drain l1r 0.900n
r1 l1r mid 3.96
l2 mid l2r 0.894n
r2 l2r vpa 3.93
.ends se_coils
