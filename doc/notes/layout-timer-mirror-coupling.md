# Timer layout: TMIM and TMOS coupled unequally to their gates

The TMIM and TMOS paths are placed as mirror images about the dump gate, but
the first extraction of `layout/timer.tcl`, before commit 39400a0, gave the
two references unequal couplings to the switches' gates, read from
`build/extracted/timer.spice`:

| pair | TMIM | TMOS (mirror net) |
|---|---|---|
| RAMP select nfet gate (SELSB / SELS) | 2.40 fF | 2.08 fF |
| RAMP select pfet gate (SELS / SELSB) | 0.80 fF | 0.65 fF |
| steering nfet gate (STMI / STSI) | 0.85 fF | 1.03 fF |
| total | 11.96 fF | 11.13 fF |

Cause: the devices mirror, but the routing did not. Each net's m3 track ran
only as far as its own lanes, and each gate's m2 lane only as far as its own
track; the logic sits left of the ring, so STSI's track crossed TMIM's lanes
on its way to the TMOS half while STMI's never reached TMOS's, and a mirror
pair's gate lanes (SELS and SELSB, four tracks apart) ran unequal lengths
beside the TMIM and TMOS strips' lanes.

Fix, in two steps:
1. Every track that reaches into the ring spans all of it, so that TMIM's
   lanes and TMOS's cross the same tracks, and in the ring a lane of a mirror
   pair (STMI/STSI, STMB/STSB, SELS/SELSB) reaches the farther of the pair's
   two tracks, which now lie side by side.
2. Drawing every ring lane through the whole channel (commit 39400a0)
   matched the two to 0.004 fF but doubled TMIM's coupling to STMI (1.95 fF). Instead the
   nfets' gate tracks lie by the nfet row and the pfets' by the pfet row, so
   the gate lanes are short.

After both: TMIM 11.73 fF, TMOS 11.70 fF of wiring; every mirror pair within
0.03 fF (STMI 0.520 against STSI 0.525 fF, SELSB 2.084 against SELS
2.093 fF). The nwell taps are centred on the ring's axis and the ring's sides
stand 1.6 um from the outer lanes on both sides.

With the ring's pfets lowered to just above its own tracks and the logic
reordered (commit 58863bf) the wiring is TMIM 9.23 fF and TMOS 9.20 fF, the
mirror pairs within 0.02 fF of each other; the largest difference left is
REFHB (0.50 against 0.54 fF), whose lanes stand beside the ring on the VREF
selects' side only.
