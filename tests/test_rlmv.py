"""R_LMV from a tone in series with the amplifier's inputs: a synthetic channel of known IF port,
buried under the LO's harmonics and the tone's sidebands, read back through a raw file; the noise
gain's equation; the split top cell. A factor of 2, a swapped sign, a missing or garbled trace
and a dead oscillator fail."""
import numpy as np
import pytest

from ramlmv import model as mdl
from ramlmv import modelruns as mr
from ramlmv.measure import MeasureError

F_T, F_LO, V_T = 40e6, 1470.2e6, 2e-3
R, C = 120.0, 2e-12                       # the cell: 120 ohm and 2 pF, differential
RF, CF = 1e3, 6e-12
A = 5.0 * np.exp(-1j * np.radians(96))    # the amplifier's gain at 40 MHz
T0, T1 = 30e-9, 55e-9
NAMES = ("v(lop)", "v(lon)", "v(ifp)", "v(ifn)", "v(vgp)", "v(vgn)", "v(outp)", "v(outn)", "i(vtp)", "i(vtn)")


def port_phasors(r=R, c=C, a=A, f=F_T, v_t=V_T):
    """The loop solved: x - v_ifd = v_t, v_od = A x, -(v_od + x) / (2 Z_f) = Y v_ifd."""
    w = 2 * np.pi * f
    y = 1 / r + 1j * w * c
    z_f = RF / (1 + 1j * w * RF * CF)
    x = 2 * z_f * y * v_t / (a + 1 + 2 * z_f * y)
    v_ifd = x - v_t
    return {"v_ifd": v_ifd, "x": x, "v_od": a * x, "i_d": y * v_ifd}, y, z_f


