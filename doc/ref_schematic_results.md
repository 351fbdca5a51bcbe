# ref at the schematic level

The block ref is the PTAT core and the base-emitter CTAT loop on their resistor strings, the cascode bias leg, the three cascoded summing outputs IREF, IOUT1 and IOUT2, the start-up devices with their sense inverters returning through SUVSS, the cap_mim_m3_1 filters from both mirror gates, the cascode gate VC and both sense nodes to VDD, and the trim switches on TRIM0 to TRIM3. `size` writes its schematic, build/ref/netlist/ref.spice, from build/ref/sizing.json (Production sizing of ref). Its layout is not drawn, so `signoff run` judges each row on the schematic (items ROW/schematic) and the extracted items stay in signoff/pending.

Every figure below comes from one CI run of commit 165c1a0, except the CTAT loop's operating point and the study with the start-up devices removed. The run was made on 2026-12-26 in a clean clone beside the checkout with an empty HOME (`HOME=$(mktemp -d) CI=true bash .ci/run`). It took 750 s on eight cores, 459 s of them in `signoff run signoff/ref.toml`, and exited 0. We read its build/signoff/ref folder, spec/values.csv with `python -m simbiasarray.results` and the run logs under spec/BENCH/CORNER..., and the predict stage from the CI log. The CTAT loop's operating point and the study come from runs of their own on the same build, named where they appear.

The run ended SIGNOFF OPEN on pending rows only. The spec check passed 27 of 51 items, which are the 24 schematic items of ref, the two rows of ref_core and the corner list. The other 24 are the extracted items of ref, which has no layout. The faults check caught three of the four faults, and startup_gate_on stands in the pending row ref:faults:startup_gate_on (Faults).

## The CTAT loop

Q1, the kit's vertical pnp sky130_fd_pr__pnp_05v5_W3p40L3p40, has its collector and base on VSS and its emitter on E. M5, two units diode-connected from Y to E, lifts E by one Vgs, and the follower M6 from GC, with its gate on Y and its source on X, takes one Vgs off again. X therefore sits at Vbe and the CTAT current is I_C = Vbe/R_C, which the mirror MP4 and MP3 returns to M5 and Q1. M7 of the cascode bias leg sits on the PTAT gate GN, and the CTAT start-up sense reads Y with its own 0.42/20 pull-down.

The ctat_op bench prints the loop's operating point at a given code and the run's temperature. No row runs it, and `make predict` compares it with the sizing. We ran it on 2026-12-26 in an export of 165c1a0 holding a copy of that clone's build/ref, at 27 C and the default code 9 with `signoff sim signoff/ref.toml ctat_op --schematic`, and at 2.7 V and -40 C with `--at vdd=2.7 --at temp=-40` added.

| Corner | I_C at 27 C (uA) | E at 27 C, Vbe (V) | X at 27 C (V) | Y at 27 C (V) | M5's Vgs at 27 C (V) | Y at 2.7 V, -40 C (V) | MP3's \|Vds\| at 2.7 V, -40 C (V) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 1.264 | 0.6858 | 0.6859 | 1.752 | 1.066 | 2.001 | 0.699 |
| ss | 1.274 | 0.6862 | 0.6863 | 1.780 | 1.094 | 2.029 | 0.671 |
| ff | 1.257 | 0.6853 | 0.6856 | 1.724 | 1.038 | 1.973 | 0.727 |
| sf | 1.260 | 0.6838 | 0.6839 | 1.690 | 1.006 | 1.939 | 0.761 |
| fs | 1.264 | 0.6865 | 0.6867 | 1.813 | 1.126 | 2.062 | 0.638 |
| ff_rhigh | 1.103 | 0.6857 | 0.6860 | 1.717 | 1.032 | 1.968 | 0.732 |
| ss_rlow | 1.487 | 0.6859 | 0.6859 | 1.789 | 1.103 | 2.036 | 0.664 |
| sf_rhigh | 1.107 | 0.6842 | 0.6844 | 1.683 | 0.999 | 1.933 | 0.767 |
| fs_rlow | 1.501 | 0.6861 | 0.6856 | 1.821 | 1.135 | 2.069 | 0.631 |

