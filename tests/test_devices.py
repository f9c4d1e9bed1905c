"""The device-voltage watch (ramlmv/devices.py): every MOS of a cell is found and mapped to the
deck's nets, and the largest voltage across any of them is found, whichever device holds it."""
import numpy as np
import pytest

from ramlmv import devices

CASE = "tests/cases/mini_lmv.sp"


def test_devices_are_read_from_the_netlist_with_the_top_cells_nets():
    got = devices.cell_devices("lmv", CASE)
    assert got == [("lmv.xm1", "lop", "lon", "xdut.ifp", "0"),
                   ("lmv.xm0", "xdut.xlmv.x", "xdut.xlmv.g", "xdut.s0", "0")]


def test_the_real_cells_have_their_devices():
    names = [d[0] for d in devices.watched()]
    for dev in ("lmv.xm0", "lmv.xm1", "lmv.xm2", "lmv.xm3", "lmv.xm4"):
        assert dev in names
    assert sum(n.startswith("bank.") for n in names) >= 7 + 2   # seven switches, two varactors


def test_a_cell_with_other_ports_is_refused(tmp_path):
    bad = tmp_path / "lmv.sp"
    bad.write_text(".subckt lmv G0 S0 TP TN IFP IFN VB0 VDD VSS\nXM1 TP TN IFP VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(ValueError):
        devices.cell_devices("lmv", str(bad))


def _traces(a, b):
    t = np.linspace(0, 10e-9, 1001)
    w = np.sin(2 * np.pi * 1.5e9 * t)
    v = {"v(lop)": 1.2 + a * w, "v(lon)": 1.2 - a * w, "v(xdut.ifp)": 0.6 + 0 * t,
         "v(xdut.xlmv.x)": 0.4 + 0 * t, "v(xdut.xlmv.g)": 0.55 + b * w, "v(xdut.s0)": 0 * t}
    return t, v


@pytest.mark.parametrize("a,b,who", [(0.7, 0.1, "lmv.xm1 vgd"), (0.1, 1.5, "lmv.xm0 vgs")])
def test_largest_voltage_is_found_on_either_device(a, b, who):
    devs = devices.cell_devices("lmv", CASE)
    t, v = _traces(a, b)
    (vmax, which), _ = devices.largest(t, v, 0, 10e-9, devs)
    assert which == who
    want = 2 * a if who.startswith("lmv.xm1") else 0.55 + b
    assert vmax == pytest.approx(want, rel=2e-3)


def test_an_empty_window_fails():
    devs = devices.cell_devices("lmv", CASE)
    t, v = _traces(0.5, 0.1)
    with pytest.raises(ValueError):
        devices.largest(t, v, 20e-9, 30e-9, devs)
