"""The sizing model sizes drives (immuneclock/sizing.py; immuneclock library
specification, section 5), and its worst-corner picks on unequal inputs in
both orders (section 7)."""
from __future__ import annotations

import math

import pytest
import yaml

import patching
from immuneclock import sizing, spec
from immuneclock.spec import FlowError

TYP, SLOW, FAST = "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"


# ------------------------------------------------------------ the picks ---

@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_least_over_corners_both_orders(order):
    vals = {TYP: 1.8, SLOW: 1.39, FAST: 1.6}
    if order == "low_last":
        vals = dict(reversed(list(vals.items())))
    assert sizing.least_over(vals) == (SLOW, 1.39)


@pytest.mark.parametrize("order", ["high_first", "high_last"])
def test_greatest_over_corners_both_orders(order):
    vals = {TYP: 0.0, SLOW: 0.121, FAST: 0.09}
    if order == "high_last":
        vals = dict(reversed(list(vals.items())))
    assert sizing.greatest_over(vals) == (SLOW, 0.121)


def _cand(toggle, gains, w):
    return {"toggle_Hz": toggle, "gain": gains, "pair_w": w}


@pytest.mark.parametrize("order", [0, 1])
def test_pick_fastest_drops_a_candidate_whose_least_gain_is_short(order):
    # the fastest candidate's gain is short at one corner only (1.399 < 1.4):
    # judged on its greatest gain (2.0) it would win
    cands = {"fast": _cand(9e9, {TYP: 2.0, SLOW: 1.399, FAST: 1.7}, 2.0),
             "slow": _cand(7e9, {TYP: 1.6, SLOW: 1.41, FAST: 1.45}, 3.0)}
    if order:
        cands = dict(reversed(list(cands.items())))
    assert sizing.pick_fastest(cands, 1.4) == "slow"


@pytest.mark.parametrize("order", [0, 1])
def test_pick_fastest_takes_the_greatest_toggle_rate(order):
    cands = {"a": _cand(6e9, {TYP: 1.5, SLOW: 1.5}, 2.0),
             "b": _cand(8e9, {TYP: 1.5, SLOW: 1.4}, 3.0),
             "c": _cand(7e9, {TYP: 1.6, SLOW: 1.6}, 2.5)}
    if order:
        cands = dict(reversed(list(cands.items())))
    assert sizing.pick_fastest(cands, 1.4) == "b"       # 1.4 itself qualifies


@pytest.mark.parametrize("order", [0, 1])
def test_pick_fastest_tie_takes_the_smaller_pair(order):
    cands = {"big": _cand(8e9, {TYP: 1.5}, 3.0), "small": _cand(8e9, {TYP: 1.5}, 2.0)}
    if order:
        cands = dict(reversed(list(cands.items())))
    assert sizing.pick_fastest(cands, 1.4) == "small"


@pytest.mark.parametrize("order", [0, 1])
def test_ranked_fastest_first_least_gain_judged(order):
    cands = {"a": _cand(6e9, {TYP: 1.5, SLOW: 1.5}, 2.0),
             "b": _cand(8e9, {TYP: 1.5, SLOW: 1.4}, 3.0),
             "short": _cand(9e9, {TYP: 2.5, SLOW: 1.39}, 1.0),
             "c": _cand(7e9, {TYP: 1.6, SLOW: 1.6}, 2.5),
             "c2": _cand(7e9, {TYP: 1.6, SLOW: 1.6}, 2.25)}
    if order:
        cands = dict(reversed(list(cands.items())))
    assert sizing.ranked(cands, 1.4) == ["b", "c2", "c", "a"]


def test_pick_fastest_none_qualifying_fails():
    with pytest.raises(FlowError, match="gain"):
        sizing.pick_fastest({"a": _cand(8e9, {TYP: 1.5, SLOW: 1.3999}, 2.0)}, 1.4)
    with pytest.raises(FlowError):
        sizing.pick_fastest({}, 1.4)


