#!/usr/bin/env python3
"""Whole-channel bench of ramlmv (sign-off bench 'channel', a command): the trim, then the long
run at the code that it writes, then the model's gain from its own block runs at the same corner,
sample, code and LO (gain_model_error_db). `--trim-only --corner C` is `make trim`. Exits non-zero
when a simulation or a measurement fails.
"""
import os
import sys
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ramlmv import measure as m          # noqa: E402
from ramlmv import model                 # noqa: E402
from ramlmv import modelruns             # noqa: E402
from ramlmv import raw                   # noqa: E402
from ramlmv.bench import (DEVICE_NODES, FAR, SAVES, T_RAMP, Z0, alter_codes, cpu_children,  # noqa: E402
                          device_voltages, env, read_raw, resume, tran, write_deck)
from ramlmv.ngpipe import NgPipe, SimError  # noqa: E402

OSC_BUDGET = 300e-9      # osc_settle row
IF_SETTLE = 100e-9       # after the oscillation settles (specification)
TONE_DBM = -70.0         # available power of the RF source
DT = 10e-12              # uniform grid for the fits
# The trim's first code: the bank's middle. Its IF and the second code's (which aims SECOND_BELOW
# under 1571 MHz, low side, IF about 12 MHz) must lie under the amplifier's IF pole (Rf Cf, 20-30
# MHz) to be found, and each IF window must hold at least one period of the band searched, with
# the LO's and the IF nodes' re-settling after a code switch a small part of it: TRIM_WIN =
# 200 ns (100 ns windows found no IF, at 10 to 23 MHz: design notes, channel 7).
CODE_FIRST = 64
SECOND_BELOW = 8e6
# Settled LO: the start-up carries the LO for about 200 ns after the ramp (M0's gate network,
# R_b into C_b + Cgs + Cex, 24 ns, sets M0's current, the amplitude and so the LO). Each run goes
# on in steps of EXTEND until the LO over the last TRIM_WINDOWS windows of LO_SUB spreads at most
# LO_HALVES, at most SETTLE_TRIES times; two windows were fooled at the bottom of a dip, where the
# LO turned and rose 2.3 MHz more (design notes, channel 10). The -70 dBm tone pulls the LO at the
# IF rate by tens of kHz (design notes, channel 1), so LO_HALVES is 100 kHz, not the tank bench's
# 20 kHz.
FIRST_MIN = 150e-9       # from the ramp's end: the earliest the oscillation has grown (osc_settle)
LO_SUB = 20e-9           # the LO is compared between consecutive windows of LO_SUB
LO_WIN = 2 * LO_SUB      # the window of a settled LO's reading
TRIM_WINDOWS = 3
LO_HALVES = 100e3
EXTEND = 20e-9
SETTLE_TRIES = 20        # up to 380 ns past FIRST_MIN
# The long run's fit needs the LO still over the whole IF period: four windows (80 ns) within
# LONG_SPREAD. Two windows within 100 kHz were fooled where the LO paused before its last rise
# (tt, sample 2: 1571.61 MHz at 250-290 ns, then up to 1572.10 MHz by 450 ns, and the fit's
# residual reached 11% of the IF).
LONG_WINDOWS = 4
LONG_SPREAD = 60e3
# trim windows: LO and IF at the first two codes over TRIM_WIN (above), the second after a switch held first for 5
# time constants of the slowest node that moves the LO (the lmv cell's M3-M4 gate feed, 7 ns,
# and the bank's nodes, at most 8 ns); the solved code's LO over TRIM_CHECK
TRIM_SETTLE = 40e-9
TRIM_WIN = 200e-9
TRIM_CHECK = 60e-9
# the amplifier's input-pair tail (vgamp stays a schematic: its device is probed by name), R3
TAIL_DEV = "@n.xdut.xvg.xcore.xmt.nsg13_lv_nmos"
TAIL = [f"{TAIL_DEV}[vds]", f"{TAIL_DEV}[vdss]"]


IF_TOP = 80e6            # the IF search's top: the amplifier's IF pole (Rf Cf) is 20-30 MHz


