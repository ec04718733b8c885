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
make test     # the sign-off gates, the other corners, the model against the extraction,
              # the report check, the tests, the CI cost, the unmet list
```

Both need the kit at `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` (the Python that runs
the kit's `run_drc.py`), and Magic, Netgen, KLayout, ngspice, Icarus Verilog and
OpenSTA on PATH; both install the Python packages of `requirements.txt` first
(pip). `.ci/run` also installs the Debian packages and checks the tools, then
runs `make test JOBS=$(nproc)`: the flow's steps share every core of the machine
(one ngspice thread a run), the tests run on one core. `make corners` runs the
simulation gate and the noise-margin gate at all five corners and the proposal
gate at the three outside CI's (signoff judges it at CI's);
`JOBS=N` sets the parallel steps (default 2).

## Where a cell's whole story is

- `cells/<cell>/`: the schematic `<cell>.spice`, written from the specification,
  not derived from the layout, and the views `make` installs: `<cell>.lef`, the Liberty files
  `<cell>__<corner>.lib` (one per CI corner, each its own library; the bias cell's
  has no timing, its stated DC test stands instead) and the Verilog model
  `<cell>.v`.
- `cells/imc_site.lef`: the library's own SITE (0.48 µm by the cell height).
- `templates/<topology>.tcl.j2`: the Magic script the layout is drawn from.
- `spec/immuneclock.yaml`, `cells: <cell>`: ports in order, devices and sizes,
  stated figures per corner; `sizing:` how the sizing model sizes a drive.
- `spec/proposals.yaml`: the sizes the model proposes for each drive (X1, X4),
  with the model's figures and the schematic chain's at all five corners, and
  the run that made them (`python3 -m immuneclock sizing --write`).
- GDS, extracted netlists and run folders are written under `build/` (never
  committed).

## The cell template (section 3)

Every cell is 27 tracks of 0.42 µm = 11.34 µm tall: three of the kit's 3.78 µm
standard-cell rows (upright, flipped, upright), an odd number, so a cell placed
in kit rows has VSS on a kit VSS rail and VDD on a kit VDD rail. Its side edges
are drawn as the kit's rows draw theirs (`template.kit_row` in the spec data,
measured from `sg13g2_fill_1` in the kit's GDS by
`tests/test_layout.py::test_kit_row_matches_the_kit`): a ptap strip under VSS and
an ntap strip under VDD with one contact per site where the kit puts its own,
the top row's NWell reaching past the side edges, pSD meeting a side edge only
over the kit's VSS strip bands, and every device and ring kept clear of the
kit's NWell and pSD that reach into the cell. Bottom to top a buffer holds its
tail in a ptap ring, its pair in a second ptap ring (the two share a bar), and
its loads in an ntap ring under VDD; the bias cell holds its diode in a ptap
ring and its replica in the ntap ring. X1 and the bias cell are each 9 sites
(4.32 µm) wide: 48.99 µm², against section 11's 4 × sg13g2_buf_4 = 58.06 µm².
A kit cell abutting at zero spacing, on either side and in the rows above and
below, is DRC clean (gate `drc imc_array`).

## The flow and its gates

`python3 -m immuneclock <command>` (`--help` lists them) runs the flow
(`immuneclock/flow.py`); each step is one module with one input and one verdict,
in its own folder under `build/`:

| step | module | gate (verdict name) |
|---|---|---|
| layout from the template, LEF | `layout` | `rebuild` (every view rebuilt), `lefcheck` (LEF pins on their shapes and tracks), `lef` (committed LEF equals the regenerated one) |
| DRC, kit's `run_drc.py --no_density` | `drc` | `drc` on each cell and on the abutment array `imc_array` (the built cells abutting each other in both orientations and in rows sharing a rail, and each cell among `sg13g2_buf_4` and `sg13g2_fill_1` read from the kit's GDS on both sides in every kit row it spans, with a kit row above and below) |
| extraction (Magic), LVS (netgen) | `extract`, `lvs` | `lvs` (unique match and port order) |
| hardening rules, kit-cell XOR | `hardening`, `kitxor` | `hardening` (complementary-drain spacing, ring width, greatest distance from a device to a contacted tie of its ring), `kitxor` |
| the kit's `sg13g2_buf_4` extracted from its own layout (section 6, equal terms) | `kitcell` (with `extract`) | `kitref` (each corner-RC style's netlist holds the kit netlist's fingers: count, total W and L per model and connection, within `kit_references.size_rel`) |
| extracted simulation per corner | `simulate` | `bias_dc`, `swing`, `itail`, `polarity`, `delay` |
| noise margin per timing cell and corner (section 7) | `noise` | `nm` (a DC sweep of one `imc_bias` feeding one buffer, 1 mV steps over ±0.6 V around the common mode VDD − dV/2: VIL and VIH where dVo/dVi = 1, one on each side of the greatest slope, VOL and VOH there, NMH = VOH − VIH, NML = VIL − VOL, NM the least of the two; a case the finder cannot decide fails; every figure against an independent bench (operating points and a 1 kHz AC analysis, bisected to unit gain) within 1 mV, the gain at 0 within 1 %) |
| Liberty, Verilog | `characterize`, `liberty`, `verilog`, `views_check`, `vcompare` | per cell and CI corner: `liberty` (committed within 1 % or 0.5 ps of the regenerated file), `sta` (OpenSTA reads the committed file and gives back its area, pin directions, leakage and every arc's arrival, each judged against the file), `bench_leak` (the static power, VDD times the supply current, against an independent bench); for the buffer also `arc` (one arc re-simulated), `bench_tim`, `bench_cap` (independent benches of the timing and capacitance entries), `vcompare` (ngspice vs Verilog) |
| measured table beside `sg13g2_buf_4` | `table` | `table` (greatest toggle rate of a four-stage chain, peak, least and average supply current, peak \|di/dt\| and delay at 1 GHz and equal load, power crossover, the section 11 ratios; each figure agreeing with an independent check) |
| the sizing model's proposals (section 5), per drive and corner | `sizing` (with `model`, `oppoint`) | `sizing` on `library` (the sizing search of every drive rerun: the committed sizes are the model's choice), `proposal` on the drive's cell (`spec/proposals.yaml`: the model's figures re-evaluated and the proposal's schematic four-stage chain re-simulated, each within 1 % or 0.5 ps of the committed ones; the chain's delay, least swing and tail current against `xbench`, its toggle rate against the measured table's check bench, its gain and noise margin against the `nm` gate's independent bench) |
| speed after extraction (issue 7's layout for speed) | `table`, `netcap` | `toggle_schematic` (the X1 chain's greatest toggle rate on the schematic netlists, with the measured table's search and check bench; the kept fraction pex/schematic is the unmet list's figure `toggle_kept` against `measured_table.pex_toggle_kept_min`), `netcap` (each net's capacitance, extraction against schematic, by AC analysis with every other net held at its operating value, split into the extraction's wiring capacitors and the devices' part, with the mirror checks outp/outn and inp/inn; each figure against a transient check of its own) |
| the report's figures | `report`, `xbench` | `xcheck` (every stage's delay, each edge, the tail and reference currents and every stage's swing, each against its own bench, `immuneclock/xbench.py`, which shares no deck, stimulus or measuring code with the chain's) |

`python3 -m immuneclock signoff` runs every gate on every built cell at the CI
corners, prints one line per gate, cell and corner, writes
`build/signoff/verdicts.json` and exits 1 if any gate fails. Its last verdicts,
`xcheck`, compare the figures the report gives (each stage's delay, the tail and
reference currents, each stage's swing) with a bench of their own. `python3 -m
immuneclock report` then writes `docs/report.md` from those verdicts, naming the
run (command, corners, commit); `report --check` (run by `make test` after
signoff) regenerates it from the run and compares it with the committed one, every
figure within the Liberty tolerance (1 %, or 0.5 ps), every other line equal, so a
stale report fails. `make test` also runs `python3 -m immuneclock corners` (the
simulation and noise-margin gates at all five corners, the proposal gate at the
three outside CI's); those verdicts feed
the unmet list and do not gate CI. `make` (`build`)
installs the views into `cells/` only when every step succeeded. Bad input (an
unknown cell or corner, a missing kit path, a step that cannot run) prints one
line `immuneclock: error: ...`, exits 2 and changes nothing under `cells/`.

### The sizing model (section 5)

"Modelling of source-coupled logic gates" is `immuneclock/model.py`: swing
2·RD·IB and gain gm·RD (its section 2.1), the noise margin in the exact and the
approximate form (section 2.1, appendix B), the delay 0.69·τ by open-circuit time
constants with Cdd, Kj and Cinput (sections 2.3, 2.5), the buffered gate's two
parts (section 3), and the project's own chain form (each gate driven through
the previous RD, the Miller-weighted Cgd), toggle-rate and critical-charge
estimates. Its parameters come from ngspice operating points of the kit's PSP
devices (`immuneclock/oppoint.py`, whose docstring says how each BSIM3 quantity
of the paper is stood in for); `tests/test_model.py` holds the worked values.

- `python3 -m immuneclock model` prints, for every built buffer and corner, the
  model's swing, gain, noise margin and delay beside the extracted simulation's
  (the signoff and corners verdicts), with the error and, past 20 %, the
  measured breakdown of the term that is off; `docs/report.md` holds the same
  table. Never gated (section 5).
- `python3 -m immuneclock sizing [DRIVE ...] [--write]` sizes each drive of
  `sizing.drives` in the spec data for the greatest toggle rate of its chain
  with the model's gain at least `sizing.min_gain` at every corner, then the
  bias replica and tail mirror ratio so the swing holds at all five corners
  (`immuneclock/sizing.py`), and simulates each proposal's schematic chain at
  all five corners; `--write` records both in `spec/proposals.yaml` with the run
  that made them. The `proposal` gate reproduces the committed figures.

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

## What CI costs

Every flow step counts its CPU seconds (the tools it ran, with their children,
and its own Python thread); the test session counts each test file's. `make test`
then prints `python3 -m immuneclock cost`: CPU seconds per cell and step, per test
file, this library's time on the CI machine of 2 cores (the flow's CPU shared by
two cores, the tests' on one), and a projection for a library of 20 cells (the
specification's section 8: "CI ends within 60 minutes on a machine of 2 cores").
The `ci_time` verdict judges both the run's own time and that 2-core estimate
against the limit; the 20-cell projection is an estimate, printed, not judged.

## The unmet list

`python3 -m immuneclock unmet` prints every item of the specification (sections
2 to 9, listed in `spec/coverage.yaml`) that is not built or not met, with its
reason: rows not built, gates failed or missing in the last verdicts, tests
named as evidence that did not pass in the last test run (`build/pytest.xml`).
A failing test case listed in `tests/known_misses.yaml` with its reason stays
in the suite, shows as MISSED and in the unmet list, and does not fail the run;
any other failure does.

Each figure of section 11 (the figures the library commits to) is a row of the
unmet list, per cell and CI corner (the swing at all five corners), with its
measured value beside the figure, until it is met: the toggle ratio, the peak
|di/dt| ratio and the power crossover from the `table` verdicts of
`build/signoff/verdicts.json`, the area from the committed LEF against the
named kit cells' LEF, the swing of every stage against its value at
typ_1p20V_25C from `build/corners/verdicts.json`; the critical charge is not
built yet. A figure that is missing or unreadable is unmet with that reason.
These rows are listed and do not fail CI.
