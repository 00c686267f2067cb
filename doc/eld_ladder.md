# ELD ladder

The ELD ladder gives ctdsm its direct path from the quantizer into the stage 3 node without a summing amplifier. We use the scheme of the thesis "System Design of a Wide Bandwidth Continuous-Time Sigma-Delta Modulator", section 5.3, and re-derive its equations 5.4 to 5.17 here for our ladder. Each of the n = 8 quantizer outputs switches its own tap between VL and VH, and the tap drives Rc in parallel with Cc into the stage 3 node x. R3 in parallel with C3 runs from x to the loop common mode Vcm, and the stage 3 transconductor drives its current I3 into x. This note treats one side. The other side is the mirror image, so a bit that sits at VH on one side sits at VL on the other.

| item | value |
|---|---|
| outputs n | 8 (9-level quantizer) |
| direct path d0 | 0.7644 LSB per LSB, matched with the stage leaks |
| LSB | 25 mV a side (50 mV differential) |
| taps VH and VL | 0.82 V and 0.58 V, centred on Vcm = 0.70 V |
| tap swing ΔV = VH - VL | 0.24 V |
| stage 3 time constant | Req Ceq = Rc Cc = 10 Ts = 31.25 ns |
| rppd capacitance to substrate | 0.167 to 0.210 fF per kOhm over the corners (0.5 µm width) |

The taps come from two followers whose DC is taken from the reference string. d0, the taps and the rppd range are inputs from the synthesis note, which covers their choice (`python scripts/synthesis_study.py --workers 8` at 39380e7, and `python benches/kit_estimates.py` at e9d6a09 for rppd).

## Figures

Every figure below was printed by one of these commands at 51dde92 (`gabbro/synthesis/eld.py` as committed there), and each is tagged with its letter.

- A, the ladder at the self-capacitance bound: `build/venv/bin/python -c "from gabbro.synthesis import eld; print(eld.design(0.7644, 0.025, 0.24, 31.25e-9, 0.20988e-18))"`
- B, the chosen ladder at Ceq = 3.3 pF: `build/venv/bin/python -c "from gabbro.synthesis import eld; k = eld.k_prime(0.7644, 0.025, 0.24); v = eld.ladder(31.25e-9 / 3.3e-12, 3.3e-12, k); e = [v[n] for n in ('rc', 'cc', 'r3', 'c3')]; print(k, k * 0.24, 1 - 8 * k, v, eld.equivalent(*e), eld.pole_zero(*e), eld.transfer(*e, [0, 1e12j]), v['r3'] / v['rc'], v['cc'] / v['c3'], 0.20988e-18 * v['rc'])"`
- C, the plan's inputs, which the `ctdsm` fixture of `tests/test_eld.py` uses: `build/venv/bin/python -c "from gabbro.synthesis import eld; print(eld.design(0.787, 0.025, 0.24, 31.25e-9, 0.18e-18))"`
- D, the thesis's Table 9: `build/venv/bin/python -c "from gabbro.synthesis import eld; print(eld.table_9(0.1125, 33.15e6, 2e3, 1.8))"`

The ladder table of the synthesis note is reproduced by B. It takes d0 = 0.7644 and Ceq = 3.3 pF, the next 0.1 pF above the bound. The bound itself (A) uses the worst rppd corner, ff_cold at 0.20988 fF per kOhm as stored in `doc/synthesis/study.json`. The rounded 0.210 fF per kOhm and the study's unrounded d0 of 0.764372 change no printed digit (`test_synthesis_ladder_from_its_inputs` holds B to the study's ladder within 1e-4).

## Derivation

### Node voltage from the bits (5.2 to 5.4)

Each bit's branch and the load are

```
Zc = Rc || Cc = Rc / (1 + s Rc Cc)                                  (5.2)
Z3 = R3 || C3 = R3 / (1 + s R3 C3)                                  (5.3)
```

Kirchhoff's current law at x, solved by superposition, gives

```
Vx = k'(s) (V1 + ... + Vn) + (Zeq / Z3) Vcm + Zeq I3,      Zeq = (Zc / n) || Z3
k'(s) = Zeq / Zc = (Zc/(n-1) || Z3) / (Zc/(n-1) || Z3 + Zc)          (5.4)
```

The second form of k' is the thesis's 5.4, where its Zc/7 is our Zc/(n - 1). One bit that moves from VL to VH moves x by k' ΔV, and that step must be the direct path times one LSB, k = d0 LSB. The thesis writes k' = k / Vdd because its bits switch between 0 and the supply. We replace Vdd with the tap swing:

```
k' = d0 LSB / (VH - VL)
```

