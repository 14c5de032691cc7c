#!/usr/bin/env python3
"""Draws ldo_core, the regulator's amplifier, Cc with its switched segments,
C_B, the buffer, the schedule and the slope detector, on SKY130 with gdstk.

Sizes and nets come from the schematic (cells/ldo_core.spice and the blocks it
includes), so that the drawing follows the circuit; the floorplan below (rows,
order, splits for matching and finger widths) is the layout's own.

Every device sits in a row, with each terminal on a vertical first-metal
strip that rises into the channel above its row. There each net has one
second-metal track; a net that leaves its channel climbs on a third-metal
trunk in the bay at the right. MIM capacitors sit in rows of their own, whose
plates come down to first metal through via stacks, so no bottom plate lies
over a signal track.

    python3 layout/ldo_core.py --out build/gds/ldo_core.gds
"""
import argparse
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# GDS layers of the kit (layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM, HVI = (70, 44), (71, 20), (89, 44), (75, 20)
NSDM, PSDM, NPC, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13)
MET3_LABEL = (70, 5)

BLOCKS = ("xea", "xbuf", "xsched", "xslew")
PORTS = "VBAT VSS VREF FB VOUT PG TAIL TRK VBP VBN VCP VCN BIAS_OK SNS SEL".split()

# ---------------------------------------------------------------- netlist

DEVICE = re.compile(r"sky130_fd_pr__(nfet_g5v0d10v5|pfet_g5v0d10v5|res_high_po|cap_mim_m3_1)")


def read_subckts(path):
    """Every .subckt in path and the files that it includes, as
    {name: (ports, [(instance, nets, model, params)])}."""
    subckts = {}
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split("*")[0].split() if not line.startswith("*") else []
        if not words:
            continue
        key = words[0].lower()
        if key == ".include":
            subckts.update(read_subckts(path.parent / words[1]))
        elif key == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif key == ".ends":
            current = None
        elif current and key.startswith("x"):
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            subckts[current][1].append((words[0], plain[:-1], plain[-1], params))
    return subckts


def flatten(subckts, top):
    """The kit devices of top, named by their instance path (xea.xinfb), with
    nets named by path too (xea.mirror) unless they are ports of top."""
    devices = {}

    def walk(cell, prefix, netmap):
        ports, body = subckts[cell]
        for inst, nets, model, params in body:
            mapped = [netmap.get(n, prefix + n) for n in nets]
            if model in subckts:
                inner = dict(zip(subckts[model][0], mapped))
                walk(model, prefix + inst + ".", inner)
            else:
                kind = DEVICE.match(model)
                if not kind:
                    raise SystemExit(f"unknown device {model} in {cell}")
                devices[prefix + inst] = (kind.group(1), mapped,
                                          {k: float(v) for k, v in params.items()})

    walk(top, "", {p: p for p in subckts[top][0]})
    return devices


