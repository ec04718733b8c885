"""The kit's sg13g2_buf_4 extracted on equal terms (immuneclock.kitcell, gate kitref).

The real extraction reads the kit's GDS in place and runs the library's Magic
extraction in every corner-RC style, once a session, into a tmp folder. The
device figures it must give are written from the toolchain facts (5 NMOS and 6
PMOS fingers; total N 0.74 + 2.96 um, P 1.68 + 4.48 um; L 0.13 um), not derived
from the extraction. Must-fail cases, each a damaged copy under a tmp folder:
one finger's W or L just past the tolerance on each side, a finger removed, a
finger's model swapped, a card without l=, one style's netlist damaged while the
others pass, a kit netlist copy without the cell or with a card not read, a
missing GDS or netlist, a kit cell name not in the GDS, and broken spec data."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from immuneclock import extract, kitcell, netlist, spec, spice
from immuneclock.spec import FlowError

KIT = "sg13g2_buf_4"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
# Written from the toolchain facts and the kit netlist's cards (not derived from the layout).
GROUPS = {
    f"{NMOS} g=A d/s=VSS,internal b=VSS": (1, 0.74),
    f"{NMOS} g=internal d/s=VSS,X b=VSS": (4, 2.96),
    f"{PMOS} g=A d/s=VDD,internal b=VDD": (2, 1.68),
    f"{PMOS} g=internal d/s=VDD,X b=VDD": (4, 4.48),
}


@pytest.fixture(scope="session")
def kit_pex(tmp_path_factory) -> dict[str, Path]:
    """{style: path}: sg13g2_buf_4 extracted from the kit's GDS, every style."""
    d = tmp_path_factory.mktemp("kitcell") / KIT
    nominal = kitcell.extract(KIT, d)
    nets = kitcell.paths(KIT, d)
    assert nominal == nets[extract.NOMINAL_STYLE]
    return nets


def _rel() -> float:
    return kitcell.size_rel()


# ------------------------------------------------------------ real cell ---

def test_spec_row_and_tolerance():
    assert KIT in kitcell.references()
    ref = kitcell.reference(KIT)
    assert ref["ports"] == ["X", "A", "VDD", "VSS"]
    for key in ("gds", "spice", "lef"):
        assert ref[key].is_file() and spec.kit_root() in ref[key].parents
        assert spec.REPO not in ref[key].parents          # read in place, never copied
    assert 0 < _rel() <= 1e-3


def test_kit_netlist_groups():
    ref = kitcell.reference(KIT)
    want = kitcell.kit_devices(ref["spice"], KIT, ref["ports"])
    assert {k: (g["fingers"], round(g["w"], 6)) for k, g in want.items()} == GROUPS
    assert all(x == pytest.approx(0.13, abs=1e-9) for g in want.values() for x in g["l"])


@pytest.mark.parametrize("style", extract.pex_styles())
def test_real_extraction_on_equal_terms(kit_pex, style):
    p = kit_pex[style]
    ref = kitcell.reference(KIT)
    assert kitcell.check_netlist(p, ref, "pex") == []
    sub = netlist.subckt(p, KIT)
    assert sub.ports == ["X", "A", "VDD", "VSS"]
    assert [x.lower() for x in sub.ports] == ["x", "a", "vdd", "vss"]     # the table's check
    got, problems = kitcell.extracted_devices(p, KIT, ref["ports"])
    assert problems == []
    assert {k: (g["fingers"], round(g["w"], 6)) for k, g in got.items()} == GROUPS
    assert all(x == pytest.approx(0.13, abs=1e-9) for g in got.values() for x in g["l"])
    summary = kitcell.per_model(got)
    assert summary[NMOS]["fingers"] == 5 and summary[PMOS]["fingers"] == 6
    assert summary[NMOS]["w_um"] == pytest.approx(0.74 + 2.96, abs=1e-9)
    assert summary[PMOS]["w_um"] == pytest.approx(1.68 + 4.48, abs=1e-9)
    counts, _ = extract.mos_count(p, KIT)
    assert counts["C"] > 0                                    # parasitic C, the reason to extract


def test_file_names_are_the_tables(kit_pex):
    """Each corner's netlist is the one the table reads (spice.pex_name)."""
    for corner in spec.all_corners():
        st = extract.style_of(corner)
        assert kit_pex[st].name == spice.pex_name(KIT, corner)
    assert [p.name for p in kit_pex.values()] == [
        f"{KIT}.pex.spice", f"{KIT}.pex.hrhc.spice", f"{KIT}.pex.lrlc.spice"]


