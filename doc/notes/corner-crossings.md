# Block benches at the crossings of the ranges

The five locked corners pair each MOS corner with one supply, one temperature
end and one MIM and resistor corner. The specification's ranges also allow
the crossings below, which no locked corner covers. `make crossings` ran each
block's shortest bench once at each of them (`signoff/crossings/crossings.toml`,
on commit 945f65f's circuits, the core extracted where a bench instantiates
it; outside CI).

| crossing               | process | supply | temperature | MIM and resistors |
|------------------------|---------|--------|-------------|-------------------|
| ss_cold_low            | ss      | 1.71 V | -40 C       | typical           |
| ff_hot_low             | ff      | 1.71 V | 85 C        | typical           |
| ss_passive_low_cold    | ss      | 1.71 V | -40 C       | low               |
| ss_passive_low_hot     | ss      | 1.71 V | 85 C        | low               |
| ff_passive_high_cold   | ff      | 1.89 V | -40 C       | high              |
| ff_passive_high_hot    | ff      | 1.89 V | 85 C        | high              |

## Results

Every row of `signoff/toplark.toml` and `signoff/core.toml` that these
benches print held at every crossing, except junction_share, which misses at
the locked corners too and is on the pending list. The tightest figures are
given in the following table, in the crossings' order above.

| bench      | figure          | row           | ss_cold_low | ff_hot_low | ss_low_cold | ss_low_hot | ff_high_cold | ff_high_hot |
|------------|-----------------|---------------|-------------|------------|-------------|------------|--------------|-------------|
| step       | step_min_pct    | >= 0.6        | 0.743       | 0.737      | 0.606       | 0.610      | 0.901        | 0.893       |
| step       | step_max_pct    | <= 1.0        | 0.811       | 0.818      | 0.664       | 0.671      | 0.978        | 0.984       |
| step       | step_pct        | 0.6 to 1.0    | 0.777       | 0.777      | 0.617       | 0.623      | 0.953        | 0.958       |
| step       | f_code0_ghz     |               | 4.485       | 4.492      | 4.740       | 4.733      | 4.253        | 4.248       |
| step       | f_code31_ghz    |               | 3.541       | 3.544      | 3.805       | 3.794      | 3.306        | 3.304       |
| rf         | gain_4g_db      | (code 16)     | 24.75       | 22.37      | 22.37       | 20.94      | 25.61        | 23.27       |
| rf         | nf_4g_db        |               | 1.56        | 2.60       | 1.58        | 2.51       | 1.40         | 2.41        |
| rf         | cj_share_pct    | <= 2.5        | 3.64        | 2.81       | 4.19        | 4.29       | 2.30         | 2.37        |
| rf         | tail_margin_mv  | >= 50         | 129         | 189        | 129         | 88         | 251          | 197         |
| stab       | mu_band (least) | >= 1          | 1.047       | 1.075      | 1.045       | 1.054      | 1.048        | 1.067       |
| stab       | kick_decay      | <= 0.5        | 0.089       | 0.083      | 0.079       | 0.067      | 0.114        | 0.099       |
| timer      | tmim_max_v      | >= 1.35       | 1.437       | 1.438      | 1.464       | 1.465      | 1.416        | 1.416       |
| timer      | leak_tmos_na    | <= 1          | 0.006       | 0.118      | 0.006       | 0.012      | 0.005        | 0.016       |
| comparator | delay_ns        | <= 40         | 12.3        | 25.6       | 9.7         | 24.8       | 21.2         | 26.2        |
| comparator | delay_diff_ns   | <= 2          | 0.86        | 0.44       | 0.96        | 0.72       | 0.46         | 0.41        |
| comparator | trip_margin_mv  | >= 100        | 605         | 217        | 609         | 393        | 444          | 217         |

The code range keeps 4.0 GHz inside it at every crossing (code 0 above and
code 31 below it with at least 4% to spare). The least step, 0.606% with the
MIM low at -40 C, is the same limit that the locked cap-low corners show: the
step follows the MIM corner, and the window of 0.6 to 1.0% holds the MIM's
whole spread with about 1.5% to spare at each end
(`layout-extracted-step.md`).

The closed loop (trim bench) was not run at the crossings; cal_code is
judged at the locked corners and in the 20 mismatch samples.
