# ref at the schematic level

The block ref is the PTAT core and the CTAT loop on their resistor strings, the cascode bias leg, the three cascoded summing outputs IREF, IOUT1 and IOUT2, the start-up devices with their sense inverters returning through SUVSS, the cap_mim_m3_1 filters from both mirror gates, the cascode gate VC and both sense nodes to VDD, and the trim switches on TRIM0 to TRIM3. `size` writes its schematic, build/ref/netlist/ref.spice, from build/ref/sizing.json (Production sizing of ref). Its layout is not drawn, so `signoff run` judges each row on the schematic (items ROW/schematic) and the extracted items stay in signoff/pending.

Every figure below comes from `make tile` and `signoff run signoff/ref.toml` at commit e51ab42 on this machine, read from build/signoff/ref/spec/values.csv with `python -m simbiasarray.results` or from the run logs under build/signoff/ref/spec, unless the line names another run. That run passed every schematic item (27 of 51 items; the other 24 are the extracted items of ref, which has no layout) and caught all four faults.

## Benches

| Bench | Runs | Rows |
|---|---|---|
| trim | the 16 codes by `alter` on the TRIM sources at 27 C | trim_error, trim_range, trim_step |
| dc | code searched at 27 C, then -40, 27 or 125 C with no reset | supply, ratio_out1, ratio_out2, untrimmed (stretch) |
| tempco | code searched at 27 C, then 14 temperatures from -40 to 125 C in one run | tempco |
| tempco_card | the tempco deck on two copies of the netlist, each res_xhigh_po a plain resistor of its 27 C value on the sign-off models, heads included, carrying the combined or the device card's coefficients | tempco_card, tempco_device, own rows tempco_card_ratio and tempco_device_ratio |
| dc_card | the dc deck on copies made in the same way, the combined card at rs of the corner | supply_card, own row supply_card_ratio |
| headroom | the dc bench's search, then |Vds| - |Vdsat| of every device that must be saturated | own row saturation, at 2.7 V, -40 and 125 C |
| startup | all nodes at 0 V, VDD ramped in 1 us, 10 us, 100 us or 1 ms, the TRIM pins at bit times VDD, Gear integration at ramp/1000 (at least 10 ns) to 2 x ramp + 30 us; every node of the block checked against -0.5 V to 4 V | startup_settle, startup_off, own row startup_dc |
| noise | `.noise` from 10 Hz to 1 MHz at the trimmed code on the kit netlist and on three copies (on switches as resistors, res_xhigh_po as plain resistors, both) | noise, own rows noise_switch_resistor, noise_xhigh_plain, noise_counted |
| match | the dc bench's search in each of 30 mismatch samples at tt | ratio_sigma_out1, ratio_sigma_out2 |
| line | TRIM pins at bit times VDD, IREF at 2.7, 3.3 and 3.6 V, then I(SUVSS) at 3.6 V at the trimmed code and code 0 | line (stretch), own row startup_release |
| psrr | the symmetric difference over 3.25 V to 3.35 V, `.ac` at 1 Hz beside it, and the difference again with the TRIM pins held at 3.3 V | psrr (stretch) |

Each output is held at 1.0 V, and every bench sets nodesets on the loop nodes.

## Rows at every corner

Where a row runs at several temperatures, supplies or ramps, the cell gives the worst point of that corner and names it. The margin is the distance inside the nearer limit, negative where the row is missed.

