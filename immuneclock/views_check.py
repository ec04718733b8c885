"""Checks of the Liberty views (immuneclock library specification, sections 6 and 8).

- compare(committed, regenerated): section 8, "each committed Liberty figure lies
  within 1 % (or 0.5 ps) of the regenerated one": the same entries in both, every
  string entry equal, every number within liberty_rel of the regenerated one, or
  within liberty_abs_ps for a figure in ps, whichever is larger.
- arc_resim(corner, ...): section 8, "one arc per cell re-simulates within 5 % or
  2 ps of its table, whichever is larger": inp -> outp of an X1 driven by an X1
  (ARC_CHAIN), in a deck of its own (chain_deck: its own deck header, PULSE
  sources, waveforms written by ngspice and measured here), not the
  characterization's deck or code; its four tables interpolated at the measured
  input transition and load, each within the larger of arc_rel and arc_abs_ps.
- bench_timing(corner, ...): the independent bench of the delay and transition
  entries: chains of real X1 stages (CHAINS), every stage from FIRST_JUDGED on
  judged, each of the eight tables interpolated at the stage's measured input
  transition and load against the stage's measured figure (judge): delays
  within the arc tolerance, transitions within the larger of the spec data's
  liberty.chain_transition_rel and arc_abs_ps; and each arc's direction against
  its timing_sense.
- bench_capacitance(corner, ...): the independent bench of the capacitance
  entries, by AC analysis rather than the characterization's charge
  integration: inp and inn as the mean of their small-signal capacitance along
  the switching path (both inputs moved in antiphase), vbn at the settled
  state; each entry within CAP_REL of the bench's value.
- bench_leakage(corner, ..., cell): the independent bench of the static-power
  entry (cell_leakage_power) of either cell, from immuneclock.simulate's
  benches, not the characterization's: for imc_sclbuf_x1 VDD times the tail
  current of every stage of the four-stage chain in both settled states; for
  imc_bias VDD times the chain bench's reference current (both states) and the
  stated DC test's; the entry within LEAK_REL of each.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

from . import characterize, liberty, simulate, spec, spice, vcompare
from .characterize import BIAS, CELL
from .spec import FlowError
from .verdict import Verdict

# The capacitance bench: AC small-signal values against the Liberty's charge
# integration, each entry within CAP_REL: a halved or doubled entry is 50 % or
# 100 % off.
CAP_REL = 0.05
CAP_POINTS = 21
CAP_LOAD_FF = 10.0            # on each output of the AC bench's X1
AC_FREQ = 1e8

# The leakage bench: the characterization's single-cell static current against
# immuneclock.simulate's chain and DC benches, each within LEAK_REL: a halved or
# doubled entry is 50 % or 100 % off.
LEAK_REL = 0.02


# ------------------------------------------------------------------ compare

def compare(committed: Path, regenerated: Path, lim: dict | None = None) -> Verdict:
    lim = lim or spec.limits()
    subject = Path(committed).name
    try:
        a = liberty.figures(committed)
        b = liberty.figures(regenerated)
    except FlowError as e:
        return Verdict("liberty", subject, False, "-", f"could not decide: {e}")
    return compare_figures(a, b, lim, subject)


def figure_tolerance(key: str, ref: float, lim: dict) -> float:
    """liberty_rel of the regenerated figure, or liberty_abs_ps for a figure in ps,
    whichever is larger."""
    t = lim["liberty_rel"] * abs(ref)
    if liberty.is_time_figure(key):
        t = max(t, lim["liberty_abs_ps"])
    return t


def compare_figures(a: dict, b: dict, lim: dict, subject: str = "liberty") -> Verdict:
    only_a = sorted(set(a) - set(b))
    only_b = sorted(set(b) - set(a))
    if only_a or only_b:
        return Verdict("liberty", subject, False, "-",
                       f"entries differ: only committed {only_a[:3]}, only regenerated {only_b[:3]}",
                       {"only_committed": only_a, "only_regenerated": only_b})
    bad = []
    worst = (-1.0, "")
    n = 0
    for k in sorted(a):
        x, y = a[k], b[k]
        if isinstance(x, str) or isinstance(y, str):
            if x != y:
                bad.append(f"{k}: {x!r} vs {y!r}")
            continue
        n += 1
        tol = figure_tolerance(k, y, lim)
        d = abs(x - y)
        r = d / tol if tol > 0 else (0.0 if d == 0 else math.inf)
        if r > worst[0]:
            worst = (r, f"{k}: committed {x:g}, regenerated {y:g}")
        if r > 1.0:
            bad.append(f"{k}: committed {x:g}, regenerated {y:g} (limit {tol:g})")
    if not n:
        return Verdict("liberty", subject, False, "-", "no figures to compare")
    ok = not bad
    return Verdict("liberty", subject, ok, "-",
                   (f"{n} figures; worst difference/limit {worst[0]:.3f} ({worst[1]})" if ok
                    else f"{len(bad)} entries off: " + "; ".join(bad[:3])),
                   {"figures": n, "off": bad, "worst_ratio": round(worst[0], 4)})


# ------------------------------------------------------------------ chain bench

def _deck_header(corner: str, nets: dict, title: str) -> str:
    """The header of the views checks' own decks (corner models, temperature,
    supply, the cells' netlists), written here from the spec data and not by the
    characterization's deck writer, so that a fault there cannot hide here."""
    c = spec.corner(corner)
    return "\n".join([f"* {title} at {corner}",
                      f".lib cornerMOSlv.lib {c['models']}",
                      f".temp {c['temp']}",
                      f".param vdd={c['vdd']}",
                      f".include {Path(nets[BIAS]).resolve()}",
                      f".include {Path(nets[CELL]).resolve()}"]) + "\n"


