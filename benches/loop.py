import ctypes
import multiprocessing
import os
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# this file's own folder holds benches/model.py, which would shadow the model package
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from mdll import measure, spice  # noqa: E402
from mdll.core import DAC_LINES, dac_levels  # noqa: E402
from mdll.ringsweep import VCTRL_MID  # noqa: E402
from model import fit as fitting  # noqa: E402
from model.loop import Loop, ModelError  # noqa: E402

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = N * F_REF
T_FIRST = 1e-9
EDGE = 50e-12
R_SOURCE = 500

PHASE_ERROR = 30e-12
AFTER_STEP = 21
CYCLES = 10

# Reset is released before the first reference edge, so the logic's four cycles of divider
# reset, two of preset and one of settling raise cp_en just after edge 6. That edge's
# comparison has already begun, and at tt it moved the next error by 0.4 ps of 36, so edge 7
# is the first that the pump acts on.
T_RESET = 0.5e-9
PUMP_EDGE = 7

# The start is the step that the model is compared on. vctrl starts off lock, so the ring
# holds a frequency error of about 30 ps a cycle until the pump acts, and the window follows
# that edge by AFTER_STEP cycles. A 40 ps phase step could come only once the start has
# decayed below 1 ps, some 15 cycles after the pump, and the window would move out with it.
# The comparison runs from the step cycle to COMPARED cycles after it and ends earlier at the
# first transistor sample within LARGE times the settled error (the largest window error),
# because both the pump's offset and the ripple sit in that error and a sum over samples that
# small would read them rather than the loop's response.
COMPARED = 25
LARGE = 5.0
FEWEST_COMPARED = 6
HELD_CYCLES = 40
PR_SET_PDEATHSIG = 1

# One cap holds for the whole loop run, because trap's step moves the ring's frequency
# (4.0002, 4.0085 and 4.0117 GHz at caps of 5, 2.5 and 1.25 ps, tt) and a finer step
# for the window alone kicked the settled loop by 19 ps. A 5 ps cap moved spe by 0.29 ps
# against a run at 1.25 ps, so the loop keeps 2.5 ps. The band sweeps run at the same cap,
# because the ring's 8 MHz shift at 5 ps put the first PFD error 13 to 17 ps beyond its aim.
STEP_CAP = 2.5e-12
ACQUIRE_CAP = 2e-12
T_STOP_ACQUIRE = 1600e-9

LOCK_WINDOW = (0.30, 0.50)
SWEEP_VCTRL = (0.40, 0.30, 0.50)
SWEEP_SETTLE = T_REF / 2

# The band search starts from the codes that band-only runs at the 2.5 ps cap chose on these
# netlists, so one sweep serves. Refresh them whenever the ring, the DAC or the V-to-I change,
# because a stale code costs a second sweep: `signoff sim signoff/mdll.toml loop --corner ss
# --at band_only=1` runs only the sweeps and prints the code. When 4 GHz lies beyond a code's
# neighbours, codes COARSE apart are swept until they bracket it.
EXPECTED_CODE = {"tt": 152, "ss": 174, "ff": 182}
COARSE = 6
SEARCH_ROUNDS = 4
CENTRE_ROUNDS = 4


def after_step():
    """Cycles from the pump's first edge to the window; a slow loop at a crossing may ask for more."""
    cycles = int(float(os.environ.get("SIGNOFF_AFTER_STEP", AFTER_STEP)))
    if cycles < AFTER_STEP:
        raise spice.SimulationError(f"a window {cycles} cycles after the pump's first edge, {AFTER_STEP} at least")
    return cycles


def stop_time():
    """End of the loop case, a quarter period after the window's last reference edge."""
    last_edge = PUMP_EDGE + after_step() + CYCLES
    return spice.on_grid(T_FIRST + last_edge * T_REF + T_REF / 4)


