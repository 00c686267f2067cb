# ctdsm loop synthesis

ctdsm is a third-order continuous-time modulator in feedback form (CIFB) with a 9-level quantizer, clocked at 320 MHz (Ts = 3.125 ns) for a 10 MHz band (OSR 16). Stage 1 is a plain integrator, stages 2 and 3 form a resonator through a small transconductor from stage 3 back into stage 2, and one current DAC feeds each stage. The code is released on the falling clock edge, so the DAC pulse is NRZ and delayed by tau = 0.5 Ts + td after the sample. The ELD ladder adds a direct path from the eight quantizer bits into the stage 3 node.

Every figure below comes from one of two runs, unless a test is named:

- `python scripts/synthesis_study.py --workers 4` at bf507ed (130 s on 4 workers, `make study` runs the same script). It writes `doc/synthesis/tables.md` (every table of the study), `doc/synthesis/study.json` and the plots.
- `python benches/kit_estimates.py` at e9d6a09 (26 s, `make estimates`). It runs ngspice on the kit's models and writes `doc/synthesis/kit_estimates.json`.

The figures are of the behavioural loop (`gabbro.synthesis.ctmodel`) fed with kit figures for single devices. None of them is a measurement on a drawn cell.

## Noise transfer function

The NTF has one zero at DC and a pair at ±sqrt(3/5) of the band edge (0.775 fB, the roots of the third Legendre polynomial, which minimise the in-band noise). Its poles are those of a Butterworth high-pass whose cutoff is set so that the largest gain on the unit circle is 2.0.

| item | value |
|---|---|
| zeros | 1, 0.98846 ± 0.15151j |
| poles | 0.47463, 0.58864 ± 0.41604j |
| NTF numerator | 1, -2.97691, 2.97691, -1 |
| NTF denominator | 1, -1.65192, 1.07837, -0.24662 |

![SQNR against amplitude](synthesis/sqnr_vs_amplitude.png)

| out-of-band gain | SQNR at -3 dBFS, discrete-time (dB) | ctmodel at RC 1.0 and tau 0.65 Ts | worst of RC 0.96 to 1.04 and tau 0.5 to 0.85 Ts |
|---|---|---|---|
| 1.5 | 63.2 | 61.6 | 60.0 |
| 1.7 | 68.9 | 67.5 | 65.5 |
| 2.0 | 73.0 | 71.7 | 70.0 |
| 2.5 | 78.3 | 76.7 | diverges at RC 0.96, tau 0.85 Ts |

We keep an out-of-band gain of 2.0. A gain of 2.5 diverges inside the residual RC error that the trim leaves. A gain of 1.7 starts 4.5 dB lower, and at 2.0 the noise and mismatch runs below already cost 7 to 10 dB. `tests/test_ntf.py` holds the discrete-time SQNR at -3 dBFS to the linear-model estimate from the NTF's in-band gain within 1.5 dB, and a (1 - z^-1)^2 modulator to the textbook formula within 1.5 dB.

## Loop filter

The loop filter from the DAC pulse v to the quantizer input y, in clock periods and quantizer units (one unit is 25 mV differential, thresholds at the odd units), is

```
x1' = -p1 x1 + b u - d1 v
x2' = c1 x1 - p2 x2 - g x3 - d2 v
x3' = c2 x2 - p3 x3 - d3 v
y   = x3 - d0 v
```

The resonator sits on stages 2 and 3, so stage 1 stays a plain integrator, and the resonator needs only a small transconductor (12 µS) between the two stages behind it. Each stage has a real time constant. Stage 3 has Req Ceq = Rc Cc = 10 Ts (p3 = 0.1), and stages 1 and 2 have R1 C1 = R2 C2 = 50 Ts (p1 = p2 = 0.02). With the coefficients matched again, leaks of 0 to 0.08 on stages 1 and 2 give 71.0 to 71.7 dB, so 50 Ts is a loose bound for the CMFB sense resistors.

d2c converts a discrete loop filter for a zero-order hold by the matrix logarithm. The tests in `tests/test_d2c.py` tie it to three other results:

