import math
import re
import resource
from pathlib import Path

import numpy as np

from mdll import spice
from mdll.core import DAC_LINES, dac_levels

NOTE = ("estimate from the schematic's impulse sensitivity (charge kicks in a noiseless ngspice transient) "
        "and .noise at bias points of the ring cycle; ngspice's transient carries no device noise")

BAND = (10e3, 100e6)
F_OUT = 4.0e9
R_SOURCE = 500
EDGE = 50e-12
T_FIRST = 2e-9
RELEASE = 1e-9
MAX_STEP = 2e-12
IREF = 20e-6
LOAD = 20e-15

# band search and oscillator gain
VCTRL_MID = 0.40
VCTRL_STEP = 0.05
SEARCH_START = 0.6e-9
SEARCH_CYCLES = 6
SEARCH_RUNS = 5

# charge kicks: five a reference period, clear of the injected cycle and of the reference's falling edge
KICKS = 20
SLOTS = (2.5, 4.25, 5.75, 9.0, 11.5)
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 3e-12
SETTLE_PERIODS = 3
BASE_PERIODS = 2

# .noise
BIAS_POINTS = 20
NOISE_FREQUENCIES = (1e5, 1e6, 1e7, 1e8, 1e9)
# both pump branches conduct for the PFD's reset delay in lock
PULSE = 20e-12

RING_NODES = ("ph1", "ph2", "ph3", "ph4", "ph5")
ROUTES = ("ref_pfd", "ref_inj", "refd", "rpfd", "fb")
WIRES = ("isum", "vbn", "sel", "sel_b", "ph1", "ph3", "ph5", "clr", "up", "up_b", "dn", "dn_b", "en", "rst_b")


class EstimateError(spice.SimulationError):
    pass


