* sonedge output matching network, coils with Q = 10 at 7 GHz
.subckt se_coils drain mid vpa pad vss
l1 drain l1r 0.40n
r1 l1r mid 1.759
l2 mid l2r 0.44n
r2 l2r vpa 1.935

* Shunt coil at the pad. It is the third order of the high-pass side and shorts what is left of
* the burst's low-frequency content (VPA's droop and the coils' drop) before it reaches RFOUT.
l3 pad l3r 0.70n
r3 l3r vss 3.079
.ends se_coils
