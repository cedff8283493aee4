import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


# LAYOUTS AND RUNS

def write_gds(path, shapes, cell="ota"):
    """shapes: (layer, datatype, x1, y1, x2, y2) boxes in um, written in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, datatype, *box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def tie(x, y, size=2.0):
    return [(*ACTIV, x, y, x + size, y + size), (*PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def n_active(x1, y1, x2, y2):
    return [(*ACTIV, x1, y1, x2, y2)]


def lines(layer, width, length, spaces, run=None):
    """Parallel lines along x, stacked in y with the given spaces; run sets the overlap of each next line."""
    boxes = []
    y = 0.0
    x = 0.0
    for space in [None, *spaces]:
        if space is not None:
            y += width + space
            x += length - run if run is not None else 0.0
        boxes.append((*layer, x, y, x + length, y + width))
    return boxes


# LU.B

@pytest.mark.parametrize("reach, code", [(15.0, 0), (25.0, 1)])
def test_lub_straight_reach(tmp_path, reach, code):
    # A P+ Activ inside NWell sits beside the far end and must not count as a tie.
    shapes = tie(0, 0) + n_active(5, 0, 2 + reach, 2)
    shapes += [(*NWELL, reach - 2, 4, reach + 4, 10), (*ACTIV, reach - 1, 5, reach + 2, 7),
               (*PSD, reach - 1.2, 4.8, reach + 2.2, 7.2)]
    result, figures = run(write_gds(tmp_path / "lub.gds", shapes), "--rule", "lub")
    assert result.returncode == code, result.stdout + result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(reach, abs=0.002)
    assert figures["lub_farthest_x_um"] == pytest.approx(2 + reach, abs=0.002)
    assert figures["lub_violations"] == code
    assert figures["lub_ties"] == 1


@pytest.mark.parametrize("gap, code", [(12.0, 0), (15.0, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, gap, code):
    shapes = tie(0, 0) + n_active(2 + gap - 1, 2 + gap - 1, 2 + gap, 2 + gap)
    result, figures = run(write_gds(tmp_path / "diagonal.gds", shapes), "--rule", "lub")
    assert result.returncode == code, result.stdout + result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(gap * math.sqrt(2), abs=0.002)


@pytest.mark.parametrize("span, code", [(40.0, 0), (46.0, 1)])
def test_lub_worst_point_between_ties(tmp_path, span, code):
    # The farthest point is mid-strip, far from every corner of the N+ area.
    shapes = tie(0, 0) + tie(span, 0) + n_active(2.5, 0, span - 0.5, 2)
    result, figures = run(write_gds(tmp_path / "strip.gds", shapes), "--rule", "lub")
    assert result.returncode == code, result.stdout + result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(span / 2 - 1, abs=0.002)
    assert figures["lub_farthest_x_um"] == pytest.approx(span / 2 + 1, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_lub_worst_of_two_areas(tmp_path, order):
    near = n_active(5, 0, 20, 2)
    far = n_active(-24, 0, -3, 2)
    shapes = tie(0, 0) + (near + far)[::order]
    result, figures = run(write_gds(tmp_path / "two.gds", shapes), "--rule", "lub")
    assert result.returncode == 1
    assert figures["lub_max_distance_um"] == pytest.approx(24, abs=0.002)
    assert figures["lub_farthest_x_um"] == pytest.approx(-24, abs=0.002)
    assert figures["lub_n_active_shapes"] == 2
    assert figures["lub_violations"] == 1


def test_lub_ignores_n_active_in_nwell(tmp_path):
    shapes = tie(0, 0) + n_active(5, 0, 10, 2) + [(*NWELL, 38, -2, 46, 6)] + n_active(40, 0, 44, 2)
    result, figures = run(write_gds(tmp_path / "ntap.gds", shapes), "--rule", "lub")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_n_active_shapes"] == 1
    assert figures["lub_max_distance_um"] == pytest.approx(8, abs=0.002)


def test_lub_without_tie_fails(tmp_path):
    shapes = n_active(0, 0, 2, 2) + [(*NWELL, 4, -2, 10, 4), (*ACTIV, 5, 0, 7, 2), (*PSD, 4.8, -0.2, 7.2, 2.2)]
    result, figures = run(write_gds(tmp_path / "notie.gds", shapes), "--rule", "lub")
    assert result.returncode == 1
    assert math.isinf(figures["lub_max_distance_um"])
    assert figures["lub_violations"] == 1


def test_lub_without_n_active_cannot_run(tmp_path):
    result, _ = run(write_gds(tmp_path / "nonplus.gds", tie(0, 0)), "--rule", "lub")
    assert result.returncode == 2
    assert "nothing to measure" in result.stderr


# WIDE-LINE SPACE

@pytest.mark.parametrize("space, code", [(0.23, 0), (0.21, 1)])
def test_metal1_wide_space(tmp_path, space, code):
    shapes = lines(METAL1, 0.4, 5.0, [space])
    result, figures = run(write_gds(tmp_path / "m1.gds", shapes), "--rule", "wide")
    assert result.returncode == code, result.stdout + result.stderr
    assert figures["metal1_wide_lines"] == 2
    assert figures["metal1_wide_space_min_um"] == pytest.approx(space, abs=1e-4)
    assert figures["metal1_wide_space_violations"] == code
    assert figures["metal2_wide_lines"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_smallest_of_two_spaces(tmp_path, order):
    shapes = lines(METAL1, 0.4, 5.0, [0.25, 0.21][::order])
    result, figures = run(write_gds(tmp_path / "m1two.gds", shapes), "--rule", "wide")
    assert result.returncode == 1
    assert figures["metal1_wide_space_min_um"] == pytest.approx(0.21, abs=1e-4)
    assert figures["metal1_wide_space_violations"] == 1


def test_metal1_narrow_and_short_runs_pass(tmp_path):
    # Lines of exactly 0.3 um are not wide, and a 1 um overlap is not a run above 1 um.
    shapes = lines(METAL1, 0.3, 5.0, [0.19])
    shapes += [(*box[:2], box[2] + 20, box[3], box[4] + 20, box[5])
               for box in lines(METAL1, 0.4, 3.0, [0.2], run=1.0)]
    result, figures = run(write_gds(tmp_path / "m1narrow.gds", shapes), "--rule", "wide")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["metal1_wide_lines"] == 2
    assert figures["metal1_wide_space_violations"] == 0
    assert "metal1_wide_space_min_um" not in figures


@pytest.mark.parametrize("space, code", [(0.25, 0), (0.23, 1)])
def test_metal3_wide_space(tmp_path, space, code):
    # 0.23 um passes the Metal1 rule, so a Metal1 limit on Metal3 would show here.
    shapes = lines(METAL3, 0.4, 5.0, [space])
    result, figures = run(write_gds(tmp_path / "m3.gds", shapes), "--rule", "wide")
    assert result.returncode == code, result.stdout + result.stderr
    assert figures["metal3_wide_space_min_um"] == pytest.approx(space, abs=1e-4)
    assert figures["metal3_wide_space_violations"] == code
    assert figures["metal1_shapes"] == 0


def test_metal2_line_below_its_width_is_not_wide(tmp_path):
    shapes = lines(METAL2, 0.35, 5.0, [0.21])
    result, figures = run(write_gds(tmp_path / "m2.gds", shapes), "--rule", "wide")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["metal2_wide_lines"] == 0
    assert "no Metal2 line is wider than 0.39 um" in result.stdout


@pytest.mark.parametrize("space, run_um, code", [(0.62, 12.0, 0), (0.5, 12.0, 1), (0.5, 9.5, 0)])
def test_very_wide_space(tmp_path, space, run_um, code):
    shapes = lines(METAL5, 11.0, 12.0, [space], run=run_um)
    result, figures = run(write_gds(tmp_path / "m5.gds", shapes), "--rule", "wide")
    assert result.returncode == code, result.stdout + result.stderr
    assert figures["metal5_very_wide_lines"] == 2
    assert figures["metal5_very_wide_space_violations"] == code
    assert figures["metal5_wide_space_violations"] == 0
    if run_um > 10:
        assert figures["metal5_very_wide_space_min_um"] == pytest.approx(space, abs=1e-4)


@pytest.mark.parametrize("space, code", [(5.2, 0), (4.6, 1)])
def test_topmetal2_wide_space(tmp_path, space, code):
    shapes = lines(TOPMETAL2, 6.0, 60.0, [space])
    result, figures = run(write_gds(tmp_path / "tm2.gds", shapes), "--rule", "wide")
    assert result.returncode == code, result.stdout + result.stderr
    assert figures["topmetal2_wide_lines"] == 2
    assert figures["topmetal2_wide_space_min_um"] == pytest.approx(space, abs=1e-4)
    assert figures["topmetal2_wide_space_violations"] == code


def test_topmetal1_has_no_wide_space_rule(tmp_path):
    shapes = lines(TOPMETAL1, 6.0, 60.0, [4.6]) + lines(METAL1, 0.2, 2.0, [0.2])
    result, figures = run(write_gds(tmp_path / "tm1.gds", shapes), "--rule", "wide")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["topmetal2_shapes"] == 0


def test_no_metal_cannot_run(tmp_path):
    result, _ = run(write_gds(tmp_path / "nometal.gds", tie(0, 0)), "--rule", "wide")
    assert result.returncode == 2
    assert "nothing to measure" in result.stderr


# BOTH RULES AND BROKEN INPUT

def test_both_rules_on_one_cell(tmp_path):
    shapes = tie(0, 0) + n_active(5, 0, 17, 2) + lines(METAL2, 0.5, 5.0, [0.3])
    result, figures = run(write_gds(tmp_path / "both.gds", shapes, cell="top"), "--cell", "top")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_max_distance_um"] == pytest.approx(15, abs=0.002)
    assert figures["metal2_wide_space_min_um"] == pytest.approx(0.3, abs=1e-4)
    assert "rules hold" in result.stdout


def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout file" in result.stderr


@pytest.mark.parametrize("damage", ["noise", "truncated"])
def test_unreadable_file(tmp_path, damage):
    path = write_gds(tmp_path / "garbled.gds", tie(0, 0) + n_active(5, 0, 10, 2) + lines(METAL1, 0.4, 5.0, [0.3]))
    data = path.read_bytes()
    path.write_bytes(bytes(range(256)) * 4 if damage == "noise" else data[:len(data) // 2])
    result, _ = run(path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "cannot read" in result.stderr


def test_missing_cell(tmp_path):
    path = write_gds(tmp_path / "cell.gds", tie(0, 0) + n_active(5, 0, 10, 2))
    result, _ = run(path, "--cell", "missing")
    assert result.returncode == 2
    assert "no cell missing" in result.stderr


# KIT LAYER NUMBERS

def test_layers_match_kit_layer_properties():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = path.read_text()
    kit = {name: source for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<@]+)", text)}
    layers = [rules.ACTIV, rules.PSD, rules.NSD_BLOCK, rules.NWELL, rules.PWELL_BLOCK, rules.TOPMETAL1,
              *rules.WIDE_RULES]
    for layer in layers:
        name = layer.name if "." in layer.name else f"{layer.name}.drawing"
        assert kit[name].strip() == f"{layer.layer}/{layer.datatype}", name
