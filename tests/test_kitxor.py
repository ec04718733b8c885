"""Kit-copy gate (immuneclock library specification, section 4: "No kit cell
is copied or renamed; a KLayout XOR of Activ, GatPoly and Metal1 finds no cell
equal to a kit cell"). Copies of kit cells are made in tmp folders only."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

import patching
from conftest_hardening import copy_kit_cell, draw_scl
from immuneclock import kitlayers, kitxor, spec

KIT_CELL = "sg13g2_buf_4"
LIB_NAME = "imc_sclbuf_x1"


# -------------------------------------------------------------- layer table ---

def _lvs_deck_layers() -> dict[str, tuple[int, int]]:
    """Layer numbers as the kit's KLayout LVS deck reads them (a second source)."""
    deck = spec.kit_root() / "libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs"
    text = deck.read_text()
    out = {}
    for name, fn, a, b in re.findall(r"^(\w+)\s*=\s*(get_polygons|labels)\((\d+),\s*(\d+)\)", text, re.M):
        out[name] = (int(a), int(b))
    return out


@pytest.mark.parametrize("lyp_name, deck_name", [
    ("Activ.drawing", "activ_drw"), ("GatPoly.drawing", "gatpoly_drw"),
    ("Metal1.drawing", "metal1_drw"), ("Cont.drawing", "cont_drw"),
    ("Via1.drawing", "via1_drw"), ("Metal2.drawing", "metal2_drw"),
    ("Via2.drawing", "via2_drw"), ("Metal3.drawing", "metal3_drw"),
    ("pSD.drawing", "psd_drw"), ("NWell.drawing", "nwell_drw"),
    ("Metal1.text", "metal1_text"), ("Metal2.text", "metal2_text"), ("Metal3.text", "metal3_text"),
])
def test_layer_table_agrees_with_kit_lvs_deck(lyp_name, deck_name):
    deck = _lvs_deck_layers()
    assert deck_name in deck, deck_name
    assert kitlayers.layer(lyp_name) == deck[deck_name]


def test_unknown_layer_name_fails():
    with pytest.raises(spec.FlowError):
        kitlayers.layer("NoSuchLayer.drawing")


def test_layer_table_missing_fails(tmp_path, monkeypatch):
    """A kit whose KLayout technology folder holds no technology file."""
    kit = tmp_path / "root" / "ihp-sg13g2"
    (kit / "libs.tech" / "klayout" / "tech").mkdir(parents=True)
    (kit / "libs.ref" / "sg13g2_stdcell").mkdir(parents=True)
    (kit / "libs.ref" / "sg13g2_stdcell" / "gds").symlink_to(
        spec.kit_root() / kitxor.KIT_GDS_DIR)
    gds = draw_scl(tmp_path / "a.gds")["gds"]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "root"))
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok and "technology file missing" in v.detail


# ------------------------------------------------------------ kit copies fail ---

def test_kit_has_its_cells():
    cells = kitxor.kit_cells()
    assert len(cells) >= 80
    assert KIT_CELL in {c.name for c in cells}


def test_kit_cell_copied_under_library_name_fails(tmp_path):
    gds = copy_kit_cell(tmp_path / "copy.gds", KIT_CELL, LIB_NAME)
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok
    assert f"{LIB_NAME}=={KIT_CELL}" in v.detail
    assert v.figures["xors"] >= 1


@pytest.mark.parametrize("rot", range(4))
@pytest.mark.parametrize("mirror", [False, True])
def test_kit_cell_copied_in_each_orientation_fails(tmp_path, rot, mirror):
    gds = copy_kit_cell(tmp_path / "o.gds", "sg13g2_dfrbp_1", LIB_NAME,
                        trans=db.Trans(rot, mirror, 1230, -4560))
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok and "sg13g2_dfrbp_1" in v.detail


def test_kit_cell_copied_in_another_database_unit_fails(tmp_path):
    gds = copy_kit_cell(tmp_path / "u.gds", KIT_CELL, LIB_NAME, dbu=0.0005)
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok and f"{LIB_NAME}=={KIT_CELL}" in v.detail


def test_kit_cell_copied_without_boundary_fails(tmp_path):
    gds = copy_kit_cell(tmp_path / "nb.gds", KIT_CELL, LIB_NAME, keep_boundary=False)
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok and "geometry alignment" in v.detail


