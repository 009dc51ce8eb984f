# div: the fb window latch left the loop's sweep deck without an operating point at ff

The divider's fb is a latch set by ph5's fall inside a window, fw, which opens with sel and closes as ph1 falls after sel has closed. fw is itself a latch of a 2-fin pmos on sel_b, a 2-fin nmos stack on sel_b and ck_b, and a pair of 1-fin keepers. In reset sel is low and ph1 is held high, so neither the set nor the clear path conducts and fw has two stable states.

The loop bench's band-only run at ff (`signoff sim signoff/mdll.toml loop --corner ff --at band_only=1`, schematic netlists of the rebuilt mux and divider) stopped before its first sweep. Dynamic and true gmin stepping and source stepping failed, the last with a singular matrix on the PFD's clear input, and the transient operating point from zero that the runner tries next stopped with a time step too small on iref. The same deck solved by dynamic gmin stepping with the earlier ring and divider. Swapping one cell at a time showed that either new cell alone was enough to lose the operating point: the earlier ring with the new divider failed, and so did the new ring with the earlier divider. fw drives clr through the clear pulse, so its free state also left the PFD's clear undecided.

## Fix

A 1-fin nmos on rst (Nfwrs) closes fw in reset, so fw, the fb latch behind it and clr each have one state while the divider is held. With it the same operating-point deck solves by dynamic gmin stepping with the earlier ring and with the new one, and the band-only run at ff went on to choose code 225 at vctrl 0.391 V (920 s for its sweeps). In operation rst is low and the device is off.
