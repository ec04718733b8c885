"""Hardening figures measured from each cell's GDS, judged against the
library's own rules.

immuneclock library specification, section 3: "Hardening rules of the
library's own: least spacing between complementary drains, ring width,
greatest tie distance. They are measured from each cell's layout." The rules
are the spec data's template.hardening; section 9: "Complementary drains moved
just inside the library's spacing rule: the hardening check fails".

Layers follow the kit's KLayout LVS derivations (layer numbers read from the
kit's KLayout layer table):
  nactiv = Activ not pSD, pactiv = Activ and pSD
  ptap   = pactiv outside NWell, not GatPoly   (substrate tie)
  ntap   = nactiv inside NWell, not GatPoly    (well tie)
  NMOS Activ = nactiv outside NWell that GatPoly crosses
  PMOS Activ = pactiv inside NWell that GatPoly crosses
  source/drain = device Activ not GatPoly

Figures:
  spacing       least Euclidean distance between a source/drain region on the
                net of the first complementary label and one on the net of the
                second (nets traced Activ-Cont-Metal1-Via1-Metal2-Via2-Metal3
                with KLayout's LayoutToNetlist, named by the labels Magic
                writes on Metal1/2/3 text layers);
  ring_width    least width (KLayout width check) of a tie ring, i.e. a ptap
                or ntap Activ polygon with a hole that encloses a transistor;
  tie_distance  greatest distance from any point of a transistor's Activ to
                the nearest contacted tie of the tie ring enclosing it (ptap
                for NMOS, ntap for PMOS): the ring's Activ where it holds a
                contact (Cont), so a ring without contacts ties nothing and
                an uncontacted stretch of ring does not count. Found by
                branch and bound to 0.5 nm and reported to 1 nm; a ring that
                holds no contact fails.

measure() reads the GDS; judge() is pure (numbers in, Verdict out); check()
is both. A figure that cannot be measured fails, never reads as zero."""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db
import numpy as np

from . import kitlayers, spec
from .spec import FlowError
from .verdict import Verdict

GATE = "hardening"
RULE_KEYS = ("min_complementary_drain_spacing", "ring_width", "max_tie_distance")

LAYERS = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
}
# Magic writes every label of a metal as text on the metal's text datatype
# (Metal1 8/25, Metal2 10/25, Metal3 30/25 in the kit's layer table).
TEXT_LAYERS = {"metal1": "Metal1.text", "metal2": "Metal2.text", "metal3": "Metal3.text"}

BNB_TOL_UM = 0.0005       # tie distance resolution 0.5 nm; reported to 1 nm
BNB_MAX_LEVELS = 200       # branch-and-bound refinement levels (a count, not a time)
JUDGE_DECIMALS = 6         # figures compared in micrometres rounded to 1e-6


# ---------------------------------------------------------------------------
# pure helpers: the least / greatest picks (tested in both orders)

def least(items: list[tuple[float, str]]) -> tuple[float, str]:
    """The (value, where) with the smallest value; empty -> FlowError."""
    if not items:
        raise FlowError("nothing to take the least of")
    return min(items, key=lambda it: it[0])


def greatest(items: list[tuple[float, str]]) -> tuple[float, str]:
    """The (value, where) with the greatest value; empty -> FlowError."""
    if not items:
        raise FlowError("nothing to take the greatest of")
    return max(items, key=lambda it: it[0])


# ---------------------------------------------------------------------------
# geometry

