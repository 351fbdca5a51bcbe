# CI budget

We hold .ci/run within 60 minutes on two cores. It sweeps the gm/ID and resistor tables of the seven sizing corners and the pnp tables of the nine locked corners, sizes the block in production mode (with the trim curves simulated at every sizing corner), builds and signs off the PTAT core and the pnp leaf (the leaf cells, the three arrays, ref_core and ref_pnp), runs the netgen compare, holds the sizing's predictions against `signoff sim` on the schematic, and judges the schematic of the whole block ref in `signoff run` at the nine locked corners, with every bench of its rows, the DC window on every operating point and four planted faults.

## Run

The run is a clean clone of commit 476eacc, which carries the base-emitter CTAT loop, with an empty HOME, on this machine (8 cores, Debian 13) on 2026-12-26, as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, so every process that .ci/run starts is pinned to cores 0 and 1. Other work ran on cores 2 to 7 at the same time. It ended green (exit 0, SIGNOFF OPEN on pending rows only).

| Stage | Does | Time (s) |
|---|---|---:|
| packages | venv, pip install of the package and its dependencies | 16 |
| tools | magic, netgen, ngspice, klayout, signoff, rsync, make and sky130A present | 0 |
| build | `make tile`: the MOS and resistor tables of the seven sizing corners and the pnp tables of the nine locked corners (two ngspice processes), the production sizing with its trim curves, Magic leaves, arrays, ref_core and ref_pnp | 141 |
| test | `make test`: 1208 pytest cases (3 expected failures), then `make compare` | 137 |
| predict | `make predict`: the core, core_op, trim and ctat_op benches at the seven sizing corners, 30 mismatch samples of the core and of the match bench at tt, and the noise bench at tt, 27 C; 95 of 95 comparisons within their limits | 52 |
| signoff | `signoff run signoff/ref.toml`: drc, lvs and pex of five cells (22 s), the spec rows at nine corners (432 s) and the four faults (678 s) | 1110 |
| total | | 1456 |

The stage times are whole seconds from bash's SECONDS, and the check times are signoff's own. The run before the loop changed, a clean clone of ecfc671 on the same two cores, took 1665 s, 1312 s of them in signoff.

## Where the signoff stage goes

We read each run folder's first and last file times in build/signoff/ref of that clone. The times are wall seconds per run summed over the runs, so runs that shared the two cores count at their shared speed.

| Bench | Runs | Time (s) |
|---|---:|---:|
| startup (rows startup_settle, startup_off, startup_dc) | 108 | 478 |
| noise (four `.noise` runs each) | 27 | 89 |
| dc_card | 27 | 70 |
| line (line and startup_release) | 36 | 55 |
| match | 30 | 37 |
| dc, headroom, trim, psrr, core, tempco_card, tempco | 74 | 115 |
| fault startup_gate_on (startup, two faults at a time; every run voided by the DC window) | 108 | 1173 |
| fault startup_gate_off (startup, two faults at a time) | 108 | 986 |
| faults skip_card_swap (dc_card and tempco_card) | 28 | 167 |

## What it means

- The start-up transients are still most of the run: 324 of them, the row's 108 and each start-up fault's 108, since a fault reruns its whole row. The two corners that the lock added raised them from 252, and the signoff stage from 1189 s at e51ab42 to 1312 s at ecfc671; the base-emitter loop brought it to 1110 s at 476eacc.
- The DC window costs little: every operating point is checked on its fourteen labelled nets and appended to a raw file that the post reads and deletes.
- 1456 s leaves 2144 s, about 36 minutes, of the 60 for the layout of ref. The extracted start-up runs will not fit as the schematic runs do unless the extracted netlist simulates within about twice the schematic's time, which the layout issue measures first.
- The tables and the sizing (141 s) and the tests (137 s) are fixed costs that the layout does not grow.
- `check`, `mc`, `make crossings`, the temperature study and the start-up-removed study stay out of CI.
