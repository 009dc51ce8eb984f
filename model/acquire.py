from dataclasses import dataclass

from model.loop import Loop, ModelError


@dataclass(frozen=True)
class Rules:
    """Timing and limits of the sequencer's search, in reference cycles and windows.

    A window is clear_cycles with cmp_clr high and then integrate_cycles.
    The synchroniser on sub and bypass delays the decision by sync_cycles,
    during which the integrator keeps running but the decision uses the
    levels captured at the end of integration.
    """

    reset_cycles: int = 4
    clear_cycles: int = 1
    integrate_cycles: int = 8
    sync_cycles: int = 2
    skip_windows: int = 2
    max_windows: int = 40
    max_reversals: int = 7
    max_bypass: int = 4
    max_clamp_pushes: int = 2
    start_word: int = 0x800
    start_step: int = 0x400
    pump_delay_cycles: int = 1
    wake_ignore_cycles: int = 20
    step_ignore_cycles: int = 5
    persist_windows: int = 2

    @property
    def window_cycles(self):
        return self.clear_cycles + self.integrate_cycles + self.sync_cycles


class Search:
    """The band search on the 12-bit word, one decision a window.

    SUB subtracts the step and no SUB without BYPASS adds it, with
    saturation at 0x000 and 0xFFF. The step halves at each reversal of SUB
    down to one LSB. The search freezes after max_reversals reversals at
    the least step or max_bypass BYPASS windows, and fails after two
    pushes against a clamp or max_windows windows.
    """

    def __init__(self, rules=Rules()):
        self.rules = rules
        self.word = rules.start_word
        self.step = rules.start_step
        self.last_sub = None
        self.windows = 0
        self.reversals = 0
        self.bypasses = 0
        self.clamp_pushes = 0
        self.state = "search"
        self.history = []

    @property
    def code(self):
        return self.word >> 4

    def decide(self, sub, bypass):
        if self.state != "search":
            raise ModelError(f"no decision in state {self.state}")
        rules = self.rules
        self.history.append((self.word, bool(sub), bool(bypass)))
        self.windows += 1

        if bypass:
            self.bypasses += 1
            if self.bypasses >= rules.max_bypass:
                self.state = "frozen"
            elif self.windows >= rules.max_windows:
                self.state = "failed"
            return self.state

        reversal = self.last_sub is not None and sub != self.last_sub
        least = self.step == 1
        step = self.step >> 1 if reversal and not least else self.step
        at_clamp = self.word == (0x000 if sub else 0xFFF)
        self.word = max(self.word - step, 0x000) if sub else min(self.word + step, 0xFFF)
        self.step = step
        self.last_sub = sub
        self.clamp_pushes = self.clamp_pushes + 1 if at_clamp else 0
        if reversal and least:
            self.reversals += 1

        if reversal and least and self.reversals >= rules.max_reversals:
            self.state = "frozen"
        elif self.clamp_pushes >= rules.max_clamp_pushes or self.windows >= rules.max_windows:
            self.state = "failed"
        return self.state


def _settled_from(errors_ps, tolerance_ps):
    """Index of the first cycle from which every error stays within tolerance, or None."""
    for index in range(len(errors_ps) - 1, -1, -1):
        if abs(errors_ps[index]) > tolerance_ps:
            return None if index == len(errors_ps) - 1 else index + 1
    return 0


