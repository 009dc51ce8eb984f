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
ae0ffa5 (`signoff run signoff/mdll.toml`, 2026-12-21), which took 64 minutes of wall time and 364
core-minutes of CPU (21,850 s of user and system time) on eight cores with nothing else running. It ended in
SIGNOFF OPEN with 19 of 22 items met. Rows that are not met stand in `signoff/pending` with their reasons.
The loop rows come from loop bench runs after the ring's enable was buffered (`signoff sim signoff/mdll.toml
loop`, commits c9156b9 at tt and ss and f742338 at ff, schematic, on a loaded machine), because the buffer
changed the loop's ring. Those runs predate the DAC decoder's move into the logic, which leaves the DAC's
currents as they were (ring bench at tt, and the loop deck at tt, identical figures; the loop's band sweeps at
ss and ff on the present commit give the same codes, vctrl and gains). A clean-clone run of
this stop was started on the third rebuilt mux and stopped when the ring bench failed on it, so no whole run
of the present commit has been made.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Lowest band (GHz) | ≤ 2.0 | 1.522 | 1.628 | 1.307 | `ring`, schematic | met |
| Highest band (GHz) | ≥ 4.0 | 4.870 | 4.449 | 4.504 | `ring`, schematic | met |
| Band overlap (% of a band step) | ≥ 30 | 526 | 286 | 792 | `ring`, schematic | met |
| Closed-loop lock at 4.0 GHz, N = 16 | 1 | 1 | 1 | 1 | `loop` runs above, schematic | met |
| Static phase error (ps) | ±5 | −5.56 | −3.04 | −6.14 | `loop` runs above, schematic | pending |
| Reference spur (dBc) | ≤ −32 | −32.52 | −39.44 | −33.08 | `loop` runs above, schematic | met |
| Power at 4.0 GHz (mW) | ≤ 8 | 1.34 | 1.25 | 1.60 | `loop` runs above, schematic | met |
| Model against transistors on the 40 ps step (%) | ≤ 20 | 259 | 296 | 481 | `loop`, CI run of ae0ffa5, model and schematic; no figure in the runs above | pending |
| Bandwidth at N = 16, worse window end (MHz) | 6 to 25 | 8.63 | 7.79 | 6.57 | `model`, model | met |
| Peaking, worse window end (dB) | ≤ 1.5 | 1.14 | 0.98 | 0.90 | `model`, model | met |
| Relock from standby after ±20 C (µs) | ≤ 0.4 | 0.264 | 0.268 | 0.268 | `model`, model | met |
| Cold lock from code 0x800 (µs) | ≤ 4 | 1.13 | 0.82 | 0.77 | `model`, model | met |
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | ≤ 4 | 1.55 | | | `model`, model estimate | met |
| Logic setup slack (ns), slow / fast Liberty corner | ≥ 0 | 1.549 / 1.733 | | | `flow`, routed netlist, stopped sign-off run of 65bca42 (present logic) | met |
| Logic hold slack (ns), slow / fast Liberty corner | ≥ 0 | 0.0327 / 0.0048 | | | `flow`, routed netlist, same run | met |
| Routing and DRC violations of the logic | 0 | 0 | | | `flow`, same run | met |
| Logic bench failures | 0 | 0 of 42 | | | `logic`, model, on the parameter files fitted in the CI run of ae0ffa5, in the stopped sign-off run of 65bca42 (present logic) | met |

The project's own rows:

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| PFD cycles of the wrong sign after a slow-to-fast band step (`pfd_sign_after_band_step`) | 0 | 0 | 0 | 0 | `pfdsign`, schematic | met |
| Divide cycles or fb edges of the wrong count at N = 8, 12, 16 and at 4.6 GHz (`div_count`) | 0 | 0 | 0 | 0 | `div`, schematic | met |
| Whole path skew, injected against compared (`path_skew`, ps) | ±1.5 | −6.83 | −3.52 | −6.95 | `skew`, schematic; tt on the present commit, ss and ff from the CI run of ae0ffa5 before the enable buffer | pending |
| Settled vctrl (`loop_vctrl_window`, V) | 0.30 to 0.50 | 0.382 | 0.387 | 0.394 | `loop` runs above, schematic | met |

The spur is met with 0.52 dB of margin at tt and 1.08 dB at ff. Both it and the static phase error are set
by the path skew, whose mux part is charge that the mux's ring branch holds and passes to the injected edge.

Further figures of the same run (schematic unless marked model):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Code at 4.0 GHz | 179 | 194 | 215 | `ring` |
| Worst sweep against direct run (%, check at 0.5) | 0.071 | 0.170 | 0.318 | `ring` |
| Oscillator gain at 0.30 / 0.50 V (MHz/V) | 321 / 387 | 163 / 189 | 436 / 528 | `ring` |
| V-to-I gm at 0.30 / 0.40 / 0.50 V (µS) | 81.3 / 100.1 / 97.9 | 55.1 / 65.5 / 64.0 | 113.8 / 142.2 / 137.7 | `ring` |
| Fine range (band steps, least over codes) | 6.39 | 4.54 | 9.00 | `ring` |
| Tempco at 4.0 GHz (MHz/C) | −4.06 | −5.05 | −3.19 | `ring` |
| Skew parts: refbuf to mux / mux / div gate / PFD input (ps), tt on the present commit | +0.81 / −6.14 / −1.45 / −0.05 | +1.05 / −3.17 / −1.27 / −0.13 | +1.14 / −6.19 / −1.92 / +0.03 | `skew` |
| Net DN time a cycle on the fast band (ps), tt on the present commit | 245.0 | 146.8 | 223.0 | `pfdsign` |
| sel opens before ph5 / closes inside its limit (ps, least case) | 48.6 / 25.1 | 39.3 / 32.5 | 54.1 / 19.9 | `div` |
| Logic area (µm², standard cells) | 114.10 | | | `flow`, stopped sign-off run of 65bca42 |
| Loop: code / first pumped PFD error (ps) | 178 / −32.6 | 193 / −31.9 | 215 / −30.9 | `loop` runs above |
| Loop: window errors (ps) | −0.46 to −0.29 | +0.38 to +0.49 | −1.91 to −1.80 | `loop` runs above |
| Loop: step cycle, then the first loop-driven samples (ps) | −54.3, then +13.0, −16.7, −1.5, −7.5 | −56.4, then +9.9, −10.4, −4.2, −4.1 | −56.4, then +2.2, −17.1, −7.9, −10.0 | `loop` runs above |
| Loop: fit e[k+1] = a·e[k] + b·e[k−1] after the step, a / b | 0.351 / 0.378 | 0.557 / 0.158 | 0.468 / 0.318 | `loop` runs above |
| Pump: Icp at `.dc` / UP and DN charge slope through the PFD at 0.40 V (µA) | 51.0 / 71.6, 69.2 | 85.8 / 142.6, 140.3 | 27.2 / 35.8, 35.5 | `model` fit |
| Pump: UP / DN charge slope through the PFD at 0.30 V; 0.50 V (µA) | 65.7 / 66.3; 69.5 / 69.7 | 143.3 / 143.9; 150.4 / 147.6 | 31.1 / 30.0; 33.9 / 32.2 | `make pump`, commit bb9636a |
| PFD reset overlap over the ±5 ps copies (ps) | 18.2 to 20.3 | 19.6 to 23.1 | 16.0 to 17.2 | `make pump`, commit bb9636a |
| g at 0.30 / 0.50 V from the pump bench's slopes | 0.208 / 0.264 | 0.200 / 0.240 | 0.154 / 0.201 | `make pump`, commit bb9636a |
| Model: g at 0.30 / 0.50 V | 0.195 / 0.245 | 0.178 / 0.213 | 0.152 / 0.197 | `model`, model |
| Comparator thresholds SUB / ADD (ps over a window) | 25.9 / 13.0 | 28.4 / 11.0 | 23.7 / 12.1 | `model` fit |

The loop gain comes from the pump's charge slope measured through the PFD with the loop's own loads (one
pump and the comparator), not from its `.dc` current, which is about 30 % lower at tt. With Cf of 102 fF the
model's g is 0.19 to 0.25 at tt, 0.18 to 0.21 at ss and 0.15 to 0.20 at ff over the lock window, and the
bandwidth stays at 6.6 MHz or more against the 6 MHz floor. The ff figure fell from 7.3 MHz when the PFD's
reset overlap was brought inside 15 to 25 ps there. The transistor loop is not yet first order. After the
40 ps step its errors alternate (fit b of 0.10 to 0.27), because the injected edge and fb both follow the
ring's own edge, so the step comparison with the first-order model is far outside 20 %.

The pump bench (`make pump`, schematic, commit bb9636a, before the model fit above was redone on that PFD)
gives UP and DN charge slopes within 5.3 % of each other at both window ends at every corner and a reset
overlap of 16.0 to 23.1 ps. Its g at ff and 0.30 V is 0.154, below 0.17, because the source-switched pump is
still settling at the end of the lagging pulse and loses about 5 % of its slope for each ps of overlap at ff.
The comparator cases of the same bench give BYPASS where SUB is expected for a ring 2.2 and 2.8 ps fast at
every corner, and ADD at lock at ss.

The integrated jitter is an estimate, not a simulated random jitter, because ngspice's transient carries no
device noise. Twenty charge kicks in one transient of the injected 4.0 GHz ring (refbuf, divider and loads
as in the loop) give each stage node's impulse sensitivity, `.noise` at 20 bias points of the ring cycle
gives each device's thermal and flicker current, and a sampled model of injection and the loop carries both
to the output. The model bench at tt gave 1.55 ps rms from 10 kHz to 100 MHz: DAC 1.24, ring 0.88,
reference path 0.28, pump 0.06 and V-to-I 0.03 ps. `doc/phase_noise_tt.png` shows the phase noise by source
of an earlier estimate (commit 7994604). The DAC is over its 1.0 ps share because of flicker in its
reference stack.

CPU of the run, by bench and corner (seconds, from each bench's own count):

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop` (band sweeps + loop + model fit of the step) | 324 + 1981 + 1319 | 325 + 1776 + 1193 | 373 + 2291 + 1533 |
| `model` (fit + jitter) | 899 + 604 | 855 | 1088 |
| `pfdsign` | 287 | 366 | 410 |
| `skew` | 294 | 292 | 332 |
| `div` | 438 | 430 | 415 |

