#!/usr/bin/env python3
"""Fit the regulator's Verilog-A model (model/ldo.va) to block simulations at one corner."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
from scipy import optimize

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN_OVER_Q = 8.617333262e-5
MAX_LOG_RMS = 0.1
METHOD = "dogbox"
RUN_MARK = ".fit_run"

BLOCK_CONTROL = ".control\nset num_threads=1\n"

# replica ratios of the top level, as drawn
PASS_WIDTH = 14000.0
SHARE_RATIO = PASS_WIDTH / 70.0
TAIL_RATIO = PASS_WIDTH / 2.33
TRACK_RATIO = PASS_WIDTH / 14.0
REPLICA_GATE = 70.0 + 28.0 + 2.8


class SimError(RuntimeError):
    pass


# corner

class Corner:
    def __init__(self, header):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.process = os.environ.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "3.0"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.ut = BOLTZMANN_OVER_Q * (self.temp + 273.15)
        with open(header) as handle:
            text = handle.read()
        fet = re.findall(r"parameters_fet_(\w+)\.spice", text)
        if fet and fet[0] != self.process:
            raise SimError(f"header {header} holds {fet[0]} devices, SIGNOFF_PROCESS is {self.process}")
        # the corner's supply and temperature are set by the environment, so the
        # header's own are dropped rather than left to fight the ones written here
        kept = [line for line in text.splitlines()
                if not re.match(r"\s*\.temp\b", line, re.I)
                and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
        self.header = "\n".join(kept)
        self.cells = os.path.join(ROOT, "cells")
        self.settings = f".param vdd={self.vdd:g}\n.temp {self.temp:g}\n"
        if not re.search(r"^\s*\.option.*\bseed\s*=", text, re.I | re.M):
            self.settings += ".option seed=1\n"

    def preamble(self, title):
        return f"{title}\n{self.header}\n{self.settings}"


# ngspice

def run_deck(workdir, name, text, keys=(), tables=()):
    """Run one deck in batch and return its echoed figures; fail on any gap."""
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    for table in tables:
        path = os.path.join(workdir, table)
        if os.path.exists(path):
            os.remove(path)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    # stepping warnings end in a transient op and are not failures
    bad = [line for line in log.splitlines()
           if re.match(r"\s*error", line, re.I)
           or re.search(r"failed!|aborted|interrupted|timestep too small", line, re.I)]
    if bad:
        raise SimError(f"{name}: {bad[0].strip()}")
    figures = parse_figures(log, keys, name)
    for table in tables:
        read_table(os.path.join(workdir, table))
    return figures


def parse_figures(log, keys, name="deck"):
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log, re.M):
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    for key in keys:
        if key not in figures:
            raise SimError(f"{name}: no {key} in the output")
        if not math.isfinite(figures[key]):
            raise SimError(f"{name}: {key} is {figures[key]}")
    return figures


def read_rows(path):
    """The numbers of a wrdata file, row by row; missing, garbled, ragged or non-finite content fails."""
    if not os.path.exists(path):
        raise SimError(f"missing {os.path.basename(path)}")
    rows = []
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if not parts:
                continue
            try:
                rows.append([float(part) for part in parts])
            except ValueError as error:
                raise SimError(f"{os.path.basename(path)}: unreadable line {line.strip()!r}") from error
    if len(rows) < 2 or len({len(row) for row in rows}) != 1:
        raise SimError(f"{os.path.basename(path)}: empty or ragged")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimError(f"{os.path.basename(path)}: holds nan or inf")
    return data


def read_table(path):
    """Read a wrdata file of real vectors as columns [x, y1, y2, ...]."""
    data = read_rows(path)
    # wrdata repeats the scale before every vector
    return np.column_stack([data[:, 0]] + [data[:, k] for k in range(1, data.shape[1], 2)])


# numerics

def least_squares_fit(residual, start, scale=None, lower=None, upper=None, evaluations=4000):
    """Least squares by scipy's dogleg method with box bounds, in parameters
    divided by their scale, so that the finite differences suit each one.

    The trust-region reflective method stalled on a replica's fit whose ratio
    and gate shift trade against each other, once the shift was bounded; the
    dogleg method reaches the minimum of the unbounded fit.

    Returns the parameters and the sum of squared residuals. A fit that ends
    without converging within the evaluation count still returns its best
    point; the callers judge it by its cost.
    """
    start = np.asarray(start, dtype=float)
    scale = np.ones_like(start) if scale is None else np.abs(np.asarray(scale, dtype=float))
    lower = np.full_like(start, -np.inf) if lower is None else np.asarray(lower, dtype=float)
    upper = np.full_like(start, np.inf) if upper is None else np.asarray(upper, dtype=float)
    if np.any(start < lower) or np.any(start > upper):
        raise SimError(f"fit start {start} lies outside its bounds")

    def scaled(u):
        return np.asarray(residual(u * scale), dtype=float)

    result = optimize.least_squares(scaled, start / scale, bounds=(lower / scale, upper / scale),
                                    method="dogbox", max_nfev=evaluations,
                                    ftol=1e-12, xtol=1e-12, gtol=1e-12)
    error = scaled(result.x)
    return result.x * scale, float(error @ error)


def best_fit(candidates):
    """Pick the lowest-cost (params, cost) pair; ties go to the smaller parameters."""
    if not candidates:
        raise SimError("no fit converged")
    return min(candidates, key=lambda item: (item[1], tuple(np.round(item[0], 12))))


def ekv(u):
    """Smooth exponential-to-square law, ln(1 + e^(u/2))^2."""
    return np.logaddexp(0.0, u / 2.0) ** 2


def ekv_slope(u):
    return np.logaddexp(0.0, u / 2.0) / (1.0 + np.exp(-u / 2.0))


def crossing(x, y, level):
    """Every x where y crosses level, independent of the order of the samples."""
    order = np.argsort(x, kind="stable")
    x = np.asarray(x, dtype=float)[order]
    y = np.asarray(y, dtype=float)[order] - level
    found = []
    for k in range(len(x) - 1):
        if y[k] == 0:
            found.append(x[k])
        elif y[k] * y[k + 1] < 0:
            found.append(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if len(x) and y[-1] == 0:
        found.append(x[-1])
    return found


def worst_undershoot(time, vout, start, stop):
    """Drop from the value at start to the lowest point in [start, stop], in volts."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(time, kind="stable")
    time, vout = time[order], vout[order]
    before = np.interp(start, time, vout)
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise SimError("no samples in the undershoot window")
    return before - vout[window].min()


