import argparse
import inspect
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# this file's own folder would shadow the model package, which has no __init__.py
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from mdll import spice  # noqa: E402
from model import fit  # noqa: E402
from model import acquire  # noqa: E402
from model.loop import Loop, ModelError, jitter_transfer, worse_bandwidth  # noqa: E402

N = 16
F_REF = 250e6
WINDOW_POINTS = (0.30, 0.35, 0.40, 0.45, 0.50)
BANDWIDTH_LIMITS = (6e6, 25e6)
TEMP_STEP = 20.0
TOLERANCE_PS = 5.0
SETTLE_CYCLES = 400


def describe_run(corner):
    def git(*words):
        result = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD") or "of unknown commit"
    changed = git("status", "--porcelain", "--untracked-files=no")
    state = " with local changes" if changed else ""
    return f"bench model at {corner}, schematic netlists of commit {commit}{state}"


def loop_figures(params):
    """Bandwidth and peaking from the model's own transfer at each window point, N = 16 and 8."""
    figures = {}
    for n, suffix in ((N, ""), (8, "_n8")):
        bandwidths, peaks = [], []
        for vctrl in WINDOW_POINTS:
            transfer = jitter_transfer(params, n, vctrl)
            tag = f"{round(vctrl * 100):03d}"
            bandwidths.append(transfer["bandwidth_hz"] / 1e6)
            peaks.append(transfer["peaking_db"])
            poles = " ".join(_pole(pole) for pole in transfer["poles"])
            print(f"transfer at N = {n}, {vctrl:.2f} V: code {transfer['code']}, g {transfer['g']:.4f}, "
                  f"bandwidth {bandwidths[-1]:.3f} MHz, peaking {peaks[-1]:.3f} dB at "
                  f"{transfer['peak_hz'] / 1e6:.1f} MHz, poles {poles}")
            if n != N:
                continue
            figures[f"code_{tag}"] = transfer["code"]
            figures[f"g_{tag}"] = transfer["g"]
            figures[f"bw_mhz_{tag}"] = bandwidths[-1]
            figures[f"peaking_db_{tag}"] = peaks[-1]
            for index, pole in enumerate(transfer["poles"], 1):
                figures[f"pole_{index}_{tag}"] = pole.real
                if isinstance(pole, complex):
                    figures[f"pole_{index}_imag_{tag}"] = pole.imag
        figures[f"bw_mhz{suffix}"] = worse_bandwidth(bandwidths, BANDWIDTH_LIMITS[0] / 1e6,
                                                     BANDWIDTH_LIMITS[1] / 1e6)
        figures[f"peaking_db{suffix}"] = max(peaks)
    return figures


def _pole(pole):
    return f"{pole.real:+.4f}{pole.imag:+.4f}j" if isinstance(pole, complex) else f"{pole:+.4f}"


def microseconds(time_s):
    return "never" if time_s is None else f"{time_s * 1e6:.4f} us"


def lock_point(params, code):
    loop = Loop(params, n=N)
    errors = loop.settle(code, SETTLE_CYCLES)
    if max(abs(error) for error in errors[-20:]) > TOLERANCE_PS:
        raise ModelError(f"the model does not settle at code {code}: last error {errors[-1]:.2f} ps")
    return loop.vctrl, errors[-1]


