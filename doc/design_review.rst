Design review
=============

This is our table of the findings of the design review of the plan, of
five cases raised by a second review of the plan, of the synthesis
findings of the review of its second revision, and of the synthesis findings
of the review at the second landing and of the third revision. Each row gives the
failing case with its key figures, the severity, the fix or the reason there is
none, and the test or run that covers it. The figures in the failing-case and
fix columns are the reviews' own. The design review worked them out with hand
calculations, single-device ngspice sweeps on the kit's models and small loop
models, and the second review found its cases by reading alone. None of those
figures was measured in this project. The few figures measured here stand in
the covered-by column with the run that made them. Thesis citations refer to
*System Design of a Wide Bandwidth Continuous-Time Sigma-Delta Modulator*.

So far the project builds ctdsm_dac1, the input DAC, through layout, DRC, LVS
and extraction in ``signoff run signoff/ctdsm.toml``. It holds 8 NMOS unit
current sources of 42.3 µA, each two segments of series devices (the models
hold only to L = 10 µm) with a steering pair, output cascodes and keep-alive
sinks at each segment and drivers from a reduced high level. The dac bench
prints unit_sigma_pct for each of 30 samples into the dac_mismatch row
(0.101 % mean at tt) and output_slope_pct into our own dac_output_slope row,
the dac_charge bench prints charge_pct of every unit at three output places
into our own dac_charge row, and the fault dac_unit_doubled_mismatch (one unit
doubled) fails spec:dac_mismatch. The figures are in the DAC1 design note.
The primitive library has its own sign-off, ``signoff run
signoff/primitives.toml``, where the array, pair and mirror benches hold the
current-array, diff-pair and mirror test cells to the array_spread,
pair_offset and mirror_error rows, and the channel router's tests run in
``make test``. The CI time note holds measured times for these parts. The synthesis study
(``python scripts/synthesis_study.py --workers 8`` at 39380e7, figures in the
synthesis note) models the loop with kit figures for single devices, and its tests run
in ``make test``. Every other test or run named below is not built yet, and
the row of the pending list that carries it is given in the covered-by column.

Findings of the design review
-----------------------------

Findings 1 to 10 came from the first round. Findings 11 to 17 were found while
checking those fixes and in the review of the revision, and the plan took every
one of them.

