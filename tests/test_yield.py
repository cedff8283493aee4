import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, equations, yield_estimate  # noqa: E402
from model import filter as model_filter  # noqa: E402
from test_model import linear_ota  # noqa: E402
from test_settling_steps import BLOCK_TT, CROSSOVER_HIGH, block_log  # noqa: E402

KIT = ROOT / "tests" / "cases" / "model_kit"
SECTIONS = {"tt": "cap_typ", "ss_cold": "cap_wcs", "ss_hot": "cap_wcs", "ff_hot": "cap_bcs"}
ECHOLP, ECHOLP_FD = yield_estimate.PRODUCTS
GOOD = (5000.0, 3000.0)  # OTA1 and OTA2 gain, 69.54 dB for the worse
POOR = (2000.0, 800.0)  # 58.06 dB, under the 64 dB of ota_gain
DRAWS = 2


# SYNTHETIC RUNS

def cells_text(product):
    labels = f"* The cells of bench model_blocks\n* {product.ota}, extracted by the project\n* {product.ota}\n"
    return labels + ((ROOT / "cells" / "cmfb.spice").read_text() if product.sides == 2 else "")


def write_sample(folder, product, corner, gains):
    """One sample folder as the model bench leaves it: header, cells, block.log and model.json. The block
    figures are those of tt, with the integrator's crossover moved by the load of the product's bench at
    the corner, so that the bench keeps the feedback factor of tt and the summing nodes' parasitic follows
    the corner's capacitance."""
    loads = [equations.bench_integrator_load(budget.UNITS, scale, sides)
             for scale, sides in ((1.0, 1), (corner.cap_scale, product.sides))]
    block = dict(BLOCK_TT, fc_integrator_hz=BLOCK_TT["fc_integrator_hz"] * loads[0] / loads[1])
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner.name} sample\n.lib {KIT / 'cornerCAP.lib'} "
                                         f"{SECTIONS[corner.name]}\n")
    (folder / "cells.spice").write_text(cells_text(product))
    (folder / "block.log").write_text(block_log(block))
    area, perimeter = model_filter.kit_capacitance(folder / "header.spice")
    if product.sides == 2:
        caps = model_filter.read_differential_capacitors(product.top, folder / "cells.spice", area, perimeter)
    else:
        caps = model_filter.read_capacitors(product.top, area, perimeter)
    curves = {"ota1": gains[0], "ota2": gains[1], "ota1_low": gains[0], "ota2_low": gains[1]}
    curves = {name: linear_ota(gain) for name, gain in curves.items()}
    record = {
        "corner": corner.name, "temp_c": corner.temp_c, "cap_scale": corner.cap_scale, "caps": caps.totals(),
        "block": block, "white": 1.6e-15, "flicker": 1e-11, "gamma": 3.5, "sides": product.sides,
        "stage_swing": {"low": 0.9 * product.sides, "corner": 1.0 * product.sides},
        "settling": {"OTA1": [0, 0, 0, 0, 1e-6, 8e-6], "OTA2": [0, 0, 0, 0, 1e-6, 8e-6]},
        "curves": {name: {"target": curve.target.tolist(), "output": curve.output.tolist()}
                   for name, curve in curves.items()},
        "figures": {"swing_model_v": 0.8 * product.sides, "swing_model_corner_v": 0.85 * product.sides},
        "noise": {},
    }
    (folder / "model.json").write_text(json.dumps(record))


def nominal_of(run):
    return run.parent / f"{run.name}-nominal"


def write_run(root, product, gains=(GOOD, POOR)):
    """A run with one sample for each entry of gains at every sign-off corner, and its nominal run beside it."""
    for corner in budget.CORNERS:
        for number, pair in enumerate(gains, start=1):
            write_sample(root / "spec" / "model_blocks" / f"{corner.name}_sample_{number}", product, corner, pair)
        write_sample(nominal_of(root) / "spec" / "model_blocks" / corner.name, product, corner, GOOD)
    return root


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("yield")
    return write_run(root / "echolp", ECHOLP), write_run(root / "echolp_fd", ECHOLP_FD)


