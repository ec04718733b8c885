"""The kit's cells the library is compared with, extracted on equal terms.

immuneclock library specification, section 6: the sg13g2_buf_4 chain of the
measured table is compared on equal terms: its netlist is extracted from the
kit's own layout of sg13g2_buf_4 by the same extraction, in the same style, as
the cell's at that corner (the kit's SPICE netlist has no parasitics).

The spec data's kit_references name each such kit cell: its GDS, SPICE netlist
and LEF under the kit (read in place, never copied) and its ports in the kit
netlist's .subckt order. extract(name) runs the library's Magic extraction
(immuneclock.extract: the same script, the same styles, the same checks of
ports and elements) on the kit's GDS in every style the corner-RC pairs name,
into build/extract/<name>/ under the names the library's cells use
(<name>.pex.spice for ngspice(), <name>.pex.<variant>.spice); netlist(corner,
name) is the one paired with a device corner.

Equal terms (gate kitref): each style's netlist holds the devices of the kit's
SPICE netlist of the cell. The fingers are grouped by model and connections:
the gate, the unordered drain/source pair and the bulk, a port by its name and
any other net as "internal" (so for sg13g2_buf_4: the input inverter's NMOS and
PMOS, gate A, and the output stage's, gate internal, drains on X). Per group
the finger count (kit: ng*m of each card), the total W (kit: w*m, w being the
card's width over its ng fingers) and every finger's L equal the kit's, W and L
within the spec data's kit_references.size_rel (relative). An extracted
netlist holds one card per finger with no ng or m (immuneclock.extract).

A missing GDS or netlist, a cell missing from either, a card that is not read
(no w or l, a non-integer ng or m, an element that is no MOS of the kit's
models) raises FlowError or is a problem of the check: never a pass."""
from __future__ import annotations

import math
from pathlib import Path

from . import extract as ext
from . import netlist as nl
from . import spec, spice
from .spec import FlowError
from .verdict import Verdict

GATE = "kitref"
INTERNAL = "internal"


# ---------------------------------------------------------------- spec data

def _section() -> dict:
    d = spec.load().get("kit_references")
    if not isinstance(d, dict) or not isinstance(d.get("cells"), dict) or not d["cells"]:
        raise FlowError("spec data has no kit_references.cells")
    return d


def references() -> list[str]:
    """The kit cells the library is compared with, in the spec data's order."""
    return list(_section()["cells"])


def size_rel() -> float:
    """The relative tolerance on the total W and each L (spec data)."""
    x = _section().get("size_rel")
    if not isinstance(x, (int, float)) or not math.isfinite(x) or not 0 < x < 0.01:
        raise FlowError(f"spec data kit_references.size_rel is not a number in (0, 0.01): {x!r}")
    return float(x)


def reference(name: str = "sg13g2_buf_4") -> dict:
    """{name, gds, spice, lef, ports}: the kit's files (each must exist under the
    kit) and the ports in order."""
    cells = _section()["cells"]
    if name not in cells:
        raise FlowError(f"unknown kit reference '{name}' (known: {', '.join(cells)})")
    row = cells[name]
    if not isinstance(row, dict):
        raise FlowError(f"kit_references.cells.{name} is not a mapping")
    out: dict = {"name": name}
    for key in ("gds", "spice", "lef"):
        if not isinstance(row.get(key), str) or not row[key]:
            raise FlowError(f"kit_references.cells.{name}: no {key} file")
        out[key] = spec.kit_file(row[key])
    ports = row.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and p for p in ports) \
            or len(set(ports)) != len(ports):
        raise FlowError(f"kit_references.cells.{name}: ports missing or not distinct names: {ports!r}")
    out["ports"] = list(ports)
    return out


# ---------------------------------------------------------------- devices

def _node(n: str, ports: list[str]) -> str:
    return n if n in ports else INTERNAL


def _key(model: str, nodes: list[str], ports: list[str]) -> str:
    d, g, s, b = (_node(n, ports) for n in nodes)
    ds = ",".join(sorted((d, s)))
    return f"{model} g={g} d/s={ds} b={b}"


def _count(text: str, where: str, key: str) -> int:
    v = nl.value(text)
    if v != int(v) or v < 1:
        raise FlowError(f"{where}: {key}={text} is not a positive whole number")
    return int(v)


