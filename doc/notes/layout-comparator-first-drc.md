# First full-rule DRC of the comparator

LVS matched on the first extraction; DRC found errors in the script's own
wiring, none in a generated device.

- Devices generated with a gate contact on one side only (botc 0 or topc 0)
  are centred on diffusion and contact together, so their strips sit off the
  cell origin: 0.155 um for the nfets, 0.18 um for the pfets (the core's
  pull-up, layout-first-drc.md, had met the same). Placed by their origins,
  the small devices' gate pads came 0.1 um from their strips (met1.2, 89
  errors in Magic). Each such cell is now placed by its strips' centre.
- Tracks of m3 at 0.6 um pitch failed m3.2, whose spacing is 0.3 um, not
  0.14 um (105 errors). The tracks are 0.75 um apart.
- Two via1 side by side on one 0.42 um device's drain and source: each via's
  m1 is wider than the 0.23 um strip, and the two came closer than 0.14 um
  (met1.2). One of the two vias now sits on an extension of its strip, or
  high on the strip and the other low.
- The stack tops are single 32 um fingers; their middles were 17 um from the
  rails' taps, past the 15 um of Magic's LU.2. Tap columns stand between the
  units.
- M6's gate contact and M5's, both on Y, came 0.15 um apart in poly
  (poly.2): M6 is 0.15 um lower.

After these, Magic's full rules and the kit's KLayout deck report no error.
