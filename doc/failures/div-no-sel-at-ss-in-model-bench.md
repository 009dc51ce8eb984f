# div: sel never opens at ss in the model bench's in-situ run

The model bench runs refbuf, ring, DAC, V-to-I, div, pfd and outbuf as in the top level, with the live reference, N = 16 and rst_b released 1.5 ns after the start, to read the PFD error under injection. At tt fb appears about four reference cycles after the release. At ss (schematic netlists of commit 36daaf2) sel stayed below 15 mV and clr never rose over 33 ns at codes 0xC5, 0xD4 and 0xE3, and over 22 ns at code 0xBD, whose free-running ring runs at about 4.0 GHz. The ring itself ran normally. The cause was not found. The closed loop at ss, whose divider is released by the sequencer after four reference cycles of reset, did run the divider.

Without an in-situ reading the model at ss takes the free-running ring unchanged, so its lock point lacks the correction for injection (the in-situ ring ran 0.19 % faster than the free-running table at tt), and the bench names its run "with no injection correction of the ring" and exits with an error. The divider is being reworked, and the model bench re-fits from whatever netlist it is given.
