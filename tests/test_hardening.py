"""Hardening gate (immuneclock library specification, section 3; section 9:
"Complementary drains moved just inside the library's spacing rule: the
hardening check fails"). Rules from the spec data's template.hardening."""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from conftest_hardening import (Drawing, draw_contacted_rings, draw_scl, draw_two_rings,
                                farthest_in_hole)
import patching
from immuneclock import hardening, kitlayers, spec

REPO = Path(__file__).resolve().parent.parent
RULES = spec.template()["hardening"]
SPACING = RULES["min_complementary_drain_spacing"]
RING = RULES["ring_width"]
TIE = RULES["max_tie_distance"]
NM = 0.001
CELL = "imc_sclbuf_x1"           # a cell with complementary drains in the spec data
PAIR = spec.cell(CELL)["complementary_drains"]


def test_rules_in_spec_data():
    assert set(hardening.RULE_KEYS) <= set(RULES)
    assert PAIR == ["outp", "outn"]


# ------------------------------------------------------------ generated GDS ---

def test_generated_cell_figures(tmp_path):
    exp = draw_scl(tmp_path / "a.gds", nmos_gap=1.5, pmos_gap=2.0, ptap_w=0.40, ntap_w=0.44)
    f = hardening.measure(CELL, exp["gds"])
    assert f["spacing"] == pytest.approx(1.5, abs=1e-9)
    assert f["ring_width"] == pytest.approx(0.40, abs=1e-9)
    assert f["ring_width_ptap"] == pytest.approx(0.40, abs=1e-9)
    assert f["ring_width_ntap"] == pytest.approx(0.44, abs=1e-9)
    assert f["tie_distance"] == pytest.approx(exp["tie_distance"], abs=NM)
    assert f["rings"] == {"ptap": 1, "ntap": 1}
    assert f["devices"] == 4
    assert hardening.check(CELL, exp["gds"]).ok


@pytest.mark.parametrize("delta, ok", [(-5 * NM, False), (0.0, True), (5 * NM, True)])
def test_outn_drains_moved_around_spacing_rule(tmp_path, delta, ok):
    """The outn transistor and its drain stack moved so that the NMOS
    complementary drains are `delta` off the rule (PMOS drains well apart)."""
    exp = draw_scl(tmp_path / "m.gds", nmos_gap=SPACING + delta, pmos_gap=SPACING + 1.0)
    v = hardening.check(CELL, exp["gds"])
    assert v.figures["spacing"] == pytest.approx(SPACING + delta, abs=1e-9)
    assert v.ok is ok, v.detail
    if not ok:
        assert "complementary drain spacing" in v.detail


def test_pmos_drains_inside_rule_fail_alone(tmp_path):
    """One pair of complementary drains (PMOS) inside the rule, the other pair
    (NMOS) well outside: fails."""
    exp = draw_scl(tmp_path / "p.gds", nmos_gap=SPACING + 1.0, pmos_gap=SPACING - 5 * NM)
    v = hardening.check(CELL, exp["gds"])
    assert not v.ok and "complementary drain spacing" in v.detail


@pytest.mark.parametrize("gaps", [(1.2, 1.7), (1.7, 1.2)])
def test_spacing_is_least_both_orders(tmp_path, gaps):
    exp = draw_scl(tmp_path / "s.gds", nmos_gap=gaps[0], pmos_gap=gaps[1])
    f = hardening.measure(CELL, exp["gds"])
    assert f["spacing"] == pytest.approx(min(gaps), abs=1e-9)


@pytest.mark.parametrize("which", ["ptap_w", "ntap_w"])
@pytest.mark.parametrize("delta, ok", [(-5 * NM, False), (0.0, True)])
def test_ring_narrowed_around_rule(tmp_path, which, delta, ok):
    """One ring just under (or at) the ring width rule, the other ring wide."""
    kw = {"ptap_w": RING + 0.1, "ntap_w": RING + 0.1}
    kw[which] = RING + delta
    exp = draw_scl(tmp_path / "r.gds", **kw)
    v = hardening.check(CELL, exp["gds"])
    assert v.figures["ring_width"] == pytest.approx(RING + delta, abs=1e-9)
    assert v.ok is ok, v.detail
    if not ok:
        assert "ring width" in v.detail


