import numpy as np
import pytest

from mdll import ringsweep
from mdll.ringsweep import BenchError


def ladder(count=256, first=1.5e9, step=10e6, fine=25e6):
    f_low = first + step * np.arange(count)
    return f_low, f_low + fine


# band_overlap

def test_overlap_of_even_bands():
    f_low, f_high = ladder()
    assert ringsweep.band_overlap(f_low, f_high) == pytest.approx(150.0)


@pytest.mark.parametrize("wide", [60, 180])
def test_overlap_takes_the_widest_step_in_either_place(wide):
    f_low, f_high = ladder()
    f_low[wide + 1:] += 10e6
    f_high[wide + 1:] += 10e6
    # the step from band wide to wide + 1 is 20 MHz against a 25 MHz fine range
    assert ringsweep.band_overlap(f_low, f_high) == pytest.approx(25.0)


def test_overlap_ignores_bands_outside_the_range():
    f_low, f_high = ladder()
    f_low[252:] += 50e6
    f_high[252:] += 50e6
    assert f_low[251] > 4.0e9
    assert ringsweep.band_overlap(f_low, f_high) == pytest.approx(150.0)


def test_step_of_the_wrong_sign_is_a_miss():
    f_low, f_high = ladder()
    f_low[128:] -= 15e6
    f_high[128:] -= 15e6
    # band 128 starts 5 MHz below band 127, half the median step
    assert ringsweep.band_overlap(f_low, f_high) == pytest.approx(-50.0)


def test_flat_step_is_a_miss():
    f_low, f_high = ladder()
    f_low[128:] -= 10e6
    f_high[128:] -= 10e6
    assert ringsweep.band_overlap(f_low, f_high) == pytest.approx(0.0)


def test_no_band_in_range_fails():
    f_low, f_high = ladder(first=5e9)
    with pytest.raises(BenchError):
        ringsweep.band_overlap(f_low, f_high)


def test_pairs_name_the_lower_code():
    f_low, f_high = ladder()
    f_low[101:] += 12e6
    f_high[101:] += 12e6
    pairs = ringsweep.band_pairs(f_low, f_high)
    assert min(pairs, key=pairs.get) == 100
    assert pairs[100] == pytest.approx((25 - 22) / 22 * 100)
    # bands 48 to 248 touch 2.0 to 4.0 GHz
    assert min(pairs) == 47 and max(pairs) == 248


# nonmonotonic_steps

def test_even_bands_all_rise():
    assert ringsweep.nonmonotonic_steps(*ladder()) == 0


def test_falling_and_flat_steps_are_counted():
    f_low, f_high = ladder()
    for code, drop in ((80, 12e6), (160, 10e6)):
        f_low[code:] -= drop
        f_high[code:] -= drop
    # band 80 starts 2 MHz below band 79, band 160 level with band 159
    assert ringsweep.nonmonotonic_steps(f_low, f_high) == 2
    assert ringsweep.band_overlap(f_low, f_high) == pytest.approx(-20.0)


def test_falling_step_outside_the_range_is_not_counted():
    f_low, f_high = ladder()
    f_low[20:] -= 15e6
    f_high[20:] -= 15e6
    assert f_high[19] < 2.0e9
    assert ringsweep.nonmonotonic_steps(f_low, f_high) == 0


def test_small_rising_step_is_not_counted():
    f_low, f_high = ladder()
    f_low[128:] -= 9e6
    f_high[128:] -= 9e6
    assert ringsweep.nonmonotonic_steps(f_low, f_high) == 0


def test_steps_without_a_band_in_range_fail():
    with pytest.raises(BenchError):
        ringsweep.nonmonotonic_steps(*ladder(first=5e9))


# bands beyond the swept table

def test_pair_beyond_the_table_fails():
    f_low, f_high = ladder()
    f_low[:60] = -np.inf
    f_high[:60] = -np.inf
    # band 60 reaches 2.1 GHz and the band below it has no frequency
    with pytest.raises(BenchError):
        ringsweep.band_overlap(f_low, f_high)


def test_band_beyond_the_table_away_from_the_range_is_left_out():
    f_low, f_high = ladder()
    f_low[:5] = -np.inf
    f_high[:5] = -np.inf
    f_low[253:] = np.inf
    f_high[253:] = np.inf
    assert ringsweep.band_overlap(f_low, f_high) == pytest.approx(150.0)
    assert ringsweep.nonmonotonic_steps(f_low, f_high) == 0


