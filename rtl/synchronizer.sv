// =============================================================================
// synchronizer.sv: two-flop synchronizer, asynchronous reset
// =============================================================================

`timescale 1ns / 1ps

module synchronizer #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clock,
  input  logic reset_n,
  input  logic data,
  output logic synced
);

  logic metastable;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      metastable <= RESET_VALUE;
      synced     <= RESET_VALUE;
    end else begin
      metastable <= data;
      synced     <= metastable;
    end
  end

endmodule