def if_freq(t, v, t0, t1, f_lo, band=1.5e6):
    """IF of the differential output between t0 and t1, searched within `band` of |RF - LO|
    (LO from the zero crossings); None if the window holds no period of the band's lowest
    frequency, or if the band lies above IF_TOP (the trim then has the zero-crossing side of
    that code alone). A tone found at the edge of the band, i.e. no IF where the LO puts it,
    raises MeasureError."""
    tu, y = m.window(t, v, t0, t1, 200e-12)
    expect = abs(m.F_RF - f_lo)
    if expect - band < 1.0 / (t1 - t0) or expect - band >= IF_TOP:
        # the window holds no period of the band's lower part: a tone near there cannot be told
        # from the settling baseline (at tt a 5.4 MHz IF in 200 ns fitted to the band's edge)
        return None
    return m.tone_freq(tu, y, expect - band, min(IF_TOP, expect + band))


def lo_spread(t, v, t_end, n, sub=LO_SUB):
    """Largest minus smallest LO over the n windows of `sub` that end at t_end."""
    f = [m.lo_frequency(t, v["v(lop)"], v["v(lon)"], t_end - (k + 1) * sub, t_end - k * sub)[0]
         for k in range(n)]
    return max(f) - min(f)


def settle_lo(ng, rawf, t_first, n=2, tol=LO_HALVES, tries=SETTLE_TRIES):
    """Run to t_first, then on in steps of EXTEND until the LO in the last n windows of LO_SUB
    spreads at most `tol` (at most `tries` runs); the time reached. The LO's traces and the
    channel's saved nodes are left in rawf. A dead oscillator, or one not settled by then,
    raises MeasureError."""
    t_end, last = t_first, None
    for k in range(tries):
        if k == 0:
            tran(ng, t_end)
        else:
            resume(ng, t_end)
        ng.cmd(f"write {rawf} " + " ".join(SAVES))
        t, v = read_raw(rawf)
        try:
            spread = lo_spread(t, v, t_end, n)
            if spread <= tol:
                return t_end
            last = f"the LO spread {spread / 1e3:.0f} kHz over {n} windows of {LO_SUB * 1e9:.0f} ns"
        except m.MeasureError as e:
            last = e
        t_end += EXTEND
    raise m.MeasureError(f"the LO had not settled {(t_end - EXTEND - T_RAMP) * 1e9:.0f} ns after the ramp: {last}")


def trim(work, vdd):
    """The trim in one run after a single start-up: LO and IF at CODE_FIRST once the LO has
    settled, then at a second code chosen from them, the side check, the 1/f^2 solve, and a
    check at the solved code."""
    deck = os.path.join(work, "trim.sp")
    # the code pins hold CODE_FIRST until the codes are altered in, with their switching times
    write_deck(deck, vdd, [CODE_FIRST] * 3, [FAR, FAR + 1e-6], tone_dbm=TONE_DBM)
    codes, times = [CODE_FIRST], []

    def lo(t, v, t0, t1):
        # no halves test here: the RF tone pulls the LO at the IF rate (tens of kHz), and a
        # window of one or two IF periods averages that out; the tank bench has the test (R6)
        return m.lo_frequency(t, v["v(lop)"], v["v(lon)"], t0, t1)[0]

    def switch_and_hold(ng, code, t_now, window, name):
        """Switch to `code` 1 ns after t_now, hold TRIM_SETTLE plus `window`; the traces."""
        codes.append(code)
        times.append(t_now + 1e-9)
        levels = codes + [code] * (3 - len(codes))
        park = [FAR + k * 1e-6 for k in range(2 - len(times))]
        alter_codes(ng, levels, times + park, vdd)
        t_end = times[-1] + TRIM_SETTLE + window
        resume(ng, t_end)
        ng.cmd(f"write {work}/{name}.raw " + " ".join(SAVES))
        t, v = read_raw(os.path.join(work, f"{name}.raw"))
        return t_end, t, v

    with NgPipe(deck, work, os.path.join(work, "trim.log")) as ng:
        t_lo = settle_lo(ng, os.path.join(work, "trim1.raw"), T_RAMP + FIRST_MIN, n=TRIM_WINDOWS)
        # the first code's IF over TRIM_WIN from the LO's settled window on (before it, the
        # start-up sweeps the IF across the band and smears the fit)
        t1 = t_lo - LO_WIN + TRIM_WIN
        resume(ng, t1)
        ng.cmd(f"write {work}/trim1.raw " + " ".join(SAVES))
        t, v = read_raw(os.path.join(work, "trim1.raw"))
        f1 = lo(t, v, t1 - TRIM_WIN, t1)
        if1 = if_freq(t, v["v(outp)"] - v["v(outn)"], t1 - TRIM_WIN, t1, f1)
        c2 = m.second_code(CODE_FIRST, f1, below=SECOND_BELOW)
        t2, t, v = switch_and_hold(ng, c2, t1, TRIM_WIN, "trim2")
        f2 = lo(t, v, t2 - TRIM_WIN, t2)
        if2 = if_freq(t, v["v(outp)"] - v["v(outn)"], t2 - TRIM_WIN, t2, f2)
        if if2 is None:
            raise m.MeasureError(f"no IF at the second code {c2} (LO {f2 / 1e6:.3f} MHz)")
        s1, s2 = m.sides_from_if(CODE_FIRST, f1, if1, c2, f2, if2)
        m.check_side(f1, s1, if1)
        m.check_side(f2, s2, if2)
        c3, c_exact = m.trim_solve(CODE_FIRST, f1, c2, f2)
        t3, t, v = switch_and_hold(ng, c3, t2, TRIM_CHECK, "trim3")
        st = ng.stats()
    f3 = lo(t, v, t3 - TRIM_CHECK, t3)
    # the LO's mean fall per code between the two measured codes
    code = m.final_code(c3, f3, abs(f1 - f2) / abs(c2 - CODE_FIRST))
    fig = dict(trim_lo1_mhz=f1 / 1e6, trim_code2=c2, trim_lo2_mhz=f2 / 1e6, trim_if2_mhz=if2 / 1e6,
               trim_code_exact=c_exact, trim_code3=c3, trim_lo3_mhz=f3 / 1e6,
               trim_first_ns=(t_lo - T_RAMP) * 1e9, trim_sim_ns=t3 * 1e9, trim_steps=st["steps"])
    if if1 is not None:
        fig["trim_if1_mhz"] = if1 / 1e6
    return code, fig


