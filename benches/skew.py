import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import measure, ringsweep, spice  # noqa: E402

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = N * F_REF
EDGE = 50e-12
R_SOURCE = 500
FIRST_EDGE = 2e-9
RESET_END = 1e-9
CYCLES = 4
NATURAL = 3
VECTORS = ["ph1", "ph3", "ph5", "refd_inj", "refd", "fb", "rpfd", "sel", "sel_b", "clr", "armed_b"]
PROBES = "v(ph1) v(ph3) v(ph5) v(xring.refd_inj) v(refd) v(fb) v(rpfd) v(sel) v(sel_b) v(clr) v(xdiv.armed_b)"


class BenchError(Exception):
    pass


def deck(env, band, t_stop):
    vdd = env["vdd"]
    bits = "".join(f"Vb{b} b{b} vss {{{(band['code'] >> b) & 1}*vdd}}\n" for b in range(8))
    return f"""loaded reference and feedback path skew at 4.0 GHz
.include {env['header']}
.include {env['netlist']}
.option rshunt=1e10

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref 20u
Vref ref_src 0 pwl({spice.reference_pwl(vdd, FIRST_EDGE, t_stop, T_REF, EDGE)})
Rref ref_src ref_in {R_SOURCE}
Ven en vss pwl(0 0 50p 0 80p {{vdd}})
Vrst rst_b vss pwl(0 0 {RESET_END * 1e12:.0f}p 0 {RESET_END * 1e12 + 50:.0f}p {{vdd}})
Vpfd_rst pfd_rst vss 0
Vn0 n0 vss 0
Vn1 n1 vss 0
Vn2 n2 vss 0
Vn3 n3 vss 0
Vn4 n4 vss {{vdd}}
Vctrl vctrl vss {band['vctrl']:.5f}
{bits}
* cells as in the top level
Xrefbuf ref_in ref_pfd ref_inj vdd vss refbuf
Xring isum ref_inj ref_pfd sel sel_b en vbn ph1 ph2 ph3 ph4 ph5 refd vdd vss ring
Xdiv ph1 ph3 ph5 n0 n1 n2 n3 n4 rst_b refd sel sel_b fb rpfd clr vdd vss div
Xpfd rpfd fb pfd_rst clr up up_b dn dn_b vdd vss pfd
Xv2i vctrl isum vss v2i
Xdac b0 b1 b2 b3 b4 b5 b6 b7 iref isum vdd vss dac
Xoutbuf ph5 clk_out vdd vss outbuf
Cload clk_out vss {{20f*cscale}}

* routes
Cw_ref_pfd ref_pfd vss {{1.0f*wscale*cscale}}
Cw_ref_inj ref_inj vss {{1.0f*wscale*cscale}}
Cw_refd refd vss {{1.0f*wscale*cscale}}
Cw_rpfd rpfd vss {{1.0f*wscale*cscale}}
Cw_fb fb vss {{1.0f*wscale*cscale}}
Cw_isum isum vss {{0.5f*wscale*cscale}}
Cw_vbn vbn vss {{0.5f*wscale*cscale}}
Cw_sel sel vss {{0.5f*wscale*cscale}}
Cw_sel_b sel_b vss {{0.5f*wscale*cscale}}
Cw_ph1 ph1 vss {{0.5f*wscale*cscale}}
Cw_ph3 ph3 vss {{0.5f*wscale*cscale}}
Cw_ph5 ph5 vss {{0.5f*wscale*cscale}}
Cw_clr clr vss {{0.5f*wscale*cscale}}
Cw_up up vss {{0.5f*wscale*cscale}}
Cw_up_b up_b vss {{0.5f*wscale*cscale}}
Cw_dn dn vss {{0.5f*wscale*cscale}}
Cw_dn_b dn_b vss {{0.5f*wscale*cscale}}

.control
set num_threads=1
option method=trap
tran 1p {t_stop * 1e12:.0f}p 0 1p
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata skew.txt {PROBES}
.endc
.end
"""


def last_before(edges, t, window):
    found = edges[(edges < t) & (edges > t - window)]
    if found.size == 0:
        raise BenchError(f"no edge within {window * 1e12:.0f} ps before {t * 1e9:.4f} ns")
    return found[-1]


def first_after(edges, t, window):
    found = edges[(edges > t) & (edges < t + window)]
    if found.size == 0:
        raise BenchError(f"no edge within {window * 1e12:.0f} ps after {t * 1e9:.4f} ns")
    return found[0]


