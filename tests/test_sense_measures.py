"""Checks of the sense bench's start, input-peak, offset search and offset-range measures, on ideal stand-ins."""

import pathlib
import re

import pytest

from stand_in import bench_lines, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
BENCH = (ROOT / "benches" / "sense.sp").read_text()
STOP = float(re.search(r"^\.tran \S+ (\S+)", BENCH, re.M).group(1))


def lines_of(*names):
    return bench_lines(BENCH, *names)


START = ["clk_start", "sae_start", "pre_start", "dout_start", "bl1_start", "blb1_start",
         "one_start", "zero_start", "start_ok"]
PEAK = ["peak0_bl", "peak0_blb", "peak1_bl", "peak1_blb", "input_peak_mv"]


def simulate(tmp_path, sources, names, column=(), stop=STOP):
    """sources sit at the top level, column inside xcol, where the bench probes the drawn column."""
    text = ["* stand-in for the sense bench's measures", f".param vdd={VDD}",
            ".subckt cell level=0", "vn0 n0 0 {level}", ".ends",
            ".subckt column_stand_in", *column, ".ends", "xcol column_stand_in"]
    text += sources + [f".tran 0.1n {stop:.6g}"] + lines_of(*names) + [".end"]
    return run_deck(tmp_path, text)


def start_sources(clk=0.0, sae=0.0, pre=0.0, dout=0.0, bl1=VDD, one=VDD, zero=0.0):
    """Top-level sources, and the read-1 cell, which lies in the drawn column."""
    top = [f"vclk clk 0 {clk}", f"vsae sae 0 {sae}", f"vpre pre_n 0 {pre}", f"vdout dout 0 {dout}",
           f"vbl1 bl1 0 {bl1}", f"vblb1 blb1 0 {VDD}", f"xc1r7 cell level={zero}"]
    return top, [f"xc0r7 cell level={one}"]


def test_start_counts_every_check(tmp_path):
    top, column = start_sources()
    figures, _, _ = simulate(tmp_path, top, START, column)
    assert figures["start_ok"] == 8


@pytest.mark.parametrize("fault", [dict(clk=0.75), dict(sae=VDD), dict(pre=VDD), dict(dout=VDD),
                                   dict(bl1=0.9), dict(one=0.0), dict(zero=VDD)])
def test_a_false_start_loses_a_check(tmp_path, fault):
    top, column = start_sources(**fault)
    figures, _, _ = simulate(tmp_path, top, START, column)
    assert figures["start_ok"] == 7


def peak_sources(read0, read1):
    """sa_bl and sa_blb at vdd, each lifted once by its given height after a read."""
    def line(name, node, pulses):
        points = ["0 {vdd}"]
        for at, height in pulses:
            points.append(f"{at - 0.1e-9:.6g} {{vdd}} {at:.6g} {{vdd + {height}}} {at + 0.2e-9:.6g} {{vdd}}")
        return f"{name} {node} 0 pwl({' '.join(points)})"
    return [line("vsa_bl", "sa_bl", [(12.2e-9, read0[0]), (18.2e-9, read1[0])]),
            line("vsa_blb", "sa_blb", [(12.2e-9, read0[1]), (18.2e-9, read1[1])])]


@pytest.mark.parametrize("read0, read1, peak", [
    ((0.15, 0.05), (0.02, 0.08), 150),
    ((0.05, 0.15), (0.08, 0.02), 150),
    ((0.02, 0.08), (0.15, 0.05), 150),
    ((0.08, 0.02), (0.05, 0.15), 150),
    ((0.3, 0.0), (0.0, 0.0), 300),
])
def test_input_peak_is_the_highest_of_both_inputs_and_reads(tmp_path, read0, read1, peak):
    figures, _, _ = simulate(tmp_path, [], PEAK, peak_sources(read0, read1))
    assert figures["input_peak_mv"] == pytest.approx(peak, abs=2)


def test_input_peak_without_its_nodes_fails(tmp_path):
    _, failed, output = simulate(tmp_path, [], PEAK, ["vsa_bl sa_bl 0 {vdd}"])
    assert "error" in output.lower() or "input_peak_mv" in failed or "failed" in output


