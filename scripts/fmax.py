#!/usr/bin/env python3
"""Highest clock of each corner and read speed, from slice_rw runs at a list of periods.

`python3 scripts/fmax.py run` writes a configuration under build/fmax, simulates
benches/slice_rw.sp there at every corner and period through `signoff sim`, and
writes doc/fmax.csv. `python3 scripts/fmax.py table VALUES` does the last step
alone from a values.csv that such a run left. The pass and fail figures come from
values.csv. The timing and split figures come from each run's run.log, because they
find nothing at a failing period and signoff then leaves their rows out of values.csv
for every run.
"""

import argparse
import csv
import datetime
import io
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
PERIODS_NS = [3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 8.0]
REFERENCE_NS = 8.0
SPEEDS = ["fast", "robust"]
BENCH = "slice_rw"
OUT = ROOT / "build" / "fmax"
RESULT = ROOT / "doc" / "fmax.csv"

# The split at a shorter period must keep this share of its 125 MHz value, which catches
# a precharge that the low phase no longer completes. Robust mode must also keep the
# specification's 200 mV.
SPLIT_SHARE = 0.9
ROBUST_SPLIT_MV = 200.0

START_CHECKS = 10
WRITES = 2
READS = 2

# figure, unit, words for its row
FIGURES = [
    ("start_ok", "checks", "clock, sae, precharge, dout, both bitline pairs and both cells at their start"),
    ("writes_ok", "cells", "cells at the written value at the end of their write cycle, of 2"),
    ("fast_reads_ok", "reads", "fast reads right 0.3 ns before the next edge and toggling dout, of 2"),
    ("robust_reads_ok", "reads", "robust reads right 0.3 ns before the next edge and toggling dout, of 2"),
    ("fast_sae_in_time", "reads", "fast reads whose sae is high when the clock falls, of 2"),
    ("robust_sae_in_time", "reads", "robust reads whose sae is high when the clock falls, of 2"),
]
PASS_FIGURES = [figure for figure, _, _ in FIGURES]
TIMING_FIGURES = ["access_fast_ns", "access_robust_ns", "sae_fast_ns", "sae_robust_ns",
                  "split_fast_mv", "split_robust_mv"]
MAY_FAIL = [f"{kind}{cycle}" for kind in ("sae", "out", "bl", "blb") for cycle in (3, 4, 5, 6)] + TIMING_FIGURES
ROW_PREFIX = "slice_rw_"


class FmaxError(Exception):
    pass


def config_text():
    lines = ['include = "signoff/ilmdice.toml"', "", "[[bench]]", f'name = "{BENCH}"',
             f'deck = "benches/{BENCH}.sp"', "may_fail = [" + ", ".join(f'"{name}"' for name in MAY_FAIL) + "]"]
    for figure, unit, about in FIGURES:
        lines += ["", "[[spec]]", f'name = "{ROW_PREFIX}{figure}"', f'figure = "{BENCH}.{figure}"',
                  f'unit = "{unit}"', "stretch = true", f'about = "{about}"']
    return "\n".join(lines) + "\n"


def period_of(where):
    """Corner and period in ns of a 'where' such as 'tt period=4e-09'."""
    match = re.fullmatch(r"(\w+) period=([0-9.eE+-]+)", where.strip())
    if not match:
        raise FmaxError(f"where {where!r} names no corner and period")
    return match.group(1), round(float(match.group(2)) * 1e9, 3)


