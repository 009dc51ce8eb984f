import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import acquire  # noqa: E402
from model.harness import settled_from  # noqa: E402
from model.loop import Params  # noqa: E402

EXAMPLE = ROOT / "tests/cases/model_example.json"
PERIOD = 4e-9


@pytest.fixture(scope="module")
def params():
    return Params.load(EXAMPLE)


@pytest.fixture(scope="module")
def runs(params, tmp_path_factory):
    return acquire.run(params, tmp_path_factory.mktemp("acquire"))


def target_code(params, temp, n=16):
    goal = n * params.f_ref
    return min(range(256), key=lambda code: abs(params.ring_frequency(code, params.vmid, temp) - goal))


def test_settled_from_known_tails():
    assert settled_from([10.0, 6.0, 4.0, 3.0, 1.0], 5.0) == 2
    assert settled_from([1.0, -2.0, 3.0], 5.0) == 0
    assert settled_from([6.0, 1.0, 1.0], 5.0) == 1
    assert settled_from([1.0, 1.0, 6.0], 5.0) is None
    assert settled_from([-10.0, -5.5, 4.9], 5.0) == 2
    assert settled_from([1.0, math.nan, 1.0], 5.0) == 2
    with pytest.raises(ValueError):
        settled_from([], 5.0)


def test_cold_lock_finds_the_lock_code(params, runs):
    cold = runs["cold_lock"]
    assert cold["state"] == "frozen"
    assert abs(cold["code"] - params.lock_code(16, params.vmid)) <= 1
    # the search from 0x800 takes at least its two skipped windows and eight halvings
    assert cold["windows"] >= 10
    assert params.bias_start_s + 10 * 11 * PERIOD < cold["pump_s"] <= cold["time_s"] < 4e-6
    assert cold["lock_s"] > cold["pump_s"]
    assert max(abs(e) for e in cold["errors_ps"][-100:]) < 5


@pytest.mark.parametrize("case", acquire.RELOCK_CASES)
def test_relock_after_a_temperature_step(params, runs, case):
    result = runs[case]
    sign = 1 if "hotter" in case else -1
    n = int(case.rsplit("_n", 1)[1])
    assert result["n"] == n
    assert (result["start_temp"], result["temp"]) == (params.temp, params.temp + 20.0 * sign)
    assert result["start_vctrl"] == pytest.approx(params.equilibrium(), abs=1e-6)
    assert abs(result["locked_code"] - target_code(params, params.temp, n)) <= 1
    # a hotter ring is slower and needs a higher code
    assert (result["code"] - result["locked_code"]) * sign > 0
    assert abs(result["code"] - target_code(params, params.temp + 20.0 * sign, n)) <= 1
    # wake, divider and PFD release, one skipped window and four decisions before the pump
    assert result["windows"] == 5
    assert 5 * 11 * PERIOD < result["pump_s"] <= result["time_s"] < 0.4e-6
    assert result["lock_s"] > result["pump_s"]
    assert max(abs(e) for e in result["errors_ps"][-50:]) < 1


def test_relock_cases_cover_every_ratio_in_both_directions():
    assert set(acquire.RELOCK_CASES) == {f"relock_{word}_n{n}" for n in (8, 12, 16) for word in ("hotter", "colder")}


def test_step_temperatures_stay_inside_the_range():
    assert acquire.step_temperatures(25.0, +1, 20.0) == (25.0, 45.0)
    assert acquire.step_temperatures(25.0, -1, 20.0) == (25.0, 5.0)
    assert acquire.step_temperatures(125.0, +1, 20.0) == (105.0, 125.0)
    assert acquire.step_temperatures(125.0, -1, 20.0) == (125.0, 105.0)
    assert acquire.step_temperatures(-40.0, +1, 20.0) == (-40.0, -20.0)
    assert acquire.step_temperatures(-40.0, -1, 20.0) == (-20.0, -40.0)
    assert acquire.step_temperatures(110.0, +1, 20.0) == (105.0, 125.0)
    with pytest.raises(ValueError):
        acquire.step_temperatures(25.0, +1, 200.0)
    with pytest.raises(ValueError):
        acquire.step_temperatures(150.0, -1, 20.0)


def test_relock_at_the_hot_end_starts_below_it(params, tmp_path):
    hot = replace(params, temp=125.0)
    result = acquire.run(hot, tmp_path, cases=("relock_hotter_n8",))["relock_hotter_n8"]
    assert (result["start_temp"], result["temp"]) == (105.0, 125.0)
    assert abs(result["locked_code"] - target_code(hot, 105.0, 8)) <= 1
    assert abs(result["code"] - target_code(hot, 125.0, 8)) <= 1
    assert result["time_s"] < 0.4e-6


def test_cold_lock_fails_when_no_band_reaches_the_target(params, tmp_path):
    for scale, clamp in ((3.0, 0x00), (0.5, 0xFF)):
        scaled = replace(params, ring_hz=[scale * f for f in params.ring_hz])
        cold = acquire.run(scaled, tmp_path / str(scale), cases=("cold_lock",))["cold_lock"]
        assert cold["state"] == "failed"
        assert cold["code"] == clamp
        assert cold["time_s"] is None and cold["pump_s"] is None


def test_relock_without_a_lock_to_start_from_fails(params, tmp_path):
    with pytest.raises(acquire.AcquireError):
        acquire.run(replace(params, ring_hz=[3.0 * f for f in params.ring_hz]), tmp_path, cases=("relock_hotter_n16",))


def test_missing_comparator_threshold_fails(params, tmp_path):
    with pytest.raises(acquire.AcquireError):
        acquire.run(replace(params, cmp_threshold_ps=None), tmp_path, cases=("cold_lock",))
