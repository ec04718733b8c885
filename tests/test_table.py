"""The measured table's toggle-rate and supply-current rows (immuneclock library
specification, section 6): imc_sclbuf_x1's four-stage chain beside a chain of
the kit's sg13g2_buf_4.

Pure cases feed made-up numbers to the held-swing judge, the count-limited
search, the tolerance comparison, the di/dt window, the edge pairing, the
crossover pick, the checks' judgements (check_run replaced by made-up numbers)
and the report; small ngspice decks of made-up waveforms run the figure's own
measurement lines; real runs of the buf_4 chain (from the kit's layout) run
each figure and its check, and the deliberate bugs of tests/patches/table_*
must make them disagree; table.measure runs at typ_1p20V_25C on the schematic
and on Magic's extraction through the session fixture table_result
(tests/conftest_table.py, coarse settings table.QUICK: 1.5 to 7.5 GHz in 1 GHz
steps refined to 0.25 GHz); damaged inputs must fail."""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import patching
import pytest

from immuneclock import simulate, spec, table
from immuneclock.spec import FlowError

from conftest_sim import CASES

REPO = Path(__file__).resolve().parent.parent
TYP = "typ_1p20V_25C"
CI = spec.ci_corners()
MV = 0.001                 # 1 mV past a level


def extremes(high, low, n_stages=4, n_cycles=3, over=0.02):
    """Made-up extremes: every stage and cycle `over` past both levels."""
    return {(k, i): (high + over, low - over)
            for k in range(1, n_stages + 1) for i in range(n_cycles)}


# ------------------------------------------------------------ spec data ---

def test_table_data_is_read():
    d = table.table_data()
    assert d["clock_GHz"] > 0 and d["extra_load_fF"] >= 0 and 0 < d["cmos_rail_fraction"] < 0.5


@pytest.mark.parametrize("key,value", [("clock_GHz", None), ("clock_GHz", 0),
                                       ("extra_load_fF", -1.0), ("cmos_rail_fraction", 0.6),
                                       ("cmos_rail_fraction", "x")])
def test_table_data_bad_fails(monkeypatch, key, value):
    data = dict(spec.load())
    data["measured_table"] = dict(data["measured_table"], **{key: value})
    monkeypatch.setattr(spec, "load", lambda path=None: data)
    with pytest.raises(FlowError, match="measured_table"):
        table.table_data()


def test_table_data_missing_fails(monkeypatch):
    data = {k: v for k, v in spec.load().items() if k != "measured_table"}
    monkeypatch.setattr(spec, "load", lambda path=None: data)
    with pytest.raises(FlowError, match="no measured_table"):
        table.table_data()


@pytest.mark.parametrize("corner", CI)
def test_levels(corner):
    lo = simulate.stated(simulate.X1, corner)["swing"][0]
    assert table.levels("x1", corner) == (lo, -lo)
    vdd = spec.corner(corner)["vdd"]
    r = table.table_data()["cmos_rail_fraction"]
    hi_b, lo_b = table.levels("buf4", corner)
    assert math.isclose(hi_b, (1 - r) * vdd) and math.isclose(lo_b, r * vdd)
    with pytest.raises(FlowError, match="unknown chain"):
        table.levels("nokit", corner)


# ------------------------------------------------- held swing, pure cases ---

@pytest.mark.parametrize("chain", table.CHAINS)
@pytest.mark.parametrize("corner", CI)
def test_held_at_the_levels_passes(chain, corner):
    high, low = table.levels(chain, corner)
    v = table.judge_held(extremes(high, low, over=0.0), high, low)
    assert v["ok"] and v["margin"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("chain", table.CHAINS)
@pytest.mark.parametrize("side", ["up", "down"])
@pytest.mark.parametrize("corner", CI)
def test_held_just_past_on_each_side_fails(chain, side, corner):
    """One stage in one cycle 1 mV short of its level, the rest well past it."""
    high, low = table.levels(chain, corner)
    ex = extremes(high, low)
    g, lst = ex[(3, 1)]
    ex[(3, 1)] = (high - MV, lst) if side == "up" else (g, low + MV)
    v = table.judge_held(ex, high, low)
    assert not v["ok"]
    assert v["at"] == f"stage3.cycle1.{side}"
    assert v["margin"] == pytest.approx(-MV)
    for k in ex:                       # the same numbers 1 mV inside pass
        ex[k] = (max(ex[k][0], high + MV), min(ex[k][1], low - MV))
    assert table.judge_held(ex, high, low)["ok"]


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "0.3", (0.3,)])
def test_held_missing_value_raises(bad):
    high, low = table.levels("x1", TYP)
    ex = extremes(high, low)
    ex[(2, 0)] = bad if isinstance(bad, tuple) else (bad, low - 0.1)
    with pytest.raises(FlowError, match="not measured"):
        table.judge_held(ex, high, low)


def test_held_nothing_raises():
    with pytest.raises(FlowError, match="no stage output"):
        table.judge_held({}, 0.25, -0.25)


def test_held_levels_unordered_raise():
    with pytest.raises(FlowError, match="levels"):
        table.judge_held(extremes(0.25, -0.25), -0.25, 0.25)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_held_least_margin_both_orders(order):
    """The least margin is picked (a greatest pick would report the best stage):
    unequal margins 5, 40, 12 and 25 mV, in both orders."""
    high, low = 0.25, -0.25
    items = [((1, 0), (high + 0.005, low - 0.1)), ((2, 0), (high + 0.04, low - 0.1)),
             ((3, 0), (high + 0.1, low - 0.012)), ((4, 0), (high + 0.1, low - 0.025))]
    if order == "reversed":
        items.reverse()
    v = table.judge_held(dict(items), high, low)
    assert v["ok"] and v["margin"] == pytest.approx(0.005) and v["at"] == "stage1.cycle0.up"
    items = [(k, (g - 0.03, lst)) for k, (g, lst) in items]   # stage 1 and 3 fail now
    v = table.judge_held(dict(items), high, low)
    assert not v["ok"] and v["margin"] == pytest.approx(-0.025) and v["at"] == "stage1.cycle0.up"


def test_patched_least_margin_caught(tmp_path):
    """The deliberate bug tests/patches/table_least_margin_swapped.patch, applied to
    a copy of the code, makes the held-swing tests fail."""
    rc, tail, out = patching.run_patched(tmp_path, "table_least_margin_swapped.patch",
                                         ["test_table.py"], "held and not patched",
                                         plugins=("conftest_sim", "conftest_table"))
    assert rc == 1 and " failed" in tail and "error" not in tail, out[-2000:]


# ----------------------------------------------------------- equal terms ---

@pytest.mark.parametrize("corner", spec.all_corners())
def test_buf4_pex_is_the_extraction_in_the_corners_style(tmp_path, monkeypatch, corner):
    """Each corner's buf_4 netlist is build/extract/sg13g2_buf_4/<pex_name>: the
    nominal style's file at typ, the high-C one at slow, the low-C one at fast."""
    d = tmp_path / "extract" / table.BUF4
    d.mkdir(parents=True)
    for name in ("sg13g2_buf_4.pex.spice", "sg13g2_buf_4.pex.hrhc.spice",
                 "sg13g2_buf_4.pex.lrlc.spice"):
        (d / name).write_text("* made-up\n")
    monkeypatch.setattr(spec, "BUILD", tmp_path)
    want = {"": "sg13g2_buf_4.pex.spice", "hrhc": "sg13g2_buf_4.pex.hrhc.spice",
            "lrlc": "sg13g2_buf_4.pex.lrlc.spice"}[spec.rc_variant(corner)]
    assert table.buf4_pex(corner) == d / want


def test_buf4_pex_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spec, "BUILD", tmp_path)
    for corner in CI:
        with pytest.raises(FlowError, match="netlist missing"):
            table.buf4_pex(corner)
        with pytest.raises(FlowError, match="netlist missing"):
            table.circuit("buf4", corner, "schematic", tmp_path, 1.0)
        with pytest.raises(FlowError, match="netlist missing"):
            table.measure(corner, "schematic", tmp_path / "m")


@pytest.mark.parametrize("corner", CI)
def test_buf4_benches_use_the_extraction_by_default(tmp_path, corner):
    """The figure's deck includes the corner's extraction, not the kit's SPICE
    netlist; the snapshot copies it."""
    p = table.buf4_pex(corner)
    deck, _ = table.circuit("buf4", corner, "schematic", tmp_path, 1.0)
    inc = [ln for ln in deck.splitlines() if ln.startswith(".include")]
    assert inc == [f".include {p.resolve()}"]
    snap = table._snapshot("schematic", corner, tmp_path, None)
    assert snap["sums"][table.BUF4]["path"] == str(p)
    assert snap["netlists"][table.BUF4].read_text() == p.read_text()


def test_buf4_ports_out_of_order_fail(tmp_path):
    text = table.buf4_pex(TYP).read_text()
    bad = tmp_path / "buf4.spice"
    bad.write_text(text.replace(".subckt sg13g2_buf_4 X A VDD VSS", ".subckt sg13g2_buf_4 A X VDD VSS"))
    assert bad.read_text() != text
    with pytest.raises(FlowError, match="ports"):
        table.circuit("buf4", TYP, "schematic", tmp_path, 1.0, netlists={table.BUF4: bad})