def copy_runs(runs, tmp_path):
    for run in runs:
        shutil.copytree(nominal_of(run), nominal_of(tmp_path / run.name))
    return tuple(shutil.copytree(run, tmp_path / run.name) for run in runs)


def generate(runs, report, samples=2):
    folders = [str(folder) for run in runs for folder in (run, nominal_of(run))]
    return yield_estimate.main(["yield_estimate", "--samples", str(samples), "--draws", str(DRAWS)] + folders
                               + [str(report)])


def table_rows(text, product):
    """{row name: cells} of a product's section."""
    section = text.split(f"## {product}\n")[1].split("\n## ")[0]
    rows = {}
    for line in section.splitlines():
        if line.startswith("| ") and not line.startswith("| row"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


# KNOWN ANSWER

@pytest.fixture(scope="module")
def report(runs, tmp_path_factory):
    path = tmp_path_factory.mktemp("report") / "yield.md"
    assert generate(runs, path) == 0
    return path.read_text()


def test_both_products_in_order(report):
    assert report.index("## echolp\n") < report.index("## echolp_fd\n")
    assert "`signoff sim signoff/echolp.toml model_blocks`" in report.split("## echolp_fd")[0]
    assert "`signoff sim signoff/echolp_fd.toml model_blocks`" in report.split("## echolp_fd")[1]
    assert "0.80 to 0.95 of the settle bench" in report


@pytest.mark.parametrize("product", ["echolp", "echolp_fd"])
def test_ota_gain_share_and_worst(report, product):
    rows = table_rows(report, product)
    expected = f"50.0 % (worst {20 * math.log10(POOR[1]):.4g})"
    assert rows["ota_gain"] == ["at least 64"] + [expected] * 4
    assert rows["ota_gain_mc"] == ["at least 64", "", expected, "", ""]
    assert rows["passband_tt"][2:] == ["", "", ""]
    assert rows["every binding row above"] == ["", "50.0 %", "50.0 %", "50.0 %", "50.0 %"]


def test_settling_of_echolp_at_tt(report):
    # The step prediction of BLOCK_TT on echolp's arrays (doc/budget.md): 8.02 us for OTA1.
    cell = table_rows(report, "echolp")["settle"][1]
    assert cell.startswith("100.0 % (worst ")
    assert float(cell.split("worst ")[1].rstrip(")")) == pytest.approx(8.02, abs=0.05)


def test_each_product_keeps_its_own_rows(report):
    assert "cm_pm" in report.split("## echolp_fd")[1]
    assert "cm_pm" not in report.split("## echolp_fd")[0]
    assert "the extracted ota_fd" in report and "the extracted ota," in report


def test_fd_settles_slower_than_echolp(report):
    # Each side of echolp_fd slews at half the differential current of the same block figures.
    single = table_rows(report, "echolp")["settle"][1]
    double = table_rows(report, "echolp_fd")["settle"][1]
    assert float(double.split("worst ")[1].rstrip(")")) > float(single.split("worst ")[1].rstrip(")"))


@pytest.mark.parametrize("product", [ECHOLP, ECHOLP_FD])
def test_worse_sample_first_gives_the_same_worst(tmp_path, runs, report, product):
    swapped = write_run(tmp_path / "swapped", product, gains=(POOR, GOOD))
    pair = (swapped, runs[1]) if product is ECHOLP else (runs[0], swapped)
    assert generate(pair, tmp_path / "yield.md") == 0
    rows = table_rows((tmp_path / "yield.md").read_text(), product.name)
    assert rows["ota_gain"] == table_rows(report, product.name)["ota_gain"]


# SHARE AND WORST

def test_share_worst_and_binding_rows():
    rows = [{"name": "dr", "figure": "model.dr_db", "min": 56},
            {"name": "dr_stretch", "figure": "model.dr_db", "min": 62, "stretch": True},
            {"name": "idd", "figure": "idd.idd_ua", "max": 8}]
    results = {"tt": [{"dr_db": value} for value in (60.0, 55.0, 57.0, 62.5)]}
    lines, skipped = yield_estimate.table(rows, results)
    assert lines[2] == "| dr | at least 56 | 75.0 % (worst 55) |"
    assert lines[3] == "| dr_stretch (stretch) | at least 62 | 25.0 % (worst 55) |"
    assert lines[4] == "| every binding row above |  | 75.0 % |"
    assert skipped == ["idd"]


@pytest.mark.parametrize("row, values, expected", [
    ({"min": 64}, [70.0, 65.0, 80.0], 65.0),
    ({"max": 15}, [9.0, 11.0, 10.0], 11.0),
    ({"min": 1396.8, "max": 1483.2}, [1441.0, 1399.0, 1480.0], 1399.0),
    ({"min": 1396.8, "max": 1483.2}, [1441.0, 1405.0, 1478.0], 1478.0),
])
def test_worst_in_both_orders(row, values, expected):
    assert yield_estimate.worst(row, values) == expected
    assert yield_estimate.worst(row, values[::-1]) == expected


def test_a_figure_that_is_not_finite_fails():
    rows = [{"name": "dr", "figure": "model.dr_db", "min": 56}]
    with pytest.raises(yield_estimate.YieldError, match="not finite"):
        yield_estimate.table(rows, {"tt": [{"dr_db": 60.0}, {"dr_db": math.nan}]})


# CAPACITORS OF BOTH SIDES

def test_fd_units_are_read_on_both_sides(runs):
    folder = runs[1] / "spec" / "model_blocks" / "ss_cold_sample_1"
    recorded = json.loads((folder / "model.json").read_text())["caps"]
    units = yield_estimate.sample_capacitors(ECHOLP_FD, folder, recorded)
    assert set(units.sides) == {"p", "n"}
    assert units.counts() == {**budget.UNITS_FD, "cload1": equations.CMFB_SENSE_UNITS}
    drawn = units.drawn(np.random.default_rng(budget.SEED))
    assert not np.array_equal(drawn.sides["p"].units["c1"], drawn.sides["n"].units["c1"])
    assert units.totals() == pytest.approx(recorded, rel=1e-12, abs=0)


# FAILURES

def fails(runs, tmp_path, samples=2):
    report = tmp_path / "yield.md"
    assert generate(runs, report, samples) == 1
    assert not report.exists()


@pytest.mark.parametrize("order", ["swapped", "both echolp"])
def test_a_run_of_the_other_product_fails(runs, tmp_path, capsys, order):
    pair = runs[::-1] if order == "swapped" else (runs[0], runs[0])
    fails(pair, tmp_path)
    assert "sides = " in capsys.readouterr().err


def test_a_missing_run_fails(runs, tmp_path, capsys):
    fails((runs[0], tmp_path / "none"), tmp_path)
    assert "none/spec/model_blocks is missing" in capsys.readouterr().err


@pytest.mark.parametrize("samples", [1, 3])
def test_another_sample_count_fails(runs, tmp_path, capsys, samples):
    fails(runs, tmp_path, samples)
    assert "tt lacks samples" in capsys.readouterr().err


def test_a_missing_sample_folder_fails(runs, tmp_path, capsys):
    copied = copy_runs(runs, tmp_path)
    shutil.rmtree(copied[1] / "spec" / "model_blocks" / "ss_hot_sample_2")
    fails(copied, tmp_path)
    assert "ss_hot lacks samples [2]" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["tt", "ss_cold_sample_x", "fs_cold_sample_1"])
