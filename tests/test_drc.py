"""DRC gate (immuneclock/drc.py): the kit's run_drc.py with --no_density gives
zero items on each cell and on the abutment array (immuneclock library
specification, section 8); a spacing cut below a rule is caught (section 9),
just past the limit; one damaged cell of the array fails while the others
pass; the kit's cells as the array places them pass; the array's gate fails
when the array cannot be built from the kit's GDS; a missing GDS and a missing, empty, truncated or unparsable report fail,
never read as zero. Damaged copies are written under tmp_path."""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from conftest_layout import (add_shapes, array_records, exact_spacings, fake_kit, fake_sources,
                             longest_exact_pair, sliver_for)
from immuneclock import drc, flow, layout, spec
from immuneclock.spec import FlowError

SUBJECTS = spec.built_cells() + [layout.ARRAY]


# ---------------------------------------------------------------- real runs ---

@pytest.mark.parametrize("subject", SUBJECTS)
def test_zero_errors(request, subject):
    """Each cell, and the array (which needs cells whose height is an odd
    number of kit rows)."""
    fixture = "drc_array" if subject == layout.ARRAY else "drc_real"
    got = request.getfixturevalue(fixture)
    v, rep = got if subject == layout.ARRAY else got[subject]
    print(v.line(), v.figures)
    assert v.ok, v.detail
    assert v.figures == {}
    assert drc.parse_lyrdb(rep, subject) == {}


def test_report_is_complete(drc_real):
    """The clean report lists the deck's rule categories (several hundred)."""
    import xml.etree.ElementTree as ET
    _, rep = drc_real["imc_sclbuf_x1"]
    root = ET.parse(rep).getroot()
    names = {c.findtext("name") for c in root.find("categories").iter("category")}
    assert len(names) >= drc.MIN_CATEGORIES
    assert {"M1.b", "M2.b", "NW.b1", "Act.b", "Gat.b", "Cnt.b", "pSD.c1"} <= names


# ------------------------------------------------------- spacing just past ---

def test_metal1_spacing_5nm_under_rule(drc_real, layout_cells, tmp_path):
    """The longest Metal1 spacing of imc_sclbuf_x1 that sits exactly at M1.b
    (0.18): the real cell passes with it (test_zero_errors); a copy with one
    side moved 5 nm closer fails with M1.b at that spot and nothing else."""
    cell = "imc_sclbuf_x1"
    gds = layout_cells[cell].gds
    ep = longest_exact_pair(gds, cell)
    assert ep.distance() == 180
    assert drc_real[cell][0].ok                       # the same shapes, at the rule
    sliver = sliver_for(ep, 5)
    bad = add_shapes(gds, tmp_path / f"{cell}.gds", cell, [sliver])
    pairs, n_under, _ = exact_spacings(bad, cell)
    assert n_under >= 1                               # KLayout sees 0.175 in the copy
    v = drc.run(bad, cell, tmp_path / "drc")
    print(v.line(), v.figures)
    assert not v.ok
    assert set(v.figures) == {"M1.b"}, v.figures
    spot = sliver.enlarged(200, 200)
    for cat, (x0, y0, x1, y1) in drc.markers(drc.report_path(bad, cell, tmp_path / "drc")):
        assert spot.contains(db.Point(round(x0 * 1000), round(y0 * 1000))), (cat, x0, y0)


