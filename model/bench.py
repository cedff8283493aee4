import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import ringfit
from model import budget, equations
from model import filter as model
from model.measure import MeasureError, excess_factor, level_at_distortion, thd, uniform_record, white_and_flicker

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "echolp.spice"
DECKS = {
    "static": "benches/model/ota_static.sp",
    "sine": "benches/model/ota_sine.sp",
    "block": "benches/blocks/ota_block.sp",
    "step": "benches/model/filter_step.sp",
}
BLOCK_FIGURES = ("gain_db", "gm_us", "islew_ua", "fc_integrator_hz")
SINE_LEVELS_V = np.round(np.arange(0.04, 0.641, 0.04), 3)  # the stage copies, at 1.08 V and at the corner's supply
SINE_START_S = 0.5e-3
SINE_STOP_S = 10.5e-3  # two cycles of 200 Hz
SINE_POINTS = 1024
MODEL_LEVELS_V = np.round(np.arange(0.01, 0.801, 0.01), 3)  # input amplitudes of the model's sine
INCLUDE = re.compile(r"^(\.include\s+)(\S+)(.*)$", re.IGNORECASE)


class BenchError(Exception):
    pass


# SIMULATIONS

def write_deck(name, folder, header, netlist, decks=DECKS):
    """The deck's title, the corner's header and cells, then its body with project paths made absolute."""
    lines = (ROOT / decks[name]).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = f"{match.group(1)}{ROOT / match.group(2)}{match.group(3)}"
        out.append(line)
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def simulate(name, folder, header, netlist, decks=DECKS):
    deck = write_deck(name, folder, header, netlist, decks)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with {result.returncode} on {deck.name}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line) or "simulation(s) aborted" in line or "Simulation interrupted" in line:
            raise BenchError(f"{log}: {line.strip()}")
    return log


# BLOCK FIGURES

def static_curves(folder):
    names = ("v(shift)", "v(aglow)", "v(vag)", "v(o1l)", "v(o2l)", "v(o1c)", "v(o2c)")
    table = ringfit.read_table(Path(folder) / "static.dat", names)
    shift = table["v(shift)"]
    low, corner = table["v(aglow)"], table["v(vag)"]
    return {
        "ota1_low": model.CurveOta(shift, table["v(o1l)"] - low),
        "ota2_low": model.CurveOta(shift, table["v(o2l)"] - low),
        "ota1": model.CurveOta(shift, table["v(o1c)"] - corner),
        "ota2": model.CurveOta(shift, table["v(o2c)"] - corner),
    }


def input_noise(folder):
    table = ringfit.read_table(Path(folder) / "noise.dat", ("frequency", "inoise_spectrum"))
    return table["frequency"], table["inoise_spectrum"]


def sine_swings(folder):
    """Output amplitude at 1 % THD of the OTA stage, at 1.08 V and at the corner's supply."""
    low = [f"v(l{i})" for i in range(1, len(SINE_LEVELS_V) + 1)]
    corner = [f"v(c{i})" for i in range(1, len(SINE_LEVELS_V) + 1)]
    table = ringfit.read_table(Path(folder) / "sine.dat", ["time", "v(aglow)", "v(vag)"] + low + corner)
    swings = {}
    for key, columns, reference in (("low", low, "v(aglow)"), ("corner", corner, "v(vag)")):
        distortions, amplitudes = [], []
        for column in columns:
            record = uniform_record(table["time"], table[column] - table[reference], SINE_START_S, SINE_STOP_S,
                                    SINE_POINTS)
            distortion, amplitude = thd(record, 2)
            distortions.append(distortion)
            amplitudes.append(amplitude)
        level = level_at_distortion(SINE_LEVELS_V, distortions)
        swings[key] = float(np.interp(level, SINE_LEVELS_V, amplitudes))
    return swings


def step_f0(folder, differential=False):
    """f0 of the ring after the input step, from the samples at the end of each p2.

    With differential, the record holds both sides of echolp_fd and the ring is that of their difference.
    """
    instants, period, values = ringfit.sample(ringfit.read_record(Path(folder) / "step.dat", differential))
    jumps = np.diff(values["vin"])
    if len(jumps) == 0 or np.max(np.abs(jumps)) < ringfit.MIN_STEP_V:
        raise BenchError("no input step in step.dat")
    first_after = int(np.argmax(np.abs(jumps))) + 1
    after = values["vout"][first_after:]
    if len(after) < ringfit.MIN_POST_SAMPLES:
        raise BenchError(f"{len(after)} samples after the step, {ringfit.MIN_POST_SAMPLES} needed")
    start = ringfit.prony_pole(after) or ringfit.pole_of(ringfit.START_F0_HZ, ringfit.START_Q, period)
    level, r, theta = ringfit.fit_constant_ring(after, start)
    ringfit.check_pole(r)

    # The filter's DC gain is +1, so an output that settles against the input step has a side swapped.
    if (level - values["vout"][first_after - 1]) * jumps[first_after - 1] <= 0:
        raise BenchError("the output step has the opposite sign to the input step")
    f0, q = ringfit.pole_f0_q(r, theta, period)
    return f0, q


