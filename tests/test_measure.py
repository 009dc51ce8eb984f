import math

import numpy as np
import pytest

from mdll import measure

F_REF = 250e6
N = 16
T_REF = 1 / F_REF
T_OUT = T_REF / N


def mdll_edges(e, n=N, cycles=14, delay=60e-12):
    """Reference edges and output edges whose period ending at each injected edge is longer by e."""
    ref = np.arange(cycles + 1) * T_REF
    periods = np.full(n, T_OUT - e / n)
    periods[-1] = T_OUT + e * (n - 1) / n
    out = [ref[0] + delay]
    for _ in range(cycles):
        for period in periods:
            out.append(out[-1] + period)
    return ref, np.array(out)


def square_wave(rng, level_high=0.7, period=250e-12, edge=10e-12, start=20e-12, count=8):
    corners_t, corners_v = [0.0], [0.0]
    for k in range(count):
        rise = start + k * period
        fall = rise + period / 2
        corners_t += [rise, rise + edge, fall, fall + edge]
        corners_v += [0.0, level_high, level_high, 0.0]
    steps = rng.uniform(0.3e-12, 2e-12, size=int(count * period / 0.3e-12) + 10)
    time = np.cumsum(np.concatenate(([0.0], steps)))
    time = time[time <= corners_t[-1] + 20e-12]
    return time, np.interp(time, corners_t, corners_v)


# read_wrdata

