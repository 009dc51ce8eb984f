import numpy as np
import pytest

from benches import skew

PERIOD = 250e-12
PS = 1e-12


def edges(refbuf=2 * PS, mux_reference=26 * PS, mux_ring=25 * PS, fb_gate=27 * PS, rpfd_gate=30 * PS,
          pfd_fb=16 * PS, pfd_ref=15 * PS, wave=99 * PS, cycles=5):
    found = {key: [] for key in [("refd", "fall"), ("refd_inj", "fall"), ("ph1", "rise"), ("ph5", "fall"), ("ph5", "rise"),
                                 ("fb", "rise"), ("rpfd", "rise"), ("bref", "fall"), ("bfb", "fall")]}
    for k in range(cycles):
        rpfd = 10e-9 + 4e-9 * k
        refd = rpfd - rpfd_gate
        found["rpfd", "rise"].append(rpfd)
        found["refd", "fall"].append(refd)
        found["refd_inj", "fall"].append(refd + refbuf)
        found["ph1", "rise"].append(refd + refbuf + mux_reference)
        found["ph5", "rise"].append(refd + refbuf + mux_reference + wave)
        gated = rpfd - 13 * PS - fb_gate
        found["ph5", "fall"].append(gated)
        found["fb", "rise"].append(gated + fb_gate)
        found["bref", "fall"].append(rpfd + pfd_ref)
        found["bfb", "fall"].append(gated + fb_gate + pfd_fb)
        for j in range(1, 16):
            natural = gated - j * PERIOD
            found["ph5", "fall"].append(natural)
            found["ph1", "rise"].append(natural + mux_ring)
    return {key: np.sort(np.array(value)) for key, value in found.items()}


def always_open(t):
    return True


def last(found):
    return skew.skew_parts(found, always_open)[-1]


