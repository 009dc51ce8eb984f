# Ring: a hold that waited for ph5 stopped the slow ring

With the reference branch cut to its PMOS alone, the ring bench at ss stopped in its first sweep level (isum 370 uA, 575 ps a cycle): after the first sel window ph1 never rose again (ring bench, ss, schematic). The ring was so late that the window opened after the reference edge, so the injected edge followed the ring's own ph1 fall within a few tens of picoseconds and the ring's old edge never reached ph5. The hold keeps the ring branch off until sel is low and ph5 is low, and with ph5 high the ring could not make the ph1 fall that would bring ph5 low.

The reference branch again has a pull-down on ph1, two 2-fin devices gated by refd_inj and selh. It holds ph1 low in the window until the reference edge, which also replaces the keeper that the window needed, and when the reference falls during such a hold, refd_inj rises and pulls ph1 low, so the ring restarts within half a reference period. At 2 fins, against the 96 fins of the earlier branch, it slows the injected edge only a little.