def test_array_one_cell_damaged(drc_real, drc_array, layout_cells, layout_array, tmp_path):
    """The array with the 5 nm cut placed in one instance (row 0, the upright
    imc_sclbuf_x1 that abuts imc_bias) fails with markers only inside that
    instance; each cell and the undamaged array pass (test_zero_errors)."""
    cell = "imc_sclbuf_x1"
    assert drc_array[0].ok, drc_array[0].detail
    sliver = sliver_for(longest_exact_pair(layout_cells[cell].gds, cell), 5)
    lay, top = layout.gds_top(Path(layout_array), layout.ARRAY)
    li = lay.layer(*layout.PR_BOUNDARY)
    boxes = [(inst, lay.cell(inst.cell_index).name, inst.bbox_per_layer(li)) for inst in top.each_inst()]
    bias = [b for _, n, b in boxes if n == "imc_bias"]
    target = [(inst, b) for inst, n, b in boxes if n == cell and inst.trans.angle == 0
              and not inst.trans.is_mirror() and b.bottom == 0 and any(o.right == b.left for o in bias)]
    assert len(target) == 1
    inst, tbox = target[0]
    others = [b for i, _, b in boxes if i != inst]
    assert len(others) == len(boxes) - 1
    top.shapes(lay.layer(*layout.METAL1)).insert(sliver.transformed(inst.trans))
    bad = tmp_path / "imc_array.gds"
    lay.write(str(bad))
    v = drc.run(bad, layout.ARRAY, tmp_path / "drc")
    print(v.line(), v.figures)
    assert not v.ok and set(v.figures) == {"M1.b"}
    marks = drc.markers(drc.report_path(bad, layout.ARRAY, tmp_path / "drc"))
    assert marks
    for cat, (x0, y0, x1, y1) in marks:
        p = db.Point(round((x0 + x1) * 500), round((y0 + y1) * 500))
        assert tbox.contains(p), (cat, x0, y0, x1, y1)
        assert not any(b.enlarged(-1, -1).contains(p) for b in others)


def test_array_kit_cells_clean(tmp_path, spec_tracks):
    """The kit's own cells as the array places them (upright and flipped rows,
    the side columns, the rows below and above), around 27-track stand-ins
    that hold only a boundary: the kit's DRC reports zero items. What the
    array adds to the library cells' own DRC is where they meet these."""
    h = spec_tracks(27)
    gds = layout.build_array(tmp_path / "out", sources=fake_sources(tmp_path / "cells", h))
    recs = array_records(gds)
    assert sum(r.kit for r in recs) > 100 and {r.orient for r in recs if r.kit} == {"R0", "MX"}
    v = drc.run(gds, layout.ARRAY, tmp_path / "drc")
    print(v.line(), v.figures)
    assert v.ok, v.detail
    assert drc.parse_lyrdb(drc.report_path(gds, layout.ARRAY, tmp_path / "drc"), layout.ARRAY) == {}


def _kit_missing(root: Path) -> None:
    pass


def _kit_garbage(root: Path) -> None:
    p = root / layout.kit_gds_rel()
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_bytes(b"no GDS here\n" * 20)


def _kit_without_buf_4(root: Path) -> None:
    fake_kit(root / layout.kit_gds_rel(), drop=("sg13g2_buf_4",))


@pytest.mark.parametrize("make, match", [
    (_kit_missing, "kit file missing"),
    (_kit_garbage, "kit GDS unreadable"),
    (_kit_without_buf_4, "kit cell sg13g2_buf_4 not in"),
], ids=["missing", "unreadable", "no_buf_4"])
def test_array_gate_fails_on_bad_kit_gds(tmp_path, spec_tracks, monkeypatch, make, match):
    """The flow's array task and the array's DRC gate (verdict drc imc_array)
    with the kit's GDS under $PDK_ROOT missing, unreadable or without
    sg13g2_buf_4: the array is not built, the gate and the array's rebuild
    verdict fail with the reason; the DRC does not run. The cells' layouts are
    27-track stand-ins; build/ is a tmp folder."""
    h = spec_tracks(27)
    src = fake_sources(tmp_path / "cells", h)
    root = tmp_path / "pdk"
    kit = root / spec.load()["library"]["kit"]
    (kit / "libs.tech").mkdir(parents=True)
    make(kit)
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setattr(spec, "BUILD", tmp_path / "build")
    cells = spec.built_cells()
    stubs = [flow.Task(f"layout:{c}", lambda r, c=c: type("R", (), {"gds": src[c]})()) for c in cells]
    regen = [t for t in flow.regen_tasks(cells, with_views=False) if t.name == f"layout:{layout.ARRAY}"]
    gates, keys = flow.gate_tasks(cells, [], tmp_path / "gates")
    gate = [t for t in gates if t.name == f"drc:{layout.ARRAY}"]
    assert len(regen) == 1 and len(gate) == 1
    assert set(regen[0].deps) == {f"layout:{c}" for c in cells}
    called = []
    monkeypatch.setattr(drc, "run", lambda *a, **k: called.append(a))
    results = flow.run_tasks(stubs + regen + gate, jobs=1)
    assert not called
    [v] = flow.collect({gate[0].name: keys[gate[0].name]}, results)
    assert (v.gate, v.subject, v.ok) == ("drc", layout.ARRAY, False)
    assert match in v.detail, v.detail
    rebuild = [x for x in flow.rebuild_verdicts([], results) if x.subject == layout.ARRAY]
    assert len(rebuild) == 1 and not rebuild[0].ok and match in rebuild[0].detail, rebuild
    assert not list((tmp_path / "build").rglob("*.gds"))


