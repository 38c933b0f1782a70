"""Checks of scripts/datasheet.py and the waveform reader of scripts/sheet_plots.py."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import fmax  # noqa: E402
import sheet_plots  # noqa: E402


def entries():
    return datasheet.read_values((CASES / "sheet_values.csv").read_text())


def config():
    return datasheet.load_config(ROOT / "signoff" / "ilmdice.toml")


def test_reads_values():
    rows = entries()
    assert ("access_fast", "ss_cold", "", 3.41, "ns", "schematic") in rows
    assert ("hold_leakage", "fs_cold", "temp=125", pytest.approx(44.2627), "nA", "schematic") in rows


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\naccess_fast,tt,2.28\n",
    "row,where,value,unit,netlist\naccess_fast,tt,2.28,ns\n",
    "row,where,value,unit,netlist\naccess_fast,tt,fast,ns,schematic\n",
    "row,where,value,unit,netlist\naccess_fast,tt,nan,ns,schematic\n",
    "row,where,value,unit,netlist\naccess_fast,,2.28,ns,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(text):
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(text)


def test_worst_in_both_orders():
    low, high = {"min": 200}, {"max": 4.0}
    assert datasheet.worst([270.4, 316.2], low) == 270.4
    assert datasheet.worst([316.2, 270.4], low) == 270.4
    assert datasheet.worst([2.28, 3.41], high) == 3.41
    assert datasheet.worst([3.41, 2.28], high) == 3.41
    assert datasheet.worst([17.4, 28.6], {}) == (17.4, 28.6)
    assert datasheet.worst([28.6, 17.4], None) == (17.4, 28.6)
    with pytest.raises(datasheet.SheetError):
        datasheet.worst([], high)


def test_limits_in_words():
    specs = config()[0]
    assert datasheet.limit_text(specs["access_fast"]) == "at most 4"
    assert datasheet.limit_text(specs["split_robust"]) == "at least 200"
    assert datasheet.limit_text(specs["access_fast_typical"]) == "at most 2.2, stretch"
    assert datasheet.limit_text(specs["hold_leakage"]) == "recorded"


def test_corner_table_known_answer():
    table = datasheet.grouped(entries())
    lines, missing = datasheet.corner_table(["access_fast", "split_robust", "split_fast_margin_read0"],
                                            table, config(), "extracted")
    assert missing == ["split_fast_margin_read0"]
    assert lines[0] == "| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit | Netlist |"
    assert lines[2] == "| access_fast | at most 4 | 2.28 | 3.41 |  |  |  | ns | extracted column, rest schematic |"
    assert lines[3] == "| split_robust | at least 200 | 316 |  |  | 270 |  | mV | extracted column, rest schematic |"


def test_sources():
    table = datasheet.grouped(entries())
    lines, _ = datasheet.corner_table(["hold_leakage", "pair_spacing"], table, config(), "extracted")
    assert lines[2].endswith("| nA | schematic |")
    assert lines[2].startswith("| hold_leakage (temp=125) | recorded |  |  | 31.4 |  | 44.3 |")
    assert lines[3].endswith("| um | script |")
    with pytest.raises(datasheet.SheetError, match="source is unknown"):
        datasheet.corner_table(["access_fast"], table, config(), None)
    schematic, _ = datasheet.corner_table(["access_fast"], table, config(), "schematic")
    assert schematic[2].endswith("| ns | schematic |")


def test_duplicate_values_take_the_worst():
    rows = entries() + [("access_fast", "tt", "", 2.5, "ns", "schematic")]
    lines, _ = datasheet.corner_table(["access_fast"], datasheet.grouped(rows), config(), "extracted")
    assert "| access_fast | at most 4 | 2.50 | 3.41 |" in lines[2]


def test_document_lists_what_is_missing():
    rows = fmax.read_result((CASES / "sheet_fmax.csv").read_text())
    text = datasheet.document(entries(), config(), "extracted", "a test run", rows, "a test case",
                              "tests/cases/sheet_values.csv", "commit 0000000")
    assert text.startswith("<!-- Written by scripts/datasheet.py")
    assert "Not in this run: access_fast_typical, split_fast_margin_read0" in text
    assert "model_access_fast (model access time against the transistors, fast mode)" in text
    assert ("| tt | 250 MHz (4 ns), the shortest period tried | `build/fmax/run/spec/slice_rw/tt_period_4e-09` |"
            in text)
    assert "| sf_hot | 125 MHz (8 ns) |" in text
    assert "| sf_hot | fast | sae after the clock fell | pass |" in text


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(tmp_path / "values.csv"),
                          "--out", str(tmp_path / "sheet.md")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "datasheet:" in run.stderr
    assert not (tmp_path / "sheet.md").exists()


def test_wrdata_columns():
    names = sheet_plots.wrdata_names("tran 1n 2n\nwrdata two.txt v(a) v(b)\n", "two.txt")
    assert names == ["v(a)", "v(b)"]
    times, columns = sheet_plots.read_wrdata((CASES / "wrdata_two.txt").read_text(), names)
    assert times == [0.0, 1e-10, 2e-10]
    assert columns["v(a)"] == [0.0, 0.9, 1.8]
    assert columns["v(b)"] == [1.8, 0.9, 0.0]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 0 x\n1 1 1 1\n", "0 1 0 1\n"])
def test_garbled_wrdata_fails(text):
    with pytest.raises(sheet_plots.PlotError):
        sheet_plots.read_wrdata(text, ["v(a)", "v(b)"])
    with pytest.raises(sheet_plots.PlotError):
        sheet_plots.wrdata_names("wrdata other.txt v(a)\n", "two.txt")


def test_what_limits_the_clock():
    rows = fmax.read_result((CASES / "sheet_fmax.csv").read_text())
    text = datasheet.limits_text(rows)[0]
    assert "At 8 ns it comes 1.80 to 2.37 ns after the edge" in text
    assert "lose the write" not in text
    rows[4]["verdict"] = "write failed"
    assert "At sf_hot the shortest periods lose the write too" in datasheet.limits_text(rows)[0]


def test_where_forms():
    assert datasheet.split_where("tt") == ("tt", "")
    assert datasheet.split_where("fs_cold temp=125") == ("fs_cold", "temp=125")
    assert datasheet.split_where("tt, 3sigma of 30 samples") == ("tt", "3sigma of 30 samples")
    assert datasheet.split_where("sf_hot sample 12") == ("sf_hot", "every sample")
    assert datasheet.split_where("tt temp=125 sample 2") == ("tt", "temp=125 every sample")
    with pytest.raises(datasheet.SheetError):
        datasheet.split_where(" tt")


def test_samples_and_statistics():
    table = datasheet.grouped(entries())
    lines, missing = datasheet.corner_table(["split_fast_margin_read1", "sa_input_peak"], table, config(), "extracted")
    assert missing == []
    assert lines[2].startswith("| split_fast_margin_read1 (3sigma of 2 samples) | at least 40 | 244 |")
    assert lines[3].startswith("| sa_input_peak (every sample) | at most 200 | 70.5 |  |  | 61.2 |")


def test_model_rows_name_the_model():
    text = "row,where,value,unit,netlist\nmodel_access_fast,tt,0.71,%,schematic\n"
    table = datasheet.grouped(datasheet.read_values(text))
    lines, _ = datasheet.corner_table(["model_access_fast"], table, config(), "extracted")
    assert lines[2].endswith("| % | model against extracted column, rest schematic |")
    lines, _ = datasheet.corner_table(["model_access_fast"], table, config(), "schematic")
    assert lines[2].endswith("| % | model against schematic |")
    with pytest.raises(datasheet.SheetError, match="source is unknown"):
        datasheet.corner_table(["model_access_fast"], table, config(), None)
