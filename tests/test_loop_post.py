import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_post  # noqa: E402

FREQUENCY = np.logspace(0, 8, 161)


def network(gm=20e-6, beta=0.5, load=4e-12, pole_hz=3e6, a0=5000.0, positive=False):
    """A transconductor with a second pole driving a capacitive load, split at its output."""
    s = 2j * np.pi * FREQUENCY
    sign = 1.0 if positive else -1.0
    transfer = sign * gm * beta / (1 + s / (2 * np.pi * pole_hz))
    own = gm / a0 + s * 0.2e-12
    load_admittance = s * load
    expected = -transfer / (own + load_admittance)
    out_v = (transfer - load_admittance) / (own + load_admittance - transfer)
    node_i = 1.0 / (own + load_admittance - transfer)
    runs = {
        "v": {"v(o{n})": out_v, "v(vag)": 0 * out_v, "v(x{n})": -out_v / a0, "i(vpr{n})": -load_admittance * (out_v + 1)},
        "i": {"v(o{n})": node_i, "v(vag)": 0 * node_i, "v(x{n})": -node_i / a0, "i(vpr{n})": -load_admittance * node_i},
    }
    return runs, expected


def write(folder, config, stage, runs):
    for run, columns in runs.items():
        names = [name.format(n=stage) for name in columns]
        header = "frequency " + " ".join(f"{name} {name}" for name in names)
        rows = [FREQUENCY] + [part for values in columns.values() for part in (values.real, values.imag)]
        body = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in np.array(rows).T)
        Path(folder, f"ota_{config}_{stage}_{run}.dat").write_text(header + "\n" + body + "\n")


def expected_margin(expected):
    fine = np.logspace(0, 8, 200001)
    gain = np.interp(np.log(fine), np.log(FREQUENCY), np.abs(expected))
    phase = np.interp(np.log(fine), np.log(FREQUENCY), np.degrees(np.unwrap(np.angle(expected))))
    return 180 + phase[np.nonzero(gain <= 1)[0][0]]


def fill(folder, settings=None):
    settings = settings or {}
    margins = {}
    for config in loop_post.CONFIGS:
        for stage in loop_post.STAGES:
            runs, expected = network(**settings.get((config, stage), {}))
            write(folder, config, stage, runs)
            margins[config, stage] = expected_margin(expected)
    return margins


def test_margin_and_gain_of_a_known_loop(tmp_path):
    margins = fill(tmp_path)
    results = loop_post.figures(tmp_path)
    assert results["pm_p1_1_deg"] == pytest.approx(margins["p1", 1], abs=0.5)
    assert results["gain_db"] == pytest.approx(20 * np.log10(5000), abs=0.01)


def test_a_doubled_load_is_seen(tmp_path):
    margins = fill(tmp_path, {("p2", 2): {"load": 1e-12}, ("rstp2", 1): {"load": 2e-12}})
    results = loop_post.figures(tmp_path)
    assert results["pm_p2_2_deg"] == pytest.approx(margins["p2", 2], abs=0.5)
    assert results["pm_rstp2_1_deg"] == pytest.approx(margins["rstp2", 1], abs=0.5)
    assert results["pm_p2_2_deg"] < results["pm_rstp2_1_deg"] - 5


@pytest.mark.parametrize("worse", [("p1", 1), ("rstp2", 2)])
def test_the_worst_margin_and_gain_are_picked_in_either_order(tmp_path, worse):
    other = ("rstp2", 2) if worse == ("p1", 1) else ("p1", 1)
    margins = fill(tmp_path, {worse: {"load": 0.5e-12, "a0": 2000.0}, other: {"load": 1e-12, "a0": 3000.0}})
    results = loop_post.figures(tmp_path)
    assert results["pm_deg"] == pytest.approx(margins[worse], abs=0.5)
    assert results["gain_db"] == pytest.approx(20 * np.log10(2000), abs=0.01)


def test_positive_feedback_fails(tmp_path):
    fill(tmp_path, {("p2", 1): {"positive": True}})
    with pytest.raises(loop_post.BadInput):
        loop_post.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    fill(tmp_path)
    Path(tmp_path, "ota_rstp1_2_i.dat").unlink()
    assert loop_post.main(["loop_post", str(tmp_path)]) != 0


def test_garbled_line_fails(tmp_path):
    fill(tmp_path)
    path = Path(tmp_path, "ota_p1_2_v.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert loop_post.main(["loop_post", str(tmp_path)]) != 0


def test_missing_column_fails(tmp_path):
    fill(tmp_path)
    path = Path(tmp_path, "ota_p2_1_v.dat")
    path.write_text(path.read_text().replace("v(x1)", "v(y1)"))
    assert loop_post.main(["loop_post", str(tmp_path)]) != 0