def test_known_parts_and_sum():
    result = last(edges())
    assert result["refbuf_mux"] == pytest.approx(2 * PS, abs=0.01 * PS)
    assert result["mux"] == pytest.approx(1 * PS, abs=0.01 * PS)
    assert result["div_gate"] == pytest.approx(-3 * PS, abs=0.01 * PS)
    assert result["pfd_input"] == pytest.approx(1 * PS, abs=0.01 * PS)
    assert result["skew"] == pytest.approx(1 * PS, abs=0.01 * PS)
    assert result["mux_ring"] == pytest.approx(25 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("change, moved", [
    ({"refbuf": 5 * PS}, 3 * PS),
    ({"mux_reference": 30 * PS}, 4 * PS),
    ({"mux_ring": 30 * PS}, -5 * PS),
    ({"fb_gate": 33 * PS}, 6 * PS),
    ({"rpfd_gate": 36 * PS}, -6 * PS),
    ({"pfd_fb": 20 * PS}, 4 * PS),
    ({"pfd_ref": 19 * PS}, -4 * PS),
])
def test_each_delay_moves_the_skew_with_its_sign(change, moved):
    base = last(edges())["skew"]
    assert last(edges(**change))["skew"] - base == pytest.approx(moved, abs=0.01 * PS)


def test_closed_sel_is_not_injected():
    with pytest.raises(skew.BenchError):
        skew.skew_parts(edges(), lambda t: False)


def test_missing_pfd_edges_fail():
    found = edges()
    found["bfb", "fall"] = np.array([])
    with pytest.raises(skew.BenchError):
        skew.skew_parts(found, always_open)


def test_first_edge_is_left_out():
    assert len(skew.skew_parts(edges(cycles=5), always_open)) == 3
    with pytest.raises(skew.BenchError):
        skew.skew_parts(edges(cycles=2), always_open)


def test_pfd_alignment_sign():
    # fb reaches the pfd 13 ps before rpfd, and its input stage is slower by pfd_fb - pfd_ref
    assert last(edges(pfd_fb=27 * PS))["aligned"] == pytest.approx(-1 * PS, abs=0.01 * PS)
    assert last(edges(pfd_fb=40 * PS))["aligned"] == pytest.approx(12 * PS, abs=0.01 * PS)


def cycle(aligned, skew_ps):
    return {"at": 0.0, "aligned": aligned * PS, "skew": skew_ps * PS, "mux": skew_ps * PS}


def test_lock_takes_an_aligned_cycle():
    result = skew.at_lock([cycle(9, -6), cycle(1.5, -4), cycle(-30, 2)])
    assert result["skew"] == pytest.approx(-4 * PS)


def test_lock_interpolates_in_either_order():
    for cycles in ([cycle(8, -6), cycle(-12, -2), cycle(-30, 2)], [cycle(-30, 2), cycle(-12, -2), cycle(8, -6)]):
        assert skew.at_lock(cycles)["skew"] == pytest.approx(-4.4 * PS)


def test_lock_extends_the_closest_cycles_in_either_order():
    for cycles in ([cycle(-4, -6), cycle(-4.5, -5.9), cycle(-14, -3)], [cycle(-14, -3), cycle(-4, -6)]):
        assert skew.at_lock(cycles)["skew"] == pytest.approx(-7.2 * PS)


def test_lock_without_a_bracket_or_a_near_cycle_fails():
    with pytest.raises(skew.BenchError):
        skew.at_lock([cycle(8, -6), cycle(19, -6)])
    with pytest.raises(skew.BenchError):
        skew.at_lock([cycle(-4, -6), cycle(-4.5, -5.9)])
    with pytest.raises(skew.BenchError):
        skew.at_lock([])


def swept(injection, fb, ring_ps=(-50, -30, -10, 0, 10, 30, 50), centre=-3, recovery=0.0):
    cycles = []
    for ring in ring_ps:
        late = ring * PS
        cycles.append({"ring": (centre + ring) * PS, "mux_reference": 24 * PS + injection * late,
                       "fb_delay": -2 * PS + (1 + fb) * late, "wave": 99 * PS + recovery * late})
    return cycles


@pytest.mark.parametrize("injection, fb", [(-0.235, 0.30), (0.02, -0.04), (0.0, 0.0)])
def test_sweep_slopes_known_answer(injection, fb):
    result = skew.sweep_slopes(swept(injection, fb), -3 * PS)
    assert result["injection_slope"] == pytest.approx(injection, abs=1e-6)
    assert result["fb_slope"] == pytest.approx(fb, abs=1e-6)
    assert result["low"] == pytest.approx(-50 * PS) and result["high"] == pytest.approx(50 * PS)


def test_sweep_slopes_in_either_order():
    forward = skew.sweep_slopes(swept(-0.1, 0.2), -3 * PS)
    backward = skew.sweep_slopes(swept(-0.1, 0.2)[::-1], -3 * PS)
    assert forward["injection_slope"] == pytest.approx(backward["injection_slope"])
    assert forward["fb_slope"] == pytest.approx(backward["fb_slope"])


def test_sweep_leaves_out_cycles_beyond_reach():
    cycles = swept(0.0, 0.0)
    cycles.append({"ring": 200 * PS, "mux_reference": 90 * PS, "fb_delay": -200 * PS, "wave": 40 * PS})
    result = skew.sweep_slopes(cycles, -3 * PS)
    assert result["cycles"] == 7
    assert result["injection_slope"] == pytest.approx(0.0, abs=1e-6)


def test_sweep_too_narrow_or_too_few_fails():
    with pytest.raises(skew.BenchError):
        skew.sweep_slopes(swept(0.0, 0.0, ring_ps=(-20, -10, 0, 10, 20)), -3 * PS)
    with pytest.raises(skew.BenchError):
        skew.sweep_slopes(swept(0.0, 0.0, ring_ps=(-50, 50, 0)), -3 * PS)
    with pytest.raises(skew.BenchError):
        skew.sweep_slopes([], 0.0)


def test_reference_offsets_give_each_late_edge():
    offsets = skew.reference_offsets(3, (50e-12, -50e-12, 30e-12))
    assert offsets[:3] == [0.0, 0.0, 0.0]
    late = [previous - this for previous, this in zip(offsets[2:], offsets[3:])]
    assert late == pytest.approx([50e-12, -50e-12, 30e-12])
    assert all(abs(offset) <= 60e-12 for offset in skew.reference_offsets(6))


def test_wave_at_ph5_known_answer():
    assert last(edges(wave=80 * PS))["wave"] == pytest.approx(80 * PS, abs=0.01 * PS)


def test_missing_ph5_rise_fails():
    found = edges()
    found["ph5", "rise"] = np.array([])
    with pytest.raises(skew.BenchError):
        skew.skew_parts(found, always_open)


@pytest.mark.parametrize("recovery", [-0.3, 0.1])
def test_recovery_slope_known_answer_in_either_order(recovery):
    forward = skew.sweep_slopes(swept(0.0, 0.0, recovery=recovery), -3 * PS)
    backward = skew.sweep_slopes(swept(0.0, 0.0, recovery=recovery)[::-1], -3 * PS)
    assert forward["recovery_slope"] == pytest.approx(recovery, abs=1e-6)
    assert backward["recovery_slope"] == pytest.approx(recovery, abs=1e-6)
    assert forward["injection_slope"] == pytest.approx(0.0, abs=1e-6)