.. list-table::
   :header-rows: 1
   :widths: 4 12 30 12 26 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - DAC1 mismatch
     - DAC1 errors enter at the input unshaped, because this release has no
       DWA. In the review's loop model (30 seeded samples at -3 dBFS) the
       plan's 0.35 % unit sigma left 8 samples under 60 dB, the worst at
       55.6 dB, while 0.1 % gave 65.5 dB in the worst sample.
     - Blocks a binding row (sndr_mismatch)
     - DAC1 is sized for 0.1 % unit sigma (about 550 µm² a unit at 0.35 V
       overdrive in the review's estimate). The dac_mismatch limit of 0.5 %
       is unchanged.
     - Fixed in sizing. ctdsm_dac1 is built to 0.1 % and covered by the
       dac_mismatch row at 30 samples on the dac bench (0.093 % mean at tt in
       ``signoff run signoff/ctdsm.toml``, figures in the DAC1 design note),
       with the fault dac_unit_doubled_mismatch. In the synthesis study
       (``ctmodel``, 30 seeds at 0.1 %) the least sample gives 65.1 dB
       alone and 60.6 dB with every other error at ss_hot, the transition
       charge and output slope at their rows included (synthesis note).
       The sndr_mismatch half on extracted cells needs the loop bench and is
       not built yet (``ctdsm:spec:sndr*``).
   * - 2
     - gm1 linearity
     - At the plan's noise-driven bias (about 30 µA a side, 1.5 kΩ between
       split tails) the review solved the pair from kit device curves and got
       HD3 of -32 dBc at tt and -30 dBc at ff_cold for a -3 dBFS input. gm1
       is ahead of the feedback point, so the loop does not suppress it.
     - Blocks a binding row (sndr)
     - Stage 1 runs at 0.6 mA a side with Rs near 1.2 kΩ (after finding 13).
       The SNDR tone sits near fB/7 on a coherent bin, so that HD3 falls in
       band and is counted.
     - In part. A DC sweep and a transient of the plan's pair on the kit's
       models give HD3 of -73 to -77 dBc at the four corners, and ctmodel
       carries that cubic term with the tone at bin 147 of 32768 (synthesis
       note). The term from the extracted stage 1 in the sndr rows
       (``ctdsm:spec:sndr*``) and the im3 stretch row (``unbuilt:spec:im3``)
       are not built yet.
   * - 3
     - Transconductor tracking
     - With fixed bias currents the review found Gm1 at -21 % at ss_hot and
       +19 % at ff_cold while the DAC currents stayed put, so every Gm/C fell
       to 0.72 of nominal against 0.91 for DAC/C. Its loop model gave 59.7 dB
       at ss_hot before noise or mismatch.
     - Blocks a binding row (sndr)
     - Stages 2 and 3 and the resonator are biased from a constant-gm
       reference on rppd, gm1 is degenerated and biased from the ibias
       mirror, and the DAC units and the reference ladder share that mirror.
       Every loop coefficient then scales as Ts/(RC). The robustness study
       adds a Gm·R spread of ±5 %.
     - In part. The robustness study of the synthesis note runs Gm·R of
       every transconductor at 0.95 and 1.05 with the residual RC, the
       delay and the direct path, and its least point is 68.8 dB. The sndr
       row at ss_hot, ff_cold and ss_fastrc on extracted cells
       (``ctdsm:spec:sndr*``) is not built yet.
   * - 4
     - ELD and the d2c flow
     - The plan converted z·L(z) with d2c, which gives the filter for a loop
       delayed by a whole Ts, and drove it with a 0.25 Ts pulse. In the
       review's model that loop had an NTF pole at z = -1.99 and gave
       50.7 dB, and the planned zero-delay agreement test compared two
       different filters.
     - Blocks the synthesis tests, risks sndr
     - The prototype factors out z^-1 (k = 1) as the thesis does, and d2c of
       the factored filter reproduces equation 3.8. ctdsm's own delay of
       0.5 Ts + td is handled by pulse matching, and tests tie the two
       methods at zero delay and at a delay of Ts. The eld_delay row runs
       from the releasing edge.
     - In part. ``tests/test_d2c.py`` reproduces equation 3.8 within the
       rounding box of equation 3.4, holds d2c to a time-domain run within
       1e-9, and ties d2c to pulse matching at zero delay and at a delay of
       Ts. The eld_delay row (``ctdsm:spec:eld_delay*``) is not built yet.
   * - 5
     - Comparator metastability
     - With the DAC switches driven straight from the SR latches, each DAC1
       edge moved by τ·ln(10 mV/overdrive), and about 7 % of decisions came
       within 2 mV of a threshold. In the review's loop model this took
       73.9 dB down to 62.0 dB at a regeneration constant of 22.6 ps and to
       56.0 dB at 45 ps, while ctmodel and looprun as planned would both
       pass.
     - Blocks sndr in silicon while sign-off passes
     - The code is released on the falling clock edge (finding 11), so no
       DAC edge depends on the data. A comparator that has not resolved by
       that edge gives a wrong code, which ctmodel draws from the measured
       resolution curve.
     - Not built yet. The loop bench's resolution time against overdrive
       (``ctdsm:spec:sndr*``), and a row on comparator resolution at ss,
       1.08 V and -40 C, which waits for the comparator cell
       (``unbuilt:cell:ctdsm_comparator``).
   * - 6
     - The cold slow corner
     - At ss and 1.08 V the review found the cross-coupled pair's gm at
       mid-supply to be 162 µS at 125 C but 62 µS at -40 C, because
       Vthn + \|Vthp\| is 1.005 V cold. Regeneration is 2.6 times slower cold,
       and both locked ss corners were hot.
     - Blocks eld_delay unseen
     - The eld_delay row runs at -40 C and 125 C at every corner (the ``at``
       key of the locked row). The comparator is chosen and sized at ss,
       1.08 V and -40 C.
     - Not built yet. The eld_delay row (``ctdsm:spec:eld_delay*``) and the
       comparator resolution row (``unbuilt:cell:ctdsm_comparator``).
   * - 7
     - ELD ladder values
     - Driven from 0 and VDD, each bit needs k' of 0.005 to 0.03, which is
       0.3 to 3.5 MΩ of rppd for Rc. In the review's estimate the resistor's
       own substrate capacitance is comparable to or larger than Cc, so the
       thesis's equations 5.5 to 5.8 no longer hold, and the added node
       capacitance made its loop model diverge.
     - Risks area and sndr
     - Each bit switches its Rc and Cc between two reference taps (about
       0.24 V apart after finding 14), which gives k' near 0.08, Rc near
       12 Req and resistor capacitance under a tenth of Cc. The ladder is a
       line of the area budget, and the derivation is redone with the tap
       swing in place of VDD.
     - In part. ``tests/test_eld.py`` rebuilds Table 9 from the thesis's
       own k, f3dB and Req, and the synthesis note sizes the ladder at the
       kit's rppd capacitance (Ceq 3.3 pF, Rc 118.9 kΩ, Cc 262.8 fF) and
       compares a rail-driven ladder. Pole and zero on the extracted cell
       (``unbuilt:cell:ctdsm_eld``) and the ladder transfer that the loop
       bench measures (``ctdsm:spec:sndr*``) are not built yet.
   * - 8
     - Catching an open Rc
     - In the review's model of a loop with 0.25 Ts of delay, removing the
       whole direct path still left 72.9 dB, and one Rc of sixteen carries a
       sixteenth of the path at low frequency. signoff simulates only the
       named row for a spec fault, so this fault would never fail sndr.
     - Blocks the faults check
     - At ctdsm's delay of about 0.65 Ts the loop diverges without its
       direct path, but an open Rc leaves Cc's step in place. ctmodel is
       run on each candidate open before the ladder is drawn, and the
       planted patch is the one shown to fail sndr at every corner. If none
       does, the fault stays pending with its figures and the ladder is not
       changed to suit it.
     - Run in ctmodel, not caught. The synthesis note runs one open Rc, one
       side's strap and both straps at every corner with Cc in place, and
       none falls under 60 dB (63.6 to 66.5 dB). The fault stays on the
       pending list (``unbuilt:fault:eld_rc_open``) and the ladder is not
       changed.
   * - 9
     - CI time
     - At about 25 µs per PSP device per solved point, the review estimated
       about 11 minutes a corner for a 192-cycle looprun and 76 CPU minutes
       for a loop bench that searched thresholds on the whole quantizer.
       That is about 129 CPU minutes before DRC, LVS, extraction and tests,
       against 120 on 2 cores.
     - Blocks the CI requirement
     - Every part of CI has a CPU budget, measured and kept in the bench
       logs. Thresholds are searched on eight comparator instances in one
       deck, looprun runs the fewest cycles that separate a stable loop from
       an unstable one, and ``make mc`` stays outside CI.
     - Partly built. The CI time table holds measured times for the parts
       that exist (ctdsm_dac1 through sign-off and the dac bench). The
       looprun (``ctdsm:spec:loop_stability*``), the loop bench
       (``ctdsm:spec:sndr*``) and the Monte Carlo of the other blocks
       (``ctdsm:spec:comparator_offset*``) are not built yet, so the total
       of ``.ci/run`` on 2 cores cannot be judged.
   * - 10
     - Noise budget
     - The plan left out the stage 1 PMOS loads, whose noise current is
       referred to the input through Gm1 alone. At the first sizing the
       review found about 12 nV/√Hz from the loads and 17.6 to 21 nV/√Hz in
       all (27 C to ss_hot), a thermal SNR of 63 to 65 dB.
     - Fails the stretch row, risks sndr at ss_hot
     - The budget is held at 125 C with every device. With the bias of
       finding 13 the plan expects 64 to 65 dB, under the 68 dB stretch row,
       which is printed as unmet.
     - In part. ``.noise`` of the plan's stage 1 on the kit's models gives
       18.2 nV/√Hz at ss_hot, the loads 13.9 of it, and with DAC1's
       estimate a thermal SNR of 64.6 dB (synthesis note). The stretch row
       with noise sources from the extracted cells and the static trnoise
       check (``unbuilt:spec:thermal_snr``) are not built yet.
   * - 11
     - Loop delay longer than a clock
     - With the code held for the next rising edge, the decision of
       (n-1)Ts reaches the DACs after the sample at nTs. Every path's
       response at the first sample is then zero, so the NTF's first
       coefficient (l(1) = 1.325 in the review's model) cannot be matched.
     - Blocks every SNDR row
     - The code is released on the falling edge, so the delay is
       0.5 Ts + td (0.5 to 0.8 Ts). At 0.65 Ts the review's matching gives
       0.180, 0.672 and 1.418 for the DACs and 0.787 for the direct path,
       and its model gives 72.4 dB.
     - In part. ``tests/test_d2c.py`` gives 0.180, 0.672, 1.418 and 0.787
       at 0.65 Ts with ideal integrators, and ``tests/test_ctmodel.py``
       shows the loop diverging without the direct path. The eld_delay row
       (``ctdsm:spec:eld_delay*``) and the loop bench
       (``ctdsm:spec:sndr*``) are not built yet.
   * - 12
     - RC spread
     - For an out-of-band gain of 2 at τ = 0.65 Ts, the review's model gave
       66.2 dB at RC times 1.21 and diverged at RC times 0.81 once τ reached
       0.75 Ts. A gain of 1.7 stayed stable but gave 60 to 64 dB at RC times
       1.21.
     - Blocks sndr at ss_fastrc and the 66 dB target at ss_hot
     - C1 to C3 are trimmed banks on a 3-bit code (0.8 to 1.25 of nominal in
       steps of about 7 %), as the thesis concludes in section 4.7. The loop
       must be stable at every corner with the start-up code (largest
       capacitance). How the code is found on a chip is case S3.
     - In part. The synthesis note gives the bank with the switches'
       off-state capacitance counted, the code at each corner, and the
       start-up code at every corner and delay (60.0 dB at worst, at
       ss_hot). The sndr rows at ss_fastrc and ss_hot with a code found
       from the pins (``ctdsm:spec:sndr*``) are not built yet.
   * - 13
     - gm1 bias
     - At Rs = 500 Ω and 0.57 mA a side the review found HD3 of -54.6 dBc at
       tt. A constant-gm bias swings the current from 0.67 to 1.71 times tt
       over the corners, which gave -48.5 dBc in the slow cold crossing and
       -49.9 dBc at ff_cold.
     - Blocks sndr at tt and ff_cold
     - Stage 1 is biased from the ibias mirror at 0.6 mA a side with Rs near
       1.2 kΩ. The review gives -70.4 to -76.2 dBc at every corner and Gm1
       of about 0.69 mS. The thermal SNR falls to about 64 to 65 dB.
     - Not built yet. The gm1 cubic term of the extracted stage in the sndr
       rows (``ctdsm:spec:sndr*``), and the im3 and thermal_snr stretch rows
       (``unbuilt:spec:im3``, ``unbuilt:spec:thermal_snr``).
   * - 14
     - Direct path size
     - The ladder was sized at 33 mV a side per bit, 1.32 LSB per LSB, which
       is the direct path for a whole clock of delay. With the matched DACs
       the review's model gave 56 to 69 dB over τ = 0.5 to 0.65 Ts and
       quantizer peaks of 5.8 to 7.8 LSB.
     - Blocks sndr at ff_cold
     - Each bit moves the node by 0.787 × 25 mV = 19.7 mV a side, with taps
       about 0.24 V apart, and eld derives k' from the matched path and the
       quantizer step.
     - In part. ``eld.k_prime`` takes k' from the matched direct path and
       the quantizer step (0.7644 × 25 mV = 19.1 mV a side, k' = 0.0796 in
       the synthesis note). The test on the extracted ladder's step per bit
       (``unbuilt:cell:ctdsm_eld``) is not built yet.
   * - 15
     - Tap charge
     - Each toggle moves Cc·(VH - VL) between the taps. Taken straight from
       the reference string (9 kΩ at 100 µA), the review found the taps
       moving about 50 mV and recovering over 1.1 to 3.2 Ts, and its loop
       model diverged at τ of 0.5 to 0.8 Ts even with 35 pF of decoupling at
       the longer delays.
     - Blocks sndr and loop_stability
     - Two buffers of about 150 to 200 Ω output resistance (about 0.5 mA
       each) drive VH and VL, with their DC from the reference string. The
       comparator thresholds come from unloaded taps, and ctmodel carries
       the buffers' output resistance.
     - Not built yet. The loop bench with all eight bits toggling and the
       sndr rows (``ctdsm:spec:sndr*``), and the looprun
       (``ctdsm:spec:loop_stability*``).
   * - 16
     - Stage 3 is lossy
     - The ladder sets Req·Ceq = Rc·Cc, and keeping Rc's self-capacitance
       under Cc/10 bounds it. At Ceq = 1.7 pF a side the bound is about
       3.4 Ts, and the review's ideal-integrator coefficients gave 57 dB at
       3 Ts (66 to 67 dB once re-matched with the pole).
     - Blocks sndr with the planned coefficients
     - Every stage's real time constant is an input of the pulse matching,
       fitted over the first 6 to 10 samples. Rc·Cc is at least 10 Ts, so Cc
       is at least 0.24 pF and Ceq at least 2.9 pF a side.
     - In part. ``d2c.match`` takes every stage's leak and fits 8 samples.
       With Rc·Cc = 10 Ts and R1·C1 = R2·C2 = 50 Ts it gives 71.7 dB at
       -3 dBFS (synthesis note). The sndr rows (``ctdsm:spec:sndr*``) are
       not built yet.
   * - 17
     - C1 and its trim
     - Holding every node to 0.2 V differential, the review found C1 at
       26.7 pF a side for a Gm1 of 1.33 mS. Grounded banks would take about
       44,500 µm², and a floating bank's switches at ss and -40 C were 1.3 to
       6.5 kΩ per 10 µm, with off-state capacitance that keeps about 30 % of
       a unit in circuit.
     - Risks the area row
     - With Gm1 at 0.69 mS, C1 is about 7 pF floating (9 pF at the top
       code). Each unit's switch is sized for it, the off-state capacitance
       is counted in the code table, and the trim range (0.8 to 1.25 at
       every corner) is tested on the extracted bank.
     - Not built yet. The trim-range test on the extracted bank
       (``unbuilt:cell:ctdsm_stage*``) and the area row (``ctdsm:spec:area*``).

Cases of the second review
--------------------------

The five cases of the second review are numbered S1 to S5. Each concerns a part that is
not built yet, so the fix column gives the rule that the part must follow when
it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 10 26 10 22 18 10

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A dead modulator passes loop_stability
     - If the top schematic swaps the two quantizer inputs, LVS stays clean,
       the feedback turns positive and dout sticks at all ones or all zeros.
       looprun removes the fitted sine and DC from a constant code and
       reports 0 LSB, under the 1.0 LSB limit. A stage without bias or a
       dead clock path does the same, and the sndr rows never see the
       top-level wiring.
     - Blocks loop_stability (every row can pass on a modulator that
       converts nothing)
     - looprun fails unless the tone fitted to dout has the expected
       amplitude and sign for the applied input, within a tolerance stated
       in the bench, and prints residual_lsb only when it does.
     - ``gabbro.characterise.tone_gain`` fits the tone in a short dout
       record and returns the in-phase amplitude over the one expected from
       the corner's full scale (DAC1's full-scale current over Gm1). The
       synthesis study gives 0.964 to 0.965 on the nominal ctmodel loop (its
       in-band STF is 0.965 at fB/3), and the tests in
       ``tests/test_tone_gain.py`` hold about -1 with the sign swapped and
       about 0 for a constant or railed record, and fail a record shorter
       than two periods or garbled. The looprun
       bench and its own row (``ctdsm:spec:loop_stability*``) are not built
       yet.
     - Function built, bench not built yet
   * - S2
     - Comparator deadline in the loop bench
     - Comparators start on the rising edge and must resolve by the falling
       edge, 0.5 Ts later, but the planned loop bench counts a decision as
       random only if it is unresolved at the end of the low phase (1.0 Ts).
       In the case's example (1 mV resolves in 0.8 Ts with a 0.1 Ts
       regeneration constant) only inputs beyond about 20 mV resolve in
       time, and the bench counts the rest as correct.
     - Risks sndr at slow cold corners unseen
     - The loop bench takes the falling edge, less the SR latch's setup
       time, as the deadline, and models an unresolved comparison as the
       previous decision held by the SR latch.
     - ctmodel takes each comparator's resolution time against overdrive
       (one ``Resolution`` or eight) and holds the previous decision when a
       comparison misses the deadline. ``tests/test_ctmodel.py`` runs a slow
       comparator against one that always resolves and one slow comparator
       among fast ones. The loop bench that feeds it measured comparators
       (``ctdsm:spec:sndr*``) is not built yet.
     - Model built, bench not built yet
   * - S3
     - Trim code from RC values that cannot be measured
     - The calibration sets trim[2:0] from each stage's RC, and the benches
       take that RC from the extracted stage cells. The block's pins reach
       no stage node, RC replica or measuring circuit, so the rule cannot be
       applied to a chip. A fixed code fails too. In the plan's own model
       the nominal code diverges at RC times 0.81 and τ = 0.75 Ts, and the
       start-up code on a slow-RC chip gives 58 to 60 dB.
     - Blocks every SNDR row in use (the rows pass on a code that the chip
       cannot find)
     - The calibration uses only the block's pins (for example a code
       search on dout) or a measurable RC replica, and the loop and looprun
       benches both choose the code by that same procedure.
     - ``gabbro.synthesis.calibration.search`` picks the code from dout
       alone, with a -6 dBFS tone near fB/3 and 8,192 samples a code. The
       synthesis study ran it at RC 0.8 to 1.25 and td 0 to 0.35 Ts with
       ss_hot noise and three seeds (synthesis note, Calibration). With
       the ratio of finding V1 the search misses at 32 of 80 points, every
       one at td of 0.1 Ts or less or at RC 1.1 and above. A second metric,
       the ratio plus the in-band slope ratio, lands within one step at all
       80 points with at least 69.2 dB. The benches that apply it
       (``ctdsm:spec:sndr*``, ``ctdsm:spec:loop_stability*``) are not built
       yet.
     - Search built, misses recorded, benches not built yet
   * - S4
     - DAC switching charge left out of sndr
     - ctmodel takes each DAC unit's DC current and one delay, but an NRZ
       unit also makes a charge error at each transition that depends on
       the previous code and enters at the input unshaped. The case
       estimates about 4 fC a transition (40 fF on the common-source node
       moving 0.1 V) against about 108 fC a period for a 35 µA unit.
     - Risks sndr and sndr_mismatch unseen
     - ctmodel uses the charge per period of each extracted DAC1 unit for
       all four pairs of old and new bits, at several loop-node voltages and
       with the real drivers.
     - The own row dac_charge (at most ±0.2 % of a unit's period charge,
       every unit, outputs 0.1 V apart at 0.6, 0.65 and 0.7 V, every corner)
       on the redesigned ctdsm_dac1. ``signoff run signoff/ctdsm.toml`` at
       2c69ec4 gives -0.34 to -0.46 % at tt, -0.62 to -0.89 % at ss_hot and
       -0.21 to -0.30 % at ff_cold, against 10.5 to 18.4 % for the first
       DAC1, so the row is not met (``ctdsm:spec:dac_charge*``). ctmodel
       takes each unit's charge for a rising and a falling bit
       (``ctmodel.Transition``), and in it 0.5 % of unsigned charge costs
       1.2 dB of SQNR at the design's stage 1 swing. The loop bench that
       feeds it measured charges (``ctdsm:spec:sndr*``) is not built yet.
     - Row built and not met, loop bench not built yet
   * - S5
     - Cc not trimmed with Ceq
     - Just after a DAC edge the direct path is set by Cc/Ceq. The trim
       changes C1 to C3 but leaves Cc fixed, so at RC times 0.81 it raises
       Ceq by 1.235 and the direct path falls from 0.787 to about 0.64, and
       at RC times 1.21 it rises to about 0.95. Rc cannot correct this
       before the next sample, Rc·Cc = Req·Ceq no longer holds, and both
       ends lie outside the ±10 % that the robustness study covers.
     - Risks sndr at trimmed corners, and a redraw of the ladder after
       layout
     - Every Cc is trimmed by the same ratio as its Ceq under the same code,
       and the direct path is checked on the extracted ladder at every trim
       code and passive corner. The rule applies to the synthesis study and
       to the ELD ladder.
     - ``eld.trimmed`` and ``ctmodel.corner`` take Cc's factor at the same
       code (its own bank, or 1 for a fixed Cc). With each Cc unit's switch
       sized for its unit, the study's direct path stays at its matched value
       at every code and corner, and a fixed Cc moves it to 0.80 at code 7
       (RC 0.8) and to 1.27 at code 0 (``tests/test_eld.py`` holds the 20 %
       at RC 0.81). The direct path on the extracted cell
       (``unbuilt:cell:ctdsm_eld``) is not built yet.
     - Model built, cell not built yet

