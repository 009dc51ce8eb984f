from dataclasses import replace

import numpy as np
import pytest

from benches import loop
from mdll import spice
from model.loop import Params

F_OUT = loop.F_OUT


def test_bracket_interpolates_between_codes():
    frequency = {180: 3.94e9, 186: 4.00e9 - 24e6, 192: 4.05e9}
    assert loop.bracket_code(frequency, F_OUT) == 188


def test_bracket_outside_the_codes_is_none():
    assert loop.bracket_code({180: 3.80e9, 186: 3.86e9, 192: 3.92e9}, F_OUT) is None
    assert loop.bracket_code({180: 4.10e9, 186: 4.16e9, 192: 4.22e9}, F_OUT) is None


def test_bracket_fails_when_frequency_falls_with_code():
    with pytest.raises(spice.SimulationError):
        loop.bracket_code({180: 4.05e9, 186: 3.99e9, 192: 3.95e9}, F_OUT)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_at_mid_ignores_other_levels(order):
    mid = loop.VCTRL_MID
    points = [((185, mid), 3.9918e9), ((186, mid), 4.0022e9), ((187, mid), 4.0158e9),
              ((186, 0.30), 3.9685e9), ((186, 0.50), 4.0394e9)]
    assert loop.nearest_code(dict(points[::order]), F_OUT) == 186


def test_nearest_code_picks_the_closer_side():
    mid = loop.VCTRL_MID
    assert loop.nearest_code({(204, mid): 3.9888e9, (205, mid): 3.9962e9, (206, mid): 4.0046e9}, F_OUT) == 205
    assert loop.nearest_code({(204, mid): 3.9888e9, (205, mid): 3.9940e9, (206, mid): 4.0046e9}, F_OUT) == 206


def ring(code, vctrl):
    return F_OUT + (code - 187.3) * 11e6 + (vctrl - loop.VCTRL_MID) * 336e6


@pytest.mark.parametrize("start", [150, 186, 187, 188, 230])
def test_band_search_finds_the_nearest_code(monkeypatch, start, capsys):
    decks = []

    def sweep(env, folder, points, cap):
        decks.append(points)
        return {point: ring(*point) for point in points}

    monkeypatch.setattr(loop, "live_sweep", sweep)
    monkeypatch.setitem(loop.EXPECTED_CODE, "tt", start)
    code, vctrl, gain = loop.choose_band({"corner": "tt"}, None, 5e-12)
    assert code == 187
    assert vctrl == pytest.approx(loop.VCTRL_MID + 0.3 * 11e6 / 336e6, abs=1e-4)
    assert gain == pytest.approx(336e6)
    if start == 187:
        assert len(decks) == 1


def test_band_search_without_a_bracket_fails(monkeypatch):
    monkeypatch.setattr(loop, "live_sweep", lambda env, folder, points, cap: {p: 3.0e9 + p[0] for p in points})
    with pytest.raises(spice.SimulationError):
        loop.choose_band({"corner": "tt"}, None, 5e-12)


def pulse_train(peak):
    t = np.arange(0, 2e-9, 1e-12)
    fb = np.zeros_like(t)
    for start in (0.2e-9, 1.2e-9):
        rise = (t >= start) & (t < start + 40e-12)
        fb[rise] = peak * (t[rise] - start) / 40e-12
        fb[(t >= start + 40e-12) & (t < start + 300e-12)] = peak
    out = 0.7 * (np.sin(2 * np.pi * 4e9 * t) > 0)
    return t, {"time": t, "out": out, "ref": fb.copy(), "fb": fb}


def test_resolution_counts_a_whole_edge():
    t, wave = pulse_train(0.7)
    per_period, per_edge, longest = loop.resolution(t, wave, 0.7, 0.1e-9, 1.9e-9)
    assert per_edge == 32
    assert longest == pytest.approx(1e-12)


def test_resolution_counts_a_short_pulse_to_its_peak():
    t, wave = pulse_train(0.6)
    per_period, per_edge, longest = loop.resolution(t, wave, 0.7, 0.1e-9, 1.9e-9)
    assert 30 <= per_edge <= 38


def start_record(enable_at, edges=loop.PUMP_EDGE + loop.AFTER_STEP + loop.CYCLES + 1):
    time = np.linspace(0, 160e-9, 16001)
    ref = loop.T_FIRST + np.arange(edges) * loop.T_REF
    errors = -30e-12 * 0.5 ** np.clip(np.arange(edges) - loop.PUMP_EDGE, 0, None)
    wave = {"time": time, "cp_en": np.where(time > enable_at, 0.7, 0.0)}
    return {"wave": wave, "ref": ref, "fb": ref + errors}


