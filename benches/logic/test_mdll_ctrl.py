import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import harness  # noqa: E402
from model.harness import ADDR_DIVIDE, ADDR_MODE, ADDR_STANDBY, ADDR_STATUS  # noqa: E402

WINDOW_CYCLES = 11
WAKE_SKIP = 1
WAKE_DECISIONS = 4
PUMP_IGNORE = 20
RELOCK_CYCLES = 100
COLD_LOCK_CYCLES = 1000
LOCKED_ERROR_PS = 5.0
LOCK_WINDOW = (0.30, 0.50)


# the model is imported by each case, so a missing model fails every case on its own
def parameters(corner="tt"):
    from model.loop import Params
    return Params.load(ROOT / "tests" / "cases" / f"model_{corner}.json")


def loop_model(params, n):
    from model.loop import Loop
    return Loop(params, n=n)


class Bench(harness.Bench):
    """The closed-loop harness with the sequences that the cases share."""

    async def cold_lock(self, divide=16):
        await self.start(divide)
        frozen = await self.until("cp_en", 1, COLD_LOCK_CYCLES)
        if frozen is not None:
            self.dut._log.info("search froze on code %#04x after %d cycles", int(self.dut.code.value), frozen)
        waited = await self.until("lock", 1, COLD_LOCK_CYCLES - (frozen or 0))
        self.check(waited is not None, f"no lock within {COLD_LOCK_CYCLES} cycles (fail {int(self.dut.fail.value)}, "
                                       f"code {int(self.dut.code.value):#04x})")
        if waited is None:
            return False
        self.dut._log.info("lock after %d cycles on code %#04x, vctrl %.3f V", self.cycle,
                           int(self.dut.code.value), self.loop.vctrl)
        await self.cycles(100)
        self.check(all(row["lock"] for row in self.trace[-100:]), "lock dropped in the 100 cycles after lock")
        worst = max(abs(e) for e in self.errors(10))
        self.check(worst < LOCKED_ERROR_PS, f"PFD error {worst:.2f} ps in lock")
        vctrl = self.loop.vctrl
        self.check(LOCK_WINDOW[0] <= vctrl <= LOCK_WINDOW[1], f"vctrl {vctrl:.3f} V outside the lock window")
        return True

    async def relock(self, limit):
        """Waits for lock after a disturbance, which takes two windows to drop lock."""
        await self.cycles(3 * WINDOW_CYCLES)
        waited = await self.until("lock", 1, limit)
        self.check(waited is not None, f"no lock within {limit} cycles (code {int(self.dut.code.value):#04x}, "
                                       f"vctrl {self.loop.vctrl:.3f} V)")
        locked = self.cycle
        await self.cycles(50)
        worst = max(abs(e) for e in self.errors(10))
        self.check(worst < LOCKED_ERROR_PS, f"PFD error {worst:.2f} ps after relock")
        return locked


async def cold_lock_case(dut, corner):
    bench = Bench(dut, loop_model(parameters(corner), 16))
    if await bench.cold_lock():
        bench.check(int(dut.lol.value) == 0 and int(dut.fail.value) == 0, "lol or fail set")
    bench.finish()


@cocotb.test(timeout_time=20, timeout_unit="us")
async def cold_lock_tt(dut):
    await cold_lock_case(dut, "tt")


@cocotb.test(timeout_time=20, timeout_unit="us")
async def cold_lock_ss(dut):
    await cold_lock_case(dut, "ss")


@cocotb.test(timeout_time=20, timeout_unit="us")
async def cold_lock_ff(dut):
    await cold_lock_case(dut, "ff")


# the model's divide ratio puts the target at 10 GHz or 0.5 GHz, beyond every band at every corner
async def out_of_range_case(dut, above):
    bench = Bench(dut, loop_model(parameters("tt"), 40 if above else 2))
    await bench.start()
    waited = await bench.until("fail", 1, 60 * WINDOW_CYCLES)
    bench.check(waited is not None, "no fail")
    await bench.cycles(100)
    tail = bench.trace[-100:]
    bench.check(all(row["fail"] and not row["lock"] and not row["cp_en"] for row in tail),
                "fail, lock low and pump off are not held")
    code = int(dut.code.value)
    bench.check(code == (0xFF if above else 0x00), f"code {code:#04x} is not at the clamp")
    bench.check(len({row["code"] for row in tail}) == 1, "code moves after fail")
    bench.finish()


