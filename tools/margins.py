"""Writes doc/margins.md: each row's figure and margin with the stated wire loads and with them doubled."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
COLUMNS = ("row", "where", "value", "unit", "netlist")


class MarginError(ValueError):
    pass


def read_limits(paths):
    """{row: (min, max, unit)} from the [[spec]] rows of the configuration files, in their order."""
    limits = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"{path}: {error}") from error
        for spec in data.get("spec", []):
            if "name" not in spec or ("min" not in spec and "max" not in spec):
                raise MarginError(f"{path}: a [[spec]] row without a name or a bound")
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    if not limits:
        raise MarginError("no [[spec]] rows in " + ", ".join(str(p) for p in paths))
    return limits


def read_values(path):
    """{(row, corner): value} from a sign-off values.csv; the corner is the first word of 'where'."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"{path}: {error}") from error
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise MarginError(f"{path}: not a values table (header {rows[0] if rows else 'missing'})")
    values = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MarginError(f"{path}:{number}: {len(fields)} fields")
        row, where, value = fields[0], fields[1].split(), fields[2]
        try:
            figure = float(value)
        except ValueError as error:
            raise MarginError(f"{path}:{number}: figure '{value}' is not a number") from error
        if not where or not math.isfinite(figure):
            raise MarginError(f"{path}:{number}: no corner or no finite figure")
        values[(row, where[0])] = figure
    return values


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
    for row, (low, high, unit) in limits.items():
        bound = bound_text(low, high, unit)
        for corner in CORNERS:
            first, second = base.get((row, corner)), doubled.get((row, corner))
            if first is None and second is None:
                continue
            cells = [f"{v:.4g}" if v is not None else "no figure" for v in (first, second)]
            moved = (f"{margin(second, low, high) - margin(first, low, high):+.4g}"
                     if first is not None and second is not None else "")
            lines.append(f"| `{row}` | {bound} | {corner} | {cells[0]} | {cells[1]} | {moved} |")
    return lines


def crossing_table(limits, crossings):
    """Each row's figure and margin at each crossing, from {name: values}; a row no crossing printed is left out."""
    lines = ["| Row | Limit | Crossing | Figure | Margin |", "|---|---|---|---|---|"]
    for row, (low, high, unit) in limits.items():
        for name, values in crossings.items():
            for (printed, corner), value in sorted(values.items()):
                if printed == row:
                    lines.append(f"| `{row}` | {bound_text(low, high, unit)} | {name} ({corner}) | {value:.4g} | "
                                 f"{margin(value, low, high):+.4g} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", nargs="+", required=True, help="configuration files with the [[spec]] rows")
    parser.add_argument("--base", required=True, help="values.csv of the run with the stated wire loads")
    parser.add_argument("--doubled", required=True, help="values.csv of the run with wscale = 2")
    parser.add_argument("--base-run", required=True, help="the name of the base run")
    parser.add_argument("--doubled-run", required=True, help="the name of the doubled run")
    parser.add_argument("--crossing", nargs=2, action="append", default=[], metavar=("NAME", "VALUES"),
                        help="a crossing's name and the values.csv of its run")
    parser.add_argument("--crossing-run", default="", help="the name of the crossing runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.crossing and not args.crossing_run:
        parser.error("--crossing needs --crossing-run")

    limits = read_limits(args.config)
    base, doubled = read_values(args.base), read_values(args.doubled)
    text = ["# Margins with doubled wire loads", "",
            f"Generated by `tools/margins.py` from {args.base_run} (stated wire loads) and {args.doubled_run} "
            "(every wire load doubled, `wscale = 2`). Figures are from schematic netlists, or from the model where "
            "the row is a model row. A margin is the distance inside the nearer limit, and a negative one is a "
            "miss. A bench that failed or printed no figure reads 'no figure', and rows that neither run printed at a corner are left out.", ""]
    text += table(limits, base, doubled)
    if args.crossing:
        crossings = {name: read_values(path) for name, path in args.crossing}
        text += ["", "## Crossings", "",
                 f"Each block's shortest benches at the crossings of the specification's ranges, from {args.crossing_run}. "
                 "A bench that failed at a crossing has no row here, and the run's log names it.", ""]
        text += crossing_table(limits, crossings)
    Path(args.out).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