def test_variants_move_c(kit_pex):
    """hrhc holds more and lrlc less capacitance than ngspice(): each style ran."""
    def total(p):
        return sum(netlist.value(e.value) for e in netlist.subckt(p, KIT).elements if e.kind == "C")
    c = {st: total(p) for st, p in kit_pex.items()}
    assert c["ngspice(hrhc)"] > c["ngspice()"] > c["ngspice(lrlc)"] > 0, c


def test_gate_passes(kit_pex):
    v = kitcell.gate(KIT, netlists=kit_pex)
    assert v.ok, v.detail
    assert (v.gate, v.subject, v.corner) == ("kitref", KIT, "-")
    assert set(extract.pex_styles()) <= set(v.figures)
    assert "5 fingers W 3.7 um" in v.detail and "6 fingers W 6.16 um" in v.detail


def test_netlist_by_corner(kit_pex, tmp_path, monkeypatch):
    monkeypatch.setattr(spec, "BUILD", tmp_path / "build")
    with pytest.raises(FlowError, match="netlist missing"):
        kitcell.netlist(spec.ci_corners()[0], KIT)
    d = tmp_path / "build" / "extract" / KIT
    d.mkdir(parents=True)
    for p in kit_pex.values():
        (d / p.name).write_text(p.read_text())
    for corner in spec.all_corners():
        assert kitcell.netlist(corner, KIT) == d / spice.pex_name(KIT, corner)
    with pytest.raises(FlowError, match="unknown kit reference"):
        kitcell.netlist(spec.ci_corners()[0], "nokit_buf_4")


@pytest.mark.parametrize("corner", spec.ci_corners())
def test_extracted_netlist_simulates(kit_pex, tmp_path, corner):
    """One sg13g2_buf_4 stage of the corner's netlist with the kit's models: A low
    gives X low, A high gives X high (an operating point each)."""
    p = kit_pex[extract.style_of(corner)]
    vdd = float(spec.corner(corner)["vdd"])
    # the inverter's output: the gate net of the fingers that drive X
    inner = {e.nodes[1] for e in netlist.subckt(p, KIT).elements
             if e.kind == "X" and "X" in (e.nodes[0], e.nodes[2])}
    assert len(inner) == 1 and not inner & {"X", "A", "VDD", "VSS"}, inner
    n = inner.pop()
    out = {}
    for level, va in (("low", 0.0), ("high", vdd)):
        deck = (spice.header(corner, [p], f"{KIT} op, A {level}")
                + f"X1 x a vdd 0 {KIT}\nVDD vdd 0 {{vdd}}\nVA a 0 {va}\n"
                + spice.control(f"op\necho vx = $&v(x)\necho vn = $&v(x1.{n})"))
        out[level] = spice.run_deck(deck, tmp_path / level, "op", ["vx", "vn"])
    for level in out:
        assert all(math.isfinite(v) for v in out[level].values()), out
    assert out["low"]["vn"] > 0.9 * vdd and out["low"]["vx"] < 0.1 * vdd, out      # A low: inverted high, X low
    assert out["high"]["vn"] < 0.1 * vdd and out["high"]["vx"] > 0.9 * vdd, out    # A high: inverted low, X high


# ------------------------------------------------------ damaged netlists ---

def _cards(text: str, model: str | None = None) -> list[int]:
    return [i for i, ln in enumerate(text.splitlines())
            if re.match(r"^X\S*\s", ln) and (model is None or f" {model} " in f" {ln} ")]


def _group_of(line: str) -> str:
    ref = kitcell.reference(KIT)
    e = netlist.read(f".subckt {KIT} X A VDD VSS\n{line}\n.ends\n")[KIT].elements[0]
    return kitcell._key(e.ref, e.nodes, ref["ports"])


def _set_param(line: str, key: str, value_um: float) -> str:
    return re.sub(rf"\b{key}=\S+", f"{key}={value_um:.12g}u", line)


def _write(tmp_path: Path, text: str, name: str = f"{KIT}.pex.spice") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


