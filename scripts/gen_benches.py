#!/usr/bin/env python3
"""Writes the whole-macro benches: access, pattern_cb, pattern_inv and rw250.

Each deck drives the macro pins through sky130_fd_sc_hd__buf_1 cells from
piecewise-linear sources with 100 ps edges, loads every dout with 10 fF and
checks each read bit with .meas lines. rw250 builds the macro from deck-local
copies of ilmdice, ilm_array and ilm_slice, written from the instance lines of
circuits/, with each block's supply through its own 0 V source. Run
`python3 scripts/gen_benches.py` after changing this file or those circuits;
the decks it writes are committed.
"""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BITS = 16
EDGE = 100e-12
START = 2e-9


def checkerboard(address):
    """Word data of the checkerboard: 0xAAAA at even addresses, 0x5555 at odd ones."""
    return 0xAAAA if address % 2 == 0 else 0x5555


def rwl_net(address):
    """The read wordline of address."""
    return f"xdut.rwl{address}"


def slice_net(bit, net):
    """A net of the slice of bit, such as sa_bl or wd_bl."""
    return f"xdut.xarr.xs{bit}.xcol.{net}"


WRITE_WORDLINES = [f"xdut.wwl{row}" for row in range(16)]
READ_WORDLINES = list(dict.fromkeys(rwl_net(address) for address in range(16)))
REPLICA_WORDLINE = "xdut.xrep.rrwl"
PRECHARGE = "xdut.pre_n"
WRITE_ENABLE = "xdut.wen"


def cell_nodes(address, bit, node):
    """A storage node of the cell at address and bit.

    Column 0 is inside the drawn column, whose extracted netlist is flat (x1/n becomes
    x1_n); signoff does not rename a node that deep into an included circuit.
    """
    row, column = address >> 1, address & 1
    if column == 0:
        return f"xdut.xarr.xs{bit}.xcol.xc0r{row}_{node}"
    return f"xdut.xarr.xs{bit}.xc1r{row}.{node}"


def start_word(words, address):
    """What a cell of address holds at the start: the complement of what is written to it."""
    return ~words.get(address, checkerboard(address)) & 0xFFFF


def initial_state(words):
    """.ic lines that set every cell to the complement of the data it will be written with.

    The decks that use them start with uic: ngspice's operating point with .ic scans every
    node for each held node on every iteration, which cost 75 of the access bench's 230 s
    at tt. Under uic every other node starts at 0 V and the supplies step on at t = 0, so
    start_checks() counts the cells that still hold their start state at the first write.
    """
    lines = []
    for address in range(16):
        data = start_word(words, address)
        for bit in range(BITS):
            one = (data >> bit) & 1
            node = lambda name: cell_nodes(address, bit, name)
            high, low = ("{vdd}", "0") if one else ("0", "{vdd}")
            lines.append(f".ic v({node('n0')})={high} v({node('n2')})={high} v({node('n1')})={low} v({node('n3')})={low}")
    return lines


def start_checks(words, time):
    """Cells holding the complement of their word at time, by word, and start_ok in all.

    A cell counts when both write nodes are on the right side of vdd/2, so a cell left
    between the rails counts as lost.
    """
    lines, totals = [], []
    for address in range(16):
        data = start_word(words, address)
        terms = []
        for bit in range(BITS):
            name = f"s{address}_{bit}"
            lines.append(f".meas tran {name} find v({cell_nodes(address, bit, 'n2')}) at={time:.4g}")
            lines.append(f".meas tran {name}b find v({cell_nodes(address, bit, 'n3')}) at={time:.4g}")
            high, low = (name, f"{name}b") if (data >> bit) & 1 else (f"{name}b", name)
            terms.append(f"({high} > vdd/2)*({low} < vdd/2)")
        lines.append(f".meas tran start{address} param='{' + '.join(terms)}'")
        totals.append(f"start{address}")
    lines.append(f".meas tran start_ok param='{' + '.join(totals)}'")
    return lines


def start_saves():
    return [f"v({cell_nodes(address, bit, node)})" for address in range(16) for bit in range(BITS)
            for node in ("n2", "n3")]


