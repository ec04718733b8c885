"""The views step: characterization, Liberty writer and reader, OpenSTA load,
the Verilog model, the Liberty consistency and arc re-simulation gates and the
independent benches (immuneclock library specification, sections 6 and 8).

Real runs (schematic netlists, CI corners) come from tests/conftest_views.py."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

import patching
from immuneclock import characterize, liberty, simulate, spec, spice, tools, verilog, views_check
from immuneclock.spec import FlowError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
PATCHES = REPO / "tests" / "patches"
CI = spec.ci_corners()
CELL = characterize.CELL
LIM = spec.limits()


# ----------------------------------------------------------- text editing ---

def _group_span(text: str, start: int) -> tuple[int, int]:
    """[start of the '{', index after the matching '}'] of the group opened after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return i, j + 1
    raise AssertionError("unbalanced braces")


def pin_span(text: str, pin: str) -> tuple[int, int]:
    m = re.search(rf"\bpin \({pin}\)", text)
    assert m, pin
    return _group_span(text, m.start())


def table_span(text: str, pin: str, kind: str) -> tuple[int, int]:
    a, b = pin_span(text, pin)
    m = re.search(rf"\b{kind} \(", text[a:b])
    assert m, (pin, kind)
    return _group_span(text, a + m.start())


def get_values(text: str, pin: str, kind: str) -> list[list[float]]:
    a, b = table_span(text, pin, kind)
    block = text[a:b]
    rows = re.findall(r'"([^"]*)"', block[block.index("values"):])
    return [[float(x) for x in r.split(",")] for r in rows]


def set_values(text: str, pin: str, kind: str, fn) -> str:
    a, b = table_span(text, pin, kind)
    block = text[a:b]
    k = block.index("values")
    head, tail = block[:k], block[k:]
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', tail)]
    it = iter(range(len(rows)))

    def repl(m):
        i = next(it)
        return '"' + ", ".join(f"{fn(i, j, v):.3f}" for j, v in enumerate(rows[i])) + '"'
    return text[:a] + head + re.sub(r'"([^"]*)"', repl, tail) + text[b:]


def swap_tables(text: str, pin: str, k1: str, k2: str) -> str:
    v1, v2 = get_values(text, pin, k1), get_values(text, pin, k2)
    text = set_values(text, pin, k1, lambda i, j, v: v2[i][j])
    return set_values(text, pin, k2, lambda i, j, v: v1[i][j])


def set_pin_attr(text: str, pin: str, attr: str, fn) -> str:
    a, b = pin_span(text, pin)
    block = text[a:b]
    m = re.search(rf"(\n\s*{attr} : )([-0-9.eE+]+)( ;)", block)
    assert m, (pin, attr)
    new = block[:m.start(2)] + f"{fn(float(m.group(2))):.4f}" + block[m.end(2):]
    return text[:a] + new + text[b:]


def swap_senses(text: str) -> str:
    return (text.replace("timing_sense : positive_unate", "timing_sense : IMC_TMP")
                .replace("timing_sense : negative_unate", "timing_sense : positive_unate")
                .replace("timing_sense : IMC_TMP", "timing_sense : negative_unate"))


def write_copy(tmp_path: Path, text: str, name: str = "copy.lib") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


# ------------------------------------------------------ characterization ---

@pytest.mark.parametrize("corner", CI)
def test_characterization_complete(views_char, corner):
    ch = views_char(corner)
    assert ch.slews_ps == list(characterize.SLEWS_PS) and ch.loads_ff == list(characterize.LOADS_FF)
    for pin, _ in characterize.ARCS:
        for kind in characterize.KINDS:
            t = ch.tables[pin][kind]
            assert len(t) == 3 and all(len(r) == 3 and all(v > 0 for v in r) for r in t)
            # more load never makes an edge faster
            assert all(r[0] < r[1] < r[2] for r in t), (pin, kind, t)
    # the pair's crossing is one event: outn's cell_rise is outp's cell_fall
    assert ch.tables["outn"]["cell_rise"] == ch.tables["outp"]["cell_fall"]
    assert ch.tables["outn"]["cell_fall"] == ch.tables["outp"]["cell_rise"]
    sw = ch.vhi - ch.vlo
    assert 0.25 <= sw <= 0.45, sw
    for pin in ("inp", "inn", "vbn"):
        assert set(ch.caps[pin]) == {"rise", "fall"}
    # the static current in both settled states, inside the stated tail window
    lo, hi = spec.cell(CELL)["stated"][corner]["itail"]
    assert set(ch.static_ua) == {"high", "low"} and all(lo <= v <= hi for v in ch.static_ua.values())