def test_start_response_from_the_first_edge_after_the_pump():
    enabled, first, errors = loop.start_response(start_record(25.1e-9), 0.7)
    assert enabled == pytest.approx(25.1e-9, abs=2e-11)
    assert first == loop.PUMP_EDGE
    assert errors.size == loop.AFTER_STEP + loop.CYCLES + 1
    assert errors[0] == pytest.approx(-30e-12)
    assert errors[1] == pytest.approx(-15e-12)


def test_start_response_skips_a_comparison_begun_before_the_pump():
    # cp_en rises between fb and the reference edge of edge 6
    _, first, errors = loop.start_response(start_record(24.99e-9), 0.7)
    assert first == loop.PUMP_EDGE
    assert errors.size == loop.AFTER_STEP + loop.CYCLES + 1


def test_start_response_needs_its_cycles_before_the_window():
    with pytest.raises(spice.SimulationError):
        loop.start_response(start_record(29.2e-9), 0.7)
    _, first, errors = loop.start_response(start_record(29.2e-9, edges=loop.PUMP_EDGE + 1 + 21 + 11), 0.7)
    assert first == loop.PUMP_EDGE + 1
    assert errors.size == loop.AFTER_STEP + loop.CYCLES + 1


def test_start_response_needs_the_pump():
    with pytest.raises(spice.SimulationError):
        loop.start_response(start_record(200e-9), 0.7)


def test_window_follows_the_pump_by_its_cycles():
    last_edge = (loop.stop_time() - loop.T_FIRST) / loop.T_REF
    assert int(last_edge) == loop.PUMP_EDGE + loop.AFTER_STEP + loop.CYCLES
    assert loop.AFTER_STEP >= 21 and loop.CYCLES == 10
    assert loop.COMPARED == 25


def test_compared_samples_end_in_the_settled_error():
    response = -30e-12 * 0.8 ** np.arange(loop.AFTER_STEP) - 1.0e-12
    samples, settled = loop.compared_samples(response, np.array([-0.8e-12, -1.1e-12, -0.9e-12]))
    assert settled == pytest.approx(1.1e-12)
    assert np.all(np.abs(samples) > loop.LARGE * settled)
    assert abs(response[samples.size]) <= loop.LARGE * settled
    assert samples[0] == response[0]


def test_compared_samples_stop_after_their_cycles():
    response = -30e-12 * 0.99 ** np.arange(loop.AFTER_STEP + 5)
    samples, _ = loop.compared_samples(response, np.array([0.1e-12, -0.1e-12]))
    assert samples.size == loop.COMPARED + 1


# the fit beside the loop deck

def quick_fit(env, folder, code, vctrl, n=16, also=()):
    return {"code": code, "vctrl": vctrl, "also": also, "runs": loop.fitting.CONCURRENT_RUNS}, 12.5


def failing_fit(env, folder, code, vctrl, n=16, also=()):
    raise loop.fitting.FitError("no in-situ fb edge")


def endless_fit(env, folder, code, vctrl, n=16, also=()):
    import time
    time.sleep(600)


@pytest.fixture
def beside(monkeypatch):
    def start(fit):
        monkeypatch.setattr(loop.fitting, "fit_step", fit)
        return loop.StepFit({}, None, 180, 0.39, (0.48,))
    return start


def test_step_fit_returns_its_result_on_one_core(beside):
    params, cpu, wall = beside(quick_fit).result()
    assert params == {"code": 180, "vctrl": 0.39, "also": (0.48,), "runs": 1}
    assert cpu == 12.5 and wall >= 0
    assert loop.fitting.CONCURRENT_RUNS == 2


def test_step_fit_passes_a_failure_on(beside):
    with pytest.raises(spice.SimulationError, match="no in-situ fb edge"):
        beside(failing_fit).result()


def test_step_fit_stops(beside):
    fit = beside(endless_fit)
    fit.stop()
    assert fit.process.exitcode is not None
    with pytest.raises(spice.SimulationError, match="no result"):
        fit.result()


# the model against the start

class Fitted:
    def __init__(self, params):
        self.params = params
        self.stopped = False

    def result(self):
        if isinstance(self.params, Exception):
            raise self.params
        return self.params, 600.0, 650.0

    def stop(self):
        self.stopped = True


