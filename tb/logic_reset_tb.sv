// Reset test of rajpipe_calibration in Icarus: no output bit may be unknown once rst_n is released
`timescale 1ns / 1ps

module logic_reset_lane #(
  parameter int LATENCY = 1,
  parameter int SCENARIO = 0,     // 0: every input x, clk too; 1: x inputs, clk running; 2: random inputs
  parameter int SEED = 1
) (
  output logic done,
  output int   unknown_bits
);

  localparam int RESET_CYCLES = 6;
  localparam int CHECKED_CYCLES = 200;

  logic        clk;
  logic        rst_n;
  logic        pd;
  logic        cal_en;
  logic [5:0]  t;
  logic [5:0]  b;
  logic        preset_load;
  logic [23:0] preset;
  logic        config_load;
  logic [2:0]  config_mu;
  logic [3:0]  config_delta;
  logic [3:0]  config_step;
  logic [23:0] trim;
  logic [23:0] ever_unknown;

  integer seed = SEED;

  rajpipe_calibration #(.LATENCY(LATENCY)) dut (
    .clk, .rst_n, .pd, .cal_en, .t, .b, .preset_load, .preset,
    .config_load, .config_mu, .config_delta, .config_step, .trim
  );

  task automatic unknown_inputs;
    {pd, cal_en, t, b, preset_load, preset, config_load, config_mu, config_delta, config_step} = 'x;
  endtask

  // pd and preset_load are set less often than not, so that codes move between presets
  task automatic random_inputs;
    pd           = ($random(seed) & 15) == 0;
    cal_en       = ($random(seed) & 7) != 0;
    t            = $random(seed);
    b            = $random(seed);
    preset_load  = ($random(seed) & 15) == 0;
    preset       = $random(seed);
    config_load  = ($random(seed) & 15) == 0;
    config_mu    = $random(seed);
    config_delta = $random(seed);
    config_step  = $random(seed);
  endtask

  task automatic look;
    for (int bit_index = 0; bit_index < 24; bit_index++)
      if (trim[bit_index] === 1'bx || trim[bit_index] === 1'bz)
        ever_unknown[bit_index] = 1'b1;
  endtask

  initial begin
    done = 1'b0;
    ever_unknown = '0;
    clk = 1'bx;
    rst_n = 1'bx;
    unknown_inputs();

    // reset with inputs unknown or random
    #5 rst_n = 1'b0;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      if (SCENARIO == 2)
        random_inputs();
      if (SCENARIO != 0)
        clk = 1'b0;
      #50;
      if (SCENARIO != 0)
        clk = 1'b1;
      #50;
    end

    // release, then known random inputs with the clock running
    clk = 1'b0;
    random_inputs();
    pd = 1'b0;
    #25 rst_n = 1'b1;
    #25 look();
    for (int cycle = 0; cycle < CHECKED_CYCLES; cycle++) begin
      #25 clk = 1'b1;
      #25 look();
      #25 clk = 1'b0;
      random_inputs();
      #25 look();
    end

    unknown_bits = 0;
    for (int bit_index = 0; bit_index < 24; bit_index++)
      unknown_bits += ever_unknown[bit_index];
    $display("lane latency %0d scenario %0d: unknown bits %0d (%b)", LATENCY, SCENARIO, unknown_bits,
             ever_unknown);
    done = 1'b1;
  end

endmodule

module logic_reset_tb;

  localparam int LANES = 9;

  logic [LANES-1:0] done;
  int               unknown_bits [LANES];

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    localparam int LATENCY = (lane < 3) ? 1 : (lane < 6) ? 4 : 8;
    logic_reset_lane #(
      .LATENCY(LATENCY), .SCENARIO(lane % 3), .SEED(lane * 7919 + 13)
    ) test (.done(done[lane]), .unknown_bits(unknown_bits[lane]));
  end

  initial begin
    int total;
    wait (&done);
    total = 0;
    for (int lane = 0; lane < LANES; lane++)
      total += unknown_bits[lane];
    $display("logic reset finished, unknown bits %0d", total);
    $finish;
  end

endmodule
