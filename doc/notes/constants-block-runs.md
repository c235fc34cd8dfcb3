# Typical block runs: ramp from the wrong start, stale logic image

The first ramp runs of `scripts/block_runs.py` found no 0.9 V crossing. IREF
was steered onto the reference from t = 0 with the reset off, so the
operating point already had the cap charged through the source's 200 Mohm.
Fix: each ramp run holds the cap in reset for 1 us and then steers IREF onto
it, as the logic does.

The first full sign-off run after the constants were regenerated still ran
the logic image built from the plan's estimates, because only the package
had been rewritten: cal_code read 3 LSB at ss_hot. Fix: `make test` and
`make trim` depend on `make logic`, whose image depends on the package, and
signoff's rebuilt check holds the committed package equal to the one that
`make constants` builds.
