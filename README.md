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
              M2 cascode, 50 um
 RFIN ─Lg 3.7 nH─ GX ─Cdc 3 pF─ G ─ M1, 300 um
                                │   S ─ Ls 0.34 nH ─ VSS
                                Rb 20 kohm ◄── VB ◄── biasmirror ◄── DUMP
 IREF 1 uA ─► timer steering ─┬─► DUMP (mirror input, always on)
                              ├─► TMIM: 697 MIM units, 10 pF ─┐
                              └─► TMOS: nfet gates, 10 pF  ───┴─ select ─► RAMP ─┐
 VL 0.9 V | VH 1.3 V ─ select ─► VREF ──────────────────────────────────► comparator ─► CMP
 CMP ─► calibration logic (two-edge counts, watchdog, rounding search) ─► B0..B4, AMP_EN, timer controls
```

The blocks are one SPICE subcircuit a file under `circuit/`; their ports are
listed in the following table.

| cell         | ports                                                         | contents |
|--------------|---------------------------------------------------------------|----------|
| `lna`        | GX S OUT VB VDD VSS                                            | M1, M2, Cdc, Rb, Rdeq |
| `bank`       | OUT B0 B1 B2 B3 B4 VDD VSS                                     | 1, 2, 4, 8, 16 MIM units with nfet switches, 31 fixed units |
| `coils`      | A B (parameter l)                                              | L with series R, Q = 10 at 4 GHz |
| `biasmirror` | IIN VB EN VDD VSS                                              | input diode, two-stage ratio, replica of M1 |
| `refpair`    | TMIM TMOS VSS                                                  | 10 pF MIM and 10 pF nfet-gate references |
| `timer`      | IREF TMIM TMOS RAMP VL VH VREF DUMP STM STS RST SELS REFH VDD VSS | transmission-gate steering and selects, resets |
| `comparator` | INP INN OUT EN VDD VSS                                         | 5-transistor OTA with mirrored tail, inverter |
| `wires`      | RFIN GX S OUT IREF TMIM TMOS RAMP VREF VSS                     | estimated wire loads |
| `toplark`    | RFIN OUT IREF VL VH CMP B0..B4 AMP_EN STM STS RST SELS REFH CMPEN VDD VSS | top level |

The calibration logic is SystemVerilog under `rtl/`. In the benches it runs in
Icarus through ngspice's d_cosim, and each of its outputs reaches its gate
through the kit's `sky130_fd_sc_hd__buf_2`.

## 2. Results

The figures below are from `signoff run signoff/toplark.toml` in `.ci/run` on
a clean clone of commit c6180db (its
`spec/table.md`), on the schematic of every block with estimated wire loads,
at the five locked corners (tt; ss_cold and ss_hot at 1.71 V; ff_cold and
ff_hot at 1.89 V; -40 C and 85 C, each paired with the MIM high or low corner)
and, for the mismatch row, 20 fixed-seed samples at tt. The core is not drawn
yet, so no figure is from an extracted layout, and the model, the logic bench
and the flow are not built yet. The run's verdict is SIGNOFF OPEN: the rows
that fail are on the pending list.

| row | limit | worst | where | range over the corners | status |
|---|---|---|---|---|---|
| f_peak, gain peak after trim | 3.88 to 4.12 GHz | 3.944 GHz | ff_cold | 3.944 to 4.016 | met |
| loop_tt, gain peak after the closed loop at tt | 3.88 to 4.12 GHz | 3.999 GHz | tt | | met |
| loop_done, calibration ran to amplify mode | 1 | 1 | | 1 at every corner | met |
| gain_4g, gain at 4.0 GHz | >= 8 dB | 23.2 dB | ss_hot | 23.2 to 26.0 | met |
| bw_3db, -3 dB bandwidth | >= 700 MHz | 838 MHz | ss_cold | 838 to 1037 | met |
| s11_4g | <= -7 dB | -14.2 dB | ff_hot | -23.5 to -14.2 | met |
| nf_4g, noise figure from .noise | <= 5.5 dB | 2.37 dB | ss_hot | 1.26 to 2.37 | met (stretch 4.5 dB met) |
| cal_code, code against the best-centring code | <= 1 LSB | 2 LSB | ff_cold | 0 to 2 | missed, pending |
| cal_code_mismatch, 20 samples at tt | <= 1 LSB | 0 LSB | | 0 in every sample | met |
| idd_amp, amplify-mode supply at tt | <= 8 mA | 5.74 mA | tt | | met |
| bank_step, step at the trimmed code | 0.6 to 1.0% | 0.941% | ss_cold | 0.666 to 0.941 | met |
| stability, least mu 0.1 to 20 GHz | >= 1 | 1.0042 | ff_cold | 1.0042 to 1.0055 | met |
| iip3 (stretch, schematic two-tone run) | >= -12 dBm | -3.9 dBm | ff_cold | -3.9 to -0.1 | met on the schematic |
| model_fc, logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | | | | not built yet, pending |

The project's own rows cover the design-review findings
(`doc/design_review.rst`). All are met except the junction share of the tank,
3.09% at ss_hot against a budget of 2.5%.

| row | limit | worst | where |
|---|---|---|---|
| m1_on, M1's drain current (DR-1) | >= 3000 uA | 5027 uA | ss_cold |
| iref_peak, IREF during calibration (DR-8) | <= 1.6 V | 1.324 V | ss_hot |
| timer_*_reach, TMIM, TMOS, RAMP, VREF (DR-2) | >= 1.35 V | 1.416 V | ss_cold |
| timer_leak_mim, timer_leak_mos | <= 1 nA | 0.016 nA | ff_hot |
| cmp_offset_diff (DR-7) | <= 0.5 mV | 0.087 mV | ss_cold |
| cmp_delay_diff (DR-7) | <= 2 ns | 0.42 ns | ff_cold |
| cmp_current | <= 20 uA | 14.3 uA | ff_hot |
| junction_share (DR-5) | <= 2.5% | 3.09% | ss_hot, pending |

At typical, the closed loop (`make trim`) picks code 16, which is also the
best-centring code, and DONE rises 24.8 us into the run (reset is released at 0.2 us).
A trim run takes about 2.6 minutes of one core alone and about 3.5 minutes
with eight runs in parallel. The constants of the logic come from the typical
block runs of `scripts/block_runs.py`: Nmim0 = 410.2, Nmos0 = 407.3 counts,
a = 36.74 and b = 0.94 LSB, k0 = 16.21.

`.ci/run` on a clean clone of commit c6180db, on 8 cores, took 11 minutes
9 seconds: about a minute and a half for the constants and the tests, the
rest for `signoff run`, whose 25 trim runs (five corners and 20 samples)
dominate.

## 3. Use

Two commands do all of the set-up on a fresh machine of this project's kind
(the tools below installed) and run the main jobs:

| command     | what it does |
|-------------|--------------|
| `make trim` | installs the Python packages it imports (numpy, pytest), builds the logic image and runs the closed loop at typical: the 40 us calibration transient picks the code, then AC and .noise at that code; prints the code and every figure of the rows |
| `make test` | installs the same packages, builds from source (the logic image, the typical block runs and the constants package), runs the tests (`pytest`, the Icarus testbench), then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`; this is what `.ci/run` calls |

`make package` reruns the typical block runs and rewrites the generated
`rtl/calib_constants_pkg.sv`.

## 4. Tools

The project needs the sign-off command `signoff` (installed on the machine,
`signoff help`). It judges every row of the specification at the five corners
and over the mismatch samples. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure is on the pending list
`signoff/pending`, which CI prints. It also needs ngspice 45 (with d_cosim and
Icarus's ivlng), Icarus Verilog 13, Yosys, the SKY130 kit under `$PDK_ROOT`,
GNU make and Python 3 with pytest and numpy (installed by both commands).

## 5. Files

| folder | contents |
|--------|----------|
| `circuit/` | the analog blocks, one subcircuit a file |
| `rtl/` | calibration logic; `calib_constants_pkg.sv` is generated by `scripts/gen_constants.py` from `scripts/block_runs.py` |
| `benches/` | ngspice decks, the trim bench (`trim.py`) and its measurements (`rfmeas.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus testbench, and test inputs (`tests/cases/`) |
| `doc/` | design review table and design notes |
