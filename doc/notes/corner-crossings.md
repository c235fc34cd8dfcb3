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

The figures below are from `make crossings CROSSING_JOBS=6` on commit
c2ddff7 (37 minutes 47 seconds on 8 cores, 179 minutes of CPU).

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
margin is at least 0.21 LSB (fs_hot_171_caplow).

The closed loop's main figures at each crossing are given in the following
table. The step at the code is the fall of the gain peak from the trimmed code
to the next, in % of 4.0 GHz; the least and greatest are those of all 31
steps, referred to the 4.0 GHz tank.

| crossing | code | best | f_peak (GHz) | step at code (%) | least step | greatest step | margin (LSB) | untracked (LSB) | gain (dB) | band (MHz) | S11 (dB) | NF (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 11 | 4.005 | 0.783 | 0.745 | 0.814 | 0.89 | 0.12 | 23.5 | 876 | -12.2 | 2.23 |
| ss_cold_low | 11 | 11 | 4.005 | 0.780 | 0.745 | 0.810 | 0.80 | 0.17 | 24.3 | 859 | -13.5 | 1.76 |
| ff_hot_low | 11 | 11 | 4.008 | 0.782 | 0.738 | 0.815 | 1.00 | 0.01 | 21.7 | 878 | -10.5 | 3.01 |
| ss_passive_low_cold | 21 | 21 | 3.990 | 0.610 | 0.607 | 0.663 | 0.76 | 0.22 | 23.8 | 901 | -14.3 | 1.77 |
| ss_passive_low_hot | 21 | 20 | 3.981 | 0.613 | 0.611 | 0.668 | 0.56 | 0.50 | 21.7 | 971 | -13.4 | 2.87 |
| ff_passive_high_cold | 4 | 4 | 4.014 | 0.957 | 0.901 | 0.976 | 0.63 | 0.38 | 25.0 | 834 | -11.9 | 1.57 |
| ff_passive_high_hot | 4 | 4 | 4.010 | 0.958 | 0.893 | 0.980 | 0.76 | 0.26 | 22.9 | 830 | -10.4 | 2.77 |
| sf_cold_171_caplow | 21 | 21 | 4.010 | 0.626 | 0.615 | 0.667 | 0.59 | 0.55 | 24.9 | 811 | -13.0 | 1.69 |
| sf_cold_171_caphigh | 4 | 5 | 4.023 | 0.971 | 0.904 | 0.983 | 0.49 | 0.53 | 25.1 | 798 | -11.8 | 1.69 |
| sf_cold_189_caplow | 21 | 21 | 4.010 | 0.625 | 0.614 | 0.665 | 0.25 | 0.66 | 25.3 | 811 | -13.3 | 1.60 |
| sf_cold_189_caphigh | 4 | 5 | 4.021 | 0.969 | 0.905 | 0.982 | 0.46 | 0.53 | 25.3 | 820 | -12.1 | 1.61 |
| sf_hot_171_caplow | 21 | 21 | 3.992 | 0.621 | 0.613 | 0.676 | 0.97 | 0.03 | 22.1 | 941 | -12.1 | 2.78 |
| sf_hot_171_caphigh | 4 | 4 | 4.010 | 0.967 | 0.896 | 0.988 | 0.75 | 0.25 | 22.8 | 885 | -11.0 | 2.77 |
| sf_hot_189_caplow | 21 | 21 | 3.993 | 0.620 | 0.613 | 0.675 | 0.95 | 0.01 | 22.6 | 934 | -12.2 | 2.65 |
| sf_hot_189_caphigh | 4 | 4 | 4.008 | 0.967 | 0.898 | 0.990 | 0.79 | 0.23 | 23.0 | 897 | -11.1 | 2.65 |
| fs_cold_171_caplow | 21 | 21 | 3.993 | 0.610 | 0.606 | 0.658 | 0.92 | 0.02 | 24.4 | 821 | -13.6 | 1.74 |
| fs_cold_171_caphigh | 4 | 4 | 3.999 | 0.943 | 0.894 | 0.971 | 0.99 | 0.01 | 24.7 | 809 | -12.4 | 1.75 |
| fs_cold_189_caplow | 21 | 21 | 3.994 | 0.610 | 0.606 | 0.656 | 0.89 | 0.07 | 24.9 | 818 | -13.9 | 1.65 |
| fs_cold_189_caphigh | 4 | 4 | 3.998 | 0.942 | 0.896 | 0.971 | 0.96 | 0.03 | 24.9 | 829 | -12.6 | 1.66 |
| fs_hot_171_caplow | 21 | 20 | 3.976 | 0.605 | 0.605 | 0.665 | 0.21 | 0.66 | 21.5 | 955 | -12.8 | 2.92 |
| fs_hot_171_caphigh | 4 | 4 | 3.987 | 0.937 | 0.886 | 0.972 | 0.74 | 0.32 | 22.2 | 890 | -11.7 | 2.91 |
| fs_hot_189_caplow | 21 | 20 | 3.977 | 0.605 | 0.606 | 0.665 | 0.40 | 0.62 | 22.0 | 944 | -12.9 | 2.78 |
| fs_hot_189_caphigh | 4 | 4 | 3.987 | 0.940 | 0.889 | 0.976 | 0.65 | 0.33 | 22.5 | 901 | -11.7 | 2.77 |

The step at the trimmed code spans 0.605% (fs_hot at both supplies with the
MIM low, code 21 against a best of 20) to 0.971% (sf_cold_171_caphigh, code
4 against 5), 0.8% inside the window's lower end and 3.0% inside its upper
one; all 31 steps span 0.605 to 0.990%, 0.8% and 1.0% inside. So the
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
| f_peak | trim.f_peak_ghz | 3.88 to 4.12 | GHz | 4.005 | 4.005 | 4.008 | 3.99 | 3.981 | 4.014 | 4.01 | 4.01 | 4.023 | 4.01 | 4.021 | 3.992 | 4.01 | 3.993 | 4.008 | 3.993 | 3.999 | 3.994 | 3.998 | 3.976 | 3.987 | 3.977 | 3.987 |
| gain_4g | trim.gain_4g_db | at least 8 | dB | 23.52 | 24.34 | 21.7 | 23.82 | 21.73 | 25.02 | 22.87 | 24.89 | 25.11 | 25.32 | 25.3 | 22.14 | 22.77 | 22.57 | 23.02 | 24.43 | 24.65 | 24.89 | 24.86 | 21.5 | 22.2 | 22 | 22.49 |
| bw_3db | trim.bw_3db_mhz | at least 700 | MHz | 876.1 | 858.8 | 877.6 | 901.5 | 971.5 | 834.5 | 829.7 | 810.8 | 797.9 | 811.1 | 820.4 | 941 | 884.9 | 934 | 896.7 | 821.5 | 808.6 | 818.2 | 829.3 | 955.5 | 890.5 | 944.5 | 901.1 |
| s11_4g | trim.s11_4g_db | at most -7 | dB | -12.22 | -13.53 | -10.52 | -14.32 | -13.38 | -11.91 | -10.4 | -12.95 | -11.82 | -13.31 | -12.09 | -12.06 | -11.01 | -12.2 | -11.09 | -13.6 | -12.38 | -13.93 | -12.61 | -12.81 | -11.66 | -12.93 | -11.73 |
| nf_4g | trim.nf_4g_db | at most 5.5 | dB | 2.235 | 1.762 | 3.008 | 1.772 | 2.866 | 1.569 | 2.773 | 1.687 | 1.694 | 1.603 | 1.614 | 2.775 | 2.77 | 2.651 | 2.652 | 1.742 | 1.748 | 1.652 | 1.663 | 2.919 | 2.91 | 2.775 | 2.773 |
| cal_code | trim.code_err_lsb | at most 1 | LSB | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| idd_amp | trim.idd_amp_ma | at most 8 | mA | 5.609 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| bank_step | trim.step_pct | 0.6 to 1 | % | 0.7827 | 0.78 | 0.7818 | 0.6105 | 0.6128 | 0.9568 | 0.9578 | 0.6261 | 0.9712 | 0.6246 | 0.9686 | 0.6206 | 0.9669 | 0.62 | 0.9673 | 0.6105 | 0.9434 | 0.6096 | 0.9424 | 0.6053 | 0.9368 | 0.6052 | 0.9396 |
| loop_tt | trim.f_peak_ghz | 3.88 to 4.12 | GHz | 4.005 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| loop_done | trim.cal_done | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| stability | stab.mu_min | at least 1 | 1 | 1.005 | 1.005 | 1.004 | 1.006 | 1.006 | 1.004 | 1.004 | 1.004 | 1.004 | 1.004 | 1.004 | 1.005 | 1.005 | 1.005 | 1.005 | 1.004 | 1.004 | 1.004 | 1.004 | 1.005 | 1.005 | 1.005 | 1.005 |
| nf_4g_stretch (stretch) | trim.nf_4g_db | at most 4.5 | dB | 2.235 | 1.762 | 3.008 | 1.772 | 2.866 | 1.569 | 2.773 | 1.687 | 1.694 | 1.603 | 1.614 | 2.775 | 2.77 | 2.651 | 2.652 | 1.742 | 1.748 | 1.652 | 1.663 | 2.919 | 2.91 | 2.775 | 2.773 |
| m1_on | trim.id_m1_ua | at least 3000 | uA | 5370 | 4984 | 4844 | 4984 | 5389 | 5471 | 5565 | 4947 | 4947 | 5623 | 5623 | 5343 | 5343 | 5851 | 5851 | 4764 | 4764 | 5360 | 5360 | 5114 | 5114 | 5603 | 5603 |
| iref_peak | trim.iref_max_v | at most 1.6 | V | 1.32 | 1.321 | 1.317 | 1.322 | 1.322 | 1.318 | 1.317 | 1.321 | 1.319 | 1.322 | 1.319 | 1.322 | 1.319 | 1.322 | 1.319 | 1.321 | 1.319 | 1.322 | 1.319 | 1.321 | 1.318 | 1.321 | 1.316 |
| timer_tmim_reach | timer.tmim_max_v | at least 1.35 | V | 1.438 | 1.437 | 1.438 | 1.464 | 1.465 | 1.416 | 1.416 | 1.465 | 1.416 | 1.465 | 1.416 | 1.465 | 1.416 | 1.465 | 1.416 | 1.465 | 1.416 | 1.465 | 1.416 | 1.465 | 1.416 | 1.465 | 1.416 |
| timer_tmos_reach | timer.tmos_max_v | at least 1.35 | V | 1.437 | 1.435 | 1.437 | 1.435 | 1.438 | 1.435 | 1.437 | 1.435 | 1.435 | 1.435 | 1.435 | 1.437 | 1.437 | 1.437 | 1.437 | 1.436 | 1.436 | 1.436 | 1.436 | 1.437 | 1.437 | 1.437 | 1.437 |
| timer_ramp_reach | timer.ramp_max_v | at least 1.35 | V | 1.438 | 1.437 | 1.438 | 1.464 | 1.465 | 1.436 | 1.438 | 1.465 | 1.436 | 1.465 | 1.436 | 1.465 | 1.438 | 1.465 | 1.438 | 1.465 | 1.437 | 1.465 | 1.437 | 1.465 | 1.438 | 1.465 | 1.438 |
| timer_vref_reach | timer.vref_max_v | at least 1.35 | V | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 | 1.45 |
| timer_leak_mim | timer.leak_tmim_na | at most 1 | nA | 0.005131 | 0.006148 | 0.116 | 0.00598 | 0.01455 | 0.004877 | 0.01585 | 0.006829 | 0.006085 | 0.00513 | 0.004874 | 0.0231 | 0.02194 | 0.0214 | 0.02073 | 0.006845 | 0.006095 | 0.005991 | 0.004877 | 0.8045 | 0.2134 | 0.01455 | 0.009757 |
| timer_leak_mos | timer.leak_tmos_na | at most 1 | nA | 0.006118 | 0.005123 | 0.1116 | 0.006148 | 0.01112 | 0.005146 | 0.01624 | 0.005138 | 0.006165 | 0.005145 | 0.005145 | 0.02132 | 0.02132 | 0.02031 | 0.02031 | 0.006151 | 0.006152 | 0.005128 | 0.005128 | 0.3718 | 0.3718 | 0.01112 | 0.01112 |
| cmp_offset_diff | comparator.offset_diff_mv | at most 0.5 | mV | 0.021 | 0.039 | 0.019 | 0.046 | 0.03 | 0.019 | 0.007 | 0.035 | 0.035 | 0.026 | 0.026 | 0.033 | 0.033 | 0.024 | 0.024 | 0.018 | 0.018 | 0.022 | 0.022 | 0.021 | 0.021 | 0.026 | 0.026 |
| cmp_delay_diff | comparator.delay_diff_ns | at most 2 | ns | 0.499 | 0.863 | 0.439 | 0.962 | 0.72 | 0.459 | 0.413 | 0.429 | 0.43 | 0.459 | 0.521 | 0.519 | 0.522 | 0.527 | 0.533 | 0.598 | 0.61 | 0.652 | 0.65 | 0.582 | 0.589 | 0.626 | 0.638 |
| cmp_current | comparator.icmp_ua | at most 20 | uA | 10.53 | 9.604 | 10.47 | 11.14 | 11.35 | 9.746 | 10.73 | 8.988 | 8.988 | 10.44 | 10.44 | 12.71 | 12.71 | 14.63 | 14.63 | 8.175 | 8.175 | 9.576 | 9.576 | 10.83 | 10.83 | 12.57 | 12.57 |
| cmp_trip_margin | comparator.trip_margin_mv | at least 100 | mV | 411.9 | 605.1 | 217 | 609 | 393.3 | 443.6 | 216.6 | 650.8 | 650.8 | 657.9 | 657.9 | 445.4 | 445.4 | 452.2 | 452.2 | 379.8 | 379.8 | 386.1 | 386.1 | 168.6 | 168.6 | 176.1 | 176.1 |
| cmp_delay | comparator.delay_ns | at most 40 | ns | 24.24 | 12.29 | 25.64 | 9.722 | 24.82 | 21.23 | 26.22 | 19.93 | 19.93 | 20.84 | 20.84 | 26.14 | 26.15 | 25.15 | 25.16 | 21.83 | 21.84 | 21.84 | 21.84 | 20.96 | 20.96 | 20.51 | 20.51 |
| timer_hold_tmim | timer.hold_tmim_mv | at most 10 | mV | 0.0001063 | 9.711e-05 | 0.0001636 | 0.0001105 | 0.0001676 | 7.979e-05 | 0.0001558 | 9.835e-05 | 7.64e-05 | 0.0001067 | 8.218e-05 | 0.000208 | 0.0001851 | 0.0002097 | 0.0001838 | 0.000107 | 8.336e-05 | 0.0001146 | 8.855e-05 | 0.000152 | 0.0001274 | 0.0001593 | 0.0001317 |
| timer_hold_tmos | timer.hold_tmos_mv | at most 10 | mV | 0.000897 | 0.0007805 | 0.0009391 | 0.0007912 | 0.0009933 | 0.0008589 | 0.001013 | 0.0007749 | 0.000775 | 0.000846 | 0.000846 | 0.0009515 | 0.0009515 | 0.001007 | 0.001007 | 0.0006818 | 0.0006819 | 0.0008674 | 0.0008674 | 0.000973 | 0.000973 | 0.001043 | 0.001043 |
| timer_hold_dump | timer.idump_ua | at least 0.95 | uA | 0.9959 | 0.9956 | 0.996 | 0.9956 | 0.9957 | 0.996 | 0.9961 | 0.996 | 0.996 | 0.996 | 0.996 | 0.9961 | 0.9961 | 0.9961 | 0.9961 | 0.9956 | 0.9956 | 0.9957 | 0.9957 | 0.9957 | 0.9957 | 0.9958 | 0.9958 |
| timer_hold_vb | timer.vb_shift_mv | at most 1 | mV | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| junction_share | rf.cj_share_pct | at most 2.5 | % | **2.846 MISS** | **3.236 MISS** | 2.499 | **3.719 MISS** | **3.815 MISS** | 2.052 | 2.11 | **2.707 MISS** | 2.055 | **2.622 MISS** | 1.991 | **2.78 MISS** | 2.121 | **2.691 MISS** | 2.052 | **3.801 MISS** | **2.885 MISS** | **3.67 MISS** | **2.785 MISS** | **3.891 MISS** | **2.97 MISS** | **3.754 MISS** | **2.861 MISS** |
| untracked_lsb | trim.untracked_lsb | at most 0.3 | LSB | 0.1229 | 0.1701 | 0.00752 | 0.2164 | **0.5003 MISS** | **0.3774 MISS** | 0.2609 | **0.5509 MISS** | **0.5268 MISS** | **0.6553 MISS** | **0.5254 MISS** | 0.02607 | 0.2497 | 0.009646 | 0.2263 | 0.02308 | 0.01199 | 0.07261 | 0.03205 | **0.6622 MISS** | **0.3223 MISS** | **0.6164 MISS** | **0.3309 MISS** |
| step_min | trim.step_min_pct | at least 0.6 | % | 0.7448 | 0.7448 | 0.7377 | 0.6075 | 0.6108 | 0.9008 | 0.8931 | 0.6147 | 0.904 | 0.614 | 0.9051 | 0.6132 | 0.8963 | 0.6132 | 0.8984 | 0.6063 | 0.8941 | 0.6059 | 0.8956 | 0.6051 | 0.8862 | 0.6056 | 0.8892 |
| step_max | trim.step_max_pct | at most 1 | % | 0.8143 | 0.8099 | 0.8148 | 0.6626 | 0.6683 | 0.9756 | 0.9803 | 0.6673 | 0.9829 | 0.6647 | 0.9824 | 0.6764 | 0.988 | 0.6753 | 0.9902 | 0.6577 | 0.9711 | 0.6557 | 0.9713 | 0.6652 | 0.9724 | 0.6651 | 0.9762 |
| code0_range (MIM high) | trim.f_code0_ghz | at least 4.12 | GHz |  |  |  |  |  | 4.181 | 4.177 |  | 4.192 |  | 4.19 |  | 4.179 |  | 4.178 |  | 4.164 |  | 4.163 |  | 4.15 |  | 4.15 |
| code31_range (MIM low) | trim.f_code31_ghz | at most 3.88 | GHz |  |  |  | 3.766 | 3.756 |  |  | 3.78 |  | 3.781 |  | 3.765 |  | 3.766 |  | 3.769 |  | 3.77 |  | 3.755 |  | 3.756 |  |
| mixer_pair_current | rf.i_pair_ua | 450 to 550 | uA | 499.9 | 493.2 | 505 | 493.2 | 494.4 | 503.1 | 505.7 | 499.5 | 499.5 | 500 | 500 | 502.5 | 502.5 | 503.1 | 503.1 | 496 | 496 | 496.7 | 496.7 | 496.6 | 496.6 | 497.5 | 497.5 |
| mixer_tail_margin | rf.tail_margin_mv | at least 50 | mV | 157.2 | 129.1 | 189.3 | 129.1 | 88.05 | 250.6 | 197.5 | 209.8 | 209.8 | 216.4 | 216.4 | 164.8 | 164.8 | 171.2 | 171.2 | 147.5 | 147.5 | 153.7 | 153.7 | 99.8 | 99.8 | 106 | 106 |
| stab_band_c00 | stab.mu_band_c00 | at least 1 | 1 | 1.056 | 1.05 | 1.081 | 1.048 | 1.058 | 1.052 | 1.077 | 1.045 | 1.054 | 1.042 | 1.049 | 1.059 | 1.071 | 1.056 | 1.065 | 1.048 | 1.054 | 1.044 | 1.052 | 1.065 | 1.076 | 1.059 | 1.068 |
| stab_band_c16 | stab.mu_band_c16 | at least 1 | 1 | 1.06 | 1.052 | 1.092 | 1.05 | 1.063 | 1.054 | 1.086 | 1.047 | 1.057 | 1.042 | 1.051 | 1.063 | 1.078 | 1.06 | 1.069 | 1.049 | 1.057 | 1.045 | 1.054 | 1.066 | 1.084 | 1.063 | 1.074 |
| stab_band_c31 | stab.mu_band_c31 | at least 1 | 1 | 1.061 | 1.053 | 1.093 | 1.051 | 1.066 | 1.058 | 1.092 | 1.048 | 1.058 | 1.045 | 1.054 | 1.065 | 1.083 | 1.062 | 1.077 | 1.05 | 1.062 | 1.045 | 1.054 | 1.069 | 1.089 | 1.065 | 1.077 |
| kick_decay | stab.kick_decay | at most 0.5 | 1 | 0.08499 | 0.08881 | 0.08218 | 0.08372 | 0.07167 | 0.1212 | 0.1058 | 0.1047 | 0.1211 | 0.1035 | 0.1209 | 0.0745 | 0.0832 | 0.07554 | 0.08559 | 0.1049 | 0.1164 | 0.1045 | 0.1175 | 0.07411 | 0.07871 | 0.07584 | 0.08209 |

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
