import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import core, measure, spice  # noqa: E402

T_FIRST = 2e-9
T_RELEASE = 1e-9
T_SWITCH = 16e-9
JUDGED = 10
T_STOP = 56.5e-9
MAX_STEP = 5e-12
VCTRL = 0.40
GRID = 0.1e-12

# A cycle counts as wrong when its net charge in the direction of the error at the PFD inputs is
# below a floor: 100 ps, or half the input error where that is smaller. A PFD that is dead (0) or
# stuck with UP high (-4 ns) then counts every cycle in which fb leads, and so does one that reports
# under half its error. Right after the step fb can still trail rpfd, because the slow ring was not
# injected, and there UP is the right answer.
FLOOR = 100e-12

# slow and fast codes at each corner: at 0.40 V, 16 ring cycles take about 4.6 ns and 3.5 ns
CODES = {"tt": (119, 191), "ss": (128, 247), "ff": (145, 219)}


def net_dn(time, up, dn, level, centres, period=core.T_REF, grid=GRID):
    """DN-only minus UP-only time in one reference period centred on each rpfd rise."""
    time = np.asarray(time, dtype=float)
    result = []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"the window around {centre * 1e9:.3f} ns is outside the run")
        points = np.arange(start, stop, grid)
        up_high = np.interp(points, time, up) > level
        dn_high = np.interp(points, time, dn) > level
        result.append(((dn_high & ~up_high).sum() - (up_high & ~dn_high).sum()) * grid)
    return np.array(result)


def input_leads(centres, fb_rises, sel_rises, period=core.T_REF):
    """How far fb leads each rpfd rise (positive when fb comes first), from the nearest fb rise.

    A late ring gives no fb edge near rpfd when the reference arrives before sel opens, because the
    mux then takes the reference before ph5 falls. Such a cycle, with a sel window but no fb edge,
    counts as fb trailing by half a reference period. A cycle with neither has no compared edge at
    all, so it counts as fb leading without bound, and only net DN passes it.
    """
    fb_rises = np.asarray(fb_rises, dtype=float)
    sel_rises = np.asarray(sel_rises, dtype=float)
    result = []
    for centre in centres:
        near = fb_rises[np.abs(fb_rises - centre) < period / 2]
        if near.size:
            result.append(centre - near[np.argmin(np.abs(near - centre))])
        elif np.any(np.abs(sel_rises - centre) < period / 2):
            result.append(-period / 2)
        else:
            result.append(np.inf)
    return np.array(result)


def wrong_sign_cycles(net, leads, floor=FLOOR):
    """Cycles whose net charge in the direction of the input error is below the floor."""
    net = np.asarray(net, dtype=float)
    leads = np.asarray(leads, dtype=float)
    if net.size == 0 or net.shape != leads.shape or not np.all(np.isfinite(net)) or np.any(np.isnan(leads)):
        raise ValueError("no finite net charge and input error to judge")
    floors = np.minimum(floor, np.abs(leads) / 2)
    return int(np.count_nonzero(np.where(leads >= 0, net, -net) < floors))


def judged_edges(rpfd_rises, t_switch=T_SWITCH, count=JUDGED):
    """The first count rpfd rises after the code step."""
    after = np.asarray(rpfd_rises, dtype=float)
    after = after[after > t_switch + core.EDGE]
    if after.size < count:
        raise ValueError(f"{after.size} rpfd edges after the code step, {count} needed")
    return after[:count]


