"""The simulation step: the bias cell's stated DC test and the four-stage X1 chain
(immuneclock library specification, sections 6, 8 and 9).

Pure-function cases feed made-up numbers to the judges; simulation cases run
ngspice on the schematics (written from the specification, not derived from
the layout) and on Magic's extraction (pex), and on damaged copies that must
fail."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

import patching
from immuneclock import simulate, spec, spice
from immuneclock.spec import FlowError
from immuneclock.verdict import Verdict

# Damaged-netlist makers of this step; its session fixtures (sim_gate, sim_source,
# pex_netlists) load with tests/conftest_sim.py.
from conftest_sim import CASES, DAMAGE, damaged_copy

REPO = Path(__file__).resolve().parent.parent
CI = spec.ci_corners()
SOURCES = ("schematic", "pex")
FAULT_CORNER = "typ_1p20V_25C"
MV = 0.001          # 1 mV past a voltage limit
UA = 0.1            # 0.1 uA past a current limit


def window(corner):
    return simulate.stated(simulate.X1, corner)["swing"]


def swings(values):
    """Made-up swings: stage k, state high/low, in the order given."""
    keys = [f"stage{k}.{s}" for k in range(1, 5) for s in simulate.STATES]
    return dict(zip(keys, values))


def test_ci_corners_are_typ_and_slow():
    assert CI == ["typ_1p20V_25C", "slow_1p08V_125C"]


# ------------------------------------------------------ swing, pure cases ---

@pytest.mark.parametrize("corner", CI)
def test_swing_at_both_limits_passes(corner):
    lo, hi = window(corner)
    v = simulate.judge_swing(swings([lo, hi, 0.33, 0.33, 0.3, 0.4, lo, hi]), window(corner), corner)
    assert v.ok, v.detail
    assert v.figures["swing_least_V"] == lo and v.figures["swing_greatest_V"] == hi


@pytest.mark.parametrize("failing", CI)
def test_swing_just_under_window_at_one_corner(failing):
    out = {}
    for corner in CI:
        lo, hi = window(corner)
        vals = [0.33] * 8
        if corner == failing:
            vals[5] = lo - MV          # stage 3, low state
        out[corner] = simulate.judge_swing(swings(vals), window(corner), corner)
    for corner, v in out.items():
        assert v.ok == (corner != failing), (corner, v.detail)
    assert "stage3.low" in out[failing].detail and "below" in out[failing].detail


@pytest.mark.parametrize("failing", CI)
def test_swing_just_over_window_at_one_corner(failing):
    out = {}
    for corner in CI:
        lo, hi = window(corner)
        vals = [0.33] * 8
        if corner == failing:
            vals[2] = hi + MV          # stage 2, high state
        out[corner] = simulate.judge_swing(swings(vals), window(corner), corner)
    for corner, v in out.items():
        assert v.ok == (corner != failing), (corner, v.detail)
    assert "stage2.high" in out[failing].detail and "above" in out[failing].detail


@pytest.mark.parametrize("bad", [{}, {"stage1.high": float("nan")}, {"stage1.high": None},
                                 {"stage1.high": -0.3}, {"stage1.high": "0.3"}])
def test_swing_unmeasured_fails(bad):
    assert not simulate.judge_swing(bad, [0.25, 0.45], FAULT_CORNER).ok


@pytest.mark.parametrize("w", [None, [0.45, 0.25], [0.25], [0.25, float("nan")]])
def test_swing_window_unreadable_fails(w):
    assert not simulate.judge_swing(swings([0.33] * 8), w, FAULT_CORNER).ok


# ------------------------------------------- tail and reference currents ---

def tails(values):
    """Made-up tail currents (uA): stage k, state high/low, in the order given."""
    keys = [f"{k}.{s}" for k in range(1, 5) for s in simulate.STATES]
    return dict(zip(keys, values))


def irefs(value):
    return {f"chain.{s}": value for s in simulate.STATES}


@pytest.mark.parametrize("corner", CI)
def test_itail_at_the_limits_passes(corner):
    st = simulate.stated(simulate.X1, corner)
    (tlo, thi), (rlo, rhi) = st["itail"], st["iref"]
    mid = (tlo + thi) / 2
    v = simulate.judge_itail(tails([tlo, thi] + [mid] * 6), {"chain.high": rlo, "chain.low": rhi},
                             st, corner)
    assert v.ok, v.detail


@pytest.mark.parametrize("failing", CI)
@pytest.mark.parametrize("name, side", [("itail", "below"), ("itail", "above"),
                                        ("iref", "below"), ("iref", "above")])
def test_itail_just_past_at_one_corner(failing, name, side):
    """One current 0.1 uA past its window at one corner; the other corner passes."""
    out = {}
    for corner in CI:
        st = simulate.stated(simulate.X1, corner)
        mid_t = sum(st["itail"]) / 2
        mid_r = sum(st["iref"]) / 2
        t, r = tails([mid_t] * 8), irefs(mid_r)
        if corner == failing:
            lo, hi = st[name]
            x = lo - UA if side == "below" else hi + UA
            if name == "itail":
                t["3.low"] = x
            else:
                r["chain.high"] = x
        out[corner] = simulate.judge_itail(t, r, st, corner)
    for corner, v in out.items():
        assert v.ok == (corner != failing), (corner, v.detail)
    assert name in out[failing].detail and side in out[failing].detail


@pytest.mark.parametrize("order", ["as_given", "reversed"])
@pytest.mark.parametrize("vals, side", [((40.0, 97.0), "below"), ((130.0, 97.0), "above")])
def test_itail_least_greatest_both_orders(order, vals, side):
    """One tail outside, one inside, in both orders: a swapped least/greatest fails."""
    st = simulate.stated(simulate.X1, FAULT_CORNER)
    d = {"1.high": vals[0], "1.low": vals[1]}
    if order == "reversed":
        d = dict(reversed(list(d.items())))
    v = simulate.judge_itail(d, irefs(57.0), st, FAULT_CORNER)
    assert not v.ok and side in v.detail
    assert v.figures["itail_least_uA"] == min(vals)
    assert v.figures["itail_greatest_uA"] == max(vals)


@pytest.mark.parametrize("t, r", [({}, irefs(57.0)), (tails([97.0] * 8), {}),
                                  ({"1.high": float("nan")}, irefs(57.0)),
                                  (tails([97.0] * 8), {"chain.high": None})])
def test_itail_unmeasured_fails(t, r):
    st = simulate.stated(simulate.X1, FAULT_CORNER)
    assert not simulate.judge_itail(t, r, st, FAULT_CORNER).ok


# ----------------------------------------------- least and greatest values ---

@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_least_greatest_pick(order):
    items = [("a", 0.30), ("b", 0.40), ("c", 0.35)]
    if order == "reversed":
        items.reverse()
    (klo, lo), (khi, hi) = simulate.least_greatest(dict(items))
    assert (klo, lo, khi, hi) == ("a", 0.30, "b", 0.40)


@pytest.mark.parametrize("order", ["as_given", "reversed"])
@pytest.mark.parametrize("vals, side", [((0.24, 0.30), "below"), ((0.46, 0.30), "above")])
def test_least_greatest_swing_verdict(order, vals, side):
    """One value outside, one inside: a swapped least/greatest would pass both."""
    d = {"stage1.high": vals[0], "stage1.low": vals[1]}
    if order == "reversed":
        d = dict(reversed(list(d.items())))
    v = simulate.judge_swing(d, [0.25, 0.45], FAULT_CORNER)
    assert not v.ok and side in v.detail
    assert v.figures["swing_least_V"] == min(vals)
    assert v.figures["swing_greatest_V"] == max(vals)
    assert v.figures["swing_per_stage_V"]["stage1"] == [min(vals), max(vals)]
    at = {vals[0]: "stage1.high", vals[1]: "stage1.low"}
    assert v.figures["swing_least_at"] == at[min(vals)]
    assert v.figures["swing_greatest_at"] == at[max(vals)]


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_least_greatest_in_report(order):
    vals = [0.31, 0.29, 0.33, 0.30, 0.32, 0.34, 0.305, 0.315]
    if order == "reversed":
        vals.reverse()
    v = simulate.judge_swing(swings(vals), [0.25, 0.45], FAULT_CORNER)
    row = [r for r in simulate.report([v]).splitlines() if r.startswith(f"| {FAULT_CORNER}")][0]
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[2] == "0.290" and cells[3] == "0.340"


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_delay_detail_least_and_greatest_both_orders(order):
    """The delay verdict's line gives the least and the greatest delay over the
    stages and edges, unequal delays in either order."""
    d = {1: {"rise": 31.5, "fall": 47.0}, 2: {"rise": 52.5, "fall": 44.0}, 3: {"rise": 40.0, "fall": 29.5}}
    if order == "reversed":
        d = {k: dict(reversed(list(e.items()))) for k, e in reversed(list(d.items()))}
    v = simulate.judge_delay(d, 500.0, FAULT_CORNER)
    assert v.ok and "delay 29.5..52.5 ps over 3 stages" in v.detail, v.detail


def test_patched_least_greatest_caught(tmp_path):
    """The deliberate bug tests/patches/simulate_least_greatest_swapped.patch, applied
    to a copy of the code, makes the least/greatest tests fail."""
    rc, tail, out = patching.run_patched(tmp_path, "simulate_least_greatest_swapped.patch",
                                         ["test_simulate.py"], "least_greatest and not patched",
                                         plugins=("conftest_sim",))
    assert rc == 1 and " failed" in tail and "error" not in tail, out[-2000:]


def test_patched_delay_detail_caught(tmp_path):
    """tests/patches/simulate_delay_detail_swapped.patch (the delay line's least
    and greatest change places) makes both cases of its test fail on a copy."""
    rc, tail, out = patching.run_patched(tmp_path, "simulate_delay_detail_swapped.patch",
                                         ["test_simulate.py"], "delay_detail_least_and_greatest_both_orders",
                                         plugins=("conftest_sim",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


# ------------------------------------------------------- bias, pure cases ---

def bias_stated(corner):
    return simulate.stated(simulate.BIAS, corner)


def mid(corner):
    return {k: sum(w) / 2 for k, w in bias_stated(corner).items()}


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("side", [0, 1])
def test_bias_at_limits_passes(corner, side):
    meas = {k: w[side] for k, w in bias_stated(corner).items()}
    v = simulate.judge_bias(meas, bias_stated(corner), corner)
    assert v.ok, v.detail


@pytest.mark.parametrize("failing", CI)
@pytest.mark.parametrize("figure", ["vbn", "iref", "itail"])
@pytest.mark.parametrize("side", ["below", "above"])
def test_bias_figure_just_outside(failing, figure, side):
    out = {}
    for corner in CI:
        meas = mid(corner)
        if corner == failing:
            lo, hi = bias_stated(corner)[figure]
            d = MV if figure == "vbn" else UA
            meas[figure] = lo - d if side == "below" else hi + d
        out[corner] = simulate.judge_bias(meas, bias_stated(corner), corner)
    for corner, v in out.items():
        assert v.ok == (corner != failing), (corner, v.detail)
    assert f"{figure} " in out[failing].detail and side in out[failing].detail


@pytest.mark.parametrize("figure", ["vbn", "iref", "itail"])
@pytest.mark.parametrize("value", ["missing", float("nan"), None])
def test_bias_figure_unmeasured_fails(figure, value):
    meas = mid(FAULT_CORNER)
    if value == "missing":
        del meas[figure]
    else:
        meas[figure] = value
    assert not simulate.judge_bias(meas, bias_stated(FAULT_CORNER), FAULT_CORNER).ok


def test_bias_window_missing_fails():
    st = dict(bias_stated(FAULT_CORNER))
    del st["itail"]
    assert not simulate.judge_bias(mid(FAULT_CORNER), st, FAULT_CORNER).ok


# --------------------------------------------- polarity and delay, pure ---

def stages(outs):
    """Made-up chain: stage k's input is stage k-1's output; stage 1's is +-0.35."""
    st, prev = {}, {"high": 0.35, "low": -0.35}
    for k, o in enumerate(outs, 1):
        st[k] = {"vin": dict(prev), "vout": dict(o)}
        prev = o
    return st


