"""The bias cell's views (immuneclock library specification, section 6): its
Liberty file per CI corner (pins, area, static power; no timing, since the cell
has no logic), the consistency gate on it, the independent bench of its static
power, OpenSTA reading every committed Liberty file, and the Verilog models in
iverilog.

Real runs come from tests/conftest_views.py (bias_char, bias_lib, bias_lib_pex,
views_leak)."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from immuneclock import characterize, liberty, spec, tools, verilog, views_check
from immuneclock.spec import FlowError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CI = spec.ci_corners()
BIAS = characterize.BIAS
X1 = characterize.CELL
LIM = spec.limits()
BIAS_LEF = spec.cell_dir(BIAS) / f"{BIAS}.lef"


def committed(corner: str, cell: str = BIAS) -> Path:
    return liberty.lib_path(corner, cell)


def all_committed() -> list[Path]:
    return [committed(k, c) for c in (BIAS, X1) for k in CI]


def write_copy(tmp_path: Path, text: str, name: str = "copy.lib") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def set_attr(text: str, attr: str, fn) -> str:
    """The one `attr : number ;` of the text set to fn(number)."""
    pat = re.compile(rf"(\n\s*{attr} : )([-0-9.eE+]+)( ;)")
    assert len(pat.findall(text)) == 1, attr
    return pat.sub(lambda m: m.group(1) + f"{fn(float(m.group(2))):.4f}" + m.group(3), text)


# ------------------------------------------------------ characterization ---

@pytest.mark.parametrize("corner", CI)
def test_bias_characterization(bias_char, corner):
    ch = bias_char(corner)
    st = spec.cell(BIAS)["stated"][corner]
    assert ch.cell == BIAS and ch.corner == corner and ch.source == "schematic"
    assert st["vbn"][0] <= ch.vbn <= st["vbn"][1]
    assert st["iref"][0] <= ch.idd_ua <= st["iref"][1]      # the reference is the cell's supply current


def test_bias_characterization_bad_netlist_fails(tmp_path):
    bad = tmp_path / "imc_bias.spice"
    bad.write_text((spec.cell_dir(BIAS) / f"{BIAS}.spice").read_text().replace(".ends", "", 1))
    with pytest.raises(FlowError):
        characterize.characterize_bias(CI[0], "schematic", tmp_path / "run", override={BIAS: bad})
    with pytest.raises(FlowError, match="netlist missing"):
        characterize.characterize_bias(CI[0], "schematic", tmp_path / "run2",
                                       override={BIAS: tmp_path / "none.spice"})


# ------------------------------------------------------------ Liberty file ---

@pytest.mark.parametrize("corner", CI)
def test_bias_liberty_entries(bias_lib, bias_char, corner):
    lib = liberty.read(bias_lib(corner))
    c = spec.corner(corner)
    assert lib["library"] == f"{BIAS}__{corner}" == bias_lib(corner).stem
    assert lib["units"]["power"] == "1nW" and lib["attrs"]["leakage_power_unit"] == "1nW"
    assert lib["attrs"]["nom_voltage"] == pytest.approx(c["vdd"])
    assert lib["voltage_map"] == {"VDD": pytest.approx(c["vdd"]), "VSS": 0.0}
    assert list(lib["cells"]) == [BIAS]
    cell = lib["cells"][BIAS]
    assert cell["pg_pins"] == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert cell["area"] == pytest.approx(liberty.lef_area(BIAS, BIAS_LEF), abs=1e-4)
    assert list(cell["pins"]) == ["vbn"]
    vbn = cell["pins"]["vbn"]
    assert vbn["direction"] == "output" and vbn["timing"] == {} and "function" not in vbn
    ch = bias_char(corner)
    assert cell["leakage_power"] == pytest.approx(c["vdd"] * ch.idd_ua * 1e3, abs=0.006)
    text = " ".join(bias_lib(corner).read_text().replace(" * ", " ").split())
    assert "no timing arcs" in text and "stated DC test" in text and "bias_dc" in text


def test_bias_liberty_leakage_unit():
    """Static power is VDD x current, in nW: 1.2 V x 50 uA = 60 uW = 60000 nW."""
    assert liberty.static_power_nw(1.2, 50.0) == pytest.approx(60000.0)


@pytest.mark.parametrize("case", ["views_empty.lib", "views_bias_garbled.lib"])
def test_bias_read_damaged_fails(case):
    with pytest.raises(FlowError):
        liberty.read(CASES / case)


@pytest.mark.parametrize("damage", ["no_leakage", "negative_leakage", "leakage_unit", "vbn_timing"])
def test_bias_read_incomplete_fails(bias_lib, tmp_path, damage):
    text = bias_lib(CI[0]).read_text()
    if damage == "no_leakage":
        text = re.sub(r"\n\s*cell_leakage_power : [0-9.]+ ;", "", text)
    elif damage == "negative_leakage":
        text = set_attr(text, "cell_leakage_power", lambda v: -v)
    elif damage == "leakage_unit":
        text = text.replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1uW"')
    else:          # a timing arc on vbn, which the spec data does not give the bias cell
        text = text.replace("      related_ground_pin : VSS ;\n    }\n  }",
                            '      related_ground_pin : VSS ;\n      timing () {\n        related_pin : "vbn" ;\n'
                            "        timing_sense : positive_unate ;\n      }\n    }\n  }")
        assert "timing ()" in text
    with pytest.raises(FlowError, match={"no_leakage": "cell_leakage_power missing",
                                         "negative_leakage": "negative", "leakage_unit": "leakage_power_unit",
                                         "vbn_timing": "gives no arc"}[damage]):
        liberty.read(write_copy(tmp_path, text))


def test_output_without_timing_fails_for_a_timed_cell(tmp_path):
    """The bias cell's vbn may have no timing; an X1 output may not."""
    text = committed(CI[0], X1).read_text()
    a = text.index("timing () {", text.index("    pin (outn) {"))
    depth, b = 0, a
    for b in range(text.index("{", a), len(text)):
        depth += {"{": 1, "}": -1}.get(text[b], 0)
        if depth == 0:
            break
    cut = text[:a] + text[b + 1:]
    assert cut.count("timing () {") == 1
    with pytest.raises(FlowError, match="output without timing"):
        liberty.read(write_copy(tmp_path, cut))