| Row | Limit | tt | ss | ff | sf | fs | ff_rhigh | ss_rlow | Worst |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| trim_error | at most 3 % | 0.7422 | 0.5118 | 1.019 | 1.236 | 0.3054 | 0.6852 | 1.104 | 1.236 at sf, margin 1.76 |
| trim_range | at least 3 % | 21.12 | 18.79 | 20.15 | 17.48 | 17.09 | 4.493 | 3.772 | 3.772 at ss_rlow, margin 0.772 |
| trim_step | at most 6 % | 4.483 | 4.584 | 4.378 | 4.29 | 4.673 | 3.808 | 5.423 | 5.423 at ss_rlow, margin 0.577 |
| tempco | at most 20 % | 4.974 |  |  |  |  |  |  | 4.974 at tt, margin 15 |
| tempco_card | at most 20 % | 5.359 |  |  |  |  |  |  | 5.359 at tt, margin 14.6 |
| tempco_device | at most 20 % | 1.918 |  |  |  |  |  |  | 1.918 at tt, margin 18.1 |
| supply | at most 30 uA | 21.43 (temp=-40) | 21.24 (temp=-40) | 21.64 (temp=-40) | 21.07 (temp=-40) | 21.17 (temp=-40) | 21.57 (temp=-40) | 21.34 (temp=-40) | 21.64 at ff temp=-40, margin 8.36 |
| supply_card | at most 30 uA | 21.85 (temp=125) | 21.68 (temp=125) | 22.03 (temp=125) | 21.48 (temp=125) | 21.56 (temp=125) | 22.16 (temp=125) | 21.68 (temp=125) | 22.16 at ff_rhigh temp=125, margin 7.84 |
| startup_settle | at most 3 % | 0.0001257 (ramp=10u temp=-40) | 0.003147 (ramp=100u temp=125) | 0.0004145 (ramp=100u temp=125) | 0.0011 (ramp=100u temp=27) | 0.0005263 (ramp=1m temp=125) | 0.0004546 (ramp=100u temp=125) | 0.00303 (ramp=1u temp=125) | 0.003147 at ss ramp=100u temp=125, margin 3 |
| startup_off | at most 50 nA | 5.05e-05 (ramp=1u temp=125) | 2.807e-05 (ramp=1u temp=125) | 9.665e-05 (ramp=1u temp=125) | 0.0002696 (ramp=1u temp=125) | 9.374e-06 (ramp=1u temp=125) | 9.666e-05 (ramp=1u temp=125) | 2.806e-05 (ramp=1u temp=125) | 0.0002696 at sf ramp=1u temp=125, margin 50 |
| ratio_out1 | at least 0.98 and at most 1.02 | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 at tt temp=-40, margin 0.02 |
| ratio_out2 | at least 0.98 and at most 1.02 | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 at tt temp=-40, margin 0.02 |
| ratio_sigma_out1 | at most 0.01 | 0.003728 (sigma of 30 samples) |  |  |  |  |  |  | 0.003728 at tt, sigma of 30 samples, margin 0.00627 |
| ratio_sigma_out2 | at most 0.01 | 0.002932 (sigma of 30 samples) |  |  |  |  |  |  | 0.002932 at tt, sigma of 30 samples, margin 0.00707 |
| noise | at most 0.5 % | 0.02245 (temp=125) | 0.02212 (temp=125) | 0.02279 (temp=125) | 0.02312 (temp=125) | 0.02212 (temp=125) | 0.02253 (temp=125) | 0.02235 (temp=125) | 0.02312 at sf temp=125, margin 0.477 |
| untrimmed (stretch) | at most 15 % | 3.054 (temp=125) | 4.809 (temp=-40) | 5.902 (temp=125) | 8.076 (temp=125) | 6.971 (temp=-40) | 18.38 (temp=125) | 23.85 (temp=-40) | 23.85 at ss_rlow temp=-40, margin -8.85 |
| line (stretch) | at most 1 % | 0.9513 | 0.9516 | 0.958 | 0.9865 | 0.8485 | 1.069 | 0.7044 | 1.069 at ff_rhigh, margin -0.0689 |
| psrr (stretch) | at least 60 dB | 40.15 | 40.21 | 40.05 | 39.81 | 41.12 | 39.17 | 42.54 | 39.17 at ff_rhigh, margin -20.8 |
| saturation (own) | at least 0.05 V | 0.1868 (temp=-40 vdd=2.7) | 0.1135 (temp=-40 vdd=2.7) | 0.2596 (temp=-40 vdd=2.7) | 0.09834 (temp=-40 vdd=2.7) | 0.08477 (temp=-40 vdd=2.7) | 0.2618 (temp=-40 vdd=2.7) | 0.111 (temp=-40 vdd=2.7) | 0.08477 at fs temp=-40 vdd=2.7, margin 0.0348 |
| startup_dc (own) | at least 4 and at most 6 uA | 4.847 (ramp=1u temp=125) | 4.839 (ramp=1u temp=125) | 4.858 (ramp=1u temp=125) | 4.746 (ramp=1u temp=125) | 4.8 (ramp=1u temp=125) | 4.842 (ramp=1u temp=125) | 4.876 (ramp=1u temp=125) | 4.746 at sf ramp=1u temp=125, margin 0.746 |
| startup_release (own) | at most 50 nA | 5.459e-05 (temp=125) | 2.987e-05 (temp=125) | 0.0001065 (temp=125) | 0.0002931 (temp=125) | 1.005e-05 (temp=125) | 0.0001099 (temp=125) | 2.924e-05 (temp=125) | 0.0002931 at sf temp=125, margin 50 |
| noise_switch_resistor (own) | at most 0.5 % | 0.02251 (temp=125) | 0.02216 (temp=125) | 0.02286 (temp=125) | 0.0232 (temp=125) | 0.02216 (temp=125) | 0.02263 (temp=125) | 0.02236 (temp=125) | 0.0232 at sf temp=125, margin 0.477 |
| noise_xhigh_plain (own) | at most 0.5 % | 0.02298 (temp=125) | 0.02262 (temp=125) | 0.02334 (temp=125) | 0.02369 (temp=125) | 0.0226 (temp=125) | 0.02313 (temp=125) | 0.0228 (temp=125) | 0.02369 at sf temp=125, margin 0.476 |
| noise_counted (own) | at most 0.5 % | 0.02303 (temp=125) | 0.02266 (temp=125) | 0.02341 (temp=125) | 0.02376 (temp=125) | 0.02264 (temp=125) | 0.02322 (temp=125) | 0.02282 (temp=125) | 0.02376 at sf temp=125, margin 0.476 |
| tempco_card_ratio (own) | at least 0.774 and at most 0.794 | 0.7839 |  |  |  |  |  |  | 0.7839 at tt, margin 0.00986 |
| tempco_device_ratio (own) | at least 0.872 and at most 0.892 | 0.8819 |  |  |  |  |  |  | 0.8819 at tt, margin 0.00987 |
| supply_card_ratio (own) | at least 0.76 and at most 0.81 | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.769 (temp=-40) | 0.7987 (temp=-40) | 0.769 at ff_rhigh temp=-40, margin 0.00902 |

