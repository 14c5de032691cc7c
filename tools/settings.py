#!/usr/bin/env python3
"""Undershoot, release peak and worst phase margin at tt against design settings.

Each setting is a list of text substitutions on the cells. The project is
copied for each setting, patched, and run through `signoff sim` (step, release
and loop at tt); the figures come from the values.csv that signoff leaves.
A substitution that matches nothing is an error, so a stale setting cannot
report the unpatched design.
"""

import argparse
import csv
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPIED = ["cells", "benches", "signoff", "tools"]

CB = "xcb VBAT B sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2"
PGDIODE = "xrpg PG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=70 "


def cb(width):
    return ("ldo_core.spice", CB, f"xcb VBAT B sky130_fd_pr__cap_mim_m3_1 w={width} l={width}")


def pg_diode(width):
    return ("ldo.spice", PGDIODE, f"xrpg PG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={width} ")


# Cc is 0.5 pF; C_B of 2, 1.5 and 1 pF gives Cc/C_B of 0.25, 0.33 and 0.5
SETTINGS = {}
for ratio, width in (("0.25", 31.5), ("0.33", 27.2), ("0.5", 22.2)):
    for share, diode in (("1:200", 35), ("1:100", 70), ("1:50", 140)):
        name = f"cc_cb_{ratio}_pg_{share.replace(':', 'to')}"
        SETTINGS[name] = (ratio, share, [cb(width), pg_diode(diode)])


class SettingError(RuntimeError):
    pass


def patch(folder, changes):
    for filename, old, new in changes:
        path = os.path.join(folder, "cells", filename)
        with open(path) as handle:
            text = handle.read()
        if old not in text:
            raise SettingError(f"{filename}: '{old}' not found")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))


def figures(values_csv):
    found = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            found.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return found


def run_setting(name, changes, out, cores):
    folder = os.path.join(out, name)
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    for part in COPIED:
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    patch(folder, changes)
    command = ["signoff", "sim", "signoff/ldo.toml", "step", "release", "loop",
               "--corner", "tt", "--samples", "0", "-j", str(cores)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    values = os.path.join(folder, "build", "signoff", "ldo.sim.step+release+loop", "spec", "values.csv")
    if not os.path.exists(values):
        raise SettingError(f"{name}: signoff sim left no values ({result.stdout[-400:]})")
    found = figures(values)
    undershoot = max(value for _, value in found.get("undershoot", [("", float("nan"))]))
    peak = max(value for _, value in found.get("peak_release", [("", float("nan"))]))
    margins = found.get("phase_margin", [])
    if len(margins) != 8:
        worst = (f"{len(margins)} of 8 loops measured", float("nan"))
    else:
        worst = min(margins, key=lambda item: item[1])
    return undershoot, peak, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/settings")
    parser.add_argument("--only", nargs="*", help="names of settings to run")
    parser.add_argument("-j", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    chosen = args.only or list(SETTINGS)
    rows = ["| Cc/C_B | PG diode share | undershoot (mV) | release peak (V) | worst margin (deg) | where |",
            "|---|---|---|---|---|---|"]
    for name in chosen:
        ratio, share, changes = SETTINGS[name]
        undershoot, peak, (where, margin) = run_setting(name, changes, args.out, args.j)
        rows.append(f"| {ratio} | {share} | {undershoot:.0f} | "
                    f"{peak:.3f} | {margin:.1f} | {where} |")
        print(rows[-1], flush=True)
    table = os.path.join(args.out, "table.md")
    with open(table, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
