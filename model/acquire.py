import json
import os
import sys
from pathlib import Path

import cocotb

from model.harness import ADDR_STANDBY, Bench, settled_from
from model.loop import Loop, Params

ROOT = Path(__file__).resolve().parent.parent

SEARCH_CYCLES = 60 * 11
LOCK_CYCLES = 1000
AFTER_PUMP_CYCLES = 400
LOCKED_CYCLES = 100
STANDBY_CYCLES = 20
WAKE_CYCLES = 600
RELOCK_RATIOS = (8, 12, 16)
RELOCK_CASES = tuple(f"relock_{direction}_n{n}" for n in RELOCK_RATIOS for direction in ("hotter", "colder"))
CASES = ("cold_lock",) + RELOCK_CASES
TEMP_RANGE = (-40.0, 125.0)


class AcquireError(RuntimeError):
    pass


def run(params, folder, n=16, temp_step=20.0, tolerance_ps=5.0, cases=CASES, temp_range=TEMP_RANGE):
    """Runs rtl/mdll_ctrl.sv in Icarus around the loop model with these parameters.

    Returns {case: figures} for the named cases, with times in seconds.
    cold_lock runs at divide ratio n, and relock_hotter_n8 and the like at
    their own ratio, with the temperature step kept inside temp_range. A
    case that gave no figures raises AcquireError.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    params.save(params_path)
    result_path = folder / "acquire.json"
    result_path.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl/mdll_ctrl.sv"], hdl_toplevel="mdll_ctrl", build_dir=folder,
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    # The runner hands this process's sys.path to the simulator as its PYTHONPATH, and benches/model.py
    # would shadow this package there, so the root goes first and benches/ is left out for the run.
    # The runner exits when a case raises, and such a case has written no figures.
    saved = list(sys.path)
    sys.path[:] = [str(ROOT)] + [entry for entry in saved if Path(entry or ".").resolve() not in (ROOT, ROOT / "benches")]
    try:
        runner.test(test_module="model.acquire", hdl_toplevel="mdll_ctrl", build_dir=folder, test_dir=folder,
                    testcase=list(cases), results_xml=str(folder / "results.xml"), seed=1,
                    log_file=folder / "test.log",
                    extra_env={"ACQUIRE_PARAMS": str(params_path), "ACQUIRE_RESULT": str(result_path),
                               "ACQUIRE_N": str(n), "ACQUIRE_TEMP_STEP": repr(float(temp_step)),
                               "ACQUIRE_TOLERANCE_PS": repr(float(tolerance_ps)),
                               "ACQUIRE_TEMP_RANGE": f"{float(temp_range[0])!r} {float(temp_range[1])!r}"})
    except SystemExit:
        pass
    finally:
        sys.path[:] = saved
    try:
        results = json.loads(result_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise AcquireError(f"the logic run wrote no figures ({error}), see {folder / 'test.log'}") from error
    missing = [case for case in cases if case not in results]
    if missing:
        raise AcquireError(f"the logic run gave no figures for {', '.join(missing)}, see {folder / 'test.log'}")
    return results


# cases run by cocotb inside the simulator

def step_temperatures(temp, sign, step, temp_range=TEMP_RANGE):
    """Start and end of a step of sign times step from temp, moved to stay inside temp_range."""
    low, high = temp_range
    if not low + step <= high:
        raise ValueError(f"a step of {step:g} C does not fit inside {low:g} to {high:g} C")
    if not low <= temp <= high:
        raise ValueError(f"{temp:g} C is outside {low:g} to {high:g} C")
    start = min(temp, high - step) if sign > 0 else max(temp, low + step)
    return start, start + sign * step


def _settings():
    params = Params.load(os.environ["ACQUIRE_PARAMS"])
    low, high = (float(word) for word in os.environ["ACQUIRE_TEMP_RANGE"].split())
    return params, int(os.environ["ACQUIRE_N"]), float(os.environ["ACQUIRE_TEMP_STEP"]), \
        float(os.environ["ACQUIRE_TOLERANCE_PS"]), (low, high)


def _record(case, figures):
    path = Path(os.environ["ACQUIRE_RESULT"])
    results = json.loads(path.read_text()) if path.is_file() else {}
    results[case] = figures
    path.write_text(json.dumps(results, indent=1))


def _first(rows, name, start=0):
    return next((index for index in range(start, len(rows)) if rows[index][name]), None)


def _codes(rows):
    codes = [rows[0]["code"]] if rows else []
    for row in rows[1:]:
        if row["code"] != codes[-1]:
            codes.append(row["code"])
    return codes


def _windows(rows):
    return sum(1 for before, after in zip(rows, rows[1:]) if after["cmp_clr"] and not before["cmp_clr"])


def _settled(rows, pump, tolerance_ps, period):
    """Time from rows[0] until the error stays within tolerance, not counted before the pump starts."""
    if pump is None:
        return None
    settled = settled_from([row["error_ps"] for row in rows[pump:]], tolerance_ps)
    return None if settled is None else (pump + settled) * period


async def _cold_lock(bench, params, tolerance_ps):
    """Reset to lock. Returns the figures, with times from the release of reset plus the bias start-up."""
    dut = bench.dut
    period = 1 / params.f_ref
    await bench.start(bench.loop.n)
    for _ in range(SEARCH_CYCLES):
        await bench.cycles(1)
        if int(dut.cp_en.value) or int(dut.fail.value):
            break
    if int(dut.cp_en.value):
        await bench.until("lock", 1, LOCK_CYCLES)
        await bench.cycles(AFTER_PUMP_CYCLES)
    rows = bench.trace
    pump = _first(rows, "cp_en")
    lock = _first(rows, "lock")
    settled = _settled(rows, pump, tolerance_ps, period)
    search = rows if pump is None else rows[:pump]
    state = "failed" if int(dut.fail.value) else "frozen" if pump is not None else "searching"
    return {
        "state": state,
        "code": int(dut.code.value),
        "codes": _codes(search),
        "windows": _windows(search),
        "pump_s": None if pump is None else params.bias_start_s + pump * period,
        "time_s": None if settled is None else params.bias_start_s + settled,
        "lock_s": None if lock is None else params.bias_start_s + lock * period,
        "vctrl": bench.loop.vctrl,
        "errors_ps": [row["error_ps"] for row in rows],
    }


@cocotb.test()
async def cold_lock(dut):
    params, n, _, tolerance_ps, _ = _settings()
    params.needs("bias_start_s", "cmp_threshold_ps")
    bench = Bench(dut, Loop(params, n=n))
    _record("cold_lock", await _cold_lock(bench, params, tolerance_ps))


async def _relock(dut, n, sign):
    """Lock at the step's start temperature, a long standby, the step, and the wake.

    vctrl starts from its standby equilibrium. Times run from the rising
    edge that samples the wake.
    """
    params, _, temp_step, tolerance_ps, temp_range = _settings()
    params.needs("bias_start_s", "cmp_threshold_ps", "tempco_per_c")
    start_temp, temp = step_temperatures(params.temp, sign, temp_step, temp_range)
    period = 1 / params.f_ref
    bench = Bench(dut, Loop(params, n=n))
    bench.loop.temp = start_temp
    cold = await _cold_lock(bench, params, tolerance_ps)
    if cold["lock_s"] is None:
        raise AssertionError(f"no lock from reset at N = {n} and {start_temp:+.0f} C to start from "
                             f"(search {cold['state']})")
    await bench.cycles(LOCKED_CYCLES)
    locked_code, locked_vctrl = int(dut.code.value), bench.loop.vctrl

    await bench.write(ADDR_STANDBY, 1)
    if await bench.until("standby", 1, 5) is None:
        raise AssertionError("no standby")
    await bench.cycles(STANDBY_CYCLES)
    standby_row = len(bench.trace)
    bench.loop.vctrl = params.equilibrium(standby=True)
    bench.loop.temp = temp
    start_vctrl = bench.loop.vctrl

    await bench.write(ADDR_STANDBY, 0)
    await bench.cycles(WAKE_CYCLES)
    woken = _first([{"awake": not row["standby"]} for row in bench.trace], "awake", standby_row)
    if woken is None:
        raise AssertionError("no wake")
    rows = bench.trace[woken - 1:]
    pump = _first(rows, "cp_en")
    lock = _first(rows, "lock")
    settled = _settled(rows, pump, tolerance_ps, period)
    search = rows if pump is None else rows[:pump]
    return {
        "n": n,
        "start_temp": start_temp,
        "temp": temp,
        "temp_step": temp - start_temp,
        "locked_code": locked_code,
        "locked_vctrl": locked_vctrl,
        "start_vctrl": start_vctrl,
        "code": int(dut.code.value),
        "codes": _codes(search),
        "windows": _windows(search),
        "pump_s": None if pump is None else pump * period,
        "time_s": settled,
        "lock_s": None if lock is None else lock * period,
        "vctrl": bench.loop.vctrl,
        "fail": int(dut.fail.value),
        "errors_ps": [row["error_ps"] for row in rows],
    }


def _relock_case(name, n, sign):
    async def case(dut):
        _record(name, await _relock(dut, n, sign))

    case.__name__ = case.__qualname__ = name
    return cocotb.test()(case)


for _name in RELOCK_CASES:
    globals()[_name] = _relock_case(_name, int(_name.rsplit("_n", 1)[1]), +1 if "_hotter_" in _name else -1)
