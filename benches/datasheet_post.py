#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ringfit, run_times  # noqa: E402
from model import filter as model_filter  # noqa: E402

SETTLE_BAND_V = 0.2e-3  # 0.1 % of the 200 mV settling step
PD_SETTLE_PERIODS = 4
PD_AVERAGE_PERIODS = 8
RUN_AVERAGE_PERIODS = 8
MIN_INPUT_PERIODS = 8
MIN_INPUT_OFFSET_V = 0.05
MIN_SUPPLY_STEP_V = 0.05
MIN_SUPPLY_SAMPLES = 8
FIT_RESIDUAL_SHARE = 0.1  # of the ring amplitude
FIT_RESIDUAL_FLOOR_V = 10e-6
RECORDS = ("rest", "input", "supply")
CURRENTS = ("i(vdd)", "i(vsup)")
COLUMNS = ("time", "v(clk)", "v(pd)", "v(vin)", "v(vout)", "v(vag)", "v(xdut.rst)", "v(vddf)") + CURRENTS + ("i(vin)",)
DIFFERENTIAL_COLUMNS = ("time", "v(clk)", "v(pd)", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(vag)",
                        "v(xdut.rst)", "v(vddf)") + CURRENTS + ("i(vinp)", "i(vinn)")
INPUT_ARRAY = {False: "cin", True: "cinp"}  # instance names of the input units, x<name>_<n>
UNIT = re.compile(r"^x(\w+?)_\d+\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", re.IGNORECASE)


class DatasheetError(Exception):
    pass


# RECORDS
# ngspice counts the current of a voltage source from its positive node through it to its negative node,
# so a source that delivers current reads negative.

def read_record(path, differential):
    try:
        table = ringfit.read_table(path, DIFFERENTIAL_COLUMNS if differential else COLUMNS)
    except ringfit.FitError as error:
        raise DatasheetError(str(error)) from None
    view = ringfit.differential_view(table) if differential else dict(table)
    view["v(pd)"] = table["v(pd)"]
    view["v(vddf)"] = table["v(vddf)"]
    view["supply"] = -table["i(vdd)"]
    view["pin"] = -table["i(vsup)"]
    if differential:
        view["input"] = -table["i(vinp)"]
        view["input_cm"] = -(table["i(vinp)"] + table["i(vinn)"]) / 2
    else:
        view["input"] = -table["i(vin)"]
    return view


def truncated(view, stop):
    keep = view["time"] < stop
    return {name: values[keep] for name, values in view.items()}


def window_mean(time, values, start, stop):
    """Time average from start to stop, by the trapezoid rule over the simulator's own points."""
    if not (time[0] <= start < stop <= time[-1]):
        raise DatasheetError(f"window {start * 1e6:.1f} to {stop * 1e6:.1f} us is outside the record "
                             f"({time[0] * 1e6:.1f} to {time[-1] * 1e6:.1f} us)")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def power_down_edges(view):
    """The release (first fall of pd) and the return to power-down after it (None if pd stays low)."""
    time, pd = view["time"], view["v(pd)"]
    falls = ringfit.crossings(time, pd, rising=False)
    if len(falls) == 0:
        raise DatasheetError("pd never falls")
    release = float(falls[0])
    rises = ringfit.crossings(time, pd, rising=True)
    rises = rises[rises > release]
    return release, (float(rises[0]) if len(rises) else None)


def clock_period(view):
    try:
        _, period = ringfit.sample_instants(view["time"], view["v(clk)"])
    except ringfit.FitError as error:
        raise DatasheetError(str(error)) from None
    return period


def samples_after_opening(view):
    """Sampling instants after the reset opens, vout about vag there, and the clock period."""
    try:
        instants, period, values = ringfit.sample(view)
    except ringfit.FitError as error:
        raise DatasheetError(str(error)) from None
    return instants, period, values["vout"] - values["vag"]


# POWER-DOWN CURRENT

