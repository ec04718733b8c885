# immuneclock report: imc_bias and imc_sclbuf_x1

Made by `python3 -m immuneclock signoff` then `python3 -m immuneclock report` at commit e8c1ff95d71d, corners typ_1p20V_25C, slow_1p08V_125C (immuneclock library specification, section 2), on Magic's parasitic-capacitance extraction in the style paired with each corner (typ_1p20V_25C: ngspice(), slow_1p08V_125C: ngspice(hrhc)). Each figure below is the verdict figure of that run (build/signoff/verdicts.json).

## Design

- imc_bias, NMOS mirror reference for the tails, self-biased by a load replica with a supply shunt: MR load replica sg13_lv_pmos 0.89 um / 0.35 um in 2 fingers (d vbn, g VSS, s VDD); MS supply shunt sg13_lv_nmos 0.3 um / 1.2 um in 1 finger (d vbn, g VDD, s VSS); MD mirror diode sg13_lv_nmos 3.6 um / 0.5 um in 2 fingers (d vbn, g vbn, s VSS). LEF SIZE 4.32 x 11.34 um = 48.99 um2.
- imc_sclbuf_x1, SCL buffer, drive 1: M1 pair sg13_lv_nmos 2.5 um / 0.13 um in 2 fingers (d outn, g inp, s tail); M2 pair sg13_lv_nmos 2.5 um / 0.13 um in 2 fingers (d outp, g inn, s tail); M3 load sg13_lv_pmos 0.75 um / 0.13 um in 1 finger (d outn, g VSS, s VDD); M4 load sg13_lv_pmos 0.75 um / 0.13 um in 1 finger (d outp, g VSS, s VDD); MT tail sg13_lv_nmos 7.58 um / 0.5 um in 2 fingers (d tail, g vbn, s VSS). LEF SIZE 4.32 x 11.34 um = 48.99 um2.

Template: 27 tracks of 0.42 um = 11.34 um, 3 of the kit's 3.78 um rows (measured from sg13g2_fill_1); what sets the height: three kit rows (an odd number): the tail in a ptap ring clear of the kit's NWell in kit rows 0 and 1, the pair in a ptap ring between the kit's pSD bands of rows 1 and 2, the loads in an ntap ring under VDD in the NWell of row 2; one kit row holds no two rings stacked.

## Verdicts (62, every verdict of the run)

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
| toggle_schematic | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| toggle_schematic | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
| netcap | imc_sclbuf_x1 | typ_1p20V_25C | PASS |
| netcap | imc_sclbuf_x1 | slow_1p08V_125C | PASS |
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
| typ_1p20V_25C | 0.339..0.341, [0.25, 0.45] | 99.8, 99.8, 99.8, 99.8 | 23.8/23.8, 31.3/31.3, 31.6/31.6, 32.5/32.5 |
| slow_1p08V_125C | 0.327..0.331, [0.25, 0.45] | 61.5, 61.4, 61.4, 61.4 | 37.6/37.6, 47.5/47.6, 48.0/48.0, 49.4/49.4 |

Stage 1 is driven by an ideal differential source with 20 ps edges; stages 2-4 are driven by an X1 and are the cell's delay. The swing is |V(outp)-V(outn)| in a settled state, every stage, both states.

## imc_bias, the stated DC test

| corner | vbn (V) | reference current (uA) | mirrored tail current (uA) |
|---|---|---|---|
| typ_1p20V_25C | 0.4754 in [0.43, 0.52] | 70.69 in [60, 82] | 99.83 in [84, 115] |
| slow_1p08V_125C | 0.4487 in [0.41, 0.49] | 40.57 in [34, 47] | 61.46 in [52, 71] |

## Cross-check of the figures above against an independent bench

Each figure of the two tables above is compared on its own with the xcheck bench (immuneclock/xbench.py), which shares no measuring, netlist-writing or stimulus code with the simulation gate: its own deck, its own piecewise-linear inputs, the tail and reference currents read at each cell's own VSS source, the waveforms written to files and their crossings found by this project's reader. Per quantity: the number of figures compared and the greatest difference.

