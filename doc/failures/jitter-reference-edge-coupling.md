# The falling reference edge shifts the ring by an amount that depends on the ring's phase

In the kick bench at tt (code 176, vctrl 0.402 V), the ring's edges step at the reference's falling edge, about cycle 8 of 16. Between reference periods whose ring phase differed by 24.8 ps and 15.8 ps, that step changed by 3.1 ps and 2.2 ps, about 13 % of the difference. A kick window that spans the falling edge would take that change as part of the kick. The windows that measure each kick therefore end 0.15 of a ring cycle before the refd_inj crossing of the falling edge and restart 0.3 of a cycle after it. The coupling itself is the mechanism of finding 12 of the design review.
