// Code transition levels of the model over the input range, after its own test-mode K.
`timescale 1ns / 1ps

module inl_tb;

  localparam real VR1_NOMINAL = 0.8;
  localparam int  N           = 256;
  localparam int  L           = 1024;
  localparam int  MAX_LEVELS  = 8192;

  logic               p1 = 1'b0, rst_n = 1'b0, start = 1'b0, tm = 1'b0, short = 1'b0;
  logic [11:0]        k_word = 12'd0;
  logic               k_load = 1'b0;
  real                vin = 0.0;
  logic               busy, done;
  logic signed [11:0] upper;
  logic signed [5:0]  lower;
  logic signed [21:0] result;

  cicstep_model channel (.*);

  always #500 p1 = ~p1;

  // ONE RUN
  task automatic run(input logic test, output int code);
    tm = test;
    @(negedge p1) start = 1'b1;
    @(negedge p1) start = 1'b0;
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

  inl_measure #(.MAX_LEVELS(MAX_LEVELS)) transitions ();

  task automatic search(input real low, input int code_low, input real high, input int code_high);
    real middle;
    int  code_middle;
    if (code_low == code_high) return;
    if (high - low <= resolution) begin
      transitions.add((low + high) / 2.0, code_low, code_high);
      return;
    end
    middle = (low + high) / 2.0;
    convert(middle, code_middle);
    search(low, code_low, middle, code_middle);
    search(middle, code_middle, high, code_high);
  endtask

  // SEQUENCE
  int count, word, code, code_next, monotonic_breaks, dump_file;
  real level, step;
  string dump;
  bit valid;

  initial begin
    void'($value$plusargs("span=%f", span));
    #2000 rst_n = 1'b1;

    run(1'b1, count);
    word = transitions.k_word(count, L);
    @(negedge p1) begin k_word = 12'(word); k_load = 1'b1; end
    @(negedge p1) k_load = 1'b0;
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

    transitions.judge(valid);
    if (!valid) begin
      $display("no INL from %0d transition levels", transitions.levels);
      $finish;
    end
    if ($value$plusargs("dump=%s", dump)) begin
      dump_file = $fopen(dump, "w");
      for (int i = 0; i < transitions.levels; i++)
        $fdisplay(dump_file, "%.9f %0d %0d", transitions.level_at[i], transitions.code_below[i],
                  transitions.code_above[i]);
      $fclose(dump_file);
    end
    $display("transitions = %0d", transitions.levels);
    $display("decreasing_steps = %0d", monotonic_breaks);
    $display("inl_fit_mv = %.6f", transitions.inl_fit_mv);
    $display("inl_end_mv = %.6f", transitions.inl_end_mv);
    $finish;
  end

endmodule
