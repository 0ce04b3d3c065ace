.subckt inductor P N
.param l=2.166n                         ; python3 -m lundet.tcoil
L1 P MID {l}
R1 MID N {2*3.14159265*5e9*l/10}        ; Q = 10 at 5 GHz
.ends inductor