def _notch(gds: Path, cell: str, box: db.DBox) -> None:
    """Cut `box` out of the cell's Activ (a local narrowing)."""
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.layer(*kitlayers.layer("Activ.drawing"))
    c = ly.cell(cell)
    r = db.Region(c.shapes(li)) - db.Region(box.to_itype(ly.dbu))
    c.shapes(li).clear()
    c.shapes(li).insert(r)
    ly.write(str(gds))


def test_ring_notched_just_under_rule(tmp_path):
    """A 5 nm notch over 0.5 um of the ptap ring's bottom bar (ring drawn at the
    rule): the least width is the notch's."""
    exp = draw_scl(tmp_path / "n.gds", ptap_w=RING, ntap_w=RING + 0.1)
    ring_bottom_outer = 2.0 - 0.5 - RING           # y0 - CLEAR - width
    _notch(exp["gds"], CELL, db.DBox(3.0, ring_bottom_outer - 0.1, 3.5, ring_bottom_outer + 5 * NM))
    v = hardening.check(CELL, exp["gds"])
    assert not v.ok
    assert v.figures["ring_width"] == pytest.approx(RING - 5 * NM, abs=1e-9)


@pytest.mark.parametrize("widths", [(0.40, 0.50), (0.50, 0.40)])
def test_ring_width_is_least_both_orders(tmp_path, widths):
    exp = draw_two_rings(tmp_path / "w.gds", CELL, widths, (0.5, 0.5))
    f = hardening.measure(CELL, exp["gds"], complementary=[])
    assert f["ring_width"] == pytest.approx(min(widths), abs=1e-9)


@pytest.mark.parametrize("clears", [(0.5, 1.5), (1.5, 0.5)])
def test_tie_distance_is_greatest_both_orders(tmp_path, clears):
    exp = draw_two_rings(tmp_path / "t.gds", CELL, (0.4, 0.4), clears)
    f = hardening.measure(CELL, exp["gds"], complementary=[])
    assert exp["tie_distance"] > 1.0
    assert f["tie_distance"] == pytest.approx(exp["tie_distance"], abs=NM)


def test_tie_distance_past_rule_fails(tmp_path):
    """A ring hole so wide that the transistor's centre is past the rule."""
    exp = draw_two_rings(tmp_path / "far.gds", CELL, (0.4, 0.4), (0.5, TIE + 0.2))
    assert exp["tie_distance"] > TIE
    f = hardening.measure(CELL, exp["gds"], complementary=[])
    assert f["tie_distance"] == pytest.approx(exp["tie_distance"], abs=NM)
    v = hardening.judge(CELL, f, RULES, [])
    assert not v.ok and "tie distance" in v.detail


# ------------------------------------------- tie distance to the contacts ---

def without_contacts(src: Path, dst: Path, cell: str, where: db.Region) -> int:
    """A copy of the GDS (cell flattened) with every Cont shape that lies inside
    `where` (dbu) deleted, edited with the klayout module; returns how many."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    top.flatten(True)
    shapes = top.shapes(ly.layer(*kitlayers.layer("Cont.drawing")))
    polys = [s.polygon for s in shapes.each() if s.polygon is not None]
    keep = [q for q in polys if db.Region(q).inside(where).is_empty()]
    shapes.clear()
    for q in keep:
        shapes.insert(q)
    ly.write(str(dst))
    return len(polys) - len(keep)


def tie_activ(gds: Path, cell: str, kind: str) -> db.Region:
    """The cell's tie Activ of one kind, read here from the layers: Activ that
    no GatPoly crosses, with pSD outside NWell (ptap) or without pSD inside
    NWell (ntap)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)

    def layer(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*kitlayers.layer(name)))).merged()
    activ, poly = layer("Activ.drawing"), layer("GatPoly.drawing")
    psd, nwell = layer("pSD.drawing"), layer("NWell.drawing")
    ties = activ.not_interacting(poly)
    return ((ties & psd) - nwell) if kind == "ptap" else ((ties - psd) & nwell)


