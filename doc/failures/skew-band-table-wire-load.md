# Skew bench: a band table that did not follow the wire loads

The skew bench took its DAC code, starting vctrl and oscillator gain at each corner from a table copied from the ring bench's sweep. With every wire load doubled (`--at wscale=2`, run on commit 6760db5) the ring runs about 3.5 % slower at each code, and the ring bench's code for 4.0 GHz at tt moved from 178 to 191. At the table's code the first injected cycle left the PFD inputs a whole reference period apart (−4109 ps at tt), the first trim drove vctrl to −6.9 V, and the bench failed at every corner on its lock-window check. The table had to be refreshed by hand after every change to the ring, the DAC or the V-to-I as well.

The bench now finds its own band at the run's corner and settings. The DAC and V-to-I currents of every code come from the ring bench's dc run against the ring's isum load, and f(isum) comes from the upper four of the ring bench's seven sweep levels. The lower levels are swept only when the lowest of those four is not at least 3 % below 4.0 GHz. The levels are the ring bench's own, so both benches interpolate f(isum) in the same way wherever 4.0 GHz lies between two of the upper levels. A sweep that has to be run with sel closed fails the bench, because its frequencies carry no injection. A trim that leaves the 0.30 to 0.50 V lock window still fails the bench.

| Run (skew bench, schematic) | Code | vctrl for 4.0 GHz | Gain | Path skew | CPU, band and skew deck |
|---|---|---|---|---|---|
| tt | 179 | 0.3993 V | 390 MHz/V | −6.83 ps | 115 s and 100 s |
| ss | 194 | 0.4138 V | 193 MHz/V | −3.26 ps | 95 s and 81 s |
| ff | 216 | 0.4050 V | 535 MHz/V | −7.30 ps | 110 s and 96 s |
| tt, wscale 2 | 191 | 0.4108 V | 371 MHz/V | −7.57 ps | 115 s and 100 s |
| ss, wscale 2 | 217 | 0.3990 V | 167 MHz/V | −3.80 ps | 104 s and 90 s |
| ff, wscale 2 | 225 | 0.3968 V | 517 MHz/V | −7.97 ps | 200 s and 104 s |

With the stated loads the figures were −6.83, −3.44 and −7.23 ps at tt, ss and ff in the CI run of ef27f21, with the table's codes 178, 194 and 215 and starting vctrl of 0.4021, 0.3871 and 0.4085 V. The full seven-level sweep of the ring bench, run on the same netlists outside the bench, gives the same bands as the four upper levels (code 194 at 0.4144 V at ss, 216 at 0.4052 V at ff), so the table's ss and ff entries no longer followed the ring bench's own method. The figure is read from the injected cycle whose PFD inputs switch closest together, within 2 ps, and near lock it moves by about −0.1 ps for each ps of that alignment. A different starting vctrl lands a different cycle there: at ss the cycle whose fb input switches 0.7 ps early reads −3.26 ps and the one 1.0 ps late reads −3.43 ps in the same run, so the difference from the CI figures at ss and ff is within that resolution.

At tt with doubled loads the code is the one that the ring bench chose in its own run. At ff with doubled loads the sweep stopped at the 5 ps cap as a window opened at its third level, as the ring bench's sweep does at ff, and its rerun at 2.5 ps doubled the band's cost. The runs at tt and those with doubled loads were made on commit 96fe93e, and those at ss and ff with the stated loads on commit 25caa8e, whose bench code differs only in a comment. The CPU figures are for two runs side by side on eight cores at a load of 4 to 7.