GOOD = [{"high": 0.33, "low": -0.33}] * 4
INV = {"high": -0.33, "low": 0.33}


def test_polarity_good_chain_passes():
    v = simulate.judge_polarity(stages(GOOD), FAULT_CORNER)
    assert v.ok, v.detail


@pytest.mark.parametrize("stage", [1, 2, 4])
def test_polarity_one_inverted_stage_fails_alone(stage):
    outs = list(GOOD)
    # stage `stage` inverts; the stages after it follow their own (inverted) input
    for k in range(stage - 1, 4):
        outs[k] = INV
    v = simulate.judge_polarity(stages(outs), FAULT_CORNER)
    assert not v.ok
    assert v.figures["follows"] == {str(k): ("--" if k == stage else "++") for k in range(1, 5)}


@pytest.mark.parametrize("bad", [0.0, float("nan"), None])
def test_polarity_undecided_fails(bad):
    st = stages(GOOD)
    st[3]["vout"]["low"] = bad
    assert not simulate.judge_polarity(st, FAULT_CORNER).ok


def test_polarity_nothing_fails():
    assert not simulate.judge_polarity({}, FAULT_CORNER).ok


def test_delay_good_passes():
    d = {k: {"rise": 30.0, "fall": 31.0} for k in range(1, 5)}
    assert simulate.judge_delay(d, 500, FAULT_CORNER).ok


