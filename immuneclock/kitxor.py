"""Kit-copy gate: no library cell equals a kit standard cell.

immuneclock library specification, section 4: "No kit cell is copied or
renamed; a KLayout XOR of Activ, GatPoly and Metal1 finds no cell equal to a
kit cell."

Each library cell (and every cell it instantiates) is flattened and compared
with every cell of the kit's standard-cell GDS, in all 8 orientations:

- boundary alignment (the definition of "equal"): the cell boundaries
  (prBoundary) have the same size and, with their lower-left corners aligned,
  the XOR of Activ, GatPoly and Metal1 is empty;
- geometry alignment (also run, so a copy with its boundary removed or
  changed is still found): the lower-left corners of the bounding boxes of the
  three layers aligned, the XOR of the three layers is empty.

A cell that carries a kit cell's name fails as well. The gate fails when its
inputs are missing (GDS, a named cell, the kit folder, the layer table) or when
a library cell has no shape on the three layers (nothing to compare)."""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kitlayers
from .spec import FlowError, kit_root
from .verdict import Verdict

GATE = "kitxor"
XOR_LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")
BOUNDARY_LAYER = "prBoundary.boundary"
KIT_GDS_DIR = "libs.ref/sg13g2_stdcell/gds"

# The 8 orientations: 4 rotations, each with and without a mirror about x.
ORIENTATIONS = [db.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4)]


@dataclass
class CellGeom:
    name: str
    regions: list[db.Region]          # merged, flattened, one per XOR layer
    boundary: db.Box | None           # prBoundary bounding box, None if absent

    @property
    def geom_box(self) -> db.Box:
        b = db.Box()
        for r in self.regions:
            b += r.bbox()
        return b

    def empty(self) -> bool:
        return all(r.is_empty() for r in self.regions)


def _read(gds: Path) -> db.Layout:
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise FlowError(f"GDS unreadable: {gds}: {exc}") from exc
    return ly


def _geom(ly: db.Layout, cell: db.Cell, xor_li: list[int], bnd_li: int | None) -> CellGeom:
    regions = []
    for li in xor_li:
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.merge()
        regions.append(r)
    boundary = None
    if bnd_li is not None:
        b = db.Region(cell.begin_shapes_rec(bnd_li)).bbox()
        if not b.empty():
            boundary = b
    return CellGeom(cell.name, regions, boundary)


def _layer_indexes(ly: db.Layout, numbers: list[tuple[int, int]]) -> list[int | None]:
    out = []
    for ln, dt in numbers:
        li = ly.find_layer(ln, dt)
        out.append(li)
    return out


def kit_cells(kit: Path | None = None) -> list[CellGeom]:
    """Every cell of the kit's standard-cell GDS folder, flattened."""
    kit = kit or kit_root()
    d = kit / KIT_GDS_DIR
    if not d.is_dir():
        raise FlowError(f"kit standard-cell GDS folder missing: {d}")
    files = sorted(d.glob("*.gds"))
    if not files:
        raise FlowError(f"no GDS in the kit standard-cell folder {d}")
    nums = [kitlayers.layer(n, kit) for n in XOR_LAYERS]
    bnd = kitlayers.layer(BOUNDARY_LAYER, kit)
    out = []
    for f in files:
        ly = _read(f)
        xor_li = _layer_indexes(ly, nums)
        (bnd_li,) = _layer_indexes(ly, [bnd])
        for c in ly.each_cell():
            g = _geom(ly, c, xor_li, bnd_li)
            if not g.empty():
                out.append(g)
    if not out:
        raise FlowError(f"no kit cell with Activ, GatPoly or Metal1 found in {d}")
    return out


def _xor_empty(a: list[db.Region], b: list[db.Region]) -> bool:
    for ra, rb in zip(a, b):
        if ra.is_empty() and rb.is_empty():
            continue
        if not (ra ^ rb).is_empty():
            return False
    return True


def _size(b: db.Box) -> tuple[int, int]:
    return (b.width(), b.height())


