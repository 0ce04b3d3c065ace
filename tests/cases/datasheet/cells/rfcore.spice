.subckt rfcore A B
R1 A B 50
.ends
