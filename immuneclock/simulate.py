"""Simulation of the bias cell and the SCL buffer X1: the extracted-simulation gate.

immuneclock library specification, sections 6 and 8: each current-mode cell
reaches its stated swing at typ_1p20V_25C and slow_1p08V_125C (the same code
runs every corner of the spec data), and the bias cell, which has no logic,
gets its stated DC test instead of timing. Section 9: inp and inn swapped in
one buffer makes the simulation fail (the polarity check below).

Two benches, each one ngspice run on one thread:
- bias_dc: one imc_bias and one imc_sclbuf_x1 whose tail is the mirror's
  output, at its working drain voltage (the X1's inputs held at a settled SCL
  state); measures VBN, the reference current (the bias cell's VDD current)
  and the mirrored tail current (the X1's VDD current).
- chain: one imc_bias and four imc_sclbuf_x1 in a chain, each loaded by the
  next one's input, the fourth by a fifth X1; an ideal differential source at
  SCL levels drives the first. A two-point DC analysis gives both settled
  states (the differential swing and the tail current of every stage, each
  stage on its own VDD source); a transient of a fixed pulse train, with a
  fixed step and stop time, gives every stage's delay (differential crossing
  to differential crossing, rising and falling).

The judging functions take numbers only, so tests feed them made-up values.
Units: volts, microamperes (the spec data's unit) and picoseconds.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from . import spec, spice
from .spec import FlowError
from .verdict import Verdict

BIAS = "imc_bias"
X1 = "imc_sclbuf_x1"
STAGES = 4                  # the judged stages; stage 5 is the fourth's load
LOAD_STAGE = STAGES + 1
STATES = ("high", "low")    # high: V(inp) > V(inn) at the chain's input

# The transient: a fixed pulse train, a fixed step and stop time (a count of
# steps, never a clock limit). Delays are taken on the second rising and the
# second falling edge, when the chain has settled from its DC start.
T_STEP_PS = 1
T_STOP_PS = 3000
T_DELAY_PS = 100
T_EDGE_PS = 20
T_PERIOD_PS = 1000
T_WIDTH_PS = T_PERIOD_PS // 2 - T_EDGE_PS
EDGE = 2


# ----------------------------------------------------------------- inputs ---

def stated(cell: str, corner: str) -> dict:
    """The stated figures of a cell at a corner (spec data)."""
    spec.corner(corner)
    st = (spec.cell(cell).get("stated") or {}).get(corner)
    if not st:
        raise FlowError(f"no stated figures for {cell} at {corner} in the spec data")
    return st


def input_swing(corner: str) -> float:
    """The ideal source's differential swing: the middle of X1's stated swing window."""
    lo, hi = _window(stated(X1, corner).get("swing"), "swing")
    return round((lo + hi) / 2, 6)


def _window(w, name: str) -> tuple[float, float]:
    if not isinstance(w, (list, tuple)) or len(w) != 2:
        raise FlowError(f"stated window of {name} is not [lo, hi]: {w!r}")
    lo, hi = float(w[0]), float(w[1])
    if not (math.isfinite(lo) and math.isfinite(hi) and lo <= hi):
        raise FlowError(f"stated window of {name} is not ordered: {w!r}")
    return lo, hi


def subckt_ports(path: Path, cell: str) -> list[str]:
    """The port list of `.subckt <cell>` in a netlist (continuation lines joined)."""
    text = Path(path).read_text(errors="replace")
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise FlowError(f"no .subckt {cell} in {path}")


def check_ports(path: Path, cell: str) -> None:
    """The netlist's port order must be the spec's (the benches connect by position)."""
    want = [p["name"].lower() for p in spec.cell(cell)["ports"]]
    got = [p.lower() for p in subckt_ports(path, cell)]
    if got != want:
        raise FlowError(f"{path}: .subckt {cell} ports ({' '.join(got)}) differ from the "
                        f"spec's order ({' '.join(want)})")


def _netlist(cell: str, source: str, corner: str, netlists: dict | None) -> Path:
    if netlists and cell in netlists:
        p = Path(netlists[cell])
        if not p.is_file():
            raise FlowError(f"netlist missing: {p}")
    else:
        p = spice.netlist(cell, source, corner)
    check_ports(p, cell)
    return p


def _stage_variant(path: Path, stage: int, run_dir: Path) -> tuple[Path, str]:
    """A copy of an X1 netlist for one chain stage, its .subckt renamed."""
    src = Path(path)
    if not src.is_file():
        raise FlowError(f"netlist missing: {src}")
    check_ports(src, X1)
    name = f"{X1}_stage{stage}"
    pat = re.compile(rf"(?im)^(\s*\.(?:subckt|ends)\s+){re.escape(X1)}\b")
    text, n = pat.subn(lambda m: m.group(1) + name, src.read_text(errors="replace"))
    if n == 0:
        raise FlowError(f"no .subckt {X1} in {src}")
    out = run_dir / f"{name}.spice"
    out.write_text(text)
    return out, name


def _run_dir(run_dir, source: str, corner: str, bench: str) -> Path:
    d = Path(run_dir) if run_dir else spec.BUILD / "simulate" / f"{source}_{corner}"
    d = d / bench
    d.mkdir(parents=True, exist_ok=True)
    return d


def _num(x: float) -> str:
    return f"{x:.6g}"


# ----------------------------------------------------------------- benches ---

def bias_dc(corner: str, source: str = "pex", run_dir=None, *, netlists: dict | None = None) -> dict:
    """The bias cell's stated DC test: VBN (V), the reference current iref (uA, the
    bias cell's VDD current) and the tail current itail (uA, the VDD current of one
    X1 whose tail is the mirror's output, inputs held at a settled SCL state)."""
    c = spec.corner(corner)
    vsw = input_swing(corner)
    nb = _netlist(BIAS, source, corner, netlists)
    nx = _netlist(X1, source, corner, netlists)
    rd = _run_dir(run_dir, source, corner, "bias_dc")
    deck = spice.header(corner, [nb, nx], f"{BIAS} stated DC test ({source})")
    deck += f"""VB vddb 0 {{vdd}}
VX vddx 0 {{vdd}}
VS vss 0 0
VINP inp 0 {{vdd}}
VINN inn 0 {{vdd-{_num(vsw)}}}
XB vbn vddb vss {BIAS}
XX inp inn outp outn vbn vddx vss {X1}
"""
    deck += spice.control("""
op
let vbn_v = v(vbn)
let iref_a = -i(vb)
let itail_a = -i(vx)
let vsw_out = v(outp)-v(outn)
print vbn_v iref_a itail_a vsw_out
""")
    m = spice.run_deck(deck, rd, "bias_dc", ["vbn_v", "iref_a", "itail_a", "vsw_out"])
    return {"corner": corner, "source": source, "vdd": c["vdd"], "vsw_in": vsw,
            "vbn": m["vbn_v"], "iref": m["iref_a"] * 1e6, "itail": m["itail_a"] * 1e6,
            "swing": abs(m["vsw_out"])}


