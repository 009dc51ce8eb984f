# numcode_mdll

numcode_mdll is a multiplying DLL for the clock and strobe timing of a DRAM interface PHY. It multiplies a
250 MHz reference by an integer N from 8 to 16 (2.0 to 4.0 GHz) on the ASAP7 predictive FinFET models at
0.7 V ± 5 % and −40 to 125 C. A current-starved ring oscillator is re-timed by the reference every N cycles
through an injection mux, so phase error cannot build up and the charge-pump loop is first order. The band
of the ring is set by an 8-bit current DAC. A binary search, driven by an integrating UP/DN comparator (SUB,
BYPASS), finds the band and freezes it before the charge-pump loop closes. The design is at transistor level
in xschem and SPICE, with the control logic in SystemVerilog.

## Block diagram

```
 ref_in ─► refbuf ─┬─ ref_inj ─► ring: replica stage ─► mux (stage 1) ─► 4 starved stages ─► ph5 ─► outbuf ─► clk_out
                   │                                      ▲ sel          │ ph1      │ ph5
                   └─ ref_pfd ─► ring: replica stage ─► refd ─► div ◄────┴──────────┘
                                                               TSPC counter, sel, fb = NOR2(ph5, sel_b),
                                                               rpfd = NOR2(refd, 0), clr after sel
                                                                 │ rpfd, fb, clr
                       acqcmp ◄──── up, dn ──────────────────── pfd
                      sub, bypass                                │ up, dn
                          ▼                                      ▼
                      mdll_ctrl ── b0..b3, t1..t15 ─► dac ─► isum ◄── v2i ◄── vctrl (Cf) ◄── cp
                (SystemVerilog,                         │ ring bias, vbn ─► cp, pfd reset, acqcmp
                 reference clock, registers)
```

## Results

All figures are from schematic netlists (nothing is drawn) or from the loop model fitted to them, and each
row says which. Unless a row says otherwise they come from the clean-clone run of `.ci/run` on commit
f57c0bd (`signoff run signoff/mdll.toml`, 2026-12-23, empty HOME), whose circuits are the present ones. It
ended in SIGNOFF FAIL with 21 of 32 items met, and took 121 minutes of wall time and 598 core-minutes of
CPU (35,910 s of user and system time) on eight cores, beside about five benches run by hand. The fail came
from the loop bench at ff, whose live band sweep stopped with a time step too small; its rerun with Gear
integration came with commit ac9702c, and the loop rows at ff are from `signoff sim` of the loop
bench on the working tree of that commit with its band search starting from code 181 (same circuits). The comparator and offset benches ran into their time-outs at tt in
that run. The clean-clone run of `.ci/run` on commit d91796e (2026-12-23, empty HOME) ended in SIGNOFF OPEN with
26 of 32 items met; its loop figures at tt, ss and ff and the model's peaking are the same as below. Rows that
are not met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Lowest band (GHz) | ≤ 2.0 | 1.412 | 1.462 | 1.228 | `ring`, schematic | met |
| Highest band (GHz) | ≥ 4.0 | 5.318 | 4.604 | 5.042 | `ring`, schematic | met |
| Band overlap (% of a band step) | ≥ 30 | 385 | 236 | 587 | `ring`, schematic | met |
| Closed-loop lock at 4.0 GHz, N = 16 | 1 | 1 | 1 | 1 | `loop`, schematic | met |
| Static phase error (ps) | ±5 | +1.06 | −0.63 | +4.07 | `loop`, schematic | met |
| Reference spur (dBc) | ≤ −32 | −46.38 | −53.88 | −35.20 | `loop`, schematic | met |
| Power at 4.0 GHz (mW) | ≤ 8 | 1.36 | | | `loop`, schematic | met |
| Model against transistors on the start's response (%) | ≤ 20 | 2.67 | 17.69 | 1.75 | `loop`, model and schematic | met |
| Bandwidth at N = 16, worst window point (MHz) | 6 to 25 | 16.45 | 10.80 | 8.54 | `model`, model | met |
| Peaking at N = 16, worst window point (dB) | ≤ 1.5 | 1.735 | 1.888 | 1.181 | `model`, model | pending at tt and ss |
| Relock from standby after 20 C, N = 8, 12 and 16 (µs) | ≤ 0.4 | 0.280 | 0.280 | 0.268 | `model`, model | met |
| Cold lock from code 0x800 (µs) | ≤ 4 | 0.73 | 1.08 | 1.18 | `model`, model | met |
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | ≤ 4 | 1.72 | | | `model`, model estimate | met |
| Logic setup slack (ns), slow / fast Liberty corner | ≥ 0 | 1.568 / 1.745 | | | `flow`, routed netlist | met |
| Logic hold slack (ns), slow / fast Liberty corner | ≥ 0 | 0.0342 / 0.0045 | | | `flow`, routed netlist | met |
| Routing and DRC violations of the logic | 0 | 0 | | | `flow`, with 0 failures of the logic test on the synthesised and routed netlists | met |
| Logic bench failures | 0 | 0 of 49, and 1 listed miss | | | `logic`, model (see Logic bench below) | met |

