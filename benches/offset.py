import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import skew  # noqa: E402
from mdll import core, measure, mismatch, ringsweep, spice  # noqa: E402

FIRST_CYCLE = 2
CYCLES = 5

# the loop bench's step cap, so that the nominal case stands for the loop's own figure
STEP_CAP = 2.5e-12

# Trims follow reference edges 1 to CYCLES, each TRIM_AFTER the edge, once the pump's pulses have ended.
# The first sets the ring's own period from PERIOD_COUNT free periods after PERIOD_FROM, which end before
# the divider's first window for rings of 3.7 to 4.6 GHz, because with mismatch the ring can be late
# enough at the band's vctrl to lose fb. The later ones align the PFD's input stages in the nominal case
# and move towards zero net charge along the nominal case's charge slope in a seed's. A secant from the
# seed's own cycles is not used, because the injected edge carries part of each cycle's error into the
# next. Each trim after the first is held within TRIM_LIMIT of PFD error, because at ff a ring some
# 20 ps late loses fb.
TRIM_AFTER = 0.4e-9
PERIOD_FROM = 0.6e-9
PERIOD_COUNT = 12
TRIM_LIMIT = 10e-12

# a cycle's charge is read from CHARGE_AFTER the previous trim, because the step of the held vctrl charges
# the pump's output, to just before the next trim
CHARGE_AFTER = 0.2e-9
CHARGE_BEFORE = TRIM_AFTER - 0.05e-9
STOP_AFTER = 0.6e-9

# the cycles' net charge, in ps of PFD error through their own charge slope, is zero within NEAR; the slope
# needs cycles SLOPE_SPAN apart and must lie in SLOPE_RANGE
SLOPE_SPAN = 2e-12
# the nominal case's first two alignment trims aim this far to either side of aligned inputs, so that
# its cycles span a charge slope even where the first trim already lands within a fraction of a ps; the
# cycle after a trim shows only part of its step at ss, so they aim three times SLOPE_SPAN
DITHER = (6e-12, -6e-12)
SLOPE_RANGE = (10e-6, 400e-6)
NEAR = 0.5e-12
REACH = 5e-12

PROBES = {"out": "clk_out", "rpfd": "rpfd", "fb": "fb", "sel": "xmdll.sel", "bref": "xmdll.xpfd.bref",
          "bfb": "xmdll.xpfd.bfb", "pump": "i(vpump)"}


class BenchError(Exception):
    pass


def reference_edge(k):
    return skew.FIRST_EDGE + k * core.T_REF


def charge_window(k):
    return reference_edge(k) - core.T_REF + TRIM_AFTER + CHARGE_AFTER, reference_edge(k) + CHARGE_BEFORE


def stop_time():
    return spice.on_grid(reference_edge(FIRST_CYCLE + CYCLES - 1) + STOP_AFTER)


def loads():
    """The pump and the comparator on the PFD, with the logic's pins and the routes of mdll."""
    clear = f"{reference_edge(1) * 1e12:.0f}p"
    cleared = f"{(reference_edge(1) + core.EDGE) * 1e12:.0f}p"
    return f""".include {spice.ROOT}/build/netlists/kitcells.spice

* pump at the held vctrl, its output current read by Vpump
Vpump vctrl vcp 0
Xcp up up_b dn dn_b vbn cp_en preset vmid vcp vdd vss cp
Vcp_en cp_en vss {{vdd}}
Vpreset preset vss 0

* comparator, cleared through the first reference cycle by a kit inverter as from mdll_ctrl
Vcmp_clr ncmp_clr vss pwl(0 0 {clear} 0 {cleared} {{vdd}})
Xcmp_clr vss vdd ncmp_clr cmp_clr INVx1_ASAP7_75t_R
Xacqcmp up up_b dn dn_b cmp_clr vbn sub bypass vdd vss acqcmp

* logic input pins and routes
Cclk ref_pfd vss {{0.5f*cscale}}
Csub sub vss {{0.5f*cscale}}
Cbypass bypass vss {{0.5f*cscale}}
Cw_vmid vmid vss {{0.5f*wscale*cscale}}
Cw_sub sub vss {{0.5f*wscale*cscale}}
Cw_bypass bypass vss {{0.5f*wscale*cscale}}
Cw_cp_en cp_en vss {{0.5f*wscale*cscale}}
Cw_preset preset vss {{0.5f*wscale*cscale}}
Cw_cmp_clr cmp_clr vss {{0.5f*wscale*cscale}}
"""


def ring_span(level):
    """A meas of PERIOD_COUNT free ring periods from PERIOD_FROM."""
    after = f"td={PERIOD_FROM * 1e12:.0f}p"
    return (f"meas tran ring_span trig v(clk_out) val={level} rise=1 {after} "
            f"targ v(clk_out) val={level} rise={PERIOD_COUNT + 1} {after}")


