# Calibration code 2 LSB off at ff_cold

With the constants from the typical block runs, the closed loop picks the
best-centring code at tt, ss_cold and ss_hot, is 1 LSB off at ff_hot and
2 LSB off at ff_cold (code 27 against 25; trim bench, schematic). The counts
are right: the logic's code at ff_cold equals round(k*) from the timer
bench's counts at that corner.

Cause, as far as it is known: the tank holds capacitance that moves with the
MOS process corner and that neither reference sees. At code 16 the rf bench
reads 646.9 fF at OUT at ss_hot and 668.7 fF at ff_cold, on the same MIM
corner (cap low). A sweep at ff_cold with the resistor corner swapped to low
moved the best code to 24, and one at 85 C to 25, so it is the transistor
corner. The junctions move the other way (more at ss). Doubling the width of
every bank switch, which raises the on-branches' Q, closed only 3.7 fF of the
22 fF.

Fix: not found yet. The row cal_code stays on the pending list with this
figure, to be closed with the corners, where the parts of the tank at OUT
(M2's output, the switch off-state, the mixer's input) are taken apart one by
one at ss and ff.

Closed since: M2 at L = 0.25 um (its gds no longer lets OUT see D1) and the
search dividing by 1 + mu m (doc/design_review.rst, C-1) put cal_code at 0,
0, 1, 0 and 0 LSB at the five corners on the extracted core (trim bench,
`.ci/run` on commit 945f65f). The part of the code error that neither
reference sees is still 0.64 LSB at ff_cold and 0.54 LSB at ss_hot against a
budget of 0.30 (pending list, with its attempts); an M2 at L = 0.35 um left
it unchanged, so it is not M2's output.