@pytest.mark.parametrize("order", [0, 1])
def test_pick_steadiest_judges_the_greatest_deviation(order):
    # a: worst corner 10 % off (its mean deviation is the least of the two);
    # b: every corner 8 % off
    cands = {"a": {TYP: 0.35, SLOW: 0.315, FAST: 0.35, "sf": 0.35},
             "b": {TYP: 0.35, SLOW: 0.322, FAST: 0.378, "sf": 0.322}}
    if order:
        cands = dict(reversed(list(cands.items())))
    key, held = sizing.pick_steadiest(cands, (0.25, 0.45), 0.15)
    assert key == "b" and held


@pytest.mark.parametrize("dev, held", [(0.1499, True), (0.1501, False)])
def test_pick_steadiest_held_just_inside_and_past_the_limit(dev, held):
    cands = {"a": {TYP: 0.35, SLOW: 0.35 * (1 - dev), FAST: 0.35}}
    assert sizing.pick_steadiest(cands, (0.25, 0.45), 0.15) == ("a", held)


@pytest.mark.parametrize("side", ["low", "high"])
def test_pick_steadiest_outside_the_window_is_not_held(side):
    # one corner just outside the window, another candidate steadier but wider
    v = 0.2499 if side == "low" else 0.4501
    cands = {"out": {TYP: 0.35, SLOW: v if side == "low" else 0.35, FAST: v if side == "high" else 0.35}}
    key, held = sizing.pick_steadiest(cands, (0.25, 0.45), 0.5)
    assert key == "out" and not held
    cands["in"] = {TYP: 0.35, SLOW: 0.26, FAST: 0.44}
    key, held = sizing.pick_steadiest(cands, (0.25, 0.45), 0.5)
    assert key == "in" and held


def test_patched_least_gain_pick_caught(tmp_path):
    rc, tail, out = patching.run_patched(tmp_path, "sizing_least_over_greatest.patch",
                                         ["test_sizing.py"], "least_over or pick_fastest or ranked")
    assert rc == 1, out
    assert "test_least_over_corners_both_orders" in out
    assert "test_pick_fastest_drops_a_candidate_whose_least_gain_is_short" in out


# ------------------------------------------------------------ the grids ---

def test_grid_counts_and_scaling():
    g = sizing.grid({"from": 1.0, "step": 0.25, "count": 5})
    assert g == [1.0, 1.25, 1.5, 1.75, 2.0]
    assert sizing.grid({"from": 1.0, "step": 0.25, "count": 5}, 4.0) == [4.0, 5.0, 6.0, 7.0, 8.0]
    for bad in ({"from": 0, "step": 1, "count": 2}, {"from": 1, "step": 0, "count": 2},
                {"from": 1, "step": 1, "count": 0}, {"step": 1, "count": 2}):
        with pytest.raises(FlowError):
            sizing.grid(bad)


def test_fingers_follow_the_finger_limit():
    fmax = float(sizing.data()["finger_max_um"])
    assert sizing.fingers(fmax) == 1
    assert sizing.fingers(fmax + 0.01) == 2
    assert sizing.fingers(4 * fmax) == 4


def test_swing_window_is_the_buffers():
    lo, hi = sizing.swing_window()
    assert (lo, hi) == tuple(spec.cell("imc_sclbuf_x1")["stated"][TYP]["swing"])


def test_drive_current_from_spec_data():
    assert sizing.drive_current("X1") == pytest.approx(spec.load()["sizing"]["drives"]["X1"]["itail_uA"] * 1e-6)
    with pytest.raises(FlowError):
        sizing.drive_current("X3")


# ------------------------------------------------------- the proposals ---

