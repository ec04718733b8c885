"""The LVS gate (netgen with the kit's set-up, and the port-order check).

Real runs rebuild each cell from source (fixtures in tests/conftest_lvs.py).
Must-fail cases (immuneclock library specification, section 9), each a damaged
copy written under a tmp folder: a pair device's W and L just past the set-up's
tolerance on each side (and just inside it, which passes); two ports swapped in
the schematic's .subckt line; inp and inn swapped in the buffer's layout; the
only substrate tie removed; the only contact of a gate-poly node removed (each
with netgen's reason asserted: the property error on M1, the nets that
mismatch, the unmatched net or pin, the port lists that differ); netgen reports
without a verdict, truncated or empty; an empty JSON; a missing netlist; an
unknown cell."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from conftest_lvs import (LVS_CELLS, sch_copy, gds_remove_gate_contacts, gds_remove_ptap,
                          gds_swap_labels, measure, run_lvs, scale_for, schematic,
                          set_param, swap_ports)
from immuneclock import lvs, netlist, spec

X1 = "imc_sclbuf_x1"
TOL = spec.limits()["lvs_tolerance"]


def netgen_output(v) -> tuple[str, dict]:
    """netgen's report text and the JSON comparison of the cell itself, read
    from the files the verdict names."""
    rep = Path(v.figures["report"])
    data = json.loads(rep.with_suffix(".json").read_text())
    top = [d for d in data if d.get("name") == [v.subject, v.subject]]
    assert len(top) == 1, data
    return rep.read_text(), top[0]


def bad_nets(top: dict) -> list[tuple[dict, dict]]:
    """netgen's JSON badnets as (layout side, schematic side) pairs of
    {net: {(device class, terminal): count}}."""
    out = []
    for frag in top.get("badnets") or []:
        sides = []
        for side in frag:
            sides.append({net: {(c, str(pin)): int(n) for c, pin, n in conns} for net, conns in side})
        out.append((sides[0], sides[1]))
    return out


def gate_nets(path: Path, cell: str) -> dict[str, str]:
    """{device name: gate net} of the MOS cards of an extracted netlist."""
    return {e.name: e.nodes[1] for e in netlist.subckt(path, cell).elements
            if e.kind == "X" and e.ref.startswith("sg13_lv_")}


# ------------------------------------------------------------ real cells ---

@pytest.mark.parametrize("cell", LVS_CELLS)
def test_cell_passes_lvs(lvs_real, cell):
    run = lvs_real(cell)
    assert run.verdict.ok, run.verdict.detail
    assert run.verdict.gate == "lvs" and run.verdict.subject == cell
    # netgen merged the extracted fingers into one device per schematic card
    want = {}
    for d in spec.cell(cell)["devices"].values():
        want[d["model"]] = want.get(d["model"], 0) + 1
    assert run.verdict.figures["devices"] == want


# ------------------------------------------------ W and L at the tolerance ---

def _pair_device(run) -> tuple[str, float, float]:
    """The schematic name of the pair device M1 and its layout W (fingers added)
    and L, read from Magic's netlist: the fingers whose gate is inp."""
    d = spec.cell(X1)["devices"]["M1"]
    assert d["role"] == "pair" and d["g"] == "inp"
    sub = netlist.subckt(run.netlist, X1)
    fingers = [e for e in sub.elements if e.kind == "X" and e.ref == d["model"]
               and e.nodes[1] == "inp"]
    assert len(fingers) == d["nf"], f"{len(fingers)} fingers with gate inp"
    w = sum(netlist.value(e.params["w"]) for e in fingers) * 1e6
    ls = {round(netlist.value(e.params["l"]) * 1e6, 6) for e in fingers}
    assert len(ls) == 1, f"pair fingers of unequal L: {ls}"
    return "M1", w, ls.pop()


# (parameter, direction, measure, passes): just past 1 % on each side fails,
# just inside it passes.
TOL_CASES = [(p, up, m, ok) for p in ("w", "l") for up in (True, False)
             for m, ok in ((TOL * 1.01, False), (TOL * 0.99, True))]


@pytest.mark.parametrize("param,up,m,passes", TOL_CASES,
                         ids=[f"{p}-{'up' if up else 'down'}-{'past' if not ok else 'inside'}"
                              for p, up, m, ok in TOL_CASES])
