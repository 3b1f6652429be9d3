// Reset test of the sequencer: every register starts unknown and every output bit must be known after reset.
`timescale 1ns / 1ps

module reset_tb;

  logic               p1 = 1'b0, rst_n = 1'b1, start = 1'b0, tm = 1'b0, short = 1'b0, d = 1'b0;
  logic        [11:0] k_word = 12'd0;
  logic               k_load = 1'b0;
  logic               busy, done, inen, dac1en, dac2en, dac2fix, dac2pol, rst;
  logic signed [11:0] upper;
  logic signed [5:0]  lower;
  logic signed [21:0] result;

  sequencer dut (.*);

  localparam int WIDTH = 48;
  logic [WIDTH-1:0] outputs, unknown;

  assign outputs = {busy, done, inen, dac1en, dac2en, dac2fix, dac2pol, rst, upper, lower, result};

  function automatic logic [WIDTH-1:0] unknown_mask(logic [WIDTH-1:0] bits);
    for (int i = 0; i < WIDTH; i++) unknown_mask[i] = $isunknown(bits[i]);
  endfunction

  function automatic int ones(logic [WIDTH-1:0] mask);
    ones = 0;
    for (int i = 0; i < WIDTH; i++) ones += mask[i];
  endfunction

  task automatic note(string label, bit counted = 1'b1);
    logic [WIDTH-1:0] mask;
    mask = unknown_mask(outputs);
    if (counted) unknown |= mask;
    $display("%-26s %0d unknown output bits", label, ones(mask));
  endtask

  initial begin
    unknown = '0;

    // POWER-UP
    // Nothing is initialised, so the outputs must start unknown or the test proves nothing.
    #100;
    $display("output bits: %0d", WIDTH);
    $display("unknown output bits before reset: %0d", ones(unknown_mask(outputs)));

    // RESET
    rst_n = 1'b0;
    #100;
    note("in reset", 1'b0);
    rst_n = 1'b1;
    #100;
    note("after release");

    // IDLE CYCLES
    // p1 runs with d high, then low, and start held low.
    d = 1'b1;
    repeat (4) begin
      #500 p1 = 1'b1;
      #500 p1 = 1'b0;
    end
    note("after 4 cycles, d high");
    d = 1'b0;
    repeat (4) begin
      #500 p1 = 1'b1;
      #500 p1 = 1'b0;
    end
    note("after 8 cycles, d low");

    $display("unknown output bits after reset: %0d", ones(unknown));
    $finish;
  end

endmodule