@pytest.mark.parametrize("bad", [-1.0, 0.0, 500.0, float("nan"), None, "missing"])
def test_delay_bad_fails(bad):
    d = {k: {"rise": 30.0, "fall": 31.0} for k in range(1, 5)}
    if bad == "missing":
        del d[2]["fall"]
    else:
        d[2]["fall"] = bad
    v = simulate.judge_delay(d, 500, FAULT_CORNER)
    assert not v.ok and "stage 2 fall" in v.detail


def test_delay_nothing_fails():
    assert not simulate.judge_delay({}, 500, FAULT_CORNER).ok


# ----------------------------------------------------------------- report ---

def test_report_rows_and_failures():
    typ = [Verdict("bias_dc", "imc_bias", True, "typ_1p20V_25C", "",
                   {"vbn": 0.4085, "iref": 57.64, "itail": 97.43}),
           Verdict("swing", "imc_sclbuf_x1", True, "typ_1p20V_25C", "",
                   {"swing_least_V": 0.3298, "swing_greatest_V": 0.3311,
                    "itail_uA": {str(k): {"high": 97.4, "low": 97.4} for k in range(1, 5)},
                    "delay_ps": {str(k): {"rise": 31.0 + k, "fall": 30.0 + k} for k in range(1, 5)},
                    "source": "schematic"})]
    slow = [Verdict("bias_dc", "imc_bias", False, "slow_1p08V_125C", "could not run")]
    table = simulate.report({"slow_1p08V_125C": slow, "typ_1p20V_25C": typ})
    rows = table.splitlines()
    assert rows[2].startswith("| typ_1p20V_25C") and rows[3].startswith("| slow_1p08V_125C")
    assert "| 0.330 | 0.331 | 97.4, 97.4, 97.4, 97.4 | 32.0/31.0, 33.0/32.0, 34.0/33.0, 35.0/34.0 " \
           "| 0.408 | 57.6 | 97.4 | PASS (2) |" in rows[2]
    assert "FAIL: bias_dc" in rows[3] and "n/a" in rows[3]


