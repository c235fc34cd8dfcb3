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
              M2 cascode, 60 um, L 0.25 um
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
| `bank`       | OUT B0 B1 B2 B3 B4 VDD VSS                                     | 31 identical slices (bit k has 2^k), each a MIM unit, an nfet switch and a pfet pull-up; 24 fixed units; bit-line decoupling |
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

RESULTS

## 3. Use

Two commands do all of the set-up on a fresh machine of this project's kind
(the tools below installed) and run the main jobs:

| command     | what it does |
|-------------|--------------|
| `make trim` | installs the Python packages it imports (numpy, pytest), builds the logic image and the layout, and runs the closed loop at typical on the extracted core: the 40 us calibration transient picks the code, then AC and .noise at that code; prints the code and every figure of the rows |
| `make test` | installs the same packages, builds from source (the logic image, the layout and its extraction, the typical block runs and the constants package), runs the tests (`pytest`, the Icarus testbench), then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`; this is what `.ci/run` calls |

`make package` reruns the typical block runs and rewrites the generated
`rtl/calib_constants_pkg.sv`. `make crossings` runs each block's bench at the
crossings of the specification's ranges that the five corners do not pair
(`signoff/crossings/crossings.toml`, outside CI; the figures are recorded in
`doc/notes/corner-crossings.md`).

## 4. Tools

The project needs the sign-off command `signoff` (installed on the machine,
`signoff help`). It judges every row of the specification at the five corners
and over the mismatch samples, and the drawn core's DRC, LVS and extraction.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list `signoff/pending`, which CI prints.
It also needs ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog 13,
Yosys, Magic, Netgen, KLayout, the SKY130 kit under `$PDK_ROOT`, GNU make and
Python 3 with pytest and numpy (installed by both commands).

## 5. Files

| folder | contents |
|--------|----------|
| `circuit/` | the analog blocks, one subcircuit a file |
| `layout/` | `core.tcl`, the Magic script that draws the core from the kit's generators |
| `rtl/` | calibration logic; `calib_constants_pkg.sv` is generated by `scripts/gen_constants.py` from `scripts/block_runs.py` |
| `benches/` | ngspice decks, the trim bench (`trim.py`), the post script of the sweeps (`sweep.py`) and the measurements (`rfmeas.py`, `out_wiring.py`) |
| `signoff/` | the sign-off configurations (`toplark.toml`, the whole circuit; `core.toml`, the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus testbench, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review table, design notes and the layout picture |
