import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import loop_gain  # noqa: E402

N = 16
T_REF = 4e-9


def first_order(g, step=40e-12, cycles=12, offset=0.0):
    """PFD errors and mean free periods of an injected loop with gain g after a reference step."""
    errors, means = [], []
    period = T_REF / N
    error = 0.0
    for k in range(cycles):
        error = N * (period - T_REF / N) - (step if k == 2 else 0.0) + offset
        errors.append(error)
        period -= g * error / N
        means.append(period)
    return np.array(errors), np.array(means)


def edges(errors, means):
    """Reference, fb and output edges that give the errors and free periods."""
    ref = T_REF * np.arange(len(errors) + 1) + 1e-9
    out, fb = [], []
    for k, mean in enumerate(means):
        first = ref[k] + 0.5 * mean
        out.extend(first + mean * np.arange(N))
        fb.append(ref[k] + errors[k])
    return ref, np.array(fb), np.array(out)


@pytest.mark.parametrize("g", [0.14, 0.21, 0.317])
def test_known_gain(g):
    errors, means = first_order(g)
    g_step, g_fit, error = loop_gain.period_gain(errors, means, N)
    assert g_step == pytest.approx(g, rel=1e-6)
    assert g_fit == pytest.approx(g, rel=1e-6)
    assert error == pytest.approx(-40e-12)


def test_factor_of_two_and_sign_show():
    errors, means = first_order(0.2)
    g_step, _, _ = loop_gain.period_gain(errors, means, N)
    assert abs(g_step - 0.4) > 0.1 and abs(g_step - 0.1) > 0.05
    # a period that moves the wrong way reads as a negative gain
    g_swapped, _, _ = loop_gain.period_gain(errors, 2 * means[0] - means, N)
    assert g_swapped == pytest.approx(-0.2, rel=1e-6)


def test_static_offset_does_not_move_the_fit():
    errors, means = first_order(0.21, offset=2e-12)
    _, g_fit, _ = loop_gain.period_gain(errors, means, N)
    assert g_fit == pytest.approx(0.21, rel=1e-3)


def test_edges_give_errors_and_periods():
    errors, means = first_order(0.2)
    ref, fb, out = edges(errors, means)
    got_errors, got_means = loop_gain.cycle_periods(ref, fb, out, N)
    assert got_errors == pytest.approx(errors, abs=1e-15)
    assert got_means == pytest.approx(means, rel=1e-9)


def test_missing_or_garbled_input_fails():
    errors, means = first_order(0.2)
    ref, fb, out = edges(errors, means)
    with pytest.raises(ValueError):
        loop_gain.cycle_periods(ref, fb, out[:-3], N)
    with pytest.raises(ValueError):
        loop_gain.cycle_periods(ref[:2], fb, out, N)
    with pytest.raises(ValueError):
        loop_gain.period_gain(errors, means[:-1], N)
    with pytest.raises(ValueError):
        loop_gain.period_gain(np.full(6, 1e-12), np.full(6, 250e-12), N)
    bad = errors.copy()
    bad[4] = np.nan
    with pytest.raises(ValueError):
        loop_gain.period_gain(bad, means, N)


def frequency_start(g, first=-30e-12, cycles=12):
    """PFD errors and mean free periods of the loop's start: the cycle before the pump keeps the ring's
    frequency error, and the pump acts from the next one."""
    period = T_REF / N + first / N
    errors, means = [first], [period]
    for _ in range(cycles - 1):
        error = N * (period - T_REF / N)
        errors.append(error)
        period -= g * error / N
        means.append(period)
    return np.array(errors), np.array(means)


@pytest.mark.parametrize("g", [0.14, 0.21, 0.317])
def test_gain_of_the_start(g):
    g_step, g_fit, error = loop_gain.period_gain(*frequency_start(g), N)
    assert g_step == pytest.approx(g, rel=1e-6)
    assert g_fit == pytest.approx(g, rel=1e-6)
    assert error == pytest.approx(-30e-12)


def test_default_start_takes_the_cycle_before_the_pump():
    ref = loop_gain.loop.T_FIRST + np.arange(40) * T_REF
    assert int(np.argmax(ref > loop_gain.FIRST)) == loop_gain.loop.PUMP_EDGE - 1
