# Comparator output pulsed high at enable

In the timer bench OUT rose for a few nanoseconds when CMPEN went high, 10 us
before the ramp reached 0.9 V. The logic could take that pulse for the first
crossing. With EN low, Y was parked at VDD and Z pulled high. At enable the
tail and the gain stage's sink start up together from the same bias node, and
the sink pulled Z down before the tail had brought Y below the trip point.

Parking X and Y low instead was tried. It opened a path from the parked nodes
through the input pair and drew 35 uA to 100 uA with EN low, and Y still
overshot at enable as the loads came up.

Fix: Z keeps its pull-up for about 0.2 us after EN rises. The pull-up's gate
comes from a slow inverter (two long pfets in series, a 0.19 pF gate load), so
Z is let go only after the OTA has settled. The comparator bench now disables
and enables the comparator with INP below INN and prints the highest OUT in
the following microsecond (`out_enable_v`): 0.14 mV or less at every corner.

The gain stage and the delayed enable were removed later. OUT now floats
between the release of its park device and the moment the inverter's sink
conducts, and the rising bias node couples onto OUT through the sink's wide
top device while Y holds M6 on. The comparator bench sees OUT reach 0.10 to
0.21 V about 0.1 us after enable, far below the buffer's threshold. At ff_hot
OUT is back under 10 mV 0.2 us after enable, and under 2 mV at 320 ns at every
corner, so the glitch is left as it is.
