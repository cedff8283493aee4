import sys
from pathlib import Path

import numpy as np

from benches import ringfit
from model import bench, budget, equations
from model import filter as model
from model.measure import excess_factor, level_at_distortion, thd, uniform_record, white_and_flicker

ROOT = bench.ROOT
TOP = ROOT / "cells" / "echolp_fd.spice"
DECKS = {
    "static": "benches/model/ota_fd_static.sp",
    "sine": "benches/model/ota_fd_sine.sp",
    "block": "benches/blocks/ota_fd_block.sp",
    "step": "benches/model/filter_fd_step.sp",
}
BLOCK_FIGURES = bench.BLOCK_FIGURES  # ota_fd_block prints them under the names of ota_block
SIDES = 2
SINE_LEVELS_V = np.round(2 * bench.SINE_LEVELS_V, 3)  # differential, the stage copies at each supply
SINE_START_S = 0.5e-3
SINE_STOP_S = 5.5e-3  # one cycle of 200 Hz
SINE_CYCLES = 1
SINE_POINTS = 1024
STATIC_CURVES = {"ota1_low": "o1l", "ota2_low": "o2l", "ota1": "o1c", "ota2": "o2c"}
STATIC_REFERENCE = {"ota1_low": "v(aglow)", "ota2_low": "v(aglow)", "ota1": "v(vag)", "ota2": "v(vag)"}
CM_SPAN_V = 0.4  # differential outputs over which the common mode is checked
CM_LIMIT_V = 0.02


# BLOCK FIGURES

def differential_curve(target, outp, outn, reference, name):
    """The static curve of the differential output, once its common mode is seen to be held."""
    output = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    common = (np.asarray(outp, dtype=float) + np.asarray(outn, dtype=float)) / 2 - reference
    centre = np.abs(output) <= CM_SPAN_V
    if not np.any(centre):
        raise bench.BenchError(f"{name}: no differential output within {CM_SPAN_V:g} V of zero")
    worst = float(np.max(np.abs(common[centre])))
    if worst > CM_LIMIT_V:
        raise bench.BenchError(f"{name}: output common mode {worst * 1e3:.1f} mV from vag, "
                               f"more than {CM_LIMIT_V * 1e3:g} mV")
    return model.CurveOta(target, output), worst


def static_curves(folder):
    """Differential static curve of each OTA at 1.08 V and at the corner's supply, and the largest output
    common-mode error over their middle."""
    names = ["v(shift)", "v(aglow)", "v(vag)"]
    names += [f"v({prefix}{side})" for prefix in STATIC_CURVES.values() for side in model.SIDES]
    table = ringfit.read_table(Path(folder) / "static.dat", names)
    curves, common = {}, 0.0
    for key, prefix in STATIC_CURVES.items():
        curves[key], worst = differential_curve(table["v(shift)"], table[f"v({prefix}p)"], table[f"v({prefix}n)"],
                                                table[STATIC_REFERENCE[key]], key)
        common = max(common, worst)
    return curves, common


def sine_swings(folder):
    """Differential output amplitude at 1 % THD of the OTA stage, at 1.08 V and at the corner's supply."""
    count = len(SINE_LEVELS_V)
    columns = {key: [(f"v({prefix}{index}p)", f"v({prefix}{index}n)") for index in range(1, count + 1)]
               for key, prefix in (("low", "l"), ("corner", "c"))}
    names = ["time"] + [name for pairs in columns.values() for pair in pairs for name in pair]
    table = ringfit.read_table(Path(folder) / "sine.dat", names)
    swings = {}
    for key, pairs in columns.items():
        distortions, amplitudes = [], []
        for positive, negative in pairs:
            record = uniform_record(table["time"], table[positive] - table[negative], SINE_START_S, SINE_STOP_S,
                                    SINE_POINTS)
            distortion, amplitude = thd(record, SINE_CYCLES)
            distortions.append(distortion)
            amplitudes.append(amplitude)
        level = level_at_distortion(SINE_LEVELS_V, distortions)
        swings[key] = float(np.interp(level, SINE_LEVELS_V, amplitudes))
    return swings


# MODEL

def parameters(folder, header, netlist, environment):
    """Everything the model takes from the block runs and the netlists at this corner."""
    area, perimeter = model.kit_capacitance(header)
    corner = bench.corner_of(environment, area)
    caps = model.read_differential_capacitors(TOP, netlist, area, perimeter)
    totals = caps.totals()
    curves, common = static_curves(folder)
    block = budget.read_figures(Path(folder) / "block.log", BLOCK_FIGURES)
    settling = equations.predicted_settling(caps.counts(), corner, block, caps=totals)
    freq, density = bench.input_noise(folder)
    white, flicker = white_and_flicker(freq, density)
    return {
        "sides": SIDES,
        "stage_swing": sine_swings(folder),
        "corner": corner,
        "caps": totals,
        "curves": curves,
        "static_cm_mv": common * 1e3,
        "block": block,
        "settling": settling,
        "white": white,
        "flicker": flicker,
        "gamma": excess_factor(white, block["gm_us"] * 1e-6, equations.kelvin(corner)),
    }


def main(argv):
    args = bench.arguments(argv, "The model of echolp_fd at one sign-off corner.")
    environment = bench.environment_of("model_fd")
    if environment is None:
        return 2
    folder, header, netlist = environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    try:
        bench.simulate("static", folder, header, netlist, DECKS)
        bench.simulate("block", folder, header, netlist, DECKS)
        bench.simulate("sine", folder, header, netlist, DECKS)
        params = parameters(folder, header, netlist, environment)
        figures = bench.evaluate(params)
        if not args.blocks_only:
            bench.simulate("step", folder, header, netlist, DECKS)
            bench.add_step(figures, *bench.step_f0(folder, differential=True))
        bench.record(params, figures, folder)
    except bench.FAILURES as error:
        sys.stderr.write(f"model_fd: {error}\n")
        return 1
    printed = bench.report(params, figures, BLOCK_FIGURES)
    printed["static_cm_mv"] = params["static_cm_mv"]
    return bench.emit("model_fd", printed)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
