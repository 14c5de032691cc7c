#!/usr/bin/env python3
"""gm/ID tables of the kit's 5 V devices, swept in ngspice.

Each table holds, per gate voltage: drain current, current density ID/W,
gm (the slope of ID against VGS), gm/ID, gds (from a second sweep 50 mV
higher in VDS), Cgg as the model reports it, and fT = gm / (2 pi Cgg).
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

from wrdata import NoFigure as MeasurementError
from wrdata import read_columns

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

CORNERS = {
    "tt": ("tt", "nom", "res_typical__cap_typical", 27),
    "ss_cold": ("ss", "high", "res_high__cap_high", 0),
    "ff_hot": ("ff", "low", "res_low__cap_low", 85),
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

LENGTHS = [0.5, 1, 2, 4, 8, 20]
WIDTH = 10.0
VDS = 1.0
DVDS = 0.05
VGS_STOP = 2.5
VGS_STEP = 0.01

COLUMNS = ["vgs", "id", "id_per_w", "gm", "gm_id", "gds", "cgg", "ft"]




def kit_header(corner):
    process, res, rescap, _ = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = os.path.join(KIT, "continuous")
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{res}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous}/{name}.spice")
    lines.append(f".include {KIT}/corners/{process}.spice")
    lines.append(f".include {KIT}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {KIT}/rescap/{rescap}.spice")
    lines.append(f".include {KIT}/rescap/{rescap}__lin.spice")
    return "\n".join(lines)


def device_lines(kind, model, length, width):
    """Instance lines and the vectors that hold gm-free model data (Cgg)."""
    # sources sit at the source node so that one sweep serves either polarity
    if model is None:
        name = "m1"
        inst = f"m1 d g s s {'nsq' if kind == 'nfet' else 'psq'} w={width}u l={length}u"
        cgg = None
    else:
        name = "xm1"
        diff = 0.29 * width
        inst = (f"xm1 d g s s {model} w={width} l={length} ad={diff:.4g} as={diff:.4g} "
                f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")
        cgg = f"@m.xm1.m{model}[cgg]"
    return name, inst, cgg


def sweep_deck(kind, model, length, corner, datafile, header=None, width=WIDTH):
    """ngspice deck that sweeps VGS at VDS and VDS + DVDS and writes one data file."""
    _, inst, cgg = device_lines(kind, model, length, width)
    sign = 1 if kind == "nfet" else -1
    temp = CORNERS[corner][3] if corner in CORNERS else 27
    if header is None:
        header = kit_header(corner)
    cgg_vec = cgg if cgg else "0*i(vd)"
    save_line = f"save i(vd) {cgg}" if cgg else "save i(vd)"
    return f"""gm/ID sweep {kind} l={length} {corner}
{header}
.temp {temp}
vs s 0 0
vd d 0 {sign * VDS}
vg g 0 0
{inst}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{save_line}
dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}
let idd = {-sign}*i(vd)
let cgg = {cgg_vec}
alter vd dc = {sign * (VDS + DVDS)}
dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}
let idd2 = {-sign}*i(vd)
wrdata {datafile} dc1.idd dc1.cgg idd2
.endc
.end
"""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    return read_columns(path)


def table_from_sweep(vgs, id1, id2, cgg, width, dvds=DVDS):
    """gm/ID table from two VGS sweeps (VDS and VDS + dvds) of one device."""
    vgs = np.abs(np.asarray(vgs, dtype=float))
    id1 = np.asarray(id1, dtype=float)
    id2 = np.asarray(id2, dtype=float)
    cgg = np.abs(np.asarray(cgg, dtype=float))
    if vgs.size < 5 or not (vgs.size == id1.size == id2.size == cgg.size):
        raise MeasurementError("sweep too short or columns of unequal length")
    if np.any(np.diff(vgs) <= 0):
        raise MeasurementError("gate voltage does not rise monotonically")
    if np.max(id1) <= 0:
        raise MeasurementError("the device never conducts")
    gm = np.gradient(id1, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(id1 > 0, gm / id1, np.nan)
        ft = np.where(cgg > 0, gm / (2 * math.pi * cgg), np.nan)
    gds = (id2 - id1) / dvds
    return np.column_stack([vgs, id1, id1 / width, gm, gm_id, gds, cgg, ft])


def run_ngspice(deck, workdir):
    path = os.path.join(workdir, "sweep.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise MeasurementError(f"ngspice failed:\n{log[-2000:]}")
    return log


def sweep(kind, model, length, corner, header=None, width=WIDTH):
    with tempfile.TemporaryDirectory() as workdir:
        datafile = os.path.join(workdir, "sweep.dat")
        run_ngspice(sweep_deck(kind, model, length, corner, "sweep.dat", header, width), workdir)
        names, data = read_wrdata(datafile)
    if len(names) != 4:
        raise MeasurementError(f"expected four columns, got {names}")
    return table_from_sweep(data[:, 0], data[:, 1], data[:, 3], data[:, 2], width)


def write_table(path, table):
    np.savetxt(path, table, header=" ".join(COLUMNS), fmt="%.6e")


def lookup(table, column, gm_id):
    """Value of a column at a given gm/ID, on the strong-inversion side of the peak."""
    index = COLUMNS.index(column)
    ratio = table[:, COLUMNS.index("gm_id")]
    peak = int(np.nanargmax(ratio))
    side = table[peak:]
    order = np.argsort(side[:, COLUMNS.index("gm_id")])
    return float(np.interp(gm_id, side[order, COLUMNS.index("gm_id")], side[order, index]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--lengths", nargs="+", type=float, default=LENGTHS)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for corner in args.corners:
        for kind, model in DEVICES.items():
            for length in args.lengths:
                table = sweep(kind, model, length, corner)
                name = f"{kind}_l{length:g}_{corner}.dat"
                write_table(os.path.join(args.out, name), table)
                print(f"{name}: gm/ID peak {np.nanmax(table[:, 4]):.1f}/V, "
                      f"ID/W at gm/ID 10 {lookup(table, 'id_per_w', 10.0) * 1e6:.3g} uA/um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
