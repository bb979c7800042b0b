* Test netlist from signoff
.subckt leaf a b
r1 a b 1.1k
.ends leaf
