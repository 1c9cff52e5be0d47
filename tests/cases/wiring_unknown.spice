* an element the merge has no rule for
.subckt cell a b
Rw0 a a__p1 1.0
L1 a__p1 b 1n
.ends cell
