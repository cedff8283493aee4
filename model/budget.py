import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import equations  # noqa: E402
from model.equations import (  # noqa: E402
    BLOCK_BIAS_NA, CAP_AREA_FF_UM2, CAP_PERIMETER_FF_UM, CMFB_SENSE_UNITS, FCLK_HZ, KT_C_SOURCES,
    OTA_BIAS_NA, PASSBAND_HZ, SETTLE_ACCURACY, SETTLE_STEP_V, STEP_FIGURES, UNIT_L_UM, UNIT_W_UM, V1_LOAD_PF,
    Corner, EquationError, capacitances,
    check_sides, f0_q_finite_gain, f0_q_of_ratios, gain_at, noise_gain, noise_sources, ota_loads, output_swing,
    plate_area_um2, power_gain_sum, predicted_settling, ratios_of, sampled_noise, settled_ratios,
    settling_residual, settling_time, slower_step, solve_ratios, step_predictions, thermal_voltage, transfer,
    unit_area_term, unit_capacitance, unit_perimeter_term, unit_sigma, vin_transfer)

# The ring fit's tests and the measurement code take these from the budget.
from model.equations import BOLTZMANN, closed_form_polynomial  # noqa: E402, F401

# PARAMETERS

F0_TARGET_HZ = 1440.0
Q_TARGET = 19.2
F0_LIMIT = 0.03  # relative
Q_LIMIT = 0.10  # relative
K_RATIO = 0.5
PUBLISHED_RATIOS = (0.5000, 0.6427, 0.05672)  # k, b, e of the section 6 example

PLAN_UNITS = {"cin": 83, "cfb": 83, "ccpl": 83, "c1": 141, "c2": 166, "cdamp": 8}  # start of the search
UNIT_SEARCH_SPAN = 3  # units either side of the ideal count
UNITS = {"cin": 83, "cfb": 83, "ccpl": 83, "c1": 139, "c2": 169, "cdamp": 8}  # search result, used by the cells
UNITS_FD = dict(UNITS)  # per side
MISMATCH_DRAWS = 10000
SEED = 20240

GAMMAS = (3.0, 3.5, 4.0)
GAMMA = 3.5

SWING_PEAK_V = 0.28  # 1%-THD at 200 Hz, 1.08 V, ss_cold
DR_LIMIT_DB = 56.0
DR_STRETCH_DB = 62.0

SIDES_FD = 2
DR_FD_TARGET_DB = 63.0

# echolp on the model bench, clean-clone CI run on commit 8808d0e
MODEL_DR_DB = {"tt": 62.37, "ss_cold": 63.12, "ss_hot": 61.92, "ff_hot": 61.38}
MODEL_FLICKER_V = (60e-6, 67e-6)  # OTA flicker at vout, rms, lowest and highest over the corners

SETTLE_DESIGN_US = 10.0
SETTLE_LIMIT_US = 15.0
SLOPE_FACTOR = 1.3
IDD_LIMIT_UA = 8.0

# OTA cell, in units of 50 nA
UNIT_CURRENT_UA = 0.05
CELL_TAIL_UNITS = 44
CELL_FOLD_UNITS = 29  # each side
CELL_TAIL_UA = CELL_TAIL_UNITS * UNIT_CURRENT_UA
CELL_FOLD_UA = CELL_FOLD_UNITS * UNIT_CURRENT_UA
OUTPUT_BRANCH_RATIO = (2 * CELL_FOLD_UA - CELL_TAIL_UA) / CELL_TAIL_UA  # both output branches, relative to the tail
OTA_BIAS_BRANCH_UA = 0.2 + 6 * UNIT_CURRENT_UA  # at 200 nA: the reference, the tail reference of 4 units, two cascode branches
BIAS_BRANCH_RATIO = OTA_BIAS_BRANCH_UA / CELL_TAIL_UA
REPLICA_UNITS = 4  # fold units of the ota_fd sink replica; 3 return through tail units, 1 through the sink
REPLICA_BRANCH_RATIO = REPLICA_UNITS * UNIT_CURRENT_UA / CELL_TAIL_UA
IREF_UA = 0.1
CLKGEN_UA = 0.031  # clkgen_block at tt, schematic

CORNERS = (
    Corner("tt", 27.0, 1.0),
    Corner("ss_cold", 0.0, 1.1),
    Corner("ss_hot", 70.0, 1.1),
    Corner("ff_hot", 70.0, 0.9),
)


# ROUNDING TO UNITS

def ratio_error(units, f0=F0_TARGET_HZ, q=Q_TARGET):
    ratios = ratios_of(units)
    f, qq = f0_q_of_ratios(ratios["k"], ratios["b"], ratios["e"])
    return float(f / f0 - 1), float(qq / q - 1)


def round_to_units(b, e, k, plan=PLAN_UNITS, span=UNIT_SEARCH_SPAN):
    """Unit counts near the plan with the smallest f0 and Q error, each
    weighed against its limit. Cin, Cfb and Ccpl stay equal."""
    best = None
    shared = plan["cin"]
    for n in range(shared - span, shared + span + 1):
        for c1 in range(round(n / b) - span, round(n / b) + span + 1):
            for c2 in range(round(n / k) - span, round(n / k) + span + 1):
                for cd in range(round(e * c1) - 1, round(e * c1) + 2):
                    units = {"cin": n, "cfb": n, "ccpl": n, "c1": c1, "c2": c2, "cdamp": cd}
                    f0_error, q_error = ratio_error(units)
                    cost = (f0_error / F0_LIMIT) ** 2 + (q_error / Q_LIMIT) ** 2
                    key = (round(cost, 12), abs(sum(units.values()) - sum(plan.values())))
                    if best is None or key < best[0]:
                        best = (key, units)
    return best[1]


# MISMATCH

def draw_capacitors(units, sigma, draws, seed=SEED):
    """Each capacitor as the sum of its own unit instances."""
    rng = np.random.default_rng(seed)
    area = unit_area_term()
    perimeter = unit_perimeter_term()
    values = {}
    for name in sorted(units):
        spread = rng.standard_normal((draws, units[name]))
        values[name] = np.sum(area * (1 + sigma * spread) + perimeter, axis=1)
    return values


