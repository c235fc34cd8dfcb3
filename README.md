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
listed in the following table. Four blocks are drawn, each by a Magic script
of its own from the kit's device generators (`layout/NAME.tcl`, with the few
helpers they share in `layout/draw.tcl`), signed off alone by a configuration
of its own (`signoff/NAME.toml`, kind analog, one row on the block) and
simulated as extracted in every whole-circuit run: `core` (the LNA devices,
the bank and the reference pair), `timer`, `comparator` and `biasmirror`.
The coils are a model (the kit has no inductor), and `wires` holds the
estimated routes between the drawn blocks.

| cell         | ports                                                         | contents |
|--------------|---------------------------------------------------------------|----------|
| `core`       | GX S OUT VB TMIM TMOS B0..B4 VDD VSS                           | `lna`, `bank` and `refpair`; drawn (`layout/core.tcl`) |
| `lna`        | GX S OUT VB VDD VSS                                            | M1, M2, Cdc, Rb, Rdeq |
| `bank`       | OUT B0 B1 B2 B3 B4 VDD VSS                                     | 31 identical slices (bit k has 2^k), each a MIM unit, an nfet switch and a pfet pull-up; 25 fixed units; bit-line decoupling |
| `refpair`    | TMIM TMOS VSS                                                  | 10 pF MIM (the bank's unit cell) and 10 pF nfet-gate references |
| `coils`      | A B (parameter l)                                              | L with series R, Q = 10 at 4 GHz |
| `biasmirror` | IIN VB EN VDD VSS                                              | input diode, two-stage ratio, replica of M1; drawn (`layout/biasmirror.tcl`): ratios in common-centroid rows with dummies, the replica in M1's finger |
| `timer`      | IREF TMIM TMOS RAMP VL VH VREF DUMP STM STS RST SELS REFH HOLD VDD VSS | transmission-gate steering and selects, resets, amplify-mode hold; drawn (`layout/timer.tcl`): the TMIM and TMOS paths mirrored inside a guard ring |
| `comparator` | INP INN OUT EN VDD VSS                                         | 5-transistor OTA with mirrored tail, inverter; drawn (`layout/comparator.tcl`): common-centroid pair with dummies, interdigitated load |
| `wires`      | RFIN GX S OUT IREF TMIM TMOS RAMP VREF VSS                     | estimated routes between the blocks and to the RF pins |
| `toplark`    | RFIN OUT IREF VL VH CMP B0..B4 AMP_EN STM STS RST SELS REFH CMPEN VDD VSS | top level |

The calibration logic is SystemVerilog under `rtl/`. In the benches it runs in
Icarus through ngspice's d_cosim, and each of its outputs reaches its gate
through the kit's `sky130_fd_sc_hd__buf_2`. It returns round(k*) with
k* = (k0 - a m - b s) / (1 + mu m), where 1 + m and 1 + s are the MIM and MOS
counts over their typical values and mu is the share of the MIM corner that
one bank step follows. In amplify mode its counters, search and state
registers stop on the kit's clock gate (`sky130_fd_sc_hd__dlclkp_1`); the
synchronizers and the output registers (AMP_EN, DONE, the timer controls,
the code and ERR) stay on the free clock, since they take the mode one clock
after the state.

| core | timer | comparator | bias mirror |
|---|---|---|---|
| ![core layout](doc/core_layout.png) | ![timer layout](doc/timer_layout.png) | ![comparator layout](doc/comparator_layout.png) | ![bias mirror layout](doc/biasmirror_layout.png) |

## 2. Results

The figures below are from `.ci/run` on a clean clone of commit 9636840, on
8 cores with an empty HOME (`signoff run` on the five configurations, side
by side). It took 10 minutes 1 second, under the 30 minutes that CI aims at
(14 to 16 minutes in the earlier runs of this change, with the same
figures); the history of CI's time is in `doc/notes/ci-time.md`. The rows are
judged at the five locked corners (tt; ss_cold and ss_hot at 1.71 V; ff_cold
and ff_hot at 1.89 V; -40 C and 85 C, each paired with the MIM high or low
corner) and, for the mismatch rows, 20 fixed-seed samples at tt. Every trim,
stab, iip3, timer and comparator figure is taken with all four drawn blocks
extracted (capacitance only), the lumped coils and the estimated routes
between the blocks ("extracted blocks"); signoff's own table labels such a
row "on the schematic", because the coils, the routes and the bench's kit
buffers have no layout. The rf bench takes the amplifier and the bank from
their schematics, so that it can read the junctions on OUT by device, with
the extracted mirror. Each drawn block's own row is taken on that block
alone ("extracted NAME alone"). The following table gives every row, the
specification's first, then the design's own (the design-review findings,
`doc/design_review.rst`), then the drawn blocks'.

| row | limit | typical | worst | at | from | status |
|---|---|---|---|---|---|---|
| `f_peak` | 3.88 to 4.12 GHz | 4.005 | 3.98 | ss_hot | extracted blocks | met |
| `gain_4g` | at least 8 dB | 23.51 | 21.71 | ss_hot | extracted blocks | met |
| `bw_3db` | at least 700 MHz | 876.2 | 798 | ss_cold | extracted blocks | met |
| `s11_4g` | at most -7 dB | -12.21 | -10.44 | ff_hot | extracted blocks | met |
| `nf_4g` | at most 5.5 dB | 2.237 | 2.872 | ss_hot | extracted blocks | met |
| `cal_code` | at most 1 LSB | 0 | 1 | ss_hot | extracted blocks | met |
| `cal_code_mismatch` | at most 1 LSB |  | 0 | every sample | extracted blocks | met |
| `idd_amp` | at most 8 mA | 5.589 | 5.589 | tt | extracted blocks | met |
| `bank_step` | 0.6 to 1 % | 0.7828 | 0.6128 | ss_hot | extracted blocks | met |
| `loop_tt` | 3.88 to 4.12 GHz | 4.005 | 4.005 | tt | extracted blocks | met |
| `loop_done` | at least | 1 | 1 | every corner | extracted blocks | met |
| `stability` | at least | 1.005 | 1.004 | ff_cold | extracted blocks | met |
| `model_fc` | at most 1.5 % | 0.1789 | 0.2138 | ff_hot | model | met |
| `logic_bench` | at most 0 | 0 | 0 | tt | logic bench | met |
| `logic_reset` | at most 0 | 0 | 0 | tt | logic bench | met |
| `flow_setup` | at least 0 ns | 1.264 | 1.264 | tt | flow | met |
| `flow_hold` | at least 0 ns | 0.2048 | 0.2048 | tt | flow | met |
| `flow_violations` | at most 0 | 0 | 0 | tt | flow | met |
| `nf_4g_stretch` | at most 4.5 dB | 2.237 | 2.872 | ss_hot | extracted blocks | stretch, met |
| `iip3` | at least -12 dBm | -0.5063 | -2.747 | ss_hot | extracted blocks | stretch, met |
| `m1_on` | at least 3000 uA | 5351 | 4941 | ss_cold | extracted blocks | met |
| `iref_peak` | at most 1.6 V | 1.334 | 1.336 | ff_cold | extracted blocks | met |
| `timer_tmim_reach` | at least 1.35 V | 1.439 | 1.416 | ss_cold | extracted blocks | met |
| `timer_tmos_reach` | at least 1.35 V | 1.437 | 1.436 | ss_cold | extracted blocks | met |
| `timer_ramp_reach` | at least 1.35 V | 1.439 | 1.437 | ss_cold | extracted blocks | met |
| `timer_vref_reach` | at least 1.35 V | 1.45 | 1.45 | ss_cold | extracted blocks | met |
| `timer_leak_mim` | at most 1 nA | 0.006159 | 0.01586 | ff_hot | extracted blocks | met |
| `timer_leak_mos` | at most 1 nA | 0.00612 | 0.01624 | ff_hot | extracted blocks | met |
| `cmp_offset_diff` | at most 0.5 mV | 0.021 | 0.03 | ss_hot | extracted blocks | met |
| `cmp_delay_diff` | at most 2 ns | 0.634 | 1 | ss_cold | extracted blocks | met |
| `cmp_current` | at most 20 uA | 10.53 | 13.86 | ff_hot | extracted blocks | met |
| `cmp_trip_margin` | at least 100 mV | 404.8 | 226.9 | ff_hot | extracted blocks | met |
| `cmp_delay` | at most 40 ns | 34.83 | 34.91 | ss_hot | extracted blocks | met |
| `timer_hold_tmim` | at most 10 mV | 0.001355 | 0.001687 | ss_hot | extracted blocks | met |
| `timer_hold_tmos` | at most 10 mV | 0.00426 | 0.004283 | ss_hot | extracted blocks | met |
| `timer_hold_dump` | at least 0.95 uA | 0.9959 | 0.9956 | ss_cold | extracted blocks | met |
| `timer_hold_vb` | at most 1 mV | 0 | 0 | every corner | extracted blocks | met |
| `idd_spread` | at most 0.025 |  | 0.04413 | tt, sigma/mean of 20 samples | extracted blocks | unmet, pending |
| `junction_share` | at most 2.5 % | 2.846 | 3.815 | ss_hot | schematic lna and bank | unmet, pending |
| `untracked_lsb` | at most 0.3 LSB | 0.1063 | 0.5965 | ff_cold | extracted blocks | unmet, pending |
| `step_min` | at least 0.6 % | 0.7451 | 0.6096 | ff_cold | extracted blocks | met |
| `step_max` | at most 1 % | 0.8144 | 0.9817 | ff_hot | extracted blocks | met |
| `code0_range` | at least 4.12 GHz |  | 4.168 | ff_hot | extracted blocks | met |
| `code31_range` | at most 3.88 GHz |  | 3.78 | ff_cold | extracted blocks | met |
| `mixer_pair_current` | 450 to 550 uA | 499.9 | 493.2 | ss_cold | schematic lna and bank | met |
| `mixer_tail_margin` | at least 50 mV | 157.2 | 88.04 | ss_hot | schematic lna and bank | met |
| `stab_band_c00` | at least | 1.056 | 1.044 | ff_cold | extracted blocks | met |
| `stab_band_c16` | at least | 1.06 | 1.045 | ff_cold | extracted blocks | met |
| `stab_band_c31` | at least | 1.061 | 1.045 | ff_cold | extracted blocks | met |
| `kick_decay` | at most 0.5 | 0.08514 | 0.1147 | ss_cold | extracted blocks | met |
| `amplify_power` | at most 90 uW | 57.22 | 57.22 | tt | flow | met |
| `core_step` | 0.6 to 1 % | 0.7829 | 0.6185 | ff_cold | extracted core alone | met |
| `core_out_wiring` | at most 63 fF | 42.76 | 42.76 | every corner | extracted core alone | met |
| `timer_block_leak` | at most 1 nA | 0.0055 | 0.0155 | ff_hot | extracted timer alone | met |
| `cmp_layout_delay_diff` | at most 2 ns | 0.627 | 1.005 | ss_cold | extracted comparator alone | met |
| `mirror_m1_current` | 3000 to 7750 uA | 5351 | 5086 | ss_cold | extracted biasmirror alone | met |

`signoff run` on each drawn block's configuration (`signoff/core.toml`,
`timer.toml`, `comparator.toml`, `biasmirror.toml`) ends SIGNOFF PASS: zero
DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match, the extraction, and the block's row; the core's missing-via fault is
caught by LVS. `signoff run signoff/toplark.toml` ends SIGNOFF OPEN: every
row of the specification is met, and the three rows that miss are the
design's own, on the pending list with their attempts (`signoff/pending`).
One aim of the design stands there too, under a key of its own: the step at
the trimmed code centred in its window (`margins:step_centring`). All five
planted faults are caught: the steering gate's pfet on the nfet's phase
(drawn in the timer's layout and its schematic) fails timer_leak_mim, bank
bit 3 built with 4 slices fails model_fc, the output registers on the gated
clock fail logic_bench, the MOS count's weight with its sign flipped fails
logic_bench, and the missing via fails the core's LVS.

In amplify mode the logic draws 57.2 uW at its fast corner (ff, -40 C,
1.95 V), against 916 uW while calibrating, both from the routed netlist's
own gate-level activity (`flow/run.sh`); its counters, search and state
stop on the clock gate, and 40.0 uW of the 57.2 is the clock power of the
18 flops that stay on the free clock (`doc/notes/logic-clock-gate-power.md`).
One trim run alone at tt takes 1 minute 49 seconds (`doc/notes/ci-time.md`).

The code's margin (one less the distance of the logic's own code before
rounding from the best-centring code) is at least 0.38 LSB at the five
corners (ff_cold; 0.54 with only the core drawn, a count's quantisation:
`doc/notes/drawn-blocks-code-margin.md`) and 0.37 LSB over the 23 corners
of `make crossings`, where every locked row also holds
(`doc/notes/corner-crossings.md`, on commit cbb1e87). The comparator's delay
comes nearest its limit there, 39.45 ns against 40 ns at the fast, hot,
high-passive crossing. The step at the trimmed code spans 0.605 to 0.971%
over the crossings, not centred in its window (pending,
`margins:step_centring`). At typical the
closed loop (`make trim`) picks code 11, which is also the best-centring
code. The datasheet (`doc/datasheet.rst`) gives every row with its source,
the code's margin at every corner and crossing, and the calibration's floor,
from the same runs.

