# ctdsm_dac1, the input DAC

ctdsm_dac1 is the feedback DAC of stage 1. It holds eight NMOS unit current sources of 17.25 µA each (0.2 V full scale times a Gm1 near 0.69 mS, over eight units) and a diode-connected reference of the same size, which mirrors the current fed into `ibias`. Each unit is steered into `outp` while its `d` is high and into `outn` while its `db` is high.

A unit is two segments in parallel, and a segment is four sg13_lv_nmos of W = 8 µm and L = 8 µm in series, because the kit's models hold to L = 10 µm. The unit therefore has 512 µm² of gate at an effective W/L of 0.5. At tt and 17.25 µA its gate sits at 0.62 V and its gm/Id is 4.55 /V. The steering pair is two sg13_lv_nmos of W = 4 µm and L = 0.5 µm that share their source.

The generator is `gabbro.blocks.dac.ctdsm_dac`, and its parameters for DAC1 are `DAC1` in the same module (unit current, device size, series count, segments per unit, grid, switch size). The schematic is `xschem/ctdsm_dac1.sch`.

## Layout

The segments sit on a grid of six rows and three columns, drawn by `current_array`. The reference takes the two cells nearest the centre and each unit takes a pair of cells that are point-symmetric about the centre, so every unit's centroid is the centre of the grid. A dummy row lies above and below the grid, and a dummy device at each end of every row. Every dummy has all its terminals on `vss`. A ptap strip runs under each row and is strapped to the ptap ring at both ends.

The channel router wires each row. The drains leave on Metal3 to the right, where each unit has one Metal2 spine, and the gates leave to the left, onto the `ibias` spine. The steering pairs sit in a row above the array, with their own channel for the unit nets below them and a channel for `outp` and `outn` above them.

| quantity | value |
|---|---|
| bounding box | 134.67 µm × 107.39 µm, 14,462 µm² |
| array without spines, pairs and ring | 11,455 µm² |
| extracted wiring capacitance | 982 fF |

## Ports

| port | direction | function |
|---|---|---|
| ibias | input | 17.25 µA into the diode reference, from the bias cell |
| outp, outn | output | sum of the units steered to each side, held near 0.7 V by stage 1 |
| d0 … d7 | input | 0 and VDD, unit k into outp while dk is high |
| db0 … db7 | input | complement of dk |
| vss | supply | ground, sources and substrate |

## Results

Figures of `signoff run signoff/ctdsm.toml` and `signoff sim signoff/ctdsm.toml BENCH --corner C` at commit e747b5a, on the Magic extraction. The dac bench holds both outputs at 0.7 V and measures each unit alone into `outp`, then all units together with both outputs at 0.6 V and at 0.8 V. The rows without mismatch come from `--samples 0`, and ss_fastrc repeats ss_hot for the DAC, whose devices see no passive skew.

| figure | tt | ss_hot | ff_cold | ss_fastrc |
|---|---|---|---|---|
| unit_sigma_pct, mean of 30 samples (dac_mismatch, at most 0.5 %) | 0.093 % | 0.071 % | 0.116 % | 0.071 % |
| unit_sigma_pct, largest of 30 samples | 0.142 % | 0.102 % | 0.180 % | 0.102 % |
| unit current, range of the 30 sample means | 17.22 to 17.29 µA | 17.10 to 17.15 µA | 17.30 to 17.39 µA | 17.10 to 17.15 µA |
| ibias pin voltage | 0.622 V | 0.736 V | 0.543 V | 0.736 V |
| all eight units into outp, outputs at 0.6 V (no mismatch) | 137.52 µA | 136.20 µA | 138.09 µA | 136.20 µA |
| the same, outputs at 0.8 V | 138.36 µA | 137.11 µA | 139.26 µA | 137.11 µA |
| rise of the full-scale current from 0.6 V to 0.8 V | 0.61 % | 0.66 % | 0.85 % | 0.66 % |
| charge error per transition, outputs 0.1 V apart | 5.69 fC (10.5 %) | 3.33 fC (6.2 %) | 7.23 fC (13.3 %) | 3.33 fC (6.2 %) |
| step of the unit's common node at a transition | 72 mV | 34 mV | 93 mV | 34 mV |

Sign-off judges the dac_mismatch row at tt, where it passes. The other corners come from `signoff sim` and are not a sign-off. The planted fault dac_unit_doubled_mismatch draws unit 3 with four segments in the schematic and the generator, and the same run catches it at 31.35 %.

### Hand estimate of the mismatch

`benches/dac_estimate.py` reads the kit's Pelgrom parameters from `sg13g2_moslv_mismatch.lib` (3.9 mV·µm for the threshold, 0.5 %·µm for the mobility, 4 nm and 2 nm for width and length) and simulates the sensitivity of a unit's current to a gate offset on each of its eight devices. The device at the drain end of each segment counts for 1.06 /V and the one at the source end for 0.32 /V, which sum to the unit's gm/Id of 4.55 /V. The weighted sum gives 0.094 % for a unit, and 0.091 % for the mean sample sigma of eight units (times c4(8) = 0.965). The dac bench's 0.093 % lies within 2 % of it. An equal weighting of the eight devices would have given 0.079 %, so the series devices near the drain matter more than their share of the area. `tests/test_mismatch.py` repeats this comparison against every sign-off report and fails outside 0.8 to 1.25.

### Charge per transition

The dac_charge bench toggles unit 0 through every pair of old and new bits, with `outp` at 0.75 V and `outn` at 0.65 V, and integrates the differential output current over each clock period. A pure delay cancels in (q01 + q10 - q00 - q11)/2, so that figure is the charge that each transition adds or loses. It is large, because the steering pair works in triode at these output voltages and the unit's common node follows whichever output is connected. The node steps by 72 mV at tt, and the charge over the step puts 80 to 100 fF on the node at the four corners. On that node sit the drain ends of the two segments, the steering pair's sources and the unit net's routing from the array to the pair. A cascode device at the steering pair would hide the segments and the routing behind it and is the first candidate fix, which we have not drawn or simulated.

## Open

- The charge per transition is measured on unit 0 only. The unit nets run to their spines and steering pairs over different lengths, so the other units can differ, and the measurement is not used yet. The loop bench must measure every unit and feed the charges to ctmodel per unit, per pair of bits and per output voltage (second review, case S4), and that decides whether DAC1 needs a cascode at the steering pair.
- A unit gives 0.6 to 0.85 % more current into an output at 0.8 V than at 0.6 V. With the outputs apart, a unit's current then depends on the side it is steered to, which is a signal-dependent error like the charge per transition. The loop bench must carry it too.
- The quantizer-to-DAC delay (eld_delay row) needs the quantizer and its drivers, which are not built.
- `ibias` will come from ctdsm_bias, which is not built. The benches feed it from an ideal current source.
