"""The sizing model sizes drives (immuneclock library specification, section 5:
"The model sizes each drive").

Given a drive's tail current at typ_1p20V_25C (spec data sizing.drives) and the
stated swing (the middle of the buffers' stated swing window), it chooses, with
"Modelling of source-coupled logic gates" (immuneclock/model.py) on parameters
from PSP operating points (immuneclock/oppoint.py):

1. The loads: for each load length of the grid, the load width whose drop at
   the tail current (dV = R_D*I_B, section 2.1) lies nearest the target swing
   (one operating point per width of the grid, at typ).
2. The pair: every pair width of the grid with every load of step 1, at every
   corner at the tail current that holds the target swing there; a candidate
   whose model gain at sizing.gain_corners is below sizing.min_gain is
   dropped; the rest are ranked by the toggle rate at typ (the model's chain
   form, the project's own toggle estimate model.toggle_rate), the smaller
   pair on a tie. The model's gain runs high, so each candidate in that
   order is confirmed by the DC sweep of its schematic on its bias
   (immuneclock/noise.py), the first holding the gain chosen (at most
   VERIFY_MAX tried).
3. The bias (first drive only; the library has one bias cell and every
   drive's tail mirrors its diode): a load replica of every width and length
   of the grid (a PMOS, gate at VSS, feeding the mirror diode sizing.diode);
   the tail mirror ratio sets the drive's tail current at typ; a settled half
   stage on that bias at each corner (operating points) gives dV per corner.
   The replica whose greatest deviation of dV from typ over the corners is
   least, with dV inside the stated window at every corner, is chosen. Later
   drives keep that replica and diode and get their own mirror ratio.
4. The proposal's figures at each corner from the model with that corner's
   tail current, and the project's first-order critical-charge estimate.

Then simulate() runs the schematic four-stage chain of each proposal at each
corner (immuneclock/simulate.py's chain and immuneclock/table.py's toggle-rate
search, on netlists written here from the sizes) and write() records both in
spec/proposals.yaml with the run that made them.

Every search is a fixed grid (counts in the spec data), never a time limit.
"""
from __future__ import annotations

import datetime
import json
import math
from pathlib import Path

import yaml

from . import model, oppoint, simulate, spec, tools
from .spec import FlowError

PROPOSALS = spec.REPO / "spec" / "proposals.yaml"
TYP = "typ_1p20V_25C"


# ------------------------------------------------------------- spec data ---

def data() -> dict:
    d = spec.load().get("sizing")
    if not isinstance(d, dict):
        raise FlowError("spec data has no sizing section")
    for k in ("min_gain", "scale_uA", "finger_max_um", "width_step_um", "pair_w_um", "load_w_um",
              "load_l_um", "replica_w_um", "replica_l_um", "diode", "tail_l_um", "strike", "drives"):
        if k not in d:
            raise FlowError(f"spec data sizing.{k} missing")
    return d


def gain_at() -> list[str]:
    """The corners at which the sizing's aim judges the gain (spec data
    sizing.gain_corners)."""
    cs = data().get("gain_corners")
    if not isinstance(cs, list) or not cs or any(c not in spec.all_corners() for c in cs):
        raise FlowError(f"spec data sizing.gain_corners must list corners of the spec data: {cs!r}")
    return list(cs)


def grid(g: dict, scale: float = 1.0) -> list[float]:
    """{from, step, count} -> the points (um), widths scaled by `scale` and
    rounded to the width step."""
    try:
        a, s, n = float(g["from"]), float(g["step"]), int(g["count"])
    except (KeyError, TypeError, ValueError) as e:
        raise FlowError(f"grid unreadable: {g!r}") from e
    if not (a > 0 and s > 0 and n >= 1):
        raise FlowError(f"grid out of range: {g!r}")
    return sorted({snap(scale * (a + i * s)) for i in range(n)})


def snap(w: float) -> float:
    """A width rounded to the spec data's width step (um)."""
    q = float(data()["width_step_um"])
    return round(round(w / q) * q, 6)


def fingers(w: float) -> int:
    return max(1, math.ceil(w / float(data()["finger_max_um"]) - 1e-9))


def size(w: float, l: float) -> dict:
    return {"w": round(float(w), 6), "l": round(float(l), 6), "nf": fingers(w)}


def swing_window(spec_data: dict | None = None, corner: str = TYP) -> tuple[float, float]:
    """The buffers' stated swing window at a corner (every buffer that states
    figures states the same window; a differing one is an error)."""
    wins = set()
    for name, c in (spec_data or spec.load())["cells"].items():
        if c.get("kind") == "buffer" and c.get("stated"):
            wins.add(tuple(simulate._window(c["stated"][corner].get("swing"), f"{name} swing")))
    if len(wins) != 1:
        raise FlowError(f"the buffers state {len(wins)} different swing windows at {corner}: {sorted(wins)}")
    return wins.pop()


def drive_current(drive: str) -> float:
    d = data()["drives"].get(drive)
    if not isinstance(d, dict) or not isinstance(d.get("itail_uA"), (int, float)) or d["itail_uA"] <= 0:
        raise FlowError(f"spec data sizing.drives.{drive}.itail_uA missing or not positive")
    return float(d["itail_uA"]) * 1e-6


