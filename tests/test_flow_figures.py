"""Checks of scripts/flow_figures.py on the report snippets in tests/cases/flow."""

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "scripts" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

CORNERS = ["ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]


def work_folder(folder, timing=None, drop=None):
    """A flow work folder from the snippets; timing maps each corner to a snippet."""
    timing = timing or dict(zip(CORNERS, ["timing_slow.txt", "timing_slow.txt", "timing_fast.txt", "timing_fast.txt"]))
    reports = folder / "reports/sky130hd/ilm_sequencer/base"
    logs = folder / "logs/sky130hd/ilm_sequencer/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner, case in timing.items():
        shutil.copy(CASES / case, folder / f"timing_{corner}.txt")
    shutil.copy(CASES / "race_tree.txt", folder / "race_tree.txt")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    if drop:
        (folder / drop).unlink()
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_known_answer(tmp_path):
    found = printed(run(work_folder(tmp_path)))
    assert found["setup_slack_ns"] == pytest.approx(0.1234)
    assert found["hold_slack_ns"] == pytest.approx(-0.03)
    # 3 router markers, 1 antenna net, 2 layout markers, 2 + 2 slew and 1 + 1 capacitance
    assert found["violations"] == 12
    assert found["insertion_delay_ns"] == pytest.approx(0.71)
    assert found["clock_to_output_ns"] == pytest.approx(1.64)
    assert found["clock_levels"] == 2
    assert found["race_insertion_delay_ns"] == pytest.approx(0.67)
    assert found["insertion_over_race_ns"] == pytest.approx(0.04)
    assert found["setup_slack_ff_n40C_1v95_ns"] == pytest.approx(1.08)


def test_worst_corner_in_either_order(tmp_path):
    swapped = dict(zip(CORNERS, ["timing_fast.txt", "timing_slow.txt", "timing_slow.txt", "timing_fast.txt"]))
    found = printed(run(work_folder(tmp_path, swapped)))
    assert found["setup_slack_ns"] == pytest.approx(0.1234)
    assert found["hold_slack_ns"] == pytest.approx(-0.03)
    # the slow corner's own figures follow the file given to it
    assert found["insertion_delay_ns"] == pytest.approx(0.26)
    assert found["clock_to_output_ns"] == pytest.approx(0.53)


def test_largest_latency_in_either_order():
    text = (CASES / "timing_slow.txt").read_text()
    reversed_text = "\n".join(reversed(text.splitlines()))
    for version in (text, reversed_text):
        timing = flow_figures.parse_timing(version)
        assert flow_figures.largest(timing["latency"], "latency") == pytest.approx(0.71)
        assert flow_figures.largest(timing["levels"], "levels") == 2


def test_route_markers():
    assert flow_figures.route_drc_markers((CASES / "route_drc.rpt").read_text()) == 3
    assert flow_figures.route_drc_markers((CASES / "route_drc_clean.rpt").read_text()) == 0
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_drc_markers((CASES / "route_drc_garbled.rpt").read_text())


def test_last_antenna_check_counts():
    assert flow_figures.antenna_nets((CASES / "route.log").read_text()) == 1
    with pytest.raises(flow_figures.ReportError):
        flow_figures.antenna_nets((CASES / "route_no_antenna.log").read_text())


def test_layout_markers():
    assert flow_figures.layout_drc_markers((CASES / "drc.lyrdb").read_text()) == 2
    with pytest.raises(flow_figures.ReportError):
        flow_figures.layout_drc_markers((CASES / "drc_truncated.lyrdb").read_text())


@pytest.mark.parametrize("case", ["timing_garbled.txt", "timing_truncated.txt", "route_drc.rpt"])
def test_garbled_timing_fails(tmp_path, case):
    timing = dict(zip(CORNERS, ["timing_slow.txt", case, "timing_fast.txt", "timing_fast.txt"]))
    result = run(work_folder(tmp_path, timing))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("drop", [
    "timing_ff_100C_1v95.txt",
    "race_tree.txt",
    "reports/sky130hd/ilm_sequencer/base/5_route_drc.rpt",
    "reports/sky130hd/ilm_sequencer/base/6_drc.lyrdb",
    "logs/sky130hd/ilm_sequencer/base/5_2_route.log",
])
def test_missing_report_fails(tmp_path, drop):
    result = run(work_folder(tmp_path, drop=drop))
    assert result.returncode != 0
    assert result.stdout == ""