def compile_logic(folder, preset_code):
    """Compiles mdll_ctrl for d_cosim into the run folder.

    With a preset code the wrapper loads it and a bench top holds the preset
    switch open from reset, so vctrl keeps its initial condition and the
    phase error is the one the bench sets.
    """
    root = spice.ROOT
    sources = [str(root / "rtl/mdll_ctrl.sv"), str(root / "benches/cosim/mdll_ctrl_cosim.sv")]
    command = ["iverilog", "-g2012", "-o", str(folder / "ctrl.vvp")]
    if preset_code is not None:
        top = folder / "loop_cosim.sv"
        top.write_text(f"""`timescale 1ps/1ps

module loop_cosim (
  input  logic [0:4]  in,
  output logic [0:24] out
);

  mdll_ctrl_cosim #(.PresetLoad(1'b1), .PresetCode(8'd{preset_code})) cosim (.in, .out);

  // the logic holds preset through reset and the divider's release, which would reset vctrl to vmid
  initial force cosim.ctrl.preset = 1'b0;

endmodule
""")
        command += ["-s", "loop_cosim"]
        sources.append(str(top))
    subprocess.run(command + sources, check=True)


def includes(env):
    return f".include {env['header']}\n.include {env['netlist']}\n.include {spice.ROOT}/build/netlists/kitcells.spice\n"


def loop_deck(env, vctrl_start, acquire, t_stop, cap):
    root = spice.ROOT
    if acquire:
        # the acquisition run is long, so it stops 100 ns after the pump is enabled
        extra = ("Btimer 0 timer I = {time > 50n && v(xmdll.cp_en) > vdd/2 ? 10u : 0}\n"
                 "Ctimer timer 0 1p\nRtimer timer 0 1g\n")
        stop = "stop when v(timer) > 1\n"
    else:
        extra = f".ic v(xmdll.vctrl)={vctrl_start:.5f}\n"
        stop = ""
    return f"""mdll closed loop at 4.0 GHz
{includes(env)}.include {root}/spice/ctrl.spice
.include {root}/spice/mdll.spice

* the dynamic nodes of div and pfd have no dc path, so the operating point needs a shunt
.option rshunt=1e10
* the logic's outputs are unknown at the operating point, which leaves the ring's enable buffer at
* its midpoint and no operating point at ff, so the operating point holds the stopped ring that
* reset gives
.ic v(xmdll.xcore.xring.en_b)={env['vdd']:.4g} v(xmdll.xcore.xring.en_l)=0
.option method=trap
* KLU only here, because the timing core's decks crawl at femtosecond steps with it
.option klu

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref 20u
Vrst rst_n 0 pwl(0 0 {T_RESET * 1e12:.0f}p 0 {T_RESET * 1e12 + 50:.0f}p {{vdd}})
Vref ref_src 0 pwl({spice.reference_pwl(env['vdd'], T_FIRST, t_stop, T_REF, EDGE)})
Rref ref_src ref_in {R_SOURCE}
Xmdll ref_in iref rst_n vss vss vss vss vdd clk_out vdd vss mdll
Cload clk_out vss {{20f*cscale}}

{extra}
.control
set num_threads=1
{stop}tran 1p {t_stop:.4e} 0 {cap:.4e}
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata loop.txt v(clk_out) v(xmdll.rpfd) v(xmdll.fb) v(xmdll.vctrl) i(vdd) v(xmdll.cp_en)
.endc
.end
"""


