"""The sizing model of "Modelling of source-coupled logic gates" (Alioto,
Palumbo, Pennisi), in Python (immuneclock library specification, section 5).

Every function here is arithmetic on numbers, in SI units (V, A, ohm, F, s,
m), each at the section and equation of the paper it comes from. The numbers
come from ngspice operating points of the kit's PSP devices
(immuneclock/oppoint.py), never from BSIM3 parameter names; where the paper
uses a BSIM3 quantity, oppoint.py derives its stand-in from the operating
points and says how.

The paper's SCL inverter (its Figure 1): an NMOS pair M1-M2 steering the tail
current IB, PMOS loads M3-M4 in triode (gates at VSS) of equivalent
resistance RD. The settled output of the side that carries IB lies
dV = RD*IB below VDD; the other side is at VDD. The paper's logic swing is
the differential one, V_SWING = 2*dV (section 2.1); dV is the settled
|V(outp) - V(outn)| the spec data states per cell ("swing").

A quantity that cannot be formed (a non-positive resistance, a gain at which
the noise margin's root is imaginary, a junction voltage at or past the
built-in potential) raises ModelError: never a zero.
"""
from __future__ import annotations

import math

from .spec import FlowError

STEP_DELAY = 0.69          # ln 2: the 50 % point of a first-order step response (section 2.3)


class ModelError(FlowError):
    """The model cannot form a quantity from the numbers given."""


def _pos(name: str, x: float) -> float:
    if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x) or x <= 0:
        raise ModelError(f"{name} must be a positive number, not {x!r}")
    return float(x)


def _nonneg(name: str, x: float) -> float:
    if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x) or x < 0:
        raise ModelError(f"{name} must be a number >= 0, not {x!r}")
    return float(x)


# ------------------------------------------------------------ section 2.1 ---

def load_resistance(r_int: float, r_ds: float = 0.0) -> float:
    """R_D of a PMOS load in triode, section 2.1, equations (1) to (4): with
    I_DSAT0/V_SD = 1/R_int (appendix A, equation (A4)), equation (1) gives
    V_SD/i_D = R_int + R_DS: the intrinsic resistance plus the parasitic
    source/drain resistance."""
    return _pos("R_int", r_int) + _nonneg("R_DS", r_ds)


def intrinsic_resistance(mu_cox_w_over_l: float, v_drive: float) -> float:
    """R_int = [mu_eff*C_OX*(W_eff/L_eff)*(V_DD - |V_T,p|)]^-1, section 2.1,
    equation (2) (and appendix A). mu_cox_w_over_l in A/V^2, v_drive in V."""
    return 1.0 / (_pos("mu_eff*Cox*W/L", mu_cox_w_over_l) * _pos("VDD-|VT,p|", v_drive))


def delta_v(rd: float, ib: float) -> float:
    """dV = R_D*I_B: the drop of a load carrying the tail current, the settled
    per-side swing (section 2.1)."""
    return _pos("R_D", rd) * _pos("I_B", ib)


def swing(rd: float, ib: float) -> float:
    """The logic swing V_SWING = 2*R_D*I_B, section 2.1 (the differential
    output runs from -dV to +dV)."""
    return 2.0 * delta_v(rd, ib)


def gain(gm: float, rd: float) -> float:
    """The small-signal voltage gain around the logic threshold, A_V = g_m*R_D,
    section 2.1, g_m of M1-M2 at I_D = I_B/2."""
    return _pos("g_m", gm) * _pos("R_D", rd)


def gm_long_channel(mu_cox_w_over_l: float, ib: float) -> float:
    """g_m = sqrt(2*mu*C_OX*(W/L)*(I_B/2)), section 2.1 (the long-channel
    expression the paper starts from, with mu replaced by mu_eff of equation
    (A2); the caller passes mu_eff*C_OX*W_eff/L_eff)."""
    return math.sqrt(2.0 * _pos("mu_eff*Cox*W/L", mu_cox_w_over_l) * _pos("I_B", ib) / 2.0)


def noise_margin(dv: float, av: float) -> float:
    """The noise margin in the exact form, section 2.1, equation (7), and
    appendix B, equation (B5):
        NM = dV * (1 - sqrt(2)/A_V * sqrt(1 - 1/(sqrt(2)*A_V))).
    The root is imaginary for A_V < 1/sqrt(2): ModelError."""
    dv, av = _pos("dV", dv), _pos("A_V", av)
    inner = 1.0 - 1.0 / (math.sqrt(2.0) * av)
    if inner < 0:
        raise ModelError(f"A_V = {av:.4g} < 1/sqrt(2): the exact noise margin has no real value")
    return dv * (1.0 - math.sqrt(2.0) / av * math.sqrt(inner))


