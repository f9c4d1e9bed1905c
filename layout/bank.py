# bank layout: the LO tank's 7-bit capacitor bank of cells/bank.sp drawn with the kit's PCells
# (library SG13_dev) and plain wires. Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bank.py
# It writes build/gds/bank.gds (cell bank, origin at the lower left corner).
#
# Every device size is read from cells/bank.sp (SIZES below), so a changed size in the netlist is
# drawn by running this again; the mid rail, the varactor pair and the fixed MIMs are drawn last.
#
# Floor plan (um). Mirror-symmetric about x = 75: TP's half (left) and TN's half (right) swap
# with A0..A6 <-> B0..B6, so every tank-side route has its mirror image.
#   middle (y 42-123): two unit arrays, 8 columns x 18 rows of unit MIMs each, in a ring of dummy
#     units (both plates on the tank node: shorted, dropped by LVS); a TopMetal1 sheet on the
#     tank node covers each array (the units' top plates), each unit's Metal5 bottom plate is its
#     bit node. Rows are grouped by bit and mirrored about the array's centre (MSB 4 + 4 rows at
#     the ends, bit 5 2 + 2, bit 4 1 + 1, bits 3-0 one row each in the middle), 1.2 um between
#     rows of different bits with a shield on the tank node in that space (Metal5 and Metal4,
#     joined to the dummy ring) except between bits 0-1 and 1-2. Neighbouring rows of one bit are
#     bridged on Metal5 and each group leaves toward the axis once, on a Metal4 line under its
#     middle row, to its bit's Metal3 bus; each bus runs only between its lowest and highest tap,
#     with a VSS shield between neighbouring buses, and narrows to 0.4 um where another bit's line
#     crosses it. Between the buses, per bit, the two rhigh resistors and the switch rows (at most
#     48 fingers each, centred on the axis; A fed from the left, B from the right, each on a 1.7 um
#     tall Metal2 feed, 0.5 um tall under the other bits' buses, doubled on Metal3 past them), a
#     VSS strip (Metal1-Metal3) between neighbouring bits' slices; above them the rail's
#     decoupling and VIN's capacitor.
#   below (y 0-40): the fixed MIMs (under each array), the trim MIMs (x 22 um, a VSS shield on
#     Metal5 and Metal4 between neighbouring trims) and the pad MIMs of bits 0-5 (x 31.4 um,
#     stacked so that no two bits next to each other in weight are neighbours), and in the centre
#     the bit bias devices (one n-well on VM with M1), the mid rail (M2, M3, resistors).
#   Every shield is there to keep one bit's node from another's: a coupling C between two bit
#     nodes on one side takes about 2 C s_j s_k from every code with both bits on (design notes,
#     bank layout 8-9).
#   above (y 124-154): the varactor's coupling MIMs (bottom plate on the tank node's dummy ring),
#     the varactor pair, its gate feed and the VG0 divider.
import os
import re
import pya

# ---- sizes from the netlist ------------------------------------------------------------------
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def num(text):
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk])?", text)
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def read_sizes(path="cells/bank.sp"):
    sizes, sub = {}, None
    for line in open(path):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            sub = tok[1]
            continue
        if tok[0].lower() == ".ends":
            sub = None
            continue
        if tok[0][0] in "Xx":
            params = {k: num(v) * 1e6 for k, v in re.findall(r"(\w+)=([-+0-9.eE]+[fpnumk]?)", line) if k in ("w", "l")}
            params.update({k: int(v) for k, v in re.findall(r"(ng)=(\d+)", line)})
            nodes = [t for t in tok[1:] if "=" not in t]
            sizes[(sub, tok[0].upper())] = dict(params, nodes=nodes[:-1], model=nodes[-1])
    return sizes


SZ = read_sizes()


def dev(name):
    return SZ[("bank", name)]


def g5(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bank")
LD = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
      "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
      "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
      "pSD": (14, 0), "MIM": (36, 0)}
