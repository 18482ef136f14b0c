import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}


class Drawing:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, pair, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*pair)
        (cell or self.top).shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def nmos(self, x, y):
        # an N+ area of 0.5 um by 0.5 um with its lower left corner at (x, y)
        self.box(ACTIV, x, y, x + 0.5, y + 0.5)

    def tie(self, x, y, cell=None):
        self.box(ACTIV, x, y, x + 0.78, y + 0.78, cell)
        self.box(PSD, x - 0.18, y - 0.18, x + 0.96, y + 0.96, cell)

    def pmos_in_well(self, x, y):
        self.box(NWELL, x - 1, y - 1, x + 2, y + 1.5)
        self.box(ACTIV, x, y, x + 1, y + 0.5)
        self.box(PSD, x - 0.18, y - 0.18, x + 1.18, y + 0.68)

    def pair(self, metal, width, space, run, other_width=None, x=0.0):
        """Two lines side by side along y, the first of the given width, over the given run."""
        other_width = width if other_width is None else other_width
        self.box(METALS[metal], x, 0, x + width, run)
        self.box(METALS[metal], x + width + space, 0, x + width + space + other_width, run)

    def write(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def run(path, top="top"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True)


def counts(drawing, folder):
    result = run(drawing.write(folder))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return {name: int(value) for name, value in figures.items()}


# LU.b

def test_device_19_um_from_tie_passes(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nmos(0.78 + 19 - 0.5, 0)
    assert counts(drawing, tmp_path)["lu_b"] == 0


def test_device_21_um_from_tie_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nmos(0.78 + 21, 0)
    result = counts(drawing, tmp_path)
    assert result["lu_b"] == 1
    assert result["violations"] == 1


def test_reach_ends_at_20_um(tmp_path):
    for far_edge, expected in ((20, 0), (20.01, 1)):
        drawing = Drawing()
        drawing.tie(0, 0)
        drawing.nmos(0.78 + far_edge - 0.5, 0)
        assert counts(drawing, tmp_path)["lu_b"] == expected, far_edge


def test_reach_is_a_circle(tmp_path):
    # At 22.5 degrees off the axis an octagonal reach of 20 um would still reach 21.6 um, so the device
    # whose nearest corner is 21 um from the tie's corner must fail there.
    angle = math.radians(22.5)
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nmos(0.78 + 19 * math.cos(angle) - 0.5, 0.78 + 19 * math.sin(angle) - 0.5)
    assert counts(drawing, tmp_path)["lu_b"] == 0

    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nmos(0.78 + 21 * math.cos(angle), 0.78 + 21 * math.sin(angle))
    assert counts(drawing, tmp_path)["lu_b"] == 1


def test_every_part_of_an_area_counts(tmp_path):
    # the near end is 10 um from the tie, the far end 25 um
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 0.78 + 10, 0, 0.78 + 25, 0.5)
    assert counts(drawing, tmp_path)["lu_b"] == 1


def test_tie_in_a_placed_cell_counts(tmp_path):
    drawing = Drawing()
    child = drawing.layout.create_cell("tap")
    drawing.tie(0, 0, child)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(50, 0))))
    drawing.nmos(50.78 + 18.5, 0)
    drawing.nmos(50.78 + 21, 0)
    assert counts(drawing, tmp_path)["lu_b"] == 1


def test_device_without_any_tie_fails(tmp_path):
    drawing = Drawing()
    drawing.pmos_in_well(0, 0)
    drawing.nmos(5, 0)
    drawing.nmos(10, 0)
    assert counts(drawing, tmp_path)["lu_b"] == 2


def test_device_in_a_well_is_not_judged(tmp_path):
    # the P+ area in the well is no substrate tie, and the N+ area in it is a well tie
    drawing = Drawing()
    drawing.pmos_in_well(0, 0)
    drawing.box(NWELL, 30, -1, 33, 1.5)
    drawing.nmos(31, 0)
    assert counts(drawing, tmp_path)["lu_b"] == 0


def test_activ_without_psd_is_an_error(tmp_path):
    drawing = Drawing()
    drawing.nmos(0, 0)
    result = run(drawing.write(tmp_path))
    assert result.returncode != 0
    assert "pSD" in result.stderr


# spacing beside a wide line

