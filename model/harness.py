import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

PERIOD_NS = 4

ADDR_DIVIDE = 0
ADDR_MODE = 1
ADDR_STANDBY = 3
ADDR_STATUS = 4


class Bench:
    """mdll_ctrl closed around the loop model, one model cycle a reference cycle.

    At each falling edge the logic's outputs, which changed at the rising edge
    before, set the model's cycle, and the comparator levels that the model
    gives for the end of that cycle are driven for the next rising edge. The
    divider's clr pulses once a cycle from the second cycle after the ring
    starts, which is when its first fb arrives. Row k of the trace is the
    model cycle that starts at the k-th rising edge after reset is released.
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
                "preset": int(dut.preset.value), "standby": int(dut.standby.value), "sub": int(sub),
                "bypass": int(bypass), "error_ps": self.loop.error_ps, "vctrl": self.loop.vctrl,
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


def settled_from(errors_ps, tolerance_ps):
    """Index of the first error from which every error stays within tolerance, or None.

    The last error must be within tolerance, or nothing has settled.
    """
    if not errors_ps:
        raise ValueError("no errors")
    for index in range(len(errors_ps) - 1, -1, -1):
        if not abs(errors_ps[index]) <= tolerance_ps:
            return None if index == len(errors_ps) - 1 else index + 1
    return 0
