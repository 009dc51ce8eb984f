# DAC range at the crossings of temperature and supply

The band rows were met at the three sign-off corners, but the free ring missed 4.0 GHz at code 255 at ff, 125 C, 0.735 V (3.835 GHz) and 2.0 GHz at code 0 at ss, −40 C, 0.665 V (2.080 GHz). So N = 16 could not lock at the first condition and N = 8 not at the second. The `bandends` bench on commit 8584f65 (signoff sim at tt, ss and ff, each at −40 and 125 C with 0.665 and 0.735 V, schematic) gave the figures below.

## Cause

The DAC's current hardly moves over the crossings. Code 0 gave 382 to 395 uA of isum and code 255 gave 1123 to 1196 uA, V-to-I included. The ring's frequency at a fixed current moves a great deal. In a starved stage both switches conduct while the input is between the thresholds, and the two starve currents cancel, so the output moves only once the input is within a threshold of the far rail. The delay then scales with vdd less the threshold over the starve current. A high supply, heat and fast devices lengthen it together, and a low supply, cold and slow devices shorten it together. An ideal current sweep of the free ring (reference live, scratch run of `frequency_sweep` on commit 8584f65) gave these frequencies.

| isum (uA) | 250 | 471 | 693 | 914 | 1136 | 1357 |
|---|---|---|---|---|---|---|
| ss, −40 C, 0.665 V (GHz) | 1.300 | 2.576 | 3.680 | 4.599 | 5.343 | 5.923 |
| tt, 25 C, 0.70 V (GHz) | 0.901 | 1.917 | 2.952 | 3.898 | 4.723 | 5.422 |
| ff, 125 C, 0.735 V (GHz) | 0.607 | 1.294 | 2.068 | 2.868 | 3.635 | 4.338 |

Each sign-off corner pairs conditions that move the ring in opposite directions (ss is hot at low supply, ff is cold at high supply), so the DAC's ends, set with 15 % margin at those corners, were judged where the spread cancels.

## Fix

The DAC's range was widened from a ratio of 3.04 (125 to 380 units of 3.08 uA) to 4.04 (84 to 339 units of 4.0 uA). The reference stack went from 13 to 10 fins against the 2-fin unit, and the base from 250 to 168 fins a device with its switch from 64 to 42 fins, half a fin a unit as in the bit switches. The ring, the V-to-I and the unit devices did not change, so the ring's current, gain and the pump's bias at 4.0 GHz stay as they were and only the code that gives 4.0 GHz moves.

| Condition (bandends, schematic) | fmin before (GHz) | fmin after (GHz) | fmax before (GHz) | fmax after (GHz) |
|---|---|---|---|---|
| tt, −40 C, 0.665 V | 1.858 | 1.594 | 5.360 | 5.896 |
| tt, −40 C, 0.735 V | 1.510 | 1.289 | 4.950 | 5.574 |
| tt, 125 C, 0.665 V | 1.436 | 1.205 | 4.502 | 4.866 |
| tt, 125 C, 0.735 V | 1.209 | 1.022 | 4.206 | 4.700 |
| ss, −40 C, 0.665 V | 2.080 | 1.780 | 5.425 | 5.785 |
| ss, −40 C, 0.735 V | 1.727 | 1.471 | 5.221 | 5.767 |
| ss, 125 C, 0.665 V | 1.632 | 1.337 | 4.458 | 4.643 |
| ss, 125 C, 0.735 V | 1.388 | 1.163 | 4.374 | 4.725 |
| ff, −40 C, 0.665 V | 1.624 | 1.393 | 5.046 | 5.651 |
| ff, −40 C, 0.735 V | 1.307 | 1.120 | 4.499 | 5.135 |
| ff, 125 C, 0.665 V | 1.246 | 1.055 | 4.280 | 4.780 |
| ff, 125 C, 0.735 V | 1.046 | 0.890 | 3.835 | 4.393 |

The "after" column is the run on commit b123f77. The worst ends are now 1.780 GHz (11 % below 2.0 GHz) and 4.393 GHz (10 % above 4.0 GHz). At ss, 125 C, 0.665 V code 255 gives 1207 uA where the other crossings give 1290 to 1378 uA, because the DAC's output stacks run short of headroom under the ring's load at the highest current. That compresses the top bands but leaves them rising.

The ring bench at the sign-off corners (signoff sim on the working tree of b123f77, schematic) gives bands of 1.295 to 5.396, 1.338 to 4.631 and 1.123 to 5.121 GHz at tt, ss and ff, an overlap of 384, 227 and 589 %, 174, 138 and 241 % over the mismatch seeds, and 4.0 GHz on codes 151, 176 and 179 (179, 194 and 216 before). The band step near 4.0 GHz grew by the unit's 1.30, so the fine range at ss is 3.66 band steps, below the plan's four, while the overlap row keeps a wide margin.