def mismatch_spread(units, sigma=None, draws=MISMATCH_DRAWS, seed=SEED):
    """Relative sigma of f0 and Q, and sigma of the DC gain in dB."""
    sigma = unit_sigma() if sigma is None else sigma
    caps = draw_capacitors(units, sigma, draws, seed)
    k = caps["ccpl"] / caps["c2"]
    b = caps["cfb"] / caps["c1"]
    e = caps["cdamp"] / caps["c1"]
    f0, q = f0_q_of_ratios(k, b, e)
    dc_gain_db = 20 * np.log10(caps["cin"] / caps["cfb"])
    return {
        "f0_mean_hz": float(np.mean(f0)),
        "f0": float(np.std(f0) / np.mean(f0)),
        "q_mean": float(np.mean(q)),
        "q": float(np.std(q) / np.mean(q)),
        "dc_gain_db": float(np.std(dc_gain_db)),
    }


# SETTLING AND SIZING

def transconductance(tail, corner):
    """Weak inversion, half the tail in each input transistor."""
    return tail / 2 / (SLOPE_FACTOR * thermal_voltage(corner))


def ota_settling(tail, corner, beta, c_eff, step=SETTLE_STEP_V, accuracy=SETTLE_ACCURACY, slew_current=None):
    slew = tail if slew_current is None else slew_current
    return settling_time(transconductance(tail, corner), c_eff, beta, step, accuracy, slew)


def required_tail(corner, beta, c_eff, target=SETTLE_DESIGN_US * 1e-6):
    """Tail current that settles the step in the target time; the OTA slews at its tail."""
    return optimize.brentq(lambda tail: ota_settling(tail, corner, beta, c_eff) - target, 1e-9, 1e-3, xtol=1e-13)


def ota_current(tail, sides=1):
    """The fully differential OTA has two output branches of fold less half the tail, as much as the mirror
    and output branch of ota, and adds its sink replica."""
    if check_sides(sides) == SIDES_FD:
        return tail * (1 + OUTPUT_BRANCH_RATIO + BIAS_BRANCH_RATIO + REPLICA_BRANCH_RATIO)
    return tail * (1 + OUTPUT_BRANCH_RATIO + BIAS_BRANCH_RATIO)


def cell_tail(name):
    """Tail current of the OTA cell at the bias that the bias cell gives OTA name."""
    return CELL_TAIL_UA * 1e-6 * OTA_BIAS_NA[name] / BLOCK_BIAS_NA


def design_tail(units, cap_multiplier=1.0, sides=1):
    """Largest tail over corners and both OTAs, with the corner of the worst case."""
    worst = (0.0, None, None)
    for corner in CORNERS:
        for name, (beta, c_eff) in ota_loads(capacitances(units, corner.cap_scale * cap_multiplier, sides)).items():
            tail = required_tail(corner, beta, c_eff)
            if tail > worst[0]:
                worst = (tail, corner.name, name)
    return worst


def supply_current(tail):
    """Both OTAs with the same tail."""
    return 2 * ota_current(tail) + (IREF_UA + CLKGEN_UA) * 1e-6


def cell_supply_current(sides=1):
    """The cells as built, each OTA at its own bias."""
    return sum(ota_current(cell_tail(name), sides) for name in OTA_BIAS_NA) + (IREF_UA + CLKGEN_UA) * 1e-6


# NOISE

def output_noise(units, corner, gamma=GAMMA, cap_multiplier=1.0, sides=1):
    """rms contribution of each source at vout and the total, in V."""
    return sampled_noise(capacitances(units, corner.cap_scale * cap_multiplier, sides), corner, gamma, sides)


def dynamic_range_db(noise_rms, sides=1):
    return equations.dynamic_range_db(output_swing(SWING_PEAK_V, sides), noise_rms)


def stretch_multiplier(units, target=DR_STRETCH_DB, gamma=GAMMA):
    """Capacitance multiplier that meets the target dynamic range at the worst corner."""
    def shortfall(multiplier):
        worst = min(dynamic_range_db(output_noise(units, corner, gamma, multiplier)["total"])
                    for corner in CORNERS)
        return worst - target
    if shortfall(1.0) >= 0:
        return 1.0
    return optimize.brentq(shortfall, 1.0, 100.0, xtol=1e-4)


# FULLY DIFFERENTIAL ESTIMATE

def noise_with_flicker(units, corner, sides=1, gamma=GAMMA, flicker=MODEL_FLICKER_V[0]):
    """rms output noise of the budget's white sources and the OTA flicker. A fully differential OTA of the
    same devices adds its flicker once, as ota does."""
    return math.hypot(output_noise(units, corner, gamma, sides=sides)["total"], flicker)


def differential_dr_db(single_dr_db, single_noise, double_noise):
    """dr of echolp_fd from that of echolp at the same corner and the rms noise of each at its output."""
    swing_gain = 20 * math.log10(output_swing(1.0, SIDES_FD) / output_swing(1.0))
    return single_dr_db + swing_gain - 20 * math.log10(double_noise / single_noise)


def fd_dynamic_range_db(corner, gamma=GAMMA, flicker=MODEL_FLICKER_V[0]):
    """dr of echolp_fd from the model bench dr of echolp at the corner."""
    single = noise_with_flicker(UNITS, corner, 1, gamma, flicker)
    double = noise_with_flicker(UNITS_FD, corner, SIDES_FD, gamma, flicker)
    return differential_dr_db(MODEL_DR_DB[corner.name], single, double)


def planned_fd_dynamic_range_db(corner):
    """dr of echolp_fd at the planned swing with white noise only."""
    return dynamic_range_db(output_noise(UNITS_FD, corner, sides=SIDES_FD)["total"], SIDES_FD)