def chain_circuit(corner: str, source: str, rd: Path, *, netlists: dict | None = None,
                  stage_netlists: dict | None = None, delay_ps: float = T_DELAY_PS,
                  edge_ps: float = T_EDGE_PS, width_ps: float = T_WIDTH_PS,
                  period_ps: float = T_PERIOD_PS) -> tuple[str, float]:
    """The four-stage chain's circuit, without analyses: the corner's header, one
    imc_bias on its own supply VB (node vddb), five X1 (stage k from s{k-1}p/s{k-1}n
    to s{k}p/s{k}n, each on its own supply Vk, node vddk; stage 5 is the fourth's
    load), and the ideal differential source VD at SCL levels (common mode
    vdd - vsw/2, DC -vsw, a PULSE train -vsw..+vsw with the given delay, edge,
    width and period in ps). Returns (deck text, vsw). Shared with the measured
    table's benches (immuneclock/table.py)."""
    spec.corner(corner)
    vsw = input_swing(corner)
    nb = _netlist(BIAS, source, corner, netlists)
    nx = _netlist(X1, source, corner, netlists)
    files = [nb, nx]
    sub = {k: X1 for k in range(1, LOAD_STAGE + 1)}
    for k, p in sorted((stage_netlists or {}).items()):
        if k not in sub:
            raise FlowError(f"no chain stage {k} (stages 1..{LOAD_STAGE})")
        f, sub[k] = _stage_variant(Path(p), k, rd)
        files.append(f)

    deck = spice.header(corner, files, f"{X1} four-stage chain ({source})")
    deck += "VB vddb 0 {vdd}\nVS vss 0 0\n"
    deck += "".join(f"V{k} vdd{k} 0 {{vdd}}\n" for k in range(1, LOAD_STAGE + 1))
    ps = lambda t: f"{_num(t)}p"
    deck += (f"VCM cm 0 {{vdd-{_num(vsw / 2)}}}\n"
             f"VD d 0 DC {_num(-vsw)} PULSE({_num(-vsw)} {_num(vsw)} {ps(delay_ps)} "
             f"{ps(edge_ps)} {ps(edge_ps)} {ps(width_ps)} {ps(period_ps)})\n"
             "EINP s0p cm d 0 0.5\nEINN s0n cm d 0 -0.5\n"
             f"XB vbn vddb vss {BIAS}\n")
    deck += "".join(f"X{k} s{k-1}p s{k-1}n s{k}p s{k}n vbn vdd{k} vss {sub[k]}\n"
                    for k in range(1, LOAD_STAGE + 1))
    return deck, vsw