@cocotb.test(timeout_time=20, timeout_unit="us")
async def search_fails_above_range(dut):
    await out_of_range_case(dut, above=True)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def search_fails_below_range(dut):
    await out_of_range_case(dut, above=False)


def target_code(params, n, temp, vctrl):
    """The code whose frequency at vctrl and temp lies nearest n times the reference."""
    goal = n * params.f_ref
    return min(range(256), key=lambda code: abs(params.ring_frequency(code, vctrl, temp) - goal))


# a standby of any length leaves vctrl at its leakage equilibrium, and the short search must cover 20 C
async def standby_case(dut, corner, change):
    params = parameters(corner)
    bench = Bench(dut, loop_model(params, 16))
    if not await bench.cold_lock():
        bench.finish()
    code = int(dut.code.value)
    await bench.write(ADDR_STANDBY, 1)
    await bench.cycles(2)
    bench.check(int(dut.standby.value) == 1 and int(dut.inj_en.value) == 0 and int(dut.cp_en.value) == 0
                and int(dut.pfd_rst.value) == 1 and int(dut.div_rst.value) == 1 and int(dut.preset.value) == 0,
                "standby outputs")
    await bench.cycles(500)
    bench.check(int(dut.code.value) == code, "code not kept in standby")
    bench.loop.vctrl = params.equilibrium(standby=True)
    bench.loop.temp += change
    goal = target_code(params, 16, bench.loop.temp, params.vmid)
    dut._log.info("wake from vctrl %.3f V at %+.0f C, code %#04x, target %#04x", bench.loop.vctrl, change, code, goal)

    standby_rows = len(bench.trace)
    await bench.write(ADDR_STANDBY, 0)
    bench.first_clr = None
    pump = await bench.until("cp_en", 1, (WAKE_SKIP + WAKE_DECISIONS + 2) * WINDOW_CYCLES)
    bench.check(pump is not None and bench.first_clr is not None and bench.cycle - 1 > bench.first_clr,
                "pump not enabled one cycle after the first clr")
    await bench.until("lock", 1, 400)
    await bench.cycles(50)

    # rows from the edge that samples the wake
    woken = next((k for k in range(standby_rows, len(bench.trace)) if not bench.trace[k]["standby"]), None)
    if woken is None or pump is None:
        bench.check(False, "no wake")
        bench.finish()
    rows = bench.trace[woken - 1:]
    started = next(k for k, row in enumerate(rows) if row["cp_en"])
    search = rows[:started]
    windows = sum(1 for before, after in zip(search, search[1:]) if after["cmp_clr"] and not before["cmp_clr"])
    moves = sum(1 for before, after in zip(search, search[1:]) if after["code"] != before["code"])
    found = search[-1]["code"]
    bench.check(all(row["preset"] for row in search[1:]) and not rows[started]["preset"],
                "vctrl not preset from the wake until the pump starts")
    bench.check(windows == WAKE_SKIP + WAKE_DECISIONS and moves <= WAKE_DECISIONS,
                f"{windows} windows and {moves} moves in the short search")
    bench.check(abs(found - goal) <= 1, f"short search ended on {found:#04x} for a target of {goal:#04x}")
    bench.check(all(row["cmp_clr"] for row in rows[started:started + PUMP_IGNORE]),
                f"SUB counted within {PUMP_IGNORE} cycles of the pump's start")
    settled = harness.settled_from([row["error_ps"] for row in rows[started:]], LOCKED_ERROR_PS)
    relocked = None if settled is None else started + settled
    bench.check(relocked is not None and relocked <= RELOCK_CYCLES,
                f"PFD error within {LOCKED_ERROR_PS:g} ps from cycle {relocked} of the wake")
    bench.check(int(dut.lock.value) == 1 and not int(dut.fail.value), "no lock after the wake")
    bench.check(LOCK_WINDOW[0] <= bench.loop.vctrl <= LOCK_WINDOW[1],
                f"vctrl {bench.loop.vctrl:.3f} V outside the lock window")
    dut._log.info("short search %#04x to %#04x, pump at cycle %d, within %g ps from cycle %s", code, found, started,
                  LOCKED_ERROR_PS, relocked)
    bench.finish()


