import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ringfit  # noqa: E402
from model import budget  # noqa: E402

SCRIPT = ROOT / "benches" / "ringfit.py"
CASES = ROOT / "tests" / "cases"

FCLK = 16384.0
PERIOD = 1 / FCLK
VAG = 0.6
HIGH = 1.2
RAMP = 50e-9
SETTLE = 2e-6  # vout moves at the start of p2
OPEN_PERIOD = 10
STEP_TIME = 40.3 * PERIOD


# SYNTHETIC WAVEFORMS

def sampled_output(vin, f0, q, ring, phase, offset, noise, seed=7):
    """Filter samples for sampled vin (about vag) plus a free ring of the same poles."""
    b, e = budget.solve_ratios(f0, q, 0.5)
    num = [0.0, 0.5 * b]
    den = budget.closed_form_polynomial(0.5, b, e)
    out, _ = signal.lfilter(num, den, vin, zi=signal.lfilter_zi(num, den) * vin[0])
    r, theta = ringfit.pole_of(f0, q, PERIOD)
    n = np.arange(len(vin))
    rng = np.random.default_rng(seed)
    return out + offset + ring * r ** n * np.cos(theta * n + phase) + noise * rng.standard_normal(len(n))


def write_bench(path, vin, periods=300, f0=1440.0, q=19.2, ring=0.004, phase=0.3, offset=0.0025,
                noise=20e-6, invert=False, reset_knots=None):
    """A clk square wave, vin, vout held per period and moving in p2, vag and the reset."""
    edges = np.arange(1, periods + 1) * PERIOD
    instants = edges - 200e-9
    p2 = (np.arange(periods) + 0.5) * PERIOD
    critical = [edges - RAMP / 2, edges + RAMP / 2, p2 - RAMP / 2, p2 + RAMP / 2, p2 + SETTLE, instants]
    time = np.unique(np.concatenate([np.arange(0, periods * PERIOD, PERIOD / 16)] + critical))
    time = time[time <= (periods - 0.25) * PERIOD]

    within = np.mod(time, PERIOD)
    clk = np.interp(within, [0, RAMP / 2, PERIOD / 2 - RAMP / 2, PERIOD / 2 + RAMP / 2, PERIOD - RAMP / 2, PERIOD],
                    [HIGH / 2, HIGH, HIGH, 0, 0, HIGH / 2])

    opening = (OPEN_PERIOD + 0.25) * PERIOD
    after = instants > opening
    vo = np.full(periods, offset)
    drive = vin(instants[after]) - VAG
    vo[after] = sampled_output(-drive if invert else drive, f0, q, ring, phase, offset, noise)
    knots = np.ravel(np.column_stack([p2, p2 + SETTLE]))
    levels = np.ravel(np.column_stack([np.concatenate([[vo[0]], vo[:-1]]), vo]))
    vout = VAG + np.interp(time, knots, levels)
    reset = np.interp(time, [0, opening - RAMP / 2, opening + RAMP / 2, time[-1] + 1], [HIGH, HIGH, 0, 0])
    if reset_knots is not None:
        reset = np.interp(time, *zip(*reset_knots))

    columns = {"time": time, "v(clk)": clk, "v(vin)": vin(time), "v(vout)": vout,
               "v(vag)": np.full_like(time, VAG), "v(xdut.rst)": reset}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")
    return vo[after]


def step_input(size):
    return lambda t: VAG + size * (t > STEP_TIME)


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env=env, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values


# STEP

@pytest.mark.parametrize("f0, q, offset", [(1440.0, 19.2, 0.0025), (1396.8, 17.28, -0.004), (1483.2, 21.12, 0.0)])
def test_step_recovers_known_ring(tmp_path, f0, q, offset):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1), f0=f0, q=q, offset=offset)
    result = ringfit.measure("step", path)
    assert result["f0_hz"] == pytest.approx(f0, rel=0.002)
    assert result["q"] == pytest.approx(q, rel=0.01)
    assert abs(result["dc_gain_db"]) < 0.01
    assert result["offset_mv"] == pytest.approx(1000 * offset, abs=0.02)