# block benches

def bias_lines():
    return ("ibias vbat ibias 2u\nrib vbat ibias 10meg\n"
            "xbias vbat 0 ibias vbp vbn vcp vcn bias_ok vbpl ldo_bias\n")


def bench_pass(corner, workdir):
    vdd = corner.vdd
    sweeps = {"low": vdd - 1.1, "high": vdd - 1.8}
    points = np.round(np.arange(0.3, 1.601, 0.01), 4)
    text = corner.preamble("pass device alone")
    text += f"vs s 0 {vdd}\nvg g 0 {vdd - 1.0}\nvd d 0 {vdd - sweeps['low']}\n"
    text += "xpass d g s s sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=140 ad=29 as=29 pd=200.6 ps=200.6\n"
    # gate and drain driven apart for the capacitances
    text += f"vgc gc 0 dc {vdd - 1.0} ac 1\nvdc dc 0 {vdd - 1.1}\n"
    text += "xpassc dc gc s s sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=140 ad=29 as=29 pd=200.6 ps=200.6\n"
    text += f"vgd gd 0 {vdd - 1.0}\nvdd2 dd 0 dc {vdd - 1.1} ac 1\n"
    text += "xpassd dd gd s s sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=140 ad=29 as=29 pd=200.6 ps=200.6\n"
    text += BLOCK_CONTROL
    for label, vsd in sweeps.items():
        text += f"alter vd dc = {vdd - vsd}\n"
        text += f"dc vg {vdd - points[0]} {vdd - points[-1]} -0.01\nwrdata pass_{label}.dat i(vd)\n"
    caps = [0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.2, 1.3]
    for k, vsg in enumerate(caps):
        text += f"alter vgc dc = {vdd - vsg}\nalter vgd dc = {vdd - vsg}\n"
        text += "ac lin 1 1meg 1meg\n"
        text += (f"let cgg = imag(i(vgc))/(2*pi*1e6)\nlet cgd = imag(i(vgd))/(2*pi*1e6)\n"
                 f"let cdd = imag(i(vdd2))/(2*pi*1e6)\n"
                 f"echo \"cgg_{k} = $&cgg\"\necho \"cgd_{k} = $&cgd\"\necho \"cdd_{k} = $&cdd\"\n")
    text += ".endc\n.end\n"
    keys = [f"{kind}_{k}" for k in range(len(caps)) for kind in ("cgg", "cgd", "cdd")]
    figures = run_deck(workdir, "pass", text, keys, ["pass_low.dat", "pass_high.dat"])
    curves = {}
    for label, vsd in sweeps.items():
        table = read_table(os.path.join(workdir, f"pass_{label}.dat"))
        curves[vsd] = (vdd - table[:, 0], np.abs(table[:, 1]))
    return {"curves": curves, "cap_vsg": np.array(caps),
            "cgg": np.array([-figures[f"cgg_{k}"] for k in range(len(caps))]),
            "cgd": np.array([figures[f"cgd_{k}"] for k in range(len(caps))]),
            "cdd": np.array([-figures[f"cdd_{k}"] for k in range(len(caps))])}


def pass_law(params, vsg, vsd, ut):
    ispec, vt, n, theta, lam, dibl = params
    u = (vsg - vt + dibl * vsd) / (n * ut)
    overdrive = 2 * n * ut * np.logaddexp(0.0, u / 2.0)
    return ispec * ekv(u) * (1 + lam * vsd) / (1 + theta * overdrive)


def fit_pass(data, ut):
    vsg, vsd, current = [], [], []
    for drain, (gate, drain_current) in data["curves"].items():
        keep = (drain_current > 1e-7) & (drain_current < 0.1)
        vsg.append(gate[keep])
        vsd.append(np.full(keep.sum(), drain))
        current.append(drain_current[keep])
    vsg, vsd, current = map(np.concatenate, (vsg, vsd, current))

    def residual(params):
        ispec, vt, n, theta, lam, dibl = params
        if ispec <= 0 or n <= 0.5 or theta < 0 or lam < 0:
            return np.full(current.size, 1e3)
        return np.log(pass_law(params, vsg, vsd, ut) / current)

    # slow devices in the cold settle only from the high threshold, and a poor
    # start trades mobility for channel-length modulation; the law has a second
    # valley at strong mobility reduction, which only the largest theta reaches
    candidates = [least_squares_fit(residual, [ispec, vt, 1.4, theta, 0.05, 0.02],
                                    scale=[1e-3, 0.1, 0.1, 0.1, 0.01, 0.01],
                                    lower=[1e-9, -np.inf, 0.501, 0.0, 0.0, -np.inf])
                  for ispec in (1e-3, 1e-2) for vt in (0.8, 1.0, 1.2) for theta in (0.3, 3.0, 30.0)]
    params, cost = best_fit(candidates)
    rms = math.sqrt(cost / current.size)
    if rms > MAX_LOG_RMS:
        raise SimError(f"the pass device's law misses its curves by {rms:.3f} in log rms")
    # gate charge: overlap plus a channel share that turns on around the threshold
    cap_vsg, cgs = data["cap_vsg"], data["cgg"] - data["cgd"]

    def cap_residual(p):
        low, high, centre, width = p
        if width <= 0.005:
            return np.full(cap_vsg.size, 1e3)
        return (low + high / (1 + np.exp(-(cap_vsg - centre) / width)) - cgs) / cgs.max()

    cap, _ = least_squares_fit(cap_residual, [cgs.min(), cgs.max() - cgs.min(), 0.9, 0.08],
                               scale=[1e-12, 1e-12, 0.1, 0.01], lower=[-np.inf, -np.inf, -np.inf, 0.0051])
    working = (cap_vsg >= 0.7) & (cap_vsg <= 1.1)
    fitted = dict(zip(["pass_ispec", "pass_vt", "pass_n", "pass_theta", "pass_lambda", "pass_dibl"], params))
    fitted.update(pass_cgs0=cap[0], pass_cgs1=cap[1], pass_cvt=cap[2], pass_cw=cap[3],
                  pass_cgd=float(np.mean(data["cgd"][working])),
                  pass_cdrain=float(np.mean(data["cdd"][working] - data["cgd"][working])))
    return fitted, rms


