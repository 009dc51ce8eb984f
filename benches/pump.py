import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import measure, ringsweep, spice  # noqa: E402

F_OUT = 4.0e9
VCTRL = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]
WINDOW = (0.30, 0.50)
T_REF = 4e-9
EDGE = 50e-12
R_SOURCE = 500

# PFD errors near lock for the charge slopes, fb late by each
SLOPE_ERRORS = (-5e-12, 0.0, 5e-12)
SLOPE_CYCLES = 3
# a 10 ps cap misread the charge of a 25 ps pulse pair by up to three times, and 2 ps agreed with 1 ps within 1 %.
# The 2.5 ps cap keeps every input corner on its grid, because an off-grid corner can stop a long ASAP7 transient.
SLOPE_STEP = 2.5e-12
N = 16

# ring bias sweep around 4.0 GHz; tt needs 0.94 mA, ss and ff within 15 % of that
SWEEP_ISUM = (0.75e-3, 1.35e-3)
SWEEP_LEVELS = 5
# reset overlap window, ends included
RESET_WINDOW = (15e-12, 25e-12)

# against a 1 ps run at tt, 2 ps read the integrator's step a cycle within 1 % and the drift at lock within 5 %,
# in 46 % of the CPU; a run that stops at 2 ps is repeated at 1 ps
COMPARATOR_STEP = 2e-12
COMPARATOR_RETRY_STEP = 1e-12

# smallest band step in PFD time a reference cycle at 4.0 GHz (comparator section of the architecture)
BAND_STEP = 5.6e-12

# comparator cases: fb lead over ref in band steps, and the decision each must give; the
# margin cases must fire at half a step less 30 %, so T may grow by 30 % and still fire there
MARGIN = 0.5 / 1.3
CASES = [("lock", 0.0, "bypass"), ("fast_margin", MARGIN, "sub"), ("slow_margin", -MARGIN, "add"),
         ("fast_half", 0.5, "sub"), ("slow_half", -0.5, "add"),
         ("fast_step", 1.0, "sub"), ("slow_step", -1.0, "add")]

KIT = "asej='{n}*918e-18' adej='{n}*918e-18' psej='{n}*27e-9+68e-9' pdej='{n}*27e-9+68e-9'"


class BenchError(RuntimeError):
    pass


