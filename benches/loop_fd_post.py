#!/usr/bin/env python3
"""Differential gain, differential and common-mode loop margins and the held operating point of the
fully differential ota bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from loop_post import BadInput, GAIN_HZ, column, loop_gain, phase_margin, read_complex

CONFIGS = ("p1", "p2", "rstp1", "rstp2")
STAGES = (1, 2)
MODES = ("dm", "cm")
OP_NAMES = ("v(v1p)", "v(v1n)", "v(voutp)", "v(voutn)", "v(vag)", "sink1_na", "sink2_na")
LOG = "run.log"
TRANSIENT_OP = "Transient op started"
FINISHED = "No. of Data Rows"


def transient_operating_points(folder):
    """How many analyses of the run took their operating point from ngspice's transient fallback.

    In that fallback the 1e12 H inductors of the servos hold them off, so the operating point and the
    margins read from it are not those of the held circuit."""
    path = Path(folder, LOG)
    if not path.is_file():
        raise BadInput(f"{path}: missing")
    text = path.read_text(errors="replace")
    if FINISHED not in text:
        raise BadInput(f"{path}: no analysis finished")
    return text.count(TRANSIENT_OP)


def read_operating_point(path):
    """The one row of an op wrdata file, by name."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise BadInput(f"{path}: expected a header and one row")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError as error:
        raise BadInput(f"{path}: {error}") from None
    row = dict(zip(lines[0], values))
    missing = [name for name in OP_NAMES if name not in row]
    if missing:
        raise BadInput(f"{path}: no column {', '.join(missing)}")
    if not all(np.isfinite(values)):
        raise BadInput(f"{path}: a value is not finite")
    return row


def mode_view(run, stage, mode, path):
    """The differential or common-mode half of a run, named as a single-ended probe run."""
    sign = -1.0 if mode == "dm" else 1.0
    out_p, out_n = column(run, f"v(o{stage}p)", path), column(run, f"v(o{stage}n)", path)
    probe_p, probe_n = column(run, f"i(vpr{stage}p)", path), column(run, f"i(vpr{stage}n)", path)
    return {
        "frequency": run["frequency"],
        f"v(o{stage})": (out_p + sign * out_n) / 2,
        f"i(vpr{stage})": (probe_p + sign * probe_n) / 2,
    }


def differential_gain(run, stage, path):
    """Output difference over input difference at GAIN_HZ; the p output rises with the n summing node."""
    frequency = run["frequency"]
    index = int(np.argmin(np.abs(np.log(frequency / GAIN_HZ))))
    if abs(np.log(frequency[index] / GAIN_HZ)) > 0.05:
        raise BadInput(f"{path}: no point near {GAIN_HZ} Hz")
    output = column(run, f"v(o{stage}p)", path)[index] - column(run, f"v(o{stage}n)", path)[index]
    differential = column(run, f"v(x{stage}n)", path)[index] - column(run, f"v(x{stage}p)", path)[index]
    if differential == 0:
        raise BadInput(f"{path}: no differential input")
    return 20.0 * np.log10(abs(output / differential))


def worst_magnitude(values):
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


def figures(folder):
    results = {}
    common_modes, sinks = [], []
    for config in CONFIGS:
        row = read_operating_point(Path(folder, f"ota_{config}_op.dat"))
        for stage, (plus, minus) in zip(STAGES, (("v(v1p)", "v(v1n)"), ("v(voutp)", "v(voutn)"))):
            common = 1e3 * ((row[plus] + row[minus]) / 2 - row["v(vag)"])
            results[f"cm_out_{stage}_{config}_mv"] = common
            results[f"sink_{stage}_{config}_na"] = row[f"sink{stage}_na"]
            common_modes.append(common)
            sinks.append(row[f"sink{stage}_na"])
    results["cm_out_mv"] = worst_magnitude(common_modes)
    results["sink_min_na"] = min(sinks)
    results["sink_max_na"] = max(sinks)

    for config in CONFIGS:
        for stage in STAGES:
            for mode in MODES:
                paths = [Path(folder, f"ota_{config}_{stage}_{mode}_{run}.dat") for run in ("v", "i")]
                voltage_run, current_run = (read_complex(path) for path in paths)
                if not np.allclose(voltage_run["frequency"], current_run["frequency"]):
                    raise BadInput(f"{paths[0]} and {paths[1]} have different frequencies")
                gain = loop_gain(mode_view(voltage_run, stage, mode, paths[0]),
                                 mode_view(current_run, stage, mode, paths[1]), stage, paths)
                margin, crossing = phase_margin(voltage_run["frequency"], gain)
                prefix = "pm" if mode == "dm" else "cm_pm"
                results[f"{prefix}_{config}_{stage}_deg"] = margin
                results[f"{'ugf' if mode == 'dm' else 'cm_ugf'}_{config}_{stage}_khz"] = crossing / 1e3
                if mode == "dm":
                    results[f"gain_{config}_{stage}_db"] = differential_gain(voltage_run, stage, paths[0])
    results["gain_db"] = min(value for name, value in results.items() if re.fullmatch(r"gain_\w+_db", name))
    results["pm_deg"] = min(value for name, value in results.items() if re.fullmatch(r"pm_\w+_deg", name))
    results["cm_pm_deg"] = min(value for name, value in results.items() if re.fullmatch(r"cm_pm_\w+_deg", name))
    results["op_transient"] = transient_operating_points(folder)
    return results


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_fd_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(folder)
    except BadInput as error:
        print(f"loop_fd_post: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(value) for value in results.values()):
        print("loop_fd_post: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
