"""tools/bias_study.py, the bias study's script: its picks, its swing judge and
its readers, on numbers and small files only (no ngspice run)."""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

from immuneclock.spec import FlowError

REPO = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bs():
    spec_ = importlib.util.spec_from_file_location("bias_study", REPO / "tools" / "bias_study.py")
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    return mod


# ------------------------------------------------------------------ picks ---

def test_worst_is_the_greatest_magnitude_in_both_orders(bs):
    # the greatest |error| is negative and the greatest signed value is smaller
    # in magnitude: a max() in place of the magnitude would pick "a"
    a = {"a": 0.08, "b": -0.11, "c": 0.02}
    assert bs.worst(a) == ("b", -0.11)
    assert bs.worst(dict(reversed(list(a.items())))) == ("b", -0.11)
    # and a least() in place of it would pick "b" here
    b = {"a": -0.03, "b": -0.05, "c": 0.07}
    assert bs.worst(b) == ("c", 0.07)
    assert bs.worst(dict(reversed(list(b.items())))) == ("c", 0.07)


def test_least_in_both_orders(bs):
    v = {"x": 0.043, "y": 0.041, "z": 0.058}
    assert bs.least(v) == ("y", 0.041)
    assert bs.least(dict(reversed(list(v.items())))) == ("y", 0.041)


@pytest.mark.parametrize("bad", [{}, {"a": float("nan")}, {"a": None}])
def test_worst_refuses_what_it_cannot_judge(bs, bad):
    with pytest.raises(FlowError):
        bs.worst(bad)


# ----------------------------------------------------------------- judge ---

def _judge(bs, v, ref=0.34, rel=0.12):
    return bs.judge_swing({"typ": {"stage1": ref}, "slow": {"stage1": v}}, {"stage1": ref}, rel)


def test_swing_judge_at_its_limit(bs):
    ref = 0.34
    assert _judge(bs, ref * 1.119)["held"]          # just inside +12 %
    assert not _judge(bs, ref * 1.121)["held"]      # just past it
    assert _judge(bs, ref * 0.881)["held"]          # just inside -12 %
    assert not _judge(bs, ref * 0.879)["held"]      # just past it
    w = _judge(bs, ref * 0.879)["worst"]
    assert w[0] == "slow" and w[1] == "stage1" and w[2] == pytest.approx(-0.121)


def test_swing_judge_window(bs):
    # inside the error limit but outside the stated window 0.25 .. 0.45 V
    j = bs.judge_swing({"typ": {"s": 0.26}, "slow": {"s": 0.2499}}, {"s": 0.26}, 0.12)
    assert not j["held"] and j["outside"] == [("slow", "s", 0.2499)]
    j = bs.judge_swing({"typ": {"s": 0.26}, "slow": {"s": 0.2501}}, {"s": 0.26}, 0.12)
    assert j["held"]
    j = bs.judge_swing({"typ": {"s": 0.44}, "fast": {"s": 0.4501}}, {"s": 0.44}, 0.12)
    assert not j["held"]


def test_swing_judge_needs_the_typ_value(bs):
    with pytest.raises(FlowError):
        bs.judge_swing({"slow": {"stage2": 0.3}}, {"stage1": 0.34}, 0.12)


# --------------------------------------------------------------- readers ---

def test_read_data(bs, tmp_path):
    p = tmp_path / "d.txt"
    p.write_text(" v-sweep  a  b \n 0.1 1.0 2.0\n 0.2 1.5 2.5\n")
    d = bs.read_data(p, ["v-sweep", "b"], 2)
    assert d == {"v-sweep": [0.1, 0.2], "b": [2.0, 2.5]}


@pytest.mark.parametrize("text,names,rows", [
    (" v-sweep a\n 0.1 x\n", ["a"], 1),                 # unparsed value
    (" v-sweep a\n 0.1\n", ["a"], 1),                   # short line
    (" v-sweep a\n 0.1 nan\n", ["a"], 1),               # non-finite
    (" v-sweep a\n 0.1 1\n", ["b"], 1),                 # missing column
    (" v-sweep a\n 0.1 1\n", ["a"], 2),                 # too few rows
    ("", ["a"], 0),                                      # empty
])
def test_read_data_refuses(bs, tmp_path, text, names, rows):
    p = tmp_path / "d.txt"
    p.write_text(text)
    with pytest.raises(FlowError):
        bs.read_data(p, names, rows)


def test_read_data_missing_file(bs, tmp_path):
    with pytest.raises(FlowError):
        bs.read_data(tmp_path / "none.txt", ["a"], 1)


def test_read_prints(bs):
    out = "v(c0_vbn) = 4.868e-01\nc0_ib = 6.6e-05\nnoise line\n"
    assert bs.read_prints(out, ["v(c0_vbn)", "c0_ib"]) == {"v(c0_vbn)": 0.4868, "c0_ib": 6.6e-05}
    with pytest.raises(FlowError):
        bs.read_prints(out, ["v(c1_vbn)"])


def test_activ_worked_values(bs):
    # 3.0/0.5 in 3 fingers: 1.0 um fingers, 2*0.34 + 3*0.5 + 2*0.38 = 2.94 um long
    assert bs.activ_um2(3.0, 0.5, 3) == pytest.approx(2.94)
    # one finger 0.89/0.35: 0.89 * (0.68 + 0.35)
    assert bs.activ_um2(0.89, 0.35, 1) == pytest.approx(0.9167)


def test_runner_refuses_past_its_limit(bs, tmp_path):
    r = bs.Runner(tmp_path, limit=2)
    r.charge()
    r.charge()
    with pytest.raises(FlowError):
        r.charge()
    assert r.count == 2
