#!/usr/bin/env python3
import math
import os
import sys

import numpy as np
from scipy import optimize

SAMPLE_LEAD_S = 200e-9  # before the rising clk edge, the end of p2
MIN_STEP_V = 0.01
MIN_POST_SAMPLES = 20
MIN_PRE_SAMPLES = 8
START_F0_HZ = 1440.0
START_Q = 19.2
MIN_RELEASE_SAMPLES = 8
COLUMNS = ("time", "v(clk)", "v(vin)", "v(vout)", "v(vag)", "v(xdut.rst)")
DIFFERENTIAL_COLUMNS = ("time", "v(clk)", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(vag)", "v(xdut.rst)")


class FitError(Exception):
    pass


# READING

def read_table(path, names):
    """Named columns of a wrdata file with a header row."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    lines = [fields for fields in lines if fields]
    if not lines:
        raise FitError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise FitError(f"{path} has no column {', '.join(missing)}")
    if len(lines) < 2:
        raise FitError(f"{path} has no data")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FitError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path} line {number} does not parse")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    table = {name: data[:, header.index(name.lower())] for name in names}
    if np.any(np.diff(table[names[0]]) < 0):
        raise FitError(f"{path}: {names[0]} does not increase")
    return table


def differential_view(table):
    """The differences of a fully differential record as vin and vout about a vag of zero.

    The output common mode against vag is kept as v(vcm).
    """
    zero = np.zeros_like(table["time"])
    return {
        "time": table["time"],
        "v(clk)": table["v(clk)"],
        "v(vin)": table["v(vinp)"] - table["v(vinn)"],
        "v(vout)": table["v(voutp)"] - table["v(voutn)"],
        "v(vag)": zero,
        "v(xdut.rst)": table["v(xdut.rst)"],
        "v(vcm)": (table["v(voutp)"] + table["v(voutn)"]) / 2 - table["v(vag)"],
    }


# EDGES AND SAMPLES

def midpoint(values):
    return (np.min(values) + np.max(values)) / 2


def crossings(time, values, rising=True):
    """Interpolated times where values cross their midpoint."""
    level = midpoint(values)
    if np.max(values) - np.min(values) <= 0:
        return np.array([])
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_instants(time, clock, lead=SAMPLE_LEAD_S):
    """Sampling instants before each rising clk edge, and the clock period."""
    edges = crossings(time, clock, rising=True)
    if len(edges) < 3:
        raise FitError("fewer than three rising clk edges")
    period = float(np.mean(np.diff(edges)))
    instants = edges - lead
    return instants[instants >= time[0]], period


def reset_opening(time, reset):
    falls = crossings(time, reset, rising=False)
    if len(falls) == 0:
        raise FitError("v(xdut.rst) never falls")
    return falls[-1]


def reset_figures(time, reset):
    """How many times the reset crosses its midpoint from its first fall on, which is once for a counter
    that opens it once and never again, and the time of its last fall from the start of the record.

    A record that starts from zero (uic) sees the reset rise as the supply comes up; that rise comes before
    the first fall and is not counted."""
    falls = crossings(time, reset, rising=False)
    if len(falls) == 0:
        raise FitError("v(xdut.rst) never falls")
    rises = crossings(time, reset, rising=True)
    rises = rises[rises > falls[0]]
    return {"reset_edges": float(len(falls) + len(rises)), "reset_open_us": 1e6 * float(falls[-1])}


def sample(table):
    """vin, vout and vag at the end of each p2 after the reset opens."""
    time = table["time"]
    instants, period = sample_instants(time, table["v(clk)"])
    instants = instants[instants > reset_opening(time, table["v(xdut.rst)"])]
    if len(instants) == 0:
        raise FitError("no clock edge after the reset opens")
    values = {name: np.interp(instants, time, table[f"v({name})"]) for name in ("vin", "vout", "vag")}
    return instants, period, values


# FITTING

def pole_f0_q(r, theta, period):
    s = complex(math.log(r), theta) / period
    return abs(s) / (2 * math.pi), abs(s) / (2 * abs(s.real))


def pole_of(f0, q, period):
    omega = 2 * math.pi * f0
    s = complex(-omega / (2 * q), omega * math.sqrt(1 - 1 / (4 * q * q)))
    z = np.exp(s * period)
    return abs(z), float(np.angle(z))


def prony_pole(samples):
    """Linear-prediction pole of a constant plus one damped cosine."""
    steps = np.diff(samples)
    if len(steps) < 4:
        return None
    history = np.column_stack([steps[1:-1], steps[:-2]])
    (first, second), *_ = np.linalg.lstsq(history, steps[2:], rcond=None)
    roots = np.roots([1.0, -first, -second])
    root = roots[np.argmax(roots.imag)]
    if root.imag <= 0 or not 0 < abs(root) < 1:
        return None
    return abs(root), float(np.angle(root))


def damped_columns(count, r, theta):
    n = np.arange(count)
    decay = r ** n
    return np.column_stack([decay * np.cos(theta * n), decay * np.sin(theta * n)])


def fit_damped(samples, r, theta, fixed=None):
    """Least-squares fit of samples to fixed columns plus one damped cosine.

    fixed holds the columns with free amplitudes but no free shape (the
    constant first). Returns the linear coefficients, r and theta.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    fixed = np.ones((count, 1)) if fixed is None else fixed

    def design(r_value, theta_value):
        return np.column_stack([fixed, damped_columns(count, r_value, theta_value)])

    linear, *_ = np.linalg.lstsq(design(r, theta), samples, rcond=None)
    scale = max(np.ptp(samples), 1e-6)

    def residual(params):
        return (design(params[-2], params[-1]) @ params[:-2] - samples) / scale

    result = optimize.least_squares(residual, np.concatenate([linear, [r, theta]]),
                                    method="lm", xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not result.success:
        raise FitError(f"damped cosine fit did not converge: {result.message}")
    return result.x[:-2], float(result.x[-2]), float(result.x[-1])


def fit_constant_ring(samples, start):
    """Constant plus one damped cosine from a starting pole. Returns (constant, r, theta)."""
    linear, r, theta = fit_damped(samples, *start)
    return float(linear[0]), r, theta


def constant_with_poles(samples, r, theta):
    """Linear fit of a constant plus a damped cosine of known poles."""
    design = np.column_stack([np.ones(len(samples)), damped_columns(len(samples), r, theta)])
    linear, *_ = np.linalg.lstsq(design, samples, rcond=None)
    return float(linear[0])


def sinusoid_columns(count, omega, offset=0):
    n = np.arange(count) + offset
    return np.column_stack([np.ones(count), np.cos(omega * n), np.sin(omega * n)])


def fit_sinusoid(samples):
    """Constant plus sinusoid with free frequency. Returns (amplitude, omega per sample)."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    padded = 16 * count

    # A record may hold little more than one cycle of the tone, so the start comes from an
    # unwindowed spectrum above half a cycle per record, where a window would smear it to DC.
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples), padded))
    lowest = 8
    if len(spectrum) <= lowest + 1 or np.max(spectrum[lowest:]) <= 0:
        raise FitError("no tone in the sampled vin")
    omega = 2 * np.pi * (lowest + np.argmax(spectrum[lowest:])) / padded
    linear, *_ = np.linalg.lstsq(sinusoid_columns(count, omega), samples, rcond=None)
    scale = max(np.ptp(samples), 1e-6)

    def residual(params):
        return (sinusoid_columns(count, params[3]) @ params[:3] - samples) / scale

    result = optimize.least_squares(residual, np.concatenate([linear, [omega]]),
                                    method="lm", xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not result.success:
        raise FitError(f"sinusoid fit did not converge: {result.message}")
    return math.hypot(result.x[1], result.x[2]), float(result.x[3])


def release_excursion(vout, vag):
    return float(np.max(np.abs(vout - vag)))


def check_pole(r):
    if not 0 < r < 1:
        raise FitError(f"fitted pole radius {r:.6f} is not inside the unit circle")


# MODES

def step_figures(instants, period, values):
    vin, vout, vag = values["vin"], values["vout"], values["vag"]
    jumps = np.abs(np.diff(vin))
    if len(jumps) == 0 or np.max(jumps) < MIN_STEP_V:
        raise FitError(f"no input step of at least {MIN_STEP_V * 1000:.0f} mV")
    first_after = int(np.argmax(jumps)) + 1
    if first_after < MIN_PRE_SAMPLES:
        raise FitError(f"{first_after} samples before the step, {MIN_PRE_SAMPLES} needed")
    if len(vin) - first_after < MIN_POST_SAMPLES:
        raise FitError(f"{len(vin) - first_after} samples after the step, {MIN_POST_SAMPLES} needed")

    after = vout[first_after:]
    start = prony_pole(after) or pole_of(START_F0_HZ, START_Q, period)
    level_after, r, theta = fit_constant_ring(after, start)
    check_pole(r)
    level_before = constant_with_poles(vout[:first_after], r, theta)

    input_step = np.mean(vin[first_after:]) - np.mean(vin[:first_after])
    gain = (level_after - level_before) / input_step
    if gain <= 0:
        raise FitError("the output step has the opposite sign to the input step")
    f0, q = pole_f0_q(r, theta, period)
    return {
        "f0_hz": f0,
        "q": q,
        "dc_gain_db": 20 * math.log10(gain),
        "offset_mv": 1000 * (level_before - np.mean(vag)),
        "release_mv": 1000 * release_excursion(vout[:first_after], vag[:first_after]),
    }


def offset_figures(instants, period, values):
    vout, vag = values["vout"], values["vag"]
    if len(vout) < MIN_POST_SAMPLES:
        raise FitError(f"{len(vout)} samples after the reset opens, {MIN_POST_SAMPLES} needed")
    level, _, _ = fit_constant_ring(vout, pole_of(START_F0_HZ, START_Q, period))
    return {
        "offset_mv": 1000 * (level - np.mean(vag)),
        "release_mv": 1000 * release_excursion(vout, vag),
        # About the fitted settled output rather than vag: the part of the excursion that opening the
        # reset causes, without the run's own offset.
        "release_settled_mv": 1000 * release_excursion(vout, level),
    }


def sine_figures(instants, period, values):
    vin, vout = values["vin"], values["vout"]
    if len(vout) < MIN_POST_SAMPLES:
        raise FitError(f"{len(vout)} samples after the reset opens, {MIN_POST_SAMPLES} needed")
    input_amplitude, omega = fit_sinusoid(vin)
    r, theta = pole_of(START_F0_HZ, START_Q, period)
    linear, r, theta = fit_damped(vout, r, theta, fixed=sinusoid_columns(len(vout), omega))
    check_pole(r)
    ring_f0, _ = pole_f0_q(r, theta, period)
    return {
        "gain_db": 20 * math.log10(math.hypot(linear[1], linear[2]) / input_amplitude),
        "freq_hz": omega / (2 * math.pi * period),
        "ring_f0_hz": ring_f0,
    }


def release_figures(instants, period, values):
    vout, vag = values["vout"], values["vag"]
    if len(vout) < MIN_RELEASE_SAMPLES:
        raise FitError(f"{len(vout)} samples after the reset opens, {MIN_RELEASE_SAMPLES} needed")
    return {"release_mv": 1000 * release_excursion(vout, vag)}


def common_mode_figures(table):
    """Output common mode against vag when the reset opens, and its largest excursion after."""
    time = table["time"]
    opening = reset_opening(time, table["v(xdut.rst)"])
    instants, _ = sample_instants(time, table["v(clk)"])
    instants = instants[instants > opening]
    common = table["v(vcm)"]
    return {
        "cm_open_mv": 1000 * float(np.interp(opening, time, common)),
        "cm_max_mv": 1000 * float(np.max(np.abs(np.interp(instants, time, common)))),
    }


MODES = {"step": step_figures, "offset": offset_figures, "sine": sine_figures, "release": release_figures}


def read_record(path, differential=False):
    """A bench's waveforms as vin, vout and vag columns; a fully differential record as its differences."""
    if differential:
        return differential_view(read_table(path, DIFFERENTIAL_COLUMNS))
    return read_table(path, COLUMNS)


def measure(mode, path, differential=False):
    table = read_record(path, differential)
    figures = MODES[mode](*sample(table))
    if mode == "step":
        figures.update(reset_figures(table["time"], table["v(xdut.rst)"]))
    if differential:
        figures.update(common_mode_figures(table))
    return figures


def main(argv):
    differential = "--differential" in argv[1:]
    argv = [argv[0]] + [word for word in argv[1:] if word != "--differential"]
    if len(argv) not in (2, 3) or argv[1] not in MODES:
        sys.stderr.write("usage: ringfit.py step|offset|sine|release [--differential] [FILE]\n")
        return 2
    mode = argv[1]
    if len(argv) == 3:
        path = argv[2]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{mode}.dat")
    else:
        sys.stderr.write("ringfit: no FILE given and SIGNOFF_DIR is not set\n")
        return 2
    try:
        figures = measure(mode, path, differential)
    except FitError as error:
        sys.stderr.write(f"ringfit {mode}: {error}\n")
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.stderr.write(f"ringfit {mode}: {name} is not finite\n")
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
