import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from mdll import measure, spice
from mdll.core import DAC_LINES, dac_levels
from model.loop import Params

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 50e-12
R_SOURCE = 500
CONCURRENT_RUNS = 2
VCTRL_GRID = np.round(np.arange(0.0, 0.7501, 0.05), 3)
VCTRL_LOW, VCTRL_MID, VCTRL_HIGH = 0.30, 0.40, 0.50
KVCO_STEP = 0.05
TEMP_STEP = 20.0
VDD_STEP = 0.02
SWEEP_LEVELS = 9
SWEEP_SETTLE = 0.6e-9
SWEEP_RAMP = 50e-12
# a level is read over enough whole reference periods for SWEEP_EDGES ring edges, from a frequency guess
# below the slowest seen per current (0.89 GHz at 346 uA at ff, 125 C, 0.735 V)
SWEEP_EDGES = 6
SWEEP_HZ_PER_A = 2.4e12
INSITU_RELEASE = 1.1e-9
FREQUENCY_STEP = 5e-12
SETTLED_PS = 3.0
# every PWL corner of the charge decks lies on the 2.5 ps grid, since a 2 ps cap stopped at the -5 ps edge
CHARGE_STEP = 2.5e-12
CHARGE_RETRY_STEP = 1.25e-12
STEP_KVCO = 0.03
# the in-situ memory run steps the reference by 20 ps each way, and lengthens the reference period so that
# the ring at its lock code and vctrl sits some 20 ps early, because fb forms only while the ring's own
# edge comes before the window closes, some 20 ps after rpfd at tt; a ring that still loses fb is tried
# 20 ps earlier, then 20 ps later than the first
INSITU_STEP = 20e-12
INSITU_PERIOD_OFFSETS = (30e-12, 50e-12, 10e-12)
TEMPCO_SPAN = 20.0
TEMP_RANGE = (-40.0, 125.0)
TEMPCO_TARGETS = (2.0e9, 4.0e9)
FREE_SEGMENT = 6e-9
FREE_GUARD = 50e-12
CHARGE_ERRORS_PS = (-40, -20, -10, -5, 0, 5, 10, 20, 40)
CHARGE_VCTRLS = (VCTRL_LOW, VCTRL_MID, VCTRL_HIGH)
# the comparator sees about +1.3 ps at zero error at tt, so the SUB run takes twice the error to trip in its
# cycles, and both errors stay on the 2.5 ps grid of the charge decks
COMPARATOR_ERRORS_PS = {"sub": -5.0, "add": 2.5}
COMPARATOR_CYCLES = 12
BIAS_CODE = 0x80
BIAS_STOP = 300e-9
BIAS_RAMP = 1e-9
BIAS_FINE = 2e-9
BIAS_RAMP_STEP = 5e-12
BIAS_TURN_ON = 20e-9
BIAS_TURN_ON_STEP = 25e-12
BIAS_SETTLE = 0.01


class FitError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def subcircuit_ports(netlist):
    ports = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:]]
    return ports


def top_level(path=spice.ROOT / "spice/mdll.spice"):
    """Parameters, instances and wire loads of the top level, as lines keyed by instance name."""
    params, instances, loads = [], {}, []
    inside = False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside and word == ".param":
            params.append(line)
        elif inside and word.startswith("x"):
            instances[line.split()[0]] = line
        elif inside and word.startswith("c"):
            loads.append(line)
    if "Xring" not in instances:
        raise FitError(f"{path}: no ring instance in the top level")
    return params, instances, loads


def parameter(lines, name):
    for line in lines:
        found = re.search(rf"\b{name}\s*=\s*(\S+)", line)
        if found:
            return spice_number(found.group(1))
    raise FitError(f"no .param {name} in the top level")


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise FitError(f"cannot read the number {text}")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


class Bench:
    """Builds decks from the corner's header and netlist and runs them, two at a time."""

    def __init__(self, env, folder):
        self.env = env
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        self.ports = subcircuit_ports(env["netlist"])
        self.top_params, self.top, self.top_loads = top_level()
        self.vdd = env["vdd"]
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not np.isfinite(self.temp):
            self.temp = header_temperature(env["header"])
        self.cscale = float(os.environ.get("SIGNOFF_CSCALE", header_parameter(env["header"], "cscale")))
        self.cf = parameter(self.top_params, "cf") * self.cscale

    def instance(self, name, cell, **nets):
        if cell not in self.ports:
            raise FitError(f"no subcircuit {cell} in {self.env['netlist']}")
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise FitError(f"{name}: ports of {cell} left open: {', '.join(missing)}")
        return f"{name} {' '.join(nets[port] for port in self.ports[cell])} {cell}"

    def partial_top(self, keep, drop_loads=()):
        """Instances of the top level by name, with the wire loads on their nets."""
        lines, nets = [], set()
        for name in keep:
            if name not in self.top:
                raise FitError(f"no instance {name} in the top level")
            words = self.top[name].split()
            lines.append(self.top[name])
            nets.update(words[1:-1])
        for line in self.top_loads:
            words = line.split()
            if words[1] in nets and words[1] not in drop_loads:
                lines.append(line)
        return "\n".join(lines), nets

    def head(self, title, temp=None, vdd_step=0.0):
        text = f"{title}\n.include {self.env['header']}\n.include {self.env['netlist']}\n"
        if temp is not None:
            text += f".temp {temp:g}\n"
        text += "\n".join(self.top_params) + "\n.option rshunt=1e10\n"
        text += f"Vdd vdd 0 {{vdd+{vdd_step:g}}}\nVss vss 0 0\n"
        return text

    def run(self, decks, fallback=None):
        """Runs {name: (text, tstop)} and returns {name: log}, at most CONCURRENT_RUNS at once.

        A deck named in fallback that stops is run once more from the text
        given there.
        """
        fallback = fallback or {}

        def one(item):
            name, (text, tstop) = item
            path = self.folder / f"{name}.sp"
            path.write_text(text)
            try:
                return name, spice.run(path, self.folder, tstop=tstop)
            except spice.SimulationError as error:
                if name not in fallback:
                    raise
                progress(f"{name}: {error}, so it runs again from its fallback deck")
                path.write_text(fallback[name][0])
                return name, spice.run(path, self.folder, tstop=fallback[name][1])

        with ThreadPoolExecutor(max_workers=CONCURRENT_RUNS) as pool:
            return dict(pool.map(one, decks.items()))


def header_temperature(header):
    found = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), flags=re.M)
    if not found:
        raise FitError(f"{header}: no .temp line and no SIGNOFF_TEMP")
    return float(found.group(1))


def header_parameter(header, name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text(), flags=re.M)
    if not found:
        raise FitError(f"{header}: no .param {name}")
    return found.group(1)


def ps_grid(t):
    return f"{spice.on_grid(t) * 1e12:.0f}p"


def code_sources(prefix, code, nets=DAC_LINES):
    levels = dac_levels(code)
    return "".join(f"V{prefix}{line} {net} 0 {{{level}*vdd}}\n" for line, net, level in zip(DAC_LINES, nets, levels))


# dc: bias currents, pump currents, leakage and the filter's capacitance


PUMP_STATES = {"up": ("vdd", "0", "0", "vdd", "vdd", "0"), "dn": ("0", "vdd", "vdd", "0", "vdd", "0"),
               "idle": ("0", "vdd", "0", "vdd", "vdd", "0"), "standby": ("0", "vdd", "0", "vdd", "0", "0"),
               "preset": ("0", "vdd", "0", "vdd", "0", "vdd")}


def pump_decks(bench, code, tag):
    """One dc deck a pump state, each with its own ring, DAC and V-to-I bias.

    At ff the five pumps on one bias found no operating point at some sweep
    points, while each pump alone swept cleanly, so every state gets a deck.
    """
    decks = {}
    for state in PUMP_STATES:
        text = bench.head(f"pump current against vctrl, {state}") + pump_bias(bench, code) + pump_copy(bench, state)
        control = (f"set wr_singlescale\ndc Vpump 0 0.75 0.05\nwrdata pump_{tag}_{state}.txt i(V{state})\n")
        if state == "idle":
            control += ("alter Vpump dc=0.4\nac lin 1 100meg 100meg\nlet cap = imag(i(Vidle))/(2*pi*100e6)\n"
                        "print cap\nop\nprint v(vmid_idle)\n")
        decks[f"pump_{tag}_{state}"] = (text + f"\n.control\nset num_threads=1\n{control}.endc\n.end\n", None)
    return decks


