"""The report's cross-check (immuneclock/report.py): each reported figure against an
independent bench. Made-up verdicts: the check passes at its tolerance, fails just
past it on each side, fails one corner while the other passes, and cannot be
decided (a failure) when a verdict or a figure is missing."""
from __future__ import annotations

import copy
import json

import pytest

from immuneclock import report, spec
from immuneclock.spec import FlowError

CI = spec.ci_corners()


def verdicts(delay=46.0, vdelay=45.0, itail=97.4, bitail=97.4, iref=57.6, biref=57.6,
             swing=0.331, bswing=0.331, corners=CI):
    out = []
    for c in corners:
        out.append({"gate": "swing", "subject": report.X1, "corner": c, "ok": True, "figures": {
            "swing_least_V": 0.33, "swing_greatest_V": 0.331, "swing_window_V": [0.25, 0.45],
            "swing_per_stage_V": {f"stage{k}": [swing, swing] for k in range(1, 5)},
            "itail_uA": {str(k): {"high": itail, "low": itail} for k in range(1, 5)},
            "iref_chain_uA": {"high": iref, "low": iref},
            "delay_ps": {str(k): {"rise": delay, "fall": delay} for k in range(1, 5)}}})
        out.append({"gate": "bias_dc", "subject": report.BIAS, "corner": c, "ok": True,
                    "figures": {"vbn": 0.41, "iref": biref, "itail": bitail, "swing": bswing}})
        out.append({"gate": "vcompare", "subject": report.X1, "corner": c, "ok": True, "figures": {
            "delays": {f"stage{k}": {"ngspice": [vdelay] * 9} for k in range(1, 5)}}})
    return out


def test_agreeing_benches_pass():
    for c in CI:
        v = report.crosscheck(verdicts(), c)
        assert v.ok, v.detail
        assert set(v.figures) == {"delay", "itail", "iref", "swing"}


# (reported key, independent key, base value) per quantity
QUANT = {"delay": ("delay", "vdelay", 45.0), "itail": ("itail", "bitail", 97.4),
         "iref": ("iref", "biref", 57.6), "swing": ("swing", "bswing", 0.331)}


@pytest.mark.parametrize("name", list(QUANT))
@pytest.mark.parametrize("side", [-1, 1])
def test_at_tolerance_passes_just_past_fails(name, side):
    rep, ind, base = QUANT[name]
    tol = report.XCHECK_TOL[name]
    ok = verdicts(**{rep: base * (1 + side * tol * 0.999), ind: base})
    bad = verdicts(**{rep: base * (1 + side * tol * 1.01), ind: base})
    assert report.crosscheck(ok, CI[0]).ok
    v = report.crosscheck(bad, CI[0])
    assert not v.ok and name in v.detail


@pytest.mark.parametrize("failing", CI)
def test_one_corner_fails_the_other_passes(failing):
    vs = verdicts()
    for v in vs:
        if v["corner"] == failing and v["gate"] == "swing":
            for d in v["figures"]["delay_ps"].values():
                d["rise"] = d["fall"] = 2 * 45.0        # a factor of two
    for c in CI:
        assert report.crosscheck(vs, c).ok == (c != failing)


@pytest.mark.parametrize("gate", ["swing", "bias_dc", "vcompare"])
def test_missing_verdict_is_undecided(gate):
    vs = [v for v in verdicts() if not (v["gate"] == gate and v["corner"] == CI[0])]
    v = report.crosscheck(vs, CI[0])
    assert not v.ok and "could not decide" in v.detail


@pytest.mark.parametrize("damage", ["no_delay", "nan_tail", "no_bias_swing", "empty_ngspice",
                                    "duplicate"])
def test_missing_figure_is_undecided(damage):
    vs = verdicts()
    sw = next(v for v in vs if v["gate"] == "swing" and v["corner"] == CI[0])
    b = next(v for v in vs if v["gate"] == "bias_dc" and v["corner"] == CI[0])
    vc = next(v for v in vs if v["gate"] == "vcompare" and v["corner"] == CI[0])
    if damage == "no_delay":
        del sw["figures"]["delay_ps"]["3"]
    elif damage == "nan_tail":
        sw["figures"]["itail_uA"]["2"]["low"] = float("nan")
    elif damage == "no_bias_swing":
        del b["figures"]["swing"]
    elif damage == "empty_ngspice":
        vc["figures"]["delays"]["stage2"]["ngspice"] = []
    elif damage == "duplicate":
        vs.append(copy.deepcopy(sw))
    assert not report.crosscheck(vs, CI[0]).ok


@pytest.mark.parametrize("text", ["", "{", "{}", "[1, 2]"])
def test_garbled_verdicts_file_fails(tmp_path, text):
    p = tmp_path / "verdicts.json"
    p.write_text(text)
    with pytest.raises(FlowError):
        report.load_verdicts(p)


def test_missing_verdicts_file_fails(tmp_path):
    with pytest.raises(FlowError, match="no verdicts"):
        report.load_verdicts(tmp_path / "verdicts.json")


def test_report_names_the_run(monkeypatch):
    monkeypatch.setattr(report.table, "report", lambda results: "TABLE")
    vs = verdicts()
    for c in CI:
        vs.append({"gate": "table", "subject": report.X1, "corner": c, "ok": True, "figures": {}})
    for c in CI:
        x = report.crosscheck(vs, c)
        vs.append(json.loads(json.dumps(x.to_json())))
    text = report.write(vs, "0123456789ab")
    assert "at commit 0123456789ab" in text and "python3 -m immuneclock signoff" in text
    for c in CI:
        assert c in text and spec.rc_style(c) in text


@pytest.mark.parametrize("text", [None, "", "{", "{}", '{"commit": ""}', '{"commit": 7}'])
def test_run_record_missing_or_garbled_fails(tmp_path, text):
    p = tmp_path / "run.json"
    if text is not None:
        p.write_text(text)
    with pytest.raises(FlowError, match="run record"):
        report.run_commit(p)


def test_run_record_names_the_commit(tmp_path):
    p = tmp_path / "run.json"
    p.write_text('{"command": "python3 -m immuneclock signoff", "commit": "0123456789ab"}')
    assert report.run_commit(p) == "0123456789ab"
