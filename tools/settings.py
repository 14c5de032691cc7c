#!/usr/bin/env python3
"""Load-step figures and the smallest phase margin at tt against design settings.

Each setting is a list of text substitutions on the cells. The cells and
benches are copied for each setting, patched, and the project's step, release
and loop decks run in ngspice at tt with the kit header of gmid.py and the
ngspice start-up lines that the sign-off configuration uses. The figures are
the ones the decks print; the margin comes from loopmargin.py. A substitution
that matches nothing, a deck that fails, or a figure that is not printed is an
error, so a stale setting cannot report the unpatched design.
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
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\noptran 1 0 1 100n 300u 0\n"

# loop points in the 1.1 V range: free, then held in the larger state just
# below each switch point
LOOP_POINTS = [
    {"iload": "100u"}, {"iload": "1m"}, {"iload": "10m"}, {"iload": "30m"},
    {"iload": "140u", "segs": "2"}, {"iload": "280u", "segs": "1"},
]


def mim(cell, name, nets, old, new):
    line = f"{name} {nets} sky130_fd_pr__cap_mim_m3_1 w={{}} l={{}}"
    return (cell, line.format(old, old), line.format(new, new))


def slice_width(name, net, old, new):
    def line(width):
        area = round(0.29 * width, 3)
        edge = round(2 * width + 0.58, 2)
        return (f"{name} {net} PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={width} l=0.5 "
                f"ad={area} as={area} pd={edge} ps={edge}")
    return ("ldo.spice", line(old), line(new))


# the schedule of the Ahuja path's gain by the pass current
SEGMENTS_NONE = [mim("ldo_core.spice", "xcc1", "VOUT seg1", 12.1, 1),
                 mim("ldo_core.spice", "xcc2", "VOUT seg2", 13.6, 1)]
SEGMENTS_LARGE = [mim("ldo_core.spice", "xcc1", "VOUT seg1", 12.1, 13.6),
                  mim("ldo_core.spice", "xcc2", "VOUT seg2", 13.6, 17)]
BOOSTER_OFF = [("ldo_ea.spice", "xcasnout B cas_gate A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
                "xcasnout B VCN A VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58")]
HYSTERESIS = "sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def hysteresis(length):
    return [("ldo_sched.spice", f"xhys{k} hys{k} VBP VBAT VBAT {HYSTERESIS}",
             f"xhys{k} hys{k} VBP VBAT VBAT {HYSTERESIS.replace('l=10', f'l={length}')}")
            for k in (1, 2)]


# the slew assist
def tracking(length):
    return [("ldo.spice", "xrpgf PG PGF VSS sky130_fd_pr__res_high_po w=0.35 l=1100",
             f"xrpgf PG PGF VSS sky130_fd_pr__res_high_po w=0.35 l={length}")]


SLOPE_OUT = "xfall_out fall_sink fall_gain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 mult={0} m={0}"
SLOPE_SWITCH = "xfall_to_a A {} fall_sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1"
INPUT_LOAD = "xin_load in_gate VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2.1 mult={0} m={0}"


def slope_gain(copies):
    return [("ldo_slope.spice", SLOPE_OUT.format(1), SLOPE_OUT.format(copies))]


SLOPE_OFF = [("ldo_slope.spice", SLOPE_SWITCH.format("fall_on"), SLOPE_SWITCH.format("VSS"))]


SETTINGS = {
    "committed": ("assist", "slope gain 2 (1 copy), bound about 5 uA, Cc 1.18/0.8/0.5 pF", []),
    "no_assist": ("assist", "slope path off", SLOPE_OFF),
    "slope_gain_2": ("assist", "slope gain 4 (2 copies)", slope_gain(2)),
    "slope_gain_4": ("assist", "slope gain 8 (4 copies)", slope_gain(4)),
    "slope_gain_10": ("assist", "slope gain 20 (10 copies)", slope_gain(10)),
    "cs_small": ("assist", "Cs 0.5 pF, threshold near 2 V/us", [mim("ldo_slope.spice", "xsense", "VOUT SENSE", 22.4, 15.8)]),
    "cs_large": ("assist", "Cs 2 pF, threshold near 0.5 V/us", [mim("ldo_slope.spice", "xsense", "VOUT SENSE", 22.4, 31.7)]),
    "input_half": ("assist", "input amplifier at half its current, longer lag",
                   [("ldo_slope.spice", INPUT_LOAD.format(2), INPUT_LOAD.format(1))]),
    "b_no_segments": ("schedule", "Cc 0.5 pF fixed", SEGMENTS_NONE),
    "b_large_segments": ("schedule", "Cc 1.48/0.88/0.5 pF", SEGMENTS_LARGE),
    "b_cb_1p0": ("schedule", "C_B 1.0 pF", [mim("ldo_core.spice", "xcb", "VBAT B", 26, 22.5)]),
    "b_points_half": ("schedule", "switch points 0.075 and 0.15 mA", [slice_width("xrsns", "SNS", 28, 56)],
                      [{"iload": "70u", "segs": "2"}, {"iload": "140u", "segs": "1"}]),
    "b_points_double": ("schedule", "switch points 0.3 and 0.6 mA", [slice_width("xrsns", "SNS", 28, 14)],
                        [{"iload": "280u", "segs": "2"}, {"iload": "560u", "segs": "1"}]),
    "b_hysteresis_wide": ("schedule", "hysteresis about 40 %", hysteresis(4)),
    "b_booster_off": ("schedule", "output cascode 40/1 on VCN, no booster", BOOSTER_OFF),
    "tracking_fast": ("tracking", "replica low-pass 1 us", tracking(550)),
    "tracking_slow": ("tracking", "replica low-pass 4 us", tracking(2200)),
}


class SettingError(RuntimeError):
    pass


def patch(folder, changes):
    for filename, old, new in changes:
        path = os.path.join(folder, "cells", filename)
        with open(path) as handle:
            text = handle.read()
        if text.count(old) != 1:
            raise SettingError(f"{filename}: '{old}' found {text.count(old)} times, not once")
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
            unknown = set(params) - set(values)
            if unknown:
                raise SettingError(f"{bench} has no parameter {sorted(unknown)}")
            values.update(params)
            line = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
        elif line.startswith(".include ") and not line.startswith(".include ../"):
            line = ".include ../" + line.split()[1]
        body.append(line)
    workdir = os.path.join(benches, tag)
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(workdir, "run.sp"), "w") as handle:
        handle.write(f"{lines[0]} ({tag})\n{gmid.kit_header('tt')}\n.options reltol=1e-4\n.temp 27\n.param vdd={VDD}\n")
        handle.write("\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": workdir})
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, flags=re.M):
        raise SettingError(f"{tag}: ngspice failed, see {workdir}/run.log")
    return log, workdir


def smallest_margin(folder, points, prefix):
    margins = []
    for point in points:
        tag = prefix + "_".join(f"{key}{value}" for key, value in point.items())
        _, workdir = run_deck(folder, "loop", {"sel": "0", **point}, tag)
        freq, vx, vy, current = loopmargin.read_probe(os.path.join(workdir, "loop.dat"))
        margin = loopmargin.phase_margin(freq, loopmargin.return_ratio(vx, vy, current))[1]
        margins.append((margin, " ".join(f"{key}={value}" for key, value in point.items())))
    return min(margins)


def loop_points(name):
    """The free loop points, then the setting's own held points where its switch points move."""
    entry = SETTINGS[name]
    held = entry[3] if len(entry) > 3 else LOOP_POINTS[4:]
    return LOOP_POINTS[:4] + held


