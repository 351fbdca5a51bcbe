# CI budget

We hold .ci/run within 60 minutes on two cores. Today it sweeps the gm/ID and resistor tables of the seven corners, sizes the block in production mode (with the trim curves simulated at every corner), builds and signs off the PTAT core (the leaf cells, the three arrays and ref_core), runs the netgen compare, holds the sizing's predictions against `signoff sim` on the schematic, and judges the schematic of the whole block ref in `signoff run`.

## Run

The run is a clean clone of commit 7761ab2 with an empty HOME, on this machine (8 cores, Debian 13) on 2026-12-25, as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, so every process that .ci/run starts is pinned to cores 0 and 1.

| Stage | Does | Time (s) |
|---|---|---:|
| packages | venv, pip install of the package and its dependencies | 23 |
| tools | magic, netgen, ngspice, klayout, signoff, rsync, make and sky130A present | 0 |
| build | `make tile`: the tables (117 s, two ngspice processes), the production sizing with its trim curves (seven ngspice processes, two at a time), Magic leaves, arrays and ref_core | 172 |
| test | `make test`: 690 pytest cases, then `make compare` | 95 |
| predict | `make predict`: 21 `signoff sim` calls of the core, core_op and trim benches at seven corners, then 30 mismatch samples at tt | 20 |
| signoff | `signoff run signoff/ref.toml`: drc, lvs and pex of four cells, the core bench on the extracted ref_core, the trim, dc, tempco, headroom, tempco_card and dc_card benches on the schematic of ref (spec 56 s), and the two card faults (49 s) | 106 |
| total | | 416 |

The stage times are whole seconds from bash's SECONDS.

## What it means

- The table sweep is now the largest stage. It is one ngspice process per corner over 3 lengths, 3 temperatures, 6 drain and 5 body voltages and 166 gate voltages, with noise on a coarser grid. Printing each point with its labels costs more than the simulation, which is why the gate step is 20 mV.
- The production sizing itself takes about 50 s after the tables, most of it the solver on one core; the trim curves are one ngspice process per corner.
- The card faults rerun their ratio rows on a patched copy, so the faults stage grows with every [[fault]] entry that names a row of the dc benches (21 points each).
- The full block adds about 180 simulations for one clean run of ref and 84 for sh (finding 1 of doc/design_review.rst). The start-up benches, with step and stop time scaled with the ramp, and the 30-sample match bench will dominate. We measure each stage again in this form as each bench lands, and keep `check`, `mc` and the crossing runs out of CI.
