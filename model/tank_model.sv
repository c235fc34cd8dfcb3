// =============================================================================
// tank_model.sv: LNA gain against frequency, code and spreads
// =============================================================================

`timescale 1ns / 1ps

module tank_model
  import model_params_pkg::*;
#(
  parameter real LD          = LD_H,
  parameter real STEP        = STEP_F,
  parameter real FIXED_MIM   = FIXED_MIM_F,
  parameter real GATE        = GATE_F,
  parameter real UNTRACKED   = UNTRACKED_F,
  parameter real STEP_SHARE  = STEP_MU,
  parameter real LOSS_FLAT   = LOSS_FLAT_S,
  parameter real LOSS_COIL   = LOSS_COIL_S,
  parameter real GM          = GM_S,
  parameter real INPUT_F     = INPUT_HZ,
  parameter real INPUT_Q     = INPUT_QUALITY
) (
  input  real        mim_spread,
  input  real        mos_spread,
  input  logic [4:0] code,
  input  real        frequency,
  output real        capacitance,
  output real        centre,
  output real        quality,
  output real        gain_db
);

  localparam real PI = 3.14159265358979;

  real parallel_r;
  real input_ratio;
  real input_gain;
  real tank_detune;

  // tank at OUT: each slice is the on-minus-off capacitance of a MIM unit
  // over its switch's drain, so a step follows the MIM as 1 + mu m
  assign capacitance = FIXED_MIM * (1.0 + mim_spread) + GATE * (1.0 + mos_spread) + UNTRACKED
                     + code * STEP * (1.0 + STEP_SHARE * mim_spread);
  assign centre      = 1.0 / (2.0 * PI * $sqrt(LD * capacitance));

  // losses: Rdeq and the loads, and the coil's series loss seen in parallel
  assign parallel_r  = 1.0 / (LOSS_FLAT + LOSS_COIL * (REFERENCE_HZ / centre) ** 2);
  assign quality     = 2.0 * PI * centre * capacitance * parallel_r;

  // input loop: gm sees the gate-source voltage of the series match
  assign input_ratio = frequency / INPUT_F;
  assign input_gain  = (1.0 / input_ratio) / $sqrt(1.0 + INPUT_Q ** 2 * (input_ratio - 1.0 / input_ratio) ** 2);

  assign tank_detune = quality * (frequency / centre - centre / frequency);
  assign gain_db     = 20.0 * $log10(GM * parallel_r * input_gain / $sqrt(1.0 + tank_detune ** 2));

endmodule
