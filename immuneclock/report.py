"""The short report (docs/report.md), the cross-check of its figures (the
`xcheck` gate) and the check that the committed report is the run's.

Every figure in the report comes from build/signoff/verdicts.json, the verdicts of
one `python3 -m immuneclock signoff` run, and the report names that run (its
command, corners and commit, from build/signoff/run.json). The section "Model
against extraction" comes from build/model/model.json, written by `python3 -m
immuneclock model` from that run's verdicts (their sha256 must match) and its
extracted netlists, and names its own command and commit. The section "Speed
after extraction" (issue 7 of this project, layout for speed) comes from the
same run's verdicts: the X1 chain's toggle rate on the schematics (gate
toggle_schematic) and on the extraction (gate table), their ratio against
measured_table.pex_toggle_kept_min, and each net's capacitance (gate netcap).

xcheck: before a figure is reported it is compared with a second bench of the
same quantity that shares no measuring, netlist-writing or stimulus code with
the simulation gate (immuneclock/xbench.py: its own deck, stimulus, measuring
points and reading). Each figure is judged on its own: every stage's delay
(stages 1-4, rising and falling), every stage's tail current and the reference
current in both settled states, every stage's least and greatest swing, and the
bias cell's stated DC test (vbn, reference and tail current, X1's swing).

`report --check`: the report regenerated from the run's verdicts (and the model
comparison made from them) must equal the committed one, each figure within
the Liberty tolerance of section 8 (limits liberty_rel, or liberty_abs_ps for a
figure in ps), every other line equal, the commits of the "Made by" lines and
the run-time lines set aside."""
from __future__ import annotations

import json
import re
from pathlib import Path

from . import modelcheck, netcap, sizing, spec, table
from .spec import FlowError
from .verdict import Verdict

X1 = "imc_sclbuf_x1"
BIAS = "imc_bias"
REPORT = spec.REPO / "docs" / "report.md"
SIGNOFF = spec.BUILD / "signoff"          # the run's verdicts.json and run.json
MODEL = modelcheck.OUT_DIR / "model.json"  # `python3 -m immuneclock model` on that run
STAGES = (1, 2, 3, 4)
EDGES = ("rise", "fall")
STATES = ("high", "low")

# Tolerances of the cross-check (relative). The two benches simulate the same
# circuit with their own code: measured, the delays agree within 0.05 % and the
# currents, swings and vbn within 0.001 % at both CI corners. Each tolerance is
# far tighter than a factor of two.
XCHECK_TOL = {"delay": 0.02, "itail": 0.005, "iref": 0.005, "swing": 0.005, "vbn": 0.005}


def load_verdicts(path: Path) -> list[dict]:
    """The run's verdicts.json (modelcheck.read_verdicts: a list of verdicts,
    each with its gate; else FlowError)."""
    return modelcheck.read_verdicts(path)


def _find(verdicts: list[dict], gate: str, subject: str, corner: str) -> dict:
    hits = [v for v in verdicts if v.get("gate") == gate and v.get("subject") == subject
            and v.get("corner") == corner]
    if len(hits) != 1:
        raise FlowError(f"{len(hits)} verdicts for {gate} {subject} {corner}, expected one")
    return hits[0]


