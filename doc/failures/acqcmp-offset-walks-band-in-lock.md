# acqcmp: SUB fires in lock, so band tracking walks the code

The model bench at tt (schematic netlists of commit 5a7de6f) fits the comparator with real PFD pulses. Its integrator sees the phase error plus an input offset of −2.98 ps a cycle (net DN), and it trips SUB at 30.5 ps and ADD at 32.8 ps of net error. The pump's charge is zero at a PFD error of −1.07 ps, so the locked loop sits at about −1.04 ps. In a window of 8 cycles the integrator then falls by 32.2 ps, past the SUB threshold, and SUB fires in every window while the loop is locked.

Band tracking takes two such windows as a ring at the end of its range and steps the code down. The pump raises vctrl to make up for it, SUB fires again, and the walk stops only when vctrl reaches 0.70 V, where the pump's UP current is gone. In the model, relock after a −20 C change at tt takes 4.04 us with 15 band steps against the 0.4 us row, and after +20 C it takes 0.33 us but also ends with vctrl at the rail. A later run on commit 69189e2, whose fit differs by a few tenths of a percent in the ring, gave 7.96 us after +20 C with the code moving 69 times, so the walk is not a small error but a loop of its own.

The cause is the gap of about 2 ps a cycle between the comparator's zero and the pump's zero, against a dead band of only 3.8 ps a cycle (T/8). The comparator's zero comes from the PFD's pulse asymmetry and the mismatch of its charge and discharge currents, and the pump's from its own UP/DN balance. No fix is made here. The comparator and the pump must agree on zero to well within T/8, or band tracking in lock must need a larger error than the search does.
