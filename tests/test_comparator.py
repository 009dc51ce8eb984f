import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import comparator  # noqa: E402
import pump  # noqa: E402

VDD = 0.7


def test_windows_follow_each_other_with_the_band_step():
    windows = comparator.schedule()
    assert [w[0] for w in windows] == ["lock", "fast_step", "slow_step"]
    assert [w[1] for w in windows] == pytest.approx([0.0, pump.BAND_STEP, -pump.BAND_STEP])
    assert [w[3] for w in windows] == pytest.approx([0.0, 32e-9, 64e-9])


def test_fb_leads_ref_by_the_window_lead():
    windows = comparator.schedule()
    ref, fb = comparator.edges(windows)
    assert ref.size == fb.size == 3 * comparator.CYCLES
    lead = ref - fb
    assert lead[:8] == pytest.approx(np.zeros(8), abs=1e-18)
    assert lead[8:16] == pytest.approx(np.full(8, 5.6e-12))
    assert lead[16:] == pytest.approx(np.full(8, -5.6e-12))
    assert np.diff(0.5 * (ref + fb)) == pytest.approx(np.full(23, 4e-9))


def test_clear_lies_between_the_windows():
    windows = comparator.schedule()
    ref, _ = comparator.edges(windows)
    points = comparator.clear_points(windows)
    times = np.array([t for t, _ in points])
    assert np.all(np.diff(times) > 0)
    high = [t for (t, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == "0"]
    assert high == pytest.approx([32.55e-9, 64.55e-9])
    for rise in high:
        assert not np.any((ref > rise - 1.5e-9) & (ref < rise + 1.0e-9))


def test_pace_corners_alternate_inside_the_spans():
    points = comparator.pace_points([(100e-12, 130e-12, True), (1e-9, 1.04e-9, False)], pace=5e-12, coarse=10e-12)
    times = np.array([t for t, _ in points])
    assert times[0] == 0
    assert np.all(np.diff(times) > 0)
    fine = times[(times >= 100e-12) & (times <= 135e-12)]
    assert np.diff(fine) == pytest.approx(np.full(fine.size - 1, 5e-12))
    coarse = times[times >= 1e-9]
    assert np.diff(coarse) == pytest.approx(np.full(coarse.size - 1, 10e-12))
    assert [level for _, level in points[:3]] == ["0", "1m", "0"]


def test_pace_spans_merge_and_keep_the_pfd_fine():
    windows = comparator.schedule()
    ref, fb = comparator.edges(windows)
    spans = comparator.pace_events(windows, ref, fb)
    starts, stops, fine = zip(*spans)
    assert np.all(np.array(starts[1:]) > np.array(stops[:-1]))
    for edge in ref:
        assert any(start < edge < stop and marked for start, stop, marked in spans)
    assert not all(fine)


NETLIST = """* cells
.subckt refbuf ref_in ref_pfd ref_inj vdd vss
N1p ref_b ref_in vdd vdd pmos_rvt l=20n nfin=3
.ends refbuf
.subckt pfd ref fb
.ends pfd
"""


def test_driver_is_the_refbuf_renamed():
    text = comparator.driver_netlist(NETLIST)
    assert text.startswith(".subckt refbuf_drive ref_in ref_pfd ref_inj vdd vss")
    assert "N1p ref_b ref_in vdd vdd pmos_rvt l=20n nfin=3" in text
    assert text.rstrip().endswith(".ends refbuf_drive")
    assert "pfd" not in text.replace("ref_pfd", "")


def test_driver_needs_a_refbuf():
    with pytest.raises(comparator.BenchError):
        comparator.driver_netlist(".subckt pfd ref fb\n.ends pfd\n")


def window_wave(levels, trip_cycle=None, side="sub", start=0.0):
    """vint stepping to levels after each edge, with a trigger rising in the pulse of trip_cycle."""
    times = comparator.level_times(start)
    t = np.linspace(start, comparator.decision_time(start) + 0.2e-9, 4001)
    wave = {"time": t, "vint": np.interp(t, times, levels), "sub": np.zeros_like(t), "add": np.zeros_like(t),
            "bypass": np.zeros_like(t)}
    if trip_cycle is None:
        wave["bypass"] = np.full_like(t, VDD)
    else:
        edge = start + comparator.FIRST_EDGE + trip_cycle * comparator.T_REF + 60e-12
        wave[side] = np.where(t > edge, VDD, 0.0)
    return wave


def test_reading_counts_cycles_before_the_trip():
    levels = 0.335 - 0.015 * np.arange(9)
    reading = comparator.window_reading(window_wave(levels, trip_cycle=5), 0.0, VDD)
    assert reading["levels"] == pytest.approx(levels, abs=2e-5)
    assert reading["trips"] == {"sub": 5}
    assert reading["decision"] == "sub"


def test_reading_without_a_trip_gives_bypass():
    levels = 0.335 + 0.004 * np.arange(9)
    reading = comparator.window_reading(window_wave(levels), 0.0, VDD)
    assert reading["trips"] == {}
    assert reading["decision"] == "bypass"


def test_reading_of_a_short_run_fails():
    wave = window_wave(0.335 + np.zeros(9))
    keep = wave["time"] < 20e-9
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(comparator.BenchError):
        comparator.window_reading(short, 0.0, VDD)


def reading(levels, trips):
    return {"levels": np.asarray(levels, dtype=float), "trips": trips, "decision": "bypass"}


LOCK = reading(0.300 + 0.002 * np.arange(9), {})
FAST = reading([0.300, 0.290, 0.280, 0.270, 0.260, 0.250, 0.240, 0.230, 0.220], {"sub": 4})
SLOW = reading([0.300, 0.312, 0.324, 0.360, 0.350, 0.360, 0.370, 0.380, 0.390], {"add": 2})


def test_bracket_of_the_sub_trigger():
    low, high = comparator.trip_bracket([LOCK, FAST, SLOW], "sub")
    assert (low, high) == pytest.approx((0.250, 0.260))


def test_bracket_of_the_add_trigger_takes_the_lock_window_as_its_floor():
    low, high = comparator.trip_bracket([LOCK, FAST, SLOW], "add")
    assert (low, high) == pytest.approx((0.324, 0.336))
    lock = reading(0.300 + 0.004 * np.arange(9), {})
    low, _ = comparator.trip_bracket([lock, FAST, SLOW], "add")
    assert low == pytest.approx(0.332)


def test_bracket_does_not_depend_on_the_order_of_windows():
    forward = comparator.trip_bracket([LOCK, FAST, SLOW], "add")
    backward = comparator.trip_bracket([SLOW, FAST, LOCK], "add")
    assert forward == pytest.approx(backward)


def test_levels_after_the_other_trigger_are_left_out():
    # the sub trip kicks vint up past the add level, which must not count as a level add did not pass
    kicked = reading([0.300, 0.290, 0.280, 0.400, 0.390, 0.380, 0.370, 0.360, 0.350], {"sub": 2})
    low, _ = comparator.trip_bracket([LOCK, kicked, SLOW], "add")
    assert low == pytest.approx(0.324)


def test_no_bracket_without_a_trip():
    assert comparator.trip_bracket([LOCK], "sub") is None


def test_gain_from_the_paired_steps():
    gain = comparator.cycle_gain(FAST["levels"], LOCK["levels"], 4, 5.6e-12)
    assert gain == pytest.approx(0.012 / 5.6e-12)
    gain = comparator.cycle_gain(SLOW["levels"], LOCK["levels"], 2, -5.6e-12)
    assert gain == pytest.approx(0.010 / 5.6e-12)


def test_gain_of_the_wrong_sign_fails():
    with pytest.raises(comparator.BenchError):
        comparator.cycle_gain(FAST["levels"], LOCK["levels"], 4, -5.6e-12)


def test_gain_needs_a_whole_cycle():
    with pytest.raises(comparator.BenchError):
        comparator.cycle_gain(FAST["levels"], LOCK["levels"], 0, 5.6e-12)


def test_threshold_is_the_bracket_middle_over_gain_and_cycles():
    readings = {"lock": LOCK, "fast_step": FAST, "slow_step": SLOW}
    gain = 0.012 / 5.6e-12
    value, bracket, bound = comparator.threshold(readings, gain, "sub")
    assert not bound
    assert bracket == pytest.approx((0.040 / (gain * 8), 0.050 / (gain * 8)))
    assert value == pytest.approx(0.045 / (gain * 8))
    doubled, _, _ = comparator.threshold(readings, 2 * gain, "sub")
    assert doubled == pytest.approx(value / 2)


def test_threshold_without_a_trip_is_a_lower_bound():
    readings = {"lock": LOCK, "fast_step": reading(0.300 - 0.001 * np.arange(9), {})}
    value, bracket, bound = comparator.threshold(readings, 1e9, "sub")
    assert bound and bracket is None
    assert value == pytest.approx(0.008 / (1e9 * 8))


def test_threshold_error_against_design():
    design = comparator.T_DESIGN
    assert design == pytest.approx(0.5 / 1.3 * 5.6e-12)
    assert comparator.threshold_error_pct(1.3 * design) == pytest.approx(30)
    assert comparator.threshold_error_pct(0.7 * design) == pytest.approx(30)
    assert comparator.threshold_error_pct(2 * design) == pytest.approx(100)


def test_threshold_error_of_no_threshold_fails():
    for value in (0.0, -1e-12, float("nan")):
        with pytest.raises(comparator.BenchError):
            comparator.threshold_error_pct(value)


def test_gain_stops_where_the_lock_window_tripped():
    lock = reading([0.300, 0.306, 0.312, 0.250, 0.256, 0.262, 0.268, 0.274, 0.280], {"add": 2})
    fast = reading(0.300 - 0.010 * np.arange(9), {})
    readings = {"lock": lock, "fast_step": fast}
    assert comparator.side_gain(readings, "fast_step", 5.6e-12, "sub") == pytest.approx(0.016 / 5.6e-12)