# REPORT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ratio_section(b, e, units):
    f0_pub, q_pub = f0_q_of_ratios(*PUBLISHED_RATIOS)
    num, den = vin_transfer(K_RATIO, b, e)
    passband_db = 20 * math.log10(abs(gain_at(num, den, PASSBAND_HZ)))
    v1_over_vout = {}
    for freq in (PASSBAND_HZ, F0_TARGET_HZ):
        z = np.exp(2j * np.pi * freq / FCLK_HZ)
        v1_over_vout[freq] = abs((z - 1) / (K_RATIO * z))
    ratios = ratios_of(units)
    plan = ratios_of(PLAN_UNITS)
    f0, q = f0_q_of_ratios(ratios["k"], ratios["b"], ratios["e"])
    plan_f0, plan_q = f0_q_of_ratios(plan["k"], plan["b"], plan["e"])
    f0_error, q_error = ratio_error(units)
    plan_f0_error, plan_q_error = ratio_error(PLAN_UNITS)
    total = sum(units.values())

    def error(value, target):
        return f"{(value / target - 1) * 100:+.3f} %"

    return [
        "## Ratios", "",
        "The loop is the two-integrator filter of Vittoz, \"Micropower Switched-Capacitor Circuits\", section 6, "
        "with b = Cin/C1 = Cfb/C1, e = Cdamp/C1 and k = Ccpl/C2. The pole polynomial "
        "z^2 + (kb + ke - 2) z + (1 - ke) is derived from the charge equations of one period. "
        f"The published ratios place the poles at {f0_pub:.1f} Hz and Q = {q_pub:.1f}, so b and e are solved "
        f"again for {F0_TARGET_HZ:.0f} Hz and Q = {Q_TARGET}.", "",
        f"We keep k = {K_RATIO}. Through the second integrator v1 = vout (z - 1) / (k z), so v1 is "
        f"{v1_over_vout[PASSBAND_HZ]:.2f} of vout at {PASSBAND_HZ:.0f} Hz and {v1_over_vout[F0_TARGET_HZ]:.2f} "
        f"of vout at f0. OTA1 never limits the {PASSBAND_HZ:.0f} Hz swing, and a larger k would only remove its "
        f"{20 * math.log10(v1_over_vout[F0_TARGET_HZ]):.1f} dB excess at f0.", "",
        table(["quantity", "published", "target"],
              [["k", f"{PUBLISHED_RATIOS[0]:.4f}", f"{K_RATIO:.4f}"],
               ["b", f"{PUBLISHED_RATIOS[1]:.4f}", f"{b:.5f}"],
               ["e", f"{PUBLISHED_RATIOS[2]:.5f}", f"{e:.6f}"],
               ["f0 (Hz)", f"{f0_pub:.1f}", f"{F0_TARGET_HZ:.1f}"],
               ["Q", f"{q_pub:.2f}", f"{Q_TARGET:.2f}"],
               [f"gain at {PASSBAND_HZ:.0f} Hz (dB)", "", f"{passband_db:+.3f}"]]), "",
        f"The unit counts are searched within {UNIT_SEARCH_SPAN} units of the ideal counts for the smallest f0 and "
        f"Q error, each weighed against its limit ({F0_LIMIT:.0%} and {Q_LIMIT:.0%}). Cin, Cfb and Ccpl are kept "
        f"equal, so the DC gain is exactly 1. The search moves k to {ratios['k']:.3f}, which brings the f0 error "
        f"from {plan_f0_error * 100:+.2f} % with the starting counts to {f0_error * 100:+.3f} % while Q stays "
        f"within {abs(q_error) * 100:.2f} %. The cells use these counts.", "",
        table(["capacitor", "units", "pF at typical"],
              [[name, units[name], f"{units[name] * unit_capacitance() * 1e12:.3f}"]
               for name in ("cin", "cfb", "ccpl", "c1", "c2", "cdamp")]
              + [["total", total, f"{total * unit_capacitance() * 1e12:.2f}"]]), "",
        table(["quantity", "target", "starting counts", "chosen counts", "error"],
              [["k", f"{K_RATIO:.5f}", f"{plan['k']:.5f}", f"{ratios['k']:.5f}", error(ratios["k"], K_RATIO)],
               ["b", f"{b:.5f}", f"{plan['b']:.5f}", f"{ratios['b']:.5f}", error(ratios["b"], b)],
               ["e", f"{e:.6f}", f"{plan['e']:.6f}", f"{ratios['e']:.6f}", error(ratios["e"], e)],
               ["f0 (Hz)", f"{F0_TARGET_HZ:.1f}", f"{plan_f0:.2f}", f"{f0:.2f}", f"{f0_error * 100:+.3f} %"],
               ["Q", f"{Q_TARGET:.2f}", f"{plan_q:.3f}", f"{q:.3f}", f"{q_error * 100:+.3f} %"]]), ""]


def unit_section():
    return [
        "## Unit capacitor", "",
        f"The unit is a cap_cmim of {UNIT_W_UM:.0f} x {UNIT_L_UM:.0f} um. The corner factors of the PDK "
        "(cap_carea and cap_cpara) scale every capacitor alike, so the ratios do not move while the noise does. "
        "Mismatch is drawn per unit instance on the area term.", "",
        table(["quantity", "value"],
              [["area term (fF/um2)", f"{CAP_AREA_FF_UM2}"],
               ["perimeter term (aF/um)", f"{CAP_PERIMETER_FF_UM * 1000:.0f}"],
               ["unit at typical (fF)", f"{unit_capacitance() * 1e15:.2f}"],
               ["unit at wcs, factor 1.1 (fF)", f"{unit_capacitance(1.1) * 1e15:.2f}"],
               ["unit at bcs, factor 0.9 (fF)", f"{unit_capacitance(0.9) * 1e15:.2f}"],
               ["area sigma, 1 % / sqrt(area in um2)", f"{unit_sigma() * 100:.3f} %"]]), ""]


