# Crossing runs of ref

We run the schematic of ref at the crossings of process, resistor corner, temperature and supply that the specification's ranges allow, with the locked corners sf_rhigh and fs_rlow beside them. At each point the trim, dc and headroom benches run in one `signoff sim` call, and the start-up bench runs at the 1 us and the 1 ms ramps in a call each, so that a voided run hides no other figure. The configuration is signoff/crossings.toml, which adds the crossing corners to the ref configuration. These runs are no sign-off and stay out of CI.

| Run | |
|---|---|
| Command | `python -m simbiasarray.crossings --workers 6` |
| Commit | 502789e |
| Date | 2026-12-25 21:20 UTC |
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

- 8 figures missed at 8 points.
- 3 figures gave no value. The runs are listed under Runs without a value.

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
| trim_error | 0.1656 | 0.7928 |
| trim_range | 19.16 | 18.62 |
| trim_step | 4.499 | 4.615 |
| supply | 20.7 | 21.55 |
| ratio_out1 | 1 | 1 |
| ratio_out2 | 1 | 1 |
| saturation | 0.1135 | 0.8407 |
| startup_settle, 1 us ramp | 2.182e-05 | 1.009e-05 |
| startup_off, 1 us ramp | 1.108e-12 | 2.41e-12 |
| startup_dc, 1 us ramp | 5.055 | 5.099 |
| startup_settle, 1 ms ramp | 2.181e-05 | 1.008e-05 |
| startup_off, 1 ms ramp | 1.958e-12 | 3.165e-12 |
| startup_dc, 1 ms ramp | 5.055 | 5.099 |

## ff

| Row | 125 C, 2.7 V |
|---|---:|
| trim_error | 0.3402 |
| trim_range | 19.16 |
| trim_step | 4.312 |
| supply | 20.32 |
| ratio_out1 | 1 |
| ratio_out2 | 1 |
| saturation | 0.3087 |
| startup_settle, 1 us ramp | 0.005653 |
| startup_off, 1 us ramp | 8.964e-05 |
| startup_dc, 1 us ramp | 4.819 |
| startup_settle, 1 ms ramp | 0.005653 |
| startup_off, 1 ms ramp | 8.964e-05 |
| startup_dc, 1 ms ramp | 4.819 |

## ss_rhigh

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 1.527 | 0.4586 | 1.527 | 0.4586 |
| trim_range | 9.45 | 10.77 | 9.45 | 10.77 |
| trim_step | 3.922 | 4.013 | 3.922 | 4.013 |
| supply | 20.43 | 21.3 | 19.78 | 20.49 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.1178 | 0.8422 | 0.3854 | 0.3935 |
| startup_settle, 1 us ramp | 1.603e-05 | 3.108e-05 | 0.000174 | 0.003075 |
| startup_off, 1 us ramp | 2.004e-13 | 2.639e-13 | 2.651e-05 | 2.913e-05 |
| startup_dc, 1 us ramp | 4.989 | 5.037 | 4.73 | 4.792 |
| startup_settle, 1 ms ramp | 1.602e-05 | 3.107e-05 | 0.0001739 | 0.003075 |
| startup_off, 1 ms ramp | 1.096e-12 | 1.009e-12 | 2.651e-05 | 2.913e-05 |
| startup_dc, 1 ms ramp | 4.989 | 5.037 | 4.73 | 4.792 |

## ff_rlow

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.0778 | 0.702 | 0.0778 | 0.702 |
| trim_range | 9.705 | 9.092 | 9.705 | 9.092 |
| trim_step | 5.095 | 5.221 | 5.095 | 5.221 |
| supply | 20.9 | 21.89 | 20.25 | 20.99 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.2603 | 0.7792 | 0.311 | 0.3189 |
| startup_settle, 1 us ramp | 2.621e-05 | 1.287e-05 | 3.562e-05 | 0.0005201 |
| startup_off, 1 us ramp | 2.385e-11 | 1.94e-11 | 8.966e-05 | 0.0001014 |
| startup_dc, 1 us ramp | 5.057 | 5.094 | 4.805 | 4.847 |
| startup_settle, 1 ms ramp | 2.619e-05 | 1.284e-05 | 3.564e-05 | 0.0005201 |
| startup_off, 1 ms ramp | 1.246e-11 | 1.561e-11 | 8.966e-05 | 0.0001014 |
| startup_dc, 1 ms ramp | 5.057 | 5.094 | 4.805 | 4.847 |

## sf_rlow

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.3776 | 1.212 | 0.3776 | 1.212 |
| trim_range | 11.73 | 11.11 | 11.73 | 11.11 |
| trim_step | 4.991 | 5.118 | 4.991 | 5.118 |
| supply | 20.92 | 21.84 | 20.3 | 20.99 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.09918 | 0.7795 | 0.4106 | 0.4192 |
| startup_settle, 1 us ramp | 9.679e-05 | 0.0003234 | 0.006314 | 0.001859 |
| startup_off, 1 us ramp | 7.179e-11 | 7.548e-11 | 0.000252 | 0.0002801 |
| startup_dc, 1 us ramp | 5.079 | 5.119 | 4.826 | 4.871 |
| startup_settle, 1 ms ramp | 9.679e-05 | 0.0003234 | 0.006314 | 0.001859 |
| startup_off, 1 ms ramp | 7.432e-11 | 9.405e-11 | 0.000252 | 0.0002801 |
| startup_dc, 1 ms ramp | 5.079 | 5.119 | 4.826 | 4.871 |