OFFSET = ["acc_end", "range", "in_range", "offset_mv"]


@pytest.mark.parametrize("acc", [0.0071, -0.0235, 0.0630])
def test_offset_inside_the_range(tmp_path, acc):
    figures, _, output = simulate(tmp_path, [f"vacc acc 0 {acc}"], OFFSET)
    assert figures["offset_mv"] == pytest.approx(acc * 1e3, abs=0.01)
    assert "failed" not in output


@pytest.mark.parametrize("acc", [0.0635, -0.0635])
def test_offset_at_the_end_of_the_range_is_void(tmp_path, acc):
    _, failed, output = simulate(tmp_path, [f"vacc acc 0 {acc}"], OFFSET)
    assert "offset_mv" in failed and "in_range when" in output and "failed" in output


def search_lines():
    """The bench's search stimulus: the decision window and the integrator on acc."""
    found = []
    for name in ["vwindow", "gsearch", "cacc", "racc"]:
        hit = re.findall(rf"^{name} .*(?:\n\+.*)*", BENCH, re.M)
        assert hit, name
        found += hit
    return found


def last_window():
    """Start and end of the search's last window, from the bench's own stimulus."""
    points = search_lines()[0].split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in points[0::2]]
    return times[-4], times[-1]


@pytest.mark.parametrize("before, after", [(0.070, -0.0175), (-0.0175, 0.0212), (0.0212, -0.0175)])
def test_offset_is_read_after_the_last_decision(tmp_path, before, after):
    start, end = last_window()
    source = f"vacc acc 0 pwl(0 {before} {start:.6g} {before} {end:.6g} {after})"
    figures, _, output = simulate(tmp_path, [source], OFFSET)
    assert figures["offset_mv"] == pytest.approx(after * 1e3, abs=0.01)
    assert "failed" not in output


def test_offset_that_leaves_the_range_in_the_last_decision_is_void(tmp_path):
    start, end = last_window()
    source = f"vacc acc 0 pwl(0 0.0630 {start:.6g} 0.0630 {end:.6g} 0.0640)"
    _, failed, output = simulate(tmp_path, [source], OFFSET)
    assert "offset_mv" in failed and "failed" in output


def test_offset_without_the_search_fails(tmp_path):
    _, failed, output = simulate(tmp_path, ["vother other 0 0.0071"], OFFSET)
    assert "offset_mv" in failed or "error" in output.lower()


def comparator(offset):
    """An ideal amplifier with the given offset: it reads 1 when acc is above its offset,
    and decides on acc as it was when the window opened."""
    return ["ecopy acc_copy 0 acc 0 1", "shold acc_copy held 0 window hold", "chold held 0 1f",
            ".model hold sw vt=-50u vh=10u ron=1 roff=1e15",
            f"bdout dout 0 v='vdd * (v(held) > {offset})'"]


def binary_search(offset):
    acc = 0.0
    for step in [32, 16, 8, 4, 2, 1, 0.5]:
        acc += -step if acc > offset else step
    return acc


@pytest.mark.parametrize("offset_mv", [-15.2, 3.7, -0.3, 44.9, -62.8])
def test_search_finds_a_known_offset(tmp_path, offset_mv):
    sources = search_lines() + comparator(offset_mv * 1e-3)
    figures, _, output = simulate(tmp_path, sources, OFFSET)
    assert figures["offset_mv"] == pytest.approx(binary_search(offset_mv), abs=0.02)
    assert abs(figures["offset_mv"] - offset_mv) <= 0.5
    assert "failed" not in output


@pytest.mark.parametrize("offset_mv", [70, -70])
def test_search_beyond_its_range_is_void(tmp_path, offset_mv):
    sources = search_lines() + comparator(offset_mv * 1e-3)
    figures, failed, output = simulate(tmp_path, sources, OFFSET)
    assert figures["acc_end"] == pytest.approx(0.0635 * (1 if offset_mv > 0 else -1), abs=2e-5)
    assert "offset_mv" in failed


def test_search_without_a_decision_fails(tmp_path):
    _, failed, output = simulate(tmp_path, search_lines(), OFFSET)
    assert "error" in output.lower() or "offset_mv" in failed
