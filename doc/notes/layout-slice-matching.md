# Carry steps from the slices' surroundings

With one row a bit, 8 slices a row, the extracted steps were anything but
binary: at ss_hot the 15 to 16 step was 0.512% between neighbours of 0.64%,
and 3 to 4 and 7 to 8 came out 10% high. Bit 4 weighs 16 slices against the
other 15, so a slice of bit 4 that holds 0.1 fF less than the others moves
that step by about 10%.

Two causes, each shown by evening it out in the extracted netlist. First,
each slice's coupling to OUT (its plate under the column strip and beside
the next column's top plate) depended on its place: 1.08 fF on the top row,
where the strip ended, 1.34 fF beside the m5 strap, 0.97 to 1.11 fF in the
last column, beside a dummy. Evened, the 15 to 16 step fell in line. Second,
each drain coupled 0.15 to 0.23 fF to its neighbours' drains; such a
capacitor counts only while the two slices differ, so every bit with
neighbours of other bits lost a little at some codes.

Fix: two slice rows of 16, the lower drawn upside down, facing each other
across the strap; both rows hold the same bit in each column, so every bit
but bit 0 is split evenly between them. Fixed units, whose top plates are
OUT, close both rows' ends, and the column strips run on below the lower row.
An m3 VSS shield lies in every gap between slices, 1.34 um from each capm, so
every plate has VSS on all four sides. Each slice now holds 1.26 fF to OUT
and 2.44 fF to the rest within 0.02 fF, and the steps fall smoothly from code
0 to code 31 at every corner (0.965 to 0.873% at ff_hot with 2.63 um units).