def test_band_without_a_frequency_fails():
    f_low, f_high = ladder()
    f_high[30] = np.nan
    with pytest.raises(BenchError):
        ringsweep.band_pairs(f_low, f_high)


def test_mapped_frequency_beyond_the_table():
    table = linear_table()
    f = ringsweep.mapped_frequency(table, [50e-6, 500e-6, 1600e-6])
    assert f[0] == -np.inf and f[2] == np.inf
    assert f[1] == pytest.approx(2.0e9)


@pytest.mark.parametrize("current", [50e-6, 1600e-6])
def test_mapped_frequency_fails_where_the_table_stops_inside_the_range(current):
    table = linear_table()
    narrow = table[(table[:, 0] > 600e-6) & (table[:, 0] < 900e-6)]
    with pytest.raises(BenchError):
        ringsweep.mapped_frequency(narrow, [700e-6, current])


# centre_code

def linear_table():
    # 4 MHz per uA through the origin
    current = np.linspace(100e-6, 1500e-6, 15)
    return np.column_stack([current, 4e12 * current])


def test_centre_code_between_window_ends():
    table = linear_table()
    code = np.arange(256)
    currents = {"low": 400e-6 + 3e-6 * code, "high": 410e-6 + 3e-6 * code}
    # centre current 405 + 3k uA meets 1000 uA (4.0 GHz) at k = 198.3
    assert ringsweep.centre_code(currents, table, 4.0e9) == 198


def test_centre_code_uses_both_ends():
    table = linear_table()
    code = np.arange(256)
    currents = {"low": 400e-6 + 3e-6 * code, "high": 460e-6 + 3e-6 * code}
    # centre 430 + 3k uA: k = 190; the low end alone would give 200
    assert ringsweep.centre_code(currents, table, 4.0e9) == 190


def test_centre_code_outside_every_band_fails():
    table = linear_table()
    code = np.arange(256)
    currents = {"low": 150e-6 + 1e-6 * code, "high": 151e-6 + 1e-6 * code}
    with pytest.raises(BenchError):
        ringsweep.centre_code(currents, table, 4.0e9)


# band_in and band_for

GAIN_CURRENT = 50e-6


def window_currents(offset=0.0):
    # 3 uA a code and 50 uS of V-to-I about 405 uA at 0.40 V
    code = np.arange(256)
    tags = {"low": 0.30, "minus": 0.35, "mid": 0.40, "plus": 0.45, "high": 0.50}
    return {tag: 405e-6 + offset + 3e-6 * code + GAIN_CURRENT * (v - 0.40) for tag, v in tags.items()}


def test_band_in_known_code_vctrl_and_gain():
    band = ringsweep.band_in(window_currents(), linear_table(), 4.0e9)
    # 1000 uA at 4 MHz/uA: code 198 gives 999 uA at 0.40 V, so 4.0 GHz needs 20 mV more
    assert band["code"] == 198
    assert band["vctrl"] == pytest.approx(0.42, abs=1e-4)
    assert band["kvco"] == pytest.approx(4e12 * GAIN_CURRENT, rel=1e-3)
    assert band["f_low"] < 4.0e9 < band["f_high"]


def test_band_in_follows_a_slower_ring():
    # 10 % less frequency for the same current needs 1111 uA, 37 codes more
    table = linear_table()
    table[:, 1] *= 0.9
    band = ringsweep.band_in(window_currents(), table, 4.0e9)
    assert band["code"] == 235
    assert 0.30 < band["vctrl"] < 0.50


def test_band_in_takes_only_codes_inside_a_partial_table():
    table = linear_table()
    upper = table[(table[:, 0] >= 800e-6) & (table[:, 0] <= 1200e-6)]
    assert ringsweep.band_in(window_currents(), upper, 4.0e9) == ringsweep.band_in(window_currents(), table, 4.0e9)


def test_band_in_without_the_target_fails():
    table = linear_table()
    lower = table[table[:, 0] <= 700e-6]
    with pytest.raises(BenchError):
        ringsweep.band_in(window_currents(), lower, 4.0e9)
    with pytest.raises(BenchError):
        ringsweep.band_in(window_currents(offset=2e-3), table, 4.0e9)


