# Diff pair and mirror

The two matched primitives share one row builder (`gabbro.layout.matched`). A row holds units of one parallel-strapped device (w, l and fingers from the caller) with one-finger dummies at both ends, all inside a tap ring of the body's kind (ptap and vss for NMOS, ntap with a filled NWell and vdd for PMOS).

- **Sources.** Each unit's Metal1 source rail joins a 2 µm Metal1 and Metal2 bus under its row through a 300 nm strap of its own. Every bus runs out on Metal2 to a 1 µm spine at each end of the rows, and a bar under the lowest row joins the two spines, so both ends of every bus see the same wiring.
- **Gates and drains.** Each unit's gate and drain rise on Metal2 into a channel above its row, which the channel router wires with 0.4 µm trunks at a 0.7 µm pitch, twice the router's least width, because the drains' current runs in them. Each net leaves at one end and meets a Metal2 spine outside the source spine on its side, which rises to a port above the top channel. A drain spine takes one Via2 from each trunk per unit that the trunk carries, so the drop at the join is the same for every unit whatever the unit count of its side.
- **Body.** The dummies and the tap strip under each row go to the body, and every strip is strapped to the ring at both ends.

`diff_pair(w, l, fingers, pattern, rows, dummies)` puts two units of side A (ga, da) and two of side B (gb, db) in each row. Odd rows take the pattern with A and B swapped. ABBA is common-centroid in any one row, and ABAB needs an even row count. Side A leaves on the left and side B on the right. The common source s is the middle of the bar under the pair.

`mirror(ratio, w, l, fingers, dummies)` puts the input's and the output's units in one row that reads the same from both ends (1:4 gives BBABB, 2:2 gives ABBA). At most one of the two counts may be odd, because only one unit can stand in the middle. The gates have wiring of their own, which meets the input's drain wiring only at the input port, so the input current drops nothing between one gate and another. The bar's middle is joined to the ring's bottom side, where the test cells put the body's port.

Bad parameters raise a ValueError that names the parameter and its limit before anything is drawn: a pattern that is not common-centroid for the row count, a ratio whose two counts are odd or that needs more than 32 units, a width or length off the 5 nm grid (w over fingers included), a finger under the kit's 0.15 µm, a length outside 0.13 to 10 µm, dummies outside 1 to 4, rows outside 1 to 8, and a channel pitch that the router refuses. Both primitives are at version 0.2.0, with geometry hashes in `tests/cases/geometry_hashes.json`.

## Test cells

| cell | devices | units | area | gate area of the units | ratio |
|---|---|---|---|---|---|
| `prim_diff_pair_small` | sg13_lv_nmos 10 µm / 0.5 µm in 4 fingers | ABBA, one row, 2 a side | 572.2 µm² | 20 µm² | 28.6 |
| `prim_diff_pair_large` | sg13_lv_nmos 20 µm / 0.5 µm in 4 fingers | ABAB over BABA, 4 a side | 1131.5 µm² | 80 µm² | 14.1 |
| `prim_mirror_nmos` | sg13_lv_nmos 8 µm / 1 µm in 2 fingers | BBABB, 1:4 | 626.8 µm² | 40 µm² | 15.7 |
| `prim_mirror_pmos` | sg13_lv_pmos 10 µm / 1 µm in 2 fingers | ABBA, 1:1 | 607.0 µm² | 40 µm² | 15.2 |

The areas are the bounding boxes that `signoff run signoff/primitives.toml` gave at ac3c635, and the gate areas leave out the dummies. The ring, its 1 µm gap, the source spines and the port spines take a fixed margin of about 10 µm across and 6 µm up, and each row adds about 4 µm of tap strip, bus and strap under it, which a cell of this size cannot spread thin. Each cell has a hand-written netlist in `cells/` and extracts with `parasitics = "rc"`.

## Benches

`benches/pair.sp` runs both pair cells with an ideal 200 µA tail, the drains held 0.4 V under vdd through zero-volt sources and the gates at 0.7 V plus and minus half the input. One dc sweep of a shared step of ±1 mV gives each cell's imbalance and slope, three linear steps move each cell's own input to the balance, and a last sweep reads it. `benches/pair.py` prints offset_mv, the input v(ga) − v(gb) that balances the drain currents. The search ran at reltol 1e-7, abstol 1e-13 and vntol 1e-10, because at an abstol of 1e-16 or below the gate sources' branch currents did not converge, and then again at a hundredth of each.

