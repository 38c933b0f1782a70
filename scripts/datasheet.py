#!/usr/bin/env python3
"""Writes doc/datasheet.md from the spec/values.csv of a signoff run and doc/fmax.csv."""

import argparse
import csv
import io
import math
import re
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import fmax  # noqa: E402

DEFAULT_VALUES = "build/signoff/ilmdice/spec/values.csv"
HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMN_LEVELS = ("ilm_column.sp", "ilm_slice.sp", "ilm_array.sp", "ilmdice.sp")
TIMING_RUN = "build/sheet/timing/spec/slice_rw/tt_period_8e-09"
STRIKE_RUN = "build/sheet/strike/spec/seu_hold"
PLOTS = {"timing": "doc/timing_rw.png", "corners": "doc/access_split.png", "strike": "doc/strike_hold.png",
         "layout": "doc/ilm_column_layout.png"}

SECTIONS = [
    ("Read access and bitline split",
     "Access is from the rising clock edge to dout at vdd/2 with 10 fF on dout. The split is the "
     "differential at the sense-amplifier inputs when sae crosses vdd/2. The margin rows take the "
     "fast-mode split less four sigma of the amplifier's offset over 30 fixed-seed mismatch samples.",
     ["access_fast", "access_fast_typical", "split_robust", "split_fast_margin_read0",
      "split_fast_margin_read1", "sa_input_peak", "wordline_cut_ps", "replica_robust_delay"]),
    ("Main function",
     "The pattern benches write a checkerboard and its inverse through all 16 words of the whole "
     "macro and read them back in both speeds at 125 MHz. rw250 alternates writes and fast reads "
     "at 250 MHz from a supply ramp.",
     ["pattern_checkerboard", "pattern_inverse", "rw250_readback"]),
    ("Supply current and leakage",
     "The supply current is the mean over the alternating writes and fast reads of rw250 at "
     "250 MHz, typical corner only. It leaves out the sequencer's registers and clock tree, whose RTL "
     "draws nothing in the deck, so the macro draws more than this figure. Hold leakage is per bit at "
     "125 C at every process and supply.",
     ["supply_current", "hold_leakage"]),
    ("Strikes",
     "A strike is a triangular current of 0.31 pC with 100 ps rise and fall at one storage node. "
     "The pair and bitline rows are the least charge that flips a cell.",
     ["strike_hold", "strike_read", "pair_strike_charge", "bitline_strike_charge"]),
    ("Timing inside the macro",
     "These rows hold the sequencing that the access figures rely on.",
     ["race_margin", "precharge_overlap_ps", "write_driver_idle", "write_driver_release"]),
    ("Drawn column",
     "Column 0 of every slice is this drawn column. Its area is the bounding box of ilm_column "
     "in the GDS. Pair spacing is the least distance between the diffusions of the two nodes of "
     "one interlocked pair.",
     ["column_area", "pair_spacing"]),
]
OPTIONAL_SECTIONS = [
    ("Model against transistors", "model_"),
    ("Sequencer logic and flow", ("logic_", "flow_")),
]


class SheetError(Exception):
    pass


# values.csv

