#!/usr/bin/env python3
"""Model bench: fits the timed model at one corner from block simulations and holds its
access against the transistor read path. Run by signoff as the command bench model."""

import os
import pathlib
import shutil
import subprocess
import sys

import model_fit
from model_fit import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
RTL = [ROOT / "model" / "ilmdice_model.sv", ROOT / "rtl" / "ilm_sequencer.sv"]

START = {"enable": 5, "wordline": 4, "replica": 5, "column": 7, "read_path": 8}
HARNESS = ["model_fast_ns", "model_robust_ns", "model_split_fast_mv", "model_split_robust_mv",
           "read_errors"]


def run(command, folder, log):
    """A tool run in folder, its output kept in log; a failure or a time-out stops the bench."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out ({log})") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode} ({log})")
    return output


def simulate(name, folder, names, **values):
    """One block deck with the corner's header and netlist, and its figures."""
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
    text = text.replace("SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
    for key, value in values.items():
        text = text.replace(key, f"{value:.6f}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    output = run(["ngspice", "-b", deck.name], folder, f"{name}.log")
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    found = model_fit.figures(output, names + ["start_ok"])
    if found["start_ok"] != START[name]:
        print(f"{name}: start_ok = {found['start_ok']:g} of {START[name]}", file=sys.stderr)
    return found


def harness(folder, simulator):
    """The model with the fitted parameters in Icarus or Verilator, and its figures."""
    sources = [str(DECKS / "harness.sv")] + [str(path) for path in RTL]
    if simulator == "icarus":
        run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "ilmdice_model_harness",
             "-o", "harness.vvp"] + sources, folder, "icarus_build.log")
        output = run(["vvp", "-n", "harness.vvp"], folder, "icarus.log")
    else:
        build = folder / "verilator"
        shutil.rmtree(build, ignore_errors=True)
        run(["verilator", "--binary", "--timing", "-Wno-fatal", f"-I{folder}", "--Mdir", str(build),
             "--top-module", "ilmdice_model_harness", "-o", "harness"] + sources,
            folder, "verilator_build.log")
        output = run([str(build / "harness")], folder, "verilator.log")
    return model_fit.figures(output, HARNESS)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    # block simulations
    enable = simulate("enable", folder, ["enable_ns", "launch_ns"])
    wordline = simulate("wordline", folder, ["wordline_ns"])
    replica = simulate("replica", folder, ["replica_fast_ns", "replica_robust_ns"])
    develop_ns = model_fit.development(enable, wordline, replica, "fast")
    if develop_ns <= 0:
        raise BenchError(f"sae {develop_ns:.3f} ns after the wordline")

    # the column twice: the first run finds the lag of the sae and wordline buffers
    column_names = ["c_bl_ff", "c_blb_ff", "i_read0_ua", "i_read1_ua", "sense0_ns", "sense1_ns",
                    "out0_ns", "out1_ns", "develop0_ns", "develop1_ns", "sae_lag_ns", "rwl_lag_ns",
                    "split0_mv", "split1_mv"]
    trial = simulate("column", folder, column_names, SAE_SRC_NS=develop_ns, CUT_SRC_NS=2.0)
    trial.update(sae_src_ns=develop_ns, cut_src_ns=2.0)
    sae_src, cut_src = model_fit.column_timing(develop_ns, trial)
    column = simulate("column", folder, column_names, SAE_SRC_NS=sae_src, CUT_SRC_NS=max(cut_src, 0.15))
    params = model_fit.fit(enable, wordline, replica, column)

    # the transistor read path
    path = simulate("read_path", folder, ["transistor_fast_ns", "transistor_robust_ns",
                                          "split_fast_mv", "split_robust_mv"])

    # the model in both simulators
    (folder / "ilmdice_model_params.svh").write_text(model_fit.parameter_file(params, corner))
    icarus = harness(folder, "icarus")
    verilator = harness(folder, "verilator")
    differ = model_fit.differences(icarus, verilator, HARNESS)
    if differ:
        raise BenchError("Icarus and Verilator differ in " + ", ".join(differ))
    if icarus["read_errors"] != 0:
        raise BenchError(f"the model read {icarus['read_errors']:g} words wrong")

    split_fast, split_robust = (
        model_fit.split_mv(params["I_READ_UA"], params[develop], params["C_BITLINE_FF"], params["T_MUX_NS"])
        for develop in ("T_DEVELOP_FAST_NS", "T_DEVELOP_ROBUST_NS"))
    for own, printed in ((split_fast, icarus["model_split_fast_mv"]),
                         (split_robust, icarus["model_split_robust_mv"])):
        if abs(own - printed) > 0.01:
            raise BenchError(f"the model's split {printed} mV is not its parameters' {own:.3f} mV")

    figures = {
        "fast_error_pct": model_fit.error_pct(icarus["model_fast_ns"], path["transistor_fast_ns"]),
        "robust_error_pct": model_fit.error_pct(icarus["model_robust_ns"], path["transistor_robust_ns"]),
        "model_fast_ns": icarus["model_fast_ns"],
        "transistor_fast_ns": path["transistor_fast_ns"],
        "model_robust_ns": icarus["model_robust_ns"],
        "transistor_robust_ns": path["transistor_robust_ns"],
        "robust_extra_ps": (icarus["model_robust_ns"] - icarus["model_fast_ns"]) * 1e3,
        "split_fast_mv": split_fast,
        "split_robust_mv": split_robust,
        "transistor_split_fast_mv": path["split_fast_mv"],
        "transistor_split_robust_mv": path["split_robust_mv"],
        "column_split_mv": min(column["split0_mv"], column["split1_mv"]),
        "column_develop_ns": (column["develop0_ns"] + column["develop1_ns"]) / 2,
    }
    figures.update({name.lower(): value for name, value in params.items()})
    figures["start_ok"] = sum(deck["start_ok"] for deck in (enable, wordline, replica, column, path))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
