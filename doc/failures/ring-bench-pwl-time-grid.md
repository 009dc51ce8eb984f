# Ring bench stops at PWL corners off the time step grid

The staircase and code-step transients stopped with "Timestep too small" and a step of 2.5e-24 s at a PWL corner, while ngspice still exited 0 in one case. Every failing corner lay at an odd picosecond with a maximum step of 2 ps. The corners of every PWL source and the stop time are now rounded to a 10 ps grid, and the bench checks the end time of every transient and the log for the message.
