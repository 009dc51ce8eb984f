# acqcmp: ADD in lock, no SUB at one band step, and T off by more than 30 % over mismatch seeds

The comparator bench drives one PFD, one pump held at 0.4 V and acqcmp through two nominal refbufs, with the ring bias at the isum of 4.0 GHz, and runs three windows of eight reference cycles on each of ten seeds of threshold mismatch (30 mV per root fin). The windows are zero phase error, fb one band step (5.6 ps) early and fb one band step late, and they must give BYPASS, SUB and ADD (neither SUB nor BYPASS). T is the trigger's distance from the cleared level over the integrator's gain, read on both sides and held to ±30 % of 2.154 ps a cycle (0.5/1.3 band step).

## What was seen

`signoff sim signoff/mdll.toml comparator` on commit 8e8c05c, schematic, Ctrim 0.3 fF:

| Corner | Wrong decisions | Lock gives ADD | fb early gives BYPASS | Worst T error (%) |
|---|---|---|---|---|
| tt | 5 | seeds 3, 8, 9 | seeds 8, 9 | 70.1 (ADD, seed 10) |
| ss | 9 | seeds 1, 3, 5, 6, 8, 9 | seeds 3, 8, 9 | 76.4 (ADD, seed 8) |
| ff | 1 | seed 8 | none | 34.7 (ADD, seed 8) |

Without mismatch the bench's deck gives BYPASS in lock at tt and ff, but the integrator rises by 39.6 mV (tt) and 38.3 mV (ff) over the eight cycles, while the ADD trigger sits 40 to 55 mV above the cleared level. At ss the nominal lock window gives ADD in its fifth cycle.

## Cause

The comparator's zero is off the PFD's zero. Ctrim on mid_p hands the integrator a fixed charge every cycle, and its 0.3 fF was set for the PFD before its repair. With the balanced PFD it over-corrects: without mismatch the integrator rises by about 5 mV a cycle at zero error at every corner, which is about 2.5 ps a cycle of phase error on the ADD side. Mismatch spreads that drift by about ±20 mV over a window (from −29 to +49 mV over the seeds), so the lock window tips into ADD on several seeds. The same drift works against fb early, and seeds whose SUB trip lies far below the cleared level do not fire within the window (seed 9 at tt fell by 71 mV without firing).

T itself spreads with the trip points of the two Schmitt triggers and the vmid replica, all 8-fin devices (10.6 mV each). The trip distances are about 47 mV (ADD) and 68 mV (SUB) at tt without mismatch, so a shift of 10 to 15 mV is 15 to 30 % of T. This part is not a trim: T within ±30 % on ten seeds needs the threshold devices about four times wider, or a wider window with a proportionally larger integrator swing.

## Fix

Attempt 1 of 3: Ctrim from 0.3 to 0.15 fF, which centres the zero. Without mismatch the integrator then moves by +6.4, +5.2 and +3.2 mV over the lock window at tt, ss and ff, and over the seeds its drift at zero error lies between −57 and +21 mV. The same bench with Ctrim of 0.15 fF (schematic, bench as on commit 8e8c05c):

| Corner | Wrong decisions | Worst T error (%) |
|---|---|---|
| tt | 0 | 63.7 (ADD, seed 10) |
| ss | 1 (lock gives ADD on seed 8) | 85.2 (ADD, seed 8) |
| ff | 0 | 43.4 (ADD, seed 8) |

The remaining wrong decision is a threshold fault. On seed 8 at ss the ADD trigger fires about 5 mV above the cleared level, so the lock window trips in its fifth cycle and fb one band step late trips within its first. T is not fixed. Ctrim also sets the zero that the loop's lock detection and band search see, so the loop bench moves with it and has not been rerun.