| corner | quantity | figures | greatest difference, at | reported | independent bench | tolerance | verdict |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | stage delay, each stage 1-4, rising and falling (ps) | 8 | 0.034%, delay stage1 fall (ps) | 23.85 | 23.84 | 2.0% | PASS |
| typ_1p20V_25C | tail current, each stage 1-4, both states (uA) | 9 | 0.000%, itail bias_dc (uA) | 99.83 | 99.83 | 0.5% | PASS |
| typ_1p20V_25C | reference current, the chain's in both states and the DC test's (uA) | 3 | 0.000%, iref chain high (uA) | 70.69 | 70.69 | 0.5% | PASS |
| typ_1p20V_25C | swing, each stage's least and greatest, and the DC test's X1 (V) | 9 | 0.000%, swing stage2 least (V) | 0.3391 | 0.3391 | 0.5% | PASS |
| typ_1p20V_25C | vbn of the DC test (V) | 1 | 0.000%, vbn bias_dc (V) | 0.4754 | 0.4754 | 0.5% | PASS |
| slow_1p08V_125C | stage delay, each stage 1-4, rising and falling (ps) | 8 | 0.032%, delay stage1 fall (ps) | 37.61 | 37.6 | 2.0% | PASS |
| slow_1p08V_125C | tail current, each stage 1-4, both states (uA) | 9 | 0.000%, itail stage4 high (uA) | 61.43 | 61.43 | 0.5% | PASS |
| slow_1p08V_125C | reference current, the chain's in both states and the DC test's (uA) | 3 | 0.000%, iref chain high (uA) | 40.57 | 40.57 | 0.5% | PASS |
| slow_1p08V_125C | swing, each stage's least and greatest, and the DC test's X1 (V) | 9 | 0.001%, swing stage4 greatest (V) | 0.3272 | 0.3272 | 0.5% | PASS |
| slow_1p08V_125C | vbn of the DC test (V) | 1 | 0.000%, vbn bias_dc (V) | 0.4487 | 0.4487 | 0.5% | PASS |

## The measured table beside the kit's sg13g2_buf_4 (immuneclock library specification, section 6)

### typ_1p20V_25C (pex)

Netlists (sha256): imc_bias 0262dad3618b, imc_sclbuf_x1 389a8512ca99, sg13g2_buf_4 f6825d58a568. The sg13g2_buf_4 netlist is Magic's extraction of the kit's layout in the corner's style. Checks: 15 of 15 pass. Run: 97 s.

