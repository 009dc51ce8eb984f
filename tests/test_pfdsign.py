import numpy as np
import pytest

from benches import pfdsign
from mdll import core

T_REF = core.T_REF
VDD = 0.7
LEVEL = VDD / 2
STEP = 1e-12
RPFD = 20e-9 + T_REF * np.arange(10)


def pulses(time, spans):
    wave = np.zeros_like(time)
    for start, stop in spans:
        wave[(time >= start) & (time < stop)] = VDD
    return wave


@pytest.fixture
def time():
    return np.arange(15e-9, 62e-9, STEP)


LEADS = np.full(10, 400e-12)


def judge(time, up, dn, leads=LEADS):
    return pfdsign.wrong_sign_cycles(pfdsign.net_dn(time, up, dn, LEVEL, RPFD, grid=STEP), leads)


def test_right_sign_counts_none(time):
    # fb 400 ps ahead of rpfd: DN from fb, UP for the 20 ps reset overlap only
    dn = pulses(time, [(r - 400e-12, r + 20e-12) for r in RPFD])
    up = pulses(time, [(r, r + 20e-12) for r in RPFD])
    net = pfdsign.net_dn(time, up, dn, LEVEL, RPFD, grid=STEP)
    np.testing.assert_allclose(net, 400e-12, atol=2e-12)
    assert pfdsign.wrong_sign_cycles(net, LEADS) == 0


def test_dead_pfd_counts_every_cycle(time):
    quiet = np.zeros_like(time)
    assert judge(time, quiet, quiet) == 10


def test_up_stuck_high_counts_every_cycle(time):
    assert judge(time, np.full_like(time, VDD), np.zeros_like(time)) == 10


def test_wrong_sign_counts_every_cycle(time):
    up = pulses(time, [(r, r + 420e-12) for r in RPFD])
    dn = pulses(time, [(r + 400e-12, r + 420e-12) for r in RPFD])
    assert judge(time, up, dn) == 10


def test_error_under_half_the_floor_counts(time):
    # a PFD that reports 40 ps of a 400 ps lead is below the 100 ps floor
    dn = pulses(time, [(r - 40e-12, r + 20e-12) for r in RPFD])
    up = pulses(time, [(r, r + 20e-12) for r in RPFD])
    assert judge(time, up, dn) == 10


def test_windows_centred_on_rpfd(time):
    # a DN pulse that starts 1.5 ns before rpfd stays whole inside its own window
    dn = pulses(time, [(r - 1.5e-9, r + 20e-12) for r in RPFD])
    up = pulses(time, [(r, r + 20e-12) for r in RPFD])
    net = pfdsign.net_dn(time, up, dn, LEVEL, RPFD, grid=STEP)
    np.testing.assert_allclose(net, 1.5e-9, atol=2e-12)


def test_one_bad_cycle_of_ten(time):
    spans = [(r - 400e-12, r + 20e-12) for r in RPFD]
    del spans[6]
    dn = pulses(time, spans)
    up = pulses(time, [(r, r + 20e-12) for r in RPFD])
    assert judge(time, up, dn) == 1


def test_trailing_fb_expects_up(time):
    # right after the step fb still trails rpfd by 700 ps, and UP is the right answer
    up = pulses(time, [(r, r + 720e-12) for r in RPFD])
    dn = pulses(time, [(r + 700e-12, r + 720e-12) for r in RPFD])
    leads = np.full(10, -700e-12)
    assert judge(time, up, dn, leads) == 0
    assert judge(time, np.zeros_like(time), np.zeros_like(time), leads) == 10
    assert judge(time, dn, up, leads) == 10


def test_small_errors_lower_the_floor(time):
    # a 60 ps lead reported in full passes, and a dead PFD still fails
    dn = pulses(time, [(r - 60e-12, r + 20e-12) for r in RPFD])
    up = pulses(time, [(r, r + 20e-12) for r in RPFD])
    leads = np.full(10, 60e-12)
    assert judge(time, up, dn, leads) == 0
    assert judge(time, np.zeros_like(time), np.zeros_like(time), leads) == 10


def test_input_leads_from_the_nearest_fb():
    fb = np.concatenate([RPFD - 400e-12, RPFD + 1.5e-9])
    np.testing.assert_allclose(pfdsign.input_leads(RPFD, fb, RPFD), 400e-12)
    np.testing.assert_allclose(pfdsign.input_leads(RPFD, RPFD + 700e-12, RPFD), -700e-12)


