# Ring: ph1 floated through the window once the reference branch lost its pull-down

When the mux's reference branch was cut to its PMOS data device alone, nothing drove ph1 between the window opening and the reference edge. The window forces ring_n low while ph1 is still falling from the ring's own cycle, so ph1 stopped at 0.13 V and then crept up by about 10 mV in 200 ps (skew deck at tt, code 178, vctrl 0.402 V, schematic). The injected edge started 0.13 V above the ring's own edge, which the ring's NMOS holds at ground, and reached mid-supply 0.7 ps after refd_inj against 10.6 ps from ring_p to ph1 for the ring's own edge.

A 1-fin NMOS gated by ph2 now holds ph1 low whenever it is low, and lets go one stage after ph1 rises. Both the ring's edge and the injected edge fight it for the same time, so it adds the same delay to both and leaves the injected edge independent of how long the window has been open.
