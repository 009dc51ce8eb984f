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


def lock_test(out_edges, ref_edges, fb_edges, n, cycles=10, tolerance_ps=1.0):
    """Lock over the last cycles reference cycles, as (locked, errors).

    A reference cycle runs from one reference edge up to the next. Its PFD
    error is the feedback edge nearest the cycle's first reference edge
    minus that reference edge (positive when fb is late). Locked is 1 when
    every cycle holds exactly n output edges and the error moves by less
    than tolerance_ps from each cycle to the next.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise ValueError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    if fb_edges.size == 0:
        raise ValueError("no feedback edges")

    window = ref_edges[-(cycles + 1):]
    starts, ends = window[:-1], window[1:]
    counts = np.array([np.count_nonzero((out_edges >= a) & (out_edges < b)) for a, b in zip(starts, ends)])

    nearest = np.abs(fb_edges[None, :] - starts[:, None]).argmin(axis=1)
    errors = fb_edges[nearest] - starts

    drift = np.abs(np.diff(errors))
    locked = int(np.all(counts == n) and np.all(drift < tolerance_ps * 1e-12))
    return locked, errors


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

    index = index[-(cycles + 1):]
    if np.any(np.diff(index) != n):
        raise ValueError(f"not {n} output periods between every pair of injected edges")

    errors = []
    for last in index[1:]:
        cycle = np.diff(out_edges[last - n:last + 1])
        errors.append(cycle[-1] - cycle[:-1].mean())
    return float(np.mean(errors))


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
    """Worst of the first eight sample differences, in percent of the first transistor sample."""
    model = np.asarray(model_samples, dtype=float)
    transistor = np.asarray(transistor_samples, dtype=float)
    if model.size < 8 or transistor.size < 8:
        raise ValueError("eight loop-driven samples are needed from model and transistors")
    if transistor[0] == 0:
        raise ValueError("first transistor sample is zero")
    return float(np.max(np.abs(model[:8] - transistor[:8])) / abs(transistor[0]) * 100)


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
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal-length arrays of two or more samples")
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ValueError(f"window {t_from} to {t_to} s is outside the record")

    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    i = np.concatenate(([np.interp(t_from, time, current)], current[inside], [np.interp(t_to, time, current)]))
    charge = np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))
    return abs(charge) / (t_to - t_from) * vdd * 1e3
