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
CASES = ("cold_lock", "relock_hotter", "relock_colder")


class AcquireError(RuntimeError):
    pass


def run(params, folder, n=16, temp_step=20.0, tolerance_ps=5.0, cases=CASES):
    """Runs rtl/mdll_ctrl.sv in Icarus around the loop model with these parameters.

    Returns {case: figures} for the named cases (cold_lock, relock_hotter,
    relock_colder), with times in seconds. A case that gave no figures
    raises AcquireError.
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
                               "ACQUIRE_TOLERANCE_PS": repr(float(tolerance_ps))})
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

def _settings():
    params = Params.load(os.environ["ACQUIRE_PARAMS"])
    return params, int(os.environ["ACQUIRE_N"]), float(os.environ["ACQUIRE_TEMP_STEP"]), \
        float(os.environ["ACQUIRE_TOLERANCE_PS"])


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
    await bench.start()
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
    params, n, _, tolerance_ps = _settings()
    params.needs("bias_start_s", "cmp_threshold_ps")
    bench = Bench(dut, Loop(params, n=n))
    _record("cold_lock", await _cold_lock(bench, params, tolerance_ps))


async def _relock(dut, sign):
    """Lock, a long standby, the temperature moved by the step, and the wake.

    vctrl starts from its standby equilibrium. Times run from the rising
    edge that samples the wake.
    """
    params, n, temp_step, tolerance_ps = _settings()
    params.needs("bias_start_s", "cmp_threshold_ps", "tempco_per_c")
    period = 1 / params.f_ref
    bench = Bench(dut, Loop(params, n=n))
    cold = await _cold_lock(bench, params, tolerance_ps)
    if cold["lock_s"] is None:
        raise AssertionError(f"no lock from reset to start from (search {cold['state']})")
    await bench.cycles(LOCKED_CYCLES)
    locked_code, locked_vctrl = int(dut.code.value), bench.loop.vctrl

    await bench.write(ADDR_STANDBY, 1)
    if await bench.until("standby", 1, 5) is None:
        raise AssertionError("no standby")
    await bench.cycles(STANDBY_CYCLES)
    standby_row = len(bench.trace)
    bench.loop.vctrl = params.equilibrium(standby=True)
    bench.loop.temp = params.temp + sign * temp_step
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
        "temp_step": sign * temp_step,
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


@cocotb.test()
async def relock_hotter(dut):
    _record("relock_hotter", await _relock(dut, +1))


@cocotb.test()
async def relock_colder(dut):
    _record("relock_colder", await _relock(dut, -1))
