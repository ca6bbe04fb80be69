* sonedge VPA decoupling
.subckt se_bias vpa vss
* bypass: the RF return of L2
xbypass0 vpa vss cap_cmim w=50u l=50u
xbypass1 vpa vss cap_cmim w=50u l=50u
xbypass2 vpa vss cap_cmim w=50u l=50u
xbypass3 vpa vss cap_cmim w=50u l=50u
xbypass4 vpa vss cap_cmim w=50u l=50u

* reservoir behind a resistor, which damps the bypass against the bond wire
xdamp vpa reservoir vss rsil w=16u l=10u
xreservoir0 reservoir vss cap_cmim w=50u l=50u
xreservoir1 reservoir vss cap_cmim w=50u l=50u
xreservoir2 reservoir vss cap_cmim w=50u l=50u
xreservoir3 reservoir vss cap_cmim w=50u l=50u
xreservoir4 reservoir vss cap_cmim w=50u l=50u
xreservoir5 reservoir vss cap_cmim w=50u l=50u
xreservoir6 reservoir vss cap_cmim w=50u l=50u
xreservoir7 reservoir vss cap_cmim w=50u l=50u
xreservoir8 reservoir vss cap_cmim w=50u l=50u
xreservoir9 reservoir vss cap_cmim w=50u l=50u
xreservoir10 reservoir vss cap_cmim w=50u l=50u
xreservoir11 reservoir vss cap_cmim w=50u l=50u
xreservoir12 reservoir vss cap_cmim w=50u l=50u
xreservoir13 reservoir vss cap_cmim w=50u l=50u
xreservoir14 reservoir vss cap_cmim w=50u l=50u
xreservoir15 reservoir vss cap_cmim w=50u l=50u
.ends se_bias
