"""The spec data against the immuneclock library specification (version 2).

The specification's own values are read from its verbatim copy in docs/ (the
section 2 corner table and corner-RC pairs, the section 3 template numbers, the
section 6 table on equal terms, the section 8 limits and CI machine, the
section 11 figures) and compared with spec/immuneclock.yaml; each comparison
must also fail on a copy of the spec data with one value changed. Also: cell
names, the schematics' ports and device sizes (schematics written from the
specification, not derived from the layout), and a wrong kit name.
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
WORDS = {"zero": 0, "one": 1, "two": 2, "three": 3, "four": 4}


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
        "ci_cores": (r"CI ends within \d+ minutes on a machine of (\w+) cores",
                     lambda m: WORDS.get(m.group(1), None) if not m.group(1).isdigit()
                     else int(m.group(1))),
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


# Section 6: each row of the measured table, by the words the specification
# uses for it.
TABLE_ROWS = {"swing": "differential swing", "tail_current": "tail current", "delay": "delay",
              "greatest_toggle_rate": "greatest toggle rate",
              "peak_supply_current": "peak supply current", "peak_didt": "peak |di/dt|",
              "average_supply_current": "average supply current",
              "power_crossover": "power crossover"}


def doc_table(text: str) -> dict:
    """Section 6's measured table: its rows (in TABLE_ROWS order), the kit cell
    it compares with on equal terms, and whether that cell is extracted in the
    same style as the cell's at each corner."""
    s6 = " ".join(section(text, 6).split())
    ref = re.search(r"The (sg13g2_\w+) chain is compared on equal terms", s6)
    same = re.search(r"extracted from the kit's own layout of (sg13g2_\w+) by the same extraction, "
                     r"in the same style, as the cell's at that corner", s6)
    if not (ref and same and ref.group(1) == same.group(1)):
        raise AssertionError("specification section 6: the table on equal terms not read")
    return {"rows": [k for k, words in TABLE_ROWS.items() if words in s6],
            "reference_cell": ref.group(1), "reference_extraction": "corner_rc"}


def doc_commitments(text: str) -> dict:
    """Section 11's figures, each read from its own sentence, in the spec data's
    terms (commitments:)."""
    s = " ".join(section(text, 11).split())
    def one(pat: str) -> re.Match:
        m = re.search(pat, s)
        if not m:
            raise AssertionError(f"specification section 11: not read ({pat})")
        return m
    count = lambda w: WORDS[w] if w in WORDS else int(w)
    corners = one(r"judged per cell at (\w+) and (\w+) \(the swing at every corner of section 2\)")
    tg = one(r"X1 at least ([\d.]+) times the (sg13g2_\w+) chain's; X2 at least ([\d.]+) times; "
             r"X4 and every larger drive at least ([\d.]+) times")
    di = one(r"Peak \|di/dt\| of the supply: at most 1/(\d+) of the (sg13g2_\w+) chain's")
    cr = one(r"Power crossover \(section 6\): at most ([\d.]+) GHz at (\w+)\.")
    ar = one(r"Area \(LEF SIZE\): X1 and the bias cell each at most (\d+) times (sg13g2_\w+)'s; "
             r"X2 at most (\d+) times (sg13g2_\w+)'s; X4 at most (\d+) times (sg13g2_\w+)'s; "
             r"X8 and X16 at most (\d+) times the area of (\w+) and of (\w+) (sg13g2_\w+)\.")
    qc = one(r"Critical charge \(section 7\): every internal and output node of the cell's "
             r"four-stage chain at least the least node of the (sg13g2_\w+) chain")
    sw = one(r"Swing: every stage within \u00b1([\d.]+) % of its value at (\w+), at every corner")
    if len({int(ar.group(i)) for i in (1, 3, 5, 7)}) != 1:
        raise AssertionError("specification section 11: area factors differ; the spec data holds one")
    toggle = {"X1": _num(tg.group(1)), "X2": _num(tg.group(3))}
    toggle.update({d: _num(tg.group(4)) for d in ("X4", "X8", "X16")})
    b16 = ar.group(10)
    return {
        "corners": [corners.group(1), corners.group(2)],
        "toggle_ratio_min": toggle, "toggle_reference": tg.group(2),
        "didt_ratio_max": 1 / int(di.group(1)), "didt_reference": di.group(2),
        "crossover_GHz_max": _num(cr.group(1)), "crossover_corner": cr.group(2),
        "area_ratio_max": float(ar.group(1)),
        "area_kit_cells": {"X1": [ar.group(2)], "bias": [ar.group(2)], "X2": [ar.group(4)],
                           "X4": [ar.group(6)], "X8": [b16] * count(ar.group(8)),
                           "X16": [b16] * count(ar.group(9))},
        "critical_charge": {"at_least": "least_node", "of": qc.group(1)},
        "swing_rel_max": _num(sw.group(1)) / 100, "swing_reference": sw.group(2),
    }


