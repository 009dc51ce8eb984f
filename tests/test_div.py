import numpy as np
import pytest

from benches import div

VDD = 0.7
LEVEL = VDD / 2
PS = 1e-12
RAMP = 10 * PS


def square(time, rises, width):
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise, rise + RAMP, rise + width, rise + width + RAMP]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_t, corners_v)


def waves(ratio=8, windows=4, spacing=None, extra_fb=None, sel_b_delay=5 * PS):
    """Ring phases at ratio * 250 MHz and a divider that opens sel for every ratio-th ph1 rise."""
    period = 4e-9 / ratio
    cycles = ratio * (windows + 1)
    time = np.arange(0, (cycles + 1) * period, 1 * PS)
    injected = [ratio * (m + 1) for m in range(windows)] if spacing is None else spacing
    ph1 = square(time, [k * period for k in range(cycles)], period / 2)
    ph5 = square(time, [k * period + 0.4 * period for k in range(cycles)], period / 2)
    opens = [k * period - period / 2 + 20 * PS for k in injected]
    sel = square(time, opens, period / 2 + 20 * PS)
    sel_b = VDD - square(time, [t + sel_b_delay for t in opens], period / 2 + 20 * PS)
    fb_rises = sorted([k * period - 0.1 * period + 25 * PS for k in injected] + (extra_fb or []))
    fb = square(time, fb_rises, 40 * PS)
    return time, {"ph1": ph1, "ph5": ph5, "sel": sel, "sel_b": sel_b, "fb": fb}


def test_right_count():
    time, wave = waves()
    result = div.windows(time, wave, LEVEL, 8)
    assert result["errors"] == 0
    assert result["counts"] == [8, 8, 8]
    assert result["open_margin"] == pytest.approx(175 * PS, abs=2 * PS)
    assert result["close_margin"] == pytest.approx(40 * PS, abs=2 * PS)


def test_one_short_cycle_is_an_error():
    time, wave = waves(spacing=[8, 16, 23, 31])
    result = div.windows(time, wave, LEVEL, 8)
    assert result["counts"] == [8, 7, 8]
    assert result["errors"] == 1


def test_counting_at_another_ratio_is_an_error():
    time, wave = waves(ratio=16, windows=3)
    assert div.windows(time, wave, LEVEL, 16)["errors"] == 0
    assert div.windows(time, wave, LEVEL, 8)["errors"] == 2


def test_fb_outside_a_window_is_an_error():
    time, wave = waves(extra_fb=[12 * 500 * PS])
    assert div.windows(time, wave, LEVEL, 8)["errors"] == 1


def test_sel_b_after_ph5_has_a_negative_margin():
    time, wave = waves(sel_b_delay=200 * PS)
    assert div.windows(time, wave, LEVEL, 8)["open_margin"] < 0


def test_too_few_windows_fail():
    time, wave = waves(windows=1)
    with pytest.raises(div.BenchError):
        div.windows(time, wave, LEVEL, 8)


def test_word_bits():
    assert div.word(16) == [0, 0, 0, 0, 1]
    assert div.word(8) == [0, 0, 0, 1, 0]
    assert div.word(12) == [0, 0, 1, 1, 0]


def test_deck_at_another_rate_and_release():
    env = {"vdd": VDD, "header": "h.spice", "netlist": "n.spice"}
    text = div.deck(env, 16, 5e-9, 4.6e9, 1.3e-9, "fast")
    assert text.startswith("divider at N = 16, clocked at 4.6 GHz")
    assert "Vrst rst_b vss pwl(0 0 1300p 0 1350p {vdd})" in text
    assert "wrdata fast.txt" in text
    ph1 = next(line for line in text.splitlines() if line.startswith("Vph1 "))
    times = [float(word[:-1]) for word in ph1[len("Vph1 ph1_src vss pwl("):-1].split()[0::2]]
    assert times[1] == 700
    assert times[33] - times[1] == pytest.approx(217, abs=1)


def test_every_case_has_enough_windows():
    for ratio, rate, reset_end in div.CASES:
        assert 8 <= ratio <= 16 and 2.0e9 <= rate <= 4.6e9
        assert div.RESET_END <= reset_end < div.RESET_END + 0.2e-9 + ratio / rate
