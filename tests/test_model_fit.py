"""Checks of the model bench's figures, fit and comparison, and of its harness."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
from model_fit import BenchError  # noqa: E402

ENABLE = {"enable_ns": 1.36, "launch_ns": 1.32}
WORDLINE = {"wordline_ns": 0.25}
REPLICA = {"replica_fast_ns": 0.48, "replica_robust_ns": 0.53}
# 125 uA into 40 fF for 0.2 ns is 625 mV on the bitline; a 0.1 ns mux lag leaves
# 3.125 V/ns x (0.2 - 0.1 (1 - exp(-2))) ns = 354.79 mV at the amplifier
COLUMN = {"sense0_ns": 0.42, "sense1_ns": 0.40, "out0_ns": 0.06, "out1_ns": 0.08,
          "i_read0_ua": 120.0, "i_read1_ua": 130.0, "c_bl_ff": 39.0, "c_blb_ff": 41.0,
          "develop0_ns": 0.19, "develop1_ns": 0.21, "split0_mv": 350.0, "split1_mv": 359.58}


def test_figures_reads_meas_and_harness_lines():
    text = "\n".join(["enable_ns           =  1.35943e+00",
                      "transistor_robust_ns=  2.29850e+00",
                      "model_fast_ns = 2.2890",
                      "clk_edge = 2.1e-09"])
    found = model_fit.figures(text, ["enable_ns", "transistor_robust_ns", "model_fast_ns"])
    assert found == {"enable_ns": 1.35943, "transistor_robust_ns": 2.2985, "model_fast_ns": 2.289}


@pytest.mark.parametrize("text", [
    "enable_ns = 1.2",
    "enable_ns = failed\nlaunch_ns = 1.3",
    "enable_ns = nan\nlaunch_ns = 1.3",
    "enable_ns = 1.2\nlaunch_ns = 1.3\nlaunch_ns = 1.3",
    "",
])
def test_figures_fails_on_missing_or_garbled_lines(text):
    with pytest.raises(BenchError):
        model_fit.figures(text, ["enable_ns", "launch_ns"])


def test_split_is_current_times_time_over_capacitance():
    assert model_fit.split_mv(100.0, 0.2, 40.0) == pytest.approx(500.0)
    assert model_fit.split_mv(127.0, 0.198, 39.9) == pytest.approx(630.2, abs=0.1)
    with pytest.raises(BenchError):
        model_fit.split_mv(100.0, 0.2, 0.0)


def test_mux_lag_takes_its_share_of_the_split():
    assert model_fit.split_mv(125.0, 0.2, 40.0, 0.1) == pytest.approx(354.79, abs=0.01)
    assert model_fit.split_mv(125.0, 0.2, 40.0, 0.2) == pytest.approx(230.0, abs=0.1)
    assert model_fit.split_mv(125.0, 0.2, 40.0, 0.0) == pytest.approx(625.0)
    with pytest.raises(BenchError):
        model_fit.split_mv(125.0, 0.2, 40.0, -0.1)


@pytest.mark.parametrize("lag", [0.05, 0.1, 0.3])
def test_mux_lag_inverts_the_split(lag):
    measured = model_fit.split_mv(125.0, 0.2, 40.0, lag)
    assert model_fit.mux_lag(125.0, 0.2, 40.0, measured) == pytest.approx(lag, rel=1e-6)


@pytest.mark.parametrize("measured", [625.0, 700.0, 0.0, -20.0])
def test_mux_lag_fails_without_a_lag_that_fits(measured):
    with pytest.raises(BenchError):
        model_fit.mux_lag(125.0, 0.2, 40.0, measured)


def test_fit_known_answer():
    params = model_fit.fit(ENABLE, WORDLINE, REPLICA, COLUMN)
    assert params["T_ENABLE_NS"] == pytest.approx(1.36)
    assert params["T_WORDLINE_NS"] == pytest.approx(0.25)
    assert params["T_DEVELOP_FAST_NS"] == pytest.approx(1.32 + 0.48 - 1.36 - 0.25)
    assert params["T_DEVELOP_ROBUST_NS"] == pytest.approx(1.32 + 0.53 - 1.36 - 0.25)
    assert params["T_SENSE_NS"] == pytest.approx(0.41)
    assert params["T_OUT_NS"] == pytest.approx(0.07)
    assert params["I_READ_UA"] == pytest.approx(125.0)
    assert params["C_BITLINE_FF"] == pytest.approx(40.0)
    assert params["T_MUX_NS"] == pytest.approx(0.1, abs=1e-4)
    # the model's access telescopes to the launch, the replica and the sense amplifier
    assert model_fit.access_ns(params, robust=False) == pytest.approx(1.32 + 0.48 + 0.41 + 0.07)
    assert model_fit.access_ns(params, robust=True) == pytest.approx(1.32 + 0.53 + 0.41 + 0.07)


def test_fit_fails_when_sae_comes_before_the_wordline():
    with pytest.raises(BenchError):
        model_fit.fit(ENABLE, {"wordline_ns": 0.6}, REPLICA, COLUMN)


def test_fit_fails_on_a_missing_figure():
    column = dict(COLUMN)
    del column["c_blb_ff"]
    with pytest.raises(KeyError):
        model_fit.fit(ENABLE, WORDLINE, REPLICA, column)


@pytest.mark.parametrize("model, transistor", [(2.2, 2.0), (1.8, 2.0)])
def test_error_is_relative_to_the_transistors_either_way(model, transistor):
    assert model_fit.error_pct(model, transistor) == pytest.approx(10.0)


def test_error_fails_without_a_transistor_figure():
    with pytest.raises(BenchError):
        model_fit.error_pct(2.0, 0.0)


def test_differences_names_what_the_simulators_disagree_on():
    first = {"model_fast_ns": 2.289, "model_robust_ns": 2.335}
    assert model_fit.differences(first, dict(first), list(first)) == []
    second = dict(first, model_robust_ns=2.336)
    assert model_fit.differences(first, second, list(first)) == ["model_robust_ns"]
    assert model_fit.differences(second, first, list(first)) == ["model_robust_ns"]


def test_parameter_file_lists_every_parameter():
    params = model_fit.fit(ENABLE, WORDLINE, REPLICA, COLUMN)
    text = model_fit.parameter_file(params, "tt")
    for name in model_fit.PARAMETERS:
        assert f".{name}(" in text
    assert ".I_READ_UA(125.000000)" in text
    assert not text.rstrip().endswith(",")


def test_column_timing_moves_sae_by_the_missing_development():
    trial = {"sae_src_ns": 0.2, "cut_src_ns": 2.0, "develop1_ns": 0.50, "develop0_ns": 0.48,
             "sae_lag_ns": 0.40, "rwl_lag_ns": 0.10}
    sae_src, cut_src = model_fit.column_timing(0.2, trial)
    assert sae_src == pytest.approx(0.2 + 0.2 - 0.49)
    assert cut_src == pytest.approx(sae_src + 0.40 - 0.10 + 0.025)


# The harness, in Icarus, around a stand-in model whose two words read at set delays

def harness(tmp_path, delay_5, delay_10):
    (tmp_path / "ilmdice_model_params.svh").write_text(
        f"    .DELAY_5_NS({delay_5}),\n    .DELAY_10_NS({delay_10})\n")
    sources = [ROOT / "benches" / "model" / "harness.sv", ROOT / "tests" / "cases" / "model_stand_in.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "ilmdice_model_harness",
                    "-o", str(tmp_path / "h.vvp")] + [str(path) for path in sources], check=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "h.vvp")], capture_output=True, text=True,
                         check=True, timeout=60)
    return model_fit.figures(run.stdout, ["model_fast_ns", "model_robust_ns", "model_split_fast_mv",
                                          "model_split_robust_mv", "read_errors"])


@pytest.mark.parametrize("delay_5, delay_10", [(2.1, 2.5), (2.5, 2.1)])
def test_harness_takes_the_slower_read_of_each_speed(tmp_path, delay_5, delay_10):
    found = harness(tmp_path, delay_5, delay_10)
    assert found["model_fast_ns"] == pytest.approx(2.5)
    assert found["model_robust_ns"] == pytest.approx(2.5)
    assert found["model_split_fast_mv"] == pytest.approx(10)
    assert found["model_split_robust_mv"] == pytest.approx(110)
    assert found["read_errors"] == 0


def test_harness_counts_a_read_that_misses_its_cycle(tmp_path):
    found = harness(tmp_path, 2.1, 7.0)
    assert found["read_errors"] > 0


# The table of fitted parameters, from the command logs of a run

sys.path.insert(0, str(ROOT / "scripts"))
import model_table  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "model_command.log").read_text()


def write_logs(folder, logs):
    for corner, text in logs.items():
        (folder / corner).mkdir()
        (folder / corner / "command.log").write_text(text)


def test_table_puts_each_corner_in_its_column(tmp_path):
    logs = {corner: LOG for corner in model_table.CORNERS}
    logs["sf_hot"] = LOG.replace("i_read_ua = 126.95", "i_read_ua = 104.28")
    write_logs(tmp_path, logs)
    lines = model_table.table(tmp_path).splitlines()
    assert lines[0] == "| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |"
    assert "| I_READ_UA, uA | 127.0 | 127.0 | 127.0 | 104.3 | 127.0 |" in lines
    assert "| T_ENABLE_NS, ns | 1.359 | 1.359 | 1.359 | 1.359 | 1.359 |" in lines


def test_table_fails_on_a_missing_corner(tmp_path):
    write_logs(tmp_path, {corner: LOG for corner in model_table.CORNERS[:-1]})
    with pytest.raises(OSError):
        model_table.table(tmp_path)


def test_table_fails_on_a_garbled_figure(tmp_path):
    logs = {corner: LOG for corner in model_table.CORNERS}
    logs["ff_hot"] = LOG.replace("t_out_ns = 0.0662353", "t_out_ns = 0.06.6")
    write_logs(tmp_path, logs)
    with pytest.raises(model_fit.BenchError):
        model_table.table(tmp_path)


def test_readme_table_replaced_between_markers(tmp_path):
    readme = ("# x\n\n" + model_table.BEGIN + "\n\n| old |\n\n" + model_table.END
              + "\n\nafter\n")
    out = model_table.replace_in(readme, "| new |\n")
    assert "| old |" not in out
    assert out == ("# x\n\n" + model_table.BEGIN + "\n\n| new |\n\n" + model_table.END
                   + "\n\nafter\n")


def test_readme_without_markers_fails():
    with pytest.raises(ValueError):
        model_table.replace_in("# x\n| old |\n", "| new |\n")
    with pytest.raises(ValueError):
        model_table.replace_in(model_table.END + "\n" + model_table.BEGIN + "\n", "| new |\n")