@pytest.mark.parametrize("cell", spec.built_cells())
@pytest.mark.parametrize("kinds", [("ptap", "ntap"), ("ptap",), ("ntap",)], ids=["both", "ptap", "ntap"])
def test_real_cell_tie_contacts_removed_fails(layout_gds, tmp_path, cell, kinds):
    """A copy of the real cell with every contact of its ptap ring, of its ntap
    ring, or of both removed (the rings' Activ left as drawn): the ring ties
    nothing and the check fails, naming the ring kind that lost its contacts."""
    src = layout_gds(cell)
    where = db.Region()
    for k in kinds:
        where += tie_activ(src, cell, k)
    gds = tmp_path / f"{cell}.gds"
    n = without_contacts(src, gds, cell, where)
    assert n >= 10, n
    for k in ("ptap", "ntap"):
        left = without_contacts(gds, tmp_path / "probe.gds", cell, tie_activ(gds, cell, k))
        assert (left == 0) is (k in kinds), (k, left)
    v = hardening.check(cell, gds)
    print(v.line())
    assert not v.ok
    assert f"{kinds[0]} ring holds no contact" in v.detail, v.detail


def test_ring_without_contacts_fails(tmp_path):
    """The generated cell with its rings drawn without any Cont: fails, though
    the same rings with contacts pass (test_generated_cell_figures)."""
    exp = draw_scl(tmp_path / "nc.gds", contacts="none")
    v = hardening.check(CELL, exp["gds"])
    assert not v.ok and "ring holds no contact" in v.detail, v.detail


@pytest.mark.parametrize("delta, ok", [(5 * NM, False), (-5 * NM, True)])
def test_near_contacts_removed_around_tie_rule(tmp_path, delta, ok):
    """One NMOS in a ptap ring contacted in its left (near) and right (far)
    bars. With both it passes well inside the rule; with the near column of
    contacts removed (the ring's Activ left as drawn) the greatest distance is
    to the far column, placed so that it is 5 nm past the rule (fails) or 5 nm
    inside it (passes)."""
    exp = draw_contacted_rings(tmp_path / "c.gds", "imc_bias", (TIE + delta,))
    far = exp["far_distances"][0]
    assert abs(far - (TIE + delta)) <= 0.0005 and (far > TIE) is (not ok)
    v = hardening.check("imc_bias", exp["gds"])
    assert v.ok, v.detail
    assert v.figures["tie_distance"] < TIE / 2
    (nx0, nx1), = exp["near_x"]
    near = db.Region(db.DBox(nx0, -100.0, nx1, 100.0).to_itype(0.001))
    cut = tmp_path / "c_near_removed.gds"
    assert without_contacts(exp["gds"], cut, "imc_bias", near) >= 5
    v = hardening.check("imc_bias", cut)
    print(v.line())
    assert v.figures["tie_distance"] == pytest.approx(far, abs=NM)
    assert v.ok is ok, v.detail
    if not ok:
        assert "tie distance" in v.detail


@pytest.mark.parametrize("which", [0, 1])
def test_contacts_of_another_ring_do_not_tie(tmp_path, which):
    """Two rings contacted on the far side only; one ring's contacts removed:
    the other ring's contacts do not tie its transistor, the check fails."""
    exp = draw_contacted_rings(tmp_path / "two.gds", "imc_bias", (3.0, 3.0), near=False)
    assert hardening.check("imc_bias", exp["gds"]).ok
    ring = tie_activ(exp["gds"], "imc_bias", "ptap")
    rings = sorted(ring.each(), key=lambda q: q.bbox().left)
    assert len(rings) == 2
    cut = tmp_path / "one_ring_bare.gds"
    assert without_contacts(exp["gds"], cut, "imc_bias", db.Region(rings[which])) >= 5
    v = hardening.check("imc_bias", cut)
    assert not v.ok and "ptap ring holds no contact" in v.detail, v.detail
    m = re.search(r"NMOS Activ at \((-?\d+),(-?\d+);(-?\d+),(-?\d+)\)", v.detail)
    assert m, v.detail
    assert db.Box(*(int(g) for g in m.groups())).inside(rings[which].bbox())   # the bare ring's transistor


@pytest.mark.parametrize("fars", [(3.0, 4.5), (4.5, 3.0)])
def test_tie_distance_to_contacts_is_greatest_both_orders(tmp_path, fars):
    """Two rings contacted on the far side only, at unequal distances: the
    figure is the greater, whichever ring comes first."""
    exp = draw_contacted_rings(tmp_path / "o.gds", CELL, fars, near=False)
    f = hardening.measure(CELL, exp["gds"], complementary=[])
    assert f["tie_distance"] == pytest.approx(exp["tie_distance_far"], abs=NM)
    assert f["tie_distance"] == pytest.approx(max(fars), abs=NM)


