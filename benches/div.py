import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
WINDOWS = 3
RESET_END = 0.5e-9

# ratio, ring rate and rst_b release: the three ratios at their nominal rates, then the top of the
# band search at N = 16 with rst_b let go off the reference grid
CASES = ((8, 2.0e9, RESET_END), (12, 3.0e9, RESET_END), (16, 4.0e9, RESET_END), (16, 4.6e9, 1.3e-9))
R_SOURCE = 500
MAX_STEP = 2e-12
IDLE_ISUM = 400e-6

# One natural cycle of ph1 and ph5 of the loaded ring at 4.0 GHz (skew bench, tt), from a ph1 rise,
# in 32 samples as fractions of vdd. ph1 is the starved mux output and never reaches the rails. A
# starved ring's edges follow its current, so the shapes scale with the period at every ratio.
PH1 = (0.500, 0.556, 0.596, 0.633, 0.670, 0.704, 0.732, 0.761, 0.791, 0.824, 0.865, 0.909, 0.920, 0.869, 0.777,
       0.632, 0.477, 0.413, 0.387, 0.363, 0.338, 0.316, 0.294, 0.272, 0.247, 0.220, 0.187, 0.154, 0.152, 0.191,
       0.295, 0.423)
PH5 = (0.181, 0.127, 0.092, 0.071, 0.058, 0.050, 0.041, 0.023, 0.002, 0.000, 0.071, 0.197, 0.352, 0.471, 0.576,
       0.686, 0.781, 0.852, 0.903, 0.934, 0.953, 0.963, 0.977, 0.995, 1.000, 0.980, 0.891, 0.749, 0.603, 0.479,
       0.357, 0.243)
STAGE = 0.1
REFD_RAMP = 0.29


class BenchError(Exception):
    pass


def phase_pwl(vdd, period, delay, shape, t_stop):
    """A ring phase repeating shape every period from delay, on the 1 ps grid."""
    points = [(0.0, shape[0])]
    t = delay
    while t < t_stop:
        points += [(t + j * period / len(shape), level) for j, level in enumerate(shape)]
        t += period
    return " ".join(f"{round(a * 1e12)}p {b * vdd:.4f}" for a, b in points if a <= t_stop)


def clock_pwl(vdd, period, delay, ramp, t_stop):
    """A square clock rising at delay + k * period, with linear ramps, on the 1 ps grid."""
    points = [(0.0, 0.0)]
    t = delay
    while t < t_stop:
        points += [(t, 0.0), (t + ramp, 1.0), (t + period / 2, 1.0), (t + period / 2 + ramp, 0.0)]
        t += period
    return " ".join(f"{round(a * 1e12)}p {b * vdd:.4f}" for a, b in points if a <= t_stop)


def word(ratio):
    return [(ratio >> bit) & 1 for bit in range(5)]


def deck(env, ratio, t_stop, rate=None, reset_end=RESET_END, name=None):
    vdd = env["vdd"]
    period = 1 / rate if rate else T_REF / ratio
    first = RESET_END + 0.2e-9
    ph1 = phase_pwl(vdd, period, first, PH1, t_stop)
    ph3 = phase_pwl(vdd, period, first, PH5[6:] + PH5[:6], t_stop)
    ph5 = phase_pwl(vdd, period, first, PH5, t_stop)

    # the compared reference falls at refd with the ring's own edge rate, one stage before ph1 would rise
    refd_rise = (first + (1 - STAGE) * period - T_REF / 2) % T_REF
    refd = clock_pwl(vdd, T_REF, refd_rise, REFD_RAMP * period, t_stop)
    bits = "\n".join(f"Vn{bit} n{bit} vss {{{level}*vdd}}" for bit, level in enumerate(word(ratio)))
    name = name or f"div{ratio}"
    return f"""divider at N = {ratio}, clocked at {1e-9 / period:.1f} GHz
.include {env['header']}
.include {env['netlist']}

* the dynamic nodes of div and pfd have no dc path, so the operating point needs a shunt
.option rshunt=1e10

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vrst rst_b vss pwl(0 0 {reset_end * 1e12:.0f}p 0 {reset_end * 1e12 + 50:.0f}p {{vdd}})
{bits}

* ring phases and the reference replica through the source impedance of a ring stage
Vph1 ph1_src vss pwl({ph1})
Vph3 ph3_src vss pwl({ph3})
Vph5 ph5_src vss pwl({ph5})
Vrefd refd_src vss pwl({refd})
Rph1 ph1_src ph1 {R_SOURCE}
Rph3 ph3_src ph3 {R_SOURCE}
Rph5 ph5_src ph5 {R_SOURCE}
Rrefd refd_src refd {R_SOURCE}

Xdiv ph1 ph3 ph5 n0 n1 n2 n3 n4 rst_b refd sel sel_b fb rpfd clr vdd vss div

* next stages: the ring's mux selects (ring idle) and the pfd, with their routes
* the idle ring is biased at the lowest band's isum, because with its sources off the replicas float
* on the shunt and the window latch behind them stops the operating point at ff
Xmux isum_idle vss vss sel sel_b vss vbn_idle mux_ph1 mux_ph2 mux_ph3 mux_ph4 mux_ph5 mux_refd vdd vss ring
Iisum isum_idle vss {IDLE_ISUM * 1e6:.0f}u
Xpfd rpfd fb vss clr vbn_idle up up_b dn dn_b vdd vss pfd
Cw_sel sel vss {{0.5f*wscale*cscale}}
Cw_sel_b sel_b vss {{0.5f*wscale*cscale}}
Cw_fb fb vss {{1.0f*wscale*cscale}}
Cw_rpfd rpfd vss {{1.0f*wscale*cscale}}
Cw_clr clr vss {{0.5f*wscale*cscale}}
Cw_ph1 ph1 vss {{0.5f*wscale*cscale}}
Cw_ph3 ph3 vss {{0.5f*wscale*cscale}}
Cw_ph5 ph5 vss {{0.5f*wscale*cscale}}
Cw_refd refd vss {{1.0f*wscale*cscale}}
Cw_up up vss {{0.5f*wscale*cscale}}
Cw_dn dn vss {{0.5f*wscale*cscale}}

.control
set num_threads=1
option method=trap
tran {MAX_STEP:.0e} {t_stop * 1e12:.0f}p 0 {MAX_STEP:.0e}
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata {name}.txt v(ph1) v(ph5) v(sel) v(sel_b) v(fb) v(clr)
.endc
.end
"""


