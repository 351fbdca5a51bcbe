# Temperature study of the resistor strings

We compare four sizings of ref that differ in how R_P and R_C are made, and choose one. Each design is sized by `size` with its PTAT and CTAT weights centred between the three readings of res_xhigh_po, and simulated on its schematic by `signoff sim` at tt from -40 C to 125 C under the simulator, the combined card and the device card. Every figure in this note comes from one run of studies/tempco_study.py, the script that `make study` runs, on 2026-12-25. It ran on an export of commit 7f02381 with the script as changed in this step, against the build/tables of that day's `make tile`, and took 3.6 minutes. Each table names the run of the script that made it. The three refusals below are older and come from `size ref` at commit fb9bf95 on a copy of specs/ibias_5u.toml with the keys named, and the two audit figures under Card readings were not rerun here.

## Designs

| Design | Spec | Strings | Other changes from specs/ibias_5u.toml |
|---|---|---|---|
| production | specs/ibias_5u.toml | res_high_po over res_xhigh_po at 3:1 | none |
| ratio_1p5 | studies/specs/ratio_1p5.toml | 1.5:1 | none |
| ratio_4 | studies/specs/ratio_4.toml | 4:1 | trim.units scanned from 0.029 |
| xhigh_alone | studies/specs/xhigh_alone.toml | res_xhigh_po alone, apart from R_P's trim segments | core.current_ua = 0.3 |

R_P's trim segments are res_high_po in every design. The other keys are those of the production spec.

- ratio_4 cannot use the production trim units. With strings.high_ratio = 4 and a unit of 0.027 of R_C, the res_xhigh_po piece of R_C's trim unit is 3265 ohm, which needs l = 0.47 um, under the 0.505 um that passes DRC, so `size` refuses it. Its spec scans units from 0.029.
- A 5:1 string (strings.high_ratio = 5) is refused for the same reason, a 2721 ohm piece of 0.40 um, and is not in the study. It would need res_xhigh_po_0p69, and build/tables holds only res_xhigh_po_0p35 and res_high_po_1p41.
- xhigh_alone is the baseline without strings, drawn with strings.high_ratio = 0. Centring puts under 1 % of the output on the PTAT core (0.4 % to 0.6 % over the unit counts that `size` tries). With the production core of 1.2 uA, one PTAT output unit over twelve diode units still gives 2.0 %, outside the 1 % tolerance of `size`, so the core runs at 0.3 uA.

The sized designs (run size):

| Design | Core (uA per leg) | CTAT (uA) | R_P (kohm) | R_C (kohm) | PTAT share | Output units (PTAT, CTAT, diode) | Trim unit, centre |
|---|---:|---:|---:|---:|---:|---|---|
| production | 1.097 | 1.371 | 50.23 | 635.0 | 0.324 | 3, 5, 2 | 0.028, 8.9 |
| ratio_1p5 | 1.230 | 1.537 | 48.04 | 571.3 | 0.242 | 2, 5, 2 | 0.029, 9.1 |
| ratio_4 | 1.098 | 1.373 | 53.07 | 634.2 | 0.324 | 3, 5, 2 | 0.029, 9.3 |
| xhigh_alone | 0.307 | 1.537 | 180.51 | 571.5 | 0.015 | 1, 13, 4 | 0.0295, 9.1 |

## Card readings

The simulator reading is res_xhigh_po as ngspice evaluates the kit's combined models. The two card readings come from the tempco_card and dc_card benches (src/simbiasarray/card.py), which run the bench's deck on copies of the netlist.

- Each res_xhigh_po instance line becomes one plain resistor. Its value is the whole kit subcircuit's resistance, body and heads together, which an ngspice probe of each geometry measures at 27 C and 50 mV on the corner's sign-off models.
- The device-card copy keeps that 27 C value and gives every replaced line the per-device card's coefficients (tc1 = -1.47e-3, tc2 = 2.7e-6) at ngspice's nominal 27 C. The heads therefore drift with the body's coefficients.
- The combined-card copy gives every line tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 at tnom = 25 C, with its value divided by the card's factor at 27 C, so that it also keeps its 27 C value.