def reference_isum(table, target):
    """The ring's bias current at target frequency, from the swept (isum, f) table."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise BenchError("the frequency table needs two columns and two rows")
    if np.any(np.diff(table[:, 1]) <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError("the frequency table is not monotonic")
    if not table[0, 1] <= target <= table[-1, 1]:
        raise BenchError(f"{target / 1e9:.2f} GHz is outside the swept range")
    return float(np.interp(target, table[:, 1], table[:, 0]))


def worst_mismatch_pct(vctrl, up, down, window=WINDOW):
    """Largest |UP - DN| over their mean inside the window, in percent, with its sign."""
    vctrl, up, down = (np.asarray(x, dtype=float) for x in (vctrl, up, down))
    inside = (vctrl >= window[0] - 1e-9) & (vctrl <= window[1] + 1e-9)
    if not inside.any():
        raise BenchError("no point of the sweep inside the lock window")
    if np.any(up[inside] <= 0) or np.any(down[inside] <= 0):
        raise BenchError("a pump current is not positive inside the lock window")
    mismatch = 200 * (up[inside] - down[inside]) / (up[inside] + down[inside])
    return float(mismatch[np.argmax(np.abs(mismatch))])


def filter_capacitance(path=spice.ROOT / "spice/mdll.spice"):
    """Cf in farads from the top level's .param cf, before the corner's cscale."""
    found = re.findall(r"^\.param\s+cf\s*=\s*(\S+)", Path(path).read_text(), flags=re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} lines set .param cf, one is needed")
    number = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(f|p)?", found[0], flags=re.I)
    if not number:
        raise BenchError(f"{path}: cf = {found[0]} is not a capacitance")
    return float(number.group(1)) * {"f": 1e-15, "p": 1e-12, None: 1.0}[(number.group(2) or "").lower() or None]


def pump_gain(charge_lagging, charge_leading, offset):
    """Pump gain in amperes from the vctrl charge of one cycle with fb lagging and leading ref by offset.

    fb leading (ring fast) must take charge off vctrl and fb lagging must add it.
    """
    if not offset > 0:
        raise BenchError("the phase offset must be positive")
    if not (np.isfinite(charge_lagging) and np.isfinite(charge_leading)):
        raise BenchError("a pump charge is not finite")
    if not (charge_lagging > 0 > charge_leading):
        raise BenchError(f"pump charge {charge_lagging:.3g} C lagging and {charge_leading:.3g} C leading: wrong sign")
    return (charge_lagging - charge_leading) / (2 * offset)


def charge_slopes(errors, charges):
    """UP and DN charge slopes in amperes from the charge a cycle at -e, 0 and +e (fb late by each)."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.shape != (3,) or charges.shape != (3,) or not np.all(np.isfinite(charges)):
        raise BenchError("the charge slopes need a finite charge at -e, 0 and +e")
    if not (errors[0] < 0 == errors[1] < errors[2] and np.isclose(errors[0], -errors[2], rtol=1e-6, atol=0)):
        raise BenchError("the errors are not -e, 0 and +e")
    if not charges[0] < charges[1] < charges[2]:
        raise BenchError("the pump charge does not rise with the phase error: "
                         + ", ".join(f"{q * 1e15:+.3f}" for q in charges) + " fC")
    return (charges[2] - charges[1]) / errors[2], (charges[1] - charges[0]) / -errors[0]


def gain_per_kvco(icp, cf, n=N, f0=F_OUT):
    """g divided by the ring's gain in Hz/V, g = Kvco Icp N / (Cf f0^2)."""
    if not (icp > 0 and cf > 0):
        raise BenchError("Icp and Cf must be positive")
    return icp * n / (cf * f0 ** 2)


def window_values(vctrl, values, points=WINDOW):
    """values at each of the given vctrl points, which the sweep must hold."""
    vctrl, values = np.asarray(vctrl, dtype=float), np.asarray(values, dtype=float)
    found = []
    for point in points:
        at = np.flatnonzero(np.abs(vctrl - point) < 1e-6)
        if at.size != 1:
            raise BenchError(f"the sweep does not hold vctrl {point:.2f} V exactly once")
        found.append(float(values[at[0]]))
    return found


def reset_width(time, up, down, level, after):
    """Overlap of the first UP and DN pulses that both start after the given time."""
    rises = [measure.crossings(time, wave, level, "rise") for wave in (up, down)]
    falls = [measure.crossings(time, wave, level, "fall") for wave in (up, down)]
    starts = [r[r > after] for r in rises]
    if any(len(s) == 0 for s in starts):
        raise BenchError("no UP and DN pulse after the start time")
    start = max(s[0] for s in starts)
    ends = [f[f > start] for f in falls]
    if any(len(e) == 0 for e in ends):
        raise BenchError("an UP or DN pulse does not end")
    end = min(e[0] for e in ends)
    if end <= start:
        raise BenchError("UP and DN do not overlap")
    return end - start


def reset_figures(overlaps, window=RESET_WINDOW):
    """The overlap furthest from the window's centre, the least and the greatest, from every slope copy."""
    overlaps = np.asarray(overlaps, dtype=float)
    if overlaps.size == 0 or not np.all(np.isfinite(overlaps)) or np.any(overlaps <= 0):
        raise BenchError("the reset overlaps are missing or not positive")
    centre = 0.5 * (window[0] + window[1])
    worst = overlaps[np.argmax(np.abs(overlaps - centre))]
    return float(worst), float(overlaps.min()), float(overlaps.max())


