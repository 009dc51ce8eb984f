# div: transient stops after a long ring freeze

When the bench held the ring phases still for more than about 3 ns in the sel cycle and then restarted them, ngspice stopped with "timestep too small" at the first PWL corner after the freeze. That happened at tt and ss with a 1 ps or 2 ps maximum step, with trap or gear, and with or without rshunt, while freezes of up to 2.9 ns ran through. The phase edges were 25 ps long and centred on the edge times, so every PWL corner lay on a half picosecond, off the step grid that a long quiet stretch at the maximum step leaves behind. With 26 ps edges, whose corners fall on whole picoseconds, the 3.5 ns freeze runs through at a 1 ps step, and the divider holds sel open and counts on correctly. Every PWL corner in a divider bench is now on a whole picosecond, and the deck's PULSE corners are too.
