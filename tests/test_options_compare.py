import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import options_compare  # noqa: E402

CONFIG = """include = "limits.toml"

[[spec]]
name = "settle"
figure = "settle.t_settle_us"
min = 0
max = 15
"""

LIMITS = """[[spec]]
name = "f0"
figure = "step.f0_hz"
min = 1396.8
max = 1483.2

[[spec]]
name = "ota_gain"
figure = "ota.gain_db"
min = 64
"""


def write_values(folder, rows, points=1000):
    spec = Path(folder, "spec")
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,schematic" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    run = spec / "step" / "tt"
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (run / "run.log").write_text(f"No. of Data Rows : {points}\nTotal analysis time (seconds) = 120\n")
    os.utime(run / "run.log.cmd", (1000, 1000))
    os.utime(run / "run.log", (1130, 1130))


@pytest.fixture
def config(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("limits.toml").write_text(LIMITS)
    Path("product.toml").write_text(CONFIG)
    return "product.toml"


def test_limits_come_from_the_configuration_and_its_includes(config):
    limits = options_compare.read_limits(config)
    assert limits == {"settle": (0, 15), "f0": (1396.8, 1483.2), "ota_gain": (64, None)}


def test_tolerance_is_a_tenth_of_the_width_or_of_the_margin():
    assert options_compare.tolerance((1396.8, 1483.2), 1440.0) == pytest.approx(8.64)
    assert options_compare.tolerance((64, None), 74.0) == pytest.approx(1.0)
    assert options_compare.tolerance((None, 660), 460.0) == pytest.approx(20.0)
    assert options_compare.tolerance((62, None), 61.0) == pytest.approx(0.1)
    with pytest.raises(options_compare.CompareError):
        options_compare.tolerance((64, None), 64.0)


@pytest.mark.parametrize("order", [(1.0, 9.0), (9.0, 1.0)])
def test_worst_change_wins_in_either_order(order):
    reference = {("f0", "tt", 0): 1440.0, ("f0", "ss_hot", 0): 1440.0}
    candidate = {("f0", "tt", 0): 1440.0 + order[0], ("f0", "ss_hot", 0): 1440.0 - order[1]}
    worst, missing = options_compare.compare(reference, candidate, {"f0": (1396.8, 1483.2)})
    assert not missing
    share, where = worst["f0"]
    assert share == pytest.approx(9.0 / 8.64)
    assert where == ("ss_hot" if order[1] > order[0] else "tt")


@pytest.mark.parametrize("value, share", [(1, 0.0), (2, float("inf"))])
def test_an_exact_count_must_not_change(value, share):
    worst, _ = options_compare.compare({("reset_once", "tt", 0): 1}, {("reset_once", "tt", 0): value},
                                       {"reset_once": (1, 1)})
    assert worst["reset_once"][0] == share


def test_a_value_the_candidate_lacks_is_listed():
    worst, missing = options_compare.compare({("f0", "tt", 0): 1440.0}, {}, {"f0": (1396.8, 1483.2)})
    assert missing == ["f0 at tt"] and not worst


def test_known_table(config, tmp_path):
    write_values(tmp_path / "x-reference", [("f0", "tt", 1440.0), ("ota_gain", "tt", 74.0)])
    write_values(tmp_path / "x-reference-mc", [("settle", "ss_cold sample 1", 10.0)])
    write_values(tmp_path / "x-fast", [("f0", "tt", 1441.0), ("ota_gain", "tt", 72.0)], points=500)
    write_values(tmp_path / "x-fast-mc", [("settle", "ss_cold sample 1", 10.3)], points=250)
    lines = options_compare.table(config, tmp_path, "x", ["reference", "fast"]).splitlines()
    assert lines[2] == "| f0 | 0.12 |"
    assert lines[3] == "| ota_gain | 2.00 (tt) |"
    assert lines[4] == "| settle | 0.20 |"
    assert lines[5] == "| CPU (min) | 4 of 4 |"
    assert lines[6] == "| Time points | 0.38 of the reference |"
    assert lines[7] == "| Verdict | over: ota_gain |"


def test_a_row_missing_from_the_candidate_decides_the_verdict(config, tmp_path):
    write_values(tmp_path / "x-reference", [("f0", "tt", 1440.0), ("f0", "ss_cold", 1440.0)])
    write_values(tmp_path / "x-reference-mc", [("settle", "ss_cold sample 1", 10.0)])
    write_values(tmp_path / "x-fast", [("f0", "tt", 1440.0)])
    write_values(tmp_path / "x-fast-mc", [("settle", "ss_cold sample 1", 10.0)])
    text = options_compare.table(config, tmp_path, "x", ["reference", "fast"])
    assert "| Verdict | 1 values not measured |" in text
    assert "fast: not measured at f0 at ss_cold" in text


def test_a_run_without_data_rows_is_listed_as_stopped(tmp_path):
    write_values(tmp_path / "x-reference", [("f0", "tt", 1440.0)], points=700)
    assert options_compare.time_points(tmp_path / "x-reference") == (700, [])
    Path(tmp_path, "x-reference", "spec", "step", "tt", "run.log").write_text("Error: timestep too small\n")
    assert options_compare.time_points(tmp_path / "x-reference") == (0, ["step at tt"])
    with pytest.raises(options_compare.CompareError):
        options_compare.time_points(tmp_path / "nothing")


@pytest.mark.parametrize("value", ["nan-ish", "nan", ""])
def test_garbled_or_missing_values_fail(config, tmp_path, value):
    write_values(tmp_path / "x-reference", [("f0", "tt", value)])
    with pytest.raises(options_compare.CompareError):
        options_compare.read_values(tmp_path / "x-reference")
    with pytest.raises(options_compare.CompareError):
        options_compare.read_values(tmp_path / "nothing")
    assert options_compare.main(["options_compare", config, str(tmp_path), "x", "reference", "fast"]) == 1