The run is over the 150 core-minute aim, chiefly because of the loop bench, which needs its 2.5 ps cap
(a 5 ps cap moved spe by 0.29 ps against a 1.25 ps run at tt, commits b475b56 and 05610fd), and the model
fit that its step comparison repeats. It stands in `signoff/pending`.

This stop moved the DAC's thermometer decoder into `mdll_ctrl`, so the DAC has 188 devices in place of 296
and the loop deck 86 fewer, after the 22 devices of the added output inverters. On a 6 ns slice of the tt
loop deck the decoder's 108 devices took 7.8 s of 85.9 s (scratch runs, ngspice's iteration count
unchanged). The current cells stay as they are, because the DAC's matching budget holds their size: the
major carry, 15 LSB units against one 16-unit segment, is at 0.48 LSB at tt and 0.61 LSB at ff in a DC
Monte Carlo of the unit stacks with 30 mV/√nfin, run outside the project. The step comparison's fit now
runs one charge row at the settled vctrl with the ring's bias from an ideal isum, as the full fit does
(554 to 675 s of CPU in scratch runs, against 1193 to 1533 s). No whole run of the present commit has been
timed.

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
| `ring` | isum ref_inj ref_pfd sel sel_b en vbn ph1..ph5 refd | PMOS diode load at isum mirrored into five current-starved stages. Stage 1 is the inverting injection mux. The mux's reference input comes through a starved NAND whose gate input, ref_gate, is sel OR sel_d, so it rises before the reference edge and falls after the mux has let go, and the input stays still outside the window. The same NAND with its gate input high carries ref_pfd to refd. In both replicas the gate device sits on the output and the starve pair is 80 and 24 fins, so refd and refd_inj fall like ph5, and both outputs carry copies of ph5's loads. The enable passes a local two-inverter buffer, because the mux's run switch couples its drain swings into the gate |
| `div` | ph1 ph3 ph5 n0..n4 rst_b refd sel sel_b fb rpfd clr | TSPC counter clocked on ph1 that opens sel for the Nth cycle (N = 8 to 15 from n0..n3, 16 with n4), fb = NOR2(ph5, sel_b), the matched reference gate rpfd = NOR2(refd, vss), and the clear pulse clr after sel closes |
| `pfd` | ref fb rst clr vbn up up_b dn dn_b | Tri-state PFD with a balanced set gate (two 6-fin stacks with their inputs in swapped order, so each flip-flop sees one upper and one lower device), 6-fin evaluation stacks and equal loads on both flip-flops, so the UP and DN charge slopes near lock agree. Its reset passes a stage starved from the ring bias, for an overlap of 15 to 25 ps. rst holds it cleared and clr clears it after every injection |
| `cp` | up up_b dn dn_b vbn en preset vmid vctrl | Source-switched pump. Its bias is the ring's vbn current through a super-low-Vt diode (Nbpd, 9 fins) copied by a regular-Vt device (Nbpo, 60 fins) near its threshold, so Icp rises with temperature and slow process against the V-to-I's gm, then ×4 through a replica of its down source and switch. UP and DN are replica-matched, and a preset switch ties vctrl to vmid |
| `v2i` | vctrl isum | One 1-fin super-low-Vt NMOS, not stacked |
| `dac` | b0..b3 t1..t15 iref isum | Sink mirrored from the 20 uA iref: four binary bits, 15 thermometer segments of 16 units switched by the lines t1..t15 that `mdll_ctrl` decodes from the top four bits (tk high when code[7:4] ≥ k), and a base of 125 units. 188 devices, each current cell a stack of eight for unit matching |
| `outbuf` | in out | Inverter chain driving 20 fF |
| `acqcmp` | up up_b dn dn_b clr vbn sub bypass | One integrator charged by up·dn_b and discharged by dn·up_b from currents of the ring bias, Schmitt triggers at ±T on 8-fin devices that latch until clr |
| `ctrl` (`spice/ctrl.spice`) | clk rst_n sub bypass div_clr b0..b3 t1..t15 cp_en preset inj_en cmp_clr pfd_rst rst_b | `rtl/mdll_ctrl.sv` in d_cosim under Icarus, each output through a kit INVx1_ASAP7_75t_R. The register bus is written by the co-simulation wrapper (N = 16, the preset code and the mode) |

