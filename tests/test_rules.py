import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import rules  # noqa: E402

# Kit layer numbers typed in again, so that a wrong number in the script shows here
ACTIV, CONT, PSD, NWELL, PWELL_BLOCK, IND = (1, 0), (6, 0), (14, 0), (31, 0), (46, 21), (27, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


# DRAWING
def box(layer, x0, y0, x1, y1):
    return [(layer, x0, y0, x1, y1)]


def tie(x0, y0, x1, y1, contact=True):
    shapes = box(ACTIV, x0, y0, x1, y1) + box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    if contact:
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        shapes += box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    return shapes


def nplus(x0, y0, x1, y1):
    return box(ACTIV, x0, y0, x1, y1)


def write(folder, name, shapes):
    library = gdstk.Library()
    top = library.new_cell(name)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return str(path)


# A tie and an N+ area 1 um apart, for the metal cases
SUBSTRATE = tie(-10, -10, -9, -9) + nplus(-8, -10, -7, -9)
# A Metal1 stub far from everything, for the substrate cases
STUB = box(METAL1, -50, -50, -49, -49.8)


def measure(capsys, *paths):
    assert rules.main(list(paths)) == 0
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            values[name] = float(number)
    assert set(values) == {"lub_violations", "lub_worst_um", "wide_space_violations"}
    return values, out


def fails(capsys, *paths):
    code = rules.main(list(paths))
    captured = capsys.readouterr()
    assert code != 0
    assert " = " not in captured.out
    assert captured.err.startswith("Error:")
    return captured.err


# LU.B
def test_tie_reach_known(tmp_path, capsys):
    # Far edge of the N+ area 12.5 um from the tie's edge, level with it
    path = write(tmp_path, "known", tie(0, 0, 1, 5) + nplus(4, 0, 13.5, 5) + STUB)
    values, _ = measure(capsys, path)
    assert values["lub_violations"] == 0
    assert values["lub_worst_um"] == pytest.approx(12.5, abs=0.005)
    assert values["wide_space_violations"] == 0


@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_tie_reach_limit(tmp_path, capsys, reach, violations):
    path = write(tmp_path, "limit", tie(0, 0, 1, 5) + nplus(10, 0, 1 + reach, 5) + STUB)
    values, out = measure(capsys, path)
    assert values["lub_violations"] == violations
    assert values["lub_worst_um"] == pytest.approx(reach, abs=0.005)
    assert ("LU.b limit: N+ area (10.000, 0.000)" in out) == bool(violations)


@pytest.mark.parametrize("offset, violations", [(14.1, 0), (14.2, 1)])
def test_tie_reach_diagonal(tmp_path, capsys, offset, violations):
    # Far corner diagonal from the tie's corner: 14.1 * sqrt 2 = 19.940 um, 14.2 * sqrt 2 = 20.082 um
    path = write(tmp_path, "diagonal", tie(0, 0, 1, 1) + nplus(13, 13, 1 + offset, 1 + offset) + STUB)
    values, _ = measure(capsys, path)
    assert values["lub_violations"] == violations
    assert values["lub_worst_um"] == pytest.approx(offset * math.sqrt(2), abs=0.005)


@pytest.mark.parametrize("scale, violations", [(3.98, 0), (4.02, 1)])
def test_tie_reach_oblique(tmp_path, capsys, scale, violations):
    # Far corner 3:4 off the tie's corner, away from the 45 degree points where an octagon is exact
    dx, dy = 3 * scale, 4 * scale
    path = write(tmp_path, "oblique", tie(0, 0, 1, 1) + nplus(dx - 1, dy - 1, 1 + dx, 1 + dy) + STUB)
    values, _ = measure(capsys, path)
    assert values["lub_violations"] == violations
    assert values["lub_worst_um"] == pytest.approx(5 * scale, abs=0.005)


@pytest.mark.parametrize("near_first", [True, False])
def test_tie_reach_worst_area(tmp_path, capsys, near_first):
    # Areas reaching 5 and 15 um from one tie on either side, drawn in both orders
    near = nplus(-5, 0, -1, 5)
    far = nplus(5, 0, 16, 5)
    areas = near + far if near_first else far + near
    path = write(tmp_path, "worst", tie(0, 0, 1, 5) + areas + STUB)
    values, _ = measure(capsys, path)
    assert values["lub_violations"] == 0
    assert values["lub_worst_um"] == pytest.approx(15.0, abs=0.005)


@pytest.mark.parametrize("order", [(8.0, 26.0), (26.0, 8.0)])
def test_tie_reach_worst_file(tmp_path, capsys, order):
    paths = [write(tmp_path, f"cell{index}", tie(0, 0, 1, 5) + nplus(4, 0, 1 + reach, 5) + STUB)
             for index, reach in enumerate(order)]
    values, _ = measure(capsys, *paths)
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(26.0, abs=0.005)


def test_tie_reach_sums_files(tmp_path, capsys):
    paths = [write(tmp_path, f"cell{index}", tie(0, 0, 1, 5) + nplus(4, 0, 1 + reach, 5) + STUB)
             for index, reach in enumerate((21.0, 23.0))]
    values, _ = measure(capsys, *paths)
    assert values["lub_violations"] == 2
    assert values["lub_worst_um"] == pytest.approx(23.0, abs=0.005)


def test_tie_ring(tmp_path, capsys):
    # A 2 um ring with its inside from 2 to 38 um around N+ from 10 to 30 um, whose centre is
    # 18 um from the ring
    ring = tie(0, 0, 40, 2) + tie(0, 38, 40, 40) + tie(0, 0, 2, 40) + tie(38, 0, 40, 40)
    path = write(tmp_path, "ring", ring + nplus(10, 10, 30, 30) + STUB)
    values, _ = measure(capsys, path)
    assert values["lub_violations"] == 0
    assert values["lub_worst_um"] == pytest.approx(18.0, abs=0.005)


def test_removed_tie(tmp_path, capsys):
    # Two NMOS areas, each beside its own tie, then one tie taken out
    left = tie(0, 0, 1, 5) + nplus(2, 0, 8, 5)
    right = tie(100, 0, 101, 5) + nplus(102, 0, 108, 5)
    whole = write(tmp_path, "whole", left + right + STUB)
    values, _ = measure(capsys, whole)
    assert values["lub_violations"] == 0
    assert values["lub_worst_um"] == pytest.approx(7.0, abs=0.005)

    faulty = write(tmp_path, "faulty", left + nplus(102, 0, 108, 5) + STUB)
    values, out = measure(capsys, faulty)
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(107.0, abs=0.005)
    assert "LU.b faulty: N+ area (102.000, 0.000)-(108.000, 5.000)" in out


def test_no_tie_at_all(tmp_path, capsys):
    path = write(tmp_path, "bare", nplus(0, 0, 5, 5) + nplus(10, 0, 15, 5) + STUB)
    values, out = measure(capsys, path)
    assert values["lub_violations"] == 2
    assert math.isinf(values["lub_worst_um"])
    assert out.count("has no substrate tie in the cell") == 2


def test_tie_needs_contact(tmp_path, capsys):
    path = write(tmp_path, "open", tie(0, 0, 1, 5, contact=False) + nplus(2, 0, 5, 5) + STUB)
    values, _ = measure(capsys, path)
    assert values["lub_violations"] == 1


def test_wells(tmp_path, capsys):
    # P+ in an NWell ties nothing; N+ in an NWell or under PWell.block is not judged
    shapes = tie(0, 0, 1, 5) + nplus(2, 0, 5, 5)
    shapes += box(NWELL, 30, -1, 80, 6) + tie(40, 0, 41, 5) + nplus(60, 0, 79, 5)
    shapes += box(PWELL_BLOCK, 100, -1, 120, 6) + nplus(101, 0, 119, 5)
    values, _ = measure(capsys, write(tmp_path, "wells", shapes + STUB))
    assert values["lub_violations"] == 0
    assert values["lub_worst_um"] == pytest.approx(4.0, abs=0.005)

    # N+ outside the well beside P+ inside it: only the tie at 1 um counts
    shapes = tie(0, 0, 1, 5) + box(NWELL, 30, -1, 44, 6) + tie(40, 0, 41, 5) + nplus(45, 0, 50, 5)
    values, _ = measure(capsys, write(tmp_path, "pwell", shapes + STUB))
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(49.0, abs=0.005)


# WIDE-LINE SPACE
def beside(layer, width, space, run, length=10.0, neighbour=0.2):
    # A long line of the given width and a neighbour above it, run long
    return box(layer, 0, 0, length, width) + box(layer, 1, width + space, 1 + run, width + space + neighbour)


@pytest.mark.parametrize("width, space, violations", [
    (0.31, 0.21, 1), (0.31, 0.23, 0), (0.29, 0.21, 0), (0.29, 0.23, 0)])
def test_metal1_wide_space(tmp_path, capsys, width, space, violations):
    path = write(tmp_path, "m1", SUBSTRATE + beside(METAL1, width, space, 1.1))
    values, out = measure(capsys, path)
    assert values["wide_space_violations"] == violations
    assert out.count("M1.e m1: space 0.210 um over a 1.100 um run") == violations


def test_metal1_wide_space_location(tmp_path, capsys):
    # The marker is Euclidean, as in the kit's deck: it reaches sqrt(0.22^2 - 0.21^2) = 0.066 um past
    # each end of the run
    path = write(tmp_path, "m1", SUBSTRATE + beside(METAL1, 0.31, 0.21, 1.1))
    _, out = measure(capsys, path)
    assert "at (0.934, 0.310)-(2.166, 0.520), limit 0.22 um" in out


@pytest.mark.parametrize("run", [0.9, 1.0])
def test_metal1_short_run(tmp_path, capsys, run):
    values, _ = measure(capsys, write(tmp_path, "m1", SUBSTRATE + beside(METAL1, 0.31, 0.21, run)))
    assert values["wide_space_violations"] == 0


@pytest.mark.parametrize("widths", [(0.31, 0.5), (0.5, 0.31)])
def test_metal1_two_wide_lines(tmp_path, capsys, widths):
    # One space between two wide lines is one violation, whichever is drawn first
    lower, upper = widths
    shapes = box(METAL1, 0, 0, 10, lower) + box(METAL1, 0, lower + 0.21, 10, lower + 0.21 + upper)
    values, _ = measure(capsys, write(tmp_path, "two", SUBSTRATE + shapes))
    assert values["wide_space_violations"] == 1


def test_metal1_narrowing_line(tmp_path, capsys):
    # A wide line that narrows to 0.2 um along its length has no space to itself
    shapes = box(METAL1, 0, 0, 5, 0.5) + box(METAL1, 5, 0, 10, 0.2)
    values, _ = measure(capsys, write(tmp_path, "neck", SUBSTRATE + shapes))
    assert values["wide_space_violations"] == 0


@pytest.mark.parametrize("width, space, run, violations", [
    (10.5, 0.5, 10.5, 1), (10.5, 0.61, 10.5, 0), (9.9, 0.5, 10.5, 0), (10.5, 0.5, 9.9, 0)])
def test_metal1_very_wide_space(tmp_path, capsys, width, space, run, violations):
    path = write(tmp_path, "m1f", SUBSTRATE + beside(METAL1, width, space, run, length=12.0))
    values, out = measure(capsys, path)
    assert values["wide_space_violations"] == violations
    assert out.count("M1.f m1f: space") == violations


@pytest.mark.parametrize("layer, rule", [(METAL2, "M2"), (METAL3, "M3"), (METAL4, "M4"), (METAL5, "M5")])
@pytest.mark.parametrize("width, space, violations", [
    (0.40, 0.23, 1), (0.40, 0.25, 0), (0.38, 0.23, 0)])
def test_upper_metal_wide_space(tmp_path, capsys, layer, rule, width, space, violations):
    path = write(tmp_path, "mn", SUBSTRATE + beside(layer, width, space, 1.1))
    values, out = measure(capsys, path)
    assert values["wide_space_violations"] == violations
    assert out.count(f"{rule}.e mn: space {space:.3f} um") == violations


@pytest.mark.parametrize("layer, rule", [(METAL2, "M2"), (METAL5, "M5")])
def test_upper_metal_very_wide_space(tmp_path, capsys, layer, rule):
    path = write(tmp_path, "mnf", SUBSTRATE + beside(layer, 10.5, 0.5, 10.5, length=12.0))
    values, out = measure(capsys, path)
    assert values["wide_space_violations"] == 1
    assert f"{rule}.f mnf: space 0.500 um" in out


@pytest.mark.parametrize("width, space, run, violations", [
    (5.5, 4.9, 55, 1), (5.5, 5.1, 55, 0), (4.9, 4.9, 55, 0), (5.5, 4.9, 45, 0)])
def test_topmetal2_wide_space(tmp_path, capsys, width, space, run, violations):
    path = write(tmp_path, "tm2", SUBSTRATE + beside(TOPMETAL2, width, space, run, length=60.0, neighbour=2.0))
    values, out = measure(capsys, path)
    assert values["wide_space_violations"] == violations
    assert out.count("TM2.bR tm2: space 4.900 um") == violations


def test_topmetal2_inductor_excluded(tmp_path, capsys):
    shapes = beside(TOPMETAL2, 5.5, 4.9, 55, length=60.0, neighbour=2.0) + box(IND, -1, -1, 61, 15)
    values, _ = measure(capsys, write(tmp_path, "ind", SUBSTRATE + shapes))
    assert values["wide_space_violations"] == 0


def test_violations_add_up(tmp_path, capsys):
    shapes = SUBSTRATE + beside(METAL1, 0.31, 0.21, 1.1) + beside(METAL3, 0.40, 0.23, 1.1)
    values, _ = measure(capsys, write(tmp_path, "both", shapes), write(tmp_path, "again", shapes))
    assert values["wide_space_violations"] == 4


# INPUTS THAT MUST FAIL
def test_missing_file(tmp_path, capsys):
    good = write(tmp_path, "good", tie(0, 0, 1, 5) + nplus(2, 0, 5, 5) + STUB)
    assert "no such file" in fails(capsys, good, str(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 20)
    assert "unreadable" in fails(capsys, str(path))


def test_truncated_file(tmp_path, capsys):
    path = Path(write(tmp_path, "cut", tie(0, 0, 1, 5) + nplus(2, 0, 5, 5) + STUB))
    path.write_bytes(path.read_bytes()[:150])
    assert "unreadable" in fails(capsys, str(path))


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    fails(capsys, str(path))


def test_no_top_cell(tmp_path, capsys):
    path = tmp_path / "nocell.gds"
    gdstk.Library().write_gds(str(path))
    assert "no top cell" in fails(capsys, str(path))


def test_two_top_cells(tmp_path, capsys):
    library = gdstk.Library()
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    path = tmp_path / "pair.gds"
    library.write_gds(str(path))
    assert "2 top cells" in fails(capsys, str(path))


def test_no_activ(tmp_path, capsys):
    assert "no Activ" in fails(capsys, write(tmp_path, "metal", STUB))


def test_no_nplus(tmp_path, capsys):
    assert "no N+ area" in fails(capsys, write(tmp_path, "ponly", tie(0, 0, 1, 5) + STUB))


def test_no_metal(tmp_path, capsys):
    path = write(tmp_path, "bare", tie(0, 0, 1, 5) + nplus(2, 0, 5, 5))
    assert "no shapes on Metal1" in fails(capsys, path)


def test_no_arguments(capsys):
    assert rules.main([]) != 0


# COMMAND LINE
def test_command_line(tmp_path):
    good = write(tmp_path, "good", tie(0, 0, 1, 5) + nplus(2, 0, 5, 5) + STUB)
    done = subprocess.run([sys.executable, "-m", "layout.rules", good], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-3:] == ["lub_violations = 0", "lub_worst_um = 4.000", "wide_space_violations = 0"]

    done = subprocess.run([sys.executable, "-m", "layout.rules", good, str(tmp_path / "absent.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "lub_violations" not in done.stdout
