"""Checks of the replica bench's start and robust-delay measures, on ideal stand-ins."""

import pathlib

import pytest

from stand_in import bench_lines, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
BENCH = (ROOT / "benches" / "replica.sp").read_text()

START = ["clk_start", "sae_start", "pre_start", "rbl_start", "rseg_start", "start_ok"]
DELAY = ["clk_fast", "sae_fast", "clk_robust", "sae_robust", "fast_ps", "robust_ps", "robust_extra_ps"]


def lines_of(*names):
    return bench_lines(BENCH, *names)


def simulate(tmp_path, sources, names, replica=()):
    """sources sit at the top level, replica inside xrep, where the bench probes the replica."""
    text = ["* stand-in for the replica bench's measures", f".param vdd={VDD}",
            ".subckt replica_stand_in", *replica, ".ends", "xrep replica_stand_in"]
    text += sources + [".tran 0.01n 19.5n"] + lines_of(*names) + [".end"]
    return run_deck(tmp_path, text)


def pulses(name, node, edges):
    """A node low except for 1 ns high pulses rising at the given times (20 ps edges)."""
    points = ["0 0"]
    for at in edges:
        points.append(f"{at - 0.01e-9:.6g} 0 {at + 0.01e-9:.6g} {{vdd}} "
                      f"{at + 1e-9:.6g} {{vdd}} {at + 1.02e-9:.6g} 0")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def delay_sources(sae_fast, sae_robust):
    clk = pulses("vclk", "clk", [2e-9, 8e-9, 14e-9])
    sae = pulses("vsae", "sae", [3.8e-9, 8e-9 + sae_fast, 14e-9 + sae_robust])
    return [clk, sae]


def test_start_counts_every_check(tmp_path):
    top = ["vclk clk 0 0", "vsae sae 0 0", "vpre pre_n 0 0"]
    replica = ["vrbl rbl 0 {vdd}", "vrseg rseg 0 {vdd}"]
    figures, _, _ = simulate(tmp_path, top, START, replica)
    assert figures["start_ok"] == 5


@pytest.mark.parametrize("top, replica", [
    (["vclk clk 0 0.9", "vsae sae 0 0", "vpre pre_n 0 0"], ["vrbl rbl 0 {vdd}", "vrseg rseg 0 {vdd}"]),
    (["vclk clk 0 0", "vsae sae 0 {vdd}", "vpre pre_n 0 0"], ["vrbl rbl 0 {vdd}", "vrseg rseg 0 {vdd}"]),
    (["vclk clk 0 0", "vsae sae 0 0", "vpre pre_n 0 {vdd}"], ["vrbl rbl 0 {vdd}", "vrseg rseg 0 {vdd}"]),
    (["vclk clk 0 0", "vsae sae 0 0", "vpre pre_n 0 0"], ["vrbl rbl 0 0.9", "vrseg rseg 0 {vdd}"]),
    (["vclk clk 0 0", "vsae sae 0 0", "vpre pre_n 0 0"], ["vrbl rbl 0 {vdd}", "vrseg rseg 0 0"]),
])
def test_a_false_start_loses_a_check(tmp_path, top, replica):
    figures, _, _ = simulate(tmp_path, top, START, replica)
    assert figures["start_ok"] == 4


def test_known_delays(tmp_path):
    # sae 1.8 ns after the fast read's edge and 2.3 ns after the robust read's
    figures, _, _ = simulate(tmp_path, delay_sources(1.8e-9, 2.3e-9), DELAY)
    assert figures["fast_ps"] == pytest.approx(1800, abs=5)
    assert figures["robust_ps"] == pytest.approx(2300, abs=5)
    assert figures["robust_extra_ps"] == pytest.approx(500, abs=5)


def test_a_robust_read_no_later_is_negative(tmp_path):
    # the other order: robust sae earlier than fast gives a negative figure, which fails min
    figures, _, _ = simulate(tmp_path, delay_sources(2.3e-9, 1.8e-9), DELAY)
    assert figures["robust_extra_ps"] == pytest.approx(-500, abs=5)


def test_no_sae_in_the_robust_read_fails(tmp_path):
    clk = pulses("vclk", "clk", [2e-9, 8e-9, 14e-9])
    sae = pulses("vsae", "sae", [3.8e-9, 9.8e-9])
    _, failed, output = simulate(tmp_path, [clk, sae], DELAY)
    assert "sae_robust" in failed or "robust_extra_ps" in failed or "failed" in output
    assert "robust_extra_ps" in failed
