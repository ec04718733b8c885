"""The report (immuneclock/report.py): the xcheck gate, the report's text and the
check that the committed report is the run's.

xcheck, on made-up verdicts and made-up independent results: every figure is
judged on its own (one stage's delay off by a factor of two while the rest are
right fails; each quantity just past its tolerance on each side fails, just
inside passes); one corner fails while the other passes; a missing verdict or
figure cannot be decided (a failure). On the real chain: the simulation gate's
figures agree with the independent bench (immuneclock/xbench.py), and a
deliberate bug in the delay-measuring helper the chain uses
(tests/patches/spice_delay_trigger_two_stages_back.patch) makes xcheck fail.

report --check: a row removed, a figure just past 1 % (and just inside), a ps
figure past 0.5 ps, a missing committed report, another command or corner in the
commit line. The section "Model against extraction" is made from a made-up
model comparison (tests/modelcases.py); its own cases are in
tests/test_modelcheck.py."""
from __future__ import annotations

import copy
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import modelcases
import patching
from immuneclock import report, spec, table
from immuneclock.spec import FlowError

REPO = Path(__file__).resolve().parent.parent
CI = spec.ci_corners()
STAGES = (1, 2, 3, 4)


def verdicts(delay=46.0, itail=97.4, iref=57.6, swing=0.331, vbn=0.41, corners=CI):
    """Made-up verdicts of the simulation gate (swing and bias_dc) at each corner."""
    out = []
    for c in corners:
        out.append({"gate": "swing", "subject": report.X1, "corner": c, "ok": True, "figures": {
            "swing_least_V": swing, "swing_greatest_V": swing, "swing_window_V": [0.25, 0.45],
            "swing_per_stage_V": {f"stage{k}": [swing, swing] for k in STAGES},
            "itail_uA": {str(k): {"high": itail, "low": itail} for k in STAGES},
            "iref_chain_uA": {"high": iref, "low": iref},
            "delay_ps": {str(k): {"rise": delay, "fall": delay} for k in STAGES}}})
        out.append({"gate": "bias_dc", "subject": report.BIAS, "corner": c, "ok": True,
                    "figures": {"vbn": vbn, "iref": iref, "itail": itail, "swing": swing}})
    return out


def independent(delay=46.0, itail=97.4, iref=57.6, swing=0.331, vbn=0.41) -> dict:
    """A made-up result of the independent bench (xbench.run's form)."""
    return {"vbn": vbn, "iref": {"high": iref, "low": iref},
            "stages": {k: {"swing": {"high": swing, "low": swing},
                           "itail": {"high": itail, "low": itail},
                           "delay": {"rise": delay, "fall": delay}} for k in STAGES}}


def xc(vs, corner, ind=None):
    return report.crosscheck(vs, corner, independent=ind or independent())


def test_agreeing_benches_pass():
    for c in CI:
        v = xc(verdicts(), c)
        assert v.ok, v.detail
        names = set(v.figures["pairs"])
        assert {f"delay stage{k} {e} (ps)" for k in STAGES for e in ("rise", "fall")} <= names
        assert {f"itail stage{k} {s} (uA)" for k in STAGES for s in ("high", "low")} <= names
        assert {f"swing stage{k} {w} (V)" for k in STAGES for w in ("least", "greatest")} <= names
        assert {"vbn bias_dc (V)", "iref bias_dc (uA)", "itail bias_dc (uA)",
                "swing bias_dc (V)", "iref chain high (uA)", "iref chain low (uA)"} <= names
        assert len(names) == 30


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_one_stage_delay_off_by_two_fails(stage, edge, factor):
    """One stage's delay a factor of two off while every other figure is right:
    the mean of the rest would hide it; each figure is judged on its own."""
    vs = verdicts()
    vs[0]["figures"]["delay_ps"][str(stage)][edge] *= factor
    v = xc(vs, CI[0])
    assert not v.ok
    assert f"delay stage{stage} {edge}" in v.detail and v.detail.startswith("1 of 30")


