"""Checks of scripts/fmax.py: reading a sweep, the verdict at each period and the highest clock."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import fmax  # noqa: E402


def sweep():
    return fmax.read_values((CASES / "fmax_values.csv").read_text())


def test_reads_each_run_by_corner_and_period():
    runs = sweep()
    assert sorted(runs) == [("sf_hot", 4.0), ("sf_hot", 8.0), ("tt", 4.0), ("tt", 8.0)]
    assert runs[("tt", 8.0)]["split_fast_mv"] == pytest.approx(300.636)
    assert runs[("sf_hot", 4.0)]["fast_sae_in_time"] == 0
    assert runs[("tt", 4.0)]["netlist"] == "schematic"


def test_known_verdicts():
    verdict = fmax.verdicts(sweep())
    assert verdict[("tt", 4.0, "fast")] == "pass"
    assert verdict[("tt", 4.0, "robust")] == "pass"
    assert verdict[("sf_hot", 8.0, "fast")] == "pass"
    assert verdict[("sf_hot", 4.0, "fast")] == "sae after the clock fell"
    assert verdict[("sf_hot", 4.0, "robust")] == "sae after the clock fell"


def test_halved_split_fails():
    runs = sweep()
    runs[("tt", 4.0)]["split_fast_mv"] = 300.636 / 2
    verdict = fmax.verdicts(runs)
    assert verdict[("tt", 4.0, "fast")].startswith("split 150 mV")
    assert verdict[("tt", 4.0, "robust")] == "pass"


def test_wrong_sign_split_fails():
    runs = sweep()
    runs[("tt", 4.0)]["split_robust_mv"] = -389.6
    assert fmax.verdicts(runs)[("tt", 4.0, "robust")].startswith("split -390 mV")


def test_robust_split_under_the_specification_fails():
    runs = sweep()
    runs[("tt", 8.0)]["split_robust_mv"] = 195.0
    runs[("tt", 4.0)]["split_robust_mv"] = 194.0
    assert fmax.verdicts(runs)[("tt", 4.0, "robust")] == "split 194 mV, under 200 mV"


def test_failing_reference_passes_nothing():
    runs = sweep()
    runs[("tt", 8.0)]["writes_ok"] = 1
    verdict = fmax.verdicts(runs)
    assert verdict[("tt", 8.0, "fast")] == "write failed"
    assert verdict[("tt", 4.0, "fast")].startswith("no passing 8 ns run")


def test_lost_start_and_wrong_read_fail():
    runs = sweep()
    runs[("tt", 4.0)]["start_ok"] = 9
    runs[("sf_hot", 8.0)]["robust_reads_ok"] = 1
    verdict = fmax.verdicts(runs)
    assert verdict[("tt", 4.0, "fast")] == "start state lost"
    assert verdict[("sf_hot", 8.0, "robust")] == "read wrong"
    assert verdict[("sf_hot", 8.0, "fast")] == "pass"


def test_highest_in_both_orders():
    passes = {("tt", 8.0, "fast"): "pass", ("tt", 4.0, "fast"): "pass", ("tt", 3.0, "fast"): "read wrong"}
    assert fmax.highest(passes, "tt", "fast") == (4.0, False)
    assert fmax.highest(dict(reversed(list(passes.items()))), "tt", "fast") == (4.0, False)


def test_highest_needs_every_longer_period():
    verdict = {("tt", 8.0, "fast"): "pass", ("tt", 5.0, "fast"): "read wrong", ("tt", 4.0, "fast"): "pass"}
    assert fmax.highest(verdict, "tt", "fast") == (8.0, True)
    verdict[("tt", 8.0, "fast")] = "write failed"
    assert fmax.highest(verdict, "tt", "fast") == (None, True)
    with pytest.raises(fmax.FmaxError):
        fmax.highest(verdict, "ss_cold", "fast")


def test_missing_figure_fails():
    runs = sweep()
    del runs[("tt", 4.0)]["fast_sae_in_time"]
    with pytest.raises(fmax.FmaxError, match="fast_sae_in_time missing"):
        fmax.verdicts(runs)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\n",
    "row,where,value,unit,netlist\nslice_rw_start_ok,tt period=8e-09,ten,checks,schematic\n",
    "row,where,value,unit,netlist\nslice_rw_start_ok,tt period=8e-09,10,checks\n",
    "row,where,value,unit,netlist\nslice_rw_start_ok,tt,10,checks,schematic\n",
    "row,where,value,unit,netlist\nstrike_hold,tt,0,cells,schematic\n",
])
def test_garbled_values_fail(text):
    with pytest.raises(fmax.FmaxError):
        fmax.read_values(text)


def test_result_round_trip(tmp_path):
    rows, verdict = fmax.result_rows(sweep(), "build/fmax/run")
    path = tmp_path / "fmax.csv"
    fmax.write_result(rows, "a test", "0000000", path)
    assert path.read_text().startswith("# Written by scripts/fmax.py")
    back = fmax.read_result(path.read_text())
    assert fmax.verdict_of_result(back) == verdict
    row = [r for r in back if r["corner"] == "tt" and r["period_ns"] == "4" and r["speed"] == "fast"][0]
    assert row["access_ns"] == "2.276"
    assert row["run"] == "build/fmax/run/spec/slice_rw/tt_period_4e-09"
    failed = [r for r in back if r["corner"] == "sf_hot" and r["period_ns"] == "4"][0]
    assert failed["access_ns"] == ""


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "corner,period_ns,speed\ntt,4,fast\n",
    (CASES / "sheet_fmax.csv").read_text().replace("tt,4,fast,pass", "tt,four,fast,pass"),
    (CASES / "sheet_fmax.csv").read_text().replace("tt,4,fast,pass", "tt,4,quick,pass"),
    (CASES / "sheet_fmax.csv").read_text().replace(",schematic,build/fmax/run/spec/slice_rw/tt_period_8e-09", "", 1),
])
def test_garbled_result_fails(text):
    with pytest.raises(fmax.FmaxError):
        fmax.read_result(text)


def test_run_log_figures():
    text = ("split_fast_mv       =  2.91532e+02\n"
            "access_fast_ns      =   failed\n"
            "sae_robust_ns       =  1.50944e+00\n"
            "start_ok            =  1.00000e+01\n"
            "Netlist line no. 12:\n")
    assert fmax.read_run_log(text) == {"split_fast_mv": pytest.approx(291.532), "sae_robust_ns": pytest.approx(1.50944)}


@pytest.mark.parametrize("text", ["split_fast_mv = 2.9e+02x\n", "split_fast_mv = 290\nsplit_fast_mv = 291\n"])
def test_garbled_run_log_fails(text):
    with pytest.raises(fmax.FmaxError):
        fmax.read_run_log(text)


def test_passing_speed_needs_its_timing(tmp_path):
    rows, _ = fmax.result_rows(sweep(), "build/fmax/run")
    assert all(row["access_ns"] for row in rows if row["verdict"] == "pass")
    runs = sweep()
    del runs[("tt", 4.0)]["access_fast_ns"]
    with pytest.raises(fmax.FmaxError, match="access_fast_ns missing"):
        fmax.result_rows(runs, "build/fmax/run")
