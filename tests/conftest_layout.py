"""Session fixtures and damaged-input makers of the layout, DRC and LEF-check
steps (tests/test_layout.py, tests/test_drc.py, tests/test_lefcheck.py).

- layout_cells: every built cell rebuilt from source once a session into
  build/layout/<cell>/ (layout.build); {cell: LayoutResult}.
- layout_array: the abutment array build/layout/imc_array/imc_array.gds, once
  (the built cells among the kit's cells; it needs cells whose height is an
  odd number of kit rows).
- drc_real: the kit's DRC on each cell once a session, run in a session tmp
  folder; {cell: (Verdict, report path)}. drc_array: the same on the array.
- Makers of damaged copies (each written where the test says): a Metal1 sliver
  that closes an exact-rule spacing by a given amount; LEF copies with a pin
  rectangle moved.
- Stand-ins for the array (each written where the test says): cells that hold
  only a prBoundary 189/4 of a given size (and a mark on Metal1), a spec data
  copy with another cell height (spec_tracks), the array's instances read back
  from its GDS (array_records) and the properties every array must have
  (check_array).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from immuneclock import drc, layout, spec

ARRAY = layout.ARRAY
M1_SPACE = 0.18          # the kit's M1.b (min. Metal1 space), µm


@pytest.fixture(scope="session")
def layout_cells():
    return {c: layout.build(c) for c in spec.built_cells()}


@pytest.fixture(scope="session")
def layout_array(layout_cells):
    return layout.build_array()


@pytest.fixture(scope="session")
def drc_real(layout_cells, tmp_path_factory):
    """The DRC runs go to a session tmp folder (not build/drc/, which the flow
    writes), so a flow run beside the tests cannot replace their reports."""
    out = {}
    for name, r in layout_cells.items():
        gds = Path(r.gds)
        run_dir = tmp_path_factory.mktemp(f"drc_{name}")
        v = drc.run(gds, name, run_dir)
        out[name] = (v, drc.report_path(gds, name, run_dir))
    return out


@pytest.fixture(scope="session")
def drc_array(layout_array, tmp_path_factory):
    """The kit's DRC on the array (kept apart from drc_real, so the cells' DRC
    tests do not wait on the array)."""
    gds = Path(layout_array)
    run_dir = tmp_path_factory.mktemp(f"drc_{ARRAY}")
    return drc.run(gds, ARRAY, run_dir), drc.report_path(gds, ARRAY, run_dir)


# --------------------------------------------------------------- GDS damage ---

def exact_spacings(gds: Path, cell: str, layer=layout.METAL1, space_um: float = M1_SPACE):
    """Edge pairs of `layer` in the cell (flattened) whose distance is exactly the
    rule value: found by a check at rule + 1 nm, none of them by one at the rule."""
    lay, top = layout.gds_top(gds, cell)
    reg = layout._region(lay, top, layer).merged()
    d = round(space_um * 1000)
    at = reg.space_check(d + 1, False, db.Metrics.Projection)
    under = reg.space_check(d, False, db.Metrics.Projection)
    return [ep for ep in at.each()], under.count(), reg


def sliver_for(ep: "db.EdgePair", gap_nm: int) -> "db.Box":
    """A rectangle on the first edge's side of an exact-rule edge pair, over their
    common run, that brings the spacing down by gap_nm."""
    e1, e2 = ep.first, ep.second
    b1, b2 = e1.bbox(), e2.bbox()
    if b1.height() == 0 and b2.height() == 0:          # horizontal edges: y spacing
        x0, x1 = max(b1.left, b2.left), min(b1.right, b2.right)
        y = b1.bottom
        sign = 1 if b2.bottom > y else -1
        return db.Box(x0, min(y, y + sign * gap_nm), x1, max(y, y + sign * gap_nm))
    x0, x1 = b1.left, b2.left                           # vertical edges: x spacing
    y0, y1 = max(b1.bottom, b2.bottom), min(b1.top, b2.top)
    sign = 1 if x1 > x0 else -1
    return db.Box(min(x0, x0 + sign * gap_nm), y0, max(x0, x0 + sign * gap_nm), y1)


def longest_exact_pair(gds: Path, cell: str):
    pairs, n_under, _ = exact_spacings(gds, cell)
    assert n_under == 0, "the cell already has a Metal1 spacing under the rule"
    assert pairs, "no Metal1 spacing exactly at the rule in the cell"

    def run(ep):
        s = sliver_for(ep, 1)
        return max(s.width(), s.height())
    return max(pairs, key=lambda ep: (run(ep), str(ep)))


def add_shapes(src: Path, dst: Path, cell: str, boxes: list["db.Box"], layer=layout.METAL1) -> Path:
    lay, top = layout.gds_top(src, cell)
    li = lay.layer(*layer)
    for b in boxes:
        top.shapes(li).insert(b)
    dst.parent.mkdir(parents=True, exist_ok=True)
    lay.write(str(dst))
    return dst


# --------------------------------------------------------------- LEF damage ---

def move_pin(lef_text: str, pin: str, dx: float = 0.0, dy: float = 0.0, decimals: int = 3) -> str:
    """The LEF text with every RECT of PIN `pin` moved by (dx, dy) µm, written
    with `decimals` decimals."""
    out, inside = [], False
    for line in lef_text.splitlines(keepends=True):
        s = line.split()
        if s[:2] == ["PIN", pin]:
            inside = True
        elif s[:2] == ["END", pin]:
            inside = False
        elif inside and s and s[0] == "RECT":
            v = [float(x) for x in s[1:5]]
            v = [v[0] + dx, v[1] + dy, v[2] + dx, v[3] + dy]
            indent = line[:len(line) - len(line.lstrip())]
            line = indent + "RECT " + " ".join(f"{x:.{decimals}f}" for x in v) + " ;\n"
        out.append(line)
    text = "".join(out)
    assert text != lef_text or (dx == 0 and dy == 0), f"pin {pin} not found"
    return text


def set_size(lef_text: str, w: float, h: float) -> str:
    return re.sub(r"SIZE [0-9.]+ BY [0-9.]+ ;", f"SIZE {w:.3f} BY {h:.3f} ;", lef_text)


# ------------------------------------------------------- array stand-ins ---

KIT_GDS_NAME = "sg13g2_stdcell.gds"
KIT_ROW_NM = 3780                  # the kit's row in the fake kits (the real one is read)
KIT_SIZES = {"sg13g2_buf_4": 3.84, "sg13g2_fill_1": 0.48}
ORIENTS = {(0, False): "R0", (2, True): "MY", (0, True): "MX", (2, False): "R180"}
MARK = (8, 0)                      # Metal1: a mark inside each stand-in cell


def boundary_gds(path: Path, cells: dict[str, tuple[float, float]], boundary: bool = True,
                 mark: bool = True) -> Path:
    """A GDS at `path` with one top cell per entry, each holding a prBoundary
    189/4 of (width, height) µm at the origin (none with boundary=False) and,
    with mark, a Metal1 mark 0.1 µm inside its lower-left corner (below the
    kit's Metal1 rules: never in a GDS that is given to the DRC)."""
    lay = db.Layout()
    lay.dbu = 0.001
    for name, (w, h) in cells.items():
        c = lay.create_cell(name)
        if boundary:
            c.shapes(lay.layer(*layout.PR_BOUNDARY)).insert(db.Box(0, 0, round(w * 1000), round(h * 1000)))
        if mark:
            c.shapes(lay.layer(*MARK)).insert(db.Box(100, 100, 200, 300))
    path.parent.mkdir(parents=True, exist_ok=True)
    lay.write(str(path))
    return path


def fake_sources(folder: Path, height: float, widths: dict[str, float] | None = None) -> dict[str, Path]:
    """Stand-ins for the built cells' GDS: cells holding only a boundary, of the
    given height (widths default: 6.72 and 9.12 µm, whole sites)."""
    widths = widths or {"imc_bias": 6.72, "imc_sclbuf_x1": 9.12}
    return {n: boundary_gds(folder / f"{n}.gds", {n: (w, height)}, mark=False) for n, w in widths.items()}


def fake_kit(path: Path, row: float = KIT_ROW_NM / 1000, sizes: dict | None = None,
             drop: tuple[str, ...] = (), boundary: bool = True) -> Path:
    """A stand-in for the kit's standard-cell GDS: boundary-only kit cells of
    the given row height (KIT_SIZES widths), without the cells in `drop`, plus
    a cell the array does not use."""
    sizes = dict(sizes or {n: (w, row) for n, w in KIT_SIZES.items()})
    sizes["sg13g2_inv_1"] = (0.96, row)
    return boundary_gds(path, {n: s for n, s in sizes.items() if n not in drop}, boundary=boundary)


@pytest.fixture
def spec_tracks(tmp_path, monkeypatch):
    """spec_tracks(n): the spec data read from a copy whose template height is
    n tracks; the cache is cleared after the test."""
    import re

    def use(n: int) -> float:
        data = spec.SPEC_FILE.read_text()
        assert re.search(r"(?m)^  height_tracks: \d+", data)
        copy = tmp_path / f"immuneclock_{n}.yaml"
        copy.write_text(re.sub(r"(?m)^(  height_tracks:) \d+", rf"\1 {n}", data, count=1))
        monkeypatch.setattr(spec, "SPEC_FILE", copy)
        spec.load.cache_clear()
        return spec.cell_height()
    yield use
    spec.load.cache_clear()


class Rec(tuple):
    """(cell, orient, x0, y0, x1, y1, kit) of one instance, in nm."""
    cell = property(lambda s: s[0])
    orient = property(lambda s: s[1])
    x0 = property(lambda s: s[2])
    y0 = property(lambda s: s[3])
    x1 = property(lambda s: s[4])
    y1 = property(lambda s: s[5])
    kit = property(lambda s: s[6])


def plan_records(plan) -> list[Rec]:
    return [Rec((p.cell, p.orient, round(p.x * 1000), round(p.y * 1000), round((p.x + p.w) * 1000),
                 round((p.y + p.h) * 1000), p.kit)) for p in plan]


def array_records(gds: Path, kit_names=tuple(KIT_SIZES)) -> list[Rec]:
    """Each instance of the array GDS: its cell, its orientation and its
    placed prBoundary box; kit is whether the cell is one of kit_names."""
    lay, top = layout.gds_top(Path(gds), ARRAY)
    li = lay.layer(*layout.PR_BOUNDARY)
    out = []
    for inst in top.each_inst():
        assert inst.size() == 1, "an instance array"
        name = lay.cell(inst.cell_index).name
        b = inst.bbox_per_layer(li)
        out.append(Rec((name, ORIENTS[(inst.trans.angle, inst.trans.is_mirror())],
                        b.left, b.bottom, b.right, b.top, name in kit_names)))
    return out


def vss_edge(r: Rec) -> int:
    """y of the instance's VSS edge: the bottom upright (R0, MY), the top flipped."""
    return r.y0 if r.orient in ("R0", "MY") else r.y1


def vdd_edge(r: Rec) -> int:
    return r.y1 if r.orient in ("R0", "MY") else r.y0


def check_array(recs: list[Rec], height_nm: int, row_nm: int, site_nm: int = 480,
                side_kinds=("sg13g2_buf_4", "sg13g2_fill_1")) -> dict:
    """Assert what every array must be: every box on the site grid and on kit
    row lines, library cells one cell height and kit cells one kit row tall, no
    overlap and no gap (the boxes tile a rectangle), VSS meeting VSS (every
    VSS edge on the same alternate kit row lines as the library cells' VSS
    edges, every VDD edge on the others, and each two boxes that touch top to
    bottom meeting on the same rail), each side of each library cell abutted
    by another library cell over its height or by a kit cell in every kit row
    it spans, each library cell in each orientation once with kit cells on
    both sides meeting both side kinds on each side (three kit rows or more),
    and a full kit row below and above. Returns the library cells abutting
    side by side (runs, per row), the counts and the width."""
    lib = [r for r in recs if not r.kit]
    kit = [r for r in recs if r.kit]
    assert lib and kit
    n = height_nm // row_nm
    for r in recs:
        assert r.x0 % site_nm == 0 and r.x1 % site_nm == 0, ("off the site grid", r)
        assert r.y0 % row_nm == 0, ("off the kit rows", r)
        assert r.y1 - r.y0 == (row_nm if r.kit else height_nm), ("height", r)
    # no overlap, no gap
    srt = sorted(recs, key=lambda r: (r.x0, r.y0))
    for i, a in enumerate(srt):
        for b in srt[i + 1:]:
            if b.x0 >= a.x1:
                break
            assert not (min(a.y1, b.y1) > max(a.y0, b.y0)), ("overlap", a, b)
    x0, y0 = min(r.x0 for r in recs), min(r.y0 for r in recs)
    x1, y1 = max(r.x1 for r in recs), max(r.y1 for r in recs)
    assert sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in recs) == (x1 - x0) * (y1 - y0), "gap"
    # rails
    ref = vss_edge(lib[0])
    for r in recs:
        assert (vss_edge(r) - ref) % (2 * row_nm) == 0, ("VSS off a VSS line", r)
        assert (vdd_edge(r) - ref) % (2 * row_nm) == row_nm, ("VDD off a VDD line", r)
    for a in recs:
        for b in recs:
            if a.y1 == b.y0 and min(a.x1, b.x1) > max(a.x0, b.x0):
                assert (vss_edge(a) == a.y1) == (vss_edge(b) == b.y0), ("rails differ", a, b)
    # the neighbours of each library cell
    framed: dict[tuple, list] = {}
    runs_next: dict[Rec, Rec] = {}
    for L in lib:
        sides = {}
        for side in ("left", "right"):
            x = L.x0 if side == "left" else L.x1
            libnb = [o for o in lib if o != L and (o.x1 if side == "left" else o.x0) == x and o.y0 == L.y0]
            if libnb:
                sides[side] = None
                if side == "right":
                    runs_next[L] = libnb[0]
                continue
            kinds = set()
            for j in range(n):
                nb = [k for k in kit if (k.x1 if side == "left" else k.x0) == x and k.y0 == L.y0 + j * row_nm]
                assert len(nb) == 1, (f"no kit cell {side} of", L, "in kit row", j)
                kinds.add(nb[0].cell)
            sides[side] = kinds
        if sides["left"] is not None and sides["right"] is not None:
            framed.setdefault((L.cell, L.orient), []).append(sides)
    for key in {(L.cell, L.orient) for L in lib}:
        assert key in framed, ("never between kit cells", key)
        if n >= 3:
            assert any(s["left"] == set(side_kinds) and s["right"] == set(side_kinds)
                       for s in framed[key]), ("a side meets one kind only", key, framed[key])
    # kit rows below and above, full width
    for band_y, inner in ((y0, min(L.y0 for L in lib)), (y1, max(L.y1 for L in lib))):
        band = [r for r in recs if (r.y0 if band_y == y0 else r.y1) == band_y]
        assert all(r.kit for r in band), "a library cell on the array's edge"
        assert abs(inner - band_y) == row_nm, "no single kit row between the library rows and the edge"
        assert sum(r.x1 - r.x0 for r in band) == x1 - x0, "kit row not full width"
    # library cells abutting side by side
    starts = [L for L in lib if L in runs_next and L not in runs_next.values()]
    runs: dict[int, list] = {}
    for L in starts:
        seq = [L]
        while seq[-1] in runs_next:
            seq.append(runs_next[seq[-1]])
        runs.setdefault(L.y0, []).append([(r.cell, r.orient) for r in seq])
    return {"lib": len(lib), "kit": len(kit), "width": x1 - x0, "height": y1 - y0,
            "runs": runs, "kit_cells": sorted({r.cell for r in kit})}