Rows at the crossings of the ranges, from the same run. Each holds at every combination that it names,
and the table gives the worst one:

| Row | Limit | Worst figure, where | Source | Status |
|---|---|---|---|---|
| Lowest band, code 0 at vctrl 0.30 V, at tt, ss and ff with −40 and 125 C and 0.665 and 0.735 V (`range_low_crossings`, GHz) | ≤ 2.0 | 1.777 at ss, −40 C, 0.665 V | `bandends`, schematic | met |
| Highest band, code 255 at vctrl 0.50 V, at the same twelve (`range_high_crossings`, GHz) | ≥ 4.0 | 4.452 at ff, 125 C, 0.735 V | `bandends`, schematic | met |
| Path skew at ss, −40 C, 0.665 V (`path_skew_cold_low_supply`, ps) | ±1.5 | −0.42 | `skew`, schematic | met |
| Bandwidth at N = 16 at the crossings (`bandwidth_hot_high_supply` judges 125 C and 0.735 V, MHz) | 6 to 25 | fails high at tt, 125 C, 0.735 V with 49.84 MHz, and at ff, 125 C, 0.735 V with g = 0.853 against at most 0.467 (about 76 MHz first order), where the model's fit stops because the comparator's SUB trigger trips within two cycles of a −5 ps error; fails low at ss, −40 C, 0.665 V with g = 0.059 against at least 0.140 (about 2.4 MHz), and the whole loop's start there decays by about 0.92 a cycle (about 3.3 MHz); inside at ss, 125 C, 0.735 V with 21.53 MHz | `model`, model, at tt and ss, 125 C; the DC estimate of g in `doc/failures/cp-bias-crossings.md` (scratch runs on the circuits of commit 9917172, which are the present ones, schematic) for the g figures; `make loop-crossing` (below), schematic, for the decay | pending |

The bandwidth misses at both ends because the pump's current follows its near-threshold bias copy, which
grows with heat and supply (`doc/failures/cp-bias-crossings.md`): over the crossings the DC estimate
spreads g by 14.4, against the 3.33 that 6 to 25 MHz allow. The whole loop at ss, −40 C and 0.665 V (`make
loop-crossing`, the loop bench with its window 80 cycles after the pump's first edge, on the working tree
committed as 6356d00, schematic) locks with a static phase error of −0.81 ps, a spur of −50.79 dBc, vctrl
at 0.395 V, 1.03 mW and a model comparison of 1.84 %; its start's decay is the low-end bandwidth figure in
the table above.

The project's own rows:

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| PFD cycles of the wrong sign after a slow-to-fast band step (`pfd_sign_after_band_step`) | 0 | 0 | 0 | 0 | `pfdsign`, schematic | met |
| Divide cycles or fb edges of the wrong count at N = 8, 12, 16 and at 4.6 GHz (`div_count`) | 0 | 0 | 0 | 0 | `div`, schematic | met |
| Whole path skew, injected against compared (`path_skew`, ps) | ±1.5 | −0.48 | −0.45 | +0.45 | `skew`, schematic | met |
| Settled vctrl (`loop_vctrl_window`, V) | 0.30 to 0.50 | 0.404 | 0.404 | 0.387 | `loop`, schematic | met |

The rows over ten seeds of threshold mismatch (see Mismatch below). The ring's and outbuf's rows come from the
same run. The offset and comparator rows come from the clean-clone run of `.ci/run` on commit d91796e
(2026-12-23, empty HOME, SIGNOFF OPEN, schematic), which ran with nothing else on the machine:

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Least band overlap over seeds (`band_overlap_mismatch`, %) | ≥ 30 | 174.0 | 138.1 | 240.6 | `ring` | met |
| Falling band steps over seeds (`band_monotonic_mismatch`) | 0 | 0 | 0 | 0 | `ring` | met |
| Static phase error over seeds (`static_phase_error_mismatch`, ps) | ±5 | no figure (seed 1) | no figure (nominal case) | no figure (six seeds) | `offset` | pending |
| Reference spur over seeds (`reference_spur_mismatch`, dBc) | ≤ −32 | no figure | no figure | no figure | `offset` | pending |
| Wrong comparator decisions over seeds (`comparator_decisions`) | 0 | 0 | 2 | 0 | `comparator` | pending at ss |
| Comparator threshold off its design value (`comparator_threshold`, %) | ≤ 30 | 50.34 | 76.35 | 51.43 | `comparator` | pending |
| Output duty cycle, worst seed (`duty_cycle`, stretch, %) | 48 to 52 | 47.36 | 47.84 | no figure | `outbuf` | pending |

In the run of d91796e the offset bench gave these figures:

- **tt:** the nominal offset is +1.09 ps. Nine seeds give −5.93 to +10.15 ps. Seed 1's points neither bracket nor come near zero net charge.
- **ss:** the nominal case's cycles spanned 1.77 ps, short of the 2 ps its charge slope needs, so no seed ran. The run of f57c0bd, before the nominal case's first trims were dithered, gave −6.55 to +5.03 ps about a nominal +0.07 ps.
- **ff:** the nominal offset is +2.42 ps. Four seeds give +8.32, +5.25, −0.14 and +27.63 ps; the other six have charge slopes outside 10 to 400 µA or no zero within reach.