- The ratio rows read 1.000 because the schematic run has no mismatch. The match bench gives their spread (Matching).
- The untrimmed row is a stretch row. At the default code, which is the tt code 9, the resistor corners sit 18 % and 24 % away from 5 uA, which is what the trim is for.
- The supply at the simulator's reading is worst at -40 C, where the start-up inverters draw most. Under the combined card it is worst at 125 C at ff_rhigh, the case the budget is closed at.
- The line and psrr stretch rows are missed (Line and PSRR).

## The nine corners

The lock added sf_rhigh and fs_rlow, where the trim's range is least, and every bench now holds each operating point to the DC window (README, 'DC window'). The table below is `signoff run signoff/ref.toml` inside `.ci/run` on a clean clone of ecfc671 with an empty HOME, pinned to cores 2 to 7, read with `python -m simbiasarray.results`. It ended SIGNOFF OPEN on pending rows only.

| Row | Limit | tt | ss | ff | sf | fs | ff_rhigh | ss_rlow | sf_rhigh | fs_rlow | Worst |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| trim_error | at most 3 % | 0.7422 | 0.5118 | 1.019 | 1.236 | 0.3054 | 0.6852 | 1.104 | 1.575 | 0.625 | 1.575 at sf_rhigh, margin 1.42 |
| trim_range | at least 3 % | 21.12 | 18.79 | 20.15 | 17.48 | 17.09 | 4.493 | 3.772 | 2.153 | 1.8 | 1.8 at fs_rlow, margin -1.2 |
| trim_step | at most 6 % | 4.483 | 4.584 | 4.378 | 4.29 | 4.673 | 3.808 | 5.423 | 3.728 | 5.526 | 5.526 at fs_rlow, margin 0.474 |
| tempco | at most 20 % | 4.974 |  |  |  |  |  |  |  |  | 4.974 at tt, margin 15 |
| tempco_card | at most 20 % | 5.359 |  |  |  |  |  |  |  |  | 5.359 at tt, margin 14.6 |
| tempco_device | at most 20 % | 1.918 |  |  |  |  |  |  |  |  | 1.918 at tt, margin 18.1 |
| supply | at most 30 uA | 21.43 (temp=-40) | 21.24 (temp=-40) | 21.64 (temp=-40) | 21.07 (temp=-40) | 21.17 (temp=-40) | 21.57 (temp=-40) | 21.34 (temp=-40) | 21 (temp=-40) | 21.34 (temp=-40) | 21.64 at ff temp=-40, margin 8.36 |
| supply_card | at most 30 uA | 21.85 (temp=125) | 21.68 (temp=125) | 22.03 (temp=125) | 21.48 (temp=125) | 21.56 (temp=125) | 22.16 (temp=125) | 21.68 (temp=125) | 21.6 (temp=125) | 21.63 (temp=125) | 22.16 at ff_rhigh temp=125, margin 7.84 |
| startup_settle | at most 3 % | 0.0001257 (ramp=10u temp=-40) | 0.003147 (ramp=1m temp=125) | 0.0004145 (ramp=10u temp=125) | 0.0011 (ramp=1u temp=27) | 0.0005263 (ramp=100u temp=125) | 0.0004546 (ramp=100u temp=125) | 0.00303 (ramp=1u temp=125) | 0.001057 (ramp=100u temp=27) | 0.0004623 (ramp=1m temp=125) | 0.003147 at ss ramp=1m temp=125, margin 3 |
| startup_off | at most 50 nA | 5.05e-05 (ramp=10u temp=125) | 2.807e-05 (ramp=1u temp=125) | 9.665e-05 (ramp=1u temp=125) | 0.0002696 (ramp=1u temp=125) | 9.373e-06 (ramp=1m temp=125) | 9.666e-05 (ramp=1u temp=125) | 2.806e-05 (ramp=1u temp=125) | 0.0002696 (ramp=1u temp=125) | 9.366e-06 (ramp=100u temp=125) | 0.0002696 at sf_rhigh ramp=1u temp=125, margin 50 |
| ratio_out1 | at least 0.98 and at most 1.02 | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 at tt temp=-40, margin 0.02 |
| ratio_out2 | at least 0.98 and at most 1.02 | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 at tt temp=-40, margin 0.02 |
| ratio_sigma_out1 | at most 0.01 | 0.003728 (sigma of 30 samples) |  |  |  |  |  |  |  |  | 0.003728 at tt, sigma of 30 samples, margin 0.00627 |
| ratio_sigma_out2 | at most 0.01 | 0.002932 (sigma of 30 samples) |  |  |  |  |  |  |  |  | 0.002932 at tt, sigma of 30 samples, margin 0.00707 |
| noise | at most 0.5 % | 0.02245 (temp=125) | 0.02212 (temp=125) | 0.02279 (temp=125) | 0.02312 (temp=125) | 0.02212 (temp=125) | 0.02253 (temp=125) | 0.02235 (temp=125) | 0.02285 (temp=125) | 0.02232 (temp=125) | 0.02312 at sf temp=125, margin 0.477 |
| untrimmed | at most 15 % | 3.054 (temp=125) | 4.809 (temp=-40) | 5.902 (temp=125) | 8.076 (temp=125) | 6.971 (temp=-40) | 18.38 (temp=125) | 23.85 (temp=-40) | 20.3 (temp=125) | 26.37 (temp=-40) | 26.37 at fs_rlow temp=-40, margin -11.4 |
| line | at most 1 % | 0.9513 | 0.9516 | 0.958 | 0.9865 | 0.8485 | 1.069 | 0.7051 | 1.099 | 0.6591 | 1.099 at sf_rhigh, margin -0.0987 |
| psrr | at least 60 dB | 40.15 | 40.21 | 40.05 | 39.81 | 41.12 | 39.17 | 42.54 | 38.93 | 43.08 | 38.93 at sf_rhigh, margin -21.1 |
| saturation | at least 0.05 V | 0.1868 (temp=-40 vdd=2.7) | 0.1135 (temp=-40 vdd=2.7) | 0.2599 (temp=-40 vdd=2.7) | 0.09834 (temp=-40 vdd=2.7) | 0.08477 (temp=-40 vdd=2.7) | 0.2618 (temp=-40 vdd=2.7) | 0.111 (temp=-40 vdd=2.7) | 0.09871 (temp=-40 vdd=2.7) | 0.08162 (temp=-40 vdd=2.7) | 0.08162 at fs_rlow temp=-40 vdd=2.7, margin 0.0316 |
| startup_dc | at least 4 and at most 6 uA | 4.847 (ramp=1u temp=125) | 4.839 (ramp=1u temp=125) | 4.858 (ramp=1u temp=125) | 4.746 (ramp=1u temp=125) | 4.8 (ramp=1u temp=125) | 4.842 (ramp=1u temp=125) | 4.876 (ramp=1u temp=125) | 4.73 (ramp=1u temp=125) | 4.852 (ramp=1u temp=125) | 4.73 at sf_rhigh ramp=1u temp=125, margin 0.73 |
| startup_release | at most 50 nA | 5.459e-05 (temp=125) | 2.987e-05 (temp=125) | 0.0001065 (temp=125) | 0.0002931 (temp=125) | 1.005e-05 (temp=125) | 0.0001099 (temp=125) | 2.924e-05 (temp=125) | 0.0003009 (temp=125) | 9.798e-06 (temp=125) | 0.0003009 at sf_rhigh temp=125, margin 50 |
| noise_counted | at most 0.5 % | 0.02303 (temp=125) | 0.02266 (temp=125) | 0.02341 (temp=125) | 0.02376 (temp=125) | 0.02264 (temp=125) | 0.02322 (temp=125) | 0.02282 (temp=125) | 0.02357 (temp=125) | 0.02277 (temp=125) | 0.02376 at sf temp=125, margin 0.476 |
| supply_card_ratio | at least 0.76 and at most 0.81 | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.769 (temp=-40) | 0.7987 (temp=-40) | 0.769 (temp=-40) | 0.7987 (temp=-40) | 0.769 at ff_rhigh temp=-40, margin 0.00902 |