# ----------------------------------------------------------------- picks ---

def least_over(values: dict) -> tuple[str, float]:
    """(key, least value) of {key: number}: the worst corner of a figure that
    must be large (the gain). Ties keep the first key."""
    (lo, _) = simulate.least_greatest(values)
    return lo


def greatest_over(values: dict) -> tuple[str, float]:
    """(key, greatest value) of {key: number}: the worst corner of a deviation."""
    (_, hi) = simulate.least_greatest(values)
    return hi


def gain_judged(c: dict, corners: list[str] | None) -> float:
    """A candidate's gain as the aim judges it: the least over `corners` (all
    of its corners when None)."""
    g = c["gain"] if corners is None else {k: c["gain"][k] for k in corners}
    return least_over(g)[1]


def pick_fastest(cands: dict, min_gain: float, corners: list[str] | None = None) -> str:
    """The candidate with the greatest toggle rate at typ among those whose
    least gain over `corners` (every corner when None) is at least min_gain;
    on a tie the smaller pair width. cands: {key: {"toggle_Hz": f, "gain":
    {corner: A}, "pair_w": w}}. None qualifying: FlowError."""
    ok = {}
    for k, c in cands.items():
        if c.get("toggle_Hz") is None or not c.get("gain"):
            continue
        if gain_judged(c, corners) >= min_gain:
            ok[k] = c
    if not ok:
        raise FlowError(f"no candidate reaches the gain {min_gain} at every corner")
    return max(ok, key=lambda k: (ok[k]["toggle_Hz"], -ok[k]["pair_w"]))


def ranked(cands: dict, min_gain: float, corners: list[str] | None = None) -> list[str]:
    """The candidates whose least model gain over `corners` is at least
    min_gain, fastest first (pick_fastest's order: the greatest toggle rate,
    then the smaller pair)."""
    first = pick_fastest(cands, min_gain, corners)
    ok = [k for k, c in cands.items() if c.get("toggle_Hz") is not None and c.get("gain")
          and gain_judged(c, corners) >= min_gain]
    out = sorted(ok, key=lambda k: (-cands[k]["toggle_Hz"], cands[k]["pair_w"]))
    assert out[0] == first
    return out


VERIFY_MAX = 12              # candidates confirmed by the DC sweep, at most


def pick_steadiest(cands: dict, window: tuple[float, float], rel_max: float) -> tuple[str, bool]:
    """The replica whose greatest |dV/dV_typ - 1| over the corners is least,
    among those with dV inside the window at every corner (if none is, among
    all). cands: {key: {corner: dV}}. Returns (key, held): held when that
    deviation is within rel_max and every dV is inside the window."""
    if not cands:
        raise FlowError("no bias candidate")
    lo, hi = window

    def dev(dvs: dict) -> float:
        return greatest_over({c: abs(v / dvs[TYP] - 1) for c, v in dvs.items()})[1]

    inside = {k: d for k, d in cands.items() if all(lo <= v <= hi for v in d.values())}
    pool = inside or cands
    best = min(pool, key=lambda k: (dev(pool[k]), k))
    return best, bool(inside) and dev(pool[best]) <= rel_max


# ----------------------------------------------------------------- steps ---

def _rd(run_dir: Path, name: str) -> Path:
    p = Path(run_dir) / name
    p.mkdir(parents=True, exist_ok=True)
    return p


def choose_loads(ib: float, target: float, run_dir: Path, scale: float) -> dict:
    """{load L: (load size, dV at typ)}: per length, the width of the grid
    whose drop at I_B lies nearest the target."""
    d = data()
    deck = oppoint.Deck(TYP)
    keys = {}
    for li, l in enumerate(d["load_l_um"]):
        for wi, w in enumerate(grid(d["load_w_um"], scale)):
            k = f"ld{li}_{wi}"
            deck.load(k, size(w, l), ib)
            keys[k] = (l, w)
    ops = deck.run(_rd(run_dir, "loads"), "op_loads")
    best: dict[float, tuple] = {}
    for k, (l, w) in keys.items():
        dv = deck.vdd - ops[f"{k}.full"]["vd"]
        if l not in best or abs(dv - target) < abs(best[l][1] - target):
            best[l] = (size(w, l), dv)
    return best


CURRENT_STEPS = 171          # the tail currents tried per corner: I_B * (0.30 .. 2.00)


def holding_current(ib: float, load: dict, target: float, corner: str, run_dir: Path) -> float:
    """The tail current at which the load drops the target swing at a corner
    (what the bias is then sized to give): the load at I_B*(0.30 + 0.01*i),
    i < CURRENT_STEPS, interpolated where its drop crosses the target. A
    target outside the range raises FlowError."""
    deck = oppoint.Deck(corner)
    cur = [ib * (0.30 + 0.01 * i) for i in range(CURRENT_STEPS)]
    for i, c in enumerate(cur):
        deck.load(f"i{i}", load, c)
    ops = deck.run(_rd(run_dir, f"hold_{corner}"), "op_hold")
    dv = [deck.vdd - ops[f"i{i}.full"]["vd"] for i in range(len(cur))]
    for i in range(1, len(cur)):
        if (dv[i - 1] - target) * (dv[i] - target) <= 0 and dv[i] != dv[i - 1]:
            return cur[i - 1] + (target - dv[i - 1]) * (cur[i] - cur[i - 1]) / (dv[i] - dv[i - 1])
    raise FlowError(f"load {load} at {corner} does not drop {target} V for tail currents "
                    f"{cur[0] * 1e6:.1f}..{cur[-1] * 1e6:.1f} uA ({dv[0]:.3f}..{dv[-1]:.3f} V)")


