# Ring bench: the sweep stopped as a window opened at the top level at ff

With the sweep's level holds shortened to what one whole injection cycle needs, the sweep at ff (-40 C) stopped at 100.752 ns of 108.87 ns with a time step too small, reported on ref_in. This is the top level (1.234 mA, about 4.6 GHz), and the step cap was 5 ps.

sel opened at 100.735 ns while the reference had been low since 99.05 ns, so the mux was to hold ph1 low until the reference rose at 101.0 ns. ph5 was still high from the ring's own edge, so the ring branch and the reference branch both wanted ph1 low, and ph1 stood at 0.22 V. There was no contention and no floating node. The fast edges of sel and sel_d kicked the mux's shared PMOS source (mx_ps) to 0.827 V and refd_inj to 0.770 V, 92 and 35 mV above the 0.735 V supply, and ref_in and ref_inj stayed within 10 mV of ground. The step collapsed 17 ps after sel opened, so this is a failure of the step control during that coupling, not a circuit event.

The same deck with a 2.5 ps cap runs to its end, but the rerun costs about 7 minutes of CPU at ff, in the ring bench and in every bench that takes its bands. The level holds are therefore back at their earlier length, which gives two injection cycles at most levels and a sweep deck that ran to its end at ff at the 5 ps cap. A sweep or direct run that still stops with injection is run once more at half the step cap, which divides the 10 ps grid of the PWL corners. Only when that run stops as well is it run with sel closed, and the bench then fails. The bench prints how many runs needed the finer cap (runs_at_half_step) and how many were run with sel closed (runs_with_sel_closed).

The direct run at code 0xFF at ff stops in the same way, 14 ps after its second window opens on a low reference at 8.634 ns, and runs to its end at 2.5 ps. Its frequency then carries a finer step than the sweep's. The 5 ps cap reads the top levels slow (4.6342 GHz at 1.234 mA against 4.6540 GHz at 2.5 ps, 0.43 %), so that check reads -0.475 % at ff, close to the 0.5 % limit, where the codes measured at 5 ps on both sides agree within 0.15 %.