# the pass device's copies on PG and PGF, with the limiters after two of them
REPLICA_DEVICES = ["xpass", "xrpg", "xrtail", "xltail", "xrtrk", "xltrk"]
REPLICA_LEVELS = {"TAIL": 1.5, "TRK": 0.7}
REPLICA_VSG = (0.7, 1.3, 0.005)


def replica_lines(main):
    """The top level's pass device and replica slices, as drawn there."""
    with open(os.path.join(main, "cells", "ldo.spice")) as handle:
        lines = handle.read().splitlines()
    found = {}
    for line in lines:
        parts = line.split()
        if parts and parts[0].lower() in REPLICA_DEVICES:
            found[parts[0].lower()] = line
    missing = [name for name in REPLICA_DEVICES if name not in found]
    if missing:
        raise SimError("cells/ldo.spice no longer holds " + ", ".join(missing))
    return [found[name] for name in REPLICA_DEVICES]


def bench_replicas(corner, workdir, main):
    vdd = corner.vdd
    start, stop, step = REPLICA_VSG
    text = corner.preamble("pass device and its replicas")
    text += f".include {corner.cells}/ldo_bias.spice\n"
    text += f"vbat vbat 0 {vdd}\n" + bias_lines()
    text += ".subckt replicas DRN PG PGF VBAT VBP VBPL TAIL TRK\n" + "\n".join(replica_lines(main))
    text += "\n.ends replicas\n"
    # the pass drain at the 1.1 V range's output, the others at their loads' levels
    text += f"vg gate 0 {vdd - start}\nvdrn drn 0 1.1\n"
    text += "".join(f"v{node.lower()} {node.lower()} 0 {level}\n" for node, level in REPLICA_LEVELS.items())
    text += "xrep drn gate gate vbat vbp vbpl tail trk replicas\n"
    text += (BLOCK_CONTROL + f"dc vg {vdd - start} {vdd - stop} {-step}\n"
             "wrdata replicas.dat i(vdrn) i(vtail) i(vtrk)\n.endc\n.end\n")
    run_deck(workdir, "replicas", text, (), ["replicas.dat"])
    table = read_table(os.path.join(workdir, "replicas.dat"))
    return {"vsg": vdd - table[:, 0], "vsd": vdd - 1.1, "ipass": np.abs(table[:, 1]),
            "tail": np.abs(table[:, 2]), "track": np.abs(table[:, 3])}


def clipped(x, limit):
    return x * limit / np.hypot(x, limit)


def fit_replica(law, vsg, ipass, current):
    """A replica's current as the pass device's law at a shifted gate, over a ratio and under a limit.

    The narrow replicas sit in other bins of the kit's models than the pass
    fingers, so their thresholds differ and their ratio moves with the current.
    """
    keep = (ipass > 0.05e-3) & (ipass < 40e-3) & (current > 0)
    if keep.sum() < 5:
        raise SimError("the replica sweep holds too few points between 0.05 and 40 mA")
    vsg, ipass, current = vsg[keep], ipass[keep], current[keep]
    start = float(np.median(ipass / current))

    def residual(p):
        ratio, shift, limit = p
        if ratio <= 0 or limit <= 0 or abs(shift) > 0.5:
            return np.full(current.size, 1e3)
        model = law(vsg + shift) / ratio
        return np.log(clipped(model, limit) / current)

    limits = (current.max(), 3 * current.max())
    candidates = [least_squares_fit(residual, [start, shift, limit], scale=[start * 0.01, 0.01, 1e-7],
                                    lower=[start * 1e-6, -0.5, 1e-12], upper=[np.inf, 0.5, np.inf])
                  for limit in limits for shift in (0.0, 0.05)]
    (ratio, shift, limit), cost = best_fit(candidates)
    return float(ratio), float(shift), float(limit), math.sqrt(cost / current.size)


def fit_replicas(data, pass_params, ut):
    def law(vsg):
        return pass_law(pass_params, vsg, data["vsd"], ut)

    fitted, rms = {}, {}
    for name in ("tail", "track"):
        ratio, shift, limit, rms[name] = fit_replica(law, data["vsg"], data["ipass"], data[name])
        fitted[f"{name}_ratio"] = ratio
        fitted[f"{name}_shift"] = shift
        fitted[f"{name}_limit"] = limit
    if max(rms.values()) > MAX_LOG_RMS:
        raise SimError(f"a replica's law misses its curve by {max(rms.values()):.3f} in log rms")
    return fitted, max(rms.values())


def bench_follower(corner, workdir):
    shares = [0.0, 50e-6, 150e-6, 400e-6, 1e-3]
    text = corner.preamble("follower alone")
    text += f".include {corner.cells}/ldo_bias.spice\n.include {corner.cells}/ldo_buf.spice\n"
    text += f"vbat vbat 0 {corner.vdd}\n" + bias_lines()
    text += "vsupply vbat bufbat 0\nvb b 0 1.2\nishare vbat pg 0\n"
    text += "xbuf bufbat 0 b pg vbp bias_ok ldo_buf\n"
    text += BLOCK_CONTROL
    for k, share in enumerate(shares):
        text += f"alter ishare dc = {share}\ndc vb 0.5 1.7 0.02\nwrdata follower_{k}.dat v(pg) i(vsupply)\n"
    text += ".endc\n.end\n"
    tables = [f"follower_{k}.dat" for k in range(len(shares))]
    run_deck(workdir, "follower", text, (), tables)
    rows = []
    for k, share in enumerate(shares):
        table = read_table(os.path.join(workdir, tables[k]))
        for vb, vpg, pullup in table:
            rows.append((vb, vpg, pullup + share, pullup))
    return np.array(rows)


def follower_law(params, vb, vpg, ut):
    ispec, gain, vt, n = params
    return ispec * ekv((vpg - gain * vb - vt) / (n * ut))


def fit_follower(rows, ut):
    vb, vpg, current, pullup = rows.T
    keep = vpg < 2.7

    def residual(params):
        if params[0] <= 0 or params[3] <= 0.5:
            return np.full(keep.sum(), 1e3)
        return np.log(follower_law(params, vb[keep], vpg[keep], ut) / current[keep])

    candidates = [least_squares_fit(residual, [ispec, 0.97, 0.6, 1.4], scale=[1e-4, 0.1, 0.1, 0.1],
                                    lower=[1e-12, -np.inf, -np.inf, 0.501])
                  for ispec in (1e-5, 1e-4, 1e-3)]
    params, cost = best_fit(candidates)
    ispec, gain, vt, n = params
    inom = float(np.median(pullup))
    u0 = 2 * math.log(math.expm1(math.sqrt(inom / ispec)))
    gout = ispec * float(ekv_slope(u0)) / (n * ut)
    offset = vt + u0 * n * ut
    return ({"buf_gain": gain, "buf_offset": offset, "buf_gout": gout, "buf_ispec": ispec,
             "buf_inom": inom, "buf_ipu": inom}, math.sqrt(cost / keep.sum()))


