# CI budget

We hold .ci/run within 60 minutes on two cores. It sweeps the gm/ID and resistor tables of the seven corners, sizes the block in production mode (with the trim curves simulated at every corner), builds and signs off the PTAT core (the leaf cells, the three arrays and ref_core), runs the netgen compare, holds the sizing's predictions against `signoff sim` on the schematic, and judges the schematic of the whole block ref in `signoff run` with every bench of its rows and four planted faults.

## Run

The run is a clean clone of commit e51ab42 with an empty HOME, on this machine (8 cores, Debian 13) on 2026-12-25, as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, so every process that .ci/run starts is pinned to cores 0 and 1. It ended green (exit 0, SIGNOFF OPEN on pending rows only).

| Stage | Does | Time (s) |
|---|---|---:|
| packages | venv, pip install of the package and its dependencies | 24 |
| tools | magic, netgen, ngspice, klayout, signoff, rsync, make and sky130A present | 0 |
| build | `make tile`: the tables (two ngspice processes), the production sizing with its trim curves, Magic leaves, arrays and ref_core | 216 |
| test | `make test`: 809 pytest cases, then `make compare` | 130 |
| predict | `make predict`: 21 `signoff sim` calls of the core, core_op and trim benches at seven corners, 30 mismatch samples of the core and of the match bench at tt, and the noise bench at tt, 27 C; 67 of 67 comparisons within their limits | 42 |
| signoff | `signoff run signoff/ref.toml`: drc, lvs and pex of four cells (41 s), the spec rows (480 s) and the four faults (707 s) | 1189 |
| total | | 1601 |

The stage times are whole seconds from bash's SECONDS, and the check times are signoff's own (report.json).

## Where the signoff stage goes

We read each run folder's first and last file times in build/signoff/ref of that clone. The times are wall seconds per run summed over the runs, so runs that shared the two cores count at their shared speed.

| Bench | Runs | Time (s) |
|---|---:|---:|
| startup (rows startup_settle, startup_off, startup_dc) | 84 | 636 |
| noise (four `.noise` runs each) | 21 | 90 |
| dc_card | 21 | 56 |
| line (line and startup_release) | 28 | 32 |
| match | 30 | 31 |
| trim, headroom, dc, core, psrr, tempco, tempco_card | 58 | 101 |
| fault startup_gate_on (startup, two faults at a time) | 84 | 1256 |
| fault startup_gate_off (startup, two faults at a time) | 84 | 1223 |
| faults skip_card_swap (dc_card and tempco_card) | 22 | 140 |

## What it means

- The start-up transients are now most of the run: 252 of them, the row's 84 and each start-up fault's 84, since a fault reruns its whole row. The 1 us ramp, with the most steps, sets their length.
- 1601 s leaves 1999 s, about 33 minutes, of the 60 for the layout of ref: its drc, lvs and pex, the rows on the extracted netlist, which is larger and slower to simulate than the schematic, and the layout faults (the trim segment, the branch count, the dummy and guard ring). The extracted start-up runs and the start-up faults on them will not fit as the schematic runs do, unless the extracted netlist simulates within about twice the schematic's time; the layout issue measures this first, as the first extracted start-up run is built.
- The tables and the sizing (216 s) and the tests (130 s) are fixed costs that the layout does not grow.
- `check`, `mc`, the temperature study and the start-up-removed study stay out of CI.
