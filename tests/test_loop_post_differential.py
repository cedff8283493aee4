import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_post  # noqa: E402
from test_loop_post import FREQUENCY, expected_margin, network  # noqa: E402

OP_ROW = {"v(v1p)": 0.601, "v(v1n)": 0.603, "v(voutp)": 0.598, "v(voutn)": 0.600, "v(vag)": 0.6,
          "sink1_na": 430.0, "sink2_na": 260.0}


# SYNTHETIC RUNS

def differential_runs(runs, gain):
    """A single-ended probe network seen as the differential half of a fully differential one."""
    fd = {}
    for run, columns in runs.items():
        out, probe = columns["v(o{n})"], columns["i(vpr{n})"]
        fd[run] = {"v(o{n}p)": out, "v(o{n}n)": -out, "v(x{n}p)": -out / gain, "v(x{n}n)": out / gain,
                   "i(vpr{n}p)": probe, "i(vpr{n}n)": -probe}
    return fd


def common_runs(runs, gain):
    fd = {}
    for run, columns in runs.items():
        out, probe = columns["v(o{n})"], columns["i(vpr{n})"]
        fd[run] = {"v(o{n}p)": out, "v(o{n}n)": out, "v(x{n}p)": -out / gain, "v(x{n}n)": -out / gain,
                   "i(vpr{n}p)": probe, "i(vpr{n}n)": probe}
    return fd


def write_runs(folder, config, stage, mode, runs):
    for run, columns in runs.items():
        names = [name.format(n=stage) for name in columns]
        header = "frequency " + " ".join(f"{name} {name}" for name in names)
        rows = [FREQUENCY] + [part for values in columns.values() for part in (values.real, values.imag)]
        body = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in np.array(rows).T)
        Path(folder, f"ota_{config}_{stage}_{mode}_{run}.dat").write_text(header + "\n" + body + "\n")


def write_op(folder, config, row):
    names = list(row)
    Path(folder, f"ota_{config}_op.dat").write_text(" ".join(names) + "\n"
                                                    + " ".join(f"{row[name]:.8e}" for name in names) + "\n")


DIRECT_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nNo. of Data Rows : 1\n"
FALLBACK_LOG = ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
                "\nNo. of Data Rows : 1\n")


def fill(folder, dm=None, cm=None, op=None, log=DIRECT_LOG * 4):
    dm, cm, op = dm or {}, cm or {}, op or {}
    margins = {}
    Path(folder, "run.log").write_text(log)
    for config in loop_post.CONFIGS:
        write_op(folder, config, op.get(config, OP_ROW))
        for stage in loop_post.STAGES:
            settings = {"a0": 5000.0, **dm.get((config, stage), {})}
            runs, expected = network(**settings)
            write_runs(folder, config, stage, "dm", differential_runs(runs, settings["a0"]))
            margins["dm", config, stage] = expected_margin(expected)
            settings = {"gm": 40e-6, "beta": 0.9, "load": 2e-12, **cm.get((config, stage), {})}
            runs, expected = network(**settings)
            write_runs(folder, config, stage, "cm", common_runs(runs, 5000.0))
            margins["cm", config, stage] = expected_margin(expected)
    return margins


# FIGURES

def test_known_loops(tmp_path):
    margins = fill(tmp_path)
    results = loop_post.differential_figures(tmp_path)
    assert results["pm_p1_1_deg"] == pytest.approx(margins["dm", "p1", 1], abs=0.5)
    assert results["cm_pm_p1_1_deg"] == pytest.approx(margins["cm", "p1", 1], abs=0.5)
    assert abs(results["pm_p1_1_deg"] - results["cm_pm_p1_1_deg"]) > 2
    assert results["gain_db"] == pytest.approx(20 * np.log10(5000), abs=0.01)
    assert results["cm_out_mv"] == pytest.approx(2.0, abs=1e-6)
    assert results["sink_min_na"] == pytest.approx(260.0)
    assert results["sink_max_na"] == pytest.approx(430.0)


@pytest.mark.parametrize("log, count", [(DIRECT_LOG * 4, 0), (DIRECT_LOG + FALLBACK_LOG + DIRECT_LOG * 2, 1),
                                        (FALLBACK_LOG * 3 + DIRECT_LOG, 3)])
