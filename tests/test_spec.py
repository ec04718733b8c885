"""The spec data against the immuneclock library specification.

The specification's own values are read from its verbatim copy in docs/ (the
section 2 corner table, the section 3 template numbers, the section 8 limits)
and compared with spec/immuneclock.yaml; each comparison must also fail on a
copy of the spec data with one value changed. Also: cell names, the ports and
device sizes of the schematics (written from the specification, not derived
from the layout), and a wrong kit name.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest
import yaml

from immuneclock import spec, spice
from immuneclock.spec import FlowError

REPO = Path(__file__).resolve().parent.parent
SPEC_DOC = REPO / "docs" / "specification.md"
WORDS = {"zero": 0, "one": 1, "two": 2}


# ------------------------------------------------------ the specification ---

def section(text: str, n: int) -> str:
    m = re.search(rf"(?ms)^## {n}\.[^\n]*\n(.*?)(?=^## |\Z)", text)
    if not m:
        raise AssertionError(f"specification: no section {n}")
    return m.group(1)


def _num(s: str) -> float:
    return float(s.replace("\u2212", "-").replace("\u2013", "-"))


def doc_corners(text: str) -> dict:
    """Section 2's corner table: {name: {models, vdd, temp, run_by}} in table order."""
    out = {}
    for line in section(text, 2).splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) != 5 or cols[0] in ("corner", "") or set(cols[0]) <= set("-"):
            continue
        name, models, supply, temp, run_by = cols
        v = re.fullmatch(r"([\d.]+)\s*V", supply)
        t = re.fullmatch(r"([\u2212\-]?\d+)\s*\u00b0C", temp)
        if not (v and t):
            raise AssertionError(f"specification: corner row not read: {line!r}")
        out[name] = {"models": models, "vdd": _num(v.group(1)), "temp": _num(t.group(1)),
                     "run_by": "ci" if run_by == "CI" else run_by}
    if not out:
        raise AssertionError("specification: no corner table in section 2")
    return out


def doc_devices(text: str) -> list[str]:
    first = next(ln for ln in section(text, 2).splitlines() if ln.startswith("- Devices:"))
    return re.findall(r"\b(sg13_\w+|ptap1|ntap1)\b", first)


def doc_limits(text: str) -> dict:
    """Section 8's limits, each read from its own sentence."""
    s8 = " ".join(section(text, 8).split())
    pats = {
        "drc_errors": (r"reports (\w+) errors", lambda m: WORDS.get(m.group(1), m.group(1))),
        "liberty": (r"Liberty figure lies within ([\d.]+) % \(or ([\d.]+) ps\)",
                    lambda m: (_num(m.group(1)) / 100, _num(m.group(2)))),
        "arc": (r"re-simulates within ([\d.]+) % or ([\d.]+) ps",
                lambda m: (_num(m.group(1)) / 100, _num(m.group(2)))),
        "ci_minutes": (r"CI ends within (\d+) minutes", lambda m: _num(m.group(1))),
        "vcompare_corners": (r"matches the Verilog model at (\w+) and (\w+)",
                             lambda m: [m.group(1), m.group(2)]),
    }
    out = {}
    for k, (pat, conv) in pats.items():
        m = re.search(pat, s8)
        if not m:
            raise AssertionError(f"specification section 8: {k} not read ({pat})")
        out[k] = conv(m)
    return out


def doc_template(text: str) -> dict:
    s3 = " ".join(section(text, 3).split())
    track = re.search(r"whole number of ([\d.]+) µm tracks", s3)
    site = re.search(r"SITE, ([\d.]+) µm wide", s3)
    m2 = re.search(r"Metal2 pitch is ([\d.]+) µm", s3)
    if not (track and site and m2):
        raise AssertionError("specification section 3: template numbers not read")
    return {"track": _num(track.group(1)), "site": _num(site.group(1)), "m2_pitch": _num(m2.group(1))}