def test_buf4_netlist_missing_fails(tmp_path):
    with pytest.raises(FlowError, match="netlist missing"):
        table.toggle_rate(TYP, "schematic", tmp_path, chains=("buf4",),
                          netlists={table.BUF4: tmp_path / "absent.spice"})


# ----------------------------------------------------- search, pure cases ---

class Counter:
    def __init__(self, fn):
        self.fn, self.calls = fn, []

    def __call__(self, f):
        self.calls.append(f)
        return self.fn(f)


def test_search_bisection_without_margins():
    h = Counter(lambda f: f <= 3.3)
    s = table.search(h, table.GRID_GHZ, table.REFINE_STEPS, table.RESOLUTION_GHZ)
    assert s["greatest"] <= 3.3 < s["first_fail"]
    assert s["resolution"] <= table.RESOLUTION_GHZ
    # grid 1, 2.5, 4 (4 the first fail) then 6 bisections of the 1.5 GHz bracket
    assert h.calls[:3] == [1.0, 2.5, 4.0] and s["runs"] == len(h.calls) == 3 + 6


def test_search_margins_are_recorded_not_steering():
    """A margin falling linearly with the clock: the same runs as without it."""
    h = Counter(lambda f: (f <= 3.3, 0.1 * (3.3 - f)))
    s = table.search(h, table.GRID_GHZ, table.REFINE_STEPS, table.RESOLUTION_GHZ)
    assert s["greatest"] <= 3.3 < s["first_fail"]
    assert s["resolution"] <= table.RESOLUTION_GHZ and s["runs"] == 3 + 6


def test_search_cliff():
    """A margin that drops off a cliff at 3.76 GHz."""
    h = Counter(lambda f: (True, 0.16) if f < 3.76 else (False, -0.4))
    s = table.search(h, table.GRID_GHZ, table.REFINE_STEPS, table.RESOLUTION_GHZ)
    assert s["greatest"] < 3.76 <= s["first_fail"]
    assert s["resolution"] <= table.RESOLUTION_GHZ
    assert s["runs"] <= len(table.GRID_GHZ) + table.REFINE_STEPS


def test_search_non_monotonic_takes_the_first_bracket():
    """Holds below 2.7 GHz and again from 3.2 to 6 GHz (grid points 2.5 hold, 4.0
    fails): the first bracket (2.5, 4.0) is refined; where it holds again
    inside it (3.2 to 4.0) bisection may land, above 4 GHz nothing is run."""
    h = Counter(lambda f: f < 2.7 or 3.2 <= f < 4.0)
    s = table.search(h, table.GRID_GHZ, 8, table.RESOLUTION_GHZ)
    assert s["first_fail"] <= 4.0 and max(h.calls) == 4.0
    assert not h.fn(s["first_fail"]) and h.fn(s["greatest"])


def test_search_is_count_limited():
    h = Counter(lambda f: f < 9.99)
    s = table.search(h, table.GRID_GHZ, 3, 1e-6)
    assert len(h.calls) == len(table.GRID_GHZ) + 3 == s["runs"]


def test_search_lowest_fails_raises():
    with pytest.raises(FlowError, match="lowest point"):
        table.search(lambda f: False, table.GRID_GHZ, 4)


def test_search_never_fails_raises():
    with pytest.raises(FlowError, match="no bracket"):
        table.search(lambda f: True, table.GRID_GHZ, 4)


@pytest.mark.parametrize("answer", [None, 1, "yes", (True, -0.1), (False, 0.1), (True, float("nan"))])
def test_search_undecided_raises(answer):
    with pytest.raises(FlowError, match="undecided"):
        table.search(lambda f: answer, table.GRID_GHZ, 4)


@pytest.mark.parametrize("grid,steps,res", [((1.0,), 2, 0.1), ((2.0, 1.0), 2, 0.1),
                                            ((1.0, 1.0, 2.0), 2, 0.1), ((0.0, 1.0), 2, 0.1),
                                            ((1.0, 2.0), -1, 0.1), ((1.0, 2.0), 1.5, 0.1),
                                            ((1.0, 2.0), 2, -0.1)])
def test_search_bad_grid_raises(grid, steps, res):
    with pytest.raises(FlowError):
        table.search(lambda f: f < 1.5, grid, steps, res)


@pytest.mark.parametrize("chain,f,want", [("x1", 1.0, 2), ("x1", 3.1, 7), ("x1", 5.0, 10),
                                          ("buf4", 1.0, 1), ("buf4", 2.2, 2), ("buf4", 3.7, 3)])
def test_settle_cycles(chain, f, want):
    assert table.settle_cycles(chain, f) == want


# ------------------------------------------------- comparison, tolerances ---

@pytest.mark.parametrize("tol", [table.TOL_RUN, table.TOL_TOGGLE, table.TOL_CROSS, 0.25])
def test_compare_just_past_each_side_fails(tol):
    assert table.compare(1 + tol, 1.0, tol)["ok"]
    assert table.compare(1 - tol, 1.0, tol)["ok"]
    assert not table.compare(1 + tol + 1e-6, 1.0, tol)["ok"]
    assert not table.compare(1 - tol - 1e-6, 1.0, tol)["ok"]


@pytest.mark.parametrize("value,ref", [(None, 1.0), (1.0, None), (float("nan"), 1.0),
                                       (1.0, 0.0), (0.0, 1.0)])
def test_compare_missing_fails(value, ref):
    assert not table.compare(value, ref, 0.1)["ok"]


@pytest.mark.parametrize("name", ["TOL_RUN", "TOL_TOGGLE", "TOL_CROSS"])
def test_every_tolerance_catches_a_factor_of_two(name):
    tol = getattr(table, name)
    assert 0 < tol < 0.5
    assert not table.compare(2.0, 1.0, tol)["ok"] and not table.compare(0.5, 1.0, tol)["ok"]


# ---------------------------------------------- di/dt and waves, on numbers ---

@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_window_didt_greatest_both_orders(order):
    """A slow ramp (1 uA/ps) and a fast one (4 uA/ps): the fast one is the peak,
    whichever comes first; a least pick would give the slow one."""
    step, n = 1.0, 200
    t = [i * step for i in range(n)]
    slow = [min(max(i - 20, 0), 20) * 1e-6 for i in range(n)]              # 1 uA per ps
    fast = [min(max(i - 120, 0), 10) * 4e-6 for i in range(n)]             # 4 uA per ps
    i_a = [a + b for a, b in zip(slow, fast)]
    if order == "fall first":
        i_a = list(reversed(i_a))
    d = table.window_didt(t, i_a, 0.0, t[-1], step, 5.0)
    assert d == pytest.approx(4e-6 * 1e6)      # 4 uA/ps = 4 mA/ns


def test_window_didt_off_step_raises():
    t = [0, 1, 2, 3.5, 4, 5, 6, 7, 8, 9]
    with pytest.raises(FlowError, match="fixed"):
        table.window_didt(t, [0.0] * len(t), 0, 9, 1.0, 5.0)


def test_window_didt_window_not_whole_steps_raises():
    t = [float(i) for i in range(20)]
    with pytest.raises(FlowError, match="whole number"):
        table.window_didt(t, [0.0] * 20, 0, 19, 2.0, 5.0)


def _waves(order: str, n=401):
    """Made-up check-bench waves on a 1 ps step: a supply current of 100 uA with a
    high peak (+300 uA), a lower one (+100 uA) and a dip (-200 uA), the high peak
    first or the dip first; outputs that cross 0 once each way, 10 ps apart."""
    import numpy as np
    t = np.arange(n) * 1.0
    i = np.full(n, 100e-6)
    hi_at, dip_at = (100, 300) if order == "peak first" else (300, 100)
    i[hi_at] += 300e-6
    i[200] += 100e-6
    i[dip_at] -= 200e-6
    w = {"t": t, "is0": i / 2, "is1": i / 2}
    for k in range(table.STAGES + 1):
        w[f"o{k}"] = np.where((t > 50 + 10 * k) & (t < 250 + 10 * k), 0.3, -0.3)
    return w


@pytest.mark.parametrize("order", ["peak first", "dip first"])
def test_wave_figures_pick_greatest_and_least_both_orders(order):
    import numpy as np
    w = _waves(order)
    r = table.wave_figures(w, 0.0, 400.0, 1, 0.0, 1.0)
    assert r["peak_uA"] == pytest.approx(400.0)
    assert r["least_uA"] == pytest.approx(-100.0)
    isup = w["is0"] + w["is1"]
    assert r["avg_uA"] == pytest.approx(float(np.trapezoid(isup, w["t"]) / 400.0) * 1e6)
    assert r["didt_mA_per_ns"] == pytest.approx(300e-6 / 5 * 1e6)
    assert r["delay_ps"][1]["rise"] == pytest.approx(10.0, abs=1.0)


