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

The XOR is run against every kit cell in every orientation and alignment;
the least XOR area per library cell and its kit cell are reported as figures.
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
NORM_DBU = 0.001          # um; every cell's geometry is compared in this unit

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
    """Flattened, merged geometry in units of NORM_DBU (GDS files with another
    database unit are scaled, so files of different units compare)."""
    mag = ly.dbu / NORM_DBU
    scale = db.ICplxTrans(mag) if abs(mag - 1.0) > 1e-12 else None
    regions = []
    for li in xor_li:
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        if scale is not None:
            r = r.transformed(scale)
        r.merge()
        regions.append(r)
    boundary = None
    if bnd_li is not None:
        b = db.Region(cell.begin_shapes_rec(bnd_li))
        if scale is not None:
            b = b.transformed(scale)
        if not b.bbox().empty():
            boundary = b.bbox()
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


def _size(b: db.Box) -> tuple[int, int]:
    return (b.width(), b.height())


def compare(lib: CellGeom, kit: CellGeom) -> tuple[int, str, bool]:
    """XOR of the three layers of `lib` (in each of the 8 orientations, aligned
    by the boundaries and by the geometry boxes) against `kit`.

    Returns (least XOR area in NORM_DBU^2, where it was found, equal). Equal:
    boundaries of the same size and an empty XOR with their lower-left corners
    aligned, or an empty XOR with the geometry boxes aligned (which also finds
    a copy whose boundary was removed or changed)."""
    best: tuple[int, str, bool] | None = None
    kit_geom = kit.geom_box
    lib_geom = lib.geom_box
    for t in ORIENTATIONS:
        regs = [r.transformed(t) for r in lib.regions]
        aligns = []
        if lib.boundary is not None and kit.boundary is not None:
            bb = lib.boundary.transformed(t)
            aligns.append(("boundary", kit.boundary.p1 - bb.p1, _size(bb) == _size(kit.boundary)))
        gbox = lib_geom.transformed(t)
        aligns.append(("geometry", kit_geom.p1 - gbox.p1, _size(gbox) == _size(kit_geom)))
        for how, vec, same_size in aligns:
            shift = db.Trans(vec)
            area = sum((r.transformed(shift) ^ k).area() for r, k in zip(regs, kit.regions))
            equal = area == 0 and (same_size or how == "geometry")
            if best is None or (equal and not best[2]) or (area < best[0] and not best[2]):
                best = (area, f"{how} alignment, orientation {t}", equal)
    return best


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
        nearest: dict[str, dict] = {}
        xors = 0
        for c in to_check:
            if c.name in kit_names:
                named.append(c.name)
            g = _geom(ly, c, xor_li, bnd_li)
            if g.empty():
                continue
            for k in kcells:
                area, where, eq = compare(g, k)
                xors += len(ORIENTATIONS) * (2 if g.boundary is not None and k.boundary is not None else 1)
                if eq:
                    equal.append(f"{c.name}=={k.name} ({where})")
                um2 = round(area * NORM_DBU * NORM_DBU, 6)
                if c.name not in nearest or um2 < nearest[c.name]["xor_area_um2"]:
                    nearest[c.name] = {"kit_cell": k.name, "xor_area_um2": um2, "where": where}
    except FlowError as exc:
        return Verdict(GATE, subject, False, detail=str(exc))
    secs = round(time.perf_counter() - t0, 3)
    figures = {"cells_checked": len(to_check), "kit_cells": len(kcells), "xors": xors,
               "nearest": nearest, "equal": equal, "kit_names": named, "seconds": secs}
    if equal or named:
        what = "; ".join(equal + [f"cell named like a kit cell: {n}" for n in named])
        return Verdict(GATE, subject, False, detail=f"equal to a kit cell: {what}", figures=figures)
    return Verdict(GATE, subject, True,
                   detail=f"{len(to_check)} cells x {len(kcells)} kit cells x 8 orientations ({xors} XORs): "
                          f"none equal on Activ, GatPoly, Metal1; least XOR "
                          + ", ".join(f"{n}: {v['xor_area_um2']} um2 vs {v['kit_cell']}" for n, v in nearest.items())
                          + f" ({secs} s)", figures=figures)