- Vbe (ve_v) spreads by 2.76 mV over the nine corners at these currents, from sf to fs. M5's Vgs spreads by 136 mV, from sf_rhigh to fs_rlow, and M6 cancels it, so X stays within 0.5 mV of E at every corner.
- At 2.7 V and -40 C the highest Y, at fs_rlow, leaves MP3 0.631 V of |Vds|. Its margin over the saturation voltage is in Headroom at 2.7 V.
- The predict stage compares the bench at each sized corner's predicted code with the sizing. I_C agrees within 0.29 % and X within 0.01 % at the seven sized corners. The prediction puts the overdrives of M5 and M6 about 10 % above the simulated 0.109 V to 0.110 V (10.04 % at worst, against 20 %).

## Benches

| Bench | Runs | Rows |
|---|---|---|
| trim | the 16 codes by `alter` on the TRIM sources at 27 C | trim_error, trim_range, trim_step |
| dc | code searched at 27 C, then -40, 27 or 125 C with no reset | supply, ratio_out1, ratio_out2, untrimmed (stretch) |
| tempco | code searched at 27 C, then 14 temperatures from -40 to 125 C in one run | tempco |
| tempco_card | the tempco deck on two copies of the netlist, each res_xhigh_po a plain resistor of its 27 C value on the sign-off models, heads included, carrying the combined or the device card's coefficients | tempco_card, tempco_device, own rows tempco_card_ratio and tempco_device_ratio |
| dc_card | the dc deck on copies made in the same way, the combined card at rs of the corner | supply_card, own row supply_card_ratio |
| headroom | the dc bench's search, here at 2.7 V, then \|Vds\| - \|Vdsat\| of every device that must be saturated | own row saturation, at 2.7 V, -40 and 125 C |
| startup | all nodes at 0 V, VDD ramped in 1 us, 10 us, 100 us or 1 ms, the TRIM pins at bit times VDD, Gear integration at ramp/1000 (at least 10 ns) to 2 x ramp + 30 us; every node of the block checked against -0.5 V to 4 V | startup_settle, startup_off, own row startup_dc |
| noise | `.noise` from 10 Hz to 1 MHz at the trimmed code on the kit netlist and on three copies (on switches as resistors, res_xhigh_po as plain resistors, both) | noise, own rows noise_switch_resistor, noise_xhigh_plain, noise_counted |
| match | the dc bench's search in each of 30 mismatch samples at tt | ratio_sigma_out1, ratio_sigma_out2 |
| line | TRIM pins at bit times VDD, IREF at 2.7, 3.3 and 3.6 V, then I(SUVSS) at 3.6 V at the trimmed code and code 0 | line (stretch), own row startup_release |
| psrr | the symmetric difference over 3.25 V to 3.35 V, `.ac` at 1 Hz beside it, and the difference again with the TRIM pins held at 3.3 V | psrr (stretch) |
| core | ref_core alone with IREF held at 1.0 V | core_supply, core_iref of ref_core |
| ctat_op | the CTAT loop's operating point at a given code, by default 9, and the run's temperature | none, read by `make predict` |

Each output is held at 1.0 V. Every bench sets nodesets on the loop nodes and on every inner node of both strings, and every operating point it solves is held to the DC window (simbiasarray README, 'DC window').

## Rows at every corner

Where a row runs at several temperatures, supplies or ramps, the cell gives the worst point of that corner and names it. The margin is the distance inside the nearer limit, negative where the row is missed.

