# Production sizing of ref

We size the reference from the kit's own models. `size ref specs/ibias_5u.toml` sweeps gm/ID, noise and resistor tables at the seven sized corners and the pnp's Vbe at the nine locked corners, solves both loops on their resistor strings, chooses the output weights and unit counts, sizes the trim, and writes build/ref/sizing.json with a prediction for every figure that the benches will simulate. The square-law mode stays as the worked case of the specification (specs/worked_case.toml, R = 14.14 kOhm, held by tests/test_sizing.py).

Every figure below comes from `simbiasarray size ref specs/ibias_5u.toml` at commit 165c1a0, which wrote build/ref/sizing.json and the schematic build/ref/netlist/ref.spice and printed the summary quoted here, unless the figure names another run. We ran it again on this machine on 2026-12-26 with `--out` in a scratch folder and a copy of build/tables, and it printed the same summary and wrote a sizing.json equal to build/ref/sizing.json in every key but the tables' folder. The comparison with simulation is from `python -m simbiasarray.predict --build build --jobs 4` on that sizing, on the same day. The sign-off figures are from `signoff run signoff/ref.toml` on the working tree that was committed as 165c1a0.

## Tables

| Table | Grid | Reading |
|---|---|---|
| nfet_g5v0d10v5, W = 5 um | L 0.5 and 2 um, VGS 0 to 3.3 V in 20 mV steps, VDS 0.05 to 3 V (6 values), VSB 0 to 1.5 V (5 values), -40, 27 and 125 C | ID, gm, gds, gmbs, Vth, Cgg, Cgs; drain noise at 10 Hz and 1 MHz |
| pfet_g5v0d10v5, W = 5 um | L 20 um, the same biases as magnitudes | the same |
| res_xhigh_po_0p35, res_high_po_1p41 | six lengths from 0.5 to 20 um, heads included | ohm as ngspice evaluates the combined models |
| pnp_05v5_W3p40L3p40, collector and base on VSS | emitter current 0.1 to 20 uA (8 values), -40, 27 and 125 C, at the nine locked corners | Vbe under the combined models and under the per-device model file |

- One ngspice process per corner loops over lengths and temperatures with `set temp` and never resets. The runner requires the whole labelled grid and fails on any error line, a non-zero exit or a value that does not parse.
- The combined card (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C) takes rs from the corner's parameter file (2000, 2300 and 1700 ohm/sq at tt, ff_rhigh and ss_rlow). The device card (tc1 = -1.47e-3, tc2 = 2.7e-6) is read from the per-device model, with ngspice's nominal 27 C.
- The solver interpolates log ID and the ratios gm/ID, gds/ID and gmbs/ID. A linear interpolation of gm across one VSB step put M2's overdrive 20 % off in weak inversion, where a step of 0.25 V moves gm by a factor of four.
- The pnp is swept in two runs per corner, one per reading, at the seven sized corners and at sf_rhigh and fs_rlow. The per-device reading takes dkispp5x, dkbfpp5x, dknfpp5x and dkisepp5x from the kit's per-device corner file of the corner's process, and the build refuses a file in which one of them is missing or set twice. Every Vbe must fall with temperature at every current. The solver interpolates Vbe linearly in temperature and in the logarithm of the emitter current. The pnp part of the tables took 15 to 20 s on two workers in a build of the tables on 2026-12-25.

## The design

| Part | Size |
|---|---|
| M1, M2 | 2 and 8 units of nfet 5/2 (K = 4) |
| Q1 | sky130_fd_pr__pnp_05v5_W3p40L3p40, collector and base on VSS, emitter on E |
| M5, M6 | 2 units each of nfet 5/2, M5 diode-connected from Y to E, M6 from GC to X with its gate on Y |
| PTAT mirror MP1, MP2 and CTAT mirror MP3, MP4 | 2 units each of pfet 5/20 |
| each output | 4 PTAT units and 4 CTAT units of pfet 5/20 |
| M7, cascode bias leg | nfet 2.5/2 on the PTAT gate GN, under an upper diode of 8 units of pfet 5/20 and a 24/1 pfet replica of the cascode |
| each output cascode | pfet 10/1, body on its source |
| trim switches, bit 0 | nfet 16/0.5 on R_P, 4/0.5 on R_C, bit b at 2^-b of that width |
| start-up, each loop | nfet 0.42/20 from the mirror gate to SUVSS, driven by a sense inverter of three 0.42/20 pfets in series, each with its body on its source, over a pull-down nfet on the sensed node, with a cap_mim_m3_1 of 10 um by 10 um from the sense node to VDD |
| sense pull-downs | nfet 20/2 on M1's gate GN (PTAT), nfet 0.42/20 on Y (CTAT) |
| filters | two cap_mim_m3_1 of 20 um by 20 um from each mirror gate, GP and GC, to VDD, and one from the cascode gate VC to VDD |

