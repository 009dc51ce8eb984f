from mdll import spice

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = N * F_REF
EDGE = 50e-12
R_SOURCE = 500

PORTS = ("ref_in iref ref_pfd b0 b1 b2 b3 b4 b5 b6 b7 vctrl en rst_b div_rst n0 n1 n2 n3 n4 "
         "vbn up up_b dn dn_b rpfd fb clr clk_out vdd vss")


def code_sources(before, after=None, t_switch=None):
    """The DAC code as eight bit sources, stepping from before to after at t_switch if given."""
    lines = []
    for bit in range(8):
        first = (before >> bit) & 1
        if after is None:
            lines.append(f"Vb{bit} b{bit} vss {{{first}*vdd}}")
            continue
        second = (after >> bit) & 1
        lines.append(f"Vb{bit} b{bit} vss pwl(0 {{{first}*vdd}} {t_switch * 1e12:.0f}p {{{first}*vdd}} "
                     f"{(t_switch + EDGE) * 1e12:.0f}p {{{second}*vdd}})")
    return "\n".join(lines)


def deck(title, env, t_first, t_stop, vctrl, codes, t_release, control, offsets=()):
    """A deck of the timing core of spice/mdll.spice at N = 16 with its logic nets driven by sources.

    The loop filter node is held at vctrl, and the divider and the PFD leave reset at t_release.
    The pump and the comparator are not in the core, so up and dn carry only their routes. offsets
    moves the reference edges in turn, as in spice.reference_pwl.
    """
    word = "\n".join(f"Vn{bit} n{bit} vss {{{(N >> bit) & 1}*vdd}}" for bit in range(5))
    release = f"{t_release * 1e12:.0f}p"
    released = f"{(t_release + EDGE) * 1e12:.0f}p"
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
.include {spice.ROOT}/spice/mdll.spice

* the dynamic nodes of div and pfd have no dc path, so the operating point needs a shunt
.option rshunt=1e10

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref 20u
Vref ref_src vss pwl({spice.reference_pwl(env['vdd'], t_first, t_stop, T_REF, EDGE, offsets=offsets)})
Rref ref_src ref_in {R_SOURCE}
Ven en vss pwl(0 0 50p 0 80p {{vdd}})
Vrst_b rst_b vss pwl(0 0 {release} 0 {released} {{vdd}})
Vdiv_rst div_rst vss pwl(0 {{vdd}} {release} {{vdd}} {released} 0)
Vctrl vctrl vss {vctrl:.5f}
{word}
{codes}

Xmdll {PORTS} mdll_core
Cload clk_out vss {{20f*cscale}}
Cclr_logic clr vss {{0.5f*cscale}}

.control
set num_threads=1
option method=trap
{control}
let tend = time[length(time)-1]
echo tran_end $&tend
.endc
.end
"""
