"""Each net's capacitance, extraction against schematic (immuneclock/netcap.py;
issue 7 of this project, layout for speed).

Pure cases: the flatness judge, the greatest difference, the mirror checks and
the figure-against-check judge, each just inside and just past its limit on
each side and on unequal inputs in both orders; the wiring read from a made-up
netlist's cards. Real runs at both CI corners on Magic's extraction (built from
source once a session, tests/conftest_sim.py): the figure agrees with the
transient check on every net, state and source; the extraction is mirror-
symmetric and a copy with 0.2 fF added on outp shows the asymmetry; a missing
netlist, a net missing from the extraction, a line not understood and a
netlist that ngspice cannot run each fail. The deliberate bugs of
tests/patches/netcap_*.patch (in the figure's measuring helper and in its
stimulus) must make the check disagree."""
from __future__ import annotations

import os
from pathlib import Path

import patching
import pytest

from immuneclock import netcap, spec, spice
from immuneclock.spec import FlowError

X1, BIAS = netcap.X1, netcap.BIAS
CI = spec.ci_corners()
TYP = "typ_1p20V_25C"
NETS = ["inp", "inn", "outp", "outn", "vbn", "tail"]


# ------------------------------------------------------------------ pure ---

@pytest.mark.parametrize("end", [0, 2])
@pytest.mark.parametrize("side", [-1, 1])
def test_flat_just_inside_and_past_each_side(end, side):
    mid = 3e-15
    ok = {0: mid, 1: mid, 2: mid}
    ok[end] = mid * (1 + side * netcap.FLAT_REL * 0.99)
    assert netcap.flat(ok, "x") == mid
    bad = dict(ok)
    bad[end] = mid * (1 + side * netcap.FLAT_REL * 1.01)
    with pytest.raises(FlowError, match="not flat"):
        netcap.flat(bad, "x")


@pytest.mark.parametrize("mid", [0.0, -1e-15, float("nan")])
def test_flat_needs_a_positive_value(mid):
    with pytest.raises(FlowError, match="not a positive number"):
        netcap.flat({0: mid, 1: mid, 2: mid}, "x")


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_both_orders(order):
    """The greatest difference is named whichever comes first; a least pick
    (or the first one) fails here."""
    items = [("inp", {"diff_fF": 1.2}), ("tail", {"diff_fF": 3.0}), ("outp", {"diff_fF": -0.5})]
    if order:
        items.reverse()
    assert netcap.largest(dict(items)) == ("tail", 3.0)


def test_largest_of_nothing_fails():
    with pytest.raises(FlowError):
        netcap.largest({})


@pytest.mark.parametrize("order", [0, 1])
def test_mirror_is_the_greater_of_the_two_mirrored_pairs(order):
    """outp in inp_high against outn in inn_high (0.05 fF apart) and outp in
    inn_high against outn in inp_high (0.2 fF apart): 0.2, whichever pair holds it."""
    a = {"inp_high": {"outp": 4.0, "outn": 4.3}, "inn_high": {"outp": 4.1, "outn": 4.05}}
    if order:
        a = {"inp_high": {"outp": 4.1, "outn": 4.05}, "inn_high": {"outp": 4.0, "outn": 4.3}}
    assert netcap.mirror(a, "outp", "outn") == pytest.approx(0.2)
    b = {"inp_high": {"outp": 4.0, "outn": 4.1}, "inn_high": {"outp": 4.1, "outn": 4.0}}
    assert netcap.mirror(b, "outp", "outn") == pytest.approx(0.0)


def _fig(value: float, net: str = "outp") -> dict:
    return {"nets": [net], "states": {s: {k: {"C_fF": {net: value}} for k in netcap.STATES}
                                      for s in netcap.SOURCES}}


def _chk(value: float, net: str = "outp") -> dict:
    return {s: {k: {net: value} for k in netcap.STATES} for s in netcap.SOURCES}


@pytest.mark.parametrize("ref", [10.0, 0.5])
@pytest.mark.parametrize("side", [-1, 1])
def test_agree_just_inside_and_past_each_side(ref, side):
    """Within CHECK_REL of the check (10 fF: 0.2 fF) or CHECK_ABS_FF (0.5 fF:
    0.02 fF), the larger; just past fails."""
    tol = max(netcap.CHECK_REL * ref, netcap.CHECK_ABS_FF)
    assert netcap.agree(_fig(ref + side * tol * 0.99), _chk(ref))["ok"]
    r = netcap.agree(_fig(ref + side * tol * 1.01), _chk(ref))
    assert not r["ok"] and len(r["bad"]) == len(netcap.SOURCES) * len(netcap.STATES)


def test_agree_one_value_off_fails_alone():
    fig, chk = _fig(4.0), _chk(4.0)
    fig["states"]["pex"]["inn_high"]["C_fF"]["outp"] = 4.5
    r = netcap.agree(fig, chk)
    assert not r["ok"] and r["bad"] == ["pex inn_high outp 4.5000 vs 4.0000 fF (tol 0.0800)"]


