# Toplark

Toplark is a self-tuning low-noise amplifier for the lower band of an
IEEE 802.15.4a impulse-radio UWB receiver (channel 2, 3993.6 MHz), in SKY130 at
1.8 V. A cascode LNA with inductive source degeneration drives an LC tank that
a 5-bit MIM bank trims. On chip, a ramp timer charges a 10 pF MIM reference and
a 10 pF MOS-gate reference from the 1 uA reference current, a comparator times
each ramp between 0.9 V and 1.3 V on both edges of the 50 MHz clock, and the
calibration logic turns the two counts into the bank code. The gain peak then
stays within 3% of 4.0 GHz at every corner.

## 1. Block diagram

```
 VDD ──┬──────────────┬────────────────┬──────────────┐
       Ld 2.0 nH      Rdeq 785 ohm     bank 5 bit     │
       └──────┬───────┴────────────────┴──── OUT ─────┴──► mixer input pair
              M2 cascode, 50 um, L 0.25 um
 RFIN ─Lg 3.7 nH─ GX ─Cdc 3 pF─ G ─ M1, 300 um
                                │   S ─ Ls 0.34 nH ─ VSS
                                Rb 20 kohm ◄── VB ◄── biasmirror ◄── DUMP
 IREF 1 uA ─► timer steering ─┬─► DUMP (mirror input, always on)
                              ├─► TMIM: 638 MIM units, 10 pF ─┐
                              └─► TMOS: nfet gates, 10 pF  ───┴─ select ─► RAMP ─┐
 VL 0.9 V | VH 1.3 V ─ select ─► VREF ──────────────────────────────────► comparator ─► CMP
 CMP ─► calibration logic (two-edge counts, watchdog, rounding search) ─► B0..B4, AMP_EN, timer controls
```

The blocks are one SPICE subcircuit a file under `circuit/`; their ports are
listed in the following table. The drawn core is `core` (the LNA devices, the
bank and the reference pair), laid out by `layout/core.tcl`.

