# Ring: a replica stage held low glitched ph1 when sel opened

The first repair of the reference level held refd_inj low outside the sel window, with a starved NOR of ref_inj and sel_b. In the ring bench with the reference live, windows that opened while the reference was low gave injection cycles of 1 and 17 ring periods. When sel_b fell, the mux's reference PMOS path saw refd_inj still low and pulled ph1 high before the NOR had raised refd_inj, so ph1 pulsed, sel closed and the divider counted the pulse as a cycle.

refd_inj is now held high outside the window, which is the state the mux expects while it waits for the reference, so opening the window cannot move ph1. The gate input of the replica NAND is sel delayed by two inverters (sel_d). When the window closes, sel turns the mux's reference pair off before sel_d lets refd_inj rise, and when it opens, the mux already holds ph1 low before the replica follows the reference.