M5 lifts Q1's emitter by one Vgs to Y, and M6 at the same current density takes one Vgs off again, so X sits at Vbe and the CTAT current is Vbe/R_C, which the 1:1 mirror MP4 and MP3 returns to M5 and Q1.

The start-up benches set the sense inverter (ref at the schematic level, 'Start-up'). The PTAT sense's pull-down is four times the loop diode, so that at 3.6 V, code 0, ff_rhigh and -40 C the loop's current still beats the pull-up stack and the start-up device is off (Design review, 'Sense pull-down ratio'). The CTAT sense reads Y, which sits near 0.8 V while the loop is off, so it has a weak pull-down of its own, set by `startup.ctat_pulldown_w_um` and `startup.ctat_pulldown_l_um`. The pull-ups' bodies sit on their sources, because with their bodies on VDD the nodes between them float below the pfet threshold and swing to -3 V during a fast ramp in ngspice (Design review, 'Sense pull-up bodies'). The sense node's cap holds it near VDD when the loop's gate steps at start-up, and the cap on VC holds the cascode gate under VDD when the outputs' drains jump. With both, no node left -0.5 V to 4 V in the `signoff sim` start-up runs on a 1 us ramp to 3.6 V at e51ab42 (Design review, 'Sense node capacitors' and 'Cascode gate capacitor'). Every schematic MOS transistor except the eight trim switches carries the drain and source areas and perimeters that Magic extracts for one finger (ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um)), so that the schematic has the junctions of the layout. The trim switches are written with W and L alone, and Q1 with its model name alone.

The replica and the three cascodes sit on their own n-wells with their bodies on their sources. With every body on VDD the replica and the cascodes carried about 0.2 V of body effect, and M7 went into triode (|Vds| - |Vdsat| of -0.04 V to -0.08 V) at 2.7 V and -40 C at every corner. The output mirrors now sit at about 1.0 V of Vsd against 1.35 V to 1.4 V on their diodes, so each output copies about 0.6 % low, the same for every output. These figures come from the headroom bench runs of the step that made the change, when M7 still sat on X, and no run of them was recorded (Design review, 'Cascode bias leg at -40 C').

| Loop | Current at tt, 27 C | Resistor | d ln I / d ln R |
|---|---:|---:|---:|
| PTAT core, per leg | 1.2675 uA | R_P 43.74 kOhm | 1.07 |
| CTAT loop | 1.2675 uA | R_C 541.3 kOhm | 1.04 |

- The PTAT share that makes the worst span over the three readings least is 0.491. Whole units over a 2-unit diode give 0.500, and both loops are scaled by 1.0562 from the spec's 1.2 uA so that the drawn weights give 5 uA at the centre code.
- The unit counts are the least that meet the matching targets with the share within 0.01. The widths of the resistor pieces are fixed by the kit's subcircuits, and their body and head mismatch enter the same sigma.

| String | Pieces | Trim unit |
|---|---|---|
| R_P | 1 res_xhigh_po of 1.51 um, 5 res_high_po of 19.625 um, 15 trim pieces of res_high_po 4.37 um | 1.149 kOhm |
| R_C | 1 res_xhigh_po of 15.175 um, 69 res_high_po of 19.885 um, 15 trim units of res_xhigh_po 0.545 um with 3 res_high_po 15.245 um | 14.61 kOhm |

The trim unit is 0.027 of R_C and the strings are nominal at code 9.1, chosen from a scan of 7 units and 6 centres for the largest worst margin over both trim rows (1.455 %).

