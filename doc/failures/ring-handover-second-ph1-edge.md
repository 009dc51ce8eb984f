# Ring: the handover after an early injection gave ph1 a second rising edge

With the gated replica stage and the divider that drives sel_b before ph5, every ring sweep with injection at tt stopped with injection cycles of 16 and 17 ring periods. In the skew bench's sweep (schematic, merged netlists before this repair), the window at sweep level 1 (isum 516 uA, about 2.1 GHz) opened at 33.821 ns while the reference had been high since 33.0 ns, so refd_inj fell as soon as sel_d rose and the mux raised ph1 at once. The reference branch had brought ph1 from 0.27 V to 0.42 V when sel closed at 33.946 ns, while ph5 was still high from the edge that had opened the window. The ring branch then pulled ph1 back to 0.34 V, below mid-rail, until ph5 fell, and ph1 crossed mid-rail a second time at 33.965 ns. The divider counted 16 periods, but the bench counted 17 rises of ph1 between the injected edges at 33.920 and 41.146 ns. Every window that opened on a high reference stalled ph1 near 0.45 V in the same way (62.69 and 90.88 ns in the same run), and at ff this is the fight that stopped the run.

The mux's reference PMOS and ring NMOS selects are now driven by selh_b, a complex gate that computes NOT(sel + selh AND ph5), with selh its inverse. selh_b falls one stage after sel opens and, after sel closes, stays low until ph5 has fallen, so the ring branch takes ph1 only when it agrees with the injected level. The reference NMOS select is on selh, so the reference branch drives ph1 both ways during the hold. When the injected rise swallows the short low pulse of ph1 (ph5 never falls), ph1 then follows the reference down when it falls and the ring restarts, where it would otherwise float high with ph5 high. The hold is cleared while en is low, which gives the operating point a single state. sel_d is one stage after selh_b, so the order of the gated replica (mux first, then sel_d) is kept. sel_b keeps the 192 fins of mux select load as a dummy inverter, and the 24 and 2 fins that the hold gate puts on ph5 are copied onto refd_inj and refd.

A version that armed the replica only while the reference was low, so that a window opened on a high reference waited for the next rising edge, made the ring wait up to a reference period. At ss (125 C) the divider opened no window after a wait of 3.9 ns at 97.2 ns in the sweep, and at tt sweep level 4 gave fewer than two injected edges, so it was dropped.
