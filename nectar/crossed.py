"""Table of the crossed-corner runs."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from .post import progress

HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    """A configuration that gives no table."""


class ReportError(Exception):
    """A run report that cannot be read."""


def load_config(path, root="."):
    """Rows, corners and their order from a configuration and the limits file that it includes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    limits_path = Path(root) / config.get("include", "")
    if not limits_path.is_file():
        raise TableError(f"{path}: included limits file {limits_path} not found")
    with limits_path.open("rb") as handle:
        limits = tomllib.load(handle)
    rows = limits.get("spec", []) + config.get("spec", [])
    corners = limits.get("corner", [])
    if not rows or not corners:
        raise TableError(f"{path}: no rows or no corners")
    return rows, corners


def read_report(path):
    """Values of each row in one run's values.csv, as (where, value) pairs."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise ReportError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ReportError(f"{path}: line {number} has {len(line)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise ReportError(f"{path}: line {number} has no number: {line[2]!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: line {number} is {line[2]}")
        values.setdefault(line[0], []).append((line[1], value))
    return values


def margin(row, value):
    """Distance inside the row's limits, negative when missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise TableError(f"row {row['name']} has no limit")
    return min(distances)


def judge(row, corner, entries):
    """Worst value of a row at one corner, or why there is none.

    Returns (value, missed, problem). Every sample of a sampled row must be present.
    """
    expected = row.get("samples", 1)
    mine = [value for where, value in entries if where == corner or where.startswith(f"{corner} sample ")]
    if not mine:
        return None, False, "no figure"
    if len(mine) != expected:
        return None, False, f"{len(mine)} of {expected} samples"
    worst = min(mine, key=lambda value: margin(row, value))
    return worst, margin(row, worst) < 0, None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def figure_text(row):
    about = row.get("about", row["name"])
    text = about[0].upper() + about[1:]
    if row.get("samples"):
        text += f", worst of {row['samples']} samples"
    return text


def build(config, runs, root="."):
    """Markdown table and the count of failed entries (misses of binding rows and missing figures)."""
    rows, corners = load_config(config, root)
    names = [corner["name"] for corner in corners]
    reports = {}
    failures = []
    lines = ["| Figure | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in names:

            # Read each run's report once
            key = (bench, corner)
            if key not in reports:
                try:
                    reports[key] = read_report(Path(runs) / f"{bench}.{corner}" / "spec" / "values.csv")
                except ReportError as error:
                    reports[key] = error
            report = reports[key]

            # Judge the row's worst value at this corner
            if isinstance(report, ReportError):
                value, missed, problem = None, False, f"unreadable report ({report})"
            else:
                value, missed, problem = judge(row, corner, report.get(row["name"], []))
            if problem:
                cells.append(f"**{problem.split(' (')[0]}**")
                failures.append(f"{row['name']} at {corner}: {problem}")
            elif missed:
                cells.append(f"**{value:.4g} missed**")
                if not row.get("stretch"):
                    failures.append(f"{row['name']} at {corner}: {value:.4g} against {limit_text(row)}")
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {figure_text(row)} | {limit_text(row)} | " + " | ".join(cells) + " |")

    # List the crossings and the failures below the table
    lines += ["", "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner else "nominal"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    lines.append("")
    if failures:
        lines.append(f"{len(failures)} entries failed:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every binding row is met at every crossing.")
    return "\n".join(lines) + "\n", len(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="crossed configuration")
    parser.add_argument("runs", help="folder of the runs, one BENCH.CORNER folder each")
    parser.add_argument("--out", help="Markdown file to write")
    parser.add_argument("--root", default=".", help="project root, for the included limits file")
    args = parser.parse_args(argv)
    try:
        table, failed = build(args.config, args.runs, args.root)
    except (TableError, KeyError, tomllib.TOMLDecodeError) as error:
        progress(f"crossed: error: {error}")
        return 1
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(table)
        progress(f"crossed: table in {args.out}")
    print(table, end="")
    progress(f"crossed: {failed} failed entries" if failed else "crossed: every binding row met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
