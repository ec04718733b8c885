"""The sizing model against the extracted simulation (immuneclock library
specification, section 5: "Its error against the extracted simulation is
printed for every cell and corner, never gated").

For every built buffer (spec data: kind buffer, built: true) and every corner
of the spec data, the model's figures beside the extracted simulation's and the
error (model - simulated) / simulated:
- swing dV = R_D*I_B ("Modelling of source-coupled logic gates", section 2.1;
  its V_SWING = 2*dV is the differential output from -dV to +dV, so the error
  is the same);
- gain A_V = g_m*R_D (section 2.1);
- noise margin, exact and approximate form (section 2.1, appendix B);
- delay: the paper's step-input form (section 2.3, C_L the next gate's
  C_input of section 2.5) and the project's chain form (model.chain_delay).
Where an error is past the paper's own bound (20 %: its abstract, "the
difference is less than 20% both for noise margin and delay"), the term of the
model that is off, measured (see swing_breakdown, gain_breakdown, nm_breakdown,
delay_terms and delay_breakdown). Printed, never judged: nothing here passes or
fails a gate. A comparison that cannot be made (no verdicts file, a verdict's
figure unreadable) raises FlowError; a figure that was not measured says so,
never a zero.

The extracted simulation (the simulation gate's verdicts, immuneclock/simulate.py,
on Magic's parasitic-C netlist in the style paired with the corner):
build/signoff/verdicts.json for the CI corners, build/corners/verdicts.json
for the others when present. Its figures here:
- swing: the mean of the settled |V(outp)-V(outn)| of stages 1-4 in both
  states (verdict swing, swing_per_stage_V), least and greatest beside;
- tail current: the mean of the stages' tail currents (each stage's VDD
  current), stages 1-4, both states (verdict swing, itail_uA);
- delay: for the step-input form, stage 1 (driven by the ideal differential
  source, the input nearest the paper's step) the mean of its rising and
  falling delay; for the chain form, stages 2-4 (each driven by an X1 and
  loaded by the next one's input) the mean of their rising and falling delays
  (verdict delay, delay_ps); least and greatest beside;
- gain and noise margin: verdict nm (gain_at_0, its magnitude, and nm_V);
  without that verdict, "not measured (gate nm not run)".

The model (immuneclock/oppoint.py, evaluate): the cell's pair and load sizes
from the spec data (devices of role pair and load), I_B = the measured tail
current above (the model does not model the mirror), the held level = the
lower limit of the stated swing window, the strike = sizing.strike's fall
time; no wiring capacitance (the model has none).
"""
from __future__ import annotations

import hashlib
import json
import math
from pathlib import Path

from . import model as mdl
from . import netlist, oppoint, simulate, spec, spice, tools
from .spec import FlowError

COMMAND = "python3 -m immuneclock model"
BOUND = 0.20                      # the paper's own bound, marked, never judged
SIGNOFF_DIR = spec.BUILD / "signoff"
CORNERS_DIR = spec.BUILD / "corners"
EXTRACT_DIR = spec.BUILD / "extract"
OUT_DIR = spec.BUILD / "model"
NM_NOT_RUN = "not measured (gate nm not run)"
STAGES = (1, 2, 3, 4)             # the chain's judged stages (simulate.STAGES)
STEP_STAGES = (1,)                # driven by the ideal source
CHAIN_STAGES = (2, 3, 4)          # driven by an X1
STATES = ("high", "low")
EDGES = ("rise", "fall")
FIGURES = ("swing", "gain", "nm", "nm_approx", "delay_step", "delay_chain")


# ------------------------------------------------------------- reading ---

def read_verdicts(path: Path) -> list[dict]:
    """A verdicts.json: a list of verdicts, each with its gate; else FlowError."""
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"no verdicts: {p} (run `python3 -m immuneclock signoff` first)")
    try:
        data = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise FlowError(f"verdicts unreadable: {p}: {e}") from e
    if not isinstance(data, list) or not all(isinstance(v, dict) and isinstance(v.get("gate"), str)
                                             for v in data):
        raise FlowError(f"verdicts unreadable: {p}")
    return data


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def find(verdicts: list[dict], gate: str, cell: str, corner: str) -> dict | None:
    """The one verdict of a gate, cell and corner; None when there is none."""
    hits = [v for v in verdicts if v.get("gate") == gate and v.get("subject") == cell
            and v.get("corner") == corner]
    if len(hits) > 1:
        raise FlowError(f"{len(hits)} verdicts for {gate} {cell} {corner}, expected one")
    return hits[0] if hits else None


