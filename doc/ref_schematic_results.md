# ref at the schematic level

The block ref is the PTAT core and the CTAT loop on their resistor strings, the cascode bias leg, the three cascoded summing outputs IREF, IOUT1 and IOUT2, the start-up devices returning through SUVSS, the cap_mim_m3_1 filters from both mirror gates to VDD, and the trim switches on TRIM0 to TRIM3. `size` writes its schematic, build/ref/netlist/ref.spice, from build/ref/sizing.json (doc/sizing.md). Its layout is not drawn, so `signoff run` judges each row on the schematic (items ROW/schematic) and the extracted items stay in signoff/pending.

Every figure below comes from `make tile` and `signoff run signoff/ref.toml` at commit 00134d9 on this machine, read from build/signoff/ref/spec/values.csv with `python -m simbiasarray.results`, unless the line names another run.

## Benches

| Bench | Runs | Rows |
|---|---|---|
| trim | the 16 codes by `alter` on the TRIM sources at 27 C | trim_error, trim_range, trim_step |
| dc | code searched at 27 C, then -40, 27 or 125 C with no reset | supply, ratio_out1, ratio_out2, untrimmed (stretch) |
| tempco | code searched at 27 C, then 14 temperatures from -40 to 125 C in one run | tempco |
| tempco_card | the tempco deck on two copies of the netlist, each res_xhigh_po a plain resistor on the combined or the device card | tempco_card, tempco_device, own rows tempco_card_ratio and tempco_device_ratio |
| dc_card | the dc deck on the same copies, rs of the corner | supply_card, own row supply_card_ratio |
| headroom | the dc bench's search, then |Vds| - |Vdsat| of every device that must be saturated | own row saturation, at 2.7 V, -40 and 125 C |

Each output is held at 1.0 V, and every bench sets nodesets on the loop nodes.

## Rows at every corner

Where a row runs at several temperatures or supplies, the cell gives the worst point of that corner and names it. The margin is the distance inside the nearer limit.

| Row | Limit | tt | ss | ff | sf | fs | ff_rhigh | ss_rlow | Worst |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| trim_error | at most 3 % | 0.744 | 0.512 | 1.019 | 1.237 | 0.305 | 0.685 | 1.104 | 1.237 at sf, margin 1.76 |
| trim_range | at least 3 % | 21.13 | 18.79 | 20.15 | 17.48 | 17.09 | 4.493 | 3.772 | 3.772 at ss_rlow, margin 0.772 |
| trim_step | at most 6 % | 4.483 | 4.584 | 4.378 | 4.290 | 4.673 | 3.808 | 5.423 | 5.423 at ss_rlow, margin 0.577 |
| tempco | at most 20 % | 4.998 | | | | | | | 4.998 at tt, margin 15.0 |
| tempco_card | at most 20 % | 5.336 | | | | | | | 5.336 at tt, margin 14.7 |
| tempco_device | at most 20 % | 1.918 | | | | | | | 1.918 at tt, margin 18.1 |
| supply | at most 30 uA | 21.34 (-40 C) | 21.17 (-40 C) | 21.54 (-40 C) | 20.99 (-40 C) | 21.08 (-40 C) | 21.48 (-40 C) | 21.27 (-40 C) | 21.54 at ff, -40 C, margin 8.46 |
| supply_card | at most 30 uA | 21.77 (125 C) | 21.61 (125 C) | 21.94 (125 C) | 21.40 (125 C) | 21.47 (125 C) | 22.07 (125 C) | 21.61 (125 C) | 22.07 at ff_rhigh, 125 C, margin 7.93 |
| ratio_out1 | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000, margin 0.02 |
| ratio_out2 | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000, margin 0.02 |
| saturation (own) | at least 0.05 V | 0.187 (-40 C) | 0.114 (-40 C) | 0.260 (-40 C) | 0.098 (-40 C) | 0.085 (-40 C) | 0.262 (-40 C) | 0.111 (-40 C) | 0.085 at fs, -40 C, 2.7 V, margin 0.035 |
| tempco_card_ratio (own) | 0.774 to 0.794 | 0.7839 | | | | | | | margin 0.0099 |
| tempco_device_ratio (own) | 0.872 to 0.892 | 0.8819 | | | | | | | margin 0.0099 |
| supply_card_ratio (own) | 0.76 to 0.81 | 0.7839 | 0.7839 | 0.7839 | 0.7839 | 0.7839 | 0.7690 | 0.7987 | 0.7690 at ff_rhigh, margin 0.009 |
| untrimmed (stretch) | at most 15 % | 3.08 (125 C) | 4.81 (-40 C) | 5.93 (125 C) | 8.10 (125 C) | 6.97 (-40 C) | 18.40 (125 C) | 23.85 (-40 C) | 23.85 at ss_rlow, -40 C, missed |