def test_wave_figures_unpaired_edge_is_an_error_not_a_figure():
    w = _waves("peak first")
    w["o3"] = w["o3"] * 0 - 0.3                     # stage 3 never rises
    r = table.wave_figures(w, 0.0, 400.0, 1, 0.0, 1.0)
    assert "delay_ps" not in r and "not paired" in r["delay_error"]
    assert not table.compare_delays({1: {"rise": 10.0, "fall": 10.0}}, None, table.TOL_RUN,
                                    r["delay_error"])["ok"]


def test_read_waves_garbled_raises(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time o0\n 0 1\n 1e-12 nan\n")
    with pytest.raises(FlowError, match="unparsed"):
        table._read_waves(p, 1.0, 1.0)
    p.write_text(" time o0\n 0 1\n 1e-12\n")
    with pytest.raises(FlowError, match="unparsed"):
        table._read_waves(p, 1.0, 1.0)
    p.write_text(" o0 o1\n 0 1\n")
    with pytest.raises(FlowError, match="header"):
        table._read_waves(p, 1.0, 1.0)
    p.write_text(" time o0\n 0 1\n 1e-12 1\n")
    with pytest.raises(FlowError, match="fixed"):
        table._read_waves(p, 1.0, 2.0)
    p.write_text(" time o0\n 0 1\n 1.5e-12 1\n")
    with pytest.raises(FlowError, match="fixed"):
        table._read_waves(p, 1.0, 1.0)
    with pytest.raises(FlowError, match="no data"):
        table._read_waves(tmp_path / "absent.txt", 1.0, 1.0)
    p.write_text(" time o0\n 0 1\n 1e-12 1\n")
    assert list(table._read_waves(p, 1.0, 1.0)["o0"]) == [1.0, 1.0]


# ------------------------------ the check bench's other picks, on numbers ---

def _stage_waves(order: str, t0: float, per: float, measured: int, n: int):
    """Made-up check-bench outputs on a 1 ps step: in cycle c stage k holds
    0.30 + 0.01*k + 0.002*c (its greatest) for 40 ps and -(0.31 + 0.01*k + 0.003*c)
    (its least) for 40 ps, the greatest first or the least first, 0 V between;
    the supply a flat 100 uA. Returns (waves, {(k, c): (greatest, least)})."""
    import numpy as np
    t = np.arange(n) * 1.0
    w = {"t": t, "is0": np.full(n, 100e-6)}
    want = {}
    for k in range(table.STAGES + 1):
        o = np.zeros(n)
        for c in range(measured):
            g, lst = 0.30 + 0.01 * k + 0.002 * c, -(0.31 + 0.01 * k + 0.003 * c)
            a = t0 + c * per
            first, second = (g, lst) if order == "greatest first" else (lst, g)
            o[(t >= a + 10) & (t < a + 50)] = first
            o[(t >= a + 60) & (t < a + 100)] = second
            if k:
                want[(k, c)] = (g, lst)
        w[f"o{k}"] = o
    return w, want


@pytest.mark.parametrize("order", ["greatest first", "least first"])
def test_wave_figures_extremes_both_orders(order):
    """The check bench's (greatest, least) of each stage and cycle, unequal over
    stages and cycles, the greatest coming first or last in each cycle."""
    w, want = _stage_waves(order, 100.0, 200.0, 2, 601)
    r = table.wave_figures(w, 100.0, 200.0, 2, 0.0, 1.0)
    assert set(r["extremes"]) == set(want)
    for key, (g, lst) in want.items():
        assert r["extremes"][key] == (pytest.approx(g), pytest.approx(lst)), key


def _check_run_with(monkeypatch, w):
    """check_run on made-up waves: ngspice not run, _read_waves gives `w`."""
    monkeypatch.setattr(table.spice, "run_deck", lambda *a, **k: {})
    monkeypatch.setattr(table, "_read_waves", lambda path, step, stop: w)


@pytest.mark.parametrize("order", ["least at stage 1, up", "least at stage 4, down"])
def test_check_run_least_margin_both_orders(tmp_path, monkeypatch, order):
    """The check bench's held margin is the least over stages, cycles and both
    levels: every output 20 mV or more past its level but one, 5 mV past (held,
    margin 5 mV) or 3 mV short (not held, -3 mV); that one is stage 1's high
    level in cycle 0 or stage 4's low level in cycle 1. A greatest pick would
    report 20 mV or more and hold both."""
    f, settle, measured = 5.0, 1, 2
    per = 1000.0 / f
    t0 = table.DELAY_PS + settle * per
    high, low = table.check_levels("x1", TYP)
    w, _ = _stage_waves("greatest first", t0, per, measured, int(t0 + 3 * per) + 1)
    for edge, want_ok in ((0.005, True), (-0.003, False)):
        for k in range(1, table.STAGES + 1):
            o = w[f"o{k}"].copy()
            for c in range(measured):
                sel = (w["t"] >= t0 + c * per) & (w["t"] <= t0 + (c + 1) * per)
                up, down = 0.02 + 0.01 * k + c * 0.001, 0.025 + 0.01 * k + c * 0.001
                if order.startswith("least at stage 1") and (k, c) == (1, 0):
                    up = edge
                if order.startswith("least at stage 4") and (k, c) == (4, 1):
                    down = edge
                o[sel & (o > 0)] = high + up
                o[sel & (o < 0)] = low - down
            w[f"o{k}"] = o
        _check_run_with(monkeypatch, w)
        r = table.check_run("x1", TYP, f, 0.0, {table.BIAS: "b.spice", table.X1: "x.spice"},
                            tmp_path, settle, measured)
        assert r["held_margin_V"] == pytest.approx(edge, abs=1e-9), (order, edge)
        assert r["held"] is want_ok, (order, edge)


@pytest.mark.parametrize("order", ["stage 1 worst", "stage 4 worst"])
def test_compare_delays_worst_both_orders(order):
    """The delay check names the stage and edge of the greatest deviation: two
    edges off by 1 % and 3 % (both inside TOL_RUN), the 3 % one at stage 1's
    rise or at stage 4's fall."""
    fig = {k: {"rise": 50.0 + k, "fall": 40.0 + k} for k in range(1, 5)}
    chk = {k: dict(d) for k, d in fig.items()}
    big, small = (("1", "rise"), ("4", "fall")) if order == "stage 1 worst" else (("4", "fall"), ("1", "rise"))
    chk[int(big[0])][big[1]] = fig[int(big[0])][big[1]] / 1.03
    chk[int(small[0])][small[1]] = fig[int(small[0])][small[1]] / 1.01
    c = table.compare_delays(fig, chk, table.TOL_RUN)
    assert c["ok"], c
    assert c["worst"] == f"stage{big[0]}.{big[1]}" and c["worst_deviation"] == pytest.approx(0.03)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_wave_delays_first_crossing_both_orders(order):
    """The check pairs each stage's first crossing after the previous stage's:
    the crossing lists given in time order or reversed, the delays are the slow
    chain's. Stage 4's last edges lie past the end of the run (its lists one
    crossing shorter), so a last pick, which pairs the input's last edge, finds
    no stage 4 edge after stage 3's."""
    c = slow_crossings()
    for e in c:
        c[e][4] = c[e][4][:-1]
    if order == "reversed":
        c = {e: [list(reversed(x)) for x in stages] for e, stages in c.items()}
    d = table.wave_delays(c, T0_SLOW, PER_SLOW / 2)
    for k in range(1, table.STAGES + 1):
        assert d[k]["rise"] == pytest.approx(SLOW_RISE[k - 1])
        assert d[k]["fall"] == pytest.approx(SLOW_FALL[k - 1])


@pytest.mark.parametrize("f,want", [(0.5, 2), (0.9, 2), (3.1, 7), (5.0, 10)])
def test_check_settle_greater_of_count_and_time(f, want):
    """The check bench settles CHECK_SETTLE_NS or 2 cycles, whichever is more."""
    assert table._check_settle(f) == want


# ------------------------------------ edge pairing: the slow chain, numbers ---
# The supply bench's window starts at the input's rising edge (t0 = 3100 ps at 1
# GHz after 3 settling cycles); the input's last fall crosses vdd/2 at 2610 ps.
# The slow buf_4 chain's fall delays 111 + 127 + 127 + 127 ps carry that fall to
# stage 4 at 3102 ps, past t0: stage 4's first fall after t0 belongs to the
# previous edge unless each stage is timed from the previous stage's edge.
SLOW_RISE = (131.0, 152.3, 152.4, 152.4)
SLOW_FALL = (111.1, 127.1, 127.1, 127.1)
T0_SLOW, PER_SLOW = 3100.0, 1000.0


def slow_crossings():
    """{edge: [times of stage 0..4]} of a 1 GHz chain with the slow delays: the
    input rises at 100 + n*1000 + 10 ps and falls 500 ps later."""
    out = {}
    for edge, first, delays in (("rise", 110.0, SLOW_RISE), ("fall", 610.0, SLOW_FALL)):
        stages = []
        for k in range(table.STAGES + 1):
            shift = sum(delays[:k])
            stages.append([first + n * PER_SLOW + shift for n in range(5)])
        out[edge] = stages
    return out


def test_slow_chain_edges_pair_on_numbers():
    c = slow_crossings()
    assert c["fall"][4][2] > T0_SLOW > c["fall"][0][2]     # the case of the bug
    d = table.wave_delays(c, T0_SLOW, PER_SLOW / 2)
    for k in range(1, table.STAGES + 1):
        assert d[k]["rise"] == pytest.approx(SLOW_RISE[k - 1])
        assert d[k]["fall"] == pytest.approx(SLOW_FALL[k - 1])


@pytest.mark.parametrize("case", ["stage edge missing", "delay past half a period"])
def test_slow_chain_unpaired_edge_fails_on_numbers(case):
    c = slow_crossings()
    if case == "stage edge missing":
        c["fall"][3] = [x for x in c["fall"][3] if x < T0_SLOW]
    else:
        c["rise"][2] = [x + 400.0 for x in c["rise"][2]]
    with pytest.raises(FlowError, match="not paired"):
        table.wave_delays(c, T0_SLOW, PER_SLOW / 2)


def test_figure_edge_delays_on_numbers():
    m = {}
    for e, first, delays in (("r", 3110.0, SLOW_RISE), ("f", 3610.0, SLOW_FALL)):
        for k in range(table.STAGES + 1):
            m[f"c{e}{k}"] = (first + sum(delays[:k])) * 1e-12
    d = table.edge_delays(m, table.STAGES, PER_SLOW / 2)
    assert d[1]["fall"] == pytest.approx(SLOW_FALL[0]) and d[4]["rise"] == pytest.approx(SLOW_RISE[3])
    m["cf3"] = m["cf2"]                                  # stage 3 "crosses" with stage 2
    with pytest.raises(FlowError, match="not paired"):
        table.edge_delays(m, table.STAGES, PER_SLOW / 2)


def _pwl(points):
    return "PWL(" + " ".join(f"{t}p {v}" for t, v in points) + ")"


def _synthetic_run(tmp_path, sources: str, body: list[str], expect: list[str], stop: float):
    """A small ngspice deck of PWL voltage sources (no devices) run with the
    figure's own measurement lines."""
    from immuneclock import spice
    deck = "* made-up waveforms\n" + sources + "R0 x0 0 1k\n"
    deck += spice.control("\n".join([table._tran(1.0, stop)] + body))
    return spice.run_deck(deck, tmp_path, "synthetic", expect)


def _clock_points(delay_r: float, delay_f: float, stop: float, lo=0.0, hi=1.2):
    pts, n = [(0, lo)], 0
    while 100 + n * 1000 < stop:
        ts = 100 + n * 1000
        pts += [(ts + delay_r, lo), (ts + delay_r + 20, hi), (ts + 500 + delay_f, hi),
                (ts + 520 + delay_f, lo)]
        n += 1
    return pts


def test_slow_chain_edges_pair_in_ngspice(tmp_path):
    """The figure's `meas WHEN ... td=` chain on the slow chain's numbers: stage 4's
    first fall after the window start belongs to the previous input edge."""
    src = ""
    for k in range(table.STAGES + 1):
        src += f"VS{k} x{k} 0 {_pwl(_clock_points(sum(SLOW_RISE[:k]), sum(SLOW_FALL[:k]), 5200))}\n"
    lines, names = table.edge_meas([f"v(x{k})" for k in range(table.STAGES + 1)], 0.6, T0_SLOW)
    m = _synthetic_run(tmp_path, src, lines, names, 5200)
    d = table.edge_delays(m, table.STAGES, PER_SLOW / 2)
    for k in range(1, table.STAGES + 1):
        assert d[k]["rise"] == pytest.approx(SLOW_RISE[k - 1], abs=0.05)
        assert d[k]["fall"] == pytest.approx(SLOW_FALL[k - 1], abs=0.05)


def test_slow_chain_numbers_break_pairing_from_the_window_start(tmp_path):
    """On the same waveforms, timing every stage from the window's start (the
    supply bench's old pairing, spice.stage_delay_meas with td) pairs stage 4's
    fall with the previous input edge: the case above is the bug's."""
    from immuneclock import spice
    src = ""
    for k in range(table.STAGES + 1):
        src += f"VS{k} x{k} 0 {_pwl(_clock_points(sum(SLOW_RISE[:k]), sum(SLOW_FALL[:k]), 5200))}\n"
    lines, names = spice.stage_delay_meas([f"v(x{k})" for k in range(table.STAGES + 1)], 0.6, 1,
                                          f"{T0_SLOW:g}p")
    d = spice.stage_delays(_synthetic_run(tmp_path, src, lines, names, 5200), table.STAGES)
    assert d[4]["fall"] < 0


def test_missing_stage_edge_fails_in_ngspice(tmp_path):
    src = ""
    for k in range(table.STAGES + 1):
        pts = _clock_points(sum(SLOW_RISE[:k]), sum(SLOW_FALL[:k]), 5200)
        if k == 3:
            pts = [(0, 0.0), (5200, 0.0)]                 # stage 3 never switches
        src += f"VS{k} x{k} 0 {_pwl(pts)}\n"
    lines, names = table.edge_meas([f"v(x{k})" for k in range(table.STAGES + 1)], 0.6, T0_SLOW)
    # stage 3's WHEN fails, and stage 4's td (the failed measurement) is an error
    with pytest.raises(FlowError, match="(measurement missing|reported an error)"):
        _synthetic_run(tmp_path, src, lines, names, 5200)


@pytest.mark.parametrize("order", ["peak first", "dip first"])
def test_supply_meas_picks_both_orders_in_ngspice(tmp_path, order):
    """The figure's supply lines on a made-up current (a voltage read as amperes):
    a high peak (+300), a lower one (+100), a dip (-200) on 100, a fast step of
    300 in 1 ps and slower ramps; peak, least and di/dt picked in both orders."""
    base = 100e-6
    a, b = (1300, 1700) if order == "peak first" else (1700, 1300)
    pts = [(0, base), (a - 1, base), (a, base + 300e-6), (a + 1, base),
           (b - 20, base), (b, base - 200e-6), (b + 20, base),
           (1500 - 20, base), (1500, base + 100e-6), (1500 + 20, base), (2400, base)]
    pts.sort()
    src = f"VX x 0 {_pwl(pts)}\n"
    lines, names = table.supply_meas("v(x)", 1100.0, 2100.0, 1.0)
    m = _synthetic_run(tmp_path, src, lines, names, 2400)
    assert m["ipk"] == pytest.approx(400e-6, rel=1e-3)
    assert m["imin"] == pytest.approx(-100e-6, rel=1e-3)
    assert m["didt"] * 1e-6 == pytest.approx(300e-6 / 5 * 1e6, rel=1e-3)
    assert m["tsa"] == pytest.approx(1100e-12) and m["tsb"] == pytest.approx(2100e-12)


@pytest.mark.parametrize("order", ["greatest first", "least first"])
def test_extreme_meas_picks_both_orders_in_ngspice(tmp_path, order):
    """The toggle runs' own lines (_extreme_meas, read by _extremes) on made-up
    outputs: in cycle c stage k reaches 0.30 + 0.01*k + 0.002*c and -(0.31 +
    0.01*k + 0.003*c), with a lower bump and a shallower dip beside them, the
    greatest first or the least first: each (stage, cycle) gives (greatest,
    least)."""
    t0, per, measured = 100.0, 200.0, 2
    src = ""
    want = {}
    for k in range(table.STAGES + 1):
        pts = [(0, 0.0)]
        for c in range(measured):
            g, lst = 0.30 + 0.01 * k + 0.002 * c, -(0.31 + 0.01 * k + 0.003 * c)
            a = t0 + c * per
            marks = [(g, 0.5 * g), (lst, 0.5 * lst)]
            if order == "least first":
                marks.reverse()
            for j, (peak, side) in enumerate(marks):
                b = a + 20 + 90 * j
                pts += [(b, 0.0), (b + 10, peak), (b + 20, 0.0), (b + 40, side), (b + 60, 0.0)]
            if k:
                want[(k, c)] = (g, lst)
        pts.append((t0 + measured * per + 100, 0.0))
        src += f"VS{k} x{k} 0 {_pwl(pts)}\n"
    vec = {"out": {k: f"v(x{k})" for k in range(table.STAGES + 1)}}
    body, expect = table._extreme_meas(vec, t0, per, measured)
    m = _synthetic_run(tmp_path, src, body, expect, t0 + measured * per + 100)
    got = table._extremes(m, measured)
    assert set(got) == set(want)
    for key, (g, lst) in want.items():
        assert got[key] == (pytest.approx(g, abs=1e-6), pytest.approx(lst, abs=1e-6)), key


# --------------------------------------------------- crossover, on numbers ---

X1_UA = 445.0


@pytest.mark.parametrize("order", ["rising", "reversed"])
def test_crossover_pick_lowest_both_orders(order):
    """buf_4 draws 150 .. 520 uA at 1 .. 3 GHz; X1 445 uA: the lowest clock where
    buf_4 draws at least X1 is 2.5 GHz (a greatest pick gives 3.0)."""
    pts = [(1.0, 150.0), (1.5, 230.0), (2.0, 300.0), (2.5, 450.0), (3.0, 520.0)]
    if order == "reversed":
        pts.reverse()
    p = table.crossover_pick(pts, X1_UA)
    assert p["GHz"] == 2.5 and p["below_GHz"] == 2.0 and p["stopped_GHz"] is None


@pytest.mark.parametrize("order", ["rising", "reversed"])
def test_crossover_pick_stops_where_buf4_stops_holding_both_orders(order):
    pts = [(1.0, 150.0), (2.0, 300.0), (2.5, None), (3.0, None), (3.5, 500.0)]
    if order == "reversed":
        pts.reverse()
    p = table.crossover_pick(pts, X1_UA)
    assert p["GHz"] is None and p["stopped_GHz"] == 2.5 and p["below_GHz"] == 2.0


def test_crossover_pick_none_and_at_the_limit():
    assert table.crossover_pick([(1.0, 150.0), (2.0, 300.0)], X1_UA)["GHz"] is None
    assert table.crossover_pick([(1.0, 150.0), (2.0, X1_UA)], X1_UA)["GHz"] == 2.0   # no more
    assert table.crossover_pick([(1.0, 150.0), (2.0, X1_UA - 1e-9)], X1_UA)["GHz"] is None


@pytest.mark.parametrize("bad", [[(1.0, float("nan"))], [(float("inf"), 1.0)], []])
def test_crossover_pick_bad_raises(bad):
    with pytest.raises(FlowError):
        table.crossover_pick(bad, X1_UA)
    with pytest.raises(FlowError):
        table.crossover_pick([(1.0, 150.0)], float("nan"))


def _fake_supply(buf4_uA_at_clock=150.0, x1_uA=X1_UA):
    return {"clock_GHz": 1.0, "extra_load_fF": 5.0, "settle": 3, "measured": 2,
            "x1": {"avg_uA": x1_uA}, "buf4": {"avg_uA": buf4_uA_at_clock}}


def _fake_run(slope_uA_per_GHz=150.0, stops_at=None, calls=None):
    """A supply_run stand-in: buf_4 draws slope*f uA and holds below stops_at."""
    def run(chain, corner, source, f, load, rd, **kw):
        if calls is not None:
            calls.append(f)
        held = stops_at is None or f < stops_at
        hi, lo = table.levels("buf4", TYP)
        ex = {(k, 0): ((hi + 0.1, lo - 0.1) if held else (hi - 0.1, lo - 0.1))
              for k in range(1, 5)}
        return {"avg_uA": slope_uA_per_GHz * f, "extremes": ex}
    return run


def test_crossover_search_on_numbers(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(table, "supply_run", _fake_run(150.0, None, calls))
    c = table.crossover(TYP, "schematic", tmp_path, _fake_supply())
    true = X1_UA / 150.0                                   # 2.967 GHz
    assert c["below_GHz"] < true <= c["GHz"] and c["resolution_GHz"] <= table.CROSS_RESOLUTION_GHZ
    assert len(calls) <= len(calls) and len(calls) <= 18 + table.CROSS_STEPS
    assert "GHz" in c["detail"] and c["x1_avg_uA"] == X1_UA


def test_crossover_when_buf4_stops_first_is_a_figure_not_a_crash(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "supply_run", _fake_run(150.0, stops_at=2.2))
    c = table.crossover(TYP, "schematic", tmp_path, _fake_supply())
    assert c["GHz"] is None and 2.2 <= c["stopped_GHz"] <= 2.5
    assert "no crossover below buf_4's greatest toggle rate" in c["detail"]


def test_crossover_at_the_clock(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "supply_run", _fake_run(150.0))
    c = table.crossover(TYP, "schematic", tmp_path, _fake_supply(buf4_uA_at_clock=X1_UA + 1))
    assert c["GHz"] == 1.0 and "at or below" in c["detail"]


# -------------------------------------------- checks' judgement, on numbers ---

def _fake_check(model):
    """A check_run stand-in from model(chain, f, load) -> dict."""
    def run(chain, corner, f, load, cells, rd, settle, measured, step_ps=1.0):
        return model(chain, f, load)
    return run


F_TRUE = {"x1": 3.1, "buf4": 3.75}


def _toggle(x1_ghz, x1_ff, b_ghz, b_ff):
    return {"measured": 3, "x1": {"GHz": x1_ghz, "first_fail_GHz": x1_ff},
            "buf4": {"GHz": b_ghz, "first_fail_GHz": b_ff}}


def _bracket_model(chain, f, load):
    ok = f < F_TRUE[chain]
    return {"held": ok, "held_margin_V": 0.01 if ok else -0.01}


@pytest.mark.parametrize("chain", table.CHAINS)
@pytest.mark.parametrize("side", ["low", "high"])
def test_check_toggle_bracket_just_past_each_side(tmp_path, monkeypatch, chain, side):
    """The check bench holds below F_TRUE: the figure passes while
    (1 - TOL_TOGGLE) x figure < F_TRUE <= (1 + TOL_TOGGLE) x first fail; just past
    either end fails that chain only."""
    monkeypatch.setattr(table, "check_run", _fake_check(_bracket_model))
    tol, eps = table.TOL_TOGGLE, 1e-6
    good = {c: (F_TRUE[c] * 0.99, F_TRUE[c] * 1.01) for c in table.CHAINS}
    inside = dict(good)
    past = dict(good)
    if side == "low":
        inside[chain] = (F_TRUE[chain] / (1 - tol) * (1 - eps), good[chain][1] * 1.1)
        past[chain] = (F_TRUE[chain] / (1 - tol) * (1 + eps), good[chain][1] * 1.1)
    else:
        inside[chain] = (good[chain][0] * 0.9, F_TRUE[chain] / (1 + tol) * (1 + eps))
        past[chain] = (good[chain][0] * 0.9, F_TRUE[chain] / (1 + tol) * (1 - eps))
    c = table.check_toggle(TYP, tmp_path, _toggle(*inside["x1"], *inside["buf4"]), {})
    assert all(v["ok"] for v in c.values()), c
    c = table.check_toggle(TYP, tmp_path, _toggle(*past["x1"], *past["buf4"]), {})
    assert not c[f"toggle_{chain}"]["ok"]
    other = [k for k in c if k != f"toggle_{chain}"]
    assert all(c[k]["ok"] for k in other)


def _fig(scale=1.0):
    d = {k: {"rise": 50.0 + k, "fall": 40.0 + k} for k in range(1, 5)}
    return {"peak_uA": 456.0 * scale, "least_uA": 438.0 * scale, "avg_uA": 445.0 * scale,
            "didt_mA_per_ns": 1.77 * scale, "peak_over_avg": 1.025 * scale,
            "delay_ps": d}


def _fake_supply_fig():
    return {"clock_GHz": 1.0, "extra_load_fF": 5.0, "settle": 3, "measured": 2,
            "x1": _fig(), "buf4": dict(_fig(), peak_uA=466.0, least_uA=-121.0, avg_uA=150.0,
                                       didt_mA_per_ns=30.2, peak_over_avg=3.11)}


SUPPLY_KEYS = ("peak_uA", "least_uA", "avg_uA", "didt_mA_per_ns", "peak_over_avg")


@pytest.mark.parametrize("key", SUPPLY_KEYS + ("delay",))
@pytest.mark.parametrize("chain", table.CHAINS)
@pytest.mark.parametrize("sign", [1, -1])
def test_check_supply_one_item_just_past_its_tolerance(tmp_path, monkeypatch, key, chain, sign):
    """The check bench gives the figure's numbers except one, moved to just inside
    and just past TOL_RUN (each side): only that check fails."""
    import copy
    sup = _fake_supply_fig()
    tol = table.TOL_RUN

    def model_for(factor):
        def model(ch, f, load):
            r = copy.deepcopy(sup[ch])
            r["held"], r["held_margin_V"] = True, 0.05
            if ch == chain:
                if key == "delay":
                    r["delay_ps"][2]["fall"] /= factor
                else:
                    r[key] /= factor
            return r
        return model

    bad_key = f"{'delay' if key == 'delay' else key.split('_uA')[0].split('_mA')[0]}_{chain}"
    for factor, ok in ((1 + sign * tol * (1 - 1e-6), True), (1 + sign * tol * (1 + 1e-4), False)):
        monkeypatch.setattr(table, "check_run", _fake_check(model_for(factor)))
        c, _ = table.check_supply(TYP, tmp_path, sup, {})
        assert c[bad_key]["ok"] is ok, (bad_key, factor, c[bad_key])
        assert all(v["ok"] for k, v in c.items() if k != bad_key), c


def test_check_supply_swapped_edges_fail(tmp_path, monkeypatch):
    import copy
    sup = _fake_supply_fig()

    def model(ch, f, load):
        r = copy.deepcopy(sup[ch])
        r["held"], r["held_margin_V"] = True, 0.05
        if ch == "buf4":
            r["delay_ps"] = {k: {"rise": d["fall"], "fall": d["rise"]} for k, d in r["delay_ps"].items()}
        return r
    monkeypatch.setattr(table, "check_run", _fake_check(model))
    c, _ = table.check_supply(TYP, tmp_path, sup, {})
    assert not c["delay_buf4"]["ok"] and c["delay_x1"]["ok"]
    assert c["delay_buf4"]["ratio"] == pytest.approx(1.0)     # the mean alone would pass


def test_check_supply_bench_not_holding_fails(tmp_path, monkeypatch):
    import copy
    sup = _fake_supply_fig()

    def model(ch, f, load):
        r = copy.deepcopy(sup[ch])
        r["held"], r["held_margin_V"] = ch != "x1", 0.05 if ch != "x1" else -0.01
        return r
    monkeypatch.setattr(table, "check_run", _fake_check(model))
    c, _ = table.check_supply(TYP, tmp_path, sup, {})
    assert not c["peak_x1"]["ok"] and c["peak_buf4"]["ok"]


SLOPE = 150.0                                   # buf_4 uA per GHz in the model


def _cross_model(chain, f, load):
    if chain == "x1":
        return {"avg_uA": X1_UA, "held": True, "held_margin_V": 0.05}
    return {"avg_uA": SLOPE * f, "held": True, "held_margin_V": 0.1}


@pytest.mark.parametrize("side", ["high", "low"])
def test_check_crossover_just_past_each_side(tmp_path, monkeypatch, side):
    """The check bench's buf_4 draws SLOPE*f, X1 X1_UA: the true crossover is
    X1_UA/SLOPE. The figure passes while below*(1-TOL_CROSS) < true <=
    GHz*(1+TOL_CROSS)."""
    monkeypatch.setattr(table, "check_run", _fake_check(_cross_model))
    true, tol, eps = X1_UA / SLOPE, table.TOL_CROSS, 1e-6

    def cross(ghz, below):
        return {"GHz": ghz, "below_GHz": below, "stopped_GHz": None, "extra_load_fF": 5.0,
                "clock_GHz": 1.0}
    if side == "high":
        inside, past = cross(true / (1 + tol) * (1 + eps), 1.0), cross(true / (1 + tol) * (1 - eps), 1.0)
    else:
        inside = cross(true * 1.2, true / (1 - tol) * (1 - eps))
        past = cross(true * 1.2, true / (1 - tol) * (1 + eps))
    assert table.check_crossover(TYP, tmp_path, inside, None, None, {}, 3, 2)["ok"]
    assert not table.check_crossover(TYP, tmp_path, past, None, None, {}, 3, 2)["ok"]


def test_check_crossover_none_and_at_clock(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "check_run", _fake_check(
        lambda ch, f, load: dict(_cross_model(ch, f, load), held=f < 2.5)))
    x1c = {"avg_uA": X1_UA}
    stop = {"GHz": None, "below_GHz": 2.25, "stopped_GHz": 2.5, "extra_load_fF": 5.0,
            "clock_GHz": 1.0}
    assert table.check_crossover(TYP, tmp_path, stop, x1c, None, {}, 3, 2)["ok"]
    wrong = dict(stop, stopped_GHz=2.0, below_GHz=1.75)      # buf_4 still holds at 2.1 GHz
    assert not table.check_crossover(TYP, tmp_path, wrong, x1c, None, {}, 3, 2)["ok"]
    at = {"GHz": 1.0, "below_GHz": None, "stopped_GHz": None, "extra_load_fF": 5.0,
          "clock_GHz": 1.0}
    assert table.check_crossover(TYP, tmp_path, at, x1c, {"avg_uA": X1_UA + 1}, {}, 3, 2)["ok"]
    assert not table.check_crossover(TYP, tmp_path, at, x1c, {"avg_uA": X1_UA - 1}, {}, 3, 2)["ok"]


def test_ratios_are_x1_over_buf4():
    tog = {"x1": {"GHz": 3.0}, "buf4": {"GHz": 3.75}}
    sup = {"x1": {"didt_mA_per_ns": 1.5}, "buf4": {"didt_mA_per_ns": 30.0}}
    area = {"x1": {"um2": 90.0}, "bias": {"um2": 30.0}, "buf4": {"um2": 15.0}}
    cross = {"GHz": None, "detail": "no crossover below"}
    r = table.ratios(tog, sup, area, cross)
    assert r == {"toggle": pytest.approx(0.8), "didt": pytest.approx(0.05), "area": 6.0,
                 "area_bias": 2.0, "crossover_GHz": None, "crossover_detail": "no crossover below"}


# ------------------------------------------------------------------ area ---

def test_areas_from_lef_size():
    a = table.areas()
    w, h = table.lef_size(spec.cell_dir(simulate.X1) / f"{simulate.X1}.lef", simulate.X1)
    assert a["x1"]["um2"] == pytest.approx(w * h) and h == pytest.approx(spec.cell_height())
    w, h = table.lef_size(spec.cell_dir(simulate.BIAS) / f"{simulate.BIAS}.lef", simulate.BIAS)
    assert a["bias"]["um2"] == pytest.approx(w * h) and h == pytest.approx(spec.cell_height())
    wb, hb = table.lef_size(spec.kit_file(table.KIT_LEF), table.BUF4)
    assert a["buf4"]["um2"] == pytest.approx(wb * hb) and wb > 0 and hb > 0


def test_lef_without_size_fails(tmp_path):
    """The committed LEF with its SIZE line taken out, written under tmp_path."""
    lef = spec.cell_dir(simulate.X1) / f"{simulate.X1}.lef"
    lines = lef.read_text().splitlines(keepends=True)
    kept = [ln for ln in lines if not ln.strip().startswith("SIZE ")]
    assert len(kept) == len(lines) - 1
    bad = tmp_path / "imc_sclbuf_x1_no_size.lef"
    bad.write_text("".join(kept))
    with pytest.raises(FlowError, match="no SIZE"):
        table.lef_size(bad, simulate.X1)


def test_lef_missing_or_without_macro_fails(tmp_path):
    with pytest.raises(FlowError, match="LEF missing"):
        table.lef_size(tmp_path / "absent.lef", simulate.X1)
    with pytest.raises(FlowError, match="no MACRO"):
        table.lef_size(spec.kit_file(table.KIT_LEF), "nokit_buf_4")


# ------------------------------------------- real runs of the buf_4 chain ---
# The buf_4 benches are cheap; these run the figure and its check for real. They
# are also the cases the deliberate bugs below must make fail: a patched copy of
# the code runs them with IMC_TEST_BUILD naming this checkout's build folder
# (the copy has none).

def buf4_nl(corner: str) -> dict:
    from immuneclock import spice
    base = Path(os.environ.get("IMC_TEST_BUILD") or spec.BUILD)
    return {table.BUF4: base / "extract" / table.BUF4 / spice.pex_name(table.BUF4, corner)}


@pytest.mark.parametrize("corner", CI)
def test_real_supply_checks_agree(tmp_path, corner):
    """The buf_4 chain's supply row against its check bench (2 settling cycles, 1
    measured). At slow the chain's fall delays (about 111 + 127 + 127 + 127 ps)
    carry the input's last fall past the start of the window: each stage's edge
    must be timed from the previous stage's."""
    nl = buf4_nl(corner)
    sup = table.supply_peak(corner, "pex", tmp_path, chains=("buf4",), settle=2, measured=1,
                            netlists=nl)
    d = sup["buf4"]["delay_ps"]
    assert all(0 < d[k][e] < 500 for k in d for e in d[k])
    if corner != TYP:
        last_fall_mid = table.DELAY_PS + 1000.0 + 500.0 + table.EDGE_PS / 2
        t0 = table.DELAY_PS + 2 * 1000.0
        assert last_fall_mid + sum(d[k]["fall"] for k in d) > t0      # the bug's case
    c, runs = table.check_supply(corner, tmp_path, sup, nl)
    bad = sorted(k for k, v in c.items() if not v["ok"])
    assert not bad, f"checks disagree: {bad} " + str({k: c[k] for k in bad})


def test_real_toggle_checks_agree(tmp_path):
    """The buf_4 chain's toggle rate (coarse grid) against its check bench."""
    nl = buf4_nl(TYP)
    tog = table.toggle_rate(TYP, "pex", tmp_path, chains=("buf4",), grid=table.QUICK["grid"],
                            steps=table.QUICK["steps"], resolution=table.QUICK["resolution"],
                            measured=table.QUICK["measured"], netlists=nl)
    c = table.check_toggle(TYP, tmp_path, tog, nl)
    bad = sorted(k for k, v in c.items() if not v["ok"])
    assert not bad, f"checks disagree: {bad} " + str({k: c[k] for k in bad})


def test_real_missing_stage_edge_fails(tmp_path):
    """A buf_4 whose output devices are cut from X: stage outputs never switch,
    the figure's edge measurement is missing, no figure is given."""
    p = buf4_nl(TYP)[table.BUF4]
    lines = p.read_text().splitlines()
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].upper().startswith("X") and len(tok) > 5 and "X" in (tok[1], tok[3]):
            tok = [("xcut" if t == "X" else t) for t in tok]
            ln = " ".join(tok)
        out.append(ln)
    bad = tmp_path / "buf4_cut.spice"
    bad.write_text("\n".join(out) + "\n")
    assert bad.read_text() != p.read_text()
    with pytest.raises(FlowError, match="(measurement missing|not paired|reported an error)"):
        table.supply_run("buf4", TYP, "pex", 1.0, 5.0, tmp_path, settle=2, measured=1,
                         netlists={table.BUF4: bad})


# ------------------------------------------------------- deliberate bugs ---
# Each patch plants a bug in one helper of a figure or of its check; the real
# runs above must then fail because the check disagrees (or, for _tran, because
# the figure cannot be made: a FlowError). A patch's first line says what it does.
PATCHES = [
    ("table_circuit_extra_load.patch", "test_real_supply_checks_agree and typ", "disagree"),
    ("table_header_vdd.patch", "test_real_supply_checks_agree and typ", "disagree"),
    ("table_tran_step.patch", "test_real_supply_checks_agree and typ", "FlowError"),
    ("table_extreme_meas_stage.patch", "test_real_toggle_checks_agree", "disagree"),
    ("table_supply_meas_peak_min.patch", "test_real_supply_checks_agree and typ", "disagree"),
    ("table_edge_delays_from_input.patch", "test_real_supply_checks_agree and typ", "disagree"),
    ("table_edge_meas_level.patch", "test_real_supply_checks_agree and typ", "disagree"),
    ("table_window_didt_half.patch", "test_real_supply_checks_agree and typ", "disagree"),
    ("table_read_waves_columns.patch", "test_real_supply_checks_agree and typ", "disagree"),
    ("table_check_deck_load.patch", "test_real_supply_checks_agree and typ", "disagree"),
    ("table_wave_delays_last.patch", "test_real_supply_checks_agree and slow", "disagree"),
]


@pytest.mark.parametrize("patch,select,why", PATCHES, ids=[p[0] for p in PATCHES])
def test_patched_helper_makes_the_check_disagree(tmp_path, monkeypatch, patch, select, why):
    monkeypatch.setenv("IMC_TEST_BUILD", str(spec.BUILD))
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_table.py"], select,
                                         plugins=("conftest_sim", "conftest_table"))
    assert rc == 1 and " failed" in tail and "error" not in tail, out[-3000:]
    assert why in out, out[-3000:]


