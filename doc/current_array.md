# Current array

The current-array primitive (`gabbro.layout.current_array`) places segments of series NMOS on a grid in common-centroid order, with dummy rows and columns, and wires them with the channel router. Each segment's source is strapped on Metal1 to the tap strip under its row, so every unit sees its own share of the vss wiring, and the drains and gates leave through the channels. The locked row `array_spread` holds the largest less the smallest unit current over the mean to at most 0.1 % at 20 µA a unit, on the rc extraction and without mismatch, at tt, ss_hot and ff_cold. A unit is one segment, and a net's unit current is its current over its segment count.

Two test cells carry the row:

| cell | segments | nets | segment |
|---|---|---|---|
| `prim_current_array_small` | 2 × 2 | o1 (2), o2 (2), gate vb | 2 × sg13_lv_nmos 2 µm / 1 µm |
| `prim_current_array_mirror` | 2 × 4 | vb (2, diode), o1 (2), o2 (4) | 3 × sg13_lv_nmos 3 µm / 2 µm |

Both cells extract with `parasitics = "rc"` (per-cell entries in `signoff/primitives.toml`).

Rule LU.b keeps every part of N+ Activ within 20 µm of a substrate tie. Where the row strips alone leave part of a segment further away, as DAC1's 40 µm segments do, the primitive draws a tap column (ptap 0.36 µm wide under Metal1) in every gap between columns of every row, from the row's strip to the top of the segments' Activ. Each segment then has a tie on both sides. The two test cells need none. A size that still leaves N+ Activ out of reach is refused, and the message names w with l and series, switch_w or the keep-alive sizes, after the part that is out of reach. The kit's KLayout deck judges LU.b shape by shape and passes a device whose one end is near a tie, so `tests/test_latchup.py` runs the rule part by part (`gabbro.layout.latchup`) on every built cell.

## Bench

`benches/array.sp` runs both cells in one operating point, and `benches/array.py` turns the unit currents in its log into `spread_pct`, one value a cell.

- **Mirror cell.** 2 × 20 µA is forced into vb, and o1 and o2 are held at vb's voltage by a unity VCVS. The diode's unit current is its port current over two, so it includes the gate current of all eight segments.
- **Small cell.** o1 and o2 are held at the mirror cell's diode voltage of the same corner. This puts the drains of both cells at one voltage that follows the corner without a chosen number, 84 to 163 mV above the small cell's gate, where its segments are saturated (d(ln I)/dVd of 0.09 to 0.14 /V). Two CCCS return the o1 and o2 currents to the gate node against a 4 × 20 µA source, so the operating point is the gate voltage at which the four segments carry 80 µA.