- The ratio rows read 1.000 because the schematic run has no mismatch. Their sigma rows need the match bench (pending ref:spec:ratio_sigma_out1 and ratio_sigma_out2).
- The untrimmed row is a stretch row. At the default code, which is the tt code 9, the resistor corners sit 18 % and 24 % away from 5 uA, which is what the trim is for.
- The supply at the simulator's reading is worst at -40 C, where the start-up inverters draw most. Under the combined card it is worst at 125 C at ff_rhigh, the case the budget is closed at.

## Trim

| Corner | Code | IREF at code 0 (uA) | IREF at code 15 (uA) | trim_error margin (%) | trim_range margin (%) | trim_step margin (%) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 9 | 3.944 | 6.176 | 2.26 | 18.13 | 1.52 |
| ss | 8 | 4.061 | 6.344 | 2.49 | 15.79 | 1.42 |
| ff | 10 | 3.828 | 6.007 | 1.98 | 17.15 | 1.62 |
| sf | 10 | 3.741 | 5.874 | 1.76 | 14.48 | 1.71 |
| fs | 7 | 4.145 | 6.474 | 2.69 | 14.09 | 1.33 |
| ff_rhigh | 14 | 3.330 | 5.225 | 2.31 | 1.49 | 2.19 |
| ss_rlow | 2 | 4.811 | 7.512 | 1.90 | 0.77 | 0.58 |

The trim rows bind at the resistor corners: trim_range at ss_rlow, where code 0 sits 3.77 % under 5 uA, and trim_step at ss_rlow, where the step from code 14 to 15 is 5.42 % of 5 uA (7.241 to 7.512 uA). The codes and currents agree with `size`'s prediction (doc/sizing.md) within 0.3 %.

## Temperature

| Span at tt, -40 to 125 C (%) | Simulator | Combined card | Device card |
|---|---:|---:|---:|
| code 0 | 5.68 | 4.02 | 1.51 |
| code 9 (tt) | 5.00 | 5.34 | 1.92 |
| code 15 | 4.38 | 6.84 | 2.62 |

The code-0 and code-15 spans are printed by the same tempco and tempco_card runs (span_code0_pct, span_code15_pct and their device forms). Every tempco_card and dc_card run replaced 17 res_xhigh_po instances, all of model sky130_fd_pr__res_xhigh_po_0p35, which equals sizing.json's count, and found no dummy.

## Headroom at 2.7 V

| Corner | Least at -40 C (V) | Device | M7 at -40 C (V) | Least at 125 C (V) | Device |
|---|---:|---|---:|---:|---|
| tt | 0.187 | M6 | 0.269 | 0.347 | IREF's mirror |
| ss | 0.113 | M6 | 0.190 | 0.385 | IREF's mirror |
| ff | 0.260 | M6 | 0.349 | 0.309 | IREF's mirror |
| sf | 0.098 | M7 | 0.098 | 0.408 | IREF's mirror |
| fs | 0.085 | CTAT copy MP3 | 0.444 | 0.284 | IREF's mirror |
| ff_rhigh | 0.262 | M6 | 0.350 | 0.307 | IREF's mirror |
| ss_rlow | 0.111 | M6 | 0.189 | 0.384 | IREF's mirror |

- The cascode bias leg binds at -40 C, not at 125 C. M7's least margin is 0.098 V at sf, where the thick-oxide pfets of its two diodes are slowest, and the output cascodes keep at least 0.397 V.
- The headroom bench also prints IREF's current noise from 10 Hz to 1 MHz at the trimmed code, 0.018 % of IREF at tt, -40 C, 2.7 V. It is not the noise row, whose bench must count the on trim switches and the res_xhigh_po bodies at their resistor-equivalent noise (pending ref:spec:noise).

## Faults

The planted patch tests/faults/skip_card_swap.patch leaves every kit res_xhigh_po in the card copies while the count still reads 17. `signoff run` catches it through the own rows tempco_card_ratio (0.9969 at tt) and supply_card_ratio (0.9968 to 0.9970 at all 21 points), because with the kit resistors the ratio is that of the heads alone. The card rows themselves cannot catch it: with the kit resistors the copies read as the simulator does (tempco 5.00 %, supply at most 21.54 uA above), far inside both limits, which is why the ratio rows exist. The two [[fault]] entries therefore name the ratio rows.