def stage_candidates(ib: float, loads: dict, run_dir: Path, scale: float, held: float,
                     strike_s: float, target: float) -> dict:
    """Every (load, pair width) at every corner: the model's figures, each
    corner at the tail current that holds the target swing with that load
    (typ: I_B)."""
    d = data()
    per_corner = {}
    for k in spec.all_corners():
        designs = {}
        for li, (l, (ld, _)) in enumerate(sorted(loads.items())):
            i_k = ib if k == TYP else holding_current(ib, ld, target, k, _rd(run_dir, f"load{li}"))
            for pi, w in enumerate(grid(d["pair_w_um"], scale)):
                designs[f"c{li}_{pi}"] = {"pair": size(w, d.get("pair_l_um", 0.13)), "load": ld, "ib": i_k}
        per_corner[k] = oppoint.evaluate(k, designs, _rd(run_dir, f"stage_{k}"), held, strike_s)
    designs = {key: dict(des, ib=ib) for key, des in designs.items()}
    cands = {}
    for key, des in designs.items():
        gains, ok = {}, True
        for k in spec.all_corners():
            r = per_corner[k][key]
            if "error" in r:
                ok = False
                break
            gains[k] = r["figures"]["gain"]
        typ = per_corner[TYP][key]
        if not ok or "error" in typ:
            continue
        cands[key] = {"design": des, "pair_w": des["pair"]["w"], "gain": gains,
                      "toggle_Hz": typ["figures"].get("toggle_Hz"), "figures_typ": typ["figures"]}
    return cands


def bias_candidates(ib: float, pair: dict, load: dict, run_dir: Path) -> dict:
    """Every replica of the grid: its reference at typ, the tail mirror ratio
    that gives I_B at typ, and the settled dV and tail current at every corner."""
    d = data()
    diode = {k: d["diode"][k] for k in ("w", "l", "nf")}
    reps = {}
    for li, l in enumerate(d["replica_l_um"]):
        for wi, w in enumerate(grid(d["replica_w_um"])):
            reps[f"r{li}_{wi}"] = size(w, l)
    # pass 1 at typ: each replica with the diode and a unit tail (the diode's size)
    deck = oppoint.Deck(TYP)
    for k, r in reps.items():
        deck.settled(k, r, diode, diode, pair, load)
    ops = deck.run(_rd(run_dir, "bias_ref"), "op_ref")
    tails = {}
    for k in reps:
        i_unit = ops[f"{k}.tail"]["ids"]
        if not i_unit > 0:
            continue
        ratio = ib / i_unit
        w = snap(ratio * float(diode["w"]))
        if w < 0.3:
            continue
        tails[k] = size(w, float(d["tail_l_um"]))
    out = {k: {"replica": reps[k], "tail": tails[k], "dv": {}, "itail": {}} for k in tails}
    for c in spec.all_corners():
        deck = oppoint.Deck(c)
        for k in tails:
            deck.settled(k, reps[k], diode, tails[k], pair, load)
        ops = deck.run(_rd(run_dir, f"bias_{c}"), f"op_{c}")
        for k in tails:
            out[k]["dv"][c] = deck.vdd - ops[f"{k}.node"]["vo"]
            out[k]["itail"][c] = ops[f"{k}.tail"]["ids"]
            out[k]["iref_" + c] = ops[f"{k}.diode"]["ids"]
    return out


TAIL_STEPS = 3               # refinements of a tail's mirror ratio at typ


def tail_for(ib: float, replica: dict, pair: dict, load: dict, run_dir: Path) -> tuple[dict, dict]:
    """A later drive on the first drive's bias: its tail mirror ratio for I_B
    at typ, and its settled dV and tail current at every corner."""
    d = data()
    diode = {k: d["diode"][k] for k in ("w", "l", "nf")}
    tail = dict(diode, l=float(d["tail_l_um"]))
    for n in range(TAIL_STEPS):              # the ratio refined at the tail's own drain voltage
        deck = oppoint.Deck(TYP)
        deck.settled("unit", replica, diode, tail, pair, load)
        i = deck.run(_rd(run_dir, f"tail_ref{n}"), "op_ref")["unit.tail"]["ids"]
        if not i > 0:
            raise FlowError(f"the tail on the bias carries no current ({i!r} A)")
        tail = size(snap(tail["w"] * ib / i), float(d["tail_l_um"]))
    got = {"dv": {}, "itail": {}}
    for c in spec.all_corners():
        deck = oppoint.Deck(c)
        deck.settled("s", replica, diode, tail, pair, load)
        ops = deck.run(_rd(run_dir, f"tail_{c}"), f"op_{c}")
        got["dv"][c] = deck.vdd - ops["s.node"]["vo"]
        got["itail"][c] = ops["s.tail"]["ids"]
    return tail, got