| Row | Limit | tt | ss | ff | sf | fs | ff_rhigh | ss_rlow | sf_rhigh | fs_rlow | Worst |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| trim_error | at most 3 % | 0.1368 | 0.3532 | 0.6352 | 0.222 | 0.149 | 1.358 | 1.111 | 1.503 | 0.5598 | 1.503 at sf_rhigh, margin 1.5 |
| trim_range | at least 3 % | 20.23 | 19.83 | 19.72 | 20.19 | 20.13 | 4.826 | 5.68 | 5.226 | 6.199 | 4.826 at ff_rhigh, margin 1.83 |
| trim_step | at most 6 % | 3.961 | 3.96 | 3.96 | 3.971 | 3.941 | 3.468 | 4.643 | 3.477 | 4.622 | 4.643 at ss_rlow, margin 1.36 |
| tempco | at most 20 % | 3.79 |  |  |  |  |  |  |  |  | 3.79 at tt, margin 16.2 |
| tempco_card | at most 20 % | 6.348 |  |  |  |  |  |  |  |  | 6.348 at tt, margin 13.7 |
| tempco_device | at most 20 % | 2.872 |  |  |  |  |  |  |  |  | 2.872 at tt, margin 17.1 |
| supply | at most 30 uA | 20.68 (temp=27) | 20.7 (temp=27) | 20.65 (temp=27) | 20.67 (temp=27) | 20.67 (temp=-40) | 21.06 (temp=-40) | 20.86 (temp=27) | 20.4 (temp=27) | 20.81 (temp=27) | 21.06 at ff_rhigh temp=-40, margin 8.94 |
| supply_card | at most 30 uA | 21.31 (temp=125) | 21.34 (temp=125) | 21.28 (temp=125) | 21.31 (temp=125) | 21.28 (temp=125) | 21.91 (temp=125) | 21.37 (temp=125) | 21.22 (temp=125) | 21.3 (temp=125) | 21.91 at ff_rhigh temp=125, margin 8.09 |
| startup_settle | at most 3 % | 0.003022 (ramp=1m temp=125) | 0.003336 (ramp=1u temp=-40) | 0.003897 (ramp=10u temp=27) | 0.004031 (ramp=1m temp=125) | 0.003616 (ramp=1u temp=-40) | 0.001787 (ramp=1u temp=-40) | 0.005399 (ramp=1m temp=125) | 0.006118 (ramp=100u temp=-40) | 0.006541 (ramp=1m temp=27) | 0.006541 at fs_rlow ramp=1m temp=27, margin 2.99 |
| startup_off | at most 50 nA | 0.0007914 (ramp=1u temp=125) | 0.0003295 (ramp=1u temp=125) | 0.002056 (ramp=1u temp=125) | 0.003237 (ramp=1u temp=125) | 0.0001934 (ramp=1u temp=125) | 0.001793 (ramp=1u temp=125) | 0.0003634 (ramp=100u temp=125) | 0.003026 (ramp=1u temp=125) | 0.000219 (ramp=1u temp=125) | 0.003237 at sf ramp=1u temp=125, margin 50 |
| ratio_out1 | at least 0.98 and at most 1.02 | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 at tt temp=-40, margin 0.02 |
| ratio_out2 | at least 0.98 and at most 1.02 | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 (temp=-40) | 1 at tt temp=-40, margin 0.02 |
| ratio_sigma_out1 | at most 0.01 | 0.003457 (sigma of 30 samples) |  |  |  |  |  |  |  |  | 0.003457 at tt, sigma of 30 samples, margin 0.00654 |
| ratio_sigma_out2 | at most 0.01 | 0.003062 (sigma of 30 samples) |  |  |  |  |  |  |  |  | 0.003062 at tt, sigma of 30 samples, margin 0.00694 |
| noise | at most 0.5 % | 0.02866 (temp=125) | 0.02855 (temp=125) | 0.02878 (temp=125) | 0.02854 (temp=125) | 0.02881 (temp=125) | 0.02808 (temp=125) | 0.02903 (temp=125) | 0.02814 (temp=125) | 0.0293 (temp=125) | 0.0293 at fs_rlow temp=125, margin 0.471 |
| untrimmed (stretch) | at most 15 % | 3.465 (temp=125) | 2.98 (temp=125) | 3.967 (temp=125) | 3.482 (temp=125) | 3.558 (temp=125) | 16.03 (temp=125) | 18.32 (temp=-40) | 15.62 (temp=125) | 17.75 (temp=-40) | 18.32 at ss_rlow temp=-40, margin -3.32 |
| line (stretch) | at most 1 % | 1.361 | 1.417 | 1.313 | 1.33 | 1.406 | 1.492 | 1.117 | 1.464 | 1.107 | 1.492 at ff_rhigh, margin -0.492 |
| psrr (stretch) | at least 60 dB | 37.02 | 36.72 | 37.27 | 37.21 | 36.76 | 36.25 | 38.59 | 36.43 | 38.62 | 36.25 at ff_rhigh, margin -23.7 |
| saturation (own) | at least 0.05 V | 0.267 (temp=125 vdd=2.7) | 0.2787 (temp=-40 vdd=2.7) | 0.2332 (temp=125 vdd=2.7) | 0.2303 (temp=-40 vdd=2.7) | 0.1882 (temp=125 vdd=2.7) | 0.2353 (temp=125 vdd=2.7) | 0.2808 (temp=-40 vdd=2.7) | 0.2285 (temp=-40 vdd=2.7) | 0.1855 (temp=125 vdd=2.7) | 0.1855 at fs_rlow temp=125 vdd=2.7, margin 0.136 |
| startup_dc (own) | at least 4 and at most 6 uA | 4.827 (ramp=1u temp=125) | 4.851 (ramp=1u temp=125) | 4.802 (ramp=1u temp=125) | 4.826 (ramp=1u temp=125) | 4.822 (ramp=1u temp=125) | 4.896 (ramp=1u temp=125) | 4.901 (ramp=1u temp=125) | 4.76 (ramp=1u temp=125) | 4.868 (ramp=1u temp=125) | 4.76 at sf_rhigh ramp=1u temp=125, margin 0.76 |
| startup_release (own) | at most 50 nA | 0.0193 (temp=125) | 0.006807 (temp=125) | 0.05803 (temp=125) | 0.0464 (temp=125) | 0.009194 (temp=125) | 0.08027 (temp=125) | 0.005015 (temp=125) | 0.05774 (temp=125) | 0.005816 (temp=125) | 0.08027 at ff_rhigh temp=125, margin 49.9 |
| noise_switch_resistor (own) | at most 0.5 % | 0.02875 (temp=125) | 0.02863 (temp=125) | 0.02887 (temp=125) | 0.02863 (temp=125) | 0.02889 (temp=125) | 0.02823 (temp=125) | 0.02906 (temp=125) | 0.02828 (temp=125) | 0.02933 (temp=125) | 0.02933 at fs_rlow temp=125, margin 0.471 |
| noise_xhigh_plain (own) | at most 0.5 % | 0.02934 (temp=125) | 0.02922 (temp=125) | 0.02946 (temp=125) | 0.02921 (temp=125) | 0.02949 (temp=125) | 0.02884 (temp=125) | 0.02963 (temp=125) | 0.02887 (temp=125) | 0.0299 (temp=125) | 0.0299 at fs_rlow temp=125, margin 0.47 |
| noise_counted (own) | at most 0.5 % | 0.02942 (temp=125) | 0.0293 (temp=125) | 0.02954 (temp=125) | 0.0293 (temp=125) | 0.02957 (temp=125) | 0.02898 (temp=125) | 0.02966 (temp=125) | 0.02901 (temp=125) | 0.02993 (temp=125) | 0.02993 at fs_rlow temp=125, margin 0.47 |
| tempco_card_ratio (own) | at least 0.774 and at most 0.794 | 0.7839 |  |  |  |  |  |  |  |  | 0.7839 at tt, margin 0.00986 |
| tempco_device_ratio (own) | at least 0.872 and at most 0.892 | 0.8819 |  |  |  |  |  |  |  |  | 0.8819 at tt, margin 0.00987 |
| supply_card_ratio (own) | at least 0.76 and at most 0.81 | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.7839 (temp=-40) | 0.769 (temp=-40) | 0.7987 (temp=-40) | 0.769 (temp=-40) | 0.7987 (temp=-40) | 0.769 at ff_rhigh temp=-40, margin 0.00902 |