def test_another_folder_in_the_run_fails(runs, tmp_path, capsys, name):
    copied = copy_runs(runs, tmp_path)
    (copied[0] / "spec" / "model_blocks" / name).mkdir()
    fails(copied, tmp_path)
    assert "is not a mismatch sample" in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:len(text) // 2], "Expecting|Unterminated|delimiter"),
    (lambda text: text.replace('"swing_model_corner_v"', '"swing_corner"'), "no swing_model_corner_v"),
    (lambda text: text.replace('"corner": "ss_cold"', '"corner": "tt"'), "a run at tt, not at ss_cold"),
    (lambda text: text.replace('"sides": 2', '"sides": 1'), "sides = 1"),
])
def test_a_garbled_record_fails(runs, tmp_path, capsys, edit, message):
    copied = copy_runs(runs, tmp_path)
    record = copied[1] / "spec" / "model_blocks" / "ss_cold_sample_1" / "model.json"
    record.write_text(edit(record.read_text()))
    fails(copied, tmp_path)
    error = capsys.readouterr().err
    assert "ss_cold_sample_1" in error
    assert any(part in error for part in message.split("|"))


def test_a_missing_record_fails(runs, tmp_path, capsys):
    copied = copy_runs(runs, tmp_path)
    (copied[0] / "spec" / "model_blocks" / "ff_hot_sample_1" / "model.json").unlink()
    fails(copied, tmp_path)
    assert "ff_hot_sample_1" in capsys.readouterr().err


