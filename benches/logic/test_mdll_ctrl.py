import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import harness  # noqa: E402
from model.harness import (ADDR_DIVIDE, ADDR_FRACTION, ADDR_MODE, ADDR_STANDBY, ADDR_STATUS, BAND,  # noqa: E402
                           RECENTRE_STEP, SEARCH_WINDOW_CYCLES, SKIP_WINDOWS, START_STEP, START_WORD, TOP_WORD,
                           TRACK_WINDOW_CYCLES, WAKE_STEP)

WINDOW_CYCLES = 11
WAKE_SKIP = 1
WAKE_DECISIONS = 4
PUMP_IGNORE = 20
RELOCK_CYCLES = 100
COLD_LOCK_CYCLES = 1000
LOCKED_ERROR_PS = 5.0
LOCK_WINDOW = (0.30, 0.50)
TEMP_RANGE = (-40.0, 125.0)


# the model is imported by each case, so a missing model fails every case on its own
def parameters(corner="tt"):
    from model.loop import Params
    return Params.load(ROOT / "tests" / "cases" / f"model_{corner}.json")


# the fitted tempco table spans only its corner's relock temperatures, so a case that crosses the
# whole range runs the ring on the table's single slope
def linear_tempco(params):
    from dataclasses import replace
    return replace(params, tempco_temps=None, tempco_codes=None, tempco_ratio=None)


def loop_model(params, n):
    from model.loop import Loop
    return Loop(params, n=n)


def _word_text(word):
    return f"{word >> 4:#04x}.{word & 15:x}"


