# MIM blocks read one unit instead of many

The first run of the RF bench put the gain peak at 5.7 GHz with S11 near 0 dB.
The DC block (`mult=209`) and the bank's fixed part (`mult=29`) had each come
out as a single 14.4 fF unit: in the kit's `sky130_fd_pr__cap_mim_m3_1` the
`mult` parameter only divides the mismatch term, and the capacitor itself is
not multiplied.

Fix: such instances carry `m=N` as well as `mult=N`. `m` makes ngspice
multiply the instance and `mult` keeps the mismatch of one N-unit capacitor.
The RF bench prints the unit's own capacitance (`cunit_ff`) and the tank's at
OUT (`ctank_ff`), which shows a slip of this kind at once.