def test_characterization_crash_fails(tmp_path):
    with pytest.raises(FlowError, match="ngspice exited"):
        characterize.characterize(CI[0], "schematic", tmp_path,
                                  override={CELL: CASES / "views_x1_crash.spice"})


def test_characterization_missing_measurement_fails(tmp_path):
    """Outputs that never switch: the table deck's edge measurements find no crossing."""
    nets = characterize.netlists("schematic", CI[0], {CELL: CASES / "views_x1_stuck.spice"})
    deck, names = characterize.table_deck(CI[0], nets, 1.2, 0.87)
    with pytest.raises(FlowError, match="measurement missing or failed|reported an error"):
        spice.run_deck(deck, tmp_path, "tables", names)
    log = (tmp_path / "tables.log").read_text()
    assert re.search(r"(?im)^.*\bdr_00\b.*(failed|out of interval)|measure\s+dr_00", log), log[-1500:]


def test_characterization_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="netlist missing"):
        characterize.characterize(CI[0], "schematic", tmp_path, override={CELL: tmp_path / "none.spice"})


# ------------------------------------------------------------ Liberty file ---

@pytest.mark.parametrize("corner", CI)
def test_liberty_loads_in_opensta(views_lib, corner, tmp_path):
    v = liberty.sta_check(views_lib(corner), tmp_path, corner)
    assert v.ok, v.detail
    assert set(v.figures) == {"outp_rise", "outp_fall", "outn_rise", "outn_fall", "area", "leakage_W"}


@pytest.mark.parametrize("corner", CI)
def test_committed_liberty_loads_in_opensta(corner, tmp_path):
    v = liberty.sta_check(liberty.lib_path(corner), tmp_path, corner)
    assert v.ok, v.detail


@pytest.mark.parametrize("case", ["views_empty.lib", "views_garbled.lib"])
def test_opensta_check_fails_on_damaged_file(case, tmp_path):
    v = liberty.sta_check(CASES / case, tmp_path, CI[0])
    assert not v.ok


def test_opensta_check_reads_sta_verdict(views_lib, tmp_path):
    """A file the reader takes but OpenSTA refuses (an unknown unit) fails on
    OpenSTA's own report."""
    text = views_lib(CI[0]).read_text().replace('voltage_unit : "1V"', 'voltage_unit : "1Q"')
    v = liberty.sta_check(write_copy(tmp_path, text), tmp_path / "sta", CI[0])
    assert not v.ok and "OpenSTA" in v.detail, v.detail


