# Watchdog one clock late

## Failure
The testbench measured 1537 clocks from the cap's release to ERR in every
watchdog case, against 1536.

## Cause
The outputs are registered from the state, so RST falls one clock after the
state enters RAMP. The timer is cleared on entering RAMP and reads 0 on the
release edge. The compare was written for a timer that read 1 there.

## Fix
ERR is set when the timer reads 1536, which is exactly 1536 clocks after the
release. The testbench checks the figure in every case where the watchdog
fires.
