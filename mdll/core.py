import numbers

from mdll import spice

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = N * F_REF
EDGE = 50e-12
R_SOURCE = 500

DAC_LINES = tuple(f"b{bit}" for bit in range(4)) + tuple(f"t{segment}" for segment in range(1, 16))

PORTS = (f"ref_in iref ref_pfd {' '.join(DAC_LINES)} vctrl en rst_b div_rst n0 n1 n2 n3 n4 "
         "vbn up up_b dn dn_b rpfd fb clr clk_out vdd vss")


def dac_levels(code):
    """Levels of DAC_LINES for an 8-bit code, as mdll_ctrl drives them.

    b0..b3 are the low bits, and segment line tk is high when code[7:4] >= k.
    """
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= 0xFF:
        raise ValueError(f"no 8-bit DAC code: {code!r}")
    top = int(code) >> 4
    return [(int(code) >> bit) & 1 for bit in range(4)] + [int(top >= segment) for segment in range(1, 16)]


def code_sources(before, after=None, t_switch=None):
    """The DAC's lines as sources at code before, stepping to after at t_switch if given."""
    lines = []
    first_levels = dac_levels(before)
    second_levels = dac_levels(before if after is None else after)
    for line, first, second in zip(DAC_LINES, first_levels, second_levels):
        if after is None:
            lines.append(f"V{line} {line} vss {{{first}*vdd}}")
            continue
        lines.append(f"V{line} {line} vss pwl(0 {{{first}*vdd}} {t_switch * 1e12:.0f}p {{{first}*vdd}} "
                     f"{(t_switch + EDGE) * 1e12:.0f}p {{{second}*vdd}})")
    return "\n".join(lines)


def deck(title, env, t_first, t_stop, vctrl, codes, t_release, control, extra=""):
    """A deck of the timing core of spice/mdll.spice at N = 16 with its logic nets driven by sources.

    The loop filter node is held at vctrl, and the divider and the PFD leave reset at t_release.
    The pump and the comparator are not in the core, so up and dn carry only their routes unless
    the lines in extra add them.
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
Vref ref_src vss pwl({spice.reference_pwl(env['vdd'], t_first, t_stop, T_REF, EDGE)})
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
{extra}
.control
set num_threads=1
option method=trap
{control}
let tend = time[length(time)-1]
echo tran_end $&tend
.endc
.end
"""