def _control(body: str) -> str:
    return ".control\nset num_threads=1\n" + body.strip() + "\nquit\n.endc\n.end\n"


def _levels(corner: str, nets: dict, run_dir: Path) -> tuple[float, float]:
    """The settled levels by a transient of its own: a ring-free chain of three X1
    after a hard-driven first stage, read at the end of a 2 ns run."""
    deck = _deck_header(corner, nets, "levels for the views checks")
    deck += "\n".join([
        "VDD vdd 0 {vdd}", "XB vbn vdd 0 imc_bias",
        "VA a0 0 {vdd}", "VB b0 0 {vdd-0.5}",
        "X1 a0 b0 a1 b1 vbn vdd 0 imc_sclbuf_x1",
        "X2 a1 b1 a2 b2 vbn vdd 0 imc_sclbuf_x1",
        "X3 a2 b2 a3 b3 vbn vdd 0 imc_sclbuf_x1",
        "X4 a3 b3 a4 b4 vbn vdd 0 imc_sclbuf_x1", ""])
    deck += _control("tran 10p 2n\nmeas tran hv find v(a4) at=2n\nmeas tran lv find v(b4) at=2n\n")
    r = spice.run_deck(deck, run_dir, "levels_check", ["hv", "lv"])
    if not r["hv"] > r["lv"]:
        raise FlowError(f"levels at {corner}: {r}")
    return r["hv"], r["lv"]


def _slew_levels() -> tuple[float, float]:
    """The slew thresholds as fractions of a swing, read here from the spec data."""
    d = spec.load().get("liberty") or {}
    try:
        return float(d["slew_lower_pct"]) / 100, float(d["slew_upper_pct"]) / 100
    except (KeyError, TypeError, ValueError):
        raise FlowError("spec data: liberty.slew_lower_pct and slew_upper_pct missing") from None


def _cross(t, v, level, direction, t_from, t_to) -> float:
    """First crossing of `level` in `direction` (+1 up, -1 down) within [t_from, t_to]."""
    for i in range(1, len(v)):
        if t[i] < t_from:
            continue
        if t[i - 1] > t_to:
            break
        a, b = v[i - 1], v[i]
        if (direction > 0 and a < level <= b) or (direction < 0 and a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    raise FlowError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} "
                    f"between {t_from:.1f} and {t_to:.1f} ps")


def _at(t, v, when) -> float:
    for i in range(1, len(t)):
        if t[i] >= when:
            a = t[i - 1]
            return v[i - 1] + (v[i] - v[i - 1]) * (when - a) / (t[i] - a) if t[i] > a else v[i]
    raise FlowError(f"waveform ends before {when:.1f} ps")


def _read_waves(path: Path, names: list[str]) -> dict:
    from .vcompare import _read_wrdata
    w = _read_wrdata(path, len(names))
    return {n: w[i] for i, n in enumerate(names)}


def _transitions(t, v, lo_f, hi_f, w1, w2) -> tuple[float, float]:
    """(rise, fall) lo_f-hi_f time of one side's own settled swing: the level
    before window w1 = (start, end) and at its end; w1 holds one edge, w2 the
    other."""
    a, b = _at(t, v, w1[0]), _at(t, v, w1[1])
    lo_v, hi_v = min(a, b), max(a, b)
    sw = hi_v - lo_v
    lo, hi = lo_v + lo_f * sw, lo_v + hi_f * sw
    r_w, f_w = (w1, w2) if b > a else (w2, w1)
    rise = _cross(t, v, hi, +1, *r_w) - _cross(t, v, lo, +1, *r_w)
    fall = _cross(t, v, lo, -1, *f_w) - _cross(t, v, hi, -1, *f_w)
    return rise, fall


