"""The views step: characterization, Liberty writer and reader, OpenSTA load,
the Verilog model, the Liberty consistency and arc re-simulation gates and the
independent benches (immuneclock library specification, sections 6 and 8).

Real runs (schematic netlists, CI corners) come from tests/conftest_views.py."""
from __future__ import annotations

import json
import math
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
    nr, nl = len(characterize.ROWS), len(characterize.LOADS)
    assert set(ch.slews_ps) == {"rise", "fall"}
    for e, xs in ch.slews_ps.items():
        # the rows' input transitions increase (index_1)
        assert len(xs) == nr and all(b > a for a, b in zip(xs, xs[1:])), (e, xs)
    assert len(ch.loads_ff) == nl and all(b > a for a, b in zip(ch.loads_ff, ch.loads_ff[1:]))
    c_in = characterize.input_load(ch.caps)
    assert ch.loads_ff == pytest.approx([n * c_in + c for n, c in characterize.LOADS])
    for pin, _ in characterize.ARCS:
        for kind in characterize.KINDS:
            t = ch.tables[pin][kind]
            assert len(t) == nr and all(len(r) == nl and all(v > 0 for v in r) for r in t)
            # more load never makes an edge faster
            assert all(all(b > a for a, b in zip(r, r[1:])) for r in t), (pin, kind, t)
    # the pair's crossing is one event: outn's cell_rise is outp's cell_fall; the
    # pair's transition likewise
    assert ch.tables["outn"]["cell_rise"] == ch.tables["outp"]["cell_fall"]
    assert ch.tables["outn"]["cell_fall"] == ch.tables["outp"]["cell_rise"]
    assert ch.tables["outn"]["fall_transition"] == ch.tables["outp"]["rise_transition"]
    assert ch.tables["outn"]["rise_transition"] == ch.tables["outp"]["fall_transition"]
    sw = ch.vhi - ch.vlo
    assert 0.25 <= sw <= 0.45, sw
    for pin in ("inp", "inn", "vbn"):
        assert set(ch.caps[pin]) == {"rise", "fall"}
    # the static current in both settled states, inside the stated tail window
    lo, hi = spec.cell(CELL)["stated"][corner]["itail"]
    assert set(ch.static_ua) == {"high", "low"} and all(lo <= v <= hi for v in ch.static_ua.values())


def test_chain_operating_point_is_a_table_point():
    """The Verilog model's operating point (an X1 driven by an X1, loading one X1
    input) is a table point of its own: a row whose driver has as many X1 as the
    row has X1 under test, no fanout, and a load of one X1 input and nothing else;
    the pre-driver chain as wide as the rows' drivers together."""
    rows, loads = characterize.row_drivers(), characterize.load_points()
    assert (len(loads), 0) in rows
    assert (1, 0.0) in loads
    assert characterize.pre_size() == sum(m for m, _ in rows)
    assert characterize.CAP_POINT == (rows.index((len(loads), 0)), loads.index((1, 0.0)))


@pytest.mark.parametrize("rows", [((4, 0, 1),), ((0, 0),), ((2.5, 0),), ((4, -1),)])
def test_row_drivers_checked(rows):
    with pytest.raises(FlowError, match="table row"):
        characterize.row_drivers(rows)


def test_table_deck_one_bias_and_chain():
    """Every X1 of the table benches sits on the one bias cell M wide; the
    pre-driver chain is PRE_STAGES stages M wide, the first fed by the ramps, the
    last driving every row's driver."""
    nets = characterize.netlists("schematic", CI[0])
    deck, _ = characterize.table_deck(CI[0], nets, 1.2, 0.87)
    mq = characterize.pre_size()
    inst = [ln.split() for ln in deck.splitlines() if ln.startswith("X")]
    bias = [x for x in inst if "imc_bias" in x]
    assert sorted(x[0] for x in bias) == ["XBQ", "XBV"]
    assert [x for x in bias if x[0] == "XBQ"][0][-1] == f"m={mq}"
    x1 = [x for x in inst if "imc_sclbuf_x1" in x and x[0] != "XV"]
    assert x1 and all(x[5] == "vbq" for x in x1)
    pre = [x for x in x1 if x[0].startswith("XQ")]
    assert len(pre) == characterize.PRE_STAGES and all(x[-1] == f"m={mq}" for x in pre)
    last = pre[-1][3:5]
    drivers = [x for x in x1 if x[0].startswith("XD")]
    assert [int(x[-1][2:]) for x in drivers] == [m for m, _ in characterize.row_drivers()]
    assert all(x[1:3] == last for x in drivers)


@pytest.mark.parametrize("xs", [[60.0, 60.0, 90.0], [60.0, 90.0, 80.0], [0.0, 60.0, 90.0], []])
def test_characterization_rows_must_increase(xs):
    """Rows whose input transitions do not increase (index_1) fail, on either edge."""
    characterize.check_slews({"rise": [50.0, 60.0, 90.0], "fall": [50.0, 60.0, 90.0]})
    for edge in ("rise", "fall"):
        slews = {"rise": [50.0, 60.0, 90.0], "fall": [50.0, 60.0, 90.0]}
        slews[edge] = list(xs)
        with pytest.raises(FlowError, match="do not increase"):
            characterize.check_slews(slews)


