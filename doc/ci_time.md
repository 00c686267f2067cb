# CI time

CI must end within 60 minutes on a 2-core machine. We measure each part of `.ci/run` from the times it prints (`ci-time:` for its own steps, `time:` for the steps of `make`, and the seconds that `signoff run` gives for each check).

The figures below come from one run of `.ci/run` on a clean clone at commit 9d62850, pinned to two cores of an 8-core machine:

```
git clone -q . ../ci-clean && cd ../ci-clean && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run
```

The times are wall-clock seconds on those two cores, so a part's CPU time is at most twice its figure. CPU time was not measured separately. The apt packages were already installed on this machine, so the packages step did not download.

| part | what runs | wall time on 2 cores | plan's budget (CPU minutes) |
|---|---|---|---|
| packages | `apt-get install make git patch` | 3 s | 10, with the tests |
| install | Python venv and the package with its test extras | 33 s | (in the 10 above) |
| views | 10 layouts by KLayout, 1 schematic netlist by xschem | 32 s | 15, with DRC, LVS and extraction |
| sign-off of the primitives | DRC 16 s, LVS 8 s, extraction 8 s, 9 cells | 17 s | (in the 15 above) |
| sign-off of ctdsm | DRC 17 s, LVS 2 s, extraction 2 s of ctdsm_dac1, the dac bench at 30 samples 41 s, the fault dac_unit_doubled_mismatch 70 s | 112 s | DAC Monte Carlo in 5, faults in the loop bench's 15 |
| tests | `make test`, 755 tests and 3 known misses, of which the synthesis tests (ctmodel runs for the calibration search, the transition charge and the tone gain, and d2c over the rounding box of the thesis's equation 3.4) take most | 46 s | (in the 10 above) |
| total | | 243 s | 77 |

Sign-off runs its checks in parallel, so the seconds of the checks add up to more than the wall time of the run.

## What is not measured yet

The loop bench, looprun, the comparator Monte Carlo and the delay bench are not built, so their parts of the budget (15, 30, 5 and 2 CPU minutes) hold no measurement. The layouts of the other cells are not built either. The fault runs are the largest part so far at 89 s for one fault, because each planted fault rebuilds the views of its copy and repeats the 30 samples of its row.

The synthesis study (`make study`), the kit estimates (`make estimates`) and the stage 1 options (`make stage1-options`) stay outside CI. The study took 460 s on 8 workers at 39380e7 (most of it the calibration searches, 240 searches of eight codes), the estimates 26 s at e9d6a09, and the stage 1 options 74 s at 6492e78.
