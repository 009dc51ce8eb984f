# Ring mux with its selects next to ph1

The second attempt at a mux whose blocked branch has no node on ph1 kept the mux's devices and moved both branches' select devices next to ph1, with the ring branch's PMOS select on the held window (selh). The runs were schematic, on the loop bench in band-only mode (free ring with the reference live) and on the skew bench at tt.

The order cost speed. With the data device next to ph1, the node between it and the select charged to the starve node's level while the branch was off and reached ph1 first when ph5 switched. Without that node the ring gave 3.26 GHz at code 187 at tt and 3.22 GHz at code 224 at ff, against 4.0 GHz before. A smaller load diode (232 fins for 320) brought tt back to code 166 but cut the ss gain from 174 to 109 MHz/V. Doubling the mux stage's own starve devices (112 and 34 fins) with the diode at 320 fins restored code 184 and 340 MHz/V at tt and code 198 and 179 MHz/V at ss.

The window then limited how late the ring could be. sel opens as ph1 falls, and refd_inj is gated by the window, so the injected edge can come no earlier than about 64 ps after ph1 falls, while the reference at lock comes 83 ps after it. With the ring 55 ps late refd_inj fell 23.6 ps after sel, so a late ring moved the injected edge. Opening the window as ph5 rises, a stage earlier, gave no count error on the divider bench at tt. But after a late first window the ring stopped for 2 ns, because the late ph5 edge merged into the injected wave, ph5 was low for only 12 ps before sel closed, and the hold waits for ph5 low. Releasing the hold also on ph4 low removed the stop, but its 24-fin gate slowed the ring to a 264 ps period at code 175.

fb could not follow such an edge either. A 12 ps low pulse on ph5 gave no full fb pulse from the NOR gate, and a fb held high by a keeper until the window's release gave 23 ps pulses that the PFD's input stage did not register. The skew bench stopped on its first trim at tt in every variant, so injection_slope and fb_slope were never measured.

Not repaired, and the earlier mux is kept. A repair needs a window that opens at least 50 ps ahead of the reference at lock without a gate on the ring's own path, and an fb that a ring edge merged into the injected wave still sets. The skew bench's sweep of the ring's own edge waits for it.