def test_edge_of():
    assert {(p, k): characterize.edge_of(p, k) for p, _ in characterize.ARCS for k in characterize.KINDS} == {
        ("outp", "cell_rise"): "rise", ("outp", "rise_transition"): "rise",
        ("outp", "cell_fall"): "fall", ("outp", "fall_transition"): "fall",
        ("outn", "cell_rise"): "fall", ("outn", "rise_transition"): "fall",
        ("outn", "cell_fall"): "rise", ("outn", "fall_transition"): "rise"}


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
            assert t["index_1"] == pytest.approx(ch.slews_ps[characterize.edge_of(pin, kind)], abs=6e-4)
            assert t["index_2"] == pytest.approx(ch.loads_ff, abs=6e-5)
            for i in range(len(characterize.ROWS)):
                for j in range(len(characterize.LOADS)):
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
        tail = re.sub(r'"([-0-9., ]+), ([-0-9.]+)"', r'"\1"', block[k:], count=1)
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


# ------------------------------------------- header and the file's limits ---

HEADER = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
          "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
          "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def set_lib_attr(text: str, attr: str, fn) -> str:
    m = re.search(rf"(\n\s*{attr} : )([-0-9.eE+]+)( ;)", text)
    assert m, attr
    return text[:m.start(2)] + f"{fn(float(m.group(2))):g}" + text[m.end(2):]


def test_header_values_from_spec():
    """The header's values are the spec data's and the characterization's own."""
    d = spec.load()["liberty"]
    v = liberty.header_values()
    assert v["input_threshold_pct_rise"] == d["delay_threshold_pct"] == characterize.delay_fraction() * 100
    lo, hi = characterize.slew_fractions()
    assert v["slew_lower_threshold_pct_fall"] == d["slew_lower_pct"] == pytest.approx(lo * 100)
    assert v["slew_upper_threshold_pct_rise"] == d["slew_upper_pct"] == pytest.approx(hi * 100)
    assert v["slew_derate_from_library"] == d["slew_derate"]
    # the characterization's ramps are built with the same 20-80 % fraction
    assert characterize.SLEW_FULL == pytest.approx(hi - lo)


@pytest.mark.parametrize("corner", CI)
def test_header_and_limits_hold(views_lib, corner):
    lib = liberty.read(views_lib(corner))
    assert liberty.header_problems(lib) == []
    assert liberty.limit_problems(lib) == []


@pytest.mark.parametrize("corner", CI)
def test_committed_header_and_limits_hold(corner):
    for cell in (CELL,):
        lib = liberty.read(liberty.lib_path(corner, cell))
        assert liberty.header_problems(lib) == []
        assert liberty.limit_problems(lib) == []


@pytest.mark.parametrize("attr", HEADER)
def test_header_one_value_off_fails(views_lib, tmp_path, attr):
    text = set_lib_attr(views_lib(CI[0]).read_text(), attr, lambda v: v + 1)
    probs = liberty.header_problems(liberty.read(write_copy(tmp_path, text)))
    assert len(probs) == 1 and attr in probs[0], probs


def test_header_missing_value_fails(views_lib, tmp_path):
    text = re.sub(r"\n\s*slew_derate_from_library : [0-9.]+ ;", "", views_lib(CI[0]).read_text())
    probs = liberty.header_problems(liberty.read(write_copy(tmp_path, text)))
    assert probs == ["slew_derate_from_library missing"]


def test_header_against_the_measurement(views_lib, monkeypatch):
    """A characterization measuring at other slew thresholds than the header states fails."""
    lib = liberty.read(views_lib(CI[0]))
    monkeypatch.setattr(characterize, "slew_fractions", lambda: (0.1, 0.9))
    probs = liberty.header_problems(lib)
    assert len(probs) == 4 and all("measures at" in p for p in probs), probs


@pytest.mark.parametrize("what", ["max_transition_inp", "max_transition_inn", "default_max_transition",
                                  "max_capacitance_outp", "max_capacitance_outn"])
