import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

PERIOD_NS = 4

ADDR_DIVIDE = 0
ADDR_MODE = 1
ADDR_STANDBY = 3
ADDR_STATUS = 4
ADDR_FRACTION = 6

# search rules
START_WORD = 0x800
START_STEP = 0x400
WAKE_STEP = 0x080
RECENTRE_STEP = 0x100
BAND = 0x010
TOP_WORD = 0xFFF
MAX_WINDOWS = 40
MAX_REVERSALS = 7
MAX_BYPASS = 4
MAX_CLAMP_PUSHES = 2

# window lengths in reference cycles, the clear cycle included
SEARCH_WINDOW_CYCLES = 11
TRACK_WINDOW_CYCLES = 9
SKIP_WINDOWS = 2
WAKE_SKIP = 1

# A decision is taken on the edge that starts trace row k (cmp_clr rises there). It reads the
# levels the model gave for row k - 3, which have passed the two synchronising flip-flops.
DECISION_DELAY = 3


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

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = addr
        await Timer(1, unit="ns")
        data = int(dut.reg_rdata.value)
        dut.reg_addr.value = ADDR_STATUS
        return data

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


def decisions(trace, start, stop, length):
    """The complete windows of length cycles whose decision row lies in start to stop.

    Each is (row, sub, bypass): the row whose edge decides, with the levels that edge reads. A
    window is complete when cmp_clr was high for one row and then low for length - 1 rows, so
    a window cut short by a standby or a state change gives no decision.
    """
    if length <= DECISION_DELAY:
        raise ValueError(f"a window of {length} cycles is shorter than the decision delay")
    found = []
    for row in range(max(start, length), min(stop, len(trace))):
        if not trace[row]["cmp_clr"] or not trace[row - length]["cmp_clr"]:
            continue
        if any(trace[k]["cmp_clr"] for k in range(row - length + 1, row)):
            continue
        level = trace[row - DECISION_DELAY]
        found.append((row, bool(level["sub"]), bool(level["bypass"])))
    return found


def _moved(word, step, sub):
    return max(word - step, 0) if sub else min(word + step, TOP_WORD)


def _start(word, step):
    if not 0 <= word <= TOP_WORD:
        raise ValueError(f"word {word:#x} is outside the register")
    if step <= 0 or step & (step - 1) or step > START_STEP:
        raise ValueError(f"step {step:#x} is not a power of two up to {START_STEP:#x}")


def replay_search(levels, word=START_WORD, step=START_STEP):
    """Replays the cold search on its decisions' (sub, bypass) levels.

    Returns one dict a decision (word after it, step it moved by, reversal, end) up to the
    decision that ends the search, whose end is "settle" or "fail". The step halves at each
    reversal of SUB down to one least step, and the search settles at the seventh reversal at
    that step or the fourth BYPASS window. Two decisions in a row that push a clamp, or 40
    windows, end it in fail.
    """
    _start(word, step)
    rows = []
    last = None
    reversals = bypasses = pushes = 0
    for index, (sub, bypass) in enumerate(levels):
        at_clamp = word == (0 if sub else TOP_WORD)
        reversal = False
        moved = 0
        if bypass:
            bypasses += 1
            pushes = 0
            settle = bypasses == MAX_BYPASS
        else:
            reversal = last is not None and sub != last
            least = step == 1
            settle = reversal and least and reversals == MAX_REVERSALS - 1
            if reversal and least:
                reversals += 1
            if reversal and not least:
                step >>= 1
            moved = step
            word = _moved(word, step, sub)
            last = sub
            pushes = pushes + 1 if at_clamp else 0
        fail = not settle and (pushes == MAX_CLAMP_PUSHES or index + 1 == MAX_WINDOWS)
        end = "settle" if settle else "fail" if fail else None
        rows.append({"word": word, "step": moved, "sub": sub, "bypass": bypass, "reversal": reversal,
                     "reversals": reversals, "end": end})
        if end:
            break
    return rows


def replay_short_search(levels, word, step):
    """Replays the short search of a wake (step WAKE_STEP) or a recentre (RECENTRE_STEP).

    Every decision moves by the present step and halves it. The search settles at its
    decision of one band and fails at the second decision in a row that pushes a clamp.
    """
    _start(word, step)
    if step < BAND:
        raise ValueError(f"step {step:#x} is below one band")
    rows = []
    pushes = 0
    for sub, bypass in levels:
        at_clamp = word == (0 if sub else TOP_WORD)
        moved = 0
        if bypass:
            pushes = 0
        else:
            moved = step
            word = _moved(word, step, sub)
            pushes = pushes + 1 if at_clamp else 0
        end = "fail" if pushes == MAX_CLAMP_PUSHES else "settle" if step == BAND else None
        rows.append({"word": word, "step": moved, "sub": sub, "bypass": bypass, "end": end})
        step >>= 1
        if end:
            break
    return rows
