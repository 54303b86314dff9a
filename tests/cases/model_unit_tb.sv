// ------------------------------------------------------------------------------
// model_unit_tb.sv  held-input conversions of beisar_model alone
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module model_unit_tb;

  real        vip = 0.9, vin = 0.9, vref = 1.2;
  logic       clks = 1'b1, mode = 1'b0, cal = 1'b0;
  logic [5:0] trima = 6'd32, trimb = 6'd32;
  logic [9:0] q;
  logic       eoc;

  beisar_model dut (
    .vip(vip), .vin(vin), .vref(vref),
    .clks(clks), .mode(mode), .cal(cal),
    .trima(trima), .trimb(trimb),
    .q(q), .eoc(eoc)
  );

  real     period_ns = 200.0, track_ns = 50.0, level;
  realtime sample_ns, eoc_ns;
  integer  repeats = 1, file, record, trim;
  string   path;
  bit      seen_eoc;

  always @(posedge eoc) begin
    seen_eoc = 1'b1;
    eoc_ns = $realtime - sample_ns;
  end

  // Each level of +inputs is converted +repeats times; a line holds the level,
  // the code (-1 without eoc) and the time from the sample edge to eoc.
  initial begin
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "model_unit_tb: no +inputs=FILE");
    file = $fopen(path, "r");
    if (!$value$plusargs("record=%s", path)) $fatal(1, "model_unit_tb: no +record=FILE");
    record = $fopen(path, "w");
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("repeats=%d", repeats));
    track_ns = period_ns / 4;
    mode = $test$plusargs("mode1");
    cal  = $test$plusargs("cal");
    if ($value$plusargs("trima=%d", trim)) trima = trim;
    if ($value$plusargs("trimb=%d", trim)) trimb = trim;

    while ($fscanf(file, "%f", level) == 1)
      repeat (repeats) begin
        vip = 0.9 + level / 2;
        vin = 0.9 - level / 2;
        clks = 1'b1;
        #(track_ns);
        seen_eoc = 1'b0;
        sample_ns = $realtime;
        clks = 1'b0;
        #(period_ns - track_ns);
        if (seen_eoc) $fdisplay(record, "%.6f %0d %.4f", level, q, eoc_ns);
        else          $fdisplay(record, "%.6f -1 %0d", level, q);
      end
    $fclose(record);
    $finish;
  end

endmodule