def noise_margin_approx(dv: float, av: float) -> float:
    """The noise margin in the approximate form, section 2.1, equation (7),
    and appendix B, equation (B5), for A_V >> 1/sqrt(2):
        NM ~ dV * (1 - sqrt(2)/A_V)."""
    dv, av = _pos("dV", dv), _pos("A_V", av)
    return dv * (1.0 - math.sqrt(2.0) / av)


# ------------------------------------------------------------ section 2.3 ---

def kj(phi: float, m: float, v1: float, v2: float) -> float:
    """The junction factor K_j, section 2.3 (equation (9)): the factor that
    turns a junction's zero-bias capacitance into its average over a swing
    of the direct (forward) voltage across it from V1 (least) to V2
    (greatest):
        K_j = phi^m / (V2 - V1) * [(phi - V1)^(1-m)/(1-m) - (phi - V2)^(1-m)/(1-m)].
    A reverse-biased junction has V1 < V2 <= 0. phi: built-in potential (V),
    m: grading coefficient, 0 < m < 1."""
    phi = _pos("phi", phi)
    if not isinstance(m, (int, float)) or not 0 < m < 1:
        raise ModelError(f"grading coefficient m must lie in (0, 1), not {m!r}")
    for n, v in (("V1", v1), ("V2", v2)):
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or v >= phi:
            raise ModelError(f"{n} = {v!r} is not a number below the built-in potential {phi:g}")
    if v2 <= v1:
        raise ModelError(f"V1 ({v1:g}) must be the least and V2 ({v2:g}) the greatest voltage")
    e = 1.0 - m
    return phi ** m / (v2 - v1) * ((phi - v1) ** e / e - (phi - v2) ** e / e)


def cdd(a_bulk: float, w_eff: float, l_eff: float, cox: float) -> float:
    """C_dd = 3/4 * A_bulk * W_eff * L_eff * C_OX, section 2.3, equation (12):
    the intrinsic gate-drain contribution of a load in triode. cox in F/m^2."""
    return 0.75 * _pos("A_bulk", a_bulk) * _pos("W_eff", w_eff) * _pos("L_eff", l_eff) * _pos("C_OX", cox)


def c_input(w_eff: float, l_eff: float, cox: float) -> float:
    """C_input = 2/3 * W_eff * L_eff * C_OX, section 2.5, equation (13): the
    input capacitance of an SCL gate (the gate-source capacitance of M1 in
    saturation), the load it puts on the gate driving it."""
    return 2.0 / 3.0 * _pos("W_eff", w_eff) * _pos("L_eff", l_eff) * _pos("C_OX", cox)


def output_capacitance(cgd_n: float, cdb_n: float, cgd_p: float, cdb_p: float, cl: float) -> float:
    """The capacitance the open-circuit time constants of the half circuit of
    section 2.3 (Figure 3) put across R_D, with the input driven by an ideal
    step (every capacitor then sees R_D: C_gd,n from the driven input to the
    output, C_db,n, C_gd,p (gate fixed), C_db,p and C_L to AC ground)."""
    return sum(_nonneg(n, x) for n, x in (("C_gd,n", cgd_n), ("C_db,n", cdb_n),
                                          ("C_gd,p", cgd_p), ("C_db,p", cdb_p), ("C_L", cl)))


def tau(rd: float, c_out: float) -> float:
    """The half circuit's time constant, section 2.3: R_D times the summed
    capacitance (open-circuit time constants)."""
    return _pos("R_D", rd) * _pos("C", c_out)


def delay(rd: float, cgd_n: float, cdb_n: float, cgd_p: float, cdb_p: float, cl: float) -> float:
    """The propagation delay of an SCL gate with a step input, section 2.3:
    tau_PD,SCL = 0.69 * tau, tau by open-circuit time constants of the half
    circuit (Figure 3). The copy of the paper the project holds does not
    print equation (8) itself; this is the section's method applied to its
    Figure 3 as the text describes it (the high-frequency zero neglected)."""
    return STEP_DELAY * tau(rd, output_capacitance(cgd_n, cdb_n, cgd_p, cdb_p, cl))


