# skew bench: the figure followed the open-loop ring's phase

The skew bench runs the ring open loop at the band's vctrl with injection every reference cycle. In one tt run the figure read -6.0, -0.4 and -2.8 ps in three consecutive cycles. The ring's own ph5 edge fell 8 ps after, then 24 ps and 14 ps before, the injected reference edge, and the mux's delay from refd_inj moved from 21.4 to 28.5 ps with it, because ph5 and ph1 couple through the 96-fin devices of the mux's ring input. The fb gate's delay moved by 3 ps the same way. In lock the PFD's two input stages switch together, so the bench now trims vctrl after each of the first injected cycles and takes the figure where the two input stages switch within 2 ps of each other, or interpolates between the cycles on either side. A trim by the full step that the band's oscillator gain gives overshot by a factor of 2 to 5, so each trim takes a third of it.
