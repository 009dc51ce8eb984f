# PFD output loads moved the comparator's zero

With the DN driver widened to 12 fins behind its pass pair and the UP driver left at 4 fins, bfb carried more load than bref and fell 1.0 ps later at tt and 1.3 ps later at ss. The comparator's integrator switches on up_b and dn, the same signals as the pump's switches, so it saw an error of +1.25 ps at zero phase error. The model bench's charge deck at tt then stepped the integrator by +11 to +14 mV a cycle at +2.5 ps and by only −4 mV at −2.5 ps, and the SUB trigger never tripped in 12 cycles, which stopped the fit. The pump showed the same offset as +0.09 fC a cycle at zero error.

Widening the UP driver to 12 fins as well gave both flip-flops the same load, but the UP switch's path (two inverters) was then slower than the DN switch's path (pass pair and one inverter). At ss the lagging UP pulse no longer reached the rail (up_b down to only 0.17 V), the charge at zero error went to −0.36 fC, and the UP and DN slopes were 157 and 181 µA. Narrower pass pairs on both sides (3 fins and 2 fins) left the slopes 11 % and 7 % apart at ss. The first stage of each complement was widened from 4 to 6 fins instead, so the flip-flops stay equally loaded and up_b keeps pace with dn. Through one pump and the comparator the charge at zero error is then +0.02 fC at tt and +0.12 fC at ss (0.3 and 0.9 ps), and the slopes are 67.4 and 64.7 µA at tt and 127.5 and 124.6 µA at ss (0.30 V).