- the thesis on a wide-bandwidth CT sigma-delta modulator, section 3.2: d2c of its equation 3.4 (at 2 GHz) puts every coefficient of equation 3.8 inside the range that the rounding box of 3.4's printed digits gives over its 1024 vertices, and matches within 0.5 % the coefficients that those digits fix (the four leading terms of the numerator and the two leading terms of the denominator after its 1). The low-order terms of the denominator are not fixed, and a test checks that the box leaves the constant term open.
- a time-domain run (scipy's DOP853 on the continuous filter driven by one NRZ pulse) gives the discrete impulse response within 1e-9.
- d2c of L(z) equals pulse matching at tau = 0 with no direct path, and d2c of z L(z) equals matching at tau = Ts with a direct path of l(1), both within 1e-9.

Pulse matching (thesis, section 3.4) fits d1, d2, d3 and d0 to l(1) ... l(8) of L(z) = 1/NTF - 1 for a pulse on [tau, tau + Ts]. With ideal integrators at tau = 0.65 Ts it gives 0.180, 0.672, 1.418 and 0.787, the figures of the plan (`tests/test_d2c.py`). With the leaks above it gives:

| d1 | d2 | d3 | d0 | g | resonance |
|---|---|---|---|---|---|
| 0.3338 | 0.7063 | 1.4998 | 0.7644 | 0.02113 | 0.15209 rad/Ts |

The input enters stage 1 with b = d1, so the in-band STF is one. With these coefficients fixed, the SQNR at -3 dBFS is 70.7 dB at tau = 0.5 Ts and 71.4 to 71.7 dB from 0.55 to 0.85 Ts, so td from 0 to 0.35 Ts needs no change of coefficients. Without the direct path the loop diverges (a test holds this).

## ELD ladder

Each bit moves the stage 3 node by d0 times one LSB, 0.7644 × 25 mV = 19.1 mV a side. The ladder switches each bit's Rc and Cc between VH = 0.82 V and VL = 0.58 V, so k' = 0.0796. `gabbro.synthesis.eld` holds equations 5.4 to 5.17 of the thesis for n outputs with the tap swing in place of the supply, and reproduces Table 9 of the thesis within 0.5 % from its own k, f3dB and Req with a 1.8 V supply (which the text does not print, see the test).

Rc's own capacitance to substrate must stay under a tenth of Cc. With the kit's rppd at 0.5 µm width (0.167 to 0.210 fF per kOhm over the four corners, largest at ff_cold) and Rc Cc = 10 Ts, that bounds Ceq from below at 3.22 pF a side. We take Ceq = 3.3 pF.

| Req | Ceq | Rc | Cc | R3 | C3 |
|---|---|---|---|---|---|
| 9.47 kOhm | 3.30 pF | 118.9 kOhm | 262.8 fF | 26.09 kOhm | 1.198 pF |

Equations 5.14 to 5.17 put the pole and zero of equation 5.5 together, and `tests/test_eld.py` holds them to 1e-12 for a ladder at the bound. Every Cc is a bank switched by the trim code with the same ratios as Ceq, so the direct path just after an edge stays Cc/Ceq at every code. A fixed Cc would move it by 1/trim, to 0.81 of its value at a trim of 1.235 (tested).

The taps are driven by two followers of about 175 Ohm output resistance. ctmodel carries them as a lag of 175 Ohm × 4 Cc = 0.059 Ts on the Cc step. A ladder driven from the rails was compared at the same bound:

| taps | k' | Ceq a side | DAC3 current (8 units) | gm3 | tap buffers | Ceq banks, both sides at the top code |
|---|---|---|---|---|---|---|
| buffered, 0.24 V apart | 0.0796 | 3.22 pF | 309 µA | 1.70 mS | 1.0 mA | 5,300 µm² |
| rails, 1.2 V apart | 0.0159 | 16.08 pF | 1544 µA | 8.50 mS | none | 26,500 µm² |

The rail-driven ladder costs more current in DAC3 and gm3 than the buffers draw, five times the capacitor area, and a direct path that moves with VDD by ±10 %. We keep the buffered taps.

## RC trim

C1, C2, Ceq and every Cc are banks of a fixed part and three binary units. A unit whose switch is off still couples through the switch's off-state capacitance. We size each unit's transmission gate for R_on C_unit = 0.05 Ts at the worst corner, and the kit's gate (W = 4 µm, L = 0.13 µm) gives R_on C_off of 2267 Ohm × 6.81 fF at ss_hot, so an off unit keeps 9.0 % of itself. The bank is sized with that share counted.

| item | value |
|---|---|
| fixed part | 0.7555 of nominal |
| LSB unit | 0.0706 of nominal (MSB 0.2824) |
| factors at codes 0 to 7, at ss_hot's share | 0.800, 0.864, 0.929, 0.993, 1.057, 1.121, 1.186, 1.250 |

The code is the one that brings RC times the bank factor nearest one on a log scale, and a tie goes to the larger capacitance. This rule reads a stage's RC, which no user can measure. It serves the study as the reference code, and the calibration search on dout replaces it in the synthesis issue that follows this one. The RC factor of each corner is the kit's rppd sheet resistance times its cmim density, against tt.

| corner | RC factor | code | RC after trim | start-up code (7) SQNR at tau 0.5, 0.65, 0.85 Ts |
|---|---|---|---|---|
| tt | 1.000 | 3 | 0.986 | 65.5, 66.3, 67.6 dB |
| ss_hot | 1.234 | 0 | 0.987 | 60.0, 60.0, 60.7 dB |
| ff_cold | 0.803 | 7 | 1.004 | 70.4, 71.8, 71.6 dB |
| ss_fastrc | 0.828 | 6 | 0.982 | 70.5, 71.4, 69.9 dB |

The loop is stable at every corner with the start-up code (the largest capacitance), so it is safe before calibration. ss_hot's RC factor (1.234) is a little beyond the plan's 1.21, and the bank still brings it to 0.987.

## Robustness

The trim leaves at most ±4 % of RC error (half the largest step). We ran 81 points, quantization only: RC 0.96, 1.0 and 1.04, tau 0.5, 0.65 and 0.85 Ts, Gm R of every transconductor at 0.95, 1.0 and 1.05, and the direct path at 0.9, 1.0 and 1.1. The least SQNR is 68.8 dB (RC 1.04, tau 0.85 Ts, Gm R 0.95, direct 0.9), and no point falls under 66 dB. The table of the nine RC and delay pairs is in `tables.md`.

## Corners, noise and distortion

Each corner runs at its own trim code, with the input-referred noise of stage 1 and DAC1 and gm1's measured third-order term. The delay td is assumed (tt 0.15 Ts, ss 0.30 Ts, ff 0.05 Ts) until the delay bench exists.

| corner | tau | quantization only (dB) | with noise and HD3 (dB) | input noise (nV/√Hz) | thermal SNR (dB) | HD3 of gm1 at -3 dBFS (dBc) |
|---|---|---|---|---|---|---|
| tt | 0.65 | 72.0 | 64.7 | 15.51 | 66.2 | -77.0 |
| ss_hot | 0.80 | 70.9 | 63.6 | 18.57 | 64.6 | -77.1 |
| ff_cold | 0.55 | 71.4 | 65.7 | 13.11 | 67.7 | -75.7 |
| ss_fastrc | 0.80 | 71.5 | 64.4 | 16.10 | 65.9 | -73.3 |

gm1 is the plan's pair, 0.6 mA a side from the ibias mirror with 1.2 kOhm of rppd between split tails (pair W/L 320/0.5 µm, PMOS loads 480/2 µm, NMOS tails 240/2 µm). Its HD3 is -73 to -77 dBc at every corner, from a fit and from an FFT of a transient that agree within 0.01 dB. The tone sits at bin 147 of 32768 (1.44 MHz, near fB/7), so its third harmonic falls in band and counts.

Noise is referred to the input at 1 MHz from `.noise` at the corner's temperature. At ss_hot (125 C) stage 1 gives 18.2 nV/√Hz, of which the PMOS loads give 13.9, the tails 9.9, the degeneration 5.7 and the pair 2.8. DAC1 adds 3.7 nV/√Hz (eight units at gm/Id of 5, an estimate until DAC1's own `.noise` exists). The thermal SNR of 64.6 dB at ss_hot misses the 68 dB stretch row. It needs 12.6 nV/√Hz, and the loads alone are above that.