def dc_deck(bench, tag):
    """isum of every code and vctrl from single-bit DAC copies against the ring's own isum load."""
    text = bench.head("bias currents against the isum voltage")
    text += "Vsweep isum 0 0.4\nVring isum isum_ring 0\n"
    text += bench.instance("Xring", "ring", isum="isum_ring", ref_inj="0", ref_pfd="0", sel="0", sel_b="vdd",
                           en="0", vbn="vbn_load", ph1="l1", ph2="l2", ph3="l3", ph4="l4", ph5="l5", refd="lr",
                           vdd="vdd", vss="0") + "\n"
    probes = ["i(Vring)"]
    for copy in range(9):
        nets = [f"bits{copy}_{line}" for line in DAC_LINES]
        text += code_sources(f"bit{copy}_", 1 << copy if copy < 8 else 0, nets)
        text += f"Iref{copy} vdd iref{copy} 20u\nVdac{copy} isum sink{copy} 0\n"
        text += bench.instance(f"Xdac{copy}", "dac", **dict(zip(DAC_LINES, nets)), iref=f"iref{copy}",
                               isum=f"sink{copy}", vdd="vdd", vss="0") + "\n"
        probes.append(f"i(Vdac{copy})")
    for index, vctrl in enumerate(VCTRL_GRID):
        text += f"Vc{index} vc{index} 0 {vctrl:g}\nVv2i{index} isum v2i{index} 0\n"
        text += bench.instance(f"Xv2i{index}", "v2i", vctrl=f"vc{index}", isum=f"v2i{index}", vss="0") + "\n"
        probes.append(f"i(Vv2i{index})")

    control = f"set wr_singlescale\ndc Vsweep 0.10 0.70 0.008\nwrdata isum_{tag}.txt " + " ".join(probes) + "\n"
    return text + f"\n.control\nset num_threads=1\n{control}.endc\n.end\n"


def pump_bias(bench, code):
    text = code_sources("code", code, [f"p{line}" for line in DAC_LINES])
    text += "Iref_pump vdd iref_pump 20u\n"
    text += bench.instance("Xpring", "ring", isum="pisum", ref_inj="0", ref_pfd="0", sel="0", sel_b="vdd", en="0",
                           vbn="pvbn", ph1="p1", ph2="p2", ph3="p3", ph4="p4", ph5="p5", refd="prefd",
                           vdd="vdd", vss="0") + "\n"
    text += bench.instance("Xpdac", "dac", **{line: f"p{line}" for line in DAC_LINES}, iref="iref_pump",
                           isum="pisum", vdd="vdd", vss="0") + "\n"
    text += bench.instance("Xpv2i", "v2i", vctrl="vpump", isum="pisum", vss="0") + "\n"
    return text + "Vpump vpump 0 0.4 ac 1\nVisum_hold visum_hold 0 0.38\n"


def pump_copy(bench, state):
    # the pump's vctrl is held by an ammeter on the swept node
    up, up_b, dn, dn_b, en, preset = PUMP_STATES[state]
    text = f"V{state} vpump vc_{state} 0\n"
    text += bench.instance(f"Xcp_{state}", "cp", up=up, up_b=up_b, dn=dn, dn_b=dn_b, vbn="pvbn", en=en,
                           preset=preset, vmid=f"vmid_{state}", vctrl=f"vc_{state}", vdd="vdd", vss="0") + "\n"
    # the V-to-I gate sits on vctrl in the loop, so its leakage belongs to the node
    text += bench.instance(f"Xv2i_{state}", "v2i", vctrl=f"vc_{state}", isum="visum_hold", vss="0") + "\n"
    text += f"Cw_vmid_{state} vmid_{state} 0 {{0.5f*wscale*cscale}}\n"
    if state == "idle":
        text += "Cf_idle vc_idle 0 {cf*cscale}\nCw_vctrl_idle vc_idle 0 {0.5f*wscale*cscale}\n"
    return text


def read_dc(bench, tag):
    path = bench.folder / f"isum_{tag}.txt"
    data = np.loadtxt(path, ndmin=2)
    count = 1 + 9 + VCTRL_GRID.size
    if data.shape[1] != 1 + count:
        raise FitError(f"{path} has an unexpected shape {data.shape}")
    volts = data[:, 0]
    load = -data[:, 1]
    base = data[:, 10]
    bits = [data[:, 2 + bit] - base for bit in range(8)]
    table = np.empty((256, VCTRL_GRID.size))
    for column in range(VCTRL_GRID.size):
        v2i = data[:, 11 + column]
        for code in range(256):
            sink = base + v2i + sum(bits[bit] for bit in range(8) if (code >> bit) & 1)
            excess = load - sink
            cross = np.flatnonzero((excess[:-1] > 0) & (excess[1:] <= 0))
            if cross.size != 1:
                raise FitError(f"no single isum bias point for code {code} at {VCTRL_GRID[column]} V")
            i = cross[0]
            share = excess[i] / (excess[i] - excess[i + 1])
            table[code, column] = load[i] + share * (load[i + 1] - load[i])
    if volts[0] > 0.15 or volts[-1] < 0.65 or data.shape[0] < 60:
        raise FitError("the isum sweep is too short")
    return table


def read_pump(bench, tag, log):
    """Pump currents out of vctrl from the state decks, and the filter's capacitance and vmid from the idle log."""
    currents = {}
    for state in PUMP_STATES:
        path = bench.folder / f"pump_{tag}_{state}.txt"
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (VCTRL_GRID.size, 2) or np.any(np.abs(data[:, 0] - VCTRL_GRID) > 1e-6):
            raise FitError(f"{path.name} has an unexpected shape {data.shape}")
        # an ammeter from the held node into the pump reads the pump's current out of vctrl
        currents[state] = -data[:, 1]
    cap = re.search(r"^cap\s*=\s*(\S+)", log, flags=re.M)
    vmid = re.search(r"^v\(vmid_idle\)\s*=\s*(\S+)", log, flags=re.M)
    if not cap or not vmid:
        raise FitError("the idle pump deck printed no capacitance or vmid")
    conductance = -np.gradient(currents["preset"], VCTRL_GRID)
    near = int(np.argmin(np.abs(VCTRL_GRID - float(vmid.group(1)))))
    return {"up": currents["up"], "dn": -currents["dn"], "idle": currents["idle"], "standby": currents["standby"],
            "cap": abs(float(cap.group(1))), "vmid": float(vmid.group(1)),
            "preset_conductance": float(conductance[near])}


# ring: free-running frequency against isum, and the period the loop sees under injection


def ring_loads(bench, extra=(), drop_loads=()):
    body, nets = bench.partial_top(["Xrefbuf", "Xring", "Xdiv", "Xpfd", "Xoutbuf", *extra], drop_loads)
    return body + "\nCload clk_out vss {20f*cscale}\n", nets


def reference(bench, t_stop, step=0.0, t_step=None):
    pwl = spice.reference_pwl(bench.vdd, 1e-9, t_stop, T_REF, EDGE, step, t_step)
    return f"Vref ref_src 0 pwl({pwl})\nRref ref_src ref_in {R_SOURCE}\n"


def divider_sources(n, run_from=None):
    text = "".join(f"Vn{bit} n{bit} 0 {{{(n >> bit) & 1}*vdd}}\n" for bit in range(5))
    if run_from is None:
        return text + "Vrst_b rst_b 0 0\nVdiv_rst div_rst 0 {vdd}\n"
    return text + (f"Vrst_b rst_b 0 pwl(0 0 {ps_grid(run_from)} 0 {ps_grid(run_from + EDGE)} {{vdd}})\n"
                   f"Vdiv_rst div_rst 0 pwl(0 {{vdd}} {ps_grid(run_from)} {{vdd}} {ps_grid(run_from + EDGE)} 0)\n")


