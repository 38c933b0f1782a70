"""Checks of the .meas lines that scripts/gen_benches.py writes, on a stand-in macro of ideal sources."""

import dataclasses
import importlib.util
import pathlib
import re

import pytest

from stand_in import run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
LOW_RAIL = 1.4

source = importlib.util.spec_from_file_location("gen_benches", ROOT / "scripts" / "gen_benches.py")
gen = importlib.util.module_from_spec(source)
source.loader.exec_module(gen)


@dataclasses.dataclass
class Read:
    word: int
    delay: float = 1.5e-9
    bl: float = None
    blb: float = None


def sensed(bit, margin=0.1):
    """Bitline levels at the sense enable, with the side of the stored bit higher by margin."""
    return (LOW_RAIL + margin, LOW_RAIL) if bit else (LOW_RAIL, LOW_RAIL + margin)


def measures(lines):
    return [line for line in lines if line.startswith(".meas")]


def plan(lines):
    """Clock edge and expected word of every read, taken from the generator's own lines."""
    text = "\n".join(lines)
    edges = {int(index): float(time) for index, time
             in re.findall(r"^\.meas tran acc(\d+) .* targ v\(dout15\) .* td=(\S+) ", text, re.M)}
    expected = dict.fromkeys(edges, 0)
    for index, bit, sign in re.findall(r"\(q(\d+)_(\d+) ([<>]) vdd/2\)", text):
        expected[int(index)] |= (sign == ">") << int(bit)
    return edges, expected


def pwl(name, nodes, start, steps):
    """An ideal source at start that ramps over gen.EDGE to each (centre time, level) of steps."""
    points, level = [f"0 {start:.6g}"], start
    for time, value in sorted(steps):
        if value != level:
            points.append(f"{time - gen.EDGE / 2:.6g} {level:.6g} {time + gen.EDGE / 2:.6g} {value:.6g}")
            level = value
    return f"{name} {nodes} pwl({' '.join(points)})"


def deck(lines, reads=None, initial=None, sense=True, load=None, stop=None):
    """A deck with the nodes the measures name, driven by ideal sources, followed by their lines."""
    edges, expected = plan(lines)
    reads = {index: (reads or {}).get(index, Read(expected[index])) for index in edges}
    for read in reads.values():
        if read.bl is None:
            read.bl, read.blb = sensed(read.word >> 15 & 1)
    order = sorted(reads)
    if initial is None:
        initial = ~reads[order[0]].word & 0xFFFF if order else 0

    # the clock crosses vdd/2 half an edge after each read edge
    crossing = {index: edges[index] + gen.EDGE / 2 for index in order}
    clock = [(crossing[index], VDD) for index in order] + [(crossing[index] + 2e-9, 0) for index in order]
    text = ["* stand-in macro for the measures", f".param vdd={VDD}", pwl("vclk", "clk 0", 0, clock)]

    for bit in range(gen.BITS):
        steps = [(crossing[index] + reads[index].delay, VDD * (reads[index].word >> bit & 1)) for index in order]
        text.append(pwl(f"vdout{bit}", f"dout{bit} 0", VDD * (initial >> bit & 1), steps))

    # bitlines settle from the precharge before the sense enable and return to it after
    bitlines = {"bl": [], "blb": []}
    for index in order:
        for side in bitlines:
            bitlines[side] += [(crossing[index] + 0.3e-9, getattr(reads[index], side)), (crossing[index] + 3e-9, VDD)]
    enable = [(crossing[index] + 1e-9, VDD) for index in order] + [(crossing[index] + 2.5e-9, 0) for index in order]
    text += [".subckt slice", pwl("vbl", "sa_bl 0", VDD, bitlines["bl"]), pwl("vblb", "sa_blb 0", VDD, bitlines["blb"]),
             ".ends", ".subckt array", "xs15 slice", ".ends", ".subckt ilmdice", "xarr array"]
    if sense:
        text.append(pwl("vsae", "sae 0", 0, enable))
    text += [".ends", "xdut ilmdice"]

    # the load draws from vddm, so i(vddm) is negative
    text += ["vddm vddm 0 {vdd}", pwl("iload", "vddm 0", 0, load or [])]
    if stop is None:
        stop = max(edges.values(), default=0) + 8e-9
    return text + [f".tran 0.1n {stop:.6g}"] + measures(lines) + [".end"]


def simulate(tmp_path, text):
    return run_deck(tmp_path, text)


# short read sequences of our own
PERIOD = 8e-9


def reads_of(*words):
    cycles = [{"reset": True}] + [{"cs": 1, "addr": 3, "expect": word} for word in words] + [{}]
    return gen.read_checks(cycles, PERIOD)[0]