- Every schematic item is met at the nine corners but trim_range at the two new ones: 2.153 % at sf_rhigh (code 15 near 5.11 uA) and 1.8 % at fs_rlow (code 0 near 4.91 uA), against at least 3 %. The item stands in signoff/pending until the trim is sized again on nine corners.
- The window solved one point again in the whole run: code 9 of the headroom bench's search at sf, 2.7 V, at -40 C and at 125 C. No run was voided.
- The faults startup_gate_off, skip_card_swap_tempco_ratio and skip_card_swap_supply_ratio are caught. startup_gate_on is not: the window voids each of its 108 start-up runs, because the gate-on circuit's own operating point draws 98 to 122 uA (Design review, 'The DC window voids the gate-on fault').
- The stretch rows read worse at the new corners: untrimmed 26.37 % at fs_rlow, -40 C, line 1.099 % and psrr 38.93 dB at sf_rhigh.

## Trim

| Corner | Code | IREF at code 0 (uA) | IREF at code 15 (uA) | trim_error margin (%) | trim_range margin (%) | trim_step margin (%) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 9 | 3.944 | 6.176 | 2.26 | 18.12 | 1.52 |
| ss | 8 | 4.061 | 6.344 | 2.49 | 15.79 | 1.42 |
| ff | 10 | 3.828 | 6.007 | 1.98 | 17.15 | 1.62 |
| sf | 10 | 3.741 | 5.874 | 1.76 | 14.48 | 1.71 |
| fs | 7 | 4.145 | 6.474 | 2.69 | 14.09 | 1.33 |
| ff_rhigh | 14 | 3.330 | 5.225 | 2.31 | 1.49 | 2.19 |
| ss_rlow | 2 | 4.811 | 7.512 | 1.90 | 0.77 | 0.58 |

