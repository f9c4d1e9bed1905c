"""The MOS devices on or coupled to the tank, read from the cells' own netlists, and the largest
voltages across them in a run (design review C1, R12; the project's row device_voltage).

Every sg13_lv MOS instance in the cells that sit on the tank (lmv, bank) is listed with its
drain, gate, source and bulk as probe names of the whole channel's deck (the top cell is
instantiated as xdut): a cell port becomes the top cell's net, an inner net v(xdut.xCELL.NET).
Reading the netlists, not a hand-kept table, keeps every device of a redrawn cell watched.
"""
import os
import re

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# each watched cell: its instance in the top cell and, port by port, the net it sits on there
# (the deck's names: the top cell's own ports are the deck's nets, its inner nets xdut.NAME)
TOP_NETS = {
    "lmv": ("xlmv", {"g0": "xdut.g0", "s0": "xdut.s0", "tp": "lop", "tn": "lon", "ifp": "xdut.ifp",
                     "ifn": "xdut.ifn", "vb0": "xdut.vb0", "vb3": "xdut.vb3", "vdd": "vdd", "vss": "0"}),
    "bank": ("xbank", {"tp": "lop", "tn": "lon", "vtune": "vtune", "d0": "d0", "d1": "d1", "d2": "d2",
                       "d3": "d3", "d4": "d4", "d5": "d5", "d6": "d6", "vdd": "vdd", "vss": "0"}),
}
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\b", re.I)
# the kit's bounds for sg13_lv (VGS_MAX, VGD_MAX, VDS_MAX in its moslv parameter library)
BOUND_V = 1.6


def cell_devices(cell, path=None):
    """[(label, d, g, s, b)] probe expressions for every MOS in CELL's own subcircuit."""
    inst, ports = TOP_NETS[cell]
    text = open(path or os.path.join(ROOT, "cells", f"{cell}.sp")).read()
    body = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise ValueError(f"no .subckt {cell} in its netlist")
    names = [p.lower() for p in body.group(1).split()]
    if sorted(names) != sorted(ports):
        raise ValueError(f"{cell}'s ports {names} are not the ones the top cell wires: {sorted(ports)}")
    out = []
    for line in body.group(2).splitlines():
        mt = MOS.match(line.strip())
        if not mt:
            continue
        nets = []
        for n in mt.group(2, 3, 4, 5):
            n = n.lower()
            nets.append(ports[n] if n in ports else f"xdut.{inst}.{n}")
        out.append((f"{cell}.{mt.group(1).lower()}", *nets))
    if not out:
        raise ValueError(f"no MOS found in {cell}")
    return out


def watched(cells=("lmv", "bank")):
    return [d for c in cells for d in cell_devices(c)]


def probes(devices):
    """The .save names that the devices need (ground needs none)."""
    return sorted({f"v({n})" for d in devices for n in d[1:] if n != "0"})


def largest(t, v, t0, t1, devices):
    """Largest |Vgs|, |Vgd|, |Vds| over the devices between t0 and t1, and the largest |Vgb|,
    |Vdb|, |Vsb| (reported apart): ((volts, 'device vXY'), (volts, 'device vXY'))."""
    k = (t >= t0) & (t <= t1)
    if k.sum() < 2:
        raise ValueError("no samples in the device-voltage window")

    def trace(n):
        return np.zeros(k.sum()) if n == "0" else np.asarray(v[f"v({n})"])[k]
    worst, worst_b = (0.0, ""), (0.0, "")
    for label, d, g, s, b in devices:
        vd, vg, vs, vb = trace(d), trace(g), trace(s), trace(b)
        for name, x in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            peak = float(np.max(np.abs(x)))
            if peak > worst[0]:
                worst = (peak, f"{label} {name}")
        for name, x in (("vgb", vg - vb), ("vdb", vd - vb), ("vsb", vs - vb)):
            peak = float(np.max(np.abs(x)))
            if peak > worst_b[0]:
                worst_b = (peak, f"{label} {name}")
    return worst, worst_b
