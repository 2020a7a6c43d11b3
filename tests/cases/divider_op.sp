divider operating point
Vin in 0 0.7
R1 in mid 1k
R2 mid 0 3k
R3 mid low 2k
R4 low 0 2k
.control
op
print all
.endc
.end
