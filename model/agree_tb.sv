// The short-conversion bench's sequence on the model: 0, +0.6 and -0.6 V, then the short test mode.
`timescale 1ns / 1ps

module agree_tb;

  logic               p1 = 1'b0, rst_n = 1'b0, start = 1'b0, tm = 1'b0, short = 1'b1;
  logic [11:0]        k_word = 12'd512;
  logic               k_load = 1'b0;
  real                vin = 0.0;
  logic               busy, done;
  logic signed [11:0] upper;
  logic signed [5:0]  lower;
  logic signed [21:0] result;

  cicstep_model channel (.*);

  always #500 p1 = ~p1;

  task automatic run(input real level, input logic test);
    vin = level;
    tm  = test;
    @(negedge p1) start = 1'b1;
    @(negedge p1) start = 1'b0;
    @(posedge done);
    #1;
  endtask

  // The input stays at -0.6 V through the test mode, as in the transistor deck.
  initial begin
    #2000 rst_n = 1'b1;
    run(0.0, 1'b0);
    $display("upper_0 = %0d", upper);
    $display("lower_0 = %0d", lower);
    run(0.6, 1'b0);
    $display("upper_1 = %0d", upper);
    $display("lower_1 = %0d", lower);
    run(-0.6, 1'b0);
    $display("upper_2 = %0d", upper);
    $display("lower_2 = %0d", lower);
    run(-0.6, 1'b1);
    $display("count = %0d", upper);
    $finish;
  end

endmodule
