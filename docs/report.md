# immuneclock report: imc_bias and imc_sclbuf_x1

Made by `python3 -m immuneclock signoff` then `python3 -m immuneclock report` at commit 2e10cb0896e9, corners typ_1p20V_25C, slow_1p08V_125C (immuneclock library specification, section 2), on Magic's parasitic-capacitance extraction in the style paired with each corner (typ_1p20V_25C: ngspice(), slow_1p08V_125C: ngspice(hrhc)). Each figure below is the verdict figure of that run (build/signoff/verdicts.json).

## Design

imc_sclbuf_x1 is an NMOS differential pair (4 um / 0.13 um in two fingers each), PMOS loads in triode with their gates at VSS (0.75 um / 0.13 um) and an NMOS mirror tail (16 um / 0.5 um in eight fingers) on vbn. imc_bias makes vbn: a PMOS replica of the load (0.75 um / 0.35 um, gate at VSS) feeds the diode-connected NMOS (10 um / 0.5 um in five fingers), which the tails mirror 8:5. With a fixed reference current the load cannot carry the tail current at slow_1p08V_125C and the swing collapses; with the replica the reference, and so the tail current, follows the load's conductance over the corners and the swing holds (the tail current moves with the corner instead). The bias cell therefore has no reference-current pin of its own: vbn is the mirror's reference node, and a current driven into it adds to the replica's.

## Verdicts (58, every verdict of the run)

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
| nm | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| nm | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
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
| proposal | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| proposal | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| rebuild | imc_array | - | PASS |
| drc | imc_array | - | PASS |
| proposal | imc_sclbuf_x4 | typ_1p20V_25C | PASS |
| proposal | imc_sclbuf_x4 | slow_1p08V_125C | PASS |
| sizing | library | - | PASS |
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

Netlists (sha256): imc_bias 49f2b5463473, imc_sclbuf_x1 1c3afa10d744, sg13g2_buf_4 f6825d58a568. The sg13g2_buf_4 netlist is Magic's extraction of the kit's layout in the corner's style. Checks: 15 of 15 pass. Run: 106 s.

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

Netlists (sha256): imc_bias 329307b364bf, imc_sclbuf_x1 617df013dd42, sg13g2_buf_4 f7a4478ce2b8. The sg13g2_buf_4 netlist is Magic's extraction of the kit's layout in the corner's style. Checks: 15 of 15 pass. Run: 115 s.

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

Made by `python3 -m immuneclock model` at commit 2e10cb0896e9, on the verdicts of the signoff run above (build/signoff/verdicts.json) and its extracted netlists, corners typ_1p20V_25C, slow_1p08V_125C. The other corners, simulated by `python3 -m immuneclock corners`, are printed by the command, not reported here.

Printed, never gated (immuneclock library specification, section 5). Error = (model - simulated) / simulated; the last column marks an error past 20 %, the bound of "Modelling of source-coupled logic gates" (its abstract), and such a row's breakdown below names the term of the model that is off, measured.

- Extracted simulation (the simulation gate's chain on Magic's parasitic-C netlist in the corner's style): swing = the settled |V(outp)-V(outn)| (the paper's dV; its V_SWING = 2 dV), mean of stages 1-4 in both states; tail current = each stage's VDD current, mean of stages 1-4 in both states; delay = stage 1 (driven by the ideal source, 20 ps edges, nearest the paper's step input), mean of rise and fall, for the step-input form, and stages 2-4 (each driven by an X1), mean of rise and fall, for the chain form; least..greatest beside; gain and noise margin = the nm verdict (the magnitude of gain_at_0, and nm_V).
- Model (immuneclock/oppoint.py from PSP operating points): the cell's pair and load sizes from the spec data; I_B = the measured tail current (the model does not model the mirror); held level = the stated swing window's lower limit; strike = sizing.strike's fall time; no wiring. Delay: the paper's step-input form 0.69*R_D*(C_gd,n + C_db,n + C_gd,p + C_db,p + C_input), and the chain form 0.69*R_D*(C_gs + (1 + A_V)*C_gd of the next gate + C_gd,n + C_db,n + C_gd,p + C_db,p).