def test_band_in_falling_gain_fails():
    currents = window_currents()
    currents["low"], currents["high"] = currents["high"], currents["low"]
    with pytest.raises(BenchError):
        ringsweep.band_in(currents, linear_table(), 4.0e9)


def short_sweep(monkeypatch, slope):
    # sweeps at f = slope * isum, recorded as (lowest, highest, count, part)
    sweeps = []

    def sweep(lowest, highest, count=ringsweep.SWEEP_POINTS, part=""):
        sweeps.append((lowest, highest, count, part))
        current = np.linspace(lowest, highest, count)
        return np.column_stack([current, slope * current])

    monkeypatch.setattr(ringsweep, "prepare", lambda: None)
    monkeypatch.setattr(ringsweep, "dc_currents", lambda: {"currents": window_currents()})
    monkeypatch.setattr(ringsweep, "frequency_sweep", sweep)
    monkeypatch.setattr(ringsweep, "CLOSED_RUNS", [])
    return sweeps


def test_band_for_sweeps_the_upper_levels_alone(monkeypatch):
    sweeps = short_sweep(monkeypatch, 4e12)
    band = ringsweep.band_for(4.0e9)
    levels = np.linspace(*ringsweep.sweep_span(window_currents()), ringsweep.SWEEP_POINTS)
    assert [sweep[:3] for sweep in sweeps] == [(levels[3], levels[6], 4)]
    assert band["code"] == 198


def test_band_for_adds_the_lower_levels_for_a_fast_ring(monkeypatch):
    # at 6.4 MHz/uA, 4.0 GHz needs 625 uA, below the upper levels
    sweeps = short_sweep(monkeypatch, 6.4e12)
    band = ringsweep.band_for(4.0e9)
    assert [(count, part) for _, _, count, part in sweeps] == [(4, ""), (4, "_lower")]
    assert band["code"] == 73


def test_band_for_fails_on_a_sweep_with_sel_closed(monkeypatch):
    short_sweep(monkeypatch, 4e12)
    monkeypatch.setattr(ringsweep, "CLOSED_RUNS", ["ring_sweep_fine"])
    with pytest.raises(BenchError, match="sel closed"):
        ringsweep.band_for(4.0e9)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(BenchError):
        ringsweep.frequency_of(linear_table(), 50e-6)


# dc superposition

def dac_copies(base=350.0, unit=3.0, segment_error=None):
    bits = [base + unit * (1 << b) for b in range(4)]
    segments = [base + 16 * unit * m for m in range(1, 16)]
    if segment_error is not None:
        index, error = segment_error
        for m in range(index, 15):
            segments[m] += error
    return base, bits, segments


@pytest.mark.parametrize("code", [0x00, 0x01, 0x0F, 0x10, 0x7F, 0x80, 0xA5, 0xFF])
def test_superposition_known_answer(code):
    base, bits, segments = dac_copies()
    assert ringsweep.superpose(base, bits, segments, code) == pytest.approx(350.0 + 3.0 * code)


def test_superposition_shows_a_short_segment_at_its_carry():
    base, bits, segments = dac_copies(segment_error=(7, -60.0))
    below = ringsweep.superpose(base, bits, segments, 0x7F)
    above = ringsweep.superpose(base, bits, segments, 0x80)
    assert above - below == pytest.approx(3.0 - 60.0)


def branches(unit=3.0, off=0.01, short_segment=None):
    on = [unit * (1 << b) for b in range(4)] + [16 * unit] * 15
    if short_segment is not None:
        index, error = short_segment
        on[4 + index - 1] += error
    return 350.0, on, [off] * 19


@pytest.mark.parametrize("code", [0x00, 0x01, 0x0F, 0x10, 0x7F, 0x80, 0xA5, 0xFF])
def test_branch_currents_known_answer(code):
    base, on, off = branches()
    levels = sum(ringsweep.dac_levels(code))
    assert ringsweep.dac_current(base, on, off, code) == pytest.approx(350.0 + 3.0 * code + 0.01 * (19 - levels))


def test_branch_currents_show_a_short_segment_at_its_carry():
    base, on, off = branches(off=0.0, short_segment=(2, -50.0))
    below = ringsweep.dac_current(base, on, off, 0x1F)
    above = ringsweep.dac_current(base, on, off, 0x20)
    assert above - below == pytest.approx(3.0 - 50.0)