def sweep_deck(bench, lowest, highest):
    """Free-running ring against an ideal isum staircase, reference live and the divider held in reset."""
    levels = np.linspace(lowest, highest, SWEEP_LEVELS)
    # each level is measured over whole reference periods after it settles
    t, points, windows = 0.0, [], []
    for index, level in enumerate(levels):
        start = t
        settle = 1e-9 + SWEEP_SETTLE if index == 0 else SWEEP_SETTLE
        length = T_REF * max(1, math.ceil(SWEEP_EDGES / (SWEEP_HZ_PER_A * level * T_REF)))
        windows.append((start + settle, start + settle + length))
        points += [(start + (SWEEP_RAMP if index else 0), level)]
        t = start + settle + length
        points += [(t, level)]
    t_stop = t + 0.1e-9
    pwl = " ".join(f"{ps_grid(a)} {b:.5e}" for a, b in points)
    body, _ = ring_loads(bench)
    text = bench.head("free-running ring against isum with the reference live")
    text += reference(bench, t_stop) + divider_sources(16) + "Ven en 0 pwl(0 0 50p 0 80p {vdd})\n"
    text += f"Vmeas isum isum_sink 0\nIsweep isum_sink 0 pwl({pwl})\n{body}\n"
    text += (f".control\nset num_threads=1\noption method=trap\n"
             f"tran {FREQUENCY_STEP} {t_stop:.4e} 0 {FREQUENCY_STEP}\n"
             "let tend = time[length(time)-1]\necho tran_end $&tend\n"
             "wrdata ring_sweep.txt v(ph5) i(Vmeas)\n.endc\n.end\n")
    return text, t_stop, windows


def read_sweep(bench, windows):
    wave = measure.read_wrdata(bench.folder / "ring_sweep.txt", ["ph5", "isum"])
    t = wave["time"]
    edges = measure.crossings(t, wave["ph5"], bench.vdd / 2, "rise")
    table = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 5:
            raise FitError(f"only {inside.size} ring edges between {start:.3e} and {stop:.3e} s")
        f = (inside.size - 1) / (inside[-1] - inside[0])
        keep = (t >= start) & (t <= stop)
        table.append((float(np.mean(wave["isum"][keep])), f))
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) <= 0):
        raise FitError("ring frequency does not rise with isum")
    return table


class StillMoving(FitError):
    pass


# the injected ring: its period and gain, phase memory and fb drag, vctrl held


class MemoryPlan:
    """Reference edges and vctrl levels of one in-situ memory run.

    Edge k of the reference comes at first + k * period + shift, plus the
    step from edge step_at on and less it again from edge back_at on.
    vctrl is levels[0] until the first switch, and each switch comes half a
    nanosecond after its edge.
    """

    def __init__(self, vctrl, period=T_REF, shift=0.0, step=INSITU_STEP, gain_step=STEP_KVCO):
        self.period = period
        self.shift = spice.on_grid(shift)
        self.step = step
        self.levels = (vctrl, vctrl - gain_step, vctrl + gain_step)
        self.gain_step = gain_step
        self.first = 1e-9

    def edge(self, k):
        late = self.step if MEMORY_EDGES["step_at"] <= k < MEMORY_EDGES["back_at"] else 0.0
        return self.first + self.shift + k * self.period + late

    def reference_pwl(self, vdd, t_stop):
        points = [(0.0, 0.0)]
        k = 0
        while self.edge(k) < t_stop:
            rise = self.edge(k)
            points += [(rise, 0.0), (rise + EDGE, vdd), (rise + self.period / 2, vdd),
                       (rise + self.period / 2 + EDGE, 0.0)]
            k += 1
        return " ".join(f"{spice.on_grid(t) * 1e12:.0f}p {v:g}" for t, v in points)

    def vctrl_pwl(self):
        points = [(0.0, self.levels[0])]
        for level, k in zip(self.levels[1:], MEMORY_EDGES["switch_after"]):
            switch = self.edge(k) + 0.5e-9
            points += [(switch, points[-1][1]), (switch + EDGE, level)]
        return " ".join(f"{ps_grid(a)} {b:.5g}" for a, b in points)

    def stop(self, last=None):
        last = MEMORY_EDGES["last"] if last is None else last
        return spice.on_grid(self.edge(last) + 0.45 * self.period)


# reference edges of the memory run: the divider's first window comes near edge 1 and injection must hold
# from edge 2, the middle level is read at edges 4 and 5, the slow and the fast levels at 7 and 9, and the
# steps are made at the fast level, because a late ring loses fb sooner than an early one
MEMORY_EDGES = {"hold": 2, "settle": (4, 5), "switch_after": (5, 7), "slow": 7, "fast": 9, "step_at": 10,
                "back_at": 13, "last": 15}
MEMORY_PROBE_EDGES = 1
# the ff probe stopped at its first window with a 5 ps cap (timestep too small at ref_in), so a stopped run
# is made once more at 2 ps, the divider bench's cap
MEMORY_RETRY_STEP = 2e-12
MEMORY_PROBES = ("rpfd", "fb", "sel")
# at tt the ring was injected when the window opened 92 to 134 ps ahead of rpfd, and not at 61 ps
MEMORY_WINDOW = -110e-12


def memory_run_decks(bench, name, code, plan, n=16, last=None):
    """The memory deck named name, and its fallback at the finer step, as Bench.run takes them."""
    return ({name: memory_deck(bench, name, code, plan, n, last)},
            {name: memory_deck(bench, name, code, plan, n, last, step=MEMORY_RETRY_STEP)})


def memory_deck(bench, name, code, plan, n=16, last=None, step=FREQUENCY_STEP):
    """Ring, DAC, V-to-I and divider at code under injection from the live reference, vctrl held at the
    plan's levels, with the plan's reference steps, up to the plan's last edge or to last."""
    body, _ = ring_loads(bench, ["Xdac", "Xv2i"], drop_loads=("vctrl",))
    t_stop = plan.stop(last)
    text = bench.head(f"ring at code {code} under injection, reference steps with vctrl held")
    text += f"Vref ref_src 0 pwl({plan.reference_pwl(bench.vdd, t_stop)})\nRref ref_src ref_in {R_SOURCE}\n"
    text += divider_sources(n, INSITU_RELEASE) + code_sources("code", code)
    text += f"Iref vdd iref 20u\nVctrl vctrl 0 pwl({plan.vctrl_pwl()})\nVen en 0 pwl(0 0 50p 0 80p {{vdd}})\n"
    text += f"{body}\n"
    probes = " ".join(f"v({probe})" for probe in MEMORY_PROBES)
    text += (f".control\nset num_threads=1\noption method=trap\ntran {step:g} {t_stop:.4e} 0 {step:g}\n"
             "let tend = time[length(time)-1]\necho tran_end $&tend\n"
             f"wrdata {name}.txt {probes}\n.endc\n.end\n")
    return text, t_stop


def memory_cycles(bench, name, plan, last=None):
    """For each reference edge of the plan: the PFD error (fb - rpfd, None without fb), the window's opening
    against rpfd and fb's peak, from the run's record."""
    wave = measure.read_wrdata(bench.folder / f"{name}.txt", list(MEMORY_PROBES))
    t = wave["time"]
    level = bench.vdd / 2
    rpfd = measure.crossings(t, wave["rpfd"], level, "rise")
    fb = measure.crossings(t, wave["fb"], level, "rise")
    opens = measure.crossings(t, wave["sel"], level, "rise")
    count = (MEMORY_EDGES["last"] if last is None else last) + 1
    if rpfd.size != count + 1 and rpfd.size != count:
        raise FitError(f"{name}: {rpfd.size} reference edges at the PFD, {count} planned")
    cycles = []
    for k, edge in enumerate(rpfd[:count]):
        near = fb[np.abs(fb - edge) < 0.45 * plan.period]
        before = opens[(opens < edge + 0.25 * plan.period) & (opens > edge - 0.5 * plan.period)]
        around = (t > edge - 0.25 * plan.period) & (t < edge + 0.25 * plan.period)
        cycles.append({"at": float(edge), "error": float(near[0] - edge) if near.size == 1 else None,
                       "window": float(before[-1] - edge) if before.size else None,
                       "fb_peak": float(wave["fb"][around].max())})
    return cycles


