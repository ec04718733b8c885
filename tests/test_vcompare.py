"""ngspice versus the Verilog model on the four-stage chain (immuneclock library
specification, section 8). Real runs (schematic netlists) come from
tests/conftest_views.py."""
from __future__ import annotations

import math
import os
import re
import shutil
from pathlib import Path

import pytest

import patching
from immuneclock import characterize, spec, vcompare, verilog
from immuneclock.spec import FlowError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
PATCHES = REPO / "tests" / "patches"
CI = spec.ci_corners()
CELL = characterize.CELL
LIM = spec.limits()
EDGES = vcompare.stimulus()


def model_copy(model: Path, tmp_path: Path, corner: str, name: str, **set_ps) -> Path:
    """A copy of the model with some specparams of `corner` set (ps)."""
    key = "`else" if corner == "typ_1p20V_25C" else f"`ifdef {verilog.define(corner)}"
    lines = model.read_text().splitlines()
    i = next(n for n, ln in enumerate(lines) if ln.startswith(key))
    assert "specparam" in lines[i + 1]
    for k, v in set_ps.items():
        lines[i + 1], n = re.subn(rf"\b{k} = [0-9.]+", f"{k} = {v:.2f}", lines[i + 1])
        assert n == 1
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return p


def run_model(model: Path, corner: str, run_dir: Path) -> dict:
    return vcompare.verilog_chain(model, corner, run_dir, EDGES)


# ------------------------------------------------------------- the gate ---

@pytest.mark.parametrize("corner", CI)
def test_chain_matches_model(views_chain, views_model, corner, tmp_path):
    sp = views_chain(corner)
    v = vcompare.judge(corner, EDGES, sp, run_model(views_model, corner, tmp_path))
    assert v.ok, v.detail
    assert v.figures["edges"] == len(EDGES) == vcompare.EDGES
    assert set(v.figures["delays"]) == {f"stage{k}" for k in range(1, vcompare.STAGES + 1)}


def _rising_ngspice_delays(sp: dict) -> list[float]:
    """ngspice's stage delays of the edges where inp rises (tpr applies)."""
    se = sp["edges"]
    return [se[k][j][0] - se[k - 1][j][0] for k in range(1, vcompare.STAGES + 1)
            for j, (_, d) in enumerate(EDGES) if d > 0]


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("side", ["slow", "fast"])
def test_one_delay_at_and_past_tolerance(views_chain, views_model, corner, side, tmp_path):
    """outp's rise delay (tpr) set just inside and just past the arc tolerance of
    the ngspice delay nearest to its limit: inside passes, past fails."""
    sp = views_chain(corner)
    ds = _rising_ngspice_delays(sp)
    # the model's delays are written to 0.01 ps: the nearest values either side
    if side == "slow":
        edge = min(d + vcompare.tolerance(d) for d in ds)
        inside, past = math.floor((edge - 0.002) * 100) / 100, math.ceil((edge + 0.002) * 100) / 100
    else:
        edge = max(d - vcompare.tolerance(d) for d in ds)
        inside, past = math.ceil((edge + 0.002) * 100) / 100, math.floor((edge - 0.002) * 100) / 100
    for val, passes in ((inside, True), (past, False)):
        m = model_copy(views_model, tmp_path, corner, f"m{val}.v", tpr=val)
        v = vcompare.judge(corner, EDGES, sp, run_model(m, corner, tmp_path / f"r{val}"))
        assert v.ok == passes, (val, v.detail)


@pytest.mark.parametrize("corner", CI)
def test_outn_delay_off_caught(views_chain, views_model, corner, tmp_path):
    sp = views_chain(corner)
    tnr = verilog.read_delays(views_model)["default" if corner == "typ_1p20V_25C" else verilog.define(corner)]["tnr"]
    m = model_copy(views_model, tmp_path, corner, "m.v", tnr=tnr + 5.0)
    v = vcompare.judge(corner, EDGES, sp, run_model(m, corner, tmp_path / "r"))
    assert not v.ok and "outn" in v.detail


def test_halved_model_delay_caught(views_chain, views_model, tmp_path):
    corner = CI[0]
    d = verilog.read_delays(views_model)["default"]
    m = model_copy(views_model, tmp_path, corner, "m.v", **{k: d[k] / 2 for k in verilog.SPECPARAMS})
    v = vcompare.judge(corner, EDGES, views_chain(corner), run_model(m, corner, tmp_path / "r"))
    assert not v.ok


def test_other_corner_define_caught(views_chain, views_model, tmp_path):
    """The slow chain judged against the typ delays (a wrong define) fails."""
    v = vcompare.judge("slow_1p08V_125C", EDGES, views_chain("slow_1p08V_125C"),
                       run_model(views_model, "typ_1p20V_25C", tmp_path))
    assert not v.ok


