// ------------------------------------------------------------------------------
// model_tb.sv  calibration, ramp and sine runs of beisar_model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

  localparam real COMMON    = 0.9;
  localparam real REFERENCE = 1.2;
  localparam real PI        = 3.14159265358979;
  localparam real LEAD_NS   = 24.0;       // input steps finely this long before each sample
  localparam real STEP_NS   = 2.0;
  localparam int  CAL_LIMIT = 2000;       // conversions before a search without done fails

  real        vip = COMMON, vin = COMMON, vref = REFERENCE;
  logic       clks = 1'b1, mode = 1'b0, rst_n = 1'b0;
  logic [5:0] trima_fixed = 6'd32, trimb_fixed = 6'd32;
  logic [9:0] q;
  logic       eoc;

  wire        cal_from_search;
  wire  [5:0] trima_search, trimb_search;
  wire        busy, done, fail;
  logic       searching = 1'b0;

  wire        cal   = searching ? cal_from_search : 1'b0;
  wire  [5:0] trima = searching ? trima_search : trima_fixed;
  wire  [5:0] trimb = searching ? trimb_search : trimb_fixed;

  beisar_model dut (
    .vip(vip), .vin(vin), .vref(vref),
    .clks(clks), .mode(mode), .cal(cal),
    .trima(trima), .trimb(trimb),
    .q(q), .eoc(eoc)
  );

  beisar_cal search (
    .clks(clks), .rst_n(rst_n), .eoc(eoc), .q(q),
    .cal(cal_from_search), .trima(trima_search), .trimb(trimb_search),
    .busy(busy), .done(done), .fail(fail)
  );

  // ============================================================================
  // Clock and input
  // ============================================================================

  real period_ns, track_ns;
  real amplitude, frequency_ghz, phase, origin_ns;

  // The first counted sample falls at origin_ns
  function automatic real differential_at(real time_ns);
    return amplitude * $sin(2.0 * PI * frequency_ghz * (time_ns - origin_ns) + phase);
  endfunction

  task automatic set_input(real differential);
    vip = COMMON + differential / 2;
    vin = COMMON - differential / 2;
  endtask

  // One period: track, then hold. The input is stepped in the last LEAD_NS of
  // track only, at the middle of each 2 ns slot, since a plate forgets what it
  // saw earlier by exp(-24 ns / tau). Each step costs an event of the model.
  // The steps sit at the same places before every sample, so they change only
  // the gain and phase of the sampled tone (by about 4e-5 at 2.5 MHz).
  task automatic one_sine_period();
    set_input(differential_at($realtime));
    clks = 1'b1;
    #(track_ns - LEAD_NS);
    for (int slot = 0; slot < LEAD_NS / STEP_NS; slot++) begin
      set_input(differential_at($realtime + STEP_NS / 2));
      #(STEP_NS);
    end
    clks = 1'b0;
    #(period_ns - track_ns);
  endtask

  task automatic one_held_period(real differential);
    set_input(differential);
    clks = 1'b1;
    #(track_ns);
    clks = 1'b0;
    #(period_ns - track_ns);
  endtask

  // ============================================================================
  // Records
  // ============================================================================

  integer record;
  real    sampled_input;
  integer recorded = 0;
  bit     recording = 0;

  always @(negedge clks) sampled_input = vip - vin;

  // q is read at the end of each period, and a conversion without eoc shows as -1
  logic seen_eoc;
  always @(posedge eoc) seen_eoc = 1'b1;

  task automatic write_conversion();
    if (recording) begin
      if (seen_eoc) $fdisplay(record, "%.6f %0d", sampled_input, q);
      else          $fdisplay(record, "%.6f -1", sampled_input);
      recorded++;
    end
    seen_eoc = 1'b0;
  endtask

  // ============================================================================
  // Runs
  // ============================================================================

  typedef enum {NONE, CAL, RAMP, SINE, LIST} run_type;

  run_type run;
  string   path, inputs_path;
  integer count, cycles, inputs_file;
  real    value, low, high;
  integer trim_value;

  initial begin
    run = NONE;
    if ($test$plusargs("run_cal"))  run = CAL;
    if ($test$plusargs("run_ramp")) run = RAMP;
    if ($test$plusargs("run_sine")) run = SINE;
    if ($test$plusargs("run_list")) run = LIST;
    if (run == NONE) $fatal(1, "model_tb: no +run_cal, +run_ramp, +run_sine or +run_list");
    mode = $test$plusargs("mode1") ? 1'b1 : 1'b0;
    period_ns = mode ? 1000.0 : 200.0;
    track_ns  = period_ns / 4;
    if ($value$plusargs("trima=%d", trim_value)) trima_fixed = trim_value;
    if ($value$plusargs("trimb=%d", trim_value)) trimb_fixed = trim_value;
    if (run != CAL) begin
      if (!$value$plusargs("record=%s", path)) $fatal(1, "model_tb: no +record=FILE");
      record = $fopen(path, "w");
      if (record == 0) $fatal(1, "model_tb: can't write %s", path);
    end

    // two uncounted conversions
    seen_eoc = 1'b0;
    repeat (2) begin
      one_held_period(0.0);
      write_conversion();
    end

    case (run)

      // beisar_cal on the model, with noise, until done or fail
      CAL: begin
        searching = 1'b1;
        #(period_ns / 8);
        rst_n = 1'b1;
        count = 0;
        while (!done && !fail && count < CAL_LIMIT) begin
          one_held_period(0.0);
          count++;
        end
        #(track_ns / 2);
        if (!done || fail)
          $fatal(1, "model_tb: calibration ended without done after %0d conversions (fail = %b)", count, fail);
        $display("search conversions %0d", count);
        $display("search trims %0d %0d", trima_search, trimb_search);
        $display("search residuals %.6f %.6f", dut.trip_at_mv(0, trima_search), dut.trip_at_mv(1, trimb_search));
      end

      // slow ramp, one conversion a level
      RAMP: begin
        if (!$value$plusargs("count=%d", count)) $fatal(1, "model_tb: no +count=N");
        if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high))
          $fatal(1, "model_tb: no +low=V +high=V");
        recording = 1;
        for (int index = 0; index < count; index++) begin
          one_held_period(low + (high - low) * index / (count - 1));
          write_conversion();
        end
      end

      // coherent sine, cycles periods in count samples
      SINE: begin
        if (!$value$plusargs("count=%d", count) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("amplitude=%f", amplitude))
          $fatal(1, "model_tb: no +count=N +cycles=M +amplitude=V");
        if (!$value$plusargs("phase=%f", phase)) phase = 0.3;
        frequency_ghz = real'(cycles) / (real'(count) * period_ns);
        origin_ns = $realtime + track_ns;
        recording = 1;
        for (int index = 0; index < count; index++) begin
          one_sine_period();
          write_conversion();
        end
      end

      // differential levels from a file, one a line
      LIST: begin
        if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_tb: no +inputs=FILE");
        inputs_file = $fopen(inputs_path, "r");
        if (inputs_file == 0) $fatal(1, "model_tb: can't open %s", inputs_path);
        recording = 1;
        while ($fscanf(inputs_file, "%f", value) == 1) begin
          one_held_period(value);
          write_conversion();
        end
        $fclose(inputs_file);
        if (recorded == 0) $fatal(1, "model_tb: %s holds no level", inputs_path);
      end

    endcase

    if (run != CAL) $fclose(record);
    $finish;
  end

endmodule