def power_down_figures(view):
    time = view["time"]
    period = clock_period(view)
    _, asserted = power_down_edges(view)
    if asserted is None:
        raise DatasheetError("pd is never asserted after the release")
    start = asserted + PD_SETTLE_PERIODS * period
    middle = start + PD_AVERAGE_PERIODS / 2 * period
    stop = start + PD_AVERAGE_PERIODS * period
    first = window_mean(time, view["pin"], start, middle)
    second = window_mean(time, view["pin"], middle, stop)
    return {
        "run_idd_ua": 1e6 * window_mean(time, view["supply"], asserted - RUN_AVERAGE_PERIODS * period, asserted),
        "pd_idd_na": 1e9 * window_mean(time, view["supply"], start, stop),
        "pd_pin_na": 1e9 * (first + second) / 2,
        "pd_drift_na": 1e9 * (second - first),
        "pd_from_us": 1e6 * (start - asserted),
        "pd_to_us": 1e6 * (stop - asserted),
    }


# WAKE-UP

def settling_index(amplitude, r, band=SETTLE_BAND_V):
    """First sample from which the envelope amplitude r**n stays inside the band."""
    if not 0 < r < 1:
        raise DatasheetError(f"pole radius {r:.6f} is not inside the unit circle")
    if amplitude <= band:
        return 0
    return math.ceil(math.log(band / amplitude) / math.log(r))


def ring_coefficients(samples, r, theta):
    """Level and the two ring coefficients of a constant and a ring of known poles, with the residual."""
    design = np.column_stack([np.ones(len(samples)), ringfit.damped_columns(len(samples), r, theta)])
    linear, *_ = np.linalg.lstsq(design, samples, rcond=None)
    return linear, samples - design @ linear


def ring_with_poles(samples, r, theta):
    """Level, ring amplitude at the first sample and rms residual for a constant and a ring of known poles."""
    linear, residual = ring_coefficients(samples, r, theta)
    return float(linear[0]), float(math.hypot(linear[1], linear[2])), float(np.sqrt(np.mean(residual ** 2)))


def released_samples(view):
    """The samples from the reset opening until pd is asserted again, with their instants and period."""
    _, asserted = power_down_edges(view)
    if asserted is not None:
        view = truncated(view, asserted)
    instants, period, samples = samples_after_opening(view)
    if len(samples) < ringfit.MIN_POST_SAMPLES:
        raise DatasheetError(f"{len(samples)} samples after the reset opens, {ringfit.MIN_POST_SAMPLES} needed")
    return instants, period, samples


def ring_pole(samples, period):
    """Pole pair of a constant plus one damped cosine, fitted on the samples."""
    start = ringfit.prony_pole(samples) or ringfit.pole_of(ringfit.START_F0_HZ, ringfit.START_Q, period)
    try:
        _, r, theta = ringfit.fit_damped(samples, *start)
        ringfit.check_pole(r)
    except ringfit.FitError as error:
        raise DatasheetError(str(error)) from None
    return r, theta


def wake_pole(view):
    """Pole pair of the ring after the release with the input offset, where the ring is largest."""
    _, period, samples = released_samples(view)
    return (*ring_pole(samples, period), period)


def settled_figures(instants, period, samples, r, theta, origin, name):
    """Time from origin until the fitted ring's envelope stays inside the band about its level."""
    level, amplitude, residual = ring_with_poles(samples, r, theta)
    if residual > max(FIT_RESIDUAL_SHARE * amplitude, FIT_RESIDUAL_FLOOR_V):
        raise DatasheetError(f"{name}: the ring fit leaves {residual * 1e3:.4f} mV rms against a ring of "
                             f"{amplitude * 1e3:.4f} mV")
    settled = instants[0] + settling_index(amplitude, r) * period
    return {
        f"{name}_ms": 1e3 * (settled - origin),
        f"{name}_ring_mv": 1e3 * amplitude,
        f"{name}_level_mv": 1e3 * level,
        f"{name}_residual_mv": 1e3 * residual,
    }


def wake_figures(view, r, theta, name):
    """Time from the release until the ring after the reset opens has settled."""
    release, _ = power_down_edges(view)
    instants, period, samples = released_samples(view)
    return settled_figures(instants, period, samples, r, theta, release, name)


# INPUT SAMPLING

