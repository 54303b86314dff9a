// ------------------------------------------------------------------------------
// beisar_model.sv  real-number model of the BEISAR converter
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module beisar_model (
  input  real        vip, vin, vref,
  input  logic       clks, mode, cal,
  input  logic [5:0] trima, trimb,
  output logic [9:0] q,
  output logic       eoc
);

  localparam int  P = 0, N = 1;           // array sides
  localparam int  A = 0, B = 1;           // comparators
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  COUNT = 69;             // names in the parameter file

  // ============================================================================
  // Parameters
  // ============================================================================

  real temp_k, vdd_v, ron_ohm;
  real sample_gain, sample_offset_mv;
  real cap_a_ff [2][9:2];
  real cap_b_ff [2][9:2];
  real cap_1_ff [2];
  real cap_rest_ff [2];
  real trip_mv [2];
  real trim_mv [2][6];
  real noise_uv [2];
  real tdec_1mv_ns [2];
  real tdec_10mv_ns [2];
  real tdec_100mv_ns [2];
  real t_clka_ns, t_clka_cal_ns, t_write_ns, t_set_mode0_ns, t_set_mode1_ns, t_eoc_ns;

  string names [COUNT];
  real   values [COUNT];
  bit    seen [COUNT];

  real ctotal_ff [2];
  real tau_ns [2];
  real ktc_v [2];

  bit     noiseless;
  integer seed;

  function automatic string side_name(int side);
    return side == P ? "p" : "n";
  endfunction

  function automatic string comparator_name(int c);
    return c == A ? "a" : "b";
  endfunction

  // Names in file order; the index of each fills the named variables below
  function automatic void list_names();
    int index = 0;
    names[index++] = "temp_k";
    names[index++] = "vdd_v";
    for (int side = P; side <= N; side++) begin
      for (int k = 9; k >= 2; k--) begin
        names[index++] = $sformatf("cap_%s_a_%0d_ff", side_name(side), k);
        names[index++] = $sformatf("cap_%s_b_%0d_ff", side_name(side), k);
      end
      names[index++] = $sformatf("cap_%s_1_ff", side_name(side));
      names[index++] = $sformatf("cap_%s_rest_ff", side_name(side));
    end
    names[index++] = "ron_ohm";
    names[index++] = "sample_gain";
    names[index++] = "sample_offset_mv";
    for (int c = A; c <= B; c++) begin
      names[index++] = $sformatf("trip_%s_mv", comparator_name(c));
      for (int bit_number = 0; bit_number < 6; bit_number++)
        names[index++] = $sformatf("trim_%s_bit%0d_mv", comparator_name(c), bit_number);
      names[index++] = $sformatf("noise_%s_uv", comparator_name(c));
      names[index++] = $sformatf("tdec_%s_1mv_ns", comparator_name(c));
      names[index++] = $sformatf("tdec_%s_10mv_ns", comparator_name(c));
      names[index++] = $sformatf("tdec_%s_100mv_ns", comparator_name(c));
    end
    names[index++] = "t_clka_ns";
    names[index++] = "t_clka_cal_ns";
    names[index++] = "t_write_ns";
    names[index++] = "t_set_mode0_ns";
    names[index++] = "t_set_mode1_ns";
    names[index++] = "t_eoc_ns";
    if (index != COUNT)
      $fatal(1, "beisar_model: %0d parameter names listed, %0d expected", index, COUNT);
  endfunction

  function automatic real value_of(string name);
    for (int index = 0; index < COUNT; index++)
      if (names[index] == name) return values[index];
    $fatal(1, "beisar_model: no parameter %s", name);
    return 0.0;
  endfunction

  // ============================================================================
  // Parameter file
  // ============================================================================

  task automatic read_parameters(string path);
    integer file, fields, line_number, found;
    string  line, name, rest;
    real    value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "beisar_model: can't open the parameter file %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;

      // strip the comment
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 && name == "") continue;
      if (fields != 2)
        $fatal(1, "beisar_model: %s line %0d: expected 'name value', got '%s'", path, line_number, line);

      found = -1;
      for (int index = 0; index < COUNT; index++)
        if (names[index] == name) found = index;
      if (found < 0) $fatal(1, "beisar_model: %s line %0d: unknown name %s", path, line_number, name);
      if (seen[found]) $fatal(1, "beisar_model: %s line %0d: %s given twice", path, line_number, name);
      if (value != value) $fatal(1, "beisar_model: %s line %0d: %s is not a number", path, line_number, name);
      seen[found] = 1;
      values[found] = value;
    end
    $fclose(file);
    for (int index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "beisar_model: %s has no %s", path, names[index]);
  endtask

  task automatic apply_parameters();
    temp_k = value_of("temp_k");
    vdd_v  = value_of("vdd_v");
    ron_ohm = value_of("ron_ohm");
    sample_gain      = value_of("sample_gain");
    sample_offset_mv = value_of("sample_offset_mv");
    for (int side = P; side <= N; side++) begin
      for (int k = 9; k >= 2; k--) begin
        cap_a_ff[side][k] = value_of($sformatf("cap_%s_a_%0d_ff", side_name(side), k));
        cap_b_ff[side][k] = value_of($sformatf("cap_%s_b_%0d_ff", side_name(side), k));
      end
      cap_1_ff[side]    = value_of($sformatf("cap_%s_1_ff", side_name(side)));
      cap_rest_ff[side] = value_of($sformatf("cap_%s_rest_ff", side_name(side)));
    end
    for (int c = A; c <= B; c++) begin
      trip_mv[c] = value_of($sformatf("trip_%s_mv", comparator_name(c)));
      for (int bit_number = 0; bit_number < 6; bit_number++)
        trim_mv[c][bit_number] = value_of($sformatf("trim_%s_bit%0d_mv", comparator_name(c), bit_number));
      noise_uv[c]      = value_of($sformatf("noise_%s_uv", comparator_name(c)));
      tdec_1mv_ns[c]   = value_of($sformatf("tdec_%s_1mv_ns", comparator_name(c)));
      tdec_10mv_ns[c]  = value_of($sformatf("tdec_%s_10mv_ns", comparator_name(c)));
      tdec_100mv_ns[c] = value_of($sformatf("tdec_%s_100mv_ns", comparator_name(c)));
    end
    t_clka_ns      = value_of("t_clka_ns");
    t_clka_cal_ns  = value_of("t_clka_cal_ns");
    t_write_ns     = value_of("t_write_ns");
    t_set_mode0_ns = value_of("t_set_mode0_ns");
    t_set_mode1_ns = value_of("t_set_mode1_ns");
    t_eoc_ns       = value_of("t_eoc_ns");

    // Each side's total: both halves of every weight, the weight-1 unit and the rest
    for (int side = P; side <= N; side++) begin
      ctotal_ff[side] = cap_1_ff[side] + cap_rest_ff[side];
      for (int k = 9; k >= 2; k--)
        ctotal_ff[side] += cap_a_ff[side][k] + cap_b_ff[side][k];
      if (!(ctotal_ff[side] > 0.0))
        $fatal(1, "beisar_model: side %s has no capacitance", side_name(side));
      tau_ns[side] = ron_ohm * ctotal_ff[side] * 1e-6;
      ktc_v[side]  = $sqrt(BOLTZMANN * temp_k / (ctotal_ff[side] * 1e-15));
    end
  endtask

  // ============================================================================
  // Comparator
  // ============================================================================

  // Trip point at a trim code, relative to the trip at code 32
  function automatic real trip_at_mv(int c, logic [5:0] code);
    logic [5:0] centre = 6'd32;
    real trip = trip_mv[c];
    for (int bit_number = 0; bit_number < 6; bit_number++)
      trip += (real'(code[bit_number]) - real'(centre[bit_number])) * trim_mv[c][bit_number];
    return trip;
  endfunction

  // Interpolated in ln(overdrive); below 1 mV the 1-10 mV slope goes on, above 100 mV it is held
  function automatic real decision_ns(int c, real overdrive_mv);
    real level = $ln(overdrive_mv > 1e-12 ? overdrive_mv : 1e-12);
    real decade = $ln(10.0);
    if (overdrive_mv >= 100.0) return tdec_100mv_ns[c];
    if (overdrive_mv >= 10.0)
      return tdec_10mv_ns[c] + (tdec_100mv_ns[c] - tdec_10mv_ns[c]) * (level - decade) / decade;
    return tdec_1mv_ns[c] + (tdec_10mv_ns[c] - tdec_1mv_ns[c]) * level / decade;
  endfunction

  function automatic real gaussian();
    return real'($dist_normal(seed, 0, 1000000)) * 1e-6;
  endfunction

  // ============================================================================
  // Start-up
  // ============================================================================

  initial begin
    string path;
    list_names();
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "beisar_model: no +params=FILE");
    read_parameters(path);
    apply_parameters();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noiseless = $test$plusargs("noiseless");
  end

  // ============================================================================
  // Tracking
  // ============================================================================
  // Each plate follows its input through ron_ohm and the side's total. An input
  // is taken as held between its changes, so benches step it finely near the
  // sample edge.

  real     plate [2] = '{0.9, 0.9};
  real     held_input [2] = '{0.9, 0.9};
  realtime last_change = 0.0;

  task automatic follow_inputs();
    real elapsed = $realtime - last_change;
    for (int side = P; side <= N; side++)
      plate[side] = held_input[side] + (plate[side] - held_input[side]) * $exp(-elapsed / tau_ns[side]);
    last_change = $realtime;
  endtask

  always @(vip or vin) begin
    if (clks === 1'b1) follow_inputs();
    held_input[P] = vip;
    held_input[N] = vin;
    last_change = $realtime;
  end

  always @(posedge clks) begin
    held_input[P] = vip;
    held_input[N] = vin;
    last_change = $realtime;
  end

  // ============================================================================
  // Conversion
  // ============================================================================

  integer conversion = 0;

  initial begin
    q = '0;
    eoc = 1'b0;
  end

  always @(negedge clks) begin : convert
    real        top [2];
    real        trip_v [2];
    real        common_v, difference_v, overdrive_v, elapsed_ns;
    logic [9:0] code;
    integer     this_conversion;
    int         c;
    bit         decision;

    eoc = 1'b0;
    conversion = conversion + 1;
    this_conversion = conversion;

    // Sampling: the switches' charge injection and clock feedthrough scale
    // the plate difference and shift it, while the common mode is kept.
    //   held difference = sample_gain * (vtop_p - vtop_n) + sample_offset
    // kT/C of each side is added after.
    follow_inputs();
    common_v     = (plate[P] + plate[N]) / 2;
    difference_v = sample_gain * (plate[P] - plate[N]) + sample_offset_mv * 1e-3;
    top[P] = common_v + difference_v / 2;
    top[N] = common_v - difference_v / 2;
    for (int side = P; side <= N; side++)
      top[side] += noiseless ? 0.0 : ktc_v[side] * gaussian();

    // In cal the short joins the plates and the drivers stay in their track state
    if (cal === 1'b1) begin
      top[P] = (top[P] + top[N]) / 2;
      top[N] = top[P];
    end

    trip_v[A] = trip_at_mv(A, trima) * 1e-3;
    trip_v[B] = trip_at_mv(B, trimb) * 1e-3;
    elapsed_ns = cal === 1'b1 ? t_clka_cal_ns : t_clka_ns;
    for (int k = 9; k >= 0; k--) begin
      c = k % 2 != 0 ? A : B;
      difference_v = top[P] - top[N] - trip_v[c]
                     + (noiseless ? 0.0 : noise_uv[c] * 1e-6 * gaussian());
      decision = difference_v > 0.0;
      code[k] = decision;
      overdrive_v = difference_v > 0.0 ? difference_v : -difference_v;
      elapsed_ns += decision_ns(c, overdrive_v * 1e3);

      // split array: a 1 drops P half a and raises N half b, a 0 the other two halves
      if (cal !== 1'b1 && k >= 2) begin
        if (decision) begin
          top[P] -= vref * cap_a_ff[P][k] / ctotal_ff[P];
          top[N] += vref * cap_b_ff[N][k] / ctotal_ff[N];
        end else begin
          top[P] += vref * cap_b_ff[P][k] / ctotal_ff[P];
          top[N] -= vref * cap_a_ff[N][k] / ctotal_ff[N];
        end
      end

      // weight 1 is one unit on vref each side: a 1 drops the P unit, a 0 the N unit
      if (cal !== 1'b1 && k == 1) begin
        if (decision) top[P] -= vref * cap_1_ff[P] / ctotal_ff[P];
        else          top[N] -= vref * cap_1_ff[N] / ctotal_ff[N];
      end

      if (k > 0) elapsed_ns += t_write_ns + (mode === 1'b1 ? t_set_mode1_ns : t_set_mode0_ns);
      else       elapsed_ns += t_eoc_ns;
    end
    if ((^{cal, mode, trima, trimb}) === 1'bx) code = 'x;

    fork
      finish(this_conversion, code, elapsed_ns);
    join_none
  end

  // A conversion still running when clks rises is cut off and leaves q as it
  // was. The arguments are copies, since the next sample reuses the block's
  // variables while this one may still wait.
  task automatic finish(integer started, logic [9:0] result, real delay_ns);
    #(delay_ns);
    if (started == conversion && clks === 1'b0) begin
      q = result;
      eoc = 1'b1;
    end
  endtask

endmodule
