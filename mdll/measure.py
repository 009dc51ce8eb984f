import math
import os

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {"time": ..., name: ...}.

    Every vector comes as a time column and a value column, as wrdata writes
    it without wr_singlescale. The wr_vecnames header line is skipped when
    present, and the value columns take names in order.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header line
    if not _parses(lines[0]):
        header = lines.pop(0)
        if lines and len(header) != len(lines[0]):
            raise ValueError(f"{path}: header has {len(header)} fields, data has {len(lines[0])}")
    if not lines:
        raise ValueError(f"{path}: no data")

    columns = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != columns:
            raise ValueError(f"{path}: data line {number} has {len(fields)} fields, expected {columns}")
        if not _parses(fields):
            raise ValueError(f"{path}: data line {number} is not numeric")
        rows.append([float(field) for field in fields])
        if not all(math.isfinite(value) for value in rows[-1]):
            raise ValueError(f"{path}: data line {number} holds a non-finite value")
    data = np.array(rows)

    if columns != 2 * len(names):
        raise ValueError(f"{path}: {columns} columns do not fit {len(names)} vectors")
    times = data[:, 0::2]
    values = data[:, 1::2]
    if np.any(times != times[:, :1]):
        raise ValueError(f"{path}: time columns differ between vectors")

    result = {"time": data[:, 0]}
    for i, name in enumerate(names):
        result[name] = values[:, i]
    return result


def _parses(fields):
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


def crossings(time, value, level, edge):
    """Times where value crosses level, linearly interpolated.

    A sample equal to level counts as above it, so rising and falling
    crossings always alternate.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-d arrays of equal length")

    above = value >= level
    if edge == "rise":
        i = np.flatnonzero(~above[:-1] & above[1:])
    else:
        i = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - value[i]) / (value[i + 1] - value[i])
    return time[i] + share * (time[i + 1] - time[i])


def periods(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise ValueError("at least two edges are needed for a period")
    result = np.diff(edge_times)
    if np.any(result <= 0):
        raise ValueError("edge times must increase")
    return result


def pfd_errors(ref_edges, fb_edges):
    """PFD error at each reference edge: the nearest feedback edge minus the
    reference edge, so positive when fb is late."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0:
        raise ValueError("no reference edges")
    if fb_edges.size == 0:
        raise ValueError("no feedback edges")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return fb_edges[nearest] - ref_edges


def error_drift(errors):
    """Least-squares slope of the PFD error against the cycle count, in seconds a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise ValueError("at least two errors are needed for a drift")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an error is not finite")
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def lock_test(out_edges, ref_edges, fb_edges, n, cycles=10, error_ps=5.0, drift_ps=0.3):
    """Lock over the last cycles reference cycles, as (locked, errors).

    A reference cycle runs from one reference edge up to the next, and its
    PFD error is taken at its first edge (pfd_errors). Locked is 1 when every
    cycle holds exactly n output edges, every error is within error_ps and
    the errors drift by less than drift_ps a cycle (error_drift), so a loop
    that still slews towards its lock point is not counted as locked.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise ValueError(f"{ref_edges.size} reference edges, {cycles + 1} needed")

    window = ref_edges[-(cycles + 1):]
    starts, ends = window[:-1], window[1:]
    counts = np.array([np.count_nonzero((out_edges >= a) & (out_edges < b)) for a, b in zip(starts, ends)])
    errors = pfd_errors(starts, fb_edges)

    locked = (np.all(counts == n) and np.all(np.abs(errors) <= error_ps * 1e-12)
              and abs(error_drift(errors)) < drift_ps * 1e-12)
    return int(locked), errors


def lock_time(out_edges, ref_edges, fb_edges, n, tolerance_ps=5.0):
    """Time of the first reference edge from which every later cycle holds
    exactly n output edges with a PFD error within tolerance_ps, or None."""
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2:
        raise ValueError("fewer than two reference edges")
    if fb_edges.size == 0:
        raise ValueError("no feedback edges")

    starts, ends = ref_edges[:-1], ref_edges[1:]
    counts = np.array([np.count_nonzero((out_edges >= a) & (out_edges < b)) for a, b in zip(starts, ends)])
    nearest = np.abs(fb_edges[None, :] - starts[:, None]).argmin(axis=1)
    good = (counts == n) & (np.abs(fb_edges[nearest] - starts) <= tolerance_ps * 1e-12)

    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    return None if first == good.size else float(starts[first])