def memory_fault(cycles, k, vdd):
    """Why cycle k has no fb, told from the waveforms."""
    cycle = cycles[k]
    if cycle["window"] is None:
        return f"no sel window near reference edge {k}"
    if cycle["window"] > 0:
        return (f"the sel window opened {cycle['window'] * 1e12:.0f} ps after reference edge {k}, so the ring was "
                "not injected (a bench fault: the ring's phase at the divider's release)")
    return (f"fb peaked at {cycle['fb_peak']:.3f} V of {vdd:g} V at reference edge {k} with the window open from "
            f"{cycle['window'] * 1e12:.0f} ps, so the ring's own edge came too late for the window (a circuit fault)")


def memory_alignment(cycles, period, target=MEMORY_WINDOW, hold=None):
    """Reference shift that puts the first window's opening at target against rpfd, or None when the run
    was injected from edge hold to the last edge of the middle level.

    The divider's window follows the free ring until injection takes hold, so
    moving the reference moves the window against it by the same time. Once
    some cycles hold, their own opening less 10 ps is the target.
    """
    hold = MEMORY_EDGES["hold"] if hold is None else hold
    # a later loss of fb is the circuit's, which no alignment mends
    read = cycles[hold:MEMORY_EDGES["settle"][1] + 1]
    if read and all(cycle["error"] is not None for cycle in read):
        return None
    held = [cycle["window"] for cycle in cycles[hold:] if cycle["error"] is not None and cycle["window"] is not None]
    if held:
        target = float(np.median(held)) - 10e-12
    free = [cycle for cycle in cycles[:hold] if cycle["window"] is not None]
    if not free:
        raise FitError(f"no sel window before reference edge {hold}, so the ring cannot be aligned")
    shift = free[0]["window"] - target
    return (shift + period / 2) % period - period / 2


def memory_figures(cycles, plan, vdd):
    """PFD errors at the plan's read edges, and the fb slope F, the memory p and the offset c of
    e[k+1] = p e[k] + c - F (r[k+1] - r[k]) fitted over the steps, with each step's own F and p.
    """
    first = MEMORY_EDGES["hold"]
    for k in range(first, len(cycles)):
        if cycles[k]["error"] is None:
            raise FitError(memory_fault(cycles, k, vdd))
    error = [cycle["error"] for cycle in cycles]
    settle_a, settle_b = MEMORY_EDGES["settle"]
    moved = error[settle_b] - error[settle_a]
    if abs(moved) > SETTLED_PS * 1e-12:
        raise StillMoving(f"PFD error still moves by {moved * 1e12:.2f} ps at the first edges read")
    step_at, back_at, last = MEMORY_EDGES["step_at"], MEMORY_EDGES["back_at"], MEMORY_EDGES["last"]

    # one equation for each edge from the one before the step to the last
    rows, right = [], []
    for k in range(step_at, last + 1):
        jump = plan.step if k == step_at else -plan.step if k == back_at else 0.0
        rows.append([error[k - 1], 1.0, -jump])
        right.append(error[k])
    (p, c, slope), *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    # each step's own figures, against the fitted free decay and settled error
    settled = c / (1 - p)

    def own(k, jump):
        return {"fb_slope": -(error[k] - p * error[k - 1] - c) / jump,
                "memory": (error[k + 1] - settled) / (error[k] - settled)}

    late, early = own(step_at, plan.step), own(back_at, -plan.step)
    if not 0.5 < slope < 2 or not -1 < p < 1:
        raise FitError(f"fb slope {slope:.3f} and memory {p:.3f} from the reference steps are not a ring's")
    # each level's settled error from its last edge and the free decay into it
    def level(k):
        return (error[k] - p * error[k - 1]) / (1 - p)

    return {"error": error, "slope": float(slope), "memory": float(p), "offset": float(c), "late": late,
            "early": early, "middle": level(settle_b), "slow": level(MEMORY_EDGES["slow"]),
            "fast": level(MEMORY_EDGES["fast"])}


def injected_ring(figures, plan, n=16):
    """Phase memory m and fb drag d of e[k+1] = (m e[k] + phi[k]) / (1 - d), and the injected ring's
    frequency and gain at the middle level.

    fb moves F = 1 / (1 - d) ps for each ps of the ring's own edge, and the
    own edge p ps for each ps of the one before it, so m = p (1 - d). The
    ring's own error phi = N delta then reads (e - c) (1 - d - m), where the
    offset c of the PFD's inputs is left in, as the loop sees it.
    """
    slope, p = figures["slope"], figures["memory"]
    drag = 1 - 1 / slope
    memory = p * (1 - drag)
    share = 1 - drag - memory

    def frequency(error):
        return n / (plan.period + error * share)

    f_slow, f_fast = frequency(figures["slow"]), frequency(figures["fast"])
    return {"phase_memory": memory, "fb_drag": drag, "f_hz": frequency(figures["middle"]),
            "kvco": (f_fast - f_slow) / (2 * plan.gain_step), "share": share}


def aligned_plan(plan, shift):
    # the first edge stays after the divider's release
    total = (plan.shift + shift + 0.9e-9) % plan.period - 0.9e-9
    return MemoryPlan(plan.levels[0], plan.period, total, plan.step, plan.gain_step)


def memory_probe(bench, name, code, plan, n=16):
    """The plan moved so that the divider's first window opens at MEMORY_WINDOW, from a run up to its
    first window."""
    bench.run(*memory_run_decks(bench, name, code, plan, n, last=MEMORY_PROBE_EDGES))
    return probed_plan(bench, name, plan)


def probed_plan(bench, name, plan):
    last = MEMORY_PROBE_EDGES
    cycles = memory_cycles(bench, name, plan, last=last)
    shift = memory_alignment(cycles, plan.period, hold=last + 1)
    if shift is None:
        return plan
    progress(f"{name}: the reference moves by {shift * 1e12:+.0f} ps to meet the divider's first window")
    return aligned_plan(plan, shift)


def memory_run(bench, name, code, plan, n=16, ran=False):
    """The memory run at code, once more with the reference moved when injection did not hold in time."""
    if not ran:
        bench.run(*memory_run_decks(bench, name, code, plan, n))
    cycles = memory_cycles(bench, name, plan)
    shift = memory_alignment(cycles, plan.period)
    if shift is not None:
        missing = next(k for k in range(MEMORY_EDGES["hold"], MEMORY_EDGES["settle"][1] + 1)
                       if cycles[k]["error"] is None)
        progress(f"{name}: {memory_fault(cycles, missing, bench.vdd)}; the reference moves by "
                 f"{shift * 1e12:+.0f} ps and the run is made again")
        plan = aligned_plan(plan, shift)
        name += "_aligned"
        bench.run(*memory_run_decks(bench, name, code, plan, n))
        cycles = memory_cycles(bench, name, plan)
    for k, cycle in enumerate(cycles):
        text = "no fb" if cycle["error"] is None else f"PFD error {cycle['error'] * 1e12:+7.2f} ps"
        window = "none" if cycle["window"] is None else f"{cycle['window'] * 1e12:+5.0f} ps"
        progress(f"{name}: edge {k:2d} {text}, window from {window}, fb peak {cycle['fb_peak']:.3f} V")
    figures = memory_figures(cycles, plan, bench.vdd)
    return figures, injected_ring(figures, plan, n)


def free_deck(bench, name, code, segments, temp=None):
    """Ring, DAC and V-to-I at code with the reference live and the divider held in reset.

    A step of the supply inside a run kicks the bias lines for several
    nanoseconds, so a supply step gets a run of its own. Each segment
    (vctrl, supply step) is measured over the last reference period
    before it ends.
    """
    body, _ = ring_loads(bench, ["Xdac", "Xv2i"], drop_loads=("vctrl",))
    vctrl_points, vdd_points = [], []
    for index, (vctrl, vdd_step) in enumerate(segments):
        level = bench.vdd + vdd_step
        if index:
            switch = 1e-9 + index * FREE_SEGMENT
            vctrl_points += [(switch, vctrl_points[-1][1]), (switch + EDGE, vctrl)]
            vdd_points += [(switch, vdd_points[-1][1]), (switch + EDGE, level)]
        else:
            vctrl_points, vdd_points = [(0.0, vctrl)], [(0.0, level)]
    t_stop = 1e-9 + len(segments) * FREE_SEGMENT + 0.1e-9

    def pwl(points):
        return " ".join(f"{ps_grid(a)} {b:.5g}" for a, b in points)

    text = bench.head(f"free-running ring at code {code}", temp).replace(
        "Vdd vdd 0 {vdd+0}", f"Vdd vdd 0 pwl({pwl(vdd_points)})")
    text += reference(bench, t_stop) + divider_sources(16) + code_sources("code", code)
    text += f"Iref vdd iref 20u\nVctrl vctrl 0 pwl({pwl(vctrl_points)})\nVen en 0 pwl(0 0 50p 0 80p {{vdd}})\n"
    text += f"{body}\n"
    text += (f".control\nset num_threads=1\noption method=trap\ntran {FREQUENCY_STEP} {t_stop:.4e} 0 {FREQUENCY_STEP}\n"
             "let tend = time[length(time)-1]\necho tran_end $&tend\n"
             f"wrdata {name}.txt v(ph5)\n.endc\n.end\n")
    return text, t_stop