def compare(lib: CellGeom, kit: CellGeom, counter: list[int] | None = None) -> tuple[str, str] | None:
    """Return (orientation, alignment) of the first equality found, else None.

    An empty XOR needs equal merged areas on each layer and equal box sizes, so
    the XOR is run only where those hold (the areas do not change with the
    orientation). `counter[0]` counts the XORs run."""
    if [r.area() for r in lib.regions] != [r.area() for r in kit.regions]:
        return None
    kit_geom = kit.geom_box
    lib_geom = lib.geom_box
    for t in ORIENTATIONS:
        regs = [r.transformed(t) for r in lib.regions]
        aligns = []
        # boundary alignment (the definition): same size, lower-left corners aligned
        if lib.boundary is not None and kit.boundary is not None:
            bb = lib.boundary.transformed(t)
            if _size(bb) == _size(kit.boundary):
                aligns.append(("boundary", kit.boundary.p1 - bb.p1))
        # geometry alignment: lower-left corners of the three layers' bounding boxes
        gbox = lib_geom.transformed(t)
        if _size(gbox) == _size(kit_geom):
            aligns.append(("geometry", kit_geom.p1 - gbox.p1))
        for how, vec in aligns:
            if counter is not None:
                counter[0] += 1
            shift = db.Trans(vec)
            if _xor_empty([r.transformed(shift) for r in regs], kit.regions):
                return (str(t), how)
    return None


def check(gds: Path, cells: list[str], kit: Path | None = None) -> Verdict:
    """Gate: no cell of `cells` (nor any cell they instantiate) in `gds` equals
    a kit standard cell. `kit` defaults to $PDK_ROOT/ihp-sg13g2."""
    subject = ",".join(cells) if cells else "-"
    t0 = time.perf_counter()
    try:
        gds = Path(gds)
        if not cells:
            raise FlowError("no library cell named to check")
        if not gds.is_file():
            raise FlowError(f"GDS missing: {gds}")
        kit = kit or kit_root()
        kcells = kit_cells(kit)
        kit_names = {k.name for k in kcells}
        ly = _read(gds)
        xor_li = _layer_indexes(ly, [kitlayers.layer(n, kit) for n in XOR_LAYERS])
        (bnd_li,) = _layer_indexes(ly, [kitlayers.layer(BOUNDARY_LAYER, kit)])
        to_check: list[db.Cell] = []
        for name in cells:
            c = ly.cell(name)
            if c is None:
                raise FlowError(f"cell '{name}' not in {gds}")
            g = _geom(ly, c, xor_li, None)
            if g.empty():
                raise FlowError(f"cell '{name}' has no Activ, GatPoly or Metal1: nothing to compare")
            to_check.append(c)
            for ci in c.called_cells():
                sub = ly.cell(ci)
                if sub not in to_check:
                    to_check.append(sub)
        equal: list[str] = []
        named: list[str] = []
        compared = 0
        xors = [0]
        for c in to_check:
            if c.name in kit_names:
                named.append(c.name)
            g = _geom(ly, c, xor_li, bnd_li)
            if g.empty():
                continue
            for k in kcells:
                compared += 1
                hit = compare(g, k, xors)
                if hit:
                    equal.append(f"{c.name}=={k.name} ({hit[1]} alignment, orientation {hit[0]})")
    except FlowError as exc:
        return Verdict(GATE, subject, False, detail=str(exc))
    secs = round(time.perf_counter() - t0, 3)
    figures = {"cells_checked": len(to_check), "kit_cells": len(kcells),
               "comparisons": compared, "xors": xors[0], "equal": equal, "kit_names": named, "seconds": secs}
    if equal or named:
        what = "; ".join(equal + [f"cell named like a kit cell: {n}" for n in named])
        return Verdict(GATE, subject, False, detail=f"equal to a kit cell: {what}", figures=figures)
    return Verdict(GATE, subject, True,
                   detail=f"{len(to_check)} cells x {len(kcells)} kit cells x 8 orientations: none equal "
                          f"on Activ, GatPoly, Metal1 ({secs} s)", figures=figures)
