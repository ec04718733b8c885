"""Layout step: Magic layout of each cell from a jinja2 template per topology.

`build(cell)` renders templates/<topology>.tcl.j2 with the cell's numbers from
the spec data into build/layout/<cell>/<cell>.tcl, runs Magic in batch, and
checks what Magic does not raise: the cell is in the GDS, the gate count per
device type equals the spec data's fingers, the port list and order equal the
spec data's, the size is whole tracks by whole sites, the NWell band is the
template's stated one. `build_array()` writes the abutment array imc_array
(immuneclock library specification, section 8): the built cells abutting each
other and among the kit's own cells (`array_plan`). `install(cell)` copies the
LEF into cells/<cell>/ (the committed view) with the SITE LEF beside them.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import tempfile
import types
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import spec, tools
from .spec import FlowError

# GDS layer numbers of the kit (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PIN_LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}
TEXT_PURPOSE = 25          # Magic writes a port's text on <layer>/25
PIN_PURPOSE = 2            # and its pin box on <layer>/2
GRID = 0.005               # every coordinate the templates write is on this grid
ARRAY = "imc_array"

OUTPUT_SUFFIXES = (".tcl", ".gds", ".lef", ".mag", ".magicdrc", ".magic.log")


@dataclass
class LayoutResult:
    gds: Path
    lef: Path
    script: Path
    out_dir: Path
    figures: dict = field(default_factory=dict)   # width, height, gates, magic_drc


# ---------------------------------------------------------------- rendering
def _um(v: float) -> str:
    return f"{round(v / GRID) * GRID:.3f}um"


def _fingers(x0: float, l: float, widths: list[float], end_c: float) -> types.SimpleNamespace:
    """A row of fingers from x0: source/drain regions of the given widths with a
    gate of length l between each two. Regions are (x0, x1, contact centre):
    an inner region's contacts sit in its middle, an end region's at end_c
    from the row's outer edge."""
    regions, gates, x = [], [], x0
    n = len(widths)
    for i, w in enumerate(widths):
        cc = x + w / 2
        if i == 0:
            cc = x + end_c
        elif i == n - 1:
            cc = x + w - end_c
        regions.append((x, x + w, cc))
        x += w
        if i < n - 1:
            gates.append((x, x + l))
            x += l
    return types.SimpleNamespace(x0=x0, x1=x, regions=regions, gates=gates)


def _nceil(x: float) -> int:
    return math.ceil(x - 1e-9)


def _nfloor(x: float) -> int:
    return math.floor(x + 1e-9)


def _is_pmos(d: dict) -> bool:
    return d.get("model") == "sg13_lv_pmos"


def environment(templates: Path | None = None) -> jinja2.Environment:
    tdir = Path(templates) if templates else spec.TEMPLATES
    if not tdir.is_dir():
        raise FlowError(f"template folder missing: {tdir}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(tdir)), trim_blocks=True,
                             lstrip_blocks=True, keep_trailing_newline=True,
                             undefined=jinja2.StrictUndefined, extensions=["jinja2.ext.do"])
    env.filters["um"] = _um
    env.globals.update(fingers=_fingers, nceil=_nceil, nfloor=_nfloor)
    return env


def _cell_spec(cell: str) -> dict:
    c = spec.cell(cell)
    if not c.get("built") or "topology" not in c or "devices" not in c:
        raise FlowError(f"cell '{cell}' is not built in this release (no topology/devices in the spec data)")
    return c


def render(cell: str, templates: Path | None = None) -> str:
    c = _cell_spec(cell)
    env = environment(templates)
    name = f"{c['topology']}.tcl.j2"
    try:
        tpl = env.get_template(name)
        return tpl.render(cell=cell, dev=c["devices"], ports_spec=c["ports"],
                          t=spec.template())
    except jinja2.TemplateNotFound as e:
        raise FlowError(f"template missing for topology '{c['topology']}': {e}") from e
    except jinja2.TemplateError as e:
        raise FlowError(f"template {name} failed to render: {e}") from e