The dither is now 6 ps to either side (`doc/failures/offset-nominal-slope.md`). With it the nominal case gives +1.24, +0.25 and +2.42 ps (`signoff sim signoff/mdll.toml offset --corner tt,ss,ff` on the working tree of the commit after d91796e, stopped after the nominal cases). The seeds' spread is the pump's balance point moving under mismatch.

At ff the outbuf bench's seed 10 ring stayed at 4.489 GHz after two retargets in both runs, so ff has no figure.

The injection mux has a ring branch and a reference branch, each with its own starve pair and its selects
next to ph1, so a blocked branch has no node that passes charge into ph1, and a small tie holds the
reference branch's node low until its edge (`doc/failures/ring-mux-fourth.md`). The model bench's in-situ
run, with vctrl held and the reference stepped 20 ps each way, measures a phase memory m of −0.010, −0.035
and +0.002 and an fb drag d of −0.033, −0.009 and −0.025 at tt, ss and ff, so the injected edge no longer
follows the ring's own error and the loop is close to first order. The peaking then follows g, which reaches
0.31 at tt and 0.25 at ss at the top of the lock window; Cf of 75 fF holds the bandwidth at ff and 0.30 V
(8.54 MHz), and a Cf large enough to bring ss under 1.5 dB would take ff below 6 MHz.

Bandwidth and peaking come from the model's own transfer. At each of 0.30, 0.35, 0.40, 0.45 and 0.50 V the
model settles at the code that puts 4.0 GHz nearest, one reference edge is kicked by ±1 ps, and the
bandwidth is −ln of the slowest pole times fref/2π, while the peaking is the largest gain from the reference
to the output's phase averaged over the N edges of a cycle. For m = d = 0 these reduce to
−ln(1 − g)·fref/2π and 2/(2 − g). The row figure is the worst window point.

The model against the transistors: the loop starts with vctrl off lock, so the ring holds a frequency error
of about 30 ps until the pump acts, and the model, fitted beside the loop deck at the band sweep's lock
point, replays that start from the same first pumped error. The figure is Σ|e_model − e_transistor| over
Σ|e_transistor| from the first pumped edge to 25 cycles after it, or to the first sample within five times the
settled error.

Further figures of the same run (schematic unless marked model):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Code at 4.0 GHz | 153 | 175 | 181 | `ring` |
| Oscillator gain at 0.30 / 0.50 V (MHz/V) | 303 / 365 | 147 / 170 | 407 / 492 | `ring` |
| V-to-I gm at 0.30 / 0.40 / 0.50 V (µS) | 80.7 / 99.4 / 97.3 | 52.1 / 61.5 / 60.3 | 113.9 / 142.3 / 137.7 | `ring` |
| Fine range (band steps, least over codes) | 4.95 | 3.64 | 6.93 | `ring` |
| Tempco at 4.0 GHz (ppm/C) | −783 | −1162 | −536 | `ring` |
| Skew parts: refbuf to mux / mux / div gate / PFD input (ps) | +0.97 / +0.21 / −1.51 / −0.16 | +0.96 / +1.22 / −2.46 / −0.16 | +1.52 / +0.02 / −1.08 / −0.00 | `skew` |
| Net DN time a cycle on the fast band (ps) | 441.7 | 452.7 | 436.6 | `pfdsign` |
| sel opens before ph5 / closes inside its limit (ps, least case) | 48.6 / 24.7 | 39.4 / 31.9 | 54.1 / 19.4 | `div` |
| Logic area (µm², standard cells) | 117.15 | | | `flow` |
| Loop: code, start vctrl (V) | 152, 0.483 | 174, 0.585 | 182, 0.461 | `loop` |
| Loop: the start's first five PFD errors from the first pumped edge (ps) | −27.6, −20.5, −14.8, −10.6, −7.5 | −29.4, −22.1, −16.6, −12.1, −8.5 | −35.9, −29.1, −23.5, −18.9, −15.1 | `loop` |
| Loop: window errors (ps) | 0.00 to +0.04 | +0.61 to +0.69 | −1.50 to −1.26 | `loop` |
| Loop: fit e[k+1] = a·e[k] + b·e[k−1] of the start, a / b; poles | 1.279 / −0.411; a complex pair, 0.641 at ±3.8° | 0.451 / 0.266; 0.788 and −0.337 | 2.927 / −1.735; printed poles 2.10 and 0.83, which do not describe the start's slow, steady decay | `loop` |
| Model: injected / free ring gain at 0.40 V (MHz/V) | 364 / 373 | 174 / 175 | 498 / 497 | `model` fit |
| Model: phase memory m / fb drag d | −0.010 / −0.033 | −0.035 / −0.009 | +0.002 / −0.025 | `model` fit |
| Model: Cf with cscale (fF) | 77.1 | 92.4 | 65.8 | `model` fit |
| Model: UP and DN charge slope through the PFD at 0.30 / 0.50 V (µA) | 68.2 / 72.6 and 65.7 / 69.1 | 135.5 / 141.3 and 134.2 / 138.5 | 34.2 / 36.7 and 33.3 / 36.1 | `model` fit |
| Model: g at 0.30 / 0.50 V (first-order figure) | 0.245 / 0.310 | 0.205 / 0.246 | 0.193 / 0.250 | `model` |
| Model: bandwidth / peaking at N = 8 (MHz / dB) | 20.4 / 2.12 | 22.7 / 2.94 | 9.79 / 1.36 | `model` |
| Comparator thresholds SUB / ADD (ps over a window), and its zero (ps) | 28.1 / 13.4, −0.93 | 26.6 / 9.3, −0.61 | 21.6 / 12.0, −1.25 | `model` fit |
| Jitter by source: DAC / ring / reference / pump / V-to-I (ps rms) | 1.53 / 0.75 / 0.20 / 0.11 / 0.04 | | | `model` estimate |