def input_figures(rest, offset_run, differential):
    """Sampled capacitance and equivalent resistance from the input current at two input levels.

    The window holds whole clock periods after the reset opens, the same in both runs. For echolp_fd the
    offset is differential, each side takes half of it, and the capacitance is that of one side.
    """
    period = clock_period(rest)
    opening = max(ringfit.reset_opening(run["time"], run["v(xdut.rst)"]) for run in (rest, offset_run))
    ends = [run["time"][-1] for run in (rest, offset_run)]
    for run in (rest, offset_run):
        _, asserted = power_down_edges(run)
        if asserted is not None:
            ends.append(asserted)
    start = opening + period
    count = math.floor((min(ends) - start) / period)
    if count < MIN_INPUT_PERIODS:
        raise DatasheetError(f"{count} whole periods for the input current, {MIN_INPUT_PERIODS} needed")
    stop = start + count * period
    current = [window_mean(run["time"], run["input"], start, stop) for run in (rest, offset_run)]
    level = [window_mean(run["time"], run["v(vin)"] - run["v(vag)"], start, stop) for run in (rest, offset_run)]
    offset = level[1] - level[0]
    if abs(offset) < MIN_INPUT_OFFSET_V:
        raise DatasheetError(f"input offset between the runs is {offset * 1e3:.2f} mV")
    drawn = current[1] - current[0]
    share = offset / 2 if differential else offset
    capacitance = drawn * period / share
    if capacitance <= 0:
        raise DatasheetError("the input current has the opposite sign to the input offset")
    figures = {
        "cin_pf": 1e12 * capacitance,
        "rin_mohm": 1e-6 * offset / drawn,
        "iin_offset_na": 1e9 * drawn,
        "iin_rest_pa": 1e12 * current[0],
        "iin_periods": float(count),
    }
    if differential:
        figures["iin_cm_pa"] = 1e12 * window_mean(offset_run["time"], offset_run["input_cm"], start, stop)
    return figures


def netlist_capacitance(netlist, name, kit_root=None):
    """Units of the named array in a run's netlist, and their total with the corner's cap_cmim terms."""
    area, perimeter = model_filter.kit_capacitance(netlist, kit_root)
    total, count = 0.0, 0
    for line in Path(netlist).read_text().splitlines():
        match = UNIT.match(line.strip())
        if match and match.group(1).lower() == name:
            width, length = float(match.group(2)), float(match.group(3))
            total += area * width * length + perimeter * 2 * (width + length)
            count += 1
    if count == 0:
        raise DatasheetError(f"{netlist}: no unit of {name}")
    return count, total


# SUPPLY STEP

def supply_figures(rest, stepped, differential):
    """The sampled output of the stepped run less that of the plain run, sample by sample."""
    time = stepped["time"]
    span = time <= rest["time"][-1]
    moved = stepped["v(vddf)"][span] - np.interp(time[span], rest["time"], rest["v(vddf)"])
    step = float(moved[-1])
    if abs(step) < MIN_SUPPLY_STEP_V:
        raise DatasheetError(f"the supply moves by {step * 1e3:.1f} mV between the runs")
    index = int(np.argmax(np.abs(moved) >= abs(step) / 2))
    if index == 0:
        raise DatasheetError("the supply differs between the runs from their start")
    below, above = abs(moved[index - 1]), abs(moved[index])
    step_time = float(time[index - 1] + (abs(step) / 2 - below) / (above - below) * (time[index] - time[index - 1]))

    instants, period = ringfit.sample_instants(rest["time"], rest["v(clk)"])
    end = min(rest["time"][-1], time[-1])
    instants = instants[instants <= end]
    before, after = instants[instants < step_time], instants[instants > step_time]
    if len(after) < MIN_SUPPLY_SAMPLES:
        raise DatasheetError(f"{len(after)} samples after the supply step, {MIN_SUPPLY_SAMPLES} needed")

    def difference(column):
        return np.interp(instants, time, stepped[column]) - np.interp(instants, rest["time"], rest[column])

    outputs = {"diff": difference("v(vout)"), "cm": difference("v(vcm)")} if differential else \
        {"": difference("v(vout)") - difference("v(vag)")}
    figures = {"supply_step_mv": 1e3 * step, "supply_window_ms": 1e3 * (after[-1] - step_time)}
    for label, moved_out in outputs.items():
        prefix = f"supply_{label}_" if label else "supply_"
        later = moved_out[instants > step_time]
        worst = later[np.argmax(np.abs(later))]
        figures[f"{prefix}peak_mv"] = 1e3 * float(worst)
        figures[f"{prefix}end_mv"] = 1e3 * float(later[-1])
        earlier = moved_out[instants < step_time]
        figures[f"{prefix}before_mv"] = 1e3 * float(np.max(np.abs(earlier))) if len(before) else 0.0
    return figures


