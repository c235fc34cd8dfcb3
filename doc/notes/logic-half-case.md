# Testbench case on k* = 0.5

The case half_to_1 places the counts so that k* lands on 0.5, where the
search must round up. With the constants refitted on the extracted core, the
counts nearest 0.5 gave k* = 0.49997 from the package's real inputs, and the
logic returned code 1. The logic was right by its own fixed-point constants
(A32, B32, K32 and MU256 are rounded, which moves its k* by up to about
0.01 LSB); the testbench's rounding check compared it with the real k*.

Fix: the rounding check accepts either neighbour only where k* lies within
0.01 of a half (ROUND_SLACK); everywhere else the code must equal the
rounded k*. The code is still checked in full against the logic's own
integer arithmetic (reference_code) in every case.
