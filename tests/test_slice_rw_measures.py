"""Checks of the slice_rw bench's measures, on ideal stand-ins at a 4 ns clock."""

import pathlib

import pytest

from stand_in import bench_lines, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 4e-9
START = 2e-9
BENCH = (ROOT / "benches" / "slice_rw.sp").read_text()

STARTS = ["clk_start", "sae_start", "pre_start", "dout_start", "bl0_start", "blb0_start", "bl1_start",
          "blb1_start", "one_start", "zero_start", "start_ok"]
WRITES = ["w0_n2", "w0_n3", "w1_n2", "w1_n3", "writes_ok"]
READS = ["q0", "q3", "q4", "q5", "q6", "fast_reads_ok", "robust_reads_ok"]
IN_TIME = ["sae_fall3", "sae_fall4", "sae_fall5", "sae_fall6", "fast_sae_in_time", "robust_sae_in_time"]
TIMING = ([f"{kind}{cycle}" for kind in ("clk", "sae", "out", "bl", "blb") for cycle in (3, 4, 5, 6)]
          + ["access_fast_ns", "access_robust_ns", "sae_fast_ns", "sae_robust_ns", "split_fast_mv",
             "split_robust_mv"])


def edge(cycle):
    return START + cycle * PERIOD


def steps(name, node, start, changes):
    """A source at start (0 or 1) that steps to each (time, level) with 20 ps edges."""
    points, level = [f"0 {start * VDD}"], start
    for at, value in changes:
        points.append(f"{at:.6g} {level * VDD} {at + 20e-12:.6g} {value * VDD}")
        level = value
    return f"{name} {node} 0 pwl({' '.join(points)})"


def sources(sae=None, dout=None, split=None, written=(0, 1), bitline=VDD):
    """The top-level and column nets of a run whose reads go as the bench expects.

    sae gives each read cycle's sae delay after its edge, dout each read's clock to output
    delay, split the differential (sa_blb - sa_bl in reads of 0, the other way in reads of 1).
    """
    sae = {0: 1.5e-9, 3: 1.5e-9, 4: 1.5e-9, 5: 1.6e-9, 6: 1.6e-9} | (sae or {})
    dout = {0: 2e-9, 3: 2e-9, 4: 2e-9, 5: 2.1e-9, 6: 2.1e-9} | (dout or {})
    split = {3: 0.3, 4: 0.3, 5: 0.4, 6: 0.4} | (split or {})
    top = [f"vclk clk 0 pulse(0 {VDD} {START:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})",
           "vpre pre_n 0 0", f"vbl1 bl1 0 {VDD}", f"vblb1 blb1 0 {VDD}"]
    sae_changes = []
    for cycle, delay in sorted(sae.items()):
        if delay is not None:
            sae_changes += [(edge(cycle) + delay, 1), (edge(cycle) + max(delay, PERIOD / 2) + 0.3e-9, 0)]
    top.append(steps("vsae", "sae", 0, sae_changes))
    levels = {0: 1, 3: 0, 4: 1, 5: 0, 6: 1}
    top.append(steps("vdout", "dout", 0, [(edge(cycle) + delay, levels[cycle])
                                          for cycle, delay in sorted(dout.items()) if delay is not None]))
    bl, blb = [], []
    for cycle, value in sorted(split.items()):
        low = VDD - value if levels[cycle] == 0 else VDD
        high_side = VDD - value if levels[cycle] == 1 else VDD
        bl.append(f"{edge(cycle) + 0.5e-9:.6g} {VDD} {edge(cycle) + 0.6e-9:.6g} {low}"
                  f" {edge(cycle) + PERIOD - 0.2e-9:.6g} {low} {edge(cycle) + PERIOD - 0.1e-9:.6g} {VDD}")
        blb.append(f"{edge(cycle) + 0.5e-9:.6g} {VDD} {edge(cycle) + 0.6e-9:.6g} {high_side}"
                   f" {edge(cycle) + PERIOD - 0.2e-9:.6g} {high_side} {edge(cycle) + PERIOD - 0.1e-9:.6g} {VDD}")
    column = [f"vsa_bl sa_bl 0 pwl(0 {VDD} {' '.join(bl)})", f"vsa_blb sa_blb 0 pwl(0 {VDD} {' '.join(blb)})",
              f"vbl0 bl0 0 {bitline}", f"vblb0 blb0 0 {VDD}"]
    word14 = [steps("vn0", "n0", 1, [(edge(1) + 1.5e-9, written[0])]),
              steps("vn2", "n2", 1, [(edge(1) + 1.5e-9, written[0])]),
              steps("vn3", "n3", 0, [(edge(1) + 1.5e-9, 1 - written[0])])]
    word15 = [steps("vn0", "n0", 0, [(edge(2) + 1.5e-9, written[1])]),
              steps("vn2", "n2", 0, [(edge(2) + 1.5e-9, written[1])]),
              steps("vn3", "n3", 1, [(edge(2) + 1.5e-9, 1 - written[1])])]
    return top, column, word14, word15


