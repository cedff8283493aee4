import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

# CLOCK AND LOADS

FCLK_HZ = 16384.0
HALF_PERIOD_US = 30.5
DEAD_TIME_US = 1.0
PASSBAND_HZ = 200.0  # tone of the 1%-THD amplitude

ADC_LOAD_PF = 2.0  # on each output
SUMMING_NODE_PF = 0.4  # x2 input pair and switch junctions, estimate
V1_LOAD_PF = 2.0  # fixed cap_cmim from v1 to vss for OTA1 phase margin in p2
FD_V1_LOAD_PF = 0.0  # echolp_fd has no fixed v1 load: its OTA1 keeps 78 deg without one
CMFB_SENSE_UNITS = 4  # units of cmfb's sense capacitors on each output of echolp_fd, which load OTA1

# UNIT CAPACITOR

UNIT_W_UM = 7.0
UNIT_L_UM = 7.0
CAP_AREA_FF_UM2 = 1.5
CAP_PERIMETER_FF_UM = 0.040
AREA_SIGMA_UM = 0.01  # relative sigma of the area term times sqrt(area in um2)

# OTA BIAS AND SETTLING

BLOCK_BIAS_NA = 200.0  # bias current of the OTA cell in the ota_block bench, where its unit counts hold
OTA_BIAS_NA = {"OTA1": 250.0, "OTA2": 150.0}  # from the bias cell; every OTA branch scales with it
SETTLE_STEP_V = 0.2  # on each output
SETTLE_ACCURACY = 1e-3

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

UNIT_ARRAYS = ("cin", "cfb", "ccpl", "c1", "c2", "cdamp")
SIDES = (1, 2)  # single-ended, fully differential


class EquationError(Exception):
    pass


def check_sides(sides):
    if sides not in SIDES:
        raise EquationError(f"sides must be 1 (single-ended) or 2 (fully differential), not {sides!r}")
    return sides


@dataclass(frozen=True)
class Corner:
    name: str
    temp_c: float
    cap_scale: float  # cap_carea and cap_cpara factor


def kelvin(corner):
    return corner.temp_c + 273.15


def thermal_voltage(corner):
    return BOLTZMANN * kelvin(corner) / ELECTRON


# CAPACITORS

def unit_area_term(scale=1.0):
    return CAP_AREA_FF_UM2 * UNIT_W_UM * UNIT_L_UM * 1e-15 * scale


def unit_perimeter_term(scale=1.0):
    return CAP_PERIMETER_FF_UM * 2 * (UNIT_W_UM + UNIT_L_UM) * 1e-15 * scale


def unit_capacitance(scale=1.0):
    return unit_area_term(scale) + unit_perimeter_term(scale)


def unit_sigma():
    """Relative sigma of one unit's area term."""
    return AREA_SIGMA_UM / math.sqrt(UNIT_W_UM * UNIT_L_UM)


def fixed_v1_load_pf(sides=1):
    """The fixed capacitor from each v1 to vss of the single-ended (1) or fully differential (2) filter."""
    return V1_LOAD_PF if check_sides(sides) == 1 else FD_V1_LOAD_PF


def v1_load(sides=1, scale=1.0):
    """Load on each v1 beside the filter's arrays: the fixed capacitor, and in echolp_fd the sense
    capacitors of cmfb beside it."""
    sense = CMFB_SENSE_UNITS * unit_capacitance(scale) if check_sides(sides) == 2 else 0.0
    return fixed_v1_load_pf(sides) * 1e-12 * scale + sense


def capacitances(units, scale=1.0, sides=1):
    """One side's capacitors from unit counts at a corner's factor, with the v1 load (cload1)."""
    for name in UNIT_ARRAYS:
        if name not in units:
            raise EquationError(f"no unit count for {name}")
    for name, count in units.items():
        if not (isinstance(count, numbers.Real) and count > 0 and math.isfinite(count)):
            raise EquationError(f"{name} has {count!r} units")
    caps = {name: count * unit_capacitance(scale) for name, count in units.items()}
    caps["cload1"] = v1_load(sides, scale)
    return caps