For ctdsm k = 19.11 mV a side and k' = 0.079625 (B). At DC the weights of the taps and of Vcm sum to one (n k' + Req / R3 = 1). The mirrored side holds the complementary code, so with the taps centred on Vcm the ladder holds the common mode of x at Vcm at every code and pulls x to Vcm at the mid code (4 of 8). `test_node_steps_by_direct_path_and_holds_common_mode` solves the node directly for codes 0 to 8 and holds both the step of d0 LSB and the common mode to 1e-12 V. `test_transfer_is_the_one_bit_divider` holds `eld.transfer` to the divider form of 5.4 at 29 frequencies on a mismatched ladder.

### Transfer of one bit (5.5)

Substituting 5.2 and 5.3 into 5.4 gives

```
k'(s) = R3 / (Rc + n R3) · (1 + s Rc Cc) / (1 + s · Rc R3 / (Rc + n R3) · (C3 + n Cc))   (5.5)
zero  = 1 / (Rc Cc)
pole  = (Rc + n R3) / (Rc R3 (C3 + n Cc)) = 1 / (Req Ceq)
```

The pole's time constant is the equivalent load of 5.10 and 5.11, which the thesis leaves implicit. `test_pole_at_the_equivalent_load` holds this on a ladder with half its Cc, where pole and zero lie more than 10 % apart.

### Pole on the zero (5.6 to 5.8)

At DC and at high frequency

```
k'(0) = R3 / (Rc + n R3)                                            (5.6)
R3 / Rc = k' / (1 - n k')                                           (5.7)
k'(∞) = Cc / (C3 + n Cc)
Cc / C3 = k' / (1 - n k')                                           (5.8)
```

