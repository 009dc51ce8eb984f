import numpy as np
import pytest

from benches import skew

PERIOD = 250e-12
PS = 1e-12


def edges(refbuf=2 * PS, mux_reference=26 * PS, mux_ring=25 * PS, fb_gate=27 * PS, rpfd_gate=30 * PS,
          pfd_fb=16 * PS, pfd_ref=15 * PS, cycles=5):
    found = {key: [] for key in [("refd", "fall"), ("refd_inj", "fall"), ("ph1", "rise"), ("ph5", "fall"),
                                 ("fb", "rise"), ("rpfd", "rise"), ("bref", "fall"), ("bfb", "fall")]}
    for k in range(cycles):
        rpfd = 10e-9 + 4e-9 * k
        refd = rpfd - rpfd_gate
        found["rpfd", "rise"].append(rpfd)
        found["refd", "fall"].append(refd)
        found["refd_inj", "fall"].append(refd + refbuf)
        found["ph1", "rise"].append(refd + refbuf + mux_reference)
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
