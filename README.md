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
                (SystemVerilog,                         │ ring bias, vbn ─► cp, pfd reset, acqcmp
                 reference clock, registers)
```

## Results

All figures are from schematic netlists (nothing is drawn) or from the loop model fitted to them, and each
row says which. Unless a row says otherwise they come from the clean-clone run of `.ci/run` on commit
72c87ac (`signoff run signoff/mdll.toml`, 2026-12-21), which took 66 minutes of wall time and 357
core-minutes of CPU on eight cores. That run ended in SIGNOFF FAIL for two reasons, both repaired since.
The divider bench's ff case stopped at the 5 ps step cap that had been set to save CPU, so its cap is back
at 2 ps, and `signoff sim signoff/mdll.toml div` then gave 0 count errors at every corner (commit 292bcd9).
The loop bench at ss stopped after its transient in its count of time points on a PFD input edge, because
fb peaks at 88 % of the supply there. The count now takes such a pulse up to its peak (commit 5215701), and
the ss loop figures below come from `signoff sim signoff/mdll.toml loop --corner ss` on that commit. Rows
that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Lowest band (GHz) | ≤ 2.0 | 1.522 | 1.628 | 1.307 | `ring`, schematic | met |
| Highest band (GHz) | ≥ 4.0 | 4.870 | 4.449 | 4.504 | `ring`, schematic | met |
| Band overlap (% of a band step) | ≥ 30 | 526 | 286 | 792 | `ring`, schematic | met |
| Closed-loop lock at 4.0 GHz, N = 16 | 1 | 1 | 1 | 1 | `loop`, schematic | met |
| Static phase error (ps) | ±5 | −4.96 | −2.07 | −5.12 | `loop`, schematic | pending |
| Reference spur (dBc) | ≤ −32 | −33.2 | −43.0 | −34.5 | `loop`, schematic | met |
| Power at 4.0 GHz (mW) | ≤ 8 | 1.35 | | | `loop`, schematic | met |
| Model against transistors on the 40 ps step (%) | ≤ 20 | 78.9 | 27.3 | 127.1 | `loop`, model and schematic | pending |
| Bandwidth at N = 16, worse window end (MHz) | 6 to 25 | 31.5 | 19.5 | 14.8 (bench exit 1) | `model`, model | pending |
| Peaking, worse window end (dB) | ≤ 1.5 | 2.77 | 1.87 | 1.47 (bench exit 1) | `model`, model | pending |
| Relock from standby after ±20 C (µs) | ≤ 0.4 | 7.94 | 0.92 | not settled | `model`, model | pending |
| Cold lock from code 0x800 (µs) | ≤ 4 | 1.13 | 1.22 | 0.77 (bench exit 1) | `model`, model | pending |
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | ≤ 4 | 1.64 | | | `model`, model estimate | met |
| Logic setup slack (ns), slow / fast Liberty corner | ≥ 0 | 1.580 / 1.745 | | | `flow`, routed netlist | met |
| Logic hold slack (ns), slow / fast Liberty corner | ≥ 0 | 0.0385 / 0.0079 | | | `flow`, routed netlist | met |
| Routing and DRC violations of the logic | 0 | 0 | | | `flow` | met |
| Logic bench failures | 0 | 2 of 33 | | | `logic`, model | pending |

The project's own rows:

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| PFD cycles of the wrong sign after a slow-to-fast band step (`pfd_sign_after_band_step`) | 0 | 0 | 0 | 0 | `pfdsign`, schematic | met |
| Divide cycles or fb edges of the wrong count at N = 8, 12, 16 and at 4.6 GHz (`div_count`) | 0 | 0 | 0 | 0 | `div`, schematic, commit 292bcd9 | met |
| Whole path skew, injected against compared (`path_skew`, ps) | ±1.5 | −6.59 | −3.47 | −7.05 | `skew`, schematic | pending |
| Settled vctrl (`loop_vctrl_window`, V) | 0.30 to 0.50 | 0.336 | 0.305 | 0.364 | `loop`, schematic | met |

Further figures of the same run (schematic unless marked model):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Code at 4.0 GHz | 179 | 194 | 215 | `ring` |
| Worst sweep against direct run (%, check at 0.5) | 0.071 | 0.170 | 0.318 | `ring` |
| Oscillator gain at 0.30 / 0.50 V (MHz/V) | 321 / 387 | 163 / 189 | 436 / 528 | `ring` |
| V-to-I gm at 0.30 / 0.40 / 0.50 V (µS) | 81.3 / 100.1 / 97.9 | 55.1 / 65.5 / 64.0 | 113.8 / 142.2 / 137.7 | `ring` |
| Fine range (band steps, least over codes) | 6.39 | 4.54 | 9.00 | `ring` |
| Tempco at 4.0 GHz (MHz/C) | −4.06 | −5.05 | −3.19 | `ring` |
| Skew parts: refbuf to mux / mux / div gate / PFD input (ps) | +0.87 / −5.12 / −2.16 / −0.17 | +1.05 / −3.17 / −1.32 / −0.03 | +1.13 / −6.22 / −1.89 / −0.07 | `skew` |
| Net DN time a cycle on the fast band (ps) | 241.5 | 145.4 | 222.7 | `pfdsign` |
| sel opens before ph5 / closes inside its limit (ps, least case) | 48.6 / 25.1 | 39.3 / 32.5 | 54.1 / 19.9 | `div`, commit 292bcd9 |
| Logic area (µm², standard cells) | 105.15 | | | `flow` |
| Loop: code loaded / first PFD error (ps) | 188 / −46.5 | 208 / −43.1 | 225 / −44.6 | `loop` |
| Loop: window errors (ps) | −0.97 to −0.86 | −0.66 to −0.54 | −2.60 to −2.49 | `loop` |
| Loop: first loop-driven samples after the step (ps) | +21.5, −10.8, +0.4, −3.7 | +15.8, +1.6, −1.4, −0.9 | +10.6, −9.3, −3.9, −4.7 | `loop` |
| Pump: Icp at `.dc` / gain through the PFD (µA) | 51.0 / 115.5 | 85.8 / 190.1 | 27.2 / 39.6 | `model` fit |
| Model: g at 0.30 / 0.50 V | 0.450 / 0.547 | 0.335 / 0.388 | 0.241 / 0.311 | `model`, model |
| Comparator thresholds SUB / ADD (ps over a window) | 13.3 / 8.3 | 15.0 / 5.2 | 19.4 / 12.2 | `model` fit |

The loop gain is open. From the pump equation g = Kvco·Icp·N/(Cf·f0²), with `.dc` Icp and gm at the loaded
code, g is 0.21 to 0.27 at tt, 0.16 to 0.20 at ss and 0.17 to 0.23 at ff, and the free ring periods of the
loop runs on commit 0eda7c5 gave 0.252, 0.228 and 0.204 (`tools/loop_gain.py`, schematic). The model bench
fits a pump gain through the PFD of about twice the `.dc` Icp at tt and ss, so its g is about twice as high,
and the tt loop overshoots after the step. Which of the two describes the loop is not settled, and it is
the first item of the bandwidth and peaking rows in `signoff/pending`.

The pump, PFD and comparator bench (`make pump`, schematic, commit eb801c7) runs outside CI because it
takes 20 to 25 minutes of one core a corner. It was run at ss and ff on the present pump bias, and not at tt.

| Figure | ss | ff |
|---|---|---|
| Icp UP / DN at vctrl 0.40 V (µA) | 84.2 / 84.3 | 26.1 / 25.9 |
| Worst UP/DN mismatch over 0.30 to 0.50 V | −0.71 % | +1.05 % |
| vctrl leakage, pump enabled, no pulses (nA) | −11.0 | +0.73 |
| Pump offset (ps) | −0.48 | +2.85 |
| PFD reset width (ps) | 22.6 | 17.6 |
| Comparator cases wrong (of the margin set) | 0 | 2 |

The integrated jitter is an estimate, not a simulated random jitter, because ngspice's transient carries no
device noise. Twenty charge kicks in one transient of the injected 4.0 GHz ring (refbuf, divider and loads
as in the loop) give each stage node's impulse sensitivity, `.noise` at 20 bias points of the ring cycle
gives each device's thermal and flicker current, and a sampled model of injection and the loop carries both
to the output. The model bench at tt gave 1.64 ps rms from 10 kHz to 100 MHz: DAC 1.31, ring 0.93,
reference path 0.31, pump 0.11 and V-to-I 0.03 ps. With 50 kicks the estimate on the circuits before the
pump bias change was 1.567 ps, and 20 kicks gave 1.607 ps there (model bench runs at commits cb0fd55 and
94a0705). `doc/phase_noise_tt.png` shows the phase noise by source of the earlier estimate (commit 7994604).
The DAC is over its 1.0 ps share because of flicker in its reference stack.

CPU of the run, by bench and corner (seconds, from each bench's own count where it prints one):

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop` (band sweeps + loop) | 518 + 2445 | 401 + 1653 (commit 5215701) | 567 + 2702 |
| `model` (fit + jitter) | 833 + 816 | 797 | 1004 |
| `pfdsign` | 382 | 366 | 400 |
| `skew` | 294 | 277 | 286 |
| `div` | 281 | 276 | stopped |
| `ring` (commit d2aa567, before the replica repair) | 932 | 1094 | 1278 |