def test_branch_currents_follow_the_isum_voltage():
    voltage = np.linspace(0.2, 0.6, 5)
    base, on, off = branches(off=0.0)
    on = [np.full(5, value) * (1 + voltage) for value in on]
    off = [np.zeros(5)] * 19
    total = ringsweep.dac_current(np.full(5, 350.0), on, off, 0x11)
    assert total == pytest.approx(350.0 + 51.0 * (1 + voltage))


def test_carry_steps_in_median_steps():
    current = 3.0 * np.arange(256)
    current[0x80:] -= 6.0
    current[0x20:] += 1.5
    steps = ringsweep.carry_steps(current)
    assert sorted(steps) == list(range(15, 255, 16))
    assert steps[0x7F] == pytest.approx(-1.0)
    assert steps[0x1F] == pytest.approx(1.5)
    assert steps[0x3F] == pytest.approx(1.0)


def test_carry_steps_of_a_falling_dac_fail():
    with pytest.raises(BenchError):
        ringsweep.carry_steps(-3.0 * np.arange(256))


def test_bias_point_where_load_meets_sink():
    voltage = np.linspace(0.15, 0.65, 126)
    load = 2e-3 - 2e-3 * voltage
    sink = 1e-4 + 1e-3 * voltage
    current, position = ringsweep.bias_point(load, sink)
    crossing = 1.9e-3 / 3e-3
    assert current == pytest.approx(2e-3 - 2e-3 * crossing)
    assert np.interp(position, np.arange(126), voltage) == pytest.approx(crossing)


@pytest.mark.parametrize("offset", [-5e-3, 5e-3])
def test_bias_point_without_a_crossing_fails(offset):
    voltage = np.linspace(0.15, 0.65, 126)
    with pytest.raises(BenchError):
        ringsweep.bias_point(2e-3 - 2e-3 * voltage, 1e-3 * voltage + offset)


# seeds of mismatch

# the split sweep of 0.12 to 0.64 V at a supply of 0.7 V
VOLTAGE = np.round(np.arange(0.12, 0.64 + 1e-9, 0.004), 6)


def run_folder(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)


def branch_files(monkeypatch, tmp_path, points=len(VOLTAGE), skip=None):
    # base 400 uA, line k carries k + 1 uA when high and k nA when low, v2i 10 and 25 uA
    run_folder(tmp_path, monkeypatch)
    on_lines = np.arange(1, 20) * 1e-6
    off_lines = np.arange(19) * 1e-9
    voltage = VOLTAGE[:points]

    def write(name, *columns):
        if name == skip:
            return
        data = np.column_stack([voltage, *columns])
        middle = int(np.argmin(np.abs(voltage - ringsweep.DC_MID)))
        np.savetxt(tmp_path / name.replace(".txt", "_up.txt"), data[middle:])
        np.savetxt(tmp_path / name.replace(".txt", "_down.txt"), data[middle::-1])

    def run_deck(name, text, t_stop=None):
        full = np.ones_like(voltage)
        write(f"{name}_on.txt", -(400e-6 + on_lines.sum() + 10e-6) * full, 10e-6 * full, 400e-6 * full,
              *[value * full for value in on_lines])
        write(f"{name}_high.txt", 25e-6 * full)
        write(f"{name}_off.txt", 400e-6 * full, *[value * full for value in off_lines])
        for code in ringsweep.BRANCH_CHECK_CODES:
            levels = ringsweep.dac_levels(code)
            total = 400e-6 + sum(on if level else off for on, off, level in zip(on_lines, off_lines, levels))
            write(f"{name}_code{code}.txt", -(total + 25e-6) * full)
        return ""

    monkeypatch.setattr(ringsweep, "run_deck", run_deck)