def traces(amp=0.5, sign=1.0, extra=0.0, seed=3):
    """The run's ten vectors on a jittered 8 ps grid: each differential tone with the LO's odd
    harmonics (35 mV at the LO on the IF nodes), its sidebands at k f_LO +- f_T, a common mode,
    a DC and a drift; `extra` adds an unfitted 97 MHz tone to the current."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.r_[0.0, rng.uniform(4e-12, 8e-12, 10000)])
    t = t[t <= 56e-9]
    ph, _, _ = port_phasors()
    lo_amp = {"v_ifd": 35e-3, "x": 30e-3, "v_od": 30e-3, "i_d": 175e-6}

    def diff(name):
        p = ph[name]
        y = np.real(p * np.exp(2j * np.pi * F_T * t)) + 0.01 * abs(p) + 3e5 * abs(p) * (t - T0)
        for h in range(1, 22, 2):
            y += lo_amp[name] / h ** 1.3 * np.cos(2 * np.pi * h * F_LO * t + 0.3 * h)
        for k in (1, 2, 3):
            for s in (1, -1):
                y += 0.4 * abs(p) / k * np.cos(2 * np.pi * (k * F_LO + s * F_T) * t + k + s)
        return y

    cm_v = 0.74 + 20e-3 * np.cos(2 * np.pi * 2 * F_LO * t)
    cm_i = 40e-6 * np.cos(2 * np.pi * 2 * F_LO * t + 0.5)
    lo = amp * np.cos(2 * np.pi * F_LO * t + 0.2)
    v_ifd, x, v_od = diff("v_ifd"), diff("x"), diff("v_od")
    i_d = diff("i_d") + extra * abs(ph["i_d"]) * np.cos(2 * np.pi * 97e6 * t)
    v = {"v(lop)": 1.2 + lo, "v(lon)": 1.2 - lo,
         "v(ifp)": cm_v + v_ifd / 2, "v(ifn)": cm_v - v_ifd / 2,
         "v(vgp)": cm_v + x / 2, "v(vgn)": cm_v - x / 2,
         "v(outp)": 0.7 + v_od / 2, "v(outn)": 0.7 - v_od / 2,
         "i(vtp)": cm_i + sign * i_d, "i(vtn)": cm_i - sign * i_d}
    return t, v


def write_raw(path, t, v, names=NAMES):
    head = ["Title: model_rlmv", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names) + 1}", f"No. Points: {len(t)}", "Variables:", "\t0\ttime\ttime"]
    head += [f"\t{k + 1}\t{n}\t{'current' if n.startswith('i(') else 'voltage'}" for k, n in enumerate(names)]
    data = np.column_stack([t] + [v[n] for n in names]).astype("<f8")
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(data.tobytes())
    return path


def measure(tmp_path, **kw):
    names = kw.pop("names", NAMES)
    t, v = traces(**kw)
    sig = mr.r_lmv_signals(write_raw(tmp_path / "model_rlmv.raw", t, v, names))
    return mr.r_lmv_measure(*sig, F_T, T0, T1)


def test_known_port_read_back(tmp_path):
    p = measure(tmp_path)
    ph, y, z_f = port_phasors()
    assert p["r_lmv"] == pytest.approx(R, rel=5e-3)
    assert p["c_lmv"] == pytest.approx(C, rel=0.05)
    assert p["a"] == pytest.approx(A, rel=5e-3)
    assert p["z_f"] == pytest.approx(z_f, rel=5e-3)
    assert p["t"] == pytest.approx(ph["v_od"] / V_T, rel=5e-3)
    assert p["f_lo"] == pytest.approx(F_LO, rel=1e-6)
    assert p["amp_end"] == pytest.approx(0.5, rel=0.02)
    assert p["resid"] < 0.15          # the LO's 21st harmonic on a linear interpolation


def test_swapped_current_fails(tmp_path):
    # the sources' currents the wrong way round read a negative conductance: no passive port
    with pytest.raises(MeasureError, match="passive"):
        measure(tmp_path, sign=-1.0)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(MeasureError, match="no traces"):
        measure(tmp_path, names=NAMES[:-1])


def test_garbled_trace_fails(tmp_path):
    t, v = traces()
    v["v(ifp)"][100] = np.nan
    with pytest.raises(MeasureError):
        mr.r_lmv_signals(write_raw(tmp_path / "model_rlmv.raw", t, v))


def test_dead_oscillator_fails(tmp_path):
    with pytest.raises(MeasureError, match="floor"):
        measure(tmp_path, amp=0.25)


def test_large_residual_fails(tmp_path):
    with pytest.raises(MeasureError, match="residual"):
        measure(tmp_path, extra=2.0)


def test_window_under_one_period_fails():
    t = np.linspace(0, 60e-9, 6001)
    with pytest.raises(MeasureError, match="period"):
        mr.tone_phasors(t, {"a": np.cos(2 * np.pi * F_T * t)}, F_T, F_LO, 30e-9, 50e-9)


def test_noise_gain_known_values():
    # a large A: 1 + Z_f / (R_LMV / 2); 1 kOhm over 100 ohm a side is 11
    assert mdl.noise_gain(1e3, 1 / 200.0, 1e9) == pytest.approx(11.0, rel=1e-6)
    # a finite A of 11 halves it: 11 / (1 + 11 / 11)
    assert mdl.noise_gain(1e3, 1 / 200.0, 11.0) == pytest.approx(5.5, rel=1e-9)
    # with a large A the tone's gain is 2 Z_f Y, the noise gain |1 + 2 Z_f Y| (the tone sits
    # ahead of the node that Z_f feeds, the amplifier's noise behind it)
    ph, y, z_f = port_phasors(a=1e9)
    port = mdl.if_port(**ph)
    assert port["t"] == pytest.approx(2 * z_f * y, rel=1e-6)
    assert mdl.noise_gain(z_f, y, 1e9) == pytest.approx(abs(1 + port["t"]), rel=1e-6)


def test_if_port_inputs():
    ph, y, z_f = port_phasors()
    port = mdl.if_port(**ph)
    assert port["r_lmv"] == pytest.approx(R, rel=1e-9)
    assert port["z_f"] == pytest.approx(z_f, rel=1e-9)
    with pytest.raises(ValueError):
        mdl.if_port(ph["v_ifd"], ph["x"], ph["v_od"], -ph["i_d"])
    with pytest.raises(ValueError):
        mdl.if_port(ph["v_ifd"], ph["x"], np.nan, ph["i_d"])


def test_top_split():
    text = mr.top_split()
    assert ".subckt ramlmv_if RFIN OUTP OUTN LOP LON VTUNE D0 D1 D2 D3 D4 D5 D6 VDD VSS IFP IFN VGP VGN" in text
    lines = [ln.split() for ln in text.splitlines()]
    xvg = [ln for ln in lines if ln and ln[0] == "XVG"]
    xlmv = [ln for ln in lines if ln and ln[0] == "XLMV"]
    assert xvg[0][1:3] == ["VGP", "VGN"] and xlmv[0][5:7] == ["IFP", "IFN"]
    # every other device line is the top cell's own
    with open(f"{mr.ROOT}/cells/ramlmv.sp") as f:
        top = [ln.split() for ln in f if ln[:1].upper() == "X"]
    assert [ln for ln in lines if ln and ln[0][:1] == "X" and ln[0] != "XVG"] == [ln for ln in top if ln[0] != "XVG"]


def _m0_raw(tmp_path, names=("v(xdut.xls.m)",), value=None):
    """lsrc's series-resistance voltage of M0 at 1.4 mA on 0.82 ohm, with ripple at 2 f_LO and the
    start-up's rise before the window."""
    t, _ = traces()
    r = 0.82
    v = r * (1.4e-3 - 0.3e-3 * np.exp(-t / 5e-9)) + 0.2e-3 * np.cos(2 * np.pi * 2 * F_LO * t) \
        if value is None else value(t)
    return write_raw(tmp_path / "m0.raw", t, {n: v for n in names}, names), r


def test_mean_current_known_value(tmp_path):
    path, r = _m0_raw(tmp_path)
    got = mr.mean_current(path, "v(xdut.xls.m)", r, T0, T1)
    assert got == pytest.approx(1.4e-3, rel=2e-3)         # a factor of 2 or a wrong r fails
    assert mr.mean_current(path, "v(xdut.xls.m)", 2 * r, T0, T1) == pytest.approx(0.7e-3, rel=2e-3)


def test_mean_current_missing_or_garbled_fails(tmp_path):
    path, r = _m0_raw(tmp_path, names=("v(other)",))
    with pytest.raises(MeasureError):
        mr.mean_current(path, "v(xdut.xls.m)", r, T0, T1)
    path, r = _m0_raw(tmp_path, value=lambda t: np.full_like(t, np.nan))
    with pytest.raises(MeasureError):
        mr.mean_current(path, "v(xdut.xls.m)", r, T0, T1)
    path, r = _m0_raw(tmp_path)
    with pytest.raises(MeasureError):
        mr.mean_current(path, "v(xdut.xls.m)", 0.0, T0, T1)
    with pytest.raises(MeasureError):
        mr.mean_current(path, "v(xdut.xls.m)", r, T0, 80e-9)   # past the run's end
