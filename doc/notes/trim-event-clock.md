# The trim bench's clock in the event domain

The calibration transient spent two thirds of its time points on the bench's
analog clock (`doc/notes/trim-transient-profile.md`): a 50 MHz PULSE whose
200 ps edges put four breakpoints in each period on a node that only the
logic's adc_bridge reads. The trim bench now makes the logic's clock in the
event domain, and keeps the analog clock as its option `--clock analog` for
the comparison below only.

## What the bench does now

- `CLK` is an event-domain node. An XSPICE `d_osc` with a grounded control
  runs at 50 MHz, 50% duty, its phase set so that its first rising edge falls
  at 5.1 ns, the analog clock's first mid-level crossing; a `d_buffer` of
  10 ps, the delay of the adc_bridge it replaces, takes it to the logic's
  clock input. No analog block reads the clock: in the loop deck, `CLK`
  reaches `Xlogic` alone, and inside `calib_logic` only d_cosim reads it.
- d_cosim's output delay is 4.01 ns, 10 ps over the transient's 4 ns maximum
  step (`output_delay` of `calib_logic`; the analog clock keeps 10 ps and
  2 ns). The comparison below was run with 2 ns and 2.01 ns; the last section
  shows 4 ns against 2 ns on the event clock.
- The run still stops 3 us after DONE.

## Deviation from the specification