def mismatch_section(units):
    spread = mismatch_spread(units)
    f0_hz = spread["f0"] * spread["f0_mean_hz"]
    return [
        "## Capacitor mismatch", "",
        f"A Monte Carlo run of {MISMATCH_DRAWS} draws (seed {SEED}) sums the unit instances of every capacitor. "
        "The spread is far inside the limits, so mismatch does not size the units.", "",
        table(["quantity", "sigma", "3 sigma", "limit"],
              [["f0", f"{f0_hz:.3f} Hz ({spread['f0'] * 100:.4f} %)",
                f"{3 * f0_hz:.3f} Hz ({3 * spread['f0'] * 100:.4f} %)", f"{F0_LIMIT:.0%}"],
               ["Q", f"{spread['q'] * 100:.4f} %", f"{3 * spread['q'] * 100:.4f} %", f"{Q_LIMIT:.0%}"],
               ["DC gain", f"{spread['dc_gain_db'] * 1000:.2f} mdB", f"{3 * spread['dc_gain_db'] * 1000:.2f} mdB",
                "0.25 dB"]]), ""]


def finite_gain_section(units):
    ratios = ratios_of(units)
    f0_ideal, q_ideal = f0_q_of_ratios(ratios["k"], ratios["b"], ratios["e"])
    rows = []
    q_shift = {}
    for gain_db in (64, 70, 74, 80):
        gain = 10 ** (gain_db / 20)
        f0, q = f0_q_finite_gain(ratios["k"], ratios["b"], ratios["e"], gain, gain)
        num, den = vin_transfer(ratios["k"], ratios["b"], ratios["e"], ratios["b_in"], gain, gain)
        dc_db = 20 * math.log10(abs(np.polyval(num, 1.0) / np.polyval(den, 1.0)))
        q_shift[gain_db] = q / q_ideal - 1
        rows.append([f"{gain_db}", f"{(f0 / f0_ideal - 1) * 100:+.3f}", f"{q_shift[gain_db] * 100:+.2f}",
                     f"{dc_db * 1000:+.4f}"])
    return [
        "## Finite OTA gain", "",
        "With a finite DC gain A each summing node sits at -v/A. The charge equations are solved with that "
        "for the state update of one period, with the same gain in both OTAs. The charge left on the summing "
        f"nodes makes both integrators lossy, so Q falls. At 64 dB Q moves by {q_shift[64] * 100:+.2f} %, "
        "close to the hand estimate of -3.4 %.", "",
        table(["A (dB)", "f0 shift (%)", "Q shift (%)", "DC gain (mdB)"], rows), ""]


# SETTLING FROM THE BLOCK BENCHES

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CELL_LABEL = re.compile(r"^\* (\w+)(, extracted by .+)?$")
BLOCK_FIGURES = ("gm_us", "islew_ua", "fc_integrator_hz")
SETTLE_FIGURES = ("t_settle_1_us", "t_settle_2_us")


class BudgetError(Exception):
    pass