PICK_PATCHES = [
    ("table_crossover_pick_greatest.patch", "crossover_pick_lowest_both_orders"),
    ("table_supply_meas_peak_min.patch", "supply_meas_picks_both_orders"),
    ("table_wave_figures_peak_min.patch", "wave_figures_pick_greatest_and_least_both_orders"),
    ("table_extreme_meas_max_min_swapped.patch", "extreme_meas_picks_both_orders"),
    ("table_wave_figures_extremes_swapped.patch", "wave_figures_extremes_both_orders"),
    ("table_check_run_margin_greatest.patch", "check_run_least_margin_both_orders"),
    ("table_compare_delays_worst_least.patch", "compare_delays_worst_both_orders"),
    ("table_wave_delays_last.patch", "wave_delays_first_crossing_both_orders"),
]


@pytest.mark.parametrize("patch,select", PICK_PATCHES, ids=[p[0] for p in PICK_PATCHES])
def test_patched_pick_caught_in_both_orders(tmp_path, patch, select):
    """A greatest pick where the least belongs (or the reverse) fails the pick's
    both-order tests: both cases fail."""
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_table.py"], select,
                                         plugins=("conftest_sim", "conftest_table"))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-3000:]


# ----------------------------------------------------------------- decks ---

def test_decks_supply_and_equal_load(tmp_path):
    load = 5.0
    dx, vx = table.circuit("x1", TYP, "schematic", tmp_path, 1.0, load)
    db, vb = table.circuit("buf4", TYP, "schematic", tmp_path, 1.0, load)
    # the chain's supply: bias cell and stages 1-4 (X1), stages 1-4 (buf_4); not the load stage
    assert vx["supply"] == "-(i(vb)+i(v1)+i(v2)+i(v3)+i(v4))"
    assert vb["supply"] == "-(i(v1)+i(v2)+i(v3)+i(v4))"
    cx = [ln.split() for ln in dx.splitlines() if ln.startswith("CL")]
    cb = [ln.split() for ln in db.splitlines() if ln.startswith("CL")]
    assert sorted(c[1] for c in cx) == sorted(f"s{k}{s}" for k in range(1, 5) for s in "pn")
    assert sorted(c[1] for c in cb) == [f"b{k}" for k in range(1, 5)]
    assert {c[3] for c in cx} == {c[3] for c in cb} == {"5f"}
    # the same input edge and period at both inputs
    px = [ln for ln in dx.splitlines() if ln.startswith("VD ")][0]
    pb = [ln for ln in db.splitlines() if ln.startswith("VIN ")][0]
    assert px.split("PULSE(")[1].split()[2:] == pb.split("PULSE(")[1].split()[2:]
    assert "1000p)" in px and "480p" in px


