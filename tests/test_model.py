import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ringfit  # noqa: E402
from model import bench, budget, equations, measure, filter as model_filter  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = CASES / "model_kit"
PERIOD = 1 / equations.FCLK_HZ
UNIT_FF = 49 * 1.5 + 28 * 0.040  # 7 um x 7 um at 1.5 fF/um2 and 0.040 fF/um


# HELPERS

def ratios_for(f0, q, k=0.5):
    b, e = equations.solve_ratios(f0, q, k)
    return {"k": k, "b": b, "b_in": b, "e": e}


def linear_ota(gain):
    target = np.linspace(-0.6, 0.6, 25)
    return model_filter.CurveOta(target, target * gain / (1 + gain))


def tanh_ota(limit, gain):
    error = 2.0 * np.sinh(np.linspace(-6, 6, 2401)) / math.sinh(6)
    output = limit * np.tanh(gain * error / limit)
    return model_filter.CurveOta(output + error, output)


def tone(points, cycles, amplitude, harmonics, offset=0.6):
    phase = 2 * np.pi * cycles * np.arange(points) / points
    record = offset + amplitude * np.sin(phase)
    for order, (size, shift) in harmonics.items():
        record += size * np.sin(order * phase + shift)
    return record


def ring_pole(samples):
    steps = np.diff(samples)
    history = np.column_stack([steps[1:-1], steps[:-2]])
    (first, second), *_ = np.linalg.lstsq(history, steps[2:], rcond=None)
    roots = np.roots([1.0, -first, -second])
    return roots[np.argmax(roots.imag)]


def write_table(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack([columns[n] for n in names])]
    path.write_text("\n".join(lines) + "\n")
    return path


def place(folder, case, name):
    shutil.copy(CASES / case, folder / name)
    return folder


# SIMULATION OUTPUT

SINE_LOW = (0.9, 0.002)  # stage gain, THD at 0.15 V
SINE_CORNER = (0.95, 0.001)


def sine_levels():
    """Stage levels at 1.08 V and at the corner's supply, which may be one list."""
    return bench.SINE_LEVELS_V, getattr(bench, "SINE_LEVELS_CORNER_V", bench.SINE_LEVELS_V)


def sine_columns(stop=bench.SINE_STOP_S):
    time = np.arange(0, stop + 1e-9, 2e-6)
    columns = {"time": time, "v(aglow)": np.full(len(time), 0.54), "v(vag)": np.full(len(time), 0.6)}
    low, corner = sine_levels()
    for prefix, levels, reference, (gain, start) in (("l", low, 0.54, SINE_LOW), ("c", corner, 0.6, SINE_CORNER)):
        for index, level in enumerate(levels, start=1):
            amplitude = gain * level
            third = amplitude * start * math.exp((level - 0.15) / 0.1)
            phase = 2 * np.pi * 200 * time
            columns[f"v({prefix}{index})"] = reference - amplitude * np.sin(phase) - third * np.sin(3 * phase)
    return columns


def step_columns(periods=40, step_period=8, f0=1440.0, q=19.2, level=0.1, opening=2):
    ramp = 50e-9
    edges = np.arange(1, periods + 1) * PERIOD
    critical = [edges - ramp / 2, edges + ramp / 2, edges - 200e-9]
    time = np.unique(np.concatenate([np.arange(0, periods * PERIOD, PERIOD / 16)] + critical))
    time = time[time <= (periods - 0.25) * PERIOD]
    within = np.mod(time, PERIOD)
    clk = np.interp(within, [0, ramp / 2, PERIOD / 2 - ramp / 2, PERIOD / 2 + ramp / 2, PERIOD - ramp / 2, PERIOD],
                    [0.6, 1.2, 1.2, 0, 0, 0.6])

    # held vout ring
    r, theta = ringfit.pole_of(f0, q, PERIOD)
    count = np.arange(periods) - step_period
    held = np.where(count >= 0, 0.6 + level * (1 - r ** count * np.cos(theta * count + 0.4) / math.cos(0.4)), 0.6)
    moves = (np.arange(periods) + 0.5) * PERIOD
    knots = np.column_stack([moves, moves + 1e-6]).ravel()
    vout = np.interp(time, knots, np.column_stack([np.concatenate([[0.6], held[:-1]]), held]).ravel())
    jump = (step_period + 0.25) * PERIOD
    vin = np.interp(time, [jump, jump + 1e-6], [0.6, 0.6 + level])
    reset = np.interp(time, [(opening + 0.25) * PERIOD, (opening + 0.25) * PERIOD + 1e-6], [1.2, 0])
    return {"time": time, "v(clk)": clk, "v(vin)": vin, "v(vout)": vout, "v(vag)": np.full(len(time), 0.6),
            "v(xdut.rst)": reset}


