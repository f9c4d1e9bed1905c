"""The model's block runs: each deck benches/model_*.sp at the corner, through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST, one ngspice process and one thread each, and what they print.

Shared by the model bench (benches/model.py) and the channel bench's model agreement; nothing is
cached between benches.
"""
import os
import re
import subprocess

import numpy as np
from scipy import linalg

from ramlmv import measure as ms
from ramlmv import model as mdl
from ramlmv import raw
from ramlmv.ngpipe import ERRORS, SimError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_RF = 1575.42e6
F_LO = 1571.00e6
F_PUSH = 1e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# model_rlmv: a differential tone in series with the amplifier's inputs of the oscillating
# channel, one tone period fitted from RLMV_T0 after the operating point (the LO is up 12-14 ns
# after it, model_osc). At 40 MHz, R_LMV reads 1.0% under its value at the 4.42 MHz IF at tt, in
# 13% of the time points (design notes, model 8).
RLMV_TONE = 40e6
RLMV_VT = 2e-3            # differential peak; 8 mV moves R_LMV by 0.07%
RLMV_T0 = 30e-9
RLMV_HARMONICS = 25       # the IF nodes carry the LO's odd harmonics to about the 21st
RLMV_SIDEBANDS = 3        # the tone commutated: k f_LO +- f_t
RLMV_RESID = 0.3          # largest residual rms of a fit, over its tone's amplitude
RLMV_DT = 2e-12           # the fit's grid (the run's step ceiling is 8 ps)


def top_split():
    """cells/ramlmv.sp's top cell as `ramlmv_if`, its amplifier's inputs on ports of their own
    (VGP, VGN after the cell's, with IFP and IFN), so that a model deck can put its test sources
    between the lmv cell's IF nodes and the amplifier. Every other line is the top cell's own."""
    with open(os.path.join(ROOT, "cells", "ramlmv.sp")) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+ramlmv\b(.*?)$(.*?)^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not m:
        raise SimError("cells/ramlmv.sp holds no ramlmv cell")
    body, n = re.subn(r"^(XVG\s+)IFP\s+IFN\b", r"\1VGP VGN", m.group(2), flags=re.M | re.I)
    if n != 1:
        raise SimError("cells/ramlmv.sp: no amplifier XVG on IFP IFN")
    inc = "".join(f".include {os.path.join(ROOT, 'cells', k)}\n"
                  for k in re.findall(r"^\.include\s+(\S+)", text[:m.start()], re.M | re.I))
    return (f"* cells/ramlmv.sp, its amplifier's inputs on ports VGP, VGN\n{inc}"
            f".subckt ramlmv_if{m.group(1)} IFP IFN VGP VGN\n{body.lstrip(chr(10))}.ends ramlmv_if\n")


