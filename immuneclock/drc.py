"""DRC gate: the kit's run_drc.py (KLayout) with --no_density on a cell or the
abutment array (immuneclock library specification, section 8: zero errors on
each cell and on an abutment array).

The verdict comes from the report, `<run_dir>/<gds stem>_<topcell>_full.lyrdb`:
zero items passes. A missing, empty, truncated or unparsable report, a report
for another top cell, or an exit code that disagrees with the item count is a
failure, never a zero. The deck and its options are never changed here.
"""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from pathlib import Path

from . import spec, tools
from .spec import FlowError
from .verdict import Verdict

DECK = "libs.tech/klayout/tech/drc/run_drc.py"
# The deck's rules run as the kit sets them; --no_density because density rules
# are chip-level, --mp=1 (one part: fastest on a small cell). --density_thr=1
# sets the KLayout engine's thread count (run_drc.py passes it to every deck as
# `threads`; the default is the number of cores): with 8 threads KLayout 0.30.8
# crashed with signal 11 in deep mode on the abutment array in 2 of 4 runs,
# with 1 thread in none of 4, in the same time. The checks are the same.
OPTIONS = ["--no_density", "--mp=1", "--density_thr=1"]
# A complete report of the kit's deck lists several hundred rule categories;
# one with fewer is taken as cut short.
MIN_CATEGORIES = 100
_VALUE_KINDS = ("polygon:", "edge-pair:", "edge:", "box:", "text:", "path:", "float:", "string:")


def report_path(gds: Path, topcell: str, run_dir: Path) -> Path:
    return Path(run_dir) / f"{Path(gds).stem}_{topcell}_full.lyrdb"


def _strip(s: str | None) -> str:
    s = (s or "").strip()
    if len(s) >= 2 and s[0] == s[-1] == "'":
        s = s[1:-1]
    return s


def parse_lyrdb(path: Path, topcell: str | None = None) -> dict[str, int]:
    """Count the report's items per category. Raises FlowError when the report is
    missing, empty, not well-formed XML, lists too few categories, is for another
    top cell, or holds an item that names no known category or carries no
    readable marker."""
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"DRC report missing: {p}")
    if p.stat().st_size == 0:
        raise FlowError(f"DRC report empty: {p}")
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as e:
        raise FlowError(f"DRC report unparsable (truncated or damaged): {p}: {e}") from e
    if root.tag != "report-database":
        raise FlowError(f"DRC report is not a KLayout report database: {p}")
    if topcell is not None and _strip(root.findtext("top-cell")) != topcell:
        raise FlowError(f"DRC report {p.name} is for top cell {root.findtext('top-cell')!r}, not {topcell!r}")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise FlowError(f"DRC report without categories or items section: {p}")
    known: set[str] = set()
    for cat in cats_el.iter("category"):
        name = _strip(cat.findtext("name"))
        if not name:
            raise FlowError(f"DRC report has a category without a name: {p}")
        known.add(name)
    if len(known) < MIN_CATEGORIES:
        raise FlowError(f"DRC report lists {len(known)} rule categories (< {MIN_CATEGORIES}): cut short? {p}")
    cells = set(_cell_refs(root))
    counts: dict[str, int] = {}
    for n, item in enumerate(items_el.findall("item"), 1):
        cat = _strip(item.findtext("category"))
        if cat not in known:
            raise FlowError(f"DRC report item {n} names unknown category {cat!r}: {p}")
        if _strip(item.findtext("cell")) not in cells:
            raise FlowError(f"DRC report item {n} ({cat}) names unknown cell {item.findtext('cell')!r}: {p}")
        values = [v.text or "" for v in item.iter("value")]
        if not values or not all(v.strip().startswith(_VALUE_KINDS) for v in values):
            raise FlowError(f"DRC report item {n} ({cat}) has no readable marker: {p}")
        try:
            mult = int(item.findtext("multiplicity") or "1")
        except ValueError as e:
            raise FlowError(f"DRC report item {n} ({cat}) has an unreadable multiplicity: {p}") from e
        if mult < 1:
            raise FlowError(f"DRC report item {n} ({cat}) has multiplicity {mult}: {p}")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run(gds: Path, topcell: str, run_dir: Path) -> Verdict:
    """Run the kit's deck on gds/topcell in run_dir; the verdict passes on zero items.
    Anything that keeps the gate from deciding is a failing verdict."""
    run_dir = Path(run_dir)
    try:
        gds = Path(gds)
        if not gds.is_file():
            raise FlowError(f"GDS missing: {gds}")
        deck = spec.kit_file(DECK)
        py = os.environ.get("PYTHON_EXE")
        if not py:
            raise FlowError("PYTHON_EXE is not set: the kit's run_drc.py cannot run")
        tools.which("klayout")
        run_dir.mkdir(parents=True, exist_ok=True)
        rep = report_path(gds, topcell, run_dir)
        rep.unlink(missing_ok=True)          # never read a stale report
        cmd = [py, str(deck), f"--path={gds.resolve()}", f"--topcell={topcell}",
               f"--run_dir={run_dir.resolve()}", *OPTIONS]
        log = run_dir / f"{topcell}.drc.log"
        cp = tools.run(cmd, cwd=run_dir, log=log, check=False)
        if not rep.is_file() and "Signal number" in (log.read_text() if log.is_file() else ""):
            raise FlowError(f"KLayout crashed during run_drc.py on {gds.name} (see {log}): no report")
        counts = parse_lyrdb(rep, topcell)
        total = sum(counts.values())
        if cp.returncode not in (0, 1):
            raise FlowError(f"run_drc.py exited {cp.returncode} on {gds.name}")
        if (cp.returncode == 0) != (total == 0):
            raise FlowError(f"run_drc.py exited {cp.returncode} but its report holds {total} items")
    except FlowError as e:
        return Verdict("drc", topcell, False, detail=str(e), figures={"error": str(e)})
    if total:
        worst = ", ".join(f"{k} {v}" for k, v in sorted(counts.items(), key=lambda kv: (-kv[1], kv[0])))
        return Verdict("drc", topcell, False, detail=f"{total} DRC items: {worst}", figures=counts)
    return Verdict("drc", topcell, True, detail="0 DRC items (run_drc.py --no_density)", figures=counts)


