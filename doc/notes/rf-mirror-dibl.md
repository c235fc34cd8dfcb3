# M1 current 13% under its design value

With the bias mirror's output set to exactly 1/30 of M1's current (two of
M1's 60 fingers as the replica), M1 carried 4.77 mA instead of 5.5 mA. The
replica's drain is its gate (0.80 V) while M1's drain sits at 0.70 V under the
narrow cascode, and at L = 0.15 um drain-induced barrier lowering makes that
0.1 V worth 14% of current.

Fix: the second ratio is 118 to 6 instead of 100 to 6, so M1 carries
5.46 mA at typical (5.03 mA at ss_cold, 6.06 mA at ff_hot).