def read_values(text):
    """Figures of slice_rw by (corner, period), with each run's netlist."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise FmaxError(f"values.csv header is {header}")
    runs = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise FmaxError(f"values.csv line {number} has {len(fields)} fields")
        row, where, value, _unit, netlist = fields
        if not row.startswith(ROW_PREFIX):
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise FmaxError(f"values.csv line {number}: value {value!r} is no number") from None
        key = period_of(where)
        run = runs.setdefault(key, {"netlist": netlist})
        run[row[len(ROW_PREFIX):]] = number_value
    if not runs:
        raise FmaxError("values.csv holds no slice_rw row")
    return runs


def read_run_log(text):
    """The timing and split figures that a run printed; a figure whose measure failed is left out."""
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", text, re.M):
        if name not in TIMING_FIGURES or value == "failed":
            continue
        try:
            number = float(value)
        except ValueError:
            raise FmaxError(f"run.log: {name} = {value!r} is no number") from None
        if name in figures and figures[name] != number:
            raise FmaxError(f"run.log: {name} printed twice")
        figures[name] = number
    return figures


def run_folder(out, corner, period):
    return f"{out}/spec/{BENCH}/{corner}_period_{period * 1e-9:g}"


def need(run, name, key):
    if name not in run:
        raise FmaxError(f"{key[0]} at {key[1]} ns: {name} missing")
    return run[name]


def functional(run, speed, key):
    """Why a run fails a speed before its split is looked at, or None."""
    checks = [("start_ok", START_CHECKS, "start state lost"),
              ("writes_ok", WRITES, "write failed"),
              (f"{speed}_reads_ok", READS, "read wrong"),
              (f"{speed}_sae_in_time", READS, "sae after the clock fell")]
    for name, wanted, reason in checks:
        if need(run, name, key) < wanted:
            return reason
    return None


def verdicts(runs):
    """Pass or the reason for failing, for each corner, period and speed.

    A speed's split is judged against the same corner's run at the reference period,
    which must itself pass that speed.
    """
    result = {}
    corners = sorted({corner for corner, _ in runs})
    for corner in corners:
        reference = runs.get((corner, REFERENCE_NS))
        for speed in SPEEDS:
            base = None
            if reference is not None and functional(reference, speed, (corner, REFERENCE_NS)) is None:
                base = need(reference, f"split_{speed}_mv", (corner, REFERENCE_NS))
            for (run_corner, period), run in runs.items():
                if run_corner != corner:
                    continue
                reason = functional(run, speed, (corner, period))
                if reason is None:
                    split = need(run, f"split_{speed}_mv", (corner, period))
                    if base is None:
                        reason = f"no passing {REFERENCE_NS:g} ns run to compare the split with"
                    elif split < SPLIT_SHARE * base:
                        reason = f"split {split:.0f} mV, under {SPLIT_SHARE:.0%} of {base:.0f} mV"
                    elif speed == "robust" and split < ROBUST_SPLIT_MV:
                        reason = f"split {split:.0f} mV, under {ROBUST_SPLIT_MV:.0f} mV"
                result[(corner, period, speed)] = reason or "pass"
    return result


def highest(verdict, corner, speed):
    """Shortest period of a corner and speed that passes along with every longer one.

    Returns the period in ns, or None when even the longest fails, and whether a
    shorter period passed after a failing one.
    """
    periods = sorted((period for c, period, s in verdict if c == corner and s == speed), reverse=True)
    if not periods:
        raise FmaxError(f"no run at {corner} for {speed} mode")
    best, broken, uneven = None, False, False
    for period in periods:
        ok = verdict[(corner, period, speed)] == "pass"
        if ok and not broken:
            best = period
        elif ok:
            uneven = True
        else:
            broken = True
    return best, uneven


def result_rows(runs, folder):
    verdict = verdicts(runs)
    rows = []
    for (corner, period), run in sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0])
                                                                         if item[0][0] in CORNERS else 99, item[0][1])):
        for speed in SPEEDS:
            state = verdict[(corner, period, speed)]
            passed = state == "pass"
            key = (corner, period)
            figure = lambda name: f"{need(run, name, key):.4g}" if passed else ""
            rows.append({"corner": corner, "period_ns": f"{period:g}", "speed": speed, "verdict": state,
                         "access_ns": figure(f"access_{speed}_ns"), "sae_ns": figure(f"sae_{speed}_ns"),
                         "split_mv": figure(f"split_{speed}_mv"), "netlist": run["netlist"],
                         "run": run_folder(folder, corner, period)})
    return rows, verdict


def summary_rows(verdict):
    rows = []
    corners = sorted({corner for corner, _, _ in verdict}, key=lambda c: CORNERS.index(c) if c in CORNERS else 99)
    for corner in corners:
        for speed in SPEEDS:
            best, uneven = highest(verdict, corner, speed)
            rows.append({"corner": corner, "speed": speed, "period_ns": "" if best is None else f"{best:g}",
                         "mhz": "" if best is None else f"{1e3 / best:.0f}", "uneven": "yes" if uneven else "no"})
    return rows


FIELDS = ["corner", "period_ns", "speed", "verdict", "access_ns", "sae_ns", "split_mv", "netlist", "run"]


def write_result(rows, source, commit, path=RESULT):
    lines = [f"# Written by scripts/fmax.py from {source} (commit {commit}, {datetime.date.today()}).",
             "# Highest clock of each corner and speed: see the datasheet."]
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path.write_text("\n".join(lines) + "\n" + buffer.getvalue())


def read_result(text):
    """Rows of doc/fmax.csv, its comment lines apart."""
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    if not lines:
        raise FmaxError("fmax.csv is empty")
    reader = csv.DictReader(lines)
    if reader.fieldnames != FIELDS:
        raise FmaxError(f"fmax.csv header is {reader.fieldnames}")
    rows = list(reader)
    for number, row in enumerate(rows, start=2):
        if None in row or any(value is None for value in row.values()):
            raise FmaxError(f"fmax.csv line {number} has the wrong number of fields")
        if row["speed"] not in SPEEDS:
            raise FmaxError(f"fmax.csv line {number}: speed {row['speed']!r}")
        try:
            float(row["period_ns"])
        except ValueError:
            raise FmaxError(f"fmax.csv line {number}: period {row['period_ns']!r}") from None
    if not rows:
        raise FmaxError("fmax.csv holds no run")
    return rows


def verdict_of_result(rows):
    return {(row["corner"], float(row["period_ns"]), row["speed"]): row["verdict"] for row in rows}


def commit_id():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode:
        raise FmaxError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "benches", "circuits", "layout"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return run.stdout.strip() + (" with uncommitted circuit changes" if dirty else "")


def simulate(jobs):
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / f"{BENCH}.toml"
    config.write_text(config_text())
    folder = OUT / "run"
    periods = ",".join(f"{period:g}e-9" for period in PERIODS_NS)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", ",".join(CORNERS),
               "--at", f"period={periods}", "--samples", "0", "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode:
        raise FmaxError("signoff sim failed")
    return folder / "spec" / "values.csv"


def tabulate(values, folder):
    runs = read_values(pathlib.Path(values).read_text())
    missing = [(corner, period) for corner in CORNERS for period in PERIODS_NS if (corner, period) not in runs]
    if missing:
        raise FmaxError(f"no figures for {missing}")
    # slice_rw holds the drawn column; signoff calls a run that mixes it with schematic blocks
    # a schematic one, so the netlists it kept tell whether the column was extracted
    extracted = (ROOT / folder / "netlists" / "ilm_column.spice").is_file()
    if not extracted and not (ROOT / folder / "netlists" / "ilm_column.schematic.spice").is_file():
        raise FmaxError(f"{folder} kept no netlist of ilm_column")
    for (corner, period), run in runs.items():
        for name in PASS_FIGURES:
            need(run, name, (corner, period))
        run.update(read_run_log((ROOT / run_folder(folder, corner, period) / "run.log").read_text()))
        if extracted and run["netlist"] == "schematic":
            run["netlist"] = "extracted column, rest schematic"
    rows, verdict = result_rows(runs, folder)
    write_result(rows, f"signoff sim of {BENCH} at {', '.join(CORNERS)} and {', '.join(f'{p:g}' for p in PERIODS_NS)} ns",
                 commit_id())
    for row in summary_rows(verdict):
        print(f"{row['corner']:8} {row['speed']:6} {row['period_ns'] or 'none':>4} ns {row['mhz'] or '-':>4} MHz"
              + ("  (a shorter period passed after a failing one)" if row["uneven"] == "yes" else ""))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["run", "table", "config"])
    parser.add_argument("values", nargs="?")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    folder = str((OUT / "run").relative_to(ROOT))
    try:
        if args.step == "config":
            OUT.mkdir(parents=True, exist_ok=True)
            (OUT / f"{BENCH}.toml").write_text(config_text())
        elif args.step == "run":
            tabulate(simulate(args.j), folder)
        else:
            if not args.values:
                parser.error("table needs the values.csv of a run")
            tabulate(args.values, str(pathlib.Path(args.values).resolve().parent.parent.relative_to(ROOT)))
    except (FmaxError, OSError) as error:
        sys.exit(f"fmax: {error}")


if __name__ == "__main__":
    main()
