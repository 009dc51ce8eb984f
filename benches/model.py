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
from model.loop import Loop, ModelError, bandwidth_hz, peaking_db, worse_bandwidth  # noqa: E402

N = 16
F_REF = 250e6
WINDOW = (0.30, 0.50)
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
    figures = {}
    for vctrl in WINDOW:
        code = params.lock_code(N, vctrl)
        g = params.gain(N, code, vctrl)
        tag = f"{round(vctrl * 100):03d}"
        figures[f"code_{tag}"] = code
        figures[f"g_{tag}"] = g
        figures[f"bw_mhz_{tag}"] = bandwidth_hz(g, F_REF) / 1e6
        figures[f"peaking_db_{tag}"] = peaking_db(g)
    figures["bw_mhz"] = worse_bandwidth([figures[f"bw_mhz_{round(v * 100):03d}"] for v in WINDOW],
                                        BANDWIDTH_LIMITS[0] / 1e6, BANDWIDTH_LIMITS[1] / 1e6)
    figures["peaking_db"] = max(figures[f"peaking_db_{round(v * 100):03d}"] for v in WINDOW)
    return figures


def microseconds(time_s):
    return "never" if time_s is None else f"{time_s * 1e6:.4f} us"


def lock_point(params, code):
    loop = Loop(params, n=N)
    errors = loop.settle(code, SETTLE_CYCLES)
    if max(abs(error) for error in errors[-20:]) > TOLERANCE_PS:
        raise ModelError(f"the model does not settle at code {code}: last error {errors[-1]:.2f} ps")
    return loop.vctrl, errors[-1]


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

    figures = loop_figures(params)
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
    for case in ("relock_hotter", "relock_colder"):
        result = runs.get(case)
        if result is None:
            continue
        codes = " ".join(f"{code:02X}" for code in result["codes"])
        print(f"relock: {result['temp_step']:+.0f} C from vctrl {result['start_vctrl']:.4f} V, codes {codes} "
              f"in {result['windows']} windows, vctrl {result['vctrl']:.4f} V, pump from "
              f"{microseconds(result['pump_s'])}, within {TOLERANCE_PS:g} ps from {microseconds(result['time_s'])}, "
              f"lock flag from {microseconds(result['lock_s'])}")
        if result["time_s"] is None or result["lock_s"] is None or result["fail"]:
            failures.append(f"no relock after a {result['temp_step']:+.0f} C step")
        else:
            relock_times.append(result["time_s"])

    jitter_cpu = 0.0
    if corner == "tt":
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

    print(f"bw_mhz = {figures['bw_mhz']:.4g}")
    print(f"peaking_db = {figures['peaking_db']:.4g}")
    if len(relock_times) == 2:
        print(f"relock_us = {max(relock_times) * 1e6:.4g}")
    if cold is not None and cold["time_s"] is not None:
        print(f"coldlock_us = {cold['time_s'] * 1e6:.4g}")
    print(f"cpu: fit {fit_cpu:.0f} s, jitter {jitter_cpu:.0f} s")

    if write_case:
        path = ROOT / "tests/cases" / f"model_{corner}.json"
        params.save(path)
        print(f"wrote {path.relative_to(ROOT)}")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
