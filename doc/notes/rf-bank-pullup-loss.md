# Bank pull-up loaded OUT through every off slice

Each bank slice first had a minimum pfet (0.42/0.15 um) alone from VDD to its
switch drain D, on while the bit is low. Its on-resistance, about 7.5 kohm, is
close to the 2.5 kohm reactance of the capacitance at D at 4 GHz (the unit
and the drain in series), which is where a resistor to AC ground dissipates
most. One off slice loaded OUT with 13 kohm and added 2.9 fF (slice bench,
tt), so at code 0 the 31 off slices put 0.43 kohm across a tank of about
0.3 kohm. A longer pfet does not help: its own channel capacitance sits
along the resistance (2 to 5 fF at L = 1 to 4 um).

Fix: a 10 kohm res_high_po in series with the minimum pfet lifted an off
slice's load to about 25 kohm, but the resistor and its contact heads did not
fit beside each unit in the drawn bank. The pull-up is now a single long
pfet, 0.42 um by 1 um, which loads OUT with 62 to 97 kohm per off slice
(slice bench, tt, ss and ff) and keeps the slice's off capacitance within
0.1 fF of the resistor's; an on slice still draws no current, because the
pfet is off.