def test_farthest_point_exact_on_rectangles():
    """Branch and bound against the closed form for a box in a rectangular hole,
    including a long plateau (box centred in a long hole)."""
    cases = [((0, 0, 20000, 2000), (500, 500, 19500, 1500)),
             ((0, 0, 20000, 2000), (500, 500, 7000, 1700)),
             ((0, 0, 3000, 9000), (100, 4000, 2900, 8900)),
             ((-700, -300, 4100, 2600), (0, 0, 1130, 2000))]
    for hole, dev in cases:
        ring = db.Region(db.Box(hole[0] - 400, hole[1] - 400, hole[2] + 400, hole[3] + 400)) \
            - db.Region(db.Box(*hole))
        d, _ = hardening.farthest_point(db.Region(db.Box(*dev)), ring)
        assert d == pytest.approx(farthest_in_hole(hole, dev), abs=0.5)


def test_farthest_point_l_shape():
    """An L-shaped Activ: the farthest point is on the arm, not at a corner."""
    hole = (0, 0, 10000, 10000)
    ring = db.Region(db.Box(-400, -400, 10400, 10400)) - db.Region(db.Box(*hole))
    dev = db.Region(db.Box(1000, 1000, 9000, 2000)) + db.Region(db.Box(1000, 1000, 2000, 9000))
    d, _ = hardening.farthest_point(dev, ring)
    # best point: on the arm nearest the centre: (2000, 5000) or (5000, 2000) -> 2000
    assert d == pytest.approx(2000, abs=0.5)


def test_device_without_ring_fails(tmp_path):
    d = Drawing(CELL)
    d.mos(2.0, 2.0, 2.0, True, "outn")
    d.mos(5.0, 2.0, 2.0, False, "outp")
    gds = d.write(tmp_path / "noring.gds")
    v = hardening.check(CELL, gds)
    assert not v.ok and "not enclosed" in v.detail


def test_open_ring_fails(tmp_path):
    """A ring cut open (its top bar removed over 0.5 um) encloses nothing."""
    exp = draw_scl(tmp_path / "open.gds")
    ring_top_inner = 2.0 + 2.0 + 0.5
    _notch(exp["gds"], CELL, db.DBox(3.0, ring_top_inner - 0.01, 3.5, ring_top_inner + 1.0))
    v = hardening.check(CELL, exp["gds"])
    assert not v.ok and "not enclosed by a ptap ring" in v.detail


# -------------------------------------------------------------- missing input ---

def test_missing_gds_fails(tmp_path):
    v = hardening.check(CELL, tmp_path / "absent.gds")
    assert not v.ok and "GDS missing" in v.detail
    assert v.figures == {}


def test_garbled_gds_fails(tmp_path):
    p = tmp_path / "garbled.gds"
    p.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a gds" * 10)
    v = hardening.check(CELL, p)
    assert not v.ok


def test_missing_cell_fails(tmp_path):
    exp = draw_scl(tmp_path / "a.gds", cell="imc_bias")
    v = hardening.check(CELL, exp["gds"])
    assert not v.ok and "not in" in v.detail


@pytest.mark.parametrize("missing", ["outn", "outp"])
def test_missing_label_fails(tmp_path, missing):
    exp = draw_scl(tmp_path / "l.gds", outn_label=missing != "outn", outp_label=missing != "outp")
    v = hardening.check(CELL, exp["gds"])
    assert not v.ok and f"label '{missing}' missing" in v.detail
    assert "spacing" not in v.figures


def test_label_off_metal_fails(tmp_path):
    """The outn label moved off every shape: no net carries it."""
    exp = draw_scl(tmp_path / "off.gds", outn_label=False)
    ly = db.Layout()
    ly.read(str(exp["gds"]))
    ly.cell(CELL).shapes(ly.layer(*kitlayers.layer("Metal2.text"))).insert(
        db.DText("outn", db.DTrans(db.DVector(-50.0, -50.0))).to_itype(ly.dbu))
    ly.write(str(exp["gds"]))
    v = hardening.check(CELL, exp["gds"])
    assert not v.ok and "label 'outn' missing" in v.detail