def read_free(bench, name, count):
    wave = measure.read_wrdata(bench.folder / f"{name}.txt", ["ph5"])
    edges = measure.crossings(wave["time"], wave["ph5"], bench.vdd / 2, "rise")
    result = []
    for index in range(count):
        start = 1e-9 + (index + 1) * FREE_SEGMENT - T_REF - FREE_GUARD
        inside = edges[(edges >= start) & (edges <= start + T_REF)]
        if inside.size < 5:
            raise FitError(f"{name}: only {inside.size} ring edges in segment {index}")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


# pfd and pump charge against phase error, and the comparator's threshold


def charge_deck(bench, code, vctrl, name, comparator=False, isum=None, step=CHARGE_STEP):
    """PFD driving one pump held at vctrl and the comparator, as in the loop, on each error of CHARGE_ERRORS_PS.

    With comparator the run goes on with the comparator's small errors. The
    bias comes from the DAC and V-to-I at code and VCTRL_MID, or from an
    ideal isum in amperes, which gives the same vbn at a fraction of the
    run's time.
    """
    period = T_REF
    start = 4e-9
    # the first comparison after the operating point is not a steady one, so it is left out
    steps = [(0.0, False)] + [(error * 1e-12, False) for error in CHARGE_ERRORS_PS]
    if comparator:
        for side in ("sub", "add"):
            steps += [(0.0, True)] + [(COMPARATOR_ERRORS_PS[side] * 1e-12, False)] * COMPARATOR_CYCLES
    ref_points, fb_points, clr_points = [(0, 0)], [(0, 0)], [(0, "{vdd}")]
    windows = []
    for index, (error, clear) in enumerate(steps):
        t_ref = start + index * period
        t_fb = t_ref + error
        for points, t_edge in ((ref_points, t_ref), (fb_points, t_fb)):
            points += [(t_edge, 0), (t_edge + EDGE, "{vdd}"), (t_edge + period / 2, "{vdd}"),
                       (t_edge + period / 2 + EDGE, 0)]
        level = "{vdd}" if clear else 0
        clr_points += [(t_ref - period / 2, clr_points[-1][1]), (t_ref - period / 2 + EDGE, level)]
        windows.append((t_ref - period / 2, t_ref + period / 2, error, clear))
    t_stop = start + len(steps) * period
    t_stop = spice.on_grid(t_stop)

    def pwl(points):
        # fb edges carry the sub-grid error, so they keep 0.01 ps resolution
        return " ".join(f"{a * 1e12:.2f}p {b}" for a, b in points)

    text = bench.head(f"pfd, one pump at {vctrl:g} V and the comparator against phase error")
    text += f"Vrefp ref_s 0 pwl({pwl(ref_points)})\nRrefp ref_s rpfd {R_SOURCE}\n"
    text += f"Vfbp fb_s 0 pwl({pwl(fb_points)})\nRfbp fb_s fb {R_SOURCE}\n"
    text += f"Vclrp clr_s 0 pwl({pwl(clr_points)})\nRclrp clr_s cmp_clr {R_SOURCE}\n"
    text += "Vpfd_rst div_rst 0 0\nVpfd_clr clr 0 0\n"
    text += bench.instance("Xpfd", "pfd", ref="rpfd", fb="fb", rst="div_rst", clr="clr", vbn="vbn", up="up",
                           up_b="up_b", dn="dn", dn_b="dn_b", vdd="vdd", vss="0") + "\n"
    text += bench.instance("Xacqcmp", "acqcmp", up="up", up_b="up_b", dn="dn", dn_b="dn_b", clr="cmp_clr",
                           vbn="vbn", sub="sub", bypass="bypass", vdd="vdd", vss="0") + "\n"
    text += bench.instance("Xring", "ring", isum="isum", ref_inj="0", ref_pfd="0", sel="0", sel_b="vdd", en="0",
                           vbn="vbn", ph1="q1", ph2="q2", ph3="q3", ph4="q4", ph5="q5", refd="qrefd",
                           vdd="vdd", vss="0") + "\n"
    if isum is None:
        text += "Iref vdd iref 20u\n" + code_sources("code", code)
        text += bench.instance("Xdac", "dac", **{line: line for line in DAC_LINES}, iref="iref",
                               isum="isum", vdd="vdd", vss="0") + "\n"
        text += f"Vctrl_bias vctrl_bias 0 {VCTRL_MID}\n"
        text += bench.instance("Xv2i", "v2i", vctrl="vctrl_bias", isum="isum", vss="0") + "\n"
    else:
        text += f"Isum_bias isum 0 {isum:.6e}\n"
    text += f"Vhold vhold 0 {vctrl:g}\nVq vhold vq 0\n"
    text += bench.instance("Xcp", "cp", up="up", up_b="up_b", dn="dn", dn_b="dn_b", vbn="vbn", en="vdd", preset="0",
                           vmid="vmid", vctrl="vq", vdd="vdd", vss="0") + "\n"
    loads = ["up", "up_b", "dn", "dn_b", "sub", "bypass", "vbn", "isum", "cmp_clr", "vmid"]
    text += "".join(f"Cw_{net} {net} 0 {{0.5f*wscale*cscale}}\n" for net in loads)
    text += "Cw_rpfd rpfd 0 {1.0f*wscale*cscale}\nCw_fb fb 0 {1.0f*wscale*cscale}\n"
    text += "Csub_load sub 0 {0.5f*cscale}\nCbypass_load bypass 0 {0.5f*cscale}\n"
    text += (f".control\nset num_threads=1\noption method=trap\ntran {step:g} {t_stop:.4e} 0 {step:g}\n"
             "let tend = time[length(time)-1]\necho tran_end $&tend\n"
             f"wrdata {name}.txt i(Vq) v(up) v(dn) v(xacqcmp.vint) v(sub) v(xacqcmp.add) v(bypass)\n.endc\n.end\n")
    return text, t_stop, windows


def charge_decks(bench, code, volts, prefix, comparator_at=None, isum=None):
    """One charge deck a row of volts, and its fallback at the finer step; the row at comparator_at carries
    the comparator's cycles."""
    decks, fallback, windows = {}, {}, {}
    for vctrl in volts:
        name = f"{prefix}_{round(vctrl * 1000):03d}"
        comparator = comparator_at is not None and abs(vctrl - comparator_at) < 1e-9
        text, stop, windows[name] = charge_deck(bench, code, vctrl, name, comparator, isum)
        decks[name] = (text, stop)
        fallback[name] = charge_deck(bench, code, vctrl, name, comparator, isum, step=CHARGE_RETRY_STEP)[:2]
    return decks, fallback, windows


CHARGE_COLUMNS = ["q", "up", "dn", "vint", "sub", "add", "bypass"]