def cold_lock(params, n=16, rules=Rules(), tolerance_ps=5.0, after_freeze_cycles=1000):
    """Search from the start word with the preset held, then the pump, as the sequencer runs them.

    The time counts the bias start-up, the divider reset, every window of
    the search and the pump's settling to within tolerance_ps.
    """
    params.needs("bias_start_s", "cmp_threshold_ps")
    loop = Loop(params, n=n)
    search = Search(rules)
    period = 1 / params.f_ref
    errors = []
    cycle = 0
    frozen_at = None

    def run(code, cp_en, preset, cmp_clr):
        nonlocal cycle
        result = loop.cycle(code, cp_en=cp_en, preset=preset, cmp_clr=cmp_clr, ring_on=True, pfd_reset=False)
        errors.append(loop.error_ps)
        cycle += 1
        return result

    # divider reset
    for _ in range(rules.reset_cycles):
        loop.cycle(search.code, cp_en=False, preset=True, cmp_clr=True, ring_on=True, pfd_reset=True)
        errors.append(loop.error_ps)
        cycle += 1

    windows = 0
    while search.state == "search":
        code = search.code
        for _ in range(rules.clear_cycles):
            run(code, False, True, True)
        for _ in range(rules.integrate_cycles):
            sub, bypass = run(code, False, True, False)
        for _ in range(rules.sync_cycles):
            run(code, False, True, False)
        windows += 1
        if windows > rules.skip_windows:
            search.decide(sub, bypass)
    frozen_at = cycle

    if search.state == "frozen":
        code = search.code
        for _ in range(rules.pump_delay_cycles):
            run(code, False, False, True)
        for _ in range(after_freeze_cycles):
            run(code, True, False, True)
        settled = _settled_from(errors[frozen_at:], tolerance_ps)
    else:
        settled = None

    locked_cycle = None if settled is None else frozen_at + settled
    return {
        "state": search.state,
        "code": search.code,
        "decisions": search.windows,
        "history": search.history,
        "frozen_s": params.bias_start_s + frozen_at * period,
        "time_s": None if locked_cycle is None else params.bias_start_s + locked_cycle * period,
        "vctrl": loop.vctrl,
        "errors_ps": errors,
    }


def relock(params, code, n=16, temp_step=20.0, vctrl_lock=None, rules=Rules(), tolerance_ps=5.0, cycles=2000):
    """Wake from a long standby after the temperature has moved by temp_step.

    vctrl starts at its standby leakage equilibrium. The ring and the PFD
    restart on wake, the pump follows pump_delay_cycles after the first
    comparison, and SUB is ignored for wake_ignore_cycles. After that,
    persist_windows windows that agree on SUB, or on no SUB without BYPASS,
    step the code by one band toward it, and the comparator is ignored for
    step_ignore_cycles after each step.
    """
    params.needs("tempco_per_c", "cmp_threshold_ps")
    loop = Loop(params, n=n)
    loop.vctrl = params.equilibrium(standby=True)
    loop.temp = params.temp + temp_step
    errors, codes = [], []
    ignore = rules.wake_ignore_cycles
    phase = 0
    streak, streak_sub = 0, None

    for cycle in range(cycles):
        cp_en = cycle >= rules.pump_delay_cycles + 1
        cmp_clr = phase < rules.clear_cycles
        sub, bypass = loop.cycle(code, cp_en=cp_en, preset=False, cmp_clr=cmp_clr, ring_on=True, pfd_reset=False)
        errors.append(loop.error_ps)
        codes.append(code)
        phase += 1
        if ignore > 0:
            ignore -= 1
            if ignore == 0:
                phase, streak = 0, 0
            continue
        if phase == rules.clear_cycles + rules.integrate_cycles:
            decision = None if bypass else sub
            if decision is not None and decision == streak_sub:
                streak += 1
            else:
                streak = 1 if decision is not None else 0
            streak_sub = decision
        if phase >= rules.window_cycles:
            phase = 0
            if streak >= rules.persist_windows:
                code = max(code - 1, 0) if streak_sub else min(code + 1, 255)
                ignore = rules.step_ignore_cycles
                streak, streak_sub = 0, None

    settled = _settled_from(errors, tolerance_ps)
    period = 1 / params.f_ref
    return {
        "time_s": None if settled is None else settled * period,
        "code": code,
        "codes": codes,
        "vctrl": loop.vctrl,
        "start_vctrl": params.equilibrium(standby=True),
        "errors_ps": errors,
    }