class Bench(harness.Bench):
    """The closed-loop harness with the sequences that the cases share."""

    def __init__(self, dut, loop):
        super().__init__(dut, loop)
        self.word = START_WORD
        self.word_known = True
        self.searches = []
        self.band_steps = []

    # decisions against the search rules
    # Each search is replayed on the SUB and BYPASS levels that its decisions read, and the code
    # after every decision, the number of decisions and the way the search ends must follow. The
    # word after a miss is not known, so a sequence is checked up to its first miss.
    def check_search(self, start, stop, kind, word, step, skip, interrupted=False):
        """Checks the search of kind that starts at row start, returns (its last row, end) or None.

        An interrupted search is checked up to row stop, and must not have ended there.
        """
        trace = self.trace
        end = next((k for k in range(start, stop) if trace[k]["cp_en"] or trace[k]["fail"]), None)
        if end is None and not interrupted:
            self.check(False, f"{kind} search from row {start} has not ended by row {stop}")
            return None
        if interrupted:
            self.check(end is None, f"{kind} search from row {start} ended at row {end} before its standby")
            end = stop - 1
        windows = harness.decisions(trace, start, end + 1, SEARCH_WINDOW_CYCLES)
        taken = windows[skip:]
        levels = [(sub, bypass) for _, sub, bypass in taken]
        if kind == "cold":
            replay = harness.replay_search(levels, word, step)
        else:
            replay = harness.replay_short_search(levels, word, step)
        ended = None if interrupted else "fail" if trace[end]["fail"] else "settle"
        name = f"{kind} search from row {start}"
        self.check(len(windows) > skip, f"{name}: no decision")

        # first move, halving at reversals, then every code
        first = next((k for k, row in enumerate(replay) if not row["bypass"]), None)
        misses = len(self.failures)
        for k, ((row, sub, bypass), expected) in enumerate(zip(taken, replay)):
            code = trace[row]["code"]
            if code == expected["word"] >> 4:
                continue
            before = trace[row - 1]["code"]
            if k == first:
                self.check(False, f"{name}: first step from {before:#04x} to {code:#04x} on "
                                  f"{'SUB' if sub else 'no SUB'}, expected {_word_text(expected['word'])}")
            elif expected.get("reversal"):
                self.check(False, f"{name}: decision {k + 1} reverses SUB and should halve the step to "
                                  f"{expected['step']:#x}, code {before:#04x} to {code:#04x}")
            else:
                self.check(False, f"{name}: decision {k + 1} moves {before:#04x} to {code:#04x}, expected "
                                  f"{_word_text(expected['word'])} by {expected['step']:#x}")
            break

        # decision count and end
        count = len(replay)
        expected_end = replay[-1]["end"] if replay else None
        reversals = sum(1 for row in replay if row.get("reversal"))
        self.check(len(taken) == count and expected_end == ended,
                   f"{name}: {ended or 'no end'} after {len(taken)} decisions, the rules give "
                   f"{expected_end or 'no end'} after {count}")
        moved = [k for k in range(windows[0][0] + 1 if windows else start, end + 1)
                 if trace[k]["code"] != trace[k - 1]["code"] and k not in {row for row, _, _ in taken}]
        self.check(not moved, f"{name}: code moved off a decision at rows {moved[:4]}")
        summary = {"kind": kind, "start": start, "decisions": len(taken), "reversals": reversals,
                   "least_reversals": replay[-1].get("reversals", 0) if replay else 0, "end": ended,
                   "code": trace[end]["code"]}
        self.searches.append(summary)
        self.dut._log.info("%s search from row %d: %d decisions, %d reversals (%d at the least step), %s on %#04x",
                           kind, start, len(taken), reversals, summary["least_reversals"], ended or "no end",
                           trace[end]["code"])
        if len(self.failures) > misses:
            self.word_known = False
            return None
        if replay:
            self.word = replay[-1]["word"]
        return None if interrupted else (end, ended)

    def check_tracking(self, start, stop):
        """Checks band steps in lock from row start, returns the row of a recentre or None."""
        trace = self.trace
        end = next((k for k in range(start, stop) if not trace[k]["cp_en"]), stop)
        last = min(end, stop - 1)
        windows = harness.decisions(trace, start, last + 1, TRACK_WINDOW_CYCLES)
        steps = set()
        fired = None
        stepped = False
        for row, sub, bypass in windows:
            if bypass:
                fired, stepped = None, False
                continue
            if fired is None or fired != sub:
                fired = sub
                continue
            fired = None
            if stepped:
                self.check(row == end and trace[row]["preset"],
                           f"no recentre at row {row} after a band step and a further persistent "
                           f"{'SUB' if sub else 'no SUB'}")
                return row + 1 if row == end else None
            stepped = True
            steps.add(row)
            before = trace[row - 1]["code"]
            self.word = max(self.word - BAND, 0) if sub else min(self.word + BAND, TOP_WORD)
            self.band_steps.append((row, sub))
            direction = "down" if sub else "up"
            if trace[row]["code"] != self.word >> 4:
                self.check(False, f"band step at row {row} on persistent {'SUB' if sub else 'no SUB'} went from "
                                  f"{before:#04x} to {trace[row]['code']:#04x}, not one band {direction}")
                self.word_known = False
                return None
        moved = [k for k in range(start + 1, last + 1) if trace[k]["code"] != trace[k - 1]["code"] and k not in steps]
        self.check(not moved, f"code moved in lock off a band step at rows {moved[:4]}")
        return None

    def check_sequence(self, start, kind, word=START_WORD, step=START_STEP, stop=None, interrupted=False):
        """Checks a search of kind and what follows it up to row stop: lock, band steps, recentres.

        An interrupted search is one that a standby stopped at row stop. A cold search starts from
        the middle word and a wake search from the word read in standby, so either is checked after
        a miss as well.
        """
        self.word_known = True
        stop = len(self.trace) if stop is None else stop
        skip = SKIP_WINDOWS if kind == "cold" else 1
        while True:
            ended = self.check_search(start, stop, kind, word, step, skip, interrupted)
            if ended is None or ended[1] == "fail":
                return
            recentre = self.check_tracking(ended[0], stop)
            if recentre is None:
                return
            start, kind, word, step, skip = recentre, "recentre", self.word, RECENTRE_STEP, 1

    async def cold_lock(self, divide=16, check=True):
        """Locks from reset, and checks the search and lock when check is set."""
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
        if check:
            self.check_sequence(0, "cold")
        return True

    def standby_outputs(self, fail=0):
        expected = {"standby": 1, "inj_en": 0, "cp_en": 0, "pfd_rst": 1, "div_rst": 1, "preset": 0, "lock": 0,
                    "fail": fail}
        wrong = {name: int(getattr(self.dut, name).value) for name in expected}
        wrong = {name: level for name, level in wrong.items() if level != expected[name]}
        self.check(not wrong, f"standby outputs {wrong} two cycles after the request")

    async def wake(self):
        """Ends a standby and returns the row that samples the wake."""
        rows = len(self.trace)
        await self.write(ADDR_STANDBY, 0)
        await self.until("standby", 0, 4)
        await self.cycles(1)
        woken = next((k for k in range(rows, len(self.trace)) if not self.trace[k]["standby"]), None)
        self.check(woken is not None, "standby not left after the wake")
        return len(self.trace) - 1 if woken is None else woken - 1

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
    bench.check_sequence(0, "cold")
    bench.check(bench.searches[-1]["end"] == "fail", "the rules do not end the search in fail")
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

    # the 20 C step stays inside the temperature range, so it starts from the corner's or ends on it
    bench.loop.temp = min(max(params.temp, TEMP_RANGE[0] - min(change, 0)), TEMP_RANGE[1] - max(change, 0))
    if not await bench.cold_lock():
        bench.finish()
    code = int(dut.code.value)
    word = code << 4 | await bench.read(ADDR_FRACTION)
    bench.check(word == bench.word or not bench.word_known,
                f"word {_word_text(word)} in lock, the rules give {_word_text(bench.word)}")
    await bench.write(ADDR_STANDBY, 1)
    await bench.cycles(2)
    bench.standby_outputs()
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
    bench.check_sequence(woken - 1, "wake", word, WAKE_STEP)
    bench.check(bench.searches[-1]["end"] == "settle", "short search did not settle")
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
    if not await bench.cold_lock(check=False):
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
    bench.check_sequence(0, "cold")
    steps = [(row, sub) for row, sub in bench.band_steps if row > jump]
    if steps:
        bench.check(steps[0][1] and bench.trace[steps[0][0]]["code"] == code - 1,
                    "first band step after the jump is not one band down on SUB")
    else:
        bench.check(False, "no band step checked after the jump")
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def band_tracking_temperature_and_supply(dut):
    params = linear_tempco(parameters("tt"))
    bench = Bench(dut, loop_model(params, 16))
    if not await bench.cold_lock(check=False):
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
    bench.check_sequence(0, "cold")
    downs = sum(1 for _, sub in bench.band_steps if sub)
    dut._log.info("%d band steps down and %d up, %d searches", downs, len(bench.band_steps) - downs,
                  len(bench.searches))
    bench.check(downs > 0 and len(bench.band_steps) > downs,
                f"band steps not checked in both directions ({downs} down, {len(bench.band_steps) - downs} up)")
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


