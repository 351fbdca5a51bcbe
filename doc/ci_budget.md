# CI budget

We hold .ci/run within 60 minutes on two cores. Today it builds and signs off the PTAT core only: the leaf cells, the three arrays, ref_core, the netgen compare and `signoff run signoff/ref.toml` with its one core bench at seven corners.

## Runs

Both runs are clean clones of commit 7a101a9 with an empty HOME, on this machine (8 cores, Debian 13) on 2026-12-25.

- **A.** `HOME=$(mktemp -d) CI=true bash .ci/run`, all cores.
- **B.** `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, every process that .ci/run starts pinned to cores 0 and 1.

| Stage | Does | A (s) | B (s) |
|---|---|---:|---:|
| packages | venv, pip install of the package and its dependencies | 29 | 30 |
| tools | magic, netgen, ngspice, klayout, signoff, rsync, make and sky130A present | 0 | 0 |
| build | `make tile`: size, Magic leaves, arrays and ref_core | 1 | 1 |
| test | `make test`: 185 pytest cases, then `make compare` | 9 | 8 |
| signoff | `signoff run signoff/ref.toml` | 7 | 7 |
| total | | 46 | 46 |

The stage times are whole seconds from bash's SECONDS, so a stage under one second reads 0 or 1.

Inside the signoff stage of run B, signoff printed drc 5 s, pex 5 s, spec 6 s (the core bench at seven corners on the extracted ref_core), lvs 2 s and lock 0 s; its checks overlap.

## What it means

- The pip install is two thirds of the run and does not depend on the cores.
- Pinning to two cores costs nothing measurable today, since the simulations are seven short operating points.
- The full block adds about 180 simulations for one clean run of ref and 84 for sh (finding 1 of doc/design_review.rst). The start-up benches, with step and stop time scaled with the ramp, and the 30-sample match bench will dominate. We measure each stage again in run B's form as each bench lands, and keep `check`, `mc` and the crossing runs out of CI.

## Prediction stage

The predict stage runs `make predict` after the test stage. It makes 14 `signoff sim` calls of one core each, two at a time, for the core and core_op benches at the seven corners on the schematic, and then one call of 31 runs (tt and 30 mismatch samples) with -j 2. We timed `python -m simbiasarray.predict --build build` alone on this machine, with a predictions block written by hand into build/ref/sizing.json because the square-law sizing writes none. It took 18 s and 21 s with every core free and 19 s with taskset pinning it to cores 0 and 1. Size and tile add about a second before it. The stage exits 2 until the production mode of `size` writes the predictions.