def _edge_figures(waves: dict, inp: str, out: str, w1: tuple[float, float],
                  w2: tuple[float, float]) -> dict:
    """Delays and transitions of one stage from its waveforms: `inp` the name of
    its input pair (waves[inp + "p"], waves[inp + "n"]), `out` that of its outputs;
    w1, w2 the windows (ps) of inp's rising and falling edge, each from before the
    edge to its settled end. Levels are each side's own settled values."""
    lo_f, hi_f = _slew_levels()
    t, ip = waves[inp + "p"]
    _, inn = waves[inp + "n"]
    _, op = waves[out + "p"]
    _, on = waves[out + "n"]
    di = [a - b for a, b in zip(ip, inn)]
    do = [a - b for a, b in zip(op, on)]
    fig = {}
    x_in_up = _cross(t, di, 0.0, +1, *w1)
    x_in_dn = _cross(t, di, 0.0, -1, *w2)
    # which output rises after inp rises: outp if the difference goes up
    up_dir = +1 if _at(t, do, w1[1]) > _at(t, do, w1[0]) else -1
    fig["outp_follows_inp"] = up_dir > 0
    fig["delay_up"] = _cross(t, do, 0.0, up_dir, x_in_up - 100, w1[1]) - x_in_up
    fig["delay_dn"] = _cross(t, do, 0.0, -up_dir, x_in_dn - 100, w2[1]) - x_in_dn
    for name, v in (("outp", op), ("outn", on), ("inp", ip), ("inn", inn)):
        fig[f"{name}_rise_tr"], fig[f"{name}_fall_tr"] = _transitions(t, v, lo_f, hi_f, w1, w2)
    # the pairs' own transitions: 20-80 % of the differential swing
    fig["in_up_tr"], fig["in_dn_tr"] = _transitions(t, di, lo_f, hi_f, w1, w2)
    o_r, o_f = _transitions(t, do, lo_f, hi_f, w1, w2)
    fig["out_up_tr"], fig["out_dn_tr"] = (o_r, o_f) if up_dir > 0 else (o_f, o_r)
    return fig


# The chain bench: chains of real X1 stages (the X1 of a chain on one bias
# cell, as the X1 of a block share one), the first stage of each driven by
# complementary PULSE ramps of CHAIN_RAMP_PS (0-100 %), every later stage driven
# by the X1 before it, the last listed stage driving one more X1, which drives
# another (its outputs open). A stage is its extra capacitor (fF) on each
# output; its load in the tables' terms is that capacitor plus the Liberty
# capacitance of the next X1's input on that side, as OpenSTA adds it. Stages 0
# to FIRST_JUDGED - 1 (no extra load) make the edges; every stage from
# FIRST_JUDGED on is judged, each of its eight tables against the table
# interpolated at the measured transition of its input pair (on the table's
# edge) and that load. The chains load the next X1 alone, and 1 to 18 fF
# besides it.
# The tables describe X1 in a chain of X1, whose edges take several stages after
# a ramp to settle to the chain's shape (immuneclock.characterize, ROWS): an
# X1's delay depends on that shape, not only on its input transition. On the
# extracted netlists at typ_1p20V_25C, stage 2 (the third X1 after the ramps)
# took 41.55 ps at 82.0 ps and one X1 input, 5.4 % above the chain's settled
# edges at that transition (the table's 39.42 ps), and at slow_1p08V_125C its
# input transition (128.9 ps) was faster than any X1 chain makes into an X1
# input (below the tables' first row). From the fifth X1 (stage 4) on, the
# bench's delays came within half their tolerance of the tables (worst 0.45 at
# typ_1p20V_25C, 0.44 at slow_1p08V_125C), so the judged stages start at
# FIRST_JUDGED = 4.
CHAINS = ((0.0, 0.0, 0.0, 0.0, 0.0, 0.0),
          (0.0, 0.0, 0.0, 0.0, 3.0, 7.0, 12.0),
          (0.0, 0.0, 0.0, 0.0, 1.0, 18.0))
CHAIN_RAMP_PS = 50.0
FIRST_JUDGED = 4
# arc_resim: stage FIRST_JUDGED of a chain of its own (inp -> outp), loaded by
# ARC_EXTRA_FF and the next X1's input.
ARC_EXTRA_FF = 8.0
ARC_CHAIN = ((0.0,) * FIRST_JUDGED + (ARC_EXTRA_FF,),)
C_T1 = 250e-12
C_GAP = 1500e-12


