# Production sizing of ref

We size the reference from the kit's own models. `size ref specs/ibias_5u.toml` sweeps gm/ID, noise and resistor tables at the seven corners, solves both loops on their resistor strings, chooses the output weights and unit counts, sizes the trim, and writes build/ref/sizing.json with a prediction for every figure that the benches will simulate. The square-law mode stays as the worked case of the specification (specs/worked_case.toml, R = 14.14 kOhm, held by tests/test_sizing.py).

Every figure below comes from `make tile` at commit 7f02381 on this machine on 2026-12-25, that is from its `simbiasarray size ref specs/ibias_5u.toml`, which wrote build/ref/sizing.json and the schematic build/ref/netlist/ref.spice and printed the summary quoted here, unless the figure names another run. The comparison of ref_core with simulation is from `simbiasarray predict`, the command that `make predict` runs, on an export of the same commit with that build/ref, on the same day.

## Tables

| Table | Grid | Reading |
|---|---|---|
| nfet_g5v0d10v5, W = 5 um | L 0.5 and 2 um, VGS 0 to 3.3 V in 20 mV steps, VDS 0.05 to 3 V (6 values), VSB 0 to 1.5 V (5 values), -40, 27 and 125 C | ID, gm, gds, gmbs, Vth, Cgg, Cgs; drain noise at 10 Hz and 1 MHz |
| pfet_g5v0d10v5, W = 5 um | L 20 um, the same biases as magnitudes | the same |
| res_xhigh_po_0p35, res_high_po_1p41 | six lengths from 0.5 to 20 um, heads included | ohm as ngspice evaluates the combined models |

- One ngspice process per corner loops over lengths and temperatures with `set temp` and never resets. The runner requires the whole labelled grid and fails on any error line, a non-zero exit or a value that does not parse.
- The combined card (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C) takes rs from the corner's parameter file (2000, 2300 and 1700 ohm/sq at tt, ff_rhigh and ss_rlow). The device card (tc1 = -1.47e-3, tc2 = 2.7e-6) is read from the per-device model, with ngspice's nominal 27 C.
- The solver interpolates log ID and the ratios gm/ID, gds/ID and gmbs/ID. A linear interpolation of gm across one VSB step put M2's overdrive 20 % off in weak inversion, where a step of 0.25 V moves gm by a factor of four.

## The design

| Part | Size |
|---|---|
| M1, M2 | 2 and 8 units of nfet 5/2 (K = 4) |
| M5, M6 | 1 and 2 units of nfet 5/2 |
| PTAT mirror MP1, MP2 and CTAT mirror MP3, MP4 | 2 units each of pfet 5/20 |
| each output | 3 PTAT units and 5 CTAT units of pfet 5/20 |
| M7, cascode bias leg | nfet 2.5/2 on the CTAT gate X, under an upper diode of 8 units of pfet 5/20 and a 24/1 pfet replica of the cascode |
| each output cascode | pfet 10/1, body on its source |
| trim switches, bit 0 | nfet 16/0.5 on R_P, 4/0.5 on R_C, bit b at 2^-b of that width |
| start-up, each loop | nfet 0.42/20 from the mirror gate to SUVSS, driven by a sense inverter of three 0.42/20 pfets in series, each with its body on its source, over a 20/2 nfet on M1's gate (PTAT) or X (CTAT), with a cap_mim_m3_1 of 10 um by 10 um from the sense node to VDD |
| filters | two cap_mim_m3_1 of 20 um by 20 um from each mirror gate, GP and GC, to VDD, and one from the cascode gate VC to VDD |

The start-up benches set the sense inverter (ref at the schematic level, 'Start-up'). Its pull-down is four times the loop diode, so that at 3.6 V, code 0, ff_rhigh and -40 C the loop's current still beats the pull-up stack and the start-up device is off (Design review, 'Sense pull-down ratio'). The pull-ups' bodies sit on their sources, because with their bodies on VDD the nodes between them float below the pfet threshold and swing to -3 V during a fast ramp in ngspice (Design review, 'Sense pull-up bodies'). The sense node's cap holds it near VDD when the loop's gate steps at start-up, and the cap on VC holds the cascode gate under VDD when the outputs' drains jump. With both, no node left -0.5 V to 4 V in the `signoff sim` start-up runs on a 1 us ramp to 3.6 V at e51ab42 (Design review, 'Sense node capacitors' and 'Cascode gate capacitor'). Every schematic transistor except the eight trim switches carries the drain and source areas and perimeters that Magic extracts for one finger (ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um)), so that the schematic has the junctions of the layout. The trim switches are written with W and L alone.

