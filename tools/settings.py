#!/usr/bin/env python3
"""Undershoot, release peak and smallest phase margin at tt against design settings.

Each setting is a list of text substitutions on the cells. The cells and
benches are copied for each setting, patched, and the project's step, release
and loop decks run in ngspice at tt with the kit header of gmid.py. The
figures are the ones the decks print; the margin comes from loopmargin.py. A
substitution that matches nothing, a deck that fails, or a figure that is not
printed is an error, so a stale setting cannot report the unpatched design.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import gmid
import loopmargin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 3.0
LOADS = ["100u", "1m", "10m", "30m"]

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


def printed(log, name):
    """The value a deck printed as 'name = value'; a missing or garbled one is an error."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise SettingError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SettingError(f"{name} = {found[0]} is not a number") from None


def run_deck(folder, bench, params, tag):
    """Run benches/BENCH.sp at tt with the given parameters; return the log and the run folder."""
    benches = os.path.join(folder, "benches")
    with open(os.path.join(benches, f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param sel="):
            values = dict(item.split("=") for item in line.split()[1:])
            values.update(params)
            line = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
        body.append(line)
    workdir = os.path.join(benches, tag)
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{lines[0]} ({tag})\n{gmid.kit_header('tt')}\n.options reltol=1e-4\n.temp 27\n.param vdd={VDD}\n")
        handle.write("\n".join(body).replace(".include fixture.spice", ".include ../fixture.spice") + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, flags=re.M):
        raise SettingError(f"{tag}: ngspice failed, see {workdir}/run.log")
    return log, workdir


def run_setting(name, changes, out):
    folder = os.path.join(out, name)
    if os.path.exists(folder):
        shutil.rmtree(folder)
    for part in ("cells", "benches"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    patch(folder, changes)
    log, _ = run_deck(folder, "step", {"sel": "0"}, "step")
    undershoot = printed(log, "undershoot_mv")
    log, _ = run_deck(folder, "release", {"sel": "1"}, "release")
    peak = printed(log, "peak_v")
    margins = []
    for sel in ("0", "1"):
        for load in LOADS:
            _, workdir = run_deck(folder, "loop", {"sel": sel, "iload": load}, f"loop_{sel}_{load}")
            freq, vx, vy, current = loopmargin.read_probe(os.path.join(workdir, "loop.dat"))
            margin = loopmargin.phase_margin(freq, loopmargin.return_ratio(vx, vy, current))[1]
            margins.append((margin, f"sel={sel} iload={load}"))
    return undershoot, peak, min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/settings")
    parser.add_argument("--only", nargs="*", help="names of settings to run")
    parser.add_argument("-j", type=int, default=2, help="settings run at once, one ngspice each")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    rows = ["| Cc/C_B | PG diode share | undershoot (mV) | release peak (V) | smallest margin (deg) | where |",
            "|---|---|---|---|---|---|"]
    names = args.only or list(SETTINGS)
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.j)) as pool:
        results = pool.map(run_setting, names, [SETTINGS[name][2] for name in names],
                           [args.out] * len(names))
        for name, (undershoot, peak, (margin, where)) in zip(names, results):
            ratio, share, _ = SETTINGS[name]
            rows.append(f"| {ratio} | {share} | {undershoot:.0f} | {peak:.3f} | {margin:.1f} | {where} |")
            print(rows[-1], flush=True)
    table = os.path.join(args.out, "table.md")
    with open(table, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
