import json
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.loop import ModelError, Params  # noqa: E402

EXAMPLE = ROOT / "tests/cases/model_example.json"


@pytest.fixture
def params():
    return Params.load(EXAMPLE)


def tabled(params, ratio=((0.9, 1.0, 1.1), (0.8, 1.0, 1.2))):
    return replace(params, tempco_temps=[params.temp - 20, params.temp, params.temp + 20], tempco_codes=[100, 200],
                   tempco_ratio=[list(row) for row in ratio])


# tempco table

def test_tempco_table_interpolates_in_temperature_and_code(params):
    table = tabled(params)
    base = table.ring_frequency(150, 0.40)
    assert table.ring_frequency(100, 0.40, temp=params.temp + 10) == pytest.approx(
        table.ring_frequency(100, 0.40) * 1.05, rel=1e-9)
    assert table.ring_frequency(200, 0.40, temp=params.temp - 20) == pytest.approx(
        table.ring_frequency(200, 0.40) * 0.8, rel=1e-9)
    # halfway between the codes and halfway up the hot side: (1.05 + 1.10) / 2
    assert table.ring_frequency(150, 0.40, temp=params.temp + 10) == pytest.approx(base * 1.075, rel=1e-9)
    # beyond the codes the nearest row holds
    assert table.temperature_factor(250, params.temp + 20) == pytest.approx(1.2)
    assert table.temperature_factor(20, params.temp + 20) == pytest.approx(1.1)


def test_tempco_table_is_not_extrapolated(params):
    table = tabled(params)
    assert table.temperature_factor(150, params.temp + 20) == pytest.approx(1.15)
    for temp in (params.temp + 20.5, params.temp - 21, params.temp + 145):
        with pytest.raises(ModelError):
            table.ring_frequency(150, 0.40, temp=temp)


def test_files_without_a_tempco_table_keep_the_single_figure(params, tmp_path):
    data = json.loads(EXAMPLE.read_text())
    for name in ("tempco_temps", "tempco_codes", "tempco_ratio", "injection_gain", "injection_vctrl"):
        data.pop(name, None)
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    old = Params.load(path)
    f = old.ring_frequency(150, 0.40)
    assert old.ring_frequency(150, 0.40, temp=old.temp + 20) == pytest.approx(
        f * (1 + 20 * old.tempco_per_c), rel=1e-9)
    for corner in ("tt", "ss", "ff"):
        Params.load(ROOT / "tests/cases" / f"model_{corner}.json")


def test_tempco_table_round_trip(params, tmp_path):
    table = tabled(params)
    table.save(tmp_path / "table.json")
    loaded = Params.load(tmp_path / "table.json")
    assert loaded.tempco_ratio == table.tempco_ratio
    assert loaded.ring_frequency(150, 0.4, temp=params.temp - 5) == pytest.approx(
        table.ring_frequency(150, 0.4, temp=params.temp - 5), rel=1e-6)


def test_garbled_tempco_tables_fail(params):
    with pytest.raises(ModelError):
        replace(params, tempco_temps=[5.0, 25.0], tempco_codes=None, tempco_ratio=None)
    with pytest.raises(ModelError):
        tabled(params, ratio=((0.9, 1.0), (0.8, 1.0)))
    with pytest.raises(ModelError):
        replace(tabled(params), tempco_temps=[45.0, 25.0, 5.0])
    with pytest.raises(ModelError):
        tabled(params, ratio=((0.9, 1.0, float("nan")), (0.8, 1.0, 1.2)))
    with pytest.raises(ModelError):
        replace(tabled(params), tempco_temps=[params.temp + 5, params.temp + 20, params.temp + 40])


def test_relock_temperatures_are_clipped_to_the_range():
    assert fit.tempco_temperatures(25.0) == [5.0, 25.0, 45.0]
    assert fit.tempco_temperatures(125.0) == [105.0, 125.0]
    assert fit.tempco_temperatures(-40.0) == [-40.0, -20.0]