def pwl(name, points):
    """A source that steps to each (time, level) with EDGE-long ramps; level is 0 or 1."""
    text, level = [f"0 {{{points[0][1]}*vdd}}"], points[0][1]
    for time, value in points[1:]:
        if value != level:
            text.append(f"{time:.4g} {{{level}*vdd}} {time + EDGE:.4g} {{{value}*vdd}}")
            level = value
    return f"v{name} {name}_src 0 pwl({' '.join(text)})"


def stimulus(cycles, period):
    """Sources and input buffers for a list of cycles: dicts of cs, we, robust, addr, din.

    Inputs change at the falling clock edge before the rising edge that takes them.
    """
    pins = ["rst_n", "cs", "we", "robust"] + [f"a{i}" for i in range(4)] + [f"din{i}" for i in range(BITS)]
    tracks = {pin: [] for pin in pins}
    for index, cycle in enumerate(cycles):
        time = 0 if index == 0 else START + (index - 0.5) * period
        values = {"rst_n": int(not cycle.get("reset", False)), "cs": int(cycle.get("cs", 0)),
                  "we": int(cycle.get("we", 0)), "robust": int(cycle.get("robust", 0))}
        values |= {f"a{i}": (cycle.get("addr", 0) >> i) & 1 for i in range(4)}
        values |= {f"din{i}": (cycle.get("din", 0) >> i) & 1 for i in range(BITS)}
        for pin in pins:
            tracks[pin].append((time, values[pin]))
    lines = ["* clock and inputs, each through a kit buffer"]
    lines.append(f"vclk clk_src 0 pulse(0 {{vdd}} {START:.4g} {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.4g} {period:.4g})")
    lines.append("xb_clk clk_src vss vss vio vio clk sky130_fd_sc_hd__buf_1")
    for pin in pins:
        lines.append(pwl(pin, tracks[pin]))
        lines.append(f"xb_{pin} {pin}_src vss vss vio vio {pin} sky130_fd_sc_hd__buf_1")
    return lines


def macro(supply, cell="ilmdice"):
    dins = " ".join(f"din{i}" for i in range(BITS - 1, -1, -1))
    douts = " ".join(f"dout{i}" for i in range(BITS - 1, -1, -1))
    lines = ["* macro and its loads", f"xdut clk rst_n cs we robust a3 a2 a1 a0 {dins} {douts} vddm vss {cell}"]
    lines += [f"cl{i} dout{i} vss 10f" for i in range(BITS)]
    lines += ["", "* supplies: the macro's own, and one for the bench drivers", supply, "vio vio 0 {vdd}", "vss vss 0 0"]
    return lines


def read_checks(cycles, period):
    """Bit checks at the end of each read, per-read access on dout15 and split on slice 15.

    Access is measured on every read that follows a read of the opposite dout15, so that the
    sequence itself makes dout15 toggle; the first read of a deck finds the output latch at
    its power-up level and gets none. A read that leaves dout15 at the level it held before
    the edge divides by zero, and one whose edge comes after its cycle finds none, so either
    way acc fails and voids the run instead of passing.
    """
    lines, totals, previous = [], [], None
    for index, cycle in enumerate(cycles):
        if not cycle.get("cs") or cycle.get("we"):
            continue
        edge = START + index * period
        end = edge + period
        sample = end - 0.3e-9
        expected = cycle["expect"]
        terms = []
        for bit in range(BITS):
            name = f"q{index}_{bit}"
            lines.append(f".meas tran {name} find v(dout{bit}) at={sample:.4g}")
            terms.append(f"({name} {'>' if (expected >> bit) & 1 else '<'} vdd/2)")
        lines.append(f".meas tran ok{index} param='{' + '.join(terms)}'")
        totals.append(f"ok{index}")
        one = (expected >> 15) & 1
        toggles, previous = previous == 1 - one, one
        if toggles:
            lines += access_time(index, edge, end, one)
        for side in ("bl", "blb"):
            lines.append(f".meas tran {side}{index} find v({slice_net(15, 'sa_' + side)}) "
                         f"when v(xdut.sae)='vdd/2' td={edge:.4g} rise=1")
        lines.append(f".meas tran split{index} param='{'bl' if one else 'blb'}{index} - {'blb' if one else 'bl'}{index}'")
    return lines, totals