When 5.7 and 5.8 both hold, R3 C3 = Rc Cc = Req Ceq, the pole falls on the zero and k'(s) is flat. For ctdsm k' / (1 - 8 k') = 0.2194, and R3 / Rc and Cc / C3 both come to 0.2194 (B). Pole and zero are both at 32.0 Mrad/s, and k'(s) at s = 0 and at s = j 1e12 rad/s is 0.079625 (B).

| result | test |
|---|---|
| 5.7, 5.8 and R3 C3 = Rc Cc | `test_ratios_at_both_ends` |
| pole on zero to 1e-12 | `test_ctdsm_pole_on_zero`, `test_table_9_pole_on_zero`, `test_study_ladder_pole_on_zero` |
| k'(s) flat from 1 kHz to 1 THz | `test_transfer_flat_when_matched` |
| flat response lost with half of Cc | `test_transfer_not_flat_with_half_cc` |

### Stage 3 time constant (5.9)

```
f3dB = 1 / (2π Req Ceq)                                             (5.9)
```

The thesis takes f3dB from its loop filter (33.15 MHz). We set Req Ceq = Rc Cc = 10 Ts (p3 = 0.1 in the loop filter), so f3dB = 5.09 MHz (the 32.0 Mrad/s pole of B over 2π). The leak is an input of the pulse matching that gives d0 = 0.7644. `test_ctdsm_time_constant` holds Req Ceq and Rc Cc to 10 Ts, and `test_table_9_ceq_from_f3db` holds the thesis's form.

### Equivalent load (5.10, 5.11)

```
Req = (Rc / n) || R3                                                (5.10)
Ceq = n Cc + C3                                                     (5.11)
```

Every bit's branch loads x whatever its code, because each tap is a low-impedance source. For ctdsm Req = 9.470 kOhm and Ceq = 3.30 pF (B). `test_equivalent_inverts_ladder` holds 5.10 and 5.11 for n = 1, 4, 8 and 16, and `test_equivalent_inverts_design` for ctdsm.

### Ratios to the equivalent load (5.12, 5.13)

```
Req = k' Rc                                                         (5.12)
Ceq = Cc / k'                                                       (5.13)
```

5.12 follows from 5.6 and 5.10 alone, and 5.13 from k'(∞) and 5.11, so with the match k' = Req / Rc = Cc / Ceq. For ctdsm Rc / Req = 1 / k' = 12.56 (B). `test_ratios_at_both_ends` holds both equations. `test_ctdsm_rc_over_req` holds Rc / Req = 12.2 at the plan's inputs (C, k' = 0.08198).

The direct path just after a DAC edge is Cc / Ceq by 5.13. This is why every Cc is a trimmed bank at the same code and ratios as Ceq (`test_trimmed_keeps_direct_path`, and `test_fixed_cc_in_the_ladder` for the fixed Cc that we rejected).

### Design equations (5.14 to 5.17)

```
Rc = Req / k'                                                       (5.14)
Cc = k' Ceq                                                         (5.15)
R3 = Req / (1 - n k')                                               (5.16)
C3 = (1 - n k') Ceq                                                 (5.17)
n k' < 1
```

5.16 follows from 5.10 with 5.14 (1/R3 = 1/Req - n/Rc), and 5.17 from 5.11 with 5.15. R3 and C3 are positive only for n k' < 1, so the taps must be more than n d0 LSB = 8 × 19.11 mV = 0.153 V apart (B, `test_least_tap_swing`). At 0.24 V we have 1 - 8 k' = 0.363 (B).

| element | ctdsm (B) | test |
|---|---|---|
| Rc | 118.9 kOhm | `test_synthesis_ladder_from_its_inputs` |
| Cc | 262.8 fF | same |
| R3 | 26.09 kOhm | same |
| C3 | 1.198 pF | same |
| n k' < 1 | 0.637 | `test_ladder_at_n_k_prime_of_one`, `test_design_past_n_k_prime_of_one`, `test_least_tap_swing` |

`test_synthesis_ladder_from_its_inputs` rebuilds the ladder from the inputs of B and holds it to every printed digit of the synthesis note and to the study's stored ladder within 1e-4.

## Self-capacitance bound

The thesis picks Req (2 kOhm) and reads Ceq from f3dB. We cannot, because Rc's rppd carries capacitance to substrate in proportion to its value (c per ohm), and that capacitance must stay under a tenth of Cc for 5.5 to 5.8 to hold. With 5.14, 5.15 and Req Ceq = t3:

```
c Req / k' <= f k' t3 / Req
Req  <= k' sqrt(f t3 / c)
Ceq  >= sqrt(c t3 / f) / k'
```

We take f = 0.1 and c at the worst corner. That gives Req = 9.716 kOhm and Ceq = 3.216 pF (A). We round Ceq up to 3.3 pF, so Req = 9.470 kOhm and Rc's own capacitance is 24.96 fF against a tenth of Cc of 26.28 fF (B). `test_self_capacitance_at_fraction` and `test_self_capacitance_limit_is_the_bound` hold the bound, and `test_synthesis_ladder_from_its_inputs` holds the chosen ladder inside it.

The bound on Ceq scales as 1/k', that is with ΔV at a fixed d0 LSB, while Rc stays where it is (`test_bound_scales_with_tap_swing`). Rails 1.2 V apart would need five times the capacitance of the 0.24 V taps, and this is the reason for the taps.

The plan's bound of 2.9 pF is `test_ctdsm_ceq_at_least`, which is a listed miss in `tests/known_misses.md`. At the plan's inputs (d0 = 0.787, 0.18 fF per kOhm) the equations give 2.893 pF (C), and the plan rounded up. The design's own bound of 3.22 pF sits above both figures.

## Differences from the thesis

| step | thesis | ctdsm | reason |
|---|---|---|---|
| drive of each bit | 0 and Vdd | VL and VH, 0.24 V apart | rails 1.2 V apart cut k' to a fifth, and the bound then needs five times the Ceq |
| k' (5.4) | k / Vdd | d0 LSB / (VH - VL) | each bit's step is k' times the tap swing |
| outputs | 8 (9 levels) | 8 (9 levels) | same, so its 7 and 8 are our n - 1 and n |
| node common mode | not discussed | held at Vcm at every code | taps centred on Vcm |
| time constant (5.9) | f3dB = 33.15 MHz | Req Ceq = 10 Ts | the leak is matched in d0 |
| Req | chosen, 2 kOhm | self-capacitance bound, then Ceq rounded up | Rc's rppd capacitance under a tenth of Cc |

The thesis does not print its supply. From its k of 0.9/8, f3dB and Req, `eld.table_9` gives Rc = 32 kOhm, R3 = 4 kOhm, Ceq = 2.400 pF, Cc = 0.150 pF and C3 = 1.200 pF with 1.8 V (D), the printed Table 9. `test_table_9_reproduced` holds this within 0.5 %, and `test_table_9_needs_1v8` finds that in a sweep from 0.9 to 5 V only supplies within 0.5 % of 1.8 V reproduce it. The extracted text of the thesis drops the brackets around C3 + 8Cc in 5.5 and around 1 - 8k' in 5.17. We read them as above, and the derivation agrees. We found no step where the thesis and `eld.py` disagree.

## Open

- The direct path on the extracted ladder at every trim code and passive corner waits for the ELD cell (ctdsm_eld).
- The equations take ideal taps. ctmodel carries the 175 Ohm tap buffers as a lag of 0.059 Ts on the Cc step (synthesis note, study run at 39380e7), and the loop bench with all eight bits toggling is not built.
- The ladder switches' on-resistance sits in series with each Zc and is outside these equations.
- The bound treats Rc's capacitance to substrate as one lumped total. The distributed line is left to the extracted cell.
