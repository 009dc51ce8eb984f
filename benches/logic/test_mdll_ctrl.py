import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

PERIOD_NS = 4
WINDOW_CYCLES = 11
WAKE_IGNORE = 20
COLD_LOCK_CYCLES = 1000
LOCKED_ERROR_PS = 5.0
LOCK_WINDOW = (0.30, 0.50)

ADDR_DIVIDE = 0
ADDR_MODE = 1
ADDR_STANDBY = 3
ADDR_STATUS = 4


# the model is imported by each case, so a missing model fails every case on its own
def parameters(corner="tt"):
    from model.loop import Params
    return Params.load(ROOT / "tests" / "cases" / f"model_{corner}.json")


def loop_model(params, n):
    from model.loop import Loop
    return Loop(params, n=n)


class Bench:
    """mdll_ctrl closed around the loop model, one model cycle a reference cycle.

    At each falling edge the logic's outputs, which changed at the rising edge
    before, set the model's cycle, and the comparator levels that the model
    gives for the end of that cycle are driven for the next rising edge. The
    divider's clr pulses once a cycle from the second cycle after the ring
    starts, which is when its first fb arrives.
    """

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.cycle = 0
        self.ring_cycles = 0
        self.first_clr = None
        self.trace = []
        self.failures = []

    async def start(self, divide=16):
        dut = self.dut
        dut.rst_n.value = 0
        dut.sub.value = 0
        dut.bypass.value = 1
        dut.div_clr.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        for _ in range(3):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.run())
        if divide != 16:
            await self.write(ADDR_DIVIDE, divide)

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            code = int(dut.code.value)
            ring_on = bool(dut.inj_en.value)
            running = ring_on and not bool(dut.div_rst.value)
            sub, bypass = self.loop.cycle(code, cp_en=bool(dut.cp_en.value), preset=bool(dut.preset.value),
                                          cmp_clr=bool(dut.cmp_clr.value), ring_on=ring_on,
                                          pfd_reset=bool(dut.pfd_rst.value))
            dut.sub.value = int(sub)
            dut.bypass.value = int(bypass)
            self.ring_cycles = self.ring_cycles + 1 if running else 0
            if self.ring_cycles >= 2:
                if self.first_clr is None:
                    self.first_clr = self.cycle
                cocotb.start_soon(self.clr_pulse())
            self.trace.append({
                "cycle": self.cycle, "code": code, "cp_en": int(dut.cp_en.value), "lock": int(dut.lock.value),
                "lol": int(dut.lol.value), "fail": int(dut.fail.value), "cmp_clr": int(dut.cmp_clr.value),
                "error_ps": self.loop.error_ps, "vctrl": self.loop.vctrl,
            })
            self.cycle += 1

    async def clr_pulse(self):
        await Timer(600, unit="ps")
        self.dut.div_clr.value = 1
        await Timer(100, unit="ps")
        self.dut.div_clr.value = 0

    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_we.value = 1
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDR_STATUS

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def until(self, name, level, limit):
        """Cycles waited until the output has the level, or None after limit cycles."""
        signal = getattr(self.dut, name)
        for k in range(limit):
            await FallingEdge(self.dut.clk)
            if int(signal.value) == level:
                return k + 1
        return None

    def check(self, ok, what):
        if not ok:
            self.failures.append(what)
            self.dut._log.error("miss: %s", what)

    def errors(self, count):
        return [row["error_ps"] for row in self.trace[-count:]]

    def finish(self):
        assert not self.failures, "; ".join(self.failures)

    # shared sequences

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


async def standby_case(dut, change):
    bench = Bench(dut, loop_model(parameters("tt"), 16))
    if not await bench.cold_lock():
        bench.finish()
    code = int(dut.code.value)
    await bench.write(ADDR_STANDBY, 1)
    await bench.cycles(2)
    bench.check(int(dut.standby.value) == 1 and int(dut.inj_en.value) == 0 and int(dut.cp_en.value) == 0
                and int(dut.pfd_rst.value) == 1 and int(dut.div_rst.value) == 1 and int(dut.preset.value) == 0,
                "standby outputs")
    vctrl = bench.loop.vctrl
    await bench.cycles(500)
    bench.loop.temp += change
    bench.check(int(dut.code.value) == code, "code not kept in standby")
    dut._log.info("vctrl %.3f V before standby, %.3f V at wake, %+.0f C", vctrl, bench.loop.vctrl, change)

    await bench.write(ADDR_STANDBY, 0)
    await bench.cycles(1)
    wake = bench.cycle
    bench.first_clr = None
    pump = await bench.until("cp_en", 1, 40)
    bench.check(pump is not None and bench.first_clr is not None and bench.cycle - 1 > bench.first_clr,
                "pump not enabled one cycle after the first clr")
    locked = await bench.relock(400)
    rows = [row for row in bench.trace if row["cycle"] >= wake]
    cleared = next((k for k, row in enumerate(rows) if not row["cmp_clr"]), None)
    bench.check(cleared is not None and cleared >= WAKE_IGNORE, "SUB counted within 20 cycles of the wake")
    dut._log.info("lock %d cycles after the wake, code %#04x to %#04x", locked - wake, code, int(dut.code.value))
    bench.check(abs(int(dut.code.value) - code) <= 2, "code moved by more than two bands")
    bench.finish()


@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_wake_hotter(dut):
    await standby_case(dut, 20.0)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_wake_colder(dut):
    await standby_case(dut, -20.0)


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