def sweep_deck(env, points, t_stop, cap, name="sweep_live", method="trap"):
    """The whole top level with the logic replaced by static levels, the
    divider and PFD held in reset and vctrl from a source, so the ring runs
    free with the reference live, stepping through (code, vctrl) points."""
    vdd = env["vdd"]
    changes = [start - SWEEP_SETTLE for start in sweep_windows(len(points))[1:]]

    def pwl(levels):
        corners = [(0.0, levels[0])]
        for t, before, after in zip(changes, levels[:-1], levels[1:]):
            corners += [(t, before), (t + 10e-12, after)]
        return " ".join(f"{spice.on_grid(t) * 1e12:.0f}p {level:.5g}" for t, level in corners)

    bits = ""
    for index, line in enumerate(DAC_LINES):
        levels = [0.0 if dac_levels(code)[index] else vdd for code, _ in points]
        bits += f"Vn{line} n{line} vss pwl({pwl(levels)})\nX{line} vss vdd n{line} {line} INVx1_ASAP7_75t_R\n"
    return f"""ring with the reference live at codes and vctrl levels around 4.0 GHz
{includes(env)}.include {spice.ROOT}/spice/mdll.spice

.subckt ctrl clk rst_n sub bypass div_clr {' '.join(DAC_LINES)}
+ cp_en preset inj_en cmp_clr pfd_rst rst_b vdd vss
{bits}Vncp_en ncp_en vss {{vdd}}
Xcp_en vss vdd ncp_en cp_en INVx1_ASAP7_75t_R
Vnpreset npreset vss {{vdd}}
Xpreset vss vdd npreset preset INVx1_ASAP7_75t_R
Vninj_en ninj_en vss pwl(0 {{vdd}} 50p {{vdd}} 80p 0)
Xinj_en vss vdd ninj_en inj_en INVx1_ASAP7_75t_R
Vncmp_clr ncmp_clr vss 0
Xcmp_clr vss vdd ncmp_clr cmp_clr INVx1_ASAP7_75t_R
Vnpfd_rst npfd_rst vss 0
Xpfd_rst vss vdd npfd_rst pfd_rst INVx1_ASAP7_75t_R
Vndiv_rst ndiv_rst vss 0
Xdiv_rst vss vdd ndiv_rst div_rst INVx1_ASAP7_75t_R
Xrst_b vss vdd div_rst rst_b INVx1_ASAP7_75t_R
.ends

.option rshunt=1e10
.option method={method}
.option klu

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref 20u
Vrst rst_n 0 0
Vref ref_src 0 pwl({spice.reference_pwl(vdd, T_FIRST, t_stop, T_REF, EDGE)})
Rref ref_src ref_in {R_SOURCE}
Xmdll ref_in iref rst_n vss vss vss vss vdd clk_out vdd vss mdll
Cload clk_out vss {{20f*cscale}}
Vctrl xmdll.vctrl vss pwl({pwl([vctrl for _, vctrl in points])})

.control
set num_threads=1
tran 1p {t_stop:.4e} 0 {cap:.4e}
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata {name}.txt v(clk_out)
.endc
.end
"""


def sweep_windows(count):
    """Start of each point's measurement, one whole reference period each, after SWEEP_SETTLE."""
    first = T_FIRST + T_REF
    return [first + k * (T_REF + SWEEP_SETTLE) for k in range(count)]


def live_sweep(env, folder, points, cap):
    """Ring frequency with the reference live at each (code, vctrl) point.

    A transient that stops with a time step too small runs once more with Gear integration, in files
    of its own, so the stopped run's deck and log are kept. At ff the sweep around code 181 stops at the
    corner of a reference edge's ramp with the trapezoidal rule, at 2.5 ps and at 1.25 ps step caps alike.
    """
    starts = sweep_windows(len(points))
    t_stop = spice.on_grid(starts[-1] + T_REF + 0.2e-9)
    name = "sweep_live"
    try:
        run_sweep(env, folder, points, t_stop, cap, name)
    except spice.SimulationError as error:
        log = folder / f"{name}.log"
        if "timestep too small" not in (log.read_text(errors="replace").lower() if log.is_file() else ""):
            raise
        print(f"band: the live sweep stopped ({error}); it runs again with Gear integration")
        name = "sweep_live_gear"
        run_sweep(env, folder, points, t_stop, cap, name, method="gear")
    wave = measure.read_wrdata(folder / f"{name}.txt", ["out"])
    edges = measure.crossings(wave["time"], wave["out"], env["vdd"] / 2, "rise")
    return {point: measure.mean_frequency(edges, start, start + T_REF) for point, start in zip(points, starts)}


def run_sweep(env, folder, points, t_stop, cap, name, method="trap"):
    path = folder / f"{name}.sp"
    path.write_text(sweep_deck(env, points, t_stop, cap, name, method))
    spice.run(path, folder, tstop=t_stop)


def lock_point(frequency, code):
    """vctrl that gives F_OUT at code, and the gain there, from the live sweep (extrapolated beyond it)."""
    levels = np.array(sorted(vctrl for c, vctrl in frequency if c == code))
    f = np.array([frequency[(code, vctrl)] for vctrl in levels])
    if np.any(np.diff(f) <= 0):
        raise spice.SimulationError(f"code {code}: frequency does not rise with vctrl")
    segment = int(np.clip(np.searchsorted(f, F_OUT) - 1, 0, levels.size - 2))
    gain = (f[segment + 1] - f[segment]) / (levels[segment + 1] - levels[segment])
    return float(levels[segment] + (F_OUT - f[segment]) / gain), float(gain)


