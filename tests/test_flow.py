"""The flow's orchestration (immuneclock.flow) on stand-in steps: every gate gives
one verdict per cell and corner, a step that fails fails its gates (and those
after it) with its reason, build installs nothing unless every step succeeded,
the pool keeps to its number of workers, and the CI time verdict around its
limit. The stand-ins write small text files into a tmp build folder; the real
steps are tested in their own tests."""
from __future__ import annotations

import hashlib
import shutil
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from immuneclock import flow, spec
from immuneclock.spec import FlowError
from immuneclock.verdict import Verdict

X1, BIAS, X4 = "imc_sclbuf_x1", "imc_bias", "imc_sclbuf_x4"
KIT = "sg13g2_buf_4"
CI = spec.ci_corners()


class Steps:
    """Stand-in step modules; `fail` maps 'module.fn' (or 'module.fn:cell') to an
    exception to raise, `ret` to a value to return instead."""

    def __init__(self, cells_dir: Path):
        self.cells_dir = cells_dir
        self.fail: dict[str, BaseException] = {}
        self.ret: dict[str, object] = {}
        self.calls: list[str] = []
        self.runs: list[tuple] = []
        self.lock = threading.Lock()

    def _hook(self, key: str, subject: str = ""):
        with self.lock:
            self.calls.append(f"{key}:{subject}")
        for k in (f"{key}:{subject}", key):
            if k in self.fail:
                raise self.fail[k]
        return self.ret.get(f"{key}:{subject}", self.ret.get(key))

    def lookup(self, module: str, name: str):
        fn = getattr(self, f"{module}_{name}", None)
        if fn is None:
            raise FlowError(f"immuneclock.{module} has no {name}()")
        return fn

    # layout
    def layout_build(self, cell, out_dir=None):
        self._hook("layout.build", cell)
        gds, lef = Path(out_dir) / f"{cell}.gds", Path(out_dir) / f"{cell}.lef"
        gds.write_text(f"gds {cell}\n")
        lef.write_text(f"MACRO {cell}\nEND {cell}\n")
        return SimpleNamespace(gds=gds, lef=lef, script=None, out_dir=Path(out_dir))

    def layout_build_array(self, out_dir=None, sources=None):
        self._hook("layout.build_array", flow.ARRAY)
        p = Path(out_dir) / f"{flow.ARRAY}.gds"
        p.write_text("array\n")
        return p

    def layout_install(self, cell, lef=None):
        self._hook("layout.install", cell)
        shutil.copy(lef, self.cells_dir / cell / f"{cell}.lef")

    def extract_extract(self, gds, cell, out_dir, mode):
        self._hook("extract.extract", cell)
        p = Path(out_dir) / f"{cell}.{mode}.spice"
        p.write_text(f".subckt {cell}\n.ends\n")
        return p

    def _v(self, key, gate, subject, corner="-"):
        r = self._hook(key, subject)
        return r if r is not None else Verdict(gate, subject, True, corner, "stand-in pass")

    def drc_run(self, gds, topcell, run_dir):
        return self._v("drc.run", "drc", topcell)

    def lefcheck_check(self, cell, lef, gds):
        return self._v("lefcheck.check", "lefcheck", cell)

    def lvs_run(self, cell, net, schematic, run_dir):
        return self._v("lvs.run", "lvs", cell)

    def hardening_check(self, cell, gds):
        return self._v("hardening.check", "hardening", cell)

    def kitxor_check(self, gds, cells):
        return self._v("kitxor.check", "kitxor", ",".join(cells))

    def simulate_gate(self, corner, source, run_dir):
        r = self._hook("simulate.gate", corner)
        if r is not None:
            return r
        return [Verdict(g, s, True, corner, "stand-in pass") for g, s in flow.SIM_GATES]

    def characterize_characterize(self, corner, source, run_dir):
        self._hook("characterize.characterize", corner)
        return SimpleNamespace(corner=corner, cell=X1)

    def characterize_characterize_bias(self, corner, source, run_dir):
        self._hook("characterize.characterize_bias", corner)
        return SimpleNamespace(corner=corner, cell=BIAS)

    def liberty_write(self, ch, path):
        self._hook("liberty.write", ch.corner)
        self._hook("liberty.write", f"{ch.cell}:{ch.corner}")
        Path(path).write_text(f"library {ch.cell}__{ch.corner}\n")
        return Path(path)

    def verilog_write(self, libs, path, cell=X1):
        self._hook("verilog.write", cell)
        Path(path).write_text(f"module {cell};\nendmodule\n")
        return Path(path)

    def liberty_compare(self, committed, regenerated):
        return self._v("liberty.compare", "liberty", X1)

    def liberty_arc_resim(self, corner, committed, source, run_dir):
        return self._v("liberty.arc_resim", "arc", X1, corner)

    def liberty_bench_timing(self, corner, committed, source, run_dir):
        return self._v("liberty.bench_timing", "bench_tim", X1, corner)

    def liberty_bench_capacitance(self, corner, committed, source, run_dir):
        return self._v("liberty.bench_capacitance", "bench_cap", X1, corner)

    def liberty_bench_leakage(self, corner, committed, source, run_dir, cell):
        return self._v("liberty.bench_leakage", "bench_leak", cell, corner)

    def liberty_sta_check(self, path, run_dir, corner, cell):
        if not Path(path).is_file():
            raise FlowError(f"stand-in: no Liberty file {path}")
        return self._v("liberty.sta_check", "sta", cell, corner)

    def vcompare_gate(self, corner, source, run_dir):
        return self._v("vcompare.gate", "vcompare", X1, corner)

    def noise_gate(self, corner, source, run_dir, cell):
        with self.lock:
            self.runs.append(("noise.gate", cell, corner, Path(run_dir)))
        r = self._hook("noise.gate", f"{cell}:{corner}")
        return r if r is not None else Verdict("nm", cell, True, corner, "stand-in pass")

    def sizing_data(self):
        return {"drives": {"X1": {"itail_uA": 100}, "X4": {"itail_uA": 400}}}

    def sizing_drive_cell(self, drive):
        return {"X1": X1, "X4": X4}[drive]

    def sizing_choice_gate(self, run_dir):
        return self._v("sizing.choice_gate", "sizing", "library")

    def sizing_gate(self, drive, corner, run_dir):
        with self.lock:
            self.runs.append(("sizing.gate", drive, corner, Path(run_dir)))
        return self._v("sizing.gate", "proposal", f"{drive}:{corner}", corner)

    def table_gate(self, corner, source, run_dir):
        return self._v("table.gate", "table", X1, corner)

    def table_toggle_gate(self, corner, source, run_dir):
        return self._v("table.toggle_gate", f"toggle_{source}", X1, corner)

    def netcap_gate(self, corner, run_dir, cell):
        return self._v("netcap.gate", "netcap", cell, corner)

    def kitcell_references(self):
        return [KIT]

    def kitcell_extract(self, name):
        self._hook("kitcell.extract", name)
        return Path(spec.build_dir("extract", name)) / f"{name}.pex.spice"

    def kitcell_gate(self, name):
        return self._v("kitcell.gate", "kitref", name)

    def report_crosscheck(self, verdicts, corner):
        return self._v("report.crosscheck", "xcheck", X1, corner)