# load, and extra current on both folding nodes with twice it in the tail, which
# takes the pair through its folding limits at other ratios than the load's
EA_CASES = [(0.1e-3, 0.0), (3e-3, 0.0), (30e-3, 0.0), (0.1e-3, 1e-6), (0.1e-3, 3e-6), (30e-3, 3e-6)]


def ea_netlist(corner, vb):
    text = f".include {corner.cells}/ldo_bias.spice\n.include {corner.cells}/ldo_ea.spice\n"
    text += f"vbat vbat 0 {corner.vdd}\n" + bias_lines()
    text += f"vref vref 0 0.6\nvfb fb 0 0.6\nvb b 0 {vb}\n"
    text += "itail vbat tail 0\nitrk vbat trk 0\nibfb foldfb 0 0\niba a 0 0\n"
    text += "xea vbat 0 vref fb b a tail trk vbp vbn vcp vcn bias_ok foldfb ready waking vref_soft ldo_ea\n"
    # the ready latch is set, as after power-up
    text += "rwoke waking 0 100k\n"
    return text


def ea_case_lines(load, extra):
    return (f"alter itail dc = {load / TAIL_RATIO + 2 * extra}\nalter itrk dc = {load / TRACK_RATIO}\n"
            f"alter ibfb dc = {extra}\nalter iba dc = {extra}\n")


def bench_ea(corner, workdir):
    text = corner.preamble("amplifier alone") + ea_netlist(corner, 1.2)
    text += BLOCK_CONTROL
    for k, (load, extra) in enumerate(EA_CASES):
        text += ea_case_lines(load, extra)
        text += f"dc vfb 0.3 0.9 0.004\nwrdata ea_{k}.dat i(vb)\n"
    text += ea_case_lines(*EA_CASES[0]) + "dc vb 0.8 1.8 0.02\nwrdata ea_out.dat i(vb)\n"
    text += ".endc\n.end\n"
    tables = [f"ea_{k}.dat" for k in range(len(EA_CASES))] + ["ea_out.dat"]
    run_deck(workdir, "ea", text, (), tables)
    sweeps = [read_table(os.path.join(workdir, f"ea_{k}.dat")) for k in range(len(EA_CASES))]
    return {"sweeps": sweeps, "out": read_table(os.path.join(workdir, "ea_out.dat"))}


def ea_current(params, vd, tail, sink, ret, ut):
    """Current drawn from B for a differential input vd (vref - fb)."""
    n, vos, itail0, isink, kret, width = params
    total = itail0 + tail
    share = isink + sink
    x = (vd - vos) / (2 * n * ut)
    fb_side = total * (1 + np.tanh(x)) / 2
    upper = share - kret * ret
    lower = total - share
    fb_side = soft_clamp(fb_side, lower, upper, width)
    return 2 * fb_side - total


def soft_clamp(value, lower, upper, width):
    value = upper - width * np.logaddexp(0.0, (upper - value) / width)
    return lower + width * np.logaddexp(0.0, (value - lower) / width)


def fit_ea(data, ut):
    vd_all, tail_all, sink_all, ret_all, current_all, weight_all = [], [], [], [], [], []
    for (load, extra), table in zip(EA_CASES, data["sweeps"]):
        vd = 0.6 - table[:, 0]
        current = -table[:, 1]
        vd_all.append(vd)
        tail_all.append(np.full(vd.size, load / TAIL_RATIO + 2 * extra))
        sink_all.append(np.full(vd.size, load / TRACK_RATIO + extra))
        ret_all.append(np.full(vd.size, load / TRACK_RATIO))
        current_all.append(current)
        weight_all.append(np.full(vd.size, 1 / max(np.abs(current).max(), 1e-9)))
    vd, tail, sink, ret, current, weight = map(np.concatenate, (vd_all, tail_all, sink_all, ret_all,
                                                                current_all, weight_all))

    def residual(params):
        if params[0] <= 0.5 or params[2] <= 0 or params[3] <= 0 or params[5] <= 0:
            return np.full(current.size, 1e3)
        return (ea_current(params, vd, tail, sink, ret, ut) - current) * weight

    candidates = [least_squares_fit(residual, [1.8, 0.0, 1e-7, isink, 0.85, 5e-8],
                                    scale=[0.1, 1e-3, 1e-7, 1e-7, 0.1, 1e-8],
                                    lower=[0.501, -np.inf, 1e-13, 1e-13, -np.inf, 1e-13])
                  for isink in (0.7e-6, 1.2e-6)]
    params, cost = best_fit(candidates)
    out = data["out"]
    slope = np.polyfit(out[:, 0], -out[:, 1], 1)[0]
    fitted = dict(zip(["ea_n", "ea_vos", "ea_itail0", "ea_isink", "ea_kret", "ea_width"], params))
    fitted["ea_gout"] = abs(slope)
    return fitted, math.sqrt(cost / current.size)


DIVISION_LOADS = [0.1e-3, 1e-3, 3e-3, 10e-3, 30e-3]


def bench_division(corner, workdir):
    text = corner.preamble("division of the signal current at A") + ea_netlist(corner, 1.2)
    text = text.replace("iba a 0 0\n", "iba a 0 0\niinj 0 a dc 0 ac 1\n")
    text += BLOCK_CONTROL
    for k, load in enumerate(DIVISION_LOADS):
        text += ea_case_lines(load, 0.0)
        text += ("op\nlet icas = @m.xea.xcasnout.msky130_fd_pr__nfet_g5v0d10v5[id]\n"
                 f"echo \"icas_{k} = $&icas\"\nlet va = v(a)\necho \"va_{k} = $&va\"\n")
        text += (f"ac dec 10 3k 1g\nlet hre = real(i(vb))\nlet him = imag(i(vb))\n"
                 f"let zre = real(v(a))\nlet zim = imag(v(a))\n"
                 f"wrdata division_{k}.dat hre him zre zim\n")
    text += ".endc\n.end\n"
    keys = [f"icas_{k}" for k in range(len(DIVISION_LOADS))] + [f"va_{k}" for k in range(len(DIVISION_LOADS))]
    tables = [f"division_{k}.dat" for k in range(len(DIVISION_LOADS))]
    figures = run_deck(workdir, "division", text, keys, tables)
    cases = []
    for k, load in enumerate(DIVISION_LOADS):
        table = read_table(os.path.join(workdir, tables[k]))
        cases.append({"load": load, "icas": abs(figures[f"icas_{k}"]), "va": figures[f"va_{k}"],
                      "freq": table[:, 0], "h": table[:, 1] + 1j * table[:, 2],
                      "z": table[:, 3] + 1j * table[:, 4]})
    return cases


