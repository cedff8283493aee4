import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, equations  # noqa: E402


# RATIOS AND POLES

def test_published_ratios():
    f0, q = equations.f0_q_of_ratios(*budget.PUBLISHED_RATIOS)
    assert round(float(f0), 1) == 1509.8
    assert round(float(q), 1) == 20.1


def test_solved_ratios():
    b, e = equations.solve_ratios(1440.0, 19.2, 0.5)
    assert round(b, 5) == 0.58611
    assert round(e, 6) == 0.056705
    f0, q = equations.f0_q_of_ratios(0.5, round(b, 5), round(e, 6))
    assert round(float(f0), 1) == 1440.0
    assert round(float(q), 2) == 19.20


@pytest.mark.parametrize("ratios", [(0.5, 0.58611, 0.056705), (0.5, 0.6427, 0.05672), (0.3, 0.9, 0.1)])
def test_state_space_polynomial_is_closed_form(ratios):
    derived = equations.pole_polynomial(*ratios)
    assert np.allclose(derived, equations.closed_form_polynomial(*ratios), atol=1e-12)


def test_vin_transfer_is_kbz_over_poles():
    k, b, e = 0.5, 0.58611, 0.056705
    num, den = equations.vin_transfer(k, b, e)
    expected_num = np.array([k * b, 0.0])
    expected_den = equations.closed_form_polynomial(k, b, e)
    z = np.exp(1j * np.linspace(0.1, 3.0, 7))
    assert np.allclose(np.polyval(num, z) / np.polyval(den, z),
                       np.polyval(expected_num, z) / np.polyval(expected_den, z))
    assert abs(np.polyval(num, 1.0) / np.polyval(den, 1.0) - 1) < 1e-12


def test_passband_gain():
    b, e = equations.solve_ratios(1440.0, 19.2, 0.5)
    num, den = equations.vin_transfer(0.5, b, e)
    gain_db = 20 * math.log10(abs(equations.gain_at(num, den, 200.0)))
    assert gain_db == pytest.approx(0.173, abs=0.002)


# FINITE GAIN

def test_huge_gain_changes_nothing():
    k, b, e = 0.5, 0.58611, 0.056705
    f0, q = equations.f0_q_of_ratios(k, b, e)
    f0_gain, q_gain = equations.f0_q_finite_gain(k, b, e, 1e9, 1e9)
    assert f0_gain == pytest.approx(float(f0), rel=1e-7)
    assert q_gain == pytest.approx(float(q), rel=1e-6)


def test_64_db_lowers_q_by_a_few_percent():
    k, b, e = 0.5, 0.58611, 0.056705
    _, q = equations.f0_q_of_ratios(k, b, e)
    gain = 10 ** (64 / 20)
    _, q_gain = equations.f0_q_finite_gain(k, b, e, gain, gain)
    shift = q_gain / float(q) - 1
    assert -0.05 < shift < -0.02


# NOISE GAINS

@pytest.mark.parametrize("pole", [0.3, -0.7, 0.95])
def test_first_order_noise_gain(pole):
    num, den = [1.0, 0.0], [1.0, -pole]
    expected = 1 / (1 - pole ** 2)
    assert equations.power_gain_residue(num, den) == pytest.approx(expected, rel=1e-9)
    assert equations.power_gain_sum(num, den) == pytest.approx(expected, rel=1e-9)


def test_delayed_first_order_noise_gain():
    assert equations.power_gain_residue([1.0], [1.0, -0.5]) == pytest.approx(1 / 0.75, rel=1e-9)


@pytest.mark.parametrize("weights", [{"vin": 1.0}, {"v1": 1.0}, {"x1": 1.2, "v1": 1.1}, {"v1": 1.0, "out": 1.0}])
def test_residue_matches_summed_impulse_response(weights):
    num, den = equations.transfer(0.5, 0.58611, 0.056705, weights)
    assert equations.power_gain_residue(num, den) == pytest.approx(equations.power_gain_sum(num, den), rel=1e-8)


def test_input_and_v1_power_gains():
    num, den = equations.vin_transfer(0.5, 0.58611, 0.056705)
    assert equations.power_gain_residue(num, den) == pytest.approx(5.6, abs=0.05)
    num, den = equations.transfer(0.5, 0.58611, 0.056705, {"v1": 1.0})
    assert equations.power_gain_residue(num, den) == pytest.approx(4.8, abs=0.05)


