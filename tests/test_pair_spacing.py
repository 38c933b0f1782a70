"""Checks of scripts/pair_spacing.py on small layouts written here."""

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "pair_spacing.py"


def write_cell(path, nodes, extra_label=None):
    """One cell with a diffusion, contact and labelled li patch a node, corners in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    diff, licon, li = (layout.layer(65, 20), layout.layer(66, 44), layout.layer(67, 20))
    label = layout.layer(67, 5)
    for name, (x, y) in nodes.items():
        box = db.DBox(x, y, x + 0.5, y + 0.42)
        cell.shapes(diff).insert(box)
        cell.shapes(licon).insert(db.DBox(x + 0.165, y + 0.125, x + 0.335, y + 0.295))
        cell.shapes(li).insert(box)
        cell.shapes(label).insert(db.DText(name, x + 0.25, y + 0.21))
    if extra_label:
        cell.shapes(label).insert(db.DText(extra_label, 0.1, 0.1))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    line = [l for l in result.stdout.splitlines() if l.startswith("pair_um")][0]
    return float(line.split("=")[1])


def test_known_answer(tmp_path):
    # n0-n2: 3.0 um apart along x; n1-n3: 1.5 um along y
    nodes = {"n0": (0, 0), "n2": (3.5, 0), "n1": (0, 2), "n3": (0, 3.92)}
    assert figure(run(write_cell(tmp_path / "a.gds", nodes))) == pytest.approx(1.5, abs=1e-3)


def test_other_pair_closer(tmp_path):
    nodes = {"n0": (0, 0), "n2": (1.5, 0), "n1": (0, 2), "n3": (0, 5.42)}
    assert figure(run(write_cell(tmp_path / "b.gds", nodes))) == pytest.approx(1.0, abs=1e-3)


def test_diagonal_is_euclidean(tmp_path):
    # corners 3 um apart in x and 4 um in y give 5 um
    nodes = {"n0": (0, 0), "n2": (3.5, 4.42), "n1": (10, 0), "n3": (10, 10)}
    assert figure(run(write_cell(tmp_path / "c.gds", nodes))) == pytest.approx(5.0, abs=1e-3)


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.gds").returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert run(path).returncode != 0


def test_missing_node_fails(tmp_path):
    nodes = {"n0": (0, 0), "n2": (3.5, 0), "n1": (0, 2)}
    assert run(write_cell(tmp_path / "d.gds", nodes)).returncode != 0


def test_node_without_diffusion_fails(tmp_path):
    nodes = {"n0": (0, 0), "n2": (3.5, 0), "n1": (0, 2)}
    path = write_cell(tmp_path / "e.gds", nodes, extra_label="n3")
    assert run(path).returncode != 0
