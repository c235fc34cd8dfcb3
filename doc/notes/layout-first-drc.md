# First full-rule DRC of the core

Besides the strap vias, Magic's full rules found errors in the script's own
wiring. None was in a generated device.

- The pull-up pfet is generated without its bottom gate contact (botc 0), and
  the generator then puts its diffusion 0.18 um below the cell origin. Placed
  by its origin, the pfet met the well tap (diff/tap.3, 124 errors) and its
  strips met the gate wiring (met1.2). It is now placed 0.18 um higher.
- The gate rings of M1 and M2 stood 0.5 um from the outer strips' centres,
  0.09 um from the m1 of those strips' vias (met1.2, 236 errors). They stand
  0.6 um off, and M1 and M2 are 1.5 um apart so the two rings stay apart.
- The well tap's mcon, drawn on a square box, widens its m1 sideways to
  0.115 um from the pull-up's drain via (met1.2, 186 errors). It is drawn as a
  vertical contact.
- Three of the MOS reference's via2 landed beyond the plate strip under the
  reference array (met3.6). The strip now spans the MOS reference too.

After these, Magic's full rules and the kit's KLayout deck report no error.

When the switch shrank from 2 x 1.8 um to 2 x 1.25 um, fixed offsets in the
slice broke again: the bit via came within 0.137 um of the source via (met1.2)
and the drain track within 0.065 um of the pull-up's VDD via (met2.2). The
well tap would have sat 0.125 um from the pull-up's diffusion, against
0.27 um. The bit via, the drain track and the well tap now take their heights
from the finger width and the pull-up's place.

The redrawn slice (pull-up of 0.42/1 um above the switch) met four more:

- The pull-up's gate poly ends 0.13 um below its diffusion and came 0.08 um
  from the switch's upper pad (poly.2, 31 errors). The pull-up's diffusion
  now sits 1.0 um above the switch's.
- Once the switch's two gates were joined by a poly bridge, its lower pad
  stood alone: 0.067 um2 of m1 (met1.6). It is widened to 0.16 um2.
- The bit via on the gate riser left 0.03 to 0.06 um notches against the
  pull-up's pad, and the pull-up's source jog one of 0.125 um against the
  VDD riser (met1.2). Both are filled.
- The lower row's OUT column strips first ran into the bottom dummies' top
  plates, which shorted OUT to VSS; they stop 0.3 um short of them.

The slice's offsets hold for switch fingers of 1.25 um and more: at 2 x 1.0 um
the bit tracks shorted.
