#!/usr/bin/env python3
"""Cost of each bench in a signoff run, summed from ngspice's accounting (.options acct) in its logs."""

import argparse
import pathlib
import re
import sys

FIGURES = {
    "iterations": r"Total iterations = (\d+)",
    "timepoints": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "analysis_s": r"Total analysis time \(seconds\) = ([0-9.]+)",
    "elapsed_s": r"Total elapsed time \(seconds\) = ([0-9.]+)",
    "memory_mb": r"Maximum ngspice program size = +([0-9.]+) MB",
}
SUMMED = ["iterations", "timepoints", "rejected", "analysis_s", "elapsed_s"]


class Unreadable(Exception):
    pass


def is_ngspice_log(text):
    return re.search(r"(?m)^Circuit: ", text) is not None


def figures(text, name="log"):
    found = {}
    for key, pattern in FIGURES.items():
        matches = re.findall(pattern, text)
        if len(matches) != 1:
            raise Unreadable(f"{name}: {len(matches)} lines of {key}, not one")
        found[key] = float(matches[0])
    return found


def is_control_run(log):
    """A deck that runs its analyses from .control prints no accounting; its log sits beside it."""
    deck = log.with_suffix(".sp")
    if not deck.exists():
        raise Unreadable(f"{log}: no deck {deck.name} beside it")
    return re.search(r"(?m)^\.control\b", deck.read_text(errors="replace")) is not None


def bench_of(path, root):
    parts = path.relative_to(root).parts
    if len(parts) < 3 or parts[0] not in ("spec", "faults"):
        raise Unreadable(f"{path}: not under spec/BENCH or faults/FAULT")
    return parts[1] if parts[0] == "spec" else f"fault {parts[1]}"


def costs(root):
    root = pathlib.Path(root)
    table = {}
    for path in sorted([*root.glob("spec/*/**/*.log"), *root.glob("faults/*/**/*.log")]):
        text = path.read_text(errors="replace")
        if not is_ngspice_log(text):
            continue
        row = table.setdefault(bench_of(path, root),
                               dict.fromkeys(SUMMED, 0.0) | {"runs": 0, "control_runs": 0, "memory_mb": 0.0})
        row["runs"] += 1
        if is_control_run(path):
            row["control_runs"] += 1
            continue
        found = figures(text, str(path))
        for key in SUMMED:
            row[key] += found[key]
        row["memory_mb"] = max(row["memory_mb"], found["memory_mb"])
    if not table:
        raise Unreadable(f"{root}: no ngspice log under spec/ or faults/")
    return table


def cells(row):
    return (f"{row['iterations']:,.0f} | {row['timepoints']:,.0f} | {row['rejected']:,.0f} | "
            f"{row['analysis_s'] / 60:,.1f} min | {row['elapsed_s'] / 60:,.1f} min")


def markdown(table):
    lines = ["| Bench | ngspice runs | Iterations | Time points | Rejected | Analysis time | Elapsed | Largest program |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, row in sorted(table.items(), key=lambda item: (-item[1]["analysis_s"], item[0])):
        runs = f"{row['runs']}" + (f" ({row['control_runs']} from .control, not counted)" if row["control_runs"] else "")
        if row["control_runs"] == row["runs"]:
            lines.append(f"| {bench} | {runs} | | | | | | |")
            continue
        lines.append(f"| {bench} | {runs} | {cells(row)} | {row['memory_mb'] / 1e3:.2f} GB |")
    total = {key: sum(row[key] for row in table.values()) for key in ["runs", *SUMMED]}
    lines.append(f"| all | {total['runs']} | {cells(total)} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/ilmdice")
    args = parser.parse_args()
    try:
        print(markdown(costs(args.run)))
    except (OSError, Unreadable) as error:
        sys.exit(f"bench_costs: {error}")


if __name__ == "__main__":
    main()
