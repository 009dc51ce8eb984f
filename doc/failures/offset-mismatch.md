# Static phase error under threshold mismatch

The offset bench gives the loop's static offset for the nominal circuit and ten fixed seeds of threshold mismatch (30 mV per root fin on every device). It runs the reference paths, the ring with its mux, the divider's fb gate, the PFD and one pump with the comparator beside it, open loop with vctrl held and trimmed cycle by cycle, and reads the injected period error where the pump's net charge is zero. Each seed runs on the band that its own ring needs for 4.0 GHz.

## What was seen

| Case (tt, commit a2d120a, schematic) | Static offset (ps) | PFD error at zero charge (ps) | Charge slope (µA) | Code |
|---|---|---|---|---|
| nominal | −6.49 | +0.71 | 54.6 | 179 |
| seed 1 | −11.96 | +10.84 | 39.3 | 197 |
| seed 2 | −0.66 | −5.40 | 45.7 | 181 |
| seed 3 | −9.57 | +2.14 | 112.1 | 165 |
| seed 4 | −7.23 | +3.13 | 40.5 | 173 |
| seed 5 | −7.77 | +0.94 | 39.5 | 176 |
| seed 6 | −4.18 | −2.38 | 20.4 | 187 |
| seed 7 | −6.26 | +1.34 | 48.9 | 186 |
| seed 8 | −7.37 | +1.35 | 62.5 | 180 |
| seed 9 | −3.58 | −0.72 | 80.5 | 193 |
| seed 10 | −12.61 | +5.37 | 20.1 | 178 |

The worst seed at tt gives −12.61 ps and a reference spur of −25.95 dBc against ±5 ps and −32 dBc. The nominal case already misses at −6.49 ps.

| Corner (schematic) | Nominal (ps) | Seeds 1 to 10 (ps) | Worst (ps) | Spur of the worst (dBc) |
|---|---|---|---|---|
| tt, commit a2d120a | −6.49 | −11.96, −0.66, −9.57, −7.23, −7.77, −4.18, −6.26, −7.37, −3.58, −12.61 | −12.61 | −25.95 |
| ss, commit 955e71f | −2.48 | −0.45, −0.22, −6.87, −2.18, −9.55, −3.30, −4.42, −7.00, +2.44, −5.79 | −9.55 | −28.36 |
| ff, commit d599571 | −7.61 | none, +1.68, −9.98, −18.81, −1.53, none, −6.18, −2.78, −5.14, none | none | none |

## Cause

The static offset is the injected path's skew against the compared path, less the PFD error at which the pump's net charge is zero. The nominal skew is set by the charge that the mux's ring branch holds on mx_ra (the path-skew notes). Under mismatch the pump's balance point moves from +0.7 ps to between −5.4 and +10.8 ps at tt, and the charge slope through the PFD spreads from 20 to 112 µA against 55 µA nominal, so one side of the pump is several times weaker than the other in some seeds. The path part, the static offset plus the PFD error at zero charge, spreads from −7.4 to −1.1 ps against −5.8 ps nominal. The plan's budget holds pump mismatch at 1.0 ps.

At ff, seed 1's net charge moved by only 0.07 fC while its PFD error went from −2.2 to +10.8 ps (commit 955e71f), a charge slope of 4.6 µA against 27 µA nominal, so the bench found no zero of the charge within reach and gave no figure for that seed. Seeds 6 and 10 at ff gave 7.0 and 9.9 µA and no figure either, and seed 4 balanced at +14.4 ps of PFD error with 11.4 µA.

## Fix

Not fixed. The mux repair (the pending item for the path skew) removes the nominal part. The pump's UP and DN sources and the devices that bias them (the replica, the amplifier's 2-fin inputs and its 1-fin tail) need areas that hold their mismatch to the 1.0 ps budget.