@pytest.mark.parametrize("where", ["figure", "check"])
def test_agree_missing_value_fails(where):
    fig, chk = _fig(4.0), _chk(4.0)
    if where == "figure":
        del fig["states"]["schematic"]["inp_high"]["C_fF"]["outp"]
    else:
        chk["schematic"]["inp_high"]["outp"] = None
    r = netcap.agree(fig, chk)
    assert not r["ok"] and "not measured" in r["bad"][0]


@pytest.mark.parametrize("order", [0, 1])
def test_agree_worst_both_orders(order):
    """The worst pair is the one furthest from its check relative to its
    tolerance, whichever comes first."""
    fig = {"nets": ["outp", "inp"], "states": {s: {k: {"C_fF": {"outp": 4.0, "inp": 4.0}}
                                                       for k in netcap.STATES} for s in netcap.SOURCES}}
    chk = {s: {k: {"outp": 4.0, "inp": 4.0} for k in netcap.STATES} for s in netcap.SOURCES}
    fig["states"]["pex"]["inp_high"]["C_fF"]["inp"] = 4.05
    fig["states"]["pex"]["inp_high"]["C_fF"]["outp"] = 4.01
    if order:
        fig["nets"].reverse()
    assert netcap.agree(fig, chk)["worst"] == "pex inp_high inp"


CARDS = """* made-up extraction
.subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS
X0 outp inn tail VSS sg13_lv_nmos w=1.25u l=0.13u
C0 outp outn 0.2f
C1 outp VSS 0.3f
C2 inp VSS 1f
C3 tail outp 0.05f
C4 outp outp 9f
.ends
"""


def test_wiring_sums_every_card_on_each_net(tmp_path):
    """Coupling cards count on both nets; a card from a net to itself counts nowhere."""
    p = tmp_path / "x.spice"
    p.write_text(CARDS)
    w = netcap.wiring(p, X1, ["outp", "outn", "inp", "tail", "vbn"])
    assert w == pytest.approx({"outp": 0.55, "outn": 0.2, "inp": 1.0, "tail": 0.05, "vbn": 0.0})
    by = netcap.wiring_by_net(p, X1, ["outp"])["outp"]
    assert list(by) == ["VSS", "outn", "tail"] and by["VSS"] == pytest.approx(0.3)


def test_wiring_by_net_greatest_first_both_orders(tmp_path):
    lines = CARDS.splitlines()
    body = lines[3:8]
    p = tmp_path / "r.spice"
    p.write_text("\n".join(lines[:3] + body[::-1] + lines[8:]) + "\n")
    assert list(netcap.wiring_by_net(p, X1, ["outp"])["outp"]) == ["VSS", "outn", "tail"]


def test_table_lines_one_row_a_net():
    r = {"rows": {"outp": {"schematic_fF": 2.5, "pex_fF": 4.0, "diff_fF": 1.5, "wiring_fF": 1.2,
                           "device_fF": 0.3}}}
    assert netcap.table_lines(r)[-1] == "| outp | 2.500 | 4.000 | +1.500 | 1.200 | +0.300 |"


# ------------------------------------------------------------- real runs ---
# A patched copy of the code (the deliberate bugs below) runs these with
# IMC_TEST_BUILD naming this checkout's build folder.

def real_nl(request, corner: str) -> dict:
    base = os.environ.get("IMC_TEST_BUILD")
    if base is None:
        request.getfixturevalue("pex_netlists")       # built from source once a session
        base = str(spec.BUILD)
    return {(c, "pex"): Path(base) / "extract" / c / spice.pex_name(c, corner) for c in (X1, BIAS)}


@pytest.fixture(scope="module")
def real_gate(tmp_path_factory):
    cache = {}

    def run(request, corner):
        if corner not in cache:
            cache[corner] = netcap.gate(corner, tmp_path_factory.mktemp(f"netcap_{corner}"),
                                        netlists=real_nl(request, corner))
        return cache[corner]
    return run


@pytest.mark.parametrize("corner", CI)
def test_real_figure_agrees_with_check(request, real_gate, corner):
    v = real_gate(request, corner)
    assert v.figures.get("check"), v.detail
    assert v.ok, "disagree: " + v.detail


@pytest.mark.parametrize("corner", CI)
def test_real_rows(request, real_gate, corner):
    """Every net measured; the extraction adds capacitance on each net; the
    parts add up; the wiring is the cards' sum; the extraction is mirror-
    symmetric; the op of each state mirrors the other's."""
    r = real_gate(request, corner).figures
    assert sorted(r["rows"]) == sorted(NETS) and r["free"] == {"schematic": [], "pex": []}
    nl = real_nl(request, corner)
    wires = netcap.wiring(nl[(X1, "pex")], X1, NETS)
    for n, row in r["rows"].items():
        assert row["pex_fF"] > row["schematic_fF"] > 0, (n, row)
        assert row["diff_fF"] == pytest.approx(row["wiring_fF"] + row["device_fF"])
        assert row["wiring_fF"] == pytest.approx(wires[n])
    assert r["largest"]["net"] == max(r["rows"], key=lambda n: r["rows"][n]["diff_fF"])
    assert r["mirror_ok"] and set(r["mirror"]) == {"out", "in"}
    for s in netcap.SOURCES:
        a, b = r["states"][s]["inp_high"]["op"], r["states"][s]["inn_high"]["op"]
        assert a["outp"] == pytest.approx(b["outn"], abs=1e-4) and a["inp"] > a["inn"]