def chain_deck(corner: str, chains, nets: dict, run_dir: Path) -> dict:
    """One deck holding every chain of `chains` (each a tuple of stages' extra
    loads in fF). Returns {"chains": chains, "stages": {(c, k): figures of
    stage k of chain c, k from FIRST_JUDGED on}, "levels"}."""
    vhi, vlo = _levels(corner, nets, run_dir)
    tr = CHAIN_RAMP_PS * 1e-12
    t1, gap = C_T1, C_GAP
    lines = ["VDD vdd 0 {vdd}"]
    names, vecs = [], []
    for c, chain in enumerate(chains):
        if len(chain) < 2:
            raise FlowError(f"chain {c}: two stages or more")
        p = f"PULSE({vlo:.6g} {vhi:.6g} {t1:.6g} {tr:.6g} {tr:.6g} {gap - tr:.6g} 10)"
        m = f"PULSE({vhi:.6g} {vlo:.6g} {t1:.6g} {tr:.6g} {tr:.6g} {gap - tr:.6g} 10)"
        lines += [f"VP{c} n{c}_0p 0 {p}", f"VN{c} n{c}_0n 0 {m}", f"XB{c} vb{c} vdd 0 imc_bias"]
        for k, extra in enumerate(chain):
            if extra < 0:
                raise FlowError(f"chain {c} stage {k}: load {extra} fF")
            a, b = f"n{c}_{k}", f"n{c}_{k + 1}"
            lines += [f"X{c}_{k} {a}p {a}n {b}p {b}n vb{c} vdd 0 imc_sclbuf_x1",
                      f"CP{c}_{k} {b}p 0 {extra * 1e-15:.6g}",
                      f"CN{c}_{k} {b}n 0 {extra * 1e-15:.6g}"]
        e = f"n{c}_{len(chain)}"
        lines += [f"X{c}_r {e}p {e}n r{c}p r{c}n vb{c} vdd 0 imc_sclbuf_x1",
                  f"X{c}_s r{c}p r{c}n s{c}p s{c}n vb{c} vdd 0 imc_sclbuf_x1"]
        for k in range(len(chain) + 1):
            for side in "pn":
                names.append(f"n{c}_{k}{side}")
                vecs.append(f"v(n{c}_{k}{side})")
    tstop = t1 + 2 * gap
    data = run_dir / "chain_wave.txt"
    if data.exists():
        data.unlink()
    deck = (_deck_header(corner, nets, "views check: chain bench")
            + "\n".join(lines) + "\n"
            + _control(f"tran 0.5p {tstop:.6g} 0 1p\nwrdata {data.name} {' '.join(vecs)}\n"))
    spice.run_deck(deck, run_dir, "chain", [])
    if not data.is_file():
        raise FlowError(f"ngspice wrote no waveform: {data}")
    waves = _read_waves(data, names)
    ps = 1e12
    w1 = ((t1 - 20e-12) * ps, (t1 + gap - 5e-12) * ps)
    w2 = ((t1 + gap - 20e-12) * ps, (tstop - 5e-12) * ps)
    stages = {}
    for c, chain in enumerate(chains):
        for k in range(FIRST_JUDGED, len(chain)):
            stages[(c, k)] = _edge_figures(waves, f"n{c}_{k}", f"n{c}_{k + 1}", w1, w2)
    return {"chains": [list(ch) for ch in chains], "stages": stages, "levels": (vhi, vlo)}


def stage_loads(lib: dict, chain, k: int) -> tuple[float, float]:
    """(outp, outn) load of stage k in the tables' terms: its extra capacitor plus
    the Liberty capacitance of the next X1's inp (on outp) and inn (on outn)."""
    return (float(chain[k]) + liberty.pin_cap(lib, "inp"),
            float(chain[k]) + liberty.pin_cap(lib, "inn"))