def garble(path, old, new):
    text = path.read_text()
    index = text.index("\n", len(text) // 2) + 1
    path.write_text(text[:index] + text[index:].replace(old, new, 1))


# TONES

def test_thd_of_known_harmonics():
    harmonics = {2: (0.003, 0.4), 3: (0.0015, 1.1), 5: (0.001, -0.7), 10: (0.02, 0.0)}
    distortion, fundamental = measure.thd(tone(80, 4, 0.3, harmonics), 4)
    assert fundamental == pytest.approx(0.3, rel=1e-9, abs=0)
    assert distortion == pytest.approx(math.sqrt(0.003 ** 2 + 0.0015 ** 2 + 0.001 ** 2) / 0.3, rel=1e-9, abs=0)


def test_thd_sees_a_doubled_harmonic():
    harmonics = {2: (0.003, 0.4), 3: (0.0015, 1.1)}
    nominal, _ = measure.thd(tone(256, 4, 0.3, harmonics), 4)
    doubled, _ = measure.thd(tone(256, 4, 0.3, {**harmonics, 2: (0.006, 0.4)}), 4)
    assert doubled / nominal == pytest.approx(math.hypot(0.006, 0.0015) / math.hypot(0.003, 0.0015), rel=1e-9, abs=0)


def test_thd_ignores_a_drift():
    record = tone(1024, 2, 0.4, {2: (0.004, 0.3)})
    drift = np.linspace(0, 0.002, 1024)
    assert measure.thd(record + drift, 2)[0] == pytest.approx(0.01, rel=1e-9, abs=0)


def test_thd_record_too_short():
    with pytest.raises(measure.MeasureError):
        measure.thd(tone(79, 4, 0.3, {}), 4)


def test_uniform_record_of_a_fine_waveform():
    time = np.sort(np.concatenate([np.linspace(0, 0.012, 6001), [0.0031, 0.0077]]))
    values = 0.6 + 0.2 * np.sin(2 * np.pi * 200 * time) + 0.002 * np.sin(2 * np.pi * 400 * time)
    record = measure.uniform_record(time, values, 0.001, 0.011, 1024)
    distortion, fundamental = measure.thd(record, 2)
    assert fundamental == pytest.approx(0.2, rel=1e-4, abs=0)
    assert distortion == pytest.approx(0.01, rel=1e-3, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.uniform_record(time, values, 0.001, 0.013, 1024)
    with pytest.raises(measure.MeasureError):
        measure.uniform_record(time[10:], values[10:], 0.0, 0.011, 1024)


# LEVEL AT 1 % THD

def test_level_of_an_exponential_distortion():
    levels = np.round(np.arange(0.05, 0.801, 0.03), 3)
    distortions = 1e-4 * np.exp(levels / 0.1)
    expected = 0.1 * math.log(100)
    assert measure.level_at_distortion(levels, distortions) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("distortions, expected", [
    ((0.005, 0.04), 1 + 1 / 3),
    ((0.002, 0.05), 1 + math.log(5) / math.log(25)),
    ((0.005, 0.01), 2.0),
])
def test_level_interpolates_on_log_distortion(distortions, expected):
    assert measure.level_at_distortion([1.0, 2.0], distortions) == pytest.approx(expected, rel=1e-12, abs=0)


def test_level_starts_above_the_simulator_floor():
    level = measure.level_at_distortion([1, 2, 3, 4], [0.02, 0.004, 0.002, 0.02])
    assert level == pytest.approx(3 + math.log(5) / math.log(10), rel=1e-12, abs=0)


def test_level_takes_the_first_crossing():
    level = measure.level_at_distortion([1, 2, 3, 4], [0.002, 0.02, 0.005, 0.05])
    assert level == pytest.approx(1 + math.log(5) / math.log(10), rel=1e-12, abs=0)


@pytest.mark.parametrize("levels, distortions", [
    ([2.0, 1.0], [0.005, 0.04]),
    ([1.0, 1.0, 2.0], [0.001, 0.005, 0.04]),
    ([1.0, 2.0, 3.0], [0.001, 0.005, 0.009]),
    ([1.0, 2.0], [0.02, 0.04]),
    ([1.0, 2.0], [0.01, 0.04]),
    ([1.0, 2.0, 3.0], [0.001, math.nan, 0.04]),
    ([1.0, 2.0], [0.0, 0.04]),
    ([1.0], [0.04]),
    ([1.0, 2.0], [0.001, 0.005, 0.04]),
])
def test_level_fails(levels, distortions):
    with pytest.raises(measure.MeasureError):
        measure.level_at_distortion(levels, distortions)


# NOISE

def test_band_power_of_flat_and_flicker_densities():
    freq = 10 ** (np.arange(40001) / 10000)
    flat = np.full(len(freq), 3e-15)
    assert measure.band_power(freq, flat, 10.0, 1000.0) == pytest.approx(3e-15 * 990, rel=1e-4, abs=0)
    assert measure.band_power(freq, 2e-12 / freq, 10.0, 1000.0) == pytest.approx(2e-12 * math.log(100), rel=1e-4, abs=0)
    assert measure.band_power(freq, 2e-12 / freq, 1.0, 1e4) == pytest.approx(2e-12 * math.log(1e4), rel=1e-4, abs=0)


@pytest.mark.parametrize("low, high", [(0.9, 8192.0), (1.0, 9000.0), (20.0, 20.0)])
def test_band_power_outside_the_grid(low, high):
    freq = np.linspace(1.0, 8192.0, 1000)
    with pytest.raises(measure.MeasureError):
        measure.band_power(freq, 1 / freq, low, high)


def test_output_noise_and_dynamic_range():
    freq = model_filter.noise_frequencies()
    rows = model_filter.output_noise({"flat": np.full(len(freq), 1e-14), "flicker": 1e-11 / freq}, freq)
    assert rows["flat"] == pytest.approx(math.sqrt(1e-14 * 8191), rel=1e-9, abs=0)
    assert rows["flicker"] == pytest.approx(math.sqrt(1e-11 * math.log(8192)), rel=1e-3, abs=0)
    assert rows["total"] == pytest.approx(math.hypot(rows["flat"], rows["flicker"]), rel=1e-12, abs=0)
    assert equations.dynamic_range_db(0.28 * math.sqrt(2), 0.28e-3) == pytest.approx(60.0, abs=1e-9)


def test_white_and_flicker_recovered():
    freq = 10 ** (np.arange(121) / 20)
    white, flicker = measure.white_and_flicker(freq, np.sqrt(1.6e-15 + 1e-11 / freq))
    assert white == pytest.approx(1.6e-15, rel=1e-6, abs=0)
    assert flicker == pytest.approx(1e-11, rel=1e-6, abs=0)
    _, doubled = measure.white_and_flicker(freq, np.sqrt(1.6e-15 + 2e-11 / freq))
    assert doubled / flicker == pytest.approx(2.0, rel=1e-6, abs=0)


def test_white_and_flicker_fails_on_missing_points():
    freq = 10 ** (np.arange(121) / 20)
    density = np.sqrt(1.6e-15 + 1e-11 / freq)
    with pytest.raises(measure.MeasureError):
        measure.white_and_flicker(freq, np.where(freq > 300, np.nan, density))
    with pytest.raises(measure.MeasureError):
        measure.white_and_flicker(freq, np.where(np.arange(121) == 30, 0.0, density))
    with pytest.raises(measure.MeasureError):
        measure.white_and_flicker(freq[:3], density[:3])


def test_white_and_flicker_fails_on_a_negative_density():
    freq = 10 ** (np.arange(121) / 20)
    density = np.sqrt(1.6e-15 + 1e-11 / freq)
    with pytest.raises(measure.MeasureError):
        measure.white_and_flicker(freq, np.where(np.arange(121) == 30, -density, density))


def test_excess_factor_round_trip():
    white = 4 * 3.5 * equations.BOLTZMANN * 300.0 / 5e-6
    assert measure.excess_factor(white, 5e-6, 300.0) == pytest.approx(3.5, rel=1e-12, abs=0)
    assert measure.excess_factor(white, 10e-6, 300.0) == pytest.approx(7.0, rel=1e-12, abs=0)


# POLE PAIR

@pytest.mark.parametrize("f0, q", [(1440.0, 19.2), (1000.0, 5.0)])
def test_pole_pair_of_solved_ratios(f0, q):
    ratios = ratios_for(f0, q)
    assert model_filter.pole_pair(ratios, math.inf, math.inf) == pytest.approx((f0, q), rel=1e-9, abs=0)
    swapped, _ = model_filter.pole_pair({**ratios, "b": ratios["e"], "b_in": ratios["e"], "e": ratios["b"]},
                                        math.inf, math.inf)
    assert abs(swapped / f0 - 1) > 0.2
    halved, _ = model_filter.pole_pair({**ratios, "k": ratios["k"] / 2}, math.inf, math.inf)
    assert halved / f0 == pytest.approx(1 / math.sqrt(2), rel=0.02, abs=0)


def test_pole_pair_of_finite_gain_is_lower():
    f0, q = model_filter.pole_pair(ratios_for(1440.0, 19.2), 100.0, 100.0)
    expected = equations.f0_q_finite_gain(0.5, *equations.solve_ratios(1440.0, 19.2, 0.5), 100.0, 100.0)
    assert (f0, q) == pytest.approx(tuple(float(x) for x in expected), rel=1e-9, abs=0)
    assert q < 19.2 * 0.9


def test_real_poles_fail():
    with pytest.raises(model_filter.ModelError):
        model_filter.pole_pair({"k": 0.5, "b": 0.1, "b_in": 0.1, "e": 1.5}, math.inf, math.inf)


def test_settled_ratios_and_residual():
    tau = (equations.HALF_PERIOD_US - equations.DEAD_TIME_US) * 1e-6 / math.log(10)
    assert equations.settling_residual(tau, 0.0) == pytest.approx(1e-4, rel=1e-12, abs=0)
    residual = equations.settling_residual(tau / 2, 5e-6)
    assert residual == pytest.approx(1e-3 * 10 ** (-2 * 24.5 / 29.5), rel=1e-9, abs=0)
    ratios = equations.settled_ratios({"k": 0.5, "b": 0.6, "b_in": 0.6, "e": 0.05}, 0.01, 0.02)
    assert ratios == pytest.approx({"k": 0.49, "b": 0.594, "b_in": 0.594, "e": 0.05}, rel=1e-12, abs=0)


# CURVE OTA

@pytest.mark.parametrize("gain", [300.0, 1e4])
def test_curve_ota_of_a_linear_curve(gain):
    ota = linear_ota(gain)
    assert ota.gain() == pytest.approx(gain, rel=1e-6, abs=0)
    assert ota.error(0.3) == pytest.approx(0.3 / (1 + gain), rel=1e-9, abs=0)
    drive = np.linspace(-2.0, 2.0, 9)
    for load in (1.0, 1.6, 2.57):
        output, error = ota.solve(drive, load)
        assert np.allclose(output + load * error, drive, rtol=0, atol=1e-12)
        assert np.allclose(output, drive / (1 + load / gain), rtol=1e-9, atol=0)


def test_extend_carries_each_end_on():
    extended = model_filter.extend([-1.0, 0.5, 1.5, 3.0], [0.0, 1.0, 2.0], [0.0, 1.0, 3.0])
    assert np.allclose(extended, [-1.0, 0.5, 2.0, 5.0], rtol=0, atol=1e-15)


def test_curve_ota_bad_curves():
    target = np.linspace(-0.6, 0.6, 25)
    with pytest.raises(model_filter.ModelError):
        model_filter.CurveOta(target, -0.5 * target).gain()
    with pytest.raises(model_filter.ModelError):
        model_filter.CurveOta(target, 3.0 * target).solve(0.1, 2.0)
    with pytest.raises(model_filter.ModelError):
        model_filter.CurveOta(target[::-1], target[::-1])
    with pytest.raises(model_filter.ModelError):
        model_filter.CurveOta(target[:2], target[:2])


# LARGE SIGNAL

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_settles_to_unity_and_rings_at_f0(sign):
    ratios = ratios_for(1440.0, 19.2)
    ota = linear_ota(1e6)
    vout = model_filter.simulate(np.full(4000, sign), ratios, ota, ota)
    dc = model_filter.frequency_response(ratios, 1e6, 1e6, {"vin": 1.0}, 0.0)
    assert vout[-1] == pytest.approx(sign, abs=1e-4)
    assert vout[-1] == pytest.approx(sign * abs(dc), rel=1e-9, abs=0)

    f0, q = equations.f0_q(ring_pole(vout[5:400]))
    assert (float(f0), float(q)) == pytest.approx(model_filter.pole_pair(ratios, 1e6, 1e6), rel=1e-7, abs=0)
    assert float(f0) == pytest.approx(1440.0, rel=1e-3, abs=0)


def test_simulate_matches_linear_ota():
    ratios = ratios_for(1000.0, 5.0)
    vin = np.sin(2 * np.pi * 200 * np.arange(500) * PERIOD)[:, None] * [0.1, 0.3]
    curve = model_filter.simulate(vin, ratios, linear_ota(500.0), linear_ota(500.0))
    line = model_filter.simulate(vin, ratios, equations.LinearOta(500.0), equations.LinearOta(500.0))
    assert np.allclose(curve, line, rtol=0, atol=1e-9)
    assert np.allclose(curve[:, 1], 3 * curve[:, 0], rtol=0, atol=1e-9)


def test_passband_distortion_of_a_clipping_ota():
    limit = 0.5
    ota = tanh_ota(limit, 100.0)
    ratios = ratios_for(1440.0, 19.2)
    levels = bench.MODEL_LEVELS_V
    distortions, amplitudes = model_filter.passband_distortion(levels, ratios, ota, ota)
    assert np.all(distortions[levels <= 0.3] < 0.01)
    assert np.all(distortions[levels >= 0.55] > 0.01)
    level = measure.level_at_distortion(levels, distortions)
    assert limit / 2 < level < limit
    passband = model_filter.frequency_response(ratios, ota.gain(), ota.gain(), {"vin": 1.0}, equations.PASSBAND_HZ)
    assert amplitudes[0] == pytest.approx(levels[0] * abs(passband), rel=1e-3, abs=0)


def test_passband_distortion_needs_whole_cycles():
    ota = linear_ota(1e4)
    with pytest.raises(model_filter.ModelError):
        model_filter.passband_distortion([0.1], ratios_for(1440.0, 19.2), ota, ota, freq=210.0)


# BENCH FILES

def test_static_curves_of_known_gains(tmp_path):
    curves = bench.static_curves(place(tmp_path, "model_static.dat", "static.dat"))
    gains = {name: curve.gain() for name, curve in curves.items()}
    expected = {"ota1_low": 1000.0, "ota2_low": 500.0, "ota1": 2000.0, "ota2": 800.0}
    assert gains == pytest.approx(expected, rel=1e-6, abs=0)
    assert all(curve.output[5] == pytest.approx(0.0, abs=1e-12) for curve in curves.values())


def test_input_noise_of_a_known_density(tmp_path):
    freq, density = bench.input_noise(place(tmp_path, "model_noise.dat", "noise.dat"))
    assert len(freq) == 121
    assert measure.white_and_flicker(freq, density) == pytest.approx((1.6e-15, 1e-11), rel=1e-6, abs=0)


def test_sine_swings_of_known_distortion(tmp_path):
    write_table(tmp_path / "sine.dat", sine_columns())
    swings = bench.sine_swings(tmp_path)
    assert swings["low"] == pytest.approx(SINE_LOW[0] * (0.15 + 0.1 * math.log(5)), rel=1e-4, abs=0)
    assert swings["corner"] == pytest.approx(SINE_CORNER[0] * (0.15 + 0.1 * math.log(10)), rel=1e-4, abs=0)


def test_step_f0_of_a_known_ring(tmp_path):
    write_table(tmp_path / "step.dat", step_columns())
    assert bench.step_f0(tmp_path) == pytest.approx((1440.0, 19.2), rel=1e-6, abs=0)


@pytest.mark.parametrize("reader, name", [
    (bench.static_curves, "static.dat"),
    (bench.input_noise, "noise.dat"),
    (bench.sine_swings, "sine.dat"),
    (bench.step_f0, "step.dat"),
])
def test_missing_or_empty_file(tmp_path, reader, name):
    with pytest.raises(ringfit.FitError, match="cannot read"):
        reader(tmp_path)
    (tmp_path / name).write_text("")
    with pytest.raises(ringfit.FitError, match="empty"):
        reader(tmp_path)
    (tmp_path / name).write_text("time v(vout)\n")
    with pytest.raises(ringfit.FitError, match="no column"):
        reader(tmp_path)


@pytest.mark.parametrize("reader, case, name, message", [
    (bench.static_curves, "model_static_garbled.dat", "static.dat", "does not parse"),
    (bench.static_curves, "model_static_no_o2c.dat", "static.dat", r"no column v\(o2c\)"),
    (bench.input_noise, "model_noise_garbled.dat", "noise.dat", "does not parse"),
])
def test_bad_case_files(tmp_path, reader, case, name, message):
    with pytest.raises(ringfit.FitError, match=message):
        reader(place(tmp_path, case, name))


def test_static_curves_too_short(tmp_path):
    lines = (CASES / "model_static.dat").read_text().splitlines()
    (tmp_path / "static.dat").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(model_filter.ModelError):
        bench.static_curves(tmp_path)


def test_sine_swings_bad_files(tmp_path):
    columns = sine_columns()
    short = {name: values[:200] for name, values in columns.items()}
    write_table(tmp_path / "sine.dat", short)
    with pytest.raises(measure.MeasureError):
        bench.sine_swings(tmp_path)

    last = f"v(c{len(sine_levels()[1])})"
    write_table(tmp_path / "sine.dat", {name: values for name, values in short.items() if name != last})
    with pytest.raises(ringfit.FitError, match=re.escape(f"no column {last}")):
        bench.sine_swings(tmp_path)

    write_table(tmp_path / "sine.dat", short)
    garble(tmp_path / "sine.dat", "e-01", "e-0l")
    with pytest.raises(ringfit.FitError, match="does not parse"):
        bench.sine_swings(tmp_path)

    clean = dict(columns)
    for index in range(1, len(sine_levels()[0]) + 1):
        clean[f"v(l{index})"] = 0.54 + 0.3 * np.sin(2 * np.pi * 200 * columns["time"])
    write_table(tmp_path / "sine.dat", clean)
    with pytest.raises(measure.MeasureError, match="stays under"):
        bench.sine_swings(tmp_path)


def test_step_f0_bad_files(tmp_path):
    write_table(tmp_path / "step.dat", step_columns(level=0.0))
    with pytest.raises(bench.BenchError, match="no input step"):
        bench.step_f0(tmp_path)

    write_table(tmp_path / "step.dat", step_columns(periods=24))
    with pytest.raises(bench.BenchError, match="samples after the step"):
        bench.step_f0(tmp_path)

    columns = step_columns()
    write_table(tmp_path / "step.dat", {name: values for name, values in columns.items() if name != "v(xdut.rst)"})
    with pytest.raises(ringfit.FitError, match=r"no column v\(xdut.rst\)"):
        bench.step_f0(tmp_path)

    write_table(tmp_path / "step.dat", columns)
    garble(tmp_path / "step.dat", "e-01", "e-O1")
    with pytest.raises(ringfit.FitError, match="does not parse"):
        bench.step_f0(tmp_path)


# CAPACITORS

@pytest.mark.parametrize("section, area", [("cap_wcs", 1.1 * 1.5e-15), ("cap_typ", 1.5e-15),
                                           ("cap_bcs", 0.9 * 1.5e-15)])
def test_kit_capacitance(tmp_path, section, area):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "model_header.spice").read_text().replace("cap_wcs", section))
    assert model_filter.kit_capacitance(header, KIT) == pytest.approx((area, 40e-18), rel=1e-12, abs=0)


