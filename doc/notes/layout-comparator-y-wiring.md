# Comparator delay and the wiring on Y

The first drawn comparator (commit d264a6a) passed DRC, LVS and its own row
(delay difference 0.55 to 1.14 ns), but the comparator bench on the extracted
block gave a delay of 40.6 ns at tt and 41.4 ns at ss_hot, past the 40 ns of
cmp_delay; the schematic gave 24.2 and 24.8 ns.

Two causes, taken apart in copies of the tt deck with capacitors removed from
the extracted netlist:
- Without any wiring capacitance the extracted block gave 27.8 ns. The load
  is drawn as two 2 um fingers a device so that it can be interdigitated and
  so that M5 is one more of the same finger; the 2 um finger lies in another
  model bin than the schematic's single 4 um device. The balance level at X
  rose 17 mV, and the inverter, whose pfet now matches a load finger, trips
  14 mV above the balance instead of 30 mV. Y has 16 mV more to fall after the
  crossing: 3.3 ns at both levels (the schematic with nf = 2 gives 27.6 ns).
- The wiring on Y, 10.5 fF, gave the other 12.8 ns: Y is the OTA's high
  impedance output, and at tt each fF on it cost about 1.1 ns. Without the
  capacitors on Y the delay was 29.1 ns; without the 1.84 fF from Y to OUT
  alone, 36.4 ns (that one counts through the inverter's gain). Y ran about 38 um:
  a band across the pair, an m3 riser, a band along the whole load row, and a
  13.6 um m3 track beside the OUT track to M6 at the far end of the block.

Fix (commit 7592c11): the pair and the load are drawn about one centre line,
mirror-symmetric with their drains inwards. B's two drains meet on m1
between the fingers, and so do M4's; A's two drains are one 4.7 um band. One
m2 riser takes Y from that band onto M4b's drain, and one strap over M3b
reaches M5's gate pad; M6 sits under M5, its gate pad joined to M5's and its
drain under M5's drain; Mpy's drain drops onto the same pad. X runs on m3
round the Y band onto the load's gate bar, which also takes M3's drains.
Y's wiring fell to 6.1 fF (1.6 fF to TAIL, 1.3 to VDD, 1.0 to X, 0.8 to
VSS, 0.6 to INP, 0.5 to OUT), and the delay on the extracted block is 25.9
to 35.1 ns over the five corners (35.0 ns at tt), with the delay difference
0.50 to 1.01 ns, the trip margin 226.9 mV or more and the supply current
unchanged.
