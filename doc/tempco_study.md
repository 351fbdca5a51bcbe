# Temperature study of the resistor strings

We compare four sizings of ref that differ in how R_P and R_C are made, and choose one. Each design is sized by `size` with its PTAT and CTAT weights centred between the three readings of res_xhigh_po, and simulated on its schematic by `signoff sim` at tt from -40 C to 125 C under the simulator, the combined card and the device card. The CTAT loop is the base-emitter loop of commit 165c1a0, in which X sits at the Vbe of the kit's vertical pnp and I_C = Vbe/R_C (ref at the schematic level, 'The CTAT loop').

Every figure in this note comes from one run of studies/tempco_study.py, the script that `make study` runs, made at commit ccab134 on 2026-12-26 in the checkout with no uncommitted changes. It ran under taskset on six cores, against the build/tables then in the checkout, and took 3.4 minutes. Its report is build/study/tempco_study.md and its runs are under build/study. Each table names the run of the script that made it. The following parts were not rerun for this note.

- The two refusals of the 4:1 spec under Designs come from `size` on the base-emitter loop before ccab134. Their logs are not kept in build/study.
- The refusal of a 5:1 string and the reason for xhigh_alone's small core come from `size ref` at commit fb9bf95, on the threshold-referenced CTAT loop.
- The two audit figures under Card readings come from the threshold-referenced loop.

The previous version of this note was written from the run of the same script on an export of commit 7f02381 on 2026-12-25, on the threshold-referenced loop. Its figures are quoted below only where we say so.

## Designs

| Design | Spec | Strings | Other changes from specs/ibias_5u.toml |
|---|---|---|---|
| production | specs/ibias_5u.toml | res_high_po over res_xhigh_po at 3:1 | none |
| ratio_1p5 | studies/specs/ratio_1p5.toml | 1.5:1 | none |
| ratio_4 | studies/specs/ratio_4.toml | 4:1 | trim.units scanned from 0.0315 |
| xhigh_alone | studies/specs/xhigh_alone.toml | res_xhigh_po alone, apart from R_P's trim segments | core.current_ua = 0.3 |

R_P's trim segments are res_high_po in every design. The other keys are those of the production spec, with ctat.current_ua = 1.2 in all four.

- ratio_4 cannot use the production trim units. With strings.high_ratio = 4 the res_xhigh_po piece of each R_C trim unit is shorter than in production, and `size` refuses any piece shorter than 0.505 um, the shortest that passes DRC. On the base-emitter loop it refused units from 0.029 ("a sky130_fd_pr__res_xhigh_po_0p35 piece of 3418 ohm needs l = 0.49 um ... raise trim.units entry 1 of 4 (0.029) to at least 0.0299") and then units from 0.03 ("a piece of 3352 ohm needs l = 0.485 um ... raise trim.units entry 1 of 4 (0.03) to at least 0.0315"). Its spec therefore scans units from 0.0315. In the sizing of this run the res_xhigh_po trim pieces of ratio_4 are exactly 0.505 um long, against 0.545 um in production.
- A 5:1 string (strings.high_ratio = 5) was refused for the same reason on the threshold-referenced loop, with a 2721 ohm piece of 0.40 um, and is not in the study. It would need res_xhigh_po_0p69, and build/tables holds only res_xhigh_po_0p35 and res_high_po_1p41. We did not try 5:1 on the base-emitter loop.
- xhigh_alone is the baseline without strings, drawn with strings.high_ratio = 0. Its spec keeps the 0.3 uA core that the threshold-referenced loop needed, where centring put under 1 % of the output on the PTAT core and the production core of 1.2 uA could not come within the 1 % tolerance of `size`. On the base-emitter loop centring puts 0.300 of the output on the PTAT core, so that reason no longer holds. We did not size xhigh_alone with the production core, and its figures are those of the 0.3 uA core.

The sized designs (run size):

| Design | Core (uA per leg) | CTAT (uA) | R_P (kohm) | R_C (kohm) | PTAT share | Output units (PTAT, CTAT, diode) | Trim unit, centre |
|---|---:|---:|---:|---:|---:|---|---|
| production | 1.268 | 1.268 | 43.74 | 541.3 | 0.500 | 4, 4, 2 | 0.027, 9.1 |
| ratio_1p5 | 1.127 | 1.127 | 48.94 | 606.3 | 0.445 | 4, 5, 2 | 0.027, 9.1 |
| ratio_4 | 1.270 | 1.270 | 43.66 | 540.2 | 0.500 | 4, 4, 2 | 0.0315, 9.5 |
| xhigh_alone | 0.298 | 1.193 | 184.32 | 573.8 | 0.294 | 10, 6, 2 | 0.027, 9.1 |

The PTAT share is the drawn one.

## Card readings

The simulator reading is res_xhigh_po as ngspice evaluates the kit's combined models. The two card readings come from the tempco_card and dc_card benches (src/simbiasarray/card.py), which run the bench's deck on copies of the netlist.