The scan runs on each loop's share of IREF simulated in ngspice at every corner and 27 C, with its string as one plain resistor swept from 0.55 to 1.7 times nominal in 29 points (build/ref/trim_curves). The strings' resistance at each code comes from the resistor tables and the switches' on-resistance from the nfet table. The table solver put the PTAT loop 1.3 % and the outputs 0.6 % above ngspice, which was more than the trim rows had to spare when it was measured, so it no longer sets the trim (Design review, 'Trim prediction against ngspice'; those two figures have no recorded run). With the simulated curves the trim bench's IREF at code 0, code 15 and the trimmed code agrees with the prediction within 0.46 % at every corner in the predict run named at the top. At tt it gives 3.985 against 3.985 uA at code 0 and 6.011 against 5.991 uA at code 15. In the schematic sign-off at nine corners trim_error reads 1.503 % at sf_rhigh, trim_range 4.826 % at ff_rhigh and trim_step 4.643 % at ss_rlow.

## Predictions at 27 C

| Corner | Code | IREF (uA) | I(0) (uA) | I(15) (uA) | Bracket (%) | Largest step (%) | Noise (%) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 9 | 4.985 | 3.985 | 5.990 | 19.81 | 3.90 | 0.0291 |
| ss | 9 | 5.010 | 4.009 | 6.016 | 19.82 | 3.90 | 0.0288 |
| ff | 9 | 4.959 | 3.961 | 5.965 | 19.30 | 3.90 | 0.0292 |
| sf | 9 | 4.981 | 3.979 | 5.990 | 19.80 | 3.91 | 0.0290 |
| fs | 9 | 4.984 | 3.987 | 5.985 | 19.69 | 3.88 | 0.0293 |
| ff_rhigh | 14 | 5.055 | 3.468 | 5.227 | 4.53 | 3.43 | 0.0268 |
| ss_rlow | 3 | 5.051 | 4.716 | 7.061 | 5.68 | 4.54 | 0.0313 |

- The code-0 current at ss_rlow is 1.3597 times that at ff_rhigh. With IREF inversely proportional to the string, 15 equal steps hold both trim rows only up to a ratio of about 1.51 (Design review of the plan, 'Trim limit at nine corners').
- The noise is IREF's current noise from 10 Hz to 1 MHz over IREF, from a small-signal model of both loops and the IREF leg with the table's densities. Q1 enters as its emitter's small-signal resistance, Vt/I_E to VSS, with shot noise 2qI_E. The on trim switches and the filter capacitors are not in it yet, and it counts no noise of the res_xhigh_po bodies, as the kit's models give them none. The noise bench reads 0.02528 % at tt and 27 C, so the prediction is 15.04 % high (limit 20 %).

sizing.json also holds, per corner, the CTAT loop's operating point: X at 0.682 V to 0.690 V, E 0.1 to 0.3 mV below X, Y at 1.694 V (sf) to 1.817 V (fs), and the overdrives of M5 and M6, 0.120 V to 0.121 V.

| Vbe at 1.2675 uA and 27 C (mV) | Combined models | Per-device corner files |
|---|---:|---:|
| tt | 685.787 | 685.787 |
| ss | 686.137 | 689.956 |
| ff | 685.418 | 681.549 |
| sf | 683.843 | 685.787 |
| fs | 686.517 | 685.787 |
| ff_rhigh | 689.215 | 681.549 |
| ss_rlow | 681.687 | 689.956 |
| sf_rhigh | 687.639 | 685.787 |
| fs_rlow | 682.067 | 685.787 |
| spread | 7.528 | 8.407 |
| code-0 ratio, ss_rlow over ff_rhigh | 1.3597 | 1.3757 |

Under the combined models, which sign-off uses, Vbe follows mostly the resistor corner. The per-device files move it with the process alone, so sf and fs read as tt there. The code-0 ratio under each reading scales each corner's CTAT share by its Vbe over the combined one, since I_C follows Vbe over R_C. Both ratios stay well under 1.51 (Design review of the plan, 'Where the pnp's spread comes from').

| Span over -40, 27 and 125 C at tt (%) | Simulator | Combined card | Device card |
|---|---:|---:|---:|
| code 0 | 3.85 | 5.11 | 2.18 |
| code 9 (tt) | 4.00 | 6.05 | 2.33 |
| code 15 | 4.09 | 7.03 | 2.58 |

