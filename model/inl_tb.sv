// Code transition levels of the model over the input range, after its own test-mode K.
`timescale 1ns / 1ps

module inl_tb;

  localparam real VR1_NOMINAL = 0.8;
  localparam int  N           = 256;
  localparam int  L           = 1024;
  localparam int  MAX_LEVELS  = 8192;

  logic               clk = 1'b0, rst_n = 1'b0, start = 1'b0, tm = 1'b0, short = 1'b0;
  logic [11:0]        k_word = 12'd0;
  logic               k_load = 1'b0;
  real                vin = 0.0;
  logic               busy, done;
  logic signed [11:0] upper;
  logic signed [5:0]  lower;
  logic signed [21:0] result;

  cicstep_model channel (.*);

  always #500 clk = ~clk;

  // ONE RUN
  task automatic run(input logic test, output int code);
    tm = test;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge done);
    #1 code = test ? int'(upper) : int'(result);
  endtask

  task automatic convert(input real level, output int code);
    vin = level;
    run(1'b0, code);
  endtask

  // TRANSITION LEVELS
  // A grid of half a step, then bisection wherever the code changes, down to a step/32.
  real span = 0.7;
  real grid, resolution;
  real level_at[MAX_LEVELS];
  int  code_below[MAX_LEVELS], code_above[MAX_LEVELS];
  int  levels = 0;

  task automatic search(input real low, input int code_low, input real high, input int code_high);
    real middle;
    int  code_middle;
    if (code_low == code_high) return;
    if (high - low <= resolution) begin
      if (levels < MAX_LEVELS) begin
        level_at[levels]   = (low + high) / 2.0;
        code_below[levels] = code_low;
        code_above[levels] = code_high;
      end
      levels++;
      return;
    end
    middle = (low + high) / 2.0;
    convert(middle, code_middle);
    search(low, code_low, middle, code_middle);
    search(middle, code_middle, high, code_high);
  endtask

  // INL
  // Each transition is judged against the midpoint of its two codes on the best straight
  // line through all of them, and on the line through the first and the last.
  real inl_fit_mv, inl_end_mv;

  task automatic judge;
    real x, sx, sy, sxx, sxy, slope, offset, deviation;
    sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
    for (int i = 0; i < levels; i++) begin
      x = (code_below[i] + code_above[i]) / 2.0;
      sx += x; sy += level_at[i]; sxx += x * x; sxy += x * level_at[i];
    end
    slope  = (levels * sxy - sx * sy) / (levels * sxx - sx * sx);
    offset = (sy - slope * sx) / levels;
    inl_fit_mv = 0.0;
    for (int i = 0; i < levels; i++) begin
      x = (code_below[i] + code_above[i]) / 2.0;
      deviation = 1e3 * (level_at[i] - (offset + slope * x));
      if (deviation < 0.0) deviation = -deviation;
      if (deviation > inl_fit_mv) inl_fit_mv = deviation;
    end
    slope  = (level_at[levels - 1] - level_at[0])
           / ((code_below[levels - 1] + code_above[levels - 1]) / 2.0
              - (code_below[0] + code_above[0]) / 2.0);
    offset = level_at[0] - slope * (code_below[0] + code_above[0]) / 2.0;
    inl_end_mv = 0.0;
    for (int i = 0; i < levels; i++) begin
      x = (code_below[i] + code_above[i]) / 2.0;
      deviation = 1e3 * (level_at[i] - (offset + slope * x));
      if (deviation < 0.0) deviation = -deviation;
      if (deviation > inl_end_mv) inl_end_mv = deviation;
    end
  endtask

  // SEQUENCE
  int count, word, code, code_next, monotonic_breaks, dump_file;
  real level, step;
  string dump;

  initial begin
    void'($value$plusargs("span=%f", span));
    #2000 rst_n = 1'b1;

    run(1'b1, count);
    word = (4096 * count + L / 2) / L;
    if (word < 0) word = 0;
    if (word > 4095) word = 4095;
    @(negedge clk) begin k_word = 12'(word); k_load = 1'b1; end
    @(negedge clk) k_load = 1'b0;
    $display("count = %0d", count);
    $display("k_word = %0d", word);

    step       = 2.0 * word / 4096.0 * VR1_NOMINAL / N;
    grid       = step / 2.0;
    resolution = step / 32.0;
    monotonic_breaks = 0;
    level = -span;
    convert(level, code);
    while (level < span) begin
      convert(level + grid, code_next);
      if (code_next < code) monotonic_breaks++;
      search(level, code, level + grid, code_next);
      level += grid;
      code = code_next;
    end

    if (levels < 2 || levels > MAX_LEVELS) begin
      $display("transition levels out of range: %0d", levels);
      $finish;
    end
    judge;
    if ($value$plusargs("dump=%s", dump)) begin
      dump_file = $fopen(dump, "w");
      for (int i = 0; i < levels; i++)
        $fdisplay(dump_file, "%.9f %0d %0d", level_at[i], code_below[i], code_above[i]);
      $fclose(dump_file);
    end
    $display("transitions = %0d", levels);
    $display("decreasing_steps = %0d", monotonic_breaks);
    $display("inl_fit_mv = %.6f", inl_fit_mv);
    $display("inl_end_mv = %.6f", inl_end_mv);
    $finish;
  end

endmodule