def test_kit_cell_as_subcell_fails(tmp_path):
    """A library cell that places a renamed kit cell beside its own shapes."""
    gds = copy_kit_cell(tmp_path / "sub.gds", KIT_CELL, "imc_inner")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.create_cell(LIB_NAME)
    top.insert(db.CellInstArray(ly.cell("imc_inner").cell_index(), db.Trans(db.Vector(5000, 0))))
    top.shapes(ly.layer(*kitlayers.layer("Metal1.drawing"))).insert(db.Box(0, 0, 1000, 300))
    ly.write(str(gds))
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok and "imc_inner==sg13g2_buf_4" in v.detail


def test_cell_with_kit_name_fails(tmp_path):
    """Library geometry of its own, but a cell carrying a kit cell's name."""
    exp = draw_scl(tmp_path / "n.gds", cell=KIT_CELL)
    v = kitxor.check(exp["gds"], [KIT_CELL])
    assert not v.ok and "named like a kit cell" in v.detail


def test_near_copy_differs_and_passes(tmp_path):
    """A kit cell with one Metal1 polygon grown by 5 nm is not equal: the XOR
    decides, not the names or sizes."""
    gds = copy_kit_cell(tmp_path / "near.gds", KIT_CELL, LIB_NAME)
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.layer(*kitlayers.layer("Metal1.drawing"))
    c = ly.cell(LIB_NAME)
    polys = list(db.Region(c.shapes(li)).each())
    grown = db.Region(polys[0]).sized(5)
    c.shapes(li).clear()
    c.shapes(li).insert(grown + db.Region(polys[1:]))
    _write(ly, gds)
    v = kitxor.check(gds, [LIB_NAME])
    assert v.ok, v.detail


def test_own_cell_passes(tmp_path):
    exp = draw_scl(tmp_path / "own.gds")
    v = kitxor.check(exp["gds"], [LIB_NAME])
    assert v.ok, v.detail
    assert v.figures["kit_cells"] >= 80 and v.figures["cells_checked"] == 1


def test_one_of_two_cells_copied_fails(tmp_path):
    """Two library cells in one GDS, one of them a kit copy: fails on that one."""
    ly = db.Layout()
    ly.read(str(copy_kit_cell(tmp_path / "two.gds", KIT_CELL, "imc_bias")))
    ly.read(str(draw_scl(tmp_path / "own.gds")["gds"]))
    v = kitxor.check(_write(ly, tmp_path / "both.gds"), ["imc_bias", LIB_NAME])
    assert not v.ok and "imc_bias==sg13g2_buf_4" in v.detail and f"{LIB_NAME}==" not in v.detail


def _write(ly: db.Layout, path):
    ly.write(str(path))
    return path


# ------------------------------------------------- the least XOR, both orders ---

def _asymmetric_geom(name: str) -> kitxor.CellGeom:
    """Made-up geometry with no symmetry (an L of unequal arms on the first layer,
    a box off its diagonal on the second, nothing on the third), no boundary."""
    l_shape = db.Region(db.Box(0, 0, 3000, 400)) + db.Region(db.Box(0, 400, 400, 1600))
    return kitxor.CellGeom(name, [l_shape.merged(), db.Region(db.Box(1200, 800, 1700, 1200)),
                                  db.Region()], None)


def _moved_near_copy(lib: kitxor.CellGeom, t: db.Trans, name: str) -> kitxor.CellGeom:
    """`lib` in orientation t, moved, with a 100 x 100 dbu box added on its third
    layer (Metal1) at the centre of its bounding box: not equal, XOR area 10000
    dbu^2 when aligned."""
    move = db.Trans(db.Vector(7000, -3000))
    regs = [r.transformed(t).transformed(move) for r in lib.regions]
    box = db.Box()
    for r in regs:
        box += r.bbox()
    c = box.center()
    regs[2] = regs[2] + db.Region(db.Box(c.x - 50, c.y - 50, c.x + 50, c.y + 50))
    return kitxor.CellGeom(name, [r.merged() for r in regs], None)


