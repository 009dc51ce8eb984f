# Ring: a window that opens on a high reference

The divider opens sel as ph1 falls in the armed cycle, and the mux then takes ph1 from the injected replica. In lock the window opens about 40 to 55 ps before the reference rises, so the replica is still high and the mux holds ph1 low until the edge. A ring slower than N times the reference reaches its window after the reference has risen. The replica then falls as soon as ref_gate rises, and the mux lifts ph1 within about 150 ps of its fall, before the ring's own wave has reached ph5. The ring bench's sweep and direct runs reach this case at most slow levels, and in the loop the band search reaches it from every slow band, where the window can open at any phase of the reference.

## What was seen

With every wire load doubled (`--at wscale=2`) the ring bench stops at ss and ff with injection cycles of 1 and 17 ring periods, not 16, so it gives no band figures there (make wireload on commit 6760db5). The sweep at ss was run again on commit 74ef492 (ring bench, schematic) and stopped with cycles of 1 ring period. Its first level (isum 370 uA, about 1.5 GHz) had a period near 650 ps, and ph1 swung only between 0.10 and 0.62 V.

A copy of the sweep deck, run to 12 ns with the window's nodes saved, shows the first failing window. At 10.966 ns sel opened while the reference had been high for 1.92 ns and was 34 ps from its fall. ref_gate rose at 10.98 ns, refd_inj fell to 0.10 V by 11.07 ns, and ph1 rose from 0.21 V to 0.42 V, which the divider took as the injected edge and which closed sel at 11.071 ns. ph5 was still high, so the hold kept the mux on the reference branch. The reference then fell, refd_inj rose again, and the reference branch pulled ph1 back to 0.21 V by 11.15 ns. sel opened a second time at 11.176 ns and closed at 11.202 ns as armed_b rose, with no ph1 rise inside it. The bench counted one ring period from the runt to that window. Windows that opened on a high reference far from its fall gave cycles of 16 periods in the same run, with ph1 lifted to the rail at once and the ring's wave cut short.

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

## Attempt 2

The repair is placed on ref_gate, the window's input to the injected replica, and not on the replica itself. ref_gate was OR(sel, sel_d). It is now also held low by ok, a latch that is set while the reference is low and cleared once the reference is high with the window shut. The open window holds ok set, so a reference edge that follows the opening is taken as before. A window that opens on a high reference finds ok cleared, so refd_inj stays high and the mux holds ph1 low. ok is set as the reference falls, ref_gate rises, and the mux injects on the next rising edge. The ring and the divider's armed state wait in the window for 2 to 4 ns.

The gate that drives open_b is now an OAI with a 32-fin device on ok below the two 16-fin sel devices, so that ref_gate rises from sel about as fast as before. ok is a NOR of ref_gate and rob2 followed by an inverter. rob2 is the output of the copy of outbuf's second stage behind refd, which already switched with the compared reference and drove nothing. The injected replica, its gate devices and its loads are unchanged, and ref_gate gains 6 fins of gate load on its 96.

The ring bench's direct runs now allow a whole reference period of waiting. At ss with doubled loads the runs at codes 0x7F and 0x80 first stopped with no whole injection cycle, because their first window opened 0.2 ns after a rising edge and waited until 9.2 ns. The sweep's level holds already allow it.

In the ring bench at ss with doubled loads every window held exactly one ph1 rise. Windows that opened up to 95 ps after the reference source began to rise still injected at once, because ok is cleared only after the compared replica and two stages behind it. Those opened 190 ps or more after it waited for the next edge. In that first band the mux behaves as on main, and no run here put a slow level's window in it. The window at 10.965 ns of the sweep, which gave the cycle of one period before, opened 35 ps before the reference fell, and ph1 stayed low until the next rising edge at 13.0 ns.

