// =============================================================================
// ramp_timer_model.sv: reference ramps, timer switches and comparator
// =============================================================================

`timescale 1ns / 1ps

module ramp_timer_model
  import model_params_pkg::*;
#(
  parameter real REFERENCE_MIM = REFERENCE_MIM_F,
  parameter real REFERENCE_MOS = REFERENCE_MOS_F,
  parameter real CURRENT       = IREF_A,
  parameter real LEVEL_LOW     = VL_V,
  parameter real LEVEL_HIGH    = VH_V,
  parameter real SUPPLY        = VDD_V,
  parameter real DELAY_NS      = COMPARATOR_DELAY_NS
) (
  input  real  mim_spread,
  input  real  mos_spread,
  input  logic amp_en,
  input  logic stm,
  input  logic sts,
  input  logic rst,
  input  logic sels,
  input  logic refh,
  input  logic cmpen,
  output real  ramp,
  output logic cmp
);

  real  volts_mim  = 0.0;
  real  volts_mos  = 0.0;
  real  updated_ns = 0.0;
  real  slope_mim  = 0.0;
  real  slope_mos  = 0.0;
  real  reference  = LEVEL_LOW;
  real  wait_ns    = 0.0;
  int   ticket     = 0;
  logic compare    = 1'b0;

  // Amplify mode holds the steering on the dump and both caps in reset,
  // whatever the logic drives. An unknown control counts as reset.
  function automatic bit held();
    return (rst === 1'b0 && amp_en === 1'b0) ? 1'b0 : 1'b1;
  endfunction

  // volts per ns on a cap while IREF is steered onto it
  function automatic real slope(input logic steered, input real cap);
    return (steered === 1'b1 && !held()) ? CURRENT / cap * 1e-9 : 0.0;
  endfunction

  function automatic real clamped(input real volts);
    return (volts < SUPPLY) ? volts : SUPPLY;
  endfunction

  // caps up to now, at the slopes in force since the last update
  task automatic advance();
    real elapsed_ns;
    elapsed_ns = $realtime - updated_ns;
    volts_mim  = held() ? 0.0 : clamped(volts_mim + slope_mim * elapsed_ns);
    volts_mos  = held() ? 0.0 : clamped(volts_mos + slope_mos * elapsed_ns);
    updated_ns = $realtime;
  endtask

  // comparison now, and the time to the next crossing of the reference
  // RAMP is updated only here, at a control change or a crossing: between
  // them it holds, while the caps charge.
  task automatic evaluate();
    real selected;
    real rising;
    slope_mim = slope(stm, REFERENCE_MIM * (1.0 + mim_spread));
    slope_mos = slope(sts, REFERENCE_MOS * (1.0 + mos_spread));
    selected  = sels ? volts_mos : volts_mim;
    rising    = sels ? slope_mos : slope_mim;
    reference = refh ? LEVEL_HIGH : LEVEL_LOW;
    ramp      = selected;
    compare   = cmpen && (selected > reference);
    wait_ns   = (selected <= reference && rising > 0.0) ? (reference - selected) / rising : 0.0;
  endtask

  // Every update takes a new ticket, so that a crossing armed before a
  // control moved wakes to nothing. The wake lands 1 ps past the crossing,
  // after the delay is rounded to the timescale's precision.
  task automatic update();
    advance();
    evaluate();
    ticket++;
    if (wait_ns > 0.0) arm(ticket, wait_ns + 1e-3);
  endtask

  task automatic arm(input int armed, input real delay_ns);
    fork
      begin
        #(delay_ns);
        if (armed == ticket) update();
      end
    join_none
  endtask

  initial update();
  always @(stm or sts or rst or amp_en or sels or refh or cmpen or mim_spread or mos_spread)
    update();

  // comparator delay, the same at both levels
  initial cmp = 1'b0;
  always @(compare) cmp <= #(DELAY_NS) compare;

endmodule