# ----------------------------------------------- edges, counts, parsing ---

def test_edge_count_differs_fails(views_chain, views_model, tmp_path):
    corner = CI[0]
    sp = views_chain(corner)
    vl = run_model(views_model, corner, tmp_path)
    short = {**vl, "p": [list(e) for e in vl["p"]]}
    short["p"][3] = short["p"][3][:-1]
    v = vcompare.judge(corner, EDGES, sp, short)
    assert not v.ok and "edges" in v.detail
    extra = {**sp, "edges": [list(e) for e in sp["edges"]]}
    extra["edges"][2] = extra["edges"][2] + [(extra["edges"][2][-1][0] + 50.0, -extra["edges"][2][-1][1])]
    v = vcompare.judge(corner, EDGES, extra, vl)
    assert not v.ok and "edges" in v.detail


def test_model_swallowing_edges_fails(views_chain, views_model, tmp_path):
    """A delay longer than the spacing (inertial rejection) loses edges: fails."""
    corner = CI[0]
    m = model_copy(views_model, tmp_path, corner, "m.v", tpr=2000.0)
    v = vcompare.judge(corner, EDGES, views_chain(corner), run_model(m, corner, tmp_path / "r"))
    assert not v.ok


def test_wrong_direction_fails(views_chain, views_model, tmp_path):
    corner = CI[0]
    vl = run_model(views_model, corner, tmp_path)
    flipped = {**vl, "n": [list(e) for e in vl["n"]]}
    flipped["n"][2] = [(t, -d) for t, d in flipped["n"][2]]
    v = vcompare.judge(corner, EDGES, views_chain(corner), flipped)
    assert not v.ok and "directions" in v.detail


@pytest.mark.parametrize("text, why", [
    ("IMC_EDGE 1 p 1 12.5x\nIMC_END 9.000", "unparsed"),
    ("IMC_EDGE 1 q 1 800.000\nIMC_END 9.000", "unparsed"),
    ("IMC_EDGE 9 p 1 800.000\nIMC_END 9.000", "unparsed"),
    ("IMC_EDGE 1 p 1 100.000\nIMC_EDGE 1 p x 800.000\nIMC_END 9.000", "is x"),
    ("IMC_EDGE 1 p 0 100.000\nIMC_EDGE 1 p 1 800.000", "did not reach"),
    ("IMC_EDGE 1 p 1 800.000\nIMC_END 9.000", "no 0/1 value"),
    ("ERROR: something\nIMC_END 9.000", "reported"),
])
def test_parse_vvp_rejects(text, why):
    with pytest.raises(FlowError, match=why):
        vcompare.parse_vvp(text, EDGES)


def test_crossings_hysteresis():
    t = [float(i) for i in range(12)]
    v = [-0.3, -0.3, 0.05, -0.05, 0.02, 0.3, 0.3, 0.01, -0.02, 0.01, -0.3, -0.3]
    got = vcompare.crossings(t, v, 0.1)
    assert [d for _, d in got] == [1, -1]
    assert got[0][0] == pytest.approx(3 + 0.05 / 0.07)
    assert got[1][0] == pytest.approx(9 + 0.01 / 0.31)
    assert vcompare.crossings(t, [-0.3] * 12, 0.1) == []


