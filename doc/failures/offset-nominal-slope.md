# Offset bench at ff: the nominal case gave no charge slope

In the clean-clone run of `.ci/run` on commit f57c0bd the offset bench at ff stopped on its nominal case: "the cycles' PFD inputs lie too close together for a charge slope". The nominal case's trims align the PFD's input stages, and the seeds null the pump's charge along the nominal case's slope. With the fourth mux the first trim, from the free ring's period, already put the inputs within 0.3 ps of each other (+0.14, −0.24, −0.04, −0.01 and −0.00 ps), where the bench needs cycles at least 2 ps apart for a slope. With the earlier mux, charge carried from one cycle to the next spread them.

## Fix

The nominal case's first two alignment trims aim 3 ps to either side of aligned inputs, and the later ones align them as before, so its cycles span a slope whatever the first trim gives. Run at ff on the working tree that became commit 6356d00 (`signoff sim signoff/mdll.toml offset --corner ff`, schematic), the nominal case gives a slope of 14.1 µA and a static offset of +2.42 ps at zero net charge, and the seeds run on it.