def read_values(text):
    """Rows of a values.csv as (row, corner, qualifier, value, unit, netlist)."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != HEADER:
        raise SheetError(f"values.csv header is {header}, not {HEADER}")
    entries = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(HEADER):
            raise SheetError(f"values.csv line {number}: {len(fields)} fields")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row or not where or not netlist:
            raise SheetError(f"values.csv line {number}: an empty field")
        try:
            number_value = float(value)
        except ValueError:
            raise SheetError(f"values.csv line {number}: value {value!r} is no number") from None
        if not math.isfinite(number_value):
            raise SheetError(f"values.csv line {number}: value {value!r}")
        corner, qualifier = split_where(where)
        entries.append((row, corner, qualifier, number_value, unit, netlist))
    if not entries:
        raise SheetError("values.csv holds no row")
    return entries


def split_where(where):
    """Corner and the rest of a 'where'. Mismatch samples of one corner ('tt sample 3') fold into
    one entry, 'every sample', whose worst the table shows; a statistic ('tt, 3sigma of 30
    samples') stays as it is."""
    match = re.fullmatch(r"(\w+),?\s*(.*)", where)
    if not match:
        raise SheetError(f"where {where!r} names no corner")
    corner, rest = match.groups()
    folded = re.sub(r"\bsample \d+\b", "", rest)
    if folded != rest:
        rest = " ".join(folded.split() + ["every sample"])
    return corner, rest.strip()


# rows and limits of the configuration

def load_config(path):
    """Spec rows and benches by name, and the corner names, following include."""
    path = pathlib.Path(path)
    data = tomllib.loads(path.read_text())
    specs, benches, corners = {}, {}, []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_specs, more_benches, more_corners = load_config(ROOT / include)
        specs.update(more_specs)
        benches.update(more_benches)
        corners += more_corners
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    corners += [corner["name"] for corner in data.get("corner", [])]
    return specs, benches, corners


def column_in_run(out_folder):
    """Whether a run simulated the drawn column extracted, from the netlists it kept."""
    netlists = pathlib.Path(out_folder) / "netlists"
    if (netlists / "ilm_column.spice").is_file():
        return "extracted"
    if (netlists / "ilm_column.schematic.spice").is_file():
        return "schematic"
    return None


def holds_column(deck_text):
    """Whether a deck includes the column, directly or through a level above it."""
    return any(re.search(rf"^\.include\s+\S*\b{re.escape(level)}\s*$", deck_text, re.M | re.I)
               for level in COLUMN_LEVELS)


def source(name, netlists, specs, benches, column):
    """What a row was simulated on, in words."""
    kinds = set(netlists)
    spec = specs.get(name)
    bench = benches.get(spec["figure"].split(".")[0]) if spec else None
    if kinds == {"configured"}:
        return "script" if bench is None or "command" in bench else "configured"
    if kinds != {"schematic"}:
        return ", ".join(sorted(kinds))
    if bench is not None and bench.get("name") == "model":
        # the model bench fits the model to block runs and compares it with a one-slice read path
        return "model against " + column_source(name, column)
    if bench is None or "deck" not in bench:
        return "schematic"
    if not holds_column((ROOT / bench["deck"]).read_text()):
        return "schematic"
    return column_source(name, column)


def column_source(name, column):
    """The netlist of a run that holds the column, in words."""
    if column is None:
        raise SheetError(f"{name}: the run kept no netlist of ilm_column, so its source is unknown")
    return "extracted column, rest schematic" if column == "extracted" else "schematic"


def limit_text(spec):
    if spec is None:
        return ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "recorded"
    return text + (", stretch" if spec.get("stretch") and (low is not None or high is not None) else "")


def worst(values, spec):
    """The worst of several values of one row at one corner: the least against a lone
    min, the greatest against a lone max, else the range as a pair."""
    if not values:
        raise SheetError("no value to pick from")
    low = spec.get("min") if spec else None
    high = spec.get("max") if spec else None
    if low is not None and high is None:
        return min(values)
    if high is not None and low is None:
        return max(values)
    if min(values) == max(values):
        return values[0]
    return (min(values), max(values))


def number(value):
    if isinstance(value, tuple):
        return f"{number(value[0])} to {number(value[1])}"
    if float(value).is_integer():
        return f"{value:,.0f}"
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:,.0f}"
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def grouped(entries):
    """Values by (row, qualifier) and corner, with the units and netlists of each row."""
    table = {}
    for row, corner, qualifier, value, unit, netlist in entries:
        item = table.setdefault((row, qualifier), {"corners": {}, "units": set(), "netlists": set()})
        item["corners"].setdefault(corner, []).append(value)
        item["units"].add(unit)
        item["netlists"].add(netlist)
    for (row, qualifier), item in table.items():
        if len(item["units"]) != 1:
            raise SheetError(f"row {row} has units {sorted(item['units'])}")
    return table


def corner_table(names, table, config, column):
    """Markdown lines of a per-corner table of rows, and the rows not in the run."""
    specs, benches, corners = config
    keys = [key for name in names for key in sorted(table) if key[0] == name]
    missing = [name for name in names if not any(key[0] == name for key in keys)]
    if not keys:
        return [], missing
    extra = sorted({corner for key in keys for corner in table[key]["corners"]} - set(corners))
    columns = corners + extra
    lines = ["| Row | Limit | " + " | ".join(columns) + " | Unit | Netlist |",
             "|---|---|" + "---|" * len(columns) + "---|---|"]
    for key in keys:
        name, qualifier = key
        item, spec = table[key], specs.get(name)
        cells = []
        for corner in columns:
            values = item["corners"].get(corner)
            cells.append(number(worst(values, spec)) if values else "")
        label = name + (f" ({qualifier})" if qualifier else "")
        netlist = source(name, item["netlists"], specs, benches, column)
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {next(iter(item['units']))} | {netlist} |")
    return lines, missing


