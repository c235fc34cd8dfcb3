# Plain inverter tripped far below the OTA balance

With the gain stage removed, the OTA output Y drove a plain inverter: a
low-threshold pfet matched to the mirror load and an nfet (W 0.42 um,
L 3 um) sized to trip near the balance level at ss_cold. The balance level
VDD - Vsg(load) moves from 0.99 V at ss_cold to 1.50 V at ff_hot, where the
nfet is far stronger. At ff_hot the inverter tripped at 1.31 V, 0.2 V below
the balance, which the OTA turned into a 6.5 mV offset, and the comparator
bench gave 80 ns of delay against the 40 ns budget. With a load of L 1 um the
offset fell to 2 mV but the delay was still 52 ns, because the OTA's output
time constant grows with its gain.

Fix: the inverter's nfet is in series with an nfet sink that copies half a
unit of the tail's bias, and the inverter's pfet is half the load at the same
length. The pfet carries the sink's current when Y sits at the balance level,
whatever the corner, so the inverter trips 26 to 38 mV above the balance from
ss_cold to ff_hot, mostly because its pfet has more drain voltage than the
load. The static offset is -0.5 to -1.1 mV and the delay 10 to 26 ns at the
five corners and the crossings. The nfet gated by Y still cuts the sink's
current after a crossing at 0.9 V, where Y falls below its threshold.
