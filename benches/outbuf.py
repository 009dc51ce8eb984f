import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import core, measure, mismatch, ringsweep, spice  # noqa: E402

# The ring runs free at its band with the divider held in reset and the reference still. In lock the
# injected edge moves one edge in N by the static phase error only, a change of the mean duty cycle
# well under 0.1 %, while a reference edge inside a few measured periods would weigh N times too much.
SETTLE = 0.45e-9
MEASURED = 2
T_STOP = 1.5e-9
MAX_STEP = 2e-12
CENTRE = 50.0
PROBES = {"ph5": "xmdll.ph5", "clk_out": "clk_out"}

# A seed moves the free ring by up to 7 %, so its band and vctrl are found again from the
# nominal table scaled by the seed's measured frequency, as the band search would. At tt a seed 5 %
# off read within 0.13 % of its duty cycle at 4.0 GHz, so a ring within 1 % is taken as it is.
TOLERANCE = 0.01
RETARGETS = 2
SPREAD = 0.10
VCTRLS = (ringsweep.VCTRL_LOW, ringsweep.VCTRL_MID - ringsweep.KVCO_STEP, ringsweep.VCTRL_MID,
          ringsweep.VCTRL_MID + ringsweep.KVCO_STEP, ringsweep.VCTRL_HIGH)
TAGS = ("low", "minus", "mid", "plus", "high")


class BenchError(Exception):
    pass


def last_periods(rises, falls, count):
    """The last count whole periods of a clock, as their rises and the falls between them."""
    if rises.size < count + 1:
        raise BenchError(f"{rises.size} rising edges after the ring has settled, {count + 1} needed")
    rises = rises[-(count + 1):]
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    return rises, falls


def figures(wave, level, count):
    """Duty cycle and frequency of clk_out and ph5 over their last count periods, all after SETTLE."""
    result = {}
    for name in PROBES:
        rises = measure.crossings(wave["time"], wave[name], level, "rise")
        rises, falls = last_periods(rises[rises >= SETTLE], measure.crossings(wave["time"], wave[name], level, "fall"),
                                    count)
        cycles = measure.duty_cycles(rises, falls)
        result[name] = {"duty": measure.duty_pct(rises, falls), "least": float(cycles.min()),
                        "most": float(cycles.max()), "f": count / (rises[-1] - rises[0])}
    return result


def bands(target):
    """The nominal band of target, with the dc currents and the sweep that a seed's retarget needs."""
    ringsweep.prepare()
    dc = ringsweep.dc_currents()
    currents = dc["currents"]
    levels = np.linspace(*ringsweep.sweep_span(currents), ringsweep.SWEEP_POINTS)
    upper = ringsweep.UPPER_POINTS
    table = ringsweep.frequency_sweep(levels[-upper], levels[-1], count=upper)
    if table[0, 1] > ringsweep.LOWER_SWEEP_SHARE * (1 - SPREAD) * target:
        lower = ringsweep.frequency_sweep(levels[0], levels[-upper], count=ringsweep.SWEEP_POINTS - upper + 1,
                                          part="_lower")
        table = np.vstack([lower[:-1], table])
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) <= 0):
        raise BenchError("ring frequency is not monotonic in isum over the sweeps")
    if ringsweep.CLOSED_RUNS:
        raise BenchError(f"the sweep ran with sel closed ({', '.join(ringsweep.CLOSED_RUNS)})")
    return currents, table, ringsweep.band_in(currents, table, target)


def table_frequency(currents, table, code, vctrl):
    f = [ringsweep.frequency_of(table, currents[tag][code]) for tag in TAGS]
    return float(np.interp(vctrl, VCTRLS, f))