# ---------------------------------------------------------------- building
# Magic prints these and goes on (no Tcl error): each is a failed build.
_MAGIC_TROUBLE = re.compile(r"(?im)^.*(unrecognized layer|layer names are:|not a valid layer|"
                            r"unknown layer|error while reading|can't abut|is not a legal).*$")


def build(cell: str, out_dir: Path | None = None, *, templates: Path | None = None) -> LayoutResult:
    """Render the cell's template, run Magic, write <cell>.gds and <cell>.lef in
    out_dir (default build/layout/<cell>/), and check the results. Magic runs in
    a staging folder; the outputs replace the previous ones only when every
    check passed, so a failed build leaves the folder as it was."""
    _cell_spec(cell)
    spec.kit_root()
    script_text = render(cell, templates)
    out = Path(out_dir) if out_dir else spec.build_dir("layout", cell)
    out.mkdir(parents=True, exist_ok=True)
    stage = Path(tempfile.mkdtemp(prefix=".stage-", dir=out))
    script = stage / f"{cell}.tcl"
    script.write_text(script_text)
    log = stage / f"{cell}.magic.log"
    tools.magic(script, cwd=stage, log=log)
    trouble = [m.group(0).strip() for m in _MAGIC_TROUBLE.finditer(log.read_text())]
    if trouble:
        raise FlowError(f"Magic reported a problem building {cell}: {' | '.join(trouble[:4])}")
    for suf in (".gds", ".lef", ".mag", ".magicdrc"):
        p = stage / f"{cell}{suf}"
        if not p.is_file() or p.stat().st_size == 0:
            raise FlowError(f"Magic wrote no {p.name} for {cell} (see {log})")
    figures = check_outputs(cell, stage / f"{cell}.gds", stage / f"{cell}.lef", stage / f"{cell}.mag")
    figures["magic_drc"] = read_magic_drc(stage / f"{cell}.magicdrc")
    for suf in OUTPUT_SUFFIXES:
        os.replace(stage / f"{cell}{suf}", out / f"{cell}{suf}")
    shutil.rmtree(stage, ignore_errors=True)
    return LayoutResult(gds=out / f"{cell}.gds", lef=out / f"{cell}.lef", script=out / f"{cell}.tcl",
                        out_dir=out, figures=figures)


def read_magic_drc(path: Path) -> int:
    """Magic's own DRC count written by the script (an early check; KLayout is the gate)."""
    m = re.search(r"(?m)^total: (\d+)$", path.read_text())
    if not m:
        raise FlowError(f"Magic DRC summary unreadable: {path}")
    return int(m.group(1))


def mag_ports(mag: Path) -> list[str]:
    """Port names in index order from Magic's .mag file."""
    names: dict[int, str] = {}
    last = None
    for line in mag.read_text().splitlines():
        f = line.split()
        if f and f[0] in ("rlabel", "flabel"):
            last = f[-1]
        elif f and f[0] == "port" and last is not None:
            idx = int(f[1])
            if idx in names:
                raise FlowError(f"two ports with index {idx} in {mag}")
            names[idx] = last
            last = None
    return [names[i] for i in sorted(names)]


