* Test top cell

.subckt top vdd vss
xleaf vdd vss leaf
.ends top
