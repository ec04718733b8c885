# Bias study: a bias that holds X1's and X4's swing at all five corners

The immuneclock library specification, section 11, asks every stage of a
cell's four-stage chain to keep its swing within ±15 % of its
typ_1p20V_25C value at every corner of section 2, and inside the stated
window of 0.25–0.45 V per side. The sizing model's proposal (spec/proposals.yaml)
misses this by a hair on its own bias, a PMOS load replica (1.16/0.2 µm, gate at
VSS) feeding the mirror diode (10/0.5 µm, 5 fingers). On its schematic
X1 chain the worst stage is −15.0 % at slow_1p08V_125C; on the X4 chain it is
−14.5 %. This study looks for the simplest bias that holds X1 within ±12 %
(a margin under ±15 %) at all five corners, keeps the chain's gain at least 1.4
at typ, and also holds X4 within ±15 % from the same vbn.

Result: three devices, one more than today. The replica and the diode stay.
The added device is an NMOS from vbn to VSS with its gate at VDD. With the X1
and X4 tails left as proposed, the worst stage is **+3.96 % (X1, slow_1p08V_125C,
stage 4)** and +4.08 % (X4, same place). The bias uses 4.42 µm² of device Activ
and draws 66 µA at typ.

Everything below is at schematic level (the kit's PSP models, no layout or
extraction). `python3 tools/bias_study.py --survey` reproduces every figure
from scratch: 65 ngspice runs, one thread each, about 95 s on 2 cores. It writes
`build/biasstudy/run/result.json` and prints the tables of this note.

## Method

- **Tables.** Each corner gets one DC sweep of an ideal vbn from 0.35 to 0.70 V
  in 1 mV steps. The sweep drives a four-stage X1 chain and a four-stage X4
  chain, each stage loaded by the next and a fifth stage loading the fourth.
  The first stage is driven by an ideal differential source of 0.35 V (the
  middle of the stated window) at the common mode VDD − 0.175 V. The sizes are
  the proposal's: X1 pair 2.5/0.13 nf 2, loads 0.75/0.13 nf 1, tail 7.58/0.5
  nf 4; X4 pair 10/0.13 nf 5, loads 3.04/0.13 nf 2, tail 30.23/0.5 nf 16. The
  sweep records each stage's swing |V(outp) − V(outn)| and the tail current
  against vbn. A tail's gate draws no DC current, so a bias's effect on the
  chains is its vbn at each corner. A bias candidate is therefore simulated
  alone, many to one operating-point deck, and judged by looking its vbn up in
  the tables.
- **What the tables show.** The swing is steep in the tail current: a ±12 %
  band on the swing is only about ±6 % on the current. To hold stage 4 at its
  typ swing of 0.340 V, the X1 tail must carry:

  | corner | tail for 0.340 V (µA) | band for ±12 % (µA) | proposed bias gives (µA) | chosen bias gives (µA) |
  |---|---|---|---|---|
  | typ_1p20V_25C | 100.0 | 93.7–106.1 | 100.0 | 100.2 |
  | slow_1p08V_125C | 62.5 | 59.0–65.8 | 58.1 | 63.8 |
  | fast_1p32V_m40C | 161.8 | 152.0–171.6 | 170.4 | 164.3 |
  | sf_1p20V_25C | 112.6 | 105.6–119.5 | 105.2 | 110.6 |
  | fs_1p20V_25C | 90.9 | 85.1–96.4 | 96.4 | 92.7 |

  The replica alone gives too little current at slow (VDD − vbn falls with
  VDD). It also splits sf from fs the wrong way: a slow NMOS raises the diode's
  Vgs, which leaves the replica less drop and less current, yet sf (slow N,
  fast P) needs more current because its loads are stronger.
- **Variants** (step 2 of the script) are each judged on their own fixed grid
  with the tail width left free (scaled for 100 µA at typ), so each figure is the
  best that variant reaches.
- **The chosen topology** (step 3) has a fixed grid with the tails as proposed:
  diode 2.5 or 3.0/0.5 µm in 1 or 3 fingers; replica L 0.30, 0.35 or 0.40 µm; shunt
  0.3 µm wide, L 1.0–1.5 µm in 0.1 µm steps; replica W 0.5–1.4 µm in 0.1 µm steps
  (720 biases). For each diode, replica L and shunt, the replica W that puts vbn
  at typ where the X1 tail carries 100 µA (0.4868 V) is found by interpolation
  and rounded to 0.01 µm. The pick is the least worst X1 error over the corners,
  then the smaller Activ.