def test_ring_at_twice_f0_is_reported_at_twice(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1), f0=2880.0)
    result = ringfit.measure("step", path)
    assert result["f0_hz"] == pytest.approx(2880.0, rel=0.002)
    assert result["q"] == pytest.approx(19.2, rel=0.01)


def test_negative_step(tmp_path):
    up, down = tmp_path / "up.dat", tmp_path / "down.dat"
    write_bench(up, step_input(0.1))
    write_bench(down, lambda t: VAG + 0.1 - 0.1 * (t > STEP_TIME), offset=0.1025)
    rising = ringfit.measure("step", up)
    falling = ringfit.measure("step", down)
    assert falling["f0_hz"] == pytest.approx(rising["f0_hz"], rel=0.001)
    assert falling["q"] == pytest.approx(rising["q"], rel=0.005)
    assert abs(falling["dc_gain_db"]) < 0.01


def test_output_of_opposite_sign_is_not_0_db(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1), invert=True)
    result = run("step", path)
    assert result.returncode != 0 and result.stdout == ""
    assert "opposite sign" in result.stderr


@pytest.mark.parametrize("phase", [0.0, np.pi, 1.4, 1.4 + np.pi])
def test_release_takes_the_largest_excursion_either_way(tmp_path, phase):
    path = tmp_path / "step.dat"
    samples = write_bench(path, step_input(0.1), ring=0.006, phase=phase, offset=0.0, noise=0.0)
    before = samples[:30]
    assert before.max() != pytest.approx(-before.min(), rel=0.05)
    result = ringfit.measure("step", path)
    assert result["release_mv"] == pytest.approx(1000 * np.max(np.abs(before)), rel=1e-6)


def test_step_cli_prints_figures_only(tmp_path):
    write_bench(tmp_path / "step.dat", step_input(0.1))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("step", env=env)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"f0_hz", "q", "dc_gain_db", "offset_mv", "release_mv", "reset_edges", "reset_open_us"}
    assert values["f0_hz"] == pytest.approx(1440.0, rel=0.002)


# RESET

def test_reset_opens_once_at_its_fall(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    result = ringfit.measure("step", path)
    assert result["reset_edges"] == 1
    assert result["reset_open_us"] == pytest.approx(1e6 * (OPEN_PERIOD + 0.25) * PERIOD, abs=0.01)


EARLY, CLOSED, FINAL = 1.25 * PERIOD, 4.0 * PERIOD, (OPEN_PERIOD + 0.25) * PERIOD


@pytest.mark.parametrize("knots, edges", [
    # Opened after one period, closed again, opened for good ten periods later: three edges, the last fall.
    ([(0, HIGH), (EARLY - RAMP / 2, HIGH), (EARLY + RAMP / 2, 0), (CLOSED - RAMP / 2, 0),
      (CLOSED + RAMP / 2, HIGH), (FINAL - RAMP / 2, HIGH), (FINAL + RAMP / 2, 0), (1, 0)], 3),
    # A uic record: the reset rises from 0 as the supply comes up, then opens once.
    ([(0, 0), (PERIOD / 16, HIGH), (FINAL - RAMP / 2, HIGH), (FINAL + RAMP / 2, 0), (1, 0)], 1),
])
def test_reset_edges_from_the_first_fall_and_the_last_fall(tmp_path, knots, edges):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1), reset_knots=knots)
    result = ringfit.measure("step", path)
    assert result["reset_edges"] == edges
    assert result["reset_open_us"] == pytest.approx(1e6 * FINAL, abs=0.01)


def test_reset_that_never_moves_fails(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1), reset_knots=[(0, HIGH), (1, HIGH)])
    with pytest.raises(ringfit.FitError):
        ringfit.reset_figures(*(lambda t: (t["time"], t["v(xdut.rst)"]))(ringfit.read_table(path, ringfit.COLUMNS)))


def test_step_needs_enough_samples(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1), periods=55)
    with pytest.raises(ringfit.FitError):
        ringfit.measure("step", path)


def test_step_needs_a_step(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.005))
    with pytest.raises(ringfit.FitError):
        ringfit.measure("step", path)