def test_outp_plus_02fF_shows_the_asymmetry(request, tmp_path):
    """A copy of the extraction with 0.2 fF from outp to VSS: the mirror check on
    outp/outn reads 0.2 fF (on the measured capacitance and on the cards) and
    is no longer equal; inp/inn stays equal."""
    nl = real_nl(request, TYP)
    text = nl[(X1, "pex")].read_text()
    assert ".ends" in text
    p = tmp_path / "x1_plus.spice"
    p.write_text(text.replace(".ends", "Cimcplus outp VSS 0.2f\n.ends", 1))
    r = netcap.measure(X1, TYP, tmp_path / "run", netlists={**nl, (X1, "pex"): p})
    assert r["mirror"]["out"]["pex_fF"] == pytest.approx(0.2, abs=0.005)
    assert r["mirror"]["out"]["wiring_fF"] == pytest.approx(0.2, abs=1e-9)
    assert r["mirror"]["in"]["pex_fF"] < netcap.MIRROR_TOL_FF
    assert not r["mirror_ok"]
    assert r["rows"]["outp"]["pex_fF"] - r["rows"]["outn"]["pex_fF"] == pytest.approx(0.2, abs=0.005)


def _copy(request, tmp_path, fn) -> dict:
    nl = real_nl(request, TYP)
    p = tmp_path / "x1_damaged.spice"
    p.write_text(fn(nl[(X1, "pex")].read_text()))
    return {**nl, (X1, "pex"): p}


def test_missing_netlist_fails(tmp_path):
    nl = {(X1, "pex"): tmp_path / "absent.spice"}
    with pytest.raises(FlowError, match="netlist missing"):
        netcap.measure(X1, TYP, tmp_path, netlists=nl)
    v = netcap.gate(TYP, tmp_path, netlists=nl)
    assert not v.ok and "could not run" in v.detail


def test_net_missing_from_the_extraction_fails(request, tmp_path):
    """tail renamed in the extraction: the schematic's net tail is missing."""
    import re
    nl = _copy(request, tmp_path, lambda t: re.sub(r"(?<![\w#])tail(?![\w#])", "a_12_34#", t))
    with pytest.raises(FlowError, match="tail of the schematic is missing from the extraction"):
        netcap.measure(X1, TYP, tmp_path / "run", netlists=nl)
    with pytest.raises(FlowError, match="missing from the extraction"):
        netcap.check(X1, TYP, tmp_path / "run", netlists=nl)


@pytest.mark.parametrize("line", ["Q1 outp inp tail npn", "R1 outp outn 1k", "garbage here"])
def test_line_not_understood_fails(request, tmp_path, line):
    nl = _copy(request, tmp_path, lambda t: t.replace(".ends", line + "\n.ends", 1))
    with pytest.raises(FlowError, match="not understood"):
        netcap.measure(X1, TYP, tmp_path / "run", netlists=nl)


def test_truncated_netlist_fails(request, tmp_path):
    nl = _copy(request, tmp_path, lambda t: t[: t.index(".ends")])
    with pytest.raises(FlowError, match="no .ends"):
        netcap.measure(X1, TYP, tmp_path / "run", netlists=nl)


def test_netlist_ngspice_cannot_run_fails(request, tmp_path):
    """An unknown model on the first device: ngspice fails, the figure and the
    check each raise (never a zero)."""
    nl = _copy(request, tmp_path, lambda t: t.replace("sg13_lv_nmos", "nokit_nmos", 1))
    with pytest.raises(FlowError):
        netcap.measure(X1, TYP, tmp_path / "run", netlists=nl)
    with pytest.raises(FlowError):
        netcap.check(X1, TYP, tmp_path / "chk", netlists=nl)


def test_ports_out_of_order_fail(request, tmp_path):
    nl = _copy(request, tmp_path, lambda t: t.replace("inp inn outp outn", "inn inp outp outn", 1))
    with pytest.raises(FlowError, match="ports"):
        netcap.measure(X1, TYP, tmp_path / "run", netlists=nl)


# ------------------------------------------------------- deliberate bugs ---
PATCHES = [("netcap_ac_capacitance_no_2pi.patch", "test_real_figure_agrees_with_check and typ"),
           ("netcap_levels_swapped.patch", "test_real_figure_agrees_with_check and typ")]


@pytest.mark.parametrize("patch,select", PATCHES, ids=[p[0] for p in PATCHES])
def test_patched_helper_makes_the_check_disagree(tmp_path, monkeypatch, patch, select):
    monkeypatch.setenv("IMC_TEST_BUILD", str(spec.BUILD))
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_netcap.py"], select,
                                         plugins=("conftest_sim",))
    assert rc == 1 and "1 failed" in tail and "error" not in tail, out[-3000:]
    assert "disagree" in out, out[-3000:]