def deck(env, setting, name, t_stop):
    control = (f"tran {MAX_STEP * 1e12:.0f}p {spice.on_grid(t_stop) * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p\n"
               f"wrdata {name}.txt {' '.join(f'v({node})' for node in PROBES.values())}")
    text = core.deck(f"output buffer driven by the free ring at code {setting['code']} and vctrl "
                     f"{setting['vctrl']:.4f} V", env, 2 * t_stop, t_stop, setting["vctrl"],
                     core.code_sources(setting["code"]), 2 * t_stop, control)
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(env, setting, name, t_stop, count):
    spice.run(deck(env, setting, name, t_stop), env["dir"], tstop=spice.on_grid(t_stop))
    wave = measure.read_wrdata(str(env["dir"] / f"{name}.txt"), list(PROBES))
    return figures(wave, env["vdd"] / 2, count)


def run_seed(env, currents, table, band, seed):
    """Band, vctrl and figures of one seed (nominal for None), with the log lines of its retargets."""
    label = "nominal" if seed is None else f"seed{seed}"
    seeded = env if seed is None else mismatch.write(env, env["dir"], seed)
    setting = {"code": band["code"], "vctrl": band["vctrl"]}
    notes = []
    for attempt in range(RETARGETS + 1):
        name = f"outbuf_{label}" + (f"_retarget{attempt}" if attempt else "")
        result = simulate(seeded, setting, name, T_STOP, MEASURED)
        f = result["clk_out"]["f"]
        notes.append(f"code {setting['code']}, vctrl {setting['vctrl']:.4f} V: {f / 1e9:.4f} GHz")
        if abs(f / core.F_OUT - 1) <= TOLERANCE:
            break
        if attempt == RETARGETS:
            raise BenchError(f"{label}: the ring runs at {f / 1e9:.4f} GHz after {RETARGETS} retargets")
        ratio = f / table_frequency(currents, table, setting["code"], setting["vctrl"])
        found = ringsweep.band_in(currents, table, core.F_OUT / ratio)
        setting = {"code": found["code"], "vctrl": found["vctrl"]}
    return result, notes


def describe(label, result):
    out, ph5 = result["clk_out"], result["ph5"]
    return (f"{label}: clk_out {out['duty']:.2f} % (periods {out['least']:.2f} to {out['most']:.2f} %), "
            f"ph5 {ph5['duty']:.2f} % (periods {ph5['least']:.2f} to {ph5['most']:.2f} %), "
            f"{out['f'] / 1e9:.4f} GHz")


def main():
    env = spice.corner_environment()
    spice.write_spiceinit(env["dir"])

    # band at this corner
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    currents, table, band = bands(core.F_OUT)
    print(f"band: code {band['code']}, {core.F_OUT / 1e9:.1f} GHz at vctrl {band['vctrl']:.4f} V", file=sys.stderr)
    middle = resource.getrusage(resource.RUSAGE_CHILDREN)

    # nominal and every seed
    seeds = (None,) + mismatch.SEEDS
    results = []
    for seed in seeds:
        result, notes = run_seed(env, currents, table, band, seed)
        label = "nominal" if seed is None else f"seed {seed}"
        print(f"{label}: " + "; ".join(notes), file=sys.stderr)
        print(describe(label, result), file=sys.stderr, flush=True)
        results.append(result)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    nominal, seeded = results[0], results[1:]
    band_cpu = (middle.ru_utime + middle.ru_stime) - (before.ru_utime + before.ru_stime)
    seed_cpu = (after.ru_utime + after.ru_stime) - (middle.ru_utime + middle.ru_stime)
    print(f"cpu: {band_cpu:.0f} s for the band, {seed_cpu:.0f} s for the nominal run and "
          f"{len(mismatch.SEEDS)} seeds", file=sys.stderr)

    print(f"duty_pct = {measure.furthest_from([r['clk_out']['duty'] for r in seeded], CENTRE):.2f}")
    print(f"duty_nominal_pct = {nominal['clk_out']['duty']:.2f}")
    print(f"ph5_duty_pct = {measure.furthest_from([r['ph5']['duty'] for r in seeded], CENTRE):.2f}")
    print(f"ph5_duty_nominal_pct = {nominal['ph5']['duty']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ringsweep.BenchError, spice.SimulationError, ValueError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