def test_kit_capacitance_from_the_header_path(monkeypatch):
    monkeypatch.chdir(CASES)
    assert model_filter.kit_capacitance("model_header.spice") == pytest.approx((1.65e-15, 40e-18), rel=1e-12, abs=0)


@pytest.mark.parametrize("text", [
    ".lib model_kit/cornerCAP.lib nokit\n",
    ".lib model_kit/cornerCAP.lib cap_typ_stat\n",
    ".lib model_kit/cornerRES.lib res_wcs\n",
])
def test_kit_capacitance_bad_header(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + text)
    with pytest.raises(model_filter.ModelError):
        model_filter.kit_capacitance(header, KIT)


def test_kit_capacitance_without_cjsw(tmp_path):
    shutil.copy(KIT / "cornerCAP.lib", tmp_path)
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (TC1=3.6E-6 CJ=cap_carea)\n")
    with pytest.raises(model_filter.ModelError, match="CJSW"):
        model_filter.kit_capacitance(CASES / "model_header.spice", tmp_path)


def test_kit_section_without_area_ends_at_lower_case_endl(tmp_path):
    shutil.copy(KIT / "capacitors_mod.lib", tmp_path)
    (tmp_path / "cornerCAP.lib").write_text(".lib cap_plain\n.param cap_cpara = 1.0\n.endl cap_plain\n\n"
                                            ".lib cap_typ\n.param cap_carea = 1.5E-15\n.endl cap_typ\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib model_kit/cornerCAP.lib cap_plain\n")
    with pytest.raises(model_filter.ModelError):
        model_filter.kit_capacitance(header, tmp_path)


