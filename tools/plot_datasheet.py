#!/usr/bin/env python3
"""Datasheet curves of the regulator from a sign-off run folder (load step and
release, loop gain, start-up, range change and supply rejection), written as small PNGs."""

import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np

from loopmargin import read_probe, return_ratio
from wrdata import NoFigure, read_columns

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RANGES = {0: "1.1 V range", 1: "1.8 V range"}
CORE = "ldo_core"
SIZE = (6.4, 4.0)
DPI = 100


def core_source(run):
    folder = os.path.join(run, "netlists")
    schematic = os.path.isfile(os.path.join(folder, f"{CORE}.schematic.spice"))
    extracted = os.path.isfile(os.path.join(folder, f"{CORE}.spice"))
    if schematic == extracted:
        state = "both" if schematic else "neither"
        raise NoFigure(f"{folder} holds {state} of {CORE}.spice and {CORE}.schematic.spice")
    return "schematic" if schematic else "extracted"


def run_label(run):
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise NoFigure(f"{path}: {error}") from None
    parts = [os.path.normpath(run)]
    if report.get("version"):
        parts.append(f"signoff {report['version']}")
    if report.get("time"):
        parts.append(str(report["time"]))
    parts.append(f"{core_source(run)} {CORE}")
    return ", ".join(parts)


def waveform(run, bench, names, filename="vout.dat", header=True):
    """Time and VOUT of the first point folder in names that exists."""
    folders = [os.path.join(run, "spec", bench, name) for name in names]
    found = [folder for folder in folders if os.path.isdir(folder)]
    path = os.path.join(found[0] if found else folders[0], filename)
    _, data = read_columns(path, 2, header=header)
    if np.any(np.diff(data[:, 0]) < 0):
        raise NoFigure(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def corner_handles(corners, extra=()):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]
    return handles + [Line2D([], [], color="grey", linestyle=style, label=label)
                      for label, style in extra]


def finish(figure, title, label, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, label, fontsize=7.5, color="dimgrey", ha="center", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_load_edge(run, bench, corners, title, label, path, window=(0, 40)):
    # step and release leave wr_vecnames unset, so their files have no header
    curves = {(corner, sel): waveform(run, bench, [f"{corner}_sel_{sel}"], header=False)
              for sel in RANGES for corner in corners}
    figure, axes = new_figure(1, 2, sharex=True)
    for axis, sel in zip(axes, RANGES):
        for corner in corners:
            time, volts = curves[corner, sel]
            axis.plot(time * 1e6, volts, color=COLOURS[corner], linewidth=0.8)
        axis.set_title(RANGES[sel], fontsize=9)
        axis.set_xlim(*window)
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(handles=corner_handles(corners), fontsize=8, loc="lower right")
    finish(figure, title, label, path)


def plot_loop(run, corners, label, path):
    loads = {"100u": ("0.1 mA", "--"), "30m": ("30 mA", "-")}
    curves = {}
    for sel in RANGES:
        for corner in corners:
            for load in loads:
                name = f"{corner}_iload_{load}_sel_{sel}"
                freq, vx, vy, iprobe = read_probe(os.path.join(run, "spec", "loop", name, "loop.dat"))
                curves[corner, sel, load] = freq, return_ratio(vx, vy, iprobe)
    figure, axes = new_figure(2, 2, sharex=True, sharey="row")
    for column, sel in enumerate(RANGES):
        gain_axis, phase_axis = axes[:, column]
        for corner in corners:
            for load, (_, style) in loads.items():
                freq, gain = curves[corner, sel, load]
                line = {"color": COLOURS[corner], "linestyle": style, "linewidth": 0.8}
                gain_axis.semilogx(freq, 20 * np.log10(np.abs(gain)), **line)
                phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), **line)
        gain_axis.axhline(0, color="grey", linewidth=0.5)
        phase_axis.axhline(-180, color="grey", linewidth=0.5)
        gain_axis.set_title(RANGES[sel], fontsize=9)
        phase_axis.set_xlabel("frequency (Hz)")
        for axis in (gain_axis, phase_axis):
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 1].legend(handles=corner_handles(corners, loads.values()), fontsize=7, loc="lower left")
    finish(figure, "Loop gain at 0.1 and 30 mA", label, path)


