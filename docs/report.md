# immuneclock report: imc_bias and imc_sclbuf_x1

Made by `python3 -m immuneclock signoff` then `python3 -m immuneclock report` at commit e5d63fd2d35e, corners typ_1p20V_25C, slow_1p08V_125C (immuneclock library specification, section 2), on Magic's parasitic-capacitance extraction in the style paired with each corner (typ_1p20V_25C: ngspice(), slow_1p08V_125C: ngspice(hrhc)). Each figure below is the verdict figure of that run (build/signoff/verdicts.json).

## Design

imc_sclbuf_x1 is an NMOS differential pair (4 um / 0.13 um in two fingers each), PMOS loads in triode with their gates at VSS (0.75 um / 0.13 um) and an NMOS mirror tail (16 um / 0.5 um in eight fingers) on vbn. imc_bias makes vbn: a PMOS replica of the load (0.75 um / 0.35 um, gate at VSS) feeds the diode-connected NMOS (10 um / 0.5 um in five fingers), which the tails mirror 8:5. With a fixed reference current the load cannot carry the tail current at slow_1p08V_125C and the swing collapses; with the replica the reference, and so the tail current, follows the load's conductance over the corners and the swing holds (the tail current moves with the corner instead). The bias cell therefore has no reference-current pin of its own: vbn is the mirror's reference node, and a current driven into it adds to the replica's.

## Verdicts (50, every verdict of the run)

| gate | subject | corner | verdict |
|---|---|---|---|
| rebuild | imc_bias | - | PASS |
| drc | imc_bias | - | PASS |
| lefcheck | imc_bias | - | PASS |
| lef | imc_bias | - | PASS |
| lvs | imc_bias | - | PASS |
| hardening | imc_bias | - | PASS |
| kitxor | imc_bias | - | PASS |
| bias_dc | imc_bias | typ_1p20V_25C | PASS |
| bias_dc | imc_bias | slow_1p08V_125C | PASS |
| liberty | imc_bias | typ_1p20V_25C | PASS |
| liberty | imc_bias | slow_1p08V_125C | PASS |
| sta | imc_bias | typ_1p20V_25C | PASS |
| sta | imc_bias | slow_1p08V_125C | PASS |
| bench_leak | imc_bias | typ_1p20V_25C | PASS |
| bench_leak | imc_bias | slow_1p08V_125C | PASS |
| rebuild | imc_sclbuf_x1 | - | PASS |
| drc | imc_sclbuf_x1 | - | PASS |
| lefcheck | imc_sclbuf_x1 | - | PASS |
| lef | imc_sclbuf_x1 | - | PASS |
| lvs | imc_sclbuf_x1 | - | PASS |
| hardening | imc_sclbuf_x1 | - | PASS |
| kitxor | imc_sclbuf_x1 | - | PASS |
| swing | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| swing | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| itail | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| itail | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| polarity | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| polarity | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| delay | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| delay | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| liberty | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| liberty | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| sta | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| sta | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| arc | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| arc | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| bench_tim | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| bench_tim | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| bench_cap | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| bench_cap | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| bench_leak | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| bench_leak | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| vcompare | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| vcompare | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| table | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| table | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| rebuild | imc_array | - | PASS |
| drc | imc_array | - | PASS |
| xcheck | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| xcheck | imc_sclbuf_x1 | slow_1p08V_125C | PASS |

## imc_sclbuf_x1 in a four-stage chain (each stage loaded by the next one's input)

| corner | swing least..greatest (V), stated window | tail current per stage 1-4 (uA) | delay per stage 1-4, rise/fall (ps) |
|---|---|---|---|
| typ_1p20V_25C | 0.330..0.331, [0.25, 0.45] | 97.4, 97.4, 97.4, 97.4 | 32.8/32.9, 42.1/42.1, 41.9/41.9, 43.0/43.0 |
| slow_1p08V_125C | 0.281..0.288, [0.25, 0.45] | 56.3, 56.3, 56.3, 56.3 | 50.4/50.4, 62.0/62.0, 62.3/62.3, 64.3/64.3 |