| figure | imc_sclbuf_x1 chain | sg13g2_buf_4 chain | independent check X1 | independent check buf_4 |
|---|---|---|---|---|
| greatest toggle rate (GHz), each stage loaded by the next cell only | 3.859 (next 3.883 fails) | 3.742 (next 3.766 fails) | check bench holds at 3.666 GHz (yes, 11.5 mV) and not at 4.077 GHz (yes, -12.4 mV), tol 0.050 PASS | check bench holds at 3.555 GHz (yes, 145.8 mV) and not at 3.954 GHz (yes, -424.8 mV), tol 0.050 PASS |
| peak supply current (uA) at 1 GHz, 5 fF per output | 480.3 | 433.2 | 480.3 (check bench: greatest sample; ratio 1.000, tol 0.050) PASS | 433.2 (check bench: greatest sample; ratio 1.000, tol 0.050) PASS |
| average supply current (uA) | 468.8 | 189.6 | 468.8 (check bench: charge per cycle times the clock; ratio 1.000, tol 0.050) PASS | 189.4 (check bench: charge per cycle times the clock; ratio 1.001, tol 0.050) PASS |
| peak / average | 1.025 | 2.284 | 1.025 (check bench: greatest sample over charge per cycle; ratio 1.000, tol 0.050) PASS | 2.287 (check bench: greatest sample over charge per cycle; ratio 0.999, tol 0.050) PASS |
| least supply current (uA) | 463.0 | -139.6 | 463.0 (check bench: least sample; ratio 1.000, tol 0.050) PASS | -139.6 (check bench: least sample; ratio 1.000, tol 0.050) PASS |
| peak abs di/dt (mA/ns) | 1.703 | 34.427 | 1.703 (check bench: 5 ps differences in numpy; ratio 1.000, tol 0.050) PASS | 34.427 (check bench: 5 ps differences in numpy; ratio 1.000, tol 0.050) PASS |
| delay per stage (ps), mean of stages 1-4, rise and fall, at 1 GHz, 5 fF | 43.1 | 84.5 | 43.1 (check bench: numpy crossings, each stage after the previous; ratio 1.000, tol 0.050) PASS | 84.5 (check bench: numpy crossings, each stage after the previous; ratio 1.000, tol 0.050) PASS |
| power crossover (GHz): lowest clock where X1 draws no more average current than buf_4, 5 fF | 2.519: 2.519 GHz (X1 468.8 uA flat; buf_4 473.3 uA there, 467.8 uA at 2.488 GHz) | (buf_4 runs: 1.000 GHz 189.6, 2.457 GHz 462.5, 2.488 GHz 467.8, 2.519 GHz 473.3, 2.550 GHz 478.7, 2.613 GHz 489.2, 2.738 GHz 510.2, 2.988 GHz 548.0) | check bench: X1 467.0 uA at 2.519 GHz; buf_4 494.7 uA at 2.645 GHz (must be at least), 445.9 uA at 2.363 GHz (must be less), tol 0.050 PASS | |
| area (um^2), LEF SIZE | 48.99 (4.32 x 11.34); imc_bias 48.99 | 14.52 (3.84 x 3.78, the kit's LEF) | read, not simulated | read, not simulated |

| section 11 | X1 / buf_4 |
|---|---|
| ratio: greatest toggle rate | 1.031 |
| ratio: peak abs di/dt | 0.0495 |
| ratio: area (LEF SIZE) | 3.38 |
| ratio: imc_bias area / buf_4 area | 3.38 |
| power crossover (GHz), not a ratio | 2.519 |

### slow_1p08V_125C (pex)

Netlists (sha256): imc_bias 42a0487fcca9, imc_sclbuf_x1 d5e6964bea76, sg13g2_buf_4 f7a4478ce2b8. The sg13g2_buf_4 netlist is Magic's extraction of the kit's layout in the corner's style. Checks: 15 of 15 pass. Run: 110 s.

| figure | imc_sclbuf_x1 chain | sg13g2_buf_4 chain | independent check X1 | independent check buf_4 |
|---|---|---|---|---|
| greatest toggle rate (GHz), each stage loaded by the next cell only | 2.312 (next 2.336 fails) | 2.219 (next 2.242 fails) | check bench holds at 2.197 GHz (yes, 11.8 mV) and not at 2.453 GHz (yes, -10.3 mV), tol 0.050 PASS | check bench holds at 2.108 GHz (yes, 133.2 mV) and not at 2.354 GHz (yes, -456.2 mV), tol 0.050 PASS |
| peak supply current (uA) at 1 GHz, 5 fF per output | 292.2 | 391.3 | 292.2 (check bench: greatest sample; ratio 1.000, tol 0.050) PASS | 391.3 (check bench: greatest sample; ratio 1.000, tol 0.050) PASS |
| average supply current (uA) | 285.5 | 168.4 | 285.5 (check bench: charge per cycle times the clock; ratio 1.000, tol 0.050) PASS | 168.3 (check bench: charge per cycle times the clock; ratio 1.000, tol 0.050) PASS |
| peak / average | 1.023 | 2.324 | 1.023 (check bench: greatest sample over charge per cycle; ratio 1.000, tol 0.050) PASS | 2.325 (check bench: greatest sample over charge per cycle; ratio 1.000, tol 0.050) PASS |
| least supply current (uA) | 278.9 | 0.6 | 278.9 (check bench: least sample; ratio 1.000, tol 0.050) PASS | 0.6 (check bench: least sample; ratio 1.000, tol 0.050) PASS |
| peak abs di/dt (mA/ns) | 1.020 | 27.219 | 1.020 (check bench: 5 ps differences in numpy; ratio 1.000, tol 0.050) PASS | 27.219 (check bench: 5 ps differences in numpy; ratio 1.000, tol 0.050) PASS |
| delay per stage (ps), mean of stages 1-4, rise and fall, at 1 GHz, 5 fF | 65.4 | 135.1 | 65.4 (check bench: numpy crossings, each stage after the previous; ratio 1.000, tol 0.050) PASS | 135.1 (check bench: numpy crossings, each stage after the previous; ratio 1.000, tol 0.050) PASS |
| power crossover (GHz): lowest clock where X1 draws no more average current than buf_4, 5 fF | 1.742: 1.742 GHz (X1 285.5 uA flat; buf_4 286.2 uA there, 284.2 uA at 1.727 GHz) | (buf_4 runs: 1.000 GHz 168.4, 1.680 GHz 277.8, 1.711 GHz 282.1, 1.727 GHz 284.2, 1.742 GHz 286.2, 1.774 GHz 290.3, 1.836 GHz 297.6, 1.961 GHz 309.5, 2.211 GHz n/a not held) | check bench: X1 284.8 uA at 1.742 GHz; buf_4 296.9 uA at 1.829 GHz (must be at least), 272.1 uA at 1.640 GHz (must be less), tol 0.050 PASS | |
| area (um^2), LEF SIZE | 48.99 (4.32 x 11.34); imc_bias 48.99 | 14.52 (3.84 x 3.78, the kit's LEF) | read, not simulated | read, not simulated |

| section 11 | X1 / buf_4 |
|---|---|
| ratio: greatest toggle rate | 1.042 |
| ratio: peak abs di/dt | 0.0375 |
| ratio: area (LEF SIZE) | 3.38 |
| ratio: imc_bias area / buf_4 area | 3.38 |
| power crossover (GHz), not a ratio | 1.742 |

## Speed after extraction (issue 7 of this project: layout for speed)

Made by `python3 -m immuneclock signoff` at commit e8c1ff95d71d, corners typ_1p20V_25C, slow_1p08V_125C: the X1 chain's greatest toggle rate on the cells' schematics (gate toggle_schematic) and on Magic's parasitic-C extraction in the corner's style (gate table), and each net's capacitance (gate netcap, immuneclock/netcap.py). The extracted chain is to keep at least 0.85 of the schematic chain's greatest toggle rate (measured_table.pex_toggle_kept_min; a figure of the unmet list, not a gate).

| corner | greatest toggle rate, schematic (GHz) | extracted (GHz) | kept (extracted / schematic) | at least | met |
|---|---|---|---|---|---|
| typ_1p20V_25C | 5.617 | 3.859 | 0.687 | 0.85 | NO |
| slow_1p08V_125C | 3.531 | 2.312 | 0.655 | 0.85 | NO |

Each net's capacitance: the cell alone, every port and the internal net tail held by an ideal source at its operating point (one imc_bias on vbn, the inputs at the chain's levels, each settled state), the measured net driven with 1 V AC on top: C = Im(I)/(2 pi f) at 100 MHz (flat within 1% from 10 MHz to 1 GHz), the mean of the two settled states. Wiring: the extraction's own capacitor cards on the net; device part: the rest of the difference (extracted junction areas and perimeters, overlaps, the pair's fingers as separate devices). Checked by a transient bench written apart (a small ramp on each net, the others held).