Relock runs `mdll_ctrl` in Icarus around the model, with a 20 C step in each direction inside −40 to
125 C at N = 8, 12 and 16: from 25 C to 45 and 5 C at tt, between 105 and 125 C at ss, and between −40 and
−20 C at ff. The ring's temperature dependence is a table fitted at the codes of 2.0 and 4.0 GHz over
those temperatures. Every case relocks after its short search, and the worst case gives the row.

The integrated jitter is an estimate, not a simulated random jitter, because ngspice's transient carries no
device noise. Twenty charge kicks in one transient of the injected 4.0 GHz ring (refbuf, divider and loads
as in the loop) give each stage node's impulse sensitivity, `.noise` at 20 bias points of the ring cycle
gives each device's thermal and flicker current, and a sampled model of injection and the loop carries both
to the output. `doc/phase_noise_tt.png` shows the phase noise by source of an earlier estimate (commit
7994604). The DAC is over its 1.0 ps share because of flicker in its reference stack.

### Mismatch

The kit has no mismatch models, so the benches that judge matching add a threshold shift to every device,
`delvtrand` drawn from a Gaussian of σ = 30 mV/√(nfin·nf) (`mdll/mismatch.py`), the figure the plan gives
for the output buffer. Each such bench runs ten fixed seeds (1 to 10), one seeded deck each, and prints the
worst seed. ngspice draws the shifts in the order the devices appear in the deck, so a seed names one sample
of one deck, not of one device.

| Row | Bench | What the seeds shift |
|---|---|---|
| `band_overlap_mismatch`, `band_monotonic_mismatch` | `ring` | DAC and V-to-I, from a `.dc` per seed mapped through the ring's table without mismatch |
| `static_phase_error_mismatch`, `reference_spur_mismatch` | `offset` | refbuf, mux, fb gate, PFD and pump, open loop with the loop's loads; the bench's nominal offset stands for the loop's own |
| `comparator_decisions`, `comparator_threshold` | `comparator` | acqcmp beside one pump on the PFD; the two refbufs stay nominal so that zero error is exact |
| `duty_cycle` (stretch) | `outbuf` | the free ring at 4.0 GHz and outbuf, each seed on its own band |

### Wire loads and crossings

The doubled-load and crossing runs below predate the wider DAC (commit b123f77) and the fourth mux (commit
9917172), so their figures are of the earlier circuits; the sign-off's rows at the crossings, in the
Results above, are of the present ones.

`doc/margins.md` (written by `tools/margins.py`) holds every row with the stated wire loads (the clean-clone
run of commit a3eaeb1) and with every wire load doubled (`make wireload`, signoff sim on commit f93afe7,
whose circuits are those of a3eaeb1), and the block benches at the crossings of the ranges (`make crossings`
on commit 2b7bf42, and the div and pfdsign benches again at ff with the passives high on commit 0801ae9).
With doubled loads the loop locks at every corner, but the static phase error (−6.10 and −7.15 ps) and the
spur (−31.27 and −31.28 dBc) miss at tt and ff, following the path skew, whose cause is the mux. pfdsign
gives one wrong-sign cycle at ss with doubled loads, the cycle after the step, where a window that opened on
a high reference waits for the next edge.

The ring's window latch (`doc/failures/ring-window-high-reference.md`) lets the ring bench run at every
corner with doubled loads. The bands then reach 1.472 to 4.694, 1.563 to 4.257 and 1.274 to 4.382 GHz at
tt, ss and ff, so 0.53, 0.44 and 0.73 GHz of range are left below 2.0 GHz and 0.69, 0.26 and 0.38 GHz
above 4.0 GHz. With the stated loads they reach 1.524 to 4.867, 1.631 to 4.447 and 1.310 to 4.504 GHz
(0.48, 0.37 and 0.69 GHz below, 0.87, 0.45 and 0.50 GHz above). At the crossings the slow and cold runs of
the ring, skew, outbuf and comparator benches did not finish inside their time-outs, and the ring bench at
fast and hot stops because its sweep's level holds are too short there
(`doc/failures/ring-window-latch-crossings.md`). These stand in `signoff/pending` (`make-wireload`,
`make-crossings`).