| cell         | ports                                                         | contents |
|--------------|---------------------------------------------------------------|----------|
| `core`       | GX S OUT VB TMIM TMOS B0..B4 VDD VSS                           | `lna`, `bank` and `refpair`, drawn |
| `lna`        | GX S OUT VB VDD VSS                                            | M1, M2, Cdc, Rb, Rdeq |
| `bank`       | OUT B0 B1 B2 B3 B4 VDD VSS                                     | 31 identical slices (bit k has 2^k), each a MIM unit, an nfet switch and a pfet pull-up; 25 fixed units; bit-line decoupling |
| `refpair`    | TMIM TMOS VSS                                                  | 10 pF MIM (the bank's unit cell) and 10 pF nfet-gate references |
| `coils`      | A B (parameter l)                                              | L with series R, Q = 10 at 4 GHz |
| `biasmirror` | IIN VB EN VDD VSS                                              | input diode, two-stage ratio, replica of M1 |
| `timer`      | IREF TMIM TMOS RAMP VL VH VREF DUMP STM STS RST SELS REFH HOLD VDD VSS | transmission-gate steering and selects, resets, amplify-mode hold |
| `comparator` | INP INN OUT EN VDD VSS                                         | 5-transistor OTA with mirrored tail, inverter |
| `wires`      | RFIN GX S OUT IREF TMIM TMOS RAMP VREF VSS                     | estimated wire loads outside the core |
| `toplark`    | RFIN OUT IREF VL VH CMP B0..B4 AMP_EN STM STS RST SELS REFH CMPEN VDD VSS | top level |

The calibration logic is SystemVerilog under `rtl/`. In the benches it runs in
Icarus through ngspice's d_cosim, and each of its outputs reaches its gate
through the kit's `sky130_fd_sc_hd__buf_2`. It returns round(k*) with
k* = (k0 - a m - b s) / (1 + mu m), where 1 + m and 1 + s are the MIM and MOS
counts over their typical values and mu is the share of the MIM corner that
one bank step follows.

![core layout](doc/core_layout.png)

## 2. Results

The figures below are from `.ci/run` on a clean clone of commit 6be2725
(`signoff run` on both configurations, its `spec/table.md`), at the five
locked corners (tt; ss_cold and ss_hot at 1.71 V; ff_cold and ff_hot at
1.89 V; -40 C and 85 C, each paired with the MIM high or low corner) and, for
the mismatch row, 20 fixed-seed samples at tt. Every trim, stab, iip3 and
model figure is taken with the drawn core extracted (capacitance only) and
the other blocks as schematics with estimated wire loads. signoff's own table
labels such a row "on the schematic", because not every block of the bench is
drawn. The rf figures are from the schematic lna and bank (a block bench for
the junctions and currents that an extracted netlist cannot show by device
name). The datasheet (`doc/datasheet.rst`) gives every row with its typical
and worst figure and its source, from the same run.

`signoff run signoff/core.toml` ends SIGNOFF PASS: zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, the step bench on
the extracted core, the wiring row and the planted missing via (caught by
LVS). `signoff run signoff/toplark.toml` ends SIGNOFF OPEN. Every row of the
specification is met, and the two rows that miss are the project's own,
on the pending list with their attempts.

The specification's rows are given in the following table.

| row | limit | worst | where | range over the corners | status |
|---|---|---|---|---|---|
| f_peak, gain peak after trim | 3.88 to 4.12 GHz | 3.978 GHz | ss_hot | 3.978 to 4.006 | met |
| loop_tt, gain peak after the closed loop at tt | 3.88 to 4.12 GHz | 4.003 GHz | tt | | met |
| loop_done, calibration ran to amplify mode | 1 | 1 | | 1 at every corner | met |
| gain_4g, gain at 4.0 GHz | >= 8 dB | 22.4 dB | ss_hot | 22.4 to 25.9 | met |
| bw_3db, -3 dB bandwidth | >= 700 MHz | 803 MHz | ss_cold | 803 to 971 | met |
| s11_4g | <= -7 dB | -11.0 dB | ff_hot | -14.1 to -11.0 | met |
| nf_4g, noise figure from .noise | <= 5.5 dB | 2.75 dB | ss_hot | 1.49 to 2.75 | met (stretch 4.5 dB met) |
| cal_code, code against the best-centring code | <= 1 LSB | 1 LSB | ss_hot | 0 to 1 | met |
| cal_code_mismatch, 20 samples at tt | <= 1 LSB | 0 LSB | | 0 in every sample | met |
| idd_amp, amplify-mode supply at tt | <= 8 mA | 5.76 mA | tt | | met |
| bank_step, step at the trimmed code | 0.6 to 1.0% | 0.606% | ss_hot | 0.606 to 0.949 | met |
| core_step, step on the extracted core alone | 0.6 to 1.0% | 0.62% | ss_hot | 0.62 to 0.96 | met |
| stability, least mu 0.1 to 20 GHz | >= 1 | 1.0042 | ff_cold | 1.0042 to 1.0056 | met |
| model_fc, model centre against the transistors, codes 8, 16, 24 | <= 1.5% | 0.22% | ff_hot | 0.14 to 0.22 | met |
| logic_bench, failed checks of the logic bench around the model | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| flow_setup, worst setup slack, slow and fast, 5% derate | >= 0 ns | 1.263 ns | slow | | met |
| flow_hold, worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.119 ns | fast | | met |
| flow_violations, detailed-route violations | 0 | 0 | | | met |
| iip3 (stretch, extracted core, code 16) | >= -12 dBm | -1.9 dBm | ss_hot | -1.9 to 0.2 | met |

All four planted faults are caught: the steering gate's pfet on the nfet's
phase fails timer_leak_mim, bank bit 3 built with 4 slices fails model_fc
(2.37 to 2.74% at the five corners), the missing via fails the core's LVS,
and the MOS count's weight with its sign flipped fails logic_bench (126
failed checks).

The project's own rows cover the design-review findings
(`doc/design_review.rst`). All are met except two, which are on the pending
list with their attempts: the junction share of the tank on the schematic
blocks (4.29% at ss_hot against a budget of 2.5%) and the untracked spread,
the part of the code error that neither reference sees (0.64 LSB at ff_cold
against 0.30). Section 6 of the datasheet gives that spread at every corner.

