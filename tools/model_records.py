#!/usr/bin/env python3
"""Load-step and supply-rejection records of the fitted model, too long for the sign-off run."""

import argparse
import concurrent.futures
import csv
import glob
import math
import os
import re
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import fit_model as fit

CORNERS = {"tt": ("tt", 3.0, 27.0), "ss_cold": ("ss", 2.8, 0.0), "ff_hot": ("ff", 3.3, 85.0)}
RANGES = {0: 1.1, 1: 1.8}
STEP_ENDS = [1e-3, 3e-3, 10e-3, 30e-3]
EDGES = [0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6]
EDGE_END = 30e-3
LOADS = [0.1e-3, 1e-3, 10e-3, 30e-3]
TABLE_FREQUENCIES = [1e3, 1e5, 1e6, 1e7]
FIELDS = ["corner", "record", "sel", "iend_or_load", "edge_or_freq", "value", "unit", "source"]

# the output before the step must be within this share of nominal, or the
# operating point has missed regulation and the dip means nothing
REGULATION_SHARE = 0.05

# the fixture's load lets go of its current as VOUT nears ground (tanh over
# 50 mV), so a dip that reaches this level only gives a lower bound
GROUND_FLOOR = 0.1


# card and corner

def corner_of(card):
    match = re.fullmatch(r"ldo_(\w+)\.mod", os.path.basename(card))
    if not match:
        raise fit.SimError(f"{os.path.basename(card)} is not named ldo_CORNER.mod")
    if match.group(1) not in CORNERS:
        raise fit.SimError(f"{os.path.basename(card)}: unknown corner {match.group(1)}")
    return match.group(1)


def find_card(folder):
    cards = sorted(glob.glob(os.path.join(folder, "ldo_*.mod")))
    if len(cards) != 1:
        raise fit.SimError(f"{folder} holds {len(cards)} cards, not one")
    return cards[0]


