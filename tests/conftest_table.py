"""Session fixture of the measured table's toggle-rate and supply-current rows
(immuneclock/table.py), loaded as a plugin by tests/conftest.py.

- table_result(source, corner): table.measure(corner, source, quick=True) run once
  a session per netlist source and corner; the coarse settings are table.QUICK
  (frequency grid 1.5, 2.5, ... 7.5 GHz refined to 0.25 GHz; 2 measured cycles;
  the supply bench 2 settling cycles and 1 measured; the crossover refined to
  0.25 GHz). The sg13g2_buf_4 netlist is the one in build/extract/sg13g2_buf_4/
  (table.buf4_pex), made by the flow's extraction of the kit's layout; when it
  is missing every test that asks for the result fails. For source "pex" it first asks the
  simulation step's session fixture `sim_source` (tests/conftest_sim.py) to build
  the netlists from source, so both steps share one layout and extraction.
  A run that fails raises its FlowError in every test that asks for it.
"""
from __future__ import annotations

import pytest

from immuneclock import table
from immuneclock.spec import FlowError


@pytest.fixture(scope="session")
def table_result(tmp_path_factory, sim_source):
    cache: dict = {}

    def run(source: str, corner: str) -> dict:
        key = (source, corner)
        if key not in cache:
            sim_source(source)
            rd = tmp_path_factory.mktemp(f"table_{source}_{corner}")
            try:
                cache[key] = table.measure(corner, source, rd, quick=True)
            except FlowError as e:
                cache[key] = e
        if isinstance(cache[key], Exception):
            raise cache[key]
        return cache[key]
    return run
