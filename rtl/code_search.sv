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
  //   (32k - 16) W <= 256 (K32 - A32 Nmim - B32 Nmos),  W = MU256 Nmim + STEP0,
  // W being the bank step, which moves as 1 + mu m, not as the MIM. Halved:
  //   2k W <= target = 16 (K32 - A32 Nmim - B32 Nmos) + W.
  // The target and 32 W are built by shift-add over the weights' bits, and
  // 2k W grows by 32 W >> (4 - bit) for each code bit kept: no multiplier.
  // Widths hold for counts 256 to 640 (gen_constants.py checks the package).

  localparam int ACC_WIDTH     = 28;                   // target, signed
  localparam int PRODUCT_WIDTH = 25;                   // 62 W at most
  localparam int TERM_WIDTH    = 10 + COEF_WIDTH - 1;  // count, shifted
  localparam int TARGET_START  = 16 * K32 + STEP0;

  typedef enum logic [1:0] {
    IDLE,
    WEIGH,
    SEARCH,
    FINISHED
  } step_t;

  step_t                        step;
  logic signed [ACC_WIDTH-1:0]  remainder;
  logic        [TERM_WIDTH-1:0] mim_term;
  logic        [TERM_WIDTH-1:0] mos_term;
  logic        [COEF_WIDTH-1:0] mim_weight;
  logic        [COEF_WIDTH-1:0] mos_weight;
  logic        [COEF_WIDTH-1:0] step_weight;
  logic        [3:0]            weight_index;
  logic        [2:0]            bit_index;
  logic    [PRODUCT_WIDTH-1:0]  kept_product;
  logic    [PRODUCT_WIDTH-1:0]  trial_step;
  logic    [PRODUCT_WIDTH-1:0]  trial_product;
  logic signed [ACC_WIDTH-1:0]  trial_weight;
  logic        [ACC_WIDTH-1:0]  mim_part;
  logic        [ACC_WIDTH-1:0]  mos_part;
  logic        [ACC_WIDTH-1:0]  step_part;

  assign mim_part      = mim_weight[0]  ? ACC_WIDTH'(mim_term) << 4 : '0;
  assign mos_part      = mos_weight[0]  ? ACC_WIDTH'(mos_term) << 4 : '0;
  assign step_part     = step_weight[0] ? ACC_WIDTH'(mim_term)      : '0;
  assign trial_product = kept_product + trial_step;
  assign trial_weight  = ACC_WIDTH'(trial_product);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      step         <= IDLE;
      remainder    <= '0;
      mim_term     <= '0;
      mos_term     <= '0;
      mim_weight   <= '0;
      mos_weight   <= '0;
      step_weight  <= '0;
      weight_index <= '0;
      bit_index    <= '0;
      kept_product <= '0;
      trial_step   <= '0;
      code         <= '0;
      done         <= 1'b0;
    end else if (start) begin
      step         <= WEIGH;
      remainder    <= ACC_WIDTH'(TARGET_START);
      mim_term     <= TERM_WIDTH'(count_mim);
      mos_term     <= TERM_WIDTH'(count_mos);
      mim_weight   <= COEF_WIDTH'(A32);
      mos_weight   <= COEF_WIDTH'(B32);
      step_weight  <= COEF_WIDTH'(MU256);
      weight_index <= '0;
      kept_product <= '0;
      // wraps while STEP0 < 0, exact once 32 W is whole
      trial_step   <= PRODUCT_WIDTH'(32 * STEP0);
      code         <= '0;
      done         <= 1'b0;
    end else begin
      case (step)
        IDLE: ;

        // target and 32 W, one weight bit a clock
        WEIGH: begin
          remainder    <= remainder - mim_part - mos_part + step_part;
          trial_step   <= trial_step + PRODUCT_WIDTH'(step_part << 5);
          mim_term     <= mim_term << 1;
          mos_term     <= mos_term << 1;
          mim_weight   <= mim_weight >> 1;
          mos_weight   <= mos_weight >> 1;
          step_weight  <= step_weight >> 1;
          weight_index <= weight_index + 1'b1;
          if (weight_index == COEF_WIDTH - 1) begin
            step      <= SEARCH;
            bit_index <= 3'd4;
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