def control(band, t_stop, level, slope=None):
    """Runs the transient and trims the held vctrl after each cycle but the last, as the loop would.

    Without slope the trims after the first align the PFD's input stages, the first two of them aimed
    DITHER to either side, and with it they null the pump's net charge.
    """
    probes = " ".join(name if name.startswith("i(") else f"v({name})" for name in PROBES.values())
    gain = skew.TRIM_SHARE * core.F_OUT ** 2 / (core.N * band["kvco"])
    lines = [f"let vctrl_now = {band['vctrl']:.5f}"]
    for k in range(1, FIRST_CYCLE + CYCLES - 1):
        start, end = charge_window(k)
        lines += [f"stop when time > {(reference_edge(k) + TRIM_AFTER) * 1e12:.0f}p"]
        lines += [f"tran {STEP_CAP * 1e12:.1f}p {t_stop * 1e12:.0f}p 0 {STEP_CAP * 1e12:.1f}p" if k == 1 else "resume"]
        if k == 1:
            lines += [ring_span(level),
                      f"let error = {core.N} * (ring_span / {PERIOD_COUNT} - {1 / core.F_OUT:.6e})",
                      "let aligned = 0",
                      "let net = 0"]
        else:
            target = DITHER[k - 2] if slope is None and k - 2 < len(DITHER) else 0.0
            lines += [f"meas tran bref_at when v(xmdll.xpfd.bref)={level} fall=LAST",
                      f"meas tran bfb_at when v(xmdll.xpfd.bfb)={level} fall=LAST",
                      f"meas tran pump_charge integ i(vpump) from={start * 1e12:.0f}p to={end * 1e12:.0f}p",
                      "let aligned = bfb_at - bref_at",
                      "let net = -pump_charge",
                      f"let error = aligned - {target:g}"]
        if k > 1 and slope is not None:
            lines += [f"let error = net / {slope:.6e}"]
        if k > 1:
            lines += [f"if error > {TRIM_LIMIT:g}",
                      f"let error = {TRIM_LIMIT:g}",
                      "end",
                      f"if error < {-TRIM_LIMIT:g}",
                      f"let error = {-TRIM_LIMIT:g}",
                      "end"]
        lines += [f"let vctrl_now = vctrl_now + error * {gain:.6e}",
                  "echo trim $&error $&aligned $&net $&vctrl_now",
                  "alter vctrl dc = $&vctrl_now",
                  "delete all"]
    lines += ["resume", f"wrdata offset.txt {probes}"]
    return "\n".join(lines)


def cycles_of(wave, vdd):
    """Per injected cycle: the PFD inputs' alignment, the PFD error, the pump's net charge and the injected
    period error, from the first measured cycle on."""
    t = wave["time"]
    level = vdd / 2
    edges = {(name, kind): measure.crossings(t, wave[name], level, kind)
             for name in ("out", "rpfd", "fb", "bref", "bfb") for kind in ("rise", "fall")}
    period = 1 / core.F_OUT
    numbers = range(FIRST_CYCLE - 1, FIRST_CYCLE + CYCLES)
    rpfd = [skew.first_after(edges["rpfd", "rise"], reference_edge(k), period) for k in numbers]
    for k, at in zip(numbers, rpfd):
        if np.max(wave["sel"][(t > at - period) & (t < at)], initial=0.0) <= level:
            raise BenchError(f"sel is closed at reference edge {k} ({at * 1e9:.3f} ns), so it injects nothing")
    errors = measure.injected_period_errors(edges["out", "rise"], rpfd, core.N)
    if errors.size != len(rpfd) - 1:
        raise BenchError(f"{errors.size} injected periods, {len(rpfd) - 1} expected")

    # The first injected edge follows a free ring, so the ring can wait for it by up to a period, and the
    # injected edge carries part of that into the next cycle. A cycle whose ring then comes too late for
    # fb is left out; its net charge still steered the trim.
    cycles = []
    for k, at, spe in zip(numbers[1:], rpfd[1:], errors):
        fb = edges["fb", "rise"][np.argmin(np.abs(edges["fb", "rise"] - at))] if edges["fb", "rise"].size else np.inf
        if abs(fb - at) > period:
            print(f"cycle at {at * 1e9:.2f} ns: no fb edge within a ring period of rpfd, left out", file=sys.stderr)
            continue
        bref = skew.first_after(edges["bref", "fall"], at, period)
        bfb = skew.first_after(edges["bfb", "fall"], fb, period)
        net = -measure.charge(t, wave["pump"], *charge_window(k))
        cycles.append({"at": at, "aligned": bfb - bref, "pfd_error": fb - at, "charge": net, "spe": spe})
    return cycles