def _num(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise FlowError(f"{what}: not a measured number ({x!r})")
    return float(x)


def stat(values: dict[str, float]) -> dict:
    """The mean, the least and the greatest of {where: value}, and where each is."""
    if not values:
        raise FlowError("no values to sum up")
    (klo, lo), (khi, hi) = simulate.least_greatest(values)
    return {"mean": sum(values.values()) / len(values), "least": lo, "least_at": klo,
            "greatest": hi, "greatest_at": khi, "n": len(values)}


def _get(d, key, what: str):
    if not isinstance(d, dict) or key not in d:
        raise FlowError(f"{what}: missing")
    return d[key]


def simulated(verdicts: list[dict], cell: str, corner: str, where: str = "verdicts") -> dict:
    """The extracted simulation's figures of one cell at one corner (SI units):
    swing, itail, delay_step and delay_chain as stat() records, gain and nm
    (None with nm_why when the nm verdict is absent or failed without
    figures). A missing swing or delay verdict or an unreadable figure raises
    FlowError."""
    sw, dl = find(verdicts, "swing", cell, corner), find(verdicts, "delay", cell, corner)
    for g, v in (("swing", sw), ("delay", dl)):
        if v is None:
            raise FlowError(f"{where}: no {g} verdict of {cell} at {corner}")
    f, d = sw.get("figures") or {}, dl.get("figures") or {}
    swings, itails, delays = {}, {}, {}
    per = _get(f, "swing_per_stage_V", f"{where}: swing {cell} {corner} swing_per_stage_V")
    tails = _get(f, "itail_uA", f"{where}: swing {cell} {corner} itail_uA")
    dps = _get(d, "delay_ps", f"{where}: delay {cell} {corner} delay_ps")
    for k in STAGES:
        what = f"{where}: {cell} {corner} stage {k}"
        pair = _get(per, f"stage{k}", f"{what} swing")
        if not isinstance(pair, list) or len(pair) != 2:
            raise FlowError(f"{what} swing: not the two settled states' values ({pair!r})")
        for i, x in enumerate(pair):
            swings[f"stage{k} {('lesser', 'greater')[i]} state"] = _num(x, f"{what} swing")
        for st in STATES:
            itails[f"stage{k} {st}"] = _num(_get(_get(tails, str(k), f"{what} itail"), st,
                                                 f"{what} itail {st}"), f"{what} itail") * 1e-6
        for e in EDGES:
            delays[(k, e)] = _num(_get(_get(dps, str(k), f"{what} delay"), e, f"{what} delay {e}"),
                                  f"{what} delay") * 1e-12
    out = {"swing": stat(swings), "itail": stat(itails),
           "delay_step": stat({f"stage{k} {e}": delays[(k, e)] for k in STEP_STAGES for e in EDGES}),
           "delay_chain": stat({f"stage{k} {e}": delays[(k, e)] for k in CHAIN_STAGES for e in EDGES}),
           "gain": None, "nm": None, "nm_why": None}
    nm = find(verdicts, "nm", cell, corner)
    if nm is None:
        out["nm_why"] = NM_NOT_RUN
        return out
    nf = nm.get("figures") or {}
    if "gain_at_0" not in nf or "nm_V" not in nf:
        if nm.get("ok"):
            raise FlowError(f"{where}: nm {cell} {corner} passed without gain_at_0 and nm_V")
        out["nm_why"] = f"not measured (gate nm failed: {' '.join(str(nm.get('detail', '')).split())})"
        return out
    gain = abs(_num(nf["gain_at_0"], f"{where}: nm {cell} {corner} gain_at_0"))
    if gain == 0:
        raise FlowError(f"{where}: nm {cell} {corner} gain_at_0 is zero: not a gain")
    out["gain"], out["nm"] = gain, _num(nf["nm_V"], f"{where}: nm {cell} {corner} nm_V")
    return out


# ------------------------------------------------------- spec data, wiring ---

def buffers() -> list[str]:
    """The built cells of kind buffer, in build order."""
    return [c for c in spec.built_cells() if spec.cell(c).get("kind") == "buffer"]


def design(cell: str) -> dict:
    """{"pair": size, "load": size} from the spec data's devices of role pair
    and load (w, l in um, nf); every device of a role the same size."""
    devs = spec.cell(cell).get("devices") or {}
    out = {}
    for role in ("pair", "load"):
        sizes = []
        for name, d in devs.items():
            if isinstance(d, dict) and d.get("role") == role:
                try:
                    sizes.append({"w": float(d["w"]), "l": float(d["l"]), "nf": int(d.get("nf", 1))})
                except (KeyError, TypeError, ValueError) as e:
                    raise FlowError(f"{cell}: device {name} has no readable size") from e
        if not sizes:
            raise FlowError(f"{cell}: no device of role {role} in the spec data")
        if any(s != sizes[0] for s in sizes):
            raise FlowError(f"{cell}: the {role} devices differ in size: {sizes}")
        out[role] = sizes[0]
    return out


def held_level(cell: str, corner: str) -> float:
    """The lower limit of the cell's stated swing window at the corner (V)."""
    st = simulate.stated(cell, corner)
    return simulate._window(st.get("swing"), "swing")[0]


def strike_s() -> float:
    """The strike's fall time (s) of the spec data's sizing.strike."""
    try:
        fall = (spec.load()["sizing"]["strike"]["fall_ps"])
    except (KeyError, TypeError) as e:
        raise FlowError("spec data sizing.strike.fall_ps missing") from e
    return _num(fall, "sizing.strike.fall_ps") * 1e-12


def port_nets(cell: str, pair: str) -> list[str]:
    """The cell's ports of one differential pair ('out': outp, outn; 'in')."""
    nets = [p["name"] for p in spec.cell(cell).get("ports") or [] if p.get("pair") == pair]
    if len(nets) != 2:
        raise FlowError(f"{cell}: {len(nets)} ports of pair {pair!r} in the spec data, not 2")
    return nets


def capacitors(path: Path, cell: str) -> list[tuple[str, str, float]]:
    """The C cards inside `.subckt cell` of a netlist (read by
    immuneclock/netlist.py): (net, net, farads). A C card that cannot be read
    or is negative, or none at all, raises FlowError."""
    p = Path(path)
    sub = netlist.subckt(p, cell)
    caps = []
    for e in sub.elements:
        if e.kind != "C":
            continue
        try:
            c = netlist.value(e.value, unit="f")
        except FlowError as exc:
            raise FlowError(f"{p}: capacitor card unreadable: {e.name} {e.value} ({exc})") from exc
        if c < 0:
            raise FlowError(f"{p}: negative capacitance: {e.name} {e.value}")
        caps.append((e.nodes[0], e.nodes[1], c))
    if not caps:
        raise FlowError(f"{p}: no capacitor card in .subckt {cell}: not a parasitic-C netlist")
    return caps


def wiring(path: Path, cell: str, nets: list[str]) -> dict[str, float]:
    """{net: the summed capacitance (F) of every capacitor touching it}, coupling
    capacitors included (each counted on both of its nets), from the
    extraction's C cards. Every net must be a port of the cell."""
    if not Path(path).is_file():
        raise FlowError(f"netlist missing: {path}")
    ports = {n.lower() for n in simulate.subckt_ports(Path(path), cell)}
    for n in nets:
        if n.lower() not in ports:
            raise FlowError(f"{path}: {n} is not a port of .subckt {cell}")
    return {n: sum(d.values()) for n, d in wiring_by_net(path, cell, nets).items()}


def wiring_by_net(path: Path, cell: str, nets: list[str]) -> dict[str, dict[str, float]]:
    """{net: {the net at the other end: F}} of the extraction's C cards touching
    each of `nets` (a coupling card counted on both of its nets; a card from a
    net to itself not at all)."""
    out: dict[str, dict[str, float]] = {n: {} for n in nets}
    for a, b, c in capacitors(path, cell):
        if a.lower() == b.lower():
            continue
        for n in nets:
            for me, other in ((a, b), (b, a)):
                if me.lower() == n.lower():
                    out[n][other] = out[n].get(other, 0.0) + c
    return out


# ------------------------------------------------------------- the model ---

def evaluate(cell: str, corner: str, ib: float, run_dir: Path) -> dict:
    """The model's parameters and figures of a cell at a corner
    (oppoint.evaluate) with the cell's sizes and the tail current I_B (A)."""
    d = design(cell)
    res = oppoint.evaluate(corner, {"cell": {"pair": d["pair"], "load": d["load"], "ib": ib}},
                           Path(run_dir), held=held_level(cell, corner), strike_s=strike_s())
    return res["cell"]


def error(model_v, sim_v) -> float | None:
    """(model - simulated) / simulated; None when either is missing or the
    simulated value is zero."""
    if model_v is None or sim_v is None or sim_v == 0:
        return None
    return (model_v - sim_v) / sim_v


def pick(terms: list[dict], key: str = "effect_s", sign: int = 0) -> str | None:
    """The name of the term with the greatest |effect|; terms without a number
    are left out, and with sign +1 or -1 every term whose effect has not that
    sign; ties keep the first."""
    best = None
    for t in terms:
        x = t.get(key)
        if x is None or (sign and not x * sign > 0):
            continue
        if best is None or abs(x) > abs(best[1]):
            best = (t["name"], x)
    return best[0] if best else None


def delay_terms(form: str, p: dict, f: dict, gain_meas: float | None, wires: dict) -> list[dict]:
    """The capacitance terms of one delay form (step: the paper's, section 2.3
    with C_L = the next gate's C_input; chain: model.chain_delay), each with
    the model's value and a measured one (F): PSP's own capacitances at the
    threshold (the `half` probe), the next gate's C_gd Miller-weighted by the
    measured gain (None when the gain is not measured), and the extraction's
    wiring on the outputs and on the next gate's inputs (the means of each
    pair's two nets)."""
    t, ct = f["terms_F"], f["chain_terms_F"]
    cgd_next = p["cgd_n_int"] + p["cgdol_n"]
    miller = (1.0 + gain_meas) * cgd_next if gain_meas is not None else None
    w_out = sum(wires["out"].values()) / len(wires["out"])
    w_in = sum(wires["in"].values()) / len(wires["in"])
    psp_cgs = p["cgs_n"] + p["cgsol_n"]
    common = [
        {"name": "cgd_p", "model_is": "C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3)",
         "measured_is": f"the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain "
                        f"charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, "
                        f"is {p['cdd_p_op'] * 1e15:.3f} fF)",
         "model_F": t["cgd_p"], "measured_F": p["cgd_p_op"] + p["cgdol_p"]},
        {"name": "cdb_n", "model_is": "C_db,n = K_j*C_j0 (section 2.3)",
         "measured_is": "PSP C_jd of the pair at the threshold",
         "model_F": t["cdb_n"], "measured_F": p["cjd_n_op"]},
        {"name": "cdb_p", "model_is": "C_db,p = K_j*C_j0 (section 2.3)",
         "measured_is": "PSP C_jd of the load at the threshold",
         "model_F": t["cdb_p"], "measured_F": p["cjd_p_op"]},
        {"name": "wire_out", "model_is": "wiring on outp/outn: none in the model",
         "measured_is": "the extraction's capacitors on each output, coupling included "
                        "(counted as to ground), mean of the two", "model_F": 0.0, "measured_F": w_out},
        {"name": "wire_in", "model_is": "wiring on the next gate's inp/inn: none in the model",
         "measured_is": "the extraction's capacitors on each input of the next cell, "
                        "coupling included (counted as to ground), mean of the two", "model_F": 0.0, "measured_F": w_in},
    ]
    miller_is = "(1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold"
    if form == "step":
        terms = [
            {"name": "c_input", "model_is": "C_input = 2/3*W*L*C_OX (section 2.5)",
             "measured_is": "the pair's PSP C_gs + C_gsol at the threshold",
             "model_F": t["c_input"], "measured_F": psp_cgs},
            {"name": "miller_next", "model_is": "the next gate's C_gd: left out of the paper's form",
             "measured_is": miller_is, "model_F": 0.0, "measured_F": miller,
             "with_model_gain_F": (1.0 + f["gain"]) * cgd_next},
            {"name": "cgd_n", "model_is": "C_gd,n = the pair's overlap C_gdol",
             "measured_is": "the pair's PSP C_gd + C_gdol at the threshold",
             "model_F": t["cgd_n"], "measured_F": cgd_next},
        ]
    elif form == "chain":
        terms = [
            {"name": "cgs_next", "model_is": "C_gs,next = the pair's PSP C_gs + C_gsol",
             "measured_is": "the same", "model_F": ct["cgs_next"], "measured_F": psp_cgs},
            {"name": "miller_next", "model_is": "(1 + g_m*R_D)*(C_gd + C_gdol) of the next gate's pair",
             "measured_is": miller_is, "model_F": ct["cgd_next_miller"], "measured_F": miller},
            {"name": "cgd_n", "model_is": "C_gd,n = the pair's PSP C_gd + C_gdol",
             "measured_is": "the same", "model_F": cgd_next, "measured_F": cgd_next},
        ]
    else:
        raise FlowError(f"unknown delay form {form!r}")
    terms += common
    want = f["delay_s"] if form == "step" else f["chain_delay_s"]
    got = mdl.STEP_DELAY * p["rd"] * sum(x["model_F"] for x in terms)
    if not math.isclose(got, want, rel_tol=1e-9):
        raise FlowError(f"the {form} form's terms sum to {got:.6g} s, its delay is {want:.6g} s")
    return terms


def delay_breakdown(terms: list[dict], rd_model: float, rd_meas: float, d_sim: float) -> dict:
    """Each term's effect on the delay, 0.69*R_D*(model - measured), and R_D's,
    0.69*(R_D - R_D measured)*C (C: the terms at their measured values, the
    model's where a term is not measured), which sum to the model's delay
    minus the form's delay with every term measured. The pick: the term of
    greatest |effect|."""
    k = mdl.STEP_DELAY
    out_terms = []
    for t in terms:
        t = dict(t)
        m = t.get("measured_F")
        t["effect_s"] = k * rd_model * (t["model_F"] - m) if m is not None else None
        if m is None and "with_model_gain_F" in t:
            t["with_model_gain_effect_s"] = k * rd_model * (t["model_F"] - t["with_model_gain_F"])
        out_terms.append(t)
    c_meas = sum(t["measured_F"] if t.get("measured_F") is not None else t["model_F"] for t in terms)
    r = {"name": "r_d", "model_is": "R_D = V_SD/I_D of one load carrying I_B",
         "measured_is": "the simulated swing over the measured tail current",
         "model_ohm": rd_model, "measured_ohm": rd_meas,
         "effect_s": k * (rd_model - rd_meas) * c_meas}
    unmeasured = [t["name"] for t in terms if t.get("measured_F") is None]
    d_meas = None if unmeasured else k * rd_meas * c_meas
    d_model = k * rd_model * sum(t["model_F"] for t in terms)
    gap = d_model - d_sim
    effects = [t["effect_s"] for t in out_terms + [r] if t["effect_s"] is not None]
    return {"terms": out_terms, "r_d": r, "pick": pick(out_terms + [r]),
            "pick_toward_error": pick(out_terms + [r], sign=1 if gap > 0 else -1),
            "measured_effects_s": sum(effects), "gap_s": gap,
            "unmeasured": unmeasured, "measured_C_F": None if unmeasured else c_meas,
            "all_measured_s": d_meas, "all_measured_error": error(d_meas, d_sim)}


def gain_breakdown(p: dict, gain_meas: float) -> dict:
    """g_m*R_D against the small-signal g_m/(g_ds,p + g_ds,n) of the operating
    point: A_model/A_measured = (R_D / R_ss) * (g_m*R_ss / A_measured), R_ss =
    1/(g_ds,p + g_ds,n). The off term: R_D as V_SD/I_D when its factor is the
    farther from 1 (on a log scale), else g_m (the small-signal gain with PSP's
    g_m still off)."""
    gds = p["gds_p"] + p["gds_n"]
    if not gds > 0:
        raise FlowError(f"g_ds,p + g_ds,n = {gds!r}: no small-signal resistance")
    r_ss = 1.0 / gds
    a_ss = p["gm"] * r_ss
    f_rd, f_gm = p["rd"] / r_ss, a_ss / gain_meas
    off = "r_d" if abs(math.log(f_rd)) >= abs(math.log(f_gm)) else "g_m"
    return {"gm_S": p["gm"], "rd_ohm": p["rd"], "r_ss_ohm": r_ss, "gds_p_S": p["gds_p"],
            "gds_n_S": p["gds_n"], "a_ss": a_ss, "a_ss_error": error(a_ss, gain_meas),
            "rd_factor": f_rd, "gm_factor": f_gm, "off": off}


def _nm(form: str, dv: float, av: float) -> tuple[float | None, str | None]:
    fn = mdl.noise_margin if form == "exact" else mdl.noise_margin_approx
    try:
        return fn(dv, av), None
    except mdl.ModelError as e:
        return None, str(e)


def nm_breakdown(form: str, dv_model: float, a_model: float, dv_meas: float, a_meas: float,
                 nm_sim: float) -> dict:
    """The noise-margin form recomputed with the measured dV and gain, and with
    each alone. If both measured bring it within the bound, the inputs are
    off: the one whose replacement alone comes nearer (smaller |error|); else
    the form is off."""
    cases = {}
    for name, dv, av in (("both", dv_meas, a_meas), ("dv", dv_meas, a_model), ("gain", dv_model, a_meas)):
        v, why = _nm(form, dv, av)
        cases[name] = {"nm_V": v, "error": error(v, nm_sim), "why": why}
    e_both = cases["both"]["error"]
    closes = e_both is not None and abs(e_both) <= BOUND
    off = "form"
    if closes:
        singles = [{"name": n, "err": cases[n]["error"]} for n in ("dv", "gain")]
        best = None
        for s in singles:
            if s["err"] is not None and (best is None or abs(s["err"]) < abs(best["err"])):
                best = s
        off = best["name"] if best else "both"
    return {"form": form, "cases": cases, "closes": closes, "off": off,
            "dv_model_V": dv_model, "dv_meas_V": dv_meas, "gain_model": a_model, "gain_meas": a_meas}


def swing_breakdown(p: dict, sim: dict) -> dict:
    """The load's V_SD at I_B (R_D*I_B) against the simulated swing; R_D against
    the simulated swing over the measured tail current. I_B is the measured
    current, so the swing's error is R_D's."""
    rd_meas = sim["swing"]["mean"] / sim["itail"]["mean"]
    return {"dv_model_V": p["dv"], "swing_V": sim["swing"]["mean"], "ib_A": p["ib"],
            "rd_ohm": p["rd"], "rd_meas_ohm": rd_meas, "rd_error": error(p["rd"], rd_meas),
            "off": "r_d"}


# ------------------------------------------------------------- one row ---

def _figure(key, label, unit, model_v, sim_v, sim_is, st=None, model_why=None, sim_why=None) -> dict:
    e = error(model_v, sim_v)
    return {"key": key, "label": label, "unit": unit, "model": model_v, "model_why": model_why,
            "sim": sim_v, "sim_is": sim_is, "sim_why": sim_why,
            "least": st["least"] if st else None, "least_at": st["least_at"] if st else None,
            "greatest": st["greatest"] if st else None, "greatest_at": st["greatest_at"] if st else None,
            "error": e, "past_bound": (abs(e) > BOUND) if e is not None else None}


def compare(cell: str, corner: str, sim: dict, evaluated: dict, wires: dict, meta: dict) -> dict:
    """One cell at one corner: the figures (model, simulated, error) and, for
    each error past BOUND, its breakdown. `evaluated`: oppoint's {"params",
    "figures"} (or {"error"}); `wires`: {"out": {net: F}, "in": {net: F}};
    `meta`: where the figures come from (source, netlist) and the inputs."""
    row = {"cell": cell, "corner": corner, **meta,
           "ib_A": sim["itail"]["mean"], "itail": sim["itail"], "wires_F": wires,
           "figures": [], "breakdowns": {}}
    if "error" in evaluated:
        row["model_error"] = str(evaluated["error"])
        return row
    p, f = evaluated["params"], evaluated["figures"]
    row["rd_ohm"] = p["rd"]
    nm_why = sim["nm_why"]
    step_edge = f"{simulate.T_EDGE_PS:g} ps"
    figs = [
        _figure("swing", "swing dV = R_D*I_B (V)", "V", f["dv_V"], sim["swing"]["mean"],
                "mean of stages 1-4, both states", sim["swing"]),
        _figure("gain", "gain A_V = g_m*R_D", "", f["gain"], sim["gain"],
                "nm verdict, magnitude of gain_at_0", sim_why=nm_why),
        _figure("nm", "noise margin, exact form (V)", "V", f.get("nm_V"), sim["nm"],
                "nm verdict, nm_V", model_why=f.get("nm_error"), sim_why=nm_why),
        _figure("nm_approx", "noise margin, approximate form (V)", "V", f["nm_approx_V"], sim["nm"],
                "nm verdict, nm_V", sim_why=nm_why),
        _figure("delay_step", "delay, the paper's step-input form (ps)", "ps", f["delay_s"],
                sim["delay_step"]["mean"],
                f"stage 1 (ideal source, {step_edge} edges), mean of rise and fall", sim["delay_step"]),
        _figure("delay_chain", "delay, the chain form (ps)", "ps", f["chain_delay_s"],
                sim["delay_chain"]["mean"], "stages 2-4 (X1-driven), mean of rise and fall",
                sim["delay_chain"]),
    ]
    row["figures"] = figs
    by = {x["key"]: x for x in figs}
    bd = row["breakdowns"]
    rd_meas = sim["swing"]["mean"] / sim["itail"]["mean"]
    if by["swing"]["past_bound"]:
        bd["swing"] = swing_breakdown(p, sim)
    if by["gain"]["past_bound"]:
        bd["gain"] = gain_breakdown(p, sim["gain"])
    for key, form in (("nm", "exact"), ("nm_approx", "approx")):
        if by[key]["past_bound"]:
            bd[key] = nm_breakdown(form, p["dv"], f["gain"], sim["swing"]["mean"], sim["gain"], sim["nm"])
    for key, form in (("delay_step", "step"), ("delay_chain", "chain")):
        if by[key]["past_bound"]:
            terms = delay_terms(form, p, f, sim["gain"], wires)
            bd[key] = delay_breakdown(terms, p["rd"], rd_meas, by[key]["sim"])
            bd[key]["gain_why"] = nm_why if sim["gain"] is None else None
    return row


# ------------------------------------------------------------- the run ---

def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(spec.REPO))
    except ValueError:
        return str(p)


