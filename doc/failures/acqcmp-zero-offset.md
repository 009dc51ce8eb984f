# Comparator zero off the pump's balance point

With the 8-fin Schmitt triggers and 4-fin switches, the comparator driven by the PFD at zero phase error discharged its integrator by about 11 mV a cycle at tt, so a locked loop would have given SUB. Two effects add up. The comparator sees the PFD's up_b and dn, and the up_b low pulse was 1.7 ps narrower than the dn high pulse (up_b fell 4.4 ps after dn rose and rose 2.7 ps after dn fell). The switches' own edge behaviour added about as much again. The pump sees the same two signals, but its own switch behaviour nets a small UP instead, so the loop settles where the pump balances and the comparator must balance there too. Regular-Vt 2-fin switches next to the integrator halved the offset, and a 0.3 fF capacitor on mid_p, whose charge the node hands to the integrator once a cycle, moves the comparator's zero onto the pump's (about +0.6 mV in two cycles at tt, against -10 mV without it). The trim depends on the order of the PFD's edges, so it is checked at every corner by the pump bench.
