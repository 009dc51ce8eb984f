"""Writes doc/margins.md: each row's figure and margin with the stated wire loads and with them doubled."""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"(\w+) = (\S+)")


class MarginError(ValueError):
    pass


def read_limits(paths):
    """{row: (figure, min, max, unit)} from the [[spec]] rows of the configuration files, in their order."""
    limits = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"{path}: {error}") from error
        for spec in data.get("spec", []):
            if "name" not in spec or "." not in spec.get("figure", "") or ("min" not in spec and "max" not in spec):
                raise MarginError(f"{path}: a [[spec]] row without a name, a figure or a bound")
            limits[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""))
    if not limits:
        raise MarginError("no [[spec]] rows in " + ", ".join(str(p) for p in paths))
    return limits


def read_run(folder, limits):
    """{(row, corner): value} from the benches' own logs under a run's spec folder.

    Each bench's run at a corner sits in spec/BENCH/CORNER[_SETTINGS]/command.log, and the last
    'name = number' line of a figure is its value, as the sign-off reads it. A bench that failed
    still gives the figures it printed.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MarginError(f"{folder}: no such run")
    values = {}
    for row, (figure, _, _, _) in limits.items():
        bench, name = figure.split(".", 1)
        for log in sorted(folder.glob(f"{bench}/*/command.log")):
            corner = log.parent.name.split("_")[0]
            found = None
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.fullmatch(line.strip())
                if match and match.group(1) == name:
                    found = match.group(2)
            if found is None:
                continue
            try:
                value = float(found)
            except ValueError as error:
                raise MarginError(f"{log}: {name} = {found} is not a number") from error
            if not math.isfinite(value):
                raise MarginError(f"{log}: {name} = {found} is not finite")
            values[(row, corner)] = value
    if not values:
        raise MarginError(f"{folder}: no figure of any row")
    return {key: (value, key in judged(folder)) for key, value in values.items()}


def judged(folder):
    """(row, corner) pairs that the sign-off judged in the run, from its values.csv."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise MarginError(f"{path}: missing, so no figure of the run can be told judged")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise MarginError(f"{path}: not a values table")
    pairs = set()
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5 or not fields[1].split():
            raise MarginError(f"{path}: garbled line '{line}'")
        pairs.add((fields[0], fields[1].split()[0]))
    return pairs


def cell(entry):
    if entry is None:
        return "no figure"
    value, was_judged = entry
    return f"{value:.4g}" if was_judged else f"{value:.4g} †"


def margin(value, low, high):
    """Distance inside the nearer bound, negative outside it."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides)


def bound_text(low, high, unit):
    bound = f"≥ {low:g}" if high is None else f"≤ {high:g}" if low is None else f"{low:g} to {high:g}"
    return f"{bound} {unit}".rstrip()


def table(limits, base, doubled):
    lines = ["| Row | Limit | Corner | Stated loads | Doubled | Margin moved |", "|---|---|---|---|---|---|"]
    for row, (_, low, high, unit) in limits.items():
        bound = bound_text(low, high, unit)
        for corner in CORNERS:
            first, second = base.get((row, corner)), doubled.get((row, corner))
            if first is None and second is None:
                continue
            cells = [cell(first), cell(second)]
            moved = (f"{margin(second[0], low, high) - margin(first[0], low, high):+.4g}"
                     if first is not None and second is not None else "")
            lines.append(f"| `{row}` | {bound} | {corner} | {cells[0]} | {cells[1]} | {moved} |")
    return lines


def crossing_table(limits, crossings):
    """Each row's figure and margin at each crossing, from {name: values}; a row no crossing printed is left out."""
    lines = ["| Row | Limit | Crossing | Figure | Margin |", "|---|---|---|---|---|"]
    for row, (_, low, high, unit) in limits.items():
        for name, values in crossings.items():
            for (printed, corner), entry in sorted(values.items()):
                if printed == row:
                    lines.append(f"| `{row}` | {bound_text(low, high, unit)} | {name} ({corner}) | {cell(entry)} | "
                                 f"{margin(entry[0], low, high):+.4g} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", nargs="+", required=True, help="configuration files with the [[spec]] rows")
    parser.add_argument("--base", required=True, help="spec folder of the run with the stated wire loads")
    parser.add_argument("--doubled", required=True, action="append",
                        help="spec folder of a run with wscale = 2 (several runs may share the benches out)")
    parser.add_argument("--base-run", required=True, help="the name of the base run")
    parser.add_argument("--doubled-run", required=True, action="append", help="the name of each doubled run")
    parser.add_argument("--crossing", nargs=2, action="append", default=[], metavar=("NAME", "VALUES"),
                        help="a crossing's name and the spec folder of its run")
    parser.add_argument("--crossing-run", default="", help="the name of the crossing runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.crossing and not args.crossing_run:
        parser.error("--crossing needs --crossing-run")
    if len(args.doubled) != len(args.doubled_run):
        parser.error("each --doubled needs its --doubled-run")

    limits = read_limits(args.config)
    base = read_run(args.base, limits)
    doubled = {}
    for folder in args.doubled:
        values = read_run(folder, limits)
        shared = sorted(set(values) & set(doubled))
        if shared:
            raise MarginError(f"{folder}: {shared[0][0]} at {shared[0][1]} is in two doubled runs")
        doubled.update(values)
    doubled_runs = " and ".join(args.doubled_run)
    text = ["# Margins with doubled wire loads", "",
            f"Generated by `tools/margins.py` from {args.base_run} (stated wire loads) and {doubled_runs} "
            "(every wire load doubled, `wscale = 2`). Figures are from schematic netlists, or from the model where "
            "the row is a model row. A margin is the distance inside the nearer limit, and a negative one is a "
            "miss. Each figure is the last one its bench printed at that corner. A figure marked † was printed but not judged by the sign-off, because the row is not held at that corner, or because the bench stopped with an error at that corner or at another corner of the same run, so it may not stand. A figure never printed reads 'no figure'. Rows that neither run printed at a corner are left out.", ""]
    text += table(limits, base, doubled)
    if args.crossing:
        crossings = {name: read_run(path, limits) for name, path in args.crossing}
        text += ["", "## Crossings", "",
                 f"Each block's shortest benches at the crossings of the specification's ranges, from {args.crossing_run}. "
                 "A figure marked † was printed but not judged by the sign-off, because the bench then stopped with an error, so it does not stand.", ""]
        text += crossing_table(limits, crossings)
    Path(args.out).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