| row | limit | worst | where |
|---|---|---|---|
| m1_on, M1's drain current (DR-1) | >= 3000 uA | 5077 uA | ss_cold |
| iref_peak, IREF during calibration (DR-8) | <= 1.6 V | 1.322 V | ss_hot |
| timer_*_reach, TMIM, TMOS, RAMP, VREF (DR-2) | >= 1.35 V | 1.415 V | ss_cold |
| timer_leak_mim, timer_leak_mos | <= 1 nA | 0.016 nA | ff_hot |
| timer_hold_* in amplify mode with STM and STS driven high (R3-5) | TMIM, TMOS <= 10 mV; dump >= 0.95 uA; VB <= 1 mV | 0.001 mV; 0.997 uA; 0 mV | |
| cmp_offset_diff (DR-7) | <= 0.5 mV | 0.035 mV | ss_cold |
| cmp_delay_diff (DR-7) | <= 2 ns | 0.78 ns | ss_cold |
| cmp_delay | <= 40 ns | 24.8 ns | ss_hot |
| cmp_trip_margin (R3-12) | >= 100 mV | 232 mV | ff_hot |
| cmp_current | <= 20 uA | 13.9 uA | ff_hot |
| step_min, step_max, every one of the 31 steps (R3-2, R3-10) | 0.6 to 1.0% | 0.609%, 0.982% | ss_hot, ff_hot |
| code0_range at the cap-high corners (R3-10) | >= 4.12 GHz | 4.211 GHz | ff_hot |
| code31_range at the cap-low corners | <= 3.88 GHz | 3.801 GHz | ff_cold |
| stab_band_c00, c16, c31, in-band mu (R3-6) | >= 1 | 1.039 | ff_cold |
| kick_decay (R3-6) | <= 0.5 | 0.109 | ss_cold |
| mixer_pair_current, mixer_tail_margin (R3-7) | 450 to 550 uA; >= 50 mV | 493 uA; 88 mV | ss_cold; ss_hot |
| core_out_wiring, extracted wiring on OUT (R3-3) | <= 63 fF | 43.7 fF | |
| junction_share (DR-5) | <= 2.5% | 4.29% | ss_hot, pending |
| untracked_lsb (R3-1, R3-11) | <= 0.30 LSB | 0.64 LSB | ff_cold, pending |

