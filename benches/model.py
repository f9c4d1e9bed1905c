#!/usr/bin/env python3
"""Model bench of ramlmv (sign-off bench 'model', a command): ramlmv/model.py's figures at one
corner from the block runs benches/model_*.sp at that corner (ramlmv/modelruns.py).

Prints every figure as `name = number`; the noise figure's terms as nf_term_<source>, each
source's added noise factor, so that F = 1 + their sum. ngspice has no periodic noise analysis:
the noise figure is an estimate from .noise at the balanced point, combined through the
commutation factor. Exits non-zero when a block run fails.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ramlmv import model as mdl          # noqa: E402
from ramlmv import modelruns as mr       # noqa: E402
from ramlmv.bench import cpu_children, env  # noqa: E402
from ramlmv.measure import MeasureError  # noqa: E402
from ramlmv.ngpipe import SimError       # noqa: E402

CODE = 64          # the bank's middle: the model bench has no trim
I_SPAN = 0.3       # the pair sweeps' tail current, +-30% about M0's
V_SPAN = 0.04      # M0's cubic fitted over VB0 +- 40 mV


# each printed figure's source, by the start of its name
SOURCES = [
    ("nf_term_vgamp_rf", "model_input .noise at f_RF, f_image and the LO's odd harmonics (the amplifier's output stage through Cf), equation 13"),
    ("nf_term_rf", "model_vg .noise at f_IF (Rf), over the transimpedance"),
    ("nf_term_vgamp", "model_vg .noise at f_IF (every amplifier device but Rf, with model_rlmv's R_LMV at its inputs), over the transimpedance"),
    ("nf_term_gate_feed", "model_input .noise at f_IF (the M3-M4 gate feed), through the switching instants"),
    ("nf_term_m12", "model_input .noise at f_IF (M1-M2), white over the pair's overlap (model_dc), flicker through the switching instants"),
    ("nf_term_m34", "model_input .noise at f_IF (M3-M4), white over the pair's overlap (model_dc), flicker through the switching instants"),
    ("nf_term_harmonics", "model_input .noise at 3 and 5 f_LO +- f_IF, equation 13 at each harmonic with the fitted tank"),
    ("nf_term", "model_input .noise at f_RF and f_image, through equation 13"),
    ("nf_dsb_db", "Friis over the terms above (an estimate: ngspice has no periodic noise analysis)"),
    ("gain_model_db", "model_input AC x equation 13 (the cell's C_par, model_tank R_T) x model_vg transimpedance (model_rlmv's R_LMV)"),
    ("pn_leeson", "Leeson: model_tank Q and loss, model_osc amplitude, model_input M1-M2 noise"),
    ("pn_push", "model_osc K_I x model_input .noise of M0's current at 1 MHz"),
    ("pn_", "Leeson and pushing, summed"),
    ("iip3", "model_dc: cubic terms of M0 and both pairs, referred to the pin by model_input AC"),
    ("i_n_m0", "model_input .noise of M0's current at 1 MHz (M0, R_b, the bias)"),
    ("k_i", "model_osc: two runs at M0 currents 2% apart"),
    ("lo_code64", "model_osc: the LO at code 64"), ("amp_v", "model_osc"), ("i_m0_osc", "model_osc"),
    ("tank_q", "model_tank AC fit"), ("r_t", "model_tank AC fit"), ("k_gate", "model_tank AC"),
    ("c_par_cell", "lmv_cpar AC (the lmv cell alone at the same bias: the IF node's capacitance to ground, less what returns through the tank nodes) and the top cell's IF wire: equation 13's C_par"),
    ("c_par", "model_node AC, common-mode injection: the assembled IF node"), ("k_c", "equation 13"),
    ("g_in", "model_input AC"), ("z_t", "model_vg AC, model_rlmv's R_LMV at its inputs"),
    ("r_lmv_eq5_a6", "equation 5 and Appendix I (A.6) at R_T: the former R_LMV, an upper bound"),
    ("r_lmv", "model_rlmv: the oscillating channel at code 64, a differential tone in series with the amplifier's inputs, Re of the IF nodes' admittance, inverted"),
    ("c_lmv", "model_rlmv: Im of the IF nodes' admittance over w, at the tone"),
    ("g_noise_tone_measured", "model_rlmv: (1 + 2 Z_f Y) / (1 + (1 + 2 Z_f Y) / A) at the tone, Z_f, Y and A from the oscillating channel"),
    ("g_noise_tone_model", "model_vg AC at model_rlmv's tone, the same equation, R_LMV from model_rlmv"),
    ("g_noise_if_model", "model_vg AC at f_IF, the same equation: the noise gain behind nf_term_vgamp"),
    ("g_noise_if_eq5_a6", "model_vg AC at f_IF, the same equation with R_LMV from equation 5 || A.6"),
    ("t_tone_measured", "model_rlmv: the tone's gain to OUTP-OUTN in the oscillating channel"),
    ("t_tone_model", "model_vg AC: the tone's gain to OUTP-OUTN, R_LMV from model_rlmv"),
    ("rlmv_", "model_rlmv: its tone, its LO, the LO amplitude at the window's end, the fit's largest residual, its time points and CPU seconds"),
    ("overlap", "model_dc pair sweeps and model_osc amplitude"),
    ("i_lmv", "model_input op, M0 at its mean current while the cell oscillates (model_rlmv)"),
    ("i_m0_bal", "model_input op at the balanced point"), ("i_", "model_node op"),
    ("osc_steps", "model_osc: time points of its two runs"),
]


def pair_sweeps(work, fig):
    """Both pairs' (I1 - I2) / 2 over their differential gate voltage and tail current."""
    log = mr.run("model_dc", work, {"vb0v": fig["vb0_v"], "vb3v": fig["v_b3_v"], "vif": fig["v_if_v"],
                                   "itail": fig["i_m0_a"]})
    m0 = mr.table(log, "@@m0", 3)
    pairs = mr.table(log, "@@pairs", 4)
    return log, m0, pairs