def chain_delay(rd: float, av: float, cgs_next: float, cgd_next: float, cgd_n: float,
                cdb_n: float, cgd_p: float, cdb_p: float, c_wire: float = 0.0) -> float:
    """The project's extension for a chain of equal gates (not in the paper):
    the same open-circuit time constants, but each gate's input driven
    through the previous gate's R_D instead of an ideal step. A capacitor
    from gate to drain of a stage with source resistance R_s and load R_L
    sees R_s + R_L + g_m*R_s*R_L; with R_s = R_L = R_D that is
    R_D*(2 + A_V). Counting per stage the driven gate's C_gs (section 2.5's
    C_input) and C_gd and this gate's own output capacitances:
        0.69 * R_D * (C_gs,next + (1 + A_V)*C_gd,next + C_gd,n + C_db,n
                      + C_gd,p + C_db,p + C_wire),
    which for equal stages (C_gd,next = C_gd,n) holds the Miller-weighted
    R_D*(2 + A_V)*C_gd,n that section 2.5's C_input leaves out."""
    c = (_nonneg("C_gs,next", cgs_next) + (1.0 + _pos("A_V", av)) * _nonneg("C_gd,next", cgd_next)
         + output_capacitance(cgd_n, cdb_n, cgd_p, cdb_p, c_wire))
    return STEP_DELAY * tau(rd, c)


# ------------------------------------------------------------ section 3 ---

def follower_gain(gmb_over_gm: float) -> float:
    """The source follower's small-signal gain, section 3, equation (14):
    1 / (1 + g_mb/g_m)."""
    return 1.0 / (1.0 + _nonneg("g_mb/g_m", gmb_over_gm))


def buffer_delay(rd: float, cgd_buf: float, cgs_buf: float, gmb_over_gm: float,
                 gm_buf: float, cl: float) -> float:
    """The follower part of a buffered gate's delay, section 3, equation (16):
    tau_PD,buf = 0.69 * [R_D*(C_gd,buf + C_gs,buf*(g_mb/g_m)/(1 + g_mb/g_m))
                         + (C_L + C_gs,buf)/g_m,buf]."""
    r = _nonneg("g_mb/g_m", gmb_over_gm)
    return STEP_DELAY * (_pos("R_D", rd) * (_nonneg("C_gd,buf", cgd_buf)
                                            + _nonneg("C_gs,buf", cgs_buf) * r / (1.0 + r))
                         + (_nonneg("C_L", cl) + _nonneg("C_gs,buf", cgs_buf)) / _pos("g_m,buf", gm_buf))


def buffered_delay(gate_part: float, follower_part: float) -> dict:
    """A buffered gate's delay split into its two parts, section 3, equation
    (15): tau_PD,SCL,buf = tau_PD,SCL (equation (8) with C_L = 0) +
    tau_PD,buf (equation (16)). Returns the parts and the total."""
    g, f = _pos("tau_PD,SCL", gate_part), _pos("tau_PD,buf", follower_part)
    return {"gate": g, "follower": f, "total": g + f}


# ------------------------------------------------- the project's estimates ---

def toggle_rate(tau_s: float, dv: float, held: float) -> float:
    """The project's own estimate of a chain's greatest toggle rate (not in
    the paper): a first-order stage driven by a square wave of period T
    settles, cycle after cycle, to an amplitude dV*tanh(T/(4*tau)); the chain
    holds the swing while that reaches `held` (the stated swing's lower
    limit): f = 1 / (4 * tau * atanh(held/dV)). held >= dV: ModelError."""
    t, dv, h = _pos("tau", tau_s), _pos("dV", dv), _pos("held", held)
    if h >= dv:
        raise ModelError(f"the settled swing {dv:.4g} V does not reach the held level {h:.4g} V")
    return 1.0 / (4.0 * t * math.atanh(h / dv))


def critical_charge(c_node: float, dv: float, i_tail: float, t_strike: float) -> float:
    """The project's own first-order estimate of a node's critical charge (not
    in the paper, not a simulation): the charge that moves the node across
    its swing, C_node*dV, plus what the tail current restores during the
    strike, I_B*t_strike."""
    return _pos("C_node", c_node) * _pos("dV", dv) + _pos("I_B", i_tail) * _nonneg("t_strike", t_strike)