def decision(sub, bypass, vdd):
    """The comparator's word from its two outputs at the end of a window."""
    high = [value > 0.7 * vdd for value in (sub, bypass)]
    low = [value < 0.3 * vdd for value in (sub, bypass)]
    if not all(h or lo for h, lo in zip(high, low)):
        raise BenchError(f"sub {sub:.3f} V and bypass {bypass:.3f} V are not logic levels")
    if high[0] and high[1]:
        raise BenchError("sub and bypass are both high")
    return "sub" if high[0] else "bypass" if high[1] else "add"


def printed(text, name):
    """A value that the deck printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M)
    if not found:
        raise BenchError(f"{name} is not in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def head(env, title, isum, rshunt=1e9):
    # the ring's own bias chain makes vbn; it does not oscillate with en low
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
.option rshunt={rshunt:g}

.subckt nor2 a b y vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=1 {KIT.format(n=1)}
Nn2 y b vss vss nmos_rvt l=20n nfin=1 {KIT.format(n=1)}
Np1 m a vdd vdd pmos_rvt l=20n nfin=3 {KIT.format(n=3)}
Np2 y b m vdd pmos_rvt l=20n nfin=3 {KIT.format(n=3)}
.ends

Vdd vdd 0 {{vdd}}
Xring isum 0 0 0 vdd 0 vbn ph1 ph2 ph3 ph4 ph5 refd vdd 0 ring
Isum isum 0 {isum:.6e}
Cvbn vbn 0 {{0.5f*wscale*cscale}}
"""


def clocked_pfd(prefix, lead, rst="0"):
    """ref and fb through 500 ohm and a NOR2 into a PFD loaded by the comparator; the caller adds the pump."""
    p = prefix
    return f"""Vref{p} ref_src{p} 0 pulse({{vdd}} 0 {1e-9 + lead / 2:.6e} {EDGE} {EDGE} 1.95n 4n)
Vfb{p} fb_src{p} 0 pulse({{vdd}} 0 {1e-9 - lead / 2:.6e} {EDGE} {EDGE} 1.95n 4n)
Rref{p} ref_src{p} ref_in{p} {R_SOURCE}
Rfb{p} fb_src{p} fb_in{p} {R_SOURCE}
Xrefg{p} ref_in{p} 0 ref{p} vdd 0 nor2
Xfbg{p} fb_in{p} 0 fb{p} vdd 0 nor2
Cref{p} ref{p} 0 {{1f*wscale*cscale}}
Cfb{p} fb{p} 0 {{1f*wscale*cscale}}
Xpfd{p} ref{p} fb{p} {rst} 0 vbn up{p} up_b{p} dn{p} dn_b{p} vdd 0 pfd
Xcmp{p} up{p} up_b{p} dn{p} dn_b{p} clr vbn sub{p} bypass{p} vdd 0 acqcmp
Cup{p} up{p} 0 {{0.5f*wscale*cscale}}
Cupb{p} up_b{p} 0 {{0.5f*wscale*cscale}}
Cdn{p} dn{p} 0 {{0.5f*wscale*cscale}}
Cdnb{p} dn_b{p} 0 {{0.5f*wscale*cscale}}
Csub{p} sub{p} 0 {{0.5f*wscale*cscale}}
Cbypass{p} bypass{p} 0 {{0.5f*wscale*cscale}}
"""


def pump_deck(env, isum):
    # the weakest shunt that still solves at ff, since every shunt on the pump's nodes reads as vctrl leakage
    return head(env, "pump currents against vctrl", isum, rshunt=1e10) + f"""
* one copy a state: UP on, DN on, idle with en high, disabled
Vc vc 0 0.4
Vup vc_up vc 0
Vdn vc_dn vc 0
Vidle vc_idle vc 0
Voff vc_off vc 0
Xup vdd 0 0 vdd vbn vdd 0 vmid_up vc_up vdd 0 cp
Xdn 0 vdd vdd 0 vbn vdd 0 vmid_dn vc_dn vdd 0 cp
Xidle 0 vdd 0 vdd vbn vdd 0 vmid_idle vc_idle vdd 0 cp
Xoff 0 vdd 0 vdd vbn 0 0 vmid_off vc_off vdd 0 cp

.control
set num_threads=1
set wr_singlescale
op
print v(vbn)
dc Vc {VCTRL[0]} {VCTRL[-1]} 0.05
let up = i(Vup)
let down = -i(Vdn)
let idle = -i(Vidle)
let off = -i(Voff)
wrdata pump.txt up down idle off
.endc
.end
"""