def split_pairs(pairs, i0):
    """The nested sweep's rows by tail current: {tail: (vd, i34, i12)}."""
    vd = pairs[:, 0]
    starts = np.flatnonzero(np.diff(vd) < 0) + 1
    blocks = np.split(pairs, starts)
    tails = i0 * np.linspace(1 - I_SPAN, 1 + I_SPAN, len(blocks))
    return {t: (b[:, 0], b[:, 1], b[:, 2]) for t, b in zip(tails, blocks)}


def noise_terms(fig, sec_in, sec_vg, roles, pairs_at, temp, amp, i_osc):
    """Each source's IF-current noise (A^2/Hz of (I_IFP - I_IFN) / 2) and the source's own, at
    the reference temperature, in both sidebands. Returns (terms, n_src)."""
    f_lo, kc = fig["f_lo"], fig["k_c"]
    tank = fig["tank"]
    t_scale = mdl.T0 / temp                      # the source resistor was simulated at temp
    rf, img = sec_in["rf"], sec_in["img"]
    terms = {}
    n_src = kc ** 2 * (rf["rrf"] + img["rrf"]) * t_scale
    for dev in rf:
        if dev in ("spectrum",) or dev.startswith("flicker:"):
            continue
        term = mr.classify_rf(dev, roles)
        if term in ("source", "switch", "gate_feed"):
            continue
        terms[term] = terms.get(term, 0.0) + kc ** 2 * (rf[dev] + img[dev])
    # odd harmonics of the LO: every RF-side source (the source's own noise there is added
    # noise), at n f_LO +- f_IF, through equation 13 at that harmonic
    h = 0.0
    for n, tags in ((3, ("h3a", "h3b")), (5, ("h5a", "h5b"))):
        kn = mdl.harmonic_current_gain(n, fig["c_par_cell_f"], mdl.tank_impedance(tank, n * f_lo), f_lo)
        for tag in tags:
            for dev, s in sec_in[tag].items():
                if dev == "spectrum" or dev.startswith("flicker:"):
                    continue
                if mr.classify_rf(dev, roles) not in ("switch", "gate_feed"):
                    h += kn ** 2 * s
    terms["harmonics"] = h
    # the switches at the IF: white over the part of the period in which a pair conducts
    # together, flicker through their switching instants; the gate feed likewise
    sif = sec_in["if"]
    for pair, role, a_p in (("m12", "m12", 2 * amp), ("m34", "m34", 2 * amp * fig["k_gate"])):
        vd, g = pairs_at[pair]
        g0 = float(np.interp(0.0, vd, g))
        w = mdl.overlap_weight(g, vd, a_p)
        s_tot = sum(s for dev, s in sif.items() if any(mr._is(dev, x) for x in roles[role]))
        s_fl = sum(s for dev, s in sif.items()
                   if dev.startswith("flicker:") and any(mr._is(dev[8:], x) for x in roles[role]))
        s_w = max(s_tot - s_fl, 0.0)
        kt = mdl.switching_instant_gain(i_osc, a_p)
        terms[f"{pair}_white"] = w * s_w
        terms[f"{pair}_flicker"] = (kt / g0) ** 2 * s_fl
        fig[f"overlap_{pair}"] = w
        if pair == "m34":
            s_gf = sum(s for dev, s in sif.items() if any(mr._is(dev, x) for x in roles["gate_feed"]))
            terms["gate_feed"] = (kt / g0) ** 2 * s_gf
    # the amplifier's input noise times its noise gain, and Rf, referred to the IF current
    zt2 = fig["z_t_ohm"] ** 2
    vg = sec_vg["if"]
    s_rf = sum(s for dev, s in vg.items() if dev.startswith(("n.xdut.xvg.xcore.xrfa", "n.xdut.xvg.xcore.xrfb")))
    s_all = vg["spectrum"]
    terms["rf"] = s_rf / zt2
    terms["vgamp"] = max(s_all - s_rf, 0.0) / zt2
    return terms, n_src