- The ratio rows read 1.000 because the schematic run has no mismatch. The match bench gives their spread (Matching).
- The untrimmed row is a stretch row. At the default code 9 the five process corners sit within 4 % of 5 uA and the four resistor corners 15.6 % to 18.3 % away, which is what the trim is for.
- The supply at the simulator's reading is worst at ff_rhigh, -40 C, and differs by at most 0.03 uA between -40 C and 27 C at every corner. Under the combined card it is worst at 125 C at ff_rhigh, the case the budget is closed at.
- The line and psrr stretch rows are missed at every corner (Line and PSRR).
- ref_core's own rows are met at the nine corners, core_supply at 2.61 uA to 3.53 uA and core_iref at 0.872 uA to 1.180 uA.
- The window solved three points again by gmin and source stepping, code 7 of the headroom bench's search at sf_rhigh for the -40 C and the 125 C run, and code 3 of the line bench's search at ss_rlow, -40 C. No run was voided.

## Trim

| Corner | Code | IREF at code 0 (uA) | IREF at the code (uA) | IREF at code 15 (uA) | trim_error margin (%) | trim_range margin (%) | trim_step margin (%) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 9 | 3.985 | 4.993 | 6.011 | 2.86 | 17.23 | 2.04 |
| ss | 9 | 4.009 | 5.018 | 6.035 | 2.65 | 16.83 | 2.04 |
| ff | 9 | 3.961 | 4.968 | 5.986 | 2.36 | 16.72 | 2.04 |
| sf | 9 | 3.979 | 4.989 | 6.010 | 2.78 | 17.19 | 2.03 |
| fs | 9 | 3.987 | 4.993 | 6.006 | 2.85 | 17.13 | 2.06 |
| ff_rhigh | 14 | 3.468 | 5.068 | 5.241 | 1.64 | 1.83 | 2.53 |
| ss_rlow | 3 | 4.716 | 5.056 | 7.094 | 1.89 | 2.68 | 1.36 |
| sf_rhigh | 13 | 3.483 | 4.925 | 5.261 | 1.50 | 2.23 | 2.52 |
| fs_rlow | 3 | 4.690 | 5.028 | 7.059 | 2.44 | 3.20 | 1.38 |