Stage 1 is driven by an ideal differential source with 20 ps edges; stages 2-4 are driven by an X1 and are the cell's delay. The swing is |V(outp)-V(outn)| in a settled state, every stage, both states.

## imc_bias, the stated DC test

| corner | vbn (V) | reference current (uA) | mirrored tail current (uA) |
|---|---|---|---|
| typ_1p20V_25C | 0.4085 in [0.37, 0.45] | 57.64 in [49, 66] | 97.43 in [83, 112] |
| slow_1p08V_125C | 0.3695 in [0.33, 0.41] | 33.64 in [28, 39] | 56.32 in [48, 65] |

## Cross-check of the figures above against an independent bench

Each figure of the two tables above is compared on its own with the xcheck bench (immuneclock/xbench.py), which shares no measuring, netlist-writing or stimulus code with the simulation gate: its own deck, its own piecewise-linear inputs, the tail and reference currents read at each cell's own VSS source, the waveforms written to files and their crossings found by this project's reader. Per quantity: the number of figures compared and the greatest difference.

| corner | quantity | figures | greatest difference, at | reported | independent bench | tolerance | verdict |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | stage delay, each stage 1-4, rising and falling (ps) | 8 | 0.035%, delay stage2 fall (ps) | 42.12 | 42.1 | 2.0% | PASS |
| typ_1p20V_25C | tail current, each stage 1-4, both states (uA) | 9 | 0.002%, itail stage4 high (uA) | 97.41 | 97.41 | 0.5% | PASS |
| typ_1p20V_25C | reference current, the chain's in both states and the DC test's (uA) | 3 | 0.000%, iref chain high (uA) | 57.64 | 57.64 | 0.5% | PASS |
| typ_1p20V_25C | swing, each stage's least and greatest, and the DC test's X1 (V) | 9 | 0.002%, swing stage4 greatest (V) | 0.3298 | 0.3298 | 0.5% | PASS |
| typ_1p20V_25C | vbn of the DC test (V) | 1 | 0.000%, vbn bias_dc (V) | 0.4085 | 0.4085 | 0.5% | PASS |
| slow_1p08V_125C | stage delay, each stage 1-4, rising and falling (ps) | 8 | 0.031%, delay stage1 rise (ps) | 50.35 | 50.34 | 2.0% | PASS |
| slow_1p08V_125C | tail current, each stage 1-4, both states (uA) | 9 | 0.000%, itail stage1 high (uA) | 56.32 | 56.32 | 0.5% | PASS |
| slow_1p08V_125C | reference current, the chain's in both states and the DC test's (uA) | 3 | 0.000%, iref chain high (uA) | 33.64 | 33.64 | 0.5% | PASS |
| slow_1p08V_125C | swing, each stage's least and greatest, and the DC test's X1 (V) | 9 | 0.000%, swing stage2 greatest (V) | 0.2821 | 0.2821 | 0.5% | PASS |
| slow_1p08V_125C | vbn of the DC test (V) | 1 | 0.000%, vbn bias_dc (V) | 0.3695 | 0.3695 | 0.5% | PASS |

## The measured table beside the kit's sg13g2_buf_4 (immuneclock library specification, section 6)

### typ_1p20V_25C (pex)

Netlists (sha256): imc_bias 49f2b5463473, imc_sclbuf_x1 cd4f75d0ed7e. Checks: 14 of 14 pass. Run: 197 s.