def chain(corner: str, source: str = "pex", run_dir=None, *, netlists: dict | None = None,
          stage_netlists: dict | None = None) -> dict:
    """The four-stage X1 chain. Returns per stage (1..4) the signed differential
    input and output in both settled states, the swing |V(outp)-V(outn)|, the tail
    current (uA) per state, and the rising and falling delay (ps).

    netlists: {cell: path} replaces a cell's netlist in every instance;
    stage_netlists: {stage: path} replaces the X1 netlist of one instance only
    (stage 1..5, 5 being the load)."""
    spec.corner(corner)
    rd = _run_dir(run_dir, source, corner, "chain")
    deck, vsw = chain_circuit(corner, source, rd, netlists=netlists,
                              stage_netlists=stage_netlists)
    ps = lambda t: f"{t}p"

    body = [f"dc VD {_num(-vsw)} {_num(vsw)} {_num(2 * vsw)}"]
    expect = ["npt"]
    body.append("let npt = length(v(d))")
    for k in range(0, STAGES + 1):
        body.append(f"let dif{k} = v(s{k}p)-v(s{k}n)")
        body.append(f"let vo{k}h = dif{k}[1]")
        body.append(f"let vo{k}l = dif{k}[0]")
        expect += [f"vo{k}h", f"vo{k}l"]
    for k in range(1, STAGES + 1):
        body.append(f"let idd{k} = -i(v{k})")
        body.append(f"let it{k}h = idd{k}[1]")
        body.append(f"let it{k}l = idd{k}[0]")
        expect += [f"it{k}h", f"it{k}l"]
    body.append("let iddb = -i(vb)")
    body.append("let irefh = iddb[1]")
    body.append("let irefl = iddb[0]")
    expect += ["irefh", "irefl"]
    body.append("print " + " ".join(expect))
    body.append(f"tran {ps(T_STEP_PS)} {ps(T_STOP_PS)} 0 {ps(T_STEP_PS)}")
    for k in range(0, STAGES + 1):
        body.append(f"let dif{k} = v(s{k}p)-v(s{k}n)")
    lines, names = spice.stage_delay_meas([f"dif{k}" for k in range(0, STAGES + 1)], 0, EDGE)
    body += lines
    expect += names
    deck += spice.control("\n".join(body))
    m = spice.run_deck(deck, rd, "chain", expect)

    if round(m["npt"]) != 2:
        raise FlowError(f"chain DC analysis gave {m['npt']} points, not the two states")
    for st, sign in (("h", 1), ("l", -1)):
        if not math.isclose(m[f"vo0{st}"], sign * vsw, rel_tol=1e-6, abs_tol=1e-6):
            raise FlowError(f"chain DC state {st}: source differential {m[f'vo0{st}']} V, "
                            f"not {sign * vsw} V")

    stages: dict[int, dict] = {}
    for k in range(1, STAGES + 1):
        vin = {"high": m[f"vo{k-1}h"], "low": m[f"vo{k-1}l"]}
        vout = {"high": m[f"vo{k}h"], "low": m[f"vo{k}l"]}
        stages[k] = {
            "vin": vin, "vout": vout,
            "swing": {s: abs(vout[s]) for s in STATES},
            "itail": {"high": m[f"it{k}h"] * 1e6, "low": m[f"it{k}l"] * 1e6},
            "delay": {"rise": m[f"dr{k}"] * 1e12, "fall": m[f"df{k}"] * 1e12},
        }
    return {
        "corner": corner, "source": source, "vsw_in": vsw,
        "half_period_ps": T_PERIOD_PS / 2,
        "iref": {"high": m["irefh"] * 1e6, "low": m["irefl"] * 1e6},
        "stages": stages,
        "swings": {f"stage{k}.{s}": stages[k]["swing"][s] for k in stages for s in STATES},
        "delays": {k: dict(stages[k]["delay"]) for k in stages},
    }


