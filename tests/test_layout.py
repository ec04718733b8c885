"""Layout step (immuneclock/layout.py, templates/*.tcl.j2): the cells rebuilt
from source, the checks of what Magic does not raise, the abutment array, the
installed views, and bad input (unknown cell, a template that makes Magic fail,
a missing kit) giving a one-line FlowError that changes nothing committed."""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db
import pytest

import patching
from conftest_layout import (KIT_GDS_NAME, KIT_SIZES, MARK, Rec, array_records, boundary_gds,
                             check_array, fake_kit, fake_sources, plan_records)
from immuneclock import layout, spec
from immuneclock.spec import FlowError

REPO = Path(__file__).resolve().parent.parent
PATCHES = REPO / "tests" / "patches"
CELLS = spec.built_cells()


def committed_state() -> dict[str, bytes]:
    """The committed views under cells/ (what bad input must not change)."""
    return {str(p.relative_to(REPO)): p.read_bytes() for p in sorted((REPO / "cells").rglob("*")) if p.is_file()}


def one_line(e: BaseException) -> bool:
    return "\n" not in str(e).strip() and str(e).strip() != ""


# ---------------------------------------------------------------- real builds ---

@pytest.mark.parametrize("cell", CELLS)
def test_cell_builds(layout_cells, cell):
    r = layout_cells[cell]
    t = spec.template()
    f = r.figures
    print(cell, f)
    assert r.gds == spec.BUILD / "layout" / cell / f"{cell}.gds" and r.gds.is_file()
    assert r.lef.is_file() and r.script.is_file()
    assert f["height"] == pytest.approx(t["track"] * t["height_tracks"])
    assert f["width"] == pytest.approx(f["sites"] * t["site"]["width"])
    assert f["gates"] == sum(d["nf"] for d in spec.cell(cell)["devices"].values())
    assert f["magic_drc"] == 0
    text = r.script.read_text()
    assert "if {[catch {" in text and "} err]} {puts stderr $err; quit 1 -noprompt}" in text


@pytest.mark.parametrize("cell", CELLS)
def test_ports_in_spec_order(layout_cells, cell):
    r = layout_cells[cell]
    want = [p["name"] for p in spec.cell(cell)["ports"]]
    assert layout.mag_ports(r.out_dir / f"{cell}.mag") == want
    assert sorted(layout.read_lef(r.lef)["pins"]) == sorted(want)


@pytest.mark.parametrize("cell", CELLS)
def test_stated_nwell_and_psd(layout_cells, cell):
    """The NWell is the template's stated shape (over the width from
    nwell.bottom; from nwell.row_bottom to nwell.top past each side edge by
    the kit's overhang), and the loads' pSD lies in the stated band."""
    t = spec.template()
    lay, top = layout.gds_top(layout_cells[cell].gds, cell)
    w = round(layout_cells[cell].figures["width"] * 1000)
    um = lambda v: round(v * 1000)  # noqa: E731
    nw = layout._region(lay, top, layout.NWELL).merged()
    ov = t["kit_row"]["nwell_overhang"]
    want = (db.Region(db.Box(0, um(t["nwell"]["bottom"]), w, um(t["nwell"]["row_bottom"])))
            + db.Region(db.Box(-um(ov), um(t["nwell"]["row_bottom"]), w + um(ov), um(t["nwell"]["top"])))).merged()
    assert (nw ^ want).is_empty()
    inside = layout._region(lay, top, layout.PSD) & nw
    assert not inside.is_empty()
    assert inside.bbox().bottom >= um(t["psd"]["bottom"])
    assert inside.bbox().top <= um(t["psd"]["top"])


def test_template_rows_shared(layout_cells):
    """Both cells have the same rails, bias track and NWell, so they abut."""
    ys = {}
    for c, r in layout_cells.items():
        lay, top = layout.gds_top(r.gds, c)
        ys[c] = {ld: (layout._region(lay, top, ld).merged().bbox().bottom,
                      layout._region(lay, top, ld).merged().bbox().top)
                 for ld in (layout.NWELL, layout.METAL3)}
    assert len({str(v) for v in ys.values()}) == 1, ys


