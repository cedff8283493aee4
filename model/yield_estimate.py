import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import bench, bench_fd, budget, equations
from model import filter as model

BENCH = "model_blocks"
DRAWS = 10  # capacitor draws for each OTA sample
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
RECORD_TOLERANCE = 1e-9  # relative, between the netlist's capacitors and those the run recorded


@dataclass(frozen=True)
class Product:
    name: str
    top: Path  # top netlist with the unit arrays
    ota: str  # cell whose netlist the samples simulated
    sides: int

    @property
    def config(self):
        return f"signoff/{self.name}.toml"

    @property
    def limits(self):
        return bench.ROOT / "signoff" / f"{self.name}.limits.toml"


PRODUCTS = (
    Product("echolp", bench.TOP, "ota", 1),
    Product("echolp_fd", bench_fd.TOP, "ota_fd", bench_fd.SIDES),
)

# Figures of the transistor benches that the model estimates, by the model's own name. The rows of
# echolp_fd name the same figures, which its model gives differential.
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


FAILURES = (YieldError, bench.BenchError, model.ModelError, budget.BudgetError, equations.EquationError, OSError,
            KeyError, ValueError)


# RUN FOLDERS

def rows(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["spec"]


def sample_folders(run, samples):
    """{corner: folders of samples 1 to samples} of a signoff sim output folder, for every sign-off corner.

    A sample folder that is missing, doubled or out of range fails, as does anything else in the bench's
    folder, so that a stopped or mixed run is never estimated on what it left behind.
    """
    root = Path(run) / "spec" / BENCH
    if not root.is_dir():
        raise YieldError(f"{root} is missing")
    corners = {corner.name for corner in budget.CORNERS}
    found = {}
    for folder in root.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if not (match and match.group(1) in corners and folder.is_dir()):
            raise YieldError(f"{folder} is not a mismatch sample at a sign-off corner")
        found.setdefault(match.group(1), {})[int(match.group(2))] = folder
    folders = {}
    for corner in budget.CORNERS:
        numbers = found.get(corner.name, {})
        expected = set(range(1, samples + 1))
        if set(numbers) != expected:
            missing = sorted(expected - set(numbers))
            extra = sorted(set(numbers) - expected)
            raise YieldError(f"{root}: {corner.name} lacks samples {missing} or holds others {extra}")
        folders[corner.name] = [numbers[number] for number in sorted(numbers)]
    return folders


def nominal_folders(run):
    """{corner: folder} of a signoff sim output folder without mismatch, for every sign-off corner."""
    root = Path(run) / "spec" / BENCH
    if not root.is_dir():
        raise YieldError(f"{root} is missing")
    corners = [corner.name for corner in budget.CORNERS]
    for folder in root.iterdir():
        if folder.name not in corners or not folder.is_dir():
            raise YieldError(f"{folder} is not the nominal run of a sign-off corner")
    missing = [corner for corner in corners if not (root / corner).is_dir()]
    if missing:
        raise YieldError(f"{root}: no nominal run at {', '.join(missing)}")
    return {corner: root / corner for corner in corners}


def ota_netlist(product, folders):
    """The netlist of the product's OTA that every run simulated, in words."""
    sources = {budget.netlists(folder).get(product.ota) for corner in folders.values() for folder in corner}
    if len(sources) != 1 or None in sources:
        raise YieldError(f"the runs of {product.name} did not all simulate one netlist of {product.ota}")
    return f"the extracted {product.ota}" if sources.pop() == "extracted" else f"the schematic of {product.ota}"


# ONE SAMPLE

def sample_capacitors(product, folder, recorded_caps):
    """Every unit of the product's arrays at the sample's corner, read from its netlists (echolp_fd's v1
    load from cmfb in the run's cells), and checked against the totals that the run recorded."""
    area, perimeter = model.kit_capacitance(Path(folder) / "header.spice")
    if product.sides == 2:
        units = model.read_differential_capacitors(product.top, Path(folder) / "cells.spice", area, perimeter)
    else:
        units = model.read_capacitors(product.top, area, perimeter)
    totals = units.totals()
    for name, value in totals.items():
        if not math.isclose(value, recorded_caps[name], rel_tol=RECORD_TOLERANCE, abs_tol=0):
            raise YieldError(f"{name} of {product.top.name} is {value:.6g} F, the run recorded "
                             f"{recorded_caps[name]:.6g} F")
    return units


def run_record(product, folder, corner):
    """The parameters and figures that a run of the product at corner recorded, and its units."""
    params, recorded = bench.recorded(folder)
    if params["sides"] != product.sides:
        raise YieldError(f"a run with sides = {params['sides']}, and {product.name} has {product.sides}")
    if params["corner"].name != corner:
        raise YieldError(f"a run at {params['corner'].name}, not at {corner}")
    return params, recorded, sample_capacitors(product, folder, params["caps"])


def corner_parasitic(product, folder, corner):
    """The summing nodes' parasitic in F from the block figures of a corner's nominal run (block.log)."""
    params, _, units = run_record(product, folder, corner)
    block = budget.read_figures(Path(folder) / "block.log", equations.STEP_FIGURES)
    return equations.block_parasitic(units.counts(), params["corner"], block, product.sides)


def sample_settling(folder, corner, counts, caps, parasitic, sides=1):
    """The slower OTA's step prediction in us from the sample's ota_block or ota_fd_block run (block.log),
    with the summing nodes' parasitic of the corner's nominal run."""
    block = budget.read_figures(Path(folder) / "block.log", equations.STEP_FIGURES)
    settling = equations.predicted_settling(counts, corner, block, caps=caps, sides=sides, steps=True,
                                            parasitic=parasitic)
    return max(values[5] for values in settling.values()) * 1e6


def sample_figures(product, folder, corner, parasitic, rng, draws=DRAWS):
    """Model figures of one OTA mismatch sample under draws of capacitor mismatch.

    The model's 1%-THD amplitudes come from the run itself, with nominal capacitors, because a unit's
    0.14 % of mismatch moves the loop ratios far less than the OTA's static curve moves the swing.
    """
    params, recorded, units = run_record(product, folder, corner)
    swing = {"low": recorded["swing_model_v"], "corner": recorded["swing_model_corner_v"]}
    settle_us = sample_settling(folder, params["corner"], units.counts(), units.totals(), parasitic, product.sides)
    figures = []
    for _ in range(draws):
        result = bench.evaluate(params, caps=units.drawn(rng).totals(), swing=swing)
        result["ota_gain_db"] = min(result["gain1_db"], result["gain2_db"])
        result["settle_us"] = settle_us
        figures.append(result)
    return figures


def in_folder(folder, action, *args):
    try:
        return action(*args)
    except KeyError as error:
        raise YieldError(f"{folder}: no {error.args[0]} in the run's record") from error
    except FAILURES as error:
        raise YieldError(f"{folder}: {error}") from error


def estimate(product, run, nominal, samples, draws=DRAWS):
    """{corner: figures of every case} in the order of the sign-off corners, {corner: summing nodes'
    parasitic in F} and the OTA's netlist."""
    folders = sample_folders(run, samples)
    nominals = nominal_folders(nominal)
    results, parasitics = {}, {}
    for index, corner in enumerate(budget.CORNERS):
        rng = np.random.default_rng(budget.SEED + index)
        folder = nominals[corner.name]
        parasitics[corner.name] = in_folder(folder, corner_parasitic, product, folder, corner.name)
        results[corner.name] = []
        for folder in folders[corner.name]:
            results[corner.name] += in_folder(folder, sample_figures, product, folder, corner.name,
                                              parasitics[corner.name], rng, draws)
    every = {corner: folders[corner] + [nominals[corner]] for corner in folders}
    return results, parasitics, ota_netlist(product, every)


# JUDGEMENT

def judge(row, value):
    return row.get("min", -np.inf) <= value <= row.get("max", np.inf)


def worst(row, values):
    """The value nearest to failing: the least for a lower limit, the greatest for an upper one, and the
    farthest from the middle, in shares of the half range, for both."""
    values = np.asarray(values, dtype=float)
    if "min" in row and "max" in row:
        middle, half = (row["min"] + row["max"]) / 2, (row["max"] - row["min"]) / 2
        return values[np.argmax(np.abs(values - middle) / half)]
    return np.min(values) if "min" in row else np.max(values)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def table(limit_rows, results):
    """Table lines of the rows that the model estimates, each cell the share met and the worst value, and
    the names of the rows it does not estimate."""
    corners = list(results)
    lines, skipped = [], []
    passing = {corner: np.ones(len(results[corner]), dtype=bool) for corner in corners}
    for row in limit_rows:
        key = MODEL_FIGURES.get(row["figure"])
        if key is None:
            skipped.append(row["name"])
            continue
        cells = []
        for corner in corners:
            if corner not in row.get("corners", corners):
                cells.append("")
                continue
            values = np.array([figure[key] for figure in results[corner]], dtype=float)
            if not np.all(np.isfinite(values)):
                raise YieldError(f"{row['name']} is not finite in every case at {corner}")
            met = np.array([judge(row, value) for value in values])
            if not row.get("stretch"):
                passing[corner] &= met
            cells.append(f"{np.mean(met) * 100:.1f} % (worst {worst(row, values):.4g})")
        lines.append([row["name"] + (" (stretch)" if row.get("stretch") else ""), limit_text(row)] + cells)
    lines.append(["every binding row above", ""] + [f"{np.mean(passing[corner]) * 100:.1f} %" for corner in corners])
    header = ["| row | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    return header + ["| " + " | ".join(cells) + " |" for cells in lines], skipped


# REPORT

def section(product, results, parasitics, samples, run_names, netlist, draws=DRAWS):
    lines, skipped = table(rows(product.limits), results)
    cases = samples * draws
    parasitic_text = ", ".join(f"{value * 1e12:.3f} pF at {corner}" for corner, value in parasitics.items())
    return [
        f"## {product.name}", "",
        f"The model bench of {product.name} ran without its filter step ({run_names[0]}) on {samples} fixed-seed "
        f"MOS mismatch samples at each corner, with {netlist}, {cases} cases a corner. Its run without mismatch "
        f"({run_names[1]}) gave the summing nodes' parasitic: {parasitic_text}. Every row is judged against "
        f"the locked limits of {product.name}.", "",
    ] + lines + [
        "", f"Rows of {product.name} that the model does not estimate and that this run did not judge: "
        + ", ".join(skipped) + ". They are held on transistors by the sign-off run.", ""]


def report(sections, draws=DRAWS):
    """The whole document from the lines of each product's section."""
    lines = [
        "Generated by model/yield_estimate.py (`make yield`). Do not edit by hand.", "",
        "# Yield estimate through the model", "",
        "Each product's model bench ran its OTA blocks (static curves, noise, block figures and the 200 Hz "
        "stage sine) on fixed-seed MOS mismatch samples at each sign-off corner. Each sample's figures then "
        f"went through the model under {draws} draws of capacitor mismatch (numpy seed {budget.SEED} plus the "
        "corner's index), every unit of every array drawn on its own with sigma 1 % / sqrt(area in um2). In "
        "echolp_fd the units of both sides are drawn, the model takes the mean side, and every figure is "
        "differential. Every figure here is a model estimate.", "",
        "A cell gives the share of cases that meet the row and the worst value among them: the least for a "
        "lower limit, the greatest for an upper one, and for a range the value farthest from its middle "
        "relative to its half width.", "",
        "The 1%-THD amplitude in dr is the smaller of the model's and the OTA stage's, as in the model bench.", "",
        "The settling column is the per-step prediction from each sample's block figures: the charge step, the "
        "slew in the step's direction and the two slowest modes of both OTA loops. The summing nodes' parasitic "
        "is taken from each corner's nominal run, because it belongs to the netlist and layout at that corner, "
        "and a mismatch sample's gm at 1 Hz does not follow its transconductance at the bench crossover, which "
        "would be read as capacitance. The error budget (section "
        "Incomplete settling) found that prediction at 0.80 to 0.95 of the settle bench at every corner for "
        "both products, so the settle bench would read 1.05 to 1.25 times the values shown.", "",
    ]
    for section_lines in sections:
        lines += section_lines
    return "\n".join(lines)


def commit_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=bench.ROOT).stdout.strip()
    return f" on commit {commit}" if commit else ""


def arguments(argv):
    parser = argparse.ArgumentParser(description="Yield estimate of echolp and echolp_fd through the model.")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples a corner in each run")
    parser.add_argument("--draws", type=int, default=DRAWS, help="capacitor draws for each sample")
    for product in PRODUCTS:
        parser.add_argument(product.name, help=f"signoff sim output folder of {product.config} {BENCH}")
        parser.add_argument(f"{product.name}_nominal", help="the same with --samples 0")
    parser.add_argument("report", help="document to write")
    args = parser.parse_args(argv[1:])
    if args.samples < 1 or args.draws < 1:
        parser.error("--samples and --draws must be 1 or more")
    return args


def main(argv):
    args = arguments(argv)
    commit = commit_name()
    sections = []
    try:
        for product in PRODUCTS:
            run, nominal = getattr(args, product.name), getattr(args, f"{product.name}_nominal")
            results, parasitics, netlist = estimate(product, run, nominal, args.samples, args.draws)
            run_names = [f"`signoff sim {product.config} {BENCH}` in {folder}{commit}" for folder in (run, nominal)]
            sections.append(section(product, results, parasitics, args.samples, run_names, netlist, args.draws))
    except FAILURES as error:
        sys.stderr.write(f"yield: {error}\n")
        return 1
    Path(args.report).write_text(report(sections, args.draws))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