@pytest.mark.parametrize("group", list(GROUPS))
@pytest.mark.parametrize("side", [+1, -1])
def test_one_finger_width_past_tolerance_fails(kit_pex, tmp_path, group, side):
    """One finger's W moved so that its group's total is just past size_rel
    (each side) fails, naming the group and the total W; just inside passes."""
    src = kit_pex[extract.NOMINAL_STYLE].read_text()
    lines = src.splitlines()
    i = next(i for i in _cards(src) if _group_of(lines[i]) == group)
    w = netlist.value(re.search(r"\bw=(\S+)", lines[i]).group(1)) * 1e6
    total = GROUPS[group][1]
    ref = kitcell.reference(KIT)
    for factor, fails in ((1.02, True), (0.98, False)):
        bad = list(lines)
        bad[i] = _set_param(lines[i], "w", w + side * factor * _rel() * total)
        p = _write(tmp_path, "\n".join(bad) + "\n")
        problems = kitcell.check_netlist(p, ref, "pex")
        if fails:
            assert len(problems) == 1 and problems[0].startswith(f"{group}: total W"), problems
        else:
            assert problems == [], problems


@pytest.mark.parametrize("side", [+1, -1])
def test_one_finger_length_past_tolerance_fails(kit_pex, tmp_path, side):
    src = kit_pex[extract.NOMINAL_STYLE].read_text()
    lines = src.splitlines()
    i = _cards(src, PMOS)[0]
    ref = kitcell.reference(KIT)
    for factor, fails in ((1.02, True), (0.98, False)):
        bad = list(lines)
        bad[i] = _set_param(lines[i], "l", 0.13 * (1 + side * factor * _rel()))
        problems = kitcell.check_netlist(_write(tmp_path, "\n".join(bad) + "\n"), ref, "pex")
        if fails:
            assert len(problems) == 1 and ": L " in problems[0] and PMOS in problems[0], problems
        else:
            assert problems == [], problems


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_one_finger_removed_fails(kit_pex, tmp_path, model):
    src = kit_pex[extract.NOMINAL_STYLE].read_text()
    lines = src.splitlines()
    i = _cards(src, model)[0]
    group = _group_of(lines[i])
    del lines[i]
    problems = kitcell.check_netlist(_write(tmp_path, "\n".join(lines) + "\n"), kitcell.reference(KIT), "pex")
    n = GROUPS[group][0]
    assert problems == [f"{group}: {n - 1} fingers, the kit netlist {n}"]


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_one_finger_model_swapped_fails(kit_pex, tmp_path, model):
    src = kit_pex[extract.NOMINAL_STYLE].read_text()
    lines = src.splitlines()
    i = _cards(src, model)[0]
    other = PMOS if model == NMOS else NMOS
    group = _group_of(lines[i])
    lines[i] = lines[i].replace(f" {model} ", f" {other} ")
    problems = kitcell.check_netlist(_write(tmp_path, "\n".join(lines) + "\n"), kitcell.reference(KIT), "pex")
    n = GROUPS[group][0]
    assert f"{group}: {n - 1} fingers, the kit netlist {n}" in problems
    swapped = group.replace(model, other)
    assert f"{swapped}: 1 fingers, the kit netlist 0" in problems


def test_card_without_length_fails(kit_pex, tmp_path):
    src = kit_pex[extract.NOMINAL_STYLE].read_text()
    lines = src.splitlines()
    i = _cards(src)[0]
    lines[i] = re.sub(r"\s+l=\S+", "", lines[i])
    problems = kitcell.check_netlist(_write(tmp_path, "\n".join(lines) + "\n"), kitcell.reference(KIT), "pex")
    assert any("no l=" in x for x in problems), problems


def test_ports_swapped_and_no_capacitor_fail(kit_pex, tmp_path):
    ref = kitcell.reference(KIT)
    src = kit_pex[extract.NOMINAL_STYLE].read_text()
    swapped = src.replace(f".subckt {KIT} X A VDD VSS", f".subckt {KIT} A X VDD VSS")
    assert swapped != src
    problems = kitcell.check_netlist(_write(tmp_path, swapped, "swapped.spice"), ref, "pex")
    assert any("ports A X VDD VSS differ" in x for x in problems), problems
    no_c = "\n".join(ln for ln in src.splitlines() if not ln.startswith("C")) + "\n"
    problems = kitcell.check_netlist(_write(tmp_path, no_c, "no_c.spice"), ref, "pex")
    assert problems == ["no parasitic capacitor in the pex netlist"]


@pytest.mark.parametrize("style", extract.pex_styles())
def test_gate_fails_when_one_style_fails(kit_pex, tmp_path, style):
    """Every style's netlist is checked: one damaged (a finger removed) while the
    others pass fails the gate, naming that style."""
    lines = kit_pex[style].read_text().splitlines()
    del lines[_cards("\n".join(lines), NMOS)[0]]
    nets = dict(kit_pex)
    nets[style] = _write(tmp_path, "\n".join(lines) + "\n", kit_pex[style].name)
    v = kitcell.gate(KIT, netlists=nets)
    assert not v.ok and v.detail.startswith(f"{style} {kit_pex[style].name}:"), v.detail
    assert "fingers, the kit netlist" in v.detail