# OFFSET AND SINE

def test_offset(tmp_path):
    path = tmp_path / "offset.dat"
    samples = write_bench(path, lambda t: VAG + 0 * t, ring=-0.005, offset=-0.0031)
    result = ringfit.measure("offset", path)
    assert result["offset_mv"] == pytest.approx(-3.1, abs=0.02)
    assert result["release_mv"] == pytest.approx(1000 * np.max(np.abs(samples)), rel=1e-6)
    assert result["release_settled_mv"] == pytest.approx(1000 * np.max(np.abs(samples + 0.0031)), abs=0.05)


@pytest.mark.parametrize("offset", [-0.0031, 0.0031])
def test_offset_release_about_the_settled_output(tmp_path, offset):
    """The same 5 mV ring on offsets of either sign: the excursion about vag takes the offset, the one
    about the settled output does not."""
    path = tmp_path / "offset.dat"
    samples = write_bench(path, lambda t: VAG + 0 * t, ring=0.005, phase=0.0, offset=offset, noise=0.0)
    result = ringfit.measure("offset", path)
    assert result["release_settled_mv"] == pytest.approx(5.0, abs=0.05)
    assert result["release_mv"] == pytest.approx(1000 * np.max(np.abs(samples)), rel=1e-6)
    assert result["release_mv"] > result["release_settled_mv"] + 1.0


def test_sine_gain_and_ring(tmp_path):
    path = tmp_path / "sine.dat"
    write_bench(path, lambda t: VAG + 0.05 * np.sin(2 * np.pi * 200.0 * t + 0.4), periods=400, ring=0.0,
                offset=0.0)
    b, e = budget.solve_ratios(1440.0, 19.2, 0.5)
    num, den = budget.vin_transfer(0.5, b, e)
    expected = 20 * np.log10(abs(budget.gain_at(num, den, 200.0)))
    result = ringfit.measure("sine", path)
    assert result["gain_db"] == pytest.approx(expected, abs=0.01)
    assert result["gain_db"] == pytest.approx(0.173, abs=0.01)
    assert result["freq_hz"] == pytest.approx(200.0, rel=1e-4)
    assert result["ring_f0_hz"] == pytest.approx(1440.0, rel=0.002)


def test_sine_gain_tracks_a_scaled_output(tmp_path):
    path = tmp_path / "sine.dat"
    write_bench(path, lambda t: VAG + 0.05 * np.sin(2 * np.pi * 200.0 * t), periods=400, ring=0.0, offset=0.0)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    data = np.array([line.split() for line in lines[1:]], dtype=float)
    column = header.index("v(vout)")
    data[:, column] = VAG + 0.5 * (data[:, column] - VAG)
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    result = ringfit.measure("sine", path)
    assert result["gain_db"] == pytest.approx(0.173 - 6.0206, abs=0.01)


# BAD INPUT

def test_missing_file(tmp_path):
    result = run("step", tmp_path / "nothing.dat")
    assert result.returncode != 0 and result.stdout == ""


def test_missing_default_file(tmp_path):
    result = run("offset", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("case, message", [("empty.dat", "empty"), ("ringfit_garbled.dat", "does not parse"),
                                           ("ringfit_no_vout.dat", "v(vout)")])
def test_bad_case_files(case, message):
    for mode in ("step", "offset", "sine"):
        result = run(mode, CASES / case)
        assert result.returncode != 0 and result.stdout == ""
        assert message in result.stderr


def test_garbled_line_in_a_good_file(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    assert run("step", path).returncode == 0
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("step", path)
    assert result.returncode != 0 and result.stdout == ""
    assert "does not parse" in result.stderr


def test_short_line_in_a_good_file(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    lines = path.read_text().splitlines()
    lines[700] = " ".join(lines[700].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert run("step", path).returncode != 0


def test_good_file_without_vout(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    text = path.read_text()
    path.write_text(text.replace("v(vout)", "v(vfoo)", 1))
    result = run("step", path)
    assert result.returncode != 0 and "v(vout)" in result.stderr


def test_unknown_mode():
    assert run("ramp", CASES / "empty.dat").returncode != 0