The run is over the 200 core-minute budget, chiefly because of the loop bench, which needs its 2.5 ps cap
(a 5 ps cap moved spe by 0.29 ps against a 1.25 ps run at tt, commits b475b56 and 05610fd), and it stands
in `signoff/pending`.

### Acquisition on transistors

The run below predates the junction areas and every repair of the review of the first locked loop (ring,
DAC, pump, PFD, comparator, divider and logic), and has not been repeated on them.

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
| `ring` | isum ref_inj ref_pfd sel sel_b en vbn ph1..ph5 refd | PMOS diode load at isum mirrored into five current-starved stages. Stage 1 is the inverting injection mux. The mux's reference input comes through a starved NAND whose gate input, ref_gate, is sel OR sel_d, so it rises before the reference edge and falls after the mux has let go, and the input stays still outside the window. The same NAND with its gate input high carries ref_pfd to refd. In both replicas the gate device sits on the output and the starve pair is 80 and 24 fins, so refd and refd_inj fall like ph5, and both outputs carry copies of ph5's loads |
| `div` | ph1 ph3 ph5 n0..n4 rst_b refd sel sel_b fb rpfd clr | TSPC counter clocked on ph1 that opens sel for the Nth cycle (N = 8 to 15 from n0..n3, 16 with n4), fb = NOR2(ph5, sel_b), the matched reference gate rpfd = NOR2(refd, vss), and the clear pulse clr after sel closes |
| `pfd` | ref fb rst clr vbn up up_b dn dn_b | Tri-state PFD whose reset passes a stage starved from the ring bias, for an overlap of 15 to 25 ps. rst holds it cleared and clr clears it after every injection |
| `cp` | up up_b dn dn_b vbn en preset vmid vctrl | Source-switched pump. Its bias is the ring's vbn current through a super-low-Vt diode (Nbpd, 9 fins) copied by a regular-Vt device (Nbpo, 60 fins) near its threshold, so Icp rises with temperature and slow process against the V-to-I's gm, then ×4 through a replica of its down source and switch. UP and DN are replica-matched, and a preset switch ties vctrl to vmid |
| `v2i` | vctrl isum | One 1-fin super-low-Vt NMOS, not stacked |
| `dac` | b0..b7 iref isum | Sink mirrored from the 20 uA iref: four binary bits, 15 thermometer segments of 16 units for the top four bits, and a base of 125 units |
| `outbuf` | in out | Inverter chain driving 20 fF |
| `acqcmp` | up up_b dn dn_b clr vbn sub bypass | One integrator charged by up·dn_b and discharged by dn·up_b from currents of the ring bias, Schmitt triggers at ±T on 8-fin devices that latch until clr |
| `ctrl` (`spice/ctrl.spice`) | clk rst_n sub bypass div_clr b0..b7 cp_en preset inj_en cmp_clr pfd_rst rst_b | `rtl/mdll_ctrl.sv` in d_cosim under Icarus, each output through a kit INVx1_ASAP7_75t_R. The register bus is written by the co-simulation wrapper (N = 16, the preset code and the mode) |