def test_shorted_outputs_fail(tmp_path):
    """An outn label also placed on the outp drain's Metal2: one net, two names."""
    exp = draw_scl(tmp_path / "short.gds")
    f = hardening.measure(CELL, exp["gds"])
    ly = db.Layout()
    ly.read(str(exp["gds"]))
    li = ly.layer(*kitlayers.layer("Metal2.text"))
    texts = [s.text for s in ly.cell(CELL).shapes(li).each() if s.is_text() and s.text.string == "outp"]
    for t in texts:
        ly.cell(CELL).shapes(li).insert(db.Text("outn", t.trans))
    ly.write(str(exp["gds"]))
    v = hardening.check(CELL, exp["gds"])
    assert f["spacing"] > 0 and not v.ok and "one net" in v.detail


def test_missing_kit_fails(tmp_path, monkeypatch):
    """A good GDS, but PDK_ROOT without the kit: the layer table cannot be read."""
    exp = draw_scl(tmp_path / "k.gds")
    assert hardening.check(CELL, exp["gds"]).ok
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    v = hardening.check(CELL, exp["gds"])
    assert not v.ok and "kit" in v.detail


# ------------------------------------------------------------- pure judging ---

GOOD = {"spacing": SPACING + 0.5, "ring_width": RING + 0.1, "tie_distance": TIE - 1.0}


def test_judge_good_passes():
    assert hardening.judge(CELL, GOOD, RULES, PAIR).ok


@pytest.mark.parametrize("key, value, ok", [
    ("spacing", SPACING - NM, False), ("spacing", SPACING, True), ("spacing", SPACING + NM, True),
    ("ring_width", RING - NM, False), ("ring_width", RING, True), ("ring_width", RING + NM, True),
    ("tie_distance", TIE + NM, False), ("tie_distance", TIE, True), ("tie_distance", TIE - NM, True),
])
def test_judge_each_limit_each_side(key, value, ok):
    """One figure moved to (or just past) its limit, the others good."""
    v = hardening.judge(CELL, {**GOOD, key: value}, RULES, PAIR)
    assert v.ok is ok, v.detail


@pytest.mark.parametrize("key", ["spacing", "ring_width", "tie_distance"])
@pytest.mark.parametrize("bad", [None, "0.5", float("nan"), float("inf"), -1.0, True])
def test_judge_missing_or_garbled_figure_fails(key, bad):
    figs = dict(GOOD)
    if bad is None:
        del figs[key]
    else:
        figs[key] = bad
    assert not hardening.judge(CELL, figs, RULES, PAIR).ok


def test_judge_zero_spacing_fails():
    assert not hardening.judge(CELL, {**GOOD, "spacing": 0.0}, RULES, PAIR).ok


def test_judge_without_complementary_ignores_spacing():
    figs = {k: v for k, v in GOOD.items() if k != "spacing"}
    assert hardening.judge("imc_bias", figs, RULES, []).ok
    assert not hardening.judge("imc_bias", {**figs, "tie_distance": TIE + NM}, RULES, []).ok


@pytest.mark.parametrize("rule", list(hardening.RULE_KEYS))
def test_judge_missing_rule_fails(rule):
    rules = {k: v for k, v in RULES.items() if k != rule}
    assert not hardening.judge(CELL, GOOD, rules, PAIR).ok


# -------------------------------------------- least / greatest, both orders ---

@pytest.mark.parametrize("items", [[(1.2, "a"), (0.7, "b")], [(0.7, "b"), (1.2, "a")]])
def test_least_greatest_both_orders(items):
    assert hardening.least(items) == (0.7, "b")
    assert hardening.greatest(items) == (1.2, "a")


def test_least_greatest_empty_fails():
    with pytest.raises(spec.FlowError):
        hardening.least([])
    with pytest.raises(spec.FlowError):
        hardening.greatest([])


def test_min_distance_both_orders():
    a = db.Region(db.Box(0, 0, 100, 100))
    near = db.Region(db.Box(300, 0, 400, 100))          # 200 away
    far = db.Region(db.Box(0, 700, 100, 800))            # 600 away
    diag = db.Region(db.Box(400, 400, 500, 500))         # 300*sqrt2 away
    for b in (near + far, far + near):
        assert hardening.min_distance(a, b)[0] == pytest.approx(200)
        assert hardening.min_distance(b, a)[0] == pytest.approx(200)
    assert hardening.min_distance(a, diag)[0] == pytest.approx(300 * math.sqrt(2))