def test_tempco_table_from_frequencies_known_answer():
    rows, slope = fit.tempco_table([[2.1e9, 2.0e9, 1.9e9], [4.4e9, 4.0e9, 3.6e9]], [5.0, 25.0, 45.0], 25.0)
    assert rows[0] == pytest.approx([1.05, 1.0, 0.95])
    assert rows[1] == pytest.approx([1.1, 1.0, 0.9])
    assert slope == pytest.approx(-0.2 / 40)
    rows, slope = fit.tempco_table([[2.0e9, 1.9e9], [4.0e9, 3.6e9]], [105.0, 125.0], 125.0)
    assert rows[1] == pytest.approx([4.0 / 3.6, 1.0])
    with pytest.raises(fit.FitError):
        fit.tempco_table([[2.0e9, 1.9e9]], [5.0, 45.0], 25.0)
    with pytest.raises(fit.FitError):
        fit.tempco_table([[2.0e9, float("nan")]], [105.0, 125.0], 125.0)


# injected gain

def test_injection_gain_scales_the_gain_not_the_pivot(params):
    code = params.lock_code(16, 0.40)
    scaled = replace(params, injection_gain=0.8, injection_vctrl=0.40)
    assert scaled.ring_frequency(code, 0.40) == pytest.approx(params.ring_frequency(code, 0.40), rel=1e-12)
    assert scaled.kvco(code, 0.40) == pytest.approx(0.8 * params.kvco(code, 0.40), rel=1e-3)
    assert scaled.gain(16, code, 0.40) == pytest.approx(0.8 * params.gain(16, code, 0.40), rel=1e-3)
    with pytest.raises(ModelError):
        replace(params, injection_gain=-1.0, injection_vctrl=0.40)


# phase memory and fb drag from the in-situ steps

def ring_errors(p, slope, phi=-20e-12, offset=2e-12, step=20e-12, edges=fit.MEMORY_EDGES):
    """PFD errors of an open-loop ring with own-edge memory p whose fb moves slope ps a ps of own edge."""
    own, errors = phi / (1 - p), []
    for k in range(edges["last"] + 1):
        jump = step if k == edges["step_at"] else -step if k == edges["back_at"] else 0.0
        own = p * own + phi - jump if k else own
        errors.append(slope * own + offset)
    return errors


def plan_for(step=20e-12):
    return fit.MemoryPlan(0.40, period=4e-9, step=step, gain_step=0.03)


def cycles_from(errors):
    return [{"at": 4e-9 * k, "error": e, "window": -100e-12, "fb_peak": 0.7} for k, e in enumerate(errors)]


@pytest.mark.parametrize("p, slope", [(-0.3, 1.25), (0.3, 1.25), (-0.15, 1.0), (-0.3, 2.0 / 1.25 - 0.1)])
def test_memory_and_drag_known_answer(p, slope):
    plan = plan_for()
    figures = fit.memory_figures(cycles_from(ring_errors(p, slope)), plan, 0.7)
    assert figures["memory"] == pytest.approx(p, abs=1e-6)
    assert figures["slope"] == pytest.approx(slope, abs=1e-6)
    assert figures["late"]["fb_slope"] == pytest.approx(slope, abs=1e-6)
    assert figures["early"]["fb_slope"] == pytest.approx(slope, abs=1e-6)
    assert figures["late"]["memory"] == pytest.approx(p, abs=1e-6)
    assert figures["early"]["memory"] == pytest.approx(p, abs=1e-6)
    ring = fit.injected_ring(figures, plan)
    drag = 1 - 1 / slope
    assert ring["fb_drag"] == pytest.approx(drag, abs=1e-6)
    assert ring["phase_memory"] == pytest.approx(p * (1 - drag), abs=1e-6)


def test_memory_and_drag_fit_the_architecture_recurrence():
    # e[k+1] = (m e[k] + phi) / (1 - d) driven by the same steps gives the same m and d back
    m, d, phi, step = -0.2, 0.25, -15e-12, 20e-12
    edges = fit.MEMORY_EDGES
    e = phi / (1 - d - m)
    errors = []
    for k in range(edges["last"] + 1):
        jump = step if k == edges["step_at"] else -step if k == edges["back_at"] else 0.0
        e = (m * e + phi - jump) / (1 - d) if k else e
        errors.append(e)
    ring = fit.injected_ring(fit.memory_figures(cycles_from(errors), plan_for(step), 0.7), plan_for(step))
    assert ring["phase_memory"] == pytest.approx(m, abs=1e-6)
    assert ring["fb_drag"] == pytest.approx(d, abs=1e-6)
    assert ring["share"] == pytest.approx(1 - d - m, abs=1e-6)


