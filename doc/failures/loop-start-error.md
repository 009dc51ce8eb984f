# Loop start error beyond its aim

The loop bench sets vctrl at the start from its band sweep, so that the first PFD error is −30 ps. With the sweeps at a 5 ps step cap and the loop at 2.5 ps, the first errors were −46.5, −43.1 and −44.6 ps at tt, ss and ff. Trap's step moves the ring's frequency, so the sweeps now run at the loop's own cap, and the nearest code at tt moved from 188 to 187.

At tt that run still started at −60.3 ps. The sweep put 4.0 GHz at 0.395 V on code 187 with a gain of 340 MHz/V, and the bench started at 0.484 V, but the loop then settled at 0.375 V. The injected ring in the loop runs about 7 MHz faster than the free ring of the sweep, with the reference live in both. The start sat 0.109 V above the loop's own lock point, about 39 MHz or 39 ps of N·δ, and the PFD read 1.5 times that, because the injected edge and fb follow the ring's own edge (design review, "Review of the loop at three corners"). The start error then decayed by about 0.73 a cycle (−60.3, −44.0, −28.3, −20.9, −15.0 ps), so 15 ps of it was left at the step.

Not repaired. The start can be aimed from the PFD error of the injected ring itself, two sweep points with the divider released, once the mux repair makes that error N·δ.