def read_lef(lef: Path) -> dict:
    """A small reader for the LEF Magic writes: macro name, class, site, size,
    pins with direction, use and (layer, rect) shapes."""
    if not lef.is_file():
        raise FlowError(f"LEF missing: {lef}")
    out: dict = {"pins": {}, "order": []}
    pin = None
    layer = None
    in_obs = False
    for raw in lef.read_text().splitlines():
        f = raw.replace(";", " ").split()
        if not f:
            continue
        k = f[0]
        if k == "MACRO":
            out["macro"] = f[1]
        elif k == "CLASS" and pin is None and not in_obs:
            out.setdefault("class", f[1])
        elif k == "SITE" and "macro" in out:
            out["site"] = f[1]
        elif k == "SIZE":
            out["size"] = (float(f[1]), float(f[3]))
        elif k == "PIN":
            pin = {"name": f[1], "shapes": []}
            out["pins"][f[1]] = pin
            out["order"].append(f[1])
        elif k == "DIRECTION" and pin is not None:
            pin["direction"] = f[1]
        elif k == "USE" and pin is not None:
            pin["use"] = f[1]
        elif k == "LAYER":
            layer = f[1]
        elif k == "RECT" and pin is not None and not in_obs:
            pin["shapes"].append((layer, tuple(float(v) for v in f[1:5])))
        elif k == "OBS":
            in_obs = True
        elif k == "END" and len(f) > 1 and pin is not None and f[1] == pin["name"]:
            pin = None
        elif k == "END" and len(f) == 1 and in_obs:
            in_obs = False
    for key in ("macro", "size"):
        if key not in out:
            raise FlowError(f"LEF without {key.upper()}: {lef}")
    return out


def _region(layout, top, ld) -> "object":
    import klayout.db as db
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li))


def read_gds(gds: Path, what: str = "GDS"):
    """Read a GDS into a KLayout layout; a missing or unreadable file raises
    FlowError naming `what` (e.g. "kit GDS")."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(f"{what} missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as e:  # KLayout raises RuntimeError on a damaged file
        raise FlowError(f"{what} unreadable: {gds}: {' '.join(str(e).split())}") from e
    return layout


def gds_top(gds: Path, cell: str):
    """Read a GDS and return (layout, top cell); the named cell must be the only top."""
    layout = read_gds(gds)
    tops = [c.name for c in layout.top_cells()]
    if tops != [cell]:
        raise FlowError(f"GDS {gds.name} has top cells {tops}, expected [{cell}]")
    return layout, layout.cell(cell)


def gate_counts(layout, top) -> tuple[int, int]:
    """(all gates, gates inside NWell): each finger is one Activ-and-GatPoly region."""
    gates = (_region(layout, top, ACTIV) & _region(layout, top, GATPOLY)).merged()
    in_nw = gates & _region(layout, top, NWELL)
    return gates.count(), in_nw.merged().count()


def psd_edge_bands() -> list[tuple[float, float]]:
    """The y bands where a cell's pSD meets its side edges: the kit's VSS
    tie-strip band (kit_row.psd_bands[0]) at each kit row boundary that is a
    VSS rail within the cell height (the bottom edge and every second kit row
    boundary above it), as the kit's cells draw it."""
    t = spec.template()
    kr = t["kit_row"]
    lo, hi = kr["psd_bands"][0]
    out = []
    k = 0
    while k * kr["height"] <= spec.cell_height() + 1e-9:
        if k % 2 == 0:
            y = k * kr["height"]
            out.append((round(y + lo, 4), round(y + hi, 4)))
        k += 1
    return out


