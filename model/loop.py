import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

F_REF = 250e6


class ModelError(ValueError):
    pass


@dataclass
class Params:
    """Block figures that the loop model runs on, fitted at one corner.

    Currents are in amperes, times in seconds, voltages in volts. isum is
    the ring's bias current against code (rows) and vctrl (columns), and
    ring_hz the ring's frequency against isum, so the pump, which mirrors
    the ring's bias, can follow the code as well. Leakage is the net current
    into vctrl with no pump pulse, positive when it charges vctrl.
    """

    run: str
    corner: str
    temp: float
    vdd: float
    vctrl_grid: list
    isum_a: list
    ring_isum_a: list
    ring_hz: list
    tempco_per_c: float
    supply_per_v: float
    icp_up_a: list
    icp_dn_a: list
    icp_code: int
    leak_idle_a: list
    leak_standby_a: list
    cf_f: float
    vmid: float
    pfd_reset_s: float
    pfd_offset_s: float
    cmp_threshold_ps: float
    bias_start_s: float
    preset_tau_s: float
    cmp_offset_ps: float = 0.0
    cmp_range_ps: float = 400.0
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
        for name in ("cf_f", "cmp_threshold_ps", "f_ref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number")
        for name in ("bias_start_s", "preset_tau_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be a number of zero or more")
        if not 0 <= self.icp_code <= 255:
            raise ModelError("icp_code must be a code of 0 to 255")
        self._grid = grid
        self._isum = isum
        self._ring_i = ring_i
        self._ring_f = ring_f

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from error
        names = {item.name for item in fields(cls)}
        missing = [item.name for item in fields(cls) if item.name not in data
                   and item.default is MISSING and item.default_factory is MISSING]
        if missing:
            raise ModelError(f"{path}: missing {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise ModelError(f"{path}: unknown fields {', '.join(unknown)}")
        return cls(**data)

    def save(self, path):
        data = asdict(self)
        lines = [f" {json.dumps(name)}: {json.dumps(_rounded(value))}" for name, value in data.items()]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    # ring

    def isum(self, code, vctrl):
        return float(np.interp(vctrl, self._grid, self._isum[int(code)]))

    def ring_frequency(self, code, vctrl, temp=None, vdd=None):
        current = self.isum(code, vctrl)
        if current <= self._ring_i[0]:
            f = self._ring_f[0] * current / self._ring_i[0]
        elif current >= self._ring_i[-1]:
            slope = (self._ring_f[-1] - self._ring_f[-2]) / (self._ring_i[-1] - self._ring_i[-2])
            f = self._ring_f[-1] + slope * (current - self._ring_i[-1])
        else:
            f = float(np.interp(current, self._ring_i, self._ring_f))
        temp = self.temp if temp is None else temp
        vdd = self.vdd if vdd is None else vdd
        return max(f * (1 + self.tempco_per_c * (temp - self.temp)) * (1 + self.supply_per_v * (vdd - self.vdd)), 1e6)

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

        Both outputs stay high for the reset time, so the overlap adds
        Iup - Idn times it to every comparison.
        """
        up, dn = self.icp(code, vctrl)
        error = error_s + self.pfd_offset_s
        return up * (max(error, 0.0) + self.pfd_reset_s) - dn * (max(-error, 0.0) + self.pfd_reset_s)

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
        """g = Kvco Icp N / (Cf f0^2) at code and vctrl, with f0 = N fref and Icp the mean of UP and DN."""
        up, dn = self.icp(code, vctrl)
        f0 = n * self.f_ref
        return self.kvco(code, vctrl) * 0.5 * (up + dn) * n / (self.cf_f * f0 ** 2)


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


class Loop:
    """The loop sampled once a reference cycle.

    The ring's period error delta is set by code and vctrl, and injection
    restarts its phase at every reference edge, so the PFD sees
    e[k] = N delta[k] + r[k] - r[k+1], positive when fb is late (ring slow),
    as the loop bench measures it (fb minus rpfd). UP raises vctrl, and a
    higher vctrl speeds the ring through the V-to-I converter.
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
            error = self.n * self.period_error(code) + self._last_reference_s - reference
        else:
            error = 0.0
        self._last_reference_s = reference
        self.error_ps = error * 1e12
        error = min(max(error, -period), period)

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
        if pulses:
            limit = params.cmp_range_ps
            self.integrator_ps = min(max(self.integrator_ps + (error + params.pfd_offset_s) * 1e12, -limit), limit)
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


def phase_step_samples(params, step_ps=40.0, count=8, n=16, code=None, settle_cycles=400):
    """PFD errors in ps of the first count cycles driven by the loop after a reference step from lock.

    The loop is settled at the code that puts n times the reference nearest
    the middle of the lock window. The reference edge that carries the step
    gives -step_ps less the loop's own error, and the samples start at the
    comparison after it, the first one that the pump's answer moves.
    """
    loop = Loop(params, n=n)
    if code is None:
        code = params.lock_code(n, params.vmid)
    loop.settle(code, settle_cycles)
    loop.step_reference(step_ps * 1e-12)
    loop.cycle(code, cp_en=True, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
    return [loop.settle(code, 1)[0] for _ in range(count)]