@pytest.mark.parametrize("sign", [1, -1])
def test_limit_one_value_off_fails(views_lib, tmp_path, what, sign):
    """Each limit moved by one step of its unit (1 ps, 1 fF) up or down fails;
    down from the consistent value is not a contradiction for max_capacitance,
    so that one moves only up."""
    text = views_lib(CI[0]).read_text()
    if what == "default_max_transition":
        text = set_lib_attr(text, what, lambda v: v + sign)
    elif what.startswith("max_transition"):
        text = set_pin_attr(text, what.split("_")[-1], "max_transition", lambda v: v + sign)
    else:
        if sign < 0:
            return
        text = set_pin_attr(text, what.split("_")[-1], "max_capacitance", lambda v: v + 1.0)
    probs = liberty.limit_problems(liberty.read(write_copy(tmp_path, text)))
    assert probs, what


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("pin", ["outp", "outn"])
def test_limit_table_last_point_past_fails(views_lib, tmp_path, pin, kind):
    """One transition table's last row raised so that it passes max_transition
    at max_capacitance: the file contradicts its own limit."""
    text = views_lib(CI[0]).read_text()
    lib = liberty.read(views_lib(CI[0]))
    mt = lib["cells"][CELL]["pins"]["inp"]["max_transition"]
    rows = len(get_values(text, pin, kind))
    text = set_values(text, pin, kind, lambda i, j, v: v + mt if i == rows - 1 else v)
    probs = liberty.limit_problems(liberty.read(write_copy(tmp_path, text)))
    assert probs and all(pin in p for p in probs), probs


@pytest.mark.parametrize("corner", CI)
def test_committed_limits_last_point_past_fails(corner, tmp_path):
    """The same on each committed file."""
    text = liberty.lib_path(corner).read_text()
    lib = liberty.read(liberty.lib_path(corner))
    mt = lib["cells"][CELL]["pins"]["inp"]["max_transition"]
    rows = len(get_values(text, "outn", "fall_transition"))
    text = set_values(text, "outn", "fall_transition", lambda i, j, v: v + mt if i == rows - 1 else v)
    probs = liberty.limit_problems(liberty.read(write_copy(tmp_path, text)))
    assert probs and all("outn" in p for p in probs), probs


# ---------------------------------------------- worst picks of the limits ---

@pytest.mark.parametrize("order", ["rise_less", "fall_less"])
def test_max_transition_is_least(order):
    a, b = [30.0, 90.0, 200.0], [31.0, 95.0, 210.0]
    slews = {"rise": a, "fall": b} if order == "rise_less" else {"rise": b, "fall": a}
    assert liberty.max_transition(slews) == 200.0