def bracket_code(frequency, target):
    """The code that puts target at VCTRL_MID, interpolated between swept codes, or None outside them."""
    codes = np.array(sorted(frequency))
    f = np.array([frequency[c] for c in codes])
    if np.any(np.diff(f) <= 0):
        raise spice.SimulationError("the ring's frequency does not rise with the code: "
                                    + ", ".join(f"{c} {frequency[c] / 1e9:.4f} GHz" for c in codes))
    if not f[0] <= target <= f[-1]:
        return None
    return int(round(float(np.interp(target, f, codes))))


def nearest_code(frequency, target):
    """The code whose frequency at VCTRL_MID lies nearest target."""
    at_mid = {c: f for (c, vctrl), f in frequency.items() if vctrl == VCTRL_MID}
    return min(at_mid, key=lambda c: abs(at_mid[c] - target))


def centre_sweep(env, folder, code, cap):
    points = [(code, vctrl) for vctrl in SWEEP_VCTRL]
    points += [(neighbour, VCTRL_MID) for neighbour in (code - 1, code + 1)]
    return live_sweep(env, folder, [point for point in points if 0 <= point[0] <= 255], cap)


def coarse_search(env, folder, code, cap):
    """A code near 4 GHz from coarse codes at VCTRL_MID, stepping until they bracket it."""
    for _ in range(SEARCH_ROUNDS):
        codes = [c for c in (code - COARSE, code, code + COARSE) if 0 <= c <= 255]
        swept = live_sweep(env, folder, [(c, VCTRL_MID) for c in codes], cap)
        coarse = {c: swept[(c, VCTRL_MID)] for c in codes}
        print("band: " + ", ".join(f"code {c} {coarse[c] / 1e9:.4f} GHz" for c in codes)
              + f" at {VCTRL_MID:.2f} V with the reference live")
        found = bracket_code(coarse, F_OUT)
        if found is not None:
            return found
        # extrapolate along the coarse slope, at least COARSE codes and at most 64
        ends = min(coarse), max(coarse)
        slope = (coarse[ends[1]] - coarse[ends[0]]) / (ends[1] - ends[0])
        nearest = ends[1] if max(coarse.values()) < F_OUT else ends[0]
        move = float(np.clip(abs(F_OUT - coarse[nearest]) / slope, COARSE, 64))
        code = int(np.clip(round(nearest + np.sign(F_OUT - coarse[nearest]) * move), COARSE, 255 - COARSE))
    raise spice.SimulationError(f"{SEARCH_ROUNDS} coarse sweeps did not bracket {F_OUT / 1e9:.1f} GHz")


def choose_band(env, folder, cap):
    """The code to load and the vctrl and gain there, from short sweeps with the reference live."""
    if env["corner"] not in EXPECTED_CODE:
        raise spice.SimulationError(f"no starting code for corner {env['corner']}")
    code = EXPECTED_CODE[env["corner"]]

    # the expected code and its neighbours, moved to a neighbour that lies nearer or searched afresh
    for _ in range(CENTRE_ROUNDS):
        frequency = centre_sweep(env, folder, code, cap)
        nearest = nearest_code(frequency, F_OUT)
        if nearest == code:
            break
        at_mid = [f for (_, vctrl), f in frequency.items() if vctrl == VCTRL_MID]
        if min(at_mid) <= F_OUT <= max(at_mid):
            print(f"band: code {nearest} lies nearer {F_OUT / 1e9:.1f} GHz than code {code}, sweeping again")
            code = nearest
        else:
            print(f"band: codes {code - 1} to {code + 1} miss {F_OUT / 1e9:.1f} GHz, searching coarser")
            code = coarse_search(env, folder, code, cap)
    else:
        raise spice.SimulationError(f"no code nearest {F_OUT / 1e9:.1f} GHz after {CENTRE_ROUNDS} sweeps")

    for c in sorted({c for c, _ in frequency}):
        levels = sorted(vctrl for cc, vctrl in frequency if cc == c)
        row = ", ".join(f"{frequency[(c, v)] / 1e9:.4f} GHz at {v:.2f} V" for v in levels)
        print(f"sweep: code {c} with the reference live: {row}")
    vctrl, gain = lock_point(frequency, code)
    low, high = (frequency[(code, vctrl)] for vctrl in LOCK_WINDOW)
    where = "inside" if low <= F_OUT <= high else "outside"
    print(f"sweep: code {code} covers {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the {LOCK_WINDOW[0]:.2f} to "
          f"{LOCK_WINDOW[1]:.2f} V lock window, so {F_OUT / 1e9:.1f} GHz lies {where} it, at vctrl {vctrl:.3f} V "
          f"with a gain of {gain / 1e6:.0f} MHz/V")
    return code, vctrl, gain