- Each res_xhigh_po instance line becomes one plain resistor. Its value is the whole kit subcircuit's resistance, body and heads together, which an ngspice probe of each geometry measures at 27 C and 50 mV on the corner's sign-off models.
- The device-card copy keeps that 27 C value and gives every replaced line the per-device card's coefficients (tc1 = -1.47e-3, tc2 = 2.7e-6) at ngspice's nominal 27 C. The heads therefore drift with the body's coefficients.
- The combined-card copy gives every line tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 at tnom = 25 C, with its value divided by the card's factor at 27 C, so that it also keeps its 27 C value.

An earlier audit, on the threshold-referenced loop, simulated the production design of that time a second time with the kit's per-device models in place of the device card and read 1.51 % at the tt code against the 1.92 % of tempco_device. With an edited combined card it read 5.24 % against the 5.36 % of tempco_card. Both comparison figures are those of the `signoff run` at e51ab42, and both audit figures are the audit's own. Neither was rerun on the base-emitter loop, so they show how closely the card copies follow the kit's models on the old loop only.

## Method

studies/tempco_study.py sizes each design into build/study/DESIGN/ref against build/tables, two at a time with `--workers 1`, so that the trim curves of `size` run one ngspice process each. It then makes five `signoff sim` calls for each design on its schematic, one after the other, each with `-j 2`.

| Run | Benches | Corners | Conditions | Figures taken |
|---|---|---|---|---|
| size | | | | string pieces, for the area estimate |
| span | tempco, tempco_card | tt | 3.3 V, the benches' own sweep from -40 C to 125 C | values of tempco, tempco_card and tempco_device at the tt code; printed spans at codes 0 and 15 |
| noise | headroom | tt | 3.3 V, 27 C | printed noise_pct |
| trim | trim | the seven sized corners | 3.3 V, 27 C | values of trim_step and trim_range |
| headroom | headroom | the seven sized corners | 2.7 V, -40 C and 125 C | values of saturation; the device with the least printed margin |
| supply | dc, dc_card | ff_rhigh | 3.3 V, 125 C | values of supply and supply_card |

The seven sized corners are tt, ss, ff, sf, fs, ff_rhigh and ss_rlow. The study does not run sf_rhigh or fs_rlow, the two corners added for the trim's extremes. Every run but span gives its conditions with `--at`, which wins over the conditions of the rows. For the production design the headroom run is

```
signoff sim signoff/ref.toml headroom --schematic -D build=build/study/production/ref --corner tt,ss,ff,sf,fs,ff_rhigh,ss_rlow -j 2 --out build/study/production/runs/headroom --at vdd=2.7 --at temp=-40,125
```

and build/study/tempco_study.md lists every command.

The script reads every figure that a row names from the values that `signoff sim` keeps in spec/values.csv (tempco, tempco_card, tempco_device, supply, supply_card, saturation, trim_range and trim_step). It expects a value of every row of the run's benches at every point of the run, and a point without one is a run that failed or that a check voided, which stops the study. Every operating point of every bench is held to the DC window (simbiasarray README, 'DC window'), so a point outside it voids its run and stops the study too.

The script then compares each value with the limits of signoff/ref.toml and the files it includes, and lists the rows outside them. `signoff sim` exits 1 for a missed binding row, so an exit of 1 with every binding row inside its limits, an exit of 0 with one outside, or any other exit also stops the study. Figures that no row names (the spans at codes 0 and 15, the tt codes, noise_pct and the device of the least margin) come from the same runs' run.log, or command.log for a card bench. The script stops when such a figure is missing, printed twice or not a finite number, when a run's printed temperature differs from the one asked for, or when the least printed margin differs from the saturation value that signoff kept.

The area of a string is an estimate, the sum over its pieces of (l + 2 um of heads) times (w + 1.25 um of spacing), without switches, dummies or routing.

## Results

### Span at tt

The span runs from -40 C to 125 C in % of IREF at 27 C (run span). Each bench searched the tt code at 27 C and found code 9 in every design under every reading.

| Design | Reading | Code 0 | Code 9 | Code 15 |
|---|---|---:|---:|---:|
| production | simulator | 3.91 | 3.79 | 3.69 |
| production | combined card | 5.19 | 6.35 | 7.65 |
| production | device card | 2.42 | 2.87 | 3.38 |
| ratio_1p5 | simulator | 9.04 | 8.55 | 8.06 |
| ratio_1p5 | combined card | 5.61 | 7.62 | 9.95 |
| ratio_1p5 | device card | 2.34 | 2.23 | 3.04 |
| ratio_4 | simulator | 4.46 | 4.29 | 4.12 |
| ratio_4 | combined card | 3.20 | 3.99 | 5.04 |
| ratio_4 | device card | 1.86 | 1.78 | 2.24 |
| xhigh_alone | simulator | 20.49 | 19.70 | 19.00 |
| xhigh_alone | combined card | 15.67 | 18.90 | 22.41 |
| xhigh_alone | device card | 3.16 | 3.79 | 4.79 |

