import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mdll import mismatch, spice
from mdll.core import DAC_LINES, dac_levels

N = 16
T_REF = 4e-9
EDGE = 50e-12
R_SOURCE = 500
CHECK_CODES = [0x00, 0x3F, 0x40, 0x7F, 0x80, 0xBF, 0xC0, 0xFF]
CHECK_LIMIT_PCT = 0.5
VCTRL_LOW, VCTRL_MID, VCTRL_HIGH = 0.30, 0.40, 0.50
KVCO_STEP = 0.05
GM_STEP = 0.01
TEMP_STEP = 20.0
SWEEP_POINTS = 7
UPPER_POINTS = 4
LOWER_SWEEP_SHARE = 0.97
# every isum sweep starts at DC_MID and runs out to both ends, because at ss and -40 C the operating
# point at either end fails from scratch and solves from its neighbour; the top stays DC_HEADROOM below
# vdd, where a v2i copy in deep subthreshold leaves the matrix singular
DC_FROM, DC_MID, DC_TO, DC_STEP, DC_COARSE = 0.12, 0.40, 0.65, 0.004, 0.02
DC_HEADROOM = 0.05
MAX_STEP = 5e-12
START = 1.0e-9
RELEASE = 0.35e-9
SETTLE = 0.5e-9
RAMP = 50e-12
# a window that opens on a reference level far from lock shortens the next period (501 against 683 ps, tt),
# so the first two free periods after every injected edge are left out
SKIP = 2
DIRECT_RUNS_AT_ONCE = 2
INJECTED_LEVELS = []
FINE_RUNS = []
CLOSED_RUNS = []
SEGMENT_CODES = [16 * m for m in range(1, 16)]
BIT_CODES = [1, 2, 4, 8]
DAC_BASE_SWITCH = "Nbasesw"
DAC_SWITCHES = tuple(f"Nsw{bit}" for bit in range(4)) + tuple(f"Nsegsw{segment}" for segment in range(1, 16))
LOWEST, HIGHEST = 2.0e9, 4.0e9
BRANCH_CHECK_CODES = (0x7F, 0x80)
BRANCH_CHECK_LSB = 0.02


class BenchError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def vctrl_points():
    points = {"low": VCTRL_LOW, "mid": VCTRL_MID, "high": VCTRL_HIGH,
              "minus": VCTRL_MID - KVCO_STEP, "plus": VCTRL_MID + KVCO_STEP}
    for v in (VCTRL_LOW, VCTRL_MID, VCTRL_HIGH):
        points[f"gm{v:.2f}-"] = v - GM_STEP
        points[f"gm{v:.2f}+"] = v + GM_STEP
    return points


def deck_head(title, temp=None, env=None):
    header = env["header"] if env else os.environ["SIGNOFF_HEADER"]
    netlist = env["netlist"] if env else os.environ["SIGNOFF_NETLIST"]
    text = f"{title}\n.include {header}\n.include {netlist}\n"
    if temp is not None:
        text += f".temp {temp:g}\n"
    return text + "\nVdd vdd 0 {vdd}\nVdac dac_vdd 0 {vdd}\nIref dac_vdd iref 20u\n"


def ring_instance(isum_net, t_stop=None, divider=True):
    """The ring with the loop's neighbours: reference through refbuf, divider at N = 16, outbuf.

    Without t_stop the reference and the divider are held still for the .dc run.
    Without divider the divider stays in reset, so sel never opens.
    """
    if t_stop is None:
        reference, reset, enable = "0", "0", "0"
    else:
        reference = f"pwl({spice.reference_pwl(float(os.environ['SIGNOFF_VDD']), 1e-9, t_stop, T_REF, EDGE)})"
        reset = f"pwl(0 0 {RELEASE * 1e12 - 50:.0f}p 0 {RELEASE * 1e12:.0f}p {{vdd}})" if divider else "0"
        enable = "pwl(0 0 50p 0 80p {vdd})"
    return f""".option rshunt=1e10
Vref ref_src 0 {reference}
Rref ref_src ref_in {R_SOURCE}
Cref_in ref_in 0 {{10f*cscale}}
Xrefbuf ref_in ref_pfd ref_inj vdd 0 refbuf
Xring {isum_net} ref_inj ref_pfd sel sel_b en vbn ph1 ph2 ph3 ph4 ph5 refd vdd 0 ring
Ven en 0 {enable}
Xdiv ph1 ph3 ph5 n0 n1 n2 n3 n4 rst_b refd sel sel_b fb rpfd clr vdd 0 div
Vrst rst_b 0 {reset}
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {{vdd}}
Xoutbuf ph5 clk_out vdd 0 outbuf
Cload clk_out 0 {{20f*cscale}}
Cref_pfd ref_pfd 0 {{1f*wscale*cscale}}
Cref_inj ref_inj 0 {{1f*wscale*cscale}}
Cph1 ph1 0 {{0.5f*wscale*cscale}}
Cph3 ph3 0 {{0.5f*wscale*cscale}}
Cph5 ph5 0 {{0.5f*wscale*cscale}}
Crefd refd 0 {{1f*wscale*cscale}}
Csel sel 0 {{0.5f*wscale*cscale}}
Csel_b sel_b 0 {{0.5f*wscale*cscale}}
Cfb fb 0 {{1f*wscale*cscale}}
Crpfd rpfd 0 {{1f*wscale*cscale}}
Cclr clr 0 {{0.5f*wscale*cscale}}
Cvbn vbn 0 {{0.5f*wscale*cscale}}
"""