### typ_1p20V_25C

| net | schematic (fF) | pex (fF) | difference (fF) | wiring (fF) | device part (fF) |
|---|---|---|---|---|---|
| inp | 3.249 | 4.416 | +1.166 | 0.670 | +0.496 |
| inn | 3.249 | 4.416 | +1.166 | 0.670 | +0.496 |
| outp | 2.522 | 3.774 | +1.252 | 1.000 | +0.252 |
| outn | 2.522 | 3.774 | +1.252 | 1.000 | +0.252 |
| vbn | 31.636 | 34.541 | +2.905 | 1.393 | +1.512 |
| tail | 10.398 | 13.218 | +2.821 | 1.565 | +1.256 |

The greatest difference: vbn, +2.905 fF; of the switching nets (inp, inn, outp, outn): outp, +1.252 fF. Wiring by the net at the other end (fF): inp: VSS 0.265, inn 0.232, outn 0.104, tail 0.055, VDD 0.007, vbn 0.006, outp 0.002; outp: VSS 0.336, outn 0.222, VDD 0.177, tail 0.158, inn 0.104, inp 0.002. Mirror checks on the extraction: |C(outp) - C(outn)| 0.0000 fF (wiring cards 0.0000 fF), |C(inp) - C(inn)| 0.0000 fF (wiring cards 0.0000 fF), equal within 0.01 fF: yes. Check: 24 of 24 values agree (PASS).

### slow_1p08V_125C

| net | schematic (fF) | pex (fF) | difference (fF) | wiring (fF) | device part (fF) |
|---|---|---|---|---|---|
| inp | 3.059 | 4.284 | +1.224 | 0.728 | +0.496 |
| inn | 3.059 | 4.284 | +1.224 | 0.728 | +0.496 |
| outp | 2.529 | 3.894 | +1.365 | 1.115 | +0.251 |
| outn | 2.529 | 3.894 | +1.365 | 1.115 | +0.251 |
| vbn | 29.253 | 32.259 | +3.007 | 1.495 | +1.512 |
| tail | 10.614 | 13.622 | +3.007 | 1.748 | +1.259 |

The greatest difference: tail, +3.007 fF; of the switching nets (inp, inn, outp, outn): outp, +1.365 fF. Wiring by the net at the other end (fF): inp: VSS 0.278, inn 0.254, outn 0.117, tail 0.062, VDD 0.007, vbn 0.006, outp 0.003; outp: VSS 0.373, outn 0.246, VDD 0.199, tail 0.177, inn 0.117, inp 0.003. Mirror checks on the extraction: |C(outp) - C(outn)| 0.0000 fF (wiring cards 0.0000 fF), |C(inp) - C(inn)| 0.0000 fF (wiring cards 0.0000 fF), equal within 0.01 fF: yes. Check: 24 of 24 values agree (PASS).

## Section 11 figures (as the unmet list judges them)

