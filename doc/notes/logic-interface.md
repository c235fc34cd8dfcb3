# Calibration logic: interface and cosimulation

The calibration logic is `calib_logic` (rtl/). It times the MIM and the MOS
reference ramps on both edges of the 50 MHz clock and turns the two counts into
the bank code. For ngspice it is wrapped by `calib_cosim`, compiled by
`make logic` into `build/rtl/calib.vvp`, and instanced through the subcircuit
`calib_logic` in `benches/calib_logic.spice`.

## 1. Modules

The RTL is split into one module a file, as listed below.

| module | file | does |
|---|---|---|
| `calib_constants_pkg` | calib_constants_pkg.sv | search weights A32, B32, K32, MU256, STEP0 (generated) |
| `synchronizer` | synchronizer.sv | two-flop synchronizer with asynchronous reset |
| `crossing_counter` | crossing_counter.sv | one clock edge's synchronizer, crossing detector and counter |
| `code_search` | code_search.sv | shift-add weighting and 5-step rounding search |
| `calib_logic` | calib_logic.sv | reset and CAL synchronizers, sequence, watchdog, window check, registered outputs |
| `calib_cosim` | calib_cosim.sv | one input and one output vector for d_cosim |

## 2. Ports

`calib_logic` has the ports below. Every output is registered.

| port | dir | reset | function |
|---|---|---|---|
| clk | in | | 50 MHz clock |
| rstn | in | | reset, active low, asserted asynchronously, released on the clock |
| cal | in | | high at the reset's release: calibrate; low: amplify with code 16 |
| cmp | in | | comparator output, asynchronous |
| code[4:0] | out | 16 | bank code |
| amp_en | out | 0 | amplify mode |
| stm | out | 0 | IREF onto the MIM reference |
| sts | out | 0 | IREF onto the MOS reference |
| rst | out | 1 | both references held at VSS |
| sels | out | 0 | RAMP from the MOS reference |
| refh | out | 0 | VREF = VH |
| cmpen | out | 0 | comparator enabled |
| done | out | 0 | calibration over, amplify mode |
| err | out | 0 | watchdog or count window failed, code kept at 16 |

`calib_cosim` has `inputs[3:0]` = {CLK, RSTN, CAL, CMP} and `outputs[13:0]` =
{CODE0, CODE1, CODE2, CODE3, CODE4, AMP_EN, STM, STS, RST, SELS, REFH, CMPEN,
DONE, ERR}. d_cosim gives the first node of a connection list to the MSB, so
the lists in the subcircuit are written in the port order of the SPICE cell.

The SPICE subcircuit has the ports `CLK RSTN CAL CMP CODE0 CODE1 CODE2 CODE3
CODE4 AMP_EN STM STS RST SELS REFH CMPEN DONE ERR VDD VSS`. CMP passes one
sky130_fd_sc_hd__buf_2 and every output leaves through one.

## 3. Sequence

After the reset's release and four clocks, CAL is sampled. For each reference
(MIM, then MOS) the logic holds the cap at VSS with VREF = VL and the
comparator enabled for 16 clocks, then releases the reset and steers IREF onto
the cap. The rising-edge detector's first synchronized rise sets REFH. Each
edge counts its own clocks from its first rise to its second, and the count
is their sum (10 ns resolution, odd sums possible). A sum outside 256 to 640,
or a ramp still unfinished 1536 clocks after the release, sets ERR and goes to
amplify mode with code 16. After the MOS ramp the search runs for 16 clocks.

A CMP that is already high when counting is enabled gives no first rise: the
ramp then either rises normally after CMP falls or ends on the watchdog. A
CMP that rises at the release starts the count early and ends on the count
window.

## 4. Constants

`scripts/gen_constants.py IN.json OUT.sv` writes the package. IN.json holds
six entries, each an object with `value` and `source`:

```json
{"nmim0": {"value": 400,   "source": "..."},
 "nmos0": {"value": 400,   "source": "..."},
 "a":     {"value": 28.0,  "source": "..."},
 "b":     {"value": 3.8,   "source": "..."},
 "mu":    {"value": 1.125, "source": "..."},
 "k0":    {"value": 16.0,  "source": "..."}}
```

The search keeps the largest k with
(32k - 16) W <= 256 (K32 - A32 Nmim - B32 Nmos), W = MU256 Nmim + STEP0
(logic-step-scaling.md). The generator rounds half up, A32 = 32a,
B32 = 32b Nmim0/Nmos0, MU256 = 256 mu, K32 = 32 k0 Nmim0 + A32 Nmim0 +
B32 Nmos0 and STEP0 = (256 - MU256) Nmim0. It refuses a missing entry, a
value that is not a finite number, typical counts outside the count window,
mu outside 0.5 to 2, k0 outside 0 to 31, and constants for which a register
of `code_search` would overflow, or W would not stay positive, at counts
256 to 640.
`make constants` runs `scripts/block_runs.py` (typical block runs) into
`build/constants/typical.json` and writes the package under `build/constants/`;
`make package` copies it over the committed `rtl/calib_constants_pkg.sv`.
`tests/cases/logic_constants_plan.json` keeps the design estimates that came
before the block runs, for the generator's own tests.

## 5. Run folder for ngspice

A deck that instances `calib_logic` must read the kit's
`sky130_fd_sc_hd.spice`, and its run folder must hold a link named `calib.vvp`
to `build/rtl/calib.vvp`. ngspice lowers the case of the path in `sim_args`.
One ngspice transient per process: a second one with the Icarus device hangs.
The transient needs a maximum step: `tran 0.2n 30u 0 2n` ran in about a minute
at tt, while the same run without a maximum step took 3.4 minutes with four
times the points.
