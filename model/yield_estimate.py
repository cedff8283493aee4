import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import bench, budget, equations
from model import filter as model

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "echolp.limits.toml"
DRAWS = 10  # capacitor draws for each OTA sample
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")

# Figures of the transistor benches that the model estimates, by the model's own name.
MODEL_FIGURES = {
    "step.f0_hz": "f0_hz",
    "step.q": "q",
    "step.dc_gain_db": "dc_gain_db",
    "sine.gain_db": "passband_db",
    "ota.gain_db": "ota_gain_db",
    "settle.t_settle_us": "settle_us",
    "model.dr_db": "dr_db",
}


class YieldError(Exception):
    pass


def rows(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["spec"]


def sample_folders(run, bench_name="model_blocks"):
    """{corner: [folders of its mismatch samples]} from a signoff sim output folder."""
    root = Path(run) / "spec" / bench_name
    if not root.is_dir():
        raise YieldError(f"{root} is missing")
    folders = {}
    for folder in sorted(root.iterdir()):
        match = SAMPLE_FOLDER.match(folder.name)
        if match:
            folders.setdefault(match.group(1), []).append(folder)
    if not folders:
        raise YieldError(f"{root} holds no mismatch sample")
    return folders


def sample_settling(folder, corner, counts, caps):
    """The slower OTA's step prediction in us from the sample's ota_block run (block.log)."""
    block = budget.read_figures(Path(folder) / "block.log", equations.STEP_FIGURES)
    settling = equations.predicted_settling(counts, corner, block, caps=caps, steps=True)
    return max(values[5] for values in settling.values()) * 1e6


def sample_figures(folder, rng, draws=DRAWS):
    """Model figures of one OTA mismatch sample under draws of capacitor mismatch.

    The model's 1%-THD amplitudes come from the run itself, with nominal capacitors, because a unit's
    0.14 % of mismatch moves the loop ratios far less than the OTA's static curve moves the swing.
    """
    params, recorded = bench.recorded(folder)
    area, perimeter = model.kit_capacitance(Path(folder) / "header.spice")
    units = model.read_capacitors(bench.TOP, area, perimeter)
    swing = {"low": recorded["swing_model_v"], "corner": recorded["swing_model_corner_v"]}
    settle_us = sample_settling(folder, params["corner"], units.counts(), units.totals())
    figures = []
    for _ in range(draws):
        result = bench.evaluate(params, caps=units.drawn(rng).totals(), swing=swing)
        result["ota_gain_db"] = min(result["gain1_db"], result["gain2_db"])
        result["settle_us"] = settle_us
        figures.append(result)
    return figures


def judge(row, value):
    return row.get("min", -np.inf) <= value <= row.get("max", np.inf)


def worst(row, values):
    """The value nearest to failing: the least for a lower limit, the greatest for an upper one, and the
    farthest from the middle, in shares of the half range, for both."""
    if "min" in row and "max" in row:
        middle, half = (row["min"] + row["max"]) / 2, (row["max"] - row["min"]) / 2
        return values[np.argmax(np.abs(values - middle) / half)]
    return np.min(values) if "min" in row else np.max(values)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def estimate(run, draws=DRAWS):
    folders = sample_folders(run)
    corners = [corner.name for corner in budget.CORNERS if corner.name in folders]
    missing = [corner.name for corner in budget.CORNERS if corner.name not in folders]
    if missing:
        raise YieldError(f"no mismatch samples at {', '.join(missing)}")
    results = {}
    for index, corner in enumerate(corners):
        rng = np.random.default_rng(budget.SEED + index)
        results[corner] = [figure for folder in folders[corner] for figure in sample_figures(folder, rng, draws)]
    return results, {corner: len(folders[corner]) for corner in corners}


def report(results, samples, run_name, draws=DRAWS):
    corners = list(results)
    table, skipped = [], []
    passing = {corner: np.ones(len(results[corner]), dtype=bool) for corner in corners}
    for row in rows():
        key = MODEL_FIGURES.get(row["figure"])
        if key is None:
            skipped.append(row["name"])
            continue
        where = row.get("corners", corners)
        cells = []
        for corner in corners:
            if corner not in where:
                cells.append("")
                continue
            values = np.array([figure[key] for figure in results[corner]])
            met = np.array([judge(row, value) for value in values])
            if not row.get("stretch"):
                passing[corner] &= met
            cells.append(f"{np.mean(met) * 100:.1f} % (worst {worst(row, values):.4g})")
        table.append([row["name"] + (" (stretch)" if row.get("stretch") else ""), limit_text(row)] + cells)
    overall = ["every binding row above", ""] + [f"{np.mean(passing[corner]) * 100:.1f} %" for corner in corners]
    lines = [
        "Generated by model/yield_estimate.py (`make yield`). Do not edit by hand.", "",
        "# echolp yield estimate through the model", "",
        f"The model bench ran without its filter step ({run_name}) on {samples[corners[0]]} fixed-seed MOS "
        "mismatch samples at each corner, with the drawn OTA extracted. Each sample's static curves, noise and "
        f"block figures then went through the model under {draws} draws of capacitor mismatch, "
        f"{samples[corners[0]] * draws} cases a corner (numpy seed "
        f"{budget.SEED} plus the corner's index), every unit drawn on its own with sigma 1 % / sqrt(area in um2). "
        "Every figure here is a model estimate.", "",
        "| row | limit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    lines += ["| " + " | ".join(cells) + " |" for cells in table + [overall]]
    lines += [
        "", "The 1%-THD amplitude in dr is the smaller of the model's and the OTA stage's, as in the model bench.",
        "", "The settling figure is the step prediction of the error budget (section Incomplete settling) from "
        "each sample's block figures: the charge step, the slew in the step's direction and the two slowest "
        "modes of both OTA loops. It runs short of the settle bench by at most the fraction given there, so "
        "the margin in the settling column is that much too large.",
        "", "Rows that the model does not estimate and that this run did not judge: "
        + ", ".join(skipped) + ". They are held on transistors by the sign-off run.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m model.yield_estimate RUN_FOLDER REPORT.md\n")
        return 2
    try:
        results, samples = estimate(argv[1])
    except (YieldError, bench.BenchError, model.ModelError, budget.BudgetError, equations.EquationError, OSError,
            KeyError) as error:
        sys.stderr.write(f"yield: {error}\n")
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    run_name = f"signoff sim model_blocks in {argv[1]}" + (f" on commit {commit}" if commit else "")
    Path(argv[2]).write_text(report(results, samples, run_name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