Findings of the review of the second revision
---------------------------------------------

An independent review of the revised plan found five faults, V1 to V5. V1,
V3 and V5 concern the synthesis, V2 the DAC1 redesign and V4 the router.

.. list-table::
   :header-rows: 1
   :widths: 4 10 26 10 22 18 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - Calibration metric
     - A quiet-input noise search cannot tell the codes apart: the Hann
       window's leak of a DC offset set the in-band power for every
       out-of-band gain from 1.5 to 2.6, and a busy loop's in-band noise
       keeps falling toward instability.
     - Blocks the sndr rows through the calibration
     - A -6 dBFS tone near fB/3, 8,192 samples a code, and the code whose
       ratio of dout power (fB to 4 fB over fs/8 to fs/2) is closest to the
       designed loop's.
     - The calibration tables of the synthesis study. In ctmodel the ratio
       moves about 0.8 dB for each 5 % of RC near nominal, but also about
       4 dB between td = 0 and 0.35 Ts, so the search misses at 32 of 80
       points (a pick two or more steps off, or under 66 dB, down to
       58.7 dB at RC 1.25 and td 0.05 Ts). The four specification corners
       pair slow RC with long td, and each lands within one step. Adding the
       ratio of fB to 2 fB over 2 fB to 4 fB, which moves the other way with
       td, gives a metric that lands within one step at all 80 points
       (``calibration.balanced``, and ``tests/test_calibration.py`` holds
       both results at RC 1.25 and td = 0).
     - Specified search misses, listed. The balanced metric is the default
       (M6)
   * - V2
     - DAC unit headroom
     - The first DAC1's unit source needs about 0.53 V at ss and 125 C,
       which leaves about 70 mV for a cascode and a switch at an output of
       0.6 V. Over every cascode and switch bias the review's best charge
       per transition at ss_hot was 1.19 % with 0.5 % of the current lost,
       or 0.28 % with 9 % lost.
     - Blocks the dac_charge row, risks dac_mismatch and sndr
     - A unit with less saturation voltage, a smaller stage 1 swing, or
       both, with the dac_charge row measured anywhere in 0.6 to 0.8 V.
     - ``make dac1-sizing`` at 2c69ec4 (``doc/dac1/sizing.md``). A unit of
       W/L 5 and 1,280 µm² saturates at 0.31 V at ss_hot and keeps 22 mV of
       margin under steering devices and output cascodes of 0.13 V each at
       0.6 V, with an equal-weight sigma estimate of 0.096 %. A cascode
       between source and pair loses 1.7 to 4.4 % of the current at ss_hot,
       as the review found. At unit level the design gives 0.13 to 0.14 %
       at ss_hot. On the extracted cell the dac_charge row is not met (case
       S4), and dac_output_slope is met at 0.016 to 0.042 %. dac_mismatch
       holds at 0.101 %.
     - Headroom met, charge row not met
   * - V3
     - Tone gain at the resistor corners
     - The full scale is DAC1's current over Gm1 and moves with rppd, so a
       fixed nominal full scale gives tone_gain of 0.868 to 1.124 on a
       working loop.
     - False failure of an own row
     - The expected amplitude comes from the full scale measured at that
       corner.
     - ``tone_gain`` takes the corner's full scale. At gm1 times 0.89 the
       synthesis study gives 0.966 with the corner's full scale and 0.859
       with the nominal one. The designed loop's in-band STF is 0.965 at fB/3,
       because of the stage leaks, so a working loop reads about 0.97 and
       not 1.
     - Function built, bench not built yet
   * - V4
     - Doglegs at pin columns
     - Two crossing two-pin nets (A over B, then B over A) have no inner pin
       column. Splitting every net at every pin column left 125 of 200 dense
       random channels cyclic (30 columns, 12 nets, seed 7).
     - Blocks R1
     - Doglegs may use free columns, and the router may add a column at the
       channel's end when the caller allows it.
     - ``tests/test_router.py``: the crossing pair and a three-net cycle are
       broken in a free column, two cycles at the nets' own pin columns, the
       crossing pair with no free column is routed by an added column with
       ``grow=True`` and refused naming the cycle without it. In the random
       set (router note) 57 doglegs in free columns and one added column
       were needed across 100 channels.
     - Built
   * - V5
     - SNDR budget
     - The plan's shares sum to 60.1 to 61.0 dB at ss_hot for the worst
       sample before the direct path, td, comparator offsets and tap
       buffers, with no margin on sndr_mismatch.
     - Blocks sndr_mismatch
     - The budget is a sum of powers with a share for each error, and the
       study must reach 63 dB at the worst corner and sample.
     - The SNDR budget of the synthesis study, from runs of ctmodel with
       each error alone on the worst of 30 seeds, checked against one run
       with every error. The present design sums to 60.8 dB (60.6 dB in one
       run). A stage 1 at 0.8 mA a side with degenerated loads and tails
       (14.1 nV/√Hz at ss_hot with DAC1) and DAC units at 0.07 % and 0.25 %
       reach 63.0 dB at ss_hot and 63.1 to 64.1 dB at the other corners.
     - Budget met in the model with no margin, at a cost in current and
       area recorded in the synthesis note

