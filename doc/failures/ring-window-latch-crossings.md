# Ring window latch: three bench stops at the crossings

The ring's ref_gate is held low by the latch ok, so that a window that opens on a high reference waits for the next rising edge (Ring: a window that opens on a high reference, attempt 3). The crossings run on commit 2b7bf42, the first with the latch, stopped three benches at two crossings where the run on commit 136f9e9 had passed. All three are faults of the benches. The latch behaves as intended in every waveform read here.

## Ring bench at ff, 125 C, 0.665 V

The ring bench stopped with "no whole injection cycle between 1.500e-09 and 2.955e-08 s", which is the first level of the sweep (isum 380 uA). The sweep deck itself ran to its end. In its waveforms the first window opened at 13.702 ns, 0.70 ns after the reference rose, so ok was already cleared and the window waited until the next rising edge. It closed at 17.299 ns with the injected ph1 rise at 17.273 ns. The ring then ran at 1.197 GHz, and the next window opened at 30.055 ns, 0.5 ns after the level's end at 29.55 ns, so the level held no whole cycle. On commit 136f9e9 the same window injected at once (13.765 ns) and the next one opened at 27.784 ns, inside the level.

A level's hold is two injection cycles and one reference period, with the cycle length taken from a low guess of the frequency from isum. That guess is 0.92 × (4.3 MHz/uA × isum − 0.15 GHz), 1.366 GHz at 380 uA, but at this crossing the ring runs at 1.197 GHz there, 12 % below the guess, and it stays below the guess at every level (4.392 GHz at 1222 uA against 4.695 GHz). At ff with cscale 1.15 and rscale 1.2 the lowest level also runs below the guess (1.246 GHz at 379 uA). The short hold went unnoticed while every window injected at once, and the latch's wait of up to a reference period used up the rest.

The proposed guess is 0.92 × (3.8 MHz/uA × isum − 0.25 GHz), below every sweep level of the corners and crossings read here, which lengthens the holds. It was run on a branch only and is not in `mdll/ringsweep.py`, because every bench that sweeps the ring would then run longer and no whole sign-off run was made with it, so the ring bench at fast and hot still stops. The sweep deck grows from 122.39 to 140.26 ns at this crossing and from 123.25 to 141.36 ns at tt. The sweep still averages over whole injection cycles, so a longer level adds cycles but no other change.

## Div bench at ff, cscale 1.15, rscale 1.2

The div8_20 deck failed its operating point. Gmin stepping, source stepping and the transient operating point all failed, the last with "Timestep too small; initial timepoint: trouble with node ph1". The deck loads sel and sel_b with an idle copy of the ring, whose isum was tied to vdd. Every current source in that copy is then off, so refd and refd_inj have no DC path but the shunt, and in the earlier ring refd_inj solved at 0.33 V. ok is now driven from rob2, two stages behind the floating refd, and ok in turn drives open_b and the gates on refd_inj. The same deck run alone in a scratch folder solved with the earlier ring (dynamic gmin stepping, 13.1 ns reached), failed with the latch at rscale 1.2 whether cscale was 1.15 or 1.0, and solved with the latch at cscale and rscale 1.0. With the idle copy's isum drawn by a 100 uA sink instead of tied to vdd, it solved at once and ran to 13.1 ns.

In the circuit isum is always drawn by the DAC and the V-to-I, also while the ring is disabled, so this floating state exists only in the bench. The idle copy is now biased by a 400 uA sink, near the lowest band's isum, with en still low. This also gives the PFD in the deck, which shares vbn with the idle copy, a live vbn, as in the core.

## Pfdsign bench at ff, cscale 1.15, rscale 1.2

The pfdsign deck stopped at 12.1175 ns of 56.5 ns with "Timestep too small ... trouble with node iref", at the 5 ps step cap that it had held since 11.6 ns. A copy of the deck run to 12.3 ns with the window's nodes saved shows where. sel opened at 10.674 ns while the reference had been high since 10.022 ns, and ok had cleared at 10.127 ns, so ref_gate stayed low and the window waited. The reference fell at 12.022 ns, rob2 rose at 12.108 ns, and the run stopped as ok began to rise (0.13 V), where ok, open_b and ref_gate regenerate. The note on attempt 3 met the same stop in the ring bench at ff with doubled loads, 75 to 130 ps after the reference fell inside a waiting window, and those runs ran to their ends at a 2.5 ps cap. This is the step control's failure at a fast regenerative edge, not a circuit event, and the ring bench already runs such a deck again at half the step cap. The pfdsign bench now does the same, once, and fails if the second run stops as well.

