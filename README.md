# gabbro

gabbro is a Python library of analog layout primitives for the IHP SG13G2 process (1.2 V devices). It draws from the kit's SG13_dev PCells with klayout.db and wires with its own channel router. The library is proved by ctdsm, a third-order continuous-time delta-sigma modulator with a 9-level quantizer, clocked at 320 MHz for a 10 MHz band.

## Commands

On a fresh machine, from the repository root:

```
make        # installs the Python environment, draws every layout, netlists every schematic, runs sign-off
make test   # runs the tests, after running a sign-off whose report is missing
```

These targets stay outside CI:

| target | what it runs |
|---|---|
| `make mc` | the dac bench with 300 Monte Carlo samples |
| `make estimates` | ngspice on the kit's models for the synthesis study, into `doc/synthesis/kit_estimates.json` |
| `make stage1-options` | ngspice sweep of stage 1 currents, loads and tails for the SNDR budget, into `doc/synthesis/stage1_options.json` |
| `make dac1-sizing` | ngspice comparison of DAC1 unit options (mismatch, headroom, charge per transition), into `doc/dac1/sizing.md` |
| `make dac1-gate-probe` | the signed-off dac_charge decks again with the array gate held by a voltage source, into `doc/dac1/gate_probe.md` |
| `make study` | the synthesis study (`scripts/synthesis_study.py`), into `doc/synthesis/` |
| `make memory-study` | DAC1 memory against its SNDR cost on the nominal loop, into `doc/synthesis/memory.md` |
| `make calibration-draw` | the trim search on 200 cases drawn off the study's grid, into `doc/synthesis/calibration_draw.md` |
| `make thesis-fixtures THESIS=FILE` | the thesis numbers of `tests/fixtures/thesis.json`, from the plain-text thesis |

`.ci/run` is what CI runs.

## Tools

The build needs these on PATH, and the machine's image provides them:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners and Monte Carlo, faults |
| `klayout` | drawing the layouts, with KLAYOUT_PATH at the kit's KLayout folder |
| `xschem` | netlisting the schematics |
| `ngspice` | the benches and the mismatch estimate |
| `magic`, `netgen` | called by `signoff` for LVS and extraction |

The kit is `ihp-sg13g2` under `$PDK_ROOT` (default `/opt/pdk`). Python 3.11 and the packages in `pyproject.toml` are installed into `build/venv` by `make`.

`make` runs `signoff run` on `signoff/primitives.toml` and on `signoff/ctdsm.toml`. The last line of each run is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `make` prints at the end. Nothing on that list is signed off.

The kit's KLayout deck, which `signoff` runs for DRC, judges rule LU.b (N+ Activ within 20 µm of a substrate tie) shape by shape, so a device with one end near a tie passes. `make test` takes the rule part by part on every built cell (`tests/test_latchup.py`).

## Blocks and primitives

| cell | schematic | generator | benches | design note | sign-off |
|---|---|---|---|---|---|
| ctdsm_dac1 (input DAC) | `xschem/ctdsm_dac1.sch` | `gabbro.blocks.dac.ctdsm_dac` | `benches/dac.sp` (post `dac_sigma.py`), `benches/dac_charge.sp` (post `dac_charge.py`), `benches/dac1_sizing.py`, `benches/dac1_gate_probe.py` | `doc/dac1.md` | `signoff/ctdsm.toml` |
| prim_ptap_ring_small, prim_ptap_ring_wide, prim_ntap_ring_small, prim_ntap_ring_wide (guard rings) | `cells/prim_*_ring_*.spice` | `gabbro.layout.guard_ring.guard_ring` | none yet | none | `signoff/primitives.toml` |
| prim_current_array_small, prim_current_array_mirror (current arrays) | `cells/prim_current_array_*.spice` | `gabbro.layout.current_array.current_array` | `benches/array.sp` (post `array.py`) | `doc/current_array.md` | `signoff/primitives.toml` |
| prim_diff_pair_small, prim_diff_pair_large (common-centroid pairs) | `cells/prim_diff_pair_*.spice` | `gabbro.layout.diff_pair.diff_pair` | `benches/pair.sp` (post `pair.py`) | `doc/matched.md` | `signoff/primitives.toml` |
| prim_mirror_nmos, prim_mirror_pmos (interdigitated mirrors) | `cells/prim_mirror_*.spice` | `gabbro.layout.mirror.mirror` | `benches/mirror.sp` (post `mirror.py`) | `doc/matched.md` | `signoff/primitives.toml` |
| prim_mos_nmos, prim_mos_pmos (device straps) | `cells/prim_mos_*.spice` | `gabbro.layout.devices.mos` | none | none | `signoff/primitives.toml` |
| prim_passives (rppd and cap_cmim) | `cells/prim_passives.spice` | `gabbro.layout.devices.rppd`, `gabbro.layout.devices.cmim` | none | none | `signoff/primitives.toml` |

Every larger cell is wired by the channel router `gabbro.layout.router` (`doc/router.md`), whose tests run in `make test`. Every primitive takes its lengths in µm. The other cells of ctdsm and the resistor-array and cap-array primitives are not built yet, and each stands on the pending list. The test cells of the primitives are drawn by `gabbro/blocks/cells.py`, and their netlists in `cells/` are written apart from the generators.

## Layout of the repository

| folder | holds |
|---|---|
| `gabbro/layout/` | primitives (devices, guard_ring, current_array, diff_pair, mirror), the channel router and the latch-up rule LU.b taken part by part (`latchup`) |
| `gabbro/blocks/` | generators of the ctdsm cells and the list of cells that `make` draws |
| `gabbro/synthesis/` | NTF, discrete-time simulation, loop filter, d2c and pulse matching, ELD ladder, trim, the behavioural loop (ctmodel) and scaling, with the chosen design in `design.py` |
| `gabbro/characterise/` | measurements on bench output |
| `xschem/` | schematics and symbols of the ctdsm cells |
| `cells/` | SPICE netlists of the primitive test cells, written apart from the generators |
| `benches/` | ngspice decks and their scripts |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (numbers taken from references by a script) and `faults/` (planted patches); `known_misses.md` lists the cases that fail and are kept |
| `doc/` | design notes (`synthesis.md` holds the loop synthesis, `router.md` the channel router) |

Built files go under `build/` and are not committed.