def resolution(t, wave, vdd, t_from, t_to):
    """Fewest time points in an output period and on a 10 to 90 % PFD input edge, and the longest step, in the window."""
    inside = (t >= t_from) & (t <= t_to)
    longest = float(np.max(np.diff(t[inside])))
    out = measure.crossings(t, wave["out"], vdd / 2, "rise")
    out = out[(out >= t_from) & (out <= t_to)]
    per_period = int(min(np.count_nonzero((t >= a) & (t < b)) for a, b in zip(out[:-1], out[1:])))
    per_edge = None
    for name in ("ref", "fb"):
        low = measure.crossings(t, wave[name], 0.1 * vdd, "rise")
        high = measure.crossings(t, wave[name], 0.9 * vdd, "rise")
        for a in low[(low >= t_from) & (low <= t_to)]:
            following = low[low > a]
            limit = following[0] if following.size else t[-1]
            complete = high[(high > a) & (high < limit)]
            if complete.size:
                b = complete[0]
            else:
                # a pulse that turns back below 90 % (fb at ss) is counted up to its peak
                span = (t >= a) & (t < limit)
                b = t[span][np.argmax(wave[name][span])]
            count = int(np.count_nonzero((t >= a) & (t <= b)))
            per_edge = count if per_edge is None else min(per_edge, count)
    return per_period, per_edge, longest


def figures(folder, vdd):
    wave = measure.read_wrdata(folder / "loop.txt", ["out", "ref", "fb", "vctrl", "idd", "cp_en"])
    t = wave["time"]
    level = vdd / 2
    out = measure.crossings(t, wave["out"], level, "rise")
    ref = measure.crossings(t, wave["ref"], level, "rise")
    fb = measure.crossings(t, wave["fb"], level, "rise")
    if fb.size == 0:
        raise spice.SimulationError("no feedback edges in the record")

    window = ref[-(CYCLES + 1):]
    locked, errors = measure.lock_test(out, ref, fb, N, cycles=CYCLES)
    inside = (t >= window[0]) & (t <= window[-1])
    result = {
        "wave": wave,
        "out": out,
        "ref": ref,
        "fb": fb,
        "window": window,
        "locked": locked,
        "errors": errors,
        "drift": measure.error_drift(errors),
        "vctrl": float(np.mean(wave["vctrl"][inside])),
    }
    # clk_out follows ph5 without inversion, so the first rising edge after
    # rpfd ends the period that the injection stretched or shortened
    if locked:
        result["spe_ps"] = measure.static_phase_error(out, ref, N, cycles=CYCLES) * 1e12
        result["spur_dbc"] = measure.reference_spur_dbc(out[out < window[-1]], F_REF, N, cycles=CYCLES)
        result["power_mw"] = measure.power_mw(t, wave["idd"], vdd, window[0], window[-1])
    return result


def start_response(result, vdd):
    """Time the pump is enabled, the index of the first reference edge that it acts on, and the
    PFD errors from that edge to the end, the transistors' response to the start."""
    wave = result["wave"]
    enabled = measure.crossings(wave["time"], wave["cp_en"], vdd / 2, "rise")
    if enabled.size == 0:
        raise spice.SimulationError("the pump is never enabled")
    ref = result["ref"]
    # a comparison counts once the pump is on before its earlier edge, with a quarter period to spare
    fb = result["fb"]
    earlier = np.array([min(edge, fb[np.argmin(np.abs(fb - edge))]) if fb.size else edge for edge in ref])
    acting = np.flatnonzero(earlier > enabled[0] + T_REF / 4)
    window = ref.size - CYCLES - 1
    if acting.size == 0 or window - acting[0] < after_step():
        raise spice.SimulationError(f"the pump is enabled at {enabled[0] * 1e9:.1f} ns, which leaves fewer than "
                                    f"{after_step()} cycles before the window")
    first = int(acting[0])
    return float(enabled[0]), first, measure.pfd_errors(ref[first:], fb)