def _seg_point_dist(px, py, ax, ay, bx, by) -> float:
    dx, dy = bx - ax, by - ay
    ll = dx * dx + dy * dy
    t = 0.0 if ll == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / ll))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def _segs_cross(a, b) -> bool:
    def orient(p, q, r):
        v = (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
        return (v > 0) - (v < 0)

    def on(p, q, r):
        return min(p[0], q[0]) <= r[0] <= max(p[0], q[0]) and min(p[1], q[1]) <= r[1] <= max(p[1], q[1])
    p1, p2 = a
    q1, q2 = b
    o1, o2, o3, o4 = orient(p1, p2, q1), orient(p1, p2, q2), orient(q1, q2, p1), orient(q1, q2, p2)
    if o1 != o2 and o3 != o4:
        return True
    return ((o1 == 0 and on(p1, p2, q1)) or (o2 == 0 and on(p1, p2, q2))
            or (o3 == 0 and on(q1, q2, p1)) or (o4 == 0 and on(q1, q2, p2)))


def _seg_dist(a, b) -> float:
    if _segs_cross(a, b):
        return 0.0
    (a1, a2), (b1, b2) = a, b
    return min(_seg_point_dist(*a1, *b1, *b2), _seg_point_dist(*a2, *b1, *b2),
               _seg_point_dist(*b1, *a1, *a2), _seg_point_dist(*b2, *a1, *a2))


def _edges(region: db.Region) -> list[tuple[tuple[int, int], tuple[int, int]]]:
    return [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in region.edges().each()]


def closest_edges(a: db.Region, b: db.Region) -> tuple[float, tuple, tuple]:
    """Least Euclidean distance (dbu) between two regions and the edge of a
    and the edge of b where it is (overlapping regions: 0)."""
    if a.is_empty() or b.is_empty():
        raise FlowError("distance of an empty region")
    if not (a & b).is_empty():
        box = (a & b).bbox()
        e = ((box.left, box.bottom), (box.right, box.top))
        return 0.0, e, e
    items = [(_seg_dist(ea, eb), (ea, eb)) for ea in _edges(a) for eb in _edges(b)]
    d, (ea, eb) = least(items)
    # among the pairs at that distance, name a pair of facing parallel edges if there is one
    for dd, (fa, fb) in items:
        if dd == d and _facing(fa, fb):
            return d, fa, fb
    return d, ea, eb


def _facing(ea, eb) -> bool:
    """Both edges along x (or both along y) with overlapping projections."""
    for ax in (0, 1):
        other = 1 - ax
        if ea[0][ax] == ea[1][ax] and eb[0][ax] == eb[1][ax]:
            lo = max(min(ea[0][other], ea[1][other]), min(eb[0][other], eb[1][other]))
            hi = min(max(ea[0][other], ea[1][other]), max(eb[0][other], eb[1][other]))
            return lo < hi
    return False


def min_distance(a: db.Region, b: db.Region) -> tuple[float, str]:
    """Least Euclidean distance (dbu) between two regions, with where it is."""
    d, ea, eb = closest_edges(a, b)
    return d, f"{ea} to {eb}"


def least_width(region: db.Region) -> tuple[float, str]:
    """Least width (dbu) of the polygons of a region (KLayout width check)."""
    big = max(region.bbox().width(), region.bbox().height()) + 1
    pairs = region.width_check(big)
    items = [(float(ep.distance()), f"edges {ep.first} and {ep.second} dbu") for ep in pairs.each()]
    if not items:
        raise FlowError("width check found no edge pair")
    return least(items)


def farthest_point(poly_region: db.Region, target: db.Region, tol: float = 0.5) -> tuple[float, str]:
    """Greatest over the points p of poly_region of the distance from p to the
    nearest edge of target (dbu), by branch and bound: the result is at most
    `tol` (dbu) below the true value. poly_region must be rectilinear and lie
    outside target."""
    segs = np.array([[a[0], a[1], b[0], b[1]] for a, b in _edges(target)], dtype=float)
    if len(segs) == 0:
        raise FlowError("tie distance: the contacted tie has no edges")
    ax, ay = segs[:, 0], segs[:, 1]
    dx, dy = segs[:, 2] - ax, segs[:, 3] - ay
    ll = dx * dx + dy * dy

    def dist(px: np.ndarray, py: np.ndarray) -> np.ndarray:
        """(points, segments) distances."""
        t = ((px[:, None] - ax) * dx + (py[:, None] - ay) * dy) / ll
        t = np.clip(t, 0.0, 1.0)
        return np.hypot(px[:, None] - (ax + t * dx), py[:, None] - (ay + t * dy))

    def f(px: np.ndarray, py: np.ndarray) -> np.ndarray:
        return np.min(dist(px, py), axis=1)

    def upper(b: np.ndarray) -> np.ndarray:
        """Upper bound of f over each box: the distance to one segment is
        convex, so its greatest value on a box is at a corner; f is at most the
        least of those over the segments."""
        corner_d = np.maximum.reduce([dist(b[:, 0], b[:, 1]), dist(b[:, 0], b[:, 3]),
                                      dist(b[:, 2], b[:, 1]), dist(b[:, 2], b[:, 3])])
        return np.min(corner_d, axis=1)

    boxes = []
    for p in poly_region.each_merged():
        for tz in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not tz.is_box():
                raise FlowError(f"tie distance: non-rectilinear Activ {tz} not handled")
            b = tz.bbox()
            boxes.append([b.left, b.bottom, b.right, b.top])
    if not boxes:
        raise FlowError("tie distance: empty device Activ")
    bx = np.array(boxes, dtype=float)
    # lower bound from every corner of every box
    cx = np.concatenate([bx[:, 0], bx[:, 0], bx[:, 2], bx[:, 2]])
    cy = np.concatenate([bx[:, 1], bx[:, 3], bx[:, 1], bx[:, 3]])
    fc = f(cx, cy)
    k = int(np.argmax(fc))
    lb, arg = float(fc[k]), (float(cx[k]), float(cy[k]))
    for _ in range(BNB_MAX_LEVELS):
        mx, my = (bx[:, 0] + bx[:, 2]) / 2, (bx[:, 1] + bx[:, 3]) / 2
        fm = f(mx, my)
        k = int(np.argmax(fm))
        if fm[k] > lb:
            lb, arg = float(fm[k]), (float(mx[k]), float(my[k]))
        keep = upper(bx) > lb + tol
        bx = bx[keep]
        if len(bx) == 0:
            return lb, f"farthest point ({arg[0]:.0f}, {arg[1]:.0f}) dbu"
        mx, my = mx[keep], my[keep]
        # split each box in two across its longer side
        wide = (bx[:, 2] - bx[:, 0]) >= (bx[:, 3] - bx[:, 1])
        left = bx.copy()
        right = bx.copy()
        left[wide, 2] = mx[wide]
        right[wide, 0] = mx[wide]
        left[~wide, 3] = my[~wide]
        right[~wide, 1] = my[~wide]
        bx = np.concatenate([left, right])
    raise FlowError(f"tie distance did not converge in {BNB_MAX_LEVELS} levels")


# ---------------------------------------------------------------------------
# measurement

def _um(dbu_value: float, dbu: float) -> float:
    return round(dbu_value * dbu, 9)


def measure(cell: str, gds: Path, complementary: list[str] | None = None,
            kit: Path | None = None) -> dict:
    """Measure the hardening figures of `cell` in `gds`. `complementary` is the
    pair of labels whose drains are compared (default: the spec data's
    complementary_drains of the cell; None or [] measures no spacing).
    Raises FlowError when a figure cannot be measured."""
    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(f"GDS missing: {gds}")
    if complementary is None:
        complementary = spec.cell(cell).get("complementary_drains") or []
    if complementary and len(complementary) != 2:
        raise FlowError(f"complementary_drains of {cell} must name two nets: {complementary}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise FlowError(f"GDS unreadable: {gds}: {exc}") from exc
    top = ly.cell(cell)
    if top is None:
        raise FlowError(f"cell '{cell}' not in {gds}")
    top.flatten(True)
    dbu = ly.dbu
    nums = {k: kitlayers.layer(v, kit) for k, v in LAYERS.items()}
    tnums = {k: kitlayers.layer(v, kit) for k, v in TEXT_LAYERS.items()}

    def flat(key: str) -> db.Region:
        ln, dt = nums[key]
        li = ly.find_layer(ln, dt)
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    activ, gatpoly, psd, nwell = flat("activ"), flat("gatpoly"), flat("psd"), flat("nwell")
    cont = flat("cont")
    nactiv = activ - psd
    pactiv = activ & psd
    tgate = gatpoly & activ
    nmos = (nactiv - nwell).interacting(tgate)          # NMOS device Activ
    pmos = (pactiv & nwell).interacting(tgate)          # PMOS device Activ
    ptap = (pactiv - nwell) - gatpoly
    ntap = (nactiv & nwell) - gatpoly
    fet_sd = (nmos + pmos) - gatpoly

    if complementary:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        reg = {k: l2n.make_layer(ly.layer(ln, dt), k) for k, (ln, dt) in nums.items()}
        txt = {k: l2n.make_text_layer(ly.layer(ln, dt), k + "_text") for k, (ln, dt) in tnums.items()}
        sd = reg["activ"] - reg["gatpoly"]
        l2n.register(sd, "sd")
        gpoly = reg["gatpoly"]
        chain = [sd, reg["cont"], reg["metal1"], reg["via1"], reg["metal2"], reg["via2"], reg["metal3"]]
        for r in chain:
            l2n.connect(r)
        l2n.connect(gpoly)
        l2n.connect(gpoly, reg["cont"])
        for a, b in zip(chain, chain[1:]):
            l2n.connect(a, b)
        for k, t in txt.items():
            l2n.connect(reg[k], t)
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(cell)
        if circuit is None:
            raise FlowError(f"no circuit {cell} after net extraction")
        named: dict[str, list] = {n: [] for n in complementary}
        for net in circuit.each_net():
            names = set(net.name.split(",")) if net.name else set()
            hit = [n for n in complementary if n in names]
            if len(hit) > 1:
                raise FlowError(f"{' and '.join(hit)} are one net in {cell}")
            for n in hit:
                named[n].append(net)
        drains = {}
        for n, nets in named.items():
            if not nets:
                raise FlowError(f"label '{n}' missing (or on no traced shape) in {cell}")
            r = db.Region()
            for net in nets:
                r += l2n.shapes_of_net(net, sd, True)
            r = (r & fet_sd).merged()
            if r.is_empty():
                raise FlowError(f"net '{n}' reaches no transistor source/drain in {cell}")
            drains[n] = r
        a, b = complementary
        d, ea, eb = closest_edges(drains[a], drains[b])
        spacing = _um(d, dbu)
        spacing_where = f"{a} edge {ea} to {b} edge {eb} dbu"
        spacing_edges = {a: ea, b: eb}
    else:
        spacing, spacing_where, spacing_edges = None, "not applicable", {}

    # tie rings and their widths
    devices = [("NMOS", p, "ptap") for p in nmos.each_merged()] + \
              [("PMOS", p, "ntap") for p in pmos.each_merged()]
    if not devices:
        raise FlowError(f"no transistor Activ in {cell}")
    ties = {"ptap": ptap.merged(), "ntap": ntap.merged()}
    rings: dict[str, list[db.Polygon]] = {"ptap": [], "ntap": []}
    tie_items = []
    for kind, poly, tie in devices:
        dev = db.Region(poly)
        enclosing = []
        for ring in ties[tie].each_merged():
            if ring.holes() == 0:
                continue
            hull = db.Region(db.Polygon([p for p in ring.each_point_hull()]))
            if not dev.inside(hull).is_empty():
                enclosing.append(ring)
        if not enclosing:
            raise FlowError(f"{kind} Activ at {poly.bbox()} is not enclosed by a {tie} ring in {cell}")
        for ring in enclosing:
            if ring not in rings[tie]:
                rings[tie].append(ring)
        contacted = cont & db.Region(enclosing)            # the ring's Activ under a Cont
        if contacted.is_empty():
            raise FlowError(f"{kind} Activ at {poly.bbox()}: its {tie} ring holds no contact (Cont) in {cell}")
        d, where = farthest_point(dev, contacted, BNB_TOL_UM / dbu)
        tie_items.append((round(d * dbu, 3), f"{kind} Activ {poly.bbox().to_dtype(dbu)} um: {where}"))
    tie_distance, tie_where = greatest(tie_items)

    width_items = []
    per_kind = {}
    for tie, polys in rings.items():
        if not polys:
            continue
        w, where = least_width(db.Region(polys))
        per_kind[tie] = _um(w, dbu)
        width_items.append((_um(w, dbu), f"{tie} ring: {where}"))
    ring_width, ring_where = least(width_items)

    return {
        "complementary_drains": list(complementary),
        "spacing": spacing,
        "spacing_where": spacing_where,
        "spacing_edges": spacing_edges,
        "ring_width": ring_width,
        "ring_width_where": ring_where,
        "ring_width_ptap": per_kind.get("ptap"),
        "ring_width_ntap": per_kind.get("ntap"),
        "rings": {k: len(v) for k, v in rings.items()},
        "tie_contacts": {k: (cont & db.Region(v)).count() for k, v in rings.items()},
        "tie_distance": tie_distance,
        "tie_distance_where": tie_where,
        "devices": len(devices),
    }


# ---------------------------------------------------------------------------
# judging (pure)

def _number(figures: dict, key: str) -> float:
    v = figures.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or math.isnan(v) or math.isinf(v) or v < 0:
        raise FlowError(f"figure '{key}' missing or not a length: {v!r}")
    return round(float(v), JUDGE_DECIMALS)


def judge(cell: str, figures: dict, rules: dict, complementary: list[str] | None) -> Verdict:
    """spacing >= min_complementary_drain_spacing (cells with complementary
    drains), ring_width >= ring_width, tie_distance <= max_tie_distance."""
    try:
        for k in RULE_KEYS:
            if k not in rules:
                raise FlowError(f"hardening rule '{k}' missing from the spec data")
        r = {k: _number(rules, k) for k in RULE_KEYS}
        fails, notes = [], []
        if complementary:
            s = _number(figures, "spacing")
            notes.append(f"spacing {s:g} (rule >= {r['min_complementary_drain_spacing']:g})")
            if s < r["min_complementary_drain_spacing"]:
                fails.append(f"complementary drain spacing {s:g} < {r['min_complementary_drain_spacing']:g}")
        w = _number(figures, "ring_width")
        notes.append(f"ring width {w:g} (rule >= {r['ring_width']:g})")
        if w < r["ring_width"]:
            fails.append(f"ring width {w:g} < {r['ring_width']:g}")
        t = _number(figures, "tie_distance")
        notes.append(f"tie distance {t:g} (rule <= {r['max_tie_distance']:g})")
        if t > r["max_tie_distance"]:
            fails.append(f"tie distance {t:g} > {r['max_tie_distance']:g}")
    except FlowError as exc:
        return Verdict(GATE, cell, False, detail=str(exc), figures=dict(figures))
    if fails:
        return Verdict(GATE, cell, False, detail="; ".join(fails), figures=dict(figures))
    return Verdict(GATE, cell, True, detail="; ".join(notes) + " um", figures=dict(figures))


def check(cell: str, gds: Path) -> Verdict:
    """Measure `cell` in `gds` and judge it against the spec data's rules."""
    try:
        rules = spec.template().get("hardening")
        if not isinstance(rules, dict):
            raise FlowError("spec data has no template.hardening")
        complementary = spec.cell(cell).get("complementary_drains") or []
        figures = measure(cell, Path(gds), complementary)
    except FlowError as exc:
        return Verdict(GATE, cell, False, detail=str(exc))
    return judge(cell, figures, rules, complementary)