@pytest.mark.parametrize("order", ["rise_binds", "fall_binds"])
def test_max_capacitance_is_least(order):
    """The table that passes the limit at the lesser load decides."""
    loads = [0.0, 10.0, 20.0]
    idx = [50.0, 100.0]
    slow = {"index_1": idx, "values": [[40.0, 80.0, 120.0], [60.0, 100.0, 140.0]]}   # 100 at 10 fF
    fast = {"index_1": idx, "values": [[30.0, 60.0, 90.0], [40.0, 70.0, 110.0]]}     # 100 at 15 fF
    t = ({"rise_transition": slow, "fall_transition": fast} if order == "rise_binds"
         else {"rise_transition": fast, "fall_transition": slow})
    assert liberty.max_capacitance(t, loads, 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("order", ["early_row_binds", "late_row_binds"])
def test_max_capacitance_least_over_rows(order):
    loads = [0.0, 10.0, 20.0]
    a, b = [40.0, 80.0, 160.0], [40.0, 120.0, 160.0]      # 100 at 12.5 fF and at 7.5 fF
    t = {"index_1": [50.0, 100.0], "values": [a, b] if order == "early_row_binds" else [b, a]}
    assert liberty.max_capacitance({"rise_transition": t, "fall_transition": t}, loads, 100.0) == pytest.approx(7.5)


def test_load_limit_and_rows_within():
    loads = [0.0, 10.0, 20.0]
    assert liberty.load_limit(loads, [10.0, 20.0, 30.0], 100.0) == 20.0      # never passes: the last load
    assert liberty.load_limit(loads, [10.0, 110.0, 90.0], 100.0) == pytest.approx(9.0)   # its first crossing
    with pytest.raises(FlowError, match="already above"):
        liberty.load_limit(loads, [101.0, 120.0, 130.0], 100.0)
    rows = liberty.rows_within([50.0, 100.0, 200.0], [[1.0], [2.0], [4.0]], 150.0)
    assert rows == [[1.0], [2.0], [3.0]]
    with pytest.raises(FlowError, match="below"):
        liberty.rows_within([50.0, 100.0], [[1.0], [2.0]], 40.0)


@pytest.mark.parametrize("shape", ["passes_then_returns", "passes_late"])
def test_load_limit_is_the_least_crossing_load(shape):
    """A row's load limit is the least load at which it passes the limit: a row
    that passes it at 9 fF, falls back under it and passes it again at 22.5 fF
    gives 9 fF (the greater crossing, or the greatest load under the limit,
    would let a load read past the limit); a row passing it once, late, gives
    that load."""
    loads = [0.0, 10.0, 20.0, 30.0]
    if shape == "passes_then_returns":
        assert liberty.load_limit(loads, [10.0, 110.0, 90.0, 130.0], 100.0) == pytest.approx(9.0)
    else:
        assert liberty.load_limit(loads, [10.0, 50.0, 90.0, 130.0], 100.0) == pytest.approx(22.5)


def test_patched_max_transition_greatest_caught(tmp_path):
    rc, tail, out = patching.run_patched(tmp_path, "liberty_max_transition_greatest.patch",
                                         ["test_views.py"], "test_max_transition_is_least",
                                         extra=("cases",))
    assert rc == 1 and "2 failed" in tail and "error" not in tail, out[-2000:]


def test_patched_max_capacitance_greatest_caught(tmp_path):
    rc, tail, out = patching.run_patched(tmp_path, "liberty_max_capacitance_greatest.patch",
                                         ["test_views.py"], "test_max_capacitance_is_least or "
                                         "test_max_capacitance_least_over_rows",
                                         extra=("cases",))
    assert rc == 1 and "4 failed" in tail and "error" not in tail, out[-2000:]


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


# ------------------------------ worst picks on a made-up characterization ---
# A characterization of made-up numbers (no ngspice): the Liberty writer, its
# limits and the benches' judges read their picks from it. Its two edges' last
# input transitions are 200 and 210 ps; on every row of one transition table of
# each output the 200 ps limit is passed at 8 fF, on the other's at 13 fF.

MADE_LOADS = [1.0, 2.0, 10.0, 22.0]
BINDS_AT_8FF = [120.0, 140.0, 220.0, 300.0]       # 200 ps at 2 + 60/80 * 8 = 8 fF
BINDS_AT_13FF = [120.0, 140.0, 180.0, 260.0]      # 200 ps at 10 + 20/80 * 12 = 13 fF


def made_up_characterization(order: str) -> characterize.Characterization:
    """order "rise_less": the rising edge's index ends at 200 ps and the rise
    transition tables bind at 8 fF; "fall_less": the falling edge's index and the
    fall transition tables do."""
    short, long_ = [30.0, 90.0, 150.0, 200.0], [32.0, 95.0, 160.0, 210.0]
    rise_less = order == "rise_less"
    slews = {"rise": short, "fall": long_} if rise_less else {"rise": long_, "fall": short}
    rows = len(characterize.ROWS)
    tables = {}
    for pin, _ in characterize.ARCS:
        t = {}
        for kind in characterize.KINDS:
            if kind.endswith("_transition"):
                binds = (characterize.edge_of(pin, kind) == "rise") == rise_less
                row = BINDS_AT_8FF if binds else BINDS_AT_13FF
            else:
                row = [40.0, 45.0, 60.0, 80.0]
            t[kind] = [list(row) for _ in range(rows)]
        tables[pin] = t
    return characterize.Characterization(
        cell=CELL, corner=CI[0], source="schematic", netlists=["imc_bias.spice", f"{CELL}.spice"],
        vdd=1.2, temp=25.0, vhi=1.2, vlo=0.85, slews_ps=slews, loads_ff=list(MADE_LOADS),
        tables=tables, caps={"inp": {"rise": 2.0, "fall": 2.0}, "inn": {"rise": 2.1, "fall": 2.1},
                             "vbn": {"rise": 3.0, "fall": 3.0}},
        static_ua={"high": 97.0, "low": 96.0}, rows=[list(r) for r in characterize.ROWS],
        loads=[list(x) for x in characterize.LOADS])


def made_up_lib(tmp_path: Path, order: str) -> Path:
    """The made-up characterization written (area from the committed LEF)."""
    return liberty.write(made_up_characterization(order), tmp_path / f"made_{order}.lib",
                         lef=spec.cell_dir(CELL) / f"{CELL}.lef")


@pytest.mark.parametrize("order", ["rise_less", "fall_less"])
def test_writer_limits_are_the_least_both_orders(tmp_path, order):
    """As written: max_transition of inp and inn and default_max_transition the
    lesser of the two edges' last input transitions (200 ps), max_capacitance of
    each output the lesser of its two tables' load limits (8 fF), whichever edge
    holds them; the file's own limit check agrees."""
    lib = liberty.read(made_up_lib(tmp_path, order))
    pins = lib["cells"][CELL]["pins"]
    assert pins["inp"]["max_transition"] == pins["inn"]["max_transition"] == 200.0
    assert lib["attrs"]["default_max_transition"] == 200.0
    assert pins["outp"]["max_capacitance"] == pytest.approx(8.0)
    assert pins["outn"]["max_capacitance"] == pytest.approx(8.0)
    assert liberty.limit_problems(lib) == []


@pytest.mark.parametrize("order", ["inp_less", "inn_less"])
def test_limit_problems_least_input_both_orders(tmp_path, order):
    """inp and inn given unequal max_transition (200 and 210 ps, either way
    round): the check reports that they differ and judges the rest at the
    lesser, which equals the tables' least last index and default_max_transition,
    so nothing else is reported; the greater would add two more lines."""
    text = made_up_lib(tmp_path, "rise_less").read_text()
    hi_pin = "inn" if order == "inp_less" else "inp"
    text = set_pin_attr(text, hi_pin, "max_transition", lambda v: 210.0)
    probs = liberty.limit_problems(liberty.read(write_copy(tmp_path, text)))
    assert len(probs) == 1 and probs[0].startswith("max_transition differs between inputs"), probs


@pytest.mark.parametrize("order", ["inp_less", "inn_less"])
def test_input_load_takes_each_pins_greater_both_orders(order):
    """index_2's X1 input: the mean of inp's and inn's Liberty capacitance, each
    the greater of its rise and fall, whichever is greater."""
    caps = {"inp": {"rise": 2.0, "fall": 2.4}, "inn": {"rise": 2.6, "fall": 2.2}}
    if order == "inn_less":
        caps = {p: {"rise": d["fall"], "fall": d["rise"]} for p, d in caps.items()}
    assert characterize.input_load(caps) == pytest.approx((2.4 + 2.6) / 2)


def _cap_res(inp: float, inn: float, vbn: float) -> dict:
    return {"x": [-1.0, 1.0], "inp": [inp, inp], "inn": [inn, inn],
            "inp_avg": inp, "inn_avg": inn, "vbn": vbn}


@pytest.mark.parametrize("order", ["inp_worst", "vbn_worst"])
def test_bench_capacitance_judges_the_worst_both_orders(tmp_path, order):
    """The capacitance bench judges its greatest difference: inp's and vbn's
    entries 1 % and 3 % off (inside CAP_REL) the verdict names the 3 % one; one
    of them 6 % off (past it) and the other 1 % fails, whichever pin it is."""
    lib = made_up_lib(tmp_path, "rise_less")
    near, far = 1 / 1.01, 1 / 1.03
    a, b = (far, near) if order == "inp_worst" else (near, far)
    v = views_check.bench_capacitance(CI[0], lib, res=_cap_res(2.0 * a, 2.1, 3.0 * b))
    worst_pin = "inp" if order == "inp_worst" else "vbn"
    assert v.ok and f"({worst_pin} " in v.detail and "worst difference/tolerance 0.6" in v.detail, v.detail
    past = 1 / 1.06
    a, b = (past, near) if order == "inp_worst" else (near, past)
    v = views_check.bench_capacitance(CI[0], lib, res=_cap_res(2.0 * a, 2.1, 3.0 * b))
    assert not v.ok and f"({worst_pin} " in v.detail, v.detail


@pytest.mark.parametrize("order", ["first_key_worst", "last_key_worst"])
def test_compare_figures_worst_both_orders(order):
    """The Liberty comparison reports its greatest difference/limit: two
    capacitances 0.2 % and 0.6 % off (1 % allowed), the greater on the first or
    the last key compared."""
    k1, k2 = "/library(x)/cell(c)/pin(inn)/capacitance", "/library(x)/cell(c)/pin(inp)/capacitance"
    big, small = (k1, k2) if order == "first_key_worst" else (k2, k1)
    a = {big: 100.6, small: 100.2}
    v = views_check.compare_figures(a, {k1: 100.0, k2: 100.0}, LIM)
    assert v.ok and v.figures["worst_ratio"] == pytest.approx(0.6) and big in v.detail, v.detail


@pytest.mark.parametrize("order", ["rise_in_w1", "fall_in_w1"])
def test_transitions_levels_both_orders(order):
    """The chain bench's 20-80 % times take the low level as the lesser and the
    high level as the greater of the settled values around an edge, whichever
    edge window w1 holds: a 100 ps rising ramp (60 ps) and a 50 ps falling one
    (30 ps) between 0.2 and 0.9 V."""
    import numpy as np
    t = [float(i) for i in range(0, 1001)]
    lo, hi = 0.2, 0.9
    pts = ([(0, lo), (100, lo), (200, hi), (600, hi), (650, lo), (1000, lo)] if order == "rise_in_w1"
           else [(0, hi), (100, hi), (150, lo), (600, lo), (700, hi), (1000, hi)])
    v = list(np.interp(t, [x for x, _ in pts], [y for _, y in pts]))
    rise, fall = views_check._transitions(t, v, 0.2, 0.8, (50.0, 450.0), (550.0, 950.0))
    assert rise == pytest.approx(60.0, abs=1e-6) and fall == pytest.approx(30.0, abs=1e-6)


VIEWS_PICK_PATCHES = [
    ("liberty_max_transition_greatest.patch", "test_writer_limits_are_the_least_both_orders", 2),
    ("liberty_max_capacitance_greatest.patch", "test_writer_limits_are_the_least_both_orders", 2),
    ("liberty_limit_problems_greatest.patch",
     "test_writer_limits_are_the_least_both_orders or test_limit_problems_least_input_both_orders", 4),
    ("liberty_pin_capacitance_min.patch", "test_input_load_takes_each_pins_greater_both_orders", 2),
    ("views_check_bench_capacitance_least.patch", "test_bench_capacitance_judges_the_worst_both_orders", 2),
    ("views_check_compare_worst_least.patch", "test_compare_figures_worst_both_orders", 2),
    ("views_check_transitions_levels_swapped.patch", "test_transitions_levels_both_orders", 2),
]


@pytest.mark.parametrize("patch,select,n", VIEWS_PICK_PATCHES,
                         ids=[f"{p[0]}-{p[1].split()[0]}" for p in VIEWS_PICK_PATCHES])
def test_patched_pick_caught_in_both_orders(tmp_path, patch, select, n):
    """Each pick swapped (min for max) in a copy of the code: every case of its
    both-order tests fails."""
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_views.py"], f"({select}) and not patched",
                                         extra=("cases",))
    assert rc == 1 and f"{n} failed" in tail and "passed" not in tail and "error" not in tail, out[-2000:]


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
    assert not v.ok and "cell_rise(imc_delay)/values[1][1]" in v.detail


