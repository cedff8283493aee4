import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ringfit  # noqa: E402

PERIOD = 1 / 16384
VDD = 1.2
VAG = VDD / 2
EDGE = 20e-9
RELEASE = 20e-6
STEP_TIME = RELEASE + 16.25 * PERIOD
RESET_OPEN = 4.25 * PERIOD + 0.1e-6  # four counted periods after the release
SETTLE = 2e-6  # vout moves at the start of p2
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9}

# A tenth of each row's limits
F0_REL = 0.003
Q_REL = 0.01
GAIN_DB = 0.025
OFFSET_MV = 1.0
F0_MIN, F0_MAX = 1396.8, 1483.2


def stop_time(deck):
    """The stop time of the deck's transient."""
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "tran":
            number, unit = re.fullmatch(r"([0-9.]+)([a-z]?)", words[2].lower()).groups()
            return float(number) * SCALE.get(unit, 1.0)
    raise AssertionError(f"{deck} has no tran line")


STEP_STOP = stop_time("step.sp")
OFFSET_STOP = stop_time("offset.sp")


# BENCH RECORDS

def lowpass(drive, f0, q, gain):
    """Sampled two-pole response of the filter, one period late, with the given DC gain."""
    r, theta = ringfit.pole_of(f0, q, PERIOD)
    first, second = -2 * r * math.cos(theta), r * r
    out = np.zeros(len(drive))
    for n in range(1, len(drive)):
        out[n] = -first * out[n - 1] - (second * out[n - 2] if n > 1 else 0.0)
        out[n] += gain * (1 + first + second) * drive[n - 1]
    return out


def write_record(path, stop, step=0.0, f0=1440.0, q=19.2, gain=1.0, offset=0.0, release=0.003, phase=0.3,
                 drift=0.0, noise=0.0, seed=5):
    """clk, vin, vout, vag and the reset up to stop, vout held through p1 and moving in p2."""
    rises = np.arange(int(stop / PERIOD) + 2) * PERIOD + PERIOD / 4
    instants = rises + EDGE / 2 - 200e-9
    falls = rises - PERIOD / 2
    grid = np.arange(0, stop, PERIOD / 16)
    time = np.unique(np.concatenate([grid, rises, rises + EDGE, falls, falls + EDGE, falls + SETTLE, instants,
                                     [STEP_TIME, STEP_TIME + 1e-6, RESET_OPEN, RESET_OPEN + EDGE, stop]]))
    time = time[(time >= 0) & (time <= stop)]

    within = np.mod(time - PERIOD / 4, PERIOD)
    clk = np.interp(within, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0, VDD, VDD, 0, 0])
    clk[time < PERIOD / 4] = 0.0

    def vin(t):
        return VAG + step * np.clip((t - STEP_TIME) / 1e-6, 0, 1)

    after = instants > RESET_OPEN
    count = int(np.sum(after))
    n = np.arange(count)
    r, theta = ringfit.pole_of(f0, q, PERIOD)
    samples = np.full(len(instants), offset)
    samples[after] = (offset + lowpass(vin(instants[after]) - VAG, f0, q, gain)
                      + release * r ** n * np.cos(theta * n + phase)
                      + drift * (instants[after] - RESET_OPEN)
                      + noise * np.random.default_rng(seed).standard_normal(count))
    knots = np.ravel(np.column_stack([falls + EDGE, falls + SETTLE]))
    levels = np.ravel(np.column_stack([np.concatenate([[samples[0]], samples[:-1]]), samples]))
    vout = VAG + np.interp(time, knots, levels)
    reset = np.interp(time, [0, RESET_OPEN, RESET_OPEN + EDGE, stop + 1], [VDD, VDD, 0, 0])

    columns = {"time": time, "v(clk)": clk, "v(vin)": vin(time), "v(vout)": vout,
               "v(vag)": np.full_like(time, VAG), "v(xdut.rst)": reset}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")
    return ringfit.sample(ringfit.read_table(path, ringfit.COLUMNS))


# STEP WINDOW

