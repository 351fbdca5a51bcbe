# CI budget

We hold .ci/run within 60 minutes on two cores. Today it sweeps the gm/ID and resistor tables of the seven corners, sizes the block in production mode, builds and signs off the PTAT core (the leaf cells, the three arrays and ref_core), runs the netgen compare, and holds the sizing's predictions against `signoff sim` on the schematic.

## Run

The run is a clean clone of commit bde2f06 with an empty HOME, on this machine (8 cores, Debian 13) on 2026-12-25, as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, so every process that .ci/run starts is pinned to cores 0 and 1.

| Stage | Does | Time (s) |
|---|---|---:|
| packages | venv, pip install of the package and its dependencies | 22 |
| tools | magic, netgen, ngspice, klayout, signoff, rsync, make and sky130A present | 0 |
| build | `make tile`: the tables (124 s, two ngspice processes), the production sizing, Magic leaves, arrays and ref_core | 169 |
| test | `make test`: 525 pytest cases, then `make compare` | 46 |
| predict | `make predict`: 14 `signoff sim` calls of the core and core_op benches at seven corners, then 30 mismatch samples at tt | 14 |
| signoff | `signoff run signoff/ref.toml`: drc, lvs and pex of four cells, and the core bench at seven corners on the extracted ref_core | 13 |
| total | | 264 |

The stage times are whole seconds from bash's SECONDS.

## What it means

- The table sweep is now the largest stage. It is one ngspice process per corner over 3 lengths, 3 temperatures, 6 drain and 5 body voltages and 166 gate voltages, with noise on a coarser grid. Printing each point with its labels costs more than the simulation, which is why the gate step is 20 mV.
- The production sizing itself takes about 40 s on one core after the tables.
- The full block adds about 180 simulations for one clean run of ref and 84 for sh (finding 1 of doc/design_review.rst). The start-up benches, with step and stop time scaled with the ramp, and the 30-sample match bench will dominate. We measure each stage again in this form as each bench lands, and keep `check`, `mc` and the crossing runs out of CI.
