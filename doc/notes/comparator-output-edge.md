# Slow output edge at ff_hot

With the mirror load and the inverter's pfet at L 0.5 um the OTA gain fell to
about 14 at ff_hot. On the 0.1 V/us ramp Y then moved at only 1.4 mV/ns
through the inverter's trip, and OUT took 27 ns to rise from 10% to 90% in the
comparator bench. In the timer bench this showed as a 3.5 ns difference
between the MIM delays at 0.9 V and 1.3 V at ff_hot, although the comparator
alone gave 0.2 ns. The bench's sequencer reads CMP at 0.85 V and switches REFH
at once, which pulled OUT down again just as it reached VDD/2, at the 0.9 V
crossing only.

Fix: the load and the inverter's pfet are L 0.75 um. OUT now rises in 6 to
13 ns at the five corners and the crossings, the delay difference in the timer
bench is 0.65 ns or less everywhere, and in the comparator bench 0.4 to
1.0 ns. At L 1 um the output time constant grew enough to give 1.8 ns at
ss_cold.