def test_noise_falls_with_capacitance():
    units = budget.PLAN_UNITS
    corner = budget.CORNERS[0]
    small = budget.output_noise(units, corner)["total"]
    large = budget.output_noise(units, corner, cap_multiplier=4.0)["total"]
    assert large == pytest.approx(small / 2, rel=0.05)


# ROUNDING AND MISMATCH

def test_rounding_keeps_shared_capacitors_equal():
    b, e = equations.solve_ratios(1440.0, 19.2, 0.5)
    units = budget.round_to_units(b, e, 0.5)
    assert units["cin"] == units["cfb"] == units["ccpl"]
    f0_error, q_error = budget.ratio_error(units)
    plan_f0, plan_q = budget.ratio_error(budget.PLAN_UNITS)
    assert abs(f0_error / 0.03) ** 2 + abs(q_error / 0.1) ** 2 <= abs(plan_f0 / 0.03) ** 2 + abs(plan_q / 0.1) ** 2
    assert abs(f0_error) < 0.005 and abs(q_error) < 0.01


def test_units_are_the_search_result():
    b, e = equations.solve_ratios(budget.F0_TARGET_HZ, budget.Q_TARGET, budget.K_RATIO)
    assert budget.round_to_units(b, e, budget.K_RATIO) == budget.UNITS


def test_zero_sigma_gives_zero_spread():
    spread = budget.mismatch_spread(budget.PLAN_UNITS, sigma=0.0, draws=200)
    assert spread["f0"] == pytest.approx(0.0, abs=1e-15)
    assert spread["q"] == pytest.approx(0.0, abs=1e-15)
    assert spread["dc_gain_db"] == pytest.approx(0.0, abs=1e-12)


def test_spread_doubles_with_sigma():
    one = budget.mismatch_spread(budget.PLAN_UNITS, sigma=0.002, draws=2000)
    two = budget.mismatch_spread(budget.PLAN_UNITS, sigma=0.004, draws=2000)
    for key in ("f0", "q", "dc_gain_db"):
        assert two[key] / one[key] == pytest.approx(2.0, rel=0.02)


# SETTLING

def test_linear_settling_without_slew():
    tau = 1e-6
    gm = 10e-12 / (0.5 * tau)
    time = equations.settling_time(gm, 10e-12, 0.5, 0.01, 1e-3, 1.0)
    assert time == pytest.approx(tau * math.log(1000), rel=1e-9)


def test_slewing_adds_time():
    gm, c_eff, beta = 20e-6, 12e-12, 0.44
    linear = equations.settling_time(gm, c_eff, beta, 0.2, 1e-3, 1.0)
    slewing = equations.settling_time(gm, c_eff, beta, 0.2, 1e-3, 0.5e-6)
    assert slewing > linear


def test_design_tail_is_the_worst_in_either_order(monkeypatch):
    units = budget.UNITS
    needs = {(corner.name, name): budget.required_tail(corner, beta, c_eff)
             for corner in budget.CORNERS
             for name, (beta, c_eff) in equations.ota_loads(equations.capacitances(units, corner.cap_scale)).items()}
    assert len(set(round(value, 15) for value in needs.values())) == len(needs)
    forward = budget.design_tail(units)
    monkeypatch.setattr(budget, "CORNERS", tuple(reversed(budget.CORNERS)))
    backward = budget.design_tail(units)
    assert forward == backward
    assert forward[0] == max(needs.values())
    assert (forward[1], forward[2]) == max(needs, key=needs.get)


def test_stretch_uses_the_worst_corner_in_either_order(monkeypatch):
    units = budget.UNITS
    forward = budget.stretch_multiplier(units)
    monkeypatch.setattr(budget, "CORNERS", tuple(reversed(budget.CORNERS)))
    assert budget.stretch_multiplier(units) == pytest.approx(forward, rel=1e-6)
    worst = max(budget.CORNERS, key=lambda corner: budget.output_noise(units, corner)["total"])
    assert worst.name == "ff_hot"
    noise = budget.output_noise(units, worst, cap_multiplier=forward)["total"]
    assert budget.dynamic_range_db(noise) == pytest.approx(budget.DR_STRETCH_DB, abs=0.01)


