rc step
Vin in 0 pulse(0 0.7 10p 10p 10p 200p 400p)
R1 in out 1k
C1 out 0 20f
.tran 10p 100p
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.txt v(in) v(out) i(vin)
.endc
.end