## Results

| Run (schematic, branch commits on f93afe7) | Figure | Latch, bench fixes | 2b7bf42 | 136f9e9, no latch |
|---|---|---|---|---|
| ring bench, ff 125 C 0.665 V | fmin / fmax (GHz) | 1.2474 / 4.2748 | stops | 1.2473 / 4.2743 |
| ring bench, ff 125 C 0.665 V | overlap (%), code at 4.0 GHz | 574.02, 230 | stops | 571.29, 230 |
| ring bench, ff 125 C 0.665 V | overlap over seeds (%) | 286.72 | stops | 286.78 |
| ring bench, ff 125 C 0.665 V | worst sweep against direct run (%) | 0.165 | stops | 0.162 |
| ring bench, tt | fmin / fmax (GHz) | 1.5240 / 4.8671 | | |
| ring bench, tt | overlap (%), code at 4.0 GHz | 526.34, 179 | | |
| ring bench, tt | gain at 0.30 / 0.40 / 0.50 V (MHz/V) | 319.9 / 393.6 / 385.1 | | |
| ring bench, tt | fine range (steps), tempco (ppm/C) | 6.40, −1005.9 | | |
| div bench, ff cscale 1.15 rscale 1.2 | count errors | 0 | stops | 0 |
| div bench, ff cscale 1.15 rscale 1.2 | sel open / close margin (ps) | 53.8 / 20.1 | stops | 53.8 / 20.2 |
| pfdsign bench, ff cscale 1.15 rscale 1.2 | wrong sign cycles | 0 | stops | 0 |
| pfdsign bench, ff cscale 1.15 rscale 1.2 | fast net (ps), slow / fast ring (ns) | 346.7, 4.652 / 3.626 | stops | 157.6, 4.660 / 3.640 |

The ring bench at tt gives the figures of the note on the window at attempt 3 (commit 866ba0d) to the last digit, At the crossing the band edges move by no more than 0.5 MHz and the gains by no more than 0.5 MHz/V against the run without the latch, and the overlap reads 574.02 % against 571.29 %.

The pfdsign run at ff with cscale 1.15 and rscale 1.2 stopped at the 5 ps cap as before and ran to its end at 2.5 ps. Its fast net charge is more than twice that of the run without the latch because the first cycles after the code step changed sign. Without the latch the bench read fb as trailing by half a reference period in the first two cycles, which pumped UP (net −750 and −305 ps). With it the first window waits for the reference, fb leads rpfd by 126 ps in the first cycle, and every cycle pumps DN (128, 412, then 366 ps). Both are the right sign for their inputs.

The idle copy's bias moves the div bench's figures at the corners by at most 0.3 ps.

| Div bench (schematic) | Main's sign-off run on a3eaeb1 | Branch |
|---|---|---|
| tt: count errors, sel open / close margin (ps) | 0, 48.6 / 25.1 | 0, 48.6 / 25.2 |
| ff: count errors, sel open / close margin (ps) | 0, 54.1 / 19.5 | 0, 54.1 / 19.8 |
| ss: count errors, sel open / close margin (ps) | 0, 39.3 / 32.5 | 0, 39.4 / 32.7 |

The pfdsign bench at ff ran to its end at the 5 ps cap and gives main's figures (0 wrong sign cycles, fast net 368.4 ps, rings of 4.616 and 3.603 ns).

The ring bench at tt and at ff with 125 C and 0.665 V each took about 6.1 minutes of wall time, the two side by side at a load of 9 to 15. The pfdsign bench at ff with cscale 1.15 and rscale 1.2 took 233 s of ngspice CPU for the run at 2.5 ps, after about 33 s for the run that stopped, against 147 s at ff. The div bench took 198 to 203 s at each corner and crossing run. The loop, skew, model and outbuf benches were not run with these changes, the pfdsign bench was not run at tt and ss, and the other crossings were not run.
