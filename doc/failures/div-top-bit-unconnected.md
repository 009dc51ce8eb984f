# div: the top bit of the divide word was not connected

The divider has a 4-bit ripple down counter that is loaded with 14 in the sel window and arms when its state is the complement of n3..n0, so it divides by n3..n0 modulo 16. The n4 port reached no device, and every deck tied n0 to n3 low, so only N = 16 was run, and the word 10000 that gives N = 16 behaved as 00000.

A fifth counter stage clocked by q3, with n4 in the compare, was tried first and failed at ss (125 C) with 4.0 GHz clocks at N = 16. The arming state 01111 follows 10000, so the carry ripples through all five stages. The ripple took 340 ps from the clock edge to the arming NAND against a 250 ps ring period, and sel never opened. The four-stage ripple of the same transition fits.

Inside the range of 8 to 16 the four low bits already select a unique arming state, so the fifth stage was removed. n4 now gates the low bits of the compare (a NAND of each bit with the inverted n4, and an inverter after it), so a word with n4 set divides by 16 whatever its low bits, and words from 8 to 15 divide by themselves. The gating is static and sits outside the counter's timing path. The divider bench runs N = 8, 12 and 16 at every corner.
