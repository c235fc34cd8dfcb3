# Strap vias on the MIM top plates

The m5 straps of GX, OUT and TMIM first dropped one via4 onto a top plate of
each column. Magic's full rules flagged every one of the 45 (96 errors, "can't
overlap those layers" among them): the generator draws the top plate over its
own mimcc contact, and a via4 cannot stack on that contact.

Fix: each strap crosses a row gap, where the column strip is plain m4. Between
the mimcc edges of two rows there are 1.27 um at the shared-plate pitch
(3.52 um) and 3.43 um between the bank's slice rows, both more than the
1.18 um of a via4.
