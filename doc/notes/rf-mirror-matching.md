# Supply spread over the mismatch samples: the mirror's replica sets the floor

Over the 20 fixed-seed mismatch samples at tt the amplify-mode supply
(trim.idd_amp_ma, 5.76 mA) spread 5.35 to 6.57 mA, sigma 5.7% of the mean.
M1's current is the 1 uA reference times three ratios: N1/N0 (1:11),
P1/P0 (6:128) and M1/NR (60:2 fingers, 25.5 with M1's lower drain).

## Which device

An operating-point deck of `biasmirror` with the schematic `lna` and `bank`
(the rf bench's circuit, probing each device's drain current) was run with
`signoff sim CONFIG mm --corner tt --samples 300 -j 2` on a scratch
configuration of kind models (the deck and configuration are not in the
repository). The kit draws one threshold offset per instance,
3.356 mV um / sqrt(W L) for nfet_01v8 and 5.856 for pfet_01v8, times a
geometry factor (1.42 at L = 0.15 um). Sigma over mean, 300 samples:

| sizes | N1/N0 | P1/P0 | M1/NR | supply |
|---|---|---|---|---|
| as built (N0 2/1, P0 12/1.5, NR 2 fingers) | 5.24% | 1.39% | 3.48% | 5.07% |
| N0 1/8, N1 11 x 1/8 | 1.04% | 1.34% | 3.43% | 3.40% |
| and P0, P1 at L = 2 um | 1.04% | 1.06% | 3.29% | 3.26% |
| and NR of 4 fingers, P1 of 256 (415 uA) | 1.04% | 0.93% | 2.51% | 2.39% |

On the same deck the fixed 20 samples give 5.18% as built and 3.27% with the
long ratios.

## Cause

N0 was 2 by 1 um at 1 uA, in weak inversion (gm/Id near 17/V), so its
2.8 mV of offset was 4.9% of current. At a fixed current a saturated pair's
spread falls as 1/L: N0 and N1 at L = 8 um (strong inversion, N0's gate
0.82 V) spread 1%, P0 and P1 at L = 2 um 1.1%.

What remains is the replica: 2 fingers of M1's 5 by 0.15 um are 1.5 um2,
4 mV of offset, and at M1's gm/Id (about 8/V) that is 3.3% of M1's current.
The replica runs at M1's current density, 115 uA a finger, so each finger
that would average its offset costs that much supply; the supply's sigma
reaches 2.5% only with 4 fingers (about 460 uA for M1's mean current) and
the mirror would then pass the 0.3 mA that an idle mode keeps it live in.

## Fix and what is left

N0 and N1 at 1 by 8 um a finger, P0 and P1 at L = 2 um (commit 780da2e):
the supply's sigma over mean falls from 5.1% to 3.3% (300 samples), with
the mirror's own current unchanged (11 and 229 uA at tt) and M1's mean
current within 0.2% at tt (5510 against 5521 uA), +0.1% at ss_cold (5231
against 5227) and -0.9% at ff_hot (5686 against 5740): the kit scales a
corner's threshold shift by the total width, and N0 is one narrow finger.
Those currents are the rf bench's, `signoff sim signoff/toplark.toml rf
--corner tt,ss_cold,ff_hot -j 2` on 780da2e and on its parent; gain, S11
and NF there moved by under 0.02 dB. `signoff sim signoff/toplark.toml
timer --corner tt,ss_cold,ff_hot -j 2` on 780da2e met every timer row
(timer_hold_dump 0.9956 uA at ss_cold, timer_hold_vb 0 mV). The closed
loop, `signoff sim signoff/toplark.toml trim --corner tt --samples 0` on
780da2e, picked code 12 (the best-centring code) with an amplify-mode supply
of 5.750 mA (5.761 before) and IREF at most 1.320 V: DUMP's larger gates
(0.8 pF) settle before the supply is taken. The idd_spread row (2.5%) stays unmet until the
replica grows, which is a choice between this row and the idle supply.
