import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ringfit  # noqa: E402
from model import bench, bench_fd, budget, equations, measure, filter as model_filter  # noqa: E402
from test_model import place, write_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1 / equations.FCLK_HZ
UNIT_FF = 49 * 1.5 + 28 * 0.040  # 7 um x 7 um at 1.5 fF/um2 and 0.040 fF/um
AREA, PERIMETER = 1.5e-15, 40e-18


def swap_sides(columns):
    """The same record with every p and n column exchanged."""
    swapped = {}
    for name, values in columns.items():
        if name.endswith("p)"):
            name = name[:-2] + "n)"
        elif name.endswith("n)") and name != "v(vin)":
            name = name[:-2] + "p)"
        swapped[name] = values
    return swapped


def tanh_curve(limit, gain, scale=1.0):
    error = 2.0 * np.sinh(np.linspace(-6, 6, 2401)) / math.sinh(6)
    output = limit * np.tanh(gain * error / limit)
    return model_filter.CurveOta(scale * (output + error), scale * output)


def params_for(sides, curves, stage=(0.9, 1.0)):
    settling = {"OTA1": (0, 0, 0, 0, 1e-6, 8e-6), "OTA2": (0, 0, 0, 0, 1e-6, 8e-6)}
    return {"sides": sides, "corner": budget.CORNERS[0], "caps": equations.capacitances(budget.UNITS, sides=sides),
            "settling": settling, "curves": curves, "gamma": 3.5, "flicker": 1e-11,
            "stage_swing": {"low": stage[0], "corner": stage[1]}}


# DIFFERENTIAL STATIC CURVES

def test_static_curves_of_known_gains(tmp_path):
    curves, common = bench_fd.static_curves(place(tmp_path, "model_fd_static.dat", "static.dat"))
    gains = {name: curve.gain() for name, curve in curves.items()}
    assert gains == pytest.approx({"ota1_low": 1000.0, "ota2_low": 500.0, "ota1": 2000.0, "ota2": 800.0},
                                  rel=1e-6, abs=0)
    assert curves["ota1"].output[-1] == pytest.approx(2000 / 2001, rel=1e-9, abs=0)
    assert common == pytest.approx(0.002, rel=1e-6, abs=0)


def test_static_curves_with_a_side_swapped(tmp_path):
    table = ringfit.read_table(CASES / "model_fd_static.dat", ["v(shift)", "v(aglow)", "v(vag)"] +
                               [f"v({p}{s})" for p in bench_fd.STATIC_CURVES.values() for s in "pn"])
    write_table(tmp_path / "static.dat", swap_sides(table))
    curves, _ = bench_fd.static_curves(tmp_path)
    assert curves["ota1"].output[-1] == pytest.approx(-2000 / 2001, rel=1e-9, abs=0)
    with pytest.raises(model_filter.ModelError, match="no gain"):
        curves["ota1"].gain()


@pytest.mark.parametrize("first, second", [(0.015, 0.005), (0.005, 0.015)])
def test_static_common_mode_takes_the_worst(tmp_path, first, second):
    table = ringfit.read_table(CASES / "model_fd_static.dat", ["v(shift)", "v(aglow)", "v(vag)"] +
                               [f"v({p}{s})" for p in bench_fd.STATIC_CURVES.values() for s in "pn"])
    for name, shift in (("o1c", first), ("o2l", second)):
        table[f"v({name}p)"] = table[f"v({name}p)"] + shift
        table[f"v({name}n)"] = table[f"v({name}n)"] + shift
    write_table(tmp_path / "static.dat", table)
    _, common = bench_fd.static_curves(tmp_path)
    assert common == pytest.approx(0.017, rel=1e-6, abs=0)


def test_static_common_mode_off_vag_fails():
    target = np.linspace(-1.0, 1.0, 21)
    output = target * 0.999
    reference = np.full(21, 0.6)
    curve, worst = bench_fd.differential_curve(target, 0.6 + 0.019 + output / 2, 0.6 + 0.019 - output / 2,
                                               reference, "ota1")
    assert worst == pytest.approx(0.019, rel=1e-9, abs=0)

    # Off at the saturated ends only, which the check leaves alone
    ends = np.where(np.abs(output) > 0.5, 0.1, 0.0)
    bench_fd.differential_curve(target, 0.6 + ends + output / 2, 0.6 + ends - output / 2, reference, "ota1")
    with pytest.raises(bench.BenchError, match="common mode 25.0 mV"):
        bench_fd.differential_curve(target, 0.625 + output / 2, 0.625 - output / 2, reference, "ota1")


