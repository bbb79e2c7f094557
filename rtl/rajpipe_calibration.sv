// Background offset calibration for the six comparators of the first stage.
// Each conversion forms the 8-bit code X from the delayed decisions and the
// back-end code, and nudges comparator j's offset estimate towards the side of
// its ideal transition that X lands on when the decision disagrees with it.
// When an estimate leaves the dead zone the trim code moves one step and the
// estimate is pulled back by the expected move, then results decided with the
// old code are ignored until the first one decided with the new code returns.

module rajpipe_calibration #(parameter int LATENCY = 1) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        cal_en,
  input  logic [5:0]  t,
  input  logic [5:0]  b,
  input  logic        preset_load,
  input  logic [23:0] preset,
  input  logic        config_load,
  input  logic [2:0]  config_mu,
  input  logic [3:0]  config_delta,
  input  logic [3:0]  config_step,
  output logic [23:0] trim
);

  localparam int WAKE_CONVERSIONS = 16;
  localparam int HOLD_WIDTH = $clog2(LATENCY + 1);

  // Configuration registers

  logic [2:0] mu;
  logic [3:0] delta;
  logic [3:0] step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mu    <= 3'd4;
      delta <= 4'd5;
      step  <= 4'd4;
    end else if (config_load) begin
      mu    <= config_mu;
      delta <= config_delta;
      step  <= config_step;
    end
  end

  // Wake-up count after power-down

  logic [4:0] wake_count;
  logic       waking;
  logic       wake_load_n;

  assign waking = (wake_count != 5'd0);

  // pd loads the count without a clock edge, because clk may stop while the
  // stage is powered down. Reset loads it too, so a reset taken during
  // power-down with clk stopped cannot leave the count at zero. Both share one
  // asynchronous load, since read_slang refuses a flop with two.
  assign wake_load_n = rst_n && !pd;

  always_ff @(posedge clk or negedge wake_load_n) begin
    if (!wake_load_n)
      wake_count <= 5'(WAKE_CONVERSIONS);
    else if (waking)
      wake_count <= wake_count - 5'd1;
  end

  // Decision delay line with valid bits

  logic [5:0] line_t     [LATENCY];
  logic       line_valid [LATENCY];
  logic       valid_in;
  logic       flush;

  assign valid_in = cal_en && !pd && !waking;

  // Flush the whole line, not only its input, while powered down, waking or
  // disabled, so that no result in flight across a power-down can move a code
  // even if clk stopped during it, and no code moves once cal_en is low.
  assign flush = pd || waking || !cal_en;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < LATENCY; i++) begin
        line_t[i]     <= 6'd0;
        line_valid[i] <= 1'b0;
      end
    end else begin
      line_t[0]     <= t;
      line_valid[0] <= valid_in;
      for (int i = 1; i < LATENCY; i++) begin
        line_t[i]     <= line_t[i-1];
        line_valid[i] <= line_valid[i-1] && !flush;
      end
      if (flush)
        line_valid[0] <= 1'b0;
    end
  end

  // Code of the aligned conversion

  logic [5:0] t_aligned;
  logic       valid_aligned;
  logic [2:0] ones;
  logic [9:0] code;

  assign t_aligned     = line_t[LATENCY-1];
  assign valid_aligned = line_valid[LATENCY-1] && !flush;

  always_comb begin
    ones = 3'd0;
    for (int j = 0; j < 6; j++)
      ones = ones + 3'(t_aligned[j]);
  end

  assign code = {2'b00, ones, 5'b00000} + {4'b0000, b};

  // Per-comparator estimate and trim code

  logic signed [8:0] mu_signed, delta_signed, step_signed;

  assign mu_signed    = $signed({6'b0, mu});
  assign delta_signed = $signed({5'b0, delta});
  assign step_signed  = $signed({5'b0, step});

  logic signed [6:0]       offset [6];
  logic signed [3:0]       trim_code [6];
  logic [HOLD_WIDTH-1:0]   hold [6];

  for (genvar j = 0; j < 6; j++) begin : comparator
    localparam int IDEAL = 32 * (j + 1) + 16;

    logic signed [10:0] threshold;
    logic signed [10:0] code_signed;
    logic               above, below, update;
    logic signed [8:0]  moved, stepped;
    logic               raise, lower;
    logic signed [6:0]  offset_next;

    assign threshold   = 11'(IDEAL) + 11'(offset[j]);
    assign code_signed = {1'b0, code};
    assign above  = !t_aligned[j] && (code_signed > threshold);
    assign below  =  t_aligned[j] && (code_signed < threshold);
    assign update = valid_aligned && (hold[j] == '0) && (above || below);

    assign moved = above ? 9'(offset[j]) + mu_signed : 9'(offset[j]) - mu_signed;
    assign raise = moved > delta_signed;
    assign lower = moved < -delta_signed;

    // Step the estimate even when the code is saturated, which keeps it
    // bounded.
    always_comb begin
      if (raise)
        stepped = moved - step_signed;
      else if (lower)
        stepped = moved + step_signed;
      else
        stepped = moved;
      if (stepped > 9'sd63)
        offset_next = 7'sd63;
      else if (stepped < -9'sd64)
        offset_next = -7'sd64;
      else
        offset_next = 7'(stepped);
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        offset[j]    <= '0;
        trim_code[j] <= '0;
        hold[j]      <= '0;
      end else if (preset_load) begin
        offset[j]    <= '0;
        trim_code[j] <= preset[4*j+3] ? $signed({1'b0, preset[4*j+2 -: 3]})
                                      : -$signed({1'b0, preset[4*j+2 -: 3]});
        hold[j]      <= HOLD_WIDTH'(LATENCY);
      end else begin
        if (hold[j] != '0)
          hold[j] <= hold[j] - 1'b1;
        if (update) begin
          offset[j] <= offset_next;
          if (raise && trim_code[j] != 4'sd7) begin
            trim_code[j] <= trim_code[j] + 4'sd1;
            hold[j]      <= HOLD_WIDTH'(LATENCY);
          end else if (lower && trim_code[j] != -4'sd7) begin
            trim_code[j] <= trim_code[j] - 4'sd1;
            hold[j]      <= HOLD_WIDTH'(LATENCY);
          end
        end
      end
    end

    assign trim[4*j+3]     = (trim_code[j] > 4'sd0);
    assign trim[4*j+2 -: 3] = (trim_code[j] < 4'sd0) ? 3'(-trim_code[j]) : 3'(trim_code[j]);
  end

endmodule