# ---------------------------------------------------- simulation, the gate ---

@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("source", SOURCES)
def test_gate_passes(sim_gate, source, corner):
    vs = sim_gate(source, corner)
    assert [v.gate for v in vs] == ["bias_dc", "swing", "itail", "polarity", "delay"]
    assert simulate.passed(vs), "\n".join(v.line() for v in vs)
    sw = vs[1].figures
    assert sorted(sw["swing_per_stage_V"]) == [f"stage{k}" for k in range(1, 5)]
    assert sorted(sw["itail_uA"]) == sorted(sw["delay_ps"]) == ["1", "2", "3", "4"]
    assert all(math.isfinite(x) and x > 0 for it in sw["itail_uA"].values() for x in it.values())
    assert vs[3].figures["follows"] == {str(k): "++" for k in range(1, 5)}


@pytest.mark.parametrize("source", SOURCES)
def test_report_of_gate(sim_gate, source):
    table = simulate.report({c: sim_gate(source, c) for c in CI})
    assert table.count(f"| {source} |") == 2 and "n/a" not in table and "FAIL" not in table


# ------------------------------------------------ simulation, must-fail ---

@pytest.mark.parametrize("source", SOURCES)
def test_inswap_in_one_stage_fails_polarity(sim_source, tmp_path, source):
    """Section 9: inp and inn swapped in one buffer; only that stage is caught."""
    sim_source(source)
    bad = damaged_copy(source, FAULT_CORNER, "inswap", tmp_path)
    vs = simulate.gate(FAULT_CORNER, source, tmp_path / "run", stage_netlists={2: bad})
    by = {v.gate: v for v in vs}
    assert not by["polarity"].ok
    assert by["polarity"].figures["follows"] == {"1": "++", "2": "--", "3": "++", "4": "++"}
    assert not simulate.passed(vs)