def check_outputs(cell: str, gds: Path, lef: Path, mag: Path) -> dict:
    c = _cell_spec(cell)
    t = spec.template()
    layout, top = gds_top(gds, cell)
    # device count per type
    n_all, n_p = gate_counts(layout, top)
    want_all = sum(d["nf"] for d in c["devices"].values())
    want_p = sum(d["nf"] for d in c["devices"].values() if _is_pmos(d))
    if (n_all, n_p) != (want_all, want_p):
        raise FlowError(f"{cell}: {n_all} gates ({n_p} in NWell) in the GDS, "
                        f"spec data has {want_all} fingers ({want_p} PMOS)")
    # ports and their order
    want = [p["name"] for p in c["ports"]]
    got = mag_ports(mag)
    if got != want:
        raise FlowError(f"{cell}: port order {got} differs from the spec data's {want}")
    info = read_lef(lef)
    if sorted(info["pins"]) != sorted(want):
        raise FlowError(f"{cell}: LEF pins {sorted(info['pins'])} differ from the spec data's {sorted(want)}")
    if info["macro"] != cell:
        raise FlowError(f"{cell}: LEF macro is {info['macro']}")
    # size: whole tracks by whole sites
    w, h = info["size"]
    height = spec.cell_height()
    if abs(h - height) > 1e-4:
        raise FlowError(f"{cell}: LEF height {h} is not the template's {height}")
    sites = w / t["site"]["width"]
    if abs(sites - round(sites)) > 1e-4:
        raise FlowError(f"{cell}: LEF width {w} is not a whole number of {t['site']['width']} sites")
    # the stated NWell: over the cell's width from nwell.bottom, and from the
    # kit's top-row NWell edge (nwell.row_bottom) to nwell.top past each side
    # edge by kit_row.nwell_overhang, as the kit's cells draw it
    import klayout.db as db
    nw = t["nwell"]
    ov = t["kit_row"]["nwell_overhang"]
    um = lambda v: round(v * 1000)  # noqa: E731
    band = (db.Region(db.Box(0, um(nw["bottom"]), um(w), um(nw["row_bottom"])))
            + db.Region(db.Box(um(-ov), um(nw["row_bottom"]), um(w + ov), um(nw["top"])))).merged()
    got_nw = _region(layout, top, NWELL).merged()
    if not (got_nw ^ band).is_empty():
        raise FlowError(f"{cell}: NWell is not the template's stated shape (from {nw['bottom']} over the "
                        f"width, from {nw['row_bottom']} to {nw['top']} past the side edges by {ov})")
    psd = t["psd"]
    inside = _region(layout, top, PSD) & _region(layout, top, NWELL)
    pband = db.Region(db.Box(0, um(psd["bottom"]), um(w), um(psd["top"])))
    if not (inside - pband).is_empty():
        raise FlowError(f"{cell}: pSD inside the NWell leaves the template's stated band "
                        f"{psd['bottom']}..{psd['top']}")
    # pSD meets the side edges only over the kit rows' VSS tie-strip bands (each
    # band whole where it meets one), and never passes them
    allp = _region(layout, top, PSD).merged()
    bands = db.Region()
    for y0, y1 in psd_edge_bands():
        bands += db.Region(db.Box(-10 ** 7, um(y0), 10 ** 7, um(y1)))
    eps = 5                       # a 5 nm strip inside each side edge
    for x0, x1 in ((0, eps), (um(w) - eps, um(w))):
        strip = db.Region(db.Box(x0, -10 ** 7, x1, 10 ** 7))
        got = (allp & strip).merged()
        want = (bands & strip).merged()
        if not (got - want).is_empty() or not (want.interacting(got) - got).is_empty():
            raise FlowError(f"{cell}: pSD at a side edge is not the kit rows' VSS tie-strip bands "
                            f"{psd_edge_bands()}")
    if not (allp - db.Region(db.Box(0, -10 ** 7, um(w), 10 ** 7))).is_empty():
        raise FlowError(f"{cell}: pSD past a side edge")
    return {"width": w, "height": h, "sites": round(sites), "area": round(w * h, 4),
            "gates": n_all, "pmos_gates": n_p}


# ---------------------------------------------------------------- views
def site_lef_text() -> str:
    t = spec.template()
    return ("VERSION 5.7 ;\n"
            f"SITE {t['site']['name']}\n"
            "  CLASS CORE ;\n"
            "  SYMMETRY X Y ;\n"
            f"  SIZE {t['site']['width']:.3f} BY {spec.cell_height():.3f} ;\n"
            f"END {t['site']['name']}\n"
            "END LIBRARY\n")


def install(cell: str, lef: Path | None = None) -> Path:
    """Copy the built LEF into cells/<cell>/<cell>.lef and write cells/imc_site.lef."""
    _cell_spec(cell)
    src = Path(lef) if lef else spec.BUILD / "layout" / cell / f"{cell}.lef"
    info = read_lef(src)
    if info["macro"] != cell:
        raise FlowError(f"{src} holds macro {info['macro']}, not {cell}")
    dst = spec.cell_dir(cell) / f"{cell}.lef"
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, dst)
    (spec.CELLS / "imc_site.lef").write_text(site_lef_text())
    return dst


