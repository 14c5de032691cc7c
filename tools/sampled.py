#!/usr/bin/env python3
"""Worst error of VOUT at settled sample points, against their nominal outputs.

Each sample is TIME:NOMINAL in seconds and volts (for example 100e-6:1.1).
The waveform is the wrdata file the bench wrote (time and v(vout)). A sample
outside the record, a missing or garbled file, or a malformed sample gives no
figure.
"""

import argparse
import os
import sys

import numpy as np

from settle import NoFigure, peak, read_wave


def parse_sample(text):
    try:
        moment, nominal = text.split(":")
        return float(moment), float(nominal)
    except ValueError:
        raise NoFigure(f"sample {text!r} is not TIME:NOMINAL") from None


def worst_error(time, volts, samples):
    """Largest |v(t)/nominal - 1| in percent over the samples, with where it is."""
    if not samples:
        raise NoFigure("no samples given")
    errors = []
    for moment, nominal in samples:
        if not time[0] <= moment <= time[-1]:
            raise NoFigure(f"sample at {moment:g} s lies outside the record")
        if nominal == 0:
            raise NoFigure("a nominal output of 0 V has no relative error")
        value = float(np.interp(moment, time, volts))
        errors.append((abs(value / nominal - 1) * 100, moment, value))
    return max(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function.dat"))
    parser.add_argument("samples", nargs="+", help="TIME:NOMINAL")
    args = parser.parse_args(argv)
    try:
        samples = [parse_sample(text) for text in args.samples]
        time, volts = read_wave(args.file)
        error, moment, value = worst_error(time, volts, samples)
        highest = peak(time, volts)
    except NoFigure as failure:
        print(f"sampled: {failure}", file=sys.stderr)
        return 1
    print(f"error_pct = {error:.4f}")
    print(f"worst_at_us = {moment * 1e6:.1f}")
    print(f"worst_v = {value:.4f}")
    print(f"peak_v = {highest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
