"""The channel's test fixture as the architecture's Benches section gives it, for command benches.

Supply as a ramp from 0 through 1 ohm; RF from 50 ohm, DC-coupled at 0 V; codes through
1 kOhm with 1 ns edges; VTUNE through 10 kOhm (vdd/2 unless a bench steps it); OUTP/OUTN loaded
with 1 pF each and 10 kOhm between; LOP/LON with 20 fF each. The deck includes
$SIGNOFF_HEADER (models, corner, mismatch seed), $SIGNOFF_NETLIST (the cells) and the top cell.
"""
import os
import sys

import numpy as np

from ramlmv import devices
from ramlmv import measure as m
from ramlmv import raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_RAMP = 100e-9
Z0 = 50.0
FAR = 1e-3   # a code or VTUNE switching time not yet reached is parked here (keeps each PWL monotonic)
SAVES = ["v(lop)", "v(lon)", "v(outp)", "v(outn)", "v(rfin)", "v(rfs)", "v(vdd)", "v(vsup)",
         "v(xdut.ifp)", "v(xdut.ifn)", "v(vtune)"]
# every MOS on or coupled to the tank, read from the lmv and bank netlists (ramlmv/devices.py)
WATCHED = devices.watched()
WATCH_NODES = devices.probes(WATCHED)                    # every net the watch reads
DEVICE_NODES = sorted(set(WATCH_NODES) - set(SAVES))     # those not already in SAVES


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"${name} is not set: run this bench through signoff (`make sim`, `signoff sim`)")
    return value


def pwl_text(points):
    return " ".join(f"{p:.10g}" for p in points)


def steps_pwl(levels, times, edge=1e-9):
    """PWL that rises with the supply to levels[0], then steps to levels[i] at times[i-1]."""
    pts = [0, 0, T_RAMP, levels[0]]
    for lv, tt in zip(levels[1:], times):
        pts += [tt, pts[-1], tt + edge, lv]
    return pts


def code_bits(codes, k, vdd):
    return [vdd * ((c >> k) & 1) for c in codes]


def alter_codes(ng, codes, times, vdd):
    """Rewrite the seven code pins' PWL in a paused run: codes[i] from times[i-1] on (codes[0]
    from the start), with the deck's 1 ns edges; times not yet reached are parked at FAR."""
    for k in range(7):
        ng.cmd(f"alter @vd{k}[pwl] = [ {pwl_text(steps_pwl(code_bits(codes, k, vdd), times))} ]")


def write_deck(path, vdd, codes, times=(), vtune=None, vtune_times=(), tone_dbm=None, extra_saves=()):
    """The whole channel; codes[i] applies from times[i-1] (codes[0] from the start)."""
    amp = np.sqrt(8 * Z0 * 10 ** (tone_dbm / 10) * 1e-3) if tone_dbm is not None else 0.0
    vt = vtune if vtune is not None else [vdd / 2]
    lines = [
        "ramlmv whole channel",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {ROOT}/cells/ramlmv.sp",
        "* supply ramp through 1 ohm",
        f"Vsup vsup 0 pwl(0 0 {T_RAMP:.6g} {vdd})",
        "Rsup vsup vdd 1",
        "* RF: 50 ohm source, DC-coupled at 0 V" + (f", {tone_dbm} dBm available" if tone_dbm is not None else ""),
        f"Vrf rfs 0 sin(0 {amp:.6g} {m.F_RF:.8g})",
        f"Rrf rfs rfin {Z0}",
        "* VTUNE through 10 kOhm",
        f"Vvt vts 0 pwl({pwl_text(steps_pwl(vt, vtune_times))})",
        "Rvt vts vtune 10k",
        "* outputs: 1 pF each and 10 kOhm between; LO outputs: the prescaler's 20 fF each",
        "Cop outp 0 1p", "Con outn 0 1p", "Rod outp outn 10k",
        "Clp lop 0 20f", "Cln lon 0 20f",
    ]
    for k in range(7):
        lines += [f"Vd{k} ds{k} 0 pwl({pwl_text(steps_pwl(code_bits(codes, k, vdd), times))})",
                  f"Rd{k} ds{k} d{k} 1k"]
    lines += ["Xdut rfin outp outn lop lon vtune d0 d1 d2 d3 d4 d5 d6 vdd 0 ramlmv",
              ".save " + " ".join(SAVES + DEVICE_NODES + list(extra_saves)), ".end"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_raw(path, names=SAVES):
    """The named vectors of the last plot; a device parameter @dev[par] is written as v(@dev[par])."""
    p = raw.read(path)[-1]

    def key(n):
        return n if n in p else f"v({n})"
    missing = [n for n in names if key(n) not in p]
    if missing:
        raise raw.RawError(f"{path} lacks {missing}")
    return p.scale, {n: p[key(n)].real for n in names}


# The simulator's largest time step in every oscillator run (design review C8). With the
# trapezoidal rule (signoff/ramlmv.toml [spice]) an LC oscillator runs slow by about (omega h)^2/12
# for a step h, whatever the tolerance: at 4 ps that is 1.3e-4, 0.2 MHz at 1571 MHz, and the
# steps are set by this ceiling, not by the error control, so the error is the same at every
# corner. The runs against a tighter reference are in the design notes (channel, C8).
TSTEP_MAX = 4e-12


def tran(ng, t_stop):
    ng.cmd(f"stop when time > {t_stop:.6g}")
    ng.cmd(f"tran {TSTEP_MAX:.3g} 5u 0 {TSTEP_MAX:.3g}")


def resume(ng, t_stop):
    ng.cmd("delete all")
    ng.cmd(f"stop when time > {t_stop:.6g}")
    ng.cmd("resume")


def cpu_children():
    t = os.times()
    return t.children_user + t.children_system


def device_voltages(t, v, t0, t1):
    """Largest |Vgs|, |Vgd|, |Vds| and largest |Vgb|, |Vdb|, |Vsb| of every watched MOS between
    t0 and t1: ((volts, 'device vXY'), (volts, 'device vXY'))."""
    return devices.largest(t, v, t0, t1, WATCHED)
