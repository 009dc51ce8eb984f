Design review
=============

The plan was reviewed before design work started, and each finding below was worked as a concrete failing
case. A second reading of the plan later added five cases (R1 to R5). The table gives the fix that is in the
design, or the reason there is none, and the test or run that covers it. Where that test belongs to a part that
is not built yet, the entry says so and the part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Icp tracking the ring current, g follows gm(vctrl)/Cf. A stacked square-law V-to-I doubles its gm
       from 0.25 to 0.50 V, so g drops to 0.12 at ss (5.2 MHz) and rises to 0.38 at ff (1.85 dB).
     - blocks bandwidth and peaking
     - One short low-Vt NMOS in velocity saturation. Lock window 0.30 to 0.50 V. Fine range of at least four
       band steps, so the lock point stays near vmid.
     - The ``model`` bench's bandwidth and peaking at both window ends at every corner, and the V-to-I gm at
       0.30, 0.40 and 0.50 V that the ``ring`` bench prints.
   * - 2
     - Two separate integrators each collect the PFD's reset overlap, which is larger than half a band step,
       so no fixed threshold gives BYPASS in lock at ss and a half-step dead band at ff.
     - blocks lock, cold lock, relock
     - ``acqcmp`` has one integrator charged by up·dn_b and discharged by dn·up_b, so the overlap cancels,
       with Schmitt thresholds at ±T.
     - ``benches/acqcmp.sp`` at tt (block bench, outside sign-off), with the thresholds also measured at ss
       and ff while it was designed. The ``make acquire`` run at tt (schematic, commit 06c9e68) froze after
       four BYPASS windows at code 0x98 and locked with the pump.
   * - 3
     - The DAC's major carry has a sigma of 16 unit sigmas, which outgrows a two-step fine range on most
       mismatch seeds.
     - blocks band overlap on silicon
     - DAC units sized for a sigma of at most 3 %. Fine range of at least four band steps.
     - ``ring`` bench over ten seeds of 30 mV/√nfin on the DAC and V-to-I (signoff sim on commits 4914de5,
       b05f504 and 340b069, schematic): least overlap 234, 173 and 313 % at tt, ss and ff, no falling band
       step. The ring's own mismatch is not in the figure.
   * - 4
     - A 20 ps phase step gives the same first sample in model and transistors, so a model with any g agrees
       within 20 %.
     - blocks model agreement
     - Step of 40 ps. The first eight loop-driven samples are compared, each as a share of the first
       transistor sample.
     - ``tests/test_measure.py`` holds the known-answer test in which g off by a factor of 2 fails. The
       ``loop`` bench compares its step with the model fitted at the same corner (``model_agreement``).
   * - 5
     - The PFD and the mux time the same edge at different thresholds and edge rates, a skew of 2.9 to 5.7 ps.
     - blocks static phase error and spur
     - The mux's reference input comes through a starved replica stage biased from isum.
     - The loaded path-skew bench ``benches/skew.py`` at every corner, with the project's own row
       ``path_skew``. The ``loop`` rows.
   * - 6
     - At ss the search from 0x800 adds 0x400 twice and wraps at 0x1000. A target beyond either end never
       reverses SUB, so the search never ends.
     - blocks cold lock at ss
     - Saturating add. Two windows with the same SUB at a clamp, or 40 windows in all, freeze the code and set
       ``fail``.
     - ``tests/logic`` (Icarus): top band, target above and below the range, window limit.
   * - 7
     - In standby the PFD latches UP, and at wake the pump dumps about 2 V onto vctrl before the first fb.
     - degrades relock
     - PFD held in reset through standby. Pump enabled one reference cycle after the first fb.
     - ``tests/logic`` and the logic bench's wake cases: the PFD stays in reset until the first clr and the
       pump waits for a clr after the last decision of the short search. No transistor wake run has been
       made.
   * - 8
     - After a wake the loop still settles while SUB is counted, so a band is stepped with vctrl inside its
       window, and relock takes 0.48 us at ss.
     - blocks relock at ss
     - SUB ignored for 20 reference cycles after wake and 5 after a band step.
     - The ``model`` bench's relock row at every corner, from ``mdll_ctrl`` itself run in Icarus around the
       model, and the logic bench's wake cases.
   * - 9
     - About 370 devices over 200 ns may take 37 to 51 minutes a corner, beyond the CI aim of 30 minutes.
     - misses the CI aim
     - CPU time measured in the first loop, corners run concurrently, and the split run if a corner exceeds
       30 minutes.
     - The CPU time of the ``loop`` run at each corner, recorded in the README: 1611 s at tt and 1426 s at
       ss with the corners run side by side. At ff the run stops at its operating point.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Under injection a tri-state PFD can pair an fb edge with the reference edge that restarted a waiting
       ring. After a step from a slow to a fast band UP then lasts about 3.5 ns every cycle where DN should
       last 0.5 ns, and nothing corrects it.
     - blocks acquisition and wake
     - ``div`` gives a clear pulse (``clr``) after every injection, when sel closes, and it clears the PFD.
     - ``pfdsign`` bench at every corner with the project's own row ``pfd_sign_after_band_step``
       (``wrong_sign_cycles = 0``). It gave 0 wrong cycles at tt, ss and ff, and a net DN of 536 ps a cycle
       on the fast band at tt. The same bench with clr tied low (a scratch
       copy, not a project file) gave 6 wrong cycles of 6 with UP about 3.6 ns a cycle.
   * - R2
     - The replica stage delays the injected reference by one stage delay (25 ps at 4 GHz) but not the PFD's
       reference, which makes the period after injection 25 ps too long.
     - blocks static phase error
     - The PFD's reference passes an identical replica stage in ``ring`` and a NOR2 in ``div`` matched to the
       fb gate.
     - ``skew`` bench at every corner with the project's own row ``path_skew`` of ±1.5 ps (the path-skew
       budget). The loaded path skew is −3.2 ps at tt, −3.6 ps at ss and −1.3 ps at ff, and the mux adds
       +4.3, +8.4 and +1.5 ps. The row is not met at tt and ss and is listed as pending.
   * - R3
     - With the band frozen in operation, a drift of temperature or supply after lock moves the ring further
       than the fine range, and vctrl reaches its limit.
     - blocks lock over the specified conditions
     - With tracking on, two windows that fire the same way in lock step the code by one band toward the
       decision, and a further persistent decision before any BYPASS window presets vctrl and runs a short
       search from 16 bands.
     - Scratch transients of ring, dac and v2i at the 4.0 GHz code, tt: −4.1 MHz/C and −7.8 MHz/mV against
       half a fine range of 48 MHz, so about ±12 C or ±6 mV uses it up.
   * - R4
     - Static phase error and spur are judged with identical devices, although pump mismatch alone can give
       6.4 ps at three sigma.
     - can hide a miss of static phase error and spur
     - None yet. The fixed-seed mismatch run of the reference paths, mux, fb gate, PFD and pump is not built
       and is listed as pending.
     - A scratch DC run of ``cp`` over ten seeds of 30 mV/√nfin at tt gave UP/DN mismatch up to 19 %, or
       3.8 ps over the 20 ps reset overlap, against 1.0 ps budgeted. The replica current sources contribute
       most (8 % each per sigma).
   * - R5
     - A split run gives no valid transistor source for static phase error, spur and model agreement.
     - can pass or fail those rows falsely
     - No split run is used. The ``loop`` bench runs the whole loop on transistors at each corner (1611 s of CPU at tt and 1426 s at ss),
       settles from the preset offset and the 40 ps step, and takes static phase error and spur from its
       own last ten cycles.
     - ``loop`` bench at every corner, with ``model_agreement`` against the model fitted at the same
       corner.

