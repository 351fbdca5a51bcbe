# Crossing runs of ref

We run the schematic of ref at the crossings of process, resistor corner, temperature and supply that the specification's ranges allow, with the locked corners sf_rhigh and fs_rlow beside them. At each point the trim, dc and headroom benches run in one `signoff sim` call, and the start-up bench runs at the 1 us and the 1 ms ramps in a call each, so that a voided run hides no other figure. The configuration is signoff/crossings.toml, which adds the crossing corners to the ref configuration. These runs are no sign-off and stay out of CI.

| Run | |
|---|---|
| Command | `python -m simbiasarray.crossings --workers 6` |
| Commit | dbad44f |
| Date | 2026-12-26 00:35 UTC |
| Points | 27 |

## Rows

Each limit is that of the row in the locked limits file or the ref configuration. A figure outside its limit is marked missed, and a run that gave none reads no value.

| Row | Figure | Limit |
|---|---|---|
| trim_error | trim.error_pct | at most 3 % |
| trim_range | trim.bracket_pct | at least 3 % |
| trim_step | trim.max_step_pct | at most 6 % |
| supply | dc.idd_ua | at most 30 uA |
| ratio_out1 | dc.ratio_out1 | 0.98 to 1.02 |
| ratio_out2 | dc.ratio_out2 | 0.98 to 1.02 |
| saturation | headroom.least_margin_v | at least 0.05 V |
| startup_settle | startup.settle_error_pct | at most 3 % |
| startup_off | startup.istart_na | at most 50 nA |
| startup_dc | startup.dc_ua | 4 to 6 uA |

## Summary

- No figure missed its limit.
- Every run gave its figures.

| Corner | Process | Resistors and capacitors |
|---|---|---|
| ss | ss | nominal |
| ff | ff | nominal |
| ss_rhigh | ss | high |
| ff_rlow | ff | low |
| sf_rlow | sf | low |
| fs_rhigh | fs | high |
| sf_rhigh (locked) | sf | high |
| fs_rlow (locked) | fs | low |

## ss

| Row | -40 C, 2.7 V | -40 C, 3.6 V |
|---|---:|---:|
| trim_error | 0.6502 | 0.7716 |
| trim_range | 19.17 | 19.57 |
| trim_step | 3.85 | 3.998 |
| supply | 20.3 | 20.95 |
| ratio_out1 | 1 | 1 |
| ratio_out2 | 1 | 1 |
| saturation | 0.2787 | 0.7314 |
| startup_settle, 1 us ramp | 0.001757 | 0.004904 |
| startup_off, 1 us ramp | 2.227e-08 | 1.348e-11 |
| startup_dc, 1 us ramp | 4.993 | 5.058 |
| startup_settle, 1 ms ramp | 0.001819 | 0.004904 |
| startup_off, 1 ms ramp | 1.104e-11 | 1.298e-12 |
| startup_dc, 1 ms ramp | 4.993 | 5.058 |

## ff

| Row | 125 C, 2.7 V |
|---|---:|
| trim_error | 1.289 |
| trim_range | 18.36 |
| trim_step | 3.868 |
| supply | 20.21 |
| ratio_out1 | 1 |
| ratio_out2 | 1 |
| saturation | 0.2332 |
| startup_settle, 1 us ramp | 0.0005185 |
| startup_off, 1 us ramp | 0.0001599 |
| startup_dc, 1 us ramp | 4.887 |
| startup_settle, 1 ms ramp | 0.0005189 |
| startup_off, 1 ms ramp | 0.0001599 |
| startup_dc, 1 ms ramp | 4.887 |

## ss_rhigh

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 1.031 | 0.5656 | 1.031 | 0.5656 |
| trim_range | 4.413 | 6.209 | 4.413 | 6.209 |
| trim_step | 3.382 | 3.501 | 3.382 | 3.501 |
| supply | 20.67 | 20.68 | 20.02 | 20.14 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.2711 | 0.7328 | 0.2939 | 0.3068 |
| startup_settle, 1 us ramp | 1.258e-05 | 0.004956 | 0.000855 | 0.001438 |
| startup_off, 1 us ramp | 2.207e-08 | 1.167e-11 | 3.798e-05 | 0.002848 |
| startup_dc, 1 us ramp | 5.084 | 4.993 | 4.865 | 4.805 |
| startup_settle, 1 ms ramp | 7.249e-05 | 0.004956 | 0.0008493 | 0.001439 |
| startup_off, 1 ms ramp | 1.172e-11 | 4.266e-12 | 3.798e-05 | 0.002848 |
| startup_dc, 1 ms ramp | 5.084 | 4.993 | 4.865 | 4.805 |