The filter is a capacitor of 75 fF (`{cf*cscale}`) from vctrl to vss. It is set from the model bench's fits, which take the pump's charge slope through the PFD with one pump and the comparator, and the injected ring's gain with the mux's delay in it. The present mux's injected edge follows the ring's own error (phase memory m of −0.13 to −0.23), which slows the loop's slow pole, so Cf was cut from 102 fF to keep the bandwidth at ff and 0.30 V above 6 MHz. g = Kvco·Icp·N/(Cf·f0²) is then 0.24 to 0.32 at tt, 0.22 to 0.27 at ss and 0.19 to 0.25 at ff over the lock window (model bench runs on commit 0d14263), above the 0.28 that a first-order loop allows for the peaking row. `tools/loop_gain.py` reads g from a loop run's free ring periods around the start, which leaves the mux's delay out.

## Operation

Every N ring cycles the divider opens sel while ph1 is low. The mux then waits for the reference edge
from its replica stage instead of the ring's own falling ph5, so the reference sets the phase of the next
cycle. The PFD compares fb, the gated ph5 edge, with rpfd, the reference through an identical replica
stage and a matched gate, and the pump corrects vctrl. Because the phase is reset every reference cycle the
loop would be first order, with one pole at 1 − g per reference cycle. The present mux's injected edge
moves by m for each ps of the ring's own error and fb by a little more than the ring's edge (drag d), so
e[k+1] = (m·e[k] + φ[k])/(1 − d) and the loop has a second pole near m/(1 − d). A late reference stretches
the period that ends at the injected edge, and that stretch is the static phase error.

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
| 0 | DIVIDE | [4:0] N from 8 to 16. Any other value is refused, N is kept and STATUS.refused is set | R/W | 16 |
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
