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
                   └─ ref_pfd ─► ring: replica stage ─► refd ─► div: NOR2 ─► rpfd ─┐        │ ph3, ph5
                                                                                   ▼        ▼
                       acqcmp ◄── up, dn ── pfd ◄── fb ◄───────────── div: TSPC counter, sel, fb gate, clr
                      sub, bypass           │ up, dn                   │ sel ─► ring mux
                          ▼                 ▼                          │ clr ─► pfd
                      mdll_ctrl           cp ─► vctrl (Cf) ─► v2i ──► isum ◄── dac ◄── code[7:0]
                (SystemVerilog,                                       ▲
                 reference clock)                                  ring bias
```

RESULTS_TABLE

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
