# Bench mixer tail in triode

The bench mixer's gates were biased at 0.8 V. Each pair device needs nearly
all of that as Vgs at 0.5 mA (0.73 to 0.77 V of threshold at L = 0.15 um), so
the tail node sat at 33 to 126 mV against a tail Vdsat of 197 to 307 mV, and
each device carried 130 to 293 uA instead of 500 uA. The load that the LNA saw
was taken at the wrong bias.

Fix: the gates sit at 1.2 V, and the tail is 168/1 um (42 fingers) against a
16/1 um diode fed with 100 uA. The tail stays 88 to 251 mV above its Vdsat and
each pair device carries 493 to 506 uA at the five corners. The rf bench
prints both (`i_pair_ua`, `tail_margin_mv`).