The replica and the three cascodes sit on their own n-wells with their bodies on their sources. With every body on VDD the replica and the cascodes carried about 0.2 V of body effect, and M7 went into triode (|Vds| - |Vdsat| of -0.04 V to -0.08 V) at 2.7 V and -40 C at every corner. The output mirrors now sit at about 1.0 V of Vsd against 1.35 V to 1.4 V on their diodes, so each output copies about 0.6 % low, the same for every output. These figures come from the headroom bench runs of the step that made the change, and no run of them was recorded (Design review, 'Cascode bias leg at -40 C').

| Loop | Current at tt, 27 C | Resistor | d ln I / d ln R |
|---|---:|---:|---:|
| PTAT core, per leg | 1.097 uA | R_P 50.23 kOhm | 1.03 |
| CTAT loop | 1.371 uA | R_C 635.0 kOhm | 1.08 |

- The PTAT share that makes the worst span over the three readings least is 0.317. Whole units over a 2-unit diode give 0.324, and both loops are scaled by 0.914 so that the drawn weights give 5 uA at the centre code.
- The unit counts are the least that meet the matching targets with the share within 0.01. The widths of the resistor pieces are fixed by the kit's subcircuits, and their body and head mismatch enter the same sigma.

| String | Pieces | Trim unit |
|---|---|---|
| R_P | 1 res_xhigh_po of 1.73 um, 6 res_high_po of 18.045 um, 15 trim pieces of res_high_po 5.81 um | 1.48 kOhm |
| R_C | 1 res_xhigh_po of 17.6 um, 80 res_high_po of 19.895 um, 15 trim units of res_xhigh_po 0.65 um with 3 res_high_po 18.685 um | 17.78 kOhm |

The trim unit is 0.028 of R_C and the strings are nominal at code 8.9, chosen from a scan of 7 units and 6 centres for the largest worst margin over both trim rows (0.64 %).

The scan runs on each loop's share of IREF simulated in ngspice at every corner and 27 C, with its string as one plain resistor swept from 0.55 to 1.7 times nominal in 29 points (build/ref/trim_curves). The strings' resistance at each code comes from the resistor tables and the switches' on-resistance from the nfet table. The table solver put the PTAT loop 1.3 % and the outputs 0.6 % above ngspice, which is more than the trim rows have to spare, so it no longer sets the trim (Design review, 'Trim prediction against ngspice'; those two figures have no recorded run). With the simulated curves the trim bench's IREF at code 0, code 15 and the trimmed code agrees with the prediction within 0.21 % at every corner in the `simbiasarray predict` run. At tt it gives 3.944 against 3.944 uA at code 0 and 6.176 against 6.164 uA at code 15.

## Predictions at 27 C

| Corner | Code | IREF (uA) | I(0) (uA) | I(15) (uA) | Bracket (%) | Largest step (%) | Noise (%) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 9 | 5.033 | 3.944 | 6.164 | 21.13 | 4.45 | 0.0233 |
| ss | 8 | 5.024 | 4.061 | 6.335 | 18.79 | 4.55 | 0.0232 |
| ff | 10 | 5.046 | 3.828 | 5.995 | 19.89 | 4.34 | 0.0233 |
| sf | 10 | 4.933 | 3.741 | 5.863 | 17.27 | 4.26 | 0.0235 |
| fs | 7 | 4.981 | 4.145 | 6.463 | 17.10 | 4.63 | 0.0236 |
| ff_rhigh | 14 | 5.028 | 3.330 | 5.217 | 4.34 | 3.78 | 0.0221 |
| ss_rlow | 2 | 5.054 | 4.811 | 7.497 | 3.78 | 5.36 | 0.0248 |