def deck(name, params=None):
    """benches/NAME.sp with the header, the netlist and the project's folder filled in, the top
    cell split at the amplifier's inputs where it names $RAMLMV_IF (top_split), and each named
    .param or .csparam value replaced."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as f:
        text = f.read()
    if "$SIGNOFF_HEADER" not in text:
        # a sign-off deck, which signoff feeds itself: the corner and the cells after its title
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n{rest}"
    text = (text.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
                .replace("$ROOT", ROOT))
    if "$RAMLMV_IF" in text:
        text = text.replace("$RAMLMV_IF", top_split())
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
    res = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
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


def _tone_design(t, f_t, f_lo, harmonics, sidebands):
    tc = 0.5 * (t[0] + t[-1])
    fs = [f_t] + [h * f_lo for h in range(1, harmonics + 1)]
    fs += [k * f_lo + s * f_t for k in range(1, sidebands + 1) for s in (1, -1)]
    cols = [np.ones_like(t), (t - tc) / (t[-1] - t[0])]
    for f in fs:
        cols += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    return np.column_stack(cols)


def tone_phasors(t, sig, f_t, f_lo, t0, t1, harmonics=RLMV_HARMONICS, sidebands=RLMV_SIDEBANDS,
                 dt=RLMV_DT, resid_max=RLMV_RESID):
    """Each signal's phasor at the tone f_t (complex a - j b for a cos + b sin) over t0-t1, by least
    squares beside a DC, a drift, the LO's harmonics up to `harmonics` and the tone's sidebands
    k f_LO +- f_t up to k = `sidebands`, f_LO from the tank's zero crossings (refining it moved
    R_LMV by 1e-7 at tt). Returns (phasors, residual rms over each tone's amplitude). A window
    shorter than one tone period, a signal that is missing samples or not finite, or one whose
    residual exceeds resid_max of its tone's amplitude raises MeasureError."""
    t = np.asarray(t, float)
    if t1 - t0 < 1.0 / f_t * (1 - 1e-9):
        raise ms.MeasureError(f"tone window {(t1 - t0) * 1e9:.1f} ns is under one period of {f_t / 1e6:.3g} MHz")
    names, cols = list(sig), []
    for name in names:
        y = np.asarray(sig[name], float)
        if y.shape != t.shape or not np.all(np.isfinite(y)):
            raise ms.MeasureError(f"signal {name} is missing samples or not finite")
        tu, yu = ms.window(t, y, t0, t1, dt)
        cols.append(yu)
    y = np.column_stack(cols)
    a = _tone_design(tu, f_t, f_lo, harmonics, sidebands)
    c, *_ = linalg.lstsq(a, y, lapack_driver="gelsy", check_finite=False)
    r = np.sqrt(np.mean((y - a @ c) ** 2, axis=0))
    ph, rel = {}, {}
    for k, name in enumerate(names):
        ph[name] = complex(c[2, k], -c[3, k])
        rel[name] = float(r[k]) / abs(ph[name]) if ph[name] != 0 else np.inf
        if rel[name] > resid_max:
            raise ms.MeasureError(f"tone fit of {name}: residual {rel[name]:.2f} of the tone's amplitude, "
                                  f"over {resid_max}")
    return ph, rel


def r_lmv_signals(path):
    """model_rlmv's raw file: the time, the LO's tank nodes and the four differential signals of
    the tone (model.if_port). A missing vector raises MeasureError."""
    try:
        p = raw.read(path)[-1]
        v = {n: p[n].real for n in ("v(lop)", "v(lon)", "v(ifp)", "v(ifn)", "v(vgp)", "v(vgn)",
                                    "v(outp)", "v(outn)", "i(vtp)", "i(vtn)")}
    except (OSError, KeyError, raw.RawError) as e:
        raise ms.MeasureError(f"model_rlmv: no traces in {path}: {e}")
    sig = {"v_ifd": v["v(ifp)"] - v["v(ifn)"], "x": v["v(vgp)"] - v["v(vgn)"],
           "v_od": v["v(outp)"] - v["v(outn)"], "i_d": 0.5 * (v["i(vtp)"] - v["i(vtn)"])}
    return p.scale.real, v["v(lop)"], v["v(lon)"], sig


def r_lmv_measure(t, lop, lon, sig, f_t, t0, t1, v_t=RLMV_VT):
    """R_LMV and the loop around it from model_rlmv's traces over t0-t1: the LO and its amplitude
    (each side at least 0.3 V over the window's last 5 ns, or MeasureError), each signal's phasor
    at f_t (tone_phasors), the tone itself within 2% of v_t, then model.if_port."""
    f_lo, _, _ = ms.lo_frequency(t, lop, lon, t0, t1)
    _, a_p, a_n = ms.lo_frequency(t, lop, lon, t1 - 5e-9, t1)
    ph, rel = tone_phasors(t, sig, f_t, f_lo, t0, t1)
    tone = abs(ph["x"] - ph["v_ifd"])
    if abs(tone / v_t - 1) > 0.02:
        raise ms.MeasureError(f"the tone reads {tone * 1e3:.4g} mV across the sources, not {v_t * 1e3:.4g} mV")
    try:
        port = mdl.if_port(ph["v_ifd"], ph["x"], ph["v_od"], ph["i_d"])
    except ValueError as e:
        raise ms.MeasureError(str(e))
    port.update(f_lo=f_lo, amp_end=min(a_p, a_n), resid=max(rel.values()),
                c_lmv=port["b"] / (2 * np.pi * f_t))
    return port


def mean_current(path, name, r_ohm, t0, t1, dt=RLMV_DT):
    """The mean over t0-t1 of the voltage `name` of a raw file on a resistance r_ohm, over it: the
    current through that resistance. A missing or non-finite trace, a window with no samples or a
    resistance that is not positive raises MeasureError."""
    if not r_ohm > 0:
        raise ms.MeasureError(f"no positive resistance for {name}: {r_ohm}")
    try:
        p = raw.read(path)[-1]
        t, v = p.scale.real, p[name].real
    except (OSError, KeyError, raw.RawError) as e:
        raise ms.MeasureError(f"no {name} in {path}: {e}")
    if not np.all(np.isfinite(v)) or t[0] > t0 or t[-1] < t1:
        raise ms.MeasureError(f"{name} in {path} is not finite or does not span {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
    _, vu = ms.window(t, v, t0, t1, dt)
    return float(np.mean(vu)) / r_ohm


def r_lmv_run(work, code, f_t=RLMV_TONE, t0=RLMV_T0):
    """model_rlmv at a code: the cell's IF port while it commutates (r_lmv_measure) over one tone
    period from t0, M0's mean current there (i_m0, from lsrc's series resistance), with the run's
    time points and CPU seconds (points, cpu_s)."""
    t1 = t0 + 1.0 / f_t
    c0 = os.times()
    log = run("model_rlmv", work, {"code": code, "vt": RLMV_VT, "ft": f_t, "tend": t1 + 0.5e-9})
    c1 = os.times()
    rawf = os.path.join(work, "model_rlmv.raw")
    port = r_lmv_measure(*r_lmv_signals(rawf), f_t, t0, t1)
    v = values(log, ["points_rlmv", "r_ls_ohm"])
    port.update(points=v["points_rlmv"], f_t=f_t, i_m0=mean_current(rawf, "v(xdut.xls.m)", v["r_ls_ohm"], t0, t1),
                cpu_s=c1.children_user + c1.children_system - c0.children_user - c0.children_system)
    return port


def vg_tone(log, tag):
    """model_vg's phasors of its tone run `tag` (if: at f_IF, t: at the model_rlmv tone), as
    model.if_port takes them."""
    names = [f"tone {tag} {q} {p}" for q in ("v_ifd", "x", "v_od", "i_d") for p in ("re", "im")]
    v = values(log, names)
    ph = {q: complex(v[f"tone {tag} {q} re"], v[f"tone {tag} {q} im"]) for q in ("v_ifd", "x", "v_od", "i_d")}
    return mdl.if_port(ph["v_ifd"], ph["x"], ph["v_od"], ph["i_d"])


def gain_blocks(work, code, f_lo=F_LO):
    """The runs that the conversion gain rests on, and the gain: M0's stage at its oscillating mean
    current (RF current per pin volt), the assembled IF node (C_par at f_LO and 2 f_LO), the passive tank (R_T), the cell's IF
    output resistance while it commutates at `code` (model_rlmv), the amplifier with it at its
    inputs (z_t). Returns a dict of every figure, the logs of the input and amplifier runs under
    'log_input' and 'log_vg'."""
    # the cell commutating at this code first: its IF port and M0's mean current, at which M0's
    # stage then runs (model_input)
    rl = r_lmv_run(work, code)
    log_in = run("model_input", work, {"flo": f_lo, "im0osc": rl["i_m0"]})
    fig = values(log_in, ["i_m0_a", "i_m0_bal_a", "gm1_s", "gm3_s", "gm0_s", "v_if_v", "v_x_v", "v_b3_v",
                          "v_b0_v", "g_in_s", "a_gs", "zin_re_ohm", "zin_im_ohm"])
    log_node = run("model_node", work, {"flo": f_lo, "code": code})
    fig.update(values(log_node, ["i_total_a", "i_vgamp_a", "c_par_lo_f", "c_par_2lo_f"]))
    # equation 13's C_par: the cell's side of the IF node to ground (lmv_cpar at the same bias, the
    # IF node's capacitance less what returns through the tank nodes) and the top cell's wire to
    # the amplifier (design notes, model 10)
    log_cell = run("lmv_cpar", work, {"vb0v": fig["v_b0_v"], "vb3v": fig["v_b3_v"]})
    fig["c_par_cell_f"] = values(log_cell, ["c_par_shunt_ifp_ff"])["c_par_shunt_ifp_ff"] * 1e-15 + if_wire()
    log_tank = run("model_tank", work, {"code": code, "vb3v": fig["v_b3_v"]})
    t = table(log_tank, "@@table", 5)
    tank = mdl.tank_fit(t[:, 0], t[:, 1] + 1j * t[:, 2])
    fig.update(tank_f0_hz=tank["f0"], tank_q=tank["q"], r_t_ohm=tank["r_t"], tank_g_s=tank["g"],
               tank_c_f=tank["c"], tank_l_h=tank["l"],
               k_gate=float(np.interp(f_lo, t[:, 0], t[:, 3])))
    fig["k_c"] = mdl.current_gain(fig["c_par_cell_f"], tank["r_t"], f_lo)
    # the cell's IF output resistance: measured while it commutates, at this code; the LMV cell
    # paper's equation 5 in parallel with A.6 at R_T (an upper bound, Appendix I) beside it
    fig["r_x5_ohm"] = mdl.r_x_switching(tank["r_t"])
    fig["r_xa6_ohm"] = mdl.r_x_switched_cap(fig["c_par_2lo_f"], tank["r_t"], f_lo)
    fig["r_lmv_eq5_a6_ohm"] = mdl.parallel(fig["r_x5_ohm"], fig["r_xa6_ohm"])
    fig.update(i_m0_osc_a=rl["i_m0"], r_lmv_ohm=rl["r_lmv"], c_lmv_f=rl["c_lmv"], rlmv_lo_hz=rl["f_lo"], rlmv_amp_v=rl["amp_end"],
               rlmv_resid=rl["resid"], rlmv_points=rl["points"], rlmv_cpu_s=rl["cpu_s"], rlmv_tone_hz=rl["f_t"])
    # z_t at the IF where this LO converts: the amplifier's loop gain falls as 1 / f there, so its
    # input node (the error voltage) and z_t move with the IF (design notes, model 12)
    fig["f_if_hz"] = abs(F_RF - f_lo)
    log_vg = run("model_vg", work, {"vif": fig["v_if_v"], "rlmv": fig["r_lmv_ohm"], "ft": rl["f_t"],
                                    "fif": fig["f_if_hz"]})
    fig.update(values(log_vg, ["z_t_ohm"]))
    # the noise gain of the amplifier's input noise: in the oscillating channel and in model_vg
    # at the tone, and model_vg's at f_IF, with the measured R_LMV and with equation 5 || A.6
    vg_t, vg_if = vg_tone(log_vg, "t"), vg_tone(log_vg, "if")
    fig["g_noise_tone_measured"] = mdl.noise_gain(rl["z_f"], rl["y"], rl["a"])
    fig["g_noise_tone_model"] = mdl.noise_gain(vg_t["z_f"], vg_t["y"], vg_t["a"])
    fig["t_tone_measured"], fig["t_tone_model"] = abs(rl["t"]), abs(vg_t["t"])
    fig["g_noise_if_model"] = mdl.noise_gain(vg_if["z_f"], vg_if["y"], vg_if["a"])
    y_eq = 1.0 / fig["r_lmv_eq5_a6_ohm"] + 1j * vg_if["y"].imag
    fig["g_noise_if_eq5_a6"] = mdl.noise_gain(vg_if["z_f"], y_eq, vg_if["a"])
    fig["gain_model_db"] = mdl.conversion_gain_db(fig["g_in_s"], fig["k_c"], fig["z_t_ohm"])
    fig["tank"] = tank
    fig["log_input"], fig["log_vg"] = log_in, log_vg
    return fig