| figure | imc_sclbuf_x1 chain | sg13g2_buf_4 chain | independent check X1 | independent check buf_4 |
|---|---|---|---|---|
| greatest toggle rate (GHz), each stage loaded by the next cell only | 3.062 (next 3.094 fails) | 4.938 (next 4.969 fails) | 3.031 (macromodel: DC transfer + AC pole per stage; ratio 1.010, tol 0.271) PASS | 4.875 (single pulse: 1/(2 W) of the narrowest pulse passed; ratio 1.013, tol 0.163) PASS |
| peak supply current (uA) at 1 GHz, 5 fF per output | 456.5 | 466.8 | 456.5 (supply bench at 0.5 ps step; ratio 1.000, tol 0.100) PASS | 466.9 (supply bench at 0.5 ps step; ratio 1.000, tol 0.100) PASS |
| average supply current (uA) | 445.5 | 150.0 | 447.3 (DC operating point; ratio 0.996, tol 0.050) PASS | 149.8 (charge per cycle at 0.25 GHz times the clock; ratio 1.001, tol 0.100) PASS |
| peak / average | 1.025 | 3.113 | 1.025 (supply bench at 0.5 ps step; ratio 1.000, tol 0.100) PASS | 3.116 (supply bench at 0.5 ps step; ratio 0.999, tol 0.100) PASS |
| least supply current (uA) | 438.8 | -121.7 | 438.7 (supply bench at 0.5 ps step; ratio 1.000, tol 0.100) PASS | -121.8 (supply bench at 0.5 ps step; ratio 0.999, tol 0.100) PASS |
| peak abs di/dt (mA/ns) | 1.768 | 30.236 | 1.779 (supply bench at 0.5 ps step; ratio 0.994, tol 0.100) PASS | 30.497 (supply bench at 0.5 ps step; ratio 0.991, tol 0.100) PASS |
| delay per stage (ps), mean of stages 1-4, rise and fall, at 1 GHz, 5 fF | 52.1 | 66.4 | 50.0 (macromodel at the equal load; ratio 1.040, tol 0.250) PASS | 66.4 (single edges from a settled chain; ratio 1.000, tol 0.100) PASS |
| area (um^2), LEF SIZE | 91.93 (9.12 x 10.08) | 14.52 (3.84 x 3.78, the kit's LEF) | read, not simulated | read, not simulated |

### slow_1p08V_125C (pex)

Netlists (sha256): imc_bias 329307b364bf, imc_sclbuf_x1 75caf0ca7292. Checks: 14 of 14 pass. Run: 168 s.

| figure | imc_sclbuf_x1 chain | sg13g2_buf_4 chain | independent check X1 | independent check buf_4 |
|---|---|---|---|---|
| greatest toggle rate (GHz), each stage loaded by the next cell only | 1.531 (next 1.562 fails) | 3.000 (next 3.031 fails) | 1.531 (macromodel: DC transfer + AC pole per stage; ratio 1.000, tol 0.291) PASS | 2.969 (single pulse: 1/(2 W) of the narrowest pulse passed; ratio 1.011, tol 0.171) PASS |
| peak supply current (uA) at 1 GHz, 5 fF per output | 262.8 | 260.9 | 262.8 (supply bench at 0.5 ps step; ratio 1.000, tol 0.100) PASS | 260.9 (supply bench at 0.5 ps step; ratio 1.000, tol 0.100) PASS |
| average supply current (uA) | 257.7 | 130.7 | 258.9 (DC operating point; ratio 0.995, tol 0.050) PASS | 130.6 (charge per cycle at 0.25 GHz times the clock; ratio 1.001, tol 0.100) PASS |
| peak / average | 1.020 | 1.995 | 1.020 (supply bench at 0.5 ps step; ratio 1.000, tol 0.100) PASS | 1.997 (supply bench at 0.5 ps step; ratio 0.999, tol 0.100) PASS |
| least supply current (uA) | 250.8 | -100.3 | 250.8 (supply bench at 0.5 ps step; ratio 1.000, tol 0.100) PASS | -100.4 (supply bench at 0.5 ps step; ratio 0.999, tol 0.100) PASS |
| peak abs di/dt (mA/ns) | 0.911 | 25.366 | 0.922 (supply bench at 0.5 ps step; ratio 0.988, tol 0.100) PASS | 25.578 (supply bench at 0.5 ps step; ratio 0.992, tol 0.100) PASS |
| delay per stage (ps), mean of stages 1-4, rise and fall, at 1 GHz, 5 fF | 77.0 | 103.6 | 71.8 (macromodel at the equal load; ratio 1.072, tol 0.250) PASS | 103.6 (single edges from a settled chain; ratio 1.000, tol 0.100) PASS |
| area (um^2), LEF SIZE | 91.93 (9.12 x 10.08) | 14.52 (3.84 x 3.78, the kit's LEF) | read, not simulated | read, not simulated |

imc_bias (one per row of SCL cells): 6.72 x 10.08 um = 67.74 um2 (LEF SIZE).