# Section 2's corner-RC pairs, read against the corner table: the corner whose
# models are the slow devices takes the kit's high-R high-C extraction variant,
# the fast devices the low-R low-C one, every other corner the nominal style.
RC_BY_MODELS = {"mos_ss": "ngspice(hrhc)", "mos_ff": "ngspice(lrlc)"}
RC_NOMINAL = "ngspice()"


def rc_expected(corners: dict) -> dict:
    return {n: RC_BY_MODELS.get(c["models"], RC_NOMINAL) for n, c in corners.items()}


def commitment_mismatches(data: dict, text: str) -> list[str]:
    """Every difference between the spec data's section 6 table on equal terms
    (measured_table:) and section 11 figures (commitments:) and the
    specification's."""
    out = []
    want = doc_commitments(text)
    got = data.get("commitments") or {}
    ci = [n for n, c in (data.get("corners") or {}).items() if isinstance(c, dict) and c.get("run_by") == "ci"]
    if want["corners"] != ci or got.get("judged_at") != "ci":
        out.append(f"commitments: judged at {got.get('judged_at')} ({ci}) vs the specification's {want['corners']}")
    if got.get("swing_judged_at") != "all":
        out.append(f"commitments: swing judged at {got.get('swing_judged_at')}, not every corner")
    for k in ("toggle_ratio_min", "area_kit_cells", "critical_charge", "crossover_corner",
              "swing_reference"):
        if got.get(k) != want[k]:
            out.append(f"commitments {k}: {got.get(k)} vs the specification's {want[k]}")
    for k in ("didt_ratio_max", "crossover_GHz_max", "area_ratio_max", "swing_rel_max"):
        g = got.get(k)
        if not isinstance(g, (int, float)) or isinstance(g, bool) or abs(g - want[k]) > 1e-12:
            out.append(f"commitments {k}: {g} vs the specification's {want[k]}")
    mt = data.get("measured_table") or {}
    wt = doc_table(text)
    if wt["reference_cell"] != want["toggle_reference"] \
            or want["toggle_reference"] != want["didt_reference"]:
        out.append("specification: sections 6 and 11 name different reference cells")
    for k in ("rows", "reference_cell", "reference_extraction"):
        if mt.get(k) != wt[k]:
            out.append(f"measured_table {k}: {mt.get(k)} vs the specification's {wt[k]}")
    drives = {c.get("drive") for c in (data.get("cells") or {}).values() if c.get("kind") == "buffer"}
    for d in sorted(x for x in drives if x is not None):
        if d not in (got.get("toggle_ratio_min") or {}) or d not in (got.get("area_kit_cells") or {}):
            out.append(f"commitments: no figure for drive {d}")
    return out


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
    for name, style in rc_expected(want).items():
        if name in rc and rc[name] != style:
            out.append(f"corner-RC pair of {name} ({want[name]['models']}): {rc[name]!r}, "
                       f"the corner table asks {style!r}")
    lim = data.get("limits") or {}
    w = doc_limits(text)
    checks = [("drc_errors", w["drc_errors"]), ("liberty_rel", w["liberty"][0]),
              ("liberty_abs_ps", w["liberty"][1]), ("arc_rel", w["arc"][0]),
              ("arc_abs_ps", w["arc"][1]), ("ci_minutes", w["ci_minutes"]),
              ("ci_cores", w["ci_cores"])]
    for k, v in checks:
        g = lim.get(k)
        if not isinstance(g, (int, float)) or isinstance(g, bool) or abs(g - v) > 1e-12:
            out.append(f"limit {k}: {g} vs the specification's {v}")
    if w["vcompare_corners"] != ci_want:
        out.append(f"section 8 compares with the Verilog model at {w['vcompare_corners']}, "
                   f"the CI subset is {ci_want}")
    out += commitment_mismatches(data, text)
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