Findings at the first landing
-----------------------------

Four findings came from reviewing the first landed cells by measurement. R1
concerns the router, R2 and R4 the DAC1 repair and R3 the primitive
configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 10 26 10 22 18 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Router without doglegs
     - The router refused every channel with a vertical constraint cycle:
       both larger benchmark channels that the review keeps apart from the
       tests and 17 of 20 dense fixed-seed random channels of 40 columns.
       Where it routed it used 1.00 to 1.21 times the channel density.
     - Blocks the wiring of every larger cell
     - Each net is split at its own pin columns and may change track there,
       remaining cycles take a dogleg in a free column or an added column,
       and a search under a count limit lowers the track count below the
       constrained left-edge result (router note).
     - ``tests/test_router.py`` at 9d2f291 (router note): 100 of 100
       random channels of 40 columns (90 with a cycle between nets) are
       routed and pass the layout check, at 1.072 times density on average and 1.364 at most.
       One channel above 1.25 is a listed miss. The benchmark channels
       that the review keeps apart have not been run here.
     - Built, one random channel over 1.25
   * - R2
     - dac_charge never ran in CI
     - signoff runs only the benches that a row reads, and no row read
       dac_charge, so the charge per transition of case S4 went unseen by
       the gate.
     - S4 unseen by CI
     - Own rows on dac_charge.charge_pct and dac.output_slope_pct in
       ``signoff/ctdsm.toml``.
     - ``signoff run signoff/ctdsm.toml`` at 2c69ec4 runs the dac_charge
       bench at every corner and judges 96 values a corner. The
       dac_output_slope row is met, the dac_charge row is not and stands on
       the pending list.
     - Built
   * - R3
     - Primitives judged by drawing only
     - The primitive configuration had no electrical row, and the tool
       refuses an analog configuration without one.
     - Primitives not proved matched by their wiring
     - Three rows on systematic error after an rc extraction in the locked
       primitive limits (pair_offset, mirror_error, array_spread).
     - The array bench on both current-array test cells, extracted with
       ``parasitics = "rc"``. ``signoff run signoff/primitives.toml`` at
       ff10059 gives spread_pct of at most 0.000142 % on the small cell and
       0.0154 % on the mirror cell (ff_cold), against 0.1 %. A hand
       calculation from every extracted wiring piece meets the bench within
       0.5 % at every corner (current-array note). The pair and mirror
       benches on the diff-pair and mirror test cells, at ac3c635, give
       offset_mv of at most 0.0124 mV (small pair, ss_hot) against 0.2 mV
       and error_pct from -0.057 % (NMOS mirror, ff_cold) to 0.007 %
       against 0.2 %, and the hand calculation meets both benches within
       1 % (matched-primitives note).
     - Built
   * - R4
     - ``make test`` needs ``make`` first
     - On a fresh machine ``make test`` failed, because a test reads the
       sign-off report that only ``make`` writes.
     - The README's test command does not stand alone
     - The test target makes each sign-off report that is missing (an
       order-only prerequisite that runs ``signoff run`` on ctdsm and on the
       primitives), and the hand checks read the same run's logs.
     - ``make test`` as the first command on a fresh clone at 7136e1f made
       the views, ran ``signoff run signoff/ctdsm.toml`` (SIGNOFF OPEN) and
       passed 926 tests with 10 listed misses.
     - Built

