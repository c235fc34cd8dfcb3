// =============================================================================
// logic_reset_tb.sv: calib_logic outputs known through and after reset
// =============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real CLOCK_NS     = 20.0;
  localparam int  RESET_CLOCKS = 8;
  localparam int  RUN_CLOCKS   = 4000;   // past both watchdogs, into amplify
  localparam int  OUTPUTS      = 14;

  logic       clk      = 1'bx;
  logic       rstn     = 1'bx;
  logic       cal      = 1'bx;
  logic       cmp      = 1'bx;
  logic       clock_on = 1'b0;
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

  always #(CLOCK_NS / 2.0) if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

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

  // ---------------------------------------------------------------------------
  // unknown outputs, each counted once a phase
  // ---------------------------------------------------------------------------

  int    reset_unknown = 0;
  bit    seen[OUTPUTS];
  string phase;

  function automatic string output_name(input int index);
    case (index)
      0, 1, 2, 3, 4: return $sformatf("code[%0d]", 4 - index);
      5:             return "amp_en";
      6:             return "stm";
      7:             return "sts";
      8:             return "rst";
      9:             return "sels";
      10:            return "refh";
      11:            return "cmpen";
      12:            return "done";
      default:       return "err";
    endcase
  endfunction

  // Bit by bit: Icarus 13's $isunknown of a concatenation answered 1 for
  // known bits here.
  task automatic check_outputs();
    logic [OUTPUTS-1:0] bits;
    bits = {code, amp_en, stm, sts, rst, sels, refh, cmpen, done, err};
    for (int index = 0; index < OUTPUTS; index++) begin
      if ((bits[OUTPUTS - 1 - index] === 1'bx || bits[OUTPUTS - 1 - index] === 1'bz)
          && !seen[index]) begin
        seen[index] = 1'b1;
        reset_unknown++;
        $display("FAIL %s: %s is %b at %0t", phase, output_name(index), bits[OUTPUTS - 1 - index],
                 $time);
      end
    end
  endtask

  task automatic new_phase(input string name);
    phase = name;
    foreach (seen[index]) seen[index] = 1'b0;
  endtask

  task automatic report_phase();
    int count;
    count = 0;
    foreach (seen[index]) count += seen[index];
    $display("%-4s %-42s unknown outputs %0d  code %0d done %b err %b",
             (count == 0) ? "ok" : "FAIL", phase, count, code, done, err);
  endtask

  // checked 1 ns after each clock edge, or each nanosecond with no clock
  task automatic watch_clocks(input int clocks);
    repeat (2 * clocks) begin
      @(clk);
      #1.0 check_outputs();
    end
  endtask

  task automatic watch_time(input int nanoseconds);
    repeat (nanoseconds) begin
      #1.0 check_outputs();
    end
  endtask

  // ---------------------------------------------------------------------------
  // power-up, then each legal level of CAL and CMP
  // ---------------------------------------------------------------------------

  task automatic run_level(input logic cal_level, input logic cmp_level);
    string levels;
    levels = $sformatf("cal %b cmp %b", cal_level, cmp_level);

    new_phase({"in reset, ", levels});
    @(negedge clk);
    #3.0 rstn = 1'b0;
    cal = cal_level;
    cmp = cmp_level;
    watch_clocks(RESET_CLOCKS);
    report_phase();

    new_phase({"after release, ", levels});
    @(negedge clk);
    #3.0 rstn = 1'b1;
    watch_clocks(RUN_CLOCKS);
    report_phase();
  endtask

  initial begin
    // every input unknown, no clock
    #100.0;

    new_phase("in reset, inputs X, no clock");
    rstn = 1'b0;
    watch_time(100);
    report_phase();

    new_phase("in reset, inputs X, clock running");
    clock_on = 1'b1;
    watch_clocks(RESET_CLOCKS);
    report_phase();

    // first release straight from power-up
    new_phase("after release from power-up, cal 0 cmp 0");
    cal = 1'b0;
    cmp = 1'b0;
    @(negedge clk);
    #3.0 rstn = 1'b1;
    watch_clocks(RUN_CLOCKS);
    report_phase();

    run_level(1'b0, 1'b0);
    run_level(1'b0, 1'b1);
    run_level(1'b1, 1'b0);
    run_level(1'b1, 1'b1);

    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
