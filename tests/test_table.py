"""The measured table's toggle-rate and supply-current rows (immuneclock library
specification, section 6): imc_sclbuf_x1's four-stage chain beside a chain of
the kit's sg13g2_buf_4.

Pure cases feed made-up numbers to the held-swing judge, the count-limited
search, the tolerance comparison, the di/dt window and the report; simulation
cases run table.measure at typ_1p20V_25C on the schematic and on Magic's
extraction through the session fixture table_result (tests/conftest_table.py,
coarse grid table.QUICK: 1.5 to 7.5 GHz in 1 GHz steps and two bisections,
resolution 0.25 GHz), and damaged inputs that must fail."""
from __future__ import annotations

import math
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


# ----------------------------------------------------- search, pure cases ---

class Counter:
    def __init__(self, fn):
        self.fn, self.calls = fn, []

    def __call__(self, f):
        self.calls.append(f)
        return self.fn(f)


def test_search_monotonic():
    h = Counter(lambda f: f <= 3.3)
    s = table.search(h, table.GRID_GHZ, table.BISECT_STEPS)
    assert 3.3 - 0.5 / 16 <= s["greatest"] <= 3.3 < s["first_fail"]
    assert s["resolution"] == pytest.approx(0.5 / 2 ** table.BISECT_STEPS)
    # grid 1.0 .. 3.5 (6 points, 3.5 the first fail) then 4 bisections
    assert s["runs"] == len(h.calls) == 6 + table.BISECT_STEPS
    assert h.calls[:6] == [1.0, 1.5, 2.0, 2.5, 3.0, 3.5]


def test_search_non_monotonic_takes_the_first_bracket():
    """Holds below 2.7 GHz and again from 3.2 to 6 GHz (grid points 3.5 to 5.5 hold):
    the first bracket (2.5, 3.0) is bisected, nothing above 3.0 is run."""
    h = Counter(lambda f: f < 2.7 or 3.2 <= f < 6.0)
    s = table.search(h, table.GRID_GHZ, 4)
    assert 2.5 <= s["greatest"] < 2.7 < s["first_fail"] <= 3.0
    assert max(h.calls) == 3.0 and len(h.calls) == 5 + 4 == s["runs"]


def test_search_is_count_limited():
    h = Counter(lambda f: f < 9.99)
    s = table.search(h, table.GRID_GHZ, 7)
    assert len(h.calls) == len(table.GRID_GHZ) + 7 == s["runs"]


def test_search_lowest_fails_raises():
    with pytest.raises(FlowError, match="lowest point"):
        table.search(lambda f: False, table.GRID_GHZ, 4)


def test_search_never_fails_raises():
    with pytest.raises(FlowError, match="no bracket"):
        table.search(lambda f: True, table.GRID_GHZ, 4)


@pytest.mark.parametrize("answer", [None, 1, "yes"])
def test_search_undecided_raises(answer):
    with pytest.raises(FlowError, match="undecided"):
        table.search(lambda f: answer, table.GRID_GHZ, 4)


@pytest.mark.parametrize("grid,steps", [((1.0,), 2), ((2.0, 1.0), 2), ((1.0, 1.0, 2.0), 2),
                                        ((0.0, 1.0), 2), ((1.0, 2.0), -1), ((1.0, 2.0), 1.5)])
def test_search_bad_grid_raises(grid, steps):
    with pytest.raises(FlowError):
        table.search(lambda f: f < 1.5, grid, steps)


# ------------------------------------------- comparison and di/dt, pure ---

@pytest.mark.parametrize("tol", [0.05, 0.1, 0.25])
def test_compare_just_past_each_side_fails(tol):
    assert table.compare(1 + tol, 1.0, tol)["ok"]
    assert table.compare(1 - tol, 1.0, tol)["ok"]
    assert not table.compare(1 + tol + 1e-6, 1.0, tol)["ok"]
    assert not table.compare(1 - tol - 1e-6, 1.0, tol)["ok"]


@pytest.mark.parametrize("value,ref", [(None, 1.0), (1.0, None), (float("nan"), 1.0),
                                       (1.0, 0.0), (0.0, 1.0)])
def test_compare_missing_fails(value, ref):
    assert not table.compare(value, ref, 0.1)["ok"]