## Mismatch

Thirty seeds at ss_hot with every error on: DAC1 units at 0.1 % sigma, DAC2 and DAC3 units at 0.5 %, comparator offsets at 4 mV sigma, each bit's Rc and Cc at 1 %, the trim residual of ss_hot, tau = 0.8 Ts, noise and gm1's HD3. Transconductor mismatch is not drawn, because the model is differential and a pair's gain mismatch only moves its common mode.

| case | least SNDR (dB) | median (dB) |
|---|---|---|
| DAC1 at 0.1 % alone, nominal loop | 65.1 | 69.7 |
| every error, ss_hot | 61.1 | 62.5 |

![SNDR over 30 seeds](synthesis/mismatch.png)

Every seed holds 60 dB, the worst with 1.1 dB to spare. The DAC1 transition charge is not in this run, so the budget has no share left for it yet.

## Rc opens

Each candidate open was run at every corner with Cc in place, noise and HD3 on. One open Rc removes its bit's resistive path on one side, and an open strap removes all eight on one side. The node's pole and each bit's DC gain follow from each side's conductance, with the resonator's own gain held.

| corner | no open | one Rc | one side's strap | both straps |
|---|---|---|---|---|
| tt | 64.7 | 65.1 | 65.2 | 65.5 |
| ss_hot | 63.6 | 63.6 | 63.9 | 64.2 |
| ff_cold | 65.7 | 65.8 | 66.2 | 66.5 |
| ss_fastrc | 64.4 | 64.3 | 64.6 | 64.9 |

