# Comparator delay moved with the input level

The first comparator (five-transistor OTA, gain stage, inverter) took 37.8 ns
at 0.9 V and 33.0 ns at 1.3 V at ss_cold, 4.8 ns apart against a 2 ns budget.
Its static offsets differed by only 0.06 mV. Before each crossing the OTA
output Y rests on the tail node, because the pair's output transistor falls
into triode, and the tail follows the input level: Y waited at 0.29 V before
the 0.9 V crossing and at 0.59 V before the 1.3 V one, so it had farther to
swing at 0.9 V.

A resistor from X to Y was tried first. It fixed Y's resting level but cut the
OTA gain to about 4, which gave a 10 mV offset, 115 ns of delay and a 10 ns
difference.

Fix: an nfet clamp from VDD (gate at VDD) holds Y at 0.71 V to 0.94 V by
corner, above the tail at 1.3 V and below the trip point, so Y starts the same
distance from its trip at both levels. The clamp is off near balance and
leaves the gain alone. The delay difference is now 0.23 ns to 0.42 ns at the
five corners (comparator bench).

The gain stage and the clamp were removed later, so that the comparator is a
five-transistor OTA and an inverter only. Y now falls at the crossing and
waits near VDD before it, whatever the level (comparator-inverter-trip.md).