# ---------------------------------------------------------------- judging ---

def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def least_greatest(values: dict) -> tuple[tuple[str, float], tuple[str, float]]:
    """((key, least), (key, greatest)) of a dict of numbers; ties keep the first key."""
    if not values:
        raise FlowError("no values")
    items = list(values.items())
    lo = hi = items[0]
    for kv in items[1:]:
        if kv[1] < lo[1]:
            lo = kv
        if kv[1] > hi[1]:
            hi = kv
    return lo, hi


def judge_swing(swings: dict, window, corner: str) -> Verdict:
    """X1's swing: the least and the greatest |V(outp)-V(outn)| over all stages and
    states, each inside the stated window [lo, hi] (limits included)."""
    v = Verdict("swing", X1, False, corner)
    try:
        lo, hi = _window(window, "swing")
    except FlowError as e:
        v.detail = str(e)
        return v
    if not swings:
        v.detail = "no swing measured"
        return v
    bad = [k for k, x in swings.items() if not _finite(x) or x < 0]
    if bad:
        v.detail = f"swing not a measured magnitude at {', '.join(map(str, bad))}"
        return v
    (klo, least), (khi, greatest) = least_greatest(swings)
    groups: dict[str, dict] = {}
    for k, x in swings.items():
        groups.setdefault(str(k).split(".")[0], {})[k] = x
    per_stage = {}
    for st, g in groups.items():
        (_, a), (_, b) = least_greatest(g)
        per_stage[st] = [a, b]
    v.figures = {"swing_least_V": least, "swing_least_at": klo,
                 "swing_greatest_V": greatest, "swing_greatest_at": khi,
                 "swing_window_V": [lo, hi], "swing_per_stage_V": per_stage}
    fails = []
    if least < lo:
        fails.append(f"least {least:.4f} V at {klo} below {lo}")
    if greatest > hi:
        fails.append(f"greatest {greatest:.4f} V at {khi} above {hi}")
    v.ok = not fails
    v.detail = ("; ".join(fails) if fails else
                f"swing {least:.4f}..{greatest:.4f} V within [{lo}, {hi}] over {len(swings)} values")
    return v


BIAS_FIGURES = (("vbn", "V"), ("iref", "uA"), ("itail", "uA"))


def judge_bias(meas: dict, stated_: dict, corner: str) -> Verdict:
    """The bias cell's stated DC test: vbn (V), iref and itail (uA) each inside its
    stated window [lo, hi] (limits included)."""
    v = Verdict("bias_dc", BIAS, False, corner)
    fails, parts = [], []
    for name, unit in BIAS_FIGURES:
        x = (meas or {}).get(name)
        try:
            lo, hi = _window((stated_ or {}).get(name), name)
        except FlowError as e:
            fails.append(str(e))
            continue
        if not _finite(x):
            fails.append(f"{name} not measured")
            continue
        v.figures[name] = x
        if x < lo:
            fails.append(f"{name} {x:.4g} {unit} below {lo}")
        elif x > hi:
            fails.append(f"{name} {x:.4g} {unit} above {hi}")
        else:
            parts.append(f"{name} {x:.4g} {unit} in [{lo}, {hi}]")
    v.ok = not fails
    v.detail = "; ".join(fails) if fails else ", ".join(parts)
    return v