| cell | corner | figure | model | extracted simulation | least..greatest | error | past 20 % |
|---|---|---|---|---|---|---|---|
| imc_sclbuf_x1 | typ_1p20V_25C | swing dV = R_D*I_B (V) | 0.3326 | 0.3302, mean of stages 1-4, both states | 0.3298..0.3311 | +0.7 % | no |
| imc_sclbuf_x1 | typ_1p20V_25C | gain A_V = g_m*R_D | 1.927 | 1.539, nm verdict, magnitude of gain_at_0 |  | +25.3 % | yes |
| imc_sclbuf_x1 | typ_1p20V_25C | noise margin, exact form (V) | 0.1384 | 0.0688, nm verdict, nm_V |  | +101.2 % | yes |
| imc_sclbuf_x1 | typ_1p20V_25C | noise margin, approximate form (V) | 0.0886 | 0.0688, nm verdict, nm_V |  | +28.7 % | yes |
| imc_sclbuf_x1 | typ_1p20V_25C | delay, the paper's step-input form (ps) | 19.03 | 32.86, stage 1 (ideal source, 20 ps edges), mean of rise and fall | 32.85..32.86 | -42.1 % | yes |
| imc_sclbuf_x1 | typ_1p20V_25C | delay, the chain form (ps) | 33.77 | 42.32, stages 2-4 (X1-driven), mean of rise and fall | 41.90..42.95 | -20.2 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | swing dV = R_D*I_B (V) | 0.2892 | 0.2828, mean of stages 1-4, both states | 0.2806..0.2876 | +2.3 % | no |
| imc_sclbuf_x1 | slow_1p08V_125C | gain A_V = g_m*R_D | 1.795 | 1.403, nm verdict, magnitude of gain_at_0 |  | +27.9 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | noise margin, exact form (V) | 0.1118 | 0.0445, nm verdict, nm_V |  | +151.2 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | noise margin, approximate form (V) | 0.0614 | 0.0445, nm verdict, nm_V |  | +37.8 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | delay, the paper's step-input form (ps) | 28.01 | 50.36, stage 1 (ideal source, 20 ps edges), mean of rise and fall | 50.35..50.38 | -44.4 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | delay, the chain form (ps) | 47.18 | 62.86, stages 2-4 (X1-driven), mean of rise and fall | 62.00..64.30 | -24.9 % | yes |

imc_sclbuf_x1 at typ_1p20V_25C: I_B = 97.42 uA (the measured tail current, 97.41..97.43), pair 4 um / 0.13 um in 2 fingers, load 0.75 um / 0.13 um in 1 finger, held level 0.25 V, strike 50 ps, R_D = 3414 ohm; extracted wiring outp 1.157 fF, outn 1.157 fF, inp 0.643 fF, inn 0.643 fF; simulated figures from build/signoff/verdicts.json, netlist build/extract/imc_sclbuf_x1/imc_sclbuf_x1.pex.spice.
- gain: +25.3 %, past 20 %. g_m*R_D = 0.5645 mS * 3414 ohm; the operating point's small-signal g_m/(g_ds,p + g_ds,n) = 0.5645 mS / (315.5 + 38.5) uS = 1.594 (+3.6 % against the measured gain). R_D over 1/(g_ds,p + g_ds,n) = 1.209; the small-signal gain over the measured = 1.036. The off term: R_D as V_SD/I_D (the large-signal resistance).
- noise margin, exact form: +101.2 %, past 20 %. Recomputed with the measured dV 0.3302 V and gain 1.539: 0.1071 V (+55.7 %); with the measured dV alone: 0.1374 V (+99.8 %); with the measured gain alone: 0.1079 V (+56.8 %). So the form is off (the measured inputs do not close the error).
- noise margin, approximate form: +28.7 %, past 20 %. Recomputed with the measured dV 0.3302 V and gain 1.539: 0.0267 V (-61.2 %); with the measured dV alone: 0.0879 V (+27.8 %); with the measured gain alone: 0.0269 V (-60.9 %). So the form is off (the measured inputs do not close the error).
- delay, the paper's step-input form: -42.1 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_input = 2/3*W*L*C_OX (section 2.5): 2.954 fF | the pair's PSP C_gs + C_gsol at the threshold: 3.265 fF: -0.73 ps
  - the next gate's C_gd: left out of the paper's form: 0.000 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: 5.153 fF: -12.14 ps
  - C_gd,n = the pair's overlap C_gdol: 2.025 fF | the pair's PSP C_gd + C_gdol at the threshold: 2.030 fF: -0.01 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.149 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.138 fF): 0.564 fF: +3.73 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.675 fF | PSP C_jd of the pair at the threshold: 0.671 fF: +0.01 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.275 fF | PSP C_jd of the load at the threshold: 0.277 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.157 fF: -2.73 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.643 fF: -1.52 ps
  - R_D = V_SD/I_D of one load carrying I_B: 3414 ohm | the simulated swing over the measured tail current: 3389 ohm: +0.24 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most: the next gate's C_gd (Miller-weighted) (-12.14 ps).
  - The measured terms together: -13.15 ps; the model's delay minus the simulation's: -13.83 ps.
  - With every term measured (R_D 3389 ohm, 13.761 fF): 32.18 ps, error -2.0 % against the simulation: the terms account for the error.
