# Model bench: the bias start-up stops at the DAC's turn-on at ff with doubled wire loads

The model bench's bias deck (fit/bias.sp) starts from zero with uic, ramps the supply in 1 ns and runs to 300 ns under a 0.2 ns step cap. The supply source has a corner every 5 ps through the ramp and the nanosecond after it, which holds the step at 5 ps there. With every wire load doubled it stopped at ff (−40 C, 0.735 V) with "timestep too small" at node iref, 2.90 ns into the run (`--at wscale=2`, commit 6760db5).

The corners end before the DAC has turned on. Iref charges the gates of the DAC's reference line from zero, and at ff iref is still at 0.29 V when the corners end at 2 ns, 0.40 V at 3.9 ns, and settles at 0.467 V by about 9 ns. At 2.5 ns the DAC's current comes on, and isum falls by 90 mV and vbn rises by 75 mV within 0.4 ns. That edge fell under the 0.2 ns cap, and at doubled loads Newton failed on it. At ff with the present loads the same edge passed under the same cap, so that run had no margin either.

The supply now has a corner every 25 ps from 2 to 20 ns as well, which holds the step at 25 ps until the bias has settled at every corner, and the logic levels take a plain 1 ns ramp with the same values as before. A start-up that settles after the corners end fails the fit, because its turn-on then ran under the 0.2 ns cap.

| Run (bias deck alone, schematic) | Start-up | vctrl at the end | CPU |
|---|---|---|---|
| ff, the earlier deck | 8.33 ns | 0.4200 V | 13 s |
| ff, wscale 2, the earlier deck | stopped at 2.90 ns | | 9 s |
| ff | 8.33 ns | 0.4200 V | 23 s |
| ff, wscale 2 | 8.35 ns | 0.4200 V | 23 s |
| tt | 8.85 ns | 0.4000 V | 20 s |
| tt, wscale 2 | 8.87 ns | 0.4000 V | 21 s |
| ss | 10.05 ns | 0.3811 V | 21 s |
| ss, wscale 2 | 10.08 ns | 0.3811 V | 21 s |

The decks of these runs were written by the fit's own code (the earlier deck from commit 7725dea, the present one from commit ce247a7) around the cells' netlist of a sign-off run, which is the same at every corner. A deck with 5 ps corners through 20 ns also ran at ff with doubled loads (8.35 ns) but took 67 s. The whole model bench at ff with doubled loads (commit 923a4e0) then ran to its end with a start-up of 8.35 ns, 6.86 MHz of bandwidth, 4.61 dB of peaking, a relock of 0.268 µs and a cold lock of 0.728 µs, in 573 s of CPU for its fit.