def judge_itail(itails: dict, irefs: dict, stated_: dict, corner: str) -> Verdict:
    """X1's stated tail and reference currents in the chain: the least and the
    greatest tail current (uA, every stage in both states) and the least and the
    greatest reference current (uA, both states) each inside their stated windows
    [lo, hi] (limits included)."""
    v = Verdict("itail", X1, False, corner)
    fails, parts = [], []
    for name, vals in (("itail", itails), ("iref", irefs)):
        try:
            lo, hi = _window((stated_ or {}).get(name), name)
        except FlowError as e:
            fails.append(str(e))
            continue
        if not vals:
            fails.append(f"no {name} measured")
            continue
        bad = [k for k, x in vals.items() if not _finite(x)]
        if bad:
            fails.append(f"{name} not measured at {', '.join(map(str, bad))}")
            continue
        (klo, least), (khi, greatest) = least_greatest(vals)
        v.figures.update({f"{name}_least_uA": least, f"{name}_least_at": klo,
                          f"{name}_greatest_uA": greatest, f"{name}_greatest_at": khi,
                          f"{name}_window_uA": [lo, hi]})
        if least < lo:
            fails.append(f"{name} least {least:.4g} uA at {klo} below {lo}")
        if greatest > hi:
            fails.append(f"{name} greatest {greatest:.4g} uA at {khi} above {hi}")
        parts.append(f"{name} {least:.4g}..{greatest:.4g} uA in [{lo}, {hi}]")
    v.ok = not fails
    v.detail = "; ".join(fails) if fails else ", ".join(parts)
    return v


def judge_polarity(stages: dict, corner: str) -> Verdict:
    """Every stage's outp follows its inp: in each settled state the sign of
    V(outp)-V(outn) equals the sign of V(inp)-V(inn) (section 9: inp and inn
    swapped in one buffer). A zero or missing value is undecided: a failure."""
    v = Verdict("polarity", X1, False, corner)
    if not stages:
        v.detail = "no stage measured"
        return v
    fails, signs = [], {}
    for k, s in stages.items():
        row = []
        for st in STATES:
            a = (s.get("vin") or {}).get(st)
            b = (s.get("vout") or {}).get(st)
            if not (_finite(a) and _finite(b)) or a == 0 or b == 0:
                fails.append(f"stage {k} {st}: undecided (in {a}, out {b})")
                row.append("?")
                continue
            same = (a > 0) == (b > 0)
            row.append("+" if same else "-")
            if not same:
                fails.append(f"stage {k} {st}: outp does not follow inp (in {a:+.3f} V, "
                             f"out {b:+.3f} V)")
        signs[str(k)] = "".join(row)
    v.figures = {"follows": signs}
    v.ok = not fails
    v.detail = "; ".join(fails) if fails else f"outp follows inp at all {len(stages)} stages, both states"
    return v


def judge_delay(delays: dict, half_period_ps: float, corner: str) -> Verdict:
    """Every stage's rising and falling delay was measured and pairs the input
    edge with its own output edge: 0 < delay < half the pulse period."""
    v = Verdict("delay", X1, False, corner)
    if not delays:
        v.detail = "no delay measured"
        return v
    fails = []
    for k, d in delays.items():
        for e in ("rise", "fall"):
            x = (d or {}).get(e)
            if not _finite(x):
                fails.append(f"stage {k} {e}: not measured")
            elif not 0 < x < half_period_ps:
                fails.append(f"stage {k} {e}: {x:.1f} ps outside (0, {half_period_ps:g}) ps")
    v.figures = {"delay_ps": {str(k): dict(d or {}) for k, d in delays.items()}}
    v.ok = not fails
    if fails:
        v.detail = "; ".join(fails)
    else:
        xs = [d[e] for d in delays.values() for e in ("rise", "fall")]
        v.detail = f"delay {min(xs):.1f}..{max(xs):.1f} ps over {len(delays)} stages, rise and fall"
    return v


# ------------------------------------------------------------------- gate ---

