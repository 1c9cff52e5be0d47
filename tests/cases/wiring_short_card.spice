* a resistor card without its value
.subckt cell a b
Rw0 a a__p1
.ends cell
