"""LU.b and wide-metal spacing scripts"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LU_B = ROOT / "scripts" / "rule_lu_b.py"
WIDE_SPACE = ROOT / "scripts" / "rule_wide_space.py"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# The shapes are written by whichever interpreter has the klayout module, so
# the tests run under a plain python3 too.
BUILDER = """
import json, sys
import klayout.db as db
spec = json.load(open(sys.argv[1]))
layout = db.Layout()
layout.dbu = 0.001
for name, shapes in spec.items():
    cell = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[2])
"""


@pytest.fixture(scope="module")
def python():
    candidates = [sys.executable, os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python"]
    for candidate in candidates:
        if not candidate or not os.path.exists(candidate):
            continue
        probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
        if probe.returncode == 0:
            return candidate
    pytest.fail("no Python with the klayout module: tried python3, $PYTHON_EXE and /opt/eda/bin/python")


@pytest.fixture(scope="module")
def layers():
    # read the layer numbers from the kit, not from the scripts
    if not LYP.is_file():
        pytest.fail(f"no layer properties at {LYP}")
    text = LYP.read_text()
    found = dict(re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)</source>", text))
    table = {}
    for name in ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]:
        layer, datatype = found[f"{name}.drawing"].split("/")
        table[name] = (int(layer), int(datatype))
    return table


@pytest.fixture
def gds(tmp_path, python, layers):
    def write(shapes, cells=None):
        cells = cells or {"top": shapes}
        spec = {name: [[*layers[layer], *box] for layer, box in content] for name, content in cells.items()}
        spec_path = tmp_path / "shapes.json"
        spec_path.write_text(json.dumps(spec))
        path = tmp_path / "test.gds"
        subprocess.run([python, "-c", BUILDER, str(spec_path), str(path)], check=True)
        return path
    return write


def run(python, script, *args):
    result = subprocess.run([python, str(script), *map(str, args)], capture_output=True, text=True, cwd=ROOT)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def lu_b(python, path):
    result, figures = run(python, LU_B, path)
    assert result.returncode == 0, result.stderr
    return figures["lu_b_worst_um"], figures["lu_b_violations"]


def wide_space(python, path):
    result, figures = run(python, WIDE_SPACE, path)
    assert result.returncode == 0, result.stderr
    return figures["wide_space_worst_margin_um"], figures["wide_space_violations"]


def tie(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


# LU.b

def test_lu_b_n_active_within_limit(python, gds):
    path = gds(tie(0, 0, 1, 1) + [("Activ", (14, 0, 16, 1))])
    worst, violations = lu_b(python, path)
    assert violations == 0
    assert worst == pytest.approx(15, abs=0.02)


def test_lu_b_n_active_beyond_limit(python, gds):
    path = gds(tie(0, 0, 1, 1) + [("Activ", (24, 0, 26, 1))])
    worst, violations = lu_b(python, path)
    assert violations == 1
    assert worst == pytest.approx(25, abs=0.02)


def test_lu_b_far_end_of_a_long_active(python, gds):
    path = gds(tie(0, 0, 1, 1) + [("Activ", (2, 0, 27, 1))])
    worst, violations = lu_b(python, path)
    assert violations == 1
    assert worst == pytest.approx(26, abs=0.02)


def test_lu_b_counts_regions(python, gds):
    path = gds(tie(0, 0, 1, 1) + [("Activ", (24, 0, 26, 1)), ("Activ", (0, 30, 1, 32)), ("Activ", (5, 0, 6, 1))])
    worst, violations = lu_b(python, path)
    assert violations == 2
    assert worst == pytest.approx(31, abs=0.02)


def test_lu_b_ignores_n_active_in_a_well(python, gds):
    path = gds(tie(0, 0, 1, 1) + [("Activ", (5, 0, 6, 1)), ("NWell", (48, -2, 54, 3)), ("Activ", (50, 0, 52, 1))])
    worst, violations = lu_b(python, path)
    assert violations == 0
    assert worst == pytest.approx(5, abs=0.02)


def test_lu_b_p_active_in_a_well_is_no_tie(python, gds):
    path = gds(tie(0, 0, 1, 1) + [("Activ", (29, 0, 30, 1)), ("NWell", (31, -2, 38, 3))]
               + tie(33, 0, 35, 1))
    worst, violations = lu_b(python, path)
    assert violations == 1
    assert worst == pytest.approx(29, abs=0.02)


def test_lu_b_no_tie_at_all(python, gds):
    path = gds([("Activ", (0, 0, 1, 1)), ("Metal1", (0, 0, 1, 1))])
    worst, violations = lu_b(python, path)
    assert violations == 1
    assert math.isinf(worst)


def test_lu_b_no_n_active(python, gds):
    path = gds(tie(0, 0, 1, 1) + [("Metal5", (0, 0, 50, 50))])
    assert lu_b(python, path) == (0, 0)


# wide-line spacing

def pair(layer, width, space, run, neighbour=0.2, length=None):
    """A wide line along x and a neighbour above it over a parallel run."""
    length = length or run
    return [(layer, (0, 0, length, width)), (layer, (0, width + space, run, width + space + neighbour))]


# width over and least space beside it, over a parallel run above 1 um
WIDE = {"Metal1": (0.30, 0.22), "Metal2": (0.39, 0.24), "Metal3": (0.39, 0.24),
        "Metal4": (0.39, 0.24), "Metal5": (0.39, 0.24)}


@pytest.mark.parametrize("layer", WIDE)
def test_wide_metal_space_violated(python, gds, layer):
    width, space = WIDE[layer]
    margin, violations = wide_space(python, gds(pair(layer, width * 1.2, space - 0.01, 1.5)))
    assert violations == 1
    assert margin == pytest.approx(-0.01, abs=0.002)


@pytest.mark.parametrize("layer", WIDE)
def test_wide_metal_space_met(python, gds, layer):
    width, space = WIDE[layer]
    margin, violations = wide_space(python, gds(pair(layer, width * 1.2, space + 0.01, 1.5)))
    assert violations == 0
    assert margin == pytest.approx(0.01, abs=0.002)


@pytest.mark.parametrize("layer", WIDE)
def test_wide_metal_thresholds(python, gds, layer):
    width, space = WIDE[layer]
    margin, violations = wide_space(python, gds(pair(layer, width * 0.85, space - 0.01, 5)))
    assert violations == 0
    margin, violations = wide_space(python, gds(pair(layer, width * 1.2, space - 0.01, 0.8, length=5)))
    assert violations == 0


def test_wide_metal_counts_each_neighbour(python, gds):
    shapes = pair("Metal2", 0.5, 0.23, 1.5) + [("Metal2", (0, -0.43, 1.5, -0.23))]
    margin, violations = wide_space(python, gds(shapes))
    assert violations == 2


@pytest.mark.parametrize("layer", WIDE)
def test_very_wide_metal_space_violated(python, gds, layer):
    margin, violations = wide_space(python, gds(pair(layer, 12, 0.5, 15, neighbour=0.5)))
    assert violations == 1
    assert margin == pytest.approx(-0.1, abs=0.002)


@pytest.mark.parametrize("layer", WIDE)
def test_very_wide_metal_space_met(python, gds, layer):
    margin, violations = wide_space(python, gds(pair(layer, 12, 0.7, 15, neighbour=0.5)))
    assert violations == 0
    assert margin == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("layer", WIDE)
def test_very_wide_metal_thresholds(python, gds, layer):
    margin, violations = wide_space(python, gds(pair(layer, 8, 0.5, 15, neighbour=0.5)))
    assert violations == 0
    margin, violations = wide_space(python, gds(pair(layer, 12, 0.5, 8, neighbour=0.5, length=30)))
    assert violations == 0


def test_top_metal2_space_violated(python, gds):
    margin, violations = wide_space(python, gds(pair("TopMetal2", 6, 4, 60, neighbour=2)))
    assert violations == 1
    assert margin == pytest.approx(-1.0, abs=0.002)


def test_top_metal2_space_met(python, gds):
    margin, violations = wide_space(python, gds(pair("TopMetal2", 6, 5.5, 60, neighbour=2)))
    assert violations == 0
    assert margin == pytest.approx(0.5, abs=0.002)


def test_top_metal2_thresholds(python, gds):
    margin, violations = wide_space(python, gds(pair("TopMetal2", 4, 4, 60, neighbour=2)))
    assert violations == 0
    margin, violations = wide_space(python, gds(pair("TopMetal2", 6, 4, 40, neighbour=2, length=100)))
    assert violations == 0


# files that cannot be measured

@pytest.mark.parametrize("script", [LU_B, WIDE_SPACE])
def test_missing_file_fails(python, tmp_path, script):
    result, figures = run(python, script, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("script", [LU_B, WIDE_SPACE])
def test_unreadable_file_fails(python, tmp_path, script):
    path = tmp_path / "broken.gds"
    path.write_text("not a layout\n")
    result, figures = run(python, script, path)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("script", [LU_B, WIDE_SPACE])
def test_ambiguous_or_empty_top_fails(python, gds, script):
    path = gds(None, cells={"one": [("Metal1", (0, 0, 1, 1))], "two": [("Metal1", (0, 0, 1, 1))]})
    result, figures = run(python, script, path)
    assert result.returncode != 0 and figures == {}
    result, figures = run(python, script, path, "--top", "three")
    assert result.returncode != 0 and figures == {}
    path = gds(None, cells={"empty": []})
    result, figures = run(python, script, path)
    assert result.returncode != 0 and figures == {}


@pytest.mark.parametrize("script", [LU_B, WIDE_SPACE])
def test_netlist_of_the_same_cell(python, gds, tmp_path, script):
    path = gds(None, cells={"block": [("Metal1", (0, 0, 1, 1))]})
    netlist = tmp_path / "block.spice"
    netlist.write_text("* block\n.subckt block A B VSS\n.ends\n")
    result, figures = run(python, script, path, "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    netlist.write_text("* other\n.subckt other A B VSS\n.ends\n")
    result, figures = run(python, script, path, "--netlist", netlist)
    assert result.returncode != 0 and figures == {}
    result, figures = run(python, script, path, "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0 and figures == {}