- The code-0 current at ss_rlow is 1.445 times that at ff_rhigh. With IREF inversely proportional to the string, 15 equal steps hold both trim rows only up to a ratio of about 1.51 (Design review of the plan, 'Trim limit at nine corners').
- The noise is IREF's current noise from 10 Hz to 1 MHz over IREF, from a small-signal model of both loops and the IREF leg with the table's densities. The on trim switches and the filter capacitors are not in it yet, and it counts no noise of the res_xhigh_po bodies, as the kit's models give them none.

| Span over -40, 27 and 125 C at tt (%) | Simulator | Combined card | Device card |
|---|---:|---:|---:|
| code 0 | 5.47 | 4.02 | 1.34 |
| code 9 (tt) | 4.97 | 5.33 | 1.72 |
| code 15 | 4.46 | 6.67 | 2.13 |

These are three-point spans from the tables, which hold three temperatures. The tempco benches of the schematic run 14 temperatures (ref at the schematic level, 'Temperature').

| Supply legs (uA), code trimmed at 27 C | PTAT | CTAT | Bias | Outputs | Total |
|---|---:|---:|---:|---:|---:|
| ff_rhigh, simulator, 125 C | 2.88 | 2.20 | 0.55 | 14.66 | 20.28 |
| ff_rhigh, combined card, 125 C | 3.09 | 2.35 | 0.58 | 15.67 | 21.69 |
| tt, combined card, 125 C | 2.95 | 2.40 | 0.60 | 15.56 | 21.50 |
| ss_rlow, combined card, 125 C | 2.84 | 2.45 | 0.61 | 15.53 | 21.44 |

The worst total, 21.69 uA, leaves 8.3 uA of the 30 uA row. The legs leave out the two sense inverters of the start-up, so the schematic draws more than they add up to (Design review, 'Sense leg in the supply table'). supply_card reads 22.16 uA at ff_rhigh and 125 C in the `signoff run` at e51ab42, 0.47 uA above the total here (ref at the schematic level, 'Rows at every corner'). The other rows of the leg table (tt, ff_rhigh and ss_rlow at 27 C and 125 C under both readings) are in sizing.json.

## Matching

| Sigma from mismatch at tt | Predicted | Target |
|---|---:|---:|
| IREF of the block | 1.06 % | 2 % |
| each output over IREF | 0.29 % | 0.5 % |
| IREF of ref_core | 3.16 % | none |

M1 and M2 give most of the block's figure (0.78 % and 0.39 %), then R_P (0.40 %), R_C (0.28 %) and M5 (0.22 %). ref_core is the PTAT core alone, so its IREF carries the core's sigma undiluted by the CTAT share.

## Headroom at 2.7 V

| Temperature | M2 Vds | M2 V* | Mirror V* |
|---|---:|---:|---:|
| -40 C | 1.255 V | 0.084 V | 0.394 V |
| 125 C | 1.317 V | 0.143 V | 0.493 V |

The solver gives the core's figures at tt. The full schematic's margins (|Vds| - |Vdsat| of every loop, bias, mirror and cascode device at 2.7 V, -40 C and 125 C, every corner) are held by the own row saturation, at least 0.05 V, and listed in ref at the schematic level, 'Headroom at 2.7 V'.

## ref_core against simulation

ref_core is the PTAT core on the whole R_P string, which is code 0, with MP3 copying the PTAT leg into 1.0 V. `simbiasarray predict ref` runs the core benches in `signoff sim` on the schematic at every corner. The run named at the top gave 67 of 67 comparisons within their limits.

| Figure | Worst corner | Error | Limit |
|---|---|---:|---:|
| IREF | ff_rhigh | 1.64 % | 10 % |
| IDD | ff_rhigh | 1.64 % | 10 % |
| V* of M1 | ff_rhigh | 0.34 % | 20 % |
| V* of M2 | ss_rlow | 0.93 % | 20 % |
| V* of MP2 | ff_rhigh | 0.85 % | 20 % |
| noise | tt | 4.27 % | 20 % |
| sigma of IREF, 30 samples | tt | 3.41 % (3.16 % against 3.27 %) | 35 % |

At tt the schematic gives IREF 0.863 uA against 0.876 uA predicted. We define the overdrive as V* = 2 ID/gm, which equals VGS - Vth in strong inversion and stays positive in weak inversion, where M2 runs.