## fs_rhigh

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.5478 | 1.619 | 0.5478 | 1.619 |
| trim_range | 11.74 | 13.07 | 11.74 | 13.07 |
| trim_step | 3.997 | 4.091 | 3.997 | 4.091 |
| supply | 20.89 | 21.85 | 20.24 | 21 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.08148 | 0.7281 | 0.2807 | 0.287 |
| startup_settle, 1 us ramp | 0.0001743 | no value | 2.055e-05 | 0.0005026 |
| startup_off, 1 us ramp | 9.262e-13 | no value | 8.755e-06 | 9.75e-06 |
| startup_dc, 1 us ramp | 5.093 | no value | 4.831 | 4.894 |
| startup_settle, 1 ms ramp | 0.0001743 | 0.001628 | 2.059e-05 | 0.0005026 |
| startup_off, 1 ms ramp | 7.106e-15 | 1.752e-13 | 8.755e-06 | 9.751e-06 |
| startup_dc, 1 ms ramp | 5.093 | 5.141 | 4.831 | 4.894 |

## sf_rhigh

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 1.333 | 1.257 | 1.333 | 1.257 |
| trim_range | **1.333 missed** | **2.492 missed** | **1.333 missed** | **2.492 missed** |
| trim_step | 3.67 | 3.749 | 3.67 | 3.749 |
| supply | 21.13 | 21.34 | 20.47 | 20.49 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.09871 | 0.7793 | 0.4053 | 0.4184 |
| startup_settle, 1 us ramp | 8.659e-05 | 0.0002147 | 0.004285 | 5.698e-05 |
| startup_off, 1 us ramp | 8.955e-11 | 9.451e-11 | 0.0002519 | 0.0002809 |
| startup_dc, 1 us ramp | 5.131 | 4.995 | 4.864 | 4.748 |
| startup_settle, 1 ms ramp | 8.658e-05 | 0.0002147 | 0.004285 | 5.696e-05 |
| startup_off, 1 ms ramp | 7.494e-11 | 9.556e-11 | 0.0002519 | 0.0002809 |
| startup_dc, 1 ms ramp | 5.131 | 4.995 | 4.864 | 4.748 |

## fs_rlow

| Row | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---:|---:|---:|---:|
| trim_error | 0.17 | 0.8332 | 0.17 | 0.8332 |
| trim_range | **2.226 missed** | **1.603 missed** | **2.226 missed** | **1.603 missed** |
| trim_step | 5.403 | 5.565 | 5.403 | 5.565 |
| supply | 20.77 | 21.67 | 20.22 | 20.87 |
| ratio_out1 | 1 | 1 | 1 | 1 |
| ratio_out2 | 1 | 1 | 1 | 1 |
| saturation | 0.08162 | 0.7277 | 0.2838 | 0.2917 |
| startup_settle, 1 us ramp | 0.002016 | 3.015e-05 | 5.448e-05 | 0.000502 |
| startup_off, 1 us ramp | 1.819e-12 | 5.914e-13 | 8.757e-06 | 9.765e-06 |
| startup_dc, 1 us ramp | 5.065 | 5.099 | 4.829 | 4.863 |
| startup_settle, 1 ms ramp | 0.002016 | 3.015e-05 | 5.451e-05 | 0.000502 |
| startup_off, 1 ms ramp | 2.638e-13 | 1.115e-12 | 8.757e-06 | 9.765e-06 |
| startup_dc, 1 ms ramp | 5.065 | 5.099 | 4.829 | 4.863 |

## Runs without a value

- startup_settle, 1 us ramp at fs_rhigh, 3.6 V, -40 C: 1 of 1 runs gave no value: at fs_rhigh ramp=1u temp=-40.0 vdd=3.6, the post of bench startup exited with 1: node check: a node left -0.5 V to 4.0 V, so the run is not physical; build/crossings/fs_rhigh_3v6_m40c_startup_1u/spec/startup/fs_rhigh_ramp_1u_temp_-40.0_vdd_3.6/startup.raw is kept; see build/crossings/fs_rhigh_3v6_m40c_startup_1u/spec/startup/fs_rhigh_ramp_1u_temp_-40.0_vdd_3.6/post.log
- startup_off, 1 us ramp at fs_rhigh, 3.6 V, -40 C: 1 of 1 runs gave no value: at fs_rhigh ramp=1u temp=-40.0 vdd=3.6, the post of bench startup exited with 1: node check: a node left -0.5 V to 4.0 V, so the run is not physical; build/crossings/fs_rhigh_3v6_m40c_startup_1u/spec/startup/fs_rhigh_ramp_1u_temp_-40.0_vdd_3.6/startup.raw is kept; see build/crossings/fs_rhigh_3v6_m40c_startup_1u/spec/startup/fs_rhigh_ramp_1u_temp_-40.0_vdd_3.6/post.log
- startup_dc, 1 us ramp at fs_rhigh, 3.6 V, -40 C: 1 of 1 runs gave no value: at fs_rhigh ramp=1u temp=-40.0 vdd=3.6, the post of bench startup exited with 1: node check: a node left -0.5 V to 4.0 V, so the run is not physical; build/crossings/fs_rhigh_3v6_m40c_startup_1u/spec/startup/fs_rhigh_ramp_1u_temp_-40.0_vdd_3.6/startup.raw is kept; see build/crossings/fs_rhigh_3v6_m40c_startup_1u/spec/startup/fs_rhigh_ramp_1u_temp_-40.0_vdd_3.6/post.log
