# Offset bench: a seed's ring far from the nominal band

The offset bench runs the reference paths, the ring, the divider, the PFD, one pump and the comparator open loop with vctrl held, and trims vctrl after each injected cycle. Its first build kept the nominal band (code 179 at 0.3993 V at tt) for every mismatch seed. With seed 1 the ring ran at 3.804 GHz there, 4.9 % slow, so its own edge came about 200 ps late each reference cycle. fb was never formed, the PFD's input stages gave no edge in the cycle, and the `meas` of the last edge kept one from an earlier cycle. The first trim read −3.99 ns of alignment and drove vctrl to −6.39 V (signoff sim at tt, schematic, on the first build before its commit).

Mismatch moves the ring's frequency by more than its fine range, so in the loop the band search would choose another code. Each seed's ring now runs for one reference cycle at the nominal band, its frequency is read from 12 free periods before the divider's first window, and a guess of the code comes from the nominal f(isum) table scaled by that frequency. The ring is run at the guess too, and the code is interpolated between the two runs. A scaled table alone put seed 1 at ss on code 229 from 194, where the ring then ran 3 % fast, because mismatch moves the bias currents as well as f(isum). The first trim of every run sets the ring's own period from the same 12 periods before any trim reads the PFD, because a ring late enough to lose fb gives the alignment trims nothing to read.

The 14 periods that an earlier build read after 1.6 ns reached the divider's first window, where the ring waits for the reference. At ff seed 1 that read 3.818 GHz at code 216 and 3.739 GHz at code 233, so the code search failed, and at tt seed 2 it gave code 240, where the first trim drove vctrl to 1.01 V.

Trimming each seed towards zero net pump charge along a slope taken from its two cycles before failed too. On seed 1 at tt that secant read 20 µA where the nominal case has 54 µA, because the injected edge carries part of the previous cycle's error into the next. The trim that followed moved vctrl by −52 mV, the ring lost fb again and the bench failed. Half the nominal case's slope, so that a trim which overshoots still brackets zero charge, ran all ten seeds at tt (commit a2d120a) but failed seed 1 at ff: its trims swung between the 15 ps limits, and at 0.3664 V the ring lost fb. The seeds now trim along the nominal case's own slope, and every trim after the first is held within 10 ps of PFD error.

At ss, seed 1 on code 207 lost fb in the first measured cycle (commit b698579), because the ring had waited for the first injected edge and the injected edge carried part of that wait into the next cycle. Its net charge, all UP, still steered the trim the right way, and the three cycles after it had fb. A cycle without fb is now left out of the figures.
