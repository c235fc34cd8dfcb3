# Crossings table: a run's printed line is cut after 30 figures

The crossing configuration has no rows, so `signoff sim` leaves its
spec/values.csv with the header alone, and the figures are in what it prints,
one line a run. A first table read those lines only. The comparator's line
ends "delay_ns=24.236 and 12 more", and the timer's "n_mim=410.45 and 11
more": signoff prints 30 figures of a run, and the ones past them
(comparator.icmp_ua and trip_margin_mv, the timer's leakage and hold
figures) are not in the printed output at all.

Fix: `make crossings` keeps the printed lines as build/crossings/figures.log,
and `scripts/crossings_table.py` reads a cut line's other figures from that
run's own log (spec/BENCH/CORNER/run.log, post.log or command.log), after
checking that every figure the line did print agrees with the log.
Checked with `make crossings CROSSING_BENCHES="step comparator"
CROSSING_CORNERS=tt,ss_cold_low,fs_hot_171_caplow CROSSING_JOBS=2`: the
comparator rows at the three crossings, cmp_current 9.6 to 10.8 uA and
cmp_trip_margin 169 to 605 mV, came from the logs past the cut.