# each sign-off corner's own temperature (C) and supply (V), as the limits file sets them
OWN_CONDITION = {"tt": (25, 0.70), "ss": (125, 0.665), "ff": (-40, 0.735)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write-case", action="store_true",
                        help="write the fitted parameters to tests/cases/model_<corner>.json")
    args = parser.parse_args()
    write_case = args.write_case or float(os.environ.get("SIGNOFF_WRITE_CASE", "0")) > 0

    env = spice.corner_environment()
    corner = env["corner"]
    folder = Path(env["dir"])
    name = describe_run(corner)
    params, fit_cpu, failures = fit.fit(env, folder / "fit", name)
    params.save(folder / f"model_{corner}.json")
    print(f"run: {params.run}")
    for key, value in params.figures.items():
        print(f"{key} = {value:.6g}")

    print(f"loop terms: phase memory m = {params.phase_memory:.4g}, fb drag d = {params.fb_drag:.4g}")
    try:
        figures = loop_figures(params)
    except ModelError as error:
        failures.append(f"no transfer: {error}")
        figures = {}
    for key, value in figures.items():
        if key not in ("bw_mhz", "peaking_db"):
            print(f"{key} = {value:.6g}")

    # cold lock and relock from mdll_ctrl itself in Icarus around the model
    try:
        runs = acquire.run(params, folder / "acquire", n=N, temp_step=TEMP_STEP, tolerance_ps=TOLERANCE_PS)
    except acquire.AcquireError as error:
        failures.append(str(error))
        runs = {}
    cold = runs.get("cold_lock")
    if cold is not None:
        codes = " ".join(f"{code:02X}" for code in cold["codes"])
        print(f"search: {cold['state']} on code {cold['code']} (0x{cold['code']:02X}) after {cold['windows']} windows, "
              f"codes {codes}")
        print(f"cold lock: pump from {microseconds(cold['pump_s'])}, within {TOLERANCE_PS:g} ps from "
              f"{microseconds(cold['time_s'])}, lock flag from {microseconds(cold['lock_s'])}")
    if cold is not None and cold["state"] == "frozen":
        code = cold["code"]
    else:
        code = params.lock_code(N, params.vmid)
        failures.append(f"the band search ended {cold['state'] if cold else 'without figures'}")
    if cold is not None and cold["state"] == "frozen" and cold["time_s"] is None:
        failures.append(f"the loop did not settle within {TOLERANCE_PS:g} ps after the search")

    vctrl_lock, error_lock = lock_point(params, code)
    g_lock = params.gain(N, code, vctrl_lock)
    print(f"lock: code {code} (0x{code:02X}), vctrl {vctrl_lock:.4f} V, error {error_lock:.3f} ps, g {g_lock:.4f}")
    print(f"lock_vctrl_v = {vctrl_lock:.6g}")
    print(f"g_lock = {g_lock:.6g}")

    relock_times = []
    for case in acquire.RELOCK_CASES:
        result = runs.get(case)
        if result is None:
            continue
        codes = " ".join(f"{code:02X}" for code in result["codes"])
        print(f"relock at N = {result['n']}: {result['start_temp']:+.0f} to {result['temp']:+.0f} C from vctrl "
              f"{result['start_vctrl']:.4f} V, codes {codes} in {result['windows']} windows, vctrl "
              f"{result['vctrl']:.4f} V, pump from {microseconds(result['pump_s'])}, within {TOLERANCE_PS:g} ps "
              f"from {microseconds(result['time_s'])}, lock flag from {microseconds(result['lock_s'])}")
        if result["time_s"] is None or result["lock_s"] is None or result["fail"]:
            failures.append(f"no relock at N = {result['n']} from {result['start_temp']:+.0f} to "
                            f"{result['temp']:+.0f} C")
        else:
            relock_times.append(result["time_s"])
            print(f"{case.replace('relock_', 'relock_us_')} = {result['time_s'] * 1e6:.4g}")

    # the jitter row is typical, so runs at other temperatures or supplies skip the estimate
    jitter_cpu = 0.0
    typical = (corner == "tt" and abs(float(os.environ.get("SIGNOFF_TEMP", "25")) - 25) < 1e-6
               and abs(env["vdd"] - 0.70) < 1e-6)
    if typical:
        try:
            from model import jitter
        except ImportError as error:
            failures.append(f"no jitter estimate: {error}")
        else:
            before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            # the lock point is known here, so the estimate can skip its own band search
            known = {"code": code, "vctrl": vctrl_lock}
            accepted = inspect.signature(jitter.estimate).parameters
            extra = {key: value for key, value in known.items() if key in accepted}
            estimate = jitter.estimate(env, folder / "jitter", g_lock, n=N, f_ref=F_REF, **extra)
            jitter_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            for source, value in estimate["sources"].items():
                print(f"jitter source {source}: {value:.4g} ps")
            if not math.isfinite(estimate["jitter_ps"]):
                failures.append("the jitter estimate is not a number")
            else:
                print(f"jitter_ps = {estimate['jitter_ps']:.4g}")

    if figures:
        print(f"bw_mhz = {figures['bw_mhz']:.4g}")
        print(f"peaking_db = {figures['peaking_db']:.4g}")
    if len(relock_times) == len(acquire.RELOCK_CASES):
        print(f"relock_us = {max(relock_times) * 1e6:.4g}")
    if cold is not None and cold["time_s"] is not None:
        print(f"coldlock_us = {cold['time_s'] * 1e6:.4g}")
    print(f"cpu: fit {fit_cpu:.0f} s, jitter {jitter_cpu:.0f} s")

    # a test case is the corner at its own temperature and supply; rows at other conditions
    # (the bandwidth row at 125 C and 0.735 V) run with the same switch and write nothing
    own = OWN_CONDITION.get(corner)
    at_own = own is not None and abs(float(os.environ.get("SIGNOFF_TEMP", "nan")) - own[0]) < 1e-6 \
        and abs(env["vdd"] - own[1]) < 1e-6
    if write_case and not at_own:
        print(f"no test case written: {corner} off its own temperature and supply")
    if write_case and at_own:
        path = ROOT / "tests/cases" / f"model_{corner}.json"
        params.save(path)
        print(f"wrote {path.relative_to(ROOT)}")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
