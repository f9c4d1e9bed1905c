"""The model's block runs: each deck benches/model_*.sp at the corner, through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST, one ngspice process and one thread each, and what they print.

Shared by the model bench (benches/model.py) and the channel bench's model agreement; nothing is
cached between benches.
"""
import os
import re
import subprocess

import numpy as np

from ramlmv import model as mdl
from ramlmv.ngpipe import ERRORS, SimError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_RF = 1575.42e6
F_LO = 1571.00e6
F_PUSH = 1e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def deck(name, params=None):
    """benches/NAME.sp with the header, the netlist and the project's folder filled in, and each
    named .param or .csparam value replaced."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as f:
        text = f.read()
    if "$SIGNOFF_HEADER" not in text:
        # a sign-off deck, which signoff feeds itself: the corner and the cells after its title
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n{rest}"
    text = (text.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
                .replace("$ROOT", ROOT))
    for key, val in (params or {}).items():
        pat = re.compile(rf"^(\.(?:cs)?param\b.*?\b{key}=)(\S+)", re.M | re.I)
        if not pat.search(text):
            raise SimError(f"{name}: no parameter {key} to set")
        text = pat.sub(lambda m: m.group(1) + f"{val:.10g}", text)
    return text


def run(name, work, params=None):
    """Run one block deck in `work`; its log. An ngspice error, a non-zero exit or a missing
    end marker raises SimError."""
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck(name, params))
    res = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True, timeout=900)
    log = res.stdout + res.stderr
    with open(os.path.join(work, f"{name}.log"), "w") as f:
        f.write(log)
    if res.returncode != 0 or ERRORS.search(log) or re.search(r"no such variable|invalid", log):
        bad = "; ".join(m.group(0).strip() for m in ERRORS.finditer(log))[:300]
        raise SimError(f"{name}: ngspice failed (exit {res.returncode}) {bad}; see {work}/{name}.log")
    return log


def values(log, names):
    """The `name = number` lines of a log for the given names; a missing one raises SimError."""
    out = {}
    for n in names:
        m = re.findall(rf"^{re.escape(n)} = ({NUMBER})\s*$", log, re.M)
        if not m:
            raise SimError(f"the block run printed no {n}")
        out[n] = float(m[-1])
    return out


_SUB = re.compile(r"_(flicker|idid|igig|igs|igd|ibd|ibs|rgate|rdrain|rsource|rbulk|rjund|rjuns|rwell|"
                  r"ididedge|thermal|1overf)$|(body|end \d) .*noise$")


def noise_sections(log):
    """Each `@@noise TAG` section's device noise (a section runs to the next `@@` line):
    TAG -> {device: PSD}, PSD the square of the density that ngspice prints (V^2/Hz at the
    deck's output); 'flicker:DEVICE' holds a MOS's flicker part. A section with no total raises
    SimError."""
    out, cur, tag = {}, {}, None

    def close():
        if tag is not None:
            if "spectrum" not in cur:
                raise SimError(f"noise section {tag} has no total")
            out[tag] = cur

    for line in log.splitlines():
        if line.startswith("@@"):
            close()
            m = re.match(r"^@@noise (\w+)", line)
            tag, cur = (m.group(1) if m else None), {}
            continue
        m = re.match(rf"^(onoise_\S+(?: \S+)*?) = ({NUMBER})\s*$", line)
        if m and tag is not None:
            name, val = m.group(1), float(m.group(2)) ** 2
            if name.endswith("_flicker"):
                dev = name[len("onoise_"):-len("_flicker")]
                cur[f"flicker:{dev}"] = max(cur.get(f"flicker:{dev}", 0.0), val)
            elif not _SUB.search(name):
                cur[name[len("onoise_"):]] = val
    close()
    return out


def table(log, marker, ncol):
    """Rows of numbers printed after `marker` (ngspice's print: index, scale, vectors...)."""
    i = log.find(marker)
    if i < 0:
        raise SimError(f"the block run printed no {marker}")
    rows = []
    for line in log[i:].splitlines()[1:]:
        if line.startswith("@@"):
            break
        parts = line.split()
        if len(parts) == ncol and re.fullmatch(r"\d+", parts[0]):
            rows.append([float(p) for p in parts[1:]])
    if not rows:
        raise SimError(f"no rows after {marker}")
    return np.array(rows)


def lmv_devices(netlist):
    """The lmv cell's devices by role, read from the netlist that the runs simulate (extracted
    names differ from the schematic's): {'m0', 'm12', 'm34', 'r_b', 'gate_feed', 'mim'} -> names
    (lower case, as ngspice prints them)."""
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+lmv\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SimError(f"{netlist} holds no lmv cell")
    roles = {k: [] for k in ("m0", "m12", "m34", "r_b", "gate_feed", "mim")}
    for line in m.group(0).lower().splitlines():
        p = line.split()
        if not p or not p[0].startswith("x"):
            continue
        if "sg13_lv_nmos" in p:
            gate = p[2]
            role = "m0" if gate == "g" else "m34" if gate in ("g3", "g4") else "m12" if gate in ("tp", "tn") else None
            if role:
                roles[role].append(p[0])
        elif "rppd" in p:
            nets = set(p[1:3])
            if nets == {"g", "vb0"}:
                roles["r_b"].append(p[0])
            elif nets & {"g3", "g4"}:
                roles["gate_feed"].append(p[0])
        elif "cap_cmim" in p:
            roles["mim"].append(p[0])
    for k in ("m0", "m12", "m34", "r_b", "gate_feed"):
        if not roles[k]:
            raise SimError(f"no {k} found in the lmv cell of {netlist}")
    return roles


def _is(dev, inst):
    """Does a noise name (n.xdut.xlmv.xm_s0_g_x.nsg13_lv_nmos, r.xdut.xlmv.xc0.r1,
    n.xdut.xlmv.x143.nr1) belong to instance `inst` of the top cell's lmv cell?"""
    return re.match(rf"^[nr]\.xdut\.xlmv\.{re.escape(inst)}(\.|$)", dev) is not None


def classify_rf(dev, roles):
    """Which model term a device's RF noise belongs to."""
    if dev == "rrf":
        return "source"
    if dev in ("r.xdut.xlg.r1", "r.xdut.xls.r1"):
        return "match"
    for role, term in (("m0", "m0"), ("r_b", "r_b"), ("m12", "switch"), ("m34", "switch"),
                       ("gate_feed", "gate_feed"), ("mim", "match")):
        if any(_is(dev, inst) for inst in roles[role]):
            return term
    if re.match(r"^[nr]\.xdut\.x(bias|su)\.", dev):
        return "bias"
    if re.match(r"^[nr]\.xdut\.xvg\.", dev):
        # the amplifier's output stage near the LO and its harmonics, through Cf into the IF
        # nodes, commutated with the signal; the run shorts the IF nodes, so an upper bound
        return "vgamp_rf"
    return "other"


def if_wire():
    """The top cell's estimated wire load on IFP (cells/ramlmv.sp, XWIP), in farads."""
    with open(os.path.join(ROOT, "cells", "ramlmv.sp")) as f:
        m = re.search(r"^XWIP\s+IFP\s+VSS\s+cparasitic\s+c=([\d.]+)f\b", f.read(), re.M | re.I)
    if not m:
        raise SimError("cells/ramlmv.sp has no XWIP wire estimate on IFP")
    return float(m.group(1)) * 1e-15


def gain_blocks(work, code, f_lo=F_LO):
    """The runs that the conversion gain rests on, and the gain: M0's stage (RF current per pin
    volt), the assembled IF node (C_par at f_LO and 2 f_LO), the passive tank (R_T), the
    amplifier with the cell's output resistance at its inputs (z_t). Returns a dict of every
    figure, the logs of the input and amplifier runs under 'log_input' and 'log_vg'."""
    log_in = run("model_input", work, {"flo": f_lo})
    fig = values(log_in, ["i_m0_a", "gm1_s", "gm3_s", "gm0_s", "v_if_v", "v_x_v", "v_b3_v", "v_b0_v",
                          "g_in_s", "a_gs", "zin_re_ohm", "zin_im_ohm"])
    log_node = run("model_node", work, {"flo": f_lo, "code": code})
    fig.update(values(log_node, ["i_total_a", "i_vgamp_a", "c_par_lo_f", "c_par_2lo_f"]))
    # the cell's side of the IF node: the lmv cell alone at the same bias (the sign-off deck of
    # its own row) and the top cell's wire to the amplifier
    log_cell = run("lmv_cpar", work, {"vb0v": fig["v_b0_v"], "vb3v": fig["v_b3_v"]})
    fig["c_par_cell_f"] = values(log_cell, ["c_par_ifp_ff"])["c_par_ifp_ff"] * 1e-15 + if_wire()
    log_tank = run("model_tank", work, {"code": code, "vb3v": fig["v_b3_v"]})
    t = table(log_tank, "@@table", 5)
    tank = mdl.tank_fit(t[:, 0], t[:, 1] + 1j * t[:, 2])
    fig.update(tank_f0_hz=tank["f0"], tank_q=tank["q"], r_t_ohm=tank["r_t"], tank_g_s=tank["g"],
               tank_c_f=tank["c"], tank_l_h=tank["l"],
               k_gate=float(np.interp(f_lo, t[:, 0], t[:, 3])))
    fig["k_c"] = mdl.current_gain(fig["c_par_cell_f"], tank["r_t"], f_lo)
    fig["r_x5_ohm"] = mdl.r_x_switching(tank["r_t"])
    fig["r_xa6_ohm"] = mdl.r_x_switched_cap(fig["c_par_2lo_f"], tank["r_t"], f_lo)
    fig["r_lmv_ohm"] = mdl.parallel(fig["r_x5_ohm"], fig["r_xa6_ohm"])
    log_vg = run("model_vg", work, {"vif": fig["v_if_v"], "rlmv": fig["r_lmv_ohm"]})
    fig.update(values(log_vg, ["z_t_ohm"]))
    fig["gain_model_db"] = mdl.conversion_gain_db(fig["g_in_s"], fig["k_c"], fig["z_t_ohm"])
    fig["tank"] = tank
    fig["log_input"], fig["log_vg"] = log_in, log_vg
    return fig