The trim rows bind at the resistor corners. trim_range binds at ff_rhigh, where code 15 reaches only 4.83 % over 5 uA, and trim_step at ss_rlow, where the step from code 14 to 15 is 4.64 % of 5 uA. trim_error binds at sf_rhigh, where the nearest code, 13, sits 1.50 % under 5 uA. At every corner the largest step is the one from code 14 to 15. The predict stage holds the codes and the currents at codes 0, 15 and the trimmed code within 0.46 % of `size`'s prediction at the seven sized corners (Production sizing of ref, 'Predictions at 27 C'), and compares none at sf_rhigh and fs_rlow.

## Temperature

| Span at tt, -40 to 125 C (%) | Simulator | Combined card | Device card |
|---|---:|---:|---:|
| code 0 | 3.91 | 5.19 | 2.42 |
| code 9 (tt) | 3.79 | 6.35 | 2.87 |
| code 15 | 3.69 | 7.65 | 3.38 |

The code-0 and code-15 spans are printed by the same tempco and tempco_card runs (span_code0_pct, span_code15_pct and their device forms). Every tempco_card and dc_card run replaced 17 res_xhigh_po instances, all of model sky130_fd_pr__res_xhigh_po_0p35, and found no dummy. The schematic holds 17 res_xhigh_po pieces, one at the head of each string and the 15 trim units of R_C.

## Headroom at 2.7 V

