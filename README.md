# immuneclock

A library of upset-hardened source-coupled logic (SCL) buffers and clock buffers
for the IHP SG13G2 kit at 1.2 V: current-mode cells whose supply current stays
nearly flat while the clock toggles. What the library must be is the
*immuneclock library specification* (a verbatim copy is in `docs/`); its numbers
(corners, template, cells, limits) are the spec data, `spec/immuneclock.yaml`.

Built in this release: `imc_bias` (the bias cell) and `imc_sclbuf_x1` (SCL buffer X1).

## On a fresh machine

```
make          # builds the library: every view of every cell from source
make test     # the sign-off gates, the other corners, the tests, the unmet list
```

Both need the kit at `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` (the Python that runs
the kit's `run_drc.py`), and Magic, Netgen, KLayout, ngspice, Icarus Verilog and
OpenSTA on PATH; both install the Python packages of `requirements.txt` first
(pip). `.ci/run` also installs the Debian packages and checks the tools, then
runs `make test`. `make corners` runs
the simulation gate at all five corners; `JOBS=N` sets the parallel steps
(default 2).

## Where a cell's whole story is

- `cells/<cell>/`: the hand-written schematic `<cell>.spice` (not derived from the
  layout), and the views `make` installs: `<cell>.lef`, the Liberty files
  `<cell>__<corner>.lib` (one per CI corner, each its own library; the bias cell's
  has no timing, its stated DC test stands instead) and the Verilog model
  `<cell>.v`.
- `cells/imc_site.lef`: the library's own SITE (0.48 µm by the cell height).
- `templates/<topology>.tcl.j2`: the Magic script the layout is drawn from.
- `spec/immuneclock.yaml`, `cells: <cell>`: ports in order, devices and sizes,
  stated figures per corner.
- GDS, extracted netlists and run folders are written under `build/` (never
  committed).

## The flow and its gates

`python3 -m immuneclock <command>` (`--help` lists them) runs the flow
(`immuneclock/flow.py`); each step is one module with one input and one verdict,
in its own folder under `build/`:

| step | module | gate (verdict name) |
|---|---|---|
| layout from the template, LEF | `layout` | `rebuild` (every view rebuilt), `lefcheck` (LEF pins on their shapes and tracks), `lef` (committed LEF equals the regenerated one) |
| DRC, kit's `run_drc.py --no_density` | `drc` | `drc` on each cell and on the abutment array `imc_array` |
| extraction (Magic), LVS (netgen) | `extract`, `lvs` | `lvs` (unique match and port order) |
| hardening rules, kit-cell XOR | `hardening`, `kitxor` | `hardening`, `kitxor` |
| extracted simulation per corner | `simulate` | `bias_dc`, `swing`, `itail`, `polarity`, `delay` |
| Liberty, Verilog | `characterize`, `liberty`, `verilog`, `views_check`, `vcompare` | per cell and CI corner: `liberty` (committed within 1 % or 0.5 ps of the regenerated file), `sta` (OpenSTA reads the committed file and gives its figures back), `bench_leak` (the static power, VDD times the supply current, against an independent bench); for the buffer also `arc` (one arc re-simulated), `bench_tim`, `bench_cap` (independent benches of the timing and capacitance entries), `vcompare` (ngspice vs Verilog) |
| measured table beside `sg13g2_buf_4` | `table` | `table` (greatest toggle rate of a four-stage chain, peak, least and average supply current, peak \|di/dt\| and delay at 1 GHz and equal load, power crossover, the section 11 ratios; each figure agreeing with an independent check) |
| the report's figures | `report` | `xcheck` (the chain's delay, currents and swing against independent benches) |

`python3 -m immuneclock signoff` runs every gate on every built cell at the CI
corners, prints one line per gate, cell and corner, writes
`build/signoff/verdicts.json` and exits 1 if any gate fails. Its last verdicts,
`xcheck`, compare the figures the report gives (the chain's stage delay, tail and
reference current, swing) with independent benches. `python3 -m immuneclock
report` then writes `docs/report.md` from those verdicts, naming the run (command,
corners, commit). `make test` also runs `python3 -m immuneclock corners` (the
simulation gate at the three corners outside CI's subset); those verdicts feed
the unmet list and do not gate CI. `make` (`build`)
installs the views into `cells/` only when every step succeeded. Bad input (an
unknown cell or corner, a missing kit path, a step that cannot run) prints one
line `immuneclock: error: ...`, exits 2 and changes nothing under `cells/`.

### The measured table's checks (gate `table`)

`python3 -m immuneclock.table --corner CORNER` (`immuneclock/table.py`) measures
the four-stage `imc_sclbuf_x1` chain beside a chain of `sg13g2_buf_4` extracted
by Magic from the kit's own layout in the corner's extraction style
(`build/extract/sg13g2_buf_4/`, the same extraction as the library's cells).
The figures are measured by ngspice `meas` lines in the figures' decks (PULSE
clock): greatest toggle rate (count-limited search, resolution 31.25 MHz or
finer), and at the stated clock and equal load the peak, least and average
supply current, peak/average, peak |di/dt| over 5 ps, each stage's delay (each
stage's edge timed from the previous stage's), then the power crossover (the buf_4 chain's
supply bench at rising clocks, X1's flat current) and the ratios X1/buf_4 of
section 11 (toggle rate, peak |di/dt|, LEF area, bias-cell area). Each figure
is checked against a second bench that shares no measuring, netlist-writing or
stimulus code with it: its own deck writer (PWL clock, its own model lines,
supplies and cell instances), waveforms written by ngspice and measured in
numpy: the supply current's greatest and least sample, charge per cycle times
the clock, 5 ps differences, crossings paired stage by stage (each within 5 %);
the toggle rate must hold on the check bench at 0.95 times the figure and fail
at 1.05 times the first failing clock; the crossover must be bracketed within
5 % by the check bench's buf_4 and X1 currents (X1 run at the crossover, which
also tests that its current is flat). A deliberate bug in each helper a figure
or its check uses (`tests/patches/table_*.patch`) makes the gate's check
disagree (a bug in the transient line makes the figure fail to be made).

## The unmet list

`python3 -m immuneclock unmet` prints every item of the specification (sections
2 to 9, listed in `spec/coverage.yaml`) that is not built or not met, with its
reason: rows not built, gates failed or missing in the last verdicts, tests
named as evidence that did not pass in the last test run (`build/pytest.xml`).
A failing test case listed in `tests/known_misses.yaml` with its reason stays
in the suite, shows as MISSED and in the unmet list, and does not fail the run;
any other failure does.
