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


def read_measures(lines):
    """The bench's read checks and figures, without the wordline, precharge and driver sections."""
    if "* read wordline cut after sae" in lines:
        lines = lines[:lines.index("* read wordline cut after sae")]
    return measures(lines)


def plan(lines):
    """Clock edge and expected word of every read, taken from the generator's own lines."""
    text = "\n".join(lines)
    edges = {int(index): float(time) for index, time
             in re.findall(r"^\.meas tran bl(\d+) find .* td=(\S+) rise=1$", text, re.M)}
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
    text += [pwl("vbl", f"{gen.slice_net(15, 'sa_bl')} 0", VDD, bitlines["bl"]),
             pwl("vblb", f"{gen.slice_net(15, 'sa_blb')} 0", VDD, bitlines["blb"])]
    if sense:
        text.append(pwl("vsae", "xdut.sae 0", 0, enable))

    # the load draws from vddm, so i(vddm) is negative
    text += ["vddm vddm 0 {vdd}", pwl("iload", "vddm 0", 0, load or [])]
    if stop is None:
        stop = max(edges.values(), default=0) + 8e-9
    return text + [f".tran 0.1n {stop:.6g}"] + read_measures(lines) + [".end"]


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
    lines = reads_of(0x0000, 0x8000, 0x0000)
    reads = {1: Read(0x0000), 2: Read(0x8000, delay), 3: Read(0x0000, delay)}
    figures, _, _ = simulate(tmp_path, deck(lines, reads))
    assert figures["acc2"] == pytest.approx(delay, rel=0.02)
    assert figures["acc3"] == pytest.approx(delay, rel=0.02)


def test_access_only_on_reads_that_the_sequence_toggles():
    # the first read and a read of the same dout15 as the one before get no access figure
    text = "\n".join(reads_of(0x8000, 0x8000, 0x0000, 0x0000, 0x8000))
    assert re.findall(r"^\.meas tran acc(\d+) ", text, re.M) == ["3", "5"]
    text = "\n".join(gen.access())
    assert re.findall(r"^\.meas tran acc(\d+) ", text, re.M) == ["4", "5", "6", "7"]


def test_access_of_a_read_that_does_not_toggle_fails(tmp_path):
    # Read 1 leaves dout15 at its power-up 1, so read 2, which expects a 1, does not
    # toggle it. Without the check the target would take read 4's rise and give a
    # period too long (design review R18).
    lines = reads_of(0x0000, 0x8000, 0x0000, 0x8000)
    reads = {1: Read(0x8000), 2: Read(0x8000), 3: Read(0x0000), 4: Read(0x8000)}
    figures, failed, output = simulate(tmp_path, deck(lines, reads, initial=0x8000))
    assert "acc2" not in figures
    assert figures["acc3"] == pytest.approx(1.5e-9, rel=0.02)
    assert figures["acc4"] == pytest.approx(1.5e-9, rel=0.02)
    assert figures["ok1"] == 15 and figures["ok2"] == 16
    assert "failed" in output


def test_access_of_a_glitch_back_to_the_old_level_fails(tmp_path):
    # dout15 already holds the expected 1 before read 2, dips and comes back within it
    lines = reads_of(0x0000, 0x8000)
    edges, _ = plan(lines)
    dip = edges[2] + gen.EDGE / 2 + 1.0e-9
    text = deck(lines, {1: Read(0x8000), 2: Read(0x8000)}, initial=0x8000)
    text = [pwl("vdout15", "dout15 0", VDD, [(dip, 0), (dip + 0.5e-9, VDD)])
            if line.startswith("vdout15 ") else line for line in text]
    figures, _, _ = simulate(tmp_path, text)
    assert {"out2", "clk2", "was2"} <= figures.keys()
    assert "acc2" not in figures


