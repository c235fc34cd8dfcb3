// =============================================================================
// clock_gate.sv: latch-based clock gate, the kit's sky130_fd_sc_hd__dlclkp
// =============================================================================

`timescale 1ns / 1ps

// The enable is latched while the clock is low, so a change of the enable
// after a rising edge can neither cut that high phase short nor add an edge.
// Synthesis takes the kit's integrated gate; simulation takes the same
// function, so the RTL benches and the d_cosim image see its edges.
module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_gate (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated_clock)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clock) enable_latched = enable;
  end

  assign gated_clock = clock & enable_latched;
`endif

endmodule
