# immuneclock report: imc_bias and imc_sclbuf_x1

Made by `python3 -m immuneclock signoff` then `python3 -m immuneclock report` at commit 9bac08bd0895, corners typ_1p20V_25C, slow_1p08V_125C (immuneclock library specification, section 2), on Magic's parasitic-capacitance extraction in the style paired with each corner (typ_1p20V_25C: ngspice(), slow_1p08V_125C: ngspice(hrhc)). Each figure below is the verdict figure of that run (build/signoff/verdicts.json).

## Design

imc_sclbuf_x1 is an NMOS differential pair (4 um / 0.13 um in two fingers each), PMOS loads in triode with their gates at VSS (0.75 um / 0.13 um) and an NMOS mirror tail (16 um / 0.5 um in eight fingers) on vbn. imc_bias makes vbn: a PMOS replica of the load (0.75 um / 0.35 um, gate at VSS) feeds the diode-connected NMOS (10 um / 0.5 um in five fingers), which the tails mirror 8:5. With a fixed reference current the load cannot carry the tail current at slow_1p08V_125C and the swing collapses; with the replica the reference, and so the tail current, follows the load's conductance over the corners and the swing holds (the tail current moves with the corner instead). The bias cell therefore has no reference-current pin of its own: vbn is the mirror's reference node, and a current driven into it adds to the replica's.

## Verdicts (51, every verdict of the run)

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
| kitref | sg13g2_buf_4 | - | PASS |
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

Netlists (sha256): imc_bias 49f2b5463473, imc_sclbuf_x1 a11b3e92bbc4, sg13g2_buf_4 364d0f9f6bbb. The sg13g2_buf_4 netlist is Magic's extraction of the kit's layout in the corner's style. Checks: 15 of 15 pass. Run: 125 s.

