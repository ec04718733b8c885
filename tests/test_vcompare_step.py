"""The time step of the ngspice-versus-Verilog chain (immuneclock/vcompare.py,
TRAN_MAX): every stage delay the gate judges, on outp and outn edges of each
stage, moves by less than a tenth of its arc tolerance against a run at the
finer step TRAN_MAX_REF. Runs the chain of the views tests (schematic netlists,
tests/conftest_views.py) at both CI corners."""
from __future__ import annotations

import pytest

from conftest_views import VIEWS_SOURCE
from immuneclock import liberty, spec, vcompare, verilog

CI = spec.ci_corners()


def delays(sp: dict) -> list[list[float]]:
    se = sp["edges"]
    return [[b[0] - a[0] for a, b in zip(se[k - 1], se[k])] for k in range(1, vcompare.STAGES + 1)]


def test_reference_step_is_finer():
    assert vcompare.TRAN_MAX != vcompare.TRAN_MAX_REF
    from immuneclock.netlist import value
    assert value(vcompare.TRAN_MAX_REF) < value(vcompare.TRAN_MAX)


@pytest.mark.parametrize("corner", CI)
def test_step_moves_delays_less_than_a_tenth_of_tolerance(views_chain, views_lib, corner,
                                                          tmp_path, monkeypatch):
    coarse = views_chain(corner)
    op = verilog.operating_point(liberty.read(views_lib(corner)))
    monkeypatch.setattr(vcompare, "TRAN_MAX", vcompare.TRAN_MAX_REF)
    fine = vcompare.spice_chain(corner, VIEWS_SOURCE, tmp_path, vcompare.stimulus(),
                                (op["slew_up_ps"], op["slew_dn_ps"]))
    edges = vcompare.stimulus()
    for k in range(vcompare.STAGES + 1):
        assert [d for _, d in coarse["edges"][k]] == [d for _, d in fine["edges"][k]] \
            == [d for _, d in edges], f"stage {k}: edge directions differ"
    worst = max((abs(c - f) / vcompare.tolerance(f), k + 1, j + 1)
                for k, (rc, rf) in enumerate(zip(delays(coarse), delays(fine)))
                for j, (c, f) in enumerate(zip(rc, rf)))
    assert worst[0] < 0.1, f"stage {worst[1]} edge {worst[2]}: delay moved {worst[0]:.3f} of its tolerance"