def test_access_bench_ignores_the_powered_up_level(tmp_path):
    # R18's case: dout15 powers up at the first read's value
    lines = gen.access()
    _, expected = plan(lines)
    figures, failed, _ = simulate(tmp_path, deck(lines, initial=expected[3]))
    assert figures["fast_ns"] == pytest.approx(1.5, rel=0.02)
    assert figures["robust_ns"] == pytest.approx(1.5, rel=0.02)
    assert figures["bits_ok"] == 80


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
    between the rails. Bit i of word A sits in slice i, column A mod 2, row A div 2; column 0
    is the drawn column, whose extracted nodes are flat (xc0r3_n2).
    """
    text = ["* stand-in array for the start-state measures", f".param vdd={VDD}",
            ".subckt cell v2=0 v3=0", "vn2 n2 0 {v2}", "vn3 n3 0 {v3}", ".ends"]
    for bit in range(gen.BITS):
        column, others = [f".subckt column{bit}"], []
        for address in range(16):
            level = value(address, bit)
            v2, v3 = (0.44 * VDD, 0.44 * VDD) if level is None else (VDD * level, VDD * (1 - level))
            row = address // 2
            if address % 2:
                others.append(f"xc1r{row} cell v2={v2:.4g} v3={v3:.4g}")
            else:
                column += [f"vc0r{row}n2 xc0r{row}_n2 0 {v2:.4g}", f"vc0r{row}n3 xc0r{row}_n3 0 {v3:.4g}"]
        text += column + [".ends", f".subckt slice{bit}", f"xcol column{bit}"] + others + [".ends"]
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


# read wordline cut after sae

def cut_deck(lines, cycles, cuts, falls=None, sense=True):
    """sae rising 1.8 ns after each read's clock edge and the read wordline falling cut later.

    falls maps a read to the address whose wordline falls instead of the addressed one, or
    to None for a wordline that never falls.
    """
    falls = falls or {}
    steps = {}
    for index, cycle in enumerate(cycles):
        if not cycle.get("cs") or cycle.get("we"):
            continue
        edge = gen.START + index * PERIOD
        address = falls.get(index, cycle["addr"])
        if address is not None:
            steps.setdefault(gen.rwl_net(address), []).extend(
                [(edge + 1.2e-9, VDD), (edge + 1.8e-9 + cuts[index], 0)])
        steps.setdefault("xdut.sae", []).extend([(edge + 1.8e-9, VDD), (edge + 4.5e-9, 0)])
    nets = dict.fromkeys([gen.rwl_net(address) for address in range(16)] + ["xdut.sae"])
    text = ["* stand-in wordlines and sense enable", f".param vdd={VDD}"]
    for number, net in enumerate(nets):
        if net != "xdut.sae" or sense:
            text.append(pwl(f"v{number}", f"{net} 0", 0, steps.get(net, [])))
    stop = gen.START + len(cycles) * PERIOD
    return text + [f".tran 0.01n {stop:.6g}"] + measures(lines) + [".end"]


def read_cycles(*addresses):
    return [{"reset": True}] + [{"cs": 1, "addr": address, "expect": 0} for address in addresses] + [{}]


def test_wordline_cut_known_answer(tmp_path):
    cycles = read_cycles(3)
    lines = gen.wordline_cuts(cycles, PERIOD)
    figures, _, _ = simulate(tmp_path, cut_deck(lines, cycles, {1: 487e-12}))
    assert figures["cut1"] == pytest.approx(487, abs=2)
    assert figures["wordline_cut_ps"] == pytest.approx(487, abs=2)


def test_wordline_cut_keeps_its_sign(tmp_path):
    cycles = read_cycles(3)
    lines = gen.wordline_cuts(cycles, PERIOD)
    figures, _, _ = simulate(tmp_path, cut_deck(lines, cycles, {1: -60e-12}))
    assert figures["wordline_cut_ps"] == pytest.approx(-60, abs=2)


@pytest.mark.parametrize("order", [(120e-12, 480e-12, 250e-12), (480e-12, 250e-12, 120e-12)])
def test_wordline_cut_is_the_worst_read(tmp_path, order):
    cycles = read_cycles(3, 12, 5)
    lines = gen.wordline_cuts(cycles, PERIOD)
    figures, _, _ = simulate(tmp_path, cut_deck(lines, cycles, dict(zip((1, 2, 3), order))))
    assert figures["wordline_cut_ps"] == pytest.approx(480, abs=2)


def test_wordline_cut_fails_without_the_addressed_wordline(tmp_path):
    cycles = read_cycles(3, 5)
    lines = gen.wordline_cuts(cycles, PERIOD)
    for falls in ({2: None}, {2: 3}):
        figures, failed, output = simulate(tmp_path, cut_deck(lines, cycles, {1: 200e-12, 2: 200e-12}, falls))
        assert figures["cut1"] == pytest.approx(200, abs=2)
        assert "cut2" not in figures and "wordline_cut_ps" not in figures
        assert "wordline_cut_ps" in failed


def test_wordline_cut_fails_without_sense_enable(tmp_path):
    cycles = read_cycles(3)
    lines = gen.wordline_cuts(cycles, PERIOD)
    figures, failed, _ = simulate(tmp_path, cut_deck(lines, cycles, {1: 200e-12}, sense=False))
    assert "wordline_cut_ps" not in figures


def test_access_bench_cuts_every_read_at_its_own_wordline():
    lines = gen.access()
    cuts = {int(index): net for index, net in
            re.findall(r"^\.meas tran rwl_off(\d+) when v\((\S+)\)='vdd/2' fall=1", "\n".join(lines), re.M)}
    assert cuts == {3: gen.rwl_net(14), 4: gen.rwl_net(15), 5: gen.rwl_net(14), 6: gen.rwl_net(15), 7: gen.rwl_net(14)}
    assert ".meas tran wordline_cut_ps param='max(max(max(cut3, cut4), cut5), max(cut6, cut7))'" in lines


# precharge against the wordlines

OVERLAP_NETS = gen.WRITE_WORDLINES + gen.READ_WORDLINES + [gen.REPLICA_WORDLINE, gen.PRECHARGE]


def crossing(start, end, level, centre):
    """Where a ramp of gen.EDGE centred on centre from start to end crosses level."""
    return centre - gen.EDGE / 2 + gen.EDGE * (level - start) / (end - start)


def level_deck(lines, nets, steps, stop, high=(), drop=()):
    """Ideal sources on nets, at VDD for those in high and 0 for the rest, stepping as in steps."""
    text = ["* stand-in nets", f".param vdd={VDD}"]
    for number, net in enumerate(nets):
        if net not in drop:
            text.append(pwl(f"v{number}", f"{net} 0", VDD if net in high else 0, steps.get(net, [])))
    elements = [line for line in lines if not line.startswith(".meas")]
    return text + elements + [f".tran 0.001n {stop:.6g}"] + measures(lines) + [".end"]


def overlap_run(tmp_path, steps, drop=()):
    elements, meas, _ = gen.precharge_overlap(0, 40e-9)
    return simulate(tmp_path, level_deck(elements + meas, OVERLAP_NETS, steps, 40e-9, drop=drop))


# pre_n up at 5 ns, down at 20 ns, up at 30 ns; wordlines as each test sets
PRECHARGE_STEPS = [(5e-9, VDD), (20e-9, 0), (30e-9, VDD)]


def test_overlap_known_answer(tmp_path):
    # precharge on before write wordline 5 is off, and the replica wordline up before it is off
    steps = {gen.PRECHARGE: PRECHARGE_STEPS, "xdut.wwl5": [(15e-9, VDD), (20.3e-9, 0)],
             gen.REPLICA_WORDLINE: [(29.95e-9, VDD), (33e-9, 0)]}
    figures, _, _ = overlap_run(tmp_path, steps)
    write = crossing(VDD, 0, 0.4, 20.3e-9) - crossing(VDD, 0, VDD - 0.4, 20e-9)
    replica = crossing(0, VDD, VDD - 0.4, 30e-9) - crossing(0, VDD, 0.4, 29.95e-9)
    assert write * 1e12 == pytest.approx(355.6, abs=0.1)
    assert figures["overlap_write_ps"] == pytest.approx(write * 1e12, abs=3)
    assert figures["overlap_replica_ps"] == pytest.approx(replica * 1e12, abs=3)
    assert figures["overlap_read_ps"] == 0
    assert figures["overlap_ps"] == pytest.approx((write + replica) * 1e12, abs=5)


def test_overlap_of_a_wordline_off_before_precharge_is_zero(tmp_path):
    steps = {gen.PRECHARGE: PRECHARGE_STEPS, "xdut.wwl9": [(15e-9, VDD), (19.7e-9, 0)],
             gen.rwl_net(9): [(31e-9, VDD), (33e-9, 0)]}
    figures, _, _ = overlap_run(tmp_path, steps)
    assert figures["overlap_ps"] == 0


def test_overlap_counts_two_open_wordlines_once(tmp_path):
    steps = {gen.PRECHARGE: PRECHARGE_STEPS, "xdut.wwl5": [(15e-9, VDD), (20.3e-9, 0)],
             gen.rwl_net(4): [(15e-9, VDD), (20.2e-9, 0)]}
    figures, _, _ = overlap_run(tmp_path, steps)
    write = crossing(VDD, 0, 0.4, 20.3e-9) - crossing(VDD, 0, VDD - 0.4, 20e-9)
    read = crossing(VDD, 0, 0.4, 20.2e-9) - crossing(VDD, 0, VDD - 0.4, 20e-9)
    assert figures["overlap_read_ps"] == pytest.approx(read * 1e12, abs=3)
    assert figures["overlap_ps"] == pytest.approx(write * 1e12, abs=3)


@pytest.mark.parametrize("precharge, wordline, counted", [
    (VDD - 0.35, VDD, False), (VDD - 0.45, VDD, True), (0, 0.35, False), (0, 0.45, True)])
def test_overlap_thresholds(tmp_path, precharge, wordline, counted):
    # pre_n down for 2 ns from 10 ns, inside a wordline pulse from 9 to 13 ns
    steps = {gen.PRECHARGE: [(5e-9, VDD), (10e-9, precharge), (12e-9, VDD)],
             "xdut.wwl0": [(9e-9, wordline), (13e-9, 0)]}
    figures, _, _ = overlap_run(tmp_path, steps)
    window = crossing(precharge, VDD, VDD - 0.4, 12e-9) - crossing(VDD, precharge, VDD - 0.4, 10e-9)
    assert figures["overlap_ps"] == pytest.approx(window * 1e12 if counted else 0, abs=3)


def test_overlap_sums_every_event(tmp_path):
    steps = {gen.PRECHARGE: PRECHARGE_STEPS, "xdut.wwl5": [(15e-9, VDD), (20.3e-9, 0)],
             "xdut.wwl12": [(21e-9, VDD), (22e-9, 0)]}
    figures, _, _ = overlap_run(tmp_path, steps)
    first = crossing(VDD, 0, 0.4, 20.3e-9) - crossing(VDD, 0, VDD - 0.4, 20e-9)
    second = crossing(VDD, 0, 0.4, 22e-9) - crossing(0, VDD, 0.4, 21e-9)
    assert figures["overlap_write_ps"] == pytest.approx((first + second) * 1e12, abs=5)


@pytest.mark.parametrize("missing", [gen.REPLICA_WORDLINE, gen.PRECHARGE, "xdut.wwl15"])
def test_overlap_fails_without_a_net(tmp_path, missing):
    steps = {gen.PRECHARGE: PRECHARGE_STEPS}
    figures, _, output = overlap_run(tmp_path, steps, drop=(missing,))
    assert "overlap_ps" not in figures


@pytest.mark.parametrize("bench, stop", [("access", 74e-9), ("rw250", 142e-9)])
def test_benches_measure_the_overlap_over_their_run(bench, stop):
    lines = getattr(gen, bench)()
    elements, meas, saves = gen.precharge_overlap(gen.START, stop)
    assert "\n".join(elements) in "\n".join(lines)
    assert set(meas) <= set(lines)
    assert re.search(rf"^\.tran \S+ {stop:.4g}( uic)?$", "\n".join(lines), re.M)


# write drivers while idle

DRIVER_NETS = [gen.slice_net(bit, side) for bit in range(gen.BITS) for side in ("wd_bl", "wd_blb")]


def write_cycles():
    return [{"reset": True}, {"cs": 1, "we": 1, "addr": 3, "din": 0x00FF}, {"cs": 1, "we": 1, "addr": 2, "din": 0xFF00},
            {"cs": 1, "addr": 3, "expect": 0x00FF}, {}]


def idle_run(tmp_path, steps, drop=()):
    cycles = write_cycles()
    stop = gen.START + len(cycles) * PERIOD
    elements, meas, _ = gen.driver_idle(cycles, PERIOD, stop)
    nets = DRIVER_NETS + gen.WRITE_WORDLINES + [gen.WRITE_ENABLE]
    return simulate(tmp_path, level_deck(elements + meas, nets, steps, stop, high=DRIVER_NETS, drop=drop))


def edge(index):
    return gen.START + index * PERIOD


def test_idle_level_known_answer(tmp_path):
    # a sag between the two writes counts; the low side of a write, with wen up, does not
    steps = {gen.slice_net(7, "wd_blb"): [(edge(2) - 0.8e-9, 1.05), (edge(2) - 0.3e-9, VDD)],
             gen.slice_net(3, "wd_bl"): [(edge(1) + 2e-9, 0), (edge(1) + 4.5e-9, VDD)]}
    figures, _, _ = idle_run(tmp_path, steps)
    assert figures["wd_idle_low_v"] == pytest.approx(1.05, abs=2e-3)
    assert figures["wd_idle_drop_mv"] == pytest.approx(750, abs=2)


@pytest.mark.parametrize("swap", [False, True])
def test_idle_level_is_the_lowest_window(tmp_path, swap):
    # before the first write and during the read, in both orders
    first, second = (1.3, 1.05) if not swap else (1.05, 1.3)
    steps = {gen.slice_net(0, "wd_bl"): [(edge(1) - 0.7e-9, first), (edge(1) - 0.2e-9, VDD)],
             gen.slice_net(15, "wd_blb"): [(edge(3) + 3e-9, second), (edge(3) + 5e-9, VDD)]}
    figures, _, _ = idle_run(tmp_path, steps)
    assert figures["wd_idle_low_v"] == pytest.approx(1.05, abs=2e-3)


def test_idle_level_of_drivers_at_vdd(tmp_path):
    figures, _, _ = idle_run(tmp_path, {})
    assert figures["wd_idle_drop_mv"] == pytest.approx(0, abs=1)
    assert figures["driver_release_ps"] == 0


def test_idle_level_fails_without_a_driver_node(tmp_path):
    figures, _, _ = idle_run(tmp_path, {}, drop=(gen.slice_net(9, "wd_bl"),))
    assert "wd_idle_low_v" not in figures and "wd_idle_drop_mv" not in figures


def test_driver_release_known_answer(tmp_path):
    # wen falls 250 ps before write wordline 6 is off
    steps = {gen.WRITE_ENABLE: [(edge(1) + 1.5e-9, VDD), (edge(1) + 4.3e-9, 0)],
             "xdut.wwl6": [(edge(1) + 1.7e-9, VDD), (edge(1) + 4.55e-9, 0)]}
    figures, _, _ = idle_run(tmp_path, steps)
    release = crossing(VDD, 0, 0.4, edge(1) + 4.55e-9) - crossing(VDD, 0, VDD - 0.4, edge(1) + 4.3e-9)
    assert figures["driver_release_ps"] == pytest.approx(release * 1e12, abs=3)
    assert release * 1e12 == pytest.approx(305.6, abs=0.1)


# supply current of each block in rw250

# stand-in current of each leaf cell in the window, in mA; outside it each draws ten times as much
LEAF_MA = {"ilm_sequencer": 0.131, "ilm_ctrl": 0.379, "ilm_decoder": 0.223, "ilm_replica": 0.057,
           "ilm_column": 0.0457, "ilm_dice": 0.0009, "ilm_precharge": 0.0029}
# 16 drawn columns; 16 slices of eight column-1 cells and a precharge
BLOCK_MA = {"sequencer": 0.131, "ctrl": 0.379, "decoder": 0.223, "replica": 0.057,
            "columns": 16 * 0.0457, "second_columns": 16 * (8 * 0.0009 + 0.0029)}
TOTAL_MA = sum(BLOCK_MA.values())


def circuit(cell):
    return (ROOT / "circuits" / f"{cell}.sp").read_text()


def leaf_pins(cell):
    """The pins of a leaf cell, from its .subckt line and continuation lines in circuits/."""
    header = re.search(rf"^\.subckt {cell} (.*(?:\n\+.*)*)", circuit(cell), re.M)[1]
    return header.replace("\n+", " ").split()


def rw250_part(lines, first, last):
    """The rw250 lines from the one that starts with first to the one that starts with last."""
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(last))
    return lines[start:end + 1]


def split_deck(lines=None, extra=(), rename=None):
    """rw250's macro copies and supply measures on stand-in leaf cells that each draw a known
    current from their vdd pin. extra adds elements at the top; rename maps a line of the
    copies to another."""
    lines = lines or gen.rw250()
    macro = rw250_part(lines, ".subckt", f".ends {gen.TOP}{gen.SPLIT}")
    if rename:
        assert set(rename) <= set(macro)
        macro = [rename.get(line, line) for line in macro]
    start, end = (float(time) for time in re.search(
        r"^\.meas tran idd avg i\(vddm\) from=(\S+) to=(\S+)$", "\n".join(lines), re.M).groups())
    text = ["* stand-in leaves for the supply split", f".param vdd={VDD} wire=1"]
    for cell, current in LEAF_MA.items():
        steps = [(1e-9, 10 * current * 1e-3), (start - 1e-9, current * 1e-3), (end + 1e-9, 10 * current * 1e-3)]
        text += [f".subckt {cell} {' '.join(leaf_pins(cell))}", pwl("iload", "vdd 0", 0, steps), ".ends"]
    text += macro + [line for line in lines if line.startswith("xdut ")]
    text += ["vddm vddm 0 {vdd}", "vss vss 0 0", *extra, f".tran 0.1n {end + 2e-9:.6g} uic"]
    text += rw250_part(lines, ".meas tran idd ", ".meas tran supply_split_error_pct ")
    return text + [".end"]


def test_rw250_measures_each_block_over_the_idd_window():
    text = "\n".join(gen.rw250())
    window = re.search(r"^\.meas tran idd avg i\(vddm\) (from=\S+ to=\S+)$", text, re.M)[1]
    measured = re.findall(r"^\.meas tran iblk_(\w+) avg i\(v\.xdut\.v(\w+)\) (from=\S+ to=\S+)$", text, re.M)
    assert [(block, source, found) for block, source, found in measured] == [
        (block, block, window) for block in BLOCK_MA]
    for block in BLOCK_MA:
        assert f"i(v.xdut.v{block})" in text and f"v{block} vdd vdd_{block} 0" in text


def test_block_currents_known_answer(tmp_path):
    figures, _, output = simulate(tmp_path, split_deck())
    assert figures["idd_ma"] == pytest.approx(TOTAL_MA, rel=1e-3), output
    for block, current in BLOCK_MA.items():
        assert figures[f"iblk_{block}_ma"] == pytest.approx(current, rel=1e-3), block
    assert figures["iblk_sum_ma"] == pytest.approx(TOTAL_MA, rel=1e-3)
    assert figures["supply_split_error_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("over", [True, False])
def test_split_error_when_the_sum_is_over_or_under(tmp_path, over):
    # 0.05 mA into vddm from outside the blocks makes the supply give less than their sum;
    # drawn from vddm outside them, more
    extra = "iextra 0 vddm dc 0.05m" if over else "iextra vddm 0 dc 0.05m"
    idd = TOTAL_MA - 0.05 if over else TOTAL_MA + 0.05
    figures, _, _ = simulate(tmp_path, split_deck(extra=[extra]))
    assert figures["idd_ma"] == pytest.approx(idd, rel=1e-3)
    assert figures["iblk_sum_ma"] == pytest.approx(TOTAL_MA, rel=1e-3)
    assert figures["supply_split_error_pct"] == pytest.approx(100 * 0.05 / idd, rel=2e-3)


def test_block_missing_from_the_deck_fails_visibly(tmp_path):
    # the decoder's supply through a source that the measures do not name
    source = f"vdecoder vdd vdd_decoder 0"
    figures, failed, output = simulate(tmp_path, split_deck(rename={source: "vunnamed vdd vdd_decoder 0"}))
    assert figures["idd_ma"] == pytest.approx(TOTAL_MA, rel=1e-3)
    assert figures["iblk_ctrl_ma"] == pytest.approx(BLOCK_MA["ctrl"], rel=1e-3)
    assert not {"iblk_decoder_ma", "iblk_sum_ma", "supply_split_error_pct"} & figures.keys()
    assert "supply_split_error_pct" in failed
    assert "failed" in output


def test_split_copies_keep_names_pins_and_the_drawn_column():
    lines, blocks = gen.split_macro()
    text = "\n".join(lines).replace("\n+", "")
    assert blocks == list(BLOCK_MA)
    copies = dict(re.findall(r"^\.subckt (\w+) .*\n((?:(?!\.ends).*\n)*)\.ends", text, re.M))
    assert list(copies) == ["ilm_slice_split", "ilm_array_split", "ilmdice_split"]

    def instances(cell):
        return re.findall(r"^(x\w+) .* (\w+)$", copies[cell], re.M)

    # the top copy has the pins of ilmdice; the array and slice copies two supplies for one
    top = re.search(rf"^\.subckt {gen.TOP}{gen.SPLIT} (.*)$", text, re.M)[1].split()
    assert top == gen.subcircuit(circuit("ilmdice"), "ilmdice", "ilmdice")[0]
    assert instances("ilmdice_split") == [("xseq", "ilm_sequencer"), ("xctrl", "ilm_ctrl"), ("xdec", "ilm_decoder"),
                                          ("xrep", "ilm_replica"), ("xarr", "ilm_array_split")]
    assert instances("ilm_array_split") == [(f"xs{bit}", "ilm_slice_split") for bit in range(16)]
    assert instances("ilm_slice_split") == [("xcol", "ilm_column")] + [(f"xc1r{row}", "ilm_dice") for row in range(8)] + [
        ("xpre1", "ilm_precharge")]
    assert re.search(r"^xcol .* vdd_columns vss ilm_column$", text, re.M)
    assert len(re.findall(r"^xc1r\d .* vdd_second_columns vss ilm_dice$", text, re.M)) == 8
    # every wire capacitor of the array and slice, as it is
    for cell in ("ilm_array", "ilm_slice"):
        for line in re.findall(r"^cw_.*$", circuit(cell), re.M):
            assert line in text
    # no instance is left on the shared supply
    assert not re.search(r"^x.* vdd .*$", text, re.M)


def test_a_new_block_flows_into_the_copy():
    top = circuit("ilmdice").replace("\n* bits\n", "\n* bits\nxbuf sae sae_b vdd vss ilm_buffer\n")
    lines, blocks = gen.split_macro(top=top)
    assert blocks == ["sequencer", "ctrl", "decoder", "replica", "buffer", "columns", "second_columns"]
    assert "vbuffer vdd vdd_buffer 0" in lines and "xbuf sae sae_b vdd_buffer vss ilm_buffer" in lines


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


XCTRL = "xctrl clk rd wr pre_n wle wen ren sae vdd vss ilm_ctrl"
XCOL = "xcol rwl14 rwl12 rwl10 rwl8 rwl6 rwl4 rwl2 rwl0"


@pytest.mark.parametrize("cell, old, new", [
    ("ilmdice", XCTRL, XCTRL + " m=2"),                                    # a parameter
    ("ilmdice", XCTRL, "xctrl"),                                           # no nets, no cell
    ("ilmdice", XCTRL, "rctrl vdd vss 1k"),                                # an element of another kind
    ("ilmdice", XCTRL, XCTRL + "\ncdec vdd vss 1p"),                      # a load on the shared supply
    ("ilmdice", XCTRL, XCTRL + " $ comment"),                              # an inline comment
    ("ilmdice", "* ilmdice: 16-word", "+ vdd\n* ilmdice: 16-word"),       # a continuation of nothing
    ("ilmdice", ".ends ilmdice", ""),                                     # no end
    ("ilmdice", XCTRL, XCTRL.replace("ilm_ctrl", "ctrl_block")),           # a block not named ilm_*
    ("ilmdice", XCTRL, XCTRL + "\n" + XCTRL.replace("xctrl", "xctrl2")),   # two blocks of one name
    ("ilm_array", "wen w0 sae clamp_n dout0 vdd vss ilm_slice", "wen w0 sae clamp_n dout0 vdd ilm_slice"),
    ("ilm_array", "cw_sae sae vss", "xbuf sae sae_b vdd vss ilm_buffer\ncw_sae sae vss"),
    ("ilm_slice", XCOL, XCOL.replace(" rwl12", " (rwl12")),                # a garbled instance
    ("ilm_slice", "dout vdd vss ilm_column", "dout vss ilm_column"),       # no drawn column on vdd
    ("ilm_slice", "xpre1 bl1 blb1 pre_n vdd ilm_precharge", "xpre1 bl1 blb1 pre_n vdd ilm_precharge\n"
     "xsa1 bl1 blb1 sae clamp_n dout vdd vss ilm_sense"),                  # a block of neither supply
    ("ilm_slice", "xpre1 bl1 blb1 pre_n vdd ilm_precharge", "xpre1 bl1 blb1 pre_n vdd vdd ilm_precharge"),
])
def test_netlist_not_understood_fails(cell, old, new):
    texts = {"ilmdice": "top", "ilm_array": "array", "ilm_slice": "bit"}
    with pytest.raises(ValueError):
        gen.split_macro(**{texts[cell]: replaced(circuit(cell), old, new)})


def test_committed_decks_are_the_generators_output():
    """rw250 carries copies of ilmdice, ilm_array and ilm_slice, so a change in circuits/
    must be followed by a run of the generator."""
    decks = gen.decks()
    assert set(decks) == {"access", "pattern_cb", "pattern_inv", "rw250"}
    for name, lines in decks.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == "\n".join(lines) + "\n", name