@pytest.mark.parametrize("chain", table.CHAINS)
def test_check_deck_is_the_same_circuit_written_apart(tmp_path, chain):
    """The check bench's deck: the same cells, supplies of stages 1-4 (and the
    bias cell), the same extra load on the same outputs, a PWL clock with the
    figure's edge and period; none of the figure deck's lines."""
    nl = {simulate.BIAS: spice_netlist(simulate.BIAS), simulate.X1: spice_netlist(simulate.X1),
          table.BUF4: table.buf4_pex(TYP)}
    d = table.check_deck(chain, TYP, 1.0, 5.0, nl, 3000.0, tmp_path / "w.txt")
    fig, _ = table.circuit(chain, TYP, "schematic", tmp_path, 1.0, 5.0)
    shared = set(d.splitlines()) & set(fig.splitlines())
    assert not {ln for ln in shared if not ln.startswith((".lib", ".temp", ".include"))}, shared
    caps = [ln.split() for ln in d.splitlines() if ln.startswith("CX")]
    assert len(caps) == (8 if chain == "x1" else 4) and {c[3] for c in caps} == {"5f"}
    sup = [ln for ln in d.splitlines() if ln.startswith("let is")]
    assert len(sup) == (5 if chain == "x1" else 4)
    pwl = [ln for ln in d.splitlines() if "PWL(" in ln][0]
    pts = pwl.split("PWL(")[1].rstrip(")").split()
    times = [float(x.rstrip("p")) for x in pts[0::2]]
    assert times[1:5] == [100.0, 120.0, 600.0, 620.0]


