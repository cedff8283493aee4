import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import budget, equations  # noqa: E402

TT = budget.CORNERS[0]

# ota_block at tt, clean-clone run on commit 81f3112 (signoff/ota.toml, extracted ota)
BLOCK_TT = {"gm_us": 28.2928, "islew_ua": 1.14524, "islew_up_ua": 1.17206, "islew_down_ua": 1.14524,
            "fc_integrator_hz": 165391.0, "fc_follower_hz": 2.15621e6, "pm_follower_deg": 65.2531}


# SECOND-ORDER RESPONSE

def test_far_second_root_leaves_a_single_pole():
    tau = 1e-6
    roots = (complex(-1 / tau), complex(-1e6 / tau))
    time = equations.second_order_settling(roots, 0.1, -0.1 / tau, 1e-4)
    assert time == pytest.approx(tau * math.log(1000), rel=1e-6)
    slower = equations.second_order_settling((complex(-0.5 / tau), roots[1]), 0.1, -0.05 / tau, 1e-4)
    assert slower / time == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("roots", [
    (complex(-1e6), complex(-4e6)),  # overdamped
    (complex(-2e6), complex(-2e6)),  # critically damped
    (complex(-1e6, 2e6), complex(-1e6, -2e6)),  # underdamped, rings through the band
])
def test_settling_matches_an_integrated_response(roots):
    coefficients = np.real(np.poly(roots))
    start, slope, band = 0.1, -2e4, 1e-4

    def derivative(_, state):
        return [state[1], -coefficients[1] * state[1] - coefficients[2] * state[0]]

    time = np.linspace(0, 20e-6, 200001)
    solution = integrate.solve_ivp(derivative, (0, time[-1]), [start, slope], t_eval=time, rtol=1e-10, atol=1e-14)
    outside = np.nonzero(np.abs(solution.y[0]) > band)[0]
    expected = time[outside[-1]]
    assert equations.second_order_settling(roots, start, slope, band) == pytest.approx(expected, abs=2e-10)


def test_root_order_does_not_matter():
    roots = (complex(-1e6), complex(-3e6))
    forward = equations.second_order_settling(roots, 0.1, -1e4, 1e-4)
    backward = equations.second_order_settling(roots[::-1], 0.1, -1e4, 1e-4)
    assert forward == pytest.approx(backward, rel=1e-9)


@pytest.mark.parametrize("roots, band", [
    ((complex(1e6), complex(-3e6)), 1e-4),
    ((complex(-1e6), complex(-3e6)), 0.0),
    ((complex(-1e6), complex(-3e6)), -1e-4),
])
def test_growing_roots_or_no_band_fail(roots, band):
    with pytest.raises(equations.EquationError):
        equations.second_order_settling(roots, 0.1, 0.0, band)


# SLEW AND CHARGE STEP

def test_slew_time_is_the_charge_above_the_linear_range_over_the_current():
    gm, beta, c_eff, current = 30e-6, 0.5, 10e-12, 1e-6
    roots = (complex(-beta * gm / c_eff), complex(-1e12))
    linear = current / (beta * gm)
    slew_time, time = equations.step_settling(gm, beta, c_eff, roots, current, 0.4, 0.2)
    assert slew_time == pytest.approx((0.4 - linear) * c_eff / current, rel=1e-12)
    tau = c_eff / (beta * gm)
    assert time == pytest.approx(slew_time + tau * math.log(linear / 2e-4), rel=1e-6)
    half_slew, _ = equations.step_settling(gm, beta, c_eff, roots, current / 2, 0.4, 0.2)
    assert half_slew > 2 * slew_time


def test_a_small_error_settles_without_slewing():
    gm, beta, c_eff = 30e-6, 0.5, 10e-12
    tau = c_eff / (beta * gm)
    roots = (complex(-1 / tau), complex(-1e12))
    slew_time, time = equations.step_settling(gm, beta, c_eff, roots, 1e-3, -0.01, 0.01)
    assert slew_time == 0.0
    assert time == pytest.approx(tau * math.log(1000), rel=1e-6)


def test_charge_step_starts_the_output_the_wrong_way():
    assert equations.initial_error(0.2, 0.5, 10e-12, 5e-12) == pytest.approx(0.4, rel=1e-12)
    assert equations.initial_error(-0.2, 0.5, 10e-12, 5e-12) == pytest.approx(-0.4, rel=1e-12)
    back = equations.initial_error(-0.2, 0.5, 10e-12, 5e-12, start=0.2, c_reset=2.5e-12)
    assert back == pytest.approx(-0.3, rel=1e-12)


