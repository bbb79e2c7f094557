// Calibration logic behind flat input and output vectors for d_cosim.

module rajpipe_cosim #(parameter int LATENCY = 1) (
  // The d_cosim inputs in instance order are clk, rst_n, pd, cal_en,
  // preset_load, preset[23] down to preset[0], t[5] down to t[0] and b[5] down
  // to b[0], and the outputs are trim[23] down to trim[0]. The inputs are split
  // in two because the ngspice shim builds its bit masks from an int and loses
  // every bit above 31 of a wider port. Verilator keeps declaration order
  // between ports of one storage class, and make rtl checks that order.
  input  logic [20:0] inputs_high,
  input  logic [19:0] inputs_low,
  output logic [23:0] outputs
);

  rajpipe_calibration #(.LATENCY(LATENCY)) calibration (
    .clk          (inputs_high[20]),
    .rst_n        (inputs_high[19]),
    .pd           (inputs_high[18]),
    .cal_en       (inputs_high[17]),
    .preset_load  (inputs_high[16]),
    .preset       ({inputs_high[15:0], inputs_low[19:12]}),
    .t            (inputs_low[11:6]),
    .b            (inputs_low[5:0]),
    .config_load  (1'b0),
    .config_mu    (3'd4),
    .config_delta (4'd5),
    .config_step  (4'd4),
    .trim         (outputs)
  );

endmodule