def _kit_fill_profile() -> dict:
    """sg13g2_fill_1 as the kit's GDS draws it (read in place under the kit)."""
    kr = spec.template()["kit_row"]
    gds = spec.kit_file(spec.load()["kit_references"]["cells"]["sg13g2_buf_4"]["gds"])
    lay = db.Layout()
    lay.read(str(gds))
    c = lay.cell(kr["cell"])
    reg = lambda l, d: db.Region(c.begin_shapes_rec(lay.layer(l, d))).merged()  # noqa: E731
    bound = reg(189, 4).bbox()
    nw = reg(31, 0).bbox()
    psd = sorted((p.bbox() for p in reg(14, 0).each()), key=lambda b: b.bottom)
    act = sorted((p.bbox() for p in reg(1, 0).each()), key=lambda b: b.bottom)
    return {"height": bound.height() / 1000, "width": bound.width() / 1000,
            "nwell_bottom": nw.bottom / 1000, "nwell_top": (nw.top - bound.top) / 1000,
            "nwell_overhang": (bound.left - nw.left) / 1000,
            "psd_overhang": (bound.left - psd[0].left) / 1000,
            "psd_bands": [[b.bottom / 1000, b.top / 1000] for b in psd],
            "tie_strip": -act[0].bottom / 1000}


def test_kit_row_matches_the_kit():
    """The spec data's kit_row numbers are what the kit's GDS draws."""
    kr = spec.template()["kit_row"]
    got = _kit_fill_profile()
    for key in ("height", "nwell_bottom", "nwell_top", "nwell_overhang", "psd_overhang", "tie_strip"):
        assert kr[key] == pytest.approx(got[key], abs=1e-6), key
    assert kr["psd_bands"] == got["psd_bands"]


def test_height_is_an_odd_number_of_kit_rows():
    """VSS lands on a kit VSS rail and VDD on a kit VDD rail: the cell height is
    an odd multiple of the kit's row (measured from the kit)."""
    rows = spec.cell_height() / _kit_fill_profile()["height"]
    assert rows == pytest.approx(round(rows), abs=1e-9)
    assert round(rows) % 2 == 1 and round(rows) == spec.template()["kit_row"]["rows"]


def test_psd_edge_bands_are_the_kit_strips():
    """pSD may meet a side edge over the VSS strip bands of the kit rows within
    the height: the bottom edge and every second row boundary (7.56 here)."""
    kr = spec.template()["kit_row"]
    lo, hi = kr["psd_bands"][0]
    got = layout.psd_edge_bands()
    want = [(lo, hi), (2 * kr["height"] + lo, 2 * kr["height"] + hi)]
    assert len(got) == len(want)
    for g, w in zip(got, want):
        assert g == pytest.approx(w, abs=1e-9)


def _gds_copy(r, cell, tmp_path, ld, change):
    """A copy of the cell's GDS whose layer ld is change(its region) (flat)."""
    lay, top = layout.gds_top(r.gds, cell)
    li = lay.layer(*ld)
    reg = change(layout._region(lay, top, ld))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    gds = tmp_path / f"{cell}.gds"
    lay.write(str(gds))
    return gds


def _with_psd(r, cell, tmp_path, box):
    return _gds_copy(r, cell, tmp_path, layout.PSD, lambda reg: reg + db.Region(box))


@pytest.mark.parametrize("where", ["above_band", "below_band", "past_edge"])
def test_check_outputs_catches_psd_at_the_edge(layout_cells, tmp_path, where):
    """pSD meeting a side edge 5 nm outside a kit VSS strip band, or reaching
    5 nm past the edge, fails; the untouched cell passes."""
    cell = "imc_sclbuf_x1"
    r = layout_cells[cell]
    lo, hi = layout.psd_edge_bands()[1]
    box = {"above_band": db.Box(0, round(hi * 1000), 100, round(hi * 1000) + 5),
           "below_band": db.Box(0, round(lo * 1000) - 5, 100, round(lo * 1000)),
           "past_edge": db.Box(-5, round(lo * 1000), 0, round(hi * 1000))}[where]
    gds = _with_psd(r, cell, tmp_path, box)
    with pytest.raises(FlowError, match="pSD"):
        layout.check_outputs(cell, gds, r.lef, r.out_dir / f"{cell}.mag")
    assert layout.check_outputs(cell, r.gds, r.lef, r.out_dir / f"{cell}.mag")["width"] > 0


