"""Checks of scripts/column_area.py on small layouts written here."""

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "column_area.py"


def write_layout(path, boxes, name="top"):
    """A cell name holding the given boxes (um) on metal1, inside a parent cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    parent = layout.create_cell("parent")
    m1 = layout.layer(68, 20)
    for box in boxes:
        cell.shapes(m1).insert(db.DBox(*box))
    # a far-away shape in the parent must not count
    parent.shapes(m1).insert(db.DBox(100, 100, 101, 101))
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(5, 5))))
    layout.write(str(path))
    return path


def run(path, name="top"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), name],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {key.strip(): float(value) for key, value in
            (line.split("=") for line in result.stdout.splitlines())}


def test_known_answer(tmp_path):
    # two boxes spanning 0..3 um in x and -1..4 um in y: 3 x 5 = 15 um2
    found = figures(run(write_layout(tmp_path / "a.gds", [(0, 0, 1, 4), (2, -1, 3, 1)])))
    assert found["width_um"] == pytest.approx(3.0, abs=1e-3)
    assert found["height_um"] == pytest.approx(5.0, abs=1e-3)
    assert found["column_um2"] == pytest.approx(15.0, abs=0.1)


def test_width_and_height_not_swapped(tmp_path):
    found = figures(run(write_layout(tmp_path / "b.gds", [(0, 0, 2, 7)])))
    assert (found["width_um"], found["height_um"]) == pytest.approx((2.0, 7.0), abs=1e-3)


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.gds").returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert run(path).returncode != 0


def test_missing_cell_fails(tmp_path):
    assert run(write_layout(tmp_path / "c.gds", [(0, 0, 1, 1)]), name="nocell").returncode != 0


def test_empty_cell_fails(tmp_path):
    assert run(write_layout(tmp_path / "d.gds", [])).returncode != 0