# CLOCK STOP
# The stop deck feeds the filter from a clock of its own (clkstop), which stays in one level for 1 ms once.

STOP_RECORD = "stop"
STOP_COLUMNS = ("time", "v(clkstop)", "v(pd)", "v(vin)", "v(vout)", "v(vag)", "v(xdut.rst)", "v(xdut.xclk.o4)")
STOP_DIFFERENTIAL_COLUMNS = ("time", "v(clkstop)", "v(pd)", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(vag)",
                             "v(xdut.rst)", "v(xdut.xclk.o4)")
MIN_CLOCK_EDGES = 3


class ClockStop(NamedTuple):
    stop: float  # when the edge after the held level was due
    resume: float  # the edge that ends the held level
    period: float
    high: bool


def read_stop_record(path, differential):
    try:
        table = ringfit.read_table(path, STOP_DIFFERENTIAL_COLUMNS if differential else STOP_COLUMNS)
    except ringfit.FitError as error:
        raise DatasheetError(str(error)) from None
    table["v(clk)"] = table.pop("v(clkstop)")
    view = ringfit.differential_view(table) if differential else dict(table)
    view["v(pd)"] = table["v(pd)"]
    view["latch"] = table["v(xdut.xclk.o4)"]
    return view


def clock_stop(view):
    """The one interval between clock edges that is longer than a period."""
    time, clock = view["time"], view["v(clk)"]
    rises = ringfit.crossings(time, clock, rising=True)
    falls = ringfit.crossings(time, clock, rising=False)
    if min(len(rises), len(falls)) < MIN_CLOCK_EDGES:
        raise DatasheetError(f"fewer than {MIN_CLOCK_EDGES} rising and falling clock edges")
    period = float(np.median(np.diff(rises)))
    edges = np.sort(np.concatenate([rises, falls]))
    gaps = np.nonzero(np.diff(edges) > period)[0]
    if len(gaps) != 1:
        raise DatasheetError(f"the clock stops {len(gaps)} times, once expected")
    last, resume = float(edges[gaps[0]]), float(edges[gaps[0] + 1])
    return ClockStop(last + period / 2, resume, period, bool(np.any(rises == last)))


def signed_peak(values):
    return float(values[np.argmax(np.abs(values))])


def stop_reset_figures(view, stopped):
    """Closings of the reset after its first opening, with its first and last openings."""
    time, reset = view["time"], view["v(xdut.rst)"]
    opens = ringfit.crossings(time, reset, rising=False)
    if len(opens) == 0 or opens[0] > stopped.stop:
        raise DatasheetError("the reset does not open before the clock stops")
    closes = ringfit.crossings(time, reset, rising=True)
    closes = closes[closes > opens[0]]
    held = (time >= stopped.stop) & (time <= stopped.resume)
    refreshed = (time >= stopped.stop - stopped.period) & (time < stopped.stop)
    figures = {
        "stop_reset_closings": float(len(closes)),
        "stop_reset_peak_v": float(np.max(reset[time >= stopped.stop])),
        "stop_latch_start_v": float(np.max(view["latch"][refreshed])),
        "stop_latch_low_v": float(np.min(view["latch"][held])),
    }
    if len(closes):
        if opens[-1] < closes[-1]:
            raise DatasheetError(f"the reset closes {1e3 * (closes[-1] - stopped.stop):.3f} ms after the clock "
                                 "stops and stays closed to the end of the record")
        figures["stop_reset_close_ms"] = 1e3 * (closes[0] - stopped.stop)
        figures["stop_reset_reopen_ms"] = 1e3 * (opens[-1] - stopped.resume)
    return figures, float(opens[0]), float(opens[-1])


def stop_movement(view, stopped, instants, column, name):
    """The last sample before the stop, and the largest excursion from it during the stop and in the
    samples after it."""
    time = view["time"]
    before = instants[instants < stopped.stop]
    if len(before) == 0:
        raise DatasheetError("no sample before the clock stops")
    held = float(np.interp(before[-1], time, column))
    during = (time >= stopped.stop) & (time <= stopped.resume)
    after = instants[instants > stopped.stop]
    return {
        f"{name}_before_mv": 1e3 * held,
        f"{name}_stopped_mv": 1e3 * signed_peak(column[during] - held),
        f"{name}_after_mv": 1e3 * signed_peak(np.interp(after, time, column) - held),
        f"{name}_end_mv": 1e3 * float(np.interp(after[-1], time, column) - held),
    }


