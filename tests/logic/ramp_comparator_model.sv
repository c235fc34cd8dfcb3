// =============================================================================
// ramp_comparator_model.sv: behavioral reference ramps and comparator
// =============================================================================

`timescale 1ns / 1ps

// Each cap charges linearly from VSS while it is steered, and crosses VL and
// VH so that the time between the crossings is count x 10 ns (a count on both
// clock edges of 50 MHz). The comparison is sampled on a 1 ns grid offset
// from the clock edges, so that no crossing lands on an edge, and reaches CMP
// after DELAY_NS. Far from a crossing the sampling skips whole nanoseconds.
module ramp_comparator_model #(
  parameter real DELAY_NS = 25.0
) (
  input  logic stm,
  input  logic sts,
  input  logic sels,
  input  logic refh,
  input  logic cmpen,
  output logic cmp
);

  localparam real VL          = 0.9;
  localparam real VH          = 1.3;
  localparam real COUNT_NS    = 10.0;
  localparam real GRID_OFFSET = 0.37;

  // faults
  localparam int NONE        = 0;
  localparam int STUCK_LOW   = 1;
  localparam int STUCK_HIGH  = 2;
  localparam int START_HIGH  = 3;  // high from enable until hold after release
  localparam int EARLY_RISE  = 4;  // high from release until hold after it
  localparam int LATE        = 5;  // ramp starts hold after release

  // set by the testbench
  real count_mim = 400.0;
  real count_mos = 400.0;
  int  fault     = NONE;
  bit  fault_mim = 1'b0;
  bit  fault_mos = 1'b0;
  real hold_ns   = 0.0;

  real  mim_start = 0.0;
  real  mos_start = 0.0;
  logic compare   = 1'b0;
  real  step_ns   = 1.0;

  always @(posedge stm) mim_start = $realtime;
  always @(posedge sts) mos_start = $realtime;

  // comparison now, and the whole nanoseconds it is sure to hold
  task automatic evaluate();
    logic faulty;
    logic charging;
    real  count;
    real  elapsed;
    real  volts;
    real  vref;
    real  slope;

    faulty   = sels ? fault_mos : fault_mim;
    charging = sels ? sts : stm;
    count    = sels ? count_mos : count_mim;
    elapsed  = $realtime - (sels ? mos_start : mim_start);
    vref     = refh ? VH : VL;
    slope    = (VH - VL) / (count * COUNT_NS);
    step_ns  = 1.0;

    if (faulty && fault == STUCK_LOW) begin
      compare = 1'b0;
    end else if (faulty && fault == STUCK_HIGH) begin
      compare = 1'b1;
    end else if (!cmpen) begin
      compare = 1'b0;
    end else if (faulty && fault == START_HIGH && (!charging || elapsed < hold_ns)) begin
      compare = 1'b1;
    end else if (!charging) begin
      compare = 1'b0;
    end else if (faulty && fault == EARLY_RISE && elapsed < hold_ns) begin
      compare = 1'b1;
    end else begin
      if (faulty && fault == LATE) elapsed = elapsed - hold_ns;
      volts   = (elapsed > 0.0) ? elapsed * slope : 0.0;
      compare = volts > vref;
      if (!compare && elapsed > 0.0)
        step_ns = (((vref - volts) / slope) > 3.0) ? $floor((vref - volts) / slope) - 1.0 : 1.0;
    end
  endtask

  initial begin
    #(GRID_OFFSET);
    forever begin
      evaluate();
      #(step_ns);
    end
  end

  initial cmp = 1'b0;
  always @(compare) cmp <= #(DELAY_NS) compare;

endmodule
