"""LEF-to-layout check (immuneclock/lefcheck.py): the built LEFs pass; a LEF pin
moved off its shape fails (immuneclock library specification, section 9), just
past the limit on each side, one pin failing while the others pass; pins off
the template's tracks, a wrong SIZE, differential pins off adjacent tracks,
and a missing or garbled input fail."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from conftest_layout import move_pin, set_size
from immuneclock import layout, lefcheck, spec

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CELL = "imc_sclbuf_x1"


def case(name: str, text: str) -> Path:
    """A damaged LEF written under tests/cases/."""
    CASES.mkdir(parents=True, exist_ok=True)
    p = CASES / f"{name}.lef"
    p.write_text(text)
    return p


@pytest.mark.parametrize("cell", spec.built_cells())
def test_built_lef_passes(layout_cells, cell):
    r = layout_cells[cell]
    v = lefcheck.check(cell, r.lef, r.gds)
    print(v.line(), v.figures)
    assert v.ok, v.detail


def test_pairs_on_adjacent_tracks(layout_cells):
    r = layout_cells[CELL]
    v = lefcheck.check(CELL, r.lef, r.gds)
    for key in ("in", "out"):
        a, b = v.figures[f"tracks_{key}"]
        assert abs(a - b) == 1


@pytest.mark.parametrize("dx, dy", [(0.005, 0.0), (-0.005, 0.0), (0.0, 0.005), (0.0, -0.005)])
def test_pin_moved_5nm_off_its_shape(layout_cells, dx, dy):
    """inp's rectangle is exactly its Metal2 track (it passes as built); moved
    5 nm in any direction it leaves the shape and fails, and only inp fails."""
    r = layout_cells[CELL]
    text = r.lef.read_text()
    lef = case(f"{CELL}_inp_moved_{'x' if dx else 'y'}{'p' if dx + dy > 0 else 'm'}5nm",
               move_pin(text, "inp", dx, dy))
    v = lefcheck.check(CELL, lef, r.gds)
    print(v.detail)
    assert not v.ok
    assert "inp: pin rectangle" in v.detail and "not on a Metal2 shape labelled inp" in v.detail
    for other in ("inn", "outp", "outn", "vbn", "VDD", "VSS"):
        assert f"{other}:" not in v.detail


def test_pin_exactly_on_its_shape(layout_cells):
    """The limit itself: inp's LEF rectangle equals its Metal2 track in the GDS."""
    r = layout_cells[CELL]
    pin = layout.read_lef(r.lef)["pins"]["inp"]["shapes"]
    assert len(pin) == 1
    _, (x0, y0, x1, y1) = pin[0]
    lay, top = layout.gds_top(r.gds, CELL)
    m2 = layout._region(lay, top, layout.METAL2).merged()
    box = db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
    poly = [p for p in m2.each() if p.bbox().overlaps(box)]
    assert len(poly) == 1
    assert (db.Region(box) - db.Region(poly[0])).is_empty()
    assert box.left == poly[0].bbox().left and box.right == poly[0].bbox().right


def test_pin_moved_onto_the_neighbour_track(layout_cells):
    """inp moved one track right lands on inn's shape: on a track, on Metal2, but
    not on a shape labelled inp."""
    r = layout_cells[CELL]
    lef = case(f"{CELL}_inp_on_inn_track", move_pin(r.lef.read_text(), "inp", spec.template()["diff_pins"]["pitch"]))
    v = lefcheck.check(CELL, lef, r.gds)
    assert not v.ok and "not on a Metal2 shape labelled inp" in v.detail


def test_pin_off_track(layout_cells):
    r = layout_cells[CELL]
    lef = case(f"{CELL}_outp_half_track", move_pin(r.lef.read_text(), "outp", 0.24))
    v = lefcheck.check(CELL, lef, r.gds)
    assert not v.ok and "outp: pin centre" in v.detail and "not on a track" in v.detail


@pytest.mark.parametrize("pin, dy, what", [("VDD", -0.5, "rail"), ("VSS", 0.3, "rail"),
                                           ("vbn", 0.42, "bias track")])
def test_rail_or_bias_moved(layout_cells, pin, dy, what):
    r = layout_cells[CELL]
    lef = case(f"{CELL}_{pin}_moved", move_pin(r.lef.read_text(), pin, 0.0, dy))
    v = lefcheck.check(CELL, lef, r.gds)
    print(v.detail)
    assert not v.ok and f"{pin}:" in v.detail and what in v.detail


@pytest.mark.parametrize("dw, dh", [(0.24, 0.0), (0.0, 0.42), (0.0, 0.21)])
def test_size_wrong(layout_cells, dw, dh):
    r = layout_cells[CELL]
    w, h = layout.read_lef(r.lef)["size"]
    lef = case(f"{CELL}_size_{dw}_{dh}", set_size(r.lef.read_text(), w + dw, h + dh))
    v = lefcheck.check(CELL, lef, r.gds)
    assert not v.ok and ("SIZE" in v.detail or "height" in v.detail or "width" in v.detail)


def test_pair_not_adjacent(layout_cells, tmp_path):
    """inn's track, label and LEF pin moved 3 tracks left together: every pin is
    on its shape and on a track, but the input pair is no longer adjacent."""
    r = layout_cells[CELL]
    pitch = spec.template()["diff_pins"]["pitch"]
    dx = -3 * pitch
    lay, top = layout.gds_top(r.gds, CELL)
    _, rect = layout.read_lef(r.lef)["pins"]["inn"]["shapes"][0]
    pin_box = db.Box(*(round(v * 1000) for v in rect))
    t = db.Trans(round(dx * 1000), 0)
    for ld in (layout.METAL2, (10, layout.PIN_PURPOSE), (10, layout.TEXT_PURPOSE)):
        li = lay.find_layer(*ld)
        moved = [s for s in top.shapes(li).each()
                 if (s.is_text() and s.text_string == "inn") or (not s.is_text() and s.bbox().inside(pin_box))]
        assert moved, ld
        for s in moved:
            s.transform(t)
    gds = tmp_path / f"{CELL}.gds"
    lay.write(str(gds))
    lef = case(f"{CELL}_inn_three_tracks_left", move_pin(r.lef.read_text(), "inn", dx))
    v = lefcheck.check(CELL, lef, gds)
    print(v.detail)
    assert not v.ok and "pair in" in v.detail
    assert "inn: pin" not in v.detail


def test_missing_inputs(layout_cells, tmp_path):
    r = layout_cells[CELL]
    assert not lefcheck.check(CELL, tmp_path / "none.lef", r.gds).ok
    assert not lefcheck.check(CELL, r.lef, tmp_path / "none.gds").ok


def test_garbled_lef(layout_cells):
    r = layout_cells[CELL]
    text = "\n".join(l for l in r.lef.read_text().splitlines() if "SIZE" not in l)
    v = lefcheck.check(CELL, case(f"{CELL}_no_size", text), r.gds)
    assert not v.ok and "SIZE" in v.detail


def test_wrong_cell_gds(layout_cells):
    """The LEF of one cell against the GDS of the other fails."""
    v = lefcheck.check(CELL, layout_cells[CELL].lef, layout_cells["imc_bias"].gds)
    assert not v.ok
