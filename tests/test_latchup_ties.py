"""Known-answer checks of scripts/latchup_ties.py (LU.b) on small layouts drawn here."""

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import kit_layers  # noqa: E402
import latchup_ties  # noqa: E402

LAYERS = kit_layers.layer_numbers(["Activ.drawing", "pSD.drawing", "NWell.drawing"])


def n_plus(*box):
    return [("Activ.drawing", box)]


def tie(*box):
    return [("Activ.drawing", box), ("pSD.drawing", box)]


def well(*box):
    return [("NWell.drawing", box)]


def draw(path, *groups):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for group in groups:
        for name, box in group:
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, capsys, *more):
    status = latchup_ties.main([str(path), *more])
    output = capsys.readouterr().out
    found = re.search(r"worst distance = (\S+) um", output)
    return status, float(found[1]) if found else None


# Known answers

def test_strip_tied_at_one_end_fails_at_its_far_corner(tmp_path, capsys):
    # A 60 um strip whose near end is 0.5 um from its tie: the far end is 60.5 um away, although
    # part of the strip lies within 20 um.
    path = draw(tmp_path / "strip.gds", n_plus(0, 0, 60, 1), tie(-1.0, 0, -0.5, 1))
    status, worst = run(path, capsys)
    assert status == 1
    assert worst == pytest.approx(60.5, abs=1e-3)


def test_strip_tied_at_both_ends_passes_with_its_middle(tmp_path, capsys):
    path = draw(tmp_path / "both.gds", n_plus(0, 0, 30, 1), tie(-1.0, 0, -0.5, 1), tie(30.5, 0, 31.0, 1))
    status, worst = run(path, capsys)
    assert status == 0
    assert worst == pytest.approx(15.5, abs=1e-3)


def test_distance_is_euclidean(tmp_path, capsys):
    # Farthest corner (1, 1) against the tie's corner (-3, -4)
    path = draw(tmp_path / "diagonal.gds", n_plus(0, 0, 1, 1), tie(-4, -5, -3, -4))
    status, worst = run(path, capsys)
    assert status == 0
    assert worst == pytest.approx(math.hypot(4, 5), abs=1e-3)


def test_inner_point_between_ties(tmp_path, capsys):
    # A wide area with ties at its left and right edges only: the worst points lie on the top and
    # bottom edges halfway between them, not at a corner.
    path = draw(tmp_path / "inner.gds", n_plus(0, 0, 30, 30), tie(-1.0, 10, -0.5, 20), tie(30.5, 10, 31.0, 20))
    status, worst = run(path, capsys)
    assert status == 0
    assert worst == pytest.approx(math.hypot(15.5, 10), abs=0.05)


def test_worst_point_inside_an_area(tmp_path, capsys):
    # Ties at the four corners of a 40 um square: its centre is farthest from all of them.
    corners = [tie(x, y, x + 1, y + 1) for x, y in [(-1, -1), (40, -1), (-1, 40), (40, 40)]]
    path = draw(tmp_path / "centre.gds", n_plus(0, 0, 40, 40), *corners)
    status, worst = run(path, capsys)
    assert status == 1
    assert worst == pytest.approx(20 * math.sqrt(2), abs=1e-3)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_worst_area_wins_in_either_order(tmp_path, capsys, order):
    near, far = n_plus(1, 0, 8, 0.5), n_plus(-13, 0, -1, 0.5)
    areas = (near, far) if order == "near first" else (far, near)
    path = draw(tmp_path / "two.gds", tie(0, 0, 0.5, 0.5), *areas)
    status, worst = run(path, capsys)
    assert status == 0
    assert worst == pytest.approx(13.0, abs=1e-3)


def test_limit_of_20_um(tmp_path, capsys):
    inside = draw(tmp_path / "inside.gds", n_plus(0, 0, 19.9, 0.5), tie(-0.3, 0, 0, 0.5))
    outside = draw(tmp_path / "outside.gds", n_plus(0, 0, 20.1, 0.5), tie(-0.3, 0, 0, 0.5))
    assert run(inside, capsys)[0] == 0
    assert run(outside, capsys)[0] == 1


def test_n_plus_in_a_well_is_a_well_tap(tmp_path, capsys):
    path = draw(tmp_path / "well.gds", n_plus(0, 0, 60, 1), well(-1, -1, 61, 2),
                n_plus(0, 5, 2, 6), tie(-1.0, 5, -0.5, 6))
    status, worst = run(path, capsys)
    assert status == 0
    assert worst == pytest.approx(2.5, abs=1e-3)


def test_no_tie_at_all_fails(tmp_path, capsys):
    path = draw(tmp_path / "untied.gds", n_plus(0, 0, 2, 1))
    assert run(path, capsys)[0] == 1


# Inputs that must stop the check

def test_missing_gds_cannot_run(tmp_path, capsys):
    assert latchup_ties.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_cannot_run(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = subprocess.run([sys.executable, str(SCRIPTS / "latchup_ties.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot run" in result.stderr


def test_layout_without_n_plus_cannot_run(tmp_path, capsys):
    path = draw(tmp_path / "metal.gds", tie(0, 0, 1, 1))
    assert latchup_ties.main([str(path)]) == 2


def test_missing_layer_table_cannot_run(tmp_path, capsys):
    path = draw(tmp_path / "strip.gds", n_plus(0, 0, 2, 1), tie(-1.0, 0, -0.5, 1))
    assert latchup_ties.main([str(path), "--layers", str(tmp_path / "absent.lyp")]) == 2