def plate_area_um2(units, sides=1):
    """Plate area of the unit arrays and the fixed v1 load of every side."""
    arrays = sum(units[name] for name in UNIT_ARRAYS) * UNIT_W_UM * UNIT_L_UM
    return sides * (arrays + fixed_v1_load_pf(sides) * 1e3 / CAP_AREA_FF_UM2)


def ratios_of(caps):
    """Loop ratios from unit counts or capacitances of one side."""
    missing = [name for name in UNIT_ARRAYS if name not in caps]
    if missing:
        raise EquationError(f"no {', '.join(missing)}")
    if not all(caps[name] > 0 for name in UNIT_ARRAYS):
        raise EquationError("a capacitor is not positive")
    return {
        "k": caps["ccpl"] / caps["c2"],
        "b": caps["cfb"] / caps["c1"],
        "b_in": caps["cin"] / caps["c1"],
        "e": caps["cdamp"] / caps["c1"],
    }


# POLES

def target_pole(f0, q, fclk=FCLK_HZ):
    omega = 2 * math.pi * f0
    s = complex(-omega / (2 * q), omega * math.sqrt(1 - 1 / (4 * q * q)))
    return np.exp(s / fclk)


def solve_ratios(f0, q, k, fclk=FCLK_HZ):
    """b and e that place the poles at f0 and q for a given k."""
    z = target_pole(f0, q, fclk)
    r, theta = abs(z), np.angle(z)
    e = (1 - r * r) / k
    b = (2 - 2 * r * math.cos(theta) - k * e) / k
    return b, e


def closed_form_polynomial(k, b, e):
    return np.array([1.0, k * b + k * e - 2, 1 - k * e])


# CHARGE EQUATIONS

class LinearOta:
    """An OTA of finite DC gain: its input sits at v / gain for an output v."""

    def __init__(self, gain=math.inf):
        self.loss = 0.0 if math.isinf(gain) else 1 / gain

    def solve(self, drive, load):
        """Output v and input error that meet v + load * error(v) = drive."""
        output = drive / (1 + load * self.loss)
        return output, output * self.loss


def charge_period(state, inputs, k, b, e, b_in, ota1, ota2):
    """Charge equations of one clock period, in units of C1 on the x1 island and of C2 on the x2 island.

    The state is the charge of the x1 island (C1 and Cdamp plates) and of the x2 island (C2 plate). The
    inputs are vin (sampled in the previous p2), a charge into x1 in p1 (as a step of v1), an offset of
    the v1 value that Ccpl samples, an offset of the vout sample alone, and each OTA's input offset. Each
    summing node sits at the OTA's offset less the input error that its output needs. The fully
    differential filter obeys the same equations in its differential quantities.
    """
    q1, q2 = state
    vin, x1_charge, v1_offset, out_offset, offset1, offset2 = inputs

    # p1, OTA2 holds vout while Cin and Cfb join x1
    vout_held, _ = ota2.solve(offset2 - q2, 1.0)
    island = q1 - b_in * vin - x1_charge
    load1 = 1 + e + b_in + b
    v1, error1 = ota1.solve(load1 * offset1 - island - (e + b) * vout_held, load1)
    x1 = offset1 - error1
    q1_next = (1 + e) * x1 - v1 - e * vout_held

    # p2, Ccpl dumps into x2
    vo, error2 = ota2.solve((1 + k) * offset2 - q2 + k * (v1 + v1_offset), 1 + k)
    q2_next = offset2 - error2 - vo
    return (q1_next, q2_next), vo + out_offset


INPUTS = {"vin": 0, "x1": 1, "v1": 2, "out": 3, "os1": 4, "os2": 5}


def period_map(k, b, e, b_in=None, gain1=math.inf, gain2=math.inf):
    """charge_period with linear OTAs, as s[n+1] = A s + B w, vo[n] = C s + D w."""
    b_in = b if b_in is None else b_in
    ota1, ota2 = LinearOta(gain1), LinearOta(gain2)

    def advance(state, inputs):
        state, vo = charge_period(state, inputs, k, b, e, b_in, ota1, ota2)
        return np.array(state), vo

    count = len(INPUTS)
    a = np.zeros((2, 2))
    c = np.zeros((1, 2))
    for j in range(2):
        a[:, j], c[0, j] = advance(np.eye(2)[j], np.zeros(count))
    bm = np.zeros((2, count))
    d = np.zeros((1, count))
    for j in range(count):
        bm[:, j], d[0, j] = advance(np.zeros(2), np.eye(count)[j])
    return a, bm, c, d


