#!/usr/bin/env python3
"""Write the datasheet's table of rows from a sign-off run's spec/values.csv."""

import argparse
import csv
import math
import os
import sys
import tomllib

from plot_datasheet import core_source
from wrdata import NoFigure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# benches that run one block alone, or the model, rather than the regulator
SOURCES = {"slew": "ldo_slew schematic alone",
           "offset": "ldo_ea schematic alone", "model": "model and extracted core"}


class DatasheetError(RuntimeError):
    pass


def load_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += load_rows(os.path.join(ROOT, name))
    return rows + data.get("spec", [])


def read_values(path):
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value and unit")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable value {line['value']!r} of {line['row']}") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} is {value}")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def read_pending(path):
    rows = set()
    with open(path) as handle:
        for line in handle:
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec":
                rows.add(parts[2])
    return rows


def worst(row, points):
    """The point furthest to the wrong side of the row's limit."""
    if "max" in row:
        return max(points, key=lambda point: point[1])
    if "min" in row:
        return min(points, key=lambda point: point[1])
    raise DatasheetError(f"row {row['name']} has no limit")


def number(value):
    return f"{value:.4g}"


def table(rows, values, pending, source):
    lines = []
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        limit = f"{row['max']:g} {unit} max" if "max" in row else f"{row['min']:g} {unit} min"
        points = values.get(name)
        if not points:
            status = "open, not measured" if name in pending else "not measured"
            lines.append([name, limit, "", "", "", SOURCES.get(bench, source), status])
            continue
        typical = [point for point in points if point[0].split()[0] == "tt"]
        where, value = worst(row, points)
        met = value <= row["max"] if "max" in row else value >= row["min"]
        if row.get("stretch"):
            status = "stretch, met" if met else "stretch, missed"
        elif met:
            status = "met"
        else:
            status = "open" if name in pending else "missed"
        lines.append([name, limit, f"{number(worst(row, typical)[1])} {unit}" if typical else "",
                      f"{number(value)} {unit}", where, SOURCES.get(bench, source), status])
    return lines


def grid(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"

    def row(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    out = [rule, row(header), head]
    for line in lines:
        out += [row(line), rule]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/ldo")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "ldo.toml"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    parser.add_argument("--name", required=True, help="the run, as the table's caption names it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        rows = load_rows(args.config)
        values = read_values(os.path.join(args.run, "spec", "values.csv"))
        source = {"extracted": "extracted core", "schematic": "schematic"}[core_source(args.run)]
        lines = table(rows, values, read_pending(args.pending), source)
    except (DatasheetError, NoFigure, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    header = ["row", "limit", "typical (tt, worst point)", "worst", "worst at", "from", "status"]
    with open(args.out, "w") as handle:
        handle.write(f".. generated by tools/datasheet.py from {args.name}; do not edit\n\n")
        handle.write(f"Rows of {args.name}.\n\n")
        handle.write(grid(header, lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