def test_branches_read_from_their_columns(tmp_path, monkeypatch):
    branch_files(monkeypatch, tmp_path)
    branches = ringsweep.dac_branches("branches", VOLTAGE)
    assert branches["base"].shape == VOLTAGE.shape
    assert branches["base"] == pytest.approx(400e-6)
    assert branches["on"][0] == pytest.approx(1e-6)
    assert branches["on"][18] == pytest.approx(19e-6)
    assert branches["off"][18] == pytest.approx(18e-9)
    assert branches["v2i"]["low"] == pytest.approx(10e-6)
    assert branches["v2i"]["high"] == pytest.approx(25e-6)
    assert branches["check_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("skip", ["branches_off.txt", "branches_code128.txt"])
def test_branches_with_a_missing_sweep_fail(tmp_path, monkeypatch, skip):
    branch_files(monkeypatch, tmp_path, skip=skip)
    with pytest.raises(BenchError):
        ringsweep.dac_branches("branches", VOLTAGE)


def test_branches_with_a_skipped_point_fail(tmp_path, monkeypatch):
    branch_files(monkeypatch, tmp_path, points=len(VOLTAGE) - 1)
    with pytest.raises(BenchError):
        ringsweep.dac_branches("branches", VOLTAGE)


def seed_branches(short=None, check=0.0):
    # 3 uA a code on 400 uA, 5 steps of fine range; short is (segment, uA) taken off one segment
    on = [3e-6 * (1 << b) for b in range(4)] + [48e-6] * 15
    if short is not None:
        on[3 + short[0]] -= short[1] * 1e-6
    points = len(VOLTAGE)
    return {"base": np.full(points, 400e-6), "on": [np.full(points, value) for value in on],
            "off": [np.zeros(points)] * 19, "v2i": {"low": np.full(points, 10e-6), "high": np.full(points, 25e-6)},
            "check_lsb": check}


def seeded_bands(monkeypatch, tmp_path, seeds):
    run_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(ringsweep.mismatch, "SEEDS", tuple(range(1, len(seeds) + 1)))
    monkeypatch.setattr(ringsweep.mismatch, "write", lambda cells, folder, seed: {"seed": seed})
    monkeypatch.setattr(ringsweep, "dac_branches", lambda name, voltage, env: seeds[env["seed"] - 1])
    dc = {"voltage": VOLTAGE, "load": 3e-3 - 5.6e-3 * (VOLTAGE - 0.15)}
    return ringsweep.mismatch_bands(dc, linear_table())


@pytest.mark.parametrize("order", [1, -1])
def test_seeds_give_their_worst_in_either_order(tmp_path, monkeypatch, order):
    # segment 2 short by 12 uA turns the 0x1F to 0x20 step to -9 uA, segment 5 by 4 uA gives -1 uA
    seeds = [seed_branches(), seed_branches(short=(2, 12.0)), seed_branches(short=(5, 4.0))][::order]
    overlap, falling = seeded_bands(monkeypatch, tmp_path, seeds)
    assert overlap == pytest.approx(-300.0, rel=1e-3)
    assert falling == 1


def test_seeds_without_mismatch_give_the_fine_range(tmp_path, monkeypatch):
    overlap, falling = seeded_bands(monkeypatch, tmp_path, [seed_branches()])
    assert overlap == pytest.approx(400.0, rel=1e-3)
    assert falling == 0


def test_seed_that_misses_its_whole_codes_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError):
        seeded_bands(monkeypatch, tmp_path, [seed_branches(), seed_branches(check=0.05)])


# frequency over whole injection cycles

def injected_ring(period=250e-12, stretch=40e-12, n=16, cycles=3, first=1e-9):
    rises, sel_falls = [first], []
    for _ in range(cycles):
        for _ in range(n - 1):
            rises.append(rises[-1] + period)
        rises.append(rises[-1] + period + stretch)
        sel_falls.append(rises[-1] + 20e-12)
    return np.array(rises), np.array(sel_falls)


@pytest.mark.parametrize("stretch", [-100e-12, 0.0, 400e-12])
def test_injected_period_is_left_out(stretch):
    rises, sel_falls = injected_ring(stretch=stretch)
    f, cycles = ringsweep.injection_frequency(rises, sel_falls, 16, 0.0, 1.0)
    assert f == pytest.approx(4.0e9)
    assert cycles == 2


def test_slow_free_periods_lower_the_frequency():
    rises, sel_falls = injected_ring(period=260e-12)
    f, _ = ringsweep.injection_frequency(rises, sel_falls, 16, 0.0, 1.0)
    assert f == pytest.approx(1 / 260e-12)


def test_cycle_with_a_missing_edge_fails():
    rises, sel_falls = injected_ring()
    with pytest.raises(BenchError):
        ringsweep.injection_frequency(np.delete(rises, 20), sel_falls, 16, 0.0, 1.0)


def test_second_crossing_after_the_handover_fails():
    # ph1 pulled back through mid-rail just after sel closes, as in the tt sweep before the held select
    rises, sel_falls = injected_ring()
    rises = np.sort(np.append(rises, sel_falls[0] + 20e-12))
    with pytest.raises(BenchError, match=r"\[16, 17\]"):
        ringsweep.injection_frequency(rises, sel_falls, 16, 0.0, 1.0)