def test_gate_fails_on_a_missing_netlist(kit_pex, tmp_path):
    nets = dict(kit_pex)
    nets["ngspice(hrhc)"] = tmp_path / "none.spice"
    v = kitcell.gate(KIT, netlists=nets)
    assert not v.ok and "netlist missing" in v.detail
    del nets["ngspice(hrhc)"]
    v = kitcell.gate(KIT, netlists=nets)
    assert not v.ok and "ngspice(hrhc): no netlist given" in v.detail


# ------------------------------------------------------ damaged kit inputs ---

def _kit_copy(tmp_path: Path, edit) -> dict:
    ref = kitcell.reference(KIT)
    p = tmp_path / "kit_copy.spice"
    p.write_text(edit(ref["spice"].read_text()))
    return dict(ref, spice=p)


def test_kit_netlist_without_the_cell_fails(kit_pex, tmp_path):
    ref = _kit_copy(tmp_path, lambda t: t.replace(f".subckt {KIT} ", ".subckt nokit_buf_4 "))
    problems = kitcell.check_netlist(kit_pex[extract.NOMINAL_STYLE], ref, "pex")
    assert problems == [f"kit netlist {ref['spice']}: no .subckt {KIT}"]
    v = kitcell.gate(KIT, netlists=kit_pex, ref=ref)
    assert not v.ok and v.detail.startswith("could not run:") and f"no .subckt {KIT}" in v.detail


def _edit_kit_card(text: str, old: str, new: str) -> str:
    head, rest = text.split(f".subckt {KIT} ", 1)
    body, tail = rest.split(".ends", 1)
    assert old in body
    return f"{head}.subckt {KIT} " + body.replace(old, new, 1) + ".ends" + tail


@pytest.mark.parametrize("old,new,reason", [
    ("w=740.00n ", "", "no w="),
    ("ng=4", "ng=2.5", "ng=2.5 is not a positive whole number"),
    ("m=1", "m=x", "not a SPICE number"),
    ("XN0 net1 A VSS VSS sg13_lv_nmos", "XN0 net1 A VSS VSS nokit_nmos", "nokit_nmos is no MOS card"),
])
def test_kit_card_not_read_fails(kit_pex, tmp_path, old, new, reason):
    ref = _kit_copy(tmp_path, lambda t: _edit_kit_card(t, old, new))
    with pytest.raises(FlowError, match=re.escape(reason)):
        kitcell.kit_devices(ref["spice"], KIT, ref["ports"])
    problems = kitcell.check_netlist(kit_pex[extract.NOMINAL_STYLE], ref, "pex")
    assert len(problems) == 1 and reason in problems[0], problems


def test_kit_netlist_with_another_width_fails(kit_pex, tmp_path):
    """The comparison runs both ways: the kit side changed fails too."""
    ref = _kit_copy(tmp_path, lambda t: _edit_kit_card(t, "w=4.48u", "w=4.50u"))
    problems = kitcell.check_netlist(kit_pex[extract.NOMINAL_STYLE], ref, "pex")
    assert problems == [f"{PMOS} g=internal d/s=VDD,X b=VDD: total W 4.48 um, the kit netlist 4.5 um "
                        f"(relative {0.02 / 4.5:.3g} > {_rel():g})"]


def test_kit_card_multiplier_counts(kit_pex, tmp_path):
    """A kit card with m=2 holds m times its ng fingers and m times its w: the
    output NMOS written as w=1.48u ng=2 m=2 equals the extraction; with m=1 it
    is half of it."""
    card = "XN1 X net1 VSS VSS sg13_lv_nmos w=2.96u l=130.00n ng=4"
    ref = kitcell.reference(KIT)
    text = ref["spice"].read_text()
    line = next(ln for ln in text.split(f".subckt {KIT} ", 1)[1].splitlines() if ln.startswith(card))
    assert line.endswith(" m=1")
    half = line.replace("w=2.96u", "w=1.48u").replace("ng=4", "ng=2")
    ref2 = _kit_copy(tmp_path, lambda t: _edit_kit_card(t, line, half[:-len("m=1")] + "m=2"))
    assert kitcell.check_netlist(kit_pex[extract.NOMINAL_STYLE], ref2, "pex") == []
    ref1 = _kit_copy(tmp_path, lambda t: _edit_kit_card(t, line, half))
    assert kitcell.check_netlist(kit_pex[extract.NOMINAL_STYLE], ref1, "pex") == [
        f"{NMOS} g=internal d/s=VSS,X b=VSS: 4 fingers, the kit netlist 2"]