def about(name, specs):
    spec = specs.get(name)
    return f"{name} ({spec['about']})" if spec and spec.get("about") else name


# highest clock

def clock_lines(rows, source):
    verdict = fmax.verdict_of_result(rows)
    runs = {(row["corner"], float(row["period_ns"]), row["speed"]): row for row in rows}
    corners = []
    for row in rows:
        if row["corner"] not in corners:
            corners.append(row["corner"])
    periods = sorted({period for _, period, _ in verdict})
    lines = ["| Corner | Fast mode | Run | Robust mode | Run |", "|---|---|---|---|---|"]
    for corner in corners:
        cells = []
        for speed in fmax.SPEEDS:
            best, uneven = fmax.highest(verdict, corner, speed)
            if best is None:
                cells += [f"under {1e3 / max(periods):.0f} MHz", "none passed"]
                continue
            note = ", a shorter period passed too" if uneven else ""
            if best == min(periods):
                note += ", the shortest period tried"
            cells += [f"{1e3 / best:.0f} MHz ({best:g} ns){note}", f"`{runs[(corner, best, speed)]['run']}`"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", f"Every period of the sweep, from {source}:", "",
              "| Corner | Speed | " + " | ".join(f"{period:g} ns" for period in periods) + " |",
              "|---|---|" + "---|" * len(periods)]
    for corner in corners:
        for speed in fmax.SPEEDS:
            cells = [verdict.get((corner, period, speed), "not run") for period in periods]
            lines.append(f"| {corner} | {speed} | " + " | ".join(cells) + " |")
    netlists = sorted({row["netlist"] for row in rows})
    lines += ["", f"At each corner's 8 ns run ({', '.join(netlists)}):", "",
              "| Corner | Fast access, ns | Robust access, ns | Fast sae, ns | Robust sae, ns | "
              "Fast split, mV | Robust split, mV |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        fast, robust = runs.get((corner, fmax.REFERENCE_NS, "fast")), runs.get((corner, fmax.REFERENCE_NS, "robust"))
        if fast is None or robust is None:
            continue
        cells = [fast["access_ns"], robust["access_ns"], fast["sae_ns"], robust["sae_ns"],
                 fast["split_mv"], robust["split_mv"]]
        lines.append(f"| {corner} | " + " | ".join(cell or "failed" for cell in cells) + " |")
    return lines


def limits_text(rows):
    """What set the highest clock in this sweep, in a few sentences."""
    saes = [float(row["sae_ns"]) for row in rows
            if float(row["period_ns"]) == fmax.REFERENCE_NS and row["verdict"] == "pass"]
    text = ("sae must rise within the high phase of the clock. At 8 ns it comes "
            f"{min(saes):.2f} to {max(saes):.2f} ns after the edge over the corners. " if saes else "")
    lost = []
    for row in rows:
        if row["verdict"] == "write failed" and row["corner"] not in lost:
            lost.append(row["corner"])
    if lost:
        text += (f"At {' and '.join(lost)} the shortest periods lose the write too, because the "
                 "wordline-enable delay takes all or most of the high phase and the write wordline "
                 "hardly opens. ")
    text += "dout may settle after the clock falls, as long as it is there 0.3 ns before the next edge."
    return [text]


# the document

def intro():
    return """ilmdice is a 16-word by 16-bit static RAM macro in SKY130 for the configuration and lane
tables of a radiation-tolerant optical-link transceiver. Every bit is a Dual Interlocked Storage
Cell (DICE) whose four storage nodes hold the state in two interlocked pairs, so a strike on one
node is restored by the other three. A pin selects one of two read speeds: fast, timed for
access, and robust, timed by a longer replica bitline for a larger split. The macro works from
1.62 to 1.98 V and from -40 to 125 C.

The array is 8 rows of 32 columns. Each of the 16 bit slices holds two columns, a write driver
and a StrongARM sense amplifier timed by the replica. A SystemVerilog sequencer on
sky130_fd_sc_hd registers the request at the rising clock edge and drives the analog blocks
through kit buffers. The access happens in the high phase of the clock and precharge in the low
phase.""".splitlines()


def diagram():
    return """```
 clk rst_n cs we robust addr[3:0] din[15:0]
   |
 ilm_sequencer (flip-flops and kit buffers)
   | ra, ra_n, wcol, rcol_n, rd, wr, rob, w[15:0]
   v
 ilm_ctrl: clock buffer, wordline-enable delay --> ilm_decoder: rwl[15:0], wwl[15:0]
   | pre_n, wle, wen, ren                               ^        |
   v                                          cut0_n, cut1_n     v
 ilm_replica (rob adds a segment) ----- sae -----> ilm_array: 16 bit slices
                                                          |
                                                     dout[15:0]
```

| Pin | Direction | Function |
|---|---|---|
| clk | in | a rising edge starts a cycle, the access is in the high phase and precharge in the low phase |
| rst_n | in | sequencer reset, active low, the macro idles with precharge on |
| cs | in | access in this cycle |
| we | in | 1 write, 0 read |
| robust | in | read speed, 0 fast and 1 robust |
| addr[3:0] | in | word address |
| din[15:0] | in | write data |
| dout[15:0] | out | read data, held until the next read, 10 fF load in every bench |
| vdd, vss | supply | 1.62 to 1.98 V |""".splitlines()


def document(entries, config, column, run, fmax_rows, fmax_source, values_path, commit):
    table = grouped(entries)
    specs = config[0]
    listed = {name for _, _, names in SECTIONS for name in names}
    not_run = []
    lines = [f"<!-- Written by scripts/datasheet.py from {values_path} and doc/fmax.csv. "
             "Run `make sheet` again rather than editing it. -->", "", "# ilmdice datasheet", ""]
    lines += intro() + ["", "## Block diagram and pins", ""] + diagram()

    lines += ["", "## Write and read cycles", "",
              "The sequencer takes cs, we, robust, addr and din at the rising edge of clk. After the "
              "wordline-enable delay the addressed write wordline and the write drivers, or the "
              "replica and the addressed read wordline, turn on. On a read the replica fires sae, "
              "which also cuts the read wordline, and dout changes shortly after. It holds until "
              "the next read. At the falling edge the wordlines close and precharge returns.", "",
              "The inputs are timed from the clock's arrival at the sequencer's registers, which in the "
              "routed block comes from 0.236 ns (ff_n40C_1v95) to 0.682 ns (ss_n40C_1v60) after clk "
              "over the flow's four Liberty corners (flow bench on commit 68818f0, with the wires "
              "extracted from the routed layout). As the flow's constraints time them with the 4 ns "
              "clock, each input must be settled 2.4 ns before the registers' mean arrival and held "
              "until 0.2 ns after it, so the chip's clock tree must be balanced to these registers and "
              "not to the clk pin.", "",
              f"![Write and read cycles]({pathlib.Path(PLOTS['timing']).name})", "",
              "The plot is from benches/slice_rw.sp at tt and 125 MHz "
              f"(`{TIMING_RUN}`, {commit}). The bench holds one slice with the extracted column, the "
              "control, decoder and replica as schematic, and one copy of each load of the other 15 "
              "slices whose current is mirrored 14 more times. It writes 0 to word 14 and 1 to word 15 "
              "of the slice, both of which held the opposite value, then reads both in fast and then "
              "in robust mode. The read wordline opens with the write wordline on a write, and on a "
              "read it is cut shortly after sae rises."]

    lines += ["", "## Highest clock", "",
              "A period passes at a corner and speed when the slice's two writes land, both reads of "
              "that speed return their data 0.3 ns before the next edge and toggle dout, sae rises "
              "before the clock falls (so the replica and not the clock ends the read), and the "
              f"split keeps {fmax.SPLIT_SHARE:.0%} of its value at 8 ns, in robust mode also "
              f"{fmax.ROBUST_SPLIT_MV:.0f} mV. The clock has a 50% duty cycle. The highest clock is "
              "the shortest period that passes along with every longer one. These are one-slice runs "
              "without mismatch, so they hold for nominal devices only.", ""]
    lines += limits_text(fmax_rows) + [""]
    lines += clock_lines(fmax_rows, fmax_source)

    lines += ["", "## Figures at each corner", "",
              f"From {run}. Each row names the netlist it was simulated on. Limits are the "
              "specification's and the project's own rows, and the sign-off verdict is signoff's.",
              "", f"![Access and split against corner]({pathlib.Path(PLOTS['corners']).name})", "",
              "The plot shows access and split against corner. Circles are slice_rw at 8 ns from the "
              "highest-clock sweep, squares the whole-macro access bench of this run where it ran."]
    for title, text, names in SECTIONS:
        table_lines, missing = corner_table(names, table, config, column)
        lines += ["", f"### {title}", "", text]
        if table_lines:
            lines += [""] + table_lines
        if missing:
            lines += ["", "Not in this run: " + ", ".join(missing) + "."]
            not_run += missing
        if title == "Strikes":
            lines += ["", f"![Strike in hold]({pathlib.Path(PLOTS['strike']).name})", "",
                      "The plot shows a strike on n0 of a cell holding 0 and of a cell holding 1, "
                      f"from seu_hold at tt and sf_hot (`{STRIKE_RUN}`, {commit}). The struck node is "
                      "driven past the rail while the pulse lasts, and the cell's other nodes pull it "
                      "back within about 0.2 ns after it ends."]
        if title == "Drawn column":
            lines += ["", f"![Drawn column]({pathlib.Path(PLOTS['layout']).name})"]

    starts = sorted(name for name, _ in table if name.startswith("start_state_"))
    lines += ["", "### Start states", "",
              "Every bench that starts from set node voltages counts what holds just before its "
              "first edge or strike."]
    if starts:
        start_lines, _ = corner_table(starts, table, config, column)
        lines += [""] + start_lines
    else:
        lines += ["", "Not in this run: every start_state row."]
        not_run.append("start_state_*")

    for title, prefix in OPTIONAL_SECTIONS:
        names = sorted({name for name, _ in table if name.startswith(prefix)})
        lines += ["", f"### {title}", ""]
        if names:
            listed |= set(names)
            table_lines, _ = corner_table(names, table, config, column)
            lines += table_lines
        else:
            expected = sorted(name for name in specs if name.startswith(prefix))
            lines.append("Not in this run: " + ", ".join(expected) + ".")
            not_run += expected

    others = sorted({name for name, _ in table} - listed - set(starts))
    if others:
        other_lines, _ = corner_table(others, table, config, column)
        lines += ["", "### Other rows of this run", ""] + other_lines

    lines += ["", "## What was not run", "",
              "The macro has no feedback amplifier and no self-biased block, so stability and "
              "start-up do not apply. Start from a supply ramp with reset asserted is covered by rw250.",
              "",
              "Noise was not simulated. ngspice's devices are silent in transient, and the read "
              "margin rows take the sense amplifier's offset from mismatch instead.", "",
              "Mismatch covers only the sense amplifier and one bitline pair (the margin rows). The "
              "highest-clock sweep and the timing plot are nominal.", "",
              "The crossings of supply and temperature (ss at 1.98 V and -40 C, ff at 1.62 V and "
              "125 C) are run by `make crossings` and are not in this datasheet.", "",
              "Only one column is drawn. The other column of each slice, the decoder, control "
              "and replica are schematic, with estimated wire loads along the array. The flow "
              "routes the sequencer, but no layout of the whole macro exists, so the only "
              "extracted figures are those of ilm_column. The strike benches hold schematic "
              "cells only.", "",
              "The whole-macro decks were not run with the column as schematic for a comparison "
              "in signoff: signoff/pending gives the reason and a run by hand.", "",
              "Total dose, aging, electromigration and supply drop along the rails were not "
              "analysed. Strikes are single-node and single-bitline currents; a strike that "
              "reaches two nodes of a cell at once is bounded only by the pair's threshold charge.",
              ""]
    if not_run:
        lines.append("Rows of the specification or the project not in this run: "
                     + ", ".join(about(name, specs) for name in not_run) + ".")
    return "\n".join(lines) + "\n"


def check_plots():
    missing = [path for path in PLOTS.values() if not (ROOT / path).is_file()]
    if missing:
        raise SheetError(f"plots missing: {', '.join(missing)} (make sheet draws them)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="?", default=DEFAULT_VALUES)
    parser.add_argument("--run", help="the name of the run, for the tables")
    parser.add_argument("--config", default="signoff/ilmdice.toml")
    parser.add_argument("--fmax", default="doc/fmax.csv")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args()
    try:
        entries = read_values((ROOT / args.values).read_text())
        config = load_config(ROOT / args.config)
        column = column_in_run((ROOT / args.values).parent.parent)
        fmax_text = (ROOT / args.fmax).read_text()
        fmax_rows = fmax.read_result(fmax_text)
        fmax_source = fmax_text.splitlines()[0].removeprefix("# Written by scripts/fmax.py from ").rstrip(".")
        check_plots()
        run = args.run or f"the signoff run in {pathlib.Path(args.values).parent.parent}"
        # a values.csv outside the repository (a clean clone's CI run) is named by its run
        shown = args.values if not pathlib.Path(args.values).is_absolute() \
            else f"the values.csv of {run}"
        text = document(entries, config, column, run, fmax_rows, fmax_source, shown,
                        f"commit {fmax.commit_id()}")
    except (SheetError, fmax.FmaxError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    (ROOT / args.out).write_text(text)


if __name__ == "__main__":
    main()
