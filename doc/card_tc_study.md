# res_xhigh_po temperature coefficient study

## Circuit

The study uses the plain PTAT core (M1 5/2, M2 of four 5/2 units, 10/4 pfet mirror, R_P of l = 2.41 um) and a threshold-referenced loop (M5 5/2, follower M6 10/2, R_C of l = 80 um), both on sky130_fd_pr__res_xhigh_po_0p35 at tt and 3.3 V. These are study circuits, not the sized design. Each loop's current is read in its resistor, which is the leg that the diode-connected pfet of its mirror copies to the outputs.

## Resistor model

In `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice`, subcircuit `sky130_fd_pr__res_xhigh_po`, the body resistor `rbody t1 t2 resbody r = {...}` is an expression of v(t1,t2) and v(sub,r1). Its card is

```
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
```

With sw_sky130_fd_pr__res_xhigh_po_rs = 2000 at tt this gives tc1 = -2.47e-3/K and tc2 = 2.7e-6/K². ngspice turns a resistor whose value depends on node voltages into a behavioural source and ignores the card's tc1 and tc2 for it, so the body has no temperature coefficient. The two heads use the card `reshead` (tc1 = -4.3e-4, tc2 = -1.3e-5) and keep their coefficients, so the kit resistor moves by only a fraction of a percent over temperature.

## Method

We run the two loops twice over -40, -10, 27, 60, 90 and 125 C.

- **kit.** Both resistors are the kit's res_xhigh_po as ngspice evaluates it. The output weights are fitted on this run by least squares to a flat 5 uA.
- **card.** Each res_xhigh_po is replaced by a plain ngspice resistor that takes the card's tc1 and tc2 with tnom = 25 C. Its value is the kit resistor's 27 C value divided by the card's factor at 27 C, so both runs agree exactly at 27 C. The weights are those of the kit run.

The heads get the body's coefficients in the card run. They are about 1 % of R_P, so this overstates the effect slightly.

The script exits non-zero when ngspice logs an Error line, when a temperature point or one of its values is missing, or when an op point reuses the previous plot. Each run has its own folder under build/studies/ and one thread.

```
PDK_ROOT=/opt/pdk build/venv/bin/python studies/card_tc_sum.py
```

## Results

The 27 C resistances are 17562.7 ohm for R_P and 589857.7 ohm for R_C. The fitted weights are 0.2377 on PTAT and 2.6042 on CTAT.

| Temp (C) | kit PTAT (uA) | kit CTAT (uA) | kit sum (uA) | card PTAT (uA) | card CTAT (uA) | card sum (uA) |
|---:|---:|---:|---:|---:|---:|---:|
| -40 | 3.4082 | 1.6131 | 5.0109 | 2.7012 | 1.3557 | 4.1726 |
| -10 | 3.9751 | 1.5568 | 4.9990 | 3.4785 | 1.4122 | 4.5044 |
| 27 | 4.7232 | 1.4855 | 4.9912 | 4.7231 | 1.4855 | 4.9912 |
| 60 | 5.4383 | 1.4202 | 4.9911 | 6.1973 | 1.5540 | 5.5199 |
| 90 | 6.1306 | 1.3592 | 4.9969 | 7.9255 | 1.6181 | 6.0975 |
| 125 | 6.9925 | 1.2860 | 5.0109 | 10.5837 | 1.6939 | 6.9267 |

| Ratio to 27 C | kit, -40 C | kit, 125 C | card, -40 C | card, 125 C |
|---|---:|---:|---:|---:|
| R_P | 0.9997 | 0.9978 | 1.1778 | 0.7839 |
| PTAT leg | 0.7216 | 1.4805 | 0.5719 | 2.2408 |
| CTAT leg | 1.0859 | 0.8657 | 0.9126 | 1.1402 |
| sum | 1.0039 | 1.0039 | 0.8360 | 1.3878 |

| Figure | kit | card |
|---|---:|---:|
| sum span, -40 to 125 C, in % of 27 C | 0.40 | 55.18 |
| three outputs at 125 C, 5 uA each at 27 C (uA) | 15.06 | 20.82 |

## What it means

With the card's coefficients the sum fitted on the kit spans more than twice the 20 % of the tempco row, so the weights that flatten the output in ngspice do not flatten it on a resistor that follows its card. The CTAT loop turns PTAT because Vgs falls more slowly than R, and the PTAT core rises much faster because its current goes roughly as 1/R². On the supply row the three outputs alone take almost 6 uA more at 125 C, and the core legs rise by the ratios above, so the 15 uA of outputs within the 30 uA budget no longer holds. The tempco and supply rows are judged on the kit as ngspice evaluates it, and this study gates nothing yet. It shows how far silicon that follows the card could sit from what those rows pass.
