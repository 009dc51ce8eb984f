import numpy as np
import pytest

from benches import bandends
from mdll.ringsweep import BenchError


def ring(f=3.2e9, isum=500e-6, stop=9.6e-9, dt=1e-12, vdd=0.7):
    time = np.arange(0.0, stop, dt)
    ph1 = np.where((time * f) % 1.0 < 0.5, vdd, 0.0)
    return time, ph1, np.full_like(time, isum), np.full_like(time, vdd)


@pytest.mark.parametrize("f", [1.6e9, 3.2e9, 4.4e9])
def test_end_reads_the_frequency(f):
    found, isum = bandends.measure_end(*ring(f=f))
    assert found == pytest.approx(f, rel=2e-3)
    assert isum == pytest.approx(500e-6, rel=1e-6)


def test_end_reads_the_mean_current_of_the_reading_only():
    time, ph1, imeas, vdd = ring()
    imeas = np.where(time < bandends.READ_FROM, 900e-6, 400e-6)
    assert bandends.measure_end(time, ph1, imeas, vdd)[1] == pytest.approx(400e-6, rel=1e-6)


def test_a_ring_that_stops_fails():
    time, ph1, imeas, vdd = ring()
    ph1 = np.where(time > 7.5e-9, 0.0, ph1)
    with pytest.raises(BenchError, match="stopped"):
        bandends.measure_end(time, ph1, imeas, vdd)


def test_a_ring_that_never_runs_fails():
    time, ph1, imeas, vdd = ring()
    with pytest.raises(BenchError):
        bandends.measure_end(time, np.zeros_like(ph1), imeas, vdd)


def test_a_missing_wave_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError, match="not written"):
        bandends.ringsweep.load_columns("bandends_fmin.txt", 3)


def test_the_ends_are_the_lowest_and_highest_codes_at_the_window_ends():
    assert dict((tag, (code, vctrl)) for tag, code, vctrl in bandends.ENDS) == {
        "fmin": (0x00, 0.30), "fmax": (0xFF, 0.50)}