- **Verification** (step 4) puts the pick's exact sizes in full decks: per
  corner, the bias feeding the X1 chain and the X4 chain at once, with two DC
  states. The checks on top of that are:
  - the gain at 0 differential input (immuneclock/noise.py's DC sweep and
    finder, one bias feeding one X1);
  - start-up;
  - W perturbations;
  - the repo's own chain bench, immuneclock/simulate.chain, which has its own
    deck writer and header. Its netlists are written by
    immuneclock/oppoint.device_line.

## What was tried

From `tools/bias_study.py --survey` (tables, tail width free). The worst
stage's error against typ is shown for the best point of each grid:

| variant (devices) | grid | least worst X1 error | at | X4 there | best point (W/L/nf, µm) |
|---|---|---|---|---|---|
| proposed: replica 1.16/0.2 + diode 10/0.5 nf 5 (2), tails as proposed | 1 | −15.0 % | slow, stage 4 | −14.5 % | |
| replica (gate VSS) into the diode, replica W/L and diode W/L/nf swept (2) | 200 | −13.2 % | sf, stage 4 | +12.4 % | MR 0.9/0.2/1, MD 10/1.0/5; tail 6.74 |
| series "pair replica": replica, NMOS with gate at VDD, diode (3) | 126 | +13.9 % | fast, stage 4 | +14.1 % | MR 0.3/0.2/1, MP 4/0.13/2, MD 10/0.5/5; tail 22.91 |
| replica gate at vbn (a PMOS diode over the NMOS diode) (2) | 63 | +36.2 % | fast, stage 4 | +35.9 % | MR 10/0.5/1, MD 4/0.5/2; tail 5.61 |
| replica, diode-connected NMOS, diode in series (3) | 126 | +38.2 % | fs, stage 4 | +37.2 % | MR 0.46/0.13/1, MP 4/0.13/2, MD 10/0.5/5; tail 19.82 |
| replica and a PMOS diode (gate vbn) in parallel into the diode (3) | 126 | −14.3 % | slow, stage 4 | −14.1 % | MR 1.1/0.2/1, MQ 0.5/0.5/1, MD 10/1.0/5; tail 5.52 |
| **replica into the diode, and an NMOS shunt vbn→VSS with gate at VDD (3)** | 216 | +5.4 % | fs, stage 4 | +5.5 % | MR 1.92/0.3/1, MS 0.3/0.5/1, MD 10/1.0/5; tail 7.29 |

The NMOS shunt is the first variant that works. It works because of its gate
at VDD: the shunt stays in triode, and its conductance grows with VDD and with
a fast NMOS. At slow (low VDD, hot, slow N) it takes less of the replica's
current and leaves more for the diode. At fast it takes more. At sf it takes
less, and at fs more. Each of these is the direction the tail current had to
move (table above). A finer grid of this topology with the tails kept as
proposed gives the chosen design below. The brief's second route, a replica
half-stage in a loop with an OTA, was therefore not tried.

## The chosen bias

| name | model | w (µm) | l (µm) | nf | d | g | s | b | role |
|---|---|---|---|---|---|---|---|---|---|
| MR | sg13_lv_pmos | 0.89 | 0.35 | 1 | vbn | VSS | VDD | VDD | load replica |
| MS | sg13_lv_nmos | 0.30 | 1.20 | 1 | vbn | VDD | VSS | VSS | supply shunt (triode) |
| MD | sg13_lv_nmos | 3.0 | 0.50 | 3 | vbn | vbn | VSS | VSS | mirror diode |

- Only one signal pin, `vbn`, plus VDD and VSS. No second pin is needed.
- The X1 tail stays as proposed: 7.58/0.50 µm, nf 4. The X4 tail also stays
  as proposed: 30.23/0.50 µm, nf 16. Neither tail W changes. The diode keeps the
  tails' L (0.5 µm), so the mirror is matched in length. The diode is about
  3/7.58 of the X1 tail in W/L; the shunt takes part of the replica's current.
