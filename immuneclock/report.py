"""The short report (docs/report.md) and the cross-check of its figures.

Every figure in the report comes from build/signoff/verdicts.json, the verdicts of
one `python3 -m immuneclock signoff` run, and names that run (command, corner,
commit). Before a figure is reported it is compared with a second, independent
bench of the same quantity (the `xcheck` verdict): the chain's stage delay with
the ngspice chain of the ngspice-versus-Verilog gate, the chain's tail and
reference currents with the bias cell's DC test, the chain's first-stage swing
with the single X1 of the DC test. Each tolerance is far tighter than a factor
of two and is stated beside the check."""
from __future__ import annotations

import json
from pathlib import Path

from . import spec, table
from .spec import FlowError
from .verdict import Verdict

X1 = "imc_sclbuf_x1"
BIAS = "imc_bias"
REPORT = spec.REPO / "docs" / "report.md"

# Tolerances of the cross-check (relative): the two benches differ in stimulus and
# load, not in the circuit, so they agree to a few percent (measured 2-4 % on the
# delay, under 0.1 % on the currents and the swing).
XCHECK_TOL = {"delay": 0.10, "itail": 0.02, "iref": 0.02, "swing": 0.02}


def load_verdicts(path: Path) -> list[dict]:
    if not Path(path).is_file():
        raise FlowError(f"no verdicts: {path} (run `python3 -m immuneclock signoff` first)")
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise FlowError(f"verdicts unreadable: {path}: {e}") from e
    if not isinstance(data, list) or not all(isinstance(v, dict) and "gate" in v for v in data):
        raise FlowError(f"verdicts unreadable: {path}")
    return data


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


def chain_delays(sw: dict) -> list[float]:
    """Rise and fall delays of chain stages 2..4 (stage 1 is driven by the ideal
    source, whose edge is not an X1's)."""
    d = sw.get("figures", {}).get("delay_ps") or {}
    return [_num(d.get(str(k), {}).get(e), f"chain delay stage {k} {e}")
            for k in (2, 3, 4) for e in ("rise", "fall")]


def vcompare_delays(vc: dict) -> list[float]:
    """ngspice stage delays of the ngspice-versus-Verilog chain, stages 2..4."""
    d = vc.get("figures", {}).get("delays") or {}
    out = []
    for k in (2, 3, 4):
        xs = (d.get(f"stage{k}") or {}).get("ngspice")
        if not xs:
            raise FlowError(f"vcompare: no ngspice delays at stage {k}")
        out += [_num(x, f"vcompare delay stage {k}") for x in xs]
    return out


def crosscheck_values(corner: str, pairs: dict[str, tuple[float, float]]) -> Verdict:
    """Judge each (reported, independent) pair: |a - b| <= tol * |b|."""
    v = Verdict("xcheck", X1, False, corner)
    fails, parts = [], []
    for name, (a, b) in pairs.items():
        tol = XCHECK_TOL[name]
        a, b = _num(a, name), _num(b, name)
        if b == 0:
            fails.append(f"{name}: independent value is zero")
            continue
        rel = abs(a - b) / abs(b)
        v.figures[name] = {"reported": a, "independent": b, "rel": rel, "tol": tol}
        (fails if rel > tol else parts).append(f"{name} {a:.4g} vs {b:.4g} ({rel:.1%}, tol {tol:.0%})")
    v.ok = not fails and bool(parts)
    v.detail = "; ".join(fails) if fails else ", ".join(parts)
    return v


def crosscheck(verdicts: list[dict], corner: str) -> Verdict:
    """The report's figures at one corner against their independent benches."""
    try:
        sw = _find(verdicts, "swing", X1, corner)
        b = _find(verdicts, "bias_dc", BIAS, corner)
        vc = _find(verdicts, "vcompare", X1, corner)
        f = sw.get("figures", {})
        it = [_num(x, "chain tail") for s in (f.get("itail_uA") or {}).values() for x in s.values()]
        ir = [_num(x, "chain iref") for x in (f.get("iref_chain_uA") or {}).values()]
        s1 = f.get("swing_per_stage_V", {}).get("stage1")
        if not it or not ir or not s1:
            raise FlowError("chain figures missing (tail, reference or stage 1 swing)")
        bf = b.get("figures", {})
        pairs = {
            "delay": (_mean(chain_delays(sw)), _mean(vcompare_delays(vc))),
            "itail": (_mean(it), bf.get("itail")),
            "iref": (_mean(ir), bf.get("iref")),
            "swing": (_mean([_num(x, "stage 1 swing") for x in s1]), bf.get("swing")),
        }
        return crosscheck_values(corner, pairs)
    except FlowError as e:
        return Verdict("xcheck", X1, False, corner, f"could not decide: {e}")