def predicted(f: dict, itail: float) -> dict:
    """The proposal's model figures in its units (uA, V, ps, GHz, fC, fF) from
    oppoint.figures at the tail current itail (A)."""
    return {"itail_uA": itail * 1e6, "swing_V": f["dv_V"], "gain": f["gain"],
            "nm_V": f["nm_V"], "nm_approx_V": f["nm_approx_V"],
            "delay_ps": f["delay_s"] * 1e12, "chain_delay_ps": f["chain_delay_s"] * 1e12,
            "toggle_GHz": None if f["toggle_Hz"] is None else f["toggle_Hz"] / 1e9,
            "qcrit_fC": f["qcrit_C"] * 1e15, "c_node_fF": f["c_node_F"] * 1e15}


def size_drive(drive: str, run_dir: Path, bias: dict | None = None) -> dict:
    """The proposal of one drive (see the module's steps). bias: the first
    drive's replica and diode, for a later drive; None chooses them."""
    d = data()
    ib = drive_current(drive)
    scale = ib / (float(d["scale_uA"]) * 1e-6)
    lo, hi = swing_window()
    target = round((lo + hi) / 2, 6)
    strike_s = float(d["strike"]["fall_ps"]) * 1e-12
    rd = _rd(run_dir, drive)
    loads = choose_loads(ib, target, rd, scale)
    cands = stage_candidates(ib, loads, rd, scale, lo, strike_s, target)
    min_gain, gain_corners = float(d["min_gain"]), gain_at()
    order = ranked(cands, min_gain, gain_corners)
    rel_max = float(spec.load()["commitments"]["swing_rel_max"])
    diode = {k: d["diode"][k] for k in ("w", "l", "nf")}
    n_bias = 0
    if bias is None:
        first = cands[order[0]]["design"]
        bc = bias_candidates(ib, first["pair"], first["load"], rd)
        key, _ = pick_steadiest({k: v["dv"] for k, v in bc.items()}, (lo, hi), rel_max)
        replica, n_bias = bc[key]["replica"], len(bc)
    else:
        replica, diode = bias["replica"], bias["diode"]
    # The model's gain runs high (the paper's own words: the model overestimates
    # A_V); each candidate in the model's order is confirmed by the DC sweep of its
    # schematic on its bias at every corner, the first holding min_gain chosen.
    tried = []
    for n, key in enumerate(order[:VERIFY_MAX]):
        des = cands[key]["design"]
        tail, settled = tail_for(ib, replica, des["pair"], des["load"], _rd(rd, f"verify{n}"))
        trial = {"drive": drive, "devices": {"pair": des["pair"], "load": des["load"], "tail": tail},
                 "bias": {"replica": replica, "diode": diode}}
        gains = {c: nm_corner(trial, c, _rd(rd, f"verify{n}"))["gain"] for c in gain_corners}
        (wc, wg) = least_over(gains)
        tried.append({"pair_w_um": des["pair"]["w"], "load": des["load"],
                      "model_toggle_GHz": cands[key]["toggle_Hz"] / 1e9,
                      "model_least_gain": gain_judged(cands[key], gain_corners),
                      "simulated_least_gain": wg, "at": wc})
        if wg >= min_gain:
            best = key
            break
    else:
        raise FlowError(f"{drive}: none of the model's first {len(tried)} candidates holds the gain "
                        f"{min_gain} in its schematic DC sweep at {', '.join(gain_corners)}: {tried}")
    dvs = settled["dv"]
    dev = greatest_over({c: abs(v / dvs[TYP] - 1) for c, v in dvs.items()})
    held = all(lo <= v <= hi for v in dvs.values()) and dev[1] <= rel_max
    # the model at each corner with that corner's settled tail current
    pred = {}
    for c in spec.all_corners():
        r = oppoint.evaluate(c, {"p": {"pair": des["pair"], "load": des["load"],
                                       "ib": settled["itail"][c]}}, _rd(rd, f"pred_{c}"), lo, strike_s)["p"]
        if "error" in r:
            pred[c] = {"error": r["error"]}
            continue
        pred[c] = predicted(r["figures"], settled["itail"][c])
    # the trade of speed against critical charge along the chosen load's pair widths (typ)
    frontier = [{"pair_w_um": c["pair_w"], "toggle_GHz": c["toggle_Hz"] / 1e9,
                 "least_gain": least_over(c["gain"])[1], "qcrit_fC": c["figures_typ"]["qcrit_C"] * 1e15,
                 "chosen": k == best}
                for k, c in sorted(cands.items(), key=lambda kv: kv[1]["pair_w"])
                if c["design"]["load"] == des["load"] and c["toggle_Hz"] is not None]
    return {"drive": drive, "itail_uA": ib * 1e6, "swing_target_V": target,
            "devices": {"pair": des["pair"], "load": des["load"], "tail": tail},
            "bias": {"replica": replica, "diode": diode},
            "searched": {"loads": {str(l): {"size": s, "dv_V": v} for l, (s, v) in loads.items()},
                         "stage_candidates": len(cands), "bias_candidates": n_bias,
                         "chosen_toggle_typ_GHz": cands[best]["toggle_Hz"] / 1e9,
                         "least_gain": least_over(cands[best]["gain"]),
                         "confirmed_by_dc_sweep": tried,
                         "frontier_typ": frontier},
            "settled_swing_V": dvs, "settled_itail_uA": {c: i * 1e6 for c, i in settled["itail"].items()},
            "swing_held": held, "swing_worst_deviation": {"corner": dev[0], "rel": dev[1]},
            "predicted": pred}