# ---------------------------------------------------------------- array
# The abutment array (immuneclock library specification, section 8: the kit's
# run_drc.py reports zero errors on an abutment array). The library cells abut
# each other as in a block (side by side, rows flipped to share a rail), and
# each one also sits among kit cells, as the demonstration block of section 7
# places them: a kit cell abutting each side of it in every kit row it spans,
# and a full kit row below the bottom row and above the top row. The kit cells
# are instances of the kit's own cells, read in place from the kit's GDS (never
# copied into the library or renamed; the array GDS is built output).
PR_BOUNDARY = (189, 4)                 # prBoundary: a cell's placement boundary
KIT_FILL = "sg13g2_fill_1"             # one site wide: pads a kit row to its width
KIT_SIDE = ("sg13g2_buf_4", "sg13g2_fill_1")        # beside a library cell (see _side)
KIT_ROW_REPEAT = ("sg13g2_buf_4", "sg13g2_fill_1")  # the full kit rows, repeated
KIT_CELLS = ("sg13g2_buf_4", "sg13g2_fill_1")       # every kit cell the array places
ARRAY_CELLS = ("imc_bias", "imc_sclbuf_x1")

# The macro rows, (cell, orientation) from left to right: row 0 upright; row 1
# flipped above it sharing the VDD rail; row -1 flipped below it sharing the
# VSS rail. R0 upright, MY mirrored left-right, MX flipped top-bottom, R180 both.
ARRAY_ROWS = {
    -1: (("imc_sclbuf_x1", "R180"), ("imc_sclbuf_x1", "MX"), ("imc_bias", "MX")),
    0: (("imc_bias", "R0"), ("imc_sclbuf_x1", "R0"), ("imc_sclbuf_x1", "MY")),
    1: (("imc_sclbuf_x1", "MX"), ("imc_bias", "MX"), ("imc_sclbuf_x1", "R180")),
}
_UPRIGHT = ("R0", "MY")                # VSS at the bottom edge, VDD at the top
_FLIPPED = ("MX", "R180")              # VDD at the bottom edge, VSS at the top


@dataclass(frozen=True)
class Placement:
    """One instance of the array: its placed boundary's lower-left corner (x, y),
    width and height in µm, its orientation, and whether it is a kit cell."""
    cell: str
    orient: str
    x: float
    y: float
    w: float
    h: float
    kit: bool


def _dbu(v: float, what: str) -> int:
    """A positive length in µm as whole nanometres (the GDS database unit)."""
    n = round(v * 1000)
    if n <= 0 or abs(v * 1000 - n) > 1e-6:
        raise FlowError(f"{what} {v} um is not a positive length on the 1 nm grid")
    return n


def kit_rows_per_cell(height: float, kit_row: float) -> int:
    """The number of kit rows a library cell spans: its height over the kit's
    row height, which must be an odd whole number, so that with the cell
    upright its VSS edge meets a kit VSS rail and its VDD edge a kit VDD rail."""
    h, r = _dbu(height, "cell height"), _dbu(kit_row, "kit row height")
    n, rem = divmod(h, r)
    if rem or n % 2 == 0:
        raise FlowError(f"cell height {h / 1000:.3f} um is {h / r:.4f} kit rows of {r / 1000:.3f} um, "
                        f"not an odd whole number: its VSS and VDD edges cannot meet the kit's rails")
    return n


def _side(k: int) -> tuple[str, str]:
    """(the kit cell left of a library cell, the one right of it) in kit row k:
    they alternate by row, so each side of each library cell meets both."""
    return KIT_SIDE[k % 2], KIT_SIDE[(k + 1) % 2]