| row | figure | judged | measured |
|---|---|---|---|
| s11.toggle_ratio.imc_sclbuf_x1.typ_1p20V_25C | imc_sclbuf_x1 at typ_1p20V_25C: greatest toggle rate of its chain at least the stated multiple of the sg13g2_buf_4 chain's (X1 1.0, X2 1.1, X4 and larger 1.25) | met | measured 1.031 times the sg13g2_buf_4 chain's, figure at least 1 |
| s11.toggle_ratio.imc_sclbuf_x1.slow_1p08V_125C | imc_sclbuf_x1 at slow_1p08V_125C: greatest toggle rate of its chain at least the stated multiple of the sg13g2_buf_4 chain's (X1 1.0, X2 1.1, X4 and larger 1.25) | met | measured 1.042 times the sg13g2_buf_4 chain's, figure at least 1 |
| s11.didt_ratio.imc_sclbuf_x1.typ_1p20V_25C | imc_sclbuf_x1 at typ_1p20V_25C: peak \|di/dt\| of the supply at most 1/25 of the sg13g2_buf_4 chain's at equal load | unmet | measured 0.0495 of the sg13g2_buf_4 chain's peak \|di/dt\| (1/20.2), figure at most 0.04 (1/25) |
| s11.didt_ratio.imc_sclbuf_x1.slow_1p08V_125C | imc_sclbuf_x1 at slow_1p08V_125C: peak \|di/dt\| of the supply at most 1/25 of the sg13g2_buf_4 chain's at equal load | met | measured 0.0375 of the sg13g2_buf_4 chain's peak \|di/dt\| (1/26.7), figure at most 0.04 (1/25) |
| s11.power_crossover.imc_sclbuf_x1 | imc_sclbuf_x1: power crossover at most 2 GHz at typ_1p20V_25C | unmet | at typ_1p20V_25C: measured 2.519 GHz, figure at most 2 GHz |
| s11.area.imc_bias | imc_bias: area (LEF SIZE) at most 4 times the named kit cells' (X1 and the bias cell: sg13g2_buf_4) | met | measured 3.38 times (48.99 um2 vs sg13g2_buf_4 14.52 um2, LEF SIZE), figure at most 4 times |
| s11.area.imc_sclbuf_x1 | imc_sclbuf_x1: area (LEF SIZE) at most 4 times the named kit cells' (X1 and the bias cell: sg13g2_buf_4) | met | measured 3.38 times (48.99 um2 vs sg13g2_buf_4 14.52 um2, LEF SIZE), figure at most 4 times |
| s11.critical_charge.imc_sclbuf_x1.typ_1p20V_25C | imc_sclbuf_x1 at typ_1p20V_25C: critical charge of every internal and output node of its four-stage chain at least the least node of the sg13g2_buf_4 chain | not built | no critical-charge bench yet (section 7's upset simulation) |
| s11.critical_charge.imc_sclbuf_x1.slow_1p08V_125C | imc_sclbuf_x1 at slow_1p08V_125C: critical charge of every internal and output node of its four-stage chain at least the least node of the sg13g2_buf_4 chain | not built | no critical-charge bench yet (section 7's upset simulation) |
| s11.swing.imc_sclbuf_x1.typ_1p20V_25C | imc_sclbuf_x1 at typ_1p20V_25C: every stage's swing within +-15 % of its value at typ_1p20V_25C | met | measured worst stage1 least +0.0% from its value at typ_1p20V_25C, figure within ±15% |
| s11.swing.imc_sclbuf_x1.slow_1p08V_125C | imc_sclbuf_x1 at slow_1p08V_125C: every stage's swing within +-15 % of its value at typ_1p20V_25C | met | measured worst stage4 least -3.4% from its value at typ_1p20V_25C, figure within ±15% |
| s11.swing.imc_sclbuf_x1.fast_1p32V_m40C | imc_sclbuf_x1 at fast_1p32V_m40C: every stage's swing within +-15 % of its value at typ_1p20V_25C | met | measured worst stage4 least +6.0% from its value at typ_1p20V_25C, figure within ±15% |
| s11.swing.imc_sclbuf_x1.sf_1p20V_25C | imc_sclbuf_x1 at sf_1p20V_25C: every stage's swing within +-15 % of its value at typ_1p20V_25C | met | measured worst stage4 least -4.9% from its value at typ_1p20V_25C, figure within ±15% |
| s11.swing.imc_sclbuf_x1.fs_1p20V_25C | imc_sclbuf_x1 at fs_1p20V_25C: every stage's swing within +-15 % of its value at typ_1p20V_25C | met | measured worst stage4 least +4.0% from its value at typ_1p20V_25C, figure within ±15% |

## Model against extraction (immuneclock library specification, section 5)

Made by `python3 -m immuneclock model` at commit e8c1ff95d71d, on the verdicts of the signoff run above (build/signoff/verdicts.json) and its extracted netlists, corners typ_1p20V_25C, slow_1p08V_125C. The other corners, simulated by `python3 -m immuneclock corners`, are printed by the command, not reported here.

Printed, never gated (immuneclock library specification, section 5). Error = (model - simulated) / simulated; the last column marks an error past 20 %, the bound of "Modelling of source-coupled logic gates" (its abstract), and such a row's breakdown below names the term of the model that is off, measured.

- Extracted simulation (the simulation gate's chain on Magic's parasitic-C netlist in the corner's style): swing = the settled |V(outp)-V(outn)| (the paper's dV; its V_SWING = 2 dV), mean of stages 1-4 in both states; tail current = each stage's VDD current, mean of stages 1-4 in both states; delay = stage 1 (driven by the ideal source, 20 ps edges, nearest the paper's step input), mean of rise and fall, for the step-input form, and stages 2-4 (each driven by an X1), mean of rise and fall, for the chain form; least..greatest beside; gain and noise margin = the nm verdict (the magnitude of gain_at_0, and nm_V).
- Model (immuneclock/oppoint.py from PSP operating points): the cell's pair and load sizes from the spec data; I_B = the measured tail current (the model does not model the mirror); held level = the stated swing window's lower limit; strike = sizing.strike's fall time; no wiring. Delay: the paper's step-input form 0.69*R_D*(C_gd,n + C_db,n + C_gd,p + C_db,p + C_input), and the chain form 0.69*R_D*(C_gs + (1 + A_V)*C_gd of the next gate + C_gd,n + C_db,n + C_gd,p + C_db,p).

| cell | corner | figure | model | extracted simulation | least..greatest | error | past 20 % |
|---|---|---|---|---|---|---|---|
| imc_sclbuf_x1 | typ_1p20V_25C | swing dV = R_D*I_B (V) | 0.3458 | 0.3393, mean of stages 1-4, both states | 0.3386..0.3407 | +1.9 % | no |
| imc_sclbuf_x1 | typ_1p20V_25C | gain A_V = g_m*R_D | 1.711 | 1.405, nm verdict, magnitude of gain_at_0 |  | +21.8 % | yes |
| imc_sclbuf_x1 | typ_1p20V_25C | noise margin, exact form (V) | 0.1269 | 0.0519, nm verdict, nm_V |  | +144.4 % | yes |
| imc_sclbuf_x1 | typ_1p20V_25C | noise margin, approximate form (V) | 0.0600 | 0.0519, nm verdict, nm_V |  | +15.5 % | no |
| imc_sclbuf_x1 | typ_1p20V_25C | delay, the paper's step-input form (ps) | 14.29 | 23.85, stage 1 (ideal source, 20 ps edges), mean of rise and fall | 23.84..23.85 | -40.1 % | yes |
| imc_sclbuf_x1 | typ_1p20V_25C | delay, the chain form (ps) | 23.29 | 31.80, stages 2-4 (X1-driven), mean of rise and fall | 31.35..32.48 | -26.8 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | swing dV = R_D*I_B (V) | 0.3366 | 0.3284, mean of stages 1-4, both states | 0.3272..0.3312 | +2.5 % | no |
| imc_sclbuf_x1 | slow_1p08V_125C | gain A_V = g_m*R_D | 1.737 | 1.351, nm verdict, magnitude of gain_at_0 |  | +28.5 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | noise margin, exact form (V) | 0.1256 | 0.0475, nm verdict, nm_V |  | +164.2 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | noise margin, approximate form (V) | 0.0626 | 0.0475, nm verdict, nm_V |  | +31.6 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | delay, the paper's step-input form (ps) | 22.08 | 37.60, stage 1 (ideal source, 20 ps edges), mean of rise and fall | 37.59..37.61 | -41.3 % | yes |
| imc_sclbuf_x1 | slow_1p08V_125C | delay, the chain form (ps) | 35.21 | 48.30, stages 2-4 (X1-driven), mean of rise and fall | 47.55..49.39 | -27.1 % | yes |

imc_sclbuf_x1 at typ_1p20V_25C: I_B = 99.79 uA (the measured tail current, 99.77..99.83), pair 2.5 um / 0.13 um in 2 fingers, load 0.75 um / 0.13 um in 1 finger, held level 0.25 V, strike 50 ps, R_D = 3466 ohm; extracted wiring outp 1.000 fF, outn 1.000 fF, inp 0.670 fF, inn 0.670 fF; simulated figures from build/signoff/verdicts.json, netlist build/extract/imc_sclbuf_x1/imc_sclbuf_x1.pex.spice.
- gain: +21.8 %, past 20 %. g_m*R_D = 0.4937 mS * 3466 ohm; the operating point's small-signal g_m/(g_ds,p + g_ds,n) = 0.4937 mS / (312.9 + 29.9) uS = 1.440 (+2.5 % against the measured gain). R_D over 1/(g_ds,p + g_ds,n) = 1.188; the small-signal gain over the measured = 1.025. The off term: R_D as V_SD/I_D (the large-signal resistance).
- noise margin, exact form: +144.4 %, past 20 %. Recomputed with the measured dV 0.3393 V and gain 1.405: 0.0986 V (+89.9 %); with the measured dV alone: 0.1245 V (+139.7 %); with the measured gain alone: 0.1005 V (+93.6 %). So the form is off (the measured inputs do not close the error).
- delay, the paper's step-input form: -40.1 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_input = 2/3*W*L*C_OX (section 2.5): 1.857 fF | the pair's PSP C_gs + C_gsol at the threshold: 2.155 fF: -0.71 ps
  - the next gate's C_gd: left out of the paper's form: 0.000 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: 3.069 fF: -7.34 ps
  - C_gd,n = the pair's overlap C_gdol: 1.268 fF | the pair's PSP C_gd + C_gdol at the threshold: 1.276 fF: -0.02 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.148 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.137 fF): 0.562 fF: +3.79 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.428 fF | PSP C_jd of the pair at the threshold: 0.425 fF: +0.01 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.274 fF | PSP C_jd of the load at the threshold: 0.277 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.000 fF: -2.39 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.670 fF: -1.60 ps
  - R_D = V_SD/I_D of one load carrying I_B: 3466 ohm | the simulated swing over the measured tail current: 3400 ohm: +0.43 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most: the next gate's C_gd (Miller-weighted) (-7.34 ps).
  - The measured terms together: -7.84 ps; the model's delay minus the simulation's: -9.56 ps.
  - With every term measured (R_D 3400 ohm, 9.435 fF): 22.13 ps, error -7.2 % against the simulation: the terms account for the error.