@pytest.mark.parametrize("case, message", [
    ("model_fd_static_garbled.dat", "does not parse"),
    ("model_static.dat", r"no column v\(o1lp\)"),
])
def test_static_curves_bad_files(tmp_path, case, message):
    with pytest.raises(ringfit.FitError, match=message):
        bench_fd.static_curves(place(tmp_path, case, "static.dat"))


# DIFFERENTIAL DISTORTION

CUBIC_LEVEL_V = 0.8  # differential stage level at which the cubic gives exactly 1 % THD


def cubic_columns(even=0.0, odd_on_one_side=0.0):
    """Stages whose differential output is -(x - c x^3) for a differential input x of each level.

    sin^3 = (3 sin - sin 3) / 4, so the THD is c a^2 / (4 - 3 c a^2), 1 % at CUBIC_LEVEL_V. even adds
    even x^2 on both sides, which the difference cancels.
    """
    cubic = 0.04 / (1.03 * CUBIC_LEVEL_V ** 2)
    time = np.arange(0, bench_fd.SINE_STOP_S + 1e-9, 2e-6)
    columns = {"time": time}
    for prefix, reference in (("l", 0.54), ("c", 0.6)):
        for index, level in enumerate(bench_fd.SINE_LEVELS_V, start=1):
            x = level * np.sin(2 * np.pi * 200 * time)
            y = -(x - cubic * x ** 3)
            columns[f"v({prefix}{index}p)"] = reference + y / 2 + even * x ** 2 + odd_on_one_side * x ** 2
            columns[f"v({prefix}{index}n)"] = reference - y / 2 + even * x ** 2
    return columns, cubic


def test_sine_swings_of_a_known_cubic(tmp_path):
    columns, cubic = cubic_columns(even=0.2)
    write_table(tmp_path / "sine.dat", columns)
    swings = bench_fd.sine_swings(tmp_path)
    expected = CUBIC_LEVEL_V - 0.75 * cubic * CUBIC_LEVEL_V ** 3
    assert swings["low"] == pytest.approx(expected, rel=1e-4, abs=0)
    assert swings["corner"] == pytest.approx(expected, rel=1e-4, abs=0)

    write_table(tmp_path / "sine.dat", swap_sides(columns))
    assert bench_fd.sine_swings(tmp_path) == pytest.approx(swings, rel=1e-9, abs=0)


def test_sine_swings_see_an_even_term_on_one_side(tmp_path):
    columns, _ = cubic_columns(odd_on_one_side=0.05)
    write_table(tmp_path / "sine.dat", columns)
    swings = bench_fd.sine_swings(tmp_path)
    assert swings["low"] < 0.6 * CUBIC_LEVEL_V


