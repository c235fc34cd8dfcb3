# Tail current moved with the input level

With the inverter tracking the balance level, the comparator bench still gave
1.1 to 2.1 ns between the delays at 0.9 V and 1.3 V (load L 0.5 um). The tail
node sits at 0.20 V at 0.9 V and at 0.53 V at 1.3 V (ss_cold), and the tail,
two nfets of W 4 um and L 2 um, carried 4.8% more current at 1.3 V. With an
ideal tail a similar circuit gave 0.32 ns. A single nfet does not fix it in
this kit: at 2.8 uA, L 2, 4 and 8 um changed their current by 5.5, 3.5 and
2.3% between those drain voltages at ss_cold.

Fix: the reference diode, the tail and the inverter's sink are stacked units,
a bottom nfet of W 8 um and L 4 um under a top nfet of W 64 um and L 1 um on
the same gate. The top device holds the bottom one's drain nearly still, and
the unit changes its current by 0.7% at ss_cold and 1.0% at ff_hot over the
same drain voltages, and is already flat at 0.20 V. A top device of W 32 um
and L 0.5 um changed by 1.9%.
