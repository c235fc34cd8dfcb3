# Half-clock paths between the two count domains

## Failure
A trial OpenROAD run at typical showed 4.6 ns of setup slack, all of it on a
path from the falling edge's counter through the 12-bit sum and the count
window check into the stored count, timed in half a clock (10 ns). Static
timing of the synthesized netlist at ss_n40C_1v60 with a 5% derate then failed
there, and on the recovery of the falling edge's flops from the reset
synchronizer (-5.1 ns, half a clock into a 230-flop reset net).

## Cause
The falling edge's registers were read by rising-edge logic, and released
from reset by a rising-edge flop, so every crossing between the two domains
had half a clock.

## Fix
The falling edge's count is copied into a rising-edge register before the sum,
so that only one flop-to-flop transfer takes the half clock. Each count domain
releases its own reset through one flop on its own edge. After the change the
trial run (sky130hd, CORNERS slow fast, routed with no DRC violation) gave
+0.84 ns setup and +0.02 ns hold at ss_n40C_1v60, +3.5 ns and +0.12 ns at
ss_100C_1v60 and +9.1 ns and +0.07 ns at ff_n40C_1v95, with the parasitics
of the routed block and a 5% derate. That flow set-up is not part of the
project yet.
