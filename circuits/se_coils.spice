* sonedge output matching network, coils with Q = 10 at 7 GHz
.subckt se_coils drain mid shunt vss
l1 drain l1r 1.194n
r1 l1r mid 5.25
l2 shunt l2r 0.862n
r2 l2r vss 3.79
.ends se_coils
