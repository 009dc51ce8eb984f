import copy
import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

F_REF = 250e6
# a relock temperature may sit on the tempco table's end after rounding, never beyond it
TEMP_MARGIN = 0.01


class ModelError(ValueError):
    pass


@dataclass
class Params:
    """Block figures that the loop model runs on, fitted at one corner.

    Currents are in amperes, times in seconds, voltages in volts. isum is
    the ring's bias current against code (rows) and vctrl (columns), and
    ring_hz the ring's frequency against isum, so the pump, which mirrors
    the ring's bias, can follow the code as well. charge_c is the pump's net
    charge for one PFD comparison against the phase error (columns) at each
    of charge_vctrl (rows), at icp_code; the reset overlap and the PFD's
    offset are inside it. icp_up_a and icp_dn_a are the pump's dc currents,
    which carry the charge beyond the measured rows. Leakage is the net
    current into vctrl with no pump pulse, positive when it charges vctrl.
    The comparator integrates the phase error plus cmp_error_offset_ps a
    cycle, and trips at -T + cmp_offset_ps (SUB) and T + cmp_offset_ps.
    phase_memory (m) and fb_drag (d) are the coefficients of
    e[k+1] = (m e[k] + phi[k]) / (1 - d), from reference steps in the
    open-loop in-situ run with vctrl held: fb moves 1 / (1 - d) ps for
    each ps of the ring's own edge, and the ring's next own edge m ps for
    each ps of PFD error. injection_gain scales the vctrl part of the bias
    about injection_vctrl, so that the ring's gain is the injected ring's.
    tempco_ratio holds the ring's frequency against that at temp, one row
    for each of tempco_codes and one column for each of tempco_temps, and
    tempco_per_c is its slope at the last code. Fields left as None were
    not fitted, and a model run that needs one fails.
    """

    run: str
    corner: str
    temp: float
    vdd: float
    vctrl_grid: list
    isum_a: list
    ring_isum_a: list
    ring_hz: list
    icp_up_a: list
    icp_dn_a: list
    icp_code: int
    charge_vctrl: list
    charge_error_s: list
    charge_c: list
    leak_idle_a: list
    leak_standby_a: list
    cf_f: float
    vmid: float
    preset_tau_s: float
    tempco_per_c: float = None
    supply_per_v: float = None
    cmp_threshold_ps: float = None
    cmp_offset_ps: float = 0.0
    cmp_error_offset_ps: float = 0.0
    cmp_range_ps: float = 400.0
    bias_start_s: float = None
    phase_memory: float = 0.0
    fb_drag: float = 0.0
    injection_gain: float = 1.0
    injection_vctrl: float = None
    tempco_temps: list = None
    tempco_codes: list = None
    tempco_ratio: list = None
    f_ref: float = F_REF
    figures: dict = field(default_factory=dict)

    def __post_init__(self):
        grid = np.asarray(self.vctrl_grid, dtype=float)
        if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
            raise ModelError("vctrl_grid must rise through two or more points")
        isum = np.asarray(self.isum_a, dtype=float)
        if isum.shape != (256, grid.size):
            raise ModelError(f"isum_a must be 256 codes by {grid.size} vctrl points, not {isum.shape}")
        for name in ("icp_up_a", "icp_dn_a", "leak_idle_a", "leak_standby_a"):
            if np.shape(getattr(self, name)) != grid.shape:
                raise ModelError(f"{name} must have one value for each vctrl point")
        ring_i = np.asarray(self.ring_isum_a, dtype=float)
        ring_f = np.asarray(self.ring_hz, dtype=float)
        if ring_i.shape != ring_f.shape or ring_i.size < 2 or np.any(np.diff(ring_i) <= 0):
            raise ModelError("ring_isum_a must rise and match ring_hz")
        if np.any(np.diff(ring_f) <= 0):
            raise ModelError("ring_hz must rise with isum")
        charge_v = np.asarray(self.charge_vctrl, dtype=float)
        charge_e = np.asarray(self.charge_error_s, dtype=float)
        charge = np.asarray(self.charge_c, dtype=float)
        if charge_v.ndim != 1 or charge_v.size < 1 or np.any(np.diff(charge_v) <= 0):
            raise ModelError("charge_vctrl must rise")
        if charge_e.ndim != 1 or charge_e.size < 3 or np.any(np.diff(charge_e) <= 0):
            raise ModelError("charge_error_s must rise through three or more points")
        if charge.shape != (charge_v.size, charge_e.size):
            raise ModelError(f"charge_c must be {charge_v.size} by {charge_e.size}, not {charge.shape}")
        if np.any(np.diff(charge, axis=1) <= 0):
            raise ModelError("pump charge must rise with the phase error")
        for name in ("cf_f", "f_ref"):
            if not _number(getattr(self, name)) or getattr(self, name) <= 0:
                raise ModelError(f"{name} must be a positive number")
        for name in ("preset_tau_s", "bias_start_s"):
            value = getattr(self, name)
            if value is not None and (not _number(value) or value < 0):
                raise ModelError(f"{name} must be a number of zero or more")
        for name in ("tempco_per_c", "supply_per_v", "cmp_threshold_ps", "cmp_offset_ps", "cmp_error_offset_ps",
                     "cmp_range_ps", "temp", "vdd", "vmid"):
            value = getattr(self, name)
            if value is not None and not _number(value):
                raise ModelError(f"{name} must be a number")
        if not _number(self.phase_memory) or not -1 < self.phase_memory < 1:
            raise ModelError("phase_memory must be a number between -1 and 1")
        if not _number(self.fb_drag) or not -1 < self.fb_drag < 1:
            raise ModelError("fb_drag must be a number between -1 and 1")
        if not _number(self.injection_gain) or not 0.2 < self.injection_gain < 5:
            raise ModelError("injection_gain must be a number between 0.2 and 5")
        if self.injection_vctrl is not None and not _number(self.injection_vctrl):
            raise ModelError("injection_vctrl must be a number")
        self._tempco = self._tempco_table()
        if self.cmp_threshold_ps is not None and self.cmp_threshold_ps <= 0:
            raise ModelError("cmp_threshold_ps must be positive")
        if not 0 <= self.icp_code <= 255:
            raise ModelError("icp_code must be a code of 0 to 255")
        self._grid = grid
        self._isum = isum
        self._ring_i = ring_i
        self._ring_f = ring_f
        self._charge_v = charge_v
        self._charge_e = charge_e
        self._charge = charge

    def _tempco_table(self):
        parts = (self.tempco_temps, self.tempco_codes, self.tempco_ratio)
        if all(part is None for part in parts):
            return None
        if any(part is None for part in parts):
            raise ModelError("tempco_temps, tempco_codes and tempco_ratio come together")
        try:
            temps = np.asarray(self.tempco_temps, dtype=float)
            codes = np.asarray(self.tempco_codes, dtype=float)
            ratio = np.asarray(self.tempco_ratio, dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"tempco table: {error}") from error
        if temps.ndim != 1 or temps.size < 2 or np.any(np.diff(temps) <= 0):
            raise ModelError("tempco_temps must rise through two or more temperatures")
        if codes.ndim != 1 or codes.size < 1 or np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > 255:
            raise ModelError("tempco_codes must be rising codes of 0 to 255")
        if ratio.shape != (codes.size, temps.size) or not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
            raise ModelError(f"tempco_ratio must be {codes.size} by {temps.size} positive numbers")
        if self.temp is None or not temps[0] <= self.temp <= temps[-1]:
            raise ModelError(f"the tempco table's {temps[0]:g} to {temps[-1]:g} C does not hold the fit's temperature")
        return temps, codes, ratio

    def temperature_factor(self, code, temp):
        """The ring's frequency at temp against that at the fit's temperature, at code."""
        if temp is None or temp == self.temp:
            return 1.0
        if self._tempco is None:
            self.needs("tempco_per_c")
            return 1 + self.tempco_per_c * (temp - self.temp)
        temps, codes, ratio = self._tempco
        if not temps[0] - TEMP_MARGIN <= temp <= temps[-1] + TEMP_MARGIN:
            raise ModelError(f"{temp:g} C is outside the fitted {temps[0]:g} to {temps[-1]:g} C of run '{self.run}'")
        temp = min(max(temp, temps[0]), temps[-1])
        rows = [float(np.interp(temp, temps, row)) for row in ratio]
        return float(np.interp(code, codes, rows))

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a parameter set")
        names = {item.name for item in fields(cls)}
        missing = [item.name for item in fields(cls) if item.name not in data
                   and item.default is MISSING and item.default_factory is MISSING]
        if missing:
            raise ModelError(f"{path}: missing {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise ModelError(f"{path}: unknown fields {', '.join(unknown)}")
        try:
            return cls(**data)
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from error

    def save(self, path):
        data = asdict(self)
        lines = [f" {json.dumps(name)}: {json.dumps(_rounded(value))}" for name, value in data.items()]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    def needs(self, *names):
        missing = [name for name in names if getattr(self, name) is None]
        if missing:
            raise ModelError(f"parameters of run '{self.run}' do not hold {', '.join(missing)}")

    # ring

    def isum(self, code, vctrl):
        return float(np.interp(vctrl, self._grid, self._isum[int(code)]))

    def ring_current(self, code, vctrl):
        """The bias that sets the ring's frequency, its vctrl part scaled by injection_gain."""
        current = self.isum(code, vctrl)
        if self.injection_vctrl is None or self.injection_gain == 1.0:
            return current
        pivot = self.isum(code, self.injection_vctrl)
        return pivot + self.injection_gain * (current - pivot)

    def ring_frequency(self, code, vctrl, temp=None, vdd=None):
        current = self.ring_current(code, vctrl)
        if current <= self._ring_i[0]:
            f = self._ring_f[0] * current / self._ring_i[0]
        elif current >= self._ring_i[-1]:
            slope = (self._ring_f[-1] - self._ring_f[-2]) / (self._ring_i[-1] - self._ring_i[-2])
            f = self._ring_f[-1] + slope * (current - self._ring_i[-1])
        else:
            f = float(np.interp(current, self._ring_i, self._ring_f))
        f *= self.temperature_factor(code, temp)
        if vdd is not None and vdd != self.vdd:
            self.needs("supply_per_v")
            f *= 1 + self.supply_per_v * (vdd - self.vdd)
        return max(f, 1e6)

    def kvco(self, code, vctrl, temp=None, vdd=None, step=0.005):
        high = self.ring_frequency(code, vctrl + step, temp, vdd)
        low = self.ring_frequency(code, vctrl - step, temp, vdd)
        return (high - low) / (2 * step)

    # pump and filter

    def icp(self, code, vctrl):
        """UP and DN currents at vctrl, scaled from the fitted code by the ring's bias."""
        scale = self.isum(code, vctrl) / self.isum(self.icp_code, vctrl)
        up = float(np.interp(vctrl, self._grid, self.icp_up_a)) * scale
        dn = float(np.interp(vctrl, self._grid, self.icp_dn_a)) * scale
        return up, dn

    def leakage(self, vctrl, standby):
        return float(np.interp(vctrl, self._grid, self.leak_standby_a if standby else self.leak_idle_a))

    def pump_charge(self, code, vctrl, error_s):
        """Net charge into vctrl for one PFD comparison with fb late by error_s.

        Between the measured rows the charge is interpolated in vctrl.
        Outside them the nearest row is scaled by the dc current of its
        own sign, and every row by the ring's bias against icp_code.
        """
        volts = self._charge_v
        if vctrl <= volts[0] or vctrl >= volts[-1]:
            row = 0 if vctrl <= volts[0] else volts.size - 1
            charge = self._row_charge(row, error_s)
            dc = self.icp_up_a if charge > 0 else self.icp_dn_a
            held = float(np.interp(volts[row], self._grid, dc))
            charge *= float(np.interp(vctrl, self._grid, dc)) / held if held > 0 else 0.0
        else:
            upper = int(np.searchsorted(volts, vctrl))
            share = (vctrl - volts[upper - 1]) / (volts[upper] - volts[upper - 1])
            charge = (1 - share) * self._row_charge(upper - 1, error_s) + share * self._row_charge(upper, error_s)
        return charge * self.isum(code, vctrl) / self.isum(self.icp_code, vctrl)

    def _row_charge(self, row, error_s):
        errors, charges = self._charge_e, self._charge[row]
        if error_s < errors[0]:
            return charges[0] + (error_s - errors[0]) * (charges[1] - charges[0]) / (errors[1] - errors[0])
        if error_s > errors[-1]:
            return charges[-1] + (error_s - errors[-1]) * (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
        return float(np.interp(error_s, errors, charges))

    def pump_gain(self, code, vctrl, span=10e-12):
        """Charge per second of phase error about lock, the Icp of the loop gain."""
        return (self.pump_charge(code, vctrl, span) - self.pump_charge(code, vctrl, -span)) / (2 * span)

    def equilibrium(self, standby=True):
        """vctrl where the leakage alone holds still, the end of a long standby."""
        leak = np.asarray(self.leak_standby_a if standby else self.leak_idle_a, dtype=float)
        grid = self._grid
        for i in range(grid.size - 1):
            if leak[i] >= 0 > leak[i + 1] or leak[i] > 0 >= leak[i + 1]:
                return float(grid[i] + leak[i] / (leak[i] - leak[i + 1]) * (grid[i + 1] - grid[i]))
        return float(grid[-1] if leak[-1] > 0 else grid[0])

    # lock point and gain

    def lock_code(self, n, vctrl):
        """The code whose frequency at vctrl lies nearest n times the reference."""
        target = n * self.f_ref
        return int(np.argmin([abs(self.ring_frequency(code, vctrl) - target) for code in range(256)]))

    def gain(self, n, code, vctrl):
        """g = Kvco Icp N / (Cf f0^2) at code and vctrl, with f0 = N fref and Icp the pump's gain about lock."""
        f0 = n * self.f_ref
        return self.kvco(code, vctrl) * self.pump_gain(code, vctrl) * n / (self.cf_f * f0 ** 2)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.7g}")
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


def bandwidth_hz(g, f_ref=F_REF):
    if not 0 < g < 1:
        raise ModelError(f"g = {g:.4g} is outside 0 to 1, so the loop has no bandwidth")
    return -math.log(1 - g) * f_ref / (2 * math.pi)


def peaking_db(g):
    """Peak of H(z) = 1 + (g/2)(z - 1)/(z - 1 + g), reached at z = -1."""
    if not 0 < g < 2:
        raise ModelError(f"g = {g:.4g} is outside 0 to 2")
    return 20 * math.log10(2 / (2 - g))


def worse_bandwidth(values, low=6e6, high=25e6):
    """The bandwidth nearer either end of the band from low to high, as a ratio to that end."""
    if not values:
        raise ModelError("no bandwidths")
    return min(values, key=lambda value: min(value / low, high / value))


class Loop:
    """The loop sampled once a reference cycle.

    The ring's period error delta is set by code and vctrl, and injection
    restarts its phase at every reference edge, so the ring alone would give
    the PFD phi[k] = N delta[k] + r[k-1] - r[k]. The injected edge moves by
    m (phase_memory) for each ps of the last error, and fb by d (fb_drag)
    more than the ring's own edge, so the PFD sees
    e[k] = (m e[k-1] + phi[k]) / (1 - d), positive when fb is late (ring
    slow), as the loop bench measures it (fb minus rpfd). UP raises vctrl,
    and a higher vctrl speeds the ring through the V-to-I converter.
    """

    def __init__(self, params, n=16):
        self.params = params
        self.n = n
        self.temp = params.temp
        self.vdd = params.vdd
        self.vctrl = params.vmid
        self.error_ps = 0.0
        self.reference_phase_s = 0.0
        self._last_reference_s = 0.0
        self._last_error_s = 0.0
        self.integrator_ps = 0.0
        self.sub = False
        self.add = False

    def period_error(self, code):
        f = self.params.ring_frequency(code, self.vctrl, self.temp, self.vdd)
        return 1 / f - 1 / (self.n * self.params.f_ref)

    def step_reference(self, step_s):
        """Delays every later reference edge by step_s."""
        self.reference_phase_s += step_s

    def cycle(self, code, cp_en, preset, cmp_clr, ring_on, pfd_reset):
        """Advances one reference cycle and returns (sub, bypass) as the logic samples them at its end.

        The acqcmp integrator adds the net UP-only minus DN-only time of
        every comparison. While cmp_clr is high it is held at its mid level
        and both triggers are forced untripped, so SUB is low and BYPASS
        high. SUB is asserted once the integrator falls below -T (the ring
        is fast) and ADD once it rises above +T, and each stays until the
        next clear. BYPASS is high while neither has tripped. With ring_on
        low the ring, the pump and the PFD are stopped and vctrl droops by
        the standby leakage. With pfd_reset high the PFD gives no pulses.
        """
        params = self.params
        code = int(code)
        if not 0 <= code <= 255:
            raise ModelError(f"code {code} is outside 0 to 255")
        period = 1 / params.f_ref

        # pfd error
        reference = self.reference_phase_s
        pulses = ring_on and not pfd_reset
        if ring_on:
            own = self.n * self.period_error(code) + self._last_reference_s - reference
            error = (params.phase_memory * self._last_error_s + own) / (1 - params.fb_drag)
        else:
            error = 0.0
        self._last_reference_s = reference
        self.error_ps = float(error * 1e12)
        error = min(max(error, -period), period)
        self._last_error_s = error

        # pump and filter
        charge = params.leakage(self.vctrl, standby=not (ring_on and cp_en)) * period
        if pulses and cp_en:
            charge += params.pump_charge(code, self.vctrl, error)
        self.vctrl = min(max(self.vctrl + charge / params.cf_f, 0.0), self.vdd)
        if preset:
            hold = math.exp(-period / params.preset_tau_s) if params.preset_tau_s > 0 else 0.0
            self.vctrl = params.vmid + (self.vctrl - params.vmid) * hold

        # comparator
        if cmp_clr:
            self.integrator_ps = 0.0
            self.sub = self.add = False
            return False, True
        params.needs("cmp_threshold_ps")
        if pulses:
            limit = params.cmp_range_ps
            step = error * 1e12 + params.cmp_error_offset_ps
            self.integrator_ps = min(max(self.integrator_ps + step, -limit), limit)
        self.sub = self.sub or self.integrator_ps <= -params.cmp_threshold_ps + params.cmp_offset_ps
        self.add = self.add or self.integrator_ps >= params.cmp_threshold_ps + params.cmp_offset_ps
        return self.sub, not (self.sub or self.add)

    def settle(self, code, cycles=400):
        """Runs the closed loop from its present state, returning the errors in ps."""
        errors = []
        for _ in range(cycles):
            self.cycle(code, cp_en=True, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
            errors.append(self.error_ps)
        return errors


def phase_step_samples(params, step_ps=40.0, count=8, n=16, code=None, settle_cycles=400, start=None):
    """PFD errors in ps of the first count cycles driven by the loop after a reference step.

    The loop is settled at the code that puts n times the reference nearest
    the middle of the lock window. The reference edge that carries the step
    gives about -step_ps, and the samples start at the comparison after it,
    the first one that the pump's answer moves.

    start, as (error_ps, cycles), replays a bench that starts away from lock:
    vctrl is set so that the first comparison gives error_ps, and the step
    follows that many pumped cycles. Their errors are returned as well, as
    (before, samples).
    """
    loop = Loop(params, n=n)
    if code is None:
        code = params.lock_code(n, params.vmid)
    loop.settle(code, settle_cycles)
    before = None
    if start is not None:
        error_ps, cycles = start
        loop.vctrl = vctrl_for_error(params, code, error_ps * 1e-12, n)
        before = loop.settle(code, cycles)
    loop.step_reference(step_ps * 1e-12)
    loop.cycle(code, cp_en=True, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
    samples = [loop.settle(code, 1)[0] for _ in range(count)]
    return samples if start is None else (before, samples)


def vctrl_for_error(params, code, error_s, n=16, low=0.0, high=None):
    """vctrl at which the ring's own period error gives error_s at the PFD, by bisection."""
    high = params.vdd if high is None else high
    loop = Loop(params, n=n)

    def own(vctrl):
        loop.vctrl = vctrl
        return n * loop.period_error(code)

    # the error falls as vctrl rises, because a higher vctrl speeds the ring
    if not own(high) <= error_s <= own(low):
        raise ModelError(f"no vctrl between {low:.2f} and {high:.2f} V gives {error_s * 1e12:+.1f} ps at code {code}")
    for _ in range(60):
        middle = (low + high) / 2
        if own(middle) > error_s:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def jitter_transfer(params, n, vctrl, kick_ps=1.0, cycles=800, settle_cycles=300, points=2049):
    """The loop's small-signal transfer about vctrl, from reference phase kicks run through Loop.

    The code is the one that puts n times the reference nearest vctrl, and
    the reference is slipped a little every cycle so that the loop settles
    at vctrl itself. One reference edge is then moved by +kick_ps and by
    -kick_ps in two runs, and half their difference is the impulse response,
    so a vctrl on a knot of the fitted tables sees the mean of the slopes on
    either side. The output's phase over a reference cycle is its mean over
    the cycle's N edges: the injected edge, moved by m e, plus half the
    ring's drift N delta. The poles come from the PFD error's free decay
    after the kick, and the bandwidth from the slowest of them,
    -ln|z| fref / 2 pi, which is the first-order bandwidth when m = d = 0.
    Returns a dict with code, vctrl, g (the first-order figure), poles,
    bandwidth_hz, peaking_db and peak_hz.
    """
    code = params.lock_code(n, vctrl)
    period = 1 / params.f_ref
    loop = Loop(params, n=n)
    loop.vctrl = vctrl
    residual = n * loop.period_error(code)

    def settle(slip):
        for _ in range(settle_cycles):
            loop.step_reference(slip)
            loop.cycle(code, cp_en=True, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)

    # the static error's own part moves the lock off vctrl, so the slip takes it out
    settle(residual)
    slip = residual - loop.error_ps * 1e-12 * (1 - params.phase_memory - params.fb_drag)
    settle(slip)
    settled = loop.vctrl

    def run(kick_s):
        kicked = copy.copy(loop)
        errors, outputs = [], []
        for k in range(cycles):
            kicked.step_reference(slip + (kick_s if k == 0 else -kick_s if k == 1 else 0.0))
            reference = kicked.reference_phase_s
            kicked.cycle(code, cp_en=True, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
            error = kicked.error_ps * 1e-12
            errors.append(error)
            outputs.append(reference + params.phase_memory * error + n * kicked.period_error(code) / 2)
        return np.array(errors), np.array(outputs)

    kick = kick_ps * 1e-12
    errors_up, outputs_up = run(kick)
    errors_down, outputs_down = run(-kick)
    error_response = (errors_up - errors_down) / (2 * kick)
    output_response = (outputs_up - outputs_down) / (2 * kick)
    if not np.all(np.isfinite(output_response)) or np.max(np.abs(output_response[-20:])) > 1e-6:
        raise ModelError(f"the loop at {vctrl:.3f} V and N = {n} has not settled {cycles} cycles after a kick")

    poles = _poles(error_response[2:], 2 if params.phase_memory else 1)
    slowest = max(abs(pole) for pole in poles)
    if not slowest < 1:
        raise ModelError(f"the loop at {vctrl:.3f} V and N = {n} has a pole at {slowest:.4f}, on or outside the unit circle")
    omega = np.linspace(0, np.pi, points)
    response = np.abs(np.exp(-1j * np.outer(omega, np.arange(cycles))) @ output_response)
    peak = int(np.argmax(response))
    return {
        "code": code,
        "vctrl": settled,
        "g": params.gain(n, code, vctrl),
        "poles": poles,
        "bandwidth_hz": -math.log(slowest) / (2 * math.pi * period),
        "peaking_db": 20 * math.log10(response[peak]),
        "peak_hz": omega[peak] / (2 * math.pi * period),
    }


def _poles(response, order, size=10):
    """Poles of a free decay, from a Hankel realisation of the given order.

    The loop has a second state only through the phase memory. The kinks of
    the fitted tables give a decay that a second pole fits a little better,
    so the order is set by the model, not by the data.
    """
    if response.size < 2 * size + 1 or not np.any(response[:2 * size]):
        raise ModelError("no free decay to take the loop's poles from")
    before = np.array([response[i:i + size] for i in range(size)])
    after = np.array([response[i + 1:i + 1 + size] for i in range(size)])
    left, values, right = np.linalg.svd(before)
    if order > 1 and values[1] < 1e-9 * values[0]:
        order = 1
    scale = np.diag(values[:order] ** -0.5)
    state = scale @ left[:, :order].T @ after @ right[:order].T @ scale
    poles = np.linalg.eigvals(state)
    poles = [complex(pole) if abs(pole.imag) > 1e-9 else float(pole.real) for pole in poles]
    return sorted(poles, key=abs, reverse=True)