@pytest.mark.parametrize("damage", ["sense", "swap_delay_transition", "entry_removed", "entry_added",
                                    "empty", "garbled", "regenerated_missing"])
def test_compare_damaged_fails(views_lib, tmp_path, damage):
    reg = views_lib(CI[0])
    text = reg.read_text()
    other = reg
    if damage == "sense":
        com = write_copy(tmp_path, swap_senses(text))
    elif damage == "swap_delay_transition":
        com = write_copy(tmp_path, swap_tables(text, "outp", "cell_rise", "rise_transition"))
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
def test_arc_resim_passes(views_lib, views_arc, corner):
    v = views_check.arc_resim(corner, views_lib(corner), res=views_arc(corner))
    assert v.ok, v.detail
    assert set(v.figures) == set(characterize.KINDS)


def test_arc_resim_runs_its_deck(views_lib, tmp_path):
    """The gate's own run (no result given) passes on the schematics."""
    v = views_check.arc_resim(CI[0], views_lib(CI[0]), "schematic", tmp_path)
    assert v.ok, v.detail


def test_arc_resim_halved_delay_caught(views_lib, views_arc, tmp_path):
    """inp -> outp's cell_rise halved everywhere (section 9: a Liberty delay halved)."""
    text = set_values(views_lib(CI[0]).read_text(), "outp", "cell_rise", lambda i, j, v: v / 2)
    v = views_check.arc_resim(CI[0], write_copy(tmp_path, text), res=views_arc(CI[0]))
    assert not v.ok and "cell_rise" in v.detail, v.detail


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("kind", characterize.KINDS)
def test_arc_resim_factor_two_caught(views_lib, views_arc, tmp_path, kind, factor):
    text = set_values(views_lib(CI[0]).read_text(), "outp", kind, lambda i, j, v: v * factor)
    v = views_check.arc_resim(CI[0], write_copy(tmp_path, text), res=views_arc(CI[0]))
    assert not v.ok and kind in v.detail, v.detail


