# Known misses

Test cases that fail and are kept, with their reasons. `tests/conftest.py` reads the table and marks each case as an expected failure (strict), so a case that starts to pass fails the run until its row is removed.

| test | reason |
|---|---|
| `tests/test_eld.py::test_ctdsm_ceq_at_least` | The plan and the design review give Ceq of at least 2.9 pF a side for Rc Cc of 10 Ts with Rc's own capacitance under a tenth of Cc. At exactly that bound (direct path 0.787, 25 mV step, 0.24 V taps, 0.18 fF per kOhm) the ladder equations give 2.893 pF, so the plan's figure is rounded up. The drawn ladder sits above the bound (see the synthesis note). |
| `tests/test_mismatch.py::test_bench_tells_weighted_from_equal_weight` | The dac bench's figure is a mean over the 30 samples of dac_mismatch, so its standard error is 5.0 % and the agreement band of three standard errors is 14.9 %. For the redesigned unit (two segments of two 40 µm by 8 µm devices at 42.3 µA, drain at 0.32 V, tt) the weighted estimate is 0.0983 % and the equal-weight one 0.0939 %, only 4.6 % apart, because the drain-end device (2.86 /V) counts for just twice the source-end one (1.51 /V). The bench gave 0.1012 % at 2c69ec4, nearer the weighted one. The first DAC1 gave 10.4 % between the two. The 300 samples of `make mc` would narrow the band to 4.7 %. `test_weighted_against_equal_weight` still rejects an equal-weight estimate on a hand case. |
| `tests/test_review_draw.py::test_metal_past_the_ring_is_caught` | A random draw of eight faults on ctdsm_dac1 at review (seed 4711, each applied to a built copy and run through `signoff run`) caught four. This survivor moved the ibias spine 0.5 µm so that Metal2 stood past the ring's outer edge, and the area grew from 14,462 to 14,526 µm² with nothing to judge it. The planted patch runs the ibias port line 0.5 µm past the ring of the present cell. DRC and LVS pass on it, and the structure check that fails any shape past a cell's outermost ring is not built yet (`unbuilt:fault:guard_ring_removed` waits for the same check). |
| `tests/test_review_draw.py::test_dummy_length_in_the_schematic_is_caught` | The second survivor of that draw changed a dummy's L in the schematic netlist alone. LVS drops dummies whose pins are all tied, and the benches simulate the layout, so no check of the project compares a dummy's size. The planted patch gives one dummy segment L = 9 µm in the schematic. |
| `tests/test_dac_hand_checks.py::test_charge_against_c_dv[tt]` | Unit 0's charge per transition on the extracted DAC1 is -4 to -10 times C dV of its two switched nodes (0.04 to 0.23 fC of C dV against -0.3 to -0.9 fC at 2c69ec4), with the opposite sign. With output cascodes the switched nodes step by only 0.3 to 1.2 mV between the outputs, and the charge comes from the unit's memory of earlier bits and from transitions kicking the shared array gate, which C dV does not hold. See the DAC1 note. |
| `tests/test_dac_hand_checks.py::test_charge_against_c_dv[ss_hot]` | Unit 0's charge per transition on the extracted DAC1 is -4 to -10 times C dV of its two switched nodes (0.04 to 0.23 fC of C dV against -0.3 to -0.9 fC at 2c69ec4), with the opposite sign. With output cascodes the switched nodes step by only 0.3 to 1.2 mV between the outputs, and the charge comes from the unit's memory of earlier bits and from transitions kicking the shared array gate, which C dV does not hold. See the DAC1 note. |
| `tests/test_dac_hand_checks.py::test_charge_against_c_dv[ff_cold]` | Unit 0's charge per transition on the extracted DAC1 is -4 to -10 times C dV of its two switched nodes (0.04 to 0.23 fC of C dV against -0.3 to -0.9 fC at 2c69ec4), with the opposite sign. With output cascodes the switched nodes step by only 0.3 to 1.2 mV between the outputs, and the charge comes from the unit's memory of earlier bits and from transitions kicking the shared array gate, which C dV does not hold. See the DAC1 note. |
| `tests/test_dac_hand_checks.py::test_charge_against_c_dv[ss_fastrc]` | Unit 0's charge per transition on the extracted DAC1 is -4 to -10 times C dV of its two switched nodes (0.04 to 0.23 fC of C dV against -0.3 to -0.9 fC at 2c69ec4), with the opposite sign. With output cascodes the switched nodes step by only 0.3 to 1.2 mV between the outputs, and the charge comes from the unit's memory of earlier bits and from transitions kicking the shared array gate, which C dV does not hold. See the DAC1 note. |
| `tests/test_array_hand_checks.py::test_source_wiring_alone_against_the_bench[tt-small]` | The plain recipe (each segment's source rise in the extracted vss wiring times gm/Id) gives a tenth of the small cell's spread on the extracted cell at ff10059 (1.1e-5 % against 1.16e-4 % at tt, 0.10 of it at every corner). The drain wiring gives the rest: o1 and o2 carry each segment's current through pieces of 33 to 37 ohm, and the drains' mean drops differ by about 9 uV, which the segment's output conductance turns into nine tenths of the spread. With every wiring piece, body effect and gate current, `test_wiring_against_the_bench` meets the bench within 0.3 %. See the current-array note. |
| `tests/test_array_hand_checks.py::test_source_wiring_alone_against_the_bench[tt-mirror]` | The plain recipe gives 0.13 to 0.15 of the mirror cell's spread on the extracted cell at ff10059 (0.0015 % against 0.0121 % at tt). The diode's 40 uA runs in the vb wiring that also feeds every output segment's gate, so the gates of o1 and o2 sit on average 21 and 40 uV above the reference's, and the gate wiring carries DC after all. With that term, the drain wiring and the gate current in the diode's port, `test_wiring_against_the_bench` meets the bench within 0.5 %. See the current-array note. |
| `tests/test_array_hand_checks.py::test_source_wiring_alone_against_the_bench[ss_hot-small]` | The plain recipe (each segment's source rise in the extracted vss wiring times gm/Id) gives a tenth of the small cell's spread on the extracted cell at ff10059 (1.1e-5 % against 1.16e-4 % at tt, 0.10 of it at every corner). The drain wiring gives the rest: o1 and o2 carry each segment's current through pieces of 33 to 37 ohm, and the drains' mean drops differ by about 9 uV, which the segment's output conductance turns into nine tenths of the spread. With every wiring piece, body effect and gate current, `test_wiring_against_the_bench` meets the bench within 0.3 %. See the current-array note. |
| `tests/test_array_hand_checks.py::test_source_wiring_alone_against_the_bench[ss_hot-mirror]` | The plain recipe gives 0.13 to 0.15 of the mirror cell's spread on the extracted cell at ff10059 (0.0015 % against 0.0121 % at tt). The diode's 40 uA runs in the vb wiring that also feeds every output segment's gate, so the gates of o1 and o2 sit on average 21 and 40 uV above the reference's, and the gate wiring carries DC after all. With that term, the drain wiring and the gate current in the diode's port, `test_wiring_against_the_bench` meets the bench within 0.5 %. See the current-array note. |
| `tests/test_array_hand_checks.py::test_source_wiring_alone_against_the_bench[ff_cold-small]` | The plain recipe (each segment's source rise in the extracted vss wiring times gm/Id) gives a tenth of the small cell's spread on the extracted cell at ff10059 (1.1e-5 % against 1.16e-4 % at tt, 0.10 of it at every corner). The drain wiring gives the rest: o1 and o2 carry each segment's current through pieces of 33 to 37 ohm, and the drains' mean drops differ by about 9 uV, which the segment's output conductance turns into nine tenths of the spread. With every wiring piece, body effect and gate current, `test_wiring_against_the_bench` meets the bench within 0.3 %. See the current-array note. |
| `tests/test_array_hand_checks.py::test_source_wiring_alone_against_the_bench[ff_cold-mirror]` | The plain recipe gives 0.13 to 0.15 of the mirror cell's spread on the extracted cell at ff10059 (0.0015 % against 0.0121 % at tt). The diode's 40 uA runs in the vb wiring that also feeds every output segment's gate, so the gates of o1 and o2 sit on average 21 and 40 uV above the reference's, and the gate wiring carries DC after all. With that term, the drain wiring and the gate current in the diode's port, `test_wiring_against_the_bench` meets the bench within 0.5 %. See the current-array note. |
| `tests/test_router.py::test_random_channel[80]` | The router gives 15 tracks for a density of 11 (1.36). The longest constraint chain among the channel's pieces is 14 pieces, so 14 tracks (1.27) is the least that its doglegs allow, and the search reaches 14 only with 10,000 choices a try against `router.NODE_LIMIT` of 2,000. Fewer tracks would need doglegs that shorten the chain, in the channel's three free columns. The layout of the 15-track plan passes the channel check. See the router note. |
| `tests/test_pair_mirror_hand_checks.py::test_mirror_source_wiring_alone_against_the_bench[tt-nmos]` | The plain recipe (the rise of each unit's source piece in the extracted vss wiring times gm/Id) gives 0.49 to 0.50 of the NMOS mirror's error (-0.0227 % against -0.0463 % at tt, -0.0170 % against -0.0359 % at ss_hot, -0.0282 % against -0.0566 % at ff_cold). The drain wiring gives the rest: the four output units' 400 uA share the out trunk and spine, so their drains sit on average about 0.78 mV below the input unit's at tt, and the unit's drain sensitivity (0.25 /V) turns that into about -0.02 %. With every wiring piece and the gate current, `test_mirror_wiring_against_the_bench` meets the bench within 1 % at every corner. See the matched-primitives note. |
| `tests/test_pair_mirror_hand_checks.py::test_mirror_source_wiring_alone_against_the_bench[ss_hot-nmos]` | The plain recipe (the rise of each unit's source piece in the extracted vss wiring times gm/Id) gives 0.49 to 0.50 of the NMOS mirror's error (-0.0227 % against -0.0463 % at tt, -0.0170 % against -0.0359 % at ss_hot, -0.0282 % against -0.0566 % at ff_cold). The drain wiring gives the rest: the four output units' 400 uA share the out trunk and spine, so their drains sit on average about 0.78 mV below the input unit's at tt, and the unit's drain sensitivity (0.25 /V) turns that into about -0.02 %. With every wiring piece and the gate current, `test_mirror_wiring_against_the_bench` meets the bench within 1 % at every corner. See the matched-primitives note. |
| `tests/test_pair_mirror_hand_checks.py::test_mirror_source_wiring_alone_against_the_bench[ff_cold-nmos]` | The plain recipe (the rise of each unit's source piece in the extracted vss wiring times gm/Id) gives 0.49 to 0.50 of the NMOS mirror's error (-0.0227 % against -0.0463 % at tt, -0.0170 % against -0.0359 % at ss_hot, -0.0282 % against -0.0566 % at ff_cold). The drain wiring gives the rest: the four output units' 400 uA share the out trunk and spine, so their drains sit on average about 0.78 mV below the input unit's at tt, and the unit's drain sensitivity (0.25 /V) turns that into about -0.02 %. With every wiring piece and the gate current, `test_mirror_wiring_against_the_bench` meets the bench within 1 % at every corner. See the matched-primitives note. |
| `tests/test_latchup.py::test_wide_matched_device_is_refused_or_tied[pair_wide]` | The common-centroid pair ties its devices only through the ptap ring around it. With 60 µm fingers, 20 to a device (w = 1,200 µm, l = 1 µm, ABBA, one row), 4 parts of N+ Activ lie more than 20 µm from the ring, which breaks rule LU.b, and the primitive neither refuses the size nor draws ties of its own. The built test cells are clean. |
| `tests/test_latchup.py::test_wide_matched_device_is_refused_or_tied[mirror_wide]` | The interdigitated mirror ties its devices only through the ptap ring around it. With 60 µm fingers, 20 to a unit (ratio 1:4, w = 1,200 µm, l = 1 µm), 5 parts of N+ Activ lie more than 20 µm from the ring, which breaks rule LU.b, and the primitive neither refuses the size nor draws ties of its own. The built test cells are clean. |
