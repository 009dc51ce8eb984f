rc step that asks for a vector it does not have
V1 in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 100f
.control
tran 1p 1n
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata bad.txt v(nowhere)
.endc
.end
