# Trimmed-code step off centre in its window

The step at the best-centring code spanned 0.617% (fs_hot_171_caplow,
ss_passive_low_cold) to 0.967% (sf_hot_189_caphigh) over tt and the 22
crossings of `signoff/crossings/crossings.toml`, 2.8% inside 0.6% and 3.4%
inside 1.0%, and all 31 steps 0.604 to 0.993%. The greatest of the 31 is code
1's at the cap-high corners, 2.7% above the trimmed code's, and the least is
code 30's at the cap-low corners, 2% under it: the referred step falls about
9% over the codes (`rf-bank-step-code-slope.md`). So all 31 steps leave only
1.4% of the window's ratio (1.644 in 1.667), and scaling every step up to
centre the trimmed-code one (by 1.2%, counting the closed loop's 0.606% at
ss_hot) would put code 1's step at 1.005%.

Narrowing the cascode to 50 um (for its drain junction) raised every step by
about 0.6% (the input loop's pull moved with M1's drain load: the model fit's
input loop centre went from 3.78 to 3.73 GHz), and put the greatest of the 31
at 0.999%.

Fix: 25 fixed units instead of 24. The steps near code 0 are the largest
because the input loop pulls the peak hardest at the top of the range, and one
more fixed unit moves code 0's peak down by about 0.7%, so the greatest step
at the cap-high corners falls back to 0.993% while the step at the trimmed
code (always near 4.0 GHz) keeps its size. The unit stays at 2.65 um: a unit
of 2.64 um (the next that keeps the plates on Magic's grid) takes about 0.85%
off every step, past the 0.7% that the greatest step leaves.

## Figures

`signoff sim signoff/core.toml step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
and `signoff sim signoff/crossings/crossings.toml step` at all 23 of its
corners, before (commit 7d339ed) and after (commit 0ba0cbc), each figure as
before / after. The step is referred to the 4.0 GHz tank; "best" is the code
whose peak is nearest 4.0 GHz.

| corner | best code | step at best | least of 31 | greatest of 31 |
|---|---|---|---|---|
| tt | 13 / 12 | 0.780 / 0.783 | 0.744 / 0.745 | 0.816 / 0.817 |
| ss_cold | 6 / 5 | 0.955 / 0.962 | 0.897 / 0.899 | 0.976 / 0.977 |
| ss_hot | 22 / 21 | 0.623 / 0.629 | 0.610 / 0.612 | 0.671 / 0.671 |
| ff_cold | 23 / 22 | 0.624 / 0.618 | 0.609 / 0.610 | 0.661 / 0.661 |
| ff_hot | 6 / 5 | 0.956 / 0.964 | 0.887 / 0.888 | 0.985 / 0.985 |
| ss_cold_low | 13 / 12 | 0.777 / 0.780 | 0.743 / 0.745 | 0.811 / 0.812 |
| ff_hot_low | 13 / 12 | 0.777 / 0.780 | 0.737 / 0.738 | 0.818 / 0.818 |
| ss_passive_low_cold | 22 / 21 | 0.617 / 0.622 | 0.606 / 0.608 | 0.664 / 0.665 |
| ss_passive_low_hot | 22 / 21 | 0.623 / 0.629 | 0.610 / 0.612 | 0.671 / 0.671 |
| ff_passive_high_cold | 6 / 5 | 0.953 / 0.960 | 0.901 / 0.900 | 0.978 / 0.978 |
| ff_passive_high_hot | 6 / 5 | 0.958 / 0.965 | 0.893 / 0.893 | 0.984 / 0.983 |
| sf_cold_171_caplow | 23 / 22 | 0.629 / 0.625 | 0.614 / 0.615 | 0.669 / 0.669 |
| sf_cold_171_caphigh | 6 / 5 | 0.961 / 0.968 | 0.903 / 0.903 | 0.985 / 0.986 |
| sf_cold_189_caplow | 23 / 22 | 0.628 / 0.623 | 0.613 / 0.614 | 0.666 / 0.667 |
| sf_cold_189_caphigh | 6 / 5 | 0.960 / 0.967 | 0.904 / 0.905 | 0.984 / 0.984 |
| sf_hot_171_caplow | 23 / 22 | 0.631 / 0.627 | 0.612 / 0.614 | 0.679 / 0.679 |
| sf_hot_171_caphigh | 6 / 5 | 0.966 / 0.974 | 0.894 / 0.896 | 0.991 / 0.991 |
| sf_hot_189_caplow | 23 / 22 | 0.630 / 0.626 | 0.612 / 0.614 | 0.678 / 0.678 |
| sf_hot_189_caphigh | 6 / 5 | 0.967 / 0.975 | 0.897 / 0.898 | 0.993 / 0.993 |
| fs_cold_171_caplow | 23 / 22 | 0.621 / 0.616 | 0.605 / 0.607 | 0.659 / 0.660 |
| fs_cold_171_caphigh | 6 / 5 | 0.950 / 0.957 | 0.893 / 0.894 | 0.973 / 0.974 |
| fs_cold_189_caplow | 23 / 22 | 0.620 / 0.615 | 0.605 / 0.606 | 0.657 / 0.657 |
| fs_cold_189_caphigh | 6 / 5 | 0.949 / 0.957 | 0.895 / 0.896 | 0.973 / 0.974 |
| fs_hot_171_caplow | 22 / 21 | 0.617 / 0.623 | 0.604 / 0.606 | 0.668 / 0.668 |
| fs_hot_171_caphigh | 5 / 4 | 0.959 / 0.963 | 0.884 / 0.886 | 0.975 / 0.976 |
| fs_hot_189_caplow | 22 / 21 | 0.617 / 0.623 | 0.605 / 0.607 | 0.667 / 0.668 |
| fs_hot_189_caphigh | 5 / 4 | 0.962 / 0.966 | 0.888 / 0.890 | 0.979 / 0.980 |

Over the 28 corners the step at the best code spans 0.615%
(fs_cold_189_caplow) to 0.975% (sf_hot_189_caphigh): 2.5% inside 0.6% and 2.6%
inside 1.0%, a ratio of 1.584 centred in the window's 1.667 (the two margins
within 0.1% of each other, against 2.8% and 3.4% before). All 31 steps span
0.606% (fs_hot_171_caplow) to 0.993% (sf_hot_189_caphigh). Code 0 stays at or
above 4.176 GHz at every cap-high corner and code 31 at or under 3.801 GHz at
every cap-low one. The least margin at the best code fell from 2.8 to 2.5%:
which code is best moves by one with the fixed unit, and neighbouring steps
differ by up to 1% with the bit pattern (the carries).

The closed loop (`signoff sim signoff/toplark.toml trim --corner ss_hot` and
`--corner ff_cold`, `--samples 0`, commit 0ba0cbc), at the two corners where
the step is least: ss_hot picks code 21 (best 20, 1 LSB off, as before) with a
step of 0.613% (0.606% before), ff_cold code 21 (best 21) with 0.618%. The
other locked corners and the crossings were not run through the loop.
