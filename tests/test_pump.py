import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402


def pulse(time, start, stop, high=0.7, edge=10e-12):
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - time) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


TIME = np.arange(0, 200e-12, 0.1e-12)


def test_reset_width_is_the_overlap():
    up = pulse(TIME, 50e-12, 120e-12)
    down = pulse(TIME, 70e-12, 125e-12)
    assert pump.reset_width(TIME, up, down, 0.35, 10e-12) == pytest.approx(50e-12, abs=0.2e-12)


def test_reset_width_either_order():
    early = pulse(TIME, 50e-12, 130e-12)
    late = pulse(TIME, 90e-12, 110e-12)
    assert pump.reset_width(TIME, early, late, 0.35, 10e-12) == pytest.approx(20e-12, abs=0.2e-12)
    assert pump.reset_width(TIME, late, early, 0.35, 10e-12) == pytest.approx(20e-12, abs=0.2e-12)


def test_reset_width_fails_without_overlap():
    up = pulse(TIME, 30e-12, 60e-12)
    down = pulse(TIME, 100e-12, 150e-12)
    with pytest.raises(pump.BenchError):
        pump.reset_width(TIME, up, down, 0.35, 10e-12)


def test_reset_width_fails_without_pulse():
    with pytest.raises(pump.BenchError):
        pump.reset_width(TIME, pulse(TIME, 50e-12, 120e-12), np.zeros_like(TIME), 0.35, 10e-12)


def test_reset_figures_pick_the_worst_in_either_order():
    widths = [19.0e-12, 14.2e-12, 23.5e-12]
    for order in (widths, widths[::-1]):
        worst, least, most = pump.reset_figures(order)
        assert worst == pytest.approx(14.2e-12)
        assert least == pytest.approx(14.2e-12)
        assert most == pytest.approx(23.5e-12)
    assert pump.reset_figures([16.0e-12, 25.5e-12])[0] == pytest.approx(25.5e-12)


def test_reset_figures_fail_on_bad_input():
    for bad in ([], [20e-12, np.nan], [20e-12, -1e-12]):
        with pytest.raises(pump.BenchError):
            pump.reset_figures(bad)


def test_mismatch_keeps_sign_and_worst():
    vctrl = np.array([0.25, 0.30, 0.40, 0.50, 0.55])
    up = np.array([50.0, 100.0, 100.0, 96.0, 10.0])
    down = np.array([100.0, 100.0, 100.0, 104.0, 100.0])
    assert pump.worst_mismatch_pct(vctrl, up, down) == pytest.approx(-8.0)
    assert pump.worst_mismatch_pct(vctrl, down, up) == pytest.approx(8.0)


def test_mismatch_fails_on_dead_pump():
    vctrl = np.array([0.30, 0.40, 0.50])
    with pytest.raises(pump.BenchError):
        pump.worst_mismatch_pct(vctrl, np.array([1.0, 0.0, 1.0]), np.ones(3))
    with pytest.raises(pump.BenchError):
        pump.worst_mismatch_pct(np.array([0.1, 0.2]), np.ones(2), np.ones(2))


def test_reference_isum_interpolates():
    table = [(800e-6, 3.8e9), (900e-6, 4.2e9)]
    assert pump.reference_isum(table, 4.0e9) == pytest.approx(850e-6)
    with pytest.raises(pump.BenchError):
        pump.reference_isum(table, 4.5e9)
    with pytest.raises(pump.BenchError):
        pump.reference_isum([(900e-6, 3.8e9), (800e-6, 4.2e9)], 4.0e9)


def test_decision_words():
    assert pump.decision(0.7, 0.0, 0.7) == "sub"
    assert pump.decision(0.0, 0.7, 0.7) == "bypass"
    assert pump.decision(0.01, 0.02, 0.7) == "add"
    with pytest.raises(pump.BenchError):
        pump.decision(0.35, 0.0, 0.7)
    with pytest.raises(pump.BenchError):
        pump.decision(0.7, 0.7, 0.7)


def test_printed_values():
    log = "sub_lock            =  1.2e-03\nbypass_lock = 6.99e-01\nbad = nan\nworse = abc\n"
    assert pump.printed(log, "sub_lock") == pytest.approx(1.2e-3)
    assert pump.printed(log, "bypass_lock") == pytest.approx(0.699)
    for name in ("missing", "bad", "worse"):
        with pytest.raises(pump.BenchError):
            pump.printed(log, name)


def test_slopes_from_one_step():
    values = {"fall_a": 0.30, "fall_b": 0.30 - 3e9 * 5.6e-12, "rise_a": 0.30, "rise_b": 0.30 + 2e9 * 5.6e-12}
    falling, rising = pump.slopes(values, 5.6e-12)
    assert falling == pytest.approx(3e9)
    assert rising == pytest.approx(2e9)
    values["rise_b"] = 0.29
    with pytest.raises(pump.BenchError):
        pump.slopes(values, 5.6e-12)


def test_pump_gain_from_both_signs():
    gain = pump.pump_gain(2.0e-15, -2.4e-15, 20e-12)
    assert gain == pytest.approx(110e-6)
    assert pump.pump_gain(1.0e-15, -1.0e-15, 10e-12) == pytest.approx(100e-6)


def test_pump_gain_fails_on_swapped_sign():
    with pytest.raises(pump.BenchError):
        pump.pump_gain(-2.0e-15, 2.0e-15, 20e-12)
    with pytest.raises(pump.BenchError):
        pump.pump_gain(2.0e-15, 0.5e-15, 20e-12)