def _swap_rc(a, b):
    def f(d):
        rc = d["corner_rc"]
        rc[a], rc[b] = rc[b], rc[a]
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
    "ci_cores": (_set(["limits", "ci_cores", 4]), "ci_cores"),
    "ci_cores_removed": (_del("limits", "ci_cores"), "ci_cores"),
    # section 2's corner-RC pairs against the corner table
    "rc_slow_fast_swapped": (_swap_rc("slow_1p08V_125C", "fast_1p32V_m40C"), "corner-RC pair of slow"),
    "rc_typ_variant": (_set(["corner_rc", "typ_1p20V_25C", "ngspice(hrhc)"]), "corner-RC pair of typ"),
    "rc_sf_variant": (_set(["corner_rc", "sf_1p20V_25C", "ngspice(lrlc)"]), "corner-RC pair of sf"),
    "rc_fs_variant": (_set(["corner_rc", "fs_1p20V_25C", "ngspice(hrlc)"]), "corner-RC pair of fs"),
    "rc_slow_nominal": (_set(["corner_rc", "slow_1p08V_125C", "ngspice()"]), "corner-RC pair of slow"),
    "rc_fast_high_c": (_set(["corner_rc", "fast_1p32V_m40C", "ngspice(lrhc)"]), "corner-RC pair of fast"),
    # section 6: the table on equal terms
    "table_reference": (_set(["measured_table", "reference_cell", "sg13g2_buf_8"]), "reference_cell"),
    "table_extraction": (_set(["measured_table", "reference_extraction", "nominal"]), "reference_extraction"),
    "table_row_removed": (_set(["measured_table", "rows", ["swing", "tail_current", "delay",
                                "greatest_toggle_rate", "peak_supply_current", "peak_didt",
                                "average_supply_current"]]), "measured_table rows"),
    # section 11: the figures the library commits to
    "toggle_x1": (_set(["commitments", "toggle_ratio_min", "X1", 0.9]), "toggle_ratio_min"),
    "toggle_x2": (_set(["commitments", "toggle_ratio_min", "X2", 1.0]), "toggle_ratio_min"),
    "toggle_x4": (_set(["commitments", "toggle_ratio_min", "X4", 1.2]), "toggle_ratio_min"),
    "toggle_x16": (_set(["commitments", "toggle_ratio_min", "X16", 1.1]), "toggle_ratio_min"),
    "didt": (_set(["commitments", "didt_ratio_max", 0.05]), "didt_ratio_max"),
    "crossover_GHz": (_set(["commitments", "crossover_GHz_max", 2.5]), "crossover_GHz_max"),
    "crossover_corner": (_set(["commitments", "crossover_corner", "slow_1p08V_125C"]), "crossover_corner"),
    "area_ratio": (_set(["commitments", "area_ratio_max", 5.0]), "area_ratio_max"),
    "area_x1_cell": (_set(["commitments", "area_kit_cells", "X1", ["sg13g2_buf_8"]]), "area_kit_cells"),
    "area_bias_cell": (_set(["commitments", "area_kit_cells", "bias", ["sg13g2_buf_2"]]), "area_kit_cells"),
    "area_x16_count": (_set(["commitments", "area_kit_cells", "X16", ["sg13g2_buf_16"] * 3]), "area_kit_cells"),
    "critical_charge_of": (_set(["commitments", "critical_charge", "of", "sg13g2_buf_8"]), "critical_charge"),
    "swing_rel": (_set(["commitments", "swing_rel_max", 0.2]), "swing_rel_max"),
    "swing_reference": (_set(["commitments", "swing_reference", "slow_1p08V_125C"]), "swing_reference"),
    "judged_at": (_set(["commitments", "judged_at", "all"]), "judged at"),
    "swing_judged_at": (_set(["commitments", "swing_judged_at", "ci"]), "swing judged"),
    "drive_without_figure": (_set(["cells", "imc_sclbuf_x4", "drive", "X3"]), "drive X3"),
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


# The specification's side: one figure changed in a copy of its text fails the
# comparison with the spec data as it is.
DOC_CHANGES = {
    "ci_cores": ("on a machine of 2 cores", "on a machine of 4 cores", "ci_cores"),
    "toggle_x1": ("X1 at least 1.0 times", "X1 at least 0.9 times", "toggle_ratio_min"),
    "toggle_x4": ("at least 1.25 times", "at least 1.3 times", "toggle_ratio_min"),
    "didt": ("at most 1/25 of", "at most 1/20 of", "didt_ratio_max"),
    "crossover": ("at most 2 GHz at typ_1p20V_25C", "at most 3 GHz at typ_1p20V_25C", "crossover_GHz_max"),
    "area": ("X2 at most 4 times sg13g2_buf_8's", "X2 at most 4 times sg13g2_buf_4's", "area_kit_cells"),
    "area_count": ("the area of two and of four", "the area of two and of three", "area_kit_cells"),
    "swing": ("within \u00b115 %", "within \u00b120 %", "swing_rel_max"),
    "slow_models": ("| slow_1p08V_125C | mos_ss |", "| slow_1p08V_125C | mos_tt |", "corner-RC pair of slow"),
    "table_row": ("its peak |di/dt| of the supply, ", "", "measured_table rows"),
}