# MODEL

def corner_of(environment, area_f_um2):
    return equations.Corner(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"]),
                            area_f_um2 / (equations.CAP_AREA_FF_UM2 * 1e-15))


def parameters(folder, header, environment):
    """Everything the model takes from the block runs and the netlist at this corner."""
    area, perimeter = model.kit_capacitance(header)
    corner = corner_of(environment, area)
    caps = model.read_capacitors(TOP, area, perimeter)
    totals = caps.totals()
    curves = static_curves(folder)
    block = budget.read_figures(Path(folder) / "block.log", BLOCK_FIGURES)
    settling = equations.predicted_settling(caps.counts(), corner, block, caps=totals)
    freq, density = input_noise(folder)
    white, flicker = white_and_flicker(freq, density)
    return {
        "stage_swing": sine_swings(folder),
        "corner": corner,
        "caps": totals,
        "curves": curves,
        "block": block,
        "settling": settling,
        "white": white,
        "flicker": flicker,
        "gamma": excess_factor(white, block["gm_us"] * 1e-6, equations.kelvin(corner)),
    }


def evaluate(params, caps=None, swing=None):
    """The model's figures at one corner, for the nominal capacitors or a drawn set.

    The 1 %-THD amplitude is the smaller of the model's own, with the static curves in the charge equations,
    and the OTA stage's. The static curves hold only the settled error of each phase, and an OTA with a
    starved cascode distorts in the stage well before its settled error shows it. swing holds the model's
    amplitudes at 1.08 V and at the corner's supply when they are known already.

    For echolp_fd (params["sides"] of 2) the curves, amplitudes and noise are differential, and the
    model's sine levels are doubled.
    """
    caps = params["caps"] if caps is None else caps
    corner, curves = params["corner"], params["curves"]
    sides = params.get("sides", 1)
    levels = MODEL_LEVELS_V * equations.check_sides(sides)
    residual1 = equations.settling_residual(params["settling"]["OTA1"][4], params["settling"]["OTA1"][5])
    residual2 = equations.settling_residual(params["settling"]["OTA2"][4], params["settling"]["OTA2"][5])
    ratios = equations.settled_ratios(equations.ratios_of(caps), residual1, residual2)
    gain1, gain2 = curves["ota1"].gain(), curves["ota2"].gain()
    f0, q = model.pole_pair(ratios, gain1, gain2)
    dc = model.frequency_response(ratios, gain1, gain2, {"vin": 1.0}, 0.0)
    passband = model.frequency_response(ratios, gain1, gain2, {"vin": 1.0}, equations.PASSBAND_HZ)

    freq = model.noise_frequencies()
    spectra = model.noise_spectrum(caps, corner, ratios, gain1, gain2, params["gamma"], params["flicker"], freq,
                                   sides)
    noise = model.output_noise(spectra, freq)

    if swing is None:
        swing = {}
        for key, ota1, ota2 in (("low", curves["ota1_low"], curves["ota2_low"]),
                                ("corner", curves["ota1"], curves["ota2"])):
            distortions, amplitudes = model.passband_distortion(levels, ratios, ota1, ota2)
            level = level_at_distortion(levels, distortions)
            swing[key] = float(np.interp(level, levels, amplitudes))
    stage = params["stage_swing"]
    amplitude = {key: min(swing[key], stage[key]) for key in ("low", "corner")}
    return {
        "f0_hz": f0,
        "q": q,
        "dc_gain_db": 20 * math.log10(abs(dc)),
        "passband_db": 20 * math.log10(abs(passband)),
        "gain1_db": 20 * math.log10(gain1),
        "gain2_db": 20 * math.log10(gain2),
        "residual1": residual1,
        "residual2": residual2,
        "noise": noise,
        "swing_model_v": swing["low"],
        "swing_model_corner_v": swing["corner"],
        "swing_block_v": stage["low"],
        "swing_block_corner_v": stage["corner"],
        "swing_v": amplitude["low"],
        "swing_corner_v": amplitude["corner"],
        "dr_db": equations.dynamic_range_db(amplitude["low"], noise["total"]),
    }