def plot_startup(run, corners, label, path):
    styles = {0: "--", 1: "-"}
    figure, axis = new_figure()
    for sel in RANGES:
        for corner in corners:
            names = [f"{corner}_iload_100u_sel_{sel}", f"{corner}_iload_100u_late_0_sel_{sel}"]
            time, volts = waveform(run, "startup", names)
            axis.plot(time * 1e6, volts, color=COLOURS[corner], linestyle=styles[sel], linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(handles=corner_handles(corners, [(RANGES[sel], styles[sel]) for sel in RANGES]),
                fontsize=8, loc="lower right")
    finish(figure, "Start-up through a 10 us battery ramp, 0.1 mA load", label, path)


def plot_range(run, corners, label, path):
    loads = {"1m": ("1 mA", "--"), "30m": ("30 mA", "-")}
    directions = {0: "1.1 to 1.8 V", 1: "1.8 to 1.1 V"}
    # the change up is the range row's own run, named without down=0
    curves = {(corner, down, load): waveform(run, "range", [f"{corner}_down_{down}_iload_{load}"]
                                             + ([f"{corner}_iload_{load}"] if down == 0 else []))
              for down in directions for corner in corners for load in loads}
    figure, axes = new_figure(1, 2, sharex=True, sharey=True)
    for axis, down in zip(axes, directions):
        for corner in corners:
            for load, (_, style) in loads.items():
                time, volts = curves[corner, down, load]
                axis.plot(time * 1e6, volts, color=COLOURS[corner], linestyle=style, linewidth=0.8)
        axis.set_title(directions[down], fontsize=9)
        axis.set_xlim(10, 60)
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(handles=corner_handles(corners, loads.values()), fontsize=8, loc="upper right")
    finish(figure, "Range change at 20 us", label, path)


def plot_psr(run, corners, label, path):
    styles = {0: "--", 1: "-"}
    figure, axis = new_figure()
    for sel in RANGES:
        for corner in corners:
            # the bench's supply carries 1 V of ac, so VOUT's magnitude is the gain
            freq, ripple = waveform(run, "psr", [f"{corner}_iload_30m_sel_{sel}"], "psr.dat", header=False)
            if np.any(ripple <= 0):
                raise NoFigure(f"{run}: psr of {corner} sel {sel} holds a ripple of zero or less")
            axis.semilogx(freq, -20 * np.log10(ripple), color=COLOURS[corner], linestyle=styles[sel],
                          linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(handles=corner_handles(corners, [(RANGES[sel], styles[sel]) for sel in RANGES]),
                fontsize=8, loc="upper right")
    finish(figure, "Supply rejection at 30 mA", label, path)


def corner_list(text):
    corners = [corner for corner in text.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise argparse.ArgumentTypeError(f"corners are among {', '.join(CORNERS)}")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/ldo")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS),
                        help="corners with commas between them (default: all three)")
    args = parser.parse_args(argv)

    try:
        label = run_label(args.run)
        os.makedirs(args.out, exist_ok=True)
        plot_load_edge(args.run, "step", args.corners, "Load step from 0.1 to 30 mA, 1 us edge",
                       label, os.path.join(args.out, "step.png"), window=(0, 20))
        plot_load_edge(args.run, "release", args.corners, "Load release from 30 to 0.1 mA, 1 us edge",
                       label, os.path.join(args.out, "release.png"))
        plot_loop(args.run, args.corners, label, os.path.join(args.out, "loop.png"))
        plot_startup(args.run, args.corners, label, os.path.join(args.out, "startup.png"))
        plot_range(args.run, args.corners, label, os.path.join(args.out, "range.png"))
        plot_psr(args.run, args.corners, label, os.path.join(args.out, "psr.png"))
    except NoFigure as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