The filter is a capacitor of 75 fF (`{cf*cscale}`) from vctrl to vss. With the pump's bias above, g = Kvco·Icp·N/(Cf·f0²) is 0.21 to 0.27 at tt, 0.16 to 0.20 at ss and 0.17 to 0.23 at ff over the lock window (from `.dc` Icp and gm at the loaded code, schematic, commit 0eda7c5). `tools/loop_gain.py` reads g from a loop run's free ring periods around the 40 ps step, which leaves the mux's delay out.

## Operation

Every N ring cycles the divider opens sel while ph1 is low. The mux then waits for the reference edge
from its replica stage instead of the ring's own falling ph5, so the reference sets the phase of the next
cycle. The PFD compares fb, the gated ph5 edge, with rpfd, the reference through an identical replica
stage and a matched gate, and the pump corrects vctrl. Because the phase is reset every reference cycle the
loop is first order, with one pole at 1 − g per reference cycle. A late reference stretches the period
that ends at the injected edge, and that stretch is the static phase error.

After reset the logic holds vctrl at vmid, runs the ring with injection and loads 0x800 into its 12-bit
code register with a step of 0x400. A decision window lasts 11 reference cycles: one with the comparator
cleared, eight of integration and two for the synchronisers on sub and bypass. SUB (ring fast) subtracts
the step, no SUB without BYPASS adds it, and the step halves at each reversal of SUB. The search freezes
after seven reversals at the least step or four BYPASS windows. The settling decision makes the last code
move, and the preset is released and the pump enabled one cycle later. Additions saturate, and two windows
that push against a clamp, or 40 windows in all, end the search with `fail` set and lock low. The top
eight bits of the register drive the DAC, and the four low bits average the final steps.