def access_time(index, edge, end, one):
    """clk rising to dout15 at vdd/2 in this read, which must move dout15 to one."""
    return [f".meas tran clk{index} when v(clk)='vdd/2' rise=1 from={edge - 0.5e-9:.4g} to={end:.4g}",
            f".meas tran was{index} find v(dout15) at={edge:.4g}",
            f".meas tran out{index} when v(dout15)='vdd/2' {'rise' if one else 'fall'}=1 from={edge:.4g} to={end:.4g}",
            f".meas tran acc{index} param='(out{index} - clk{index}) / (was{index} {'<' if one else '>'} vdd/2)'"]


def worst(function, names):
    """A param expression of the max or min of names, as a balanced tree of two-argument calls."""
    if not names:
        raise ValueError(f"{function} of nothing")
    if len(names) == 1:
        return names[0]
    half = (len(names) + 1) // 2
    return f"{function}({worst(function, names[:half])}, {worst(function, names[half:])})"


def wordline_cuts(cycles, period):
    """sae rising to the addressed read wordline falling, both at vdd/2, for every read."""
    lines, cuts = [], []
    for index, cycle in enumerate(cycles):
        if not cycle.get("cs") or cycle.get("we"):
            continue
        edge = START + index * period
        window = f"from={edge:.4g} to={edge + period:.4g}"
        lines.append(f".meas tran sae{index} when v(xdut.sae)='vdd/2' rise=1 {window}")
        lines.append(f".meas tran rwl_off{index} when v({rwl_net(cycle['addr'])})='vdd/2' fall=1 {window}")
        lines.append(f".meas tran cut{index} param='(rwl_off{index} - sae{index}) * 1e12'")
        cuts.append(f"cut{index}")
    lines.append(f".meas tran wordline_cut_ps param='{worst('max', cuts)}'")
    return lines


def any_above(nets, level):
    """1 while any of nets is above level, else 0, for a B-source."""
    return "min(1, " + " + ".join(f"u(v({net}) - {level})" for net in nets) + ")"


def continued(line, width=100):
    """A long element line cut into SPICE continuation lines, after a + or a comma where it can."""
    out, rest = [], line
    while len(rest) > width:
        cut = max(rest.rfind(" + ", 2, width - 2) + 2, rest.rfind(", ", 2, width - 1) + 1)
        if cut < 2:
            cut = rest.index(" ", width)
        out.append(rest[:cut])
        rest = "+ " + rest[cut + 1:]
    return out + [rest]


def precharge_overlap(start, stop):
    """Time that precharge is on while a wordline is open, for each kind of wordline and in all.

    Each flag is a B-source at 1 V while pre_n is below vdd - 0.4 V and a wordline is above
    0.4 V; its integral over the run is the overlap in seconds. The flags load nothing.
    """
    groups = {"write": WRITE_WORDLINES, "read": READ_WORDLINES, "replica": [REPLICA_WORDLINE],
              "any": WRITE_WORDLINES + READ_WORDLINES + [REPLICA_WORDLINE]}
    lines = ["* precharge on (pre_n below vdd - 0.4 V) while a wordline is above 0.4 V"]
    measures = []
    for name, nets in groups.items():
        flag = f"u(vdd - 0.4 - v({PRECHARGE})) * {any_above(nets, 0.4)}"
        lines += continued(f"bover_{name} overlap_{name} 0 v='{flag}'")
        measures.append(f".meas tran overlap_{name} integ v(overlap_{name}) from={start:.4g} to={stop:.4g}")
    measures += [f".meas tran overlap_{name}_ps param='overlap_{name} * 1e12'" for name in ("write", "read", "replica")]
    measures.append(".meas tran overlap_ps param='overlap_any * 1e12'")
    return lines, measures, [f"v(overlap_{name})" for name in groups]


