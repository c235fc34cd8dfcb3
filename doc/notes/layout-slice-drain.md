# Wiring on the bank slices' drain nodes

Each fF from a slice's drain D to an AC ground takes about 6% off its step
and widens the spread between corners. In the first cut every D held 2.9 fF
of wiring to VSS, VDD and its bit, and 0.7 fF to the neighbouring drains.
Most of it came from the row's bit, VSS and VDD tracks on m2 and the tap
strip on m1, which ran under every drain plate: each m2 edge under the m3
plate couples about 44 aF/um to it, 0.4 fF a track.

Fix: the switch sits under the plate's own contact end, the pull-up straight
above it with its drain over the switch's, and one via2 between the two
drains meets the plate, so D is a 1.2 um m2 strap. No track runs under a
slice's plate: the source goes out to a VSS track on one side of the row, the
gate rises past the pull-up to the bit and VDD tracks on the other. The
switch's two gates are joined by a poly bridge at the upper pad, so that the
sources can leave past the lower one.

D now holds 2.4 fF besides its devices (1.7 fF to VSS, the m3 plate's own
0.8 fF to the substrate among it; 0.6 fF to the bits; 0.1 fF to VDD) and
1.26 fF to OUT, the same within 0.02 fF on all 31 slices.
