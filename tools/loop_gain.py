"""Loop gain g of a closed-loop run from the ring's own free periods.

The injected period is left out, because the mux's delay follows the
reference's timing and would read as loop gain in the PFD errors.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop  # noqa: E402
from mdll import measure  # noqa: E402

# the cycle before the pump acts comes first, so its free periods set where the start's answer begins
FIRST = loop.T_FIRST + (loop.PUMP_EDGE - 1.5) * loop.T_REF

# a step cycle needs an error well above the settled ripple
LEAST_STEP = 5e-12


def cycle_periods(ref_edges, fb_edges, out_edges, n):
    """PFD error at each reference edge and the mean free output period of the cycle that follows it."""
    ref_edges, fb_edges, out_edges = (np.asarray(x, dtype=float) for x in (ref_edges, fb_edges, out_edges))
    if ref_edges.size < 3 or fb_edges.size < 2 or out_edges.size < n:
        raise ValueError("too few edges for a loop gain")
    errors, means = [], []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        inside = out_edges[(out_edges > start) & (out_edges < stop)]
        if inside.size != n:
            raise ValueError(f"{inside.size} output edges between reference edges at {start:.4g} s, {n} expected")
        errors.append(fb_edges[np.argmin(np.abs(fb_edges - start))] - start)
        means.append(np.mean(np.diff(inside)))
    return np.array(errors), np.array(means)


def period_gain(errors, means, n):
    """g from the step cycle (the largest error) and from a least-squares line over every cycle."""
    errors, means = np.asarray(errors, dtype=float), np.asarray(means, dtype=float)
    if errors.size != means.size or errors.size < 3:
        raise ValueError("errors and periods must pair up, three or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(means))):
        raise ValueError("an error or a period is not finite")
    moved = -n * np.diff(means)
    acting = errors[1:]
    step = int(np.argmax(np.abs(acting)))
    if abs(acting[step]) < LEAST_STEP:
        raise ValueError(f"largest PFD error {acting[step] * 1e12:.2f} ps, no step to measure")
    slope, _ = np.polyfit(acting, moved, 1)
    return float(moved[step] / acting[step]), float(slope), float(acting[step])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("loop_txt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--from", dest="t_from", type=float, default=FIRST)
    args = parser.parse_args()

    wave = measure.read_wrdata(args.loop_txt, ["out", "ref", "fb", "vctrl", "idd", "cp_en"])
    edges = {name: measure.crossings(wave["time"], wave[name], args.vdd / 2, "rise") for name in ("out", "ref", "fb")}
    ref = edges["ref"][edges["ref"] > args.t_from]
    errors, means = cycle_periods(ref, edges["fb"], edges["out"], args.n)
    g_step, g_fit, error = period_gain(errors, means, args.n)
    print(f"{errors.size} reference cycles from {args.t_from * 1e9:.0f} ns; step cycle error {error * 1e12:+.2f} ps")
    print(f"g_period_step = {g_step:.4f}")
    print(f"g_period_fit = {g_fit:.4f}")


if __name__ == "__main__":
    main()