| figure | imc_sclbuf_x1 chain | sg13g2_buf_4 chain | independent check X1 | independent check buf_4 |
|---|---|---|---|---|
| greatest toggle rate (GHz), each stage loaded by the next cell only | 3.062 (next 3.086 fails) | 3.742 (next 3.766 fails) | check bench holds at 2.909 GHz (yes, 13.2 mV) and not at 3.240 GHz (yes, -11.6 mV), tol 0.050 PASS | check bench holds at 3.555 GHz (yes, 145.8 mV) and not at 3.954 GHz (yes, -424.8 mV), tol 0.050 PASS |
| peak supply current (uA) at 1 GHz, 5 fF per output | 456.5 | 433.2 | 456.5 (check bench: greatest sample; ratio 1.000, tol 0.050) PASS | 433.2 (check bench: greatest sample; ratio 1.000, tol 0.050) PASS |
| average supply current (uA) | 445.5 | 189.6 | 445.5 (check bench: charge per cycle times the clock; ratio 1.000, tol 0.050) PASS | 189.4 (check bench: charge per cycle times the clock; ratio 1.001, tol 0.050) PASS |
| peak / average | 1.025 | 2.284 | 1.025 (check bench: greatest sample over charge per cycle; ratio 1.000, tol 0.050) PASS | 2.287 (check bench: greatest sample over charge per cycle; ratio 0.999, tol 0.050) PASS |
| least supply current (uA) | 438.8 | -139.6 | 438.8 (check bench: least sample; ratio 1.000, tol 0.050) PASS | -139.6 (check bench: least sample; ratio 1.000, tol 0.050) PASS |
| peak abs di/dt (mA/ns) | 1.768 | 34.427 | 1.768 (check bench: 5 ps differences in numpy; ratio 1.000, tol 0.050) PASS | 34.427 (check bench: 5 ps differences in numpy; ratio 1.000, tol 0.050) PASS |
| delay per stage (ps), mean of stages 1-4, rise and fall, at 1 GHz, 5 fF | 52.1 | 84.5 | 52.0 (check bench: numpy crossings, each stage after the previous; ratio 1.000, tol 0.050) PASS | 84.5 (check bench: numpy crossings, each stage after the previous; ratio 1.000, tol 0.050) PASS |
| power crossover (GHz): lowest clock where X1 draws no more average current than buf_4, 5 fF | 2.365: 2.365 GHz (X1 445.5 uA flat; buf_4 446.3 uA there, 440.5 uA at 2.334 GHz) | (buf_4 runs: 1.000 GHz 189.6, 2.334 GHz 440.5, 2.365 GHz 446.3) | check bench: X1 442.7 uA at 2.365 GHz; buf_4 467.0 uA at 2.484 GHz (must be at least), 419.1 uA at 2.217 GHz (must be less), tol 0.050 PASS | |
| area (um^2), LEF SIZE | 91.93 (9.12 x 10.08); imc_bias 67.74 | 14.52 (3.84 x 3.78, the kit's LEF) | read, not simulated | read, not simulated |

| section 11 | X1 / buf_4 |
|---|---|
| ratio: greatest toggle rate | 0.818 |
| ratio: peak abs di/dt | 0.0513 |
| ratio: area (LEF SIZE) | 6.33 |
| ratio: imc_bias area / buf_4 area | 4.67 |
| power crossover (GHz), not a ratio | 2.365 |

### slow_1p08V_125C (pex)

Netlists (sha256): imc_bias 329307b364bf, imc_sclbuf_x1 82cb18b38987, sg13g2_buf_4 f7a4478ce2b8. The sg13g2_buf_4 netlist is Magic's extraction of the kit's layout in the corner's style. Checks: 15 of 15 pass. Run: 135 s.

| figure | imc_sclbuf_x1 chain | sg13g2_buf_4 chain | independent check X1 | independent check buf_4 |
|---|---|---|---|---|
| greatest toggle rate (GHz), each stage loaded by the next cell only | 1.539 (next 1.562 fails) | 2.219 (next 2.242 fails) | check bench holds at 1.462 GHz (yes, 7.0 mV) and not at 1.641 GHz (yes, -8.9 mV), tol 0.050 PASS | check bench holds at 2.108 GHz (yes, 133.2 mV) and not at 2.354 GHz (yes, -456.2 mV), tol 0.050 PASS |
| peak supply current (uA) at 1 GHz, 5 fF per output | 262.8 | 391.3 | 262.8 (check bench: greatest sample; ratio 1.000, tol 0.050) PASS | 391.3 (check bench: greatest sample; ratio 1.000, tol 0.050) PASS |
| average supply current (uA) | 257.7 | 168.4 | 257.7 (check bench: charge per cycle times the clock; ratio 1.000, tol 0.050) PASS | 168.3 (check bench: charge per cycle times the clock; ratio 1.000, tol 0.050) PASS |
| peak / average | 1.020 | 2.324 | 1.020 (check bench: greatest sample over charge per cycle; ratio 1.000, tol 0.050) PASS | 2.325 (check bench: greatest sample over charge per cycle; ratio 1.000, tol 0.050) PASS |
| least supply current (uA) | 250.8 | 0.6 | 250.8 (check bench: least sample; ratio 1.000, tol 0.050) PASS | 0.6 (check bench: least sample; ratio 1.000, tol 0.050) PASS |
| peak abs di/dt (mA/ns) | 0.911 | 27.219 | 0.911 (check bench: 5 ps differences in numpy; ratio 1.000, tol 0.050) PASS | 27.219 (check bench: 5 ps differences in numpy; ratio 1.000, tol 0.050) PASS |
| delay per stage (ps), mean of stages 1-4, rise and fall, at 1 GHz, 5 fF | 77.0 | 135.1 | 77.0 (check bench: numpy crossings, each stage after the previous; ratio 1.000, tol 0.050) PASS | 135.1 (check bench: numpy crossings, each stage after the previous; ratio 1.000, tol 0.050) PASS |
| power crossover (GHz): lowest clock where X1 draws no more average current than buf_4, 5 fF | 1.546: 1.546 GHz (X1 257.7 uA flat; buf_4 258.0 uA there, 253.1 uA at 1.515 GHz) | (buf_4 runs: 1.000 GHz 168.4, 1.515 GHz 253.1, 1.546 GHz 258.0) | check bench: X1 256.9 uA at 1.546 GHz; buf_4 269.7 uA at 1.623 GHz (must be at least), 241.1 uA at 1.439 GHz (must be less), tol 0.050 PASS | |
| area (um^2), LEF SIZE | 91.93 (9.12 x 10.08); imc_bias 67.74 | 14.52 (3.84 x 3.78, the kit's LEF) | read, not simulated | read, not simulated |

| section 11 | X1 / buf_4 |
|---|---|
| ratio: greatest toggle rate | 0.694 |
| ratio: peak abs di/dt | 0.0335 |
| ratio: area (LEF SIZE) | 6.33 |
| ratio: imc_bias area / buf_4 area | 4.67 |
| power crossover (GHz), not a ratio | 1.546 |

imc_bias (one per row of SCL cells): 6.72 x 10.08 um = 67.74 um2 (LEF SIZE).

## Model against extraction (immuneclock library specification, section 5)

Made by `python3 -m immuneclock model` at commit a203b8fb01b2, on the verdicts of the signoff run above (build/signoff/verdicts.json) and its extracted netlists, corners typ_1p20V_25C, slow_1p08V_125C. The other corners, simulated by `python3 -m immuneclock corners`, are printed by the command, not reported here.

Printed, never gated (immuneclock library specification, section 5). Error = (model - simulated) / simulated; the last column marks an error past 20 %, the bound of "Modelling of source-coupled logic gates" (its abstract), and such a row's breakdown below names the term of the model that is off, measured.

- Extracted simulation (the simulation gate's chain on Magic's parasitic-C netlist in the corner's style): swing = the settled |V(outp)-V(outn)| (the paper's dV; its V_SWING = 2 dV), mean of stages 1-4 in both states; tail current = each stage's VDD current, mean of stages 1-4 in both states; delay = stage 1 (driven by the ideal source, 20 ps edges, nearest the paper's step input), mean of rise and fall, for the step-input form, and stages 2-4 (each driven by an X1), mean of rise and fall, for the chain form; least..greatest beside; gain and noise margin = the nm verdict (the magnitude of gain_at_0, and nm_V).
- Model (immuneclock/oppoint.py from PSP operating points): the cell's pair and load sizes from the spec data; I_B = the measured tail current (the model does not model the mirror); held level = the stated swing window's lower limit; strike = sizing.strike's fall time; no wiring. Delay: the paper's step-input form 0.69*R_D*(C_gd,n + C_db,n + C_gd,p + C_db,p + C_input), and the chain form 0.69*R_D*(C_gs + (1 + A_V)*C_gd of the next gate + C_gd,n + C_db,n + C_gd,p + C_db,p).

| cell | corner | figure | model | extracted simulation | least..greatest | error | past 20 % |
|---|---|---|---|---|---|---|---|
| imc_sclbuf_x1 | typ_1p20V_25C | swing dV = R_D*I_B (V) | 0.3326 | 0.3302, mean of stages 1-4, both states | 0.3298..0.3311 | +0.7 % | no |
| imc_sclbuf_x1 | typ_1p20V_25C | gain A_V = g_m*R_D | 1.927 | not measured (gate nm not run) |  |  |  |
| imc_sclbuf_x1 | typ_1p20V_25C | noise margin, exact form (V) | 0.1384 | not measured (gate nm not run) |  |  |  |
| imc_sclbuf_x1 | typ_1p20V_25C | noise margin, approximate form (V) | 0.0886 | not measured (gate nm not run) |  |  |  |
| imc_sclbuf_x1 | typ_1p20V_25C | delay, the paper's step-input form (ps) | 19.03 | 32.86, stage 1 (ideal source, 20 ps edges), mean of rise and fall | 32.85..32.86 | -42.1 % | yes |
| imc_sclbuf_x1 | typ_1p20V_25C | delay, the chain form (ps) | 33.77 | 42.32, stages 2-4 (X1-driven), mean of rise and fall | 41.90..42.95 | -20.2 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | swing dV = R_D*I_B (V) | 0.2892 | 0.2828, mean of stages 1-4, both states | 0.2806..0.2876 | +2.3 % | no |
| imc_sclbuf_x1 | slow_1p08V_125C | gain A_V = g_m*R_D | 1.795 | not measured (gate nm not run) |  |  |  |
| imc_sclbuf_x1 | slow_1p08V_125C | noise margin, exact form (V) | 0.1118 | not measured (gate nm not run) |  |  |  |
| imc_sclbuf_x1 | slow_1p08V_125C | noise margin, approximate form (V) | 0.0614 | not measured (gate nm not run) |  |  |  |
| imc_sclbuf_x1 | slow_1p08V_125C | delay, the paper's step-input form (ps) | 28.01 | 50.36, stage 1 (ideal source, 20 ps edges), mean of rise and fall | 50.35..50.38 | -44.4 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | delay, the chain form (ps) | 47.18 | 62.86, stages 2-4 (X1-driven), mean of rise and fall | 62.00..64.30 | -24.9 % | yes |

imc_sclbuf_x1 at typ_1p20V_25C: I_B = 97.42 uA (the measured tail current, 97.41..97.43), pair 4 um / 0.13 um in 2 fingers, load 0.75 um / 0.13 um in 1 finger, held level 0.25 V, strike 50 ps, R_D = 3414 ohm; extracted wiring outp 1.157 fF, outn 1.157 fF, inp 0.643 fF, inn 0.643 fF; simulated figures from build/signoff/verdicts.json, netlist build/extract/imc_sclbuf_x1/imc_sclbuf_x1.pex.spice.
- delay, the paper's step-input form: -42.1 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_input = 2/3*W*L*C_OX (section 2.5): 2.954 fF | the pair's PSP C_gs + C_gsol at the threshold: 3.265 fF: -0.73 ps
  - the next gate's C_gd: left out of the paper's form: 0.000 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: not measured (gate nm not run); with the model's gain instead it would be 5.943 fF, -14.00 ps (not a measurement, not in the pick)
  - C_gd,n = the pair's overlap C_gdol: 2.025 fF | the pair's PSP C_gd + C_gdol at the threshold: 2.030 fF: -0.01 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.149 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.138 fF): 0.564 fF: +3.73 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.675 fF | PSP C_jd of the pair at the threshold: 0.671 fF: +0.01 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.275 fF | PSP C_jd of the load at the threshold: 0.277 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.157 fF: -2.73 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.643 fF: -1.52 ps
  - R_D = V_SD/I_D of one load carrying I_B: 3414 ohm | the simulated swing over the measured tail current: 3389 ohm: +0.15 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most (among the measured terms; the next gate's C_gd (Miller-weighted) not measured): C_gd,p (+3.73 ps).
  - Of the terms that put the model's delay below the simulation's (where its error lies), the greatest: the wiring on outp/outn (-2.73 ps).
  - The measured terms together: -1.10 ps; the model's delay minus the simulation's: -13.83 ps.
  - With every term measured: not formed (a term is not measured).
- delay, the chain form: -20.2 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_gs,next = the pair's PSP C_gs + C_gsol: 3.265 fF | the same: 3.265 fF: +0.00 ps
  - (1 + g_m*R_D)*(C_gd + C_gdol) of the next gate's pair: 5.943 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: not measured (gate nm not run)
  - C_gd,n = the pair's PSP C_gd + C_gdol: 2.030 fF | the same: 2.030 fF: +0.00 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.149 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.138 fF): 0.564 fF: +3.73 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.675 fF | PSP C_jd of the pair at the threshold: 0.671 fF: +0.01 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.275 fF | PSP C_jd of the load at the threshold: 0.277 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.157 fF: -2.73 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.643 fF: -1.52 ps
  - R_D = V_SD/I_D of one load carrying I_B: 3414 ohm | the simulated swing over the measured tail current: 3389 ohm: +0.25 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most (among the measured terms; the next gate's C_gd (Miller-weighted) not measured): C_gd,p (+3.73 ps).
  - Of the terms that put the model's delay below the simulation's (where its error lies), the greatest: the wiring on outp/outn (-2.73 ps).
  - The measured terms together: -0.25 ps; the model's delay minus the simulation's: -8.55 ps.
  - With every term measured: not formed (a term is not measured).

imc_sclbuf_x1 at slow_1p08V_125C: I_B = 56.31 uA (the measured tail current, 56.29..56.34), pair 4 um / 0.13 um in 2 fingers, load 0.75 um / 0.13 um in 1 finger, held level 0.25 V, strike 50 ps, R_D = 5135 ohm; extracted wiring outp 1.291 fF, outn 1.291 fF, inp 0.695 fF, inn 0.695 fF; simulated figures from build/signoff/verdicts.json, netlist build/extract/imc_sclbuf_x1/imc_sclbuf_x1.pex.hrhc.spice.
- delay, the paper's step-input form: -44.4 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_input = 2/3*W*L*C_OX (section 2.5): 2.840 fF | the pair's PSP C_gs + C_gsol at the threshold: 2.810 fF: +0.11 ps
  - the next gate's C_gd: left out of the paper's form: 0.000 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: not measured (gate nm not run); with the model's gain instead it would be 5.437 fF, -19.27 ps (not a measurement, not in the pick)
  - C_gd,n = the pair's overlap C_gdol: 1.943 fF | the pair's PSP C_gd + C_gdol at the threshold: 1.945 fF: -0.01 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.042 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.131 fF): 0.537 fF: +5.33 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.761 fF | PSP C_jd of the pair at the threshold: 0.756 fF: +0.02 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.319 fF | PSP C_jd of the load at the threshold: 0.322 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.291 fF: -4.58 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.695 fF: -2.46 ps
  - R_D = V_SD/I_D of one load carrying I_B: 5135 ohm | the simulated swing over the measured tail current: 5022 ohm: +0.66 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most (among the measured terms; the next gate's C_gd (Miller-weighted) not measured): C_gd,p (+5.33 ps).
  - Of the terms that put the model's delay below the simulation's (where its error lies), the greatest: the wiring on outp/outn (-4.58 ps).
  - The measured terms together: -0.95 ps; the model's delay minus the simulation's: -22.35 ps.
  - With every term measured: not formed (a term is not measured).
- delay, the chain form: -24.9 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_gs,next = the pair's PSP C_gs + C_gsol: 2.810 fF | the same: 2.810 fF: +0.00 ps
  - (1 + g_m*R_D)*(C_gd + C_gdol) of the next gate's pair: 5.437 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: not measured (gate nm not run)
  - C_gd,n = the pair's PSP C_gd + C_gdol: 1.945 fF | the same: 1.945 fF: +0.00 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.042 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.131 fF): 0.537 fF: +5.33 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.761 fF | PSP C_jd of the pair at the threshold: 0.756 fF: +0.02 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.319 fF | PSP C_jd of the load at the threshold: 0.322 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.291 fF: -4.58 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.695 fF: -2.46 ps
  - R_D = V_SD/I_D of one load carrying I_B: 5135 ohm | the simulated swing over the measured tail current: 5022 ohm: +1.08 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most (among the measured terms; the next gate's C_gd (Miller-weighted) not measured): C_gd,p (+5.33 ps).
  - Of the terms that put the model's delay below the simulation's (where its error lies), the greatest: the wiring on outp/outn (-4.58 ps).
  - The measured terms together: -0.62 ps; the model's delay minus the simulation's: -15.68 ps.
  - With every term measured: not formed (a term is not measured).