def _shift_to(lib_text: str, pin: str, kind: str, rows: list[dict], side: int, past: bool,
              trans_rel: float | None) -> str:
    """The table of (pin, kind) shifted by one amount everywhere (a shift moves a
    bilinear interpolation by the same amount): its closest row on `side` (+1:
    table above the bench) lands 0.02 ps past (past) or inside its tolerance."""
    mine = [r for r in rows if (r["pin"], r["kind"]) == (pin, kind)]
    assert mine
    room = min(views_check.row_tolerance(kind, r["bench"], LIM, trans_rel) - side * (r["table"] - r["bench"])
               for r in mine)
    delta = side * (room + (0.02 if past else -0.02))
    return set_values(lib_text, pin, kind, lambda i, j, v: v + delta)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("kind", ["cell_rise", "rise_transition"])
def test_arc_resim_limit(views_lib, views_arc, tmp_path, side, kind):
    """inp -> outp's table moved so that it lies just past, and just inside, the
    larger of 5 % and 2 ps from the re-simulated value, above and below."""
    text = views_lib(CI[0]).read_text()
    lib = liberty.read(views_lib(CI[0]))
    rows, _ = views_check.chain_rows(lib, views_arc(CI[0]), pins=("outp",))
    for past in (False, True):
        t = _shift_to(text, "outp", kind, rows, side, past, None)
        v = views_check.arc_resim(CI[0], write_copy(tmp_path, t, f"{side}{past}.lib"), res=views_arc(CI[0]))
        assert v.ok == (not past), v.detail


def test_arc_resim_sense_swapped_caught(views_lib, views_arc, tmp_path):
    text = swap_senses(views_lib(CI[0]).read_text())
    v = views_check.arc_resim(CI[0], write_copy(tmp_path, text), res=views_arc(CI[0]))
    assert not v.ok and "senses" in v.detail


@pytest.mark.parametrize("case", ["crash", "stuck"])
def test_arc_resim_bad_netlist_fails(views_lib, tmp_path, case):
    v = views_check.arc_resim(CI[0], views_lib(CI[0]), "schematic", tmp_path,
                              override={CELL: CASES / f"views_x1_{case}.spice"})
    assert not v.ok and "could not decide" in v.detail