def test_sine_swings_bad_files(tmp_path):
    with pytest.raises(ringfit.FitError, match="cannot read"):
        bench_fd.sine_swings(tmp_path)
    columns, _ = cubic_columns()
    write_table(tmp_path / "sine.dat", {name: values for name, values in columns.items() if name != "v(c16n)"})
    with pytest.raises(ringfit.FitError, match=r"no column v\(c16n\)"):
        bench_fd.sine_swings(tmp_path)
    write_table(tmp_path / "sine.dat", {name: values[:1500] for name, values in columns.items()})
    with pytest.raises(measure.MeasureError, match="spans"):
        bench_fd.sine_swings(tmp_path)
    write_table(tmp_path / "sine.dat", columns)
    text = (tmp_path / "sine.dat").read_text()
    middle = text.index("\n", len(text) // 2) + 1
    (tmp_path / "sine.dat").write_text(text[:middle] + text[middle:].replace("e-01", "e-0l", 1))
    with pytest.raises(ringfit.FitError, match="does not parse"):
        bench_fd.sine_swings(tmp_path)


def test_model_swing_of_a_differential_curve_is_twice_that_of_one_side():
    single = {name: tanh_curve(0.5, 100.0) for name in ("ota1", "ota2", "ota1_low", "ota2_low")}
    double = {name: tanh_curve(0.5, 100.0, scale=2.0) for name in single}
    one = bench.evaluate(params_for(1, single, stage=(5.0, 5.0)))
    two = bench.evaluate(params_for(2, double, stage=(5.0, 5.0)))
    assert two["swing_model_v"] == pytest.approx(2 * one["swing_model_v"], rel=1e-9, abs=0)
    assert two["swing_v"] == pytest.approx(2 * one["swing_v"], rel=1e-9, abs=0)
    assert 0.5 < two["swing_v"] < 1.0
    assert (two["f0_hz"], two["q"]) == pytest.approx((one["f0_hz"], one["q"]), rel=1e-12, abs=0)


def test_model_takes_the_stage_swing_when_smaller():
    curves = {name: tanh_curve(0.5, 100.0, scale=2.0) for name in ("ota1", "ota2", "ota1_low", "ota2_low")}
    figures = bench.evaluate(params_for(2, curves, stage=(0.4, 5.0)))
    assert figures["swing_v"] == 0.4
    assert figures["dr_db"] == pytest.approx(20 * math.log10(0.4 / math.sqrt(2) / figures["noise"]["total"]),
                                             rel=1e-12, abs=0)


# DIFFERENTIAL NOISE

def test_differential_noise_sum():
    curves = {name: model_filter.CurveOta(np.linspace(-1, 1, 41), np.linspace(-1, 1, 41) * 5000 / 5001)
              for name in ("ota1", "ota2", "ota1_low", "ota2_low")}
    swing = {"low": 0.5, "corner": 0.5}
    one = bench.evaluate(params_for(1, curves), swing=swing)["noise"]
    params = params_for(2, curves)
    params["caps"] = equations.capacitances(budget.UNITS, sides=1)
    two = bench.evaluate(params, swing=swing)["noise"]
    for name in equations.KT_C_SOURCES:
        assert two[name] == pytest.approx(math.sqrt(2) * one[name], rel=1e-9, abs=0)
    for name in ("OTA1 in p1", "OTA2 in p2", "OTA2 in p1", "OTA1 flicker", "OTA2 flicker"):
        assert two[name] == pytest.approx(one[name], rel=1e-9, abs=0)
    rows = [value for name, value in two.items() if name != "total"]
    assert two["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in rows)), rel=1e-12, abs=0)
    assert len(rows) == 8


def test_sides_must_be_one_or_two():
    curves = {name: tanh_curve(0.5, 100.0) for name in ("ota1", "ota2", "ota1_low", "ota2_low")}
    with pytest.raises(equations.EquationError):
        bench.evaluate(params_for(3, curves), swing={"low": 0.5, "corner": 0.5})


# DIFFERENTIAL STEP

def step_columns(periods=40, step_period=8, f0=1440.0, q=19.2, level=0.1, opening=2):
    ramp = 50e-9
    edges = np.arange(1, periods + 1) * PERIOD
    time = np.unique(np.concatenate([np.arange(0, periods * PERIOD, PERIOD / 16), edges - ramp / 2,
                                     edges + ramp / 2, edges - 200e-9]))
    time = time[time <= (periods - 0.25) * PERIOD]
    clk = np.interp(np.mod(time, PERIOD), [0, ramp / 2, PERIOD / 2 - ramp / 2, PERIOD / 2 + ramp / 2,
                                           PERIOD - ramp / 2, PERIOD], [0.6, 1.2, 1.2, 0, 0, 0.6])
    r, theta = ringfit.pole_of(f0, q, PERIOD)
    count = np.arange(periods) - step_period
    held = np.where(count >= 0, level * (1 - r ** count * np.cos(theta * count + 0.4) / math.cos(0.4)), 0.0)
    moves = (np.arange(periods) + 0.5) * PERIOD
    knots = np.column_stack([moves, moves + 1e-6]).ravel()
    vout = np.interp(time, knots, np.column_stack([np.concatenate([[0.0], held[:-1]]), held]).ravel())
    jump = (step_period + 0.25) * PERIOD
    vin = np.interp(time, [jump, jump + 1e-6], [0.0, level])
    reset = np.interp(time, [(opening + 0.25) * PERIOD, (opening + 0.25) * PERIOD + 1e-6], [1.2, 0])
    return {"time": time, "v(clk)": clk, "v(vinp)": 0.6 + vin / 2, "v(vinn)": 0.6 - vin / 2,
            "v(voutp)": 0.61 + vout / 2, "v(voutn)": 0.61 - vout / 2, "v(vag)": np.full(len(time), 0.6),
            "v(xdut.rst)": reset}


def test_step_f0_of_a_known_differential_ring(tmp_path):
    write_table(tmp_path / "step.dat", step_columns())
    assert bench.step_f0(tmp_path, differential=True) == pytest.approx((1440.0, 19.2), rel=1e-6, abs=0)
    write_table(tmp_path / "step.dat", step_columns(f0=1200.0, q=10.0))
    assert bench.step_f0(tmp_path, differential=True) == pytest.approx((1200.0, 10.0), rel=1e-6, abs=0)


def test_step_f0_with_both_sides_swapped(tmp_path):
    write_table(tmp_path / "step.dat", swap_sides(step_columns()))
    assert bench.step_f0(tmp_path, differential=True) == pytest.approx((1440.0, 19.2), rel=1e-6, abs=0)


@pytest.mark.parametrize("swapped", [("v(voutp)", "v(voutn)"), ("v(vinp)", "v(vinn)")])
def test_step_f0_with_one_side_swapped_fails(tmp_path, swapped):
    columns = step_columns()
    first, second = swapped
    columns[first], columns[second] = columns[second], columns[first]
    write_table(tmp_path / "step.dat", columns)
    with pytest.raises(bench.BenchError, match="opposite sign"):
        bench.step_f0(tmp_path, differential=True)


def test_step_f0_bad_files(tmp_path):
    with pytest.raises(ringfit.FitError, match="cannot read"):
        bench.step_f0(tmp_path, differential=True)
    columns = step_columns()
    write_table(tmp_path / "step.dat", {name: values for name, values in columns.items() if name != "v(voutn)"})
    with pytest.raises(ringfit.FitError, match=r"no column v\(voutn\)"):
        bench.step_f0(tmp_path, differential=True)
    write_table(tmp_path / "step.dat", step_columns(periods=24))
    with pytest.raises(bench.BenchError, match="samples after the step"):
        bench.step_f0(tmp_path, differential=True)
    write_table(tmp_path / "step.dat", columns)
    text = (tmp_path / "step.dat").read_text()
    middle = text.index("\n", len(text) // 2) + 1
    (tmp_path / "step.dat").write_text(text[:middle] + text[middle:].replace("e-01", "e-O1", 1))
    with pytest.raises(ringfit.FitError, match="does not parse"):
        bench.step_f0(tmp_path, differential=True)


# CAPACITORS OF BOTH SIDES

def test_read_capacitors_of_a_small_differential_netlist():
    caps = model_filter.read_differential_capacitors(CASES / "model_fd_top.spice", CASES / "model_fd_cells.spice",
                                                     AREA, PERIMETER)
    assert caps.counts() == {"cin": 2, "cfb": 2, "ccpl": 2, "c1": 3, "c2": 4, "cdamp": 1, "cload1": 2}
    expected = {"cin": 2 * UNIT_FF, "cfb": 2 * UNIT_FF, "ccpl": 2 * UNIT_FF, "c1": 3 * UNIT_FF, "c2": 4 * UNIT_FF,
                "cdamp": 35 * 1.5 + 24 * 0.040, "cload1": 2 * UNIT_FF}
    assert caps.totals() == pytest.approx({name: value * 1e-15 for name, value in expected.items()}, rel=1e-12, abs=0)


def test_read_capacitors_of_echolp_fd():
    caps = model_filter.read_differential_capacitors(ROOT / "cells" / "echolp_fd.spice", ROOT / "cells" / "cmfb.spice",
                                                     AREA, PERIMETER)
    assert caps.counts() == {**budget.UNITS_FD, "cload1": equations.CMFB_SENSE_UNITS}
    assert caps.totals()["c2"] == pytest.approx(169 * UNIT_FF * 1e-15, rel=1e-12, abs=0)
    assert caps.totals()["cload1"] == pytest.approx(equations.v1_load(sides=2), rel=1e-12, abs=0)


def test_read_capacitors_with_the_sides_renamed(tmp_path):
    other = {"p": "n", "n": "p", "P": "N", "N": "P"}
    wider = "xcdampn_0 x1n voutn cap_cmim w=6u"
    text = (CASES / "model_fd_top.spice").read_text().replace("xcdampn_0 x1n voutn cap_cmim w=5u", wider)
    assert wider in text
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if "cap_cmim" in fields:
            name, index = fields[0].split("_")
            fields[0] = f"{name[:-1]}{other[name[-1]]}_{index}"
            fields[1:3] = [node[:-1] + other[node[-1]] for node in fields[1:3]]
        lines.append(" ".join(fields))
    (tmp_path / "top.spice").write_text(text)
    (tmp_path / "renamed.spice").write_text("\n".join(lines) + "\n")
    assert "xc1n_0 x1n v1n cap_cmim" in (tmp_path / "renamed.spice").read_text()
    cells = CASES / "model_fd_cells.spice"
    nominal = model_filter.read_differential_capacitors(tmp_path / "top.spice", cells, AREA, PERIMETER)
    renamed = model_filter.read_differential_capacitors(tmp_path / "renamed.spice", cells, AREA, PERIMETER)
    for side in "pn":
        assert renamed.sides[side].totals() == nominal.sides[other[side]].totals()
    assert nominal.sides["p"].totals()["cdamp"] < nominal.sides["n"].totals()["cdamp"]
    assert renamed.totals()["cdamp"] == pytest.approx((35 + 42) / 2 * 1.5e-15 + (24 + 26) / 2 * 40e-18, rel=1e-12,
                                                      abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("xc1p_2 x1p v1p", "xc1p_2 x1n v1n", "reaches x1n of the other side"),
    ("xc2n_3 x2n voutn", "xc2n_3 voutn x2n", "do not mirror"),
    ("xc2n_3 x2n voutn cap_cmim w=7u l=7u\n", "", "4 units on side p and 3 on side n"),
    ("xcinn_0 cintn cinbn cap_cmim w=7u l=7u\nxcinn_1 cintn cinbn cap_cmim w=7u l=7u\n", "",
     "cin has no units on side n"),
    ("XCDAMPP_0 x1p voutp cap_cmim w=5u l=7u\nxcdampn_0 x1n voutn cap_cmim w=5u l=7u\n", "", "side p has no cdamp"),
    ("xcfbp_1 cfbtp cfbbp cap_cmim w=7u l=7u", "xcfbp_1 cfbtp cfbbp cap_cmim w=7u l=7u m=2", "not read"),
    ("xccplp_0", "xccpl_0", "not read"),
])
def test_read_differential_capacitors_fails(tmp_path, old, new, message):
    text = (CASES / "model_fd_top.spice").read_text()
    assert old in text
    netlist = tmp_path / "top.spice"
    netlist.write_text(text.replace(old, new))
    with pytest.raises(model_filter.ModelError, match=message):
        model_filter.read_differential_capacitors(netlist, CASES / "model_fd_cells.spice", AREA, PERIMETER)


def test_read_differential_capacitors_needs_cmfb(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "model_fd_cells.spice").read_text().replace("cmfb", "cmfb2"))
    with pytest.raises(model_filter.ModelError, match="no subcircuit cmfb"):
        model_filter.read_differential_capacitors(CASES / "model_fd_top.spice", cells, AREA, PERIMETER)
    cells.write_text((CASES / "model_fd_cells.spice").read_text().replace("xcsn_1 cmc outn cap_cmim w=7u l=7u\n", ""))
    with pytest.raises(model_filter.ModelError, match="cs has 2 units on side p and 1 on side n"):
        model_filter.read_differential_capacitors(CASES / "model_fd_top.spice", cells, AREA, PERIMETER)
    with pytest.raises(OSError):
        model_filter.read_differential_capacitors(CASES / "model_fd_top.spice", tmp_path / "none.spice", AREA,
                                                  PERIMETER)


def test_drawn_differential_capacitors():
    caps = model_filter.read_differential_capacitors(ROOT / "cells" / "echolp_fd.spice", ROOT / "cells" / "cmfb.spice",
                                                     AREA, PERIMETER)
    first = caps.drawn(np.random.default_rng(20240))
    again = caps.drawn(np.random.default_rng(20240))
    assert first.totals() == again.totals()
    assert not np.array_equal(first.sides["p"].units["c1"], first.sides["n"].units["c1"])
    assert first.totals()["c1"] == pytest.approx(
        (np.sum(first.sides["p"].units["c1"]) + np.sum(first.sides["n"].units["c1"])) / 2, rel=1e-12, abs=0)


# COMMAND

def test_bench_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench_fd.main(["bench_fd"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector o1lp'; exit 0", "Error: no such vector"),
    ("exit 1", "ngspice stopped with 1"),
    ("exit 0", "cannot read"),
])
def test_bench_fails_with_its_simulation(tmp_path, monkeypatch, capsys, script, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin")
    for name, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", CASES / "model_header.spice"),
                        ("SIGNOFF_NETLIST", CASES / "model_fd_cells.spice"), ("SIGNOFF_CORNER", "ss_cold"),
                        ("SIGNOFF_TEMP", "0"), ("SIGNOFF_VDD", "1.08")):
        monkeypatch.setenv(name, str(value))
    assert bench_fd.main(["bench_fd"]) == 1
    assert message in capsys.readouterr().err


def test_a_figure_that_is_not_finite_fails(capsys):
    assert bench.emit("model_fd", {"dr_db": 60.0, "f0_error_pct": math.nan}) == 1
    output = capsys.readouterr()
    assert "f0_error_pct is not finite" in output.err
    assert output.out == ""
    assert bench.emit("model_fd", {"dr_db": 60.0}) == 0
    assert capsys.readouterr().out == "dr_db = 60\n"