# ---------------------------------------------------------------- bad input ---

def test_missing_gds(tmp_path):
    v = drc.run(tmp_path / "none.gds", "imc_bias", tmp_path / "drc")
    assert not v.ok and "GDS missing" in v.detail


def test_missing_kit(tmp_path, monkeypatch, layout_cells):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    v = drc.run(layout_cells["imc_bias"].gds, "imc_bias", tmp_path / "drc")
    assert not v.ok and "kit path missing" in v.detail


def test_wrong_topcell_fails(drc_real, tmp_path):
    """A report for another top cell is not this cell's verdict."""
    _, rep = drc_real["imc_bias"]
    with pytest.raises(FlowError, match="top cell"):
        drc.parse_lyrdb(rep, "imc_sclbuf_x1")


KEEP_CATEGORIES = 120


def trimmed(text: str, keep: int = KEEP_CATEGORIES) -> str:
    """The report with its first `keep` rule categories (and M1.b, M2.b), their
    descriptions dropped: a small copy that still parses as complete."""
    import xml.etree.ElementTree as ET
    root = ET.fromstring(text)
    cats = root.find("categories")
    for i, c in enumerate(list(cats)):
        c.find("description").text = None
        if i >= keep and c.findtext("name") not in ("M1.b", "M2.b"):
            cats.remove(c)
    return ET.tostring(root, encoding="unicode")


def no_categories(text: str) -> str:
    import xml.etree.ElementTree as ET
    root = ET.fromstring(text)
    for c in list(root.find("categories")):
        root.find("categories").remove(c)
    return ET.tostring(root, encoding="unicode")


def damaged_report(drc_real, tmp_path: Path, name: str, text_fn) -> Path:
    """A trimmed copy of the real clean report of imc_sclbuf_x1, damaged by
    text_fn, written to <tmp_path>/<name>.lyrdb."""
    _, rep = drc_real["imc_sclbuf_x1"]
    out = tmp_path / f"{name}.lyrdb"
    out.write_text(text_fn(trimmed(rep.read_text())))
    return out


def test_trimmed_report_still_clean(drc_real, tmp_path):
    """The base of the damaged copies parses as a complete clean report."""
    rep = damaged_report(drc_real, tmp_path, "drc_clean_trimmed", lambda t: t)
    assert drc.parse_lyrdb(rep, "imc_sclbuf_x1") == {}


ITEM = """  <item>
   <tags />
   <category>{cat}</category>
   <cell>imc_sclbuf_x1</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment />
   <image />
   <values>
    <value>{value}</value>
   </values>
  </item>
"""


def with_items(text: str, items: list[tuple[str, str]]) -> str:
    body = "".join(ITEM.format(cat=c, value=v) for c, v in items)
    if "<items />" in text:
        return text.replace("<items />", "<items>\n" + body + " </items>")
    return text.replace("</items>", body + " </items>")