def spice_netlist(cell):
    from immuneclock import spice
    return spice.netlist(cell, "schematic")


def test_x1_chain_is_the_simulation_steps(tmp_path):
    """The X1 chain is simulate.chain_circuit's: at the simulation step's pulse it
    gives the same circuit text as simulate.chain's own deck."""
    simulate.chain(TYP, "schematic", tmp_path / "c")
    ref = (tmp_path / "c" / "chain" / "chain.sp").read_text().split(".control")[0]
    deck, _ = simulate.chain_circuit(TYP, "schematic", tmp_path)
    assert deck == ref


def test_half_period_not_longer_than_edge_fails(tmp_path):
    f = 1000.0 / (2 * table.EDGE_PS)
    with pytest.raises(FlowError, match="not longer"):
        table.circuit("x1", TYP, "schematic", tmp_path, f)
    with pytest.raises(FlowError, match="not longer"):
        table.check_deck("x1", TYP, f, 0.0, {}, 1000.0, tmp_path / "w.txt")


# --------------------------------------------------- simulation, damaged ---

def test_garbled_x1_crash_fails(tmp_path):
    bad = CASES / f"{simulate.X1}_garbled.spice"
    with pytest.raises(FlowError, match="ngspice exited"):
        table.toggle_rate(TYP, "schematic", tmp_path, chains=("x1",), grid=(2.0, 3.0), steps=0,
                          settle=1, measured=1, netlists={simulate.X1: bad})
    with pytest.raises(FlowError, match="ngspice exited"):
        table.supply_peak(TYP, "schematic", tmp_path, chains=("x1",), netlists={simulate.X1: bad})


