"""Checks of the reset test (tb/reset_test.sh) on the RTL and on stand-in sequencers in tests/cases/logic."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tb" / "reset_test.sh"
CASES = ROOT / "tests" / "cases" / "logic"


def run(tmp_path, rtl):
    env = dict(os.environ, RESET_TEST_WORK=str(tmp_path))
    return subprocess.run([str(SCRIPT), str(rtl)], capture_output=True, text=True, env=env, timeout=120)


def unknowns(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("reset_unknowns = ")]
    assert len(lines) == 1
    return int(lines[0].split(" = ")[1])


def test_clean_rtl(tmp_path):
    assert unknowns(run(tmp_path, ROOT / "rtl" / "ilm_sequencer.sv")) == 0


def test_two_bits_left_out(tmp_path):
    assert unknowns(run(tmp_path, CASES / "sequencer_two_unreset.sv")) == 2


def test_no_check_fails(tmp_path):
    assert run(tmp_path, CASES / "sequencer_stops_early.sv").returncode != 0


def test_garbled_rtl_fails(tmp_path):
    assert run(tmp_path, CASES / "sequencer_garbled.sv").returncode != 0


def test_missing_rtl_fails(tmp_path):
    assert run(tmp_path, CASES / "none.sv").returncode != 0