def ring_cycles(time, ph5, level, start, stop):
    """Time of N free-running ring cycles, from the median of at least N ph5 periods in a window."""
    edges = measure.crossings(time, ph5, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < core.N + 1:
        raise spice.SimulationError(f"only {edges.size} ph5 edges between {start:.3e} and {stop:.3e} s")
    return core.N * float(np.median(np.diff(edges)))


# ring periods that the second choice of codes aims at, well clear of the case's bounds
SLOW_AIM = 1.12
FAST_AIM = 0.88


def rechosen_codes(codes, slow_ns, fast_ns, period=core.T_REF):
    """Codes for a slow and a fast ring, from the frequencies measured at codes.

    The ring's frequency is close to linear in the code over a few tens of codes, so the two
    measured points place the codes whose N cycles take SLOW_AIM and FAST_AIM reference periods.
    """
    slow_code, fast_code = codes
    if fast_code <= slow_code or min(slow_ns, fast_ns) <= 0 or fast_ns >= slow_ns:
        raise ValueError(f"codes {codes} with rings of {slow_ns} and {fast_ns} ns give no slope")
    slow_f, fast_f = 1 / slow_ns, 1 / fast_ns
    per_code = (fast_f - slow_f) / (fast_code - slow_code)
    period_ns = period * 1e9

    def code_for(aim):
        return slow_code + (1 / (aim * period_ns) - slow_f) / per_code

    chosen = (int(np.floor(code_for(SLOW_AIM))), int(np.ceil(code_for(FAST_AIM))))
    if chosen[0] < 0 or chosen[1] > 255 or chosen[0] >= chosen[1]:
        raise ValueError(f"no codes within 0 to 255 give the case: {chosen}")
    return chosen


def ring_fits(slow_ns, fast_ns, period=core.T_REF):
    """The case needs a ring that waits for the reference after the step, and one that was late before it."""
    return slow_ns >= 1.05 * period * 1e9 and fast_ns <= 0.95 * period * 1e9


def run_case(env, folder, codes, name, step=MAX_STEP):
    control = (f"tran 0.5p {T_STOP * 1e12:.0f}p 0 {step:.2g}\n"
               f"wrdata {name}.txt v(up) v(dn) v(xmdll.ph5) v(rpfd) v(fb) v(xmdll.sel)")
    path = folder / f"{name}.sp"
    path.write_text(core.deck("pfd sign after a step from a slow to a fast band under injection", env, T_FIRST,
                              T_STOP, VCTRL, core.code_sources(*codes, T_SWITCH), T_RELEASE, control))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # at ff the step control can fail as the window latch sets inside a waiting window; the run is
    # made once more at half the cap, and a second stop fails the bench
    try:
        spice.run(path, folder, tstop=T_STOP)
    except spice.SimulationError as error:
        if step < MAX_STEP:
            raise
        print(f"{name} stopped ({error}); it is run again at half the step cap", file=sys.stderr)
        return run_case(env, folder, codes, name + "_fine", step / 2)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    wave = measure.read_wrdata(folder / f"{name}.txt", ["up", "dn", "ph5", "rpfd", "fb", "sel"])
    level = env["vdd"] / 2
    judged = judged_edges(measure.crossings(wave["time"], wave["rpfd"], level, "rise"))
    net = net_dn(wave["time"], wave["up"], wave["dn"], level, judged)
    leads = input_leads(judged, measure.crossings(wave["time"], wave["fb"], level, "rise"),
                        measure.crossings(wave["time"], wave["sel"], level, "rise"))
    slow_ns = ring_cycles(wave["time"], wave["ph5"], level, T_RELEASE + 2 * T_FIRST, T_SWITCH) * 1e9
    fast_ns = ring_cycles(wave["time"], wave["ph5"], level, judged[0], T_STOP) * 1e9
    print(f"{name}: codes slow {codes[0]}, fast {codes[1]} at vctrl {VCTRL} V, 16 ring cycles {slow_ns:.3f} "
          f"and {fast_ns:.3f} ns, cpu {cpu:.0f} s for {T_STOP * 1e9:.1f} ns", file=sys.stderr)
    return net, leads, slow_ns, fast_ns


def main():
    env = spice.corner_environment()
    folder = env["dir"]
    spice.write_spiceinit(folder)
    if env["corner"] not in CODES:
        raise spice.SimulationError(f"no slow and fast codes for corner {env['corner']}")
    codes = CODES[env["corner"]]

    # the table holds the corner's own temperature and supply; away from them (the crossings) the
    # codes are chosen again from the first run's two rings, and only the second run is judged
    net, leads, slow_ns, fast_ns = run_case(env, folder, codes, "pfdsign")
    if not ring_fits(slow_ns, fast_ns):
        codes = rechosen_codes(codes, slow_ns, fast_ns)
        print(f"codes chosen again for this temperature and supply: {codes}", file=sys.stderr)
        net, leads, slow_ns, fast_ns = run_case(env, folder, codes, "pfdsign_rechosen")

    print("net dn minus up per cycle (ps): " + " ".join(f"{x * 1e12:.0f}" for x in net), file=sys.stderr)
    print("fb lead at the pfd per cycle (ps, inf without fb or sel): " + " ".join(f"{x * 1e12:.0f}" for x in leads),
          file=sys.stderr)
    print(f"wrong_sign_cycles = {wrong_sign_cycles(net, leads)}")
    print(f"fast_net_ps = {float(np.mean(net)) * 1e12:.1f}")
    print(f"slow_ring_ns = {slow_ns:.3f}")
    print(f"fast_ring_ns = {fast_ns:.3f}")

    if not ring_fits(slow_ns, fast_ns):
        print(f"codes {codes} no longer give a slow and a fast ring at this corner", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"pfdsign bench failed: {error}", file=sys.stderr)
        sys.exit(1)