def _cell_refs(root) -> dict[str, list[tuple[str, str]]]:
    """Report cell key (name, or name:variant) -> [(parent name, trans text)]."""
    refs: dict[str, list[tuple[str, str]]] = {}
    cells = root.find("cells")
    for c in (cells.findall("cell") if cells is not None else []):
        name = (c.findtext("name") or "").strip()
        var = (c.findtext("variant") or "").strip()
        key = f"{name}:{var}" if var else name
        refs[key] = [((r.findtext("parent") or "").strip(), (r.findtext("trans") or "").strip())
                     for r in c.iter("ref")]
    return refs


def markers(path: Path) -> list[tuple[str, tuple[float, float, float, float]]]:
    """(category, bounding box in µm in the top cell's coordinates) of each item
    of a report already checked by parse_lyrdb; an item found in a child cell
    appears once for each of its placements. Used to say where the errors are."""
    import klayout.db as db
    root = ET.parse(path).getroot()
    top = _strip(root.findtext("top-cell"))
    refs = _cell_refs(root)

    def to_top(key: str, depth: int = 0) -> list:
        if key == top or depth > 50:
            return [db.DCplxTrans()]
        out = []
        for parent, trans in refs.get(key, []):
            t = db.DCplxTrans.from_s(trans)
            out += [up * t for up in to_top(parent, depth + 1)]
        if not out:
            raise FlowError(f"DRC report item in cell {key!r} has no placement in {top!r}: {path}")
        return out

    result = []
    for item in root.find("items").findall("item"):
        cat = _strip(item.findtext("category"))
        box = db.DBox()
        for v in item.iter("value"):
            text = (v.text or "").strip()
            kind, _, geo = text.partition(":")
            geo = geo.strip()
            if kind == "polygon":
                box += db.DPolygon.from_s(geo).bbox()
            elif kind == "edge-pair":
                box += db.DEdgePair.from_s(geo).bbox()
            elif kind == "edge":
                box += db.DEdge.from_s(geo).bbox()
            elif kind == "box":
                box += db.DBox.from_s(geo)
        for t in to_top(_strip(item.findtext("cell"))):
            b = box.transformed(t)
            result.append((cat, (b.left, b.bottom, b.right, b.top)))
    return result
