# Ring: a window that opens on a high reference

The divider opens sel as ph1 falls in the armed cycle, and the mux then takes ph1 from the injected replica. In lock the window opens 40 to 50 ps before the reference rises, so the replica is still high and the mux holds ph1 low until the edge. A ring slower than N times the reference reaches its window after the reference has risen. The replica then falls as soon as ref_gate rises, and the mux lifts ph1 within about 100 ps of its fall, before the ring's own wave has reached ph5. The ring bench's sweep and direct runs reach this case at every slow level, and in the loop the band search reaches it from every slow band, where the window can open at any phase of the reference.

## What was seen

With every wire load doubled (`--at wscale=2`) the ring bench stops at ss and ff with injection cycles of 1 and 17 ring periods, not 16, so it gives no band figures there (make wireload on commit 6760db5). The sweep at ss was run again on commit 74ef492 (ring bench, schematic) and stopped with cycles of 1 ring period. Its first level (isum 370 uA, about 1.5 GHz) had a period near 650 ps, and ph1 swung only between 0.10 and 0.62 V.

At 10.966 ns sel opened while the reference had been high for 1.92 ns and was 34 ps from its fall. ref_gate rose at 10.98 ns, refd_inj fell to 0.10 V by 11.07 ns, and ph1 rose from 0.21 V to 0.42 V, which the divider took as the injected edge and which closed sel at 11.071 ns. ph5 was still high, so the hold kept the mux on the reference branch. The reference then fell, refd_inj rose again, and the reference branch pulled ph1 back to 0.21 V by 11.15 ns. sel opened a second time at 11.176 ns and closed at 11.202 ns as armed_b rose, with no ph1 rise inside it. The bench counted one ring period from the runt to that window. Windows that opened on a high reference far from its fall gave cycles of 16 periods in the same run, with ph1 lifted to the rail at once and the ring's wave cut short.

This is a circuit fault, not a fault of the bench. A window that opens on a high reference gives ph1 a pulse that the ring cannot carry, and the mux's handover then depends on where the reference edge falls.

## Attempt 1 (failed)

A delay line of eight inverters and a latch gave the injected replica a third NAND input, so that a window that opened on a high reference waited for the next rising edge of the reference. The ring bench then waited a whole reference period in such a window, and it ran at ss and ff with doubled loads. The latch and its delay line added load and delay to the injected path, and the loop at tt with the stated loads moved away from its figures on main.

| Run (schematic) | Figure | Attempt 1 | Main |
|---|---|---|---|
| ring bench, ss, wscale 2 | fmin / fmax (GHz) | 1.563 / 4.256 | stops |
| ring bench, ff, wscale 2 | fmin / fmax (GHz) | 1.274 / 4.365 | stops |
| loop bench, tt, wscale 1 | static phase error (ps) | −9.46 | −5.56 |
| loop bench, tt, wscale 1 | reference spur (dBc) | −28.07 | −32.52 |
| loop bench, tt, wscale 1 | model agreement (%) | 20.79 | 6.49 |
| loop bench, tt, wscale 1 | settled vctrl (V) | 0.374 | 0.382 |

The loop runs of attempt 1 were made on commit a29461e and those of main on commit 0d14263. The attempt was not merged, and its branch is no longer in the repository. The path skew budget is 1.5 ps, and the mux's charge on mx_ra already gives about −6 ps of it, so a repair must leave the injected reference path's load and delay as they are.
