"""Measurements of the ramlmv benches: tone fits, LO by zero crossings, settling, waves, trim.

Every function raises MeasureError where it cannot decide; no figure is made up from a trace
that does not hold what the measurement needs.
"""
import numpy as np
from scipy.optimize import minimize_scalar

F_RF = 1575.42e6        # GPS L1 carrier
F_LO = 1571.00e6        # LO target (low side)
F_IF = F_RF - F_LO      # 4.42 MHz
AMP_FLOOR = 0.3         # V per side: an oscillator measurement below this fails (R7)


class MeasureError(RuntimeError):
    pass


# resampling

def window(t, y, t0, t1, dt):
    """y on a uniform grid from t0 to t1 (inclusive ends) by linear interpolation."""
    t = np.asarray(t, float)
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or t1 <= t0:
        raise MeasureError(f"window {t0:.4g}-{t1:.4g} s lies outside the trace {t[0]:.4g}-{t[-1]:.4g} s")
    n = int(round((t1 - t0) / dt)) + 1
    tu = np.linspace(t0, t1, n)
    return tu, np.interp(tu, t, np.asarray(y, float))


# least-squares tone fit

def _design(t, freqs, tc, curvature=False):
    cols = [np.ones_like(t), (t - tc)] + ([(t - tc) ** 2] if curvature else [])
    for f in freqs:
        w = 2 * np.pi * f * t
        cols += [np.cos(w), np.sin(w)]
    return np.column_stack(cols)


def fit_tones(t, y, freqs, refine=None, span=0.02, harmonics=(), curvature=False):
    """Least-squares fit of y(t) = dc + drift (t - tc) + sum_k a_k cos(w_k t) + b_k sin(w_k t).

    freqs: {name: Hz}. refine: a name whose frequency is refined in the same window (the LO),
    searched within +-span of its start value; harmonics: multiples of the refined tone that are
    fitted with it (named NAME2, NAME3, ...), since a switching circuit puts 2 LO and 3 LO on its
    nodes; curvature adds a (t - tc)^2 term for a settling baseline. Returns dict with dc, drift (V/s), phasor per name (complex a - j b, so that the tone
    is Re(phasor e^{j w t}); abs() is its amplitude), freqs as used, and resid_rms.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if len(t) < 4 * (2 + 2 * len(freqs)):
        raise MeasureError("too few samples for the fit")
    tc = 0.5 * (t[0] + t[-1])
    f = dict(freqs)
    for k in harmonics:
        f[f"{refine}{k}"] = k * f[refine]
    names = list(f)

    def solve(fs):
        a = _design(t, [fs[n] for n in names], tc, curvature)
        coef, *_ = np.linalg.lstsq(a, y, rcond=None)
        r = y - a @ coef
        return coef, float(np.sqrt(np.mean(r ** 2)))

    if refine is not None:
        f0 = f[refine]

        def cost(x):
            g = dict(f)
            g[refine] = f0 * (1 + x)
            for k in harmonics:
                g[f"{refine}{k}"] = k * g[refine]
            return solve(g)[1]

        # coarse scan, then a bounded refinement around the best point
        xs = np.linspace(-span, span, 401)
        c = [cost(x) for x in xs]
        k = int(np.argmin(c))
        lo, hi = xs[max(k - 1, 0)], xs[min(k + 1, len(xs) - 1)]
        res = minimize_scalar(cost, bounds=(lo, hi), method="bounded", options={"xatol": 1e-10})
        f[refine] = f0 * (1 + res.x)
        for k in harmonics:
            f[f"{refine}{k}"] = k * f[refine]
    coef, resid = solve(f)
    out = {"dc": coef[0], "drift": coef[1], "freqs": f, "resid_rms": resid, "phasor": {}}
    k0 = 3 if curvature else 2
    for i, n in enumerate(names):
        a, b = coef[k0 + 2 * i], coef[k0 + 1 + 2 * i]
        out["phasor"][n] = complex(a, -b)
    return out


def tone_freq(t, y, fmin, fmax):
    """Frequency of the strongest tone between fmin and fmax (after DC, drift and curvature), by
    least-squares residual.

    The window must hold at least one period of fmin, or there is no period to measure: a lower
    tone raises MeasureError.
    """
    t = np.asarray(t, float)
    span = t[-1] - t[0]
    if fmin * span < 1.0 - 1e-3:
        raise MeasureError(f"window {span * 1e9:.0f} ns holds no period of {fmin / 1e6:.2f} MHz")

    def power(f):
        # the least-squares residual with the tone at f (its explained energy, net of what the
        # baseline terms could take): the amplitude alone is biased toward the band's low end in
        # windows of one or two periods, where the tone correlates with the baseline (12.0 MHz
        # for a 12.4 MHz tone in 200 ns)
        return fit_tones(t, y, {"x": f}, curvature=True)["resid_rms"]

    fs = np.linspace(fmin, fmax, 200)
    p = [power(f) for f in fs]
    k = int(np.argmin(p))
    lo, hi = fs[max(k - 1, 0)], fs[min(k + 1, len(fs) - 1)]
    res = minimize_scalar(power, bounds=(lo, hi), method="bounded", options={"xatol": 1.0})
    f = float(res.x)
    if f <= fmin * 1.0001 or f >= fmax * 0.9999:
        raise MeasureError(f"strongest tone at the edge of {fmin / 1e6:.2f}-{fmax / 1e6:.2f} MHz: none inside")
    return f


# oscillator

def zero_crossings(t, v):
    """Times of the rising zero crossings of v, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def lo_frequency(t, vp, vn, t0, t1, floor=AMP_FLOOR, halves_hz=None):
    """LO from rising zero crossings of vp - vn between t0 and t1, with the amplitude floor.

    Each side must swing at least `floor` (half its peak-to-peak) in the window, or the
    oscillator is dead or dying and MeasureError is raised (R7). With halves_hz, the LO of the
    first and second half of the window must agree within it (R6). Returns (f, amp_p, amp_n).
    """
    t = np.asarray(t, float)
    m = (t >= t0) & (t <= t1)
    if m.sum() < 8:
        raise MeasureError("no samples in the LO window")
    tp, p, n = t[m], np.asarray(vp, float)[m], np.asarray(vn, float)[m]
    amp_p, amp_n = 0.5 * np.ptp(p), 0.5 * np.ptp(n)
    if min(amp_p, amp_n) < floor:
        raise MeasureError(f"oscillation {min(amp_p, amp_n):.3f} V per side, under the {floor} V floor")
    z = zero_crossings(tp, p - n)
    if len(z) < 6:
        raise MeasureError("fewer than 6 zero crossings in the LO window")
    f = (len(z) - 1) / (z[-1] - z[0])
    if halves_hz is not None:
        h = len(z) // 2
        f1 = (h - 1) / (z[h - 1] - z[0])
        f2 = (len(z) - h - 1) / (z[-1] - z[h])
        if abs(f1 - f2) > halves_hz:
            raise MeasureError(f"LO halves differ by {abs(f1 - f2) / 1e3:.1f} kHz (limit {halves_hz / 1e3:.0f} kHz)")
    return f, amp_p, amp_n