def expected_from_table(lib: dict, fig: dict, s_up: float, s_dn: float, cp: float,
                        cn: float | None = None) -> dict:
    """What the Liberty file says for one stage: inp rising at transition s_up,
    falling at s_dn, outp loaded by cp and outn by cn. The delays are
    differential, so outp's cell_rise and outn's cell_fall both describe the
    inp-rising edge."""
    cn = cp if cn is None else cn
    t = lambda pin, k: liberty.table(lib, pin, k)
    return {
        ("outp", "cell_rise"): (liberty.interp(t("outp", "cell_rise"), s_up, cp), fig["delay_up"]),
        ("outn", "cell_fall"): (liberty.interp(t("outn", "cell_fall"), s_up, cn), fig["delay_up"]),
        ("outp", "cell_fall"): (liberty.interp(t("outp", "cell_fall"), s_dn, cp), fig["delay_dn"]),
        ("outn", "cell_rise"): (liberty.interp(t("outn", "cell_rise"), s_dn, cn), fig["delay_dn"]),
        ("outp", "rise_transition"): (liberty.interp(t("outp", "rise_transition"), s_up, cp), fig["out_up_tr"]),
        ("outn", "fall_transition"): (liberty.interp(t("outn", "fall_transition"), s_up, cn), fig["out_up_tr"]),
        ("outp", "fall_transition"): (liberty.interp(t("outp", "fall_transition"), s_dn, cp), fig["out_dn_tr"]),
        ("outn", "rise_transition"): (liberty.interp(t("outn", "rise_transition"), s_dn, cn), fig["out_dn_tr"]),
    }


def transition_rel() -> float:
    """The chain bench's relative tolerance on transitions (spec data,
    liberty.chain_transition_rel)."""
    try:
        v = float((spec.load().get("liberty") or {})["chain_transition_rel"])
    except (KeyError, TypeError, ValueError):
        raise FlowError("spec data: liberty.chain_transition_rel missing") from None
    if not 0 < v < 0.5:
        raise FlowError(f"liberty.chain_transition_rel {v}: it must catch a factor of two")
    return v


def row_tolerance(kind: str, bench: float, lim: dict, trans_rel: float | None = None) -> float:
    """The tolerance of one row: the arc tolerance (the larger of arc_rel of the
    bench value and arc_abs_ps); for a transition, when trans_rel is given, the
    larger of trans_rel of the bench value and arc_abs_ps."""
    if trans_rel is not None and kind.endswith("_transition"):
        return max(trans_rel * abs(bench), lim["arc_abs_ps"])
    return vcompare.tolerance(bench, lim)


def judge(rows: list[dict], lim: dict, trans_rel: float | None = None
          ) -> tuple[bool, tuple[float, str], list[str]]:
    """The tolerance on numbers: each row {"label", "kind", "table", "bench"}
    passes when |table - bench| <= row_tolerance. Returns (all pass, (worst
    difference/tolerance, its label), the failing rows). No row is a failure."""
    if not rows:
        return False, (math.inf, "no rows"), ["no rows"]
    worst = (-1.0, "")
    bad = []
    for r in rows:
        want, got = r["table"], r["bench"]
        if not (math.isfinite(want) and math.isfinite(got)):
            bad.append(f"{r['label']}: not a number")
            worst = (math.inf, r["label"])
            continue
        tol = row_tolerance(r["kind"], got, lim, trans_rel)
        q = abs(want - got) / tol
        if q > worst[0]:
            worst = (q, r["label"])
        if q > 1.0:
            bad.append(f"{r['label']}: table {want:.3f}, bench {got:.3f} (tolerance {tol:.3f})")
    return not bad, worst, bad


def _sense_ok(lib: dict, fig: dict) -> tuple[bool, str]:
    """The Liberty senses against the simulated direction: outp follows inp."""
    sp = liberty.arc(lib, "outp")["timing_sense"]
    sn = liberty.arc(lib, "outn")["timing_sense"]
    sim_p = "positive_unate" if fig["outp_follows_inp"] else "negative_unate"
    sim_n = "negative_unate" if fig["outp_follows_inp"] else "positive_unate"
    ok = sp == sim_p and sn == sim_n
    return ok, f"senses outp {sp}, outn {sn}; simulated outp {sim_p}, outn {sim_n}"


def _nets(corner: str, source: str, override: dict | None) -> dict:
    return characterize.netlists(source, corner, override)


def _run_dir(run_dir, corner, source, what) -> Path:
    d = Path(run_dir) if run_dir else spec.build_dir("views", f"{CELL}/{what}_{corner}_{source}")
    d.mkdir(parents=True, exist_ok=True)
    return d