@pytest.mark.parametrize("kind", sorted(DOC_CHANGES))
def test_specification_figure_changed_copy_fails(spec_data, doc, kind):
    old, new, word = DOC_CHANGES[kind]
    assert doc.count(old) == 1, f"{kind}: {old!r} found {doc.count(old)} times"
    found = mismatches(spec_data, doc.replace(old, new))
    assert any(word in m for m in found), found


def test_commitments_read_from_specification(spec_data, doc):
    """Section 11 in numbers, as the specification states them."""
    w = doc_commitments(doc)
    assert w["toggle_ratio_min"] == {"X1": 1.0, "X2": 1.1, "X4": 1.25, "X8": 1.25, "X16": 1.25}
    assert w["didt_ratio_max"] == pytest.approx(1 / 25)
    assert (w["crossover_GHz_max"], w["crossover_corner"]) == (2.0, "typ_1p20V_25C")
    assert w["area_ratio_max"] == 4.0 and w["area_kit_cells"]["X16"] == ["sg13g2_buf_16"] * 4
    assert w["swing_rel_max"] == pytest.approx(0.15)
    assert doc_limits(doc)["ci_cores"] == 2 == spec_data["limits"]["ci_cores"]
    assert commitment_mismatches(spec_data, doc) == []


def test_corner_rc_direction(spec_data, doc):
    """Section 2's corner-RC pairs follow the corner table: slow devices with the
    high-R high-C variant, fast devices with the low-R low-C one, the others
    nominal; and the kit's Magic set-up gives those variants the greater and the
    smaller Metal1 area capacitance than the nominal style."""
    corners = doc_corners(doc)
    assert spec_data["corner_rc"] == rc_expected(corners)
    cap = _metal1_area_cap()
    assert cap["hrhc"] > cap[""] > cap["lrlc"], cap
    for name, c in corners.items():
        v = spec.rc_variant(name)
        if c["models"] == "mos_ss":
            assert cap[v] == max(cap.values()), (name, v)
        elif c["models"] == "mos_ff":
            assert cap[v] == min(cap.values()), (name, v)
        else:
            assert v == ""


def _metal1_area_cap() -> dict:
    """{variant: Metal1-to-substrate area capacitance} from the kit's Magic
    extraction set-up (each 'variants' block of style ngspice)."""
    tech = spec.kit_file("libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    out, current = {}, []
    for ln in tech.splitlines():
        tok = ln.split()
        if tok[:1] == ["variants"]:
            current = [] if tok[1:] == ["*"] else re.findall(r"\(([^)]*)\)", " ".join(tok[1:]))
        elif tok[:3] == ["defaultareacap", "allm1", "metal1"]:
            for v in current:
                out.setdefault(v, float(tok[3]))
    if not {"", "hrhc", "lrlc"} <= set(out):
        raise AssertionError(f"Metal1 area capacitance not read for every variant: {out}")
    return out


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
    """Section 3: 'NWell and pSD edges stated' (numbers in the spec data). The
    NWell's top reaches the kit's distance past the VDD edge, as the kit's rows
    draw it; every other edge lies inside the cell height."""
    t = spec_data["template"]
    h = spec.cell_height()
    for layer, edges in (("nwell", ("bottom", "row_bottom", "top")), ("psd", ("bottom", "top"))):
        for edge in edges:
            v = t[layer][edge]
            assert isinstance(v, (int, float)) and not isinstance(v, bool), f"{layer}.{edge} not stated: {v!r}"
            top = h + t["kit_row"]["nwell_top"] if (layer, edge) == ("nwell", "top") else h
            assert 0 <= v <= top + 1e-9, (layer, edge, v)
    assert t["nwell"]["top"] == pytest.approx(h + t["kit_row"]["nwell_top"])
    assert t["nwell"]["bottom"] <= t["nwell"]["row_bottom"] == pytest.approx(
        (t["kit_row"]["rows"] - 1) * t["kit_row"]["height"] + t["kit_row"]["nwell_bottom"])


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