@pytest.mark.parametrize("source", SOURCES)
def test_inswap_in_the_cell_fails_polarity(sim_source, tmp_path, source):
    sim_source(source)
    bad = damaged_copy(source, FAULT_CORNER, "inswap", tmp_path)
    vs = simulate.gate(FAULT_CORNER, source, tmp_path / "run", netlists={simulate.X1: bad})
    by = {v.gate: v for v in vs}
    assert not by["polarity"].ok
    assert by["polarity"].figures["follows"] == {str(k): "--" for k in range(1, 5)}


@pytest.mark.parametrize("source", SOURCES)
def test_garbled_netlist_crash_fails(sim_source, tmp_path, source):
    sim_source(source)
    bad = damaged_copy(source, FAULT_CORNER, "garbled", tmp_path)
    with pytest.raises(FlowError, match="ngspice exited"):
        simulate.chain(FAULT_CORNER, source, tmp_path / "c", netlists={simulate.X1: bad})
    vs = simulate.gate(FAULT_CORNER, source, tmp_path / "run", netlists={simulate.X1: bad})
    assert len(vs) == 5 and not any(v.ok for v in vs)
    assert all("could not run" in v.detail for v in vs)


@pytest.mark.parametrize("source", SOURCES)
def test_missing_measurement_fails(sim_source, tmp_path, source):
    """Stage 3's inp-side drain cut: its output never crosses, the delay measures
    of stages 3 and 4 are missing."""
    sim_source(source)
    bad = damaged_copy(source, FAULT_CORNER, "drain_cut", tmp_path)
    with pytest.raises(FlowError, match="(reported an error|measurement missing) in .*chain"):
        simulate.chain(FAULT_CORNER, source, tmp_path / "c", stage_netlists={3: bad})
    log = (tmp_path / "c" / "chain" / "chain.log").read_text()
    failed = {ln.split()[2] for ln in log.splitlines() if ln.strip().startswith("meas tran")
              and ln.rstrip().endswith("failed!")}
    assert failed == {"dr3", "df3", "dr4", "df4"}
    vs = simulate.gate(FAULT_CORNER, source, tmp_path / "run", stage_netlists={3: bad})
    by = {v.gate: v for v in vs}
    assert by["bias_dc"].ok
    assert not any(by[g].ok for g in ("swing", "itail", "polarity", "delay"))


