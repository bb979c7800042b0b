* Test file with a leaf cell and another

.subckt leaf a b
r1 a b 1k
.ends leaf

.subckt other a b
r1 a b 2k
.ends other