def test_injected_gain_known_answer():
    # 16 ring cycles 0.75 ps shorter a cycle at the fast level give a 12 ps earlier fb at F = 1, p = 0
    plan = plan_for()
    figures = {"slope": 1.0, "memory": 0.0, "middle": 0.0, "slow": 12e-12, "fast": -12e-12}
    ring = fit.injected_ring(figures, plan)
    expected = (16 / (4e-9 - 12e-12) - 16 / (4e-9 + 12e-12)) / 0.06
    assert ring["kvco"] == pytest.approx(expected, rel=1e-9)
    assert ring["kvco"] == pytest.approx(400e6, rel=0.01)
    # the same errors with fb dragged by 1.25 mean a smaller own error, so a smaller gain
    dragged = fit.injected_ring({**figures, "slope": 1.25}, plan)
    assert dragged["kvco"] == pytest.approx(ring["kvco"] / 1.25, rel=0.01)


def test_missing_fb_fails_and_names_its_cause():
    errors = ring_errors(-0.3, 1.25)
    late = cycles_from(errors)
    late[11] = {**late[11], "error": None, "fb_peak": 0.26}
    with pytest.raises(fit.FitError, match="circuit fault"):
        fit.memory_figures(late, plan_for(), 0.7)
    unaligned = cycles_from(errors)
    unaligned[4] = {**unaligned[4], "error": None, "window": 40e-12, "fb_peak": 0.1}
    with pytest.raises(fit.FitError, match="bench fault"):
        fit.memory_figures(unaligned, plan_for(), 0.7)


def test_first_edges_still_moving_fail():
    errors = ring_errors(-0.3, 1.25)
    errors[fit.MEMORY_EDGES["settle"][1]] += 5e-12
    with pytest.raises(fit.StillMoving):
        fit.memory_figures(cycles_from(errors), plan_for(), 0.7)


def test_alignment_moves_the_reference_to_the_first_window():
    cycles = cycles_from(ring_errors(-0.3, 1.25))
    assert fit.memory_alignment(cycles, 4e-9) is None
    for k in range(6):
        cycles[k] = {**cycles[k], "error": None, "window": (104 - 40 * k) * 1e-12}
    # the held cycles open their window 100 ps ahead, so the target is 110 ps ahead
    assert fit.memory_alignment(cycles, 4e-9) == pytest.approx(214e-12, abs=1e-15)
    for k in range(6, len(cycles)):
        cycles[k] = {**cycles[k], "error": None}
    assert fit.memory_alignment(cycles, 4e-9, target=-100e-12) == pytest.approx(204e-12, abs=1e-15)
    cycles[0] = {**cycles[0], "window": 1.95e-9}
    assert fit.memory_alignment(cycles, 4e-9, target=-100e-12) == pytest.approx(-1.95e-9, abs=1e-15)
    # fb lost only after the middle level is the circuit's, and no alignment is asked for
    late = cycles_from(ring_errors(-0.3, 1.25))
    late[12] = {**late[12], "error": None}
    assert fit.memory_alignment(late, 4e-9) is None
    # a probe up to the first window aligns from it
    probe = [{"at": 1e-9, "error": None, "window": None, "fb_peak": 0.0},
             {"at": 5e-9, "error": None, "window": 74e-12, "fb_peak": 0.1}]
    assert fit.memory_alignment(probe, 4e-9, hold=2) == pytest.approx(74e-12 - fit.MEMORY_WINDOW, abs=1e-15)


def test_plan_steps_the_reference_both_ways():
    plan = fit.MemoryPlan(0.38, period=4.03e-9, shift=-20e-12, step=20e-12)
    edges = fit.MEMORY_EDGES
    assert plan.edge(1) - plan.edge(0) == pytest.approx(4.03e-9)
    assert plan.edge(edges["step_at"]) - plan.edge(edges["step_at"] - 1) == pytest.approx(4.05e-9)
    assert plan.edge(edges["back_at"]) - plan.edge(edges["back_at"] - 1) == pytest.approx(4.01e-9)
    assert plan.levels == pytest.approx((0.38, 0.35, 0.41))
    words = plan.reference_pwl(0.7, plan.edge(edges["last"]) + 1e-9).split()
    points = [(float(a[:-1]) * 1e-12, float(b)) for a, b in zip(words[::2], words[1::2])]
    rises = [a for (a, b), (_, c) in zip(points, points[1:]) if b == 0 and c == 0.7]
    assert rises == pytest.approx([plan.edge(k) for k in range(edges["last"] + 1)], abs=5.1e-12)


