// =============================================================================
// crossing_counter.sv: one clock edge's CMP detector and counter
// =============================================================================

`timescale 1ns / 1ps

module crossing_counter #(
  parameter bit FALLING_EDGE = 1'b0,
  parameter int COUNT_WIDTH  = 11
) (
  input  logic                   clock,
  input  logic                   reset_n,
  input  logic                   clear,
  input  logic                   cmp,
  output logic                   started,
  output logic                   finished,
  output logic [COUNT_WIDTH-1:0] count
);

  typedef enum logic [1:0] {
    WAIT_RISE,
    WAIT_FALL,
    WAIT_SECOND_RISE,
    FINISHED
  } phase_t;

  logic   domain_clock;
  logic   domain_reset_n;
  logic   cmp_synced;
  logic   cmp_previous;
  phase_t phase;

  // domain clock
  if (FALLING_EDGE) begin : g_falling
    assign domain_clock = ~clock;
  end else begin : g_rising
    assign domain_clock = clock;
  end

  // Reset released on this domain's own edge, so that the falling edge's
  // flops see a whole clock of recovery time, not half.
  always_ff @(posedge domain_clock or negedge reset_n) begin
    if (!reset_n) domain_reset_n <= 1'b0;
    else          domain_reset_n <= 1'b1;
  end

  // own synchronizer, so that each edge samples CMP independently
  synchronizer u_cmp_sync (
    .clock   (domain_clock),
    .reset_n (domain_reset_n),
    .data    (cmp),
    .synced  (cmp_synced)
  );

  // crossing detector and counter
  // The count is the number of this edge's clocks from the first rise to the
  // second, both seen through the same synchronizer, so its latency cancels.
  always_ff @(posedge domain_clock or negedge domain_reset_n) begin
    if (!domain_reset_n) begin
      cmp_previous <= 1'b0;
      phase        <= WAIT_RISE;
      count        <= '0;
    end else begin
      cmp_previous <= cmp_synced;
      if (clear) begin
        phase <= WAIT_RISE;
        count <= '0;
      end else begin
        case (phase)
          WAIT_RISE: begin
            if (cmp_synced && !cmp_previous) phase <= WAIT_FALL;
          end
          WAIT_FALL: begin
            count <= count + 1'b1;
            if (!cmp_synced && cmp_previous) phase <= WAIT_SECOND_RISE;
          end
          WAIT_SECOND_RISE: begin
            count <= count + 1'b1;
            if (cmp_synced && !cmp_previous) phase <= FINISHED;
          end
          FINISHED: ;
        endcase
      end
    end
  end

  assign started  = (phase != WAIT_RISE);
  assign finished = (phase == FINISHED);

endmodule