def test_bits_count_matches_and_flips(tmp_path):
    lines = gen.access()
    edges, expected = plan(lines)
    assert sorted(edges) == [3, 4, 5, 6, 7]

    figures, _, _ = simulate(tmp_path, deck(lines))
    assert [figures[f"ok{index}"] for index in edges] == [16] * 5
    assert figures["bits_ok"] == 80

    # one bit read low, one read high, one read low
    assert expected[5] & 0x7 == 0b101
    flipped = {5: Read(expected[5] ^ 0x7)}
    figures, _, _ = simulate(tmp_path, deck(lines, flipped))
    assert figures["ok5"] == 13
    assert figures["bits_ok"] == 77


@pytest.mark.parametrize("delay", [1.5e-9, 3.0e-9])
def test_access_time_of_rise_and_fall(tmp_path, delay):
    lines = reads_of(0x8000, 0x0000)
    figures, _, _ = simulate(tmp_path, deck(lines, {1: Read(0x8000, delay), 2: Read(0x0000, delay)}))
    assert figures["acc1"] == pytest.approx(delay, rel=0.02)
    assert figures["acc2"] == pytest.approx(delay, rel=0.02)


def test_access_ignores_an_edge_of_the_wrong_direction(tmp_path):
    # The second read expects a 1 and sees dout15 fall, so the target waits for the
    # next rise, in the third read, and the figure comes out a period too long.
    lines = reads_of(0x8000, 0x8000, 0x8000)
    reads = {1: Read(0x8000), 2: Read(0x0000), 3: Read(0x8000)}
    figures, _, _ = simulate(tmp_path, deck(lines, reads))
    assert figures["acc2"] == pytest.approx(PERIOD + 1.5e-9, rel=0.02)
    assert figures["ok2"] == 15


@pytest.mark.parametrize("swapped", [False, True])
def test_split_sign_follows_expected_bit(tmp_path, swapped):
    lines = reads_of(0x8000, 0x0000)
    high, low = (LOW_RAIL, LOW_RAIL + 0.1) if swapped else (LOW_RAIL + 0.1, LOW_RAIL)
    reads = {1: Read(0x8000, bl=high, blb=low), 2: Read(0x0000, bl=low, blb=high)}
    figures, _, _ = simulate(tmp_path, deck(lines, reads))
    split = -0.1 if swapped else 0.1
    assert figures["split1"] == pytest.approx(split, abs=1e-3)
    assert figures["split2"] == pytest.approx(split, abs=1e-3)


@pytest.mark.parametrize("first_worse", [False, True])
def test_access_bench_reports_the_worst_read(tmp_path, first_worse):
    lines = gen.access()
    _, expected = plan(lines)
    # read 3 only primes the outputs and is in no figure
    delays = {3: 1.5e-9, 4: 1.5e-9, 5: 3.0e-9, 6: 2.0e-9, 7: 2.5e-9}
    margins = {3: 0.3, 4: 0.3, 5: 0.1, 6: 0.4, 7: 0.2}
    if first_worse:
        delays |= {4: delays[5], 5: delays[4], 6: delays[7], 7: delays[6]}
        margins |= {4: margins[5], 5: margins[4], 6: margins[7], 7: margins[6]}
    reads = {index: Read(word, delays[index], *sensed(word >> 15 & 1, margins[index]))
             for index, word in expected.items()}
    figures, _, _ = simulate(tmp_path, deck(lines, reads))
    assert figures["fast_ns"] == pytest.approx(3.0, rel=0.02)
    assert figures["robust_ns"] == pytest.approx(2.5, rel=0.02)
    assert figures["split_fast_mv"] == pytest.approx(100, abs=1)
    assert figures["split_robust_mv"] == pytest.approx(200, abs=1)


def test_supply_current_is_the_window_average(tmp_path):
    lines = [line for line in gen.rw250() if line.startswith(".meas tran idd")]
    start, end = (float(time) for time in re.search(r"from=(\S+) to=(\S+)", "\n".join(lines)).groups())

    # ten times the current outside the window, to catch a window that is not applied
    load = [(start - 1e-9, 0.5e-3), (end + 1e-9, 5e-3)]
    text = deck(lines, load=[(1e-9, 5e-3)] + load, stop=end + 2e-9)
    figures, _, _ = simulate(tmp_path, text)
    assert figures["idd_ma"] == pytest.approx(0.5, rel=1e-3)


def test_missing_sense_enable_fails_visibly(tmp_path):
    figures, failed, output = simulate(tmp_path, deck(gen.access(), sense=False))
    assert not {"bl4", "split4", "split_fast_mv", "split_robust_mv"} & figures.keys()
    assert "split_fast_mv" in failed
    assert "failed" in output
    assert figures["fast_ns"] == pytest.approx(1.5, rel=0.02)


