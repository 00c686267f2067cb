# CI time

CI must end within 60 minutes on a 2-core machine. We measure each part of `.ci/run` from the times it prints (`ci-time:` for its own steps, `time:` for the steps of `make`, and the seconds that `signoff run` gives for each check).

The figures below come from one run of `.ci/run` on a clean clone at commit 793f371, pinned to two cores of an 8-core machine:

```
git clone -q . ../ci-clean && cd ../ci-clean && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run
```

The times are wall-clock seconds on those two cores, so a part's CPU time is at most twice its figure. CPU time was not measured separately. A run of the same command that was stopped a few seconds earlier shared the two cores for about 25 s, during this run's packages and install steps, and nothing else ran on them. The apt packages were already installed on this machine, so the packages step did not download.

| part | what runs | wall time on 2 cores | plan's budget (CPU minutes) |
|---|---|---|---|
| packages | `apt-get install make git patch` | 5 s | 10, with the tests |
| install | Python venv and the package with its test extras | 55 s | (in the 10 above) |
| views | 14 layouts by KLayout, 1 schematic netlist by xschem | 76 s | 15, with DRC, LVS and extraction |
| sign-off of the primitives | DRC 32 s, LVS 17 s, extraction 23 s (rc on the current-array, diff-pair and mirror cells), the array, pair and mirror benches at 3 corners 29 s, 13 cells | 34 s | (in the 15 above) |
| sign-off of ctdsm | DRC 38 s, LVS 6 s, extraction 5 s of ctdsm_dac1; spec 1,295 s, of which the dac_charge bench (4 corners, 3 transient runs of 300 ns a corner at reltol 1e-5) takes most and the dac bench at 30 samples the rest; the fault dac_unit_doubled_mismatch 185 s | 1,481 s | DAC Monte Carlo in 5, faults in the loop bench's 15 |
| tests | `make test`, 1,349 tests and 20 listed misses. The times of single test files were not measured in this run. At da163d9 the array's lopsided case took about 41 s and the router's 100 random channels about 45 s, and the matched primitives' lopsided case (two patched copies, two benches) has been added since | 275 s | (in the 10 above) |
| total | | 1,926 s | 77 |

The dac_charge bench has no line of its own in the plan's budget. At about 8 CPU minutes a corner it is the largest part of CI.

Sign-off runs its checks in parallel, so the seconds of the checks add up to more than the wall time of the run.

## What is not measured yet

The loop bench, looprun, the comparator Monte Carlo and the delay bench are not built, so their parts of the budget (15, 30, 5 and 2 CPU minutes) hold no measurement. The layouts of the other cells are not built either. The fault run took 185 s, because the planted fault rebuilds the views of its copy and repeats the 30 samples of its row.

The synthesis study (`make study`), the kit estimates (`make estimates`) and the stage 1 options (`make stage1-options`) stay outside CI. The study took 460 s on 8 workers at 39380e7 (most of it the calibration searches, 240 searches of eight codes), the estimates 26 s at e9d6a09, and the stage 1 options 74 s at 6492e78. The DAC1 sizing study (`make dac1-sizing`) and gate probe (`make dac1-gate-probe`) stay outside CI too, and their run times were not measured.