# ---------------------------------------------------------------- drawing


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def contacts(self, layer, x0, y0, x1, y1, size, space):
        """A column or array of square cuts of size, centred in the box."""
        nx = max(1, int((x1 - x0 - size) // (size + space)) + 1)
        ny = max(1, int((y1 - y0 - size) // (size + space)) + 1)
        ox = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
        oy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(ox + i * (size + space)), snap(oy + j * (size + space))
                self.rect(layer, cx, cy, cx + size, cy + size)

    def stack(self, top, x, y):
        """Vias from metal `top` (1 to 4) down to first metal, centred on x, y."""
        pads = {1: MET1, 2: MET2, 3: MET3, 4: MET4}
        cuts = {2: (VIA1, 0.15), 3: (VIA2, 0.2), 4: (VIA3, 0.2)}
        for m in range(top, 1, -1):
            layer, size = cuts[m]
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for m in range(1, top + 1):
            self.rect(pads[m], x - 0.3, y - 0.3, x + 0.3, y + 0.3)


class Pin:
    """A first-metal strip of a device that ends at y and rises to its net."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, snap(x), snap(y)


SD = 0.29       # source or drain between gates: one 0.17 contact and 0.06 to each gate
TAP_GAP = 0.5   # tap to diffusion, over the 0.38 of the thick-oxide rule
ENDCAP = 0.2    # gate poly beyond the diffusion
BAR_GAP = 0.32  # poly contact bar above the diffusion (thick-oxide contact to diffusion)
BAR = 0.33      # contact 0.17 with 0.08 of poly each side


def diffusion_contacts(c, x0, y0, y1, pin_top, inset=0.1):
    """A 0.29 wide source, drain or tap strip: contacts, local interconnect
    and a first-metal strip from the diffusion up to pin_top. The contacts
    stay 0.1 inside the diffusion's ends (0.12 in a tap), so that the local
    interconnect overlaps them by 0.08."""
    c.contacts(LICON, x0 + 0.06, y0 + inset, x0 + 0.23, y1 - inset, 0.17, 0.17)
    c.rect(LI, x0 + 0.06, y0 + 0.02, x0 + 0.23, y1 - 0.02)
    c.contacts(MCON, x0 + 0.06, y0 + inset, x0 + 0.23, y1 - inset, 0.17, 0.19)
    c.rect(MET1, x0 + 0.015, y0 + 0.0, x0 + 0.275, pin_top)


ISLAND = 22.0   # longest diffusion between taps: every point within 15 um of a tap


def mos(c, x, y, kind, nets, wf, l, nf):
    """One MOS of nf fingers wf wide and l long. The fingers sit in diffusion
    islands no longer than ISLAND, with a tap before, between and after them;
    in each island sources and drains alternate from the left. Every strip
    and the gate become pins. Returns (width, pins, diffusion top)."""
    d, g, s, b = nets
    top = y + wf + BAR_GAP + BAR + 0.3
    pins = []
    tap_implant, diff_implant = (PSDM, NSDM) if kind == "n" else (NSDM, PSDM)
    per = max(1, int((ISLAND - SD) // (l + SD)))
    groups = [min(per, nf - k) for k in range(0, nf, per)]

    def tap(tx):
        c.rect(TAP, tx, y, tx + SD, y + wf)
        diffusion_contacts(c, tx, y, y + wf, top, inset=0.12)
        pins.append(Pin(b, tx + SD / 2, top))
        c.rect(tap_implant, tx - 0.125, y - 0.125, tx + SD + 0.125, y + wf + 0.125)

    xd = x
    first_gate = None
    for count in groups:
        tap(xd)
        xd += SD + TAP_GAP
        xe = xd + count * l + (count + 1) * SD
        c.rect(DIFF, xd, y, xe, y + wf)
        c.rect(diff_implant, xd - 0.125, y - 0.125, xe + 0.125, y + wf + 0.125)
        for j in range(count + 1):
            sx = xd + j * (l + SD)
            diffusion_contacts(c, sx, y, y + wf, top)
            pins.append(Pin(s if j % 2 == 0 else d, sx + SD / 2, top))
        for i in range(count):
            gx = xd + SD + i * (l + SD)
            c.rect(POLY, gx, y - ENDCAP, gx + l, y + wf + BAR_GAP)
            if first_gate is None:
                first_gate = gx
        xd = xe + TAP_GAP
    tap(xd)
    xe = xd + SD
    # gate bar over the islands and taps, contact at the right end
    by = y + wf + BAR_GAP
    gc = xe + 0.38
    c.rect(POLY, first_gate, by, gc + 0.25, by + BAR)
    c.rect(LICON, gc, by + 0.08, gc + 0.17, by + 0.25)
    c.rect(NPC, gc - 0.1, by - 0.02, gc + 0.27, by + BAR + 0.02)
    c.rect(LI, gc, by, gc + 0.17, by + BAR)
    c.rect(MCON, gc, by + 0.08, gc + 0.17, by + 0.25)
    c.rect(MET1, gc - 0.045, by + 0.02, gc + 0.215, top)
    pins.append(Pin(g, gc + 0.085, top))
    return gc + 0.25 - x, pins, y + wf


RES_PITCH = 1.0
RES_HEAD = 2.08   # 2.0 long contact of the high-value poly and its 0.08 overlap


def resistor(c, x, y, nets, seg, n):
    """A res_high_po of 0.35 um in n series segments of seg um, both ends at
    the top. Returns (width, pins)."""
    a, b = nets[0], nets[1]
    x0 = x + 0.5
    length = seg + 2 * RES_HEAD
    top = y + length + 0.3
    pins = []
    for i in range(n):
        px = x0 + i * RES_PITCH
        c.rect(POLY, px, y, px + 0.35, y + length)
        c.rect(POLYRES, px, y + RES_HEAD, px + 0.35, y + RES_HEAD + seg)
        for cy in (y + 0.08, y + RES_HEAD + seg):
            c.rect(LICON, px + 0.08, cy, px + 0.27, cy + 2.0)
        # jumpers: bottoms of (0,1), (2,3)...; tops of (1,2), (3,4)...
        for cy, first in ((y, i % 2 == 0), (y + RES_HEAD + seg - 0.08, i % 2 == 1)):
            right = px + 0.35 + (RES_PITCH if first and i + 1 < n else 0)
            c.rect(LI, px, cy, right, cy + RES_HEAD + 0.08)
    for i, net in ((0, a), (n - 1, b)):
        px = x0 + i * RES_PITCH
        cy = y + RES_HEAD + seg
        c.contacts(MCON, px + 0.09, cy + 0.09, px + 0.26, cy + 1.99, 0.17, 0.19)
        c.rect(MET1, px + 0.045, cy + 0.055, px + 0.305, top)
        pins.append(Pin(net, px + 0.175, top))
    span = (n - 1) * RES_PITCH + 0.35
    c.rect(RPM, x0 - 0.46, y - 0.2, x0 + span + 0.46, y + length + 0.2)
    c.rect(PSDM, x0 - 0.11, y - 0.11, x0 + span + 0.11, y + length + 0.11)
    c.rect(NPC, x0 - 0.095, y - 0.095, x0 + span + 0.095, y + length + 0.095)
    return span + 1.0, pins


def mim(c, x, y, nets, w, l):
    """A cap_mim_m3_1 of w by l: top plate (first net) on fourth metal, bottom
    plate on third; both come down to first metal above the plate.
    Returns (width, height of the pins, pins)."""
    top_net, bottom_net = nets
    x0, y0 = x + 0.3, y + 0.3
    c.rect(CAPM, x0, y0, x0 + w, y0 + l)
    c.rect(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 1.7, y0 + l + 0.2)
    c.rect(MET4, x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    pitch = 0.8 if w * l < 400 else 1.6
    n = int((w - 1.0) // pitch) + 1
    m = int((l - 1.0) // pitch) + 1
    for i in range(n):
        for j in range(m):
            vx, vy = x0 + 0.4 + i * pitch, y0 + 0.4 + j * pitch
            c.rect(VIA3, vx, vy, vx + 0.2, vy + 0.2)
    # top plate: a fourth-metal tab up to a stack above the plate, whose
    # third-metal pad keeps 1.34 from the MIM
    ty = y0 + l + 1.8
    c.rect(MET4, x0 + 0.2, y0 + l - 0.5, x0 + 0.8, ty + 0.3)
    c.stack(4, x0 + 0.5, ty)
    # bottom plate: a third-metal tab at its right edge
    bx = x0 + w + 1.2
    c.rect(MET3, bx - 0.3, y0, bx + 0.3, ty + 0.3)
    c.stack(3, bx, ty)
    return w + 2.5, [Pin(top_net, x0 + 0.5, ty), Pin(bottom_net, bx, ty)]


# ---------------------------------------------------------------- floorplan
# A row is (kind, [entries]): kind n or p for MOS rows (an n-well for each run
# of p devices on one body net), passive for resistors and MIMs. An entry is a
# device name, or NAME:K/N for the K-th of N equal parts (split for matching),
# with an optional @WF finger width; dummy:NET:WF:L:NF is a device of the row's
# kind with every terminal on NET, which LVS drops.

WMAX = 20.0   # longest finger, so that a row stays under about 25 um
ROW = 280.0   # width that packed rows fill


def fingers(total, wmax):
    """The fewest fingers that keep each under wmax, on the grid."""
    nf = max(1, math.ceil(total / wmax - 1e-9))
    while abs(round(total / nf / GRID) * GRID - total / nf) > 1e-9:
        nf += 1
    return nf


def parse_entry(entry):
    name, part, wf = entry, (0, 1), None
    if "@" in name:
        name, wf = name.split("@")
        wf = float(wf)
    if ":" in name:
        name, frac = name.split(":")
        k, n = frac.split("/")
        part = (int(k), int(n))
    return name, part, wf


def interleave(a, b, n):
    """a0 b0 b1 a1 a2 b2 ...: n parts of each, a common centroid in a line."""
    out = []
    for k in range(n):
        pair = [f"{a}:{k}/{n}", f"{b}:{k}/{n}"]
        out += pair if k % 2 == 0 else pair[::-1]
    return out


def estimate(devices, name):
    """Width that draw_row will take for a whole device, for packing."""
    model, _, params = devices[name]
    if "fet" not in model:
        return params["w"] + 3.3
    total = params["w"] * params.get("m", 1)
    w = params["w"]
    nf = params.get("m", 1) if (w <= WMAX and params.get("m", 1) > 1) else fingers(total, WMAX)
    return nf * (params["l"] + SD) + 2.6


def pack(devices, kind, names):
    """Rows of kind filled in the order given, each up to ROW wide."""
    rows, row, width = [], [], 0.0
    for n in names:
        w = estimate(devices, n) + (3.4 if kind == "p" else 0.0)
        if row and width + w > ROW:
            rows.append((kind, row))
            row, width = [], 0.0
        row.append(n)
        width += w
    if row:
        rows.append((kind, row))
    return rows


def floorplan(devices):
    """Rows from the bottom: the amplifier's matched NMOS, its PMOS, the
    schedule, the slope detector, then resistors and MIMs."""
    def block(prefix, model):
        return [n for n, (m, _, _) in devices.items() if n.startswith(prefix) and m.startswith(model)]

    ea = "xea."
    used = set()

    def take(names):
        used.update(n.split(":")[0].split("@")[0] for n in names)
        return names

    rows = []
    # tracking sinks and their diode, 50 um parts interleaved fb, out, diode
    trk = []
    for k in range(4):
        part = [f"{ea}xtrkfb:{k}/4@25", f"{ea}xtrkout:{k}/4@25", f"{ea}xtrkdiode:{k}/4@25"]
        trk += part if k % 2 == 0 else [part[1], part[0], part[2]]
    rows.append(("n", take(trk)))
    # folding sinks, the two stacks interleaved level by level
    sinks = []
    for k in range(1, 7):
        pair = [f"{ea}xsinkfb{k}", f"{ea}xsinkout{k}"]
        sinks += pair if k % 2 else pair[::-1]
    rows.append(("n", take(sinks)))
    rows.append(("n", take([f"{ea}xnbdiode{k}" for k in range(1, 7)])))
    rows.append(("n", take([f"{ea}xarefsink{k}" for k in range(1, 7)]
                           + [f"{ea}xareftrk@25", f"{ea}xtrkp"])))
    rest = [n for n in block(ea, "nfet") if n not in used]
    rows += pack(devices, "n", take(rest))
    # mirror, the two stacks interleaved level by level
    mirror = []
    for k in range(1, 5):
        pair = [f"{ea}xmirfb{k}", f"{ea}xmirout{k}"]
        mirror += pair if k % 2 else pair[::-1]
    rows.append(("p", take(mirror)))
    rows.append(("p", take([f"{ea}xtpfb:0/2", f"{ea}xtpout:0/2", f"{ea}xtpdiode",
                            f"{ea}xtpout:1/2", f"{ea}xtpfb:1/2"])))
    # input pair: common centroid in a line, a dummy at each end, in the
    # n-well on TAIL; then the cascodes, each in the well of its source
    pair = (["dummy:TAIL:12.5:1:2"] + interleave(f"{ea}xinref", f"{ea}xinfb", 4)
            + ["dummy:TAIL:12.5:1:2"])
    pair = [p if p.startswith("dummy") else p + "@12.5" for p in pair]
    rows.append(("p", take(pair + [f"{ea}xcaspfb", f"{ea}xcastfb", f"{ea}xcaspout",
                                   f"{ea}xcastout"])))
    rows.append(("p", take(["xbuf.xfol", "xbuf.xpu", "xbuf.xhold"])))
    rest = [n for n in block(ea, "pfet") if n not in used]
    rows += pack(devices, "p", take(rest))
    # schedule and slope detector
    for prefix in ("xsched.", "xslew."):
        rows += pack(devices, "n", take(block(prefix, "nfet")))
        pmos = block(prefix, "pfet")
        pmos.sort(key=lambda n: devices[n][1][3] != "VBAT")   # own wells last
        rows += pack(devices, "p", take(pmos))
    # passives: resistors and the small MIMs, then the large MIMs
    res = [n for n, (m, _, _) in devices.items() if m.startswith("res")]
    caps = sorted((n for n, (m, _, _) in devices.items() if m.startswith("cap")),
                  key=lambda n: -devices[n][2]["w"])
    rows.append(("passive", take(res + caps[7:])))
    rows.append(("passive", take(caps[:7])))
    return rows


NWELL_ENCLOSURE = 0.4
NWELL_SPACE = 2.6    # between wells on different nets, over the 2.0 of thick oxide
GAP = 0.8            # between neighbours in a row
CHANNEL_GAP = 1.5    # from a channel's top track to the next row
PITCH = 0.64         # second-metal tracks of 0.3
TRACK = 0.3
TRUNK_PITCH = 1.0    # third-metal trunks of 0.4 in the bay
RISER_PITCH = 1.0    # third-metal risers of 0.4 over a row


def draw_row(devices, kind, entries, drawn):
    """One row at y = 0. Returns (canvas, pins, width, parts), parts being
    (device, k, n, x0, x1, height) for each entry drawn."""
    c = Canvas("row")
    x = 0.0
    pins = []
    parts = []
    wells = []         # (body net, x0, x1, top) per p device
    last_body = None
    for entry in entries:
        if entry.startswith("dummy:"):
            _, net, dwf, dl, dnf = entry.split(":")
            if kind == "p" and last_body is not None and net != last_body:
                x += NWELL_SPACE + 2 * NWELL_ENCLOSURE - GAP
            dw, dpins, dtop = mos(c, x, 0.0, kind, (net,) * 4, float(dwf), float(dl), int(dnf))
            if kind == "p":
                wells.append((net, x, x + dw, dtop))
                last_body = net
            pins += dpins
            x += dw + GAP
            continue
        dname, (k, n), wf = parse_entry(entry)
        model, nets, params = devices[dname]
        drawn.setdefault(dname, []).append((k, n))
        if "fet" in model:
            mk = model[0]
            if mk != kind:
                raise SystemExit(f"{dname} is not of row kind {kind}")
            d, g, s, b = nets
            if mk == "n" and b != "VSS":
                raise SystemExit(f"{dname}: an nfet's body must be VSS")
            total = params["w"] * params.get("m", 1) / n
            if wf is None:
                w, m = params["w"], params.get("m", 1)
                wf = w if (w <= WMAX and m > 1) else total / fingers(total, WMAX)
            nf = round(total / wf)
            if abs(nf * wf - total) > 1e-6:
                raise SystemExit(f"{entry}: {total} um is not {nf} fingers of {wf}")
            if mk == "p" and last_body is not None and b != last_body:
                x += NWELL_SPACE + 2 * NWELL_ENCLOSURE - GAP
            dw, dpins, dtop = mos(c, x, 0.0, mk, (d, g, s, b), wf, params["l"], nf)
            parts.append((dname, k, n, x, x + dw, dtop))
            if mk == "p":
                wells.append((b, x, x + dw, dtop))
                last_body = b
        elif model == "res_high_po":
            if kind != "passive":
                raise SystemExit(f"{dname} is not of row kind {kind}")
            length = params["l"]
            n_seg = 2 * math.ceil(length / 2 / 36.0)
            dw, dpins = resistor(c, x, 0.0, nets, snap(length / n_seg), n_seg)
        else:
            if kind != "passive":
                raise SystemExit(f"{dname} is not of row kind {kind}")
            dw, dpins = mim(c, x, 0.0, nets[:2], params["w"], params["l"])
        pins += dpins
        x += dw + GAP
    runs = []
    for b, x0, x1, top in wells:
        if runs and runs[-1][0] == b:
            runs[-1][2] = x1
            runs[-1][3] = max(runs[-1][3], top)
        else:
            runs.append([b, x0, x1, top])
    for b, x0, x1, top in runs:
        c.rect(NWELL, x0 - NWELL_ENCLOSURE, -NWELL_ENCLOSURE,
               x1 + NWELL_ENCLOSURE, top + NWELL_ENCLOSURE)
    return c, pins, x - GAP, parts


def net_order(net):
    """Sort key of a net. A block's net that the core names for the benches'
    probes (xea_waking for xea.waking) keeps the place of its block's nets, so
    that naming it moves no track."""
    block, sep, rest = net.partition("_")
    return f"{block}.{rest}" if sep and block in BLOCKS else net


def left_edge(spans):
    """Tracks for the spans {net: (lo, hi)}: each net takes the lowest track
    that is free from lo to hi."""
    ends, track = [], {}
    for net, (lo, hi) in sorted(spans.items(), key=lambda t: (t[1][0], net_order(t[0]))):
        for t, end in enumerate(ends):
            if end + 0.8 < lo:
                ends[t] = hi
                track[net] = t
                break
        else:
            track[net] = len(ends)
            ends.append(hi)
    return track, len(ends)


def build(devices, floorplan, ports, name="ldo_core"):
    drawn = {}
    rows = [draw_row(devices, kind, entries, drawn) for kind, entries in floorplan]
    for dname in devices:
        parts = drawn.get(dname)
        if not parts:
            raise SystemExit(f"{dname} is not in the floorplan")
        n = parts[0][1]
        if sorted(parts) != [(k, n) for k in range(n)]:
            raise SystemExit(f"{dname}: parts {parts} are not 0 to {n - 1} of {n}")
    where = {}
    for i, (_, pins, _, _) in enumerate(rows):
        for p in pins:
            where.setdefault(p.net, set()).add(i)
    width = max(r[2] for r in rows)
    shift = [snap(width - r[2]) for r in rows]
    # a net of two neighbouring device rows, and no port, climbs on a riser
    # of third metal over the upper row, near its pins, rather than on a
    # trunk in the bay: the slope detector's comparison nodes carry a
    # fraction of a microamp, and the long way round slowed them
    riser_x = {}
    risers = []            # (lower row, x) of each riser drawn
    for n, r in sorted(where.items(), key=lambda t: net_order(t[0])):
        lo_row = min(r)
        if (n in ports or len(r) != 2 or max(r) != lo_row + 1
                or floorplan[lo_row][0] == "passive" or floorplan[lo_row + 1][0] == "passive"):
            continue
        xs = sorted(p.x + shift[i] for i in r for p in rows[i][1] if p.net == n)
        x = snap(xs[len(xs) // 2])
        while any(abs(x - rx) < RISER_PITCH and abs(lo_row - rr) <= 1 for rr, rx in risers):
            x = snap(x + RISER_PITCH)
        risers.append((lo_row, x))
        riser_x[n] = x
    trunk_nets = sorted((n for n, r in where.items()
                         if (len(r) > 1 or n in ports) and n not in riser_x), key=net_order)
    # B must follow the battery for the supply rejection: its trunk runs
    # between VBAT and VBP, which do too, rather than beside A and BIAS_OK
    trunk_nets.remove("B")
    trunk_nets.insert(trunk_nets.index("VBAT") + 1, "B")
    bay = width + 2.0
    trunk_x = {n: bay + 0.5 + i * TRUNK_PITCH for i, n in enumerate(trunk_nets)}
    top = Canvas(name)
    taps = {n: [] for n in trunk_nets}     # track y of each trunk net
    y = 0.0
    placed = []            # (device, k, n, x0, y0, x1, y1) of each MOS part
    placed_rows = []
    riser_taps = {n: [] for n in riser_x}
    for (rc, pins, rw, parts), (kind, _) in zip(rows, floorplan):
        # each row ends at the bay, so that the tracks from its pins to the
        # trunks are as short as the row allows (B's wiring to ground costs
        # supply rejection)
        dx = shift[len(placed_rows)]
        placed_rows.append(dx)
        pins = [Pin(p.net, p.x + dx, p.y) for p in pins]
        placed += [(d, k, n, x0 + dx, y, x1 + dx, y + h) for d, k, n, x0, x1, h in parts]
        if kind in "np":
            # thick oxide over the row's devices
            top.rect(HVI, dx - 1.0, y - 1.0, dx + rw + 1.0, y + max(p.y for p in pins))
        for poly in rc.cell.polygons:
            top.cell.add(poly.copy().translate(dx, y))
        spans = {}
        for p in pins:
            lo, hi = spans.get(p.net, (p.x, p.x))
            spans[p.net] = (min(lo, p.x), max(hi, p.x))
        for n in spans:
            if n in trunk_x:
                spans[n] = (spans[n][0], trunk_x[n])
            elif n in riser_x:
                spans[n] = (min(spans[n][0], riser_x[n]), max(spans[n][1], riser_x[n]))
        track, count = left_edge(spans)
        base = y + max(p.y for p in pins) + 0.6
        for n, (lo, hi) in spans.items():
            ty = base + track[n] * PITCH
            top.rect(MET2, lo - 0.22, ty, hi + 0.22, ty + TRACK)
            if n in trunk_x:
                taps[n].append(ty)
            elif n in riser_x:
                riser_taps[n].append(ty)
        for p in pins:
            ty = base + track[p.net] * PITCH
            top.rect(MET1, p.x - 0.13, y + p.y - 0.3, p.x + 0.13, ty + TRACK + 0.01)
            top.rect(VIA1, p.x - 0.075, ty + 0.075, p.x + 0.075, ty + 0.225)
        y = base + count * PITCH + CHANNEL_GAP
    for n, x in list(trunk_x.items()) + list(riser_x.items()):
        ys = taps[n] if n in trunk_x else riser_taps[n]
        # at least 1 um long: third metal's least area is 0.24 um2
        top.rect(MET3, x - 0.2, min(ys) - 0.35, x + 0.2, max(ys) + TRACK + 0.35)
        for ty in ys:
            top.rect(VIA2, x - 0.1, ty + 0.05, x + 0.1, ty + 0.25)
        if n in ports:
            top.label(MET3_LABEL, n, x, (min(ys) + max(ys)) / 2)
    return top, placed


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/gds/ldo_core.gds")
    ap.add_argument("--cell", default="ldo_core", help="the schematic's subcircuit")
    args = ap.parse_args()
    subckts = read_subckts(ROOT / "cells" / "ldo_core.spice")
    devices = flatten(subckts, args.cell)
    ports = subckts[args.cell][0]
    cell, placed = build(devices, floorplan(devices), ports, args.cell)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell.cell)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    # where each MOS part lies, for the matching check (tools/centroid.py)
    with open(out.with_suffix(".parts.csv"), "w") as f:
        f.write("# written by layout/ldo_core.py: device,part,parts,x0,y0,x1,y1 in um\n")
        for d, k, n, x0, y0, x1, y1 in placed:
            f.write(f"{d},{k},{n},{x0:.3f},{y0:.3f},{x1:.3f},{y1:.3f}\n")
    (x0, y0), (x1, y1) = cell.cell.bounding_box()
    print(f"{args.cell}: {len(devices)} devices, {x1 - x0:.1f} by {y1 - y0:.1f} um, {out}")


if __name__ == "__main__":
    main()
