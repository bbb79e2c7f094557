// Self-checking replay of rajpipe_calibration against the bit-true model's rows
`timescale 1ns / 1ps

module logic_bench_lane #(
  parameter int    LATENCY  = 1,
  parameter string NAME     = "lane1",
  parameter int    MAX_ROWS = 1 << 16
) (
  output logic done,
  output int   mismatches
);

  // Stimulus word, low bit first: t[5:0], b[5:0], preset[23:0], preset_load, config_load,
  // config_mu[2:0], config_delta[3:0], config_step[3:0], cal_en, pd, rst_n, clock.
  // Expected and observed word: trim[23:0], then the six 7-bit estimates, comparator 1 first.
  logic [63:0] stimulus [MAX_ROWS];
  logic [71:0] expected [MAX_ROWS];

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        cal_en = 1'b0;
  logic [5:0]  t = '0;
  logic [5:0]  b = '0;
  logic        preset_load = 1'b0;
  logic [23:0] preset = '0;
  logic        config_load = 1'b0;
  logic [2:0]  config_mu = '0;
  logic [3:0]  config_delta = '0;
  logic [3:0]  config_step = '0;
  logic [23:0] trim;

  rajpipe_calibration #(.LATENCY(LATENCY)) dut (
    .clk, .rst_n, .pd, .cal_en, .t, .b, .preset_load, .preset,
    .config_load, .config_mu, .config_delta, .config_step, .trim
  );

  logic [41:0] estimates;

  always_comb
    for (int j = 0; j < 6; j++)
      estimates[7*j +: 7] = dut.offset[j];

  function automatic string estimate_list(logic [41:0] word);
    string text = "";
    for (int j = 0; j < 6; j++)
      text = {text, (j == 0) ? "" : " ", $sformatf("%0d", $signed(word[7*j +: 7]))};
    return text;
  endfunction

  initial begin
    string prefix;
    int    rows;
    int    observed;
    logic  clock;
    logic [65:0] seen;

    done = 1'b0;
    mismatches = 0;
    if (!$value$plusargs({NAME, "=%s"}, prefix) || !$value$plusargs({NAME, "_rows=%d"}, rows))
      $fatal(1, "%s: no +%s=PREFIX and +%s_rows=N", NAME, NAME, NAME);
    if (rows < 1 || rows > MAX_ROWS)
      $fatal(1, "%s: %0d rows do not fit in %0d", NAME, rows, MAX_ROWS);
    $readmemh({prefix, ".stimulus.hex"}, stimulus, 0, rows - 1);
    $readmemh({prefix, ".expected.hex"}, expected, 0, rows - 1);
    observed = $fopen({prefix, ".observed.hex"}, "w");
    if (observed == 0)
      $fatal(1, "%s: cannot write %s.observed.hex", NAME, prefix);

    // One row is 100 ns. Inputs change while clk is low, so rst_n and pd act at once
    // even in rows where the clock stays stopped.
    for (int row = 0; row < rows; row++) begin
      {clock, rst_n, pd, cal_en, config_step, config_delta, config_mu, config_load,
       preset_load, preset, b, t} = stimulus[row][52:0];
      #20;
      if (clock)
        clk = 1'b1;
      #20;
      seen = {estimates, trim};
      $fwrite(observed, "%h\n", seen);
      if (seen !== expected[row][65:0]) begin
        mismatches++;
        $display("mismatch: latency %0d, row %0d, trim %h against %h, estimates %s against %s",
                 LATENCY, row, trim, expected[row][23:0],
                 estimate_list(estimates), estimate_list(expected[row][65:24]));
      end
      #20;
      clk = 1'b0;
      #40;
    end

    $fclose(observed);
    $display("lane %0d: rows %0d, mismatches %0d", LATENCY, rows, mismatches);
    done = 1'b1;
  end

endmodule

module logic_bench_tb;

  logic done_short, done_middle, done_long;
  int   mismatches_short, mismatches_middle, mismatches_long;

  logic_bench_lane #(.LATENCY(1), .NAME("lane1")) short_latency (
    .done(done_short), .mismatches(mismatches_short));
  logic_bench_lane #(.LATENCY(4), .NAME("lane4")) middle_latency (
    .done(done_middle), .mismatches(mismatches_middle));
  logic_bench_lane #(.LATENCY(8), .NAME("lane8")) long_latency (
    .done(done_long), .mismatches(mismatches_long));

  initial begin
    wait (done_short && done_middle && done_long);
    $display("logic bench finished, mismatches %0d",
             mismatches_short + mismatches_middle + mismatches_long);
    $finish;
  end

endmodule
