"""LEF-to-layout check (immuneclock library specification, sections 3 and 9:
"a LEF pin moved off its shape" is caught).

For a cell's LEF and GDS: the macro, class, site and SIZE (height in whole
tracks, width in whole sites, equal to the GDS cell boundary); the pins equal
the spec data's ports with their layers and directions; every pin rectangle
lies on a GDS shape of the same layer that carries the pin's label; and the
pins sit on the template's tracks: Metal2 pins centred on x = k * pitch
(k >= 1), differential pairs on adjacent tracks, vbn on the Metal3 bias track
over the full width, VDD and VSS covering the Metal1 rails centred on the top
and bottom edges over the full width.
"""
from __future__ import annotations

from pathlib import Path

from . import layout, spec
from .spec import FlowError
from .verdict import Verdict

NM = 1000          # database units per µm in the GDS Magic writes
TOL = 0.0005       # µm: LEF coordinates are written with 3 decimals


def _nm(v: float) -> int:
    return round(v * NM)


def _label_shapes(lay, top, ld: tuple[int, int], name: str):
    """Merged drawing polygons of layer ld that contain a text `name` on the same
    layer's text or pin purpose."""
    import klayout.db as db
    shapes = layout._region(lay, top, ld).merged()
    pts = []
    for purpose in (layout.TEXT_PURPOSE, layout.PIN_PURPOSE, ld[1]):
        li = lay.find_layer(ld[0], purpose)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text_string == name:
                pts.append(it.trans() * db.Point(s.text.x, s.text.y))
            it.next()
    out = db.Region()
    for poly in shapes.each():
        if any(poly.inside(p) for p in pts):          # inside or on an edge
            out.insert(poly)
    return out, len(pts)


def check(cell: str, lef: Path, gds: Path) -> Verdict:
    """Check the LEF against the GDS and the template; one failing verdict lists
    every problem found."""
    import klayout.db as db
    try:
        c = spec.cell(cell)
        t = spec.template()
        info = layout.read_lef(Path(lef))
        lay, top = layout.gds_top(Path(gds), cell)
    except FlowError as e:
        return Verdict("lef", cell, False, detail=str(e))
    bad: list[str] = []
    figs: dict = {}
    # macro, class, site, size
    if info.get("macro") != cell:
        bad.append(f"macro {info.get('macro')} is not {cell}")
    if info.get("class") != "BLOCK":
        bad.append(f"CLASS {info.get('class')} is not BLOCK")
    if info.get("site") != t["site"]["name"]:
        bad.append(f"SITE {info.get('site')} is not {t['site']['name']}")
    w, h = info["size"]
    figs["size"] = [w, h]
    tracks = h / t["track"]
    if abs(tracks - round(tracks)) > 1e-6 or round(tracks) != t["height_tracks"]:
        bad.append(f"height {h} is not {t['height_tracks']} tracks of {t['track']}")
    sites = w / t["site"]["width"]
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        bad.append(f"width {w} is not a whole number of {t['site']['width']} sites")
    bound = layout._region(lay, top, (189, 4)).bbox()
    if bound.empty() or (bound.left, bound.bottom, bound.right, bound.top) != (0, 0, _nm(w), _nm(h)):
        bad.append(f"SIZE {w} x {h} differs from the GDS boundary {bound}")
    # pins against the spec data
    ports = {p["name"]: p for p in c["ports"]}
    if sorted(info["pins"]) != sorted(ports):
        bad.append(f"pins {sorted(info['pins'])} differ from the spec data's ports {sorted(ports)}")
    pitch = t["diff_pins"]["pitch"]
    tracks_of: dict[str, int] = {}
    for name, pin in info["pins"].items():
        p = ports.get(name)
        if p is None:
            continue
        want_dir = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}[p["direction"]]
        if pin.get("direction") != want_dir:
            bad.append(f"{name}: DIRECTION {pin.get('direction')} is not {want_dir}")
        if not pin["shapes"]:
            bad.append(f"{name}: no pin shape")
            continue
        ld = layout.PIN_LAYERS.get(p["layer"])
        labelled, nlab = _label_shapes(lay, top, ld, name)
        if nlab == 0:
            bad.append(f"{name}: no label '{name}' on {p['layer']} in the GDS")
        for lname, r in pin["shapes"]:
            if lname != p["layer"]:
                bad.append(f"{name}: pin shape on {lname}, the spec data says {p['layer']}")
                continue
            box = db.Region(db.Box(_nm(r[0]), _nm(r[1]), _nm(r[2]), _nm(r[3])))
            if not (box - labelled).is_empty():
                bad.append(f"{name}: pin rectangle {r} is not on a {p['layer']} shape labelled {name}")
            if r[0] < -TOL or r[2] > w + TOL:
                bad.append(f"{name}: pin rectangle {r} leaves the cell's width")
        rects = [r for lname, r in pin["shapes"] if lname == p["layer"]]
        if not rects:
            continue
        if name in ("VDD", "VSS"):
            y = h if name == "VDD" else 0.0
            half = t["rails"]["width"] / 2
            if t["rails"]["layer"] != p["layer"]:
                bad.append(f"{name}: on {p['layer']}, the template's rails are on {t['rails']['layer']}")
            if not any(r[0] <= TOL and r[2] >= w - TOL and r[1] <= y - half + TOL and r[3] >= y + half - TOL
                       for r in rects):
                bad.append(f"{name}: no pin rectangle covers the {t['rails']['width']} rail centred on "
                           f"y={y} over the full width")
        elif name == "vbn":
            bt = t["bias_track"]
            yc = bt["offset_tracks"] * bt["pitch"]
            ok = any(abs(r[0]) <= TOL and abs(r[2] - w) <= TOL and abs((r[1] + r[3]) / 2 - yc) <= TOL
                     and abs((r[3] - r[1]) - bt["width"]) <= TOL for r in rects)
            if bt["layer"] != p["layer"] or not ok:
                bad.append(f"vbn: not the {bt['layer']} bias track centred on y={yc}, "
                           f"{bt['width']} wide, over the full width")
        elif p["layer"] == t["diff_pins"]["layer"]:
            ks = set()
            for r in rects:
                xc = (r[0] + r[2]) / 2
                k = round(xc / pitch)
                if abs(xc - k * pitch) > TOL or k < 1:
                    bad.append(f"{name}: pin centre x={xc:.3f} is not on a track k*{pitch} (k>=1)")
                if abs((r[2] - r[0]) - t["diff_pins"]["width"]) > TOL or (r[3] - r[1]) <= (r[2] - r[0]):
                    bad.append(f"{name}: pin {r} is not a vertical {t['diff_pins']['width']} wide track")
                ks.add(k)
            if len(ks) == 1:
                tracks_of[name] = ks.pop()
            else:
                bad.append(f"{name}: pin shapes on several tracks {sorted(ks)}")
    # differential pairs on adjacent tracks
    pairs: dict[str, list[str]] = {}
    for p in c["ports"]:
        if p.get("pair"):
            pairs.setdefault(p["pair"], []).append(p["name"])
    for key, names in pairs.items():
        ks = [tracks_of.get(n) for n in names]
        figs[f"tracks_{key}"] = ks
        if len(names) != 2 or None in ks or abs(ks[0] - ks[1]) != 1:
            bad.append(f"pair {key} {names} not on adjacent tracks: {ks}")
    if bad:
        return Verdict("lef", cell, False, detail="; ".join(bad), figures=figs)
    return Verdict("lef", cell, True, detail=f"{len(info['pins'])} pins on their shapes and tracks, "
                   f"SIZE {w} x {h}", figures=figs)