def gate(corner: str, source: str = "pex", run_dir=None, *, netlists: dict | None = None,
         stage_netlists: dict | None = None) -> list[Verdict]:
    """Both benches at one corner, judged: bias_dc (imc_bias), swing, itail, polarity
    and delay (imc_sclbuf_x1). A bench that cannot run fails its verdicts."""
    spec.corner(corner)
    tag = f"[{source}] "
    out: list[Verdict] = []
    try:
        b = bias_dc(corner, source, run_dir, netlists=netlists)
        vb = judge_bias(b, stated(BIAS, corner), corner)
        vb.figures["swing"] = b["swing"]      # X1's swing in this bench (a cross-check)
    except FlowError as e:
        vb = Verdict("bias_dc", BIAS, False, corner, f"could not run: {e}")
    vb.detail = tag + vb.detail
    vb.figures["source"] = source
    out.append(vb)
    try:
        c = chain(corner, source, run_dir, netlists=netlists, stage_netlists=stage_netlists)
        window = stated(X1, corner).get("swing")
    except FlowError as e:
        for g in ("swing", "itail", "polarity", "delay"):
            out.append(Verdict(g, X1, False, corner, f"{tag}could not run: {e}",
                               {"source": source}))
        return out
    vs = judge_swing(c["swings"], window, corner)
    vs.figures.update({
        "itail_uA": {str(k): s["itail"] for k, s in c["stages"].items()},
        "delay_ps": {str(k): s["delay"] for k, s in c["stages"].items()},
        "iref_chain_uA": c["iref"], "vsw_in_V": c["vsw_in"]})
    vi = judge_itail({f"{k}.{st}": x for k, s in c["stages"].items()
                      for st, x in s["itail"].items()},
                     {f"chain.{st}": x for st, x in c["iref"].items()},
                     stated(X1, corner), corner)
    vp = judge_polarity(c["stages"], corner)
    vd = judge_delay(c["delays"], c["half_period_ps"], corner)
    for v in (vs, vi, vp, vd):
        v.detail = tag + v.detail
        v.figures["source"] = source
        out.append(v)
    return out


def passed(verdicts: list[Verdict]) -> bool:
    return bool(verdicts) and all(v.ok for v in verdicts)


# ----------------------------------------------------------------- report ---

def _fmt(x, nd: int) -> str:
    return f"{x:.{nd}f}" if _finite(x) else "n/a"


def _mean(d) -> float | None:
    xs = list((d or {}).values()) if isinstance(d, dict) else []
    return sum(xs) / len(xs) if xs and all(_finite(x) for x in xs) else None


def report(results) -> str:
    """A markdown table per corner: X1's swing (least and greatest over the stages
    and states), tail current and delay (rise/fall) per stage, and the bias cell's
    vbn, iref and itail. `results`: {corner: [Verdict]} or a list of Verdicts."""
    groups: dict[str, list[Verdict]] = {}
    if isinstance(results, dict):
        for corner, vs in results.items():
            groups.setdefault(corner, []).extend(vs)
    else:
        for v in results:
            groups.setdefault(v.corner, []).append(v)
    order = {c: i for i, c in enumerate(spec.all_corners())}
    rows = ["| corner | netlist | X1 swing least (V) | X1 swing greatest (V) "
            "| X1 tail current per stage 1-4 (uA) | X1 delay per stage 1-4, rise/fall (ps) "
            "| vbn (V) | iref (uA) | itail (uA) | verdicts |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in sorted(groups, key=lambda c: (order.get(c, len(order)), c)):
        vs = groups[corner]
        by = {v.gate: v for v in vs}
        sw = by.get("swing").figures if "swing" in by else {}
        bi = by.get("bias_dc").figures if "bias_dc" in by else {}
        src = sorted({str(v.figures.get("source", "?")) for v in vs})
        tails = sw.get("itail_uA") or {}
        dels = sw.get("delay_ps") or {}
        tail_s = ", ".join(_fmt(_mean(tails[k]), 1) for k in sorted(tails, key=int)) or "n/a"
        del_s = ", ".join(f"{_fmt(dels[k].get('rise'), 1)}/{_fmt(dels[k].get('fall'), 1)}"
                          for k in sorted(dels, key=int)) or "n/a"
        fails = [v.gate for v in vs if not v.ok]
        verdict = (f"FAIL: {', '.join(fails)}" if fails else f"PASS ({len(vs)})") if vs else "FAIL: none"
        rows.append(f"| {corner} | {'/'.join(src)} | {_fmt(sw.get('swing_least_V'), 3)} "
                    f"| {_fmt(sw.get('swing_greatest_V'), 3)} | {tail_s} | {del_s} "
                    f"| {_fmt(bi.get('vbn'), 3)} | {_fmt(bi.get('iref'), 1)} "
                    f"| {_fmt(bi.get('itail'), 1)} | {verdict} |")
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m immuneclock.simulate",
                                 description="bias DC test and X1 chain gate")
    ap.add_argument("--source", default="pex", choices=spice.SOURCES)
    ap.add_argument("--corner", action="append",
                    help="a corner of the spec data (repeatable; default: the CI corners)")
    a = ap.parse_args(argv)
    results = {}
    for c in a.corner or spec.ci_corners():
        results[c] = gate(c, a.source)
        for v in results[c]:
            print(v.line())
    print(report(results))
    return 0 if all(passed(vs) for vs in results.values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