def test_missing_measurement_fails(tmp_path):
    """Every X1's inp-side drain cut: no output crosses, the delay measures are
    missing; the supply figure is not given."""
    bad = CASES / f"{simulate.X1}_drain_cut.spice"
    with pytest.raises(FlowError, match="(measurement missing|reported an error)"):
        table.supply_peak(TYP, "schematic", tmp_path, chains=("x1",), netlists={simulate.X1: bad})


def test_not_held_at_the_lowest_grid_point_fails(tmp_path):
    """The drain-cut chain never holds the swing: no bracket, no toggle rate."""
    bad = CASES / f"{simulate.X1}_drain_cut.spice"
    with pytest.raises(FlowError, match="lowest point"):
        table.toggle_rate(TYP, "schematic", tmp_path, chains=("x1",), grid=(2.0, 3.0), steps=0,
                          settle=1, measured=1, netlists={simulate.X1: bad})


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(FlowError, match="unknown corner"):
        table.measure("nokit_corner", "schematic", tmp_path)


def test_cli_unknown_corner_fails():
    cp = subprocess.run([sys.executable, "-m", "immuneclock.table", "--source", "schematic",
                         "--corner", "nokit_corner"], cwd=REPO, capture_output=True, text=True)
    assert cp.returncode == 1 and "FAIL" in cp.stdout


# ------------------------------------------------- simulation, the rows ---