The operating point is solved at reltol 1e-7, abstol 1e-15 and vntol 1e-10, and again at a hundredth of each. The post step prints the difference of the two spreads as `spread_shift_pct`, which stayed under 2e-9 % at every corner, so the bench resolves far below the 0.001 % we aimed for. The post step fails on a missing, duplicate, unparsed or non-finite unit line, a missing cell, and a dead unit (under a tenth of its cell's largest).

## Results

`signoff run signoff/primitives.toml` at ff10059, in `.ci/run` on a clean clone. The row is met at every corner. The whole primitive sign-off took 16 s on eight cores.

| corner | cell | gate | o1 | o2 | vb | spread_pct |
|---|---|---|---|---|---|---|
| tt | small | 0.5978 V | 19.999990 µA | 19.999967 µA | | 0.000116 |
| tt | mirror | 0.7109 V | 20.001058 µA | 20.002412 µA | 20.000000 µA | 0.0121 |
| ss_hot | small | 0.6807 V | 19.999993 µA | 19.999975 µA | | 0.000090 |
| ss_hot | mirror | 0.8432 V | 20.000595 µA | 20.001564 µA | 20.000000 µA | 0.0078 |
| ff_cold | small | 0.5337 V | 19.999981 µA | 19.999953 µA | | 0.000142 |
| ff_cold | mirror | 0.6181 V | 20.001330 µA | 20.003080 µA | 20.000000 µA | 0.0154 |

The worst figure is 0.0154 % at ff_cold on the mirror cell, a sixth of the limit.

## Hand calculation

`tests/test_array_hand_checks.py` recomputes the figure from the netlist and logs that sign-off simulated (`build/signoff/primitives/spec/array/CORNER/`). Every extracted net's resistor network is solved with each segment drawing its unit current out of its source piece and into its drain piece, and the diode's drains drawing theirs out of the vb wiring. One segment of the schematic, at the bench's gate and drain voltages and the corner's models, gives d(ln I)/dV at each terminal and the gate current over the drain current. Each segment's error is the sum of its terminal drops times those sensitivities. The small cell's servo holds the mean of all segments, and the mirror's diode holds the mean of its own, less the gate current that the diode port carries for all eight segments.

| corner | cell | gm/Id | bench | hand, all wiring | hand, source wiring times gm/Id |
|---|---|---|---|---|---|
| tt | small | 5.69 /V | 0.000116 % | 0.000116 % | 0.000011 % |
| tt | mirror | 4.12 /V | 0.0121 % | 0.0121 % | 0.0015 % |
| ss_hot | small | 4.24 /V | 0.000090 % | 0.000090 % | 0.000009 % |
| ss_hot | mirror | 3.03 /V | 0.0078 % | 0.0078 % | 0.0011 % |
| ff_cold | small | 7.08 /V | 0.000142 % | 0.000142 % | 0.000014 % |
| ff_cold | mirror | 5.24 /V | 0.0154 % | 0.0154 % | 0.0020 % |

The figures come from `pytest tests/test_array_hand_checks.py` on the logs of the sign-off run at ff10059. With every wiring piece the hand figure meets the bench within 0.5 % at every corner, and the test holds it between 0.8 and 1.25 times the bench. The plain recipe, the source pieces alone times gm/Id, gives only a tenth to a seventh of the spread, and its six cases are listed in `tests/known_misses.md`. The source straps are well matched, and two other pieces carry the spread:

- In the small cell the drains of o1 and o2 carry 20 µA a segment through pieces of 33 to 37 Ω, and their mean drops differ by about 9 µV. The segment's output conductance (0.117 /V relative at tt) turns that into nine tenths of the spread.
- In the mirror cell the diode's 40 µA runs in the same vb trunks that feed the output segments' gates. At tt the gates of o1 and o2 sit on average 21 µV and 40 µV above the diode's, and single gates of o2 lie up to 180 µV apart, which is 0.07 % between single segments. The gate wiring therefore carries DC in any array whose diode is one of its nets.

Terms of the mirror's o2 against vb at tt: vb wiring (gates and the diode's drains) +0.0230 %, o1 and o2 drains −0.0086 %, sources +0.0017 %, gate current in the diode port −0.0039 %, sum 0.0121 %.

## Lopsided case

`tests/test_array_lopsided.py` takes a copy of the built `prim_current_array_small.gds`, removes the Metal1 strap from one o1 segment's source column to its tap strip (left column, lower active row), and draws a 160 nm Metal1 line in its place, from the bottom of the source column up the gap beside the dummy column and down to the strip. It then runs `signoff sim` on the copy at tt, before and after the change, in a temporary project, and runs DRC on the copy. The copy is DRC-clean, and the whole file takes about 35 s. The figures below are that test's at ff10059.

| quantity | value |
|---|---|
| line | 29.7 squares, in place of a strap of 3.1 squares |
| added resistance | 2.92 Ω at 0.110 Ω per square (the kit's typical Metal1 in Magic), 2.73 Ω from the extraction |
| bench spread | 0.000116 % before, 0.0184 % after, o1 the lower |
| predicted move, R I gm/Id / 2 | 0.0166 % with gm/Id 5.69 /V, 0.0192 % with the source's sensitivity 6.56 /V |
| bench move | 0.0183 % |
| hand, all wiring, on the extracted copy | 0.0184 % |

The servo holds the mean of four segments, so o1 ends a quarter of the segment's loss low and o2 a quarter high, and the spread moves by half of it. The source's sensitivity includes the body effect, because the bulk does not see the added line, and it is the figure the test checks against.

## Open items

- The extracted wire resistors are the same at every corner. Magic extracts with its typical values (Metal1 0.110 Ω per square, Via1 9 Ω), so ss_hot's res = "wcs" and 125 °C do not reach the wiring. Magic's high corner has 0.135 Ω per square and 20 Ω a via. Even with all wiring 2.5 times higher the mirror cell would stay under 0.05 %.
- The diode's current in the gate wiring is the largest term of the mirror cell. A separate drain path from the diode to the port would remove it. The same holds for ctdsm_dac1, whose diode (ibias) is a net of its own array and is its gate.
