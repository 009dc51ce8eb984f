rc step without its end time
V1 in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 100f
.control
tran 1p 1n
.endc
.end
