import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import rh_layout as layout  # noqa: E402

GDS = ROOT / "build" / "gds"


# RESISTANCE ARITHMETIC
def test_strap_known_answer():
    path = layout.Path()
    path.strap(layout.M2, 10.0, 2.0, "strap")             # 5 squares of 88 mOhm
    assert path.ohm() == pytest.approx(0.44, rel=1e-9)
    path.strap(layout.M1, 1.0, 0.16, "strip")             # 6.25 squares of 110 mOhm
    assert path.ohm() == pytest.approx(0.44 + 0.6875, rel=1e-9)
    path = layout.Path()
    path.tapped(layout.M2, 12.0, 2.0, "taps")              # a third of 6 squares
    assert path.ohm() == pytest.approx(0.176, rel=1e-9)


def test_cut_array_known_answer():
    path = layout.Path()
    path.cuts(layout.VIA1, 16, "4 x 4")
    assert path.ohm() == pytest.approx(9.0 / 16, rel=1e-9)
    path.cuts(layout.TOPVIA1, 9, "3 x 3")
    path.cuts(layout.CONT, 2, "two contacts")
    assert path.ohm() == pytest.approx(9.0 / 16 + 2.2 / 9 + 8.5, rel=1e-9)
    branch = layout.Path()
    branch.cuts(layout.VIA2, 1, "one cut")
    path = layout.Path()
    path.parallel(branch, 8, "eight branches")
    assert path.ohm() == pytest.approx(9.0 / 8, rel=1e-9)


def test_one_cut_fewer_reads_higher():
    def stack(cuts):
        path = layout.Path()
        path.strap(layout.M4, 5.0, 3.2, "link")
        for cut in (layout.VIA1, layout.VIA2, layout.VIA3):
            path.cuts(cut, cuts[cut], "stack")
        return path.ohm()
    full = {layout.VIA1: 36, layout.VIA2: 36, layout.VIA3: 36}
    for cut in full:
        assert stack({**full, cut: 35}) > stack(full) + 0.007


def test_no_cut_or_bad_strap_fails():
    path = layout.Path()
    with pytest.raises(ValueError):
        path.cuts(layout.VIA1, 0, "none")
    with pytest.raises(ValueError):
        path.strap(layout.M2, 1.0, 0.0, "no width")


def test_drawn_cut_arrays_known_count():
    drawing = layout.Drawing("arrays")
    # 2 x 2 um less 0.1 um a side: 0.19 um cuts at 0.48 um pitch (array space), 4 x 4
    assert drawing.cut_array(layout.VIA2, 0, 0, 2.0, 2.0) == 16
    # a 0.29 x 2 um column at 0.05 um: 0.41 um pitch, 5 cuts
    assert drawing.cut_array(layout.VIA1, 0, 0, 0.29, 2.0, enclosure=0.05) == 5
    # 3.2 um less 0.42 um of TopMetal1 a side: 0.42 um cuts at 0.84 um pitch, 3 x 3
    assert drawing.cut_array(layout.TOPVIA1, 0, 0, 3.2, 3.2, enclosure=0.42) == 9
    cuts = [p for p in drawing.cell.polygons if (p.layer, p.datatype) == layout.VIA2]
    assert len(cuts) == 16


# THE DRAWN COMPENSATION PATH
@pytest.fixture(scope="module")
def drawn():
    pcells = GDS / "rh_pcells.gds"
    if not pcells.is_file():
        raise FileNotFoundError(f"{pcells}: build the layout first (make layout)")
    devices = layout.Devices(gdstk.read_gds(str(pcells)))
    return layout.compensation_path(devices)


def test_path_wiring_within_its_share(drawn):
    path, limit = drawn
    assert limit == pytest.approx(0.05 * (170.7 + 51.0), rel=1e-9)
    assert 1.0 < path.ohm() <= limit, "\n".join(f"{ohm:7.3f}  {what}" for what, ohm in path.parts)


def test_built_gds_holds_the_counted_cuts(drawn):
    path, _ = drawn
    library = gdstk.read_gds(str(GDS / "rh_ota.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "rh_ota")
    shapes = {}
    for polygon in top.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    assert path.arrays
    for layer, (x0, y0, x1, y1), count in path.arrays:
        inside = [c for c in shapes.get(layer, []) if x0 < c[0] < x1 and y0 < c[1] < y1]
        assert len(inside) == count, f"layer {layer} in {(x0, y0, x1, y1)}"