# ------------------------------------------------------------------ report ---

def write(verdicts: list[dict], commit: str) -> str:
    corners = spec.ci_corners()
    lines = [
        "# immuneclock report: imc_bias and imc_sclbuf_x1",
        "",
        f"Made by `python3 -m immuneclock signoff` then `python3 -m immuneclock report` at commit "
        f"{commit}, corners {', '.join(corners)} (immuneclock library specification, section 2), "
        "on Magic's parasitic-capacitance extraction in the style paired with each corner "
        f"({', '.join(f'{c}: {spec.rc_style(c)}' for c in corners)}). "
        "Each figure below is the verdict figure of that run (build/signoff/verdicts.json).",
        "",
        "## Design",
        "",
        "imc_sclbuf_x1 is an NMOS differential pair (4 um / 0.13 um in two fingers each), PMOS "
        "loads in triode with their gates at VSS (0.75 um / 0.13 um) and an NMOS mirror tail "
        "(16 um / 0.5 um in eight fingers) on vbn. imc_bias makes vbn: a PMOS replica of the load "
        "(0.75 um / 0.35 um, gate at VSS) feeds the diode-connected NMOS (10 um / 0.5 um in five "
        "fingers), which the tails mirror 8:5. With a fixed reference current the load cannot "
        "carry the tail current at slow_1p08V_125C and the swing collapses; with the replica the "
        "reference, and so the tail current, follows the load's conductance over the corners and "
        "the swing holds (the tail current moves with the corner instead). The bias cell "
        "therefore has no reference-current pin of its own: vbn is the mirror's reference node, "
        "and a current driven into it adds to the replica's.",
        "",
        "## Verdicts",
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
    lines += ["", "## Cross-check of the figures above against independent benches", "",
              "| corner | quantity | reported | independent bench | difference | tolerance |",
              "|---|---|---|---|---|---|"]
    names = {"delay": "chain stage delay, stages 2-4 (ps) vs the ngspice chain of the "
                      "ngspice-versus-Verilog gate",
             "itail": "chain tail current (uA) vs the bias cell's DC test",
             "iref": "chain reference current (uA) vs the bias cell's DC test",
             "swing": "stage 1 swing (V) vs the single X1 of the DC test"}
    for c in corners:
        x = _find(verdicts, "xcheck", X1, c)
        for k, d in x.get("figures", {}).items():
            lines.append(f"| {c} | {names.get(k, k)} | {d['reported']:.4g} | {d['independent']:.4g} | "
                         f"{d['rel']:.2%} | {d['tol']:.0%} |")
    lines += ["", "## The measured table beside the kit's sg13g2_buf_4 (immuneclock library "
              "specification, section 6)", ""]
    results = [_find(verdicts, "table", X1, c)["figures"] for c in corners]
    lines += [table.report(results)]
    wb, hb = table.lef_size(spec.cell_dir(BIAS) / f"{BIAS}.lef", BIAS)
    lines += [f"imc_bias (one per row of SCL cells): {wb:.2f} x {hb:.2f} um = {wb * hb:.2f} um2 "
              "(LEF SIZE).", ""]
    return "\n".join(lines)


def run_commit(path: Path) -> str:
    """The commit the signoff run was made on (build/signoff/run.json)."""
    try:
        run = json.loads(Path(path).read_text())
        commit = run["commit"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise FlowError(f"signoff run record missing or unreadable: {path}") from e
    if not isinstance(commit, str) or not commit:
        raise FlowError(f"signoff run record names no commit: {path}")
    return commit


def main(argv=None) -> int:
    verdicts = load_verdicts(spec.BUILD / "signoff" / "verdicts.json")
    REPORT.write_text(write(verdicts, run_commit(spec.BUILD / "signoff" / "run.json")))
    print(f"report: wrote {REPORT.relative_to(spec.REPO)}")
    return 0
