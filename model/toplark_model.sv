// =============================================================================
// toplark_model.sv: real-number model of the Toplark IP
// =============================================================================

`timescale 1ns / 1ps

module toplark_model (
  input  real        mim_spread,
  input  real        mos_spread,
  input  real        frequency,
  input  logic [4:0] code,
  input  logic       amp_en,
  input  logic       stm,
  input  logic       sts,
  input  logic       rst,
  input  logic       sels,
  input  logic       refh,
  input  logic       cmpen,
  output logic       cmp,
  output real        ramp,
  output real        capacitance,
  output real        centre,
  output real        quality,
  output real        gain_db
);

  tank_model tank (
    .mim_spread  (mim_spread),
    .mos_spread  (mos_spread),
    .code        (code),
    .frequency   (frequency),
    .capacitance (capacitance),
    .centre      (centre),
    .quality     (quality),
    .gain_db     (gain_db)
  );

  ramp_timer_model timer (
    .mim_spread (mim_spread),
    .mos_spread (mos_spread),
    .amp_en     (amp_en),
    .stm        (stm),
    .sts        (sts),
    .rst        (rst),
    .sels       (sels),
    .refh       (refh),
    .cmpen      (cmpen),
    .ramp       (ramp),
    .cmp        (cmp)
  );

endmodule