def simulate(tmp_path, names, **options):
    top, column, word14, word15 = sources(**options)
    text = ["* stand-in for the slice_rw bench's measures", f".param vdd={VDD}",
            f".param period={PERIOD:.6g} start={START:.6g}",
            ".subckt word14_stand_in", *word14, ".ends",
            ".subckt word15_stand_in", *word15, ".ends",
            ".subckt column_stand_in", "xc0r7 word14_stand_in", *column, ".ends",
            "xcol column_stand_in", "xc1r7 word15_stand_in", *top,
            f".tran 0.01n {START + 7 * PERIOD + 0.2e-9:.6g}"] + bench_lines(BENCH, *names) + [".end"]
    return run_deck(tmp_path, text)


def test_start_counts_every_check(tmp_path):
    figures, _, _ = simulate(tmp_path, STARTS)
    assert figures["start_ok"] == 10


def test_a_discharged_bitline_loses_a_start_check(tmp_path):
    figures, _, _ = simulate(tmp_path, STARTS, bitline=0.9)
    assert figures["start_ok"] == 9


def test_writes(tmp_path):
    figures, _, _ = simulate(tmp_path, WRITES)
    assert figures["writes_ok"] == 2
    figures, _, _ = simulate(tmp_path, WRITES, written=(1, 1))
    assert figures["writes_ok"] == 1
    figures, _, _ = simulate(tmp_path, WRITES, written=(1, 0))
    assert figures["writes_ok"] == 0


def test_reads_and_sae_in_time(tmp_path):
    figures, _, _ = simulate(tmp_path, READS + IN_TIME)
    assert (figures["fast_reads_ok"], figures["robust_reads_ok"]) == (2, 2)
    assert (figures["fast_sae_in_time"], figures["robust_sae_in_time"]) == (2, 2)


def test_a_read_that_does_nothing_counts_for_neither_neighbour(tmp_path):
    # the fast read of word 14 leaves dout at 1, so dout holds the right level for the next read
    # without that read having toggled it
    figures, _, _ = simulate(tmp_path, READS, dout={3: None})
    assert figures["fast_reads_ok"] == 0
    assert figures["robust_reads_ok"] == 2


def test_a_read_too_late_for_the_next_edge_fails(tmp_path):
    figures, _, _ = simulate(tmp_path, READS, dout={6: PERIOD - 0.2e-9})
    assert figures["robust_reads_ok"] == 1
    assert figures["fast_reads_ok"] == 2


def test_sae_after_the_clock_falls(tmp_path):
    figures, _, _ = simulate(tmp_path, IN_TIME, sae={4: PERIOD / 2 + 0.2e-9, 5: PERIOD / 2 + 0.2e-9})
    assert (figures["fast_sae_in_time"], figures["robust_sae_in_time"]) == (1, 1)


def test_known_timing_and_split(tmp_path):
    figures, _, _ = simulate(tmp_path, TIMING, sae={3: 1.7e-9}, dout={4: 2.3e-9}, split={5: 0.25})
    # clk crosses vdd/2 10 ps after each edge, the stand-in's other nets 10 ps after theirs
    assert figures["access_fast_ns"] == pytest.approx(2.3, abs=0.01)
    assert figures["access_robust_ns"] == pytest.approx(2.1, abs=0.01)
    assert figures["sae_fast_ns"] == pytest.approx(1.7, abs=0.01)
    assert figures["sae_robust_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["split_fast_mv"] == pytest.approx(300, abs=1)
    assert figures["split_robust_mv"] == pytest.approx(250, abs=1)


def test_a_split_of_the_wrong_sign_is_negative(tmp_path):
    figures, _, _ = simulate(tmp_path, TIMING, split={3: -0.3})
    assert figures["split_fast_mv"] == pytest.approx(-300, abs=1)


def test_no_sae_leaves_the_timing_void(tmp_path):
    figures, failed, _ = simulate(tmp_path, TIMING, sae={6: None})
    assert {"sae_robust_ns", "split_robust_mv"} <= failed
    assert figures["sae_fast_ns"] == pytest.approx(1.5, abs=0.01)
