# ctdsm_dac1, the input DAC

ctdsm_dac1 is the feedback DAC of stage 1. It holds eight NMOS unit current sources of 42.3 µA each, the unit that the chosen stage 1 of the synthesis note needs (option o24, 8 units balancing Gm1 times 0.2 V), and a diode-connected reference of the same size that mirrors the current fed into `ibias`. Unit k is steered into `outp` while `dk` is high and into `outn` while `dbk` is high.

A unit is two segments, and a segment is two sg13_lv_nmos of W = 40 µm and L = 8 µm in series, because the kit's models hold to L = 10 µm. The unit has an effective W/L of 5 and 1,280 µm² of gate. Each segment has its own head right at its drain:

- a steering pair of 10 µm / 0.3 µm, whose common source is the segment's drain (the switched node),
- an output cascode of 10 µm / 0.3 µm on each side, gate on `vc`, between the steering device and `outp` or `outn`,
- a keep-alive sink of 1 µm / 8 µm on each side, gate on the array gate, that holds about 0.5 µA in the cascode of the side that is off.

The steering gates are driven by two inverters a unit, supplied from `vh`: PMOS 6 µm / 0.13 µm and NMOS 0.6 µm / 0.13 µm, so that `gp` and `gn` swing from 0 to `vh`. The PMOS is the stronger device, so a gate rises fast and falls slowly and both steering devices conduct at the crossing, which keeps the switched node from dipping. `vh` (0.7 V), `vc` (0.85 V) and `ibias` will come from ctdsm_bias. Until it exists the benches feed `vh` and `vc` from voltage sources and `ibias` from a current source of 42.3 µA.

The generator is `gabbro.blocks.dac.ctdsm_dac` with the parameters `DAC1` in the same module, drawn by `gabbro.layout.current_array` with its steering heads. The schematic is `xschem/ctdsm_dac1.sch` with `ctdsm_dac_unit.sch`, `ctdsm_dac_segment.sch` and `ctdsm_dac_dummy.sch`.

## Sizing

