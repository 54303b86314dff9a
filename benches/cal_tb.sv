// -----------------------------------------------------------------------------
// cal_tb.sv  self-checking testbench of beisar_cal on beisar_model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module cal_tb;

  // ===========================================================================
  // Limits and timing
  // ===========================================================================

  localparam real RESIDUAL_MV   = 1.2;    // each comparator after trim
  localparam real DIFFERENCE_MV = 1.2;    // between the two, strictly under
  localparam real PERIOD_5      = 200.0;
  localparam real PERIOD_1      = 1000.0;
  localparam real RELEASE       = 1.0;    // rst_n after the clks rising edge, as a synchroniser gives

  // The logic's own settings, given to it below
  localparam int CONVERSIONS = 9;
  localparam int SKIPPED     = 2;
  localparam int MISS_LIMIT  = 4;
  localparam int ROUNDING    = 18;

  // Conversions from the release of reset to done, with every eoc seen
  localparam int LENGTH = SKIPPED + 6 * CONVERSIONS + 2 * ROUNDING;

  // ===========================================================================
  // Converter model and calibration
  // ===========================================================================
  // The input sits near full scale, because the short must null it in cal.
  // eoc reaches the logic through a gate that the bench closes to take a
  // conversion away.

  real        vip = 1.45, vin = 0.35, vref = 1.2;
  logic       clks = 1'b0, mode = 1'b0, rst_n = 1'b0;
  logic       eoc_model, eoc;
  logic [9:0] q;
  logic       cal, busy, done, fail, range_limit;
  logic [5:0] trima, trimb;
  bit         dropping = 0;
  bit         beyond = 0;

  beisar_model model (.vip, .vin, .vref, .clks, .mode, .cal, .trima, .trimb, .q, .eoc(eoc_model));
  beisar_cal #(
    .CONVERSIONS (CONVERSIONS),
    .SKIPPED     (SKIPPED),
    .MISS_LIMIT  (MISS_LIMIT),
    .ROUNDING    (ROUNDING)
  ) dut (.clks, .rst_n, .eoc, .q, .cal, .trima, .trimb, .busy, .done, .fail, .range_limit);

  assign eoc = eoc_model & !dropping;

  // ===========================================================================
  // Sample clock
  // ===========================================================================
  // clks is high for a quarter of the period. A new period takes effect at
  // the next rising edge, and mode follows in the tracking phase.

  real period = PERIOD_5;
  real next_period = PERIOD_5;
  int  edges = 0;
  int  drop_next = 0;

  always begin
    period = next_period;
    clks   = 1'b1;
    edges++;
    #(period / 8.0);
    mode = period > PERIOD_5;
    #(period / 8.0);
    clks = 1'b0;
    dropping = drop_next > 0;
    if (drop_next > 0) drop_next--;
    #(period * 0.75);
  end

  // ===========================================================================
  // Trip points from the parameter file
  // ===========================================================================

  real trip_mv [2];
  real trim_mv [2][6];
  real noise_uv [2];

  task automatic read_trips(string path);
    integer     file, fields;
    string      line, name;
    real        value;
    bit [15:0]  seen;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cal_tb: can't open %s", path);
    seen = '0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      name = "";
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) continue;
      for (int c = 0; c < 2; c++) begin
        string side = c == 0 ? "a" : "b";
        if (name == $sformatf("trip_%s_mv", side)) begin trip_mv[c] = value; seen[8*c] = 1; end
        if (name == $sformatf("noise_%s_uv", side)) begin noise_uv[c] = value; seen[8*c+7] = 1; end
        for (int n = 0; n < 6; n++)
          if (name == $sformatf("trim_%s_bit%0d_mv", side, n)) begin trim_mv[c][n] = value; seen[8*c+1+n] = 1; end
      end
    end
    $fclose(file);
    if (seen != 16'hffff) $fatal(1, "cal_tb: %s lacks a trip, trim or noise figure (%b)", path, seen);
  endtask

  // Trip point at a code, as the model takes it
  function automatic real trip_at_mv(int c, logic [5:0] code);
    real trip = trip_mv[c];
    for (int n = 0; n < 6; n++)
      trip += (real'(code[n]) - real'(n == 5)) * trim_mv[c][n];
    return trip;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ===========================================================================
  // Checks
  // ===========================================================================

  string case_name;
  int    seed;
  int    failures = 0;
  real   worst_mv = 0.0;

  task automatic miss(string scenario, string what);
    failures++;
    $display("FAIL %s (noise seed %0d) %s: %s", case_name, seed, scenario, what);
  endtask

  function automatic logic at_end(logic [5:0] code);
    return code == 6'd0 || code == 6'd63;
  endfunction

  // An offset beyond the trim range must end at an end code with the flag
  // raised, and is not held to the residual limits.
  task automatic check_codes(string scenario);
    real residual_a, residual_b;
    logic ended;
    if ((^{done, fail, cal, busy, range_limit, trima, trimb}) === 1'bx) begin
      miss(scenario, "unknown output");
      return;
    end
    residual_a = trip_at_mv(0, trima);
    residual_b = trip_at_mv(1, trimb);
    ended = at_end(trima) || at_end(trimb);
    $display("result %s (noise seed %0d) %s: codes %0d %0d residuals %.4f %.4f mV difference %.4f mV limit %b",
             case_name, seed, scenario, trima, trimb, residual_a, residual_b, residual_a - residual_b, range_limit);
    if (!done || fail || cal || busy)
      miss(scenario, $sformatf("ended with done %b fail %b cal %b busy %b", done, fail, cal, busy));
    if (range_limit !== ended)
      miss(scenario, $sformatf("range_limit %b with codes %0d %0d", range_limit, trima, trimb));
    if (beyond) begin
      if (!ended)
        miss(scenario, $sformatf("an offset beyond the trim range ended at codes %0d %0d", trima, trimb));
      return;
    end
    if (magnitude(residual_a) > worst_mv) worst_mv = magnitude(residual_a);
    if (magnitude(residual_b) > worst_mv) worst_mv = magnitude(residual_b);
    if (magnitude(residual_a) > RESIDUAL_MV)
      miss(scenario, $sformatf("residual of A %.4f mV", residual_a));
    if (magnitude(residual_b) > RESIDUAL_MV)
      miss(scenario, $sformatf("residual of B %.4f mV", residual_b));
    if (!(magnitude(residual_a - residual_b) < DIFFERENCE_MV))
      miss(scenario, $sformatf("residuals differ by %.4f mV", residual_a - residual_b));
  endtask

  // Codes and flags must stay as they are once the search has ended
  task automatic check_held(string scenario, int count);
    logic [16:0] ended;
    ended = {trima, trimb, cal, busy, done, fail, range_limit};
    repeat (count) @(posedge clks);
    #1;
    if ({trima, trimb, cal, busy, done, fail, range_limit} !== ended)
      miss(scenario, "outputs moved after the search ended");
  endtask

  // ===========================================================================
  // Sequences
  // ===========================================================================

  task automatic release_reset();
    @(posedge clks);
    #(RELEASE) rst_n = 1'b1;
  endtask

  // Rising edges from the release until the search ends, or -1 past the bound
  task automatic run_to_end(output int count);
    count = 0;
    while (!done && !fail && count < 4 * LENGTH) begin
      @(posedge clks);
      count++;
      #(RELEASE);
    end
    if (!done && !fail) count = -1;
  endtask

  task automatic expect_length(string scenario, int count, int expected);
    if (count < 0)
      miss(scenario, "the search did not end");
    else if (count != expected)
      miss(scenario, $sformatf("%0d conversions, %0d expected", count, expected));
  endtask

  task automatic start_at(real rate_period);
    rst_n = 1'b0;
    next_period = rate_period;
    repeat (2) @(posedge clks);
  endtask

  // Plain search at the starting rate
  task automatic plain(real rate_period);
    int count;
    start_at(rate_period);
    release_reset();
    run_to_end(count);
    expect_length("plain", count, LENGTH);
    check_codes("plain");
    check_held("plain", 3);
  endtask

  // Reset while a conversion runs, then a clean search
  task automatic reset_midway(real rate_period, int after);
    int count;
    start_at(rate_period);
    release_reset();
    repeat (after) @(posedge clks);
    #(period * 0.25 + 37.0) rst_n = 1'b0;
    #0.5;
    if (!(cal === 1'b1 && busy === 1'b1 && done === 1'b0 && fail === 1'b0 && range_limit === 1'b0
          && trima === 6'd32 && trimb === 6'd32))
      miss("reset", $sformatf("reset gave cal %b busy %b done %b fail %b range_limit %b trims %0d %0d",
                              cal, busy, done, fail, range_limit, trima, trimb));
    #(period * 1.5);
    release_reset();
    run_to_end(count);
    expect_length("reset", count, LENGTH);
    check_codes("reset");
  endtask

  // The other rate from some conversion on
  task automatic rate_change(real rate_period, real other_period, int after);
    int count, rest;
    start_at(rate_period);
    release_reset();
    repeat (after) @(posedge clks);
    next_period = other_period;
    run_to_end(rest);
    count = rest < 0 ? -1 : after + rest;
    expect_length("rate", count, LENGTH);
    check_codes("rate");
  endtask

  // The most conversions without eoc that one step may lose
  task automatic lost_within_bound(real rate_period, int after);
    int count, rest;
    start_at(rate_period);
    release_reset();
    repeat (after) @(posedge clks);
    drop_next = MISS_LIMIT;
    run_to_end(rest);
    count = rest < 0 ? -1 : after + rest;
    expect_length("lost", count, LENGTH + MISS_LIMIT);
    check_codes("lost");
  endtask

  // eoc stops for good, so the search must give up within the bound
  task automatic lost_past_bound(real rate_period, int after);
    int count;
    start_at(rate_period);
    release_reset();
    repeat (after) @(posedge clks);
    drop_next = 1 << 30;
    run_to_end(count);
    drop_next = 0;
    if (count < 0) begin
      miss("stuck", "no fail without eoc");
      return;
    end
    #1;
    if (!(fail === 1'b1 && done === 1'b0 && cal === 1'b0 && busy === 1'b0 && range_limit === 1'b0))
      miss("stuck", $sformatf("ended with done %b fail %b cal %b busy %b range_limit %b",
                              done, fail, cal, busy, range_limit));
    if (count != MISS_LIMIT + 1)
      miss("stuck", $sformatf("fail after %0d conversions without eoc, %0d expected", count, MISS_LIMIT + 1));
    check_held("stuck", 3);
    $display("result %s (noise seed %0d) stuck: fail after %0d conversions without eoc", case_name, seed, count);
  endtask

  // ===========================================================================
  // Main
  // ===========================================================================
  // +seed is the model's noise seed, and it also sets where the sequences
  // interrupt a search. +rate is the starting rate in MS/s.

  initial begin
    string path;
    int    rate;
    real   start_period, other_period;
    int    place;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "cal_tb: no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("rate=%d", rate)) rate = 5;
    if (!$value$plusargs("case=%s", case_name)) case_name = "case";
    beyond = $test$plusargs("beyond");
    if (rate != 5 && rate != 1) $fatal(1, "cal_tb: +rate must be 5 or 1");
    read_trips(path);
    start_period = rate == 5 ? PERIOD_5 : PERIOD_1;
    other_period = rate == 5 ? PERIOD_1 : PERIOD_5;
    place = 3 + (seed * 7) % (LENGTH - 8);

    $display("case %s (noise seed %0d) at %0d MS/s: trips %.4f %.4f mV, steps %.4f %.4f mV, noise %.1f %.1f uV",
             case_name, seed, rate, trip_mv[0], trip_mv[1], trim_mv[0][0], trim_mv[1][0],
             noise_uv[0], noise_uv[1]);
    if ($test$plusargs("noiseless"))
      $display("case %s: the model runs noiseless", case_name);

    plain(start_period);
    reset_midway(start_period, place);
    rate_change(start_period, other_period, place);
    lost_within_bound(start_period, place);
    lost_past_bound(start_period, place);

    $display("failures = %0d", failures);
    $display("worst_resid_mv = %.4f", worst_mv);
    $finish;
  end

endmodule