def slope_deck(env, isum, vctrl, name):
    text = head(env, f"pump charge a cycle near lock, vctrl held at {vctrl:.2f} V", isum)
    text += "Vclr clr 0 {vdd}\nVrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)\n"
    probes = []
    for index, error in enumerate(SLOPE_ERRORS):
        p = f"_e{index}"
        text += f"\n* fb late by {error * 1e12:+.0f} ps\n" + clocked_pfd(p, -error, rst="rst")
        text += f"Xcp{p} up{p} up_b{p} dn{p} dn_b{p} vbn vdd 0 vmid{p} vq{p} vdd 0 cp\n"
        text += f"Vhold{p} vhold{p} 0 {vctrl:g}\nVq{p} vhold{p} vq{p} 0\nCvmid{p} vmid{p} 0 {{0.5f*wscale*cscale}}\n"
        probes += [f"i(Vq{p})", f"v(up{p})", f"v(dn{p})"]
    t_stop = 1e-9 + SLOPE_CYCLES * T_REF - T_REF / 2
    text += f"""
.control
set num_threads=1
option method=trap
tran 0.5p {t_stop * 1e9:.2f}n 0 {SLOPE_STEP * 1e12:g}p
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata {name}.txt {' '.join(probes)}
.endc
.end
"""
    return text, t_stop


def read_slopes(path, vdd, t_stop):
    """Charge a cycle, UP and DN widths and the reset overlap of each copy over the last cycle."""
    names = [f"{kind}{index}" for index in range(len(SLOPE_ERRORS)) for kind in ("q", "up", "dn")]
    wave = measure.read_wrdata(path, names)
    t = wave["time"]
    start = t_stop - T_REF
    keep = t >= start
    result = []
    for index in range(len(SLOPE_ERRORS)):
        current = -wave[f"q{index}"][keep]
        charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t[keep])))
        widths = []
        for kind in ("up", "dn"):
            rises = measure.crossings(t, wave[f"{kind}{index}"], vdd / 2, "rise")
            falls = measure.crossings(t, wave[f"{kind}{index}"], vdd / 2, "fall")
            rises = rises[rises > start]
            if rises.size != 1 or not np.any(falls > rises[0]):
                raise BenchError(f"{path.name}: copy {index} has {rises.size} {kind.upper()} pulses in its last cycle")
            widths.append(float(falls[falls > rises[0]][0] - rises[0]))
        overlap = reset_width(t, wave[f"up{index}"], wave[f"dn{index}"], vdd / 2, start)
        result.append({"charge": charge, "up": widths[0], "dn": widths[1], "overlap": overlap})
    return result