### Logic bench and planted search bugs

The logic bench runs 30 port-level cases in Icarus and 20 cocotb cases that close the loop around the model
on the parameter files in `tests/cases/` (fitted by the model bench, `make model-case`, on the circuits of
commit a1ddb5c, which are the present ones). One case stands as a listed miss, printed and counted apart
from the failures: `band_tracking_temperature_and_supply` ends its ramp to 125 C with vctrl at 0.658 V,
above the lock window, because the logic has no sense of vctrl and the comparator's dead band lies about
symmetric about zero error (`ctrl-band-tracking` in `signoff/pending`). A run of the logic bench on the
working tree of commit 101cb9b (`signoff sim signoff/mdll.toml logic`) gave 0 failures and that one miss. The cocotb cases
replay every search from the SUB and BYPASS levels its decisions read and check each code, the first step's
direction, the halving at each reversal, the decision count and how the search ends. Three deliberate bugs
in `tests/cases/mutants/` were each applied to a copy of the RTL of commit 37fbf61 (`git archive`, then
`patch -p1`) and the bench was run on the copy (`benches/logic/bench.py`):

| Planted bug | Failures | Cases that fail |
|---|---|---|
| Band step in lock of the wrong sign | 5 | `loss_of_lock`, `band_tracking` (Icarus), `loss_of_lock_on_frequency_jump`, `band_tracking_temperature_and_supply`, `comparator_threshold_low` |
| Sign-change counter that counts every decision at the least step | 11 | `every_boundary` (Icarus), `cold_lock_tt`, `standby_wake_hotter`, `standby_wake_colder`, `loss_of_lock_on_frequency_jump`, `band_tracking_temperature_and_supply`, `divide_by_16`, both `comparator_threshold` cases, `standby_in_cold_search`, `standby_in_fail` |
| Step that halves at every decision | 33 | 13 Icarus cases and all 20 cocotb cases |

The counter bug is caught only where a search makes a decision at the least step that does not reverse, so
a refit of the parameter files can move which cases see it.

### CPU

