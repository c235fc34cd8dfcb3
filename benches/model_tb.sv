// =============================================================================
// model_tb.sv: gain peaks of the model at the compared codes
// =============================================================================

`timescale 1ns / 1ps

module model_tb
  import model_params_pkg::*;
#(
  parameter real LD            = LD_H,
  parameter real STEP          = STEP_F,
  parameter real FIXED_MIM     = FIXED_MIM_F,
  parameter real GATE          = GATE_F,
  parameter real UNTRACKED     = UNTRACKED_F,
  parameter real STEP_SHARE    = STEP_MU,
  parameter real LOSS_FLAT     = LOSS_FLAT_S,
  parameter real LOSS_COIL     = LOSS_COIL_S,
  parameter real GM            = GM_S,
  parameter real INPUT_F       = INPUT_HZ,
  parameter real INPUT_Q       = INPUT_QUALITY,
  parameter real MIM_SPREAD    = 0.0,
  parameter real MOS_SPREAD    = 0.0
);

  localparam real START_HZ = 2.5e9;
  localparam real STOP_HZ  = 6.0e9;
  localparam real STEP_HZ  = 1.0e6;

  real        mim_spread = MIM_SPREAD;
  real        mos_spread = MOS_SPREAD;
  real        frequency  = START_HZ;
  logic [4:0] code       = '0;
  real        capacitance;
  real        centre;
  real        quality;
  real        gain_db;

  tank_model #(
    .LD (LD), .STEP (STEP), .FIXED_MIM (FIXED_MIM), .GATE (GATE), .UNTRACKED (UNTRACKED),
    .STEP_SHARE (STEP_SHARE), .LOSS_FLAT (LOSS_FLAT), .LOSS_COIL (LOSS_COIL), .GM (GM),
    .INPUT_F (INPUT_F), .INPUT_Q (INPUT_Q)
  ) tank (
    .mim_spread  (mim_spread),
    .mos_spread  (mos_spread),
    .code        (code),
    .frequency   (frequency),
    .capacitance (capacitance),
    .centre      (centre),
    .quality     (quality),
    .gain_db     (gain_db)
  );

  // highest point of the sweep, refined by a parabola through its neighbours
  task automatic sweep_peak(output real peak_hz, output real peak_db, output real at_centre_db);
    real previous_db, last_db, best_hz, best_db, before_db, after_db, shift;
    best_db     = -1e9;
    previous_db = -1e9;
    last_db     = -1e9;
    for (real hz = START_HZ; hz <= STOP_HZ; hz += STEP_HZ) begin
      frequency = hz;
      #1;
      if (hz > 4.0e9 - STEP_HZ / 2 && hz < 4.0e9 + STEP_HZ / 2) at_centre_db = gain_db;
      if (last_db > best_db && last_db >= previous_db && last_db >= gain_db) begin
        best_db   = last_db;
        best_hz   = hz - STEP_HZ;
        before_db = previous_db;
        after_db  = gain_db;
      end
      previous_db = last_db;
      last_db     = gain_db;
    end
    shift   = 0.5 * (before_db - after_db) / (before_db - 2.0 * best_db + after_db);
    peak_hz = best_hz + shift * STEP_HZ;
    peak_db = best_db - 0.25 * (before_db - after_db) * shift;
  endtask

  initial begin
    real peak_hz, peak_db, at_centre_db;
    int codes[5];
    codes = '{0, 8, 16, 24, 31};
    foreach (codes[index]) begin
      code = codes[index][4:0];
      #1;
      sweep_peak(peak_hz, peak_db, at_centre_db);
      $display("model_c%02d peak_hz = %.9e peak_db = %.6f gain_4g_db = %.6f centre_hz = %.9e capacitance_f = %.6e",
               codes[index], peak_hz, peak_db, at_centre_db, centre, capacitance);
    end
    $finish;
  end

endmodule
