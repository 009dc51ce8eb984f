import os
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


ROOT = Path(__file__).resolve().parent.parent

OP_FAILED = "The operating point could not be simulated successfully"
TRANSIENT_OP = 20e-9
TRANSIENT_OP_STEP = 10e-12
TRANSIENT_OP_FINE = 5e-9
TRANSIENT_OP_FINE_STEP = 1e-12
# looser than ngspice's 1 pA and 1 uV, tried in this order; the looser 1 nA and 100 uV are still
# below reltol's share of every current and level that a figure reads (0.1 % of 1 uA and of 0.1 V)
RELAXED = ("abstol=1e-10 vntol=1e-5", "abstol=1e-9 vntol=1e-4")


def corner_environment():
    """The run folder, header and netlist that the sign-off tool hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"no BSIM-CMG model library at {osdi}")
    Path(folder, ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")


def run(deck, folder, tstop=None):
    """Runs one ngspice deck in batch mode and returns its log text.

    ngspice can abandon a transient (timestep too small) and still exit 0,
    so a transient deck echoes its last time point and that is checked here.
    """
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    result, text = _ngspice(deck, folder, log)
    # a transient deck whose operating point failed can still exit 0 after ngspice's own transient
    # operating point fails too; a .dc deck is never rerun this way
    if OP_FAILED in text and (result.returncode != 0 or tstop is not None):
        tried = "newton"
        for name, change, note in FALLBACKS:
            if OP_FAILED not in text:
                break
            # every rerun writes its own deck, and the failed run's log keeps the name of what it tried
            log.rename(log.with_suffix(f".{tried}.log"))
            result, text = _rerun(deck, folder, log, name, change)
            text = note + "\n" + text
            tried = name
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    # a singular matrix during gmin stepping is only a warning: the
    # operating point either converges by source stepping or ends in an error
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    if tstop is not None:
        reached = end_time(text, log)
        if reached < tstop * (1 - 1e-6):
            raise SimulationError(f"{deck}: transient stopped at {reached:.4g} s of {tstop:.4g} s")
    return text


def _ngspice(deck, folder, log):
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return result, log.read_text(errors="replace")


def _optran(step, span):
    """A deck change that takes the operating point from a transient from zero, in steps of step over span."""
    def change(deck, text):
        if not re.search(r"^\.control\s*$", text, flags=re.M):
            raise SimulationError(f"{deck}: no .control section for the transient operating point")
        return re.sub(r"^\.control\s*$", f".control\noptran 0 0 0 {step:g} {span:g} 0", text, count=1, flags=re.M)
    return change


def _options(options):
    """A deck change that puts options on the line after the title."""
    def change(deck, text):
        title, _, body = text.partition("\n")
        return f"{title}\n.option {options}\n{body}"
    return change


# What a transient deck whose operating point failed tries next, in order, each from the deck as written.
# ngspice's own transient operating point starts from the failed stepping's last iterate and steps by
# 100 ns, and it fails on the whole loop at ff; from zero, with 10 ps steps over 20 ns, it converges.
# At ff and -20 C the DAC beside the ring's injection mux sends Newton to NaN from every start, transient
# operating point included, and solves at once with the first of RELAXED; the live band sweep of the
# whole loop at ss, -40 C and 0.665 V needs the second. The outbuf bench's fourth mismatch seed at ff
# solves only from a transient in 1 ps steps.
FALLBACKS = [
    ("transient_op", _optran(TRANSIENT_OP_STEP, TRANSIENT_OP), f"operating point from a {TRANSIENT_OP * 1e9:g} ns transient"),
    ("relaxed1", _options(RELAXED[0]), f"operating point with {RELAXED[0]}"),
    ("relaxed2", _options(RELAXED[1]), f"operating point with {RELAXED[1]}"),
    ("transient_op_fine", _optran(TRANSIENT_OP_FINE_STEP, TRANSIENT_OP_FINE),
     f"operating point from a {TRANSIENT_OP_FINE * 1e9:g} ns transient in {TRANSIENT_OP_FINE_STEP * 1e12:g} ps steps"),
]


def _rerun(deck, folder, log, name, change):
    deck = Path(deck)
    rerun = deck.with_name(f"{deck.stem}_{name}.sp")
    rerun.write_text(change(deck, deck.read_text()))
    return _ngspice(rerun, folder, log)


def end_time(text, log):
    """The last time point that a transient deck echoed as tran_end into its log text."""
    found = re.findall(r"^tran_end\s+(\S+)", text, flags=re.M)
    if not found:
        raise SimulationError(f"no end time in the log; see {log}")
    return float(found[-1])


def on_grid(t):
    """t rounded to the 10 ps grid that PWL corners and stop times keep.

    Corners off the step grid can stop a long ASAP7 transient with a time
    step too small.
    """
    return 10e-12 * round(t / 10e-12)


def reference_pwl(vdd, t_first, t_stop, period=4e-9, edge=50e-12, step=0.0, t_step=None):
    """PWL points of the reference clock, with a phase step of step after t_step."""
    points = [(0.0, 0.0)]
    t_edge = t_first
    while t_edge < t_stop:
        rise = t_edge + (step if t_step is not None and t_edge > t_step else 0.0)
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        t_edge += period
    return " ".join(f"{on_grid(t) * 1e12:.0f}p {v:g}" for t, v in points)