| Corner | Code | Least at -40 C (V) | Device | M7 at -40 C (V) | MP3 at -40 C (V) | Least at 125 C (V) | Device |
|---|---:|---:|---|---:|---:|---:|---|
| tt | 9 | 0.324 | M6 | 0.404 | 0.392 | 0.267 | outputs' PTAT copies |
| ss | 9 | 0.279 | M6 | 0.325 | 0.360 | 0.296 | outputs' PTAT copies |
| ff | 10 | 0.363 | M6 | 0.481 | 0.418 | 0.233 | outputs' PTAT copies |
| sf | 9 | 0.230 | M7 | 0.230 | 0.452 | 0.346 | outputs' PTAT copies |
| fs | 9 | 0.335 | MP3 | 0.579 | 0.335 | 0.188 | outputs' PTAT copies |
| ff_rhigh | 14 | 0.362 | M6 | 0.482 | 0.416 | 0.235 | outputs' PTAT copies |
| ss_rlow | 3 | 0.281 | M6 | 0.323 | 0.364 | 0.293 | outputs' PTAT copies |
| sf_rhigh | 14 | 0.228 | M7 | 0.228 | 0.444 | 0.343 | outputs' PTAT copies |
| fs_rlow | 3 | 0.338 | MP3 | 0.578 | 0.338 | 0.186 | outputs' PTAT copies |

- The code is the headroom bench's own search at 2.7 V, which differs from the trim bench's at ff and sf_rhigh.
- At -40 C the CTAT loop and the bias leg bind. M6 is least at most corners, M7 at sf and sf_rhigh, where the thick-oxide pfets of its two diodes are slowest, and MP3 at fs and fs_rlow, where Y sits highest. At 125 C the PTAT copies of the three outputs (XOPIREF, XOPIOUT1 and XOPIOUT2, which read the same) are least, and fs_rlow at 125 C gives the saturation row's worst point.
- The output cascodes keep at least 0.501 V and IREF's CTAT copy XOCIREF at least 0.301 V at every point.
- The headroom bench also prints IREF's current noise at the trimmed code, 0.0231 % of IREF at tt, -40 C, 2.7 V, close to the noise bench's 0.0228 % at 3.3 V.

## Start-up

The start-up bench begins with every node at 0 V and VDD at 0 V, ramps VDD to 3.3 V and settles for one more ramp and 30 us. It runs at the nine corners, at -40, 27 and 125 C and on the four ramps, 108 runs. In all of them IREF ends within 0.0066 % of its DC value and I(SUVSS) is at most 0.0033 nA. The DC value that it settles against lies between 4.760 uA and 5.090 uA (own row startup_dc), so a reference at zero cannot pass.

- The node check reads every node voltage of the block from each run's raw file. The highest node of the 108 runs is 3.789 V (CIOUT2, fs, 27 C, 1 us ramp) and the lowest -0.009 V (SENSEC, ss, -40 C, 1 ms ramp), inside the window of -0.5 V to 4 V.
- The own row startup_release (line bench) holds I(SUVSS) at 3.6 V, at the trimmed code and at code 0, under 50 nA at every corner and -40, 27 and 125 C. It reads at most 0.080 nA, at ff_rhigh, 125 C.

### With the start-up devices removed

`make startup-study` (studies/startup_removed.py) runs the start-up bench on a copy of the schematic without XSUP and XSUC, the two start-up devices, at -40, 27 and 125 C, on the four ramps and at the seven corners in its own list, which leaves out sf_rhigh and fs_rlow. It takes startup_settle and startup_dc from the values that signoff keeps and stops when a run has none. We ran it on 2026-12-26 in the export of 165c1a0 named under The CTAT loop, with `PYTHONPATH=src build/venv/bin/python studies/startup_removed.py --jobs 2`, so on two ngspice processes. It took 3.3 minutes, and no run failed or was voided.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | zero on all four | zero on all four | zero on 1, 10, 100 us; 4.827 uA on 1 ms |
| ss | zero on all four | zero on all four | zero on all four |
| ff | zero on all four | zero on all four | zero on 1, 10, 100 us; 4.801 uA on 1 ms |
| sf | zero on all four | zero on all four | zero on 1, 10, 100 us; 4.826 uA on 1 ms |
| fs | zero on all four | zero on all four | zero on 1, 10, 100 us; 4.822 uA on 1 ms |
| ff_rhigh | zero on all four | zero on all four | zero on 1, 10, 100 us; 4.896 uA on 1 ms |
| ss_rlow | zero on all four | zero on all four | zero on all four |