def mismatches(data: dict, text: str) -> list[str]:
    """Every difference between the spec data and the specification's section 2
    corners, CI subset and corner-RC pairs and section 8 limits."""
    out = []
    want = doc_corners(text)
    got = data.get("corners") or {}
    if list(got) != list(want):
        out.append(f"corners: {list(got)} vs the specification's {list(want)}")
    for name, w in want.items():
        g = got.get(name)
        if not isinstance(g, dict):
            continue
        if g.get("models") != w["models"]:
            out.append(f"corner {name}: models {g.get('models')} vs {w['models']}")
        if not isinstance(g.get("vdd"), (int, float)) or abs(g["vdd"] - w["vdd"]) > 1e-9:
            out.append(f"corner {name}: supply {g.get('vdd')} vs {w['vdd']}")
        if not isinstance(g.get("temp"), (int, float)) or abs(g["temp"] - w["temp"]) > 1e-9:
            out.append(f"corner {name}: temperature {g.get('temp')} vs {w['temp']}")
        if g.get("run_by") != w["run_by"]:
            out.append(f"corner {name}: run by {g.get('run_by')} vs {w['run_by']}")
    ci_got = [n for n, c in got.items() if isinstance(c, dict) and c.get("run_by") == "ci"]
    ci_want = [n for n, c in want.items() if c["run_by"] == "ci"]
    if ci_got != ci_want:
        out.append(f"CI subset: {ci_got} vs {ci_want}")
    rc = data.get("corner_rc") or {}
    if sorted(rc) != sorted(want):
        out.append(f"corner-RC pairs for {sorted(rc)} vs the corners {sorted(want)}")
    for name, style in rc.items():
        if not isinstance(style, str) or not style.strip():
            out.append(f"corner-RC pair of {name}: no extraction named")
    lim = data.get("limits") or {}
    w = doc_limits(text)
    checks = [("drc_errors", w["drc_errors"]), ("liberty_rel", w["liberty"][0]),
              ("liberty_abs_ps", w["liberty"][1]), ("arc_rel", w["arc"][0]),
              ("arc_abs_ps", w["arc"][1]), ("ci_minutes", w["ci_minutes"])]
    for k, v in checks:
        g = lim.get(k)
        if not isinstance(g, (int, float)) or isinstance(g, bool) or abs(g - v) > 1e-12:
            out.append(f"limit {k}: {g} vs the specification's {v}")
    if w["vcompare_corners"] != ci_want:
        out.append(f"section 8 compares with the Verilog model at {w['vcompare_corners']}, "
                   f"the CI subset is {ci_want}")
    return out


# ------------------------------------------------------------- the tests ---

@pytest.fixture(scope="module")
def doc() -> str:
    return SPEC_DOC.read_text()


def test_specification_copy_is_the_specification(doc):
    assert doc.startswith("# immuneclock library specification")
    assert len(doc_corners(doc)) == 5


def test_corners_match_specification(spec_data, doc):
    assert mismatches(spec_data, doc) == []


def test_ci_subset_matches_specification(spec_data, doc):
    assert spec.ci_corners() == [n for n, c in doc_corners(doc).items() if c["run_by"] == "ci"]
    assert spec.all_corners() == list(doc_corners(doc))


def _set(path):
    def f(d):
        node = d
        for k in path[:-2]:
            node = node[k]
        node[path[-2]] = path[-1]
    return f


def _del(*keys):
    def f(d):
        node = d
        for k in keys[:-1]:
            node = node[k]
        del node[keys[-1]]
    return f


MUTATIONS = {
    "supply": (_set(["corners", "slow_1p08V_125C", "vdd", 1.10]), "supply"),
    "temperature": (_set(["corners", "fast_1p32V_m40C", "temp", -30]), "temperature"),
    "models": (_set(["corners", "typ_1p20V_25C", "models", "mos_ss"]), "models"),
    "ci_subset_added": (_set(["corners", "fast_1p32V_m40C", "run_by", "ci"]), "CI subset"),
    "ci_subset_removed": (_set(["corners", "slow_1p08V_125C", "run_by", "make corners"]), "CI subset"),
    "corner_removed": (_del("corners", "fs_1p20V_25C"), "corners"),
    "rc_pair_removed": (_del("corner_rc", "sf_1p20V_25C"), "corner-RC"),
    "rc_pair_empty": (_set(["corner_rc", "typ_1p20V_25C", ""]), "corner-RC"),
    "drc_errors": (_set(["limits", "drc_errors", 1]), "drc_errors"),
    "liberty_rel": (_set(["limits", "liberty_rel", 0.015]), "liberty_rel"),
    "liberty_abs_ps": (_set(["limits", "liberty_abs_ps", 0.6]), "liberty_abs_ps"),
    "arc_rel": (_set(["limits", "arc_rel", 0.04]), "arc_rel"),
    "arc_abs_ps": (_set(["limits", "arc_abs_ps", 2.5]), "arc_abs_ps"),
    "ci_minutes": (_set(["limits", "ci_minutes", 90]), "ci_minutes"),
}