def division_response(params, omega):
    """A-node impedance and share into B of the regulated cascode."""
    gm, tau, ca, ga = params
    gcas = gm * (1 + 1 / (1j * omega * tau))
    z = 1 / (1j * omega * ca + ga + gcas)
    return z, gcas * z


def fit_division(cases, ut):
    per_load = []
    for case in cases:
        omega = 2 * np.pi * case["freq"]
        # the one-pole picture holds up to a little past the pole of A
        keep = np.abs(case["h"]) >= 0.3
        measured = np.concatenate([case["z"][keep], case["h"][keep]])
        norm = np.concatenate([np.abs(case["z"][keep]), np.abs(case["h"][keep])])

        def residual(p):
            if np.any(np.asarray(p) <= 0):
                return np.full(2 * measured.size, 1e3)
            z, h = division_response(p, omega[keep])
            error = (np.concatenate([z, h]) - measured) / norm
            return np.concatenate([error.real, error.imag])

        z_mid = np.abs(case["z"]).max()
        start = [1 / z_mid, 1e-6, 0.5e-12, 0.02 / z_mid]
        params, _ = least_squares_fit(residual, start, scale=[1e-5, 1e-7, 1e-13, 1e-7],
                                      lower=[1e-12, 1e-12, 1e-18, 1e-15])
        per_load.append(params)
    per_load = np.array(per_load)
    current = np.array([case["icas"] for case in cases])
    gm = per_load[:, 0]

    # effective slope of the cascode and its booster, exponential to square law
    def residual(p):
        ispec, n = p
        if ispec <= 0 or n <= 0.2:
            return np.full(gm.size, 1e3)
        # ln(e^x - 1) as x + ln(1 - e^-x), which does not overflow at small ispec
        root = np.sqrt(current / ispec)
        u = 2 * (root + np.log(-np.expm1(-root)))
        return np.log(ispec * ekv_slope(u) / (n * ut) / gm)

    candidates = [least_squares_fit(residual, [ispec, 1.0], scale=[1e-6, 0.1], lower=[1e-12, 0.201])
                  for ispec in (3e-7, 3e-6, 3e-5)]
    (ispec, n), cost = best_fit(candidates)
    tau = float(np.exp(np.mean(np.log(per_load[:, 1]))))
    loss = float(np.sum(per_load[:, 3] * current) / np.sum(current ** 2))
    fitted = {"cas_ispec": ispec, "cas_n": n, "cas_tau": tau, "cas_ca": float(per_load[0, 2]),
              "cas_kloss": loss, "cas_va": float(np.median([case["va"] for case in cases]))}
    return fitted, per_load, math.sqrt(cost / gm.size)


def bench_node_b(corner, workdir):
    text = corner.preamble("capacitance at B and PG")
    text += (f".include {corner.cells}/ldo_bias.spice\n.include {corner.cells}/ldo_ea.spice\n"
             f".include {corner.cells}/ldo_buf.spice\n")
    text += f"vbat vbat 0 {corner.vdd}\n" + bias_lines()
    text += "vref vref 0 0.6\nvfb fb 0 0.6\nvb b 0 dc 1.3 ac 1\nvpg pg 0 2.15\n"
    text += f"itail vbat tail {1e-3 / TAIL_RATIO}\nitrk vbat trk {1e-3 / TRACK_RATIO}\n"
    text += "xea vbat 0 vref fb b a tail trk vbp vbn vcp vcn bias_ok foldfb ready waking vref_soft ldo_ea\n"
    text += "rwoke waking 0 100k\nxbuf vbat 0 b pg vbp bias_ok ldo_buf\n"
    text += "xcb vbat b sky130_fd_pr__cap_mim_m3_1 w=26 l=26\n"
    text += BLOCK_CONTROL + "ac lin 1 1meg 1meg\n"
    text += ("let cb = -imag(i(vb))/(2*pi*1e6)\nlet cgs = imag(i(vpg))/(2*pi*1e6)\n"
             "echo \"cb_total = $&cb\"\necho \"cgs_buf = $&cgs\"\n")
    text += ".endc\n.end\n"
    figures = run_deck(workdir, "node_b", text, ["cb_total", "cgs_buf"])
    return {"buf_cgs": figures["cgs_buf"], "cb_total": figures["cb_total"] - figures["cgs_buf"]}


SNS_RATIO = PASS_WIDTH / 28.0
SLOPE_RATES = [1.2e6, 1.5e6, 2e6, 3e6, 4e6, 6e6]
SLOPE_SWING = 0.6
SLOPE_SNS = [0.2e-6, 2e-6]
PARABOLA = 150e12          # V/s2, 30 mA/us on 200 pF
SLOPE_WIDTH = 0.05e-6
INPUT_LAG = 2e-9


def assist_netlist(corner, vout):
    """The assist alone on the bias block, A held, VOUT driven."""
    text = f".include {corner.cells}/ldo_bias.spice\n.include {corner.cells}/ldo_slew.spice\n"
    text += f"vbat vbat 0 {corner.vdd}\n" + bias_lines()
    text += "isns vbat sns 0.2u\nxsnsdiode sns sns 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    text += "vsel sel 0 0\n"
    text += f"va a 0 0.3\nvready ready 0 {corner.vdd}\n"
    text += f"vout vout 0 {vout}\n"
    text += "xslew vbat 0 vout sel a sns vbp vbn bias_ok ready on sense fall_cmp ldo_slew\n"
    return text


