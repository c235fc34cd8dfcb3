// =============================================================================
// code_search.sv: bank code from the two counts, rounded
// =============================================================================

`timescale 1ns / 1ps

module code_search
  import calib_constants_pkg::*;
(
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic [9:0] count_mim,
  input  logic [9:0] count_mos,
  output logic       done,
  output logic [4:0] code
);

  // The search keeps the largest k with
  //   (32k - 16) Nmim + A32 Nmim + B32 Nmos <= K32,
  // rewritten as 32 k Nmim <= K32 + 16 Nmim - A32 Nmim - B32 Nmos = remainder.
  // The remainder is built by shift-add over the weights' bits, and k Nmim
  // grows by Nmim << bit for each bit kept, so no multiplier is needed.

  localparam int ACC_WIDTH     = 26;
  localparam int PRODUCT_WIDTH = 15;

  typedef enum logic [1:0] {
    IDLE,
    WEIGH,
    SEARCH,
    FINISHED
  } step_t;

  step_t                        step;
  logic signed [ACC_WIDTH-1:0]  remainder;
  logic        [ACC_WIDTH-1:0]  mim_term;
  logic        [ACC_WIDTH-1:0]  mos_term;
  logic        [COEF_WIDTH-1:0] mim_weight;
  logic        [COEF_WIDTH-1:0] mos_weight;
  logic        [3:0]            weight_index;
  logic        [2:0]            bit_index;
  logic    [PRODUCT_WIDTH-1:0]  kept_product;
  logic    [PRODUCT_WIDTH-1:0]  trial_step;
  logic    [PRODUCT_WIDTH-1:0]  trial_product;
  logic signed [ACC_WIDTH-1:0]  trial_weight;

  assign trial_product = kept_product + trial_step;
  assign trial_weight  = ACC_WIDTH'({trial_product, 5'b0});

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      step         <= IDLE;
      remainder    <= '0;
      mim_term     <= '0;
      mos_term     <= '0;
      mim_weight   <= '0;
      mos_weight   <= '0;
      weight_index <= '0;
      bit_index    <= '0;
      kept_product <= '0;
      trial_step   <= '0;
      code         <= '0;
      done         <= 1'b0;
    end else if (start) begin
      step         <= WEIGH;
      remainder    <= ACC_WIDTH'(K32) + ACC_WIDTH'({count_mim, 4'b0});
      mim_term     <= ACC_WIDTH'(count_mim);
      mos_term     <= ACC_WIDTH'(count_mos);
      mim_weight   <= COEF_WIDTH'(A32);
      mos_weight   <= COEF_WIDTH'(B32);
      weight_index <= '0;
      kept_product <= '0;
      code         <= '0;
      done         <= 1'b0;
    end else begin
      case (step)
        IDLE: ;

        // remainder -= A32 Nmim + B32 Nmos, one weight bit a clock
        WEIGH: begin
          remainder <= remainder
                       - (mim_weight[0] ? mim_term : '0)
                       - (mos_weight[0] ? mos_term : '0);
          mim_term     <= mim_term << 1;
          mos_term     <= mos_term << 1;
          mim_weight   <= mim_weight >> 1;
          mos_weight   <= mos_weight >> 1;
          weight_index <= weight_index + 1'b1;
          if (weight_index == COEF_WIDTH - 1) begin
            step       <= SEARCH;
            bit_index  <= 3'd4;
            trial_step <= PRODUCT_WIDTH'({count_mim, 4'b0});
          end
        end

        // binary search, MSB first
        SEARCH: begin
          if (trial_weight <= remainder) begin
            kept_product    <= trial_product;
            code[bit_index] <= 1'b1;
          end
          trial_step <= trial_step >> 1;
          bit_index  <= bit_index - 1'b1;
          if (bit_index == 3'd0) begin
            step <= FINISHED;
            done <= 1'b1;
          end
        end

        FINISHED: ;
      endcase
    end
  end

endmodule
