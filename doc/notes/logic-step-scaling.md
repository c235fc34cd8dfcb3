# Calibration arithmetic: bank step taken as following the MIM

## Failure
The logic returned round(k*) with k* = (k0 - a m - b s) / (1 + m): it took
the bank step as following the MIM corner. Against a tank with every
constant exact, the cap-low corners were left at -0.63 LSB (ss_hot) and
-0.52 LSB (ff_cold), where the trimmed code is about 24 to 26.

## Cause
Each step is a unit cell less about 1.7 fF of switch and pull-up loss
(rf-bank-step-loss.md), and the loss does not follow the MIM. The step moves
as Clsb0 (1 + mu m), with mu = 1.10 at typical, not 1. The fit made it worse:
it took a = d0/d1, which is C_fix / (mu Clsb0), and m from a 2.53 um unit
cell, while the bank and the reference use 2.63 um and the reference's own
wiring dilutes the m that the counts show by about 2%. Typical block runs,
schematic, tt with cap low and nominal resistors: the old package ends
1.46 LSB low at k = 26.2.

## Fix
The search keeps the largest k with (k - 1/2)(1 + mu m) <= k0 - a m - b s,
in counts:

    (32k - 16) W <= 256 (K32 - A32 Nmim - B32 Nmos),   W = MU256 Nmim + STEP0

with MU256 = round(256 mu) (eight fractional bits) and
STEP0 = round((256 - MU256) Nmim0), so W = 256 Nmim0 (1 + mu m). Halved, the
logic compares 2k W with 16 (K32 - A32 Nmim - B32 Nmos) + W. Both are built
by shift-add in the same 11 clocks as before, and the 5-step search steps
32 W down by one shift a bit: 16 clocks from start to done, as before, and no
multiplier. Registers: target 28 bits signed, 32 W and 2k W 25 bits, shifted
counts 20 bits. gen_constants.py checks every register over counts 256 to
640 and codes 0 to 31, and that W stays positive.

The fit now takes m from the MIM reference's counts at cap high, and
a = d0 / (c1 m), mu = d1 / (c1 m). b is over the typical step
Clsb0 = c1 / alpha, with alpha from a 20 fF probe on OUT at code 16, not over
the unit cell. K32 and STEP0 are computed from the rounded weights, so that
the typical counts give k0 exactly. The integer arithmetic then stays within
0.01 LSB of the real k* over the window (0.025 before).

Same runs, new package: -0.28 LSB at cap low (k = 26.2), -0.01 at cap high
(k = 6.3). What is left at cap low comes from curvature in m: a cap-low fit
gives a = 39.1 and mu = 1.116, against 38.4 and 1.097 at cap high.