def array_plan(widths: dict[str, float], height: float, kit_row: float,
               kit_widths: dict[str, float], site: float,
               rows: dict[int, tuple] | None = None) -> list[Placement]:
    """Every instance of the array (a pure function of the sizes given, in µm).

    Each macro row (`rows`, default ARRAY_ROWS) holds its library cells once
    abutting side by side (the row as given) and once each alone; these groups
    are separated, and the row ended on both sides, by kit cells: in every kit
    row a group spans, a kit cell abuts its left and its right side (_side),
    padded with fill to a common column width. The macro rows share their
    rails; in each, kit row j from the bottom is upright (R0) where the row's
    bottom rail type repeats (VSS meets VSS) and flipped (MX) between. A full
    kit row lies below the bottom macro row and above the top one, sharing
    their outer rails, of KIT_ROW_REPEAT repeated and fill to the array's
    width: the greatest macro row's, to which every kit row is padded.

    Raises FlowError when the cell height is not an odd number of kit rows, a
    width is not a whole number of sites, the fill is not one site wide, a
    size is missing, a row's orientations do not match its flip, or the rows
    are not consecutive."""
    rows = ARRAY_ROWS if rows is None else rows
    n = kit_rows_per_cell(height, kit_row)
    H, R, S = _dbu(height, "cell height"), _dbu(kit_row, "kit row height"), _dbu(site, "site width")
    lib = {c: _dbu(w, f"width of {c}") for c, w in widths.items()}
    kit = {c: _dbu(w, f"width of kit cell {c}") for c, w in kit_widths.items()}
    for c, w in list(lib.items()) + list(kit.items()):
        if w % S:
            raise FlowError(f"{c}: width {w / 1000:.3f} um is not a whole number of {S / 1000:.3f} um sites")
    for c in dict.fromkeys(KIT_SIDE + KIT_ROW_REPEAT + (KIT_FILL,)):
        if c not in kit:
            raise FlowError(f"no width for kit cell {c}")
    if kit[KIT_FILL] != S:
        raise FlowError(f"{KIT_FILL} is {kit[KIT_FILL] / 1000:.3f} um wide, not one {S / 1000:.3f} um site")
    keys = sorted(rows)
    if not keys or keys != list(range(keys[0], keys[0] + len(keys))):
        raise FlowError(f"array rows {keys} are not consecutive: rows must share their rails")
    # a kit column beside a group: at its outer end the widest side cell; between
    # two groups the widest pair of a right and a left neighbour
    end_w = max(kit[c] for c in KIT_SIDE)
    gap_w = max(kit[_side(k)[1]] + kit[_side(k)[0]] for k in (0, 1))
    plan: list[tuple] = []          # (cell, orient, x, y, w, h, kit) in nm

    def fill(x0: int, x1: int, y: int, orient: str) -> None:
        if x1 < x0 or (x1 - x0) % kit[KIT_FILL]:
            raise FlowError(f"kit row at y={y / 1000:.3f} um: {(x1 - x0) / 1000:.3f} um cannot be filled")
        for x in range(x0, x1, kit[KIT_FILL]):
            plan.append((KIT_FILL, orient, x, y, kit[KIT_FILL], R, True))

    kit_rows: list[tuple[int, str, int]] = []      # (y, orientation, x where the row ends)
    for r in keys:
        items = [tuple(i) for i in rows[r]]
        flipped = r % 2 != 0
        for c, o in items:
            if c not in lib:
                raise FlowError(f"no width for library cell {c}")
            if o not in (_FLIPPED if flipped else _UPRIGHT):
                raise FlowError(f"array row {r} is {'flipped' if flipped else 'upright'}; {c} is placed {o}")
        groups = [[i] for i in items] + ([items] if len(items) > 1 else [])
        y0 = r * H
        spans = []                 # (x0, x1) of each group
        x = end_w
        for g in groups:
            x0 = x
            for c, o in g:
                plan.append((c, o, x, y0, lib[c], H, False))
                x += lib[c]
            spans.append((x0, x))
            x += gap_w
        x_end = spans[-1][1] + end_w
        for j in range(n):
            k = r * n + j                        # the kit row's index in the array
            y = y0 + j * R
            # an upright macro row has VSS at its bottom edge, so its kit rows
            # 0, 2, ... are upright (VSS at their bottom); a flipped one has
            # VDD there, so its kit rows 0, 2, ... are flipped
            orient = "R0" if (j % 2 == 0) != flipped else "MX"
            left, right = _side(k)
            edges = [0] + [e for s in spans for e in s] + [x_end]
            for i in range(0, len(edges), 2):
                a, b = edges[i], edges[i + 1]       # a kit column from a to b
                xa = a                              # after the group on its left
                if i > 0:
                    plan.append((right, orient, a, y, kit[right], R, True))
                    xa = a + kit[right]
                xb = b                              # before the group on its right
                if i + 2 < len(edges):
                    xb = b - kit[left]
                    plan.append((left, orient, xb, y, kit[left], R, True))
                fill(xa, xb, y, orient)
            kit_rows.append((y, orient, x_end))
    width = max(x_end for _, _, x_end in kit_rows)        # the widest macro row
    for y, orient, x_end in kit_rows:
        fill(x_end, width, y, orient)
    # the kit rows below and above: an upright kit cell has VSS at its bottom
    # edge and VDD at its top; each takes the rail type of the edge it shares
    bottom_vdd = keys[0] % 2 != 0            # a flipped row has VDD at its bottom edge
    top_vss = keys[-1] % 2 != 0              # and VSS at its top edge
    for y, orient in ((keys[0] * H - R, "R0" if bottom_vdd else "MX"),
                      ((keys[-1] + 1) * H, "R0" if top_vss else "MX")):
        x, i = 0, 0
        while x + kit[KIT_ROW_REPEAT[i % len(KIT_ROW_REPEAT)]] <= width:
            c = KIT_ROW_REPEAT[i % len(KIT_ROW_REPEAT)]
            plan.append((c, orient, x, y, kit[c], R, True))
            x += kit[c]
            i += 1
        fill(x, width, y, orient)
    return [Placement(c, o, x / 1000, y / 1000, w / 1000, h / 1000, k) for c, o, x, y, w, h, k in plan]


