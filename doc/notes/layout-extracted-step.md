# Bank step on the extracted core

The first cut (2.55 um unit, 33 fixed units, lvt switch, 0.42/0.15 um
pull-up) missed core_step at four of the five corners: the tank held more
fixed capacitance than the schematic's, so code 0 stayed under 4.0 GHz at the
cap-high corners, and an off slice kept about a third of its unit through
3.6 fF of wiring on its drain.

On the settled schematic the drawn core now passes. The drain node is cut to
2.4 fF (layout-slice-drain.md), every slice sees the same surroundings
(layout-slice-matching.md), and the bank was tuned on the extracted core:

| unit, fixed | least step | greatest step | f_code0, cap high | f_code31, cap low |
|-------------|------------|---------------|-------------------|-------------------|
| 2.63, 25    | 0.598      | 0.965         | 4.203             | 3.815             |
| 2.63, 24    | 0.599      | 0.971         | 4.260             | 3.845             |
| 2.66, 25    | 0.613      | 0.986         | 4.171             | 3.780             |
| 2.65, 25    | 0.608      | 0.979         | 4.182             | 3.791             |
| 2.65, 24    | 0.609      | 0.985         | 4.239             | 3.821             |

(% of 4.0 GHz over all 31 steps and five corners; GHz at the worse corner of
each pair.) With 2.65 um and 24 units each of the four ends keeps at least
1.5%:

| corner  | best code | k_true | step_pct | step_min_pct | step_max_pct | f_code0_ghz | f_code31_ghz |
|---------|-----------|--------|----------|--------------|--------------|-------------|--------------|
| tt      | 13        | 12.82  | 0.780    | 0.744        | 0.816        | 4.487       | 3.539        |
| ss_cold | 6         | 5.74   | 0.955    | 0.897        | 0.976        | 4.243       | 3.301        |
| ss_hot  | 22        | 22.00  | 0.623    | 0.610        | 0.671        | 4.733       | 3.794        |
| ff_cold | 23        | 23.19  | 0.624    | 0.609        | 0.661        | 4.768       | 3.821        |
| ff_hot  | 6         | 5.60   | 0.956    | 0.887        | 0.985        | 4.239       | 3.302        |

What limits the window is the spread of one step between the corners, not
the layout: at 2.63 um the steps of a bank with every slice forced equal in
the extracted netlist already spanned 0.615 to 0.989%. The unit sets the
level and the fixed count the code range; one fixed unit moves both ends of
the range by about 0.7% but the steps by 0.1 to 0.6%. A 3.0 um switch
(2 x 1.5 um) moved the least step from 0.605 to 0.595 and the greatest from
1.000 to 0.983, so the switch stays at 2 x 1.25 um.