def read_card(path):
    """The parameters of a fitted card; a card without its model line or with a garbled value fails."""
    if not os.path.exists(path):
        raise fit.SimError(f"missing card {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not any(re.fullmatch(r"\s*\.model\s+ldo_fit\s+ldo\s*", line, re.I) for line in lines):
        raise fit.SimError(f"{os.path.basename(path)} holds no .model ldo_fit ldo")
    params = {}
    for line in lines:
        if not line.startswith("+"):
            continue
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise fit.SimError(f"{os.path.basename(path)}: unreadable line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise fit.SimError(f"{os.path.basename(path)}: unreadable line {line!r}") from error
        if not math.isfinite(value):
            raise fit.SimError(f"{os.path.basename(path)}: {match.group(1)} is {value}")
        params[match.group(1)] = value
    return params


def load_corner(name, header):
    """The fit's Corner for this corner's process, supply and temperature, whatever the environment says."""
    process, vdd, temp = CORNERS[name]
    keys = {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process,
            "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_TEMP": f"{temp:g}"}
    saved = {key: os.environ.get(key) for key in keys}
    os.environ.update(keys)
    try:
        if not os.path.exists(header):
            raise fit.SimError(f"missing header {header}")
        return fit.Corner(header)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


# measurement

def rejection_db(response, source=1.0):
    """Rejection of the ripple source by VOUT, positive when VOUT moves less than the source."""
    ratio = np.abs(np.asarray(response, dtype=complex)) / abs(source)
    if np.any(ratio <= 0) or not np.all(np.isfinite(ratio)):
        raise fit.SimError("the response is zero, nan or inf")
    return -20.0 * np.log10(ratio)


def value_at(freq, values, target):
    """Value at target frequency, interpolated on a log frequency scale, in either sweep order."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(freq, kind="stable")
    freq, values = freq[order], values[order]
    if freq.size < 2 or np.any(freq <= 0):
        raise fit.SimError("the sweep needs two or more positive frequencies")
    if not freq[0] * (1 - 1e-6) <= target <= freq[-1] * (1 + 1e-6):
        raise fit.SimError(f"{target:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(target), np.log10(freq), values))


def read_response(path):
    """Frequency and complex VOUT from wrdata of one complex vector (frequency, real, imaginary)."""
    data = fit.read_rows(path)
    if data.shape[1] != 3:
        raise fit.SimError(f"{os.path.basename(path)}: {data.shape[1]} columns, not 3")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def check_regulation(vout, sel, what):
    nominal = RANGES[sel]
    if abs(vout - nominal) > REGULATION_SHARE * nominal:
        raise fit.SimError(f"{what}: VOUT is {vout:.4g} V before the record, not near {nominal} V")


def worst(records, largest=True):
    """The record with the largest (or smallest) value; ties go to the first in a fixed order."""
    if not records:
        raise fit.SimError("no records to pick from")
    ordered = sorted(records, key=lambda row: (row["corner"], row["record"], row["sel"],
                                               row["iend_or_load"], row["edge_or_freq"]))
    pick = max if largest else min
    return pick(ordered, key=lambda row: row["value"])


# decks

def model_fixture(workdir, card):
    """The benches' fixture with the model in place of the regulator's subcircuit."""
    with open(os.path.join(fit.ROOT, "benches", "fixture.spice")) as handle:
        fixture = handle.read()
    placed = "xdut vbat vssdut vout vref ibias sel ldo"
    if placed not in fixture:
        raise fit.SimError("fixture.spice no longer places xdut as expected")
    fixture = re.sub(r"^\.include \.\./cells/ldo\.spice\n", "", fixture, flags=re.M)
    fixture = fixture.replace(placed, f".include {card}\nndut vbat vssdut vout vref ibias sel ldo_fit")
    path = os.path.join(workdir, "fixture_model.spice")
    with open(path, "w") as handle:
        handle.write(fixture)
    return path


def deck_start(corner, title, sel):
    return (corner.preamble(title) + f".param sel={sel} late=0\n.include fixture_model.spice\n"
            ".nodeset v(vout)={1.1+0.7*sel}\nvsel selsrc 0 {sel*vdd}\n")


def step_deck(corner, name, sel, iend, edge):
    title = (f"Bouvane model load step, {corner.name}, {RANGES[sel]} V, "
             f"0.1 to {iend * 1e3:g} mA in {edge * 1e6:g} us")
    text = deck_start(corner, title, sel)
    text += "vbat batsrc 0 {vdd}\n"
    text += f"vdemand demand 0 pwl(0 100u 5u 100u {5e-6 + edge:.6g} {iend:g})\n"
    text += (".control\nset num_threads=1\nsave v(vout)\ntran 1n 40u\n"
             f"wrdata {name}.dat v(vout)\n"
             "meas tran before find v(vout) at=5u\n"
             "meas tran lowest min v(vout) from=5u to=40u\n"
             "let undershoot = (before - lowest) * 1000\n"
             "echo \"undershoot_mv = $&undershoot\"\n.endc\n.end\n")
    return text


def psr_deck(corner, name, sel, load):
    title = f"Bouvane model supply rejection, {corner.name}, {RANGES[sel]} V, {load * 1e3:g} mA"
    text = deck_start(corner, title, sel)
    text += "vbat batsrc 0 dc {vdd} ac 1\n"
    text += f"vdemand demand 0 {load:g}\n"
    text += (".control\nset num_threads=1\nop\nlet vdc = v(vout)\necho \"vout_dc = $&vdc\"\n"
             f"ac dec 20 1k 10meg\nwrdata {name}.dat v(vout)\n"
             "meas ac ripple find vm(vout) at=50k\n"
             "let rejection = -20 * log10(ripple)\n"
             "echo \"psr_db = $&rejection\"\n.endc\n.end\n")
    return text


# runs

def plan():
    runs = []
    for sel in RANGES:
        for iend in STEP_ENDS:
            runs.append(("undershoot_step", sel, iend, 1e-6))
        for edge in EDGES:
            runs.append(("undershoot_edge", sel, EDGE_END, edge))
        for load in LOADS:
            runs.append(("psr", sel, load, None))
    return runs


def run_name(record, sel, current, edge):
    name = f"{record}_sel{sel}_{current * 1e3:g}ma"
    if edge is not None:
        name += f"_{edge * 1e9:g}ns"
    return name.replace(".", "p")


def run_one(corner, workdir, record, sel, current, edge):
    name = run_name(record, sel, current, edge)
    row = {"corner": corner.name, "record": record, "sel": sel, "iend_or_load": current, "source": "model"}
    if record.startswith("undershoot"):
        figures = fit.run_deck(workdir, name, step_deck(corner, name, sel, current, edge),
                               ["undershoot_mv", "before"], [name + ".dat"])
        check_regulation(figures["before"], sel, name)
        value = fit.checked_undershoot(workdir, name, figures)
        lowest = figures["before"] - value / 1e3
        return [{**row, "edge_or_freq": edge, "value": value, "unit": "mV", "floored": lowest < GROUND_FLOOR}]

    table = os.path.join(workdir, name + ".dat")
    if os.path.exists(table):
        os.remove(table)
    figures = fit.run_deck(workdir, name, psr_deck(corner, name, sel, current), ["vout_dc", "psr_db"])
    check_regulation(figures["vout_dc"], sel, name)
    freq, response = read_response(table)
    rejection = rejection_db(response)
    recomputed = value_at(freq, rejection, 50e3)
    if abs(recomputed - figures["psr_db"]) > 0.2:
        raise fit.SimError(f"{name}: the deck printed {figures['psr_db']:.2f} dB at 50 kHz, "
                           f"its response gives {recomputed:.2f} dB")
    return [{**row, "edge_or_freq": float(f), "value": float(r), "unit": "dB"}
            for f, r in zip(freq, rejection)]


def run_corner(folder, osdi, out, jobs):
    card = os.path.abspath(find_card(folder))
    name = corner_of(card)
    read_card(card)
    corner = load_corner(name, os.path.join(os.path.dirname(os.path.abspath(folder)), "header.spice"))
    workdir = os.path.join(out, name)
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(f"osdi {osdi}\n")
    model_fixture(workdir, card)

    records, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(run, pool.submit(run_one, corner, workdir, *run)) for run in plan()]
        for run, future in futures:
            try:
                records.extend(future.result())
            except (fit.SimError, OSError) as error:
                failures.append(f"{name}: {error} (log in {workdir})")
    return card, records, failures


# outputs

def write_records(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, extrasaction="ignore")
        writer.writeheader()
        for row in records:
            writer.writerow({**row, "iend_or_load": f"{row['iend_or_load']:g}",
                             "edge_or_freq": f"{row['edge_or_freq']:.6g}", "value": f"{row['value']:.6g}"})


def card_names(cards):
    return ", ".join(os.path.basename(card) for card in cards.values())


def plot_undershoot(path, records, cards):
    figure, (by_size, by_edge) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100, sharey=True)
    colours = dict(zip(CORNERS, ["tab:blue", "tab:red", "tab:green"]))
    styles = {0: "-", 1: "--"}
    for name in cards:
        for sel in RANGES:
            label = f"{name}, {RANGES[sel]} V"
            for axis, record, column, scale in ((by_size, "undershoot_step", "iend_or_load", 1e3),
                                                (by_edge, "undershoot_edge", "edge_or_freq", 1e6)):
                rows = sorted((row for row in records if row["corner"] == name and row["sel"] == sel
                               and row["record"] == record), key=lambda row: row[column])
                axis.plot([row[column] * scale for row in rows], [row["value"] for row in rows],
                          styles[sel], color=colours[name], marker="o", markersize=3, label=label)
    by_size.set_xlabel("step end, from 0.1 mA in 1 us (mA)")
    by_edge.set_xlabel("edge time, 0.1 to 30 mA (us)")
    by_size.set_ylabel("undershoot (mV)")
    for axis, ticks in ((by_size, [end * 1e3 for end in STEP_ENDS]), (by_edge, [edge * 1e6 for edge in EDGES])):
        axis.set_xscale("log")
        axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
        axis.minorticks_off()
        axis.grid(True, linewidth=0.3)
    by_edge.legend(fontsize=6)
    figure.suptitle(f"Load-step undershoot from the model ({card_names(cards)})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_psr(path, records, cards):
    figure, axes = plt.subplots(1, len(cards), figsize=(6.4, 4.0), dpi=100, sharey=True, squeeze=False)
    colours = dict(zip(LOADS, ["tab:blue", "tab:orange", "tab:green", "tab:red"]))
    styles = {0: "-", 1: "--"}
    for axis, (name, card) in zip(axes[0], cards.items()):
        for sel in RANGES:
            for load in LOADS:
                rows = sorted((row for row in records if row["corner"] == name and row["record"] == "psr"
                               and row["sel"] == sel and row["iend_or_load"] == load),
                              key=lambda row: row["edge_or_freq"])
                axis.plot([row["edge_or_freq"] for row in rows], [row["value"] for row in rows],
                          styles[sel], color=colours[load], linewidth=0.9,
                          label=f"{load * 1e3:g} mA, {RANGES[sel]} V")
        axis.set_xscale("log")
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(f"{name}, {os.path.basename(card)}", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("rejection of VBAT ripple (dB)")
    axes[0][0].legend(fontsize=5, ncol=2)
    figure.suptitle("Supply rejection from the model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def simple_table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(cells):
        return "   " + "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    body = [f".. table:: {title}", "", rule, line(header), rule]
    body += [line(row) for row in rows]
    return "\n".join(body + [rule, ""])


def lookup(records, **match):
    found = [row for row in records if all(row[key] == value for key, value in match.items())]
    if len(found) != 1:
        raise fit.SimError(f"{len(found)} records for {match}, not one")
    return found[0]


def undershoot_cell(row):
    return f"{row['value']:.0f}" + (" *" if row.get("floored") else "")


def write_table(path, records, cards):
    names = list(cards)
    cards_text = card_names(cards)
    parts = []
    rows = [[f"{RANGES[sel]} V", f"0.1 to {iend * 1e3:g} mA"]
            + [undershoot_cell(lookup(records, corner=name, record="undershoot_step", sel=sel, iend_or_load=iend))
               for name in names]
            for sel in RANGES for iend in STEP_ENDS]
    parts.append(simple_table(f"Undershoot in mV from the model against step size, 1 us edge ({cards_text})",
                              ["range", "step"] + names, rows))
    rows = [[f"{RANGES[sel]} V", f"{edge * 1e6:g} us"]
            + [undershoot_cell(lookup(records, corner=name, record="undershoot_edge", sel=sel, edge_or_freq=edge))
               for name in names]
            for sel in RANGES for edge in EDGES]
    parts.append(simple_table(f"Undershoot in mV from the model against edge time, 0.1 to 30 mA ({cards_text})",
                              ["range", "edge"] + names, rows))
    if any(row.get("floored") for row in records):
        parts.append(f"The figures marked * took VOUT below {GROUND_FLOOR:g} V, where the testbench's load "
                     "lets go of its current, so they are lower bounds.\n")
    rows = []
    for name in names:
        for sel in RANGES:
            for load in LOADS:
                sweep = sorted((row for row in records if row["corner"] == name and row["record"] == "psr"
                                and row["sel"] == sel and row["iend_or_load"] == load),
                               key=lambda row: row["edge_or_freq"])
                freq = [row["edge_or_freq"] for row in sweep]
                values = [row["value"] for row in sweep]
                rows.append([name, f"{RANGES[sel]} V", f"{load * 1e3:g} mA"]
                            + [f"{value_at(freq, values, target):.1f}" for target in TABLE_FREQUENCIES])
    parts.append(simple_table(f"Supply rejection in dB from the model, VBAT ripple through the bench's "
                              f"0.1 Ohm ({cards_text})",
                              ["corner", "range", "load", "1 kHz", "100 kHz", "1 MHz", "10 MHz"], rows))
    with open(path, "w") as handle:
        handle.write("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osdi", required=True, help="the built model")
    parser.add_argument("--fit", action="append", required=True,
                        help="a fit run folder with one ldo_CORNER.mod and the corner's header.spice above it")
    parser.add_argument("--out", required=True, help="folder for the decks, logs, records and plots")
    parser.add_argument("--table", default=None, help="reStructuredText table of the records")
    parser.add_argument("-j", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    args = parser.parse_args(argv)

    out = os.path.abspath(args.out)
    outputs = [os.path.join(out, name) for name in ("records.csv", "model_undershoot.png", "model_psr.png")]
    if args.table:
        outputs.append(os.path.abspath(args.table))
    cards, records, failures = {}, [], []
    try:
        osdi = os.path.abspath(args.osdi)
        if not os.path.exists(osdi):
            raise fit.SimError(f"no built model {osdi}")
        os.makedirs(out, exist_ok=True)
        # earlier outputs go first, so that a failed run cannot leave them looking current
        for path in outputs:
            if os.path.exists(path):
                os.remove(path)
        named = [corner_of(find_card(folder)) for folder in args.fit]
        if len(set(named)) != len(named):
            raise fit.SimError(f"a corner is given twice in {named}")
        for folder in args.fit:
            start = time.monotonic()
            card, found, failed = run_corner(folder, osdi, out, args.j)
            name = corner_of(card)
            cards[name] = card
            records.extend(found)
            failures.extend(failed)
            print(f"{name}: {len(plan()) - len(failed)} of {len(plan())} runs on "
                  f"{os.path.basename(card)} in {time.monotonic() - start:.0f} s", flush=True)
        if failures:
            raise fit.SimError(f"{len(failures)} runs failed:\n  " + "\n  ".join(failures))

        write_records(outputs[0], records)
        plot_undershoot(outputs[1], records, cards)
        plot_psr(outputs[2], records, cards)
        if args.table:
            os.makedirs(os.path.dirname(outputs[3]), exist_ok=True)
            write_table(outputs[3], records, cards)
    except (fit.SimError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    deepest = worst([row for row in records if row["unit"] == "mV"])
    weakest = worst([row for row in records if row["unit"] == "dB"], largest=False)
    print(f"largest undershoot on the model: {deepest['value']:.1f} mV ({deepest['corner']}, "
          f"{RANGES[deepest['sel']]} V, {deepest['record']}, {deepest['iend_or_load'] * 1e3:g} mA, "
          f"{deepest['edge_or_freq'] * 1e6:g} us)")
    print(f"smallest rejection on the model: {weakest['value']:.1f} dB ({weakest['corner']}, "
          f"{RANGES[weakest['sel']]} V, {weakest['iend_or_load'] * 1e3:g} mA, {weakest['edge_or_freq']:.4g} Hz)")
    for row in records:
        if row.get("floored"):
            print(f"note: {row['corner']}, {RANGES[row['sel']]} V, {row['record']}, {row['iend_or_load'] * 1e3:g} mA, "
                  f"{row['edge_or_freq'] * 1e6:g} us took VOUT below {GROUND_FLOOR:g} V, so its "
                  f"{row['value']:.0f} mV is a lower bound")
    for path in outputs:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