def kit_devices(path: Path, name: str, ports: list[str]) -> dict[str, dict]:
    """{group: {"fingers", "w" (um, total), "l" (um, one per finger, sorted)}} of
    the kit netlist's .subckt `name`; raises FlowError on anything not read."""
    subs = nl.read_file(path)
    if name not in subs:
        raise FlowError(f"kit netlist {path}: no .subckt {name}")
    if subs[name].ports != ports:
        raise FlowError(f"kit netlist {path}: .subckt {name} ports {' '.join(subs[name].ports)} "
                        f"differ from the spec data's {' '.join(ports)}")
    groups: dict[str, dict] = {}
    for where, e in nl.flat_devices(subs, name):
        where = f"kit netlist {name} {where}"
        if e.kind != "X" or e.ref not in ext.MOS_MODELS:
            raise FlowError(f"{where}: {e.ref or e.kind} is no MOS card of {', '.join(ext.MOS_MODELS)}")
        if len(e.nodes) != 4:
            raise FlowError(f"{where}: {len(e.nodes)} nodes on a MOS card")
        for k in ("w", "l"):
            if k not in e.params:
                raise FlowError(f"{where}: no {k}=")
        ng = _count(e.params.get("ng", "1"), where, "ng")
        m = _count(e.params.get("m", "1"), where, "m")
        w, l = nl.value(e.params["w"]) * 1e6, nl.value(e.params["l"]) * 1e6
        if not (w > 0 and l > 0):
            raise FlowError(f"{where}: w or l not positive")
        g = groups.setdefault(_key(e.ref, e.nodes, ports), {"fingers": 0, "w": 0.0, "l": []})
        g["fingers"] += ng * m
        g["w"] += w * m
        g["l"] += [l] * (ng * m)
    if not groups:
        raise FlowError(f"kit netlist {path}: .subckt {name} holds no MOS card")
    for g in groups.values():
        g["l"].sort()
    return groups


def extracted_devices(path: Path, name: str, ports: list[str]) -> tuple[dict[str, dict], list[str]]:
    """(groups as in kit_devices, problems) of an extracted netlist: one card per
    finger; the element problems are immuneclock.extract's (mos_count)."""
    got, problems = ext.mos_count(path, name)
    if problems:
        return {}, problems
    groups: dict[str, dict] = {}
    for where, e in nl.flat_devices(nl.read_file(path), name):
        if e.kind != "X":
            continue
        try:
            w, l = nl.value(e.params["w"]) * 1e6, nl.value(e.params["l"]) * 1e6
        except FlowError as exc:
            problems.append(f"{where}: {exc}")
            continue
        g = groups.setdefault(_key(e.ref, e.nodes, ports), {"fingers": 0, "w": 0.0, "l": []})
        g["fingers"] += 1
        g["w"] += w
        g["l"].append(l)
    for g in groups.values():
        g["l"].sort()
    return groups, problems


def _close(a: float, b: float, rel: float) -> bool:
    return abs(a - b) <= rel * abs(b)


def compare(got: dict[str, dict], want: dict[str, dict], rel: float) -> list[str]:
    """Every difference between extracted and kit device groups (empty: equal)."""
    out = []
    for key in sorted(set(got) | set(want)):
        g = got.get(key, {"fingers": 0, "w": 0.0, "l": []})
        k = want.get(key, {"fingers": 0, "w": 0.0, "l": []})
        if g["fingers"] != k["fingers"]:
            out.append(f"{key}: {g['fingers']} fingers, the kit netlist {k['fingers']}")
            continue
        if not _close(g["w"], k["w"], rel):
            out.append(f"{key}: total W {g['w']:.6g} um, the kit netlist {k['w']:.6g} um "
                       f"(relative {abs(g['w'] - k['w']) / k['w']:.3g} > {rel:g})")
        bad = [(a, b) for a, b in zip(g["l"], k["l"]) if not _close(a, b, rel)]
        if bad:
            out.append(f"{key}: L {bad[0][0]:.6g} um, the kit netlist {bad[0][1]:.6g} um")
    return out


def per_model(groups: dict[str, dict]) -> dict[str, dict]:
    """{model: {"fingers", "w_um", "l_um"}} summed over the groups (for reports)."""
    out: dict[str, dict] = {}
    for key, g in groups.items():
        m = out.setdefault(key.split()[0], {"fingers": 0, "w_um": 0.0, "l_um": set()})
        m["fingers"] += g["fingers"]
        m["w_um"] += g["w"]
        m["l_um"] |= {round(x, 6) for x in g["l"]}
    return {k: {"fingers": v["fingers"], "w_um": round(v["w_um"], 6), "l_um": sorted(v["l_um"])}
            for k, v in sorted(out.items())}


