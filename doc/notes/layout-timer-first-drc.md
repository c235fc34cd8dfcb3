# First full-rule DRC of the timer

The first build of `layout/timer.tcl` matched the schematic in LVS at once;
the kit's KLayout deck and Magic's full rules found three kinds of error in
the script's own wiring, none in a generated device.

- The kit's `via1_draw` widens m1 sideways (0.36 um across a 0.26 um via).
  On the strips of an L = 0.15 um finger, 0.44 um apart, the two vias' m1
  came 0.08 um apart (met1.2, 30 in KLayout, 240 in Magic). The strip vias
  are now drawn by the script's `svia`, with m1 and m2 both long in y:
  0.18 um apart.
- Each finger keeps both gate contacts; the one by the channel is unused,
  and at L = 0.15 um its m1 (0.29 by 0.23 um, 0.067 um2) is under m1's least
  area (m1.6, met1.6). It is grown 0.06 um away from the diffusion.
- A track with one lane (VL, VH, DUMP) was 0.4 um long, under m3's least
  area (m3.6). Every track is now at least 0.8 um long.

After these, `signoff run signoff/timer.toml` reports no DRC error in
either deck.
