# ctdsm loop synthesis

ctdsm is a third-order continuous-time modulator in feedback form (CIFB) with a 9-level quantizer, clocked at 320 MHz (Ts = 3.125 ns) for a 10 MHz band (OSR 16). Stage 1 is a plain integrator, stages 2 and 3 form a resonator through a small transconductor from stage 3 back into stage 2, and one current DAC feeds each stage. The code is released on the falling clock edge, so the DAC pulse is NRZ and delayed by tau = 0.5 Ts + td after the sample. The ELD ladder adds a direct path from the eight quantizer bits into the stage 3 node.

Every figure below comes from one of two runs, unless a test is named:

- `python scripts/synthesis_study.py --workers 8` at 39380e7 (460 s on 8 workers, `make study` runs the same script). It writes `doc/synthesis/tables.md` (every table of the study), `doc/synthesis/study.json` and the plots.
- `python benches/kit_estimates.py` at e9d6a09 (26 s, `make estimates`). It runs ngspice on the kit's models and writes `doc/synthesis/kit_estimates.json`.
- `python benches/stage1_options.py` at 6492e78 (74 s, `make stage1-options`, with the study's own outputs of an earlier run uncommitted in the tree, hence the `-dirty` in its header). It sweeps stage 1 on the kit and writes `doc/synthesis/stage1_options.json` and `stage1_options.md`.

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

Equations 5.14 to 5.17 put the pole and zero of equation 5.5 together, and `tests/test_eld.py` holds them to 1e-12 for a ladder at the bound. The ELD ladder note (`doc/eld_ladder.md`) derives equations 5.4 to 5.17 step by step with the tap swing and eight outputs, and names the test that holds each result. Every Cc is a bank switched by the trim code with the same ratios as Ceq, so the direct path just after an edge stays Cc/Ceq at every code. `eld.trimmed` and `ctmodel.corner` take the Cc bank's factor at the same code as C3's. A Cc LSB unit is 18.6 fF, and its switch sized for R_on C_unit = 0.05 Ts is 0.35 to 1.08 µm wide over the corners, above the kit's least width, so its off-state share equals the Ceq bank's and the direct path stays at its matched value at every code and corner. A fixed Cc would move it to 1.27 to 1.30 of its value at code 0 and to 0.80 at code 7, so to 0.61 at RC times 0.8 and 0.97 at 1.25 (`tests/test_eld.py` holds the 20 % at RC times 0.81). In the loop at td = 0.15 Ts a fixed Cc still gives 70.5 to 72.3 dB at the matched code, because the robustness study already covers a direct path of ±10 % and the remaining error sits at the ends of the range. The direct path on the extracted ladder at every code waits for the ELD cell.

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

The matched code is the one that brings RC times the bank factor nearest one on a log scale, and a tie goes to the larger capacitance. This rule reads a stage's RC, which no user can measure, so it serves only as the reference for the calibration search below and for the corner runs. The RC factor of each corner is the kit's rppd sheet resistance times its cmim density, against tt.

| corner | RC factor | code | RC after trim | start-up code (7) SQNR at tau 0.5, 0.65, 0.85 Ts |
|---|---|---|---|---|
| tt | 1.000 | 3 | 0.986 | 65.5, 66.3, 67.6 dB |
| ss_hot | 1.234 | 0 | 0.987 | 60.0, 60.0, 60.7 dB |
| ff_cold | 0.803 | 7 | 1.004 | 70.4, 71.8, 71.6 dB |
| ss_fastrc | 0.828 | 6 | 0.982 | 70.5, 71.4, 69.9 dB |

The loop is stable at every corner with the start-up code (the largest capacitance), so it is safe before calibration. ss_hot's RC factor (1.234) is a little beyond the plan's 1.21, and the bank still brings it to 0.987.

## Calibration from dout

The chip shows no stage node, so the trim code is found from dout alone (`gabbro.synthesis.calibration`). A tone of -6 dBFS near fB/3 (bin 83 of 8,192, so that gm1's third harmonic stays below fB) is applied, each code runs for 8,192 samples, and the search takes the code whose metric is closest to the designed loop's. Codes whose loop diverges or whose dout holds no power above fs/8 are never chosen, a tie goes to the larger capacitance, and a record that is missing, short or not numbers fails the search. The designed loop's metric comes from ctmodel at the nominal cells (RC 1, tau 0.65 Ts, tt noise and HD3, four seeds).

The specified metric is the ratio of dout's power between fB and 4 fB to its power between fs/8 and fs/2 (Hann window), -12.35 dB for the designed loop. `tests/test_calibration.py` holds one run of the nominal loop to the hand figure from the designed NTF's |NTF|² over the two bands (-13.1 dB) within 1.5 dB. At td = 0.15 Ts the ratio rises with the effective RC by about 0.7 dB for each 5 % between 0.9 and 1.05, but it stays within 0.3 dB from 1.1 to 1.35 (the table of the metric against the effective RC in `tables.md`), and it moves with the loop delay by about 4 dB between td = 0 and 0.35 Ts (-14.6 dB to -10.5 dB at the matched code). A short delay therefore looks like a large capacitance, and the search walks to the larger codes. Over RC times 0.8 to 1.25 and td 0 to 0.35 Ts, with ss_hot noise and HD3 and three seeds, it misses at 32 of 80 points. At each of them some seed's pick lies two or more steps from the matched code, and at 16 of them the loop at a pick gives under 66 dB (down to 58.7 dB at RC 1.25 and td 0.05 Ts). 23 of the misses lie at td of 0.1 Ts or less, and the rest at 0.15 to 0.3 Ts, where the seed spread (up to 1.6 dB) is larger than a step. The specification corners pair slow passives with slow devices, and the grid points nearest them land within one step with every seed (tt at RC 1.0 and td 0.15 Ts, ss_hot at 1.25 and 0.3, ff_cold at 0.8 and 0.05, ss_fastrc at 0.8 or 0.85 and 0.3). Most misses lie where fast devices meet slow passives, a crossing that the specification runs outside CI.

The ratio of the power between fB and 2 fB to that between 2 fB and 4 fB moves the other way with the delay and the same way with RC. Their sum (`calibration.balanced`, -35.6 dB for the designed loop) follows RC alone and moves 1.5 to 2.8 dB for each 5 % of effective RC between 0.8 and 1.25. On the same records it picks within one step of the matched code at all 80 points, and the loop at the pick gives 69.2 to 72.4 dB. `tests/test_calibration.py` holds the slope ratio of the discrete-time modulator to the hand figure from the NTF (-20.2 dB) within 1 dB, and a run at RC times 1.25 and td = 0 where the specified ratio misses and the balanced one lands. The search takes the metric as an argument. The plan took the sum (design review, M6 and W2), so `balanced` is the default of `calibration.search` and `calibration.target`, and the specified ratio stays an option with its table below.

| metric | misses of 80 | least SQNR at a pick | spread over seeds at the matched code |
|---|---|---|---|
| ratio, fB to 4 fB over fs/8 to fs/2 | 32 | 58.7 dB | 0.07 to 1.64 dB |
| balanced, the ratio plus fB to 2 fB over 2 fB to 4 fB | 0 | 69.2 dB | 0.11 to 2.72 dB |

Both tables (the matched code, each seed's pick and the SQNR at the picks for every RC factor and td, and the metric with its spread over seeds) are in `tables.md`.

Off the grid, the two metrics were compared twice. The design review drew 200 cases (RC 0.78 to 1.27, td 0 to 0.38 Ts, gm1 within ±10 %, DAC1 units at 0.1 %, other noise seeds) with no direct-path, Gm·R or leak errors. There the specified ratio picked two or more steps off the matched code in 90 cases, 65 of them under 66 dB and the worst at 58.0 dB, and the sum was never two steps off in 600 searches at three tone bins. Those are the review's figures, not runs of this project.

Our own draw (`python scripts/calibration_draw.py --workers 7` at f3fc5dd, 700 s, `make calibration-draw`, seed 20261222) turns on the errors that the review left out. Each of 200 cases draws RC from 0.78 to 1.27 and td from 0 to 0.38 Ts, gm1 within ±10 %, Gm·R of every transconductor within ±5 %, the direct path within ±10 % and the leaks p1 and p2 each times 0.5 to 2 (log-uniform). The DAC units are drawn at the study's sigmas (0.1, 0.5 and 0.5 %), and DAC1's memory sits at the dac_memory row (`memory.at_row()`, a unit kernel of 0.35 % spread and a shared state of 0.002 % a transition at 70 Ts, 1.07 dB on the nominal loop). Both metrics search the same records with ss_hot noise and HD3 at the one calibration tone bin. The SNDR at each pick is read twice, with the case's noise and HD3 and without them, because ss_hot's thermal SNR alone (64.6 dB) puts every case under 66 dB.

| metric | picks 0, 1, 2 and 3 or more steps off | misses of 200 | least SNDR at a pick, noise on and off | picks under 66 dB without noise | largest loss against the matched code |
|---|---|---|---|---|---|
| ratio | 76, 76, 12, 36 (up to 7) | 48 | 56.8 and 58.7 dB | 54 | 5.0 dB |
| balanced | 144, 56, 0, 0 | 0 | 60.5 and 63.6 dB | 26 | 0.7 dB |

Every miss is listed with its draw in `calibration_draw.md`. Of the ratio's 48 misses, 39 go to larger codes (29 of them at td under 0.2 Ts, the rest at RC of 1.06 to 1.26) and 9 to smaller codes (RC 0.81 to 0.97 with td of 0.2 Ts or more), and 39 of the 48 fall under 66 dB without noise. The worst is RC 1.225 with td 0.008 Ts, where the matched code is 0 and the ratio picks 6. The balanced metric is never more than one step off. Its 26 picks under 66 dB without noise share 23 cases with the 26 that the matched code itself leaves under 66 dB, and those 26 clear 66 dB at the matched code with ideal DAC1 units (least 66.5 dB, a run outside the committed script), so DAC1 mismatch holds them down, as in the review. The draw carries no comparator offsets, ladder mismatch, transition charge or tap lag. The ratio misses 48 here against 90 in the review, which searched at three tone bins and without the errors above, so the two counts are not directly comparable.

## Robustness

The trim leaves at most ±4 % of RC error (half the largest step). We ran 81 points, quantization only: RC 0.96, 1.0 and 1.04, tau 0.5, 0.65 and 0.85 Ts, Gm R of every transconductor at 0.95, 1.0 and 1.05, and the direct path at 0.9, 1.0 and 1.1. The least SQNR is 68.8 dB (RC 1.04, tau 0.85 Ts, Gm R 0.95, direct 0.9), and no point falls under 66 dB. The table of the nine RC and delay pairs is in `tables.md`.

## Corners, noise and distortion

Each corner runs at its own trim code, with the input-referred noise of stage 1 and DAC1, gm1's measured third-order term, and every DAC1 unit at the dac_charge and dac_output_slope rows (0.2 % unsigned, 0.3 %). The delay td is assumed (tt 0.15 Ts, ss 0.30 Ts, ff 0.05 Ts) until the delay bench exists.

| corner | tau | quantization only (dB) | with noise and HD3 (dB) | input noise (nV/√Hz) | thermal SNR (dB) | HD3 of gm1 at -3 dBFS (dBc) |
|---|---|---|---|---|---|---|
| tt | 0.65 | 72.0 | 64.9 | 15.51 | 66.2 | -77.0 |
| ss_hot | 0.80 | 70.9 | 63.6 | 18.57 | 64.6 | -77.1 |
| ff_cold | 0.55 | 71.4 | 65.4 | 13.11 | 67.7 | -75.7 |
| ss_fastrc | 0.80 | 71.5 | 64.3 | 16.10 | 65.9 | -73.3 |

gm1 is the plan's pair, 0.6 mA a side from the ibias mirror with 1.2 kOhm of rppd between split tails (pair W/L 320/0.5 µm, PMOS loads 480/2 µm, NMOS tails 240/2 µm). Its HD3 is -73 to -77 dBc at every corner, from a fit and from an FFT of a transient that agree within 0.01 dB. The tone sits at bin 147 of 32768 (1.44 MHz, near fB/7), so its third harmonic falls in band and counts.

Noise is referred to the input at 1 MHz from `.noise` at the corner's temperature. At ss_hot (125 C) stage 1 gives 18.2 nV/√Hz, of which the PMOS loads give 13.9, the tails 9.9, the degeneration 5.7 and the pair 2.8. DAC1 adds 3.7 nV/√Hz (eight units at gm/Id of 5, an estimate until DAC1's own `.noise` exists). The thermal SNR of 64.6 dB at ss_hot misses the 68 dB stretch row. It needs 12.6 nV/√Hz, and the loads alone are above that.

## Mismatch

Thirty seeds at ss_hot with every error on: DAC1 units at 0.1 % sigma, DAC2 and DAC3 units at 0.5 %, comparator offsets at 4 mV sigma, each bit's Rc and Cc at 1 %, the trim residual of ss_hot, tau = 0.8 Ts, noise, gm1's HD3, and DAC1's transition charge and output slope at their rows. Transconductor mismatch is not drawn, because the model is differential and a pair's gain mismatch only moves its common mode.

| case | least SNDR (dB) | median (dB) |
|---|---|---|
| DAC1 at 0.1 % alone, nominal loop | 65.1 | 69.7 |
| every error, ss_hot | 60.6 | 62.6 |

![SNDR over 30 seeds](synthesis/mismatch.png)

Every seed holds 60 dB, the worst with 0.6 dB to spare. The SNDR budget below takes this worst seed apart.

## DAC1 transition charge

A DAC1 unit whose steering node follows the output it connects to takes C·ΔV from the higher output, or lends it to the lower one, at every transition. The error has one sign for a rising and a falling bit and scales with the voltage between the outputs, so it acts as a switched capacitor between stage 1's outputs. ctmodel takes it per unit as the charge at a rising and a falling bit in % of the unit's period charge with the outputs 0.1 V apart, linear in stage 1's differential voltage, together with each unit's current change between outputs at 0.6 and 0.8 V (`ctmodel.Transition`, the form of the dac_charge and dac_output_slope rows). At the DAC edge each toggling unit moves x1 toward zero by its charge share of one unit's period step d1, and the output slope adds a leak to stage 1. Tests hold one toggling unit to a hand calculation of that step (1e-9), its scaling with the output difference, and the slope's leak to the exact solution of x1.

| charge at 0.1 V | unsigned, stage 1 at 0.2 V | signed, 0.2 V | unsigned, 0.1 V (the design) | signed, 0.1 V |
|---|---|---|---|---|
| 0 | 71.7 | 71.7 | 71.7 | 71.7 |
| 0.1 % | 71.4 | 71.5 | 71.7 | 72.3 |
| 0.2 % | 70.9 | 72.4 | 71.4 | 71.5 |
| 0.5 % | 69.6 | 71.2 | 70.9 | 71.7 |
| 1 % | 66.1 | 70.5 | 69.6 | 71.2 |
| 2 % | 61.0 | 68.7 | 66.1 | 70.5 |
| 5 % | 53.6 | 63.4 | 59.4 | 67.8 |
| 10.5 % | 46.9 | 57.4 | 53.1 | 63.0 |

![SQNR against transition charge](synthesis/transition.png)

The figures are SQNR at -3 dBFS on the nominal loop with no noise. With stage 1 at 0.2 V differential peak, ctmodel gives 46.9 dB at 10.5 % and a cost of 0.8 dB at 0.2 % (46.6 dB and 0.6 dB on the ideal-integrator loop of the tests). The plan first gave 41.7 dB and 3.0 dB, from a model that applied each toggle twice (design review, M1). Its corrected figures are about 46.5 dB and 0.7 dB, and `test_plan_transition_charge_of_the_first_dac1` and `test_plan_cost_of_the_charge_row` hold ctmodel to them within 1 dB. ctmodel counts each toggle's charge once, against the unit's period charge I Ts, and the hand-step test holds that. Our stage 1 swings 0.1 V differential at -3 dBFS, so the 0.2 % row costs 0.3 dB here. An output slope of up to 3 % costs under 0.5 dB, because it only adds a small leak to stage 1.

## DAC1 memory

The extracted DAC1 remembers earlier bits (DAC1 design note), and ctmodel carries that memory in the form that the DAC1 bench's pseudo-random record fits (`ctmodel.Memory`):

- Each unit has a kernel of eight periods. Its entry k is the unit's current change, in % of its current, k periods after one of its own transitions, rising or falling, where k = 0 is the transition's own period.
- Every transition of unit i kicks a state that all units share (the array gate) by kick[i] % of every unit's current. The state decays by exp(-1/tau) a period and scales every unit's current. With every kick at zero there is no shared state and no time constant.

The loop applies both to the unit currents of each NRZ pulse, from its DAC edge to the next, inside the same exact stepping. The part of the kernel that acts in the transition's own period is linear in the bits (t[n] s[n] = (s[n] - s[n-1])/2), so it only reshapes the pulse. Every later entry and the shared state multiply a transition by a later bit, and that product is what costs SNDR.

`tests/test_ctmodel.py` holds the shared state's decay to exp(-1/tau) a period against a hand figure, the kernel of one unit's rise and fall, unequal kicks on two units in both orders, a zero kick that leaves the run unchanged, and one unit's own-period step on x1 against a hand step (1e-9). A second simulation of the same loop integrates the three stages interval by interval with scipy's DOP853 and sums the memory directly from the transitions rather than stepping it. On the designed loop with an uneven kernel and kicks on every unit (tau = 7 periods, 120 periods of a tone), it agrees with ctmodel within a thousandth of the memory's own effect on the states. Kernels of the wrong length, values that are not finite and a kick without a positive time constant fail.

`memory.cost` gives the dac_memory row's figure for the DAC1 bench's post step: the -3 dBFS SNDR of the nominal loop with no memory less that with the fitted memory, the mean over tones at 1/11, 1/7, 1/5 and 1/3 of the band edge (2^15 samples each, no noise, the first eight time constants of the shared state dropped). A kernel of 1.6 % in every unit's own period costs at most 0.3 dB, and the same kernel one period later costs more than 1 dB (`test_cost_of_a_kernel_within_its_own_period`). Run to run, a cost under about 0.3 dB cannot be told from zero, because each tone's SQNR moves by a few tenths of a dB with any small change of the loop.

The study below is `python scripts/memory_study.py` at fca64a5 (307 s on 4 workers, `make memory-study`), with the tables in `memory.md`. The unit kernel is geometric (ratio 0.5) over the seven periods after the transition and is sized by its spread, the largest difference between two periods with the same old and new bit. The shared state is run at the built array gate's 70 Ts (tt) and 95 Ts (ss_hot), and with the gate held 10 and 50 times harder, which shortens its decay by the same factor at the same kick.

| memory | size at the row's 1.0 dB | cost at the largest size run |
|---|---|---|
| unit kernel | spread of 0.41 % | 7.1 dB at 1.6 % |
| shared state, 70 Ts | kick of 0.0034 % | 21.8 dB at 0.1 % |
| shared state, 95 Ts | kick of 0.0024 % | 23.2 dB at 0.1 % |
| shared state, 7 Ts (tt, 10 times harder) | kick of 0.014 % | 10.6 dB at 0.1 % |
| shared state, 9.5 Ts (ss_hot, 10 times harder) | kick of 0.012 % | 12.2 dB at 0.1 % |
| shared state, 1.4 Ts (tt, 50 times harder) | kick of 0.042 % | 3.2 dB at 0.1 % |
| shared state, 1.9 Ts (ss_hot, 50 times harder) | kick of 0.034 % | 4.1 dB at 0.1 % |

![SNDR cost against DAC1 memory](synthesis/memory.png)

The built DAC1's spread of 0.2 to 1.6 % costs 0.1 to 7.1 dB as a unit kernel alone, so the row holds the kernel to about 0.4 %. The shared state at the built gate's time constant reaches the row with a kick of a few thousandths of a percent per transition. A gate held 50 times harder tolerates about 12 to 14 times the kick, and 10 times harder about 4 to 5 times, because a short state both carries less charge and sits above more of the band. The kick and the kernel of the built cell are not known until the DAC1 bench fits them, so the study gives the scale and the row gives the bar. Its limit enters the SNDR budget below as a share of 77.5 dB.

## Comparator deadline and tone gain

ctmodel takes one comparator resolution model or eight (delay plus a regeneration constant times the log of the overdrive), and a comparison that has not resolved by the deadline keeps the previous decision. The tests run a slow comparator against one that always resolves and a single slow comparator among fast ones. The loop bench will feed it the comparators' measured resolution at ss, 1.08 V, -40 C and 125 C.

`gabbro.characterise.tone_gain` serves looprun. It fits the input tone in a short dout record (at least two periods) and returns the in-phase amplitude over the expected one, where the expected amplitude comes from the full scale measured at that corner (DAC1's full-scale current over Gm1). It takes the tone against a latency of 1.2 Ts, the designed loop's in-band STF phase at fB/3 (-4.4 degrees, 1.18 to 1.20 Ts in the study). On the nominal ctmodel loop at -3 dBFS it gives 0.964 to 0.965 for records of 2, 4 and 20 periods, because the stage leaks make the designed loop's in-band STF 0.965 at fB/3 rather than 1. With gm1 at 0.89 of nominal (the low resistor corner) it gives 0.966 with the corner's full scale and 0.859 with the nominal one. The tests hold a swapped sign to about -1 and a constant or railed record to about 0, and fail a record shorter than two periods or garbled.

## SNDR budget

The budget is a sum of powers at ss_hot for the worst of the 30 seeds with every error on (seed 14). Each share is the noise power that one error adds to the quantization run of that seed (trim residual of ss_hot, tau 0.65 Ts), from one run with that error alone: td (tau 0.8 Ts), thermal noise, DAC1 mismatch, DAC2 and DAC3 mismatch, gm1's HD3, the transition charge and output slope at their rows, the ladder's Rc and Cc mismatch (the direct path), comparator offsets and the tap buffers' lag. The sum is checked against one run with every error on.

| share (dB below the tone) | present | stage 1 o37 | o37, DACs matched better | o23, DACs matched better | o24, DACs matched better |
|---|---|---|---|---|---|
| quantization after trim | 72.6 | 72.6 | 72.6 | 72.6 | 72.6 |
| td | 78.1 | 78.1 | 78.1 | 78.1 | 78.1 |
| thermal noise | 64.3 | 67.2 | 67.2 | 67.2 | 66.4 |
| DAC1 mismatch | 66.0 | 66.0 | 69.1 | 69.1 | 69.1 |
| DAC2 and DAC3 mismatch | 70.4 | 70.4 | 76.0 | 76.0 | 76.0 |
| gm1's HD3 | 75.6 | 75.3 | 75.3 | 73.4 | 75.5 |
| transition charge and output slope | 80.3 | 80.3 | 80.3 | 80.3 | 80.3 |
| DAC1 memory at the dac_memory row (hand share, see DAC1 memory) | 77.5 | 77.5 | 77.5 | 77.5 | 77.5 |
| ladder (direct path) | 79.5 | 79.5 | 79.5 | 79.5 | 79.5 |
| comparator offsets | 79.4 | 79.4 | 79.4 | 79.4 | 79.4 |
| tap buffers | under the runs' resolution | same | same | same | same |
| sum of powers with the memory share (hand sum) | 60.7 | 61.7 | 63.1 | 63.0 | 62.8 |
| sum of powers without the memory share | 60.8 | 61.8 | 63.3 | 63.2 | 63.0 |
| every error in one run, without memory | 60.6 | 62.0 | 63.3 | 63.4 | 63.0 |
| supply estimate at tt | 4.95 mA | 5.92 mA | 5.92 mA | 5.49 mA | 5.44 mA |

The memory share is the dac_memory row's limit, not a run of the study. The row allows 1.0 dB of loss on the nominal loop, whose 71.7 dB at fB/7 then falls to 70.7 dB, so the memory adds the noise power of a 77.5 dB share. The sums with it are hand sums of the table. The study's runs carry no memory, so the one-run check covers the other shares only.

Thermal noise and DAC1 mismatch are the two large shares. The stage 1 options (`benches/stage1_options.py`) cut the noise with more current and with rppd degeneration under the PMOS loads and the NMOS tails, which lowers their noise at the same headroom. Its noise figures were compared once with hand figures from the same run (option o36 at ss_hot): the 686 Ohm degeneration gives 3.89 nV/√Hz from 4kTR against 4.14 from the bench, and a 107 Ohm load resistor 9.12 pA/√Hz at the drain against 9.18. The kit's PMOS loads give 1.4 to 1.5 times the density of 4kT(2/3)gm, which the bench takes from the models as they are. Option o37 keeps the present HD3 at 1 mA a side. Options o23 and o24 run 0.8 mA a side, o23 with a shorter degeneration resistor (less noise, HD3 of -70.1 dBc at ss_fastrc) and o24 with the present one (HD3 of -73.3 dBc there). Thermal noise alone wins 1.4 dB (o37). The rest must come from the DACs: DAC1 units at 0.07 % (2.04 times the gate area) and DAC2 and DAC3 units at 0.25 % (4 times).

The SNDR row must hold at every corner, so the three variants with better-matched DACs were also run with 30 seeds at each corner:

| stage 1 option, DACs matched better | tt | ss_hot | ff_cold | ss_fastrc |
|---|---|---|---|---|
| o37 | 64.1 | 63.3 | 64.4 | 63.5 |
| o23 | 63.9 | 63.4 | 63.8 | 62.8 |
| o24 | 63.8 | 63.0 | 64.1 | 63.1 |

We take stage 1 option o24 with the better-matched DAC units. It reaches 63.0 dB in the worst sample at the worst corner (ss_hot), 2.4 dB over the present design there, with no margin over the 63 dB target, and 62.8 dB with the memory share in the hand sum of the table. o23 falls to 62.8 dB at ss_fastrc through its HD3, and o37 gives 0.3 dB more for 0.48 mA more. The supply estimate takes stage 1 and the DACs from the design and the other blocks from the plan's budget lines (3.1 mA), and at ss_fastrc the plan adds about 0.5 mA for stages 2 and 3, so o24 sits at about 5.9 mA there against the 6 mA row and o37 at about 6.4 mA. The circuit values that change:

| value | present | o24, DACs matched better |
|---|---|---|
| stage 1 tail, a side | 0.6 mA | 0.8 mA |
| pair W/L (µm) | 320/0.5, 40 fingers | 426.7/0.5, 53 fingers |
| degeneration (rppd W/L, µm) | 2/9 | 2.667/9 |
| PMOS loads | 480/2 | 5120/2 with rppd 26.67/12 at their sources (about 0.1 V drop) |
| NMOS tails | 240/2 | 1920/2 with rppd 26.67/5 (about 0.04 V drop) |
| Gm1 at tt | 1.271 mS | 1.692 mS |
| input noise at ss_hot, with DAC1 | 18.57 nV/√Hz | 14.12 nV/√Hz |
| thermal SNR at ss_hot, with DAC1 | 64.6 dB | 67.0 dB |
| DAC1 unit | 31.77 µA | 42.31 µA |
| C1, floating | 7.26 pF | 9.66 pF |
| R1 | 21.5 kOhm | 16.2 kOhm |
| DAC1 unit sigma | 0.1 % | 0.07 % (2.04 times the gate area) |
| DAC2 and DAC3 unit sigma | 0.5 % | 0.25 % (4 times the gate area) |

The stage 1 swing stays at 0.1 V differential peak. Halving it with twice C1 would give the DAC more headroom and the loads 25 mV more margin at about 19 pF of C1. The DAC1 redesign kept the swing and found its headroom in a unit of lower saturation voltage (DAC1 design note).

## Rc opens

Each candidate open was run at every corner with Cc in place, noise and HD3 on. One open Rc removes its bit's resistive path on one side, and an open strap removes all eight on one side. The node's pole and each bit's DC gain follow from each side's conductance, with the resonator's own gain held.

| corner | no open | one Rc | one side's strap | both straps |
|---|---|---|---|---|
| tt | 64.9 | 64.9 | 65.2 | 65.5 |
| ss_hot | 63.6 | 63.6 | 63.9 | 64.1 |
| ff_cold | 65.4 | 65.8 | 66.1 | 66.5 |
| ss_fastrc | 64.3 | 64.3 | 64.4 | 64.8 |

No open fails 60 dB at any corner. Rc Cc is 10 Ts, so within one clock the Cc step carries the whole direct path, and losing the resistors only lengthens the stage 3 pole. The fault eld_rc_open therefore stays on the pending list, and the ladder is not changed to make it catchable.

## Circuit values

Stage 1 and 2 are scaled to 0.1 V and 0.16 V differential peak at -3 dBFS on the nominal loop, and stage 3 is the quantizer's own node at 25 mV a unit. C1 and C2 float between the two sides. The values are at the nominal corner and the nominal trim code, for the present stage 1. The SNDR budget above lists the values that change with the chosen one.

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
| tt | 0.098 | 0.160 | 0.226 |
| ss_hot | 0.116 | 0.189 | 0.292 |
| ff_cold | 0.087 | 0.141 | 0.197 |
| ss_fastrc | 0.094 | 0.154 | 0.241 |

## Open

- The loop bench and looprun must apply the same calibration search, with the balanced metric that is now its default. The draw above leaves 26 of 200 cases under 66 dB without noise at the balanced pick, held there by DAC1 mismatch at 0.1 % with the memory at its row, which the joint budget must weigh.
- The chosen design (stage 1 option o24, DAC units at 0.07 % and 0.25 %) reaches exactly 63.0 dB at ss_hot in the worst of 30 samples, with no margin. Its supply estimate is about 5.9 mA at ss_fastrc against the 6 mA row, with the other blocks still at the plan's budget lines, and the DAC units cost about 2 and 4 times their gate area. Its HD3 comes from the gm1 bench with ideal tails. The DAC1 redesign and the stage 1 cell must confirm all of these.
- A working loop reads tone_gain of about 0.97, not 1, because of the stage leaks. The own row on looprun (0.9 to 1.1) keeps about 7 points of margin below.
- The stage 3 node peaks at 0.20 to 0.29 V differential, taken at the samples and on both sides of each DAC edge. That is over the plan's 0.2 V. The quantizer's own full scale takes ±0.2 V and the direct path steps on top of it, so the stage 3 output must stay linear over about ±0.15 V a side at ss_hot, or the quantizer step must shrink. The stage 3 design must settle this.
- The full scale ties DAC1's unit to Gm1 (8 units balance Gm1 times 0.2 V). The present stage 1 needs 31.8 µA units and the chosen one 42.3 µA. ctdsm_dac1 is now built with 42.3 µA units at 0.1 % unit sigma, not 0.07 %, because twice its gate area does not fit the area row (DAC1 design note). Its DAC1 mismatch share is then the present design's 66.0 dB, not 69.1 dB, and the o24 column's shares of the SNDR budget, summed again with 66.0 dB for DAC1, give 62.0 dB instead of 63.0 dB, and 61.9 dB with the memory share at the dac_memory row (hand sums of the table, not runs of the study), under the 63 dB target and over the 60 dB row.
- The thermal SNR misses the 68 dB stretch row with the present stage 1 (64.6 dB at ss_hot) and with the chosen one (67.0 dB with DAC1). Options o23 and o37 reach 68.0 dB, at HD3 or current that the budget above weighs.
- The DAC currents (8 × 42.3, 8 × 10.3 and 8 × 39.6 µA with the chosen stage 1, 0.74 mA in all) are more than twice the plan's 0.3 mA line. DAC3 is set by Ceq, which the Rc self-capacitance bound fixes.
- td at each corner is assumed, and the comparators' measured resolution is not in these runs, because the quantizer is not built.
- No Rc open fails sndr, so eld_rc_open has no planted patch.