CHECK_KEYS = sorted([f"toggle_{c}" for c in table.CHAINS] + ["crossover"]
                    + [f"{m}_{c}" for c in table.CHAINS
                       for m in ("peak", "least", "didt", "peak_over_avg", "avg", "delay")])


@pytest.mark.parametrize("source", ["schematic", "pex"])
def test_measured_rows_and_checks(table_result, source):
    r = table_result(source, TYP)
    bad = {k: c for k, c in r["checks"].items() if not c["ok"]}
    assert not bad, bad
    assert sorted(r["checks"]) == CHECK_KEYS
    for chain in table.CHAINS:
        t = r["toggle"][chain]
        assert t["resolution_GHz"] <= table.QUICK["resolution"] + 1e-9
        assert t["GHz"] < t["first_fail_GHz"] and t["margin_at_GHz_V"] >= 0 > t["margin_at_first_fail_V"]
        s = r["supply"][chain]
        for k in ("peak_uA", "avg_uA", "peak_over_avg", "didt_mA_per_ns", "delay_mean_ps"):
            assert math.isfinite(s[k]) and s[k] > 0, (chain, k, s[k])
        assert s["peak_uA"] >= s["avg_uA"] >= s["least_uA"]
        assert sorted(s["delay_ps"]) == [1, 2, 3, 4]
    assert sorted(r["netlists"]) == sorted([simulate.BIAS, simulate.X1, table.BUF4])
    assert not any(s.get("changed_during_run") for s in r["netlists"].values())
    ra = r["ratios"]
    assert sorted(ra) == ["area", "area_bias", "crossover_GHz", "crossover_detail", "didt", "toggle"]
    assert ra["toggle"] == pytest.approx(r["toggle"]["x1"]["GHz"] / r["toggle"]["buf4"]["GHz"])
    assert ra["didt"] == pytest.approx(r["supply"]["x1"]["didt_mA_per_ns"]
                                       / r["supply"]["buf4"]["didt_mA_per_ns"])
    assert ra["crossover_GHz"] is None or ra["crossover_GHz"] > 0
    assert isinstance(ra["crossover_detail"], str) and ra["crossover_detail"]
    assert table.passed(r)


@pytest.mark.parametrize("source", ["schematic", "pex"])
def test_report_of_the_rows(table_result, source):
    r = table_result(source, TYP)
    text = table.report([r])
    assert f"### {TYP} ({source}" in text and "n/a" not in text and "FAIL" not in text
    rows = {ln.split("|")[1].strip().split(" (")[0]: [c.strip() for c in ln.strip("|").split("|")]
            for ln in text.splitlines() if ln.startswith("| ") and not ln.startswith("| figure")}
    assert float(rows["greatest toggle rate"][1].split()[0]) == pytest.approx(r["toggle"]["x1"]["GHz"], abs=5e-4)
    assert float(rows["greatest toggle rate"][2].split()[0]) == pytest.approx(r["toggle"]["buf4"]["GHz"], abs=5e-4)
    assert float(rows["peak supply current"][1]) == pytest.approx(r["supply"]["x1"]["peak_uA"], abs=0.05)
    assert float(rows["peak supply current"][2]) == pytest.approx(r["supply"]["buf4"]["peak_uA"], abs=0.05)
    assert float(rows["peak / average"][2]) == pytest.approx(r["supply"]["buf4"]["peak_over_avg"], abs=5e-4)
    assert float(rows["greatest toggle rate"][1].split()[0]) > 0
    assert float(rows["ratio: peak abs di/dt"][1]) == pytest.approx(r["ratios"]["didt"], abs=5e-5)
    assert float(rows["ratio: area"][1]) == pytest.approx(r["ratios"]["area"], abs=5e-3)


def test_report_marks_a_failed_check_and_a_changed_netlist(table_result):
    import copy
    r = copy.deepcopy(table_result("schematic", TYP))
    r["checks"]["peak_buf4"]["ok"] = False
    r["netlists"][simulate.X1]["changed_during_run"] = True
    text = table.report([r])
    assert "FAIL" in text and "CHANGED DURING RUN" in text
    assert not table.passed(r)


def test_report_reads_a_result_through_json(table_result):
    """The report is made from the signoff's verdicts file: a result through JSON
    (string keys) reports the same."""
    import json
    r = table_result("schematic", TYP)
    back = json.loads(json.dumps(r, default=str))
    assert "power crossover" in table.report([back])


def test_gate_verdict_carries_the_ratios(table_result, monkeypatch):
    """The gate's verdict: passes with every check agreeing, carries the result
    (with "ratios", the keys the unmet list reads) as its figures; one check
    disagreeing fails it and is named; a run that cannot be made fails it."""
    import copy
    r = table_result("schematic", TYP)
    monkeypatch.setattr(table, "measure", lambda corner, source="pex", run_dir=None: r)
    v = table.gate(TYP, "schematic")
    assert v.ok and v.gate == "table" and v.figures["ratios"] == r["ratios"]
    assert "power crossover" in v.detail and "disagree" not in v.detail
    bad = copy.deepcopy(r)
    bad["checks"]["crossover"]["ok"] = False
    monkeypatch.setattr(table, "measure", lambda corner, source="pex", run_dir=None: bad)
    v = table.gate(TYP, "schematic")
    assert not v.ok and "disagree: crossover" in v.detail

    def cannot(corner, source="pex", run_dir=None):
        raise FlowError("netlist missing: nokit")
    monkeypatch.setattr(table, "measure", cannot)
    v = table.gate(TYP, "schematic")
    assert not v.ok and "could not run" in v.detail


# ------------------------------------------- the toggle rate kept after extraction ---
# Issue 7 of this project (layout for speed): the extracted chain's greatest
# toggle rate over the schematic chain's, at least measured_table.pex_toggle_kept_min.

def test_kept_min_read_from_the_spec_data():
    assert table.kept_min() == spec.load()["measured_table"]["pex_toggle_kept_min"] == 0.85


@pytest.mark.parametrize("value", [None, 0, -0.5, 1.5, "x", float("nan")])
def test_kept_min_bad_fails(value):
    with pytest.raises(FlowError, match="pex_toggle_kept_min"):
        table.kept_min({"measured_table": {"pex_toggle_kept_min": value}})


@pytest.mark.parametrize("schematic", [5.664, 2.922])
def test_toggle_kept_just_past_each_side(schematic):
    """At the limit and just above it met; just below not."""
    lim = table.kept_min()
    assert table.toggle_kept(schematic * lim, schematic, lim)[0]
    assert table.toggle_kept(schematic * lim * 1.001, schematic, lim) == (True, pytest.approx(lim * 1.001))
    assert table.toggle_kept(schematic * lim * 0.999, schematic, lim) == (False, pytest.approx(lim * 0.999))


@pytest.mark.parametrize("order", [0, 1])
def test_toggle_kept_ratio_order(order):
    """The ratio is extracted over schematic: unequal rates in both orders, the
    faster extracted chain met (1.25), the slower not (0.8)."""
    a, b = (4.0, 5.0) if order else (5.0, 4.0)
    ok, ratio = table.toggle_kept(a, b, 0.85)
    assert ratio == pytest.approx(a / b) and ok == (a > b)


@pytest.mark.parametrize("bad", [0.0, -1.0, None, float("nan"), "3"])
def test_toggle_kept_needs_positive_figures(bad):
    for args in ((bad, 4.0, 0.85), (4.0, bad, 0.85), (4.0, 4.0, bad)):
        with pytest.raises(FlowError, match="toggle kept"):
            table.toggle_kept(*args)


def _stub_toggle(monkeypatch, check_ok: bool):
    tg = {"corner": TYP, "source": "schematic", "measured": 3,
          "x1": {"GHz": 5.66, "first_fail_GHz": 5.69, "resolution_GHz": 0.03}}
    monkeypatch.setattr(table, "toggle_rate", lambda *a, **k: tg)
    monkeypatch.setattr(table, "check_toggle", lambda *a, **k: {
        "toggle_x1": {"ok": check_ok, "method": "stand-in check"}})


@pytest.mark.parametrize("check_ok", [True, False])
def test_toggle_gate_follows_its_check(tmp_path, monkeypatch, check_ok):
    """The schematic chain's toggle-rate gate passes only when the check bench
    brackets its figure; the figure and the JSON are written either way."""
    _stub_toggle(monkeypatch, check_ok)
    v = table.toggle_gate(TYP, "schematic", tmp_path)
    assert v.gate == "toggle_schematic" and v.ok == check_ok and v.corner == TYP
    assert v.figures["toggle"]["x1"]["GHz"] == 5.66 and v.figures["source"] == "schematic"
    assert (tmp_path / "toggle.json").is_file()
    assert set(v.figures["netlists"]) == {table.BIAS, table.X1}


def test_toggle_gate_without_netlist_fails(tmp_path, monkeypatch):
    def missing(cell, source, corner=None):
        raise FlowError(f"netlist missing: {tmp_path / cell}")
    monkeypatch.setattr(table.spice, "netlist", missing)
    v = table.toggle_gate(TYP, "schematic", tmp_path)
    assert not v.ok and "could not run: netlist missing" in v.detail
