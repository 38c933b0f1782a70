#!/usr/bin/env python3
"""Markdown table of the model's fitted parameters and figures, one column a corner, from
the command logs of a signoff run of the model bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import model_fit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
ROWS = [
    ("t_enable_ns", "T_ENABLE_NS, ns", 3),
    ("t_wordline_ns", "T_WORDLINE_NS, ns", 3),
    ("t_develop_fast_ns", "T_DEVELOP_FAST_NS, ns", 3),
    ("t_develop_robust_ns", "T_DEVELOP_ROBUST_NS, ns", 3),
    ("t_sense_ns", "T_SENSE_NS, ns", 3),
    ("t_out_ns", "T_OUT_NS, ns", 3),
    ("i_read_ua", "I_READ_UA, uA", 1),
    ("c_bitline_ff", "C_BITLINE_FF, fF", 1),
    ("t_mux_ns", "T_MUX_NS, ns", 3),
    ("model_fast_ns", "model access, fast, ns", 3),
    ("transistor_fast_ns", "read-path access, fast, ns", 3),
    ("fast_error_pct", "error, fast, %", 2),
    ("model_robust_ns", "model access, robust, ns", 3),
    ("transistor_robust_ns", "read-path access, robust, ns", 3),
    ("robust_error_pct", "error, robust, %", 2),
    ("robust_extra_ps", "model robust access less fast access, ps", 1),
    ("split_fast_mv", "model split, fast, mV", 0),
    ("split_robust_mv", "model split, robust, mV", 0),
    ("transistor_split_fast_mv", "read-path split at the amplifier, fast, mV", 0),
    ("transistor_split_robust_mv", "read-path split at the amplifier, robust, mV", 0),
]


def table(folder):
    """folder holds one CORNER/command.log a corner; a corner without one, or a log that
    lacks a figure, fails."""
    names = [name for name, _, _ in ROWS]
    values = {}
    for corner in CORNERS:
        log = pathlib.Path(folder) / corner / "command.log"
        values[corner] = model_fit.figures(log.read_text(), names)
    lines = ["| Figure | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for name, label, digits in ROWS:
        cells = [f"{values[corner][name]:.{digits}f}" for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


BEGIN = "<!-- model table: written by scripts/model_table.py (make model); do not edit -->"
END = "<!-- end of model table -->"


def replace_in(text, new_table):
    """text with what stands between the BEGIN and END markers replaced by new_table; a
    text without exactly one of each marker, BEGIN first, fails."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("the README needs one model-table begin marker and one end marker")
    first, last = text.index(BEGIN), text.index(END)
    if last < first:
        raise ValueError("the model table's end marker comes before its begin marker")
    return text[:first] + BEGIN + "\n\n" + new_table + "\n" + text[last:]


def main(argv):
    readme = None
    if len(argv) == 3 and argv[1] == "--readme":
        readme = pathlib.Path(argv[2])
        argv = argv[:1]
    if len(argv) != 1:
        sys.exit("usage: model_table.py FOLDER [--readme README.md] (FOLDER is signoff's "
                 "spec/model of the run)")
    try:
        text = table(argv[0])
        if readme is None:
            print(text, end="")
        else:
            readme.write_text(replace_in(readme.read_text(), text))
            print(f"model_table.py: wrote the table into {readme}")
    except (OSError, ValueError, model_fit.BenchError) as error:
        sys.exit(f"model_table.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
