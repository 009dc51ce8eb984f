# Acquisition run stopped with a time step too small

The first runs of the transistor loop from code 0x800 (`make acquire`) took 7 to 8 ns of simulated time a
minute at tt. To shorten them the maximum step was raised to 10 ps, and ngspice stopped at 1.7 ns with a time
step too small. At 5 ps it stopped the same way at 227 ns, after three correct decisions (0x800 add, 0xC00
subtract, 0xA00 subtract). The acquisition run therefore keeps the 2 ps cap of the loop bench. At that cap it
ran through the search, the freeze and the pump's lock to its stop at 549 ns with no time-step failure (tt,
schematic, commit 06c9e68), in 5115 s of one core.
