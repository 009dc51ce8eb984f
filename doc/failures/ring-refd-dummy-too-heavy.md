# ring: refd fell 13 ps after refd_inj

The loaded path-skew bench at tt gave a skew of -24 ps between the feedback path (ph5 to fb) and the reference path (refd_inj to rpfd), which would shorten the period after injection by that much. refd fell 13 ps after refd_inj and with a 20 to 80 % fall time of 57 ps against 34 ps, so the matched NOR in the divider also took 11 ps longer than the fb gate. The dummy inverter on refd had the mux input sizes (96 fins each), and its private output switches much faster than ph1, so its gate-drain capacitance was doubled for the whole edge, while refd also carries the divider's NOR and a 1.0 fF route that refd_inj does not. The dummy is now 48 fins each. refd then falls within 1 ps of refd_inj, and the skew drops to about -3 ps at tt.
