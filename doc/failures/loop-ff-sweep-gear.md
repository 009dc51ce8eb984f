# Loop bench at ff: the live band sweep stops at a reference edge

In the clean-clone run of `.ci/run` on commit f57c0bd the loop bench at ff stopped before its loop deck, so lock, static phase error, spur, the settled vctrl and the model comparison had no figure at ff and the sign-off failed. The band search's centre sweep around code 181 (the whole top level, the divider and PFD held in reset, vctrl and the code lines from sources, the reference live) stopped with a time step too small at 25.0 ns. Run again at half the step cap (1.25 ps) it stopped at 13.0 ns. Both times are the first corner of a reference edge's ramp, and a copy of the reference delayed by 3 ps stopped at 13.003 ns, so the stop follows the reference's corner and not the step cap (scratch runs of the stopped deck, schematic).

## Cause

The trapezoidal rule rings at the breakpoint that the reference's ramp sets while the free ring's own edge is moving the replica stage at the same moment; ngspice then cuts the step without end.

## Fix

A live sweep that stops with a time step too small runs once more with Gear integration, in files of its own, so the stopped deck and its log are kept. The scratch run of the same deck with Gear integration reached its end and gave 3.9887, 3.9422, 4.0396, 3.9746 and 4.0045 GHz for code 181 at 0.40, 0.30 and 0.50 V and codes 180 and 182 at 0.40 V, in line with the trapezoidal sweeps of codes 172, 178 and 184 (3.8689, 3.9588 and 4.0440 GHz). The sweep only chooses the band; the loop deck keeps the trapezoidal rule. The band search also starts from the ring bench's codes at 4.0 GHz (152 and 174 at tt and ss, and at ff 182, which the sweep with Gear integration found nearer than 181), so tt and ff no longer need a coarse sweep.