def driver_idle(cycles, period, stop):
    """Lowest level of the write drivers' two nodes while idle, and their release after a write.

    Idle is every cycle after the reset cycle that does not write, and the last nanosecond
    before each write's clock edge, which for back-to-back writes is the gap between them. The release overlap
    is the time that wen is below vdd - 0.4 V, with the idle pull-ups on, while a write
    wordline is above 0.4 V.
    """
    nodes = [slice_net(bit, side) for bit in range(BITS) for side in ("wd_bl", "wd_blb")]
    lines = ["* lowest of the 32 write-driver nodes, and wen low while a write wordline is open"]
    lines += continued(f"bdriver_low driver_low 0 v='{worst('min', [f'v({node})' for node in nodes])}'")
    release = f"u(vdd - 0.4 - v({WRITE_ENABLE})) * {any_above(WRITE_WORDLINES, 0.4)}"
    lines += continued(f"bdriver_release driver_release 0 v='{release}'")

    measures, windows = [], []
    for index, cycle in enumerate(cycles):
        edge = START + index * period
        if cycle.get("cs") and cycle.get("we"):
            begin, end = edge - 1e-9, edge
        else:
            begin, end = edge, min(edge + period, stop)
        if index == 0 or end <= begin:
            continue
        measures.append(f".meas tran idle{index} min v(driver_low) from={begin:.4g} to={end:.4g}")
        windows.append(f"idle{index}")
    measures += [f".meas tran wd_idle_low_v param='{worst('min', windows)}'",
                 ".meas tran wd_idle_drop_mv param='(vdd - wd_idle_low_v) * 1e3'",
                 f".meas tran driver_release integ v(driver_release) from={START:.4g} to={stop:.4g}",
                 ".meas tran driver_release_ps param='driver_release * 1e12'"]
    return lines, measures, ["v(driver_low)", "v(driver_release)"]


# The macro with each block's supply through its own 0 V source (rw250 only)

TOP, ARRAY, SLICE, DRAWN = "ilmdice", "ilm_array", "ilm_slice", "ilm_column"
SECOND = ("ilm_dice", "ilm_precharge")
SUPPLY = "vdd"
COLUMNS, SECOND_COLUMNS = "columns", "second_columns"
SPLIT = "_split"


def logical_lines(text, where):
    """The lines of a SPICE text with their '+' continuation lines joined, as lists of
    lower-case words (ngspice ignores case).

    Comment and blank lines are left out. A continuation line with no line before it, or an
    inline comment ('$' or ';'), raises ValueError.
    """
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if "$" in line or ";" in line:
            raise ValueError(f"{where}:{number}: inline comment not understood: {raw!r}")
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{where}:{number}: continuation line with no line to continue: {raw!r}")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))
    return lines


def plain_words(words, number, where):
    """Raise ValueError unless every word is a plain node or cell name."""
    for word in words:
        if not re.fullmatch(r"[a-z0-9_#\[\]<>.-]+", word):
            raise ValueError(f"{where}:{number}: {word!r} is not a node or cell name in: {' '.join(words)}")


def subcircuit(text, name, where):
    """The pins, instances and capacitors of subcircuit name in a circuits/ file.

    Outside the subcircuit only .include lines may stand; inside, only instances (x) and
    capacitors (c) of four words. Instances are (name, nets, cell) and capacitors their
    words. Any other line, a second definition or a missing .ends raises ValueError.
    """
    pins, elements, state = None, [], "before"
    for number, words in logical_lines(text, where):
        first = words[0]
        if state == "inside":
            if first == ".ends":
                if words[1:] not in ([], [name]):
                    raise ValueError(f"{where}:{number}: {' '.join(words)} closes {name}")
                state = "after"
            elif first[0] == "x" and len(words) >= 3:
                plain_words(words, number, where)
                elements.append(("x", words[0], words[1:-1], words[-1]))
            elif first[0] == "c" and len(words) == 4:
                plain_words(words[:3], number, where)
                elements.append(("c", words))
            else:
                raise ValueError(f"{where}:{number}: line not understood in {name}: {' '.join(words)}")
        elif first == ".include" and len(words) == 2:
            continue
        elif first == ".subckt" and words[1:2] == [name] and state == "before":
            plain_words(words[1:], number, where)
            pins, state = words[2:], "inside"
        else:
            raise ValueError(f"{where}:{number}: line not understood outside {name}: {' '.join(words)}")
    if state != "after":
        raise ValueError(f"{where}: no complete subcircuit {name}")
    if pins.count(SUPPLY) != 1:
        raise ValueError(f"{where}: {name} has no single supply pin {SUPPLY}")
    return pins, elements