def test_dynamic_range_of_a_known_noise():
    swing_rms = budget.SWING_PEAK_V / math.sqrt(2)
    assert budget.dynamic_range_db(swing_rms / 1000) == pytest.approx(60.0, abs=1e-9)
    assert budget.dynamic_range_db(swing_rms / 500) == pytest.approx(53.98, abs=0.01)


# SETTLING FROM THE BLOCK BENCHES

BLOCK_LOG = """Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
gain_dc             =  7.401388e+01
gm_us = 20
islew_ua = 1.5
fc_integrator_hz = 150000
"""


def test_figures_are_read_by_name(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(BLOCK_LOG + "gm_us = 25\n")
    figures = budget.read_figures(path, budget.BLOCK_FIGURES)
    assert figures == {"gm_us": 25.0, "islew_ua": 1.5, "fc_integrator_hz": 150000.0}


@pytest.mark.parametrize("text, message", [
    (BLOCK_LOG.replace("islew_ua = 1.5\n", ""), "no islew_ua"),
    (BLOCK_LOG.replace("gm_us = 20", "gm_us = failed"), "does not parse"),
    (BLOCK_LOG.replace("gm_us = 20", "gm_us = nan"), "not finite"),
    ("", "no gm_us"),
])
def test_bad_figures_fail(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_figures(path, budget.BLOCK_FIGURES)


def test_missing_run_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.corner_runs(tmp_path, "tt")


def block_figures(gm_us=20.0, islew_ua=100.0, beta=0.4):
    """Figures whose crossover gives OTA1 the feedback factor beta; a large slew current leaves settling linear."""
    c_bench = equations.bench_integrator_load(budget.UNITS)
    return {"gm_us": gm_us, "islew_ua": islew_ua,
            "fc_integrator_hz": beta * gm_us * 1e-6 / (2 * math.pi * c_bench)}


def test_linear_prediction_is_tau_ln_1000():
    prediction = equations.predicted_settling(budget.UNITS, budget.CORNERS[0], block_figures())
    gm, _, beta, c_eff, tau, settle = prediction["OTA1"]
    assert beta == pytest.approx(0.4, rel=1e-9)
    assert gm == pytest.approx(20e-6 * equations.OTA_BIAS_NA["OTA1"] / equations.BLOCK_BIAS_NA, rel=1e-9)
    assert tau == pytest.approx(c_eff / (beta * gm), rel=1e-9)
    assert settle == pytest.approx(tau * math.log(1000), rel=1e-9)


def test_twice_the_gm_halves_the_prediction():
    one = equations.predicted_settling(budget.UNITS, budget.CORNERS[0], block_figures(gm_us=20.0))
    two = equations.predicted_settling(budget.UNITS, budget.CORNERS[0], block_figures(gm_us=40.0))
    for name in one:
        assert one[name][5] / two[name][5] == pytest.approx(2.0, rel=1e-6)


def test_slew_current_adds_time():
    fast = equations.predicted_settling(budget.UNITS, budget.CORNERS[0], block_figures(islew_ua=100.0))
    slow = equations.predicted_settling(budget.UNITS, budget.CORNERS[0], block_figures(islew_ua=0.5))
    assert all(slow[name][5] > fast[name][5] for name in fast)


def test_the_faster_biased_ota_gets_more_gm():
    prediction = equations.predicted_settling(budget.UNITS, budget.CORNERS[0], block_figures())
    ratio = prediction["OTA1"][0] / prediction["OTA2"][0]
    assert ratio == pytest.approx(equations.OTA_BIAS_NA["OTA1"] / equations.OTA_BIAS_NA["OTA2"], rel=1e-9)


# FULLY DIFFERENTIAL

def test_units_fd_are_the_single_ended_counts_at_twice_the_array_area():
    assert budget.UNITS_FD == budget.UNITS
    area = equations.plate_area_um2(budget.UNITS_FD, sides=2)
    fixed = equations.V1_LOAD_PF * 1e3 / equations.CAP_AREA_FF_UM2
    assert area == pytest.approx(2 * (equations.plate_area_um2(budget.UNITS) - fixed), rel=1e-12, abs=0)


def test_fd_estimate_meets_the_target_at_every_corner():
    for corner in budget.CORNERS:
        dr = budget.fd_dynamic_range_db(corner)
        assert budget.DR_FD_TARGET_DB <= dr < budget.MODEL_DR_DB[corner.name] + 20 * math.log10(2)
        assert budget.planned_fd_dynamic_range_db(corner) < dr


def test_fd_estimate_gains_6_db_for_equal_noise_and_3_db_for_kt_c_alone():
    swing_gain = 20 * math.log10(2)
    assert budget.differential_dr_db(61.0, 250e-6, 250e-6) == pytest.approx(61.0 + swing_gain, abs=1e-12)
    for corner in budget.CORNERS:
        kt_c_only = budget.fd_dynamic_range_db(corner, gamma=0.0, flicker=0.0)
        expected = budget.MODEL_DR_DB[corner.name] + swing_gain - 10 * math.log10(2)
        assert kt_c_only == pytest.approx(expected, abs=1e-9)


def test_differential_dr_of_the_same_noise_is_6_db_more():
    noise = 250e-6
    assert budget.dynamic_range_db(noise, 2) - budget.dynamic_range_db(noise) == pytest.approx(20 * math.log10(2),
                                                                                               abs=1e-12)


def test_same_capacitors_gain_6_db_less_the_kt_c_doubling():
    corner = budget.CORNERS[-1]
    caps = equations.capacitances(budget.UNITS, corner.cap_scale, sides=2)
    single = equations.sampled_noise(caps, corner, budget.GAMMA)
    double = equations.sampled_noise(caps, corner, budget.GAMMA, sides=2)
    kt_c = sum(single[name] ** 2 for name in equations.KT_C_SOURCES)
    expected = 20 * math.log10(2) - 10 * math.log10(1 + kt_c / single["total"] ** 2)
    assert (budget.dynamic_range_db(double["total"], 2) - budget.dynamic_range_db(single["total"])
            == pytest.approx(expected, abs=1e-9))


def test_fd_noise_takes_the_fd_v1_load():
    corner = budget.CORNERS[0]
    caps = equations.capacitances(budget.UNITS, corner.cap_scale, sides=2)
    expected = equations.sampled_noise(caps, corner, budget.GAMMA, sides=2)["total"]
    assert budget.output_noise(budget.UNITS, corner, sides=2)["total"] == pytest.approx(expected, rel=1e-12)
    single_load = equations.capacitances(budget.UNITS, corner.cap_scale)
    assert equations.sampled_noise(single_load, corner, budget.GAMMA, sides=2)["total"] < expected


def test_fd_current_adds_the_replica_branch():
    replica = budget.cell_supply_current(2) - budget.cell_supply_current()
    bias = sum(equations.OTA_BIAS_NA.values())
    assert replica == pytest.approx(4 * 50e-9 * bias / equations.BLOCK_BIAS_NA, rel=1e-9)
    assert budget.cell_supply_current(2) < budget.IDD_LIMIT_UA * 1e-6
    assert budget.ota_current(2.2e-6) == pytest.approx(3.4e-6, rel=1e-12)
    assert budget.ota_current(2.2e-6, sides=2) == pytest.approx(3.6e-6, rel=1e-12)


def multiplier(cell, instance):
    """m= of one instance line of a cell netlist."""
    text = (ROOT / "cells" / cell).read_text()
    match = re.search(rf"^{instance}\s.*\sm=(\d+)\s", text, re.MULTILINE)
    assert match, f"no {instance} with m= in cells/{cell}"
    return int(match.group(1))


@pytest.mark.parametrize("cell", ["ota.spice", "ota_fd.spice"])
def test_current_units_match_the_cells(cell):
    assert multiplier(cell, "xmtail") == budget.CELL_TAIL_UNITS
    assert multiplier(cell, "xmps1") == multiplier(cell, "xmps2") == budget.CELL_FOLD_UNITS


def test_replica_and_sink_units_match_ota_fd():
    assert multiplier("ota_fd.spice", "xmpr") == budget.REPLICA_UNITS
    assert multiplier("ota_fd.spice", "xmns1") == budget.CELL_FOLD_UNITS - budget.CELL_TAIL_UNITS // 2