@pytest.mark.parametrize("case", ["views_empty.lib", "views_garbled.lib"])
def test_arc_resim_damaged_lib_fails(views_arc, case):
    v = views_check.arc_resim(CI[0], CASES / case, res=views_arc(CI[0]))
    assert not v.ok


# ------------------------------------------------ timing bench (chains) ---

@pytest.mark.parametrize("corner", CI)
def test_bench_timing_passes(views_lib, views_bench, corner):
    v = views_check.bench_timing(corner, views_lib(corner), res=views_bench(corner))
    assert v.ok, v.detail
    stages = sum(len(c) - views_check.FIRST_JUDGED for c in views_check.CHAINS)
    assert len(v.figures["rows"]) == stages * 8
    assert {(r["pin"], r["kind"]) for r in v.figures["rows"]} == {
        (p, k) for p, _ in characterize.ARCS for k in characterize.KINDS}


@pytest.mark.parametrize("corner", CI)
def test_bench_timing_halved_delay_caught(views_lib, views_bench, corner, tmp_path):
    """Halved everywhere, and halved in one table row only: both fail."""
    text = views_lib(corner).read_text()
    whole = set_values(text, "outp", "cell_rise", lambda i, j, v: v / 2)
    v = views_check.bench_timing(corner, write_copy(tmp_path, whole, "a.lib"), res=views_bench(corner))
    assert not v.ok
    one = set_values(text, "outp", "cell_rise", lambda i, j, v: v / 2 if i == 1 else v)
    v = views_check.bench_timing(corner, write_copy(tmp_path, one, "b.lib"), res=views_bench(corner))
    assert not v.ok


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("pin", ["outp", "outn"])
def test_bench_timing_factor_two_transition_caught(views_lib, views_bench, corner, tmp_path, factor, pin):
    for kind in ("rise_transition", "fall_transition"):
        text = set_values(views_lib(corner).read_text(), pin, kind, lambda i, j, v: v * factor)
        v = views_check.bench_timing(corner, write_copy(tmp_path, text, f"{kind}.lib"), res=views_bench(corner))
        assert not v.ok, v.detail


@pytest.mark.parametrize("pin", ["outp", "outn"])
@pytest.mark.parametrize("kind", characterize.KINDS)
def test_bench_timing_one_table_wrong(views_lib, views_bench, tmp_path, pin, kind):
    """One table 25 % high while the other seven are right: the bench fails on
    that table's rows only."""
    text = set_values(views_lib(CI[0]).read_text(), pin, kind, lambda i, j, v: v * 1.25)
    v = views_check.bench_timing(CI[0], write_copy(tmp_path, text), res=views_bench(CI[0]))
    assert not v.ok
    assert v.figures["off"] and all(f" {pin} {kind} " in f for f in v.figures["off"]), v.figures["off"]


@pytest.mark.parametrize("pin", ["outp", "outn"])
def test_bench_timing_delay_for_transition_caught(views_lib, views_bench, tmp_path, pin):
    """A delay table written in place of the transition table of its edge (and
    the other way round) fails."""
    text = swap_tables(views_lib(CI[0]).read_text(), pin, "cell_rise", "rise_transition")
    v = views_check.bench_timing(CI[0], write_copy(tmp_path, text), res=views_bench(CI[0]))
    assert not v.ok, v.detail


@pytest.mark.parametrize("corner", CI)
def test_bench_timing_swapped_sense_caught(views_lib, views_bench, corner, tmp_path):
    text = swap_senses(views_lib(corner).read_text())
    v = views_check.bench_timing(corner, write_copy(tmp_path, text), res=views_bench(corner))
    assert not v.ok and "sense" in v.detail


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("kind", ["cell_fall", "fall_transition"])
def test_bench_timing_limit(views_lib, views_bench, tmp_path, side, kind):
    """One table moved so that its closest row lies just past, and just inside,
    its tolerance (delays: the arc tolerance; transitions: chain_transition_rel
    or arc_abs_ps), above and below; the other tables unchanged."""
    text = views_lib(CI[0]).read_text()
    lib = liberty.read(views_lib(CI[0]))
    rows, _ = views_check.chain_rows(lib, views_bench(CI[0]))
    for past in (False, True):
        t = _shift_to(text, "outn", kind, rows, side, past, views_check.transition_rel())
        v = views_check.bench_timing(CI[0], write_copy(tmp_path, t, f"{side}{past}.lib"), res=views_bench(CI[0]))
        assert v.ok == (not past), v.detail


def test_bench_timing_crash_fails(views_lib, tmp_path):
    v = views_check.bench_timing(CI[0], views_lib(CI[0]), "schematic", tmp_path,
                                 override={CELL: CASES / "views_x1_crash.spice"})
    assert not v.ok and "could not decide" in v.detail


def test_bench_timing_missing_stage_fails(views_lib, views_bench):
    res = dict(views_bench(CI[0]))
    res["stages"] = dict(list(res["stages"].items())[:-1])
    v = views_check.bench_timing(CI[0], views_lib(CI[0]), res=res)
    assert not v.ok and "no run" in v.detail


