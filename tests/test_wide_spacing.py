"""Known-answer checks of scripts/wide_spacing.py on small layouts drawn here."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import kit_layers  # noqa: E402
import wide_spacing  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
LAYERS = kit_layers.layer_numbers([f"{metal}.drawing" for metal in METALS])


def draw(path, *shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for metal, box in shapes:
        cell.shapes(layout.layer(*LAYERS[f"{metal}.drawing"])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def pair(metal, width, space, run, other=0.2, x=0.0, y=0.0):
    """A line of the width and a narrower one above it, facing it over the run."""
    return [(metal, (x, y, x + run, y + width)),
            (metal, (x, y + width + space, x + run, y + width + space + other))]


def run(path, capsys):
    status = wide_spacing.main([str(path)])
    output = capsys.readouterr().out
    found = re.search(r"worst margin = (\S+) um, (\S+)", output)
    return status, (float(found[1]), found[2]) if found else None


# Known answers

def test_metal1_margin(tmp_path, capsys):
    path = draw(tmp_path / "m1.gds", *pair("Metal1", 0.5, 0.25, 5, other=0.16))
    assert run(path, capsys) == (0, (pytest.approx(0.03, abs=1e-4), "M1.e"))


def test_metal1_violation(tmp_path, capsys):
    path = draw(tmp_path / "m1.gds", *pair("Metal1", 0.5, 0.20, 5, other=0.16))
    assert run(path, capsys) == (1, (pytest.approx(-0.02, abs=1e-4), "M1.e"))


def test_lines_of_exactly_the_width_are_not_wide(tmp_path, capsys):
    path = draw(tmp_path / "m1.gds", *pair("Metal1", 0.3, 0.19, 5, other=0.3))
    status, found = run(path, capsys)
    assert status == 0 and found is None


@pytest.mark.parametrize("length, status", [(0.8, 0), (1.2, 1)])
def test_parallel_run_over_one_um(tmp_path, capsys, length, status):
    path = draw(tmp_path / "m1.gds", *pair("Metal1", 0.5, 0.2, length, other=0.16))
    assert run(path, capsys)[0] == status


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_upper_metals(tmp_path, capsys, metal):
    rule = f"M{metal[-1]}.e"
    passing = draw(tmp_path / "pass.gds", *pair(metal, 0.4, 0.25, 5))
    failing = draw(tmp_path / "fail.gds", *pair(metal, 0.4, 0.23, 5))
    narrow = draw(tmp_path / "narrow.gds", *pair(metal, 0.39, 0.23, 5))
    assert run(passing, capsys) == (0, (pytest.approx(0.01, abs=1e-4), rule))
    assert run(failing, capsys) == (1, (pytest.approx(-0.01, abs=1e-4), rule))
    assert run(narrow, capsys)[1] is None


def test_ten_um_lines_need_six_tenths(tmp_path, capsys):
    path = draw(tmp_path / "m2.gds", *pair("Metal2", 12, 0.5, 20, other=12))
    assert run(path, capsys) == (1, (pytest.approx(-0.1, abs=1e-4), "M2.f"))


@pytest.mark.parametrize("length, expected", [(60, (1, -0.1)), (40, (0, None))])
def test_top_metal2_over_fifty_um(tmp_path, capsys, length, expected):
    path = draw(tmp_path / "tm2.gds", *pair("TopMetal2", 6, 4.9, length, other=6))
    status, found = run(path, capsys)
    assert status == expected[0]
    if expected[1] is None:
        assert found is None
    else:
        assert found == (pytest.approx(expected[1], abs=1e-4), "TM2.bR")


def test_notch_of_one_line(tmp_path, capsys):
    shapes = [("Metal1", (0, 0, 5, 0.5)), ("Metal1", (0, 0, 0.5, 1.2)), ("Metal1", (0, 0.7, 5, 1.2))]
    path = draw(tmp_path / "notch.gds", *shapes)
    assert run(path, capsys) == (1, (pytest.approx(-0.02, abs=1e-4), "M1.e"))


@pytest.mark.parametrize("order", ["metal1 first", "metal3 first"])
def test_worst_pair_wins_in_either_order(tmp_path, capsys, order):
    closer = pair("Metal3", 0.4, 0.25, 5, x=20)
    wider = pair("Metal1", 0.5, 0.25, 5, other=0.16)
    shapes = wider + closer if order == "metal1 first" else closer + wider
    path = draw(tmp_path / "two.gds", *shapes)
    assert run(path, capsys) == (0, (pytest.approx(0.01, abs=1e-4), "M3.e"))


# Inputs that must stop the check

def test_missing_gds_cannot_run(tmp_path):
    assert wide_spacing.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_cannot_run(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    result = subprocess.run([sys.executable, str(SCRIPTS / "wide_spacing.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot run" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1.drawing"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert wide_spacing.main([str(path)]) == 2
    assert wide_spacing.main([str(path), "--top", "one"]) == 0