The specification has benches feed clocks "through a real source impedance
with real edges". The trim bench's clock has neither: it is a digital source
in the event domain. No analog block sees the clock (the comparator, the
timer and the bank take only the logic's outputs and CMP), and the logic read
the analog clock's edges as events through an adc_bridge anyway, so the
circuit sees the same thing. The comparison below shows the loop's figures
equal to the analog clock's at every locked corner.

## Failures on the way

**Time reversal with the d_osc clock.** With the d_osc clock and d_cosim's
output delay of 10 ps, the loop at tt ended with two "Error: time reversal
... in Icarus Shim VPI!" lines, which void a run (at 10.645 and 25.705 us,
each 10 ps after a clock edge about 0.1 us after a ramp crossing, where the
logic's outputs change). Cause: d_cosim runs Icarus only once
an analog step is accepted. When the logic's outputs change at a clock edge
inside that step, d_cosim cuts the step back to the edge (plus 3.3 ps) and
the solver takes it again from the last accepted point; after a cut ngspice
integrates with the first-order method, and when that shorter step fails
(truncation error or convergence), the step accepted instead ends before the
edge, where Icarus already is. With the analog clock the adc_bridge passed
each edge 10 ps after an accepted time point, so the step taken again was
13 ps long and never failed; a d_osc edge falls anywhere in a step of up to
2 ns. (The 13 time reversals of design review R4-14, with a 5 ns maximum
step, are the same failure.)
Fix: an output delay longer than the maximum step. An output then always
falls after the end of the step that holds its edge, and d_cosim never cuts a
step. None of the eight runs on the event clock since (the five below, two
more at tt and one at ff_cold) logged a time reversal or a d_cosim warning;
every run on the analog clock logs d_cosim's warning of an impossible output
delay at 20 ps.

**Half a clock of output delay moved IREF's peak.** The first fix used half a
clock period (10.01 ns), which moves every analog event of the logic by one
spacing of the two-edge count. `make clock-check` on commit ca5b4cd gave the
same code, counts and supply at all five corners, but DONE 30 ns later at
ff_cold and ff_hot (10 ns, and a clock because the MIM ramp's end was caught
on the other edge) and IREF's peak 2.07 mV higher at ff_cold: the steering
left the MIM reference 20 ns later on a 0.1 V/us ramp. The delay adds to the
logic's reaction time in the analog, so it is now just over the maximum step.

**5 ns maximum step.** With the output delay of 10.01 ns at tt, a 5 ns
maximum step took 10,651 time points instead of 19,222, but both MOS ramp
crossings came 3.2 ns earlier against the ramp's start and the logic's MOS
count read 413 instead of 412: the steering's switching transient is no
longer resolved the same way. Not taken.

**Shorter hold after DONE.** The supply settles slowly after AMP_EN rises
(1.7% low 0.5 us after DONE, 44 ppm at 1 us, 2 ppm from 1.5 us on); the 2 us
window that starts 1 us after DONE reads 2 ppm under the settled value. A
1 us shorter hold would save 500 of about 19,000 time points and move the
printed figure in its sixth digit. Not taken. The sweep's 351 points a code
were kept for the same reason: fewer points move the peaks.

## Comparison at the five locked corners

`make clock-check` on commit ed5e4c1 (the trim bench of both clocks at the
five locked corners, three runs at a time under a load average of 2 to 7,
then `scripts/clock_check.py`), ended CLOCK CHECK PASS:

| corner | clock | code | n_mim | n_mos | n_mim_logic | n_mos_logic | t_done (us) | idd_amp (mA) | iref_max (V) | loop points | loop time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | analog | 12 | 446.86 | 412.62 | 446 | 412 | 26.0853 | 5.7608 | 1.31834 | 49098 | 590 |
| tt | event | 12 | 446.86 | 412.61 | 447 | 412 | 26.0872 | 5.7608 | 1.31837 | 21306 | 226 |
| tt | event less analog | +0 | +0.00 | -0.00 | +1 | +0 | +1.9 ns | +0.0000% | +0.03 mV | 0.434 x | 0.383 x |
| ss_cold | analog | 5 | 523.49 | 414.63 | 523 | 414 | 28.0853 | 5.3105 | 1.31868 | 51772 | 623 |
| ss_cold | event | 5 | 523.49 | 414.63 | 523 | 414 | 28.0873 | 5.3105 | 1.31875 | 22016 | 247 |
| ss_cold | event less analog | +0 | +0.00 | +0.00 | +0 | +0 | +2.0 ns | +0.0002% | +0.07 mV | 0.425 x | 0.396 x |
| ss_hot | analog | 22 | 378.68 | 409.18 | 379 | 409 | 24.0453 | 5.8524 | 1.32176 | 45497 | 549 |
| ss_hot | event | 22 | 378.68 | 409.18 | 379 | 409 | 24.0473 | 5.8524 | 1.32190 | 19737 | 214 |
| ss_hot | event less analog | +0 | -0.00 | -0.00 | +0 | +0 | +2.0 ns | +0.0000% | +0.14 mV | 0.434 x | 0.389 x |
| ff_cold | analog | 22 | 378.75 | 416.40 | 379 | 416 | 23.6853 | 5.8289 | 1.31892 | 45983 | 461 |
| ff_cold | event | 22 | 378.75 | 416.40 | 379 | 416 | 23.6872 | 5.8289 | 1.31902 | 20564 | 244 |
| ff_cold | event less analog | +0 | +0.00 | +0.00 | +0 | +0 | +1.9 ns | +0.0000% | +0.10 mV | 0.447 x | 0.529 x |
| ff_hot | analog | 5 | 524.24 | 410.68 | 524 | 410 | 28.9853 | 6.0903 | 1.31615 | 53297 | 525 |
| ff_hot | event | 5 | 524.24 | 410.69 | 525 | 410 | 29.0072 | 6.0903 | 1.31620 | 22627 | 267 |
| ff_hot | event less analog | +0 | +0.00 | +0.00 | +1 | +0 | +21.9 ns (1 clock) | +0.0000% | +0.05 mV | 0.425 x | 0.509 x |

Bounds: the code equal; both ramp counts (n_mim, n_mos, from RAMP's
crossings) and both logic counts within one count; t_done later by the
difference of the output delays, 2 ns, and by one clock period (20 ns) for
each ramp whose end the logic then caught one edge later, within 0.5 ns; the
amplify-mode supply within 0.1%. The code, both ramp counts and the supply
are equal at every corner (to 0.0002%). The logic's MIM count read one more
at tt and ff_hot: moving the ramps 2 ns against the clock's edges moves the
quantisation, and at ff_hot the MIM ramp's end, caught one edge later, puts
DONE one clock later. IREF's peak (row iref_peak) moved by 0.03 to 0.14 mV.

The transient takes 0.43 times the time points (19,700 to 22,600 against
45,500 to 53,300) and 0.38 to 0.53 times the time. Alone on the machine, the
tt run on the event clock took 3 minutes 38 seconds (loop 178 s, sweep 24 s,
AC and .noise 4 s) and on the analog clock, just after and with the machine's
load rising to 5 to 7, 7 minutes 46 seconds. The first profile run of the
analog clock took 4 minutes 12 seconds on the machine idle
(`doc/notes/trim-transient-profile.md`); at that speed the event clock's run
comes to about 2 minutes.

## The maximum step on the event clock

With the output delay longer than the maximum step, the step no longer has to
stay at 2 ns for d_cosim's sake. The trim bench was run at the five locked
corners with the event clock and a maximum step of 3 ns and of 4 ns (output
delay 3.01 and 4.01 ns), each in a copy of commit f4eaf0f (`signoff sim
signoff/toplark.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples
0 -j 5`, both copies at once), and compared with the same bench at 2 ns in
CI's run on commit 377e1a2 (the same benches, circuits and logic):

| corner | step | code | n_mim | n_mos | n_mim_logic | n_mos_logic | t_done (us) | idd_amp (mA) | loop points |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2 ns | 11 | 446.864 | 412.619 | 447 | 413 | 26.0472 | 5.60884 | 21452 |
| tt | 3 ns | 11 | 446.864 | 412.614 | 447 | 413 | 26.0482 | 5.60884 | 16705 |
| tt | 4 ns | 11 | 446.864 | 412.612 | 447 | 413 | 26.0492 | 5.60884 | 14325 |
| ss_cold | 2 ns | 4 | 523.486 | 414.632 | 524 | 415 | 28.0473 | 5.21734 | 21966 |
| ss_cold | 3 ns | 4 | 523.486 | 414.626 | 524 | 415 | 28.0483 | 5.21734 | 16842 |
| ss_cold | 4 ns | 4 | 523.486 | 414.633 | 523 | 415 | 28.0493 | 5.21735 | 14325 |
| ss_hot | 2 ns | 21 | 378.684 | 409.181 | 379 | 410 | 23.9873 | 5.62974 | |
| ss_hot | 3 ns | 21 | 378.684 | 409.178 | 379 | 410 | 23.9883 | 5.62974 | |
| ss_hot | 4 ns | 21 | 378.683 | 409.184 | 379 | 410 | 23.9893 | 5.62974 | |
| ff_cold | 2 ns | 21 | 378.752 | 416.399 | 379 | 416 | 23.6472 | 5.70366 | |
| ff_cold | 3 ns | 21 | 378.752 | 416.399 | 378 | 416 | 23.6482 | 5.70366 | |
| ff_cold | 4 ns | 21 | 378.751 | 416.399 | 378 | 416 | 23.6492 | 5.70366 | |
| ff_hot | 2 ns | 4 | 524.236 | 410.687 | 524 | 411 | 28.9472 | 5.80231 | 22699 |
| ff_hot | 3 ns | 4 | 524.237 | 410.687 | 524 | 411 | 28.9482 | 5.80231 | 17454 |
| ff_hot | 4 ns | 4 | 524.236 | 410.678 | 524 | 411 | 28.9492 | 5.80231 | 14832 |

The code and the supply are the same at every corner, the ramps' crossings
(n_mim, n_mos) move by at most 0.009 count, and DONE moves by the output
delay. The logic's counts move by one at ff_cold (MIM, 378.75 unquantised)
and at ss_cold with 4 ns (MIM, 523.49): the output delay shifts the ramps
against the clock's edges, as in the comparison above. The bench takes 4 ns
on the event clock, which cuts the loop's time points by another third; the
analog clock keeps its 2 ns, so that `make clock-check` still compares
against the bench as it was.

## Comparison on the bench as it is

`make clock-check CLOCK_JOBS=8` on commit 5c054e3 (the analog clock with its
2 ns step, then the event clock with its 4 ns step, each at the five locked
corners five at a time), ended CLOCK CHECK PASS:

| corner | clock | code | n_mim | n_mos | n_mim_logic | n_mos_logic | t_done (us) | idd_amp (mA) | iref_max (V) | loop points | loop time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | analog | 11 | 446.86 | 412.62 | 447 | 413 | 26.0453 | 5.6088 | 1.31990 | 49188 | 724 |
| tt | event | 11 | 446.86 | 412.61 | 447 | 413 | 26.0492 | 5.6088 | 1.31990 | 14325 | 169 |
| tt | event less analog | +0 | +0.00 | -0.00 | +0 | +0 | +3.9 ns | +0.0000% | +0.00 mV | 0.291 x | 0.234 x |
| ss_cold | analog | 4 | 523.49 | 414.63 | 524 | 415 | 28.0453 | 5.2173 | 1.31995 | 51676 | 741 |
| ss_cold | event | 4 | 523.49 | 414.63 | 523 | 415 | 28.0493 | 5.2173 | 1.32029 | 14325 | 173 |
| ss_cold | event less analog | +0 | +0.00 | +0.00 | -1 | +0 | +4.0 ns | +0.0002% | +0.34 mV | 0.277 x | 0.233 x |
| ss_hot | analog | 21 | 378.68 | 409.18 | 378 | 409 | 23.9653 | 5.6297 | 1.32244 | 45595 | 663 |
| ss_hot | event | 21 | 378.68 | 409.18 | 379 | 410 | 23.9893 | 5.6297 | 1.32243 | 13264 | 158 |
| ss_hot | event less analog | +0 | -0.00 | +0.00 | +1 | +1 | +24.0 ns (1 clock) | +0.0000% | -0.01 mV | 0.291 x | 0.238 x |
| ff_cold | analog | 21 | 378.75 | 416.40 | 379 | 416 | 23.6453 | 5.7037 | 1.31971 | 45982 | 677 |
| ff_cold | event | 21 | 378.75 | 416.40 | 378 | 416 | 23.6492 | 5.7037 | 1.31970 | 14104 | 169 |
| ff_cold | event less analog | +0 | +0.00 | +0.00 | -1 | +0 | +3.9 ns | +0.0000% | -0.01 mV | 0.307 x | 0.250 x |
| ff_hot | analog | 4 | 524.24 | 410.68 | 525 | 411 | 28.9453 | 5.8023 | 1.31677 | 53328 | 762 |
| ff_hot | event | 4 | 524.24 | 410.68 | 524 | 411 | 28.9492 | 5.8023 | 1.31701 | 14832 | 172 |
| ff_hot | event less analog | +0 | +0.00 | -0.01 | -1 | +0 | +3.9 ns | +0.0000% | +0.24 mV | 0.278 x | 0.225 x |

The code, both ramp counts and the supply are equal at every corner (to
0.0002%); the logic's counts move by one where the ramps' ends sit near a
clock edge, and DONE comes 4 ns later (the output delays' difference), one
clock more at ss_hot, where a ramp's end was caught one edge later.
IREF's peak moved by at most 0.34 mV. The loop takes 0.28 to 0.31 times the
analog clock's time points.

Alone on the machine (load average 2.3 at its start, falling), `signoff sim
signoff/toplark.toml trim --corner tt --samples 0` on commit febe6e2 took
2 minutes 54 seconds, of which the bench itself 2 minutes 40 seconds (loop
133 s for 14,325 time points, sweep 23 s, AC and .noise 4 s) and signoff's
set-up the rest: over the budget of 2.5 minutes a run on an idle core.