- delay, the chain form: -20.2 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_gs,next = the pair's PSP C_gs + C_gsol: 3.265 fF | the same: 3.265 fF: +0.00 ps
  - (1 + g_m*R_D)*(C_gd + C_gdol) of the next gate's pair: 5.943 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: 5.153 fF: +1.86 ps
  - C_gd,n = the pair's PSP C_gd + C_gdol: 2.030 fF | the same: 2.030 fF: +0.00 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.149 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.138 fF): 0.564 fF: +3.73 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.675 fF | PSP C_jd of the pair at the threshold: 0.671 fF: +0.01 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.275 fF | PSP C_jd of the load at the threshold: 0.277 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.157 fF: -2.73 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.643 fF: -1.52 ps
  - R_D = V_SD/I_D of one load carrying I_B: 3414 ohm | the simulated swing over the measured tail current: 3389 ohm: +0.24 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most: C_gd,p (+3.73 ps).
  - Of the terms that put the model's delay below the simulation's (where its error lies), the greatest: the wiring on outp/outn (-2.73 ps).
  - The measured terms together: +1.59 ps; the model's delay minus the simulation's: -8.55 ps.
  - With every term measured (R_D 3389 ohm, 13.761 fF): 32.18 ps, error -24.0 % against the simulation: past 20 % still, so what is left lies outside these terms (the form itself: one pole, 0.69; or a capacitance no term holds).

imc_sclbuf_x1 at slow_1p08V_125C: I_B = 56.31 uA (the measured tail current, 56.29..56.34), pair 4 um / 0.13 um in 2 fingers, load 0.75 um / 0.13 um in 1 finger, held level 0.25 V, strike 50 ps, R_D = 5135 ohm; extracted wiring outp 1.291 fF, outn 1.291 fF, inp 0.695 fF, inn 0.695 fF; simulated figures from build/signoff/verdicts.json, netlist build/extract/imc_sclbuf_x1/imc_sclbuf_x1.pex.hrhc.spice.
- gain: +27.9 %, past 20 %. g_m*R_D = 0.3496 mS * 5135 ohm; the operating point's small-signal g_m/(g_ds,p + g_ds,n) = 0.3496 mS / (211.1 + 29.6) uS = 1.452 (+3.5 % against the measured gain). R_D over 1/(g_ds,p + g_ds,n) = 1.236; the small-signal gain over the measured = 1.035. The off term: R_D as V_SD/I_D (the large-signal resistance).
- noise margin, exact form: +151.2 %, past 20 %. Recomputed with the measured dV 0.2828 V and gain 1.403: 0.0821 V (+84.3 %); with the measured dV alone: 0.1093 V (+145.6 %); with the measured gain alone: 0.0839 V (+88.5 %). So the form is off (the measured inputs do not close the error).
- noise margin, approximate form: +37.8 %, past 20 %. Recomputed with the measured dV 0.2828 V and gain 1.403: -0.0022 V (-104.9 %); with the measured dV alone: 0.0600 V (+34.8 %); with the measured gain alone: -0.0022 V (-105.0 %). So the form is off (the measured inputs do not close the error).
- delay, the paper's step-input form: -44.4 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_input = 2/3*W*L*C_OX (section 2.5): 2.840 fF | the pair's PSP C_gs + C_gsol at the threshold: 2.810 fF: +0.11 ps
  - the next gate's C_gd: left out of the paper's form: 0.000 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: 4.675 fF: -16.57 ps
  - C_gd,n = the pair's overlap C_gdol: 1.943 fF | the pair's PSP C_gd + C_gdol at the threshold: 1.945 fF: -0.01 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.042 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.131 fF): 0.537 fF: +5.33 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.761 fF | PSP C_jd of the pair at the threshold: 0.756 fF: +0.02 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.319 fF | PSP C_jd of the load at the threshold: 0.322 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.291 fF: -4.58 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.695 fF: -2.46 ps
  - R_D = V_SD/I_D of one load carrying I_B: 5135 ohm | the simulated swing over the measured tail current: 5022 ohm: +1.02 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most: the next gate's C_gd (Miller-weighted) (-16.57 ps).
  - The measured terms together: -17.15 ps; the model's delay minus the simulation's: -22.35 ps.
  - With every term measured (R_D 5022 ohm, 13.033 fF): 45.16 ps, error -10.3 % against the simulation: the terms account for the error.
