import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from scipy import signal

from benches import ringfit
from model import budget, equations
from model import filter as model
from model.bench import recorded

FIGURE_IN = (6.4, 4.0)
DPI = 100
METADATA = {"Software": None}
GAIN_LOW_HZ = 10.0
GAIN_HIGH_HZ = equations.FCLK_HZ / 2
GAIN_POINTS = 2000
NOISE_SOURCES_SHOWN = 4
CELL_NAMES = {"ota": "OTA"}


class PlotError(Exception):
    pass


# RUN FOLDER

def run_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def required(path):
    if not path.is_file():
        raise PlotError(f"no {path}")
    return path


def netlist_source(folder):
    """'schematic', 'extracted layout' or 'schematic with extracted OTA', from a run's cells.spice."""
    cells = budget.netlists(folder)
    extracted = [CELL_NAMES.get(name, name) for name, kind in cells.items() if kind == "extracted"]
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return "extracted layout"
    return "schematic with extracted " + " and ".join(extracted)


def bench_figures(folder, names):
    """Figures printed by a bench's deck (run.log) or its post script (post.log), the latter winning."""
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise PlotError(f"no run.log or post.log in {folder}")
    found = {}
    for log in logs:
        found.update(budget.printed_figures(log, names))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{folder}: no {', '.join(missing)} printed")
    return found


def step_run(run, corner):
    """The step record, its fitted f0 and q, and the netlist it ran on.

    The step bench's own run is taken when it is in the folder. Otherwise the model bench's shorter
    step stands in, with the fit that the model bench recorded.
    """
    step = run_folder(run, "step", corner)
    if step.is_dir():
        figures = bench_figures(step, ("f0_hz", "q"))
        return required(step / "step.dat"), figures["f0_hz"], figures["q"], netlist_source(step)
    folder = run_folder(run, "model", corner)
    _, figures = model_record(folder)
    missing = [name for name in ("step_f0_hz", "step_q") if name not in figures]
    if missing:
        raise PlotError(f"no {step} and {folder / 'model.json'} holds no {', '.join(missing)}")
    return required(folder / "step.dat"), figures["step_f0_hz"], figures["step_q"], netlist_source(folder)


def model_record(folder):
    path = required(folder / "model.json")
    try:
        return recorded(folder)
    except KeyError as error:
        raise PlotError(f"{path} has no entry {error}") from error
    except ValueError as error:
        raise PlotError(f"{path} does not parse: {error}") from error


def model_run(run, corner):
    folder = run_folder(run, "model", corner)
    params, figures = model_record(folder)
    if params["corner"].name != corner:
        raise PlotError(f"{folder / 'model.json'} is at {params['corner'].name}, not {corner}")
    missing = [name for name in ("ota1", "ota2") if name not in params["curves"]]
    if missing:
        raise PlotError(f"{folder / 'model.json'} has no curve {', '.join(missing)}")
    params["gain1"] = params["curves"]["ota1"].gain()
    params["gain2"] = params["curves"]["ota2"].gain()
    return params, figures


# PLOTTING

def new_axes():
    figure, axes = plt.subplots(figsize=FIGURE_IN, dpi=DPI)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)


def ideal_step(drive, start):
    """vout - vag of the ideal filter (budget units, infinite OTA gain) from a level of start."""
    ratios = equations.ratios_of(budget.UNITS)
    num, den = equations.vin_transfer(ratios["k"], ratios["b"], ratios["e"], ratios["b_in"])
    num = np.trim_zeros(np.asarray(num, dtype=float), "f")
    lag = len(den) - len(num)
    return start + signal.lfilter(np.concatenate([np.zeros(lag), num]), den, drive - drive[0])