def long_run(work, vdd, code):
    """From a 100 ns supply ramp with the -70 dBm tone: the oscillation's and the LO's settling,
    then the fit over one measured IF period from 100 ns after the oscillation settled (R4)."""
    deck = os.path.join(work, "long.sp")
    write_deck(deck, vdd, [code], tone_dbm=TONE_DBM, extra_saves=TAIL)
    rawf = os.path.join(work, "long.raw")
    with NgPipe(deck, work, os.path.join(work, "long.log")) as ng:
        t_lo = settle_lo(ng, rawf, T_RAMP + FIRST_MIN, n=LONG_WINDOWS, tol=LONG_SPREAD)
        t, v = read_raw(rawf)
        try:
            ts = m.settle_time(t, v["v(lop)"], v["v(lon)"], T_RAMP, t_lo - LO_WIN)
        except m.MeasureError as e:
            raise m.MeasureError(f"the oscillation had not settled by {t_lo * 1e9:.0f} ns: {e}")
        f_lo, _, _ = m.lo_frequency(t, v["v(lop)"], v["v(lon)"], t_lo - LO_WIN, t_lo)
        f_if = m.F_RF - f_lo
        if f_if < 1e6:
            raise m.MeasureError(f"LO {f_lo / 1e6:.3f} MHz leaves no IF to fit")
        # 100 ns of IF settling after the oscillation settles, and never before the LO settled
        t0 = max(T_RAMP + ts + IF_SETTLE, t_lo)
        t1 = t0 + 1.0 / f_if
        resume(ng, t1 + 1e-9)
        ng.cmd(f"write {rawf} " + " ".join(SAVES + DEVICE_NODES + TAIL))
        st = ng.stats()
    t, v = read_raw(rawf, SAVES + DEVICE_NODES + TAIL)
    fig = analyse_long(t, v, t0, t1)
    fig.update(long_sim_ns=(t1 + 1e-9) * 1e9, long_steps=st["steps"])
    return fig


