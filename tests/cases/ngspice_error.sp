* an instance of a subcircuit that no file defines
V1 a 0 1
X1 a 0 no_such_cell
.op
.end