@pytest.mark.parametrize("margin", [0.0, 90.0, -10.0, float("nan")])
def test_margin_outside_a_two_pole_loop_fails(margin):
    with pytest.raises(equations.EquationError):
        equations.non_dominant_pole(1e6, margin)


def test_pole_at_45_degrees_sits_on_the_crossover():
    assert equations.non_dominant_pole(1e6, 45.0) == pytest.approx(2 * math.pi * 1e6, rel=1e-12)
    assert equations.non_dominant_pole(1e6, 60.0) == pytest.approx(2 * math.pi * 1e6 * math.sqrt(3), rel=1e-12)


# NETWORKS

def test_own_loops_are_those_of_the_loading_functions():
    caps = equations.capacitances(budget.UNITS, TT.cap_scale)
    parasitic = equations.SUMMING_NODE_PF * 1e-12
    beta1, c_eff1 = equations.own_loop(equations.transfer_network(caps, "p1", parasitic), "OTA1")
    beta2, c_eff2 = equations.own_loop(equations.transfer_network(caps, "p2", parasitic), "OTA2")
    assert (beta1, c_eff1) == pytest.approx(equations.ota1_loading(caps), rel=1e-12)
    loading = equations.ota2_loading(caps)
    assert (beta2, c_eff2) == pytest.approx((loading["beta_p2"], loading["c_eff_p2"]), rel=1e-12)


def lone_units(*names):
    return dict(budget.UNITS, **{name: 1e-6 for name in names})


def test_lone_loops_have_their_own_crossovers():
    gm = {"OTA1": 35e-6, "OTA2": 21e-6}
    poles = {"OTA1": 1e10, "OTA2": 1e10}
    for phase, name, units in (("p1", "OTA1", lone_units("cfb", "cdamp")), ("p2", "OTA2", lone_units("cdamp"))):
        matrix = equations.transfer_network(equations.capacitances(units, TT.cap_scale), phase, 0.3e-12)
        beta, c_eff = equations.own_loop(matrix, name)
        roots = equations.transfer_modes(matrix, gm, poles)
        assert min(abs(-root.real / (beta * gm[name] / c_eff) - 1) for root in roots) < 1e-3


def test_ota2_holding_vout_slows_ota1():
    caps = equations.capacitances(budget.UNITS, TT.cap_scale)
    matrix = equations.transfer_network(caps, "p1", 0.3e-12)
    beta, c_eff = equations.own_loop(matrix, "OTA1")
    roots = equations.transfer_modes(matrix, {"OTA1": 35e-6, "OTA2": 21e-6}, {"OTA1": 3.7e7, "OTA2": 2.2e7})
    own = beta * 35e-6 / c_eff
    assert 1.05 < own / -roots[0].real < 1.5
    assert all(root.real < 0 for root in roots) and len(roots) == 4


def test_no_transfer_phase_fails():
    with pytest.raises(equations.EquationError):
        equations.transfer_network(equations.capacitances(budget.UNITS), "p3", 0.3e-12)


# PREDICTION FROM THE BLOCK FIGURES

def test_each_step_slews_at_its_own_direction():
    prediction = equations.step_predictions(budget.UNITS, TT, BLOCK_TT)
    share = equations.OTA_BIAS_NA["OTA2"] / equations.BLOCK_BIAS_NA
    steps = prediction["OTA2"]["steps"]
    assert steps["up"]["slew_current"] == pytest.approx(1.17206e-6 * share, rel=1e-12)
    assert steps["down"]["slew_current"] == pytest.approx(1.14524e-6 * share, rel=1e-12)
    assert steps["up"]["error"] > 0 > steps["down"]["error"]


@pytest.mark.parametrize("up, down, slower", [(0.6, 1.2, "up"), (1.2, 0.6, "down")])
def test_the_weaker_direction_settles_last_in_either_order(up, down, slower):
    figures = dict(BLOCK_TT, islew_up_ua=up, islew_down_ua=down)
    prediction = equations.step_predictions(budget.UNITS, TT, figures)["OTA2"]
    assert equations.slower_step(prediction) == slower
    result = equations.predicted_settling(budget.UNITS, TT, figures, steps=True)["OTA2"]
    assert result[5] == prediction["steps"][slower]["time"]
    assert result[1] == pytest.approx(min(up, down) * 1e-6 * 0.75, rel=1e-12)