def test_read_capacitors_of_a_small_netlist():
    caps = model_filter.read_capacitors(CASES / "model_top.spice", 1.5e-15, 40e-18)
    counts = {name: len(values) for name, values in caps.units.items()}
    assert counts == {"cin": 2, "cfb": 2, "ccpl": 2, "c1": 3, "c2": 4, "cdamp": 1, "cload1": 1}
    expected = {"cin": 2 * UNIT_FF, "cfb": 2 * UNIT_FF, "ccpl": 2 * UNIT_FF, "c1": 3 * UNIT_FF, "c2": 4 * UNIT_FF,
                "cdamp": 35 * 1.5 + 24 * 0.040, "cload1": 36.5 ** 2 * 1.5 + 146 * 0.040}
    assert caps.totals() == pytest.approx({name: value * 1e-15 for name, value in expected.items()}, rel=1e-12, abs=0)


def test_read_capacitors_missing_one(tmp_path):
    lines = (CASES / "model_top.spice").read_text().splitlines()
    netlist = tmp_path / "top.spice"
    netlist.write_text("\n".join(line for line in lines if not line.startswith("xcdamp")) + "\n")
    with pytest.raises(model_filter.ModelError, match="cdamp"):
        model_filter.read_capacitors(netlist, 1.5e-15, 40e-18)