def stop_figures(view):
    time = view["time"]
    release, asserted = power_down_edges(view)
    stopped = clock_stop(view)
    if release > stopped.stop or asserted is not None:
        raise DatasheetError("pd must fall before the clock stops and stay low")
    figures = {"stop_ms": 1e3 * (stopped.resume - stopped.stop), "stop_high": float(stopped.high),
               "stop_from_release_ms": 1e3 * (stopped.stop - release)}
    reset_figures, first_opening, last_opening = stop_reset_figures(view, stopped)
    figures.update(reset_figures)

    instants, _ = ringfit.sample_instants(time, view["v(clk)"])
    output = view["v(vout)"] - view["v(vag)"]
    figures.update(stop_movement(view, stopped, instants, output, "stop_out"))
    if "v(vcm)" in view:
        figures.update(stop_movement(view, stopped, instants, view["v(vcm)"], "stop_cm"))

    after = instants[instants > max(stopped.stop, last_opening)]
    before = instants[(instants > first_opening) & (instants < stopped.stop)]
    for kept, words in ((after, "after the clock resumes"), (before, "before the clock stops")):
        if len(kept) < ringfit.MIN_POST_SAMPLES:
            raise DatasheetError(f"{len(kept)} samples {words}, {ringfit.MIN_POST_SAMPLES} needed")
    before_samples, after_samples = np.interp(before, time, output), np.interp(after, time, output)
    r, theta, fitted = stop_pole(before_samples, after_samples, stopped.period)
    f0, q = ringfit.pole_f0_q(r, theta, stopped.period)
    figures.update({"stop_pole_fitted": float(fitted), "stop_f0_hz": f0, "stop_q": q})
    figures.update(settled_figures(after, stopped.period, after_samples, r, theta, stopped.resume, "stop_back"))

    linear, _ = ring_coefficients(before_samples, r, theta)
    figures["stop_prior_ring_mv"] = 1e3 * math.hypot(linear[1], linear[2]) * r ** (len(before) - 1)
    figures["stop_level_shift_mv"] = figures["stop_back_level_mv"] - 1e3 * linear[0]

    # With the reset open throughout, the samples after the stop follow those before it one for one, so the
    # release ring carried on from before the stop is taken out, and what is left is the stop's own ring.
    if not figures["stop_reset_closings"]:
        carried = ringfit.damped_columns(len(before) + len(after), r, theta)[len(before):] @ linear[1:]
        figures.update(settled_figures(after, stopped.period, after_samples - carried, r, theta, stopped.resume,
                                       "stop_own"))
    return figures


def stop_pole(before, after, period):
    """The pole pair fitted on the larger ring, before or after the stop, and whether it was fitted.

    Where neither ring rises above the band the design pole is taken, because the first sample is then
    settled whatever the pole, and a fit on a ring of microvolts does not hold."""
    design = ringfit.pole_of(ringfit.START_F0_HZ, ringfit.START_Q, period)
    rings = [ring_with_poles(samples, *design)[1] for samples in (before, after)]
    if max(rings) <= SETTLE_BAND_V:
        return (*design, False)
    return (*ring_pole(before if rings[0] > rings[1] else after, period), True)


def measure_stop(folder, differential):
    return stop_figures(read_stop_record(Path(folder) / f"{STOP_RECORD}.dat", differential))


# RUN

def measure(folder, differential, kit_root=None):
    folder = Path(folder)
    views = {name: read_record(folder / f"{name}.dat", differential) for name in RECORDS}
    figures = power_down_figures(views["rest"])
    r, theta, period = wake_pole(views["input"])
    f0, q = ringfit.pole_f0_q(r, theta, period)
    figures.update({"wake_f0_hz": f0, "wake_q": q})
    figures.update(wake_figures(views["rest"], r, theta, "wake_vag"))
    figures.update(wake_figures(views["input"], r, theta, "wake_step"))
    figures.update(input_figures(views["rest"], views["input"], differential))
    units, array = netlist_capacitance(folder / "run.sp", INPUT_ARRAY[differential], kit_root)
    figures.update({"cin_units": float(units), "cin_array_pf": 1e12 * array,
                    "cin_ratio": figures["cin_pf"] * 1e-12 / array})
    figures.update(supply_figures(views["rest"], views["supply"], differential))
    return figures


