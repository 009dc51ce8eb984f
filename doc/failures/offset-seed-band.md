# Offset bench: a seed's ring far from the nominal band

The offset bench runs the reference paths, the ring, the divider, the PFD, one pump and the comparator open loop with vctrl held, and trims vctrl after each injected cycle. Its first build kept the nominal band (code 179 at 0.3993 V at tt) for every mismatch seed. With seed 1 the ring ran at 3.804 GHz there, 4.9 % slow, so its own edge came about 200 ps late each reference cycle. fb was never formed, the PFD's input stages gave no edge in the cycle, and the `meas` of the last edge kept one from an earlier cycle. The first trim read −3.99 ns of alignment and drove vctrl to −6.39 V (signoff sim at tt, schematic, worktree before its first commit).

Mismatch moves the ring's frequency by more than its fine range, so in the loop the band search would choose another code. The bench now runs each seed for one reference cycle at the nominal band, reads the ring's period from the 14 periods after the first injected edge, scales the nominal f(isum) table by the ratio to 4.0 GHz and takes the seed's band from it. Seed 1 then runs on code 196 at 0.4172 V. The first trim of every run also sets the ring's own period from the same 14 periods before any trim reads the PFD, because a ring late enough to lose fb gives the alignment trims nothing to read.

The next build trimmed each seed towards zero net pump charge along a charge slope taken from the two cycles before. On seed 1 that secant read 20 µA where the nominal case has 54 µA, because the injected edge carries part of the previous cycle's error into the next. The trim that followed moved vctrl by −52 mV, the ring lost fb again and the bench failed. Trims are now held within 15 ps of PFD error, and a secant is used only where the two cycles' PFD inputs lie at least 3 ps apart and it lies within 0.2 to 2 times the nominal case's slope. Otherwise the nominal slope is used.