def wave(edges, t, width=0.4e-9):
    out = np.zeros_like(t)
    for edge in edges:
        out = np.maximum(out, np.clip((t - edge) / 10e-12, 0, 1) * np.clip((edge + width - t) / 10e-12, 0, 1))
    return 0.7 * out


def test_memory_cycles_from_a_record(tmp_path):
    plan = plan_for()
    count = fit.MEMORY_EDGES["last"] + 1
    refs = 1.1e-9 + 4e-9 * np.arange(count)
    errors = np.array(ring_errors(-0.3, 1.25))
    t = np.arange(0, refs[-1] + 1.8e-9, 1e-12)
    fbs = refs + errors
    fb_edges = [f for k, f in enumerate(fbs) if k != 2]
    columns = [wave(refs, t), wave(fb_edges, t), wave(refs - 100e-12, t, 0.12e-9)]
    with open(tmp_path / "run.txt", "w") as handle:
        for i, time in enumerate(t):
            handle.write(" ".join(f"{time:.6e} {column[i]:.6e}" for column in columns) + "\n")
    cycles = fit.memory_cycles(SimpleNamespace(folder=tmp_path, vdd=0.7), "run", plan)
    assert len(cycles) == count
    assert cycles[2]["error"] is None
    assert [c["error"] for k, c in enumerate(cycles) if k != 2] == pytest.approx(
        [e for k, e in enumerate(errors) if k != 2], abs=0.05e-12)
    assert cycles[5]["window"] == pytest.approx(-100e-12, abs=0.05e-12)


def test_memory_cycles_fail_on_a_missing_or_garbled_record(tmp_path):
    bench = SimpleNamespace(folder=tmp_path, vdd=0.7)
    with pytest.raises(ValueError):
        fit.memory_cycles(bench, "run", plan_for())
    (tmp_path / "run.txt").write_text("0 0 0 0 0 0\n1e-9 0.7 0 nan 0 0\n")
    with pytest.raises(ValueError):
        fit.memory_cycles(bench, "run", plan_for())


# bias start-up deck

def ramp_points(text):
    pairs = text[len("pwl("):-1].split()
    return [(float(t[:-1]) * 1e-12, value) for t, value in zip(pairs[::2], pairs[1::2])]


def test_supply_corners_run_through_the_turn_on():
    points = ramp_points(fit.supply_ramp())
    times = np.array([t for t, _ in points])
    steps = np.diff(times)
    assert times[-1] == pytest.approx(fit.BIAS_TURN_ON)
    assert steps.max() == pytest.approx(fit.BIAS_TURN_ON_STEP)
    assert np.all(steps[times[1:] <= fit.BIAS_FINE + 1e-15] == pytest.approx(fit.BIAS_RAMP_STEP))
    assert points[0][1] == "{vdd*0}"
    assert dict(points)[fit.BIAS_RAMP / 2] == "{vdd*0.5}"
    assert {value for t, value in points if t >= fit.BIAS_RAMP} == {"{vdd*1}"}


def bias_record(folder, settle_at):
    t = np.linspace(0.0, fit.BIAS_STOP, 3001)
    isum = np.where(t < settle_at, 0.5, 0.4)
    vbn = np.where(t < settle_at / 2, 0.2, 0.3)
    columns = [t, isum, t, np.full_like(t, 0.42), t, vbn]
    np.savetxt(folder / "bias.txt", np.column_stack(columns))
    return SimpleNamespace(folder=folder)


def test_bias_start_up_known_answer(tmp_path):
    settled, vctrl = fit.read_bias(bias_record(tmp_path, 9e-9))
    assert settled == pytest.approx(9.0e-9, abs=0.11e-9)
    assert vctrl == pytest.approx(0.42)


def test_bias_settling_after_the_supply_corners_fails(tmp_path):
    with pytest.raises(fit.FitError, match="after the supply's corners"):
        fit.read_bias(bias_record(tmp_path, 30e-9))


def test_bias_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        fit.read_bias(SimpleNamespace(folder=tmp_path))