METAL1 = ("space_metal1_wide", 0.31, 0.3, 0.22, 0.18)
METALN = ("space_metal2_to_metal5_wide", 0.4, 0.39, 0.24, 0.21)


@pytest.mark.parametrize("metal, case", [("metal1", METAL1)] + [(f"metal{n}", METALN) for n in range(2, 6)])
def test_wide_line_space(tmp_path, metal, case):
    name, wide, narrow, space, least = case

    drawing = Drawing()
    drawing.pair(metal, wide, space, 2, other_width=0.2)
    assert counts(drawing, tmp_path)[name] == 0

    drawing = Drawing()
    drawing.pair(metal, wide, space - 0.01, 2, other_width=0.2)
    result = counts(drawing, tmp_path)
    assert result[name] == 1
    assert result["violations"] == 1

    drawing = Drawing()
    drawing.pair(metal, narrow, least, 2)
    assert counts(drawing, tmp_path)["violations"] == 0


@pytest.mark.parametrize("metal, case", [("metal1", METAL1), ("metal3", METALN)])
def test_wide_line_run(tmp_path, metal, case):
    name, wide, _, space, least = case

    drawing = Drawing()
    drawing.pair(metal, wide, least, 1.0)
    assert counts(drawing, tmp_path)[name] == 0

    drawing = Drawing()
    drawing.pair(metal, wide, least, 1.01)
    assert counts(drawing, tmp_path)[name] == 1


def test_both_wide_lines_count_once(tmp_path):
    drawing = Drawing()
    drawing.pair("metal2", 0.4, 0.23, 2, other_width=0.5)
    drawing.pair("metal1", 0.31, 0.21, 2, x=10)
    result = counts(drawing, tmp_path)
    assert result["space_metal2_to_metal5_wide"] == 1
    assert result["space_metal1_wide"] == 1
    assert result["violations"] == 2


@pytest.mark.parametrize("metal, least", [("metal1", 0.22), ("metal2", 0.24), ("metal5", 0.24)])
def test_ten_micron_class(tmp_path, metal, least):
    name = "space_metal1_to_metal5_10um"

    drawing = Drawing()
    drawing.pair(metal, 10.01, 0.6, 12, other_width=0.5)
    result = counts(drawing, tmp_path)
    assert result[name] == 0
    assert result["violations"] == 0

    drawing = Drawing()
    drawing.pair(metal, 10.01, 0.59, 12, other_width=0.5)
    result = counts(drawing, tmp_path)
    assert result[name] == 1
    assert result["violations"] == 1

    drawing = Drawing()
    drawing.pair(metal, 10, least, 12, other_width=0.5)
    assert counts(drawing, tmp_path)["violations"] == 0

    drawing = Drawing()
    drawing.pair(metal, 10.01, least, 10, other_width=0.5)
    assert counts(drawing, tmp_path)["violations"] == 0


def test_topmetal2_class(tmp_path):
    name = "space_topmetal2_wide"

    drawing = Drawing()
    drawing.pair("topmetal2", 5.01, 5, 60, other_width=2)
    assert counts(drawing, tmp_path)[name] == 0

    drawing = Drawing()
    drawing.pair("topmetal2", 5.01, 4.99, 60, other_width=2)
    result = counts(drawing, tmp_path)
    assert result[name] == 1
    assert result["violations"] == 1

    drawing = Drawing()
    drawing.pair("topmetal2", 5, 2, 60)
    assert counts(drawing, tmp_path)["violations"] == 0

    drawing = Drawing()
    drawing.pair("topmetal2", 5.01, 2, 50)
    assert counts(drawing, tmp_path)["violations"] == 0


def test_empty_metal_has_no_violations(tmp_path):
    drawing = Drawing()
    drawing.pair("metal3", 0.2, 0.21, 2)
    result = counts(drawing, tmp_path)
    assert set(result.values()) == {0}
    assert list(result)[-1] == "violations"


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stderr
    assert "violations" not in result.stdout


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    result = run(path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert "violations" not in result.stdout


def test_missing_top_cell_fails(tmp_path):
    drawing = Drawing(top="core_columns")
    drawing.tie(0, 0)
    result = run(drawing.write(tmp_path), top="core")
    assert result.returncode != 0
    assert "no cell named core" in result.stderr
    assert "violations" not in result.stdout
