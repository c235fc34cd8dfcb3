# Cascode drain junction over the tank budget

With M2 at half of M1 (150 um for a 300 um M1), the RF bench printed a
junction share of 5.1% of the tank at OUT against 2.5%. M2's drain alone was
33 fF. With shared drains the floor of nfet_01v8 is about 0.22 fF per um of
width at 1.8 V reverse bias, and it is set by the gate-edge sidewall and the
0.29 um diffusion, so finger count does not help.

Fix: M2 is 50 um (10 fingers of 5 um), a sixth of M1. Its drain is 11 fF and
the share at code 16 is 2.2% at typical (upper bound, see `rf.sp`). M1's drain
then sits at 0.70 V at typical and 0.55 V at ss_cold, still 0.45 V above its
saturation voltage.
