import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import core, measure, ringsweep, spice  # noqa: E402

FIRST_EDGE = 1.2e-9

# the divider opens its first window N ring cycles after reset, just before a reference edge,
# so the ring hardly waits and its bias settles sooner
RESET_END = FIRST_EDGE - 0.15e-9
CYCLES = 1
NATURAL = 3
MAX_STEP = 2e-12
CORRECTIONS = 3
ALIGNED = 2e-12
REACH = 5e-12

# The ring's bias is still settling when the trims are made, so each takes 70 % of the step that the
# oscillator gain gives, to avoid chasing the settling.
TRIM_SHARE = 0.7
PROBES = {"ph1": "xmdll.ph1", "ph5": "xmdll.ph5", "refd_inj": "xmdll.xring.refd_inj", "refd": "xmdll.refd",
          "fb": "fb", "rpfd": "rpfd", "sel": "xmdll.sel", "bref": "xmdll.xpfd.bref", "bfb": "xmdll.xpfd.bfb"}
PARTS = ("refbuf_mux", "mux", "div_gate", "pfd_input")

LOCK_WINDOW = (0.30, 0.50)


class BenchError(Exception):
    pass


def last_before(edges, t, window):
    found = edges[(edges < t) & (edges > t - window)]
    if found.size == 0:
        raise BenchError(f"no edge within {window * 1e12:.0f} ps before {t * 1e9:.4f} ns")
    return found[-1]


def first_after(edges, t, window):
    found = edges[(edges > t) & (edges < t + window)]
    if found.size == 0:
        raise BenchError(f"no edge within {window * 1e12:.0f} ps after {t * 1e9:.4f} ns")
    return found[0]


def skew_parts(edges, level_sel, period=1 / core.F_OUT):
    """Injected-against-compared skew and its four parts for every injected reference edge, in seconds.

    edges maps (name, "rise" or "fall") to edge times, and level_sel(t) tells whether sel is open at t.
    Each part is the injected path's delay less the compared path's: refd_inj against refd at the
    replica outputs, the mux's reference input against its ring input, the fb gate against the rpfd
    gate, and the PFD's fb input stage against its reference input stage. Their sum is the stretch of
    the injected period once the PFD has aligned its two inputs, so positive means the injected edge
    is late. Each cycle also gives how far apart the PFD's input stages switched (fb side late is
    positive). The first injected edge is left out, because the ring waits for it after reset.
    """
    rpfd_edges = edges["rpfd", "rise"]
    injected = [r for r in rpfd_edges[1:] if level_sel(last_before(edges["refd_inj", "fall"], r, period))][1:]
    if not injected:
        raise BenchError("no injected reference edge after the first")

    cycles = []
    for rpfd in injected:
        refd_inj = last_before(edges["refd_inj", "fall"], rpfd, period)
        refd = last_before(edges["refd", "fall"], rpfd, period)
        ph1 = first_after(edges["ph1", "rise"], refd_inj, period)
        fb = edges["fb", "rise"][np.argmin(np.abs(edges["fb", "rise"] - rpfd))]
        if abs(fb - rpfd) > period:
            raise BenchError(f"no fb edge within a ring period of rpfd at {rpfd * 1e9:.4f} ns")
        ph5 = last_before(edges["ph5", "fall"], fb, period)
        bref = first_after(edges["bref", "fall"], rpfd, period)
        bfb = first_after(edges["bfb", "fall"], fb, period)

        # the ring's own mux delay from the cycles before the injected one
        natural = edges["ph5", "fall"][edges["ph5", "fall"] < ph5 - 0.5 * period][-NATURAL:]
        if natural.size < NATURAL:
            raise BenchError(f"too few ring cycles before the injected edge at {rpfd * 1e9:.4f} ns")
        mux_ring = float(np.mean([first_after(edges["ph1", "rise"], t, period) - t for t in natural]))

        cycle = {"at": rpfd, "aligned": bfb - bref, "mux_reference": ph1 - refd_inj, "mux_ring": mux_ring,
                 "refbuf_mux": refd_inj - refd, "mux": ph1 - refd_inj - mux_ring,
                 "div_gate": (fb - ph5) - (rpfd - refd), "pfd_input": (bfb - fb) - (bref - rpfd)}
        cycle["skew"] = sum(cycle[name] for name in PARTS)
        cycles.append(cycle)
    return cycles


def at_lock(cycles, aligned=ALIGNED, reach=REACH):
    """The figures where the PFD inputs align, from the injected cycles.

    The mux's delay moves with the ring's edge against the injected one, so the figures are taken
    where the PFD's input stages switch together, as in lock: from a cycle within aligned of that,
    else linearly between the closest cycles on either side. Without such a pair the two closest
    cycles that lie at least aligned apart are extended to it, provided the closest is within reach.
    """
    if not cycles:
        raise BenchError("no injected cycles")
    names = [name for name in cycles[0] if name != "at"]
    ordered = sorted(cycles, key=lambda cycle: abs(cycle["aligned"]))
    if abs(ordered[0]["aligned"]) <= aligned:
        return {name: ordered[0][name] for name in names}
    early = [cycle for cycle in cycles if cycle["aligned"] < 0]
    late = [cycle for cycle in cycles if cycle["aligned"] > 0]
    if early and late:
        first = max(early, key=lambda cycle: cycle["aligned"])
        second = min(late, key=lambda cycle: cycle["aligned"])
    else:
        first = ordered[0]
        apart = [cycle for cycle in ordered[1:] if abs(cycle["aligned"] - first["aligned"]) >= aligned]
        if abs(first["aligned"]) > reach or not apart:
            raise BenchError("the injected cycles neither bracket nor come near aligned PFD inputs")
        second = apart[0]
    share = -first["aligned"] / (second["aligned"] - first["aligned"])
    return {name: first[name] + share * (second[name] - first[name]) for name in names}