def wrapped(words, width=100):
    """Words as SPICE lines of at most width characters where a word allows, after the first with '+ '."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def supply_nets(nets, where, instance, pins=None):
    """The index of the supply net of an instance, which must be there once and, when the
    pins of its cell are given, on the cell's supply pin."""
    if nets.count(SUPPLY) != 1:
        raise ValueError(f"{where}: {instance} has {nets.count(SUPPLY)} {SUPPLY} nets, not one")
    index = nets.index(SUPPLY)
    if pins is not None and (len(nets) != len(pins) or pins[index] != SUPPLY):
        raise ValueError(f"{where}: the nets of {instance} do not match the pins of its cell")
    return index


def block_name(cell, where):
    """A block's name in the figures: its cell's name less the project's prefix ilm_."""
    if not re.fullmatch(r"ilm_\w+", cell):
        raise ValueError(f"{where}: block {cell} does not follow the names ilm_*")
    return cell[len("ilm_"):]


def split_body(elements, assign, where):
    """Element lines of a copy whose instances on the supply are rewired by assign(instance,
    nets, cell), which returns their new nets and cell; capacitors stay as they are."""
    lines = []
    for element in elements:
        if element[0] == "c":
            if SUPPLY in element[1][1:3]:
                raise ValueError(f"{where}: capacitor {element[1][0]} is on {SUPPLY}, outside every block")
            lines.append(" ".join(element[1]))
            continue
        _, instance, nets, cell = element
        if SUPPLY in nets:
            nets, cell = assign(instance, nets, cell)
        lines += wrapped([instance, *nets, cell])
    return lines


def split_macro(top=None, array=None, bit=None):
    """Deck-local copies of ilmdice, ilm_array and ilm_slice, and the blocks they measure.

    The texts default to those of circuits/. Each block of ilmdice takes its supply from
    its own node, vdd_<block>, through a 0 V source v<block> from vdd. In the array the 16
    drawn columns (xcol) share one such node and the rest of each slice (column 1's cells
    and precharge) another. Instance names and pins stay as in circuits/, so the deck's
    probes reach the same nets; the copies keep instantiating ilm_column by that name.
    """
    texts = {TOP: top, ARRAY: array, SLICE: bit}
    parsed = {}
    for cell, text in texts.items():
        path = CIRCUITS / f"{cell}.sp"
        parsed[cell] = subcircuit(path.read_text() if text is None else text, cell,
                                  f"circuits/{cell}.sp" if text is None else cell)
    halves = {COLUMNS: f"{SUPPLY}_{COLUMNS}", SECOND_COLUMNS: f"{SUPPLY}_{SECOND_COLUMNS}"}

    def two_supplies(pins):
        index = pins.index(SUPPLY)
        return pins[:index] + list(halves.values()) + pins[index + 1:]

    pins, elements = parsed[SLICE]
    used = set()

    def in_slice(instance, nets, cell):
        index = supply_nets(nets, SLICE, instance)
        if cell == DRAWN:
            half = COLUMNS
        elif cell in SECOND:
            half = SECOND_COLUMNS
        else:
            raise ValueError(f"{SLICE}: {instance} ({cell}) is neither the drawn column nor column 1's cells and precharge")
        used.add(half)
        return nets[:index] + [halves[half]] + nets[index + 1:], cell

    body = split_body(elements, in_slice, SLICE)
    if used != set(halves):
        raise ValueError(f"{SLICE}: no instance on the supply of {', '.join(sorted(set(halves) - used))}")
    lines = ["* ilm_slice with the drawn column on one supply and column 1's cells and precharge on another"]
    lines += wrapped([".subckt", SLICE + SPLIT, *two_supplies(pins)]) + body + [f".ends {SLICE}{SPLIT}", ""]

    slice_pins = pins
    pins, elements = parsed[ARRAY]

    def in_array(instance, nets, cell):
        if cell != SLICE:
            raise ValueError(f"{ARRAY}: {instance} ({cell}) on the supply is not a bit slice")
        supply_nets(nets, ARRAY, instance, slice_pins)
        return two_supplies(nets), SLICE + SPLIT

    lines += ["* ilm_array of those slices, the wire capacitors as they are"]
    lines += wrapped([".subckt", ARRAY + SPLIT, *two_supplies(pins)]) + split_body(elements, in_array, ARRAY)
    lines += [f".ends {ARRAY}{SPLIT}", ""]

    array_pins = pins
    pins, elements = parsed[TOP]
    blocks, sources = [], []

    def in_top(instance, nets, cell):
        if cell == ARRAY:
            supply_nets(nets, TOP, instance, array_pins)
            names = [COLUMNS, SECOND_COLUMNS]
            nets, cell = two_supplies(nets), ARRAY + SPLIT
        else:
            names = [block_name(cell, TOP)]
            nets = [f"{SUPPLY}_{names[0]}" if net == SUPPLY else net for net in nets]
        for name in names:
            if name in blocks:
                raise ValueError(f"{TOP}: two blocks named {name}")
            blocks.append(name)
            sources.append(f"v{name} {SUPPLY} {SUPPLY}_{name} 0")
        return nets, cell

    body = split_body(elements, in_top, TOP)
    lines += ["* ilmdice with each block's supply through its own 0 V source, v<block> into vdd_<block>"]
    lines += wrapped([".subckt", TOP + SPLIT, *pins]) + sources + body + [f".ends {TOP}{SPLIT}"]
    return lines, blocks


