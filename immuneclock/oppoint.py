"""The sizing model's parameters from ngspice operating points of the kit's PSP
devices (immuneclock library specification, section 5: "Parameters come from
ngspice operating points of the kit's PSP devices, not from BSIM3 parameter
names").

One deck per corner holds every probe (independent small circuits on one
supply); one `op` gives all of them, and each probe's PSP vectors are printed
(`@n.<instance>.nsg13_lv_nmos[<name>]`, the inner device of the kit's
subcircuit). ids, gm, gmb, gds and the capacitances are instance totals
(every finger); weff and leff are per finger. A vector that is missing or not
a number fails the run (FlowError), never a zero.

Probes of one SCL stage (an NMOS pair device, a PMOS load in triode with its
gate at VSS, at a tail current I_B), as "Modelling of source-coupled logic
gates" linearizes it:
- `half`: the half circuit at the logic threshold (section 2.1: v1 = v2 =
  vo1 = vo2, I_D1,2 = I_B/2): the load from VDD to node o, the pair device
  with gate and drain on o and its source pulled by I_B/2. Gives the pair's
  g_m, g_mb, C_gs, C_gd and their overlaps, its C_jd, W_eff, L_eff, T_OX
  and eps_rox, and the load's g_m, g_mb, C_gd overlap and C_jd at the
  threshold.
- `full`: the load alone carrying I_B (its drain pulled by I_B): the settled
  drop dV of the side that carries the tail current.
- `jn<k>`/`jp<k>`: an off device of the pair's (load's) size with its drain
  junction at the k-th of JUNCTION_POINTS reverse voltages: C_jd(V) for the
  junction fit.

BSIM3 quantities the paper uses and their stand-ins here:
- R_D (equations (1)-(4), with R_DSW, the source/drain series resistance):
  the paper defines the load's equivalent resistance as R_D = V_SD/i_D. The
  stand-in is V_SD/I_D of the `full` probe: the load carrying I_B, its
  series resistance and its triode curvature inside PSP's own current. So
  dV = R_D*I_B is the simulated drop of one load; the model's error on the
  swing is then that of a load and a tail in isolation against the stage.
- g_m (section 2.1, with E_SAT through mu_eff of (A2)): PSP's g_m of the
  pair device at I_B/2 in the `half` probe, velocity saturation and mobility
  degradation inside it. mu_eff*C_OX*W/L is not needed by equations (5)-(7).
- C_OX: eps0*eps_rox/T_OX from PSP's lp_epsrox and lp_tox (per area; PSP's
  lp_cox is per finger and holds overlap terms, so dividing it by
  weff*leff is wrong).
- A_bulk (equation (12), appendix A): BSIM's bulk-charge factor, whose
  long-channel value is the body factor n = 1 + gamma/(2*sqrt(phi_s + V_SB));
  the stand-in is 1 + g_mb/g_m of the load at the threshold (PSP's g_mb/g_m
  is n - 1 there), not the paper's maximum over W and L.
- C_gd0*W_eff (the overlap, section 2.3): PSP's cgdol of the device.
- phi and m of K_j (section 2.3): fitted to PSP's C_jd at JUNCTION_POINTS
  reverse voltages of an off device of the same size, C_jd(V) =
  C_j0/(1 - V/phi)^m by least squares on the logarithm, V the junction's
  forward voltage. One junction stands in for PSP's (JUNCAP2's) bottom,
  STI-edge and gate-edge components.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import model, spec, spice, tools
from .spec import FlowError

EPS0 = 8.8541878128e-12
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
JUNCTION_POINTS = 7            # reverse voltages 0 .. VDD, evenly spaced
VECTORS = ("ids", "gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cdd", "cjd",
           "weff", "leff", "lp_tox", "lp_epsrox", "vth")
_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.I)


def _um(x: float) -> str:
    return f"{x:.6g}u"


def device_line(inst: str, model_name: str, d: str, g: str, s: str, b: str, size: dict) -> str:
    """One X-card of a kit device: instance X<inst>, w and l in um, ng fingers."""
    return (f"X{inst} {d} {g} {s} {b} {model_name} w={_um(size['w'])} l={_um(size['l'])} "
            f"ng={int(size.get('nf', 1))}\n")


def _check_size(name: str, size: dict) -> dict:
    try:
        w, l, nf = float(size["w"]), float(size["l"]), int(size.get("nf", 1))
    except (KeyError, TypeError, ValueError) as e:
        raise FlowError(f"device size {name} unreadable: {size!r}") from e
    if not (w > 0 and l > 0 and nf >= 1 and w / nf >= 0.15):
        raise FlowError(f"device size {name} out of range: {size!r}")
    return {"w": w, "l": l, "nf": nf}


class Deck:
    """Probes on one supply at one corner; run() gives every probe's vectors."""

    def __init__(self, corner: str):
        self.corner = spec.corner(corner)
        self.vdd = float(self.corner["vdd"])
        self.body: list[str] = []
        self.prints: list[tuple[str, str, str]] = []     # (probe key, vector name, ngspice expr)
        self.keys: set[str] = set()

    def _key(self, key: str) -> str:
        if not _NAME.match(key) or key in self.keys:
            raise FlowError(f"probe name {key!r} is not a new lower-case name")
        self.keys.add(key)
        return key

    def _want(self, key: str, inst: str, model_name: str, vectors=VECTORS) -> None:
        inner = "n" + model_name
        for v in vectors:
            self.prints.append((key, v, f"@n.x{inst}.{inner}[{v}]"))

    def stage(self, key: str, pair: dict, load: dict, ib: float) -> None:
        """The `half` and `full` probes of a stage (pair, load sizes; tail I_B in A)."""
        pair, load = _check_size("pair", pair), _check_size("load", load)
        if not ib > 0:
            raise FlowError(f"tail current {ib!r} is not positive")
        k = self._key(key)
        self.body.append(device_line(f"{k}_l", PMOS, f"{k}_o", "0", "vdd", "vdd", load))
        self.body.append(device_line(f"{k}_p", NMOS, f"{k}_o", f"{k}_o", f"{k}_s", "0", pair))
        self.body.append(f"I{k}_h {k}_s 0 {ib / 2:.6g}\n")
        self.body.append(device_line(f"{k}_f", PMOS, f"{k}_d", "0", "vdd", "vdd", load))
        self.body.append(f"I{k}_f {k}_d 0 {ib:.6g}\n")
        self._want(f"{k}.pair", f"{k}_p", NMOS)
        self._want(f"{k}.load", f"{k}_l", PMOS)
        self._want(f"{k}.full", f"{k}_f", PMOS, ("ids",))
        self.prints += [(f"{k}.node", "vo", f"v({k}_o)"), (f"{k}.node", "vs", f"v({k}_s)"),
                        (f"{k}.full", "vd", f"v({k}_d)")]

    def load(self, key: str, load: dict, ib: float) -> None:
        """The `full` probe alone: a load carrying I_B (A); its drain voltage."""
        load = _check_size("load", load)
        if not ib > 0:
            raise FlowError(f"tail current {ib!r} is not positive")
        k = self._key(key)
        self.body.append(device_line(f"{k}_f", PMOS, f"{k}_d", "0", "vdd", "vdd", load))
        self.body.append(f"I{k}_f {k}_d 0 {ib:.6g}\n")
        self.prints += [(f"{k}.full", "vd", f"v({k}_d)")]

    def settled(self, key: str, replica: dict, diode: dict, tail: dict, pair: dict, load: dict) -> None:
        """A settled half stage on its own bias: the replica (a PMOS, gate at
        VSS, source at VDD) feeding the diode-connected NMOS whose gate is VBN,
        the tail on VBN, the pair device that is on (gate at VDD, the level the
        driving stage's off side holds) and the load (gate at VSS). Prints the
        drain voltage of the load (o), VBN and the tail's and diode's currents."""
        sizes = {n: _check_size(n, s) for n, s in (("replica", replica), ("diode", diode),
                                                    ("tail", tail), ("pair", pair), ("load", load))}
        k = self._key(key)
        self.body.append(device_line(f"{k}_r", PMOS, f"{k}_b", "0", "vdd", "vdd", sizes["replica"]))
        self.body.append(device_line(f"{k}_m", NMOS, f"{k}_b", f"{k}_b", "0", "0", sizes["diode"]))
        self.body.append(device_line(f"{k}_t", NMOS, f"{k}_t", f"{k}_b", "0", "0", sizes["tail"]))
        self.body.append(device_line(f"{k}_p", NMOS, f"{k}_o", "vdd", f"{k}_t", "0", sizes["pair"]))
        self.body.append(device_line(f"{k}_l", PMOS, f"{k}_o", "0", "vdd", "vdd", sizes["load"]))
        self._want(f"{k}.tail", f"{k}_t", NMOS, ("ids",))
        self._want(f"{k}.diode", f"{k}_m", NMOS, ("ids",))
        self.prints += [(f"{k}.node", "vo", f"v({k}_o)"), (f"{k}.node", "vbn", f"v({k}_b)")]

    def junction(self, key: str, model_name: str, size: dict) -> list[float]:
        """Off devices of one size, drain junction at JUNCTION_POINTS reverse
        voltages from 0 to VDD. Returns those voltages (reverse, >= 0)."""
        size = _check_size(key, size)
        k = self._key(key)
        volts = [self.vdd * i / (JUNCTION_POINTS - 1) for i in range(JUNCTION_POINTS)]
        for i, v in enumerate(volts):
            inst = f"{k}_{i}"
            if model_name == NMOS:
                self.body.append(device_line(inst, NMOS, f"{inst}_d", "0", "0", "0", size))
                self.body.append(f"V{inst} {inst}_d 0 {v:.6g}\n")
            else:
                self.body.append(device_line(inst, PMOS, f"{inst}_d", "vdd", "vdd", "vdd", size))
                self.body.append(f"V{inst} {inst}_d 0 {self.vdd - v:.6g}\n")
            self._want(f"{k}.{i}", inst, model_name, ("cjd",))
        return volts

    def text(self) -> str:
        c = self.corner
        head = (f"* immuneclock model operating points at {c['name']}\n"
                f".lib cornerMOSlv.lib {c['models']}\n.temp {c['temp']}\n"
                f"VDD vdd 0 {self.vdd}\n")
        prints = "\n".join(f"print {expr}" for _, _, expr in self.prints)
        return head + "".join(self.body) + spice.control("op\n" + prints)

    def run(self, run_dir: Path, name: str = "op") -> dict[str, dict[str, float]]:
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        deck = run_dir / f"{name}.sp"
        deck.write_text(self.text())
        cp = tools.ngspice(deck, log=run_dir / f"{name}.log", check=False)
        if cp.returncode != 0:
            raise FlowError(f"ngspice exited {cp.returncode} on {deck}")
        return parse(cp.stdout, self.prints, str(deck))


