# The falling reference edge shifts the ring by an amount that depends on the ring's phase

In the kick bench at tt, the ring's edges after the reference's falling edge (about cycle 8 of 16) move by 2.2 to 3.1 ps, and the move changes by about 10 % of any shift the ring carries at that time. A kick window that spans the falling edge would take that change as part of the kick. The windows that measure each kick therefore end 0.15 of a ring cycle before the refd_inj crossing of the falling edge and restart 0.3 of a cycle after it. The coupling itself is the mechanism of design review finding 12.
