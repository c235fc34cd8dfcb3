# Wiring on OUT

The first extraction put 108 fF on OUT besides the devices. About 70 fF of it
is Magic's coupling between each MIM unit's top plate and its own bottom
plate, 0.9 to 1.3 fF a unit in the array (0.77 fF on a lone unit), which the
kit's MIM model does not hold: on a slice it lands on the slice's drain, on a
fixed unit on VSS. The largest wiring term was M2, whose drain and source
metal ran side by side over the whole finger: 14.5 fF from OUT to D1.

Fix: M2's drain m1 covers the top 40% of each finger and its source m1 the
bottom 55% (generator viasrc -40, viadrn +55), so the two never face each
other; OUT to D1 fell to 6.7 fF.

The project row core_out_wiring reads out_wiring_ff from benches/out_wiring.py:
OUT's extracted capacitance less the slices' plate coupling and less the same
amount per fixed unit. With the 2.65 um unit, 24 fixed units and the slice
rows of layout-slice-matching.md it is 43.7 fF of the 63 fF allowed, out of
112.9 fF in all: 61.6 fF to VSS, 39.0 fF to the 31 slices' drains, 5.0 fF to
D1, 3.4 fF to VDD and 3.9 fF to the bit lines.

The fixed units' own coupling is not the slices' 1.26 fF: with their bottom
plates cut apart in a scratch extraction they held 0.97 to 1.27 fF, 1.08 fF on
average, since no strap and no shield runs beside them. The figure therefore
reads about 4 fF low, near 48 fF, still well under the limit; the netlist
alone cannot tell a fixed unit's coupling from wiring to VSS.