def kit_gds_rel() -> str:
    """The kit's standard-cell GDS, relative to the kit: the file the spec data
    names for its reference cell (kit_references), which holds every kit cell
    the array places."""
    return spec.load()["kit_references"]["cells"][KIT_SIDE[0]]["gds"]


def _boundary(layout, cell, where: str):
    """The cell's prBoundary box (database units): it must exist and start at the origin."""
    box = _region(layout, cell, PR_BOUNDARY).bbox()
    if box.empty():
        raise FlowError(f"{where}: no cell boundary (prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]})")
    if box.left != 0 or box.bottom != 0:
        raise FlowError(f"{where}: boundary does not start at the origin")
    return box


def read_kit_cells(kit_gds: Path | None = None, names: tuple[str, ...] = KIT_CELLS):
    """The kit's standard-cell GDS (default $PDK_ROOT/ihp-sg13g2/<kit_gds_rel()>, read
    in place) and the named cells in it: (layout, {name: cell}, {name: boundary
    box}). A missing or unreadable file, a cell missing from it or one without
    a boundary at the origin raises FlowError."""
    path = Path(kit_gds) if kit_gds is not None else spec.kit_file(kit_gds_rel())
    lay = read_gds(path, "kit GDS")
    if abs(lay.dbu - 0.001) > 1e-12:
        raise FlowError(f"{path}: database unit {lay.dbu}, expected 0.001")
    cells, boxes = {}, {}
    for n in names:
        c = lay.cell(n)
        if c is None:
            raise FlowError(f"kit cell {n} not in {path}")
        cells[n] = c
        boxes[n] = _boundary(lay, c, f"kit cell {n} in {path}")
    return lay, cells, boxes


def _orient_trans(orient: str, x: int, y: int, w: int, h: int):
    """The transformation that puts a cell's boundary (0, 0, w, h) on the box
    (x, y, x + w, y + h) in the given orientation."""
    import klayout.db as db
    return {"R0": db.Trans(0, False, x, y),
            "MY": db.Trans(2, True, x + w, y),         # mirror about the y axis
            "MX": db.Trans(0, True, x, y + h),         # mirror about the x axis
            "R180": db.Trans(2, False, x + w, y + h)}[orient]


