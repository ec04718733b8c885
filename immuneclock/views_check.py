"""Checks of the Liberty views (immuneclock library specification, sections 6 and 8).

- compare(committed, regenerated): section 8, "each committed Liberty figure lies
  within 1 % (or 0.5 ps) of the regenerated one": the same entries in both, every
  string entry equal, every number within liberty_rel of the regenerated one, or
  within liberty_abs_ps for a figure in ps, whichever is larger.
- arc_resim(corner, ...): section 8, "one arc per cell re-simulates within 5 % or
  2 ps of its table, whichever is larger": inp -> outp at the table's middle
  point, in a deck of its own (fresh_deck: PULSE sources, waveforms written by
  ngspice and measured here), not the characterization's deck or code.
- bench_timing(corner, ...): the independent bench of the delay and transition
  entries, two parts in one deck:
    1. every table point re-measured by fresh_deck's independent code, each of
       the eight tables within the arc tolerance, and each arc's direction
       (which output rises when inp rises) against its timing_sense;
    2. the X1 driven by another X1 (itself driven by ramps at the table's middle
       transition), loaded by capacitors off the table's grid: its delays
       against the table interpolated at the measured input transition and the
       known load, within X1_DRIVEN_DELAY_REL (the table's ramps and an X1's
       real edges give delays 4-16 % apart, see the report); transitions there
       are printed, not judged.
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

from . import characterize, liberty, simulate, spec, spice, vcompare, verilog
from .characterize import BIAS, CELL
from .spec import FlowError
from .verdict import Verdict

# The X1-driven delay check catches a factor of two (a halved or doubled entry
# is 50 % or 100 % off); the table's ramps and an X1's real edges give delays
# 4-16 % apart.
X1_DRIVEN_DELAY_REL = 0.20
X1_DRIVEN_LOADS_FF = (4.0, 12.0)
# The capacitance bench: AC small-signal values against the Liberty's charge
# integration; the two agree within 0.1 % (inp, inn) and 2 % (vbn) on the
# schematic, so CAP_REL catches a factor of two with room.
CAP_REL = 0.05
CAP_POINTS = 21
AC_FREQ = 1e8

# The leakage bench: the characterization's single-cell static current against
# immuneclock.simulate's chain and DC benches; they agree within 0.1 % on the
# extracted netlists at the CI corners, so LEAK_REL catches a factor of two
# (a halved or doubled entry is 50 % or 100 % off) with room.
LEAK_REL = 0.02

# fresh_deck timing (s)
F_T1 = 250e-12
F_GAP = 1000e-12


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


# ------------------------------------------------------------------ fresh deck

def _levels(corner: str, nets: dict, run_dir: Path) -> tuple[float, float]:
    """The settled levels by a transient of its own: a ring-free chain of three X1
    after a hard-driven first stage, read at the end of a 2 ns run."""
    deck = spice.header(corner, [nets[BIAS], nets[CELL]], "levels for the views checks")
    deck += "\n".join([
        "VDD vdd 0 {vdd}", "XB vbn vdd 0 imc_bias",
        "VA a0 0 {vdd}", "VB b0 0 {vdd-0.5}",
        "X1 a0 b0 a1 b1 vbn vdd 0 imc_sclbuf_x1",
        "X2 a1 b1 a2 b2 vbn vdd 0 imc_sclbuf_x1",
        "X3 a2 b2 a3 b3 vbn vdd 0 imc_sclbuf_x1",
        "X4 a3 b3 a4 b4 vbn vdd 0 imc_sclbuf_x1", ""])
    deck += spice.control("tran 10p 2n\nmeas tran hv find v(a4) at=2n\nmeas tran lv find v(b4) at=2n\n")
    r = spice.run_deck(deck, run_dir, "levels_check", ["hv", "lv"])
    if not r["hv"] > r["lv"]:
        raise FlowError(f"levels at {corner}: {r}")
    return r["hv"], r["lv"]


def _pulse_pair(vhi, vlo, slew_ps, t1, gap) -> tuple[str, str]:
    tr = slew_ps * 1e-12 / characterize.SLEW_FULL
    # inp rises from t1 (crossing at t1 + tr/2), falls gap later
    p = f"PULSE({vlo:.6g} {vhi:.6g} {t1:.6g} {tr:.6g} {tr:.6g} {gap - tr:.6g} 10)"
    n = f"PULSE({vhi:.6g} {vlo:.6g} {t1:.6g} {tr:.6g} {tr:.6g} {gap - tr:.6g} 10)"
    return p, n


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


def _edge_figures(waves: dict, tag: str, t_edges: tuple[float, float], ends: tuple[float, float]) -> dict:
    """Delays and transitions of one bench from its waveforms: ip/in the input
    pair, op/on the outputs. Levels are the outputs' own settled values just
    before each edge. Returns the figures and which output rose on inp rising."""
    t, ip = waves[f"ip{tag}"]
    _, inn = waves[f"in{tag}"]
    _, op = waves[f"op{tag}"]
    _, on = waves[f"on{tag}"]
    di = [a - b for a, b in zip(ip, inn)]
    do = [a - b for a, b in zip(op, on)]
    (t1, t2), (s1, s2) = t_edges, ends
    out = {}
    x_in_up = _cross(t, di, 0.0, +1, t1 - 200, t2 - 1)
    x_in_dn = _cross(t, di, 0.0, -1, t2 - 200, s2)
    # which output rises after inp rises: outp if the difference goes up
    up_dir = +1 if _at(t, do, s1) > _at(t, do, t1 - 200) else -1
    out["outp_follows_inp"] = up_dir > 0
    x_out_up = _cross(t, do, 0.0, up_dir, x_in_up - 100, s1)
    x_out_dn = _cross(t, do, 0.0, -up_dir, x_in_dn - 100, s2)
    out["delay_up"] = x_out_up - x_in_up
    out["delay_dn"] = x_out_dn - x_in_dn
    for name, v in (("outp", op), ("outn", on)):
        lo_before, hi_before = sorted((_at(t, v, t1 - 200), _at(t, v, s1)))
        sw = hi_before - lo_before
        lo, hi = lo_before + 0.2 * sw, lo_before + 0.8 * sw
        # the edge on which this output rises, and the one on which it falls
        r_from = t1 - 200 if _at(t, v, t1 - 200) < _at(t, v, s1) else t2 - 200
        f_from = t2 - 200 if r_from == t1 - 200 else t1 - 200
        r_to = s1 if r_from == t1 - 200 else s2
        f_to = s2 if r_from == t1 - 200 else s1
        out[f"{name}_rise_tr"] = _cross(t, v, hi, +1, r_from, r_to) - _cross(t, v, lo, +1, r_from, r_to)
        out[f"{name}_fall_tr"] = _cross(t, v, lo, -1, f_from, f_to) - _cross(t, v, hi, -1, f_from, f_to)
    for side, v in (("inp", ip), ("inn", inn)):
        lo_before, hi_before = sorted((_at(t, v, t1 - 200), _at(t, v, s1)))
        sw = hi_before - lo_before
        lo, hi = lo_before + 0.2 * sw, lo_before + 0.8 * sw
        up_first = _at(t, v, t1 - 200) < _at(t, v, s1)
        r_rng = (t1 - 200, s1) if up_first else (t2 - 200, s2)
        f_rng = (t2 - 200, s2) if up_first else (t1 - 200, s1)
        out[f"{side}_rise_tr"] = _cross(t, v, hi, +1, *r_rng) - _cross(t, v, lo, +1, *r_rng)
        out[f"{side}_fall_tr"] = _cross(t, v, lo, -1, *f_rng) - _cross(t, v, hi, -1, *f_rng)
    return out


def fresh_deck(corner: str, points: list[tuple[float, float]], nets: dict, run_dir: Path,
               x1_driven: list[float] = ()) -> dict:
    """One deck: a bench per (input transition ps, load fF) point with PULSE ramps,
    and a bench per load in `x1_driven` where an X1 driven at the table's middle
    transition drives the X1. Every bench has its own imc_bias. Returns
    {"levels", "points": {(s, c): figures}, "x1": {c: figures}}."""
    vhi, vlo = _levels(corner, nets, run_dir)
    mid_slew = characterize.SLEWS_PS[len(characterize.SLEWS_PS) // 2]
    lines = ["VDD vdd 0 {vdd}"]
    vecs = []
    t1, gap = F_T1, F_GAP
    tags = []
    for n, (s, c) in enumerate(points):
        tag = f"p{n}"
        tags.append(tag)
        p, m = _pulse_pair(vhi, vlo, s, t1, gap)
        lines += [f"XB{tag} vb{tag} vdd 0 imc_bias", f"VP{tag} ip{tag} 0 {p}", f"VN{tag} in{tag} 0 {m}",
                  f"X{tag} ip{tag} in{tag} op{tag} on{tag} vb{tag} vdd 0 imc_sclbuf_x1",
                  f"CP{tag} op{tag} 0 {c * 1e-15:.6g}", f"CN{tag} on{tag} 0 {c * 1e-15:.6g}"]
    for n, c in enumerate(x1_driven):
        tag = f"d{n}"
        tags.append(tag)
        p, m = _pulse_pair(vhi, vlo, mid_slew, t1, gap)
        lines += [f"XB{tag} vb{tag} vdd 0 imc_bias", f"VP{tag} a{tag} 0 {p}", f"VN{tag} b{tag} 0 {m}",
                  f"XD{tag} a{tag} b{tag} ip{tag} in{tag} vb{tag} vdd 0 imc_sclbuf_x1",
                  f"X{tag} ip{tag} in{tag} op{tag} on{tag} vb{tag} vdd 0 imc_sclbuf_x1",
                  f"CP{tag} op{tag} 0 {c * 1e-15:.6g}", f"CN{tag} on{tag} 0 {c * 1e-15:.6g}"]
    names = []
    for tag in tags:
        for node in ("ip", "in", "op", "on"):
            names.append(f"{node}{tag}")
            vecs.append(f"v({node}{tag})")
    tr_max = max([s for s, _ in points] + [mid_slew]) * 1e-12 / characterize.SLEW_FULL
    t2 = t1 + gap
    tstop = t2 + gap
    data = run_dir / "fresh_wave.txt"
    if data.exists():
        data.unlink()
    deck = (spice.header(corner, [nets[BIAS], nets[CELL]], "views check: fresh deck")
            + "\n".join(lines) + "\n"
            + spice.control(f"tran 0.1p {tstop:.6g} 0 0.2p\nwrdata {data.name} {' '.join(vecs)}\n"))
    spice.run_deck(deck, run_dir, "fresh", [])
    if not data.is_file():
        raise FlowError(f"ngspice wrote no waveform: {data}")
    waves = _read_waves(data, names)
    ps = 1e12
    edges = ((t1 + tr_max / 2) * ps, (t2 + tr_max / 2) * ps)
    ends = ((t2 - 5e-12) * ps, (tstop - 5e-12) * ps)
    res = {"levels": (vhi, vlo), "points": {}, "x1": {}}
    for n, pt in enumerate(points):
        res["points"][pt] = _edge_figures(waves, f"p{n}", edges, ends)
    for n, c in enumerate(x1_driven):
        res["x1"][c] = _edge_figures(waves, f"d{n}", edges, ends)
    return res


def expected_from_table(lib: dict, fig: dict, s_up: float, s_dn: float, c: float) -> dict:
    """What the Liberty file says for one bench: inp rising at transition s_up,
    falling at s_dn, each output loaded by c. The delays are differential, so
    outp's cell_rise and outn's cell_fall both describe the inp-rising edge."""
    t = lambda pin, k: liberty.table(lib, pin, k)
    return {
        ("outp", "cell_rise"): (liberty.interp(t("outp", "cell_rise"), s_up, c), fig["delay_up"]),
        ("outn", "cell_fall"): (liberty.interp(t("outn", "cell_fall"), s_up, c), fig["delay_up"]),
        ("outp", "cell_fall"): (liberty.interp(t("outp", "cell_fall"), s_dn, c), fig["delay_dn"]),
        ("outn", "cell_rise"): (liberty.interp(t("outn", "cell_rise"), s_dn, c), fig["delay_dn"]),
        ("outp", "rise_transition"): (liberty.interp(t("outp", "rise_transition"), s_up, c), fig["outp_rise_tr"]),
        ("outn", "fall_transition"): (liberty.interp(t("outn", "fall_transition"), s_up, c), fig["outn_fall_tr"]),
        ("outp", "fall_transition"): (liberty.interp(t("outp", "fall_transition"), s_dn, c), fig["outp_fall_tr"]),
        ("outn", "rise_transition"): (liberty.interp(t("outn", "rise_transition"), s_dn, c), fig["outn_rise_tr"]),
    }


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


# ------------------------------------------------------------------ arc re-simulation

def arc_resim(corner: str, lib_path: Path | None = None, source: str = "pex",
              run_dir: Path | None = None, override: dict | None = None,
              lim: dict | None = None) -> Verdict:
    """inp -> outp at the table's middle point (cell_rise, cell_fall,
    rise_transition, fall_transition) in a deck of its own, each within the
    larger of arc_rel and arc_abs_ps of the table."""
    lim = lim or spec.limits()
    lib_path = Path(lib_path) if lib_path else liberty.lib_path(corner)
    try:
        lib = liberty.read(lib_path)
        tab = liberty.table(lib, "outp", "cell_rise")
        i, j = len(tab["index_1"]) // 2, len(tab["index_2"]) // 2
        s, c = tab["index_1"][i], tab["index_2"][j]
        rd = _run_dir(run_dir, corner, source, "arc_resim")
        res = fresh_deck(corner, [(s, c)], _nets(corner, source, override), rd)
        fig = res["points"][(s, c)]
        ok_s, why = _sense_ok(lib, fig)
        exp = expected_from_table(lib, fig, s, s, c)
    except FlowError as e:
        return Verdict("arc", CELL, False, corner, f"could not decide: {e}")
    figs = {}
    worst = (-1.0, "")
    for (pin, kind), (want, got) in exp.items():
        if pin != "outp":
            continue
        tol = vcompare.tolerance(want, lim)
        r = abs(got - want) / tol
        figs[kind] = {"table": round(want, 3), "resim": round(got, 3), "tolerance": round(tol, 3)}
        if r > worst[0]:
            worst = (r, f"{kind} table {want:.3f} ps, re-simulated {got:.3f} ps")
    ok = ok_s and worst[0] <= 1.0
    return Verdict("arc", CELL, ok, corner,
                   f"inp->outp at {s:g} ps, {c:g} fF: worst difference/tolerance {worst[0]:.3f} "
                   f"({worst[1]}); {why}", figs)


# ------------------------------------------------------------------ timing bench

def bench_timing(corner: str, lib_path: Path | None = None, source: str = "pex",
                 run_dir: Path | None = None, override: dict | None = None,
                 lim: dict | None = None, res: dict | None = None) -> Verdict:
    """The independent bench of the delay and transition entries (see the module
    text). `res` lets a test reuse one run of fresh_deck."""
    lim = lim or spec.limits()
    lib_path = Path(lib_path) if lib_path else liberty.lib_path(corner)
    t0 = time.perf_counter()
    try:
        lib = liberty.read(lib_path)
        tab = liberty.table(lib, "outp", "cell_rise")
        points = [(s, c) for s in tab["index_1"] for c in tab["index_2"]]
        if res is None:
            rd = _run_dir(run_dir, corner, source, "bench_timing")
            res = fresh_deck(corner, points, _nets(corner, source, override), rd,
                             x1_driven=list(X1_DRIVEN_LOADS_FF))
        missing = [p for p in points if p not in res["points"]]
        if missing:
            raise FlowError(f"bench has no run at table points {missing}")
        judged = []
        sense = []
        for (s, c) in points:
            fig = res["points"][(s, c)]
            ok_s, why = _sense_ok(lib, fig)
            if not ok_s:
                sense.append(f"{s:g} ps {c:g} fF: {why}")
            for (pin, kind), (want, got) in expected_from_table(lib, fig, s, s, c).items():
                judged.append(("table", pin, kind, s, c, want, got, vcompare.tolerance(got, lim)))
        for c, fig in res["x1"].items():
            ok_s, why = _sense_ok(lib, fig)
            if not ok_s:
                sense.append(f"X1-driven {c:g} fF: {why}")
            s_up = verilog.harmonic(fig["inp_rise_tr"], fig["inn_fall_tr"])
            s_dn = verilog.harmonic(fig["inp_fall_tr"], fig["inn_rise_tr"])
            for (pin, kind), (want, got) in expected_from_table(lib, fig, s_up, s_dn, c).items():
                s_in = f"{s_up:.2f}/{s_dn:.2f}"
                if kind.startswith("cell_"):
                    judged.append(("x1", pin, kind, s_in, c, want, got, X1_DRIVEN_DELAY_REL * abs(got)))
                else:
                    judged.append(("x1-printed", pin, kind, s_in, c, want, got, None))
    except FlowError as e:
        return Verdict("bench_tim", CELL, False, corner, f"could not decide: {e}")
    worst = {"table": (-1.0, ""), "x1": (-1.0, "")}
    rows = []
    for part, pin, kind, s, c, want, got, tol in judged:
        rows.append({"part": part, "pin": pin, "kind": kind, "slew": s, "load": c,
                     "table": round(want, 3), "bench": round(got, 3),
                     "tolerance": None if tol is None else round(tol, 3)})
        if tol is None:
            continue
        r = abs(want - got) / tol
        if r > worst[part][0]:
            worst[part] = (r, f"{pin} {kind} at {s} ps, {c:g} fF: table {want:.3f}, bench {got:.3f}")
    ok = not sense and all(0.0 <= w[0] <= 1.0 for w in worst.values())
    detail = (f"table points: worst diff/tolerance {worst['table'][0]:.3f} ({worst['table'][1]}); "
              f"X1-driven delays: worst {worst['x1'][0]:.3f} ({worst['x1'][1]})"
              + ("; sense: " + " | ".join(sense[:2]) if sense else ""))
    return Verdict("bench_tim", CELL, ok, corner, detail,
                   {"rows": rows, "runtime_s": round(time.perf_counter() - t0, 2)})


# ------------------------------------------------------------------ capacitance bench

def cap_deck(corner: str, nets: dict, run_dir: Path) -> dict:
    """Small-signal capacitances by AC analysis at AC_FREQ: for inp and inn at
    CAP_POINTS DC points along the switching path (inp = mid + x*swing/2, inn =
    mid - x*swing/2, x from -1 to 1, the two driven in antiphase), and for vbn at
    the settled state (a +1 V AC source on top of a bias cell's VBN). Each X1 has
    its own bias cell and is loaded as in the characterization of its pins."""
    vhi, vlo = _levels(corner, nets, run_dir)
    c_mid = characterize.LOADS_FF[characterize.CAP_POINT[1]] * 1e-15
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
    deck = (spice.header(corner, [nets[BIAS], nets[CELL]], "views check: capacitance by AC")
            + "\n".join(lines) + "\n"
            + spice.control(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}\n" + "\n".join(lets)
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