def printed_figures(path, names=None):
    """The last value printed as 'name = number' for each name (every name when names is None), in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from error
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and (names is None or match.group(1) in names):
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BudgetError(f"{path}: {match.group(1)} does not parse: {match.group(2)!r}") from error
            if not math.isfinite(value):
                raise BudgetError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    return found


def read_figures(path, names):
    """printed_figures, where every name must be there."""
    found = printed_figures(path, names)
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return found


def netlists(run):
    """Each cell of a signoff run folder, as schematic or extracted, from the labels in its cells.spice."""
    path = Path(run) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from error
    cells = {}
    for line in lines[1:]:
        match = CELL_LABEL.match(line)
        # An extracted cell's label is followed by a plain one of the same name.
        if match and cells.get(match.group(1)) != "extracted":
            cells[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not cells:
        raise BudgetError(f"{path}: no cell label")
    return cells


def corner_runs(folder, corner, block_bench="ota_block"):
    """Figures of the block bench and the settle run at one corner, from a signoff sim output folder."""
    spec = Path(folder) / "spec"
    names = BLOCK_FIGURES + tuple(name for name in STEP_FIGURES if name not in BLOCK_FIGURES)
    figures = read_figures(spec / block_bench / corner / "run.log", names)
    figures.update(read_figures(spec / "settle" / corner / "post.log", SETTLE_FIGURES))
    sources = {netlists(spec / bench / corner)["ota" if block_bench == "ota_block" else "ota_fd"]
               for bench in (block_bench, "settle")}
    if len(sources) != 1:
        raise BudgetError(f"{block_bench} and settle simulated different OTA netlists at {corner}")
    figures["ota_netlist"] = sources.pop()
    return figures


def settling_rows(units, runs, sides):
    """Per corner and OTA: the step prediction, the former single-pole one and the settle bench."""
    rows = []
    for corner in CORNERS:
        figures = runs[corner.name]
        steps = step_predictions(units, corner, figures, sides=sides)
        single = predicted_settling(units, corner, figures, caps=capacitances(units, corner.cap_scale, sides))
        for index, name in enumerate(steps, start=1):
            prediction = steps[name]
            slower = prediction["steps"][slower_step(prediction)]
            rows.append({"corner": corner.name, "ota": name, "prediction": prediction, "slower": slower,
                         "single": single[name][5], "measured": figures[f"t_settle_{index}_us"] * 1e-6})
    return rows


def settling_table(rows):
    lines = []
    for row in rows:
        prediction, steps = row["prediction"], row["prediction"]["steps"]
        lines.append([row["corner"], row["ota"], f"{prediction['gm'] * 1e6:.1f}",
                      f"{steps['up']['slew_current'] * 1e6:.2f} / {steps['down']['slew_current'] * 1e6:.2f}",
                      f"{prediction['beta']:.3f}", f"{prediction['c_eff'] * 1e12:.2f}",
                      f"{abs(steps['up']['error']) * 1e3:.0f} / {abs(steps['down']['error']) * 1e3:.0f}",
                      f"{-1e6 / prediction['roots'][0].real:.2f} / {-1e6 / prediction['roots'][1].real:.2f}",
                      f"{steps['up']['time'] * 1e6:.2f} / {steps['down']['time'] * 1e6:.2f}",
                      f"{row['single'] * 1e6:.2f}", f"{row['measured'] * 1e6:.2f}",
                      f"{row['slower']['time'] / row['measured']:.2f}"])
    return table(["corner", "OTA", "gm (uS)", "slew current up / down (uA)", "beta", "C_eff (pF)",
                  "initial error up / down (mV)", "slowest modes (us)", "predicted up / down (us)",
                  "slew and single pole (us)", "settle bench (us)", "predicted / bench"], lines)


def settling_section(units, runs, run_name, fd_runs=None, fd_run_name=None):
    ratios = ratios_of(units)
    f0_ideal, q_ideal = f0_q_of_ratios(ratios["k"], ratios["b"], ratios["e"])
    rows = settling_rows(units, runs, 1)
    sources = " and ".join(sorted({runs[corner.name]["ota_netlist"] for corner in CORNERS}))
    fd_rows = settling_rows(UNITS_FD, fd_runs, SIDES_FD) if fd_runs is not None else []
    every = rows + fd_rows
    ratios_seen = [row["slower"]["time"] / row["measured"] for row in every]
    singles = [row["measured"] / row["single"] for row in rows]
    kick = {name: [abs(row["prediction"]["steps"]["up"]["error"]) / SETTLE_STEP_V
                   for row in every if row["ota"] == name] for name in OTA_BIAS_NA}
    own = [row["prediction"] for row in every if row["ota"] == "OTA1"]
    coupling = [loop["tau"] * loop["beta"] * loop["gm"] / loop["c_eff"] for loop in own]

    limit_tau = SETTLE_LIMIT_US * 1e-6 / math.log(1 / SETTLE_ACCURACY)
    limit_eps = settling_residual(limit_tau, SETTLE_LIMIT_US * 1e-6)
    limit = settled_ratios(ratios, limit_eps, limit_eps)
    f0, q = f0_q_of_ratios(limit["k"], limit["b"], limit["e"])
    shifts = [[f"both OTAs at the {SETTLE_LIMIT_US:.0f} us settling limit", f"{limit_eps:.1e}", f"{limit_eps:.1e}",
               f"{(f0 / f0_ideal - 1) * 100:+.1e}", f"{(q / q_ideal - 1) * 100:+.1e}", "0"]]
    lines = [
        "## Incomplete settling", "",
        f"Each OTA's step of {SETTLE_STEP_V * 1000:.0f} mV is predicted in three parts:", "",
        "- The charge that the transfer moves lands on the summing node at once, and the output error is that "
        "jump over beta. The output therefore starts the wrong way, and the error to settle is the step times "
        f"1 + beta C_f / C_eff, where C_f is C1 or C2. That is {min(kick['OTA1']):.2f} to "
        f"{max(kick['OTA1']):.2f} for OTA1 and {min(kick['OTA2']):.2f} to {max(kick['OTA2']):.2f} for OTA2. "
        "Ccpl's plate, reset to vag in p2, takes v1 part of the way back when v1 returns to vag.",
        "- The OTA slews at the current it delivers in the direction of the step (islew_up_ua or islew_down_ua "
        "of the block bench) until the linear current beta gm e takes over.",
        "- The rest settles with the two slowest modes of both OTA loops on the capacitors of the transfer "
        "phase, each OTA a gm with its non-dominant pole. The pole follows from the follower's crossover and "
        "phase margin in the block bench. In p1 Cfb and Cdamp tie x1 to vout, which OTA2 holds through its "
        f"own loop, so OTA1's slowest mode is {min(coupling):.2f} to {max(coupling):.2f} times its own loop's "
        "C_eff / (beta gm). OTA2 sees OTA1 only through Cdamp.", "",
        f"gm, both slew currents and the pole are taken at the block bias of {BLOCK_BIAS_NA:.0f} nA and "
        f"scaled with the bias to the {OTA_BIAS_NA['OTA1']:.0f} nA of OTA1 and the {OTA_BIAS_NA['OTA2']:.0f} nA "
        "of OTA2. The bench integrator's crossover gives the capacitance of the input pair on each summing node. "
        "Each OTA has two steps in the settle bench, up from vag and back, and the slower counts. In echolp_fd "
        "the block figures are differential, so each side slews at half the differential current, and the "
        "half circuit has gm and the capacitors of a side with cmfb's sense capacitors on every output.", "",
        f"The table compares the settle bench (run {run_name}) with the prediction. Both come from runs with the "
        f"{sources} OTA and the other cells as schematics. The column of the slew and single pole is the "
        "former estimate, which slews at the smaller current through the step alone and settles with "
        f"C_eff / (beta gm). In echolp the settle bench took {min(singles):.2f} to {max(singles):.2f} times that.", "",
        "echolp:", "",
        settling_table(rows), ""]
    if fd_runs is not None:
        fd_sources = " and ".join(sorted({fd_runs[corner.name]["ota_netlist"] for corner in CORNERS}))
        lines += [f"echolp_fd (run {fd_run_name}, {fd_sources} ota_fd):", "", settling_table(fd_rows), ""]
    lines += [
        f"Over {'both products' if fd_runs is not None else 'echolp'} the prediction is {min(ratios_seen):.2f} "
        f"to {max(ratios_seen):.2f} times the settle bench. It runs shortest for OTA2's falling step in echolp. "
        "The block bench steps the non-inverting input, but in the filter the step lands on the inverting one, "
        "so while vout falls x2 sits up to 0.27 V above vag and lifts the pair's tail. The steered input device "
        "then works in triode and the other keeps part of the tail, which the mirror no longer sinks. In the "
        "settle deck at tt with OTA2's devices probed (build/settling-probe, extracted OTA), the output sink "
        "falls from 0.92 to 0.71 uA over the first 2.5 us, against 0.86 uA from islew_down_ua, while the off "
        "input device carries 0.15 to 0.24 uA. A rising vout pulls x2 below vag instead, the clamp then takes "
        "the whole deficit of the fold node, and the OTA sources 1.0 to 1.27 uA over the first 1.6 us, against "
        "0.88 uA from islew_up_ua. "
        "The estimate also leaves out the switch resistances and the wire loads.", "",
        "To first order a residual error eps scales the effective b by (1 - eps1) and k by (1 - eps2). "
        "Cin and Cfb share the OTA1 transfer, so the DC gain does not move.", "",
        table(["case", "eps1", "eps2", "f0 shift (%)", "Q shift (%)", "DC gain shift (dB)"], shifts), ""]
    return lines


def noise_section(units, noise):
    caps = capacitances(units)
    sources = noise_sources(caps, CORNERS[0], GAMMA)
    gains = {name: noise_gain(caps, weights) for name, (_, _, weights) in sources.items()}
    ratios = ratios_of(units)
    agreement = 0.0
    for name, (_, _, weights) in sources.items():
        num, den = transfer(ratios["k"], ratios["b"], ratios["e"], weights, ratios["b_in"])
        agreement = max(agreement, abs(power_gain_sum(num, den) / gains[name] - 1))
    gain_v1 = noise_gain(caps, {"v1": 1.0})
    rows = [[name, point, f"{gains[name]:.2f}"] + [f"{noise[corner.name][name] * 1e6:.1f}" for corner in CORNERS]
            for name, (_, point, _) in sources.items()]
    rows.append(["total", "", ""] + [f"{noise[corner.name]['total'] * 1e6:.1f}" for corner in CORNERS])
    gamma_rows = [[f"{gamma}"] + [f"{output_noise(units, corner, gamma)['total'] * 1e6:.1f}" for corner in CORNERS]
                  for gamma in GAMMAS]
    return [
        "## Noise", "",
        "Every switched capacitor adds a sample of variance 2 kT / C per period at its injection point "
        "(Vittoz, section 4). Cdamp is not switched and adds none.", "",
        "An OTA of excess factor gamma has an input noise density of 4 gamma kT / gm, and its closed loop has "
        "a noise bandwidth of beta gm / (4 C_eff). The sample left on its load then has a variance of "
        "gamma kT / (beta C_eff) at the output and gamma kT beta / C_eff at the summing node (compare Vittoz, "
        "eq. 5.11). Taking gamma kT / C_eff at the summing node would overstate the OTA noise by 1 / beta. "
        "The charge that Cin and Cfb carry off x1 (or Ccpl off x2) stays in the loop, while the rest of the "
        "output error is seen only by the capacitor that samples it. OTA2 is sampled twice, through Ccpl at the "
        "end of p2 and through Cfb at the end of p1. No capacitor samples OTA1 in p2.", "",
        "Each white source reaches vout through its own transfer function from the state equations, and its power "
        "gain is the sum of the squared impulse response (Vittoz, eq. 6.2 and 6.4). The residue formula and a "
        f"summed impulse response of 100000 samples agree within {agreement:.0e}. The power gain is "
        f"{gains['Cin kT/C']:.2f} from the input and {gain_v1:.2f} from v1. The output samples hold all the noise "
        f"folded into 0 to {FCLK_HZ / 2:.0f} Hz, so the integrated output noise from 1 Hz to {FCLK_HZ / 2:.0f} Hz "
        f"equals the total sampled variance. The table uses gamma = {GAMMA}.", "",
        table(["source", "referred to", "power gain"] + [f"{corner.name} (uV rms)" for corner in CORNERS], rows), "",
        table(["gamma"] + [f"{corner.name} total (uV rms)" for corner in CORNERS], gamma_rows), ""]


def dynamic_range_section(units, noise):
    dr = {corner.name: dynamic_range_db(noise[corner.name]["total"]) for corner in CORNERS}
    multiplier = stretch_multiplier(units)
    stretch_tail, _, _ = design_tail(units, multiplier)
    units_pf = sum(units.values()) * unit_capacitance() * 1e12

    def verdict(value, limit):
        return "pass" if value >= limit else "fail"

    return [
        "## Dynamic range", "",
        f"The 1%-THD amplitude at {PASSBAND_HZ:.0f} Hz is taken as the output swing vag +/- {SWING_PEAK_V} V "
        f"({SWING_PEAK_V / math.sqrt(2):.3f} V rms) at 1.08 V and ss_cold, the planned swing, at every corner. "
        "The noise here is white only. The model bench measures the swing from block runs and adds the OTAs' "
        "flicker noise, and its dr is the one that the sign-off judges (see the datasheet).", "",
        table(["corner", "total noise (uV rms)", "dr_db", f"limit {DR_LIMIT_DB:.0f} dB",
               f"stretch {DR_STRETCH_DB:.0f} dB"],
              [[corner.name, f"{noise[corner.name]['total'] * 1e6:.1f}", f"{dr[corner.name]:.2f}",
                verdict(dr[corner.name], DR_LIMIT_DB), verdict(dr[corner.name], DR_STRETCH_DB)]
               for corner in CORNERS]), "",
        f"The stretch goal needs every capacitor and OTA load except the ADC and the summing nodes {multiplier:.2f} "
        "times larger "
        f"({units_pf * multiplier:.0f} pF of units instead of {units_pf:.0f} pF). The OTAs would then need a tail "
        f"of {stretch_tail * 1e6:.2f} uA each and the filter would draw {supply_current(stretch_tail) * 1e6:.1f} uA.",
        ""]


def sizing_section(units, tail, tail_corner, tail_ota):
    rows = []
    for corner in CORNERS:
        for name, (beta, c_eff) in ota_loads(capacitances(units, corner.cap_scale)).items():
            need = required_tail(corner, beta, c_eff)
            rows.append([corner.name, name, f"{transconductance(need, corner) * 1e6:.2f}", f"{need * 1e6:.3f}"])
    gm = transconductance(tail, next(corner for corner in CORNERS if corner.name == tail_corner))
    return [
        "## Sizing and current", "",
        f"The OTA is sized for {SETTLE_ACCURACY:.1%} settling of a {SETTLE_STEP_V * 1000:.0f} mV step in "
        f"{SETTLE_DESIGN_US:.0f} us. The input pair is in weak inversion with gm = I / (n UT) per transistor and "
        f"n = {SLOPE_FACTOR}, so the pair transconductance is the tail over 2 n UT. The OTA slews at its tail current. "
        f"The worst case is {tail_ota} at {tail_corner}, where the pair needs {gm * 1e6:.2f} uS "
        f"from a tail of {tail * 1e6:.3f} uA.", "",
        table(["corner", "OTA", "gm needed (uS)", "tail needed (uA)"], rows), "",
        f"At a bias of {BLOCK_BIAS_NA:.0f} nA the OTA cell has a tail of {CELL_TAIL_UNITS} units of "
        f"{UNIT_CURRENT_UA * 1000:.0f} nA ({CELL_TAIL_UA:.2f} uA, {CELL_TAIL_UA / (tail * 1e6):.2f} times the need) "
        f"and fold sources of {CELL_FOLD_UNITS} units ({CELL_FOLD_UA:.2f} uA a side). The margin covers the slope "
        "factor and the drain-induced shifts that the weak-inversion estimate leaves out, and it keeps the "
        "non-dominant poles of the fold and the mirror above the follower crossover. The output branches carry "
        "what the fold sources leave over from the tail. The bias cell gives OTA1 "
        f"{OTA_BIAS_NA['OTA1']:.0f} nA and OTA2 {OTA_BIAS_NA['OTA2']:.0f} nA, because the settle bench found OTA1 "
        "the slower one, and every branch of an OTA scales with its bias. The supply current of the cells follows.", "",
        table(["branch", f"current at {BLOCK_BIAS_NA:.0f} nA (uA)"],
              [["tail", f"{CELL_TAIL_UA:.3f}"],
               ["output branches", f"{CELL_TAIL_UA * OUTPUT_BRANCH_RATIO:.3f}"],
               ["OTA bias branches", f"{OTA_BIAS_BRANCH_UA:.3f}"]]), "",
        table(["block", "current (uA)"],
              [
               [f"OTA1 at {OTA_BIAS_NA['OTA1']:.0f} nA", f"{ota_current(cell_tail('OTA1')) * 1e6:.3f}"],
               [f"OTA2 at {OTA_BIAS_NA['OTA2']:.0f} nA", f"{ota_current(cell_tail('OTA2')) * 1e6:.3f}"],
               ["iref into the bias cell", f"{IREF_UA:.3f}"],
               ["clock generator", f"{CLKGEN_UA:.3f}"],
               ["filter", f"{cell_supply_current() * 1e6:.3f}"],
               ["limit", f"{IDD_LIMIT_UA:.3f}"]]), ""]


def fd_section():
    se_total, fd_total = sum(UNITS.values()), sum(UNITS_FD.values())
    se_area, fd_area = plate_area_um2(UNITS), plate_area_um2(UNITS_FD, SIDES_FD)
    swing_gain = 20 * math.log10(output_swing(1.0, SIDES_FD) / output_swing(1.0))
    flicker, flicker_high = MODEL_FLICKER_V
    tail, tail_corner, tail_ota = design_tail(UNITS_FD, sides=SIDES_FD)

    count_rows = [["units a side", se_total, fd_total],
                  ["capacitance a side at typical (pF)", f"{se_total * unit_capacitance() * 1e12:.2f}",
                   f"{fd_total * unit_capacitance() * 1e12:.2f}"],
                  ["plate area of the arrays and fixed v1 loads of every side (mm2)", f"{se_area * 1e-6:.4f}",
                   f"{fd_area * 1e-6:.4f}"]]

    dr = {corner.name: fd_dynamic_range_db(corner) for corner in CORNERS}
    worst = min(CORNERS, key=lambda corner: dr[corner.name])
    flicker_shift = max(fd_dynamic_range_db(corner, flicker=flicker_high) - dr[corner.name] for corner in CORNERS)
    noise_rows = []
    for corner in CORNERS:
        rows = output_noise(UNITS_FD, corner, sides=SIDES_FD)
        kt_c = math.sqrt(sum(rows[name] ** 2 for name in KT_C_SOURCES))
        white = math.sqrt(sum(value ** 2 for name, value in rows.items() if name not in KT_C_SOURCES + ("total",)))
        noise_rows.append([corner.name, f"{kt_c * 1e6:.1f}", f"{white * 1e6:.1f}", f"{flicker * 1e6:.1f}",
                           f"{noise_with_flicker(UNITS, corner) * 1e6:.1f}",
                           f"{noise_with_flicker(UNITS_FD, corner, SIDES_FD) * 1e6:.1f}",
                           f"{MODEL_DR_DB[corner.name]:.2f}", f"{dr[corner.name]:.2f}",
                           "pass" if dr[corner.name] >= DR_FD_TARGET_DB else "fail",
                           f"{planned_fd_dynamic_range_db(corner):.2f}"])

    return [
        "## Fully differential version", "",
        "echolp_fd has every capacitor and switch of echolp once on each side, so each side's network obeys the "
        "charge equations above and the differential signal keeps the pole polynomial, the transfers and the power "
        "gains. Three rules carry the noise and the swing over to the differential output:", "",
        "- Each side's switched capacitors add their own kT/C samples, so with the same capacitance on each side "
        "the kT/C noise power at the differential output doubles.",
        "- A fully differential OTA with the devices and current of ota has the same differential transconductance "
        "and load, so its sampled noise reaches the differential output as that of ota reaches vout. Its flicker "
        "noise does the same.",
        f"- The sides swing in antiphase, so the 1%-THD amplitude doubles and dr gains {swing_gain:.1f} dB for "
        "the same noise.", "",
        f"Each side holds the {se_total} units of echolp in the same counts, which the netlist takes as UNITS_FD. "
        "The ratios and the f0 and Q errors are those of the Ratios section, and both sides together take exactly "
        "twice the array area of echolp. In the differential half circuit each OTA sees the feedback factor and "
        "load of echolp but for v1: echolp_fd has no fixed v1 load, and OTA1 carries there only the sense "
        "capacitors of its common-mode feedback, "
        f"{CMFB_SENSE_UNITS} units a side, in place of the {V1_LOAD_PF:g} pF of echolp, because its phase margin "
        "needs no more (78 deg or more at the four corners, ota bench, schematic). The sizing rule then asks for "
        f"a tail of {tail * 1e6:.3f} uA ({tail_ota} at {tail_corner}).", "",
        table(["quantity", "echolp", "echolp_fd"], count_rows), "",
        "The dynamic range of echolp_fd is estimated from that of echolp on the model bench (model, clean-clone "
        "CI run on commit 8808d0e), which takes the 1%-THD amplitude of the cells, 0.44 to 0.46 V, and counts "
        f"the OTAs' flicker noise. To that dr we add {swing_gain:.1f} dB for the doubled amplitude and take off "
        "the rise in noise power from echolp to echolp_fd. The kT/C power doubles, and the OTA white noise is "
        "that of each product's loads (OTA1's rises with its lighter v1 load), both from the budget's sources at "
        "the corner. The OTA flicker noise is held at "
        f"{flicker * 1e6:.0f} uV rms in both, the lowest that the same run found over the corners (the highest "
        f"was {flicker_high * 1e6:.0f} uV). Less flicker leaves kT/C a larger share of the noise and so gives the "
        f"lower estimate, although the highest figure would raise it by only {flicker_shift:.2f} dB. With the "
        f"echolp counts on each side dr reaches {dr[worst.name]:.2f} dB at {worst.name} against the "
        f"{DR_FD_TARGET_DB:.0f} dB target.", "",
        table(["corner", "kT/C echolp_fd (uV rms)", "OTA white (uV rms)", "OTA flicker (uV rms)",
               "total echolp (uV rms)", "total echolp_fd (uV rms)", "dr_db echolp, model bench", "dr_db echolp_fd",
               f"target {DR_FD_TARGET_DB:.0f} dB", "dr_db echolp_fd, planned swing and white noise"], noise_rows), "",
        "The last column carries the estimate of the Dynamic range section over to echolp_fd, with the planned "
        f"swing of {SWING_PEAK_V} V a side and white noise only. It is the pessimistic one and does not choose the "
        "counts, because the planned swing lies far below the amplitude that the model bench measured on the "
        "cells.", "",
        f"ota_fd has the tail ({CELL_TAIL_UNITS} units) and fold sources ({CELL_FOLD_UNITS} units a side) of ota. "
        "Its two output branches each carry the fold current less half the tail, as much as the mirror and "
        f"output branch of ota together. The sink replica draws {REPLICA_UNITS} fold units of "
        f"{UNIT_CURRENT_UA * 1000:.0f} nA at a bias of {BLOCK_BIAS_NA:.0f} nA, of which all but one return "
        "through tail units. The common-mode feedback is switched-capacitor and draws no static current, so the "
        f"filter draws {cell_supply_current(SIDES_FD) * 1e6:.2f} uA at typical against the "
        f"{IDD_LIMIT_UA:.0f} uA limit.", "",
        table(["branch", f"current at {BLOCK_BIAS_NA:.0f} nA (uA)"],
              [["tail", f"{CELL_TAIL_UA:.3f}"],
               ["output branches", f"{CELL_TAIL_UA * OUTPUT_BRANCH_RATIO:.3f}"],
               ["OTA bias branches", f"{OTA_BIAS_BRANCH_UA:.3f}"],
               ["sink replica", f"{CELL_TAIL_UA * REPLICA_BRANCH_RATIO:.3f}"]]), "",
        table(["block", "current (uA)"],
              [[f"OTA1 at {OTA_BIAS_NA['OTA1']:.0f} nA", f"{ota_current(cell_tail('OTA1'), SIDES_FD) * 1e6:.3f}"],
               [f"OTA2 at {OTA_BIAS_NA['OTA2']:.0f} nA", f"{ota_current(cell_tail('OTA2'), SIDES_FD) * 1e6:.3f}"],
               ["iref into the bias cell", f"{IREF_UA:.3f}"],
               ["clock generator", f"{CLKGEN_UA:.3f}"],
               ["filter", f"{cell_supply_current(SIDES_FD) * 1e6:.3f}"],
               ["limit", f"{IDD_LIMIT_UA:.3f}"]]), ""]


def report(runs, run_name, fd_runs=None, fd_run_name=None):
    b, e = solve_ratios(F0_TARGET_HZ, Q_TARGET, K_RATIO)
    units = round_to_units(b, e, K_RATIO)

    # The cells are built from UNITS, so a report on other counts would not describe them.
    if units != UNITS:
        raise SystemExit(f"budget: the unit search now returns {units}, update UNITS to match")
    tail, tail_corner, tail_ota = design_tail(units)
    noise = {corner.name: output_noise(units, corner) for corner in CORNERS}
    lines = ["Generated by model/budget.py (`make budget`). Do not edit by hand.", "", "# echolp error budget", ""]
    lines += ratio_section(b, e, units)
    lines += unit_section()
    lines += mismatch_section(units)
    lines += finite_gain_section(units)
    lines += settling_section(units, runs, run_name, fd_runs, fd_run_name)
    lines += noise_section(units, noise)
    lines += dynamic_range_section(units, noise)
    lines += sizing_section(units, tail, tail_corner, tail_ota)
    lines += fd_section()
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write("usage: budget.py REPORT.md RUN_FOLDER [FD_RUN_FOLDER]\n"
                         "RUN_FOLDER: a signoff sim output folder of signoff/echolp.toml with ota_block and settle "
                         "at every corner\n"
                         "FD_RUN_FOLDER: the same of signoff/echolp_fd.toml with ota_fd_block and settle\n")
        return 2
    try:
        runs = {corner.name: corner_runs(argv[2], corner.name) for corner in CORNERS}
        fd_runs = fd_run_name = None
        if len(argv) == 4:
            fd_runs = {corner.name: corner_runs(argv[3], corner.name, "ota_fd_block") for corner in CORNERS}
            fd_run_name = f"signoff sim of ota_fd_block and settle in {argv[3]}"
        text = report(runs, f"signoff sim of ota_block and settle in {argv[2]}", fd_runs, fd_run_name)
    except (BudgetError, EquationError) as error:
        sys.stderr.write(f"budget: {error}\n")
        return 1
    with open(argv[1], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
