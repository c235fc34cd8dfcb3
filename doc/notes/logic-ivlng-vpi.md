# d_cosim outputs stuck low: ivlng.vpi not found

## Failure
The first cosimulation ran to 30 us with every logic output at 0 V. The log
said `ivlng: Unable to find a 'ivlng.vpi' module on the search path` and
`mismatched XSPICE/co-simulator input counts: 4/0`.

## Cause
With `lib_args=["libvvp", "ivlng"]` the Icarus shim takes the second argument
as the VPI module to load, and vvp looks for `ivlng.vpi` in the run folder and
in Icarus's own module folder. It lies only in ngspice's library folder
(/usr/local/lib/ngspice here), so the design's ports were never connected.

## Fix
`lib_args=["libvvp"]`: without a second argument the shim loads ivlng.vpi
from ngspice's own library folder, wherever ngspice is installed. The run
folder then needs only the calib.vvp link.
