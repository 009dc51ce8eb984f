# div: clr was a runt at ss and did not clear the PFD

The PFD is reset in two ways. When both rpfd and fb have fired, its own NOR of bref and bfb raises setn. After every sel window the divider's clr pulse raises setn as well, so that a state left by a window without a matching edge pair is dropped. In a normal window rpfd and fb both fire inside the window and the own reset has cleared the PFD before clr arrives, so clr does no work there.

A window that opens after the reference edge is the exception. In a deck of the PFD sign bench at ss (schematic, codes 137 then 255 at 0.40 V) with clr, dly, setn and the PFD's reset saved, fb rose at 5.765 ns and paired with the earlier rpfd. rpfd rose again at 6.150 ns, still inside that window, and set UP. clr followed the window, but it peaked at 0.43 V on a 0.665 V supply. clr_b fell only to 0.16 V, setn rose to 0.21 V and the PFD's reset never fired, so UP stayed high from 6.18 ns until the next fb at 10.83 ns.

The clr pulse came from a NOR of sel and an RC-delayed copy of sel_b, whose output drove the PFD's clear inverter, 0.5 fF of logic input and the wire directly. The delayed node turns the NOR's series pmos off about 30 ps after sel falls. At ss the 2-fin rvt stack could not charge that load to the supply in that time, and the pulse was cut short at its peak. This did not depend on the window's width, because dly was already at vss when sel fell.

## Fix

The NOR now drives only a 1-fin inverter and its wire, and a 3-fin and 2-fin inverter drives clr. With the NOR's output this light it crosses the inverter threshold well before dly closes it, and the output stage restores the swing. In the same deck at ss clr now reaches 0.67 V and is 95 ps wide at half the supply, setn rises, the PFD's reset fires at 6.31 ns and UP falls at 6.33 ns.

## Coverage

In the PFD sign bench at ss the window that left UP high lies before the band step, so it was not a judged cycle. The bench gave 0 wrong-sign cycles at ss before the fix as well (schematic, ring with the injection changes), with net DN minus UP of −867, −440, −37 and then 374 to 408 ps. The runt therefore had no judged cycle to spoil in that run, but it would hold UP for a whole reference period after any window that closes on a reference edge it did not compare. After the fix the PFD sign bench and the divider bench give the figures below (schematic). The clr width is read at half the supply from the divider bench's own waveforms, in all four of its cases.

| Run (schematic) | Corner | Figures |
|---|---|---|
| PFD sign bench | ss | wrong_sign_cycles 0, fast_net_ps 147.7 |
| PFD sign bench | tt | wrong_sign_cycles 0, fast_net_ps 260.3 |
| PFD sign bench | ff | wrong_sign_cycles 0, fast_net_ps 222.5 |
| Divider bench | ss | count_errors 0, sel_open_margin_ps 39.3, sel_close_margin_ps 31.4, clr 95.5 ps wide, peak 0.68 V |
| Divider bench | tt | count_errors 0, sel_open_margin_ps 48.5, sel_close_margin_ps 24.2, clr 69 ps wide, peak 0.72 V |
| Divider bench | ff | count_errors 0, sel_open_margin_ps 54.1, sel_close_margin_ps 19.1, clr 48 ps wide, peak 0.76 V |