- delay, the chain form: -26.8 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_gs,next = the pair's PSP C_gs + C_gsol: 2.155 fF | the same: 2.155 fF: +0.00 ps
  - (1 + g_m*R_D)*(C_gd + C_gdol) of the next gate's pair: 3.459 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: 3.069 fF: +0.93 ps
  - C_gd,n = the pair's PSP C_gd + C_gdol: 1.276 fF | the same: 1.276 fF: +0.00 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.148 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.137 fF): 0.562 fF: +3.79 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.428 fF | PSP C_jd of the pair at the threshold: 0.425 fF: +0.01 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.274 fF | PSP C_jd of the load at the threshold: 0.277 fF: -0.01 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.000 fF: -2.39 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.670 fF: -1.60 ps
  - R_D = V_SD/I_D of one load carrying I_B: 3466 ohm | the simulated swing over the measured tail current: 3400 ohm: +0.43 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most: C_gd,p (+3.79 ps).
  - Of the terms that put the model's delay below the simulation's (where its error lies), the greatest: the wiring on outp/outn (-2.39 ps).
  - The measured terms together: +1.16 ps; the model's delay minus the simulation's: -8.51 ps.
  - With every term measured (R_D 3400 ohm, 9.435 fF): 22.13 ps, error -30.4 % against the simulation: past 20 % still, so what is left lies outside these terms (the form itself: one pole, 0.69; or a capacitance no term holds).