def injected_edges(out_edges, ref_edges, delay=0.0):
    """Index of the injected output edge for each reference edge.

    The injected edge is the first output edge at or after ref + delay,
    where delay may shift the search when out and ref are taken at nodes
    far apart. A reference edge at the end of the record with no output
    edge after it is dropped, and only that one.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    index = np.searchsorted(out_edges, ref_edges + delay, side="left")
    missing = index >= out_edges.size
    if np.count_nonzero(missing) > 1:
        raise ValueError("output edges stop before the reference edges do")
    return index[~missing]


def static_phase_error(out_edges, ref_edges, n, cycles=10, delay=0.0):
    """Static phase error in seconds, averaged over the last cycles reference cycles.

    The period after injection is the output period that ends at the
    injected edge, since the reference sets that edge in place of the
    ring's own. spe is that period minus the mean of the other n - 1
    periods since the previous injected edge, so it is positive when the
    reference arrives late and the ring waits.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    index = injected_edges(out_edges, ref_edges, delay)
    if index.size < cycles + 1:
        raise ValueError(f"{index.size} injected edges, {cycles + 1} needed")

    return float(np.mean(_period_errors(out_edges, index[-(cycles + 1):], n)))


def injected_period_errors(out_edges, ref_edges, n, delay=0.0):
    """Injected period error in seconds for each reference cycle, measured as static_phase_error is.

    Each cycle runs from the injected edge of one reference edge to that of
    the next, so ref_edges gives one error fewer than it holds edges.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    index = injected_edges(out_edges, ref_edges, delay)
    if index.size < 2:
        raise ValueError(f"{index.size} injected edges, two or more needed")
    return _period_errors(out_edges, index, n)


def _period_errors(out_edges, index, n):
    if np.any(np.diff(index) != n):
        raise ValueError(f"not {n} output periods between every pair of injected edges")
    errors = []
    for last in index[1:]:
        cycle = np.diff(out_edges[last - n:last + 1])
        errors.append(cycle[-1] - cycle[:-1].mean())
    return np.array(errors)


def sawtooth_spur_dbc(error, f_out):
    """Reference spur in dBc of a static phase error of error seconds, 20 log10(f_out |error|).

    The error repeats as a sawtooth of N steps each reference cycle, whose
    fundamental reference_spur_dbc reads within 0.06 dB of this for N = 16.
    """
    if not all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in (error, f_out)):
        raise ValueError(f"error {error!r} and f_out {f_out!r} must be finite numbers")
    if f_out <= 0:
        raise ValueError(f"f_out {f_out!r} is not a positive frequency")
    if error == 0:
        return -math.inf
    return 20 * math.log10(f_out * abs(error))


def value_at_zero(x, y, near, reach):
    """y where x is zero, from points (x, y) such as cycles of an open-loop bench.

    A point within near of zero gives its own y. Otherwise y is interpolated
    between the closest points on either side, or, with all points on one
    side, extended linearly from the closest and the closest that lies at
    least near from it in x, provided the closest lies within reach.
    """
    x = _samples(x, "x")
    y = _samples(y, "y")
    if x.size != y.size:
        raise ValueError(f"{x.size} x values against {y.size} y values")
    if not (near > 0 and reach >= near):
        raise ValueError(f"near {near!r} and reach {reach!r} must be positive, reach at least near")
    closest = int(np.argmin(np.abs(x)))
    if abs(x[closest]) <= near:
        return float(y[closest])
    below, above = np.flatnonzero(x < 0), np.flatnonzero(x > 0)
    if below.size and above.size:
        first = below[np.argmax(x[below])]
        second = above[np.argmin(x[above])]
    else:
        apart = [k for k in np.argsort(np.abs(x)) if abs(x[k] - x[closest]) >= near]
        if abs(x[closest]) > reach or not apart:
            raise ValueError("the points neither bracket nor come near x = 0")
        first, second = closest, apart[0]
    share = -x[first] / (x[second] - x[first])
    return float(y[first] + share * (y[second] - y[first]))


def worst_magnitude(values):
    """The value of largest magnitude, with its sign. Every value must be a finite number."""
    values = _samples(values, "worst")
    return float(values[np.argmax(np.abs(values))])


def charge(time, current, t_from, t_to):
    """Charge in coulombs that current carries from t_from to t_to, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and current must be equal-length arrays of two or more samples")
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ValueError(f"window {t_from} to {t_to} s is outside the record")
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    i = np.concatenate(([np.interp(t_from, time, current)], current[inside], [np.interp(t_to, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def reference_spur_dbc(out_edges, f_ref, n, cycles=10):
    """Reference spur in dBc from the last cycles * n output periods.

    With T0 the mean period of the window, the timing error is
    x[k] = t[k] - (t[0] + k * T0). X is the amplitude of its component at
    f_ref, taken as the bin at one cycle per n edges over the window, and
    the spur is 20 log10(phi / 2) with phi = 2 pi f0 |X| and f0 = n f_ref.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    count = cycles * n
    if out_edges.size < count + 1:
        raise ValueError(f"{out_edges.size} output edges, {count + 1} needed")

    t = out_edges[-(count + 1):]
    t0 = (t[-1] - t[0]) / count
    k = np.arange(count)
    x = t[:-1] - (t[0] + k * t0)

    amplitude = 2 / count * abs(np.sum(x * np.exp(-2j * np.pi * k / n)))
    phi = 2 * np.pi * n * f_ref * amplitude
    if phi == 0:
        return -math.inf
    return 20 * math.log10(phi / 2)


def step_error_pct(model_samples, transistor_samples):
    """Sum of |model - transistor| over the sum of |transistor|, in percent.

    Both are PFD errors of the same cycles, from the step cycle on. Every
    sample must be a finite number and the two lists must pair up.
    """
    model = _samples(model_samples, "model")
    transistor = _samples(transistor_samples, "transistor")
    if model.size != transistor.size:
        raise ValueError(f"{model.size} model samples against {transistor.size} transistor samples")
    total = float(np.sum(np.abs(transistor)))
    if total == 0:
        raise ValueError("the transistor samples hold no step response")
    return float(np.sum(np.abs(model - transistor)) / total * 100)


def large_samples(samples, settled, factor):
    """Count of leading samples larger than factor times settled, the size of the settled error.

    The count ends before the first sample that falls within the settled
    error so scaled, and it is zero when the first one does.
    """
    values = _samples(samples, "step")
    if not (isinstance(settled, (int, float, np.floating)) and math.isfinite(settled) and settled >= 0):
        raise ValueError(f"settled error {settled!r} is not a finite size")
    if not (math.isfinite(factor) and factor > 0):
        raise ValueError(f"factor {factor!r} is not a positive number")
    inside = np.flatnonzero(np.abs(values) <= factor * settled)
    return int(inside[0]) if inside.size else int(values.size)


def _samples(samples, name):
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} samples are not numbers: {error}") from error
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} samples must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a {name} sample is not finite")
    return values


def step_recurrence(samples, offset=0.0, rank_tolerance=1e-6):
    """Least-squares fit of y[k+1] = a y[k] + b y[k-1] to y = samples - offset, as (a, b).

    With offset None the settled level is fitted too, as a constant term,
    so that a response still decaying at the end of the record does not
    bias a and b. A first-order decay makes the columns of the fit
    dependent, so when the smallest singular value is below rank_tolerance
    of the largest the first-order fit is returned with b = 0.
    """
    fitted = offset is None
    least = 5 if fitted else 4
    try:
        y = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the samples are not numbers: {error}") from error
    if y.ndim != 1 or y.size < least:
        raise ValueError(f"at least {least} samples are needed for a second-order fit")
    if not np.all(np.isfinite(y)) or not (fitted or math.isfinite(offset)):
        raise ValueError("a sample is not finite")
    if not fitted:
        y = y - offset
    if not np.any(y) or (fitted and np.ptp(y) == 0):
        raise ValueError("the samples hold no step response")
    y = y / np.max(np.abs(y))

    constant = [np.ones(y.size - 2)] if fitted else []
    columns = np.column_stack([y[1:-1], y[:-2], *constant])
    singular = np.linalg.svd(columns, compute_uv=False)
    if singular[-1] > rank_tolerance * singular[0]:
        solution, *_ = np.linalg.lstsq(columns, y[2:], rcond=None)
        return float(solution[0]), float(solution[1])
    constant = [np.ones(y.size - 1)] if fitted else []
    columns = np.column_stack([y[:-1], *constant])
    if not np.any(columns[:, 0]):
        raise ValueError("the samples hold no step response")
    solution, *_ = np.linalg.lstsq(columns, y[1:], rcond=None)
    return float(solution[0]), 0.0


def recurrence_poles(a, b):
    """Roots of z^2 - a z - b, the poles of y[k+1] = a y[k] + b y[k-1], as (slow, fast).

    A real pair is returned as floats, the larger magnitude first. A complex
    pair has no slow and fast pole, so it is returned as complex numbers,
    the one with the positive imaginary part first.
    """
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in (a, b)):
        raise ValueError(f"a = {a!r} and b = {b!r} must be finite numbers")
    root = a * a + 4 * b
    if root < 0:
        pole = complex(a / 2, math.sqrt(-root) / 2)
        return pole, pole.conjugate()
    first, second = (a + math.sqrt(root)) / 2, (a - math.sqrt(root)) / 2
    return (first, second) if abs(first) >= abs(second) else (second, first)


def mean_frequency(edges, t_from, t_to):
    """Mean frequency of the edges from t_from to t_to, taken between the first and the last of them."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} edges from {t_from:.4g} to {t_to:.4g} s, two or more needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def worst(values, key):
    """Largest value for key "max", smallest for "min". A NaN among them is returned as the worst."""
    if key not in ("max", "min"):
        raise ValueError(f"key must be 'max' or 'min', not {key!r}")
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(np.max(values) if key == "max" else np.min(values))


def power_mw(time, supply_current, vdd, t_from, t_to):
    """Mean supply power in mW between t_from and t_to.

    The sign of the current is dropped, because ngspice reports the current
    delivered by a supply source as negative.
    """
    charge_in_window = charge(time, supply_current, t_from, t_to)
    return abs(charge_in_window) / (t_to - t_from) * vdd * 1e3


def duty_cycles(rises, falls):
    """High time over period, in percent, for every whole period from one rise to the next.

    Each period must hold exactly one fall, so a missed or doubled edge fails
    rather than passing as a short or long high time.
    """
    rises = _edges(rises, "rise")
    falls = _edges(falls, "fall")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges, two or more needed for a whole period")
    starts, ends = rises[:-1], rises[1:]
    index = np.searchsorted(falls, starts, side="right")
    following = np.searchsorted(falls, ends, side="left")
    if np.any(following - index != 1):
        counts = sorted(set((following - index).tolist()))
        raise ValueError(f"periods holding {counts} falling edges, one expected in each")
    return (falls[index] - starts) / (ends - starts) * 100


def duty_pct(rises, falls):
    """Duty cycle in percent over the whole periods of the edges: their high time over their span."""
    rises = _edges(rises, "rise")
    duty = duty_cycles(rises, falls)
    periods = np.diff(rises)
    return float(np.sum(duty * periods) / np.sum(periods))


def furthest_from(values, centre):
    """The value furthest from centre, returned as it is, signed; the first of equals."""
    values = _samples(values, "duty")
    if not math.isfinite(centre):
        raise ValueError(f"centre {centre!r} is not finite")
    return float(values[np.argmax(np.abs(values - centre))])


def _edges(edges, name):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} edges are not numbers: {error}") from error
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be a list of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"a {name} edge is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges must increase")
    return edges
