"""Checks of the column bench's start, development-time and split measures, on ideal stand-ins."""

import pathlib

import pytest

from stand_in import bench_lines, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
BENCH = (ROOT / "benches" / "column.sp").read_text()

START = ["pre_start", "sae_start", "dout_start", "bl_start", "blb_start", "one_start",
         "one_start_b", "zero_start", "zero_start_b", "start_ok"]
SPLIT = ["bl_r1", "blb_r1", "bl_r0", "blb_r0", "split1_mv", "split0_mv", "split_mv"]
DEV = ["dev_time", "dev_ps"]


def lines_of(*names):
    return bench_lines(BENCH, *names)


# The column stand-in takes its inner nodes from ports driven at the top level.
COLUMN = [
    ".subckt cell n0_in n3_in", "e0 n0 0 n0_in 0 1", "e3 n3 0 n3_in 0 1", ".ends",
    ".subckt column bl_in blb_in sa_in sab_in one0 one3 zero0 zero3",
    "ebl bl0 0 bl_in 0 1", "eblb blb0 0 blb_in 0 1",
    "esa sa_bl 0 sa_in 0 1", "esab sa_blb 0 sab_in 0 1",
    "xc0r7 one0 one3 cell", "xc0r6 zero0 zero3 cell", ".ends",
    "xdut bl_in blb_in sa_in sab_in one0 one3 zero0 zero3 column",
] + [f"r{node} {node} 0 1meg" for node in ("bl_in", "blb_in", "one0", "one3", "zero0", "zero3")]


def simulate(tmp_path, sources, names):
    text = ["* stand-in for the column bench's measures", f".param vdd={VDD}"] + COLUMN
    text += sources + [".tran 0.01n 11n"] + lines_of(*names) + [".end"]
    return run_deck(tmp_path, text)


def start_sources(pre=0.0, sae=0.0, dout=0.0, bl=VDD, blb=VDD, one=VDD, one_b=0.0, zero=0.0, zero_b=VDD):
    return [f"vpre pre_n 0 {pre}", f"vsae sae 0 {sae}", f"vdout dout 0 {dout}",
            f"vbl bl_in 0 {bl}", f"vblb blb_in 0 {blb}", f"vsa sa_in 0 {VDD}", f"vsab sab_in 0 {VDD}",
            f"vone0 one0 0 {one}", f"vone3 one3 0 {one_b}", f"vzero0 zero0 0 {zero}", f"vzero3 zero3 0 {zero_b}"]


def test_start_counts_every_check(tmp_path):
    figures, _, _ = simulate(tmp_path, start_sources(), START)
    assert figures["start_ok"] == 9


@pytest.mark.parametrize("fault", [dict(pre=VDD), dict(sae=VDD), dict(dout=VDD), dict(bl=0.9), dict(blb=0.9),
                                   dict(one=0.0), dict(one_b=VDD), dict(zero=VDD), dict(zero_b=0.0)])
def test_a_false_start_loses_a_check(tmp_path, fault):
    figures, _, _ = simulate(tmp_path, start_sources(**fault), START)
    assert figures["start_ok"] == 8


def split_sources(read1, read0):
    """sae rising at 3 ns and 8 ns; the inputs step to their given levels 0.5 ns before each edge."""
    def line(name, node, first, second):
        return (f"{name} {node} 0 pwl(0 {VDD} 2.4n {VDD} 2.5n {first} 5n {first} 5.1n {VDD} "
                f"7.4n {VDD} 7.5n {second} 10n {second} 10.1n {VDD})")
    return ["vsae sae 0 pwl(0 0 2.95n 0 3.05n {vdd} 5n {vdd} 5.1n 0 7.95n 0 8.05n {vdd} 10n {vdd} 10.1n 0)",
            line("vsa", "sa_in", read1[0], read0[0]), line("vsab", "sab_in", read1[1], read0[1]),
            "vrwl rwl7 0 pwl(0 0 2.75n 0 2.85n {vdd})"]


@pytest.mark.parametrize("read1, read0, split", [
    ((1.8, 1.7), (1.75, 1.8), 50),
    ((1.8, 1.75), (1.7, 1.8), 50),
    ((1.8, 1.6), (1.6, 1.8), 200),
])
def test_split_is_the_smaller_read_in_either_order(tmp_path, read1, read0, split):
    figures, _, _ = simulate(tmp_path, split_sources(read1, read0), SPLIT)
    assert figures["split_mv"] == pytest.approx(split, abs=1)


def test_a_wrong_read_is_negative(tmp_path):
    figures, _, _ = simulate(tmp_path, split_sources((1.7, 1.8), (1.7, 1.8)), SPLIT)
    assert figures["split1_mv"] == pytest.approx(-100, abs=1)
    assert figures["split_mv"] == pytest.approx(-100, abs=1)


def test_development_time_known_answer(tmp_path):
    figures, _, _ = simulate(tmp_path, split_sources((1.8, 1.7), (1.7, 1.8)), DEV)
    assert figures["dev_ps"] == pytest.approx(200, abs=2)


def test_split_without_sense_enable_fails(tmp_path):
    sources = [s for s in split_sources((1.8, 1.7), (1.7, 1.8)) if not s.startswith("vsae")]
    _, failed, output = simulate(tmp_path, sources + ["vsae sae 0 0"], SPLIT)
    assert "split_mv" in failed or "failed" in output.lower() or "error" in output.lower()