- Device Activ, drawn as the templates draw a device (end regions 0.34 µm,
  inner regions 0.38 µm): MR 0.92 + MS 0.56 + MD 2.94 = **4.42 µm²**. The
  proposed bias's is 10.42 µm² (MR 1.02 + MD 9.40). Each device is at most 2.94 µm long in 3
  fingers, which fits a cell about 4.3 µm wide.
- The bias has a single operating point. The replica's current falls
  monotonically as vbn rises, and the shunt's and the diode's currents rise
  with it, so the curves cross once. There is no loop and no start-up circuit.
  The start-up transient below is the measurement.

### Corner table (full decks, the bias feeding both chains)

The X1 swing per stage is in volts. The high and low states are equal to 0.1 mV,
so only the high state is shown. Errors are against the same stage at typ.

| corner | X1 stage 1 | stage 2 | stage 3 | stage 4 | X1 error, stages 1..4 | X1 tail (µA) | X4 error, stages 1..4 | X4 tail (µA) | bias current (µA) | vbn (V) | gain at 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.3430 | 0.3417 | 0.3414 | 0.3413 | 0 / 0 / 0 / 0 % | 100.2 | 0 / 0 / 0 / 0 % | 401.0 | 66.2 | 0.4871 | 1.411 |
| slow_1p08V_125C | 0.3545 | 0.3547 | 0.3548 | 0.3548 | +3.36 / +3.83 / +3.93 / +3.96 % | 63.8 | +3.56 / +3.99 / +4.07 / +4.08 % | 255.4 | 38.5 | 0.4663 | 1.405 |
| fast_1p32V_m40C | 0.3508 | 0.3505 | 0.3505 | 0.3505 | +2.27 / +2.60 / +2.67 / +2.68 % | 164.3 | +2.73 / +3.31 / +3.45 / +3.49 % | 657.3 | 108.7 | 0.4974 | 1.378 |
| sf_1p20V_25C | 0.3326 | 0.3293 | 0.3284 | 0.3282 | −3.03 / −3.62 / −3.80 / −3.86 % | 110.6 | −2.86 / −3.31 / −3.41 / −3.44 % | 442.7 | 69.9 | 0.5271 | 1.366 |
| fs_1p20V_25C | 0.3526 | 0.3527 | 0.3527 | 0.3527 | +2.81 / +3.23 / +3.32 / +3.34 % | 92.7 | +2.71 / +3.02 / +3.08 / +3.08 % | 370.7 | 63.1 | 0.4510 | 1.460 |

- X1's worst stage is **+3.96 %** (slow_1p08V_125C, stage 4), within the ±12 % aim.
- X4's worst is +4.08 % (same place), within ±15 %.
- Every swing lies inside 0.25–0.45 V: 0.328–0.363 V.
- The X4 stage swings are 0.3484 V (typ) to 0.3626 V (slow).
- The gain at 0 differential input at typ is 1.411, which meets the 1.4 aim.
  Only typ is judged. At fast it is 1.378 and at sf 1.366.
- The bias draws 38.5–108.7 µA over the corners: 66.2 µA at typ, against
  134.5 µA for the proposed bias.

### Checks on the choice

- **Repo's chain bench** (immuneclock/simulate.chain, with netlists from
  immuneclock/oppoint.device_line). Every stage's swing at every corner agrees
  with the table above within 4 µV; the limit is 0.5 mV. The reference
  currents agree too: 66.2, 38.5, 108.7, 69.9 and 63.1 µA.
- **Start-up.** VDD ramps 0 → VDD in 1 ns, every node starts at 0 V (uic), and
  1 or 8 X1 sit on vbn with inputs at VDD and VDD − 0.35 V. vbn rises without
  overshoot at every corner; its greatest excursion above the final value is
  below 10⁻⁷ relative. With 1 tail, vbn is within 1 % of its final value by
  1.1–1.6 ns; with 8 tails, by 2.8–5.7 ns (the slowest at slow_1p08V_125C).
  The final vbn equals the DC value. There is no loop, so there is no
  loop-gain phase margin to report.
- **W perturbations** (tables, tails as proposed). Each device's W was set to
  ×0.95 and ×1.05 alone, and every W to −0.02 and +0.02 µm per finger. The
  X1 worst stays within 3.7–5.5 % (the largest at MD ×0.95: +5.5 % slow). X4
  stays within 3.8–5.8 %. The X1 typ tail moves 93.9–106.4 µA.