def slope_ramps():
    """VOUT falling and rising by SLOPE_SWING at each rate, with 1 us holds, then the parabola."""
    points, time, level = [(0.0, 1.1)], 2e-6, 1.1
    ends = []
    for rate in SLOPE_RATES:
        for sign in (-1, 1):
            points.append((time, level))
            time += SLOPE_SWING / rate
            level += sign * SLOPE_SWING
            points.append((time, level))
            ends.append(time)
            time += 1e-6
    points.append((time, level))
    start = time
    for k in range(1, 41):
        t = k * 2e-9
        points.append((start + t, level - PARABOLA * t * t / 2))
    points.append((start + 2e-6, level - PARABOLA * (80e-9) ** 2 / 2))
    return points, ends, start


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def bench_assist(corner, workdir):
    points, ends, start = slope_ramps()
    text = corner.preamble("slew assist, slope path") + assist_netlist(corner, 1.1)
    text += BLOCK_CONTROL
    for k, sns in enumerate(SLOPE_SNS):
        text += f"alter isns dc = {sns}\ntran 0.2n {start + 1e-6:.6g} 0 2n\nwrdata slope_{k}.dat i(va)\n"
    text += ".endc\n.end\n"
    tables = [f"slope_{k}.dat" for k in range(len(SLOPE_SNS))]
    text = text.replace("vout vout 0 1.1\n", f"vout vout 0 dc 1.1 {pwl(points)}\n")
    run_deck(workdir, "assist", text, (), tables)
    return {"slope": [read_table(os.path.join(workdir, f"slope_{k}.dat")) for k in range(len(SLOPE_SNS))],
            "ends": ends, "parabola": start}


MIM_CA = {"low": -2.2e-16, "high": 2.3e-16}


def sense_capacitance(corner):
    """Cs as drawn in ldo_slope.spice, at the corner's MIM capacitance per area."""
    with open(os.path.join(corner.cells, "ldo_slope.spice")) as handle:
        text = handle.read()
    found = re.findall(r"^x\S+\s+VOUT\s+SENSE\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)",
                       text, re.M | re.I)
    if len(found) != 1:
        raise SimError("ldo_slope.spice no longer holds one MIM from VOUT to SENSE")
    corner_cap = re.findall(r"parameters_cap_(\w+)\.spice", corner.header)
    per_area = 2e-15 + MIM_CA.get(corner_cap[0] if corner_cap else "", 0.0)
    width, length = map(float, found[0])
    return per_area * width * length


def softplus_np(x):
    return np.logaddexp(0.0, x)


def slope_law(params, sense):
    gain, threshold, bound = params
    return clipped(gain * SLOPE_WIDTH * softplus_np((sense - threshold) / SLOPE_WIDTH), bound)


def fit_slope_half(sense, current, bound):
    """Gain and threshold of the path from its currents at the ends of the
    ramps, under the bound that the parabola shows."""
    if current.max() <= 1e-7:
        raise SimError("the slope path gave no current on its ramps")

    def residual(p):
        return (slope_law((p[0], p[1], bound), sense) - current) / current.max()

    params, _ = least_squares_fit(residual, [4.0, 1e-6], scale=[1.0, 1e-7], lower=[0.1, 1e-9], upper=[1e3, 1e-4])
    return float(params[0]), float(params[1])


def lagged(time, target, tau):
    """A first-order lag of tau on target, stepped exactly between samples."""
    out = np.zeros(time.size)
    for k in range(1, time.size):
        decay = math.exp(-(time[k] - time[k - 1]) / tau)
        out[k] = out[k - 1] * decay + target[k] * (1 - decay)
    return out


def slope_response(time, sense, law, tau, charge):
    """The model's slope current: the lagged static law, and the charge drawn as
    the lagged trip rises."""
    gain, threshold, bound = law
    trip = lagged(time, 1 / (1 + np.exp(-np.clip((sense - threshold) / SLOPE_WIDTH, -80, 80))), tau)
    return lagged(time, slope_law(law, sense), tau) + charge * np.clip(np.gradient(trip, time), 0, None)


def fit_slope(data, sense_cap):
    ends = np.array(data["ends"])
    rates = np.repeat(SLOPE_RATES, 2)
    falling = np.arange(ends.size) % 2 == 0
    fitted, thresholds = {}, []
    for k, table in enumerate(data["slope"]):
        # drawn from A is negative in the source's current
        time, sink = table[:, 0], -table[:, 1]
        at_ends = np.interp(ends - 2e-9, time, sink)
        if np.abs(at_ends[~falling]).max() > 0.1 * max(at_ends[falling].max(), 1e-9):
            raise SimError("the slope path draws current from A on a rising output")
        start = data["parabola"]
        ahead = (time >= start) & (time <= start + 200e-9)
        # the bound as the parabola's steepest point holds it; the trip's own
        # charge pulse comes earlier and is left out
        bound = float(np.interp(start + 78e-9, time, sink))
        if bound <= 0:
            raise SimError("the slope path gave no current at the end of the parabola")
        gain, threshold = fit_slope_half(sense_cap * rates[falling], at_ends[falling], bound)
        thresholds.append(threshold)
        if k == 0:
            fitted.update(slope_gfall=gain, slope_ifall=threshold, slope_ifmax=bound)
            # the parabola: the lag and the trip's charge that bring the static
            # law's current onto the transistors'
            # over the parabola itself, 80 ns, where the slope still grows
            grid = np.linspace(0, 80e-9, 801)
            measured = np.interp(start + grid, time, sink)
            sense = sense_cap * PARABOLA * grid

            # the lag from when the path reaches half its bound against when its
            # static law does; the charge is what the transistors drew over the
            # parabola beyond the lagged law, the trip's own pulse
            tripped = crossing(grid, measured, bound / 2)
            ideal = crossing(grid, slope_law((gain, threshold, bound), sense), bound / 2)
            if not tripped or not ideal:
                raise SimError("the slope path did not reach half its bound on the parabola")
            tau = min(max(tripped[0] - ideal[0], 0.5e-9), 100e-9)
            extra = measured - slope_response(grid, sense, (gain, threshold, bound), tau, 0.0)
            charge = max(float(np.sum((extra[1:] + extra[:-1]) / 2 * np.diff(grid))), 0.0)
            fitted["slope_tlag"] = max(tau - INPUT_LAG, 1e-10)
            fitted["slope_qkick"] = charge
            found = crossing(grid, measured, bound / 2)
            if not found:
                raise SimError("the slope path's current never reached half its bound on the parabola")
            lag = found[0] - float(crossing(grid, slope_law((gain, threshold, bound), sense), bound / 2)[0])
    fitted["slope_kfall"] = max((thresholds[1] - thresholds[0]) / ((SLOPE_SNS[1] - SLOPE_SNS[0]) * SNS_RATIO), 0.0)
    return fitted, lag