def test_pair_size_at_tolerance(lvs_real, tmp_path, param, up, m, passes):
    run = lvs_real(X1)
    assert run.verdict.ok, run.verdict.detail
    dev, w, l = _pair_device(run)
    base = w if param == "w" else l
    new = base * scale_for(m, up)
    text = set_param(run.schematic.read_text(), dev, param, new)
    written = netlist.value(re.search(rf"(?im)^X{dev}\s.*?\b{param}=(\S+)", text).group(1)) * 1e6
    got_m = measure(base, written)
    # the case sits where it claims: just past (or just inside) the tolerance
    if passes:
        assert TOL * 0.98 < got_m < TOL, got_m
    else:
        assert TOL < got_m < TOL * 1.02, got_m
    assert (written > base) == up
    sch = tmp_path / f"{X1}.spice"
    sch.write_text(text)
    v = lvs.run(X1, run.netlist, sch, tmp_path / "lvs")
    assert v.ok == passes, v.detail
    rep, top = netgen_output(v)
    if passes:
        assert not top.get("properties") and "Property errors were found." not in rep
        return
    # the reason: netgen's property error on M1's W (or L) alone, the layout's
    # value against the copy's, just past the cut-off
    assert "property errors" in v.detail, v.detail
    assert top["properties"] and len(top["properties"]) == 1, top["properties"]
    (lay_dev, lay_props), (sch_dev, sch_props) = top["properties"][0]
    assert sch_dev == f"{spec.cell(X1)['devices'][dev]['model']}:{dev}", sch_dev
    assert [k for k, _ in lay_props] == [param] == [k for k, _ in sch_props], top["properties"]
    lay_v, sch_v = float(lay_props[0][1]) * 1e6, float(sch_props[0][1]) * 1e6
    assert lay_v == pytest.approx(base, rel=1e-6) and sch_v == pytest.approx(written, rel=1e-5)
    assert TOL < measure(lay_v, sch_v) < TOL * 1.02
    m = re.search(rf"vs\. \S+:{dev}:\s*\n\s*{param} circuit1: \S+\s+circuit2: \S+\s+"
                  rf"\(delta=([0-9.]+)%, cutoff=([0-9.]+)%\)", rep)
    assert m, rep[-1500:]
    assert float(m.group(2)) == pytest.approx(TOL * 100) and float(m.group(1)) > TOL * 100


# ------------------------------------------------ ports swapped in .subckt ---

@pytest.mark.parametrize("a,b", [("inp", "inn"), ("outp", "outn")])
def test_ports_swapped_in_schematic_subckt_fail(lvs_real, tmp_path, a, b):
    run = lvs_real(X1)
    sch = tmp_path / f"{X1}.spice"
    sch.write_text(swap_ports(run.schematic.read_text(), X1, a, b))
    v = lvs.run(X1, run.netlist, sch, tmp_path / "lvs")
    assert not v.ok
    ports = [p["name"] for p in spec.cell(X1)["ports"]]
    assert "schematic .subckt ports" in v.detail and "layout .subckt ports" not in v.detail
    assert f"{ports.index(a) + 1}:{b}" in v.detail and f"{ports.index(b) + 1}:{a}" in v.detail
    # netgen alone passes it (a flat compare matches ports by name): the
    # port-order check is what catches the swap
    rep = (tmp_path / "lvs" / f"{X1}.lvs.out").read_text()
    assert lvs.parse_report(rep, X1)[0]
    assert lvs.parse_json((tmp_path / "lvs" / f"{X1}.lvs.json").read_text(), X1)[0]


def test_port_order_compares_each_side(lvs_real, tmp_path):
    """A swap on the layout side alone (the extracted .subckt line) fails too."""
    run = lvs_real(X1)
    net = tmp_path / "lay.spice"
    net.write_text(swap_ports(run.netlist.read_text(), X1, "outp", "outn"))
    ok, why = lvs.port_order(X1, net, run.schematic)
    assert not ok and "layout .subckt ports" in why and "schematic" not in why
    ok, why = lvs.port_order(X1, run.netlist, run.schematic)
    assert ok, why


# ---------------------------------------------------------- damaged layouts ---

