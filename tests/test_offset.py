import pytest

from benches import offset

PS = 1e-12
FC = 1e-15


def cycle(aligned_ps, charge_fc, spe_ps):
    return {"at": 0.0, "aligned": aligned_ps * PS, "pfd_error": (aligned_ps - 0.1) * PS, "charge": charge_fc * FC,
            "spe": spe_ps * PS}


def pump(aligned_ps, offset_ps=1.5, slope_ua=60.0):
    """Net charge in fC of a pump with its zero at offset_ps."""
    return slope_ua * 1e-6 * (aligned_ps - offset_ps) * PS / FC


def test_offset_is_taken_at_zero_charge_in_either_order():
    # the injected period error falls by a ps for each ps that the ring's own edge comes later
    points = [(-10.5, 4.0), (-15.2, 8.7), (3.7, -10.2), (-1.6, -4.9)]
    cycles = [cycle(a, pump(a), spe) for a, spe in points]
    for ordered in (cycles, cycles[::-1]):
        result = offset.at_zero_charge(ordered)
        assert result["slope"] == pytest.approx(60e-6, rel=1e-6)
        assert result["aligned"] == pytest.approx(1.5 * PS, abs=0.01 * PS)
        assert result["spe"] == pytest.approx(-8.0 * PS, abs=0.01 * PS)


def test_offset_follows_the_pump_offset_sign():
    points = [(-6.0, 1.0), (-2.0, -3.0), (4.0, -9.0)]
    late = offset.at_zero_charge([cycle(a, pump(a, offset_ps=2.0), spe) for a, spe in points])
    early = offset.at_zero_charge([cycle(a, pump(a, offset_ps=-2.0), spe) for a, spe in points])
    assert late["spe"] == pytest.approx(-7.0 * PS, abs=0.01 * PS)
    assert early["spe"] == pytest.approx(-3.0 * PS, abs=0.01 * PS)


def test_offset_without_a_charge_slope_fails():
    with pytest.raises(offset.BenchError):
        offset.at_zero_charge([cycle(1.0, 0.1, -5.0), cycle(1.5, 0.2, -5.5)])
    with pytest.raises(offset.BenchError):
        offset.at_zero_charge([cycle(-6.0, 0.5, 1.0), cycle(4.0, -0.5, -9.0)])


def test_offset_far_from_zero_charge_fails():
    cycles = [cycle(a, pump(a, offset_ps=-12.0), -5.0 - a) for a in (-4.0, -2.0, 4.0)]
    with pytest.raises(ValueError):
        offset.at_zero_charge(cycles)


def test_trims_and_cycles_fit_the_stop():
    assert offset.charge_window(offset.FIRST_CYCLE)[0] > offset.reference_edge(offset.FIRST_CYCLE - 1)
    last = offset.reference_edge(offset.FIRST_CYCLE + offset.CYCLES - 1)
    assert offset.stop_time() >= last + offset.TRIM_AFTER
    deck = offset.control({"vctrl": 0.4, "kvco": 390e6}, offset.stop_time(), 0.35)
    assert deck.count("alter vctrl") == offset.FIRST_CYCLE + offset.CYCLES - 2
    assert deck.count("integ i(vpump)") == offset.CYCLES - 1