def chain_rows(lib: dict, res: dict, pins=("outp", "outn")) -> tuple[list[dict], list[str]]:
    """Each judged stage's tables against its figures: rows {"label", "pin",
    "kind", "slew", "load", "table", "bench"}, and the sense mismatches.
    FlowError when a stage of the chains has no figures."""
    want = {(c, k) for c, chain in enumerate(res["chains"]) for k in range(FIRST_JUDGED, len(chain))}
    missing = sorted(want - set(res["stages"]))
    if missing or not want:
        raise FlowError(f"the chain bench has no run of stages {missing or 'at all'}")
    rows, sense = [], []
    for (c, k), fig in sorted(res["stages"].items()):
        chain = res["chains"][c]
        ok_s, why = _sense_ok(lib, fig)
        if not ok_s:
            sense.append(f"chain {c} stage {k}: {why}")
        cp, cn = stage_loads(lib, chain, k)
        s_up, s_dn = fig["in_up_tr"], fig["in_dn_tr"]
        for (pin, kind), (want, got) in expected_from_table(lib, fig, s_up, s_dn, cp, cn).items():
            if pin not in pins:
                continue
            s = s_up if characterize.edge_of(pin, kind) == "rise" else s_dn
            load = cp if pin == "outp" else cn
            rows.append({"label": f"chain {c} stage {k} {pin} {kind} at {s:.2f} ps, {load:.3f} fF",
                         "pin": pin, "kind": kind, "chain": c, "stage": k, "slew": round(s, 3),
                         "load": round(load, 4), "table": want, "bench": got})
    return rows, sense


# ------------------------------------------------------------------ arc re-simulation

def arc_resim(corner: str, lib_path: Path | None = None, source: str = "pex",
              run_dir: Path | None = None, override: dict | None = None,
              lim: dict | None = None, res: dict | None = None) -> Verdict:
    """inp -> outp (cell_rise, cell_fall, rise_transition, fall_transition) of an
    X1 driven by an X1, loaded by the table's middle load, in a deck of its own
    (chain_deck), each within the larger of arc_rel and arc_abs_ps of the table
    interpolated at the measured input transition."""
    lim = lim or spec.limits()
    lib_path = Path(lib_path) if lib_path else liberty.lib_path(corner)
    try:
        lib = liberty.read(lib_path)
        c = ARC_EXTRA_FF
        if res is None:
            rd = _run_dir(run_dir, corner, source, "arc_resim")
            res = chain_deck(corner, ARC_CHAIN, _nets(corner, source, override), rd)
        rows, sense = chain_rows(lib, res, pins=("outp",))
    except FlowError as e:
        return Verdict("arc", CELL, False, corner, f"could not decide: {e}")
    ok, worst, bad = judge(rows, lim)
    figs = {r["kind"]: {"table": round(r["table"], 3), "resim": round(r["bench"], 3),
                        "tolerance": round(vcompare.tolerance(r["bench"], lim), 3),
                        "slew": r["slew"], "load": r["load"]} for r in rows}
    ok = ok and not sense
    return Verdict("arc", CELL, ok, corner,
                   f"inp->outp of an X1 driven by an X1, {c:g} fF and the next X1's input: worst difference/tolerance "
                   f"{worst[0]:.3f} ({worst[1]})" + ("; " + "; ".join(sense) if sense else "")
                   + ("" if not bad else "; off: " + " | ".join(bad[:2])), figs)


# ------------------------------------------------------------------ timing bench

def bench_timing(corner: str, lib_path: Path | None = None, source: str = "pex",
                 run_dir: Path | None = None, override: dict | None = None,
                 lim: dict | None = None, res: dict | None = None) -> Verdict:
    """The independent bench of the delay and transition entries: every stage
    after the first of the CHAINS, each of its eight tables within the arc
    tolerance of the table interpolated at its measured input transition and
    load, and each arc's direction against its timing_sense. `res` lets a test
    reuse one run of chain_deck."""
    lim = lim or spec.limits()
    lib_path = Path(lib_path) if lib_path else liberty.lib_path(corner)
    t0 = time.perf_counter()
    try:
        lib = liberty.read(lib_path)
        if res is None:
            rd = _run_dir(run_dir, corner, source, "bench_timing")
            res = chain_deck(corner, CHAINS, _nets(corner, source, override), rd)
        rows, sense = chain_rows(lib, res)
    except FlowError as e:
        return Verdict("bench_tim", CELL, False, corner, f"could not decide: {e}")
    try:
        tr = transition_rel()
    except FlowError as e:
        return Verdict("bench_tim", CELL, False, corner, f"could not decide: {e}")
    ok, worst, bad = judge(rows, lim, tr)
    ok = ok and not sense
    kinds = sorted({(r["pin"], r["kind"]) for r in rows})
    detail = (f"{len(rows)} table entries of {len(res['stages'])} X1-driven chain stages "
              f"({len(kinds)} tables; delays within {lim['arc_rel']:.0%} or {lim['arc_abs_ps']:g} ps, "
              f"transitions within {tr:.0%} or {lim['arc_abs_ps']:g} ps): worst difference/tolerance "
              f"{worst[0]:.3f} ({worst[1]})"
              + ("; sense: " + " | ".join(sense[:2]) if sense else "")
              + ("" if not bad else f"; {len(bad)} off: " + " | ".join(bad[:2])))
    out_rows = [{k: (round(v, 4) if isinstance(v, float) else v) for k, v in r.items()}
                | {"tolerance": round(row_tolerance(r["kind"], r["bench"], lim, tr), 4)} for r in rows]
    return Verdict("bench_tim", CELL, ok, corner, detail,
                   {"rows": out_rows, "off": bad, "runtime_s": round(time.perf_counter() - t0, 2)})