def step_plot(run, corner, differential=False):
    path, _, _, source = step_run(run, corner)
    instants, _, values = ringfit.sample(ringfit.read_record(path, differential))
    drive = values["vin"] - values["vag"]
    output = values["vout"] - values["vag"]
    jumps = np.abs(np.diff(drive))
    if len(jumps) == 0 or np.max(jumps) < ringfit.MIN_STEP_V:
        raise PlotError(f"{path}: no input step")
    jump = int(np.argmax(jumps))
    ideal = ideal_step(drive, output[0])
    step_mv = 1e3 * (np.mean(drive[jump + 1:]) - np.mean(drive[:jump + 1]))

    figure, axes = new_axes()
    time_ms = instants * 1e3
    axes.plot(time_ms, ideal * 1e3, color="tab:gray", linewidth=1.2, label="ideal z-domain response")
    axes.plot(time_ms, output * 1e3, "o", color="tab:blue", markersize=3.5, label="transistor samples")
    axes.set_xlabel("Time (ms)")
    if differential:
        axes.set_ylabel("voutp - voutn at the end of p2 (mV)")
        axes.set_title(f"Differential step of {step_mv:.0f} mV at {corner}, {source}")
        axes.legend(loc="upper left", frameon=False)
    else:
        axes.set_ylabel("vout - vag at the end of p2 (mV)")
        axes.set_title(f"Step of {step_mv:.0f} mV at {corner}, {source}")
    axes.legend(loc="lower right", frameon=False)
    return ("fd_step.png" if differential else "step.png"), figure


def release_plot(run, corner):
    """Output common mode of echolp_fd at the end of each p2 after the power-down release, from both
    starting charges of the control nodes."""
    figure, axes = new_axes()
    sources, sampled = set(), []
    for start, label, color in ((0, "control nodes started at vss", "tab:blue"),
                                (1, "control nodes started at vdd", "tab:red")):
        folder = run_folder(run, "release", f"{corner}_cmstart_{start}")
        table = ringfit.read_record(required(folder / "release.dat"), differential=True)
        instants, _ = ringfit.sample_instants(table["time"], table["v(clk)"])
        common = np.interp(instants, table["time"], table["v(vcm)"])
        axes.plot(table["time"] * 1e3, table["v(vcm)"] * 1e3, color=color, linewidth=0.6, alpha=0.6)
        axes.plot(instants * 1e3, common * 1e3, "o", color=color, markersize=3, label=f"{label}, samples")
        sampled.extend(common)
        sources.add(netlist_source(folder))
    # The supply ramp moves the common mode by some 100 mV in the first microsecond, so the axis is set by
    # the samples and the continuous traces are clipped to it.
    low, high = 1e3 * min(sampled), 1e3 * max(sampled)
    axes.set_ylim(low - 0.5 * (high - low) - 1, high + 0.5 * (high - low) + 1)
    opening = ringfit.reset_opening(table["time"], table["v(xdut.rst)"])
    axes.axvline(opening * 1e3, color="0.5", linewidth=0.8, linestyle="--", label="reset opens")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("(voutp + voutn)/2 - vag at the end of p2 (mV)")
    axes.set_title(f"Output common mode after the release at {corner}, {' and '.join(sorted(sources))}",
                   fontsize="medium")
    axes.legend(loc="best", frameon=False, fontsize="small")
    return "fd_release.png", figure


