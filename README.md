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

RESULTS_TABLE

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
to lock, `make corners` runs the whole sign-off, and `make netlists` netlists the schematics.

## Sign-off

The project needs the `signoff` command (`signoff help`), which runs every bench at the typical, slow and
fast corners and holds each figure to the specification's limits in `signoff/mdll.limits.toml`. Only a
run whose last line is SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every item
that is not met yet stands in `signoff/pending` with its reason, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | One schematic a leaf cell, with the reasons for device sizes beside the devices |
| `spice/` | The top level `mdll.spice` and the logic harness `ctrl.spice` |
| `rtl/` | `mdll_ctrl.sv` |
| `benches/` | ngspice decks and command benches |
| `mdll/` | Measurement code shared by the benches |
| `tests/` | Tests of the measurement code and of the logic |
| `doc/` | The design review table and notes on design failures |