At typical, the closed loop (`make trim`) picks code 12, which is also the
best-centring code (k_true 12.10, the counts' code before rounding 12.23).
The constants of the logic come from the typical block runs of
`scripts/block_runs.py` on the extracted core and are listed, with their
sources, at the head of the generated `rtl/calib_constants_pkg.sv`; the
model's typical parameters, from the same runs, are in the generated
`model/model_params_pkg.sv`.

The real-number model (`model/`) takes the tank as C(k) = Cfix (1 + m) +
Cmos (1 + s) + Cu + k Clsb (1 + mu m), with mu the share of the MIM spread
that a bank step follows, f0 = 1 / (2 pi sqrt(Ld C(k))), and the gain
G0 Hin(f) / (1 + jQ (f/f0 - f0/f)), where Hin is the input loop's pull and
Q and G0 follow the tank's losses. The model bench fits it at each corner to
codes 0 and 31 and the two ramp counts on the extracted core, and compares
its gain peak with the transistors' at codes 8, 16 and 24. The logic bench
closes the logic around the model over 117 points of MIM spread (-12 to
+12%) and MOS-gate spread (-10 to +10%), with 36 fault and reset cases. The
finer sweep of `make model-sweep` (2009 points, `doc/model_sweep.csv`) puts
the code within 1 LSB of the model's best-centring code at every point, and
the centre within -0.34 to +0.54% of 4.0 GHz. The flow's power report gives
the logic 1.29 mW at its fast corner, an estimate, so amplify mode takes
about 6.5 mA in all (datasheet, section 8).

With the core extracted, one trim run takes about 6.5 minutes of one core:
the calibration transient stops 3 us after DONE rises
(`doc/notes/trim-transient-length.md`). `.ci/run` on a clean clone of commit
6be2725, on 8 cores with an empty HOME, took 41 minutes 57 seconds: about
6 minutes for the layout, the extraction, the block runs, the tests and the
core's sign-off, and 36 minutes for the whole circuit's sign-off (34 for the
rows, 2 for the three faults), which the 25 trim runs and the flow (about
10 minutes of one core, started there after the trim runs) dominate. That
is over the 30 minutes that CI aims at. The same run on commit c1d6f85 gave
the same figures in 42 minutes 13 seconds, because signoff starts the flow
after the trim runs wherever it is listed. On commit 8514a3d the flow runs on
four threads: `make flow` alone took 6 minutes 19 seconds on that tree, with
the same slacks, route violations and power as on one thread, but in
`.ci/run` on a clean clone of 8514a3d it took 8.5 minutes beside the last
model and iip3 runs, and the whole run took 45 minutes 0 seconds with the
same figures.

## 3. Use

Two commands do all of the set-up on a fresh machine of this project's kind
(the tools below installed) and run the main jobs:

| command     | what it does |
|-------------|--------------|
| `make trim` | installs the Python packages it imports (numpy, pytest), builds the logic image and the layout, and runs the closed loop at typical on the extracted core: the calibration transient picks the code, then AC and .noise at that code; prints the code and every figure of the rows |
| `make test` | installs the same packages, builds from source (the logic image, the layout and its extraction, the typical block runs and the constants package), runs the tests (`pytest`, the Icarus testbench), then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`; this is what `.ci/run` calls |

The other targets are listed in the following table. Only `make flow` is
also part of CI, through the flow bench.

| command | what it does |
|---------|--------------|
| `make package` | reruns the typical block runs and rewrites the generated `rtl/calib_constants_pkg.sv` and `model/model_params_pkg.sv` |
| `make crossings` | runs the closed loop (the trim bench) and the rf, stab, timer, comparator and step benches at the 23 corners of `signoff/crossings/crossings.toml` (tt, the crossings of the specification's ranges that the five corners do not pair, sf and fs at both temperatures, supplies and MIM corners) in one `signoff sim` run, then writes the table of every row at every crossing (`scripts/crossings_table.py`, `build/crossings/table.md`); outside CI, recorded in `doc/notes/corner-crossings.md` |
| `make clock-check` | runs the trim bench with its event-domain clock and with the former analog PULSE clock at the five locked corners (`signoff/clock/clock.toml`) and compares the code, counts, DONE time and supply (`scripts/clock_check.py`); outside CI, recorded in `doc/notes/trim-event-clock.md` |
| `make model-sweep` | closes the logic around the real-number model over a grid of 49 MIM spreads (-12 to +12%) by 41 MOS-gate spreads (-10 to +10%) and records the code and centre error at every point in `doc/model_sweep.csv` and `doc/model_sweep.png` |
| `make flow` | runs the logic through the stock OpenROAD flow (`flow/run.sh`, sky130hd, slow and fast corners) and prints the worst slacks, the route violations and the power estimate |
| `make datasheet RUN="..." CROSSINGS_RUN="..."` | rewrites the datasheet's generated tables and plots (`doc/datasheet_*.rst`, `doc/datasheet_*.png`) from `build/signoff` and, for the code's margin at the crossings, `build/crossings`, naming both runs |

## 4. Tools

The project needs the sign-off command `signoff` (installed on the machine,
`signoff help`). It judges every row of the specification at the five corners
and over the mismatch samples, and the drawn core's DRC, LVS and extraction.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list `signoff/pending`, which CI prints.
It also needs ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog 13,
Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic,
Netgen, KLayout, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with
pytest, numpy and matplotlib (installed by both commands).

## 5. Files

| folder | contents |
|--------|----------|
| `circuit/` | the analog blocks, one subcircuit a file |
| `layout/` | `core.tcl`, the Magic script that draws the core from the kit's generators |
| `rtl/` | calibration logic; `calib_constants_pkg.sv` is generated by `scripts/gen_constants.py` from `scripts/block_runs.py` |
| `model/` | real-number SystemVerilog model: `tank_model.sv` (tank, input loop and gain), `ramp_timer_model.sv` (references, timer and comparator), `toplark_model.sv`; `model_params_pkg.sv` is generated by `scripts/gen_model_params.py` from the typical block runs |
| `flow/` | the logic's ORFS configuration, constraints and the flow script `run.sh` |
| `benches/` | ngspice decks, the trim bench (`trim.py`), the model bench (`model.py`, `model_fit.py`, `model_tb.sv`), the logic benches (`logic.py`, `logic_tb.sv`, `logic_reset_tb.sv`), the post script of the sweeps (`sweep.py`) and the measurements (`rfmeas.py`, `out_wiring.py`) |
| `signoff/` | the sign-off configurations (`toplark.toml`, the whole circuit; `core.toml`, the drawn core), the locked limits and the pending list; outside CI, `crossings/crossings.toml` (make crossings) and `clock/clock.toml` (make clock-check) |
| `scripts/` | the block runs and the generators of the constants and model packages, the datasheet's parts (`datasheet.py`), the crossings' table (`crossings_table.py`), the clock comparison (`clock_check.py`) and the plots |
| `tests/` | pytest tests, the Icarus testbench, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet (`datasheet.rst` and its generated parts), design review table, design notes, the model sweep and the pictures |