def test_one_injection_is_not_a_cycle():
    rises, sel_falls = injected_ring(cycles=1)
    with pytest.raises(BenchError):
        ringsweep.injection_frequency(rises, sel_falls, 16, 0.0, 1.0)


def windowed_ring(period=250e-12, short=0.0, n=16, cycles=3, first=1e-9):
    # the window opens after the last free edge, and the period after each injected edge is short by short
    rises, opens, closes = [first], [], []
    for _ in range(cycles):
        for k in range(n - 1):
            rises.append(rises[-1] + period - (short if k == 0 and closes else 0.0))
        opens.append(rises[-1] + 30e-12)
        rises.append(rises[-1] + period + 40e-12)
        closes.append(rises[-1] + 20e-12)
    return np.array(rises), np.array(opens), np.array(closes)


def test_periods_after_the_injected_edge_are_left_out():
    # the first free period after a window that opened on a reference level, 501 against 683 ps at tt
    rises, opens, closes = windowed_ring(short=70e-12)
    f, cycles = ringsweep.injection_frequency(rises, closes, 16, 0.0, 1.0, 2, opens)
    assert f == pytest.approx(4.0e9)
    assert cycles == 2
    biased, _ = ringsweep.injection_frequency(rises, closes, 16, 0.0, 1.0)
    assert biased == pytest.approx(15 / (15 * 250e-12 - 70e-12))


def test_cycle_edges_end_before_the_next_window():
    rises, opens, closes = windowed_ring(period=260e-12)
    cycles = ringsweep.injection_cycles(rises, closes, 16, 0.0, 1.0, 2, opens)
    assert [count for _, _, count in cycles] == [13, 13]
    assert cycles[0][0] == pytest.approx(rises[18])
    assert cycles[0][1] == pytest.approx(rises[31])
    assert cycles[1][0] > opens[1]


def test_run_that_stops_after_the_second_window_opens():
    rises, opens, closes = windowed_ring(period=500e-12, cycles=2)
    keep = rises < opens[1] + 50e-12
    f, cycles = ringsweep.injection_frequency(rises[keep], closes[:1], 16, 0.0, 1.0, 2, opens)
    assert f == pytest.approx(2.0e9)
    assert cycles == 1


def test_run_that_stops_before_the_second_window_fails():
    rises, opens, closes = windowed_ring(cycles=2)
    keep = rises < opens[1] - 10e-12
    with pytest.raises(BenchError, match="no whole injection cycle"):
        ringsweep.injection_frequency(rises[keep], closes[:1], 16, 0.0, 1.0, 2, opens[:1])


def test_missing_edge_before_the_window_fails():
    rises, opens, closes = windowed_ring()
    with pytest.raises(BenchError, match=r"\[15, 16\]"):
        ringsweep.injection_frequency(np.delete(rises, 20), closes, 16, 0.0, 1.0, 2, opens)


def test_cycle_outside_the_level_is_not_counted():
    rises, opens, closes = windowed_ring(period=250e-12, cycles=3)
    rises[33:] += np.arange(1, rises.size - 32) * 10e-12
    f, cycles = ringsweep.injection_frequency(rises, closes, 16, 0.0, rises[31] + 1e-12, 2, opens)
    assert f == pytest.approx(4.0e9)
    assert cycles == 1


# free periods before the first window, for the direct runs

def test_free_frequency_skips_the_start():
    rises = np.concatenate(([0.1e-9, 0.5e-9], 1e-9 + 250e-12 * np.arange(14)))
    f, first, last = ringsweep.free_frequency(rises, [4.5e-9])
    assert f == pytest.approx(4.0e9)
    assert first == pytest.approx(1e-9)


def test_free_frequency_stops_at_the_window():
    rises = 1e-9 + 250e-12 * np.arange(30)
    rises[20:] += 100e-12
    f, _, last = ringsweep.free_frequency(rises, [rises[19] + 50e-12])
    assert f == pytest.approx(4.0e9)
    assert last == pytest.approx(rises[19])


def test_free_frequency_without_a_window_fails():
    with pytest.raises(BenchError):
        ringsweep.free_frequency(1e-9 + 250e-12 * np.arange(30), [])