The unit must hold the source and everything above it saturated with an output at 0.6 V at ss_hot (1.08 V, 125 C), keep its charge per transition within the dac_charge row (at most 0.2 % of a unit's period charge with the outputs 0.1 V apart) and its current change from 0.6 to 0.8 V within the dac_output_slope row (0.3 %), and match to about 0.1 %. `make dac1-sizing` (`benches/dac1_sizing.py` at 2c69ec4, schematic level, into `doc/dac1/sizing.md`) compares the options on the kit's models. Its figures:

- **Steering pair alone** (3 µm / 0.3 µm a segment, drivers from 0.9 V). The switched node moves 4 to 9 mV for each 0.1 V between the outputs (steps in `doc/dac1/sizing.json`), so the charge is C dV of that node. A unit of W/L 3 and 768 µm² holds 0.1 % (equal-weight estimate) and has a window of vh from 0.875 to 0.9 V at ss_hot, but gives 0.37 % at tt and 0.70 % at ss_hot at 0.6/0.7 V. W/L 2 has no vh window at ss_hot. More area at the same W/L raises the charge (0.92 % at ss_hot for 1,200 µm²), because the node grows with W.
- **Cascode under the pair.** With 8 µm / 0.3 µm between the source and the pair, the charge at ss_hot is 0.8 to 1.2 % and 1.7 to 4.4 % of the unit current is lost, because the stack no longer fits under 0.6 V.
- **Output cascodes.** A cascode between each steering device and its output divides the switched node's step by the cascode's gain. Without keep-alive sinks the side that is off drifts and the charge is -0.47 % at tt. With them, W/L 5 at 1,280 µm² gives 0.05 to 0.06 % at tt, 0.13 to 0.14 % at ss_hot and 0.04 % at ff_cold over the three places, with an equal-weight sigma estimate of 0.096 %. W/L 4 reaches 0.21 % at ss_hot, and W/L 6 costs 20 % more gate area.

We took the output cascodes with W/L 5. A unit at 0.07 % (the synthesis study's SNDR budget) would need about twice this gate area, about 90,000 µm² of DAC1 at the present overhead, which the 120,000 µm² area row for the whole modulator cannot carry, so the unit stays at the plan's 0.1 %. A smaller stage 1 swing at a higher common mode was not taken. It would move the plan's signal levels and the PMOS loads' headroom, and the dac_charge row still measures down to 0.6 V.

Operating point of one segment with its output at 0.6 V, from the same run. The source counts as saturated where (1/I) dI/dVds falls to 0.3 /V.

| corner | source drain | source saturation | source margin | steering Vds | cascode Vds | slope 0.6 to 0.8 V |
|---|---|---|---|---|---|---|
| tt | 0.324 V | 0.240 V | 84 mV | 0.135 V | 0.141 V | 0.021 % |
| ss_hot | 0.332 V | 0.310 V | 22 mV | 0.133 V | 0.135 V | 0.042 % |
| ff_cold | 0.333 V | 0.200 V | 133 mV | 0.135 V | 0.132 V | 0.016 % |

Over ±50 mV of vh and vc (grid in the sizing table) the charge at 0.6/0.7 V at ss_hot runs from 0.13 % at the chosen point to 0.35 % at vh 0.75 V and vc 0.8 V.

## Layout

The segments sit on a grid of six rows and three columns, drawn by `current_array`. The reference takes the two cells nearest the centre and each unit a pair of cells that are point-symmetric about the centre. A dummy row lies above and below the grid and a dummy device at each end of every row, all tied to `vss`. A tap column stands in each of the four gaps of every row, because the row strips alone leave the middle of a 40 µm segment 29 µm from a tie, where rule LU.b allows 20 µm. Each segment's head stands 0.85 µm above its drain as one diffusion strip with four gates (outp, vc, mp, gp, u, gn, mn, vc, outn), and the switched node `u` is a Metal1 strap of about 1 µm to the middle column. The keep-alive sinks stand on their side next to the strip. The channel above each row carries `outp`, `outn`, `vc`, the unit's gate nets and the array gate, which leave on spines left and right of the array. The 16 inverters sit in a row under the array, the PMOS in an ntap ring on `vh`, and the whole cell in its ptap ring. Each switched node carries a label with its schematic name (`xuk_u0`, `xuk_u1`), because the two segments of a unit are alike and LVS cannot name them otherwise.

| quantity | value |
|---|---|
| bounding box | 45,825 µm² (about 99 µm × 463 µm) |
| extracted wiring capacitance (ctdsm_dac1.wiring_fF) | 2,514 fF |
| switched node `u`, wiring | 7.3 fF, of which 1.7 fF to the array gate, 3.9 fF to `vss` and none to another segment's node |

The wiring figures are those of `signoff run signoff/ctdsm.toml` at 45fd8e9. Each switched node's drain column runs beside a tap column over the segment's full height, and the tap columns account for 2.0 fF of the node's wiring to `vss` and 36 fF of the cell's wiring. These two shares are the difference from the cell without tap columns, for which the same command with `--only lvs,pex` at 5ce77c6 gave 5.4 fF and 2,478 fF.

The area is 3.8 times the plan's 12,000 µm² line for DAC1. The two dummy rows take about a quarter of it, and a thinner dummy row is the first saving to look at.

## Ports

| port | direction | function |
|---|---|---|
| ibias | input | 42.3 µA into the diode reference, from the bias cell |
| outp, outn | output | sum of the units steered to each side, plus about 9 µA of keep-alive current on each, held near 0.7 V by stage 1 |
| d0 … d7 | input | 0 and VDD, unit k into outp while dk is high |
| db0 … db7 | input | complement of dk, switching at the same instant, because the charge per transition follows the skew between dk and dbk |
| vh | input | high level of the switch drivers, 0.7 V, also the drivers' n-well |
| vc | input | gate of the output cascodes, 0.85 V |
| vss | supply | ground, sources and substrate |

## Results

Figures of `signoff run signoff/ctdsm.toml` at 2c69ec4, on the Magic extraction with parasitic capacitance. DRC, LVS and extraction pass. The dac bench holds both outputs at 0.7 V and measures each unit alone into `outp`, then all units together into `outp` at 0.6 V and 0.8 V. The dac_charge bench drives dk and dbk with identical edges and plays 0 0 1 1 0 0 1 0 1 1 0 0 on each unit in turn, with the outputs 0.1 V apart at three places and reltol 1e-5. It integrates the differential output current over each period. ss_fastrc repeats ss_hot for the DAC, whose devices see no passive skew.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| unit_sigma_pct, mean of 30 samples | 0.101 % | | | dac_mismatch, at most 0.5 %, met |
| unit current, no mismatch | 42.08 µA | 41.97 µA | 42.30 µA | |
| ibias pin voltage | 0.356 V | 0.384 V | 0.329 V | |
| switched nodes with every unit on outp at 0.6 V | 0.324 V | 0.332 V | 0.333 V | |
| output_slope_pct, full scale from 0.6 to 0.8 V | 0.021 % | 0.042 % | 0.016 % | dac_output_slope, within ±0.3 %, met |
| full-scale sensitivity to vh | 11.4 %/V | 14.4 %/V | 12.9 %/V | |
| full-scale sensitivity to vc | 1.3 %/V | 2.1 %/V | 1.3 %/V | |
| charge_pct, every unit and place | -0.34 to -0.46 % | -0.62 to -0.89 % | -0.21 to -0.30 % | dac_charge, within ±0.2 %, not met |
| history_pct, spread of periods with the same two bits | 0.40 to 0.80 % | 0.89 to 1.62 % | 0.21 to 0.40 % | |

The figures in this section are those of 2c69ec4, except for the following. The cell at 45fd8e9 routes `vc` on a second track at one pin column of each row's channel (router 0.2.0) and has a tap column in every gap of the array (current_array 0.5.0). Its bounding box is 45,825 µm², DRC, LVS and extraction pass, and `signoff run signoff/ctdsm.toml` in `.ci/run` at 45fd8e9 gives unit_sigma_pct of 0.101 %, output_slope_pct of 0.016 to 0.042 % and charge_pct of -0.29 to -0.40 % at tt, -0.58 to -0.84 % at ss_hot and -0.18 to -0.23 % at ff_cold, with 81 of the 96 charge values outside ±0.2 %.

The 30 samples of unit_sigma_pct lie from 0.038 % to 0.140 %. The planted fault dac_unit_doubled_mismatch (unit 3 with four segments in the schematic and the generator) fails the same run's dac_mismatch row at 31.4 %.

`vh` moves the full scale by about 0.14 % for 10 mV at ss_hot, so it must be a quiet reference: 1 mV of noise on it is 0.014 % of full scale, a seventh of the unit sigma. `vc` matters seven times less.

### Hand checks

- The output slope agrees with the output conductance at 0.7 V from an AC run of the same deck, times 0.2 V over the full scale (0.020, 0.040 and 0.016 %, against 0.021, 0.042 and 0.016 %). `tests/test_dac_hand_checks.py` holds the two within a factor of 2 at every corner.
- Unit 0's charge per transition does not follow C dV of its switched nodes. Their capacitance at 100 MHz (56 to 98 fF) times their step between the outputs (0.3 to 1.2 mV) gives 0.04 to 0.23 fC, while the charge is -0.3 to -0.9 fC with the opposite sign. The test holds the factor of 2, and its four cases are listed misses in `tests/known_misses.md`. The output cascodes have taken away the C dV that this check was written for, and what is left is the memory below.

### Charge per transition

The dac_charge row is not met. The charge is negative at every corner and hardly depends on where the outputs sit (at tt -0.47 fC for unit 0 at each of the three places), so it is no longer the C dV that the first DAC1 showed. It comes with a large spread between periods that have the same old and new bit (history_pct): a unit that has been off for several periods delivers less in its first periods on. The unit-level sizing study shows 0.03 to 0.12 % of this spread with the same devices, so most of it comes with the whole cell. Two parts are known:

- The unit remembers earlier bits through the internal node of its series source, whose time constant is longer than a period. The spread grows as vh falls and the source's drain comes down (sizing study, and the drivers above were chosen to keep the dip at the crossing small).
- Each transition kicks the array gate, which all 18 segments and the 32 keep-alive sinks share and which the diode reference holds with the gm of two segments. Each switched node couples 1.7 fF of wiring to it, besides the devices' own overlap. `make dac1-gate-probe` at 2d41430 (`benches/dac1_gate_probe.py`, table in `doc/dac1/gate_probe.md`) runs the signed-off decks again with `ibias` held by a voltage source at its own voltage. The charge then falls to -0.15 to -0.20 % at tt, -0.15 to -0.30 % at ss_hot and -0.12 to -0.16 % at ff_cold, and the history to 0.16 to 0.98 %. The gate takes half or more of the error, and the rest is the unit's own memory.

The loop model does not carry memory beyond the last bit (`ctmodel.Transition` takes one charge per old and new bit). At the design's stage 1 swing the synthesis study costs 0.5 % of unsigned charge 1.2 dB of SQNR on the nominal loop. The next DAC1 must hold the array gate with a lower impedance (a larger reference or a buffer in ctdsm_bias) and give the source more drain voltage.

## Mismatch estimate

`benches/dac_estimate.py` reads the kit's Pelgrom parameters from `sg13g2_moslv_mismatch.lib` and simulates, through spicelib, the sensitivity of a unit's current to a 1 mV gate offset on each of its four devices, with the unit's drain at 0.32 V as in the dac bench at tt. The drain-end device of each segment counts for 2.86 /V and the source-end one for 1.51 /V (gm/Id 8.75 /V). The weighted sum gives 0.102 % for a unit and 0.098 % for the mean sample sigma of eight (times c4(8)), and an equal weighting gives 0.094 %. The bench's 0.101 % lies 3 % from the weighted estimate and 8 % from the equal-weight one. With 30 samples the bench's own standard error is 5 %, so it cannot tell the two apart (a listed miss in `tests/known_misses.md`).

## Open

- The dac_charge row stands on the pending list with its figures above.
- The loop bench must measure every unit's charge per old and new bit and its history, and feed them to ctmodel (second review, case S4).
- The quantizer and the delay bench of the eld_delay row are not built yet. DAC1 alone, from its dk and dbk edges to 50 % of its output current, already exceeds 0.3 Ts at ss, 1.08 V and -40 C, and takes most of it at ss_hot.
- `ibias`, `vh` and `vc` will come from ctdsm_bias. The benches feed them from ideal sources.
