import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
sys.path.insert(0, str(ROOT))

import record  # noqa: E402
from model.budget import BudgetError  # noqa: E402


def write_run(folder, bench, corner, log="x_db = 1.5\n", cells="* The cells of bench b\n* ota, extracted by Magic\n* bias\n"):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (run / "cells.spice").write_text(cells)
    return run


def test_netlist_labels(tmp_path):
    run = write_run(tmp_path, "ota", "tt")
    assert record.netlists(run) == {"ota": "extracted", "bias": "schematic"}


def test_own_extraction_is_extracted(tmp_path):
    run = write_run(tmp_path, "settle", "tt", cells="* The cells of bench settle\n* ota, extracted by the project\n* ota\n* bias\n")
    assert record.netlists(run) == {"ota": "extracted", "bias": "schematic"}


def test_figures_of_log_and_post(tmp_path):
    run = write_run(tmp_path, "settle", "tt", log="a_us = 2\n")
    (run / "post.log").write_text("t_settle_us = 10.5\n")
    assert record.bench_figures(tmp_path, "settle", "tt") == {"a_us": 2.0, "t_settle_us": 10.5}


@pytest.mark.parametrize("log, cells, message", [
    ("nothing here\n", "* The cells\n* ota\n", "printed no figure"),
    ("x_db = 1\n", "* The cells\n", "no cell label"),
])
def test_empty_runs_fail(tmp_path, log, cells, message):
    run = write_run(tmp_path, "ota", "tt", log=log, cells=cells)
    with pytest.raises(BudgetError, match=message):
        record.bench_figures(tmp_path, "ota", "tt")
        record.netlists(run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(BudgetError):
        record.bench_figures(tmp_path, "ota", "tt")
    assert record.main(["record.py", str(tmp_path), str(tmp_path), str(tmp_path / "out.md")]) == 1


def test_one_folder_for_two_products_is_a_usage_error(tmp_path):
    assert record.main(["record.py", str(tmp_path), str(tmp_path / "out.md")]) == 2


def test_runs_of_a_parameter_are_named_by_its_setting(tmp_path):
    write_run(tmp_path, "release", "ss_cold_cmstart_0", log="cm_open_mv = 1.5\n")
    write_run(tmp_path, "release", "ss_cold_cmstart_1", log="cm_open_mv = -2.5\n")
    write_run(tmp_path, "release", "ss_cold_sample_3", log="cm_open_mv = 9\n")
    figures = record.bench_figures(tmp_path, "release", "ss_cold")
    assert figures == {"cm_open_mv (cmstart=0)": 1.5, "cm_open_mv (cmstart=1)": -2.5}


def test_corner_of_its_own_is_taken_alone(tmp_path):
    write_run(tmp_path, "ota", "ss_cold", log="gain_db = 70\n")
    write_run(tmp_path, "ota", "ss_cold_sample_1", log="gain_db = 60\n")
    assert record.bench_figures(tmp_path, "ota", "ss_cold") == {"gain_db": 70.0}


def test_runs_that_simulated_other_netlists_fail(tmp_path):
    write_run(tmp_path, "release", "tt_cmstart_0")
    write_run(tmp_path, "release", "tt_cmstart_1", cells="* The cells\n* ota\n* bias\n")
    with pytest.raises(BudgetError, match="other netlists"):
        record.bench_sources(tmp_path, "release", "tt")
