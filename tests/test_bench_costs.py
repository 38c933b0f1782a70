"""Checks of the bench-cost table summed from ngspice's accounting."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_costs  # noqa: E402

ACCOUNTING = """Circuit: * run at tt
Total iterations = {iterations}
Transient iterations = {iterations}
Transient timepoints = {points}
Accepted timepoints = 10
Rejected timepoints = {rejected}
Total analysis time (seconds) = {seconds}
Total elapsed time (seconds) = {elapsed}
Maximum ngspice program size = {memory} MB.
"""


def run_folder(root, where, deck=".tran 1n 10n\n", **figures):
    folder = root / where
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    values = dict(iterations=100, points=40, rejected=5, seconds=2.5, elapsed=3.0, memory=900.0) | figures
    (folder / "run.log").write_text(ACCOUNTING.format(**values))


def test_runs_of_a_bench_add_up(tmp_path):
    run_folder(tmp_path, "spec/access/tt", iterations=1000, points=300, rejected=80, seconds=120.0, memory=4200.0)
    run_folder(tmp_path, "spec/access/ss_cold", iterations=3000, points=700, rejected=20, seconds=360.0, memory=4300.0)
    row = bench_costs.costs(tmp_path)["access"]
    assert (row["runs"], row["iterations"], row["timepoints"], row["rejected"]) == (2, 4000, 1000, 100)
    assert row["analysis_s"] == pytest.approx(480.0)


@pytest.mark.parametrize("first, second", [(4200.0, 900.0), (900.0, 4200.0)])
def test_largest_program_in_either_order(tmp_path, first, second):
    run_folder(tmp_path, "spec/sense/tt_sample_1", memory=first)
    run_folder(tmp_path, "spec/sense/tt_sample_2", memory=second)
    assert bench_costs.costs(tmp_path)["sense"]["memory_mb"] == 4200.0


def test_fault_runs_are_their_own_row(tmp_path):
    run_folder(tmp_path, "spec/replica/tt")
    run_folder(tmp_path, "faults/replica_robust_switch/run/spec/replica/tt", iterations=7)
    table = bench_costs.costs(tmp_path)
    assert table["replica"]["iterations"] == 100
    assert table["fault replica_robust_switch"]["iterations"] == 7


def test_control_decks_are_counted_and_named(tmp_path):
    run_folder(tmp_path, "spec/seu_hold/tt", deck=".control\ntran 10p 6n\n.endc\n")
    (tmp_path / "spec/seu_hold/tt/run.log").write_text("Circuit: * run at tt\nflips = 0\n")
    run_folder(tmp_path, "spec/race/tt")
    table = bench_costs.costs(tmp_path)
    assert table["seu_hold"]["control_runs"] == 1 and table["seu_hold"]["iterations"] == 0
    assert "seu_hold | 1 (1 from .control, not counted)" in bench_costs.markdown(table)


def test_a_log_without_accounting_fails(tmp_path):
    run_folder(tmp_path, "spec/pattern_cb/tt")
    (tmp_path / "spec/pattern_cb/tt/run.log").write_text("Circuit: * run at tt\nbits_ok = 512\n")
    with pytest.raises(bench_costs.Unreadable, match="iterations"):
        bench_costs.costs(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    run_folder(tmp_path, "spec/access/tt", seconds="n/a")
    with pytest.raises(bench_costs.Unreadable, match="analysis_s"):
        bench_costs.costs(tmp_path)


def test_a_log_without_its_deck_fails(tmp_path):
    run_folder(tmp_path, "spec/access/tt")
    (tmp_path / "spec/access/tt/run.sp").unlink()
    with pytest.raises(bench_costs.Unreadable, match="no deck"):
        bench_costs.costs(tmp_path)


def test_an_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_costs.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_total_row_adds_analysis_and_elapsed_time(tmp_path):
    run_folder(tmp_path, "spec/access/tt", seconds=120.0, elapsed=150.0)
    run_folder(tmp_path, "spec/sense/tt_sample_1", seconds=30.0, elapsed=42.0)
    total = bench_costs.markdown(bench_costs.costs(tmp_path)).splitlines()[-1]
    assert total.startswith("| all | 2 |") and "| 2.5 min | 3.2 min |" in total