def analyse_long(t, v, t0, t1):
    """Figures of the long run from its traces, the fit window being t0-t1."""
    # the oscillation's settling, against its amplitude over the fit window
    ts = m.settle_time(t, v["v(lop)"], v["v(lon)"], T_RAMP, t0)
    f_lo, ap, an = m.lo_frequency(t, v["v(lop)"], v["v(lon)"], t0, t1)
    f_if = m.F_RF - f_lo
    freqs = {"lo": f_lo, "rf": m.F_RF, "if": abs(f_if)}
    tu, out = m.window(t, v["v(outp)"] - v["v(outn)"], t0, t1, DT)
    # the outputs carry the LO and its harmonics through Cf: fit them up to the 11th
    fo = m.fit_tones(tu, out, freqs, refine="lo", span=0.002, harmonics=tuple(range(2, 12)))
    a_if = abs(fo["phasor"]["if"])
    if fo["resid_rms"] > 0.1 * a_if / np.sqrt(2):
        raise m.MeasureError(f"output fit residual {fo['resid_rms'] * 1e3:.3f} mV rms is over 10% of "
                             f"the IF ({a_if * 1e3:.3f} mV)")
    freqs = dict(fo["freqs"])      # the refined LO and its harmonics
    # the LO that the outputs carry: differential at f_LO and 3 f_LO, single-ended at 2 f_LO
    _, outp = m.window(t, v["v(outp)"], t0, t1, DT)
    fp = m.fit_tones(tu, outp, freqs)
    _, vin = m.window(t, v["v(rfin)"], t0, t1, DT)
    _, vsrc = m.window(t, v["v(rfs)"], t0, t1, DT)
    fv = m.fit_tones(tu, vin, freqs)
    fi = m.fit_tones(tu, (vsrc - vin) / Z0, freqs)
    v_rf = fv["phasor"]["rf"]
    gain_db = 20 * np.log10(a_if / abs(v_rf))
    _, s11_db = m.s11(v_rf, fi["phasor"]["rf"], Z0)
    _, vd = m.window(t, v["v(vdd)"], t0, t1, DT)
    _, vs = m.window(t, v["v(vsup)"], t0, t1, DT)
    power = float(np.mean(vd * (vs - vd)))  # 1 ohm feed
    _, ip = m.window(t, v["v(xdut.ifp)"], t0, t1, DT)
    _, inn = m.window(t, v["v(xdut.ifn)"], t0, t1, DT)
    (vmax, which), (vmax_b, which_b) = device_voltages(t, v, t0, t1)
    k = (t >= t0) & (t <= t1)
    tail_margin = float(np.min(v[TAIL[0]][k] - v[TAIL[1]][k]))
    print(f"channel: largest device voltage {vmax:.3f} V, {which}; to the bulk {vmax_b:.3f} V, {which_b}",
          file=sys.stderr)
    return {
        "vmax_dev_v": vmax, "vmax_bulk_v": vmax_b,
        "tail_margin_mv": tail_margin * 1e3,
        "lo_mhz": f_lo / 1e6, "lo_error_mhz": abs(f_lo - m.F_LO) / 1e6, "osc_settle_ns": ts * 1e9,
        "conv_gain_db": gain_db, "s11_db": s11_db, "power_mw": power * 1e3,
        "if_cm_v": float(np.mean(0.5 * (ip + inn))), "amp_v": float(min(ap, an)),
        "out_if_mv": a_if * 1e3, "out_lo_mv": abs(fo["phasor"]["lo"]) * 1e3,
        "out_3lo_mv": abs(fo["phasor"]["lo3"]) * 1e3, "out_2lo_mv": abs(fp["phasor"]["lo2"]) * 1e3,
        "if_mhz": abs(f_if) / 1e6, "fit_start_ns": t0 * 1e9, "fit_resid_rel": fo["resid_rms"] / (a_if / np.sqrt(2)),
    }


def trim_step_error(work, fig, code):
    """The model's trim-step error at the written code: the bank's bit weights from its own AC
    run (benches/bank_ac.sp, the bank alone at this corner), the tank's inductance and the rest
    of its capacitance solved from the LO at the trim's two codes (1/f^2 is linear in the bank's
    capacitance), then half the larger of the code's two steps (ramlmv/model.py)."""
    log = modelruns.run("bank_ac", work)
    weights = [modelruns.values(log, [f"c_bit{k}_ff"])[f"c_bit{k}_ff"] * 1e-15 for k in range(7)]

    def c_bank(c):
        return sum(wk for k, wk in enumerate(weights) if (c >> k) & 1)

    u1, u2 = 1 / (fig["trim_lo1_mhz"] * 1e6) ** 2, 1 / (fig["trim_lo2_mhz"] * 1e6) ** 2
    c1, c2 = CODE_FIRST, int(fig["trim_code2"])
    k2l = (u1 - u2) / (c_bank(c1) - c_bank(c2))           # (2 pi)^2 L
    c_rest = u1 / k2l - c_bank(c1)
    return model.trim_step_error(c_rest, weights, code, l_tank=k2l / (2 * np.pi) ** 2)


