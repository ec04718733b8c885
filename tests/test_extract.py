"""Magic extraction: the LVS netlist and the parasitic-C netlists.

Real runs rebuild each cell from source (fixtures in tests/conftest_lvs.py).
Must-fail cases, each a damaged copy written under a tmp folder: an unknown
mode or cell, a missing GDS, a GDS without the cell or without a port label, two
ports shorted by a label, and extracted netlists with a finger missing or added,
a foreign element, a swapped port line, an ng on a finger, or no .ends."""
from __future__ import annotations

import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest_lvs import LVS_CELLS
from immuneclock import extract, kitlayers, netlist, spec, spice
from immuneclock.spec import FlowError


def _ports(cell):
    return [p["name"] for p in spec.cell(cell)["ports"]]


# ------------------------------------------------------------ real cells ---

@pytest.mark.parametrize("cell", LVS_CELLS)
def test_lvs_netlist(lvs_real, cell):
    run = lvs_real(cell)
    assert run.netlist.name == f"{cell}.lvs.spice"
    assert extract.check_netlist(run.netlist, cell, "lvs") == []
    sub = netlist.subckt(run.netlist, cell)
    assert sub.ports == _ports(cell)
    got, problems = extract.mos_count(run.netlist, cell)
    assert problems == []
    want = extract.expected_fingers(cell)
    assert {m: got[m] for m in extract.MOS_MODELS} == {m: want[m] for m in extract.MOS_MODELS}
    assert got["C"] == 0
    # no tie device: the kit's Magic style extracts ties as connections
    assert not [e for e in sub.elements if e.ref in ("ptap1", "ntap1")]


def _total_c(path: Path, cell: str) -> float:
    sub = netlist.subckt(path, cell)
    return sum(netlist.value(e.value) for e in sub.elements if e.kind == "C")


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_pex_netlists(lvs_pex, cell):
    nets = lvs_pex(cell)
    assert list(nets) == extract.pex_styles()
    totals = {}
    for style, p in nets.items():
        assert p.is_file(), p
        assert extract.check_netlist(p, cell, "pex") == []
        assert netlist.subckt(p, cell).ports == _ports(cell)
        totals[style] = _total_c(p, cell)
        assert totals[style] > 0
    # the named variants move C the way their names say (high C, low C)
    for style, c in totals.items():
        if style in ("ngspice(hrhc)", "ngspice(lrhc)"):
            assert c > totals["ngspice()"], totals
        if style in ("ngspice(hrlc)", "ngspice(lrlc)"):
            assert c < totals["ngspice()"], totals
    # each CI corner's netlist name is the simulation step's name for it
    for corner in spec.ci_corners():
        st = extract.style_of(corner)
        assert nets[st].name == spice.pex_name(cell, corner)


_BENCH = {
    "imc_bias": ("X1 vbn vdd 0 imc_bias\nVDD vdd 0 {vdd}\n", "vbn"),
    "imc_sclbuf_x1": ("X1 inp inn outp outn vbn vdd 0 imc_sclbuf_x1\nVDD vdd 0 {vdd}\n"
                      "VP inp 0 0.9\nVN inn 0 0.7\nVB vbn 0 0.4\n", "outp"),
}


@pytest.mark.parametrize("cell", LVS_CELLS)
@pytest.mark.parametrize("corner", spec.ci_corners())
def test_pex_netlist_simulates(lvs_pex, tmp_path, cell, corner):
    """ngspice runs the corner's pex netlist with the kit's models (an operating
    point, one thread) and gives a node voltage inside the supply."""
    p = lvs_pex(cell)[extract.style_of(corner)]
    body, node = _BENCH[cell]
    deck = (spice.header(corner, [p], f"{cell} pex op") + body
            + spice.control(f"op\necho vnode = $&v({node})"))
    v = spice.run_deck(deck, tmp_path, "op", ["vnode"])["vnode"]
    assert math.isfinite(v) and 0 < v < spec.corner(corner)["vdd"]


# ------------------------------------------------------ damaged netlists ---

def _damage(text: str, kind: str, cell: str) -> str:
    lines = text.splitlines()
    mos = [i for i, ln in enumerate(lines) if re.match(r"^X\S*\s.*\bsg13_lv_nmos\b", ln)]
    assert mos
    if kind == "finger_missing":
        del lines[mos[0]]
    elif kind == "finger_added":
        lines.insert(mos[0], re.sub(r"^X(\S+)", r"Xdup\1", lines[mos[0]]))
    elif kind == "foreign_element":
        lines.insert(mos[0], "R99 VDD VSS 1k")
    elif kind == "ng_on_finger":
        lines[mos[0]] += " ng=2"
    elif kind == "ports_swapped":
        i = next(i for i, ln in enumerate(lines) if ln.startswith(".subckt"))
        tok = lines[i].split()
        tok[2], tok[3] = tok[3], tok[2]
        lines[i] = " ".join(tok)
    elif kind == "no_ends":
        lines = [ln for ln in lines if not ln.startswith(".ends")]
    elif kind == "renamed":
        lines = [ln.replace(f".subckt {cell}", f".subckt {cell}_x") for ln in lines]
    elif kind == "capacitor_in_lvs":
        lines.insert(mos[0], "C99 VDD VSS 1f")
    return "\n".join(lines) + "\n"


NETLIST_DAMAGE = ["finger_missing", "finger_added", "foreign_element", "ng_on_finger",
                  "ports_swapped", "no_ends", "renamed", "capacitor_in_lvs"]