The audit that opened this step simulated the production design a second time, with the kit's per-device models in place of the device card, and read 1.51 % at the same code against the 1.92 % of tempco_device. With an edited combined card it read 5.24 % against the 5.36 % of tempco_card. Both comparison figures are those of the `signoff run` at e51ab42 (ref at the schematic level, 'Temperature'), and both audit figures are the audit's own. We did not rerun either.

## Method

studies/tempco_study.py sizes each design into build/study/DESIGN/ref against build/tables, two at a time with `--workers 1`, so that the trim curves of `size` run one ngspice process each. It then makes five `signoff sim` calls for each design on its schematic, one after the other, each with `-j 2`.

| Run | Benches | Corners | Conditions | Figures taken |
|---|---|---|---|---|
| size | | | | string pieces, for the area estimate |
| span | tempco, tempco_card | tt | 3.3 V, the benches' own sweep from -40 C to 125 C | values of tempco, tempco_card and tempco_device at the tt code; printed spans at codes 0 and 15 |
| noise | headroom | tt | 3.3 V, 27 C | printed noise_pct |
| trim | trim | all seven | 3.3 V, 27 C | values of trim_step and trim_range |
| headroom | headroom | all seven | 2.7 V, -40 C and 125 C | values of saturation; the device with the least printed margin |
| supply | dc, dc_card | ff_rhigh | 3.3 V, 125 C | values of supply and supply_card |

Every run but span gives its conditions with `--at`, which wins over the conditions of the rows. For the production design the headroom run is

```
signoff sim signoff/ref.toml headroom --schematic -D build=build/study/production/ref --corner tt,ss,ff,sf,fs,ff_rhigh,ss_rlow -j 2 --out build/study/production/runs/headroom --at vdd=2.7 --at temp=-40,125
```

and build/study/tempco_study.md lists every command.

The script reads every figure that a row names from the values that `signoff sim` keeps in spec/values.csv (tempco, tempco_card, tempco_device, supply, supply_card, saturation, trim_range and trim_step). It expects a value of every row of the run's benches at every point of the run, and a point without one is a run that failed or that a check voided, which stops the study.

The script then compares each value with the limits of signoff/ref.toml and the files it includes, and lists the rows outside them. `signoff sim` exits 1 for a missed binding row, so an exit of 1 with every binding row inside its limits, an exit of 0 with one outside, or any other exit also stops the study. Figures that no row names (the spans at codes 0 and 15, the tt codes, noise_pct and the device of the least margin) come from the same runs' run.log, or command.log for a card bench. The script stops when such a figure is missing, printed twice or not a finite number, when a run's printed temperature differs from the one asked for, or when the least printed margin differs from the saturation value that signoff kept.

The area of a string is an estimate, the sum over its pieces of (l + 2 um of heads) times (w + 1.25 um of spacing), without switches, dummies or routing.

## Results

### Span at tt

The span runs from -40 C to 125 C in % of IREF at 27 C (run span). Each bench searched the tt code at 27 C and found code 9 in every design under every reading.

| Design | Reading | Code 0 | Code 9 | Code 15 |
|---|---|---:|---:|---:|
| production | simulator | 5.65 | 4.97 | 4.36 |
| production | combined card | 4.02 | 5.36 | 6.86 |
| production | device card | 1.48 | 1.92 | 2.62 |
| ratio_1p5 | simulator | 9.30 | 8.39 | 7.60 |
| ratio_1p5 | combined card | 6.83 | 8.88 | 10.93 |
| ratio_1p5 | device card | 1.53 | 2.27 | 3.25 |
| ratio_4 | simulator | 5.32 | 4.43 | 3.63 |
| ratio_4 | combined card | 2.81 | 4.09 | 5.63 |
| ratio_4 | device card | 1.75 | 1.51 | 2.27 |
| xhigh_alone | simulator | 22.22 | 21.27 | 20.54 |
| xhigh_alone | combined card | 21.93 | 22.86 | 23.61 |
| xhigh_alone | device card | 3.27 | 3.85 | 4.38 |

