#!/usr/bin/env python3
"""Phase margin from Tian's two-run probe, as the loop bench writes it.

The loop bench breaks the wire from the pass drain (y) to VOUT (x) with a
voltage source whose positive node is x, and injects current into x. Its data
file holds the frequency and, as complex pairs, v(x) and v(y) of the voltage
run and i(vprobe) of the current run. The return ratio is

    T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -v(y)/v(x),  Ti = i/(1 - i)

which is positive at DC for negative feedback. The phase is unwrapped from the
lowest frequency, every unity crossing is found, and the smallest margin is
reported.
"""

import math
import os
import sys

import numpy as np

from wrdata import NoFigure, read_columns

COLUMNS = 7


def return_ratio(vx, vy, iprobe):
    tv = -vy / vx
    ti = iprobe / (1 - iprobe)
    return (tv * ti - 1) / (tv + ti + 2)


def read_probe(path):
    _, data = read_columns(path, COLUMNS)
    freq = data[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoFigure(f"{path}: frequencies are not positive and rising")
    vx = data[:, 1] + 1j * data[:, 2]
    vy = data[:, 3] + 1j * data[:, 4]
    iprobe = data[:, 5] + 1j * data[:, 6]
    return freq, vx, vy, iprobe


def crossings(freq, gain):
    """Every unity crossing of |gain| as (frequency, margin in degrees)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.size != gain.size:
        raise NoFigure("too few points")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise NoFigure("loop gain is not finite")
    if gain[0].real <= 0 or abs(gain[0]) <= 1:
        raise NoFigure("no negative feedback at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log10(np.abs(gain))
    logf = np.log10(freq)
    found = []
    for index in range(freq.size - 1):
        low, high = level[index], level[index + 1]
        if low == 0:
            found.append((freq[index], 180.0 + phase[index]))
        elif low * high < 0:
            share = low / (low - high)
            f_cross = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
            p_cross = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((f_cross, 180.0 + p_cross))
    if level[-1] == 0:
        found.append((freq[-1], 180.0 + phase[-1]))
    return found


def phase_margin(freq, gain):
    found = crossings(freq, gain)
    if not found:
        raise NoFigure("the loop never crosses unity")
    return min(found, key=lambda item: item[1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.dat")
    try:
        freq, vx, vy, iprobe = read_probe(path)
        gain = return_ratio(vx, vy, iprobe)
        f_cross, margin = phase_margin(freq, gain)
    except NoFigure as error:
        print(f"loopmargin: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.2f}")
    print(f"crossover_hz = {f_cross:.4g}")
    print(f"crossings = {len(crossings(freq, gain))}")
    print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