def test_stuck_dout_fails_visibly(tmp_path):
    lines = gen.access()
    _, expected = plan(lines)
    reads = {index: Read(word & 0x7FFF) for index, word in expected.items()}
    figures, failed, output = simulate(tmp_path, deck(lines, reads, initial=0))
    assert not {"acc4", "acc5", "fast_ns", "robust_ns"} & figures.keys()
    assert {"fast_ns", "robust_ns"} <= failed
    assert "failed" in output
    assert figures["bits_ok"] == 77


# start-state count of the decks that start from .ic

def start_deck(lines, value, time):
    """A stand-in array whose cell (address, bit) holds value(address, bit) on n2 and n3.

    value gives 1 or 0 for a cell at that level (n3 the opposite), or None for a cell left
    between the rails. Bit i of word A sits in slice i, column A mod 2, row A div 2.
    """
    text = ["* stand-in array for the start-state measures", f".param vdd={VDD}",
            ".subckt cell v2=0 v3=0", "vn2 n2 0 {v2}", "vn3 n3 0 {v3}", ".ends"]
    for bit in range(gen.BITS):
        text.append(f".subckt slice{bit}")
        for address in range(16):
            level = value(address, bit)
            v2, v3 = (0.44 * VDD, 0.44 * VDD) if level is None else (VDD * level, VDD * (1 - level))
            text.append(f"xc{address % 2}r{address // 2} cell v2={v2:.4g} v3={v3:.4g}")
        text.append(".ends")
    text += [".subckt array"] + [f"xs{bit} slice{bit}" for bit in range(gen.BITS)] + [".ends"]
    text += [".subckt ilmdice", "xarr array", ".ends", "xdut ilmdice"]
    return text + [f".tran 0.1n {time + 1e-9:.6g}"] + measures(lines) + [".end"]


def checkerboard_start(address, bit):
    """The complement of the checkerboard: 0x5555 at even addresses, so bit 0 of word 0 is 1."""
    return int((address + bit) % 2 == 0)


def test_start_state_counts_every_cell(tmp_path):
    words = {address: gen.checkerboard(address) for address in range(16)}
    lines = gen.start_checks(words, 5e-9)
    figures, _, _ = simulate(tmp_path, start_deck(lines, checkerboard_start, 5e-9))
    assert figures["start_ok"] == 256
    assert [figures[f"start{address}"] for address in range(16)] == [16] * 16


def test_start_state_counts_flipped_and_balanced_cells_as_lost(tmp_path):
    words = {address: gen.checkerboard(address) for address in range(16)}
    lines = gen.start_checks(words, 5e-9)
    flipped = {(5, 0), (5, 1), (5, 9)}

    def value(address, bit):
        if (address, bit) == (12, 3):
            return None
        start = checkerboard_start(address, bit)
        return 1 - start if (address, bit) in flipped else start

    figures, _, _ = simulate(tmp_path, start_deck(lines, value, 5e-9))
    assert figures["start5"] == 13
    assert figures["start12"] == 15
    assert figures["start_ok"] == 252


def test_start_state_of_the_inverse_pattern(tmp_path):
    # the inverse checkerboard starts from the checkerboard itself: every cell of the
    # checkerboard's start is then wrong
    words = {address: gen.checkerboard(address) ^ 0xFFFF for address in range(16)}
    lines = gen.start_checks(words, 5e-9)
    figures, _, _ = simulate(tmp_path, start_deck(lines, checkerboard_start, 5e-9))
    assert figures["start_ok"] == 0
    figures, _, _ = simulate(tmp_path, start_deck(lines, lambda a, b: 1 - checkerboard_start(a, b), 5e-9))
    assert figures["start_ok"] == 256


def test_start_state_without_cells_fails_visibly(tmp_path):
    words = {address: gen.checkerboard(address) for address in range(16)}
    lines = gen.start_checks(words, 5e-9)
    text = ["* no array", f".param vdd={VDD}", "v1 a 0 1", "r1 a 0 1k", ".save v(a)", ".tran 0.1n 6n"] + measures(lines) + [".end"]
    figures, failed, output = simulate(tmp_path, text)
    assert "start_ok" not in figures
    assert "start_ok" in failed
    assert "failed" in output


def test_decks_that_start_from_ic_check_their_start():
    for lines in (gen.access(), gen.pattern("pattern_cb", False), gen.pattern("pattern_inv", True)):
        text = "\n".join(lines)
        assert re.search(r"^\.tran \S+ \S+ uic$", text, re.M)
        assert len(re.findall(r"^\.ic ", text, re.M)) == 256
        assert ".meas tran start_ok " in text
