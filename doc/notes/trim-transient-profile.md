# Where a trim run's time goes

One closed-loop trim run at tt, extracted core, on the bench as it was with
the analog clock (`Vclk`, 50 MHz, 200 ps edges, through an adc_bridge into
the logic):

- `signoff sim signoff/toplark.toml trim --corner tt --samples 0 --out build/profile`
  on commit 7d339ed, on a machine otherwise nearly idle (load average about
  1): 4 minutes 12 seconds in all. Those decks printed no run statistics.
- The same decks with `rusage all` at the end of each control block, as the
  bench option `--clock analog` of `make clock-check` on commit ca5b4cd
  (`build/clock/analog/spec/trim_analog/tt`), run three at a time on a
  machine under a load average of 4 to 7. ngspice's statistics:

| deck | what | time points | Newton iterations | seconds (loaded) |
|---|---|---|---|---|
| loop.sp | calibration transient to DONE + 3 us (29.1 us) | 47,049 accepted, 2,037 rejected | 128,624 | 581 (584 elapsed) |
| sweep.sp | AC at 32 codes, 351 points each | | | 28 (32 elapsed) |
| ac.sp | op, AC 1401 points, .noise 5 points | | | 3.7 (6.6 elapsed) |

Scaled to the idle run's 4.2 minutes, the transient takes about 235 s (5.0 ms
a time point, 1.8 ms a Newton iteration), the sweep about 13 s and the AC
and .noise deck about 3 s: the transient is 93% of the run. Under load the
time of an iteration doubles or more, so time points and iterations are the
figures to compare. The other corners of the same run: ss_cold 49,848 points
(133,943 iterations), ss_hot 43,596 (117,899).

## Breakpoints

Over the 29.1 us the deck's sources put these breakpoints, each followed by
a step cut to a tenth of the last one and a doubling back to the 2 ns
maximum step:

- `Vclk`: four a period (the corners of its 200 ps edges), 5,818 in all. The
  step after the 5.0 ns corner is at most 20 ps and after 5.2 ns a tenth of
  the step before it, a few ps, so each edge costs about a dozen points: 32
  points a clock period against 10 for the 2 ns maximum step alone.
- `Vrstn`: two, at 200 and 200.2 ns.
- the logic's dac_bridges: two a change of an output (100 ps edges), a few
  dozen changes a run.

The adc_bridges (CMP, RSTN, CAL) and d_cosim put none: their events fall
between time points. Only the logic's adc_bridge reads `CLK`; no analog block
does. The event-domain clock that replaces `Vclk` is in
`doc/notes/trim-event-clock.md`.