# model card

DEFAULTS_FROM_DRAWING = {
    "cc_fixed": 0.5e-12, "cc_seg1": 0.3e-12, "cc_seg2": 0.38e-12,
    "sched_i1": 0.3e-3, "sched_i2": 0.15e-3,
    "share_ratio": SHARE_RATIO, "pass_replica": REPLICA_GATE / PASS_WIDTH,
    "slew_tin": INPUT_LAG, "slope_width": SLOPE_WIDTH,
}


def write_card(path, params):
    with open(path, "w") as handle:
        handle.write("* fitted parameters of the bouvane model\n.model ldo_fit ldo\n")
        for name in sorted(params):
            handle.write(f"+ {name}={params[name]:.6g}\n")


def fit_all(corner, workdir, main=ROOT):
    ut = corner.ut
    params = dict(DEFAULTS_FROM_DRAWING)
    quality = {}

    fitted, quality["pass_log_rms"] = fit_pass(bench_pass(corner, workdir), ut)
    params.update(fitted)
    pass_params = [fitted[name] for name in ("pass_ispec", "pass_vt", "pass_n", "pass_theta", "pass_lambda",
                                             "pass_dibl")]

    fitted, quality["replica_log_rms"] = fit_replicas(bench_replicas(corner, workdir, main), pass_params, ut)
    params.update(fitted)

    fitted, quality["buf_log_rms"] = fit_follower(bench_follower(corner, workdir), ut)
    params.update(fitted)

    fitted, quality["ea_rms"] = fit_ea(bench_ea(corner, workdir), ut)
    params.update(fitted)

    division = bench_division(corner, workdir)
    fitted, per_load, quality["cas_log_rms"] = fit_division(division, ut)
    params.update(fitted)
    quality["division"] = [(case["load"], case["icas"], *row) for case, row in zip(division, per_load)]

    params.update(bench_node_b(corner, workdir))
    params["sense_cap"] = sense_capacitance(corner)
    assist = bench_assist(corner, workdir)
    fitted, quality["slope_lag_s"] = fit_slope(assist, params["sense_cap"])
    params.update(fitted)
    return params, quality


# load step

def step_bench(main, workdir, dut_lines, guess_lines, corner, tag):
    """Copy the step bench and its fixture, with the device under test swapped."""
    with open(os.path.join(main, "benches", "step.sp")) as handle:
        step = handle.read()
    with open(os.path.join(main, "benches", "fixture.spice")) as handle:
        fixture = handle.read()
    if "xdut vbat vssdut vout vref ibias sel ldo" not in fixture:
        raise SimError("fixture.spice no longer places xdut as expected")
    fixture = re.sub(r"^\.include \.\./cells/ldo\.spice\n", "", fixture, flags=re.M)
    fixture = fixture.replace("xdut vbat vssdut vout vref ibias sel ldo", dut_lines)
    with open(os.path.join(workdir, f"fixture_{tag}.spice"), "w") as handle:
        handle.write(fixture)
    with open(os.path.join(workdir, f"guess_{tag}.spice"), "w") as handle:
        handle.write(guess_lines)
    title, body = step.split("\n", 1)
    body = body.replace(".include fixture.spice", f".include fixture_{tag}.spice")
    body = body.replace(".include guess.spice", f".include guess_{tag}.spice")
    if "wrdata vout.dat v(vout)\n" not in body:
        raise SimError("step.sp no longer writes vout.dat")
    body = body.replace("wrdata vout.dat v(vout)\n", f"wrdata step_{tag}.dat v(vout)\n", 1)
    return f"{title}\n{corner.header}\n{corner.settings}{body}"


def checked_undershoot(workdir, name, figures):
    """The bench's own undershoot, checked against the waveform it wrote."""
    table = read_table(os.path.join(workdir, name + ".dat"))
    recomputed = worst_undershoot(table[:, 0], table[:, 1], 5e-6, 40e-6) * 1e3
    if abs(recomputed - figures["undershoot_mv"]) > 2.0:
        raise SimError(f"{name}: the bench printed {figures['undershoot_mv']:.1f} mV, "
                       f"its waveform gives {recomputed:.1f} mV")
    return figures["undershoot_mv"]


def top_level(main):
    """The regulator's own subcircuit, without the blocks that it includes."""
    with open(os.path.join(main, "cells", "ldo.spice")) as handle:
        text = handle.read()
    return re.sub(r"^\.include .*\n", "", text, flags=re.M)


def transistor_step(main, workdir, corner, netlist):
    with open(os.path.join(main, "benches", "guess.spice")) as handle:
        guess = handle.read()
    dut = f".include {netlist}\n{top_level(main)}\nxdut vbat vssdut vout vref ibias sel ldo"
    text = step_bench(main, workdir, dut, guess, corner, "transistor")
    figures = run_deck(workdir, "step_transistor", text, ["undershoot_mv"], ["step_transistor.dat"])
    return checked_undershoot(workdir, "step_transistor", figures)


def model_step(main, workdir, corner, card):
    dut = f".include {card}\nndut vbat vssdut vout vref ibias sel ldo_fit"
    guess = ".nodeset v(vout)={1.1+0.7*sel}\n"
    text = step_bench(main, workdir, dut, guess, corner, "model")
    figures = run_deck(workdir, "step_model", text, ["undershoot_mv"], ["step_model.dat"])
    return checked_undershoot(workdir, "step_model", figures)


def spice_settings(config):
    """The lines that sign-off puts in ngspice's init file, from the configuration's [spice]."""
    with open(config, "rb") as handle:
        spice = tomllib.load(handle).get("spice", {})
    lines = ["set num_threads=1"]
    lines += [f"osdi {os.path.join(ROOT, path)}" for path in spice.get("osdi", [])]
    return lines + list(spice.get("init", []))


def block_init(workdir):
    """A folder for the block decks, with an init file of their own.

    ngspice reads the init file in its working folder first. Sign-off's sets
    the hsa behaviour, under which the detector's dc sweep takes three times
    as long, and a 150 us start-up transient for failed operating points,
    which every hard point of a block's sweep would pay for.
    """
    folder = os.path.join(workdir, "blocks")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    return folder


