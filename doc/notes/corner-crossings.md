# The closed loop and the block benches at the crossings of the ranges

The five locked corners pair each MOS corner with one supply, one temperature
end and one MIM and resistor corner. The specification's ranges also allow
the crossings of `signoff/crossings/crossings.toml`, which no locked corner
covers: slow and cold, fast and hot at low supply, the passives against the
transistors, and the skewed processes sf and fs at both temperatures, both
supplies and both MIM corners (resistors high when cold and low when hot, as
in the locked corners). `make crossings` runs the closed loop (the trim
bench, extracted core) and the rf, stab, timer, comparator and step benches
at every crossing in one `signoff sim` run, outside CI.

The figures below are from `make crossings` (8 jobs) on commit cbb1e87, with
the four analog blocks drawn and extracted (the core, the timer, the
comparator and the bias mirror) and the constants refitted on them; it took
about 20 minutes on 8 cores. The run before, on commit c2ddff7 with only the
core drawn and the 2 ns step, is in this file's history.

| crossing               | process | supply | temperature | MIM and resistors |
|------------------------|---------|--------|-------------|-------------------|
| tt                     | tt      | 1.8 V  | 25 C        | typical           |
| ss_cold_low            | ss      | 1.71 V | -40 C       | typical           |
| ff_hot_low             | ff      | 1.71 V | 85 C        | typical           |
| ss_passive_low_cold    | ss      | 1.71 V | -40 C       | low               |
| ss_passive_low_hot     | ss      | 1.71 V | 85 C        | low               |
| ff_passive_high_cold   | ff      | 1.89 V | -40 C       | high              |
| ff_passive_high_hot    | ff      | 1.89 V | 85 C        | high              |
| PROC_TEMP_VDD_capMIM   | sf, fs  | 1.71 or 1.89 V | -40 C (res high) or 85 C (res low) | MIM low or high |

## Results

Every locked row that these benches print holds at every crossing. The two
project rows that miss at the locked corners too, junction_share and
untracked_lsb, miss at some crossings (both are on the pending list). The
code is within 1 LSB of the best-centring code everywhere, and the code's
margin is at least 0.37 LSB (fs_hot_171_caplow; 0.21 there in the run on
c2ddff7).

The comparator's delay, a row of the design's own at 40 ns, comes nearest
its limit of any met row: 39.45 ns at ff_passive_high_hot and 38.49 ns at
ff_hot_low, against at most 34.9 ns at the five locked corners. The drawn
comparator's wiring on Y and its load's finger bin added about 10 ns at
every corner (`layout-comparator-y-wiring.md`); what the calibration uses
is the delay's difference between the two levels, at most 1.14 ns against
2 ns, and the offset difference, at most 0.034 mV against 0.5 mV.

The closed loop's main figures at each crossing are given in the following
table. The step at the code is the fall of the gain peak from the trimmed code
to the next, in % of 4.0 GHz; the least and greatest are those of all 31
steps, referred to the 4.0 GHz tank.