- 79 of the 84 runs stay at zero, with IREF at most 5e-5 uA.
- The other five, all on the 1 ms ramp at 125 C, start without the start-up devices and settle within 0.0041 % of their DC value. ss and ss_rlow stay at zero there. We have not looked into what starts the block on those five runs.
- The fault startup_gate_off shows the same at the nine corners, and adds sf_rhigh and fs_rlow to the five (Faults).

## Matching

The match bench runs 30 mismatch samples at tt, each with its own trim search at 27 C. The sigma of IOUT1 over IREF is 0.00346 and of IOUT2 over IREF 0.00306, against 0.01. `size` predicts 0.2928 % for both from the Pelgrom terms of the output legs (matching.ratio_sigma_pct in sizing.json), and the predict stage holds each simulated sigma within 35 % of it, 15.3 % and 4.4 % off.

## Noise

The noise bench integrates IREF's current noise from 10 Hz to 1 MHz at the trimmed code and divides it by the DC current. The row is met by about 17 times at every point.

| Corner | Kit netlist at -40 / 27 / 125 C (%) | On switches' share of the power at -40 / 27 / 125 C (%) | res_xhigh_po share as plain resistors (%) | Switches and res_xhigh_po both counted, worst (%) |
|---|---|---|---:|---:|
| tt | 0.0228 / 0.0253 / 0.0287 | -2.07 / -0.68 / -0.09 | 4.6 to 4.9 | 0.0294 |
| ss | 0.0228 / 0.0252 / 0.0285 | -1.86 / -0.59 / -0.04 | 4.6 to 4.9 | 0.0293 |
| ff | 0.0229 / 0.0254 / 0.0288 | -2.30 / -0.77 / -0.14 | 4.6 to 4.9 | 0.0295 |
| sf | 0.0227 / 0.0252 / 0.0285 | -2.59 / -0.87 / -0.18 | 4.6 to 4.9 | 0.0293 |
| fs | 0.0230 / 0.0254 / 0.0288 | -1.63 / -0.51 / -0.01 | 4.6 to 4.9 | 0.0296 |
| ff_rhigh | 0.0223 / 0.0248 / 0.0281 | -3.99 / -1.34 / -0.27 | 5.2 to 5.7 | 0.0290 |
| ss_rlow | 0.0232 / 0.0256 / 0.0290 | -0.78 / -0.26 / -0.04 | 4.1 to 4.3 | 0.0297 |
| sf_rhigh | 0.0223 / 0.0248 / 0.0281 | -3.88 / -1.32 / -0.30 | 5.1 to 5.5 | 0.0290 |
| fs_rlow | 0.0234 / 0.0259 / 0.0293 | -0.70 / -0.23 / -0.03 | 4.1 to 4.3 | 0.0299 |

- The kit gives the on switches negative noise power, up to -4.0 % of the total at ff_rhigh, -40 C. Counted as resistors of their on-resistance (1/gds at the operating point), they add 0.11 % to 0.79 % of the power instead.
- The res_xhigh_po bodies, which have no noise source in the kit's models, add 4.1 % to 5.7 % of the power as plain resistors of their measured value.
- `size` predicts 0.02908 % at tt, 27 C, and the predict stage holds the kit figure within 20 %, 15.0 % off.

## Line and PSRR

Both benches drive each TRIM pin at its bit times VDD, as a pin tied to VDD, and step VDD by `alter` after the search at 27 C.

