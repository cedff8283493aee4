import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import equations
from model.measure import band_power, thd

# PARAMETERS

CAPACITOR = re.compile(r"^x(\w+?)(?:_\d+)?\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", re.IGNORECASE)
CAP_SECTION = re.compile(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)\s*$", re.IGNORECASE | re.MULTILINE)
CAP_AREA = re.compile(r"^\.param\s+cap_carea\s*=\s*([\d.eE+*-]+)\s*$", re.IGNORECASE | re.MULTILINE)
CAP_MODEL = re.compile(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", re.IGNORECASE | re.MULTILINE)
FILTER_CAPACITORS = ("cin", "cfb", "ccpl", "c1", "c2", "cdamp", "cload1")
SIDE_CAPACITOR = re.compile(r"^x(\w+?)([pn])(?:_\d+)?\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$",
                            re.IGNORECASE)
SIDES = ("p", "n")
SHARED_NODES = ("vag", "vss", "vdd", "cmc")  # nodes of both sides in echolp_fd and cmfb
SENSE_CAPACITOR = "cs"  # cmfb's sense units, OTA1's load on each v1 of echolp_fd

PASSBAND_CYCLES = 25  # 25 cycles of 200 Hz are exactly 2048 clock periods
RECORD_PERIODS = 2048
SETTLE_PERIODS = 600  # eight ring time constants of 2Q/w0
NOISE_LOW_HZ = 1.0
NOISE_HIGH_HZ = equations.FCLK_HZ / 2
NOISE_STEP_HZ = 0.25


class ModelError(Exception):
    pass


# CAPACITORS

@dataclass
class Capacitors:
    """Unit instances of each capacitor of the filter, in F, at one corner."""
    units: dict  # name: array of the instance values

    def totals(self):
        return {name: float(np.sum(values)) for name, values in self.units.items()}

    def counts(self):
        return {name: len(values) for name, values in self.units.items()}

    def drawn(self, rng, sigma_um=equations.AREA_SIGMA_UM, unit_area_um2=None):
        """A mismatch draw: each instance moves by sigma / sqrt(area in um2), as the kit draws cap_cmim."""
        area = equations.UNIT_W_UM * equations.UNIT_L_UM if unit_area_um2 is None else unit_area_um2
        return Capacitors({name: values * (1 + sigma_um / math.sqrt(area) * rng.standard_normal(len(values)))
                           for name, values in self.units.items()})


@dataclass
class DifferentialCapacitors:
    """The capacitors of both sides of echolp_fd. The differential network is that of the mean side."""
    sides: dict  # "p" and "n": Capacitors

    def totals(self):
        p, n = self.sides["p"].totals(), self.sides["n"].totals()
        return {name: (p[name] + n[name]) / 2 for name in p}

    def counts(self):
        return self.sides["p"].counts()

    def drawn(self, rng, sigma_um=equations.AREA_SIGMA_UM, unit_area_um2=None):
        return DifferentialCapacitors({side: self.sides[side].drawn(rng, sigma_um, unit_area_um2) for side in SIDES})


def kit_capacitance(header, kit_root=None):
    """Area (F/um2) and perimeter (F/um) terms of cap_cmim at the corner that the header selects."""
    text = Path(header).read_text()
    match = CAP_SECTION.search(text)
    if not match:
        raise ModelError(f"{header}: no cornerCAP.lib section")
    library, section = Path(match.group(1)), match.group(2)
    if not library.is_absolute():
        library = Path(header).parent / library
    if kit_root is not None:
        library = Path(kit_root) / library.name
    lines = library.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if re.match(rf"^\.lib\s+{section}\s*$", line, re.IGNORECASE))
    except StopIteration:
        raise ModelError(f"{library}: no section {section}") from None
    body = re.split(r"^\.endl", "\n".join(lines[start:start + 20]), flags=re.IGNORECASE | re.MULTILINE)[0]
    area = CAP_AREA.search(body)
    if not area or not re.fullmatch(r"[\d.eE+-]+(\*[\d.eE+-]+)*", area.group(1)):
        raise ModelError(f"{library}: section {section} sets no plain cap_carea")
    area_value = math.prod(float(factor) for factor in area.group(1).split("*"))
    model = CAP_MODEL.search((library.parent / "capacitors_mod.lib").read_text())
    perimeter = re.search(r"CJSW\s*=\s*([\d.eE+-]+)", model.group(1)) if model else None
    if not perimeter:
        raise ModelError(f"{library.parent / 'capacitors_mod.lib'}: no CJSW of cmim_core")
    return area_value, float(perimeter.group(1))