| Run (schematic, commit b24d3b3) | Figure | Attempt 2 | Main (74ef492) |
|---|---|---|---|
| ring bench, ss, wscale 2 | fmin / fmax (GHz) | 1.5634 / 4.2569 | stops |
| ring bench, ss, wscale 2 | overlap (%), code at 4.0 GHz | 286.26, 217 | stops |
| ring bench, ss, wscale 2 | worst sweep against direct run (%) | 0.137 | stops |
| ring bench, tt, wscale 1 | fmin / fmax (GHz) | 1.5240 / 4.8671 | 1.525 / 4.867 |
| ring bench, tt, wscale 1 | overlap (%), code at 4.0 GHz | 526.30, 179 | 526, 179 |
| ring bench, tt, wscale 1 | gain at 0.30 / 0.40 / 0.50 V (MHz/V) | 319.9 / 393.6 / 385.1 | 320 / 394 / 386 |
| ring bench, tt, wscale 1 | fine range (steps), tempco (ppm/C) | 6.40, −1002.7 | 6.39, −1003 |
| skew bench, tt | path skew (ps) | −6.86 | −6.83 |
| skew bench, tt | refbuf to mux / mux / div gate / PFD input (ps) | +0.78 / −6.24 / −1.39 / −0.01 | +0.81 / −6.16 / −1.43 / −0.04 |
| loop bench, tt, wscale 1 | static phase error (ps) | −5.611 | −5.56 |
| loop bench, tt, wscale 1 | reference spur (dBc) | −32.42 | −32.52 |
| loop bench, tt, wscale 1 | model agreement (%) | 7.28 | 6.49 |
| loop bench, tt, wscale 1 | settled vctrl (V), power (mW) | 0.3822, 1.342 | 0.382, 1.34 |

The main figures of the ring bench are from the clean-clone run of ef27f21, whose ring and bench code are those of 74ef492, those of the loop bench from its runs on 0d14263, whose circuits and loop bench are those of 74ef492, and those of the skew bench from a run of 74ef492's ring netlist on the same machine beside attempt 2. Both skew runs chose code 179, at vctrl 0.3993 V on main and 0.3966 V on attempt 2, because the four sweep levels read about 1 MHz apart. The figure comes from the cycle whose PFD inputs switch closest together, +1.1 ps apart on main and +1.7 ps on attempt 2, and near lock it moves by about −0.1 ps for each ps of that alignment. The 0.03 ps between the two figures is within that resolution.

The loop locked on code 178 as on main, and its start (−32.68, −23.92, −19.44, −14.42 and −10.77 ps from the first pumped edge) and settled vctrl match main's to within 0.1 ps and 1 mV. The window's errors lay between −0.28 and −0.42 ps. The loop moved by −0.05 ps, 0.10 dB and 0.79 points of agreement. A scratch copy of the skew deck with ref_gate saved shows where the injected path changed: ref_gate rises 9.6 ps after sel against 8.1 ps on main, because of the device in series with the sel devices and the 6 fins that ok's NOR adds to it. ref_gate crosses mid-supply 23 to 68 ps before the reference does and is at the rail by then in both, and refd_inj falls within 0.1 ps of main's delay from the reference in the aligned cycle.

Attempt 2 repairs the ring bench at ss with doubled loads and keeps the ring bench's figures at tt. Its path skew and loop figures lie within 0.1 ps and 0.1 dB of main's, with the skew figure 0.03 ps beyond main's.

## Attempt 3

The device in series with the sel devices went from 32 to 96 fins, and ok's NOR puts 2 and 1 fins on ref_gate instead of 4 and 2, with the inverter that drives ok at 12 and 8 fins. In the same scratch skew deck ref_gate then rises 8.6 ps after sel, 0.5 ps behind main. ok is cleared a little later after a rising edge, so the band of windows that still inject at once is wider. At ss with doubled loads it reached 191 ps after the reference source began to rise, in the direct run at code 0x80 (3.23 GHz) and the run at 145 C, and a window at 207 ps waited. The run at code 0x80 carried that edge, with one ph1 rise in the window and cycles of 16 periods. At tt a window at 132 ps in the run at 45 C injected at once, where attempt 2 made it wait for the next edge.

