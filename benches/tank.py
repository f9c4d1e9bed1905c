#!/usr/bin/env python3
"""Tank bench of ramlmv (sign-off bench 'tank', a command): the LO at code 0, the one-hot codes,
127 and 63 in one run of the whole channel with no tone, each code switched in once the one
before it is measured (LO by zero crossings, halves within 20 kHz, 0.3 V per side: design review
R6, R7); the bank's weights and all 127 steps from a fit (ramlmv/tankfit.py); VTUNE at 0.2 V and
1.0 V at code 63. A code that never passes leaves the figures that rest on it unprinted, so that
their rows fail.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ramlmv import measure as m          # noqa: E402
from ramlmv import raw                   # noqa: E402
from ramlmv import tankfit               # noqa: E402
from ramlmv.bench import (FAR, T_RAMP, WATCH_NODES, alter_codes, cpu_children,  # noqa: E402
                          device_voltages, env, pwl_text, read_raw, resume, steps_pwl, tran,
                          write_deck)
from ramlmv.ngpipe import NgPipe, SimError  # noqa: E402

L_TANK = 5e-9
MEAS = 40e-9             # LO window at the end of each hold: halves of 20 ns keep the numerical
                         # timing noise of the zero crossings (about 0.1 ps) under 20 kHz
# What moves the LO after a code step (LO in 10 ns windows along the clean-clone CI run of
# 4b9a48c, tt, sample 1; design notes, CPU time): the bank's bit nodes (tau about 5 ns at tt, at
# most 7.4 ns at ss_cold, benches/bank_ac.sp) and the lmv cell's M3-M4 gate feed (5 kOhm into
# 1.4 pF, 7 ns) bring the one-hot codes within 5 kHz in 20-30 ns; where many bits switch (64 ->
# 127, 127 -> 63) a tail of about 35 ns and 0.3-0.7 MHz follows, the IF nodes' common mode
# re-settling through the amplifier's common-mode loop. So the first measurement comes after the
# edge (1 ns) and two bit-node time constants (2 x 5 ns), and the halves test decides the rest;
# the fixed 5 x 8 ns wait that it replaces held every code 80 ns, the tails 120-160 ns.
HOLD = 1e-9 + 2 * 5e-9 + MEAS
# The first code waits out the start-up: the supply ramp, the oscillation's growth and M0's gate
# network (R_b into C_b + Cgs + Cex, 24 ns), which carries M0's current, the amplitude and so the
# LO for about 200 ns after the ramp. It is first measured FIRST_MIN after the ramp's end.
FIRST_MIN = 200e-9
FIRST_TRIES = 23         # then every EXTEND: up to 220 ns more
EXTEND = 10e-9           # half a MEAS half: a hold ends at most 10 ns after it would pass
# a later code's hold is extended at most this many times (300 ns more): on the drawn bank's
# extraction the LO creeps with the IF nodes' common mode for up to about 100 ns after 127 -> 63
# (design notes, bank layout 11 and 12); 16 (160 ns) left code 63 at ff_hot, sample 2 at 26.8 kHz
# (clean-clone CI run of 81e68af)
EXTENSIONS = 30
# varactor gate feed: 50 kOhm rppd into the gate node's coupling MIM and varactor (0.25 pF plus
# the varactor): the gate nodes settle with about 35 ns after a VTUNE step (same run), not the
# 15 ns that 0.3 pF alone gives. First measured after 2 x 35 ns plus MEAS, extended as above.
TAU_VT = 35e-9
VT_HOLD = 2 * TAU_VT + MEAS
CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127, 63]    # 63 last: VTUNE then steps at mid-code
CARRIES = [1, 3, 7, 15, 31, 63]   # code before each carry


class Run:
    """The one ngspice run, its switching times and the measurements taken so far."""

    def __init__(self, work, vdd):
        self.work, self.vdd = work, vdd
        self.code_times = [FAR + k * 1e-6 for k in range(len(CODES) - 1)]
        self.vt_levels = [vdd / 2, 0.2, 1.0]
        self.vt_times = [FAR + 1e-4, FAR + 2e-4]
        self.deck = os.path.join(work, "tank.sp")
        write_deck(self.deck, vdd, CODES, self.code_times, vtune=self.vt_levels, vtune_times=self.vt_times)
        self.rawf = os.path.join(work, "tank.raw")
        self.errors = []
        self.t = 0.0

    def lo_at(self, ng, t_end, tries, what):
        """Run to t_end and measure; while the measurement fails, run EXTEND further, up to
        `tries` measurements in all. Returns the LO and the number of extensions it took, or
        None (reason logged) and tries - 1."""
        last = None
        for k in range(tries):
            if self.t > 0:
                resume(ng, t_end)
            else:
                tran(ng, t_end)
            self.t = t_end
            ng.cmd(f"write {self.rawf} v(lop) v(lon)")
            t, v = read_raw(self.rawf, ["v(lop)", "v(lon)"])
            try:
                f = m.lo_frequency(t, v["v(lop)"], v["v(lon)"], t_end - MEAS, t_end, halves_hz=20e3)[0]
                return f, k
            except m.MeasureError as e:
                last = e
                t_end += EXTEND
        self.errors.append(f"{what}: {last} (after {tries} tries)")
        return None, tries - 1

    def switch_code(self, ng, i):
        """Switch from CODES[i-1] to CODES[i] 1 ns from now."""
        self.code_times[i - 1] = self.t + 1e-9
        alter_codes(ng, CODES, self.code_times, self.vdd)

    def switch_vtune(self, ng, j):
        self.vt_times[j] = self.t + 1e-9
        ng.cmd(f"alter @vvt[pwl] = [ {pwl_text(steps_pwl(self.vt_levels, self.vt_times))} ]")


def main():
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    c0 = cpu_children()
    r = Run(work, vdd)
    try:
        with NgPipe(r.deck, work, os.path.join(work, "tank.log")) as ng:
            f0, _ = r.lo_at(ng, T_RAMP + FIRST_MIN, FIRST_TRIES, "code 0")
            first_ns = (r.t - T_RAMP) * 1e9
            f, ext = [f0], 0
            for i in range(1, len(CODES)):
                r.switch_code(ng, i)
                fi, k = r.lo_at(ng, r.t + HOLD, EXTENSIONS + 1, f"code {CODES[i]}")
                f.append(fi)
                ext += k
            f_vt = []
            for j, lv in enumerate(r.vt_levels[1:]):
                r.switch_vtune(ng, j)
                fj, k = r.lo_at(ng, r.t + VT_HOLD, EXTENSIONS + 1, f"VTUNE {lv} V")
                f_vt.append(fj)
                ext += k
            st = ng.stats()
            watch = sorted({"v(lop)", "v(lon)"} | set(WATCH_NODES))
            ng.cmd(f"write {r.rawf} " + " ".join(watch))
        t, v = read_raw(r.rawf, watch)
        # every watched device over every code and VTUNE level, from the first code's window on
        (vmax, which), (vmax_b, which_b) = device_voltages(t, v, T_RAMP + first_ns * 1e-9 - MEAS, r.t)
    except (SimError, raw.RawError) as e:
        print(f"tank: failed: {e}", file=sys.stderr)
        sys.exit(1)
    cpu = cpu_children() - c0
    for e in r.errors:
        print(f"tank: not measured: {e}", file=sys.stderr)
    lo = dict(zip(CODES, f))
    fig = {}
    if lo[0] is not None:
        fig["fmax_mhz"] = lo[0] / 1e6
    if lo[127] is not None:
        fig["fmin_mhz"] = lo[127] / 1e6
    if all(x is not None for x in f):
        fit = tankfit.fit(CODES, np.array(f))
        u0, w, misfit, fa = fit["u0"], fit["w"], fit["misfit_hz"], fit["f_all"]
        steps = np.abs(np.diff(fa))
        lsb_u = w.sum() / 127.0
        k2 = (2 * np.pi) ** 2 * L_TANK
        fig.update({
            "step_mhz": steps.max() / 1e6,
            "step_min_mhz": steps.min() / 1e6,
            "c0_ff": u0 / k2 * 1e15,
            "lsb_ff": lsb_u / k2 * 1e15,
            "fit_misfit_khz": misfit / 1e3,
            "fit_curvature": fit["kappa"] * w.sum(),
        })
        for c in CARRIES:
            du = tankfit.bits(c + 1) @ w - tankfit.bits(c) @ w
            fig[f"dnl_{c}_{c + 1}"] = du / lsb_u - 1.0
        # the datasheet's LO-against-code curve: each bit's weight (fF per side) and the fit's LO
        # at every code follow from u0, w and kappa; the measured codes' LO are printed beside them
        for k in range(7):
            fig[f"weight_{k}_ff"] = w[k] / k2 * 1e15
        fig["fit_kappa_per_ff"] = fit["kappa"] * k2 * 1e-15   # C(code) = c0 + S + kappa S^2, in fF
    for c, fc in lo.items():
        if fc is not None:
            fig[f"lo_code_{c}_mhz"] = fc / 1e6
    if lo[63] is not None and all(x is not None for x in f_vt):
        d_lo, d_hi = (f_vt[0] - lo[63]) / 1e6, (f_vt[1] - lo[63]) / 1e6
        sign = 1.0 if d_hi > d_lo else -1.0
        fig.update(lo_vtune_lo_mhz=d_lo, lo_vtune_hi_mhz=d_hi, vtune_sign=sign,
                   vtune_shift_min_mhz=min(sign * d_hi, -sign * d_lo))
    print(f"tank: largest device voltage {vmax:.3f} V, {which}; to the bulk {vmax_b:.3f} V, {which_b}",
          file=sys.stderr)
    fig.update(vmax_dev_v=vmax, vmax_bulk_v=vmax_b, sim_ns=r.t * 1e9, first_code_ns=first_ns, hold_extensions=ext, steps=st["steps"],
               rejected_steps=st["rejected"], cpu_s=cpu)
    for k, val in fig.items():
        print(f"{k} = {val:.6g}")


if __name__ == "__main__":
    main()
