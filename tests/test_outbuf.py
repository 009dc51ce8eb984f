import numpy as np
import pytest

from benches import outbuf


def wave(duty_ph5=0.47, duty_out=0.45, period=250e-12, delay=40e-12, stop=2.0e-9, dt=0.5e-12, start=80e-12):
    time = np.arange(0.0, stop, dt)
    result = {"time": time}
    for name, duty, shift in (("ph5", duty_ph5, 0.0), ("clk_out", duty_out, delay)):
        phase = ((time - start - shift) / period) % 1.0
        result[name] = np.where((time >= start + shift) & (phase < duty), 0.7, 0.0)
    return result


def test_figures_read_both_nodes():
    result = outbuf.figures(wave(), 0.35, 4)
    assert result["ph5"]["duty"] == pytest.approx(47.0, abs=0.3)
    assert result["clk_out"]["duty"] == pytest.approx(45.0, abs=0.3)
    assert result["clk_out"]["f"] == pytest.approx(4.0e9, rel=1e-3)


def test_figures_use_the_last_periods_only():
    early = wave(duty_out=0.30)
    late = wave(duty_out=0.52)
    joined = {name: np.where(early["time"] < 0.9e-9, early[name], late[name]) for name in early}
    assert outbuf.figures(joined, 0.35, 4)["clk_out"]["duty"] == pytest.approx(52.0, abs=0.3)


def test_figures_of_a_stopped_ring_fail():
    stopped = wave()
    stopped["clk_out"] = np.where(stopped["time"] > 0.8e-9, 0.0, stopped["clk_out"])
    with pytest.raises(outbuf.BenchError, match="rising edges"):
        outbuf.figures(stopped, 0.35, 4)


def test_figures_of_a_slow_ring_fail_rather_than_use_unsettled_periods():
    with pytest.raises(outbuf.BenchError, match="rising edges"):
        outbuf.figures(wave(period=400e-12), 0.35, 4)


def test_table_frequency_follows_vctrl_between_the_swept_points():
    currents = {tag: np.array([100e-6 + 10e-6 * k]) for k, tag in enumerate(outbuf.TAGS)}
    table = np.array([[50e-6, 2.0e9], [200e-6, 5.0e9]])
    low = outbuf.table_frequency(currents, table, 0, outbuf.VCTRLS[0])
    high = outbuf.table_frequency(currents, table, 0, outbuf.VCTRLS[-1])
    middle = outbuf.table_frequency(currents, table, 0, 0.5 * (outbuf.VCTRLS[1] + outbuf.VCTRLS[2]))
    assert low < middle < high
    assert high - low == pytest.approx(40e-6 * 3.0e9 / 150e-6, rel=0.02)