def test_transient_operating_points_are_counted(tmp_path, log, count):
    fill(tmp_path, log=log)
    assert loop_post.differential_figures(tmp_path)["op_transient"] == count


@pytest.mark.parametrize("log", [None, "", "Error: no such device\n"])
def test_missing_or_unfinished_log_fails(tmp_path, log):
    fill(tmp_path)
    path = Path(tmp_path, "run.log")
    if log is None:
        path.unlink()
    else:
        path.write_text(log)
    assert loop_post.main(["loop_post", "--differential", str(tmp_path)]) != 0


def test_gain_of_half_the_difference_is_6_db_lower(tmp_path):
    fill(tmp_path, dm={(config, stage): {"a0": 2500.0} for config in loop_post.CONFIGS for stage in (1, 2)})
    assert loop_post.differential_figures(tmp_path)["gain_db"] == pytest.approx(20 * np.log10(2500), abs=0.01)


def test_common_mode_margin_does_not_leak_into_the_differential_one(tmp_path):
    margins = fill(tmp_path, cm={("p2", 2): {"load": 0.3e-12, "gm": 40e-6}})
    results = loop_post.differential_figures(tmp_path)
    assert results["cm_pm_deg"] == pytest.approx(margins["cm", "p2", 2], abs=0.5)
    assert results["pm_deg"] == pytest.approx(min(value for key, value in margins.items() if key[0] == "dm"), abs=0.5)
    assert results["cm_pm_deg"] < results["pm_deg"] - 5


@pytest.mark.parametrize("worse", [("p1", 1), ("rstp2", 2)])
def test_worst_common_mode_margin_either_order(tmp_path, worse):
    other = ("rstp2", 2) if worse == ("p1", 1) else ("p1", 1)
    margins = fill(tmp_path, cm={worse: {"load": 0.3e-12, "gm": 40e-6}, other: {"load": 0.5e-12, "gm": 40e-6}})
    assert loop_post.differential_figures(tmp_path)["cm_pm_deg"] == pytest.approx(margins["cm", *worse], abs=0.5)


@pytest.mark.parametrize("first, second", [(-7.0, 3.0), (3.0, -7.0), (7.0, -3.0)])
def test_worst_output_common_mode_either_order(tmp_path, first, second):
    rows = {config: dict(OP_ROW) for config in loop_post.CONFIGS}
    rows["p1"].update({"v(v1p)": 0.6 + first / 1e3, "v(v1n)": 0.6 + first / 1e3})
    rows["rstp2"].update({"v(voutp)": 0.6 + second / 1e3, "v(voutn)": 0.6 + second / 1e3})
    fill(tmp_path, op=rows)
    assert loop_post.differential_figures(tmp_path)["cm_out_mv"] == pytest.approx(first if abs(first) > abs(second) else second,
                                                                       abs=1e-6)


# BAD INPUT

def test_positive_common_mode_feedback_fails(tmp_path):
    fill(tmp_path, cm={("p1", 2): {"positive": True}})
    with pytest.raises(loop_post.BadInput):
        loop_post.differential_figures(tmp_path)


def test_missing_operating_point_fails(tmp_path):
    fill(tmp_path)
    Path(tmp_path, "ota_rstp1_op.dat").unlink()
    assert loop_post.main(["loop_post", "--differential", str(tmp_path)]) != 0


def test_operating_point_without_sink_fails(tmp_path):
    row = {name: value for name, value in OP_ROW.items() if name != "sink2_na"}
    fill(tmp_path, op={"p2": row})
    assert loop_post.main(["loop_post", "--differential", str(tmp_path)]) != 0


def test_garbled_run_fails(tmp_path):
    fill(tmp_path)
    path = Path(tmp_path, "ota_p2_1_cm_i.dat")
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert loop_post.main(["loop_post", "--differential", str(tmp_path)]) != 0


def test_missing_side_fails(tmp_path):
    fill(tmp_path)
    path = Path(tmp_path, "ota_p1_2_dm_v.dat")
    path.write_text(path.read_text().replace("v(o2n)", "v(q2n)"))
    assert loop_post.main(["loop_post", "--differential", str(tmp_path)]) != 0
