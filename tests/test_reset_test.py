"""Checks of the reset test (tb/reset_test.sh) on the RTL and on variants of it made here."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tb" / "reset_test.sh"
RTL = ROOT / "rtl" / "ilm_sequencer.sv"


def run(tmp_path, rtl):
    env = dict(os.environ, RESET_TEST_WORK=str(tmp_path))
    return subprocess.run([str(SCRIPT), str(rtl)], capture_output=True, text=True, env=env, timeout=120)


def variant(tmp_path, old, new):
    """A copy of the RTL with one edit; an edit that no longer applies fails."""
    text = RTL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "variant.sv"
    path.write_text(text.replace(old, new))
    return path


def unknowns(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("reset_unknowns = ")]
    assert len(lines) == 1
    return int(lines[0].split(" = ")[1])


def test_clean_rtl(tmp_path):
    assert unknowns(run(tmp_path, RTL)) == 0


def test_two_bits_left_out(tmp_path):
    rtl = variant(tmp_path, "            rd  <= 1'b0;\n            wr  <= 1'b0;\n            rob <= 1'b0;\n",
                  "            wr  <= 1'b0;\n")
    assert unknowns(run(tmp_path, rtl)) == 2


def test_no_check_fails(tmp_path):
    rtl = variant(tmp_path, "    assign write = cs & we;\n", "    assign write = cs & we;\n    initial #1 $finish;\n")
    assert run(tmp_path, rtl).returncode != 0


def test_garbled_rtl_fails(tmp_path):
    rtl = variant(tmp_path, "assign write = cs & we;", "assign write = cs & ;")
    assert run(tmp_path, rtl).returncode != 0


def test_missing_rtl_fails(tmp_path):
    assert run(tmp_path, tmp_path / "none.sv").returncode != 0