The trim rows bind at the resistor corners: trim_range at ss_rlow, where code 0 sits 3.77 % under 5 uA, and trim_step at ss_rlow, where the step from code 14 to 15 is 5.42 % of 5 uA (7.241 to 7.512 uA). The codes and currents agree with `size`'s prediction within 0.3 % (Production sizing of ref, 'Predictions at 27 C').

## Temperature

| Span at tt, -40 to 125 C (%) | Simulator | Combined card | Device card |
|---|---:|---:|---:|
| code 0 | 5.65 | 4.02 | 1.48 |
| code 9 (tt) | 4.97 | 5.36 | 1.92 |
| code 15 | 4.36 | 6.86 | 2.62 |

The code-0 and code-15 spans are printed by the same tempco and tempco_card runs (span_code0_pct, span_code15_pct and their device forms). Every tempco_card and dc_card run replaced 17 res_xhigh_po instances, all of model sky130_fd_pr__res_xhigh_po_0p35, which equals sizing.json's count, and found no dummy. The spans moved by at most 0.03 points from the run at 00134d9, before the schematic gained its junction areas and the start-up changes.

## Headroom at 2.7 V

| Corner | Least at -40 C (V) | Device | M7 at -40 C (V) | Least at 125 C (V) | Device |
|---|---:|---|---:|---:|---|
| tt | 0.187 | M6 | 0.269 | 0.347 | IREF's mirror |
| ss | 0.113 | M6 | 0.190 | 0.385 | IREF's mirror |
| ff | 0.260 | M6 | 0.349 | 0.309 | IREF's mirror |
| sf | 0.098 | M7 | 0.098 | 0.407 | IREF's mirror |
| fs | 0.085 | CTAT copy MP3 | 0.444 | 0.284 | IREF's mirror |
| ff_rhigh | 0.262 | M6 | 0.350 | 0.307 | IREF's mirror |
| ss_rlow | 0.111 | M6 | 0.189 | 0.385 | IREF's mirror |

