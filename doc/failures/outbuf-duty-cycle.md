# Output duty cycle under threshold mismatch

outbuf is a chain of four inverters on ph5 that drives the 20 fF output load. Its first stage (4 and 3 fins) is copied on refd and refd_inj inside the ring, so ph5 and both reference replicas carry the same load. The `outbuf` bench runs the timing core free at the band that gives 4.0 GHz, with the divider held in reset and the reference still, and takes the duty cycle of clk_out and ph5 at half the supply over two whole periods after 0.45 ns. Each of the ten seeds of 30 mV per root fin is first run at the nominal band, and where its ring is more than 1 % off 4.0 GHz its band and vctrl are found again from the nominal band table scaled by its measured frequency. The stretch row asks for 48 to 52 % on the worst seed.

## What was seen

Bench runs on commit 1718f9b (schematic, wscale 1, one ngspice run at a time):

| Corner | clk_out, nominal (%) | clk_out, seeds (%) | ph5, nominal (%) | ph5, seeds (%) | Printed duty_pct | CPU (s), band + seeds |
|---|---|---|---|---|---|---|
| tt | 47.47 | 45.45 to 49.73 | 47.85 | 46.75 to 49.35 | 45.45 | 108 + 149 |
| ss | 48.76 | 46.50 to 50.73 | 49.33 | 48.67 to 50.31 | 46.50 | 98 + 128 |
| ff | 47.04 | 45.07 to 49.45 | 47.10 | 45.50 to 49.17 | 45.07 | 108 + 150 |

The machine's load was 7 to 15 on eight cores during these runs. Seed 6 gives the worst clk_out and seed 5 the worst ph5 at every corner. The seeds spread clk_out over 4.3, 4.2 and 4.4 % at tt, ss and ff, more than the 4 % that the row allows, so no fixed offset of the nominal can bring every seed inside it.

## Cause

The nominal miss is the ring's own. ph5's high time is the sum of the mux's fall, stage 2's rise, stage 3's fall, stage 4's rise and stage 5's fall, and its low time the sum of the other five delays. The table gives each stage's share of the difference, from the bench's nominal deck with every ring phase saved (same commit, runs outside the bench).

| Stage | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 1, injection mux | −6.48 | −0.86 | −10.11 |
| 2 | −5.15 | −7.73 | −3.40 |
| 3 | +2.61 | +5.96 | +1.11 |
| 4 | −2.38 | −4.65 | −1.20 |
| 5 | +0.64 | +3.95 | −0.91 |
| High less low time of ph5 | −10.76 | −3.33 | −14.51 |

At tt ph1 rises 27.6 ps after ph5 falls and falls 21.1 ps after ph5 rises. The mux's pull-up (the starve pair, the select device and the data device in series) is slower than its pull-down, and its slow ph1 rise also slows stage 2's fall. The mux's share changes with the corner far more than the other stages' (ss runs at 125 C and ff at −40 C), and a fixed skew in outbuf cannot follow it. outbuf itself takes −0.38, −0.57 and −0.06 % off the nominal.

The seed spread comes from outbuf's first stage as much as from the ring. ph5's edges take 62 to 71 ps from 10 to 90 % at every corner, 8 to 10 mV a ps on average. A trip point of the 4-fin and 3-fin inverter off by its sigma of about 11 mV (computed from the stated mismatch) moves the rising and the falling crossing in opposite directions, about 2.5 ps on the high time, or 1 % of the period. Over the ten seeds, clk_out less ph5 has a sigma of 1.01, 1.18 and 0.90 % at tt, ss and ff, and ph5 alone 0.85, 0.59 and 1.13 %. At tt, seeds 3, 6 and 1 were run again with the threshold shift kept on some of outbuf's devices only (scratch copies of the seeded netlist).

| Shifted devices of outbuf | Seed 3 (%) | Seed 6 (%) | Seed 1 (%) |
|---|---|---|---|
| every device | −1.99 | −1.68 | +1.00 |
| first stage only | −1.71 | −1.42 | +0.75 |
| stages 2 to 4 only | +0.34 | +0.13 | −0.24 |
| none | −0.18 | −0.24 | +0.06 |

The figures are clk_out's duty cycle less ph5's. The first stage cannot grow without a larger load on ph5 and on both reference replicas, which are the ring's.

## Attempt 1 of 3: a skewed second stage

The second stage went from 8 and 6 fins to 10 and 4, keeping 14 fins in all as in the stage's copies on refd and refd_inj. The weak pull-down slows out_2's fall and lifts its trip point, so clk_out falls later and rises sooner. Bench runs on commit 83c32d4 (schematic, wscale 1, load 15 to 19), when the bench still took four periods and retargeted a seed more than 0.5 % off 4.0 GHz. On the unchanged buffer those settings gave the same nominal figures and the same worst seeds within 0.01 % (commit 7e18f67), at 280 to 370 s of CPU a corner.

| Corner | clk_out, nominal (%) | clk_out, seeds (%) | Printed duty_pct | CPU (s), band + seeds |
|---|---|---|---|---|
| tt | 49.77 | 47.72 to 51.98 | 47.72 | 115 + 212 |
| ss | 51.83 | 49.51 to 53.75 | 53.75 | 108 + 168 |
| ff | 48.86 | 46.85 to 51.23 | 46.85 | 112 + 225 |

The stage moved the nominal by +2.30, +3.07 and +1.83 % at tt, ss and ff, while the seeds need about +2.4, +1.4 and +2.7 % to be centred. A stage at 9 and 5 fins moved the nominal by +1.05, +1.40 and +0.83 % (nominal runs only, scratch copies), which leaves tt and ff further off. The attempt misses the row at every corner and was backed out.

## Not fixed

A fixed buffer cannot meet the row, because the seeds alone spread wider than the row and the ring's offset changes with the corner. Two repairs remain. A duty-cycle corrector in outbuf can compare clk_out, averaged by a resistor and a capacitor, against half the supply from a resistor divider and set the skew of one stage through an integrator. It removes the ring's offset and the first stage's mismatch together, but its own input offset must stay under about 3.5 mV (0.5 %), which needs input devices of about 150 fins each (computed), and the bench must then run until the corrector has settled. The other repair is in the ring, outside the output buffer: a mux pull-up as strong as its pull-down, and a larger outbuf first stage with the copies on refd and refd_inj enlarged to match.