def test_wrdata_garbled_fails(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("1e-12 0.1 1e-12 0.2\n" * 20 + "2e-12 nan? 2e-12 0.1\n")
    with pytest.raises(FlowError, match="unparsed"):
        vcompare._read_wrdata(p, 2)
    p.write_text("1e-12 0.1 1e-12\n" * 20)
    with pytest.raises(FlowError, match="columns"):
        vcompare._read_wrdata(p, 2)


# -------------------------------------------------- tools and netlists ---

def test_missing_iverilog_fails(views_model, tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    os.symlink(shutil.which("ngspice"), bin_dir / "ngspice")
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(FlowError, match="iverilog"):
        run_model(views_model, CI[0], tmp_path / "r")


def test_missing_ngspice_fails_gate(views_model, views_lib, tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("iverilog", "vvp"):
        os.symlink(shutil.which(tool), bin_dir / tool)
    monkeypatch.setenv("PATH", str(bin_dir))
    v = vcompare.gate(CI[0], "schematic", tmp_path / "r", model=views_model, lib=views_lib(CI[0]))
    assert not v.ok and "ngspice" in v.detail


def test_ngspice_crash_fails_gate(views_model, views_lib, tmp_path):
    v = vcompare.gate(CI[0], "schematic", tmp_path, model=views_model, lib=views_lib(CI[0]),
                      override={CELL: CASES / "views_x1_crash.spice"})
    assert not v.ok and "could not decide" in v.detail


def test_stuck_chain_fails_gate(views_model, views_lib, tmp_path):
    """A chain whose outputs never switch: no edges (and no levels) -> fails."""
    v = vcompare.gate(CI[0], "schematic", tmp_path, model=views_model, lib=views_lib(CI[0]),
                      override={CELL: CASES / "views_x1_stuck.spice"})
    assert not v.ok


@pytest.mark.parametrize("missing", ["model", "lib"])
def test_missing_inputs_fail_gate(views_model, views_lib, tmp_path, missing):
    kw = {"model": views_model, "lib": views_lib(CI[0])}
    kw[missing] = tmp_path / "none"
    v = vcompare.gate(CI[0], "schematic", tmp_path / "r", **kw)
    assert not v.ok and "could not decide" in v.detail


# ------------------------------------------------ the worst edge, on numbers ---

def _made_up_chains(offsets: dict) -> tuple[dict, dict]:
    """ngspice and model edge lists of the stimulus, every stage 50 ps after the
    one before (tolerance 2.5 ps), the model's equal but for `offsets`:
    {("p" or "n", stage, edge index): ps added to that output's edge}."""
    se = [[(t + 50.0 * k, d) for t, d in EDGES] for k in range(vcompare.STAGES + 1)]
    vp = [list(e) for e in se]
    vn = [[(t, -d) for t, d in e] for e in se]
    for (side, k, j), dt in offsets.items():
        lst = vp if side == "p" else vn
        t, d = lst[k][j]
        lst[k][j] = (t + dt, d)
    return ({"input": list(EDGES), "edges": se},
            {"input": list(EDGES), "p": vp, "n": vn})


@pytest.mark.parametrize("order", ["early_worst", "late_worst"])
def test_judge_worst_edge_both_orders(order):
    """Two model delays off, stage 1's first outn edge and stage 4's last outp
    edge, by 1.0 and 2.0 ps (0.4 and 0.8 of the tolerance), the greater at
    either: the verdict passes and reports 0.8 there; with 3.0 ps (1.2) in
    place of 2.0 it fails, whichever edge carries it."""
    last = len(EDGES) - 1
    early, late = ("n", 1, 0), ("p", 4, last)
    for big, ok in ((2.0, True), (3.0, False)):
        offs = {early: big, late: 1.0} if order == "early_worst" else {early: 1.0, late: big}
        sp, vl = _made_up_chains(offs)
        v = vcompare.judge(CI[0], EDGES, sp, vl, LIM)
        where = "stage 1 edge 1 outn" if order == "early_worst" else f"stage 4 edge {last + 1} outp"
        assert v.ok is ok and v.figures["worst_ratio"] == pytest.approx(big / 2.5), v.detail
        assert where in v.detail, v.detail


def test_patched_judge_worst_least_caught(tmp_path):
    """tests/patches/vcompare_judge_worst_least.patch (the least error/tolerance
    judged) makes both cases of the worst-edge test fail on a copy of the code."""
    rc, tail, out = patching.run_patched(tmp_path, "vcompare_judge_worst_least.patch",
                                         ["test_vcompare.py"], "test_judge_worst_edge_both_orders")
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


# ----------------------------------------------------- the larger wins ---

@pytest.mark.parametrize("which", ["rel", "abs"])
def test_tolerance_is_larger(which):
    if which == "rel":      # 5 % of 60 ps = 3 ps > 2 ps
        assert vcompare.tolerance(60.0, LIM) == pytest.approx(3.0)
    else:                   # 5 % of 20 ps = 1 ps < 2 ps
        assert vcompare.tolerance(20.0, LIM) == pytest.approx(2.0)


def test_patched_tolerance_min_caught(tmp_path):
    """tests/patches/vcompare_tolerance_min.patch makes the tolerance tests fail on
    a copy of the code."""
    rc, tail, out = patching.run_patched(tmp_path, "vcompare_tolerance_min.patch",
                                         ["test_vcompare.py"], "test_tolerance_is_larger")
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


def test_stimulus_fixed_and_count_limited():
    assert EDGES == vcompare.stimulus()
    assert len(EDGES) == len(vcompare.SPACINGS_PS) + 1
    assert [d for _, d in EDGES] == [(-1) ** n for n in range(len(EDGES))]
    gaps = [b[0] - a[0] for a, b in zip(EDGES, EDGES[1:])]
    assert gaps == list(vcompare.SPACINGS_PS) and len(set(gaps)) >= 3