def comparator_deck(env, isum, step=COMPARATOR_STEP):
    text = head(env, "acquisition comparator over one window from the PFD", isum)
    text += "Vclr clr 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)\nVrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)\n"
    for name, steps, _ in CASES:
        text += f"\n* {name}: fb leads by {steps:+.1f} band step\n" + clocked_pfd("_" + name, steps * BAND_STEP, rst="rst")
        text += f"Xcp_{name} up_{name} up_b_{name} dn_{name} dn_b_{name} vbn vdd 0 vmid_{name} vctrl_{name} vdd 0 cp\n"
        text += f"Vctrl_{name} vctrl_{name} 0 0.4\n"
    # the one-step cases give the integrator's slope over the first cycle, before a trip kicks vint
    text += f"""
.control
set num_threads=1
option method=trap
tran {step * 1e12:g}p 36.2n 0 {step * 1e12:g}p
let tend = time[length(time)-1]
echo tran_end $&tend
"""
    for name, _, _ in CASES:
        text += f"meas tran sub_{name} find v(sub_{name}) at=36n\nmeas tran bypass_{name} find v(bypass_{name}) at=36n\n"
    text += """meas tran vmid find v(xcmp_lock.vmid) at=4.5n
meas tran vint_lock find v(xcmp_lock.vint) at=36n
meas tran fall_a find v(xcmp_fast_step.vint) at=4.9n
meas tran fall_b find v(xcmp_fast_step.vint) at=8.9n
meas tran rise_a find v(xcmp_slow_step.vint) at=4.9n
meas tran rise_b find v(xcmp_slow_step.vint) at=8.9n
.endc
.end
"""
    return text


def slopes(printed_values, lead):
    """Integrator step a cycle per second of PFD error, discharging and charging."""
    v = printed_values
    falling = (v["fall_a"] - v["fall_b"]) / lead
    rising = (v["rise_b"] - v["rise_a"]) / lead
    if falling <= 0 or rising <= 0:
        raise BenchError("the integrator does not move with the sign of the error")
    return falling, rising


