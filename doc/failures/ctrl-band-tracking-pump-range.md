# Band tracking dithers when the pump has no current at the end of vctrl's range

In the logic bench's temperature ramp, run around the loop model with its made-up example parameters in place of fitted ones, lock was lost on the way down to -40 C and never regained.
The comparator fires only when the PFD error exceeds its dead band of T over eight cycles (5.4 ps a cycle with T = 43 ps), and the pump holds the error below that until the V-to-I converter runs out of gain.
The first band step therefore came with vctrl at 0.05 V, where the example parameters give the pump no current at all.
After the step the ring was slow, the pump could not raise vctrl, and the next two windows stepped the code back, so the code alternated between two bands every 27 cycles while leakage pulled vctrl to 0 V.
On the way up to 125 C the band steps alone then moved the frequency, with vctrl pinned at 0 V and the error just under the dead band, and the code ended nine bands above the one that centres vctrl.
The logic follows its rules here, and no change was made to it. With a scratch copy of the same parameters in which UP keeps its current down to 0 V and DN up to 0.6 V, the same case tracked the whole ramp and both 5 % supply steps and ended in lock.
Tracking therefore needs a pump that can still move vctrl back into the lock window from the point where the first step fires, which the fitted pump currents must show.