`benches/mirror.sp` forces 100 µA into the NMOS mirror's input and draws 100 µA out of the PMOS mirror's input, and holds each output at its own input's voltage through a unity VCVS and a zero-volt source. `benches/mirror.py` prints error_pct, 100 (Iout / (ratio Iin) − 1) against the drawn ratio (4 and 1).

Both post steps fail on a missing, duplicate, unparsed or non-finite line and on a missing cell. The pair's fails on a side under a tenth of its 100 µA, a search that left more than 1e-4 mV, and a tail node within 50 mV of a rail, and the mirror's on an input or output under a tenth of its due current and an input within 50 mV of a rail. `tests/test_pair_mirror_decks.py` runs both decks on the schematic netlists in ngspice, where both figures are under 1e-3, and then with side B of the small pair removed, with the PMOS mirror's output removed, with a port renamed inside a cell, and with a garbled log line. Each of those fails in the post step and prints no figure.

## Results

`signoff run signoff/primitives.toml` at ac3c635 signed off (SIGNOFF PASS). Both rows are met at every corner.

| corner | tail node, small and large | offset_mv, small | offset_mv, large | input node, NMOS and PMOS mirror | error_pct, NMOS | error_pct, PMOS |
|---|---|---|---|---|---|---|
| tt | 0.278 V, 0.364 V | 0.012362 | 0.000471 | 0.516 V, 0.499 V | −0.046329 | 0.005981 |
| ss_hot | 0.264 V, 0.371 V | 0.012405 | 0.000669 | 0.574 V, 0.334 V | −0.035885 | 0.005141 |
| ff_cold | 0.301 V, 0.374 V | 0.012325 | 0.000341 | 0.467 V, 0.678 V | −0.056588 | 0.006734 |

The worst offset is 0.0124 mV against ±0.2 mV, and the worst mirror error is −0.057 % against ±0.2 %. The two tolerance passes differed by at most 3.6e-10 mV (offset_shift_mv) and 0 % (error_shift_pct) in the same run. The spec stage of the whole primitive sign-off, the array bench included, took 9.5 s on eight cores.

The first drawing (392c8a1) had a 1 µm bus and 0.2 µm trunks at a 0.5 µm pitch. It passed too, with 0.0223 mV on the small pair and −0.107 % on the NMOS mirror at ff_cold, but half of the mirror's error came from the output's trunk and half from the bus. Doubling both took the mirror to −0.057 % and the small pair to 0.0124 mV, for about 11 % more area.

## Hand calculation

`tests/test_pair_mirror_hand_checks.py` recomputes both figures from the netlist and logs that sign-off simulated (`build/signoff/primitives/spec/BENCH/CORNER/`). Every extracted net's resistor network is solved with each device drawing its side's current, shared by width, out of its source piece and into its drain piece. One unit of the schematic, at the bench's terminal voltages and the corner's models, gives d(ln Id)/dV at each terminal and its gate current. For the pair, the offset is the difference of the two sides' mean relative current changes over the gate sensitivity. For the mirror, the input's gate settles so that the diode carries its current, so the error is the output side's change less the input side's, with the gate current that the input port carries on top.

| corner | cell | bench | hand, all wiring | hand, source wiring times gm/Id |
|---|---|---|---|---|
| tt | small pair | 0.01236 mV | 0.01236 mV | 0.01259 mV |
| tt | large pair | 0.00047 mV | 0.00047 mV | 0.00000 mV |
| tt | NMOS mirror | −0.0463 % | −0.0460 % | −0.0227 % |
| tt | PMOS mirror | 0.0060 % | 0.0060 % | 0.0053 % |
| ss_hot | small pair | 0.01241 mV | 0.01241 mV | 0.01270 mV |
| ss_hot | large pair | 0.00067 mV | 0.00067 mV | 0.00000 mV |
| ss_hot | NMOS mirror | −0.0359 % | −0.0356 % | −0.0170 % |
| ss_hot | PMOS mirror | 0.0051 % | 0.0051 % | 0.0044 % |
| ff_cold | small pair | 0.01232 mV | 0.01233 mV | 0.01251 mV |
| ff_cold | large pair | 0.00034 mV | 0.00034 mV | 0.00000 mV |
| ff_cold | NMOS mirror | −0.0566 % | −0.0561 % | −0.0282 % |
| ff_cold | PMOS mirror | 0.0067 % | 0.0067 % | 0.0060 % |