def pole_polynomial(k, b, e, gain1=math.inf, gain2=math.inf):
    a, _, _, _ = period_map(k, b, e, gain1=gain1, gain2=gain2)
    return np.poly(a)


def poles(k, b, e, gain1=math.inf, gain2=math.inf):
    return np.roots(pole_polynomial(k, b, e, gain1, gain2))


def f0_q(pole, fclk=FCLK_HZ):
    """f0 and Q of a z-plane pole (arrays welcome)."""
    s = fclk * np.log(np.asarray(pole, dtype=complex))
    return np.abs(s) / (2 * np.pi), np.abs(s) / (2 * np.abs(s.real))


def f0_q_of_ratios(k, b, e, fclk=FCLK_HZ):
    """Closed-form f0 and Q, vectorized over arrays of ratios."""
    k, b, e = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (k, b, e)))
    half_sum = (k * b + k * e - 2) / 2
    product = 1 - k * e
    pole = -half_sum + 1j * np.sqrt((product - half_sum ** 2).astype(complex))
    return f0_q(pole, fclk)


def f0_q_finite_gain(k, b, e, gain1, gain2, fclk=FCLK_HZ):
    roots = poles(k, b, e, gain1, gain2)
    return f0_q(roots[np.argmax(roots.imag)], fclk)


# TRANSFER FUNCTIONS

def transfer(k, b, e, weights, b_in=None, gain1=math.inf, gain2=math.inf):
    """Numerator and denominator in z from a weighted sum of the inputs to vo."""
    unknown = [name for name in weights if name not in INPUTS]
    if unknown:
        raise EquationError(f"no model input {', '.join(unknown)}")
    a, bm, c, d = period_map(k, b, e, b_in, gain1, gain2)
    column = np.zeros((len(INPUTS), 1))
    for name, weight in weights.items():
        column[INPUTS[name], 0] = weight
    num, den = signal.ss2tf(a, bm @ column, c, d @ column)
    return np.atleast_1d(np.squeeze(num)), den


def vin_transfer(k, b, e, b_in=None, gain1=math.inf, gain2=math.inf):
    """vin[n] to vo[n], with the period that vin waits on Cin."""
    num, den = transfer(k, b, e, {"vin": 1.0}, b_in, gain1, gain2)
    return num, np.append(den, 0.0)


def gain_at(num, den, freq, fclk=FCLK_HZ):
    z = np.exp(2j * np.pi * freq / fclk)
    return np.polyval(num, z) / np.polyval(den, z)


def impulse_response(num, den, length):
    impulse = np.zeros(length)
    impulse[0] = 1.0
    num = np.trim_zeros(np.asarray(num, dtype=float), "f")
    den = np.asarray(den, dtype=float)
    lag = len(den) - len(num)
    return signal.lfilter(np.concatenate([np.zeros(lag), num]), den, impulse)


def power_gain_sum(num, den, length=100000):
    """Sum of the squared impulse response."""
    return float(np.sum(impulse_response(num, den, length) ** 2))


def z_power(order):
    return np.concatenate([[1.0], np.zeros(order)])


def power_gain_residue(num, den):
    """Sum of squares of the impulse response of num/den from the residues
    of H(z) H(1/z) / z inside the unit circle (simple poles only)."""
    num = np.trim_zeros(np.asarray(num, dtype=float), "f")
    den = np.trim_zeros(np.asarray(den, dtype=float), "f")
    m, n = len(num) - 1, len(den) - 1
    upper = np.polymul(num, num[::-1])
    lower = np.polymul(den, den[::-1])
    if n > m:
        upper = np.polymul(upper, z_power(n - m - 1))
    else:
        lower = np.polymul(lower, z_power(m - n + 1))
    while abs(upper[-1]) == 0 and abs(lower[-1]) == 0:
        upper, lower = upper[:-1], lower[:-1]
    slope = np.polyder(lower)
    total = 0.0
    for pole in np.roots(lower):
        if abs(pole) < 1:
            total += np.polyval(upper, pole) / np.polyval(slope, pole)
    return float(np.real(total))


