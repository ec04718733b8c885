"""Session fixtures and damaged-input makers of the extraction and LVS steps
(tests/test_extract.py, tests/test_lvs.py).

- lvs_real(cell): the cell rebuilt from source once a session (its layout, then
  Magic's LVS extraction, then the LVS gate); returns an LvsRun.
- lvs_pex(cell): Magic's parasitic-C netlists of the cell (every corner-RC style),
  extracted once a session from lvs_real's GDS.
- netgen_self_report: a genuine netgen report and JSON of imc_sclbuf_x1's
  schematic against itself, the base the parser tests damage.
- Damaged copies, each written under a tmp folder: GDS copies made with KLayout
  (two labels swapped, the substrate ties removed, the contacts of one gate-poly
  node removed) and schematic copies (a device's W or L scaled, two ports swapped in
  the .subckt line).
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from immuneclock import extract, kitlayers, lvs, spec
from immuneclock.verdict import Verdict

LVS_CELLS = tuple(spec.built_cells())


@dataclass
class LvsRun:
    cell: str
    gds: Path
    netlist: Path             # Magic's LVS netlist
    schematic: Path
    verdict: Verdict
    dir: Path
    seconds: dict = field(default_factory=dict)


def schematic(cell: str) -> Path:
    return spec.cell_dir(cell) / f"{cell}.spice"


def sch_copy(d: Path, cell: str = "imc_sclbuf_x1") -> Path:
    """A copy of the schematic as the other side of a self compare (netgen refuses
    to compare two cells of one file)."""
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{cell}.self.spice"
    p.write_text(schematic(cell).read_text())
    return p


def run_lvs(cell: str, gds: Path, sch: Path, out: Path) -> tuple[Verdict, Path]:
    """Extraction then LVS of a (possibly damaged) GDS against a schematic."""
    net = extract.extract(gds, cell, out / "extract", "lvs")
    return lvs.run(cell, net, sch, out / "lvs"), net


# ------------------------------------------------------------ real runs ---

@pytest.fixture(scope="session")
def lvs_real(tmp_path_factory):
    """lvs_real(cell) -> LvsRun, each cell once a session."""
    from immuneclock import layout
    cache: dict[str, LvsRun] = {}

    def get(cell: str) -> LvsRun:
        if cell not in cache:
            d = tmp_path_factory.mktemp(f"lvs_{cell}")
            t0 = time.monotonic()
            res = layout.build(cell, out_dir=d / "layout")
            t1 = time.monotonic()
            net = extract.extract(res.gds, cell, d / "extract", "lvs")
            t2 = time.monotonic()
            v = lvs.run(cell, net, schematic(cell), d / "lvs")
            t3 = time.monotonic()
            cache[cell] = LvsRun(cell, Path(res.gds), net, schematic(cell), v, d,
                                 {"layout": t1 - t0, "extract": t2 - t1, "lvs": t3 - t2})
        return cache[cell]
    return get


@pytest.fixture(scope="session")
def lvs_pex(lvs_real, tmp_path_factory):
    """lvs_pex(cell) -> {style: netlist} of Magic's parasitic-C extraction."""
    cache: dict[str, dict] = {}

    def get(cell: str) -> dict:
        if cell not in cache:
            run = lvs_real(cell)
            d = tmp_path_factory.mktemp(f"pex_{cell}")
            nominal = extract.extract(run.gds, cell, d, "pex")
            out = {}
            for st in extract.pex_styles():
                v = st[len("ngspice("):-1]
                out[st] = d / (f"{cell}.pex.{v}.spice" if v else f"{cell}.pex.spice")
            assert out[extract.NOMINAL_STYLE] == nominal
            cache[cell] = out
        return cache[cell]
    return get


@pytest.fixture(scope="session")
def netgen_self_report(tmp_path_factory):
    """(report text, JSON text) of netgen on imc_sclbuf_x1's schematic against
    itself: a genuine passing report for the parser tests to damage."""
    cell = "imc_sclbuf_x1"
    d = tmp_path_factory.mktemp("netgen_self")
    v = lvs.run(cell, sch_copy(d, cell), schematic(cell), d)
    assert v.ok, v.detail
    rep = d / f"{cell}.lvs.out"
    return rep.read_text(), rep.with_suffix(".json").read_text()


# ----------------------------------------------------- damaged schematics ---

def measure(a: float, b: float) -> float:
    """The set-up's tolerance measure 2|a-b|/(a+b)."""
    return 2 * abs(a - b) / (a + b)


def scale_for(m: float, up: bool) -> float:
    """Factor k with measure(1, k) == m, k > 1 if up else k < 1."""
    return (2 + m) / (2 - m) if up else (2 - m) / (2 + m)


