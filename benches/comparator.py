import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pump  # noqa: E402
from mdll import measure, mismatch, ringsweep, spice  # noqa: E402

T_REF = pump.T_REF
EDGE = pump.EDGE

# a search window of eight integrating cycles; the clear fits in the gap before its first edge
CYCLES = 8
FIRST_EDGE = 2e-9
CLEAR = (0.5e-9, 1.0e-9)
READ_BEFORE = 0.1e-9

CASES = [case for case in pump.CASES if case[0] in ("lock", "fast_step", "slow_step")]

# threshold a cycle by design, which may grow by 30 % before the dead band passes half a band step
T_DESIGN = pump.MARGIN * pump.BAND_STEP

# a breakpoint every 5 ps around each PFD edge pair, every 10 ps around the other source edges and a 20 ps cap
# between them read the integrator's levels within 0.2 mV of a 2 ps cap throughout (nominal deck at tt), in
# about a third of its CPU. A trigger that resolves slowly can still stop the run between edges, and then the
# seed is run again at 2 ps.
PACE_STEP = 5e-12
EDGE_STEP = 10e-12
PACE_BEFORE = 20e-12
PACE_AFTER = 100e-12
QUIET_STEP = 20e-12
START_STEP = 10e-12
FINE_STEP = 2e-12

COLUMNS = ["vint", "sub", "add", "bypass"]


class BenchError(RuntimeError):
    pass


def schedule(cases=CASES):
    """Windows in run order as (name, fb lead in seconds, expected word, start); each lasts CYCLES periods."""
    return [(name, steps * pump.BAND_STEP, expected, index * CYCLES * T_REF)
            for index, (name, steps, expected) in enumerate(cases)]


def edges(windows):
    """ref and fb rising edges at the sources; fb leads ref by the window's lead."""
    ref, fb = [], []
    for _, lead, _, start in windows:
        for k in range(CYCLES):
            t = start + FIRST_EDGE + k * T_REF
            ref.append(t + lead / 2)
            fb.append(t - lead / 2)
    return np.array(ref), np.array(fb)


def pwl(points):
    # fb and ref carry sub-grid leads, so corners keep 0.01 ps
    return "pwl(" + " ".join(f"{t * 1e12:.2f}p {level}" for t, level in points) + ")"


def clock_points(rises):
    points = [(0.0, "0")]
    for t in rises:
        points += [(t, "0"), (t + EDGE, "{vdd}"), (t + T_REF / 2, "{vdd}"), (t + T_REF / 2 + EDGE, "0")]
    return points


def clear_points(windows):
    points = [(0.0, "{vdd}")]
    for index, (_, _, _, start) in enumerate(windows):
        if index:
            points += [(start + CLEAR[0], "0"), (start + CLEAR[0] + EDGE, "{vdd}")]
        points += [(start + CLEAR[1], "{vdd}"), (start + CLEAR[1] + EDGE, "0")]
    return points


def pace_points(events, pace=PACE_STEP, coarse=EDGE_STEP):
    """Corners every pace within the PFD's spans, every coarse within the others, and every START_STEP
    before the first.

    Each corner is a breakpoint, which is how the step is held short there while the quiet
    stretches run at the cap.
    """
    events = sorted(events)
    times = list(np.arange(0.0, events[0][0], START_STEP))
    for start, stop, fine in events:
        step = pace if fine else coarse
        times += list(start + step * np.arange(int(np.ceil((stop - start) / step)) + 1))
    times = np.unique(np.round(np.array(times) / 1e-14) * 1e-14)
    return [(t, "0" if index % 2 == 0 else "1m") for index, t in enumerate(times)]


def pace_events(windows, ref, fb):
    """Spans around every edge of the sources, marked fine where the PFD fires.

    Falling edges and the clear taken at the quiet step stopped the run in the ring's bias
    stack, so they are paced too, more coarsely.
    """
    spans = [(min(a, b) - PACE_BEFORE, max(a, b) + EDGE + PACE_AFTER, True) for a, b in zip(ref, fb)]
    spans += [(min(a, b) + T_REF / 2 - PACE_BEFORE, max(a, b) + T_REF / 2 + EDGE + PACE_AFTER, False)
              for a, b in zip(ref, fb)]
    for t, _ in clear_points(windows)[1:]:
        spans.append((t - PACE_BEFORE, t + EDGE + PACE_AFTER, False))
    merged = []
    for start, stop, fine in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]), fine or merged[-1][2])
        else:
            merged.append((start, stop, fine))
    return merged