L = {n: ly.layer(*ld) for n, ld in LD.items()}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2)}
TEXT = {m: (ld[0], 25) for m, ld in PIN.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
CUT = {"Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
       "Via4": (0.19, 0.22, 0.05), "TopVia1": (0.42, 0.42, 0.42), "Cont": (0.16, 0.18, 0.07)}
W = 150.0          # cell width; the mirror axis is x = W / 2


def mx(x):
    return W - x


def box(layer, x0, y0, x1, y1, mirror=False):
    if mirror:
        x0, x1 = mx(x0), mx(x1)
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    xs, ys = g5(x0), g5(y0)                       # on the 5 nm grid, each box keeps its size
    top.shapes(L[layer]).insert(pya.DBox(xs, ys, xs + g5(x1 - x0), ys + g5(y1 - y0)))


def cuts(layer, x0, y0, x1, y1, mirror=False):
    """An array of cuts centred in the box, with the layer's enclosure inside the box."""
    if mirror:
        x0, x1 = sorted((mx(x0), mx(x1)))
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    size, space, enc = CUT[layer]
    if layer == "TopVia1":
        enc = 0.1
    nx = max(1, int((x1 - x0 - 2 * enc + space + 1e-6) // (size + space)))
    ny = max(1, int((y1 - y0 - 2 * enc + space + 1e-6) // (size + space)))
    if layer != "Cont" and nx > 3 and ny > 3:   # V*.b1: larger spacing in arrays over 3 x 3
        ny = 3
    sx = g5((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    sy = g5((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            box(layer, x, y, x + size, y + size)


def stack(lo, hi, x0, y0, x1, y1, mirror=False):
    """Metals lo..hi over the box, joined by cut arrays."""
    a, b = METALS.index(lo), METALS.index(hi)
    for m in METALS[a:b + 1]:
        box(m, x0, y0, x1, y1, mirror)
    for c in CUTS[a:b]:
        cuts(c, x0, y0, x1, y1, mirror)


def label(metal, name, x0, y0, x1, y1, mirror=False):
    if mirror:
        x0, x1 = sorted((mx(x0), mx(x1)))
    top.shapes(ly.layer(*PIN[metal])).insert(pya.DBox(x0, y0, x1, y1))
    top.shapes(ly.layer(*TEXT[metal])).insert(pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


CELLS = {}


def pcell(name, x, y, rot=0, mirror=False, **params):
    """One kit PCell with its own origin at (x, y); mirror: the mirror image about the axis."""
    key = (name, tuple(sorted(params.items())))
    if key not in CELLS:
        CELLS[key] = ly.create_cell(name, "SG13_dev", dict(params))
    cell = CELLS[key]
    if mirror:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans((2 - rot) % 4, True, mx(x), y)))
    else:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, x, y)))
    return cell


def shapes_of(cell, layer):
    return [s.dbbox() for s in cell.shapes(L[layer]).each()]


# ---- devices ----------------------------------------------------------------------------------
def mos(kind, x, y, w, l, ng, mirror=False, bar=None):
    """A multi-finger MOS PCell at (x, y) (diffusion's lower left corner), its gate joined by a
    poly bar with contacts and a Metal1 bar above the fingers, its even diffusion strips on a
    Metal2 bar in the lower part of the fingers and its odd strips on one in the upper part.
    Returns the terminals: {"even": box, "odd": box, "gate": box} (Metal2, Metal2, Metal1)."""
    wf = g5(w / ng)
    cell = pcell(kind, x, y, mirror=mirror, w=f"{wf * ng:.3f}u", l=f"{l:g}u", ng=str(ng))
    act = [b for b in shapes_of(cell, "Activ")]
    x1a = max(b.right for b in act)
    # the PCell repeats some shapes: one box per finger and strip
    gates = sorted({(round(b.left, 3), round(b.right, 3)): b for b in shapes_of(cell, "GatPoly")}.values(), key=lambda b: b.left)
    strips = sorted({(round(b.left, 3), round(b.right, 3)): b for b in shapes_of(cell, "Metal1") if b.height() > 0.2}.values(), key=lambda b: b.left)
    g0, g1 = min(b.left for b in gates), max(b.right for b in gates)
    yt = y + wf
    g0, g1 = g0 - 0.15, g1 + 0.15
    box("GatPoly", x + g0, yt + 0.18, x + g1, yt + 0.66, mirror)
    box("Metal1", x + g0, yt + 0.29, x + g1, yt + 0.55, mirror)
    for b in gates:
        xc = x + (b.left + b.right) / 2
        box("Cont", xc - 0.08, yt + 0.34, xc + 0.08, yt + 0.50, mirror)
    hb = g5(min(0.5, (wf - 0.14 - 0.29) / 2))
    zones = [(y + 0.07, y + 0.07 + hb), (yt - 0.07 - hb, yt - 0.07)]
    xs = [x + (b.left + b.right) / 2 for b in strips]
    for k, xc in enumerate(xs):
        z0, z1 = zones[k % 2]
        zc = (z0 + z1) / 2
        box("Metal1", xc - 0.145, zc - 0.145, xc + 0.145, zc + 0.145, mirror)
        box("Via1", xc - 0.095, zc - 0.095, xc + 0.095, zc + 0.095, mirror)
    ext = bar if bar is not None else 0.0
    out = {}
    for k, name in ((0, "even"), (1, "odd")):
        z0, z1 = zones[k]
        bx = (xs[0] - 0.145 - ext, z0, xs[-1] + 0.145 + ext, z1)
        box("Metal2", *bx, mirror)
        out[name] = bx
    out["gate"] = (x + g0, yt + 0.29, x + g1, yt + 0.55)
    out["width"] = x1a
    out["top"] = yt + 0.66
    return out


def res(kind, x, y, w, l, rot=0, mirror=False):
    """A straight poly resistor PCell at (x, y); rot 0: vertical (body from y to y + l),
    rot 1: horizontal (body from x to x + l). Returns its two heads (Metal1 boxes)."""
    cell = pcell(kind, x if rot == 0 else x + l, y, rot=rot, mirror=mirror, w=f"{w:g}u", l=f"{l:g}u", b="0")
    heads = sorted(shapes_of(cell, "Metal1"), key=lambda b: b.bottom)
    out = []
    for b in heads:
        if rot == 0:
            out.append((x + b.left, y + b.bottom, x + b.right, y + b.top))
        else:   # R90: (u, v) -> (-v, u) about the origin, placed at (x + l, y)
            out.append((x + l - b.top, y + b.left, x + l - b.bottom, y + b.right))
    return out


def res_chain(kind, x, y, w, l_total, n, mirror=False, pitch=1.4):
    """A resistor of n equal vertical segments in series (LVS merges them), joined by Metal1
    at alternate ends. Returns (first head, last head) and the right edge."""
    ls = g5(l_total / n)
    heads = []
    for k in range(n):
        heads.append(res(kind, x + k * pitch, y, w, ls, mirror=mirror))
    for k in range(n - 1):
        a, b = heads[k], heads[k + 1]
        end = 1 if k % 2 == 0 else 0
        ha, hb = a[end], b[end]
        box("Metal1", ha[0], ha[1], hb[2], ha[3], mirror)
    first = heads[0][0]
    last = heads[-1][1 if (n - 1) % 2 == 0 else 0]
    return first, last, x + (n - 1) * pitch + w


def cmim(x, y, side, mirror=False):
    """A MIM PCell, MIM from (x, y); Metal5 0.6 um around it, TopMetal1 inside."""
    s = g5(side)
    pcell("cmim", x, y, mirror=mirror, w=f"{s:.3f}u", l=f"{s:.3f}u")
    return s


def pin_via(lo, hi, xc, yc, half=0.25, mirror=False):
    stack(lo, hi, xc - half, yc - half, xc + half, yc + half, mirror)


print("bank layout: sizes read from cells/bank.sp")


# ---- routing helpers ----------------------------------------------------------------------------
def pin_up(layer, x, y, y_to, jog=0.0, mirror=False):
    """From a pin at (x, y) on Metal1 or Metal2, up (or down) on a Metal3 line to y_to, where a
    Via3 lands it on a Metal4 track. jog: a Metal2 step sideways first."""
    if layer == "Metal1":
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)
        box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25, mirror)
    if jog:
        box("Metal2", min(x, x + jog) - 0.15, y - 0.2, max(x, x + jog) + 0.15, y + 0.2, mirror)
        x += jog
    if layer != "Metal3":
        box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)
    box("Metal3", x - 0.15, min(y, y_to) - 0.2, x + 0.15, max(y, y_to) + 0.2, mirror)
    box("Via3", x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095, mirror)
    return x


TRACK_W = 0.25


def channel(pins, y0, nets, spines, mirror=False, step=0.55, reach=None):
    """A routing channel of horizontal Metal4 tracks, one per net (in the order given) from y0
    up. pins: (net, layer, x, y[, jog]); spines: net -> x of a Metal5 line that the track
    reaches with a Via4. reach: net -> extra x the track has to reach. Returns net -> track y."""
    ys = {n: round(y0 + k * step, 3) for k, n in enumerate(nets)}
    xs = {n: [] for n in nets}
    for p in pins:
        net, layer, x, y = p[:4]
        jog = p[4] if len(p) > 4 else 0.0
        xs[net].append(pin_up(layer, x, y, ys[net], jog, mirror))
    for n, x in spines.items():
        if n in ys:
            xs[n].append(x)
            box("Via4", x - 0.095, ys[n] - 0.095, x + 0.095, ys[n] + 0.095, mirror)
    for n, x in (reach or {}).items():
        xs[n].append(x)
    for n in nets:
        if xs[n]:
            box("Metal4", min(xs[n]) - 0.2, ys[n] - TRACK_W / 2, max(xs[n]) + 0.2, ys[n] + TRACK_W / 2, mirror)
    return ys


def bars(t):
    """Pin points of a MOS from mos(): even bar's left end, odd bar's right end, gate's middle."""
    e, o, g = t["even"], t["odd"], t["gate"]
    return ((e[0] + 0.2, (e[1] + e[3]) / 2), (o[2] - 0.2, (o[1] + o[3]) / 2), ((g[0] + g[2]) / 2, (g[1] + g[3]) / 2))


def well(x0, y0, x1, y1, mirror=False):
    """An n-well over the box with an ntap strip (1 um) along its bottom; returns the ntap's
    Metal1 centre line (x0, x1, y)."""
    box("NWell", x0, y0, x1, y1, mirror)
    pcell("ntap1", x0 + 0.5, y0 + 0.5, mirror=mirror, w=f"{x1 - x0 - 1.0:.2f}u", l="1.0u")
    return (x0 + 0.7, x1 - 0.7, y0 + 1.0)


# ==== the unit arrays ============================================================================
U = g5(SZ[("bank_cu", "XC")]["w"])         # unit MIM side, from the netlist
P = g5(U + 1.2 + 0.245)                      # unit pitch: the unit's Metal5 plate + 0.245 um
X0, Y0 = 1.6, 42.0                          # MIM of column 0, row 0 (dummies)
NC = 8                                      # active columns per side
D_ = None                                   # a dummy unit inside a row
# rows from the bottom: each row holds one bit (and dummies), the bits grouped and mirrored about
# the array's centre (MSB 4 + 4 rows at the ends, bit 5 2 + 2, bit 4 1 + 1, bits 3..0 one row
# each in the middle, their units centred in the row); one unit short of 8 per row is a dummy
ROWS = [[6] * 8, [6] * 8, [6] * 8, [6] * 7 + [D_], [5] * 8, [5] * 7 + [D_], [4] * 8,
        [3] * 8, [D_, D_] + [2] * 5 + [D_], [D_, D_] + [1] * 4 + [D_, D_], [D_] * 3 + [0] * 2 + [D_] * 3,
        [4] * 7 + [D_], [5] * 8, [5] * 8, [6] * 7 + [D_], [6] * 8, [6] * 8, [6] * 7 + [D_]]
NR = len(ROWS)
COUNT = {b: sum(r.count(b) for r in ROWS) for b in range(7)}
NEED = {0: 2, 1: 4, 2: 5, 3: 8, 4: 15, 5: 31, 6: 61}
assert COUNT == NEED, COUNT


def main_bit(row):
    return next(b for b in row if b is not None)


GROUPS = []                                 # runs of neighbouring rows of one bit
for r, row in enumerate(ROWS):
    if GROUPS and main_bit(ROWS[GROUPS[-1][1]]) == main_bit(row):
        GROUPS[-1] = (GROUPS[-1][0], r)
    else:
        GROUPS.append((r, r))
NEAR = {(5, 6): 5, (4, 5): 5, (3, 4): 4, (0, 4): 4, (2, 3): 3}   # shielded row boundaries (below)
TRIM_GAP = 2.0       # MIM to MIM between the trims (Metal5 plates 0.8 um apart, a VSS shield between)
GAP = 1.2                                   # Metal5 space between rows of different bits
RY = [Y0]                                   # MIM y of each row: the dummy row, the rows, the dummy row
for r, row in enumerate(ROWS):
    extra = GAP - 0.245 if r > 0 and main_bit(row) != main_bit(ROWS[r - 1]) else 0.0
    RY.append(round(RY[-1] + P + extra, 3))
RY.append(round(RY[-1] + P, 3))
# each bit's Metal3 bus on the A side (the B side mirrors it), the small bits nearest the array,
# with a VSS shield (Metal3) between neighbours: no bus sees another bit's bus
BUS, SHIELD = {}, []
xb = 38.0
for k, wb in ((0, 0.4), (1, 0.4), (2, 0.4), (3, 0.5), (4, 0.6), (5, 0.9), (6, 1.6)):
    BUS[k] = (round(xb, 3), round(xb + wb, 3))
    xb += wb + 0.25
    if k < 6:
        SHIELD.append((round(xb, 3), round(xb + 0.3, 3)))
        xb += 0.3 + 0.25
assert xb - 0.25 < 47.8, xb
CONN = {k: [] for k in range(7)}
# y spans where another bit's line crosses each bus (A side; the B side's switch feeds in
# CROSS_B): the bus narrows there (see the buses at the end)
CROSS = {k: [] for k in range(7)}
CROSS_B = {k: [] for k in range(7)}


def crossing(lo, hi, y0, y1, both=True):
    """A line of another bit over or under the buses whose x span lies inside lo..hi."""
    for j, (b0, b1) in BUS.items():
        if b0 >= lo - 1e-6 and b1 <= hi + 1e-6:
            CROSS[j].append((y0, y1))
            if both:
                CROSS_B[j].append((y0, y1))
GEOM = {k: {"rows": [], "sw": []} for k in range(7)}   # for the wiring-resistance estimate           # y spans where each bit's bus is tapped (drawn at the end)
XA1 = X0 + 9 * P + U + 0.6                  # the array's right edge (Metal5, TopMetal1)
YA1 = RY[-1] + U + 0.6


for side, mir in (("A", False), ("B", True)):
    for j, y in enumerate(RY):
        for i in range(NC + 2):
            cmim(X0 + i * P, y, U, mir)
    # dummy ring: Metal5 joined all round; tied to the tank node's sheet through TopVia1
    for j in range(len(RY) - 1):
        for i in (0, NC + 1):
            box("Metal5", X0 + i * P - 0.6, RY[j] + U, X0 + i * P + U + 0.6, RY[j + 1], mir)
            cuts("TopVia1", X0 + i * P + U / 2 - 0.31, RY[j] + U + 0.21, X0 + i * P + U / 2 + 0.31,
                 RY[j + 1] - 0.21, mir)
    for j in (0, len(RY) - 1):
        for i in range(NC + 1):
            box("Metal5", X0 + i * P + U, RY[j] - 0.6, X0 + (i + 1) * P, RY[j] + U + 0.6, mir)
    box("TopMetal1", X0 - 0.6, Y0 - 0.6, XA1, YA1, mir)
    # rows: units of one bit joined on Metal5, dummies joined to the ring. Neighbouring rows of one
    # bit are bridged on Metal5 (one band per group) and only the group's middle row leaves for
    # the bus, on a Metal4 line 0.5 um tall under its units: so the MSB crosses the other buses
    # twice per side instead of eight times, bit 5 twice instead of four times, and no Metal4 strip
    # runs beside another bit's row
    for g0, g1 in GROUPS:
        b = main_bit(ROWS[g0])
        for r in range(g0, g1 + 1):
            y = RY[r + 1]
            row = ROWS[r]
            cols = [i for i, v in enumerate(row) if v == b]
            for i0, i1 in zip(cols, cols[1:]):
                box("Metal5", X0 + (i0 + 1) * P + U + 0.5, y - 0.6, X0 + (i1 + 1) * P - 0.5, y + U + 0.6, mir)
            for i, v in enumerate(row):             # dummies: joined toward the nearer row end (ring)
                if v is None:
                    toward = -1 if i < cols[0] else 1
                    x = X0 + (i + 1) * P
                    x0, x1 = (x - P + U + 0.5, x - 0.5) if toward < 0 else (x + U + 0.5, x + P - 0.5)
                    box("Metal5", x0, y - 0.6, x1, y + U + 0.6, mir)
            if r < g1:                               # Metal5 bridges to the next row of the group
                up = [i for i, v in enumerate(ROWS[r + 1]) if v == b]
                for i in sorted(set(cols) & set(up)):
                    x = X0 + (i + 1) * P + U / 2
                    box("Metal5", x - 0.5, y + U + 0.5, x + 0.5, RY[r + 2] - 0.5, mir)
        r = (g0 + g1) // 2                            # the group's exit row
        y = RY[r + 1]
        cols = [i for i, v in enumerate(ROWS[r]) if v == b]
        xa = X0 + (cols[0] + 1) * P - 0.3
        box("Metal4", xa, y + 0.85, BUS[b][1], y + 1.35, mir)
        if not mir:
            crossing(XA1, BUS[b][0] - 0.1, y + 0.85, y + 1.35)
        for i in cols:
            x = X0 + (i + 1) * P
            cuts("Via4", x + 0.1, y + 0.85, x + U - 0.1, y + 1.35, mir)
        cuts("Via3", BUS[b][0], y + 0.85, BUS[b][1], y + 1.35, mir)
        CONN[b].append((y + 0.85, y + 1.35))
        if not mir:
            GEOM[b]["rows"].append((y + 1.1, sum(ROWS[q].count(b) for q in range(g0, g1 + 1))))
    # shields: a Metal5 strip 0.3 um wide on the tank node (joined to the ring at both ends) in the
    # 1.2 um between rows of different bits, 0.3 um from the row of the bit named in NEAR (the one
    # with the larger trim, which takes the strip's capacitance into its weight) and 0.6 um from the
    # other. A bit node's capacitance to the tank node only adds to that bit's weight; across
    # 1.2 um two rows of bits 5 and 6 coupled by about 1.3 fF each.
    for r in range(1, NR):
        pair = tuple(sorted((main_bit(ROWS[r - 1]), main_bit(ROWS[r]))))
        if pair not in NEAR:
            continue
        lo_top, hi_bot = RY[r] + U + 0.6, RY[r + 1] - 0.6
        if NEAR[pair] == main_bit(ROWS[r - 1]):
            y0s = lo_top + 0.3
        else:
            y0s = hi_bot - 0.6
        box("Metal5", X0 + U, y0s, X0 + (NC + 1) * P, y0s + 0.3, mir)
        box("Metal4", X0 + U, y0s, X0 + (NC + 1) * P, y0s + 0.3, mir)     # and under it on Metal4
        cuts("Via4", X0 + U + 0.5, y0s, X0 + (NC + 1) * P - 0.5, y0s + 0.3, mir)
label("TopMetal1", "TP", 10.0, 70.0, 12.0, 72.0)
label("TopMetal1", "TN", 10.0, 70.0, 12.0, 72.0, True)

# ==== below the arrays: fixed MIMs' neighbours (trims, pads), VSS band ==========================
BUNDLE = ["VSS", "VDD"] + [f"N{k}" for k in range(6, -1, -1)] + [f"D{k}" for k in range(7)] + ["VMC"]
BX = {n: round(75 + (m - (len(BUNDLE) - 1) / 2) * 0.6, 3) for m, n in enumerate(BUNDLE)}
PTAP_X = 48.0                                     # the vertical substrate strips (and their mirror)

box("Metal5", 1.0, 0.2, W - 1.0, 1.0)             # VSS band along the bottom
pcell("ptap1", 1.0, 0.2, w=f"{W - 2.0:.2f}u", l="0.78u")
for x in (3.0, 30.0, 60.0, 88.0, 115.0, 145.0):
    stack("Metal1", "Metal5", x, 0.36, x + 1.5, 0.62)
for mir in (False, True):
    pcell("ptap1", PTAP_X, 1.4, mirror=mir, w="0.78u", l="115.0u")
    box("Metal1", PTAP_X + 0.14, 0.36, PTAP_X + 0.64, 1.6, mir)
label("Metal1", "VSS", PTAP_X + 0.14, 50.0, PTAP_X + 0.64, 52.0)

def pad_line(y, p, lines):
    """The level of a pad's Metal4 line (within the pad's height) farthest from the other lines."""
    cands = [g5(y + 1.0 + 0.05 * m) for m in range(int((p - 2.0) / 0.05) + 1)]
    return max(cands, key=lambda v: min(abs(v - c) for c in lines))


def pad_order(trim_lines):
    """The pads' stacking order, bottom up: no two bits next to each other in weight side by side
    (their top plates' TopMetal1 faced each other across 2 um: 0.4-0.7 fF between neighbouring
    bits), and of those orders the one whose Metal4 lines lie farthest from the others'."""
    import itertools
    pads = [k for k in range(7) if ("bank", f"XC{k}AP") in SZ]
    best = None
    for order in itertools.permutations(pads):
        if any(abs(a - b) == 1 for a, b in zip(order, order[1:])):
            continue
        y, lines, gap = 2.1, list(trim_lines), 1e9
        for k in order:
            p = g5(dev(f"XC{k}AP")["w"])
            yl = pad_line(y, p, lines)
            gap = min(gap, min(abs(yl - c) for c in lines))
            lines.append(yl)
            y += p + 2.0
        if gap >= 0.85 and y - 2.0 + 0.6 < Y0 - 0.9 and (best is None or gap > best[0] + 1e-9):
            best = (gap, order)
    assert best, "no stacking order of the pads clears the trims' lines"
    return list(best[1])


for side, mir in (("A", False), ("B", True)):
    # trims: top plate on the tank node (TopMetal1 strip up to the array's sheet), bottom plate
    # (Metal5) on the bit node, joined by a Metal4 line to the bit's bus; stacked upward
    y, lines, gaps = 1.85, [], []       # plates 0.25 um above the VSS band
    for k in range(7):
        t = g5(dev(f"XC{k}AT")["w"])
        cmim(22.0, y, t, mir)
        yc = g5(y + t / 2)
        lines.append(yc)
        box("Metal4", 21.5, yc - 0.3, BUS[k][1], yc + 0.3, mir)
        if not mir:
            crossing(21.5, BUS[k][0] - 0.1, yc - 0.3, yc + 0.3)
        cuts("Via4", 22.1, yc - 0.3, 22.0 + t - 0.1, yc + 0.3, mir)
        cuts("Via3", BUS[k][0], yc - 0.3, BUS[k][1], yc + 0.3, mir)
        CONN[k].append((yc - 0.3, yc + 0.3))
        if not mir:
            GEOM[k]["trim"] = (yc, t)
        if k < 6:
            gaps.append(y + t + 0.6 + 0.25)     # the shield centred between the plates (0.25 um each side)
        y += t + TRIM_GAP
    assert y - TRIM_GAP + 0.6 + 0.5 < Y0 - 0.6, y       # 0.5 um of Metal5 space below the array
    box("TopMetal1", 22.1, 1.85, 23.9, Y0 - 0.5, mir)
    # pads (bits 0-5): bottom plates on VSS (one Metal5 plate down to the VSS band), top plates
    # (TopMetal1) out to a Metal5 island, then Metal4 to the bit's bus, on a level clear of the
    # trims' lines
    y, top5 = 2.1, 0
    PADS = pad_order(lines)
    if not mir:
        print("pads, bottom up:", PADS)
    for k in PADS:
        p = g5(dev(f"XC{k}AP")["w"])
        yl = pad_line(y, p, lines)
        lines.append(yl)
        cmim(31.4, y, p, mir)
        top5 = y + p + 0.6
        if p > 3.4:
            box("TopMetal1", 31.4 + p - 1.5, yl - 0.85, 40.4, yl + 0.85, mir)
        else:       # a small pad: the strip covers its whole top plate (no sliver under 1.64 um)
            box("TopMetal1", 31.4, min(y, yl - 0.85), 40.4, max(y + p, yl + 0.85), mir)
        box("Metal5", 38.7, yl - 0.85, 40.3, yl + 0.85, mir)
        cuts("TopVia1", 39.29, yl - 0.21, 39.71, yl + 0.21, mir)
        box("Metal4", min(BUS[k][0], 38.7), yl - 0.3, max(BUS[k][1], 40.3), yl + 0.3, mir)
        if not mir:
            crossing(38.7, BUS[k][0] - 0.1, yl - 0.3, yl + 0.3)
            crossing(BUS[k][1] + 0.1, 40.3, yl - 0.3, yl + 0.3)
        cuts("Via4", 38.8, yl - 0.3, 40.2, yl + 0.3, mir)
        cuts("Via3", BUS[k][0], yl - 0.3, BUS[k][1], yl + 0.3, mir)
        CONN[k].append((yl - 0.3, yl + 0.3))
        y += p + 2.0
    assert top5 < Y0 - 0.9, top5
    box("Metal5", 30.8, 0.2, 31.4 + max(g5(dev(f"XC{k}AP")["w"]) for k in PADS) + 0.6, top5, mir)
    # VSS shields between neighbouring trims: Metal5 between the plates (out to the pads' VSS
    # plate) and Metal4 under it out to the bus region, between the trims' lines. The trims'
    # plates 0.6 um apart coupled 0.5-0.7 fF between neighbouring bits. On VSS, a shield only
    # adds to each bit's off-node capacitance, a little (design notes, bank layout 9).
    for yg in gaps:
        box("Metal5", 21.0, yg, 31.0, yg + 0.3, mir)
        box("Metal4", 21.0, yg, 37.6, yg + 0.3, mir)
        cuts("Via4", 21.2, yg, 30.6, yg + 0.3, mir)
    # the fixed MIM (top plate on the tank node, bottom plate on VSS), under the array
    cf = cmim(1.6, 1.9, dev("XCF1")["w"], mir)
    box("Metal5", 1.0, 0.2, 1.6 + cf + 0.6, 1.9, mir)
    box("TopMetal1", 4.0, 10.0, 20.0, Y0 - 0.5, mir)

# ==== bit slices between the buses: rhigh resistors, then the switch rows ======================
y = 42.8
SLICE = {}
def tie_row(yt):
    """A horizontal substrate strip between the vertical ones, joined to them on Metal1."""
    pcell("ptap1", PTAP_X + 1.2, yt, w=f"{mx(PTAP_X + 1.2) - PTAP_X - 1.2:.2f}u", l="0.78u")
    for mir in (False, True):
        box("Metal1", PTAP_X + 0.14, yt + 0.16, PTAP_X + 1.5, yt + 0.62, mir)
    # a VSS shield between neighbouring bits' slices: Metal2 from the array's edge (under the
    # buses) and Metal3 from beyond the buses, over the strip's Metal1 (their resistor lines,
    # feeds and switch bars coupled 0.2-0.35 fF from slice to slice without it)
    box("Metal2", XA1 + 0.5, yt + 0.19, mx(XA1 + 0.5), yt + 0.59)
    box("Metal3", BUS[6][1] + 0.5, yt + 0.19, mx(BUS[6][1] + 0.5), yt + 0.59)
    cuts("Via1", PTAP_X + 1.6, yt + 0.19, mx(PTAP_X + 1.6), yt + 0.59)
    cuts("Via2", BUS[6][1] + 0.6, yt + 0.19, mx(BUS[6][1] + 0.6), yt + 0.59)


for k in (6, 5, 4, 3, 2, 1, 0):
    tie_row(y - 0.3)
    y += 1.1
    ra = dev(f"XR{k}A")
    wr, lr = ra["w"], g5(ra["l"])
    xb = 50.0
    heads = res("rhigh", xb, y, wr, lr, rot=1)
    res("rhigh", xb, y, wr, lr, rot=1, mirror=True)
    hn, ha = heads[0], heads[1]
    hy = y + wr / 2
    for mir in (False, True):
        xa = (ha[0] + ha[2]) / 2
        box("Via1", xa - 0.095, hy - 0.095, xa + 0.095, hy + 0.095, mir)
        box("Metal2", BUS[k][0], hy - 0.2, xa + 0.15, hy + 0.2, mir)
        if not mir:
            crossing(BUS[k][1] + 0.1, xa, hy - 0.2, hy + 0.2)
        cuts("Via2", BUS[k][0], hy - 0.2, BUS[k][1], hy + 0.2, mir)
        CONN[k].append((hy - 0.2, hy + 0.2))
        xn = (hn[0] + hn[2]) / 2
        box("Via1", xn - 0.095, hy - 0.095, xn + 0.095, hy + 0.095, mir)
    xn = (hn[0] + hn[2]) / 2
    box("Metal2", xn - 0.15, hy - 0.2, mx(xn) + 0.15, hy + 0.2)
    pin_via("Metal2", "Metal5", BX[f"N{k}"], hy, 0.22)
    SLICE[f"N{k}"] = hy
    s = dev(f"XS{k}")
    ng, wf, ls = s["ng"], g5(s["w"] / s["ng"]), s["l"]
    nrows = -(-ng // 48)      # rows of at most 48 fingers: each bar (fed from one end) at most 25 um
    per = [ng // nrows + (1 if m < ng % nrows else 0) for m in range(nrows)]
    ys = y + max(wr, 0.5) + 1.1
    for f in per:
        width = f * 0.51 + 0.3
        x0 = g5(75 - width / 2)
        t = mos("nmos", x0, ys, wf * f, ls, f)
        e, o = t["even"], t["odd"]
        for b in (e, o):                          # Metal3 over each bar
            box("Metal3", *b)
            cuts("Via2", b[0], b[1], b[2], b[3])
        # A from the left, B to the right: each feed as tall as the row leaves room for (1.7 um),
        # Metal2 under the other bits' buses and Metal2 + Metal3 past them, narrowing to the bar
        # only for its last 0.4 um (clear of the other bar's end): about 0.6 ohm from the bus to
        # the bar instead of 2.6-7.4 ohm on a 0.38 um strip (the on switch's loss counts it)
        fa = (e[1] - 0.6, e[3] + 0.7)
        fb = (o[1] - 0.7, o[3] + 0.6)
        xm3 = BUS[6][1] + 1.0                 # Metal3 1 um clear of the buses (0.3 um coupled 0.25 fF)
        # under the other bits' buses (between its own bus and xm3) each feed is 0.5 um tall: a
        # 1.7 um feed coupled 0.54 fF to bus 6 where it passed under it (bus 6's edges over the
        # feed's height and the feed's edges under the bus's width both count), and those
        # couplings between bits are what the carries lose (design notes, bank layout 9)
        xo = BUS[k][1] + 0.3
        box("Metal2", BUS[k][0], fa[0], xo, fa[1])
        box("Metal2", xm3, fa[0], e[0] - 0.4, fa[1])
        if xo < xm3:
            fc = g5((fa[0] + fa[1]) / 2)
            box("Metal2", xo - 0.1, fc - 0.25, xm3 + 0.1, fc + 0.25)
            crossing(xo, xm3, fa[0], fa[1], both=False)
        box("Metal2", e[0] - 0.4, e[1], e[0], e[3])
        box("Metal3", xm3, fa[0], e[0] - 0.4, fa[1])
        box("Metal3", e[0] - 0.4, e[1], e[0], e[3])
        cuts("Via2", xm3, fa[0], xm3 + 1.0, fa[1])
        cuts("Via2", e[0] - 1.4, fa[0], e[0] - 0.4, fa[1])
        cuts("Via2", BUS[k][0], fa[0], BUS[k][1], fa[1])
        CONN[k].append(fa)
        CONN[k].append(fb)
        GEOM[k]["sw"].append(((e[1] + e[3]) / 2, e[0] - BUS[k][1], e[3] - e[1], f, xm3 - BUS[k][1], fa[1] - fa[0]))
        box("Metal2", o[2] + 0.4, fb[0], mx(xm3), fb[1])
        box("Metal2", mx(xo), fb[0], mx(BUS[k][0]), fb[1])
        if xo < xm3:
            fc = g5((fb[0] + fb[1]) / 2)
            box("Metal2", mx(xm3) - 0.1, fc - 0.25, mx(xo) + 0.1, fc + 0.25)
            for j, (b0, b1) in BUS.items():
                if b0 >= xo - 1e-6 and b1 <= xm3 + 1e-6:
                    CROSS_B[j].append(fb)
        box("Metal2", o[2], o[1], o[2] + 0.4, o[3])
        box("Metal3", o[2] + 0.4, fb[0], mx(xm3), fb[1])
        box("Metal3", o[2], o[1], o[2] + 0.4, o[3])
        cuts("Via2", mx(xm3) - 1.0, fb[0], mx(xm3), fb[1])
        cuts("Via2", o[2] + 0.4, fb[0], o[2] + 1.4, fb[1])
        cuts("Via2", mx(BUS[k][1]), fb[0], mx(BUS[k][0]), fb[1])
        gy = (t["gate"][1] + t["gate"][3]) / 2
        xd = BX[f"D{k}"]
        box("Via1", xd - 0.095, gy - 0.095, xd + 0.095, gy + 0.095)
        pin_via("Metal2", "Metal5", xd, gy, 0.22)
        SLICE[f"D{k}"] = gy
        ys += wf + 1.25
    y = ys + 0.3
tie_row(y - 0.3)
y += 1.1

# ---- the rail's decoupling (XMC) above the slices, S/D on the substrate strips, gate on VMC
mc = dev("XMC")
nrow = -(-mc["ng"] // 4)
wf = g5(mc["w"] / mc["ng"])
ymc = y + 0.5
for m in range(nrow):
    f = mc["ng"] // nrow
    width = f * (mc["l"] + 0.38) + 0.3
    x0 = g5(75 - width / 2)
    t = mos("nmos", x0, ymc, wf * f, mc["l"], f)
    for b in (t["even"], t["odd"]):
        box("Metal2", PTAP_X + 0.14, b[1], mx(PTAP_X + 0.14), b[3])
        yb = (b[1] + b[3]) / 2
        for mir in (False, True):
            box("Via1", PTAP_X + 0.295, yb - 0.095, PTAP_X + 0.485, yb + 0.095, mir)
    gy = (t["gate"][1] + t["gate"][3]) / 2
    box("Via1", BX["VMC"] - 0.095, gy - 0.095, BX["VMC"] + 0.095, gy + 0.095)
    pin_via("Metal2", "Metal5", BX["VMC"], gy, 0.22)
    SLICE["VMC"] = gy
    ymc += wf + 1.3
assert ymc < YA1, ymc
print(f"slices to y = {y:.2f}, decoupling to y = {ymc:.2f}")

# ==== below the slices: the bits' bias devices and the mid rail ==================================
SPINE = {"X": 99.0, "VIN": 99.6, "VM": 100.2}
# row L1: one n-well on VM with M1 and the bits' PMOS, then the bits' NMOS to VSS
y0 = 4.0
pins = []
x = 51.0
tops = []
group = [("XM1", "VM", "X", "VIN")] + [(f"XP{k}", "VM", f"N{k}", f"D{k}") for k in range(6, -1, -1)]
xw0 = x - 1.2
for name, ne, no, ngate in group:
    d = dev(name)
    t = mos("pmos", x, y0, d["w"], d["l"], d["ng"], bar=0.3)
    (xe, ye), (xo, yo), (xg, yg) = bars(t)
    pins += [(ne, "Metal2", xe, ye), (no, "Metal2", xo, yo), (ngate, "Metal1", xg, yg)]
    print(name, x, t["width"])
    tops.append(t["top"])
    x += t["width"] + 1.0
xw1 = x - 0.2
ntap = well(xw0, y0 - 2.6, xw1, max(tops) + 0.3)
pins.append(("VM", "Metal1", pins[0][2], ntap[2]))        # on M1's source pin's line
x = xw1 + 1.6
for k in range(6, -1, -1):
    d = dev(f"XN{k}")
    t = mos("nmos", x, y0, d["w"], d["l"], d["ng"], bar=0.55)
    (xe, ye), (xo, yo), (xg, yg) = bars(t)
    gx0, gx1 = t["gate"][0], t["gate"][2]
    box("Metal1", min(gx0, xg - 0.2), t["gate"][1], max(gx1, xg + 0.2), t["gate"][3])
    pins += [("VSS", "Metal2", xe, ye), (f"N{k}", "Metal2", xo, yo), (f"D{k}", "Metal1", xg, yg)]
    x += t["width"] + 1.5
    print(name if False else f"XN{k}", x)
assert x < 100.5, x
C1 = ["VM", "X", "VIN", "VSS"] + [f"N{k}" for k in range(7)] + [f"D{k}" for k in range(7)]
y1 = max(tops) + 1.5
tr1 = channel(pins, y1, C1, {**{n: BX[n] for n in C1 if n in BX}, **SPINE})

# row L2: M2 (well on VDD), M3 (well on G2), the rail's resistors
y0 = tr1[C1[-1]] + 3.4
pins = []
x = 50.0
for name, n0, n1, lt in (("XRV1", "VDD", "VIN", 6), ("XRV2", "VIN", "VSS", 2), ("XRB", "X", "VSS", 2),
                         ("XRG", "VDD", "G2", 4)):
    d = dev(name)
    first, last, xr = res_chain("rhigh", x, y0, d["w"], d["l"], lt)
    pins += [(n0, "Metal1", (first[0] + first[2]) / 2, (first[1] + first[3]) / 2),
             (n1, "Metal1", (last[0] + last[2]) / 2, (last[1] + last[3]) / 2)]
    x = xr + 1.2
tops = [y0 + 9.0]
for name, ne, no, ngate, wnet in (("XM3", "G2", "VSS", "X", "G2"), ("XM2", "VDD", "VM", "G2", "VDD")):
    d = dev(name)
    xw = x + 1.0
    t = mos("pmos", xw + 2.0, y0, d["w"], d["l"], d["ng"], bar=0.3)
    (xe, ye), (xo, yo), (xg, yg) = bars(t)
    pins += [(ne, "Metal2", xe, ye), (no, "Metal2", xo, yo), (ngate, "Metal1", xg, yg)]
    ntap = well(xw, y0 - 2.6, xw + t["width"] + 3.2, t["top"] + 0.3)
    pins.append((wnet, "Metal1", ntap[0] + 0.2, ntap[2]))
    tops.append(t["top"])
    x = xw + t["width"] + 3.2 + 1.0
d = dev("XRC")
first, last, xr = res_chain("rppd", x + 0.5, y0, d["w"], d["l"], 2, pitch=d["w"] + 0.9)
pins += [("VM", "Metal1", (first[0] + first[2]) / 2, (first[1] + first[3]) / 2, 0.0),
         ("VMC", "Metal1", (last[0] + last[2]) / 2, (last[1] + last[3]) / 2)]
assert xr < 100.5, xr
C2 = ["VM", "G2", "VDD", "X", "VSS", "VIN", "VMC"]
y2 = max(tops) + 1.2
tr2 = channel(pins, y2, C2, {**{n: BX[n] for n in C2 if n in BX}, **SPINE})
assert tr2[C2[-1]] < Y0 - 1.0, tr2
for n, xs in SPINE.items():
    box("Metal5", xs - 0.15, tr1[n] - 0.2, xs + 0.15, tr2[n] + 0.2)

# ---- VIN's capacitor (XCV) above the decoupling, right of the bundle: top plate (VIN) out on
# TopMetal1 to a Metal5 island on the VIN spine, which runs up from the rail's channels; bottom
# plate (Metal5, VSS) down on Metal4 to the right-hand substrate strip. Away from the bit buses:
# its plates face no bit node.
scv = g5(dev("XCV")["w"])
xcv, ycv = 86.0, g5(ymc + 1.0)
cmim(xcv, ycv, scv)
yvi = g5(ycv + scv / 2)
xvi = SPINE["VIN"]
box("TopMetal1", xcv + scv - 1.5, yvi - 0.85, xvi + 0.7, yvi + 0.85)
box("Metal5", xvi - 0.7, yvi - 0.85, xvi + 0.7, yvi + 0.85)
cuts("TopVia1", xvi - 0.21, yvi - 0.21, xvi + 0.21, yvi + 0.21)
box("Metal5", xvi - 0.15, tr2["VIN"], xvi + 0.15, yvi)
assert xcv + scv + 0.6 < xvi - 0.9, "XCV's plate runs into the VIN island"
ygnd = g5(ycv + 0.3)
xs0 = mx(PTAP_X + 0.64)                        # the right-hand strip's Metal1
box("Metal4", xcv + scv, ygnd, xs0 + 0.5, ygnd + 0.8)
cuts("Via4", xcv + scv + 0.05, ygnd, xcv + scv + 0.55, ygnd + 0.8)     # beside the MIM, not under it
stack("Metal1", "Metal4", xs0, ygnd, xs0 + 0.5, ygnd + 0.8)
assert ygnd + 0.8 < 116.2 and ycv + scv + 0.6 < YA1, (ygnd, ycv + scv)

# ==== above the arrays: the varactor pair, its coupling MIMs and gate feed, the VG0 divider =====
cv = g5(dev("XCVP")["w"])
y0 = YA1 + 4.0
pins = []
for mir in (False, True):
    # coupling MIM: bottom plate (Metal5) joined to the dummy ring (the tank node), top plate out
    # on TopMetal1 to a Metal5 island beside it
    cmim(22.6, YA1 + 1.9, cv, mir)
    for xn in (23.0, 22.6 + cv - 2.4):
        box("Metal5", xn, YA1 - 0.3, xn + 2.0, YA1 + 1.9, mir)
    yi = YA1 + 1.9 + cv / 2
    xi = 22.6 + cv + 1.5
    box("TopMetal1", 22.6 + cv - 2.0, yi - 0.85, xi + 1.6, yi + 0.85, mir)
    box("Metal5", xi, yi - 0.85, xi + 1.4, yi + 0.85, mir)
    cuts("TopVia1", xi + 0.49, yi - 0.21, xi + 0.91, yi + 0.21, mir)
    stack("Metal3", "Metal5", xi + 0.2, yi - 0.5, xi + 1.2, yi + 0.5, mir)
    xc = xi + 0.7
    pins.append(("GVN" if mir else "GVP", "Metal3", mx(xc) if mir else xc, yi))
y0 = YA1 + 5.0
x = 39.0
d = dev("XMVP")
tv = []
for mir, gnet in ((False, "GVP"), (True, "GVN")):
    t = mos("pmos", x + 2.0, y0, d["w"], d["l"], d["ng"], mirror=mir, bar=0.3)
    (xe, ye), (xo, yo), (xg, yg) = bars(t)
    f = mx if mir else (lambda v: v)
    pins += [("VTUNE", "Metal2", f(xe), ye), ("VTUNE", "Metal2", f(xo), yo), (gnet, "Metal1", f(xg), yg)]
    ntap = well(x, y0 - 2.6, x + t["width"] + 3.2, t["top"] + 0.3, mirror=mir)
    pins.append(("VDD", "Metal1", f(ntap[0] + 0.2), ntap[2]))
    tv.append(t["top"])
xw = x + t["width"] + 3.2
LSEG = 20.0
chains = []
x = xw + 1.5
for name, n0, n1, mir in (("XRVP", "GVP", "VG0", False), ("XRVN", "GVN", "VG0", True)):
    d = dev(name)
    n = max(1, round(d["l"] / LSEG))
    first, last, xr = res_chain("rppd", x, y0, d["w"], d["l"], n, mirror=mir)
    f = mx if mir else (lambda v: v)
    pins += [(n0, "Metal1", f((first[0] + first[2]) / 2), (first[1] + first[3]) / 2),
             (n1, "Metal1", f((last[0] + last[2]) / 2), (last[1] + last[3]) / 2)]
    xrv = xr
x = xrv + 1.5
for name, n0, n1 in (("XRDB", "VSS", "VG0"), ("XRDT", "VDD", "VG0")):
    d = dev(name)
    n = max(1, round(d["l"] / LSEG))
    first, last, xr = res_chain("rppd", x, y0, d["w"], d["l"], n)
    pins += [(n0, "Metal1", (first[0] + first[2]) / 2, (first[1] + first[3]) / 2),
             (n1, "Metal1", (last[0] + last[2]) / 2, (last[1] + last[3]) / 2)]
    x = xr + 1.3
assert x < mx(xrv) - 1.0, (x, mx(xrv))
CT = ["VTUNE", "GVP", "GVN", "VG0", "VDD", "VSS"]
yt = y0 + LSEG + 2.0
trt = channel(pins, yt, CT, {n: BX[n] for n in CT if n in BX})
label("Metal4", "VTUNE", 74.0, trt["VTUNE"] - 0.1, 76.0, trt["VTUNE"] + 0.1)
YTOP = trt[CT[-1]] + 1.0

# ==== the bit buses (Metal3, A side and its mirror), each only as long as its taps need: from its
# trim or pad at the bottom to its highest row or its slice, so that no bus carries wiring (and
# shield) capacitance beyond its last tap; a VSS shield between neighbouring buses wherever both
# run (from the VSS band up to the lower of the two tops)
SPAN = {k: (min(a for a, b in v) - 0.3, max(b for a, b in v) + 0.3) for k, v in CONN.items()}
NECK = 0.4      # a bus's width where another bit's line crosses it (0.3 um beyond the line)


def neck_spans(k, cross):
    """y spans of bus k to draw at NECK width: each crossing widened by 0.3 um, merged, less its
    own taps (where its cuts need the full width)."""
    out = []
    for a, b in sorted((a - 0.3, b + 0.3) for a, b in cross[k]):
        if out and a <= out[-1][1] + 0.3:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    own = CONN[k]
    return [(a, b) for a, b in out if not any(c0 < b + 0.25 and c1 > a - 0.25 for c0, c1 in own)]


for mir in (False, True):
    for k, (x0, x1) in BUS.items():
        if x1 - x0 <= NECK + 1e-6:
            box("Metal3", x0, SPAN[k][0], x1, SPAN[k][1], mir)
            continue
        xc = (x0 + x1) / 2
        y = SPAN[k][0]
        for a, b in neck_spans(k, CROSS_B if mir else CROSS):
            if b < SPAN[k][0] or a > SPAN[k][1]:
                continue
            box("Metal3", x0, y, x1, a, mir)
            box("Metal3", xc - NECK / 2, a, xc + NECK / 2, b, mir)
            y = b
        box("Metal3", x0, y, x1, SPAN[k][1], mir)
    for k, (x0, x1) in enumerate(SHIELD):
        box("Metal3", x0, 0.36, x1, min(SPAN[k][1], SPAN[k + 1][1]) + 0.5, mir)
        stack("Metal1", "Metal3", x0, 0.3, x1, 0.9, mir)
# No Metal4 or Metal5 twin over the big bits' buses: with no shield on those levels a twin over
# bus 6 raised A5-A6 from 6.7 to 7.5-8.3 fF and A6 to VSS by 5-9 fF; over bus 5 it raised A5-A6
# to 12.4 fF (design notes, bank layout 7).
print("bus spans:", {k: (round(a, 1), round(b, 1)) for k, (a, b) in SPAN.items()})

# ==== the bundle: Metal5 lines up the axis (bits' N and D, VDD, VSS, VMC) =====================
ends = {"VSS": (0.2, trt["VSS"]), "VDD": (tr2["VDD"], trt["VDD"]), "VMC": (tr2["VMC"], SLICE["VMC"])}
for k in range(7):
    ends[f"N{k}"] = (tr1[f"N{k}"], SLICE[f"N{k}"])
    ends[f"D{k}"] = (tr1[f"D{k}"], SLICE[f"D{k}"])
for n, (ya, yb) in ends.items():
    box("Metal5", BX[n] - 0.15, ya - 0.2, BX[n] + 0.15, yb + 0.2)
for k in range(7):
    label("Metal5", f"D{k}", BX[f"D{k}"] - 0.15, tr1[f"D{k}"] + 1.0, BX[f"D{k}"] + 0.15, tr1[f"D{k}"] + 2.0)
label("Metal5", "VDD", BX["VDD"] - 0.15, tr2["VDD"] + 1.0, BX["VDD"] + 0.15, tr2["VDD"] + 2.0)

os.makedirs("build/gds", exist_ok=True)
import json
json.dump({"bus": BUS, "xa1": XA1, "unit": U, "geom": GEOM}, open("build/gds/bank_geom.json", "w"))
ly.write("build/gds/bank.gds")
print(f"wrote build/gds/bank.gds ({W:.1f} x {YTOP:.1f} um)")