- delay, the chain form: -24.9 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_gs,next = the pair's PSP C_gs + C_gsol: 2.810 fF | the same: 2.810 fF: +0.00 ps
  - (1 + g_m*R_D)*(C_gd + C_gdol) of the next gate's pair: 5.437 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: 4.675 fF: +2.70 ps
  - C_gd,n = the pair's PSP C_gd + C_gdol: 1.945 fF | the same: 1.945 fF: +0.00 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.042 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.131 fF): 0.537 fF: +5.33 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.761 fF | PSP C_jd of the pair at the threshold: 0.756 fF: +0.02 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.319 fF | PSP C_jd of the load at the threshold: 0.322 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.291 fF: -4.58 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.695 fF: -2.46 ps
  - R_D = V_SD/I_D of one load carrying I_B: 5135 ohm | the simulated swing over the measured tail current: 5022 ohm: +1.02 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most: C_gd,p (+5.33 ps).
  - Of the terms that put the model's delay below the simulation's (where its error lies), the greatest: the wiring on outp/outn (-4.58 ps).
  - The measured terms together: +2.02 ps; the model's delay minus the simulation's: -15.68 ps.
  - With every term measured (R_D 5022 ohm, 13.033 fF): 45.16 ps, error -28.2 % against the simulation: past 20 % still, so what is left lies outside these terms (the form itself: one pole, 0.69; or a capacitance no term holds).

## The sizing model's proposals (immuneclock library specification, section 5)

Made by `python3 -m immuneclock sizing --write` at commit 7c7620e696ff, 2026-12-17, corners typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, sf_1p20V_25C, fs_1p20V_25C; recorded in spec/proposals.yaml. Model: "Modelling of source-coupled logic gates" on PSP operating points (immuneclock/model.py, oppoint.py), the delay in the project's chain form; simulated: the schematic four-stage chain of each proposal (immuneclock/simulate.py's chain and the measured table's toggle-rate search), its gain and noise margin from the nm gate's DC sweep. The signoff run above reproduces them at typ_1p20V_25C, slow_1p08V_125C (gate proposal).

### X1 (tail 100 uA at typ, target swing 0.35 V)

- pair 2.5/0.13 um, 2 fingers; loads 0.75/0.13 um, 1 finger; tail 7.58/0.5 um, 4 fingers
- bias: replica 1.16/0.2 um, 1 finger; diode 10/0.5 um, 5 fingers
- swing held at every corner (operating points of a settled half stage): yes; worst deviation from typ 12.2 % at slow_1p08V_125C

| corner | swing (V, model dV; simulated least): model / simulated / error | gain at the threshold: model / simulated / error | noise margin (V, exact form): model / simulated / error | delay (ps, chain form; simulated mean): model / simulated / error | greatest toggle rate (GHz): model / simulated / error | Qcrit estimate (fC) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.347 / 0.3399 / +2 % | 1.715 / 1.408 / +22 % | 0.1277 / 0.05252 / +143 % | 23.33 / 20.9 / +12 % | 8.135 / 5.617 / +45 % | 8.38 |
| slow_1p08V_125C | 0.3045 / 0.2888 / +5 % | 1.599 / 1.276 / +25 % | 0.1033 / 0.0321 / +222 % | 33.05 / 30.6 / +8 % | 4.5 / 2.945 / +53 % | 5.68 |
| fast_1p32V_m40C | 0.3828 / 0.3695 / +4 % | 1.681 / 1.426 / +18 % | 0.1376 / 0.06021 / +129 % | 15.86 / 14.61 / +9 % | 13.93 / 8.875 / +57 % | 12.4 |
| sf_1p20V_25C | 0.3121 / 0.2964 / +5 % | 1.532 / 1.301 / +18 % | 0.1007 / 0.03278 / +207 % | 19.51 / 18.74 / +4 % | 8.026 / 5.125 / +57 % | 8.23 |
| fs_1p20V_25C | 0.3836 / 0.3774 / +2 % | 1.926 / 1.52 / +27 % | 0.1596 / 0.07707 / +107 % | 27.56 / 22.87 / +21 % | 8.043 / 5.898 / +36 % | 8.67 |
Schematic chain: the least stage swing moves -15.0 % from typ at slow_1p08V_125C (section 11 allows +-15 %; window 0.25..0.45 V kept at every corner): the self-biased replica does NOT hold the swing for this sizing; the next issue should draw a bias that sets the loads' gate from a replica loop.