def main():
    env = spice.corner_environment()
    cf = filter_capacitance()
    folder = env["dir"]
    spice.write_spiceinit(folder)
    vdd = env["vdd"]

    # only the bias at 4.0 GHz is needed, so a short sweep replaces the ring bench's dc run of every code
    ringsweep.prepare()
    table = ringsweep.frequency_sweep(*SWEEP_ISUM, count=SWEEP_LEVELS)
    if ringsweep.CLOSED_RUNS:
        raise BenchError("the ring sweep ran with sel closed, so its table is not the injected ring's")
    for current, f in table:
        print(f"sweep: isum {current * 1e6:7.1f} uA  f {f / 1e9:.4f} GHz")
    isum = reference_isum(table, F_OUT)
    print(f"ring bias at {F_OUT / 1e9:.1f} GHz: isum {isum * 1e6:.1f} uA")

    path = folder / "pump.sp"
    path.write_text(pump_deck(env, isum))
    log = spice.run(path, folder)
    print(f"vbn {printed(log, 'v(vbn)'):.4f} V")
    data = np.loadtxt(folder / "pump.txt", ndmin=2)
    if data.shape != (len(VCTRL), 5) or not np.all(np.isfinite(data)):
        raise BenchError(f"pump.txt has shape {data.shape} or non-finite values")
    vctrl, up, down, idle, off = data.T
    print("vctrl (V)  up (uA)  dn (uA)  mismatch (%)  idle (nA)  disabled (nA)")
    for row in zip(vctrl, up, down, idle, off):
        print(f"pump: {row[0]:.2f}  {row[1] * 1e6:7.2f}  {row[2] * 1e6:7.2f}  "
              f"{200 * (row[1] - row[2]) / (row[1] + row[2]):+6.2f}  {row[3] * 1e9:+8.3f}  {row[4] * 1e9:+8.3f}")
    inside = (vctrl > WINDOW[0] - 1e-9) & (vctrl < WINDOW[1] + 1e-9)
    centre = int(np.argmin(np.abs(vctrl - 0.40)))
    low, high = window_values(vctrl, 0.5 * (up + down))
    figures = {
        "icp_up_ua": up[centre] * 1e6,
        "icp_dn_ua": down[centre] * 1e6,
        "icp_030_ua": low * 1e6,
        "icp_050_ua": high * 1e6,
        "mismatch_pct": worst_mismatch_pct(vctrl, up, down),
        "leak_idle_na": idle[inside][np.argmax(np.abs(idle[inside]))] * 1e9,
        "leak_off_na": off[inside][np.argmax(np.abs(off[inside]))] * 1e9,
    }

    # charge slopes through the PFD with the loop's loads, one deck a window end
    cf_corner = cf * float(os.environ.get("SIGNOFF_CSCALE", "1"))
    decks = {}
    for vctrl in WINDOW:
        tag = f"{round(vctrl * 100):03d}"
        path = folder / f"slope_{tag}.sp"
        text, t_stop = slope_deck(env, isum, vctrl, f"slope_{tag}")
        path.write_text(text)
        decks[tag] = (path, t_stop)
    for path, t_stop in decks.values():
        spice.run(path, folder, tstop=t_stop)
    print(f"cf {cf * 1e15:.0f} fF, {cf_corner * 1e15:.1f} fF at the corner")
    overlaps = []
    for vctrl, (tag, (path, t_stop)) in zip(WINDOW, decks.items()):
        copies = read_slopes(folder / f"slope_{tag}.txt", vdd, t_stop)
        for error, copy in zip(SLOPE_ERRORS, copies):
            print(f"slope: vctrl {vctrl:.2f} V, fb late by {error * 1e12:+.0f} ps: {copy['charge'] * 1e15:+.4f} fC, "
                  f"UP {copy['up'] * 1e12:.2f} ps, DN {copy['dn'] * 1e12:.2f} ps, "
                  f"overlap {copy['overlap'] * 1e12:.2f} ps")
            overlaps.append(copy["overlap"])
        charges = [copy["charge"] for copy in copies]
        up, down = charge_slopes(SLOPE_ERRORS, charges)
        icp = pump_gain(charges[2], charges[0], SLOPE_ERRORS[2])
        figures[f"slope_up_ua_{tag}"] = up * 1e6
        figures[f"slope_dn_ua_{tag}"] = down * 1e6
        figures[f"slope_ratio_{tag}"] = up / down
        figures[f"icp_pulse_ua_{tag}"] = icp * 1e6
        figures[f"pump_offset_ps_{tag}"] = charges[1] / icp * 1e12
        # g is this times the ring's gain in GHz/V
        figures[f"g_per_ghz_v_{tag}"] = gain_per_kvco(icp, cf_corner) * 1e9
    worst, least, most = reset_figures(overlaps)
    figures["reset_ps"] = worst * 1e12
    figures["reset_least_ps"] = least * 1e12
    figures["reset_most_ps"] = most * 1e12
    figures["slope_ratio_worst"] = max((figures[f"slope_ratio_{tag}"] for tag in decks),
                                       key=lambda ratio: abs(np.log(ratio)))

    path = folder / "comparator.sp"
    path.write_text(comparator_deck(env, isum))
    try:
        log = spice.run(path, folder, tstop=36.2e-9)
    except spice.SimulationError as error:
        print(f"the comparator deck stopped at {COMPARATOR_STEP * 1e12:g} ps ({error}); "
              f"it is run again at {COMPARATOR_RETRY_STEP * 1e12:g} ps")
        path = folder / "comparator_fine.sp"
        path.write_text(comparator_deck(env, isum, COMPARATOR_RETRY_STEP))
        log = spice.run(path, folder, tstop=36.2e-9)
    wrong = 0
    for name, steps, expected in CASES:
        got = decision(printed(log, f"sub_{name}"), printed(log, f"bypass_{name}"), vdd)
        print(f"comparator: {name} ({steps * BAND_STEP * 1e12:+.1f} ps a cycle) gives {got}, expects {expected}")
        wrong += got != expected
    names = ("vmid", "vint_lock", "fall_a", "fall_b", "rise_a", "rise_b")
    values = {name: printed(log, name) for name in names}
    falling, rising = slopes(values, BAND_STEP)
    figures["cmp_wrong"] = wrong
    figures["slope_dn_mv_ps"] = falling * 1e-9
    figures["slope_up_mv_ps"] = rising * 1e-9
    figures["lock_drift_ps"] = (values["vint_lock"] - values["vmid"]) / (0.5 * (falling + rising)) / 8 * 1e12

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