def block_source(block):
    """The 0 V source of a block, as ngspice names it inside xdut."""
    return f"v.xdut.v{block}"


def block_currents(blocks, start, end):
    """Mean current of each block in mA, drawn current positive, their sum, and how far the
    sum is from idd_ma, over the window from start to end (that of idd)."""
    if not blocks:
        raise ValueError("no blocks to measure")
    window = f"from={start:.4g} to={end:.4g}"
    lines = []
    for block in blocks:
        lines += [f".meas tran iblk_{block} avg i({block_source(block)}) {window}",
                  f".meas tran iblk_{block}_ma param='iblk_{block} * 1e3'"]
    lines += continued(f".meas tran iblk_sum_ma param='{' + '.join(f'iblk_{block}_ma' for block in blocks)}'")
    lines.append(".meas tran supply_split_error_pct param='100 * abs(iblk_sum_ma - idd_ma) / idd_ma'")
    return lines


def header(title, about):
    return [f"* {title}: {about}", "* Written by scripts/gen_benches.py; edit the generator, not this deck.", "",
            ".include ../circuits/ilmdice.sp", ""]


def tail(stop, saves, uic=False):
    """Options, saved vectors and the transient.

    A deck that starts from .ic runs with uic and a 0.5 ns largest step. At tt, against
    the operating-point start with a 0.1 ns step, uic moved the access bench's figures by
    at most 2.3 ps and 1 mV (230 s of CPU down to 130 s), and the 0.5 ns step by at most
    2.6 ps and 2.2 mV.
    """
    lines = ["", ".options klu bypass=1 acct"]
    for start in range(0, len(saves), 16):
        lines.append(f".save {' '.join(saves[start:start + 16])}")
    lines.append(f".tran 0.5n {stop:.4g} uic" if uic else f".tran 0.1n {stop:.4g}")
    return lines + [""]


def complement_start(words, stop, saves, first_edge):
    """.ic at the complement of words, the uic transient and the start-state count."""
    lines = ["", "* every cell starts as the complement of what is written to it"] + initial_state(words)
    lines += tail(stop, saves + start_saves(), uic=True)
    lines += ["* cells still at their start state just before the first write's edge"]
    return lines + start_checks(words, first_edge - 0.5e-9)


READ_SAVES = (["v(clk)", "v(xdut.sae)", f"v({slice_net(15, 'sa_bl')})", f"v({slice_net(15, 'sa_blb')})"]
              + [f"v(dout{i})" for i in range(BITS)])


def pattern(name, inverse):
    period = 8e-9
    words = {address: checkerboard(address) ^ (0xFFFF if inverse else 0) for address in range(16)}
    cycles = [{"reset": True}]
    cycles += [{"cs": 1, "we": 1, "addr": address, "din": words[address]} for address in range(16)]
    for robust in (0, 1):
        cycles += [{"cs": 1, "robust": robust, "addr": address, "expect": words[address]} for address in range(16)]
    cycles.append({})
    checks, totals = read_checks(cycles, period)
    stop = START + len(cycles) * period
    about = ("inverse " if inverse else "") + "checkerboard through all 16 words, read back fast and robust at 125 MHz"
    lines = header(name, about) + stimulus(cycles, period) + [""] + macro("vddm vddm 0 {vdd}")
    lines += complement_start(words, stop, READ_SAVES, START + period)
    lines += ["* results"] + checks
    lines.append(f".meas tran bits_ok param='{' + '.join(totals)}'")
    lines.append(".end")
    return lines


