// -----------------------------------------------------------------------------
// beisar_cal.sv  start-up trim search of both comparators
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module beisar_cal #(
  parameter int CONVERSIONS = 9,   // cal conversions voted on for each trim bit
  parameter int SKIPPED     = 2,   // conversions ignored after reset
  parameter int MISS_LIMIT  = 4,   // conversions without eoc tolerated in one trim bit
  parameter int ROUNDING    = 18   // conversions at each of the found code and the one above, 0 for none
) (
  input  logic       clks,
  input  logic       rst_n,
  input  logic       eoc,
  input  logic [9:0] q,
  output logic       cal,
  output logic [5:0] trima,
  output logic [5:0] trimb,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic       range_limit
);

  // ===========================================================================
  // Widths and state
  // ===========================================================================

  localparam int VOTES       = 5 * CONVERSIONS;
  localparam int ROUND_VOTES = 5 * ROUNDING;
  localparam int TALLY_BITS  = $clog2((VOTES > 2 * ROUND_VOTES ? VOTES : 2 * ROUND_VOTES) + 1);
  localparam int COUNT_BITS  = $clog2((CONVERSIONS > 2 * ROUNDING ? CONVERSIONS : 2 * ROUNDING) + 1);
  localparam int MISS_BITS   = $clog2(MISS_LIMIT + 2);
  localparam int SKIP_BITS   = $clog2(SKIPPED + 2);

  logic [SKIP_BITS-1:0]    skipped;
  logic [COUNT_BITS-1:0]   count;
  logic [MISS_BITS-1:0]    misses;
  logic [2:0]              bit_index;
  logic                    rounding;
  logic [5:0]              code_a, code_b;
  logic [TALLY_BITS-1:0]   tally_a, tally_b;

  // ===========================================================================
  // Votes of one cal conversion
  // ===========================================================================
  // Comparator A decides bits 9, 7, 5, 3 and 1, comparator B the even bits.
  // With the plates shorted every decision is the sign of that comparator's
  // offset at its trim code, and a 1 means that its trip point is still below
  // zero, so the trial bit is kept.

  logic [2:0]            ones_a, ones_b;
  logic [TALLY_BITS-1:0] total_a, total_b;
  logic                  keep_a, keep_b, above_a, above_b;
  logic                  can_round_a, can_round_b;
  logic                  last_search, last_round, odd_next;
  logic [COUNT_BITS-1:0] count_next;
  logic [5:0]            final_a, final_b, plain_a, plain_b;

  assign ones_a = 3'(q[9]) + 3'(q[7]) + 3'(q[5]) + 3'(q[3]) + 3'(q[1]);
  assign ones_b = 3'(q[8]) + 3'(q[6]) + 3'(q[4]) + 3'(q[2]) + 3'(q[0]);

  assign total_a = tally_a + TALLY_BITS'(ones_a);
  assign total_b = tally_b + TALLY_BITS'(ones_b);

  assign keep_a = 2 * int'(total_a) > VOTES;
  assign keep_b = 2 * int'(total_b) > VOTES;

  // The rounding step alternates the found code c and c + 1. Noise dithers
  // both decisions, and the ones of the two codes together pass half their
  // votes exactly when the trip points of c and c + 1 straddle zero closer to
  // c + 1. Without noise the count ties and c is kept. The step also mends a
  // search that ended one code low.
  assign above_a = int'(total_a) > ROUND_VOTES;
  assign above_b = int'(total_b) > ROUND_VOTES;

  assign can_round_a = code_a != 6'd63;
  assign can_round_b = code_b != 6'd63;

  // Codes at the end of the search, with and without the rounding step
  assign plain_a = {trima[5:1], keep_a};
  assign plain_b = {trimb[5:1], keep_b};
  assign final_a = code_a + 6'(above_a && can_round_a);
  assign final_b = code_b + 6'(above_b && can_round_b);

  assign count_next  = count + 1'b1;
  assign odd_next    = count_next[0];
  assign last_search = int'(count) == CONVERSIONS - 1;
  assign last_round  = int'(count) == 2 * ROUNDING - 1;

  // A search that ends at either end code found an offset that the trim may
  // not reach, so range_limit is raised with done.
  function automatic logic at_end(logic [5:0] code);
    return code == 6'd0 || code == 6'd63;
  endfunction

  // ===========================================================================
  // Search
  // ===========================================================================
  // Everything moves on the rising edge of clks, while the switches track. A
  // trim step of many codes is not settled within one tracking phase, because
  // the trim bias node recovers slowly. eoc is held until clks falls, so a
  // conversion that ended is always seen here.

  always_ff @(posedge clks or negedge rst_n) begin
    if (!rst_n) begin
      cal         <= 1'b1;
      done        <= 1'b0;
      fail        <= 1'b0;
      range_limit <= 1'b0;
      skipped     <= '0;
      count       <= '0;
      misses      <= '0;
      bit_index   <= 3'd5;
      rounding    <= 1'b0;
      code_a      <= '0;
      code_b      <= '0;
      tally_a     <= '0;
      tally_b     <= '0;
      trima       <= 6'd32;
      trimb       <= 6'd32;
    end else if (cal) begin

      // power-up conversions
      if (int'(skipped) < SKIPPED) begin
        skipped <= skipped + 1'b1;

      // conversion lost, so the same trial runs again
      end else if (!eoc) begin
        misses <= misses + 1'b1;
        if (int'(misses) >= MISS_LIMIT) begin
          cal  <= 1'b0;
          fail <= 1'b1;
        end

      // votes of a trial bit
      end else if (!rounding && !last_search) begin
        count   <= count_next;
        tally_a <= total_a;
        tally_b <= total_b;

      // decide this bit, try the next one
      end else if (!rounding) begin
        count            <= '0;
        misses           <= '0;
        tally_a          <= '0;
        tally_b          <= '0;
        trima[bit_index] <= keep_a;
        trimb[bit_index] <= keep_b;
        if (bit_index != 3'd0) begin
          trima[bit_index - 3'd1] <= 1'b1;
          trimb[bit_index - 3'd1] <= 1'b1;
          bit_index               <= bit_index - 3'd1;
        end else if (ROUNDING > 0) begin
          rounding <= 1'b1;
          code_a   <= plain_a;
          code_b   <= plain_b;
        end else begin
          cal         <= 1'b0;
          done        <= 1'b1;
          range_limit <= at_end(plain_a) || at_end(plain_b);
        end

      // votes of c and c + 1 in turn
      end else if (!last_round) begin
        count   <= count_next;
        tally_a <= total_a;
        tally_b <= total_b;
        trima   <= code_a + 6'(odd_next && can_round_a);
        trimb   <= code_b + 6'(odd_next && can_round_b);

      // codes held
      end else begin
        trima       <= final_a;
        trimb       <= final_b;
        cal         <= 1'b0;
        done        <= 1'b1;
        range_limit <= at_end(final_a) || at_end(final_b);
      end
    end
  end

  assign busy = cal;

endmodule