def parse(out: str, prints: list[tuple[str, str, str]], where: str) -> dict[str, dict[str, float]]:
    """{probe key: {vector: value}} from ngspice's `print` lines; every printed
    expression present once and a finite number, or FlowError."""
    got: dict[str, str] = {}
    for line in out.splitlines():
        m = _LINE.match(line)
        if m:
            got[m.group(1).lower()] = m.group(2)
    res: dict[str, dict[str, float]] = {}
    missing = []
    for key, vec, expr in prints:
        txt = got.get(expr.lower())
        try:
            x = float(txt) if txt is not None else math.nan
        except ValueError:
            x = math.nan
        if not math.isfinite(x):
            missing.append(expr)
            continue
        res.setdefault(key, {})[vec] = x
    if missing:
        raise FlowError(f"operating point missing or not a number in {where}: "
                        f"{', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return res


# ------------------------------------------------------------- junctions ---

def fit_junction(reverse_v: list[float], cj: list[float]) -> dict:
    """phi, m and C_j0 of C(V) = C_j0/(1 - V/phi)^m, V = -reverse voltage, by
    least squares on ln C. Returns phi (V), m, cj0 (F) and the fit's greatest
    relative residual. A fit that cannot be made (fewer than 3 points, a
    non-positive capacitance, C rising with reverse voltage, the fit at its
    bounds) raises FlowError."""
    vr = np.asarray(reverse_v, float)
    c = np.asarray(cj, float)
    if vr.size < 3 or vr.size != c.size or not np.all(np.isfinite(c)) or np.any(c <= 0):
        raise FlowError(f"junction fit needs 3 or more positive capacitances: {list(cj)!r}")
    if not c[-1] < c[0]:
        raise FlowError("junction capacitance does not fall with reverse voltage")

    def resid(p):
        phi, m, lc0 = p
        return lc0 - m * np.log1p(vr / phi) - np.log(c)

    lo, hi = (0.2, 0.02, math.log(c[0]) - 3), (3.0, 0.98, math.log(c[0]) + 3)
    r = least_squares(resid, x0=(0.8, 0.3, math.log(c[0])), bounds=(lo, hi))
    phi, m, lc0 = (float(x) for x in r.x)
    if not r.success or any(abs(x - b) < 1e-6 for x, b in ((phi, lo[0]), (phi, hi[0]), (m, lo[1]), (m, hi[1]))):
        raise FlowError(f"junction fit at its bounds or failed: phi {phi:.3g}, m {m:.3g}")
    worst = float(np.max(np.abs(np.expm1(resid(r.x)))))
    return {"phi": phi, "m": m, "cj0": math.exp(lc0), "fit_rel": worst}


# ------------------------------------------------------------- parameters ---

def stage_params(ops: dict, key: str, junctions: dict, vdd: float, ib: float) -> dict:
    """The model's parameters of one stage from the operating points of its
    probes (Deck.stage under `key`) and the junction fits {'n': fit, 'p': fit}
    of its pair and load sizes. SI units."""
    try:
        pair, load, full = ops[f"{key}.pair"], ops[f"{key}.load"], ops[f"{key}.full"]
        node = ops[f"{key}.node"]
    except KeyError as e:
        raise FlowError(f"operating point of probe {e} missing") from e
    dv = vdd - full["vd"]
    if not dv > 0:
        raise FlowError(f"load of {key} drops {dv:.4g} V at the tail current: no swing")
    rd = dv / ib
    cox_n = EPS0 * pair["lp_epsrox"] / pair["lp_tox"]
    cox_p = EPS0 * load["lp_epsrox"] / load["lp_tox"]
    p = {"vdd": vdd, "ib": ib, "dv": dv, "rd": rd, "gm": pair["gm"], "gmb": pair["gmb"],
         "cox_n": cox_n, "cox_p": cox_p, "vo_threshold": node["vo"], "vs_threshold": node["vs"],
         "cgs_n": pair["cgs"], "cgsol_n": pair["cgsol"], "cgd_n_int": pair["cgd"],
         "cgdol_n": pair["cgdol"], "cjd_n_op": pair["cjd"],
         "cgdol_p": load["cgdol"], "cdd_p_op": load["cdd"], "cgd_p_op": load["cgd"],
         "cjd_p_op": load["cjd"], "gds_p": load["gds"], "gds_n": pair["gds"],
         "a_bulk_p": 1.0 + load["gmb"] / load["gm"],
         "leff_n": pair["leff"], "leff_p": load["leff"],
         "weff_n_finger": pair["weff"], "weff_p_finger": load["weff"]}
    p["junction_n"], p["junction_p"] = junctions["n"], junctions["p"]
    return p


def with_sizes(p: dict, pair: dict, load: dict) -> dict:
    """Total effective widths (weff is per finger)."""
    p = dict(p)
    p["weff_n"] = p["weff_n_finger"] * int(pair.get("nf", 1))
    p["weff_p"] = p["weff_p_finger"] * int(load.get("nf", 1))
    return p


def figures(p: dict, held: float, strike_s: float, c_wire: float = 0.0) -> dict:
    """The model's figures of a stage in a chain of equal stages from its
    parameters (stage_params + with_sizes): swing, gain, both noise-margin
    forms, the paper's delay (step input, C_L the next gate's C_input), the
    chain form, the project's toggle-rate and critical-charge estimates, and
    every capacitance term. SI units."""
    dv, rd = p["dv"], p["rd"]
    av = model.gain(p["gm"], rd)
    jn, jp = p["junction_n"], p["junction_p"]
    vdd = p["vdd"]
    # section 2.3: the pair's drain moves between VDD - dV and VDD (bulk at VSS):
    # forward voltage -VDD .. -(VDD - dV); the load's drain (bulk at VDD): -dV .. 0.
    kj_n = model.kj(jn["phi"], jn["m"], -vdd, -(vdd - dv))
    kj_p = model.kj(jp["phi"], jp["m"], -dv, 0.0)
    terms = {
        "cgd_n": p["cgdol_n"],
        "cdb_n": kj_n * jn["cj0"],
        "cgd_p": p["cgdol_p"] + model.cdd(p["a_bulk_p"], p["weff_p"], p["leff_p"], p["cox_p"]),
        "cdb_p": kj_p * jp["cj0"],
        "c_input": model.c_input(p["weff_n"], p["leff_n"], p["cox_n"]),
    }
    d_paper = model.delay(rd, terms["cgd_n"], terms["cdb_n"], terms["cgd_p"], terms["cdb_p"],
                          terms["c_input"] + c_wire)
    cgs_next = p["cgs_n"] + p["cgsol_n"]
    cgd_next = p["cgd_n_int"] + p["cgdol_n"]
    d_chain = model.chain_delay(rd, av, cgs_next, cgd_next, cgd_next, terms["cdb_n"],
                                terms["cgd_p"], terms["cdb_p"], c_wire)
    tau_chain = d_chain / model.STEP_DELAY
    c_node = tau_chain / rd
    out = {"dv_V": dv, "swing_V": model.swing(rd, p["ib"]), "rd_ohm": rd, "gain": av,
           "kj_n": kj_n, "kj_p": kj_p, "terms_F": terms,
           "delay_s": d_paper, "chain_delay_s": d_chain, "c_node_F": c_node,
           "chain_terms_F": {"cgs_next": cgs_next, "cgd_next_miller": (1 + av) * cgd_next}}
    try:
        out["nm_V"] = model.noise_margin(dv, av)
    except model.ModelError as e:
        out["nm_V"], out["nm_error"] = None, str(e)
    out["nm_approx_V"] = model.noise_margin_approx(dv, av)
    try:
        out["toggle_Hz"] = model.toggle_rate(tau_chain, dv, held)
    except model.ModelError as e:
        out["toggle_Hz"], out["toggle_error"] = None, str(e)
    out["qcrit_C"] = model.critical_charge(c_node, dv, p["ib"], strike_s)
    return out


def _size_key(kind: str, size: dict) -> str:
    s = _check_size(kind, size)
    return f"j{kind}_" + f"{s['w']:.4g}_{s['l']:.4g}_{s['nf']}".replace(".", "p")


def evaluate(corner: str, designs: dict, run_dir: Path, held: float, strike_s: float,
             c_wire: float = 0.0) -> dict:
    """The model's parameters and figures of every design at one corner, from
    one deck. designs: {key: {"pair": size, "load": size, "ib": A}} (sizes in
    um: w, l, nf). Returns {key: {"params": ..., "figures": ...}}; a design
    the model cannot form carries "error" instead of figures."""
    deck = Deck(corner)
    jvolts: dict[str, list[float]] = {}
    for key, d in designs.items():
        deck.stage(key, d["pair"], d["load"], float(d["ib"]))
        for kind, model_name, size in (("n", NMOS, d["pair"]), ("p", PMOS, d["load"])):
            jk = _size_key(kind, size)
            if jk not in jvolts:
                jvolts[jk] = deck.junction(jk, model_name, size)
    ops = deck.run(Path(run_dir), f"op_{corner}")
    fits: dict[str, dict] = {}
    for jk, volts in jvolts.items():
        fits[jk] = fit_junction(volts, [ops[f"{jk}.{i}"]["cjd"] for i in range(len(volts))])
    out = {}
    for key, d in designs.items():
        j = {"n": fits[_size_key("n", d["pair"])], "p": fits[_size_key("p", d["load"])]}
        try:
            p = with_sizes(stage_params(ops, key, j, deck.vdd, float(d["ib"])), d["pair"], d["load"])
            out[key] = {"params": p, "figures": figures(p, held, strike_s, c_wire)}
        except FlowError as e:
            out[key] = {"error": str(e)}
    return out