def sinks(bit_sources):
    return ("Vmeas isum isum_sink 0\nCisum isum_sink 0 {0.5f*wscale*cscale}\nCvctrl vctrl 0 {200f*cscale}\n"
            f"Xdac {' '.join(DAC_LINES)} iref isum_sink dac_vdd 0 dac\nXv2i vctrl isum_sink 0 v2i\n" + bit_sources)


def run_deck(name, text, t_stop=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / (name + ".cir")
    path.write_text(text)
    try:
        return spice.run(path, folder, tstop=t_stop)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from error


def transient_control(t_stop, vectors, name, step=MAX_STEP):
    return (f"\n.control\nset num_threads=1\noption method=trap\n"
            f"tran {step} {spice.on_grid(t_stop) * 1e12:.0f}p 0 {step}\n"
            "let tend = time[length(time)-1]\necho tran_end $&tend\n"
            f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")


def load_columns(name, count):
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    if not os.path.exists(path):
        raise BenchError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise BenchError(f"{name} has an unexpected shape {data.shape}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def crossings(time, wave, level, edge):
    above = wave - level
    if edge == "rise":
        index = np.where((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.where((above[:-1] >= 0) & (above[1:] < 0))[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def injection_cycles(ph1_rises, sel_falls, n, start, stop, skip=0, sel_rises=None):
    """First and last counted ph1 rise and the period count of every whole injection cycle in start to stop.

    The injected edge is the last ph1 rise before sel closes. The period
    that ends there is set by the reference, so a cycle counts the free
    periods from the injected edge to the last ring edge before the next
    injection, the first skip of them left out. With sel_rises the cycle
    ends before the next window opens, so a run need not reach the next
    injected edge.
    """
    ph1_rises = np.asarray(ph1_rises, dtype=float)
    sel_falls = np.asarray(sel_falls, dtype=float)
    injected = []
    for t in sel_falls:
        before = np.flatnonzero(ph1_rises <= t)
        if before.size:
            injected.append(before[-1])
    injected = sorted(set(injected))
    ends = []
    if sel_rises is None:
        ends = [(a, b - 1) for a, b in zip(injected[:-1], injected[1:])]
    else:
        sel_rises = np.asarray(sel_rises, dtype=float)
        for a in injected:
            later = sel_rises[sel_rises > ph1_rises[a]]
            if later.size:
                last = np.flatnonzero(ph1_rises < later[0])[-1]
                ends.append((a, last))
    cycles = [(a, b) for a, b in ends if ph1_rises[a] >= start and ph1_rises[b] <= stop]
    if not cycles:
        raise BenchError(f"no whole injection cycle between {start:.3e} and {stop:.3e} s")
    counts = sorted({int(b - a + 1) for a, b in cycles})
    if counts != [n]:
        raise BenchError(f"injection cycles of {counts} ring periods, not {n}")
    return [(ph1_rises[a + skip], ph1_rises[b], b - a - skip) for a, b in cycles]


def injection_frequency(ph1_rises, sel_falls, n, start, stop, skip=0, sel_rises=None):
    """Ring frequency over the whole injection cycles between start and stop, and the number of cycles used."""
    cycles = injection_cycles(ph1_rises, sel_falls, n, start, stop, skip, sel_rises)
    periods = sum(count for _, _, count in cycles)
    return periods / sum(last - first for first, last, _ in cycles), len(cycles)


def reference_period_frequency(ph1_rises, start, stop, first_edge=1e-9):
    """Ring frequency over the whole reference periods between start and stop, with sel closed."""
    k = np.ceil((start - first_edge) / T_REF)
    edges = first_edge + T_REF * np.arange(max(k, 0), np.floor((stop - first_edge) / T_REF) + 1)
    if edges.size < 2:
        raise BenchError(f"no whole reference period between {start:.3e} and {stop:.3e} s")
    inside = ph1_rises[(ph1_rises >= edges[0]) & (ph1_rises <= edges[-1])]
    if inside.size < 2:
        raise BenchError("no ring edges within the reference periods")
    return (inside.size - 1) / (inside[-1] - inside[0])


def window_mean(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise BenchError("empty averaging window")
    t, w = time[keep], wave[keep]
    return float(np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def dac_copy_codes():
    return [0] + BIT_CODES + SEGMENT_CODES


def superpose(base, bits, segments, code):
    """DAC current of code from copies at code 0, at each low bit alone and at each multiple of 16."""
    top = code >> 4
    total = np.array(segments[top - 1], dtype=float) if top else np.array(base, dtype=float)
    for b in range(4):
        if (code >> b) & 1:
            total = total + (np.asarray(bits[b]) - np.asarray(base))
    return total


def bias_point(load, sink):
    """Current where the ring's isum load meets the sinks, both sampled on one rising isum voltage axis."""
    excess = np.asarray(load) - np.asarray(sink)
    cross = np.where((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if len(cross) != 1:
        raise BenchError(f"{len(cross)} isum bias points where one is needed")
    i = cross[0]
    share = excess[i] / (excess[i] - excess[i + 1])
    return load[i] + share * (load[i + 1] - load[i]), i + share


def sweep_top(vdd):
    """Top of the isum sweeps, on the coarse grid from DC_MID."""
    steps = np.floor((min(DC_TO, vdd - DC_HEADROOM) - DC_MID) / DC_COARSE + 1e-6)
    if steps < 1:
        raise BenchError(f"no isum sweep above {DC_MID} V at a supply of {vdd} V")
    return DC_MID + DC_COARSE * steps


def split_sweep(step, name, probes, vdd):
    """Control lines of one isum sweep from DC_MID up and from DC_MID down, each to its own file."""
    return (f"dc Vsweep {DC_MID} {sweep_top(vdd):.4f} {step}\nwrdata {name}_up.txt {probes}\n"
            f"dc Vsweep {DC_MID} {DC_FROM} {-step}\nwrdata {name}_down.txt {probes}\n")


def read_split(name, columns, step, vdd):
    """Both halves of a split sweep joined on a rising isum axis; a half that stopped short fails."""
    up, down = read_dc(f"{name}_up.txt", columns, rising=True), read_dc(f"{name}_down.txt", columns, rising=False)
    for half, end in ((up, sweep_top(vdd)), (down, DC_FROM)):
        count = int(round(abs(end - DC_MID) / step)) + 1
        if half.shape[0] != count or abs(half[0, 0] - DC_MID) > 1e-6:
            raise BenchError(f"{name}: a half sweep has {half.shape[0]} points from {half[0, 0]:.4f} V, "
                             f"{count} from {DC_MID} V expected")
    return np.vstack([down[:0:-1], up])


def dc_currents():
    """Every code's isum at every control voltage, from superposition solved against the ring's isum load.

    The ring's load and the V-to-I copies are swept in one deck and the DAC alone in another, where
    one copy is stepped through the superposition codes by alter, each on a coarser isum grid. The
    operating point of the DAC beside the ring fails from scratch at ss and -40 C, and the ring's
    devices would be evaluated for nothing in every DAC sweep.
    """
    vctrls = vctrl_points()
    codes = dac_copy_codes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = deck_head("isum load and v2i currents against the isum voltage") + ring_instance("isum_ring")
    text += "Vsweep isum 0 0.4\nVring isum isum_ring 0\n"
    probes = ["i(Vring)"]
    for index, vctrl in enumerate(vctrls.values()):
        text += f"Vc{index} vctrl{index} 0 {vctrl}\nVv2i{index} isum v2i{index} 0\nXv2i{index} vctrl{index} v2i{index} 0 v2i\n"
        probes.append(f"i(Vv2i{index})")
    text += "\n.control\nset num_threads=1\nset wr_singlescale\n"
    text += split_sweep(DC_STEP, "isum_dc", " ".join(probes), vdd) + ".endc\n.end\n"
    run_deck("ring_dc", text)

    text = deck_head("dac sink current against the isum voltage") + "Vsweep isum 0 0.4\nVdacm isum sink 0\n"
    text += "".join(f"V{line} {line} 0 0\n" for line in DAC_LINES)
    text += f"Xdac {' '.join(DAC_LINES)} iref sink dac_vdd 0 dac\n"
    text += "\n.control\nset num_threads=1\nset wr_singlescale\n" + split_sweep(DC_STEP, "dac_0", "i(Vdacm)", vdd)
    for code in codes[1:]:
        text += "".join(f"alter v{line} = {vdd * level:g}\n" for line, level in zip(DAC_LINES, dac_levels(code)))
        text += split_sweep(DC_COARSE, f"dac_{code}", "i(Vdacm)", vdd)
    run_deck("dac_dc", text + ".endc\n.end\n")

    data = read_split("isum_dc", 1 + len(probes), DC_STEP, vdd)
    voltage, load = data[:, 0], -data[:, 1]
    base = read_split("dac_0", 2, DC_STEP, vdd)
    if not np.allclose(base[:, 0], voltage, atol=1e-6):
        raise BenchError("the dac's sweep and the ring's load are on different isum grids")
    copies = [base[:, 1]]
    for code in codes[1:]:
        coarse = read_split(f"dac_{code}", 2, DC_COARSE, vdd)
        copies.append(np.interp(voltage, coarse[:, 0], coarse[:, 1]))
    base, bits, segments = copies[0], copies[1:5], copies[5:]
    dac = [superpose(base, bits, segments, code) for code in range(256)]
    currents, voltages, v2i = {}, {}, {}
    for index, tag in enumerate(vctrls):
        v2i[tag] = data[:, 2 + index]
        solved = [bias_point(load, dac[code] + v2i[tag]) for code in range(256)]
        currents[tag] = np.array([current for current, _ in solved])
        voltages[tag] = np.interp([position for _, position in solved], np.arange(len(voltage)), voltage)
    return {"currents": currents, "voltages": voltages, "v2i": v2i, "voltage": voltage, "vctrls": vctrls,
            "load": load}


def read_dc(name, columns, rising=True):
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    if not os.path.exists(path):
        raise BenchError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    steps = np.diff(data[:, 0]) if data.shape[0] > 1 else np.zeros(1)
    if data.shape[1] != columns or data.shape[0] < 3 or np.any(steps <= 0 if rising else steps >= 0):
        raise BenchError(f"{name} has an unexpected shape {data.shape}")
    return data


def level_hold(current):
    # a low guess of the frequency from isum; of the two cycles, one can wait a whole reference period for its edge
    guess = max(0.8e9, 0.92 * (4.3e6 * current * 1e6 - 0.15e9))
    return SETTLE + 2.05 * (N / guess + T_REF / 2)


def frequency_sweep(lowest, highest, divider=True, step=MAX_STEP, count=SWEEP_POINTS, part=""):
    # an ideal staircase stands in for the dac here, so each level costs little; the direct runs check it
    levels = np.linspace(lowest, highest, count)
    hold = [level_hold(level) for level in levels]
    hold[0] += START
    points, t = [], 0.0
    for level, length in zip(levels, hold):
        points += [(t, level), (t + length - RAMP, level)]
        t += length
    t = spice.on_grid(t)
    name = "sweep" + part + ("" if divider else "_closed")
    name += "" if step == MAX_STEP else "_fine"
    pwl = " ".join(f"{spice.on_grid(a) * 1e12:.0f}p {b:.5e}" for a, b in points)
    text = deck_head("ring frequency against isum") + ring_instance("isum", t, divider) + \
        "Vmeas isum isum_sink 0\nCisum isum_sink 0 {0.5f*wscale*cscale}\n" \
        f"Isweep isum_sink 0 pwl({pwl})\n" + \
        transient_control(t, ["v(ph1)", "v(sel)", "i(Vmeas)", "v(vdd)"], name, step)

    # every rerun writes its own files, so the stopped run's log is kept
    try:
        run_deck("ring_" + name, text, t)
    except BenchError as error:
        if not divider:
            raise
        if step == MAX_STEP:
            progress(f"the sweep with injection stopped ({error}); it is run again at half the step cap")
            FINE_RUNS.append("ring_" + name)
            return frequency_sweep(lowest, highest, divider, step / 2, count, part)
        progress(f"the sweep with injection stopped ({error}); it is run again with sel closed, "
                 "and the ring bench fails")
        CLOSED_RUNS.append("ring_" + name)
        return frequency_sweep(lowest, highest, divider=False, count=count, part=part)
    time, (ph1, sel, imeas, vdd) = load_columns(name + ".txt", 4)
    level = 0.5 * float(np.median(vdd))
    rises, falls = crossings(time, ph1, level, "rise"), crossings(time, sel, level, "fall")
    opens = crossings(time, sel, level, "rise")
    table, start = [], 0.0
    for index, length in enumerate(hold):
        stop = start + length - RAMP
        first = start + SETTLE + (START if index == 0 else 0)
        if divider and np.any((opens >= first) & (opens <= stop)):
            f, _ = injection_frequency(rises, falls, N, first, stop, SKIP, opens)
        else:
            f = reference_period_frequency(rises, first, stop)
            progress(f"sweep level {index}: no sel window, so the frequency is taken over whole reference "
                     "periods without injection")
        INJECTED_LEVELS.append(int(divider and np.any((opens >= first) & (opens <= stop))))
        table.append((window_mean(time, imeas, first, stop), f))
        start += length
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) <= 0):
        raise BenchError("ring frequency is not monotonic in isum")
    return table


def pchip_slopes(x, y):
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slopes[0], slopes[-1] = delta[0], delta[-1]
    return slopes


def frequency_of(table, current):
    scalar = np.ndim(current) == 0
    current = np.atleast_1d(np.asarray(current, dtype=float))
    x, y = table[:, 0], table[:, 1]
    if np.any(current < x[0]) or np.any(current > x[-1]):
        raise BenchError("a code's current is outside the swept isum range")
    slopes = pchip_slopes(x, y)
    k = np.clip(np.searchsorted(x, current) - 1, 0, len(x) - 2)
    h = x[k + 1] - x[k]
    s = (current - x[k]) / h
    h00, h10 = 2 * s ** 3 - 3 * s ** 2 + 1, s ** 3 - 2 * s ** 2 + s
    h01, h11 = -2 * s ** 3 + 3 * s ** 2, s ** 3 - s ** 2
    f = h00 * y[k] + h10 * h * slopes[k] + h01 * y[k + 1] + h11 * h * slopes[k + 1]
    return float(f[0]) if scalar else f


def direct_run(name, code, vctrl, guess, temp=None, divider=True, step=MAX_STEP):
    """One transient of ring, dac and v2i from its own operating point, so no dac node starts off its bias.

    The reference and the divider run as in the sweep, and the frequency
    is counted the same way, over the injection cycle from the first
    injected edge to the opening of the second window. The run ends just
    after that opening, because the dac's devices make these the costliest
    transients of the bench.
    """
    # a window that opens on a high reference waits for the next rising edge, up to a whole period
    length = spice.on_grid(RELEASE + 2 * N / (0.97 * guess) + T_REF + 0.3e-9)
    bits = "".join(f"V{line} {line} 0 {{{level}*vdd}}\n" for line, level in zip(DAC_LINES, dac_levels(code)))
    text = deck_head(f"ring, dac and v2i at code {code} and {vctrl} V", temp) + ring_instance("isum", length, divider) + \
        sinks(bits) + f"Vctrl vctrl 0 {vctrl}\n" + \
        transient_control(length, ["v(ph1)", "v(sel)", "i(Vmeas)", "i(Vdd)", "v(vdd)", "v(vbn)"], name, step)
    try:
        run_deck(name, text, length)
    except BenchError as error:
        if not divider:
            raise
        if step == MAX_STEP:
            progress(f"{name} stopped ({error}); it is run again at half the step cap")
            FINE_RUNS.append(name)
            return direct_run(name + "_fine", code, vctrl, guess, temp, divider, step / 2)
        progress(f"{name} stopped ({error}); it is run again with sel closed, and the ring bench fails")
        CLOSED_RUNS.append(name)
        return direct_run(name + "_closed", code, vctrl, guess, temp, divider=False)
    time, (ph1, sel, imeas, isupply, vdd, vbn) = load_columns(f"{name}.txt", 6)
    level = 0.5 * float(np.median(vdd))
    rises = crossings(time, ph1, level, "rise")
    if divider:
        opens, closes = crossings(time, sel, level, "rise"), crossings(time, sel, level, "fall")
        f, _ = injection_frequency(rises, closes, N, 0.0, time[-1], SKIP, opens)
        cycles = injection_cycles(rises, closes, N, 0.0, time[-1], SKIP, opens)
        first, last = cycles[0][0], cycles[-1][1]
    else:
        f, first, last = free_frequency(rises, [np.inf])
    return dict(f=f, isum=window_mean(time, imeas, first, last),
                power=-window_mean(time, isupply, first, last) * 2 * level,
                vbn=window_mean(time, vbn, first, last))


def free_frequency(ph1_rises, sel_rises, skip=2, least=8):
    """Frequency of the free periods from the ring's start to the first sel window, the first skip left out."""
    ph1_rises = np.asarray(ph1_rises, dtype=float)
    if len(sel_rises) == 0:
        raise BenchError("the divider never opened sel")
    edges = ph1_rises[ph1_rises < sel_rises[0]][skip:]
    if edges.size < least + 1:
        raise BenchError(f"{max(edges.size - 1, 0)} free periods before sel opened, {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0]), edges[0], edges[-1]


def band_pairs(f_low, f_high, lowest=LOWEST, highest=HIGHEST):
    """Overlap of every adjacent pair of bands touching lowest to highest, in % of the band step, by lower code.

    A pair whose upper band starts at or below the lower one is a DAC step
    of the wrong sign. Its figure is that step against the median step,
    which is zero or negative, so it always misses. An infinite frequency
    stands for a band beyond the swept table, and a pair that needs one fails.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if np.any(np.isnan(f_low)) or np.any(np.isnan(f_high)):
        raise BenchError("a band without a frequency")
    with np.errstate(invalid="ignore"):
        steps = np.diff(f_low)
    rising = steps[(steps > 0) & np.isfinite(steps)]
    if rising.size == 0:
        raise BenchError("no band starts above the one before it")
    typical = float(np.median(rising))
    pairs = {}
    for k in range(len(f_low) - 1):
        if not any(f_high[j] >= lowest and f_low[j] <= highest for j in (k, k + 1)):
            continue
        if not np.all(np.isfinite([f_low[k], f_low[k + 1], f_high[k]])):
            raise BenchError(f"bands {k} and {k + 1} touch {lowest / 1e9:.1f} to {highest / 1e9:.1f} GHz, "
                             "but one lies beyond the swept isum range")
        step = steps[k]
        if step <= 0:
            progress(f"band {k + 1} starts {-step / 1e6:.2f} MHz below band {k}: a step of the wrong sign")
            pairs[k] = step / typical * 100
        else:
            pairs[k] = (f_high[k] - f_low[k + 1]) / step * 100
    if not pairs:
        raise BenchError(f"no band touches {lowest / 1e9:.1f} to {highest / 1e9:.1f} GHz")
    return pairs


def band_overlap(f_low, f_high, lowest=LOWEST, highest=HIGHEST):
    """Least overlap of adjacent bands touching lowest to highest, in % of the band step."""
    return min(band_pairs(f_low, f_high, lowest, highest).values())


def nonmonotonic_steps(f_low, f_high, lowest=LOWEST, highest=HIGHEST):
    """Adjacent pairs touching lowest to highest whose upper band starts at or below the lower one."""
    f_low = np.asarray(f_low, dtype=float)
    return sum(1 for k in band_pairs(f_low, f_high, lowest, highest) if f_low[k + 1] <= f_low[k])


def mapped_frequency(table, current, lowest=LOWEST, highest=HIGHEST):
    """frequency_of for every current, with those beyond the table at minus or plus infinity.

    A current below the table stands for a band under lowest only while the
    table starts below lowest, and one above it likewise, so otherwise it fails.
    """
    current = np.asarray(current, dtype=float)
    f = np.empty(current.shape)
    below, above = current < table[0, 0], current > table[-1, 0]
    inside = ~(below | above)
    if (np.any(below) and table[0, 1] >= lowest) or (np.any(above) and table[-1, 1] <= highest):
        raise BenchError("a code's current lies beyond a swept table that does not span the band range")
    f[inside] = frequency_of(table, current[inside]) if np.any(inside) else []
    f[below], f[above] = -np.inf, np.inf
    return f


def dac_current(base, on, off, code):
    """DAC current of code from the base branch and each line's branch with the line high (on) and low (off)."""
    total = np.array(base, dtype=float)
    for branch, level in enumerate(dac_levels(code)):
        total = total + np.asarray(on[branch] if level else off[branch], dtype=float)
    return total


def carry_steps(current):
    """Current step at every carry into the top four bits, in median steps, by lower code."""
    current = np.asarray(current, dtype=float)
    steps = np.diff(current)
    lsb = float(np.median(steps))
    if lsb <= 0:
        raise BenchError("the DAC's median step does not rise")
    return {k: steps[k] / lsb for k in range(15, len(current) - 1, 16)}


def prepare():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    try:
        spice.write_spiceinit(os.environ["SIGNOFF_DIR"])
    except spice.SimulationError as error:
        raise BenchError(str(error)) from error


def sweep_span(currents):
    lowest = min(currents[tag].min() for tag in currents)
    highest = max(currents[tag].max() for tag in currents)
    return 0.97 * lowest, 1.03 * highest


def bands():
    """Frequency of every code at the lock-window ends and centre, from dc currents and the isum sweep."""
    dc = dc_currents()
    currents = dc["currents"]
    progress(f"dc: isum {currents['low'][0] * 1e6:.1f} to {currents['high'][255] * 1e6:.1f} uA")
    table = frequency_sweep(*sweep_span(currents))
    for current, f in table:
        progress(f"sweep: isum {current * 1e6:7.1f} uA  f {f / 1e9:.4f} GHz")
    return dc, table


def centre_code(currents, table, target):
    """The code whose band centre between the lock-window ends is nearest target; target must lie in it."""
    f_low = frequency_of(table, currents["low"])
    f_high = frequency_of(table, currents["high"])
    centre = 0.5 * (f_low + f_high)
    code = int(np.argmin(np.abs(centre - target)))
    if abs(centre[code] - target) > 0.5 * (f_high[code] - f_low[code]):
        raise BenchError(f"no band centres near {target / 1e9:.2f} GHz")
    return code


def window_code(currents, table, tag, target):
    """The code that puts target nearest the control voltage named by tag."""
    f = frequency_of(table, currents[tag])
    return int(np.argmin(np.abs(f - target)))


def gain_at(dc, table, vctrl, target):
    """gm of the V-to-I and ring gain at vctrl, on the code that puts target there."""
    currents = dc["currents"]
    tag = {VCTRL_LOW: "low", VCTRL_MID: "mid", VCTRL_HIGH: "high"}[vctrl]
    code = window_code(currents, table, tag, target)
    down, up = currents[f"gm{vctrl:.2f}-"][code], currents[f"gm{vctrl:.2f}+"][code]
    gm = (up - down) / (2 * GM_STEP)
    kvco = (frequency_of(table, up) - frequency_of(table, down)) / (2 * GM_STEP)
    return {"code": code, "gm": gm, "kvco": kvco, "f": frequency_of(table, currents[tag][code]),
            "visum": float(dc["voltages"][tag][code])}


def band_in(currents, table, target):
    """The code whose band centres target, the vctrl that gives target there, and the gain at that point.

    Only codes whose currents at every control voltage lie inside the swept table take part, so a
    table that covers part of the codes serves.
    """
    tags = ("low", "minus", "mid", "plus", "high")
    vctrls = np.array([VCTRL_LOW, VCTRL_MID - KVCO_STEP, VCTRL_MID, VCTRL_MID + KVCO_STEP, VCTRL_HIGH])
    inside = np.flatnonzero(np.all([(currents[tag] >= table[0, 0]) & (currents[tag] <= table[-1, 0])
                                    for tag in tags], axis=0))
    if inside.size == 0:
        raise BenchError("no code's currents lie inside the swept isum range")
    shown = {tag: currents[tag][inside] for tag in ("low", "high")}
    code = int(inside[centre_code(shown, table, target)])
    f = np.array([frequency_of(table, currents[tag][code]) for tag in tags])
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"code {code}: frequency does not rise with vctrl")
    vctrl = float(np.interp(target, f, vctrls))
    gain = float(np.interp(vctrl, 0.5 * (vctrls[1:] + vctrls[:-1]), np.diff(f) / np.diff(vctrls)))
    return {"code": code, "vctrl": vctrl, "kvco": gain, "f_low": float(f[0]), "f_high": float(f[-1])}


def band_for(target, upper=UPPER_POINTS):
    """band_in from the dc currents and those levels of the ring bench's sweep that reach target."""
    return band_in(*band_table(target, upper), target)


def band_table(target, upper=UPPER_POINTS):
    """Every code's currents and the frequency table of the ring bench's sweep over the levels that reach target.

    The top upper levels are swept first, and the lower ones only when the lowest of those is not
    clearly below target. The levels are the ring bench's own, so the two benches interpolate alike.
    """
    prepare()
    dc = dc_currents()
    currents = dc["currents"]
    levels = np.linspace(*sweep_span(currents), SWEEP_POINTS)
    table = frequency_sweep(levels[-upper], levels[-1], count=upper)
    if table[0, 1] > LOWER_SWEEP_SHARE * target:
        lower = frequency_sweep(levels[0], levels[-upper], count=SWEEP_POINTS - upper + 1, part="_lower")
        table = np.vstack([lower[:-1], table])
        if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) <= 0):
            raise BenchError("ring frequency is not monotonic in isum over the two sweeps")
    for current, f in table:
        progress(f"sweep: isum {current * 1e6:7.1f} uA  f {f / 1e9:.4f} GHz")
    if CLOSED_RUNS:
        raise BenchError(f"the sweep ran with sel closed ({', '.join(CLOSED_RUNS)}), so it gives no injected band")
    return currents, table


def dac_branches(name, voltage, env=None):
    """Each DAC branch's current with its line high and low, and the V-to-I's at both window ends.

    Every branch is read at its switch, so one sweep with all lines high and one
    with all lines low give every code of one DAC by superposition, mismatch and
    all. The isum grid is the ring load's own. The check codes are also swept
    whole, against the superposition.
    """
    switches = [DAC_BASE_SWITCH, *DAC_SWITCHES]
    probes = [f"@n.xdac.{switch.lower()}[ids]" for switch in switches]
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = deck_head("dac branch and v2i currents against the isum voltage", env=env)

    # a step is 0.3 % of the top code's current, so reltol must sit far below the default 1e-3
    text += ".option rshunt=1e10 reltol=1e-6\n"
    text += f"Vsweep isum 0 0.4\nVv2i isum v2i 0\nVctrl vctrl 0 {VCTRL_LOW}\n"
    text += f"Xdac {' '.join(DAC_LINES)} iref isum dac_vdd 0 dac\nXv2i vctrl v2i 0 v2i\n"
    text += "".join(f"V{line} {line} 0 {{vdd}}\n" for line in DAC_LINES)
    text += "\n.control\nset num_threads=1\nset wr_singlescale\n"
    text += f"save i(Vsweep) i(Vv2i) {' '.join(probes)}\n"
    text += split_sweep(DC_STEP, f"{name}_on", f"i(Vsweep) i(Vv2i) {' '.join(probes)}", vdd)
    text += f"alter Vctrl = {VCTRL_HIGH}\n" + split_sweep(DC_STEP, f"{name}_high", "i(Vv2i)", vdd)
    text += "".join(f"alter V{line} = 0\n" for line in DAC_LINES)
    text += split_sweep(DC_STEP, f"{name}_off", " ".join(probes), vdd)
    for code in BRANCH_CHECK_CODES:
        text += "".join(f"alter V{line} = {vdd * level:g}\n" for line, level in zip(DAC_LINES, dac_levels(code)))
        text += split_sweep(DC_STEP, f"{name}_code{code}", "i(Vsweep)", vdd)
    run_deck(name, text + ".endc\n.end\n")

    on = read_split(f"{name}_on", 1 + 2 + len(probes), DC_STEP, vdd)
    high = read_split(f"{name}_high", 2, DC_STEP, vdd)
    off = read_split(f"{name}_off", 1 + len(probes), DC_STEP, vdd)
    whole = [read_split(f"{name}_code{code}", 2, DC_STEP, vdd) for code in BRANCH_CHECK_CODES]
    for data in (on, high, off, *whole):
        if data.shape[0] != len(voltage) or not np.allclose(data[:, 0], voltage, atol=1e-6):
            raise BenchError(f"{name}: {data.shape[0]} isum points where the ring's load has {len(voltage)}")
    branches = {"base": on[:, 3], "on": on[:, 4:].T, "off": off[:, 2:].T,
                "v2i": {"low": on[:, 2], "high": high[:, 1]}}

    # superposition against the whole check codes, in units of a sixteenth of the mean segment
    lsb = float(np.mean(branches["on"][4:])) / 16
    branches["check_lsb"] = max(
        float(np.max(np.abs(dac_current(branches["base"], branches["on"], branches["off"], code)
                            + branches["v2i"]["high"] + data[:, 1]))) / lsb
        for code, data in zip(BRANCH_CHECK_CODES, whole))
    return branches


def branch_currents(branches, load):
    """isum of every code at both window ends from one DAC's branches, solved against the ring's load."""
    dac = [dac_current(branches["base"], branches["on"], branches["off"], code) for code in range(256)]
    return {tag: np.array([bias_point(load, dac[code] + branches["v2i"][tag])[0] for code in range(256)])
            for tag in ("low", "high")}


def mismatch_bands(dc, table):
    """Least band overlap and most falling band steps over the mismatch seeds.

    Each seed reruns only the DAC and the V-to-I in .dc, and its currents are
    mapped to frequency through the ring's table without mismatch, so the ring's
    own mismatch is not in these figures.
    """
    cells = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    folder = os.environ["SIGNOFF_DIR"]

    def seeded(seed):
        try:
            env = mismatch.write(cells, folder, seed)
        except (spice.SimulationError, ValueError) as error:
            raise BenchError(f"seed {seed}: {error}") from error
        return dac_branches(f"dac_branches_seed{seed}", dc["voltage"], env)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=DIRECT_RUNS_AT_ONCE) as pool:
        runs = list(pool.map(seeded, mismatch.SEEDS))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    progress(f"mismatch: {mismatch.SIGMA_V * 1e3:.0f} mV per root fin on every DAC and V-to-I device, "
             f"seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}, {seconds:.1f} s of ngspice CPU "
             f"at a load of {os.getloadavg()[0]:.1f}; the ring runs without mismatch")
    check = max(branches["check_lsb"] for branches in runs)
    print(f"check: DAC branches against whole codes {', '.join(f'0x{code:02X}' for code in BRANCH_CHECK_CODES)} "
          f"under mismatch, worst {check:.4f} of a step (limit {BRANCH_CHECK_LSB})")
    if check > BRANCH_CHECK_LSB:
        raise BenchError(f"the DAC's branches miss its whole codes by {check:.4f} of a step")
    overlaps, falling = [], []
    for seed, branches in zip(mismatch.SEEDS, runs):
        currents = branch_currents(branches, dc["load"])
        f_low, f_high = mapped_frequency(table, currents["low"]), mapped_frequency(table, currents["high"])
        pairs = band_pairs(f_low, f_high)
        worst = min(pairs, key=pairs.get)
        overlaps.append(pairs[worst])
        falling.append(nonmonotonic_steps(f_low, f_high))
        carries = carry_steps(currents["low"])
        carry = min(carries, key=carries.get)
        progress(f"seed {seed}: least overlap {pairs[worst]:.2f} % at 0x{worst:02X} to 0x{worst + 1:02X}, "
                 f"{falling[-1]} band steps that do not rise, least carry step {carries[carry]:+.2f} LSB "
                 f"at 0x{carry:02X} to 0x{carry + 1:02X}")
    return min(overlaps), max(falling)


def main():
    prepare()
    dc, table = bands()
    currents = dc["currents"]
    f_low = frequency_of(table, currents["low"])
    f_mid = frequency_of(table, currents["mid"])
    f_high = frequency_of(table, currents["high"])
    code_4ghz = centre_code(currents, table, 4.0e9)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "bands.csv"), "w") as handle:
        handle.write("code,f_low_hz,f_mid_hz,f_high_hz\n")
        for code in range(256):
            handle.write(f"{code},{f_low[code]:.6e},{f_mid[code]:.6e},{f_high[code]:.6e}\n")

    # direct transients at the check codes, and the tempco at the 4.0 GHz code with vctrl held
    temp = float(os.environ["SIGNOFF_TEMP"])
    jobs = [(f"ring_direct{index}", code, VCTRL_MID, f_mid[code]) for index, code in enumerate(CHECK_CODES)]
    jobs += [(name, code_4ghz, VCTRL_MID, 0.9 * f_mid[code_4ghz], temp + sign * TEMP_STEP)
             for name, sign in (("ring_cold", -1), ("ring_hot", 1))]
    with ThreadPoolExecutor(max_workers=DIRECT_RUNS_AT_ONCE) as pool:
        results = [run.result() for run in [pool.submit(direct_run, *job) for job in jobs]]
    worst = 0.0
    for code, result in zip(CHECK_CODES, results):
        error = (f_mid[code] / result["f"] - 1) * 100
        current_error = (currents["mid"][code] / result["isum"] - 1) * 100
        progress(f"code 0x{code:02X}: direct {result['f'] / 1e9:.4f} GHz, from sweep {f_mid[code] / 1e9:.4f} GHz "
                 f"({error:+.3f} %), isum running {result['isum'] * 1e6:.1f} uA against dc ({current_error:+.3f} %)")
        worst = max(worst, abs(error))

    cold, hot = results[-2:]
    tempco = (hot["f"] - cold["f"]) / (2 * TEMP_STEP)
    progress(f"code 0x{code_4ghz:02X} at {VCTRL_MID:.2f} V: {cold['f'] / 1e9:.4f} GHz at {temp - TEMP_STEP:g} C, "
             f"{hot['f'] / 1e9:.4f} GHz at {temp + TEMP_STEP:g} C, ring and dac power "
             f"{cold['power'] * 1e3:.3f} and {hot['power'] * 1e3:.3f} mW")

    # gain and fine range at both window ends
    gains = {v: gain_at(dc, table, v, 4.0e9) for v in (VCTRL_LOW, VCTRL_MID, VCTRL_HIGH)}
    for v, g in gains.items():
        progress(f"4.0 GHz at {v:.2f} V: code 0x{g['code']:02X} ({g['f'] / 1e9:.4f} GHz), isum at {g['visum']:.3f} V, "
                 f"V-to-I gm {g['gm'] * 1e6:.1f} uS, gain {g['kvco'] / 1e6:.0f} MHz/V")
    gm = np.array([g["gm"] for g in gains.values()])
    gm_spread = (gm.max() - gm.min()) / (gm.max() + gm.min()) * 100
    step_codes = slice(max(code_4ghz - 8, 0), min(code_4ghz + 8, 255) + 1)
    band_step = float(np.mean(np.diff(f_mid[step_codes])))
    fine_steps = (f_high[code_4ghz] - f_low[code_4ghz]) / band_step
    touching = [k for k in range(256) if f_high[k] >= 2.0e9 and f_low[k] <= 4.0e9]
    local_steps = np.array([(f_high[k] - f_low[k]) / np.mean(np.diff(f_mid[max(k - 8, 0):min(k + 8, 255) + 1]))
                            for k in touching])
    progress(f"band step near 4.0 GHz {band_step / 1e6:.2f} MHz; V-to-I over {VCTRL_LOW:.2f} to {VCTRL_HIGH:.2f} V "
             f"{(currents['high'][code_4ghz] - currents['low'][code_4ghz]) * 1e6:.1f} uA")

    print(f"check: worst disagreement of sweep and direct runs {worst:.3f} % over {len(CHECK_CODES)} codes "
          f"(limit {CHECK_LIMIT_PCT} %)")
    print(f"fmin_ghz = {f_low[0] / 1e9:.4f}")
    print(f"fmax_ghz = {f_high[255] / 1e9:.4f}")
    print(f"overlap_pct = {band_overlap(f_low, f_high):.2f}")
    print(f"code_4ghz = {code_4ghz}")
    print(f"kvco_030_mhz_per_v = {gains[VCTRL_LOW]['kvco'] / 1e6:.1f}")
    print(f"kvco_040_mhz_per_v = {gains[VCTRL_MID]['kvco'] / 1e6:.1f}")
    print(f"kvco_050_mhz_per_v = {gains[VCTRL_HIGH]['kvco'] / 1e6:.1f}")
    for v, g in gains.items():
        print(f"gm_{int(round(v * 100)):03d}_us = {g['gm'] * 1e6:.2f}")
    print(f"gm_spread_pct = {gm_spread:.2f}")
    print(f"fine_range_steps = {fine_steps:.2f}")
    print(f"fine_range_steps_least = {local_steps.min():.2f}")
    print(f"sweep_levels_injected = {sum(INJECTED_LEVELS)}")
    print(f"runs_at_half_step = {len(FINE_RUNS)}")
    print(f"runs_with_sel_closed = {len(CLOSED_RUNS)}")
    print(f"tempco_4ghz_mhz_per_c = {tempco / 1e6:.3f}")
    print(f"tempco_4ghz_ppm_per_c = {tempco / f_mid[code_4ghz] * 1e6:.1f}")
    failed = 0
    try:
        overlap_mc, falling = mismatch_bands(dc, table)
        print(f"overlap_mc_pct = {overlap_mc:.2f}")
        print(f"nonmonotonic_steps = {falling}")
    except BenchError as error:
        progress(f"band overlap under mismatch: {error}")
        failed = 1
    if worst > CHECK_LIMIT_PCT:
        progress(f"sweep and direct runs disagree by {worst:.3f} %, over {CHECK_LIMIT_PCT} %")
        failed = 1
    if CLOSED_RUNS:
        progress(f"stopped with injection and run again with sel closed: {', '.join(CLOSED_RUNS)}")
        failed = 1
    return failed
