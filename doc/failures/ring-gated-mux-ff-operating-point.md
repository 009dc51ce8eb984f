# Rebuilt injection mux without an operating point at ff

The mux was rebuilt so that no node lies between a blocked input and ph1. The ring branch had one device on each side, driven by ring_p, a starved NAND of ph4 and selh_b, and ring_n, a starved NOR of ph4 and selh. Stage 5 became a matching NAND of ph4 and vdd, so ph5 no longer drove the mux, and the reference branch was one 48-fin PMOS on refd_inj with a 2-fin pull-down on ph1 through the window. The divider's fb became a latch set by ph5 low inside a window that closed only after fb and ph3 were high. The load diode grew from 320 to 373 fins to keep 4.0 GHz near the old codes.

On the skew bench at tt (schematic) the injection slope fell from −0.235 to −0.064, but the fb slope stayed at 0.291 and the path skew at −5.72 ps (mux −8.1, divider gate −3.7, replica +6.1 ps). On the late side of the sweep refd_inj fell later the sooner the reference followed the opening of sel, 6 ps after refd at lock and 29 ps with the ring 38 ps late, and the cause inside the replica was not isolated. The ring bench at ss gave 1.79 to 4.66 GHz with 315 % overlap, and the divider and PFD sign benches gave no errors at tt and ss.

The loop bench's band sweep at ff then found no operating point. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, first on the ring's starve node rnp_ps and on the same-rail dummy Ndm5, and, with the dummies given their own drain nodes, on isum. The same deck with the earlier ring converges by dynamic gmin stepping. The ring bench at ff and the loop at any corner were never run on the rebuilt mux.

Not repaired. The earlier mux is kept. A rebuilt mux needs its operating point at ff found first, in the loop's own sweep deck, before its slopes are trimmed.