The figures come from the test's functions on the logs of the sign-off run at ac3c635. With every wiring piece the hand figure meets the bench within 1 % at every corner, and the test holds it between 0.8 and 1.25 times the bench wherever the bench gives more than 0.01 mV or 0.01 %. Below that both must be under it. The large pair's 0.0003 to 0.0007 mV all come from its drain wiring (the drain sensitivity is 0.56 /V at tt, against 12.7 /V at the gate), and its tail wiring alone gives zero because ABAB over BABA is symmetric in the bus. The large pair's cases and the PMOS mirror's (0.005 to 0.007 %) pass only through the floors, although the hand figure meets those benches within 0.5 % as well.

The plain recipe gives 0.49 to 0.50 of the NMOS mirror's error, and its three cases are listed in `tests/known_misses.md`. The output's four units share the out trunk and spine, so at tt their drains sit on average 0.78 mV below the input unit's, and the unit's drain sensitivity (0.25 /V) turns that into about −0.02 %. The rest, about −0.02 %, is the source bus, where the input unit in the middle sits 0.033 mV below the outputs. In the small pair the sources of side A sit 0.011 mV above side B's, which is the whole offset.

## Lopsided case

`tests/test_matched_lopsided.py` takes copies of the built `prim_diff_pair_small.gds` and `prim_mirror_nmos.gds`. In each it removes the source strap of one side-A unit (the pair's leftmost unit, the mirror's input unit) and draws a 160 nm Metal1 line in its place, off the rail's right end, up the gap beside the unit, across and down to the bus. It runs both benches at tt on the copies before and after the change in a temporary project, and runs DRC on the changed copies, which are clean. The figures below are that test's at ac3c635. The predicted moves use the unit's source sensitivity, which includes the body effect because the bulk does not see the line.

| quantity | small pair | NMOS mirror |
|---|---|---|
| line | 36.6 squares | 55.3 squares |
| added resistance | 4.02 Ω from squares, 3.56 Ω from the extraction | 6.08 Ω from squares, 6.30 Ω from the extraction |
| current in the line | 50 µA | 100 µA |
| bench figure | 0.0124 mV before, 0.1440 mV after | −0.046 % before, 0.491 % after |
| predicted move | 0.116 mV, half of R I times 14.75 / 12.74 | 0.491 %, R I times 8.07 /V |
| bench move | 0.132 mV | 0.537 % |
| hand, all wiring, on the extracted copy | 0.1443 mV | 0.487 % |

For the pair, one of side A's two units sits R I higher, so side A's current falls by half of R I times (gm + gmb)/Id, and the input that restores the balance rises by half of R I times (gm + gmb)/gm. For the mirror, the input unit sits R I higher, so the gate rises until the input carries its current again, and each output unit gains R I times (gm + gmb)/Id. Both moves have the expected sign, and the test holds each prediction between 0.8 and 1.25 times the bench's move. The source rail adds its own length for the fingers away from the line, which is why both benches move about a tenth more than the line alone predicts.

## Open items

- Magic extracts the wiring with its typical values at every corner (Metal1 0.110 Ω per square, Metal2 and Metal3 0.088 Ω, a via 9 Ω), so ss_hot's res = "wcs" does not reach it, as in the current-array note.
- The PMOS mirror's extraction holds `Rsubstrate untied_substrate 0 1m`, because the cell has no substrate tap of its own (the whole inside of its ring is NWell). In a block the substrate is tied by the NMOS rings around it.
- The NMOS mirror's error is still half source bus and half drain wiring. The router draws every trunk of a channel at one width, so the output's trunk cannot be widened alone.
- Both primitives tie their NMOS devices only through the ptap ring around them, and neither refuses a size whose middle lies more than 20 µm from it (rule LU.b). With 60 µm fingers, 20 to a device, the pair leaves 4 parts of N+ Activ out of reach and the mirror 5. The two cases are listed misses of `tests/test_latchup.py`, and the built test cells are clean.