def standalone(corner, seed):
    """`make trim`: the same decks outside sign-off, with the corner's models and the cells."""
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import sim
    work = os.path.join(ROOT, "build", "trim", f"{corner}_s{seed}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "header.spice"), "w") as f:
        f.write(sim.header(corner, seed) + f".option {sim.spice_options()}\n")
    # the netlists that sign-off simulates: the drawn cells' merged extractions (make pex), the
    # others' schematics
    drawn = {c: os.path.join(ROOT, "build", "pex", f"{c}.spice") for c in ("lmv", "bank")}
    missing = [p for p in drawn.values() if not os.path.exists(p)]
    if missing:
        sys.exit(f"trim: no extraction {missing}: run `make layout pex` (make trim does)")
    with open(os.path.join(work, "cells.spice"), "w") as f:
        f.write("".join(f".include {drawn.get(c, os.path.join(ROOT, 'cells', c + '.sp'))}\n" for c in sim.CELLS))
    sim.write_spiceinit(work)
    os.environ.update(SIGNOFF_DIR=work, SIGNOFF_VDD=str(sim.ALL_CORNERS[corner]["vdd"]),
                      SIGNOFF_HEADER=os.path.join(work, "header.spice"),
                      SIGNOFF_NETLIST=os.path.join(work, "cells.spice"),
                      SPICE_USERINIT_DIR=work)
    return work


def main():
    trim_only = "--trim-only" in sys.argv
    if trim_only and "--corner" in sys.argv:
        i = sys.argv.index("--corner")
        seed = int(sys.argv[sys.argv.index("--seed") + 1]) if "--seed" in sys.argv else 1
        standalone(sys.argv[i + 1], seed)
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    env("SIGNOFF_HEADER")
    env("SIGNOFF_NETLIST")
    if trim_only:
        try:
            code, fig = trim(work, vdd)
        except (m.MeasureError, SimError, raw.RawError) as e:
            print(f"trim: failed, no code written: {e}", file=sys.stderr)
            sys.exit(1)
        with open(os.path.join(work, "code"), "w") as f:
            f.write(f"{code}\n")
        for k, val in {"code": code, **fig}.items():
            print(f"{k} = {val:.6g}")
        print(f"trim: code {code} written to {os.path.join(work, 'code')}")
        try:
            err = trim_step_error(work, fig, code)
        except SimError as e:
            print(f"trim: no trim-step error: {e}", file=sys.stderr)
            sys.exit(1)
        print(f"trim_step_error_mhz = {err / 1e6:.6g}")
        print(f"trim: the model's quantization error at code {code} is {err / 1e6:.3f} MHz "
              "(half the larger of its two steps, from the bank's bit weights and the two trim codes' LO)")
        return
    try:
        c0 = cpu_children()
        if "--code" in sys.argv:
            # design runs only: the long run at a given code, no trim (sign-off always trims)
            code, fig = int(sys.argv[sys.argv.index("--code") + 1]), {}
        else:
            code, fig = trim(work, vdd)
        c1 = cpu_children()
        fig["code"] = code
        fig.update(long_run(work, vdd, code))
        c2 = cpu_children()
        # the model's gain at this corner, sample, code and LO, from its own block runs
        g = modelruns.gain_blocks(work, code, fig["lo_mhz"] * 1e6)
        fig["gain_model_db"] = g["gain_model_db"]
        fig["gain_model_error_db"] = abs(g["gain_model_db"] - fig["conv_gain_db"])
        # the cell's IF output resistance behind the model's z_t: model_rlmv at this code (the
        # long run has one excitation, the RF tone, which cannot part the cell's IF current
        # from its IF admittance)
        fig.update(r_lmv_ohm=g["r_lmv_ohm"], rlmv_points=g["rlmv_points"], rlmv_cpu_s=g["rlmv_cpu_s"])
        fig["model_cpu_s"] = cpu_children() - c2
    except (m.MeasureError, SimError, raw.RawError, ValueError) as e:
        print(f"channel: failed: {e}", file=sys.stderr)
        sys.exit(1)
    fig["trim_cpu_s"] = c1 - c0
    fig["long_cpu_s"] = c2 - c1
    for k, val in fig.items():
        print(f"{k} = {val:.6g}")


if __name__ == "__main__":
    main()
