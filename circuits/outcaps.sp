.subckt outcaps drain tank trap vss
xc0 drain tank cap_cmim w=34u l=34u     ; 1.73 pF series tank, loaded Q 3 at 70 ohm
xc2 drain trap cap_cmim w=31u l=31u     ; 1.44 pF, with L2 and its bond wire a 2 f0 short at the drain
xsh drain vss cap_cmim w=5u l=5u        ; trim spot, the stack already brings the whole shunt capacitance
.ends outcaps