def at_zero_charge(cycles):
    """The figures where the pump's net charge is zero, as in lock, with the cycles' charge slope."""
    aligned = np.array([cycle["aligned"] for cycle in cycles])
    charge = np.array([cycle["charge"] for cycle in cycles])
    if np.ptp(aligned) < SLOPE_SPAN:
        raise BenchError("the cycles' PFD inputs lie too close together for a charge slope")
    slope = float(np.polyfit(aligned, charge, 1)[0])
    if not SLOPE_RANGE[0] < slope < SLOPE_RANGE[1]:
        raise BenchError(f"the cycles' charge slope of {slope * 1e6:.1f} uA lies outside "
                         f"{SLOPE_RANGE[0] * 1e6:.0f} to {SLOPE_RANGE[1] * 1e6:.0f} uA")
    balance = charge / slope
    result = {name: measure.value_at_zero(balance, [cycle[name] for cycle in cycles], NEAR, REACH)
              for name in ("spe", "aligned", "pfd_error")}
    result["slope"] = slope
    return result


def run_case(env, folder, band, name, slope=None):
    """One open-loop run at the band, trimmed as control does, and its figures at zero net charge."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    t_stop = stop_time()
    path = folder / "offset.sp"
    path.write_text(deck(env, band, name, t_stop, control(band, t_stop, env["vdd"] / 2, slope)))
    log = spice.run(path, folder, tstop=t_stop)

    trims = [line.split()[1:] for line in log.splitlines() if line.startswith("trim ")]
    if len(trims) != FIRST_CYCLE + CYCLES - 2:
        raise BenchError(f"{name}: {len(trims)} vctrl trims in the log, {FIRST_CYCLE + CYCLES - 2} expected")
    vctrl = [float(trim[-1]) for trim in trims]
    print(f"{name}: vctrl trimmed to " + ", ".join(f"{v:.4f}" for v in vctrl) + " V", file=sys.stderr)
    inside = skew.LOCK_WINDOW[0] <= vctrl[-1] <= skew.LOCK_WINDOW[1]
    if name == "nominal" and not inside:
        raise BenchError(f"the nominal case settles at vctrl {vctrl[-1]:.4f} V, outside the {skew.LOCK_WINDOW[0]:.2f} "
                         f"to {skew.LOCK_WINDOW[1]:.2f} V lock window, so code {band['code']} is not the loop's band")
    if not inside:
        # the loop's search would put such a seed on a neighbouring band, which moves vctrl and not the paths
        print(f"{name}: vctrl {vctrl[-1]:.4f} V lies outside the lock window on the nominal band", file=sys.stderr)

    wave = measure.read_wrdata(folder / "offset.txt", list(PROBES))
    cycles = cycles_of(wave, env["vdd"])
    for cycle in cycles:
        print(f"{name}: cycle at {cycle['at'] * 1e9:.2f} ns, pfd inputs {cycle['aligned'] * 1e12:+.2f} ps apart, "
              f"pfd error {cycle['pfd_error'] * 1e12:+.2f} ps, net charge {cycle['charge'] * 1e15:+.4f} fC, "
              f"injected period error {cycle['spe'] * 1e12:+.2f} ps", file=sys.stderr)
    result = at_zero_charge(cycles)
    result["vctrl"] = vctrl[-1]
    return result


def deck(env, band, name, t_stop, control_lines):
    return core.deck(f"reference paths, pfd and pump open loop at 4.0 GHz, {name}", env, skew.FIRST_EDGE, t_stop,
                     band["vctrl"], core.code_sources(band["code"]), skew.RESET_END, control_lines,
                     extra=loads())


def ring_frequency(env, folder, band, name):
    """The ring's frequency over its PERIOD_COUNT free periods from PERIOD_FROM, at the band."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    t_stop = spice.on_grid(reference_edge(1) + TRIM_AFTER)
    path = folder / f"period_{band['code']}.sp"
    path.write_text(deck(env, band, f"{name}, ring period", t_stop,
                         f"tran {STEP_CAP * 1e12:.1f}p {t_stop * 1e12:.0f}p 0 {STEP_CAP * 1e12:.1f}p\n"
                         f"{ring_span(env['vdd'] / 2)}\necho period $&ring_span"))
    log = spice.run(path, folder, tstop=t_stop)
    found = [line.split()[1] for line in log.splitlines() if line.startswith("period ")]
    if len(found) != 1:
        raise BenchError(f"{name}: no ring period in {path.name}'s log")
    frequency = PERIOD_COUNT / float(found[0])
    print(f"{name}: the ring runs at {frequency / 1e9:.4f} GHz at code {band['code']} and vctrl "
          f"{band['vctrl']:.4f} V", file=sys.stderr)
    return frequency


