import numpy as np
import pytest

from benches import loop
from mdll import spice

F_OUT = loop.F_OUT


def test_bracket_interpolates_between_codes():
    frequency = {180: 3.94e9, 186: 4.00e9 - 24e6, 192: 4.05e9}
    assert loop.bracket_code(frequency, F_OUT) == 188


def test_bracket_outside_the_codes_is_none():
    assert loop.bracket_code({180: 3.80e9, 186: 3.86e9, 192: 3.92e9}, F_OUT) is None
    assert loop.bracket_code({180: 4.10e9, 186: 4.16e9, 192: 4.22e9}, F_OUT) is None


def test_bracket_fails_when_frequency_falls_with_code():
    with pytest.raises(spice.SimulationError):
        loop.bracket_code({180: 4.05e9, 186: 3.99e9, 192: 3.95e9}, F_OUT)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_at_mid_ignores_other_levels(order):
    mid = loop.VCTRL_MID
    points = [((185, mid), 3.9918e9), ((186, mid), 4.0022e9), ((187, mid), 4.0158e9),
              ((186, 0.30), 3.9685e9), ((186, 0.50), 4.0394e9)]
    assert loop.nearest_code(dict(points[::order]), F_OUT) == 186


def test_nearest_code_picks_the_closer_side():
    mid = loop.VCTRL_MID
    assert loop.nearest_code({(204, mid): 3.9888e9, (205, mid): 3.9962e9, (206, mid): 4.0046e9}, F_OUT) == 205
    assert loop.nearest_code({(204, mid): 3.9888e9, (205, mid): 3.9940e9, (206, mid): 4.0046e9}, F_OUT) == 206


def ring(code, vctrl):
    return F_OUT + (code - 187.3) * 11e6 + (vctrl - loop.VCTRL_MID) * 336e6


@pytest.mark.parametrize("start", [150, 186, 187, 188, 230])
def test_band_search_finds_the_nearest_code(monkeypatch, start, capsys):
    decks = []

    def sweep(env, folder, points, cap):
        decks.append(points)
        return {point: ring(*point) for point in points}

    monkeypatch.setattr(loop, "live_sweep", sweep)
    monkeypatch.setitem(loop.EXPECTED_CODE, "tt", start)
    code, vctrl, gain = loop.choose_band({"corner": "tt"}, None, 5e-12)
    assert code == 187
    assert vctrl == pytest.approx(loop.VCTRL_MID + 0.3 * 11e6 / 336e6, abs=1e-4)
    assert gain == pytest.approx(336e6)
    if start == 187:
        assert len(decks) == 1


def test_band_search_without_a_bracket_fails(monkeypatch):
    monkeypatch.setattr(loop, "live_sweep", lambda env, folder, points, cap: {p: 3.0e9 + p[0] for p in points})
    with pytest.raises(spice.SimulationError):
        loop.choose_band({"corner": "tt"}, None, 5e-12)


def pulse_train(peak):
    t = np.arange(0, 2e-9, 1e-12)
    fb = np.zeros_like(t)
    for start in (0.2e-9, 1.2e-9):
        rise = (t >= start) & (t < start + 40e-12)
        fb[rise] = peak * (t[rise] - start) / 40e-12
        fb[(t >= start + 40e-12) & (t < start + 300e-12)] = peak
    out = 0.7 * (np.sin(2 * np.pi * 4e9 * t) > 0)
    return t, {"time": t, "out": out, "ref": fb.copy(), "fb": fb}


def test_resolution_counts_a_whole_edge():
    t, wave = pulse_train(0.7)
    per_period, per_edge, longest = loop.resolution(t, wave, 0.7, 0.1e-9, 1.9e-9)
    assert per_edge == 32
    assert longest == pytest.approx(1e-12)


def test_resolution_counts_a_short_pulse_to_its_peak():
    t, wave = pulse_train(0.6)
    per_period, per_edge, longest = loop.resolution(t, wave, 0.7, 0.1e-9, 1.9e-9)
    assert 30 <= per_edge <= 38


def start_record(enable_at):
    time = np.linspace(0, 80e-9, 8001)
    ref = loop.T_FIRST + np.arange(20) * loop.T_REF
    errors = -30e-12 * 0.5 ** np.clip(np.arange(20) - loop.PUMP_EDGE, 0, None)
    wave = {"time": time, "cp_en": np.where(time > enable_at, 0.7, 0.0)}
    return {"wave": wave, "ref": ref, "fb": ref + errors}


def test_start_errors_from_the_first_edge_after_the_pump():
    enabled, first, errors = loop.start_errors(start_record(25.1e-9), 0.7, loop.T_STEP)
    assert enabled == pytest.approx(25.1e-9, abs=2e-11)
    assert first == loop.PUMP_EDGE
    assert errors.size == loop.STEP_AFTER_PUMP
    assert errors[0] == pytest.approx(-30e-12)
    assert errors[1] == pytest.approx(-15e-12)


def test_start_errors_skip_a_comparison_begun_before_the_pump():
    # cp_en rises between fb and the reference edge of edge 6
    _, first, errors = loop.start_errors(start_record(24.99e-9), 0.7, loop.T_STEP)
    assert first == loop.PUMP_EDGE
    assert errors.size == loop.STEP_AFTER_PUMP


def test_start_errors_after_a_late_pump():
    _, first, errors = loop.start_errors(start_record(29.2e-9), 0.7, loop.T_STEP)
    assert first == loop.PUMP_EDGE + 1
    assert errors.size == loop.STEP_AFTER_PUMP - 1


def test_start_errors_need_the_pump_before_the_step():
    with pytest.raises(spice.SimulationError):
        loop.start_errors(start_record(60e-9), 0.7, loop.T_STEP)
    with pytest.raises(spice.SimulationError):
        loop.start_errors(start_record(90e-9), 0.7, loop.T_STEP)


def test_step_edge_leaves_the_window_its_cycles():
    step_edge = round((loop.T_STEP - loop.T_FIRST) / loop.T_REF + 0.5)
    assert step_edge == loop.PUMP_EDGE + loop.STEP_AFTER_PUMP
    last_edge = (loop.stop_time() - loop.STEP - loop.T_FIRST) / loop.T_REF
    assert int(last_edge) == step_edge + loop.AFTER_STEP + loop.CYCLES