def test_check_outputs_catches_a_partial_band(layout_cells, tmp_path):
    """A band met only in part at a side edge (its upper half cut away) fails."""
    cell = "imc_sclbuf_x1"
    r = layout_cells[cell]
    lo, hi = layout.psd_edge_bands()[1]
    cut = db.Region(db.Box(0, round((lo + hi) / 2 * 1000), 5, round(hi * 1000)))
    gds = _gds_copy(r, cell, tmp_path, layout.PSD, lambda reg: reg - cut)
    with pytest.raises(FlowError, match="pSD"):
        layout.check_outputs(cell, gds, r.lef, r.out_dir / f"{cell}.mag")


def test_check_outputs_catches_missing_gate(layout_cells, tmp_path):
    """A GDS copy with one gate finger of the tail cut away fails the device count."""
    cell = "imc_sclbuf_x1"
    r = layout_cells[cell]
    lay, top = layout.gds_top(r.gds, cell)
    gates = (layout._region(lay, top, layout.ACTIV) & layout._region(lay, top, layout.GATPOLY)).merged()
    g = sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))[0]
    gds = _gds_copy(r, cell, tmp_path, layout.GATPOLY, lambda reg: reg - db.Region(g.bbox()))
    with pytest.raises(FlowError, match="gates"):
        layout.check_outputs(cell, gds, r.lef, r.out_dir / f"{cell}.mag")
    # the untouched outputs pass the same check
    want = sum(d["nf"] for d in spec.cell(cell)["devices"].values())
    assert layout.check_outputs(cell, r.gds, r.lef, r.out_dir / f"{cell}.mag")["gates"] == want


def test_check_outputs_catches_port_order(layout_cells, tmp_path):
    """A .mag copy with the indices of inp and inn swapped fails the port-order check."""
    cell = "imc_sclbuf_x1"
    r = layout_cells[cell]
    text = (r.out_dir / f"{cell}.mag").read_text()
    lines = text.splitlines()
    for i, l in enumerate(lines):
        if l.startswith("rlabel") and l.split()[-1] == "inp":
            lines[i + 1] = lines[i + 1].replace("port 0 ", "port 1 ")
        elif l.startswith("rlabel") and l.split()[-1] == "inn":
            lines[i + 1] = lines[i + 1].replace("port 1 ", "port 0 ")
    mag = tmp_path / f"{cell}.mag"
    mag.write_text("\n".join(lines) + "\n")
    assert layout.mag_ports(mag)[:2] == ["inn", "inp"]
    with pytest.raises(FlowError, match="port order"):
        layout.check_outputs(cell, r.gds, r.lef, mag)


def test_check_outputs_catches_nwell_off_band(layout_cells, tmp_path):
    """NWell grown 5 nm past the stated bottom edge fails the stated-band check."""
    cell = "imc_bias"
    r = layout_cells[cell]
    lay, top = layout.gds_top(r.gds, cell)
    li = lay.layer(*layout.NWELL)
    b = layout._region(lay, top, layout.NWELL).bbox()
    top.shapes(li).insert(db.Box(b.left, b.bottom - 5, b.right, b.bottom))
    gds = tmp_path / f"{cell}.gds"
    lay.write(str(gds))
    with pytest.raises(FlowError, match="NWell"):
        layout.check_outputs(cell, gds, r.lef, r.out_dir / f"{cell}.mag")


# ---------------------------------------------------------------- the array ---

# Today's rows of library cells abutting side by side (row 0 upright, row 1
# flipped above it sharing VDD, row -1 flipped below it sharing VSS).
ABUTTING = {
    -1: [("imc_sclbuf_x1", "R180"), ("imc_sclbuf_x1", "MX"), ("imc_bias", "MX")],
    0: [("imc_bias", "R0"), ("imc_sclbuf_x1", "R0"), ("imc_sclbuf_x1", "MY")],
    1: [("imc_sclbuf_x1", "MX"), ("imc_bias", "MX"), ("imc_sclbuf_x1", "R180")],
}
WIDTHS = {"imc_bias": 6.72, "imc_sclbuf_x1": 9.12}
KIT_W = dict(KIT_SIZES)


