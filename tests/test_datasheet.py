"""The datasheet's and the mismatch summary's reading of a run folder (tests/cases/signoff_run is
made up: a few rows and bench runs, one run with no log and one with a figure missing)."""
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet  # noqa: E402
import mc_summary  # noqa: E402
from ramlmv import runfolder  # noqa: E402
from ramlmv.runfolder import Point, RunError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "signoff_run")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "x_ss_bcs_cold"]


@pytest.fixture
def case(tmp_path):
    """A copy of the made-up run, and a doc folder with no mc.md or layout pictures."""
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (tmp_path / "doc").mkdir()
    return run, tmp_path / "doc"


def sheet(run, doc):
    return datasheet.Sheet(str(run), str(doc))


def test_printed_figures():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "dm_pm_deg = 7.1995400000e+01",
        "  idd_ma   =  1.5",
        "idd_ma = 1.6",
        "gain = failed",
        "Error: measure  zin_ohm  (no crossing)",
        "raw = 1234 bytes.",
        "label = text",
    ])
    f = runfolder.figures(text)
    assert f["dm_pm_deg"] == [71.9954]
    assert f["idd_ma"] == [1.5, 1.6]
    assert math.isnan(f["gain"][0]) and math.isnan(f["zin_ohm"][0]) and math.isnan(f["label"][0])
    assert "raw" not in f and "doing" not in f


def test_points_from_folders_and_where():
    assert runfolder.parse_point("ss_cold_sample_2", CORNERS) == Point("ss_cold", 2, "")
    assert runfolder.parse_point("tt_temp_-20", CORNERS) == Point("tt", 0, "temp=-20")
    assert runfolder.parse_point("x_ss_bcs_cold", CORNERS) == Point("x_ss_bcs_cold", 0, "")
    assert runfolder.parse_where("ff_hot sample 1", CORNERS) == Point("ff_hot", 1, "")
    assert runfolder.parse_where("tt temp=85", CORNERS) == Point("tt", 0, "temp=85")
    with pytest.raises(RunError):
        runfolder.parse_point("fs_sample_1", CORNERS)


def test_missing_log_and_figure_are_not_measured(case):
    md = sheet(*case).markdown()
    # tt sample 2 printed no amp_v, ss_cold sample 1 left no log: neither becomes a number
    assert "0.5 V (1 run); not measured at tt sample 2: no line 'amp_v = number'" in md
    assert "ss_cold sample 1: no line 'amp_v = number' (no log in" in md
    assert "| amp_v | 0.5 | not measured | not measured |" in md
    assert "| dc_gain_db | no value |" in md
    # the peak of the tank node is the corner's VDD plus the amplitude: 1.2 + 0.5 V at tt
    assert "peak VDD + amplitude: 1.7 V, highest at tt sample 1" in md


def test_tuning_gain_and_its_sign(case):
    md = sheet(*case).markdown()
    # +3 MHz at 0.2 V and -5 MHz at 1.0 V from mid-rail (0.6 V at tt): -8 MHz over 0.8 V
    assert "tuning gain 0.2 to 1 V: -10 MHz/V (1 run); -7.5 MHz/V below mid-rail, -12.5 MHz/V above" in md
    assert "sign -1: the LO falls as VTUNE rises" in md


def test_noise_terms_add_up(case):
    md = sheet(*case).markdown()
    # terms 1, 0.5, 0.5: F = 3, 4.77 dB; m0 half of F - 1, and 3.01 dB alone
    assert "| tt | 4.77 dB | 1, 50.0%, 3.01 dB | 0.5, 25.0%, 1.76 dB | 0.5, 25.0%, 1.76 dB | 4.77 dB |" in md
    assert "| ss_cold | not measured |" in md


def test_noise_figure_verdict_in_words(case):
    md = sheet(*case).markdown()
    # the made-up run's tt figure, 4.77 dB, is under the row's 8 dB; ss_cold printed none
    assert "Row noise_figure, at most 8 dB: met at tt (4.77 dB). Not measured at ss_cold." in md
    run, doc = case
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("nf_dsb_db = 4.771", "nf_dsb_db = 9.39"))
    md = sheet(run, doc).markdown()
    assert "the noise figure fails the specification at tt (9.39 dB)." in md


def test_no_model_bench(case):
    run, doc = case
    shutil.rmtree(run / "spec" / "model")
    md = sheet(run, doc).markdown()
    assert "Noise figure and every source: not measured: no model bench in this run." in md
    assert "| iip3_dbm | input third-order intercept | not measured: no model bench in this run |" in md
    assert "| lmv | not measured: no model bench in this run |" in md
    assert not (doc / "model_noise.png").exists()


def test_bulk_over_the_bound_is_stated(case):
    md = sheet(*case).markdown()
    assert ("The channel bench's largest |Vgb|, |Vdb| or |Vsb| (vmax_bulk_v) is over the kit's 1.6 V bound at "
            "tt sample 1 (1.700 V).") in md
    assert "The tank bench's largest |Vgb|" not in md
    assert "channel, to the bulk: 1.700 V, bank.xsw0 vdb (tt sample 1)" in md


def test_plots_are_small_and_named(case):
    run, doc = case
    s = sheet(run, doc)
    s.markdown()
    assert set(s.plots) == {"gain_s11.png", "lo_code.png", "vtune.png", "model_noise.png"}
    for p in s.plots:
        assert os.path.getsize(doc / p) < 100_000