@pytest.mark.parametrize("kind", NETLIST_DAMAGE)
@pytest.mark.parametrize("cell", LVS_CELLS)
def test_damaged_netlist_fails_check(lvs_real, tmp_path, cell, kind):
    run = lvs_real(cell)
    p = tmp_path / f"{cell}.lvs.spice"
    bad = _damage(run.netlist.read_text(), kind, cell)
    assert bad != run.netlist.read_text()
    p.write_text(bad)
    assert extract.check_netlist(p, cell, "lvs") != []


def test_missing_netlist_fails_check(tmp_path):
    assert extract.check_netlist(tmp_path / "none.spice", "imc_bias", "lvs") != []


def test_pex_without_capacitors_fails_check(lvs_real, tmp_path):
    """The LVS netlist (no C) read as a pex netlist fails: no parasitics."""
    run = lvs_real("imc_bias")
    assert extract.check_netlist(run.netlist, "imc_bias", "pex") != []


# ------------------------------------------------------ damaged inputs ---

def test_unknown_mode(tmp_path):
    with pytest.raises(FlowError, match="unknown extraction mode"):
        extract.extract(tmp_path / "x.gds", "imc_bias", tmp_path, "rc")


def test_unknown_cell(tmp_path):
    with pytest.raises(FlowError, match="unknown cell"):
        extract.extract(tmp_path / "x.gds", "imc_nope", tmp_path, "lvs")


def test_missing_gds(tmp_path):
    with pytest.raises(FlowError, match="GDS missing"):
        extract.extract(tmp_path / "none.gds", "imc_bias", tmp_path, "lvs")


def _small_gds(path: Path, cell: str, label: str | None) -> Path:
    """A cell with one Metal1 bar, labelled `label` (or not)."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    m1 = ly.layer(*kitlayers.layer("Metal1.drawing"))
    c.shapes(m1).insert(db.DBox(0, 0, 2.0, 0.4))
    if label:
        for name in ("Metal1.text", "Metal1.pin"):
            li = ly.layer(*kitlayers.layer(name))
            if name.endswith("text"):
                c.shapes(li).insert(db.DText(label, db.DTrans(db.DVector(1.0, 0.2))))
            else:
                c.shapes(li).insert(db.DBox(0.9, 0.1, 1.1, 0.3))
    ly.write(str(path))
    return path


def test_cell_not_in_gds(tmp_path):
    gds = _small_gds(tmp_path / "other.gds", "imc_other", None)
    with pytest.raises(FlowError, match="not in the GDS"):
        extract.extract(gds, "imc_bias", tmp_path / "out", "lvs")


def test_port_label_missing(tmp_path):
    gds = _small_gds(tmp_path / "imc_bias.gds", "imc_bias", "VDD")
    with pytest.raises(FlowError, match="port vbn of the spec data is not a port"):
        extract.extract(gds, "imc_bias", tmp_path / "out", "lvs")


def test_label_shorting_two_ports(lvs_real, tmp_path):
    """A copy of imc_bias's GDS with a second label 'vbn' on the VDD label's spot
    (two ports on one net): the extraction fails (Magic reports the ports shorted,
    or the port list differs from the spec data's)."""
    run = lvs_real("imc_bias")
    ly = db.Layout()
    ly.read(str(run.gds))
    top = ly.cell("imc_bias")
    top.flatten(-1, True)
    added = 0
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string == "VDD":
                t = s.text
                top.shapes(li).insert(db.Text("vbn", t.trans))
                added += 1
    assert added >= 1
    gds = tmp_path / "imc_bias.gds"
    ly.write(str(gds))
    with pytest.raises(FlowError, match="shorted|differ from the expected order|not a port") as exc:
        extract.extract(gds, "imc_bias", tmp_path / "out", "lvs")
    assert "VDD" in str(exc.value) or "vbn" in str(exc.value)


def test_old_netlist_is_removed_before_a_run(tmp_path):
    """An earlier netlist in the output folder is not taken for a new one."""
    out = tmp_path / "out"
    out.mkdir()
    old = out / "imc_bias.lvs.spice"
    old.write_text(".subckt imc_bias vbn VDD VSS\n.ends\n")
    gds = _small_gds(tmp_path / "imc_bias.gds", "imc_bias", "VDD")
    with pytest.raises(FlowError):
        extract.extract(gds, "imc_bias", out, "lvs")
    assert not old.exists()


def test_style_of_corner_pairs():
    assert extract.style_of(None) == "ngspice()"
    for corner in spec.all_corners():
        assert extract.style_of(corner) == spec.rc_style(corner)
    with pytest.raises(FlowError):
        extract.style_of("nokit_corner")


@pytest.mark.parametrize("text, unit, want", [
    ("0.34172f", "f", 0.34172e-15), ("2pF", "f", 2e-12), ("1e-15", "f", 1e-15), ("3", "f", 3.0),
    ("0.3q", None, 0.3), ("4um", None, 4e-6)])
def test_value_with_and_without_a_unit(text, unit, want):
    """SPICE ignores letters after the scale; given a unit, only that unit may follow."""
    from immuneclock import netlist
    assert netlist.value(text, unit) == pytest.approx(want)


@pytest.mark.parametrize("text", ["0.3q", "2pH", "1fs"])
def test_value_with_another_unit_fails(text):
    from immuneclock import netlist
    with pytest.raises(FlowError):
        netlist.value(text, "f")
