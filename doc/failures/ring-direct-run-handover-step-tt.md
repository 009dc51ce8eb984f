# Ring bench: the direct run at code 0x3F stopped at the handover at tt

In the clean-clone run of commit 744f053 the ring bench's direct run at code 0x3F (`ring_direct1`, about 2.47 GHz) stopped at 6.870 ns of 7.84 ns with a time step too small, reported on node iref of the DAC. The same deck with the current netlists stops at the same time point. The run had a 10 ps step cap, because slow codes were then run at 10 ps.

The stop falls in the handover of the first window. sel opened at 6.72 ns while the reference had been high since 5.05 ns, so refd_inj fell and the mux's reference branch raised ph1 at once. sel closed at 6.855 ns. At the stop ph5 had fallen to 0.19 V, selh_b was rising through 0.29 V as the hold released, refd_inj stood at 0.06 V and ph1 was at 0.43 V and rising. Both branches of the mux were driving ph1 high, so there was no contention and no floating node. iref stayed at 0.4908 V through the whole window. The stop is a failure of the step control at the 10 ps cap, not a circuit event.

Every direct run has used the 5 ps cap since the note "ring bench: direct runs at slow codes stop at ff", and the same deck runs to its end with it. The direct runs now measure a whole injection cycle, so a handover like this one is part of every direct run at every corner, and a run that stops still fails the bench after its rerun with sel closed.