def compared_samples(response, window_errors):
    """The transistor samples that the model is compared on, and the settled error that ends them."""
    settled = float(np.max(np.abs(window_errors)))
    count = measure.large_samples(response[:COMPARED + 1], settled, LARGE)
    return response[:count], settled


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def fit_process(writer, parent, env, folder, code, vctrl, also):
    # the fit and its ngspice runs form a process group of their own, so that a stop ends them all.
    # SIGTERM, from a stop or from the bench's death through PR_SET_PDEATHSIG, kills the whole group.
    os.setpgid(0, 0)
    signal.signal(signal.SIGTERM, lambda *_: os.killpg(0, signal.SIGKILL))
    ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0)
    if os.getppid() != parent:
        os.killpg(0, signal.SIGKILL)

    # the loop deck holds the other core, so the fit runs its decks one at a time
    fitting.CONCURRENT_RUNS = 1
    began = time.monotonic()
    try:
        params, cpu = fitting.fit_step(env, folder, code, vctrl, n=N, also=also)
        writer.send(("fitted", params, cpu, time.monotonic() - began))
    except Exception as error:
        writer.send(("failed", f"{type(error).__name__}: {error}", None, time.monotonic() - began))
    finally:
        writer.close()


class StepFit:
    """fit_step in a process of its own, beside the loop deck.

    Its ngspice runs are counted by that process, and the process is
    reaped only by result() or stop(), after the loop deck's CPU is read,
    because getrusage adds a child's time only once it is reaped.
    """

    def __init__(self, env, folder, code, vctrl, also):
        if not hasattr(fitting, "CONCURRENT_RUNS"):
            raise spice.SimulationError("the fit no longer sets how many decks it runs at once")
        context = multiprocessing.get_context("fork")
        self.reader, writer = context.Pipe(duplex=False)
        # a forked child flushes what the parent has buffered, so the output is flushed first
        sys.stdout.flush()
        sys.stderr.flush()
        self.process = context.Process(target=fit_process,
                                       args=(writer, os.getpid(), env, folder, code, vctrl, also))
        self.process.start()
        writer.close()
        try:
            os.setpgid(self.process.pid, self.process.pid)
        except (PermissionError, ProcessLookupError):
            pass

    def result(self):
        """(params, cpu, wall) of a fit that worked, or raises with the fit's own message."""
        try:
            outcome, value, cpu, wall = self.reader.recv()
        except EOFError:
            self.process.join()
            raise spice.SimulationError(f"the fit's process ended with code {self.process.exitcode} "
                                        "and no result") from None
        self.process.join()
        if outcome != "fitted":
            raise spice.SimulationError(value)
        return value, cpu, wall

    def stop(self):
        if self.process.is_alive():
            try:
                os.killpg(self.process.pid, signal.SIGTERM)
            except ProcessLookupError:
                self.process.terminate()
        self.process.join()


