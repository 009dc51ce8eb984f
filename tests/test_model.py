import importlib.util
import json
import math
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model import acquire  # noqa: E402
from model.loop import (Loop, ModelError, Params, bandwidth_hz, jitter_transfer, peaking_db,  # noqa: E402
                        phase_step_samples, worse_bandwidth)

EXAMPLE = ROOT / "tests/cases/model_example.json"


@pytest.fixture
def params():
    return Params.load(EXAMPLE)


def test_example_gain_from_its_parts(params):
    # 420 MHz/V, 100 uA, 200 fF at 4 GHz and N = 16 give g = 0.21
    code = params.lock_code(16, 0.40)
    assert params.ring_frequency(code, 0.40) == pytest.approx(4.0e9, rel=2e-3)
    assert params.kvco(code, 0.40) == pytest.approx(420e6, rel=1e-3)
    assert params.gain(16, code, 0.40) == pytest.approx(0.21, rel=2e-3)


def test_step_response_decays_by_one_minus_g(params):
    code = params.lock_code(16, 0.40)
    g = params.gain(16, code, 0.40)
    samples = np.array(phase_step_samples(params, step_ps=40.0, count=8, n=16))
    ratios = samples[1:] / samples[:-1]
    assert ratios == pytest.approx(1 - g, abs=0.01)
    assert samples[0] == pytest.approx(g * 40.0, rel=0.05)


def test_step_after_a_start_error_adds_its_decay(params):
    code = params.lock_code(16, 0.40)
    g = params.gain(16, code, 0.40)
    before, samples = phase_step_samples(params, step_ps=40.0, count=8, n=16, code=code, start=(-30.0, 5))
    assert before[0] == pytest.approx(-30.0, abs=0.05)
    assert np.array(before[1:]) / np.array(before[:-1]) == pytest.approx(1 - g, abs=0.02)
    # a linear loop adds the start's decay to the step response from lock
    plain = np.array(phase_step_samples(params, step_ps=40.0, count=8, n=16, code=code))
    decay = before[-1] * (1 - g) ** np.arange(2, 10)
    assert np.array(samples) == pytest.approx(plain + decay, abs=0.3)


def test_a_start_error_out_of_reach_fails(params):
    code = params.lock_code(16, 0.40)
    with pytest.raises(ModelError):
        phase_step_samples(params, code=code, start=(-3000.0, 5))


def test_twice_the_pump_current_doubles_g(params):
    code = params.lock_code(16, 0.40)
    doubled = replace(params, charge_c=[[2 * q for q in row] for row in params.charge_c])
    assert doubled.gain(16, code, 0.40) == pytest.approx(2 * params.gain(16, code, 0.40), rel=1e-6)
    first = phase_step_samples(params)[0]
    assert phase_step_samples(doubled)[0] == pytest.approx(2 * first, rel=0.1)


def test_fast_ring_gives_dn_and_vctrl_falls(params):
    code = params.lock_code(16, 0.40) + 10
    loop = Loop(params, n=16)
    loop.cycle(code, cp_en=True, preset=False, cmp_clr=False, ring_on=True, pfd_reset=False)
    assert loop.error_ps < 0
    assert loop.vctrl < params.vmid


def test_slow_ring_gives_up_and_vctrl_rises(params):
    code = params.lock_code(16, 0.40) - 10
    loop = Loop(params, n=16)
    loop.cycle(code, cp_en=True, preset=False, cmp_clr=False, ring_on=True, pfd_reset=False)
    assert loop.error_ps > 0
    assert loop.vctrl > params.vmid


def test_comparator_sub_on_a_fast_ring_bypass_at_lock(params):
    code = params.lock_code(16, 0.40)
    for offset, expected in ((+6, (True, False)), (-6, (False, False)), (0, (False, True))):
        loop = Loop(params, n=16)
        loop.cycle(code + offset, cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=False)
        for _ in range(8):
            result = loop.cycle(code + offset, cp_en=False, preset=True, cmp_clr=False, ring_on=True, pfd_reset=False)
        assert result == expected, offset