@pytest.fixture(scope="module")
def params():
    return Params.load(spice.ROOT / "tests/cases/model_tt.json")


def model_start(params, code, count=loop.COMPARED + 1, vctrl=0.47):
    """A start run through the model by hand: vctrl held with the pump off, then the pump on."""
    model = loop.Loop(params, n=loop.N)
    for _ in range(60):
        model.vctrl = vctrl
        model.cycle(code, cp_en=False, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
    model.vctrl = vctrl
    return np.array(model.settle(code, count)) * 1e-12


def compare(params, fitted, capsys, locked=1):
    code = params.lock_code(loop.N, params.vmid)
    samples = model_start(params, code)
    transistor = {"samples": samples[:12]}
    loop.model_step(fitted, code, 0.39, 0.48, {"locked": locked}, transistor)
    return capsys.readouterr().out


def figure(out):
    found = [line for line in out.splitlines() if line.startswith("step_error_pct = ")]
    return float(found[0].split("=")[1]) if found else None


def test_model_against_itself(params, capsys):
    out = compare(params, Fitted(params), capsys)
    assert figure(out) == pytest.approx(0, abs=0.01)
    assert "vctrl 0.3900 V, the lock point that the band sweep predicts" in out


def test_model_against_other_gains(params, capsys):
    doubled = replace(params, cf_f=params.cf_f / 2)
    assert 35 < figure(compare(params, Fitted(doubled), capsys)) < 65
    assert figure(compare(doubled, Fitted(params), capsys)) > 70
    assert 5 < figure(compare(params, Fitted(replace(params, cf_f=params.cf_f / 1.1)), capsys)) < 15


@pytest.mark.parametrize("memory", [-0.235, 0.2])
def test_model_with_phase_memory_against_itself(params, capsys, memory):
    kept = replace(params, phase_memory=memory)
    assert figure(compare(kept, Fitted(kept), capsys)) == pytest.approx(0, abs=0.01)


def test_replay_gives_the_first_error_of_a_held_loop(params):
    code = params.lock_code(loop.N, params.vmid)
    kept = replace(params, phase_memory=0.2)
    started = model_start(kept, code, count=3)
    vctrl, errors = loop.replay_start(kept, code, started[0], 3)
    assert vctrl == pytest.approx(0.47, abs=1e-6)
    np.testing.assert_allclose(errors * 1e-12, started, atol=1e-16)


def test_replay_of_an_error_out_of_reach_fails(params):
    code = params.lock_code(loop.N, params.vmid)
    with pytest.raises(loop.ModelError):
        loop.replay_start(params, code, -3000e-12, 3)


def test_model_without_a_fit_leaves_no_figure(params, capsys):
    out = compare(params, Fitted(spice.SimulationError("FitError: no in-situ fb edge")), capsys)
    assert figure(out) is None
    assert "no figure, the fit failed: FitError: no in-situ fb edge" in out


def test_model_without_lock_leaves_no_figure_and_stops_the_fit(params, capsys):
    fitted = Fitted(params)
    out = compare(params, fitted, capsys, locked=0)
    assert figure(out) is None and fitted.stopped
    assert "no figure, the loop did not lock" in out


def test_model_needs_enough_samples(params, capsys):
    code = params.lock_code(loop.N, params.vmid)
    transistor = {"samples": model_start(params, code)[:loop.FEWEST_COMPARED - 1]}
    loop.model_step(Fitted(params), code, 0.39, 0.48, {"locked": 1}, transistor)
    out = capsys.readouterr().out
    assert figure(out) is None and "no figure" in out


def second_order_record(a, b, offset=-0.4e-12, first=-30e-12, edges=loop.PUMP_EDGE + loop.AFTER_STEP + loop.CYCLES + 1):
    """A loop record whose errors hold first until the pump acts at PUMP_EDGE and then follow
    y[k+1] = a y[k] + b y[k-1] about offset."""
    y = [first - offset] * (loop.PUMP_EDGE + 1)
    while len(y) < edges:
        y.append(a * y[-1] + b * y[-2])
    errors = np.array(y) + offset
    record = start_record(25.1e-9, edges)
    record["fb"] = record["ref"] + errors
    record["window"] = record["ref"][-(loop.CYCLES + 1):]
    record["errors"] = errors[-(loop.CYCLES + 1):-1]
    return record, errors


@pytest.mark.parametrize("slow, fast", [(0.815, -0.464), (0.764, -0.207), (0.85, 0.0)])
def test_report_of_the_start_gives_its_poles(monkeypatch, capsys, slow, fast):
    monkeypatch.setattr(loop, "resolution", lambda *args: (100, 20, 2.5e-12))
    record, errors = second_order_record(slow + fast, -slow * fast)
    transistor = loop.report_loop({"vdd": 0.7}, 180, 0.48, record, 2.5e-12)
    assert transistor["after_step"] == loop.AFTER_STEP
    assert transistor["poles"] == pytest.approx((slow, fast), abs=1e-6)
    samples = transistor["samples"]
    assert samples[0] == pytest.approx(-30e-12)
    np.testing.assert_allclose(samples, errors[loop.PUMP_EDGE:loop.PUMP_EDGE + samples.size], atol=1e-18)
    # the window still holds some of the start, and the settled error takes it in
    settled = np.max(np.abs(record["errors"]))
    assert settled > 0.4e-12
    assert np.all(np.abs(samples) > loop.LARGE * settled)
    assert abs(errors[loop.PUMP_EDGE + samples.size]) <= loop.LARGE * settled
    assert "acting from reference edge 7 (planned 7)" in capsys.readouterr().out


def test_report_of_a_start_without_fb_gives_no_samples(monkeypatch, capsys):
    monkeypatch.setattr(loop, "resolution", lambda *args: (100, 20, 2.5e-12))
    record, _ = second_order_record(0.351, 0.378)
    record["fb"] = np.delete(record["fb"], loop.PUMP_EDGE + 3)
    transistor = loop.report_loop({"vdd": 0.7}, 180, 0.48, record, 2.5e-12)
    assert transistor["samples"] is None and transistor["poles"] is None
    assert "no fb edge of its own" in capsys.readouterr().out


def test_a_later_window_moves_the_stop(monkeypatch):
    monkeypatch.setenv("SIGNOFF_AFTER_STEP", "80")
    last_edge = (loop.stop_time() - loop.T_FIRST) / loop.T_REF
    assert int(last_edge) == loop.PUMP_EDGE + 80 + loop.CYCLES


def test_a_window_before_the_start_has_settled_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_AFTER_STEP", "10")
    with pytest.raises(loop.spice.SimulationError, match="at least"):
        loop.stop_time()


def _sweep_run(tmp_path, monkeypatch, stops_with_trap, text="Error: timestep too small\n"):
    """live_sweep with spice.run faked: the trapezoidal deck stops as given, a Gear deck always runs."""
    decks = []

    def run(path, folder, tstop=None):
        decks.append(path.name)
        deck = path.read_text()
        if stops_with_trap and ".option method=trap" in deck:
            (folder / (path.stem + ".log")).write_text(text)
            raise loop.spice.SimulationError(f"ngspice exited 1 on {path}")
        name = deck.split("wrdata ")[1].split()[0]
        (folder / name).write_text("0 0\n1e-9 0\n")
        return ""

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "sweep_deck", lambda env, points, t_stop, cap, name, method:
                        f".option method={method}\nwrdata {name}.txt v(clk_out)\n")
    monkeypatch.setattr(loop.measure, "read_wrdata", lambda path, names: {"name": path.name, "time": [0.0], "out": [0.0]})
    monkeypatch.setattr(loop.measure, "crossings", lambda time, wave, level, kind: [])
    monkeypatch.setattr(loop.measure, "mean_frequency", lambda edges, start, end: 4e9)
    result = loop.live_sweep({"vdd": 0.7}, tmp_path, [(150, 0.4)], 2.5e-12)
    return decks, result


def test_live_sweep_that_stops_runs_again_with_gear(tmp_path, monkeypatch):
    decks, result = _sweep_run(tmp_path, monkeypatch, stops_with_trap=True)
    assert decks == ["sweep_live.sp", "sweep_live_gear.sp"] and result == {(150, 0.4): 4e9}
    gear = (tmp_path / "sweep_live_gear.sp").read_text()
    assert ".option method=gear" in gear and "wrdata sweep_live_gear.txt" in gear
    assert (tmp_path / "sweep_live.sp").is_file()


def test_live_sweep_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    with pytest.raises(loop.spice.SimulationError):
        _sweep_run(tmp_path, monkeypatch, stops_with_trap=True, text="Error: no such vector\n")
