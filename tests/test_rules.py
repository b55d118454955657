import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
         "metal5": (67, 0), "topmetal2": (134, 0)}


def draw(path, shapes, top="zardi_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=60)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def nplus(x, y, width=2.0, height=2.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def tie(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height)),
            (PSD, (x - 0.1, y - 0.1, x + width + 0.1, y + height + 0.1)),
            (CONT, (x + 0.2, y + 0.2, x + 0.36, y + 0.36))]


# LU.B
# The tie spans the N+ area's height, so the N+ area's far edge sits exactly
# the given distance from it.

@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_distance(tmp_path, distance, violations):
    result = figures(draw(tmp_path / "lub.gds", nplus(0, 0) + tie(distance, -1, 1, 4)))
    assert result["lub_worst_um"] == pytest.approx(distance, abs=0.005)
    assert result["lub_violations"] == violations
    assert result["nplus_areas"] == 1 and result["substrate_ties"] == 1


# A square sizing of the tie would reach this corner at 20.1 um along the diagonal.
@pytest.mark.parametrize("offset, violations", [(14.07, 0), (14.215, 1)])
def test_tie_on_diagonal(tmp_path, offset, violations):
    shapes = nplus(-1, -1, 1, 1) + tie(offset - 1, offset - 1, 0.5, 0.5)
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_worst_um"] == pytest.approx(offset * math.sqrt(2), abs=0.005)
    assert result["lub_worst_um"] >= offset * math.sqrt(2) - 0.0005
    assert result["lub_violations"] == violations


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_areas(tmp_path, order):
    areas = [nplus(-7, 0), nplus(-27, 0)]
    shapes = sum(areas[::order], []) + tie(0, -1, 1, 4)
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_worst_um"] == pytest.approx(27, abs=0.005)
    assert result["lub_violations"] == 1
    assert result["nplus_areas"] == 2


def test_tie_needs_contact_and_substrate(tmp_path):
    bare = [(ACTIV, (5, -1, 6, 3)), (PSD, (4.9, -1.1, 6.1, 3.1))]
    in_well = tie(8, -1, 1, 4) + [(NWELL, (7, -2, 10, 4))]
    result = figures(draw(tmp_path / "lub.gds", nplus(0, 0) + bare + in_well + tie(30, -1, 1, 4)))
    assert result["substrate_ties"] == 1
    assert result["lub_worst_um"] == pytest.approx(30, abs=0.005)


def test_nplus_in_well_is_not_checked(tmp_path):
    shapes = nplus(0, 0) + tie(5, -1, 1, 4) + nplus(100, 0) + [(NWELL, (99, -1, 103, 3))]
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["nplus_areas"] == 1
    assert result["lub_worst_um"] == pytest.approx(5, abs=0.005)


def test_no_tie_at_all(tmp_path):
    result = figures(draw(tmp_path / "lub.gds", nplus(0, 0) + nplus(10, 0)))
    assert result["lub_violations"] == 2
    assert result["lub_worst_um"] == math.inf


# WIDE-LINE SPACING
# A wide line and a narrow neighbour side by side over a run, on one layer.

def pair(layer, width, run, space, neighbour=0.2):
    return [(METAL[layer], (0, 0, run, width)),
            (METAL[layer], (0, width + space, run, width + space + neighbour))]


CASES = [
    ("metal1", 0.5, 5.0, 0.22),
    ("metal2", 0.5, 5.0, 0.24),
    ("metal3", 0.5, 5.0, 0.24),
    ("metal4", 0.5, 5.0, 0.24),
    ("metal5", 0.5, 5.0, 0.24),
    ("metal1", 10.5, 20.0, 0.6),
    ("metal3", 10.5, 20.0, 0.6),
    ("topmetal2", 6.0, 60.0, 5.0),
]


@pytest.mark.parametrize("layer, width, run, rule", CASES)
@pytest.mark.parametrize("step, violations", [(-0.005, 1), (0.005, 0)])
def test_space_at_rule(tmp_path, layer, width, run, rule, step, violations):
    neighbour = 2.0 if layer == "topmetal2" else 0.2
    result = figures(draw(tmp_path / "space.gds", pair(layer, width, run, rule + step, neighbour)))
    assert result[f"spacing_violations_{layer}"] == violations
    assert result["spacing_violations"] == violations
    assert result["spacing_margin_um"] == pytest.approx(step, abs=1e-6)


# Lines exactly at the width or run threshold are held to the plain space only.
@pytest.mark.parametrize("layer, width, space", [
    ("metal1", 0.3, 0.2),
    ("metal2", 0.39, 0.22),
    ("metal1", 10.0, 0.3),
    ("topmetal2", 5.0, 3.0),
])
def test_narrow_line_not_flagged(tmp_path, layer, width, space):
    neighbour = 2.0 if layer == "topmetal2" else 0.2
    result = figures(draw(tmp_path / "space.gds", pair(layer, width, 60.0, space, neighbour)))
    assert result["spacing_violations"] == 0


def short_neighbour(layer, width, run, space, neighbour):
    return [(METAL[layer], (0, 0, 3 * run, width)),
            (METAL[layer], (run, width + space, 2 * run, width + space + neighbour))]


