#!/usr/bin/env python3
"""Copy standard cells from the ASAP7 SPICE netlists into a form that ngspice
with the OSDI BSIM-CMG model accepts."""

import argparse
import os
import re
import sys
from pathlib import Path

DEFAULT_CELLS = ["INVx1_ASAP7_75t_R"]
LIBRARIES = {"R": "asap7sc7p5t_28_R.sp", "L": "asap7sc7p5t_28_L.sp", "SL": "asap7sc7p5t_28_SL.sp"}


def library_for(cell):
    flavour = cell.rsplit("_", 1)[-1]
    if flavour not in LIBRARIES:
        raise SystemExit(f"kitcells: cannot tell the library of cell {cell}")
    return LIBRARIES[flavour]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def read_subcircuits(path):
    subcircuits = {}
    name = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            subcircuits[name] = [line]
        elif keyword == ".ends":
            if name is not None:
                subcircuits[name].append(".ends")
            name = None
        elif name is not None:
            subcircuits[name].append(line)
    return subcircuits


def junctions(words):
    # the kit's cards carry no junction section, so areas come from nfin as in the xschem device symbols
    nfin = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
    if len(nfin) != 1:
        raise SystemExit(f"kitcells: no single nfin in {' '.join(words)}")
    fins = int(nfin[0])
    area = f"{fins * 918e-18:.4g}"
    perimeter = f"{fins * 27e-9 + 68e-9:.4g}"
    return [f"asej={area}", f"adej={area}", f"psej={perimeter}", f"pdej={perimeter}"]


def convert(line):
    # layout fields ($X, $Y, $w, $layer and the like) mean nothing to ngspice
    words = [word for word in line.split() if not word.startswith("$")]
    first = words[0][0].lower()
    if first == "m":
        words[0] = "N" + words[0][1:]
        words = [word for word in words if not re.match(r"(?i)w=", word)]
        words += junctions(words)
    elif first == "c":
        words[3] = "{" + words[3] + "*cscale}"
    elif first == "r":
        words[3] = "{" + words[3] + "*rscale}"
    return " ".join(words)


def referenced(lines):
    names = []
    for line in lines[1:]:
        words = [word for word in line.split() if not word.startswith("$") and "=" not in word]
        if words and words[0][0].lower() == "x":
            names.append(words[-1])
    return names


def collect(cells, subcircuits):
    order = []
    pending = list(cells)
    while pending:
        name = pending.pop()
        if name in order:
            continue
        if name not in subcircuits:
            raise KeyError(name)
        order.append(name)
        pending.extend(referenced(subcircuits[name]))
    # children first, so every definition precedes its use
    return list(reversed(order))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=DEFAULT_CELLS)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("kitcells: PDK_ROOT is not set")

    output = []
    by_library = {}
    for cell in args.cells:
        by_library.setdefault(library_for(cell), []).append(cell)

    for library, cells in by_library.items():
        path = Path(pdk_root) / "asap7" / "netlist" / library
        if not path.is_file():
            sys.exit(f"kitcells: {path} not found")
        subcircuits = read_subcircuits(path)
        missing = [cell for cell in cells if cell not in subcircuits]
        if missing:
            sys.exit(f"kitcells: {', '.join(missing)} not in {path}")
        try:
            names = collect(cells, subcircuits)
        except KeyError as error:
            sys.exit(f"kitcells: {error.args[0]} used in {path} but not defined there")
        output.append(f"* from {library}")
        for name in names:
            lines = subcircuits[name]
            output.append(lines[0])
            output.extend(convert(line) for line in lines[1:-1])
            output.append(".ends")
            output.append("")

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(output))


if __name__ == "__main__":
    main()