Findings of the review of the first DAC1
----------------------------------------

The plan's review of the first ctdsm_dac1 worked from its benches and from
ngspice runs on its schematic and extracted netlists at tt, ss_hot and ff_cold.
Its figures are its own. The DAC1 repair covers all five findings.

.. list-table::
   :header-rows: 1
   :widths: 4 10 26 10 22 18 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - Steering switches in triode
     - Driven from 0 to VDD, the switches sat in deep triode and the unit
       node followed the output with a slope of 0.69 to 0.92.
     - Blocks sndr through S4
     - Reduced-swing drivers inside the cell from a new pin ``vh``, and
       output cascodes on ``vc`` above the steering devices.
     - The sizing study and the dac_charge row (DAC1 design note). The
       switched nodes now step 0.3 to 1.2 mV for 0.1 V between the outputs
       (dac_charge bench at 2c69ec4), against 72 to 93 mV before.
     - Built
   * - D2
     - No headroom at ss_hot
     - At ss_hot with an output at 0.6 V the unit source was out of
       saturation, and no switch high level kept both saturated.
     - Blocks dac_charge and the slope at ss_hot
     - A unit of effective W/L 5 at 1,280 µm² of gate.
     - The operating-point table of the DAC1 design note (``make
       dac1-sizing`` at 2c69ec4), 22 to 133 mV of source margin at 0.6 V,
       and output_slope_pct of 0.016 to 0.042 % on the extracted cell.
     - Built, 22 mV of margin at ss_hot
   * - D3
     - Only unit 0 measured
     - Units 1 to 6 carried 69 to 78 fF of unit-net wiring against 50 fF for
       unit 0, so the documented charge was 26 to 38 % low.
     - The documented figure understated the error
     - A steering head at every segment, so that no unit net is long, and a
       bench that measures every unit.
     - The dac_charge bench prints charge_pct for all 8 units at 3 places.
       Each switched node carries 5.4 fF of wiring at 2c69ec4, and the units
       spread from -0.34 to -0.46 % at tt.
     - Built
   * - D4
     - What the benches hid
     - The benches fed the switches 0 to VDD from ideal sources, held the
       outputs only 0.1 V apart at one place and ran at default tolerances
       that left 0.25 fC of noise between equal periods.
     - The measurement hid what decided the result
     - The cell's own drivers take the logic inputs, the outputs sit at
       three places from 0.6 to 0.8 V, and the deck runs at reltol 1e-5.
     - The dac_charge bench. It prints the spread of periods with the same
       two bits (history_pct), 0.21 to 1.62 % on the new cell, which is the
       unit's memory and not noise (a unit with its steering pair alone
       gives 0.005 to 0.022 % at the same tolerance in ``make
       dac1-sizing``).
     - Built, the history is open
   * - D5
     - Checks that could not fail
     - The mismatch test passed an equal-weight model too, duplicate
       sensitivity lines were kept silently and the charge deck printed
       plausible zeros for a dead unit.
     - Own checks that cannot fail where they should
     - The estimate runs through spicelib and reads a raw file that must
       hold every vector once, the test compares the bench with both
       estimates, and the charge bench's post step fails a dead unit, a
       missing node and an unparsed line.
     - ``tests/test_mismatch.py`` and ``tests/test_dac_charge.py``. With 30
       samples the bench cannot tell the weighted estimate from the
       equal-weight one for the new unit (4.6 % apart against a 5 % standard
       error), a listed miss.
     - Built, one listed miss

