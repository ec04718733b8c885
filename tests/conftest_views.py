"""Session fixtures of the views step (loaded as a plugin by tests/conftest.py).

Each real run is made once a session and shared; all run on the schematics
("schematic": written from the specification, not derived from the layout) at
the CI corners, in tmp folders:
- views_lef: the X1's LEF (its layout built from source once a session).
- views_char(corner): the characterization.
- views_lib(corner): the Liberty file written from it.
- views_model: the Verilog model written from both corners' Liberty files.
- views_chain(corner): vcompare's ngspice chain with the input sequence.
- views_bench(corner): the timing bench's chains (views_check.CHAINS).
- views_arc(corner): the arc re-simulation's chain (views_check.ARC_CHAIN).
- views_cap(corner): the capacitance bench's AC deck.
- bias_char(corner), bias_lib(corner): the bias cell's characterization and its
  Liberty file (area from the committed LEF, which the 'lef' gate holds equal to
  the regenerated one), on the schematics.
- bias_lib_pex(corner): the bias cell's Liberty file regenerated as the flow
  does, from Magic's extraction and the LEF built from source (both through
  conftest_sim's pex_netlists).
- views_leak(cell, corner): the static-power bench's currents
  (views_check.leakage_bench) on the schematics.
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
def views_bench(tmp_path_factory):
    return _cached(lambda corner: views_check.chain_deck(
        corner, views_check.CHAINS, characterize.netlists(VIEWS_SOURCE, corner),
        tmp_path_factory.mktemp(f"views_bench_{corner}")))


@pytest.fixture(scope="session")
def views_arc(tmp_path_factory):
    return _cached(lambda corner: views_check.chain_deck(
        corner, views_check.ARC_CHAIN, characterize.netlists(VIEWS_SOURCE, corner),
        tmp_path_factory.mktemp(f"views_arc_{corner}")))


@pytest.fixture(scope="session")
def views_cap(tmp_path_factory):
    return _cached(lambda corner: views_check.cap_deck(
        corner, characterize.netlists(VIEWS_SOURCE, corner), tmp_path_factory.mktemp(f"views_cap_{corner}")))


@pytest.fixture(scope="session")
def bias_char(tmp_path_factory):
    return _cached(lambda corner: characterize.characterize_bias(
        corner, VIEWS_SOURCE, tmp_path_factory.mktemp(f"bias_char_{corner}")))


@pytest.fixture(scope="session")
def bias_lib(tmp_path_factory, bias_char):
    def make(corner):
        d = tmp_path_factory.mktemp(f"bias_lib_{corner}")
        return liberty.write(bias_char(corner), d / f"{characterize.BIAS}__{corner}.lib",
                             lef=spec.cell_dir(characterize.BIAS) / f"{characterize.BIAS}.lef")
    return _cached(make)


@pytest.fixture(scope="session")
def bias_lib_pex(tmp_path_factory, request):
    def make(corner):
        request.getfixturevalue("pex_netlists")      # layout and extraction from source
        d = tmp_path_factory.mktemp(f"bias_lib_pex_{corner}")
        ch = characterize.characterize_bias(corner, "pex", d)
        return liberty.write(ch, d / f"{characterize.BIAS}__{corner}.lib",
                             lef=liberty.lef_path(characterize.BIAS))
    return _cached(make)


@pytest.fixture(scope="session")
def views_leak(tmp_path_factory):
    return _cached(lambda cell, corner: views_check.leakage_bench(
        corner, cell, VIEWS_SOURCE, tmp_path_factory.mktemp(f"views_leak_{cell}_{corner}")))
