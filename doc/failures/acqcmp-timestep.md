# acqcmp bench stops with timestep too small at pulse corners

Runs of the comparator with ideal PWL or PULSE inputs stopped at random pulse corners with "Timestep too small" while every node was quiet, and whether a run failed depended on the exact maximum step (1 and 2 ps failed, 1.5 and 3 ps passed). Raising abstol to 1e-10 alone, or adding rshunt alone, cleared some cases but not all. The bench now uses trap with abstol=1e-10, rshunt=1e12 and a maximum step of 1.9 ps, which completed every run of the design sweep and the bench deck. The closed loop may meet the same failure and should use the same options.
