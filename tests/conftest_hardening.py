"""Fixtures and GDS generators for tests/test_kitxor.py and tests/test_hardening.py.

The generators draw small cells with KLayout (layer numbers from the kit's
KLayout layer table): NMOS and PMOS transistors with labelled drains, ptap and
ntap rings with their contacts (Cont). Everything is written under pytest's tmp_path, never committed."""
from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from immuneclock import kitlayers, kitxor, spec

REPO = Path(__file__).resolve().parent.parent

# drawn sizes of the generated devices (um)
GATE_L = 0.13
SD_LEN = 0.50          # source/drain length each side of the gate
POLY_EXT = 0.18        # gate poly beyond Activ
CONT = 0.16
M1_PAD = 0.30
VIA1 = 0.19
M2_PAD = 0.40
PSD_MARGIN = 0.10      # implant beyond its Activ
NWELL_MARGIN = 0.31

NAMES = {
    "activ": "Activ.drawing", "gatpoly": "GatPoly.drawing", "cont": "Cont.drawing",
    "metal1": "Metal1.drawing", "via1": "Via1.drawing", "metal2": "Metal2.drawing",
    "psd": "pSD.drawing", "nwell": "NWell.drawing", "m2text": "Metal2.text",
    "boundary": "prBoundary.boundary",
}


@dataclass
class Drawing:
    """A flat cell under construction; coordinates in um."""
    name: str
    layout: db.Layout = field(default_factory=db.Layout)

    def __post_init__(self):
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(self.name)
        self.li = {k: self.layout.layer(*kitlayers.layer(v)) for k, v in NAMES.items()}

    def box(self, layer: str, x0, y0, x1, y1):
        self.cell.shapes(self.li[layer]).insert(db.DBox(x0, y0, x1, y1))

    def text(self, layer: str, s: str, x, y):
        self.cell.shapes(self.li[layer]).insert(db.DText(s, db.DTrans(db.DVector(x, y))))

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path

    # -- devices -----------------------------------------------------------
    def mos(self, x: float, y: float, w: float, drain_right: bool, drain_label: str | None,
            pmos: bool = False) -> dict:
        """A one-finger transistor with Activ lower-left at (x, y), width w.
        Returns the drain box (x0, y0, x1, y1) and the Activ box."""
        x1 = x + 2 * SD_LEN + GATE_L
        self.box("activ", x, y, x1, y + w)
        gx = x + SD_LEN
        self.box("gatpoly", gx, y - POLY_EXT, gx + GATE_L, y + w + POLY_EXT)
        if pmos:
            self.box("psd", x - PSD_MARGIN, y - PSD_MARGIN, x1 + PSD_MARGIN, y + w + PSD_MARGIN)
        left, right = (x, y, gx, y + w), (gx + GATE_L, y, x1, y + w)
        src, drn = (left, right) if drain_right else (right, left)
        for (a, b, c, d), lab in ((src, None), (drn, drain_label)):
            cx, cy = (a + c) / 2, (b + d) / 2
            self.box("cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
            self.box("metal1", cx - M1_PAD / 2, cy - M1_PAD / 2, cx + M1_PAD / 2, cy + M1_PAD / 2)
            if lab:
                self.box("via1", cx - VIA1 / 2, cy - VIA1 / 2, cx + VIA1 / 2, cy + VIA1 / 2)
                self.box("metal2", cx - M2_PAD / 2, cy - M2_PAD / 2, cx + M2_PAD / 2, cy + M2_PAD / 2)
                self.text("m2text", lab, cx, cy)
        return {"drain": drn, "activ": (x, y, x1, y + w)}

    def ring(self, hole: tuple, width: float, ntap: bool = False, contacts="bars") -> tuple:
        """A tie ring of Activ around `hole` (x0, y0, x1, y1); a ptap ring gets
        pSD, an ntap ring sits in NWell. Returns the outer box.
        contacts: "bars" puts one Cont over each whole bar, so every point of
        the ring is contacted tie and the tie distance is to the ring's inner
        edge (farthest_in_hole); "none" draws no Cont; a list of boxes (um)
        draws those Cont boxes."""
        x0, y0, x1, y1 = hole
        ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
        bars = ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1))
        for b in bars:
            self.box("activ", *b)
        if contacts == "bars":
            contacts = bars
        elif contacts == "none":
            contacts = ()
        for b in contacts:
            self.box("cont", *b)
        if ntap:
            m = NWELL_MARGIN
            self.box("nwell", ox0 - m, oy0 - m, ox1 + m, oy1 + m)
        else:
            m = PSD_MARGIN
            for b in ((ox0 - m, oy0 - m, ox1 + m, y0 + m), (ox0 - m, y1 - m, ox1 + m, oy1 + m),
                      (ox0 - m, y0 + m, x0 + m, y1 - m), (x1 - m, y0 + m, ox1 + m, y1 - m)):
                self.box("psd", *b)
        return (ox0, oy0, ox1, oy1)


