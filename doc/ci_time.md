# CI time

CI must end within 60 minutes on a 2-core machine. We measure each part of `.ci/run` from the times it prints (`ci-time:` for its own steps, `time:` for the steps of `make`, and the seconds that `signoff run` gives for each check).

The figures below come from one run of `.ci/run` on a clean clone at commit 4fcafdb, pinned to two cores of an 8-core machine:

```
git clone -q . ../ci-clean && cd ../ci-clean && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run
```

The times are wall-clock seconds on those two cores, so a part's CPU time is at most twice its figure. CPU time was not measured separately. Nothing else was pinned to the two cores, and the other six cores were idle for most of the run. The apt packages were already installed on this machine, so the packages step did not download.

| part | what runs | wall time on 2 cores | plan's budget (CPU minutes) |
|---|---|---|---|
| packages | `apt-get install make git patch` | 5 s | 10, with the tests |
| install | Python venv and the package with its test extras | 52 s | (in the 10 above) |
| views | 14 layouts by KLayout, 1 schematic netlist by xschem | 66 s | 15, with DRC, LVS and extraction |
| sign-off of the primitives | DRC 29 s, LVS 15 s, extraction 17 s (rc on the current-array, diff-pair and mirror cells), the array, pair and mirror benches at 3 corners 26 s, 13 cells | 30 s | (in the 15 above) |
| sign-off of ctdsm | DRC 26 s, LVS 5 s, extraction 5 s of ctdsm_dac1; spec 1,201 s, of which the dac_charge bench (4 corners, 3 transient runs of 300 ns a corner at reltol 1e-5) takes most and the dac bench at 30 samples the rest; the fault dac_unit_doubled_mismatch 178 s | 1,380 s | DAC Monte Carlo in 5, faults in the loop bench's 15 |
| tests | `make test`, 1,406 tests and 18 listed misses. The times of single test files were not measured in this run. At da163d9 the array's lopsided case took about 41 s and the router's 100 random channels about 45 s. Since 793f371 the DAC1 memory tests of ctmodel (two memory costs of eight loop runs each and the DOP853 comparison, about 60 s on one core of this machine) and the calibration draw's tests have been added | 337 s | (in the 10 above) |
| total | | 1,870 s | 77 |

The dac_charge bench has no line of its own in the plan's budget. At about 8 CPU minutes a corner it is the largest part of CI.

Sign-off runs its checks in parallel, so the seconds of the checks add up to more than the wall time of the run.

## What is not measured yet

The loop bench, looprun, the comparator Monte Carlo and the delay bench are not built, so their parts of the budget (15, 30, 5 and 2 CPU minutes) hold no measurement. The layouts of the other cells are not built either. The fault run took 178 s, because the planted fault rebuilds the views of its copy and repeats the 30 samples of its row.

The synthesis study (`make study`), the kit estimates (`make estimates`) and the stage 1 options (`make stage1-options`) stay outside CI. The study took 460 s on 8 workers at 39380e7 (most of it the calibration searches, 240 searches of eight codes), the estimates 26 s at e9d6a09, and the stage 1 options 74 s at 6492e78. The DAC1 sizing study (`make dac1-sizing`) and gate probe (`make dac1-gate-probe`) stay outside CI too, and their run times were not measured. The DAC1 memory study (`make memory-study`) took 307 s on 4 workers at fca64a5, and the calibration draw (`make calibration-draw`) 700 s on 7 workers at f3fc5dd.