def test_missing_gds_fails(tmp_path):
    ref = dict(kitcell.reference(KIT), gds=tmp_path / "none.gds")
    with pytest.raises(FlowError, match="GDS missing"):
        kitcell.extract(KIT, tmp_path / "out", ref=ref)


def test_kit_cell_not_in_gds_fails(tmp_path):
    ref = dict(kitcell.reference(KIT), name="nokit_buf_4")
    with pytest.raises(FlowError, match="cell nokit_buf_4 is not in the GDS"):
        kitcell.extract("nokit_buf_4", tmp_path / "out", ref=ref)


def test_kit_port_not_in_gds_fails(tmp_path):
    ref = dict(kitcell.reference(KIT), ports=["X", "nokit_pin", "VDD", "VSS"])
    with pytest.raises(FlowError, match="port nokit_pin .* is not a port of sg13g2_buf_4"):
        kitcell.extract(KIT, tmp_path / "out", ref=ref)


def test_missing_netlist_fails_check(tmp_path):
    assert kitcell.check_netlist(tmp_path / "none.spice", kitcell.reference(KIT), "pex") == [
        f"netlist missing: {tmp_path / 'none.spice'}"]


# ------------------------------------------------------ spec data ---

def _with(monkeypatch, section):
    data = dict(spec.load())
    if section is None:
        data.pop("kit_references", None)
    else:
        data["kit_references"] = section
    monkeypatch.setattr(spec, "load", lambda path=None: data)


def test_unknown_reference():
    with pytest.raises(FlowError, match="unknown kit reference 'nokit_buf_4'"):
        kitcell.reference("nokit_buf_4")


@pytest.mark.parametrize("rel", [0, -1e-5, 0.01, float("nan"), "1e-5", None])
def test_bad_tolerance_fails(monkeypatch, rel):
    sec = dict(spec.load()["kit_references"], size_rel=rel)
    _with(monkeypatch, sec)
    with pytest.raises(FlowError, match="size_rel"):
        kitcell.size_rel()
    v = kitcell.gate(KIT)
    assert not v.ok and "size_rel" in v.detail


def test_missing_section_fails(monkeypatch):
    _with(monkeypatch, None)
    with pytest.raises(FlowError, match="no kit_references"):
        kitcell.references()


@pytest.mark.parametrize("row,reason", [
    ({"spice": "x", "lef": "x", "ports": ["X"]}, "no gds file"),
    ({"gds": "libs.ref/nokit/gds/nokit.gds", "spice": "x", "lef": "x", "ports": ["X"]}, "kit file missing"),
    (None, "ports missing"),
])
def test_bad_row_fails(monkeypatch, row, reason):
    sec = dict(spec.load()["kit_references"])
    good = dict(sec["cells"][KIT])
    if row is None:
        row = dict(good, ports=["X", "X", "VDD", "VSS"])
    sec["cells"] = {KIT: row}
    _with(monkeypatch, sec)
    with pytest.raises(FlowError, match=reason):
        kitcell.reference(KIT)


# ------------------------------------------------------ the extraction step ---

def test_extraction_runs_the_check(tmp_path):
    """A kit netlist copy with another width makes the extraction itself fail
    (immuneclock.extract runs kitcell's check on every netlist it writes)."""
    ref = _kit_copy(tmp_path, lambda t: _edit_kit_card(t, "w=1.68u", "w=1.70u"))
    with pytest.raises(FlowError, match=r"fails its checks: .*g=A d/s=VDD,internal b=VDD: total W 1.68 um"):
        kitcell.extract(KIT, tmp_path / "out", ref=ref)


def test_lvs_mode_on_equal_terms(tmp_path):
    p = kitcell.extract(KIT, tmp_path / "out", mode="lvs")
    assert p.name == f"{KIT}.lvs.spice"
    ref = kitcell.reference(KIT)
    assert kitcell.check_netlist(p, ref, "lvs") == []
    assert kitcell.check_netlist(p, ref, "pex") == ["no parasitic capacitor in the pex netlist"]


def test_ports_without_a_check_are_refused(tmp_path):
    ref = kitcell.reference(KIT)
    with pytest.raises(FlowError, match="ports given without a netlist check"):
        extract.extract(ref["gds"], KIT, tmp_path, "pex", ports=ref["ports"])
