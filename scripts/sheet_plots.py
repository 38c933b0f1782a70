#!/usr/bin/env python3
"""Draws the datasheet's plots from slice_rw and seu_hold waveforms, doc/fmax.csv and values.csv."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import fmax  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
STAMP = {"Software": "scripts/sheet_plots.py"}


class PlotError(Exception):
    pass


def wrdata_names(deck_text, file_name):
    """The vectors that a deck's wrdata line writes to file_name, in order."""
    match = re.search(rf"^wrdata\s+{re.escape(file_name)}\s+(.+)$", deck_text, re.M)
    if not match:
        raise PlotError(f"no wrdata line for {file_name}")
    return match.group(1).split()


def read_wrdata(text, names):
    """Columns of an ngspice wrdata file: a time and a value column for each name."""
    times, columns = [], {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise PlotError(f"line {number} has {len(fields)} numbers, not {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"line {number} is not all numbers") from None
        times.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(times) < 2:
        raise PlotError("no waveform in the file")
    return times, columns


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def timing(waves, deck, out, period_ns=8.0, start_ns=2.0):
    names = wrdata_names(deck.read_text(), "slice_rw.txt")
    times, columns = read_wrdata(waves.read_text(), names)
    time_ns = [time * 1e9 for time in times]
    plt = pyplot()
    panels = [
        ("clk", ["v(clk)"]),
        ("write wordlines", ["v(wwl14)", "v(wwl15)"]),
        ("read wordlines", ["v(rwl14)", "v(rwl15)"]),
        ("precharge, sae", ["v(pre_n)", "v(sae)"]),
        ("sense inputs", ["v(xcol.sa_bl)", "v(xcol.sa_blb)"]),
        ("cells (n0)", ["v(xcol.xc0r7.n0)", "v(xc1r7.n0)"]),
        ("dout, robust", ["v(dout)", "v(rob)"]),
    ]
    labels = {"v(wwl14)": "wwl14 (word 14)", "v(wwl15)": "wwl15 (word 15)", "v(rwl14)": "rwl14",
              "v(rwl15)": "rwl15", "v(xcol.sa_bl)": "sa_bl", "v(xcol.sa_blb)": "sa_blb",
              "v(xcol.xc0r7.n0)": "word 14", "v(xc1r7.n0)": "word 15"}
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(10, 8.5))
    window = (start_ns + period_ns - 0.5, start_ns + 7 * period_ns)
    for axis, (title, vectors) in zip(axes, panels):
        for vector in vectors:
            if vector not in columns:
                raise PlotError(f"{vector} is not in the waveform file")
            axis.plot(time_ns, columns[vector], linewidth=1, label=labels.get(vector, vector[2:-1]))
        axis.set_ylabel(title, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_xlim(*window)
        axis.tick_params(labelsize=7)
        if len(vectors) > 1:
            axis.legend(fontsize=6, loc="upper right", ncol=2)
    steps = ["write 0, word 14", "write 1, word 15", "fast read 14", "fast read 15",
             "robust read 14", "robust read 15"]
    for index, step in enumerate(steps, start=1):
        edge = start_ns + index * period_ns
        for axis in axes:
            axis.axvline(edge, color="grey", linewidth=0.5, linestyle=":")
        axes[0].text(edge + 0.2, 1.05, step, transform=axes[0].get_xaxis_transform(), fontsize=7)
    axes[-1].set_xlabel("time, ns (tt, 1.8 V, 27 C, 125 MHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata=STAMP)
    plt.close(figure)


def strike(runs, deck, out):
    names = wrdata_names(deck.read_text(), "seu_hold.txt")
    plt = pyplot()
    figure, axes = plt.subplots(2, len(runs), figsize=(9, 4.5), squeeze=False)
    for column, (corner, waves) in enumerate(runs):
        times, columns = read_wrdata(waves.read_text(), names)
        time_ns = [time * 1e9 for time in times]
        for row, (cell, start) in enumerate((("xv0n0", 0.5), ("xv1n0", 8.5))):
            axis = axes[row][column]
            for node in range(4):
                vector = f"v({cell}.n{node})"
                axis.plot(time_ns, columns[vector], linewidth=1, label=f"n{node}")
            axis.set_xlim(start, start + 3)
            axis.set_title(f"{corner}, cell holding {row}, strike on n0", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.set_ylabel("V", fontsize=8)
            axis.legend(fontsize=6, loc="center right")
            axis.set_xlabel("time, ns", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata=STAMP)
    plt.close(figure)


def corner_figures(fmax_rows, entries):
    """Series against corner: slice_rw at the reference period, and the macro's rows where present."""
    series = {}
    for row in fmax_rows:
        if float(row["period_ns"]) != fmax.REFERENCE_NS or row["verdict"] != "pass":
            continue
        series.setdefault(f"access, {row['speed']}, slice_rw", {})[row["corner"]] = float(row["access_ns"])
        series.setdefault(f"split, {row['speed']}, slice_rw", {})[row["corner"]] = float(row["split_mv"])
    rows = {"access_fast": "access, fast, macro (access bench)", "split_robust": "split, robust, macro (access bench)"}
    for name, corner, qualifier, value, _unit, _netlist in entries:
        if name in rows and not qualifier:
            series.setdefault(rows[name], {})[corner] = value
    return series


def corners_plot(fmax_rows, entries, out):
    series = corner_figures(fmax_rows, entries)
    plt = pyplot()
    figure, (access, split) = plt.subplots(1, 2, figsize=(9, 3.5))
    positions = {corner: index for index, corner in enumerate(CORNERS)}
    for name, values in sorted(series.items()):
        axis = access if name.startswith("access") else split
        points = [(positions[corner], value) for corner, value in values.items() if corner in positions]
        points.sort()
        marker = "s" if "macro" in name else "o"
        axis.plot([p for p, _ in points], [v for _, v in points], marker=marker, linestyle="none",
                  label=name.split(", ", 1)[1])
    for axis, label in ((access, "clock to dout, ns"), (split, "split at sae, mV")):
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata=STAMP)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", default=datasheet.DEFAULT_VALUES)
    parser.add_argument("--timing", required=True, help="slice_rw.txt of a tt run at 8 ns")
    parser.add_argument("--strike", required=True, help="folder of seu_hold runs, one folder a corner")
    parser.add_argument("--strike-corners", default="tt,sf_hot")
    parser.add_argument("--fmax", default="doc/fmax.csv")
    args = parser.parse_args()
    try:
        timing(ROOT / args.timing, ROOT / "benches" / "slice_rw.sp", ROOT / datasheet.PLOTS["timing"])
        runs = [(corner, ROOT / args.strike / corner / "seu_hold.txt") for corner in args.strike_corners.split(",")]
        strike(runs, ROOT / "benches" / "seu_hold.sp", ROOT / datasheet.PLOTS["strike"])
        entries = datasheet.read_values((ROOT / args.values).read_text())
        corners_plot(fmax.read_result((ROOT / args.fmax).read_text()), entries, ROOT / datasheet.PLOTS["corners"])
    except (PlotError, datasheet.SheetError, fmax.FmaxError, OSError) as error:
        sys.exit(f"sheet_plots: {error}")


if __name__ == "__main__":
    main()