def read_charge(bench, windows, comparator=None):
    """Charge rows from the decks named in windows ({name: windows}, in the order of their rows), the reset
    overlap, and the comparator from the deck named comparator."""
    count = len(CHARGE_ERRORS_PS)
    charges = np.zeros((len(windows), count))
    overlap = []
    waves = {}
    for row, (name, deck_windows) in enumerate(windows.items()):
        wave = measure.read_wrdata(bench.folder / f"{name}.txt", CHARGE_COLUMNS)
        waves[name] = wave
        t = wave["time"]
        for k, (start, stop, _, _) in enumerate(deck_windows[1:count + 1]):
            keep = (t >= start) & (t <= stop)
            current = -wave["q"][keep]
            charges[row, k] = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t[keep]))
            both = (wave["up"][keep] > bench.vdd / 2) & (wave["dn"][keep] > bench.vdd / 2)
            overlap.append(np.sum(np.diff(t[keep]) * both[1:]))
        if np.any(np.diff(charges[row]) <= 0):
            raise FitError(f"pump charge of {name} does not rise with the phase error: "
                           + ", ".join(f"{q * 1e15:.3f}" for q in charges[row]) + " fC")
    result = {"charges": charges, "reset_s": float(np.median(overlap))}
    if comparator is None:
        return result
    if comparator not in windows:
        raise FitError(f"no charge deck {comparator} for the comparator")
    wave, windows = waves[comparator], windows[comparator]
    t = wave["time"]
    if len(windows) < count + 3 + 2 * COMPARATOR_CYCLES:
        raise FitError(f"{comparator} holds no comparator cycles")

    # integrator gain and offset from the two small-error runs, thresholds in ps of net error
    runs = {}
    for side, first in (("sub", count + 2), ("add", count + 3 + COMPARATOR_CYCLES)):
        error = COMPARATOR_ERRORS_PS[side]
        span = windows[first:first + COMPARATOR_CYCLES]
        t_start, t_end = span[0][0], span[-1][1]
        keep = (t >= t_start) & (t <= t_end)
        trips = measure.crossings(t[keep], wave[side][keep], bench.vdd / 2, "rise")
        if trips.size == 0:
            raise FitError(f"the comparator's {side} trigger never tripped in {COMPARATOR_CYCLES} cycles "
                           f"of {error:+.0f} ps")
        ends = np.array([stop for _, stop, _, _ in span])
        start_level = float(np.interp(t_start, t, wave["vint"]))
        levels = np.concatenate(([start_level], np.interp(ends, t, wave["vint"])))
        before = levels[:1 + np.count_nonzero(ends < trips[0])]
        if before.size < 3:
            raise FitError(f"the comparator's {side} trigger tripped within two cycles of {error:+.0f} ps")
        # a trip kicks vint back before the trigger's output settles, so the trip level is the integrator's
        # extreme before it rather than its level at the output's crossing
        ramp = wave["vint"][(t >= t_start) & (t <= trips[0])]
        runs[side] = {"per_cycle": float(np.mean(np.diff(before))), "start": start_level,
                      "trip": float(ramp.max() if side == "add" else ramp.min())}
    result["comparator"] = comparator_thresholds(runs)
    return result


def charge_slopes(charges, volts, span_ps=5):
    """UP and DN charge slopes near lock in amperes, from each row's charge at 0 and at +-span_ps, keyed by row."""
    errors = list(CHARGE_ERRORS_PS)
    if not all(e in errors for e in (-span_ps, 0, span_ps)):
        raise FitError(f"the charge rows hold no errors of 0 and +-{span_ps} ps")
    minus, zero, plus = (errors.index(e) for e in (-span_ps, 0, span_ps))
    figures = {}
    for row, vctrl in zip(charges, volts):
        tag = f"{round(vctrl * 100):03d}"
        up = (row[plus] - row[zero]) / (span_ps * 1e-12)
        down = (row[zero] - row[minus]) / (span_ps * 1e-12)
        figures[f"slope_up_ua_{tag}"] = up * 1e6
        figures[f"slope_dn_ua_{tag}"] = down * 1e6
        figures[f"slope_ratio_{tag}"] = up / down
    return figures


def comparator_thresholds(runs, errors=COMPARATOR_ERRORS_PS):
    """Integrator gain and input offset from the two runs' steps a cycle, and the trip levels as ps of net error.

    Each run is {"per_cycle": V, "start": V, "trip": V} for a steady error of
    errors[side] ps a cycle. The integrator moves by gain (error + offset)
    each cycle.
    """
    gain = (runs["add"]["per_cycle"] - runs["sub"]["per_cycle"]) / (errors["add"] - errors["sub"])
    if gain <= 0:
        raise FitError("the comparator's integrator does not follow the sign of the phase error")
    offset = runs["add"]["per_cycle"] / gain - errors["add"]
    sub = (runs["sub"]["start"] - runs["sub"]["trip"]) / gain
    add = (runs["add"]["trip"] - runs["add"]["start"]) / gain
    if sub <= 0 or add <= 0:
        raise FitError(f"comparator trip levels on the wrong side of the start: {sub:.1f} and {add:.1f} ps")
    return {"sub_ps": sub, "add_ps": add, "error_offset_ps": offset, "mv_per_ps": gain * 1e3}


# bias start-up and preset


def supply_ramp():
    # corners every BIAS_RAMP_STEP through the ramp and the first nanosecond after it, because the DAC's
    # reference mirror turns on in weak inversion there and a longer step stopped every corner at iref.
    # The DAC's current comes on later, once Iref has charged the reference line (2.5 ns at ff), and under
    # the 0.2 ns cap that edge stopped ff with doubled wire loads, so corners follow every
    # BIAS_TURN_ON_STEP until the bias has settled.
    times = [index * BIAS_RAMP_STEP for index in range(round(BIAS_FINE / BIAS_RAMP_STEP) + 1)]
    times += [BIAS_FINE + index * BIAS_TURN_ON_STEP
              for index in range(1, round((BIAS_TURN_ON - BIAS_FINE) / BIAS_TURN_ON_STEP) + 1)]
    points = [f"{t * 1e12:.0f}p {{vdd*{min(t / BIAS_RAMP, 1.0):.4g}}}" for t in times]
    return f"pwl({' '.join(points)})"


def logic_ramp():
    return f"pwl(0 0 {BIAS_RAMP * 1e12:.0f}p {{vdd}})"


def bias_deck(bench):
    """Supply ramp from 0 with the preset held, the logic levels and Iref coming up with the supply."""
    ramp = logic_ramp()
    text = bench.head("bias start-up from the supply ramp with the preset held").replace(
        "Vdd vdd 0 {vdd+0}", f"Vdd vdd 0 {supply_ramp()}")
    body, _ = bench.partial_top(["Xring", "Xdac", "Xv2i", "Xcp"])
    text += "".join(f"Vcode{line} {line} 0 {ramp if level else 0}\n"
                    for line, level in zip(DAC_LINES, dac_levels(BIAS_CODE)))
    text += f"Iref vdd iref pwl(0 0 {BIAS_RAMP * 1e12:.0f}p 20u)\nVen en 0 0\n"
    text += f"Vcp_en cp_en 0 0\nVpreset preset 0 {ramp}\nVref_inj ref_inj 0 0\nVref_pfd ref_pfd 0 0\n"
    text += f"Vsel sel 0 0\nVsel_b sel_b 0 {ramp}\nVup up 0 0\nVdn dn 0 0\n"
    text += f"Vup_b up_b 0 {ramp}\nVdn_b dn_b 0 {ramp}\n"
    text += body + "\n"
    text += (f".control\nset num_threads=1\noption method=trap\ntran 0.1n {BIAS_STOP:.4e} 0 0.2n uic\n"
             "let tend = time[length(time)-1]\necho tran_end $&tend\n"
             "wrdata bias.txt v(isum) v(vctrl) v(vbn)\n.endc\n.end\n")
    return text, BIAS_STOP


def read_bias(bench):
    wave = measure.read_wrdata(bench.folder / "bias.txt", ["isum", "vctrl", "vbn"])
    t = wave["time"]
    times = {}
    for name in ("isum", "vbn"):
        final = wave[name][-1]
        outside = np.flatnonzero(np.abs(wave[name] - final) > BIAS_SETTLE * abs(final))
        times[name] = float(t[outside[-1] + 1]) if outside.size else 0.0
    if max(times.values()) > 0.8 * BIAS_STOP:
        raise FitError("the bias has not settled by the end of the start-up run")
    if max(times.values()) > BIAS_TURN_ON:
        raise FitError(f"the bias settled at {max(times.values()) * 1e9:.2f} ns, after the supply's corners "
                       f"end at {BIAS_TURN_ON * 1e9:.0f} ns")
    return max(times.values()), float(wave["vctrl"][-1])


# the whole fit