# OTA LOADS

def ota1_loading(caps):
    """Feedback factor and output load of OTA1 in p1: C1 over the summing node, Ccpl and the v1 load."""
    c1 = caps["c1"]
    summing = caps["cin"] + caps["cfb"] + caps["cdamp"] + SUMMING_NODE_PF * 1e-12
    return c1 / (c1 + summing), caps["ccpl"] + caps["cload1"] + c1 * summing / (c1 + summing)


def ota2_loading(caps):
    """Feedback factor and output load of OTA2 in p2 and in p1."""
    node = SUMMING_NODE_PF * 1e-12
    adc = ADC_LOAD_PF * 1e-12
    c2 = caps["c2"]
    x2_p2 = caps["ccpl"] + node
    beta_p2 = c2 / (c2 + x2_p2)
    c_eff_p2 = caps["cdamp"] + adc + c2 * x2_p2 / (c2 + x2_p2)
    beta_p1 = c2 / (c2 + node)
    c_eff_p1 = caps["cfb"] + caps["cdamp"] + adc + c2 * node / (c2 + node)
    return {"beta_p2": beta_p2, "c_eff_p2": c_eff_p2, "beta_p1": beta_p1, "c_eff_p1": c_eff_p1}


def ota_loads(caps):
    """(beta, C_eff) of each OTA in its transfer phase."""
    ota2 = ota2_loading(caps)
    return {
        "OTA1": ota1_loading(caps),
        "OTA2": (ota2["beta_p2"], ota2["c_eff_p2"]),
    }


def bench_integrator_load(units, scale=1.0, sides=1):
    """C_eff of the integrator in the ota_block bench: Ccpl on the output, C1 over Cin, Cfb and Cdamp.

    The bench of the fully differential OTA also carries cmfb's sense capacitors on each output.
    """
    caps = capacitances(units, scale)
    c1, summing = caps["c1"], caps["cin"] + caps["cfb"] + caps["cdamp"]
    sense = CMFB_SENSE_UNITS * unit_capacitance(scale) if check_sides(sides) == 2 else 0.0
    return caps["ccpl"] + sense + c1 * summing / (c1 + summing)


# SETTLING

# Each OTA's two steps in the settle bench: the step at its output and where the output starts, from vag.
SETTLE_STEPS = {"up": (SETTLE_STEP_V, 0.0), "down": (-SETTLE_STEP_V, SETTLE_STEP_V)}
STEP_FIGURES = ("gm_us", "islew_up_ua", "islew_down_ua", "fc_integrator_hz", "fc_follower_hz", "pm_follower_deg")


def settling_time(gm, c_eff, beta, step, accuracy, slew_current):
    """Slewing down to the linear range, then single-pole settling."""
    tau = c_eff / (beta * gm)
    linear_range = slew_current * tau / c_eff
    if step <= linear_range:
        return tau * math.log(1 / accuracy)
    slew_time = (step - linear_range) * c_eff / slew_current
    return slew_time + tau * math.log(linear_range / (accuracy * step))


def non_dominant_pole(crossover_hz, margin_deg):
    """Second pole, in rad/s, of a two-pole loop that crosses unity at crossover_hz with margin_deg."""
    if not (crossover_hz > 0 and math.isfinite(crossover_hz) and 0 < margin_deg < 90):
        raise EquationError(f"no two-pole loop crosses at {crossover_hz!r} Hz with {margin_deg!r} deg of margin")
    return 2 * math.pi * crossover_hz * math.tan(math.radians(margin_deg))


def unity_gain_frequency(crossover_hz, pole):
    """omega of the loop's single-pole asymptote, from the crossover that the second pole pulls down."""
    omega = 2 * math.pi * crossover_hz
    return omega * math.sqrt(1 + (omega / pole) ** 2)


def summing_parasitic(units, corner, figures, pole, sides=1):
    """Capacitance on a summing node beside the arrays (input pair, junctions), from the bench crossover."""
    caps = capacitances(units, corner.cap_scale)
    c_bench = bench_integrator_load(units, corner.cap_scale, sides)
    beta = unity_gain_frequency(figures["fc_integrator_hz"], pole) * c_bench / (figures["gm_us"] * 1e-6)
    parasitic = caps["c1"] / beta - caps["c1"] - caps["cin"] - caps["cfb"] - caps["cdamp"]
    if parasitic < 0:
        raise EquationError(f"the bench crossover gives a feedback factor of {beta:.3f}, above that of the arrays")
    return parasitic