- The cascode bias leg binds at -40 C, not at 125 C. M7's least margin is 0.098 V at sf, where the thick-oxide pfets of its two diodes are slowest, and the output cascodes keep at least 0.397 V.
- The headroom bench also prints IREF's current noise at the trimmed code, 0.018 % of IREF at tt, -40 C, 2.7 V, close to the noise bench's 0.0180 % at 3.3 V.

## Start-up

The start-up bench begins with every node at 0 V and VDD at 0 V, ramps VDD to 3.3 V and settles for one more ramp and 30 us. It runs at the seven corners, at -40, 27 and 125 C and on the four ramps, 84 runs. In all of them IREF ends within 0.0032 % of its DC value and I(SUVSS) is at most 2.7e-4 nA. The DC value that it settles against lies between 4.746 uA and 5.112 uA (own row startup_dc), so a reference at zero cannot pass.

- The 1 us ramp takes longest to settle: IREF is within 0.1 % of its final value 8.5 us after the ramp at worst (sf, 125 C, measured on the raw files of a `signoff sim` startup run at 1e839f1, before the sense and VC caps), against the 31 us that the bench allows.
- The node check reads every node voltage of the block from each run's raw file. The highest node of the 84 runs is 3.81 V (CIREF, fs, 27 C, 1 us ramp, held by its mirror's drain junction) and the lowest -0.11 V (Y, sf, 125 C, 100 us ramp), inside the window of -0.5 V to 4 V. Before the sense nodes had their caps, SENSEC reached 3.83 V, and 4.05 V in the gate-on fault; before VC had its cap, VC reached 4.03 V on a ramp to 3.6 V (Design review, 'Sense node capacitors' and 'Cascode gate capacitor').
- The own row startup_release (line bench) holds I(SUVSS) at 3.6 V, at the trimmed code and at code 0, under 50 nA at every corner and -40, 27 and 125 C: at most 2.9e-4 nA, at sf, 125 C. With the sense's pull-down at 5/2 it was 255 nA at ff_rhigh, -40 C, code 0.

### With the start-up devices removed