def test_returning_v1_is_helped_by_ccpl():
    prediction = equations.step_predictions(budget.UNITS, TT, BLOCK_TT)["OTA1"]["steps"]
    assert abs(prediction["down"]["error"]) < abs(prediction["up"]["error"])
    assert prediction["down"]["time"] < prediction["up"]["time"]


def test_fully_differential_sides_slew_at_half_the_differential_current():
    figures = dict(BLOCK_TT, fc_integrator_hz=155000.0)
    single = equations.step_predictions(budget.UNITS, TT, figures)
    double = equations.step_predictions(budget.UNITS, TT, figures, sides=2)
    for name in single:
        for direction in equations.SETTLE_STEPS:
            ratio = single[name]["steps"][direction]["slew_current"] / double[name]["steps"][direction]["slew_current"]
            assert ratio == pytest.approx(2.0, rel=1e-12)


def test_known_tt_prediction_of_echolp():
    # Settle bench of the same run: OTA1 8.83 us, OTA2 6.93 us.
    prediction = equations.predicted_settling(budget.UNITS, TT, BLOCK_TT, steps=True)
    assert prediction["OTA1"][5] * 1e6 == pytest.approx(8.02, abs=0.05)
    assert prediction["OTA2"][5] * 1e6 == pytest.approx(5.57, abs=0.05)


def test_the_former_call_still_gives_the_single_pole_prediction():
    old = {name: BLOCK_TT[name] for name in ("gm_us", "islew_ua", "fc_integrator_hz")}
    caps = equations.capacitances(budget.UNITS, TT.cap_scale)
    prediction = equations.predicted_settling(budget.UNITS, TT, old, caps=caps)
    assert prediction["OTA1"][5] * 1e6 == pytest.approx(6.60, abs=0.01)


@pytest.mark.parametrize("name", equations.STEP_FIGURES)
def test_a_missing_figure_fails(name):
    figures = {key: value for key, value in BLOCK_TT.items() if key != name}
    with pytest.raises(equations.EquationError, match=name):
        equations.predicted_settling(budget.UNITS, TT, figures, steps=True)


@pytest.mark.parametrize("name, value", [("islew_down_ua", 0.0), ("gm_us", -1.0), ("pm_follower_deg", 95.0),
                                         ("fc_integrator_hz", 1e9)])
def test_an_impossible_figure_fails(name, value):
    with pytest.raises(equations.EquationError):
        equations.step_predictions(budget.UNITS, TT, dict(BLOCK_TT, **{name: value}))


# BUDGET RUN FOLDERS

def write_run(root, block_bench, cell, log, settle="t_settle_us = 9\nt_settle_1_us = 9\nt_settle_2_us = 7\n"):
    for bench in (block_bench, "settle"):
        folder = root / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* {cell}, extracted by the project\n")
    (root / "spec" / block_bench / "tt" / "run.log").write_text(log)
    (root / "spec" / "settle" / "tt" / "post.log").write_text(settle)