def test_inp_inn_swapped_in_layout_fails(lvs_real, tmp_path):
    run = lvs_real(X1)
    gds = gds_swap_labels(run.gds, X1, "inp", "inn", tmp_path / f"{X1}.gds")
    v, net = run_lvs(X1, gds, run.schematic, tmp_path)
    assert not v.ok, v.detail
    # the fault as extracted: the gates that were on inp are on inn and back
    before, after = gate_nets(run.netlist, X1), gate_nets(net, X1)
    assert set(before) == set(after)
    assert {(before[d], after[d]) for d in before if before[d] != after[d]} == {("inp", "inn"), ("inn", "inp")}
    # the reason: netgen finds the nets locally equal but not globally (the
    # connections swapped); both nets are among its bad nets; devices, pins and
    # properties agree
    assert "netgen final result: Netlists do not match." in v.detail, v.detail
    rep, top = netgen_output(v)
    assert "Probably connections are swapped." in rep
    for lay, sch in bad_nets(top):
        assert "(no matching net)" not in lay and "(no matching net)" not in sch
    named = {n for lay, sch in bad_nets(top) for n in list(lay) + list(sch)}
    assert {"inp", "inn"} <= named, named
    assert sorted(top["pins"][0]) == sorted(top["pins"][1]) and not top.get("properties")
    assert not top.get("badelements")


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_ptap_removed_fails(lvs_real, tmp_path, cell):
    """The cell's only ptap tie (its ring around the NMOS devices) removed."""
    run = lvs_real(cell)
    gds, n = gds_remove_ptap(run.gds, cell, tmp_path / f"{cell}.gds")
    assert n == 1, f"{n} separate ptap ties removed; the case is the only tie"
    v, net = run_lvs(cell, gds, run.schematic, tmp_path)
    assert not v.ok, v.detail
    # the reason: the NMOS bulks (terminal 4) leave VSS for a net of their own,
    # which netgen cannot match (the layout has one net more)
    bulks = {e.nodes[3] for e in netlist.subckt(net, cell).elements
             if e.kind == "X" and e.ref == "sg13_lv_nmos"}
    assert len(bulks) == 1 and bulks != {"VSS"}, bulks
    sub = bulks.pop()
    rep, top = netgen_output(v)
    assert "netgen final result:" in v.detail, v.detail
    hits = [(lay, sch) for lay, sch in bad_nets(top) if sub in lay]
    assert len(hits) == 1, bad_nets(top)
    lay, sch = hits[0]
    assert any(k == ("sg13_lv_nmos", "4") for k in lay[sub]) and "(no matching net)" in sch
    assert ("sg13_lv_nmos", "4") in sch.get("VSS", {}), sch
    assert top["nets"][0] == top["nets"][1] + 1, top["nets"]


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_gate_contact_removed_fails(lvs_real, tmp_path, cell):
    """The only contact of a gate-poly node removed: the node had exactly one
    contact in the layout copy. The gates on it leave their net for a node of
    their own, which netgen names as unmatched."""
    run = lvs_real(cell)
    gds, n = gds_remove_gate_contacts(run.gds, cell, tmp_path / f"{cell}.gds")
    assert n == 1, f"the node had {n} contacts; the case is its only contact"
    v, net = run_lvs(cell, gds, run.schematic, tmp_path)
    assert not v.ok, v.detail
    before, after = gate_nets(run.netlist, cell), gate_nets(net, cell)
    assert set(before) == set(after)
    moved = {(before[d], after[d]) for d in before if before[d] != after[d]}
    assert len(moved) == 1, moved
    (old, node), = moved
    assert node not in set(before.values()), node
    assert "netgen final result:" in v.detail, v.detail
    rep, top = netgen_output(v)
    # netgen names the cut node: a net with no match, or the pin it left
    unmatched = [ln for ln in rep.splitlines()
                 if node in ln and ("(no matching net)" in ln or f"(no pin, node is {node})" in ln)]
    assert unmatched, rep[-2000:]


# ---------------------------------------------------- missing and unknown ---

def test_missing_layout_netlist_fails(tmp_path):
    v = lvs.run(X1, tmp_path / "none.spice", schematic(X1), tmp_path)
    assert not v.ok and "missing" in v.detail


def test_missing_schematic_fails(tmp_path):
    v = lvs.run(X1, schematic(X1), tmp_path / "none.spice", tmp_path)
    assert not v.ok and "missing" in v.detail


def test_unknown_cell_fails(tmp_path):
    v = lvs.run("imc_nope", schematic(X1), schematic(X1), tmp_path)
    assert not v.ok and "unknown cell" in v.detail


def test_cell_absent_from_netlist_fails(tmp_path):
    """netgen writes no report when the cell is not in a netlist: a failure."""
    v = lvs.run(X1, schematic("imc_bias"), schematic(X1), tmp_path)
    assert not v.ok


def test_stale_report_is_not_read(tmp_path):
    """A passing report left by an earlier run is removed before netgen runs."""
    good = lvs.run(X1, sch_copy(tmp_path), schematic(X1), tmp_path)
    assert good.ok, good.detail
    (tmp_path / "empty.spice").write_text("* nothing\n")
    v = lvs.run(X1, tmp_path / "empty.spice", schematic(X1), tmp_path)
    assert not v.ok
    assert not (tmp_path / f"{X1}.lvs.out").exists()


def test_cdl_name_refused(tmp_path):
    p = tmp_path / f"{X1}.cdl"
    p.write_text(schematic(X1).read_text())
    v = lvs.run(X1, sch_copy(tmp_path), p, tmp_path)
    assert not v.ok and ".cdl" in v.detail