def _num(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or x != x:
        raise FlowError(f"{what}: not a measured number ({x!r})")
    return float(x)


def _mean(xs: list[float]) -> float:
    if not xs:
        raise FlowError("nothing to average")
    return sum(xs) / len(xs)


def _get(d, *keys, what: str):
    for k in keys:
        if not isinstance(d, dict) or k not in d:
            raise FlowError(f"{what}: missing")
        d = d[k]
    return d


# ----------------------------------------------------------------- xcheck ---

def _stage(ind: dict, k: int) -> dict:
    st = ind.get("stages") if isinstance(ind, dict) else None
    if not isinstance(st, dict):
        raise FlowError("independent bench: no stages")
    s = st.get(k, st.get(str(k)))
    if not isinstance(s, dict):
        raise FlowError(f"independent bench: no stage {k}")
    return s


def pairs(verdicts: list[dict], corner: str, ind: dict) -> dict[str, tuple[float, float]]:
    """{figure name: (reported, independent)} at one corner. The name's first
    word is the quantity (its tolerance in XCHECK_TOL). `ind` is the independent
    bench's result (xbench.run)."""
    sw = _find(verdicts, "swing", X1, corner).get("figures") or {}
    b = _find(verdicts, "bias_dc", BIAS, corner).get("figures") or {}
    out: dict[str, tuple[float, float]] = {}
    for k in STAGES:
        s = _stage(ind, k)
        for e in EDGES:
            out[f"delay stage{k} {e} (ps)"] = (
                _num(_get(sw, "delay_ps", str(k), e, what=f"chain delay stage {k} {e}"), "chain delay"),
                _num(_get(s, "delay", e, what=f"independent delay stage {k} {e}"), "independent delay"))
        for state in STATES:
            out[f"itail stage{k} {state} (uA)"] = (
                _num(_get(sw, "itail_uA", str(k), state, what=f"chain tail stage {k} {state}"), "chain tail"),
                _num(_get(s, "itail", state, what=f"independent tail stage {k} {state}"), "independent tail"))
        least, greatest = _get(sw, "swing_per_stage_V", f"stage{k}", what=f"chain swing stage {k}")
        xs = [_num(_get(s, "swing", state, what=f"independent swing stage {k}"), "independent swing")
              for state in STATES]
        out[f"swing stage{k} least (V)"] = (_num(least, "chain swing"), min(xs))
        out[f"swing stage{k} greatest (V)"] = (_num(greatest, "chain swing"), max(xs))
    for state in STATES:
        out[f"iref chain {state} (uA)"] = (
            _num(_get(sw, "iref_chain_uA", state, what=f"chain reference {state}"), "chain reference"),
            _num(_get(ind, "iref", state, what=f"independent reference {state}"), "independent reference"))
    s1 = _stage(ind, 1)
    out["vbn bias_dc (V)"] = (_num(b.get("vbn"), "bias_dc vbn"), _num(ind.get("vbn"), "independent vbn"))
    out["iref bias_dc (uA)"] = (_num(b.get("iref"), "bias_dc iref"),
                                _num(_get(ind, "iref", "high", what="independent reference"), "iref"))
    out["itail bias_dc (uA)"] = (_num(b.get("itail"), "bias_dc itail"),
                                 _num(_get(s1, "itail", "high", what="independent tail"), "itail"))
    out["swing bias_dc (V)"] = (_num(b.get("swing"), "bias_dc swing"),
                                _num(_get(s1, "swing", "high", what="independent swing"), "swing"))
    return out


def worst(rows: dict[str, dict]) -> tuple[str, dict] | None:
    """The row of the greatest relative difference (ties keep the first)."""
    best = None
    for name, r in rows.items():
        if best is None or r["rel"] > best[1]["rel"]:
            best = (name, r)
    return best


def crosscheck_values(corner: str, values: dict[str, tuple[float, float]]) -> Verdict:
    """Judge each (reported, independent) pair on its own: |a - b| <= tol * |b|,
    tol by the name's first word."""
    v = Verdict("xcheck", X1, False, corner)
    fails, rows = [], {}
    for name, (a, b) in values.items():
        kind = name.split()[0]
        if kind not in XCHECK_TOL:
            fails.append(f"{name}: no tolerance for {kind}")
            continue
        tol = XCHECK_TOL[kind]
        try:
            a, b = _num(a, name), _num(b, name)
        except FlowError as e:
            fails.append(str(e))
            continue
        if b == 0:
            fails.append(f"{name}: independent value is zero")
            continue
        rel = abs(a - b) / abs(b)
        rows[name] = {"reported": a, "independent": b, "rel": rel, "tol": tol}
        if not rel <= tol:
            fails.append(f"{name} {a:.4g} vs {b:.4g} ({rel:.2%}, tol {tol:.1%})")
    v.figures = {"pairs": rows}
    v.ok = not fails and bool(rows)
    if fails:
        v.detail = f"{len(fails)} of {len(values)} figures off: " + "; ".join(fails[:4])
    elif rows:
        n, w = worst(rows)
        v.detail = (f"{len(rows)} figures within tolerance, the worst {n} "
                    f"{w['rel']:.3%} (tol {w['tol']:.1%})")
    else:
        v.detail = "nothing compared"
    return v


def crosscheck(verdicts: list[dict], corner: str, independent: dict | None = None,
               run_dir: Path | None = None) -> Verdict:
    """The report's figures at one corner against the independent bench, run here
    (xbench.run) unless its result is given."""
    try:
        if independent is None:
            from . import xbench
            independent = xbench.run(corner, run_dir or spec.BUILD / "xcheck" / corner)
        return crosscheck_values(corner, pairs(verdicts, corner, independent))
    except FlowError as e:
        return Verdict("xcheck", X1, False, corner, f"could not decide: {e}")


# ------------------------------------------------------------------ report ---

RUN_COMMAND = "python3 -m immuneclock signoff"


def run_info(path: Path) -> dict:
    """The signoff run's record (build/signoff/run.json): its command, commit and
    corners."""
    try:
        run = json.loads(Path(path).read_text())
        commit = run["commit"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise FlowError(f"signoff run record missing or unreadable: {path}") from e
    if not isinstance(commit, str) or not commit:
        raise FlowError(f"signoff run record names no commit: {path}")
    cmd = run.get("command", RUN_COMMAND)
    corners = run.get("corners", spec.ci_corners())
    if not isinstance(cmd, str) or not isinstance(corners, list) or not corners \
            or not all(isinstance(c, str) for c in corners):
        raise FlowError(f"signoff run record unreadable (command, corners): {path}")
    return {"command": cmd, "commit": commit, "corners": corners}


def run_commit(path: Path) -> str:
    """The commit the signoff run was made on (build/signoff/run.json)."""
    return run_info(path)["commit"]


XNAMES = {"delay": "stage delay, each stage 1-4, rising and falling (ps)",
          "itail": "tail current, each stage 1-4, both states (uA)",
          "iref": "reference current, the chain's in both states and the DC test's (uA)",
          "swing": "swing, each stage's least and greatest, and the DC test's X1 (V)",
          "vbn": "vbn of the DC test (V)"}


def commit_line(run: dict) -> str:
    corners = run["corners"]
    return (f"Made by `{run['command']}` then `python3 -m immuneclock report` at commit "
            f"{run['commit']}, corners {', '.join(corners)} (immuneclock library specification, "
            "section 2), on Magic's parasitic-capacitance extraction in the style paired with "
            f"each corner ({', '.join(f'{c}: {spec.rc_style(c)}' for c in corners)}). "
            "Each figure below is the verdict figure of that run (build/signoff/verdicts.json).")


def model_section(doc: dict, run: dict) -> list[str]:
    """The section "Model against extraction": the model's figures against the
    run's extracted simulation at the run's corners, from the record of
    `python3 -m immuneclock model` (build/model/model.json, made from the run's
    verdicts: modelcheck.load checks it), every built buffer and corner."""
    try:
        rows = [r for r in doc["rows"] if r["corner"] in run["corners"]]
        have = {(r["cell"], r["corner"]) for r in rows}
    except (KeyError, TypeError) as e:
        raise FlowError(f"model comparison unreadable: {e}") from e
    for cell in modelcheck.buffers():
        for c in run["corners"]:
            if (cell, c) not in have:
                raise FlowError(f"the model comparison has no row of {cell} at {c} "
                                f"(run `{modelcheck.COMMAND}` with every corner)")
    rows.sort(key=lambda r: (modelcheck.buffers().index(r["cell"]) if r["cell"] in modelcheck.buffers()
                             else len(rows), run["corners"].index(r["corner"])))
    lines = ["## Model against extraction (immuneclock library specification, section 5)", "",
             f"Made by `{doc['command']}` at commit {doc['commit']}, on the verdicts of the signoff run "
             f"above (build/signoff/verdicts.json) and its extracted netlists, corners "
             f"{', '.join(run['corners'])}. The other corners, simulated by `python3 -m immuneclock "
             "corners`, are printed by the command, not reported here.", ""]
    lines += modelcheck.notes() + [""]
    lines += modelcheck.text(rows).rstrip("\n").splitlines()
    return lines + [""]


# The sg13g2_buf_4 chain's least-node critical charge as issue 6 of this project
# states it (extracted chains measured outside the flow; section 7's
# critical-charge bench is not built, so it is not re-run here), fC.
KIT_QCRIT_QUOTED_FC = {"typ_1p20V_25C": 39.3, "slow_1p08V_125C": 27.7}


def proposals_section(run: dict) -> list[str]:
    """The section "The sizing model's proposals": spec/proposals.yaml as
    python3 -m immuneclock sizing prints it, naming the run that made it."""
    d = sizing.load_proposals()
    r = d["run"]
    lines = ["## The sizing model's proposals (immuneclock library specification, section 5)", "",
             f"Made by `{r['command']}` at commit {r['commit']}, {r['date']}, corners "
             f"{', '.join(r['corners'])}; recorded in spec/proposals.yaml. Model: \"Modelling of "
             "source-coupled logic gates\" on PSP operating points (immuneclock/model.py, "
             "oppoint.py), the delay in the project's chain form; simulated: the schematic "
             "four-stage chain of each proposal (immuneclock/simulate.py's chain and the measured "
             "table's toggle-rate search), its gain and noise margin from the nm gate's DC sweep. "
             f"The signoff run above reproduces them at {', '.join(run['corners'])} (gate proposal).", ""]
    lines += sizing.text(d["proposals"]).rstrip("\n").splitlines()
    q = ", ".join(f"{v:g} fC at {k}" for k, v in KIT_QCRIT_QUOTED_FC.items())
    lines += ["", "Critical charge (section 11: every node of the chain at least the sg13g2_buf_4 "
              f"chain's least node): issue 6 of this project quotes {q} for the extracted "
              "sg13g2_buf_4 chain's least node, measured outside this flow and not re-run here "
              "(section 7's critical-charge bench is not built). Against those, the estimates above:"]
    for drive, p in d["proposals"].items():
        parts = []
        for k, v in KIT_QCRIT_QUOTED_FC.items():
            e = (p["predicted"].get(k) or {}).get("qcrit_fC")
            if isinstance(e, (int, float)):
                parts.append(f"{e:.2f} fC at {k} ({e / v:.2f}x)")
        lines.append(f"- {drive}: " + "; ".join(parts))
    return lines + [""]


def speed_section(verdicts: list[dict], run: dict) -> list[str]:
    """The section "Speed after extraction" (issue 7 of this project, layout for
    speed): per CI corner the X1 chain's greatest toggle rate on the
    schematics (gate toggle_schematic) and on the extraction (gate table), their
    ratio against measured_table.pex_toggle_kept_min, and each net's
    capacitance, schematic against extraction (gate netcap), naming the net of
    the greatest difference. Every figure from the run's verdicts."""
    limit = table.kept_min()
    lines = ["## Speed after extraction (issue 7 of this project: layout for speed)", "",
             f"Made by `{run['command']}` at commit {run['commit']}, corners "
             f"{', '.join(run['corners'])}: the X1 chain's greatest toggle rate on the cells' "
             "schematics (gate toggle_schematic) and on Magic's parasitic-C extraction in the "
             "corner's style (gate table), and each net's capacitance (gate netcap, "
             "immuneclock/netcap.py). The extracted chain is to keep at least "
             f"{limit:g} of the schematic chain's greatest toggle rate "
             "(measured_table.pex_toggle_kept_min; a figure of the unmet list, not a gate).", "",
             "| corner | greatest toggle rate, schematic (GHz) | extracted (GHz) | kept (extracted / schematic) | at least | met |",
             "|---|---|---|---|---|---|"]
    for c in run["corners"]:
        sch = _find(verdicts, "toggle_schematic", X1, c).get("figures") or {}
        pex = _find(verdicts, "table", X1, c).get("figures") or {}
        a = _num(_get(sch, "toggle", "x1", "GHz", what=f"schematic toggle rate at {c}"), "schematic toggle rate")
        b = _num(_get(pex, "toggle", "x1", "GHz", what=f"extracted toggle rate at {c}"), "extracted toggle rate")
        ok, ratio = table.toggle_kept(b, a, limit)
        lines.append(f"| {c} | {a:.3f} | {b:.3f} | {ratio:.3f} | {limit:g} | {'yes' if ok else 'NO'} |")
    lines += ["", "Each net's capacitance: the cell alone, every port and the internal net tail held "
              "by an ideal source at its operating point (one imc_bias on vbn, the inputs at the "
              "chain's levels, each settled state), the measured net driven with 1 V AC on top: "
              f"C = Im(I)/(2 pi f) at {netcap.FREQ_HZ / 1e6:g} MHz (flat within "
              f"{netcap.FLAT_REL:.0%} from {netcap.FLAT_HZ[0] / 1e6:g} MHz to "
              f"{netcap.FLAT_HZ[1] / 1e9:g} GHz), the mean of the two settled states. Wiring: the "
              "extraction's own capacitor cards on the net; device part: the rest of the "
              "difference (extracted junction areas and perimeters, overlaps, the pair's fingers "
              "as separate devices). Checked by a transient bench written apart (a small ramp "
              "on each net, the others held)."]
    for c in run["corners"]:
        v = _find(verdicts, "netcap", X1, c)
        f = v.get("figures") or {}
        if not f.get("rows"):
            raise FlowError(f"netcap {X1} {c}: no figures ({v.get('detail', '')})")
        big = f["largest"]
        chk = f.get("check") or {}
        n_ok = sum(1 for p in (chk.get("pairs") or {}).values() if p.get("ok"))
        lines += ["", f"### {c}", ""] + netcap.table_lines(f) + [""]
        parts = "; ".join(f"{net}: " + ", ".join(f"{o} {x:.3f}" for o, x in by.items() if x > 0)
                          for net, by in (f.get("wiring_by_net_fF") or {}).items() if net in ("outp", "inp"))
        mir = f.get("mirror") or {}
        pairs = [p["name"] for p in spec.cell(X1)["ports"] if p.get("pair")]
        sw = netcap.largest({n: r for n, r in f["rows"].items() if n in pairs})
        lines.append(f"The greatest difference: {big['net']}, {big['diff_fF']:+.3f} fF; of the "
                     f"switching nets ({', '.join(pairs)}): {sw[0]}, {sw[1]:+.3f} fF. Wiring by the "
                     f"net at the other end (fF): {parts}. Mirror checks on the extraction: "
                     + ", ".join(f"|C({m['nets'][0]}) - C({m['nets'][1]})| {m['pex_fF']:.4f} fF "
                                 f"(wiring cards {m['wiring_fF']:.4f} fF)" for m in mir.values())
                     + f", equal within {f.get('mirror_tol_fF', netcap.MIRROR_TOL_FF):g} fF: "
                     f"{'yes' if f.get('mirror_ok') else 'NO'}. Check: {n_ok} of "
                     f"{len(chk.get('pairs') or {})} values agree "
                     f"({'PASS' if v.get('ok') else 'FAIL'}).")
    return lines + [""]


def design_lines() -> list[str]:
    """The design in words, every size read from the spec data, and each built
    cell's LEF SIZE against the template."""
    t = spec.template()
    lines = []
    for name in spec.built_cells():
        c = spec.cell(name)
        devs = "; ".join(f"{k} {d['role']} {d['model']} {modelcheck._size(d)} (d {d['d']}, g {d['g']}, s {d['s']})"
                         for k, d in c["devices"].items())
        w, h = table.lef_size(spec.cell_dir(name) / f"{name}.lef", name)
        lines.append(f"- {name}, {c['title']}: {devs}. LEF SIZE {w:.2f} x {h:.2f} um = "
                     f"{w * h:.2f} um2.")
    kr = t["kit_row"]
    lines += ["", f"Template: {t['height_tracks']} tracks of {t['track']} um = {spec.cell_height():.2f} "
              f"um, {kr['rows']} of the kit's {kr['height']} um rows (measured from {kr['cell']}); "
              f"what sets the height: {t['height_set_by']}."]
    return lines


def section11_lines(figures=None) -> list[str]:
    """Every section 11 figure of the built cells as the unmet list judges it:
    met or unmet with its measured value, or not built with the reason
    (immuneclock/unmet.py on the signoff and corners verdicts and the committed
    LEFs; the layout-for-speed aim is the section "Speed after extraction")."""
    from . import unmet
    data = spec.load()
    src = figures or unmet.FigureSources()
    out = ["## Section 11 figures (as the unmet list judges them)", "",
           "| row | figure | judged | measured |", "|---|---|---|---|"]
    for r in unmet.load_coverage(spec_data=data):
        if not r.id.startswith("s11.") or r.id == "s11.spec_data":
            continue
        if r.status == "figure":
            met, text = unmet.judge_figure(r, data, src)
            judged = "met" if met else "unmet"
        else:
            judged, text = r.status, r.reason
        out.append(f"| {r.id} | {r.item.replace('|', chr(92) + '|')} | {judged} | {text.replace('|', chr(92) + '|')} |")
    return out + [""]


def write(verdicts: list[dict], run, model: dict) -> str:
    """The report's text. `run`: the run record (run_info) or its commit alone;
    `model`: the model comparison's record (modelcheck.load)."""
    if isinstance(run, str):
        run = {"command": RUN_COMMAND, "commit": run, "corners": spec.ci_corners()}
    corners = run["corners"]
    lines = [
        "# immuneclock report: " + " and ".join(spec.built_cells()),
        "",
        commit_line(run),
        "",
        "## Design",
        "",
    ] + design_lines() + [
        "",
        f"## Verdicts ({len(verdicts)}, every verdict of the run)",
        "",
        "| gate | subject | corner | verdict |",
        "|---|---|---|---|",
    ]
    for v in verdicts:
        lines.append(f"| {v['gate']} | {v['subject']} | {v['corner']} | "
                     f"{'PASS' if v['ok'] else 'FAIL'} |")
    lines += ["", "## imc_sclbuf_x1 in a four-stage chain (each stage loaded by the next one's input)", "",
              "| corner | swing least..greatest (V), stated window | tail current per stage 1-4 (uA) | "
              "delay per stage 1-4, rise/fall (ps) |",
              "|---|---|---|---|"]
    for c in corners:
        f = _find(verdicts, "swing", X1, c)["figures"]
        tails = ", ".join(f"{_mean(list(f['itail_uA'][str(k)].values())):.1f}" for k in range(1, 5))
        dl = ", ".join(f"{f['delay_ps'][str(k)]['rise']:.1f}/{f['delay_ps'][str(k)]['fall']:.1f}"
                       for k in range(1, 5))
        lines.append(f"| {c} | {f['swing_least_V']:.3f}..{f['swing_greatest_V']:.3f}, "
                     f"[{f['swing_window_V'][0]}, {f['swing_window_V'][1]}] | {tails} | {dl} |")
    lines += ["", "Stage 1 is driven by an ideal differential source with 20 ps edges; stages 2-4 "
              "are driven by an X1 and are the cell's delay. The swing is |V(outp)-V(outn)| in a "
              "settled state, every stage, both states.", "",
              "## imc_bias, the stated DC test", "",
              "| corner | vbn (V) | reference current (uA) | mirrored tail current (uA) |",
              "|---|---|---|---|"]
    for c in corners:
        f = _find(verdicts, "bias_dc", BIAS, c)["figures"]
        st = spec.cell(BIAS)["stated"][c]
        lines.append(f"| {c} | {f['vbn']:.4f} in {st['vbn']} | {f['iref']:.2f} in {st['iref']} | "
                     f"{f['itail']:.2f} in {st['itail']} |")
    lines += ["", "## Cross-check of the figures above against an independent bench", "",
              "Each figure of the two tables above is compared on its own with the xcheck bench "
              "(immuneclock/xbench.py), which shares no measuring, netlist-writing or stimulus "
              "code with the simulation gate: its own deck, its own piecewise-linear inputs, the "
              "tail and reference currents read at each cell's own VSS source, the waveforms "
              "written to files and their crossings found by this project's reader. Per quantity: "
              "the number of figures compared and the greatest difference.", "",
              "| corner | quantity | figures | greatest difference, at | reported | independent bench | tolerance | verdict |",
              "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        x = _find(verdicts, "xcheck", X1, c)
        rows = (x.get("figures") or {}).get("pairs") or {}
        for kind in XCHECK_TOL:
            mine = {n: r for n, r in rows.items() if n.split()[0] == kind}
            w = worst(mine)
            if w is None:
                lines.append(f"| {c} | {XNAMES[kind]} | 0 | none compared | | | | FAIL |")
                continue
            n, r = w
            ok = all(rr["rel"] <= rr["tol"] for rr in mine.values())
            lines.append(f"| {c} | {XNAMES[kind]} | {len(mine)} | {r['rel']:.3%}, {n} | "
                         f"{r['reported']:.4g} | {r['independent']:.4g} | {r['tol']:.1%} | "
                         f"{'PASS' if ok else 'FAIL'} |")
    lines += ["", "## The measured table beside the kit's sg13g2_buf_4 (immuneclock library "
              "specification, section 6)", ""]
    results = [_find(verdicts, "table", X1, c)["figures"] for c in corners]
    lines += [table.report(results)]
    lines += speed_section(verdicts, run)
    lines += section11_lines()
    lines += model_section(model, run)
    lines += proposals_section(run)
    return "\n".join(lines)


# ------------------------------------------------------------ the check ---

_NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")
_RUN_TIME = re.compile(r"\bRun: [\d.]+ s\b")


_COMMIT = re.compile(r"(at commit )(\S+?)(,)")


def set_aside(line: str) -> bool:
    """The run-time lines are not compared."""
    return bool(_RUN_TIME.search(line))


def _mask_commit(line: str) -> str:
    """The commit line with its commit set aside (its command and corners stay)."""
    return _COMMIT.sub(r"\1<commit>\3", line) if line.startswith("Made by `") else line


def _split(line: str) -> tuple[list[str], list[tuple[float, bool]]]:
    """(the text between the numbers, [(number, whether it is a figure in ps)]):
    a number is in ps when 'ps' follows it or its table column's header names ps."""
    text, nums, pos = [], [], 0
    for m in _NUMBER.finditer(line):
        text.append(line[pos:m.start()])
        after = line[m.end():m.end() + 4]
        nums.append((float(m.group(0)), bool(re.match(r"\s?ps\b", after))))
        pos = m.end()
    text.append(line[pos:])
    return text, nums


def _cells(line: str) -> list[str]:
    return line.strip().strip("|").split("|")


def compare_reports(committed: str, regenerated: str, rel: float | None = None,
                    abs_ps: float | None = None) -> list[str]:
    """Differences between two reports, first one first: each figure within rel
    (or abs_ps for a figure in ps), every other character equal, the commit and
    run-time lines set aside (the commit line is compared with its commit masked,
    so it must name the same command and corners). Empty: the committed report
    is the run's."""
    lim = spec.limits()
    rel = lim["liberty_rel"] if rel is None else rel
    abs_ps = lim["liberty_abs_ps"] if abs_ps is None else abs_ps
    a = [(i + 1, _mask_commit(ln)) for i, ln in enumerate(committed.splitlines()) if not set_aside(ln)]
    b = [(i + 1, _mask_commit(ln)) for i, ln in enumerate(regenerated.splitlines()) if not set_aside(ln)]
    headers = _headers(regenerated)
    out = []
    for (ia, la), (ib, lb) in zip(a, b):
        if la == lb:
            continue
        ta, na = _split(la)
        tb, nb = _split(lb)
        where = f"line {ia} of the committed report, line {ib} regenerated"
        if ta != tb or len(na) != len(nb):
            out.append(f"{where}: the text differs: committed {la!r}, regenerated {lb!r}")
            continue
        ps_cols = _ps_columns(lb, headers.get(ib, []))
        for j, ((x, _), (y, ps_after)) in enumerate(zip(na, nb)):
            ps = ps_after or ps_cols[j]
            ok = abs(x - y) <= rel * abs(y) or (ps and abs(x - y) <= abs_ps)
            if not ok:
                out.append(f"{where}: figure {x:g} vs regenerated {y:g} "
                           f"(past {rel:.0%}{f' and {abs_ps} ps' if ps else ''}): {lb!r}")
                break
    if len(a) != len(b):
        extra = a[len(b)] if len(a) > len(b) else b[len(a)]
        side = "committed" if len(a) > len(b) else "regenerated"
        out.append(f"{len(a)} lines committed vs {len(b)} regenerated (set-aside lines not "
                   f"counted); the first unmatched {side} line {extra[0]}: {extra[1]!r}")
    return out


def _headers(text: str) -> dict[int, list[str]]:
    """{line number: the cells of its table's header row} for every table row."""
    out, header = {}, []
    ls = text.splitlines()
    for i, ln in enumerate(ls):
        if not ln.startswith("|"):
            header = []
        elif i + 1 < len(ls) and ls[i + 1].startswith("|---"):
            header = _cells(ln)
        out[i + 1] = header
    return out


def _ps_columns(line: str, header: list[str]) -> list[bool]:
    """For each number of a table row: whether its column's header names ps."""
    out = []
    if not line.startswith("|") or not header:
        return [False] * len(_split(line)[1])
    for i, cell in enumerate(_cells(line)):
        h = header[i] if i < len(header) else ""
        out += [bool(re.search(r"\bps\b", h))] * len(_split(cell)[1])
    return out


def check(report_path: Path | None = None, verdicts_path: Path | None = None,
          run_path: Path | None = None, model_path: Path | None = None) -> list[str]:
    """The committed report against the one regenerated from the run's verdicts
    and the model comparison made from them."""
    report_path = Path(report_path or REPORT)
    if not report_path.is_file():
        return [f"no committed report: {report_path}"]
    verdicts_path = Path(verdicts_path or SIGNOFF / "verdicts.json")
    verdicts = load_verdicts(verdicts_path)
    run = run_info(run_path or SIGNOFF / "run.json")
    model = modelcheck.load(model_path or MODEL, verdicts_path)
    return compare_reports(report_path.read_text(), write(verdicts, run, model))


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m immuneclock report")
    ap.add_argument("--check", action="store_true",
                    help="compare the committed docs/report.md with the one regenerated from "
                         "build/signoff (exit 1 on a difference)")
    a = ap.parse_args(argv)
    if a.check:
        diffs = check()
        if diffs:
            print(f"report: {REPORT} is not the run's: {diffs[0]}")
            if len(diffs) > 1:
                print(f"report: {len(diffs) - 1} more difference(s)")
            return 1
        print(f"report: {REPORT} is the run's (figures within the Liberty tolerance)")
        return 0
    verdicts = load_verdicts(SIGNOFF / "verdicts.json")
    run = run_info(SIGNOFF / "run.json")
    model = modelcheck.load(MODEL, SIGNOFF / "verdicts.json")
    REPORT.write_text(write(verdicts, run, model))
    print(f"report: wrote {REPORT}")
    return 0