def test_comparator_cleared_while_cmp_clr(params):
    loop = Loop(params, n=16)
    assert loop.cycle(255, cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=False) == (False, True)


def test_threshold_scales_the_decision(params):
    # one band above lock gives about 3 ps a cycle, so T = 43 ps trips in 8 cycles only when T is cut
    code = params.lock_code(16, 0.40)
    per_cycle = -16 * (1 / params.ring_frequency(code + 1, 0.40) - 1 / params.ring_frequency(code, 0.40)) * 1e12
    for scale in (0.5, 1.5):
        loop = Loop(replace(params, cmp_threshold_ps=scale * 8 * per_cycle), n=16)
        loop.vctrl = 0.40
        for _ in range(8):
            sub, _ = loop.cycle(code + 1, cp_en=False, preset=False, cmp_clr=False, ring_on=True, pfd_reset=False)
        assert sub == (scale < 1)


def test_standby_droops_towards_the_leakage_equilibrium(params):
    loop = Loop(params, n=16)
    loop.vctrl = 0.40
    for _ in range(20000):
        loop.cycle(0, cp_en=False, preset=False, cmp_clr=True, ring_on=False, pfd_reset=True)
    assert loop.vctrl == pytest.approx(params.equilibrium(), abs=0.01)
    assert params.equilibrium() == pytest.approx(0.10, abs=1e-3)


def test_preset_ties_vctrl_to_vmid(params):
    loop = Loop(params, n=16)
    loop.vctrl = 0.2
    for _ in range(30):
        loop.cycle(params.lock_code(16, 0.4), cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=False)
    assert loop.vctrl == pytest.approx(params.vmid, abs=2.5e-3)


def test_divide_ratio_sets_the_target(params):
    loop = Loop(params, n=8)
    code = params.lock_code(8, 0.40)
    assert params.ring_frequency(code, 0.40) == pytest.approx(2.0e9, rel=0.01)
    loop.cycle(code, cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=False)
    assert abs(loop.error_ps) < 10


def test_temperature_moves_the_ring(params):
    loop = Loop(params, n=16)
    code = params.lock_code(16, 0.40)
    loop.cycle(code, cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=False)
    cold = loop.error_ps
    loop.temp = params.temp + 20
    loop.cycle(code, cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=False)
    # a negative tempco slows the ring, so fb comes later
    assert loop.error_ps - cold == pytest.approx(-16 * 0.25e-9 * params.tempco_per_c * 20 * 1e12, rel=0.05)


def test_pump_charge_follows_the_dc_current_outside_the_rows(params):
    def femtocoulomb(vctrl, error):
        return params.pump_charge(params.icp_code, vctrl, error) * 1e15

    # the example pump's currents fall to half at 0.60 V and stay flat from 0.20 to 0.55 V
    assert femtocoulomb(0.60, 20e-12) == pytest.approx(0.5 * femtocoulomb(0.50, 20e-12), rel=1e-6)
    assert femtocoulomb(0.60, -20e-12) == pytest.approx(0.5 * femtocoulomb(0.50, -20e-12), rel=1e-6)
    assert femtocoulomb(0.25, -20e-12) == pytest.approx(femtocoulomb(0.30, -20e-12), rel=1e-6)
    assert femtocoulomb(0.40, 80e-12) == pytest.approx(2 * femtocoulomb(0.40, 40e-12), rel=1e-6)
    assert femtocoulomb(0.40, 10e-12) == pytest.approx(1.0, rel=1e-6)


def test_unfitted_fields_fail_when_used(params):
    bare = replace(params, cmp_threshold_ps=None, tempco_per_c=None)
    loop = Loop(bare, n=16)
    loop.cycle(100, cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=False)
    with pytest.raises(ModelError):
        loop.cycle(100, cp_en=False, preset=True, cmp_clr=False, ring_on=True, pfd_reset=False)
    loop.temp += 20
    with pytest.raises(ModelError):
        loop.cycle(100, cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=False)