def block_parasitic(units, corner, figures, sides=1):
    """summing_parasitic of one block run, with the pole from its follower's crossover and margin."""
    pole = non_dominant_pole(figures["fc_follower_hz"], figures["pm_follower_deg"])
    return summing_parasitic(units, corner, figures, pole, sides)


# Nodes of the transfer networks: both summing nodes and both outputs.
X1, V1, VOUT, X2 = range(4)
OTA_NODES = {"OTA1": (X1, V1), "OTA2": (X2, VOUT)}
TRANSFER_PHASE = {"OTA1": "p1", "OTA2": "p2"}


def transfer_network(caps, phase, parasitic, sense=0.0):
    """Capacitance matrix of x1, v1, vout and x2 in phase p1 or p2, with each OTA's input at vag.

    In p1 Cin and Cfb hang on x1 and Ccpl on v1, and Cfb's far plate is vout. In p2 Ccpl hangs on x2, and
    Cin, Cfb and v1's Ccpl are at vag. Cdamp joins x1 and vout in both. sense is cmfb2's sense capacitance
    on each output of OTA2 in echolp_fd (cmfb1's is in cload1).
    """
    if phase not in ("p1", "p2"):
        raise EquationError(f"no transfer phase {phase!r}")
    matrix = np.zeros((4, 4))

    def add(first, second, value):
        matrix[first, first] += value
        if second is not None:
            matrix[second, second] += value
            matrix[first, second] -= value
            matrix[second, first] -= value

    add(X1, V1, caps["c1"])
    add(X1, VOUT, caps["cdamp"])
    add(X1, None, parasitic)
    add(V1, None, caps["cload1"])
    add(VOUT, X2, caps["c2"])
    add(VOUT, None, ADC_LOAD_PF * 1e-12 + sense)
    add(X2, None, parasitic)
    if phase == "p1":
        add(X1, None, caps["cin"])
        add(X1, VOUT, caps["cfb"])
        add(V1, None, caps["ccpl"])
    else:
        add(X2, None, caps["ccpl"])
    return matrix


def own_loop(matrix, name):
    """beta and C_eff of one OTA while the other keeps its summing node at vag: x floats, the output takes the
    charge, and the other OTA's nodes are held (in p1 vout stays put, as x2 sees only C2 and its parasitic)."""
    summing, output = OTA_NODES[name]
    beta = -matrix[summing, output] / matrix[summing, summing]
    c_eff = matrix[output, output] - matrix[output, summing] ** 2 / matrix[summing, summing]
    return beta, c_eff


def transfer_modes(matrix, transconductance, poles):
    """Closed-loop roots of both OTA loops on the network, the slowest first.

    Each OTA drives its output with gm v(x) / (1 + s / pole) from its summing node. The two floating
    charges give two roots at zero, which are left out.
    """
    drive = np.zeros((4, 2))
    for column, name in enumerate(OTA_NODES):
        drive[OTA_NODES[name][1], column] = 1.0
    system = np.zeros((6, 6))
    system[:4, 4:] = np.linalg.solve(matrix, drive)
    for column, name in enumerate(OTA_NODES):
        summing = OTA_NODES[name][0]
        system[4 + column, summing] = -poles[name] * transconductance[name]
        system[4 + column, 4 + column] = -poles[name]
    roots = sorted((complex(root) for root in np.linalg.eigvals(system)), key=abs)[2:]
    if any(not root.real < 0 for root in roots):
        raise EquationError("a mode of the transfer network does not decay")
    return sorted(roots, key=lambda root: -root.real)


def initial_error(step, beta, c_feedback, c_eff, start=0.0, c_reset=0.0):
    """Output error left to settle once the transfer's charge step has landed.

    The charge that moves the output by step lifts the summing node at once, and the output error is that
    jump over beta, step (1 + beta C_feedback / C_eff), so it starts the wrong way. A load capacitor that was
    reset to vag and joins an output at start above vag takes start C_reset / C_eff off it.
    """
    return step * (1 + beta * c_feedback / c_eff) + start * c_reset / c_eff


