# Known misses

Test cases that fail and are kept, with their reasons. `tests/conftest.py` reads the table and marks each case as an expected failure (strict), so a case that starts to pass fails the run until its row is removed.

| test | reason |
|---|---|
| `tests/test_eld.py::test_ctdsm_ceq_at_least` | The plan and the design review give Ceq of at least 2.9 pF a side for Rc Cc of 10 Ts with Rc's own capacitance under a tenth of Cc. At exactly that bound (direct path 0.787, 25 mV step, 0.24 V taps, 0.18 fF per kOhm) the ladder equations give 2.893 pF, so the plan's figure is rounded up. The drawn ladder sits above the bound (see the synthesis note). |