def main():
    work = env("SIGNOFF_DIR")
    env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    temp = float(env("SIGNOFF_TEMP")) + 273.15
    c0 = cpu_children()
    try:
        roles = mr.lmv_devices(netlist)
        # the LO, its amplitude and the pushing by M0's current, from the oscillator's own runs
        log_osc = mr.run("model_osc", work, {"code": CODE})
        osc = mr.values(log_osc, ["lo_mhz", "amp_v", "i_m0_ma", "k_i_mhz_per_ma", "points_1", "points_2"])
        # the trimmed LO: the oscillator runs' code 64 gives the amplitude and K_I, not the LO
        f_lo = mr.F_LO
        fig = mr.gain_blocks(work, CODE, f_lo)
        fig["f_lo"] = f_lo
        fig["vb0_v"] = mr.values(fig["log_input"], ["v_b0_v"])["v_b0_v"]
        log_dc, m0, pairs = pair_sweeps(work, fig)
        sec_in = mr.noise_sections(fig["log_input"])
        sec_vg = mr.noise_sections(fig["log_vg"])
    except (SimError, MeasureError, ValueError) as e:
        print(f"model: failed: {e}", file=sys.stderr)
        sys.exit(1)
    amp = osc["amp_v"]
    # each pair's G(vd) = d((I1 - I2) / 2) / d vd at M0's current
    blocks = split_pairs(pairs, fig["i_m0_a"])
    i_mid = min(blocks, key=lambda t: abs(t - fig["i_m0_a"]))
    vd, i34, i12 = blocks[i_mid]
    pairs_at = {"m34": (vd, np.abs(np.gradient(i34, vd))), "m12": (vd, np.abs(np.gradient(i12, vd)))}
    # the switches steer M0's mean current while oscillating
    terms, n_src = noise_terms(fig, sec_in, sec_vg, roles, pairs_at, temp, amp, osc["i_m0_ma"] * 1e-3)
    rf_terms = ("match", "m0", "r_b", "bias", "vgamp_rf", "other", "harmonics")
    f_front = 1 + sum(terms[k] for k in rf_terms if k in terms) / n_src
    # the back end (switches, gate feed, amplifier, Rf) referred through the front's gain
    g_front = n_src / (sec_in["rf"]["rrf"] + sec_in["img"]["rrf"])
    f_back = 1 + sum(v for k, v in terms.items() if k not in rf_terms) / (n_src / g_front)
    f_total = mdl.friis([f_front, f_back], [g_front])
    out = {"nf_dsb_db": 10 * np.log10(f_total), "gain_model_db": fig["gain_model_db"]}
    for k, v in terms.items():
        out[f"nf_term_{k}"] = v / n_src
    # phase noise at 1 MHz: Leeson with the passive tank's Q and the amplitude, the pair's noise
    # over the tank's as its excess factor, and the pushing by M0's current noise (D5)
    tank = fig["tank"]
    p_sig = (2 * amp) ** 2 / 2 * tank["g"]
    s_pair = sum(s for dev, s in sec_in["if"].items() if any(mr._is(dev, x) for x in roles["m12"]))
    s_pair -= sum(s for dev, s in sec_in["if"].items()
                  if dev.startswith("flicker:") and any(mr._is(dev[8:], x) for x in roles["m12"]))
    f_osc = 1 + fig["overlap_m12"] * s_pair / (4 * mdl.K_B * temp * tank["g"])
    l_lee = mdl.leeson_dbc_hz(f_lo, tank["q"], p_sig, mr.F_PUSH, f_osc, temp)
    push = sec_in["push"]
    s_i = sum(s for dev, s in push.items() if dev != "spectrum" and not dev.startswith("flicker:")
              and mr.classify_rf(dev, roles) in ("source", "match", "m0", "r_b", "bias"))
    l_push = mdl.pushing_dbc_hz(osc["k_i_mhz_per_ma"] * 1e9, s_i, mr.F_PUSH)
    out.update(pn_1mhz_dbc_hz=10 * np.log10(10 ** (l_lee / 10) + 10 ** (l_push / 10)),
               pn_leeson_dbc_hz=l_lee, pn_push_dbc_hz=l_push, pn_excess_factor=f_osc,
               i_n_m0_pa_rthz=np.sqrt(s_i) * 1e12, k_i_mhz_per_ma=osc["k_i_mhz_per_ma"])
    # IIP3: M0's cubic term at its gate, referred to the pin; each pair's cubic term in its tail
    # current over the LO period, referred to the pin through the RF current per pin volt
    a1, a3 = mdl.cubic_terms(m0[:, 0], m0[:, 1], fig["vb0_v"], V_SPAN)
    v_m0 = mdl.iip3_amplitude(a1, a3) / fig["a_gs"]
    th = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    inv2 = 1 / v_m0 ** 2
    tails = np.array(sorted(blocks)) - fig["i_m0_a"]
    for name, col, a_p in (("m34", 1, 2 * amp * fig["k_gate"]), ("m12", 2, 2 * amp)):
        h = [np.mean(np.interp(a_p * np.cos(th), blocks[t][0], blocks[t][col]) * np.cos(th)) * 2
             for t in sorted(blocks)]
        p = np.polyfit(tails, h, 3)
        if p[0] != 0:
            inv2 += 1 / (mdl.iip3_amplitude(p[2], p[0]) / fig["g_in_s"]) ** 2
    out["iip3_dbm"] = mdl.dbm_from_pin_amplitude(1 / np.sqrt(inv2))
    out["iip3_m0_dbm"] = mdl.dbm_from_pin_amplitude(v_m0)
    out.update(tank_q=tank["q"], r_t_ohm=tank["r_t"], c_par_lo_ff=fig["c_par_lo_f"] * 1e15,
               c_par_2lo_ff=fig["c_par_2lo_f"] * 1e15, c_par_cell_ff=fig["c_par_cell_f"] * 1e15, k_c_pi=fig["k_c"] * np.pi, g_in_ms=fig["g_in_s"] * 1e3,
               z_t_ohm=fig["z_t_ohm"], r_lmv_ohm=fig["r_lmv_ohm"], r_lmv_eq5_a6_ohm=fig["r_lmv_eq5_a6_ohm"],
               c_lmv_pf=fig["c_lmv_f"] * 1e12, g_noise_tone_measured=fig["g_noise_tone_measured"],
               g_noise_tone_model=fig["g_noise_tone_model"], g_noise_if_model=fig["g_noise_if_model"],
               g_noise_if_eq5_a6=fig["g_noise_if_eq5_a6"], t_tone_measured=fig["t_tone_measured"],
               t_tone_model=fig["t_tone_model"], rlmv_tone_mhz=fig["rlmv_tone_hz"] / 1e6,
               rlmv_lo_mhz=fig["rlmv_lo_hz"] / 1e6, rlmv_amp_v=fig["rlmv_amp_v"], rlmv_resid=fig["rlmv_resid"],
               rlmv_points=fig["rlmv_points"], rlmv_cpu_s=fig["rlmv_cpu_s"], k_gate=fig["k_gate"],
               lo_code64_mhz=osc["lo_mhz"], amp_v=amp, i_m0_osc_ma=osc["i_m0_ma"],
               overlap_m12=fig["overlap_m12"], overlap_m34=fig["overlap_m34"],
               i_lmv_ma=fig["i_m0_a"] * 1e3, i_m0_bal_ma=fig["i_m0_bal_a"] * 1e3, i_vgamp_ma=fig["i_vgamp_a"] * 1e3,
               i_bias_ma=(fig["i_total_a"] - fig["i_m0_bal_a"] - fig["i_vgamp_a"]) * 1e3,
               osc_steps=osc["points_1"] + osc["points_2"], cpu_s=cpu_children() - c0)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    for k, v in out.items():
        src = next((d for p, d in SOURCES if k.startswith(p)), "the model bench")
        print(f"model: {k:24s} {v:12.6g}  {src}", file=sys.stderr)


if __name__ == "__main__":
    main()