Findings of the review of the first locked loop
-----------------------------------------------

The first closed loop was read again as at a design review: schematics, netlists, top level, benches,
measurement code, logic, flow, CI and the sign-off run. Findings 10 to 28 are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The tt loop's response to the 40 ps step read −42, +21, +14, +6 ps, so g was about 0.45 against the
       design's 0.21. The pump's 2-fin bias device against the 20-fin Ndncs was a ×10 mirror commented ×4,
       which reached 100 µA only through the switch drop, so Icp no longer tracked the ring current.
     - blocks bandwidth, peaking
     - ``cp`` mirrors the ring's vbn current through a quarter-size replica of Ndncs and its switch held on,
       ×4 by fins. The pump bench (schematic, commit 29035bc) gives Icp 99.2, 81.5 and 119.7 µA at 0.40 V at
       tt, ss and ff, with UP/DN mismatch within 0.4 % over 0.30 to 0.50 V. The V-to-I stays one 1-fin
       super-low-Vt device, whose gm varies by ±10.4, ±8.8 and ±11.1 % over the window at tt, ss and ff (a
       low-Vt device varied by 26 to 36 %). With Icp tracking the ring current, g followed the V-to-I's gm,
       which spreads by 2.07 from ss (125 C) to ff (−40 C), so g was 0.06 to 0.07 at ss and 0.31 to 0.39 at
       ff. The pump's bias now passes through a regular-Vt copy (Nbpo, 60 fins) of the super-low-Vt diode
       Nbpd, which runs near its threshold, so Icp rises with temperature and slow process (51, 86 and 27 µA
       at tt, ss and ff), and Cf is 75 fF. From the equation g is 0.21 to 0.27, 0.16 to 0.20 and 0.17 to
       0.23 over the window, and the closed loop's free ring periods give 0.252, 0.228 and 0.204 (``loop``,
       schematic, commit 0eda7c5, ``tools/loop_gain.py``). The copy near threshold adds mismatch (σ of Icp
       estimated at 20 to 30 %) and has not been run at the crossings.
     - ``model`` bandwidth and peaking at both window ends and every corner, ``loop`` step_error_pct,
       ``tests/test_loop_gain.py``. The model bench's fit reads a pump gain through the PFD of about twice
       the ``.dc`` Icp and so g of 0.45 to 0.55 at tt (CI run of 72c87ac, model), the tt loop overshoots
       after the step, and the rows stand in ``signoff/pending``.
   * - 11
     - The ring bench tied ref_inj and ref_pfd low, but in the loop the reference's edges changed single ring
       periods and slowed the ring by 1.4 %, so the tt loop settled at 0.52 V where the bench said 0.41 V.
     - blocks the lock window and every band figure
     - The ring bench drives refbuf from the 250 MHz reference through 500 Ω with 50 ps edges, runs the
       loaded divider at N = 16 with injection. The sweep and the direct runs count the same periods, those
       of whole injection cycles from the third ring edge after the injected edge to the last edge before the
       next window, because a window that opens on a reference level far from lock shortens the period after
       it (501 against 683 ps at tt), which had put code 0x00 at +1.43 %. Direct runs at eight codes, the
       major carries among them, reach the second window and check the sweep within 0.5 %. A run that stops
       with injection is run again at half the step cap, and a run with sel closed fails the bench. The
       ``loop`` bench prints its settled vctrl, held by the project's row ``loop_vctrl_window``.
     - ``ring`` rows and check at every corner, ``tests/test_ringsweep.py``, ``loop_vctrl_window``.
   * - 12
     - With sel held on the ring branch the ring's period followed the reference's level (241.2 ps high,
       241.7 ps low, 251.2 ps in the period of the falling edge, tt). The spur was −26 dBc.
     - blocks reference spur
     - The replica stage in front of the mux's reference input is a starved NAND gated by ref_gate (sel OR
       sel_d), so refd_inj stays still outside the window. In a scratch run of the ring at 850 µA, tt, with
       the earlier gate from sel_d alone, the spread of those three periods fell from 2.24 to 0.46 ps.
     - ``loop`` spur at every corner.
   * - 13
     - Devices carried only l and nfin. The kit's model cards have no junction section, so BSIM-CMG added no
       junction capacitance. A 10-fin drain read 0.113 fF.
     - every timing figure is optimistic
     - The xschem device symbols and ``tools/kitcells.py`` give every device asej, adej, psej and pdej from
       its nfin: a diffusion nfin fin pitches (27 nm) wide and 34 nm long (the 54 nm contacted gate pitch
       less the 20 nm gate), with the perimeter taken without the gate edge. BSIM-CMG's default junction
       densities apply because the cards give none. A 10-fin drain now reads 0.392 fF at 0.35 V (ac run of
       one device, tt).
     - Every bench, rerun on the new netlists.
   * - 14
     - At ss the skew row read −3.6 ps and left out the mux's +8.4 ps, because ph5 carries outbuf, the fb
       gate and a route that the injected reference lacks.
     - blocks static phase error at ss
     - The ``skew`` bench measures the whole injected-against-compared skew in four parts (refbuf to mux,
       mux, div gate, PFD input) on ``mdll_core`` of ``spice/mdll.spice``, where the PFD inputs line up as in
       lock. The divider's armed_b driver and sel path were widened so sel_b falls before ph5 at ss (before
       that, ss read +9.7 ps). The whole skew then read −2.26, +13.99 and −7.36 ps (CI run of 744f053). At ss
       the injected replica waited for sel_d, which crossed mid-supply 5.5 to 9.4 ps after the reference, and
       at every corner refd fell in 55 ps against 39 ps for ph5, so the fb gate ran about 7 ps ahead. The
       replica's gate is now ref_gate (sel OR sel_d), its gate device sits on the output in both replicas,
       and their starve pairs are 80 and 24 fins. That leaves the replica part within +1.1 ps and the
       divider gate part within −1.9 ps at every corner (``skew``, schematic, commit e7b8a0f). The mux part
       (−5.4, −2.8 and −6.7 ps), charge held on mx_ra that joins the injected edge, is not repaired, so
       the row stays pending.
     - ``skew`` bench at every corner with the row ``path_skew``.
   * - 15
     - cp's dummies had drain and source on one net and acqcmp's dummies sat on a rail, so the ff loop had no
       operating point.
     - blocks lock at ff
     - cp's dummies have their source on a private node tied back through 200 Ω, and acqcmp's load dummies
       are inverters with private outputs. The ff loop deck now reaches its operating point.
     - ``loop`` at ff.
   * - 16
     - Units of 2 fins by 8 in series have σ 7.9 %, so the binary 0x7F to 0x80 carry had σ 1.26 LSB against
       0.5.
     - blocks band overlap under mismatch
     - The top four bits drive 15 thermometer segments of 16 units through static gates drawn in ``dac``. The
       low four bits stay binary. The worst carry σ is 0.44 LSB, computed from the 7.9 % units.
     - ``ring`` rows ``band_overlap_mismatch`` and ``band_monotonic_mismatch`` (same runs as item 3): carry
       steps over ten seeds have σ 0.34, 0.25 and 0.44 LSB at tt, ss and ff, the least +0.02 LSB
       (0x2F to 0x30 at ff), with no step of the wrong sign at any corner.
   * - 17
     - The 10.5 kΩ reset delay's spread is that of R·C, 2.03 from ss to ff, which left under 1 ps of margin.
     - degrades dead zone and the pump's mismatch term
     - The reset passes an inverter whose pull-down is starved by a device on the ring's vbn, so the delay
       follows the ring. The rest of the reset loop is widened.
     - Pump bench (``make pump``, schematic, commit bb9636a, the PFD with its balanced set gate): reset
       overlap 18.2 to 20.3, 19.6 to 23.1 and 16.0 to 17.2 ps at tt, ss and ff over the ±5 ps copies, against
       15 to 25 ps.
   * - 18
     - The ±45 mV comparator window came from single-fin devices, σ about 30 mV, two thirds of T (computed).
     - blocks lock detection under mismatch
     - Every threshold-setting device of ``acqcmp`` has at least 8 fins, and its integrating currents come
       from the ring bias.
     - ``comparator`` bench over ten seeds of 30 mV/√nfin (signoff sim on commit 6ab88b4, schematic, Ctrim
       cut from 0.3 to 0.15 fF to centre the zero on the repaired PFD): 0, 1 and 0 wrong decisions at tt,
       ss and ff, and T off its design value by up to 63.7, 85.2 and 43.4 % against 30 %. The 8-fin
       threshold devices are not enough, and both rows stand in ``signoff/pending``.
   * - 19
     - n4 was not connected inside div, every deck tied n0 to n3 low, and the div bench instanced 16 of 17
       ports, so only N = 16 was ever run.
     - blocks the 2.0 GHz end (N = 8)
     - n4 gates the low bits of the compare, so a word with n4 set divides by 16 and 8 to 15 divide by
       themselves. A fifth counter stage was tried and dropped, because its carry rippled through in 340 ps
       at ss against a 250 ps cycle.
     - ``benches/div.py`` at N = 8, 12 and 16 at tt, ss and ff, and ``tests/test_div.py``.
   * - 20
     - The logic's preset held vctrl at vmid for six cycles, so the 30 ps start became 39 ps. The window began
       9 cycles after the step, spe, spur and power printed when not locked, and trap was not set.
     - wrong figures at low g
     - The bench loads the code that a sweep with the reference live puts at 4.0 GHz, keeps the preset switch
       open from reset in its own co-simulation top, and sets vctrl by initial condition. The step is at 60
       ns, 21 cycles before the ten-cycle window. The ten window errors, their drift, the settled vctrl, the
       fitted g of the step and its first eight samples are printed, and spe, spur and power only when
       locked. Trap runs with one 2.5 ps cap for the whole run, because changing the cap mid-run moved the
       ring's frequency and kicked the settled loop, so the window has 100 points an output period rather
       than 200. At tt a 1.25 ps cap agreed within 0.090 ps (spe) and 0.19 dB (spur), and a 5 ps cap moved
       spe by 0.29 ps (``loop``, schematic, commits b475b56 and 05610fd). The band comes from short live
       sweeps at a 5 ps cap of an expected code and its neighbours.
     - ``loop`` at every corner. The CPU time is 49 to 55 minutes a corner (CI run of 72c87ac), over the
       15-minute aim.
   * - 21
     - ``pfdsign`` counted only cycles with a net below zero, judged 6 of 10 cycles, and its windows
       straddled two pulses, so a dead PFD passed.
     - the row cannot fail for a stuck PFD
     - All ten cycles after the step are judged, each in a window centred on its rpfd edge. A cycle is wrong
       when its net charge in the direction of the error at the PFD inputs is below 100 ps (half the
       smallest lead of the fast band), or half the input error where that is smaller.
     - ``pfdsign`` row at every corner, and ``tests/test_pfdsign.py``, in which a dead PFD and a PFD with UP
       stuck high both fail. The repaired bench then found ten wrong cycles at ss from the divider itself: its
       count ripple (276 ps) did not fit a 221 ps ring cycle, a window opened after the reference edge
       repeated itself, and the clear pulse after such a window peaked at 0.43 V. The ripple devices were
       widened, a window pull-up lets the divider disarm in any low phase of ph1, and clr is driven through
       two inverters. ``pfdsign`` gives 0 at tt, ss and ff and ``div`` gives count_errors 0 (schematic,
       commit b1b0f62).
   * - 22
     - inj_en was assigned only in reset. read_slang made it x, and the flow tied it low with a TIELO cell.
     - injection off in silicon
     - Every output of ``mdll_ctrl`` is registered from the next state and has a value in every state. The
       logic test runs on the RTL and on the synthesised and routed netlists with the kit's cell models.
     - ``benches/flow.sh`` (failures on both netlists). A copy with inj_en assigned in reset only got a
       TIELOx1 cell on inj_en and failed three netlist cases.
   * - 23
     - Raw sub fed the adders, the step, the counters and cp_en in one cycle, and the SDC timed it as a
       synchronous input.
     - metastability, registers that disagree
     - Two-flop synchronisers on sub and bypass, the decision two cycles after the integration ends,
       cmp_clr raised on the decision edge, and the inputs on a virtual clock asynchronous to clk.
     - ``tests/logic`` (window timing, and a comparator model that gives the wrong level away from the true
       sample point). OpenSTA's ``check_setup`` is clean at both Liberty corners.
   * - 24
     - At the seventh reversal the word moved from 0x7FF to 0x800 on the edge where cp_en rose.
     - a band step into a closing loop
     - The settling decision makes the last move, and the preset is released and the pump enabled one cycle
       later.
     - ``tests/logic`` (middle, every band, every boundary). A copy that enables the pump with the last move
       fails them.
   * - 25
     - Three of eight mutants survived the logic test, div_rst held high hung it, codes were accepted within
       one band, and the decision count was printed but not asserted.
     - a broken search passes
     - A watchdog that fails, exact codes and fraction, 17 reversals on boundary targets, at most 32
       decisions, and a case that leaves the clamp and returns.
     - ``tests/logic``. Copies with the search stopped after two reversals, the last move skipped, or the
       clamp counter never cleared each fail at least one case.
   * - 26
     - The 0.016 ns hold slack was the fast corner's but stood under tt, and the slack pattern accepted 1e+30.
     - a misleading figure
     - ``benches/flow.sh`` prints each Liberty corner's setup and hold slack under its name from one STA
       session per corner with the 5 % derate, and fails on a missing, garbled or infinite figure.
     - ``flow`` bench and ``tests/test_flow_figures.py``.
   * - 27
     - band_overlap, centre_code, the DC superposition and the runner's failure paths had no tests, and a
       non-monotonic DAC step was skipped with a note.
     - a wrong band figure passes
     - Known-answer tests in ``tests/test_ringsweep.py`` and ``tests/test_spice.py``. A DAC step of the wrong
       sign gives a negative overlap, a miss of the row.
     - ``make test``.
   * - 28
     - The ss loop printed locked 1 and spe −12.68 ps while its window errors ran from +28.0 ps and still
       fell 0.3 to 0.5 ps a cycle. The test bounded only the move between cycles.
     - a met row that is false
     - locked needs 16 periods a cycle, every window error within 5 ps, and a least-squares drift under 0.3
       ps a cycle.
     - ``tests/test_measure.py``: the ss sequence gives 0, the same sequence moved inside ±5 ps gives 0,
       settled loops at 1.2 and ±4.9 ps give 1 and at ±6 ps give 0. ``loop`` lock at every corner.

