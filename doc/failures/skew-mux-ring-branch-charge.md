# skew: the mux's ring branch adds charge to the injected edge

Once the two reference replicas matched and refd_inj fell like ph5, the mux part of the skew became the largest part at every corner: -5.44, -2.78 and -6.65 ps at tt, ss and ff (skew bench, schematic, commit e7b8a0f). The injected edge reaches ph1 earlier than the ring's own edge does in a free cycle, and the bench's cycles show the mux delay from refd_inj moving from 21 to 27 ps as ph5's edge moves from 5 ps after to 20 ps before the reference's at the PFD. In lock ph5 falls within a few picoseconds of refd_inj. During the window the ring branch's select device (Nmxrsp, gate sel) is off, but mx_ra, the node between it and Nmxrdp, still holds the level of mx_ps from before the window. When ph5 falls, Nmxrdp turns on and the charge of mx_ra (the junctions of two 96-fin devices) flows into ph1 on top of the reference branch's current. In a free cycle that charge is part of the ring branch's own edge, so the injected edge gets one such charge more than a free edge. mx_ra was not probed, and the tie below is what supports this reading.

A 16-fin NMOS that tied mx_ra to ph1 while selh was high was tried in a scratch copy of the ss skew deck. It removed the charge, but then ph5's fall coupled into ph1 through both the gate-source and gate-drain capacitance of Nmxrdp, and the mux part went to +2.8 ps. The tie was removed. Putting the select devices next to ph1 is the remaining structural option, which slowed the ring by 11 % when it was tried for finding 12.

A mux whose two branches have their own starve devices and their select devices next to ph1 would keep the idle branch's data device and internal node away from both ph1 and the active branch's supply. It has not been built or simulated.