`make startup-study` (studies/startup_removed.py) runs the start-up bench at every corner, temperature and ramp on a copy of the schematic without XSUP and XSUC, the two start-up devices. The table is its run at e51ab42, which took 3.3 minutes on four ngspice processes. The study now takes startup_settle and startup_dc from the values that signoff keeps and stops when a run has none, because it failed or its node check voided it. The run at e51ab42 was made before that check. We ran the changed study once more on an export of 7f02381, whose schematic is that of e51ab42, with `--jobs 2` on 2026-12-25: no run failed or was voided, it took 3.5 minutes, and every cell of the table came out the same.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | zero on 1, 10, 100 us; 3.81 uA on 1 ms | zero on 1, 10, 100 us; 3.42 uA on 1 ms | zero on 1, 10 us, 1 ms; 2.80 uA on 100 us |
| ss | zero on 1, 10, 100 us; 3.83 uA on 1 ms | zero on 1, 10, 100 us; 3.45 uA on 1 ms | zero on 1, 10 us, 1 ms; 2.85 uA on 100 us |
| ff | zero on 1, 10, 100 us; 3.78 uA on 1 ms | zero on 1, 10 us; 3.39 uA on 100 us and 1 ms | zero on all four |
| sf | zero on 1, 10, 100 us; 3.67 uA on 1 ms | zero on 1, 10 us; 3.27 uA on 100 us and 1 ms | zero on all four |
| fs | zero on 1, 10, 100 us; 3.83 uA on 1 ms | zero on 1, 10, 100 us; 3.46 uA on 1 ms | zero on 1, 10 us, 1 ms; 2.88 uA on 100 us |
| ff_rhigh | zero on 1, 10, 100 us; 3.76 uA on 1 ms | zero on 1, 10 us; 3.58 uA and 3.36 uA on 100 us and 1 ms | zero on all four |
| ss_rlow | zero on 1, 10, 100 us; 3.86 uA on 1 ms | zero on 1, 10, 100 us; 3.48 uA on 1 ms | zero on 1, 10 us, 1 ms; 2.88 uA on 100 us |

- 63 of the 84 runs stay at zero (IREF under 0.05 uA), among them every corner and temperature on the 1 us and 10 us ramps, for example tt at 27 C on the 1 us ramp.
- The other 21 settle at 2.8 uA to 3.9 uA, the CTAT loop's share of IREF alone. The CTAT loop starts by itself on slow ramps, but the PTAT core stays off (GN at 0.19 V and X at 0.87 V at the end of a rerun of the study's tt, 27 C, 1 ms deck at 311f3f3 that printed them), so none of the 84 reaches its DC value.
- The fault that ties both start-up gates to VSS fails startup_settle at all 84 points (24 % to 100 %).

## Matching

The match bench runs 30 mismatch samples at tt, each with its own trim search at 27 C. The sigma of IOUT1 over IREF is 0.00373 and of IOUT2 over IREF 0.00293, against 0.01. `size` predicts 0.2917 % for both from the Pelgrom terms of the output legs (matching.ratio_sigma_pct in sizing.json), and `make predict` holds each simulated sigma within 35 % of it: 21.8 % and 0.5 % off (the predict stage of the CI run at e51ab42). In the kit's models the output devices' mismatch is a threshold shift of pfet_g5v0d10v5, which is what the Pelgrom terms of the output legs count.

## Noise

The noise bench integrates IREF's current noise from 10 Hz to 1 MHz at the trimmed code and divides it by the DC current. The row is met by about 21 times at every point.

| Corner | Kit netlist at -40 / 27 / 125 C (%) | On switches' share of the power at -40 / 27 / 125 C (%) | res_xhigh_po share as plain resistors (%) | Switches and res_xhigh_po both counted, worst (%) |
|---|---|---|---:|---:|
| tt | 0.0180 / 0.0198 / 0.0225 | -1.57 / -0.53 / -0.07 | 4.6 to 4.8 | 0.0230 |
| ss | 0.0178 / 0.0195 / 0.0221 | -1.17 / -0.38 / -0.01 | 4.5 to 4.6 | 0.0227 |
| ff | 0.0182 / 0.0201 / 0.0228 | -2.10 / -0.72 / -0.13 | 4.7 to 4.9 | 0.0234 |
| sf | 0.0184 / 0.0203 / 0.0231 | -2.40 / -0.83 / -0.17 | 4.7 to 5.0 | 0.0238 |
| fs | 0.0178 / 0.0196 / 0.0221 | -1.06 / -0.36 / -0.04 | 4.3 to 4.5 | 0.0226 |
| ff_rhigh | 0.0180 / 0.0199 / 0.0225 | -3.10 / -1.07 / -0.22 | 5.2 to 5.4 | 0.0232 |
| ss_rlow | 0.0180 / 0.0197 / 0.0223 | -0.39 / -0.13 / -0.02 | 4.0 to 4.2 | 0.0228 |