# TABLE

PRODUCTS = ("echolp", "echolp_fd")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE_NAMES = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run_figures(folder):
    """The figures that the post script printed into a run folder's post.log."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise DatasheetError(f"{folder}: no post.log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_NAMES.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{log}: {line.strip()} does not parse") from None
    if not figures:
        raise DatasheetError(f"{log}: no figure")
    return figures


def product_runs(out, product):
    runs = {}
    for corner in CORNERS:
        folder = Path(out) / product / "spec" / "datasheet" / corner
        figures = run_figures(folder)
        try:
            log = run_times.run_log(folder)
            wall = run_times.run_wall_seconds(folder, log)
        except run_times.TimeError as error:
            raise DatasheetError(str(error)) from None
        runs[corner] = (figures, wall)
    return runs


def joined(runs, name, form):
    try:
        return ", ".join(form.format(runs[corner][0][name]) for corner in CORNERS)
    except KeyError:
        raise DatasheetError(f"a run has no figure {name}") from None


ROWS = {
    "echolp": [
        ("supply current in power-down, iref included", "pd_idd_na", "{:.1f}", "nA"),
        ("vdd pin current in power-down, iref excluded", "pd_pin_na", "{:.2f}", "nA"),
        ("wake-up to 0.2 mV, input at vag (fit)", "wake_vag_ms", "{:.2f}", "ms"),
        ("wake-up to 0.2 mV, 100 mV input (fit)", "wake_step_ms", "{:.2f}", "ms"),
        ("ring amplitude after the reset opens, input at vag (fit)", "wake_vag_ring_mv", "{:.3f}", "mV"),
        ("sampled input capacitance", "cin_pf", "{:.3f}", "pF"),
        ("input array in the netlist", "cin_array_pf", "{:.3f}", "pF"),
        ("equivalent input resistance at 16384 Hz", "rin_mohm", "{:.3f}", "MOhm"),
        ("supply step applied", "supply_step_mv", "{:+.0f}", "mV"),
        ("vout movement, peak", "supply_peak_mv", "{:+.3f}", "mV"),
        ("vout movement at the end of the window", "supply_end_mv", "{:+.3f}", "mV"),
    ],
    "echolp_fd": [
        ("supply current in power-down, iref included", "pd_idd_na", "{:.1f}", "nA"),
        ("vdd pin current in power-down, iref excluded", "pd_pin_na", "{:.2f}", "nA"),
        ("wake-up to 0.2 mV, input at vag (fit)", "wake_vag_ms", "{:.2f}", "ms"),
        ("wake-up to 0.2 mV, 100 mV differential input (fit)", "wake_step_ms", "{:.2f}", "ms"),
        ("differential ring amplitude after the reset opens, input at vag (fit)", "wake_vag_ring_mv", "{:.4f}",
         "mV"),
        ("sampled input capacitance, each side", "cin_pf", "{:.3f}", "pF"),
        ("input array in the netlist, each side", "cin_array_pf", "{:.3f}", "pF"),
        ("equivalent differential input resistance at 16384 Hz", "rin_mohm", "{:.3f}", "MOhm"),
        ("supply step applied", "supply_step_mv", "{:+.0f}", "mV"),
        ("differential output movement, peak", "supply_diff_peak_mv", "{:+.3f}", "mV"),
        ("differential output movement at the end of the window", "supply_diff_end_mv", "{:+.3f}", "mV"),
        ("common-mode output movement, peak", "supply_cm_peak_mv", "{:+.3f}", "mV"),
        ("common-mode output movement at the end of the window", "supply_cm_end_mv", "{:+.3f}", "mV"),
    ],
}


def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{root}: no git commit") from None
    return f"{head} with uncommitted changes" if dirty else head


def figures_table(out, commit):
    lines = [
        "# Datasheet figures from transistor runs",
        "",
        f"Run folder {out}, commit {commit}. Every figure comes from `signoff sim` of the datasheet bench "
        "(benches/datasheet) on the filter with the extracted OTA and the other cells from their schematics "
        "with estimated wire loads. Corners are given in the order tt, ss_cold, ss_hot, ff_hot.",
        "",
        "The power-down current is the average over periods 4 to 12 after pd is asserted, with the clock "
        "running. pd is asserted 1.6 ms into the run, about 1.3 ms after the reset opens. The wake-up times "
        "are measured from pd falling and come from a fit of a transistor run: the pole pair is fitted on the "
        "samples between the reset opening and the end of the run with the 100 mV input, the level and ring "
        "amplitude of each release are fitted on the same poles, and the time is that of the first sample "
        "from which the ring's envelope stays within 0.2 mV of the fitted level. The input capacitance comes "
        "from the average input current over whole clock periods with the input at vag and 100 mV above it. "
        "The supply step is applied to the vdd pin alone, with vag, iref and the clock as the frame gives "
        "them, and the output is compared sample by sample with an identical run without it.",
        "",
    ]
    for product in PRODUCTS:
        runs = product_runs(out, product)
        window = joined(runs, "supply_window_ms", "{:.2f}")
        lines += [f"## {product}", "", "| Figure | Value | Unit | From |", "|---|---|---|---|"]
        for words, name, form, unit in ROWS[product]:
            source = "fit of a transistor run, extracted OTA" if name.startswith("wake") else "extracted OTA"
            lines.append(f"| {words} | {joined(runs, name, form)} | {unit} | {source} |")
        walls = ", ".join(f"{runs[corner][1] / 60:.1f}" for corner in CORNERS)
        lines += ["", f"The supply-step window runs {window} ms after the step at the four corners. Each run "
                  f"took {walls} minutes (wall)."]
        lines.append("")
    return "\n".join(lines)


# CLOCK STOP TABLE

STOP_CORNERS = ("tt", "ff_hot")
STOP_LEVELS = (("high", "1.0"), ("low", "0.0"))  # the deck's stophigh
UNCLOSED = ("stop_reset_close_ms", "stop_reset_reopen_ms")  # printed only when the reset closes
OPEN_ONLY = ("stop_own_ms", "stop_own_ring_mv")  # printed only when it stays open
STOP_ROWS = [
    ("clock stops, after pd falls", "stop_from_release_ms", "{:.2f}", "ms"),
    ("reset closings after its first opening", "stop_reset_closings", "{:.0f}", ""),
    ("reset closes, after the clock stops", "stop_reset_close_ms", "{:.3f}", "ms"),
    ("reset opens again, after the clock resumes", "stop_reset_reopen_ms", "{:.3f}", "ms"),
    ("highest rst from the stop on", "stop_reset_peak_v", "{:.4f}", "V"),
    ("output latch o4 at its last refresh", "stop_latch_start_v", "{:.3f}", "V"),
    ("output latch o4, lowest in the stop", "stop_latch_low_v", "{:.3f}", "V"),
    ("output about vag, last sample before the stop", "stop_out_before_mv", "{:+.4f}", "mV"),
    ("output movement during the stop, largest", "stop_out_stopped_mv", "{:+.4f}", "mV"),
    ("output movement in the samples after the stop, largest", "stop_out_after_mv", "{:+.4f}", "mV"),
    ("back within 0.2 mV, after the clock resumes (fit)", "stop_back_ms", "{:.2f}", "ms"),
    ("ring after the stop (fit)", "stop_back_ring_mv", "{:.4f}", "mV"),
    ("the stop's own ring, with the release ring carried on taken out (fit)", "stop_own_ring_mv", "{:.4f}", "mV"),
    ("the stop's own ring within 0.2 mV, after the clock resumes (fit)", "stop_own_ms", "{:.2f}", "ms"),
    ("f0 of the ring (design pole where the ring is inside the band)", "stop_f0_hz", "{:.1f}", "Hz"),
    ("Q of the ring", "stop_q", "{:.2f}", ""),
    ("settled level after the stop less that before", "stop_level_shift_mv", "{:+.4f}", "mV"),
    ("release ring left when the clock stops (fit)", "stop_prior_ring_mv", "{:.4f}", "mV"),
]
STOP_COMMON_ROWS = [
    ("output common mode about vag, last sample before the stop", "stop_cm_before_mv", "{:+.3f}", "mV"),
    ("common-mode movement during the stop, largest", "stop_cm_stopped_mv", "{:+.3f}", "mV"),
    ("common-mode movement in the samples after the stop, largest", "stop_cm_after_mv", "{:+.3f}", "mV"),
    ("common-mode movement at the last sample of the record", "stop_cm_end_mv", "{:+.3f}", "mV"),
]


def stop_runs(out, product):
    """{(level, corner): (figures, wall seconds)} of one product's clock-stop runs."""
    runs = {}
    for level, value in STOP_LEVELS:
        for corner in STOP_CORNERS:
            folder = Path(out) / product / "spec" / "clock_stop" / f"{corner}_stophigh_{value}"
            figures = run_figures(folder)
            if figures.get("stop_high") != float(value):
                raise DatasheetError(f"{folder}: the clock is not stopped {level}")
            try:
                wall = run_times.run_wall_seconds(folder, run_times.run_log(folder))
            except run_times.TimeError as error:
                raise DatasheetError(str(error)) from None
            runs[level, corner] = (figures, wall)
    return runs


