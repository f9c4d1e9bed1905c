# lmv layout: the LMV cell of cells/lmv.sp drawn with the kit's PCells (library SG13_dev) and
# plain wires. Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lmv.py
# It writes build/gds/lmv.gds (cell lmv, 150 x 150 um, origin at the lower left corner).
#
# Floor plan (um). The differential part is mirror-symmetric about x = 75, which swaps
# M1 <-> M2, M3 <-> M4, TP <-> TN, IFP <-> IFN and G3 <-> G4, so their routes are equal:
#   top:    CC3 (left), R3 R4 and VB3 (centre), CC4 (right)
#   middle: CD1 (left) | M1-M2 cross-quad over the M3-M4 cross-quad | CD2 (right)
#   bottom: C_b (left), R_b, M0 under the quads, Cex (right)
# Each matched device is two halves of 24 fingers (4 um x 0.13 um) on the diagonals of a 2 x 2
# quad; every row ends in a 2-finger dummy tied to VSS. One ptap ring with tap rows between the
# quads and M0 holds the substrate (VSS). Per half device: Metal1 fingers from the PCell, a Metal2
# bar low in the fingers for the IF node (on the inner strips) and one high for the other net
# (M0: sources low, drains high), a poly gate bar with contacts and a Metal2 gate bar above the
# fingers. Vertical Metal3 trunks over each column meet the bars of their net through Via2; Metal4
# bars join the trunks of the two columns. The IF node's capacitance to ground is a row
# (c_par_ifp): its straps, trunks and bars keep away from VSS, the tank nodes and G3-G4 where they
# can (lmv layout note 8).
import os
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("lmv")
L = {name: ly.layer(*ld) for name, ld in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}.items()}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2)}
TEXT = {m: (ld[0], 25) for m, ld in PIN.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# cut size, spacing and the enclosure used on both sides of a cut
CUT = {"Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
       "Via4": (0.19, 0.22, 0.05), "TopVia1": (0.42, 0.42, 0.42), "Cont": (0.16, 0.18, 0.07)}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(layer, x0, y0, x1, y1):
    """An array of cuts centred in the box, with the layer's enclosure inside the box."""
    size, space, enc = CUT[layer]
    nx = max(1, int((x1 - x0 - 2 * enc + space + 1e-6) // (size + space)))
    ny = max(1, int((y1 - y0 - 2 * enc + space + 1e-6) // (size + space)))
    if layer != "Cont" and nx > 3 and ny > 3:   # V*.b1: larger spacing in arrays over 3 x 3
        ny = 3
    sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            box(layer, x, y, x + size, y + size)


def stack(lo, hi, x0, y0, x1, y1):
    """Metals lo..hi over the box, joined by cut arrays."""
    a, b = METALS.index(lo), METALS.index(hi)
    for m in METALS[a:b + 1]:
        box(m, x0, y0, x1, y1)
    for c in CUTS[a:b]:
        cuts(c, x0, y0, x1, y1)


def label(metal, name, x0, y0, x1, y1):
    top.shapes(ly.layer(*PIN[metal])).insert(pya.DBox(x0, y0, x1, y1))
    top.shapes(ly.layer(*TEXT[metal])).insert(pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def pcell(name, x, y, rot=0, **params):
    """One kit PCell, placed with its own origin at (x, y)."""
    cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, x, y)))
    return cell


# ---- transistors ---------------------------------------------------------------------------
PITCH, FW = 0.51, 4.0      # the PCell's finger pitch and our finger width (um)


IF_NETS = ("IFP", "IFN")


def fingers(x, y, ng, net_s, net_d, net_g, trunks):
    """One multi-finger nmos (PCell origin at x, y): straps and the trunk vias of its nets.
    trunks: list of (x0, x1, net) Metal3 trunks passing over it.
    A device on an IF node (M1-M4) has that node on the odd strips, the inner (shared) ones, and
    its other net on the even strips, the two ends included: the IF node gets the smaller
    junction. Its straps are slim: one Via1 on a 0.29 um Metal1 pad per strip, a 0.5 um Metal2
    bar low in the fingers for the IF node and one high for the other net, so that each bar
    crosses the other net's strips over 0.5 um, not 1.11 um, and the IF bar lies away from the
    gate bar (lmv layout notes). M0 keeps the full straps of 1.11 um (sources even, drains odd)."""
    pcell("nmos", x, y, w=f"{ng * FW:g}u", l="0.13u", ng=str(ng))
    width = ng * PITCH + 0.30
    if net_s in IF_NETS or net_d in IF_NETS:
        inner = net_s if net_s in IF_NETS else net_d
        outer = net_d if inner == net_s else net_s
        bars = {outer: (2.96, 3.46), inner: (0.35, 0.85)}    # even strips: outer; odd: inner
        pads = {outer: (3.065, 3.355), inner: (0.455, 0.745)}
        even, odd = outer, inner
    else:
        bars = {net_s: (0.35, 1.46), net_d: (2.35, 3.46)}
        pads = bars
        even, odd = net_s, net_d
    for k in range(ng + 1):                       # Via1 on each diffusion strip
        xc = x + 0.15 + k * PITCH
        p0, p1 = pads[odd if k % 2 else even]
        box("Metal1", xc - 0.145, y + p0, xc + 0.145, y + p1)
        cuts("Via1", xc - 0.145, y + p0, xc + 0.145, y + p1)
    for b0, b1 in bars.values():                  # the two strap bars
        box("Metal2", x, y + b0, x + width, y + b1)
    g0, g1 = x + 0.34, x + 0.34 + (ng - 1) * PITCH + 0.13    # gate bar over the poly ends
    box("GatPoly", g0 - 0.1, y + FW + 0.18, g1 + 0.1, y + FW + 0.66)
    box("Metal1", g0 - 0.1, y + FW + 0.29, g1 + 0.1, y + FW + 0.55)
    box("Metal2", g0 - 0.1, y + FW + 0.29, g1 + 0.1, y + FW + 0.55)
    for k in range(ng):
        xc = x + 0.405 + k * PITCH
        box("Cont", xc - 0.08, y + FW + 0.34, xc + 0.08, y + FW + 0.50)
        if k % 2 == 0 and k < ng - 1:
            xv = xc + PITCH / 2
            box("Via1", xv - 0.095, y + FW + 0.325, xv + 0.095, y + FW + 0.515)
    for t0, t1, net in trunks:
        for n, (b0, b1) in list(bars.items()) + [(net_g, (FW + 0.29, FW + 0.55))]:
            if n == net and t1 > x and t0 < x + width:
                cuts("Via2", max(t0, x), y + b0, min(t1, x + width), y + b1)
    return width


def dummy(x, y, side, ring_x):
    """A 2-finger nmos with every terminal on VSS, at a row's end; side -1 left, +1 right."""
    pcell("nmos", x, y, w=f"{2 * FW:g}u", l="0.13u", ng="2")
    box("GatPoly", x + 0.24, y + FW + 0.18, x + 1.08, y + FW + 0.66)
    for xc in (x + 0.405, x + 0.915):
        box("Cont", xc - 0.08, y + FW + 0.34, xc + 0.08, y + FW + 0.50)
    xo = x - 0.6 if side < 0 else x + 1.62                   # outer Metal1 strap
    box("Metal1", min(xo, x + 0.24), y + FW + 0.29, max(xo + 0.3, x + 1.08), y + FW + 0.55)
    for k in range(3):
        xc = x + 0.15 + k * PITCH
        box("Metal1", xc - 0.08, y - 0.8, xc + 0.08, y)
    box("Metal1", min(xo, x), y - 0.8, max(xo + 0.3, x + 1.32), y - 0.4)
    box("Metal1", xo, y - 0.8, xo + 0.3, y + FW + 0.55)
    box("Metal1", ring_x, y - 0.8, xo, y - 0.4)             # to the ring


CX = 75.0                   # the mirror axis
HALF = 24 * PITCH + 0.30    # 12.54 um, one half device
XL = CX - 0.5 - HALF        # left column's diffusion
XR = CX + 0.5               # right column's
RING = (57.5, 45.2, 92.5, 94.78)       # the ptap ring's outer edges
RING_M1 = (RING[0] + 0.14, RING[2] - 0.14)   # inner x of its vertical Metal1 for the dummies


def slot(k, right):
    """Metal3 trunk k (0..5) of a column: x range; the right column mirrors the left one."""
    x0 = XL + 0.27 + 2.1 * k
    return (2 * CX - x0 - 1.0, 2 * CX - x0) if right else (x0, x0 + 1.0)


SWAP = {"TP": "TN", "TN": "TP", "IFP": "IFN", "IFN": "IFP", "G3": "G4", "G4": "G3", "X": "X"}
# the left column's trunks: (slot, net, y0, y1); the right column's are their mirror images
# (the gate trunks outermost, so that each IF trunk has X or a tank trunk beside it, not G3-G4)
TRUNKS_L = [(0, "G3", 60.0, 100.2), (1, "X", 57.0, 71.0), (1, "TP", 75.0, 89.6),
            (2, "IFP", 60.0, 86.0), (3, "IFN", 60.0, 86.0), (4, "X", 57.0, 71.0),
            (4, "TN", 75.0, 89.6), (5, "G4", 60.0, 92.8)]
TRUNKS = [(*slot(k, False), n, y0, y1) for k, n, y0, y1 in TRUNKS_L] + \
         [(*slot(k, True), SWAP[n], y0, y1) for k, n, y0, y1 in TRUNKS_L]
for x0, x1, n, y0, y1 in TRUNKS:
    box("Metal3", x0, y0, x1, y1)

# rows (y of the diffusion's bottom) and the halves in them: (drain, source, gate) by column
ROWS = [(60.0, ("IFN", "X", "G4"), ("IFP", "X", "G3")),     # M4b | M3b
        (66.0, ("IFP", "X", "G3"), ("IFN", "X", "G4")),     # M3a | M4a
        (75.0, ("TN", "IFN", "TP"), ("TP", "IFP", "TN")),   # M2b | M1b
        (81.0, ("TP", "IFP", "TN"), ("TN", "IFN", "TP"))]   # M1a | M2a
for y, left, right in ROWS:
    for x, (d, s, g) in ((XL, left), (XR, right)):
        fingers(x, y, 24, s, d, g, [(t0, t1, n) for t0, t1, n, t_y0, t_y1 in TRUNKS if t_y0 <= y and t_y1 >= y + FW])
    dummy(XL - 0.4 - 1.32, y, -1, RING_M1[0])
    dummy(XR + HALF + 0.4, y, +1, RING_M1[1])

# M0 under the quads: 36 fingers, its own trunks (S0 down, X up, g down)
XM0 = CX - (36 * PITCH + 0.30) / 2
M0_TRUNKS = [(XM0 + 0.2 + 2.05 * k, n) for k, n in enumerate(["S0", "X", "S0", "X", "g", "X", "S0", "X", "S0"])]
fingers(XM0, 50.0, 36, "S0", "X", "g", [(x0 + 0.1, x0 + 1.1, n) for x0, n in M0_TRUNKS])
dummy(XM0 - 0.4 - 1.32, 50.0, -1, RING_M1[0])
dummy(XM0 + 36 * PITCH + 0.30 + 0.4, 50.0, +1, RING_M1[1])
for x0, n in M0_TRUNKS:
    y0, y1 = {"S0": (43.0, 51.5), "X": (52.3, 58.0), "g": (37.0, 54.6)}[n]
    box("Metal3", x0 + 0.1, y0, x0 + 1.1, y1)

# ---- Metal4 bars joining the columns' trunks (each net's pair crosses the axis)
BARS = {"X": (57.0, 58.0), "IFP": (72.6, 73.2), "IFN": (73.8, 74.4), "TP": (87.0, 88.0),
        "TN": (88.6, 89.6), "G3": (90.2, 91.2), "G4": (91.8, 92.8)}
ENDS = {"IFP": (46.3, 110.5), "IFN": (39.5, 103.7), "TP": (45.5, None), "TN": (None, 104.5)}
for net, (y0, y1) in BARS.items():
    xs = [x for t0, t1, n, t_y0, t_y1 in TRUNKS for x in (t0, t1) if n == net and t_y0 <= y0 and t_y1 >= y1]
    if net == "X":
        xs += [x for x0, n in M0_TRUNKS if n == "X" for x in (x0 + 0.1, x0 + 1.1)]
    lo, hi = ENDS.get(net, (None, None))
    box("Metal4", lo if lo is not None else min(xs), y0, hi if hi is not None else max(xs), y1)
    for t0, t1, n, t_y0, t_y1 in TRUNKS:
        if n == net and t_y0 <= y0 and t_y1 >= y1:
            cuts("Via3", t0, y0, t1, y1)
    if net == "X":                         # M0's own, where no quad trunk lands already
        for x0, n in M0_TRUNKS:
            if n == "X" and not any(n2 == "X" and t0 < x0 + 1.1 and t1 > x0 + 0.1 for t0, t1, n2, *_ in TRUNKS):
                cuts("Via3", x0 + 0.1, y0, x0 + 1.1, y1)
for x0, n in M0_TRUNKS:                    # S0 bar under M0
    if n == "S0":
        cuts("Via3", x0 + 0.1, 43.0, x0 + 1.1, 44.0)
box("Metal4", XM0 + 0.2, 43.0, 111.0, 44.0)

# ---- ptap ring and tap rows (VSS)
x0r, y0r, x1r, y1r = RING
pcell("ptap1", x0r, y0r, w="0.78u", l=f"{y1r - y0r:.2f}u")
pcell("ptap1", x1r - 0.78, y0r, w="0.78u", l=f"{y1r - y0r:.2f}u")
for yb in (y0r, y1r - 0.78, 56.4, 71.8):
    pcell("ptap1", x0r + 1.18, yb, w=f"{x1r - x0r - 2.36:.2f}u", l="0.78u")
    box("Metal1", x0r + 0.14, yb + 0.14, x1r - 0.14, yb + 0.64)
label("Metal1", "VSS", x0r + 0.14, 60.0, x0r + 0.64, 62.0)

# ---- capacitors (cmim: MIM from the origin, Metal5 0.6 um around it, TopMetal1 0.07 um inside)
def cmim(x, y, side):
    pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")

cmim(3.6, 3.6, 44.7)       # C_b: top g, bottom G0
cmim(100.0, 25.0, 20.3)    # Cex: top g, bottom S0
cmim(3.6, 54.6, 40.8)      # CD1: top IFP, bottom IFN
cmim(105.6, 54.6, 40.8)    # CD2: top IFN, bottom IFP
cmim(17.7, 100.6, 28.3)    # CC3: top G3, bottom TP
cmim(104.0, 100.6, 28.3)   # CC4: top G4, bottom TN

# C_diff: each IF bar goes up to one top plate beside its plate and down-into the other plate
stack("Metal4", "TopMetal1", 46.3, 70.6, 48.5, 72.8)      # IFP to CD1's top (below its bar)
box("TopMetal1", 43.0, 70.6, 48.5, 72.8)
cuts("Via4", 39.7, 73.8, 44.5, 74.4)                      # IFN to CD1's bottom
stack("Metal4", "TopMetal1", 101.5, 74.2, 103.7, 76.4)    # IFN to CD2's top (above its bar)
box("TopMetal1", 101.5, 74.2, 107.0, 76.4)
cuts("Via4", 105.5, 72.6, 110.3, 73.2)                    # IFP to CD2's bottom
label("Metal4", "IFP", 50.0, 72.6, 52.0, 73.2)
label("Metal4", "IFN", 98.0, 73.8, 100.0, 74.4)

# tank nodes to the coupling MIMs' bottom plates
box("Metal4", 45.5, 87.0, 46.5, 104.0)
cuts("Via4", 45.5, 101.0, 46.5, 104.0)
box("Metal4", 103.5, 88.6, 104.5, 104.0)
cuts("Via4", 103.5, 101.0, 104.5, 104.0)
label("Metal4", "TP", 45.5, 92.0, 46.5, 94.0)
label("Metal4", "TN", 103.5, 92.0, 104.5, 94.0)

# M3-M4 gates: trunk to R3/R4's lower head, Metal3 across to a stack, TopMetal1 to the top plate
for right in (False, True):
    t0, t1 = slot(0, right)
    xr = (t0 + t1) / 2 - 0.25
    pcell("rppd", xr, 100.6, w="0.5u", l="9.5u", b="0")
    stack("Metal1", "Metal3", xr + 0.025, 100.6 - 0.505, xr + 0.475, 100.6 - 0.055)
    box("Metal3", t0, 97.0, t1, 100.6 - 0.055)
    xs = 48.0 if not right else 150.0 - 50.2
    box("Metal3", min(t0, xs), 97.0, max(t1, xs + 2.2), 98.0)
    stack("Metal3", "TopMetal1", xs, 96.4, xs + 2.2, 98.6)
    box("TopMetal1", xs, 96.4, xs + 2.2, 114.2)
    box("TopMetal1", 45.0 if not right else 99.8, 112.0, 50.2 if not right else 105.0, 114.2)
    stack("Metal1", "Metal2", xr + 0.025, 110.1 + 0.055, xr + 0.475, 110.1 + 0.505)
box("Metal2", slot(0, False)[0], 110.155, slot(0, True)[1], 110.605)
label("Metal2", "VB3", 74.0, 110.155, 76.0, 110.605)

# ---- input: C_b and Cex top plates (g) joined by a TopMetal1 bar that M0's gate trunk reaches
box("TopMetal1", 47.0, 37.0, 101.0, 39.2)
x0g = [x0 for x0, n in M0_TRUNKS if n == "g"][0]
stack("Metal3", "TopMetal1", x0g + 0.6 - 1.1, 37.0, x0g + 0.6 + 1.1, 39.2)
# R_b: VB0 below, g above through a stack and a TopMetal1 strap
pcell("rppd", 51.5, 6.0, w="1u", l="23.7u", b="0")
stack("Metal1", "TopMetal1", 50.9, 6.0 + 23.7 + 0.13, 53.1, 6.0 + 23.7 + 2.33)
box("TopMetal1", 50.9, 29.83, 53.1, 39.2)
stack("Metal1", "Metal2", 51.6, 6.0 - 0.55, 52.4, 6.0 - 0.05)
box("Metal2", 51.6, 1.0, 52.4, 5.95)
label("Metal2", "VB0", 51.6, 1.0, 52.4, 2.0)
# S0 into Cex's bottom plate; G0 on C_b's bottom plate
cuts("Via4", 101.0, 43.0, 110.5, 44.0)
label("Metal4", "S0", 95.0, 43.0, 97.0, 44.0)
label("Metal5", "G0", 3.05, 20.0, 3.5, 25.0)
# VDD: the cell draws nothing on the supply (the tank feeds come from outside); its pin is a strip
box("Metal3", 65.0, 146.0, 85.0, 147.0)
label("Metal3", "VDD", 74.0, 146.0, 76.0, 147.0)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/lmv.gds")
print("wrote build/gds/lmv.gds")