def test_bench_timing_missing_tolerance_fails(views_lib, views_bench, monkeypatch):
    """The spec data without liberty.chain_transition_rel: the bench cannot decide."""
    data = dict(spec.load())
    data["liberty"] = {k: v for k, v in data["liberty"].items() if k != "chain_transition_rel"}
    monkeypatch.setattr(spec, "load", lambda *a: data)
    v = views_check.bench_timing(CI[0], views_lib(CI[0]), res=views_bench(CI[0]))
    assert not v.ok and "could not decide" in v.detail


def test_fresh_characterization_passes_chain_bench(tmp_path):
    """A characterization made in this test (typ, schematics) passes the chain
    bench; the base of the independence tests below (area from the committed LEF)."""
    ch = characterize.characterize(CI[0], "schematic", tmp_path / "char")
    lib = liberty.write(ch, tmp_path / f"{CELL}__{CI[0]}.lib", lef=spec.cell_dir(CELL) / f"{CELL}.lef")
    v = views_check.bench_timing(CI[0], lib, "schematic", tmp_path / "bench")
    assert v.ok, v.detail


@pytest.mark.parametrize("patch", ["characterize_slew_thresholds_wide.patch", "spice_header_slow_models.patch"])
def test_chain_bench_independent_of_characterization(tmp_path, patch):
    """A deliberate bug in the characterization's measurement (its slew
    thresholds) or in the deck writer it uses (spice.header) makes the chain
    bench fail on the file so characterized: the bench shares neither."""
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_views.py"],
                                         "test_fresh_characterization_passes_chain_bench",
                                         extra=("cases",))
    assert rc == 1 and "1 failed" in tail and "error" not in tail, out[-2000:]
    assert "bench_tim" in out or "worst difference" in out, out[-2000:]


# --------------------------------------------- the judge, on numbers ---

def _row(kind, table, bench):
    return {"label": f"x {kind}", "kind": kind, "table": table, "bench": bench}


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("case", ["delay_rel", "delay_abs", "transition_rel", "transition_abs"])
def test_judge_limits(side, case):
    """Each tolerance of the judge, each side, just inside and just past: the
    arc tolerance (5 % of the bench value above 40 ps, 2 ps below) for delays,
    chain_transition_rel (or 2 ps) for transitions; arc_resim's judge (no
    transition tolerance given) holds transitions to the arc tolerance."""
    tr = views_check.transition_rel()
    kind, bench = {"delay_rel": ("cell_rise", 80.0), "delay_abs": ("cell_fall", 20.0),
                   "transition_rel": ("rise_transition", 120.0),
                   "transition_abs": ("fall_transition", 10.0)}[case]
    rel = tr if case.startswith("transition") else LIM["arc_rel"]
    tol = max(rel * bench, LIM["arc_abs_ps"])
    assert tol == pytest.approx(views_check.row_tolerance(kind, bench, LIM, tr))
    for eps, passes in ((-1e-3, True), (1e-3, False)):
        rows = [_row("cell_rise", 50.0, 50.0), _row(kind, bench + side * (tol + eps), bench)]
        ok, worst, bad = views_check.judge(rows, LIM, tr)
        assert ok == passes and len(bad) == (0 if passes else 1), (case, side, eps, bad)
    if case == "transition_rel":
        arc_tol = max(LIM["arc_rel"] * bench, LIM["arc_abs_ps"])
        ok, _, _ = views_check.judge([_row(kind, bench + side * (arc_tol + 1e-3), bench)], LIM)
        assert not ok


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_judge_reports_the_greatest_ratio(order):
    rows = [_row("cell_rise", 51.0, 50.0), _row("cell_fall", 50.5, 50.0)]     # 0.4 and 0.2 of 2.5 ps
    rows = rows if order == "worst_first" else rows[::-1]
    ok, worst, bad = views_check.judge(rows, LIM)
    assert ok and not bad and worst == (pytest.approx(0.4), "x cell_rise")


def test_judge_no_rows_or_nan_fails():
    assert not views_check.judge([], LIM)[0]
    assert not views_check.judge([_row("cell_rise", math.nan, 50.0)], LIM)[0]


def test_transition_tolerance_catches_factor_two():
    assert views_check.transition_rel() < 0.5 and LIM["arc_rel"] < 0.5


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
        liberty.interp(t, t["index_1"][1], t["index_2"][-1] + 1.0)
    assert liberty.interp(t, t["index_1"][1], t["index_2"][2]) == t["values"][1][2]


def test_committed_model_matches_committed_liberty():
    """The committed Verilog model holds the delays of the committed Liberty files."""
    got = verilog.read_delays(verilog.model_path())
    for corner in CI:
        key = "default" if corner == "typ_1p20V_25C" else verilog.define(corner)
        op = verilog.operating_point(liberty.read(liberty.lib_path(corner)))
        for k in verilog.SPECPARAMS:
            assert got[key][k] == pytest.approx(op[k], abs=0.006), (corner, k)