CPU of the clean-clone run of `.ci/run` on commit d91796e, by bench and corner. The figures are seconds, from
each bench's own count, on eight cores with nothing else running. The ring and band-ends benches print no
count of their own.

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop` (band sweeps + loop deck; the model fit runs beside it) | 238 + 940, fit 394 | 228 + 872, fit 400 | 693 + 1057, fit 731 |
| `model` (fit + jitter) | 910 + 312 | 845 | 1130 |
| `model` at 125 C and 0.735 V (fit) | 805 | 760 | stopped in its fit |
| `offset` | 2455 | stopped: no charge slope | 3428 |
| `comparator` | 595 | 454 | 577 |

The run took 91.4 minutes of wall time and 431 core-minutes (25,837 s of user and system time, from
`/usr/bin/time`). The aim is 30 minutes and 150 core-minutes, and the run is also over the 200 core-minutes
that a two-core machine allows (`loop-ci-cpu` in `signoff/pending`). At ff the loop bench reran its live
sweep with Gear integration.

### Acquisition on transistors

The run below predates the junction areas, every repair of the review of the first locked loop (ring,
DAC, pump, PFD, comparator, divider and logic), the balanced PFD and Cf of 102 fF. A rerun at tt on commit
7ac37e5 reached 202 ns of simulated time in 43 minutes of CPU and was stopped before its search ended.

`make acquire CORNER=tt` runs the transistor loop with the logic from reset and code 0x800 through the band
search, its freeze and the pump's lock, prints each decision, the final code and the time from which the PFD
error stays within 5 ps, and stops 100 ns after the pump is enabled. It runs through `benches/acquire.toml`,
which includes the sign-off configuration and stretches its time-outs, because the run takes about 85 minutes
of one core. The figures below come from one such run (tt, schematic, commit 06c9e68, 2 ps step cap, trap).

| Decision at (ns) | Word | Comparator | Next word |
|---|---|---|---|
| 125.1 | 0x800 | no SUB (ring slow) | 0xC00 |
| 161.1 | 0xC00 | SUB | 0xA00 |
| 197.1 | 0xA00 | SUB | 0x800 |
| 233.1 | 0x800 | no SUB | 0x900 |
| 269.1 | 0x900 | no SUB | 0xA00 |
| 305.1 | 0xA00 | SUB | 0x980 |
| 341.1 to 449.1 | 0x980 | BYPASS, four windows | frozen |

The search froze at 449.1 ns on code 0x98 after four BYPASS windows, and the pump was enabled on the same
edge. The PFD error is within 5 ps from the reference edge at 313.2 ns, while vctrl is still held at vmid, and
it stays within 1.2 ps from 317 ns to the stop at 549.1 ns. The largest error after 317 ns, 1.19 ps, is in
the pump's first cycle. Over the last ten reference cycles the error is 0.15 to 0.21 ps, vctrl settles at
0.401 V, inside the 0.30 to 0.50 V lock window, and the bench prints locked 1, static phase error 2.44 ps,
reference spur −26.0 dBc and power 1.05 mW. The preset held vctrl at 0.401 V through the search, and the
pump moved it by about 1 mV (0.4000 V after its first cycle, 0.4012 V from 465 ns), so at tt the band alone
put the output within 0.5 ps of the reference at vmid, and this run tests the pump's range very little.
The run used 5115 s of CPU. The code is four above the 0x94 that
the same run's ring sweep puts at the centre of 4.0 GHz. That sweep runs the ring with the reference path
idle, and the live reference slows the ring (finding 11 of the design review).

`signoff sim` printed the spur as missed and model agreement as not measured, and exited with status 1, so
`make acquire` ends with an error although the run itself completed. After the stop the ngspice log reads
"doAnalyses: Too many iterations without convergence" in place of "pause requested". ngspice keeps that
message from the operating point, whose first Newton attempt failed before gmin stepping converged, and a
copy of the deck stopped at 0.2 ns prints the same line. A second run with gear integration in place of trap,
on a scratch copy, froze on the same code 0x98 at 917.1 ns after seven reversals at the least step, because
its window at 341.1 ns gave no BYPASS.

## Blocks

Each leaf cell is one xschem schematic in `xschem/`, with the reason for each device size beside the
device and a wire load of 0.15 fF (scaled by `wscale` and `cscale`) on every local net. Every device
carries junction areas and perimeters computed from its nfin in the device symbol: a diffusion of nfin fin
pitches (27 nm) by 34 nm (the 54 nm contacted gate pitch less the 20 nm gate), with the perimeter taken
without the gate edge. The kit's model cards have no junction section, so BSIM-CMG's default junction
densities apply. `tools/kitcells.py` adds the same to the kit's INVx1. The top level `spice/mdll.spice`
holds `mdll_core` (reference path, ring and bias, divider, PFD, output buffer and their routes) and `mdll`
(the core with the pump, the filter, the comparator and the logic). Nets between blocks carry 0.5 fF and the
reference and feedback routes 1.0 fF.

| Cell | Ports | Function |
|---|---|---|
| `refbuf` | ref_in ref_pfd ref_inj | Inverter chain. One final stage drives both copies through matched routes |
| `ring` | isum ref_inj ref_pfd sel sel_b en vbn ph1..ph5 refd | PMOS diode load at isum mirrored into five current-starved stages. Stage 1 is the inverting injection mux, with a ring branch (starve pair 128 and 38 fins) and a reference branch (140 and 48 fins), each with its selects next to ph1, and a 2-fin tie that holds the reference branch's node low until the reference edge. The mux's reference input comes through a starved NAND whose gate input, ref_gate, is sel OR sel_d, so it rises before the reference edge and falls after the mux has let go, and the input stays still outside the window. The same NAND with its gate input high carries ref_pfd to refd. In both replicas the gate device sits on the output and the starve pair is 80 and 24 fins, so refd and refd_inj fall like ph5, and both outputs carry copies of ph5's loads. The enable passes a local two-inverter buffer, because the mux's run switch couples its drain swings into the gate |
| `div` | ph1 ph3 ph5 n0..n4 rst_b refd sel sel_b fb rpfd clr | TSPC counter clocked on ph1 that opens sel for the Nth cycle (N = 8 to 15 from n0..n3, 16 with n4), fb = NOR2(ph5, sel_b), the matched reference gate rpfd = NOR2(refd, vss), and the clear pulse clr after sel closes |
| `pfd` | ref fb rst clr vbn up up_b dn dn_b | Tri-state PFD with a balanced set gate (two 6-fin stacks with their inputs in swapped order, so each flip-flop sees one upper and one lower device), 6-fin evaluation stacks and equal loads on both flip-flops, so the UP and DN charge slopes near lock agree. Its reset passes a stage starved from the ring bias, for an overlap of 15 to 25 ps. rst holds it cleared and clr clears it after every injection |
| `cp` | up up_b dn dn_b vbn en preset vmid vctrl | Source-switched pump. Its bias is the ring's vbn current through a super-low-Vt diode (Nbpd, 9 fins) copied by a regular-Vt device (Nbpo, 60 fins) near its threshold, so Icp rises with temperature and slow process against the V-to-I's gm, then ×4 through a replica of its down source and switch. UP and DN are replica-matched, and a preset switch ties vctrl to vmid |
| `v2i` | vctrl isum | One 1-fin super-low-Vt NMOS, not stacked |
| `dac` | b0..b3 t1..t15 iref isum | Sink mirrored from the 20 uA iref in units of 4 uA: four binary bits, 15 thermometer segments of 16 units switched by the lines t1..t15 that `mdll_ctrl` decodes from the top four bits (tk high when code[7:4] ≥ k), and a base of 84 units, so codes 0 and 255 reach 2.0 and 4.0 GHz at every crossing of temperature and supply. iref is 20 µA from a temperature-independent (bandgap) reference, and every figure is for exactly that. 188 devices, each current cell a stack of eight for unit matching |
| `outbuf` | in out | Inverter chain driving 20 fF |
| `acqcmp` | up up_b dn dn_b clr vbn sub bypass | One integrator charged by up·dn_b and discharged by dn·up_b from currents of the ring bias, Schmitt triggers at ±T on 8-fin devices that latch until clr |
| `mdll` (`spice/mdll.spice`) | ref_in iref rst_n n0..n4 clk_out | The IP: the timing core, the pump and filter, the comparator and the logic. ref_in takes the 250 MHz reference, iref the 20 uA bias current, rst_n the reset, n0..n4 the divide ratio and clk_out gives the output clock |
| `ctrl` (`spice/ctrl.spice`) | clk rst_n sub bypass div_clr b0..b3 t1..t15 cp_en preset inj_en cmp_clr pfd_rst rst_b | `rtl/mdll_ctrl.sv` in d_cosim under Icarus, each output through a kit INVx1_ASAP7_75t_R. The register bus is written by the co-simulation wrapper (N = 16, the preset code and the mode) |

The filter is a capacitor of 75 fF (`{cf*cscale}`) from vctrl to vss. It is set from the model bench's fits, which take the pump's charge slope through the PFD with one pump and the comparator, and the injected ring's gain with the mux's delay in it. The present mux's injected edge follows the ring's own error (phase memory m of −0.13 to −0.23), which slows the loop's slow pole, so Cf was cut from 102 fF to keep the bandwidth at ff and 0.30 V above 6 MHz. g = Kvco·Icp·N/(Cf·f0²) is then 0.24 to 0.32 at tt, 0.22 to 0.27 at ss and 0.19 to 0.25 at ff over the lock window (model bench runs on commit 0d14263), above the 0.28 that a first-order loop allows for the peaking row. `tools/loop_gain.py` reads g from a loop run's free ring periods around the start, which leaves the mux's delay out.

## Operation

Every N ring cycles the divider opens sel while ph1 is low. The mux then waits for the reference edge
from its replica stage instead of the ring's own falling ph5, so the reference sets the phase of the next
cycle. The PFD compares fb, the gated ph5 edge, with rpfd, the reference through an identical replica
stage and a matched gate, and the pump corrects vctrl. Because the phase is reset every reference cycle the
loop would be first order, with one pole at 1 − g per reference cycle. If the injected edge moved by m for
each ps of the ring's own error and fb by d more than the ring's edge, e[k+1] = (m·e[k] + φ[k])/(1 − d)
and the loop would have a second pole near m/(1 − d); the mux's own branches keep m within ±0.04 and d
within ±0.04 at every corner (model bench). A late reference stretches the period that ends at the
injected edge, and that stretch is the static phase error.

After reset the logic holds vctrl at vmid, runs the ring with injection and loads 0x800 into its 12-bit
code register with a step of 0x400. A decision window lasts 11 reference cycles: one with the comparator
cleared, eight of integration and two for the synchronisers on sub and bypass. SUB (ring fast) subtracts
the step, no SUB without BYPASS adds it, and the step halves at each reversal of SUB. The search freezes
after seven reversals at the least step or four BYPASS windows. The settling decision makes the last code
move, and the preset is released and the pump enabled one cycle later. Additions saturate, and two windows
that push against a clamp, or 40 windows in all, end the search with `fail` set and lock low. A short or
recentre search that pushes a clamp twice ends in `fail` the same way, with the code frozen at the clamp,
the pump off and vctrl preset, so a target beyond the DAC's end is reported and not searched for. The top
eight bits of the register drive the DAC, and the four low bits average the final steps.

In lock a window lasts 9 reference cycles, six of them of integration, so that the comparator's offset against
the pump's balance point does not trip it. Lock is asserted after four BYPASS windows. Two windows that fire
the same way drop lock, set loss of lock and, with tracking on, step the code by one band toward the decision.
A further persistent decision before any BYPASS window means that the pump has not followed the step, because
vctrl is at a rail. The logic then presets vctrl to vmid and runs a short search from the present code with
steps of 16, 8, 4, 2 and 1 bands, and the pump restarts as after a wake. SUB is ignored for 20 reference
cycles after the pump starts and for 5 after a band step.

A standby request is taken in every state, the cold search and fail included. In standby the divider and
the PFD are held in reset one cycle before the ring stops, and the pump stops. The code and vctrl are kept,
and `fail` stays set until the wake. A wake whose kept code came from no finished search (a standby taken
during the cold search or in fail) starts again from reset with a cold search. On wake the ring restarts with vctrl preset to vmid, the divider is released a
cycle later, and the PFD stays in reset until the first clr has been seen. A drooped vctrl carries no
information and 20 C moves the ring by more bands than the fine range, so a short search from the kept code
follows. It skips one window while vctrl reaches vmid and then takes four decisions with steps of 8, 4, 2
and 1 bands (0x080 to 0x010 in the register). BYPASS leaves the code, the step halves at every decision,
and a drift of up to 15 bands ends within one band of the target. The preset is released and the pump
enabled once the logic has seen a clr that left the divider after the last decision, four cycles after that
clr because of the synchroniser. In preset mode a wake keeps its code and skips the short search, and a
standby request during the short search stops it.

The divider clears the PFD after every injection. Without that clear, a reference edge that restarts a
waiting ring sets UP, and after a change from a slow to a fast band that UP pairs with the next fb edge,
so the PFD reports the wrong sign every cycle.

### Registers

The register bus (reg_we, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0]) is sampled on the rising edge of
the reference clock.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | DIVIDE | [4:0] N from 8 to 16. Any other value is refused, N is kept and STATUS.refused is set. DIVIDE sets `mdll_ctrl`'s output n only, which must drive the pins n0..n4 of `mdll`. The divider takes N from those pins (8 to 15 in binary on n3..n0, 16 with n4 alone) | R/W | 16 |
| 1 | MODE | [0] preset (load PRESET instead of searching), [1] track (band tracking on). Read at the end of divider reset and at every wake | R/W | 0x02 |
| 2 | PRESET | [7:0] band code for preset mode | R/W | 0x80 |
| 3 | STANDBY | [0] standby request. Clearing it wakes the loop | R/W | 0 |
| 4 | STATUS | [0] lock, [1] loss of lock, [2] fail, [3] refused, [4] standby. Writing 1 to bit 1 or 3 clears it | R, W1C | 0 |
| 5 | CODE | [7:0] DAC code | R | 0x80 |
| 6 | FRACTION | [3:0] the code register's four low bits | R | 0 |

## Commands

Two commands serve most work. Each one sets itself up on a fresh machine (a Python environment in
`build/venv` and the netlists in `build/netlists`).

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | The closed loop on transistors with the logic at 4.0 GHz, from a loaded band and a vctrl offset that gives a phase error of about 30 ps, with the model fitted beside it for the comparison on that start (the `loop` bench) |
| `make test` | The measurement, model and bench tests (pytest) and the Icarus logic test |

Further targets:

| Command | What it runs |
|---|---|
| `make model CORNER=tt` | The `model` bench: block fits at the corner and the model's rows |
| `make model-case CORNER=tt` | The same, writing `tests/cases/model_tt.json` for the logic bench |
| `make model-step CORNER=ss` | The `loop` bench at that corner, which prints the model against the transistors on the start's response |
| `make logic` | The cocotb bench of `mdll_ctrl` around the loop model, with the Icarus logic test |
| `make pump CORNER=tt` | The pump, PFD and comparator bench (12 to 15 minutes of one core, outside CI) |
| `make acquire CORNER=tt` | The transistor loop from code 0x800 through the band search to lock (about 85 minutes of one core) |
| `make corners` | The whole sign-off |
| `make wireload` | Every corner bench at every corner with every wire load doubled, and `doc/margins.md` against the last whole sign-off run (`tools/margins.py`) |
| `make crossings` | The ring, skew, div, pfdsign, outbuf and comparator benches at slow and cold, fast and hot, and with the passives opposite the devices, then `doc/margins.md` |
| `make margins` | `doc/margins.md` alone, from the whole run in `BASE` (default `build/signoff/mdll`) and every doubled and crossing run under `build/` |

`signoff sim signoff/mdll.toml loop --corner tt --at step_cap_ps=1.25` repeats the loop with a finer step
cap.

## Sign-off

The project needs the `signoff` command (`signoff help`), which runs every bench at the typical, slow and
fast corners and holds each figure to the specification's limits in `signoff/mdll.limits.toml`. Only a
run whose last line is SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every item
that is not met yet stands in `signoff/pending` with its reason, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | One schematic a leaf cell, and the project's device symbols |
| `spice/` | The top level `mdll.spice` and the logic harness `ctrl.spice` |
| `rtl/` | `mdll_ctrl.sv` |
| `benches/` | Command benches of the sign-off (`ring`, `div`, `skew`, `pfdsign`, `outbuf`, `comparator`, `offset`, `loop`, `model`, `logic`, `flow`), the pump bench and its configuration (`pump.py`, `blocks.toml`), the configuration of the acquisition run (`acquire.toml`), the co-simulation wrapper, and the behavioural loop (`loop_behavioural.sp`) |
| `mdll/` | Measurement code (`measure.py`), the ring sweep (`ringsweep.py`), the deck of the timing core (`core.py`), threshold mismatch (`mismatch.py`) and the ngspice runner (`spice.py`) |
| `model/` | The sampled loop model (`loop.py`), cold lock and relock of `mdll_ctrl` run in Icarus around the model (`acquire.py`, `harness.py`), the block fits (`fit.py`) and the jitter estimate (`jitter.py`) |
| `flow/` | The OpenROAD flow configuration and constraints of `mdll_ctrl` |
| `tools/kitcells.py` | Copies the kit's INVx1 into a form that ngspice with the OSDI BSIM-CMG model reads, with junction areas |
| `tools/loop_gain.py` | The loop gain g from the free ring periods of a loop run around its start |
| `tests/` | pytest tests, the Icarus logic test, and the fitted model parameters in `tests/cases/` |
| `doc/` | The design review table, notes on design failures, and the plots with their generators |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |

## Tools

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, OpenROAD-flow-scripts with
Yosys, the ASAP7 kit under `PDK_ROOT`, and `signoff`. `.ci/run` checks that they are there, installs the
Debian and Python packages it uses (cocotb among them), runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.
