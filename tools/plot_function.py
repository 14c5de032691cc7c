#!/usr/bin/env python3
"""Plot of VOUT through the function bench (power-up, load steps, range changes)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(argv):
    if len(argv) != 2:
        print("usage: plot_function.py FUNCTION_DAT OUT_PNG", file=sys.stderr)
        return 2
    data = np.loadtxt(argv[0], skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2:
        print(f"plot_function: {argv[0]} is not a two-column waveform", file=sys.stderr)
        return 1
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(data[:, 0] * 1e6, data[:, -1], linewidth=0.8)
    for time, label in ((0, "ramp"), (110, "30 mA"), (150, "1 mA"), (190, "1.8 V"),
                        (250, "30 mA"), (290, "0.1 mA"), (340, "1.1 V")):
        axis.annotate(label, (time, 0.05), fontsize=7, rotation=90, va="bottom")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_ylim(-0.1, 3.4)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
