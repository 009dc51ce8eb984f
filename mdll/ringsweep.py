import os
import subprocess
import sys

import numpy as np

CHECK_CODES = [0x00, 0x3F, 0x40, 0x7F, 0x80, 0xBF, 0xC0, 0xFF]
CHECK_LIMIT_PCT = 0.5
VCTRL_LOW, VCTRL_MID, VCTRL_HIGH = 0.30, 0.40, 0.50
KVCO_STEP = 0.05
SWEEP_POINTS = 9
MAX_STEP = 2e-12
PERIODS = 10
START = 0.4e-9
SETTLE = 0.3e-9
RAMP = 50e-12


class BenchError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def deck_head(title):
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n\n"
            "Vdd vdd 0 {vdd}\nVdac dac_vdd 0 {vdd}\nIref dac_vdd iref 20u\n")


def ring_instance(isum_net):
    # the divider and the output buffer load the phases as in the top level, with the divider held in reset
    # so sel stays closed; the divider's dynamic nodes need rshunt for an operating point at ff
    return f""".option rshunt=1e10
Xring {isum_net} ref_inj ref_pfd sel sel_b en vbn ph1 ph2 ph3 ph4 ph5 refd vdd 0 ring
Vri ref_inj 0 0
Vrp ref_pfd 0 0
Ven en 0 pwl(0 0 50p 0 80p {{vdd}})
Xdiv ph1 ph3 ph5 n0 n1 n2 n3 n4 rst_b refd sel sel_b fb rpfd clr vdd 0 div
Vrst rst_b 0 0
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {{vdd}}
Xoutbuf ph5 clk_out vdd 0 outbuf
Cload clk_out 0 {{20f*cscale}}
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
            "Xdac b0 b1 b2 b3 b4 b5 b6 b7 iref isum_sink dac_vdd 0 dac\nXv2i vctrl isum_sink 0 v2i\n" + bit_sources)


def run_deck(name, text):
    path = os.path.join(os.environ["SIGNOFF_DIR"], name + ".cir")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(os.environ["SIGNOFF_DIR"], name + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=os.environ["SIGNOFF_DIR"],
                            capture_output=True, text=True)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}")
    for marker in ("Error", "error:", "aborted", "Timestep too small", "simulation(s) aborted"):
        if marker in output:
            raise BenchError(f"{name}: '{marker}' in the ngspice log")
    return output


def load_columns(name, count):
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    if not os.path.exists(path):
        raise BenchError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise BenchError(f"{name} has an unexpected shape {data.shape}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def rising_crossings(time, wave, level):
    above = wave - level
    index = np.where((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_frequency(time, wave, level, start, stop):
    crossings = rising_crossings(time, wave, level)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < PERIODS + 1:
        raise BenchError(f"only {len(crossings)} edges between {start:.3e} and {stop:.3e} s")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), crossings[0], crossings[-1]


def window_mean(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise BenchError("empty averaging window")
    t, w = time[keep], wave[keep]
    return float(np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def picoseconds(t):
    # pwl corners off the time step grid make ngspice stop with a time step too small
    return 10 * int(round(t * 1e11))


def bit_levels(code):
    return [(code >> b) & 1 for b in range(8)]


def dc_currents():
    # every code from superposition of single-bit dac copies, solved against the ring's own isum load
    vctrls = {"low": VCTRL_LOW, "mid": VCTRL_MID, "high": VCTRL_HIGH,
              "minus": VCTRL_MID - KVCO_STEP, "plus": VCTRL_MID + KVCO_STEP}
    text = deck_head("isum load and sink currents against the isum voltage")
    text += ring_instance("isum_ring").replace("Ven en 0 pwl(0 0 50p 0 80p {vdd})", "Ven en 0 0")
    text += "Vsweep isum 0 0.4\nVring isum isum_ring 0\n"
    probes = ["i(Vring)"]
    for copy in range(9):
        levels = ["0"] * 8
        if copy < 8:
            levels[copy] = "{vdd}"
        pins = " ".join(f"bits{copy}_{b}" for b in range(8))
        text += "".join(f"Vbit{copy}_{b} bits{copy}_{b} 0 {levels[b]}\n" for b in range(8))
        text += f"Iref{copy} dac_vdd iref{copy} 20u\nVdac{copy} isum sink{copy} 0\n"
        text += f"Xdac{copy} {pins} iref{copy} sink{copy} dac_vdd 0 dac\n"
        probes.append(f"i(Vdac{copy})")
    for tag, vctrl in vctrls.items():
        text += f"Vc_{tag} vctrl_{tag} 0 {vctrl}\nVv2i_{tag} isum v2i_{tag} 0\nXv2i_{tag} vctrl_{tag} v2i_{tag} 0 v2i\n"
        probes.append(f"i(Vv2i_{tag})")
    text += "\n.control\nset num_threads=1\nset wr_singlescale\ndc Vsweep 0.15 0.65 0.004\n"
    text += f"wrdata isum_dc.txt {' '.join(probes)}\n.endc\n.end\n"
    run_deck("ring_dc", text)
    path = os.path.join(os.environ["SIGNOFF_DIR"], "isum_dc.txt")
    if not os.path.exists(path):
        raise BenchError("isum_dc.txt was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (126, 1 + len(probes)):
        raise BenchError(f"isum_dc.txt has an unexpected shape {data.shape}")
    load, base = -data[:, 1], data[:, 10]
    bits = [data[:, 2 + b] - base for b in range(8)]
    codes = np.arange(256)
    currents = {}
    for index, tag in enumerate(vctrls):
        v2i = data[:, 11 + index]
        result = np.empty(256)
        for code in codes:
            sink = base + v2i + sum(bits[b] for b in range(8) if (code >> b) & 1)
            excess = load - sink
            cross = np.where((excess[:-1] > 0) & (excess[1:] <= 0))[0]
            if len(cross) != 1:
                raise BenchError(f"no single isum bias point for code {code} at {vctrls[tag]} V")
            i = cross[0]
            share = excess[i] / (excess[i] - excess[i + 1])
            result[code] = load[i] + share * (load[i + 1] - load[i])
        currents[tag] = result
    return currents


def frequency_sweep(lowest, highest):
    # an ideal staircase stands in for the dac here, so each level costs little; the direct run checks it
    levels = np.linspace(lowest, highest, SWEEP_POINTS)
    hold = [SETTLE + (PERIODS + 2.5) / (4.2e6 * level * 1e6 - 0.15e9) for level in levels]
    hold[0] += START
    points, t = [], 0.0
    for level, length in zip(levels, hold):
        points += [(t, level), (t + length - RAMP, level)]
        t += length
    pwl = " ".join(f"{picoseconds(a)}p {b:.5e}" for a, b in points)
    text = deck_head("ring frequency against isum") + ring_instance("isum") + \
        "Vmeas isum isum_sink 0\nCisum isum_sink 0 {0.5f*wscale*cscale}\nVctrl vctrl 0 0\n" \
        f"Isweep isum_sink 0 pwl({pwl})\n\n.control\nset num_threads=1\noption method=trap\n" \
        f"tran {MAX_STEP} {picoseconds(t)}p 0 {MAX_STEP}\nwrdata sweep.txt v(ph5) i(Vmeas) v(vdd)\n.endc\n.end\n"
    run_deck("ring_sweep", text)
    time, (ph5, imeas, vdd) = load_columns("sweep.txt", 3)
    if time[-1] < 0.999 * t:
        raise BenchError("the sweep transient ended early")
    level = 0.5 * float(np.median(vdd))
    table, start = [], 0.0
    for index, length in enumerate(hold):
        stop = start + length - RAMP
        f, first, last = window_frequency(time, ph5, level, start + SETTLE + (START if index == 0 else 0), stop)
        table.append((window_mean(time, imeas, first, last), f))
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


def direct_check(points):
    # one short run a point, so every dac node starts from its own operating point
    results = []
    for index, (code, vctrl, guess) in enumerate(points):
        length = START + (PERIODS + 1.5) / guess
        bits = "".join(f"Vb{b} b{b} 0 {{{level}*vdd}}\n" for b, level in enumerate(bit_levels(code)))
        name = f"ring_direct{index}"
        text = deck_head(f"ring, dac and v2i at code {code} and {vctrl} V") + ring_instance("isum") + sinks(bits) + \
            f"Vctrl vctrl 0 {vctrl}\n\n.control\nset num_threads=1\noption method=trap\n" \
            f"tran {MAX_STEP} {picoseconds(length)}p 0 {MAX_STEP}\n" \
            f"wrdata {name}.txt v(ph5) i(Vmeas) i(Vdd) v(vdd) v(vbn)\n.endc\n.end\n"
        run_deck(name, text)
        time, (ph5, imeas, isupply, vdd, vbn) = load_columns(f"{name}.txt", 5)
        if time[-1] < 0.999 * picoseconds(length) * 1e-12:
            raise BenchError(f"{name} ended early")
        level = 0.5 * float(np.median(vdd))
        f, first, last = window_frequency(time, ph5, level, START, time[-1])
        results.append(dict(f=f, isum=window_mean(time, imeas, first, last),
                            power=-window_mean(time, isupply, first, last) * 2 * level,
                            vbn=window_mean(time, vbn, first, last)))
    return results


def band_overlap(f_low, f_high):
    worst = None
    for k in range(255):
        touches = any(f_high[j] >= 2.0e9 and f_low[j] <= 4.0e9 for j in (k, k + 1))
        step = f_low[k + 1] - f_low[k]
        if not touches:
            continue
        if step <= 0:
            progress(f"note: band {k + 1} starts below band {k}, so that pair is covered")
            continue
        overlap = (f_high[k] - f_low[k + 1]) / step * 100
        if worst is None or overlap < worst:
            worst = overlap
    if worst is None:
        raise BenchError("no band touches 2.0 to 4.0 GHz")
    return worst


def prepare():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    with open(os.path.join(os.environ["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write(f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")


def bands():
    """Frequency of every code at the lock-window ends and centre, from dc currents and the isum sweep."""
    currents = dc_currents()
    progress(f"dc: isum {currents['low'][0] * 1e6:.1f} to {currents['high'][255] * 1e6:.1f} uA")
    lowest = min(currents[tag].min() for tag in currents)
    highest = max(currents[tag].max() for tag in currents)
    table = frequency_sweep(0.97 * lowest, 1.03 * highest)
    for current, f in table:
        progress(f"sweep: isum {current * 1e6:7.1f} uA  f {f / 1e9:.4f} GHz")
    return currents, table


def centre_code(currents, table, target):
    f_low = frequency_of(table, currents["low"])
    f_high = frequency_of(table, currents["high"])
    centre = 0.5 * (f_low + f_high)
    code = int(np.argmin(np.abs(centre - target)))
    if abs(centre[code] - target) > 0.5 * (f_high[code] - f_low[code]):
        raise BenchError(f"no band centres near {target / 1e9:.2f} GHz")
    return code


def band_for(target):
    """The code whose band centres target, the vctrl that gives target there, and the gain at that point."""
    prepare()
    currents, table = bands()
    code = centre_code(currents, table, target)
    tags = ("low", "minus", "mid", "plus", "high")
    vctrls = np.array([VCTRL_LOW, VCTRL_MID - KVCO_STEP, VCTRL_MID, VCTRL_MID + KVCO_STEP, VCTRL_HIGH])
    f = np.array([frequency_of(table, currents[tag][code]) for tag in tags])
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"code {code}: frequency does not rise with vctrl")
    vctrl = float(np.interp(target, f, vctrls))
    gain = float(np.interp(vctrl, 0.5 * (vctrls[1:] + vctrls[:-1]), np.diff(f) / np.diff(vctrls)))
    return {"code": code, "vctrl": vctrl, "kvco": gain}


def main():
    prepare()
    currents, table = bands()
    f_low = frequency_of(table, currents["low"])
    f_mid = frequency_of(table, currents["mid"])
    f_high = frequency_of(table, currents["high"])
    code_4ghz = centre_code(currents, table, 4.0e9)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "bands.csv"), "w") as handle:
        handle.write("code,f_low_hz,f_mid_hz,f_high_hz\n")
        for code in range(256):
            handle.write(f"{code},{f_low[code]:.6e},{f_mid[code]:.6e},{f_high[code]:.6e}\n")

    points = [(code, VCTRL_MID, f_mid[code]) for code in CHECK_CODES]
    points += [(code_4ghz, VCTRL_MID - KVCO_STEP, 0.98 * f_mid[code_4ghz]),
               (code_4ghz, VCTRL_MID + KVCO_STEP, f_mid[code_4ghz])]
    direct = direct_check(points)

    worst = 0.0
    for (code, vctrl, _), result in zip(points, direct):
        predicted = frequency_of(table, currents["mid"][code]) if vctrl == VCTRL_MID else None
        if predicted is None:
            continue
        error = (predicted / result["f"] - 1) * 100
        current_error = (currents["mid"][code] / result["isum"] - 1) * 100
        progress(f"code 0x{code:02X}: direct {result['f'] / 1e9:.4f} GHz, from sweep {predicted / 1e9:.4f} GHz "
                 f"({error:+.3f} %), isum running {result['isum'] * 1e6:.1f} uA against dc ({current_error:+.3f} %)")
        worst = max(worst, abs(error))
    down, up = direct[-2:]
    kvco = (up["f"] - down["f"]) / (2 * KVCO_STEP)
    kvco_model = (frequency_of(table, currents["plus"][code_4ghz]) -
                  frequency_of(table, currents["minus"][code_4ghz])) / (2 * KVCO_STEP)
    band_step = f_mid[min(code_4ghz + 1, 255)] - f_mid[min(code_4ghz + 1, 255) - 1]
    print(f"check: worst disagreement of sweep and direct runs {worst:.3f} % over {len(CHECK_CODES)} codes "
          f"(limit {CHECK_LIMIT_PCT} %)")
    progress(f"code 0x{code_4ghz:02X}: {float(f_mid[code_4ghz]) / 1e9:.4f} GHz at 0.40 V; at 0.35 and 0.45 V {down['f'] / 1e9:.4f} "
             f"and {up['f'] / 1e9:.4f} GHz, isum {down['isum'] * 1e6:.1f} and {up['isum'] * 1e6:.1f} uA, "
             f"ring power {down['power'] * 1e3:.3f} and {up['power'] * 1e3:.3f} mW, vbn {down['vbn']:.3f} V, "
             f"gain from the sweep {kvco_model / 1e6:.0f} MHz/V, band step {band_step / 1e6:.2f} MHz")

    print(f"fmin_ghz = {f_low[0] / 1e9:.4f}")
    print(f"fmax_ghz = {f_high[255] / 1e9:.4f}")
    print(f"overlap_pct = {band_overlap(f_low, f_high):.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"code_4ghz = {code_4ghz}")
    if worst > CHECK_LIMIT_PCT:
        progress(f"sweep and direct runs disagree by {worst:.3f} %, over {CHECK_LIMIT_PCT} %")
        return 1
    return 0