def test_opensta_missing_fails(views_lib, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    v = liberty.sta_check(views_lib(CI[0]), tmp_path / "sta", CI[0])
    assert not v.ok and "sta" in v.detail


@pytest.mark.parametrize("corner", CI)
def test_liberty_entries(views_lib, views_char, views_lef, corner):
    lib = liberty.read(views_lib(corner))
    c = spec.corner(corner)
    assert lib["library"] == f"{CELL}__{corner}" == views_lib(corner).stem
    assert lib["units"]["time"] == "1ps" and lib["units"]["capacitance"] == "1ff"
    assert lib["attrs"]["nom_voltage"] == pytest.approx(c["vdd"])
    assert lib["attrs"]["nom_temperature"] == pytest.approx(c["temp"])
    assert lib["voltage_map"] == {"VDD": pytest.approx(c["vdd"]), "VSS": 0.0}
    cell = lib["cells"][CELL]
    assert cell["pg_pins"] == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert cell["area"] == pytest.approx(liberty.lef_area(CELL, views_lef), abs=1e-4)
    assert {p: d["direction"] for p, d in cell["pins"].items()} == {
        "inp": "input", "inn": "input", "vbn": "input", "outp": "output", "outn": "output"}
    ch = views_char(corner)
    for pin, sense in characterize.ARCS:
        arc = liberty.arc(lib, pin)
        assert arc["timing_sense"] == sense and list(cell["pins"][pin]["timing"]) == ["inp"]
        for kind in characterize.KINDS:
            t = arc[kind]
            assert t["index_1"] == list(characterize.SLEWS_PS)
            assert t["index_2"] == list(characterize.LOADS_FF)
            for i in range(3):
                for j in range(3):
                    assert t["values"][i][j] == pytest.approx(ch.tables[pin][kind][i][j], abs=6e-4)
    for pin in ("inp", "inn", "vbn"):
        p = cell["pins"][pin]
        assert p["rise_capacitance"] == pytest.approx(ch.caps[pin]["rise"], abs=6e-5)
        assert p["fall_capacitance"] == pytest.approx(ch.caps[pin]["fall"], abs=6e-5)
    assert cell["leakage_power"] == pytest.approx(
        c["vdd"] * max(ch.static_ua.values()) * 1e3, abs=0.006)


@pytest.mark.parametrize("case", ["views_empty.lib", "views_garbled.lib"])
def test_read_damaged_fails(case):
    with pytest.raises(FlowError):
        liberty.read(CASES / case)


@pytest.mark.parametrize("damage", ["truncated", "short_row", "letter", "no_values", "missing"])
def test_read_incomplete_fails(views_lib, tmp_path, damage):
    text = views_lib(CI[0]).read_text()
    if damage == "truncated":
        text = text[: len(text) * 2 // 3]
    elif damage == "short_row":
        a, b = table_span(text, "outp", "cell_fall")
        block = text[a:b]
        k = block.index("values")
        tail = re.sub(r'"([-0-9.]+), ([-0-9.]+), ([-0-9.]+)"', r'"\1, \2"', block[k:], count=1)
        text = text[:a] + block[:k] + tail + text[b:]
    elif damage == "letter":
        text = text.replace("capacitance : ", "capacitance : x", 1)
    elif damage == "no_values":
        a, b = table_span(text, "outp", "cell_rise")
        block = text[a:b]
        text = text[:a] + block[:block.index("values")] + "}" + text[b:]
    elif damage == "missing":
        (tmp_path / "gone.lib").unlink(missing_ok=True)
        with pytest.raises(FlowError):
            liberty.read(tmp_path / "gone.lib")
        return
    with pytest.raises(FlowError):
        liberty.read(write_copy(tmp_path, text))


def test_lef_area(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text(f"VERSION 5.7 ;\nMACRO {CELL}\n  CLASS BLOCK ;\n  SIZE 9.120 BY 10.080 ;\nEND {CELL}\nEND LIBRARY\n")
    assert liberty.lef_area(CELL, lef) == pytest.approx(9.12 * 10.08)
    lef.write_text(f"VERSION 5.7 ;\nMACRO {CELL}\n  CLASS BLOCK ;\nEND {CELL}\n")
    with pytest.raises(FlowError, match="no SIZE"):
        liberty.lef_area(CELL, lef)
    with pytest.raises(FlowError, match="LEF missing"):
        liberty.lef_area(CELL, tmp_path / "none.lef")


def test_writer_needs_lef(views_char, tmp_path):
    with pytest.raises(FlowError, match="LEF missing"):
        liberty.write(views_char(CI[0]), tmp_path / "x.lib", lef=tmp_path / "none.lef")


# -------------------------------------------------- min and max (writer) ---

@pytest.mark.parametrize("order", ["rise_greater", "fall_greater"])
def test_pin_capacitance_is_greater(order):
    a, b = (7.5, 6.0) if order == "rise_greater" else (6.0, 7.5)
    assert liberty.pin_capacitance(a, b) == 7.5


@pytest.mark.parametrize("order", ["rise_greater", "fall_greater"])
def test_writer_pin_capacitance_is_greater(views_char, views_lef, tmp_path, order):
    ch = characterize.Characterization(**json.loads(json.dumps(views_char(CI[0]).to_json())))
    r, f = (7.5, 6.0) if order == "rise_greater" else (6.0, 7.5)
    for pin in ("inp", "inn", "vbn"):
        ch.caps[pin] = {"rise": r, "fall": f}
    lib = liberty.read(liberty.write(ch, tmp_path / "x.lib", lef=views_lef))
    for pin in ("inp", "inn", "vbn"):
        p = lib["cells"][CELL]["pins"][pin]
        assert (p["capacitance"], p["rise_capacitance"], p["fall_capacitance"]) == (7.5, r, f)


@pytest.mark.parametrize("order", ["high_greater", "low_greater"])
def test_static_current_is_greater(order):
    a, b = (97.5, 96.0) if order == "high_greater" else (96.0, 97.5)
    assert characterize.static_current(a, b) == 97.5


@pytest.mark.parametrize("order", ["high_greater", "low_greater"])
def test_writer_static_power_is_the_greater_state(views_char, views_lef, tmp_path, order):
    ch = characterize.Characterization(**json.loads(json.dumps(views_char(CI[0]).to_json())))
    ch.static_ua = {"high": 97.5, "low": 96.0} if order == "high_greater" else {"high": 96.0, "low": 97.5}
    lib = liberty.read(liberty.write(ch, tmp_path / "x.lib", lef=views_lef))
    assert lib["cells"][CELL]["leakage_power"] == pytest.approx(ch.vdd * 97.5 * 1e3, abs=0.006)


@pytest.mark.parametrize("static", [{}, {"high": 97.0}, {"high": 97.0, "low": 0.0}])
def test_writer_needs_both_static_currents(views_char, views_lef, tmp_path, static):
    ch = characterize.Characterization(**json.loads(json.dumps(views_char(CI[0]).to_json())))
    ch.static_ua = static
    with pytest.raises(FlowError, match="static currents"):
        liberty.write(ch, tmp_path / "x.lib", lef=views_lef)


def test_patched_static_current_min_caught(tmp_path):
    """tests/patches/characterize_static_current_min.patch (the lesser of the two
    states' currents written) makes the greater-current tests fail on a copy."""
    rc, tail, out = patching.run_patched(tmp_path, "characterize_static_current_min.patch",
                                         ["test_views.py"], "test_static_current_is_greater",
                                         extra=("cases",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


def test_patched_pin_capacitance_min_caught(tmp_path):
    """tests/patches/liberty_pin_capacitance_min.patch (the writer takes the lesser
    of rise and fall) makes the greater-capacitance tests fail on a copy."""
    rc, tail, out = patching.run_patched(tmp_path, "liberty_pin_capacitance_min.patch",
                                         ["test_views.py"], "test_pin_capacitance_is_greater",
                                         extra=("cases",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


@pytest.mark.parametrize("which", ["rel", "abs"])
def test_figure_tolerance_is_larger(which):
    key = "/library(x)/cell(x)/pin(outp)/timing()/cell_rise(t)/values[0][0]"
    if which == "rel":      # 1 % of 200 ps = 2 ps > 0.5 ps
        assert views_check.figure_tolerance(key, 200.0, LIM) == pytest.approx(2.0)
    else:                   # 1 % of 20 ps = 0.2 ps < 0.5 ps
        assert views_check.figure_tolerance(key, 20.0, LIM) == pytest.approx(0.5)
    assert views_check.figure_tolerance("/library(x)/cell(x)/pin(inp)/capacitance", 20.0, LIM) == pytest.approx(0.2)


def test_patched_figure_tolerance_min_caught(tmp_path):
    rc, tail, out = patching.run_patched(tmp_path, "views_check_tolerance_min.patch",
                                         ["test_views.py"], "test_figure_tolerance_is_larger",
                                         extra=("cases",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


# ---------------------------------------------------- consistency gate ---

@pytest.mark.parametrize("corner", CI)
def test_compare_equal_passes(views_lib, corner):
    v = views_check.compare(views_lib(corner), views_lib(corner))
    assert v.ok, v.detail


def _largest_time_figure(text: str) -> tuple[str, int, int, float]:
    best = None
    for pin, _ in characterize.ARCS:
        for kind in characterize.KINDS:
            for i, row in enumerate(get_values(text, pin, kind)):
                for j, v in enumerate(row):
                    if best is None or v > best[3]:
                        best = (f"{pin}/{kind}", i, j, v)
    return best


@pytest.mark.parametrize("off", [0.015, -0.015, 0.009, -0.009])
def test_compare_capacitance_one_percent(views_lib, tmp_path, off):
    reg = views_lib(CI[0])
    text = set_pin_attr(reg.read_text(), "inp", "capacitance", lambda v: v * (1 + off))
    v = views_check.compare(write_copy(tmp_path, text), reg)
    assert v.ok == (abs(off) < 0.01), v.detail


@pytest.mark.parametrize("off", [0.015, -0.015, 0.009, -0.009])
def test_compare_leakage_one_percent(views_lib, tmp_path, off):
    reg = views_lib(CI[0])
    text = re.sub(r"(cell_leakage_power : )([0-9.]+)", lambda m: m.group(1) + f"{float(m.group(2)) * (1 + off):.2f}",
                  reg.read_text())
    v = views_check.compare(write_copy(tmp_path, text), reg)
    assert v.ok == (abs(off) < 0.01), v.detail
    if not v.ok:
        assert len(v.figures["off"]) == 1 and "cell_leakage_power" in v.figures["off"][0]


@pytest.mark.parametrize("off", [0.015, -0.015, 0.009, -0.009])
def test_compare_time_figure_one_percent(views_lib, tmp_path, off):
    """A time figure above 50 ps (there 1 % is more than 0.5 ps)."""
    reg = views_lib("slow_1p08V_125C")
    text = reg.read_text()
    key, i0, j0, val = _largest_time_figure(text)
    assert val * 0.01 > LIM["liberty_abs_ps"] * 1.5, val
    pin, kind = key.split("/")
    text = set_values(text, pin, kind, lambda i, j, v: v * (1 + off) if (i, j) == (i0, j0) else v)
    v = views_check.compare(write_copy(tmp_path, text), reg)
    assert v.ok == (abs(off) < 0.01), v.detail


@pytest.mark.parametrize("off", [0.6, -0.6, 0.4, -0.4])
def test_compare_time_figure_half_ps(views_lib, tmp_path, off):
    """A small time figure (there 0.5 ps is more than 1 %)."""
    reg = views_lib(CI[0])
    text = reg.read_text()
    small = get_values(text, "outp", "cell_rise")[0][0]
    assert small * 0.01 < 0.4
    text = set_values(text, "outp", "cell_rise", lambda i, j, v: v + off if (i, j) == (0, 0) else v)
    v = views_check.compare(write_copy(tmp_path, text), reg)
    assert v.ok == (abs(off) < LIM["liberty_abs_ps"]), v.detail


def test_compare_halved_delay_caught(views_lib, tmp_path):
    reg = views_lib(CI[0])
    text = set_values(reg.read_text(), "outp", "cell_rise", lambda i, j, v: v / 2 if (i, j) == (1, 1) else v)
    v = views_check.compare(write_copy(tmp_path, text), reg)
    assert not v.ok and "cell_rise(imc_delay_3x3)/values[1][1]" in v.detail


@pytest.mark.parametrize("damage", ["sense", "swap_transitions", "entry_removed", "entry_added",
                                    "empty", "garbled", "regenerated_missing"])
def test_compare_damaged_fails(views_lib, tmp_path, damage):
    reg = views_lib(CI[0])
    text = reg.read_text()
    other = reg
    if damage == "sense":
        com = write_copy(tmp_path, swap_senses(text))
    elif damage == "swap_transitions":
        com = write_copy(tmp_path, swap_tables(text, "outp", "rise_transition", "fall_transition"))
    elif damage == "entry_removed":
        com = write_copy(tmp_path, re.sub(r"\n\s*rise_capacitance : [0-9.]+ ;", "", text, count=1))
    elif damage == "entry_added":
        com = write_copy(tmp_path, text.replace("dont_touch : true ;", "dont_touch : true ;\n    cell_footprint : imc ;"))
    elif damage in ("empty", "garbled"):
        com = CASES / f"views_{damage}.lib"
    else:
        com, other = reg, tmp_path / "none.lib"
    v = views_check.compare(com, other)
    assert not v.ok, v.detail


def test_compare_one_off_among_many(views_lib, tmp_path):
    """One figure just past its limit fails the file while every other one is equal."""
    reg = views_lib(CI[0])
    text = set_pin_attr(reg.read_text(), "vbn", "fall_capacitance", lambda v: v * 1.011)
    v = views_check.compare(write_copy(tmp_path, text), reg)
    assert not v.ok and len(v.figures["off"]) == 1, v.detail


# ---------------------------------------------------- arc re-simulation ---

@pytest.mark.parametrize("corner", CI)
def test_arc_resim_passes(views_lib, corner, tmp_path):
    v = views_check.arc_resim(corner, views_lib(corner), "schematic", tmp_path)
    assert v.ok, v.detail
    assert set(v.figures) == set(characterize.KINDS)


def _arc_edge(views_lib, tmp_path, factor, kind="cell_rise"):
    reg = views_lib(CI[0])
    text = set_values(reg.read_text(), "outp", kind, lambda i, j, v: v * factor if (i, j) == (1, 1) else v)
    return views_check.arc_resim(CI[0], write_copy(tmp_path, text), "schematic", tmp_path / "run")


def test_arc_resim_halved_delay_caught(views_lib, tmp_path):
    v = _arc_edge(views_lib, tmp_path, 0.5)
    assert not v.ok, v.detail


@pytest.mark.parametrize("side", ["above", "below"])
def test_arc_resim_limit(views_lib, tmp_path, side):
    """The middle cell_rise moved just past, and just inside, the larger of 5 % and
    2 ps from the re-simulated value (which the unmoved file meets within 0.01 ps)."""
    reg = views_lib(CI[0])
    want = get_values(reg.read_text(), "outp", "cell_rise")[1][1]
    tol = max(LIM["arc_rel"] * want, LIM["arc_abs_ps"])
    sign = 1 if side == "above" else -1
    for delta, passes in ((tol - 0.05, True), (tol + 0.05, False)):
        text = set_values(reg.read_text(), "outp", "cell_rise",
                          lambda i, j, v: v + sign * delta if (i, j) == (1, 1) else v)
        v = views_check.arc_resim(CI[0], write_copy(tmp_path, text, f"{side}{delta}.lib"), "schematic",
                                  tmp_path / f"run{delta}")
        assert v.ok == passes, v.detail


def test_arc_resim_sense_swapped_caught(views_lib, tmp_path):
    text = swap_senses(views_lib(CI[0]).read_text())
    v = views_check.arc_resim(CI[0], write_copy(tmp_path, text), "schematic", tmp_path / "run")
    assert not v.ok and "senses" in v.detail


@pytest.mark.parametrize("case", ["crash", "stuck"])
def test_arc_resim_bad_netlist_fails(views_lib, tmp_path, case):
    v = views_check.arc_resim(CI[0], views_lib(CI[0]), "schematic", tmp_path,
                              override={CELL: CASES / f"views_x1_{case}.spice"})
    assert not v.ok and "could not decide" in v.detail


@pytest.mark.parametrize("case", ["views_empty.lib", "views_garbled.lib"])
def test_arc_resim_damaged_lib_fails(tmp_path, case):
    v = views_check.arc_resim(CI[0], CASES / case, "schematic", tmp_path)
    assert not v.ok


# ------------------------------------------------ timing bench (delays) ---

@pytest.mark.parametrize("corner", CI)
def test_bench_timing_passes(views_lib, views_fresh, corner):
    v = views_check.bench_timing(corner, views_lib(corner), res=views_fresh(corner))
    assert v.ok, v.detail
    parts = {r["part"] for r in v.figures["rows"]}
    assert parts == {"table", "x1", "x1-printed"}
    assert len([r for r in v.figures["rows"] if r["part"] == "table"]) == 9 * 8


@pytest.mark.parametrize("corner", CI)
def test_bench_timing_halved_delay_caught(views_lib, views_fresh, corner, tmp_path):
    """Halved everywhere: both parts fail; halved at one table point: the table part."""
    text = views_lib(corner).read_text()
    whole = set_values(text, "outp", "cell_rise", lambda i, j, v: v / 2)
    v = views_check.bench_timing(corner, write_copy(tmp_path, whole, "a.lib"), res=views_fresh(corner))
    assert not v.ok
    assert any(r["part"] == "x1" and abs(r["table"] - r["bench"]) > r["tolerance"] for r in v.figures["rows"])
    one = set_values(text, "outp", "cell_rise", lambda i, j, v: v / 2 if (i, j) == (2, 2) else v)
    v = views_check.bench_timing(corner, write_copy(tmp_path, one, "b.lib"), res=views_fresh(corner))
    assert not v.ok


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_bench_timing_factor_two_transition_caught(views_lib, views_fresh, corner, tmp_path, factor):
    text = set_values(views_lib(corner).read_text(), "outn", "fall_transition", lambda i, j, v: v * factor)
    v = views_check.bench_timing(corner, write_copy(tmp_path, text), res=views_fresh(corner))
    assert not v.ok


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("pin", ["outp", "outn"])
def test_bench_timing_swapped_transitions_caught(views_lib, views_fresh, corner, tmp_path, pin):
    text = swap_tables(views_lib(corner).read_text(), pin, "rise_transition", "fall_transition")
    v = views_check.bench_timing(corner, write_copy(tmp_path, text), res=views_fresh(corner))
    assert not v.ok, v.detail


@pytest.mark.parametrize("corner", CI)
def test_bench_timing_swapped_sense_caught(views_lib, views_fresh, corner, tmp_path):
    text = swap_senses(views_lib(corner).read_text())
    v = views_check.bench_timing(corner, write_copy(tmp_path, text), res=views_fresh(corner))
    assert not v.ok and "sense" in v.detail


def test_bench_timing_crash_fails(views_lib, tmp_path):
    v = views_check.bench_timing(CI[0], views_lib(CI[0]), "schematic", tmp_path,
                                 override={CELL: CASES / "views_x1_crash.spice"})
    assert not v.ok and "could not decide" in v.detail


def test_bench_timing_missing_point_fails(views_lib, views_fresh):
    res = dict(views_fresh(CI[0]))
    res["points"] = dict(list(res["points"].items())[:-1])
    v = views_check.bench_timing(CI[0], views_lib(CI[0]), res=res)
    assert not v.ok and "no run" in v.detail


# --------------------------------------------------- capacitance bench ---

@pytest.mark.parametrize("corner", CI)
def test_bench_capacitance_passes(views_lib, views_cap, corner):
    v = views_check.bench_capacitance(corner, views_lib(corner), res=views_cap(corner))
    assert v.ok, v.detail


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("pin", ["inp", "inn", "vbn"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_bench_capacitance_factor_two_caught(views_lib, views_cap, corner, pin, factor, tmp_path):
    text = set_pin_attr(views_lib(corner).read_text(), pin, "capacitance", lambda v: v * factor)
    v = views_check.bench_capacitance(corner, write_copy(tmp_path, text), res=views_cap(corner))
    assert not v.ok and pin in v.detail


@pytest.mark.parametrize("side", [1, -1])
def test_bench_capacitance_limit(views_lib, views_cap, tmp_path, side):
    res = views_cap(CI[0])
    for rel, passes in ((views_check.CAP_REL * 0.98, True), (views_check.CAP_REL * 1.02, False)):
        text = set_pin_attr(views_lib(CI[0]).read_text(), "inp", "rise_capacitance",
                            lambda v: res["inp_avg"] * (1 + side * rel))
        v = views_check.bench_capacitance(CI[0], write_copy(tmp_path, text, f"{rel}.lib"), res=res)
        assert v.ok == passes, v.detail


def test_path_average():
    assert views_check.path_average([-1, 0, 1], [2.0, 4.0, 2.0]) == pytest.approx(3.0)
    with pytest.raises(FlowError):
        views_check.path_average([0], [1.0])


def test_bench_capacitance_crash_fails(views_lib, tmp_path):
    v = views_check.bench_capacitance(CI[0], views_lib(CI[0]), "schematic", tmp_path,
                                      override={CELL: CASES / "views_x1_crash.spice"})
    assert not v.ok and "could not decide" in v.detail


# --------------------------------------------------- static-power bench ---

@pytest.mark.parametrize("corner", CI)
def test_bench_leakage_passes(views_lib, views_leak, corner):
    res = views_leak(CELL, corner)
    assert len(res["currents"]) == 2 * simulate.STAGES
    v = views_check.bench_leakage(corner, views_lib(corner), res=res)
    assert v.ok, v.detail
    assert v.gate == "bench_leak" and v.subject == CELL


@pytest.mark.parametrize("corner", CI)
def test_committed_leakage_passes_bench(views_leak, corner):
    v = views_check.bench_leakage(corner, liberty.lib_path(corner), res=views_leak(CELL, corner))
    assert v.ok, v.detail


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_bench_leakage_factor_two_caught(views_lib, views_leak, tmp_path, corner, factor):
    text = re.sub(r"(cell_leakage_power : )([0-9.]+)", lambda m: m.group(1) + f"{float(m.group(2)) * factor:.2f}",
                  views_lib(corner).read_text())
    v = views_check.bench_leakage(corner, write_copy(tmp_path, text), res=views_leak(CELL, corner))
    assert not v.ok, v.detail


def test_bench_leakage_one_stage_off_caught(views_lib, views_leak):
    """One chain stage's current 3 % above the rest (the others equal the entry)
    fails the bench."""
    res = views_leak(CELL, CI[0])
    cur = dict(res["currents"])
    k = sorted(cur)[3]
    cur[k] *= 1.03
    v = views_check.bench_leakage(CI[0], views_lib(CI[0]), res={"vdd": res["vdd"], "currents": cur})
    assert not v.ok and k in v.detail, v.detail


def test_bench_leakage_crash_fails(views_lib, tmp_path):
    v = views_check.bench_leakage(CI[0], views_lib(CI[0]), "schematic", tmp_path,
                                  override={CELL: CASES / "views_x1_crash.spice"})
    assert not v.ok and "could not decide" in v.detail


# ------------------------------------------------------------ Verilog ---

def test_verilog_model(views_model, views_lib):
    got = verilog.read_delays(views_model)
    assert set(got) == {verilog.define("slow_1p08V_125C"), "default"}
    for corner, key in (("typ_1p20V_25C", "default"), ("slow_1p08V_125C", verilog.define("slow_1p08V_125C"))):
        op = verilog.operating_point(liberty.read(views_lib(corner)))
        for k in verilog.SPECPARAMS:
            assert got[key][k] == pytest.approx(op[k], abs=0.006)
    text = views_model.read_text()
    assert "`timescale 1ps/10fs" in text and "(inp => outp) = (tpr, tpf);" in text
    tools.run(["iverilog", "-gspecify", "-o", "m.vvp", str(views_model)], views_model.parent)


def test_verilog_operating_point_is_a_fixed_point(views_lib):
    lib = liberty.read(views_lib(CI[0]))
    op = verilog.operating_point(lib)
    c = op["load_ff"]
    assert c == pytest.approx((liberty.pin_cap(lib, "inp") + liberty.pin_cap(lib, "inn")) / 2)
    rt = liberty.interp(liberty.table(lib, "outp", "rise_transition"), op["slew_up_ps"], c)
    ft = liberty.interp(liberty.table(lib, "outn", "fall_transition"), op["slew_up_ps"], c)
    assert verilog.harmonic(rt, ft) == pytest.approx(op["slew_up_ps"], abs=1e-4)
    assert op["tpr"] == pytest.approx(
        liberty.interp(liberty.table(lib, "outp", "cell_rise"), op["slew_up_ps"], c))


def test_verilog_operating_point_sense_swapped_fails(views_lib, tmp_path):
    p = write_copy(tmp_path, swap_senses(views_lib(CI[0]).read_text()))
    with pytest.raises(FlowError, match="unate"):
        verilog.operating_point(liberty.read(p))


def test_interp_outside_table_fails(views_lib):
    t = liberty.table(liberty.read(views_lib(CI[0])), "outp", "cell_rise")
    with pytest.raises(FlowError, match="outside"):
        liberty.interp(t, 5.0, 1.0)
    with pytest.raises(FlowError, match="outside"):
        liberty.interp(t, 50.0, 25.0)
    assert liberty.interp(t, t["index_1"][1], t["index_2"][2]) == t["values"][1][2]


def test_committed_model_matches_committed_liberty():
    """The committed Verilog model holds the delays of the committed Liberty files."""
    got = verilog.read_delays(verilog.model_path())
    for corner in CI:
        key = "default" if corner == "typ_1p20V_25C" else verilog.define(corner)
        op = verilog.operating_point(liberty.read(liberty.lib_path(corner)))
        for k in verilog.SPECPARAMS:
            assert got[key][k] == pytest.approx(op[k], abs=0.006), (corner, k)