imc_sclbuf_x1 at slow_1p08V_125C: I_B = 61.44 uA (the measured tail current, 61.43..61.46), pair 2.5 um / 0.13 um in 2 fingers, load 0.75 um / 0.13 um in 1 finger, held level 0.25 V, strike 50 ps, R_D = 5478 ohm; extracted wiring outp 1.115 fF, outn 1.115 fF, inp 0.728 fF, inn 0.728 fF; simulated figures from build/signoff/verdicts.json, netlist build/extract/imc_sclbuf_x1/imc_sclbuf_x1.pex.hrhc.spice.
- gain: +28.5 %, past 20 %. g_m*R_D = 0.3171 mS * 5478 ohm; the operating point's small-signal g_m/(g_ds,p + g_ds,n) = 0.3171 mS / (203.9 + 23.8) uS = 1.392 (+3.0 % against the measured gain). R_D over 1/(g_ds,p + g_ds,n) = 1.248; the small-signal gain over the measured = 1.030. The off term: R_D as V_SD/I_D (the large-signal resistance).
- noise margin, exact form: +164.2 %, past 20 %. Recomputed with the measured dV 0.3284 V and gain 1.351: 0.0911 V (+91.7 %); with the measured dV alone: 0.1225 V (+157.8 %); with the measured gain alone: 0.0934 V (+96.5 %). So the form is off (the measured inputs do not close the error).
- noise margin, approximate form: +31.6 %, past 20 %. Recomputed with the measured dV 0.3284 V and gain 1.351: -0.0153 V (-132.2 %); with the measured dV alone: 0.0610 V (+28.4 %); with the measured gain alone: -0.0157 V (-133.0 %). So the form is off (the measured inputs do not close the error).
- delay, the paper's step-input form: -41.3 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_input = 2/3*W*L*C_OX (section 2.5): 1.786 fF | the pair's PSP C_gs + C_gsol at the threshold: 1.912 fF: -0.48 ps
  - the next gate's C_gd: left out of the paper's form: 0.000 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: 2.872 fF: -10.86 ps
  - C_gd,n = the pair's overlap C_gdol: 1.216 fF | the pair's PSP C_gd + C_gdol at the threshold: 1.221 fF: -0.02 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.039 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.128 fF): 0.532 fF: +5.69 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.485 fF | PSP C_jd of the pair at the threshold: 0.481 fF: +0.02 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.316 fF | PSP C_jd of the load at the threshold: 0.320 fF: -0.02 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.115 fF: -4.21 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.728 fF: -2.75 ps
  - R_D = V_SD/I_D of one load carrying I_B: 5478 ohm | the simulated swing over the measured tail current: 5345 ohm: +0.84 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most: the next gate's C_gd (Miller-weighted) (-10.86 ps).
  - The measured terms together: -11.78 ps; the model's delay minus the simulation's: -15.52 ps.
  - With every term measured (R_D 5345 ohm, 9.181 fF): 33.86 ps, error -9.9 % against the simulation: the terms account for the error.