def block_log(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_fd_run_reads_its_own_block_bench(tmp_path):
    write_run(tmp_path, "ota_fd_block", "ota_fd", block_log(BLOCK_TT))
    figures = budget.corner_runs(tmp_path, "tt", "ota_fd_block")
    assert figures["islew_up_ua"] == 1.17206 and figures["pm_follower_deg"] == 65.2531
    assert figures["ota_netlist"] == "extracted"


@pytest.mark.parametrize("drop", ["islew_down_ua", "fc_follower_hz"])
def test_run_without_a_step_figure_fails(tmp_path, drop):
    write_run(tmp_path, "ota_block", "ota", block_log({k: v for k, v in BLOCK_TT.items() if k != drop}))
    with pytest.raises(budget.BudgetError, match=drop):
        budget.corner_runs(tmp_path, "tt")


def test_garbled_direction_fails(tmp_path):
    write_run(tmp_path, "ota_block", "ota", block_log(dict(BLOCK_TT, islew_up_ua="nan")))
    with pytest.raises(budget.BudgetError, match="not finite"):
        budget.corner_runs(tmp_path, "tt")


# YIELD ESTIMATE

def test_yield_sample_takes_the_slower_ota(tmp_path):
    from model import yield_estimate
    (tmp_path / "block.log").write_text(block_log(BLOCK_TT))
    caps = equations.capacitances(budget.UNITS, TT.cap_scale)
    parasitic = equations.block_parasitic(budget.UNITS, TT, BLOCK_TT)
    settle = yield_estimate.sample_settling(tmp_path, TT, budget.UNITS, caps, parasitic)
    assert settle == pytest.approx(8.02, abs=0.05)


@pytest.mark.parametrize("text", ["", block_log(dict(BLOCK_TT, islew_down_ua="failed"))])
def test_yield_sample_without_a_block_figure_fails(tmp_path, text):
    from model import yield_estimate
    (tmp_path / "block.log").write_text(text)
    with pytest.raises(budget.BudgetError):
        yield_estimate.sample_settling(tmp_path, TT, budget.UNITS, equations.capacitances(budget.UNITS), 0.3e-12)


# PARASITIC OF THE NOMINAL RUN

# A mismatch sample of BLOCK_TT whose bench crossover alone would give the summing nodes a negative parasitic
CROSSOVER_HIGH = dict(BLOCK_TT, fc_integrator_hz=BLOCK_TT["fc_integrator_hz"] * 1.05)


def test_given_parasitic_sets_both_feedback_factors():
    caps = equations.capacitances(budget.UNITS, TT.cap_scale)
    for parasitic in (0.1e-12, 0.6e-12):
        prediction = equations.step_predictions(budget.UNITS, TT, CROSSOVER_HIGH, parasitic=parasitic)
        summing = caps["cin"] + caps["cfb"] + caps["cdamp"] + parasitic
        assert prediction["OTA1"]["beta"] == pytest.approx(caps["c1"] / (caps["c1"] + summing), rel=1e-12)
        assert prediction["OTA2"]["beta"] == pytest.approx(caps["c2"] / (caps["c2"] + caps["ccpl"] + parasitic),
                                                           rel=1e-12)


def test_sample_with_a_high_crossover_takes_the_nominal_parasitic():
    with pytest.raises(equations.EquationError, match="feedback factor"):
        equations.step_predictions(budget.UNITS, TT, CROSSOVER_HIGH)
    parasitic = equations.block_parasitic(budget.UNITS, TT, BLOCK_TT)
    sample = equations.predicted_settling(budget.UNITS, TT, CROSSOVER_HIGH, steps=True, parasitic=parasitic)
    assert sample["OTA1"][5] * 1e6 == pytest.approx(8.02, abs=0.05)
    assert sample == equations.predicted_settling(budget.UNITS, TT, BLOCK_TT, steps=True)


def test_nominal_parasitic_of_a_known_crossover():
    # The bench crossover that a parasitic of 0.4 pF gives, from the two-pole loop of the follower's pole.
    caps = equations.capacitances(budget.UNITS, TT.cap_scale)
    beta = caps["c1"] / (caps["c1"] + caps["cin"] + caps["cfb"] + caps["cdamp"] + 0.4e-12)
    unity = beta * BLOCK_TT["gm_us"] * 1e-6 / equations.bench_integrator_load(budget.UNITS, TT.cap_scale)
    pole = equations.non_dominant_pole(BLOCK_TT["fc_follower_hz"], BLOCK_TT["pm_follower_deg"])
    crossover = math.sqrt((math.sqrt(1 + 4 * unity ** 2 / pole ** 2) - 1) * pole ** 2 / 2) / (2 * math.pi)
    figures = dict(BLOCK_TT, fc_integrator_hz=crossover)
    assert equations.block_parasitic(budget.UNITS, TT, figures) == pytest.approx(0.4e-12, rel=1e-9)


@pytest.mark.parametrize("parasitic", [-0.1e-12, math.nan, math.inf])
def test_an_impossible_parasitic_fails(parasitic):
    with pytest.raises(equations.EquationError, match="parasitic"):
        equations.step_predictions(budget.UNITS, TT, BLOCK_TT, parasitic=parasitic)


def test_single_pole_prediction_takes_no_parasitic():
    with pytest.raises(equations.EquationError, match="parasitic"):
        equations.predicted_settling(budget.UNITS, TT, BLOCK_TT, parasitic=0.3e-12)
