import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from braidmon.layout_rules import main

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (CONT, (0.42, 0.42, 0.58, 0.58))]
ROOT = Path(__file__).resolve().parents[1]


def write(path, shapes, cells=("ring_core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        top = layout.create_cell(name)
        for layer, box in shapes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(capsys, *args):
    code = main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def check(capsys, tmp_path, name, shapes):
    return run(capsys, name, write(tmp_path / "a.gds", shapes))


def nplus_to(far):
    return [(ACTIV, (far - 2, 0, far, 1))]


def beside(layer, width, space, run, other=0.16, length=None):
    right = width + space
    return [(layer, (0, 0, width, length or run)), (layer, (right, 0, right + other, run))]


# LU.b

@pytest.mark.parametrize("far, count", [(1 + 19.9, 0), (1 + 20.1, 1)])
def test_nplus_far_edge_against_twenty_um(capsys, tmp_path, far, count):
    code, lines, _ = check(capsys, tmp_path, "latchup", TIE + nplus_to(far))
    assert code == (1 if count else 0)
    assert lines[-1] == f"latchup: {count} violations"
    if count:
        assert lines[0].startswith("LU.b Activ 1/0 N+ (21.000, 0.000) to (21.100, 1.000) um")


@pytest.mark.parametrize("distance, count", [(19.8, 0), (20.1, 1)])
def test_nplus_off_axis_is_euclidean(capsys, tmp_path, distance, count):
    x = 1 + distance * math.cos(math.pi / 8)
    y = 1 + distance * math.sin(math.pi / 8)
    shapes = TIE + [(ACTIV, (x - 0.5, y - 0.5, x, y))]
    code, lines, _ = check(capsys, tmp_path, "latchup", shapes)
    assert lines[-1] == f"latchup: {count} violations"
    assert code == (1 if count else 0)


@pytest.mark.parametrize("inset, count", [(19.9, 0), (20.1, 1)])
def test_guard_ring_hole_is_not_filled(capsys, tmp_path, inset, count):
    sides = [(0, 0, 100, 2), (0, 98, 100, 100), (0, 0, 2, 100), (98, 0, 100, 100)]
    shapes = [(layer, side) for side in sides for layer in (ACTIV, PSD)] + [(CONT, (0.5, 0.5, 0.66, 0.66))]
    shapes += [(ACTIV, (49, 49, 51, 51)), (ACTIV, (2 + inset - 1, 50, 2 + inset, 51))]
    code, lines, _ = check(capsys, tmp_path, "latchup", shapes)
    assert lines[-1] == f"latchup: {count + 1} violations"
    assert "(49.000, 49.000) to (51.000, 51.000) um" in "\n".join(lines)


def test_tie_without_contact_does_not_count(capsys, tmp_path):
    code, lines, _ = check(capsys, tmp_path, "latchup", TIE[:2] + nplus_to(5))
    assert code == 1
    assert "no substrate tie at all" in lines[0]


def test_pplus_inside_nwell_is_no_tie(capsys, tmp_path):
    shapes = TIE + [(NWELL, (-1, -1, 2, 2))] + nplus_to(5)
    code, lines, _ = check(capsys, tmp_path, "latchup", shapes)
    assert (code, lines[-1]) == (1, "latchup: 1 violations")


def test_nplus_in_nwell_or_blocked_is_ignored(capsys, tmp_path):
    shapes = TIE + nplus_to(10)
    shapes += [(NWELL, (95, -5, 110, 10)), (ACTIV, (100, 0, 101, 1))]
    shapes += [(NSD_BLOCK, (60, -1, 62, 2)), (ACTIV, (60.5, 0, 61.5, 1))]
    code, lines, _ = check(capsys, tmp_path, "latchup", shapes)
    assert (code, lines) == (0, ["latchup: 0 violations"])


def test_nplus_without_any_tie_fails(capsys, tmp_path):
    code, lines, _ = check(capsys, tmp_path, "latchup", nplus_to(3))
    assert (code, lines[-1]) == (1, "latchup: 1 violations")


def test_latchup_without_nplus_is_an_error(capsys, tmp_path):
    code, lines, err = check(capsys, tmp_path, "latchup", TIE + [(METAL[1], (0, 0, 1, 1))])
    assert code == 2
    assert "no N+ Activ" in err
    assert lines == []


# wide-line spacing

@pytest.mark.parametrize("space, count", [(0.22, 0), (0.215, 1)])
def test_metal1_beside_wide_line(capsys, tmp_path, space, count):
    code, lines, _ = check(capsys, tmp_path, "wide_space", beside(METAL[1], 0.35, space, 2))
    assert lines[-1] == f"wide_space: {count} violations"
    assert code == (1 if count else 0)
    if count:
        assert lines[0].startswith("M1.e Metal1 8/0 (0.350, 0.000) to (0.565, 2.000) um")
        assert "space 0.215 um below 0.22 um" in lines[0]


@pytest.mark.parametrize("width, run", [(0.25, 2), (0.3, 2), (0.35, 1.0), (0.35, 0.9)])
def test_metal1_narrow_or_short_not_flagged(capsys, tmp_path, width, run):
    shapes = beside(METAL[1], width, 0.215, run, length=5)
    code, lines, _ = check(capsys, tmp_path, "wide_space", shapes)
    assert (code, lines) == (0, ["wide_space: 0 violations"])


def test_two_wide_lines_give_one_violation(capsys, tmp_path):
    shapes = beside(METAL[1], 0.35, 0.215, 2, other=0.35)
    code, lines, _ = check(capsys, tmp_path, "wide_space", shapes)
    assert (code, lines[-1]) == (1, "wide_space: 1 violations")


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize(
    "width, space, run, count", [(0.4, 0.24, 2, 0), (0.4, 0.235, 2, 1), (0.38, 0.235, 2, 0), (0.4, 0.235, 0.9, 0)]
)
def test_metal_n_beside_wide_line(capsys, tmp_path, number, width, space, run, count):
    shapes = beside(METAL[number], width, space, run, other=0.2, length=5)
    code, lines, _ = check(capsys, tmp_path, "wide_space", shapes)
    assert lines[-1] == f"wide_space: {count} violations"
    if count:
        assert lines[0].startswith(f"M{number}.e Metal{number} {METAL[number][0]}/0 ")


@pytest.mark.parametrize("number", [1, 2])
@pytest.mark.parametrize(
    "width, space, run, count", [(10.5, 0.6, 12, 0), (10.5, 0.59, 12, 1), (10.5, 0.59, 9, 0), (9.5, 0.59, 12, 0)]
)
def test_ten_um_lines(capsys, tmp_path, number, width, space, run, count):
    shapes = beside(METAL[number], width, space, run, other=0.5, length=25)
    code, lines, _ = check(capsys, tmp_path, "wide_space", shapes)
    assert lines[-1] == f"wide_space: {count} violations"
    assert code == (1 if count else 0)
    if count:
        assert lines[0].startswith(f"M{number}.f ")


@pytest.mark.parametrize(
    "width, space, run, count", [(6, 5.0, 60, 0), (6, 4.9, 60, 1), (6, 4.9, 40, 0), (4, 4.9, 60, 0)]
)
def test_topmetal2(capsys, tmp_path, width, space, run, count):
    shapes = beside(TOPMETAL2, width, space, run, other=2, length=120)
    code, lines, _ = check(capsys, tmp_path, "wide_space", shapes)
    assert lines[-1] == f"wide_space: {count} violations"
    assert code == (1 if count else 0)
    if count:
        assert lines[0].startswith("TM2.bR TopMetal2 134/0 (6.000, 0.000) to (10.900, 60.000) um")
        assert "space 4.900 um below 5 um" in lines[0]


def test_topmetal2_inside_inductor_not_flagged(capsys, tmp_path):
    shapes = beside(TOPMETAL2, 6, 4.9, 60, other=2) + [(IND, (-1, -1, 14, 61))]
    code, lines, _ = check(capsys, tmp_path, "wide_space", shapes)
    assert (code, lines) == (0, ["wide_space: 0 violations"])


def test_wide_space_without_metal_is_an_error(capsys, tmp_path):
    code, lines, err = check(capsys, tmp_path, "wide_space", TIE + nplus_to(5))
    assert code == 2
    assert "no metal" in err


# files and cells

def test_all_on_a_clean_layout(capsys, tmp_path):
    shapes = TIE + nplus_to(10) + beside(METAL[1], 0.35, 0.22, 2)
    code, lines, _ = check(capsys, tmp_path, "all", shapes)
    assert (code, lines) == (0, ["latchup: 0 violations", "wide_space: 0 violations"])


@pytest.mark.parametrize("name", ["latchup", "wide_space", "all"])
def test_empty_layout_fails(capsys, tmp_path, name):
    code, _, err = check(capsys, tmp_path, name, [])
    assert code == 2
    assert "error:" in err


@pytest.mark.parametrize("name", ["latchup", "wide_space", "all"])
def test_missing_and_unreadable_files_fail(capsys, tmp_path, name):
    code, _, err = run(capsys, name, tmp_path / "none.gds")
    assert code == 2
    assert "no such file" in err
    (tmp_path / "zero.gds").write_bytes(b"")
    code, _, err = run(capsys, name, tmp_path / "zero.gds")
    assert code == 2
    assert "cannot read" in err


def test_cell_choice(capsys, tmp_path):
    path = write(tmp_path / "a.gds", TIE + nplus_to(10), cells=("ring_core", "other"))
    assert run(capsys, "latchup", path)[0] == 2
    assert run(capsys, "latchup", path, "--cell", "ring_core")[0] == 0
    code, _, err = run(capsys, "latchup", path, "--cell", "missing")
    assert code == 2
    assert "no cell missing" in err


def test_module_command_line(tmp_path):
    path = write(tmp_path / "a.gds", TIE + nplus_to(10) + beside(METAL[1], 0.35, 0.215, 2))
    result = subprocess.run(
        [sys.executable, "-m", "braidmon.layout_rules", "all", str(path), "--cell", "ring_core"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == "latchup: 0 violations"
    assert lines[1].startswith("M1.e ")
    assert lines[2:] == ["wide_space: 1 violations"]