def windows(time, wave, level, ratio):
    """Checks the count and the sel timing of every sel window, as a dict of figures.

    A window runs from a sel rise to the next sel fall. It must hold exactly one ph1 rise (the
    injected edge) and one fb rise, and exactly ratio ph1 rises must separate the injected edges of
    consecutive windows. fb must never rise outside a window.
    """
    edges = {(name, kind): measure.crossings(time, wave[name], level, kind)
             for name in ("ph1", "ph5", "sel", "sel_b", "fb") for kind in ("rise", "fall")}
    opens, closes = edges["sel", "rise"], edges["sel", "fall"]
    if opens.size < 2:
        raise BenchError(f"ratio {ratio}: {opens.size} sel windows")
    closes = closes[closes > opens[0]]
    count = min(opens.size, closes.size)
    opens, closes = opens[:count], closes[:count]
    if np.any(closes <= opens) or np.any(opens[1:] <= closes[:-1]):
        raise BenchError(f"ratio {ratio}: sel rises and falls do not alternate")

    errors, injected, open_margin, close_margin = 0, [], [], []
    for start, stop in zip(opens, closes):
        inside = edges["ph1", "rise"][(edges["ph1", "rise"] > start) & (edges["ph1", "rise"] < stop)]
        fb = edges["fb", "rise"][(edges["fb", "rise"] > start) & (edges["fb", "rise"] < stop)]
        if inside.size != 1 or fb.size != 1:
            errors += 1
            continue
        injected.append(inside[0])

        # sel_b must be low before ph5 falls, so fb follows ph5 and not sel_b
        ph5 = edges["ph5", "fall"][(edges["ph5", "fall"] > start - 0.5 * T_REF / ratio) &
                                    (edges["ph5", "fall"] < inside[0])]
        sel_b = edges["sel_b", "fall"][edges["sel_b", "fall"] > start - 0.5 * T_REF / ratio]
        if ph5.size == 0 or sel_b.size == 0:
            errors += 1
            continue
        open_margin.append(ph5[-1] - sel_b[0])

        # sel must close after the injected ph1 rise and before ph5 rises again
        ph5_rise = edges["ph5", "rise"][edges["ph5", "rise"] > inside[0]]
        sel_b_rise = edges["sel_b", "rise"][edges["sel_b", "rise"] > start]
        closed = max(stop, sel_b_rise[0]) if sel_b_rise.size else stop
        after = stop - inside[0]
        before = ph5_rise[0] - closed if ph5_rise.size else -np.inf
        close_margin.append(min(after, before))

    counts = [np.count_nonzero((edges["ph1", "rise"] > a) & (edges["ph1", "rise"] <= b))
              for a, b in zip(injected[:-1], injected[1:])]
    errors += sum(1 for c in counts if c != ratio)

    outside = edges["fb", "rise"].size - sum(
        np.count_nonzero((edges["fb", "rise"] > a) & (edges["fb", "rise"] < b)) for a, b in zip(opens, closes))
    late = edges["fb", "rise"][edges["fb", "rise"] > closes[-1]]
    errors += outside - late.size
    if len(counts) < WINDOWS - 1:
        raise BenchError(f"ratio {ratio}: only {len(counts)} whole divide cycles")
    return {"errors": errors, "counts": counts, "windows": count,
            "open_margin": min(open_margin) if open_margin else -np.inf,
            "close_margin": min(close_margin) if close_margin else -np.inf}


def main():
    env = spice.corner_environment()
    folder = env["dir"]
    spice.write_spiceinit(folder)
    level = env["vdd"] / 2

    errors, open_margin, close_margin = 0, np.inf, np.inf
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for ratio, rate, reset_end in CASES:
        name = f"div{ratio}_{rate / 1e8:.0f}"
        t_stop = spice.on_grid(reset_end + 0.6e-9 + WINDOWS * ratio / rate)
        path = folder / f"{name}.sp"
        path.write_text(deck(env, ratio, t_stop, rate, reset_end, name))
        spice.run(path, folder, tstop=t_stop)
        wave = measure.read_wrdata(folder / f"{name}.txt", ["ph1", "ph5", "sel", "sel_b", "fb", "clr"])
        result = windows(wave["time"], wave, level, ratio)
        print(f"ratio {ratio} at {rate / 1e9:.1f} GHz: {result['windows']} sel windows, ph1 rises between injected edges "
              f"{[int(c) for c in result['counts']]}, errors {result['errors']}, sel_b low {result['open_margin'] * 1e12:.1f} ps "
              f"before ph5 falls, sel closes {result['close_margin'] * 1e12:.1f} ps inside its limits",
              file=sys.stderr)
        errors += result["errors"]
        open_margin = min(open_margin, result["open_margin"])
        close_margin = min(close_margin, result["close_margin"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu: {cpu:.0f} s for {len(CASES)} cases", file=sys.stderr)

    print(f"count_errors = {errors}")
    print(f"sel_open_margin_ps = {open_margin * 1e12:.1f}")
    print(f"sel_close_margin_ps = {close_margin * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        sys.exit(1)
