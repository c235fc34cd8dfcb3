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

The 25 trim runs (five corners and 20 samples) dominate: 93% of each is the
calibration transient (`trim-transient-profile.md`).