- delay, the chain form: -27.1 %, past 20 %. Each term, the model's | measured, and its effect on the delay 0.69*R_D*(model - measured):
  - C_gs,next = the pair's PSP C_gs + C_gsol: 1.912 fF | the same: 1.912 fF: +0.00 ps
  - (1 + g_m*R_D)*(C_gd + C_gdol) of the next gate's pair: 3.343 fF | (1 + A measured)*(C_gd + C_gdol) of the next gate's pair, PSP at the threshold: 2.872 fF: +1.78 ps
  - C_gd,n = the pair's PSP C_gd + C_gdol: 1.221 fF | the same: 1.221 fF: +0.00 ps
  - C_gd,p = C_gdol + 3/4*A_bulk*W*L*C_OX (section 2.3): 2.039 fF | the load's PSP C_gd + C_gdol at the threshold (its PSP C_dd, the drain charge's own capacitance the paper's section 2.3 derives C_gd,p,int from, is 0.128 fF): 0.532 fF: +5.69 ps
  - C_db,n = K_j*C_j0 (section 2.3): 0.485 fF | PSP C_jd of the pair at the threshold: 0.481 fF: +0.02 ps
  - C_db,p = K_j*C_j0 (section 2.3): 0.316 fF | PSP C_jd of the load at the threshold: 0.320 fF: -0.02 ps
  - wiring on outp/outn: none in the model: 0.000 fF | the extraction's capacitors on each output, coupling included (counted as to ground), mean of the two: 1.115 fF: -4.21 ps
  - wiring on the next gate's inp/inn: none in the model: 0.000 fF | the extraction's capacitors on each input of the next cell, coupling included (counted as to ground), mean of the two: 0.728 fF: -2.75 ps
  - R_D = V_SD/I_D of one load carrying I_B: 5478 ohm | the simulated swing over the measured tail current: 5345 ohm: +0.84 ps (0.69*(model - measured) times the capacitance with each term measured, the model's where not)
  - The term that moves the delay most: C_gd,p (+5.69 ps).
  - Of the terms that put the model's delay below the simulation's (where its error lies), the greatest: the wiring on outp/outn (-4.21 ps).
  - The measured terms together: +1.35 ps; the model's delay minus the simulation's: -13.09 ps.
  - With every term measured (R_D 5345 ohm, 9.181 fF): 33.86 ps, error -29.9 % against the simulation: past 20 % still, so what is left lies outside these terms (the form itself: one pole, 0.69; or a capacitance no term holds).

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