def test_netlists_written_from_the_sizes(tmp_path):
    p = {"drive": "X9", "devices": {"pair": {"w": 2.25, "l": 0.13, "nf": 2},
                                    "load": {"w": 0.75, "l": 0.13, "nf": 1},
                                    "tail": {"w": 7.97, "l": 0.5, "nf": 4}},
         "bias": {"replica": {"w": 1.12, "l": 0.2, "nf": 1}, "diode": {"w": 10.0, "l": 0.5, "nf": 5}}}
    nl = sizing.netlists(p, tmp_path)
    b = nl["imc_sclbuf_x1"].read_text()
    assert ".subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS" in b
    assert "XM1 outn inp tail VSS sg13_lv_nmos w=2.25u l=0.13u ng=2" in b
    assert "XM4 outp VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1" in b
    assert "XMT tail vbn VSS VSS sg13_lv_nmos w=7.97u l=0.5u ng=4" in b
    a = nl["imc_bias"].read_text()
    assert "XMR vbn VSS VDD VDD sg13_lv_pmos w=1.12u l=0.2u ng=1" in a


def test_committed_proposals_hold_x1_and_x4():
    d = sizing.load_proposals()
    run = d["run"]
    assert run["command"].startswith("python3 -m immuneclock sizing")
    assert run["commit"] and "+changes" not in run["commit"]
    for drive in ("X1", "X4"):
        p = d["proposals"][drive]
        assert set(p["predicted"]) == set(spec.all_corners())
        assert set(p["simulated"]) == set(spec.all_corners())
        for c in spec.all_corners():
            for k in sizing.SIM_KEYS:
                x = p["simulated"][c][k]
                assert isinstance(x, float) and math.isfinite(x), (drive, c, k)
            for k in ("swing_V", "gain", "nm_approx_V", "chain_delay_ps", "qcrit_fC"):
                assert math.isfinite(p["predicted"][c][k]), (drive, c, k)


