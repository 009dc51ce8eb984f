# Ring: the gated copies of stage 5 fought each other at ph1

In the first build of the mux whose ring branch is driven by gated copies of stage 5 (ring_p, a NAND of ph4 and selh_b, and ring_n, a NOR of ph4 and selh), both copies were starved on both edges like a ring stage. ring_n fell 9 ps after ring_p, and ring_p rose 12 ps after ring_n, so on each ph1 edge the ring branch's PMOS and NMOS conducted together until the slower copy switched. The rising ph1 also pushed ring_n up through the gate-drain capacitance of Nmxrdn, which delayed it further. The mux took 44 ps from ring_p to ph1 against 25 ps for the old mux from ph5, and the ring ran at 263 ps against 250 ps at the same code and vctrl (skew deck at tt, schematic).

Each copy is now starved only on the edge that turns its mux device on, which is the edge that carries the ring's timing. The edge that turns the device off is driven straight from the rail, so the device is off before the other one turns on. ring_n now falls 22 ps before ring_p, ring_p rises 22 ps before ring_n, ring_p falls within 1.1 ps of ph5, and the ring runs at 241 ps. The unstarved devices also hold the idle gate firmly through the window.
