"""ramlmv's model: the LMV cell's gain, noise, phase noise and linearity as equations.

Parameters come from block simulations at the corner (ramlmv/modelruns.py); nothing here reads a
transistor-level result of the whole channel. "The LMV cell paper" is A. Liscidini et al.,
"Single-Stage Low-Power Quadrature RF Receiver Front-End: The LMV Cell", IEEE JSSC, Dec. 2006.
"""
import numpy as np

K_B = 1.380649e-23
T0 = 290.0            # noise figure's reference temperature


def current_gain(c_par, r_t, f_lo):
    """Current conversion gain of the current-mode LMV cell, the LMV cell paper, Section V,
    equation 13:

        I_IF / I_RF = (1/pi) (2 + j w C_par R_T) / (1 + j w C_par R_T),   R_T = w L_T Q

    2/pi at C_par = 0, 1/pi for a very large C_par. Returns the magnitude."""
    x = 2 * np.pi * f_lo * c_par * r_t
    return abs((2 + 1j * x) / (1 + 1j * x)) / np.pi


def harmonic_current_gain(n, c_par, z_tank, f_lo):
    """Equation 13 at the n-th odd harmonic of the LO (the square wave's n-th coefficient is 1/n
    of the fundamental's; the tank at n f_LO is z_tank, complex): for noise folded from
    n f_LO +- f_IF."""
    x = 2j * np.pi * n * f_lo * c_par * z_tank
    return abs((2 + x) / (1 + x)) / (n * np.pi)


def r_x_switching(r_t):
    """The LMV cell's IF output resistance from its switching instants, the LMV cell paper,
    Section IV-A, equation 5: R_x = 2 pi V_LO / I_DC = 4 w_LO L_T Q = 4 R_T, differential,
    in the current-limited regime."""
    return 4.0 * r_t


def r_x_switched_cap(c_par, r_t, f_lo):
    """Switched-capacitor resistance across the IF nodes, the LMV cell paper, Appendix I,
    equation A.6:

        R_x = 1 / (2 C_par f_LO) (1 + e^-a) / (1 - e^-a),   a = 1 / (4 f_LO C_par R_T)."""
    a = 1.0 / (4 * f_lo * c_par * r_t)
    return (1 + np.exp(-a)) / (1 - np.exp(-a)) / (2 * c_par * f_lo)


def if_port(v_ifd, x, v_od, i_d):
    """The cell's IF port and the amplifier around it from the phasors of one differential tone v_t
    in series with the amplifier's inputs (x - v_ifd = v_t): v_ifd across the cell's IF nodes, x
    across the amplifier's inputs, v_od across its outputs, i_d = (i_P - i_N) / 2 from the
    amplifier's inputs into the cell. Returns

        y     = Y_LMV = i_d / v_ifd              the cell's differential IF admittance
        r_lmv = R_LMV = 1 / Re Y_LMV             its IF output resistance, differential
        b     = Im Y_LMV                         w C_LMV, its differential capacitance
        a     = A = v_od / x                     the amplifier's differential gain in the loop
        z_f   = Z_f = -(v_od + x) / (2 i_d)      the feedback impedance of one side (Rf || Cf)
        t     = T = v_od / v_t                   the tone's own gain

    A passive port (Re Y_LMV > 0) is required: a negative real part, or a phasor that is zero or
    not finite, raises ValueError."""
    vals = np.array([v_ifd, x, v_od, i_d], complex)
    if not np.all(np.isfinite(vals)) or np.any(vals == 0):
        raise ValueError("IF port: a phasor is missing, zero or not finite")
    y = i_d / v_ifd
    if y.real <= 0:
        raise ValueError(f"IF port: Re Y = {y.real:.4g} S, not a passive port (a sign swapped?)")
    return {"y": y, "r_lmv": 1.0 / y.real, "b": y.imag, "a": v_od / x,
            "z_f": -(v_od + x) / (2 * i_d), "t": v_od / (x - v_ifd)}


def noise_gain(z_f, y_lmv, a):
    """Noise gain of the amplifier's input noise (a source in series with its input pair's gate),
    the feedback Z_f from each output to the other side's input, the cell's differential IF
    admittance Y_LMV across the inputs, the amplifier's differential gain A:

        G_n = (1 + 2 Z_f Y_LMV) / (1 + (1 + 2 Z_f Y_LMV) / A)

    With Y_LMV = 1 / R_LMV and a large A, G_n = 1 + Z_f / (R_LMV / 2): Rf || Cf over half the
    cell's differential resistance, the part of it that each input sees. Returns |G_n|."""
    g = 1 + 2 * z_f * y_lmv
    return float(abs(g / (1 + g / a)))


def parallel(*r):
    return 1.0 / sum(1.0 / x for x in r)


def conversion_gain_db(g_in, k_c, z_t):
    """Voltage conversion gain, input pin to differential IF output: the RF current per pin volt
    (input match, inductor losses and M0, from an AC run), times the current gain k_c, times the
    amplifier's transimpedance z_t at the IF with the cell's output resistance at its inputs
    (which carries the amplifier's division of the IF current: Rf against R_LMV)."""
    return 20 * np.log10(g_in * k_c * z_t)