def kit_row_of_kit() -> int:
    """The kit's row height in nm, read here from the kit's own GDS: the
    prBoundary of the kit row's cell (sg13g2_fill_1)."""
    return round(_kit_fill_profile()["height"] * 1000)


def assert_abutting_rows(info: dict, height_nm: int):
    """The library cells abut side by side as today, each row once."""
    assert info["runs"] == {r * height_nm: [seq] for r, seq in ABUTTING.items()}, info["runs"]


def test_array_abutment(layout_array):
    """The built array (needs cells whose height is an odd number of kit rows):
    today's rows of library cells abutting, each cell among kit cells, the kit
    rows, rails and grid of check_array."""
    h = round(spec.cell_height() * 1000)
    recs = array_records(Path(layout_array))
    info = check_array(recs, h, kit_row_of_kit())
    assert_abutting_rows(info, h)
    assert info["lib"] == 18 and info["kit_cells"] == ["sg13g2_buf_4", "sg13g2_fill_1"]


@pytest.mark.parametrize("height, row, n", [(11.34, 3.78, 3), (11.34, 2.268, 5), (3.78, 3.78, 1),
                                            (18.9, 3.78, 5)])
def test_kit_rows_per_cell_odd(height, row, n):
    assert layout.kit_rows_per_cell(height, row) == n


@pytest.mark.parametrize("height", [7.56, 15.12, 11.345, 11.335, 10.08, 3.775, 3.785])
def test_array_plan_height_not_odd_rows(height):
    """Just past an odd number of kit rows, on each side (2 and 4 rows, 3 rows
    plus and minus 0.005 um, 1 row plus and minus 0.005 um), and today's 24
    tracks: the plan raises."""
    with pytest.raises(FlowError, match="not an odd whole number") as e:
        layout.array_plan(WIDTHS, height, 3.78, KIT_W, 0.48)
    assert one_line(e.value)


@pytest.mark.parametrize("row", [3.78, 2.268])
def test_array_plan(row):
    """The plan for 27-track cells (11.34 um): 3 kit rows of 3.78 um a cell, or
    5 of 2.268 um."""
    plan = layout.array_plan(WIDTHS, 11.34, row, KIT_W, 0.48)
    info = check_array(plan_records(plan), 11340, round(row * 1000))
    assert_abutting_rows(info, 11340)
    assert info["lib"] == 18
    assert info["height"] == 3 * 11340 + 2 * round(row * 1000)
    # every kit cell upright or flipped top-bottom only, every library cell in
    # the orientations of today's rows
    assert {p.orient for p in plan if p.kit} == {"R0", "MX"}
    assert {(p.cell, p.orient) for p in plan if not p.kit} == {x for r in ABUTTING.values() for x in r}


def test_array_plan_is_pure():
    a = layout.array_plan(WIDTHS, 11.34, 3.78, KIT_W, 0.48)
    assert a == layout.array_plan(dict(reversed(list(WIDTHS.items()))), 11.34, 3.78,
                                  dict(reversed(list(KIT_W.items()))), 0.48)


@pytest.mark.parametrize("first, second", [(4.8, 9.6), (9.6, 4.8)])
def test_array_width_is_the_widest_row(first, second):
    """Two macro rows of unequal width, in both orders: the array is as wide as
    the wider row (its cell, a 3.84 um kit column on each side), every kit row
    padded to it."""
    rows = {0: (("a", "R0"),), 1: (("b", "MX"),)}
    plan = layout.array_plan({"a": first, "b": second}, 11.34, 3.78, KIT_W, 0.48, rows=rows)
    info = check_array(plan_records(plan), 11340, 3780)
    assert info["width"] == round((max(first, second) + 2 * 3.84) * 1000)


