// -----------------------------------------------------------------------------
// cal_reset_tb.sv  reset test of beisar_cal
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module cal_reset_tb;

  // ===========================================================================
  // Timing at 5 MS/s
  // ===========================================================================

  localparam real PERIOD     = 200.0;
  localparam real TRACK      = 50.0;
  localparam real CONVERSION = 95.0;   // clks falling to eoc
  localparam real RELEASE    = 1.0;    // rst_n after the clks rising edge, as a synchroniser gives

  // Trip points of the stand-in comparators in uV at code 32, and the step of
  // one trim code. Different signs keep both directions of the search busy.
  localparam int TRIP_A = 9300;
  localparam int TRIP_B = -14700;
  localparam int STEP   = 900;

  logic       clks = 1'b0;
  logic       rst_n = 1'b0;
  logic       eoc = 1'bx;
  logic [9:0] q = 'x;
  logic       cal, busy, done, fail, range_limit;
  logic [5:0] trima, trimb;

  beisar_cal dut (.*);

  // ===========================================================================
  // Clock and stand-in converter
  // ===========================================================================
  // Each conversion gives five signs of each comparator at the trims it was
  // started with. q is unknown whenever eoc is low, and eoc is unknown for
  // the power-up conversions, so the logic must use neither there.

  int  conversions = 0;
  bit  eoc_lost = 0;

  function automatic logic decide(int trip, logic [5:0] code);
    return -(trip + STEP * (int'(code) - 32)) > 0;
  endfunction

  always begin
    clks = 1'b1;
    #(TRACK);
    clks = 1'b0;
    eoc  = (conversions < 2) ? 1'bx : 1'b0;
    q    = 'x;
    fork
      begin : convert
        logic [5:0] code_a, code_b;
        code_a = trima;
        code_b = trimb;
        #(CONVERSION);
        if (!eoc_lost) begin
          q   = {5{decide(TRIP_A, code_a), decide(TRIP_B, code_b)}};
          eoc = 1'b1;
        end
      end
    join_none
    #(PERIOD - TRACK);
    conversions++;
  end

  // ===========================================================================
  // Checks
  // ===========================================================================
  // Every output is checked just after each edge of clks. The check reduces
  // the outputs with XOR, because Icarus' $isunknown reports a known
  // concatenation of ports as unknown.

  int unknown_outputs = 0;
  int checks = 0;

  task automatic check(string where);
    checks++;
    if ((^{cal, busy, done, fail, range_limit, trima, trimb}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output at %0.1f ns (%s): cal %b busy %b done %b fail %b range_limit %b trima %b trimb %b",
               $realtime, where, cal, busy, done, fail, range_limit, trima, trimb);
    end
  endtask

  bit checking = 0;

  always @(posedge clks) if (checking) #0.5 check("clks rise");
  always @(negedge clks) if (checking) #0.5 check("clks fall");

  task automatic release_reset();
    @(posedge clks);
    #(RELEASE) rst_n = 1'b1;
  endtask

  task automatic wait_end(int limit, string what);
    int edges;
    edges = 0;
    while (!done && !fail && edges < limit) begin
      @(posedge clks);
      edges++;
    end
    #1;
    if (!done && !fail)
      $fatal(1, "%s: the calibration did not end in %0d conversions", what, limit);
  endtask

  initial begin

    // power-up with every input unknown
    #0.5;
    checking = 1;
    check("reset asserted");
    release_reset();
    wait_end(200, "first search");
    $display("first search: done %b fail %b trima %0d trimb %0d", done, fail, trima, trimb);
    repeat (3) @(posedge clks);

    // reset in the middle of a search, away from any clks edge
    rst_n = 1'b0;
    #(RELEASE);
    release_reset();
    repeat (20) @(posedge clks);
    #(TRACK + 30.0) rst_n = 1'b0;
    #0.5 check("reset during conversion");
    release_reset();
    wait_end(200, "search after reset");
    $display("search after reset: done %b fail %b trima %0d trimb %0d", done, fail, trima, trimb);

    // conversions stop, so the search must give up
    rst_n = 1'b0;
    #(RELEASE);
    release_reset();
    repeat (30) @(posedge clks);
    eoc_lost = 1;
    wait_end(20, "search without eoc");
    $display("search without eoc: done %b fail %b trima %0d trimb %0d", done, fail, trima, trimb);
    eoc_lost = 0;
    repeat (3) @(posedge clks);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