def test_read_capacitors_fails_on_an_unread_line(tmp_path):
    text = (CASES / "model_top.spice").read_text()
    netlist = tmp_path / "top.spice"
    netlist.write_text(text.replace("xc1_2 x1 v1 cap_cmim w=7u l=7u", "xc1_2 x1 v1 cap_cmim w=7u l=7u m=1"))
    with pytest.raises(model_filter.ModelError):
        model_filter.read_capacitors(netlist, 1.5e-15, 40e-18)


def test_read_capacitors_of_the_filter():
    caps = model_filter.read_capacitors(ROOT / "cells" / "echolp.spice", 1.5e-15, 40e-18)
    counts = {name: len(values) for name, values in caps.units.items()}
    assert counts == {**budget.UNITS, "cload1": 1}
    assert caps.totals()["c1"] == pytest.approx(139 * UNIT_FF * 1e-15, rel=1e-12, abs=0)


def test_drawn_capacitors():
    nominal = model_filter.Capacitors({"c2": np.full(40000, UNIT_FF * 1e-15), "cdamp": np.full(8, UNIT_FF * 1e-15)})
    first = nominal.drawn(np.random.default_rng(20240))
    again = nominal.drawn(np.random.default_rng(20240))
    other = nominal.drawn(np.random.default_rng(20241))
    assert np.array_equal(first.units["c2"], again.units["c2"])
    assert not np.array_equal(first.units["c2"], other.units["c2"])
    assert np.all(nominal.units["c2"] == UNIT_FF * 1e-15)
    ratio = first.units["c2"] / nominal.units["c2"]
    assert np.mean(ratio) == pytest.approx(1.0, abs=5e-5)
    assert np.std(ratio) == pytest.approx(0.01 / math.sqrt(49), rel=0.02, abs=0)


# SWING IN DR

def synthetic_params(stage_low, stage_corner):
    corner = budget.CORNERS[0]
    settling = {"OTA1": (0, 0, 0, 0, 1e-6, 8e-6), "OTA2": (0, 0, 0, 0, 1e-6, 8e-6)}
    return {"corner": corner, "caps": equations.capacitances(budget.UNITS), "settling": settling,
            "curves": {name: linear_ota(5000.0) for name in ("ota1", "ota2", "ota1_low", "ota2_low")},
            "gamma": 3.5, "flicker": 1e-11, "stage_swing": {"low": stage_low, "corner": stage_corner}}


@pytest.mark.parametrize("model_low, stage_low", [(0.45, 0.30), (0.30, 0.45)])
def test_dr_takes_the_smaller_swing(model_low, stage_low):
    figures = bench.evaluate(synthetic_params(stage_low, 0.5), swing={"low": model_low, "corner": 0.6})
    assert figures["swing_v"] == 0.30
    assert figures["swing_corner_v"] == 0.5
    assert figures["dr_db"] == pytest.approx(20 * math.log10(0.30 / math.sqrt(2) / figures["noise"]["total"]),
                                             rel=1e-12, abs=0)