@pytest.mark.parametrize("kind", sorted(MUTATIONS))
def test_changed_spec_data_copy_fails(kind, spec_copy, doc):
    """A copy of the spec data with one value changed fails the comparison,
    naming what changed; the unchanged copy passes."""
    assert mismatches(spec.load(str(spec_copy)), doc) == []
    data = copy.deepcopy(yaml.safe_load(spec_copy.read_text()))
    change, word = MUTATIONS[kind]
    change(data)
    bad = spec_copy.with_name(f"changed_{kind}.yaml")
    bad.write_text(yaml.safe_dump(data, sort_keys=False))
    found = mismatches(spec.load(str(bad)), doc)
    assert found, f"{kind}: the changed copy passed"
    assert any(word in m for m in found), found


def test_specification_changed_copy_fails(spec_data, doc):
    """The other side: the specification's table with one supply changed."""
    changed = doc.replace("| slow_1p08V_125C | mos_ss | 1.08 V |", "| slow_1p08V_125C | mos_ss | 1.09 V |")
    assert changed != doc
    assert any("supply" in m for m in mismatches(spec_data, changed))


def _magic_extract_styles() -> set[str]:
    """The extraction styles of the kit's Magic set-up: 'ngspice(variant)'."""
    tech = spec.kit_file("libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    out = set()
    for m in re.finditer(r"(?m)^\s*style\s+(\S+)(?:\s+variants\s+(.*))?$", tech):
        variants = re.findall(r"\(([^)]*)\)", m.group(2) or "()")
        out.update(f"{m.group(1)}({v})" for v in variants)
    if not out:
        raise AssertionError("no extraction style read from the kit's Magic set-up")
    return out


def rc_mismatches(data: dict, styles: set[str]) -> list[str]:
    return [f"{c}: {s!r} is not an extraction style of the kit's Magic set-up"
            for c, s in (data.get("corner_rc") or {}).items() if s not in styles]


def test_corner_rc_pairs(spec_data, doc):
    """Each corner of section 2 pairs with one extraction style that the kit's
    Magic set-up has; a made-up style fails."""
    styles = _magic_extract_styles()
    assert sorted(spec_data["corner_rc"]) == sorted(doc_corners(doc))
    assert rc_mismatches(spec_data, styles) == []
    for c in spec_data["corner_rc"]:
        assert spice.pex_name("imc_bias", c).startswith("imc_bias.pex")
    bad = copy.deepcopy(spec_data)
    bad["corner_rc"]["slow_1p08V_125C"] = "ngspice(nosuchrc)"
    assert rc_mismatches(bad, styles) == ["slow_1p08V_125C: 'ngspice(nosuchrc)' is not an "
                                          "extraction style of the kit's Magic set-up"]


def test_devices_match_specification(spec_data, doc):
    assert spec_data["library"]["devices"] == doc_devices(doc)
    assert doc_devices(doc) == ["sg13_lv_nmos", "sg13_lv_pmos", "ptap1", "ntap1"]


def test_template_numbers_match_specification(spec_data, doc):
    t = spec_data["template"]
    w = doc_template(doc)
    assert t["track"] == w["track"]
    assert t["site"]["width"] == w["site"]
    assert t["diff_pins"]["pitch"] == w["m2_pitch"]
    assert isinstance(t["height_tracks"], int) and t["height_tracks"] > 0
    assert spec.cell_height() == pytest.approx(t["track"] * t["height_tracks"])
    h = t["hardening"]
    for k in ("min_complementary_drain_spacing", "ring_width", "max_tie_distance"):
        assert isinstance(h[k], (int, float)) and h[k] > 0, k


def test_template_edges_stated(spec_data):
    """Section 3: 'NWell and pSD edges stated' (numbers in the spec data)."""
    t = spec_data["template"]
    for layer in ("nwell", "psd"):
        for edge in ("bottom", "top"):
            v = t[layer][edge]
            assert isinstance(v, (int, float)) and not isinstance(v, bool), f"{layer}.{edge} not stated: {v!r}"
            assert 0 <= v <= spec.cell_height()


def test_deck_header_follows_corner(spec_data):
    """Section 2's models, supply and temperature reach every ngspice deck."""
    for name, c in spec_data["corners"].items():
        h = spice.header(name, [])
        assert f".lib cornerMOSlv.lib {c['models']}\n" in h
        assert f".temp {c['temp']}\n" in h
        assert f".param vdd={c['vdd']}\n" in h


# ------------------------------------------------------------ cell names ---

def kit_cell_names() -> set[str]:
    lef = spec.kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    names = set(re.findall(r"(?m)^MACRO\s+(\S+)", lef))
    if len(names) < 10:
        raise AssertionError("kit standard-cell names not read")
    return names


def name_problems(names: list[str], prefix: str, kit_names: set[str]) -> list[str]:
    out = []
    for n in names:
        if not n.startswith(prefix):
            out.append(f"{n}: no prefix {prefix}")
        if n.startswith("sg13g2_") or n in kit_names:
            out.append(f"{n}: a kit cell's name")
    return out


def test_cell_names(spec_data):
    prefix = spec_data["library"]["prefix"]
    assert prefix == "imc_"
    names = list(spec_data["cells"]) + ["imc_array", spec_data["template"]["site"]["name"]]
    kit = kit_cell_names()
    assert name_problems(names, prefix, kit) == []
    assert name_problems(["sg13g2_buf_4"], prefix, kit) == ["sg13g2_buf_4: no prefix imc_",
                                                            "sg13g2_buf_4: a kit cell's name"]
    assert name_problems(["imc_x", "bufx"], prefix, kit) == ["bufx: no prefix imc_"]


# ---------------------------------------------------------- the schematics ---

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def si(text: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise AssertionError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * (_SI[m.group(2)] if m.group(2) else 1.0)


def read_schematic(text: str, cell: str) -> tuple[list[str], dict]:
    """(ports, {device: {model, d, g, s, b, w, l, nf}}) of `.subckt cell`; w and l in um."""
    lines, cur = [], ""
    for raw in text.splitlines():
        ln = raw.split(";")[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+"):
            cur += " " + ln.lstrip()[1:]
        else:
            if cur:
                lines.append(cur)
            cur = ln
    if cur:
        lines.append(cur)
    ports, devices, inside = None, {}, False
    for ln in lines:
        tok = ln.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports, inside = [t for t in tok[2:] if "=" not in t], True
        elif inside and tok[0].lower() == ".ends":
            break
        elif inside and tok[0][0].lower() == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            par = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
            model, nodes = pos[-1], pos[:-1]
            d = {"model": model, "nodes": nodes, "params": par}
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if len(nodes) != 4:
                    raise AssertionError(f"{tok[0]}: {len(nodes)} terminals")
                d.update(dict(zip("dgsb", nodes)))
                d["w"] = si(par["w"]) * 1e6
                d["l"] = si(par["l"]) * 1e6
                d["nf"] = int(si(par.get("ng", par.get("nf", "1"))))
            devices[tok[0][1:]] = d
    if ports is None:
        raise AssertionError(f"no .subckt {cell}")
    return ports, devices


def schematic_problems(cell: dict, text: str, devices_allowed: list[str]) -> list[str]:
    out = []
    name = cell["name"]
    ports, devs = read_schematic(text, name)
    want_ports = [p["name"] for p in cell["ports"]]
    if ports != want_ports:
        out.append(f"{name}: ports {ports} vs the spec data's {want_ports}")
    mos = {k: v for k, v in devs.items() if v["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")}
    for k, v in devs.items():
        if v["model"] not in devices_allowed:
            out.append(f"{name}: device {k} of model {v['model']}, not a device of section 2")
    if sorted(mos) != sorted(cell["devices"]):
        out.append(f"{name}: devices {sorted(mos)} vs the spec data's {sorted(cell['devices'])}")
    for k, want in cell["devices"].items():
        got = mos.get(k)
        if not got:
            continue
        for f in ("model", "d", "g", "s", "b", "nf"):
            if got[f] != want[f]:
                out.append(f"{name}.{k}: {f} {got[f]} vs {want[f]}")
        for f in ("w", "l"):
            if abs(got[f] - want[f]) > 1e-9 * max(1.0, want[f]):
                out.append(f"{name}.{k}: {f} {got[f]:g} vs {want[f]:g}")
    return out


BUILT = spec.built_cells()


@pytest.mark.parametrize("cell", BUILT)
def test_schematic_ports_and_sizes(cell, spec_data):
    """Every built cell has its schematic (written from the specification, not
    derived from the layout), whose ports (in order) and device sizes equal the
    spec data's."""
    p = REPO / "cells" / cell / f"{cell}.spice"
    assert p.is_file(), f"schematic missing: {p}"
    c = spec.cell(cell)
    assert schematic_problems(c, p.read_text(), spec_data["library"]["devices"]) == []


@pytest.mark.parametrize("cell", BUILT)
def test_schematic_damaged_copies_fail(cell, spec_data, tmp_path):
    """Copies with one W changed, one L changed, two ports swapped, one terminal
    moved, or a foreign device each fail the schematic comparison."""
    c = spec.cell(cell)
    text = (REPO / "cells" / cell / f"{cell}.spice").read_text()
    allowed = spec_data["library"]["devices"]
    dev = sorted(c["devices"])[0]
    w = c["devices"][dev]["w"]
    line = next(ln for ln in text.splitlines() if ln.split() and ln.split()[0] == f"X{dev}")
    cases = {
        "w": text.replace(line, re.sub(r"(?i)\bw=\S+", f"w={w * 1.01:g}u", line)),
        "l": text.replace(line, re.sub(r"(?i)\bl=(\S+)u", lambda m: f"l={float(m.group(1)) + 0.01:g}u", line)),
        "terminal": text.replace(line, " ".join([line.split()[0], "cutnode"] + line.split()[2:])),
        "foreign": text.replace(f".ends {cell}", f"XR9 VDD VSS rppd w=1u l=1u\n.ends {cell}"),
    }
    ports = [p["name"] for p in c["ports"]]
    hdr = f".subckt {cell} " + " ".join(ports)
    sw = ports[:]
    sw[0], sw[1] = sw[1], sw[0]
    cases["ports"] = text.replace(hdr, f".subckt {cell} " + " ".join(sw))
    for kind, bad in cases.items():
        assert bad != text, f"{kind}: nothing changed"
        (tmp_path / f"{cell}_{kind}.spice").write_text(bad)
        assert schematic_problems(c, bad, allowed), f"{kind}: the damaged copy passed"


# --------------------------------------------------------------- the kit ---

def test_wrong_kit_name_one_line_error(spec_copy, monkeypatch):
    """A made-up kit name in a copy of the spec data gives one FlowError line."""
    data = yaml.safe_load(spec_copy.read_text())
    data["library"]["kit"] = "nokit"
    spec_copy.write_text(yaml.safe_dump(data, sort_keys=False))
    spec.load.cache_clear()
    try:
        monkeypatch.setattr(spec, "SPEC_FILE", spec_copy)
        with pytest.raises(FlowError) as e:
            spec.kit_root()
        msg = str(e.value)
        assert "nokit" in msg and "\n" not in msg
        monkeypatch.undo()
        spec.load.cache_clear()
        assert spec.kit_root().name == "ihp-sg13g2"
    finally:
        monkeypatch.undo()
        spec.load.cache_clear()


def test_missing_kit_path_one_line_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FlowError) as e:
        spec.kit_root()
    assert str(tmp_path) in str(e.value) and "\n" not in str(e.value)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FlowError) as e:
        spec.kit_root()
    assert "PDK_ROOT" in str(e.value)
