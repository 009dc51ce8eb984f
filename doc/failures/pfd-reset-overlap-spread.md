# PFD reset overlap spread too far over corners

The first PFD reset path (NOR2 of the flop outputs, two delay inverters, a NOR3 with rst and clr, an inverter, then the flops) gave a reset overlap of 53 ps at tt and 77 ps at ss. Even with no delay inverters the loop took 41, 60 and 30 ps. Gate delay on this kit spreads by a factor of 1.76 (super-low Vt) to 1.96 (regular Vt) between ss and ff, while the 15 to 25 ps window allows only 1.67. The loop was cut to three stages (NOR of the dynamic nodes, first flop node, dynamic node) with low-Vt devices, and rst and clr were merged into that NOR. The remaining delay is an ideal resistor of 10.5k driving the reset gates, which spreads only with rscale and gate capacitance. With the pump and comparator loads the overlap is now 19.3 ps at tt, 23.1 ps at ss and 15.6 ps at ff. Driving comparator loads alone it is 19.5, 24.8 and 15.5 ps, so the margin at each end is under 1 ps.