# ------------------------------------------------------------------ capacitance bench

def cap_deck(corner: str, nets: dict, run_dir: Path) -> dict:
    """Small-signal capacitances by AC analysis at AC_FREQ: for inp and inn at
    CAP_POINTS DC points along the switching path (inp = mid + x*swing/2, inn =
    mid - x*swing/2, x from -1 to 1, the two driven in antiphase), and for vbn at
    the settled state (a +1 V AC source on top of a bias cell's VBN). Each X1 has
    its own bias cell and is loaded as in the characterization of its pins."""
    vhi, vlo = _levels(corner, nets, run_dir)
    c_mid = CAP_LOAD_FF * 1e-15
    mid, sw = (vhi + vlo) / 2, vhi - vlo
    xs = [-1 + 2 * k / (CAP_POINTS - 1) for k in range(CAP_POINTS)]
    w = 2 * math.pi * AC_FREQ
    lines = ["VDD vdd 0 {vdd}"]
    lets = []
    for k, x in enumerate(xs):
        lines += [f"XB{k} vb{k} vdd 0 imc_bias",
                  f"VP{k} ip{k} 0 DC {mid + x * sw / 2:.6g} AC 1",
                  f"VN{k} in{k} 0 DC {mid - x * sw / 2:.6g} AC 1 180",
                  f"X{k} ip{k} in{k} op{k} on{k} vb{k} vdd 0 imc_sclbuf_x1",
                  f"CP{k} op{k} 0 {c_mid:.6g}", f"CN{k} on{k} 0 {c_mid:.6g}"]
        # the source delivers -i(V) into the pin; inn moves by -1 V
        lets += [f"let cp{k} = -imag(i(VP{k})) / {w:.10g} * 1e15",
                 f"let cn{k} = imag(i(VN{k})) / {w:.10g} * 1e15"]
    lines += ["XBV vbb vdd 0 imc_bias", "EBV vbc 0 vbb 0 1", "VAV vbv vbc DC 0 AC 1",
              f"VPV ipv 0 {vhi:.6g}", f"VNV inv 0 {vlo:.6g}",
              "XV ipv inv opv onv vbv vdd 0 imc_sclbuf_x1",
              f"CPV opv 0 {c_mid:.6g}", f"CNV onv 0 {c_mid:.6g}"]
    lets.append(f"let cvbn = -imag(i(VAV)) / {w:.10g} * 1e15")
    names = [f"cp{k}" for k in range(len(xs))] + [f"cn{k}" for k in range(len(xs))] + ["cvbn"]
    deck = (_deck_header(corner, nets, "views check: capacitance by AC")
            + "\n".join(lines) + "\n"
            + _control(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}\n" + "\n".join(lets)
                            + "\nprint " + " ".join(names) + "\n"))
    r = spice.run_deck(deck, run_dir, "cap_ac", names)
    cp = [r[f"cp{k}"] for k in range(len(xs))]
    cn = [r[f"cn{k}"] for k in range(len(xs))]
    return {"x": xs, "inp": cp, "inn": cn, "inp_avg": path_average(xs, cp),
            "inn_avg": path_average(xs, cn), "vbn": r["cvbn"]}


def path_average(xs: list[float], cs: list[float]) -> float:
    """The mean of C over the switching path by the trapezoid rule: the charge per
    volt of a whole edge, as the characterization's charge integration gives."""
    if len(xs) != len(cs) or len(xs) < 2:
        raise FlowError("capacitance path needs two points or more")
    area = sum((xs[i + 1] - xs[i]) * (cs[i] + cs[i + 1]) / 2 for i in range(len(xs) - 1))
    return area / (xs[-1] - xs[0])


