# Timer switches nearly opened at 1.0 V at ss_cold

In the timer bench at ss_cold the comparator delay at 0.9 V was 11 ns longer
than at 1.3 V, although the comparator alone matched within 0.4 ns. VREF sat
1.1 mV above VL and RAMP 0.8 mV below TMIM at the 0.9 V crossing. With
pfet_01v8 the transmission gates have a dead zone at ss_cold and 1.71 V: the
nfet runs out of gate drive and the pfet, whose threshold is about 1 V there,
has not yet turned on. A gate of nfet 1 um and pfet 2 um (L 0.5 um) measured
256 kohm at 0.9 V and 4.3 Mohm at 1.0 V, and with L 0.15 um 340 kohm at 0.9 V.
The comparator's input pair takes a few nanoamperes of gate charge as the ramp
approaches, which offset both nodes through these resistances.

Fix: the gates' pfets are pfet_01v8_lvt. A gate of nfet 1 um and low-threshold
pfet 2 um now stays under 35 kohm from 0.8 V to 1.45 V at ss_cold, and the
RAMP and VREF gates (pfet 4 um) are 17 kohm at 0.9 V. The loop delays at 0.9 V
and 1.3 V now agree within 0.7 ns at every corner.
