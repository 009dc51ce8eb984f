# skew: the injected replica waited for the sel window at ss

At ss the skew bench read +14.0 ps, of which +17.8 ps was the injected replica against the compared one. The injected replica stage was a starved NAND of ref_inj and sel_d. In lock ph1 fell only 55 ps before ref_inj rose, and the divider's sel chain with the two inverters after it (selh_b, sel_d) took about 65 ps, so sel_d crossed mid-supply 5.5 to 9.4 ps after ref_inj in every injected cycle. The injected edge was timed by sel_d, with a 58 ps fall time, and not by the reference.

The NAND's gate input is now ref_gate, which is sel OR sel_d through a NOR and an inverter in the ring. It rises two small stages after sel, about 10 ps before the reference edge at ss, and falls only after sel_d has fallen, so refd_inj still rises only after the mux has let go of it. sel_d now drives only the NOR. refd_inj moves only inside the window, as finding 12 requires.

A latch that raised the gate while the reference was low, so that the gate did not depend on the window at all, was tried first and dropped. In the ring sweep at tt (isum 795 uA, ring slower than the reference) the reference rose before the window, refd_inj fell outside it, and when the window opened the reference branch drove ph1 high before ph1 had finished falling. ph5 then never went low, the hold kept selh_b low, and the ring stopped for 1.5 ns until the reference fell, so the band sweep stopped with a frequency that was not monotonic in isum. The gate has to wait for sel, which is asserted only once ph1 is low.

With the gate opened from sel, a scratch ss run still put the injected replica 3.2 ps behind the compared one. The gate device sat below the input device, so between windows rpi_nx was charged high through Nrpin while the reference was high, and had to be emptied through the starve pair when ref_gate rose, just before the edge, while rpp_nx in the compared stage stayed low. The gate device is now on the output in both stages (Nrping, Nrppng), so both internal nodes are charged from the output before the edge.

Both replicas then fell in 55 ps (20 to 80 %) against 39 ps for ph5 at ss, and the fb gate on ph5 ran 6 ps ahead of the rpfd gate on refd. Their starve pairs are now 80 and 24 fins against a ring stage's 56 and 17, and the three nodes fall in 39 to 43 ps at tt and ss. The skew bench (schematic, commit e7b8a0f) gives the replica part as +0.83, +1.03 and +1.10 ps and the divider gate part as -1.87, -1.47 and -1.77 ps at tt, ss and ff.
