# The logic's power in amplify mode: the clock tree, not the gate

With the counters, search and state on the kit's clock gate
(`sky130_fd_sc_hd__dlclkp_1`, `rtl/clock_gate.sv`), 18 sinks stay on the free
clock in amplify mode: the reset and CAL synchronizers, the output registers
(AMP_EN, DONE, the timer controls, CMPEN), the code and ERR, and the gate.
Each figure below is `amplify_power_uw` of `bash flow/run.sh` (fast corner,
ff -40 C 1.95 V, min RC, activity of 10 us of amplify mode from the routed
netlist's gate-level run), on the working tree of this change, one flow run
a line.

| clock tree | amplify mode | of which clock | hold slack, fast |
|---|---|---|---|
| the platform's CTS (clkbuf_16 only, latency balanced) | 182.4 uW | 142.2 uW | 0.083 ns |
| clkbuf_2, 4 and 8 | 116.6 uW | 76.5 uW | 0.077 ns |
| clkbuf_2 and 4, clkbuf_4 root, no dummy loads | 85.9 uW | 45.9 uW | -0.022 ns |
| the same without insertion delay for the gate (kept) | 57.2 uW | 17.2 uW | 0.207 ns |

Cause: the gate closed the gated branch (its buffers drew nothing in the
report), but the free branch carried a root buffer, three buffers for its 17
flops and six or seven delay buffers in series, which CTS inserts to match
the free flops' latency to the gated branch's; with clkbuf_16 each drew
about 11 uW at 50 MHz. With smaller buffers the delay chain also overshot:
the free flops took their clock 0.27 ns after the gated search's code
register, and the code's path held by -0.022 ns at the fast corner.

Fix (`flow/config.mk`, CTS_ARGS): clkbuf_2 and clkbuf_4 with a clkbuf_4
root, no dummy loads, and `-no_insertion_delay`, so the gate is an ordinary
sink of the free branch and no delay chain is built. The gated branch then
takes its clock later than the free one, which the hold repair covers on
the data paths (none of which moves in amplify mode). What is left is the
free flops' own clock power, 40.0 uW of the 57.2.

The tool's default activity is no estimate of either mode once the clock is
gated (it gave 77.9 uW, against 922 uW from the calibration's own activity),
so the flow bench prints both modes from gate-level activity
(`calibrate_power_uw`, `amplify_power_uw`), and the default-activity figure
is gone.