def bare_params(bench, run_name, isum, table, charge_rows=None):
    grid = VCTRL_GRID.size
    rows = charge_rows if charge_rows is not None else [[e * 1e-16 for e in CHARGE_ERRORS_PS]]
    return Params(run=run_name, corner=bench.env["corner"], temp=bench.temp, vdd=bench.vdd,
                  vctrl_grid=VCTRL_GRID.tolist(), isum_a=isum.tolist(), ring_isum_a=table[:, 0].tolist(),
                  ring_hz=table[:, 1].tolist(), icp_up_a=[0.0] * grid, icp_dn_a=[0.0] * grid, icp_code=0x80,
                  charge_vctrl=[VCTRL_MID] if charge_rows is None else list(CHARGE_VCTRLS),
                  charge_error_s=[e * 1e-12 for e in CHARGE_ERRORS_PS], charge_c=rows,
                  leak_idle_a=[0.0] * grid, leak_standby_a=[0.0] * grid, cf_f=bench.cf, vmid=VCTRL_MID,
                  preset_tau_s=0.0)


def tempco_temperatures(temp, span=TEMPCO_SPAN, limits=TEMP_RANGE):
    """The corner's temperature and span either side, clipped to the specification's range."""
    return sorted({min(max(temp + offset, limits[0]), limits[1]) for offset in (-span, 0.0, span)})


def tempco_table(frequencies, temps, temp):
    """Frequency against that at temp for each code's row of frequencies over temps, and the slope of the
    last row over the whole span as a share a degree."""
    temps = list(temps)
    if temp not in temps or len(temps) < 2:
        raise FitError(f"the tempco runs at {temps} C do not hold the corner's {temp:g} C")
    home = temps.index(temp)
    rows = [[f / row[home] for f in row] for row in frequencies]
    if any(not all(np.isfinite(rows[i][j]) and rows[i][j] > 0 for j in range(len(temps))) for i in range(len(rows))):
        raise FitError("a tempco run gave no frequency")
    slope = (rows[-1][-1] - rows[-1][0]) / (temps[-1] - temps[0])
    return rows, slope


def memory_attempts(bench, plans, n=16, first_ran=False):
    """The first (name, code, plan) whose memory run keeps fb at every edge read, with its figures."""
    errors = []
    for index, (name, code, plan) in enumerate(plans):
        try:
            ran = first_ran and index == 0
            if not ran:
                plan = memory_probe(bench, f"{name}_probe", code, plan, n)
            figures, ring = memory_run(bench, name, code, plan, n, ran=ran)
            return code, plan, figures, ring
        except FitError as error:
            progress(f"{name}: {error}")
            errors.append(f"{name}: {error}")
    raise FitError("no in-situ memory run kept fb: " + "; ".join(errors))


def memory_report(ring, figures):
    return {"phase_memory": ring["phase_memory"], "fb_drag": ring["fb_drag"], "injection_slope": figures["memory"],
            "fb_slope": figures["slope"], "fb_slope_late_step": figures["late"]["fb_slope"],
            "fb_slope_early_step": figures["early"]["fb_slope"], "injection_slope_late_step": figures["late"]["memory"],
            "injection_slope_early_step": figures["early"]["memory"]}