def run_record(signoff_dir: Path) -> dict:
    """The signoff run's record (run.json beside its verdicts): command, commit, corners."""
    p = Path(signoff_dir) / "run.json"
    try:
        run = json.loads(p.read_text())
        commit, cmd, corners = run["commit"], run.get("command"), run.get("corners")
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise FlowError(f"signoff run record missing or unreadable: {p}") from e
    if not isinstance(commit, str) or not commit or not isinstance(cmd, str) \
            or not isinstance(corners, list) or not all(isinstance(c, str) for c in corners):
        raise FlowError(f"signoff run record unreadable (command, commit, corners): {p}")
    return {"command": cmd, "commit": commit, "corners": corners}


def run(corners: list[str] | None = None, signoff_dir: Path = SIGNOFF_DIR,
        corners_dir: Path = CORNERS_DIR, out_dir: Path = OUT_DIR,
        extract_dir: Path = EXTRACT_DIR) -> dict:
    """Every built buffer at every corner asked (default: all of the spec
    data's): the signoff run's verdicts for its corners, the corners run's for
    the others when present. Writes out_dir/model.json and returns its record."""
    signoff_v = Path(signoff_dir) / "verdicts.json"
    sv = read_verdicts(signoff_v)
    rec = run_record(signoff_dir)
    asked = list(corners) if corners else spec.all_corners()
    for c in asked:
        spec.corner(c)
    cells = buffers()
    if not cells:
        raise FlowError("no built buffer in the spec data")
    corners_v = Path(corners_dir) / "verdicts.json"
    cv = read_verdicts(corners_v) if corners_v.is_file() else None
    spec.kit_root()
    doc = {"command": COMMAND, "commit": tools.git_commit(spec.REPO), "bound": BOUND,
           "signoff": {"path": _rel(signoff_v), "sha256": sha256(signoff_v), "run": rec},
           "corners_file": {"path": _rel(corners_v), "sha256": sha256(corners_v) if cv is not None else None},
           "corners": asked, "rows": [], "not_simulated": []}
    for cell in cells:
        for corner in asked:
            if corner in rec["corners"]:
                verdicts, src = sv, signoff_v
            elif cv is not None:
                verdicts, src = cv, corners_v
            else:
                doc["not_simulated"].append(
                    {"cell": cell, "corner": corner,
                     "why": f"not simulated: {_rel(corners_v)} absent "
                            "(python3 -m immuneclock corners makes it)"})
                continue
            sim = simulated(verdicts, cell, corner, _rel(src))
            net = Path(extract_dir) / cell / spice.pex_name(cell, corner)
            wires = {"out": wiring(net, cell, port_nets(cell, "out")),
                     "in": wiring(net, cell, port_nets(cell, "in"))}
            ev = evaluate(cell, corner, sim["itail"]["mean"], Path(out_dir) / f"{cell}_{corner}")
            meta = {"source": _rel(src), "netlist": _rel(net), "design": design(cell),
                    "held_V": held_level(cell, corner), "strike_s": strike_s()}
            doc["rows"].append(compare(cell, corner, sim, ev, wires, meta))
    out = Path(out_dir) / "model.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(doc, indent=1))
    return doc