@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_wake_hotter(dut):
    await standby_case(dut, "tt", 20.0)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_wake_colder(dut):
    await standby_case(dut, "tt", -20.0)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_wake_hotter_ss(dut):
    await standby_case(dut, "ss", 20.0)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_wake_colder_ss(dut):
    await standby_case(dut, "ss", -20.0)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_wake_hotter_ff(dut):
    await standby_case(dut, "ff", 20.0)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_wake_colder_ff(dut):
    await standby_case(dut, "ff", -20.0)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def loss_of_lock_on_frequency_jump(dut):
    bench = Bench(dut, loop_model(parameters("tt"), 16))
    if not await bench.cold_lock():
        bench.finish()
    await bench.write(ADDR_STATUS, 0x02)
    code = int(dut.code.value)
    jump = bench.cycle
    bench.loop.n = 15
    dropped = await bench.until("lock", 0, 6 * WINDOW_CYCLES)
    bench.check(dropped is not None and int(dut.lol.value) == 1, "lock not lost after a jump of one reference multiple")
    locked = await bench.relock(2000)
    dut._log.info("lock lost %s cycles after the jump and regained after %d, code %#04x to %#04x", dropped,
                  locked - jump, code, int(dut.code.value))
    bench.check(int(dut.code.value) < code, "band not stepped down for the slower target")
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def band_tracking_temperature_and_supply(dut):
    params = parameters("tt")
    bench = Bench(dut, loop_model(params, 16))
    if not await bench.cold_lock():
        bench.finish()
    codes = [int(dut.code.value)]

    # 0.02 C a reference cycle, from the corner's temperature to -40 C, up to 125 C and back
    for goal in (-40.0, 125.0, params.temp):
        while abs(bench.loop.temp - goal) > 1e-9:
            step = max(min(goal - bench.loop.temp, 0.02), -0.02)
            bench.loop.temp += step
            await bench.cycles(1)
            bench.check(not int(dut.fail.value), "fail while tracking")
        worst = max(abs(e) for e in bench.errors(10))
        dut._log.info("at %.0f C: code %#04x, vctrl %.3f V, error %.2f ps", goal, int(dut.code.value),
                      bench.loop.vctrl, worst)
        codes.append(int(dut.code.value))
        await bench.relock(200)
        bench.check(LOCK_WINDOW[0] <= bench.loop.vctrl <= LOCK_WINDOW[1],
                    f"vctrl {bench.loop.vctrl:.3f} V outside the lock window at {goal:.0f} C")

    # 5 % supply step each way
    for vdd in (params.vdd * 1.05, params.vdd * 0.95):
        bench.loop.vdd = vdd
        await bench.cycles(1)
        await bench.relock(600)
        bench.check(LOCK_WINDOW[0] <= bench.loop.vctrl <= LOCK_WINDOW[1],
                    f"vctrl {bench.loop.vctrl:.3f} V outside the lock window at {vdd:.3f} V")
        codes.append(int(dut.code.value))
        dut._log.info("at %.3f V: code %#04x, vctrl %.3f V", vdd, int(dut.code.value), bench.loop.vctrl)

    bench.check(len(set(codes)) > 2, f"no band steps across the ramp ({codes})")
    bench.finish()


async def divide_case(dut, divide):
    bench = Bench(dut, loop_model(parameters("tt"), divide))
    await bench.cold_lock(divide)
    bench.check(int(dut.n.value) == divide, f"n reads {int(dut.n.value)}")
    bench.finish()


@cocotb.test(timeout_time=20, timeout_unit="us")
async def divide_by_8(dut):
    await divide_case(dut, 8)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def divide_by_16(dut):
    await divide_case(dut, 16)


async def threshold_case(dut, scale):
    params = parameters("tt")
    params.cmp_threshold_ps *= scale
    bench = Bench(dut, loop_model(params, 16))
    await bench.cold_lock()
    bench.finish()


@cocotb.test(timeout_time=20, timeout_unit="us")
async def comparator_threshold_high(dut):
    await threshold_case(dut, 1.3)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def comparator_threshold_low(dut):
    await threshold_case(dut, 0.7)