- The kit gives the on switches negative noise power, up to -3.1 % of the total at ff_rhigh, -40 C. Counted as resistors of their on-resistance (1/gds at the operating point), they add 0.06 % to 0.65 % of the power instead.
- The res_xhigh_po bodies, which have no noise source in the kit's models, add 4.0 % to 5.4 % of the power as plain resistors of their measured value.
- `size` predicts 0.02328 % at tt, 27 C, and `make predict` holds the kit figure 0.01981 % within 20 %: 17.5 % off. The prediction leaves the switches out and counts no res_xhigh_po noise, as the kit netlist does.

## Line and PSRR

Both benches drive each TRIM pin at its bit times VDD, as a pin tied to VDD, and step VDD by `alter` after the search at 27 C.

| Corner | Code | line (%) | psrr (dB) | Sensitivity (ppm/V) | `.ac` at 1 Hz (ppm/V) | With TRIM held at 3.3 V (ppm/V) | Switches' share (%) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 9 | 0.951 | 40.15 | 9824 | 9822 | 7064 | 28.1 |
| ss | 8 | 0.952 | 40.21 | 9761 | 9759 | 6933 | 29.0 |
| ff | 10 | 0.958 | 40.05 | 9941 | 9939 | 7204 | 27.5 |
| sf | 10 | 0.986 | 39.81 | 10223 | 10222 | 7426 | 27.4 |
| fs | 7 | 0.848 | 41.12 | 8791 | 8789 | 6789 | 22.8 |
| ff_rhigh | 14 | 1.069 | 39.17 | 11007 | 11005 | 7250 | 34.1 |
| ss_rlow | 2 | 0.704 | 42.54 | 7466 | 7465 | 6894 | 7.7 |

- line is missed at ff_rhigh (1.069 % against 1 %) and psrr at every corner by about 20 dB. Both are stretch rows and gate nothing.
- The on switches' on-resistance falls as VDD rises, which gives 8 % to 34 % of the sensitivity, most at the high codes. The rest, about 7000 ppm/V, comes from the loops themselves. 60 dB would need cascoded loop mirrors, which is a change of the architecture (Design review, 'Line and PSRR stretch rows').
- The symmetric difference and `.ac` agree within 0.03 %.

## Faults

| Fault | Patch | Fails | Caught by, in `signoff run` at e51ab42 |
|---|---|---|---|
| skip_card_swap_tempco_ratio | tests/faults/skip_card_swap.patch | tempco_card_ratio | 0.9969 at tt |
| skip_card_swap_supply_ratio | tests/faults/skip_card_swap.patch | supply_card_ratio | 0.9968 to 0.9970 at all 21 points |
| startup_gate_off | tests/faults/startup_gate_off.patch | startup_settle | 24 % to 100 % at all 84 points |
| startup_gate_on | tests/faults/startup_gate_on.patch | startup_off | 5471 nA to 13679 nA at all 84 points |

- The card patch leaves every kit res_xhigh_po in the card copies while the count still reads 17. With the kit resistors the ratio is that of the heads alone. The card rows themselves cannot catch it, because the copies then read as the simulator does, far inside both limits, which is why the ratio rows exist.
- The start-up patches tie both start-up devices' gates to VSS or VDD in the netlister and rebuild the schematic with `python -m simbiasarray.netlist build/ref`. Tied on, each 0.42/20 device draws several microamps from its mirror gate, and the DC value of IREF rises to 16.6 uA to 33.2 uA. Every run of both faults stayed inside the node window (at most 3.73 V tied on and 3.91 V tied off), so each point is judged on its printed figure.
