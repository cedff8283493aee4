import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import equations  # noqa: E402

UNITS = {"cin": 83, "cfb": 83, "ccpl": 83, "c1": 139, "c2": 169, "cdamp": 8}
HOT = equations.Corner("hot", 70.0, 0.9)


# UNIT CAPACITOR

def test_unit_capacitance_of_a_7_um_square():
    assert equations.unit_capacitance() == pytest.approx((1.5 * 49 + 0.040 * 28) * 1e-15, rel=1e-12, abs=0)
    assert equations.unit_capacitance(1.1) == pytest.approx(1.1 * 74.62e-15, rel=1e-12, abs=0)


def test_capacitances_at_a_corner():
    caps = equations.capacitances(UNITS, 0.9)
    assert caps["c1"] == pytest.approx(139 * 0.9 * 74.62e-15, rel=1e-12, abs=0)
    assert caps["cload1"] == pytest.approx(0.9 * 2e-12, rel=1e-12, abs=0)


def test_fully_differential_v1_load_is_the_sense_capacitors():
    caps = equations.capacitances(UNITS, 0.9, sides=2)
    assert caps["cload1"] == pytest.approx(4 * 0.9 * 74.62e-15, rel=1e-12, abs=0)
    assert caps["c1"] == pytest.approx(equations.capacitances(UNITS, 0.9)["c1"], rel=1e-12, abs=0)


def test_plate_area_doubles_the_arrays_without_the_fixed_load():
    single = equations.plate_area_um2(UNITS)
    assert single == pytest.approx(565 * 49 + 2000 / 1.5, rel=1e-12, abs=0)
    assert equations.plate_area_um2(UNITS, sides=2) == pytest.approx(2 * 565 * 49, rel=1e-12, abs=0)


@pytest.mark.parametrize("sides", [0, 3])
def test_v1_load_of_a_wrong_side_count_fails(sides):
    with pytest.raises(equations.EquationError):
        equations.v1_load(sides)


@pytest.mark.parametrize("units", [
    {name: count for name, count in UNITS.items() if name != "c2"},
    {**UNITS, "cdamp": 0},
    {**UNITS, "ccpl": -83},
    {**UNITS, "c1": math.nan},
    {**UNITS, "cin": "83"},
])
def test_missing_or_garbled_counts_fail(units):
    with pytest.raises(equations.EquationError):
        equations.capacitances(units)


def test_ratios_need_every_capacitor():
    with pytest.raises(equations.EquationError, match="ccpl"):
        equations.ratios_of({name: count for name, count in UNITS.items() if name != "ccpl"})


# TRANSFERS

def test_dc_gain_is_cin_over_cfb():
    ratios = equations.ratios_of({**UNITS, "cin": 166})
    num, den = equations.vin_transfer(ratios["k"], ratios["b"], ratios["e"], ratios["b_in"])
    assert np.polyval(num, 1.0) / np.polyval(den, 1.0) == pytest.approx(2.0, rel=1e-12, abs=0)


def test_unknown_model_input_fails():
    with pytest.raises(equations.EquationError, match="vdd"):
        equations.transfer(0.5, 0.58611, 0.056705, {"vdd": 1.0})


# NOISE

def test_kt_c_of_one_picofarad():
    kt = equations.BOLTZMANN * 300.0
    assert equations.kt_c_variance(kt, 1e-12) == pytest.approx(2 * 1.380649e-23 * 300.0 / 1e-12, rel=1e-12, abs=0)
    assert equations.kt_c_variance(kt, 1e-12, sides=2) == pytest.approx(4 * kt / 1e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("sides", [0, 3, 1.5, "2"])
def test_sides_other_than_one_or_two_fail(sides):
    with pytest.raises(equations.EquationError):
        equations.noise_sources(equations.capacitances(UNITS), HOT, 3.5, sides)
    with pytest.raises(equations.EquationError):
        equations.output_swing(0.28, sides)


def test_differential_kt_c_power_doubles_and_ota_noise_does_not():
    caps = equations.capacitances(UNITS, HOT.cap_scale)
    single = equations.noise_sources(caps, HOT, 3.5)
    double = equations.noise_sources(caps, HOT, 3.5, sides=2)
    assert set(single) == set(double)
    for name in single:
        factor = 2.0 if name in equations.KT_C_SOURCES else 1.0
        assert double[name][0] == pytest.approx(factor * single[name][0], rel=1e-12, abs=0)


def test_differential_noise_gain_is_the_single_ended_one_per_side():
    caps = equations.capacitances(UNITS, HOT.cap_scale)
    single = equations.noise_sources(caps, HOT, 3.5)
    double = equations.noise_sources(caps, HOT, 3.5, sides=2)
    for name in single:
        assert double[name][1:] == single[name][1:]
        assert equations.noise_gain(caps, double[name][2]) == equations.noise_gain(caps, single[name][2])


def test_differential_total_adds_the_kt_c_power_once_more():
    caps = equations.capacitances(UNITS, HOT.cap_scale)
    single = equations.sampled_noise(caps, HOT, 3.5)
    double = equations.sampled_noise(caps, HOT, 3.5, sides=2)
    kt_c = sum(single[name] ** 2 for name in equations.KT_C_SOURCES)
    assert double["total"] ** 2 == pytest.approx(single["total"] ** 2 + kt_c, rel=1e-12, abs=0)
    for name in equations.KT_C_SOURCES:
        assert double[name] == pytest.approx(math.sqrt(2) * single[name], rel=1e-12, abs=0)


def test_input_kt_c_power_gain():
    caps = equations.capacitances(UNITS)
    variance, point, weights = equations.noise_sources(caps, HOT, 3.5)["Cin kT/C"]
    assert point == "vin"
    assert equations.noise_gain(caps, weights) == pytest.approx(5.6, abs=0.05)


# SWING AND DYNAMIC RANGE

def test_differential_swing_doubles_and_adds_6_db():
    assert equations.output_swing(0.28, sides=2) == pytest.approx(0.56, rel=1e-12, abs=0)
    single = equations.dynamic_range_db(equations.output_swing(0.28), 250e-6)
    double = equations.dynamic_range_db(equations.output_swing(0.28, sides=2), 250e-6)
    assert double - single == pytest.approx(20 * math.log10(2), rel=1e-12, abs=0)
    assert equations.dynamic_range_db(0.28, 0.28 / math.sqrt(2) / 1000) == pytest.approx(60.0, abs=1e-9)


# SETTLING

def test_settling_from_the_capacitors_takes_their_feedback_factor():
    figures = {"gm_us": 20.0, "islew_ua": 100.0, "fc_integrator_hz": 1.0}
    prediction = equations.predicted_settling(UNITS, HOT, figures, bench_beta=False)
    beta, c_eff = equations.ota1_loading(equations.capacitances(UNITS, HOT.cap_scale))
    assert prediction["OTA1"][2] == pytest.approx(beta, rel=1e-12, abs=0)
    assert prediction["OTA1"][3] == pytest.approx(c_eff, rel=1e-12, abs=0)
    gm = 20e-6 * equations.OTA_BIAS_NA["OTA1"] / equations.BLOCK_BIAS_NA
    assert prediction["OTA1"][5] == pytest.approx(c_eff / (beta * gm) * math.log(1000), rel=1e-9, abs=0)
