# Relock at ss: the comparator steps the band in lock

With the parameters fitted at ss (model bench, CI run of 7ac37e5), the short search after a +20 C wake moved the code from 0xC4 through 0xCC, 0xD0 and 0xD2 to 0xD1, on which the PFD error at vmid was −0.3 ps. The pump started 65 cycles after the wake and held the error near −0.1 ps. Two windows later band tracking stepped the code up to 0xD2, the error jumped to −7.2 ps, and the pump took 44 cycles to pull vctrl from 0.38 to 0.34 V and bring the error within 5 ps, so relock took 0.436 µs against 0.4 µs. The short search had chosen the right band.

The comparator at ss trips ADD at 12.6 ps of integrated error and sees an input offset of +1.75 ps a cycle. Over eight cycles it trips ADD at a net error of −0.18 ps a cycle, so the locked loop, whose error sits just below zero, fired ADD in every window, and two such windows are a band step. The same offset is small at tt and ff, where ADD needs +0.75 and +1.54 ps a cycle.

The windows in lock now integrate for six cycles instead of eight, so the offset counts for less against the trip level. The error that trips ADD in lock is then +1.27, +0.35 and +2.00 ps a cycle at tt, ss and ff, and SUB −5.17, −7.33 and −2.98 ps. The search keeps its eight cycles. Around the model on the same parameters, relock after +20 C and −20 C is 0.264 / 0.260, 0.260 / 0.268 and 0.268 / 0.264 µs at tt, ss and ff, and the code stays where the short search left it. The comparator itself still trips asymmetrically, and its trim against the repaired PFD has not been redone.