- Every design meets tempco, tempco_card and tempco_device, which hold the span at the tt code within 20 %. The three string designs also stay under 20 % at codes 0 and 15 under every reading.
- xhigh_alone meets the rows with only 0.30 points to spare under the simulator, and its span passes 20 % at code 0 under the simulator and at code 15 under the combined card. On the threshold-referenced loop it missed tempco and tempco_card at the tt code (21.27 % and 22.86 % in the run at 7f02381).
- `size` predicts these spans over -40 C, 27 C and 125 C to within 0.82 points of the 14-temperature simulations, with the largest differences at code 15 (build/study/tempco_study.md gives both).

### Supply, noise, headroom, trim and area

| Figure | Run | production | ratio_1p5 | ratio_4 | xhigh_alone |
|---|---|---:|---:|---:|---:|
| Supply at ff_rhigh, 125 C, simulator (uA) | supply (dc) | 20.53 | 19.62 | 19.96 | 16.51 |
| Supply at ff_rhigh, 125 C, combined card (uA) | supply (dc_card) | 21.91 | 21.83 | 21.00 | 21.38 |
| Noise at tt, 27 C, 10 Hz to 1 MHz (% of IREF) | noise (headroom) | 0.0253 | 0.0235 | 0.0255 | 0.0208 |
| Least margin at tt, 2.7 V (V) | headroom | 0.267 | 0.277 | 0.264 | 0.292 |
| Least margin over the corners, 2.7 V (V) | headroom | 0.188 | 0.198 | 0.185 | 0.212 |
| Largest trim step over the corners (% of 5 uA) | trim | 4.64 | 4.68 | 5.58 | 4.55 |
| Least trim bracket over the corners (% of 5 uA) | trim | 4.83 | 4.96 | 6.84 | 4.61 |
| R_P string area, estimate (um2) | size | 547 | 527 | 600 | 1021 |
| R_C string area, estimate (um2) | size | 6170 | 5580 | 6814 | 217 |
| Both strings, estimate (um2) | size | 6717 | 6107 | 7414 | 1238 |

- The least margin at tt falls at 125 C on IREF's PTAT copy XOPIREF in the string designs, where XOPIOUT1 and XOPIOUT2 read the same, and on IREF's CTAT copy XOCIREF in xhigh_alone. Over the corners it falls at fs and 125 C on the same devices. Every margin is above the 0.05 V of the saturation row.
- The largest step falls at ss_rlow and the least bracket at ff_rhigh in every design.
- The noise figure is the headroom bench's `.noise` result, in which the kit's fully-on trim switches read low.
- The production strings are smaller than on the threshold-referenced loop (7868 um2 in the run at 7f02381), because R_C is about 15 % smaller (635.0 kohm in that run).

Every design meets the supply row with the 3 uA margin under both readings, the noise row with room to spare, and trim_range and trim_step at each of the seven corners. All four miss the stretch row untrimmed at ff_rhigh and 125 C (16.0 % to 24.0 % against 15 %).

## Choice

We keep the production design, with strings at 3:1, in this issue.

- ratio_4 has the narrowest worst span over the three readings. At the tt code it is 2.06 points under production's, and over all three codes 2.61 points under. The 20 % rows do not need it. It costs about 10 % more string area and a larger trim unit, because its res_xhigh_po trim piece sits at the shortest length that passes DRC. Its largest step is 0.94 points above production's and leaves 0.42 % of 5 uA to the 6 % of trim_step, where production keeps 1.36 %.
- ratio_1p5 saves 9 % of the string area and keeps the supply, noise and headroom figures within about 1 uA, 0.002 points and 10 mV of production's. Its worst span at the tt code is 2.20 points above production's, however, and 2.30 points above over all three codes.
- xhigh_alone takes 82 % less string area, but it meets the tempco rows with 0.30 points to spare at the tt code and passes 20 % at codes 0 and 15. That leaves nothing for the extracted netlist on which sign-off will judge the rows.

The trim is sized on nine corners in the next issue (Design review, 'Centred weights and the trim'), and this study runs only seven of them. The 0.42 % that ratio_4's step leaves to its limit at the seven corners is too little to carry into that sizing, while production keeps more than three times as much. We therefore do not trade trim margin for temperature margin that the rows do not ask for now. The next issue weighs 4:1 again together with the nine-corner trim.

## Regenerating

```
make study
```

The target runs studies/tempco_study.py, which sizes, simulates and writes build/study/tempco_study.md in one command, and exits non-zero on a failed or voided run, a missing value or a missing figure. It stops when build/tables does not hold the grid that a design's spec needs, because `size` would rebuild the tables on every core. The card benches call build/venv/bin/python. The run of this note took 3.4 minutes under taskset on six cores.