Findings of the review of the loop at three corners
---------------------------------------------------

The loop that locked at all three corners was read again at a design review: the netlists of ring, div,
pfd, cp and acqcmp, the top level, the logic's standby sequence, the model and the benches, with loop runs
at tt that saved the nodes around the 40 ps step. Findings 29 to 35 are below. "CI run" is the clean-clone
``.ci/run`` of commit ae0ffa5 (schematic, model rows from the model fitted on it).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The rising sel bootstraps mx_ra, between the mux's select device and its ph5 data device, and a ph5
       edge before refd_inj drains it into ph1. The injected edge then moves by −0.235 ps for every ps of
       ring error, the loop reads e[k+1] ≈ 0.33·e[k] + 0.34·e[k−1], and the same charge is the mux part of
       the path skew.
     - blocks static phase error at ff, model agreement, peaking
     - Not repaired. A mux whose ring branch is driven from gated copies of stage 5, with no series select
       device, brought the injection slope to −0.064 at tt, but the loop's band sweep at ff found no
       operating point on it, so the earlier mux stays (``doc/failures/ring-gated-mux-ff-operating-point.md``).
       A second mux with its select devices next to ph1 and a window opened as ph5 rises lost the ring or
       fb when a late ring edge merged into the injected wave (``doc/failures/ring-mux-selects-next-to-ph1.md``).
       A third mux, whose ring and reference branches have their own starve devices and their selects next
       to ph1, with fb latched from ph5 in the divider, met the injection slope (−0.046, −0.047, −0.040), the
       fb slope and the path skew (−0.01, −0.93, +0.79 ps) on the skew bench at tt, ss and ff, but left a
       recovery slope of −0.18 after a late ring edge, and the ring bench failed on it in the sign-off run,
       so it was taken out (``doc/failures/ring-mux-own-branches-path-skew.md``).
     - Not yet covered. The sweep of the ring's own edge and the rows ``injection_slope`` and ``fb_slope``
       come with the repaired mux and stand in ``signoff/pending``. ``skew`` prints the mux part at every
       corner (−5.08, −3.17 and −6.19 ps at tt, ss and ff in the CI run).
   * - 30
     - At lock ph5 is still falling when the injected ph1 rises, so fb moves by 0.30 ps a ps of ring error,
       and sel closes on the injected ph1, so a ring edge 27 ps late gives a 0.29 V fb runt.
     - blocks model agreement, peaking
     - Not repaired. A divider whose fb is a latch set by ph5 low inside a window that closes after fb and
       ph3 gave no count error at any corner with the rebuilt mux, and left the fb slope at 0.291 at tt. It
       was taken out with that mux. The third mux's divider latches fb from ph5's fall inside a window that closes as
       ph1 falls after sel, which gave an fb slope within ±0.013 and no count error at tt, ss and ff on its
       branch. It was taken out with that mux.
     - Not yet covered (``signoff/pending``).
   * - 31
     - The model's charge deck hung three pumps on one PFD, so its pump gain was 1.6 times the loop's.
     - blocks bandwidth, peaking, relock, cold lock, model agreement
     - ``model/fit.py`` drives the PFD with one pump and acqcmp as in the loop, one charge deck for each
       vctrl row, at a 2.5 ps step cap (a 10 ps cap misread the charge by up to three times).
     - The ``model`` rows at every corner. In the CI run the fitted charge slopes at 0.30 / 0.50 V are
       69.7 / 74.1 µA (UP) at tt against a ``.dc`` Icp of 51 µA.
   * - 32
     - UP gave 89 µA and DN 56 µA of charge slope near lock at tt, because the PFD's reset delay depended on
       which input came first.
     - blocks peaking at tt, a sign-dependent loop gain
     - A balanced set gate (two stacks with their inputs in swapped order), faster evaluation stacks, equal
       loads on both flip-flops, and Cf 102 fF chosen from the measured charge slopes and the ring's gain
       with the reference live.
     - The model bench's UP/DN slope ratio: 1.03 to 1.04 at tt, 1.01 to 1.02 at ss and 1.01 at ff (CI run). The
       model's g at 0.30 / 0.50 V is 0.195 / 0.245 at tt, 0.178 / 0.213 at ss and 0.152 / 0.197 at ff. The
       pump bench (``make pump``, schematic, commit bb9636a, with the starved reset stage's switch at 12 fins)
       gives UP/DN slopes within 5.3 % at both window ends and a reset overlap of 18.2 to 20.3, 19.6 to 23.1
       and 16.0 to 17.2 ps at tt, ss and ff, and g of 0.154 at ff and 0.30 V (``signoff/pending``).
   * - 33
     - On wake the pump restarted from vctrl at its standby equilibrium, where UP is 0.78 µA, and 20 C is more
       bands than the fine range, so relock took 7.94 µs at tt.
     - blocks relock at every corner
     - On wake vctrl is preset to vmid and a short search from the kept code takes steps of 8, 4, 2 and 1
       bands before the pump starts. The model's cold lock and relock come from ``mdll_ctrl`` itself run in
       Icarus around the model. Windows in lock integrate six cycles, because at ss the comparator tripped
       ADD at the locked loop's error and tracking stepped the band after the wake.
     - ``model`` relock and cold-lock rows, ``tests/logic`` and the logic bench's wake cases. Model bench
       runs on commit 55666b2: relock 0.264, 0.268 and 0.268 µs and cold lock 1.129, 0.818 and 0.773 µs at
       tt, ss and ff. The CI run of 7ac37e5, before the shorter windows, gave 0.436 µs at ss.
   * - 34
     - With Cf of 75 fF the 40 ps step moved vctrl by 34 to 44 mV, and ss settled 5 mV inside the lock window.
     - degrades margin, model agreement at ss
     - Cf 102 fF. Icp was not raised, so Cf stays below the 200 fF that the plan named. The loop bench's band
       sweep puts 4.0 GHz at 0.423 V on code 206 at ss.
     - ``loop_vctrl_window`` and ``model_agreement`` at every corner.
   * - 35
     - The loop bench's expected codes lay one below its choice, so every corner repeated a band sweep, and
       the loop ran 186 ns of which 72 ns were measured.
     - CI at 196 core-minutes, near the 200 budget
     - Expected codes from band-only runs at the loop's own step cap, the step five cycles after the pump's
       first edge, and a 170 ns loop. A DAC of 233 devices (15-device lvt stacks, a three-bit thermometer
       decoded by its switches) met the carry's matching budget, but the loop deck at ff found no operating
       point with it. The DAC's thermometer decoder then moved into ``mdll_ctrl``, which leaves 188 devices,
       all current cells sized by the major carry's matching budget. The loop's ring ran 2.5 % slower than in
       the block benches, because the logic's inverter could not hold the mux's enable, and the ring now
       buffers its enable, so the loop's codes agree with the ring and skew benches.
     - The CPU table in the README. The CI run of ae0ffa5 took 364 core-minutes, over the 150 core-minute
       aim (``signoff/pending``). No whole run of the present commit has been timed.

Findings of the review of the model, the logic and the third mux
------------------------------------------------------------------

The loop of commit d50945c and the third rebuilt mux (commit 2919240, backed out) were read again as at a
design review, with the logic and the model run in Icarus around the committed parameter files, extra cases
and mutants. Findings 41 to 43 concern the third mux, which returns in later work, and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The step comparison printed no figure, because the step fit's in-situ run lost fb, and its measure
       divided by one leftover sample of the start, so it read 190 % for twice the loop gain and 217 % for
       half of it.
     - blocks model agreement
     - The in-situ run finds the divider's first window with a short probe and holds the ring some 20 ps early
       with vctrl held, so fb forms at every corner, and it steps the reference 20 ps each way to give the
       phase memory m and the fb drag d. The start's response (a frequency step from a vctrl offset) is the
       compared step, and the measure is Σ|e_model − e_transistor| over Σ|e_transistor| from the first pumped
       edge to 25 cycles after it.
     - ``loop`` ``step_error_pct`` at every corner (6.49 / 23.86 / 4.11 % at tt / ss / ff in the loop bench
       runs on commit 0d14263, ss in ``signoff/pending``). Known-answer tests in ``tests/test_measure.py``
       (twice the gain about 50 %, 1.1 times about 9 %, a swapped sign far above 20 %, bad samples fail) and
       of the memory run in ``tests/test_fit.py``.
   * - 37
     - Bandwidth and peaking came from a first-order formula while the transistor loop has a second pole,
       and the model's g at ff was about 25 % above the loop's.
     - a met row that was false (bandwidth at ff); peaking understated
     - The model carries m and d in e[k+1] = (m·e[k] + φ[k])/(1 − d), takes Kvco from the injected ring,
       and computes bandwidth (from its slow pole) and peaking (from the output's jitter transfer) over five
       points of the lock window. Cf went from 102 to 75 fF to hold 6 MHz at ff. Peaking misses at every
       corner while the mux passes the ring's error to the injected edge, and no Cf meets it.
     - ``model`` ``bw_mhz`` and ``peaking_db`` at every corner (8.60 / 9.55 / 6.89 MHz and 5.49 / 6.13 /
       3.56 dB in the model bench runs on commit 0d14263, peaking in ``signoff/pending``). Known answers for
       m = d = 0 and the poles of the second-order recurrence in ``tests/test_model.py``.
   * - 38
     - Standby was not taken in the cold search or in fail, and a wake past the DAC's top searched for ever
       with fail low.
     - a PHY cannot stop a failed loop; a silent endless search
     - Standby from every state. A short or recentre search that pushes a clamp twice sets fail and stops.
       A wake whose code came from no finished search starts again from reset.
     - Logic bench cases ``standby_in_cold_search``, ``standby_in_fail`` and ``wake_past_dac_end``, and the
       Icarus cases ``wake_at_clamp``, ``wake_at_bottom_clamp``, ``recentre_at_clamp``,
       ``standby_in_cold_search``, ``standby_in_fail`` and ``wake_after_short_fail``.
   * - 39
     - A band step of the wrong sign and a miscounting sign-change counter passed every closed-loop case.
     - a broken search passes the logic bench
     - The cocotb cases replay every search from the levels its decisions read and check each code, the
       first step's direction, the halving at each reversal, the decision count and the way the search ends.
     - The logic bench. Three planted bugs in ``tests/cases/mutants`` each fail it on a copy of the RTL (the
       run is recorded in the README).
   * - 40
     - Relock was shown at N = 16 only, on one tempco, with cases at 145 C and −60 C.
     - relock margin unproved
     - A tempco table at the codes of 2.0 and 4.0 GHz over the corner's relock temperatures, and relock at
       N = 8, 12 and 16 with 20 C steps both ways inside −40 to 125 C.
     - ``model`` ``relock_us`` at every corner (0.276 / 0.272 / 0.276 µs in the model bench runs on commit
       0d14263).
   * - 41
     - The third mux's held window can ring.
     - blocks the third mux
     - Open: a one-shot window, with the mux's return.
     - Not covered yet (``mux-repair`` in ``signoff/pending``).
   * - 42
     - A late ring edge speeds the third mux's injected wave through an overloaded stage 5.
     - loop not first order on the late side
     - Open: ph5 loaded like the other stages, with the mux's return.
     - Not covered yet (``mux-repair``).
   * - 43
     - The present mux passes charge on mx_ra into ph1, so the injected edge is 6 ps early at lock and
       follows the ring's own edge.
     - static phase error at tt and ff; peaking
     - The fourth mux: each branch with its own starve pair and its selects next to ph1, and a tie
       holding the reference branch's node low until its edge.
     - ``path_skew``, ``path_skew_cold_low_supply`` and ``static_phase_error``.
   * - 44
     - A failed xschem run left a partial netlist that the next make accepted.
     - silent wrong netlist
     - ``.DELETE_ON_ERROR`` in the Makefile.
     - ``make netlists``.

Findings at the crossings of the ranges
---------------------------------------

The blocks were run at every combination of −40 and 125 C with 0.665 and 0.735 V at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - Code 255 gave 3.83 GHz at ff, 125 C, 0.735 V and code 0 2.08 GHz at ss, −40 C, 0.665 V.
     - blocks N = 16 and N = 8 there
     - DAC range widened to 84 to 339 units of 4 µA.
     - ``range_low_crossings``, ``range_high_crossings``
   * - 46
     - The mux's charge on mx_ra made the injected path 8.35 ps early at ss, −40 C, 0.665 V.
     - spur at that crossing
     - The fourth mux (finding 43).
     - ``path_skew_cold_low_supply``, and ``make loop-crossing``.
   * - 47
     - The pump's near-threshold bias copy grows with heat and supply: g spreads from 0.059 to 0.853 over the crossings (DC estimate).
     - bandwidth high at tt and ff, 125 C, 0.735 V; low at ss, −40 C, 0.665 V
     - Open: three bias attempts failed; a flat part from iref is proposed.
     - ``bandwidth_hot_high_supply`` (pending).
