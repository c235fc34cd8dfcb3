# Outputs unknown after reset in the first testbench case

## Failure
The first case reported every output unknown while RSTN was low.

## Cause
RSTN was declared with an initial value of 0. A variable initialised at time
0 makes no edge, so no asynchronous reset was triggered, and the flops stayed
unknown until the first case released and asserted reset again.

## Fix
RSTN now starts unknown and is driven low, which is a falling edge for every
flop. The reset state is checked while RSTN is low in every case.
