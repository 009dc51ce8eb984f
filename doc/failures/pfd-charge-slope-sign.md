# PFD charge slope depended on the sign of the error

The PFD's set gate was one series pull-up, bref above bfb, so setn rose about 0.6 ps later when fb set last than when ref did, and about 2 ps later still when both set together, because both devices of the stack were then turning on at once. The flip-flops' set edge was slow as well (3-fin evaluation stacks, about 28 ps from 90 to 10 % at ss), so at zero error the output pulses were triangles that never reached the rails at ss (up_b down to 0.19 V, dn up to 0.55 V of 0.665 V). A lagging pulse then lost about 0.4 ps of width for every ps of error, and its charge fell faster than its width. Through one pump and the comparator, with vctrl held, the UP and DN charge slopes near lock were 154 and 183 µA at ss (0.30 V), twice the pump's `.dc` current and 16 % apart. At tt and ff they were within 5 % (64 and 67 µA, 31 and 32 µA).

The set gate is now two pull-up stacks of 6 fins with the inputs in swapped order, so either flip-flop sees one upper and one lower device. The evaluation stacks went to 6 fins, the clear devices to 8 and the reset driver to 16, and the starving device to 5 fins. The reset overlap is then 24.5 ps at ss and 14.7 ps at ff (0.30 V), 0.3 ps short of 15 ps, and with a 4-fin starving device it was 25.4 ps at ss. The overlap spreads by about 1.67 from ss to ff, the ratio of the window's ends, so the gate part of the loop must still shrink against the starved stage. The output drivers were widened (up_b 12 fins from a 6-fin stage, dn 12 fins through a 4-fin pass pair, and up and dn_b loaded alike, see the note on unequal output loads) so that the 16-fin UP switch and the 8-fin DN switch see full pulses at ss. The set gate still takes 1.1 ps (tt) to 1.5 ps (ss) longer when both inputs arrive together, which no AND of the two set edges avoids, so the lagging pulse still narrows by about 0.3 ps a ps of error. The charge slopes are measured through the PFD for that reason, and g is set from them.

A charge deck needs a step cap near 2 ps. At a 10 ps cap the same deck gave −1.07, +0.20 and +0.52 fC at −5, 0 and +5 ps against −0.28, +0.06 and +0.39 fC at 1 ps, and 2 ps agreed with 1 ps within 1 %. The model bench's charge deck at a 2 ps cap stopped with a time step too small on the fb corner of the −5 ps error (19.995 ns, off the step grid), so the charge decks run at 2.5 ps, on whose grid every input corner lies.