@pytest.mark.parametrize("at", ["first", "last"])
def test_compare_least_xor_both_orders(at):
    """The XOR area reported is the least over the orientations and alignments:
    the near copy lies in the first orientation compared or in the last."""
    lib = _asymmetric_geom("lib")
    t = kitxor.ORIENTATIONS[0] if at == "first" else kitxor.ORIENTATIONS[-1]
    area, where, equal = kitxor.compare(lib, _moved_near_copy(lib, t, "kit"))
    assert not equal
    assert area == 100 * 100, (area, where)
    assert str(t) in where


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_check_reports_the_nearest_kit_cell_both_orders(tmp_path, monkeypatch, order):
    """The gate's least XOR per library cell is the kit cell nearest to it: a
    near copy of the cell (100 x 100 dbu added) and a far one (a single box),
    given in either order."""
    exp = draw_scl(tmp_path / "own.gds")
    ly = kitxor._read(exp["gds"])
    nums = [kitlayers.layer(n) for n in kitxor.XOR_LAYERS]
    g = kitxor._geom(ly, ly.cell(LIB_NAME), kitxor._layer_indexes(ly, nums), None)
    near = _moved_near_copy(g, kitxor.ORIENTATIONS[0], "kit_near")
    far = kitxor.CellGeom("kit_far", [db.Region(db.Box(0, 0, 500, 500)), db.Region(), db.Region()], None)
    cells = [near, far] if order == "near_first" else [far, near]
    monkeypatch.setattr(kitxor, "kit_cells", lambda kit=None: cells)
    v = kitxor.check(exp["gds"], [LIB_NAME])
    assert v.ok, v.detail
    n = v.figures["nearest"][LIB_NAME]
    assert n["kit_cell"] == "kit_near" and n["xor_area_um2"] == pytest.approx(0.01), n


def test_patched_least_xor_caught(tmp_path):
    """tests/patches/kitxor_compare_greatest.patch (compare keeps the greatest
    XOR area) makes both cases of the least-XOR test fail on a copy of the code."""
    rc, tail, out = patching.run_patched(tmp_path, "kitxor_compare_greatest.patch", ["test_kitxor.py"],
                                         "compare_least_xor_both_orders", plugins=("conftest_hardening",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


def test_patched_nearest_kit_cell_caught(tmp_path):
    """tests/patches/kitxor_nearest_greatest.patch (the gate keeps the kit cell of
    the greatest XOR area) makes both cases of the nearest-cell test fail."""
    rc, tail, out = patching.run_patched(tmp_path, "kitxor_nearest_greatest.patch", ["test_kitxor.py"],
                                         "check_reports_the_nearest_kit_cell_both_orders",
                                         plugins=("conftest_hardening",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


# ------------------------------------------------------------- missing input ---

def test_missing_gds_fails(tmp_path):
    v = kitxor.check(tmp_path / "absent.gds", [LIB_NAME])
    assert not v.ok and "GDS missing" in v.detail


def test_garbled_gds_fails(tmp_path):
    p = tmp_path / "garbled.gds"
    p.write_bytes(b"garbage" * 20)
    assert not kitxor.check(p, [LIB_NAME]).ok


def test_missing_cell_fails(tmp_path):
    exp = draw_scl(tmp_path / "a.gds")
    v = kitxor.check(exp["gds"], ["imc_bias"])
    assert not v.ok and "not in" in v.detail


def test_no_cells_named_fails(tmp_path):
    exp = draw_scl(tmp_path / "a.gds")
    assert not kitxor.check(exp["gds"], []).ok


def test_empty_cell_fails(tmp_path):
    ly = db.Layout()
    ly.create_cell(LIB_NAME)
    p = _write(ly, tmp_path / "empty.gds")
    v = kitxor.check(p, [LIB_NAME])
    assert not v.ok and "nothing to compare" in v.detail


def test_missing_kit_with_good_gds_fails(tmp_path, monkeypatch):
    gds = draw_scl(tmp_path / "a.gds")["gds"]
    assert kitxor.check(gds, [LIB_NAME]).ok
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok and "kit path missing" in v.detail


def test_kit_without_stdcell_folder_fails(tmp_path, kit_without_stdcells):
    gds = tmp_path / "a.gds"
    # the layer table is still there (libs.tech), the standard cells are not
    ly = db.Layout()
    c = ly.create_cell(LIB_NAME)
    c.shapes(ly.layer(*kitlayers.layer("Metal1.drawing"))).insert(db.Box(0, 0, 100, 100))
    _write(ly, gds)
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok and "standard-cell GDS folder missing" in v.detail


def test_empty_stdcell_folder_fails(tmp_path, kit_without_stdcells):
    (kit_without_stdcells / kitxor.KIT_GDS_DIR).mkdir(parents=True)
    gds = tmp_path / "a.gds"
    ly = db.Layout()
    c = ly.create_cell(LIB_NAME)
    c.shapes(ly.layer(*kitlayers.layer("Metal1.drawing"))).insert(db.Box(0, 0, 100, 100))
    _write(ly, gds)
    v = kitxor.check(gds, [LIB_NAME])
    assert not v.ok and "no GDS" in v.detail


# ---------------------------------------------------------------- real cells ---

@pytest.mark.parametrize("cell", spec.built_cells())
def test_real_cell_is_no_kit_copy(layout_gds, cell):
    v = kitxor.check(layout_gds(cell), [cell])
    print(v.line(), v.figures)
    assert v.ok, v.detail
