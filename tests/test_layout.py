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
    gds = spec.kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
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
    assert layout.psd_edge_bands() == [(lo, hi), (2 * kr["height"] + lo, 2 * kr["height"] + hi)]


def _with_psd(r, cell, tmp_path, box):
    lay, top = layout.gds_top(r.gds, cell)
    top.shapes(lay.layer(*layout.PSD)).insert(box)
    gds = tmp_path / f"{cell}.gds"
    lay.write(str(gds))
    return gds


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
    lay, top = layout.gds_top(r.gds, cell)
    lo, hi = layout.psd_edge_bands()[1]
    li = lay.layer(*layout.PSD)
    cut = db.Region(db.Box(0, round((lo + hi) / 2 * 1000), 5, round(hi * 1000)))
    keep = layout._region(lay, top, layout.PSD) - cut
    top.shapes(li).clear()
    top.shapes(li).insert(keep)
    gds = tmp_path / f"{cell}.gds"
    lay.write(str(gds))
    with pytest.raises(FlowError, match="pSD"):
        layout.check_outputs(cell, gds, r.lef, r.out_dir / f"{cell}.mag")


def test_check_outputs_catches_missing_gate(layout_cells, tmp_path):
    """A GDS copy with one gate finger of the tail cut away fails the device count."""
    cell = "imc_sclbuf_x1"
    r = layout_cells[cell]
    lay, top = layout.gds_top(r.gds, cell)
    li = lay.layer(*layout.GATPOLY)
    gates = (layout._region(lay, top, layout.ACTIV) & layout._region(lay, top, layout.GATPOLY)).merged()
    g = sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))[0]
    poly = layout._region(lay, top, layout.GATPOLY) - db.Region(g.bbox())
    top.shapes(li).clear()
    top.shapes(li).insert(poly)
    gds = tmp_path / f"{cell}.gds"
    lay.write(str(gds))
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

def test_array_abutment(layout_cells, layout_array):
    """Nine instances in three rows, boxes abutting without gap or overlap, the
    middle row upright, the row above and the row below flipped to share its
    VDD and VSS rails, both mirror orientations present."""
    lay, top = layout.gds_top(Path(layout_array), layout.ARRAY)
    w = {c: round(r.figures["width"] * 1000) for c, r in layout_cells.items()}
    h = round(spec.cell_height() * 1000)
    boxes, orients = [], set()
    for inst in top.each_inst():
        name = lay.cell(inst.cell_index).name
        box = inst.bbox_per_layer(lay.layer(189, 4))
        assert box.width() == w[name] and box.height() == h
        boxes.append(box)
        orients.add((inst.trans.angle, inst.trans.is_mirror()))   # angle in 90 degree steps
    assert len(boxes) == 9
    total = db.Region()
    for b in boxes:
        assert (total & db.Region(b)).is_empty(), "instances overlap"
        total += db.Region(b)
    assert total.merged().count() == 1
    bb = total.bbox()
    assert (bb.bottom, bb.top) == (-h, 2 * h)
    assert total.merged().area() == bb.area(), "gap between instances"
    assert orients == {(0, False), (2, True), (0, True), (2, False)}


def test_array_plan_rows():
    plan = layout.array_plan({"imc_bias": 6.72, "imc_sclbuf_x1": 9.12}, 10.08)
    rows = {}
    for name, orient, x, y in plan:
        rows.setdefault(y, []).append((x, name, orient))
    assert sorted(rows) == [-10.08, 0.0, 10.08]
    for y, items in rows.items():
        flipped = y != 0.0
        assert all((o in ("MX", "R180")) == flipped for _, _, o in items)
        assert sorted(n for _, n, _ in items) == ["imc_bias", "imc_sclbuf_x1", "imc_sclbuf_x1"]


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


def test_widest_finger_both_orders():
    """The template's PMOS row is the widest load finger, whatever the order."""
    a = {"model": "sg13_lv_pmos", "w": 0.75, "nf": 1}
    b = {"model": "sg13_lv_pmos", "w": 1.0, "nf": 2}      # 0.5 a finger
    n = {"model": "sg13_lv_nmos", "w": 16.0, "nf": 2}     # not a load
    assert layout.widest_pmos_finger([a, b, n]) == 0.75
    assert layout.widest_pmos_finger([n, b, a]) == 0.75
    with pytest.raises(FlowError):
        layout.widest_pmos_finger([n])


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
    ("M2: {model: sg13_lv_nmos, w: 4.0,", "M2: {model: sg13_lv_nmos, w: 6.0,", "M1 and M2 must be equal"),
    ("height_tracks: 24", "height_tracks: 20", "does not fit"),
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


def test_patched_widest_finger_caught(tmp_path):
    """The deliberate bug tests/patches/layout_widest_finger_swapped.patch, applied
    to a copy of the code, makes test_widest_finger_both_orders fail."""
    rc, tail, out = patching.run_patched(tmp_path, "layout_widest_finger_swapped.patch",
                                         ["test_layout.py"], "widest_finger_both_orders",
                                         plugins=("conftest_layout",))
    assert rc == 1 and "1 failed" in tail and "error" not in tail, out[-2000:]