def recorded(folder):
    """parameters() again from a run's model.json and header, without simulating."""
    data = json.loads((Path(folder) / "model.json").read_text())
    corner = equations.Corner(data["corner"], data["temp_c"], data["cap_scale"])
    curves = {name: model.CurveOta(curve["target"], curve["output"]) for name, curve in data["curves"].items()}
    params = {"corner": corner, "caps": data["caps"], "curves": curves, "block": data["block"],
              "settling": {name: tuple(values) for name, values in data["settling"].items()},
              "white": data["white"], "flicker": data["flicker"], "gamma": data["gamma"],
              "stage_swing": data["stage_swing"], "sides": data.get("sides", 1)}
    return params, data["figures"]


def record(params, figures, folder):
    """The parameters and figures of this run, for the datasheet's plots and the yield estimate."""
    curves = params["curves"]
    data = {
        "corner": params["corner"].name,
        "temp_c": params["corner"].temp_c,
        "cap_scale": params["corner"].cap_scale,
        "caps": params["caps"],
        "block": params["block"],
        "white": params["white"],
        "flicker": params["flicker"],
        "gamma": params["gamma"],
        "stage_swing": params["stage_swing"],
        "sides": params.get("sides", 1),
        "settling": {name: list(values) for name, values in params["settling"].items()},
        "curves": {name: {"target": curve.target.tolist(), "output": curve.output.tolist()}
                   for name, curve in curves.items()},
        "figures": {name: value for name, value in figures.items() if name != "noise"},
        "noise": figures["noise"],
    }
    (Path(folder) / "model.json").write_text(json.dumps(data, indent=1))


def environment_of(name):
    """The run's signoff variables, or None after a message when one is missing."""
    try:
        return {variable: os.environ[variable] for variable in
                ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD")}
    except KeyError as error:
        sys.stderr.write(f"{name}: {error.args[0]} is not set; run it as a signoff command bench\n")
        return None


def arguments(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--blocks-only", action="store_true",
                        help="run the OTA blocks and the model, without the filter step")
    return parser.parse_args(argv[1:])


def add_step(figures, step_f0_hz, step_q):
    figures.update({"step_f0_hz": step_f0_hz, "step_q": step_q,
                    "f0_error_pct": (figures["f0_hz"] / step_f0_hz - 1) * 100})


def report(params, figures, block_figures=BLOCK_FIGURES):
    """Every printed figure by name."""
    printed = {name: value for name, value in figures.items() if name != "noise"}
    printed["noise_uv"] = figures["noise"]["total"] * 1e6
    printed["noise_flicker_uv"] = math.hypot(figures["noise"]["OTA1 flicker"], figures["noise"]["OTA2 flicker"]) * 1e6
    printed["gamma"] = params["gamma"]
    printed["flicker_v2"] = params["flicker"]
    printed["white_nv_rthz"] = math.sqrt(params["white"]) * 1e9
    for name in block_figures:
        printed[f"block_{name}"] = params["block"][name]
    for name in model.FILTER_CAPACITORS:
        printed[f"{name}_pf"] = params["caps"][name] * 1e12
    return printed


def emit(name, printed):
    """Prints the figures, or nothing and 1 when one of them is not finite."""
    for figure, value in printed.items():
        if not math.isfinite(value):
            sys.stderr.write(f"{name}: {figure} is not finite\n")
            return 1
    for figure, value in printed.items():
        print(f"{figure} = {value:.6g}")
    return 0


FAILURES = (BenchError, MeasureError, model.ModelError, budget.BudgetError, equations.EquationError, ringfit.FitError,
            OSError)


def main(argv):
    args = arguments(argv, "The filter model at one sign-off corner.")
    environment = environment_of("model")
    if environment is None:
        return 2
    folder, header, netlist = environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    try:
        simulate("static", folder, header, netlist)
        simulate("block", folder, header, netlist)
        simulate("sine", folder, header, netlist)
        params = parameters(folder, header, environment)
        figures = evaluate(params)
        if not args.blocks_only:
            simulate("step", folder, header, netlist)
            add_step(figures, *step_f0(folder))
        record(params, figures, folder)
    except FAILURES as error:
        sys.stderr.write(f"model: {error}\n")
        return 1
    return emit("model", report(params, figures))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
