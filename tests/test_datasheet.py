import math
import re
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import datasheet_post as post  # noqa: E402
from benches import ringfit  # noqa: E402

SCRIPT = ROOT / "benches" / "datasheet_post.py"
CASES = ROOT / "tests" / "cases"
KIT = CASES / "model_kit"

PERIOD = 1 / 16384
VDD = 1.2
VAG = VDD / 2
EDGE = 20e-9
SETTLE = 2e-6  # vout moves at the start of p2
RELEASE = 20e-6
OPENING = RELEASE + 4.3 * PERIOD
ASSERT = 1.6e-3
REST_STOP = 2.37e-3
STOP = 1.56e-3
STEP_TIME = 6.5 * PERIOD
PULSE = 400e-9  # input charge flows in this long after p2d starts
IREF = 100e-9
RUN_CURRENT = 6.8e-6
R, THETA = ringfit.pole_of(1440.0, 19.2, PERIOD)


# SYNTHETIC RUNS

def rising_edges(stop):
    return (np.arange(0, stop / PERIOD + 1) + 0.25) * PERIOD


def sample_times(stop):
    instants = rising_edges(stop) - ringfit.SAMPLE_LEAD_S
    return instants[(instants > 0) & (instants < stop)]


def grid(stop, extra=()):
    edges = rising_edges(stop)
    falls = edges + PERIOD / 2
    critical = [edges - EDGE / 2, edges + EDGE / 2, falls - EDGE / 2, falls + EDGE / 2, falls + EDGE / 2 + SETTLE,
                falls + EDGE, falls + 2 * EDGE, falls + 2 * EDGE + PULSE, falls + 3 * EDGE + PULSE,
                edges - ringfit.SAMPLE_LEAD_S]
    fixed = [RELEASE, RELEASE + EDGE, OPENING, OPENING + EDGE, ASSERT, ASSERT + EDGE, STEP_TIME, STEP_TIME + 0.5e-6,
             STEP_TIME + 1e-6]
    time = np.unique(np.concatenate([np.arange(0, stop, PERIOD / 32), *critical, fixed, list(extra), [stop]]))
    return time[(time >= 0) & (time <= stop)]


def clock(time):
    phase = np.mod(time - 0.25 * PERIOD + EDGE / 2, PERIOD)
    return np.interp(phase, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0, VDD, VDD, 0, 0])


def held(time, stop, instants, values, start_value):
    """A level that moves at the start of each p2 to the value sampled at its end."""
    knots, levels, previous = [0.0], [start_value], start_value
    for instant, value in zip(instants, values):
        move = instant + ringfit.SAMPLE_LEAD_S - PERIOD / 2 + EDGE / 2
        knots += [move, move + SETTLE]
        levels += [previous, value]
        previous = value
    knots.append(stop + 1)
    levels.append(previous)
    return np.interp(time, knots, levels)


def ring(count, level, amplitude, phase=0.4):
    n = np.arange(count)
    return level + amplitude * R ** n * np.cos(THETA * n + phase)


def input_pulses(time, charges):
    """Current that delivers each period's charge in a trapezoid starting just after each falling clk edge."""
    falls = rising_edges(time[-1]) + PERIOD / 2
    current = np.zeros_like(time)
    for fall, charge in zip(falls, charges):
        start = fall + EDGE
        height = charge / (PULSE + EDGE)
        current += np.interp(time, [start, start + EDGE, start + EDGE + PULSE, start + 2 * EDGE + PULSE],
                             [0, height, height, 0], left=0, right=0)
    return current


def pin_current(time, asserted, pd_current, tau):
    running = (time > RELEASE) & ((asserted is None) | (time < (asserted or 0)))
    current = np.where(running, RUN_CURRENT, pd_current)
    if asserted is not None:
        after = time >= asserted
        current[after] = pd_current + (RUN_CURRENT - pd_current) * np.exp(-(time[after] - asserted) / tau)
    return current