Confirmed by the schematic DC sweep (the model's candidates in its order; the first whose gain at typ_1p20V_25C reaches 1.4 is chosen): pair 1.5 um with loads 0.75/0.13 um: model 1.455, swept 1.224 at typ_1p20V_25C; pair 1.5 um with loads 0.89/0.15 um: model 1.456, swept 1.220 at typ_1p20V_25C; pair 1.75 um with loads 0.75/0.13 um: model 1.540, swept 1.285 at typ_1p20V_25C; pair 2.25 um with loads 0.75/0.13 um: model 1.656, swept 1.367 at typ_1p20V_25C; pair 1.75 um with loads 0.89/0.15 um: model 1.540, swept 1.281 at typ_1p20V_25C; pair 2 um with loads 0.75/0.13 um: model 1.615, swept 1.337 at typ_1p20V_25C; pair 1.5 um with loads 1.06/0.18 um: model 1.467, swept 1.229 at typ_1p20V_25C; pair 2.5 um with loads 0.75/0.13 um: model 1.716, swept 1.408 at typ_1p20V_25C

Speed against critical charge along the chosen loads (model at typ, 100 uA; critical charge is the project's first-order estimate C_node*dV + I_tail*t_strike, not a simulation):

| pair W (um) | toggle rate (GHz) | least model gain over the corners | critical charge (fC) |
|---|---|---|---|
| 1 | 13.79 | 1.104 | 7.00 |
| 1.25 | 11.94 | 1.216 | 7.30 |
| 1.5 | 10.51 | 1.311 | 7.62 |
| 1.75 | 9.37 | 1.395 | 7.94 |
| 2 | 8.45 | 1.469 | 8.26 |
| 2.25 | 8.84 | 1.507 | 8.11 |
| 2.5 (chosen) | 8.14 | 1.567 | 8.38 |
| 2.75 | 7.53 | 1.623 | 8.65 |
| 3 | 7.01 | 1.675 | 8.92 |
| 3.25 | 6.56 | 1.723 | 9.20 |
| 3.5 | 6.15 | 1.769 | 9.47 |
| 3.75 | 5.79 | 1.812 | 9.75 |
| 4 | 5.47 | 1.852 | 10.03 |
| 4.25 | 5.36 | 1.872 | 10.13 |
| 4.5 | 5.10 | 1.908 | 10.40 |
| 4.75 | 4.86 | 1.943 | 10.67 |
| 5 | 4.64 | 1.976 | 10.94 |
| 5.25 | 4.43 | 2.008 | 11.21 |
| 5.5 | 4.25 | 2.038 | 11.48 |
| 5.75 | 4.07 | 2.068 | 11.75 |
| 6 | 3.92 | 2.096 | 12.03 |

### X4 (tail 400 uA at typ, target swing 0.35 V)

- pair 10/0.13 um, 5 fingers; loads 3.04/0.13 um, 2 fingers; tail 30.23/0.5 um, 16 fingers
- bias: replica 1.16/0.2 um, 1 finger; diode 10/0.5 um, 5 fingers
- swing held at every corner (operating points of a settled half stage): yes; worst deviation from typ 12.1 % at slow_1p08V_125C

| corner | swing (V, model dV; simulated least): model / simulated / error | gain at the threshold: model / simulated / error | noise margin (V, exact form): model / simulated / error | delay (ps, chain form; simulated mean): model / simulated / error | greatest toggle rate (GHz): model / simulated / error | Qcrit estimate (fC) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.3525 / 0.347 / +2 % | 1.76 / 1.441 / +22 % | 0.1334 / 0.05819 / +129 % | 21.98 / 18.87 / +16 % | 8.861 / 6.438 / +38 % | 32.8 |
| slow_1p08V_125C | 0.3097 / 0.2966 / +4 % | 1.641 / 1.302 / +26 % | 0.1084 / 0.03664 / +196 % | 30.97 / 27.41 / +13 % | 4.979 / 3.438 / +45 % | 22.1 |
| fast_1p32V_m40C | 0.3898 / 0.3775 / +3 % | 1.734 / 1.469 / +18 % | 0.1452 / 0.06743 / +115 % | 15.09 / 13.33 / +13 % | 15.03 / 10.12 / +49 % | 49 |
| sf_1p20V_25C | 0.3177 / 0.3056 / +4 % | 1.576 / 1.335 / +18 % | 0.106 / 0.03773 / +181 % | 18.46 / 16.97 / +9 % | 8.791 / 5.992 / +47 % | 32.3 |
| fs_1p20V_25C | 0.3893 / 0.3834 / +2 % | 1.975 / 1.554 / +27 % | 0.1659 / 0.08345 / +99 % | 25.89 / 20.62 / +26 % | 8.745 / 6.695 / +31 % | 33.8 |
Schematic chain: the least stage swing moves -14.5 % from typ at slow_1p08V_125C (section 11 allows +-15 %; window 0.25..0.45 V kept at every corner): the self-biased replica holds the swing for this sizing.

Confirmed by the schematic DC sweep (the model's candidates in its order; the first whose gain at typ_1p20V_25C reaches 1.4 is chosen): pair 6 um with loads 3.04/0.13 um: model 1.488, swept 1.250 at typ_1p20V_25C; pair 7 um with loads 3.04/0.13 um: model 1.563, swept 1.305 at typ_1p20V_25C; pair 6 um with loads 3.64/0.15 um: model 1.483, swept 1.242 at typ_1p20V_25C; pair 8 um with loads 3.04/0.13 um: model 1.639, swept 1.358 at typ_1p20V_25C; pair 7 um with loads 3.64/0.15 um: model 1.558, swept 1.295 at typ_1p20V_25C; pair 9 um with loads 3.04/0.13 um: model 1.698, swept 1.399 at typ_1p20V_25C; pair 8 um with loads 3.64/0.15 um: model 1.634, swept 1.349 at typ_1p20V_25C; pair 6 um with loads 4.32/0.18 um: model 1.471, swept 1.234 at typ_1p20V_25C; pair 10 um with loads 3.04/0.13 um: model 1.760, swept 1.441 at typ_1p20V_25C

Speed against critical charge along the chosen loads (model at typ, 400 uA; critical charge is the project's first-order estimate C_node*dV + I_tail*t_strike, not a simulation):

| pair W (um) | toggle rate (GHz) | least model gain over the corners | critical charge (fC) |
|---|---|---|---|
| 4 | 15.68 | 1.134 | 27.19 |
| 5 | 13.99 | 1.233 | 28.06 |
| 6 | 12.42 | 1.329 | 29.08 |
| 7 | 11.49 | 1.401 | 29.81 |
| 8 | 10.44 | 1.476 | 30.80 |
| 9 | 9.61 | 1.533 | 31.74 |
| 10 (chosen) | 8.86 | 1.595 | 32.74 |
| 11 | 8.35 | 1.643 | 33.51 |
| 12 | 7.78 | 1.695 | 34.50 |
| 13 | 7.29 | 1.737 | 35.47 |
| 14 | 6.85 | 1.782 | 36.46 |
| 15 | 6.53 | 1.819 | 37.27 |
| 16 | 6.18 | 1.860 | 38.25 |
| 17 | 5.86 | 1.892 | 39.25 |
| 18 | 5.57 | 1.929 | 40.25 |
| 19 | 5.35 | 1.959 | 41.07 |
| 20 | 5.11 | 1.992 | 42.07 |
| 21 | 4.88 | 2.020 | 43.09 |
| 22 | 4.68 | 2.050 | 44.09 |
| 23 | 4.52 | 2.076 | 44.94 |
| 24 | 4.35 | 2.104 | 45.94 |

Critical charge (section 11: every node of the chain at least the sg13g2_buf_4 chain's least node): issue 6 of this project quotes 39.3 fC at typ_1p20V_25C, 27.7 fC at slow_1p08V_125C for the extracted sg13g2_buf_4 chain's least node, measured outside this flow and not re-run here (section 7's critical-charge bench is not built). Against those, the estimates above:
- X1: 8.38 fC at typ_1p20V_25C (0.21x); 5.68 fC at slow_1p08V_125C (0.21x)
- X4: 32.75 fC at typ_1p20V_25C (0.83x); 22.06 fC at slow_1p08V_125C (0.80x)
