"""tools/pexmerge.py: fingers of one device merge into m copies of one finger with their mean
diffusion areas on the side each lies on; dummies go; every other line stays."""
import importlib.util

import pytest

spec = importlib.util.spec_from_file_location("pexmerge", "tools/pexmerge.py")
pexmerge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pexmerge)


def merged():
    lines, n = pexmerge.merge(open("tests/cases/fingers.spice").readlines())
    return lines, n


def params(line):
    return dict(p.split("=") for p in line.split()[6:])


def test_fingers_merge_into_m_copies_of_one_finger_with_areas_on_their_own_side():
    lines, n = merged()
    assert n == 2
    dev = [ln for ln in lines if ln.lower().startswith("xm_")]
    first = dev[0].split()
    assert first[0] == "xm_a_g_b"             # named by its drain, gate and source nets
    assert first[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    p = params(dev[0])
    assert (p["w"], p["l"], p["ng"], p["m"]) == ("4u", "0.13u", "1", "3")
    # A carries 0.5p from each of the three fingers, B 0.4p: each copy their mean
    assert pexmerge.value(p["ad"]) == pytest.approx(0.5e-12)
    assert pexmerge.value(p["as"]) == pytest.approx(0.4e-12)
    assert pexmerge.value(p["pd"]) == pytest.approx(3e-6)
    assert pexmerge.value(p["ps"]) == pytest.approx(2e-6)
    assert p["pre_layout"] == "0"             # as Magic wrote it


def test_fingers_of_unequal_width_are_refused():
    with pytest.raises(ValueError):
        pexmerge.merge(["X1 A G B VSS sg13_lv_nmos w=4u l=0.13u\n",
                        "X2 B G A VSS sg13_lv_nmos w=3u l=0.13u\n"])


def test_a_device_of_another_gate_or_length_stays_apart_and_dummies_go():
    lines, _ = merged()
    dev = [ln for ln in lines if ln.lower().startswith("xm_")]
    assert len(dev) == 2 and dev[1].split()[1:4] == ["B", "A", "VSS"]
    assert not any(ln.startswith("X4 ") for ln in lines)


def test_other_lines_are_kept():
    lines, _ = merged()
    assert any(ln.startswith("X6 A G VSS rppd") for ln in lines)
    assert "Cw0 A B 1.5e-16" in lines


def test_a_netlist_with_m_is_refused():
    with pytest.raises(ValueError):
        pexmerge.merge(["X1 A G B VSS sg13_lv_nmos w=4u l=0.13u m=2\n"])


def test_mos_capacitors_and_varactors_stay():
    """The bank's decoupling (drain, source and bulk on VSS, gate on VMC) and its varactor
    (drain and source on VTUNE, well on VDD) are devices, not dummies: their fingers merge."""
    lines, n = pexmerge.merge([
        "X1 VSS vmc VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=10u\n",
        "X2 VSS vmc VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=10u\n",
        "X3 VTUNE gvp VTUNE VDD sg13_lv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=2u l=0.5u\n",
        "X4 VTUNE gvp VTUNE VDD sg13_lv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=2u l=0.5u\n"])
    dev = [ln.split() for ln in lines if ln.lower().startswith("xm_")]
    assert n == 2
    assert dev[0][1:6] == ["VSS", "vmc", "VSS", "VSS", "sg13_lv_nmos"]
    assert params(" ".join(dev[0]))["w"] == "5u" and params(" ".join(dev[0]))["m"] == "2"
    assert dev[1][1:6] == ["VTUNE", "gvp", "VTUNE", "VDD", "sg13_lv_pmos"]
    assert params(" ".join(dev[1]))["w"] == "2u" and params(" ".join(dev[1]))["m"] == "2"


def test_a_floating_net_goes_by_its_capacitive_divider():
    """F carries only capacitors (2 fF to A, 2 fF to B, 1 fF to VSS) and Magic's Rfloat: it goes,
    and A-B gets 2 x 2 / 5 = 0.8 fF more, A-VSS and B-VSS 0.4 fF each; a net on a device stays."""
    lines, n = pexmerge.drop_floating([
        ".subckt t A B VSS\n", "X1 A G VSS VSS sg13_lv_nmos w=1u l=0.13u\n",
        "C0 A F 2e-15\n", "C1 B F 2e-15\n", "C2 F VSS 1e-15\n", "C3 A B 1e-15\n",
        "C4 G VSS 3e-15\n", "Rfloat0 F 0 1e15\n", "Rfloat1 G 0 1e15\n", ".ends t\n"])
    assert n == 1
    caps = {tuple(ln.split()[1:3]): pexmerge.value(ln.split()[3]) for ln in lines if ln.startswith("Cw")}
    assert caps[("A", "B")] == pytest.approx(1.8e-15)
    assert caps[("A", "VSS")] == pytest.approx(0.4e-15)
    assert caps[("B", "VSS")] == pytest.approx(0.4e-15)
    assert caps[("G", "VSS")] == pytest.approx(3e-15)
    assert not any("F" in ln.split()[1:3] for ln in lines if ln.startswith("C"))
    assert any(ln.startswith("Rfloat1 G") for ln in lines)
    assert lines[-1].startswith(".ends")


def test_mim_units_merge_by_their_nets_with_area_and_perimeter_kept():
    """Three 2 x 2 um units TP-A6 become one cap_cmim of 12 um2 and 24 um of perimeter (w + l =
    12, w l = 12); a dummy with both plates on TN goes; a unit on other nets stays apart."""
    lines, n = pexmerge.merge_mims([
        "X0 TN TN cap_cmim l=2u w=2u\n", "X1 TP a6 cap_cmim l=2u w=2u\n",
        "X2 TP a6 cap_cmim l=2u w=2u\n", "X3 TN b6 cap_cmim l=2u w=2u\n",
        "X4 TP a6 cap_cmim l=2u w=2u\n"])
    assert n == (4, 2)
    mims = [ln.split() for ln in lines if "cap_cmim" in ln]
    assert [m[1:3] for m in mims] == [["TP", "a6"], ["TN", "b6"]]
    p = dict(x.split("=") for x in mims[0][4:])
    w, l = pexmerge.value(p["w"]), pexmerge.value(p["l"])
    assert w * l == pytest.approx(12e-12)
    assert 2 * (w + l) == pytest.approx(24e-6)
