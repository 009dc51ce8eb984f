import re
from pathlib import Path

from mdll.spice import SimulationError

# threshold mismatch of one fin, shrinking as 1/sqrt(nfin)
SIGMA_V = 0.030
SEEDS = tuple(range(1, 11))

_DEVICE = re.compile(r"^(N\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos\S*\s.*)$", re.I | re.M)
_NFIN = re.compile(r"\bnfin=(\d+)\b", re.I)
_FINGERS = re.compile(r"\bnf=(\d+)\b", re.I)
_SEED = re.compile(r"^\.option\s+seed=\S+.*$", re.I | re.M)


def netlist(text, sigma=SIGMA_V):
    """The cells' netlist with a random threshold shift on every device.

    ngspice draws agauss afresh for each device in each subcircuit instance, so two
    instances of one cell get their own shifts, and the run's seed fixes them all.
    """
    if sigma <= 0:
        raise ValueError(f"no mismatch with sigma {sigma}")
    count = 0

    def shifted(match):
        nonlocal count
        line = match.group(1)
        if "delvtrand" in line.lower():
            raise SimulationError(f"a device already carries a threshold shift: {line[:60]}")
        fins = _NFIN.search(line)
        if fins is None:
            raise SimulationError(f"a device without nfin: {line[:60]}")
        fingers = _FINGERS.search(line)
        area = int(fins.group(1)) * (int(fingers.group(1)) if fingers else 1)
        count += 1
        return f"{line} delvtrand={{agauss(0,{sigma:g}/sqrt({area}),1)}}"

    text = _DEVICE.sub(shifted, text)
    if count == 0:
        raise SimulationError("no devices in the netlist to shift")
    return text


def header(text, seed):
    """The corner's header with its seed replaced by seed; ngspice keeps the first seed it reads."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"no seed: {seed!r}")
    if len(_SEED.findall(text)) != 1:
        raise SimulationError("the header does not set one seed")
    return _SEED.sub(f".option seed={seed}", text)


def write(env, folder, seed, sigma=SIGMA_V):
    """A seeded header and a shifted netlist in folder, and the env that points at them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    seeded_header = folder / f"header_seed{seed}.spice"
    seeded_header.write_text(header(Path(env["header"]).read_text(), seed))
    shifted = folder / f"cells_seed{seed}.spice"
    shifted.write_text(netlist(Path(env["netlist"]).read_text(), sigma))
    return dict(env, header=seeded_header, netlist=shifted)