## ff_rlow

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.8444 | 0.2418 | 0.8444 | 0.2418 |
| trim_range | 7.482 | 6.552 | 7.482 | 6.552 |
| trim_step | 4.528 | 4.692 | 4.528 | 4.692 |
| supply | 20.31 | 21.03 | 19.84 | 20.55 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.3723 | 0.6712 | 0.2359 | 0.2444 |
| startup_settle, 1 us ramp | 0.0001652 | 0.0044 | 0.0008795 | 7.094e-05 |
| startup_off, 1 us ramp | 2.473e-08 | 2.919e-11 | 0.0001663 | 0.03126 |
| startup_dc, 1 us ramp | 4.976 | 5.028 | 4.796 | 4.854 |
| startup_settle, 1 ms ramp | 0.000102 | 0.0044 | 0.0008797 | 7.093e-05 |
| startup_off, 1 ms ramp | 3.829e-12 | 2.403e-11 | 0.0001663 | 0.03126 |
| startup_dc, 1 ms ramp | 4.976 | 5.028 | 4.796 | 4.854 |

## sf_rlow

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.3988 | 0.7082 | 0.3988 | 0.7082 |
| trim_range | 7.063 | 6.115 | 7.063 | 6.115 |
| trim_step | 4.541 | 4.688 | 4.541 | 4.688 |
| supply | 20.36 | 21.01 | 19.9 | 20.56 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.2294 | 0.7822 | 0.3438 | 0.3532 |
| startup_settle, 1 us ramp | 7.939e-05 | 0.004978 | 0.0007372 | 7.242e-06 |
| startup_off, 1 us ramp | 3.066e-08 | 1.305e-10 | 0.0004003 | 0.02986 |
| startup_dc, 1 us ramp | 4.995 | 5.048 | 4.823 | 4.882 |
| startup_settle, 1 ms ramp | 1.612e-05 | 0.004978 | 0.0007367 | 7.149e-06 |
| startup_off, 1 ms ramp | 6.209e-11 | 1.193e-10 | 0.0004003 | 0.02986 |
| startup_dc, 1 ms ramp | 4.995 | 5.048 | 4.823 | 4.882 |

## fs_rhigh

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.5668 | 1.034 | 0.5668 | 1.034 |
| trim_range | 3.935 | 5.716 | 3.935 | 5.716 |
| trim_step | 3.368 | 3.488 | 3.368 | 3.488 |
| supply | 20.61 | 20.68 | 19.95 | 20.13 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.3271 | 0.6216 | 0.1859 | 0.1979 |
| startup_settle, 1 us ramp | 0.0001756 | 0.0167 | 0.0001029 | 0.001494 |
| startup_off, 1 us ramp | 1.874e-08 | 3.522e-12 | 1.43e-05 | 0.002623 |
| startup_dc, 1 us ramp | 5.062 | 4.97 | 4.838 | 4.779 |
| startup_settle, 1 ms ramp | 0.0001158 | 0.0167 | 0.0001047 | 0.001494 |
| startup_off, 1 ms ramp | 1.115e-11 | 4.981e-12 | 1.43e-05 | 0.002623 |
| startup_dc, 1 ms ramp | 5.062 | 4.97 | 4.838 | 4.779 |

## sf_rhigh

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.664 | 1.063 | 0.664 | 1.063 |
| trim_range | 4.067 | 5.704 | 4.067 | 5.704 |
| trim_step | 3.403 | 3.504 | 3.403 | 3.504 |
| supply | 20.61 | 20.67 | 20.03 | 20.16 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.2285 | 0.7817 | 0.3434 | 0.3573 |
| startup_settle, 1 us ramp | 8.165e-06 | 0.005132 | 0.0004942 | 0.002152 |
| startup_off, 1 us ramp | 3.004e-08 | 1.256e-10 | 0.0003823 | 0.02218 |
| startup_dc, 1 us ramp | 5.059 | 4.964 | 4.855 | 4.785 |
| startup_settle, 1 ms ramp | 6.98e-05 | 0.005132 | 0.0004913 | 0.002152 |
| startup_off, 1 ms ramp | 6.185e-11 | 1.222e-10 | 0.0003823 | 0.02218 |
| startup_dc, 1 ms ramp | 5.059 | 4.964 | 4.855 | 4.785 |

## fs_rlow

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.2136 | 0.898 | 0.2136 | 0.898 |
| trim_range | 6.835 | 5.906 | 6.835 | 5.906 |
| trim_step | 4.48 | 4.672 | 4.48 | 4.672 |
| supply | 20.39 | 21.05 | 19.91 | 20.58 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.3384 | 0.6199 | 0.1855 | 0.1935 |
| startup_settle, 1 us ramp | 0.001289 | 0.008331 | 8.728e-05 | 5.032e-05 |
| startup_off, 1 us ramp | 1.912e-08 | 4.053e-13 | 1.51e-05 | 0.004222 |
| startup_dc, 1 us ramp | 5.007 | 5.06 | 4.826 | 4.887 |
| startup_settle, 1 ms ramp | 0.001349 | 0.008331 | 8.755e-05 | 5.037e-05 |
| startup_off, 1 ms ramp | 1.093e-11 | 5.974e-12 | 1.51e-05 | 0.004222 |
| startup_dc, 1 ms ramp | 5.007 | 5.06 | 4.826 | 4.887 |
