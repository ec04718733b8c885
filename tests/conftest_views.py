"""Session fixtures of the views step (loaded as a plugin by tests/conftest.py).

Each real run is made once a session and shared; all run on the hand-written
schematics ("schematic") at the CI corners, in tmp folders:
- views_lef: the X1's LEF (its layout built from source once a session).
- views_char(corner): the characterization.
- views_lib(corner): the Liberty file written from it.
- views_model: the Verilog model written from both corners' Liberty files.
- views_chain(corner): vcompare's ngspice chain with the input sequence.
- views_fresh(corner): the timing bench's deck (every table point, X1-driven).
- views_cap(corner): the capacitance bench's AC deck.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from immuneclock import characterize, liberty, spec, vcompare, verilog, views_check

VIEWS_SOURCE = "schematic"
CASES = Path(__file__).resolve().parent / "cases"


def _cached(factory):
    cache: dict = {}

    def get(*key):
        if key not in cache:
            cache[key] = factory(*key)
        return cache[key]
    return get


@pytest.fixture(scope="session")
def views_lef() -> Path:
    from immuneclock import layout
    res = layout.build(characterize.CELL)
    return Path(res.lef)


@pytest.fixture(scope="session")
def views_char(tmp_path_factory):
    return _cached(lambda corner: characterize.characterize(
        corner, VIEWS_SOURCE, tmp_path_factory.mktemp(f"views_char_{corner}")))


@pytest.fixture(scope="session")
def views_lib(tmp_path_factory, views_char, views_lef):
    def make(corner):
        d = tmp_path_factory.mktemp(f"views_lib_{corner}")
        return liberty.write(views_char(corner), d / f"{characterize.CELL}__{corner}.lib", lef=views_lef)
    return _cached(make)


@pytest.fixture(scope="session")
def views_model(tmp_path_factory, views_lib):
    d = tmp_path_factory.mktemp("views_model")
    return verilog.write({c: views_lib(c) for c in spec.ci_corners()}, d / f"{characterize.CELL}.v")


@pytest.fixture(scope="session")
def views_chain(tmp_path_factory, views_lib):
    def run(corner):
        op = verilog.operating_point(liberty.read(views_lib(corner)))
        return vcompare.spice_chain(corner, VIEWS_SOURCE, tmp_path_factory.mktemp(f"views_chain_{corner}"),
                                    vcompare.stimulus(), (op["slew_up_ps"], op["slew_dn_ps"]))
    return _cached(run)


@pytest.fixture(scope="session")
def views_fresh(tmp_path_factory, views_lib):
    def run(corner):
        tab = liberty.table(liberty.read(views_lib(corner)), "outp", "cell_rise")
        points = [(s, c) for s in tab["index_1"] for c in tab["index_2"]]
        return views_check.fresh_deck(corner, points, characterize.netlists(VIEWS_SOURCE, corner),
                                      tmp_path_factory.mktemp(f"views_fresh_{corner}"),
                                      x1_driven=list(views_check.X1_DRIVEN_LOADS_FF))
    return _cached(run)


@pytest.fixture(scope="session")
def views_cap(tmp_path_factory):
    return _cached(lambda corner: views_check.cap_deck(
        corner, characterize.netlists(VIEWS_SOURCE, corner), tmp_path_factory.mktemp(f"views_cap_{corner}")))
