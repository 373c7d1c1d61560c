* a deck that ngspice refuses: the transistor names no model that exists
vin in 0 1
m1 out in 0 0 nomodel w=1u l=1u
r1 out 0 1k
.control
tran 1p 10p
wrdata run_0000.txt v(out)
quit
.endc
.end
