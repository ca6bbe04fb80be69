* sonedge output matching network, capacitors
.subckt se_mn drain mid shunt pad vss
xc1 drain vss cap_cmim w=13.7u l=13.7u $ 284 fF, with the PA drain about 467 fF shunt at the drain
xc2 drain mid cap_cmim w=8.4u l=8.4u $ 107 fF across L1 puts the notch at 14 GHz
xc3 mid shunt cap_cmim w=12.7u l=12.7u $ 244 fF series, blocks DC and sets the low-side slope
xc4 shunt pad cap_cmim w=24.15u l=24.15u $ 875 fF series, steps 50 ohm down towards 35 ohm
xc5 pad vss cap_cmim w=12.1u l=12.1u $ 221 fF, with the pad about 301 fF shunt at the output
.ends se_mn
