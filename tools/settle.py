#!/usr/bin/env python3
"""Settling time and peak of VOUT from a transient that a bench wrote.

The file is ngspice wrdata output (wr_singlescale, wr_vecnames) with time and
v(vout). The settling time runs from the edge until the last sample outside
the band, which is a share of the target: the nominal output where one is
given, else the final value (the mean of the last 1% of the record). A record
that ends outside its band, or has no sample after the edge, gives no figure.
"""

import argparse
import os
import sys

import numpy as np

from wrdata import NoFigure, read_columns


def read_wave(path):
    _, data = read_columns(path, 2)
    time, volts = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise NoFigure(f"{path}: time runs backwards")
    return time, volts


def final_value(time, volts):
    tail = time >= time[-1] - 0.01 * (time[-1] - time[0])
    return float(np.mean(volts[tail]))


def settling_time(time, volts, edge, band, nominal=None):
    """Time from the edge until the output stays within band * target of the target."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    after = time >= edge
    if np.count_nonzero(after) < 2:
        raise NoFigure("no samples after the edge")
    target = nominal if nominal is not None else final_value(time, volts)
    outside = np.abs(volts - target) > band * abs(target)
    outside &= after
    if outside[-1]:
        raise NoFigure(f"the output ends outside the band ({volts[-1]:.4f} V against {target:.4f} V)")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    # the band is entered between the last sample outside and the next one
    level = target + np.sign(volts[last] - target) * band * abs(target)
    share = (volts[last] - level) / (volts[last] - volts[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - edge)


def peak(time, volts, start=None):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    chosen = volts if start is None else volts[time >= start]
    if chosen.size == 0:
        raise NoFigure("no samples for the peak")
    return float(np.max(chosen))


def late_swing(time, volts, window):
    """Peak-to-peak output over the last window of the record."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if window <= 0 or time[-1] - time[0] < window:
        raise NoFigure(f"the record is shorter than the late window of {window:g} s")
    chosen = volts[time >= time[-1] - window]
    if chosen.size < 2:
        raise NoFigure("too few samples in the late window")
    return float(np.max(chosen) - np.min(chosen))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "vout.dat"))
    parser.add_argument("--edge", type=float, required=True, help="edge time in seconds")
    parser.add_argument("--band", type=float, required=True, help="band as a share, 0.01 is 1%%")
    parser.add_argument("--nominal", type=float, help="target in volts, else the final value")
    parser.add_argument("--nominal-by-sel", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="nominal for SEL low and high, SEL read from SIGNOFF_SEL")
    parser.add_argument("--late", type=float, help="late window in seconds, for the peak-to-peak")
    args = parser.parse_args(argv)
    nominal = args.nominal
    try:
        if args.nominal_by_sel:
            sel = os.environ.get("SIGNOFF_SEL")
            try:
                level = float(sel)
            except (TypeError, ValueError):
                level = None
            if level not in (0.0, 1.0):
                raise NoFigure(f"SIGNOFF_SEL is {sel!r}, not 0 or 1")
            nominal = args.nominal_by_sel[int(level)]
        time, volts = read_wave(args.file)
        settle = settling_time(time, volts, args.edge, args.band, nominal)
        highest = peak(time, volts)
        swing = late_swing(time, volts, args.late) if args.late is not None else None
    except NoFigure as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"peak_v = {highest:.4f}")
    if swing is not None:
        print(f"late_pp_mv = {swing * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