def fit(env, folder, run_name, n=16):
    """Every block figure of the loop model at the corner, from the corner's own netlist."""
    bench = Bench(env, folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # bias currents of every code, then the free-running ring over their range
    bench.run({"dc": (dc_deck(bench, "dc"), None)})
    isum = read_dc(bench, "dc")
    sweep_text, sweep_stop, windows = sweep_deck(bench, 0.97 * isum.min(), 1.03 * isum.max())
    logs = bench.run({"ring_sweep": (sweep_text, sweep_stop), "bias": bias_deck(bench)})
    table = read_sweep(bench, windows)
    bias_start, _ = read_bias(bench)
    for current, f in table:
        progress(f"sweep: isum {current * 1e6:7.1f} uA  f {f / 1e9:.4f} GHz")

    # the in-situ run takes the code that locks at the middle of the window, with the reference period
    # lengthened as in the phase-step fit, since m and d change with where the ring's own edge falls
    free = bare_params(bench, run_name, isum, table)
    code = lock_code_for(free, n * F_REF)
    plans = [(f"insitu_{round(offset * 1e12)}ps", code, MemoryPlan(VCTRL_MID, T_REF + offset))
             for offset in INSITU_PERIOD_OFFSETS]
    progress(f"in-situ code {code} (0x{code:02X})")

    # tempco at the codes of 2.0 and 4.0 GHz over the corner's relock temperatures
    codes = [lock_code_for(free, target) for target in TEMPCO_TARGETS]
    temps = tempco_temperatures(bench.temp)
    tempco_runs = {}
    for code in codes:
        for temp in temps:
            name = f"free_{code}" if temp == bench.temp else f"free_{code}_{temp:g}C".replace("-", "m")
            tempco_runs[name] = (code, temp)

    mid = int(np.argmin(np.abs(VCTRL_GRID - VCTRL_MID)))
    charge_runs, charge_fallback, charge_windows = charge_decks(bench, plans[0][1], CHARGE_VCTRLS, "charge",
                                                                VCTRL_MID, isum=float(isum[plans[0][1], mid]))
    probe = f"{plans[0][0]}_probe"
    probe_run, probe_fallback = memory_run_decks(bench, probe, plans[0][1], plans[0][2], n,
                                                 last=MEMORY_PROBE_EDGES)
    logs.update(bench.run({
        **probe_run,
        **{name: free_deck(bench, name, code, [(VCTRL_MID, 0.0)], temp=None if temp == bench.temp else temp)
           for name, (code, temp) in tempco_runs.items()},
        "free_supply": free_deck(bench, "free_supply", codes[-1], [(VCTRL_MID, VDD_STEP)]),
    }, fallback=probe_fallback))
    plans[0] = (plans[0][0], plans[0][1], probed_plan(bench, probe, plans[0][2]))
    memory_runs, memory_fallback = memory_run_decks(bench, plans[0][0], plans[0][1], plans[0][2], n)
    logs.update(bench.run({**memory_runs, **charge_runs, **pump_decks(bench, plans[0][1], "pump")},
                          fallback={**charge_fallback, **memory_fallback}))
    problems = []
    try:
        insitu_code, plan, memory, ring = memory_attempts(bench, plans, n, first_ran=True)
    except FitError as error:
        problems.append(f"{error}, so the ring is not corrected for injection")
        insitu_code, plan, memory, ring = plans[0][1], plans[0][2], None, None
    frequencies = {name: read_free(bench, name, 1)[0] for name in tempco_runs}
    rows = [[frequencies[name] for name, (code, _) in tempco_runs.items() if code == row_code] for row_code in codes]
    ratios, tempco = tempco_table(rows, temps, bench.temp)
    direct = frequencies[f"free_{codes[-1]}"]
    supply_run = read_free(bench, "free_supply", 1)[0]
    pump = read_pump(bench, "pump", logs["pump_pump_idle"])
    charge = read_charge(bench, charge_windows, comparator=f"charge_{round(VCTRL_MID * 1000):03d}")
    for index, vctrl in enumerate(CHARGE_VCTRLS):
        progress(f"pump charge at {vctrl:.2f} V: " + ", ".join(
            f"{e:+d} ps {q * 1e15:+.3f} fC" for e, q in zip(CHARGE_ERRORS_PS, charge["charges"][index])))

    # the free table is scaled to the period that the loop sees under injection at the in-situ point, and
    # its gain there to the injected ring's
    ratio = ring["f_hz"] / free.ring_frequency(insitu_code, VCTRL_MID) if ring else 1.0
    free_gain = ratio * free.kvco(insitu_code, VCTRL_MID, step=plan.gain_step)
    gain = ring["kvco"] / free_gain if ring else 1.0
    comparator = charge["comparator"]
    if problems:
        run_name += ", with no injection correction of the ring"
    params = bare_params(bench, run_name, isum, table, charge["charges"].tolist())
    params = replace(params, ring_hz=(table[:, 1] * ratio).tolist(), icp_up_a=pump["up"].tolist(),
                     icp_dn_a=pump["dn"].tolist(), icp_code=plans[0][1], leak_idle_a=pump["idle"].tolist(),
                     leak_standby_a=pump["standby"].tolist(), cf_f=pump["cap"], vmid=pump["vmid"],
                     preset_tau_s=pump["cap"] / pump["preset_conductance"], tempco_per_c=tempco,
                     tempco_temps=temps, tempco_codes=codes, tempco_ratio=ratios,
                     supply_per_v=(supply_run - direct) / (VDD_STEP * direct),
                     cmp_threshold_ps=0.5 * (comparator["sub_ps"] + comparator["add_ps"]),
                     cmp_offset_ps=0.5 * (comparator["add_ps"] - comparator["sub_ps"]),
                     cmp_error_offset_ps=comparator["error_offset_ps"], bias_start_s=bias_start,
                     phase_memory=ring["phase_memory"] if ring else 0.0, fb_drag=ring["fb_drag"] if ring else 0.0,
                     injection_gain=gain, injection_vctrl=VCTRL_MID)

    zero = float(np.interp(0.0, charge["charges"][1], CHARGE_ERRORS_PS))
    params.figures = {
        "injection_ratio": ratio,
        "sweep_check_pct": (free.ring_frequency(codes[-1], VCTRL_MID) / direct - 1) * 100,
        "kvco_model_mhz_per_v": params.kvco(insitu_code, VCTRL_MID, step=KVCO_STEP) / 1e6,
        "kvco_free_mhz_per_v": free_gain / 1e6,
        "injection_gain": gain,
        "tempco_ppm_per_c": params.tempco_per_c * 1e6,
        **{f"tempco_ratio_{code}_{temp:g}c".replace("-", "m"): ratios[i][j]
           for i, code in enumerate(codes) for j, temp in enumerate(temps)},
        "supply_pct_per_v": params.supply_per_v * 100,
        "icp_up_dc_ua": float(np.interp(VCTRL_MID, VCTRL_GRID, pump["up"])) * 1e6,
        "icp_dn_dc_ua": float(np.interp(VCTRL_MID, VCTRL_GRID, pump["dn"])) * 1e6,
        "icp_pulse_ua_030": params.pump_gain(plans[0][1], VCTRL_LOW) * 1e6,
        "icp_pulse_ua_040": params.pump_gain(plans[0][1], VCTRL_MID) * 1e6,
        "icp_pulse_ua_050": params.pump_gain(plans[0][1], VCTRL_HIGH) * 1e6,
        "pump_zero_ps": zero,
        **charge_slopes(charge["charges"], CHARGE_VCTRLS),
        "pfd_overlap_ps": charge["reset_s"] * 1e12,
        "cf_ff": pump["cap"] * 1e15,
        "vmid_v": pump["vmid"],
        "leak_idle_na": float(np.interp(VCTRL_MID, VCTRL_GRID, pump["idle"])) * 1e9,
        "leak_standby_na": float(np.interp(VCTRL_MID, VCTRL_GRID, pump["standby"])) * 1e9,
        "standby_equilibrium_v": params.equilibrium(standby=True),
        "cmp_sub_ps": comparator["sub_ps"],
        "cmp_add_ps": comparator["add_ps"],
        "cmp_error_offset_ps": comparator["error_offset_ps"],
        "cmp_gain_mv_per_ps": comparator["mv_per_ps"],
        "bias_start_ns": bias_start * 1e9,
        "preset_tau_ns": params.preset_tau_s * 1e9,
    }
    if ring:
        params.figures.update({"insitu_code": insitu_code, "insitu_error_ps": memory["middle"] * 1e12,
                               "f_insitu_ghz": ring["f_hz"] / 1e9, "kvco_injected_mhz_per_v": ring["kvco"] / 1e6,
                               **memory_report(ring, memory)})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return params, cpu, problems


def fit_step(env, folder, code, vctrl, n=16, run_name="phase-step fit", also=()):
    """Only what the phase step needs, at code about vctrl: the injected ring's gain, phase memory and fb
    drag, the pump's charge against phase error and the filter's capacitance. The free ring also runs at
    each vctrl in also, such as the vctrl that a bench starts from.

    The ring is known only near code and vctrl, and the comparator, tempco,
    supply sensitivity and bias start-up are left unfitted.
    """
    bench = Bench(env, folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    segments = [(vctrl, 0.0), (vctrl - STEP_KVCO, 0.0), (vctrl + STEP_KVCO, 0.0)] + [(v, 0.0) for v in also]
    bench.run({"dc_step": (dc_deck(bench, "step"), None)})
    isum = read_dc(bench, "step")

    # one charge row at the settled vctrl, scaled by the pump's dc current away from it, with the ring's
    # bias from an ideal isum as in the full fit
    mid = int(np.argmin(np.abs(VCTRL_GRID - VCTRL_MID)))
    charge_runs, charge_fallback, charge_windows = charge_decks(bench, code, (vctrl,), "charge_step",
                                                                isum=float(isum[code, mid]))
    plans = [(f"insitu_step_{round(offset * 1e12)}ps", code, MemoryPlan(vctrl, T_REF + offset))
             for offset in INSITU_PERIOD_OFFSETS]
    probe = f"{plans[0][0]}_probe"
    bench.run(*memory_run_decks(bench, probe, code, plans[0][2], n, last=MEMORY_PROBE_EDGES))
    plans[0] = (plans[0][0], code, probed_plan(bench, probe, plans[0][2]))
    memory_runs, memory_fallback = memory_run_decks(bench, plans[0][0], code, plans[0][2], n)
    logs = bench.run({**memory_runs, "free_step": free_deck(bench, "free_step", code, segments), **charge_runs,
                      **pump_decks(bench, code, "step")},
                     fallback={**charge_fallback, **memory_fallback})
    pump = read_pump(bench, "step", logs["pump_step_idle"])
    charge = read_charge(bench, charge_windows)
    _, plan, memory, ring = memory_attempts(bench, plans, n, first_ran=True)
    free = read_free(bench, "free_step", len(segments))

    # the loop is locked at vctrl, so the free ring is scaled to n times the reference there, and its gain
    # there to the injected ring's; the in-situ ratio, which also holds the replicas' offset, is reported
    ratio = n * F_REF / free[0]
    table = np.array(sorted((float(np.interp(v, VCTRL_GRID, isum[code])), f * ratio)
                            for (v, _), f in zip(segments, free)))
    free_gain = (free[2] - free[1]) * ratio / (2 * STEP_KVCO)
    gain = ring["kvco"] / free_gain
    params = Params(run=run_name, corner=env["corner"], temp=bench.temp, vdd=bench.vdd,
                    vctrl_grid=VCTRL_GRID.tolist(), isum_a=isum.tolist(), ring_isum_a=table[:, 0].tolist(),
                    ring_hz=table[:, 1].tolist(), icp_up_a=pump["up"].tolist(), icp_dn_a=pump["dn"].tolist(),
                    icp_code=code, charge_vctrl=[vctrl], charge_error_s=[e * 1e-12 for e in CHARGE_ERRORS_PS],
                    charge_c=charge["charges"].tolist(), leak_idle_a=pump["idle"].tolist(),
                    leak_standby_a=pump["standby"].tolist(), cf_f=pump["cap"], vmid=pump["vmid"],
                    preset_tau_s=pump["cap"] / pump["preset_conductance"], phase_memory=ring["phase_memory"],
                    fb_drag=ring["fb_drag"], injection_gain=gain, injection_vctrl=vctrl)
    params.figures = {"kvco_mhz_per_v": params.kvco(code, vctrl, step=STEP_KVCO) / 1e6,
                      "kvco_free_mhz_per_v": free_gain / 1e6, "injection_gain": gain,
                      "insitu_error_ps": memory["middle"] * 1e12,
                      "reference_period_ns": plan.period * 1e9, "injection_ratio": ring["f_hz"] / free[0],
                      "lock_scale": ratio, "icp_pulse_ua": params.pump_gain(code, vctrl) * 1e6,
                      "cf_ff": pump["cap"] * 1e15, "g": params.gain(n, code, vctrl), **memory_report(ring, memory)}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return params, cpu


def lock_code_for(params, target, vctrl=VCTRL_MID):
    return int(np.argmin([abs(params.ring_frequency(code, vctrl) - target) for code in range(256)]))
