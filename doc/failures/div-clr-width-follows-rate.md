# div: clr width followed the ring rate

The first clr pulse was made by a NOR of sel and an RC-delayed copy of sel_b, with 40 kΩ and 1 fF. At ss the pulse was 58 ps wide at a 4.0 GHz ring rate but only 39 ps at 4.6 GHz. The delay node never settled low during the short sel pulse (five stage delays, about 108 ps at 4.6 GHz), so it started the next charge part of the way up and crossed the gate threshold early. A 1-fin NMOS now empties the delay capacitor while sel is high, so every pulse starts from vss. With 36 kΩ the width is 41 ps at ff, 60 ps at tt and 82 ps at ss, inside the 30 to 100 ps window at every rate tried.