def seed_band(env, folder, band, currents, table, name):
    """The band that the loop's search would give this seed.

    Mismatch moves the ring's frequency by a few percent, more than the fine range, and partly through
    the bias currents, so a table scaled by the seed's frequency on the nominal band only guesses the
    code. The seed's ring is run at that guess too, and the code is interpolated between the two.
    """
    first = ring_frequency(env, folder, band, name)
    scaled = table.copy()
    scaled[:, 1] *= first / core.F_OUT
    guess = ringsweep.band_in(currents, scaled, core.F_OUT)
    if guess["code"] == band["code"]:
        return guess
    second = ring_frequency(env, folder, dict(band, code=guess["code"]), name)
    per_code = (second - first) / (guess["code"] - band["code"])
    if per_code <= 0:
        raise BenchError(f"{name}: the ring's frequency does not rise with the code")
    code = band["code"] + int(round((core.F_OUT - first) / per_code))
    kvco = band["kvco"] * first / core.F_OUT
    vctrl = band["vctrl"] + (core.F_OUT - first - per_code * (code - band["code"])) / kvco
    print(f"{name}: code {code} at vctrl {vctrl:.4f} V", file=sys.stderr)
    return dict(band, code=code, vctrl=vctrl, kvco=kvco)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    env = spice.corner_environment()
    folder = env["dir"]
    spice.write_spiceinit(folder)

    began = cpu_seconds()
    currents, table = ringsweep.band_table(core.F_OUT)
    band = ringsweep.band_in(currents, table, core.F_OUT)
    band_cpu = cpu_seconds() - began
    print(f"band: code {band['code']} covers {band['f_low'] / 1e9:.4f} to {band['f_high'] / 1e9:.4f} GHz over the "
          f"lock window, {core.F_OUT / 1e9:.1f} GHz at vctrl {band['vctrl']:.4f} V with a gain of "
          f"{band['kvco'] / 1e6:.0f} MHz/V")

    # a seed that gives no figure fails the bench, but the others still run, so that the log holds them all
    results, failed = {}, {}
    for seed in (None,) + mismatch.SEEDS:
        before, wall = cpu_seconds(), time.monotonic()
        name = "nominal" if seed is None else f"seed {seed}"
        try:
            if seed is None:
                case_env, case_band = env, band
            else:
                case_env = mismatch.write(env, folder / f"seed{seed}", seed)
                case_band = seed_band(case_env, folder / f"seed{seed}" / "period", band, currents, table, name)
            slope = None if seed is None else results["nominal"]["slope"]
            result = run_case(case_env, folder / name.replace(" ", ""), case_band, name, slope)
        except (BenchError, skew.BenchError, ringsweep.BenchError, spice.SimulationError, ValueError) as error:
            if seed is None:
                raise
            failed[name] = str(error)
            print(f"{name}: no figure, {error}")
            continue
        results[name] = result
        print(f"{name}: static offset {result['spe'] * 1e12:+.2f} ps at zero net charge, where the pfd inputs lie "
              f"{result['aligned'] * 1e12:+.2f} ps apart and the pfd error is {result['pfd_error'] * 1e12:+.2f} ps, "
              f"charge slope {result['slope'] * 1e6:.1f} uA, code {case_band['code']}, vctrl {result['vctrl']:.4f} V, "
              f"{cpu_seconds() - before:.0f} s of cpu in {time.monotonic() - wall:.0f} s")

    nominal = results["nominal"]["spe"]
    print(f"nominal: static offset {nominal * 1e12:+.2f} ps, spur "
          f"{measure.sawtooth_spur_dbc(nominal, core.F_OUT):.2f} dBc")
    offsets = [f"{results[name]['spe'] * 1e12:+.2f}" if name in results else "none"
               for name in (f"seed {seed}" for seed in mismatch.SEEDS)]
    print("seeds: static offset " + " ".join(offsets) + " ps")
    print(f"cpu: {band_cpu:.0f} s for the band, {cpu_seconds() - began - band_cpu:.0f} s for the nominal case and "
          f"{len(mismatch.SEEDS)} seeds")
    if failed:
        raise BenchError(f"{len(failed)} of {len(mismatch.SEEDS)} seeds gave no figure: "
                         + "; ".join(f"{name}: {reason}" for name, reason in failed.items()))
    worst = measure.worst_magnitude([results[f"seed {seed}"]["spe"] for seed in mismatch.SEEDS])
    print(f"spe_mismatch_ps = {worst * 1e12:.3f}")
    print(f"spur_mismatch_dbc = {measure.sawtooth_spur_dbc(worst, core.F_OUT):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, skew.BenchError, ringsweep.BenchError, spice.SimulationError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