def check_netlist(path: Path, ref: dict, mode: str = "pex") -> list[str]:
    """Problems of an extracted netlist of the kit cell `ref` (empty: it passes):
    the .subckt with the reference's ports in order, MOS cards of the kit's
    models (capacitors in mode pex, none in lvs), and the devices on equal terms
    with the kit netlist."""
    name, ports = ref["name"], ref["ports"]
    problems, counts = ext.netlist_problems(path, name, ports, mode)
    if counts is None:
        return problems
    try:
        got, more = extracted_devices(Path(path), name, ports)
        want = kit_devices(Path(ref["spice"]), name, ports)
        rel = size_rel()
    except FlowError as exc:
        return problems + [str(exc)]
    # extracted_devices repeats mos_count's element problems, given once above
    return problems + [x for x in more if x not in problems] + compare(got, want, rel)


# ---------------------------------------------------------------- extraction

def _dir(name: str, out_dir: Path | None) -> Path:
    return Path(out_dir) if out_dir is not None else spec.build_dir("extract", name)


def extract(name: str = "sg13g2_buf_4", out_dir: Path | None = None, mode: str = "pex",
            ref: dict | None = None) -> Path:
    """The kit cell extracted from the kit's GDS by immuneclock.extract, every
    corner-RC style in mode pex (returns the nominal <name>.pex.spice), or the
    LVS netlist; each checked on equal terms (FlowError otherwise). out_dir
    defaults to build/extract/<name>/. `ref` replaces the spec data's row (tests)."""
    ref = ref if ref is not None else reference(name)
    return ext.extract(Path(ref["gds"]), ref["name"], _dir(ref["name"], out_dir), mode,
                       ports=ref["ports"], check=lambda p, m: check_netlist(p, ref, m))


def paths(name: str = "sg13g2_buf_4", out_dir: Path | None = None) -> dict[str, Path]:
    """{style: the pex netlist's path} for every style the corner-RC pairs name."""
    d = Path(out_dir) if out_dir is not None else spec.BUILD / "extract" / name
    return {st: d / ext.style_name(name, st) for st in ext.pex_styles()}


def netlist(corner: str, name: str = "sg13g2_buf_4") -> Path:
    """The kit cell's netlist in the style paired with `corner` (the measured
    table's); FlowError when it is not there."""
    if name not in references():
        raise FlowError(f"unknown kit reference '{name}' (known: {', '.join(references())})")
    p = spec.BUILD / "extract" / name / spice.pex_name(name, corner)
    if not p.is_file():
        raise FlowError(f"netlist missing: {p} (the extraction extract-pex:{name} makes it)")
    return p


# ---------------------------------------------------------------- the gate

def gate(name: str = "sg13g2_buf_4", netlists: dict[str, Path] | None = None,
         ref: dict | None = None) -> Verdict:
    """Gate kitref: every style's extracted netlist of the kit cell on equal terms
    with the kit's SPICE netlist. `netlists` {style: path} replaces build/extract/<name>/."""
    try:
        ref = ref if ref is not None else reference(name)
        name = ref["name"]
        nets = paths(name)
        if netlists is not None:
            nets = {st: Path(netlists[st]) if st in netlists else None for st in nets}
        rel = size_rel()
        want = kit_devices(Path(ref["spice"]), name, ref["ports"])
    except FlowError as exc:
        return Verdict(GATE, name, False, "-", f"could not run: {exc}")
    figures = {"size_rel": rel, "kit": per_model(want)}
    for st, p in nets.items():
        if p is None:
            return Verdict(GATE, name, False, "-", f"{st}: no netlist given", figures)
        problems = check_netlist(p, ref, "pex")
        if problems:
            return Verdict(GATE, name, False, "-", f"{st} {p.name}: " + "; ".join(problems[:3]), figures)
        figures[st] = per_model(extracted_devices(p, name, ref["ports"])[0])
    kit = figures["kit"]
    detail = (f"{', '.join(nets)}: "
              + ", ".join(f"{m} {v['fingers']} fingers W {v['w_um']:g} um L "
                          + "/".join(f"{x:g}" for x in v["l_um"]) + " um" for m, v in kit.items())
              + f", {len(want)} connection groups, equal to the kit netlist within {rel:g}")
    return Verdict(GATE, name, True, "-", detail, figures)