Findings at the second landing and of the third revision
--------------------------------------------------------

The review at the second landing measured the landed main with its own runs
(M1 to M7), and a review of the revised plan found five faults in it (W1 to
W5). The rows below are the synthesis findings M1, M3, M6 and M7 and the
plan faults W1 and W2 that concern them. M2, M4, M5 and W3 to W5 belong to the
joint budget and the DAC1 issues. The figures in the failing-case and fix
columns are the reviews' own, and the covered-by column names the runs made
here.

.. list-table::
   :header-rows: 1
   :widths: 4 10 26 10 22 18 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - Transition-charge cost
     - The plan gave 41.7 dB for 10.5 % of unsigned charge and a 3.0 dB
       cost for 0.2 %, with stage 1 at 0.2 V differential peak. Its model
       applied each toggle twice.
     - An own row set from these figures is stricter than the loop needs,
       and two listed misses held wrong targets
     - The corrected figures, about 46.5 dB and 0.7 dB.
     - ``test_plan_transition_charge_of_the_first_dac1`` and
       ``test_plan_cost_of_the_charge_row`` in ``tests/test_ctmodel.py``
       hold ctmodel to them within 1 dB (46.6 dB and 0.6 dB on the
       ideal-integrator loop), and both have left the listed misses.
     - Built
   * - M3
     - DAC memory
     - The extracted DAC1 spreads by 0.2 to 1.6 % of a unit's period
       charge between periods with the same old and new bit, and its array
       gate (about 70 Ts at tt, 95 Ts at ss_hot) is kicked by every
       transition. ctmodel carried only each unit's last bit.
     - Can cost more than the whole SNDR margin
     - A kernel of each unit's own transitions and a shared state in
       ctmodel, a pseudo-random DAC1 bench that fits them, and the
       dac_memory row.
     - ``ctmodel.Memory`` and ``memory.cost`` (synthesis note, DAC1
       memory), with hand-figure tests and a second simulation by DOP853
       integration that agrees within a thousandth of the memory's effect.
       ``python scripts/memory_study.py`` at fca64a5: a unit kernel reaches
       the row's 1.0 dB at a spread of 0.41 % and costs 7.1 dB at 1.6 %,
       the shared state reaches it at a kick of 0.0034 % per transition at
       70 Ts and 0.0024 % at 95 Ts, and about 4 and 12 times that kick with
       the gate held 10 and 50 times harder. The DAC1 bench and the loop
       bench are not built (``ctdsm:spec:dac_charge*``,
       ``ctdsm:spec:sndr*``).
     - Model built, the bench and the DAC1 fix open
   * - M6
     - Calibration metric
     - On 200 cases drawn off the study's grid the specified ratio picked
       two or more steps off in 90, 65 of them under 66 dB and the worst at
       58.0 dB. The pair of ratios was never two steps off in 600 searches.
     - Trim codes two to seven steps off
     - The calibration takes the pair of ratios.
     - ``calibration.balanced`` is the default of the search and of the
       target (``tests/test_calibration.py``), and the specified ratio stays
       an option. Our own draw of 200 cases with the direct path, Gm·R, the
       stage leaks and DAC1's memory on (``python scripts/calibration_draw.py
       --workers 7`` at f3fc5dd, synthesis note): the ratio picks two or more
       steps off in 48 cases, up to seven, with 58.7 dB at the worst pick
       without noise; the sum is never more than one step off and loses at
       most 0.7 dB against the matched code. Every miss is listed in
       ``doc/synthesis/calibration_draw.md``.
     - Built
   * - M7
     - ELD derivation
     - The specification asks for equations 5.4 to 5.17 of the thesis
       re-derived for this design, and no document did it.
     - A requirement of the specification
     - A note that derives each step with the tap swing and eight outputs,
       each tied to its test.
     - The ELD ladder note (``doc/eld_ladder.md``). Every step names the
       test in ``tests/test_eld.py`` that holds it, and seven tests were
       added for the steps that had none.
     - Built
   * - W1
     - The memory row measured the wrong thing
     - A record from rest leaves the 70 to 95 Ts gate state ramping
       through all 256 periods, a settled pseudo-random record weights that
       state at -21 to -23 dB of its effect in the loop, and a tail linear in
       earlier bits counted as memory.
     - The memory verdict decided by the warm-up
     - The fit runs the shared state from rest, takes each unit's last
       eight bits as regressors, and two rows judge it: dac_fit (the fit's
       residual) and dac_memory (the fitted dynamics' cost in the nominal
       loop).
     - ``memory.cost`` gives the dac_memory figure from the fitted form,
       and a kernel inside its own period (linear in the bits) costs at most
       0.3 dB in ``test_cost_of_a_kernel_within_its_own_period``. The
       pseudo-random bench, its fit and both rows belong to the DAC1
       dynamics bench and are not built.
     - Cost function built, bench open
   * - W2
     - The calibration metric was misdescribed
     - The metric validated at review is the sum of the two ratios in dB,
       not a distance in two dimensions. The trim is set once and rppd then
       drifts, and the held-out cases had no direct-path, Gm·R or leak
       errors.
     - A search that cancels the loop delay only as a sum
     - The plan names the sum, and the next held-out draw turns those
       errors on.
     - The synthesis note names the sum. The draw under M6 runs with those
       errors on. The ±7 % residual after rppd's drift belongs to the joint
       budget's robustness table and is not run yet.
     - Metric and draw built, the ±7 % robustness open

