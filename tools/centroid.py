#!/usr/bin/env python3
"""Checks that matched devices of a drawn cell share a centroid.

Reads the parts file that layout/ldo_core.py writes beside its GDS (device,
part, parts, x0, y0, x1, y1 in um, one line a drawn part) and, for each pair
A=B of device patterns (shell-style, * and ?), takes the area-weighted centre
of every part of the devices that match A, and of those that match B. Each
pair must match at least one device on each side and its two centres must lie
within --tol um of each other. Prints one line a pair and exits 1 on any miss
or unreadable input.

    python3 tools/centroid.py build/gds/ldo_core.parts.csv --pair 'xea.xinref=xea.xinfb'
"""
import argparse
import fnmatch
import sys


def read_parts(path):
    parts = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split(",")
            if len(fields) != 7:
                raise ValueError(f"{path}:{number}: expected 7 fields, found {len(fields)}")
            try:
                x0, y0, x1, y1 = (float(v) for v in fields[3:])
            except ValueError:
                raise ValueError(f"{path}:{number}: a coordinate is not a number") from None
            if x1 <= x0 or y1 <= y0:
                raise ValueError(f"{path}:{number}: an empty box")
            parts.append((fields[0], x0, y0, x1, y1))
    if not parts:
        raise ValueError(f"{path}: no parts")
    return parts


def centre(parts, pattern):
    boxes = [p for p in parts if fnmatch.fnmatchcase(p[0], pattern)]
    if not boxes:
        raise ValueError(f"no drawn device matches {pattern}")
    area = sum((x1 - x0) * (y1 - y0) for _, x0, y0, x1, y1 in boxes)
    cx = sum((x1 - x0) * (y1 - y0) * (x0 + x1) / 2 for _, x0, y0, x1, y1 in boxes) / area
    cy = sum((x1 - x0) * (y1 - y0) * (y0 + y1) / 2 for _, x0, y0, x1, y1 in boxes) / area
    return cx, cy, len(boxes)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("parts")
    ap.add_argument("--pair", action="append", required=True, help="A=B, device patterns")
    ap.add_argument("--tol", type=float, default=0.5, help="um (default 0.5)")
    args = ap.parse_args(argv)
    try:
        parts = read_parts(args.parts)
    except (OSError, ValueError) as e:
        print(f"centroid: {e}")
        return 1
    failed = False
    for pair in args.pair:
        if pair.count("=") != 1:
            print(f"centroid: {pair}: a pair is A=B")
            return 1
        a, b = pair.split("=")
        try:
            (ax, ay, na), (bx, by, nb) = centre(parts, a), centre(parts, b)
        except ValueError as e:
            print(f"centroid: {e}")
            return 1
        apart = ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5
        verdict = "shared" if apart <= args.tol else "apart"
        failed |= apart > args.tol
        print(f"centroid {a} ({na} parts) and {b} ({nb} parts): {verdict}, "
              f"{apart:.3f} um (at most {args.tol})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