@pytest.mark.parametrize("layer, width, run, space, violations", [
    ("metal1", 0.5, 1.0, 0.2, 0),
    ("metal1", 0.5, 1.005, 0.2, 1),
    ("metal2", 0.5, 1.0, 0.22, 0),
    ("metal1", 12.0, 10.0, 0.3, 0),
    ("topmetal2", 6.0, 50.0, 3.0, 0),
])
def test_short_run(tmp_path, layer, width, run, space, violations):
    neighbour = 2.0 if layer == "topmetal2" else 0.2
    result = figures(draw(tmp_path / "space.gds", short_neighbour(layer, width, run, space, neighbour)))
    assert result["spacing_violations"] == violations


# The wide part of a line sets the run, not the line's whole length.
@pytest.mark.parametrize("pad, violations", [(1.0, 0), (1.005, 1)])
def test_wide_pad_on_narrow_line(tmp_path, pad, violations):
    shapes = [(METAL["metal1"], (0, 0, 10, 0.2)), (METAL["metal1"], (3, 0, 3 + pad, 0.5)),
              (METAL["metal1"], (0, 0.7, 10, 0.9))]
    result = figures(draw(tmp_path / "space.gds", shapes))
    assert result["spacing_violations_metal1"] == violations


def test_width_step_reads_clean(tmp_path):
    shapes = [(METAL["metal1"], (0, 0, 5, 0.5)), (METAL["metal1"], (5, 0, 10, 0.2))]
    result = figures(draw(tmp_path / "space.gds", shapes))
    assert result["spacing_violations"] == 0
    assert result["spacing_margin_um"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_violations(tmp_path, order):
    gaps = [pair("metal2", 0.5, 5.0, 0.22), [(layer, (x1 + 10, y1, x2 + 10, y2))
                                              for layer, (x1, y1, x2, y2) in pair("metal2", 0.5, 5.0, 0.2)]]
    result = figures(draw(tmp_path / "space.gds", sum(gaps[::order], [])))
    assert result["spacing_violations_metal2"] == 2
    assert result["spacing_margin_um"] == pytest.approx(-0.04, abs=1e-6)


# PORT LABELS

def labelled(path, labels, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("zardi_core")
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    for (number, datatype), name, x, y in labels:
        cell.shapes(layout.layer(number, datatype)).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def netlist(path, text):
    path.write_text(text)
    return path


PORTS = ".subckt zardi_core inp inn\n+ outp vss w=1u\n.ends zardi_core\n"
WIRES = [(METAL["metal1"], (0, 0, 5, 1)), (METAL["metal2"], (0, 3, 5, 4))] + nplus(10, 0) + tie(14, -1, 1, 4)


@pytest.mark.parametrize("labels, unlabelled", [
    ([((8, 25), "inp", 1, 0.5), ((8, 25), "inn", 2, 0.5), ((10, 25), "outp", 1, 3.5),
      ((10, 25), "vss", 2, 3.5)], 0),
    ([((8, 25), "inp", 1, 0.5), ((10, 25), "outp", 1, 3.5), ((10, 25), "vss", 2, 3.5)], 1),
    ([((8, 25), "inp", 1, 0.5), ((8, 25), "inn", 1, 3.5), ((10, 25), "outp", 1, 3.5),
      ((10, 25), "vss", 2, 3.5)], 1),
    ([((8, 25), "inp", 1, 0.5), ((8, 25), "inn", 2, 0.5), ((10, 25), "outp", 1, 3.5),
      ((31, 25), "vss", 2, 3.5)], 1),
])
def test_port_labels(tmp_path, labels, unlabelled):
    # The third case puts inn's text on Metal1 over the Metal2 line, the fourth vss's on NWell.
    gds = labelled(tmp_path / "ports.gds", labels, WIRES)
    result = run(gds, "--netlist", str(netlist(tmp_path / "core.spice", PORTS)))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["ports"]) == 4
    assert float(values["unlabelled_ports"]) == unlabelled


@pytest.mark.parametrize("text", ["", ".subckt other a b\n.ends\n", ".subckt zardi_core\n.ends\n"])
def test_netlist_without_the_ports_fails(tmp_path, text):
    gds = labelled(tmp_path / "ports.gds", [((8, 25), "inp", 1, 0.5)], WIRES)
    result = run(gds, "--netlist", str(netlist(tmp_path / "core.spice", text)))
    assert result.returncode != 0 and result.stderr


def test_missing_netlist_fails(tmp_path):
    gds = labelled(tmp_path / "ports.gds", [((8, 25), "inp", 1, 0.5)], WIRES)
    result = run(gds, "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode != 0 and "no such file" in result.stderr


# INPUTS THAT CANNOT BE MEASURED

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = run(path)
    assert result.returncode != 0 and result.stderr


def test_truncated_file(tmp_path):
    path = draw(tmp_path / "whole.gds", nplus(0, 0) + tie(5, -1, 1, 4))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:60])
    result = run(cut)
    assert result.returncode != 0 and result.stderr


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path / "other.gds", nplus(0, 0) + tie(5, -1, 1, 4), top="other")
    assert run(path).returncode != 0
    assert run(path, "--top", "zardi_core").returncode != 0
    assert run(path, "--top", "other").returncode == 0


def test_nothing_to_measure(tmp_path):
    result = run(draw(tmp_path / "empty.gds", [(NWELL, (0, 0, 5, 5))]))
    assert result.returncode != 0 and "nothing to measure" in result.stderr
