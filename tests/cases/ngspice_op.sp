* a divider at its operating point
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.op
.control
run
print v(b)
rusage time
.endc
.end