def read_capacitors(netlist, area_f_um2, perimeter_f_um):
    """Every cap_cmim of the filter core, grouped by instance name, with the kit's area and perimeter terms."""
    units = {}
    for line in Path(netlist).read_text().splitlines():
        match = CAPACITOR.match(line.strip())
        if not match and re.search(r"\scap_cmim\b", line, re.IGNORECASE) and not line.lstrip().startswith("*"):
            raise ModelError(f"{netlist}: a cap_cmim line that is not read: {line.strip()}")
        if match:
            width, length = float(match.group(4)), float(match.group(5))
            value = area_f_um2 * width * length + perimeter_f_um * 2 * (width + length)
            units.setdefault(match.group(1).lower(), []).append(value)
    missing = [name for name in FILTER_CAPACITORS if name not in units]
    if missing:
        raise ModelError(f"{netlist}: no {', '.join(missing)}")
    return Capacitors({name: np.array(units[name]) for name in FILTER_CAPACITORS})


def side_units(lines, source, area_f_um2, perimeter_f_um):
    """Every cap_cmim of a fully differential netlist by name and side, from instance names that end in p
    or n (before the unit index), as cells/make_top.py and cmfb name them.

    A unit must reach only nodes of its own side (named with its suffix) or shared ones, and the sides must
    mirror each other, so a unit drawn on the other side's nodes is caught here.
    """
    units = {side: {} for side in SIDES}
    nodes = {side: {} for side in SIDES}
    for line in lines:
        text = line.split(";")[0].strip()
        if text.startswith("*") or not re.search(r"\scap_cmim\b", text, re.IGNORECASE):
            continue
        match = SIDE_CAPACITOR.match(text)
        if not match:
            raise ModelError(f"{source}: a cap_cmim line that is not read: {text}")
        name, side = match.group(1).lower(), match.group(2).lower()
        plates = tuple(node.lower() for node in match.group(3, 4))
        for node in plates:
            if node not in SHARED_NODES and not node.endswith(side):
                raise ModelError(f"{source}: {text.split()[0]} on side {side} reaches {node} of the other side")
        width, length = float(match.group(5)), float(match.group(6))
        units[side].setdefault(name, []).append(area_f_um2 * width * length + perimeter_f_um * 2 * (width + length))
        nodes[side].setdefault(name, set()).add(tuple(node if node in SHARED_NODES else node[:-1] for node in plates))
    for name in sorted(set(units["p"]) | set(units["n"])):
        lone = [side for side in SIDES if name not in units[side]]
        if lone:
            raise ModelError(f"{source}: {name} has no units on side {lone[0]}")
        if nodes["p"][name] != nodes["n"][name]:
            raise ModelError(f"{source}: the p and n units of {name} do not mirror each other")
        if len(units["p"][name]) != len(units["n"][name]):
            raise ModelError(f"{source}: {name} has {len(units['p'][name])} units on side p and "
                             f"{len(units['n'][name])} on side n")
    return units


def subcircuit(text, name, source):
    """The body of one .subckt of a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{source}: no subcircuit {name}")
    return match.group(0)


def read_differential_capacitors(top, cells, area_f_um2, perimeter_f_um):
    """The unit arrays of each side of echolp_fd from its top netlist, and OTA1's v1 load from the sense
    units of cmfb in the cells' netlist. The control node is a virtual ground for the differential signal,
    so each v1 sees its own side's sense units."""
    arrays = side_units(Path(top).read_text().splitlines(), top, area_f_um2, perimeter_f_um)
    body = subcircuit(Path(cells).read_text(), "cmfb", cells)
    sense = side_units(body.splitlines(), cells, area_f_um2, perimeter_f_um)
    sides = {}
    for side in SIDES:
        units = {name: arrays[side][name] for name in equations.UNIT_ARRAYS if name in arrays[side]}
        if SENSE_CAPACITOR in sense[side]:
            units["cload1"] = sense[side][SENSE_CAPACITOR]
        missing = [name for name in FILTER_CAPACITORS if name not in units]
        if missing:
            raise ModelError(f"{top} and {cells}: side {side} has no {', '.join(missing)}")
        sides[side] = Capacitors({name: np.array(units[name]) for name in FILTER_CAPACITORS})
    return DifferentialCapacitors(sides)


# OTA

class CurveOta:
    """An OTA by its static curve: output (about vag) against the input error that holds it.

    The curve is taken along a swept target t with error = t - output, so v + load * error is
    t load - (load - 1) v, which rises with t for any load of 1 or more. Solving for the output is
    then two interpolations, and the ends are extended along their last segments.
    """

    def __init__(self, target, output):
        self.target = np.asarray(target, dtype=float)
        self.output = np.asarray(output, dtype=float)
        if len(self.target) < 3 or self.target.shape != self.output.shape:
            raise ModelError("a static curve needs three or more points of target and output")
        if np.any(np.diff(self.target) <= 0):
            raise ModelError("the static curve's target must increase")

    def error(self, target):
        return target - extend(target, self.target, self.output)

    def solve(self, drive, load):
        drives = load * self.target - (load - 1) * self.output
        if np.any(np.diff(drives) <= 0):
            raise ModelError("the static curve falls, so its output is not unique")
        target = extend(drive, drives, self.target)
        output = extend(target, self.target, self.output)
        return output, target - output

    def gain(self):
        """Small-signal gain about the output nearest vag."""
        slope = np.gradient(self.output, self.target)
        centre = int(np.argmin(np.abs(self.output)))
        incremental = slope[centre] / (1 - slope[centre])
        if not incremental > 0:
            raise ModelError("the static curve has no gain at vag")
        return float(incremental)