def test_pump_gain_fails_on_bad_input():
    with pytest.raises(pump.BenchError):
        pump.pump_gain(float("nan"), -2.0e-15, 20e-12)
    with pytest.raises(pump.BenchError):
        pump.pump_gain(2.0e-15, -2.0e-15, 0.0)


def test_window_values_at_both_ends():
    vctrl = np.array([0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55])
    current = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    assert pump.window_values(vctrl, current) == [2.0, 6.0]
    assert pump.window_values(vctrl[::-1], current[::-1]) == [2.0, 6.0]


def test_window_values_fail_without_an_end():
    with pytest.raises(pump.BenchError):
        pump.window_values(np.array([0.25, 0.35, 0.50]), np.ones(3))


def test_filter_capacitance_from_the_top_level(tmp_path):
    deck = tmp_path / "top.spice"
    deck.write_text(".param cf=75f\n.subckt mdll a b\nCf a b {cf*cscale}\n.ends mdll\n")
    assert pump.filter_capacitance(deck) == pytest.approx(75e-15)
    deck.write_text(".param cf=0.2p\n")
    assert pump.filter_capacitance(deck) == pytest.approx(200e-15)


def test_filter_capacitance_fails_when_missing_or_garbled(tmp_path):
    deck = tmp_path / "top.spice"
    for text in (".param vmid=0.4\n", ".param cf=abc\n", ".param cf=75f\n.param cf=80f\n"):
        deck.write_text(text)
        with pytest.raises(pump.BenchError):
            pump.filter_capacitance(deck)


def test_charge_slopes_known_answer_in_both_orders():
    errors = (-5e-12, 0.0, 5e-12)
    up, down = pump.charge_slopes(errors, (-0.30e-15, 0.05e-15, 0.45e-15))
    assert up == pytest.approx(80e-6)
    assert down == pytest.approx(70e-6)
    up, down = pump.charge_slopes(errors, (-0.45e-15, -0.05e-15, 0.30e-15))
    assert up == pytest.approx(70e-6)
    assert down == pytest.approx(80e-6)


def test_charge_slopes_fail_on_bad_input():
    errors = (-5e-12, 0.0, 5e-12)
    for charges in ((0.45e-15, 0.05e-15, -0.30e-15), (-0.3e-15, float("nan"), 0.4e-15), (0.1e-15, 0.2e-15)):
        with pytest.raises(pump.BenchError):
            pump.charge_slopes(errors, charges)
    with pytest.raises(pump.BenchError):
        pump.charge_slopes((5e-12, 0.0, -5e-12), (-0.30e-15, 0.05e-15, 0.45e-15))
    with pytest.raises(pump.BenchError):
        pump.charge_slopes((-5e-12, 0.0, 10e-12), (-0.30e-15, 0.05e-15, 0.45e-15))


def test_gain_per_kvco_known_answer():
    # 67 uA into 100 fF at N = 16 and 4 GHz, with 321 MHz/V, gives g = 0.215
    assert pump.gain_per_kvco(67e-6, 100e-15) * 321e6 == pytest.approx(0.2151, abs=1e-4)
    assert pump.gain_per_kvco(67e-6, 200e-15) * 321e6 == pytest.approx(0.2151 / 2, abs=1e-4)
    with pytest.raises(pump.BenchError):
        pump.gain_per_kvco(-67e-6, 100e-15)


def write_slope_run(path, t, columns):
    with open(path, "w") as handle:
        for i, time in enumerate(t):
            handle.write(" ".join(f"{time:.6e} {column[i]:.6e}" for column in columns) + "\n")


def test_read_slopes_known_answer(tmp_path):
    t_stop = 1e-9 + pump.SLOPE_CYCLES * pump.T_REF - pump.T_REF / 2
    t = np.arange(0, t_stop, 0.5e-12)
    columns = []
    for index, error in enumerate(pump.SLOPE_ERRORS):
        up, down, current = np.zeros(t.size), np.zeros(t.size), np.zeros(t.size)
        for cycle in range(pump.SLOPE_CYCLES):
            edge = 1e-9 + cycle * pump.T_REF
            ref, fb = edge, edge + error
            reset = max(ref, fb) + 20e-12
            up += pulse(t, ref, reset, edge=2e-12)
            down += pulse(t, fb, reset, edge=2e-12)
            # 80 uA out of the held source for each ps of net UP time; the ammeter reads into the pump
            if error:
                current -= 80e-6 * np.sign(error) * pulse(t, min(ref, fb), max(ref, fb), high=1.0, edge=1e-12)
        columns += [current, up, down]
    path = tmp_path / "slope.txt"
    write_slope_run(path, t, columns)
    copies = pump.read_slopes(path, 0.7, t_stop)
    charges = [copy["charge"] for copy in copies]
    assert charges == pytest.approx([-0.4e-15, 0.0, 0.4e-15], abs=0.01e-15)
    assert [copy["up"] for copy in copies] == pytest.approx([20e-12, 20e-12, 25e-12], abs=0.3e-12)
    assert [copy["dn"] for copy in copies] == pytest.approx([25e-12, 20e-12, 20e-12], abs=0.3e-12)
    assert copies[1]["overlap"] == pytest.approx(20e-12, abs=0.3e-12)
    # a copy without its DN pulse in the last cycle fails
    columns[5][t > t_stop - pump.T_REF] = 0.0
    write_slope_run(path, t, columns)
    with pytest.raises(pump.BenchError):
        pump.read_slopes(path, 0.7, t_stop)


def test_comparator_deck_step(tmp_path):
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    assert "\ntran 2p 36.2n 0 2p\n" in pump.comparator_deck(env, 940e-6)
    assert "\ntran 1p 36.2n 0 1p\n" in pump.comparator_deck(env, 940e-6, pump.COMPARATOR_RETRY_STEP)