def figures(folder, vdd):
    wave = measure.read_wrdata(folder / "skew.txt", VECTORS)
    t = wave["time"]
    level = vdd / 2
    edges = {(name, kind): measure.crossings(t, wave[name], level, kind)
             for name in VECTORS for kind in ("rise", "fall")}
    period = 1 / F_OUT

    injected = []
    for rpfd in edges["rpfd", "rise"]:
        refd_inj = last_before(edges["refd_inj", "fall"], rpfd, period)
        injected.append((rpfd, refd_inj, np.interp(refd_inj, t, wave["sel"]) > level))
    if len(injected) < CYCLES + 1 or not all(flag for _, _, flag in injected[-(CYCLES + 1):]):
        raise BenchError(f"the last {CYCLES + 1} reference edges were not all injected")

    skews, mux_reference, mux_ring, rows = [], [], [], []
    for rpfd, refd_inj, _ in injected[-CYCLES:]:
        fb = edges["fb", "rise"][np.argmin(np.abs(edges["fb", "rise"] - rpfd))]
        ph5 = last_before(edges["ph5", "fall"], fb, period)
        sel_rise = last_before(edges["sel", "rise"], refd_inj, 2 * period)
        if sel_rise > refd_inj:
            raise BenchError("the reference edge came before sel opened")
        ph1 = first_after(edges["ph1", "rise"], refd_inj, period)
        skews.append((fb - ph5) - (rpfd - refd_inj))
        mux_reference.append(ph1 - refd_inj)

        # the cycles before the injected one, where ph5 makes the edge
        earlier = edges["ph5", "fall"][edges["ph5", "fall"] < ph5 - 0.5 * period][-NATURAL:]
        for natural in earlier:
            mux_ring.append(first_after(edges["ph1", "rise"], natural, period) - natural)

        ph1_fall = last_before(edges["ph1", "fall"], sel_rise, period)
        rows.append(np.array([ph1_fall, last_before(edges["ph3", "fall"], ph5, period), ph5, sel_rise,
                     last_before(edges["sel_b", "fall"], refd_inj, 2 * period),
                     last_before(edges["armed_b", "fall"], ph1_fall, 2 * period), refd_inj,
                     last_before(edges["refd", "fall"], rpfd, period), fb, rpfd, ph1,
                     first_after(edges["sel", "fall"], ph1, period),
                     first_after(edges["sel_b", "rise"], ph1, period),
                     first_after(edges["clr", "rise"], ph1, period),
                     first_after(edges["clr", "fall"], ph1, 2 * period),
                     first_after(edges["armed_b", "rise"], ph1, 2 * period),
                     first_after(edges["ph1", "fall"], ph1, 2 * period)]) - rpfd)
    names = ["ph1 fall", "ph3 fall", "ph5 fall", "sel rise", "sel_b fall", "armed_b fall", "refd_inj fall", "refd fall",
             "fb rise", "rpfd rise", "ph1 rise", "sel fall", "sel_b rise", "clr rise", "clr fall",
             "armed_b rise", "next ph1 fall"]
    for name, value in zip(names, np.mean(rows, axis=0)):
        print(f"timing: {name:14s} {value * 1e12:8.1f} ps from rpfd rising", file=sys.stderr)
    return {"skew_ps": np.mean(skews) * 1e12,
            "mux_skew_ps": (np.mean(mux_reference) - np.mean(mux_ring)) * 1e12,
            "mux_reference_ps": np.mean(mux_reference) * 1e12,
            "mux_ring_ps": np.mean(mux_ring) * 1e12}


def main():
    env = spice.corner_environment()
    folder = env["dir"]
    spice.write_spiceinit(folder)

    band = ringsweep.band_for(F_OUT)
    t_stop = spice.on_grid(FIRST_EDGE + (CYCLES + 1) * T_REF + 0.4e-9)
    path = folder / "skew.sp"
    path.write_text(deck(env, band, t_stop))
    spice.run(path, folder, tstop=t_stop)

    result = figures(folder, env["vdd"])
    print(f"band: code {band['code']} at vctrl {band['vctrl']:.3f} V; mux delay from refd_inj "
          f"{result['mux_reference_ps']:.1f} ps, from ph5 {result['mux_ring_ps']:.1f} ps", file=sys.stderr)
    print(f"skew_ps = {result['skew_ps']:.2f}")
    print(f"mux_skew_ps = {result['mux_skew_ps']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ringsweep.BenchError, spice.SimulationError, ValueError) as error:
        print(f"skew bench failed: {error}", file=sys.stderr)
        sys.exit(1)