def envelope(t, v):
    """Peak of |v| in each half cycle: (times, amplitudes)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    s = np.signbit(v)
    edges = np.nonzero(s[1:] != s[:-1])[0] + 1
    if len(edges) < 3:
        return np.array([]), np.array([])
    tt, aa = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        k = a + int(np.argmax(np.abs(v[a:b])))
        tt.append(t[k])
        aa.append(abs(v[k]))
    return np.array(tt), np.array(aa)


def settle_time(t, vp, vn, t_ref, final_from, frac=0.9, floor=AMP_FLOOR):
    """Time after t_ref at which the differential LO amplitude reaches and stays at >= frac of
    its final value (mean envelope from final_from to the end of the trace).

    A dead oscillator fails: each side must swing at least `floor` at the end (R7).
    """
    t = np.asarray(t, float)
    vp = np.asarray(vp, float)
    vn = np.asarray(vn, float)
    tail = t >= final_from
    if tail.sum() < 8:
        raise MeasureError("no samples for the final amplitude")
    side = min(0.5 * np.ptp(vp[tail]), 0.5 * np.ptp(vn[tail]))
    if side < floor:
        raise MeasureError(f"final oscillation {side:.3f} V per side, under the {floor} V floor")
    te, ae = envelope(t, vp - vn)
    if len(te) < 6:
        raise MeasureError("no oscillation cycles in the trace")
    final = float(np.mean(ae[te >= final_from]))
    low = np.nonzero(ae < frac * final)[0]
    if len(low) == 0:
        return 0.0
    if te[low[-1]] >= final_from:
        raise MeasureError("the amplitude is still below 90% of its final value in the final window")
    k = low[-1] + 1
    return max(0.0, float(te[k] - t_ref))


# input match

def s11(v_pin, i_pin, z0=50.0):
    """S11 from the phasors of the pin voltage and the current into the pin at one frequency.

    Incident wave a = (V + z0 I)/2, reflected b = (V - z0 I)/2; returns (s11 complex, dB).
    """
    a = 0.5 * (v_pin + z0 * i_pin)
    b = 0.5 * (v_pin - z0 * i_pin)
    if abs(a) == 0:
        raise MeasureError("no incident wave")
    g = b / a
    return g, 20 * np.log10(max(abs(g), 1e-12))


# trim (R5)

def second_code(c1, f1, target=F_LO, below=8e6, min_sep=3, unit_small=4.4e-15, unit_large=7.0e-15,
                l_tank=5e-9):
    """The second trim code, chosen from the first LO to land `below` under the target (low side,
    IF about 12 MHz), never above it: capacitance to add is counted in the smallest unit step
    seen at amplitude (4.4 fF, ff_hot) and capacitance to take away in a unit larger than any
    seen (7.0 fF; about 6.4 fF at ss), so that a real step of any size in between lands at or
    further below the aim. From a first LO 70 MHz off that is an IF up to about 40 MHz, which
    the IF search (to 80 MHz) still finds. The second code lies at least min_sep codes from the
    first, on the low side, so that the solve has a baseline."""
    c_now = 1 / ((2 * np.pi * f1) ** 2 * l_tank)
    c_target = 1 / ((2 * np.pi * (target - below)) ** 2 * l_tank)
    dc = c_target - c_now
    c2 = c1 + int(round(dc / (unit_small if dc > 0 else unit_large)))
    if abs(c2 - c1) < min_sep:
        c2 = c1 + min_sep  # more capacitance: further below, still low side
    if not 0 <= c2 <= 127:
        raise MeasureError(f"second code {c2} outside 0-127 (first code {c1} gave {f1 / 1e6:.2f} MHz)")
    return c2


def final_code(code, f, step, target=F_LO, most=2):
    """The written code after the check at the solved one: LO f at `code`, step the LO's fall
    per code there (Hz, > 0). A miss of more than half a step moves the code toward the target,
    by at most `most` codes; a larger miss fails."""
    if step <= 0:
        raise MeasureError("no LO step per code to check the solved code with")
    move = int(np.floor((f - target) / step + 0.5))
    if abs(move) > most:
        raise MeasureError(f"the solved code {code} misses {target / 1e6:.2f} MHz by {(f - target) / 1e6:.2f} MHz")
    c = code + move
    if not 0 <= c <= 127:
        raise MeasureError(f"checked code {c} lies outside 0-127")
    return c


def sides_from_if(c1, f1, if1, c2, f2, if2, tol=2e6):
    """The LO side at each of two codes from the direction and size of the IF change.

    Order the two codes: from the lower code to the higher one the LO falls by |f_lo - f_hi|, a
    relative change. If the IF rises by as much, both codes are low side; if it falls by as much,
    both are high side; if the two IFs add up to it, the codes straddle RF (the lower code high
    side, the higher one low side). The hypothesis that fits within tol is taken; none fits:
    MeasureError. tol (2 MHz) allows for the IFs' errors over short windows with the tone's pull
    on the LO; the hypotheses lie at least twice the smaller IF (5 MHz or more) apart. Returns
    (side at c1, side at c2). An IF of None (no period in its window) gives
    no direction: (None, None) is returned for the caller to take the zero-crossing sides and
    check each measured IF's size alone.
    """
    if c1 == c2:
        raise MeasureError("two equal codes")
    if if1 is None or if2 is None:
        return None, None
    (ca, fa, ia), (cb, fb, ib) = sorted([(c1, f1, if1), (c2, f2, if2)])
    drop = fa - fb
    if drop <= 0:
        raise MeasureError("LO did not fall as the code rose")
    hyp = {("low", "low"): abs((ib - ia) - drop),
           ("high", "high"): abs((ia - ib) - drop),
           ("high", "low"): abs((ia + ib) - drop)}
    (sa, sb), err = min(hyp.items(), key=lambda kv: kv[1])
    if err > tol:
        raise MeasureError(f"the IF change fits no LO side (best misfit {err / 1e6:.2f} MHz)")
    return (sa, sb) if c1 < c2 else (sb, sa)


def check_side(f, side, if_meas, f_rf=F_RF, tol=1.5e6):
    """Cross-check a side from the IF against the zero-crossing LO, and the IF's size."""
    zc = "low" if f < f_rf else "high"
    if side is not None and zc != side:
        raise MeasureError(f"LO {f / 1e6:.3f} MHz is {zc} side by its zero crossings, {side} by the IF")
    if if_meas is not None and abs(if_meas - abs(f_rf - f)) > tol:
        raise MeasureError(f"IF {if_meas / 1e6:.3f} MHz disagrees with LO {f / 1e6:.3f} MHz")
    return zc


def trim_solve(c1, f1, c2, f2, target=F_LO):
    """Code that puts LO at target, from two codes: 1/f^2 is linear in the bank capacitance."""
    if c1 == c2:
        raise MeasureError("two equal codes")
    if (f2 - f1) * (c2 - c1) >= 0:
        raise MeasureError("LO did not fall as the code rose")
    slope = (f2 ** -2 - f1 ** -2) / (c2 - c1)
    c = c1 + (target ** -2 - f1 ** -2) / slope
    code = int(np.floor(c + 0.5))
    if not 0 <= code <= 127:
        raise MeasureError(f"solved code {c:.1f} lies outside 0-127")
    return code, c


# worst of corners and samples

def worst(values, sense):
    """The worst of several figures: the largest for a 'max' limit, the smallest for a 'min'."""
    vals = [float(v) for v in values]
    if not vals or not all(np.isfinite(vals)):
        raise MeasureError("no finite figure to pick a worst from")
    if sense == "max":
        return max(vals)
    if sense == "min":
        return min(vals)
    raise ValueError(sense)
