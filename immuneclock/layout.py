"""Layout step: Magic layout of each cell from a jinja2 template per topology.

`build(cell)` renders templates/<topology>.tcl.j2 with the cell's numbers from
the spec data into build/layout/<cell>/<cell>.tcl, runs Magic in batch, and
checks what Magic does not raise: the cell is in the GDS, the gate count per
device type equals the spec data's fingers, the port list and order equal the
spec data's, the size is whole tracks by whole sites, the NWell band is the
template's stated one. `build_array()` writes the abutment array imc_array
(immuneclock library specification, section 8). `install(cell)` copies the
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


def widest_pmos_finger(devices: list[dict]) -> float:
    """The greatest finger width (w/nf) of the PMOS devices among `devices`."""
    ws = [d["w"] / d["nf"] for d in devices if _is_pmos(d)]
    if not ws:
        raise FlowError("no PMOS device: the template's PMOS row is undefined")
    return max(ws)


def pmos_row() -> float:
    """The template's PMOS row height: the widest load finger of the built cells,
    so every cell has the same NWell and pSD edges."""
    return widest_pmos_finger([d for n in spec.built_cells()
                               for d in spec.cell(n).get("devices", {}).values()])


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
                          t=spec.template(), pmos_row=pmos_row())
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


def gds_top(gds: Path, cell: str):
    """Read a GDS and return (layout, top cell); the named cell must be the only top."""
    import klayout.db as db
    if not gds.is_file():
        raise FlowError(f"GDS missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as e:  # KLayout raises RuntimeError on a damaged file
        raise FlowError(f"GDS unreadable: {gds}: {e}") from e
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
def array_plan(widths: dict[str, float], height: float) -> list[tuple[str, str, float, float]]:
    """(cell, orientation, x, y) of each instance's placed box lower-left corner.
    Row 0 upright; row 1 flipped above it sharing the VDD rail; row -1 flipped
    below it sharing the VSS rail. R0 upright, MY mirrored left-right, MX
    flipped top-bottom, R180 both."""
    rows = {
        0: [("imc_bias", "R0"), ("imc_sclbuf_x1", "R0"), ("imc_sclbuf_x1", "MY")],
        1: [("imc_sclbuf_x1", "MX"), ("imc_bias", "MX"), ("imc_sclbuf_x1", "R180")],
        -1: [("imc_sclbuf_x1", "R180"), ("imc_sclbuf_x1", "MX"), ("imc_bias", "MX")],
    }
    plan = []
    for r, items in rows.items():
        x = 0.0
        for name, orient in items:
            plan.append((name, orient, x, r * height))
            x += widths[name]
    return plan


def build_array(out_dir: Path | None = None, *, sources: dict[str, Path] | None = None) -> Path:
    """Write <out_dir>/imc_array.gds: the built cells placed by abutment in three
    rows (see array_plan). Sources default to build/layout/<cell>/<cell>.gds."""
    import klayout.db as db
    out = Path(out_dir) if out_dir else spec.build_dir("layout", ARRAY)
    out.mkdir(parents=True, exist_ok=True)
    names = ["imc_bias", "imc_sclbuf_x1"]
    src = {n: spec.BUILD / "layout" / n / f"{n}.gds" for n in names}
    src.update(sources or {})
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ARRAY)
    widths, cells = {}, {}
    for n in names:
        lib, cell = gds_top(Path(src[n]), n)
        if abs(lib.dbu - 0.001) > 1e-12:
            raise FlowError(f"{src[n]}: database unit {lib.dbu}, expected 0.001")
        bound = _region(lib, cell, (189, 4)).bbox()
        if bound.empty():
            raise FlowError(f"{src[n]}: no cell boundary (prBoundary 189/4)")
        if bound.left != 0 or bound.bottom != 0:
            raise FlowError(f"{src[n]}: boundary does not start at the origin")
        widths[n] = bound.width() / 1000
        new = layout.create_cell(n)
        new.copy_tree(cell)
        cells[n] = new
    height = spec.cell_height()
    hd = round(height * 1000)
    for name, orient, x, y in array_plan(widths, height):
        wd = round(widths[name] * 1000)
        xd, yd = round(x * 1000), round(y * 1000)
        t = {"R0": db.Trans(0, False, xd, yd),
             "MY": db.Trans(2, True, xd + wd, yd),     # mirror about the y axis
             "MX": db.Trans(0, True, xd, yd + hd),     # mirror about the x axis
             "R180": db.Trans(2, False, xd + wd, yd + hd)}[orient]
        top.insert(db.CellInstArray(cells[name].cell_index(), t))
    path = out / f"{ARRAY}.gds"
    fd, tmp = tempfile.mkstemp(prefix=f".{ARRAY}-", suffix=".gds", dir=out)
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, path)        # readers never see a half-written file
    finally:
        Path(tmp).unlink(missing_ok=True)
    return path
