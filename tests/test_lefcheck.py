"""LEF-to-layout check (immuneclock/lefcheck.py): the built and the committed
LEFs pass; a LEF pin moved off its shape fails (immuneclock library
specification, section 9): every pin of every built cell moved 5 nm, and just
past the check's tolerance, in each direction fails naming that pin while the
other pins pass, and moved just inside the tolerance passes; pins off the
template's tracks, a wrong SIZE, differential pins off adjacent tracks, and a
missing or garbled input fail. Every damaged LEF is written under tmp_path."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from conftest_layout import move_pin, set_size
from immuneclock import layout, lefcheck, spec

CELL = "imc_sclbuf_x1"
PINS = [(c, p["name"]) for c in spec.built_cells() for p in spec.cell(c)["ports"]]
DIRECTIONS = {"xp": (1, 0), "xm": (-1, 0), "yp": (0, 1), "ym": (0, -1)}
# The LEF is written to 1 nm; the check's tolerance is half of that (0.5 nm).
JUST_PAST = 0.0006        # µm
JUST_INSIDE = 0.0004      # µm


def case(tmp_path: Path, name: str, text: str) -> Path:
    """A damaged LEF written under the test's tmp folder."""
    p = tmp_path / f"{name}.lef"
    p.write_text(text)
    return p


def committed_lef(cell: str) -> Path:
    return spec.cell_dir(cell) / f"{cell}.lef"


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


def test_pins_cover_every_port():
    """The moved-pin cases below take every port of every built cell."""
    assert {c for c, _ in PINS} == set(spec.built_cells())
    assert {p for c, p in PINS if c == CELL} == {"inp", "inn", "outp", "outn", "vbn", "VDD", "VSS"}
    assert {p for c, p in PINS if c == "imc_bias"} == {"vbn", "VDD", "VSS"}
    assert JUST_INSIDE < lefcheck.TOL < JUST_PAST


@pytest.mark.parametrize("cell", spec.built_cells())
def test_committed_lef_passes(layout_cells, cell):
    """The committed LEF (the base of the moved-pin cases) against the GDS built
    from source."""
    v = lefcheck.check(cell, committed_lef(cell), layout_cells[cell].gds)
    assert v.ok, v.detail


def moved(tmp_path: Path, cell: str, pin: str, direction: str, step: float) -> Path:
    """The committed LEF of `cell` with `pin` moved by `step` µm in `direction`
    (written with 4 decimals, so a move under 1 nm is written as it is)."""
    ux, uy = DIRECTIONS[direction]
    text = move_pin(committed_lef(cell).read_text(), pin, ux * step, uy * step, decimals=4)
    return case(tmp_path, f"{cell}_{pin}_moved_{direction}_{step * 1e4:.0f}e-4um", text)


@pytest.mark.parametrize("direction", list(DIRECTIONS))
@pytest.mark.parametrize("step", [0.005, JUST_PAST], ids=["5nm", "just_past_tolerance"])
@pytest.mark.parametrize("cell, pin", PINS, ids=[f"{c}-{p}" for c, p in PINS])
def test_pin_moved_5nm_off_its_shape(layout_cells, tmp_path, cell, pin, step, direction):
    """One pin's rectangles moved 5 nm (or just past the check's tolerance) in
    one direction: the check fails, the reason names that pin and no other."""
    v = lefcheck.check(cell, moved(tmp_path, cell, pin, direction, step), layout_cells[cell].gds)
    print(v.detail)
    assert not v.ok
    assert f"{pin}:" in v.detail, v.detail
    for p in spec.cell(cell)["ports"]:
        if p["name"] != pin:
            assert f"{p['name']}:" not in v.detail, v.detail


@pytest.mark.parametrize("direction", list(DIRECTIONS))
@pytest.mark.parametrize("cell, pin", PINS, ids=[f"{c}-{p}" for c, p in PINS])
def test_pin_moved_inside_tolerance_passes(layout_cells, tmp_path, cell, pin, direction):
    """The same pin moved just inside the check's tolerance (0.4 nm) passes."""
    v = lefcheck.check(cell, moved(tmp_path, cell, pin, direction, JUST_INSIDE), layout_cells[cell].gds)
    assert v.ok, v.detail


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


def test_pin_moved_onto_the_neighbour_track(layout_cells, tmp_path):
    """inp moved one track right lands on inn's shape: on a track, on Metal2, but
    not on a shape labelled inp."""
    r = layout_cells[CELL]
    lef = case(tmp_path, f"{CELL}_inp_on_inn_track", move_pin(r.lef.read_text(), "inp", spec.template()["diff_pins"]["pitch"]))
    v = lefcheck.check(CELL, lef, r.gds)
    assert not v.ok and "not on a Metal2 shape labelled inp" in v.detail


def test_pin_off_track(layout_cells, tmp_path):
    r = layout_cells[CELL]
    lef = case(tmp_path, f"{CELL}_outp_half_track", move_pin(r.lef.read_text(), "outp", 0.24))
    v = lefcheck.check(CELL, lef, r.gds)
    assert not v.ok and "outp: pin centre" in v.detail and "not on a track" in v.detail


@pytest.mark.parametrize("pin, dy, what", [("VDD", -0.5, "rail"), ("VSS", 0.3, "rail"),
                                           ("vbn", 0.42, "bias track")])
def test_rail_or_bias_moved(layout_cells, tmp_path, pin, dy, what):
    r = layout_cells[CELL]
    lef = case(tmp_path, f"{CELL}_{pin}_moved", move_pin(r.lef.read_text(), pin, 0.0, dy))
    v = lefcheck.check(CELL, lef, r.gds)
    print(v.detail)
    assert not v.ok and f"{pin}:" in v.detail and what in v.detail


@pytest.mark.parametrize("dw, dh", [(0.24, 0.0), (0.0, 0.42), (0.0, 0.21)])
def test_size_wrong(layout_cells, tmp_path, dw, dh):
    r = layout_cells[CELL]
    w, h = layout.read_lef(r.lef)["size"]
    lef = case(tmp_path, f"{CELL}_size_{dw}_{dh}", set_size(r.lef.read_text(), w + dw, h + dh))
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
    lef = case(tmp_path, f"{CELL}_inn_three_tracks_left", move_pin(r.lef.read_text(), "inn", dx))
    v = lefcheck.check(CELL, lef, gds)
    print(v.detail)
    assert not v.ok and "pair in" in v.detail
    assert "inn: pin" not in v.detail


def test_missing_inputs(layout_cells, tmp_path):
    r = layout_cells[CELL]
    assert not lefcheck.check(CELL, tmp_path / "none.lef", r.gds).ok
    assert not lefcheck.check(CELL, r.lef, tmp_path / "none.gds").ok


def test_garbled_lef(layout_cells, tmp_path):
    r = layout_cells[CELL]
    text = "\n".join(l for l in r.lef.read_text().splitlines() if "SIZE" not in l)
    v = lefcheck.check(CELL, case(tmp_path, f"{CELL}_no_size", text), r.gds)
    assert not v.ok and "SIZE" in v.detail


def test_wrong_cell_gds(layout_cells):
    """The LEF of one cell against the GDS of the other fails."""
    v = lefcheck.check(CELL, layout_cells[CELL].lef, layout_cells["imc_bias"].gds)
    assert not v.ok