# ---------------------------------------------------- consistency gate ---

@pytest.mark.parametrize("corner", CI)
def test_regenerated_bias_liberty_equals_committed(bias_lib_pex, corner):
    v = views_check.compare(committed(corner), bias_lib_pex(corner))
    assert v.ok, v.detail
    assert v.figures["figures"] >= 10


@pytest.mark.parametrize("attr", ["cell_leakage_power", "area"])
@pytest.mark.parametrize("off", [0.015, -0.015, 0.009, -0.009])
def test_bias_compare_one_percent(bias_lib_pex, tmp_path, attr, off):
    """The committed file's figure moved 1.5 % off fails, 0.9 % off passes; every
    other figure equal (so a failure names this one alone)."""
    reg = bias_lib_pex(CI[0])
    text = set_attr(committed(CI[0]).read_text(), attr, lambda v: v * (1 + off))
    v = views_check.compare(write_copy(tmp_path, text), reg)
    assert v.ok == (abs(off) < LIM["liberty_rel"]), v.detail
    if not v.ok:
        assert len(v.figures["off"]) == 1 and attr in v.figures["off"][0], v.figures


@pytest.mark.parametrize("corner", CI)
def test_bias_compare_one_corner_off(bias_lib_pex, tmp_path, corner):
    """Leakage 1.5 % off at one corner fails that corner's file; the other passes."""
    for k in CI:
        text = committed(k).read_text()
        if k == corner:
            text = set_attr(text, "cell_leakage_power", lambda v: v * 1.015)
        v = views_check.compare(write_copy(tmp_path, text, f"{k}.lib"), bias_lib_pex(k))
        assert v.ok == (k != corner), (k, v.detail)


@pytest.mark.parametrize("damage", ["empty", "garbled", "regenerated_missing", "direction",
                                    "pin_removed", "entry_added", "other_corner"])
