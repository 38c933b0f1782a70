"""Figures, fit and comparison of the model bench (scripts/model_bench.py)."""

import math
import re

# the timed model's parameters, in the order of its parameter list
PARAMETERS = ["T_ENABLE_NS", "T_WORDLINE_NS", "T_DEVELOP_FAST_NS", "T_DEVELOP_ROBUST_NS",
              "T_SENSE_NS", "T_OUT_NS", "I_READ_UA", "C_BITLINE_FF", "T_MUX_NS"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def figures(text, names):
    """The values printed as 'name = value' (ngspice's .meas or the harness's lines) for
    each of names. A name that is missing, printed twice or not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing: " + ", ".join(missing))
    return found


def split_mv(current_ua, time_ns, capacitance_ff, lag_ns=0.0):
    """Split at the amplifier inputs after a development time. The bitline falls at the read
    current over its capacitance (uA ns / fF is volts), and the amplifier inputs follow it
    through the column mux with a first-order lag; lag_ns = 0 gives the bitline's own split."""
    if capacitance_ff <= 0:
        raise BenchError(f"bitline capacitance {capacitance_ff} fF")
    if lag_ns < 0 or time_ns < 0:
        raise BenchError(f"development {time_ns} ns, mux lag {lag_ns} ns")
    behind = lag_ns * -math.expm1(-time_ns / lag_ns) if lag_ns > 0 else 0.0
    return 1e3 * current_ua * (time_ns - behind) / capacitance_ff


def mux_lag(current_ua, time_ns, capacitance_ff, measured_mv):
    """The mux lag that gives the split measured at the amplifier inputs after time_ns, by
    bisection. A measured split at or above the bitline's own, or at or below zero, has none."""
    bitline_mv = split_mv(current_ua, time_ns, capacitance_ff)
    if not 0 < measured_mv < bitline_mv:
        raise BenchError(f"amplifier split {measured_mv:.1f} mV against the bitline's {bitline_mv:.1f} mV")
    low, high = 0.0, 100 * time_ns
    for _ in range(60):
        middle = (low + high) / 2
        if split_mv(current_ua, time_ns, capacitance_ff, middle) > measured_mv:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def development(enable, wordline, replica, speed):
    """Read wordline to sae, both at vdd/2. The replica launch (ren) and the wordline enable
    leave the same clock edge, so this is sae's time from the edge less the enable and the
    wordline."""
    sae_ns = enable["launch_ns"] + replica[f"replica_{speed}_ns"]
    return sae_ns - enable["enable_ns"] - wordline["wordline_ns"]


def fit(enable, wordline, replica, column):
    """The model's parameters from the block figures."""
    params = {
        "T_ENABLE_NS": enable["enable_ns"],
        "T_WORDLINE_NS": wordline["wordline_ns"],
        "T_DEVELOP_FAST_NS": development(enable, wordline, replica, "fast"),
        "T_DEVELOP_ROBUST_NS": development(enable, wordline, replica, "robust"),
        "T_SENSE_NS": (column["sense0_ns"] + column["sense1_ns"]) / 2,
        "T_OUT_NS": (column["out0_ns"] + column["out1_ns"]) / 2,
        "I_READ_UA": (column["i_read0_ua"] + column["i_read1_ua"]) / 2,
        "C_BITLINE_FF": (column["c_bl_ff"] + column["c_blb_ff"]) / 2,
    }
    for name, value in params.items():
        if value <= 0:
            raise BenchError(f"{name} = {value:.4g} is not positive")
    params["T_MUX_NS"] = mux_lag(params["I_READ_UA"], (column["develop0_ns"] + column["develop1_ns"]) / 2,
                                 params["C_BITLINE_FF"], (column["split0_mv"] + column["split1_mv"]) / 2)
    return params


def access_ns(params, robust):
    develop = params["T_DEVELOP_ROBUST_NS" if robust else "T_DEVELOP_FAST_NS"]
    return (params["T_ENABLE_NS"] + params["T_WORDLINE_NS"] + develop
            + params["T_SENSE_NS"] + params["T_OUT_NS"])


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError(f"transistor access {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def parameter_file(params, corner):
    """Parameter overrides for an instance of ilmdice_model, for an `include in its
    parameter list."""
    lines = [f"// fitted at {corner} by scripts/model_bench.py"]
    lines += [f"    .{name}({params[name]:.6f})," for name in PARAMETERS]
    lines[-1] = lines[-1].rstrip(",")
    return "\n".join(lines) + "\n"


def differences(first, second, names):
    """Names whose printed values differ between two runs of the harness."""
    return [name for name in names if first[name] != second[name]]


def column_timing(develop_ns, trial):
    """Source offsets for the column deck's second pass: the sae source moves so that sae
    follows the wordline by develop_ns at vdd/2, and the wordline source falls so that the
    wordline is cut just after sae, as cut_n does. trial holds the first pass's offsets
    (sae_src_ns, cut_src_ns) and figures (develop1_ns, develop0_ns, sae_lag_ns, rwl_lag_ns)."""
    measured = (trial["develop1_ns"] + trial["develop0_ns"]) / 2
    sae_src = trial["sae_src_ns"] + develop_ns - measured
    cut_src = sae_src + trial["sae_lag_ns"] - trial["rwl_lag_ns"] + 0.025
    return sae_src, cut_src
