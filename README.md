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
                      mdll_ctrl ── code[7:0] ─► dac ─► isum ◄── v2i ◄── vctrl (Cf) ◄── cp
                (SystemVerilog,                         │ ring bias, vbn ─► cp
                 reference clock)
```

## Results

All figures are from schematic netlists (nothing is drawn), from the whole sign-off run
`signoff run signoff/mdll.toml` of 2026-12-20 on commit 3a10f60 unless the row says otherwise. The
model rows are not built yet, so no figure here is from the model. Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Lowest band (GHz) | ≤ 2.0 | 1.608 | 1.734 | 1.375 | `ring` | met |
| Highest band (GHz) | ≥ 4.0 | 5.518 | 5.162 | 4.957 | `ring` | met |
| Band overlap (% of a band step) | ≥ 30 | 539 | 348 | 798 | `ring` | met |
| Oscillator gain at 4.0 GHz (MHz/V) | (design 420) | 496 | 300 | 633 | `ring` | |
| Closed-loop lock at 4.0 GHz, N = 16 | 1 | 1 | 1, not locked (see below) | no value | `loop` | met at tt (`lock_typical`); pending at ss and ff |
| Static phase error (ps) | ±5 | 2.45 | −12.68 | no value | `loop` | pending |
| Reference spur (dBc) | ≤ −32 | −26.0 | −31.6 | no value | `loop` | pending |
| Power at 4.0 GHz (mW) | ≤ 8 | 1.06 | | | `loop` | met |
| Logic setup slack (ns), slow and fast | ≥ 0 | 1.78 | | | `flow` | met |
| Logic hold slack (ns), slow and fast | ≥ 0 | 0.016 | | | `flow` | met |
| Routing and DRC violations of the logic | 0 | 0 | | | `flow` | met |
| Model rows (bandwidth, peaking, jitter, relock, cold lock), model agreement, logic bench | | | | | | not built, pending |

At ff the closed loop has no figure because its operating point fails (see `signoff/pending`). At ss the
bench prints locked 1, but the loop is not locked: in the clean-clone CI run of commit ae0799c its ten window
errors sit at +24.8 to +25.8 ps and still drift, with vctrl at 0.63 V. The lock test bounds only the drift
between cycles, not the error itself. At tt the
loop settles at vctrl 0.52 V, above the 0.30 to 0.50 V lock window, although the ring bench puts 4.0 GHz
at 0.41 V for the same code. The cause has not been isolated. The injected ring's
periods follow the level of the reference (249.8 ps while it is high, 251.0 ps while it is low, and 241.5 ps
in the period where it falls), which points at the replica stages and the mux, as for the spur. The CPU
time of the `loop` run, which includes its own ring sweep, was 1611 s at tt and 1426 s at ss on one core
each, with the three corners run side by side. A run of `.ci/run` on a clean clone of commit 944c5e3 with
an empty home folder gave the same figures (1709 s at tt and 1533 s at ss on a busier machine), ended in
SIGNOFF OPEN and took 33 minutes in all.

The project's own rows from the second review of the plan were measured with `signoff sim` on the
same commit.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| PFD cycles of the wrong sign after a slow-to-fast band step (`pfd_sign_after_band_step`) | 0 | 0 | 0 | 0 | `pfdsign` | met |
| Net DN time a cycle on the fast band (ps) | | 536 | 472 | 554 | `pfdsign` | |
| Loaded path skew (`path_skew`, ps) | ±1.5 | −3.24 | −3.63 | −1.30 | `skew` | pending |
| Mux skew, reference input against ring input (ps) | | 4.26 | 8.37 | 1.47 | `skew` | |

The plots in `doc/` are written by `doc/plots.py` (`make plots`) from the same run:
`doc/lock_transient_tt.png` (PFD error and vctrl of the tt loop) and `doc/tuning_curves.png` (bands at
the lock-window ends from the ring bench).

### Acquisition on transistors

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
device and a wire load of 0.15 fF (scaled by `wscale` and `cscale`) on every local net. The top level
`spice/mdll.spice` connects the cells and adds 0.5 fF on nets between blocks and 1.0 fF on the reference
and feedback routes. Supplies are vdd and vss in every cell.

| Cell | Ports | Function |
|---|---|---|
| `refbuf` | ref_in ref_pfd ref_inj | Inverter chain. One final stage drives both copies through matched routes |
| `ring` | isum ref_inj ref_pfd sel sel_b en vbn ph1..ph5 refd | PMOS diode load at isum mirrored into five current-starved stages. Stage 1 is the inverting injection mux. Two identical starved replica stages carry the reference to the mux (ref_inj) and towards the PFD (ref_pfd to refd) |
| `div` | ph1 ph3 ph5 n0..n4 rst_b refd sel sel_b fb rpfd clr | TSPC counter clocked on ph1, sel = NOR(armed_b, ph1) for the Nth cycle, fb = NOR2(ph5, sel_b), the matched reference gate rpfd = NOR2(refd, vss), and the clear pulse clr after sel closes. ph3 is not used inside |
| `pfd` | ref fb rst clr up up_b dn dn_b | Tri-state PFD with a reset overlap of 15 to 25 ps. rst holds it cleared and clr clears it after every injection |
| `cp` | up up_b dn dn_b vbn en preset vmid vctrl | Source-switched pump of about 100 uA mirrored from the ring bias, replica-matched UP and DN, preset switch to vmid |
| `v2i` | vctrl isum | One short super-low-Vt NMOS in velocity saturation |
| `dac` | b0..b7 iref isum | Binary-weighted sink and a base current, mirrored from the 20 uA iref |
| `outbuf` | in out | Inverter chain driving 20 fF |
| `acqcmp` | up up_b dn dn_b clr sub bypass | One integrator charged by up·dn_b and discharged by dn·up_b, Schmitt triggers at ±T that latch until clr |
| `ctrl` (`spice/ctrl.spice`) | clk rst_n sub bypass b0..b7 cp_en preset inj_en cmp_clr div_rst rst_b | `rtl/mdll_ctrl.sv` in d_cosim under Icarus, each output through a kit INVx1_ASAP7_75t_R |

The filter is a capacitor of 200 fF (`{cf*cscale}`) from vctrl to vss.

## Operation

Every N ring cycles the divider opens sel while ph1 is low. The mux then waits for the reference edge
from its replica stage instead of the ring's own falling ph5, so the reference sets the phase of the next
cycle. The PFD compares fb, the gated ph5 edge, with rpfd, the reference through an identical replica
stage and a matched gate, and the pump corrects vctrl. Because the phase is reset every reference cycle the
loop is first order, with one pole at 1 − g per reference cycle. A late reference stretches the period
that ends at the injected edge, and that stretch is the static phase error.

After reset the logic holds vctrl at vmid, runs the ring with injection and loads 0x800 into its 12-bit
code register with a step of 0x400. Each window clears the comparator for one reference cycle and
integrates for eight. SUB (ring fast) subtracts the step, no SUB without BYPASS adds it, and the step
halves at each reversal of SUB. The search freezes after seven reversals at the least step or four BYPASS
windows, and only then is the preset released and the pump enabled. Additions saturate, and two windows
that push against a clamp, or 40 windows in all, end the search with `fail` set. The top eight bits of
the register drive the DAC.

The divider clears the PFD after every injection. Without that clear, a reference edge that restarts a
waiting ring sets UP, and after a change from a slow to a fast band that UP pairs with the next fb edge,
so the PFD reports the wrong sign every cycle.


## Commands

Two commands serve most work. Each one sets itself up on a fresh machine (a Python environment in
`build/venv` and the netlists in `build/netlists`).

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | The closed loop on transistors with the logic at 4.0 GHz, from a preset band and a phase error (the `loop` bench) |
| `make test` | The measurement tests and the logic test |

Further targets: `make acquire CORNER=tt` runs the transistor loop from code 0x800 through the band search
to lock (about 85 minutes of one core), `make corners` runs the whole sign-off, and `make netlists` netlists
the schematics.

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
| `benches/` | Command benches of the sign-off (`ring`, `skew`, `pfdsign`, `loop`, `flow`), the configuration of the acquisition run (`acquire.toml`), block decks (`div.sp`, `pfd_cp.sp`, `acqcmp.sp`, `buffers.sp`) and the behavioural loop (`loop_behavioural.sp`, `make loop-behavioural`) |
| `mdll/` | Measurement code (`measure.py`), the ring sweep (`ringsweep.py`) and the ngspice runner (`spice.py`) |
| `flow/` | The OpenROAD flow configuration and constraints of `mdll_ctrl` |
| `tools/kitcells.py` | Copies the kit's INVx1 into a form that ngspice with the OSDI BSIM-CMG model reads |
| `tests/` | Tests of the measurement code (pytest) and of the search logic (Icarus) |
| `doc/` | The design review table, notes on design failures, and the plots with their generator |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |

## Tools

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, OpenROAD-flow-scripts with
Yosys, the ASAP7 kit under `PDK_ROOT`, and `signoff`. `.ci/run` checks that they are there, installs the
Debian and Python packages it uses, runs `make test` and then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.