def farthest_in_hole(hole: tuple, activ: tuple) -> float:
    """Exact greatest distance from a point of the Activ box to the boundary of
    the rectangular hole containing it: max over the box of min(x - hx0,
    hx1 - x, y - hy0, hy1 - y), separable in x and y."""
    hx0, hy0, hx1, hy1 = hole
    ax0, ay0, ax1, ay1 = activ

    def best(lo, hi, a, b):
        x = min(max((lo + hi) / 2, a), b)
        return min(x - lo, hi - x)
    return min(best(hx0, hx1, ax0, ax1), best(hy0, hy1, ay0, ay1))


CLEAR = 0.50   # ring hole beyond the devices' Activ


def draw_scl(path: Path, cell: str = "imc_sclbuf_x1", *, nmos_gap: float = 1.5,
             pmos_gap: float = 2.0, ptap_w: float = 0.40, ntap_w: float = 0.40,
             outn_label: bool = True, outp_label: bool = True, boundary: bool = True,
             contacts="bars") -> dict:
    """An SCL-like pair: NMOS M1 (drain outn) and M2 (drain outp) with facing
    drains nmos_gap apart in a ptap ring; PMOS M3 (outn) and M4 (outp) with
    facing drains pmos_gap apart in an ntap ring inside NWell; `contacts` as
    Drawing.ring. Returns the expected figures (um)."""
    d = Drawing(cell)
    dev_len = 2 * SD_LEN + GATE_L
    # NMOS pair, W 2.0
    x0, y0, wn = 2.0, 2.0, 2.0
    m1 = d.mos(x0, y0, wn, True, "outn" if outn_label else None)
    m2 = d.mos(x0 + dev_len + nmos_gap, y0, wn, False, "outp" if outp_label else None)
    nhole = (x0 - CLEAR, y0 - CLEAR, x0 + 2 * dev_len + nmos_gap + CLEAR, y0 + wn + CLEAR)
    d.ring(nhole, ptap_w, contacts=contacts)
    # PMOS pair, W 0.75, in NWell above
    py0, wp = y0 + wn + 2 * CLEAR + 2 * max(ptap_w, ntap_w) + 2.0, 0.75
    m3 = d.mos(x0, py0, wp, True, "outn" if outn_label else None, pmos=True)
    m4 = d.mos(x0 + dev_len + pmos_gap, py0, wp, False, "outp" if outp_label else None, pmos=True)
    phole = (x0 - CLEAR, py0 - CLEAR, x0 + 2 * dev_len + pmos_gap + CLEAR, py0 + wp + CLEAR)
    outer = d.ring(phole, ntap_w, ntap=True, contacts=contacts)
    if boundary:
        d.box("boundary", 0, 0, outer[2] + 2.0, outer[3] + 2.0)
    d.write(path)
    tie = max(farthest_in_hole(nhole, m1["activ"]), farthest_in_hole(nhole, m2["activ"]),
              farthest_in_hole(phole, m3["activ"]), farthest_in_hole(phole, m4["activ"]))
    return {"spacing": min(nmos_gap, pmos_gap), "ring_width": min(ptap_w, ntap_w),
            "tie_distance": tie, "gds": path}


def draw_two_rings(path: Path, cell: str, widths: tuple[float, float],
                   clears: tuple[float, float]) -> dict:
    """Two NMOS transistors side by side, each in its own ptap ring; ring i has
    width widths[i] and hole clearance clears[i]. Expected figures returned."""
    d = Drawing(cell)
    x, y, w = 2.0, 2.0, 2.0
    ties, rings_w = [], []
    for i in range(2):
        m = d.mos(x, y, w, True, "outn" if i == 0 else "outp")
        c = clears[i]
        hole = (x - c, y - c, m["activ"][2] + c, y + w + c)
        outer = d.ring(hole, widths[i])
        ties.append(farthest_in_hole(hole, m["activ"]))
        x = outer[2] + 2.0 + c
    d.write(path)
    return {"ring_width": min(widths), "tie_distance": max(ties), "gds": path}


CONT_PITCH = 0.36      # contact squares CONT wide, this far apart centre to centre


def contact_column(x0: float, y0: float, y1: float) -> list[tuple]:
    """Cont squares with left edge x0, CONT_PITCH apart, as many as fit in
    [y0, y1], centred there (coordinates snapped to 1 nm)."""
    n = int((y1 - y0 - CONT) / CONT_PITCH + 1e-9) + 1
    first = round((y0 + y1) / 2 - ((n - 1) * CONT_PITCH + CONT) / 2, 3)
    return [(round(x0, 3), round(first + i * CONT_PITCH, 3), round(x0 + CONT, 3),
             round(first + i * CONT_PITCH + CONT, 3)) for i in range(n)]


def gap_y(ay0: float, ay1: float, column: list[tuple]) -> float:
    """Greatest over y in [ay0, ay1] of the y distance to the nearest contact of
    the column: at an end of the range or in the middle of a gap."""
    ys = sorted((c[1], c[3]) for c in column)
    cand = [ay0, ay1] + [(a[1] + b[0]) / 2 for a, b in zip(ys, ys[1:])]
    return max(min(max(0.0, c0 - y, y - c1) for c0, c1 in ys) for y in cand if ay0 <= y <= ay1)


