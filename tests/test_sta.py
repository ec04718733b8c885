"""The OpenSTA gate (liberty.sta_check): OpenSTA reads a committed Liberty file
and prints what it made of it (liberty.sta_report); liberty.sta_judge compares
that output with the file as this project reads it. Four comparisons: area
(STA_AREA_ABS), each pin's direction, the leakage power (STA_LEAKAGE_REL) and
each arc edge's arrival against the table interpolated here (STA_ARRIVAL_PS).

- On numbers: a genuine OpenSTA output of each committed file (one real run a
  cell) with one printed figure moved just past and just inside each limit, on
  each side; one pin or one arc edge wrong while the rest are right; the
  greatest arrival difference picked on unequal inputs in both orders; garbled,
  missing and repeated output lines.
- Real runs: a copy of a committed Liberty file with one entry moved just past
  (and just inside) each limit, read by OpenSTA, judged against the committed
  file.
- Deliberate test bugs: each comparison disabled by a patch under tests/patches/
  applied to a copy; the tests of that comparison then fail."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

import patching
from immuneclock import liberty, spec
from immuneclock.characterize import CELL as X1
from immuneclock.spec import FlowError

BIAS = "imc_bias"
CELLS = (X1, BIAS)
CORNER = spec.ci_corners()[0]
EDGES = [(a["from"], a["to"], rf) for a in spec.cell(X1)["arcs"] for rf in ("rise", "fall")]


def committed(cell: str, corner: str = CORNER) -> Path:
    return liberty.lib_path(corner, cell)


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """printed(cell) -> (OpenSTA's output on the committed file, read() of it)."""
    cache = {}

    def get(cell):
        if cell not in cache:
            lib = liberty.read(committed(cell))
            rc, out = liberty.sta_report(committed(cell), tmp_path_factory.mktemp(f"sta_{cell}"),
                                         lib["library"], cell)
            assert rc == 0, out
            cache[cell] = (out, lib)
        return cache[cell]
    return get


def judge(out, lib, cell, rc=0):
    return liberty.sta_judge(out, lib, cell, rc, CORNER, "test")


def set_line(out: str, prefix: str, value: str) -> str:
    """The output with the value of the one line starting `prefix ` replaced."""
    new, n = re.subn(rf"(?m)^{re.escape(prefix)} \S+$", f"{prefix} {value}", out)
    assert n == 1, (prefix, out)
    return new


def table_ps(lib) -> dict:
    slew, load = liberty.sta_probe(lib, X1)
    return {(f, t, rf): liberty.interp(liberty.arc(lib, t, X1, f)[f"cell_{rf}"], slew, load)
            for f, t, rf in EDGES}


def ulp32(x: float) -> float:
    """The step of a single-precision number near x (OpenSTA's storage)."""
    return 2.0 ** (math.floor(math.log2(abs(x))) - 23)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_output_passes(printed, cell):
    out, lib = printed(cell)
    v = judge(out, lib, cell)
    assert v.ok, v.detail
    assert v.figures["area"]["sta"] == pytest.approx(lib["cells"][cell]["area"], abs=liberty.STA_AREA_ABS)


# ------------------------------------------------------------------ area ---

SIDES = [(s, f, f < 1) for s in (+1, -1) for f in (1.01, 0.99)]
SIDE_IDS = [f"{'up' if s > 0 else 'down'}-{'inside' if ok else 'past'}" for s, f, ok in SIDES]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("sign,factor,passes", SIDES, ids=SIDE_IDS)
def test_area_at_limit(printed, cell, sign, factor, passes):
    """OpenSTA's area 1 % past (fails) and 1 % inside (passes) STA_AREA_ABS of
    the file's, above and below."""
    out, lib = printed(cell)
    area = lib["cells"][cell]["area"]
    got = area + sign * factor * liberty.STA_AREA_ABS
    assert (liberty.sta_area(got, area) is None) == passes
    v = judge(set_line(out, "IMC_AREA", repr(got)), lib, cell)
    assert v.ok == passes, v.detail
    if not passes:
        assert "area: OpenSTA" in v.detail, v.detail


# --------------------------------------------------------------- leakage ---

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("sign,factor,passes", SIDES, ids=SIDE_IDS)
def test_leakage_at_limit(printed, cell, sign, factor, passes):
    """OpenSTA's leakage power 1 % past and 1 % inside STA_LEAKAGE_REL of the
    file's cell_leakage_power, above and below."""
    out, lib = printed(cell)
    nw = lib["cells"][cell]["leakage_power"]
    got = nw * 1e-9 * (1 + sign * factor * liberty.STA_LEAKAGE_REL)
    assert (liberty.sta_leakage(got, nw) is None) == passes
    v = judge(set_line(out, "IMC_LEAKAGE", repr(got)), lib, cell)
    assert v.ok == passes, v.detail
    if not passes:
        assert "leakage: OpenSTA" in v.detail, v.detail


def test_leakage_not_positive_fails():
    assert liberty.sta_leakage(0.0, 0.0) is not None
    assert liberty.sta_leakage(-1e-9, -1.0) is not None


# ------------------------------------------------------------ directions ---

PINS = [(c, q["name"]) for c in CELLS for q in spec.cell(c)["ports"] if q.get("use", "signal") == "signal"]


@pytest.mark.parametrize("cell,pin", PINS, ids=[f"{c}-{p}" for c, p in PINS])
def test_one_pin_direction_wrong(printed, cell, pin):
    """One pin's direction printed otherwise, every other pin right: fails,
    naming that pin."""
    out, lib = printed(cell)
    want = lib["cells"][cell]["pins"][pin]["direction"]
    other = "output" if want == "input" else "input"
    v = judge(set_line(out, f"IMC_DIR {pin}", other), lib, cell)
    assert not v.ok
    assert f"pin {pin}: OpenSTA direction {other}, file {want}" in v.detail, v.detail
    assert v.detail.count("OpenSTA direction") == 1, v.detail


def test_directions_pure():
    pins = ["a", "b"]
    assert liberty.sta_directions({"a": "input", "b": "output"}, {"a": "input", "b": "output"}, pins) == []
    assert liberty.sta_directions({"a": "input", "b": "input"}, {"a": "input", "b": "output"}, pins) \
        == ["pin b: OpenSTA direction input, file output"]
    assert liberty.sta_directions({"a": "input"}, {"a": "input", "b": "output"}, pins) \
        == ["pin b: OpenSTA direction None, file output"]
    assert liberty.sta_directions({"a": "input", "b": "output"}, {"a": "input", "b": None}, pins) \
        == ["pin b of the spec data is not in the file"]


# -------------------------------------------------------------- arrivals ---

def with_arrivals(out: str, vals: dict) -> str:
    for (f, t, rf), x in vals.items():
        out = set_line(out, f"IMC_ARRIVAL {f} {t} {rf}", f"{x:.6f}")
    return out


@pytest.mark.parametrize("edge", EDGES, ids=["-".join(e) for e in EDGES])
@pytest.mark.parametrize("sign,factor,passes", SIDES, ids=SIDE_IDS)
def test_one_arrival_at_limit(printed, edge, sign, factor, passes):
    """One arc edge's arrival 1 % past (fails) or 1 % inside (passes)
    STA_ARRIVAL_PS of the table, late and early; the other edges as OpenSTA
    printed them."""
    out, lib = printed(X1)
    want = table_ps(lib)
    v = judge(with_arrivals(out, {edge: want[edge] + sign * factor * liberty.STA_ARRIVAL_PS}), lib, X1)
    assert v.ok == passes, v.detail
    if not passes:
        assert f"at {edge[0]} -> {edge[1]} {edge[2]}" in v.detail, v.detail


@pytest.mark.parametrize("order", [0, 1])
def test_arrival_worst_is_the_greatest(printed, order):
    """Two edges off the table by unequal amounts, in both orders: the verdict
    judges and names the greater. Failing: 2 x the limit and 0.5 x; passing: 0.8 x
    and 0.3 x (the reported greatest is 0.8 x)."""
    out, lib = printed(X1)
    want = table_ps(lib)
    a, b = EDGES[0], EDGES[3]
    lim = liberty.STA_ARRIVAL_PS
    for big, small, passes in ((2.0, 0.5, False), (0.8, 0.3, True)):
        da, db = (big, small) if order == 0 else (small, big)
        worst_edge = a if order == 0 else b
        v = judge(with_arrivals(out, {a: want[a] + da * lim, b: want[b] - db * lim}), lib, X1)
        assert v.ok == passes, v.detail
        assert f"greatest difference {big * lim:.4f} ps at {worst_edge[0]} -> {worst_edge[1]} " \
               f"{worst_edge[2]}" in v.detail, v.detail
        fails, worst = liberty.sta_arrivals({a: want[a] + da * lim, b: want[b] - db * lim},
                                            {a: want[a], b: want[b]})
        assert worst[1] == worst_edge and worst[0] == pytest.approx(big * lim, abs=1e-9)
        assert bool(fails) != passes


def test_arrival_missing_edge_fails():
    fails, _ = liberty.sta_arrivals({("inp", "outp", "rise"): 1.0},
                                    {("inp", "outp", "rise"): 1.0, ("inp", "outp", "fall"): 1.0})
    assert fails == ["OpenSTA printed no arrival for inp -> outp fall"]


# ------------------------------------------------------- garbled output ---

def _drop(prefix):
    return lambda o: "\n".join(ln for ln in o.splitlines() if not ln.startswith(prefix)) + "\n"


def _dup(prefix):
    def f(o):
        ln = next(ln for ln in o.splitlines() if ln.startswith(prefix))
        return o + ln + "\n"
    return f


def _value(prefix, v):
    return lambda o: set_line(o, prefix, v)


GARBLE = {
    "empty": lambda o: "",
    "blank": lambda o: "\n  \n",
    "truncated_half": lambda o: o[:len(o) // 2],
    "no_cells": _drop("IMC_CELLS"),
    "zero_cells": _value("IMC_CELLS", "0"),
    "no_area": _drop("IMC_AREA"),
    "area_nan": _value("IMC_AREA", "nan"),
    "area_dash": _value("IMC_AREA", "-"),
    "area_two_points": _value("IMC_AREA", "9.1.2"),
    "area_twice": _dup("IMC_AREA"),
    "no_leakage": _drop("IMC_LEAKAGE"),
    "leakage_inf": _value("IMC_LEAKAGE", "inf"),
    "leakage_e": _value("IMC_LEAKAGE", "e"),
    "leakage_twice": _dup("IMC_LEAKAGE"),
    "no_directions": _drop("IMC_DIR"),
    "direction_twice": _dup("IMC_DIR"),
    "direction_unknown_pin": lambda o: o + "IMC_DIR nopin input\n",
    "no_arrivals": _drop("IMC_ARRIVAL"),
    "one_arrival_missing": _drop("IMC_ARRIVAL inp outn fall"),
    "arrival_twice": _dup("IMC_ARRIVAL inp outp rise"),
    "arrival_garbled": _value("IMC_ARRIVAL inp outp rise", "29.1x"),
    "arrival_no_value": lambda o: re.sub(r"(?m)^(IMC_ARRIVAL inp outp rise) \S+$", r"\1", o),
    "arrival_unknown_edge": lambda o: o + "IMC_ARRIVAL inp outp up 29.0\n",
    "unknown_line": lambda o: o + "IMC_SOMETHING 1\n",
    "imc_error": lambda o: o + "IMC_ERROR no path\n",
    "warning": lambda o: o + "Warning: lib.lib line 3, unknown attribute.\n",
    "error": lambda o: "Error: lib.lib line 3, syntax error.\n" + o,
}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("kind", sorted(GARBLE))
def test_garbled_output_fails(printed, cell, kind):
    out, lib = printed(cell)
    if cell == BIAS and "arrival" in kind:
        bad = out + "IMC_ARRIVAL inp outp rise 29.0\n"   # a cell without arcs: any arrival line
    else:
        bad = GARBLE[kind](out)
    assert bad != out
    v = judge(bad, lib, cell)
    assert not v.ok, (kind, v.detail)


@pytest.mark.parametrize("cell", CELLS)
def test_exit_code_or_missing_cell_fails(printed, cell):
    out, lib = printed(cell)
    assert not judge(out, lib, cell, rc=1).ok
    other = X1 if cell == BIAS else BIAS
    assert not judge(out, lib, other).ok
    assert not judge(None, lib, cell).ok


# ------------------------------------------------------------- real runs ---

def _sub_one(text: str, pat: str, fn) -> str:
    new, n = re.subn(pat, fn, text, flags=re.M)
    assert n == 1, pat
    return new


def move_area(text: str, cell: str, delta: float) -> str:
    return _sub_one(text, r"^(\s*area\s*:\s*)([0-9.]+)(\s*;)",
                    lambda m: f"{m.group(1)}{float(m.group(2)) + delta!r}{m.group(3)}")


def scale_leakage(text: str, cell: str, k: float) -> str:
    return _sub_one(text, r"^(\s*cell_leakage_power\s*:\s*)([0-9.]+)(\s*;)",
                    lambda m: f"{m.group(1)}{float(m.group(2)) * k!r}{m.group(3)}")


def set_direction(text: str, pin: str, new: str) -> str:
    return _sub_one(text, rf"(^\s*pin \({re.escape(pin)}\) \{{\s*\n\s*direction\s*:\s*)(\w+)",
                    lambda m: m.group(1) + new)


def shift_table(text: str, pin: str, kind: str, delta: float) -> str:
    """Every value of the `kind` table (cell_rise, cell_fall) of `pin` moved by delta ps."""
    i = text.index(f"pin ({pin}) {{")
    j = text.index(f"{kind} (", i)
    a = text.index("values (", j)
    b = text.index(") ;", a)
    vals = re.sub(r"-?[0-9]+\.[0-9]+", lambda m: f"{float(m.group(0)) + delta:.6f}", text[a:b])
    return text[:a] + vals + text[b:]


def real_run(tmp_path, cell, text, name):
    """OpenSTA on a changed copy, judged against the committed file."""
    p = tmp_path / f"{cell}__{CORNER}.lib"
    p.write_text(text)
    lib = liberty.read(committed(cell))
    probe = liberty.sta_probe(lib, cell) if spec.cell(cell).get("arcs") else None
    rc, out = liberty.sta_report(p, tmp_path / name, lib["library"], cell, probe)
    return liberty.sta_judge(out, lib, cell, rc, CORNER, p.name, probe)


# The moved entries sit 10 % past or inside the limit: OpenSTA stores area and
# leakage in single precision and prints the area to 1e-6 um^2; each test checks
# that half a single-precision step (plus the print's half step) is under that
# 10 % margin.
REAL_SIDES = [(s, f, f < 1) for s in (+1, -1) for f in (1.1, 0.9)]
REAL_IDS = [f"{'up' if s > 0 else 'down'}-{'inside' if ok else 'past'}" for s, f, ok in REAL_SIDES]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("sign,factor,passes", REAL_SIDES, ids=REAL_IDS)
def test_real_area_moved(tmp_path, cell, sign, factor, passes):
    text = committed(cell).read_text()
    area = liberty.read(committed(cell))["cells"][cell]["area"]
    assert 0.5 * ulp32(area) + 0.5e-6 < 0.1 * liberty.STA_AREA_ABS
    v = real_run(tmp_path, cell, move_area(text, cell, sign * factor * liberty.STA_AREA_ABS), "sta")
    assert v.ok == passes, v.detail
    if not passes:
        assert "area: OpenSTA" in v.detail, v.detail


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("sign,factor,passes", REAL_SIDES, ids=REAL_IDS)
def test_real_leakage_moved(tmp_path, cell, sign, factor, passes):
    text = committed(cell).read_text()
    nw = liberty.read(committed(cell))["cells"][cell]["leakage_power"]
    assert 0.5 * ulp32(nw * 1e-9) / (nw * 1e-9) < 0.1 * liberty.STA_LEAKAGE_REL
    v = real_run(tmp_path, cell, scale_leakage(text, cell, 1 + sign * factor * liberty.STA_LEAKAGE_REL), "sta")
    assert v.ok == passes, v.detail
    if not passes:
        assert "leakage: OpenSTA" in v.detail, v.detail


@pytest.mark.parametrize("edge", EDGES, ids=["-".join(e) for e in EDGES])
@pytest.mark.parametrize("sign,factor,passes", [(s, f, f < 1) for s in (+1, -1) for f in (1.02, 0.98)],
                         ids=[f"{'late' if s > 0 else 'early'}-{'inside' if f < 1 else 'past'}"
                              for s in (+1, -1) for f in (1.02, 0.98)])
def test_real_arrival_moved(tmp_path, edge, sign, factor, passes):
    """One table (one arc edge) moved 2 % past or inside STA_ARRIVAL_PS: OpenSTA
    prints arrivals to 0.0001 ps, well under the 0.0002 ps margin."""
    text = shift_table(committed(X1).read_text(), edge[1], f"cell_{edge[2]}",
                       sign * factor * liberty.STA_ARRIVAL_PS)
    v = real_run(tmp_path, X1, text, "sta")
    assert v.ok == passes, v.detail
    if not passes:
        assert f"at {edge[0]} -> {edge[1]} {edge[2]}" in v.detail, v.detail


@pytest.mark.parametrize("cell,pin", PINS, ids=[f"{c}-{p}" for c, p in PINS])
def test_real_direction_changed(tmp_path, cell, pin):
    """One pin's direction changed in a copy: fails, on the direction of a pin
    without timing, on OpenSTA's warning for a pin of an arc."""
    text = committed(cell).read_text()
    want = liberty.read(committed(cell))["cells"][cell]["pins"][pin]["direction"]
    other = "output" if want == "input" else "input"
    v = real_run(tmp_path, cell, set_direction(text, pin, other), "sta")
    assert not v.ok
    timed = {x for a in spec.cell(cell).get("arcs") or [] for x in (a["from"], a["to"])}
    if pin in timed:
        # OpenSTA itself warns about the arc's timing group on a pin of the other
        # direction, and finds no path
        assert "OpenSTA exit 1: Warning" in v.detail and "timing" in v.detail, v.detail
    else:
        assert f"pin {pin}: OpenSTA direction {other}, file {want}" in v.detail, v.detail


# ------------------------------------------------------ deliberate bugs ---

OFF_PATCHES = {
    "area": ("liberty_sta_area_off.patch", "area_at_limit or real_area"),
    "direction": ("liberty_sta_direction_off.patch",
                  "one_pin_direction_wrong or directions_pure or real_direction"),
    "leakage": ("liberty_sta_leakage_off.patch", "leakage_at_limit or leakage_not_positive or real_leakage"),
    "arrival": ("liberty_sta_arrival_off.patch", "one_arrival_at_limit or arrival_worst or real_arrival"),
    "arrival_least": ("liberty_sta_arrival_least.patch", "arrival_worst"),
}


@pytest.mark.parametrize("what", sorted(OFF_PATCHES))
def test_comparison_disabled_is_caught(tmp_path, what):
    """Each comparison disabled in a copy of the code (and the least arrival
    difference picked for the greatest): its tests fail there."""
    patch, select = OFF_PATCHES[what]
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_sta.py"], select)
    assert rc == 1 and "failed" in tail, tail + "\n" + out[-2000:]


# ------------------------------------------- the probe transition and load ---

def _probe_lib(ranges: list[tuple[tuple[float, float], tuple[float, float]]]) -> dict:
    tables = {f"t{i}": {"index_1": [a1, (a1 + b1) / 2, b1], "index_2": [a2, (a2 + b2) / 2, b2],
                        "values": [[1.0] * 3] * 3}
              for i, ((a1, b1), (a2, b2)) in enumerate(ranges)}
    return {"library": "probe", "cells": {X1: {"pins": {"outp": {"timing": {"inp": tables}}}}}}


@pytest.mark.parametrize("order", [0, 1])
def test_probe_is_inside_every_table_both_orders(order):
    """Two tables of unequal ranges, in both orders: the probe is the middle of
    their common range (the greatest low end, the least high end); taking the
    least low end or the greatest high end puts it outside one table."""
    ranges = [((10.0, 100.0), (0.0, 20.0)), ((50.0, 300.0), (5.0, 40.0))]
    lib = _probe_lib(ranges if order == 0 else ranges[::-1])
    slew, load = liberty.sta_probe(lib, X1)
    assert slew == pytest.approx(75.0) and load == pytest.approx(12.5)
    for t in lib["cells"][X1]["pins"]["outp"]["timing"]["inp"].values():
        liberty.interp(t, slew, load)


def test_probe_of_tables_sharing_no_range_fails():
    lib = _probe_lib([((10.0, 40.0), (0.0, 20.0)), ((50.0, 300.0), (0.0, 20.0))])
    with pytest.raises(FlowError, match="share no"):
        liberty.sta_probe(lib, X1)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_committed_probe_lies_inside_every_table(corner):
    lib = liberty.read(spec.CELLS / X1 / f"{X1}__{corner}.lib")
    slew, load = liberty.sta_probe(lib, X1)
    for pin in ("outp", "outn"):
        for kind, t in liberty.arc(lib, pin, X1, "inp").items():
            if isinstance(t, dict) and "index_1" in t:
                liberty.interp(t, slew, load)
