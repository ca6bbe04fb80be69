* sonedge output matching network, capacitors
.subckt se_mn drain mid shunt pad vss
xc1 drain vss cap_cmim w=7.9u l=7.9u $ 94 fF, the stacks put about 375 fF on the drain, 467 fF in all
xc2 drain mid cap_cmim w=8.4u l=8.4u $ 107 fF across L1 puts the notch at 14 GHz
xc3 mid shunt cap_cmim w=12.7u l=12.7u $ 244 fF series, blocks DC and sets the low-side slope
xc4 shunt pad cap_cmim w=24.15u l=24.15u $ 875 fF series, steps 50 ohm down towards 35 ohm
xc5 pad vss cap_cmim w=12.1u l=12.1u $ 221 fF, with the pad about 301 fF shunt at the output
.ends se_mn