def test_bias_compare_damaged_fails(bias_lib, tmp_path, damage):
    reg = bias_lib(CI[0])
    text = reg.read_text()
    other = reg
    if damage == "empty":
        com = CASES / "views_empty.lib"
    elif damage == "garbled":
        com = CASES / "views_bias_garbled.lib"
    elif damage == "regenerated_missing":
        com, other = reg, tmp_path / "none.lib"
    elif damage == "direction":
        com = write_copy(tmp_path, text.replace("direction : output", "direction : inout"))
    elif damage == "pin_removed":
        a = text.index("    pin (vbn) {")
        com = write_copy(tmp_path, text[:a] + text[text.index("    }\n", a) + 6:])
    elif damage == "entry_added":
        com = write_copy(tmp_path, text.replace("dont_touch : true ;", "dont_touch : true ;\n    cell_footprint : imc ;"))
    else:
        com = bias_lib(CI[1])
    v = views_check.compare(com, other)
    assert not v.ok, v.detail


# ------------------------------------------------- static-power bench ---

@pytest.mark.parametrize("corner", CI)
def test_bias_bench_leakage_passes(bias_lib, views_leak, corner):
    res = views_leak(BIAS, corner)
    assert set(res["currents"]) == {"chain reference, inp high", "chain reference, inp low",
                                    "stated DC test reference"}
    v = views_check.bench_leakage(corner, bias_lib(corner), res=res, cell=BIAS)
    assert v.ok, v.detail
    assert v.gate == "bench_leak" and v.subject == BIAS


@pytest.mark.parametrize("corner", CI)
def test_committed_bias_leakage_passes_bench(views_leak, corner):
    v = views_check.bench_leakage(corner, committed(corner), res=views_leak(BIAS, corner), cell=BIAS)
    assert v.ok, v.detail


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_bias_bench_leakage_factor_two_caught(bias_lib, views_leak, tmp_path, corner, factor):
    text = set_attr(bias_lib(corner).read_text(), "cell_leakage_power", lambda v: v * factor)
    v = views_check.bench_leakage(corner, write_copy(tmp_path, text), res=views_leak(BIAS, corner), cell=BIAS)
    assert not v.ok, v.detail


@pytest.mark.parametrize("side", [1, -1])
def test_bench_leakage_limit(tmp_path, side):
    """One bench current of 50 uA at 1.2 V (60000 nW): the entry just inside
    LEAK_REL passes, just past it fails, above and below."""
    res = {"vdd": 1.2, "currents": {"made-up": 50.0}}
    for rel, passes in ((views_check.LEAK_REL * 0.98, True), (views_check.LEAK_REL * 1.02, False)):
        text = set_attr(committed(CI[0]).read_text(), "cell_leakage_power",
                        lambda v: 60000.0 * (1 + side * rel))
        v = views_check.bench_leakage(CI[0], write_copy(tmp_path, text, f"{rel}.lib"), res=res, cell=BIAS)
        assert v.ok == passes, v.detail


@pytest.mark.parametrize("order", ["near_first", "far_first"])
@pytest.mark.parametrize("entry_at", ["low", "high"])
def test_bench_leakage_judges_the_worst_current(tmp_path, order, entry_at):
    """Two unequal bench currents, 3 % apart, in both orders, the entry at either
    one: the other is past LEAK_REL, so the verdict fails and names it."""
    lo, hi = 50.0, 51.5
    near, far = (lo, hi) if entry_at == "low" else (hi, lo)
    cur = {"near": near, "far": far} if order == "near_first" else {"far": far, "near": near}
    text = set_attr(committed(CI[0]).read_text(), "cell_leakage_power", lambda v: 1.2 * near * 1e3)
    v = views_check.bench_leakage(CI[0], write_copy(tmp_path, text), res={"vdd": 1.2, "currents": cur},
                                  cell=BIAS)
    assert not v.ok and "(far:" in v.detail, v.detail


@pytest.mark.parametrize("bad", [0.0, -5.0, math.nan, "x", None])
def test_bench_leakage_unmeasured_current_fails(tmp_path, bad):
    res = {"vdd": 1.2, "currents": {"a": 57.6, "b": bad}}
    v = views_check.bench_leakage(CI[0], committed(CI[0]), res=res, cell=BIAS)
    assert not v.ok and "could not decide" in v.detail


