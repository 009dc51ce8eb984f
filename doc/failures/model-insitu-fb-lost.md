# model fit: the in-situ run lost fb, once by its start and once by the circuit

The phase-step fit's in-situ run (ring, DAC, V-to-I, divider, PFD and buffers at code 178 and 0.382 V at tt, vctrl held, the divider released at 1.1 ns) saw 11 reference and 4 feedback edges. Its waveforms show two separate causes.

The first is the bench's. Before injection takes hold the divider's window follows the free ring, which runs about 40 to 70 ps a reference cycle faster than the reference, because the injected ring also carries the mux's delay. The first window opened 104 ps after rpfd, and the next ones at +65, +26, −14 and −50 ps. fb stayed below 0.15 V in each, since no injection took place, and the ring was injected only once the window opened 82 ps ahead of rpfd, at the sixth edge. A window that opened 61 ps ahead did not inject. Moving the divider's release cannot mend this, because the window moves only by whole ring periods with it. The run is now preceded by a probe up to the first window (about 7 ns), and the reference is moved so that the first window opens 110 ps ahead of rpfd. At tt that put the first injected edge at edge 1 and the PFD error within 0.4 ps of its settled value from edge 2.

The second is the circuit's. Once the ring is injected, the window opens from the ring about 90 ps ahead of the ring's own edge and closes about 18 ps after rpfd, on the reference. fb is the NOR of ph5 and sel_b, so it forms only while the ring's own edge comes before the window closes. At the loop's own operating point the PFD error is about +12 ps, fb peaks at 0.5 V of 0.7 V, and the cycle after a 40 ps late reference step (the ring's own edge 10 to 20 ps later than settled) peaked at 0.26 V with no fb edge. Nothing in the divider is changed here. The memory run therefore holds the ring early. It lengthens the reference period by 30 ps (50 and 10 ps on later attempts) at the code and vctrl where the ring locks, and steps the reference 20 ps each way at the faster of the two gain levels. A run that still loses fb fails with the cause read from the waveforms (no window at the edge, a window that opened after rpfd, or fb's peak with the window open).

Where the ring's own edge falls changes the figures. At tt the run at code 186 and 0.40 V, which put the ring 75 ps early, gave m = −0.080 and d = −0.008, and the run at code 178 and 0.382 V with the ring 18 ps early gave m = −0.264 and d = 0.066. The model bench's earlier aim of 2 % fast therefore measured a ring far from lock, and both fits now take the lock code and the lengthened period.

At ff both the probe and the memory run stopped at the first injected edge with a 5 ps step cap ("timestep too small" at ref_in), so a stopped memory run is made once more at 2 ps, the divider bench's cap. The ff fit then took 903 s of CPU against 751 s at tt.
