# Referred step falls 9% from code 0 to code 31

Within every corner the gain-peak step, referred to the 4.0 GHz tank, falls
smoothly with the code: 0.813% at code 0 to 0.744% at code 30 at tt (`signoff
sim signoff/core.toml step --corner tt`, commit 7d339ed), 0.991 to 0.897% at
sf_hot_189_caphigh and 0.662 to 0.604% at fs_hot_171_caplow (crossings' step
bench, same commit). So the least and the greatest of the 31 steps sit at the
ends of the code range, far from the trimmed codes (about 6 at the cap-high
corners, 22 at the cap-low ones), and a bank whose steps were all scaled up to
centre the trimmed-code step would push the greatest step past 1.0% at the
cap-high corners.

## Cause

A copy of the tt deck of that step run, with a 1 A probe into OUT and the EMF
off at every code beside the usual EMF run, split the fall into its parts:

| what | code 0 | code 30 | fall |
|---|---|---|---|
| capacitance step at OUT at a fixed 4.0 GHz (coil's branch taken out) | 12.39 fF | 12.34 fF | 0.4% |
| referred step of the peak of the impedance at OUT (1 A into OUT) | 0.774% | 0.758% | 2.1% |
| referred step of the gain peak (EMF to the mixer gate) | 0.813% | 0.744% | 8.5% |
| gain peak less impedance peak (the pull) | -74 MHz | -42 MHz | |
| conductance at OUT at 4.0 GHz | 2046 uS | 3112 uS | |

The bank's own step does not fall: an off slice's pull-up (it loads OUT with
62 to 97 kohm, `rf-bank-pullup-loss.md`) is too weak against the unit and D in
series (about 2 kohm at 4 GHz) to move the slice's capacitance with frequency
by more than a few hundredths of a femtofarad. What falls is the drive: the
current that M2 puts into OUT per volt of EMF, 43.1 mS at 3.5 GHz, 37.4 mS at
4.0 GHz, 31.5 mS at 4.5 GHz, the same at every code, falls ever faster with
frequency (d ln|I| / d ln f is -0.63 at 3.3 GHz, -1.28 at 4.0 GHz and -1.66 at
4.6 GHz: the input loop, Lg with M1's gate, peaks below the band). It pulls
the gain peak down from the tank's peak by about s f / (4 Q^2), where s is
that slope and Q the tank's, and the pull is largest at code 0 (highest
frequency, steepest slope), so the codes near 0 gain a larger step and those
near 31 a smaller one. A model that takes the simulated tank admittance at
each code with a flat drive gives a fall of 2.2% (0.778 to 0.762%, means of
the first and of the last four steps) instead of 8.5%.

## What the bank can do about it

Little. Every on slice adds about 34 uS (its switch's Ron) and so lowers the
tank's Q with the code. Pull-ups strong enough to make an off slice as lossy
as an on one (a resistor of 8 kohm from D to VDD on 30 of the 31 slices, in
the same copy of the deck) held the conductance at OUT within 10% over the
codes (2926 to 3210 uS), but the lower Q pulled harder at every code and the
gain-peak step still fell 10% (0.824 to 0.743%); it also cost 3.7 dB of
gain at code 0 and would put on OUT a capacitance that follows the pull-up's
resistance, which no count sees. A step that grows with the code would need a
slice whose on-minus-off capacitance rises 8% from 4.5 to 3.5 GHz: through its
switch's resistance that takes a slice Q near 2.5.

Fix: none in the bank. The slope belongs to the input loop (Lg, M1, the gate's
network), whose sizes the match, gain and noise rows set. With the slope left,
the window holds the trimmed-code step and all 31 steps only as centred as the
measured extremes allow (`rf-bank-step-centring.md`).
