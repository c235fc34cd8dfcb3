# Bias mirror drawn: its fingers in the closed loop

Drawn and extracted, the mirror is no longer 9 devices in the whole-circuit
benches but one device a finger: every finger that Magic extracts is a
device of its own in the trim bench's calibration transient, which already
takes most of CI's time. With P0 and P1 in the schematic's 2 um fingers (6
and 128) the extracted mirror would be 159 devices.

## Cause

P1 is 256 um of L = 2 um and P0 12 um, in fingers of 2 um. Their ratio
(128:6, that is 64:3) and their totals allow fingers of 1, 2 or 4 um only.

## Fix

Fingers of 4 um: P0 3, P1 64, the ratio and both totals unchanged. A plain
ngspice run (no `ng_nomodcheck`) of one 4 by 2 um pfet_01v8 finger at tt,
ss and ff and at -40, 27 and 85 C picks the kit's bin `pshort_model.20` and
prints no warning. The extracted mirror is 92 devices: 12 N0 and N1
fingers, 67 P0 and P1 fingers, PEN's 2, NR's 2, NPD, the inverter's 2, and
6 dummies (both ends of both rows, and one each side of NR in its
diffusion).

The trim bench at tt (`signoff sim signoff/toplark.toml trim --corner tt
--samples 0`), run back to back on this machine at a load average of 2 to 3,
from the calibration loop's log:

| mirror | MOS in the circuit | equations | time points | loop deck |
|---|---|---|---|---|
| schematic (commit 596c0d9) | 287 | 2083 | 14,325 | 79.7 s |
| drawn, 4 um fingers | 370 | 2498 | 14,174 | 89.5 s |
| drawn, 2 um fingers (a copy, not kept) | 437 | 2833 | 14,137 | 112.7 s |

The drawn rows of this table are commit a8f41e7's layout; commit 511935d
(one diffusion a finger) extracts the same 370 devices and 2498 equations,
and its loop deck took 81.3 s in a later run at a load average of 3 to 4.
The 4 um fingers take 23 s off the loop deck against 2 um ones; the drawn
mirror still adds about 10 s (12%) to it against the schematic one.

## What moves

The bins differ: extracted, each finger is binned on its own width (4 um:
`pshort_model.20`, 2 um: `pshort_model.28`), where the schematic's nf device
is binned on its total width (`pshort_model.4`). P0 (a diode) and P1 sit at
different drain voltages, so the bin's output conductance moves the ratio:
M1's current at tt in the trim bench is 5350.5 uA with 4 um fingers and
5369.5 uA with 2 um fingers or the schematic mirror (-0.35%); gain, S11 and
NF there move by under 0.01 dB. The block's own bench
(`benches/biasmirror.sp`) gives 5087.6 to 5497.0 uA over the five corners,
against 5131.1 to 5515.4 uA with the schematic mirror of commit 596c0d9.

## Matching

Every finger extracted alone draws its own threshold offset, at the sigma of
its own area, so the ratios spread as the schematic's nf devices do. The
block's bench over 300 mismatch samples at tt (`signoff sim
signoff/biasmirror.toml biasmirror --corner tt --samples 300 -j 2`): M1's
current spreads 3.70% (sigma over mean) with the drawn mirror and 3.68% with
the schematic mirror of commit 596c0d9 (its circuit through a scratch
configuration); the mirror's own supply 1.43% both. The trim bench's 20
samples (`--samples 20`) gave an idd_spread of 3.88% on commit a8f41e7 and
4.41% on commit 511935d: the two layouts extract the same devices in another
order, so each sample's offsets fall on other fingers, and 20 samples
estimate sigma to about 16%. The row stays where the replica puts it
(doc/notes/rf-mirror-matching.md).