The constants of the logic come from the typical block runs of
`scripts/block_runs.py` on the four extracted blocks and are listed, with
their sources, at the head of the generated `rtl/calib_constants_pkg.sv`;
the model's typical parameters, from the same runs, are in the generated
`model/model_params_pkg.sv`. The real-number model (`model/`) takes the tank
as C(k) = Cfix (1 + m) + Cmos (1 + s) + Cu + k Clsb (1 + mu m), with mu the
share of the MIM spread that a bank step follows, f0 = 1 / (2 pi sqrt(Ld
C(k))), and the gain G0 Hin(f) / (1 + jQ (f/f0 - f0/f)), where Hin is the
input loop's pull and Q and G0 follow the tank's losses. The model bench
fits it at each corner to codes 0 and 31 and the two ramp counts on the
extracted blocks, and compares its gain peak with the transistors' at codes
8, 16 and 24. The logic bench closes the logic around the model over 117
points of MIM and MOS-gate spread, with 36 fault and reset cases, and
checks at every case that the clock gate closes in amplify mode, that
AMP_EN and DONE rise one clock after it closes, and that no output moves
while it is closed.

The trim bench makes the logic's clock in the event domain (an XSPICE d_osc
into the logic's d_cosim), because no analog block reads the clock; this is
a deviation from the specification's clocks "through a real source impedance
with real edges", recorded in `doc/design_review.rst` (R4-16) with the run of
`make clock-check` that shows the code, counts and supply equal to the
former analog clock's at the five corners (`doc/notes/trim-event-clock.md`).