def standalone_init(workdir, config, osdi):
    """An init folder like sign-off's, for a fit run outside it."""
    folder = os.path.join(workdir, "init")
    os.makedirs(folder, exist_ok=True)
    lines = [line for line in spice_settings(config) if not line.startswith("osdi ")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines[:1] + [f"osdi {osdi}"] + lines[1:]) + "\n")
    return folder


def build_model(workdir):
    source = os.path.join(ROOT, "model", "ldo.va")
    target = os.path.join(workdir, "ldo.va")
    shutil.copy(source, target)
    result = subprocess.run(["openvaf", "ldo.va"], cwd=workdir, capture_output=True, text=True)
    osdi = os.path.join(workdir, "ldo.osdi")
    if result.returncode != 0 or not os.path.exists(osdi):
        raise SimError("openvaf failed: " + (result.stderr or result.stdout).strip()[:400])
    return osdi


# wiring of the drawn core

# nets that hold still through a load step, so that a wire to them loads its
# node as a capacitor to ground would
QUIET_NETS = {"VSS", "VBAT", "VBP", "VBN", "VCP", "VCN", "BIAS_OK", "SEL", "ready"}

# core net, the net at its far end (or any quiet one), and the parameter that takes it
WIRING = [("b", "quiet", "cb_total"), ("b", "PG", "buf_cgs"), ("a", "quiet", "cas_ca"),
          ("a", "VOUT", "cc_fixed"), ("PG", "quiet", "pg_wire"), ("VOUT", "xslew_sense", "sense_cap")]


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 1.5e-15, 22f or 3.2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def core_wiring(netlist):
    """Capacitance of the extracted core's wires, summed for each model parameter."""
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt\s+ldo_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SimError(f"{os.path.basename(netlist)} holds no ldo_core")
    pairs = {}
    for line in body.group(0).splitlines():
        parts = line.split()
        if not parts or not parts[0].upper().startswith("C"):
            continue
        if len(parts) < 4:
            raise SimError(f"unreadable capacitor {line.strip()!r}")
        try:
            value = spice_number(parts[3])
        except ValueError as error:
            raise SimError(f"unreadable capacitor {line.strip()!r}") from error
        for first, second in ((parts[1], parts[2]), (parts[2], parts[1])):
            pairs[(first, second)] = pairs.get((first, second), 0.0) + value
    added = {}
    for net, far, name in WIRING:
        value = sum(c for (first, second), c in pairs.items()
                    if first == net and (second in QUIET_NETS if far == "quiet" else second == far))
        added[name] = added.get(name, 0.0) + value
    return added


def estimated_gate_wiring(main):
    """The top level's estimated wire loads on the pass gates (PG and PGB)."""
    with open(os.path.join(main, "cells", "ldo.spice")) as handle:
        text = handle.read()
    loads = re.findall(r"^cw_pgb?\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)f\s*$", text, re.M | re.I)
    if len(loads) != 2:
        raise SimError("cells/ldo.spice no longer holds the estimated loads cw_pg and cw_pgb")
    return sum(float(load) for load in loads) * 1e-15


def write_report(path, corner, params, quality, wiring):
    with open(path, "w") as handle:
        handle.write(f"corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)\n")
        for name in sorted(params):
            handle.write(f"{name} = {params[name]:.6g}\n")
        for name, value in sorted(wiring.items()):
            handle.write(f"wiring added to {name} = {value:.4g}\n")
        for name, value in quality.items():
            if name != "division":
                handle.write(f"fit_{name} = {value:.4g}\n")
        for load, icas, gm, tau, ca, ga in quality["division"]:
            handle.write(f"division at {load * 1e3:g} mA: icas={icas:.3g} gm={gm:.3g} tau={tau:.3g} "
                         f"ca={ca:.3g} share={gm / (gm + ga):.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="The corner is read from SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP "
               "(tt, tt, 3.0 V and 27 C when unset).")
    parser.add_argument("header", help="kit header for ngspice at the corner")
    parser.add_argument("--netlist", required=True,
                        help="the blocks as simulated (ldo_bias, ldo_core drawn or not, ldo_divider)")
    parser.add_argument("--osdi", default=None,
                        help="outside sign-off, the built model; built into the run folder when left out")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "ldo.toml"),
                        help="outside sign-off, the configuration whose [spice] init lines the load step takes")
    parser.add_argument("--out", default=None, help="run folder, emptied first")
    parser.add_argument("--main", default=ROOT, help="project tree with cells/ and benches/")
    args = parser.parse_args(argv)

    try:
        corner = Corner(args.header)
        netlist = os.path.abspath(args.netlist)
        if not os.path.exists(netlist):
            raise SimError(f"no netlist {netlist}")
        workdir = os.path.abspath(args.out or os.path.join(ROOT, "build", "model", corner.name))
        # only a folder that an earlier fit made is emptied
        if os.path.isdir(workdir) and os.listdir(workdir):
            if not os.path.exists(os.path.join(workdir, RUN_MARK)):
                raise SimError(f"{workdir} holds files that no fit wrote")
            shutil.rmtree(workdir)
        os.makedirs(workdir, exist_ok=True)
        open(os.path.join(workdir, RUN_MARK), "w").close()
        corner.cells = os.path.join(os.path.abspath(args.main), "cells")

        params, quality = fit_all(corner, block_init(workdir), args.main)
        params["pg_wire"] = estimated_gate_wiring(args.main)
        wiring = core_wiring(netlist)
        for name, value in wiring.items():
            params[name] += value
        card = os.path.join(workdir, f"ldo_{corner.name}.mod")
        write_card(card, params)
        write_report(os.path.join(workdir, "fit.txt"), corner, params, quality, wiring)
        # under sign-off the model comes in through [spice] osdi, in the init
        # file that SPICE_USERINIT_DIR names; a run of its own writes one alike
        if not os.environ.get("SPICE_USERINIT_DIR"):
            osdi = os.path.abspath(args.osdi) if args.osdi else build_model(workdir)
            if not os.path.exists(osdi):
                raise SimError(f"no built model {osdi}")
            os.environ["SPICE_USERINIT_DIR"] = standalone_init(workdir, args.config, osdi)
        model = model_step(args.main, workdir, corner, card)
        transistor = transistor_step(args.main, workdir, corner, netlist)
    except (SimError, OSError) as error:
        print(f"fit_model: {error}", file=sys.stderr)
        return 1

    print(f"model_undershoot_mv = {model:.2f}")
    print(f"transistor_undershoot_mv = {transistor:.2f}")
    print(f"undershoot_error_pct = {abs(model - transistor) / transistor * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
