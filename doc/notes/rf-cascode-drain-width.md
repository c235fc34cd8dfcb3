# Cascode drain junction on OUT

The junctions on OUT move with process and temperature and with neither
reference count; M2's drain is the largest of them (13.1 fF of 22.6 fF at tt,
rf bench). Its fingers already share every drain (even finger count, both
outer diffusions source) and each drain is the least contacted diffusion
(0.29 um), as the extracted core shows (0.725 um2 a finger side), so only the
width is left.

| M2 | junction_share at ss_hot | tt | gain_4g at ss_hot | s11_4g at ff_hot | nf_4g at ss_hot |
|---|---|---|---|---|---|
| 60 um (12 x 5 um) | 4.29% | 3.20% | 20.9 dB | -17.6 dB | 2.51 dB |
| 50 um (10 x 5 um) | 3.90% | 2.91% | 20.2 dB | -16.1 dB | 2.59 dB |
| 40 um (8 x 5 um)  | 3.50% | 2.62% | 19.0 dB | -14.5 dB | 2.75 dB |

(`signoff sim signoff/toplark.toml rf --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`,
code 16, schematic blocks, on commit 7d339ed with M2 changed; the 50 um row
again on commit 0ba0cbc with 25 fixed units: 3.82% at ss_hot, 2.85% at tt.)
A narrower cascode also lowers M1's drain (0.50 to 0.46 V at ss_cold for
50 um) and M1's current (5521 to 5380 uA at tt) and moves the input match.

Fix, in part: M2 at 50 um. In the closed loop (trim bench, commit 0ba0cbc)
untracked_lsb reads 0.51 LSB at ss_hot and 0.59 at ff_cold, against 0.54 and
0.64 before; junction_share 3.82% at ss_hot. Neither reaches its budget (2.5%,
0.30 LSB): at ss_hot the off slices' switch drains alone give about 10 fF
(1.7% of the tank), M2 would have to fall under about 20 um for the rest, and
the switches keep their width (their Ron). The off slices' parts without Ron
leave nothing to win in these rows: the pull-up is the least pfet (0.42 um,
its drain 0.12 um2), and the D wiring (2.4 fF a slice, extracted) does not
move with the corner.