@pytest.mark.parametrize("side", [("sg13g2_buf_4", "sg13g2_fill_1"), ("sg13g2_fill_1", "sg13g2_buf_4")])
def test_array_plan_side_kinds_both_orders(monkeypatch, side):
    """The side kit cells in both orders: each end column is as wide as the
    wider of the two (3.84 um), each column between two groups as both
    (4.32 um): 2 x 3.84 + 2 x 24.96 (the row's cells alone, then abutting)
    + 3 x 4.32 = 70.56 um."""
    monkeypatch.setattr(layout, "KIT_SIDE", side)
    plan = layout.array_plan(WIDTHS, 11.34, 3.78, KIT_W, 0.48)
    info = check_array(plan_records(plan), 11340, 3780)
    assert info["width"] == 70560


def test_patched_array_width_caught(tmp_path):
    """The deliberate bug tests/patches/layout_array_width_least.patch (the
    array as wide as the narrowest row), applied to a copy of the code, makes
    test_array_width_is_the_widest_row fail in both orders."""
    rc, tail, out = patching.run_patched(tmp_path, "layout_array_width_least.patch",
                                         ["test_layout.py"], "array_width_is_the_widest_row",
                                         plugins=("conftest_layout",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


def flip(recs, i):
    r = recs[i]
    o = {"R0": "MX", "MX": "R0"}[r.orient]
    return recs[:i] + [Rec((r.cell, o) + tuple(r[2:]))] + recs[i + 1:]


def test_check_array_catches_faults():
    """The checker itself: one kit cell beside a library cell flipped the wrong
    way, one kit cell moved by a site, one removed, the bottom kit row removed:
    each fails check_array."""
    recs = plan_records(layout.array_plan(WIDTHS, 11.34, 3.78, KIT_W, 0.48))
    check_array(recs, 11340, 3780)
    lib = next(r for r in recs if not r.kit and r.y0 == 0)
    i = next(i for i, r in enumerate(recs) if r.kit and r.x1 == lib.x0 and r.y0 == 3780)
    with pytest.raises(AssertionError, match="VSS off a VSS line"):
        check_array(flip(recs, i), 11340, 3780)
    r = recs[i]
    moved = recs[:i] + [Rec((r.cell, r.orient, r.x0 - 480, r.y0, r.x1 - 480, r.y1, True))] + recs[i + 1:]
    with pytest.raises(AssertionError, match="overlap|no kit cell"):
        check_array(moved, 11340, 3780)
    with pytest.raises(AssertionError, match="gap"):
        check_array(recs[:i] + recs[i + 1:], 11340, 3780)
    bottom = min(r.y0 for r in recs)
    with pytest.raises(AssertionError, match="array.s edge"):
        check_array([r for r in recs if r.y0 != bottom], 11340, 3780)


@pytest.mark.parametrize("widths, kit_w, site, match", [
    ({"imc_bias": 6.72, "imc_sclbuf_x1": 9.125}, KIT_W, 0.48, "whole number"),
    (WIDTHS, {"sg13g2_buf_4": 3.85, "sg13g2_fill_1": 0.48}, 0.48, "whole number"),
    (WIDTHS, {"sg13g2_buf_4": 3.84, "sg13g2_fill_1": 0.96}, 0.48, "not one"),
    (WIDTHS, {"sg13g2_fill_1": 0.48}, 0.48, "no width for kit cell sg13g2_buf_4"),
    ({"imc_bias": 6.72}, KIT_W, 0.48, "no width for library cell imc_sclbuf_x1"),
])
def test_array_plan_bad_sizes(widths, kit_w, site, match):
    with pytest.raises(FlowError, match=match):
        layout.array_plan(widths, 11.34, 3.78, kit_w, site)


def test_array_plan_rows_must_match_their_flip():
    with pytest.raises(FlowError, match="flipped"):
        layout.array_plan(WIDTHS, 11.34, 3.78, KIT_W, 0.48, rows={0: (("imc_bias", "R0"),),
                                                               1: (("imc_bias", "R0"),)})
    with pytest.raises(FlowError, match="consecutive"):
        layout.array_plan(WIDTHS, 11.34, 3.78, KIT_W, 0.48, rows={0: (("imc_bias", "R0"),),
                                                               2: (("imc_bias", "R0"),)})


# the builder, on stand-in cells of a spec copy with 27 tracks

def test_array_build_stand_ins(tmp_path, spec_tracks):
    """27-track stand-in cells and a stand-in kit: the GDS holds the plan's
    instances (kit cells by their own names, instantiated, their shapes as
    in the kit's GDS), the kit row read from the kit's fill_1."""
    h = spec_tracks(27)
    assert h == pytest.approx(11.34)
    src = fake_sources(tmp_path / "cells", h)
    for row in (3.78, 2.268):
        kit = fake_kit(tmp_path / f"kit_{row}" / KIT_GDS_NAME, row=row)
        gds = layout.build_array(tmp_path / f"out_{row}", sources=src, kit_gds=kit)
        recs = array_records(gds)
        info = check_array(recs, 11340, round(row * 1000))
        assert_abutting_rows(info, 11340)
        assert sorted(recs) == sorted(plan_records(layout.array_plan(WIDTHS, h, row, KIT_W, 0.48)))
        lay, top = layout.gds_top(gds, layout.ARRAY)
        assert sorted(c.name for c in lay.each_cell()) == sorted(
            [layout.ARRAY, "imc_bias", "imc_sclbuf_x1", "sg13g2_buf_4", "sg13g2_fill_1"])
        for n in KIT_SIZES:
            marks = db.Region(lay.cell(n).begin_shapes_rec(lay.layer(*MARK)))
            assert marks.bbox() == db.Box(100, 100, 200, 300)
        assert top.shapes(lay.layer(*MARK)).is_empty()         # nothing flattened into the top


def test_array_build_real_kit(tmp_path, spec_tracks):
    """27-track stand-in cells among the kit's own cells, read in place under
    $PDK_ROOT: the kit's row (3.78 um, read from the kit) gives 3 kit rows a
    cell, and each kit cell in the array equals the kit's."""
    h = spec_tracks(27)
    gds = layout.build_array(tmp_path / "out", sources=fake_sources(tmp_path / "cells", h))
    info = check_array(array_records(gds), 11340, kit_row_of_kit())
    assert_abutting_rows(info, 11340)
    kit = db.Layout()
    kit.read(str(spec.kit_file(layout.kit_gds_rel())))
    lay, _ = layout.gds_top(gds, layout.ARRAY)
    for n in KIT_SIZES:
        for li in kit.layer_indexes():
            info_ = kit.get_info(li)
            a = db.Region(kit.cell(n).begin_shapes_rec(li))
            b = db.Region(lay.cell(n).begin_shapes_rec(lay.layer(info_)))
            assert (a ^ b).is_empty(), (n, str(info_))


@pytest.mark.parametrize("tracks, ok", [(27, True), (26, False), (28, False), (18, False), (24, False)])
def test_array_build_height_from_spec(tmp_path, spec_tracks, tracks, ok):
    """The template height decides: 27 tracks (3 kit rows) builds; 26 and 28
    (just past on each side), 18 (2 kit rows) and 24 (today's) fail, writing
    no array."""
    h = spec_tracks(tracks)
    src = fake_sources(tmp_path / "cells", h)
    kit = fake_kit(tmp_path / "kit" / KIT_GDS_NAME)
    if ok:
        assert layout.build_array(tmp_path / "out", sources=src, kit_gds=kit).is_file()
        return
    with pytest.raises(FlowError, match="not an odd whole number") as e:
        layout.build_array(tmp_path / "out", sources=src, kit_gds=kit)
    assert one_line(e.value)
    assert not (tmp_path / "out" / f"{layout.ARRAY}.gds").exists()


def unreadable(path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"this is no GDS\n" * 10)
    return path


def truncated(path: Path) -> Path:
    data = spec.kit_file(layout.kit_gds_rel()).read_bytes()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data[: len(data) // 3])
    return path


@pytest.mark.parametrize("make, match", [
    (lambda p: p, "kit GDS missing"),
    (unreadable, "kit GDS unreadable"),
    (truncated, "kit GDS unreadable"),
    (lambda p: fake_kit(p, drop=("sg13g2_buf_4",)), "kit cell sg13g2_buf_4 not in"),
    (lambda p: fake_kit(p, drop=("sg13g2_fill_1",)), "kit cell sg13g2_fill_1 not in"),
    (lambda p: fake_kit(p, boundary=False), "no cell boundary"),
    (lambda p: fake_kit(p, sizes={"sg13g2_buf_4": (3.84, 3.78 * 2), "sg13g2_fill_1": (0.48, 3.78)}),
     "not the kit row's"),
], ids=["missing", "garbage", "truncated", "no_buf_4", "no_fill_1", "no_boundary", "buf_4_two_rows"])
def test_array_bad_kit_gds(tmp_path, spec_tracks, make, match):
    """A kit GDS that is missing, unreadable, lacks a kit cell the array places,
    or whose cells are not one kit row: a one-line FlowError, and the array an
    earlier run left in the folder is removed."""
    h = spec_tracks(27)
    kit = make(tmp_path / "kit" / KIT_GDS_NAME)
    stale = tmp_path / "out" / f"{layout.ARRAY}.gds"      # an earlier run's array
    stale.parent.mkdir()
    stale.write_text("an earlier array\n")
    with pytest.raises(FlowError, match=match) as e:
        layout.build_array(tmp_path / "out", sources=fake_sources(tmp_path / "cells", h), kit_gds=kit)
    assert one_line(e.value)
    assert not stale.exists()


def test_array_kit_gds_missing_under_pdk_root(tmp_path, spec_tracks, monkeypatch):
    """The kit's GDS is read under $PDK_ROOT: a kit folder without it fails."""
    h = spec_tracks(27)
    root = tmp_path / "pdk"
    (root / spec.load()["library"]["kit"] / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(FlowError, match="kit file missing: .*sg13g2_stdcell.gds") as e:
        layout.build_array(tmp_path / "out", sources=fake_sources(tmp_path / "cells", h))
    assert one_line(e.value)


def test_array_library_cell_height(tmp_path, spec_tracks):
    """A library cell whose boundary is not the template's height fails."""
    h = spec_tracks(27)
    src = fake_sources(tmp_path / "cells", h)
    src["imc_bias"] = boundary_gds(tmp_path / "short" / "imc_bias.gds", {"imc_bias": (6.72, 10.08)})
    with pytest.raises(FlowError, match="not the template's"):
        layout.build_array(tmp_path / "out", sources=src, kit_gds=fake_kit(tmp_path / "kit" / KIT_GDS_NAME))


def test_array_missing_cell_gds(tmp_path):
    with pytest.raises(FlowError, match="GDS missing") as e:
        layout.build_array(tmp_path, sources={"imc_bias": tmp_path / "none.gds"})
    assert one_line(e.value)


# ---------------------------------------------------------------- views ---

def test_install_writes_lef_and_site(layout_cells, tmp_path, monkeypatch):
    monkeypatch.setattr(spec, "CELLS", tmp_path)
    for c, r in layout_cells.items():
        dst = layout.install(c)
        assert dst == tmp_path / c / f"{c}.lef"
        assert dst.read_bytes() == r.lef.read_bytes()
    site = (tmp_path / "imc_site.lef").read_text()
    t = spec.template()
    assert f"SITE {t['site']['name']}" in site
    assert f"SIZE {t['site']['width']:.3f} BY {spec.cell_height():.3f} ;" in site


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_regenerated(layout_cells, cell):
    """Section 8: the committed LEF equals the regenerated one."""
    committed = spec.cell_dir(cell) / f"{cell}.lef"
    assert committed.is_file(), f"{committed} missing: run make"
    assert committed.read_bytes() == layout_cells[cell].lef.read_bytes()
    assert (spec.CELLS / "imc_site.lef").read_text() == layout.site_lef_text()


def test_lef_reader_catches_missing_size(tmp_path, layout_cells):
    text = layout_cells["imc_bias"].lef.read_text()
    bad = tmp_path / "nosize.lef"
    bad.write_text("\n".join(l for l in text.splitlines() if "SIZE" not in l))
    with pytest.raises(FlowError, match="SIZE"):
        layout.read_lef(bad)


# ---------------------------------------------------------------- bad input ---

def test_unknown_cell_one_line_error(tmp_path):
    before = committed_state()
    with pytest.raises(FlowError, match="unknown cell") as e:
        layout.build("imc_nosuch", out_dir=tmp_path)
    assert one_line(e.value)
    assert committed_state() == before
    assert not any(tmp_path.iterdir())


def test_unbuilt_cell_one_line_error(tmp_path):
    with pytest.raises(FlowError, match="not built") as e:
        layout.build("imc_sclbuf_x4", out_dir=tmp_path)
    assert one_line(e.value)


def patched_templates(tmp_path: Path, patch: str) -> Path:
    d = tmp_path / "copy"
    shutil.copytree(REPO / "templates", d / "templates")
    patching.apply(patch, d)
    return d / "templates"


@pytest.mark.parametrize("patch, match", [
    ("layout_template_broken_command.patch", "magic exited"),
    ("layout_template_unknown_layer.patch", "Unrecognized layer"),
])
def test_template_that_makes_magic_fail(tmp_path, patch, match):
    """A copy of the templates with a deliberate bug: a one-line FlowError, no
    GDS or LEF written, nothing committed changed."""
    tdir = patched_templates(tmp_path, patch)
    before = committed_state()
    out = tmp_path / "out"
    with pytest.raises(FlowError, match=match) as e:
        layout.build("imc_sclbuf_x1", out_dir=out, templates=tdir)
    assert one_line(e.value)
    assert not (out / "imc_sclbuf_x1.gds").exists() and not (out / "imc_sclbuf_x1.lef").exists()
    assert committed_state() == before
    # the unpatched templates build in the same place
    r = layout.build("imc_sclbuf_x1", out_dir=out)
    assert r.gds.is_file()


def test_missing_template_folder(tmp_path):
    with pytest.raises(FlowError, match="template folder missing") as e:
        layout.build("imc_bias", out_dir=tmp_path / "out", templates=tmp_path / "none")
    assert one_line(e.value)


def test_missing_kit_path(tmp_path, monkeypatch):
    """PDK_ROOT pointing to an empty folder."""
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    before = committed_state()
    with pytest.raises(FlowError, match="kit path missing") as e:
        layout.build("imc_bias", out_dir=tmp_path / "out")
    assert one_line(e.value)
    assert committed_state() == before
    assert not (tmp_path / "out").exists()


def test_kit_name_nokit(tmp_path, monkeypatch):
    """The kit named `nokit` in a copy of the spec data."""
    data = (REPO / "spec" / "immuneclock.yaml").read_text()
    assert "kit: ihp-sg13g2" in data
    copy = tmp_path / "immuneclock.yaml"
    copy.write_text(data.replace("kit: ihp-sg13g2", "kit: nokit", 1))
    monkeypatch.setattr(spec, "SPEC_FILE", copy)
    spec.load.cache_clear()
    try:
        with pytest.raises(FlowError, match="nokit") as e:
            layout.build("imc_bias", out_dir=tmp_path / "out")
        assert one_line(e.value)
    finally:
        spec.load.cache_clear()


@pytest.mark.parametrize("old, new, match", [
    ("M2: {model: sg13_lv_nmos, w: 2.5,", "M2: {model: sg13_lv_nmos, w: 3.0,", "M1 and M2 must be equal"),
    ("height_tracks: 27", "height_tracks: 26", "three kit rows"),
    ("MT: {model: sg13_lv_nmos, w: 7.58, l: 0.50, nf: 2,", "MT: {model: sg13_lv_nmos, w: 10.6, l: 0.50, nf: 2,",
     "tail fingers run into the middle bar"),
])
def test_template_guards(tmp_path, monkeypatch, old, new, match):
    """A spec copy the sclbuf template cannot draw: the template's own check stops
    Magic with a one-line FlowError naming the reason."""
    data = (REPO / "spec" / "immuneclock.yaml").read_text()
    assert old in data
    copy = tmp_path / "immuneclock.yaml"
    copy.write_text(data.replace(old, new, 1))
    monkeypatch.setattr(spec, "SPEC_FILE", copy)
    spec.load.cache_clear()
    try:
        with pytest.raises(FlowError, match=match) as e:
            layout.build("imc_sclbuf_x1", out_dir=tmp_path / "out")
        assert one_line(e.value)
        assert not (tmp_path / "out" / "imc_sclbuf_x1.gds").exists()
    finally:
        spec.load.cache_clear()


