# CI time

CI must end within 60 minutes on a 2-core machine. We measure each part of `.ci/run` from the times it prints (`ci-time:` for its own steps, `time:` for the steps of `make`, and the seconds that `signoff run` gives for each check).

The figures below come from one run of `.ci/run` on a clean clone at commit 961aa14, pinned to two cores of an 8-core machine:

```
git clone -q . ../ci-clean && cd ../ci-clean && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run
```

`nproc` reported 2 cores inside the run. The times are wall-clock seconds on those two cores, so a part's CPU time is at most twice its figure. CPU time was not measured separately.

| part | what runs | wall time on 2 cores | plan's budget (CPU minutes) |
|---|---|---|---|
| packages | `apt-get install make git patch` | 5 s | 10, with the tests |
| install | Python venv and the package with its test extras | 61 s | (in the 10 above) |
| views | 10 layouts by KLayout, 1 schematic netlist by xschem | 48 s | 15, with DRC, LVS and extraction |
| sign-off of the primitives | DRC 28 s, LVS 14 s, extraction 14 s, 9 cells | 30 s | (in the 15 above) |
| sign-off of ctdsm | DRC 26 s, LVS 10 s, extraction 10 s of ctdsm_dac1, the dac bench at 30 samples 60 s, the fault dac_unit_doubled_mismatch 89 s | 150 s | DAC Monte Carlo in 5, faults in the loop bench's 15 |
| tests | `make test`, 652 tests and 1 known miss, of which the synthesis tests (d2c over the rounding box of the thesis's equation 3.4 alone 14 s, ctmodel runs) take most | 39 s | (in the 10 above) |
| total | | 333 s | 77 |

Sign-off runs its checks in parallel, so the seconds of the checks add up to more than the wall time of the run.

## What is not measured yet

The loop bench, looprun, the comparator Monte Carlo and the delay bench are not built, so their parts of the budget (15, 30, 5 and 2 CPU minutes) hold no measurement. The layouts of the other cells are not built either. The fault runs are the largest part so far at 89 s for one fault, because each planted fault rebuilds the views of its copy and repeats the 30 samples of its row.

The synthesis study (`make study`) and the kit estimates (`make estimates`) stay outside CI. The study took 130 s on 4 workers at bf507ed, and the estimates 26 s at e9d6a09.
