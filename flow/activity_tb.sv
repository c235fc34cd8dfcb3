// =============================================================================
// activity_tb.sv: the routed logic's activity, calibrating and in amplify mode
// =============================================================================
// The routed netlist (kit cell models, unit delay) closes the loop around the
// real-number model at its typical parameters, as the logic bench's typical
// case does. The VCD covers one window, so that OpenSTA's power report reads
// the activity of that mode alone: +window=calibrate from the reset's release
// to DONE, +window=amplify 10 us of amplify mode after DONE.

`timescale 1ns / 1ps

module activity_tb;
  import model_params_pkg::*;

  localparam real CLOCK_NS       = 1.0e9 / CLOCK_HZ;
  localparam int  TIMEOUT        = 4000;   // clocks, release to DONE
  localparam int  SETTLE_CLOCKS  = 8;      // after DONE, before the window
  localparam int  WINDOW_CLOCKS  = 500;    // 10 us of amplify mode

  logic       clk  = 1'b0;
  logic       rstn = 1'b0;
  logic       cal  = 1'b1;
  logic       cmp;
  logic [4:0] code;
  logic       amp_en;
  logic       stm;
  logic       sts;
  logic       rst;
  logic       sels;
  logic       refh;
  logic       cmpen;
  logic       done;
  logic       err;

  real        mim_spread = 0.0;
  real        mos_spread = 0.0;
  real        frequency  = REFERENCE_HZ;
  real        ramp;
  real        capacitance;
  real        centre;
  real        quality;
  real        gain_db;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  calib_logic dut (
    .clk    (clk),
    .rstn   (rstn),
    .cal    (cal),
    .cmp    (cmp),
    .code   (code),
    .amp_en (amp_en),
    .stm    (stm),
    .sts    (sts),
    .rst    (rst),
    .sels   (sels),
    .refh   (refh),
    .cmpen  (cmpen),
    .done   (done),
    .err    (err)
  );

  toplark_model model (
    .mim_spread  (mim_spread),
    .mos_spread  (mos_spread),
    .frequency   (frequency),
    .code        (code),
    .amp_en      (amp_en),
    .stm         (stm),
    .sts         (sts),
    .rst         (rst),
    .sels        (sels),
    .refh        (refh),
    .cmpen       (cmpen),
    .cmp         (cmp),
    .ramp        (ramp),
    .capacitance (capacitance),
    .centre      (centre),
    .quality     (quality),
    .gain_db     (gain_db)
  );

  initial begin
    string vcd;
    string window;
    int    clocks;
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "+vcd=FILE names the activity file");
    if (!$value$plusargs("window=%s", window) || !(window == "calibrate" || window == "amplify"))
      $fatal(1, "+window=calibrate or +window=amplify names the window");

    // the calibrate window opens on a falling edge, 2.9 ns before the release
    repeat (4) @(posedge clk);
    @(negedge clk);
    if (window == "calibrate") begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
    #2.9 rstn = 1'b1;

    clocks = 0;
    while (done !== 1'b1 && clocks < TIMEOUT) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) $fatal(1, "no DONE %0d clocks after the release", TIMEOUT);
    if (err !== 1'b0) $fatal(1, "ERR high at DONE");
    if (window == "calibrate") begin
      @(negedge clk);
      $dumpall;
      $display("window_us = %.3f", clocks * CLOCK_NS / 1000.0);
    end else begin
      repeat (SETTLE_CLOCKS) @(posedge clk);
      // from a clock's falling edge, whole periods
      @(negedge clk);
      $dumpfile(vcd);
      $dumpvars(0, dut);
      repeat (WINDOW_CLOCKS) @(negedge clk);
      $dumpall;
      $display("window_us = %.3f", WINDOW_CLOCKS * CLOCK_NS / 1000.0);
    end
    $display("code = %0d", code);
    $finish;
  end

endmodule
