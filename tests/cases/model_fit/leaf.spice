* Test leaf cell

.subckt Leaf a b
r1 a b 1k
.ends Leaf