def driver_netlist(text):
    """The nominal refbuf renamed refbuf_drive, so the bench's own drivers carry no mismatch."""
    found = re.search(r"^\.subckt\s+refbuf\s.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
    if not found:
        raise BenchError("no subcircuit refbuf in the netlist")
    block = found.group(0)
    block = re.sub(r"^(\.subckt\s+)refbuf\b", r"\1refbuf_drive", block, flags=re.I)
    return re.sub(r"^(\.ends)\s+refbuf\b", r"\1 refbuf_drive", block, flags=re.I | re.M) + "\n"


def deck(env, isum, windows, name, driver, cap=QUIET_STEP, pace=PACE_STEP):
    """ref and fb through the loop's refbuf into the PFD with its routes, one pump held at 0.4 V and the comparator."""
    ref, fb = edges(windows)
    end = windows[-1][3] + CYCLES * T_REF + FIRST_EDGE / 2
    pacing = ""
    if pace is not None:
        pacing = f"Vpace pace 0 {pwl(pace_points(pace_events(windows, ref, fb), pace))}\nRpace pace 0 1k\n"
    text = pump.head(env, f"acquisition comparator over {len(windows)} windows from the PFD", isum)
    text += f""".include {driver}
Vrst rst 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.32n 0)
Vclr_src clr_src 0 {pwl(clear_points(windows))}
Rclr clr_src clr {pump.R_SOURCE}
Vref_src ref_src 0 {pwl(clock_points(ref))}
Vfb_src fb_src 0 {pwl(clock_points(fb))}
Rref ref_src ref_in {pump.R_SOURCE}
Rfb fb_src fb_in {pump.R_SOURCE}
Xrefbuf ref_in ref ref_inj vdd 0 refbuf_drive
Xfbbuf fb_in fb fb_inj vdd 0 refbuf_drive
Cref ref 0 {{1f*wscale*cscale}}
Cref_inj ref_inj 0 {{1f*wscale*cscale}}
Cfb fb 0 {{1f*wscale*cscale}}
Cfb_inj fb_inj 0 {{1f*wscale*cscale}}
Xpfd ref fb rst 0 vbn up up_b dn dn_b vdd 0 pfd
Xcmp up up_b dn dn_b clr vbn sub bypass vdd 0 acqcmp
Xcp up up_b dn dn_b vbn vdd 0 vmid vctrl vdd 0 cp
Vctrl vctrl 0 0.4
Cisum isum 0 {{0.5f*wscale*cscale}}
Cup up 0 {{0.5f*wscale*cscale}}
Cupb up_b 0 {{0.5f*wscale*cscale}}
Cdn dn 0 {{0.5f*wscale*cscale}}
Cdnb dn_b 0 {{0.5f*wscale*cscale}}
Cclr clr 0 {{0.5f*wscale*cscale}}
Cvmid vmid 0 {{0.5f*wscale*cscale}}
Csub sub 0 {{0.5f*wscale*cscale}}
Cbypass bypass 0 {{0.5f*wscale*cscale}}
Csub_load sub 0 {{0.5f*cscale}}
Cbypass_load bypass 0 {{0.5f*cscale}}
{pacing}
.control
set num_threads=1
option method=trap
tran {FINE_STEP * 1e12:g}p {end * 1e12:.2f}p 0 {cap * 1e12:g}p
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata {name}.txt v(xcmp.vint) v(sub) v(xcmp.add) v(bypass)
.endc
.end
"""
    return text, end


def level_times(start):
    """Times at which the integrator is read: before the first edge, then after each edge's pulses."""
    first = start + FIRST_EDGE
    return np.array([first - 0.5e-9] + [first + k * T_REF + 1.5e-9 for k in range(CYCLES)])


def decision_time(start):
    return start + CYCLES * T_REF + CLEAR[0] - READ_BEFORE


def window_reading(wave, start, vdd):
    """The integrator's levels, the decision, and for each trigger that fired the whole cycles before it."""
    t = wave["time"]
    times = level_times(start)
    stop = decision_time(start)
    if t[0] > times[0] or t[-1] < stop:
        raise BenchError(f"the run does not cover the window from {start * 1e9:.1f} ns")
    levels = np.interp(times, t, wave["vint"])
    decided = pump.decision(*(float(np.interp(stop, t, wave[name])) for name in ("sub", "bypass")), vdd)
    trips = {}
    for side in ("sub", "add"):
        inside = (t >= times[0]) & (t <= stop)
        rises = measure.crossings(t[inside], wave[side][inside], vdd / 2, "rise")
        if rises.size:
            trips[side] = int(np.count_nonzero(times[1:] < rises[0]))
    return {"levels": levels, "decision": decided, "trips": trips}


def trip_bracket(readings, side):
    """The trigger's level on the integrator's settled scale, bracketed over every window.

    A trigger fires during the pulse pair after the last level it did not pass, and its own
    feedback kicks vint as it switches, so the level at the switch reads tens of millivolts
    past the trip. The settled levels on either side bracket it instead: the furthest level
    that did not fire, and that level plus the window's last whole step where it fired.
    """
    sign = -1 if side == "sub" else 1
    below, above = -np.inf, np.inf
    for reading in readings:
        levels = sign * np.asarray(reading["levels"], dtype=float)
        trips = reading["trips"]
        first = min(trips.values()) if trips else len(levels) - 1
        if trips.get(side) == first:
            below = max(below, levels[:first + 1].max())
            if first >= 1:
                above = min(above, levels[first] + abs(levels[first] - levels[first - 1]))
        else:
            # once the other trigger fires its kick moves vint, so later levels say nothing of this one
            below = max(below, levels[:first + 1].max())
    if not np.isfinite(below) or not np.isfinite(above):
        return None
    return tuple(sorted((sign * below, sign * above)))


def cycle_gain(case_levels, lock_levels, cycles, lead):
    """Integrator gain in volts per second of fb lead a cycle, from the case's steps less the lock window's
    over the same first cycles, so the drift common to both drops out."""
    if cycles < 1:
        raise BenchError("no whole cycle before the trip, so the integrator's gain is not seen")
    if lead == 0:
        raise BenchError("no lead, so no gain")
    case_steps = np.diff(np.asarray(case_levels, dtype=float))[:cycles]
    lock_steps = np.diff(np.asarray(lock_levels, dtype=float))[:cycles]
    if case_steps.size < cycles or lock_steps.size < cycles:
        raise BenchError(f"fewer than {cycles} cycles of levels")
    gain = -float(np.mean(case_steps - lock_steps)) / lead
    if not gain > 0:
        raise BenchError("the integrator does not move with the sign of the error")
    return gain


def side_gain(readings, case, lead, side):
    """The integrator's gain for one side, over the whole cycles before a trigger fired in its case or in
    the lock window, since a trip kicks vint."""
    lock = readings["lock"]
    cycles = min([CYCLES, *readings[case]["trips"].values(), *lock["trips"].values()])
    return cycle_gain(readings[case]["levels"], lock["levels"], cycles, lead)


def threshold(readings, gain, side, cycles=CYCLES):
    """T a cycle for one side in seconds of phase error, its bracket, and whether it is only a lower bound.

    T is the trigger's distance from the cleared level over the integrator's gain and the
    window's cycles, so the comparator's zero offset stays out of it; the lock case judges that.
    """
    if not gain > 0:
        raise BenchError("the integrator's gain must be positive")
    start = readings["lock"]["levels"][0]
    bracket = trip_bracket(readings.values(), side)
    if bracket is None:
        sign = -1 if side == "sub" else 1
        reached = max(sign * (level - start) for reading in readings.values() for level in reading["levels"])
        return max(reached, 0.0) / (gain * cycles), None, True
    scale = sorted(abs(level - start) / (gain * cycles) for level in bracket)
    return float(np.mean(scale)), tuple(scale), False


def threshold_error_pct(value, design=T_DESIGN):
    if not (np.isfinite(value) and value > 0):
        raise BenchError(f"threshold {value!r} is not a positive number")
    return abs(value / design - 1) * 100


def run_seed(env, isum, driver, seed, folder):
    seeded = mismatch.write(env, folder / "seeds", seed)
    windows = schedule()
    name = f"comparator_seed{seed}"
    text, end = deck(seeded, isum, windows, name, driver)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        spice.run(path, folder, tstop=end)
    except spice.SimulationError as error:
        print(f"seed {seed}: the paced run stopped ({error}); it is run again at {FINE_STEP * 1e12:g} ps throughout")
        name += "_fine"
        text, end = deck(seeded, isum, windows, name, driver, cap=FINE_STEP, pace=None)
        path = folder / f"{name}.sp"
        path.write_text(text)
        spice.run(path, folder, tstop=end)
    try:
        wave = measure.read_wrdata(folder / f"{name}.txt", COLUMNS)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return {case: window_reading(wave, start, env["vdd"]) for case, _, _, start in windows}


def main():
    env = spice.corner_environment()
    folder = env["dir"]
    spice.write_spiceinit(folder)

    # the comparator's currents follow the ring bias, so it runs at the isum of 4.0 GHz
    ringsweep.prepare()
    table = ringsweep.frequency_sweep(*pump.SWEEP_ISUM, count=pump.SWEEP_LEVELS)
    if ringsweep.CLOSED_RUNS:
        raise BenchError("the ring sweep ran with sel closed, so its table is not the injected ring's")
    for current, f in table:
        print(f"sweep: isum {current * 1e6:7.1f} uA  f {f / 1e9:.4f} GHz")
    isum = pump.reference_isum(table, pump.F_OUT)
    print(f"ring bias at {pump.F_OUT / 1e9:.1f} GHz: isum {isum * 1e6:.1f} uA")

    driver = folder / "refbuf_drive.spice"
    driver.write_text(driver_netlist(Path(env["netlist"]).read_text()))

    print(f"band step {pump.BAND_STEP * 1e12:.2f} ps a cycle, design T {T_DESIGN * 1e12:.3f} ps a cycle "
          f"({T_DESIGN * CYCLES * 1e12:.2f} ps over {CYCLES} cycles)")
    leads = {name: steps * pump.BAND_STEP for name, steps, _ in CASES}
    wrong = 0
    errors = []
    for seed in mismatch.SEEDS:
        readings = run_seed(env, isum, driver, seed, folder)
        for name, steps, expected in CASES:
            got = readings[name]["decision"]
            wrong += got != expected
            levels = " ".join(f"{v * 1e3:.1f}" for v in readings[name]["levels"])
            print(f"seed {seed}: {name} ({leads[name] * 1e12:+.1f} ps a cycle) gives {got}, expects {expected}; "
                  f"vint {levels} mV")
        gains = {}
        for side, case in (("sub", "fast_step"), ("add", "slow_step")):
            try:
                gains[side] = side_gain(readings, case, leads[case], side)
            except BenchError as error:
                print(f"seed {seed}: no {side} gain from {case} ({error})")
        if not gains:
            raise BenchError(f"seed {seed}: the integrator's gain is seen on neither side")
        for side in ("sub", "add"):
            gain = gains.get(side, next(iter(gains.values())))
            value, bracket, bound = threshold(readings, gain, side)
            error = threshold_error_pct(value)
            errors.append(error)
            text = (f"seed {seed}: T {side} {'above ' if bound else ''}{value * 1e12:.3f} ps a cycle "
                    f"({value * CYCLES * 1e12:.2f} ps over the window), {value / T_DESIGN - 1:+.1%} of design, "
                    f"gain {gain * 1e-9:.3f} mV/ps a cycle" + ("" if side in gains else " from the other side"))
            if bracket:
                text += f", bracket {bracket[0] * 1e12:.3f} to {bracket[1] * 1e12:.3f} ps"
            else:
                text += ", no trip in any window, so a lower bound"
            print(text)
        lock = readings["lock"]
        cycles = min([CYCLES, *lock["trips"].values()])
        drift = lock["levels"][cycles] - lock["levels"][0]
        print(f"seed {seed}: integrator drift at zero error {drift * 1e3:+.1f} mV over {cycles} cycles")

    used = os.times()
    print(f"cpu: {used.children_user + used.children_system:.0f} s in ngspice, "
          f"{used.user + used.system:.0f} s in the bench itself")
    print(f"wrong_decisions = {wrong}")
    print(f"threshold_error_pct = {max(errors):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pump.BenchError, ringsweep.BenchError, spice.SimulationError, ValueError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