def test_capacitors_that_differ_from_the_run_fail(runs, tmp_path, capsys):
    copied = copy_runs(runs, tmp_path)
    record = copied[0] / "spec" / "model_blocks" / "tt_sample_2" / "model.json"
    data = json.loads(record.read_text())
    data["caps"]["c2"] *= 1.01
    record.write_text(json.dumps(data))
    fails(copied, tmp_path)
    assert "c2 of echolp.spice" in capsys.readouterr().err


def test_fd_cells_without_cmfb_fail(runs, tmp_path, capsys):
    copied = copy_runs(runs, tmp_path)
    cells = copied[1] / "spec" / "model_blocks" / "tt_sample_1" / "cells.spice"
    cells.write_text(cells.read_text().replace("cmfb", "cmfb2"))
    fails(copied, tmp_path)
    assert "no subcircuit cmfb" in capsys.readouterr().err


@pytest.mark.parametrize("block, message", [
    (block_log({name: value for name, value in BLOCK_TT.items() if name != "pm_follower_deg"}), "pm_follower_deg"),
    (block_log(dict(BLOCK_TT, islew_up_ua="failed")), "islew_up_ua"),
])
def test_a_sample_without_a_settling_prediction_fails(runs, tmp_path, capsys, block, message):
    copied = copy_runs(runs, tmp_path)
    (copied[0] / "spec" / "model_blocks" / "ss_hot_sample_1" / "block.log").write_text(block)
    fails(copied, tmp_path)
    error = capsys.readouterr().err
    assert "ss_hot_sample_1" in error and message in error


def test_samples_of_two_ota_netlists_fail(runs, tmp_path, capsys):
    copied = copy_runs(runs, tmp_path)
    cells = copied[0] / "spec" / "model_blocks" / "tt_sample_1" / "cells.spice"
    cells.write_text(cells.read_text().replace("* ota, extracted by the project\n", ""))
    fails(copied, tmp_path)
    assert "one netlist of ota" in capsys.readouterr().err


# NOMINAL RUNS

@pytest.mark.parametrize("product", ["echolp", "echolp_fd"])
def test_parasitic_of_each_nominal_run_is_reported(report, product):
    section = report.split(f"## {product}\n")[1].split("\n## ")[0]
    text = section.split("gave the summing nodes' parasitic: ")[1].split(". ")[0]
    values = {}
    for part in text.split(", "):
        value, corner = part.split(" pF at ")
        values[corner] = float(value)
    assert list(values) == [corner.name for corner in budget.CORNERS]
    tt = equations.block_parasitic(budget.UNITS, budget.CORNERS[0], BLOCK_TT) * 1e12
    assert values["tt"] == pytest.approx(tt, abs=0.002)
    assert values["ss_cold"] == values["ss_hot"] > values["tt"] > values["ff_hot"]
    assert f"{product}-nominal on commit" in section or f"{product}-nominal)" in section


