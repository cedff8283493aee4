#!/usr/bin/env python3
"""OTA gain at the bias point and loop phase margins from the ota bench's AC runs; with --differential,
also the common-mode margins and the held operating point of the fully differential bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

CONFIGS = ("p1", "p2", "rstp1", "rstp2")
STAGES = (1, 2)
GAIN_HZ = 1.0


class BadInput(Exception):
    pass


def read_complex(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): frequency, then re and im of each vector."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput(f"{path}: no data")
    names = lines[0].split()
    if names[0] != "frequency" or (len(names) - 1) % 2:
        raise BadInput(f"{path}: header is not frequency and complex pairs")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BadInput(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BadInput(f"{path}: ragged rows")
    columns = {"frequency": rows[:, 0]}
    for index in range(1, len(names), 2):
        columns[names[index]] = rows[:, index] + 1j * rows[:, index + 1]
    return columns


def column(data, name, path):
    if name not in data:
        raise BadInput(f"{path}: no column {name}")
    return data[name]


def loop_gain(voltage_run, current_run, stage, paths):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    probe = f"i(vpr{stage})"
    out_v = column(voltage_run, f"v(o{stage})", paths[0])
    returned = -out_v / (out_v + 1.0)
    into_network = -column(current_run, probe, paths[1])
    into_ota = 1.0 + column(current_run, probe, paths[1])
    ratio = into_ota / into_network
    return (returned * ratio - 1.0) / (returned + ratio + 2.0)


def phase_margin(frequency, gain):
    """180 degrees plus the loop's phase where its magnitude first falls through 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise BadInput("loop gain is below 1 at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise BadInput("loop gain is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if not len(below):
        raise BadInput("loop gain never falls to 1")
    upper = below[0]
    lower = upper - 1
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    weight = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    crossing_phase = phase[lower] + weight * (phase[upper] - phase[lower])
    crossing = np.exp(np.log(frequency[lower]) + weight * (np.log(frequency[upper]) - np.log(frequency[lower])))
    return 180.0 + crossing_phase, crossing


def ota_gain(voltage_run, stage, path):
    """Output over differential input of the OTA, inverting input at the summing node."""
    frequency = voltage_run["frequency"]
    index = int(np.argmin(np.abs(np.log(frequency / GAIN_HZ))))
    if abs(np.log(frequency[index] / GAIN_HZ)) > 0.05:
        raise BadInput(f"{path}: no point near {GAIN_HZ} Hz")
    differential = column(voltage_run, "v(vag)", path)[index] - column(voltage_run, f"v(x{stage})", path)[index]
    if differential == 0:
        raise BadInput(f"{path}: no differential input")
    return 20.0 * np.log10(abs(column(voltage_run, f"v(o{stage})", path)[index] / differential))


def probe_runs(folder, stem):
    """The voltage and current injection runs of one probe, STEM_v.dat and STEM_i.dat, on one frequency grid."""
    paths = [Path(folder, f"{stem}_{run}.dat") for run in ("v", "i")]
    voltage_run, current_run = (read_complex(path) for path in paths)
    if not np.allclose(voltage_run["frequency"], current_run["frequency"]):
        raise BadInput(f"{paths[0]} and {paths[1]} have different frequencies")
    return voltage_run, current_run, paths


def figures(folder):
    results = {}
    for config in CONFIGS:
        for stage in STAGES:
            voltage_run, current_run, paths = probe_runs(folder, f"ota_{config}_{stage}")
            gain = loop_gain(voltage_run, current_run, stage, paths)
            margin, crossing = phase_margin(voltage_run["frequency"], gain)
            results[f"pm_{config}_{stage}_deg"] = margin
            results[f"ugf_{config}_{stage}_khz"] = crossing / 1e3
            results[f"gain_{config}_{stage}_db"] = ota_gain(voltage_run, stage, paths[0])
    results["gain_db"] = min(value for name, value in results.items() if re.fullmatch(r"gain_\w+_db", name))
    results["pm_deg"] = min(value for name, value in results.items() if re.fullmatch(r"pm_\w+_deg", name))
    return results


# FULLY DIFFERENTIAL BENCH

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


def differential_figures(folder):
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
                voltage_run, current_run, paths = probe_runs(folder, f"ota_{config}_{stage}_{mode}")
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
    differential = "--differential" in argv[1:]
    argv = [argv[0]] + [word for word in argv[1:] if word != "--differential"]
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = differential_figures(folder) if differential else figures(folder)
    except BadInput as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(value) for value in results.values()):
        print("loop_post: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
