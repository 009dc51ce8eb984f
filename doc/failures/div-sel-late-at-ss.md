# div: sel opened after ph5 fell at ss

With junction areas on every device, the loaded skew bench at ss (125 C) brought the PFD inputs into line and found sel rising only 7 ps before ph5 fell, with sel_b one small stage later. The fb gate then followed sel_b rather than ph5 in some cycles, and the mux switched to the reference input as refd_inj was already falling, so its delay from refd_inj grew from 25 to 32 ps. The skew read +9.7 ps, of which +7.5 ps was the mux and +2.9 ps the fb gate. Widening the sel nor and the first sel stages (6/6/4/2 and 12/8 fins) alone made it worse (sel_b 9 ps before ph5 in the divider bench at N = 16), because the 1-fin TSPC stage that drives armed_b then fell after ph1, and sel opened on armed_b. With that stage at 2 fins armed_b falls 107 ps before sel opens, sel opens 50 ps after ph1 falls, and sel_b falls 45 ps before ph5 in the divider bench at ss.
