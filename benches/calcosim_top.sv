// -----------------------------------------------------------------------------
// calcosim_top.sv  beisar_cal with one input and one output vector
// -----------------------------------------------------------------------------
// d_cosim maps its pins onto vectors more reliably than onto single ports,
// so the bench reaches beisar_cal through this wrapper.

`timescale 1ns/1ps

module calcosim_top (
  input  logic [12:0] pins_in,     // clks, rst_n, eoc, q[9:0]
  output logic [15:0] pins_out     // cal, trima[5:0], trimb[5:0], busy, done, fail
);

  logic       cal, busy, done, fail;
  logic [5:0] trima, trimb;

  beisar_cal calibration (
    .clks  (pins_in[12]),
    .rst_n (pins_in[11]),
    .eoc   (pins_in[10]),
    .q     (pins_in[9:0]),
    .cal   (cal),
    .trima (trima),
    .trimb (trimb),
    .busy  (busy),
    .done  (done),
    .fail  (fail)
  );

  assign pins_out = {cal, trima, trimb, busy, done, fail};

endmodule
