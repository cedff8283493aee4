import math

import numpy as np

from model.budget import BOLTZMANN


class MeasureError(Exception):
    pass


# TONES

def uniform_record(time, values, start, stop, points):
    """values resampled at points instants from start, a record of stop - start."""
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    instants = start + (stop - start) * np.arange(points) / points
    return np.interp(instants, time, np.asarray(values, dtype=float))


def harmonics(record, cycles, count=9):
    """Amplitudes of the fundamental and its harmonics up to count, from a record of whole cycles.

    A least-squares fit with a constant and a straight line beside the harmonics, because a stage whose
    DC level still drifts over the record would otherwise spread the drift over every harmonic.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 2 * cycles * (count + 1):
        raise MeasureError(f"a record of {record.size} samples cannot hold {count} harmonics of {cycles} cycles")
    phase = 2 * np.pi * cycles * np.arange(len(record)) / len(record)
    columns = [np.ones(len(record)), np.linspace(-0.5, 0.5, len(record))]
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), record, rcond=None)
    return np.hypot(coefficients[2::2], coefficients[3::2])


def thd(record, cycles, count=9):
    """Total harmonic distortion (harmonics 2 to count over the fundamental) and the fundamental."""
    amplitudes = harmonics(record, cycles, count)
    if amplitudes[0] <= 1e-3 * np.max(amplitudes):
        raise MeasureError("the record holds no fundamental")
    return float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]), float(amplitudes[0])


def level_at_distortion(levels, distortions, target=0.01):
    """Level at which the distortion rises through target, interpolated on log distortion.

    levels must increase. The search starts at the least distortion, because at the lowest levels the
    simulator's own error (tens of microvolts of harmonics) can read as a falling distortion. A grid that
    never crosses the target above that point leaves the level undecided.
    """
    levels = np.asarray(levels, dtype=float)
    distortions = np.asarray(distortions, dtype=float)
    if len(levels) < 2 or len(levels) != len(distortions):
        raise MeasureError("levels and distortions must be two or more of equal count")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must increase")
    if not np.all(np.isfinite(distortions)) or np.any(distortions <= 0):
        raise MeasureError("a distortion is not a positive number")
    least = int(np.argmin(distortions))
    if distortions[least] >= target:
        raise MeasureError(f"the distortion is {distortions[least]:.3g} or more at every level")
    above = least + np.nonzero(distortions[least:] >= target)[0]
    if len(above) == 0:
        raise MeasureError(f"the distortion stays under {target:g} up to {levels[-1]:g}")
    upper = above[0]
    lower = upper - 1
    low, high = math.log(distortions[lower]), math.log(distortions[upper])
    fraction = (math.log(target) - low) / (high - low)
    return float(levels[lower] + fraction * (levels[upper] - levels[lower]))


# NOISE

def white_and_flicker(freq, density, low=1.0, high=1e5):
    """Fit of a noise power density to white + flicker / f between low and high.

    density is in V/sqrt(Hz), as ngspice prints it. Returns (white in V^2/Hz, flicker in V^2).
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 4:
        raise MeasureError(f"fewer than four noise points between {low:g} and {high:g} Hz")
    if not np.all(np.isfinite(density[band])) or np.any(density[band] <= 0):
        raise MeasureError("a noise density is not a positive number")
    power = density ** 2

    # Relative error in every point, so the white floor and the 1/f end weigh alike.
    design = np.column_stack([1 / power[band], 1 / (freq[band] * power[band])])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(np.count_nonzero(band)), rcond=None)
    if white <= 0:
        raise MeasureError("the fitted white noise is not positive")
    return float(white), float(max(flicker, 0.0))


def excess_factor(white, gm, kelvin):
    """gamma of an input noise density 4 gamma kT / gm."""
    return white * gm / (4 * BOLTZMANN * kelvin)


def band_power(freq, psd, low, high):
    """Integral of a one-sided power density from low to high (trapezoids)."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 2 or freq[band][0] > low * 1.001 or freq[band][-1] < high * 0.999:
        raise MeasureError(f"the density does not span {low:g} to {high:g} Hz")
    return float(np.trapezoid(psd[band], freq[band]))
