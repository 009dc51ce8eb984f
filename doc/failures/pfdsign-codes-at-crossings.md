# pfdsign codes at slow and cold

The pfdsign bench takes its slow and fast codes from a table kept for each corner at its own temperature and supply. At ss and −40 C the ring runs faster than at ss and 125 C, so code 137 gave 16 ring cycles in 3.852 ns, inside a reference period, and the case lost its slow ring (make crossings on commit 1edcae3). This was a fault of the bench, not of the PFD. Where the table's codes do not give a slow and a fast ring, the bench now places two new codes from the frequencies measured at the table's codes and runs the case again, judging only the second run. At ss and −40 C that chose codes 81 and 175, whose rings took 4.697 and 3.477 ns, and no cycle had the wrong sign (signoff sim on commit 7725dea with this change).