@pytest.mark.parametrize("far_box", ["bottom", "top"])
def test_farthest_point_greatest_over_points_both_orders(far_box):
    """The tie distance is the greatest over the device's points: two Activ
    boxes beside a contact strip along x = 0, one reaching x = 600 dbu and one
    x = 3500, the far one below (decomposed first) or above (last): 3500."""
    strip = db.Region(db.Box(-100, -1000, 0, 11000))
    lo_y, hi_y = (0, 5000) if far_box == "bottom" else (5000, 0)
    dev = db.Region(db.Box(3000, lo_y, 3500, lo_y + 1000)) + db.Region(db.Box(100, hi_y, 600, hi_y + 1000))
    d, where = hardening.farthest_point(dev, strip, 0.5)
    assert d == pytest.approx(3500.0, abs=0.5), where


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_farthest_point_nearest_contact_both_orders(order):
    """A device's tie distance is the greatest, over its points, of the distance
    to the NEAREST contacted tie: a 1000 x 1000 dbu device with a contact strip
    1200 dbu right of its left edge and another 5000 dbu away, the target made
    near+far or far+near: 1200 (measuring to the farther strip gives 5000 or
    more)."""
    dev = db.Region(db.Box(0, 0, 1000, 1000))
    near = db.Region(db.Box(1200, 0, 1300, 1000))
    far = db.Region(db.Box(-5000, 0, -4900, 1000))
    target = near + far if order == "near_first" else far + near
    d, _ = hardening.farthest_point(dev, target, 0.5)
    assert d == pytest.approx(1200.0, abs=0.5)


def test_patched_farthest_point_nearest_caught(tmp_path):
    """tests/patches/hardening_farthest_point_farthest_contact.patch (each point's
    distance taken to the farthest contact edge) makes both cases of the test
    above fail on a copy of the code."""
    rc, tail, out = patching.run_patched(tmp_path, "hardening_farthest_point_farthest_contact.patch",
                                         ["test_hardening.py"], "farthest_point_nearest_contact_both_orders",
                                         plugins=("conftest_hardening",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


def test_patched_least_greatest_caught(tmp_path):
    """The deliberate bug tests/patches/hardening_least_greatest_swapped.patch,
    applied to a copy of the code, makes every both-orders test of least() and
    greatest() fail (farthest_point's nearest-contact test has its own patch)."""
    rc, tail, out = patching.run_patched(tmp_path, "hardening_least_greatest_swapped.patch",
                                         ["test_hardening.py"],
                                         "both_orders and not patched and not farthest_point",
                                         plugins=("conftest_hardening",))
    assert rc == 1 and " failed" in tail and "error" not in tail, out[-2000:]
    assert " passed" not in tail, tail


# ---------------------------------------------------------------- real cells ---

@pytest.mark.parametrize("cell", spec.built_cells())
def test_real_cell_hardening(layout_gds, cell):
    v = hardening.check(cell, layout_gds(cell))
    print(v.line(), v.figures)
    assert v.ok, v.detail



@pytest.mark.parametrize("delta, ok", [(-5 * NM, False), (0.0, True)])
def test_real_cell_drains_moved_around_rule(tmp_path, delta, ok):
    """Section 9 on the real imc_sclbuf_x1: the layout step rebuilds it from a
    tmp copy of its template whose shared source between the complementary
    drains is narrowed, so the drains sit 5 nm inside the rule (fails) or at
    the rule (passes)."""
    from immuneclock import layout
    tpl = tmp_path / "templates"
    shutil.copytree(spec.TEMPLATES, tpl)
    f = tpl / "sclbuf.tcl.j2"
    text = f.read_text()
    line = "{% set sc = [c.sd_in, nceil((sd_spacing - 2 * P.l) / 0.01) * 0.01] | max %}"
    assert text.count(line) == 1, "the sclbuf template no longer sets its shared source width this way"
    gate_l = spec.cell(CELL)["devices"]["M1"]["l"]
    sc = round(SPACING + delta - 2 * gate_l, 6)       # drain spacing = source + 2 gate lengths
    f.write_text(text.replace(line, "{% set sc = " + repr(sc) + " %}"))
    r = layout.build(CELL, out_dir=tmp_path / "layout", templates=tpl)
    v = hardening.check(CELL, r.gds)
    print(v.line())
    assert v.figures["spacing"] == pytest.approx(SPACING + delta, abs=1e-9)
    assert v.ok is ok, v.detail