def test_counts_per_category(drc_real, tmp_path):
    rep = damaged_report(drc_real, tmp_path, "drc_three_items", lambda t: with_items(t, [
        ("'M1.b'", "edge-pair: (1,1;2,1)|(2,1.17;1,1.17)"),
        ("'M2.b'", "edge-pair: (1,3;2,3)|(2,3.2;1,3.2)"),
        ("'M1.b'", "polygon: (0,0;0,1;1,1;1,0)"),
    ]))
    assert drc.parse_lyrdb(rep, "imc_sclbuf_x1") == {"M1.b": 2, "M2.b": 1}


@pytest.mark.parametrize("name, damage, match", [
    ("drc_truncated", lambda t: t[: len(t) // 2], "unparsable"),
    ("drc_empty", lambda t: "", "empty"),
    ("drc_item_unknown_category", lambda t: with_items(t, [("'NO.such'", "polygon: (0,0;0,1;1,1;1,0)")]),
     "unknown category"),
    ("drc_item_garbled_marker", lambda t: with_items(t, [("'M1.b'", "polygonz (0,0;0,1")]), "no readable marker"),
    ("drc_item_unknown_cell", lambda t: with_items(t, [("'M1.b'", "polygon: (0,0;0,1;1,1;1,0)")]).replace(
        "<cell>imc_sclbuf_x1</cell>\n   <visited>", "<cell>imc_nosuch</cell>\n   <visited>"), "unknown cell"),
    ("drc_no_categories", no_categories, "categories"),
    ("drc_too_few_categories", lambda t: trimmed(t, 10), "rule categories"),
])
def test_damaged_report_fails(drc_real, tmp_path, name, damage, match):
    rep = damaged_report(drc_real, tmp_path, name, damage)
    with pytest.raises(FlowError, match=match):
        drc.parse_lyrdb(rep, "imc_sclbuf_x1")


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        drc.parse_lyrdb(tmp_path / "none.lyrdb")


def fake_run(report_from: Path | None, rc: int):
    """A stand-in for tools.run that runs nothing: it may put a copy of a report
    where run_drc.py writes it, and returns the given exit code."""
    import subprocess

    def run(cmd, cwd, log=None, env=None, check=True, stdin_devnull=True):
        path = Path([a for a in cmd if a.startswith("--path=")][0][len("--path="):])
        top = [a for a in cmd if a.startswith("--topcell=")][0][len("--topcell="):]
        rd = Path([a for a in cmd if a.startswith("--run_dir=")][0][len("--run_dir="):])
        if report_from is not None:
            shutil.copy(report_from, drc.report_path(path, top, rd))
        return subprocess.CompletedProcess(cmd, rc, "", "")
    return run


def test_stale_report_not_read(drc_real, layout_cells, tmp_path, monkeypatch):
    """A clean report left in the run folder from an earlier run is removed first:
    a run that writes no report fails."""
    _, rep = drc_real["imc_bias"]
    gds = layout_cells["imc_bias"].gds
    run_dir = tmp_path / "drc"
    run_dir.mkdir()
    shutil.copy(rep, drc.report_path(gds, "imc_bias", run_dir))
    monkeypatch.setattr(drc.tools, "run", fake_run(None, 0))
    v = drc.run(gds, "imc_bias", run_dir)
    assert not v.ok and "missing" in v.detail


@pytest.mark.parametrize("items, rc", [(False, 1), (True, 0)])
def test_exit_code_must_agree_with_report(drc_real, layout_cells, tmp_path, monkeypatch, items, rc):
    """Exit 1 with a clean report, or exit 0 with items in the report, fails."""
    _, rep = drc_real["imc_bias"]
    src = tmp_path / "src.lyrdb"
    text = rep.read_text()
    if items:
        text = with_items(text, [("'M1.b'", "polygon: (0,0;0,1;1,1;1,0)")]).replace(
            "<cell>imc_sclbuf_x1</cell>", "<cell>imc_bias</cell>")
    src.write_text(text)
    monkeypatch.setattr(drc.tools, "run", fake_run(src, rc))
    v = drc.run(layout_cells["imc_bias"].gds, "imc_bias", tmp_path / "drc")
    assert not v.ok and "exited" in v.detail, v.detail
