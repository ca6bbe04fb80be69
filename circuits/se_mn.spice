* sonedge output matching network, capacitors
.subckt se_mn drain mid pad vss
* The stacks and their wire give about half of C1, and the pad is all of C5.
xc1 drain vss cap_cmim w=15.00u l=15.00u $ 340 fF
xc2 drain mid cap_cmim w=15.11u l=15.11u $ 345 fF, notch with L1 near 13.5 GHz
xc3 mid vss cap_cmim w=33.61u l=33.61u $ 1.70 pF
xc4 mid pad cap_cmim w=26.40u l=26.40u $ 1.05 pF, blocks VPA from the pad
.ends se_mn