def gain_plot(run, corner, differential=False):
    params, figures = model_run(run, corner)
    sine = run_folder(run, "sine", corner)
    sine_gain_db = bench_figures(sine, ("gain_db",))["gain_db"]
    sine_source = netlist_source(sine)
    _, step_f0_hz, step_q, step_source = step_run(run, corner)

    ratios = equations.ratios_of(params["caps"])
    freq = np.union1d(np.geomspace(GAIN_LOW_HZ, GAIN_HIGH_HZ, GAIN_POINTS), [figures["f0_hz"]])
    response = model.frequency_response(ratios, params["gain1"], params["gain2"], {"vin": 1.0}, freq)

    figure, axes = new_axes()
    axes.semilogx(freq, 20 * np.log10(np.abs(response)), color="tab:gray", linewidth=1.2, label="model")
    sine_point, = axes.plot([equations.PASSBAND_HZ], [sine_gain_db], "s", color="tab:blue", markersize=6,
                            label="transistors, sine bench")
    step_point, = axes.plot([step_f0_hz], [20 * math.log10(step_q)], "o", color="tab:red", markersize=6,
                            label="transistors, step fit")
    axes.set_xlim(GAIN_LOW_HZ, GAIN_HIGH_HZ)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    name = "Differential gain" if differential else "Gain"
    if sine_source == step_source:
        axes.set_title(f"{name} at {corner}, model and {sine_source}")
    else:
        axes.set_title(f"{name} at {corner}, model and transistor benches")
        sine_point.set_label(f"{sine_point.get_label()} ({sine_source})")
        step_point.set_label(f"{step_point.get_label()} ({step_source})")
    axes.legend(loc="lower left", frameon=False)
    return ("fd_gain.png" if differential else "gain.png"), figure


def noise_plot(run, corner, differential=False):
    params, _ = model_run(run, corner)
    if params["sides"] != (2 if differential else 1):
        raise PlotError(f"{run_folder(run, 'model', corner) / 'model.json'} is a model of "
                        f"{params['sides']} sides, not of {'echolp_fd' if differential else 'echolp'}")
    ratios = equations.ratios_of(params["caps"])
    freq = model.noise_frequencies()
    spectra = model.noise_spectrum(params["caps"], params["corner"], ratios, params["gain1"], params["gain2"],
                                   params["gamma"], params["flicker"], freq, params["sides"])
    rms = model.output_noise(spectra, freq)
    total = sum(spectra.values())

    # The flicker sources are small in rms but set the total below about 100 Hz, so every source that
    # leads at some frequency is drawn as well as the largest ones.
    names = list(spectra)
    ranked = sorted(names, key=lambda name: rms[name], reverse=True)
    leading = {names[index] for index in np.unique(np.argmax([spectra[name] for name in names], axis=0))}
    shown = [name for name in ranked if name in ranked[:NOISE_SOURCES_SHOWN] or name in leading]

    figure, axes = new_axes()
    axes.loglog(freq, np.sqrt(total) * 1e9, color="black", linewidth=1.4,
                label=f"total, {rms['total'] * 1e6:.0f} uV rms")
    for name in shown:
        axes.loglog(freq, np.sqrt(spectra[name]) * 1e9, linewidth=0.9, label=f"{name}, {rms[name] * 1e6:.0f} uV rms")
    axes.set_xlim(model.NOISE_LOW_HZ, model.NOISE_HIGH_HZ)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel((r"Differential output" if differential else r"Output") + r" noise density (nV/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title(f"Output noise at {corner}, model estimate from .noise plus kT/C", fontsize="medium")
    axes.legend(loc="lower left", frameon=False, fontsize="small",
                title=f"rms from {model.NOISE_LOW_HZ:g} Hz to {model.NOISE_HIGH_HZ:g} Hz", title_fontsize="small")
    return ("fd_noise.png" if differential else "noise.png"), figure


PLOTS = (step_plot, gain_plot, noise_plot)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots",
                                     description="The datasheet's plots from a signoff sim output folder.")
    parser.add_argument("run", help="signoff sim output folder, holding spec/BENCH/CORNER")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--differential", action="store_true", help="the plots of echolp_fd")
    args = parser.parse_args(argv[1:])

    # Every figure is drawn before any is written, so a missing input leaves no partial set behind.
    try:
        if args.differential:
            drawn = [step_plot(args.run, args.corner, True), gain_plot(args.run, args.corner, True),
                     noise_plot(args.run, args.corner, True), release_plot(args.run, args.corner)]
        else:
            drawn = [plot(args.run, args.corner) for plot in PLOTS]
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, figure in drawn:
            save(figure, out / name)
            print(f"plots: {out / name}")
    except (PlotError, ringfit.FitError, budget.BudgetError, equations.EquationError, model.ModelError,
            OSError) as error:
        print(f"plots: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
