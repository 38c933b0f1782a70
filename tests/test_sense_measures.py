"""Checks of the sense bench's start, input-peak and offset-range measures, on ideal stand-ins."""

import pathlib

import pytest

from stand_in import bench_lines, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
BENCH = (ROOT / "benches" / "sense.sp").read_text()


def lines_of(*names):
    return bench_lines(BENCH, *names)


START = ["clk_start", "sae_start", "pre_start", "dout_start", "bl1_start", "blb1_start",
         "one_start", "zero_start", "start_ok"]
PEAK = ["peak0_bl", "peak0_blb", "peak1_bl", "peak1_blb", "input_peak_mv"]


def simulate(tmp_path, sources, names, column=(), stop=6.2e-8):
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


@pytest.mark.parametrize("acc", [0.0071, -0.0235, 0.0630])
def test_offset_inside_the_range(tmp_path, acc):
    figures, _, output = simulate(tmp_path, [f"vacc acc 0 {acc}"], ["acc_end", "range", "in_range", "offset_mv"])
    assert figures["offset_mv"] == pytest.approx(acc * 1e3, abs=0.01)
    assert "failed" not in output


@pytest.mark.parametrize("acc", [0.0635, -0.0635])
def test_offset_at_the_end_of_the_range_is_void(tmp_path, acc):
    _, failed, output = simulate(tmp_path, [f"vacc acc 0 {acc}"], ["acc_end", "range", "in_range", "offset_mv"])
    assert "offset_mv" in failed and "in_range when" in output and "failed" in output
