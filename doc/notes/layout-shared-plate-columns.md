# Reference and DC-block columns cut from their top plates

The first LVS of the core found 229 of the 697 reference units and 66 of the
209 Cdc units each on a top-plate net of its own. Their m4 column strips began
at the first row above y = 0: the script marked "no live row yet" with -1, and
every row below the origin has a negative centre, so each of them started the
strip again.

Fix: the start of a strip is empty until the first live row. LVS then matched
every unit.

With 18 rows instead of 19, the DC block's G strap, drawn at the top edge of
the middle row, landed 0.6 um above M1's gate ring and G split in two (LVS).
The middle row is now (rows - 1) / 2, which keeps the strap on the ring for
an even count too.