def set_param(text: str, device: str, key: str, value_um: float) -> str:
    """Schematic text with `key`= of the card named `device` set to value_um (um)."""
    pat = re.compile(rf"(?im)^(X{re.escape(device)}\s.*?\b{key}=)(\S+)")
    out, n = pat.subn(lambda m: m.group(1) + f"{value_um:.7g}u", text)
    assert n == 1, f"card X{device} with {key}= found {n} times"
    return out


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """The .subckt line of `cell` with ports a and b swapped (body unchanged)."""
    lines = text.splitlines()
    hits = [i for i, ln in enumerate(lines)
            if ln.split()[:2] == [".subckt", cell] or ln.split()[:2] == [".SUBCKT", cell]]
    assert len(hits) == 1, f".subckt {cell} found {len(hits)} times"
    tok = lines[hits[0]].split()
    ia, ib = tok.index(a), tok.index(b)
    tok[ia], tok[ib] = tok[ib], tok[ia]
    lines[hits[0]] = " ".join(tok)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------ damaged GDS ---

def _layers(layout: db.Layout, names: list[str]) -> dict[str, int]:
    return {n: layout.layer(*kitlayers.layer(n)) for n in names}


def _flat_copy(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    assert top is not None, f"cell {cell} not in {gds}"
    top.flatten(-1, True)
    return ly, top


def gds_swap_labels(gds: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """Copy of the GDS with every text label a renamed b and b renamed a."""
    ly, top = _flat_copy(gds, cell)
    n = {a: 0, b: 0}
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string in n:
                n[s.text_string] += 1
                s.text_string = b if s.text_string == a else a
    assert n[a] >= 1 and n[b] >= 1, f"labels found: {n}"
    ly.write(str(out))
    return out


def gds_remove_ptap(gds: Path, cell: str, out: Path) -> tuple[Path, int]:
    """Copy of the GDS with its substrate ties removed: every Activ shape under
    pSD, outside NWell and away from GatPoly (a ptap, not a device), with the
    contacts on it. Returns (path, number of separate ties removed: merged Activ
    pieces, a ring counting once)."""
    ly, top = _flat_copy(gds, cell)
    li = _layers(ly, ["Activ.drawing", "pSD.drawing", "NWell.drawing", "GatPoly.drawing",
                      "Cont.drawing"])
    psd = db.Region(top.shapes(li["pSD.drawing"])).merged()
    nwell = db.Region(top.shapes(li["NWell.drawing"])).merged()
    poly = db.Region(top.shapes(li["GatPoly.drawing"])).merged()
    gone = db.Region()
    removed = 0
    for s in list(top.shapes(li["Activ.drawing"]).each()):
        r = db.Region(s.polygon)
        if r.interacting(poly).is_empty() and not r.overlapping(psd).is_empty() \
                and r.overlapping(nwell).is_empty():
            gone += r
            top.shapes(li["Activ.drawing"]).erase(s)
            removed += 1
    for s in list(top.shapes(li["Cont.drawing"]).each()):
        if not db.Region(s.polygon).interacting(gone).is_empty():
            top.shapes(li["Cont.drawing"]).erase(s)
    ly.write(str(out))
    return out, gone.merged().count() if removed else 0


def gds_remove_gate_contacts(gds: Path, cell: str, out: Path) -> tuple[Path, int]:
    """Copy of the GDS with the contacts of one gate-poly node (one merged GatPoly
    piece) removed: the piece with the fewest contacts, one if any piece has a
    single contact. Returns (path, the number of contacts that node had before
    the removal: every Cont shape touching the piece)."""
    ly, top = _flat_copy(gds, cell)
    li = _layers(ly, ["GatPoly.drawing", "Cont.drawing"])
    pieces = list(db.Region(top.shapes(li["GatPoly.drawing"])).merged().each())
    conts = list(top.shapes(li["Cont.drawing"]).each())
    best = None
    for p in pieces:
        pr = db.Region(p)
        on = [s for s in conts if not db.Region(s.polygon).interacting(pr).is_empty()]
        if on and (best is None or len(on) < len(best[1])):
            best = (pr, on)
    assert best, "no gate contact found in the layout"
    piece, on = best
    for s in on:
        top.shapes(li["Cont.drawing"]).erase(s)
    left = [s for s in top.shapes(li["Cont.drawing"]).each()
            if not db.Region(s.polygon).interacting(piece).is_empty()]
    assert not left, f"{len(left)} contacts left on the node"
    ly.write(str(out))
    return out, len(on)