@pytest.mark.parametrize("name", ["TOL_MODEL", "TOL_PULSE", "TOL_STEP", "TOL_DC", "TOL_CHARGE"])
def test_every_tolerance_catches_a_factor_of_two(name):
    tol = getattr(table, name)
    assert not table.compare(2.0, 1.0, tol)["ok"] and not table.compare(0.5, 1.0, tol)["ok"]
    # with the quick search's resolutions added (0.25 GHz at 2.5 GHz, both searches)
    t = table._search_tol(tol, {"GHz": 2.5, "resolution_GHz": 0.25},
                          {"GHz": 2.5, "resolution_GHz": 0.25})
    assert not table.compare(0.5, 1.0, t)["ok"]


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


def test_wrdata_garbled_raises(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text("0 1 0 2\n1e-12 1.5 1e-12 nan\n")
    with pytest.raises(FlowError, match="unparsed"):
        table._read_wrdata(p, 2, None)
    p.write_text("0 1 0 2\n1e-12 1.5\n")
    with pytest.raises(FlowError, match="unparsed"):
        table._read_wrdata(p, 2, None)
    with pytest.raises(FlowError, match="no data"):
        table._read_wrdata(tmp_path / "absent.txt", 1, None)


# ------------------------------------------------------------------ area ---

def test_areas_from_lef_size():
    a = table.areas()
    w, h = table.lef_size(spec.cell_dir(simulate.X1) / f"{simulate.X1}.lef", simulate.X1)
    assert a["x1"]["um2"] == pytest.approx(w * h) and h == pytest.approx(spec.cell_height())
    wb, hb = table.lef_size(spec.kit_file(table.KIT_LEF), table.BUF4)
    assert a["buf4"]["um2"] == pytest.approx(wb * hb) and wb > 0 and hb > 0


def test_lef_without_size_fails():
    with pytest.raises(FlowError, match="no SIZE"):
        table.lef_size(CASES / "imc_sclbuf_x1_no_size.lef", simulate.X1)


def test_lef_missing_or_without_macro_fails(tmp_path):
    with pytest.raises(FlowError, match="LEF missing"):
        table.lef_size(tmp_path / "absent.lef", simulate.X1)
    with pytest.raises(FlowError, match="no MACRO"):
        table.lef_size(spec.kit_file(table.KIT_LEF), "nokit_buf_4")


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


def test_buf4_ports_out_of_order_fail(tmp_path):
    kit = spec.kit_file(table.KIT_SPICE).read_text()
    bad = tmp_path / "stdcell.spice"
    bad.write_text(kit.replace(".subckt sg13g2_buf_4 X A VDD VSS", ".subckt sg13g2_buf_4 A X VDD VSS"))
    assert bad.read_text() != kit
    with pytest.raises(FlowError, match="ports"):
        table.circuit("buf4", TYP, "schematic", tmp_path, 1.0, netlists={table.BUF4: bad})


def test_buf4_netlist_missing_fails(tmp_path):
    with pytest.raises(FlowError, match="netlist missing"):
        table.toggle_rate(TYP, "schematic", tmp_path, chains=("buf4",),
                          netlists={table.BUF4: tmp_path / "absent.spice"})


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

@pytest.mark.parametrize("source", ["schematic", "pex"])
def test_measured_rows_and_checks(table_result, source):
    r = table_result(source, TYP)
    bad = {k: c for k, c in r["checks"].items() if not c["ok"]}
    assert not bad, bad
    assert sorted(r["checks"]) == sorted(
        [f"toggle_{c}" for c in table.CHAINS] + [f"{m}_{c}" for c in table.CHAINS for m in
                                                 ("peak", "least", "didt", "peak_over_avg",
                                                  "avg", "delay")])
    for chain in table.CHAINS:
        t = r["toggle"][chain]
        assert t["resolution_GHz"] == pytest.approx(0.25)
        assert t["GHz"] < t["first_fail_GHz"] and t["margin_at_GHz_V"] >= 0 > t["margin_at_first_fail_V"]
        s = r["supply"][chain]
        for k in ("peak_uA", "avg_uA", "peak_over_avg", "didt_mA_per_ns", "delay_mean_ps"):
            assert math.isfinite(s[k]) and s[k] > 0, (chain, k, s[k])
        assert s["peak_uA"] >= s["avg_uA"] >= s["least_uA"]
        assert sorted(s["delay_ps"]) == [1, 2, 3, 4]
    assert not any(s.get("changed_during_run") for s in r["netlists"].values())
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


def test_report_marks_a_failed_check_and_a_changed_netlist(table_result):
    import copy
    r = copy.deepcopy(table_result("schematic", TYP))
    r["checks"]["peak_buf4"]["ok"] = False
    r["netlists"][simulate.X1]["changed_during_run"] = True
    text = table.report([r])
    assert "FAIL" in text and "CHANGED DURING RUN" in text
    assert not table.passed(r)
