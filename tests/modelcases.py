"""Made-up inputs of the model comparison (immuneclock/modelcheck.py), no
simulation: verdicts of the simulation gate, the model's parameters (numbers
of the order of an X1 at typ_1p20V_25C, written here, not read from a run),
extracted wiring, and a model.json record built from them by the product's own
pure functions."""
from __future__ import annotations

import copy
import json
from pathlib import Path

from immuneclock import modelcheck, oppoint

CELL = "imc_sclbuf_x1"
STAGES = (1, 2, 3, 4)

PARAMS = {
    "vdd": 1.2, "ib": 97.4e-6, "dv": 0.3325, "rd": 0.3325 / 97.4e-6, "gm": 5.64e-4, "gmb": 5.26e-5,
    "cox_n": 0.01541, "cox_p": 0.01753, "vo_threshold": 1.0645, "vs_threshold": 0.4651,
    "cgs_n": 1.13e-15, "cgsol_n": 2.13e-15, "cgd_n_int": 5.1e-18, "cgdol_n": 2.03e-15,
    "cjd_n_op": 6.71e-16, "cgdol_p": 3.93e-16, "cdd_p_op": 1.38e-16, "cgd_p_op": 1.71e-16,
    "cjd_p_op": 2.77e-16, "gds_p": 3.16e-4, "gds_n": 3.85e-5, "a_bulk_p": 1.23,
    "leff_n": 7.115e-8, "leff_p": 1.508e-7, "weff_n_finger": 2.02e-6, "weff_p_finger": 7.2e-7,
    "junction_n": {"phi": 0.678, "m": 0.311, "cj0": 9.0e-16, "fit_rel": 3e-4},
    "junction_p": {"phi": 0.691, "m": 0.325, "cj0": 2.94e-16, "fit_rel": 3e-4},
    "weff_n": 4.04e-6, "weff_p": 7.2e-7,
}
WIRES = {"out": {"outp": 1.16e-15, "outn": 1.16e-15}, "in": {"inp": 6.4e-16, "inn": 6.4e-16}}
DESIGN = {"pair": {"w": 4.0, "l": 0.13, "nf": 2}, "load": {"w": 0.75, "l": 0.13, "nf": 1}}


def params(**changes) -> dict:
    p = copy.deepcopy(PARAMS)
    p.update(changes)
    return p


def evaluated(p: dict | None = None) -> dict:
    p = p or params()
    return {"params": p, "figures": oppoint.figures(p, held=0.25, strike_s=50e-12)}


def swing_verdict(corner: str, swings=None, itails=None, delays=None) -> dict:
    """The simulation gate's swing verdict. swings: {stage: (a, b)} in V;
    itails: {stage: (high, low)} in uA; delays: {stage: (rise, fall)} in ps."""
    swings = swings or {k: (0.33, 0.33) for k in STAGES}
    itails = itails or {k: (97.4, 97.4) for k in STAGES}
    delays = delays or {k: (42.0, 42.0) for k in STAGES}
    return {"gate": "swing", "subject": CELL, "corner": corner, "ok": True, "detail": "[pex]",
            "figures": {"swing_per_stage_V": {f"stage{k}": list(v) for k, v in swings.items()},
                        "itail_uA": {str(k): {"high": v[0], "low": v[1]} for k, v in itails.items()},
                        "delay_ps": {str(k): {"rise": v[0], "fall": v[1]} for k, v in delays.items()},
                        "swing_window_V": [0.25, 0.45]}}


def delay_verdict(corner: str, delays=None) -> dict:
    delays = delays or {k: (42.0, 42.0) for k in STAGES}
    return {"gate": "delay", "subject": CELL, "corner": corner, "ok": True, "detail": "[pex]",
            "figures": {"delay_ps": {str(k): {"rise": v[0], "fall": v[1]} for k, v in delays.items()}}}


def nm_verdict(corner: str, gain=1.6, nm=0.12, ok=True) -> dict:
    return {"gate": "nm", "subject": CELL, "corner": corner, "ok": ok, "detail": "dc sweep",
            "figures": {"gain_at_0": gain, "nm_V": nm}}


def verdicts(corners, nm: bool = False, **kw) -> list[dict]:
    out = []
    for c in corners:
        out.append(swing_verdict(c, kw.get("swings"), kw.get("itails"), kw.get("delays")))
        out.append(delay_verdict(c, kw.get("delays")))
        if nm:
            out.append(nm_verdict(c))
    return out


def row(corner: str, vs: list[dict] | None = None, p: dict | None = None) -> dict:
    """One compared row from made-up verdicts and parameters (no simulation)."""
    vs = vs if vs is not None else verdicts([corner])
    sim = modelcheck.simulated(vs, CELL, corner)
    meta = {"source": "build/signoff/verdicts.json",
            "netlist": f"build/extract/{CELL}/{CELL}.pex.spice", "design": DESIGN,
            "held_V": 0.25, "strike_s": 50e-12}
    return modelcheck.compare(CELL, corner, sim, evaluated(p), WIRES, meta)


def doc(corners, verdicts_path: Path | None = None, vs: list[dict] | None = None) -> dict:
    """A model.json record of made-up rows; bound to verdicts_path's sha256 when given."""
    sha = modelcheck.sha256(verdicts_path) if verdicts_path else "0" * 64
    return json.loads(json.dumps({
        "command": modelcheck.COMMAND, "commit": "0123456789ab", "bound": modelcheck.BOUND,
        "signoff": {"path": "build/signoff/verdicts.json", "sha256": sha,
                    "run": {"command": "python3 -m immuneclock signoff", "commit": "0123456789ab",
                            "corners": list(corners)}},
        "corners_file": {"path": "build/corners/verdicts.json", "sha256": None},
        "corners": list(corners), "rows": [row(c, vs) for c in corners], "not_simulated": []}))
