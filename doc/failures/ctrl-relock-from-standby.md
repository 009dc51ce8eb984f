# Relock from standby took microseconds

On a wake the logic restarted the ring and the pump from the kept code and the vctrl left on Cf, and relied on band tracking in lock for any drift of the ring. A long standby leaves vctrl at its leakage equilibrium (0.013 V at tt, 0.65 V at ss in the fits of the first three-corner loop), where the pump's UP source is nearly cut off, and 20 C moves the ring by 6.8 band steps at tt and 12.2 at ss against a fine range of ±3.2 and ±2.3 steps. Band tracking steps one band after two windows that agree, so it took 42 cycles to its first step and 27 to each after. The model bench, which then ran a Python copy of these rules, gave 7.94 µs at tt and 0.92 µs at ss, and at ff the loop did not settle.

The wake now presets vctrl to vmid and runs a short search from the kept code before the pump starts. One window is skipped while vctrl reaches vmid, and four decisions then move the code by 8, 4, 2 and 1 bands (no move on BYPASS), which covers ±15 bands and leaves the ring within one band of its target. The pump starts a cycle after the logic has seen a clr that left the divider after the last decision. Around the model with the parameters of the first three-corner loop, the pump started 65 cycles (0.26 µs) after the wake at all three corners, and the PFD error stayed within 5 ps from then on. With the parameters refitted on the pump bias change the model bench gave 0.264 µs at tt and 0.26 µs at ss. At ff band tracking walks the code after the pump starts, and no relock is reached (the note on the band walk at ff).
