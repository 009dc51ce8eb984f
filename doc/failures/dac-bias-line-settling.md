# DAC current tail after a code step

The first direct check stepped eight codes in one transient. Codes that switched on the low bits read 3 to 5 % more isum than the `.dc` result, and the codes that switched them off agreed. A DAC-only transient showed the cause: when the series switches close, the internal nodes of the eight-device stacks charge through their gate capacitance and pull the shared gate line (iref), so the sum overshoots by about a third of the switched current and settles with a time constant near 2 ns (about 375 fF of gate on the line against the gm of a 20 uA diode). The bench now starts one short transient per check point from its own operating point. The tail is short against a 32 ns search window, but a code change in lock disturbs the ring for several nanoseconds.
