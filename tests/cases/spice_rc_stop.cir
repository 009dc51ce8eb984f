rc step, stopped when the output passes half way
V1 in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 100f
.control
stop when v(out) > 0.5
tran 1p 1n
let tend = time[length(time)-1]
echo tran_end $&tend
.endc
.end