def test_missing_or_garbled_proposals_fail(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        sizing.load_proposals(tmp_path / "none.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump({"proposals": "x"}))
    with pytest.raises(FlowError, match="unreadable"):
        sizing.load_proposals(bad)


def test_text_prints_model_beside_simulation():
    d = sizing.load_proposals()
    t = sizing.text(d["proposals"])
    for drive in d["proposals"]:
        assert f"### {drive}" in t
    for c in spec.all_corners():
        assert f"| {c} |" in t


# ------------------------------------------------------------ the gate ---

@pytest.mark.parametrize("key, committed, regen, ok", [
    ("toggle_GHz", 6.0, 6.0 * 1.0099, True), ("toggle_GHz", 6.0, 6.0 * 1.0102, False),
    ("toggle_GHz", 6.0, 6.0 / 1.0099, True), ("toggle_GHz", 6.0, 6.0 / 1.0101, False),
    ("delay_ps", 19.0, 19.49, True), ("delay_ps", 19.0, 19.51, False),      # 0.5 ps > 1 %
    ("delay_ps", 19.0, 18.51, True), ("delay_ps", 19.0, 18.49, False),
    ("delay_ps", 80.0, 80.79, True), ("delay_ps", 80.0, 80.81 + 0.01, False),  # 1 % > 0.5 ps
    ("nm_V", 0.07, None, False), ("nm_V", None, 0.07, False), ("gain", 1.5, float("nan"), False)])
def test_judge_committed_against_regenerated(key, committed, regen, ok):
    fails = sizing.judge({key: committed}, {key: regen}, [key], sizing.REL, sizing.ABS_PS)
    assert (not fails) == ok, fails


def test_judge_one_figure_off_among_many():
    keys = list(sizing.SIM_KEYS)
    base = {k: (100.0 if k.endswith("_ps") else 1.0) + i for i, k in enumerate(keys)}
    assert not sizing.judge(base, dict(base), keys, sizing.REL, sizing.ABS_PS)
    for k in keys:
        off = dict(base)
        off[k] = base[k] * 1.02
        fails = sizing.judge(base, off, keys, sizing.REL, sizing.ABS_PS)
        assert len(fails) == 1 and fails[0].startswith(k), fails


def _xb(delay=20.0, swing=0.35, itail=100.0):
    return {"stages": {k: {"delay": {"rise": delay, "fall": delay}, "swing": {"high": swing, "low": swing},
                           "itail": {"high": itail, "low": itail}} for k in range(1, 5)}}


@pytest.mark.parametrize("key, factor, ok", [
    ("delay_ps", 1.0199, True), ("delay_ps", 1.0201, False),
    ("swing_least_V", 1.0049, True), ("swing_least_V", 1.0051, False), ("swing_least_V", 0.9949, False),
    ("itail_uA", 1.0049, True), ("itail_uA", 1.0051, False), ("itail_uA", 0.9949, False),
    ("delay_ps", 0.9799, False), ("delay_ps", 0.9801, True), ("delay_ps", 2.0, False), ("delay_ps", 0.5, False)])
def test_independent_bench_tolerances(key, factor, ok):
    sim = {"delay_ps": 20.0, "swing_least_V": 0.35, "itail_uA": 100.0}
    sim[key] *= factor
    fails = sizing.independent(sim, _xb(), {"toggle_x1": {"ok": True}}, [])
    assert (not fails) == ok, fails


def test_independent_least_swing_is_the_least_stage():
    # the bench's least swing is at one stage and one state only
    xb = _xb()
    xb["stages"][3]["swing"]["low"] = 0.30
    sim = {"delay_ps": 20.0, "swing_least_V": 0.30, "itail_uA": 100.0}
    assert not sizing.independent(sim, xb, {"toggle_x1": {"ok": True}}, [])
    sim["swing_least_V"] = 0.35          # the greatest in place of the least
    assert sizing.independent(sim, xb, {"toggle_x1": {"ok": True}}, [])


def test_independent_toggle_and_nm_must_confirm():
    sim = {"delay_ps": 20.0, "swing_least_V": 0.35, "itail_uA": 100.0}
    assert sizing.independent(sim, _xb(), {"toggle_x1": {"ok": False, "method": "x"}}, [])
    assert sizing.independent(sim, _xb(), {}, [])
    assert sizing.independent(sim, _xb(), {"toggle_x1": {"ok": True}}, ["nm 1 mV off"])


def test_drive_cells():
    assert sizing.drive_cell("X1") == "imc_sclbuf_x1"
    assert sizing.drive_cell("X4") == "imc_sclbuf_x4"
    with pytest.raises(FlowError):
        sizing.drive_cell("X3")


def _choice(pair_w=2.5):
    return {"X1": {"devices": {"pair": {"w": pair_w, "l": 0.13, "nf": 2},
                               "load": {"w": 0.75, "l": 0.13, "nf": 1}},
                   "bias": {"replica": {"w": 1.16, "l": 0.2, "nf": 1}}}}


def test_compare_choices_equal_and_one_size_off():
    assert sizing.compare_choices(_choice(), _choice()) == []
    fails = sizing.compare_choices(_choice(), _choice(2.25))
    assert len(fails) == 1 and "X1 pair" in fails[0]
    assert sizing.compare_choices(_choice(), {})[0] == "X1: not regenerated"
    assert sizing.compare_choices({}, _choice())[0] == "X1: not committed"


def test_choice_gate_fails_on_a_committed_size_the_model_does_not_choose(tmp_path, monkeypatch):
    committed = sizing.load_proposals()
    chosen = {d: dict(p) for d, p in committed["proposals"].items()}
    monkeypatch.setattr(sizing, "size_drive", lambda dr, rd, bias=None: chosen[dr])
    v = sizing.choice_gate(tmp_path)
    assert v.ok, v.detail
    first = next(iter(chosen))
    chosen[first] = dict(chosen[first], devices=dict(chosen[first]["devices"],
                                                     pair=dict(chosen[first]["devices"]["pair"], w=99.0)))
    v = sizing.choice_gate(tmp_path)
    assert not v.ok and f"{first} pair" in v.detail
