#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges.

The crossings are corners that the lock does not hold: slow and cold at the
high battery, slow and hot and fast and hot at the low battery, and fast
devices against high passives and slow devices against low ones. They are
written as a configuration beside the sign-off one (build/crossings.toml,
which includes signoff/ldo.toml), and `signoff sim` runs the benches there and
judges each row itself. This script only collects the row lines that it
prints into the table of doc/design_notes.rst, between the two marker lines,
with the date and the command that made it. A bench that prints no row line,
or a run that ends in an error, stops the script with nothing written.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOTES = os.path.join(ROOT, "doc", "design_notes.rst")
BEGIN = ".. crossings table begins"
END = ".. crossings table ends"

CROSSINGS = [
    ("ss_cold_high", "ss", 3.3, 0, "high", "slow and cold at 3.3 V"),
    ("ss_hot_low", "ss", 2.8, 85, "high", "slow and hot at 2.8 V"),
    ("ff_hot_low", "ff", 2.8, 85, "low", "fast and hot at 2.8 V"),
    ("ff_passives_high", "ff", 2.8, 85, "high", "fast devices, high resistors and capacitors, 2.8 V, 85 C"),
    ("ss_passives_low", "ss", 3.3, 0, "low", "slow devices, low resistors and capacitors, 3.3 V, 0 C"),
]

# the shortest bench of each block, and the blocks it stands for
BENCHES = [
    ("offset", "ldo_ea (with ldo_bias)"),
    ("headroom", "ldo_ea and ldo_buf at full load"),
    ("dc", "ldo_divider and the whole loop, under mismatch"),
    ("loop", "ldo_buf, ldo_sched and the loop"),
    ("slew", "ldo_slew"),
    ("startup", "ldo_bias and the start-up chain"),
    ("step", "the whole regulator on a load step"),
    ("psr", "the whole regulator, supply rejection"),
]

ROW = re.compile(r"^row (\S+), (met|missed) on the schematic: (.*)$")
# a run that could not give its figures, as signoff sim reports it
BROKEN = re.compile(r"^\S+ .*: (ngspice: |the post of bench |.*did not finish)", re.M)


class CrossingError(RuntimeError):
    pass


def configuration():
    lines = ['include = ["signoff/ldo.toml"]', ""]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    return "\n".join(lines)


def rows(output):
    """Row lines that signoff printed, as (row, verdict, detail); none is an error."""
    found = [match.groups() for match in map(ROW.match, output.splitlines()) if match]
    if not found:
        raise CrossingError("signoff printed no row line")
    return found


def table(results, command, day):
    lines = [BEGIN, "",
             f"Written by ``tools/crossings.py`` (``make crossings``) on {day} from ``{command}``, on the schematic.",
             "Each line is signoff's own verdict on a row over the crossings that its bench ran.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - bench", "     - stands for", "     - row", "     - verdict", "     - worst case"]
    for bench, blocks, found in results:
        for name, verdict, detail in found:
            lines += [f"   * - {bench}", f"     - {blocks}", f"     - {name}", f"     - {verdict}",
                      f"     - {detail}"]
    lines += ["", END]
    return "\n".join(lines)


def replace_between(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise CrossingError("the design notes need exactly one pair of crossings markers")
    head = text[:text.index(BEGIN)]
    tail = text[text.index(END) + len(END):]
    return head + block + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    config = os.path.join("build", "crossings.toml")
    with open(os.path.join(ROOT, config), "w") as handle:
        handle.write(configuration())
    corners = ",".join(name for name, *_ in CROSSINGS)
    results = []
    for bench, blocks in BENCHES:
        command = [args.signoff, "sim", config, bench, "--corner", corners, "-j", str(args.j),
                   "--out", os.path.join("build", "crossings", bench)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = result.stdout + result.stderr
        # a missed row makes signoff sim exit 1, which is a result here
        if result.returncode not in (0, 1) or "SIGNOFF ERROR" in output or BROKEN.search(output):
            print(output, file=sys.stderr)
            raise CrossingError(f"{bench}: signoff sim could not run every case")
        results.append((bench, blocks, rows(output)))
        for name, verdict, detail in results[-1][2]:
            print(f"{bench}: {name} {verdict}: {detail}", flush=True)
    shown = f"signoff sim {config} BENCH --corner {corners}"
    block = table(results, shown, datetime.date.today().isoformat())
    with open(NOTES) as handle:
        text = handle.read()
    with open(NOTES, "w") as handle:
        handle.write(replace_between(text, block))
    print(f"wrote the crossings table into {NOTES}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