# (where the figure sits in the verdicts, in the independent result, its quantity)
PLANTS = {
    "delay": (lambda f: f[0]["figures"]["delay_ps"]["3"], "fall",
              lambda i: i["stages"][3]["delay"], "fall", 46.0),
    "itail": (lambda f: f[0]["figures"]["itail_uA"]["2"], "low",
              lambda i: i["stages"][2]["itail"], "low", 97.4),
    "iref": (lambda f: f[0]["figures"]["iref_chain_uA"], "high", lambda i: i["iref"], "high", 57.6),
    "swing": (lambda f: f[0]["figures"]["swing_per_stage_V"]["stage4"], 1,
              lambda i: i["stages"][4]["swing"], None, 0.331),
    "vbn": (lambda f: f[1]["figures"], "vbn", lambda i: i, "vbn", 0.41),
}


@pytest.mark.parametrize("name", list(PLANTS))
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("where", ["reported", "independent"])
def test_just_past_tolerance_fails_just_inside_passes(name, side, where):
    rep_at, rep_key, ind_at, ind_key, base = PLANTS[name]
    tol = report.XCHECK_TOL[name]
    for m, ok in ((0.99, True), (1.01, False)):
        vs, ind = verdicts(), independent()
        if where == "reported":
            rep_at(vs)[rep_key] = base * (1 + side * tol * m)
        else:
            # the independent value moved so that |a - b| / |b| is just inside / past
            b = base / (1 + side * tol * m)
            if ind_key is None:
                ind_at(ind).update({"high": b, "low": b})
            else:
                ind_at(ind)[ind_key] = b
        v = xc(vs, CI[0], ind)
        assert v.ok == ok, (name, side, m, v.detail)
        if not ok:
            assert v.detail.split(": ", 1)[1].startswith(name)


@pytest.mark.parametrize("failing", CI)
def test_one_corner_fails_the_other_passes(failing):
    vs = verdicts()
    for v in vs:
        if v["corner"] == failing and v["gate"] == "swing":
            v["figures"]["delay_ps"]["2"]["rise"] *= 2
    for c in CI:
        assert xc(vs, c).ok == (c != failing)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_difference_both_orders(order):
    rows = {"a": {"rel": 0.001}, "b": {"rel": 0.004}}
    if order:
        rows = dict(reversed(list(rows.items())))
    assert report.worst(rows)[0] == "b"
    assert report.worst({}) is None


@pytest.mark.parametrize("order", ["high_less", "low_less"])
def test_independent_swing_least_greatest_both_orders(order):
    """Stage 2's swing 0.330 V in one state and 0.336 V in the other (1.8 %
    apart, past the 0.5 % tolerance), either state the lesser: the chain's least
    is compared with the bench's least and its greatest with its greatest, so
    the cross-check passes; swapped, both would fail."""
    vs, ind = verdicts(), independent()
    lo, hi = 0.330, 0.336
    ind["stages"][2]["swing"] = {"high": lo, "low": hi} if order == "high_less" else {"high": hi, "low": lo}
    vs[0]["figures"]["swing_per_stage_V"]["stage2"] = [lo, hi]
    v = xc(vs, CI[0], ind)
    assert v.ok, v.detail
    pairs = v.figures["pairs"]
    assert pairs["swing stage2 least (V)"]["independent"] == lo
    assert pairs["swing stage2 greatest (V)"]["independent"] == hi