def make_run(stop, asserted=None, offset=0.0, level=0.002, amplitude=0.003, capacitance=6.3e-12, rest_charge=5e-16,
             pd_current=3.2e-9, tau=5e-6, step=0.0, moved=None, differential=False, cm_moved=None):
    """Columns of one transient as the deck writes them."""
    time = grid(stop)
    pd = np.interp(time, [0, RELEASE, RELEASE + EDGE, *([asserted, asserted + EDGE] if asserted else []), stop + 1],
                   [VDD, VDD, 0, *([0, VDD] if asserted else []), VDD if asserted else 0])
    reset_stop = asserted if asserted else stop + 1
    reset = np.interp(time, [0, OPENING, OPENING + EDGE, reset_stop, reset_stop + EDGE],
                      [VDD, VDD, 0, 0, VDD])
    instants = sample_times(stop)
    after = instants > OPENING
    samples = np.zeros(len(instants))
    samples[after] = ring(np.count_nonzero(after), level, amplitude)
    if moved is not None:
        later = instants > STEP_TIME
        samples[later] += moved[:np.count_nonzero(later)]
    vout = VAG + held(time, stop, instants, samples, 0.0)
    vddf = VDD + np.interp(time, [0, STEP_TIME, STEP_TIME + 1e-6, stop + 1], [0, 0, step, step])
    pin = pin_current(time, asserted, pd_current, tau)

    falls = rising_edges(stop) + PERIOD / 2
    sampling = falls > RELEASE
    side = offset / 2 if differential else offset
    columns = {"time": time, "v(clk)": clock(time), "v(pd)": pd}
    if differential:
        common = np.zeros(len(instants))
        if cm_moved is not None:
            later = instants > STEP_TIME
            common[later] += cm_moved[:np.count_nonzero(later)]
        cm = held(time, stop, instants, common, 0.0)
        positive = input_pulses(time, np.where(sampling, capacitance * side + rest_charge, 0))
        negative = input_pulses(time, np.where(sampling, -capacitance * side + rest_charge, 0))
        columns |= {"v(vinp)": np.full_like(time, VAG + side), "v(vinn)": np.full_like(time, VAG - side),
                    "v(voutp)": cm + VAG + (vout - VAG) / 2, "v(voutn)": cm + VAG - (vout - VAG) / 2}
    else:
        positive = input_pulses(time, np.where(sampling, capacitance * side + rest_charge, 0))
        columns |= {"v(vin)": np.full_like(time, VAG + offset), "v(vout)": vout}
    columns |= {"v(vag)": np.full_like(time, VAG), "v(xdut.rst)": reset, "v(vddf)": vddf,
                "i(vdd)": -(pin + IREF), "i(vsup)": -pin}
    if differential:
        columns |= {"i(vinp)": -positive, "i(vinn)": -negative}
    else:
        columns["i(vin)"] = -positive
    return columns


def write_columns(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.15e")


def write_netlist(path, units, name="cin", section="cap_wcs"):
    lines = ["* run at ss", f".lib {KIT / 'cornerCAP.lib'} {section}", ".subckt echolp_core a b"]
    lines += [f"x{name}_{index} cinb cint cap_cmim w=7u l=7u" for index in range(units)]
    lines += ["xc1_0 x1 v1 cap_cmim w=7u l=7u", "xcinp_0 p q cap_cmim w=7u l=7u" if name == "cin" else "", ".ends"]
    Path(path).write_text("\n".join(lines) + "\n")


DEFAULTS = {"rest": {"level": 0.002, "amplitude": 0.003}, "input": {"level": 0.102, "amplitude": 0.1}}


def write_folder(folder, differential=False, capacitance=6.3e-12, moved=None, cm_moved=None, step=0.1,
                 rest_amplitude=0.003, tau=5e-6, units=83):
    folder.mkdir(parents=True, exist_ok=True)
    runs = {
        "rest": make_run(REST_STOP, asserted=ASSERT, amplitude=rest_amplitude, capacitance=capacitance,
                         differential=differential, tau=tau),
        "input": make_run(STOP, offset=0.1, level=0.102, amplitude=0.1, capacitance=capacitance,
                          differential=differential),
        "supply": make_run(STOP, amplitude=rest_amplitude, capacitance=capacitance, step=step, moved=moved,
                           differential=differential, cm_moved=cm_moved),
    }
    for name, columns in runs.items():
        write_columns(folder / f"{name}.dat", columns)
    write_netlist(folder / "run.sp", units, "cinp" if differential else "cin")
    return folder


def expected_wake(amplitude):
    first = sample_times(STOP)[sample_times(STOP) > OPENING][0]
    count = 0 if amplitude <= post.SETTLE_BAND_V else math.ceil(math.log(post.SETTLE_BAND_V / amplitude) / math.log(R))
    return 1e3 * (first + count * PERIOD - (RELEASE + EDGE / 2))


def samples_after_step():
    return sample_times(STOP)[sample_times(STOP) > STEP_TIME]


def disturbance(peak_sign=-1):
    """A supply-step movement with a known signed peak and end."""
    n = np.arange(len(samples_after_step()))
    moved = 0.4e-3 + 0.8e-3 * R ** n * np.cos(THETA * n + 2.0)
    index = int(np.argmax(np.abs(moved)))
    moved[index] = peak_sign * 1.5e-3
    return moved


# POWER-DOWN CURRENT

def test_power_down_current(tmp_path):
    write_columns(tmp_path / "rest.dat", make_run(REST_STOP, asserted=ASSERT))
    figures = post.power_down_figures(post.read_record(tmp_path / "rest.dat", False))
    assert figures["pd_pin_na"] == pytest.approx(3.2, rel=1e-6)
    assert figures["pd_idd_na"] == pytest.approx(103.2, rel=1e-6)
    assert figures["run_idd_ua"] == pytest.approx(6.9, rel=1e-6)
    assert abs(figures["pd_drift_na"]) < 1e-6
    assert figures["pd_from_us"] == pytest.approx(4e6 * PERIOD, rel=1e-3)
    assert figures["pd_to_us"] == pytest.approx(12e6 * PERIOD, rel=1e-3)


def test_power_down_current_still_settling(tmp_path):
    tau = PERIOD
    write_columns(tmp_path / "rest.dat", make_run(REST_STOP, asserted=ASSERT, tau=tau))
    figures = post.power_down_figures(post.read_record(tmp_path / "rest.dat", False))
    start, stop = 4 * PERIOD, 12 * PERIOD
    excess = (RUN_CURRENT - 3.2e-9) * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)
    assert figures["pd_pin_na"] == pytest.approx(1e9 * (3.2e-9 + excess), rel=1e-3)
    assert figures["pd_drift_na"] < 0