def decisions_seen(bench):
    return len(harness.decisions(bench.trace, 0, len(bench.trace), SEARCH_WINDOW_CYCLES))


# standby taken during the cold search keeps the code, and the wake searches again from reset
@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_in_cold_search(dut):
    params = parameters("tt")
    bench = Bench(dut, loop_model(params, 16))
    await bench.start()
    while decisions_seen(bench) < SKIP_WINDOWS + 3:
        await bench.cycles(1)
    await bench.write(ADDR_STANDBY, 1)
    asked = bench.cycle
    await bench.cycles(2)
    bench.standby_outputs()
    code = int(dut.code.value)
    await bench.cycles(200)
    held = bench.trace[asked + 2:]
    bench.check(all(row["standby"] and row["code"] == code and not row["preset"] for row in held),
                "standby not held with the code kept and vctrl free")
    bench.check_sequence(0, "cold", stop=asked + 2, interrupted=True)
    bench.check(bench.searches and bench.searches[-1]["end"] is None, "search ended before the standby")

    woken = await bench.wake()
    waited = await bench.until("lock", 1, COLD_LOCK_CYCLES)
    bench.check(waited is not None, f"no lock within {COLD_LOCK_CYCLES} cycles of the wake")
    await bench.cycles(50)
    first = harness.decisions(bench.trace, woken, len(bench.trace), SEARCH_WINDOW_CYCLES)
    bench.check(len(first) > SKIP_WINDOWS and bench.trace[first[SKIP_WINDOWS][0] - 1]["code"] == START_WORD >> 4,
                "search after the wake does not start from the middle code")
    bench.check_sequence(woken + 1, "cold")
    bench.check(bench.searches[-1]["end"] == "settle" if bench.searches else False, "no settled search after the wake")
    worst = max(abs(e) for e in bench.errors(10))
    bench.check(worst < LOCKED_ERROR_PS and not int(dut.fail.value), f"PFD error {worst:.2f} ps after the wake")
    bench.finish()


