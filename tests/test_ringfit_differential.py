import os

import numpy as np
import pytest

from test_ringfit import OPEN_PERIOD, PERIOD, VAG, figures, run, step_input, write_bench

import ringfit  # noqa: E402


# DIFFERENTIAL RECORDS

def split(path, common=None, input_common=0.0, swap_outputs=False):
    """Rewrite a single-ended synthetic record as two sides about vag, with an output common mode."""
    lines = path.read_text().splitlines()
    header = lines[0].split()
    data = np.array([line.split() for line in lines[1:]], dtype=float)
    column = {name: data[:, index] for index, name in enumerate(header)}
    time = column["time"]
    vin = column["v(vin)"] - VAG
    vout = column["v(vout)"] - VAG
    cm = np.zeros_like(time) if common is None else common(time)
    voutp, voutn = VAG + cm + vout / 2, VAG + cm - vout / 2
    if swap_outputs:
        voutp, voutn = voutn, voutp
    columns = {"time": time, "v(clk)": column["v(clk)"],
               "v(vinp)": VAG + input_common + vin / 2, "v(vinn)": VAG + input_common - vin / 2,
               "v(voutp)": voutp, "v(voutn)": voutn,
               "v(vag)": column["v(vag)"], "v(xdut.rst)": column["v(xdut.rst)"]}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")


def opening_time():
    return (OPEN_PERIOD + 0.25) * PERIOD


# STEP

def test_differential_step_reads_as_the_single_ended_one(tmp_path):
    single, double = tmp_path / "single.dat", tmp_path / "double.dat"
    write_bench(single, step_input(0.1), f0=1420.0, q=18.0, offset=0.003)
    write_bench(double, step_input(0.1), f0=1420.0, q=18.0, offset=0.003)
    split(double, common=lambda t: 0.007 + 0 * t, input_common=0.2)
    expected = ringfit.measure("step", single)
    result = ringfit.measure("step", double, differential=True)
    for name in ("f0_hz", "q", "dc_gain_db", "offset_mv", "release_mv"):
        assert result[name] == pytest.approx(expected[name], rel=1e-6, abs=1e-6)
    assert result["f0_hz"] == pytest.approx(1420.0, rel=0.002)
    assert result["offset_mv"] == pytest.approx(3.0, abs=0.02)
    assert result["cm_open_mv"] == pytest.approx(7.0, abs=1e-6)


def test_swapped_outputs_are_not_0_db(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    split(path, swap_outputs=True)
    result = run("step", "--differential", path)
    assert result.returncode != 0 and result.stdout == ""
    assert "opposite sign" in result.stderr


def test_ring_at_twice_f0_is_reported_at_twice(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1), f0=2880.0)
    split(path)
    assert ringfit.measure("step", path, differential=True)["f0_hz"] == pytest.approx(2880.0, rel=0.002)


# COMMON MODE

def test_common_mode_at_the_opening_not_before(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    opening = opening_time()
    split(path, common=lambda t: np.where(t < opening - 20e-6, 0.3, -0.012))
    result = ringfit.measure("step", path, differential=True)
    assert result["cm_open_mv"] == pytest.approx(-12.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.005, -0.012), (-0.005, 0.012), (0.012, -0.005), (-0.012, 0.005)])
def test_largest_common_mode_either_order(tmp_path, first, second):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    middle = opening_time() + 100 * PERIOD
    split(path, common=lambda t: np.where(t < middle, first, second))
    result = ringfit.measure("step", path, differential=True)
    assert result["cm_max_mv"] == pytest.approx(1000 * max(abs(first), abs(second)), abs=1e-6)


# RELEASE

def test_release_mode(tmp_path):
    path = tmp_path / "release.dat"
    samples = write_bench(path, lambda t: VAG + 0 * t, periods=30, ring=0.006, phase=1.0, offset=0.0, noise=0.0)
    split(path, common=lambda t: 0.004 + 0 * t)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("release", "--differential", env=env)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"release_mv", "cm_open_mv", "cm_max_mv"}
    assert values["release_mv"] == pytest.approx(1000 * np.max(np.abs(samples)), rel=1e-6)
    assert values["cm_open_mv"] == pytest.approx(4.0, abs=1e-6)


def test_release_needs_samples(tmp_path):
    path = tmp_path / "release.dat"
    write_bench(path, lambda t: VAG + 0 * t, periods=OPEN_PERIOD + 5)
    split(path)
    with pytest.raises(ringfit.FitError):
        ringfit.measure("release", path, differential=True)


# BAD INPUT

def test_single_ended_file_is_no_differential_record(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    result = run("step", "--differential", path)
    assert result.returncode != 0 and result.stdout == ""
    assert "v(vinp)" in result.stderr


def test_missing_side(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    split(path)
    path.write_text(path.read_text().replace("v(voutn)", "v(vfoo)", 1))
    result = run("step", "--differential", path)
    assert result.returncode != 0 and "v(voutn)" in result.stderr


def test_garbled_differential_line(tmp_path):
    path = tmp_path / "step.dat"
    write_bench(path, step_input(0.1))
    split(path)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("step", "--differential", path)
    assert result.returncode != 0 and "does not parse" in result.stderr
