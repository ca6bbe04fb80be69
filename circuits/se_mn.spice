* sonedge output matching network, capacitors
.subckt se_mn drain mid pad vss
* The stacks and their wire give most of C1, and the pad is all of C5.
xc1 drain vss cap_cmim w=8.11u l=8.11u $ 100 fF, keeps the drain under 1.25 V at ff_cold
xc2 drain mid cap_cmim w=10.03u l=10.03u $ 153 fF, notch with L1 near 14 GHz
xc3 mid vss cap_cmim w=21.83u l=21.83u $ 718 fF
xc4 mid pad cap_cmim w=24.45u l=24.45u $ 901 fF
.ends se_mn
