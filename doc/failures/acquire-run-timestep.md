# Acquisition run stopped with a time step too small

The first runs of the transistor loop from code 0x800 (`make acquire`) took 8 to 11 ns of simulated time a
minute, so the search and the pump's lock (about 1 us) need close to two hours on one core. To shorten it the
maximum step was raised to 10 ps, and ngspice stopped at 1.7 ns with a time step too small. At 5 ps it stopped
the same way at 227 ns, after three correct decisions (0x800 add, 0xC00 subtract, 0xA00 subtract, towards the
4.0 GHz word 0x940). The closed-loop bench, at 2 ps, has run to its end at every corner where its operating
point converged. The acquisition run therefore keeps the 2 ps step of the loop bench and needs a session of its
own. The stop that ends it 100 ns after the pump is enabled stays, so it does not simulate past the lock.