| Corner | Code | line (%) | psrr (dB) | Sensitivity (ppm/V) | `.ac` at 1 Hz (ppm/V) | With TRIM held at 3.3 V (ppm/V) | Switches' share (%) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 9 | 1.361 | 37.02 | 14100 | 14099 | 10580 | 25.0 |
| ss | 9 | 1.417 | 36.72 | 14584 | 14581 | 10592 | 27.4 |
| ff | 9 | 1.313 | 37.27 | 13687 | 13685 | 10576 | 22.7 |
| sf | 9 | 1.330 | 37.21 | 13794 | 13792 | 10655 | 22.8 |
| fs | 9 | 1.406 | 36.76 | 14517 | 14516 | 10540 | 27.4 |
| ff_rhigh | 14 | 1.492 | 36.25 | 15391 | 15389 | 10525 | 31.6 |
| ss_rlow | 3 | 1.117 | 38.59 | 11768 | 11767 | 10615 | 9.8 |
| sf_rhigh | 13 | 1.464 | 36.43 | 15079 | 15077 | 10653 | 29.4 |
| fs_rlow | 3 | 1.107 | 38.62 | 11726 | 11725 | 10562 | 9.9 |

- Both rows are missed at every corner, line by 0.11 to 0.49 points and psrr by 21 dB to 24 dB. Both are stretch rows and gate nothing.
- The on switches' on-resistance falls as VDD rises, which gives 10 % to 32 % of the sensitivity, most at the high codes. The rest, 10520 to 10660 ppm/V, comes from the loops themselves. The supply-rejection work starts from these figures (Design review, 'Line and supply rejection after the change').
- The symmetric difference and `.ac` agree within 0.02 %.

## Faults

| Fault | Patch | Row | Figure |
|---|---|---|---|
| skip_card_swap_tempco_ratio | tests/faults/skip_card_swap.patch | tempco_card_ratio | 0.9965 at tt, caught |
| skip_card_swap_supply_ratio | tests/faults/skip_card_swap.patch | supply_card_ratio | 0.99637 to 0.99655 at all 27 points, caught |
| startup_gate_off | tests/faults/startup_gate_off.patch | startup_settle | 99.9987 % to 100 % at 101 of 108 points, caught |
| startup_gate_on | tests/faults/startup_gate_on.patch | startup_off | not caught, the DC window voids all 108 runs |

- The card patch leaves every kit res_xhigh_po in the card copies while the count still reads 17. With the kit resistors the ratio is that of the heads alone. The card rows themselves cannot catch it, because the copies then read as the simulator does, far inside both limits, which is why the ratio rows exist.
- The start-up patches tie both start-up devices' gates to VSS or VDD in the netlister and rebuild the schematic with `python -m simbiasarray.netlist build/ref`.
- Tied off, seven points still settle within 0.0051 % of their DC value and pass. They are the 1 ms ramp at 125 C at every corner but ss and ss_rlow, the five points where the study above finds that the block starts by itself and the same point at sf_rhigh and fs_rlow.
- Tied on, each 0.42/20 device draws current from its mirror gate. The operating points of the 108 start-up runs draw 69.8 uA to 138.2 uA of supply, over the window's 60 uA, so every run is void and startup_off gives no value instead of failing. Before the window voids them, the runs print a DC value of IREF of 17.0 uA to 33.9 uA. The fault stands in the pending row ref:faults:startup_gate_on (Design review, 'The DC window voids the gate-on fault').
- Every run of both start-up faults stayed inside the node window, at most 3.90 V tied off and 3.72 V tied on.

## Not run

- The extracted items of ref and the stretch row area, because ref has no layout.
- The crossing runs, which stay out of CI (Crossing runs of ref).
- The study with the start-up devices removed at sf_rhigh and fs_rlow, which are not in its list of corners. The fault startup_gate_off covers them.
- The time that IREF takes to settle after the fastest ramp, which no bench prints and which we did not measure on this loop.