| Run (schematic, commit 866ba0d) | Figure | Attempt 3 | Main |
|---|---|---|---|
| ring bench, ss, wscale 2 | fmin / fmax (GHz) | 1.5634 / 4.2569 | stops |
| ring bench, ss, wscale 2 | overlap (%), code at 4.0 GHz | 286.26, 217 | stops |
| ring bench, tt, wscale 1 | fmin / fmax (GHz) | 1.5240 / 4.8671 | 1.525 / 4.867 |
| ring bench, tt, wscale 1 | overlap (%), code at 4.0 GHz | 526.34, 179 | 526, 179 |
| ring bench, tt, wscale 1 | gain at 0.30 / 0.40 / 0.50 V (MHz/V) | 319.9 / 393.6 / 385.1 | 320 / 394 / 386 |
| ring bench, tt, wscale 1 | fine range (steps), tempco (ppm/C) | 6.40, −1005.9 | 6.39, −1003 |
| skew bench, tt | path skew (ps) | −6.83 | −6.83 |
| skew bench, tt | refbuf to mux / mux / div gate / PFD input (ps) | +0.79 / −6.21 / −1.40 / −0.02 | +0.81 / −6.16 / −1.43 / −0.04 |
| loop bench, tt, wscale 1 | static phase error (ps) | −5.573 | −5.56 |
| loop bench, tt, wscale 1 | reference spur (dBc) | −32.49 | −32.52 |
| loop bench, tt, wscale 1 | model agreement (%) | 7.353 | 6.49 |
| loop bench, tt, wscale 1 | settled vctrl (V), power (mW) | 0.3823, 1.342 | 0.382, 1.34 |

The tempco moved because the run at 45 C now holds a second injection cycle. Its first cycle reads 3.9205 GHz as on main and in attempt 2. Its second window is that one, and the cycle after it reads 3.9195 GHz. On main the run ended before the window after that cycle opened, so the cycle was not counted, and in attempt 2 the window waited for the next edge and the run ended inside it.

The loop locked on code 178 with the same start as attempt 2 and main, and its window's errors lay between −0.28 and −0.45 ps. The static phase error and the spur are within 0.02 ps and 0.03 dB of main's. The model agreement reads 7.353 % against 6.49 % on main and 7.28 % in attempt 2, with the transistor samples within 0.07 ps of main's published start. The model step's in-situ run opened every window within 23 ps of the reference source's edge, where ok is already set and the latch does not act, so the difference was not traced to the window, and main's loop bench was not run again on this machine to compare.

The ring bench at ff with doubled loads then ran to its end on commit 866ba0d, with 1.2735 to 4.3815 GHz, an overlap of 790.41 %, code 225 at 4.0 GHz and a worst disagreement of 0.333 % between sweep and direct runs (attempt 1 gave 1.274 to 4.365 GHz). Every window held one ph1 rise. The sweep and the direct runs at codes 0x7F, 0x80 and 0xC0 stopped at the 5 ps cap with a time step too small on ref_in, 75 to 130 ps after the reference fell inside a window that was waiting, as ok set and ref_gate rose, and ran to their ends at 2.5 ps (runs_at_half_step = 4). This is the step control's failure on fast window edges at ff that the note on the sweep's window step at ff describes, met at one more event. It costs CPU: the bench took 13.2 minutes of CPU at ff at a load of 3 to 4, against 6.6 minutes at ss with doubled loads and 7.0 at tt at a load of 6 to 14.

The skew bench at ss on commit 866ba0d gives −3.39 ps (refbuf to mux +1.09, mux −3.01, div gate −1.31, PFD input −0.15 ps) at code 194 and 0.4150 V, against −3.44 ps (+1.06, −3.07, −1.29, −0.14 ps) on main in the clean-clone run of ef27f21 and −3.26 ps with the bench's own band on 25caa8e. ref_gate's later rise therefore costs nothing at ss that the bench can resolve.

Attempt 3 is the repair proposed. It was not run on the ring bench at ss and ff with the stated loads, nor on the skew bench at ff, nor on the div, pfdsign, model or loop benches at ss and ff. In the band search a window that waits for the next edge holds fb high from the opening until the window closes, so the PFD sees the ring late for up to a reference period, which is the sign the search needs. The pfdsign bench judges that case and was not run.