def test_missing_measurement_in_output_fails():
    out = "vbn_v = 4.08e-01\niref_a = 5.7e-05\n"
    with pytest.raises(FlowError, match="itail_a"):
        spice.parse_measures(out, ["vbn_v", "iref_a", "itail_a"])


def test_when_out_of_interval_is_a_missing_measurement():
    """ngspice's "Error: measure X when(WHEN) : out of interval" for an expected
    measurement reads as that measurement failed (missing), not as a run error;
    the same line for a name not expected, or any other error line, stays an
    error of the run."""
    ok = "cr1 = 1.5e-09\n meas tran cr4 when out4=0.54 rise=1 td=1.8e-09 failed!\n"
    err = "Error: measure  cr4  when(WHEN) : out of interval\n"
    with pytest.raises(FlowError, match="measurement missing or failed in .*: cr4"):
        spice.parse_measures(ok + err, ["cr1", "cr4"])
    with pytest.raises(FlowError, match="reported an error"):
        spice.parse_measures(ok + err, ["cr1"])
    with pytest.raises(FlowError, match="reported an error"):
        spice.parse_measures(ok + err + "Error: unknown subckt x1\n", ["cr1", "cr4"])
    assert spice.parse_measures("cr1 = 1.5e-09\n", ["cr1"]) == {"cr1": 1.5e-09}


@pytest.mark.parametrize("cell", [simulate.BIAS, simulate.X1])
def test_netlist_missing_fails(tmp_path, cell):
    absent = tmp_path / f"{cell}.spice"
    with pytest.raises(FlowError, match="netlist missing"):
        simulate.bias_dc(FAULT_CORNER, "schematic", tmp_path, netlists={cell: absent})
    with pytest.raises(FlowError, match="netlist missing"):
        simulate.chain(FAULT_CORNER, "schematic", tmp_path, netlists={cell: absent})
    vs = simulate.gate(FAULT_CORNER, "schematic", tmp_path, netlists={cell: absent})
    assert len(vs) == 5 and not any(v.ok for v in vs)


def test_netlist_missing_for_one_stage_fails(tmp_path):
    with pytest.raises(FlowError, match="netlist missing"):
        simulate.chain(FAULT_CORNER, "schematic", tmp_path, stage_netlists={4: tmp_path / "no.spice"})


def test_ports_out_of_spec_order_fail(tmp_path):
    src = spice.netlist(simulate.X1, "schematic").read_text()
    bad = tmp_path / "x1_ports.spice"
    bad.write_text(src.replace(".subckt imc_sclbuf_x1 inp inn", ".subckt imc_sclbuf_x1 inn inp"))
    assert bad.read_text() != src
    with pytest.raises(FlowError, match="spec's order"):
        simulate.chain(FAULT_CORNER, "schematic", tmp_path, netlists={simulate.X1: bad})


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(FlowError, match="unknown corner"):
        simulate.gate("nokit_corner", "schematic", tmp_path)


@pytest.mark.parametrize("kind", sorted(DAMAGE))
def test_cases_are_the_schematic_damaged(kind):
    """The committed damaged cases are the current schematic with that damage."""
    src = spice.netlist(simulate.X1, "schematic").read_text()
    body = lambda t: [ln for ln in t.splitlines() if ln.strip() and not ln.startswith("*")]
    case = CASES / f"{simulate.X1}_{kind}.spice"
    assert body(case.read_text()) == body(DAMAGE[kind](src))
    assert case.read_text().startswith("* Damaged case")