def access():
    period = 8e-9
    data = 0x5A5A
    words = {15: data, 14: ~data & 0xFFFF}
    # The first read only sets every dout to the opposite of the next read, so that each
    # measured read toggles every output whatever state the output latches powered up in.
    cycles = [{"reset": True},
              {"cs": 1, "we": 1, "addr": 15, "din": words[15]},
              {"cs": 1, "we": 1, "addr": 14, "din": words[14]},
              {"cs": 1, "addr": 14, "expect": words[14]},
              {"cs": 1, "addr": 15, "expect": words[15]},
              {"cs": 1, "addr": 14, "expect": words[14]},
              {"cs": 1, "robust": 1, "addr": 15, "expect": words[15]},
              {"cs": 1, "robust": 1, "addr": 14, "expect": words[14]},
              {}]
    checks, totals = read_checks(cycles, period)
    stop = START + len(cycles) * period
    # from the first clock edge, since the supplies step on from 0 V under uic before it
    overlap_lines, overlap_measures, overlap_saves = precharge_overlap(START, stop)
    idle_lines, idle_measures, idle_saves = driver_idle(cycles, period, stop)
    wordlines = [f"v({net})" for net in dict.fromkeys(rwl_net(cycle["addr"]) for cycle in cycles[3:8])]

    lines = header("access", "far row and column, reads of 0 and 1 in each speed at 125 MHz") + stimulus(cycles, period)
    lines += [""] + macro("vddm vddm 0 {vdd}")
    lines += [""] + overlap_lines + [""] + idle_lines
    lines += complement_start(words, stop, READ_SAVES + wordlines + overlap_saves + idle_saves, START + period)
    lines += ["* results"] + checks
    lines += [f".meas tran bits_ok param='{' + '.join(totals)}'",
              ".meas tran fast_ns param='max(acc4, acc5) * 1e9'",
              ".meas tran robust_ns param='max(acc6, acc7) * 1e9'",
              ".meas tran split_fast_mv param='min(split4, split5) * 1e3'",
              ".meas tran split_robust_mv param='min(split6, split7) * 1e3'"]
    lines += ["* read wordline cut after sae"] + wordline_cuts(cycles, period)
    lines += ["* precharge against the wordlines"] + overlap_measures
    lines += ["* write drivers while idle"] + idle_measures
    return lines + [".end"]


def rw250():
    period = 4e-9
    words = {address: checkerboard(address) for address in range(16)}
    cycles = [{"reset": True}, {"reset": True}]
    for address in range(16):
        cycles.append({"cs": 1, "we": 1, "addr": address, "din": words[address]})
        cycles.append({"cs": 1, "addr": address, "expect": words[address]})
    cycles.append({})
    checks, totals = read_checks(cycles, period)
    stop = START + len(cycles) * period
    first = START + (len(cycles) - 1 - 24) * period
    last = START + (len(cycles) - 1) * period
    split, blocks = split_macro()
    lines = header("rw250", "16 write and fast read pairs at 250 MHz from a supply ramp") + split + [""]
    lines += stimulus(cycles, period)
    overlap_lines, overlap_measures, overlap_saves = precharge_overlap(START, stop)
    lines += [""] + macro("vddm vddm 0 pwl(0 0 1.5n {vdd})", TOP + SPLIT)
    lines += [""] + overlap_lines
    lines += tail(stop, READ_SAVES + ["i(vddm)"] + [f"i({block_source(block)})" for block in blocks] + overlap_saves)
    lines += ["* results"] + checks
    lines += [f".meas tran bits_ok param='{' + '.join(totals)}'",
              f".meas tran idd avg i(vddm) from={first:.4g} to={last:.4g}",
              ".meas tran idd_ma param='-idd * 1e3'"]
    lines += ["* supply current of each block, over the window of idd; the drivers' vio is in neither"]
    lines += block_currents(blocks, first, last)
    lines += ["* precharge against the wordlines, with half the access bench's high phase"] + overlap_measures
    return lines + [".end"]


def decks():
    return {"access": access(), "pattern_cb": pattern("pattern_cb", False),
            "pattern_inv": pattern("pattern_inv", True), "rw250": rw250()}


def main():
    for name, lines in decks().items():
        (ROOT / "benches" / f"{name}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
