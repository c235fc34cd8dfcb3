# The code's margin at ff_cold with every block drawn

With the timer, comparator and mirror extracted (and the constants refitted
on them, `make package`), the code's margin at ff_cold fell from 0.54 LSB
(CI on a clean clone of 8c3e131, only the core drawn) to 0.38 LSB (clean-clone
runs of `.ci/run` on b0c424f and 440fdde, the same figures in both). The
code itself is unchanged, 21 with a best of 21, and cal_code holds at every
corner.

| ff_cold | 8c3e131 | 440fdde |
|---|---|---|
| k_true (sweep) | 21.28 | 21.26 |
| code of the unquantised counts | 20.69 | 20.67 |
| code of the logic's own counts | 20.81 | 20.65 |
| margin | 0.54 | 0.38 |

Cause: the code that the unquantised ramp counts give moved by 0.02 LSB, so
the drawn blocks hardly move what the references measure; the logic's own
counts are whole numbers of half clocks (379 and 417 now), and at ff_cold one
count moves the code by about 0.19 LSB (the count quantisation term of the
code's budget, `architecture.md` section 5). The extracted wiring moved the
counts by a fraction of a count and the refitted constants the arithmetic;
at the whole counts that put the code 0.16 LSB lower, where the unquantised
one moved 0.02, and the margin took the step.

Fix: none in the circuit: the quantisation term is in the budget, and the
term that sets the margin at the cap-low corners is the untracked spread
(0.60 LSB here, pending as untracked_lsb). The datasheet gives the margin at
every corner and at the crossings of `make crossings`.
