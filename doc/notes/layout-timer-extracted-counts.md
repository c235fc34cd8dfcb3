# Extracted timer: the ramp counts rise, and the wire estimates count twice

With the timer simulated as extracted in `signoff/toplark.toml` (its own
`[[cell]]`), the trim bench at the five corners (`signoff sim
signoff/toplark.toml trim --samples 0`, commit 6c6c20e's layout) against the
same run with the schematic timer (the configuration of commit 596c0d9):

| corner | n_mim | n_mos | k_counts | code / best | untracked_lsb | code_margin_lsb |
|---|---|---|---|---|---|---|
| tt | 446.86 / 448.05 | 412.61 / 413.80 | 11.274 / 11.137 | 11/11, 11/11 | 0.123 / 0.012 | 0.894 / 0.993 |
| ss_cold | 523.49 / 524.63 | 414.63 / 415.78 | 4.037 / 3.945 | 4/4, 4/4 | 0.141 / 0.232 | 0.896 / 0.739 |
| ss_hot | 378.68 / 379.86 | 409.18 / 410.36 | 20.721 / 20.520 | 21/20, 21/20 | 0.500 / 0.302 | 0.556 / 0.553 |
| ff_cold | 378.75 / 379.94 | 416.40 / 417.60 | 20.686 / 20.482 | 21/21, 20/21 | 0.590 / 0.792 | 0.538 / 0.197 |
| ff_hot | 524.24 / 525.43 | 410.68 / 411.90 | 3.987 / 3.891 | 4/4, 4/4 | 0.067 / 0.161 | 0.951 / 0.794 |

(schematic / extracted). Every row of the trim bench but untracked_lsb
(pending) holds; cal_code stays at most 1 LSB. But both counts rise by
0.27 to 0.31%, k_counts falls by 0.09 to 0.20 LSB, and at ff_cold the
trimmed code falls to one below the best, with 0.20 LSB of margin left
against 0.54.

Cause: the extracted timer carries its own wiring on the ramp's path (from
`build/extracted/timer.spice`: IREF 12.4 fF, TMIM 9.2 fF, TMOS 9.2 fF, RAMP
11.2 fF, VREF 7.7 fF), while `circuit/wires.spice` still adds its estimates
for the same nets (Ciref 20 fF "pin to steering switches", Ctmim 15 fF,
Ctmos 15 fF, Cramp 10 fF, Cvref 10 fF), and the logic's constants
(`rtl/calib_constants_pkg.sv`) were fitted on block runs with the schematic
timer. Check, on the layout of commit e85b29b (IREF 14.3, TMIM 11.7, TMOS
11.7, RAMP 12.7, VREF 9.3 fF of extracted wiring): the ff_cold loop deck of
the extracted run, rerun with those five estimates less the extracted
wiring (Ciref 5.67 fF, Ctmim 3.27 fF, Ctmos 3.3 fF, Cramp 0.01 fF, Cvref
0.74 fF), counted 378.68 and 416.33 against the schematic timer's 378.75
and 416.40.

Fix, outside this block's files: `circuit/wires.spice` keeps only the
routing between the blocks (section 9 of the architecture), and the
constants package is rebuilt from the typical block runs, which now take
the extracted timer (`make package`; `scripts/block_runs.py` reads every
cell with a layout as extracted). The layout itself cut the ramp path's
wiring by a fifth (TMIM 11.7 to 9.2 fF) when the ring's pfets were lowered
to just above its own tracks.

Done in commits daf8fd9 and b0c424f: `circuit/wires.spice` now estimates
only the routes between the blocks (IREF 8 fF, TMIM and TMOS 6 fF each,
RAMP and VREF 3 fF), and the constants were refitted on the four extracted
blocks (nmim0 447.045 against 447.051 with the schematic timer). In the
clean-clone CI run on 440fdde the trimmed code equals the best at ff_cold
again (21), with a margin of 0.38 LSB (`drawn-blocks-code-margin.md`).