def extend(x, xp, fp):
    """np.interp with both ends carried on along their last segments."""
    x = np.asarray(x, dtype=float)
    y = np.interp(x, xp, fp)
    low_slope = (fp[1] - fp[0]) / (xp[1] - xp[0])
    high_slope = (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    y = np.where(x < xp[0], fp[0] + (x - xp[0]) * low_slope, y)
    return np.where(x > xp[-1], fp[-1] + (x - xp[-1]) * high_slope, y)


# LINEAR FIGURES

def pole_pair(ratios, gain1, gain2):
    """f0 and Q of the pole pair of one period's charge equations."""
    a, _, _, _ = equations.period_map(ratios["k"], ratios["b"], ratios["e"], ratios["b_in"], gain1, gain2)
    roots = np.linalg.eigvals(a)
    if np.all(roots.imag == 0):
        raise ModelError("the poles are real, so the filter does not ring")
    f0, q = equations.f0_q(roots[np.argmax(roots.imag)])
    return float(f0), float(q)


def frequency_response(ratios, gain1, gain2, weights, freq):
    if "vin" in weights and len(weights) > 1:
        raise ModelError("vin waits a period on Cin, so it takes a response of its own")
    num, den = equations.transfer(ratios["k"], ratios["b"], ratios["e"], weights, ratios["b_in"], gain1, gain2)
    if "vin" in weights:
        den = np.append(den, 0.0)
    return equations.gain_at(num, den, np.asarray(freq, dtype=float))


def noise_spectrum(caps, corner, ratios, gain1, gain2, gamma, flicker, freq, sides=1):
    """One-sided output power density (V^2/Hz) of each source over freq.

    Each white source adds one sample a period, so its density is 2 variance / fclk through its transfer
    function. The OTA flicker noise is slow against the clock and moves each summing node as an offset.
    flicker is that of one OTA, and a fully differential OTA of the same devices adds it once.
    """
    spectra = {}
    for name, (variance, _, weights) in equations.noise_sources(caps, corner, gamma, sides).items():
        response = frequency_response(ratios, gain1, gain2, weights, freq)
        spectra[name] = 2 * variance / equations.FCLK_HZ * np.abs(response) ** 2
    for index in (1, 2):
        response = frequency_response(ratios, gain1, gain2, {f"os{index}": 1.0}, freq)
        spectra[f"OTA{index} flicker"] = flicker / np.asarray(freq) * np.abs(response) ** 2
    return spectra


def output_noise(spectra, freq, low=NOISE_LOW_HZ, high=NOISE_HIGH_HZ):
    """rms of each source and of their sum from low to high."""
    rows = {name: math.sqrt(band_power(freq, psd, low, high)) for name, psd in spectra.items()}
    rows["total"] = math.sqrt(sum(value ** 2 for value in rows.values()))
    return rows


def noise_frequencies(low=NOISE_LOW_HZ, high=NOISE_HIGH_HZ, step=NOISE_STEP_HZ):
    return np.arange(low, high + step / 2, step)


# LARGE SIGNAL

def simulate(vin, ratios, ota1, ota2):
    """vout at the end of each p2 for vin sampled each period; vin may hold a column for each run."""
    vin = np.asarray(vin, dtype=float)
    state = (np.zeros(vin.shape[1:]), np.zeros(vin.shape[1:]))
    vout = np.empty_like(vin)
    zero = np.zeros(vin.shape[1:])
    for n in range(len(vin)):
        state, vout[n] = equations.charge_period(state, (vin[n], zero, zero, zero, zero, zero), ratios["k"],
                                                 ratios["b"], ratios["e"], ratios["b_in"], ota1, ota2)
    return vout


def passband_distortion(levels, ratios, ota1, ota2, freq=equations.PASSBAND_HZ):
    """THD and output amplitude of vout for a sine of each input level at freq."""
    cycles = PASSBAND_CYCLES
    if abs(freq * RECORD_PERIODS / equations.FCLK_HZ - cycles) > 1e-9:
        raise ModelError(f"{RECORD_PERIODS} periods do not hold whole cycles of {freq:g} Hz")
    n = np.arange(SETTLE_PERIODS + RECORD_PERIODS)
    vin = np.sin(2 * np.pi * freq * n / equations.FCLK_HZ)[:, None] * np.asarray(levels, dtype=float)[None, :]
    vout = simulate(vin, ratios, ota1, ota2)[SETTLE_PERIODS:]
    results = [thd(vout[:, column], cycles) for column in range(vout.shape[1])]
    return np.array([r[0] for r in results]), np.array([r[1] for r in results])
