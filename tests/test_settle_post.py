import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle_post  # noqa: E402

SCRIPT = ROOT / "benches" / "settle_post.py"
CASES = ROOT / "tests" / "cases"

PERIOD = 1 / 16384
HIGH = 1.2
RAMP = 20e-9
GAP = 0.5e-6  # dead time between the phases
STEP_DT = 10e-9
PAIRS = ["--pair", "out=v(xdut.v1),phase=v(xdut.p1)", "--pair", "out=v(xdut.vout),phase=v(xdut.p2)"]


# SYNTHETIC WAVEFORMS

def phase_wave(time, start, width):
    """A train of phase pulses, one a period."""
    within = np.mod(time - start, PERIOD)
    return np.interp(within, [0, RAMP, width - RAMP, width, PERIOD], [0, HIGH, HIGH, 0, 0])


def settling_wave(time, start, steps, taus, level=0.6):
    """Output that settles exponentially after each phase rise and holds otherwise."""
    out = np.full_like(time, level)
    taus = np.broadcast_to(taus, (len(steps),))
    for index, (step, tau) in enumerate(zip(steps, taus)):
        rise = start + index * PERIOD + RAMP / 2
        moving = time > rise
        out[moving] = level + step * (1 - np.exp(-(time[moving] - rise) / tau))
        level += step
    return out


def write_bench(path, steps1, tau1, steps2=(0.2, -0.2), tau2=0.5e-6, periods=3, reset_periods=0, injection=0.0):
    """injection: a jump of v1 that starts a quarter ramp before the first p1 falls and lasts the period."""
    time = np.arange(0, periods * PERIOD, STEP_DT)
    width = PERIOD / 2 - GAP
    p1_start, p2_start = GAP / 2, PERIOD / 2 + GAP / 2
    fall = p1_start + width - RAMP / 2
    v1 = settling_wave(time, p1_start, steps1, tau1)
    v1 += np.where((time > fall - RAMP / 4) & (time < PERIOD), injection, 0.0)
    columns = {
        "time": time,
        "v(xdut.v1)": v1,
        "v(xdut.p1)": phase_wave(time, p1_start, width),
        "v(xdut.vout)": settling_wave(time, p2_start, steps2, tau2),
        "v(xdut.p2)": phase_wave(time, p2_start, width),
        "v(xdut.rst)": np.where(time < reset_periods * PERIOD, HIGH, 0.0),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")


def measure(path, pairs=(("v(xdut.v1)", "v(xdut.p1)"), ("v(xdut.vout)", "v(xdut.p2)"))):
    return settle_post.settling_times(path, list(pairs))


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env=env, timeout=60)


# KNOWN SETTLING

@pytest.mark.parametrize("tau", [0.5e-6, 1e-6, 2e-6])
def test_exponential_settles_in_tau_ln_1000(tmp_path, tau):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2,), tau, steps2=(0.2,), tau2=0.3e-6)
    first, _ = measure(path)
    assert first == pytest.approx(tau * math.log(1000), rel=0.01)


def test_factor_of_two_is_caught(tmp_path):
    one, two = tmp_path / "one.dat", tmp_path / "two.dat"
    write_bench(one, (0.2,), 1e-6)
    write_bench(two, (0.2,), 2e-6)
    ratio = measure(two)[0] / measure(one)[0]
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_step_down_gives_the_same_time(tmp_path):
    up, down = tmp_path / "up.dat", tmp_path / "down.dat"
    write_bench(up, (0.2,), 1e-6)
    write_bench(down, (-0.2,), 1e-6)
    assert measure(down)[0] == pytest.approx(measure(up)[0], rel=1e-3)


def test_slowest_window_counts_and_small_steps_are_skipped(tmp_path):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2, 0.05, -0.3), (1e-6, 3e-6, 1.5e-6), periods=4)
    first, _ = measure(path)
    assert first == pytest.approx(1.5e-6 * math.log(1000), rel=0.01)


@pytest.mark.parametrize("tau1, tau2", [(1.5e-6, 0.5e-6), (0.5e-6, 1.5e-6)])
def test_two_pairs_report_the_larger(tmp_path, tau1, tau2):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2, -0.2), tau1, steps2=(0.2, -0.2), tau2=tau2)
    result = run(path, *PAIRS)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(values) == {"t_settle_us", "t_settle_1_us", "t_settle_2_us"}
    assert float(values["t_settle_1_us"]) == pytest.approx(tau1 * 1e6 * math.log(1000), rel=0.01)
    assert float(values["t_settle_2_us"]) == pytest.approx(tau2 * 1e6 * math.log(1000), rel=0.01)
    assert float(values["t_settle_us"]) == pytest.approx(max(tau1, tau2) * 1e6 * math.log(1000), rel=0.01)


def test_injection_on_the_falling_edge_is_not_settling(tmp_path):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2,), 1e-6, steps2=(0.2,), tau2=0.3e-6, injection=3e-3)
    first, _ = measure(path)
    assert first == pytest.approx(1e-6 * math.log(1000), rel=0.01)


def test_default_file(tmp_path):
    write_bench(tmp_path / "settle.dat", (0.2,), 1e-6)
    result = run(*PAIRS, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr


def test_windows_under_reset_are_skipped(tmp_path):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.3, 0.2), (20e-6, 1e-6), reset_periods=1)
    reset_pair = "out=v(xdut.v1),phase=v(xdut.p1),reset=v(xdut.rst)"
    result = run(path, "--pair", reset_pair)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("\n")[0].split(" = ")[1]) == pytest.approx(1e6 * 1e-6 * math.log(1000), rel=0.01)
    assert run(path, "--pair", "out=v(xdut.v1),phase=v(xdut.p1)").returncode != 0


# FAILURES

def test_band_never_entered(tmp_path):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2,), 10e-6)
    result = run(path, *PAIRS)
    assert result.returncode != 0 and result.stdout == ""
    assert "never enters" in result.stderr


def test_no_large_step(tmp_path):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.05, -0.08), 1e-6)
    result = run(path, *PAIRS)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_file(tmp_path):
    result = run(tmp_path / "nothing.dat", *PAIRS)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_column(tmp_path):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2,), 1e-6)
    result = run(path, "--pair", "out=v(xdut.v2),phase=v(xdut.p1)")
    assert result.returncode != 0 and "v(xdut.v2)" in result.stderr


@pytest.mark.parametrize("case, message", [("empty.dat", "empty"), ("settle_garbled.dat", "does not parse")])
def test_bad_case_files(case, message):
    result = run(CASES / case, *PAIRS)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_garbled_line_in_a_good_file(tmp_path):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2,), 1e-6)
    assert run(path, *PAIRS).returncode == 0
    lines = path.read_text().splitlines()
    lines[1234] = lines[1234].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path, *PAIRS)
    assert result.returncode != 0 and "does not parse" in result.stderr


@pytest.mark.parametrize("pair", ["out=v(xdut.v1)", "phase=v(xdut.p1),out=", "out=a,phase=b,out=c", "in=a,phase=b", "out=a,phase=b,clear=c"])
def test_bad_pair_argument(tmp_path, pair):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2,), 1e-6)
    assert run(path, "--pair", pair).returncode != 0


def test_pair_is_required(tmp_path):
    path = tmp_path / "settle.dat"
    write_bench(path, (0.2,), 1e-6)
    assert run(path).returncode != 0