def test_step_window_leaves_the_samples_the_fit_needs(tmp_path):
    instants, _, values = write_record(tmp_path / "step.dat", STEP_STOP, step=0.1)
    after = int(np.sum(instants > STEP_TIME))
    assert ringfit.MIN_POST_SAMPLES <= after <= ringfit.MIN_POST_SAMPLES + 4
    assert len(instants) - after >= ringfit.MIN_PRE_SAMPLES


@pytest.mark.parametrize("f0, q, gain, offset, drift, noise", [
    (1440.0, 19.2, 1.0, 0.0025, 0.0, 20e-6),
    (1440.0, 19.2, 1.0, 0.0025, 0.2, 0.0),
    (1396.8, 17.28, 1.0, -0.004, 0.1, 20e-6),
    (1483.2, 21.12, 0.985, 0.001, -0.1, 20e-6),
    (1396.8, 21.12, 1.01, 0.006, 0.0, 50e-6),
])
def test_step_window_keeps_a_tenth_of_the_limits(tmp_path, f0, q, gain, offset, drift, noise):
    path = tmp_path / "step.dat"
    write_record(path, STEP_STOP, step=0.1, f0=f0, q=q, gain=gain, offset=offset, drift=drift, noise=noise)
    result = ringfit.measure("step", path)
    assert result["f0_hz"] == pytest.approx(f0, rel=F0_REL)
    assert result["q"] == pytest.approx(q, rel=Q_REL)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=GAIN_DB)
    assert result["offset_mv"] == pytest.approx(1000 * offset, abs=OFFSET_MV)


@pytest.mark.parametrize("phase", [0.0, 1.6, math.pi, 4.7])
def test_step_window_with_a_large_release_ring(tmp_path, phase):
    path = tmp_path / "step.dat"
    write_record(path, STEP_STOP, step=0.1, release=0.008, phase=phase, noise=20e-6)
    result = ringfit.measure("step", path)
    assert result["f0_hz"] == pytest.approx(1440.0, rel=F0_REL)
    assert result["q"] == pytest.approx(19.2, rel=Q_REL)
    assert abs(result["dc_gain_db"]) < GAIN_DB


@pytest.mark.parametrize("f0", [720.0, 2880.0])
def test_step_window_catches_a_factor_of_two_in_f0(tmp_path, f0):
    path = tmp_path / "step.dat"
    write_record(path, STEP_STOP, step=0.1, f0=f0, noise=20e-6)
    result = ringfit.measure("step", path)
    assert result["f0_hz"] == pytest.approx(f0, rel=F0_REL)
    assert not F0_MIN <= result["f0_hz"] <= F0_MAX


# OFFSET WINDOW

def test_offset_window_leaves_the_samples_the_fit_needs(tmp_path):
    instants, _, _ = write_record(tmp_path / "offset.dat", OFFSET_STOP)
    assert ringfit.MIN_POST_SAMPLES <= len(instants) <= ringfit.MIN_POST_SAMPLES + 4


@pytest.mark.parametrize("offset, release, phase, drift, noise", [
    (-0.0031, 0.003, 0.3, 0.0, 20e-6),
    (0.0085, 0.008, 2.0, 0.0, 20e-6),
    (0.0012, 0.001, 4.0, 0.1, 0.0),
    (-0.006, 0.005, 5.5, -0.1, 50e-6),
])
def test_offset_window_keeps_a_tenth_of_the_limit(tmp_path, offset, release, phase, drift, noise):
    path = tmp_path / "offset.dat"
    write_record(path, OFFSET_STOP, offset=offset, release=release, phase=phase, drift=drift, noise=noise)
    result = ringfit.measure("offset", path)
    assert result["offset_mv"] == pytest.approx(1000 * offset, abs=OFFSET_MV)


@pytest.mark.parametrize("deck, stop", [("fd/step.sp", STEP_STOP), ("fd/offset.sp", OFFSET_STOP)])
def test_differential_decks_take_the_same_windows(deck, stop):
    assert stop_time(deck) == pytest.approx(stop)