# netlist text

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt(text, cell):
    """Port list and body lines of one subcircuit of a netlist."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = [field for field in fields[2:] if "=" not in field]
            for end in range(index + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return ports, lines[index + 1:end]
            raise EstimateError(f"subcircuit {cell} has no .ends")
    raise EstimateError(f"no subcircuit {cell} in the netlist")


def probe_copy(text, cell, nets):
    """A copy of cell named cell_probe with internal nets brought out as extra ports."""
    ports, body = subckt(text, cell)
    inside = set()
    for line in body:
        fields = line.split()
        if fields and fields[0][0].upper() in "NRCMX":
            inside.update(fields[1:5] if fields[0][0].upper() in "NM" else fields[1:3])
    for net in nets:
        if net not in inside:
            raise EstimateError(f"{cell} has no net {net}")
    return ports, "\n".join([f".subckt {cell}_probe {' '.join(ports + list(nets))}"] + body + [".ends"])


def instance(name, cell, ports, rename=None):
    nets = {"vss": "0"}
    nets.update(rename or {})
    return f"X{name} " + " ".join(nets.get(port, port) for port in ports) + f" {cell}"


def level_sources(prefix, value, count, vdd_expr="{vdd}"):
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd_expr if (value >> bit) & 1 else 0}\n"
                   for bit in range(count))


def code_sources(code, vdd_expr="{vdd}"):
    return "".join(f"V{line} {line} 0 {vdd_expr if level else 0}\n" for line, level in zip(DAC_LINES, dac_levels(code)))


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise EstimateError(f"{path.name} holds no data")
    header, rows = lines[0], lines[1:]
    if len(header) != len(names) + 1:
        raise EstimateError(f"{path.name}: {len(header)} columns named, {len(names) + 1} expected")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise EstimateError(f"{path.name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise EstimateError(f"{path.name}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise EstimateError(f"{path.name}: non-finite value")
    table = {"time": data[:, 0]}
    for column, name in enumerate(names, start=1):
        table[name] = data[:, column]
    if np.any(np.diff(table["time"]) <= 0):
        raise EstimateError(f"{path.name}: the first column does not increase")
    return table


# transient benches

class Bench:
    def __init__(self, env, folder, n, f_ref):
        self.env = env
        self.folder = Path(folder)
        self.n = n
        self.f_ref = f_ref
        self.t_ref = 1 / f_ref
        self.vdd = float(env["vdd"])
        self.netlist = Path(env["netlist"]).read_text()
        self.ports = {cell: subckt(self.netlist, cell)[0]
                      for cell in ("refbuf", "ring", "div", "pfd", "dac", "v2i", "outbuf")}
        ring_ports, ring_probe = probe_copy(self.netlist, "ring", ("refd_inj", "nbias"))
        buffer_ports, buffer_probe = probe_copy(self.netlist, "refbuf", ("ref_b", "ref_drv"))
        self.ports["ring_probe"] = ring_ports + ["refd_inj", "nbias"]
        self.ports["refbuf_probe"] = buffer_ports + ["ref_b", "ref_drv"]
        self.probes = self.folder / "jitter_probes.spice"
        self.probes.write_text(ring_probe + "\n" + buffer_probe + "\n")
        self.cpu = 0.0

    def head(self, title):
        return (f"{title}\n.include {self.env['header']}\n.include {self.env['netlist']}\n.include {self.probes}\n"
                ".option rshunt=1e10\n\n")

    def run(self, name, text, t_stop=None):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            log = spice.run(path, self.folder, tstop=t_stop)
        finally:
            self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return log

    def blocks(self, code, vctrl, injection, t_stop):
        """refbuf, ring, divider, PFD load, DAC, V-to-I and output buffer as in the top level."""
        p = self.ports
        release = f"pwl(0 0 {RELEASE * 1e12:.0f}p 0 {(RELEASE + EDGE) * 1e12:.0f}p {{vdd}})" if injection else "0"
        loads = "".join(f"Cw_{net} {net} 0 {{1.0f*wscale*cscale}}\n" for net in ROUTES)
        loads += "".join(f"Cw_{net} {net} 0 {{0.5f*wscale*cscale}}\n" for net in WIRES)
        loads += "".join(f"Cw_{line} {line} 0 {{0.5f*wscale*cscale}}\n" for line in DAC_LINES)
        pwl = spice.reference_pwl(self.vdd, T_FIRST, t_stop, self.t_ref, EDGE)
        return (
            f"Vdd vdd 0 {{vdd}}\nIref vdd iref {IREF:g}\n"
            f"Vref ref_src 0 pwl({pwl})\nRref ref_src ref_in {R_SOURCE}\n"
            f"Vctrl vctrl 0 {vctrl:.5f}\n"
            "Ven en 0 pwl(0 0 50p 0 80p {vdd})\n"
            f"Vrst_b rst_b 0 {release}\nVdiv_rst div_rst 0 0\n"
            + level_sources("n", self.n, 5) + code_sources(code) + "\n"
            + instance("refbuf", "refbuf_probe", p["refbuf_probe"]) + "\n"
            + instance("ring", "ring_probe", p["ring_probe"]) + "\n"
            + instance("div", "div", p["div"]) + "\n"
            + instance("pfd", "pfd", p["pfd"], {"ref": "rpfd", "rst": "div_rst"}) + "\n"
            + "Vsense isum isum_sink 0\n"
            + instance("v2i", "v2i", p["v2i"], {"isum": "isum_sink"}) + "\n"
            + instance("dac", "dac", p["dac"], {"isum": "isum_sink"}) + "\n"
            + instance("outbuf", "outbuf", p["outbuf"], {"in": "ph5", "out": "clk_out"}) + "\n"
            + f"Cload clk_out 0 {{{LOAD * 1e15:g}f*cscale}}\n\n" + loads)

    def transient(self, name, code, vctrl, t_stop, injection, extra="", vectors=()):
        names = ["ph1", "ph2", "ph3", "ph4", "ph5", "isense"] + [alias for alias, _ in vectors]
        probes = ["v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)", "v(ph5)", "i(vsense)"] + [vector for _, vector in vectors]
        text = (self.head(f"ring at code {code} and vctrl {vctrl:.4f} V with the reference through refbuf")
                + self.blocks(code, vctrl, injection, t_stop) + extra
                + "\n.control\nset num_threads=1\noption method=trap\n"
                f"tran 0.5p {t_stop * 1e12:.0f}p 0 {MAX_STEP:.1e}\n"
                "let tend = time[length(time)-1]\necho tran_end $&tend\n"
                f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.txt {' '.join(probes)}\n.endc\n.end\n")
        self.run(name, text, t_stop)
        return read_table(self.folder / f"{name}.txt", names)

    def free_running(self, code, vctrl, tag):
        """Frequency and mean sink current of the ring with the divider held in reset."""
        t_stop = spice.on_grid(SEARCH_START + SEARCH_CYCLES / F_OUT)
        wave = self.transient(f"jitter_search_{tag}", code, vctrl, t_stop, injection=False)
        edges = rising(wave["time"], wave["ph5"], self.vdd / 2)
        edges = edges[edges >= SEARCH_START]
        if edges.size < 4:
            raise EstimateError(f"code {code} at {vctrl:.3f} V: {edges.size} ring edges after start")
        keep = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
        current = np.trapezoid(wave["isense"][keep], wave["time"][keep]) / (edges[-1] - edges[0])
        return (edges.size - 1) / (edges[-1] - edges[0]), current


def rising(time, wave, level):
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def crossings(time, wave, level):
    """Every crossing of level, with +1 for rising and -1 for falling."""
    above = wave >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def find_band(bench, target=F_OUT):
    """The code whose frequency at mid vctrl is nearest target, by a secant search over short free-running runs."""
    tried = {}

    def measure(code):
        if code not in tried:
            tried[code] = bench.free_running(code, VCTRL_MID, f"c{code}")[0]
        return tried[code]

    low, high = 128, 192
    for _ in range(SEARCH_RUNS):
        f_low, f_high = measure(low), measure(high)
        if f_high <= f_low:
            raise EstimateError(f"ring frequency does not rise from code {low} to {high}")
        guess = int(round(low + (target - f_low) * (high - low) / (f_high - f_low)))
        guess = min(max(guess, 0), 255)
        if guess in tried:
            break
        f_guess = measure(guess)
        low, high = (guess, high) if f_guess < target else (low, guess)
        if high - low <= 1:
            break
    return min(tried, key=lambda c: abs(tried[c] - target))


def oscillator_gain(bench, code):
    """Frequency against vctrl and against the sink current around the mid vctrl."""
    f_down, i_down = bench.free_running(code, VCTRL_MID - VCTRL_STEP, f"c{code}_down")
    f_up, i_up = bench.free_running(code, VCTRL_MID + VCTRL_STEP, f"c{code}_up")
    if f_up <= f_down or i_up == i_down:
        raise EstimateError(f"code {code}: frequency does not rise with vctrl")
    kvco = (f_up - f_down) / (2 * VCTRL_STEP)
    return {"f_down": f_down, "f_up": f_up, "kvco": kvco, "kcurrent": (f_up - f_down) / abs(i_up - i_down),
            "isum_down": abs(i_down), "isum_up": abs(i_up)}


def kick_plan(t_ref, count=KICKS):
    """Node, period and time of each kick.

    Kick k sits k / count of a ring cycle after its slot, so the windows between kicks keep
    their length. Nodes are then dealt out in order of phase, so that every node's kicks
    spread evenly over the ring cycle.
    """
    t_ring = 1 / F_OUT
    offsets = [SLOTS[index % len(SLOTS)] + index / count for index in range(count)]
    order = np.argsort([offset % 1.0 for offset in offsets], kind="stable")
    nodes = np.empty(count, dtype=int)
    nodes[order] = np.arange(count) % len(RING_NODES)
    return [{"node": RING_NODES[nodes[index]], "period": SETTLE_PERIODS + BASE_PERIODS + index // len(SLOTS),
             "offset": round(offsets[index] * t_ring * 1e12) * 1e-12} for index in range(count)]


def kick_sources(plan, t_ref, charge=KICK_CHARGE):
    # gaussian current pulses from behavioural sources, because pwl corners off the 10 ps grid
    # stop the transient with a time step too small
    peak = charge / (KICK_WIDTH * math.sqrt(2 * math.pi))
    lines = []
    for index, kick in enumerate(plan):
        centre = T_FIRST + kick["period"] * t_ref + kick["offset"]
        lines.append(f"Bkick{index} 0 {kick['node']} i={peak:.6g}*exp(-0.5*((time-{centre:.6e})/{KICK_WIDTH:.3e})^2)")
    return "\n".join(lines) + "\n"


def period_edges(edges, start, t_ref, boundary):
    times, directions = edges
    keep = (times >= start + boundary) & (times < start + boundary + t_ref)
    return times[keep] - start, directions[keep]


def quiet_boundary(times, mark):
    """Halfway between a node's last crossing before mark and its first one after."""
    before, after = times[times < mark], times[times >= mark]
    if before.size == 0 or after.size == 0:
        raise EstimateError("no crossing on both sides of the injected edge")
    return 0.5 * (before[-1] + after[0])