def load(path: Path, signoff_verdicts: Path) -> dict:
    """A model.json, which must have been made from this signoff run's verdicts
    (their sha256); else FlowError."""
    p = Path(path)
    try:
        doc = json.loads(p.read_text())
        made_from = doc["signoff"]["sha256"]
        doc["rows"], doc["commit"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise FlowError(f"no model comparison: {p} missing or unreadable "
                        f"(run `{COMMAND}` after signoff)") from e
    if made_from != sha256(signoff_verdicts):
        raise FlowError(f"{p} was made from other verdicts than {signoff_verdicts} "
                        f"(run `{COMMAND}` after signoff)")
    return doc


# ------------------------------------------------------------- the text ---

def _v(x, unit: str) -> str:
    if x is None:
        return "n/a"
    if unit == "ps":
        return f"{x * 1e12:.2f}"
    if unit == "V":
        return f"{x:.4f}"
    return f"{x:.3f}"


def _pct(e) -> str:
    return "n/a" if e is None else f"{e * 100:+.1f} %"


def _fF(x) -> str:
    return "not measured" if x is None else f"{x * 1e15:.3f} fF"


def _ps(x) -> str:
    return f"{x * 1e12:+.2f} ps"


def _size(s: dict) -> str:
    return f"{s['w']:g} um / {s['l']:g} um in {s['nf']} finger{'s' if s['nf'] != 1 else ''}"


def notes() -> list[str]:
    """What each side of the table is (the statistics and the model's inputs)."""
    return [
        "Printed, never gated (immuneclock library specification, section 5). Error = (model - "
        "simulated) / simulated; the last column marks an error past 20 %, the bound of "
        "\"Modelling of source-coupled logic gates\" (its abstract), and such a row's breakdown "
        "below names the term of the model that is off, measured.",
        "",
        f"- Extracted simulation (the simulation gate's chain on Magic's parasitic-C netlist in the "
        f"corner's style): swing = the settled |V(outp)-V(outn)| (the paper's dV; its V_SWING = 2 dV), "
        f"mean of stages 1-4 in both states; tail current = each stage's VDD current, mean of stages "
        f"1-4 in both states; delay = stage 1 (driven by the ideal source, {simulate.T_EDGE_PS:g} ps "
        f"edges, nearest the paper's step input), mean of rise and fall, for the step-input form, and "
        f"stages 2-4 (each driven by an X1), mean of rise and fall, for the chain form; least..greatest "
        f"beside; gain and noise margin = the nm verdict (the magnitude of gain_at_0, and nm_V).",
        "- Model (immuneclock/oppoint.py from PSP operating points): the cell's pair and load sizes "
        "from the spec data; I_B = the measured tail current (the model does not model the mirror); "
        "held level = the stated swing window's lower limit; strike = sizing.strike's fall time; no "
        "wiring. Delay: the paper's step-input form 0.69*R_D*(C_gd,n + C_db,n + C_gd,p + C_db,p + "
        "C_input), and the chain form 0.69*R_D*(C_gs + (1 + A_V)*C_gd of the next gate + C_gd,n + "
        "C_db,n + C_gd,p + C_db,p).",
    ]


def _cell(text) -> str:
    """One table cell's text: on one line, no column separator."""
    return " ".join(str(text).split()).replace("|", "/")


def table(rows: list[dict]) -> list[str]:
    out = ["| cell | corner | figure | model | extracted simulation | least..greatest | error "
           "| past 20 % |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if "model_error" in r:
            out.append(f"| {r['cell']} | {r['corner']} | every figure | the model cannot form it: "
                       f"{_cell(r['model_error'])} | | | | |")
            continue
        for x in r["figures"]:
            u = x["unit"]
            model_s = _v(x["model"], u) if x["model"] is not None else f"cannot form: {_cell(x['model_why'])}"
            if x["sim"] is None:
                sim_s, rng = _cell(x["sim_why"]), ""
            else:
                sim_s = f"{_v(x['sim'], u)}, {x['sim_is']}"
                rng = f"{_v(x['least'], u)}..{_v(x['greatest'], u)}" if x["least"] is not None else ""
            e = x["error"]
            past = "" if e is None else ("yes" if x["past_bound"] else "no")
            out.append(f"| {r['cell']} | {r['corner']} | {x['label']} | {model_s} | {sim_s} | {rng} "
                       f"| {'' if e is None else _pct(e)} | {past} |")
    return out


_TERM_NAMES = {"c_input": "C_input", "miller_next": "the next gate's C_gd (Miller-weighted)",
               "cgd_n": "C_gd,n", "cgd_p": "C_gd,p", "cdb_n": "C_db,n", "cdb_p": "C_db,p",
               "wire_out": "the wiring on outp/outn", "wire_in": "the wiring on the next gate's inp/inn",
               "cgs_next": "C_gs,next", "r_d": "R_D"}


def _delay_lines(x: dict, b: dict) -> list[str]:
    out = [f"- {x['label'][:-5]}: {_pct(x['error'])}, past 20 %. Each term, the model's | measured, "
           "and its effect on the delay 0.69*R_D*(model - measured):"]
    for t in b["terms"]:
        line = f"  - {t['model_is']}: {_fF(t['model_F'])} | {t['measured_is']}: "
        if t["effect_s"] is None:
            line += b.get("gain_why") or "not measured"
            if "with_model_gain_effect_s" in t:
                line += (f"; with the model's gain instead it would be {_fF(t['with_model_gain_F'])}, "
                         f"{_ps(t['with_model_gain_effect_s'])} (not a measurement, not in the pick)")
        else:
            line += f"{_fF(t['measured_F'])}: {_ps(t['effect_s'])}"
        out.append(line)
    r = b["r_d"]
    out.append(f"  - {r['model_is']}: {r['model_ohm']:.0f} ohm | {r['measured_is']}: "
               f"{r['measured_ohm']:.0f} ohm: {_ps(r['effect_s'])} (0.69*(model - measured) times "
               "the capacitance with each term measured, the model's where not)")
    who = b["pick"]
    eff = next((t["effect_s"] for t in b["terms"] + [r] if t["name"] == who), None)
    only = (f" (among the measured terms; {', '.join(_TERM_NAMES[n] for n in b['unmeasured'])} "
            "not measured)" if b["unmeasured"] else "")
    out.append(f"  - The term that moves the delay most{only}: {_TERM_NAMES.get(who, who)} ({_ps(eff)}).")
    tw = b["pick_toward_error"]
    side = "above" if b["gap_s"] > 0 else "below"
    if tw is None:
        out.append(f"  - No measured term moves the model's delay {side} the simulation's, where its "
                   "error lies.")
    elif tw != who:
        eff_tw = next(t["effect_s"] for t in b["terms"] + [r] if t["name"] == tw)
        out.append(f"  - Of the terms that put the model's delay {side} the simulation's (where its "
                   f"error lies), the greatest: {_TERM_NAMES.get(tw, tw)} ({_ps(eff_tw)}).")
    out.append(f"  - The measured terms together: {_ps(b['measured_effects_s'])}; the model's delay "
               f"minus the simulation's: {_ps(b['gap_s'])}.")
    if b["all_measured_s"] is None:
        out.append("  - With every term measured: not formed (a term is not measured).")
    else:
        out.append(f"  - With every term measured (R_D {r['measured_ohm']:.0f} ohm, "
                   f"{b['measured_C_F'] * 1e15:.3f} fF): {b['all_measured_s'] * 1e12:.2f} ps, error "
                   f"{_pct(b['all_measured_error'])} against the simulation"
                   + (": the terms account for the error." if abs(b["all_measured_error"]) <= BOUND
                      else ": past 20 % still, so what is left lies outside these terms (the form "
                           "itself: one pole, 0.69; or a capacitance no term holds).")
                   )
    return out


def breakdown_lines(r: dict) -> list[str]:
    """The lines below the table for one cell and corner: its inputs, then a
    breakdown per error past the bound."""
    d = r.get("design") or {}
    head = (f"{r['cell']} at {r['corner']}: I_B = {r['ib_A'] * 1e6:.2f} uA (the measured tail "
            f"current, {r['itail']['least'] * 1e6:.2f}..{r['itail']['greatest'] * 1e6:.2f}), "
            f"pair {_size(d['pair'])}, load {_size(d['load'])}, held level {r['held_V']:g} V, "
            f"strike {r['strike_s'] * 1e12:g} ps")
    if "rd_ohm" in r:
        head += f", R_D = {r['rd_ohm']:.0f} ohm"
    w = r["wires_F"]
    head += ("; extracted wiring " + ", ".join(f"{n} {c * 1e15:.3f} fF" for g in ("out", "in")
                                                for n, c in w[g].items())
             + f"; simulated figures from {r['source']}, netlist {r['netlist']}.")
    out = [head]
    by = {x["key"]: x for x in r["figures"]}
    for key in FIGURES:
        b = r["breakdowns"].get(key)
        if b is None:
            continue
        x = by[key]
        if key == "swing":
            out.append(f"- swing: {_pct(x['error'])}, past 20 %. The model's dV = V_SD of one load "
                       f"carrying I_B = {b['dv_model_V']:.4f} V against the simulated {b['swing_V']:.4f} V; "
                       f"R_D = V_SD/I_D {b['rd_ohm']:.0f} ohm against the simulated swing over the "
                       f"measured tail current, {b['rd_meas_ohm']:.0f} ohm ({_pct(b['rd_error'])}). "
                       "The off term: R_D (I_B is the measured current).")
        elif key == "gain":
            who = ("R_D as V_SD/I_D (the large-signal resistance)" if b["off"] == "r_d"
                   else "g_m (the small-signal gain with PSP's g_m is off too)")
            out.append(f"- gain: {_pct(x['error'])}, past 20 %. g_m*R_D = {b['gm_S'] * 1e3:.4f} mS * "
                       f"{b['rd_ohm']:.0f} ohm; the operating point's small-signal g_m/(g_ds,p + g_ds,n) "
                       f"= {b['gm_S'] * 1e3:.4f} mS / ({b['gds_p_S'] * 1e6:.1f} + {b['gds_n_S'] * 1e6:.1f}) uS "
                       f"= {b['a_ss']:.3f} ({_pct(b['a_ss_error'])} against the measured gain). "
                       f"R_D over 1/(g_ds,p + g_ds,n) = {b['rd_factor']:.3f}; the small-signal gain over "
                       f"the measured = {b['gm_factor']:.3f}. The off term: {who}.")
        elif key in ("nm", "nm_approx"):
            c = b["cases"]

            def one(k):
                cc = c[k]
                return (f"{cc['nm_V']:.4f} V ({_pct(cc['error'])})" if cc["nm_V"] is not None
                        else f"no value ({cc['why']})")
            verdict = ({"dv": "the inputs are off, dV the most", "gain": "the inputs are off, the gain "
                        "the most", "both": "the inputs are off, together"}[b["off"]]
                       if b["closes"] else "the form is off (the measured inputs do not close the error)")
            form = "exact" if b["form"] == "exact" else "approximate"
            out.append(f"- noise margin, {form} form: {_pct(x['error'])}, past 20 %. Recomputed with "
                       f"the measured dV {b['dv_meas_V']:.4f} V and gain {b['gain_meas']:.3f}: {one('both')}; "
                       f"with the measured dV alone: {one('dv')}; with the measured gain alone: "
                       f"{one('gain')}. So {verdict}.")
        else:
            out += _delay_lines(x, b)
    return out


def text(rows: list[dict], not_simulated: list[dict] = ()) -> str:
    """The table as Markdown, then each cell and corner's inputs and breakdown
    lines, then the cells and corners not simulated."""
    out = table(rows) + [""]
    for r in rows:
        out += breakdown_lines(r) + [""]
    for n in not_simulated:
        out.append(f"{n['cell']} at {n['corner']}: {n['why']}.")
    return "\n".join(out).rstrip("\n") + "\n"


def header(doc: dict) -> str:
    s = doc["signoff"]
    run = s["run"]
    cf = doc["corners_file"]
    return (f"Made by `{doc['command']}` at commit {doc['commit']}, on {s['path']} (the run of "
            f"`{run['command']}` at commit {run['commit']}, corners {', '.join(run['corners'])})"
            + (f" and {cf['path']} for the other corners" if cf.get("sha256") else "")
            + f", corners asked: {', '.join(doc['corners'])}.")
