// =============================================================================
// calib_cosim.sv: calib_logic with one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

// A d_cosim instance maps its connection lists to these two ports in order,
// and each list's first node to the vector's MSB.
module calib_cosim (
  input  logic [3:0]  inputs,
  output logic [13:0] outputs
);

  logic       clk;
  logic       rstn;
  logic       cal;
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

  // [CLK RSTN CAL CMP]
  assign {clk, rstn, cal, cmp} = inputs;

  // [CODE0 CODE1 CODE2 CODE3 CODE4 AMP_EN STM STS RST SELS REFH CMPEN DONE ERR]
  assign outputs = {code[0], code[1], code[2], code[3], code[4],
                    amp_en, stm, sts, rst, sels, refh, cmpen, done, err};

  calib_logic u_logic (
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

  // the logic's own counts for the trim bench, once, when DONE rises
  // (this wrapper is simulated only; the bench reads the line from its log)
  always @(posedge done)
    $display("calib_counts count_mim=%0d count_mos=%0d", u_logic.count_mim, u_logic.count_mos);

endmodule