def test_power_down_never_asserted(tmp_path):
    write_columns(tmp_path / "rest.dat", make_run(STOP))
    with pytest.raises(post.DatasheetError, match="never asserted"):
        post.power_down_figures(post.read_record(tmp_path / "rest.dat", False))


def test_window_mean_outside_record():
    time = np.linspace(0, 1e-3, 11)
    assert post.window_mean(time, 2 * time, 0.2e-3, 0.6e-3) == pytest.approx(0.8e-3)
    with pytest.raises(post.DatasheetError):
        post.window_mean(time, time, 0.5e-3, 1.5e-3)


# WAKE-UP

def test_settling_index():
    assert post.settling_index(0.1, R) == math.ceil(math.log(0.002) / math.log(R))
    assert post.settling_index(0.2e-3, R) == 0
    assert post.settling_index(0.1, 0.5) == 9  # 0.1 / 2**9 is the first below 0.2 mV
    for r in (1.0, 1.01, 0.0):
        with pytest.raises(post.DatasheetError):
            post.settling_index(0.1, r)


@pytest.mark.parametrize("differential", [False, True])
def test_wake_up_times(tmp_path, differential):
    figures = post.measure(write_folder(tmp_path, differential), differential)
    assert figures["wake_step_ms"] == pytest.approx(expected_wake(0.1), abs=1e-6)
    assert figures["wake_vag_ms"] == pytest.approx(expected_wake(0.003), abs=1e-6)
    assert figures["wake_step_ms"] > 25  # a 100 mV ring takes some 26 ms to fall to 0.2 mV
    assert figures["wake_f0_hz"] == pytest.approx(1440.0, rel=1e-6)
    assert figures["wake_q"] == pytest.approx(19.2, rel=1e-6)
    assert figures["wake_step_ring_mv"] == pytest.approx(100.0, rel=1e-6)
    assert figures["wake_vag_level_mv"] == pytest.approx(2.0, abs=1e-6)


def test_wake_up_with_a_ring_inside_the_band(tmp_path):
    figures = post.measure(write_folder(tmp_path, rest_amplitude=0.1e-3), False)
    assert figures["wake_vag_ms"] == pytest.approx(expected_wake(0.1e-3), abs=1e-6)
    assert figures["wake_vag_ms"] == pytest.approx(1e3 * (5.25 * PERIOD - 200e-9 - RELEASE - EDGE / 2), abs=1e-6)


def test_wake_up_fit_that_does_not_hold(tmp_path):
    folder = write_folder(tmp_path)
    columns = make_run(REST_STOP, asserted=ASSERT)
    columns["v(vout)"] = columns["v(vout)"] + 0.002 * (columns["time"] > 1.0e-3)
    write_columns(folder / "rest.dat", columns)
    with pytest.raises(post.DatasheetError, match="rms"):
        post.measure(folder, False)


# INPUT SAMPLING

@pytest.mark.parametrize("capacitance", [6.3e-12, 3.1e-12])
def test_input_capacitance(tmp_path, capacitance):
    figures = post.measure(write_folder(tmp_path, capacitance=capacitance), False)
    assert figures["cin_pf"] == pytest.approx(1e12 * capacitance, rel=1e-6)
    assert figures["rin_mohm"] == pytest.approx(1e-6 * PERIOD / capacitance, rel=1e-6)
    assert figures["iin_rest_pa"] == pytest.approx(1e12 * 5e-16 / PERIOD, rel=1e-6)
    unit = 1.1 * 1.5e-15 * 49 + 40e-18 * 28
    assert figures["cin_units"] == 83
    assert figures["cin_array_pf"] == pytest.approx(83e12 * unit, rel=1e-9)
    assert figures["cin_ratio"] == pytest.approx(capacitance / (83 * unit), rel=1e-6)


def test_input_capacitance_differential(tmp_path):
    figures = post.measure(write_folder(tmp_path, differential=True), True)
    assert figures["cin_pf"] == pytest.approx(6.3, rel=1e-6)
    assert figures["rin_mohm"] == pytest.approx(2e-6 * PERIOD / 6.3e-12, rel=1e-6)
    assert figures["iin_cm_pa"] == pytest.approx(1e12 * 5e-16 / PERIOD, rel=1e-6)


def test_input_current_of_the_wrong_sign(tmp_path):
    with pytest.raises(post.DatasheetError, match="opposite sign"):
        post.measure(write_folder(tmp_path, capacitance=-6.3e-12), False)


def test_netlist_capacitance_counts_its_own_array(tmp_path):
    write_netlist(tmp_path / "run.sp", 5)
    count, total = post.netlist_capacitance(tmp_path / "run.sp", "cin")
    assert count == 5
    assert total == pytest.approx(5 * (1.1 * 1.5e-15 * 49 + 40e-18 * 28), rel=1e-12)
    with pytest.raises(post.DatasheetError, match="no unit"):
        post.netlist_capacitance(tmp_path / "run.sp", "cfb")


# SUPPLY STEP

