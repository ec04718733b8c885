"""Section 9, "an inner node cut: caught", on imc_sclbuf_x1's tail node.

The tail node joins the pair's two sources to the tail device's drains through
one Metal1 bar (the layout template's "tail bar"). A copy of the cell's GDS has
the Metal1 of the tail net cut in a band just above that bar, which
separates the pair's source straps from it: the pair's sources float and the
pair carries no current. The cut copy must fail LVS (netgen against the
schematic written from the specification, not derived from the layout), and
its parasitic-C extraction, placed as stage 3 of the simulation gate's chain,
must fail the simulation gate: stage 3 holds no swing.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest_lvs import _flat_copy, _layers, run_lvs
from immuneclock import extract, netlist, simulate, spec

X1 = "imc_sclbuf_x1"
CORNER = "typ_1p20V_25C"
# The cut's height: the kit's least Metal1 space (M1.b, templates/common.tcl.j2),
# which the straps' length above the bar leaves room for. (A 0.05 um cut made
# Magic's parasitic-capacitance extraction run on without end.)
BAND_UM = 0.18
STEP_UM = 0.005         # the kit's grid


def _width_at(region: db.Region, y: int, x0: int, x1: int, dy: int) -> float:
    """Metal1 width of `region` in a horizontal line [y, y + dy) (database units)."""
    band = region & db.Region(db.Box(x0, y, x1, y + dy))
    return band.area() / dy


def gds_cut_tail(gds: Path, cell: str, out: Path) -> tuple[Path, int]:
    """A copy of the GDS with the tail net's Metal1 cut in a band just above the
    tail bar. The bar is found from the 'tail' label: the merged Metal1 piece
    under the label, followed upwards from the label until its width drops below
    half the bar's (the bar ends, the straps to the pair's sources go on).
    Returns (path, number of Metal1 pieces the band cut through)."""
    ly, top = _flat_copy(gds, cell)
    li = _layers(ly, ["Metal1.drawing"])
    m1 = db.Region(top.shapes(li["Metal1.drawing"])).merged()
    labels = [s for idx in ly.layer_indexes() for s in top.shapes(idx).each()
              if s.is_text() and s.text_string == "tail"]
    assert len(labels) == 1, f"{len(labels)} 'tail' labels in the layout"
    p = labels[0].text.trans.disp
    pieces = [q for q in m1.each() if q.inside(db.Point(p.x, p.y))]
    assert len(pieces) == 1, "the tail label lies on no single Metal1 piece"
    net = db.Region(pieces[0])
    bb = net.bbox()
    dy = round(STEP_UM / ly.dbu)
    bar = _width_at(net, p.y, bb.left, bb.right, dy)
    y = p.y
    while _width_at(net, y, bb.left, bb.right, dy) > bar / 2:
        y += dy
        assert y < bb.top, "the tail bar never ends"
    band = db.Region(db.Box(bb.left, y, bb.right, y + round(BAND_UM / ly.dbu)))
    cut = net & band
    n = cut.count()
    # only the drawn shapes under the cut change: each is replaced by its parts
    # outside the cut (boxes stay boxes)
    shapes = top.shapes(li["Metal1.drawing"])
    for s in list(shapes.each()):
        r = db.Region(s.polygon)
        if (r & cut).is_empty():
            continue
        shapes.erase(s)
        for q in (r - cut).each():
            box = q.bbox()
            shapes.insert(box if db.Polygon(box) == q else q)
    ly.write(str(out))
    return out, n


def pair_sources(net: Path) -> set[str]:
    """The nets on the pair devices' source/drain terminals other than outp/outn."""
    sub = netlist.subckt(net, X1)
    out = set()
    for e in sub.elements:
        if e.kind == "X" and e.nodes[1] in ("inp", "inn"):
            out |= {n for n in (e.nodes[0], e.nodes[2]) if n not in ("outp", "outn")}
    return out


@pytest.fixture(scope="module")
def cut(lvs_real, tmp_path_factory):
    run = lvs_real(X1)
    assert run.verdict.ok, run.verdict.detail          # the uncut cell passes
    d = tmp_path_factory.mktemp("tail_cut")
    gds, n = gds_cut_tail(run.gds, X1, d / f"{X1}.gds")
    pair = spec.cell(X1)["devices"]["M1"]["nf"] + spec.cell(X1)["devices"]["M2"]["nf"]
    # the pair's shared-source layout: one source strap more than a device's fingers
    assert n == pair // 2 + 1, f"the band cut {n} Metal1 pieces"
    return run, gds, d


def test_tail_cut_fails_lvs(cut):
    run, gds, d = cut
    v, net = run_lvs(X1, gds, run.schematic, d / "lvs")
    assert not v.ok, v.detail
    # the case is what it claims: the pair's sources left the tail node
    assert pair_sources(run.netlist) == {"tail"}
    assert pair_sources(net) and "tail" not in pair_sources(net)


def test_tail_cut_fails_simulation(cut, sim_source, tmp_path):
    """The cut cell's extraction as stage 3 of the chain: the simulation gate
    fails, and stage 3's settled outputs hold no swing (below the stated window)."""
    run, gds, d = cut
    sim_source("pex")
    pex = extract.extract(gds, X1, d / "pex", "pex", corner=CORNER)
    vs = simulate.gate(CORNER, "pex", tmp_path / "run", stage_netlists={3: pex})
    by = {v.gate: v for v in vs}
    assert by["bias_dc"].ok
    assert not any(by[g].ok for g in ("swing", "itail", "polarity", "delay")), \
        "\n".join(v.line() for v in vs)
    log = (tmp_path / "run" / "chain" / "chain.log").read_text()
    lo = spec.cell(X1)["stated"][CORNER]["swing"][0]
    for st in ("h", "l"):
        m = re.search(rf"(?m)^\s*vo3{st}\s*=\s*(\S+)", log)
        assert m, f"vo3{st} not printed"
        assert abs(float(m.group(1))) < lo, m.group(0)
    m = re.search(r"(?m)^\s*vo2h\s*=\s*(\S+)", log)
    assert m and float(m.group(1)) >= lo        # stage 2, before the cut, still swings
