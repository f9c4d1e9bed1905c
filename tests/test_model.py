"""The model's equations against values known by hand."""
import numpy as np
import pytest

from ramlmv import model as mdl


def test_eq13_limits():
    # the LMV cell paper, equation 13: 2/pi with no C_par, 1/pi for a very large one
    assert mdl.current_gain(0.0, 600.0, 1.571e9) == pytest.approx(2 / np.pi, rel=1e-9)
    assert mdl.current_gain(1e-6, 600.0, 1.571e9) == pytest.approx(1 / np.pi, rel=1e-4)
    # at w C_par R_T = 1: |2 + j| / |1 + j| / pi
    c = 1 / (2 * np.pi * 1.571e9 * 600.0)
    assert mdl.current_gain(c, 600.0, 1.571e9) == pytest.approx(np.sqrt(5 / 2) / np.pi, rel=1e-9)


def test_tank_fit_known_rlc():
    l_, c, r_p = 10e-9, 1.0e-12, 1200.0           # differential: 5 nH a side, 1.2 kOhm across
    f = np.linspace(1.4e9, 1.8e9, 41)
    w = 2 * np.pi * f
    y = 1 / r_p + 1j * (w * c - 1 / (w * l_))
    fit = mdl.tank_fit(f, y)
    f0 = 1 / (2 * np.pi * np.sqrt(l_ * c))
    assert fit["f0"] == pytest.approx(f0, rel=1e-6)
    assert fit["q"] == pytest.approx(r_p * 2 * np.pi * f0 * c, rel=1e-6)
    assert fit["r_t"] == pytest.approx(r_p / 2, rel=1e-6)
    assert abs(mdl.tank_impedance(fit, f0)) == pytest.approx(r_p / 2, rel=1e-6)


def test_tank_fit_no_resonance_fails():
    f = np.linspace(1.4e9, 1.8e9, 11)
    with pytest.raises(ValueError):
        mdl.tank_fit(f, 1e-3 + 1j * 2 * np.pi * f * 1e-12)     # a capacitor alone


def test_friis_known_gains():
    # 2 dB then 10 dB noise figure after 10 dB of gain: F = 1.585 + (10 - 1) / 10 = 2.485
    f = mdl.friis([10 ** 0.2, 10.0], [10.0])
    assert f == pytest.approx(10 ** 0.2 + 0.9, rel=1e-12)
    assert mdl.friis([2.0, 3.0, 5.0], [4.0, 2.0]) == pytest.approx(2 + 2 / 4 + 4 / 8)


def test_leeson_known_q():
    # f0 1.5 GHz, Q 10, 1 MHz off: (f0 / (2 Q df))^2 = 5625; 2 F k T / P with F 2, T 290 K,
    # P 1 mW: 1.601e-17; L = 10 log10(1.601e-17 x 5626) = -130.45 dBc/Hz
    got = mdl.leeson_dbc_hz(1.5e9, 10.0, 1e-3, 1e6, 2.0, 290.0)
    want = 10 * np.log10(2 * 2 * 1.380649e-23 * 290 / 1e-3 * (1 + 5625))
    assert got == pytest.approx(want, abs=1e-9)
    assert got == pytest.approx(-130.45, abs=0.02)
    # doubling Q lowers it by 6 dB (catches a missing square)
    assert mdl.leeson_dbc_hz(1.5e9, 20.0, 1e-3, 1e6, 2.0, 290.0) - got == pytest.approx(-6.02, abs=0.01)


def test_pushing():
    # 50 MHz/mA and 0.2 nA/rtHz at 1 MHz: (5e10 x 2e-10)^2 / 2 / 1e12 = 5e-11 -> -103.0 dBc/Hz
    assert mdl.pushing_dbc_hz(5e10, (2e-10) ** 2, 1e6) == pytest.approx(-103.01, abs=0.01)


def test_iip3_from_cubic():
    # y = x - x^3 / 3: A_IIP3 = sqrt(4/3 x 3) = 2
    assert mdl.iip3_amplitude(1.0, -1 / 3) == pytest.approx(2.0)
    x = np.linspace(-0.1, 0.1, 41)
    a1, a3 = mdl.cubic_terms(x + 0.5, 0.02 * x + 0.3 * x ** 3, 0.5, 0.1)
    assert a1 == pytest.approx(0.02) and a3 == pytest.approx(0.3)
    assert mdl.dbm_from_pin_amplitude(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)


def test_switched_cap_and_switching_resistance():
    # A.6 tends to 1 / (2 C f) x 4 f C R_T x 2 = 4 R_T for small C (a -> large: (1+e)/(1-e) -> 1,
    # so R -> 1 / (2 C f)); and for large C, a -> 0: R -> 1 / (2 C f) x 2 / a = 4 R_T
    assert mdl.r_x_switched_cap(1e-9, 600.0, 1.571e9) == pytest.approx(4 * 600.0, rel=1e-3)
    assert mdl.r_x_switched_cap(1e-16, 600.0, 1.571e9) == pytest.approx(1 / (2 * 1e-16 * 1.571e9), rel=1e-6)
    assert mdl.r_x_switching(600.0) == 2400.0


def test_overlap_weight_and_switching_gain():
    vd = np.linspace(-1, 1, 401)
    g = np.where(np.abs(vd) < 0.1, 1.0, 0.0)         # conducts together within +-0.1 V
    # a 1 V sinusoid spends (2 / pi) asin(0.1) of its period within +-0.1 V
    assert mdl.overlap_weight(g, vd, 1.0) == pytest.approx(2 / np.pi * np.arcsin(0.1), rel=0.02)
    assert mdl.switching_instant_gain(2e-3, 1.0) == pytest.approx(2e-3 / np.pi)


def test_trim_step_error():
    w = [5.6e-15 * 2 ** k for k in range(7)]
    c_rest = 1.73e-12
    f63, f64 = mdl.bank_lo(c_rest, w, 63), mdl.bank_lo(c_rest, w, 64)
    f62 = mdl.bank_lo(c_rest, w, 62)
    assert mdl.trim_step_error(c_rest, w, 63) == pytest.approx(max(f62 - f63, f63 - f64) / 2)
    assert 1.0e6 < mdl.trim_step_error(c_rest, w, 63) < 1.5e6
