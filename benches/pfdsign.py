import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import measure, spice  # noqa: E402

N = 16
T_REF = 4e-9
T_FIRST = 2e-9
EDGE = 50e-12
R_SOURCE = 500
VCTRL = 0.40
T_RELEASE = 1e-9
T_SWITCH = 40e-9
T_STOP = 82e-9
MAX_STEP = 2e-12
JUDGED = 6
GRID = 0.1e-12

# slow and fast codes at each corner: at 0.40 V, 16 ring cycles take about 4.6 ns and 3.5 ns
CODES = {"tt": (112, 190), "ss": (104, 190), "ff": (148, 235)}


def code_sources(slow_code, fast_code):
    lines = []
    for bit in range(8):
        slow, fast = (slow_code >> bit) & 1, (fast_code >> bit) & 1
        lines.append(f"Vb{bit} b{bit} 0 pwl(0 {{{slow}*vdd}} {T_SWITCH:.4e} {{{slow}*vdd}} "
                     f"{T_SWITCH + EDGE:.4e} {{{fast}*vdd}})")
    return "\n".join(lines)


def deck(env, codes):
    routes = ["ref_pfd", "ref_inj", "refd", "rpfd", "fb"]
    wires = ["isum", "vbn", "sel", "sel_b", "ph1", "ph3", "ph5", "clr", "up", "up_b", "dn", "dn_b", "en", "rst",
             "rst_b"] + [f"b{bit}" for bit in range(8)]
    loads = "\n".join([f"Cw_{net} {net} 0 {{1.0f*wscale*cscale}}" for net in routes] +
                      [f"Cw_{net} {net} 0 {{0.5f*wscale*cscale}}" for net in wires])
    return f"""pfd sign after a step from a slow to a fast band under injection
.include {env['header']}
.include {env['netlist']}

* the dynamic nodes of div and pfd have no dc path, so the operating point needs a shunt
.option rshunt=1e10

Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Vref ref_src 0 pwl({spice.reference_pwl(env['vdd'], T_FIRST, T_STOP, T_REF, EDGE)})
Rref ref_src ref_in {R_SOURCE}
Vctrl vctrl 0 {VCTRL}
Ven en 0 pwl(0 0 50p 0 80p {{vdd}})
Vrst rst 0 pwl(0 {{vdd}} {T_RELEASE:.4e} {{vdd}} {T_RELEASE + EDGE:.4e} 0)
Vrst_b rst_b 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + EDGE:.4e} {{vdd}})
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {{vdd}}
{code_sources(*codes)}

* blocks as in the top level, with the filter node held
Xrefbuf ref_in ref_pfd ref_inj vdd 0 refbuf
Xring isum ref_inj ref_pfd sel sel_b en vbn ph1 ph2 ph3 ph4 ph5 refd vdd 0 ring
Xdiv ph1 ph3 ph5 n0 n1 n2 n3 n4 rst_b refd sel sel_b fb rpfd clr vdd 0 div
Xpfd rpfd fb rst clr up up_b dn dn_b vdd 0 pfd
Xv2i vctrl isum 0 v2i
Xdac b0 b1 b2 b3 b4 b5 b6 b7 iref isum vdd 0 dac
Xoutbuf ph5 clk_out vdd 0 outbuf
Cload clk_out 0 {{20f*cscale}}

* wire loads
{loads}

.control
set num_threads=1
option method=trap
tran 0.5p {T_STOP:.4e} 0 {MAX_STEP:.1e}
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata pfdsign.txt v(up) v(dn) v(ph5)
.endc
.end
"""


def net_per_cycle(wave, level, starts):
    """DN-only minus UP-only time in each reference cycle from starts."""
    result = []
    for start in starts:
        grid = np.arange(start, start + T_REF, GRID)
        up = np.interp(grid, wave["time"], wave["up"]) > level
        dn = np.interp(grid, wave["time"], wave["dn"]) > level
        result.append(((dn & ~up).sum() - (up & ~dn).sum()) * GRID)
    return np.array(result)


def ring_cycles(wave, level, start, stop):
    """Time of N free-running ring cycles, from the median ph5 period in a window."""
    edges = measure.crossings(wave["time"], wave["ph5"], level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2 * N:
        raise spice.SimulationError(f"only {edges.size} ph5 edges between {start:.3e} and {stop:.3e} s")
    return N * float(np.median(np.diff(edges)))


def main():
    env = spice.corner_environment()
    folder = env["dir"]
    spice.write_spiceinit(folder)

    if env["corner"] not in CODES:
        raise spice.SimulationError(f"no slow and fast codes for corner {env['corner']}")
    codes = CODES[env["corner"]]
    path = folder / "pfdsign.sp"
    path.write_text(deck(env, codes))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(path, folder, tstop=T_STOP)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    wave = measure.read_wrdata(folder / "pfdsign.txt", ["up", "dn", "ph5"])
    level = env["vdd"] / 2
    starts = T_FIRST + T_REF * np.arange(int((T_STOP - T_FIRST) / T_REF))
    fast = starts[(starts >= T_SWITCH) & (starts + T_REF <= T_STOP)]
    if fast.size < JUDGED:
        raise spice.SimulationError("too few reference cycles after the code step")
    judged = fast[-JUDGED:]
    net = net_per_cycle(wave, level, judged)

    slow_ns = ring_cycles(wave, level, T_SWITCH / 2, T_SWITCH) * 1e9
    fast_ns = ring_cycles(wave, level, judged[0], T_STOP) * 1e9
    print(f"codes: slow {codes[0]}, fast {codes[1]} at vctrl {VCTRL} V", file=sys.stderr)
    print("net dn minus up per cycle (ps): " + " ".join(f"{x * 1e12:.0f}" for x in net), file=sys.stderr)
    print(f"cpu: {cpu:.0f} s for {T_STOP * 1e9:.0f} ns", file=sys.stderr)

    print(f"wrong_sign_cycles = {int(np.sum(net < 0))}")
    print(f"fast_net_ps = {float(np.mean(net)) * 1e12:.1f}")
    print(f"slow_ring_ns = {slow_ns:.3f}")
    print(f"fast_ring_ns = {fast_ns:.3f}")

    # the case needs a ring that waits for the reference after the step, and one that was late before it
    if slow_ns < 1.05 * T_REF * 1e9 or fast_ns > 0.95 * T_REF * 1e9:
        print(f"codes {codes} no longer give a slow and a fast ring at this corner", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"pfdsign bench failed: {error}", file=sys.stderr)
        sys.exit(1)