Lock is asserted after four BYPASS windows with no SUB. Two windows that fire with the same SUB drop lock,
set loss of lock and, with tracking on, step the code by one band toward SUB. SUB is ignored for 20
reference cycles after the pump starts or a wake and for 5 after a band step.

In standby the divider and the PFD are held in reset one cycle before the ring stops, and the pump stops.
The code and vctrl are kept. On wake the ring restarts, the divider is released a cycle later, the PFD stays
in reset until the first clr has been seen, and the pump starts one cycle after the PFD is released.

The divider clears the PFD after every injection. Without that clear, a reference edge that restarts a
waiting ring sets UP, and after a change from a slow to a fast band that UP pairs with the next fb edge,
so the PFD reports the wrong sign every cycle.

### Registers

The register bus (reg_we, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0]) is sampled on the rising edge of
the reference clock.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | DIVIDE | [4:0] N from 8 to 16. Any other value is refused, N is kept and STATUS.refused is set | R/W | 16 |
| 1 | MODE | [0] preset (load PRESET instead of searching), [1] track (band tracking on). Read at the end of divider reset | R/W | 0x02 |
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
| `make loop CORNER=tt` | The closed loop on transistors with the logic at 4.0 GHz, from a loaded band and a phase error, with the 40 ps step and the model fitted for the step comparison (the `loop` bench) |
| `make test` | The measurement, model and bench tests (pytest) and the Icarus logic test |

Further targets:

| Command | What it runs |
|---|---|
| `make model CORNER=tt` | The `model` bench: block fits at the corner and the model's rows |
| `make model-case CORNER=tt` | The same, writing `tests/cases/model_tt.json` for the logic bench |
| `make model-step CORNER=ss` | The `loop` bench at that corner, which prints the model against the transistors on the step |
| `make logic` | The cocotb bench of `mdll_ctrl` around the loop model, with the Icarus logic test |
| `make pump CORNER=tt` | The pump, PFD and comparator bench (20 to 25 minutes of one core, outside CI) |
| `make acquire CORNER=tt` | The transistor loop from code 0x800 through the band search to lock (about 85 minutes of one core) |
| `make corners` | The whole sign-off |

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
| `benches/` | Command benches of the sign-off (`ring`, `div`, `skew`, `pfdsign`, `loop`, `model`, `logic`, `flow`), the pump bench and its configuration (`pump.py`, `blocks.toml`), the configuration of the acquisition run (`acquire.toml`), the co-simulation wrapper, and the behavioural loop (`loop_behavioural.sp`) |
| `mdll/` | Measurement code (`measure.py`), the ring sweep (`ringsweep.py`), the deck of the timing core (`core.py`) and the ngspice runner (`spice.py`) |
| `model/` | The sampled loop model (`loop.py`), the band search, cold lock and relock (`acquire.py`), the block fits (`fit.py`) and the jitter estimate (`jitter.py`) |
| `flow/` | The OpenROAD flow configuration and constraints of `mdll_ctrl` |
| `tools/kitcells.py` | Copies the kit's INVx1 into a form that ngspice with the OSDI BSIM-CMG model reads, with junction areas |
| `tools/loop_gain.py` | The loop gain g from the free ring periods of a loop run around its step |
| `tests/` | pytest tests, the Icarus logic test, and the fitted model parameters in `tests/cases/` |
| `doc/` | The design review table, notes on design failures, and the plots with their generators |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |

## Tools

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog, OpenROAD-flow-scripts with
Yosys, the ASAP7 kit under `PDK_ROOT`, and `signoff`. `.ci/run` checks that they are there, installs the
Debian and Python packages it uses (cocotb among them), runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.