These are three-point spans from the tables, which hold three temperatures. The tempco benches of the schematic run 14 temperatures (ref at the schematic level, 'Temperature'), and in the schematic sign-off at the trimmed code they read 3.790 % (tempco), 6.348 % (tempco_card) and 2.872 % (tempco_device) at tt.

| Supply legs (uA), code trimmed at 27 C | PTAT | CTAT | Bias | Outputs | Total |
|---|---:|---:|---:|---:|---:|
| ff_rhigh, simulator, 125 C | 3.24 | 1.73 | 0.41 | 14.84 | 20.22 |
| ff_rhigh, combined card, 125 C | 3.47 | 1.84 | 0.44 | 15.85 | 21.60 |
| tt, combined card, 125 C | 3.39 | 1.80 | 0.43 | 15.48 | 21.10 |
| ss_rlow, combined card, 125 C | 3.43 | 1.80 | 0.43 | 15.61 | 21.28 |

The worst total, 21.60 uA, leaves 8.4 uA of the 30 uA row. The legs leave out the two sense inverters of the start-up, so the schematic draws more than they add up to (Design review, 'Sense leg in the supply table'). In the schematic sign-off supply_card reads 21.91 uA at ff_rhigh and 125 C, 0.31 uA above the total here, and supply reads 21.06 uA at ff_rhigh and -40 C. The other rows of the leg table (tt, ff_rhigh and ss_rlow at 27 C and 125 C under both readings) are in sizing.json.

## Matching

| Sigma from mismatch at tt | Predicted | Target |
|---|---:|---:|
| IREF of the block | 1.61 % | 2 % |
| each output over IREF | 0.29 % | 0.5 % |
| IREF of ref_core | 3.17 % | none |

M1 gives most of the block's figure (1.25 %), then R_P (0.69 %), M2 (0.62 %), R_C (0.21 %), MP1 and MP2 (0.17 % each), and M5 and M6 (0.10 % each). The sigma counts no mismatch of Q1. ref_core is the PTAT core alone, so its IREF carries the core's sigma undiluted by the CTAT share.

## Headroom at 2.7 V

| Temperature | M2 Vds | M2 V* | Mirror V* |
|---|---:|---:|---:|
| -40 C | 1.235 V | 0.084 V | 0.392 V |
| 125 C | 1.281 V | 0.143 V | 0.536 V |

The solver gives the core's figures at tt. The full schematic's margins (|Vds| - |Vdsat| of every loop, bias, mirror and cascode device at 2.7 V, -40 C and 125 C, every corner) are held by the own row saturation, at least 0.05 V, and listed in ref at the schematic level, 'Headroom at 2.7 V'. In the schematic sign-off the least margin is 0.1855 V at fs_rlow and 125 C.

## ref_core against simulation

ref_core is the PTAT core on the whole R_P string, which is code 0, with MP3 copying the PTAT leg into 1.0 V. `simbiasarray predict ref` runs the core benches in `signoff sim` on the schematic at every corner, and the ctat_op bench on ref at each corner's predicted code and 27 C. The run named at the top gave 95 of 95 comparisons within their limits.

| Figure | Worst corner | Error | Limit |
|---|---|---:|---:|
| IREF | tt | 1.55 % | 10 % |
| IDD | tt | 1.56 % | 10 % |
| V* of M1 | ss_rlow | 0.40 % | 20 % |
| V* of M2 | ss_rlow | 1.33 % | 20 % |
| V* of MP2 | tt | 0.83 % | 20 % |
| noise | ss_rlow | 5.22 % | 20 % |
| sigma of IREF, 30 samples | tt | 0.59 % (3.17 % against 3.19 %) | 35 % |
| CTAT current | ss_rlow | 0.29 % | 10 % |
| X | ff | 0.01 % | 10 % |
| V* of M5 | fs | 10.04 % | 20 % |
| V* of M6 | sf | 10.04 % | 20 % |

At tt the schematic gives IREF 1.013 uA against 1.029 uA predicted. The CTAT loop's current and X agree within 0.3 %, while the overdrives of M5 and M6 are predicted about 10 % high at every corner (0.1204 V against 0.1095 V for M5 at tt). We define the overdrive as V* = 2 ID/gm, which equals VGS - Vth in strong inversion and stays positive in weak inversion, where M2 runs.