def test_free_frequency_with_too_few_periods_fails():
    with pytest.raises(BenchError):
        ringsweep.free_frequency(1e-9 + 250e-12 * np.arange(30), [2.6e-9])


def test_reference_periods_with_sel_closed():
    rises = 0.37e-9 + 240e-12 * np.arange(100)
    assert ringsweep.reference_period_frequency(rises, 2e-9, 20e-9) == pytest.approx(1 / 240e-12)


def test_less_than_a_reference_period_fails():
    with pytest.raises(BenchError):
        ringsweep.reference_period_frequency(0.37e-9 + 240e-12 * np.arange(100), 2e-9, 5.5e-9)


# reruns of a direct run that stops with injection

def stopping_runs(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(ringsweep, "FINE_RUNS", [])
    monkeypatch.setattr(ringsweep, "CLOSED_RUNS", [])
    decks = []

    def stop(name, text, t_stop=None):
        decks.append((name, text))
        raise BenchError(f"{name}: transient stopped")

    monkeypatch.setattr(ringsweep, "run_deck", stop)
    return decks


def test_stopped_direct_run_goes_to_half_the_step_then_to_sel_closed(tmp_path, monkeypatch):
    decks = stopping_runs(tmp_path, monkeypatch)
    with pytest.raises(BenchError, match="ring_direct0_fine_closed"):
        ringsweep.direct_run("ring_direct0", 0, 0.4, 1.5e9)
    assert [name for name, _ in decks] == ["ring_direct0", "ring_direct0_fine", "ring_direct0_fine_closed"]
    assert "tran 5e-12 " in decks[0][1] and "tran 2.5e-12 " in decks[1][1]
    assert "Vrst rst_b 0 0\n" in decks[2][1]
    assert ringsweep.FINE_RUNS == ["ring_direct0"]
    assert ringsweep.CLOSED_RUNS == ["ring_direct0_fine"]


def test_direct_run_spans_two_windows(tmp_path, monkeypatch):
    decks = stopping_runs(tmp_path, monkeypatch)
    with pytest.raises(BenchError):
        ringsweep.direct_run("ring_direct0", 0, 0.4, 2.5e9)
    # release, 32 periods at 0.97 of 2.5 GHz, a whole reference period and 0.3 ns
    assert "tran 5e-12 17850p 0 5e-12" in decks[0][1]


# split isum sweeps

def write_half(folder, name, start, stop, step, column=lambda v: 2 * v):
    volts = np.arange(start, stop + np.sign(step) * 1e-9, step)
    np.savetxt(folder / name, np.column_stack([volts, column(volts)]))


def test_sweep_top_keeps_headroom_on_the_coarse_grid():
    assert ringsweep.sweep_top(0.70) == pytest.approx(0.64)
    assert ringsweep.sweep_top(0.665) == pytest.approx(0.60)
    assert ringsweep.sweep_top(0.735) == pytest.approx(0.64)


def test_split_sweep_joins_both_halves_rising(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_half(tmp_path, "s_up.txt", 0.40, 0.64, 0.02)
    write_half(tmp_path, "s_down.txt", 0.40, 0.12, -0.02)
    data = ringsweep.read_split("s", 2, 0.02, 0.70)
    assert data[0, 0] == pytest.approx(0.12) and data[-1, 0] == pytest.approx(0.64)
    assert np.all(np.diff(data[:, 0]) > 0)
    assert data.shape[0] == 27
    assert np.allclose(data[:, 1], 2 * data[:, 0])


def test_a_half_sweep_that_stopped_short_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_half(tmp_path, "s_up.txt", 0.40, 0.58, 0.02)
    write_half(tmp_path, "s_down.txt", 0.40, 0.12, -0.02)
    with pytest.raises(BenchError, match="half sweep"):
        ringsweep.read_split("s", 2, 0.02, 0.70)


def test_a_half_sweep_in_the_wrong_direction_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_half(tmp_path, "s_up.txt", 0.40, 0.64, 0.02)
    write_half(tmp_path, "s_down.txt", 0.12, 0.40, 0.02)
    with pytest.raises(BenchError, match="unexpected shape"):
        ringsweep.read_split("s", 2, 0.02, 0.70)


def test_a_missing_half_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_half(tmp_path, "s_up.txt", 0.40, 0.64, 0.02)
    with pytest.raises(BenchError, match="not written"):
        ringsweep.read_split("s", 2, 0.02, 0.70)