Open
----

Findings 1 to 4, 7, 8, 10 to 12, 14 and 16, cases S1 to S5 and findings V1,
V3 and V5 are covered in part by the rows on the built ctdsm_dac1 and by the
synthesis study and its tests. Findings R2, R4 and D1 to D5 are covered by the
DAC1 repair, V2 as far as headroom goes. The dac_charge row of case S4 is not
met (``ctdsm:spec:dac_charge*``): the next DAC1 must hold its array gate with a
lower impedance and give its sources more drain voltage. Everything else waits
for a part:

- The loop bench (``ctdsm:spec:sndr*``) for findings 1 (the sndr_mismatch
  half), 2, 3, 5, 7, 11, 12, 13, 15 and 16, cases S2 and S4 and finding V5.
- The extracted modulator and looprun (``ctdsm:spec:loop_stability*``) for
  finding 15, cases S1 and S3 and finding V3.
- The loop bench and looprun for case S3 and findings V1 and M6. Both must
  apply the calibration search with its default, the sum of the two ratios.
- The DAC1 dynamics bench (the dac_fit and dac_memory rows) and the loop bench
  for findings M3 and W1. The model and the cost function are built.
- The ELD ladder cell (``unbuilt:cell:ctdsm_eld``) for findings 7 and 14
  and case S5. The synthesis study found no Rc open that fails 60 dB, so
  finding 8 has no planted fault (``unbuilt:fault:eld_rc_open``).
- The comparator, the quantizer and the delay bench
  (``ctdsm:spec:eld_delay*``, ``unbuilt:cell:ctdsm_comparator``,
  ``unbuilt:cell:ctdsm_quantizer``) for findings 4, 5, 6
  and 11.
- Stage 1 with its noise and two-tone runs (``unbuilt:spec:thermal_snr``,
  ``unbuilt:spec:im3``) for findings 2, 10 and 13.
- The C1 bank and the top layout (``unbuilt:cell:ctdsm_stage*``, ``unbuilt:cell:ctdsm``,
  ``ctdsm:spec:area*``) for finding 17.
- Measured CI times for looprun, the loop bench and the other blocks' Monte
  Carlo, which finish finding 9.