def farthest_from_column(activ: tuple, column: list[tuple]) -> float:
    """Exact greatest distance from a point of the Activ box to the nearest of a
    column of equal-x contact boxes that all lie to its right: the farthest
    point is on the Activ's left edge, at the y farthest from every contact."""
    ax0, ay0, ax1, ay1 = activ
    cx0 = column[0][0]
    assert all(c[0] == cx0 for c in column) and cx0 >= ax1
    return math.hypot(cx0 - ax0, gap_y(ay0, ay1, column))


def draw_contacted_rings(path: Path, cell: str, fars: tuple[float, ...], near: bool = True,
                         ring_w: float = 0.40) -> dict:
    """NMOS transistors side by side (Activ 1.13 x 2.0 um), each in its own
    ptap ring with contacts in two columns only: one in the ring's left bar
    (the near side, 0.62 um from the Activ) when `near`, one in the right bar
    placed so that, without the near column, the greatest distance from the
    Activ to a contact is fars[i] (to 1 nm). Returns the expected far-only tie
    distances (from farthest_from_column), the x range of each near column and
    the GDS path."""
    d = Drawing(cell)
    x, y, w = 2.0, 2.0, 2.0
    far_d, near_x = [], []
    for i, target in enumerate(fars):
        m = d.mos(x, y, w, True, None)
        ax0, ay0, ax1, ay1 = m["activ"]
        hy0, hy1 = ay0 - CLEAR, ay1 + CLEAR
        inset = (ring_w - CONT) / 2                      # contacts centred in the bar
        # the far column's y places give the y part of the distance; its x follows
        dy = gap_y(ay0, ay1, contact_column(0.0, hy0, hy1))
        cx0 = round(ax0 + math.sqrt(target * target - dy * dy), 3)
        far = contact_column(cx0, hy0, hy1)
        hole = (ax0 - CLEAR, hy0, round(cx0 - inset, 3), hy1)
        assert hole[2] > ax1 + 0.3, "the far column is too close for this Activ"
        cols = far
        if near:
            nx0 = round(hole[0] - ring_w + inset, 3)
            cols = contact_column(nx0, hy0, hy1) + far
            near_x.append((nx0, nx0 + CONT))
        outer = d.ring(hole, ring_w, contacts=cols)
        far_d.append(farthest_from_column(m["activ"], far))
        x = outer[2] + 2.0 + CLEAR
    d.box("boundary", 0, 0, x, y + w + CLEAR + ring_w + 2.0)
    d.write(path)
    return {"far_distances": far_d, "tie_distance_far": max(far_d), "near_x": near_x, "gds": path}


def copy_kit_cell(path: Path, kit_cell: str, new_name: str, trans: db.Trans | None = None,
                  keep_boundary: bool = True, dbu: float | None = None) -> Path:
    """A GDS holding a kit standard cell's shapes under a library name
    (transformed by `trans`, written in database unit `dbu`): the case the
    kit-copy gate must catch."""
    kit = spec.kit_root() / kitxor.KIT_GDS_DIR
    src = db.Layout()
    src.read(str(next(iter(sorted(kit.glob("*.gds"))))))
    sc = src.cell(kit_cell)
    assert sc is not None, kit_cell
    ly = db.Layout()
    ly.dbu = dbu or src.dbu
    mag = db.ICplxTrans(src.dbu / ly.dbu)
    c = ly.create_cell(new_name)
    bnd = kitlayers.layer("prBoundary.boundary")
    for li in src.layer_indexes():
        info = src.get_info(li)
        if not keep_boundary and (info.layer, info.datatype) == bnd:
            continue
        tl = ly.layer(info)
        c.shapes(tl).insert(db.Region(sc.begin_shapes_rec(li)).transformed(mag))
        for s in sc.shapes(li).each():
            if s.is_text():
                c.shapes(tl).insert(s.text.transformed(mag))
        if trans is not None:
            c.shapes(tl).transform(trans)
    ly.write(str(path))
    return path


@pytest.fixture(scope="session")
def layout_gds(tmp_path_factory):
    """cell -> GDS of the cell built from source by the layout step, once per
    session, in a session tmp folder (never a stale build/ product)."""
    cache: dict[str, Path] = {}

    def get(cell: str) -> Path:
        if cell not in cache:
            from immuneclock import layout  # the layout step; a missing module fails the test
            out = tmp_path_factory.mktemp(f"layout_{cell}")
            cache[cell] = Path(layout.build(cell, out_dir=out).gds)
        return cache[cell]
    return get


@pytest.fixture
def kit_without_stdcells(tmp_path, monkeypatch):
    """PDK_ROOT with the kit's libs.tech but no standard-cell GDS folder."""
    root = tmp_path / "pdkroot"
    kit = root / "ihp-sg13g2"
    kit.mkdir(parents=True)
    os.symlink(spec.kit_root() / "libs.tech", kit / "libs.tech")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return kit