Every string design stays under the 20 % of the tempco rows at all three codes under every reading. xhigh_alone misses tempco and tempco_card, close to the 21.4 %, 4.0 % and 23.7 % that shared/studies/resistor_pair.py gives for res_xhigh_po alone with centred weights under the simulator, the device card and the combined card. `size` predicts these spans over -40 C, 27 C and 125 C to within 0.81 points of the 14-temperature simulations (build/study/tempco_study.md gives both).

### Supply, noise, headroom, trim and area

| Figure | Run | production | ratio_1p5 | ratio_4 | xhigh_alone |
|---|---|---:|---:|---:|---:|
| Supply at ff_rhigh, 125 C, simulator (uA) | supply (dc) | 20.77 | 21.12 | 20.62 | 17.65 |
| Supply at ff_rhigh, 125 C, combined card (uA) | supply (dc_card) | 22.16 | 23.61 | 21.76 | 23.35 |
| Noise at tt, 27 C, 10 Hz to 1 MHz (% of IREF) | noise (headroom) | 0.0198 | 0.0190 | 0.0228 | 0.0156 |
| Least margin at tt, 2.7 V (V) | headroom | 0.187 | 0.158 | 0.189 | 0.258 |
| Least margin over the corners, 2.7 V (V) | headroom | 0.085 | 0.058 | 0.080 | 0.087 |
| Largest trim step over the corners (% of 5 uA) | trim | 5.42 | 5.66 | 5.65 | 5.73 |
| Least trim bracket over the corners (%) | trim | 3.77 | 3.89 | 3.72 | 3.59 |
| R_P string area, estimate (um2) | size | 638 | 518 | 704 | 1123 |
| R_C string area, estimate (um2) | size | 7230 | 5340 | 7835 | 219 |
| Both strings, estimate (um2) | size | 7868 | 5857 | 8539 | 1342 |

- The least margin at tt falls at -40 C on the follower M6 (xm6_1) in the string designs and on the bias leg's M7 (xm7_1) in xhigh_alone. Over the corners it falls at fs and -40 C on the CTAT mirror device MP3 (xmp3_1) in the string designs, and at sf and -40 C on M7 in xhigh_alone. All margins are positive.
- The largest step falls at ss_rlow in every design. The least bracket falls at ss_rlow in production and ratio_1p5, and at ff_rhigh in ratio_4 and xhigh_alone.
- The noise figure is the headroom bench's `.noise` result, in which the kit's fully-on trim switches read low.

Every design meets the supply row with the 3 uA margin under both readings, the noise row with room to spare, and trim_range and trim_step at every corner. All four miss the stretch row untrimmed at ff_rhigh and 125 C (18.4 % to 28.1 % against 15 %).

## Choice

We keep the production design, with strings at 3:1.

- ratio_4 narrows the worst span over the readings and codes by 1.2 points, which the 20 % rows do not need. It costs 9 % more string area, and R_C's trim unit can only just be drawn, so its trim unit is larger and its largest step lies 0.23 points closer to 6 %.
- ratio_1p5 saves 26 % of the string area, but its worst span rises by 4.1 points under the combined card, it draws 1.5 uA more under that card, and its least headroom margin over the corners is 27 mV lower.
- xhigh_alone misses the tempco rows under the simulator and the combined card.

The figures do not argue against the production strings on any row that the study covers.

## Regenerating

```
make study
```

The target runs studies/tempco_study.py, which sizes, simulates and writes build/study/tempco_study.md in one command, and exits non-zero on a failed or voided run, a missing value or a missing figure. It stops when build/tables does not hold the grid that a design's spec needs, because `size` would rebuild the tables on every core. The card benches call build/venv/bin/python. The run of this note took 3.6 minutes on this machine.