## 3. Use

Two commands do all of the set-up on a fresh machine of this project's kind
(the tools below installed) and run the main jobs:

| command     | what it does |
|-------------|--------------|
| `make trim` | installs the Python packages it imports (numpy, pytest, pytest-xdist, matplotlib), builds the logic image and the layouts, and runs the closed loop at typical on the extracted blocks: the calibration transient picks the code, then AC and .noise at that code; prints the code and every figure of the rows |
| `make test` | installs the same packages, builds from source (the logic image, the four layouts and their extraction), runs the typical block runs and the constants package beside the tests (`pytest` on four workers, the Icarus testbench), then `signoff run` on each configuration in `signoff/`, side by side, and prints `signoff/pending`; this is what `.ci/run` calls |

The other targets are listed in the following table. Only `make flow` is
also part of CI, through the flow bench.

| command | what it does |
|---------|--------------|
| `make package` | reruns the typical block runs and rewrites the generated `rtl/calib_constants_pkg.sv` and `model/model_params_pkg.sv` |
| `make crossings` | runs the closed loop (the trim bench) and the rf, stab, timer, comparator and step benches at the 23 corners of `signoff/crossings/crossings.toml` (tt, the crossings of the specification's ranges that the five corners do not pair, sf and fs at both temperatures, supplies and MIM corners) in one `signoff sim` run, then writes the table of every row at every crossing (`scripts/crossings_table.py`, `build/crossings/table.md`); outside CI, recorded in `doc/notes/corner-crossings.md` |
| `make clock-check` | runs the trim bench with its event-domain clock and with the former analog PULSE clock at the five locked corners (`signoff/clock/clock.toml`) and compares the code, counts, DONE time and supply (`scripts/clock_check.py`); outside CI, recorded in `doc/notes/trim-event-clock.md` |
| `make model-sweep` | closes the logic around the real-number model over a grid of 49 MIM spreads (-12 to +12%) by 41 MOS-gate spreads (-10 to +10%) and records the code and centre error at every point in `doc/model_sweep.csv` and `doc/model_sweep.png` |
| `make flow` | runs the logic through the stock OpenROAD flow (`flow/run.sh`, sky130hd, slow and fast corners) and prints the worst slacks, the route violations and the logic's power at the fast corner while calibrating and in amplify mode, from the routed netlist's own activity in a gate-level run (`flow/activity_tb.sv`) |
| `make layout`, `make extract` | draw every block with its Magic script (`layout/NAME.tcl`, in `build/layout/NAME/`) and extract each as sign-off simulates it (`build/extracted/NAME.spice`); `make doc/NAME_layout.png` draws its picture |
| `make datasheet RUN="..." CROSSINGS_RUN="..."` | rewrites the datasheet's generated tables and plots (`doc/datasheet_*.rst`, `doc/datasheet_*.png`) from `build/signoff` and, for the code's margin at the crossings, `build/crossings`, naming both runs |

## 4. Tools

The project needs the sign-off command `signoff` (installed on the machine,
`signoff help`). It judges every row of the specification at the five corners
and over the mismatch samples, and each drawn block's DRC, LVS and extraction.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list `signoff/pending`, which CI prints.
It also needs ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog 13,
Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic,
Netgen, KLayout, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with
pytest, pytest-xdist, numpy and matplotlib (installed by both commands).

## 5. Files

| folder | contents |
|--------|----------|
| `circuit/` | the analog blocks, one subcircuit a file |
| `layout/` | one Magic script a drawn block (`core.tcl`, `timer.tcl`, `comparator.tcl`, `biasmirror.tcl`), each drawing from the kit's device generators, and `draw.tcl`, the helpers they share |
| `rtl/` | calibration logic and its clock gate (`clock_gate.sv`); `calib_constants_pkg.sv` is generated by `scripts/gen_constants.py` from `scripts/block_runs.py` |
| `model/` | real-number SystemVerilog model: `tank_model.sv` (tank, input loop and gain), `ramp_timer_model.sv` (references, timer and comparator), `toplark_model.sv`; `model_params_pkg.sv` is generated by `scripts/gen_model_params.py` from the typical block runs |
| `flow/` | the logic's ORFS configuration, constraints, the flow script `run.sh` and the gate-level activity bench `activity_tb.sv` |
| `benches/` | ngspice decks (among them the blocks' own, `timer_block.sp` and `biasmirror.sp`), the trim bench (`trim.py`), the model bench (`model.py`, `model_fit.py`, `model_tb.sv`), the logic benches (`logic.py`, `logic_tb.sv`, `logic_reset_tb.sv`), the post script of the sweeps (`sweep.py`) and the measurements (`rfmeas.py`, `out_wiring.py`) |
| `signoff/` | the sign-off configurations (`toplark.toml`, the whole circuit; `core.toml`, `timer.toml`, `comparator.toml` and `biasmirror.toml`, the drawn blocks), the whole circuit's cells (`drawn.toml`), the locked limits, the drawn blocks' corners (`blocks.limits.toml`) and the pending list; outside CI, `crossings/crossings.toml` (make crossings) and `clock/clock.toml` (make clock-check) |
| `scripts/` | the block runs and the generators of the constants and model packages, the datasheet's parts (`datasheet.py`), the crossings' table (`crossings_table.py`), the clock comparison (`clock_check.py`) and the plots |
| `tests/` | pytest tests, the Icarus testbench, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet (`datasheet.rst` and its generated parts), design review table, design notes, the model sweep and the pictures |