def test_patched_independent_swing_caught(tmp_path):
    """tests/patches/report_swing_least_greatest_swapped.patch (the bench's
    greatest swing compared with the chain's least and its least with the
    greatest) makes both cases of the test above fail on a copy of the code."""
    rc, tail, out = patching.run_patched(tmp_path, "report_swing_least_greatest_swapped.patch",
                                         ["test_report.py"], "independent_swing_least_greatest_both_orders",
                                         extra=("modelcases.py",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_in_the_report_both_orders(order):
    """The report's cross-check table gives, per quantity, the greatest
    difference and where it is: two delays 0.4 % and 1.2 % off, the greater at
    stage 1 or at stage 4."""
    vs, ind = verdicts(), independent()
    big, small = ("1", "4") if order == 0 else ("4", "1")
    vs[0]["figures"]["delay_ps"][big]["rise"] = 46.0 * 1.012
    vs[0]["figures"]["delay_ps"][small]["rise"] = 46.0 * 1.004
    x = xc(vs, CI[0], ind)
    assert x.ok, x.detail
    assert f"the worst delay stage{big} rise (ps) 1.200%" in x.detail, x.detail


def test_patched_worst_least_caught(tmp_path):
    """tests/patches/report_worst_least.patch (the row of the least difference
    taken as the worst) makes every case of the worst-row tests fail on a copy."""
    rc, tail, out = patching.run_patched(tmp_path, "report_worst_least.patch", ["test_report.py"],
                                         "worst_difference_both_orders or worst_row_in_the_report_both_orders",
                                         extra=("modelcases.py",))
    assert rc == 1 and "4 failed" in tail and "error" not in tail, out[-2000:]


@pytest.mark.parametrize("gate", ["swing", "bias_dc"])
def test_missing_verdict_is_undecided(gate):
    vs = [v for v in verdicts() if not (v["gate"] == gate and v["corner"] == CI[0])]
    v = xc(vs, CI[0])
    assert not v.ok and "could not decide" in v.detail


@pytest.mark.parametrize("damage", ["no_delay", "nan_tail", "no_bias_swing", "no_stage",
                                    "no_independent_edge", "duplicate", "zero_independent"])
def test_missing_figure_is_undecided(damage):
    vs, ind = verdicts(), independent()
    sw = next(v for v in vs if v["gate"] == "swing" and v["corner"] == CI[0])
    b = next(v for v in vs if v["gate"] == "bias_dc" and v["corner"] == CI[0])
    if damage == "no_delay":
        del sw["figures"]["delay_ps"]["3"]
    elif damage == "nan_tail":
        sw["figures"]["itail_uA"]["2"]["low"] = float("nan")
    elif damage == "no_bias_swing":
        del b["figures"]["swing"]
    elif damage == "no_stage":
        del ind["stages"][4]
    elif damage == "no_independent_edge":
        del ind["stages"][2]["delay"]["fall"]
    elif damage == "duplicate":
        vs.append(copy.deepcopy(sw))
    elif damage == "zero_independent":
        ind["stages"][1]["itail"]["high"] = 0.0
    assert not xc(vs, CI[0], ind).ok


def test_bench_that_cannot_run_is_undecided(tmp_path, monkeypatch):
    """No extraction where the bench looks for it: a failure, never a pass."""
    monkeypatch.setattr(spec, "BUILD", tmp_path / "nobuild")
    v = report.crosscheck(verdicts(), CI[0], run_dir=tmp_path / "x")
    assert not v.ok and "could not decide" in v.detail and "netlist missing" in v.detail


@pytest.mark.parametrize("text", ["", "{", "{}", "[1, 2]"])
def test_garbled_verdicts_file_fails(tmp_path, text):
    p = tmp_path / "verdicts.json"
    p.write_text(text)
    with pytest.raises(FlowError):
        report.load_verdicts(p)


def test_missing_verdicts_file_fails(tmp_path):
    with pytest.raises(FlowError, match="no verdicts"):
        report.load_verdicts(tmp_path / "verdicts.json")


@pytest.mark.parametrize("text", [None, "", "{", "{}", '{"commit": ""}', '{"commit": 7}',
                                  '{"commit": "abc", "corners": []}'])
def test_run_record_missing_or_garbled_fails(tmp_path, text):
    p = tmp_path / "run.json"
    if text is not None:
        p.write_text(text)
    with pytest.raises(FlowError, match="run record"):
        report.run_info(p)


def test_run_record_names_the_commit(tmp_path):
    p = tmp_path / "run.json"
    p.write_text('{"command": "python3 -m immuneclock signoff", "commit": "0123456789ab", '
                 '"corners": ["typ_1p20V_25C", "slow_1p08V_125C"]}')
    assert report.run_commit(p) == "0123456789ab"
    assert report.run_info(p)["corners"] == ["typ_1p20V_25C", "slow_1p08V_125C"]


# ------------------------------------------------------------ the report ---

RUN = {"command": "python3 -m immuneclock signoff", "commit": "0123456789ab", "corners": CI}


SCH_GHZ = {"typ_1p20V_25C": 5.664, "slow_1p08V_125C": 2.922}
PEX_GHZ = {"typ_1p20V_25C": 3.789, "slow_1p08V_125C": 1.844}


def netcap_figures(outp_diff=1.45) -> dict:
    """A made-up netcap result (immuneclock/netcap.py measure() and its check)."""
    rows = {n: {"schematic_fF": s, "pex_fF": s + d, "diff_fF": d, "wiring_fF": w, "device_fF": d - w}
            for n, s, d, w in (("inp", 3.25, 1.19, 0.70), ("inn", 3.25, 1.19, 0.70),
                               ("outp", 2.52, outp_diff, 1.19), ("outn", 2.52, 1.45, 1.19),
                               ("vbn", 31.6, 2.9, 1.39), ("tail", 10.4, 2.99, 1.74))}
    big = max(rows, key=lambda n: rows[n]["diff_fF"])
    return {"rows": rows, "largest": {"net": big, "diff_fF": rows[big]["diff_fF"]},
            "wiring_by_net_fF": {"outp": {"VSS": 0.43, "tail": 0.22, "outn": 0.22, "VDD": 0.18},
                                 "inp": {"VSS": 0.26, "inn": 0.23, "outn": 0.14, "tail": 0.05}},
            "mirror": {"out": {"nets": ["outp", "outn"], "pex_fF": 0.0, "wiring_fF": 0.0},
                       "in": {"nets": ["inp", "inn"], "pex_fF": 0.0, "wiring_fF": 0.0}},
            "mirror_tol_fF": 0.01, "mirror_ok": True,
            "check": {"pairs": {f"k{i}": {"ok": True} for i in range(24)}}}


def speed_verdicts(sch=None, pex=None, netcap=True) -> list[dict]:
    sch, pex = sch or SCH_GHZ, pex or PEX_GHZ
    vs = []
    for c in CI:
        vs.append({"gate": "table", "subject": report.X1, "corner": c, "ok": True,
                   "figures": {"source": "pex", "toggle": {"x1": {"GHz": pex[c]}}}})
        vs.append({"gate": "toggle_schematic", "subject": report.X1, "corner": c, "ok": True,
                   "figures": {"source": "schematic", "toggle": {"x1": {"GHz": sch[c]}}}})
        if netcap:
            vs.append({"gate": "netcap", "subject": report.X1, "corner": c, "ok": True,
                       "figures": netcap_figures()})
    return vs


def full_verdicts() -> list[dict]:
    vs = verdicts()
    vs.append({"gate": "lvs", "subject": report.X1, "corner": "-", "ok": False, "figures": {}})
    vs += speed_verdicts()
    for c in CI:
        vs.append(json.loads(json.dumps(xc(vs, c).to_json())))
    return vs


@pytest.fixture
def text(monkeypatch) -> str:
    monkeypatch.setattr(report.table, "report",
                        lambda results: "| figure | X1 |\n|---|---|\n| delay (ps) | 52.1 |\n"
                                        "\nNetlists (sha256): x. Checks: 14 of 14 pass. Run: 143 s.\n")
    return report.write(full_verdicts(), RUN, modelcases.doc(CI))


def test_report_names_the_run(text):
    """Section 7 of the brief: the report names its run: command, corners, commit."""
    assert "`python3 -m immuneclock signoff`" in text and "at commit 0123456789ab" in text
    for c in CI:
        assert c in text and spec.rc_style(c) in text


def test_report_lists_every_verdict(text):
    vs = full_verdicts()
    rows = [ln for ln in text.splitlines() if ln.count("|") == 5 and ln.endswith(("PASS |", "FAIL |"))]
    assert len(rows) == len(vs)
    assert "| lvs | imc_sclbuf_x1 | - | FAIL |" in rows
    assert f"## Verdicts ({len(vs)}, every verdict of the run)" in text


def test_report_shows_each_quantity_of_the_crosscheck(text):
    for c in CI:
        for kind in report.XCHECK_TOL:
            assert any(ln.startswith(f"| {c} | {report.XNAMES[kind]} |") and ln.endswith("PASS |")
                       for ln in text.splitlines()), (c, kind)


def test_check_same_report_passes(text):
    assert report.compare_reports(text, text) == []


def _line(text: str, start: str) -> str:
    hits = [ln for ln in text.splitlines() if ln.startswith(start)]
    assert len(hits) == 1, (start, hits)
    return hits[0]


def test_check_row_removed_fails(text):
    row = _line(text, "| lvs | imc_sclbuf_x1 | - | FAIL |")
    stale = text.replace(row + "\n", "", 1)
    d = report.compare_reports(stale, text)
    assert d and "regenerated '| lvs | imc_sclbuf_x1 | - | FAIL |'" in d[0], d
    assert "lines committed" in d[-1]


def _bias_row(text: str) -> str:
    return _line(text, f"| {CI[0]} | 0.4100 in ")


@pytest.mark.parametrize("m, ok", [(0.99, True), (1.01, False), (2.0, False)])
@pytest.mark.parametrize("side", [-1, 1])
def test_check_figure_at_one_percent(text, m, ok, side):
    """The bias cell's reference current (uA, not ps) moved by m * 1 % in the
    committed copy: just inside passes, just past and 2 % fail."""
    row = _bias_row(text)
    want = 57.6
    assert f"| {want:.2f} in " in row
    moved = want * (1 + side * 0.01 * m)
    stale = text.replace(row, row.replace(f"| {want:.2f} in ", f"| {moved:.4f} in ", 1), 1)
    assert stale != text
    d = report.compare_reports(stale, text)
    assert (d == []) == ok, d
    if not ok:
        assert "figure" in d[0] and "past 1%" in d[0]


@pytest.mark.parametrize("moved, ok", [(52.55, True), (52.65, False)])
def test_check_ps_figure_within_half_a_ps(text, moved, ok):
    """A figure in a ps column: 52.1 ps moved by 0.45 ps (past 1 %, inside 0.5 ps)
    passes; by 0.55 ps fails."""
    row = _line(text, "| delay (ps) |")
    stale = text.replace(row, row.replace("52.1", f"{moved}"), 1)
    d = report.compare_reports(stale, text)
    assert (d == []) == ok, d


def test_check_text_changed_fails(text):
    stale = text.replace("| lvs | imc_sclbuf_x1 | - | FAIL |", "| lvs | imc_sclbuf_x1 | - | PASS |", 1)
    d = report.compare_reports(stale, text)
    assert d and "text differs" in d[0]


def test_check_sets_aside_commit_and_run_time(text):
    other = text.replace("at commit 0123456789ab", "at commit fedcba987654").replace("Run: 143 s", "Run: 97 s")
    assert other != text
    assert report.compare_reports(other, text) == []


def test_check_commit_line_keeps_command_and_corners(text):
    for old, new in (("immuneclock signoff`", "immuneclock corners`"), (f"corners {CI[0]}", "corners fs_1p20V_25C")):
        stale = text.replace(old, new, 1)
        assert stale != text
        assert report.compare_reports(stale, text), new


def test_check_missing_committed_report_fails(tmp_path):
    d = report.check(tmp_path / "report.md", tmp_path / "v.json", tmp_path / "run.json")
    assert d and "no committed report" in d[0]


def test_check_missing_run_fails(tmp_path):
    (tmp_path / "report.md").write_text("# report\n")
    with pytest.raises(FlowError):
        report.check(tmp_path / "report.md", tmp_path / "v.json", tmp_path / "run.json")


def _signoff_dir(d: Path) -> Path:
    d.mkdir(parents=True, exist_ok=True)
    (d / "verdicts.json").write_text(json.dumps(full_verdicts()))
    (d / "run.json").write_text(json.dumps(RUN))
    (d / "model.json").write_text(json.dumps(modelcases.doc(CI, d / "verdicts.json")))
    return d


@pytest.mark.parametrize("stale", [False, True])
def test_check_command_exit_and_first_difference(tmp_path, monkeypatch, capsys, text, stale):
    """`python3 -m immuneclock report --check`: exit 0 on the run's report, exit 1
    with the first difference printed on a stale one; a missing report exits 1."""
    sd = _signoff_dir(tmp_path / "signoff")
    rp = tmp_path / "report.md"
    rp.write_text(text.replace("| lvs | imc_sclbuf_x1 | - | FAIL |\n", "") if stale else text)
    monkeypatch.setattr(report, "SIGNOFF", sd)
    monkeypatch.setattr(report, "REPORT", rp)
    monkeypatch.setattr(report, "MODEL", sd / "model.json")
    from immuneclock import __main__ as cli
    rc = cli.main(["report", "--check"])
    out = capsys.readouterr().out
    assert rc == (1 if stale else 0), out
    assert ("is not the run's" in out) == stale
    rp.unlink()
    assert cli.main(["report", "--check"]) == 1
    assert "no committed report" in capsys.readouterr().out


# ------------------------------------------ speed after extraction ---

def test_speed_section_toggle_rates_and_ratio(text):
    """Per CI corner: the schematic and extracted toggle rates, their ratio and
    the judge against measured_table.pex_toggle_kept_min."""
    assert "## Speed after extraction (issue 7 of this project: layout for speed)" in text
    lim = spec.load()["measured_table"]["pex_toggle_kept_min"]
    for c in CI:
        row = _line(text, f"| {c} | {SCH_GHZ[c]:.3f} |")
        assert f"| {PEX_GHZ[c]:.3f} | {PEX_GHZ[c] / SCH_GHZ[c]:.3f} | {lim:g} | NO |" in row, row
    assert "Made by `python3 -m immuneclock signoff` at commit 0123456789ab, corners" in text


@pytest.mark.parametrize("order", [0, 1])
def test_speed_section_ratio_is_extracted_over_schematic_both_orders(monkeypatch, order):
    """Unequal rates in both orders: the ratio is extracted / schematic, met when
    the extracted chain is the faster (a swapped ratio fails one of the two)."""
    monkeypatch.setattr(report.table, "report", lambda results: "")
    a, b = (4.0, 5.0) if order else (5.0, 4.0)
    sch = {c: a for c in CI}
    pex = {c: b for c in CI}
    vs = verdicts() + speed_verdicts(sch, pex)
    vs += [json.loads(json.dumps(xc(vs, c).to_json())) for c in CI]
    t = report.write(vs, RUN, modelcases.doc(CI))
    row = _line(t, f"| {CI[0]} | {a:.3f} |")
    assert f"| {b:.3f} | {b / a:.3f} |" in row and row.endswith("| yes |" if b / a >= 0.85 else "| NO |")


def test_speed_section_names_the_largest_difference(monkeypatch):
    monkeypatch.setattr(report.table, "report", lambda results: "")
    vs = verdicts() + speed_verdicts()
    for v in vs:
        if v["gate"] == "netcap":
            v["figures"] = netcap_figures(outp_diff=5.0)
    vs += [json.loads(json.dumps(xc(vs, c).to_json())) for c in CI]
    t = report.write(vs, RUN, modelcases.doc(CI))
    assert t.count("The greatest difference: outp, +5.000 fF; of the switching nets "
                   "(inp, inn, outp, outn): outp, +5.000 fF.") == len(CI)
    assert "| outp | 2.520 | 7.520 | +5.000 | 1.190 | +3.810 |" in t


def test_speed_section_names_the_largest_switching_net(text):
    """The made-up rows' greatest difference is the tail's (2.99 fF); of the
    switching nets, outp's and outn's (1.45 fF) come before the inputs' (1.19)."""
    assert text.count("The greatest difference: tail, +2.990 fF; of the switching nets "
                      "(inp, inn, outp, outn): outp, +1.450 fF.") == len(CI)
    assert "outp: VSS 0.430, tail 0.220, outn 0.220, VDD 0.180" in text


@pytest.mark.parametrize("gate", ["netcap", "toggle_schematic"])
def test_speed_section_missing_verdict_fails(monkeypatch, gate):
    monkeypatch.setattr(report.table, "report", lambda results: "")
    vs = [v for v in full_verdicts() if v["gate"] != gate]
    with pytest.raises(FlowError, match=gate):
        report.write(vs, RUN, modelcases.doc(CI))


def test_speed_section_netcap_without_figures_fails(monkeypatch):
    monkeypatch.setattr(report.table, "report", lambda results: "")
    vs = full_verdicts()
    for v in vs:
        if v["gate"] == "netcap":
            v["figures"], v["detail"] = {}, "could not run: netlist missing"
    with pytest.raises(FlowError, match="no figures"):
        report.write(vs, RUN, modelcases.doc(CI))


# -------------------------------------------------- on the real chain ---

REAL_CORNER = "typ_1p20V_25C"


def test_xcheck_real_chain_agrees(sim_gate, tmp_path):
    """The simulation gate's figures on the extracted chain agree with the
    independent bench, each figure within its tolerance."""
    vs = [v.to_json() for v in sim_gate("pex", REAL_CORNER)]
    v = report.crosscheck(json.loads(json.dumps(vs)), REAL_CORNER, run_dir=tmp_path / "x")
    assert v.ok, v.detail
    assert len(v.figures["pairs"]) == 30


def test_xcheck_real_chain_one_delay_doubled_fails(sim_gate, tmp_path):
    """The real run's verdicts with stage 3's rising delay doubled: xcheck names it."""
    vs = json.loads(json.dumps([v.to_json() for v in sim_gate("pex", REAL_CORNER)]))
    sw = next(v for v in vs if v["gate"] == "swing")
    sw["figures"]["delay_ps"]["3"]["rise"] *= 2
    v = report.crosscheck(vs, REAL_CORNER, run_dir=tmp_path / "x")
    assert not v.ok and "delay stage3 rise" in v.detail


def test_patched_delay_helper_caught(tmp_path):
    """The deliberate bug tests/patches/spice_delay_trigger_two_stages_back.patch
    (the chain's delay measurements start two stages back) applied to a copy:
    the real-chain xcheck test fails there."""
    rc, tail, out = patching.run_patched(tmp_path, "spice_delay_trigger_two_stages_back.patch",
                                         ["test_report.py"], "xcheck_real_chain_agrees",
                                         plugins=("conftest_sim",), extra=("modelcases.py",))
    assert rc == 1 and "1 failed" in tail and "error" not in tail, out[-3000:]
    assert "delay stage2" in out


def test_xbench_with_given_netlists_needs_no_extraction(tmp_path, monkeypatch):
    """The proposal gate (immuneclock/sizing.py) runs the xcheck bench on netlists
    it writes itself and waits on no extraction: with both cells given, the
    bench must not look up an extracted netlist."""
    from immuneclock import xbench

    def no_pex(cell, corner):
        raise AssertionError(f"xbench looked up the extraction of {cell}")

    monkeypatch.setattr(xbench, "pex_file", no_pex)
    nl = {c: spec.cell_dir(c) / f"{c}.spice" for c in (xbench.BIAS, xbench.X1)}
    r = xbench.run(CI[0], tmp_path / "xb", netlists=nl)
    assert set(r["stages"]) == {1, 2, 3, 4}
    assert all(r["stages"][k]["delay"]["rise"] > 0 for k in r["stages"])


def test_design_lines_from_the_spec_data():
    """The report's design paragraph names every built cell's devices with the
    spec data's sizes and the committed LEF's SIZE, and the template's height."""
    text = "\n".join(report.design_lines())
    for name in spec.built_cells():
        assert f"- {name}," in text
        for k, d in spec.cell(name)["devices"].items():
            assert f"{k} {d['role']} {d['model']} {d['w']:g} um / {d['l']:g} um" in text, (name, k)
        w, h = table.lef_size(spec.cell_dir(name) / f"{name}.lef", name)
        assert f"LEF SIZE {w:.2f} x {h:.2f} um = {w * h:.2f} um2" in text
    assert f"{spec.template()['height_tracks']} tracks" in text and spec.template()["height_set_by"] in text


def test_section11_lines_unread_figures_are_unmet(tmp_path):
    """With no verdict files, every section 11 figure row reads unmet (the figure
    not read), never met; the rows not built give their reason."""
    from immuneclock import unmet
    src = unmet.FigureSources(signoff=tmp_path / "none.json", corners=tmp_path / "none2.json")
    lines = [ln for ln in report.section11_lines(src) if ln.startswith("| s11.")]
    assert lines
    rows = {r.id: r for r in unmet.load_coverage() if r.id.startswith("s11.") and r.id != "s11.spec_data"}
    cells = [re.split(r"(?<!\\)\|", ln) for ln in lines]       # cells split at unescaped bars
    assert {c[1].strip() for c in cells} == set(rows)
    for ln, c in zip(lines, cells):
        rid, judged = c[1].strip(), c[3].strip()
        if rows[rid].status == "figure" and rows[rid].figure != "area":
            assert judged == "unmet" and "figure not read" in ln, ln
        elif rows[rid].status == "not built":
            assert judged == "not built" and rows[rid].reason.split("(")[0].strip() in ln