def test_bench_leakage_no_current_fails():
    v = views_check.bench_leakage(CI[0], committed(CI[0]), res={"vdd": 1.2, "currents": {}}, cell=BIAS)
    assert not v.ok and "could not decide" in v.detail


@pytest.mark.parametrize("case", ["views_empty.lib", "views_bias_garbled.lib"])
def test_bench_leakage_damaged_lib_fails(case):
    v = views_check.bench_leakage(CI[0], CASES / case, res={"vdd": 1.2, "currents": {"a": 57.6}}, cell=BIAS)
    assert not v.ok and "could not decide" in v.detail


def test_bench_leakage_wrong_cell_fails():
    v = views_check.bench_leakage(CI[0], committed(CI[0], X1), res={"vdd": 1.2, "currents": {"a": 57.6}},
                                  cell=BIAS)
    assert not v.ok and "no cell imc_bias" in v.detail


def test_bias_bench_leakage_crash_fails(tmp_path):
    v = views_check.bench_leakage(CI[0], committed(CI[0]), "schematic", tmp_path,
                                  override={X1: CASES / "views_x1_crash.spice"}, cell=BIAS)
    assert not v.ok and "could not decide" in v.detail


# --------------------------------------------------------------- OpenSTA ---

def test_committed_liberty_files_load_together_in_opensta(tmp_path):
    """Every committed Liberty file (both cells, both CI corners) in one OpenSTA
    session: no error or warning, every cell found."""
    v = liberty.sta_read_all(all_committed(), tmp_path)
    assert v.ok, v.detail
    assert f"{len(all_committed())} Liberty files" in v.detail


def test_one_library_name_in_two_files_caught(tmp_path):
    """Two files naming the same library make OpenSTA warn (why each file's
    library is named after the file)."""
    a = committed(CI[0])
    b = write_copy(tmp_path, committed(CI[0], X1).read_text().replace(
        f"library ({X1}__{CI[0]})", f"library ({BIAS}__{CI[0]})"))
    v = liberty.sta_read_all([a, b], tmp_path / "sta")
    assert not v.ok and "already exists" in v.detail, v.detail


@pytest.mark.parametrize("cell", [BIAS, X1])
@pytest.mark.parametrize("corner", CI)
def test_committed_liberty_sta_check(tmp_path, cell, corner):
    v = liberty.sta_check(committed(corner, cell), tmp_path, corner, cell=cell)
    assert v.ok, v.detail
    assert v.figures["leakage_W"]["sta"] == pytest.approx(
        liberty.read(committed(corner, cell))["cells"][cell]["leakage_power"] * 1e-9, rel=1e-6)


@pytest.mark.parametrize("case", ["views_empty.lib", "views_bias_garbled.lib"])
def test_bias_sta_check_damaged_fails(tmp_path, case):
    v = liberty.sta_check(CASES / case, tmp_path, CI[0], cell=BIAS)
    assert not v.ok


def test_bias_sta_check_reads_sta_verdict(tmp_path):
    """A file the reader takes but OpenSTA refuses (an unknown unit)."""
    text = committed(CI[0]).read_text().replace('voltage_unit : "1V"', 'voltage_unit : "1Q"')
    v = liberty.sta_check(write_copy(tmp_path, text), tmp_path / "sta", CI[0], cell=BIAS)
    assert not v.ok and "OpenSTA" in v.detail, v.detail


def test_sta_read_all_damaged_or_missing_fails(tmp_path):
    for paths in ([committed(CI[0]), CASES / "views_bias_garbled.lib"], [tmp_path / "none.lib"], []):
        v = liberty.sta_read_all(paths, tmp_path)
        assert not v.ok, paths


def test_sta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    v = liberty.sta_read_all(all_committed(), tmp_path / "sta")
    assert not v.ok and "sta" in v.detail
    v = liberty.sta_check(committed(CI[0]), tmp_path / "sta2", CI[0], cell=BIAS)
    assert not v.ok and "sta" in v.detail


# --------------------------------------------------------------- Verilog ---

