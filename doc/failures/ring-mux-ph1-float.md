# Ring: ph1 floated through the window once the reference branch lost its pull-down

When the mux's reference branch was cut to its PMOS data device alone, nothing drove ph1 between the window opening and the reference edge. The window forces ring_n low while ph1 is still falling from the ring's own cycle, so ph1 stopped at 0.13 V and then crept up by about 10 mV in 200 ps (skew deck at tt, code 178, vctrl 0.402 V, schematic). The injected edge started 0.13 V above the ring's own edge, which the ring's NMOS holds at ground, and reached mid-supply 0.7 ps after refd_inj against 10.6 ps from ring_p to ph1 for the ring's own edge.

A keeper on ph1 that acts in every cycle was tried first. A 1-fin NMOS gated by ph2 was too weak to pull ph1 down before the reference edge, and a 2-fin super-low-Vt NMOS gated by an inverter of ph1 slowed the ring from 249 to 274 ps at code 176, so the ring ran late into windows that opened after the reference edge. The keeper now acts only in the window: a 1-fin NMOS gated by an inverter of ph1, in series with one gated by selh. It pulls ph1 to ground while both branches are off and lets go as the injected edge lifts ph1, and the ring's own cycles run without it.

The window keeper was later replaced by a 2-fin pull-down in the reference branch, which holds ph1 the same way and also ends a hold that no ring edge ends (note "Ring: a hold that waited for ph5 stopped the slow ring").