def tree_hash(d: Path) -> dict:
    return {str(p.relative_to(d)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(d.rglob("*")) if p.is_file()}


@pytest.fixture
def steps(tmp_path, monkeypatch):
    build = tmp_path / "build"
    cells = tmp_path / "cells"
    shutil.copytree(spec.CELLS, cells)
    monkeypatch.setattr(spec, "BUILD", build)
    monkeypatch.setattr(spec, "CELLS", cells)
    s = Steps(cells)
    monkeypatch.setattr(flow, "step_fn", s.lookup)
    # committed views equal to what the stand-ins write
    for c in spec.built_cells():
        (cells / c / f"{c}.lef").write_text(f"MACRO {c}\nEND {c}\n")
    for c in flow.view_cells():
        for k in CI:
            (cells / c / flow.liberty_name(c, k)).write_text(f"library {c}__{k}\n")
    return s


def signoff(tmp_path, jobs=2):
    return flow.signoff(jobs, out_dir=tmp_path / "signoff", log=lambda m: None)


def by_key(vs):
    out = {}
    for v in vs:
        assert (v.gate, v.subject, v.corner) not in out, f"two verdicts for {v.gate} {v.subject} {v.corner}"
        out[(v.gate, v.subject, v.corner)] = v
    return out


def expected_keys():
    cells = spec.built_cells()
    keys = {("rebuild", c, "-") for c in cells + [flow.ARRAY]}
    keys |= {("drc", c, "-") for c in cells + [flow.ARRAY]}
    keys.add(("kitref", KIT, "-"))
    for g in ("lefcheck", "lef", "lvs", "hardening", "kitxor"):
        keys |= {(g, c, "-") for c in cells}
    for k in CI:
        keys |= {(g, s, k) for g, s in flow.SIM_GATES}
        keys |= {(g, c, k) for g in ("liberty", "sta", "bench_leak") for c in (BIAS, X1)}
        keys |= {(g, X1, k) for g in ("arc", "bench_tim", "bench_cap", "vcompare", "table",
                                              "toggle_schematic", "netcap", "xcheck", "nm")}
        keys |= {("proposal", c, k) for c in (X1, X4)}
    keys.add(("sizing", "library", "-"))
    return keys


def test_view_cells_are_every_built_cell():
    assert flow.view_cells() == [BIAS, X1] == spec.built_cells()
    assert flow.timing_cells() == [X1]


def test_signoff_all_pass_one_verdict_per_gate_cell_corner(steps, tmp_path):
    vs = signoff(tmp_path)
    got = by_key(vs)
    assert set(got) == expected_keys()
    assert all(v.ok for v in vs), [v.line() for v in vs if not v.ok]
    assert (tmp_path / "signoff" / "verdicts.json").is_file()
    assert [v.subject for v in vs][:1] == [BIAS]          # sorted by the cells' build order


def test_failed_layout_fails_its_gates_with_the_reason(steps, tmp_path):
    steps.fail["layout.build:" + X1] = FlowError("magic exited 1 in build/layout/imc_sclbuf_x1")
    got = by_key(signoff(tmp_path))
    assert set(got) == expected_keys()
    for key in [("rebuild", X1, "-"), ("drc", X1, "-"), ("lvs", X1, "-"), ("lef", X1, "-"),
                ("drc", flow.ARRAY, "-"), ("swing", X1, CI[0]), ("bias_dc", BIAS, CI[1]),
                ("liberty", X1, CI[0])]:
        assert not got[key].ok, key
        assert "magic exited 1" in got[key].detail, (key, got[key].detail)
    for key in [("drc", BIAS, "-"), ("lvs", BIAS, "-"), ("rebuild", BIAS, "-")]:
        assert got[key].ok, key


def test_failing_gate_fails_alone(steps, tmp_path):
    steps.ret["drc.run:" + BIAS] = Verdict("drc", BIAS, False, "-", "3 errors: M1.b")
    got = by_key(signoff(tmp_path))
    bad = [k for k, v in got.items() if not v.ok]
    assert bad == [("drc", BIAS, "-")]
    assert got[("drc", BIAS, "-")].detail == "3 errors: M1.b"


@pytest.mark.parametrize("corner", CI)
def test_one_corner_failing_while_the_other_passes(steps, tmp_path, corner):
    steps.ret["vcompare.gate:" + X1] = None
    steps.fail["simulate.gate:" + corner] = FlowError("ngspice exited 1")
    got = by_key(signoff(tmp_path))
    bad = sorted(k for k, v in got.items() if not v.ok)
    assert bad == sorted((g, s, corner) for g, s in flow.SIM_GATES)


def test_failed_kit_extraction_fails_kitref_and_the_table_alone(steps, tmp_path):
    """The kit cell's extraction (section 6, equal terms) failing fails the
    kitref gate and the measured table at every corner, with its reason."""
    steps.fail["kitcell.extract:" + KIT] = FlowError("GDS missing: nokit.gds")
    got = by_key(signoff(tmp_path))
    assert set(got) == expected_keys()
    bad = sorted(k for k, v in got.items() if not v.ok)
    assert bad == sorted([("kitref", KIT, "-")] + [("table", X1, k) for k in CI])
    for k in [("kitref", KIT, "-")] + [("table", X1, k) for k in CI]:
        assert "extract-pex:sg13g2_buf_4 failed: GDS missing" in got[k].detail, got[k].detail


@pytest.mark.parametrize("key, gate", [("netcap.gate", "netcap"), ("table.toggle_gate", "toggle_schematic")])
def test_failing_speed_gate_fails_alone(steps, tmp_path, key, gate):
    """Issue 7's gates (each net's capacitance, the schematic chain's toggle
    rate): one raising fails its own verdict at every CI corner, nothing else."""
    steps.fail[f"{key}:{X1}"] = FlowError("netlist missing: x")
    got = by_key(signoff(tmp_path))
    assert set(got) == expected_keys()
    bad = sorted(k for k, v in got.items() if not v.ok)
    assert bad == sorted((gate, X1, k) for k in CI)
    assert all("netlist missing" in got[k].detail for k in bad)


def test_netcap_waits_for_the_extractions(steps, tmp_path):
    """A failed extraction fails the netcap gate with its reason; the schematic
    chain's toggle gate needs no extraction and still runs."""
    steps.fail["extract.extract:" + BIAS] = FlowError("magic exited 1")
    got = by_key(signoff(tmp_path))
    for k in CI:
        assert not got[("netcap", X1, k)].ok and "magic exited 1" in got[("netcap", X1, k)].detail
        assert got[("toggle_schematic", X1, k)].ok


def test_failing_kitref_gate_fails_alone(steps, tmp_path):
    steps.ret["kitcell.gate:" + KIT] = Verdict("kitref", KIT, False, "-", "sg13_lv_nmos: 4 fingers")
    got = by_key(signoff(tmp_path))
    assert [k for k, v in got.items() if not v.ok] == [("kitref", KIT, "-")]


def test_missing_step_module_fails_its_gates(steps, tmp_path, monkeypatch):
    real = steps.lookup

    def lookup(module, name):
        if module == "lvs":
            raise FlowError("flow step module immuneclock.lvs is missing")
        return real(module, name)
    monkeypatch.setattr(flow, "step_fn", lookup)
    got = by_key(signoff(tmp_path))
    bad = sorted(k for k, v in got.items() if not v.ok)
    assert bad == [("lvs", BIAS, "-"), ("lvs", X1, "-")]
    assert "immuneclock.lvs is missing" in got[("lvs", X1, "-")].detail


def test_step_bug_or_wrong_return_fails_its_gate(steps, tmp_path):
    steps.fail["hardening.check:" + X1] = ZeroDivisionError("division by zero")
    steps.ret["kitxor.check:" + BIAS] = "PASS"
    got = by_key(signoff(tmp_path))
    assert not got[("hardening", X1, "-")].ok
    assert "internal error ZeroDivisionError" in got[("hardening", X1, "-")].detail
    assert not got[("kitxor", BIAS, "-")].ok and "not a Verdict" in got[("kitxor", BIAS, "-")].detail
    assert sorted(k for k, v in got.items() if not v.ok) == [("hardening", X1, "-"), ("kitxor", BIAS, "-")]


@pytest.mark.parametrize("corner", CI)
def test_failing_nm_gate_fails_alone(steps, tmp_path, corner):
    """The noise-margin gate (section 7) failing at one corner fails that verdict
    alone, with its reason; it runs in build/nm/<cell>/<corner>."""
    steps.fail[f"noise.gate:{X1}:{corner}"] = FlowError("no slope-1 crossing on the high side")
    got = by_key(signoff(tmp_path))
    assert sorted(k for k, v in got.items() if not v.ok) == [("nm", X1, corner)]
    assert "no slope-1 crossing" in got[("nm", X1, corner)].detail
    runs = sorted((c, k, d) for f, c, k, d in steps.runs if f == "noise.gate")
    assert runs == sorted((X1, k, spec.BUILD / "nm" / X1 / k) for k in CI)


def test_nm_gate_waits_for_the_extractions(steps, tmp_path):
    steps.fail["extract.extract:" + BIAS] = FlowError("magic exited 1")
    got = by_key(signoff(tmp_path))
    for k in CI:
        assert not got[("nm", X1, k)].ok and "magic exited 1" in got[("nm", X1, k)].detail
    assert not any(f == "noise.gate" for f, *_ in steps.runs)


def test_nm_verdict_under_the_flows_own_key(steps, tmp_path):
    """A step's verdict that names another gate, cell or corner is filed under the
    task's own (nm, cell, corner)."""
    steps.ret[f"noise.gate:{X1}:{CI[0]}"] = Verdict("other", "imc_other", False, "-", "the finder failed")
    got = by_key(signoff(tmp_path))
    assert sorted(k for k, v in got.items() if not v.ok) == [("nm", X1, CI[0])]
    assert got[("nm", X1, CI[0])].detail == "the finder failed"


def test_corners_runs_simulation_and_nm_at_every_corner(steps, tmp_path):
    vs = flow.corners(2, out_dir=tmp_path / "corners", log=lambda m: None)
    got = by_key(vs)
    want = {(g, s, k) for k in spec.all_corners() for g, s in flow.SIM_GATES}
    want |= {("nm", c, k) for c in flow.timing_cells() for k in spec.all_corners()}
    want |= {("proposal", c, k) for c in (X1, X4) for k in spec.all_corners() if k not in CI}
    assert set(got) == want and all(v.ok for v in vs)
    runs = sorted((c, k, d) for f, c, k, d in steps.runs if f == "noise.gate")
    assert runs == sorted((X1, k, spec.BUILD / "corners" / "nm" / X1 / k) for k in spec.all_corners())
    assert (tmp_path / "corners" / "verdicts.json").is_file()


def test_corners_nm_failing_at_one_corner_fails_alone(steps, tmp_path):
    k = spec.all_corners()[2]
    steps.fail[f"noise.gate:{X1}:{k}"] = FlowError("the slope never reaches 1")
    got = by_key(flow.corners(1, out_dir=tmp_path / "corners", log=lambda m: None))
    assert sorted(key for key, v in got.items() if not v.ok) == [("nm", X1, k)]
    assert "never reaches 1" in got[("nm", X1, k)].detail


def test_nm_sorted_after_delay():
    assert flow.GATE_ORDER.index("nm") == flow.GATE_ORDER.index("delay") + 1


def test_simulation_missing_a_verdict_fails_that_key(steps, tmp_path):
    steps.ret["simulate.gate:" + CI[0]] = [Verdict(g, s, True, CI[0]) for g, s in flow.SIM_GATES
                                           if g != "delay"]
    got = by_key(signoff(tmp_path))
    assert sorted(k for k, v in got.items() if not v.ok) == [("delay", X1, CI[0])]
    assert "gave no verdict" in got[("delay", X1, CI[0])].detail


@pytest.mark.parametrize("damage", ["changed", "missing", "longer"])
def test_committed_lef_must_equal_regenerated(steps, tmp_path, damage):
    lef = steps.cells_dir / X1 / f"{X1}.lef"
    if damage == "changed":
        lef.write_text(f"MACRO {X1}\nEND imc_other\n")
    elif damage == "missing":
        lef.unlink()
    else:
        lef.write_text(lef.read_text() + "END LIBRARY\n")
    got = by_key(signoff(tmp_path))
    assert sorted(k for k, v in got.items() if not v.ok) == [("lef", X1, "-")]
    assert {"changed": "at line 2", "missing": "missing", "longer": "3 lines"}[damage] \
        in got[("lef", X1, "-")].detail


def test_missing_committed_liberty_fails_its_gates(steps, tmp_path):
    (steps.cells_dir / X1 / flow.liberty_name(X1, CI[1])).unlink()
    got = by_key(signoff(tmp_path))
    assert sorted(k for k, v in got.items() if not v.ok) == [
        ("arc", X1, CI[1]), ("bench_cap", X1, CI[1]), ("bench_leak", X1, CI[1]), ("bench_tim", X1, CI[1]),
        ("liberty", X1, CI[1]), ("sta", X1, CI[1])]


@pytest.mark.parametrize("corner", CI)
def test_missing_committed_bias_liberty_fails_its_gates_alone(steps, tmp_path, corner):
    (steps.cells_dir / BIAS / flow.liberty_name(BIAS, corner)).unlink()
    got = by_key(signoff(tmp_path))
    assert sorted(k for k, v in got.items() if not v.ok) == [
        ("bench_leak", BIAS, corner), ("liberty", BIAS, corner), ("sta", BIAS, corner)]
    assert "committed Liberty missing" in got[("liberty", BIAS, corner)].detail


@pytest.mark.parametrize("gate, key", [("sta", "liberty.sta_check"), ("bench_leak", "liberty.bench_leakage")])
def test_failing_bias_view_gate_fails_alone(steps, tmp_path, gate, key):
    steps.fail[f"{key}:{BIAS}"] = FlowError("stand-in failure")
    got = by_key(signoff(tmp_path))
    assert sorted(k for k, v in got.items() if not v.ok) == [(gate, BIAS, c) for c in sorted(CI)]
    assert "stand-in failure" in got[(gate, BIAS, CI[0])].detail


@pytest.mark.parametrize("corner", CI)
def test_failing_bias_characterization_fails_its_gates_alone(steps, tmp_path, corner):
    steps.fail[f"characterize.characterize_bias:{corner}"] = FlowError("deliberate bias failure")
    got = by_key(signoff(tmp_path))
    assert sorted(k for k, v in got.items() if not v.ok) == [("liberty", BIAS, corner), ("rebuild", BIAS, "-")]
    assert "deliberate bias failure" in got[("liberty", BIAS, corner)].detail


def test_build_installs_the_views(steps, tmp_path):
    for c in spec.built_cells():
        (steps.cells_dir / c / f"{c}.lef").unlink()
    for c in flow.view_cells():
        for k in CI:
            (steps.cells_dir / c / flow.liberty_name(c, k)).unlink()
    plan = flow.build(None, 2, log=lambda m: None)
    assert sorted(p.name for p in plan) == sorted(
        [f"{c}.lef" for c in spec.built_cells()] + [flow.liberty_name(c, k) for c in (BIAS, X1) for k in CI]
        + [f"{X1}.v", f"{BIAS}.v"])
    for dst in plan:
        assert dst.is_file() and dst.parent.parent == steps.cells_dir
        assert dst.parent.name in dst.read_text(), dst      # each cell's own view in its folder
    assert (steps.cells_dir / X1 / f"{X1}.v").read_text().startswith(f"module {X1};")
    assert (steps.cells_dir / BIAS / f"{BIAS}.v").read_text().startswith(f"module {BIAS};")


@pytest.mark.parametrize("failing", ["layout.build:" + X1, "extract.extract:" + BIAS,
                                     "liberty.write:" + CI[1], "layout.build_array:" + flow.ARRAY,
                                     "characterize.characterize_bias:" + CI[0],
                                     f"liberty.write:{BIAS}:{CI[1]}", "verilog.write:" + BIAS])
def test_build_with_a_failing_step_installs_nothing(steps, tmp_path, failing):
    before = tree_hash(steps.cells_dir)
    steps.fail[failing] = FlowError("deliberate stand-in failure")
    with pytest.raises(FlowError) as e:
        flow.build(None, 2, log=lambda m: None)
    assert "deliberate stand-in failure" in str(e.value)
    assert tree_hash(steps.cells_dir) == before
    assert not any(c.startswith("layout.install") for c in steps.calls)


def test_build_of_one_cell_extracts_what_its_views_need(steps, tmp_path):
    flow.build([X1], 1, log=lambda m: None)
    assert "extract.extract:" + BIAS in steps.calls
    assert "layout.install:" + X1 in steps.calls and "layout.install:" + BIAS not in steps.calls


def test_build_rejects_unknown_and_unbuilt_cells(steps):
    with pytest.raises(FlowError, match="unknown cell"):
        flow.build(["imc_nosuch"], 1)
    with pytest.raises(FlowError, match="not built"):
        flow.build(["imc_sclbuf_x4"], 1)


# ------------------------------------------------------------- the pool ---

@pytest.mark.parametrize("jobs", [1, 2])
def test_pool_keeps_to_its_workers_and_dependencies(jobs):
    lock = threading.Lock()
    state = {"now": 0, "most": 0}
    order = []

    def work(name):
        def fn(r):
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(0.02)
            with lock:
                state["now"] -= 1
                order.append(name)
            return name
        return fn
    tasks = [flow.Task(f"t{i}", work(f"t{i}")) for i in range(6)]
    tasks.append(flow.Task("last", work("last"), tuple(f"t{i}" for i in range(6))))
    out = flow.run_tasks(tasks, jobs)
    assert all(o.ok for o in out.values())
    assert state["most"] == jobs
    assert order[-1] == "last"


def test_pool_passes_results_and_reasons():
    def boom(r):
        raise FlowError("step broke")
    tasks = [flow.Task("a", lambda r: 41), flow.Task("b", lambda r: r["a"] + 1, ("a",)),
             flow.Task("c", boom), flow.Task("d", lambda r: 0, ("c", "b"))]
    out = flow.run_tasks(tasks, 2)
    assert out["b"].value == 42
    assert not out["c"].ok and out["c"].error == "step broke"
    assert not out["d"].ok and out["d"].error == "not run: c failed: step broke"


def test_pool_stop_on_failure_starts_nothing_more():
    ran = []

    def boom(r):
        raise FlowError("first failure")
    tasks = [flow.Task("a", boom)] + [flow.Task(f"n{i}", lambda r, i=i: ran.append(i), ("a",) if i == 0 else ())
                                      for i in range(3)]
    out = flow.run_tasks(tasks, 1, stop_on_failure=True)
    assert not out["a"].ok
    assert ran == [] and all(not out[f"n{i}"].ok for i in range(3))


def test_pool_rejects_unknown_dependency():
    with pytest.raises(FlowError, match="unknown task"):
        flow.run_tasks([flow.Task("a", lambda r: 1, ("nosuch",))], 1)


def test_jobs_between_one_and_the_cores():
    import os
    assert flow.check_jobs(None) == min(2, os.cpu_count() or 1)
    assert flow.check_jobs(1) == 1
    for bad in (0, -1, (os.cpu_count() or 1) + 1):
        with pytest.raises(FlowError):
            flow.check_jobs(bad)


# ---------------------------------------------------------- the CI time ---

CHEAP = {"minutes_now": 10.0, "cores": 2}


@pytest.mark.parametrize("minutes, ok", [(59.99, True), (60.0, True), (60.01, False), (0.0, True)])
def test_ci_time_around_its_limit(tmp_path, minutes, ok):
    assert spec.limits()["ci_minutes"] == 60
    v = flow.ci_time(1000.0, now=1000.0 + minutes * 60, out_dir=tmp_path, cost=CHEAP)
    assert v.ok is ok and v.gate == "ci_time"
    assert (tmp_path / "verdicts.json").is_file()


@pytest.mark.parametrize("estimate, ok", [(59.99, True), (60.0, True), (60.01, False)])
def test_ci_time_two_core_estimate_around_its_limit(tmp_path, estimate, ok):
    """The wall time well within the limit, the 2-core estimate at, just inside or
    just past it: the estimate alone decides."""
    v = flow.ci_time(1000.0, now=1000.0 + 5 * 60, out_dir=tmp_path,
                     cost={"minutes_now": estimate, "cores": 2})
    assert v.ok is ok and "estimated" in v.detail


@pytest.mark.parametrize("cost", [{}, {"minutes_now": "ten", "cores": 2}, {"minutes_now": -1, "cores": 2},
                                  {"minutes_now": 5.0}, None])
def test_ci_time_without_an_estimate_fails(tmp_path, cost):
    with pytest.raises(FlowError):
        flow.ci_time(1000.0, now=1060.0, out_dir=tmp_path, cost=cost)   # None: no file in tmp_path


def test_ci_time_from_the_future_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.ci_time(2000.0, now=1000.0, out_dir=tmp_path, cost=CHEAP)


def test_failing_proposal_gate_fails_alone(steps, tmp_path):
    steps.fail[f"sizing.gate:X4:{CI[1]}"] = FlowError("simulated toggle_GHz: committed 5.1, regenerated 4.9")
    got = by_key(signoff(tmp_path))
    assert set(got) == expected_keys()
    assert sorted(k for k, v in got.items() if not v.ok) == [("proposal", X4, CI[1])]
    assert "regenerated 4.9" in got[("proposal", X4, CI[1])].detail


def test_corners_runs_every_proposal_at_the_corners_outside_ci(steps, tmp_path):
    flow.corners(2, out_dir=tmp_path / "corners", log=lambda m: None)
    runs = sorted((d, k) for f, d, k, _ in steps.runs if f == "sizing.gate")
    assert runs == sorted((d, k) for d in ("X1", "X4") for k in spec.all_corners() if k not in CI)
