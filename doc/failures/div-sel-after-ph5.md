# div: sel opened after ph5 fell, so fb followed sel_b

In the first closed loop at tt, ph5 fell 166 ps before rpfd rose but sel rose only 29 ps later and sel_b fell 80 ps later. The fb gate is a NOR of ph5 and sel_b, so fb rose on sel_b instead of ph5, and the loop aligned the sel timing with the reference. It locked with a static phase error near 57 ps. Two things made sel late. It was a NOR of armed_b and ph3, and ph3 falls only two stage delays before ph5. The 3-fin NOR and the 4-fin inverter also drove about 190 fins of mux select switch on each of sel and sel_b. sel is now a NOR of armed_b and ph1, which falls four stage delays before ph5, and two slvt stages (6/4 fins, then 24/16 fins) drive each of sel and sel_b. The divider takes ph1 as a new first port.
