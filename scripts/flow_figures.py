"""Figures of the sequencer's routed block from the flow's reports and the timing runs of flow/run.sh."""

import argparse
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

SLOW = "ss_n40C_1v60"
CORNERS = ["ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]
SCALARS = {"setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations"}
PER_NAME = {"latency", "levels", "clock_to_output"}


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def parse_timing(text, scalars=SCALARS, where="timing"):
    """Lines 'key value' and 'key name value' of flow/timing.tcl or flow/race_tree.tcl."""
    found = {key: {} for key in PER_NAME}
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] in scalars and len(words) == 2:
            if words[0] in found:
                raise ReportError(f"{where}, line {count}: {words[0]} given twice")
            found[words[0]] = number(words[1], f"{where}, line {count}")
        elif words[0] in PER_NAME and len(words) == 3:
            found[words[0]][words[1]] = number(words[2], f"{where}, line {count}")
        else:
            raise ReportError(f"{where}, line {count}: unread line '{line}'")
    missing = [key for key in scalars if key not in found]
    if missing:
        raise ReportError(f"{where}: no {', '.join(sorted(missing))}")
    return found


def worst(values, where):
    """Least of a list of figures; an empty list fails."""
    if not values:
        raise ReportError(f"{where}: nothing to judge")
    return min(values)


def largest(table, where):
    if not table:
        raise ReportError(f"{where}: nothing to judge")
    return max(table.values())


def route_drc_markers(text):
    """Markers of the detailed router's report: a 'violation type:' line each, then indented lines."""
    markers = 0
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not line[0].isspace() or not markers:
            raise ReportError(f"route DRC report, line {count}: unread line '{line}'")
    return markers


def antenna_nets(log):
    """Net violations of the last antenna check in the routing log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log)
    if not counts:
        raise ReportError("routing log: no antenna check")
    value = number(counts[-1], "routing log, antenna check")
    if value < 0 or value != int(value):
        raise ReportError(f"routing log: antenna count {counts[-1]}")
    return int(value)


def layout_drc_markers(text):
    """Items of KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"layout DRC report: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError("layout DRC report: not a KLayout report database")
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def figures(work):
    """Figures of the run in the folder work, in print order."""
    work = pathlib.Path(work)
    reports = work / "reports/sky130hd/ilm_sequencer/base"
    logs = work / "logs/sky130hd/ilm_sequencer/base"

    corners = {corner: parse_timing(read(work / f"timing_{corner}.txt"), where=corner) for corner in CORNERS}
    race = parse_timing(read(work / "race_tree.txt"), scalars=set(), where="race tree")

    slow = corners[SLOW]
    insertion = largest(slow["latency"], "latency")
    race_insertion = largest(race["latency"], "race tree latency")
    if set(slow["latency"]) != set(slow["levels"]):
        raise ReportError("latency and levels name different registers")

    markers = route_drc_markers(read(reports / "5_route_drc.rpt"))
    antennas = antenna_nets(read(logs / "5_2_route.log"))
    layout_markers = layout_drc_markers(read(reports / "6_drc.lyrdb"))
    slew = sum(int(timing["max_slew_violations"]) for timing in corners.values())
    capacitance = sum(int(timing["max_capacitance_violations"]) for timing in corners.values())

    found = {
        "setup_slack_ns": worst([timing["setup_slack_ns"] for timing in corners.values()], "setup"),
        "hold_slack_ns": worst([timing["hold_slack_ns"] for timing in corners.values()], "hold"),
        "violations": markers + antennas + layout_markers + slew + capacitance,
        "insertion_delay_ns": insertion,
        "clock_to_output_ns": largest(slow["clock_to_output"], "clock to output"),
        "clock_levels": int(largest(slow["levels"], "levels")),
        "race_insertion_delay_ns": race_insertion,
        "insertion_over_race_ns": insertion - race_insertion,
        "race_clock_to_output_ns": largest(race["clock_to_output"], "race tree clock to output"),
        "route_drc_markers": markers,
        "antenna_nets": antennas,
        "layout_drc_markers": layout_markers,
        "slew_violations": slew,
        "capacitance_violations": capacitance,
    }
    for corner, timing in corners.items():
        found[f"setup_slack_{corner}_ns"] = timing["setup_slack_ns"]
        found[f"hold_slack_{corner}_ns"] = timing["hold_slack_ns"]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder (build/flow)")
    args = parser.parse_args()
    try:
        found = figures(args.work)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
