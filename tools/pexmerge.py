#!/usr/bin/env python3
"""Merge the fingers of each MOS in a Magic-extracted netlist back into one instance, merge the
MIM units of each pair of nets, and remove the nets that only capacitors hold.

    python3 tools/pexmerge.py IN.spice OUT.spice

Magic extracts every finger of a multi-finger MOS as a device of its own (the lmv cell: 248
instances for the schematic's 5), and every instance costs the simulator a full PSP evaluation
at each iteration: the whole channel would run about four times slower for no change in the
circuit. This writes the same netlist with the fingers of each device merged: fingers with the
same model, gate, bulk, length and the same pair of source/drain nets become one instance of
one finger, m copies of it (m their count), with their mean junction area and perimeter on the
side each diffusion lies on. Fingers with every terminal on one net (dummies tied off) are
dropped, as LVS drops them. Resistors and the other devices are kept as they are; the MIMs and
the extracted wiring capacitors as below, so the output holds all of the extraction's
capacitance.

One finger m times, not one device of ng fingers: the kit's sg13_lv model divides the outer
fringe capacitance by ng, so that a device of ng fingers carries one finger's fringe, where each
of Magic's single fingers keeps a whole one (about 255 fF more per tank node of the lmv cell).
m copies of the finger carry the capacitance of Magic's own netlist (design notes, lmv layout
10: the tank, IF and gate nodes of both drawn cells agree within 0.01%). The total width (m w)
and the length are the schematic's, and signoff's `extracted` check matches the output against
the schematic (only m multiplies). The group takes one mismatch draw, whose spread the kit
scales with the whole area (1/sqrt(m w l)), where Magic's netlist draws each finger.

MIM units: the bank's arrays are drawn as unit capacitors, each extracted as a cap_cmim of its
own, and each is a subcircuit with its own internal node (its 55 mohm plate resistance), so the
bank's 431 units add 431 rows to the simulator's matrix. Units with the same two nets are merged
into one cap_cmim whose area and perimeter are the sum of theirs (a w x l rectangle with that
area and perimeter: the kit's model is area and perimeter capacitance, so the capacitance is the
same; the kit's mismatch of a unit scales as 1/sqrt(area), so the merged device's spread is that
of the units' sum), and units with both plates on one net (the arrays' dummies) go. The merged
plate resistance is one unit's, 55 mohm, where the units in parallel had 55 mohm / n: under 1 uS
of loss on the largest bit at 1.6 GHz against the tank's 1.5 mS.

Floating nets: Magic ties each net that no device touches (a dummy unit's plate, a shield piece
left unconnected) to ground through a 1e15 ohm resistor (Rfloat) and keeps its coupling
capacitors. Such a net holds no charge path, so its voltage is the capacitive divider of its
neighbours, V_f = sum(C_i V_i) / sum(C_i), and it is removed exactly: each pair of its neighbours
gets C_i C_j / sum(C) more between them (Gaussian elimination of the net from the capacitance
matrix), and the capacitors are written one per pair of nets. The drawn bank's extraction has 60
such nets; without them the simulator's matrix has no rows that only capacitors hold.
"""
import math
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    """A SPICE number with its scale suffix (4u, 0.76p, 0.9396m)."""
    mt = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", text.strip(), re.I)
    if not mt:
        raise ValueError(f"not a number: {text!r}")
    return float(mt.group(1)) * SCALE.get((mt.group(2) or "").lower(), 1.0)


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        mt = MOS.match(line.strip())
        if not mt:
            out.append(line.rstrip("\n"))
            continue
        _, d, g, s, b, model, rest = mt.groups()
        p = {k.lower(): v for k, v in PARAM.findall(rest)}
        if d == g == s == b or (d == s == g):
            continue                      # a dummy, every terminal on one net
        extra = {k: v for k, v in p.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")}
        if value(p.get("m", "1")) != 1:
            raise ValueError(f"m= is not merged: {line.strip()}")
        key = (model.lower(), g, b, p["l"], tuple(sorted((d, s))), tuple(sorted(extra.items())))
        grp = groups.setdefault(key, {"line": len(out), "d": d, "s": s, "w": value(p["w"]), "w_text": p["w"],
                                      "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        if grp["n"] == 0:
            out.append(None)              # the merged device takes the first finger's place
        if int(value(p.get("ng", "1"))) != 1 or abs(value(p["w"]) - grp["w"]) > 1e-3 * grp["w"]:
            raise ValueError(f"not one finger of the group's width {grp['w_text']}: {line.strip()}")
        grp["n"] += 1
        # areas and perimeters on the side each diffusion lies on (the group's own d and s)
        same = d == grp["d"]
        for side, a_key, p_key in (("d", "ad", "pd"), ("s", "as", "ps")):
            src_a, src_p = (a_key, p_key) if same else (("as", "ps") if side == "d" else ("ad", "pd"))
            grp[a_key] += value(p.get(src_a, "0"))
            grp[p_key] += value(p.get(src_p, "0"))
    merged, names = list(out), set()
    for key, grp in groups.items():
        model, g, b, l_text, _, extra = key
        tail = " ".join(f"{k}={v}" for k, v in extra)
        # named by its drain, gate and source nets (a bench can probe it whatever the extraction's
        # order), with a count where two devices share them
        name = base = f"XM_{grp['d']}_{g}_{grp['s']}".lower()
        k = 1
        while name in names:
            k += 1
            name = f"{base}_{k}"
        names.add(name)
        n = grp["n"]
        merged[grp["line"]] = (f"{name} {grp['d']} {g} {grp['s']} {b} {model} w={grp['w_text']} l={l_text} "
                               f"ng=1 m={n} ad={grp['ad'] / n * 1e12:.6g}p as={grp['as'] / n * 1e12:.6g}p "
                               f"pd={grp['pd'] / n * 1e6:.6g}u ps={grp['ps'] / n * 1e6:.6g}u {tail}").rstrip()
    return [x for x in merged if x is not None], len(groups)


MIM = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)


def merge_mims(lines):
    """Merge cap_cmim instances with the same two nets into one with their summed area and
    perimeter; drop those with both plates on one net. Returns the lines and the number of
    instances kept and of the devices they make."""
    out, groups = [], OrderedDict()
    for line in lines:
        mt = MIM.match(line.strip())
        if not mt:
            out.append(line)
            continue
        _, top, bot, rest = mt.groups()
        p = {k.lower(): v for k, v in PARAM.findall(rest)}
        if set(p) - {"w", "l"}:
            raise ValueError(f"cap_cmim with other parameters is not merged: {line.strip()}")
        if top == bot:
            continue
        w, l = value(p["w"]), value(p["l"])
        grp = groups.setdefault((top, bot), {"line": len(out), "a": 0.0, "p": 0.0, "n": 0})
        if grp["n"] == 0:
            out.append(None)
        grp["a"] += w * l
        grp["p"] += 2 * (w + l)
        grp["n"] += 1
    for n, ((top, bot), grp) in enumerate(groups.items()):
        half = grp["p"] / 2                      # w + l of the rectangle, w l = a
        w = (half + math.sqrt(max(half * half - 4 * grp["a"], 0.0))) / 2
        out[grp["line"]] = f"XC{n} {top} {bot} cap_cmim w={w * 1e6:.9g}u l={grp['a'] / w * 1e6:.9g}u"
    return [x for x in out if x is not None], (sum(g["n"] for g in groups.values()), len(groups))


CAP = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
RFLOAT = re.compile(r"^rfloat\S*\s+(\S+)\s+0\s+\S+\s*$", re.I)


def drop_floating(lines):
    """Remove the nets that Magic ties off with Rfloat and that only capacitors touch, each by its
    capacitive divider (C_ij += C_i C_j / sum C), and write the capacitors one per pair of nets.
    Returns the lines and the number of nets removed."""
    floating = {RFLOAT.match(ln.strip()).group(1) for ln in lines if RFLOAT.match(ln.strip())}
    ports = set()
    for ln in lines:
        words = ln.split()
        if ln.lower().startswith(".subckt"):
            ports.update(words[2:])
        elif words and not CAP.match(ln.strip()) and not RFLOAT.match(ln.strip()) and words[0][0] not in "*.":
            ports.update(words[1:])       # a net on any device or resistor stays
    floating -= ports
    if not floating:
        return lines, 0
    cap, first, rest = {}, None, []
    for ln in lines:
        mt = CAP.match(ln.strip())
        if mt:
            a, b = sorted((mt.group(2), mt.group(3)))
            if a != b:
                cap[(a, b)] = cap.get((a, b), 0.0) + value(mt.group(4))
            first = len(rest) if first is None else first
            continue
        rf = RFLOAT.match(ln.strip())
        if rf and rf.group(1) in floating:
            continue
        rest.append(ln)
    for net in sorted(floating):
        nb = {}
        for (a, b) in [k for k in cap if net in k]:
            other = b if a == net else a
            nb[other] = nb.get(other, 0.0) + cap.pop((a, b))
        total = sum(nb.values())
        names = sorted(nb)
        for i, ni in enumerate(names):
            for nj in names[i + 1:]:
                cap[(ni, nj)] = cap.get((ni, nj), 0.0) + nb[ni] * nb[nj] / total
    caps = [f"Cw{k} {a} {b} {c:.6g}" for k, ((a, b), c) in enumerate(sorted(cap.items()))]
    at = first if first is not None else next(k for k, ln in enumerate(rest) if ln.lower().startswith(".ends"))
    return rest[:at] + caps + rest[at:], len(floating)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[1])
    src, dst = sys.argv[1:]
    with open(src) as f:
        lines = f.readlines()
    n_in = sum(1 for ln in lines if MOS.match(ln.strip()))
    if n_in == 0:
        sys.exit(f"pexmerge: no MOS in {src}")
    merged, n_out = merge(lines)
    merged, n_mim = merge_mims(merged)
    merged, n_float = drop_floating(merged)
    with open(dst, "w") as f:
        f.write(f"* {dst}: written by tools/pexmerge.py from {src} ({n_in} MOS fingers into {n_out} devices, "
                f"{n_float} floating nets removed)\n")
        f.write("\n".join(merged) + "\n")
    print(f"pexmerge: {n_in} MOS fingers in {src} into {n_out} devices in {dst}; "
          f"{n_mim[0]} MIM units into {n_mim[1]} by their nets, {n_float} floating nets removed by their capacitive divider")


if __name__ == "__main__":
    main()