def tank_fit(f, y):
    """Parallel RLC fitted to a differential admittance y(f) = G + j (w C - 1 / (w L)):
    C and L from Im y by least squares, G at the resonance from Re y. Returns dict f0, g, c, l,
    q (= w0 C / G), r_t (per side: the differential R_p = 1 / G is two sides in series)."""
    f = np.asarray(f, float)
    y = np.asarray(y, complex)
    w = 2 * np.pi * f
    wm = w.mean()                           # scaled columns: w and 1/w are 1e20 apart
    a = np.column_stack([w / wm, -wm / w])
    (cs, ls), *_ = np.linalg.lstsq(a, y.imag, rcond=None)
    c, inv_l = cs / wm, ls * wm
    if c <= 0 or inv_l <= 0:
        raise ValueError("tank fit: no resonance in the admittance")
    l_ = 1.0 / inv_l
    f0 = 1.0 / (2 * np.pi * np.sqrt(l_ * c))
    if not f.min() <= f0 <= f.max():
        raise ValueError(f"tank fit: resonance {f0 / 1e6:.1f} MHz outside the swept band")
    g = float(np.interp(f0, f, y.real))
    if g <= 0:
        raise ValueError("tank fit: no loss at the resonance")
    return {"f0": f0, "g": g, "c": c, "l": l_, "q": 2 * np.pi * f0 * c / g, "r_t": 0.5 / g}


def tank_impedance(fit, f):
    """Per-side impedance of the fitted tank at f (complex): the differential admittance's
    elements doubled for one side to ground."""
    w = 2 * np.pi * f
    y_diff = fit["g"] + 1j * (w * fit["c"] - 1.0 / (w * fit["l"]))
    return 1.0 / (2 * y_diff)


def friis(factors, gains):
    """Friis's cascade: F = F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2) + ..."""
    f_tot, g = factors[0], 1.0
    for f_i, g_i in zip(factors[1:], gains):
        g *= g_i
        f_tot += (f_i - 1.0) / g
    return f_tot


def overlap_weight(g_of_vd, vd, amplitude, n=720):
    """The part of the LO period in which a switching pair conducts together, weighted as its
    white noise is: the mean over a period of G(A cos theta) / G(0), G the pair's differential
    transconductance from its DC sweep. A tailed pair's white output noise follows
    gm1 gm2 / (gm1 + gm2), which is G's own shape, so the balanced point's .noise times this
    weight is the period's mean."""
    th = np.linspace(0, 2 * np.pi, n, endpoint=False)
    g = np.interp(amplitude * np.cos(th), vd, g_of_vd)
    return float(np.mean(g) / np.interp(0.0, vd, g_of_vd))


def switching_instant_gain(i_tail, amplitude):
    """A slow voltage v_n across a pair's gates moves its switching instants: for hard switching
    by a sinusoid of differential amplitude A, the IF current (I1 - I2) / 2 is I v_n / (pi A).
    Returns I / (pi A), in A/V, for flicker noise and the M3-M4 gate feed (design review C2)."""
    return i_tail / (np.pi * amplitude)


def leeson_dbc_hz(f0, q, p_sig, f_off, noise_factor, temp):
    """Leeson's phase noise, white region: L = 10 log10(2 F k T / P_s (1 + (f0 / (2 Q df))^2))."""
    return 10 * np.log10(2 * noise_factor * K_B * temp / p_sig * (1 + (f0 / (2 * q * f_off)) ** 2))


def pushing_dbc_hz(k_i, s_i, f_off):
    """Phase noise from the LO's pushing by a noise current (design review D5): frequency noise
    K_I^2 S_i, phase noise S_phi = K_I^2 S_i / df^2, L = S_phi / 2 (narrowband FM)."""
    return 10 * np.log10(k_i ** 2 * s_i / (2 * f_off ** 2))


def iip3_amplitude(a1, a3):
    """Input amplitude at the third-order intercept of y = a1 x + a2 x^2 + a3 x^3:
    A = sqrt(4/3 |a1 / a3|)."""
    return np.sqrt(4.0 / 3.0 * abs(a1 / a3))


def dbm_from_pin_amplitude(v, r=50.0):
    """Power of a sine of peak v into r, in dBm."""
    return 10 * np.log10(v ** 2 / (2 * r) / 1e-3)


def cubic_terms(x, y, x0, span):
    """a1 and a3 of y about x0 from a cubic fitted over x0 +- span."""
    k = np.abs(np.asarray(x) - x0) <= span
    if k.sum() < 6:
        raise ValueError("cubic fit: too few points in the span")
    p = np.polyfit(np.asarray(x)[k] - x0, np.asarray(y)[k], 3)
    return p[2], p[0]


def bank_lo(c_rest, weights, code, l_tank=5e-9, kappa=0.0):
    """LO of the tank at a code: f = 1 / (2 pi sqrt(L C)), C = C_rest + S + kappa S^2 per side,
    S the sum of the set bits' weights (the tank bench's fit, ramlmv/tankfit.py, in capacitance)."""
    s = sum(w for k, w in enumerate(weights) if (code >> k) & 1)
    return 1.0 / (2 * np.pi * np.sqrt(l_tank * (c_rest + s + kappa * s * s)))


def trim_step_error(c_rest, weights, code, l_tank=5e-9, kappa=0.0):
    """The trim's quantization error at a code: half the larger of its two steps, the most that
    the LO can lie from a target that the code is the nearest to."""
    f = bank_lo(c_rest, weights, code, l_tank, kappa)
    steps = [abs(f - bank_lo(c_rest, weights, c, l_tank, kappa)) for c in (code - 1, code + 1) if 0 <= c <= 127]
    return max(steps) / 2