def test_missing_fb_with_a_sel_window_counts_as_trailing():
    leads = pfdsign.input_leads(RPFD, RPFD[:5] - 400e-12, RPFD - 100e-12)
    np.testing.assert_allclose(leads[:5], 400e-12)
    np.testing.assert_allclose(leads[5:], -T_REF / 2)


def test_no_fb_and_no_sel_needs_dn(time):
    # a divider that stops leaves the pfd with the reference alone, and UP stuck high must fail
    leads = pfdsign.input_leads(RPFD, [], [])
    assert np.all(np.isinf(leads)) and np.all(leads > 0)
    assert judge(time, np.full_like(time, VDD), np.zeros_like(time), leads) == 10


def test_all_ten_edges_after_the_step_are_judged():
    edges = 2e-9 + T_REF * np.arange(14) + 0.1e-9
    judged = pfdsign.judged_edges(edges, t_switch=16e-9)
    assert judged.size == 10
    assert judged[0] == pytest.approx(18.1e-9)


def test_too_few_edges_after_the_step_fail():
    with pytest.raises(ValueError):
        pfdsign.judged_edges(2e-9 + T_REF * np.arange(8), t_switch=16e-9)


def test_window_outside_the_run_fails(time):
    with pytest.raises(ValueError):
        pfdsign.net_dn(time, np.zeros_like(time), np.zeros_like(time), LEVEL, [time[-1] - 1e-9], grid=STEP)


def test_garbled_net_fails():
    with pytest.raises(ValueError):
        pfdsign.wrong_sign_cycles([400e-12, float("nan")], [400e-12, 400e-12])
    with pytest.raises(ValueError):
        pfdsign.wrong_sign_cycles([], [])
    with pytest.raises(ValueError):
        pfdsign.wrong_sign_cycles([400e-12, 400e-12], [400e-12])


def test_ring_cycles_from_the_median_period():
    period = 0.29e-9
    time = np.arange(0, 8e-9, 1e-12)
    ph5 = LEVEL + LEVEL * np.sin(2 * np.pi * time / period)
    assert pfdsign.ring_cycles(time, ph5, LEVEL, 1e-9, 7e-9) == pytest.approx(core.N * period, rel=1e-3)


def test_ring_cycles_with_too_few_edges_fails():
    time = np.arange(0, 8e-9, 1e-12)
    ph5 = LEVEL + LEVEL * np.sin(2 * np.pi * time / 0.5e-9)
    with pytest.raises(pfdsign.spice.SimulationError):
        pfdsign.ring_cycles(time, ph5, LEVEL, 1e-9, 8e-9)


# codes chosen again away from the corner's temperature

def test_rechosen_codes_land_on_the_aims():
    # a ring at f = 2 + 0.01 * code GHz: 16 cycles at code 137 take 16 / 3.37 ns
    def ns(code):
        return 16 / (2 + 0.01 * code)

    slow, fast = pfdsign.rechosen_codes((137, 255), ns(137), ns(255))
    assert ns(slow) >= pfdsign.SLOW_AIM * 4 and ns(slow + 2) < pfdsign.SLOW_AIM * 4
    assert ns(fast) <= pfdsign.FAST_AIM * 4 and ns(fast - 2) > pfdsign.FAST_AIM * 4
    assert pfdsign.ring_fits(ns(slow), ns(fast))


def test_the_cold_slow_corner_gets_a_lower_slow_code():
    # the slow-cold run: 3.852 ns at 137 and 2.969 ns at 255
    slow, fast = pfdsign.rechosen_codes((137, 255), 3.852, 2.969)
    assert 60 < slow < 104 and 137 < fast < 255


@pytest.mark.parametrize("slow_ns, fast_ns", [(2.969, 3.852), (3.0, 3.0), (0.0, 3.0), (-4.0, 3.0)])
def test_rings_that_give_no_slope_fail(slow_ns, fast_ns):
    with pytest.raises(ValueError):
        pfdsign.rechosen_codes((137, 255), slow_ns, fast_ns)


def test_codes_beyond_the_dac_fail():
    # a ring far too fast everywhere needs a slow code below 0
    with pytest.raises(ValueError, match="no codes"):
        pfdsign.rechosen_codes((137, 255), 1.0, 0.9)


def test_ring_fits_needs_both_rings():
    assert pfdsign.ring_fits(4.3, 3.7)
    assert not pfdsign.ring_fits(4.1, 3.7)
    assert not pfdsign.ring_fits(4.3, 3.9)