def run_setting(name, changes, out):
    folder = os.path.join(out, name)
    if os.path.exists(folder):
        shutil.rmtree(folder)
    for part in ("cells", "benches"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    patch(folder, changes)
    figures = {}
    log, _ = run_deck(folder, "step", {"sel": "0"}, "step")
    for figure in ("undershoot_mv", "overshoot_mv", "late_pp_mv"):
        figures[figure] = printed(log, figure)
    log, _ = run_deck(folder, "release", {"sel": "1"}, "release")
    figures["release_peak_v"] = printed(log, "peak_v")
    figures["release_dip_mv"] = printed(log, "dip_mv")
    figures["margin"] = smallest_margin(folder, loop_points(name), "loop_")
    return figures


def row(part, what, figures):
    margin, where = figures["margin"]
    return (f"| {part} | {what} | {figures['undershoot_mv']:.0f} | {figures['overshoot_mv']:.0f} | "
            f"{figures['release_peak_v']:.3f} | {figures['release_dip_mv']:.0f} | {figures['late_pp_mv']:.2f} | "
            f"{margin:.1f} ({where}) |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/settings")
    parser.add_argument("--only", nargs="*", help="names of settings to run")
    parser.add_argument("-j", type=int, default=2, help="settings run at once, one ngspice each")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    rows = ["| part | setting | undershoot (mV) | overshoot after the dip (mV) | release peak, 1.8 V (V) | "
            "release dip, 1.8 V (mV) | late peak-to-peak (mV) | smallest margin (deg) |",
            "|---|---|---|---|---|---|---|---|"]
    names = args.only or list(SETTINGS)
    unknown = [name for name in names if name not in SETTINGS]
    if unknown:
        parser.error(f"unknown settings {unknown}")
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.j)) as pool:
        results = pool.map(run_setting, names, [SETTINGS[name][2] for name in names],
                           [args.out] * len(names))
        for name, figures in zip(names, results):
            part, what = SETTINGS[name][:2]
            rows.append(row(part, what, figures))
            print(rows[-1], flush=True)
    table = os.path.join(args.out, "table.md")
    with open(table, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
