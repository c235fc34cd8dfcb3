// =============================================================================
// calib_logic.sv: ramp timing, two-edge count and bank code
// =============================================================================

`timescale 1ns / 1ps

module calib_logic (
  input  logic       clk,
  input  logic       rstn,
  input  logic       cal,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       amp_en,
  output logic       stm,
  output logic       sts,
  output logic       rst,
  output logic       sels,
  output logic       refh,
  output logic       cmpen,
  output logic       done,
  output logic       err
);

  localparam int         START_CLOCKS    = 4;
  localparam int         SELECT_CLOCKS   = 16;
  localparam int         WATCHDOG_CLOCKS = 1536;
  localparam int         COUNT_MIN       = 256;
  localparam int         COUNT_MAX       = 640;
  localparam logic [4:0] CODE_DEFAULT    = 5'd16;

  typedef enum logic [2:0] {
    START,
    SELECT,
    RAMP,
    STORE,
    COMPUTE,
    AMPLIFY
  } state_t;

  state_t      state;
  logic        reset_n;
  logic        cal_synced;
  logic        measuring_mos;
  logic [10:0] timer;
  logic [9:0]  count_mim;
  logic [9:0]  count_mos;
  logic        count_clear;
  logic        rising_started;
  logic        rising_finished;
  logic        falling_started;
  logic        falling_finished;
  logic [10:0] rising_count;
  logic [10:0] falling_count;
  logic [10:0] falling_count_held;
  logic [11:0] count_sum;
  logic        search_start;
  logic        search_done;
  logic [4:0]  search_code;
  logic        clock_on;
  logic        gated_clk;
  logic        load_code;
  logic        set_err;

  // reset: asserted at once, released on the clock
  synchronizer u_reset_sync (
    .clock   (clk),
    .reset_n (rstn),
    .data    (1'b1),
    .synced  (reset_n)
  );

  synchronizer u_cal_sync (
    .clock   (clk),
    .reset_n (reset_n),
    .data    (cal),
    .synced  (cal_synced)
  );

  // clock gate
  // In amplify mode the counters, the search and the state registers stop
  // (R4-4). The synchronizers and the output registers stay on the free
  // clock: the outputs take the mode one clock after the state, so on the
  // gated clock AMP_EN and DONE would never rise (R4-10).
  assign clock_on = (state != AMPLIFY);

  clock_gate u_clock_gate (
    .clock       (clk),
    .enable      (clock_on),
    .gated_clock (gated_clk)
  );

  // two-edge count
  // Each clock edge has its own synchronizer, detector and counter. Only the
  // rising edge's detector moves REFH.
  assign count_clear = (state != RAMP) && (state != STORE);

  crossing_counter #(.FALLING_EDGE(1'b0)) u_rising (
    .clock    (gated_clk),
    .reset_n  (reset_n),
    .clear    (count_clear),
    .cmp      (cmp),
    .started  (rising_started),
    .finished (rising_finished),
    .count    (rising_count)
  );

  crossing_counter #(.FALLING_EDGE(1'b1)) u_falling (
    .clock    (gated_clk),
    .reset_n  (reset_n),
    .clear    (count_clear),
    .cmp      (cmp),
    .started  (falling_started),
    .finished (falling_finished),
    .count    (falling_count)
  );

  // The falling edge's count is retimed to the rising edge before the sum,
  // so that the adder and the window check get a whole clock, not half.
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) falling_count_held <= '0;
    else          falling_count_held <= falling_count;
  end

  assign count_sum = rising_count + falling_count_held;

  // code
  code_search u_search (
    .clock     (gated_clk),
    .reset_n   (reset_n),
    .start     (search_start),
    .count_mim (count_mim),
    .count_mos (count_mos),
    .done      (search_done),
    .code      (search_code)
  );

  // sequence, on the gated clock
  // The gated clock's edges are the free clock's while the gate is open, so
  // every transition below lands on the same edge as before the gate.
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= START;
      measuring_mos <= 1'b0;
      timer         <= '0;
      count_mim     <= '0;
      count_mos     <= '0;
      search_start  <= 1'b0;
    end else begin
      search_start <= 1'b0;
      case (state)
        START: begin
          timer <= timer + 1'b1;
          if (timer == START_CLOCKS - 1) begin
            timer <= '0;
            if (cal_synced) state <= SELECT;
            else            state <= AMPLIFY;
          end
        end

        // cap held at VSS, comparator settling on VL
        SELECT: begin
          timer <= timer + 1'b1;
          if (timer == SELECT_CLOCKS - 1) begin
            timer <= '0;
            state <= RAMP;
          end
        end

        // The outputs lag the state by one clock, so the cap's reset is
        // released on the edge where timer reads 0, and ERR rises exactly
        // WATCHDOG_CLOCKS later.
        RAMP: begin
          timer <= timer + 1'b1;
          if (rising_finished && falling_finished) begin
            state <= STORE;
          end else if (timer == WATCHDOG_CLOCKS) begin
            state <= AMPLIFY;
          end
        end

        STORE: begin
          timer <= '0;
          if (count_sum < COUNT_MIN || count_sum > COUNT_MAX) begin
            state <= AMPLIFY;
          end else if (measuring_mos) begin
            count_mos    <= count_sum[9:0];
            search_start <= 1'b1;
            state        <= COMPUTE;
          end else begin
            count_mim     <= count_sum[9:0];
            measuring_mos <= 1'b1;
            state         <= SELECT;
          end
        end

        COMPUTE: begin
          if (search_done && !search_start) begin
            state <= AMPLIFY;
          end
        end

        AMPLIFY: ;

        default: state <= AMPLIFY;
      endcase
    end
  end

  // code and ERR, on the free clock, loaded on the edge where the state
  // leaves COMPUTE with the search's code or leaves RAMP or STORE for
  // amplify on a watchdog or a count outside the window
  assign load_code = (state == COMPUTE) && search_done && !search_start;
  assign set_err   = ((state == RAMP) && !(rising_finished && falling_finished)
                      && (timer == WATCHDOG_CLOCKS))
                     || ((state == STORE) && (count_sum < COUNT_MIN || count_sum > COUNT_MAX));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code <= CODE_DEFAULT;
      err  <= 1'b0;
    end else begin
      if (load_code) code <= search_code;
      if (set_err)   err  <= 1'b1;
    end
  end

  // outputs, registered so that no decode glitch reaches a switch; on the
  // free clock, which they need to take the amplify state
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      amp_en <= 1'b0;
      stm    <= 1'b0;
      sts    <= 1'b0;
      rst    <= 1'b1;
      sels   <= 1'b0;
      refh   <= 1'b0;
      cmpen  <= 1'b0;
      done   <= 1'b0;
    end else begin
      amp_en <= (state == AMPLIFY);
      stm    <= (state == RAMP) && !measuring_mos;
      sts    <= (state == RAMP) && measuring_mos;
      rst    <= (state != RAMP);
      sels   <= (state == SELECT || state == RAMP || state == STORE) && measuring_mos;
      refh   <= (state == RAMP) && rising_started;
      cmpen  <= (state == SELECT || state == RAMP || state == STORE);
      done   <= (state == AMPLIFY);
    end
  end

endmodule