def build_array(out_dir: Path | None = None, *, sources: dict[str, Path] | None = None,
                kit_gds: Path | None = None) -> Path:
    """Write <out_dir>/imc_array.gds: the built cells and the kit's cells placed
    as array_plan says. Sources default to build/layout/<cell>/<cell>.gds, the
    kit's cells are read from the kit's GDS (read_kit_cells; kit_gds replaces
    it). The kit row height is the boundary height of the kit's row cell
    (template.kit_row.cell in the spec data);
    every kit cell placed must have it, every library cell the template's
    height. When any input cannot be read or placed, FlowError, and an
    imc_array.gds left in out_dir by an earlier run is removed (the DRC step
    never judges an array this run did not build)."""
    out = Path(out_dir) if out_dir else spec.BUILD / "layout" / ARRAY
    try:
        layout = _array_layout(sources, kit_gds)
    except FlowError:
        (out / f"{ARRAY}.gds").unlink(missing_ok=True)
        raise
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{ARRAY}.gds"
    fd, tmp = tempfile.mkstemp(prefix=f".{ARRAY}-", suffix=".gds", dir=out)
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, path)        # readers never see a half-written file
    finally:
        Path(tmp).unlink(missing_ok=True)
    return path


def _array_layout(sources: dict[str, Path] | None, kit_gds: Path | None):
    """The array's layout in memory (see build_array)."""
    import klayout.db as db
    src = {n: spec.BUILD / "layout" / n / f"{n}.gds" for n in ARRAY_CELLS}
    src.update(sources or {})
    libs = {}
    for n in ARRAY_CELLS:
        lib, cell = gds_top(Path(src[n]), n)
        if abs(lib.dbu - 0.001) > 1e-12:
            raise FlowError(f"{src[n]}: database unit {lib.dbu}, expected 0.001")
        libs[n] = (cell, _boundary(lib, cell, str(src[n])), lib)     # the layout kept alive
    kit_lay, kit_cells, kit_boxes = read_kit_cells(kit_gds)   # kit_lay keeps the cells alive
    clash = set(ARRAY_CELLS) & set(KIT_CELLS)
    if clash:
        raise FlowError(f"library cells named like kit cells: {sorted(clash)}")
    height = spec.cell_height()
    hd = round(height * 1000)
    for n, (_, box, _) in libs.items():
        if box.height() != hd:
            raise FlowError(f"{src[n]}: boundary height {box.height() / 1000:.3f} um is not the "
                            f"template's {height:.3f} um")
    row_cell = spec.template()["kit_row"]["cell"]
    if row_cell not in kit_boxes:
        raise FlowError(f"the kit row's cell {row_cell} is not among the array's kit cells {sorted(kit_boxes)}")
    row = kit_boxes[row_cell].height()
    for n, box in kit_boxes.items():
        if box.height() != row:
            raise FlowError(f"kit cell {n}: boundary height {box.height() / 1000:.3f} um is not the "
                            f"kit row's {row / 1000:.3f} um ({row_cell})")
    plan = array_plan({n: b.width() / 1000 for n, (_, b, _) in libs.items()}, height, row / 1000,
                      {n: b.width() / 1000 for n, b in kit_boxes.items()}, spec.template()["site"]["width"])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ARRAY)
    cells = {}
    for n, c in [(n, c) for n, (c, _, _) in libs.items()] + list(kit_cells.items()):
        new = layout.create_cell(n)
        new.copy_tree(c)
        cells[n] = new
    for p in plan:
        t = _orient_trans(p.orient, round(p.x * 1000), round(p.y * 1000), round(p.w * 1000), round(p.h * 1000))
        top.insert(db.CellInstArray(cells[p.cell].cell_index(), t))
    return layout