# standby in fail stops the ring with fail still set, and the wake searches again from reset
@cocotb.test(timeout_time=40, timeout_unit="us")
async def standby_in_fail(dut):
    params = parameters("tt")
    bench = Bench(dut, loop_model(params, 40))
    await bench.start()
    waited = await bench.until("fail", 1, 60 * WINDOW_CYCLES)
    bench.check(waited is not None, "no fail")
    await bench.cycles(20)
    await bench.write(ADDR_STANDBY, 1)
    asked = bench.cycle
    await bench.cycles(2)
    bench.standby_outputs(fail=1)
    await bench.cycles(200)
    held = bench.trace[asked + 2:]
    bench.check(all(row["standby"] and row["fail"] and row["code"] == 0xFF and not row["lock"] for row in held),
                "standby in fail not held with fail set and the code kept")
    bench.check_sequence(0, "cold", stop=asked)
    bench.check(bench.searches and bench.searches[-1]["end"] == "fail", "the rules do not end the first search in fail")

    bench.loop.n = 16
    woken = await bench.wake()
    bench.check(int(dut.fail.value) == 0, "fail still set after the wake")
    waited = await bench.until("lock", 1, COLD_LOCK_CYCLES)
    bench.check(waited is not None, f"no lock within {COLD_LOCK_CYCLES} cycles of the wake")
    await bench.cycles(50)
    bench.check_sequence(woken + 1, "cold")
    bench.check(bench.searches[-1]["end"] == "settle", "no settled search after the wake")
    worst = max(abs(e) for e in bench.errors(10))
    bench.check(worst < LOCKED_ERROR_PS and not int(dut.fail.value), f"PFD error {worst:.2f} ps after the wake")
    bench.finish()


# Locked at ff and 60 C, a standby that ends 40 C hotter with the reference a fifth above 250 MHz puts
# the target past the DAC's end (inside the specification's ranges the top band reaches 4.0 GHz at every
# crossing, so the reference carries the case). The short search or a recentre after it pushes the top
# clamp twice and fails.
@cocotb.test(timeout_time=60, timeout_unit="us")
async def wake_past_dac_end(dut):
    from dataclasses import replace
    params = linear_tempco(parameters("ff"))
    bench = Bench(dut, loop_model(params, 16))
    bench.loop.temp = 60.0
    if not await bench.cold_lock():
        bench.finish()
    code = int(dut.code.value)
    word = code << 4 | await bench.read(ADDR_FRACTION)
    await bench.write(ADDR_STANDBY, 1)
    await bench.cycles(100)
    bench.loop.vctrl = params.equilibrium(standby=True)
    bench.loop.temp += 40.0
    bench.loop.params = replace(params, f_ref=1.2 * params.f_ref)
    goal = params.ring_frequency(255, params.vmid, bench.loop.temp)
    dut._log.info("wake from code %#04x at %.0f C with the reference at %.0f MHz, top band %.3f GHz at vmid",
                  code, bench.loop.temp, bench.loop.params.f_ref / 1e6, goal / 1e9)
    bench.check(goal < 16 * bench.loop.params.f_ref, "target not past the top band")

    woken = await bench.wake()
    waited = await bench.until("fail", 1, 3000)
    bench.check(waited is not None, "no fail within 3000 cycles of the wake")
    await bench.cycles(200)
    tail = bench.trace[-200:]
    bench.check(all(row["fail"] and not row["lock"] and not row["cp_en"] and row["preset"] and row["code"] == 0xFF
                    for row in tail), "fail, lock low, pump off and the code at the top not held")
    fraction = await bench.read(ADDR_FRACTION)
    bench.check(fraction == 0xF, f"fraction {fraction:#x} at the clamp")
    bench.check_sequence(woken, "wake", word, WAKE_STEP)
    bench.check(bench.searches[-1]["end"] == "fail" and bench.searches[-1]["kind"] in ("wake", "recentre"),
                "the rules do not end the last short search in fail")
    bench.finish()