def main():
    env = spice.corner_environment()
    acquire = float(os.environ.get("SIGNOFF_ACQUIRE", "0")) > 0
    step_cap = float(os.environ.get("SIGNOFF_STEP_CAP_PS", STEP_CAP * 1e12)) * 1e-12
    folder = env["dir"]
    spice.write_spiceinit(folder)

    t_stop, cap = (T_STOP_ACQUIRE, ACQUIRE_CAP) if acquire else (stop_time(), step_cap)
    code, vctrl_lock, gain = choose_band(env, folder, cap)
    sweep_cpu = cpu_seconds()
    if float(os.environ.get("SIGNOFF_BAND_ONLY", "0")) > 0:
        # refreshes EXPECTED_CODE without the loop, so it prints no figure
        print(f"band only: code {code} at {env['corner']}, {sweep_cpu:.0f} s for the band sweeps")
        return
    # a faster ring gives an early fb, so this start aims at a PFD error of -30 ps
    vctrl_start = vctrl_lock + PHASE_ERROR * F_OUT ** 2 / (N * gain)

    # the fit needs the band and the lock point before it starts, so the band sweeps stay ahead of it
    # even though its own ring runs could give the band
    step_fit = None
    if not acquire:
        print(f"model step: the fit starts beside the loop deck at code {code} and vctrl {vctrl_lock:.4f} V, the lock "
              f"point that the band sweep predicts, with the free ring also at the start's {vctrl_start:.4f} V")
        step_fit = StepFit(env, folder / "model_step", code, vctrl_lock, (vctrl_start,))
    try:
        compile_logic(folder, None if acquire else code)
        path = folder / "loop.sp"
        path.write_text(loop_deck(env, vctrl_start, acquire, t_stop, cap))
        began = time.monotonic()
        log = spice.run(path, folder, tstop=None if acquire else t_stop)
        loop_wall = time.monotonic() - began
        loop_cpu = cpu_seconds() - sweep_cpu
        reached = spice.end_time(log, folder / "loop.log")
        result = figures(folder, env["vdd"])
        transistor = None if acquire else report_loop(env, code, vctrl_start, result, cap)
    except BaseException:
        if step_fit:
            step_fit.stop()
        raise

    if acquire:
        for line in log.splitlines():
            if line.startswith("mdll_ctrl:"):
                print("acquire: " + line.split(":", 1)[1].strip())
        locked_at = measure.lock_time(result["out"], result["ref"], result["fb"], N)
        print("acquire: lock within 5 ps " + (f"from {locked_at * 1e9:.1f} ns" if locked_at else "not reached"))
    print(("window: " if acquire else f"window: {transistor['after_step']} cycles after the step cycle, ") + "PFD errors "
          + " ".join(f"{e * 1e12:+.2f}" for e in result["errors"])
          + f" ps, mean {np.mean(result['errors']) * 1e12:+.2f} ps, drift {result['drift'] * 1e12:+.3f} ps a cycle, "
          f"vctrl {result['vctrl']:.4f} V")
    print(f"cpu: {sweep_cpu:.0f} s for the band sweeps, {loop_cpu:.0f} s for {reached * 1e9:.0f} ns of the loop deck "
          f"in {loop_wall:.0f} s of wall time")

    print(f"locked = {result['locked']}")
    if not acquire and transistor["poles"] is not None:
        a, b = transistor["recurrence"]
        print(f"a = {a:.4f}")
        print(f"b = {b:.4f}")
        slow, fast = transistor["poles"]
        if isinstance(slow, complex):
            print(f"poles: a complex pair, {abs(slow):.4f} at ±{np.degrees(np.angle(slow)):.1f} degrees, "
                  "so neither is printed as slow or fast")
        else:
            print(f"pole_slow = {slow:.4f}")
            print(f"pole_fast = {fast:.4f}")
    if result["locked"]:
        print(f"vctrl_v = {result['vctrl']:.4f}")
        for name in ("spe_ps", "spur_dbc", "power_mw"):
            print(f"{name} = {result[name]:.4g}")
    if step_fit:
        model_step(step_fit, code, vctrl_lock, vctrl_start, result, transistor)


def report_loop(env, code, vctrl_start, result, cap):
    """Prints the start, its response and the steps in the window, and returns the samples to compare."""
    enabled, first, response = start_response(result, env["vdd"])
    print(f"start: code {code}, preset released, vctrl {vctrl_start:.3f} V, pump enabled at {enabled * 1e9:.1f} ns, "
          f"acting from reference edge {first} (planned {PUMP_EDGE})")
    after_step = result["ref"].size - CYCLES - 1 - first
    print(f"step: the start's PFD errors from edge {first} to the window "
          + " ".join(f"{e * 1e12:+.2f}" for e in response[:after_step]) + " ps")
    per_period, per_edge, longest = resolution(result["wave"]["time"], result["wave"], env["vdd"],
                                               result["window"][0], result["window"][-1])
    print(f"steps: trap, cap {cap * 1e12:.2f} ps, in the window at least {per_period} points an output "
          f"period and {per_edge} on each 10 to 90 % PFD input edge, longest step {longest * 1e12:.3f} ps")

    transistor = {"after_step": after_step, "samples": None, "recurrence": None, "poles": None}
    # without an fb edge in every cycle the errors are not a step response
    if not np.all(np.abs(response) < T_REF / 4):
        print("step: a cycle has no fb edge of its own, so the start gives no response")
        return transistor
    samples, settled = compared_samples(response, result["errors"])
    ends = ("the next one lies within" if samples.size < min(COMPARED + 1, response.size)
            else f"the comparison stops {COMPARED} cycles after the step cycle, every one outside")
    print(f"step: {samples.size} samples from the step cycle, {ends} {LARGE:g} times the settled error "
          f"({settled * 1e12:.2f} ps, the largest window error)")
    transistor["samples"] = samples
    try:
        # the settled level is fitted with a and b, because the window still holds some of the start
        transistor["recurrence"] = measure.step_recurrence(samples, offset=None)
        transistor["poles"] = measure.recurrence_poles(*transistor["recurrence"])
    except ValueError as error:
        print(f"step: no poles, {error}")
    return transistor