def test_committed_bias_model_is_written_from_committed_liberty(tmp_path):
    libs = {k: committed(k) for k in CI}
    out = verilog.write(libs, tmp_path / f"{BIAS}.v", cell=BIAS)
    assert out.read_text() == verilog.model_path(BIAS).read_text()
    text = out.read_text()
    assert f"module {BIAS} (vbn, VDD, VSS);" in text and "assign vbn = 1'b1;" in text
    for k in CI:
        p = liberty.read(committed(k))["cells"][BIAS]["leakage_power"]
        assert f"{k}: static power (cell_leakage_power) {p:.2f} nW" in text


@pytest.mark.parametrize("damage", ["direction", "timing", "no_cell", "missing"])
def test_bias_model_refuses_a_wrong_liberty(tmp_path, damage):
    text = committed(CI[0]).read_text()
    if damage == "direction":
        p = write_copy(tmp_path, text.replace("direction : output", "direction : inout"))
    elif damage == "timing":
        p = write_copy(tmp_path, text.replace(
            "      related_ground_pin : VSS ;\n    }\n  }",
            '      related_ground_pin : VSS ;\n      timing () {\n        related_pin : "vbn" ;\n'
            "        timing_sense : positive_unate ;\n      }\n    }\n  }"))
    elif damage == "no_cell":
        p = committed(CI[0], X1)
    else:
        p = tmp_path / "none.lib"
    with pytest.raises(FlowError):
        verilog.write({CI[0]: p}, tmp_path / "m.v", cell=BIAS)


TESTBENCH = """`timescale 1ps/10fs
module tb;
  reg a;
  wire an = ~a;
  wire vb, vfloat, p1, n1, p2, n2, p3, n3;
  imc_bias b0 (.vbn(vb), .VDD(), .VSS());
  imc_sclbuf_x1 x1 (.inp(a), .inn(an), .outp(p1), .outn(n1), .vbn(vb), .VDD(), .VSS());
  imc_sclbuf_x1 x2 (.inp(p1), .inn(n1), .outp(p2), .outn(n2), .vbn(vb), .VDD(), .VSS());
  imc_sclbuf_x1 x3 (.inp(p2), .inn(n2), .outp(p3), .outn(n3), .vbn(vfloat), .VDD(), .VSS());
  initial begin
    a = 0;
    #1000 a = 1;
    #1000 $display("IMC vb=%b vfloat=%b p3=%b n3=%b", vb, vfloat, p3, n3);
    a = 0;
    #1000 $display("IMC vb=%b vfloat=%b p3=%b n3=%b", vb, vfloat, p3, n3);
    $finish;
  end
endmodule
"""


def test_verilog_models_compile_and_simulate_together(tmp_path):
    """Both committed models in iverilog (each alone, then together under a
    testbench): the bias cell's vbn is 1, a vbn without a bias cell is z, and a
    three-stage X1 chain on it follows its input."""
    models = [verilog.model_path(BIAS), verilog.model_path(X1)]
    for m in models:
        tools.run(["iverilog", "-g2005", "-gspecify", "-o", f"{m.stem}.vvp", str(m)], tmp_path)
    (tmp_path / "tb.v").write_text(TESTBENCH)
    tools.run(["iverilog", "-g2005", "-gspecify", "-o", "tb.vvp", "tb.v", *map(str, models)], tmp_path)
    cp = tools.run(["vvp", "-n", "tb.vvp"], tmp_path)
    got = re.findall(r"^IMC (.*)$", cp.stdout, re.M)
    assert got == ["vb=1 vfloat=z p3=1 n3=0", "vb=1 vfloat=z p3=0 n3=1"], cp.stdout


def test_bias_characterization_needs_only_the_bias_netlist(tmp_path, monkeypatch):
    """The flow runs the bias cell's characterization once the bias cell's own
    extraction is done (flow.CHARACTERIZE): it must not look up the X1's
    netlist, which may not be extracted yet."""
    from immuneclock import spice
    real = spice.netlist

    def only_bias(cell, source, corner=None):
        if cell != BIAS:
            raise AssertionError(f"the bias characterization looked up {cell}'s netlist")
        return real(cell, source, corner)

    monkeypatch.setattr(spice, "netlist", only_bias)
    ch = characterize.characterize_bias(CI[0], "schematic", tmp_path / "run")
    assert ch.idd_ua > 0 and 0 < ch.vbn < 1.2