def impulse_sensitivity(edges, plan, t_ref, injected=0.0, split=None, charge=KICK_CHARGE, t_ring=1 / F_OUT):
    """Timing sensitivity (s/C, positive for a later edge) of each kick from the ring's crossings.

    edges maps each ring node to its crossing times and directions over the whole run, and
    injected is the time of the injected ph1 edge after the start of a reference period.
    Every reference period restarts the ring by injection, so a kick's shift is read
    against the same edges of the unkicked baseline periods, as the step in the mean
    shift of every node's crossings between the windows before and after the kick.
    Windows skip the first ring cycle after injection and the edges around split (the
    reference's falling edge), whose effect on the ring depends on the ring's own phase.
    """
    bases = [SETTLE_PERIODS + k for k in range(BASE_PERIODS)]
    first = T_FIRST + bases[0] * t_ref
    boundary = {node: quiet_boundary(edges[node][0], first + injected - 1e-12) - first for node in RING_NODES}
    baseline, floor = {}, 0.0
    for node in RING_NODES:
        runs = [period_edges(edges[node], T_FIRST + p * t_ref, t_ref, boundary[node]) for p in bases]
        counts = {len(times) for times, _ in runs}
        if len(counts) != 1 or counts == {0}:
            raise EstimateError(f"{node}: baseline periods hold {sorted(counts)} crossings")
        if any(np.any(directions != runs[0][1]) for _, directions in runs):
            raise EstimateError(f"{node}: baseline periods differ in edge order")
        stacked = np.array([times for times, _ in runs])
        late = stacked[0] >= injected + 1.5 * t_ring
        segments = [late] if split is None else [late & (stacked[0] < split - 0.15 * t_ring),
                                                 late & (stacked[0] > split + 0.3 * t_ring)]
        for used in segments:
            if used.sum() > 1:
                spread = stacked[:, used] - stacked[:, used].mean(axis=1, keepdims=True)
                floor = max(floor, float(np.max(np.ptp(spread, axis=0))))
        baseline[node] = (stacked.mean(axis=0), runs[0][1])

    rising_ph1 = baseline["ph1"][0][baseline["ph1"][1] > 0]
    periods = sorted({kick["period"] for kick in plan})
    samples, carried = [], {}
    for period in periods:
        start = T_FIRST + period * t_ref
        shifts_t, shifts = [], []
        for node in RING_NODES:
            times, directions = period_edges(edges[node], start, t_ref, boundary[node])
            base_times, base_directions = baseline[node]
            if len(times) != len(base_times) or np.any(directions != base_directions):
                raise EstimateError(f"{node}: period {period} holds {len(times)} crossings against "
                                    f"{len(base_times)} in the baseline")
            shifts_t.append(base_times)
            shifts.append(times - base_times)
        shifts_t, shifts = np.concatenate(shifts_t), np.concatenate(shifts)

        kicks = sorted((kick for kick in plan if kick["period"] == period), key=lambda kick: kick["offset"])
        bounds = [injected + 1.5 * t_ring - 0.8 * t_ring] + [kick["offset"] for kick in kicks] + \
            [kicks[-1]["offset"] + 2.5 * t_ring]

        def window_mean(low, high):
            keep = (shifts_t >= low) & (shifts_t < high)
            if keep.sum() < 3:
                raise EstimateError(f"period {period}: {keep.sum()} crossings between {low:.3g} and {high:.3g} s")
            return float(np.mean(shifts[keep]))

        for k, kick in enumerate(kicks):
            low, centre, high = bounds[k] + 0.8 * t_ring, bounds[k + 1], bounds[k + 2] - 0.05 * t_ring
            if split is not None and centre < split:
                high = min(high, split - 0.15 * t_ring)
            elif split is not None:
                low = max(low, split + 0.3 * t_ring)
            before = window_mean(low, centre - 0.05 * t_ring)
            after = window_mean(centre + 0.8 * t_ring, high)
            if k == 0:
                first_mean = before
            left = rising_ph1[rising_ph1 <= kick["offset"]]
            right = rising_ph1[rising_ph1 > kick["offset"]]
            if left.size == 0 or right.size == 0:
                raise EstimateError(f"kick at {kick['offset']:.4g} s is not inside a ring cycle")
            phase = (kick["offset"] - left[-1]) / (right[0] - left[-1])
            samples.append({"node": kick["node"], "phase": float(phase), "h": (after - before) / charge})
        carried[period] = (first_mean, after)

    # injection replaces the ring's edge only in part: alpha is the share of the shift at the end
    # of a period that is still there after the next injection, fitted with an offset because
    # the baseline periods may still carry some of the start-up
    pairs = [(carried[p][1], carried[p + 1][0]) for p in periods if p + 1 in carried]
    if len(pairs) < 3:
        raise EstimateError("too few pairs of kicked periods for the injection's carried share")
    end, start = np.array(pairs).T
    if np.ptp(end) <= 0:
        raise EstimateError("kicked periods end with equal shifts")
    alpha = float(np.polyfit(end, start, 1)[0])
    return samples, floor, alpha


