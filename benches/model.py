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
from model.acquire import cold_lock, relock  # noqa: E402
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

    cold = cold_lock(params, n=N, tolerance_ps=TOLERANCE_PS)
    decisions = " ".join(f"{word:03X}{'S' if sub else ''}{'B' if bypass else ''}" for word, sub, bypass in
                         cold["history"])
    print(f"search: {cold['state']} at code {cold['code']} (0x{cold['code']:02X}) after {cold['decisions']} "
          f"decisions: {decisions}")
    if cold["state"] == "frozen":
        code = cold["code"]
    else:
        code = params.lock_code(N, params.vmid)
        failures.append(f"the band search ended {cold['state']}")
    if cold["time_s"] is None and cold["state"] == "frozen":
        failures.append("the loop did not settle within 5 ps after the search")

    vctrl_lock, error_lock = lock_point(params, code)
    g_lock = params.gain(N, code, vctrl_lock)
    print(f"lock: code {code} (0x{code:02X}), vctrl {vctrl_lock:.4f} V, error {error_lock:.3f} ps, g {g_lock:.4f}")
    print(f"lock_vctrl_v = {vctrl_lock:.6g}")
    print(f"g_lock = {g_lock:.6g}")

    relock_times = []
    for step in (TEMP_STEP, -TEMP_STEP):
        result = relock(params, code, n=N, temp_step=step, tolerance_ps=TOLERANCE_PS)
        moved = [index for index, value in enumerate(result["codes"][1:], start=1)
                 if value != result["codes"][index - 1]]
        print(f"relock: {step:+.0f} C from vctrl {result['start_vctrl']:.4f} V, code {code} to {result['code']}"
              f" ({len(moved)} band steps), vctrl {result['vctrl']:.4f} V, "
              + (f"within {TOLERANCE_PS:g} ps from {result['time_s'] * 1e6:.4f} us" if result["time_s"] is not None
                 else "not settled"))
        if result["time_s"] is None:
            failures.append(f"no relock after a {step:+.0f} C step")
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
    if cold["time_s"] is not None:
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