def figures(folder, vdd):
    names = list(PROBES)
    wave = measure.read_wrdata(folder / "skew.txt", names)
    level = vdd / 2
    edges = {(name, kind): measure.crossings(wave["time"], wave[name], level, kind)
             for name in names for kind in ("rise", "fall")}
    return skew_parts(edges, lambda t: np.interp(t, wave["time"], wave["sel"]) > level)


def control(band, t_stop, level):
    """Runs the transient and trims vctrl after each of the first injected cycles, as the loop would.

    The ring is open loop, so its injected edge lands wherever its free-running period puts it, and
    the mux's delay moves with that. Each trim moves vctrl towards the point where the next fb edge
    meets its reference at the PFD's input stages, as in lock.
    """
    probes = " ".join(f"v({node})" for node in PROBES.values())
    gain = TRIM_SHARE * core.F_OUT ** 2 / (core.N * band["kvco"])
    lines = [f"let vctrl_now = {band['vctrl']:.5f}"]
    for k in range(CORRECTIONS):
        at = FIRST_EDGE + (k + 2) * core.T_REF + 0.4e-9
        lines += [f"stop when time > {at * 1e12:.0f}p"]
        lines += [f"tran {MAX_STEP * 1e12:.1f}p {t_stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.1f}p" if k == 0 else "resume"]
        lines += [f"meas tran bref_at when v(xmdll.xpfd.bref)={level} fall=LAST",
                  f"meas tran bfb_at when v(xmdll.xpfd.bfb)={level} fall=LAST",
                  f"let vctrl_now = vctrl_now + (bfb_at - bref_at) * {gain:.6e}",
                  "echo trim $&bfb_at $&bref_at $&vctrl_now",
                  "alter vctrl dc = $&vctrl_now",
                  "delete all"]
    lines += ["resume", f"wrdata skew.txt {probes}"]
    return "\n".join(lines)


def main():
    env = spice.corner_environment()
    folder = env["dir"]
    spice.write_spiceinit(folder)

    # band at this corner and its settings
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    band = ringsweep.band_for(core.F_OUT)
    print(f"band: code {band['code']} covers {band['f_low'] / 1e9:.4f} to {band['f_high'] / 1e9:.4f} GHz over the "
          f"lock window, {core.F_OUT / 1e9:.1f} GHz at vctrl {band['vctrl']:.4f} V with a gain of "
          f"{band['kvco'] / 1e6:.0f} MHz/V", file=sys.stderr)
    band_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    t_stop = spice.on_grid(FIRST_EDGE + (CORRECTIONS + CYCLES + 1) * core.T_REF + 0.4e-9)
    path = folder / "skew.sp"
    path.write_text(core.deck("loaded injected and compared reference paths at 4.0 GHz", env, FIRST_EDGE, t_stop,
                              band["vctrl"], core.code_sources(band["code"]), RESET_END,
                              control(band, t_stop, env["vdd"] / 2)))
    log = spice.run(path, folder, tstop=t_stop)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before - band_cpu

    trims = [line.split()[1:] for line in log.splitlines() if line.startswith("trim ")]
    if len(trims) != CORRECTIONS:
        raise BenchError(f"{len(trims)} vctrl trims in the log, {CORRECTIONS} expected")
    for bfb, bref, vctrl in trims:
        print(f"trim: pfd inputs {(float(bfb) - float(bref)) * 1e12:+.1f} ps apart, vctrl set to {float(vctrl):.4f} V",
              file=sys.stderr)
    if not all(LOCK_WINDOW[0] <= float(vctrl) <= LOCK_WINDOW[1] for _, _, vctrl in trims):
        raise BenchError(f"a trim left the {LOCK_WINDOW[0]:.2f} to {LOCK_WINDOW[1]:.2f} V lock window, "
                         f"so code {band['code']} no longer centres {core.F_OUT / 1e9:.1f} GHz")

    cycles = figures(folder, env["vdd"])
    for cycle in cycles:
        print(f"cycle at {cycle['at'] * 1e9:.2f} ns: pfd inputs {cycle['aligned'] * 1e12:+.1f} ps apart, skew "
              f"{cycle['skew'] * 1e12:+.2f} ps, mux delay from refd_inj {cycle['mux_reference'] * 1e12:.1f} ps "
              f"and from ph5 {cycle['mux_ring'] * 1e12:.1f} ps", file=sys.stderr)
    result = at_lock(cycles)
    print(f"cpu: {band_cpu:.0f} s for the band, {cpu:.0f} s for the skew deck", file=sys.stderr)
    print(f"skew_ps = {result['skew'] * 1e12:.2f}")
    for name in PARTS:
        print(f"{name}_ps = {result[name] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ringsweep.BenchError, spice.SimulationError, ValueError) as error:
        print(f"skew bench failed: {error}", file=sys.stderr)
        sys.exit(1)