def isf_moments(samples):
    """rms and mean over the cycle of each node's timing sensitivity (s/C)."""
    phases = (np.arange(200) + 0.5) / 200
    result = {}
    for node in RING_NODES:
        values = node_sensitivity(samples, node, phases)
        result[node] = (float(np.sqrt(np.mean(values ** 2))), float(np.mean(values)))
    return result


def node_sensitivity(samples, node, phases):
    """Periodic linear interpolation of one node's kick samples at the given phases."""
    points = sorted((s["phase"], s["h"]) for s in samples if s["node"] == node)
    if len(points) < 4:
        raise EstimateError(f"{node}: {len(points)} kicks")
    x = np.array([p for p, _ in points])
    y = np.array([h for _, h in points])
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(np.mod(phases, 1.0), x, y)


# .noise at bias points of the ring cycle

FORCED = ("ph1", "ph2", "ph3", "ph4", "ph5", "isum", "ref_in", "ref_b", "ref_drv", "ref_inj", "refd_inj")
HELD = ("sel", "sel_b")
COMPONENT = re.compile(r"_(1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$")


def noise_deck(bench, code, vctrl, points):
    """One deck with every ring and reference-path node held by a source, an analysis a point.

    A held node's source takes the short-circuit noise current of the devices on it; each
    point gives the node voltages of its instant, and the output is the point's weighted
    sum of those currents.
    """
    p = bench.ports
    names = [f"v_{net}" for net in FORCED + HELD] + [f"w_{net}" for net in FORCED]
    first = points[0]
    params = " ".join(f"{name}={first['params'][name]:.6g}" for name in names)
    lines = [bench.head(f"noise currents at {len(points)} bias points, code {code}, vctrl {vctrl:.4f} V"),
             f".param {params} v_up=1 v_dn=1 a_vdd=1 " + " ".join(f"a_{net}=0" for net in FORCED) + "\n",
             "Vdd vdd 0 dc {vdd} ac {a_vdd}", f"Iref vdd iref {IREF:g}", f"Vctrl vctrl 0 {vctrl:.5f}",
             "Ven en 0 {vdd}", "Vpreset preset 0 0",
             "Vup up 0 {v_up*vdd}", "Vup_b up_b 0 {(1-v_up)*vdd}", "Vdn dn 0 {v_dn*vdd}", "Vdn_b dn_b 0 {(1-v_dn)*vdd}",
             code_sources(code).rstrip()]
    lines += [f"V{net} {net} 0 {{v_{net}}}" for net in HELD]
    lines += [f"Vf_{net} {net} 0 dc {{v_{net}}} ac {{a_{net}}}" for net in FORCED]
    previous = "0"
    for net in FORCED:
        lines.append(f"Hw_{net} w_{net} {previous} Vf_{net} {{w_{net}}}")
        previous = f"w_{net}"
    lines += ["Hisum o_isum 0 Vf_isum 1", "Hpump o_pump 0 Vctrl 1",
              instance("refbuf", "refbuf_probe", p["refbuf_probe"]),
              instance("ring", "ring_probe", p["ring_probe"]),
              instance("v2i", "v2i", p["v2i"]), instance("dac", "dac", p["dac"]),
              instance("cp", "cp", subckt(bench.netlist, "cp")[0])]
    control = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    plot = 0
    for index, point in enumerate(points):
        if index > 0:
            control += [f"alterparam {name}={point['params'][name]:.6g}" for name in names]
            control.append("reset")
        if point.get("held"):
            # conductance and capacitance of the held node, from its own sources alone
            held = point["held"]
            branch = " + ".join(f"vf_{net}#branch" for net in held)
            control += ["alterparam a_vdd=0"] + [f"alterparam a_{net}=1" for net in held]
            control += ["reset", "ac dec 1 1e6 1e9", f"let node_y = {branch}",
                        "let node_g = abs(real(node_y[0]))", "let node_c = abs(imag(node_y[3]))/(2*pi*1e9)",
                        f"echo node {index} $&node_g $&node_c", "alterparam a_vdd=1"]
            control += [f"alterparam a_{net}=0" for net in held] + ["reset"]
        control.append("op")
        if point.get("held"):
            control += [f"let held = {branch}", f"echo held {index} $&held"]
        for output in point["analyses"]:
            plot += 2
            control += [f"noise v({output}) vdd dec 1 {low:g} {high:g} 1", f"setplot noise{plot - 1}",
                        f"wrdata jitter_noise_{index}_{output}.txt all"]
    # pump current with the UP branch alone on
    control += ["alterparam v_dn=0", "reset", "op", "let icp = vctrl#branch", "echo icp $&icp"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def read_noise(path):
    """Power density (one-sided) of every device's output noise and of its flicker part."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) != len(NOISE_FREQUENCIES) + 1 or rows[0][:1] != ["frequency"]:
        raise EstimateError(f"{path.name}: not a .noise table of {len(NOISE_FREQUENCIES)} frequencies")
    header = rows[0]
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise EstimateError(f"{path.name}: {error}") from error
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise EstimateError(f"{path.name}: ragged or non-finite rows")
    if not np.allclose(data[:, 0], NOISE_FREQUENCIES, rtol=1e-6):
        raise EstimateError(f"{path.name}: unexpected frequencies")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    totals = [name for name in columns if name.startswith("onoise_") and name + "_1overf" in columns]
    if not totals or "onoise_spectrum" not in columns:
        raise EstimateError(f"{path.name}: no device contributions")
    whole = columns["onoise_spectrum"] ** 2
    parts = sum(columns[name] ** 2 for name in totals)
    if np.any(np.abs(parts - whole) > 0.02 * whole + 1e-300):
        raise EstimateError(f"{path.name}: device contributions do not add up to the output noise")
    return {name[len("onoise_"):]: (columns[name] ** 2, columns[name + "_1overf"] ** 2) for name in totals}


GROUPS = {"xring": "ring", "xrefbuf": "reference", "xdac": "dac", "xv2i": "v2i", "xcp": "pump"}


def group_of(device):
    parts = device.lower().split(".")
    if len(parts) < 3 or parts[1] not in GROUPS:
        raise EstimateError(f"device {device} belongs to no noise source")
    return GROUPS[parts[1]]


def split_noise(devices):
    """Per device: white density near 10 MHz and near 1 GHz, and the flicker coefficient (density times f)."""
    f = np.array(NOISE_FREQUENCIES)
    result = {}
    for device, (total, flicker) in devices.items():
        white = np.clip(total - flicker, 0.0, None)
        result[device] = {"low": float(white[2]), "high": float(white[-1]),
                          "flicker": float(np.median(flicker * f))}
    return result


def ring_spectrum(points):
    """White and flicker terms of the ring's timing-rate noise from the weighted outputs at each bias point.

    The white term keeps the mean of the low-frequency amplitude (the part that reaches the
    phase directly) and the variance over the cycle of the high-frequency amplitude (the part
    folded down from the harmonics). Amplitudes are magnitudes, so the means are upper bounds.
    """
    devices = sorted(set().union(*[set(point) for point in points]))
    white, flicker = {}, {}
    for device in devices:
        low = np.sqrt([point.get(device, {}).get("low", 0.0) for point in points])
        high = np.sqrt([point.get(device, {}).get("high", 0.0) for point in points])
        slow = np.sqrt([point.get(device, {}).get("flicker", 0.0) for point in points])
        group = group_of(device)
        white[group] = white.get(group, 0.0) + low.mean() ** 2 + (high ** 2).mean() - high.mean() ** 2
        flicker[group] = flicker.get(group, 0.0) + slow.mean() ** 2
    return white, flicker


# the MDLL's noise transfer

def loop_terms(f, g, alpha, t_ref):
    z = np.exp(2j * np.pi * f * t_ref)
    return z, 1 / (1 - alpha / z + g / (z - 1))


def edge_average(weights, f, n, t_ref):
    j = np.arange(n)
    return np.abs(np.sum(weights * np.exp(-2j * np.pi * f[:, None] * j * t_ref / n), axis=1)) ** 2 / n ** 2


def oscillator_transfer(f, shift, g, alpha, n, t_ref):
    """Power gain from the ring's free-running timing at offset f + shift to the output at f.

    Injection restarts the ring's accumulated timing each reference cycle, keeping the share
    alpha, and the loop corrects the period by g of the PFD error. Output timing is averaged
    over the time of every one of the N edges.
    """
    nu = f + shift
    z, d = loop_terms(f, g, alpha, t_ref)
    j = np.arange(n) / n
    weights = (np.exp(2j * np.pi * nu[:, None] * j * t_ref) - 1 + (alpha * (z - 1) * d / z)[:, None]
               - j * (g * d)[:, None])
    return edge_average(weights, f, n, t_ref)


def reference_transfer(f, g, alpha, n, t_ref):
    z, d = loop_terms(f, g, alpha, t_ref)
    j = np.arange(n) / n
    weights = (1 - alpha * (z - 1) * d / z)[:, None] + j * (g * d)[:, None]
    return edge_average(weights, f, n, t_ref)


def pump_transfer(f, g, alpha, n, t_ref):
    """Power gain from a period drift entering the loop once a reference cycle (s a cycle) to the output."""
    z, d = loop_terms(f, g, alpha, t_ref)
    j = np.arange(n) / n
    weights = (alpha * d / (z * (z - 1)))[:, None] + j * ((1 - g * d / (z - 1)) / (z - 1))[:, None]
    return edge_average(weights, f, n, t_ref)


def oscillator_output(f, rate, g, alpha, n, t_ref, aliases=None):
    """Output timing density (s^2/Hz, one-sided) from a timing-rate density rate(offset) of the ring."""
    aliases = 4 * n if aliases is None else aliases
    total = np.zeros_like(f)
    for l in range(-aliases, aliases + 1):
        nu = np.abs(f - l / t_ref)
        total += rate(nu) / (2 * np.pi * nu) ** 2 * oscillator_transfer(f, -l / t_ref, g, alpha, n, t_ref)
    return total


def phase_noise(timing, f0):
    """L(f) in dBc/Hz from a one-sided timing density."""
    return 10 * np.log10(np.maximum((2 * np.pi * f0) ** 2 * timing / 2, 1e-30))


def integrated_jitter(f, level_dbc, f0, band=BAND):
    """rms jitter (s) of L(f) in dBc/Hz over the band, trapezoidal in log frequency."""
    f = np.asarray(f, dtype=float)
    level = np.asarray(level_dbc, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or f.size < 2:
        raise EstimateError("offsets and levels must be 1-d arrays of equal length")
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(level)):
        raise EstimateError("offsets must increase and levels be finite")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise EstimateError("the spectrum does not cover the band")
    keep = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    power = 2 * 10 ** (level[keep] / 10)
    x = np.log(f[keep])
    return math.sqrt(np.trapezoid(power * f[keep], x)) / (2 * math.pi * f0)


# bias points

def crossing_after(time, wave, level, after):
    times, _ = crossings(time, wave, level)
    later = times[times > after]
    if later.size == 0:
        raise EstimateError(f"no crossing after {after:.4g} s")
    return float(later[0])


def instant(wave, nets, t):
    return {net: float(np.interp(t, wave["time"], wave[net])) for net in nets}


def ring_points(wave, samples, start, vdd, count=BIAS_POINTS):
    """Bias points spread over one ring cycle in the middle of a baseline period, with ISF weights."""
    edges = rising(wave["time"], wave["ph1"], vdd / 2)
    edges = edges[edges > start + 6 / F_OUT]
    if edges.size < 2:
        raise EstimateError("no whole ring cycle in the baseline period")
    t0, t1 = edges[0], edges[1]
    points = []
    for index in range(count):
        phase = (index + 0.5) / count
        values = instant(wave, FORCED + HELD, t0 + phase * (t1 - t0))
        params = {f"v_{net}": value for net, value in values.items()}
        params.update({f"w_{net}": 0.0 for net in FORCED})
        for node in RING_NODES:
            params[f"w_{node}"] = float(node_sensitivity(samples, node, np.array([phase]))[0])
        points.append({"params": params, "phase": phase,
                       "analyses": ["w_refd_inj"] + (["o_isum", "o_pump"] if index == 0 else [])})
    return points


# ref_drv and ref_inj are one node to the noise, joined by 100 ohm
REFERENCE_STAGES = (("ref_b",), ("ref_drv", "ref_inj"), ("refd_inj",), ("ph1",))


def injection_edge(wave, start, vdd):
    """Time of the ph1 edge that the reference's rising edge injects after start."""
    t = crossing_after(wave["time"], wave["ref_in"], vdd / 2, start - 0.1e-9)
    for stage in REFERENCE_STAGES:
        t = crossing_after(wave["time"], wave[stage[-1]], vdd / 2, t)
    return t


def reference_points(wave, start, vdd):
    """A bias point at the mid-swing crossing of every stage from the reference edge to the injected ph1 edge."""
    t = crossing_after(wave["time"], wave["ref_in"], vdd / 2, start - 0.1e-9)
    points = []
    for stage in REFERENCE_STAGES:
        t = crossing_after(wave["time"], wave[stage[-1]], vdd / 2, t)
        values = instant(wave, FORCED + HELD, t)
        params = {f"v_{net}": value for net, value in values.items()}
        params.update({f"w_{net}": 1.0 if net in stage else 0.0 for net in FORCED})
        slope = np.gradient(wave[stage[-1]], wave["time"])
        points.append({"params": params, "stage": stage[0], "held": stage, "analyses": ["w_refd_inj"],
                       "slew": abs(float(np.interp(t, wave["time"], slope)))})
    return points


def log_values(log, key, fields):
    """The fields of every line of the log that starts with key."""
    found = re.findall(rf"^{key}" + r"\s+(\S+)" * fields + r"\s*$", log, flags=re.M)
    if not found:
        raise EstimateError(f"no '{key}' line in the noise log")
    try:
        return [[float(value) for value in ([row] if fields == 1 else row)] for row in found]
    except ValueError as error:
        raise EstimateError(f"'{key}' line in the noise log: {error}") from error


def combine(folder, ring, reference, log, kcurrent, g, alpha, n, f_ref, vdd, pulse=PULSE):
    """Each source's output phase noise and integrated jitter from the noise tables of one deck."""
    folder = Path(folder)
    f0 = n * f_ref
    t_ref = 1 / f_ref
    held = {int(index): abs(value) for index, value in log_values(log, "held", 2)}
    nodes = {int(index): (conductance, capacitance) for index, conductance, capacitance in log_values(log, "node", 3)}
    icp = abs(log_values(log, "icp", 1)[-1][0])

    def table(index, output):
        return split_noise(read_noise(folder / f"jitter_noise_{index}_{output}.txt"))

    white, flicker = ring_spectrum([table(index, "w_refd_inj") for index in range(len(ring))])
    bias = table(0, "o_isum")
    pump = table(0, "o_pump")

    # sources as one-sided densities
    kcur = kcurrent / f0
    rates = {}
    for name in ("ring", "dac", "v2i"):
        w = white.get(name, 0.0) + kcur ** 2 * sum(v["low"] for d, v in bias.items() if group_of(d) == name)
        a = flicker.get(name, 0.0) + kcur ** 2 * sum(v["flicker"] for d, v in bias.items() if group_of(d) == name)
        rates[name] = (w, a)
    ref_white, ref_flicker, stages = 0.0, 0.0, {}
    for offset, point in enumerate(reference, start=len(ring)):
        devices = table(offset, "w_refd_inj")
        if offset not in held or offset not in nodes:
            raise EstimateError(f"no operating point of reference stage {point['stage']} in the noise log")
        current = held[offset]
        conductance, capacitance = nodes[offset]

        # noise charge builds up over the edge, or over the node's own time constant where that is shorter
        edge = 0.6 * vdd / point["slew"]
        settle = capacitance / conductance if conductance > 0 else edge
        white_stage = sum(v["high"] for v in devices.values())
        flicker_stage = sum(v["flicker"] for v in devices.values())
        sigma = math.sqrt(white_stage * min(edge, settle / 2) / 2) / current
        ref_white += 2 * sigma ** 2 / f_ref
        ref_flicker += (min(edge, settle) / current) ** 2 * flicker_stage
        stages[point["stage"]] = {"sigma_fs": sigma * 1e15, "switching_ua": current * 1e6,
                                  "slew_v_per_ps": point["slew"] * 1e-12, "edge_ps": edge * 1e12,
                                  "node_ps": settle * 1e12, "node_ff": capacitance * 1e15}
    pump_white = sum(v["high"] for v in pump.values())
    pump_flicker = sum(v["flicker"] for v in pump.values())
    drift = (g / icp) ** 2

    f = np.geomspace(BAND[0], BAND[1], 301)
    timing = {}
    for name, (w, a) in rates.items():
        timing[name] = oscillator_output(f, lambda nu, w=w, a=a: w + a / nu, g, alpha, n, t_ref)
    timing["reference"] = (ref_white + ref_flicker / f) * reference_transfer(f, g, alpha, n, t_ref)
    timing["pump"] = drift * (pump_white * pulse / f_ref + pulse ** 2 * pump_flicker / f) * \
        pump_transfer(f, g, alpha, n, t_ref)
    spectra = {name: phase_noise(density, f0) for name, density in timing.items()}
    sources = {name: integrated_jitter(f, level, f0) * 1e12 for name, level in spectra.items()}
    total = phase_noise(sum(timing.values()), f0)
    free = phase_noise((rates["ring"][0] + rates["ring"][1] / f) / (2 * np.pi * f) ** 2, f0)

    return {"sources": sources, "spectra": spectra, "total": total, "free": free, "offsets": f,
            "jitter_ps": integrated_jitter(f, total, f0) * 1e12, "icp": icp, "stages": stages}


# the estimate

def estimate(env, folder, g, n=16, f_ref=250e6, code=None, vctrl=None, pulse=PULSE, plot=None, kicks=KICKS):
    """Integrated jitter at the output, 10 kHz to 100 MHz, and each source's share.

    An estimate from the schematic's sensitivities and .noise: every figure it returns
    comes from simulated kicks and noise densities, never from a noisy transient.
    """
    if n != 16 or abs(n * f_ref - F_OUT) > 1e-6 * F_OUT:
        raise EstimateError(f"the kick plan is laid out for N = 16 at {F_OUT / 1e9:.1f} GHz, not N = {n}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    f0 = n * f_ref
    t_ref = 1 / f_ref
    bench = Bench(env, folder, n, f_ref)
    vdd = bench.vdd

    # band, vctrl and the ring's gain from sink current
    if code is None:
        code = find_band(bench, f0)
    gain = oscillator_gain(bench, code)
    if vctrl is None:
        vctrl = VCTRL_MID - VCTRL_STEP + (f0 - gain["f_down"]) / (gain["f_up"] - gain["f_down"]) * 2 * VCTRL_STEP

    # impulse sensitivity from kicks in one injected transient
    plan = kick_plan(t_ref, kicks)
    # the last period's window ends after the next injected edge of every node
    t_stop = spice.on_grid(T_FIRST + (max(kick["period"] for kick in plan) + 1.25) * t_ref)
    nets = ("refd_inj", "ref_in", "ref_b", "ref_drv", "ref_inj", "isum", "sel", "sel_b")
    wave = bench.transient("jitter_kicks", code, vctrl, t_stop, injection=True,
                           extra=kick_sources(plan, t_ref), vectors=[(net, f"v({net})") for net in nets])
    edges = {node: crossings(wave["time"], wave[node], vdd / 2) for node in RING_NODES}
    base = T_FIRST + SETTLE_PERIODS * t_ref
    injected = injection_edge(wave, base, vdd) - base
    split = crossing_after(wave["time"], wave["refd_inj"], vdd / 2,
                           crossing_after(wave["time"], wave["ref_in"], vdd / 2, base + t_ref / 4)) - base
    samples, floor, alpha = impulse_sensitivity(edges, plan, t_ref, injected, split)

    # noise currents at the bias points
    ring = ring_points(wave, samples, base, vdd)
    reference = reference_points(wave, base, vdd)
    points = ring + reference
    log = bench.run("jitter_noise", noise_deck(bench, code, vctrl, points))
    parts = combine(folder, ring, reference, log, gain["kcurrent"], g, alpha, n, f_ref, vdd, pulse)

    result = {
        "jitter_ps": parts["jitter_ps"],
        "sources": parts["sources"],
        "note": NOTE,
        "code": code, "vctrl": vctrl, "g": g, "n": n, "f_out": f0,
        "alpha": alpha, "floor_ps": floor * 1e12,
        "kvco_hz_per_v": gain["kvco"], "kcurrent_hz_per_a": gain["kcurrent"], "icp_a": parts["icp"], "pulse_s": pulse,
        "isf": samples, "isf_moments": isf_moments(samples), "reference_stages": parts["stages"],
        "offsets": parts["offsets"], "spectra": parts["spectra"], "total": parts["total"],
        "free_running_ring": parts["free"],
        "cpu_s": bench.cpu,
    }
    if plot is not None:
        plot_phase_noise(result, plot)
    return result


def plot_phase_noise(result, path):
    """Phase noise by source against offset, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 3.8), dpi=90)
    f = result["offsets"]
    axes.semilogx(f, result["free_running_ring"], color="0.6", linestyle="--", label="ring, free running")
    for name, level in result["spectra"].items():
        axes.semilogx(f, level, label=f"{name} ({result['sources'][name]:.2f} ps)")
    axes.semilogx(f, result["total"], color="black", linewidth=2, label=f"total ({result['jitter_ps']:.2f} ps rms)")
    axes.set_xlim(f[0], f[-1])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"{result['f_out'] / 1e9:.1f} GHz, N = {result['n']}, g = {result['g']:.2f}: estimate from "
                   "ISF and .noise", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(result):
    lines = [f"jitter: {NOTE}",
             f"jitter: code {result['code']}, vctrl {result['vctrl']:.3f} V, oscillator gain "
             f"{result['kvco_hz_per_v'] / 1e6:.0f} MHz/V, {result['kcurrent_hz_per_a'] * 1e-12:.2f} MHz/uA, "
             f"Icp {result['icp_a'] * 1e6:.1f} uA, pulse {result['pulse_s'] * 1e12:.0f} ps",
             f"jitter: {len(result['isf'])} kicks, baseline spread {result['floor_ps']:.3f} ps, "
             f"share kept through injection {result['alpha']:+.3f}"]
    lines.append("jitter: isf rms and mean (ps/fC) " + ", ".join(
        f"{node} {rms * 1e-3:.2f} {mean * 1e-3:+.2f}" for node, (rms, mean) in result["isf_moments"].items()))
    for name, value in result["sources"].items():
        lines.append(f"jitter: {name} {value:.3f} ps rms")
    lines.append(f"jitter: cpu {result['cpu_s']:.0f} s of ngspice")
    lines.append(f"jitter_ps = {result['jitter_ps']:.3f}")
    return "\n".join(lines)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="integrated jitter estimate at 4.0 GHz")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="corner header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--g", type=float, default=0.21, help="loop gain g")
    parser.add_argument("--code", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--plot", help="PNG of phase noise by source")
    args = parser.parse_args(argv)
    if args.header:
        env = {"dir": Path(args.folder), "header": Path(args.header).resolve(),
               "netlist": Path(args.netlist).resolve(), "vdd": args.vdd, "corner": "given"}
    else:
        env = spice.corner_environment()
    result = estimate(env, Path(args.folder or env["dir"]).resolve(), args.g, code=args.code, vctrl=args.vctrl,
                      plot=args.plot)
    print(report(result))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