No open fails 60 dB at any corner. Rc Cc is 10 Ts, so within one clock the Cc step carries the whole direct path, and losing the resistors only lengthens the stage 3 pole. The fault eld_rc_open therefore stays on the pending list, and the ladder is not changed to make it catchable.

## Circuit values

Stage 1 and 2 are scaled to 0.1 V and 0.16 V differential peak at -3 dBFS on the nominal loop, and stage 3 is the quantizer's own node at 25 mV a unit. C1 and C2 float between the two sides. The values are at the nominal corner and the nominal trim code.

| block | value |
|---|---|
| stage 1 | Gm1 1.271 mS, C1 7.26 pF floating, R1 21.5 kOhm across the outputs |
| DAC1 | 8 units of 31.77 µA |
| stage 2 | gm2 0.709 mS, C2 1.50 pF floating, R2 104 kOhm |
| DAC2 | 8 units of 10.27 µA |
| resonator | 12.29 µS from stage 3 into stage 2 |
| stage 3 | gm3 1.743 mS into Req 9.47 kOhm and Ceq 3.30 pF a side |
| DAC3 | 8 units of 39.59 µA |
| ladder | Rc 118.9 kOhm, Cc 262.8 fF, R3 26.09 kOhm, C3 1.198 pF, 8 bits a side |
| taps | VH 0.82 V, VL 0.58 V, two followers of about 175 Ohm |
| trim | 3 bits, fixed 0.7555, LSB 0.0706 of each bank |

Peaks at -3 dBFS after start-up, with each unit scaled by the corner's rppd:

| corner | stage 1 (V diff) | stage 2 (V diff) | stage 3 node (V diff) |
|---|---|---|---|
| tt | 0.099 | 0.160 | 0.233 |
| ss_hot | 0.117 | 0.190 | 0.291 |
| ff_cold | 0.087 | 0.140 | 0.198 |
| ss_fastrc | 0.095 | 0.153 | 0.238 |

## Open

- The stage 3 node peaks at 0.23 to 0.29 V differential, taken at the samples and on both sides of each DAC edge. That is over the plan's 0.2 V. The quantizer's own full scale takes ±0.2 V and the direct path steps on top of it, so the stage 3 output must stay linear over about ±0.15 V a side at ss_hot, or the quantizer step must shrink. The stage 3 design must settle this.
- The full scale ties DAC1's unit to Gm1 (8 units balance Gm1 times 0.2 V). The kit's pair gives Gm1 = 1.27 mS as (i_p - i_n) over the differential input, so the unit is 31.8 µA. The built ctdsm_dac1 has 17.25 µA units, sized for the plan's 0.69 mS, which counts Gm1 as half that difference. The DAC1 redesign must take the new unit current, or stage 1 must take 2.4 kOhm of degeneration at twice the input noise.
- The thermal SNR (64.6 dB at ss_hot) misses the 68 dB stretch row. The loads and the split tails dominate.
- The DAC currents (8 × 31.8, 8 × 10.3 and 8 × 39.6 µA, 0.65 mA in all) are twice the plan's 0.3 mA line. DAC3 is set by Ceq, which the Rc self-capacitance bound fixes.
- td at each corner is assumed, and the comparators' resolution against overdrive is not in these runs, because the quantizer is not built.
- The DAC transition charge, the calibration search on dout and the SNDR budget as a sum of powers belong to the next synthesis issue.
- No Rc open fails sndr, so eld_rc_open has no planted patch.
