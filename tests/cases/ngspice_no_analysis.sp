* a circuit with no analysis
V1 a 0 1
R1 a 0 1k
.control
echo no analysis here
.endc
.end
