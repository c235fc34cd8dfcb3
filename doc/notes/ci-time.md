# CI time

The specification aims CI at 30 minutes. Every figure below is the wall time
of `.ci/run` on a clean clone on 8 cores, with the commit it ran on.

| commit  | CI time    | what set it |
|---------|------------|-------------|
| c6180db | 11 min 9 s | schematic core; one trim run about 2.6 minutes alone, 3.5 with eight in parallel |
| 89bd904 | 12 min 30 s | as above |
| 945f65f | 46 min 6 s | core extracted: one trim run about 10 minutes of one core, every finger of the extracted core a device of its own |
| c8a4c6f | 43 min 10 s | as above, empty HOME |
| 6be2725 | 41 min 57 s | the trim transient stops 3 us after DONE (6.5 minutes a run); model, logic and flow benches added: about 6 minutes of layout, extraction, block runs, tests and the core's sign-off, 36 minutes of the whole circuit's sign-off (34 for the rows, 2 for the three faults) |
| c1d6f85 | 42 min 13 s | the same figures; signoff starts the flow after the trim runs wherever it is listed |
| 8514a3d | 45 min 0 s | the flow on four threads (6 min 19 s alone by `make flow`, 8.5 minutes beside the last model and iip3 runs) |
| a8ec14c | 33 min 44 s | the same figures as 6be2725; the time varies between 34 and 45 minutes on the same figures |
| 377e1a2 | 38 min 30 s | the logic's clock in the event domain (0.43 times the transient's time points) with a 2 ns maximum step: a trim run about 5.8 minutes beside seven others; the flow, which signoff starts only after every trim run has started, ran from 17 to 28 minutes of the whole circuit's sign-off (27.9 minutes for the rows, 3 for the faults), after 6 minutes of preparation and the core's sign-off |
| 8c3e131 | 25 min 31 s | a 4 ns maximum step on the event clock (about 3.7 minutes a trim run beside seven others), the block runs one process a passive corner, the tests beside them, pytest on four workers, both sign-off runs side by side: 20.3 minutes for the whole circuit's rows, 2.9 for its faults |
| ae70ef3 | 24 min 17 s | the same benches and circuits as 8c3e131 (comments, documents and the datasheet's scripts changed), the same verdicts |
| b0c424f | 13 min 34 s | the four analog blocks extracted, three more drawn-block configurations (each a few minutes beside the whole circuit's), the logic on its clock gate; the rows' phase 654 s (a trim run's loop 148 s beside seven others); the run failed on the steering fault, whose patch did not yet draw the slip in the timer's layout |
| 440fdde | 14 min 23 s | the steering fault drawn in the timer's layout too; with shared/ beside the clone (the lock compared), empty HOME; the rows' phase 679 s; the figures equal to b0c424f's |
| c74f054 | 16 min 23 s | documents, notes and the datasheet only since 440fdde; the same figures; the rows' phase 818 s |
| ba5fd8f | 15 min 50 s | the model sweep's record and the datasheet's section 7 since c74f054; the same figures; the rows' phase 774 s |
| 9636840 | 10 min 1 s | the mirror's bench takes the amplifier and coils from their schematics (mirror_m1_current within 0.1% of before); the other figures the same; the rows' phase 480 s |

The 25 trim runs (five corners and 20 samples) dominate: 93% of each is the
calibration transient (`trim-transient-profile.md`, `trim-event-clock.md`).
signoff queues the benches in the order of the rows that name them, the
locked rows first, and every trim run before the flow, so the flow (about
10 minutes beside the other benches) starts only when the last trim run does
and closes the whole circuit's sign-off.

One trim run alone at tt (`signoff sim signoff/toplark.toml trim --corner tt
--samples 0`, load average under 1 at its start) took 108.5 and 108.8 s in
two runs on commit 808b06e, the loop deck 82.8 and 78.6 s, against the
budget of 2.5 minutes. The 2 min 54 s of commit febe6e2 came from the same
command started at a load average of 2.3 (`trim-event-clock.md`); the two
timings are not from one machine state, so the change between them is not
put down to the circuit.