def test_sample_with_a_high_crossover_is_predicted_with_the_nominal_parasitic(runs, tmp_path, report):
    copied = copy_runs(runs, tmp_path)
    (copied[0] / "spec" / "model_blocks" / "tt_sample_2" / "block.log").write_text(block_log(CROSSOVER_HIGH))
    assert generate(copied, tmp_path / "yield.md") == 0
    settle = table_rows((tmp_path / "yield.md").read_text(), "echolp")["settle"]
    assert settle == table_rows(report, "echolp")["settle"]
    assert float(settle[1].split("worst ")[1].rstrip(")")) == pytest.approx(8.02, abs=0.05)


def test_parasitic_of_the_nominal_run_moves_every_sample(runs, tmp_path, report):
    copied = copy_runs(runs, tmp_path)
    nominal = nominal_of(copied[0]) / "spec" / "model_blocks" / "tt"
    lower = dict(BLOCK_TT, fc_integrator_hz=BLOCK_TT["fc_integrator_hz"] * 0.9)
    (nominal / "block.log").write_text(block_log(lower))
    assert generate(copied, tmp_path / "yield.md") == 0
    slower = table_rows((tmp_path / "yield.md").read_text(), "echolp")["settle"][1]
    before = table_rows(report, "echolp")["settle"][1]
    assert float(slower.split("worst ")[1].rstrip(")")) > float(before.split("worst ")[1].rstrip(")")) + 0.1


def test_a_missing_nominal_run_fails(runs, tmp_path, capsys):
    copied = copy_runs(runs, tmp_path)
    shutil.rmtree(nominal_of(copied[1]))
    fails(copied, tmp_path)
    assert "echolp_fd-nominal/spec/model_blocks is missing" in capsys.readouterr().err


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_a_missing_nominal_folder_fails(runs, tmp_path, capsys, corner):
    copied = copy_runs(runs, tmp_path)
    shutil.rmtree(nominal_of(copied[0]) / "spec" / "model_blocks" / corner)
    fails(copied, tmp_path)
    assert f"no nominal run at {corner}" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["tt_sample_1", "fs_cold"])
def test_another_folder_in_the_nominal_run_fails(runs, tmp_path, capsys, name):
    copied = copy_runs(runs, tmp_path)
    (nominal_of(copied[1]) / "spec" / "model_blocks" / name).mkdir()
    fails(copied, tmp_path)
    assert "is not the nominal run of a sign-off corner" in capsys.readouterr().err


@pytest.mark.parametrize("block, message", [
    (block_log(CROSSOVER_HIGH), "feedback factor"),
    (block_log(dict(BLOCK_TT, fc_follower_hz="failed")), "fc_follower_hz"),
    ("", "gm_us"),
])
def test_a_nominal_run_without_a_parasitic_fails(runs, tmp_path, capsys, block, message):
    copied = copy_runs(runs, tmp_path)
    (nominal_of(copied[0]) / "spec" / "model_blocks" / "ss_hot" / "block.log").write_text(block)
    fails(copied, tmp_path)
    error = capsys.readouterr().err
    assert "echolp-nominal/spec/model_blocks/ss_hot" in error and message in error


def test_a_nominal_run_at_another_corner_fails(runs, tmp_path, capsys):
    copied = copy_runs(runs, tmp_path)
    record = nominal_of(copied[1]) / "spec" / "model_blocks" / "ss_cold" / "model.json"
    record.write_text(record.read_text().replace('"corner": "ss_cold"', '"corner": "tt"'))
    fails(copied, tmp_path)
    assert "a run at tt, not at ss_cold" in capsys.readouterr().err


def test_a_nominal_run_of_another_ota_netlist_fails(runs, tmp_path, capsys):
    copied = copy_runs(runs, tmp_path)
    cells = nominal_of(copied[0]) / "spec" / "model_blocks" / "tt" / "cells.spice"
    cells.write_text(cells.read_text().replace("* ota, extracted by the project\n", ""))
    fails(copied, tmp_path)
    assert "one netlist of ota" in capsys.readouterr().err
