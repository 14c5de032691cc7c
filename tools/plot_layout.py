#!/usr/bin/env python3
"""Plots a GDS cell's main layers to a small PNG (doc/layout.png from
build/gds/ldo_core.gds, written by `make layout-plot`)."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# drawn from the bottom up: layer, datatype, colour, alpha, name
LAYERS = [
    ((64, 20), "#c8e6c9", 0.5, "n-well"),
    ((65, 20), "#2e7d32", 0.8, "diffusion"),
    ((65, 44), "#8d6e63", 0.8, "tap"),
    ((66, 20), "#d32f2f", 0.7, "poly"),
    ((86, 20), "#ffcc80", 0.5, "poly resistor"),
    ((68, 20), "#1e88e5", 0.35, "metal 1"),
    ((69, 20), "#8e24aa", 0.35, "metal 2"),
    ((70, 20), "#00897b", 0.35, "metal 3"),
    ((89, 44), "#fbc02d", 0.6, "MIM"),
]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--title", default="")
    args = ap.parse_args(argv)
    import gdstk

    lib = gdstk.read_gds(args.gds)
    tops = lib.top_level()
    if len(tops) != 1:
        sys.exit(f"{args.gds}: expected one top cell, found {len(tops)}")
    cell = tops[0].flatten()
    by_layer = {}
    for poly in cell.polygons:
        by_layer.setdefault((poly.layer, poly.datatype), []).append(poly.points)
    if not by_layer:
        sys.exit(f"{args.gds}: no shapes")
    fig, ax = plt.subplots(figsize=(5.5, 7.0), dpi=110)
    handles = []
    for key, colour, alpha, name in LAYERS:
        polys = by_layer.get(key, [])
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 5, x1 + 5)
    ax.set_ylim(y0 - 5, y1 + 5)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_ylabel("um")
    ax.set_title(args.title or f"{cell.name}, {x1 - x0:.0f} by {y1 - y0:.0f} um", fontsize=10)
    ax.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