# -------------------------------------------------------- report parsers ---

def test_self_report_passes(netgen_self_report):
    rep, js = netgen_self_report
    assert lvs.parse_report(rep, X1) == (True, "netgen: circuits match uniquely, no property errors")
    ok, why, fig = lvs.parse_json(js, X1)
    assert ok, why
    assert fig["devices"] == {"sg13_lv_nmos": 3, "sg13_lv_pmos": 2}


def _cut_after_last_final(rep: str) -> str:
    i = rep.rindex("Final result:")
    return rep[:i]


REPORT_DAMAGE = {
    "empty": lambda r: "",
    "blank": lambda r: "\n \n",
    "no_verdict": lambda r: "\n".join(ln for ln in r.splitlines()
                                      if not ln.startswith("Final result:")),
    "truncated_before_verdict": _cut_after_last_final,
    "truncated_half": lambda r: r[:len(r) // 2],
    "not_unique": lambda r: r.replace("Final result: Circuits match uniquely.",
                                      "Final result: Circuits match correctly."),
    "no_match": lambda r: r.replace("Final result: Circuits match uniquely.",
                                    "Final result: Netlists do not match."),
    "pin_fail": lambda r: r.replace("Final result: Circuits match uniquely.",
                                    "Final result: Top level cell failed pin matching."),
    "property_errors": lambda r: r.rstrip() + "\nProperty errors were found.\n",
    "empty_verdict": lambda r: r.replace("Final result: Circuits match uniquely.", "Final result:"),
    "mismatch_mark": lambda r: r.replace("Number of nets: 8", "Number of nets: 8 **Mismatch**", 1),
    "earlier_pass_later_fail": lambda r: r + "\nFinal result: Netlists do not match.\n",
}


@pytest.mark.parametrize("kind", sorted(REPORT_DAMAGE))
def test_damaged_report_fails(netgen_self_report, kind):
    rep, _ = netgen_self_report
    bad = REPORT_DAMAGE[kind](rep)
    assert bad != rep
    ok, why = lvs.parse_report(bad, X1)
    assert not ok, why


def test_report_of_another_cell_fails(netgen_self_report):
    rep, _ = netgen_self_report
    assert not lvs.parse_report(rep, "imc_bias")[0]


def _json_damage(kind: str, js: str) -> str:
    data = json.loads(js)
    top = next(d for d in data if d.get("name") == [X1, X1])
    if kind == "empty":
        return ""
    if kind == "empty_list":
        return "[]"
    if kind == "truncated":
        return js[:len(js) // 2]
    if kind == "badnets":
        top["badnets"] = [[["outp", [["sg13_lv_nmos", "2", 1]]]], [["(no matching net)", []]]]
    elif kind == "badelements":
        top["badelements"] = [[["sg13_lv_nmos:XM1", []]], [["(no matching element)", []]]]
    elif kind == "properties":
        top["properties"] = [[["sg13_lv_nmos:0", [["w", "4e-6"]]], ["sg13_lv_nmos:M1", [["w", "4.1e-6"]]]]]
    elif kind == "no_matching_pin":
        top["pins"][1][0] = "(no matching pin)"
    elif kind == "no_cell":
        top["name"] = ["imc_other", "imc_other"]
    elif kind == "no_badnets_key":
        del top["badnets"]
    elif kind == "nets_differ":
        top["nets"] = [top["nets"][0], top["nets"][0] + 1]
    elif kind == "devices_differ":
        top["devices"][1] = top["devices"][1][:1]
    return json.dumps(data)


JSON_DAMAGE = ["empty", "empty_list", "truncated", "badnets", "badelements", "properties",
               "no_matching_pin", "no_cell", "no_badnets_key", "nets_differ", "devices_differ"]


@pytest.mark.parametrize("kind", JSON_DAMAGE)
def test_damaged_json_fails(netgen_self_report, kind):
    _, js = netgen_self_report
    bad = _json_damage(kind, js)
    assert bad != js
    ok, why, _ = lvs.parse_json(bad, X1)
    assert not ok, why


@pytest.mark.parametrize("rep,js,ports", [(a, b, c) for a in (True, False) for b in (True, False)
                                            for c in (True, False)])
def test_gate_needs_report_json_and_ports(rep, js, ports):
    """Any one of netgen's report, its JSON and the port order failing fails the
    gate, whichever of them it is."""
    ok, detail = lvs.combine((rep, "R"), (js, "J"), (ports, "P"))
    assert ok == (rep and js and ports)
    for good, tag in ((rep, "R"), (js, "J"), (ports, "P")):
        if not good:
            assert tag in detail
    if rep != js:
        assert "disagree" in detail