| crossing | code | best | f_peak (GHz) | step at code (%) | least step | greatest step | margin (LSB) | untracked (LSB) | gain (dB) | band (MHz) | S11 (dB) | NF (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 11 | 4.005 | 0.783 | 0.745 | 0.814 | 0.89 | 0.11 | 23.5 | 876 | -12.2 | 2.24 |
| ss_cold_low | 11 | 11 | 4.005 | 0.780 | 0.745 | 0.810 | 0.91 | 0.16 | 24.3 | 859 | -13.5 | 1.77 |
| ff_hot_low | 11 | 11 | 4.008 | 0.782 | 0.738 | 0.815 | 1.00 | 0.01 | 21.7 | 878 | -10.5 | 3.01 |
| ss_passive_low_cold | 21 | 21 | 3.990 | 0.611 | 0.608 | 0.663 | 0.75 | 0.21 | 23.8 | 901 | -14.3 | 1.78 |
| ss_passive_low_hot | 21 | 20 | 3.980 | 0.613 | 0.611 | 0.668 | 0.54 | 0.49 | 21.7 | 971 | -13.4 | 2.87 |
| ff_passive_high_cold | 4 | 4 | 4.014 | 0.957 | 0.901 | 0.976 | 0.63 | 0.39 | 25.0 | 835 | -11.9 | 1.57 |
| ff_passive_high_hot | 4 | 4 | 4.009 | 0.958 | 0.894 | 0.981 | 0.76 | 0.27 | 22.9 | 830 | -10.4 | 2.77 |
| sf_cold_171_caplow | 21 | 21 | 4.010 | 0.626 | 0.615 | 0.667 | 0.44 | 0.55 | 24.9 | 811 | -13.0 | 1.69 |
| sf_cold_171_caphigh | 4 | 5 | 4.023 | 0.971 | 0.904 | 0.983 | 0.49 | 0.54 | 25.1 | 798 | -11.8 | 1.69 |
| sf_cold_189_caplow | 21 | 21 | 4.010 | 0.625 | 0.614 | 0.665 | 0.44 | 0.66 | 25.3 | 812 | -13.3 | 1.60 |
| sf_cold_189_caphigh | 4 | 5 | 4.021 | 0.969 | 0.906 | 0.983 | 0.46 | 0.54 | 25.3 | 821 | -12.1 | 1.61 |
| sf_hot_171_caplow | 21 | 21 | 3.992 | 0.621 | 0.613 | 0.677 | 0.84 | 0.02 | 22.2 | 941 | -12.1 | 2.77 |
| sf_hot_171_caphigh | 4 | 4 | 4.010 | 0.967 | 0.897 | 0.988 | 0.75 | 0.26 | 22.8 | 885 | -11.0 | 2.77 |
| sf_hot_189_caplow | 21 | 21 | 3.992 | 0.620 | 0.614 | 0.675 | 0.86 | 0.02 | 22.6 | 934 | -12.2 | 2.65 |
| sf_hot_189_caphigh | 4 | 4 | 4.008 | 0.967 | 0.899 | 0.991 | 0.79 | 0.24 | 23.0 | 897 | -11.1 | 2.65 |
| fs_cold_171_caplow | 21 | 21 | 3.993 | 0.610 | 0.606 | 0.658 | 0.93 | 0.03 | 24.4 | 821 | -13.6 | 1.75 |
| fs_cold_171_caphigh | 4 | 4 | 3.999 | 0.943 | 0.894 | 0.971 | 0.99 | 0.00 | 24.6 | 808 | -12.4 | 1.75 |
| fs_cold_189_caplow | 21 | 21 | 3.994 | 0.610 | 0.606 | 0.656 | 0.90 | 0.09 | 24.9 | 818 | -13.9 | 1.66 |
| fs_cold_189_caphigh | 4 | 4 | 3.998 | 0.942 | 0.896 | 0.971 | 0.96 | 0.02 | 24.8 | 829 | -12.6 | 1.67 |
| fs_hot_171_caplow | 21 | 20 | 3.976 | 0.605 | 0.605 | 0.665 | 0.37 | 0.65 | 21.5 | 955 | -12.8 | 2.93 |
| fs_hot_171_caphigh | 4 | 4 | 3.987 | 0.937 | 0.887 | 0.972 | 0.75 | 0.31 | 22.2 | 890 | -11.7 | 2.92 |
| fs_hot_189_caplow | 21 | 20 | 3.977 | 0.605 | 0.606 | 0.665 | 0.40 | 0.60 | 22.0 | 944 | -12.9 | 2.78 |
| fs_hot_189_caphigh | 4 | 4 | 3.987 | 0.940 | 0.890 | 0.976 | 0.66 | 0.31 | 22.5 | 901 | -11.7 | 2.78 |

The step at the trimmed code spans 0.605% (fs_hot at both supplies with the
MIM low, code 21 against a best of 20) to 0.971% (sf_cold_171_caphigh, code
4 against 5), 0.8% inside the window's lower end and 2.9% inside its upper
one; all 31 steps span 0.605 to 0.991%, 0.8% and 0.9% inside. So the
trimmed-code step is not centred. The referred step falls about 9% from code
0 to code 31 at every crossing, because the input loop pulls the gain peak
hardest at the top of the range (`rf-bank-step-code-slope.md`), and the
extremes of all 31 steps are at the ends of the code range. Those extremes
already sit at equal distance from the window's ends, so scaling every step
to centre the trimmed-code one would push code 1's step past 1.0% at the
cap-high crossings (`rf-bank-step-centring.md`). The lower end is set where
the code lies one LSB above the best, which takes about 2.3% off the step.

## Every row at every crossing

The table below is written by `scripts/crossings_table.py build/crossings`
from the same run (generated; the row limits are read from
`signoff/toplark.toml` and its locked limits).

Benches trim, rf, stab, timer, comparator, step at 23 crossings; a blank cell is a crossing that the row does not judge.

| row | figure | limit | unit | tt | ss_cold_low | ff_hot_low | ss_passive_low_cold | ss_passive_low_hot | ff_passive_high_cold | ff_passive_high_hot | sf_cold_171_caplow | sf_cold_171_caphigh | sf_cold_189_caplow | sf_cold_189_caphigh | sf_hot_171_caplow | sf_hot_171_caphigh | sf_hot_189_caplow | sf_hot_189_caphigh | fs_cold_171_caplow | fs_cold_171_caphigh | fs_cold_189_caplow | fs_cold_189_caphigh | fs_hot_171_caplow | fs_hot_171_caphigh | fs_hot_189_caplow | fs_hot_189_caphigh |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f_peak | trim.f_peak_ghz | 3.88 to 4.12 | GHz | 4.005 | 4.005 | 4.008 | 3.99 | 3.98 | 4.014 | 4.009 | 4.01 | 4.023 | 4.01 | 4.021 | 3.992 | 4.01 | 3.992 | 4.008 | 3.993 | 3.999 | 3.994 | 3.998 | 3.976 | 3.987 | 3.977 | 3.987 |
| gain_4g | trim.gain_4g_db | at least 8 | dB | 23.51 | 24.32 | 21.71 | 23.8 | 21.71 | 25.03 | 22.88 | 24.89 | 25.11 | 25.34 | 25.32 | 22.15 | 22.78 | 22.59 | 23.03 | 24.39 | 24.61 | 24.86 | 24.82 | 21.47 | 22.18 | 21.97 | 22.47 |
| bw_3db | trim.bw_3db_mhz | at least 700 | MHz | 876.2 | 858.8 | 878 | 901.4 | 971.3 | 835 | 830.2 | 811.1 | 798.2 | 811.6 | 820.9 | 941.3 | 885.2 | 934.5 | 897.2 | 821.2 | 808.3 | 817.9 | 829 | 955.1 | 890.1 | 944.2 | 900.8 |
| s11_4g | trim.s11_4g_db | at most -7 | dB | -12.21 | -13.52 | -10.52 | -14.3 | -13.38 | -11.91 | -10.4 | -12.95 | -11.82 | -13.32 | -12.1 | -12.07 | -11.01 | -12.2 | -11.09 | -13.57 | -12.35 | -13.89 | -12.59 | -12.8 | -11.66 | -12.92 | -11.73 |
| nf_4g | trim.nf_4g_db | at most 5.5 | dB | 2.237 | 1.765 | 3.005 | 1.776 | 2.872 | 1.567 | 2.77 | 1.687 | 1.694 | 1.6 | 1.611 | 2.773 | 2.768 | 2.647 | 2.648 | 1.749 | 1.755 | 1.658 | 1.668 | 2.928 | 2.919 | 2.784 | 2.781 |
| cal_code | trim.code_err_lsb | at most 1 | LSB | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| idd_amp | trim.idd_amp_ma | at most 8 | mA | 5.589 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| bank_step | trim.step_pct | 0.6 to 1 | % | 0.7827 | 0.7801 | 0.7819 | 0.6105 | 0.6128 | 0.9569 | 0.9579 | 0.6262 | 0.9713 | 0.6247 | 0.9688 | 0.6206 | 0.9671 | 0.62 | 0.9674 | 0.6105 | 0.9435 | 0.6097 | 0.9424 | 0.6054 | 0.9368 | 0.6052 | 0.9397 |
| loop_tt | trim.f_peak_ghz | 3.88 to 4.12 | GHz | 4.005 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| loop_done | trim.cal_done | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| stability | stab.mu_min | at least 1 | 1 | 1.005 | 1.005 | 1.004 | 1.006 | 1.006 | 1.004 | 1.004 | 1.004 | 1.004 | 1.004 | 1.004 | 1.005 | 1.005 | 1.005 | 1.005 | 1.004 | 1.004 | 1.004 | 1.004 | 1.005 | 1.005 | 1.005 | 1.005 |
| nf_4g_stretch (stretch) | trim.nf_4g_db | at most 4.5 | dB | 2.237 | 1.765 | 3.005 | 1.776 | 2.872 | 1.567 | 2.77 | 1.687 | 1.694 | 1.6 | 1.611 | 2.773 | 2.768 | 2.647 | 2.648 | 1.749 | 1.755 | 1.658 | 1.668 | 2.928 | 2.919 | 2.784 | 2.781 |
| m1_on | trim.id_m1_ua | at least 3000 | uA | 5350 | 4941 | 4869 | 4941 | 5338 | 5510 | 5599 | 4953 | 4953 | 5677 | 5677 | 5360 | 5360 | 5885 | 5885 | 4686 | 4686 | 5270 | 5270 | 5054 | 5054 | 5540 | 5540 |
| iref_peak | trim.iref_max_v | at most 1.6 | V | 1.334 | 1.335 | 1.333 | 1.335 | 1.335 | 1.336 | 1.335 | 1.334 | 1.334 | 1.339 | 1.338 | 1.333 | 1.333 | 1.335 | 1.335 | 1.334 | 1.334 | 1.337 | 1.338 | 1.333 | 1.333 | 1.335 | 1.335 |
| timer_tmim_reach | timer.tmim_max_v | at least 1.35 | V | 1.439 | 1.438 | 1.439 | 1.465 | 1.466 | 1.417 | 1.417 | 1.466 | 1.417 | 1.466 | 1.417 | 1.466 | 1.417 | 1.466 | 1.417 | 1.466 | 1.417 | 1.466 | 1.417 | 1.466 | 1.417 | 1.466 | 1.417 |
| timer_tmos_reach | timer.tmos_max_v | at least 1.35 | V | 1.438 | 1.436 | 1.438 | 1.435 | 1.438 | 1.436 | 1.438 | 1.436 | 1.436 | 1.436 | 1.436 | 1.438 | 1.438 | 1.438 | 1.438 | 1.437 | 1.437 | 1.437 | 1.437 | 1.438 | 1.438 | 1.438 | 1.438 |
| timer_ramp_reach | timer.ramp_max_v | at least 1.35 | V | 1.439 | 1.438 | 1.44 | 1.465 | 1.467 | 1.437 | 1.439 | 1.466 | 1.437 | 1.466 | 1.437 | 1.466 | 1.439 | 1.466 | 1.439 | 1.466 | 1.438 | 1.466 | 1.438 | 1.467 | 1.439 | 1.467 | 1.439 |
| timer_vref_reach | timer.vref_max_v | at least 1.35 | V | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 |
| timer_leak_mim | timer.leak_tmim_na | at most 1 | nA | 0.006159 | 0.006149 | 0.116 | 0.006836 | 0.0137 | 0.006098 | 0.01586 | 0.005977 | 0.006086 | 0.005988 | 0.004875 | 0.02311 | 0.02073 | 0.02055 | 0.02074 | 0.005991 | 0.006097 | 0.005137 | 0.004879 | 0.81 | 0.2171 | 0.01542 | 0.009759 |
| timer_leak_mos | timer.leak_tmos_na | at most 1 | nA | 0.00612 | 0.005125 | 0.1127 | 0.00615 | 0.01214 | 0.006177 | 0.01523 | 0.006167 | 0.006167 | 0.005147 | 0.005147 | 0.02133 | 0.02133 | 0.02032 | 0.02032 | 0.006154 | 0.006154 | 0.005129 | 0.005129 | 0.382 | 0.382 | 0.01112 | 0.01112 |
| cmp_offset_diff | comparator.offset_diff_mv | at most 0.5 | mV | 0.021 | 0.029 | 0.018 | 0.034 | 0.03 | 0.018 | 0.016 | 0.024 | 0.024 | 0.021 | 0.021 | 0.02 | 0.02 | 0.019 | 0.019 | 0.016 | 0.016 | 0.021 | 0.021 | 0.034 | 0.034 | 0.032 | 0.032 |
| cmp_delay_diff | comparator.delay_diff_ns | at most 2 | ns | 0.634 | 1.058 | 0.459 | 1.14 | 0.803 | 0.56 | 0.48 | 0.657 | 0.656 | 0.614 | 0.626 | 0.596 | 0.591 | 0.593 | 0.593 | 0.732 | 0.733 | 0.741 | 0.74 | 0.68 | 0.679 | 0.73 | 0.75 |
| cmp_current | comparator.icmp_ua | at most 20 | uA | 10.53 | 9.603 | 10.46 | 11.14 | 11.34 | 9.747 | 10.73 | 8.99 | 8.99 | 10.44 | 10.44 | 12.71 | 12.71 | 14.63 | 14.63 | 8.174 | 8.174 | 9.574 | 9.574 | 10.83 | 10.83 | 12.56 | 12.56 |
| cmp_trip_margin | comparator.trip_margin_mv | at least 100 | mV | 404.8 | 597.2 | 212.3 | 600.6 | 385.6 | 436.8 | 211.8 | 643.2 | 643.2 | 650.1 | 650.1 | 437.6 | 437.6 | 444 | 444 | 373.4 | 373.4 | 379.5 | 379.5 | 164.5 | 164.5 | 171.5 | 171.5 |
| cmp_delay | comparator.delay_ns | at most 40 | ns | 34.83 | 23 | 38.49 | 19.75 | 34.91 | 32.26 | 39.45 | 30.39 | 30.39 | 30.42 | 30.42 | 36.09 | 36.09 | 34.71 | 34.72 | 33.44 | 33.44 | 32.73 | 32.73 | 34.1 | 34.1 | 33.33 | 33.33 |
| timer_hold_tmim | timer.hold_tmim_mv | at most 10 | mV | 0.001355 | 0.001019 | 0.001378 | 0.001219 | 0.001687 | 0.0009715 | 0.001244 | 0.001078 | 0.0007596 | 0.001314 | 0.000924 | 0.001682 | 0.001213 | 0.001856 | 0.001332 | 0.001519 | 0.001068 | 0.001696 | 0.001192 | 0.00187 | 0.001325 | 0.001994 | 0.001411 |
| timer_hold_tmos | timer.hold_tmos_mv | at most 10 | mV | 0.00426 | 0.003251 | 0.003969 | 0.003268 | 0.004283 | 0.003921 | 0.00423 | 0.002972 | 0.002971 | 0.003571 | 0.003571 | 0.003956 | 0.003956 | 0.00446 | 0.00446 | 0.003915 | 0.003916 | 0.004553 | 0.004553 | 0.004663 | 0.004663 | 0.005157 | 0.005157 |
| timer_hold_dump | timer.idump_ua | at least 0.95 | uA | 0.9959 | 0.9956 | 0.996 | 0.9956 | 0.9957 | 0.996 | 0.9961 | 0.996 | 0.996 | 0.996 | 0.996 | 0.9961 | 0.9961 | 0.9961 | 0.9961 | 0.9956 | 0.9956 | 0.9957 | 0.9957 | 0.9957 | 0.9957 | 0.9958 | 0.9958 |
| timer_hold_vb | timer.vb_shift_mv | at most 1 | mV | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| junction_share | rf.cj_share_pct | at most 2.5 | % | **2.846 MISS** | **3.236 MISS** | 2.498 | **3.719 MISS** | **3.815 MISS** | 2.052 | 2.11 | **2.707 MISS** | 2.055 | **2.621 MISS** | 1.99 | **2.78 MISS** | 2.121 | **2.69 MISS** | 2.052 | **3.8 MISS** | **2.885 MISS** | **3.67 MISS** | **2.784 MISS** | **3.891 MISS** | **2.969 MISS** | **3.754 MISS** | **2.861 MISS** |
| untracked_lsb | trim.untracked_lsb | at most 0.3 | LSB | 0.1063 | 0.1562 | 0.005857 | 0.2121 | **0.4889 MISS** | **0.3898 MISS** | 0.2735 | **0.5512 MISS** | **0.5371 MISS** | **0.6592 MISS** | **0.5368 MISS** | 0.0216 | 0.2616 | 0.01563 | 0.2388 | 0.03406 | 0.003573 | 0.08626 | 0.01504 | **0.6489 MISS** | **0.3056 MISS** | **0.601 MISS** | **0.3131 MISS** |
| step_min | trim.step_min_pct | at least 0.6 | % | 0.7451 | 0.745 | 0.7381 | 0.6076 | 0.6109 | 0.9013 | 0.8935 | 0.6149 | 0.9045 | 0.6143 | 0.9056 | 0.6134 | 0.8968 | 0.6135 | 0.899 | 0.6064 | 0.8944 | 0.606 | 0.8959 | 0.6052 | 0.8865 | 0.6057 | 0.8895 |
| step_max | trim.step_max_pct | at most 1 | % | 0.8145 | 0.81 | 0.8151 | 0.6627 | 0.6684 | 0.976 | 0.9806 | 0.6675 | 0.9832 | 0.665 | 0.9828 | 0.6766 | 0.9883 | 0.6755 | 0.9905 | 0.6578 | 0.9712 | 0.6558 | 0.9714 | 0.6652 | 0.9725 | 0.6652 | 0.9763 |
| code0_range (MIM high) | trim.f_code0_ghz | at least 4.12 | GHz |  |  |  |  |  | 4.181 | 4.177 |  | 4.192 |  | 4.19 |  | 4.178 |  | 4.177 |  | 4.164 |  | 4.162 |  | 4.15 |  | 4.15 |
| code31_range (MIM low) | trim.f_code31_ghz | at most 3.88 | GHz |  |  |  | 3.766 | 3.756 |  |  | 3.78 |  | 3.78 |  | 3.765 |  | 3.766 |  | 3.769 |  | 3.77 |  | 3.755 |  | 3.755 |  |
| mixer_pair_current | rf.i_pair_ua | 450 to 550 | uA | 499.9 | 493.2 | 505 | 493.2 | 494.4 | 503.1 | 505.7 | 499.5 | 499.5 | 500 | 500 | 502.5 | 502.5 | 503.1 | 503.1 | 496 | 496 | 496.7 | 496.7 | 496.6 | 496.6 | 497.5 | 497.5 |
| mixer_tail_margin | rf.tail_margin_mv | at least 50 | mV | 157.2 | 129.1 | 189.3 | 129.1 | 88.05 | 250.6 | 197.5 | 209.8 | 209.8 | 216.4 | 216.4 | 164.8 | 164.8 | 171.2 | 171.2 | 147.5 | 147.5 | 153.7 | 153.7 | 99.8 | 99.8 | 106 | 106 |
| stab_band_c00 | stab.mu_band_c00 | at least 1 | 1 | 1.056 | 1.05 | 1.082 | 1.048 | 1.058 | 1.052 | 1.077 | 1.045 | 1.054 | 1.042 | 1.049 | 1.059 | 1.071 | 1.056 | 1.065 | 1.048 | 1.055 | 1.044 | 1.052 | 1.065 | 1.076 | 1.059 | 1.069 |
| stab_band_c16 | stab.mu_band_c16 | at least 1 | 1 | 1.06 | 1.053 | 1.092 | 1.05 | 1.063 | 1.054 | 1.081 | 1.047 | 1.057 | 1.042 | 1.051 | 1.063 | 1.074 | 1.06 | 1.069 | 1.05 | 1.061 | 1.045 | 1.054 | 1.066 | 1.084 | 1.063 | 1.074 |
| stab_band_c31 | stab.mu_band_c31 | at least 1 | 1 | 1.061 | 1.053 | 1.093 | 1.051 | 1.066 | 1.054 | 1.085 | 1.048 | 1.058 | 1.042 | 1.054 | 1.066 | 1.083 | 1.062 | 1.072 | 1.05 | 1.062 | 1.045 | 1.058 | 1.069 | 1.089 | 1.065 | 1.077 |
| kick_decay | stab.kick_decay | at most 0.5 | 1 | 0.08514 | 0.08899 | 0.08228 | 0.08388 | 0.07184 | 0.121 | 0.1056 | 0.1048 | 0.1209 | 0.1035 | 0.1207 | 0.0746 | 0.08302 | 0.07561 | 0.0854 | 0.1051 | 0.1163 | 0.1047 | 0.1174 | 0.07429 | 0.07861 | 0.07601 | 0.082 |

Misses: 26.

Not judged here:

- cal_code_mismatch (trim.code_err_lsb): 20 mismatch samples
- model_fc (model.fc_err_pct): bench model has no crossing run
- logic_bench (logic.failures): bench logic has no crossing run
- logic_reset (logic.reset_unknown): bench logic has no crossing run
- flow_setup (flow.setup_slack_ns): bench flow has no crossing run
- flow_hold (flow.hold_slack_ns): bench flow has no crossing run
- flow_violations (flow.route_violations): bench flow has no crossing run
- iip3 (iip3.iip3_dbm): bench iip3 has no crossing run
- idd_spread (trim.idd_amp_ma): 20 mismatch samples
- amplify_power (flow.amplify_power_uw): bench flow has no crossing run