def stop_cell(figures, name, form):
    if name in figures:
        text = form.format(figures[name])
        return text.lstrip("-") if float(text) == 0 else text
    if name in UNCLOSED and figures.get("stop_reset_closings") == 0:
        return "stays open"
    if name in OPEN_ONLY and figures.get("stop_reset_closings", 0) > 0:
        return "reset closed"
    raise DatasheetError(f"a clock-stop run has no figure {name}")


def stop_table(out, commit):
    keys = [(level, corner) for level, _ in STOP_LEVELS for corner in STOP_CORNERS]
    lines = [
        "# Clock-stop figures from transistor runs",
        "",
        f"Run folder {out}, commit {commit}. Every figure comes from `signoff sim` of the clock_stop bench "
        "(benches/datasheet) on the filter with the extracted OTA and the other cells from their schematics "
        "with estimated wire loads. The clock stops once for 1 ms in the level named, with the input at vag. "
        "Movements are against the last sample before the stop. The time "
        "back within 0.2 mV is that of the wake-up figures, from a fit of the samples after the stop (after "
        "the reset opens again where it closed) and counted from the edge that resumes the clock.",
        "",
    ]
    for product in PRODUCTS:
        runs = stop_runs(out, product)
        rows = STOP_ROWS + (STOP_COMMON_ROWS if product == "echolp_fd" else [])
        header = " | ".join(f"{corner}, {level}" for level, corner in keys)
        lines += [f"## {product}", "", f"| Figure | {header} | Unit |", "|---" * (len(keys) + 2) + "|"]
        for words, name, form, unit in rows:
            cells = " | ".join(stop_cell(runs[key][0], name, form) for key in keys)
            lines.append(f"| {words} | {cells} | {unit} |")
        walls = ", ".join(f"{runs[key][1] / 60:.1f}" for key in keys)
        lines += ["", f"Each run took {walls} minutes (wall), in the order of the columns.", ""]
    return "\n".join(lines)


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DatasheetError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_post.py")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="figures of one run folder")
    run.add_argument("folder", nargs="?")
    run.add_argument("--differential", action="store_true")
    run.add_argument("--kit", help="folder of cornerCAP.lib and capacitors_mod.lib in place of the run's")
    stop = commands.add_parser("stop", help="figures of one clock-stop run folder")
    stop.add_argument("folder", nargs="?")
    stop.add_argument("--differential", action="store_true")
    stop_tables = commands.add_parser("stop-table", help="markdown table of the clock-stop runs of both products")
    stop_tables.add_argument("out", help="folder holding echolp/ and echolp_fd/ from signoff sim")
    stop_tables.add_argument("markdown")
    table = commands.add_parser("table", help="markdown table of both products at the four corners")
    table.add_argument("out", help="folder holding echolp/ and echolp_fd/ from signoff sim")
    table.add_argument("markdown")
    args = parser.parse_args(argv[1:])

    try:
        if args.command in ("run", "stop"):
            folder = args.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise DatasheetError("no folder given and SIGNOFF_DIR is not set")
            if args.command == "run":
                print_figures(measure(folder, args.differential, args.kit))
            else:
                print_figures(measure_stop(folder, args.differential))
        else:
            tabulate = figures_table if args.command == "table" else stop_table
            text = tabulate(args.out, commit_of(ROOT))
            Path(args.markdown).parent.mkdir(parents=True, exist_ok=True)
            Path(args.markdown).write_text(text + "\n")
    except (DatasheetError, ringfit.FitError, model_filter.ModelError) as error:
        sys.stderr.write(f"datasheet_post: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
