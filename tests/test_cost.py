"""The CI cost table (immuneclock/cost.py) and the CPU accounting it reads
(immuneclock/tools.py cpu_scope, immuneclock/flow.py run_tasks)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

from immuneclock import cost, flow, spec, tools
from immuneclock.spec import FlowError

CELLS = ["imc_bias", "imc_sclbuf_x1"]
BURN = [sys.executable, "-c", "x = 0\nfor i in range(3_000_000): x += i"]


def test_a_tool_process_counts_for_its_scope_only(tmp_path):
    with tools.cpu_scope("test-cost-a"):
        tools.run(BURN, tmp_path)
        tools.run(["bash", "-c", " ".join(f"'{w}'" for w in BURN)], tmp_path)   # a grandchild
    tools.run(BURN, tmp_path)                                                   # no scope
    a = tools.tool_cpu("test-cost-a")
    assert a > 0.1, a
    with tools.cpu_scope("test-cost-b"):
        pass
    assert tools.tool_cpu("test-cost-b") == 0.0


def test_run_tasks_records_cpu_of_each_task(tmp_path):
    def burn(_):
        tools.run(BURN, tmp_path)
        return 1
    res = flow.run_tasks([flow.Task("burn:imc_bias", burn), flow.Task("idle:imc_bias", lambda r: 2)], 2)
    assert res["burn:imc_bias"].cpu_s > 0.1
    assert res["idle:imc_bias"].cpu_s < res["burn:imc_bias"].cpu_s / 5
    rec = flow.task_cpu(res)
    assert set(rec) == {"burn:imc_bias", "idle:imc_bias"} and rec["burn:imc_bias"]["ok"] is True


@pytest.mark.parametrize("name, want", [
    ("drc:imc_bias", ("drc", "imc_bias")),
    ("table:imc_sclbuf_x1:typ_1p20V_25C", ("table", "imc_sclbuf_x1")),
    ("drc:imc_array", ("drc", cost.SHARED)),
    ("simulate:typ_1p20V_25C", ("simulate", cost.SHARED)),
])
def test_task_names_split_into_step_and_subject(name, want):
    assert cost.split(name, CELLS) == want


@pytest.mark.parametrize("name", ["drc", ":imc_bias", ""])
def test_a_task_name_not_understood_fails(name):
    with pytest.raises(FlowError):
        cost.split(name, CELLS)


def _runs():
    return {"signoff": {"layout:imc_bias": {"cpu_s": 2.0}, "drc:imc_bias": {"cpu_s": 8.0},
                        "table:imc_sclbuf_x1:typ": {"cpu_s": 100.0},
                        "table:imc_sclbuf_x1:slow": {"cpu_s": 50.0},
                        "drc:imc_array": {"cpu_s": 30.0}},
            "corners": {"simulate:typ": {"cpu_s": 10.0}}}


def test_the_table_sums_per_cell_and_step():
    t = cost.table(_runs(), CELLS)
    assert t["imc_bias"] == {"layout": 2.0, "drc": 8.0}
    assert t["imc_sclbuf_x1"] == {"table": 150.0}
    assert t[cost.SHARED] == {"drc": 30.0, "simulate (corners)": 10.0}


@pytest.mark.parametrize("bad", [None, -1.0, "3", True, float("nan")])
def test_a_task_without_its_cpu_seconds_fails(bad):
    runs = _runs()
    runs["signoff"]["drc:imc_bias"] = {"cpu_s": bad}
    with pytest.raises(FlowError):
        cost.table(runs, CELLS)


def test_the_projection_worked_by_hand_of_numbers():
    """Worked: bias 10, X1 150, shared 40 CPU-s, tests 120 CPU-s, 2 cores.
    Now: (200 / 2 + 120) / 60 = 3.667 min. 20 cells: 10 + 19 * 150 + 40 * 10 = 3260
    flow CPU-s; tests 120 * 10 = 1200 on one core; (3260 / 2 + 1200) / 60 = 47.17 min."""
    t = cost.table(_runs(), CELLS)
    p = cost.projection(t, 120.0, CELLS, ["imc_sclbuf_x1"])
    assert p["minutes_now"] == pytest.approx(220 / 60)
    assert p["minutes_projected"] == pytest.approx((3260 / 2 + 1200) / 60)


def test_the_projection_takes_the_timing_cells_mean_not_the_bias_cells():
    """Unequal cells in both orders: the timing cell's figure is the one multiplied."""
    t = {"imc_bias": {"x": 10.0}, "imc_sclbuf_x1": {"x": 100.0}}
    a = cost.projection(t, 0.0, CELLS, ["imc_sclbuf_x1"], n_cells=3, cores=1)
    t2 = {"imc_bias": {"x": 100.0}, "imc_sclbuf_x1": {"x": 10.0}}
    b = cost.projection(t2, 0.0, CELLS, ["imc_sclbuf_x1"], n_cells=3, cores=1)
    assert a["flow_cpu_s_projected"] == pytest.approx(10 + 2 * 100)
    assert b["flow_cpu_s_projected"] == pytest.approx(100 + 2 * 10)


def _write(tmp_path, runs=None, tests=None):
    files = {}
    for k, v in (runs or _runs()).items():
        files[k] = tmp_path / f"{k}.json"
        files[k].write_text(json.dumps(v))
    pt = tmp_path / "pytest_cpu.json"
    pt.write_text(json.dumps(tests if tests is not None else
                             {"total_cpu_s": 120.0, "by_file": {"tests/test_x.py": 120.0}}))
    return files, pt


def test_the_report_prints_every_cell_and_the_projection(tmp_path):
    files, pt = _write(tmp_path)
    lines, pr = cost.report(files, pt)
    text = "\n".join(lines)
    for c in spec.built_cells():
        assert f"| {c} | all steps |" in text
    assert "projection for 20 cells on 2 cores" in text and "tests/test_x.py" in text


@pytest.mark.parametrize("damage", ["no signoff record", "garbled signoff record",
                                    "no tests record", "tests record without files",
                                    "tests record without total"])
def test_a_missing_or_garbled_record_fails(tmp_path, damage):
    files, pt = _write(tmp_path)
    if damage == "no signoff record":
        files["signoff"].unlink()
    elif damage == "garbled signoff record":
        files["signoff"].write_text("{not json")
    elif damage == "no tests record":
        pt.unlink()
    elif damage == "tests record without files":
        pt.write_text(json.dumps({"total_cpu_s": 3.0, "by_file": {}}))
    else:
        pt.write_text(json.dumps({"by_file": {"tests/test_x.py": 3.0}}))
    with pytest.raises(FlowError):
        cost.report(files, pt)