- **Alternative picks.** The next picks of the grid are all 3.85–4.28 µm² and
  have worst errors of 4.0–4.5 %. For example, MR 0.75/0.3, MS 0.3/1.3 and
  MD 3/0.5 nf 3 reach 4.02 % (fast).

## Proposed spec data (for the lead to paste; not applied here)

`cells: imc_bias: devices:`

```yaml
    devices:
      MR: {model: sg13_lv_pmos, w: 0.89, l: 0.35, nf: 1, d: vbn, g: VSS, s: VDD, b: VDD, role: load replica}
      MS: {model: sg13_lv_nmos, w: 0.30, l: 1.20, nf: 1, d: vbn, g: VDD, s: VSS, b: VSS, role: supply shunt}
      MD: {model: sg13_lv_nmos, w: 3.0, l: 0.50, nf: 3, d: vbn, g: vbn, s: VSS, b: VSS, role: mirror diode}
```

X1 tail: no change from the proposal (`MT: {model: sg13_lv_nmos, w: 7.58, l: 0.50, nf: 4, d: tail, g: vbn, s: VSS, b: VSS, role: tail}`).
The X4 tail stays as proposed (30.23/0.50, nf 16).

The chosen bias's schematic values, for the stated DC test. These are not
windows; the stated windows are the lead's to set:

| corner | vbn (V) | iref, the bias's current (µA) | X1 tail (µA) |
|---|---|---|---|
| typ_1p20V_25C | 0.4871 | 66.2 | 100.2 |
| slow_1p08V_125C | 0.4663 | 38.5 | 63.8 |
| fast_1p32V_m40C | 0.4974 | 108.7 | 164.3 |
| sf_1p20V_25C | 0.5271 | 69.9 | 110.6 |
| fs_1p20V_25C | 0.4510 | 63.1 | 92.7 |

The stated `imc_bias` windows in the spec data today are vbn typ 0.37–0.45 V and
iref 49–66 µA. The new vbn lies outside the first, and the new iref sits at the
upper edge of the second.

## What this study did not do

- It did not try the replica loop with an OTA (route 2), since route 1 met the aim.
- No layout, extraction or extracted simulation was done. `templates/bias.tcl.j2`
  draws only MR and MD, so MS (gate on VDD) has to be added there.
- There is no mismatch or Monte Carlo analysis. The diode (3 × 0.5 µm² of gate)
  is smaller than the proposal's (10 × 0.5 µm²). Its mismatch against a tail is
  not measured here.
- Supply rejection and noise on vbn were not studied; the shunt deliberately
  makes vbn depend on VDD. No MOS capacitor was added on vbn.
- The sizing model (`immuneclock/sizing.py`: `bias_candidates`, `netlists`)
  still writes the two-device bias. The `proposal` gate and
  `spec/proposals.yaml` would need it to write this bias before they reflect it.

## As built

The library draws this bias in the three-row template with MR in 2 fingers
(0.445 µm each) and MD in 2 fingers, and X1's tail in 2 fingers (3.79 µm each)
instead of the study's 4: the template's rows hold no wider fingers. With MD at
the study's 3.0 µm, the drawn fingering put X1's tail at 116.6 µA and its swing
at 0.445–0.458 V at typ (schematic four-stage chain, `simulate.chain`). MD was
therefore set to 3.6 µm by a sweep of MD's width (3.0, 3.4, 3.6, 3.8, 4.2 µm, all
five corners, the schematic chain of the committed X1 schematic with copies of
the bias schematic whose MD width was changed; run 2026-12-17; worst stage
against the same stage at typ):

| MD W (µm) | typ swing (V) / tail (µA) | slow | fast | sf | fs |
|---|---|---|---|---|---|
| 3.4 | 0.369–0.372 / 104.9 | −2 % | +6 % | −5 % | +4 % |
| 3.6 | 0.339–0.341 / 99.8 | −3.5 % | +5.9 % | −5.0 % | +3.8 % |
| 3.8 | 0.309–0.317 / 95.2 | −4.5 % | +6 % | −5.5 % | +4.5 % |

The extracted chains of the drawn cells (`python3 -m immuneclock corners`) give
the same picture; the report's section 11 table names the run.
