# Trim transient on the extracted core took 10 minutes

With the core extracted every finger is a device of its own, and the 40 us
calibration transient took about 9.4 minutes of one core against 2.6 on the
schematic core (10 ms against 4.7 ms a time point). At typical the
calibration is done at 26 us, so a third of the run only held amplify mode
for the supply-current window at 38 to 40 us. With 25 trim runs in CI that
put CI at 43 to 46 minutes.

Fix: the loop deck stops the transient when DONE rises, then runs 3 us
more and takes amplify mode over the last 2 us of it (`stop when`, `delete
all`, `resume` in the control block). At typical the supply current reads
5.760798 mA against 5.760805 mA from the 38 to 40 us window, and the run
takes 6.6 minutes. ngspice's `option bypass=1` was also tried: it took
52531 time points for 4 us instead of 6939 and ran five times slower.