def test_bandwidth_and_peaking_known_answers():
    assert bandwidth_hz(0.21) == pytest.approx(9.38e6, rel=2e-3)
    assert peaking_db(0.21) == pytest.approx(0.9635, abs=1e-3)
    assert bandwidth_hz(0.140) == pytest.approx(6.0e6, rel=0.01)
    assert peaking_db(0.317) == pytest.approx(1.5, abs=0.01)
    with pytest.raises(ModelError):
        bandwidth_hz(1.2)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ModelError):
        Params.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(EXAMPLE.read_text()[:500])
    with pytest.raises(ModelError):
        Params.load(garbled)
    data = json.loads(EXAMPLE.read_text())
    del data["cf_f"]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Params.load(short)
    data = json.loads(EXAMPLE.read_text())
    data["isum_a"] = data["isum_a"][:100]
    (tmp_path / "rows.json").write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Params.load(tmp_path / "rows.json")


def test_save_and_load_round_trip(params, tmp_path):
    path = tmp_path / "again.json"
    params.save(path)
    again = Params.load(path)
    assert again.run == params.run
    assert again.gain(16, 188, 0.4) == pytest.approx(params.gain(16, 188, 0.4), rel=1e-6)
    assert not math.isnan(again.equilibrium())


def test_phase_memory_carries_a_reference_step_into_the_next_cycles(params):
    # pump off, so only the ring's own memory of the step is left: -40, -10 and -2.5 ps about the settled error
    code = params.lock_code(16, 0.40)
    still = [0.0] * len(params.vctrl_grid)
    params = replace(params, leak_idle_a=still, leak_standby_a=still)
    for memory, expected in ((0.0, [-40.0, 0.0, 0.0]), (0.25, [-40.0, -10.0, -2.5]), (-0.25, [-40.0, 10.0, -2.5])):
        loop = Loop(replace(params, phase_memory=memory), n=16)
        for _ in range(40):
            loop.cycle(code, cp_en=False, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
        settled = loop.error_ps
        loop.step_reference(40e-12)
        deviations = []
        for _ in range(3):
            loop.cycle(code, cp_en=False, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
            deviations.append(loop.error_ps - settled)
        assert deviations == pytest.approx(expected, abs=1e-6)


def test_fb_drag_scales_the_error_and_memory_holds_it(params):
    # e = (m e + phi) / (1 - d) with the pump off settles at phi / (1 - d - m)
    code = params.lock_code(16, 0.40) + 3
    still = [0.0] * len(params.vctrl_grid)
    params = replace(params, leak_idle_a=still, leak_standby_a=still)
    plain = Loop(params, n=16)
    plain.cycle(code, cp_en=False, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
    own = plain.error_ps
    assert own < -10
    for memory, drag in ((0.0, 0.3), (-0.235, 0.3), (0.2, -0.1)):
        loop = Loop(replace(params, phase_memory=memory, fb_drag=drag), n=16)
        loop.cycle(code, cp_en=False, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
        assert loop.error_ps == pytest.approx(own / (1 - drag), rel=1e-9)
        for _ in range(60):
            loop.cycle(code, cp_en=False, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
        assert loop.error_ps == pytest.approx(own / (1 - drag - memory), rel=1e-6)


def test_fb_drag_outside_its_range_fails(params):
    for value in (1.0, -1.2, float("nan")):
        with pytest.raises(ModelError):
            replace(params, fb_drag=value)


def test_phase_memory_slows_the_step_response(params):
    code = params.lock_code(16, 0.40)
    g = params.gain(16, code, 0.40)
    plain = phase_step_samples(params, count=3, code=code)
    kept = phase_step_samples(replace(params, phase_memory=0.2), count=3, code=code)
    # the first loop-driven sample adds the memory's share of the step cycle's -40 ps
    assert kept[0] == pytest.approx(plain[0] - 0.2 * 40.0, abs=0.5)
    assert plain[0] == pytest.approx(g * 40.0, rel=0.05)


def test_phase_memory_outside_its_range_fails(params):
    for value in (1.0, -1.5, float("nan")):
        with pytest.raises(ModelError):
            replace(params, phase_memory=value)


def test_transfer_of_a_first_order_loop_known_answers(params):
    # m = d = 0: the pole is 1 - g, the bandwidth -ln(1 - g) fref / 2 pi, and the peak 2 / (2 - g) at fref / 2
    code = params.lock_code(16, 0.40)
    g = params.gain(16, code, 0.40) * (16 * params.f_ref / params.ring_frequency(code, 0.40)) ** 2
    transfer = jitter_transfer(params, 16, 0.40)
    assert transfer["code"] == code
    assert transfer["vctrl"] == pytest.approx(0.40, abs=1e-4)
    assert transfer["poles"] == pytest.approx([1 - g], abs=2e-3)
    assert transfer["bandwidth_hz"] == pytest.approx(bandwidth_hz(g), rel=0.01)
    assert transfer["peaking_db"] == pytest.approx(peaking_db(g), abs=0.01)
    assert transfer["peak_hz"] == pytest.approx(params.f_ref / 2)


def test_transfer_follows_twice_the_pump(params):
    doubled = replace(params, charge_c=[[2 * q for q in row] for row in params.charge_c])
    plain = jitter_transfer(params, 16, 0.40)
    twice = jitter_transfer(doubled, 16, 0.40)
    g = 1 - plain["poles"][0]
    assert twice["poles"] == pytest.approx([1 - 2 * g], abs=3e-3)
    assert twice["bandwidth_hz"] == pytest.approx(bandwidth_hz(2 * g), rel=0.01)
    assert twice["peaking_db"] == pytest.approx(peaking_db(2 * g), abs=0.02)


@pytest.mark.parametrize("memory, drag", [(-0.3, 0.0), (-0.235, 0.3), (0.2, 0.0), (0.0, 0.3)])
def test_transfer_with_memory_and_drag_known_answers(params, memory, drag):
    # (1 - d) z^2 - (1 - d + m - g) z + m = 0, and at z = -1 the mean output moves by 1 + E (m - g/4),
    # with E = -2 / (1 - d + m - g/2) the alternating error
    g = 1 - jitter_transfer(params, 16, 0.40)["poles"][0]
    transfer = jitter_transfer(replace(params, phase_memory=memory, fb_drag=drag), 16, 0.40)
    roots = np.roots([1 - drag, -(1 - drag + memory - g), memory])
    expected = sorted((root for root in roots if abs(root) > 1e-9), key=abs, reverse=True)
    assert transfer["poles"] == pytest.approx(expected, abs=3e-3)
    assert transfer["bandwidth_hz"] == pytest.approx(-math.log(abs(expected[0])) * params.f_ref / (2 * math.pi),
                                                     rel=0.01)
    alternating = -2 / (1 - drag + memory - g / 2)
    half_rate = 20 * math.log10(abs(1 + alternating * (memory - g / 4)))
    assert transfer["peaking_db"] >= half_rate - 0.01
    if memory <= 0:
        assert transfer["peaking_db"] == pytest.approx(half_rate, abs=0.01)


def test_negative_phase_memory_raises_the_peaking(params):
    plain = jitter_transfer(params, 16, 0.40)
    kept = jitter_transfer(replace(params, phase_memory=-0.3), 16, 0.40)
    assert kept["peaking_db"] > plain["peaking_db"] + 3
    assert kept["poles"][1] < -0.3
    assert len(plain["poles"]) == 1


def test_transfer_of_an_unstable_loop_fails(params):
    # g near 2.6 puts the pole beyond -1
    strong = replace(params, charge_c=[[12 * q for q in row] for row in params.charge_c])
    with pytest.raises(ModelError):
        jitter_transfer(strong, 16, 0.40)


def test_transfer_at_half_the_ratio(params):
    # the ratio's own code, frequency and N set g
    transfer = jitter_transfer(params, 8, 0.40)
    code = transfer["code"]
    g = params.gain(8, code, 0.40) * (8 * params.f_ref / params.ring_frequency(code, 0.40)) ** 2
    assert transfer["poles"][0] == pytest.approx(1 - g, abs=3e-3)


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.mark.parametrize("reverse", [False, True])
def test_window_figures_take_the_worst_point_in_either_order(monkeypatch, reverse):
    bench = model_bench()
    # bandwidth in MHz and peaking in dB at each window point, N = 16 then N = 8
    table = {16: [(9.0, 0.9), (7.0, 1.3), (12.0, 1.0), (20.0, 0.8), (11.0, 1.1)],
             8: [(14.0, 1.0), (15.0, 1.2), (16.0, 1.0), (24.5, 0.9), (13.0, 1.0)]}

    def transfer(params, n, vctrl):
        index = bench.WINDOW_POINTS.index(vctrl)
        bandwidth, peaking = table[n][len(table[n]) - 1 - index if reverse else index]
        return {"code": 100 + index, "vctrl": vctrl, "g": 0.2, "poles": [0.8, -0.1], "bandwidth_hz": bandwidth * 1e6,
                "peaking_db": peaking, "peak_hz": 125e6}

    monkeypatch.setattr(bench, "jitter_transfer", transfer)
    figures = bench.loop_figures(None)
    assert figures["bw_mhz"] == 7.0
    assert figures["peaking_db"] == 1.3
    assert figures["bw_mhz_n8"] == 24.5
    assert figures["peaking_db_n8"] == 1.2
    assert figures["bw_mhz_040"] == 12.0
    assert figures["pole_2_030"] == -0.1


def test_worse_bandwidth_in_both_orders():
    assert worse_bandwidth([9.0, 24.0], 6.0, 25.0) == 24.0
    assert worse_bandwidth([24.0, 9.0], 6.0, 25.0) == 24.0
    assert worse_bandwidth([7.0, 20.0], 6.0, 25.0) == 7.0
    assert worse_bandwidth([20.0, 7.0], 6.0, 25.0) == 7.0
    assert worse_bandwidth([5.0, 30.0], 6.0, 25.0) == 5.0


# measurement code of the fit, on made-up waveforms and tables

def write_wrdata(path, t, columns):
    with open(path, "w") as handle:
        for i, time in enumerate(t):
            handle.write(" ".join(f"{time:.6e} {column[i]:.6e}" for column in columns) + "\n")


def charge_record(path, windows, gain=5e-3, offset_ps=0.5, sub_ps=12.0, add_ps=8.0, kick=0.05, fc_per_ps=1.0):
    """Made-up charge run: fc_per_ps fC a ps of error, and an integrator that kicks back by kick volts as it trips."""
    step = 5e-12
    t = np.arange(0, windows[-1][1], step)
    charge = np.zeros(t.size)
    up, dn = np.zeros(t.size), np.zeros(t.size)
    vint = np.full(t.size, 0.34)
    sub, add = np.zeros(t.size), np.zeros(t.size)
    level, tripped = 0.34, None
    for start, stop, error, clear in windows:
        t_ref = 0.5 * (start + stop)
        inside = (t >= start) & (t < stop)
        pulse = inside & (t >= t_ref) & (t < t_ref + 1e-9)
        charge[pulse] = -error * 1e-3 * fc_per_ps
        # both outputs high for 20 ps, the reset overlap
        up[inside & (t >= t_ref) & (t < t_ref + 20e-12)] = 0.7
        dn[inside & (t >= t_ref) & (t < t_ref + 20e-12)] = 0.7
        if clear:
            level, tripped = 0.34, None
        for i in np.flatnonzero(inside):
            if not clear and tripped is None and t_ref <= t[i] < t_ref + 200e-12:
                level += gain * (error * 1e12 + offset_ps) * step / 200e-12
                if level <= 0.34 - gain * sub_ps or level >= 0.34 + gain * add_ps:
                    tripped = ("sub" if level < 0.34 else "add", t[i] + 30e-12)
                    level += kick if tripped[0] == "sub" else -kick
            vint[i] = level
            if tripped and t[i] >= tripped[1]:
                (sub if tripped[0] == "sub" else add)[i] = 0.7
    write_wrdata(path, t, [charge, up, dn, vint, sub, add, np.zeros(t.size)])


def charge_stub():
    return SimpleNamespace(head=lambda title: "", instance=lambda *args, **nets: "")


def test_comparator_read_from_a_charge_run_known_answer(tmp_path):
    _, _, windows = fit.charge_deck(charge_stub(), 128, 0.4, "charge_400", comparator=True, isum=1e-3)
    charge_record(tmp_path / "charge_400.txt", windows)
    result = fit.read_charge(SimpleNamespace(folder=tmp_path, vdd=0.7), {"charge_400": windows},
                             comparator="charge_400")
    assert result["charges"][0] == pytest.approx([e * 1e-15 for e in fit.CHARGE_ERRORS_PS], rel=0.01)
    assert result["reset_s"] == pytest.approx(20e-12, abs=5.1e-12)
    comparator = result["comparator"]
    assert comparator["mv_per_ps"] == pytest.approx(5.0, rel=0.01)
    assert comparator["error_offset_ps"] == pytest.approx(0.5, abs=0.05)
    # the trip levels come from before the kick, which the output's crossing comes after
    assert comparator["sub_ps"] == pytest.approx(12.0, abs=0.3)
    assert comparator["add_ps"] == pytest.approx(8.0, abs=0.3)


def test_charge_rows_come_from_their_own_decks(tmp_path):
    stub = charge_stub()
    decks, fallback, windows = fit.charge_decks(stub, 128, (0.3, 0.5), "charge", isum=1e-3)
    assert list(decks) == list(fallback) == list(windows) == ["charge_300", "charge_500"]
    # one pump a deck, at its own row's vctrl, and only the comparator row runs on past the errors
    assert "Vhold vhold 0 0.3\n" in decks["charge_300"][0] and "Vhold vhold 0 0.5\n" in decks["charge_500"][0]
    assert decks["charge_300"][0].count("Vq ") == 1
    assert len(windows["charge_300"]) == 1 + len(fit.CHARGE_ERRORS_PS)
    assert f"tran {fit.CHARGE_STEP:g}" in decks["charge_300"][0]
    assert f"tran {fit.CHARGE_RETRY_STEP:g}" in fallback["charge_300"][0]
    charge_record(tmp_path / "charge_300.txt", windows["charge_300"], fc_per_ps=1.0)
    charge_record(tmp_path / "charge_500.txt", windows["charge_500"], fc_per_ps=2.0)
    result = fit.read_charge(SimpleNamespace(folder=tmp_path, vdd=0.7), windows)
    assert result["charges"][0] == pytest.approx([e * 1e-15 for e in fit.CHARGE_ERRORS_PS], rel=0.01)
    assert result["charges"][1] == pytest.approx([2 * e * 1e-15 for e in fit.CHARGE_ERRORS_PS], rel=0.01)
    assert "comparator" not in result
    with pytest.raises(fit.FitError):
        fit.read_charge(SimpleNamespace(folder=tmp_path, vdd=0.7), windows, comparator="charge_300")
    (tmp_path / "charge_500.txt").unlink()
    with pytest.raises((OSError, ValueError, fit.FitError)):
        fit.read_charge(SimpleNamespace(folder=tmp_path, vdd=0.7), windows)


def test_charge_slopes_known_answer_in_both_orders():
    errors = np.array(fit.CHARGE_ERRORS_PS, dtype=float)
    # 80 uA on the UP side and 50 uA on the DN side, 0.1 fC at zero error
    row = np.where(errors > 0, 80e-6, 50e-6) * errors * 1e-12 + 0.1e-15
    figures = fit.charge_slopes(np.array([row, row[::-1] * -1]), (0.3, 0.5))
    assert figures["slope_up_ua_030"] == pytest.approx(80.0)
    assert figures["slope_dn_ua_030"] == pytest.approx(50.0)
    assert figures["slope_ratio_030"] == pytest.approx(1.6)
    # the mirrored row swaps the sides
    assert figures["slope_up_ua_050"] == pytest.approx(50.0)
    assert figures["slope_dn_ua_050"] == pytest.approx(80.0)
    assert figures["slope_ratio_050"] == pytest.approx(0.625)


def test_comparator_gain_offset_and_thresholds_known_answer():
    # 1.28 mV/ps, -3.3 ps a cycle of input offset, trips at 37 ps below and 45 ps above the start
    gain, offset = 1.28e-3, -3.3
    runs = {side: {"per_cycle": gain * (error + offset), "start": 0.34} for side, error in
            fit.COMPARATOR_ERRORS_PS.items()}
    runs["sub"]["trip"] = 0.34 - 37 * gain
    runs["add"]["trip"] = 0.34 + 45 * gain
    result = fit.comparator_thresholds(runs)
    assert result["mv_per_ps"] == pytest.approx(1.28)
    assert result["error_offset_ps"] == pytest.approx(-3.3)
    assert result["sub_ps"] == pytest.approx(37)
    assert result["add_ps"] == pytest.approx(45)
    runs["sub"], runs["add"] = runs["add"], runs["sub"]
    with pytest.raises(fit.FitError):
        fit.comparator_thresholds(runs)


def test_dc_superposition_solves_each_code_against_the_load(tmp_path):
    volts = np.arange(0.10, 0.7001, 0.008)
    load = 1.5e-3 * (0.75 - volts) / 0.65
    base, lsb = 0.4e-3, 1e-6
    columns = [-load] + [np.full_like(volts, base + lsb * (1 << bit)) for bit in range(8)]
    columns += [np.full_like(volts, base)]
    columns += [np.full_like(volts, 10e-6 * index) for index in range(fit.VCTRL_GRID.size)]
    np.savetxt(tmp_path / "isum_t.txt", np.column_stack([volts] + columns))
    table = fit.read_dc(SimpleNamespace(folder=tmp_path), "t")
    for code, column in ((0, 0), (0x5A, 3), (0xFF, fit.VCTRL_GRID.size - 1)):
        expected = base + lsb * code + 10e-6 * column
        assert table[code, column] == pytest.approx(expected, rel=1e-9)


def test_dc_superposition_fails_without_a_bias_point(tmp_path):
    volts = np.arange(0.10, 0.7001, 0.008)
    columns = [-np.full_like(volts, 0.1e-3)] + [np.full_like(volts, 0.4e-3)] * 9
    columns += [np.zeros_like(volts)] * fit.VCTRL_GRID.size
    np.savetxt(tmp_path / "isum_t.txt", np.column_stack([volts] + columns))
    with pytest.raises(fit.FitError):
        fit.read_dc(SimpleNamespace(folder=tmp_path), "t")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fitted_parameters_run(corner, tmp_path):
    params = Params.load(ROOT / "tests/cases" / f"model_{corner}.json")
    assert params.corner == corner
    assert params.run.startswith(f"bench model at {corner}")
    result = acquire.run(params, tmp_path, cases=("cold_lock",))["cold_lock"]
    assert result["state"] == "frozen"
    samples = phase_step_samples(params, step_ps=40.0, count=8, n=16, code=result["code"])
    assert len(samples) == 8 and samples[0] > 0
