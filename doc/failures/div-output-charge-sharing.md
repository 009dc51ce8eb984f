# div: a counter output lost its level while its clock was low

With the fifth counter stage that was tried for the top bit of the divide word, the divider at ss (125 C) never opened sel at N = 8. q3 fell from 0.665 V to 0.49 V at the moment its clock q2 fell, and stayed there. In each TSPC output stage the data device (gate b) sits next to q and the clock device below it. When the clock falls, b precharges high and connects q to the internal node o, which the last evaluation left at vss, so q shares its charge with o. q3 clocked the fifth stage, whose precharge device then half conducted and pulled its output low, and the count went wrong. Moving the clock device next to q isolates q while the clock is low, but then a rising q must also charge o, and the N = 16 carry at ss no longer fitted in a 4.0 GHz cycle, so that order was not kept. The fifth stage was removed for its ripple time (see the note on the top bit of the divide word). q3 now drives only the compare, where a half level at 0.49 V still passes, as the divider bench shows at every corner.
