# Ring mux: own branches, selects next to ph1 and a tie on the reference branch

The earlier mux shared one starve pair between its ring and reference branches and put its select devices on the starve side. Between the ring branch's select (Nmxrsp, gate sel) and its data device (Nmxrdp, gate ph5) the node mx_ra kept the level of the starve node through the window and was lifted further as sel rose. When the ring's own ph5 fell inside the window, Nmxrdp passed that charge into ph1 on top of the reference branch's current, so the injected edge came early. At ss, −40 C and 0.665 V the skew bench gave −8.35 ps (refbuf to mux +0.65, mux −7.68, div gate −1.93, PFD input +0.62 ps; signoff sim on commit bd60d4d, schematic), a spur near −29.6 dBc by 20 log10(f0 e). That bench could not run there before, because the operating point of its isum sweep failed at both ends of the sweep (see below).

## Fix

Each branch has its own starve pair (128 and 38 fins for the ring branch, 140 and 48 for the reference branch, against 56 and 17 in a stage) and its selects next to ph1, so a blocked branch has no node that reaches ph1. The ring branch's select is still driven by sel and the other three by the held window, as before. The reference branch's node mi_pa sits between two devices that are both off outside the window, so a 2-fin device gated by refd_inj holds it at vss until the reference edge, which matches the ring branch, whose node follows a low ph1 through its select. The refd dummy went from 48 to 72 fins, because the data devices now present their gates to refd_inj and ph5 without ph1's swing on their drains.

## Steps

Every step was run as scratch netlists on the circuits of commit 65ee969 or later with the ring replaced (skew bench, schematic; figures in ps).

| Step | Corner | skew_ps | refbuf_mux | mux | div_gate |
|---|---|---|---|---|---|
| own branches, 48-fin dummy, no tie | tt | +4.02 | +4.19 | −1.02 | +1.02 |
| own branches, 48-fin dummy, no tie | ss | +2.79 | +3.32 | −0.10 | −0.14 |
| 76-fin dummy, no tie | tt | −4.11 | −0.71 | −1.24 | −1.97 |
| ties to vss through selh_b and refd_inj, 62 fins | tt / ss / ff / ss −40 C 0.665 V | +2.58 / +1.73 / +3.57 / +3.63 | | +0.02 / +0.73 / −0.38 / +0.63 | |
| the same, 70 fins | tt / ss / ff / ss −40 C 0.665 V | +0.31 / −0.27 / +1.23 / +1.03 | | | |
| the same, 74 fins | tt / ss / ff / ss −40 C 0.665 V | −0.81 / −1.27 / +0.06 / −0.30 | | | |
| no tie, 72 fins | tt / ss / ff / ss −40 C 0.665 V | −2.95 / −3.59 / −1.82 / −3.69 | | −1.21 / −0.41 / −1.38 / −1.72 | |
| mi_pa tied to ph1, 72 fins | tt / ss / ff / ss −40 C 0.665 V | −3.21 / −2.43 / −2.65 / −3.07 | | −2.13 / −0.07 / −2.91 / −2.09 | |
| one tie to vss gated by refd_inj, 72 fins | tt / ss / ff / ss −40 C 0.665 V | −0.48 / −0.45 / +0.45 / −0.42 | +0.97 / +0.96 / +1.52 / +0.82 | +0.21 / +1.22 / +0.02 / −0.02 | −1.51 / −2.46 / −1.08 / −1.20 |

Without a tie, mi_pa floats outside the window and charges through leakage, and the injected edge follows it. Tied to ph1 through a 2-fin device, mi_pa lags ph1's fall and still gives charge to ph1 as the window opens. The two-device tie to vss (gated by selh_b and refd_inj) lets selh_b's fall kick mi_pa below vss inside the window.

With any tie to vss, the tempco run of the ring bench at ff and −20 C found no operating point. Newton, gmin and source stepping and the runner's transient operating point from zero all ended in NaN, with the DAC beside the ring; without the DAC, or without the tie, the same deck solved. The deck solves at once with abstol 1e-10 A and vntol 1e-5 V, so the runner now reruns a transient deck whose operating point failed twice with those tolerances, and says so in its log. At ff and −40 C several transients stopped with a time step too small at the window's opening, where selh, ref_gate and refd_inj switch together, and ran at half the step cap, as the ring bench already allows. The band-ends bench stopped at its very last time point (9.4 ns) at ff, −40 C and 0.665 V, and now also runs a stopped deck again at half the step cap.

## Results with the final mux

Loop bench (signoff sim, schematic): at ss the loop locked with a static phase error of −0.63 ps and a spur of −53.9 dBc, at ff +4.02 ps and −35.3 dBc, and at tt, on the same mux with a two-device tie, +1.30 ps and −44.8 dBc. Before, these were −3.05 / −6.14 / −5.56 ps at ss / ff / tt. The window's PFD errors are +0.65, −1.34 and +0.01 ps. The ring bench at ff gives bands of 1.228 to 5.042 GHz with three of its runs at half the step cap, and the div and pfdsign benches give no count error and no wrong-sign cycle at tt, ss and ff. Figures of the whole sign-off are in the README.

## Isum sweep at ss and −40 C

The ring's isum sweep ran from 0.15 to 0.65 V with the DAC, the ring and eleven V-to-I copies in one deck. At ss, −40 C and 0.665 V the operating point at 0.15 V failed from scratch, and so did one at 0.65 V, where a V-to-I copy in deep subthreshold left the matrix singular. The sweep now starts at 0.40 V and runs out to 0.12 V and to 50 mV below the supply (at most 0.64 V), each step from its neighbour, and the DAC is swept in its own deck. On the old mux this gave the skew figure above. At ss the ring bench's band ends moved by 0.03 % and its least overlap from 227 to 236 % (signoff sim on the circuits of commit b123f77).