# ------------------------------------------------------------ simulation ---

BUFFER, BIAS = simulate.X1, simulate.BIAS     # the chain bench's subcircuit names
# The toggle-rate search's grid for the proposals' schematic chains: the measured
# table's grid (immuneclock/table.py GRID_GHZ, 1.5 GHz apart up to 10 GHz) and four
# more points, since a schematic chain at fast_1p32V_m40C holds its swing at 10 GHz.
TOGGLE_GRID_GHZ = (1.0, 2.5, 4.0, 5.5, 7.0, 8.5, 10.0, 11.5, 13.0, 14.5, 16.0)


def netlists(p: dict, out_dir: Path) -> dict:
    """Schematic netlists of a proposal, written from its sizes: the buffer and
    the bias cell under the chain bench's subcircuit names (ports in the spec
    data's order). Returns {cell: path}."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    dv, bias = p["devices"], p["bias"]
    n, pm = oppoint.NMOS, oppoint.PMOS
    bports = " ".join(x["name"] for x in spec.cell(BUFFER)["ports"])
    if bports.split() != ["inp", "inn", "outp", "outn", "vbn", "VDD", "VSS"]:
        raise FlowError(f"{BUFFER} ports {bports} are not the proposal netlist's")
    buf = (f"* proposal {p['drive']}: written from its sizes (immuneclock/sizing.py)\n"
           f".subckt {BUFFER} {bports}\n"
           + oppoint.device_line("M1", n, "outn", "inp", "tail", "VSS", dv["pair"])
           + oppoint.device_line("M2", n, "outp", "inn", "tail", "VSS", dv["pair"])
           + oppoint.device_line("M3", pm, "outn", "VSS", "VDD", "VDD", dv["load"])
           + oppoint.device_line("M4", pm, "outp", "VSS", "VDD", "VDD", dv["load"])
           + oppoint.device_line("MT", n, "tail", "vbn", "VSS", "VSS", dv["tail"])
           + f".ends {BUFFER}\n")
    pports = " ".join(x["name"] for x in spec.cell(BIAS)["ports"])
    if pports.split() != ["vbn", "VDD", "VSS"]:
        raise FlowError(f"{BIAS} ports {pports} are not the proposal netlist's")
    bia = (f"* proposal {p['drive']}: bias written from its sizes (immuneclock/sizing.py)\n"
           f".subckt {BIAS} {pports}\n"
           + oppoint.device_line("MR", pm, "vbn", "VSS", "VDD", "VDD", bias["replica"])
           + oppoint.device_line("MD", n, "vbn", "vbn", "VSS", "VSS", bias["diode"])
           + f".ends {BIAS}\n")
    (out_dir / f"{BUFFER}.spice").write_text(buf)
    (out_dir / f"{BIAS}.spice").write_text(bia)
    return {BUFFER: out_dir / f"{BUFFER}.spice", BIAS: out_dir / f"{BIAS}.spice"}


def simulate_corner(p: dict, corner: str, run_dir: Path) -> dict:
    """The schematic four-stage chain of a proposal at one corner: the stages'
    settled swing (least and greatest over stages 1-4 and both states), the
    tail current (mean), the delay (mean of stages 1-4, both edges) and the
    greatest toggle rate (immuneclock/table.py's search)."""
    from . import table
    rd = _rd(run_dir, corner)
    nl = netlists(p, rd / "netlists")
    ch = simulate.chain(corner, "schematic", rd / "chain", netlists=nl)
    sw = list(ch["swings"].values())
    it = [ch["stages"][k]["itail"][s] for k in ch["stages"] for s in simulate.STATES]
    dl = [ch["delays"][k][e] for k in ch["delays"] for e in ("rise", "fall")]
    tg = table.toggle_rate(corner, "schematic", rd / "toggle", chains=("x1",), netlists=nl,
                           grid=TOGGLE_GRID_GHZ)
    return {"swing_least_V": min(sw), "swing_greatest_V": max(sw),
            "itail_uA": sum(it) / len(it), "delay_ps": sum(dl) / len(dl),
            "toggle_GHz": tg["x1"]["GHz"], "toggle_resolution_GHz": tg["x1"]["resolution_GHz"],
            "toggle_record": tg, "netlists": nl}


def nm_corner(p: dict, corner: str, run_dir: Path) -> dict:
    """The proposal's DC transfer (immuneclock/noise.py's sweep and finder on
    the proposal's schematic): the gain at the threshold and the noise margin,
    and the finder's whole result ("transfer")."""
    from . import noise
    rd = _rd(run_dir, corner)
    nl = netlists(p, rd / "netlists")
    vi, vo = noise.sweep(corner, "schematic", rd / "nm", netlists=nl)
    f = noise.find(vi, vo)
    return {"gain": f["gain_at_0"], "nm_V": f["nm"], "transfer": f}


SIM_KEYS = ("swing_least_V", "swing_greatest_V", "itail_uA", "delay_ps", "toggle_GHz", "gain", "nm_V")


def simulate_all(p: dict, corners: list[str], run_dir: Path, jobs: int = 1) -> dict:
    """simulate_corner and nm_corner of a proposal at each corner, `jobs` at a time."""
    from concurrent.futures import ThreadPoolExecutor

    def one(c: str) -> dict:
        r = simulate_corner(p, c, _rd(run_dir, "chain"))
        r.update(nm_corner(p, c, _rd(run_dir, "nm")))
        return r

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        res = dict(zip(corners, pool.map(one, corners)))
    return {c: {k: res[c][k] for k in SIM_KEYS} | {"toggle_resolution_GHz": res[c]["toggle_resolution_GHz"]}
            for c in corners}


def rel_error(model_v, sim_v):
    if model_v is None or sim_v in (None, 0):
        return None
    return (model_v - sim_v) / sim_v


PRINTED = (("swing_V", "swing_least_V", "swing (V, model dV; simulated least)"),
           ("gain", "gain", "gain at the threshold"),
           ("nm_V", "nm_V", "noise margin (V, exact form)"),
           ("chain_delay_ps", "delay_ps", "delay (ps, chain form; simulated mean)"),
           ("toggle_GHz", "toggle_GHz", "greatest toggle rate (GHz)"))


def text(props: dict) -> str:
    """The proposals as Markdown: sizes, and per corner the model's prediction
    beside the schematic chain's simulation, with the error."""
    out = []
    for drive, p in props.items():
        d, b = p["devices"], p["bias"]
        fmt = lambda s: f"{s['w']:g}/{s['l']:g} um, {s['nf']} finger{'s' if s['nf'] > 1 else ''}"
        out += [f"### {drive} (tail {p['itail_uA']:g} uA at typ, target swing {p['swing_target_V']:g} V)", "",
                f"- pair {fmt(d['pair'])}; loads {fmt(d['load'])}; tail {fmt(d['tail'])}",
                f"- bias: replica {fmt(b['replica'])}; diode {fmt(b['diode'])}",
                f"- swing held at every corner (operating points of a settled half stage): "
                f"{'yes' if p['swing_held'] else 'NO'}; worst deviation from typ "
                f"{100 * p['swing_worst_deviation']['rel']:.1f} % at {p['swing_worst_deviation']['corner']}",
                ""]
        hdr = "| corner | " + " | ".join(f"{t}: model / simulated / error" for _, _, t in PRINTED) + \
              " | Qcrit estimate (fC) |"
        out += [hdr, "|" + "---|" * (len(PRINTED) + 2)]
        for c, pr in p["predicted"].items():
            sim = (p.get("simulated") or {}).get(c, {})
            cells = []
            for mk, sk, _ in PRINTED:
                m, s = pr.get(mk), sim.get(sk)
                e = rel_error(m, s)
                cells.append(f"{'-' if m is None else f'{m:.4g}'} / {'-' if s is None else f'{s:.4g}'} / "
                             f"{'-' if e is None else f'{100 * e:+.0f} %'}")
            q = pr.get("qcrit_fC")
            out.append(f"| {c} | " + " | ".join(cells) + f" | {'-' if q is None else f'{q:.3g}'} |")
        sim = p.get("simulated") or {}
        if TYP in sim and all("swing_least_V" in sim[c] for c in sim):
            ref = sim[TYP]["swing_least_V"]
            devs = {c: sim[c]["swing_least_V"] / ref - 1 for c in sim}
            (wc, wd) = greatest_over({c: abs(x) for c, x in devs.items()})
            lo, hi = swing_window()
            rel_max = float(spec.load()["commitments"]["swing_rel_max"])
            inside = all(lo <= sim[c]["swing_least_V"] <= hi for c in sim)
            held = inside and wd <= rel_max
            out.append(f"Schematic chain: the least stage swing moves {100 * devs[wc]:+.1f} % from typ at {wc} "
                       f"(section 11 allows +-{100 * rel_max:.0f} %; window {lo:g}..{hi:g} V "
                       f"{'kept at every corner' if inside else 'left at ' + ', '.join(c for c in sim if not lo <= sim[c]['swing_least_V'] <= hi)}): "
                       + ("the self-biased replica holds the swing for this sizing." if held else
                          "the self-biased replica does NOT hold the swing for this sizing; the next issue "
                          "should draw a bias that sets the loads' gate from a replica loop."))
            out.append("")
        tried = (p.get("searched") or {}).get("confirmed_by_dc_sweep") or []
        if tried:
            out.append(f"Confirmed by the schematic DC sweep (the model's candidates in its order; the "
                       f"first whose gain at {', '.join(gain_at())} reaches {data()['min_gain']:g} is chosen): "
                       + "; ".join(f"pair {t['pair_w_um']:g} um"
                                   + (f" with loads {t['load']['w']:g}/{t['load']['l']:g} um" if t.get("load") else "")
                                   + f": model {t['model_least_gain']:.3f}, "
                                   f"swept {t['simulated_least_gain']:.3f} at {t['at']}" for t in tried))
            out.append("")
        fr = (p.get("searched") or {}).get("frontier_typ") or []
        if fr:
            out += [f"Speed against critical charge along the chosen loads (model at typ, {p['itail_uA']:g} uA; "
                    "critical charge is the project's first-order estimate C_node*dV + I_tail*t_strike, "
                    "not a simulation):", "",
                    "| pair W (um) | toggle rate (GHz) | least model gain over the corners | critical charge (fC) |",
                    "|---|---|---|---|"]
            for r in fr:
                mark = " (chosen)" if r["chosen"] else ""
                out.append(f"| {r['pair_w_um']:g}{mark} | {r['toggle_GHz']:.2f} | {r['least_gain']:.3f} | "
                           f"{r['qcrit_fC']:.2f} |")
            out.append("")
    return "\n".join(out)


def run(drives: list[str], run_dir: Path, jobs: int = 1, simulate_corners: list[str] | None = None) -> dict:
    """Size each drive (the first one chooses the bias, the later ones share
    it), then simulate each proposal's schematic chain at the corners."""
    props, bias = {}, None
    for dr in drives:
        p = size_drive(dr, run_dir, bias)
        bias = bias or p["bias"]
        p["simulated"] = simulate_all(p, simulate_corners or spec.all_corners(), _rd(run_dir, dr), jobs)
        props[dr] = p
    return props


def write(props: dict, commit: str, path: Path = PROPOSALS,
          command: str = "python3 -m immuneclock sizing --write") -> Path:
    """spec/proposals.yaml: the proposals with the run that made them (commit:
    tools.git_commit when the run started)."""
    doc = {"run": {"command": command, "commit": commit,
                   "date": datetime.date.today().isoformat(),
                   "corners": spec.all_corners()},
           "proposals": json.loads(json.dumps(props))}
    head = ("# Proposed sizes of the drives, written by immuneclock/sizing.py from the sizing\n"
            "# model (immuneclock library specification, section 5). Generated; do not edit.\n"
            "# predicted: the model; simulated: the schematic four-stage chain of each proposal.\n")
    path.write_text(head + yaml.safe_dump(doc, sort_keys=False, width=100))
    return path


def load_proposals(path: Path = PROPOSALS) -> dict:
    if not Path(path).is_file():
        raise FlowError(f"proposals missing: {path} (run: python3 -m immuneclock sizing --write)")
    d = yaml.safe_load(Path(path).read_text())
    if not isinstance(d, dict) or not isinstance(d.get("proposals"), dict) or "run" not in d:
        raise FlowError(f"proposals unreadable: {path}")
    return d


# ------------------------------------------------------------------ gate ---

REL = 0.01                 # committed against regenerated: spec data limits.liberty_rel
ABS_PS = 0.5               # ... or limits.liberty_abs_ps on a time
PRED_KEYS = ("swing_V", "gain", "nm_V", "nm_approx_V", "delay_ps", "chain_delay_ps",
             "toggle_GHz", "qcrit_fC")


def drive_cell(drive: str) -> str:
    """The spec data's cell of a drive (kind buffer, that drive, no source
    followers in its topology)."""
    names = [n for n, c in spec.load()["cells"].items()
             if c.get("kind") == "buffer" and c.get("drive") == drive and "sf" not in n.split("_")[-1]]
    if len(names) != 1:
        raise FlowError(f"spec data names {len(names)} plain buffers of drive {drive}: {names}")
    return names[0]


def _close(a, b, rel: float, abs_: float = 0.0) -> bool:
    return (isinstance(a, (int, float)) and isinstance(b, (int, float))
            and math.isfinite(a) and math.isfinite(b) and abs(a - b) <= max(rel * abs(b), abs_))


def judge(committed: dict, regen: dict, keys, rel: float, abs_ps: float = 0.0) -> list[str]:
    """Each committed figure against the regenerated one: within rel (or abs_ps
    on a figure in ps). A figure missing on either side fails."""
    fails = []
    for k in keys:
        a, b = committed.get(k), regen.get(k)
        if a is None and b is None and k in ("nm_V", "toggle_GHz"):
            continue            # the model could not form it on both sides (its reason is recorded)
        if not _close(a, b, rel, abs_ps if k.endswith("_ps") else 0.0):
            fails.append(f"{k}: committed {a!r}, regenerated {b!r}")
    return fails


def independent(sim: dict, xb: dict, toggle_check: dict, nm_fails: list[str]) -> list[str]:
    """The regenerated chain figures against benches that share no code with
    them: xbench (immuneclock/xbench.py: its own deck, stimulus and reading) for
    the mean delay, the least swing and the mean tail current, within the
    report's cross-check tolerances; table.check_toggle for the toggle rate;
    noise.check for the gain and noise margin."""
    from . import report
    tol = report.XCHECK_TOL
    st = xb["stages"]
    x = {"delay_ps": sum(st[k]["delay"][e] for k in st for e in ("rise", "fall")) / (2 * len(st)),
         "swing_least_V": min(st[k]["swing"][s] for k in st for s in st[k]["swing"]),
         "itail_uA": sum(st[k]["itail"][s] for k in st for s in st[k]["itail"]) / (2 * len(st))}
    fails = []
    for k, t in (("delay_ps", tol["delay"]), ("swing_least_V", tol["swing"]), ("itail_uA", tol["itail"])):
        if not _close(sim.get(k), x[k], t):
            fails.append(f"{k}: {sim.get(k)!r} against the independent bench's {x[k]:.6g} (tol {t:.1%})")
    tc = toggle_check.get("toggle_x1")
    if not tc or not tc.get("ok"):
        fails.append(f"toggle rate not confirmed by the check bench: {tc.get('method') if tc else 'not run'}")
    fails += [f"noise margin: {f}" for f in nm_fails]
    return fails


def gate(drive: str, corner: str, run_dir: Path):
    """The committed proposal of a drive at one corner (spec/proposals.yaml):
    its model figures re-evaluated, its schematic chain re-simulated, each
    within 1 % (or 0.5 ps) of the committed one, and the re-simulated figures
    against independent benches. Verdict 'proposal' on the drive's cell."""
    from . import noise, table, xbench
    from .verdict import Verdict
    cell = drive_cell(drive)
    v = Verdict("proposal", cell, False, corner)
    d = load_proposals()
    p = d["proposals"].get(drive)
    if not isinstance(p, dict):
        raise FlowError(f"no proposal for {drive} in {PROPOSALS}")
    for part in ("predicted", "simulated"):
        if corner not in (p.get(part) or {}):
            raise FlowError(f"the proposal of {drive} has no {part} figures at {corner}")
    rd = _rd(run_dir, f"{drive}/{corner}")
    lo, _ = swing_window()
    strike_s = float(data()["strike"]["fall_ps"]) * 1e-12
    cp = p["predicted"][corner]
    r = oppoint.evaluate(corner, {"p": {"pair": p["devices"]["pair"], "load": p["devices"]["load"],
                                       "ib": cp["itail_uA"] * 1e-6}}, _rd(rd, "model"), lo, strike_s)["p"]
    if "error" in r:
        raise FlowError(f"the model cannot evaluate the proposal of {drive} at {corner}: {r['error']}")
    pred = predicted(r["figures"], cp["itail_uA"] * 1e-6)
    sim = simulate_corner(p, corner, _rd(rd, "chain"))
    sim.update(nm_corner(p, corner, _rd(rd, "nm")))
    tg, nl, fig = sim.pop("toggle_record"), sim.pop("netlists"), sim.pop("transfer")
    xb = xbench.run(corner, _rd(rd, "xbench"), netlists=nl)
    tc = table.check_toggle(corner, _rd(rd, "toggle_check"), tg, nl)
    nm_fails, _ = noise.compare(fig, noise.check(corner, "schematic", _rd(rd, "nm_check"), netlists=nl))
    fails = ([f"model {x}" for x in judge(cp, pred, PRED_KEYS, REL)]
             + [f"simulated {x}" for x in judge(p["simulated"][corner], sim, SIM_KEYS, REL, ABS_PS)]
             + [f"independent {x}" for x in independent(sim, xb, tc, nm_fails)])
    v.ok = not fails
    v.figures = {"drive": drive, "predicted": pred, "simulated": sim,
                 "committed_run": d["run"], "toggle_check": tc.get("toggle_x1", {}).get("method")}
    v.detail = ("; ".join(fails) if fails else
                f"proposal {drive}: model and schematic chain reproduce the committed figures "
                f"(toggle {sim['toggle_GHz']:.3f} GHz, swing {sim['swing_least_V']:.3f} V, "
                f"delay {sim['delay_ps']:.2f} ps, NM {sim['nm_V'] * 1e3:.1f} mV), independent benches agree")
    return v


def choices(props: dict) -> dict:
    """{drive: {"devices": ..., "bias": ...}}: the sizes a run chose."""
    return {d: {"devices": p["devices"], "bias": p["bias"]} for d, p in props.items()}


def compare_choices(committed: dict, regenerated: dict) -> list[str]:
    """Every committed size against the regenerated one, exactly (both come from
    the same grids); a drive or device missing on either side differs."""
    fails = []
    for d in sorted(set(committed) | set(regenerated)):
        a, b = committed.get(d), regenerated.get(d)
        if a is None or b is None:
            fails.append(f"{d}: {'not committed' if a is None else 'not regenerated'}")
            continue
        for part in ("devices", "bias"):
            for dev in sorted(set(a.get(part) or {}) | set(b.get(part) or {})):
                x, y = (a.get(part) or {}).get(dev), (b.get(part) or {}).get(dev)
                if x != y:
                    fails.append(f"{d} {dev}: committed {x}, the model chooses {y}")
    return fails


def choice_gate(run_dir: Path):
    """The committed proposals are the model's choice: the sizing search of
    every drive rerun (no chain simulation) and each chosen size compared with
    spec/proposals.yaml. Verdict 'sizing' on 'library'."""
    from .verdict import Verdict
    committed = choices(load_proposals()["proposals"])
    props, bias = {}, None
    for dr in data()["drives"]:
        props[dr] = size_drive(dr, Path(run_dir), bias)
        bias = bias or props[dr]["bias"]
    fails = compare_choices(committed, choices(props))
    return Verdict("sizing", "library", not fails, "-",
                   "; ".join(fails) if fails else
                   f"the model chooses the committed sizes of {', '.join(props)} (spec/proposals.yaml)",
                   {"regenerated": choices(props)})
