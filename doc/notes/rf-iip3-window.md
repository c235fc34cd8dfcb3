# Two-tone floor too close to the products

The first IIP3 bench took the DFT over a rectangular 100 ns window. A bin
with no product in it (3.98 GHz, 10 MHz from a tone) read -65 dBc, only 10 dB
under the third-order products. The gate biases settle through 20 kohm with
time constants of 10 and 64 ns, so each tone's amplitude drifts across the
window and spreads into its neighbours.

Fix: a Hann window. The tones and products sit on exact bins 2 apart, where
the window's leakage is zero, and the empty bins fell to -80 dBc and below.
Starting the window at 20 ns or at 120 ns gave the same products within
0.01 dB.