@pytest.mark.parametrize("sign", [-1, 1])
def test_supply_movement(tmp_path, sign):
    moved = disturbance(sign)
    figures = post.measure(write_folder(tmp_path, moved=moved), False)
    later = samples_after_step()
    assert figures["supply_step_mv"] == pytest.approx(100.0, rel=1e-9)
    assert figures["supply_peak_mv"] == pytest.approx(sign * 1.5, rel=1e-9)
    assert figures["supply_end_mv"] == pytest.approx(1e3 * moved[-1], rel=1e-9)
    assert figures["supply_before_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["supply_window_ms"] == pytest.approx(1e3 * (later[-1] - STEP_TIME - 0.5e-6), rel=1e-6)


def test_supply_step_down(tmp_path):
    figures = post.measure(write_folder(tmp_path, moved=disturbance(), step=-0.1), False)
    assert figures["supply_step_mv"] == pytest.approx(-100.0, rel=1e-9)


def test_supply_movement_differential(tmp_path):
    figures = post.measure(write_folder(tmp_path, differential=True, moved=disturbance(1),
                                        cm_moved=disturbance(-1) * 2), True)
    assert figures["supply_diff_peak_mv"] == pytest.approx(1.5, rel=1e-9)
    assert figures["supply_cm_peak_mv"] == pytest.approx(-3.0, rel=1e-9)
    assert figures["supply_cm_end_mv"] == pytest.approx(2e3 * disturbance(-1)[-1], rel=1e-9)


def test_supply_runs_without_a_step(tmp_path):
    with pytest.raises(post.DatasheetError, match="supply moves"):
        post.measure(write_folder(tmp_path, step=0.0), False)


# COMMAND LINE

def run_script(*words, env=None):
    environment = dict(os.environ) if env is None else env
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_script_prints_figures(tmp_path):
    write_folder(tmp_path)
    done = run_script("run", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "wake_step_ms = " in done.stdout
    assert "cin_pf = " in done.stdout


def test_script_reads_signoff_dir(tmp_path):
    write_folder(tmp_path, differential=True)
    done = run_script("run", "--differential", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert "supply_cm_peak_mv = " in done.stdout


def test_script_fails_on_a_missing_record(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "supply.dat").unlink()
    done = run_script("run", tmp_path)
    assert done.returncode != 0
    assert "supply.dat" in done.stderr


def test_script_fails_on_a_garbled_record(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "rest.dat").write_text((CASES / "datasheet_garbled.dat").read_text())
    done = run_script("run", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_script_fails_on_a_single_ended_record_read_as_differential(tmp_path):
    write_folder(tmp_path)
    done = run_script("run", "--differential", tmp_path)
    assert done.returncode != 0
    assert "no column" in done.stderr


def test_script_without_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert run_script("run", env=environment).returncode != 0


# TABLE

def write_outputs(out, skip=None):
    for product in post.PRODUCTS:
        for index, corner in enumerate(post.CORNERS):
            if (product, corner) == skip:
                continue
            folder = out / product / "spec" / "datasheet" / corner
            folder.mkdir(parents=True)
            names = {name for _, name, _, _ in post.ROWS[product]} | {"supply_window_ms"}
            (folder / "post.log").write_text("".join(f"{name} = {index + 1}.5\n" for name in sorted(names)))
            (folder / "run.log.cmd").write_text("ngspice\n")
            (folder / "run.log").write_text("Total analysis time (seconds) = 10\n")


def test_table_lists_corners_in_order(tmp_path):
    write_outputs(tmp_path)
    text = post.figures_table(tmp_path, "abc1234")
    assert "commit abc1234" in text
    assert "| supply current in power-down, iref included | 1.5, 2.5, 3.5, 4.5 | nA |" in text
    assert "fit of a transistor run" in text
    assert "## echolp_fd" in text


def test_table_fails_on_a_missing_corner(tmp_path):
    write_outputs(tmp_path, skip=("echolp_fd", "ss_hot"))
    with pytest.raises(post.DatasheetError, match="post.log"):
        post.figures_table(tmp_path, "abc1234")


def test_table_fails_on_a_missing_figure(tmp_path):
    write_outputs(tmp_path)
    log = tmp_path / "echolp" / "spec" / "datasheet" / "tt" / "post.log"
    log.write_text(log.read_text().replace("cin_pf", "cin_xx"))
    with pytest.raises(post.DatasheetError, match="cin_pf"):
        post.figures_table(tmp_path, "abc1234")


# DECKS

SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


def seconds(word):
    number, unit = re.fullmatch(r"([0-9.]+)([mun]?)", word.lower()).groups()
    return float(number) * SCALE.get(unit, 1.0)


def deck_times(name):
    text = (ROOT / "benches" / "datasheet" / name).read_text()
    stops = [seconds(words[2]) for words in (line.split() for line in text.splitlines()) if words[:1] == ["tran"]]
    release = seconds(re.search(r"^\.param trel = (\S+)$", text, re.MULTILINE).group(1))
    asserted = seconds(re.search(r"^\.param tpd = (\S+)$", text, re.MULTILINE).group(1))
    return stops, release, asserted


@pytest.mark.parametrize("deck", ["echolp.sp", "echolp_fd.sp"])
def test_deck_windows(deck):
    stops, release, asserted = deck_times(deck)
    assert len(stops) == len(post.RECORDS)
    opening = release + 4.4 * PERIOD  # the latest that clkgen_block has read
    rest_stop, *others = stops
    assert rest_stop >= asserted + (post.PD_SETTLE_PERIODS + post.PD_AVERAGE_PERIODS) * PERIOD
    for stop in [asserted] + others:
        instants = sample_times(stop)
        assert np.count_nonzero(instants > opening) >= ringfit.MIN_POST_SAMPLES
        assert np.count_nonzero(instants > STEP_TIME) >= post.MIN_SUPPLY_SAMPLES
        assert math.floor((stop - opening - PERIOD) / PERIOD) >= post.MIN_INPUT_PERIODS


# CLOCK STOP

STOP_PULSES = 26
HOLD = 1e-3
STOP_AFTER = 1.6e-3
STOP_LEVEL = 0.5e-3
LATCH_LOW = 0.8
SETTLED_CM = 1e-3


class StopRun:
    """A clock-stop record as the stop deck writes it, with the figures it was built to give."""

    def __init__(self, high=True, prior=0.0, amplitude=8e-3, drift=3e-3, closes=None, reopens=True,
                 differential=False, cm_drift=-4e-3):
        self.high = high
        self.resume_due = PERIOD / 4 + (STOP_PULSES + high) * PERIOD + HOLD
        self.stop = self.resume_due - HOLD - (PERIOD / 2 if high else 0)
        self.resume = self.stop + HOLD
        self.end = self.resume_due + STOP_AFTER
        self.rises, self.falls = self.edges()

        instants = self.rises - ringfit.SAMPLE_LEAD_S
        self.instants = instants[instants > 0]
        self.close = None if closes is None else self.stop + closes
        self.reopen = None if closes is None else self.resume + 4.3 * PERIOD
        opening = OPENING + EDGE / 2
        recovery = self.stop if self.reopen is None else self.reopen + EDGE / 2
        self.before = self.instants[(self.instants > opening) & (self.instants < self.stop)]
        self.after = self.instants[self.instants > recovery]
        values = np.zeros(len(self.instants))
        values[np.isin(self.instants, self.before)] = ring(len(self.before), STOP_LEVEL, prior)
        values[np.isin(self.instants, self.after)] = ring(len(self.after), STOP_LEVEL, amplitude, phase=0.0)
        if closes is None:
            carried = np.arange(len(self.before), len(self.before) + len(self.after))
            values[np.isin(self.instants, self.after)] += prior * R ** carried * np.cos(THETA * carried + 0.4)
        self.carried = prior * R ** len(self.before) * complex(math.cos(THETA * len(self.before) + 0.4),
                                                               math.sin(THETA * len(self.before) + 0.4))
        self.held = STOP_LEVEL + prior * R ** (len(self.before) - 1) * math.cos(THETA * (len(self.before) - 1) + 0.4)

        bump = [self.stop + 0.1 * HOLD, self.stop + 0.5 * HOLD, self.stop + 0.9 * HOLD]
        moves = [fall + EDGE / 2 for fall in self.falls]
        knots = sorted(set(np.concatenate([self.clock_knots()[0], moves, np.add(moves, SETTLE), self.instants, bump,
                                           [self.stop, self.resume, self.resume + PERIOD]])))
        time = np.unique(np.concatenate([np.arange(0, self.end, PERIOD / 32), knots, [RELEASE, RELEASE + EDGE,
                                                                                       OPENING, OPENING + EDGE]]))
        time = time[(time >= 0) & (time <= self.end)]
        if self.close is not None:
            time = np.unique(np.concatenate([time, [self.close, self.close + EDGE, self.reopen, self.reopen + EDGE]]))

        out = self.output(time, values) + np.interp(time, [0, *bump, self.end], [0, 0, drift, 0, 0])
        cm = SETTLED_CM + np.interp(time, [0, *bump, self.end], [0, 0, cm_drift, 0, 0])
        reset_knots = [0, OPENING, OPENING + EDGE]
        reset_levels = [VDD, VDD, 0]
        if self.close is not None:
            reset_knots += [self.close, self.close + EDGE] + ([self.reopen, self.reopen + EDGE] if reopens else [])
            reset_levels += [0, VDD] + ([VDD, 0] if reopens else [])
        clock_times, clock_levels = self.clock_knots()
        columns = {
            "time": time,
            "v(clkstop)": np.interp(time, clock_times, clock_levels),
            "v(pd)": np.interp(time, [0, RELEASE, RELEASE + EDGE, self.end], [VDD, VDD, 0, 0]),
        }
        if differential:
            columns |= {"v(vinp)": np.full_like(time, VAG), "v(vinn)": np.full_like(time, VAG),
                        "v(voutp)": VAG + cm + out / 2, "v(voutn)": VAG + cm - out / 2}
        else:
            columns |= {"v(vin)": np.full_like(time, VAG), "v(vout)": VAG + out}
        columns |= {
            "v(vag)": np.full_like(time, VAG),
            "v(xdut.rst)": np.interp(time, reset_knots + [self.end + 1], reset_levels + [reset_levels[-1]]),
            "v(xdut.xclk.o4)": np.interp(time, [0, self.stop, self.resume, self.resume + PERIOD, self.end],
                                         [VDD, VDD, LATCH_LOW, VDD, VDD]),
        }
        self.columns = columns
        self.values = values

    def edges(self):
        rises = list((np.arange(STOP_PULSES + self.high) + 0.25) * PERIOD)
        falls = [rise + PERIOD / 2 for rise in rises]
        if self.high:
            falls[-1] = self.resume
        later = self.resume_due + PERIOD * np.arange(0, self.end / PERIOD)
        later = later[later < self.end]
        rises += list(later)
        falls += [rise + PERIOD / 2 for rise in later if rise + PERIOD / 2 < self.end]
        return np.array(rises), np.array(falls)

    def clock_knots(self):
        edges = sorted([(rise, VDD) for rise in self.rises] + [(fall, 0.0) for fall in self.falls])
        times, levels, level = [0.0], [0.0], 0.0
        for edge, new in edges:
            times += [edge - EDGE / 2, edge + EDGE / 2]
            levels += [level, new]
            level = new
        return np.array(times + [self.end + 1]), np.array(levels + [level])

    def output(self, time, values):
        """vout about vag: it moves at each falling clock edge to the value sampled at the next rising one."""
        knots, levels, previous = [0.0], [0.0], 0.0
        for instant, value in zip(self.instants, values):
            fall = self.falls[self.falls < instant].max(initial=-1.0)
            if fall < 0:
                continue
            knots += [fall + EDGE / 2, fall + EDGE / 2 + SETTLE]
            levels += [previous, value]
            previous = value
        return np.interp(time, knots + [self.end + 1], levels + [previous])

    def back_ms(self, amplitude):
        return 1e3 * (self.after[0] + post.settling_index(amplitude, R) * PERIOD - self.resume)

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        write_columns(folder / "stop.dat", self.columns)
        return folder


def stop_measure(tmp_path, differential=False, **options):
    run = StopRun(differential=differential, **options)
    return run, post.measure_stop(run.write(tmp_path), differential)


@pytest.mark.parametrize("high", [True, False])
def test_stop_held_level_and_length(tmp_path, high):
    run, figures = stop_measure(tmp_path, high=high)
    assert figures["stop_high"] == float(high)
    assert figures["stop_ms"] == pytest.approx(1.0, abs=1e-9)
    assert figures["stop_from_release_ms"] == pytest.approx(1e3 * (run.stop - RELEASE - EDGE / 2), abs=1e-9)
    assert figures["stop_reset_closings"] == 0
    assert "stop_reset_close_ms" not in figures
    assert figures["stop_reset_peak_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["stop_latch_start_v"] == pytest.approx(VDD)
    assert figures["stop_latch_low_v"] == pytest.approx(LATCH_LOW)


@pytest.mark.parametrize("ring_amplitude", [8e-3, 4e-3])
def test_stop_comes_back(tmp_path, ring_amplitude):
    run, figures = stop_measure(tmp_path, amplitude=ring_amplitude)
    assert figures["stop_back_ms"] == pytest.approx(run.back_ms(ring_amplitude), abs=1e-6)
    assert figures["stop_back_ms"] > 10  # an 8 or 4 mV ring takes over 10 ms to fall to 0.2 mV
    assert figures["stop_back_ring_mv"] == pytest.approx(1e3 * ring_amplitude, rel=1e-6)
    assert figures["stop_back_level_mv"] == pytest.approx(1e3 * STOP_LEVEL, abs=1e-6)
    assert figures["stop_pole_fitted"] == 1
    assert figures["stop_f0_hz"] == pytest.approx(1440.0, rel=1e-6)
    assert figures["stop_q"] == pytest.approx(19.2, rel=1e-6)
    assert figures["stop_level_shift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_stop_back_times_differ_by_the_ring():
    run = StopRun()
    assert run.back_ms(8e-3) - run.back_ms(4e-3) == pytest.approx(1e3 * math.log(2) * 2 * 19.2 / (2 * math.pi * 1440),
                                                                  abs=1e3 * PERIOD)


@pytest.mark.parametrize("high", [True, False])
def test_stop_movement(tmp_path, high):
    run, figures = stop_measure(tmp_path, high=high, drift=3e-3, amplitude=8e-3)
    assert figures["stop_out_before_mv"] == pytest.approx(1e3 * STOP_LEVEL, abs=1e-9)
    assert figures["stop_out_after_mv"] == pytest.approx(8.0, abs=1e-9)
    # Stopped low, the output has already taken the first sample after the stop when the clock stops.
    assert figures["stop_out_stopped_mv"] == pytest.approx(3.0 if high else 11.0, abs=1e-9)


def test_stop_low_samples_the_stopped_phase(tmp_path):
    run, figures = stop_measure(tmp_path, high=False)
    assert run.after[0] == pytest.approx(run.resume - ringfit.SAMPLE_LEAD_S)
    assert figures["stop_back_ms"] == pytest.approx(run.back_ms(8e-3), abs=1e-6)


def test_stop_with_a_negative_drift(tmp_path):
    _, figures = stop_measure(tmp_path, drift=-3e-3, amplitude=-2e-3)
    assert figures["stop_out_stopped_mv"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["stop_out_after_mv"] == pytest.approx(-2.0, abs=1e-9)


def test_stop_prior_ring(tmp_path):
    run, figures = stop_measure(tmp_path, prior=2e-3)
    assert figures["stop_prior_ring_mv"] == pytest.approx(2.0 * R ** (len(run.before) - 1), rel=1e-6)
    assert figures["stop_out_before_mv"] == pytest.approx(1e3 * run.held, abs=1e-9)
    moved = run.values[np.isin(run.instants, run.after)] - run.held
    assert figures["stop_out_after_mv"] == pytest.approx(1e3 * moved[np.argmax(np.abs(moved))], abs=1e-9)
    assert figures["stop_out_after_mv"] < -8  # the ring's first trough, below the held sample


def test_stop_own_ring_under_a_larger_release_ring(tmp_path):
    run, figures = stop_measure(tmp_path, prior=2e-3, amplitude=0.5e-3)
    total = abs(0.5e-3 + run.carried)
    assert total > 2 * 0.5e-3  # the release ring carried over is the larger part
    assert figures["stop_pole_fitted"] == 1
    assert figures["stop_f0_hz"] == pytest.approx(1440.0, rel=1e-6)
    assert figures["stop_q"] == pytest.approx(19.2, rel=1e-6)
    assert figures["stop_back_ring_mv"] == pytest.approx(1e3 * total, rel=1e-6)
    assert figures["stop_back_ms"] == pytest.approx(run.back_ms(total), abs=1e-6)
    assert figures["stop_own_ring_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["stop_own_ms"] == pytest.approx(run.back_ms(0.5e-3), abs=1e-6)
    assert figures["stop_own_level_mv"] == pytest.approx(1e3 * STOP_LEVEL, abs=1e-6)
    assert figures["stop_back_ms"] > figures["stop_own_ms"]


def test_stop_own_ring_without_a_release_ring(tmp_path):
    run, figures = stop_measure(tmp_path, prior=0.0, amplitude=8e-3)
    assert figures["stop_own_ring_mv"] == pytest.approx(8.0, rel=1e-6)
    assert figures["stop_own_ms"] == pytest.approx(figures["stop_back_ms"], abs=1e-9)


@pytest.mark.parametrize("larger", ["before", "after"])
def test_stop_pole_from_the_larger_ring(larger):
    other = ringfit.pole_of(1300.0, 12.0, PERIOD)
    n = np.arange(40)
    before = 0.1e-3 + (3e-3 if larger == "before" else 1e-3) * R ** n * np.cos(THETA * n + 0.4)
    after = 0.1e-3 + (3e-3 if larger == "after" else 1e-3) * other[0] ** n * np.cos(other[1] * n + 1.1)
    r, theta, fitted = post.stop_pole(before, after, PERIOD)
    assert fitted
    f0, q = ringfit.pole_f0_q(r, theta, PERIOD)
    assert (f0, q) == (pytest.approx(1440.0, rel=1e-6), pytest.approx(19.2, rel=1e-6)) if larger == "before" else \
        (pytest.approx(1300.0, rel=1e-6), pytest.approx(12.0, rel=1e-6))


def test_stop_pole_of_the_design_inside_the_band():
    n = np.arange(40)
    r, theta, fitted = post.stop_pole(0.1e-3 * R ** n * np.cos(n), 0.05e-3 * R ** n * np.cos(n), PERIOD)
    assert not fitted
    assert (r, theta) == ringfit.pole_of(ringfit.START_F0_HZ, ringfit.START_Q, PERIOD)


def test_stop_ring_inside_the_band(tmp_path):
    run, figures = stop_measure(tmp_path, amplitude=0.1e-3, drift=0.05e-3)
    assert figures["stop_pole_fitted"] == 0
    assert figures["stop_back_ms"] == pytest.approx(1e3 * (run.after[0] - run.resume), abs=1e-6)
    assert figures["stop_back_ring_mv"] == pytest.approx(0.1, rel=1e-2)


def test_stop_reset_closes_and_reopens(tmp_path):
    run, figures = stop_measure(tmp_path, closes=0.4e-3)
    assert figures["stop_reset_closings"] == 1
    assert figures["stop_reset_close_ms"] == pytest.approx(0.4 + 1e3 * EDGE / 2, abs=1e-9)
    assert figures["stop_reset_reopen_ms"] == pytest.approx(1e3 * (4.3 * PERIOD + EDGE / 2), abs=1e-9)
    assert figures["stop_reset_peak_v"] == pytest.approx(VDD)
    assert run.after[0] > run.reopen
    assert figures["stop_back_ms"] == pytest.approx(run.back_ms(8e-3), abs=1e-6)
    assert figures["stop_out_after_mv"] == pytest.approx(8.0, abs=1e-9)
    assert "stop_own_ms" not in figures


def test_stop_reset_that_stays_closed(tmp_path):
    with pytest.raises(post.DatasheetError, match="stays closed"):
        stop_measure(tmp_path, closes=0.4e-3, reopens=False)


@pytest.mark.parametrize("cm_drift", [-4e-3, 6e-3])
def test_stop_differential(tmp_path, cm_drift):
    run, figures = stop_measure(tmp_path, differential=True, cm_drift=cm_drift)
    assert figures["stop_out_stopped_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures["stop_back_ms"] == pytest.approx(run.back_ms(8e-3), abs=1e-6)
    assert figures["stop_cm_before_mv"] == pytest.approx(1e3 * SETTLED_CM, abs=1e-9)
    assert figures["stop_cm_stopped_mv"] == pytest.approx(1e3 * cm_drift, abs=1e-9)
    assert figures["stop_cm_after_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["stop_cm_end_mv"] == pytest.approx(0.0, abs=1e-9)


def test_stop_clock_that_never_stops(tmp_path):
    run = StopRun()
    columns = dict(run.columns)
    columns["v(clkstop)"] = clock(columns["time"])
    write_columns(tmp_path / "stop.dat", columns)
    with pytest.raises(post.DatasheetError, match="stops 0 times"):
        post.measure_stop(tmp_path, False)


def test_stop_record_too_short_after_the_stop(tmp_path):
    run = StopRun()
    keep = run.columns["time"] < run.resume + 10 * PERIOD
    write_columns(tmp_path / "stop.dat", {name: values[keep] for name, values in run.columns.items()})
    with pytest.raises(post.DatasheetError, match="after the clock resumes"):
        post.measure_stop(tmp_path, False)


def test_stop_script_prints_figures(tmp_path):
    StopRun(differential=True).write(tmp_path)
    done = run_script("stop", "--differential", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert "stop_back_ms = " in done.stdout
    assert "stop_cm_stopped_mv = " in done.stdout


def test_stop_script_fails_on_a_missing_record(tmp_path):
    done = run_script("stop", tmp_path)
    assert done.returncode != 0
    assert "stop.dat" in done.stderr


def test_stop_script_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "stop.dat").write_text((CASES / "datasheet_garbled.dat").read_text())
    done = run_script("stop", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_stop_script_fails_on_a_single_ended_record_read_as_differential(tmp_path):
    StopRun().write(tmp_path)
    done = run_script("stop", "--differential", tmp_path)
    assert done.returncode != 0
    assert "no column" in done.stderr


# CLOCK STOP TABLE

def write_stop_outputs(out, closed=(), level_of=None):
    for product in post.PRODUCTS:
        rows = post.STOP_ROWS + (post.STOP_COMMON_ROWS if product == "echolp_fd" else [])
        for index, ((level, value), corner) in enumerate((key, corner) for key in post.STOP_LEVELS
                                                         for corner in post.STOP_CORNERS):
            folder = out / product / "spec" / "clock_stop" / f"{corner}_stophigh_{value}"
            folder.mkdir(parents=True)
            names = {name for _, name, _, _ in rows} - set(post.UNCLOSED)
            figures = {name: index + 1.5 for name in names}
            figures["stop_high"] = float(value) if level_of is None else level_of
            figures["stop_reset_closings"] = 0.0
            if (product, level, corner) in closed:
                figures |= {"stop_reset_closings": 1.0, "stop_reset_close_ms": 0.25, "stop_reset_reopen_ms": 0.5}
                for name in post.OPEN_ONLY:
                    figures.pop(name)
            (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in sorted(figures.items())))
            (folder / "run.log.cmd").write_text("ngspice\n")
            (folder / "run.log").write_text("Total analysis time (seconds) = 10\n")


def test_stop_table_columns_in_order(tmp_path):
    write_stop_outputs(tmp_path, closed={("echolp", "high", "ff_hot")})
    text = post.stop_table(tmp_path, "abc1234")
    assert "commit abc1234" in text
    assert "| Figure | tt, high | ff_hot, high | tt, low | ff_hot, low | Unit |" in text
    assert "| back within 0.2 mV, after the clock resumes (fit) | 1.50 | 2.50 | 3.50 | 4.50 | ms |" in text
    assert "| reset closes, after the clock stops | stays open | 0.250 | stays open | stays open | ms |" in text
    assert "| the stop's own ring within 0.2 mV, after the clock resumes (fit) | 1.50 | reset closed | 3.50 | 4.50 | ms |" \
        in text
    assert text.count("common-mode movement") == 3


def test_stop_table_fails_on_a_missing_run(tmp_path):
    write_stop_outputs(tmp_path)
    log = tmp_path / "echolp_fd" / "spec" / "clock_stop" / "ff_hot_stophigh_0.0" / "post.log"
    log.unlink()
    with pytest.raises(post.DatasheetError, match="post.log"):
        post.stop_table(tmp_path, "abc1234")


def test_stop_table_fails_on_a_missing_figure(tmp_path):
    write_stop_outputs(tmp_path)
    log = tmp_path / "echolp" / "spec" / "clock_stop" / "tt_stophigh_1.0" / "post.log"
    log.write_text(log.read_text().replace("stop_back_ms", "stop_back_xx"))
    with pytest.raises(post.DatasheetError, match="stop_back_ms"):
        post.stop_table(tmp_path, "abc1234")


def test_stop_table_fails_on_a_run_of_the_other_level(tmp_path):
    write_stop_outputs(tmp_path, level_of=1.0)
    with pytest.raises(post.DatasheetError, match="not stopped low"):
        post.stop_table(tmp_path, "abc1234")


def test_stop_cell_rounds_to_an_unsigned_zero():
    # Stopped low, the first sample after the stop comes 0.2 us before the edge that resumes the clock.
    assert post.stop_cell({"stop_back_ms": -0.0002}, "stop_back_ms", "{:.2f}") == "0.00"
    assert post.stop_cell({"stop_back_ms": -0.5}, "stop_back_ms", "{:.2f}") == "-0.50"
    assert post.stop_cell({"stop_out_after_mv": 0.25}, "stop_out_after_mv", "{:+.4f}") == "+0.2500"