def test_tank_curve_from_weights():
    # a linear binary bank: C(code) = c0 + code x LSB
    v = {"c0_ff": 1600.0, "fit_kappa_per_ff": 0.0, **{f"weight_{k}_ff": 5.0 * 2 ** k for k in range(7)}}
    codes, f = datasheet.Sheet.tank_curve(None, v)
    direct = 1 / (2 * np.pi * np.sqrt(5e-9 * (1600 + 5.0 * codes) * 1e-15)) / 1e6
    assert f == pytest.approx(direct, rel=1e-9)
    assert f[0] == pytest.approx(1779.4, abs=0.1)
    # curvature: kappa S^2 adds to C, so the LO at the top code falls
    _, f2 = datasheet.Sheet.tank_curve(None, dict(v, fit_kappa_per_ff=1e-4))
    assert f2[127] < f[127] and f2[0] == f[0]


@pytest.mark.parametrize("damage, words", [
    (lambda r: os.remove(r / "report.json"), "report.json is missing"),
    (lambda r: (r / "report.json").write_text("{ garbled"), "garbled"),
    (lambda r: (r / "report.json").write_text(json.dumps({"verdict": "PARTIAL", "not_run": ["faults"]})), "partial run"),
    (lambda r: os.remove(r / "spec" / "values.csv"), "values.csv is missing"),
    (lambda r: (r / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nconv_gain,tt sample 1,abc,dB,schematic\n"),
     "no number"),
    (lambda r: (r / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nno_row,tt sample 1,1,dB,schematic\n"),
     "not in the configuration"),
    (lambda r: (r / "spec" / "table.md").write_text("| Row | Limit | Status |\n|---|---|---|\n| a | b | c |\n"), "rows in the table"),
    (lambda r: os.remove(r / "spec" / "channel" / "tt_sample_1" / "cells.spice") or
     os.remove(r / "spec" / "channel" / "tt_sample_2" / "cells.spice") or
     os.remove(r / "spec" / "channel" / "ss_cold_sample_1" / "cells.spice"), "no cells.spice"),
])
def test_a_damaged_run_stops_the_datasheet(case, damage, words):
    run, doc = case
    damage(run)
    with pytest.raises((RunError, datasheet.DatasheetError), match=words):
        sheet(run, doc).markdown()


def test_commit_from_the_inputs():
    blob = subprocess.run(["git", "-C", ROOT, "show", "HEAD:README.md"], capture_output=True, check=True).stdout
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, check=True, text=True).stdout.strip()
    commit, n = runfolder.commit_of_inputs({"README.md": hashlib.sha256(blob).hexdigest()}, ROOT, depth=1)
    assert (commit, n) == (head, 1)
    assert runfolder.commit_of_inputs({"README.md": "0" * 64}, ROOT, depth=1) == (None, 1)
    # a run that started before the commit was made is not that commit's
    made = int(subprocess.run(["git", "-C", ROOT, "log", "-1", "--format=%ct"], capture_output=True, check=True,
                              text=True).stdout)
    assert runfolder.commit_of_inputs({"README.md": hashlib.sha256(blob).hexdigest()}, ROOT, depth=1,
                                      before=made - 1)[0] != head


@pytest.mark.parametrize("values", [[60.0, 70.0, 80.0], [80.0, 70.0, 60.0]])
def test_mc_worst_in_both_orders(values):
    # a row with a min: the smallest is worst; with a max: the largest
    mean, sigma, worst, i = mc_summary.stats(values, mc_summary.direction([{"name": "r", "min": 0}]))
    assert (mean, worst, values[i]) == (70.0, 60.0, 60.0)
    assert sigma == pytest.approx(10.0)
    _, _, worst, _ = mc_summary.stats(values, mc_summary.direction([{"name": "r", "max": 100}]))
    assert worst == 80.0


def test_mc_lists_a_failed_sample(tmp_path):
    spec = tmp_path / "headroom" / "spec" / "headroom"
    for k, text in ((1, "sat_margin_mv = 60\n"), (2, "sat_margin_mv = 70\n"), (3, None)):
        d = spec / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "cells.spice").write_text("* The cells of bench headroom\n* lmv, extracted by the project\n* vgamp\n")
        if text:
            (d / "run.log").write_text(text)
    body, failures = mc_summary.summarise(str(tmp_path), [("headroom", ["tt"], 3)])
    assert "| sat_margin_mv | headroom | at least 0 | tt | 2 of 3, 1 failed | 65 | 7.071 | 60 | sample 1 |" in body
    assert failures and "tt sample 3" in failures[0] and "no log" in failures[0]


def test_mc_a_figure_that_no_sample_prints(tmp_path):
    spec = tmp_path / "startup" / "spec" / "startup"
    for k in (1, 2):
        d = spec / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "cells.spice").write_text("* The cells of bench startup\n* bias\n")
        (d / "run.log").write_text("i_bias_ua = 22\n")
    body, failures = mc_summary.summarise(str(tmp_path), [("startup", ["tt"], 2)])
    assert "| bias_settle_ns | bias_startup | at most 150 | tt | 0 of 2, 2 failed |  |  |  | not measured |" in body
    assert "- tt, bias_settle_ns: not measured: no sample printed a line 'bias_settle_ns = number'" in body
    assert failures == ["startup tt bias_settle_ns: no sample printed it"]


def test_no_plot_stands_from_an_earlier_run(case):
    run, doc = case
    shutil.rmtree(run / "spec" / "model")
    (doc / "model_noise.png").write_bytes(b"an earlier run's plot")
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "datasheet.py"), str(run), "--doc", str(doc)],
                   check=True, capture_output=True)
    assert not (doc / "model_noise.png").exists()
    assert (doc / "lo_code.png").exists() and (doc / "datasheet.md").exists()