def bench_capacitance(corner: str, lib_path: Path | None = None, source: str = "pex",
                      run_dir: Path | None = None, override: dict | None = None,
                      res: dict | None = None, rel: float | None = None) -> Verdict:
    """Each capacitance entry of inp, inn and vbn (capacitance, rise_ and
    fall_capacitance) within CAP_REL of the AC bench's value. The AC value has
    no direction, so it checks rise and fall alike."""
    rel = CAP_REL if rel is None else rel
    lib_path = Path(lib_path) if lib_path else liberty.lib_path(corner)
    try:
        lib = liberty.read(lib_path)
        if res is None:
            res = cap_deck(corner, _nets(corner, source, override), _run_dir(run_dir, corner, source, "bench_cap"))
        bench = {"inp": res["inp_avg"], "inn": res["inn_avg"], "vbn": res["vbn"]}
        rows = []
        worst = (-1.0, "")
        for pin, got in bench.items():
            if not got > 0:
                raise FlowError(f"AC capacitance of {pin} not positive: {got}")
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                want = liberty.pin_cap(lib, pin, attr)
                r = abs(want - got) / (rel * got)
                rows.append({"pin": pin, "attr": attr, "liberty": round(want, 4), "bench": round(got, 4)})
                if r > worst[0]:
                    worst = (r, f"{pin} {attr}: Liberty {want:.4f} fF, AC {got:.4f} fF")
    except FlowError as e:
        return Verdict("bench_cap", CELL, False, corner, f"could not decide: {e}")
    ok = 0.0 <= worst[0] <= 1.0
    return Verdict("bench_cap", CELL, ok, corner,
                   f"AC at {AC_FREQ:g} Hz (inp/inn averaged over {len(res['x'])} points of the "
                   f"switching path): worst difference/tolerance {worst[0]:.3f} ({worst[1]})",
                   {"rows": rows, "inp_path": [round(c, 4) for c in res["inp"]]})


# ------------------------------------------------------------------ static-power bench

def leakage_bench(corner: str, cell: str = CELL, source: str = "pex", run_dir: Path | None = None,
                  override: dict | None = None) -> dict:
    """The static currents of `cell` from immuneclock.simulate's benches:
    {"vdd": V, "currents": {label: uA}}. imc_sclbuf_x1: each chain stage's VDD
    current in both settled states; imc_bias: the chain bench's reference
    current in both states and the stated DC test's reference current."""
    c = spec.corner(corner)
    rd = Path(run_dir) if run_dir else spec.build_dir("views", f"{cell}/bench_leak_{corner}_{source}")
    if cell not in (CELL, BIAS):
        raise FlowError(f"no static-power bench for {cell}")
    ch = simulate.chain(corner, source, rd, netlists=override)
    if cell == CELL:
        cur = {f"chain stage {k} inp {st}": s["itail"][st]
               for k, s in sorted(ch["stages"].items()) for st in simulate.STATES}
    else:
        cur = {f"chain reference, inp {st}": ch["iref"][st] for st in simulate.STATES}
        cur["stated DC test reference"] = simulate.bias_dc(corner, source, rd, netlists=override)["iref"]
    return {"vdd": float(c["vdd"]), "currents": cur}


def bench_leakage(corner: str, lib_path: Path | None = None, source: str = "pex",
                  run_dir: Path | None = None, override: dict | None = None,
                  res: dict | None = None, rel: float | None = None, cell: str = CELL) -> Verdict:
    """The cell's cell_leakage_power within LEAK_REL of VDD times each static
    current of leakage_bench (the worst of them judged). `res` lets a test give
    the bench's figures."""
    rel = LEAK_REL if rel is None else rel
    lib_path = Path(lib_path) if lib_path else liberty.lib_path(corner, cell)
    try:
        lib = liberty.read(lib_path)
        if cell not in lib["cells"]:
            raise FlowError(f"no cell {cell} in {lib_path.name}")
        p = lib["cells"][cell]["leakage_power"]
        if res is None:
            res = leakage_bench(corner, cell, source, run_dir, override)
        if not res.get("currents"):
            raise FlowError("the bench gave no static current")
        rows = []
        worst = (-1.0, "")
        for label, i in res["currents"].items():
            if not (isinstance(i, (int, float)) and math.isfinite(i) and i > 0):
                raise FlowError(f"static current of {label} not a positive number: {i}")
            want = liberty.static_power_nw(res["vdd"], i)
            r = abs(p - want) / (rel * want)
            rows.append({"bench": label, "current_uA": round(i, 4), "power_nW": round(want, 2)})
            if r > worst[0]:
                worst = (r, f"{label}: {i:.4f} uA, VDD x I {want:.2f} nW")
    except FlowError as e:
        return Verdict("bench_leak", cell, False, corner, f"could not decide: {e}")
    ok = 0.0 <= worst[0] <= 1.0
    return Verdict("bench_leak", cell, ok, corner,
                   f"cell_leakage_power {p:.2f} nW against {len(rows)} static currents of the "
                   f"simulation benches: worst difference/tolerance {worst[0]:.3f} ({worst[1]}; "
                   f"tolerance {rel:.0%})", {"liberty_nW": p, "rows": rows})