def second_order_error(time, roots, start, slope):
    """Error of the second-order response with roots that leaves start with slope."""
    slow, fast = (complex(root) for root in roots)
    time = np.asarray(time, dtype=float)
    if abs(fast - slow) <= 1e-6 * abs(fast):
        root = (slow.real + fast.real) / 2
        return (start + (slope - root * start) * time) * np.exp(root * time)
    weight_fast = (slope - slow * start) / (fast - slow)
    weight_slow = start - weight_fast
    return np.real(weight_fast * np.exp(fast * time) + weight_slow * np.exp(slow * time))


def error_bound(time, roots, start, slope):
    """A bound on the second-order error that falls steadily once the error has turned."""
    slow, fast = (complex(root) for root in roots)
    decay = -max(slow.real, fast.real)
    if abs(fast - slow) <= 1e-6 * abs(fast):
        return (abs(start) + abs(slope + decay * start) * time) * math.exp(-decay * time)
    weight_fast = abs(slope - slow * start) / abs(fast - slow)
    return (abs(start) + 2 * weight_fast) * math.exp(-decay * time)


def second_order_settling(roots, start, slope, band):
    """Time after which the second-order error that leaves start with slope stays within band."""
    if not (band > 0 and math.isfinite(start) and math.isfinite(slope) and all(root.real < 0 for root in roots)):
        raise EquationError("second-order settling needs decaying roots and a positive band")
    decay = -max(root.real for root in roots)

    # The error lies under the bound, so its last exit from the band comes before the bound's. A grid of a
    # hundred points per time constant finds that exit and brentq refines it.
    horizon = 1.0 / decay
    while error_bound(horizon, roots, start, slope) > band:
        horizon *= 2
    time = np.linspace(0.0, horizon, int(100 * horizon * decay) + 2)
    outside = np.nonzero(np.abs(second_order_error(time, roots, start, slope)) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    return optimize.brentq(lambda moment: abs(float(second_order_error(moment, roots, start, slope))) - band,
                           time[last], time[last + 1], xtol=1e-15)


def step_settling(gm, beta, c_eff, roots, slew_current, error, step, accuracy=SETTLE_ACCURACY):
    """(slew time, settling time) of one step: slew at slew_current while the pair is steered, then linear.

    The linear current beta gm e meets the slew current at the output error I / (beta gm), where the output
    moves at I / C_eff, and the second-order response of roots takes over from that error and slope.
    """
    if not (gm > 0 and beta > 0 and c_eff > 0 and slew_current > 0):
        raise EquationError("step settling needs positive gm, beta, C_eff and slew current")
    linear = slew_current / (beta * gm)
    band = accuracy * abs(step)
    if abs(error) <= linear:
        return 0.0, second_order_settling(roots, abs(error), 0.0, band)
    slew_time = (abs(error) - linear) * c_eff / slew_current
    return slew_time, slew_time + second_order_settling(roots, linear, -slew_current / c_eff, band)


def step_predictions(units, corner, figures, caps=None, sides=1, parasitic=None):
    """Each OTA's two settle-bench steps from the block bench figures, at the bias that the OTA receives.

    gm, the slew current in each direction and the non-dominant pole are taken at the block bias and scaled
    with the bias current. The pole comes from the follower's crossover and phase margin, and the summing
    nodes' parasitic (F) from the bench integrator's crossover unless it is given. Each step slews in its
    own direction from the error that the charge step leaves, and then settles with the two slowest modes of
    both OTA loops on the network of the transfer phase. In echolp_fd the figures are differential, so each side slews at half
    the differential current, and the half circuit keeps gm and the capacitors of a side.
    """
    missing = [name for name in STEP_FIGURES if name not in figures]
    if missing:
        raise EquationError(f"no {', '.join(missing)} among the block figures")
    check_sides(sides)
    gm = figures["gm_us"] * 1e-6
    slew = {"up": figures["islew_up_ua"] * 1e-6 / sides, "down": figures["islew_down_ua"] * 1e-6 / sides}
    if not (gm > 0 and min(slew.values()) > 0):
        raise EquationError("gm and both slew currents must be positive")
    pole = non_dominant_pole(figures["fc_follower_hz"], figures["pm_follower_deg"])
    if parasitic is None:
        parasitic = summing_parasitic(units, corner, figures, pole, sides)
    elif not (0 <= parasitic < math.inf):
        raise EquationError(f"a summing-node parasitic of {parasitic!r} F")
    caps = capacitances(units, corner.cap_scale, sides) if caps is None else caps
    sense = CMFB_SENSE_UNITS * unit_capacitance(corner.cap_scale) if sides == 2 else 0.0
    shares = {name: OTA_BIAS_NA[name] / BLOCK_BIAS_NA for name in OTA_NODES}
    transconductance = {name: gm * share for name, share in shares.items()}
    poles = {name: pole * share for name, share in shares.items()}
    feedback = {"OTA1": caps["c1"], "OTA2": caps["c2"]}
    reset = {"OTA1": caps["ccpl"], "OTA2": 0.0}  # Ccpl's plate returns from vag to v1 in every p1
    result = {}
    for name in OTA_NODES:
        matrix = transfer_network(caps, TRANSFER_PHASE[name], parasitic, sense)
        beta, c_eff = own_loop(matrix, name)
        roots = transfer_modes(matrix, transconductance, poles)[:2]
        steps = {}
        for direction, (step, start) in SETTLE_STEPS.items():
            current = slew[direction] * shares[name]
            error = initial_error(step, beta, feedback[name], c_eff, start, reset[name])
            slew_time, time = step_settling(transconductance[name], beta, c_eff, roots, current, error, step)
            steps[direction] = {"slew_current": current, "error": error, "slew_time": slew_time, "time": time}
        result[name] = {"gm": transconductance[name], "beta": beta, "c_eff": c_eff, "pole": poles[name],
                        "roots": roots, "tau": -1 / roots[0].real, "steps": steps}
    return result


def slower_step(prediction):
    """Direction of the step that settles last; the first of equal times."""
    return max(SETTLE_STEPS, key=lambda direction: prediction["steps"][direction]["time"])


def predicted_settling(units, corner, figures, caps=None, bench_beta=True, sides=1, steps=False, parasitic=None):
    """Per OTA: (gm, slew current, beta, C_eff, tau, 0.1 % settling) at the bias that the OTA receives.

    gm, the slew current and the bench crossover are taken at the block bias and scaled with the
    bias current, as weak inversion has them. OTA1's feedback factor is the one that the bench loop
    shows, parasitics of the input pair included; OTA2 has no bench network and keeps its own. Without
    bench_beta both take theirs from the capacitors, for counts that the bench network does not hold.

    Without steps, each OTA slews at the smaller slew current through the 200 mV step and settles as a
    single pole, on the single-ended figures. With steps, the figures of STEP_FIGURES give each OTA the
    slower of its two settle-bench steps from step_predictions, for the product of sides. The slew current
    is then that of the slower step, and tau that of the slowest mode. A given parasitic (F) replaces the
    one of the bench crossover there.
    """
    if steps:
        if not bench_beta:
            raise EquationError("the step prediction takes the summing nodes' parasitic from the bench crossover")
        result = {}
        for name, prediction in step_predictions(units, corner, figures, caps, sides, parasitic).items():
            slower = prediction["steps"][slower_step(prediction)]
            result[name] = (prediction["gm"], slower["slew_current"], prediction["beta"], prediction["c_eff"],
                            prediction["tau"], slower["time"])
        return result
    if parasitic is not None:
        raise EquationError("only the step prediction takes a summing-node parasitic")
    gm = figures["gm_us"] * 1e-6
    slew = figures["islew_ua"] * 1e-6
    loads = ota_loads(capacitances(units, corner.cap_scale) if caps is None else caps)
    if bench_beta:
        c_bench = bench_integrator_load(units, corner.cap_scale)
        beta_bench = 2 * math.pi * figures["fc_integrator_hz"] * c_bench / gm
        loads["OTA1"] = (beta_bench, loads["OTA1"][1])
    result = {}
    for name, (beta, c_eff) in loads.items():
        share = OTA_BIAS_NA[name] / BLOCK_BIAS_NA
        tau = c_eff / (beta * gm * share)
        result[name] = (gm * share, slew * share, beta, c_eff, tau,
                        settling_time(gm * share, c_eff, beta, SETTLE_STEP_V, SETTLE_ACCURACY, slew * share))
    return result


def settling_residual(tau, slew_time, available=(HALF_PERIOD_US - DEAD_TIME_US) * 1e-6, accuracy=SETTLE_ACCURACY):
    """Error left at the end of a phase by a step that reaches accuracy after slew_time."""
    return accuracy * math.exp(-(available - slew_time) / tau)


def settled_ratios(ratios, residual1, residual2):
    """To first order a residual error eps scales b and b_in by (1 - eps1) and k by (1 - eps2)."""
    return {"k": ratios["k"] * (1 - residual2), "b": ratios["b"] * (1 - residual1),
            "b_in": ratios["b_in"] * (1 - residual1), "e": ratios["e"]}


# NOISE

def kt_c_variance(kt, capacitance, sides=1):
    """Sample variance of one switched capacitor a period, summed over the sides that carry one each."""
    return check_sides(sides) * 2 * kt / capacitance


def noise_sources(caps, corner, gamma, sides=1):
    """Each white sample source as (variance, point it is referred to, weights of the model inputs).

    The variances are those of the output in the single-ended filter and of the differential output in
    the fully differential one, whose capacitors each side carries at the values of caps.
    """
    ratios = ratios_of(caps)
    kt = BOLTZMANN * kelvin(corner)
    b_pair = ratios["b_in"] + ratios["b"]
    ota2 = ota2_loading(caps)
    beta1, c_eff1 = ota1_loading(caps)
    beta2, c_eff2 = ota2["beta_p2"], ota2["c_eff_p2"]
    beta2_held, c_eff2_held = ota2["beta_p1"], ota2["c_eff_p1"]

    # OTA noise is taken at its summing node, where the sample is beta times the
    # output error. The charge that the leaving capacitors carry off stays in the
    # loop, while the rest of the output error is seen only by the sampling capacitor.
    # A fully differential OTA of the same devices and current has the same differential
    # transconductance and load, so its sample is that of one single-ended OTA.
    return {
        "Cin kT/C": (kt_c_variance(kt, caps["cin"], sides), "vin", {"x1": ratios["b_in"]}),
        "Cfb kT/C": (kt_c_variance(kt, caps["cfb"], sides), "vin", {"x1": ratios["b"]}),
        "Ccpl kT/C": (kt_c_variance(kt, caps["ccpl"], sides), "v1", {"v1": 1.0}),
        "OTA1 in p1": (gamma * kt * beta1 / c_eff1, "x1",
                       {"x1": b_pair, "v1": 1 / beta1 - b_pair}),
        "OTA2 in p2": (gamma * kt * beta2 / c_eff2, "x2",
                       {"v1": 1.0, "out": 1 / beta2 - ratios["k"]}),
        "OTA2 in p1": (gamma * kt * beta2_held / c_eff2_held, "x2",
                       {"x1": -ratios["b"] / beta2_held, "v1": -ratios["e"] / beta2_held}),
    }


KT_C_SOURCES = ("Cin kT/C", "Cfb kT/C", "Ccpl kT/C")


def noise_gain(caps, weights):
    ratios = ratios_of(caps)
    num, den = transfer(ratios["k"], ratios["b"], ratios["e"], weights, b_in=ratios["b_in"])
    return power_gain_residue(num, den)


def sampled_noise(caps, corner, gamma, sides=1):
    """rms contribution of each white source at the output and the total, in V."""
    rows = {}
    for name, (variance, _, weights) in noise_sources(caps, corner, gamma, sides).items():
        rows[name] = math.sqrt(variance * noise_gain(caps, weights))
    rows["total"] = math.sqrt(sum(value ** 2 for value in rows.values()))
    return rows


# DYNAMIC RANGE

def output_swing(peak, sides=1):
    """1%-THD amplitude at the output from that of one side, which each side of the fully differential
    filter reaches in antiphase."""
    return check_sides(sides) * peak


def dynamic_range_db(amplitude, noise_rms):
    return 20 * math.log10(amplitude / math.sqrt(2) / noise_rms)
