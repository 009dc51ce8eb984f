# Offset bench at ff: the nominal case gave no charge slope

In the clean-clone run of `.ci/run` on commit f57c0bd the offset bench at ff stopped on its nominal case: "the cycles' PFD inputs lie too close together for a charge slope". The nominal case's trims align the PFD's input stages, and the seeds null the pump's charge along the nominal case's slope. With the fourth mux the first trim, from the free ring's period, already put the inputs within 0.3 ps of each other (+0.14, −0.24, −0.04, −0.01 and −0.00 ps), where the bench needs cycles at least 2 ps apart for a slope. With the earlier mux, charge carried from one cycle to the next spread them.

## Fix

The nominal case's first two alignment trims aim 3 ps to either side of aligned inputs, and the later ones align them as before, so its cycles span a slope whatever the first trim gives. Run at ff on the working tree that became commit 6356d00 (`signoff sim signoff/mdll.toml offset --corner ff`, schematic), the nominal case gives a slope of 14.1 µA and a static offset of +2.42 ps at zero net charge, and the seeds run on it.

## Second failure, at ss

In the clean-clone run of `.ci/run` on commit d91796e the nominal case at ss stopped in the same way. Its first two trims aimed +3 and −3 ps, but the cycles lay at −0.36, −0.69, −1.95, −0.73 and −0.18 ps, a span of 1.77 ps against the 2 ps that the slope needs. At ss the cycle after a trim shows only part of the trim's step (a planned +4.5 ps moved the next cycle by +1.6 ps); why the response is slower there was not looked into. The seeds did not run. The run of f57c0bd, before the dither, had given a slope at ss.

The dither is now 6 ps to either side, three times the span the slope needs. Run on the working tree of the commit after d91796e (`signoff sim signoff/mdll.toml offset --corner tt,ss,ff`, schematic, stopped after the nominal cases), the cycles span 6.07, 4.44 and 6.44 ps. The nominal offsets are +1.24, +0.25 and +2.42 ps, with charge slopes of 58.2, 97.5 and 18.0 µA.