PLAIN = """\
 0.00000000e+00  0.00000000e+00  0.00000000e+00  7.00000000e-01 
 5.00000000e-12  3.50000000e-01  5.00000000e-12  6.50000000e-01 
 1.00000000e-11  7.00000000e-01  1.00000000e-11  1.00000000e-01 
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_wrdata_plain(tmp_path):
    data = measure.read_wrdata(write(tmp_path, PLAIN), ["out", "ref"])
    assert set(data) == {"time", "out", "ref"}
    np.testing.assert_array_equal(data["time"], [0, 5e-12, 1e-11])
    np.testing.assert_array_equal(data["out"], [0, 0.35, 0.7])
    np.testing.assert_array_equal(data["ref"], [0.7, 0.65, 0.1])


def test_wrdata_with_vecnames(tmp_path):
    text = " time            v(out)          time            v(ref)          \n" + PLAIN
    data = measure.read_wrdata(write(tmp_path, text), ["out", "ref"])
    np.testing.assert_array_equal(data["ref"], [0.7, 0.65, 0.1])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        " time v(out) time v(ref)\n",
        PLAIN + " 1.5e-11 0.7 1.5e-11\n",
        PLAIN.replace("3.50000000e-01", "3.5O000000e-01"),
        PLAIN + " 1.5e-11 nan 1.5e-11 0.1\n",
        PLAIN.replace(" 5.00000000e-12  6.5", " 6.00000000e-12  6.5"),
    ],
    ids=["empty", "blank", "header-only", "ragged", "garbled", "nan", "time-mismatch"],
)
def test_wrdata_rejects_bad_files(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text), ["out", "ref"])


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(str(tmp_path / "none.txt"), ["out"])


@pytest.mark.parametrize("names", [["out"], ["out", "ref", "fb"], ["out", "ref", "fb", "clr"]])
def test_wrdata_rejects_wrong_name_count(tmp_path, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, PLAIN), names)


# crossings and periods

def test_crossings_of_square_wave_on_uneven_grid():
    time, value = square_wave(np.random.default_rng(7))
    rises = 20e-12 + np.arange(8) * 250e-12
    np.testing.assert_allclose(measure.crossings(time, value, 0.35, "rise"), rises + 5e-12, rtol=0, atol=1e-17)
    np.testing.assert_allclose(measure.crossings(time, value, 0.35, "fall"), rises + 130e-12, rtol=0, atol=1e-17)

    # off-centre level checks the interpolation itself
    np.testing.assert_allclose(measure.crossings(time, value, 0.175, "rise"), rises + 2.5e-12, rtol=0, atol=1e-17)
    np.testing.assert_allclose(measure.crossings(time, value, 0.175, "fall"), rises + 132.5e-12, rtol=0, atol=1e-17)


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "rising")


def test_periods():
    np.testing.assert_allclose(measure.periods([1e-9, 1.25e-9, 1.75e-9]), [0.25e-9, 0.5e-9])
    with pytest.raises(ValueError):
        measure.periods([1e-9])
    with pytest.raises(ValueError):
        measure.periods([2e-9, 1e-9])


# lock

def test_lock_when_locked():
    ref, out = mdll_edges(3e-12)
    fb = ref + 2e-12 + np.where(np.arange(ref.size) % 2, 0.3e-12, -0.3e-12)
    locked, errors = measure.lock_test(out, ref, fb, N)
    assert locked == 1
    assert errors.size == 10
    np.testing.assert_allclose(np.abs(errors - 2e-12), 0.3e-12, rtol=0, atol=1e-18)


def test_lock_ignores_cycles_before_window():
    ref, out = mdll_edges(0.0)
    out = np.delete(out, 5)
    assert measure.lock_test(out, ref, ref - 1e-12, N)[0] == 1


@pytest.mark.parametrize("index", [4 * N + 5, 13 * N + 15])
def test_lock_fails_with_fifteen_periods(index):
    ref, out = mdll_edges(0.0)
    assert measure.lock_test(np.delete(out, index), ref, ref, N)[0] == 0


def test_lock_fails_with_seventeen_periods():
    ref, out = mdll_edges(0.0)
    extra = out[8 * N + 3] + T_OUT / 2
    assert measure.lock_test(np.sort(np.append(out, extra)), ref, ref, N)[0] == 0


def fb_with(ref, window_errors):
    """Feedback edges whose errors over the last len(window_errors) cycles are window_errors."""
    window_errors = np.asarray(window_errors, dtype=float)
    errors = np.concatenate((np.full(ref.size - 1 - window_errors.size, window_errors[0]), window_errors, [0.0]))
    return ref + errors


# the ss loop of the first sign-off run: still slewing 0.3 to 0.6 ps a cycle against the pump's headroom
SLEWING_PS = 28.0 - np.cumsum([0.0, 0.6, 0.4, 0.4, 0.3, 0.5, 0.3, 0.4, 0.5, 0.3])


def test_lock_fails_for_a_slewing_loop():
    ref, out = mdll_edges(0.0)
    locked, errors = measure.lock_test(out, ref, fb_with(ref, SLEWING_PS * 1e-12), N)
    assert locked == 0
    np.testing.assert_allclose(errors, SLEWING_PS * 1e-12, rtol=0, atol=1e-18)
    assert measure.error_drift(errors) == pytest.approx(-0.41e-12, abs=0.02e-12)


def test_lock_fails_for_a_slewing_loop_within_5_ps():
    ref, out = mdll_edges(0.0)
    errors_ps = SLEWING_PS - 26.0
    assert np.all(np.abs(errors_ps) < 5)
    assert measure.lock_test(out, ref, fb_with(ref, errors_ps * 1e-12), N)[0] == 0


@pytest.mark.parametrize("error_ps, expected", [(1.2, 1), (4.9, 1), (-4.9, 1), (6.0, 0), (-6.0, 0)])
def test_lock_of_a_settled_loop(error_ps, expected):
    ref, out = mdll_edges(0.0)
    assert measure.lock_test(out, ref, fb_with(ref, np.full(10, error_ps * 1e-12)), N)[0] == expected


@pytest.mark.parametrize("slope_ps, expected", [(0.25, 1), (-0.25, 1), (0.35, 0), (-0.35, 0)])
def test_lock_against_drift(slope_ps, expected):
    ref, out = mdll_edges(0.0)
    errors = (np.arange(10) - 4.5) * slope_ps * 1e-12
    locked, measured = measure.lock_test(out, ref, fb_with(ref, errors), N)
    assert locked == expected
    assert measure.error_drift(measured) == pytest.approx(slope_ps * 1e-12, abs=1e-18)


def test_error_drift_ignores_alternation():
    errors = 2e-12 + np.where(np.arange(10) % 2, 0.4e-12, -0.4e-12)
    assert abs(measure.error_drift(errors)) < 0.1e-12
    with pytest.raises(ValueError):
        measure.error_drift([1e-12])
    with pytest.raises(ValueError):
        measure.error_drift([1e-12, float("nan"), 2e-12])


def test_pfd_errors_sign_and_nearest_edge():
    ref = np.array([1e-9, 5e-9, 9e-9])
    fb = np.array([1.003e-9, 4.998e-9, 9.0e-9, 9.2e-9])
    np.testing.assert_allclose(measure.pfd_errors(ref, fb), [3e-12, -2e-12, 0.0], rtol=0, atol=1e-18)
    with pytest.raises(ValueError):
        measure.pfd_errors(ref, [])
    with pytest.raises(ValueError):
        measure.pfd_errors([], fb)


def test_lock_needs_edges():
    ref, out = mdll_edges(0.0, cycles=8)
    with pytest.raises(ValueError):
        measure.lock_test(out, ref, ref, N)
    ref, out = mdll_edges(0.0)
    with pytest.raises(ValueError):
        measure.lock_test(out, ref, [], N)


def test_lock_time_after_settling():
    ref, out = mdll_edges(0.0)
    settle = 40e-12 * 0.45 ** np.arange(ref.size)
    assert measure.lock_time(out, ref, ref + settle, N) == ref[3]
    assert measure.lock_time(out, ref, ref - settle, N) == ref[3]
    assert measure.lock_time(out, ref, ref + settle, N, tolerance_ps=1.0) == ref[5]


def test_lock_time_counts_periods():
    ref, out = mdll_edges(0.0)
    late = np.delete(out, 9 * N + 4)
    assert measure.lock_time(late, ref, ref, N) == ref[10]
    assert measure.lock_time(out, ref, ref + 6e-12, N) is None


def test_lock_time_needs_edges():
    ref, out = mdll_edges(0.0)
    with pytest.raises(ValueError):
        measure.lock_time(out, ref[:1], ref, N)
    with pytest.raises(ValueError):
        measure.lock_time(out, ref, [], N)


# static phase error

@pytest.mark.parametrize("e", [3e-12, -3e-12])
def test_static_phase_error_sign(e):
    ref, out = mdll_edges(e)
    assert measure.static_phase_error(out, ref, N) == pytest.approx(e, abs=1e-16)


def test_static_phase_error_with_delay_over_a_period():
    ref, out = mdll_edges(3e-12, delay=300e-12)
    assert measure.static_phase_error(out, ref, N, delay=200e-12) == pytest.approx(3e-12, abs=1e-16)
    assert measure.static_phase_error(out, ref, N) != pytest.approx(3e-12, abs=1e-13)


def test_static_phase_error_drops_last_reference_edge_only():
    ref, out = mdll_edges(3e-12)
    later = np.append(ref, ref[-1] + T_REF)
    assert measure.static_phase_error(out, later, N) == pytest.approx(3e-12, abs=1e-16)
    with pytest.raises(ValueError):
        measure.static_phase_error(out, np.append(later, later[-1] + T_REF), N)


def test_static_phase_error_needs_locked_count():
    ref, out = mdll_edges(3e-12)
    with pytest.raises(ValueError):
        measure.static_phase_error(np.delete(out, 12 * N + 3), ref, N)
    ref, out = mdll_edges(3e-12, cycles=9)
    with pytest.raises(ValueError):
        measure.static_phase_error(out, ref, N)


# reference spur

def test_spur_of_static_phase_error_matches_plan():
    ref, out = mdll_edges(5e-12)
    spur = measure.reference_spur_dbc(out, F_REF, N)
    exact = 20 * math.log10(math.pi * N * F_REF * 5e-12 / (N * math.sin(math.pi / N)))
    assert spur == pytest.approx(exact, abs=1e-6)
    assert spur == pytest.approx(20 * math.log10(N * F_REF * 5e-12), abs=0.1)
    assert spur == pytest.approx(-34.0, abs=0.1)


def test_spur_of_sinusoidal_modulation_with_frequency_offset():
    amplitude = 1e-12
    k = np.arange(12 * N + 1)
    out = 3e-9 + k * T_OUT * (1 + 1e-4) + amplitude * np.sin(2 * np.pi * k / N + 0.3)
    expected = 20 * math.log10(math.pi * N * F_REF * amplitude)
    assert measure.reference_spur_dbc(out, F_REF, N) == pytest.approx(expected, abs=1e-6)


def test_spur_of_clean_clock_and_short_record():
    out = np.arange(10 * N + 1) * T_OUT
    assert measure.reference_spur_dbc(out, F_REF, N) < -150
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(out[:-1], F_REF, N)


# step agreement

def loop_start(g, memory=0.0, first=-30e-12, count=26):
    """PFD errors of the loop's start, from the step cycle on: a frequency error of first held until
    the pump acts, then e[k+1] = (1 + m - g) e[k] - m e[k-1], first order for m = 0."""
    errors = [first, first]
    while len(errors) <= count:
        errors.append((1 + memory - g) * errors[-1] - memory * errors[-2])
    return np.array(errors[1:])


LOOPS = [(0.21, 0.0), (0.155, 0.0), (0.271, -0.378), (0.2, -0.235)]


@pytest.mark.parametrize("g, memory", LOOPS)
def test_step_error_of_twice_and_1_1_times_the_gain(g, memory):
    transistor = loop_start(g, memory)
    assert measure.step_error_pct(loop_start(2 * g, memory), transistor) == pytest.approx(50, abs=2)
    assert measure.step_error_pct(loop_start(1.1 * g, memory), transistor) == pytest.approx(9, abs=1)
    assert measure.step_error_pct(loop_start(g, memory), transistor) == 0


@pytest.mark.parametrize("g, memory", LOOPS)
def test_step_error_of_half_the_gain_and_a_swapped_sign(g, memory):
    transistor = loop_start(g, memory)
    assert measure.step_error_pct(loop_start(0.5 * g, memory), transistor) > 70
    assert measure.step_error_pct(-transistor, transistor) == pytest.approx(200)
    assert measure.step_error_pct(loop_start(-g, memory), transistor) > 1000


def test_step_error_known_value_and_normalisation():
    model = [12.0, 0.0, 0.0, 0.0]
    transistor = [10.0, 0.0, 0.0, -3.0]
    assert measure.step_error_pct(model, transistor) == pytest.approx(5 / 13 * 100)
    assert measure.step_error_pct(transistor, model) == pytest.approx(5 / 12 * 100)
    assert measure.step_error_pct(np.array(model) * 1e-12, np.array(transistor) * 1e-12) == pytest.approx(5 / 13 * 100)


@pytest.mark.parametrize("model, transistor", [
    ([1.0] * 7, [1.0] * 8),
    ([1.0] * 8, [1.0] * 7),
    ([], []),
    ([1.0, float("nan"), 1.0], [1.0, 1.0, 1.0]),
    ([1.0, 1.0, 1.0], [1.0, float("inf"), 1.0]),
    ([1.0, "x", 1.0], [1.0, 1.0, 1.0]),
    ([1.0, None, 1.0], [1.0, 1.0, 1.0]),
    ([[1.0, 1.0]], [[1.0, 1.0]]),
    ([1.0, 1.0], [0.0, 0.0]),
])
def test_step_error_rejects_bad_input(model, transistor):
    with pytest.raises(ValueError):
        measure.step_error_pct(model, transistor)


def test_large_samples_end_at_the_settled_error():
    response = loop_start(0.21, first=-30e-12) - 1.9e-12
    count = measure.large_samples(response, 1.9e-12, 5)
    assert np.all(np.abs(response[:count]) > 9.5e-12)
    assert abs(response[count]) <= 9.5e-12
    assert count == 6


def test_large_samples_of_a_response_that_never_settles_into_it():
    assert measure.large_samples([-30.0, -20.0, -12.0], 1.0, 5) == 3
    assert measure.large_samples([-30.0, 4.0, -12.0], 1.0, 5) == 1
    assert measure.large_samples([3.0, -30.0], 1.0, 5) == 0


def test_large_samples_count_the_settled_error_by_size():
    assert measure.large_samples([30.0, 9.0, 8.0], 2.0, 5) == 1
    assert measure.large_samples([30.0, 9.0, 8.0], 1.0, 5) == 3
    assert measure.large_samples([-30.0, -9.0, -8.0], 2.0, 5) == 1


@pytest.mark.parametrize("samples, settled, factor", [
    ([], 1.0, 5), ([1.0, float("nan")], 1.0, 5), (["x"], 1.0, 5), ([1.0], -1.0, 5),
    ([1.0], float("nan"), 5), ([1.0], 1.0, 0), ([1.0], None, 5),
])
def test_large_samples_reject_bad_input(samples, settled, factor):
    with pytest.raises(ValueError):
        measure.large_samples(samples, settled, factor)


def recurrence_samples(a, b, first, second, count=8):
    samples = [first, second]
    while len(samples) < count:
        samples.append(a * samples[-1] + b * samples[-2])
    return np.array(samples)


@pytest.mark.parametrize("g", [0.21, 0.45, 1.5])
def test_recurrence_of_first_order_loop(g):
    a, b = measure.step_recurrence(loop_start(g, count=8))
    assert a == pytest.approx(1 - g, abs=1e-9)
    assert b == 0.0


@pytest.mark.parametrize("a, b", [(0.33, 0.34), (0.5, -0.2), (-0.2, 0.5)])
def test_recurrence_of_second_order_loop(a, b):
    samples = recurrence_samples(a, b, 21.5e-12, -10.8e-12)
    assert measure.step_recurrence(samples) == pytest.approx((a, b), abs=1e-9)
    assert measure.step_recurrence(-samples) == pytest.approx((a, b), abs=1e-9)


def test_recurrence_with_offset():
    samples = recurrence_samples(0.33, 0.34, 21.5e-12, -10.8e-12) - 0.9e-12
    assert measure.step_recurrence(samples, offset=-0.9e-12) == pytest.approx((0.33, 0.34), abs=1e-9)
    a, b = measure.step_recurrence(samples)
    assert abs(a - 0.33) + abs(b - 0.34) > 0.02


@pytest.mark.parametrize("g, memory", LOOPS)
def test_recurrence_of_the_start(g, memory):
    samples = loop_start(g, memory, count=10) - 1.9e-12
    a, b = measure.step_recurrence(samples, offset=-1.9e-12)
    assert a == pytest.approx(1 + memory - g, abs=1e-9)
    assert b == pytest.approx(-memory, abs=1e-9)


@pytest.mark.parametrize("slow, fast", [(0.815, -0.464), (0.764, -0.207), (-0.7, 0.3), (0.9, 0.0), (0.6, 0.5)])
def test_poles_of_a_recurrence(slow, fast):
    for first, second in ((slow, fast), (fast, slow)):
        a, b = first + second, -first * second
        assert measure.recurrence_poles(a, b) == pytest.approx((slow, fast), abs=1e-12)
    poles = measure.recurrence_poles(slow + fast, -slow * fast)
    assert all(isinstance(pole, float) for pole in poles)


def test_poles_of_the_published_fit():
    slow, fast = measure.recurrence_poles(0.351, 0.378)
    assert slow == pytest.approx(0.815, abs=1e-3)
    assert fast == pytest.approx(-0.464, abs=1e-3)


def test_poles_of_a_ringing_recurrence_are_a_complex_pair():
    slow, fast = measure.recurrence_poles(1.2, -0.6)
    assert isinstance(slow, complex) and isinstance(fast, complex)
    assert slow == pytest.approx(complex(0.6, math.sqrt(0.24)))
    assert fast == slow.conjugate()


@pytest.mark.parametrize("a, b", [(float("nan"), 0.1), (0.3, float("inf")), ("0.3", 0.1), (None, 0.1)])
def test_poles_reject_bad_input(a, b):
    with pytest.raises(ValueError):
        measure.recurrence_poles(a, b)


@pytest.mark.parametrize("g, memory", LOOPS)
@pytest.mark.parametrize("offset", [-1.9e-12, 0.0, 0.7e-12])
def test_recurrence_with_the_settled_level_fitted(g, memory, offset):
    samples = loop_start(g, memory, count=9) + offset
    a, b = measure.step_recurrence(samples, offset=None)
    assert a == pytest.approx(1 + memory - g, abs=1e-6)
    assert b == pytest.approx(-memory, abs=1e-6)


def test_recurrence_with_a_level_that_has_not_settled():
    # a level taken from a window that still holds some of the start pulls the slow pole to 1
    samples = loop_start(0.155, count=9) - 1.9e-12
    slow, _ = measure.recurrence_poles(*measure.step_recurrence(samples, offset=-1.4e-12))
    assert slow == pytest.approx(1.0, abs=1e-6)
    slow, fast = measure.recurrence_poles(*measure.step_recurrence(samples, offset=None))
    assert (slow, fast) == pytest.approx((0.845, 0.0), abs=1e-6)


def test_recurrence_with_the_level_fitted_needs_five_samples():
    with pytest.raises(ValueError):
        measure.step_recurrence(loop_start(0.2, count=3), offset=None)
    with pytest.raises(ValueError):
        measure.step_recurrence(np.full(8, -2e-12), offset=None)
    with pytest.raises(ValueError):
        measure.step_recurrence([-30e-12, -20e-12, float("nan"), -9e-12, -6e-12], offset=None)


def test_recurrence_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.step_recurrence([21.5e-12, -10.8e-12, 1.3e-12])
    with pytest.raises(ValueError):
        measure.step_recurrence(np.zeros(8))
    with pytest.raises(ValueError):
        measure.step_recurrence([21.5e-12, float("nan"), 1.3e-12, -2.8e-12, 0.5e-12])
    with pytest.raises(ValueError):
        measure.step_recurrence(np.full(8, 2e-12), offset=2e-12)
    with pytest.raises(ValueError):
        measure.step_recurrence(np.ones((2, 4)))
    with pytest.raises(ValueError):
        measure.step_recurrence(["21.5e-12", "-10.8e-12", "x", "0.4e-12"])


def test_mean_frequency_over_whole_reference_periods():
    k = np.arange(3 * N + 1)
    edges = 2e-9 + k * T_OUT + 2e-12 * np.sin(2 * np.pi * k / N)
    assert measure.mean_frequency(edges, 2e-9, 2e-9 + 2 * T_REF + 1e-12) == pytest.approx(N * F_REF, rel=1e-12)
    assert measure.mean_frequency(edges * 2, 4e-9, 4e-9 + 4 * T_REF + 1e-12) == pytest.approx(N * F_REF / 2, rel=1e-12)
    with pytest.raises(ValueError):
        measure.mean_frequency(edges, 0.0, 2e-9)


# worst

@pytest.mark.parametrize("values", [[-31.0, -33.5], [-33.5, -31.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == -31.0
    assert measure.worst(values, "min") == -33.5


def test_worst_rejects_and_propagates():
    assert math.isnan(measure.worst([1.0, float("nan"), 2.0], "max"))
    with pytest.raises(ValueError):
        measure.worst([1.0, 2.0], "largest")
    with pytest.raises(ValueError):
        measure.worst([], "max")


# power

def test_power_of_ramp_between_samples():
    rng = np.random.default_rng(11)
    time = np.cumsum(np.concatenate(([0.0], rng.uniform(1e-12, 20e-12, 200))))
    current = -1e6 * time
    assert measure.power_mw(time, current, 0.7, 0.2513e-9, 0.7531e-9) == pytest.approx(
        0.7 * 1e6 * (0.2513e-9 + 0.7531e-9) / 2 * 1e3, rel=1e-9
    )


def test_power_of_ripple_over_whole_periods():
    time = np.sort(np.random.default_rng(3).uniform(0, 4e-9, 20000))
    time[0], time[-1] = 0.0, 4e-9
    current = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / 1e-9))
    assert measure.power_mw(time, current, 0.7, 0.37e-9, 3.37e-9) == pytest.approx(0.7, rel=1e-3)
    assert measure.power_mw(time, -current, 0.7, 0.37e-9, 3.37e-9) == pytest.approx(0.7, rel=1e-3)


def test_power_rejects_window_outside_record():
    with pytest.raises(ValueError):
        measure.power_mw([0.0, 1e-9], [1e-3, 1e-3], 0.7, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.power_mw([0.0, 1e-9], [1e-3, 1e-3], 0.7, 0.6e-9, 0.5e-9)


# duty cycle

def clock(duty, period=250e-12, count=6, start=30e-12, edge=12e-12, dt=0.5e-12):
    corners_t, corners_v = [0.0], [0.0]
    for k in range(count):
        rise = start + k * period
        fall = rise + duty * period
        corners_t += [rise, rise + edge, fall, fall + edge]
        corners_v += [0.0, 0.7, 0.7, 0.0]
    time = np.arange(0.0, corners_t[-1] + 40e-12, dt)
    return time, np.interp(time, corners_t, corners_v)


def test_duty_of_a_clock_at_its_crossings():
    time, wave = clock(0.46)
    rises = measure.crossings(time, wave, 0.35, "rise")
    falls = measure.crossings(time, wave, 0.35, "fall")
    assert measure.duty_pct(rises, falls) == pytest.approx(46.0, abs=0.01)
    np.testing.assert_allclose(measure.duty_cycles(rises, falls), 46.0, atol=0.01)


def test_duty_with_swapped_edges_reads_the_complement():
    time, wave = clock(0.46)
    rises = measure.crossings(time, wave, 0.35, "rise")
    falls = measure.crossings(time, wave, 0.35, "fall")
    assert measure.duty_pct(falls[:-1], rises[1:]) == pytest.approx(54.0, abs=0.01)


def test_duty_weights_each_period_by_its_length():
    rises = [0.0, 100e-12, 300e-12]
    falls = [50e-12, 120e-12]
    np.testing.assert_allclose(measure.duty_cycles(rises, falls), [50.0, 10.0])
    assert measure.duty_pct(rises, falls) == pytest.approx(70 / 300 * 100)


def test_duty_leaves_out_edges_outside_whole_periods():
    rises = [100e-12, 350e-12, 600e-12]
    falls = [20e-12, 210e-12, 460e-12, 710e-12]
    assert measure.duty_pct(rises, falls) == pytest.approx(44.0)


@pytest.mark.parametrize("rises, falls, message", [
    ([0.0], [50e-12], "two or more"),
    ([], [], "two or more"),
    ([0.0, 100e-12, 200e-12], [50e-12], "one expected"),
    ([0.0, 100e-12], [40e-12, 60e-12], "one expected"),
    ([0.0, 100e-12, 90e-12], [50e-12, 95e-12], "increase"),
    ([0.0, float("nan")], [50e-12], "not finite"),
    ([0.0, 100e-12], "late", "not numbers"),
])
def test_duty_of_bad_edges_fails(rises, falls, message):
    with pytest.raises(ValueError, match=message):
        measure.duty_pct(rises, falls)


@pytest.mark.parametrize("values, expected", [
    ([49.0, 46.5, 51.0], 46.5),
    ([46.5, 49.0, 51.0], 46.5),
    ([50.5, 53.2, 48.0], 53.2),
    ([53.2, 50.5, 48.0], 53.2),
])
def test_furthest_from_centre_keeps_the_sign(values, expected):
    assert measure.furthest_from(values, 50.0) == expected


def test_furthest_from_centre_of_garbled_values_fails():
    with pytest.raises(ValueError):
        measure.furthest_from([], 50.0)
    with pytest.raises(ValueError):
        measure.furthest_from([49.0, float("nan")], 50.0)
    with pytest.raises(ValueError):
        measure.furthest_from(["high"], 50.0)


# injected period error

@pytest.mark.parametrize("e", [2e-12, -4e-12])
def test_injected_period_errors_each_cycle(e):
    ref, out = mdll_edges(e, cycles=4)
    errors = measure.injected_period_errors(out, ref, N)
    assert errors.size == 4
    assert errors == pytest.approx(np.full(4, e), abs=1e-16)


def test_injected_period_errors_follow_a_changing_error():
    ref, out = mdll_edges(0.0, cycles=3)
    out = out.copy()
    # the second injected edge 3 ps late: its cycle reads +3 ps, and the next one's first ordinary period is short
    out[2 * N] += 3e-12
    errors = measure.injected_period_errors(out, ref, N)
    assert errors[0] == pytest.approx(0.0, abs=1e-16)
    assert errors[1] == pytest.approx(3e-12, abs=1e-16)
    assert errors[2] == pytest.approx(3e-12 / (N - 1), abs=1e-16)


def test_injected_period_errors_agree_with_static_phase_error():
    ref, out = mdll_edges(-3e-12)
    assert np.mean(measure.injected_period_errors(out, ref[-11:], N)) == pytest.approx(
        measure.static_phase_error(out, ref, N), abs=1e-16)


def test_injected_period_errors_need_counted_cycles():
    ref, out = mdll_edges(3e-12, cycles=4)
    with pytest.raises(ValueError):
        measure.injected_period_errors(np.delete(out, N + 3), ref, N)
    with pytest.raises(ValueError):
        measure.injected_period_errors(out, ref[:1], N)


# sawtooth spur

def test_sawtooth_spur_of_the_plan():
    assert measure.sawtooth_spur_dbc(5e-12, 4e9) == pytest.approx(-33.98, abs=0.01)
    assert measure.sawtooth_spur_dbc(-5e-12, 4e9) == measure.sawtooth_spur_dbc(5e-12, 4e9)
    assert measure.sawtooth_spur_dbc(6.3e-12, 4e9) == pytest.approx(-31.97, abs=0.01)
    assert measure.sawtooth_spur_dbc(10e-12, 4e9) - measure.sawtooth_spur_dbc(5e-12, 4e9) == pytest.approx(6.02, abs=0.01)
    assert measure.sawtooth_spur_dbc(0.0, 4e9) == -math.inf


@pytest.mark.parametrize("e", [1e-12, -5e-12, 7e-12])
def test_sawtooth_spur_matches_the_loop_figure(e):
    ref, out = mdll_edges(e)
    assert measure.sawtooth_spur_dbc(e, N * F_REF) == pytest.approx(measure.reference_spur_dbc(out, F_REF, N), abs=0.06)


def test_sawtooth_spur_of_garbled_input_fails():
    for error, f_out in ((float("nan"), 4e9), (5e-12, 0.0), ("5e-12", 4e9), (5e-12, None)):
        with pytest.raises(ValueError):
            measure.sawtooth_spur_dbc(error, f_out)


# value at zero

def test_value_at_zero_takes_a_near_point():
    assert measure.value_at_zero([9, 0.3, -30], [-6, -4, 2], near=0.5, reach=5) == -4


def test_value_at_zero_interpolates_in_either_order():
    for x, y in (([8, -12, -30], [-6, -2, 2]), ([-30, -12, 8], [2, -2, -6])):
        assert measure.value_at_zero(x, y, near=2, reach=5) == pytest.approx(-4.4)


def test_value_at_zero_extends_the_closest_in_either_order():
    for x, y in (([-4, -4.5, -14], [-6, -5.9, -3]), ([-14, -4], [-3, -6])):
        assert measure.value_at_zero(x, y, near=2, reach=5) == pytest.approx(-7.2)


def test_value_at_zero_without_a_bracket_or_a_near_point_fails():
    with pytest.raises(ValueError):
        measure.value_at_zero([8, 19], [-6, -6], near=2, reach=5)
    with pytest.raises(ValueError):
        measure.value_at_zero([-4, -4.5], [-6, -5.9], near=2, reach=5)
    with pytest.raises(ValueError):
        measure.value_at_zero([], [], near=2, reach=5)
    with pytest.raises(ValueError):
        measure.value_at_zero([1, 2], [1], near=0.5, reach=5)
    with pytest.raises(ValueError):
        measure.value_at_zero([1, float("nan")], [1, 2], near=0.5, reach=5)


# worst magnitude

def test_worst_magnitude_keeps_the_sign_in_either_order():
    assert measure.worst_magnitude([-6.1, 5.2, 0.3]) == -6.1
    assert measure.worst_magnitude([0.3, 5.2, -6.1]) == -6.1
    assert measure.worst_magnitude([4.0, -3.9]) == 4.0
    assert measure.worst_magnitude([-3.9, 4.0]) == 4.0


def test_worst_magnitude_of_a_missing_value_fails():
    with pytest.raises(ValueError):
        measure.worst_magnitude([-1.0, float("nan"), 2.0])
    with pytest.raises(ValueError):
        measure.worst_magnitude([])
    with pytest.raises(ValueError):
        measure.worst_magnitude(["x"])


# charge

def test_charge_of_a_pulse():
    t = np.array([0.0, 1e-9, 1.01e-9, 1.03e-9, 1.04e-9, 4e-9])
    i = np.array([0.0, 0.0, 50e-6, 50e-6, 0.0, 0.0])
    assert measure.charge(t, i, 0.0, 4e-9) == pytest.approx(50e-6 * 30e-12, rel=1e-9)
    assert measure.charge(t, -i, 0.5e-9, 1.02e-9) == pytest.approx(-50e-6 * 15e-12, rel=1e-9)


def test_charge_outside_the_record_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.charge(t, np.ones(11), 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.charge(t, np.ones(10), 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.charge(t, np.ones(11), 0.6e-9, 0.5e-9)
