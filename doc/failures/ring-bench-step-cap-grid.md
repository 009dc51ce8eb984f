# Ring bench: a 4 ps step cap against the 10 ps PWL grid

A step cap of 4 ps, tried to shorten the sweep, stopped the sweep transient at 35 ns with a time step too small on a divider input source. The PWL corners of the reference and the isum staircase sit on the 10 ps grid, and 10 ps is not a multiple of 4 ps. The cap is now 5 ps, which divides the grid and still gives about 36 points a cycle at the highest band.