def held_loop(params, code, vctrl, cycles=HELD_CYCLES):
    """The model run with vctrl held and the pump off, as the bench runs before the pump acts."""
    loop = Loop(params, n=N)
    for _ in range(cycles):
        loop.vctrl = vctrl
        loop.cycle(code, cp_en=False, preset=False, cmp_clr=True, ring_on=True, pfd_reset=False)
    loop.vctrl = vctrl
    return loop


def replay_start(params, code, first_error_s, count):
    """The model's vctrl and PFD errors in ps from the step cycle on, started where its held loop
    gives first_error_s.

    The held loop's error is the ring's own error plus whatever the injected edge and fb carry
    over from cycle to cycle, so vctrl is found from the held loop itself, by bisection.
    """
    def error_at(vctrl):
        return held_loop(params, code, vctrl).error_ps * 1e-12

    # the error falls as vctrl rises, because a higher vctrl speeds the ring
    low, high = 0.0, params.vdd
    if not error_at(high) <= first_error_s <= error_at(low):
        raise ModelError(f"no vctrl between {low:.2f} and {high:.2f} V gives {first_error_s * 1e12:+.1f} ps "
                         f"at code {code} with the pump off")
    for _ in range(50):
        middle = (low + high) / 2
        if error_at(middle) > first_error_s:
            low = middle
        else:
            high = middle
    vctrl = (low + high) / 2
    return vctrl, np.array(held_loop(params, code, vctrl).settle(code, count))


def model_step(step_fit, code, vctrl_lock, vctrl_start, result, transistor):
    """The model fitted beside the loop deck, against the transistors on the start's response.

    The model starts from the vctrl at which its held loop gives the transistors' first pumped
    error. Its ring is scaled to lock where the band sweep predicts, so the bench's own vctrl
    would carry the sweep's error in that lock point into every sample.
    """
    if not result["locked"]:
        step_fit.stop()
        print("model step: no figure, the loop did not lock, so it has no settled error to end the comparison")
        return
    try:
        params, cpu, wall = step_fit.result()
    except spice.SimulationError as error:  # the loop's own rows stand, the agreement row is left without a figure
        print(f"model step: no figure, the fit failed: {error}")
        return
    print(f"model step: fitted at code {code} and vctrl {vctrl_lock:.4f} V, the lock point that the band sweep "
          f"predicts, in {cpu:.0f} s of CPU and {wall:.0f} s of wall time beside the loop deck")
    samples = transistor["samples"]
    if samples is None or samples.size < FEWEST_COMPARED:
        count = "none" if samples is None else samples.size
        print(f"model step: no figure, {count} transistor samples lie outside the settled error, "
              f"{FEWEST_COMPARED} are needed")
        return
    try:
        print("model step: " + ", ".join(f"{k} {v:.4g}" for k, v in params.figures.items()))
        vctrl, model = replay_start(params, code, float(samples[0]), samples.size)
        print(f"model step: the start replayed from vctrl {vctrl:.4f} V, where the loop started from "
              f"{vctrl_start:.4f} V")
        print("model step: samples " + " ".join(f"{e:+.2f}" for e in model) + " ps against "
              + " ".join(f"{e * 1e12:+.2f}" for e in samples) + " ps")
        agreement = measure.step_error_pct(model, samples * 1e12)
    except Exception as error:  # as above, the loop's own rows stand
        print(f"model step: no figure, the model's step failed: {type(error).__name__}: {error}")
        return
    print(f"step_error_pct = {agreement:.4g}")


if __name__ == "__main__":
    main()
