#!/usr/bin/env python3
"""Writes the whole-macro benches: access, pattern_cb, pattern_inv and rw250.

Each deck drives the macro pins through sky130_fd_sc_hd__buf_1 cells from
piecewise-linear sources with 100 ps edges, loads every dout with 10 fF and
checks each read bit with .meas lines. Run `python3 scripts/gen_benches.py`
after changing this file; the decks it writes are committed.
"""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 16
EDGE = 100e-12
START = 2e-9


def checkerboard(address):
    """Word data of the checkerboard: 0xAAAA at even addresses, 0x5555 at odd ones."""
    return 0xAAAA if address % 2 == 0 else 0x5555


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


def macro(supply):
    dins = " ".join(f"din{i}" for i in range(BITS - 1, -1, -1))
    douts = " ".join(f"dout{i}" for i in range(BITS - 1, -1, -1))
    lines = ["* macro and its loads", f"xdut clk rst_n cs we robust a3 a2 a1 a0 {dins} {douts} vddm vss ilmdice"]
    lines += [f"cl{i} dout{i} vss 10f" for i in range(BITS)]
    lines += ["", "* supplies: the macro's own, and one for the bench drivers", supply, "vio vio 0 {vdd}", "vss vss 0 0"]
    return lines


def read_checks(cycles, period):
    """Bit checks at the end of each read, per-read access on dout15 and split on slice 15."""
    lines, totals = [], []
    for index, cycle in enumerate(cycles):
        if not cycle.get("cs") or cycle.get("we"):
            continue
        edge = START + index * period
        sample = edge + period - 0.3e-9
        expected = cycle["expect"]
        terms = []
        for bit in range(BITS):
            name = f"q{index}_{bit}"
            lines.append(f".meas tran {name} find v(dout{bit}) at={sample:.4g}")
            terms.append(f"({name} {'>' if (expected >> bit) & 1 else '<'} vdd/2)")
        lines.append(f".meas tran ok{index} param='{' + '.join(terms)}'")
        totals.append(f"ok{index}")
        one = (expected >> 15) & 1
        lines.append(f".meas tran acc{index} trig v(clk) val='vdd/2' td={edge - 0.5e-9:.4g} rise=1 "
                     f"targ v(dout15) val='vdd/2' td={edge:.4g} {'rise' if one else 'fall'}=1")
        lines.append(f".meas tran bl{index} find v(xdut.xarr.xs15.xcol.sa_bl) when v(xdut.sae)='vdd/2' td={edge:.4g} rise=1")
        lines.append(f".meas tran blb{index} find v(xdut.xarr.xs15.xcol.sa_blb) when v(xdut.sae)='vdd/2' td={edge:.4g} rise=1")
        lines.append(f".meas tran split{index} param='{'bl' if one else 'blb'}{index} - {'blb' if one else 'bl'}{index}'")
    return lines, totals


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
    lines = ["", ".options klu bypass=1"]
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


READ_SAVES = (["v(clk)", "v(xdut.sae)", "v(xdut.xarr.xs15.xcol.sa_bl)", "v(xdut.xarr.xs15.xcol.sa_blb)"]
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
    lines = header("access", "far row and column, reads of 0 and 1 in each speed at 125 MHz") + stimulus(cycles, period)
    lines += [""] + macro("vddm vddm 0 {vdd}")
    lines += complement_start(words, stop, READ_SAVES, START + period)
    lines += ["* results"] + checks
    lines += [f".meas tran bits_ok param='{' + '.join(totals)}'",
              ".meas tran fast_ns param='max(acc4, acc5) * 1e9'",
              ".meas tran robust_ns param='max(acc6, acc7) * 1e9'",
              ".meas tran split_fast_mv param='min(split4, split5) * 1e3'",
              ".meas tran split_robust_mv param='min(split6, split7) * 1e3'",
              ".end"]
    return lines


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
    lines = header("rw250", "16 write and fast read pairs at 250 MHz from a supply ramp") + stimulus(cycles, period)
    lines += [""] + macro("vddm vddm 0 pwl(0 0 1.5n {vdd})")
    lines += tail(stop, ["v(clk)", "v(xdut.sae)", "v(xdut.xarr.xs15.xcol.sa_bl)", "v(xdut.xarr.xs15.xcol.sa_blb)", "i(vddm)"]
                  + [f"v(dout{i})" for i in range(BITS)])
    lines += ["* results"] + checks
    lines += [f".meas tran bits_ok param='{' + '.join(totals)}'",
              f".meas tran idd avg i(vddm) from={first:.4g} to={last:.4g}",
              ".meas tran idd_ma param='-idd * 1e3'",
              ".end"]
    return lines


def main():
    benches = {"access": access(), "pattern_cb": pattern("pattern_cb", False),
               "pattern_inv": pattern("pattern_inv", True), "rw250": rw250()}
    for name, lines in benches.items():
        (ROOT / "benches" / f"{name}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
