# RF source noise read 317 K instead of 290 K

A 50 ohm source resistor given `temp=16.85` made the noise of a resistor at
317 K in a run at 27 C: ngspice 45 added the instance temperature to the
circuit's. `dtemp` works as an offset, but a plain deck does not know the
corner's temperature, and `temper` in an instance parameter gave zero noise.

Fix: the source resistor is noiseless (`noisy=0`), and the open-circuit noise
of a separate 50 ohm resistor, scaled by sqrt(290 K / T) in a B-source that
reads `temper`, is added in series (`bench_rfsource` in `benches/parts.spice`).
`tests/cases/rlc_tank.sp` checks it: a 50 ohm source into 50 ohm reads 3.01 dB
at every temperature.
